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
| typ | D -> Q | combinational | cell_rise 118.9 ps, cell_fall 118.6 ps, rise_transition 35.4 ps, fall_transition 35.0 ps |
| typ | GATE -> Q | rising_edge | cell_rise 206.3 ps, cell_fall 250.7 ps, rise_transition 35.3 ps, fall_transition 35.1 ps |
| typ | GATE -> D | hold_falling | rise_constraint -23.1 ps, fall_constraint 34.1 ps |
| typ | GATE -> D | setup_falling | rise_constraint 32.3 ps, fall_constraint -27.9 ps |
| typ | GATE -> GATE | min_pulse_width | rise_constraint 138.8 ps |
| slow | D -> Q | combinational | cell_rise 183.0 ps, cell_fall 183.7 ps, rise_transition 55.1 ps, fall_transition 58.1 ps |
| slow | GATE -> Q | rising_edge | cell_rise 324.1 ps, cell_fall 397.8 ps, rise_transition 55.0 ps, fall_transition 58.4 ps |
| slow | GATE -> D | hold_falling | rise_constraint -40.6 ps, fall_constraint 50.2 ps |
| slow | GATE -> D | setup_falling | rise_constraint 46.9 ps, fall_constraint -38.4 ps |
| slow | GATE -> GATE | min_pulse_width | rise_constraint 208.0 ps |

Leakage (mean over states): typ 505.7 pW, slow 2808.2 pW

## Radiation

Switch level (`keddun logic`): SNU tolerant yes, SNU recoverable no, DNU tolerant no, DNU recoverable no

- typ (tmr_x1.pex.spice): smallest flip 9.6 fC, node Qcrit 12.0 fC, pair Qcrit 6.2 fC, pairs recovered at 1.2x flip 3/21, closest pair 0.68 um
- slow (tmr_x1.pex.spice): smallest flip 6.3 fC, node Qcrit 9.3 fC, pair Qcrit 4.6 fC, pairs recovered at 1.2x flip 3/21, closest pair 0.68 um
