# or2_1

2-input OR.

Function: `Y = A|B`

| size | area | transistors |
|---|---|---|
| 4.80 x 5.04 um | 24.19 um2 | 8 |

Layout: [`build/cells/or2_1/or2_1.png`](../build/cells/or2_1/or2_1.png) (`make` draws it; not committed)

## Pins

| pin | direction | capacitance (typ) |
|---|---|---|
| A | input | 2.58 fF |
| B | input | 2.51 fF |
| Y | output |  |
| VDD | power |  |
| VSS | ground |  |

## Timing at 50 ps input slew, 5 fF load

| corner | arc | type | values |
|---|---|---|---|
| typ | A -> Y | combinational | cell_rise 95.8 ps, cell_fall 95.0 ps, rise_transition 39.3 ps, fall_transition 38.9 ps |
| typ | B -> Y | combinational | cell_rise 107.1 ps, cell_fall 100.9 ps, rise_transition 40.4 ps, fall_transition 38.8 ps |
| slow | A -> Y | combinational | cell_rise 146.3 ps, cell_fall 144.9 ps, rise_transition 61.6 ps, fall_transition 63.9 ps |
| slow | B -> Y | combinational | cell_rise 165.7 ps, cell_fall 154.1 ps, rise_transition 63.9 ps, fall_transition 63.9 ps |

Leakage (mean over states): typ 113.3 pW, slow 522.1 pW
