# maj3_x1

3-input majority voter.

Function: `Y = (A&B)|(B&C)|(A&C)`

| size | area | transistors |
|---|---|---|
| 3.84 x 5.04 um | 19.35 um2 | 12 |

Layout: [`build/cells/maj3_x1/maj3_x1.png`](../build/cells/maj3_x1/maj3_x1.png) (built, not committed)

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
| typ | A -> Y | combinational | cell_rise 115.2 ps, cell_fall 114.7 ps, rise_transition 40.6 ps, fall_transition 40.2 ps |
| typ | B -> Y | combinational | cell_rise 116.9 ps, cell_fall 111.4 ps, rise_transition 40.6 ps, fall_transition 42.2 ps |
| typ | C -> Y | combinational | cell_rise 107.0 ps, cell_fall 108.1 ps, rise_transition 39.9 ps, fall_transition 42.8 ps |
| slow | A -> Y | combinational | cell_rise 180.1 ps, cell_fall 175.3 ps, rise_transition 63.3 ps, fall_transition 65.5 ps |
| slow | B -> Y | combinational | cell_rise 181.6 ps, cell_fall 170.1 ps, rise_transition 63.4 ps, fall_transition 68.8 ps |
| slow | C -> Y | combinational | cell_rise 165.0 ps, cell_fall 164.9 ps, rise_transition 62.3 ps, fall_transition 69.8 ps |

Leakage (mean over states): typ 185.7 pW, slow 749.4 pW
