# nor3_1

3-input NOR.

Function: `Y = !(A|B|C)`

| size | area | transistors |
|---|---|---|
| 5.76 x 5.04 um | 29.03 um2 | 12 |

Layout: [`build/cells/nor3_1/nor3_1.png`](../build/cells/nor3_1/nor3_1.png) (`make` draws it; not committed)

## Pins

| pin | direction | capacitance (typ) |
|---|---|---|
| A | input | 3.97 fF |
| B | input | 4.16 fF |
| C | input | 4.23 fF |
| Y | output |  |
| VDD | power |  |
| VSS | ground |  |

## Timing at 50 ps input slew, 5 fF load

| corner | arc | type | values |
|---|---|---|---|
| typ | A -> Y | combinational | cell_rise 53.5 ps, cell_fall 61.6 ps, rise_transition 53.2 ps, fall_transition 46.8 ps |
| typ | B -> Y | combinational | cell_rise 64.1 ps, cell_fall 73.8 ps, rise_transition 51.6 ps, fall_transition 55.3 ps |
| typ | C -> Y | combinational | cell_rise 64.8 ps, cell_fall 79.2 ps, rise_transition 50.7 ps, fall_transition 63.2 ps |
| slow | A -> Y | combinational | cell_rise 79.3 ps, cell_fall 91.0 ps, rise_transition 77.4 ps, fall_transition 74.0 ps |
| slow | B -> Y | combinational | cell_rise 94.8 ps, cell_fall 110.4 ps, rise_transition 76.2 ps, fall_transition 89.3 ps |
| slow | C -> Y | combinational | cell_rise 95.6 ps, cell_fall 119.8 ps, rise_transition 76.2 ps, fall_transition 102.3 ps |

Leakage (mean over states): typ 174.5 pW, slow 997.6 pW
