# maj3_x2

3-input majority voter.

Function: `Y = (A&B)|(B&C)|(A&C)`

| size | area | transistors |
|---|---|---|
| 4.32 x 5.04 um | 21.77 um2 | 14 |

Layout: [`build/cells/maj3_x2/maj3_x2.png`](../build/cells/maj3_x2/maj3_x2.png) (`make` draws it; not committed)

## Pins

| pin | direction | capacitance (typ) |
|---|---|---|
| A | input | 4.50 fF |
| B | input | 4.51 fF |
| C | input | 2.57 fF |
| Y | output |  |
| VDD | power |  |
| VSS | ground |  |

## Timing at 50 ps input slew, 5 fF load

| corner | arc | type | values |
|---|---|---|---|
| typ | A -> Y | combinational when B&!C | cell_rise 119.7 ps, cell_fall 119.8 ps, rise_transition 33.1 ps, fall_transition 33.3 ps |
| typ | A -> Y | combinational when !B&C | cell_rise 118.3 ps, cell_fall 120.7 ps, rise_transition 32.1 ps, fall_transition 33.6 ps |
| typ | A -> Y | combinational (default: slowest state) | cell_rise 119.7 ps, cell_fall 120.7 ps, rise_transition 33.1 ps, fall_transition 33.6 ps |
| typ | B -> Y | combinational when A&!C | cell_rise 121.3 ps, cell_fall 115.6 ps, rise_transition 33.1 ps, fall_transition 35.2 ps |
| typ | B -> Y | combinational when !A&C | cell_rise 112.7 ps, cell_fall 121.3 ps, rise_transition 32.7 ps, fall_transition 33.6 ps |
| typ | B -> Y | combinational (default: slowest state) | cell_rise 121.3 ps, cell_fall 121.3 ps, rise_transition 33.2 ps, fall_transition 35.2 ps |
| typ | C -> Y | combinational when A&!B | cell_rise 111.2 ps, cell_fall 112.0 ps, rise_transition 32.3 ps, fall_transition 35.8 ps |
| typ | C -> Y | combinational when !A&B | cell_rise 105.6 ps, cell_fall 113.9 ps, rise_transition 34.2 ps, fall_transition 33.3 ps |
| typ | C -> Y | combinational (default: slowest state) | cell_rise 111.2 ps, cell_fall 114.2 ps, rise_transition 34.2 ps, fall_transition 35.8 ps |
| slow | A -> Y | combinational when B&!C | cell_rise 187.9 ps, cell_fall 181.6 ps, rise_transition 52.6 ps, fall_transition 53.4 ps |
| slow | A -> Y | combinational when !B&C | cell_rise 184.8 ps, cell_fall 183.3 ps, rise_transition 51.4 ps, fall_transition 53.9 ps |
| slow | A -> Y | combinational (default: slowest state) | cell_rise 187.9 ps, cell_fall 183.3 ps, rise_transition 52.6 ps, fall_transition 53.9 ps |
| slow | B -> Y | combinational when A&!C | cell_rise 189.6 ps, cell_fall 174.7 ps, rise_transition 52.7 ps, fall_transition 56.6 ps |
| slow | B -> Y | combinational when !A&C | cell_rise 175.4 ps, cell_fall 183.1 ps, rise_transition 52.6 ps, fall_transition 53.7 ps |
| slow | B -> Y | combinational (default: slowest state) | cell_rise 189.6 ps, cell_fall 183.1 ps, rise_transition 52.9 ps, fall_transition 56.6 ps |
| slow | C -> Y | combinational when A&!B | cell_rise 172.6 ps, cell_fall 169.2 ps, rise_transition 51.6 ps, fall_transition 57.3 ps |
| slow | C -> Y | combinational when !A&B | cell_rise 163.2 ps, cell_fall 171.8 ps, rise_transition 54.7 ps, fall_transition 53.4 ps |
| slow | C -> Y | combinational (default: slowest state) | cell_rise 172.6 ps, cell_fall 172.4 ps, rise_transition 54.7 ps, fall_transition 57.3 ps |

Leakage (mean over states): typ 230.1 pW, slow 989.8 pW
