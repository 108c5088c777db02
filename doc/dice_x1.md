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
| typ | D -> Q | combinational | cell_rise 127.2 ps, cell_fall 126.4 ps, rise_transition 38.5 ps, fall_transition 38.1 ps |
| typ | GATE -> Q | rising_edge | cell_rise 185.2 ps, cell_fall 195.6 ps, rise_transition 38.5 ps, fall_transition 38.4 ps |
| typ | GATE -> D | hold_falling | rise_constraint -29.3 ps, fall_constraint 16.2 ps |
| typ | GATE -> D | setup_falling | rise_constraint 32.5 ps, fall_constraint -10.2 ps |
| typ | GATE -> GATE | min_pulse_width | rise_constraint 115.0 ps |
| slow | D -> Q | combinational | cell_rise 194.4 ps, cell_fall 192.7 ps, rise_transition 60.6 ps, fall_transition 63.1 ps |
| slow | GATE -> Q | rising_edge | cell_rise 290.8 ps, cell_fall 306.4 ps, rise_transition 60.5 ps, fall_transition 63.3 ps |
| slow | GATE -> D | hold_falling | rise_constraint -40.4 ps, fall_constraint 26.7 ps |
| slow | GATE -> D | setup_falling | rise_constraint 46.2 ps, fall_constraint -20.9 ps |
| slow | GATE -> GATE | min_pulse_width | rise_constraint 166.3 ps |

Leakage (mean over states): typ 379.7 pW, slow 2409.0 pW

## Radiation

Switch level (`keddun logic`): SNU tolerant yes, SNU recoverable yes, DNU tolerant no, DNU recoverable no

- typ (dice_x1.pex.spice): smallest flip 10.6 fC, node Qcrit 16.1 fC, pair Qcrit 5.8 fC, pairs recovered at 1.2x flip 0/6, closest pair 0.64 um
- slow (dice_x1.pex.spice): smallest flip 7.2 fC, node Qcrit 12.4 fC, pair Qcrit 4.3 fC, pairs recovered at 1.2x flip 1/6, closest pair 0.64 um
