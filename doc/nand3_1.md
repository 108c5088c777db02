# nand3_1

3-input NAND.

Function: `Y = !(A&B&C)`

| size | area | transistors |
|---|---|---|
| 4.80 x 5.04 um | 24.19 um2 | 9 |

Layout: [`build/cells/nand3_1/nand3_1.png`](../build/cells/nand3_1/nand3_1.png) (`make` draws it; not committed)

## Pins

| pin | direction | capacitance (typ) |
|---|---|---|
| A | input | 3.39 fF |
| B | input | 3.71 fF |
| C | input | 3.92 fF |
| Y | output |  |
| VDD | power |  |
| VSS | ground |  |

## Timing at 50 ps input slew, 5 fF load

| corner | arc | type | values |
|---|---|---|---|
| typ | A -> Y | combinational | cell_rise 55.0 ps, cell_fall 46.8 ps, rise_transition 48.2 ps, fall_transition 41.2 ps |
| typ | B -> Y | combinational | cell_rise 65.3 ps, cell_fall 57.5 ps, rise_transition 54.6 ps, fall_transition 38.8 ps |
| typ | C -> Y | combinational | cell_rise 70.7 ps, cell_fall 61.2 ps, rise_transition 59.6 ps, fall_transition 37.8 ps |
| slow | A -> Y | combinational | cell_rise 77.8 ps, cell_fall 70.0 ps, rise_transition 69.3 ps, fall_transition 63.4 ps |
| slow | B -> Y | combinational | cell_rise 91.9 ps, cell_fall 86.2 ps, rise_transition 80.3 ps, fall_transition 61.2 ps |
| slow | C -> Y | combinational | cell_rise 99.3 ps, cell_fall 92.0 ps, rise_transition 88.0 ps, fall_transition 60.6 ps |

Leakage (mean over states): typ 121.9 pW, slow 285.3 pW
