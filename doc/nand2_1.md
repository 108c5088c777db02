# nand2_1

2-input NAND.

Function: `Y = !(A&B)`

| size | area | transistors |
|---|---|---|
| 2.40 x 5.04 um | 12.10 um2 | 4 |

Layout: [`build/cells/nand2_1/nand2_1.png`](../build/cells/nand2_1/nand2_1.png) (`make` draws it; not committed)

## Pins

| pin | direction | capacitance (typ) |
|---|---|---|
| A | input | 3.03 fF |
| B | input | 2.94 fF |
| Y | output |  |
| VDD | power |  |
| VSS | ground |  |

## Timing at 50 ps input slew, 5 fF load

| corner | arc | type | values |
|---|---|---|---|
| typ | A -> Y | combinational | cell_rise 50.6 ps, cell_fall 45.3 ps, rise_transition 44.0 ps, fall_transition 37.1 ps |
| typ | B -> Y | combinational | cell_rise 56.3 ps, cell_fall 49.9 ps, rise_transition 48.3 ps, fall_transition 34.5 ps |
| slow | A -> Y | combinational | cell_rise 71.8 ps, cell_fall 66.8 ps, rise_transition 63.0 ps, fall_transition 56.4 ps |
| slow | B -> Y | combinational | cell_rise 79.0 ps, cell_fall 73.8 ps, rise_transition 70.0 ps, fall_transition 53.9 ps |

Leakage (mean over states): typ 86.9 pW, slow 310.4 pW
