# clkbuf_4

clock-tree buffer (balanced rise/fall).

Function: `Y = A`

| size | area | transistors |
|---|---|---|
| 3.84 x 5.04 um | 19.35 um2 | 10 |

Layout: [`build/cells/clkbuf_4/clkbuf_4.png`](../build/cells/clkbuf_4/clkbuf_4.png) (`make` draws it; not committed)

## Pins

| pin | direction | capacitance (typ) |
|---|---|---|
| A | input | 2.80 fF |
| Y | output |  |
| VDD | power |  |
| VSS | ground |  |

## Timing at 50 ps input slew, 5 fF load

| corner | arc | type | values |
|---|---|---|---|
| typ | A -> Y | combinational | cell_rise 82.6 ps, cell_fall 82.3 ps, rise_transition 23.8 ps, fall_transition 23.5 ps |
| slow | A -> Y | combinational | cell_rise 122.8 ps, cell_fall 119.0 ps, rise_transition 38.1 ps, fall_transition 37.5 ps |

Leakage (mean over states): typ 210.2 pW, slow 1116.9 pW
