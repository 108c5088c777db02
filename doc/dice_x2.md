# dice_x2

DICE latch.

Function: `Q = D` while `GATE`, else holds

| size | area | transistors |
|---|---|---|
| 10.08 x 5.04 um | 50.80 um2 | 26 |

Layout: [`build/cells/dice_x2/dice_x2.png`](../build/cells/dice_x2/dice_x2.png) (built, not committed)

## Pins

| pin | direction | capacitance (typ) |
|---|---|---|
| D | input | 6.30 fF |
| GATE | input | 2.65 fF |
| Q | output |  |
| VDD | power |  |
| VSS | ground |  |

## Timing at 50 ps input slew, 5 fF load

| corner | arc | type | values |
|---|---|---|---|
| typ | D -> Q | combinational | cell_rise 120.8 ps, cell_fall 123.0 ps, rise_transition 27.1 ps, fall_transition 27.2 ps |
| typ | GATE -> Q | rising_edge | cell_rise 179.5 ps, cell_fall 199.5 ps, rise_transition 27.1 ps, fall_transition 27.1 ps |
| typ | GATE -> D | hold_falling | rise_constraint -28.6 ps, fall_constraint 19.2 ps |
| typ | GATE -> D | setup_falling | rise_constraint 30.6 ps, fall_constraint -17.2 ps |
| typ | GATE -> GATE | min_pulse_width | rise_constraint 116.3 ps |
| slow | D -> Q | combinational | cell_rise 184.2 ps, cell_fall 186.5 ps, rise_transition 42.0 ps, fall_transition 43.3 ps |
| slow | GATE -> Q | rising_edge | cell_rise 281.7 ps, cell_fall 312.2 ps, rise_transition 42.0 ps, fall_transition 43.2 ps |
| slow | GATE -> D | hold_falling | rise_constraint -41.9 ps, fall_constraint 29.4 ps |
| slow | GATE -> D | setup_falling | rise_constraint 43.8 ps, fall_constraint -27.4 ps |
| slow | GATE -> GATE | min_pulse_width | rise_constraint 171.0 ps |

Leakage (mean over states): typ 424.1 pW, slow 2649.4 pW

## Radiation

Switch level (`keddun logic`): SNU tolerant yes, SNU recoverable yes, DNU tolerant no, DNU recoverable no

- typ: `keddun inject dice_x2` not run
- slow: `keddun inject dice_x2` not run
