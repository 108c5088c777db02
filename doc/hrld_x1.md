# hrld_x1

HRLD DNU-recoverable latch (the HRLD paper, Fig. 2).

Function: `Q = D` while `GATE`, else holds

| size | area | transistors |
|---|---|---|
| 43.20 x 5.04 um | 217.73 um2 | 50 |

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
| typ | D -> Q | combinational | cell_rise 329.0 ps, cell_fall 335.4 ps, rise_transition 71.6 ps, fall_transition 79.2 ps |
| typ | GATE -> Q | rising_edge | cell_rise 330.6 ps, cell_fall 337.2 ps, rise_transition 69.7 ps, fall_transition 74.2 ps |
| typ | GATE -> D | hold_falling | rise_constraint -157.1 ps, fall_constraint -173.6 ps |
| typ | GATE -> D | setup_falling | rise_constraint 299.1 ps, fall_constraint 429.6 ps |
| typ | GATE -> GATE | min_pulse_width | rise_constraint 443.9 ps |
| slow | D -> Q | combinational | cell_rise 538.3 ps, cell_fall 548.4 ps, rise_transition 118.4 ps, fall_transition 129.5 ps |
| slow | GATE -> Q | rising_edge | cell_rise 540.3 ps, cell_fall 539.3 ps, rise_transition 115.4 ps, fall_transition 122.5 ps |
| slow | GATE -> D | hold_falling | rise_constraint -291.7 ps, fall_constraint -302.2 ps |
| slow | GATE -> D | setup_falling | rise_constraint 517.7 ps, fall_constraint 690.2 ps |
| slow | GATE -> GATE | min_pulse_width | rise_constraint 721.0 ps |

Leakage (mean over states): typ 691.8 pW, slow 3746.9 pW

## Radiation

Switch level (`keddun logic`): SNU tolerant yes, SNU recoverable yes, DNU tolerant yes, DNU recoverable yes

All-pair DNU ceiling (`keddun inject hrld_x1 --pairs all --corner all`, extracted netlist, strike tau 5/50 ps): the largest charge per node at which every pair of storage nodes, struck together, recovers for both stored values, every storage node back at its value 10 ns after the strike. Checked by sign-off at this charge.

| corner | ceiling fC | weakest pair (case) | spacing um | Q-only fC | Q glitch-free fC | LET MeV cm2/mg 1 um / 2 um | study |
|---|---|---|---|---|---|---|---|
| typ | 21.6 | I2+I6 (hold/1) | 3.38 | 27.6 (I4+QI) | 14.5 (I5+QI) | 2.10 / 1.05 | 1268 runs |
| slow | 17.6 | I2+I6 (hold/1) | 3.38 | 22.9 (I4+QI) | 11.3 (I5+QI) | 1.71 / 0.86 | 1261 runs |
| fast | >=50.0 | none failed up to 50 fC |  | >=50.0 (I1+I2) | 19.2 (I5+QI) | 4.85 / 2.43 | 806 runs |

Charge ceiling per pair: [`build/cells/hrld_x1/dnu_ceiling.png`](../build/cells/hrld_x1/dnu_ceiling.png) (`make` draws it from data/dnu_ceiling.json; not committed). LET = Q / (10.3 fC/um per MeV cm2/mg x collection depth), silicon: 3.6 eV per pair, 2.32 g/cm3 (Dodd and Massengill, IEEE TNS 50(3) 583, 2003: 1 pC/um ~ 97 MeV cm2/mg); depth 1 um or 2 um assumed for 130 nm bulk; each node of a pair is taken to collect Q.

Single-node flip charges: the injection study (`make inject`, report/inject.md), not rerun by `make`.
