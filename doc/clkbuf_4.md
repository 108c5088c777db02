# clkbuf_4

clock-tree buffer (balanced rise/fall).

Function: `Y = A`

| size | area | transistors |
|---|---|---|
| 5.28 x 5.04 um | 26.61 um2 | 10 |

Layout: [`build/cells/clkbuf_4/clkbuf_4.png`](../build/cells/clkbuf_4/clkbuf_4.png) (`make` draws it; not committed)

## Pins

| pin | direction | capacitance (typ) |
|---|---|---|
| A | input | 3.09 fF |
| Y | output |  |
| VDD | power |  |
| VSS | ground |  |

## Timing at 50 ps input slew, 5 fF load

| corner | arc | type | values |
|---|---|---|---|
| typ | A -> Y | combinational | cell_rise 92.2 ps, cell_fall 92.0 ps, rise_transition 27.6 ps, fall_transition 27.4 ps |
| slow | A -> Y | combinational | cell_rise 139.4 ps, cell_fall 135.1 ps, rise_transition 44.5 ps, fall_transition 44.0 ps |

Leakage (mean over states): typ 210.2 pW, slow 1117.0 pW
