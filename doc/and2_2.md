# and2_2

2-input AND.

Function: `Y = A&B`

| size | area | transistors |
|---|---|---|
| 4.80 x 5.04 um | 24.19 um2 | 8 |

Layout: [`build/cells/and2_2/and2_2.png`](../build/cells/and2_2/and2_2.png) (`make` draws it; not committed)

## Pins

| pin | direction | capacitance (typ) |
|---|---|---|
| A | input | 2.25 fF |
| B | input | 2.95 fF |
| Y | output |  |
| VDD | power |  |
| VSS | ground |  |

## Timing at 50 ps input slew, 5 fF load

| corner | arc | type | values |
|---|---|---|---|
| typ | A -> Y | combinational | cell_rise 92.7 ps, cell_fall 102.0 ps, rise_transition 30.2 ps, fall_transition 31.8 ps |
| typ | B -> Y | combinational | cell_rise 97.8 ps, cell_fall 108.8 ps, rise_transition 30.0 ps, fall_transition 32.4 ps |
| slow | A -> Y | combinational | cell_rise 141.4 ps, cell_fall 152.0 ps, rise_transition 48.0 ps, fall_transition 51.4 ps |
| slow | B -> Y | combinational | cell_rise 150.5 ps, cell_fall 162.8 ps, rise_transition 48.0 ps, fall_transition 52.5 ps |

Leakage (mean over states): typ 155.7 pW, slow 818.2 pW
