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
| typ | D -> Q | combinational | cell_rise 475.9 ps, cell_fall 495.5 ps, rise_transition 442.2 ps, fall_transition 359.9 ps |
| typ | GATE -> Q | rising_edge | cell_rise 816.0 ps, cell_fall 719.4 ps, rise_transition 443.5 ps, fall_transition 357.0 ps |
| typ | GATE -> D | hold_falling | rise_constraint -377.4 ps, fall_constraint -214.2 ps |
| typ | GATE -> D | setup_falling | rise_constraint 671.5 ps, fall_constraint 460.3 ps |
| typ | GATE -> GATE | min_pulse_width | rise_constraint 1008.1 ps |
| slow | D -> Q | combinational | cell_rise 775.6 ps, cell_fall 813.7 ps, rise_transition 628.7 ps, fall_transition 591.1 ps |
| slow | GATE -> Q | rising_edge | cell_rise 1333.3 ps, cell_fall 1182.2 ps, rise_transition 630.2 ps, fall_transition 587.4 ps |
| slow | GATE -> D | hold_falling | rise_constraint -630.5 ps, fall_constraint -353.4 ps |
| slow | GATE -> D | setup_falling | rise_constraint 1105.0 ps, fall_constraint 791.5 ps |
| slow | GATE -> GATE | min_pulse_width | rise_constraint 1546.2 ps |

Leakage (mean over states): typ 527.2 pW, slow 2792.6 pW

## Radiation

Switch level (`keddun logic`): SNU tolerant yes, SNU recoverable yes, DNU tolerant yes, DNU recoverable yes

- typ (hrldf_x2.pex.spice): smallest flip 10.2 fC, node Qcrit 23.0 fC, pair Qcrit 16.8 fC, pairs recovered at 1.2x flip 28/28, closest pair 2.00 um
- slow (hrldf_x2.pex.spice): smallest flip 7.6 fC, node Qcrit 16.7 fC, pair Qcrit 12.8 fC, pairs recovered at 1.2x flip 28/28, closest pair 2.00 um
