# nor2_2

2-input NOR.

Function: `Y = !(A|B)`

| size | area | transistors |
|---|---|---|
| 4.80 x 5.04 um | 24.19 um2 | 10 |

Layout: [`build/cells/nor2_2/nor2_2.png`](../build/cells/nor2_2/nor2_2.png) (`make` draws it; not committed)

## Pins

| pin | direction | capacitance (typ) |
|---|---|---|
| A | input | 6.10 fF |
| B | input | 6.31 fF |
| Y | output |  |
| VDD | power |  |
| VSS | ground |  |

## Timing at 50 ps input slew, 5 fF load

| corner | arc | type | values |
|---|---|---|---|
| typ | A -> Y | combinational | cell_rise 35.8 ps, cell_fall 39.9 ps, rise_transition 30.5 ps, fall_transition 26.7 ps |
| typ | B -> Y | combinational | cell_rise 41.1 ps, cell_fall 47.8 ps, rise_transition 28.2 ps, fall_transition 32.1 ps |
| slow | A -> Y | combinational | cell_rise 51.6 ps, cell_fall 56.4 ps, rise_transition 43.3 ps, fall_transition 39.7 ps |
| slow | B -> Y | combinational | cell_rise 59.4 ps, cell_fall 67.6 ps, rise_transition 40.8 ps, fall_transition 47.8 ps |

Leakage (mean over states): typ 241.9 pW, slow 1254.5 pW
