# inv_2

inverter.

Function: `Y = !A`

| size | area | transistors |
|---|---|---|
| 2.40 x 5.04 um | 12.10 um2 | 4 |

Layout: [`build/cells/inv_2/inv_2.png`](../build/cells/inv_2/inv_2.png) (`make` draws it; not committed)

## Pins

| pin | direction | capacitance (typ) |
|---|---|---|
| A | input | 5.36 fF |
| Y | output |  |
| VDD | power |  |
| VSS | ground |  |

## Timing at 50 ps input slew, 5 fF load

| corner | arc | type | values |
|---|---|---|---|
| typ | A -> Y | combinational | cell_rise 32.7 ps, cell_fall 35.5 ps, rise_transition 26.2 ps, fall_transition 24.8 ps |
| slow | A -> Y | combinational | cell_rise 45.8 ps, cell_fall 50.4 ps, rise_transition 35.8 ps, fall_transition 36.2 ps |

Leakage (mean over states): typ 88.8 pW, slow 481.0 pW
