# nor2_2

2-input NOR.

Function: `Y = !(A|B)`

| size | area | transistors |
|---|---|---|
| 5.28 x 5.04 um | 26.61 um2 | 10 |

Layout: [`build/cells/nor2_2/nor2_2.png`](../build/cells/nor2_2/nor2_2.png) (`make` draws it; not committed)

## Pins

| pin | direction | capacitance (typ) |
|---|---|---|
| A | input | 6.19 fF |
| B | input | 6.17 fF |
| Y | output |  |
| VDD | power |  |
| VSS | ground |  |

## Timing at 50 ps input slew, 5 fF load

| corner | arc | type | values |
|---|---|---|---|
| typ | A -> Y | combinational | cell_rise 35.9 ps, cell_fall 39.6 ps, rise_transition 30.3 ps, fall_transition 26.1 ps |
| typ | B -> Y | combinational | cell_rise 41.1 ps, cell_fall 47.5 ps, rise_transition 28.1 ps, fall_transition 31.7 ps |
| slow | A -> Y | combinational | cell_rise 51.8 ps, cell_fall 56.1 ps, rise_transition 43.2 ps, fall_transition 38.8 ps |
| slow | B -> Y | combinational | cell_rise 59.4 ps, cell_fall 67.2 ps, rise_transition 40.5 ps, fall_transition 47.0 ps |

Leakage (mean over states): typ 240.8 pW, slow 1241.9 pW
