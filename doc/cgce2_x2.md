# cgce2_x2

clock-gated C-element: Y = !A when A == B while CLK=0/NCK=1, else Y holds.

Function: `Y = ~A` while `A == B && !CLK && NCK`, else holds

| size | area | transistors |
|---|---|---|
| 5.28 x 5.04 um | 26.61 um2 | 12 |

Layout: [`build/cells/cgce2_x2/cgce2_x2.png`](../build/cells/cgce2_x2/cgce2_x2.png) (built, not committed)

## Pins

| pin | direction | capacitance (typ) |
|---|---|---|
| A | input | 3.81 fF |
| B | input | 3.72 fF |
| CLK | input |  |
| NCK | input |  |
| Y | output |  |
| VDD | power |  |
| VSS | ground |  |

## Timing at 50 ps input slew, 5 fF load

| corner | arc | type | values |
|---|---|---|---|
| typ | A -> Y | combinational | cell_rise 92.0 ps, cell_fall 85.4 ps, rise_transition 64.4 ps, fall_transition 61.5 ps |
| typ | B -> Y | combinational | cell_rise 97.7 ps, cell_fall 94.5 ps, rise_transition 64.2 ps, fall_transition 61.4 ps |
| slow | A -> Y | combinational | cell_rise 137.2 ps, cell_fall 133.1 ps, rise_transition 97.9 ps, fall_transition 101.2 ps |
| slow | B -> Y | combinational | cell_rise 144.0 ps, cell_fall 145.9 ps, rise_transition 97.8 ps, fall_transition 101.3 ps |

Leakage (mean over states): typ 121.2 pW, slow 432.2 pW
