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
| typ | D -> Q | combinational | cell_rise 487.0 ps, cell_fall 499.9 ps, rise_transition 511.4 ps, fall_transition 358.3 ps |
| typ | GATE -> Q | rising_edge | cell_rise 753.8 ps, cell_fall 684.7 ps, rise_transition 511.3 ps, fall_transition 356.5 ps |
| typ | GATE -> D | hold_falling | rise_constraint -365.4 ps, fall_constraint -322.2 ps |
| typ | GATE -> D | setup_falling | rise_constraint 689.5 ps, fall_constraint 490.3 ps |
| typ | GATE -> GATE | min_pulse_width | rise_constraint 954.1 ps |
| slow | D -> Q | combinational | cell_rise 792.0 ps, cell_fall 820.3 ps, rise_transition 729.3 ps, fall_transition 589.8 ps |
| slow | GATE -> Q | rising_edge | cell_rise 1228.3 ps, cell_fall 1124.5 ps, rise_transition 730.0 ps, fall_transition 587.5 ps |
| slow | GATE -> D | hold_falling | rise_constraint -606.5 ps, fall_constraint -533.7 ps |
| slow | GATE -> D | setup_falling | rise_constraint 1134.6 ps, fall_constraint 851.1 ps |
| slow | GATE -> GATE | min_pulse_width | rise_constraint 1533.8 ps |

Leakage (mean over states): typ 441.4 pW, slow 2617.1 pW

## Radiation

Switch level (`keddun logic`): SNU tolerant yes, SNU recoverable yes, DNU tolerant yes, DNU recoverable yes

- typ (hrldf_x1.pex.spice): smallest flip 11.7 fC, node Qcrit 14.3 fC, pair Qcrit 11.8 fC, pairs recovered at 1.2x flip 28/28, closest pair 2.00 um
- slow (hrldf_x1.pex.spice): smallest flip 8.9 fC, node Qcrit 11.0 fC, pair Qcrit 9.0 fC, pairs recovered at 1.2x flip 28/28, closest pair 2.00 um
