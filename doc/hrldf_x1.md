# hrldf_x1

SET filter + HRLD latch.

Function: `Q = D` while `GATE`, else holds

| size | area | transistors |
|---|---|---|
| 45.60 x 5.04 um | 229.82 um2 | 62 |

Layout: [`build/cells/hrldf_x1/hrldf_x1.png`](../build/cells/hrldf_x1/hrldf_x1.png) (`make` draws it; not committed)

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
| typ | D -> Q | combinational | cell_rise 641.6 ps, cell_fall 627.6 ps, rise_transition 90.8 ps, fall_transition 102.3 ps |
| typ | GATE -> Q | rising_edge | cell_rise 800.2 ps, cell_fall 875.0 ps, rise_transition 90.7 ps, fall_transition 102.7 ps |
| typ | GATE -> D | hold_falling | rise_constraint -378.7 ps, fall_constraint -449.2 ps |
| typ | GATE -> D | setup_falling | rise_constraint 574.7 ps, fall_constraint 741.6 ps |
| typ | GATE -> GATE | min_pulse_width | rise_constraint 1014.6 ps |
| slow | D -> Q | combinational | cell_rise 1057.1 ps, cell_fall 977.0 ps, rise_transition 148.2 ps, fall_transition 160.4 ps |
| slow | GATE -> Q | rising_edge | cell_rise 1322.2 ps, cell_fall 1430.9 ps, rise_transition 148.9 ps, fall_transition 161.1 ps |
| slow | GATE -> D | hold_falling | rise_constraint -657.7 ps, fall_constraint -763.8 ps |
| slow | GATE -> D | setup_falling | rise_constraint 973.4 ps, fall_constraint 1193.8 ps |
| slow | GATE -> GATE | min_pulse_width | rise_constraint 1913.4 ps |

Leakage (mean over states): typ 505.0 pW, slow 3038.7 pW

## Radiation

Switch level (`keddun logic`): SNU tolerant yes, SNU recoverable yes, DNU tolerant yes, DNU recoverable yes

From data/dnu_ceiling.json (`keddun inject hrldf_x1 --pairs all --corner typ,slow --record`, extracted netlist, strike tau 5/50 ps, charges per node at 0.25 fC resolution). Qcrit = smallest charge that drives a storage node across VDD/2. DNU ceiling = largest charge per node at which every pair of storage nodes, struck together, recovers for both stored values, every storage node and Q back at its value 10 ns after the strike (checked by sign-off at this charge); Q-only = the same judged on Q alone; permanent upset = largest charge per node at which every pair is back 100 ns after the strike; Q glitch-free = largest charge per node at which Q never crosses VDD/2. '>=' = nothing failed up to the search's top.

| corner | Qcrit fC (node) | DNU ceiling fC | weakest pair (case) | spacing um | Q-only fC | permanent upset fC | Q glitch-free fC | LET at ceiling MeV cm2/mg 1 um / 2 um | study |
|---|---|---|---|---|---|---|---|---|---|
| typ | 10.68 (I4) | 29.80 | I4+QI (hold/1) | 12.09 | 29.80 | 36.55 | 14.30 | 2.89 / 1.45 | 1401 runs |
| slow | 8.07 (I4) | 18.36 | I2+I6 (hold/0) | 5.78 | 21.61 | 35.16 | 11.29 | 1.78 / 0.89 | 1315 runs |

Q struck through the weakest pair (and the Q-only weakest) with 48 fC per node, judged over 100 ns:

| corner | pair | case | Q |
|---|---|---|---|
| typ | I4+QI | hold/1 | 29.86 ns wrong, back for good 29.89 ns after the strike |
| typ | I4+QI | hold/0 | still wrong 100 ns after the strike |
| slow | I2+I6 | hold/1 | never wrong |
| slow | I2+I6 | hold/0 | never wrong |
| slow | I4+QI | hold/1 | 19.76 ns wrong, back for good 19.79 ns after the strike |
| slow | I4+QI | hold/0 | 39.91 ns wrong, back for good 39.94 ns after the strike |

Pairs that do not recover from every charge up to each stated charge per node:

| corner | 10 fC | 20 fC | 30 fC |
|---|---|---|---|
| typ | none | none | none |
| slow | none | I2+I6 | I2+I6, I4+QI |

Charge ceiling per pair: [`build/cells/hrldf_x1/dnu_ceiling.png`](../build/cells/hrldf_x1/dnu_ceiling.png) (`make` draws it from data/dnu_ceiling.json; not committed). LET = Q / (10.3 fC/um per MeV cm2/mg x collection depth), silicon: 3.6 eV per pair, 2.32 g/cm3 (Dodd and Massengill, IEEE TNS 50(3) 583, 2003: 1 pC/um ~ 97 MeV cm2/mg); depth 1 um or 2 um assumed for 130 nm bulk; each node of a pair is taken to collect Q.

