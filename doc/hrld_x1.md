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
| typ | D -> Q | combinational | cell_rise 46.1 ps, cell_fall 52.8 ps, rise_transition 114.6 ps, fall_transition 109.4 ps |
| typ | GATE -> Q | rising_edge | cell_rise 196.9 ps, cell_fall 227.3 ps, rise_transition 100.1 ps, fall_transition 129.5 ps |
| typ | GATE -> D | hold_falling | rise_constraint 35.8 ps, fall_constraint 39.7 ps |
| typ | GATE -> D | setup_falling | rise_constraint 83.1 ps, fall_constraint -9.1 ps |
| typ | GATE -> GATE | min_pulse_width | rise_constraint 236.1 ps |
| slow | D -> Q | combinational | cell_rise 70.9 ps, cell_fall 80.6 ps, rise_transition 163.7 ps, fall_transition 162.5 ps |
| slow | GATE -> Q | rising_edge | cell_rise 311.5 ps, cell_fall 363.7 ps, rise_transition 158.2 ps, fall_transition 206.7 ps |
| slow | GATE -> D | hold_falling | rise_constraint 38.5 ps, fall_constraint 53.9 ps |
| slow | GATE -> D | setup_falling | rise_constraint 134.5 ps, fall_constraint -14.4 ps |
| slow | GATE -> GATE | min_pulse_width | rise_constraint 373.3 ps |

Leakage (mean over states): typ 439.9 pW, slow 2342.7 pW

## Radiation

Switch level (`keddun logic`): SNU tolerant yes, SNU recoverable yes, DNU tolerant yes, DNU recoverable yes

- typ (hrld_x1.pex.spice): smallest flip 10.3 fC, node Qcrit 14.5 fC, pair Qcrit 11.7 fC, pairs recovered at 1.2x flip 28/28, closest pair 1.44 um
- slow (hrld_x1.pex.spice): smallest flip 7.6 fC, node Qcrit 11.3 fC, pair Qcrit 8.9 fC, pairs recovered at 1.2x flip 28/28, closest pair 1.44 um
