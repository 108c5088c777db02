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
| A | input | 3.79 fF |
| B | input | 3.98 fF |
| Y | output |  |
| VDD | power |  |
| VSS | ground |  |

## Timing at 50 ps input slew, 5 fF load

| corner | arc | type | values |
|---|---|---|---|
| typ | A -> Y | combinational | cell_rise 46.8 ps, cell_fall 48.1 ps, rise_transition 40.7 ps, fall_transition 36.0 ps |
| typ | B -> Y | combinational | cell_rise 51.8 ps, cell_fall 54.8 ps, rise_transition 38.8 ps, fall_transition 35.0 ps |
| slow | A -> Y | combinational | cell_rise 68.4 ps, cell_fall 71.6 ps, rise_transition 59.1 ps, fall_transition 56.4 ps |
| slow | B -> Y | combinational | cell_rise 73.6 ps, cell_fall 79.5 ps, rise_transition 56.9 ps, fall_transition 55.2 ps |

Leakage (mean over states): typ 77.4 pW, slow 305.0 pW
