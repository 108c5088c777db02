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
| A | input | 3.82 fF |
| B | input | 4.24 fF |
| CLK | input |  |
| NCK | input |  |
| Y | output |  |
| VDD | power |  |
| VSS | ground |  |

## Timing at 50 ps input slew, 5 fF load

| corner | arc | type | values |
|---|---|---|---|
| typ | A -> Y | combinational | cell_rise 92.5 ps, cell_fall 87.2 ps, rise_transition 68.5 ps, fall_transition 62.4 ps |
| typ | B -> Y | combinational | cell_rise 98.8 ps, cell_fall 95.6 ps, rise_transition 68.5 ps, fall_transition 62.5 ps |
| slow | A -> Y | combinational | cell_rise 137.9 ps, cell_fall 135.4 ps, rise_transition 104.1 ps, fall_transition 102.7 ps |
| slow | B -> Y | combinational | cell_rise 145.3 ps, cell_fall 147.0 ps, rise_transition 104.0 ps, fall_transition 102.7 ps |

Leakage (mean over states): typ 105.3 pW, slow 417.1 pW
