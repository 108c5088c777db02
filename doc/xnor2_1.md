# xnor2_1

2-input exclusive NOR.

Function: `Y = !(A^B)`

| size | area | transistors |
|---|---|---|
| 5.28 x 5.04 um | 26.61 um2 | 12 |

Layout: [`build/cells/xnor2_1/xnor2_1.png`](../build/cells/xnor2_1/xnor2_1.png) (`make` draws it; not committed)

## Pins

| pin | direction | capacitance (typ) |
|---|---|---|
| A | input | 5.50 fF |
| B | input | 6.01 fF |
| Y | output |  |
| VDD | power |  |
| VSS | ground |  |

## Timing at 50 ps input slew, 5 fF load

| corner | arc | type | values |
|---|---|---|---|
| typ | A -> Y | combinational when !B | cell_rise 56.5 ps, cell_fall 51.8 ps, rise_transition 52.1 ps, fall_transition 43.0 ps |
| typ | A -> Y | combinational when B | cell_rise 116.3 ps, cell_fall 109.4 ps, rise_transition 60.3 ps, fall_transition 49.7 ps |
| typ | A -> Y | combinational (default: slowest state) | cell_rise 116.3 ps, cell_fall 109.4 ps, rise_transition 60.8 ps, fall_transition 50.6 ps |
| typ | B -> Y | combinational when !A | cell_rise 60.9 ps, cell_fall 58.6 ps, rise_transition 50.2 ps, fall_transition 47.4 ps |
| typ | B -> Y | combinational when A | cell_rise 123.1 ps, cell_fall 116.8 ps, rise_transition 60.3 ps, fall_transition 42.9 ps |
| typ | B -> Y | combinational (default: slowest state) | cell_rise 123.1 ps, cell_fall 116.8 ps, rise_transition 60.3 ps, fall_transition 47.5 ps |
| slow | A -> Y | combinational when !B | cell_rise 82.4 ps, cell_fall 76.0 ps, rise_transition 76.1 ps, fall_transition 65.7 ps |
| slow | A -> Y | combinational when B | cell_rise 178.4 ps, cell_fall 165.1 ps, rise_transition 93.0 ps, fall_transition 80.6 ps |
| slow | A -> Y | combinational (default: slowest state) | cell_rise 178.4 ps, cell_fall 165.1 ps, rise_transition 93.0 ps, fall_transition 80.6 ps |
| slow | B -> Y | combinational when !A | cell_rise 89.9 ps, cell_fall 85.9 ps, rise_transition 74.9 ps, fall_transition 73.3 ps |
| slow | B -> Y | combinational when A | cell_rise 190.1 ps, cell_fall 176.9 ps, rise_transition 92.6 ps, fall_transition 70.0 ps |
| slow | B -> Y | combinational (default: slowest state) | cell_rise 190.1 ps, cell_fall 176.9 ps, rise_transition 92.6 ps, fall_transition 73.3 ps |

Leakage (mean over states): typ 229.8 pW, slow 996.0 pW
