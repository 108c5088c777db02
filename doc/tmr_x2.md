# tmr_x2

three latches + MAJ3 voter.

Function: `Q = D` while `GATE`, else holds

| size | area | transistors |
|---|---|---|
| 18.72 x 5.04 um | 94.35 um2 | 50 |

Layout: [`build/cells/tmr_x2/tmr_x2.png`](../build/cells/tmr_x2/tmr_x2.png) (`make` draws it; not committed)

## Pins

| pin | direction | capacitance (typ) |
|---|---|---|
| D | input | 2.37 fF |
| GATE | input | 2.57 fF |
| Q | output |  |
| VDD | power |  |
| VSS | ground |  |

## Timing at 50 ps input slew, 5 fF load

| corner | arc | type | values |
|---|---|---|---|
| typ | D -> Q | combinational | cell_rise 245.3 ps, cell_fall 240.2 ps, rise_transition 26.2 ps, fall_transition 25.7 ps |
| typ | GATE -> Q | rising_edge | cell_rise 248.4 ps, cell_fall 264.8 ps, rise_transition 26.0 ps, fall_transition 25.7 ps |
| typ | GATE -> D | hold_falling | rise_constraint -117.0 ps, fall_constraint -55.8 ps |
| typ | GATE -> D | setup_falling | rise_constraint 175.0 ps, fall_constraint 113.8 ps |
| typ | GATE -> GATE | min_pulse_width | rise_constraint 269.6 ps |
| slow | D -> Q | combinational | cell_rise 387.5 ps, cell_fall 377.1 ps, rise_transition 41.1 ps, fall_transition 42.1 ps |
| slow | GATE -> Q | rising_edge | cell_rise 390.9 ps, cell_fall 420.3 ps, rise_transition 41.1 ps, fall_transition 42.1 ps |
| slow | GATE -> D | hold_falling | rise_constraint -203.2 ps, fall_constraint -106.5 ps |
| slow | GATE -> D | setup_falling | rise_constraint 261.2 ps, fall_constraint 170.5 ps |
| slow | GATE -> GATE | min_pulse_width | rise_constraint 405.3 ps |

Leakage (mean over states): typ 719.7 pW, slow 3957.9 pW

## Radiation

Switch level (`keddun logic`): SNU tolerant yes, SNU recoverable no, DNU tolerant no, DNU recoverable no

No stated DNU ceiling: `keddun inject tmr_x2 --pairs all --corner all --record` has not been run on its extracted netlist.

Single-node flip charges: the injection study (`make inject`, report/inject.md), not rerun by `make`.
