# xor2_1

2-input exclusive OR.

Function: `Y = A^B`

| size | area | transistors |
|---|---|---|
| 7.20 x 5.04 um | 36.29 um2 | 15 |

Layout: [`build/cells/xor2_1/xor2_1.png`](../build/cells/xor2_1/xor2_1.png) (`make` draws it; not committed)

## Pins

| pin | direction | capacitance (typ) |
|---|---|---|
| A | input | 6.51 fF |
| B | input | 7.40 fF |
| Y | output |  |
| VDD | power |  |
| VSS | ground |  |

## Timing at 50 ps input slew, 5 fF load

| corner | arc | type | values |
|---|---|---|---|
| typ | A -> Y | combinational when !B | cell_rise 120.8 ps, cell_fall 120.0 ps, rise_transition 52.8 ps, fall_transition 49.4 ps |
| typ | A -> Y | combinational when B | cell_rise 58.4 ps, cell_fall 56.4 ps, rise_transition 45.8 ps, fall_transition 45.3 ps |
| typ | A -> Y | combinational (default: slowest state) | cell_rise 120.8 ps, cell_fall 120.0 ps, rise_transition 52.8 ps, fall_transition 51.2 ps |
| typ | B -> Y | combinational when !A | cell_rise 128.3 ps, cell_fall 128.8 ps, rise_transition 50.1 ps, fall_transition 49.3 ps |
| typ | B -> Y | combinational when A | cell_rise 63.7 ps, cell_fall 59.6 ps, rise_transition 50.0 ps, fall_transition 43.7 ps |
| typ | B -> Y | combinational (default: slowest state) | cell_rise 128.3 ps, cell_fall 128.8 ps, rise_transition 51.9 ps, fall_transition 49.5 ps |
| slow | A -> Y | combinational when !B | cell_rise 187.5 ps, cell_fall 184.3 ps, rise_transition 81.4 ps, fall_transition 80.5 ps |
| slow | A -> Y | combinational when B | cell_rise 85.8 ps, cell_fall 82.6 ps, rise_transition 68.1 ps, fall_transition 68.9 ps |
| slow | A -> Y | combinational (default: slowest state) | cell_rise 187.5 ps, cell_fall 184.3 ps, rise_transition 81.4 ps, fall_transition 80.5 ps |
| slow | B -> Y | combinational when !A | cell_rise 201.4 ps, cell_fall 199.1 ps, rise_transition 78.3 ps, fall_transition 80.5 ps |
| slow | B -> Y | combinational when A | cell_rise 92.9 ps, cell_fall 88.3 ps, rise_transition 74.7 ps, fall_transition 68.1 ps |
| slow | B -> Y | combinational (default: slowest state) | cell_rise 201.4 ps, cell_fall 199.1 ps, rise_transition 79.3 ps, fall_transition 80.5 ps |

Leakage (mean over states): typ 244.0 pW, slow 1128.5 pW
