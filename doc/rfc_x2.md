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
| typ | D -> Q | combinational | cell_rise 23.8 ps, cell_fall 25.4 ps, rise_transition 70.6 ps, fall_transition 69.7 ps |
| typ | GATE -> Q | rising_edge | cell_rise 121.9 ps, cell_fall 153.8 ps, rise_transition 45.0 ps, fall_transition 66.3 ps |
| typ | GATE -> D | hold_falling | rise_constraint -47.7 ps, fall_constraint 18.5 ps |
| typ | GATE -> D | setup_falling | rise_constraint 49.6 ps, fall_constraint -16.6 ps |
| typ | GATE -> GATE | min_pulse_width | rise_constraint 162.7 ps |
| slow | D -> Q | combinational | cell_rise 34.8 ps, cell_fall 37.7 ps, rise_transition 88.8 ps, fall_transition 89.5 ps |
| slow | GATE -> Q | rising_edge | cell_rise 188.8 ps, cell_fall 241.4 ps, rise_transition 71.7 ps, fall_transition 105.3 ps |
| slow | GATE -> D | hold_falling | rise_constraint -79.4 ps, fall_constraint 22.0 ps |
| slow | GATE -> D | setup_falling | rise_constraint 81.3 ps, fall_constraint -20.0 ps |
| slow | GATE -> GATE | min_pulse_width | rise_constraint 248.7 ps |

Leakage (mean over states): typ 473.3 pW, slow 2287.3 pW

## Radiation

Switch level (`keddun logic`): SNU tolerant yes, SNU recoverable yes, DNU tolerant no, DNU recoverable no

- typ: `keddun inject rfc_x2` not run
- slow: `keddun inject rfc_x2` not run
