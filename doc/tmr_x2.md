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
| typ | D -> Q | combinational | cell_rise 115.6 ps, cell_fall 115.0 ps, rise_transition 24.0 ps, fall_transition 23.8 ps |
| typ | GATE -> Q | rising_edge | cell_rise 199.4 ps, cell_fall 241.3 ps, rise_transition 23.9 ps, fall_transition 23.9 ps |
| typ | GATE -> D | hold_falling | rise_constraint -25.9 ps, fall_constraint 33.9 ps |
| typ | GATE -> D | setup_falling | rise_constraint 31.7 ps, fall_constraint -27.9 ps |
| typ | GATE -> GATE | min_pulse_width | rise_constraint 135.6 ps |
| slow | D -> Q | combinational | cell_rise 177.3 ps, cell_fall 176.0 ps, rise_transition 37.6 ps, fall_transition 39.1 ps |
| slow | GATE -> Q | rising_edge | cell_rise 312.4 ps, cell_fall 380.2 ps, rise_transition 37.6 ps, fall_transition 39.2 ps |
| slow | GATE -> D | hold_falling | rise_constraint -43.4 ps, fall_constraint 44.0 ps |
| slow | GATE -> D | setup_falling | rise_constraint 46.3 ps, fall_constraint -38.2 ps |
| slow | GATE -> GATE | min_pulse_width | rise_constraint 201.8 ps |

Leakage (mean over states): typ 548.2 pW, slow 3048.7 pW

## Radiation

Switch level (`keddun logic`): SNU tolerant yes, SNU recoverable no, DNU tolerant no, DNU recoverable no

- typ (tmr_x2.pex.spice): smallest flip 9.5 fC, node Qcrit 12.8 fC, pair Qcrit 6.5 fC, pairs recovered at 1.2x flip 3/21, closest pair 0.68 um
- slow (tmr_x2.pex.spice): smallest flip 6.3 fC, node Qcrit 9.3 fC, pair Qcrit 4.8 fC, pairs recovered at 1.2x flip 3/21, closest pair 0.68 um
