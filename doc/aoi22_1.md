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
| A1 | input | 3.60 fF |
| A2 | input | 3.97 fF |
| B1 | input | 3.71 fF |
| B2 | input | 4.45 fF |
| Y | output |  |
| VDD | power |  |
| VSS | ground |  |

## Timing at 50 ps input slew, 5 fF load

| corner | arc | type | values |
|---|---|---|---|
| typ | A1 -> Y | combinational | cell_rise 56.6 ps, cell_fall 67.5 ps, rise_transition 41.9 ps, fall_transition 53.8 ps |
| typ | A2 -> Y | combinational | cell_rise 61.6 ps, cell_fall 72.3 ps, rise_transition 45.6 ps, fall_transition 52.5 ps |
| typ | B1 -> Y | combinational | cell_rise 46.3 ps, cell_fall 52.8 ps, rise_transition 40.6 ps, fall_transition 43.6 ps |
| typ | B2 -> Y | combinational | cell_rise 51.5 ps, cell_fall 58.1 ps, rise_transition 44.2 ps, fall_transition 41.3 ps |
| slow | A1 -> Y | combinational | cell_rise 81.8 ps, cell_fall 99.9 ps, rise_transition 61.0 ps, fall_transition 84.2 ps |
| slow | A2 -> Y | combinational | cell_rise 88.6 ps, cell_fall 108.6 ps, rise_transition 67.1 ps, fall_transition 83.7 ps |
| slow | B1 -> Y | combinational | cell_rise 66.3 ps, cell_fall 77.8 ps, rise_transition 58.4 ps, fall_transition 66.7 ps |
| slow | B2 -> Y | combinational | cell_rise 73.2 ps, cell_fall 86.6 ps, rise_transition 63.8 ps, fall_transition 65.2 ps |

Leakage (mean over states): typ 232.9 pW, slow 920.8 pW
