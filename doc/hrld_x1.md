# hrld_x1

HRLD DNU-recoverable latch (seed 000).

Function: `Q = D` while `GATE`, else holds

| size | area | transistors |
|---|---|---|
| 43.68 x 5.04 um | 220.15 um2 | 50 |

Layout: [`build/cells/hrld_x1/hrld_x1.png`](../build/cells/hrld_x1/hrld_x1.png) (`make` draws it; not committed)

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
| typ | D -> Q | combinational | cell_rise 328.4 ps, cell_fall 335.5 ps, rise_transition 73.0 ps, fall_transition 78.2 ps |
| typ | GATE -> Q | rising_edge | cell_rise 361.5 ps, cell_fall 292.2 ps, rise_transition 70.3 ps, fall_transition 71.4 ps |
| typ | GATE -> D | hold_falling | rise_constraint -96.3 ps, fall_constraint -202.8 ps |
| typ | GATE -> D | setup_falling | rise_constraint 321.9 ps, fall_constraint 410.4 ps |
| typ | GATE -> GATE | min_pulse_width | rise_constraint 387.6 ps |
| slow | D -> Q | combinational | cell_rise 538.2 ps, cell_fall 552.0 ps, rise_transition 122.0 ps, fall_transition 128.3 ps |
| slow | GATE -> Q | rising_edge | cell_rise 590.5 ps, cell_fall 467.6 ps, rise_transition 116.3 ps, fall_transition 117.9 ps |
| slow | GATE -> D | hold_falling | rise_constraint -188.6 ps, fall_constraint -343.4 ps |
| slow | GATE -> D | setup_falling | rise_constraint 564.9 ps, fall_constraint 653.0 ps |
| slow | GATE -> GATE | min_pulse_width | rise_constraint 681.7 ps |

Leakage (mean over states): typ 699.1 pW, slow 3750.7 pW

## Radiation

Switch level (`keddun logic`): SNU tolerant yes, SNU recoverable yes, DNU tolerant yes, DNU recoverable yes

All-pair DNU ceiling (`keddun inject hrld_x1 --pairs all --corner all`, extracted netlist, strike tau 5/50 ps): the largest charge per node at which every pair of storage nodes, struck together, recovers for both stored values, every storage node back at its value 10 ns after the strike. Checked by sign-off at this charge.

| corner | ceiling fC | weakest pair (case) | spacing um | Q-only fC | Q glitch-free fC | LET MeV cm2/mg 1 um / 2 um | study |
|---|---|---|---|---|---|---|---|
| typ | 24.2 | I2+I6 (hold/1) | 5.78 | 29.4 (I4+QI) | 14.8 (I7+QI) | 2.35 / 1.18 | 817 runs, 26 min |
| slow | 19.0 | I2+I6 (hold/0) | 5.78 | 24.0 (I4+QI) | 11.7 (I5+QI) | 1.84 / 0.92 | 824 runs, 27 min |
| fast | >=50.0 | none failed up to 50 fC |  | >=50.0 (I1+I2) | 19.2 (I5+QI) | 4.85 / 2.43 | 806 runs, 26 min |

Charge ceiling per pair: [`build/cells/hrld_x1/dnu_ceiling.png`](../build/cells/hrld_x1/dnu_ceiling.png) (`make` draws it from data/dnu_ceiling.json; not committed). LET = Q / (10.3 fC/um per MeV cm2/mg x collection depth), silicon: 3.6 eV per pair, 2.32 g/cm3 (Dodd and Massengill, IEEE TNS 50(3) 583, 2003: 1 pC/um ~ 97 MeV cm2/mg); depth 1 um or 2 um assumed for 130 nm bulk; each node of a pair is taken to collect Q.

