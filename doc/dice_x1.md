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
| GATE | input | 2.70 fF |
| Q | output |  |
| VDD | power |  |
| VSS | ground |  |

## Timing at 50 ps input slew, 5 fF load

| corner | arc | type | values |
|---|---|---|---|
| typ | D -> Q | combinational | cell_rise 403.3 ps, cell_fall 570.1 ps, rise_transition 93.5 ps, fall_transition 102.7 ps |
| typ | GATE -> Q | rising_edge | cell_rise 343.4 ps, cell_fall 511.9 ps, rise_transition 93.1 ps, fall_transition 102.7 ps |
| typ | GATE -> D | hold_falling | rise_constraint -288.3 ps, fall_constraint -478.8 ps |
| typ | GATE -> D | setup_falling | rise_constraint 375.9 ps, fall_constraint 572.4 ps |
| typ | GATE -> GATE | min_pulse_width | rise_constraint 526.8 ps |
| slow | D -> Q | combinational | cell_rise 755.4 ps, cell_fall 853.1 ps, rise_transition 171.0 ps, fall_transition 166.7 ps |
| slow | GATE -> Q | rising_edge | cell_rise 658.0 ps, cell_fall 755.9 ps, rise_transition 170.6 ps, fall_transition 167.2 ps |
| slow | GATE -> D | hold_falling | rise_constraint -590.9 ps, fall_constraint -721.0 ps |
| slow | GATE -> D | setup_falling | rise_constraint 708.6 ps, fall_constraint 839.4 ps |
| slow | GATE -> GATE | min_pulse_width | rise_constraint 771.0 ps |

Leakage (mean over states): typ 497.6 pW, slow 2862.1 pW

## Radiation

Switch level (`keddun logic`): SNU tolerant yes, SNU recoverable yes, DNU tolerant no, DNU recoverable no

No stated DNU ceiling: `keddun inject dice_x1 --pairs all --corner all --record` has not been run on its extracted netlist.

