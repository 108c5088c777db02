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
| A | input | 6.53 fF |
| B | input | 7.31 fF |
| Y | output |  |
| VDD | power |  |
| VSS | ground |  |

## Timing at 50 ps input slew, 5 fF load

| corner | arc | type | values |
|---|---|---|---|
| typ | A -> Y | combinational when !B | cell_rise 120.3 ps, cell_fall 120.0 ps, rise_transition 52.4 ps, fall_transition 49.4 ps |
| typ | A -> Y | combinational when B | cell_rise 58.1 ps, cell_fall 56.5 ps, rise_transition 45.6 ps, fall_transition 45.4 ps |
| typ | A -> Y | combinational (default: slowest state) | cell_rise 120.3 ps, cell_fall 120.0 ps, rise_transition 52.4 ps, fall_transition 51.2 ps |
| typ | B -> Y | combinational when !A | cell_rise 127.5 ps, cell_fall 128.3 ps, rise_transition 49.8 ps, fall_transition 49.3 ps |
| typ | B -> Y | combinational when A | cell_rise 63.5 ps, cell_fall 59.7 ps, rise_transition 49.7 ps, fall_transition 43.8 ps |
| typ | B -> Y | combinational (default: slowest state) | cell_rise 127.5 ps, cell_fall 128.3 ps, rise_transition 51.6 ps, fall_transition 49.5 ps |
| slow | A -> Y | combinational when !B | cell_rise 186.6 ps, cell_fall 184.1 ps, rise_transition 80.9 ps, fall_transition 80.3 ps |
| slow | A -> Y | combinational when B | cell_rise 85.4 ps, cell_fall 82.9 ps, rise_transition 67.6 ps, fall_transition 69.0 ps |
| slow | A -> Y | combinational (default: slowest state) | cell_rise 186.6 ps, cell_fall 184.1 ps, rise_transition 80.9 ps, fall_transition 80.3 ps |
| slow | B -> Y | combinational when !A | cell_rise 199.9 ps, cell_fall 198.4 ps, rise_transition 77.6 ps, fall_transition 80.5 ps |
| slow | B -> Y | combinational when A | cell_rise 92.7 ps, cell_fall 88.6 ps, rise_transition 74.2 ps, fall_transition 68.3 ps |
| slow | B -> Y | combinational (default: slowest state) | cell_rise 199.9 ps, cell_fall 198.4 ps, rise_transition 78.6 ps, fall_transition 80.5 ps |

Leakage (mean over states): typ 245.1 pW, slow 1135.2 pW
