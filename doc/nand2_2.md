# nand2_2

2-input NAND.

Function: `Y = !(A&B)`

| size | area | transistors |
|---|---|---|
| 3.84 x 5.04 um | 19.35 um2 | 8 |

Layout: [`build/cells/nand2_2/nand2_2.png`](../build/cells/nand2_2/nand2_2.png) (`make` draws it; not committed)

## Pins

| pin | direction | capacitance (typ) |
|---|---|---|
| A | input | 5.34 fF |
| B | input | 5.62 fF |
| Y | output |  |
| VDD | power |  |
| VSS | ground |  |

## Timing at 50 ps input slew, 5 fF load

| corner | arc | type | values |
|---|---|---|---|
| typ | A -> Y | combinational | cell_rise 38.9 ps, cell_fall 34.9 ps, rise_transition 30.1 ps, fall_transition 25.9 ps |
| typ | B -> Y | combinational | cell_rise 45.8 ps, cell_fall 40.8 ps, rise_transition 34.3 ps, fall_transition 23.1 ps |
| slow | A -> Y | combinational | cell_rise 54.2 ps, cell_fall 50.1 ps, rise_transition 42.7 ps, fall_transition 38.1 ps |
| slow | B -> Y | combinational | cell_rise 63.3 ps, cell_fall 59.1 ps, rise_transition 48.3 ps, fall_transition 35.1 ps |

Leakage (mean over states): typ 174.9 pW, slow 621.5 pW
