# tmr_x2

three latches + MAJ3 voter.

Function: `Q = D` while `GATE`, else holds

| size | area | transistors |
|---|---|---|
| 18.24 x 5.04 um | 91.93 um2 | 50 |

Layout: [`build/cells/tmr_x2/tmr_x2.png`](../build/cells/tmr_x2/tmr_x2.png) (`make` draws it; not committed)

## Pins

| pin | direction | capacitance (typ) |
|---|---|---|
| D | input | 2.32 fF |
| GATE | input | 2.66 fF |
| Q | output |  |
| VDD | power |  |
| VSS | ground |  |

## Timing at 50 ps input slew, 5 fF load

| corner | arc | type | values |
|---|---|---|---|
| typ | D -> Q | combinational | cell_rise 253.8 ps, cell_fall 251.2 ps, rise_transition 27.0 ps, fall_transition 26.8 ps |
| typ | GATE -> Q | rising_edge | cell_rise 250.9 ps, cell_fall 282.1 ps, rise_transition 27.1 ps, fall_transition 26.7 ps |
| typ | GATE -> D | hold_falling | rise_constraint -115.8 ps, fall_constraint -55.0 ps |
| typ | GATE -> D | setup_falling | rise_constraint 180.2 ps, fall_constraint 112.7 ps |
| typ | GATE -> GATE | min_pulse_width | rise_constraint 337.0 ps |
| slow | D -> Q | combinational | cell_rise 402.2 ps, cell_fall 395.1 ps, rise_transition 42.7 ps, fall_transition 43.6 ps |
| slow | GATE -> Q | rising_edge | cell_rise 396.3 ps, cell_fall 449.5 ps, rise_transition 42.5 ps, fall_transition 43.6 ps |
| slow | GATE -> D | hold_falling | rise_constraint -196.4 ps, fall_constraint -105.3 ps |
| slow | GATE -> D | setup_falling | rise_constraint 278.4 ps, fall_constraint 163.3 ps |
| slow | GATE -> GATE | min_pulse_width | rise_constraint 547.1 ps |

Leakage (mean over states): typ 717.7 pW, slow 3957.5 pW

## Radiation

Switch level (`keddun logic`): SNU tolerant yes, SNU recoverable no, DNU tolerant no, DNU recoverable no

No stated DNU ceiling: `keddun inject tmr_x2 --pairs all --corner all --record` has not been run on its extracted netlist.

