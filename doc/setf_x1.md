# setf_x1

SET filter: Y = A while CLK=1/NCK=0, else Y holds.

Function: `Y = A` while `CLK && !NCK`, else holds

| size | area | transistors |
|---|---|---|
| 3.84 x 5.04 um | 19.35 um2 | 8 |

Layout: [`build/cells/setf_x1/setf_x1.png`](../build/cells/setf_x1/setf_x1.png) (`make` draws it; not committed)

## Pins

| pin | direction | capacitance (typ) |
|---|---|---|
| A | input | 1.56 fF |
| CLK | input | 1.27 fF |
| NCK | input | 1.73 fF |
| Y | output |  |
| VDD | power |  |
| VSS | ground |  |

## Timing at 50 ps input slew, 5 fF load

| corner | arc | type | values |
|---|---|---|---|
| typ | A -> Y | combinational | cell_rise 160.5 ps, cell_fall 163.7 ps, rise_transition 74.5 ps, fall_transition 70.6 ps |
| slow | A -> Y | combinational | cell_rise 254.3 ps, cell_fall 256.5 ps, rise_transition 115.4 ps, fall_transition 115.2 ps |

Leakage (mean over states): typ 50.9 pW, slow 270.2 pW
