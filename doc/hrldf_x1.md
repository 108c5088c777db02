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
| GATE | input | 2.69 fF |
| Q | output |  |
| VDD | power |  |
| VSS | ground |  |

## Timing at 50 ps input slew, 5 fF load

| corner | arc | type | values |
|---|---|---|---|
| typ | D -> Q | combinational | cell_rise 641.6 ps, cell_fall 627.6 ps, rise_transition 90.8 ps, fall_transition 102.3 ps |
| typ | GATE -> Q | rising_edge | cell_rise 800.2 ps, cell_fall 875.0 ps, rise_transition 90.7 ps, fall_transition 102.7 ps |
| typ | GATE -> D | hold_falling | rise_constraint -378.7 ps, fall_constraint -449.2 ps |
| typ | GATE -> D | setup_falling | rise_constraint 574.7 ps, fall_constraint 741.6 ps |
| typ | GATE -> GATE | min_pulse_width | rise_constraint 1014.6 ps |
| slow | D -> Q | combinational | cell_rise 1057.1 ps, cell_fall 977.0 ps, rise_transition 148.2 ps, fall_transition 160.4 ps |
| slow | GATE -> Q | rising_edge | cell_rise 1322.2 ps, cell_fall 1430.9 ps, rise_transition 148.9 ps, fall_transition 161.1 ps |
| slow | GATE -> D | hold_falling | rise_constraint -657.7 ps, fall_constraint -763.8 ps |
| slow | GATE -> D | setup_falling | rise_constraint 973.4 ps, fall_constraint 1193.8 ps |
| slow | GATE -> GATE | min_pulse_width | rise_constraint 1913.4 ps |

Leakage (mean over states): typ 505.0 pW, slow 3038.7 pW

## Radiation

Switch level (`keddun logic`): SNU tolerant yes, SNU recoverable yes, DNU tolerant yes, DNU recoverable yes

No stated DNU ceiling: `keddun inject hrldf_x1 --pairs all --corner all --record` has not been run on its extracted netlist.

Single-node flip charges: the injection study (`make inject`, report/inject.md), not rerun by `make`.
