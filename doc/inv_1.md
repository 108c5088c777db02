# inv_1

inverter.

Function: `Y = !A`

| size | area | transistors |
|---|---|---|
| 1.92 x 5.04 um | 9.68 um2 | 2 |

Layout: [`build/cells/inv_1/inv_1.png`](../build/cells/inv_1/inv_1.png) (`make` draws it; not committed)

## Pins

| pin | direction | capacitance (typ) |
|---|---|---|
| A | input | 2.68 fF |
| Y | output |  |
| VDD | power |  |
| VSS | ground |  |

## Timing at 50 ps input slew, 5 fF load

| corner | arc | type | values |
|---|---|---|---|
| typ | A -> Y | combinational | cell_rise 42.3 ps, cell_fall 45.1 ps, rise_transition 38.0 ps, fall_transition 36.0 ps |
| slow | A -> Y | combinational | cell_rise 59.8 ps, cell_fall 65.9 ps, rise_transition 54.6 ps, fall_transition 55.6 ps |

Leakage (mean over states): typ 44.4 pW, slow 240.5 pW
