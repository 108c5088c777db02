# ce2_x2

2-input C-element: Y = !A when A == B, else Y holds.

Function: `Y = ~A` while `A == B`, else holds

| size | area | transistors |
|---|---|---|
| 4.80 x 5.04 um | 24.19 um2 | 8 |

Layout: [`build/cells/ce2_x2/ce2_x2.png`](../build/cells/ce2_x2/ce2_x2.png) (`make` draws it; not committed)

## Pins

| pin | direction | capacitance (typ) |
|---|---|---|
| A | input | 3.98 fF |
| B | input | 4.09 fF |
| Y | output |  |
| VDD | power |  |
| VSS | ground |  |

## Timing at 50 ps input slew, 5 fF load

| corner | arc | type | values |
|---|---|---|---|
| typ | A -> Y | combinational | cell_rise 49.2 ps, cell_fall 49.9 ps, rise_transition 43.3 ps, fall_transition 37.9 ps |
| typ | B -> Y | combinational | cell_rise 54.2 ps, cell_fall 56.8 ps, rise_transition 41.0 ps, fall_transition 36.8 ps |
| slow | A -> Y | combinational | cell_rise 72.2 ps, cell_fall 74.9 ps, rise_transition 63.7 ps, fall_transition 60.1 ps |
| slow | B -> Y | combinational | cell_rise 77.4 ps, cell_fall 83.1 ps, rise_transition 61.2 ps, fall_transition 58.8 ps |

Leakage (mean over states): typ 84.5 pW, slow 302.8 pW
