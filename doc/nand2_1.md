# nand2_1

2-input NAND.

Function: `Y = !(A&B)`

| size | area | transistors |
|---|---|---|
| 3.36 x 5.04 um | 16.93 um2 | 4 |

Layout: [`build/cells/nand2_1/nand2_1.png`](../build/cells/nand2_1/nand2_1.png) (`make` draws it; not committed)

## Pins

| pin | direction | capacitance (typ) |
|---|---|---|
| A | input | 2.87 fF |
| B | input | 2.93 fF |
| Y | output |  |
| VDD | power |  |
| VSS | ground |  |

## Timing at 50 ps input slew, 5 fF load

| corner | arc | type | values |
|---|---|---|---|
| typ | A -> Y | combinational | cell_rise 50.3 ps, cell_fall 45.4 ps, rise_transition 44.1 ps, fall_transition 37.5 ps |
| typ | B -> Y | combinational | cell_rise 55.7 ps, cell_fall 49.8 ps, rise_transition 48.0 ps, fall_transition 34.9 ps |
| slow | A -> Y | combinational | cell_rise 71.4 ps, cell_fall 67.0 ps, rise_transition 63.6 ps, fall_transition 57.2 ps |
| slow | B -> Y | combinational | cell_rise 78.5 ps, cell_fall 73.6 ps, rise_transition 69.8 ps, fall_transition 54.8 ps |

Leakage (mean over states): typ 86.1 pW, slow 312.0 pW
