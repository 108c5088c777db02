# xor2_1

2-input exclusive OR.

Function: `Y = A^B`

| size | area | transistors |
|---|---|---|
| 6.72 x 5.04 um | 33.87 um2 | 15 |

Layout: [`build/cells/xor2_1/xor2_1.png`](../build/cells/xor2_1/xor2_1.png) (`make` draws it; not committed)

## Pins

| pin | direction | capacitance (typ) |
|---|---|---|
| A | input | 6.19 fF |
| B | input | 7.02 fF |
| Y | output |  |
| VDD | power |  |
| VSS | ground |  |

## Timing at 50 ps input slew, 5 fF load

| corner | arc | type | values |
|---|---|---|---|
| typ | A -> Y | combinational | cell_rise 120.3 ps, cell_fall 120.0 ps, rise_transition 52.4 ps, fall_transition 49.4 ps |
| typ | B -> Y | combinational | cell_rise 127.5 ps, cell_fall 128.3 ps, rise_transition 49.8 ps, fall_transition 49.3 ps |
| slow | A -> Y | combinational | cell_rise 186.6 ps, cell_fall 184.1 ps, rise_transition 80.9 ps, fall_transition 80.3 ps |
| slow | B -> Y | combinational | cell_rise 199.9 ps, cell_fall 198.4 ps, rise_transition 77.6 ps, fall_transition 80.5 ps |

Leakage (mean over states): typ 245.1 pW, slow 1135.2 pW
