# setf_x1

SET filter: Y = A while CLK=1/NCK=0, else Y holds.

Function: `Y = A` while `CLK && !NCK`, else holds

| size | area | transistors |
|---|---|---|
| 3.84 x 5.04 um | 19.35 um2 | 8 |

Layout: [`build/cells/setf_x1/setf_x1.png`](../build/cells/setf_x1/setf_x1.png) (built, not committed)

## Pins

| pin | direction | capacitance (typ) |
|---|---|---|
| A | input | 1.51 fF |
| CLK | input | 1.64 fF |
| NCK | input | 2.18 fF |
| Y | output |  |
| VDD | power |  |
| VSS | ground |  |

## Timing at 50 ps input slew, 5 fF load

| corner | arc | type | values |
|---|---|---|---|
| typ | A -> Y | combinational | cell_rise 164.4 ps, cell_fall 166.7 ps, rise_transition 76.8 ps, fall_transition 71.4 ps |
| slow | A -> Y | combinational | cell_rise 261.4 ps, cell_fall 262.0 ps, rise_transition 118.9 ps, fall_transition 116.7 ps |

Leakage (mean over states): typ 46.8 pW, slow 267.8 pW
