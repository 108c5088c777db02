# or2_2

2-input OR.

Function: `Y = A|B`

| size | area | transistors |
|---|---|---|
| 4.32 x 5.04 um | 21.77 um2 | 10 |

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
| typ | A -> Y | combinational | cell_rise 94.7 ps, cell_fall 94.7 ps, rise_transition 29.2 ps, fall_transition 29.6 ps |
| typ | B -> Y | combinational | cell_rise 102.8 ps, cell_fall 97.8 ps, rise_transition 30.7 ps, fall_transition 29.6 ps |
| slow | A -> Y | combinational | cell_rise 145.0 ps, cell_fall 142.1 ps, rise_transition 47.2 ps, fall_transition 48.1 ps |
| slow | B -> Y | combinational | cell_rise 158.8 ps, cell_fall 147.6 ps, rise_transition 49.1 ps, fall_transition 48.1 ps |

Leakage (mean over states): typ 145.5 pW, slow 680.7 pW
