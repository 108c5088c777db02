# nor2_1

2-input NOR.

Function: `Y = !(A|B)`

| size | area | transistors |
|---|---|---|
| 2.88 x 5.04 um | 14.52 um2 | 6 |

Layout: [`build/cells/nor2_1/nor2_1.png`](../build/cells/nor2_1/nor2_1.png) (`make` draws it; not committed)

## Pins

| pin | direction | capacitance (typ) |
|---|---|---|
| A | input | 3.32 fF |
| B | input | 3.32 fF |
| Y | output |  |
| VDD | power |  |
| VSS | ground |  |

## Timing at 50 ps input slew, 5 fF load

| corner | arc | type | values |
|---|---|---|---|
| typ | A -> Y | combinational | cell_rise 46.2 ps, cell_fall 51.8 ps, rise_transition 43.2 ps, fall_transition 40.0 ps |
| typ | B -> Y | combinational | cell_rise 51.3 ps, cell_fall 60.0 ps, rise_transition 40.9 ps, fall_transition 46.4 ps |
| slow | A -> Y | combinational | cell_rise 67.6 ps, cell_fall 76.1 ps, rise_transition 62.9 ps, fall_transition 61.9 ps |
| slow | B -> Y | combinational | cell_rise 75.0 ps, cell_fall 88.0 ps, rise_transition 60.6 ps, fall_transition 72.4 ps |

Leakage (mean over states): typ 118.8 pW, slow 617.0 pW
