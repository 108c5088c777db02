# tmr_x2

three latches + MAJ3 voter.

Function: `Q = D` while `GATE`, else holds

| size | area | transistors |
|---|---|---|
| 14.88 x 5.04 um | 75.00 um2 | 42 |

Layout: [`build/cells/tmr_x2/tmr_x2.png`](../build/cells/tmr_x2/tmr_x2.png) (built, not committed)

## Pins

| pin | direction | capacitance (typ) |
|---|---|---|
| D | input | 5.06 fF |
| GATE | input | 2.63 fF |
| Q | output |  |
| VDD | power |  |
| VSS | ground |  |

## Timing at 50 ps input slew, 5 fF load

| corner | arc | type | values |
|---|---|---|---|
| typ | D -> Q | combinational | cell_rise 115.9 ps, cell_fall 115.3 ps, rise_transition 24.1 ps, fall_transition 24.0 ps |
| typ | GATE -> Q | rising_edge | cell_rise 199.5 ps, cell_fall 241.2 ps, rise_transition 24.0 ps, fall_transition 24.1 ps |
| typ | GATE -> D | hold_falling | rise_constraint -21.5 ps, fall_constraint 35.4 ps |
| typ | GATE -> D | setup_falling | rise_constraint 23.5 ps, fall_constraint -33.4 ps |
| typ | GATE -> GATE | min_pulse_width | rise_constraint 133.8 ps |
| slow | D -> Q | combinational | cell_rise 177.7 ps, cell_fall 176.1 ps, rise_transition 36.8 ps, fall_transition 38.5 ps |
| slow | GATE -> Q | rising_edge | cell_rise 312.5 ps, cell_fall 379.9 ps, rise_transition 36.8 ps, fall_transition 38.5 ps |
| slow | GATE -> D | hold_falling | rise_constraint -37.2 ps, fall_constraint 49.1 ps |
| slow | GATE -> D | setup_falling | rise_constraint 39.2 ps, fall_constraint -47.2 ps |
| slow | GATE -> GATE | min_pulse_width | rise_constraint 202.2 ps |

Leakage (mean over states): typ 548.2 pW, slow 3048.7 pW

## Radiation

Switch level (`keddun logic`): SNU tolerant yes, SNU recoverable no, DNU tolerant no, DNU recoverable no

- typ: `keddun inject tmr_x2` not run
- slow: `keddun inject tmr_x2` not run
