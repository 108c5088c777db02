# tmr_x1

three latches + MAJ3 voter.

Function: `Q = D` while `GATE`, else holds

| size | area | transistors |
|---|---|---|
| 14.88 x 5.04 um | 75.00 um2 | 40 |

Layout: [`build/cells/tmr_x1/tmr_x1.png`](../build/cells/tmr_x1/tmr_x1.png) (built, not committed)

## Pins

| pin | direction | capacitance (typ) |
|---|---|---|
| D | input | 5.48 fF |
| GATE | input | 3.46 fF |
| Q | output |  |
| VDD | power |  |
| VSS | ground |  |

## Timing at 50 ps input slew, 5 fF load

| corner | arc | type | values |
|---|---|---|---|
| typ | D -> Q | combinational | cell_rise 119.2 ps, cell_fall 118.9 ps, rise_transition 35.2 ps, fall_transition 34.9 ps |
| typ | GATE -> Q | rising_edge | cell_rise 206.4 ps, cell_fall 250.6 ps, rise_transition 35.0 ps, fall_transition 34.8 ps |
| typ | GATE -> D | hold_falling | rise_constraint -23.6 ps, fall_constraint 35.6 ps |
| typ | GATE -> D | setup_falling | rise_constraint 25.6 ps, fall_constraint -33.7 ps |
| typ | GATE -> GATE | min_pulse_width | rise_constraint 139.6 ps |
| slow | D -> Q | combinational | cell_rise 183.3 ps, cell_fall 183.7 ps, rise_transition 54.2 ps, fall_transition 57.1 ps |
| slow | GATE -> Q | rising_edge | cell_rise 324.2 ps, cell_fall 397.5 ps, rise_transition 54.1 ps, fall_transition 57.2 ps |
| slow | GATE -> D | hold_falling | rise_constraint -41.4 ps, fall_constraint 47.5 ps |
| slow | GATE -> D | setup_falling | rise_constraint 43.3 ps, fall_constraint -45.5 ps |
| slow | GATE -> GATE | min_pulse_width | rise_constraint 210.0 ps |

Leakage (mean over states): typ 505.7 pW, slow 2808.2 pW

## Radiation

Switch level (`keddun logic`): SNU tolerant yes, SNU recoverable no, DNU tolerant no, DNU recoverable no

- typ (tmr_x1.pex.spice): smallest flip 9.4 fC, node Qcrit none up to 100 fC, pair Qcrit none up to 100 fC, pairs recovered at 1.2x flip 3/21, closest pair 0.68 um
- slow (tmr_x1.pex.spice): smallest flip 6.2 fC, node Qcrit none up to 100 fC, pair Qcrit none up to 100 fC, pairs recovered at 1.2x flip 3/21, closest pair 0.68 um
