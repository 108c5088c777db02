# ce2_x1

2-input C-element: Y = !A when A == B, else Y holds.

Function: `Y = ~A` while `A == B`, else holds

| size | area | transistors |
|---|---|---|
| 2.40 x 5.04 um | 12.10 um2 | 4 |

Layout: [`build/cells/ce2_x1/ce2_x1.png`](../build/cells/ce2_x1/ce2_x1.png) (`make` draws it; not committed)

## Pins

| pin | direction | capacitance (typ) |
|---|---|---|
| A | input | 2.25 fF |
| B | input | 2.88 fF |
| Y | output |  |
| VDD | power |  |
| VSS | ground |  |

## Timing at 50 ps input slew, 5 fF load

| corner | arc | type | values |
|---|---|---|---|
| typ | A -> Y | combinational | cell_rise 75.0 ps, cell_fall 74.1 ps, rise_transition 65.7 ps, fall_transition 60.1 ps |
| typ | B -> Y | combinational | cell_rise 78.8 ps, cell_fall 80.6 ps, rise_transition 65.8 ps, fall_transition 59.9 ps |
| slow | A -> Y | combinational | cell_rise 111.4 ps, cell_fall 113.5 ps, rise_transition 99.0 ps, fall_transition 97.6 ps |
| slow | B -> Y | combinational | cell_rise 114.4 ps, cell_fall 121.0 ps, rise_transition 99.0 ps, fall_transition 97.6 ps |

Leakage (mean over states): typ 29.1 pW, slow 161.5 pW
