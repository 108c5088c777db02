# maj3_x2

3-input majority voter.

Function: `Y = (A&B)|(B&C)|(A&C)`

| size | area | transistors |
|---|---|---|
| 4.80 x 5.04 um | 24.19 um2 | 14 |

Layout: [`build/cells/maj3_x2/maj3_x2.png`](../build/cells/maj3_x2/maj3_x2.png) (`make` draws it; not committed)

## Pins

| pin | direction | capacitance (typ) |
|---|---|---|
| A | input | 4.39 fF |
| B | input | 4.35 fF |
| C | input | 2.73 fF |
| Y | output |  |
| VDD | power |  |
| VSS | ground |  |

## Timing at 50 ps input slew, 5 fF load

| corner | arc | type | values |
|---|---|---|---|
| typ | A -> Y | combinational when B&!C | cell_rise 118.7 ps, cell_fall 124.0 ps, rise_transition 33.1 ps, fall_transition 34.4 ps |
| typ | A -> Y | combinational when !B&C | cell_rise 117.9 ps, cell_fall 125.4 ps, rise_transition 32.4 ps, fall_transition 34.7 ps |
| typ | A -> Y | combinational (default: slowest state) | cell_rise 118.9 ps, cell_fall 125.4 ps, rise_transition 33.1 ps, fall_transition 34.7 ps |
| typ | B -> Y | combinational when A&!C | cell_rise 119.8 ps, cell_fall 119.0 ps, rise_transition 33.1 ps, fall_transition 36.1 ps |
| typ | B -> Y | combinational when !A&C | cell_rise 112.8 ps, cell_fall 126.0 ps, rise_transition 32.9 ps, fall_transition 34.7 ps |
| typ | B -> Y | combinational (default: slowest state) | cell_rise 119.8 ps, cell_fall 126.0 ps, rise_transition 33.2 ps, fall_transition 36.1 ps |
| typ | C -> Y | combinational when A&!B | cell_rise 111.6 ps, cell_fall 117.0 ps, rise_transition 32.3 ps, fall_transition 36.9 ps |
| typ | C -> Y | combinational when !A&B | cell_rise 106.5 ps, cell_fall 119.3 ps, rise_transition 34.3 ps, fall_transition 34.3 ps |
| typ | C -> Y | combinational (default: slowest state) | cell_rise 111.6 ps, cell_fall 119.5 ps, rise_transition 34.3 ps, fall_transition 36.9 ps |
| slow | A -> Y | combinational when B&!C | cell_rise 186.3 ps, cell_fall 188.3 ps, rise_transition 52.6 ps, fall_transition 54.7 ps |
| slow | A -> Y | combinational when !B&C | cell_rise 184.1 ps, cell_fall 190.8 ps, rise_transition 51.5 ps, fall_transition 55.2 ps |
| slow | A -> Y | combinational (default: slowest state) | cell_rise 186.3 ps, cell_fall 190.8 ps, rise_transition 52.6 ps, fall_transition 55.2 ps |
| slow | B -> Y | combinational when A&!C | cell_rise 187.1 ps, cell_fall 180.3 ps, rise_transition 52.6 ps, fall_transition 57.8 ps |
| slow | B -> Y | combinational when !A&C | cell_rise 175.4 ps, cell_fall 190.6 ps, rise_transition 52.7 ps, fall_transition 55.1 ps |
| slow | B -> Y | combinational (default: slowest state) | cell_rise 187.1 ps, cell_fall 190.6 ps, rise_transition 52.8 ps, fall_transition 57.8 ps |
| slow | C -> Y | combinational when A&!B | cell_rise 173.4 ps, cell_fall 177.1 ps, rise_transition 51.7 ps, fall_transition 58.9 ps |
| slow | C -> Y | combinational when !A&B | cell_rise 164.9 ps, cell_fall 180.5 ps, rise_transition 54.8 ps, fall_transition 54.7 ps |
| slow | C -> Y | combinational (default: slowest state) | cell_rise 173.4 ps, cell_fall 180.9 ps, rise_transition 54.8 ps, fall_transition 58.9 ps |

Leakage (mean over states): typ 224.0 pW, slow 959.2 pW
