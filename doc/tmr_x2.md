# tmr_x2

three latches + MAJ3 voter.

Function: `Q = D` while `GATE`, else holds

| size | area | transistors |
|---|---|---|
| 18.72 x 5.04 um | 94.35 um2 | 50 |

Layout: [`build/cells/tmr_x2/tmr_x2.png`](../build/cells/tmr_x2/tmr_x2.png) (`make` draws it; not committed)

## Pins

| pin | direction | capacitance (typ) |
|---|---|---|
| D | input | 2.37 fF |
| GATE | input | 2.57 fF |
| Q | output |  |
| VDD | power |  |
| VSS | ground |  |

## Timing at 50 ps input slew, 5 fF load

| corner | arc | type | values |
|---|---|---|---|
| typ | D -> Q | combinational | cell_rise 245.3 ps, cell_fall 240.2 ps, rise_transition 26.2 ps, fall_transition 25.7 ps |
| typ | GATE -> Q | rising_edge | cell_rise 248.4 ps, cell_fall 264.8 ps, rise_transition 26.0 ps, fall_transition 25.7 ps |
| typ | GATE -> D | hold_falling | rise_constraint -117.0 ps, fall_constraint -55.8 ps |
| typ | GATE -> D | setup_falling | rise_constraint 175.0 ps, fall_constraint 113.8 ps |
| typ | GATE -> GATE | min_pulse_width | rise_constraint 269.6 ps |
| slow | D -> Q | combinational | cell_rise 387.5 ps, cell_fall 377.1 ps, rise_transition 41.1 ps, fall_transition 42.1 ps |
| slow | GATE -> Q | rising_edge | cell_rise 390.9 ps, cell_fall 420.3 ps, rise_transition 41.1 ps, fall_transition 42.1 ps |
| slow | GATE -> D | hold_falling | rise_constraint -203.2 ps, fall_constraint -106.5 ps |
| slow | GATE -> D | setup_falling | rise_constraint 261.2 ps, fall_constraint 170.5 ps |
| slow | GATE -> GATE | min_pulse_width | rise_constraint 405.3 ps |

Leakage (mean over states): typ 719.7 pW, slow 3957.9 pW

## Radiation

Switch level (`keddun logic`): SNU tolerant yes, SNU recoverable no, DNU tolerant no, DNU recoverable no

From data/dnu_ceiling.json (`keddun inject tmr_x2 --pairs all --corner typ,slow --record`, extracted netlist, strike tau 5/50 ps, charges per node at 0.25 fC resolution). Qcrit = smallest charge that drives a storage node across VDD/2. DNU ceiling = largest charge per node at which every pair of storage nodes, struck together, recovers for both stored values, every storage node and Q back at its value 10 ns after the strike (checked by sign-off at this charge); Q-only = the same judged on Q alone; permanent upset = largest charge per node at which every pair is back 100 ns after the strike; Q glitch-free = largest charge per node at which Q never crosses VDD/2. '>=' = nothing failed up to the search's top.

| corner | Qcrit fC (node) | DNU ceiling fC | weakest pair (case) | spacing um | Q-only fC | permanent upset fC | Q glitch-free fC | LET at ceiling MeV cm2/mg 1 um / 2 um | study |
|---|---|---|---|---|---|---|---|---|---|
| typ | 9.49 (B1) | 6.64 | B2+S2 (hold/1) | 1.66 | 12.78 | 6.64 | 12.78 | 0.64 / 0.32 | 1167 runs |
| slow | 6.33 (B1) | 5.00 | B2+S2 (hold/1) | 1.66 | 9.28 | 5.00 | 9.28 | 0.49 / 0.24 | 1087 runs |

Q struck through the weakest pair (and the Q-only weakest) with 48 fC per node, judged over 100 ns:

| corner | pair | case | Q |
|---|---|---|---|
| typ | B2+S2 | hold/1 | never wrong |
| typ | B2+S2 | hold/0 | never wrong |
| typ | B1+B2 | hold/1 | still wrong 100 ns after the strike |
| typ | B1+B2 | hold/0 | still wrong 100 ns after the strike |
| slow | B2+S2 | hold/1 | never wrong |
| slow | B2+S2 | hold/0 | never wrong |
| slow | B1+B2 | hold/1 | still wrong 100 ns after the strike |
| slow | B1+B2 | hold/0 | still wrong 100 ns after the strike |

Pairs that do not recover from every charge up to each stated charge per node:

| corner | 10 fC | 20 fC | 30 fC |
|---|---|---|---|
| typ | B1+S1, B2+S2, B3+S3 | B1+B2, B1+B3, B1+QB, B1+S1, B1+S2, B1+S3, B2+B3, B2+QB, B2+S1, B2+S2, B2+S3, B3+QB, B3+S1, B3+S2, B3+S3, QB+S1, QB+S2, QB+S3, S1+S2, S1+S3, S2+S3 | B1+B2, B1+B3, B1+QB, B1+S1, B1+S2, B1+S3, B2+B3, B2+QB, B2+S1, B2+S2, B2+S3, B3+QB, B3+S1, B3+S2, B3+S3, QB+S1, QB+S2, QB+S3, S1+S2, S1+S3, S2+S3 |
| slow | B1+B2, B1+B3, B1+QB, B1+S1, B1+S2, B1+S3, B2+B3, B2+QB, B2+S1, B2+S2, B2+S3, B3+S1, B3+S2, B3+S3 | B1+B2, B1+B3, B1+QB, B1+S1, B1+S2, B1+S3, B2+B3, B2+QB, B2+S1, B2+S2, B2+S3, B3+QB, B3+S1, B3+S2, B3+S3, QB+S1, QB+S2, QB+S3, S1+S2, S1+S3, S2+S3 | B1+B2, B1+B3, B1+QB, B1+S1, B1+S2, B1+S3, B2+B3, B2+QB, B2+S1, B2+S2, B2+S3, B3+QB, B3+S1, B3+S2, B3+S3, QB+S1, QB+S2, QB+S3, S1+S2, S1+S3, S2+S3 |

Charge ceiling per pair: [`build/cells/tmr_x2/dnu_ceiling.png`](../build/cells/tmr_x2/dnu_ceiling.png) (`make` draws it from data/dnu_ceiling.json; not committed). LET = Q / (10.3 fC/um per MeV cm2/mg x collection depth), silicon: 3.6 eV per pair, 2.32 g/cm3 (Dodd and Massengill, IEEE TNS 50(3) 583, 2003: 1 pC/um ~ 97 MeV cm2/mg); depth 1 um or 2 um assumed for 130 nm bulk; each node of a pair is taken to collect Q.

