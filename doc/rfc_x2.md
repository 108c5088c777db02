# rfc_x2

RFC SNU-recoverable latch.

Function: `Q = D` while `GATE`, else holds

| size | area | transistors |
|---|---|---|
| 24.96 x 5.04 um | 125.80 um2 | 44 |

Layout: [`build/cells/rfc_x2/rfc_x2.png`](../build/cells/rfc_x2/rfc_x2.png) (`make` draws it; not committed)

## Pins

| pin | direction | capacitance (typ) |
|---|---|---|
| D | input | 2.36 fF |
| GATE | input | 3.07 fF |
| Q | output |  |
| VDD | power |  |
| VSS | ground |  |

## Timing at 50 ps input slew, 5 fF load

| corner | arc | type | values |
|---|---|---|---|
| typ | D -> Q | combinational | cell_rise 234.1 ps, cell_fall 242.1 ps, rise_transition 45.2 ps, fall_transition 48.9 ps |
| typ | GATE -> Q | rising_edge | cell_rise 210.8 ps, cell_fall 207.6 ps, rise_transition 44.5 ps, fall_transition 48.3 ps |
| typ | GATE -> D | hold_falling | rise_constraint -90.7 ps, fall_constraint -149.6 ps |
| typ | GATE -> D | setup_falling | rise_constraint 202.7 ps, fall_constraint 255.6 ps |
| typ | GATE -> GATE | min_pulse_width | rise_constraint 240.3 ps |
| slow | D -> Q | combinational | cell_rise 375.9 ps, cell_fall 381.5 ps, rise_transition 72.7 ps, fall_transition 78.0 ps |
| slow | GATE -> Q | rising_edge | cell_rise 338.3 ps, cell_fall 326.4 ps, rise_transition 71.7 ps, fall_transition 77.3 ps |
| slow | GATE -> D | hold_falling | rise_constraint -171.4 ps, fall_constraint -254.6 ps |
| slow | GATE -> D | setup_falling | rise_constraint 319.7 ps, fall_constraint 390.6 ps |
| slow | GATE -> GATE | min_pulse_width | rise_constraint 375.3 ps |

Leakage (mean over states): typ 685.4 pW, slow 3441.0 pW

## Radiation

Switch level (`keddun logic`): SNU tolerant yes, SNU recoverable yes, DNU tolerant no, DNU recoverable no

From data/dnu_ceiling.json (`keddun inject rfc_x2 --pairs all --corner typ,slow --record`, extracted netlist, strike tau 5/50 ps, charges per node at 0.25 fC resolution). Qcrit = smallest charge that drives a storage node across VDD/2. DNU ceiling = largest charge per node at which every pair of storage nodes, struck together, recovers for both stored values, every storage node and Q back at its value 10 ns after the strike (checked by sign-off at this charge); Q-only = the same judged on Q alone; permanent upset = largest charge per node at which every pair is back 100 ns after the strike; Q glitch-free = largest charge per node at which Q never crosses VDD/2. '>=' = nothing failed up to the search's top.

| corner | Qcrit fC (node) | DNU ceiling fC | weakest pair (case) | spacing um | Q-only fC | permanent upset fC | Q glitch-free fC | LET at ceiling MeV cm2/mg 1 um / 2 um | study |
|---|---|---|---|---|---|---|---|---|---|
| typ | 9.49 (N2) | 12.40 | N1+N2 (hold/0) | 0.64 | 12.40 | 12.40 | 12.40 | 1.20 / 0.60 | 854 runs |
| slow | 7.12 (N2) | 10.07 | N1+N2 (hold/1) | 0.64 | 10.07 | 10.07 | 9.52 | 0.98 / 0.49 | 794 runs |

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
| typ | none | N1+N2, N1+QI, N2+QI | M3+N1, M3+N2, N1+N2, N1+QI, N2+QI |
| slow | none | N1+N2, N1+QI, N2+QI | M1+QI, M3+N1, M3+N2, N1+N2, N1+QI, N2+QI |

Charge ceiling per pair: [`build/cells/rfc_x2/dnu_ceiling.png`](../build/cells/rfc_x2/dnu_ceiling.png) (`make` draws it from data/dnu_ceiling.json; not committed). LET = Q / (10.3 fC/um per MeV cm2/mg x collection depth), silicon: 3.6 eV per pair, 2.32 g/cm3 (Dodd and Massengill, IEEE TNS 50(3) 583, 2003: 1 pC/um ~ 97 MeV cm2/mg); depth 1 um or 2 um assumed for 130 nm bulk; each node of a pair is taken to collect Q.

