# ce2_x2

2-input C-element: Y = !A when A == B, else Y holds.

Function: `Y = ~A` while `A == B`, else holds

| size | area | transistors |
|---|---|---|
| 2.88 x 5.04 um | 14.52 um2 | 8 |

Layout: [`build/cells/ce2_x2/ce2_x2.png`](../build/cells/ce2_x2/ce2_x2.png) (`make` draws it; not committed)

## Pins

| pin | direction | capacitance (typ) |
|---|---|---|
| A | input | 3.86 fF |
| B | input | 3.78 fF |
| Y | output |  |
| VDD | power |  |
| VSS | ground |  |

## Timing at 50 ps input slew, 5 fF load

| corner | arc | type | values |
|---|---|---|---|
| typ | A -> Y | combinational | cell_rise 46.9 ps, cell_fall 48.2 ps, rise_transition 40.7 ps, fall_transition 35.9 ps |
| typ | B -> Y | combinational | cell_rise 51.9 ps, cell_fall 54.7 ps, rise_transition 38.9 ps, fall_transition 34.8 ps |
| slow | A -> Y | combinational | cell_rise 68.5 ps, cell_fall 71.7 ps, rise_transition 59.2 ps, fall_transition 56.2 ps |
| slow | B -> Y | combinational | cell_rise 73.7 ps, cell_fall 79.5 ps, rise_transition 57.0 ps, fall_transition 55.1 ps |

Leakage (mean over states): typ 77.5 pW, slow 304.9 pW
