# and2_1

2-input AND.

Function: `Y = A&B`

| size | area | transistors |
|---|---|---|
| 3.84 x 5.04 um | 19.35 um2 | 6 |

Layout: [`build/cells/and2_1/and2_1.png`](../build/cells/and2_1/and2_1.png) (`make` draws it; not committed)

## Pins

| pin | direction | capacitance (typ) |
|---|---|---|
| A | input | 2.25 fF |
| B | input | 2.94 fF |
| Y | output |  |
| VDD | power |  |
| VSS | ground |  |

## Timing at 50 ps input slew, 5 fF load

| corner | arc | type | values |
|---|---|---|---|
| typ | A -> Y | combinational | cell_rise 92.7 ps, cell_fall 100.9 ps, rise_transition 40.1 ps, fall_transition 40.4 ps |
| typ | B -> Y | combinational | cell_rise 97.8 ps, cell_fall 108.1 ps, rise_transition 40.0 ps, fall_transition 41.1 ps |
| slow | A -> Y | combinational | cell_rise 141.3 ps, cell_fall 152.3 ps, rise_transition 62.9 ps, fall_transition 66.6 ps |
| slow | B -> Y | combinational | cell_rise 150.4 ps, cell_fall 163.3 ps, rise_transition 62.9 ps, fall_transition 67.4 ps |

Leakage (mean over states): typ 102.5 pW, slow 496.7 pW
