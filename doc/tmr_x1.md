# tmr_x1

three latches + MAJ3 voter.

Function: `Q = D` while `GATE`, else holds

| size | area | transistors |
|---|---|---|
| 18.24 x 5.04 um | 91.93 um2 | 48 |

Layout: [`build/cells/tmr_x1/tmr_x1.png`](../build/cells/tmr_x1/tmr_x1.png) (`make` draws it; not committed)

## Pins

| pin | direction | capacitance (typ) |
|---|---|---|
| D | input | 2.34 fF |
| GATE | input | 2.70 fF |
| Q | output |  |
| VDD | power |  |
| VSS | ground |  |

## Timing at 50 ps input slew, 5 fF load

| corner | arc | type | values |
|---|---|---|---|
| typ | D -> Q | combinational | cell_rise 242.8 ps, cell_fall 240.0 ps, rise_transition 36.9 ps, fall_transition 36.1 ps |
| typ | GATE -> Q | rising_edge | cell_rise 238.8 ps, cell_fall 273.3 ps, rise_transition 36.8 ps, fall_transition 36.2 ps |
| typ | GATE -> D | hold_falling | rise_constraint -117.0 ps, fall_constraint -49.8 ps |
| typ | GATE -> D | setup_falling | rise_constraint 175.0 ps, fall_constraint 107.8 ps |
| typ | GATE -> GATE | min_pulse_width | rise_constraint 298.4 ps |
| slow | D -> Q | combinational | cell_rise 383.7 ps, cell_fall 378.3 ps, rise_transition 57.9 ps, fall_transition 60.2 ps |
| slow | GATE -> Q | rising_edge | cell_rise 375.2 ps, cell_fall 435.7 ps, rise_transition 57.6 ps, fall_transition 60.1 ps |
| slow | GATE -> D | hold_falling | rise_constraint -197.6 ps, fall_constraint -100.5 ps |
| slow | GATE -> D | setup_falling | rise_constraint 261.6 ps, fall_constraint 158.5 ps |
| slow | GATE -> GATE | min_pulse_width | rise_constraint 446.2 ps |

Leakage (mean over states): typ 674.1 pW, slow 3717.1 pW

## Radiation

Switch level (`keddun logic`): SNU tolerant yes, SNU recoverable no, DNU tolerant no, DNU recoverable no

From data/dnu_ceiling.json (`keddun inject tmr_x1 --pairs all --corner typ,slow --record`, extracted netlist, strike tau 5/50 ps, charges per node at 0.25 fC resolution). Qcrit = smallest charge that drives a storage node across VDD/2. DNU ceiling = largest charge per node at which every pair of storage nodes, struck together, recovers for both stored values, every storage node and Q back at its value 10 ns after the strike (checked by sign-off at this charge); Q-only = the same judged on Q alone; permanent upset = largest charge per node at which every pair is back 100 ns after the strike; Q glitch-free = largest charge per node at which Q never crosses VDD/2. '>=' = nothing failed up to the search's top.

| corner | Qcrit fC (node) | DNU ceiling fC | weakest pair (case) | spacing um | Q-only fC | permanent upset fC | Q glitch-free fC | LET at ceiling MeV cm2/mg 1 um / 2 um | study |
|---|---|---|---|---|---|---|---|---|---|
| typ | 9.73 (B1) | 6.09 | B3+S3 (hold/1) | 1.66 | 12.97 | 6.09 | 12.97 | 0.59 / 0.30 | 1170 runs |
| slow | 6.33 (B1) | 4.50 | B3+S3 (hold/1) | 1.66 | 9.28 | 4.50 | 9.28 | 0.44 / 0.22 | 1073 runs |

Q struck through the weakest pair (and the Q-only weakest) with 48 fC per node, judged over 100 ns:

| corner | pair | case | Q |
|---|---|---|---|
| typ | B3+S3 | hold/1 | never wrong |
| typ | B3+S3 | hold/0 | never wrong |
| typ | B1+B2 | hold/1 | still wrong 100 ns after the strike |
| typ | B1+B2 | hold/0 | still wrong 100 ns after the strike |
| slow | B3+S3 | hold/1 | never wrong |
| slow | B3+S3 | hold/0 | never wrong |
| slow | B1+B2 | hold/1 | still wrong 100 ns after the strike |
| slow | B1+B2 | hold/0 | still wrong 100 ns after the strike |

Pairs that do not recover from every charge up to each stated charge per node:

| corner | 10 fC | 20 fC | 30 fC |
|---|---|---|---|
| typ | B1+S1, B2+S2, B3+S3 | B1+B2, B1+B3, B1+QB, B1+S1, B1+S2, B1+S3, B2+B3, B2+QB, B2+S1, B2+S2, B2+S3, B3+QB, B3+S1, B3+S2, B3+S3, QB+S1, QB+S2, QB+S3, S1+S2, S1+S3, S2+S3 | B1+B2, B1+B3, B1+QB, B1+S1, B1+S2, B1+S3, B2+B3, B2+QB, B2+S1, B2+S2, B2+S3, B3+QB, B3+S1, B3+S2, B3+S3, QB+S1, QB+S2, QB+S3, S1+S2, S1+S3, S2+S3 |
| slow | B1+B2, B1+B3, B1+QB, B1+S1, B1+S2, B1+S3, B2+B3, B2+QB, B2+S1, B2+S2, B2+S3, B3+QB, B3+S1, B3+S2, B3+S3, QB+S3, S1+S3, S2+S3 | B1+B2, B1+B3, B1+QB, B1+S1, B1+S2, B1+S3, B2+B3, B2+QB, B2+S1, B2+S2, B2+S3, B3+QB, B3+S1, B3+S2, B3+S3, QB+S1, QB+S2, QB+S3, S1+S2, S1+S3, S2+S3 | B1+B2, B1+B3, B1+QB, B1+S1, B1+S2, B1+S3, B2+B3, B2+QB, B2+S1, B2+S2, B2+S3, B3+QB, B3+S1, B3+S2, B3+S3, QB+S1, QB+S2, QB+S3, S1+S2, S1+S3, S2+S3 |

Charge ceiling per pair: [`build/cells/tmr_x1/dnu_ceiling.png`](../build/cells/tmr_x1/dnu_ceiling.png) (`make` draws it from data/dnu_ceiling.json; not committed). LET = Q / (10.3 fC/um per MeV cm2/mg x collection depth), silicon: 3.6 eV per pair, 2.32 g/cm3 (Dodd and Massengill, IEEE TNS 50(3) 583, 2003: 1 pC/um ~ 97 MeV cm2/mg); depth 1 um or 2 um assumed for 130 nm bulk; each node of a pair is taken to collect Q.

