# and2_1

2-input AND.

Function: `Y = A&B`

| size | area | transistors |
|---|---|---|
| 3.36 x 5.04 um | 16.93 um2 | 6 |

Layout: [`build/cells/and2_1/and2_1.png`](../build/cells/and2_1/and2_1.png) (`make` draws it; not committed)

## Pins

| pin | direction | capacitance (typ) |
|---|---|---|
| A | input | 2.23 fF |
| B | input | 2.01 fF |
| Y | output |  |
| VDD | power |  |
| VSS | ground |  |

## Timing at 50 ps input slew, 5 fF load

| corner | arc | type | values |
|---|---|---|---|
| typ | A -> Y | combinational | cell_rise 83.3 ps, cell_fall 90.1 ps, rise_transition 37.8 ps, fall_transition 37.3 ps |
| typ | B -> Y | combinational | cell_rise 85.1 ps, cell_fall 94.2 ps, rise_transition 37.5 ps, fall_transition 38.0 ps |
| slow | A -> Y | combinational | cell_rise 125.6 ps, cell_fall 134.8 ps, rise_transition 58.5 ps, fall_transition 61.5 ps |
| slow | B -> Y | combinational | cell_rise 128.8 ps, cell_fall 140.3 ps, rise_transition 58.5 ps, fall_transition 62.5 ps |

Leakage (mean over states): typ 101.5 pW, slow 493.1 pW
