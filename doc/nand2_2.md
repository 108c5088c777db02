# nand2_2

2-input NAND.

Function: `Y = !(A&B)`

| size | area | transistors |
|---|---|---|
| 3.36 x 5.04 um | 16.93 um2 | 8 |

Layout: [`build/cells/nand2_2/nand2_2.png`](../build/cells/nand2_2/nand2_2.png) (`make` draws it; not committed)

## Pins

| pin | direction | capacitance (typ) |
|---|---|---|
| A | input | 5.57 fF |
| B | input | 5.66 fF |
| Y | output |  |
| VDD | power |  |
| VSS | ground |  |

## Timing at 50 ps input slew, 5 fF load

| corner | arc | type | values |
|---|---|---|---|
| typ | A -> Y | combinational | cell_rise 36.7 ps, cell_fall 32.9 ps, rise_transition 28.5 ps, fall_transition 24.6 ps |
| typ | B -> Y | combinational | cell_rise 43.8 ps, cell_fall 39.3 ps, rise_transition 32.5 ps, fall_transition 21.6 ps |
| slow | A -> Y | combinational | cell_rise 50.9 ps, cell_fall 47.1 ps, rise_transition 39.8 ps, fall_transition 35.6 ps |
| slow | B -> Y | combinational | cell_rise 60.1 ps, cell_fall 56.6 ps, rise_transition 45.2 ps, fall_transition 32.4 ps |

Leakage (mean over states): typ 176.3 pW, slow 626.3 pW
