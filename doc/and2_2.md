# and2_2

2-input AND.

Function: `Y = A&B`

| size | area | transistors |
|---|---|---|
| 3.84 x 5.04 um | 19.35 um2 | 8 |

Layout: [`build/cells/and2_2/and2_2.png`](../build/cells/and2_2/and2_2.png) (`make` draws it; not committed)

## Pins

| pin | direction | capacitance (typ) |
|---|---|---|
| A | input | 1.94 fF |
| B | input | 1.99 fF |
| Y | output |  |
| VDD | power |  |
| VSS | ground |  |

## Timing at 50 ps input slew, 5 fF load

| corner | arc | type | values |
|---|---|---|---|
| typ | A -> Y | combinational | cell_rise 86.6 ps, cell_fall 95.2 ps, rise_transition 29.6 ps, fall_transition 31.1 ps |
| typ | B -> Y | combinational | cell_rise 89.9 ps, cell_fall 100.4 ps, rise_transition 29.7 ps, fall_transition 31.9 ps |
| slow | A -> Y | combinational | cell_rise 130.9 ps, cell_fall 140.7 ps, rise_transition 47.1 ps, fall_transition 50.5 ps |
| slow | B -> Y | combinational | cell_rise 136.7 ps, cell_fall 148.4 ps, rise_transition 47.1 ps, fall_transition 51.5 ps |

Leakage (mean over states): typ 154.4 pW, slow 811.5 pW
