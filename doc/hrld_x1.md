# hrld_x1

HRLD DNU-recoverable latch (seed 000).

Function: `Q = D` while `GATE`, else holds

| size | area | transistors |
|---|---|---|
| 30.24 x 5.04 um | 152.41 um2 | 38 |

Layout: [`build/cells/hrld_x1/hrld_x1.png`](../build/cells/hrld_x1/hrld_x1.png) (built, not committed)

## Pins

| pin | direction | capacitance (typ) |
|---|---|---|
| D | input | 11.58 fF |
| GATE | input | 2.62 fF |
| Q | output |  |
| VDD | power |  |
| VSS | ground |  |

## Timing at 50 ps input slew, 5 fF load

| corner | arc | type | values |
|---|---|---|---|
| typ | D -> Q | combinational | cell_rise 46.2 ps, cell_fall 52.9 ps, rise_transition 114.7 ps, fall_transition 109.6 ps |
| typ | GATE -> Q | rising_edge | cell_rise 196.9 ps, cell_fall 227.2 ps, rise_transition 99.5 ps, fall_transition 128.5 ps |
| typ | GATE -> D | hold_falling | rise_constraint -77.5 ps, fall_constraint 18.1 ps |
| typ | GATE -> D | setup_falling | rise_constraint 79.5 ps, fall_constraint -16.2 ps |
| typ | GATE -> GATE | min_pulse_width | rise_constraint 234.9 ps |
| slow | D -> Q | combinational | cell_rise 71.1 ps, cell_fall 80.9 ps, rise_transition 163.8 ps, fall_transition 162.6 ps |
| slow | GATE -> Q | rising_edge | cell_rise 311.1 ps, cell_fall 363.2 ps, rise_transition 156.6 ps, fall_transition 204.6 ps |
| slow | GATE -> D | hold_falling | rise_constraint -130.0 ps, fall_constraint 20.0 ps |
| slow | GATE -> D | setup_falling | rise_constraint 132.0 ps, fall_constraint -16.2 ps |
| slow | GATE -> GATE | min_pulse_width | rise_constraint 375.6 ps |

Leakage (mean over states): typ 439.9 pW, slow 2342.7 pW

## Radiation

Switch level (`keddun logic`): SNU tolerant yes, SNU recoverable yes, DNU tolerant yes, DNU recoverable yes

- typ (hrld_x1.pex.spice): smallest flip 10.3 fC, node Qcrit 14.5 fC, pair Qcrit 11.7 fC, pairs recovered at 1.2x flip 28/28, closest pair 1.44 um
- slow (hrld_x1.pex.spice): smallest flip 7.6 fC, node Qcrit 11.1 fC, pair Qcrit 8.8 fC, pairs recovered at 1.2x flip 28/28, closest pair 1.44 um
