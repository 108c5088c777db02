# setf_x1

SET filter: Y = A while CLK=1/NCK=0, else Y holds.

Function: `Y = A` while `CLK && !NCK`, else holds

| size | area | transistors |
|---|---|---|
| 5.28 x 5.04 um | 26.61 um2 | 8 |

Layout: [`build/cells/setf_x1/setf_x1.png`](../build/cells/setf_x1/setf_x1.png) (`make` draws it; not committed)

## Pins

| pin | direction | capacitance (typ) |
|---|---|---|
| A | input | 1.42 fF |
| CLK | input | 1.52 fF |
| NCK | input | 1.91 fF |
| Y | output |  |
| VDD | power |  |
| VSS | ground |  |

## Timing at 50 ps input slew, 5 fF load

| corner | arc | type | values |
|---|---|---|---|
| typ | A -> Y | combinational | cell_rise 173.1 ps, cell_fall 176.7 ps, rise_transition 81.6 ps, fall_transition 77.3 ps |
| slow | A -> Y | combinational | cell_rise 276.2 ps, cell_fall 279.1 ps, rise_transition 126.6 ps, fall_transition 126.6 ps |

Leakage (mean over states): typ 57.0 pW, slow 277.4 pW
