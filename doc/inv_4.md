# inv_4

inverter.

Function: `Y = !A`

| size | area | transistors |
|---|---|---|
| 5.28 x 5.04 um | 26.61 um2 | 8 |

Layout: [`build/cells/inv_4/inv_4.png`](../build/cells/inv_4/inv_4.png) (`make` draws it; not committed)

## Pins

| pin | direction | capacitance (typ) |
|---|---|---|
| A | input | 10.79 fF |
| Y | output |  |
| VDD | power |  |
| VSS | ground |  |

## Timing at 50 ps input slew, 5 fF load

| corner | arc | type | values |
|---|---|---|---|
| typ | A -> Y | combinational | cell_rise 28.6 ps, cell_fall 31.2 ps, rise_transition 21.0 ps, fall_transition 19.7 ps |
| slow | A -> Y | combinational | cell_rise 39.6 ps, cell_fall 43.7 ps, rise_transition 27.4 ps, fall_transition 27.5 ps |

Leakage (mean over states): typ 177.5 pW, slow 962.0 pW
