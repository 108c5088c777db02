# maj3_x1

3-input majority voter.

Function: `Y = (A&B)|(B&C)|(A&C)`

| size | area | transistors |
|---|---|---|
| 3.84 x 5.04 um | 19.35 um2 | 12 |

Layout: [`build/cells/maj3_x1/maj3_x1.png`](../build/cells/maj3_x1/maj3_x1.png) (`make` draws it; not committed)

## Pins

| pin | direction | capacitance (typ) |
|---|---|---|
| A | input | 4.47 fF |
| B | input | 4.57 fF |
| C | input | 2.57 fF |
| Y | output |  |
| VDD | power |  |
| VSS | ground |  |

## Timing at 50 ps input slew, 5 fF load

| corner | arc | type | values |
|---|---|---|---|
| typ | A -> Y | combinational when B&!C | cell_rise 115.3 ps, cell_fall 114.7 ps, rise_transition 41.2 ps, fall_transition 40.7 ps |
| typ | A -> Y | combinational when !B&C | cell_rise 113.9 ps, cell_fall 115.2 ps, rise_transition 40.4 ps, fall_transition 41.0 ps |
| typ | A -> Y | combinational (default: slowest state) | cell_rise 115.3 ps, cell_fall 115.4 ps, rise_transition 41.2 ps, fall_transition 41.0 ps |
| typ | B -> Y | combinational when A&!C | cell_rise 116.6 ps, cell_fall 111.4 ps, rise_transition 41.3 ps, fall_transition 42.7 ps |
| typ | B -> Y | combinational when !A&C | cell_rise 109.2 ps, cell_fall 115.9 ps, rise_transition 41.2 ps, fall_transition 40.9 ps |
| typ | B -> Y | combinational (default: slowest state) | cell_rise 116.6 ps, cell_fall 115.9 ps, rise_transition 41.3 ps, fall_transition 42.7 ps |
| typ | C -> Y | combinational when A&!B | cell_rise 106.7 ps, cell_fall 107.8 ps, rise_transition 40.5 ps, fall_transition 43.2 ps |
| typ | C -> Y | combinational when !A&B | cell_rise 102.1 ps, cell_fall 108.6 ps, rise_transition 42.4 ps, fall_transition 40.7 ps |
| typ | C -> Y | combinational (default: slowest state) | cell_rise 106.7 ps, cell_fall 109.1 ps, rise_transition 42.4 ps, fall_transition 43.2 ps |
| slow | A -> Y | combinational when B&!C | cell_rise 180.1 ps, cell_fall 175.3 ps, rise_transition 64.9 ps, fall_transition 66.7 ps |
| slow | A -> Y | combinational when !B&C | cell_rise 177.0 ps, cell_fall 176.4 ps, rise_transition 63.9 ps, fall_transition 67.1 ps |
| slow | A -> Y | combinational (default: slowest state) | cell_rise 180.1 ps, cell_fall 176.5 ps, rise_transition 64.9 ps, fall_transition 67.1 ps |
| slow | B -> Y | combinational when A&!C | cell_rise 181.3 ps, cell_fall 170.0 ps, rise_transition 64.9 ps, fall_transition 69.9 ps |
| slow | B -> Y | combinational when !A&C | cell_rise 168.9 ps, cell_fall 176.3 ps, rise_transition 65.3 ps, fall_transition 67.2 ps |
| slow | B -> Y | combinational (default: slowest state) | cell_rise 181.3 ps, cell_fall 176.4 ps, rise_transition 65.4 ps, fall_transition 69.9 ps |
| slow | C -> Y | combinational when A&!B | cell_rise 164.5 ps, cell_fall 164.5 ps, rise_transition 63.9 ps, fall_transition 70.7 ps |
| slow | C -> Y | combinational when !A&B | cell_rise 157.0 ps, cell_fall 165.0 ps, rise_transition 66.9 ps, fall_transition 66.8 ps |
| slow | C -> Y | combinational (default: slowest state) | cell_rise 164.5 ps, cell_fall 165.9 ps, rise_transition 66.9 ps, fall_transition 70.7 ps |

Leakage (mean over states): typ 185.7 pW, slow 749.4 pW
