# rfc_x1

RFC SNU-recoverable latch.

Function: `Q = D` while `GATE`, else holds

| size | area | transistors |
|---|---|---|
| 23.52 x 5.04 um | 118.54 um2 | 42 |

Layout: [`build/cells/rfc_x1/rfc_x1.png`](../build/cells/rfc_x1/rfc_x1.png) (`make` draws it; not committed)

## Pins

| pin | direction | capacitance (typ) |
|---|---|---|
| D | input | 2.48 fF |
| GATE | input | 3.25 fF |
| Q | output |  |
| VDD | power |  |
| VSS | ground |  |

## Timing at 50 ps input slew, 5 fF load

| corner | arc | type | values |
|---|---|---|---|
| typ | D -> Q | combinational | cell_rise 237.3 ps, cell_fall 243.7 ps, rise_transition 50.4 ps, fall_transition 53.2 ps |
| typ | GATE -> Q | rising_edge | cell_rise 210.6 ps, cell_fall 202.1 ps, rise_transition 49.6 ps, fall_transition 52.3 ps |
| typ | GATE -> D | hold_falling | rise_constraint -96.7 ps, fall_constraint -143.6 ps |
| typ | GATE -> D | setup_falling | rise_constraint 184.7 ps, fall_constraint 231.9 ps |
| typ | GATE -> GATE | min_pulse_width | rise_constraint 223.5 ps |
| slow | D -> Q | combinational | cell_rise 381.1 ps, cell_fall 387.7 ps, rise_transition 79.9 ps, fall_transition 85.5 ps |
| slow | GATE -> Q | rising_edge | cell_rise 337.1 ps, cell_fall 318.9 ps, rise_transition 78.9 ps, fall_transition 84.2 ps |
| slow | GATE -> D | hold_falling | rise_constraint -177.4 ps, fall_constraint -242.2 ps |
| slow | GATE -> D | setup_falling | rise_constraint 295.0 ps, fall_constraint 360.6 ps |
| slow | GATE -> GATE | min_pulse_width | rise_constraint 342.0 ps |

Leakage (mean over states): typ 641.7 pW, slow 3208.5 pW

## Radiation

Switch level (`keddun logic`): SNU tolerant yes, SNU recoverable yes, DNU tolerant no, DNU recoverable no

From data/dnu_ceiling.json (`keddun inject rfc_x1 --pairs all --corner typ,slow --record`, extracted netlist, strike tau 5/50 ps, charges per node at 0.25 fC resolution). Qcrit = smallest charge that drives a storage node across VDD/2. DNU ceiling = largest charge per node at which every pair of storage nodes, struck together, recovers for both stored values, every storage node and Q back at its value 10 ns after the strike (checked by sign-off at this charge); Q-only = the same judged on Q alone; permanent upset = largest charge per node at which every pair is back 100 ns after the strike; Q glitch-free = largest charge per node at which Q never crosses VDD/2. '>=' = nothing failed up to the search's top.

| corner | Qcrit fC (node) | DNU ceiling fC | weakest pair (case) | spacing um | Q-only fC | permanent upset fC | Q glitch-free fC | LET at ceiling MeV cm2/mg 1 um / 2 um | study |
|---|---|---|---|---|---|---|---|---|---|
| typ | 9.26 (N1) | 10.53 | N1+N2 (hold/0) | 0.64 | 10.53 | 10.53 | 10.53 | 1.02 / 0.51 | 846 runs |
| slow | 6.80 (N1) | 8.30 | N1+N2 (hold/1) | 0.64 | 8.30 | 8.30 | 8.30 | 0.81 / 0.40 | 767 runs |

Q struck through the weakest pair (and the Q-only weakest) with 48 fC per node, judged over 100 ns:

| corner | pair | case | Q |
|---|---|---|---|
| typ | N1+N2 | hold/1 | still wrong 100 ns after the strike |
| typ | N1+N2 | hold/0 | still wrong 100 ns after the strike |
| slow | N1+N2 | hold/1 | still wrong 100 ns after the strike |
| slow | N1+N2 | hold/0 | still wrong 100 ns after the strike |

Pairs that do not recover from every charge up to each stated charge per node:

| corner | 10 fC | 20 fC | 30 fC |
|---|---|---|---|
| typ | none | N1+N2, N1+QI, N2+QI | M1+N2, M1+QI, M2+N1, M2+QI, M3+N1, M3+N2, N1+N2, N1+QI, N2+QI |
| slow | N1+N2 | M1+N2, M2+N1, M3+N1, M3+N2, N1+N2, N1+QI, N2+QI | M1+N2, M1+QI, M2+N1, M2+QI, M3+N1, M3+N2, N1+N2, N1+QI, N2+QI |

Charge ceiling per pair: [`build/cells/rfc_x1/dnu_ceiling.png`](../build/cells/rfc_x1/dnu_ceiling.png) (`make` draws it from data/dnu_ceiling.json; not committed). LET = Q / (10.3 fC/um per MeV cm2/mg x collection depth), silicon: 3.6 eV per pair, 2.32 g/cm3 (Dodd and Massengill, IEEE TNS 50(3) 583, 2003: 1 pC/um ~ 97 MeV cm2/mg); depth 1 um or 2 um assumed for 130 nm bulk; each node of a pair is taken to collect Q.

