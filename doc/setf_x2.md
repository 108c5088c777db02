# setf_x2

SET filter: Y = A while CLK=1/NCK=0, else Y holds.

Function: `Y = A` while `CLK && !NCK`, else holds

| size | area | transistors |
|---|---|---|
| 5.76 x 5.04 um | 29.03 um2 | 12 |

Layout: [`build/cells/setf_x2/setf_x2.png`](../build/cells/setf_x2/setf_x2.png) (`make` draws it; not committed)

## Pins

| pin | direction | capacitance (typ) |
|---|---|---|
| A | input | 1.44 fF |
| CLK | input | 2.08 fF |
| NCK | input | 3.23 fF |
| Y | output |  |
| VDD | power |  |
| VSS | ground |  |

## Timing at 50 ps input slew, 5 fF load

| corner | arc | type | values |
|---|---|---|---|
| typ | A -> Y | combinational | cell_rise 179.5 ps, cell_fall 188.5 ps, rise_transition 56.6 ps, fall_transition 54.6 ps |
| slow | A -> Y | combinational | cell_rise 289.0 ps, cell_fall 291.7 ps, rise_transition 87.5 ps, fall_transition 86.9 ps |

Leakage (mean over states): typ 86.4 pW, slow 460.1 pW
