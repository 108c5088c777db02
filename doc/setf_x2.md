# setf_x2

SET filter: Y = A while CLK=1/NCK=0, else Y holds.

Function: `Y = A` while `CLK && !NCK`, else holds

| size | area | transistors |
|---|---|---|
| 5.28 x 5.04 um | 26.61 um2 | 12 |

Layout: [`build/cells/setf_x2/setf_x2.png`](../build/cells/setf_x2/setf_x2.png) (built, not committed)

## Pins

| pin | direction | capacitance (typ) |
|---|---|---|
| A | input | 1.51 fF |
| CLK | input | 2.17 fF |
| NCK | input | 3.68 fF |
| Y | output |  |
| VDD | power |  |
| VSS | ground |  |

## Timing at 50 ps input slew, 5 fF load

| corner | arc | type | values |
|---|---|---|---|
| typ | A -> Y | combinational | cell_rise 173.6 ps, cell_fall 180.6 ps, rise_transition 55.4 ps, fall_transition 53.5 ps |
| slow | A -> Y | combinational | cell_rise 278.8 ps, cell_fall 279.8 ps, rise_transition 85.4 ps, fall_transition 85.4 ps |

Leakage (mean over states): typ 85.0 pW, slow 462.4 pW
