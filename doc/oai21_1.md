# oai21_1

OR-AND-invert 2-1.

Function: `Y = !((A1|A2)&B1)`

| size | area | transistors |
|---|---|---|
| 3.84 x 5.04 um | 19.35 um2 | 8 |

Layout: [`build/cells/oai21_1/oai21_1.png`](../build/cells/oai21_1/oai21_1.png) (`make` draws it; not committed)

## Pins

| pin | direction | capacitance (typ) |
|---|---|---|
| A1 | input | 3.57 fF |
| A2 | input | 3.64 fF |
| B1 | input | 3.34 fF |
| Y | output |  |
| VDD | power |  |
| VSS | ground |  |

## Timing at 50 ps input slew, 5 fF load

| corner | arc | type | values |
|---|---|---|---|
| typ | A1 -> Y | combinational | cell_rise 55.6 ps, cell_fall 51.4 ps, rise_transition 51.7 ps, fall_transition 42.3 ps |
| typ | A2 -> Y | combinational | cell_rise 59.4 ps, cell_fall 57.7 ps, rise_transition 49.5 ps, fall_transition 46.9 ps |
| typ | B1 -> Y | combinational when A1&!A2 | cell_rise 64.7 ps, cell_fall 58.0 ps, rise_transition 56.5 ps, fall_transition 39.7 ps |
| typ | B1 -> Y | combinational when !A1&A2 | cell_rise 65.4 ps, cell_fall 64.6 ps, rise_transition 65.1 ps, fall_transition 44.7 ps |
| typ | B1 -> Y | combinational when A1&A2 | cell_rise 67.1 ps, cell_fall 51.9 ps, rise_transition 57.5 ps, fall_transition 32.5 ps |
| typ | B1 -> Y | combinational (default: slowest state) | cell_rise 67.1 ps, cell_fall 64.6 ps, rise_transition 65.1 ps, fall_transition 44.7 ps |
| slow | A1 -> Y | combinational | cell_rise 81.1 ps, cell_fall 75.7 ps, rise_transition 75.1 ps, fall_transition 64.6 ps |
| slow | A2 -> Y | combinational | cell_rise 87.4 ps, cell_fall 84.5 ps, rise_transition 73.6 ps, fall_transition 72.3 ps |
| slow | B1 -> Y | combinational when A1&!A2 | cell_rise 91.3 ps, cell_fall 86.1 ps, rise_transition 83.6 ps, fall_transition 62.8 ps |
| slow | B1 -> Y | combinational when !A1&A2 | cell_rise 91.8 ps, cell_fall 96.0 ps, rise_transition 96.2 ps, fall_transition 71.0 ps |
| slow | B1 -> Y | combinational when A1&A2 | cell_rise 94.7 ps, cell_fall 75.4 ps, rise_transition 85.1 ps, fall_transition 50.0 ps |
| slow | B1 -> Y | combinational (default: slowest state) | cell_rise 94.7 ps, cell_fall 96.0 ps, rise_transition 96.2 ps, fall_transition 71.0 ps |

Leakage (mean over states): typ 143.7 pW, slow 544.5 pW
