# cgce2_x2

clock-gated C-element: Y = !A when A == B while CLK=0/NCK=1, else Y holds.

Function: `Y = ~A` while `A == B && !CLK && NCK`, else holds

| size | area | transistors |
|---|---|---|
| 9.60 x 5.04 um | 48.38 um2 | 22 |

Layout: [`build/cells/cgce2_x2/cgce2_x2.png`](../build/cells/cgce2_x2/cgce2_x2.png) (`make` draws it; not committed)

## Pins

| pin | direction | capacitance (typ) |
|---|---|---|
| A | input | 3.84 fF |
| B | input | 3.61 fF |
| CLK | input | 2.70 fF |
| NCK | input | 1.95 fF |
| Y | output |  |
| VDD | power |  |
| VSS | ground |  |

## Timing at 50 ps input slew, 5 fF load

| corner | arc | type | values |
|---|---|---|---|
| typ | A -> Y | combinational | cell_rise 111.2 ps, cell_fall 100.8 ps, rise_transition 114.3 ps, fall_transition 93.0 ps |
| typ | B -> Y | combinational | cell_rise 117.2 ps, cell_fall 108.1 ps, rise_transition 114.7 ps, fall_transition 92.8 ps |
| slow | A -> Y | combinational | cell_rise 164.7 ps, cell_fall 158.5 ps, rise_transition 170.3 ps, fall_transition 153.6 ps |
| slow | B -> Y | combinational | cell_rise 173.0 ps, cell_fall 169.5 ps, rise_transition 171.0 ps, fall_transition 153.8 ps |

Leakage (mean over states): typ 220.4 pW, slow 752.0 pW
