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
| typ | D -> Q | combinational | cell_rise 36.1 ps, cell_fall 35.9 ps, rise_transition 96.5 ps, fall_transition 86.9 ps |
| typ | GATE -> Q | rising_edge | cell_rise 223.2 ps, cell_fall 302.1 ps, rise_transition 93.4 ps, fall_transition 161.2 ps |
| typ | GATE -> D | hold_falling | rise_constraint -79.3 ps, fall_constraint 88.6 ps |
| typ | GATE -> D | setup_falling | rise_constraint 81.3 ps, fall_constraint -86.6 ps |
| typ | GATE -> GATE | min_pulse_width | rise_constraint 295.7 ps |
| slow | D -> Q | combinational | cell_rise 55.2 ps, cell_fall 53.3 ps, rise_transition 135.7 ps, fall_transition 123.8 ps |
| slow | GATE -> Q | rising_edge | cell_rise 358.7 ps, cell_fall 489.7 ps, rise_transition 150.2 ps, fall_transition 250.1 ps |
| slow | GATE -> D | hold_falling | rise_constraint -133.7 ps, fall_constraint 127.9 ps |
| slow | GATE -> D | setup_falling | rise_constraint 137.6 ps, fall_constraint -124.0 ps |
| slow | GATE -> GATE | min_pulse_width | rise_constraint 474.0 ps |

Leakage (mean over states): typ 534.8 pW, slow 2753.2 pW

## Radiation

Switch level (`keddun logic`): SNU tolerant yes, SNU recoverable yes, DNU tolerant yes, DNU recoverable yes

- typ: `keddun inject hrld_x2` not run
- slow: `keddun inject hrld_x2` not run
