# aoi22_1

AND-OR-invert 2-2.

Function: `Y = !((A1&A2)|(B1&B2))`

| size | area | transistors |
|---|---|---|
| 6.72 x 5.04 um | 33.87 um2 | 12 |

Layout: [`build/cells/aoi22_1/aoi22_1.png`](../build/cells/aoi22_1/aoi22_1.png) (`make` draws it; not committed)

## Pins

| pin | direction | capacitance (typ) |
|---|---|---|
| A1 | input | 3.71 fF |
| A2 | input | 3.87 fF |
| B1 | input | 3.85 fF |
| B2 | input | 4.17 fF |
| Y | output |  |
| VDD | power |  |
| VSS | ground |  |

## Timing at 50 ps input slew, 5 fF load

| corner | arc | type | values |
|---|---|---|---|
| typ | A1 -> Y | combinational when A2&!B1&!B2 | cell_rise 58.8 ps, cell_fall 69.7 ps, rise_transition 43.6 ps, fall_transition 55.6 ps |
| typ | A1 -> Y | combinational when A2&B1&!B2 | cell_rise 73.3 ps, cell_fall 66.7 ps, rise_transition 57.1 ps, fall_transition 62.0 ps |
| typ | A1 -> Y | combinational when A2&!B1&B2 | cell_rise 67.1 ps, cell_fall 66.2 ps, rise_transition 52.6 ps, fall_transition 54.0 ps |
| typ | A1 -> Y | combinational (default: slowest state) | cell_rise 73.3 ps, cell_fall 69.7 ps, rise_transition 57.1 ps, fall_transition 62.0 ps |
| typ | A2 -> Y | combinational when A1&!B1&!B2 | cell_rise 63.0 ps, cell_fall 73.6 ps, rise_transition 47.0 ps, fall_transition 54.5 ps |
| typ | A2 -> Y | combinational when A1&B1&!B2 | cell_rise 78.8 ps, cell_fall 70.4 ps, rise_transition 61.9 ps, fall_transition 60.9 ps |
| typ | A2 -> Y | combinational when A1&!B1&B2 | cell_rise 72.5 ps, cell_fall 69.8 ps, rise_transition 57.3 ps, fall_transition 52.8 ps |
| typ | A2 -> Y | combinational (default: slowest state) | cell_rise 78.8 ps, cell_fall 73.6 ps, rise_transition 61.9 ps, fall_transition 60.9 ps |
| typ | B1 -> Y | combinational when !A1&!A2&B2 | cell_rise 47.9 ps, cell_fall 54.4 ps, rise_transition 42.1 ps, fall_transition 44.4 ps |
| typ | B1 -> Y | combinational when A1&!A2&B2 | cell_rise 64.2 ps, cell_fall 55.2 ps, rise_transition 58.7 ps, fall_transition 51.7 ps |
| typ | B1 -> Y | combinational when !A1&A2&B2 | cell_rise 57.3 ps, cell_fall 54.7 ps, rise_transition 54.5 ps, fall_transition 44.2 ps |
| typ | B1 -> Y | combinational (default: slowest state) | cell_rise 64.2 ps, cell_fall 55.2 ps, rise_transition 58.7 ps, fall_transition 51.7 ps |
| typ | B2 -> Y | combinational when !A1&!A2&B1 | cell_rise 52.8 ps, cell_fall 58.9 ps, rise_transition 45.4 ps, fall_transition 42.3 ps |
| typ | B2 -> Y | combinational when A1&!A2&B1 | cell_rise 70.3 ps, cell_fall 59.6 ps, rise_transition 63.4 ps, fall_transition 49.6 ps |
| typ | B2 -> Y | combinational when !A1&A2&B1 | cell_rise 63.7 ps, cell_fall 59.2 ps, rise_transition 58.7 ps, fall_transition 42.3 ps |
| typ | B2 -> Y | combinational (default: slowest state) | cell_rise 70.3 ps, cell_fall 59.6 ps, rise_transition 63.4 ps, fall_transition 49.6 ps |
| slow | A1 -> Y | combinational when A2&!B1&!B2 | cell_rise 84.9 ps, cell_fall 103.9 ps, rise_transition 64.3 ps, fall_transition 87.5 ps |
| slow | A1 -> Y | combinational when A2&B1&!B2 | cell_rise 107.5 ps, cell_fall 98.9 ps, rise_transition 86.3 ps, fall_transition 98.0 ps |
| slow | A1 -> Y | combinational when A2&!B1&B2 | cell_rise 98.4 ps, cell_fall 98.3 ps, rise_transition 79.0 ps, fall_transition 85.0 ps |
| slow | A1 -> Y | combinational (default: slowest state) | cell_rise 107.5 ps, cell_fall 103.9 ps, rise_transition 86.3 ps, fall_transition 98.0 ps |
| slow | A2 -> Y | combinational when A1&!B1&!B2 | cell_rise 90.8 ps, cell_fall 110.9 ps, rise_transition 69.6 ps, fall_transition 87.3 ps |
| slow | A2 -> Y | combinational when A1&B1&!B2 | cell_rise 115.4 ps, cell_fall 105.8 ps, rise_transition 93.7 ps, fall_transition 97.7 ps |
| slow | A2 -> Y | combinational when A1&!B1&B2 | cell_rise 106.1 ps, cell_fall 105.1 ps, rise_transition 86.3 ps, fall_transition 84.5 ps |
| slow | A2 -> Y | combinational (default: slowest state) | cell_rise 115.4 ps, cell_fall 110.9 ps, rise_transition 93.7 ps, fall_transition 97.7 ps |
| slow | B1 -> Y | combinational when !A1&!A2&B2 | cell_rise 68.8 ps, cell_fall 80.6 ps, rise_transition 60.8 ps, fall_transition 68.2 ps |
| slow | B1 -> Y | combinational when A1&!A2&B2 | cell_rise 93.0 ps, cell_fall 81.5 ps, rise_transition 87.0 ps, fall_transition 79.6 ps |
| slow | B1 -> Y | combinational when !A1&A2&B2 | cell_rise 83.7 ps, cell_fall 80.9 ps, rise_transition 79.7 ps, fall_transition 68.1 ps |
| slow | B1 -> Y | combinational (default: slowest state) | cell_rise 93.0 ps, cell_fall 81.5 ps, rise_transition 87.0 ps, fall_transition 79.6 ps |
| slow | B2 -> Y | combinational when !A1&!A2&B1 | cell_rise 75.4 ps, cell_fall 88.2 ps, rise_transition 65.5 ps, fall_transition 66.8 ps |
| slow | B2 -> Y | combinational when A1&!A2&B1 | cell_rise 101.8 ps, cell_fall 89.0 ps, rise_transition 94.1 ps, fall_transition 78.2 ps |
| slow | B2 -> Y | combinational when !A1&A2&B1 | cell_rise 92.4 ps, cell_fall 88.5 ps, rise_transition 86.9 ps, fall_transition 66.7 ps |
| slow | B2 -> Y | combinational (default: slowest state) | cell_rise 101.8 ps, cell_fall 89.0 ps, rise_transition 94.1 ps, fall_transition 78.2 ps |

Leakage (mean over states): typ 231.6 pW, slow 911.5 pW
