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
| typ | D -> Q | combinational | cell_rise 120.5 ps, cell_fall 122.7 ps, rise_transition 27.1 ps, fall_transition 27.4 ps |
| typ | GATE -> Q | rising_edge | cell_rise 179.4 ps, cell_fall 199.4 ps, rise_transition 27.2 ps, fall_transition 27.2 ps |
| typ | GATE -> D | hold_falling | rise_constraint -32.3 ps, fall_constraint 16.2 ps |
| typ | GATE -> D | setup_falling | rise_constraint 38.1 ps, fall_constraint -10.2 ps |
| typ | GATE -> GATE | min_pulse_width | rise_constraint 118.0 ps |
| slow | D -> Q | combinational | cell_rise 183.8 ps, cell_fall 186.2 ps, rise_transition 43.3 ps, fall_transition 44.5 ps |
| slow | GATE -> Q | rising_edge | cell_rise 281.5 ps, cell_fall 312.2 ps, rise_transition 43.2 ps, fall_transition 44.5 ps |
| slow | GATE -> D | hold_falling | rise_constraint -45.8 ps, fall_constraint 26.7 ps |
| slow | GATE -> D | setup_falling | rise_constraint 49.0 ps, fall_constraint -20.9 ps |
| slow | GATE -> GATE | min_pulse_width | rise_constraint 172.3 ps |

Leakage (mean over states): typ 424.1 pW, slow 2649.4 pW

## Radiation

Switch level (`keddun logic`): SNU tolerant yes, SNU recoverable yes, DNU tolerant no, DNU recoverable no

- typ (dice_x2.pex.spice): smallest flip 10.4 fC, node Qcrit 17.4 fC, pair Qcrit 5.7 fC, pairs recovered at 1.2x flip 0/6, closest pair 0.26 um
- slow (dice_x2.pex.spice): smallest flip 7.2 fC, node Qcrit 13.2 fC, pair Qcrit 4.2 fC, pairs recovered at 1.2x flip 1/6, closest pair 0.26 um
