# dice_x1

DICE latch.

Function: `Q = D` while `GATE`, else holds

| size | area | transistors |
|---|---|---|
| 27.36 x 5.04 um | 137.89 um2 | 28 |

Layout: [`build/cells/dice_x1/dice_x1.png`](../build/cells/dice_x1/dice_x1.png) (`make` draws it; not committed)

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
| typ | D -> Q | combinational | cell_rise 398.3 ps, cell_fall 564.3 ps, rise_transition 91.6 ps, fall_transition 98.8 ps |
| typ | GATE -> Q | rising_edge | cell_rise 341.2 ps, cell_fall 504.1 ps, rise_transition 90.8 ps, fall_transition 99.9 ps |
| typ | GATE -> D | hold_falling | rise_constraint -277.5 ps, fall_constraint -473.9 ps |
| typ | GATE -> D | setup_falling | rise_constraint 371.1 ps, fall_constraint 561.9 ps |
| typ | GATE -> GATE | min_pulse_width | rise_constraint 518.1 ps |
| slow | D -> Q | combinational | cell_rise 743.6 ps, cell_fall 844.4 ps, rise_transition 168.3 ps, fall_transition 161.7 ps |
| slow | GATE -> Q | rising_edge | cell_rise 649.3 ps, cell_fall 744.3 ps, rise_transition 166.5 ps, fall_transition 162.8 ps |
| slow | GATE -> D | hold_falling | rise_constraint -568.1 ps, fall_constraint -710.6 ps |
| slow | GATE -> D | setup_falling | rise_constraint 692.1 ps, fall_constraint 828.6 ps |
| slow | GATE -> GATE | min_pulse_width | rise_constraint 761.8 ps |

Leakage (mean over states): typ 497.6 pW, slow 2862.1 pW

## Radiation

Switch level (`keddun logic`): SNU tolerant yes, SNU recoverable yes, DNU tolerant no, DNU recoverable no

From data/dnu_ceiling.json (`keddun inject dice_x1 --pairs all --corner typ,slow --record`, extracted netlist, strike tau 5/50 ps, charges per node at 0.25 fC resolution). Qcrit = smallest charge that drives a storage node across VDD/2. DNU ceiling = largest charge per node at which every pair of storage nodes, struck together, recovers for both stored values, every storage node and Q back at its value 10 ns after the strike (checked by sign-off at this charge); Q-only = the same judged on Q alone; permanent upset = largest charge per node at which every pair is back 100 ns after the strike; Q glitch-free = largest charge per node at which Q never crosses VDD/2. '>=' = nothing failed up to the search's top.

| corner | Qcrit fC (node) | DNU ceiling fC | weakest pair (case) | spacing um | Q-only fC | permanent upset fC | Q glitch-free fC | LET at ceiling MeV cm2/mg 1 um / 2 um | study |
|---|---|---|---|---|---|---|---|---|---|
| typ | 13.35 (X4) | 8.79 | X3+X4 (hold/1) | 2.53 | 8.79 | 8.79 | 8.30 | 0.85 / 0.43 | 409 runs |
| slow | 9.26 (X4) | 7.23 | X3+X4 (hold/1) | 2.53 | 7.23 | 7.23 | 6.64 | 0.70 / 0.35 | 392 runs |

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
| typ | X1+X4, X2+X3, X3+X4 | X1+X2, X1+X4, X2+X3, X2+X4, X3+X4 | X1+X2, X1+X3, X1+X4, X2+X3, X2+X4, X3+X4 |
| slow | X1+X2, X1+X4, X2+X3, X3+X4 | X1+X2, X1+X3, X1+X4, X2+X3, X2+X4, X3+X4 | X1+X2, X1+X3, X1+X4, X2+X3, X2+X4, X3+X4 |

Charge ceiling per pair: [`build/cells/dice_x1/dnu_ceiling.png`](../build/cells/dice_x1/dnu_ceiling.png) (`make` draws it from data/dnu_ceiling.json; not committed). LET = Q / (10.3 fC/um per MeV cm2/mg x collection depth), silicon: 3.6 eV per pair, 2.32 g/cm3 (Dodd and Massengill, IEEE TNS 50(3) 583, 2003: 1 pC/um ~ 97 MeV cm2/mg); depth 1 um or 2 um assumed for 130 nm bulk; each node of a pair is taken to collect Q.

