# aoi21_1

AND-OR-invert 2-1.

Function: `Y = !((A1&A2)|B1)`

| size | area | transistors |
|---|---|---|
| 3.84 x 5.04 um | 19.35 um2 | 9 |

Layout: [`build/cells/aoi21_1/aoi21_1.png`](../build/cells/aoi21_1/aoi21_1.png) (`make` draws it; not committed)

## Pins

| pin | direction | capacitance (typ) |
|---|---|---|
| A1 | input | 3.59 fF |
| A2 | input | 3.67 fF |
| B1 | input | 3.66 fF |
| Y | output |  |
| VDD | power |  |
| VSS | ground |  |

## Timing at 50 ps input slew, 5 fF load

| corner | arc | type | values |
|---|---|---|---|
| typ | A1 -> Y | combinational | cell_rise 56.6 ps, cell_fall 58.8 ps, rise_transition 43.1 ps, fall_transition 47.1 ps |
| typ | A2 -> Y | combinational | cell_rise 62.9 ps, cell_fall 63.8 ps, rise_transition 47.8 ps, fall_transition 45.3 ps |
| typ | B1 -> Y | combinational when !A1&!A2 | cell_rise 39.9 ps, cell_fall 53.0 ps, rise_transition 35.3 ps, fall_transition 41.8 ps |
| typ | B1 -> Y | combinational when A1&!A2 | cell_rise 55.1 ps, cell_fall 53.8 ps, rise_transition 49.9 ps, fall_transition 51.6 ps |
| typ | B1 -> Y | combinational when !A1&A2 | cell_rise 47.5 ps, cell_fall 53.3 ps, rise_transition 45.1 ps, fall_transition 41.7 ps |
| typ | B1 -> Y | combinational (default: slowest state) | cell_rise 55.1 ps, cell_fall 53.8 ps, rise_transition 49.9 ps, fall_transition 51.6 ps |
| slow | A1 -> Y | combinational | cell_rise 82.9 ps, cell_fall 86.4 ps, rise_transition 63.4 ps, fall_transition 72.4 ps |
| slow | A2 -> Y | combinational | cell_rise 91.7 ps, cell_fall 95.3 ps, rise_transition 71.4 ps, fall_transition 71.6 ps |
| slow | B1 -> Y | combinational when !A1&!A2 | cell_rise 57.3 ps, cell_fall 77.9 ps, rise_transition 50.6 ps, fall_transition 64.7 ps |
| slow | B1 -> Y | combinational when A1&!A2 | cell_rise 79.9 ps, cell_fall 79.0 ps, rise_transition 72.4 ps, fall_transition 80.1 ps |
| slow | B1 -> Y | combinational when !A1&A2 | cell_rise 69.4 ps, cell_fall 78.4 ps, rise_transition 65.5 ps, fall_transition 64.7 ps |
| slow | B1 -> Y | combinational (default: slowest state) | cell_rise 79.9 ps, cell_fall 79.0 ps, rise_transition 72.4 ps, fall_transition 80.1 ps |

Leakage (mean over states): typ 167.9 pW, slow 672.7 pW
