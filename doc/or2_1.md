# or2_1

2-input OR.

Function: `Y = A|B`

| size | area | transistors |
|---|---|---|
| 3.84 x 5.04 um | 19.35 um2 | 8 |

Layout: [`build/cells/or2_1/or2_1.png`](../build/cells/or2_1/or2_1.png) (`make` draws it; not committed)

## Pins

| pin | direction | capacitance (typ) |
|---|---|---|
| A | input | 2.47 fF |
| B | input | 2.30 fF |
| Y | output |  |
| VDD | power |  |
| VSS | ground |  |

## Timing at 50 ps input slew, 5 fF load

| corner | arc | type | values |
|---|---|---|---|
| typ | A -> Y | combinational | cell_rise 92.0 ps, cell_fall 91.9 ps, rise_transition 38.7 ps, fall_transition 38.9 ps |
| typ | B -> Y | combinational | cell_rise 100.7 ps, cell_fall 95.3 ps, rise_transition 39.8 ps, fall_transition 38.9 ps |
| slow | A -> Y | combinational | cell_rise 139.9 ps, cell_fall 139.8 ps, rise_transition 61.2 ps, fall_transition 63.9 ps |
| slow | B -> Y | combinational | cell_rise 154.2 ps, cell_fall 145.5 ps, rise_transition 62.9 ps, fall_transition 64.0 ps |

Leakage (mean over states): typ 109.1 pW, slow 521.2 pW
