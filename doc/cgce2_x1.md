# cgce2_x1

clock-gated C-element: Y = !A when A == B while CLK=0/NCK=1, else Y holds.

Function: `Y = ~A` while `A == B && !CLK && NCK`, else holds

| size | area | transistors |
|---|---|---|
| 2.88 x 5.04 um | 14.52 um2 | 6 |

Layout: [`build/cells/cgce2_x1/cgce2_x1.png`](../build/cells/cgce2_x1/cgce2_x1.png) (built, not committed)

## Pins

| pin | direction | capacitance (typ) |
|---|---|---|
| A | input | 1.99 fF |
| B | input | 2.00 fF |
| CLK | input |  |
| NCK | input |  |
| Y | output |  |
| VDD | power |  |
| VSS | ground |  |

## Timing at 50 ps input slew, 5 fF load

| corner | arc | type | values |
|---|---|---|---|
| typ | A -> Y | combinational | cell_rise 115.6 ps, cell_fall 107.6 ps, rise_transition 101.6 ps, fall_transition 95.4 ps |
| typ | B -> Y | combinational | cell_rise 120.2 ps, cell_fall 116.6 ps, rise_transition 102.0 ps, fall_transition 95.4 ps |
| slow | A -> Y | combinational | cell_rise 174.6 ps, cell_fall 171.7 ps, rise_transition 156.9 ps, fall_transition 158.2 ps |
| slow | B -> Y | combinational | cell_rise 180.0 ps, cell_fall 184.1 ps, rise_transition 157.1 ps, fall_transition 158.3 ps |

Leakage (mean over states): typ 50.5 pW, slow 214.0 pW
