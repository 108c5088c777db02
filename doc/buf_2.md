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
| typ | A -> Y | combinational | cell_rise 83.3 ps, cell_fall 85.6 ps, rise_transition 26.9 ps, fall_transition 27.4 ps |
| slow | A -> Y | combinational | cell_rise 124.8 ps, cell_fall 125.2 ps, rise_transition 42.1 ps, fall_transition 43.7 ps |

Leakage (mean over states): typ 119.0 pW, slow 641.6 pW
