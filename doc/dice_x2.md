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
| GATE | input | 2.70 fF |
| Q | output |  |
| VDD | power |  |
| VSS | ground |  |

## Timing at 50 ps input slew, 5 fF load

| corner | arc | type | values |
|---|---|---|---|
| typ | D -> Q | combinational | cell_rise 395.4 ps, cell_fall 569.3 ps, rise_transition 86.7 ps, fall_transition 98.5 ps |
| typ | GATE -> Q | rising_edge | cell_rise 335.6 ps, cell_fall 511.3 ps, rise_transition 86.5 ps, fall_transition 98.9 ps |
| typ | GATE -> D | hold_falling | rise_constraint -293.9 ps, fall_constraint -484.8 ps |
| typ | GATE -> D | setup_falling | rise_constraint 388.3 ps, fall_constraint 590.8 ps |
| typ | GATE -> GATE | min_pulse_width | rise_constraint 550.1 ps |
| slow | D -> Q | combinational | cell_rise 740.6 ps, cell_fall 842.1 ps, rise_transition 165.2 ps, fall_transition 158.3 ps |
| slow | GATE -> Q | rising_edge | cell_rise 642.9 ps, cell_fall 745.9 ps, rise_transition 164.1 ps, fall_transition 158.8 ps |
| slow | GATE -> D | hold_falling | rise_constraint -596.6 ps, fall_constraint -721.4 ps |
| slow | GATE -> D | setup_falling | rise_constraint 732.9 ps, fall_constraint 869.4 ps |
| slow | GATE -> GATE | min_pulse_width | rise_constraint 806.4 ps |

Leakage (mean over states): typ 542.0 pW, slow 3102.5 pW

## Radiation

Switch level (`keddun logic`): SNU tolerant yes, SNU recoverable yes, DNU tolerant no, DNU recoverable no

No stated DNU ceiling: `keddun inject dice_x2 --pairs all --corner all --record` has not been run on its extracted netlist.

