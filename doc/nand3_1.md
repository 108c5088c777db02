# nand3_1

3-input NAND.

Function: `Y = !(A&B&C)`

| size | area | transistors |
|---|---|---|
| 4.32 x 5.04 um | 21.77 um2 | 9 |

Layout: [`build/cells/nand3_1/nand3_1.png`](../build/cells/nand3_1/nand3_1.png) (`make` draws it; not committed)

## Pins

| pin | direction | capacitance (typ) |
|---|---|---|
| A | input | 3.40 fF |
| B | input | 3.72 fF |
| C | input | 3.93 fF |
| Y | output |  |
| VDD | power |  |
| VSS | ground |  |

## Timing at 50 ps input slew, 5 fF load

| corner | arc | type | values |
|---|---|---|---|
| typ | A -> Y | combinational | cell_rise 54.7 ps, cell_fall 46.9 ps, rise_transition 47.8 ps, fall_transition 41.2 ps |
| typ | B -> Y | combinational | cell_rise 64.9 ps, cell_fall 57.5 ps, rise_transition 54.3 ps, fall_transition 38.8 ps |
| typ | C -> Y | combinational | cell_rise 70.2 ps, cell_fall 61.2 ps, rise_transition 59.2 ps, fall_transition 37.8 ps |
| slow | A -> Y | combinational | cell_rise 77.3 ps, cell_fall 70.1 ps, rise_transition 68.8 ps, fall_transition 63.5 ps |
| slow | B -> Y | combinational | cell_rise 91.2 ps, cell_fall 86.3 ps, rise_transition 79.7 ps, fall_transition 61.4 ps |
| slow | C -> Y | combinational | cell_rise 98.6 ps, cell_fall 92.2 ps, rise_transition 87.4 ps, fall_transition 60.7 ps |

Leakage (mean over states): typ 122.3 pW, slow 286.9 pW
