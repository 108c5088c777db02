# rfc_x2

RFC SNU-recoverable latch.

Function: `Q = D` while `GATE`, else holds

| size | area | transistors |
|---|---|---|
| 24.96 x 5.04 um | 125.80 um2 | 44 |

Layout: [`build/cells/rfc_x2/rfc_x2.png`](../build/cells/rfc_x2/rfc_x2.png) (`make` draws it; not committed)

## Pins

| pin | direction | capacitance (typ) |
|---|---|---|
| D | input | 2.36 fF |
| GATE | input | 3.07 fF |
| Q | output |  |
| VDD | power |  |
| VSS | ground |  |

## Timing at 50 ps input slew, 5 fF load

| corner | arc | type | values |
|---|---|---|---|
| typ | D -> Q | combinational | cell_rise 234.1 ps, cell_fall 242.1 ps, rise_transition 45.2 ps, fall_transition 48.9 ps |
| typ | GATE -> Q | rising_edge | cell_rise 210.8 ps, cell_fall 207.6 ps, rise_transition 44.5 ps, fall_transition 48.3 ps |
| typ | GATE -> D | hold_falling | rise_constraint -90.7 ps, fall_constraint -149.6 ps |
| typ | GATE -> D | setup_falling | rise_constraint 202.7 ps, fall_constraint 255.6 ps |
| typ | GATE -> GATE | min_pulse_width | rise_constraint 240.3 ps |
| slow | D -> Q | combinational | cell_rise 375.9 ps, cell_fall 381.5 ps, rise_transition 72.7 ps, fall_transition 78.0 ps |
| slow | GATE -> Q | rising_edge | cell_rise 338.3 ps, cell_fall 326.4 ps, rise_transition 71.7 ps, fall_transition 77.3 ps |
| slow | GATE -> D | hold_falling | rise_constraint -171.4 ps, fall_constraint -254.6 ps |
| slow | GATE -> D | setup_falling | rise_constraint 319.7 ps, fall_constraint 390.6 ps |
| slow | GATE -> GATE | min_pulse_width | rise_constraint 375.3 ps |

Leakage (mean over states): typ 685.4 pW, slow 3441.0 pW

## Radiation

Switch level (`keddun logic`): SNU tolerant yes, SNU recoverable yes, DNU tolerant no, DNU recoverable no

No stated DNU ceiling: `keddun inject rfc_x2 --pairs all --corner all --record` has not been run on its extracted netlist.

Single-node flip charges: the injection study (`make inject`, report/inject.md), not rerun by `make`.
