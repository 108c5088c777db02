# nor3_1

3-input NOR.

Function: `Y = !(A|B|C)`

| size | area | transistors |
|---|---|---|
| 5.28 x 5.04 um | 26.61 um2 | 12 |

Layout: [`build/cells/nor3_1/nor3_1.png`](../build/cells/nor3_1/nor3_1.png) (`make` draws it; not committed)

## Pins

| pin | direction | capacitance (typ) |
|---|---|---|
| A | input | 3.81 fF |
| B | input | 4.00 fF |
| C | input | 4.25 fF |
| Y | output |  |
| VDD | power |  |
| VSS | ground |  |

## Timing at 50 ps input slew, 5 fF load

| corner | arc | type | values |
|---|---|---|---|
| typ | A -> Y | combinational | cell_rise 51.3 ps, cell_fall 59.9 ps, rise_transition 51.5 ps, fall_transition 45.9 ps |
| typ | B -> Y | combinational | cell_rise 61.9 ps, cell_fall 72.3 ps, rise_transition 50.2 ps, fall_transition 54.4 ps |
| typ | C -> Y | combinational | cell_rise 63.6 ps, cell_fall 78.6 ps, rise_transition 48.9 ps, fall_transition 62.3 ps |
| slow | A -> Y | combinational | cell_rise 75.8 ps, cell_fall 88.3 ps, rise_transition 75.0 ps, fall_transition 72.0 ps |
| slow | B -> Y | combinational | cell_rise 91.4 ps, cell_fall 107.7 ps, rise_transition 74.0 ps, fall_transition 87.7 ps |
| slow | C -> Y | combinational | cell_rise 93.7 ps, cell_fall 118.7 ps, rise_transition 73.7 ps, fall_transition 100.8 ps |

Leakage (mean over states): typ 176.0 pW, slow 1008.0 pW
