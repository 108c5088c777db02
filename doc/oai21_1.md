# oai21_1

OR-AND-invert 2-1.

Function: `Y = !((A1|A2)&B1)`

| size | area | transistors |
|---|---|---|
| 3.36 x 5.04 um | 16.93 um2 | 8 |

Layout: [`build/cells/oai21_1/oai21_1.png`](../build/cells/oai21_1/oai21_1.png) (`make` draws it; not committed)

## Pins

| pin | direction | capacitance (typ) |
|---|---|---|
| A1 | input | 3.56 fF |
| A2 | input | 3.60 fF |
| B1 | input | 3.08 fF |
| Y | output |  |
| VDD | power |  |
| VSS | ground |  |

## Timing at 50 ps input slew, 5 fF load

| corner | arc | type | values |
|---|---|---|---|
| typ | A1 -> Y | combinational | cell_rise 55.2 ps, cell_fall 51.5 ps, rise_transition 51.3 ps, fall_transition 42.3 ps |
| typ | A2 -> Y | combinational | cell_rise 59.4 ps, cell_fall 58.1 ps, rise_transition 49.2 ps, fall_transition 47.1 ps |
| typ | B1 -> Y | combinational when A1&!A2 | cell_rise 64.0 ps, cell_fall 57.9 ps, rise_transition 56.0 ps, fall_transition 39.7 ps |
| typ | B1 -> Y | combinational when !A1&A2 | cell_rise 64.7 ps, cell_fall 64.6 ps, rise_transition 64.8 ps, fall_transition 44.8 ps |
| typ | B1 -> Y | combinational when A1&A2 | cell_rise 66.4 ps, cell_fall 51.8 ps, rise_transition 56.8 ps, fall_transition 32.5 ps |
| typ | B1 -> Y | combinational (default: slowest state) | cell_rise 66.4 ps, cell_fall 64.6 ps, rise_transition 64.8 ps, fall_transition 44.8 ps |
| slow | A1 -> Y | combinational | cell_rise 80.5 ps, cell_fall 75.7 ps, rise_transition 74.5 ps, fall_transition 64.6 ps |
| slow | A2 -> Y | combinational | cell_rise 87.2 ps, cell_fall 85.2 ps, rise_transition 72.9 ps, fall_transition 72.5 ps |
| slow | B1 -> Y | combinational when A1&!A2 | cell_rise 90.4 ps, cell_fall 85.9 ps, rise_transition 82.6 ps, fall_transition 62.9 ps |
| slow | B1 -> Y | combinational when !A1&A2 | cell_rise 90.9 ps, cell_fall 96.1 ps, rise_transition 95.7 ps, fall_transition 71.3 ps |
| slow | B1 -> Y | combinational when A1&A2 | cell_rise 93.7 ps, cell_fall 75.2 ps, rise_transition 84.5 ps, fall_transition 50.0 ps |
| slow | B1 -> Y | combinational (default: slowest state) | cell_rise 93.7 ps, cell_fall 96.1 ps, rise_transition 95.7 ps, fall_transition 71.3 ps |

Leakage (mean over states): typ 144.4 pW, slow 548.8 pW
