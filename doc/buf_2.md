# buf_2

buffer.

Function: `Y = A`

| size | area | transistors |
|---|---|---|
| 2.40 x 5.04 um | 12.10 um2 | 6 |

Layout: [`build/cells/buf_2/buf_2.png`](../build/cells/buf_2/buf_2.png) (built, not committed)

## Pins

| pin | direction | capacitance (typ) |
|---|---|---|
| A | input | 2.32 fF |
| Y | output |  |
| VDD | power |  |
| VSS | ground |  |

## Timing at 50 ps input slew, 5 fF load

| corner | arc | type | values |
|---|---|---|---|
| typ | A -> Y | combinational | cell_rise 83.0 ps, cell_fall 85.3 ps, rise_transition 27.0 ps, fall_transition 27.6 ps |
| slow | A -> Y | combinational | cell_rise 124.3 ps, cell_fall 124.9 ps, rise_transition 43.1 ps, fall_transition 44.4 ps |

Leakage (mean over states): typ 119.0 pW, slow 641.6 pW
