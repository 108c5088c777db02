# inv_4

inverter.

Function: `Y = !A`

| size | area | transistors |
|---|---|---|
| 3.36 x 5.04 um | 16.93 um2 | 8 |

Layout: [`build/cells/inv_4/inv_4.png`](../build/cells/inv_4/inv_4.png) (`make` draws it; not committed)

## Pins

| pin | direction | capacitance (typ) |
|---|---|---|
| A | input | 9.41 fF |
| Y | output |  |
| VDD | power |  |
| VSS | ground |  |

## Timing at 50 ps input slew, 5 fF load

| corner | arc | type | values |
|---|---|---|---|
| typ | A -> Y | combinational | cell_rise 26.3 ps, cell_fall 28.8 ps, rise_transition 19.7 ps, fall_transition 18.4 ps |
| slow | A -> Y | combinational | cell_rise 36.2 ps, cell_fall 39.8 ps, rise_transition 25.4 ps, fall_transition 25.2 ps |

Leakage (mean over states): typ 176.4 pW, slow 953.4 pW
