# dice_x1

DICE latch.

Function: `Q = D` while `GATE`, else holds

| size | area | transistors |
|---|---|---|
| 10.08 x 5.04 um | 50.80 um2 | 24 |

Layout: [`build/cells/dice_x1/dice_x1.png`](../build/cells/dice_x1/dice_x1.png) (built, not committed)

## Pins

| pin | direction | capacitance (typ) |
|---|---|---|
| D | input | 5.34 fF |
| GATE | input | 2.61 fF |
| Q | output |  |
| VDD | power |  |
| VSS | ground |  |

## Timing at 50 ps input slew, 5 fF load

| corner | arc | type | values |
|---|---|---|---|
| typ | D -> Q | combinational | cell_rise 127.5 ps, cell_fall 126.6 ps, rise_transition 38.1 ps, fall_transition 37.8 ps |
| typ | GATE -> Q | rising_edge | cell_rise 185.3 ps, cell_fall 195.5 ps, rise_transition 38.0 ps, fall_transition 37.9 ps |
| typ | GATE -> D | hold_falling | rise_constraint -28.6 ps, fall_constraint 19.3 ps |
| typ | GATE -> D | setup_falling | rise_constraint 30.5 ps, fall_constraint -17.4 ps |
| typ | GATE -> GATE | min_pulse_width | rise_constraint 114.3 ps |
| slow | D -> Q | combinational | cell_rise 194.7 ps, cell_fall 192.9 ps, rise_transition 58.9 ps, fall_transition 61.7 ps |
| slow | GATE -> Q | rising_edge | cell_rise 291.0 ps, cell_fall 306.4 ps, rise_transition 58.8 ps, fall_transition 61.9 ps |
| slow | GATE -> D | hold_falling | rise_constraint -41.8 ps, fall_constraint 31.4 ps |
| slow | GATE -> D | setup_falling | rise_constraint 43.8 ps, fall_constraint -29.5 ps |
| slow | GATE -> GATE | min_pulse_width | rise_constraint 167.0 ps |

Leakage (mean over states): typ 379.7 pW, slow 2409.0 pW

## Radiation

Switch level (`keddun logic`): SNU tolerant yes, SNU recoverable yes, DNU tolerant no, DNU recoverable no

- typ (dice_x1.pex.spice): smallest flip 10.7 fC, node Qcrit 15.8 fC, pair Qcrit 5.8 fC, pairs recovered at 1.2x flip 0/6, closest pair 0.64 um
- slow (dice_x1.pex.spice): smallest flip 7.3 fC, node Qcrit 12.1 fC, pair Qcrit 4.3 fC, pairs recovered at 1.2x flip 1/6, closest pair 0.64 um
