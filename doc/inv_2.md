# inv_2

inverter.

Function: `Y = !A`

| size | area | transistors |
|---|---|---|
| 3.36 x 5.04 um | 16.93 um2 | 4 |

Layout: [`build/cells/inv_2/inv_2.png`](../build/cells/inv_2/inv_2.png) (`make` draws it; not committed)

## Pins

| pin | direction | capacitance (typ) |
|---|---|---|
| A | input | 6.22 fF |
| Y | output |  |
| VDD | power |  |
| VSS | ground |  |

## Timing at 50 ps input slew, 5 fF load

| corner | arc | type | values |
|---|---|---|---|
| typ | A -> Y | combinational | cell_rise 35.3 ps, cell_fall 38.0 ps, rise_transition 27.4 ps, fall_transition 25.8 ps |
| slow | A -> Y | combinational | cell_rise 49.5 ps, cell_fall 54.5 ps, rise_transition 37.9 ps, fall_transition 38.4 ps |

Leakage (mean over states): typ 88.8 pW, slow 481.0 pW
