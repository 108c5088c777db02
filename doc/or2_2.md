# or2_2

2-input OR.

Function: `Y = A|B`

| size | area | transistors |
|---|---|---|
| 4.80 x 5.04 um | 24.19 um2 | 10 |

Layout: [`build/cells/or2_2/or2_2.png`](../build/cells/or2_2/or2_2.png) (`make` draws it; not committed)

## Pins

| pin | direction | capacitance (typ) |
|---|---|---|
| A | input | 2.47 fF |
| B | input | 2.33 fF |
| Y | output |  |
| VDD | power |  |
| VSS | ground |  |

## Timing at 50 ps input slew, 5 fF load

| corner | arc | type | values |
|---|---|---|---|
| typ | A -> Y | combinational | cell_rise 94.8 ps, cell_fall 94.5 ps, rise_transition 29.3 ps, fall_transition 29.6 ps |
| typ | B -> Y | combinational | cell_rise 102.8 ps, cell_fall 97.6 ps, rise_transition 30.8 ps, fall_transition 29.5 ps |
| slow | A -> Y | combinational | cell_rise 145.0 ps, cell_fall 141.8 ps, rise_transition 47.3 ps, fall_transition 47.8 ps |
| slow | B -> Y | combinational | cell_rise 158.9 ps, cell_fall 147.3 ps, rise_transition 49.2 ps, fall_transition 48.0 ps |

Leakage (mean over states): typ 145.1 pW, slow 678.6 pW
