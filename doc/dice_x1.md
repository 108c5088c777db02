# dice_x1

DICE latch.

Function: `Q = D` while `GATE`, else holds

| size | area | transistors |
|---|---|---|
| 27.36 x 5.04 um | 137.89 um2 | 28 |

Layout: [`build/cells/dice_x1/dice_x1.png`](../build/cells/dice_x1/dice_x1.png) (`make` draws it; not committed)

## Pins

| pin | direction | capacitance (typ) |
|---|---|---|
| D | input | 2.31 fF |
| GATE | input | 2.69 fF |
| Q | output |  |
| VDD | power |  |
| VSS | ground |  |

## Timing at 50 ps input slew, 5 fF load

| corner | arc | type | values |
|---|---|---|---|
| typ | D -> Q | combinational | cell_rise 398.3 ps, cell_fall 564.3 ps, rise_transition 91.6 ps, fall_transition 98.8 ps |
| typ | GATE -> Q | rising_edge | cell_rise 341.2 ps, cell_fall 504.1 ps, rise_transition 90.8 ps, fall_transition 99.9 ps |
| typ | GATE -> D | hold_falling | rise_constraint -277.5 ps, fall_constraint -473.9 ps |
| typ | GATE -> D | setup_falling | rise_constraint 371.1 ps, fall_constraint 561.9 ps |
| typ | GATE -> GATE | min_pulse_width | rise_constraint 518.1 ps |
| slow | D -> Q | combinational | cell_rise 743.6 ps, cell_fall 844.4 ps, rise_transition 168.3 ps, fall_transition 161.7 ps |
| slow | GATE -> Q | rising_edge | cell_rise 649.3 ps, cell_fall 744.3 ps, rise_transition 166.5 ps, fall_transition 162.8 ps |
| slow | GATE -> D | hold_falling | rise_constraint -568.1 ps, fall_constraint -710.6 ps |
| slow | GATE -> D | setup_falling | rise_constraint 692.1 ps, fall_constraint 828.6 ps |
| slow | GATE -> GATE | min_pulse_width | rise_constraint 761.8 ps |

Leakage (mean over states): typ 497.6 pW, slow 2862.1 pW

## Radiation

Switch level (`keddun logic`): SNU tolerant yes, SNU recoverable yes, DNU tolerant no, DNU recoverable no

No stated DNU ceiling: `keddun inject dice_x1 --pairs all --corner all --record` has not been run on its extracted netlist.

Single-node flip charges: the injection study (`make inject`, report/inject.md), not rerun by `make`.
