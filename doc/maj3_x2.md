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
| A | input | 4.41 fF |
| B | input | 4.35 fF |
| C | input | 2.96 fF |
| Y | output |  |
| VDD | power |  |
| VSS | ground |  |

## Timing at 50 ps input slew, 5 fF load

| corner | arc | type | values |
|---|---|---|---|
| typ | A -> Y | combinational | cell_rise 119.7 ps, cell_fall 119.8 ps, rise_transition 33.1 ps, fall_transition 33.3 ps |
| typ | B -> Y | combinational | cell_rise 121.3 ps, cell_fall 115.6 ps, rise_transition 33.1 ps, fall_transition 35.2 ps |
| typ | C -> Y | combinational | cell_rise 111.2 ps, cell_fall 112.0 ps, rise_transition 32.3 ps, fall_transition 35.8 ps |
| slow | A -> Y | combinational | cell_rise 187.9 ps, cell_fall 181.6 ps, rise_transition 52.6 ps, fall_transition 53.4 ps |
| slow | B -> Y | combinational | cell_rise 189.6 ps, cell_fall 174.7 ps, rise_transition 52.7 ps, fall_transition 56.6 ps |
| slow | C -> Y | combinational | cell_rise 172.6 ps, cell_fall 169.2 ps, rise_transition 51.6 ps, fall_transition 57.3 ps |

Leakage (mean over states): typ 230.1 pW, slow 989.8 pW
