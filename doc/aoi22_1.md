# aoi22_1

AND-OR-invert 2-2.

Function: `Y = !((A1&A2)|(B1&B2))`

| size | area | transistors |
|---|---|---|
| 4.80 x 5.04 um | 24.19 um2 | 12 |

Layout: [`build/cells/aoi22_1/aoi22_1.png`](../build/cells/aoi22_1/aoi22_1.png) (`make` draws it; not committed)

## Pins

| pin | direction | capacitance (typ) |
|---|---|---|
| A1 | input | 3.71 fF |
| A2 | input | 3.86 fF |
| B1 | input | 3.77 fF |
| B2 | input | 3.79 fF |
| Y | output |  |
| VDD | power |  |
| VSS | ground |  |

## Timing at 50 ps input slew, 5 fF load

| corner | arc | type | values |
|---|---|---|---|
| typ | A1 -> Y | combinational when A2&!B1&!B2 | cell_rise 56.6 ps, cell_fall 67.5 ps, rise_transition 41.9 ps, fall_transition 53.8 ps |
| typ | A1 -> Y | combinational when A2&B1&!B2 | cell_rise 71.6 ps, cell_fall 64.5 ps, rise_transition 55.4 ps, fall_transition 61.7 ps |
| typ | A1 -> Y | combinational when A2&!B1&B2 | cell_rise 64.4 ps, cell_fall 63.8 ps, rise_transition 50.3 ps, fall_transition 52.2 ps |
| typ | A1 -> Y | combinational (default: slowest state) | cell_rise 71.6 ps, cell_fall 67.5 ps, rise_transition 55.4 ps, fall_transition 61.7 ps |
| typ | A2 -> Y | combinational when A1&!B1&!B2 | cell_rise 61.6 ps, cell_fall 72.3 ps, rise_transition 45.6 ps, fall_transition 52.5 ps |
| typ | A2 -> Y | combinational when A1&B1&!B2 | cell_rise 77.9 ps, cell_fall 69.2 ps, rise_transition 60.9 ps, fall_transition 60.3 ps |
| typ | A2 -> Y | combinational when A1&!B1&B2 | cell_rise 70.8 ps, cell_fall 68.6 ps, rise_transition 55.5 ps, fall_transition 50.8 ps |
| typ | A2 -> Y | combinational (default: slowest state) | cell_rise 77.9 ps, cell_fall 72.3 ps, rise_transition 60.9 ps, fall_transition 60.3 ps |
| typ | B1 -> Y | combinational when !A1&!A2&B2 | cell_rise 46.3 ps, cell_fall 52.8 ps, rise_transition 40.6 ps, fall_transition 43.6 ps |
| typ | B1 -> Y | combinational when A1&!A2&B2 | cell_rise 63.0 ps, cell_fall 53.5 ps, rise_transition 57.1 ps, fall_transition 52.4 ps |
| typ | B1 -> Y | combinational when !A1&A2&B2 | cell_rise 55.2 ps, cell_fall 53.0 ps, rise_transition 52.3 ps, fall_transition 43.5 ps |
| typ | B1 -> Y | combinational (default: slowest state) | cell_rise 63.0 ps, cell_fall 53.5 ps, rise_transition 57.1 ps, fall_transition 52.4 ps |
| typ | B2 -> Y | combinational when !A1&!A2&B1 | cell_rise 51.5 ps, cell_fall 58.1 ps, rise_transition 44.2 ps, fall_transition 41.3 ps |
| typ | B2 -> Y | combinational when A1&!A2&B1 | cell_rise 69.4 ps, cell_fall 58.6 ps, rise_transition 62.2 ps, fall_transition 49.9 ps |
| typ | B2 -> Y | combinational when !A1&A2&B1 | cell_rise 62.0 ps, cell_fall 58.3 ps, rise_transition 57.3 ps, fall_transition 41.3 ps |
| typ | B2 -> Y | combinational (default: slowest state) | cell_rise 69.4 ps, cell_fall 58.6 ps, rise_transition 62.2 ps, fall_transition 49.9 ps |
| slow | A1 -> Y | combinational when A2&!B1&!B2 | cell_rise 81.8 ps, cell_fall 99.9 ps, rise_transition 61.0 ps, fall_transition 84.2 ps |
| slow | A1 -> Y | combinational when A2&B1&!B2 | cell_rise 104.9 ps, cell_fall 95.0 ps, rise_transition 83.6 ps, fall_transition 97.0 ps |
| slow | A1 -> Y | combinational when A2&!B1&B2 | cell_rise 94.5 ps, cell_fall 94.4 ps, rise_transition 75.2 ps, fall_transition 81.5 ps |
| slow | A1 -> Y | combinational (default: slowest state) | cell_rise 104.9 ps, cell_fall 99.9 ps, rise_transition 83.6 ps, fall_transition 97.0 ps |
| slow | A2 -> Y | combinational when A1&!B1&!B2 | cell_rise 88.6 ps, cell_fall 108.6 ps, rise_transition 67.1 ps, fall_transition 83.7 ps |
| slow | A2 -> Y | combinational when A1&B1&!B2 | cell_rise 114.3 ps, cell_fall 103.7 ps, rise_transition 92.4 ps, fall_transition 96.5 ps |
| slow | A2 -> Y | combinational when A1&!B1&B2 | cell_rise 103.6 ps, cell_fall 103.0 ps, rise_transition 83.8 ps, fall_transition 80.9 ps |
| slow | A2 -> Y | combinational (default: slowest state) | cell_rise 114.3 ps, cell_fall 108.6 ps, rise_transition 92.4 ps, fall_transition 96.5 ps |
| slow | B1 -> Y | combinational when !A1&!A2&B2 | cell_rise 66.3 ps, cell_fall 77.8 ps, rise_transition 58.4 ps, fall_transition 66.7 ps |
| slow | B1 -> Y | combinational when A1&!A2&B2 | cell_rise 91.2 ps, cell_fall 78.7 ps, rise_transition 84.2 ps, fall_transition 80.3 ps |
| slow | B1 -> Y | combinational when !A1&A2&B2 | cell_rise 80.4 ps, cell_fall 78.2 ps, rise_transition 76.4 ps, fall_transition 66.7 ps |
| slow | B1 -> Y | combinational (default: slowest state) | cell_rise 91.2 ps, cell_fall 78.7 ps, rise_transition 84.2 ps, fall_transition 80.3 ps |
| slow | B2 -> Y | combinational when !A1&!A2&B1 | cell_rise 73.2 ps, cell_fall 86.6 ps, rise_transition 63.8 ps, fall_transition 65.2 ps |
| slow | B2 -> Y | combinational when A1&!A2&B1 | cell_rise 100.5 ps, cell_fall 87.4 ps, rise_transition 92.4 ps, fall_transition 78.6 ps |
| slow | B2 -> Y | combinational when !A1&A2&B1 | cell_rise 89.7 ps, cell_fall 86.9 ps, rise_transition 84.5 ps, fall_transition 65.1 ps |
| slow | B2 -> Y | combinational (default: slowest state) | cell_rise 100.5 ps, cell_fall 87.4 ps, rise_transition 92.4 ps, fall_transition 78.6 ps |

Leakage (mean over states): typ 232.9 pW, slow 920.8 pW
