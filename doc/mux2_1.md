# mux2_1

2-to-1 multiplexer, Y = S ? A1 : A0.

Function: `Y = (A0&!S)|(A1&S)`

| size | area | transistors |
|---|---|---|
| 6.72 x 5.04 um | 33.87 um2 | 16 |

Layout: [`build/cells/mux2_1/mux2_1.png`](../build/cells/mux2_1/mux2_1.png) (`make` draws it; not committed)

## Pins

| pin | direction | capacitance (typ) |
|---|---|---|
| A0 | input | 2.75 fF |
| A1 | input | 2.74 fF |
| S | input | 4.26 fF |
| Y | output |  |
| VDD | power |  |
| VSS | ground |  |

## Timing at 50 ps input slew, 5 fF load

| corner | arc | type | values |
|---|---|---|---|
| typ | A0 -> Y | combinational when !A1&!S | cell_rise 119.3 ps, cell_fall 104.7 ps, rise_transition 42.1 ps, fall_transition 38.4 ps |
| typ | A0 -> Y | combinational when A1&!S | cell_rise 120.4 ps, cell_fall 123.8 ps, rise_transition 45.6 ps, fall_transition 41.2 ps |
| typ | A0 -> Y | combinational (default: slowest state) | cell_rise 120.4 ps, cell_fall 123.8 ps, rise_transition 45.6 ps, fall_transition 41.2 ps |
| typ | A1 -> Y | combinational when !A0&S | cell_rise 99.8 ps, cell_fall 92.6 ps, rise_transition 39.8 ps, fall_transition 37.4 ps |
| typ | A1 -> Y | combinational when A0&S | cell_rise 105.0 ps, cell_fall 114.0 ps, rise_transition 43.4 ps, fall_transition 41.3 ps |
| typ | A1 -> Y | combinational (default: slowest state) | cell_rise 105.0 ps, cell_fall 114.0 ps, rise_transition 43.4 ps, fall_transition 41.3 ps |
| typ | S -> Y | combinational when A0&!A1 | cell_rise 168.2 ps, cell_fall 174.8 ps, rise_transition 42.0 ps, fall_transition 41.4 ps |
| typ | S -> Y | combinational when !A0&A1 | cell_rise 102.8 ps, cell_fall 101.2 ps, rise_transition 39.5 ps, fall_transition 40.3 ps |
| typ | S -> Y | combinational (default: slowest state) | cell_rise 168.2 ps, cell_fall 174.8 ps, rise_transition 42.0 ps, fall_transition 41.4 ps |
| slow | A0 -> Y | combinational when !A1&!S | cell_rise 186.2 ps, cell_fall 159.5 ps, rise_transition 65.6 ps, fall_transition 63.5 ps |
| slow | A0 -> Y | combinational when A1&!S | cell_rise 188.6 ps, cell_fall 190.9 ps, rise_transition 72.1 ps, fall_transition 67.7 ps |
| slow | A0 -> Y | combinational (default: slowest state) | cell_rise 188.6 ps, cell_fall 190.9 ps, rise_transition 72.1 ps, fall_transition 67.7 ps |
| slow | A1 -> Y | combinational when !A0&S | cell_rise 153.6 ps, cell_fall 140.2 ps, rise_transition 62.9 ps, fall_transition 61.8 ps |
| slow | A1 -> Y | combinational when A0&S | cell_rise 162.3 ps, cell_fall 175.1 ps, rise_transition 68.7 ps, fall_transition 68.1 ps |
| slow | A1 -> Y | combinational (default: slowest state) | cell_rise 162.3 ps, cell_fall 175.1 ps, rise_transition 68.7 ps, fall_transition 68.1 ps |
| slow | S -> Y | combinational when A0&!A1 | cell_rise 263.6 ps, cell_fall 275.6 ps, rise_transition 65.6 ps, fall_transition 68.1 ps |
| slow | S -> Y | combinational when !A0&A1 | cell_rise 159.2 ps, cell_fall 154.5 ps, rise_transition 62.3 ps, fall_transition 66.3 ps |
| slow | S -> Y | combinational (default: slowest state) | cell_rise 263.6 ps, cell_fall 275.6 ps, rise_transition 65.6 ps, fall_transition 68.1 ps |

Leakage (mean over states): typ 218.2 pW, slow 1011.3 pW
