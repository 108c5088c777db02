# setf_x2

SET filter: Y = A while CLK=1/NCK=0, else Y holds.

Function: `Y = A` while `CLK && !NCK`, else holds

| size | area | transistors |
|---|---|---|
| 7.20 x 5.04 um | 36.29 um2 | 12 |

Layout: [`build/cells/setf_x2/setf_x2.png`](../build/cells/setf_x2/setf_x2.png) (`make` draws it; not committed)

## Pins

| pin | direction | capacitance (typ) |
|---|---|---|
| A | input | 1.65 fF |
| CLK | input | 2.32 fF |
| NCK | input | 2.85 fF |
| Y | output |  |
| VDD | power |  |
| VSS | ground |  |

## Timing at 50 ps input slew, 5 fF load

| corner | arc | type | values |
|---|---|---|---|
| typ | A -> Y | combinational | cell_rise 185.9 ps, cell_fall 195.8 ps, rise_transition 54.2 ps, fall_transition 55.0 ps |
| slow | A -> Y | combinational | cell_rise 301.8 ps, cell_fall 306.2 ps, rise_transition 84.6 ps, fall_transition 88.3 ps |

Leakage (mean over states): typ 72.6 pW, slow 422.5 pW
