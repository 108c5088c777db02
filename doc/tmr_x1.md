# tmr_x1

three latches + MAJ3 voter.

Function: `Q = D` while `GATE`, else holds

| size | area | transistors |
|---|---|---|
| 18.24 x 5.04 um | 91.93 um2 | 48 |

Layout: [`build/cells/tmr_x1/tmr_x1.png`](../build/cells/tmr_x1/tmr_x1.png) (`make` draws it; not committed)

## Pins

| pin | direction | capacitance (typ) |
|---|---|---|
| D | input | 2.34 fF |
| GATE | input | 2.70 fF |
| Q | output |  |
| VDD | power |  |
| VSS | ground |  |

## Timing at 50 ps input slew, 5 fF load

| corner | arc | type | values |
|---|---|---|---|
| typ | D -> Q | combinational | cell_rise 242.8 ps, cell_fall 240.0 ps, rise_transition 36.9 ps, fall_transition 36.1 ps |
| typ | GATE -> Q | rising_edge | cell_rise 238.8 ps, cell_fall 273.3 ps, rise_transition 36.8 ps, fall_transition 36.2 ps |
| typ | GATE -> D | hold_falling | rise_constraint -117.0 ps, fall_constraint -49.8 ps |
| typ | GATE -> D | setup_falling | rise_constraint 175.0 ps, fall_constraint 107.8 ps |
| typ | GATE -> GATE | min_pulse_width | rise_constraint 298.4 ps |
| slow | D -> Q | combinational | cell_rise 383.7 ps, cell_fall 378.3 ps, rise_transition 57.9 ps, fall_transition 60.2 ps |
| slow | GATE -> Q | rising_edge | cell_rise 375.2 ps, cell_fall 435.7 ps, rise_transition 57.6 ps, fall_transition 60.1 ps |
| slow | GATE -> D | hold_falling | rise_constraint -197.6 ps, fall_constraint -100.5 ps |
| slow | GATE -> D | setup_falling | rise_constraint 261.6 ps, fall_constraint 158.5 ps |
| slow | GATE -> GATE | min_pulse_width | rise_constraint 446.2 ps |

Leakage (mean over states): typ 674.1 pW, slow 3717.1 pW

## Radiation

Switch level (`keddun logic`): SNU tolerant yes, SNU recoverable no, DNU tolerant no, DNU recoverable no

No stated DNU ceiling: `keddun inject tmr_x1 --pairs all --corner all --record` has not been run on its extracted netlist.

Single-node flip charges: the injection study (`make inject`, report/inject.md), not rerun by `make`.
