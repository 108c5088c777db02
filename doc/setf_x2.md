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
| typ | A -> Y | combinational | cell_rise 173.6 ps, cell_fall 180.9 ps, rise_transition 54.2 ps, fall_transition 52.4 ps |
| slow | A -> Y | combinational | cell_rise 278.9 ps, cell_fall 280.2 ps, rise_transition 84.2 ps, fall_transition 84.3 ps |

Leakage (mean over states): typ 85.0 pW, slow 462.4 pW
