# buf_4

buffer.

Function: `Y = A`

| size | area | transistors |
|---|---|---|
| 5.76 x 5.04 um | 29.03 um2 | 10 |

Layout: [`build/cells/buf_4/buf_4.png`](../build/cells/buf_4/buf_4.png) (`make` draws it; not committed)

## Pins

| pin | direction | capacitance (typ) |
|---|---|---|
| A | input | 2.37 fF |
| Y | output |  |
| VDD | power |  |
| VSS | ground |  |

## Timing at 50 ps input slew, 5 fF load

| corner | arc | type | values |
|---|---|---|---|
| typ | A -> Y | combinational | cell_rise 110.3 ps, cell_fall 114.4 ps, rise_transition 33.7 ps, fall_transition 34.7 ps |
| slow | A -> Y | combinational | cell_rise 171.1 ps, cell_fall 170.4 ps, rise_transition 54.5 ps, fall_transition 55.1 ps |

Leakage (mean over states): typ 207.8 pW, slow 1122.6 pW
