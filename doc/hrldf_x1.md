# hrldf_x1

SET filter + HRLD latch.

Function: `Q = D` while `GATE`, else holds

| size | area | transistors |
|---|---|---|
| 41.28 x 5.04 um | 208.05 um2 | 58 |

Layout: [`build/cells/hrldf_x1/hrldf_x1.png`](../build/cells/hrldf_x1/hrldf_x1.png) (built, not committed)

## Pins

| pin | direction | capacitance (typ) |
|---|---|---|
| D | input | 1.67 fF |
| GATE | input | 2.61 fF |
| Q | output |  |
| VDD | power |  |
| VSS | ground |  |

## Timing at 50 ps input slew, 5 fF load

| corner | arc | type | values |
|---|---|---|---|
| typ | D -> Q | combinational | cell_rise 485.6 ps, cell_fall 498.3 ps, rise_transition 514.3 ps, fall_transition 358.4 ps |
| typ | GATE -> Q | rising_edge | cell_rise 753.4 ps, cell_fall 683.0 ps, rise_transition 513.3 ps, fall_transition 356.8 ps |
| typ | GATE -> D | hold_falling | rise_constraint -680.3 ps, fall_constraint -485.6 ps |
| typ | GATE -> D | setup_falling | rise_constraint 682.3 ps, fall_constraint 487.6 ps |
| typ | GATE -> GATE | min_pulse_width | rise_constraint 958.9 ps |
| slow | D -> Q | combinational | cell_rise 789.1 ps, cell_fall 816.6 ps, rise_transition 735.4 ps, fall_transition 589.3 ps |
| slow | GATE -> Q | rising_edge | cell_rise 1226.0 ps, cell_fall 1121.2 ps, rise_transition 735.1 ps, fall_transition 586.6 ps |
| slow | GATE -> D | hold_falling | rise_constraint -1100.8 ps, fall_constraint -812.1 ps |
| slow | GATE -> D | setup_falling | rise_constraint 1130.0 ps, fall_constraint 845.0 ps |
| slow | GATE -> GATE | min_pulse_width | rise_constraint 1541.6 ps |

Leakage (mean over states): typ 441.4 pW, slow 2617.1 pW

## Radiation

Switch level (`keddun logic`): SNU tolerant yes, SNU recoverable yes, DNU tolerant yes, DNU recoverable yes

- typ: `keddun inject hrldf_x1` not run
- slow: `keddun inject hrldf_x1` not run
