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

From data/dnu_ceiling.json (`keddun inject hrld_x1 --pairs all --corner typ,slow --record`, extracted netlist, strike tau 5/50 ps, charges per node at 0.25 fC resolution). Qcrit = smallest charge that drives a storage node across VDD/2. DNU ceiling = largest charge per node at which every pair of storage nodes, struck together, recovers for both stored values, every storage node and Q back at its value 10 ns after the strike (checked by sign-off at this charge); Q-only = the same judged on Q alone; permanent upset = largest charge per node at which every pair is back 100 ns after the strike; Q glitch-free = largest charge per node at which Q never crosses VDD/2. '>=' = nothing failed up to the search's top.

| corner | Qcrit fC (node) | DNU ceiling fC | weakest pair (case) | spacing um | Q-only fC | permanent upset fC | Q glitch-free fC | LET at ceiling MeV cm2/mg 1 um / 2 um | study |
|---|---|---|---|---|---|---|---|---|---|
| typ | 11.75 (I2) | 21.61 | I2+I6 (hold/1) | 3.38 | 27.57 | 48.93 | 14.50 | 2.10 / 1.05 | 1347 runs |
| slow | 9.02 (I2) | 17.64 | I2+I6 (hold/1) | 3.38 | 23.10 | >=64.00 | 11.29 | 1.71 / 0.86 | 1315 runs |
| fast | 15.84 (I2) | 53.11 | I4+I6 (hold/1) | 7.70 | 53.11 | 53.11 | 18.60 | 5.16 / 2.58 | 1350 runs |

Q struck through the weakest pair (and the Q-only weakest) with 48 fC per node, judged over 100 ns:

| corner | pair | case | Q |
|---|---|---|---|
| typ | I2+I6 | hold/1 | never wrong |
| typ | I2+I6 | hold/0 | never wrong |
| typ | I4+QI | hold/1 | 10.72 ns wrong, back for good 10.75 ns after the strike |
| typ | I4+QI | hold/0 | 9.51 ns wrong, back for good 9.54 ns after the strike |
| slow | I2+I6 | hold/1 | never wrong |
| slow | I2+I6 | hold/0 | never wrong |
| slow | I4+QI | hold/1 | 8.17 ns wrong, back for good 8.20 ns after the strike |
| slow | I4+QI | hold/0 | 32.51 ns wrong, back for good 32.54 ns after the strike |
| fast | I4+I6 | hold/1 | never wrong |
| fast | I4+I6 | hold/0 | never wrong |

Pairs that do not recover from every charge up to each stated charge per node:

| corner | 10 fC | 20 fC | 30 fC |
|---|---|---|---|
| typ | none | none | I2+I6, I4+QI |
| slow | none | I2+I6 | I2+I6, I4+QI |
| fast | none | none | none |

Charge ceiling per pair: [`build/cells/hrld_x1/dnu_ceiling.png`](../build/cells/hrld_x1/dnu_ceiling.png) (`make` draws it from data/dnu_ceiling.json; not committed). LET = Q / (10.3 fC/um per MeV cm2/mg x collection depth), silicon: 3.6 eV per pair, 2.32 g/cm3 (Dodd and Massengill, IEEE TNS 50(3) 583, 2003: 1 pC/um ~ 97 MeV cm2/mg); depth 1 um or 2 um assumed for 130 nm bulk; each node of a pair is taken to collect Q.

