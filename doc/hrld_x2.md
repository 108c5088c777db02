# hrld_x2

HRLD DNU-recoverable latch (seed 000).

Function: `Q = D` while `GATE`, else holds

| size | area | transistors |
|---|---|---|
| 40.80 x 5.04 um | 205.63 um2 | 46 |

Layout: [`build/cells/hrld_x2/hrld_x2.png`](../build/cells/hrld_x2/hrld_x2.png) (built, not committed)

## Pins

| pin | direction | capacitance (typ) |
|---|---|---|
| D | input | 14.01 fF |
| GATE | input | 2.62 fF |
| Q | output |  |
| VDD | power |  |
| VSS | ground |  |

## Timing at 50 ps input slew, 5 fF load

| corner | arc | type | values |
|---|---|---|---|
| typ | D -> Q | combinational | cell_rise 35.8 ps, cell_fall 35.8 ps, rise_transition 96.6 ps, fall_transition 86.8 ps |
| typ | GATE -> Q | rising_edge | cell_rise 223.7 ps, cell_fall 302.7 ps, rise_transition 94.1 ps, fall_transition 161.3 ps |
| typ | GATE -> D | hold_falling | rise_constraint 74.3 ps, fall_constraint 135.9 ps |
| typ | GATE -> D | setup_falling | rise_constraint 85.4 ps, fall_constraint -81.9 ps |
| typ | GATE -> GATE | min_pulse_width | rise_constraint 296.5 ps |
| slow | D -> Q | combinational | cell_rise 54.9 ps, cell_fall 53.1 ps, rise_transition 135.6 ps, fall_transition 123.5 ps |
| slow | GATE -> Q | rising_edge | cell_rise 359.2 ps, cell_fall 489.8 ps, rise_transition 152.0 ps, fall_transition 251.1 ps |
| slow | GATE -> D | hold_falling | rise_constraint 92.6 ps, fall_constraint 212.0 ps |
| slow | GATE -> D | setup_falling | rise_constraint 139.4 ps, fall_constraint -121.2 ps |
| slow | GATE -> GATE | min_pulse_width | rise_constraint 469.7 ps |

Leakage (mean over states): typ 534.8 pW, slow 2753.2 pW

## Radiation

Switch level (`keddun logic`): SNU tolerant yes, SNU recoverable yes, DNU tolerant yes, DNU recoverable yes

- typ (hrld_x2.pex.spice): smallest flip 9.6 fC, node Qcrit 25.1 fC, pair Qcrit 16.8 fC, pairs recovered at 1.2x flip 28/28, closest pair 1.51 um
- slow (hrld_x2.pex.spice): smallest flip 7.0 fC, node Qcrit 19.1 fC, pair Qcrit 13.3 fC, pairs recovered at 1.2x flip 28/28, closest pair 1.51 um
