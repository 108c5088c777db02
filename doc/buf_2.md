# buf_2

buffer.

Function: `Y = A`

| size | area | transistors |
|---|---|---|
| 2.88 x 5.04 um | 14.52 um2 | 6 |

Layout: [`build/cells/buf_2/buf_2.png`](../build/cells/buf_2/buf_2.png) (`make` draws it; not committed)

## Pins

| pin | direction | capacitance (typ) |
|---|---|---|
| A | input | 2.20 fF |
| Y | output |  |
| VDD | power |  |
| VSS | ground |  |

## Timing at 50 ps input slew, 5 fF load

| corner | arc | type | values |
|---|---|---|---|
| typ | A -> Y | combinational | cell_rise 82.9 ps, cell_fall 85.4 ps, rise_transition 27.9 ps, fall_transition 28.5 ps |
| slow | A -> Y | combinational | cell_rise 124.2 ps, cell_fall 125.1 ps, rise_transition 44.5 ps, fall_transition 45.8 ps |

Leakage (mean over states): typ 119.0 pW, slow 641.6 pW
