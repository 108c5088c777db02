# inv_2

inverter.

Function: `Y = !A`

| size | area | transistors |
|---|---|---|
| 1.92 x 5.04 um | 9.68 um2 | 4 |

Layout: [`build/cells/inv_2/inv_2.png`](../build/cells/inv_2/inv_2.png) (built, not committed)

## Pins

| pin | direction | capacitance (typ) |
|---|---|---|
| A | input | 4.87 fF |
| Y | output |  |
| VDD | power |  |
| VSS | ground |  |

## Timing at 50 ps input slew, 5 fF load

| corner | arc | type | values |
|---|---|---|---|
| typ | A -> Y | combinational | cell_rise 30.5 ps, cell_fall 33.2 ps, rise_transition 24.6 ps, fall_transition 23.2 ps |
| slow | A -> Y | combinational | cell_rise 42.3 ps, cell_fall 46.7 ps, rise_transition 33.3 ps, fall_transition 33.7 ps |

Leakage (mean over states): typ 88.8 pW, slow 480.9 pW
