# dice_x2

DICE latch.

Function: `Q = D` while `GATE`, else holds

| size | area | transistors |
|---|---|---|
| 27.84 x 5.04 um | 140.31 um2 | 30 |

Layout: [`build/cells/dice_x2/dice_x2.png`](../build/cells/dice_x2/dice_x2.png) (`make` draws it; not committed)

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
| typ | D -> Q | combinational | cell_rise 391.6 ps, cell_fall 564.5 ps, rise_transition 85.1 ps, fall_transition 95.3 ps |
| typ | GATE -> Q | rising_edge | cell_rise 334.2 ps, cell_fall 505.6 ps, rise_transition 84.0 ps, fall_transition 96.1 ps |
| typ | GATE -> D | hold_falling | rise_constraint -283.5 ps, fall_constraint -485.9 ps |
| typ | GATE -> D | setup_falling | rise_constraint 383.5 ps, fall_constraint 585.9 ps |
| typ | GATE -> GATE | min_pulse_width | rise_constraint 541.4 ps |
| slow | D -> Q | combinational | cell_rise 731.6 ps, cell_fall 835.8 ps, rise_transition 161.9 ps, fall_transition 153.1 ps |
| slow | GATE -> Q | rising_edge | cell_rise 636.3 ps, cell_fall 737.0 ps, rise_transition 160.4 ps, fall_transition 154.3 ps |
| slow | GATE -> D | hold_falling | rise_constraint -574.1 ps, fall_constraint -716.6 ps |
| slow | GATE -> D | setup_falling | rise_constraint 721.7 ps, fall_constraint 858.6 ps |
| slow | GATE -> GATE | min_pulse_width | rise_constraint 791.8 ps |

Leakage (mean over states): typ 542.0 pW, slow 3102.5 pW

## Radiation

Switch level (`keddun logic`): SNU tolerant yes, SNU recoverable yes, DNU tolerant no, DNU recoverable no

No stated DNU ceiling: `keddun inject dice_x2 --pairs all --corner all --record` has not been run on its extracted netlist.

Single-node flip charges: the injection study (`make inject`, report/inject.md), not rerun by `make`.
