# hrld_x2

HRLD DNU-recoverable latch (the HRLD paper, Fig. 2).

Function: `Q = D` while `GATE`, else holds

| size | area | transistors |
|---|---|---|
| 43.68 x 5.04 um | 220.15 um2 | 52 |

Layout: [`build/cells/hrld_x2/hrld_x2.png`](../build/cells/hrld_x2/hrld_x2.png) (`make` draws it; not committed)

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
| typ | D -> Q | combinational | cell_rise 320.7 ps, cell_fall 323.7 ps, rise_transition 59.2 ps, fall_transition 65.6 ps |
| typ | GATE -> Q | rising_edge | cell_rise 321.1 ps, cell_fall 332.6 ps, rise_transition 57.5 ps, fall_transition 61.2 ps |
| typ | GATE -> D | hold_falling | rise_constraint -163.1 ps, fall_constraint -179.6 ps |
| typ | GATE -> D | setup_falling | rise_constraint 311.1 ps, fall_constraint 441.6 ps |
| typ | GATE -> GATE | min_pulse_width | rise_constraint 460.8 ps |
| slow | D -> Q | combinational | cell_rise 523.6 ps, cell_fall 530.8 ps, rise_transition 98.7 ps, fall_transition 106.6 ps |
| slow | GATE -> Q | rising_edge | cell_rise 524.2 ps, cell_fall 529.4 ps, rise_transition 95.5 ps, fall_transition 99.7 ps |
| slow | GATE -> D | hold_falling | rise_constraint -297.7 ps, fall_constraint -308.2 ps |
| slow | GATE -> D | setup_falling | rise_constraint 541.7 ps, fall_constraint 714.2 ps |
| slow | GATE -> GATE | min_pulse_width | rise_constraint 749.5 ps |

Leakage (mean over states): typ 738.1 pW, slow 3988.9 pW

## Radiation

Switch level (`keddun logic`): SNU tolerant yes, SNU recoverable yes, DNU tolerant yes, DNU recoverable yes

No stated DNU ceiling: `keddun inject hrld_x2 --pairs all --corner all --record` has not been run on its extracted netlist.

Single-node flip charges: the injection study (`make inject`, report/inject.md), not rerun by `make`.
