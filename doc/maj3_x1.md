# maj3_x1

3-input majority voter.

Function: `Y = (A&B)|(B&C)|(A&C)`

| size | area | transistors |
|---|---|---|
| 4.32 x 5.04 um | 21.77 um2 | 12 |

Layout: [`build/cells/maj3_x1/maj3_x1.png`](../build/cells/maj3_x1/maj3_x1.png) (`make` draws it; not committed)

## Pins

| pin | direction | capacitance (typ) |
|---|---|---|
| A | input | 4.39 fF |
| B | input | 4.36 fF |
| C | input | 2.47 fF |
| Y | output |  |
| VDD | power |  |
| VSS | ground |  |

## Timing at 50 ps input slew, 5 fF load

| corner | arc | type | values |
|---|---|---|---|
| typ | A -> Y | combinational when B&!C | cell_rise 113.7 ps, cell_fall 117.2 ps, rise_transition 41.3 ps, fall_transition 41.2 ps |
| typ | A -> Y | combinational when !B&C | cell_rise 113.0 ps, cell_fall 118.3 ps, rise_transition 40.5 ps, fall_transition 41.6 ps |
| typ | A -> Y | combinational (default: slowest state) | cell_rise 113.9 ps, cell_fall 118.3 ps, rise_transition 41.3 ps, fall_transition 41.6 ps |
| typ | B -> Y | combinational when A&!C | cell_rise 114.5 ps, cell_fall 113.2 ps, rise_transition 41.4 ps, fall_transition 43.3 ps |
| typ | B -> Y | combinational when !A&C | cell_rise 108.3 ps, cell_fall 118.7 ps, rise_transition 41.4 ps, fall_transition 41.6 ps |
| typ | B -> Y | combinational (default: slowest state) | cell_rise 114.5 ps, cell_fall 118.7 ps, rise_transition 41.5 ps, fall_transition 43.3 ps |
| typ | C -> Y | combinational when A&!B | cell_rise 105.4 ps, cell_fall 109.9 ps, rise_transition 40.7 ps, fall_transition 43.9 ps |
| typ | C -> Y | combinational when !A&B | cell_rise 101.3 ps, cell_fall 111.1 ps, rise_transition 42.6 ps, fall_transition 41.4 ps |
| typ | C -> Y | combinational (default: slowest state) | cell_rise 105.4 ps, cell_fall 111.5 ps, rise_transition 42.6 ps, fall_transition 43.9 ps |
| slow | A -> Y | combinational when B&!C | cell_rise 177.3 ps, cell_fall 179.3 ps, rise_transition 65.0 ps, fall_transition 67.6 ps |
| slow | A -> Y | combinational when !B&C | cell_rise 175.2 ps, cell_fall 181.3 ps, rise_transition 64.1 ps, fall_transition 67.9 ps |
| slow | A -> Y | combinational (default: slowest state) | cell_rise 177.3 ps, cell_fall 181.3 ps, rise_transition 65.0 ps, fall_transition 67.9 ps |
| slow | B -> Y | combinational when A&!C | cell_rise 177.7 ps, cell_fall 172.9 ps, rise_transition 65.1 ps, fall_transition 70.9 ps |
| slow | B -> Y | combinational when !A&C | cell_rise 167.5 ps, cell_fall 180.7 ps, rise_transition 65.5 ps, fall_transition 67.9 ps |
| slow | B -> Y | combinational (default: slowest state) | cell_rise 177.7 ps, cell_fall 180.7 ps, rise_transition 65.7 ps, fall_transition 70.9 ps |
| slow | C -> Y | combinational when A&!B | cell_rise 162.3 ps, cell_fall 167.8 ps, rise_transition 64.0 ps, fall_transition 71.7 ps |
| slow | C -> Y | combinational when !A&B | cell_rise 155.7 ps, cell_fall 169.0 ps, rise_transition 67.2 ps, fall_transition 67.6 ps |
| slow | C -> Y | combinational (default: slowest state) | cell_rise 162.3 ps, cell_fall 169.8 ps, rise_transition 67.2 ps, fall_transition 71.7 ps |

Leakage (mean over states): typ 179.9 pW, slow 720.9 pW
