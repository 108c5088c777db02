# xnor2_1

2-input exclusive NOR.

Function: `Y = !(A^B)`

| size | area | transistors |
|---|---|---|
| 4.80 x 5.04 um | 24.19 um2 | 12 |

Layout: [`build/cells/xnor2_1/xnor2_1.png`](../build/cells/xnor2_1/xnor2_1.png) (`make` draws it; not committed)

## Pins

| pin | direction | capacitance (typ) |
|---|---|---|
| A | input | 5.52 fF |
| B | input | 6.02 fF |
| Y | output |  |
| VDD | power |  |
| VSS | ground |  |

## Timing at 50 ps input slew, 5 fF load

| corner | arc | type | values |
|---|---|---|---|
| typ | A -> Y | combinational when !B | cell_rise 56.1 ps, cell_fall 51.9 ps, rise_transition 51.8 ps, fall_transition 43.0 ps |
| typ | A -> Y | combinational when B | cell_rise 116.0 ps, cell_fall 109.6 ps, rise_transition 59.9 ps, fall_transition 49.8 ps |
| typ | A -> Y | combinational (default: slowest state) | cell_rise 116.0 ps, cell_fall 109.6 ps, rise_transition 60.4 ps, fall_transition 50.7 ps |
| typ | B -> Y | combinational when !A | cell_rise 60.6 ps, cell_fall 58.8 ps, rise_transition 50.0 ps, fall_transition 47.5 ps |
| typ | B -> Y | combinational when A | cell_rise 122.8 ps, cell_fall 117.0 ps, rise_transition 59.8 ps, fall_transition 43.0 ps |
| typ | B -> Y | combinational (default: slowest state) | cell_rise 122.8 ps, cell_fall 117.0 ps, rise_transition 59.8 ps, fall_transition 47.6 ps |
| slow | A -> Y | combinational when !B | cell_rise 81.9 ps, cell_fall 76.1 ps, rise_transition 75.5 ps, fall_transition 65.8 ps |
| slow | A -> Y | combinational when B | cell_rise 177.8 ps, cell_fall 165.5 ps, rise_transition 92.3 ps, fall_transition 80.7 ps |
| slow | A -> Y | combinational (default: slowest state) | cell_rise 177.8 ps, cell_fall 165.5 ps, rise_transition 92.3 ps, fall_transition 80.7 ps |
| slow | B -> Y | combinational when !A | cell_rise 89.3 ps, cell_fall 86.1 ps, rise_transition 74.2 ps, fall_transition 73.5 ps |
| slow | B -> Y | combinational when A | cell_rise 189.5 ps, cell_fall 177.2 ps, rise_transition 92.0 ps, fall_transition 70.3 ps |
| slow | B -> Y | combinational (default: slowest state) | cell_rise 189.5 ps, cell_fall 177.2 ps, rise_transition 92.0 ps, fall_transition 73.5 ps |

Leakage (mean over states): typ 230.7 pW, slow 1003.0 pW
