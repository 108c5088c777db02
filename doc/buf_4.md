# buf_4

buffer.

Function: `Y = A`

| size | area | transistors |
|---|---|---|
| 3.84 x 5.04 um | 19.35 um2 | 10 |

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
| typ | A -> Y | combinational | cell_rise 101.6 ps, cell_fall 105.1 ps, rise_transition 30.1 ps, fall_transition 31.1 ps |
| slow | A -> Y | combinational | cell_rise 155.7 ps, cell_fall 154.6 ps, rise_transition 48.7 ps, fall_transition 49.0 ps |

Leakage (mean over states): typ 206.6 pW, slow 1114.0 pW
