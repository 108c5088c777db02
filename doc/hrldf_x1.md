# hrldf_x1

SET filter + HRLD latch.

Function: `Q = D` while `GATE`, else holds

| size | area | transistors |
|---|---|---|
| 45.60 x 5.04 um | 229.82 um2 | 62 |

Layout: [`build/cells/hrldf_x1/hrldf_x1.png`](../build/cells/hrldf_x1/hrldf_x1.png) (`make` draws it; not committed)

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
| typ | D -> Q | combinational | cell_rise 659.3 ps, cell_fall 645.8 ps, rise_transition 97.6 ps, fall_transition 107.8 ps |
| typ | GATE -> Q | rising_edge | cell_rise 821.7 ps, cell_fall 896.3 ps, rise_transition 97.7 ps, fall_transition 107.5 ps |
| typ | GATE -> D | hold_falling | rise_constraint -389.9 ps, fall_constraint -448.8 ps |
| typ | GATE -> D | setup_falling | rise_constraint 597.9 ps, fall_constraint 764.4 ps |
| typ | GATE -> GATE | min_pulse_width | rise_constraint 1248.6 ps |
| slow | D -> Q | combinational | cell_rise 1086.4 ps, cell_fall 1050.9 ps, rise_transition 161.6 ps, fall_transition 169.6 ps |
| slow | GATE -> Q | rising_edge | cell_rise 1358.0 ps, cell_fall 1466.2 ps, rise_transition 162.6 ps, fall_transition 170.4 ps |
| slow | GATE -> D | hold_falling | rise_constraint -668.9 ps, fall_constraint -763.4 ps |
| slow | GATE -> D | setup_falling | rise_constraint 1026.9 ps, fall_constraint 1223.8 ps |
| slow | GATE -> GATE | min_pulse_width | rise_constraint 2044.2 ps |

Leakage (mean over states): typ 521.9 pW, slow 3012.8 pW

## Radiation

Switch level (`keddun logic`): SNU tolerant yes, SNU recoverable yes, DNU tolerant yes, DNU recoverable yes

No stated DNU ceiling: `keddun inject hrldf_x1 --pairs all --corner all --record` has not been run on its extracted netlist.

