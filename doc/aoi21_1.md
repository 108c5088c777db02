# aoi21_1

AND-OR-invert 2-1.

Function: `Y = !((A1&A2)|B1)`

| size | area | transistors |
|---|---|---|
| 4.32 x 5.04 um | 21.77 um2 | 9 |

Layout: [`build/cells/aoi21_1/aoi21_1.png`](../build/cells/aoi21_1/aoi21_1.png) (`make` draws it; not committed)

## Pins

| pin | direction | capacitance (typ) |
|---|---|---|
| A1 | input | 3.75 fF |
| A2 | input | 3.67 fF |
| B1 | input | 4.44 fF |
| Y | output |  |
| VDD | power |  |
| VSS | ground |  |

## Timing at 50 ps input slew, 5 fF load

| corner | arc | type | values |
|---|---|---|---|
| typ | A1 -> Y | combinational | cell_rise 59.9 ps, cell_fall 61.7 ps, rise_transition 45.6 ps, fall_transition 48.8 ps |
| typ | A2 -> Y | combinational | cell_rise 64.2 ps, cell_fall 64.4 ps, rise_transition 49.7 ps, fall_transition 47.3 ps |
| typ | B1 -> Y | combinational when !A1&!A2 | cell_rise 43.3 ps, cell_fall 56.6 ps, rise_transition 37.2 ps, fall_transition 43.6 ps |
| typ | B1 -> Y | combinational when A1&!A2 | cell_rise 58.2 ps, cell_fall 57.4 ps, rise_transition 51.7 ps, fall_transition 50.9 ps |
| typ | B1 -> Y | combinational when !A1&A2 | cell_rise 51.9 ps, cell_fall 56.9 ps, rise_transition 47.7 ps, fall_transition 43.6 ps |
| typ | B1 -> Y | combinational (default: slowest state) | cell_rise 58.2 ps, cell_fall 57.4 ps, rise_transition 51.7 ps, fall_transition 50.9 ps |
| slow | A1 -> Y | combinational | cell_rise 87.9 ps, cell_fall 91.1 ps, rise_transition 67.5 ps, fall_transition 75.0 ps |
| slow | A2 -> Y | combinational | cell_rise 93.4 ps, cell_fall 96.0 ps, rise_transition 73.9 ps, fall_transition 74.4 ps |
| slow | B1 -> Y | combinational when !A1&!A2 | cell_rise 62.2 ps, cell_fall 83.4 ps, rise_transition 53.1 ps, fall_transition 67.6 ps |
| slow | B1 -> Y | combinational when A1&!A2 | cell_rise 84.4 ps, cell_fall 84.5 ps, rise_transition 74.8 ps, fall_transition 79.2 ps |
| slow | B1 -> Y | combinational when !A1&A2 | cell_rise 76.0 ps, cell_fall 84.0 ps, rise_transition 69.5 ps, fall_transition 67.6 ps |
| slow | B1 -> Y | combinational (default: slowest state) | cell_rise 84.4 ps, cell_fall 84.5 ps, rise_transition 74.8 ps, fall_transition 79.2 ps |

Leakage (mean over states): typ 165.6 pW, slow 665.7 pW
