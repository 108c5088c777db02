# ce2_x1

2-input C-element: Y = !A when A == B, else Y holds.

Function: `Y = ~A` while `A == B`, else holds

| size | area | transistors |
|---|---|---|
| 2.88 x 5.04 um | 14.52 um2 | 4 |

Layout: [`build/cells/ce2_x1/ce2_x1.png`](../build/cells/ce2_x1/ce2_x1.png) (`make` draws it; not committed)

## Pins

| pin | direction | capacitance (typ) |
|---|---|---|
| A | input | 2.24 fF |
| B | input | 2.16 fF |
| Y | output |  |
| VDD | power |  |
| VSS | ground |  |

## Timing at 50 ps input slew, 5 fF load

| corner | arc | type | values |
|---|---|---|---|
| typ | A -> Y | combinational | cell_rise 71.1 ps, cell_fall 70.4 ps, rise_transition 64.8 ps, fall_transition 59.6 ps |
| typ | B -> Y | combinational | cell_rise 75.0 ps, cell_fall 77.3 ps, rise_transition 65.4 ps, fall_transition 59.3 ps |
| slow | A -> Y | combinational | cell_rise 106.0 ps, cell_fall 108.0 ps, rise_transition 97.8 ps, fall_transition 96.7 ps |
| slow | B -> Y | combinational | cell_rise 109.3 ps, cell_fall 116.3 ps, rise_transition 98.1 ps, fall_transition 96.4 ps |

Leakage (mean over states): typ 29.1 pW, slow 162.1 pW
