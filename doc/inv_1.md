# inv_1

inverter.

Function: `Y = !A`

| size | area | transistors |
|---|---|---|
| 1.44 x 5.04 um | 7.26 um2 | 2 |

Layout: [`build/cells/inv_1/inv_1.png`](../build/cells/inv_1/inv_1.png) (built, not committed)

## Pins

| pin | direction | capacitance (typ) |
|---|---|---|
| A | input | 2.47 fF |
| Y | output |  |
| VDD | power |  |
| VSS | ground |  |

## Timing at 50 ps input slew, 5 fF load

| corner | arc | type | values |
|---|---|---|---|
| typ | A -> Y | combinational | cell_rise 41.8 ps, cell_fall 44.6 ps, rise_transition 38.0 ps, fall_transition 36.0 ps |
| slow | A -> Y | combinational | cell_rise 59.1 ps, cell_fall 65.1 ps, rise_transition 54.3 ps, fall_transition 55.5 ps |

Leakage (mean over states): typ 44.4 pW, slow 240.5 pW
