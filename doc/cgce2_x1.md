# cgce2_x1

clock-gated C-element: Y = !A when A == B while CLK=0/NCK=1, else Y holds.

Function: `Y = ~A` while `A == B && !CLK && NCK`, else holds

| size | area | transistors |
|---|---|---|
| 6.24 x 5.04 um | 31.45 um2 | 16 |

Layout: [`build/cells/cgce2_x1/cgce2_x1.png`](../build/cells/cgce2_x1/cgce2_x1.png) (`make` draws it; not committed)

## Pins

| pin | direction | capacitance (typ) |
|---|---|---|
| A | input | 1.98 fF |
| B | input | 1.86 fF |
| CLK | input | 1.24 fF |
| NCK | input | 0.81 fF |
| Y | output |  |
| VDD | power |  |
| VSS | ground |  |

## Timing at 50 ps input slew, 5 fF load

| corner | arc | type | values |
|---|---|---|---|
| typ | A -> Y | combinational | cell_rise 174.2 ps, cell_fall 145.0 ps, rise_transition 208.1 ps, fall_transition 164.2 ps |
| typ | B -> Y | combinational | cell_rise 177.5 ps, cell_fall 152.9 ps, rise_transition 208.5 ps, fall_transition 164.1 ps |
| slow | A -> Y | combinational | cell_rise 258.9 ps, cell_fall 236.3 ps, rise_transition 310.8 ps, fall_transition 277.3 ps |
| slow | B -> Y | combinational | cell_rise 263.0 ps, cell_fall 247.5 ps, rise_transition 311.1 ps, fall_transition 277.2 ps |

Leakage (mean over states): typ 129.9 pW, slow 427.8 pW
