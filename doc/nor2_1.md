# nor2_1

2-input NOR.

Function: `Y = !(A|B)`

| size | area | transistors |
|---|---|---|
| 3.36 x 5.04 um | 16.93 um2 | 6 |

Layout: [`build/cells/nor2_1/nor2_1.png`](../build/cells/nor2_1/nor2_1.png) (`make` draws it; not committed)

## Pins

| pin | direction | capacitance (typ) |
|---|---|---|
| A | input | 3.17 fF |
| B | input | 3.51 fF |
| Y | output |  |
| VDD | power |  |
| VSS | ground |  |

## Timing at 50 ps input slew, 5 fF load

| corner | arc | type | values |
|---|---|---|---|
| typ | A -> Y | combinational | cell_rise 46.5 ps, cell_fall 51.8 ps, rise_transition 43.6 ps, fall_transition 40.0 ps |
| typ | B -> Y | combinational | cell_rise 52.5 ps, cell_fall 60.8 ps, rise_transition 41.2 ps, fall_transition 46.2 ps |
| slow | A -> Y | combinational | cell_rise 67.9 ps, cell_fall 75.9 ps, rise_transition 63.6 ps, fall_transition 61.7 ps |
| slow | B -> Y | combinational | cell_rise 76.7 ps, cell_fall 89.3 ps, rise_transition 61.0 ps, fall_transition 72.2 ps |

Leakage (mean over states): typ 119.9 pW, slow 611.3 pW
