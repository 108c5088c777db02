# inv_1

inverter.

Function: `Y = !A`

| size | area | transistors |
|---|---|---|
| 2.40 x 5.04 um | 12.10 um2 | 2 |

Layout: [`build/cells/inv_1/inv_1.png`](../build/cells/inv_1/inv_1.png) (`make` draws it; not committed)

## Pins

| pin | direction | capacitance (typ) |
|---|---|---|
| A | input | 2.84 fF |
| Y | output |  |
| VDD | power |  |
| VSS | ground |  |

## Timing at 50 ps input slew, 5 fF load

| corner | arc | type | values |
|---|---|---|---|
| typ | A -> Y | combinational | cell_rise 43.1 ps, cell_fall 45.9 ps, rise_transition 38.3 ps, fall_transition 36.3 ps |
| slow | A -> Y | combinational | cell_rise 61.2 ps, cell_fall 67.3 ps, rise_transition 55.1 ps, fall_transition 56.2 ps |

Leakage (mean over states): typ 44.4 pW, slow 240.5 pW
