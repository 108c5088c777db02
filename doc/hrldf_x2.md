# hrldf_x2

SET filter + HRLD latch.

Function: `Q = D` while `GATE`, else holds

| size | area | transistors |
|---|---|---|
| 46.08 x 5.04 um | 232.24 um2 | 64 |

Layout: [`build/cells/hrldf_x2/hrldf_x2.png`](../build/cells/hrldf_x2/hrldf_x2.png) (`make` draws it; not committed)

## Pins

| pin | direction | capacitance (typ) |
|---|---|---|
| D | input | 2.30 fF |
| GATE | input | 2.70 fF |
| Q | output |  |
| VDD | power |  |
| VSS | ground |  |

## Timing at 50 ps input slew, 5 fF load

| corner | arc | type | values |
|---|---|---|---|
| typ | D -> Q | combinational | cell_rise 646.9 ps, cell_fall 634.1 ps, rise_transition 81.5 ps, fall_transition 90.8 ps |
| typ | GATE -> Q | rising_edge | cell_rise 809.2 ps, cell_fall 884.9 ps, rise_transition 81.2 ps, fall_transition 90.5 ps |
| typ | GATE -> D | hold_falling | rise_constraint -396.3 ps, fall_constraint -460.8 ps |
| typ | GATE -> D | setup_falling | rise_constraint 609.9 ps, fall_constraint 788.8 ps |
| typ | GATE -> GATE | min_pulse_width | rise_constraint 1261.0 ps |
| slow | D -> Q | combinational | cell_rise 1063.9 ps, cell_fall 890.7 ps, rise_transition 135.7 ps, fall_transition 135.4 ps |
| slow | GATE -> Q | rising_edge | cell_rise 1336.3 ps, cell_fall 1444.1 ps, rise_transition 137.0 ps, fall_transition 141.2 ps |
| slow | GATE -> D | hold_falling | rise_constraint -680.9 ps, fall_constraint -775.8 ps |
| slow | GATE -> D | setup_falling | rise_constraint 1056.9 ps, fall_constraint 1265.4 ps |
| slow | GATE -> GATE | min_pulse_width | rise_constraint 2077.5 ps |

Leakage (mean over states): typ 566.4 pW, slow 3253.9 pW

## Radiation

Switch level (`keddun logic`): SNU tolerant yes, SNU recoverable yes, DNU tolerant yes, DNU recoverable yes

No stated DNU ceiling: `keddun inject hrldf_x2 --pairs all --corner all --record` has not been run on its extracted netlist.

