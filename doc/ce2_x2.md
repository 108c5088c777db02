# ce2_x2

2-input C-element: Y = !A when A == B, else Y holds.

Function: `Y = ~A` while `A == B`, else holds

| size | area | transistors |
|---|---|---|
| 2.88 x 5.04 um | 14.52 um2 | 8 |

Layout: [`build/cells/ce2_x2/ce2_x2.png`](../build/cells/ce2_x2/ce2_x2.png) (built, not committed)

## Pins

| pin | direction | capacitance (typ) |
|---|---|---|
| A | input | 3.78 fF |
| B | input | 3.90 fF |
| Y | output |  |
| VDD | power |  |
| VSS | ground |  |

## Timing at 50 ps input slew, 5 fF load

| corner | arc | type | values |
|---|---|---|---|
| typ | A -> Y | combinational | cell_rise 46.3 ps, cell_fall 48.1 ps, rise_transition 40.8 ps, fall_transition 35.9 ps |
| typ | B -> Y | combinational | cell_rise 51.5 ps, cell_fall 54.4 ps, rise_transition 38.3 ps, fall_transition 34.7 ps |
| slow | A -> Y | combinational | cell_rise 67.5 ps, cell_fall 71.6 ps, rise_transition 58.9 ps, fall_transition 55.8 ps |
| slow | B -> Y | combinational | cell_rise 73.0 ps, cell_fall 79.1 ps, rise_transition 56.3 ps, fall_transition 54.7 ps |

Leakage (mean over states): typ 76.6 pW, slow 306.4 pW
