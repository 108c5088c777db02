# hrld_x2

HRLD DNU-recoverable latch (seed 000).

Function: `Q = D` while `GATE`, else holds

| size | area | transistors |
|---|---|---|
| 44.16 x 5.04 um | 222.57 um2 | 52 |

Layout: [`build/cells/hrld_x2/hrld_x2.png`](../build/cells/hrld_x2/hrld_x2.png) (`make` draws it; not committed)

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
| typ | D -> Q | combinational | cell_rise 322.0 ps, cell_fall 324.0 ps, rise_transition 59.9 ps, fall_transition 65.5 ps |
| typ | GATE -> Q | rising_edge | cell_rise 318.7 ps, cell_fall 340.9 ps, rise_transition 57.8 ps, fall_transition 61.7 ps |
| typ | GATE -> D | hold_falling | rise_constraint -167.9 ps, fall_constraint -179.1 ps |
| typ | GATE -> D | setup_falling | rise_constraint 328.3 ps, fall_constraint 422.8 ps |
| typ | GATE -> GATE | min_pulse_width | rise_constraint 446.6 ps |
| slow | D -> Q | combinational | cell_rise 526.4 ps, cell_fall 535.8 ps, rise_transition 100.4 ps, fall_transition 106.7 ps |
| slow | GATE -> Q | rising_edge | cell_rise 521.0 ps, cell_fall 542.7 ps, rise_transition 96.9 ps, fall_transition 101.2 ps |
| slow | GATE -> D | hold_falling | rise_constraint -302.9 ps, fall_constraint -313.4 ps |
| slow | GATE -> D | setup_falling | rise_constraint 582.9 ps, fall_constraint 677.4 ps |
| slow | GATE -> GATE | min_pulse_width | rise_constraint 731.8 ps |

Leakage (mean over states): typ 743.5 pW, slow 3991.2 pW

## Radiation

Switch level (`keddun logic`): SNU tolerant yes, SNU recoverable yes, DNU tolerant yes, DNU recoverable yes

No stated DNU ceiling: `keddun inject hrld_x2 --pairs all --corner all --record` has not been run on its extracted netlist.

