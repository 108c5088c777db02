# dice_x2

DICE latch.

Function: `Q = D` while `GATE`, else holds

| size | area | transistors |
|---|---|---|
| 27.84 x 5.04 um | 140.31 um2 | 30 |

Layout: [`build/cells/dice_x2/dice_x2.png`](../build/cells/dice_x2/dice_x2.png) (`make` draws it; not committed)

## Pins

| pin | direction | capacitance (typ) |
|---|---|---|
| D | input | 2.31 fF |
| GATE | input | 2.69 fF |
| Q | output |  |
| VDD | power |  |
| VSS | ground |  |

## Timing at 50 ps input slew, 5 fF load

| corner | arc | type | values |
|---|---|---|---|
| typ | D -> Q | combinational | cell_rise 391.6 ps, cell_fall 564.5 ps, rise_transition 85.1 ps, fall_transition 95.3 ps |
| typ | GATE -> Q | rising_edge | cell_rise 334.2 ps, cell_fall 505.6 ps, rise_transition 84.0 ps, fall_transition 96.1 ps |
| typ | GATE -> D | hold_falling | rise_constraint -283.5 ps, fall_constraint -485.9 ps |
| typ | GATE -> D | setup_falling | rise_constraint 383.5 ps, fall_constraint 585.9 ps |
| typ | GATE -> GATE | min_pulse_width | rise_constraint 541.4 ps |
| slow | D -> Q | combinational | cell_rise 731.6 ps, cell_fall 835.8 ps, rise_transition 161.9 ps, fall_transition 153.1 ps |
| slow | GATE -> Q | rising_edge | cell_rise 636.3 ps, cell_fall 737.0 ps, rise_transition 160.4 ps, fall_transition 154.3 ps |
| slow | GATE -> D | hold_falling | rise_constraint -574.1 ps, fall_constraint -716.6 ps |
| slow | GATE -> D | setup_falling | rise_constraint 721.7 ps, fall_constraint 858.6 ps |
| slow | GATE -> GATE | min_pulse_width | rise_constraint 791.8 ps |

Leakage (mean over states): typ 542.0 pW, slow 3102.5 pW

## Radiation

Switch level (`keddun logic`): SNU tolerant yes, SNU recoverable yes, DNU tolerant no, DNU recoverable no

From data/dnu_ceiling.json (`keddun inject dice_x2 --pairs all --corner typ,slow --record`, extracted netlist, strike tau 5/50 ps, charges per node at 0.25 fC resolution). Qcrit = smallest charge that drives a storage node across VDD/2. DNU ceiling = largest charge per node at which every pair of storage nodes, struck together, recovers for both stored values, every storage node and Q back at its value 10 ns after the strike (checked by sign-off at this charge); Q-only = the same judged on Q alone; permanent upset = largest charge per node at which every pair is back 100 ns after the strike; Q glitch-free = largest charge per node at which Q never crosses VDD/2. '>=' = nothing failed up to the search's top.

| corner | Qcrit fC (node) | DNU ceiling fC | weakest pair (case) | spacing um | Q-only fC | permanent upset fC | Q glitch-free fC | LET at ceiling MeV cm2/mg 1 um / 2 um | study |
|---|---|---|---|---|---|---|---|---|---|
| typ | 13.35 (X4) | 8.79 | X3+X4 (hold/1) | 2.53 | 8.79 | 8.79 | 8.79 | 0.85 / 0.43 | 418 runs |
| slow | 9.26 (X4) | 7.23 | X3+X4 (hold/1) | 2.53 | 7.23 | 7.23 | 7.23 | 0.70 / 0.35 | 393 runs |

Q struck through the weakest pair (and the Q-only weakest) with 48 fC per node, judged over 100 ns:

| corner | pair | case | Q |
|---|---|---|---|
| typ | X3+X4 | hold/1 | still wrong 100 ns after the strike |
| typ | X3+X4 | hold/0 | never wrong |
| slow | X3+X4 | hold/1 | still wrong 100 ns after the strike |
| slow | X3+X4 | hold/0 | never wrong |

Pairs that do not recover from every charge up to each stated charge per node:

| corner | 10 fC | 20 fC | 30 fC |
|---|---|---|---|
| typ | X2+X3, X3+X4 | X1+X2, X1+X4, X2+X3, X2+X4, X3+X4 | X1+X2, X1+X3, X1+X4, X2+X3, X2+X4, X3+X4 |
| slow | X1+X2, X1+X4, X2+X3, X3+X4 | X1+X2, X1+X3, X1+X4, X2+X3, X2+X4, X3+X4 | X1+X2, X1+X3, X1+X4, X2+X3, X2+X4, X3+X4 |

Charge ceiling per pair: [`build/cells/dice_x2/dnu_ceiling.png`](../build/cells/dice_x2/dnu_ceiling.png) (`make` draws it from data/dnu_ceiling.json; not committed). LET = Q / (10.3 fC/um per MeV cm2/mg x collection depth), silicon: 3.6 eV per pair, 2.32 g/cm3 (Dodd and Massengill, IEEE TNS 50(3) 583, 2003: 1 pC/um ~ 97 MeV cm2/mg); depth 1 um or 2 um assumed for 130 nm bulk; each node of a pair is taken to collect Q.

