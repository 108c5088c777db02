# rfc_x1

RFC SNU-recoverable latch.

Function: `Q = D` while `GATE`, else holds

| size | area | transistors |
|---|---|---|
| 23.52 x 5.04 um | 118.54 um2 | 42 |

Layout: [`build/cells/rfc_x1/rfc_x1.png`](../build/cells/rfc_x1/rfc_x1.png) (`make` draws it; not committed)

## Pins

| pin | direction | capacitance (typ) |
|---|---|---|
| D | input | 2.48 fF |
| GATE | input | 3.25 fF |
| Q | output |  |
| VDD | power |  |
| VSS | ground |  |

## Timing at 50 ps input slew, 5 fF load

| corner | arc | type | values |
|---|---|---|---|
| typ | D -> Q | combinational | cell_rise 237.3 ps, cell_fall 243.7 ps, rise_transition 50.4 ps, fall_transition 53.2 ps |
| typ | GATE -> Q | rising_edge | cell_rise 210.6 ps, cell_fall 202.1 ps, rise_transition 49.6 ps, fall_transition 52.3 ps |
| typ | GATE -> D | hold_falling | rise_constraint -96.7 ps, fall_constraint -143.6 ps |
| typ | GATE -> D | setup_falling | rise_constraint 184.7 ps, fall_constraint 231.9 ps |
| typ | GATE -> GATE | min_pulse_width | rise_constraint 223.5 ps |
| slow | D -> Q | combinational | cell_rise 381.1 ps, cell_fall 387.7 ps, rise_transition 79.9 ps, fall_transition 85.5 ps |
| slow | GATE -> Q | rising_edge | cell_rise 337.1 ps, cell_fall 318.9 ps, rise_transition 78.9 ps, fall_transition 84.2 ps |
| slow | GATE -> D | hold_falling | rise_constraint -177.4 ps, fall_constraint -242.2 ps |
| slow | GATE -> D | setup_falling | rise_constraint 295.0 ps, fall_constraint 360.6 ps |
| slow | GATE -> GATE | min_pulse_width | rise_constraint 342.0 ps |

Leakage (mean over states): typ 641.7 pW, slow 3208.5 pW

## Radiation

Switch level (`keddun logic`): SNU tolerant yes, SNU recoverable yes, DNU tolerant no, DNU recoverable no

No stated DNU ceiling: `keddun inject rfc_x1 --pairs all --corner all --record` has not been run on its extracted netlist.

Single-node flip charges: the injection study (`make inject`, report/inject.md), not rerun by `make`.
