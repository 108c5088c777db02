# rfc_x1

RFC SNU-recoverable latch.

Function: `Q = D` while `GATE`, else holds

| size | area | transistors |
|---|---|---|
| 14.88 x 5.04 um | 75.00 um2 | 30 |

Layout: [`build/cells/rfc_x1/rfc_x1.png`](../build/cells/rfc_x1/rfc_x1.png) (built, not committed)

## Pins

| pin | direction | capacitance (typ) |
|---|---|---|
| D | input | 5.72 fF |
| GATE | input | 2.88 fF |
| Q | output |  |
| VDD | power |  |
| VSS | ground |  |

## Timing at 50 ps input slew, 5 fF load

| corner | arc | type | values |
|---|---|---|---|
| typ | D -> Q | combinational | cell_rise 33.0 ps, cell_fall 35.5 ps, rise_transition 83.9 ps, fall_transition 81.9 ps |
| typ | GATE -> Q | rising_edge | cell_rise 120.9 ps, cell_fall 143.8 ps, rise_transition 59.3 ps, fall_transition 70.5 ps |
| typ | GATE -> D | hold_falling | rise_constraint 26.6 ps, fall_constraint 38.6 ps |
| typ | GATE -> D | setup_falling | rise_constraint 43.7 ps, fall_constraint -6.3 ps |
| typ | GATE -> GATE | min_pulse_width | rise_constraint 138.2 ps |
| slow | D -> Q | combinational | cell_rise 49.7 ps, cell_fall 54.0 ps, rise_transition 109.2 ps, fall_transition 110.6 ps |
| slow | GATE -> Q | rising_edge | cell_rise 185.6 ps, cell_fall 224.3 ps, rise_transition 92.9 ps, fall_transition 112.5 ps |
| slow | GATE -> D | hold_falling | rise_constraint 28.5 ps, fall_constraint 55.5 ps |
| slow | GATE -> D | setup_falling | rise_constraint 67.4 ps, fall_constraint -9.9 ps |
| slow | GATE -> GATE | min_pulse_width | rise_constraint 207.6 ps |

Leakage (mean over states): typ 371.5 pW, slow 1878.2 pW

## Radiation

Switch level (`keddun logic`): SNU tolerant yes, SNU recoverable yes, DNU tolerant no, DNU recoverable no

- typ (rfc_x1.pex.spice): smallest flip 9.0 fC, node Qcrit 10.0 fC, pair Qcrit 8.7 fC, pairs recovered at 1.2x flip 13/15, closest pair 0.21 um
- slow (rfc_x1.pex.spice): smallest flip 6.6 fC, node Qcrit 7.4 fC, pair Qcrit 6.2 fC, pairs recovered at 1.2x flip 15/15, closest pair 0.21 um
