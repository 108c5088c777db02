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
| typ | D -> Q | combinational | cell_rise 33.3 ps, cell_fall 35.8 ps, rise_transition 83.8 ps, fall_transition 81.8 ps |
| typ | GATE -> Q | rising_edge | cell_rise 120.9 ps, cell_fall 143.6 ps, rise_transition 58.3 ps, fall_transition 69.2 ps |
| typ | GATE -> D | hold_falling | rise_constraint -35.0 ps, fall_constraint 17.4 ps |
| typ | GATE -> D | setup_falling | rise_constraint 37.0 ps, fall_constraint -15.4 ps |
| typ | GATE -> GATE | min_pulse_width | rise_constraint 139.3 ps |
| slow | D -> Q | combinational | cell_rise 50.1 ps, cell_fall 54.3 ps, rise_transition 109.4 ps, fall_transition 110.8 ps |
| slow | GATE -> Q | rising_edge | cell_rise 185.8 ps, cell_fall 224.3 ps, rise_transition 91.8 ps, fall_transition 111.6 ps |
| slow | GATE -> D | hold_falling | rise_constraint -58.8 ps, fall_constraint 18.9 ps |
| slow | GATE -> D | setup_falling | rise_constraint 60.8 ps, fall_constraint -17.0 ps |
| slow | GATE -> GATE | min_pulse_width | rise_constraint 209.7 ps |

Leakage (mean over states): typ 371.5 pW, slow 1878.2 pW

## Radiation

Switch level (`keddun logic`): SNU tolerant yes, SNU recoverable yes, DNU tolerant no, DNU recoverable no

- typ (rfc_x1.pex.spice): smallest flip 9.5 fC, node Qcrit none up to 100 fC, pair Qcrit none up to 100 fC, pairs recovered at 1.2x flip 13/15, closest pair 0.21 um
- slow (rfc_x1.pex.spice): smallest flip 7.0 fC, node Qcrit none up to 100 fC, pair Qcrit none up to 100 fC, pairs recovered at 1.2x flip 15/15, closest pair 0.21 um
