# buf_2

buffer.

Function: `Y = A`

| size | area | transistors |
|---|---|---|
| 3.84 x 5.04 um | 19.35 um2 | 6 |

Layout: [`build/cells/buf_2/buf_2.png`](../build/cells/buf_2/buf_2.png) (`make` draws it; not committed)

## Pins

| pin | direction | capacitance (typ) |
|---|---|---|
| A | input | 2.54 fF |
| Y | output |  |
| VDD | power |  |
| VSS | ground |  |

## Timing at 50 ps input slew, 5 fF load

| corner | arc | type | values |
|---|---|---|---|
| typ | A -> Y | combinational | cell_rise 90.3 ps, cell_fall 93.1 ps, rise_transition 29.7 ps, fall_transition 30.3 ps |
| slow | A -> Y | combinational | cell_rise 137.0 ps, cell_fall 137.6 ps, rise_transition 47.5 ps, fall_transition 49.0 ps |

Leakage (mean over states): typ 119.0 pW, slow 641.6 pW
