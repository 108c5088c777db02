# rfc_x2

RFC SNU-recoverable latch.

Function: `Q = D` while `GATE`, else holds

| size | area | transistors |
|---|---|---|
| 19.20 x 5.04 um | 96.77 um2 | 38 |

Layout: [`build/cells/rfc_x2/rfc_x2.png`](../build/cells/rfc_x2/rfc_x2.png) (built, not committed)

## Pins

| pin | direction | capacitance (typ) |
|---|---|---|
| D | input | 7.52 fF |
| GATE | input | 3.11 fF |
| Q | output |  |
| VDD | power |  |
| VSS | ground |  |

## Timing at 50 ps input slew, 5 fF load

| corner | arc | type | values |
|---|---|---|---|
| typ | D -> Q | combinational | cell_rise 23.6 ps, cell_fall 25.4 ps, rise_transition 70.7 ps, fall_transition 69.7 ps |
| typ | GATE -> Q | rising_edge | cell_rise 121.9 ps, cell_fall 153.7 ps, rise_transition 45.7 ps, fall_transition 66.8 ps |
| typ | GATE -> D | hold_falling | rise_constraint 51.4 ps, fall_constraint 57.0 ps |
| typ | GATE -> D | setup_falling | rise_constraint 53.9 ps, fall_constraint -11.2 ps |
| typ | GATE -> GATE | min_pulse_width | rise_constraint 164.8 ps |
| slow | D -> Q | combinational | cell_rise 34.5 ps, cell_fall 37.4 ps, rise_transition 88.7 ps, fall_transition 89.4 ps |
| slow | GATE -> Q | rising_edge | cell_rise 188.4 ps, cell_fall 241.2 ps, rise_transition 72.8 ps, fall_transition 106.0 ps |
| slow | GATE -> D | hold_falling | rise_constraint 71.1 ps, fall_constraint 82.8 ps |
| slow | GATE -> D | setup_falling | rise_constraint 86.1 ps, fall_constraint -15.1 ps |
| slow | GATE -> GATE | min_pulse_width | rise_constraint 248.8 ps |

Leakage (mean over states): typ 473.3 pW, slow 2287.3 pW

## Radiation

Switch level (`keddun logic`): SNU tolerant yes, SNU recoverable yes, DNU tolerant no, DNU recoverable no

- typ (rfc_x2.pex.spice): smallest flip 9.8 fC, node Qcrit 18.3 fC, pair Qcrit 12.9 fC, pairs recovered at 1.2x flip 13/15, closest pair 0.64 um
- slow (rfc_x2.pex.spice): smallest flip 7.3 fC, node Qcrit 13.3 fC, pair Qcrit 9.6 fC, pairs recovered at 1.2x flip 13/15, closest pair 0.64 um
