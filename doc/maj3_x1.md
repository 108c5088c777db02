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
| A | input | 4.39 fF |
| B | input | 4.41 fF |
| C | input | 2.95 fF |
| Y | output |  |
| VDD | power |  |
| VSS | ground |  |

## Timing at 50 ps input slew, 5 fF load

| corner | arc | type | values |
|---|---|---|---|
| typ | A -> Y | combinational | cell_rise 115.3 ps, cell_fall 114.7 ps, rise_transition 41.2 ps, fall_transition 40.7 ps |
| typ | B -> Y | combinational | cell_rise 116.6 ps, cell_fall 111.4 ps, rise_transition 41.3 ps, fall_transition 42.7 ps |
| typ | C -> Y | combinational | cell_rise 106.7 ps, cell_fall 107.8 ps, rise_transition 40.5 ps, fall_transition 43.2 ps |
| slow | A -> Y | combinational | cell_rise 180.1 ps, cell_fall 175.3 ps, rise_transition 64.9 ps, fall_transition 66.7 ps |
| slow | B -> Y | combinational | cell_rise 181.3 ps, cell_fall 170.0 ps, rise_transition 64.9 ps, fall_transition 69.9 ps |
| slow | C -> Y | combinational | cell_rise 164.5 ps, cell_fall 164.5 ps, rise_transition 63.9 ps, fall_transition 70.7 ps |

Leakage (mean over states): typ 185.7 pW, slow 749.4 pW
