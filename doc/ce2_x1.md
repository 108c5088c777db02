# ce2_x1

2-input C-element: Y = !A when A == B, else Y holds.

Function: `Y = ~A` while `A == B`, else holds

| size | area | transistors |
|---|---|---|
| 1.92 x 5.04 um | 9.68 um2 | 4 |

Layout: [`build/cells/ce2_x1/ce2_x1.png`](../build/cells/ce2_x1/ce2_x1.png) (built, not committed)

## Pins

| pin | direction | capacitance (typ) |
|---|---|---|
| A | input | 2.00 fF |
| B | input | 2.09 fF |
| Y | output |  |
| VDD | power |  |
| VSS | ground |  |

## Timing at 50 ps input slew, 5 fF load

| corner | arc | type | values |
|---|---|---|---|
| typ | A -> Y | combinational | cell_rise 68.6 ps, cell_fall 68.0 ps, rise_transition 63.9 ps, fall_transition 58.6 ps |
| typ | B -> Y | combinational | cell_rise 72.2 ps, cell_fall 74.4 ps, rise_transition 64.3 ps, fall_transition 58.3 ps |
| slow | A -> Y | combinational | cell_rise 101.9 ps, cell_fall 103.9 ps, rise_transition 96.1 ps, fall_transition 94.6 ps |
| slow | B -> Y | combinational | cell_rise 104.9 ps, cell_fall 111.4 ps, rise_transition 95.9 ps, fall_transition 94.5 ps |

Leakage (mean over states): typ 33.3 pW, slow 163.8 pW
