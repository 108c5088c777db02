# mux2_1

2-to-1 multiplexer, Y = S ? A1 : A0.

Function: `Y = (A0&!S)|(A1&S)`

| size | area | transistors |
|---|---|---|
| 7.20 x 5.04 um | 36.29 um2 | 16 |

Layout: [`build/cells/mux2_1/mux2_1.png`](../build/cells/mux2_1/mux2_1.png) (`make` draws it; not committed)

## Pins

| pin | direction | capacitance (typ) |
|---|---|---|
| A0 | input | 2.75 fF |
| A1 | input | 2.78 fF |
| S | input | 4.26 fF |
| Y | output |  |
| VDD | power |  |
| VSS | ground |  |

## Timing at 50 ps input slew, 5 fF load

| corner | arc | type | values |
|---|---|---|---|
| typ | A0 -> Y | combinational when !A1&!S | cell_rise 119.5 ps, cell_fall 104.5 ps, rise_transition 42.3 ps, fall_transition 38.4 ps |
| typ | A0 -> Y | combinational when A1&!S | cell_rise 120.7 ps, cell_fall 123.6 ps, rise_transition 45.8 ps, fall_transition 41.2 ps |
| typ | A0 -> Y | combinational (default: slowest state) | cell_rise 120.7 ps, cell_fall 123.6 ps, rise_transition 45.8 ps, fall_transition 41.2 ps |
| typ | A1 -> Y | combinational when !A0&S | cell_rise 100.1 ps, cell_fall 92.5 ps, rise_transition 40.1 ps, fall_transition 37.4 ps |
| typ | A1 -> Y | combinational when A0&S | cell_rise 105.3 ps, cell_fall 113.7 ps, rise_transition 43.7 ps, fall_transition 41.2 ps |
| typ | A1 -> Y | combinational (default: slowest state) | cell_rise 105.3 ps, cell_fall 113.7 ps, rise_transition 43.7 ps, fall_transition 41.2 ps |
| typ | S -> Y | combinational when A0&!A1 | cell_rise 168.5 ps, cell_fall 174.6 ps, rise_transition 42.2 ps, fall_transition 41.4 ps |
| typ | S -> Y | combinational when !A0&A1 | cell_rise 103.0 ps, cell_fall 101.1 ps, rise_transition 39.8 ps, fall_transition 40.3 ps |
| typ | S -> Y | combinational (default: slowest state) | cell_rise 168.5 ps, cell_fall 174.6 ps, rise_transition 42.2 ps, fall_transition 41.4 ps |
| slow | A0 -> Y | combinational when !A1&!S | cell_rise 186.5 ps, cell_fall 159.3 ps, rise_transition 66.0 ps, fall_transition 63.5 ps |
| slow | A0 -> Y | combinational when A1&!S | cell_rise 189.0 ps, cell_fall 190.7 ps, rise_transition 72.5 ps, fall_transition 67.6 ps |
| slow | A0 -> Y | combinational (default: slowest state) | cell_rise 189.0 ps, cell_fall 190.7 ps, rise_transition 72.5 ps, fall_transition 67.6 ps |
| slow | A1 -> Y | combinational when !A0&S | cell_rise 153.9 ps, cell_fall 140.1 ps, rise_transition 63.3 ps, fall_transition 61.7 ps |
| slow | A1 -> Y | combinational when A0&S | cell_rise 162.7 ps, cell_fall 174.9 ps, rise_transition 69.1 ps, fall_transition 68.0 ps |
| slow | A1 -> Y | combinational (default: slowest state) | cell_rise 162.7 ps, cell_fall 174.9 ps, rise_transition 69.1 ps, fall_transition 68.0 ps |
| slow | S -> Y | combinational when A0&!A1 | cell_rise 263.9 ps, cell_fall 275.4 ps, rise_transition 66.0 ps, fall_transition 68.0 ps |
| slow | S -> Y | combinational when !A0&A1 | cell_rise 159.5 ps, cell_fall 154.3 ps, rise_transition 62.7 ps, fall_transition 66.2 ps |
| slow | S -> Y | combinational (default: slowest state) | cell_rise 263.9 ps, cell_fall 275.4 ps, rise_transition 66.0 ps, fall_transition 68.0 ps |

Leakage (mean over states): typ 217.9 pW, slow 1009.2 pW
