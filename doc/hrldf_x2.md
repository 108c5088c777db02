# hrldf_x2

SET filter + HRLD latch.

Function: `Q = D` while `GATE`, else holds

| size | area | transistors |
|---|---|---|
| 46.08 x 5.04 um | 232.24 um2 | 64 |

Layout: [`build/cells/hrldf_x2/hrldf_x2.png`](../build/cells/hrldf_x2/hrldf_x2.png) (`make` draws it; not committed)

## Pins

| pin | direction | capacitance (typ) |
|---|---|---|
| D | input | 2.30 fF |
| GATE | input | 2.69 fF |
| Q | output |  |
| VDD | power |  |
| VSS | ground |  |

## Timing at 50 ps input slew, 5 fF load

| corner | arc | type | values |
|---|---|---|---|
| typ | D -> Q | combinational | cell_rise 632.3 ps, cell_fall 617.8 ps, rise_transition 77.2 ps, fall_transition 87.9 ps |
| typ | GATE -> Q | rising_edge | cell_rise 791.2 ps, cell_fall 865.3 ps, rise_transition 77.5 ps, fall_transition 87.4 ps |
| typ | GATE -> D | hold_falling | rise_constraint -390.7 ps, fall_constraint -455.6 ps |
| typ | GATE -> D | setup_falling | rise_constraint 586.7 ps, fall_constraint 765.2 ps |
| typ | GATE -> GATE | min_pulse_width | rise_constraint 1133.8 ps |
| slow | D -> Q | combinational | cell_rise 1040.6 ps, cell_fall 934.8 ps, rise_transition 127.7 ps, fall_transition 135.0 ps |
| slow | GATE -> Q | rising_edge | cell_rise 1306.1 ps, cell_fall 1413.1 ps, rise_transition 128.8 ps, fall_transition 137.0 ps |
| slow | GATE -> D | hold_falling | rise_constraint -675.4 ps, fall_constraint -776.2 ps |
| slow | GATE -> D | setup_falling | rise_constraint 1003.4 ps, fall_constraint 1224.2 ps |
| slow | GATE -> GATE | min_pulse_width | rise_constraint 1946.3 ps |

Leakage (mean over states): typ 550.5 pW, slow 3280.8 pW

## Radiation

Switch level (`keddun logic`): SNU tolerant yes, SNU recoverable yes, DNU tolerant yes, DNU recoverable yes

No stated DNU ceiling: `keddun inject hrldf_x2 --pairs all --corner all --record` has not been run on its extracted netlist.

Single-node flip charges: the injection study (`make inject`, report/inject.md), not rerun by `make`.
