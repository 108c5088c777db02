# hrldf_x2

SET filter + HRLD latch.

Function: `Q = D` while `GATE`, else holds

| size | area | transistors |
|---|---|---|
| 54.24 x 5.04 um | 273.37 um2 | 66 |

Layout: [`build/cells/hrldf_x2/hrldf_x2.png`](../build/cells/hrldf_x2/hrldf_x2.png) (built, not committed)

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
| typ | D -> Q | combinational | cell_rise 474.8 ps, cell_fall 494.3 ps, rise_transition 445.0 ps, fall_transition 361.1 ps |
| typ | GATE -> Q | rising_edge | cell_rise 815.3 ps, cell_fall 718.4 ps, rise_transition 444.8 ps, fall_transition 357.7 ps |
| typ | GATE -> D | hold_falling | rise_constraint -662.8 ps, fall_constraint -454.4 ps |
| typ | GATE -> D | setup_falling | rise_constraint 666.7 ps, fall_constraint 456.4 ps |
| typ | GATE -> GATE | min_pulse_width | rise_constraint 1013.5 ps |
| slow | D -> Q | combinational | cell_rise 773.8 ps, cell_fall 810.7 ps, rise_transition 630.9 ps, fall_transition 592.1 ps |
| slow | GATE -> Q | rising_edge | cell_rise 1330.3 ps, cell_fall 1179.1 ps, rise_transition 632.4 ps, fall_transition 588.7 ps |
| slow | GATE -> D | hold_falling | rise_constraint -1075.4 ps, fall_constraint -771.0 ps |
| slow | GATE -> D | setup_falling | rise_constraint 1100.8 ps, fall_constraint 786.5 ps |
| slow | GATE -> GATE | min_pulse_width | rise_constraint 1556.2 ps |

Leakage (mean over states): typ 527.2 pW, slow 2792.6 pW

## Radiation

Switch level (`keddun logic`): SNU tolerant yes, SNU recoverable yes, DNU tolerant yes, DNU recoverable yes

- typ: `keddun inject hrldf_x2` not run
- slow: `keddun inject hrldf_x2` not run
