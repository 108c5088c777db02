# hrldf_x2

SET filter + HRLD latch.

Function: `Q = D` while `GATE`, else holds

| size | area | transistors |
|---|---|---|
| 46.08 x 5.04 um | 232.24 um2 | 64 |

Layout: [`build/cells/hrldf_x2/hrldf_x2.png`](../build/cells/hrldf_x2/hrldf_x2.png) (`make` draws it; not committed)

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
| typ | D -> Q | combinational | cell_rise 632.3 ps, cell_fall 617.8 ps, rise_transition 77.2 ps, fall_transition 87.9 ps |
| typ | GATE -> Q | rising_edge | cell_rise 791.2 ps, cell_fall 865.3 ps, rise_transition 77.5 ps, fall_transition 87.4 ps |
| typ | GATE -> D | hold_falling | rise_constraint -390.7 ps, fall_constraint -455.6 ps |
| typ | GATE -> D | setup_falling | rise_constraint 586.7 ps, fall_constraint 765.2 ps |
| typ | GATE -> GATE | min_pulse_width | rise_constraint 1133.8 ps |
| slow | D -> Q | combinational | cell_rise 1040.6 ps, cell_fall 934.8 ps, rise_transition 127.7 ps, fall_transition 135.0 ps |
| slow | GATE -> Q | rising_edge | cell_rise 1306.1 ps, cell_fall 1413.1 ps, rise_transition 128.8 ps, fall_transition 137.0 ps |
| slow | GATE -> D | hold_falling | rise_constraint -675.4 ps, fall_constraint -776.2 ps |
| slow | GATE -> D | setup_falling | rise_constraint 1003.4 ps, fall_constraint 1224.2 ps |
| slow | GATE -> GATE | min_pulse_width | rise_constraint 1946.3 ps |

Leakage (mean over states): typ 550.5 pW, slow 3280.8 pW

## Radiation

Switch level (`keddun logic`): SNU tolerant yes, SNU recoverable yes, DNU tolerant yes, DNU recoverable yes

From data/dnu_ceiling.json (`keddun inject hrldf_x2 --pairs all --corner typ,slow --record`, extracted netlist, strike tau 5/50 ps, charges per node at 0.25 fC resolution). Qcrit = smallest charge that drives a storage node across VDD/2. DNU ceiling = largest charge per node at which every pair of storage nodes, struck together, recovers for both stored values, every storage node and Q back at its value 10 ns after the strike (checked by sign-off at this charge); Q-only = the same judged on Q alone; permanent upset = largest charge per node at which every pair is back 100 ns after the strike; Q glitch-free = largest charge per node at which Q never crosses VDD/2. '>=' = nothing failed up to the search's top.

| corner | Qcrit fC (node) | DNU ceiling fC | weakest pair (case) | spacing um | Q-only fC | permanent upset fC | Q glitch-free fC | LET at ceiling MeV cm2/mg 1 um / 2 um | study |
|---|---|---|---|---|---|---|---|---|---|
| typ | 10.68 (I4) | 32.60 | I4+QI (hold/0) | 12.09 | 32.83 | 37.54 | 15.07 | 3.16 / 1.58 | 1385 runs |
| slow | 8.07 (I4) | 18.36 | I2+I6 (hold/0) | 5.78 | 23.54 | 37.25 | 11.90 | 1.78 / 0.89 | 1324 runs |

Q struck through the weakest pair (and the Q-only weakest) with 48 fC per node, judged over 100 ns:

| corner | pair | case | Q |
|---|---|---|---|
| typ | I4+QI | hold/1 | 24.03 ns wrong, back for good 24.06 ns after the strike |
| typ | I4+QI | hold/0 | still wrong 100 ns after the strike |
| slow | I2+I6 | hold/1 | never wrong |
| slow | I2+I6 | hold/0 | never wrong |
| slow | I4+QI | hold/1 | 21.50 ns wrong, back for good 21.54 ns after the strike |
| slow | I4+QI | hold/0 | 43.09 ns wrong, back for good 43.12 ns after the strike |

Pairs that do not recover from every charge up to each stated charge per node:

| corner | 10 fC | 20 fC | 30 fC |
|---|---|---|---|
| typ | none | none | none |
| slow | none | I2+I6 | I2+I6, I4+QI |

Charge ceiling per pair: [`build/cells/hrldf_x2/dnu_ceiling.png`](../build/cells/hrldf_x2/dnu_ceiling.png) (`make` draws it from data/dnu_ceiling.json; not committed). LET = Q / (10.3 fC/um per MeV cm2/mg x collection depth), silicon: 3.6 eV per pair, 2.32 g/cm3 (Dodd and Massengill, IEEE TNS 50(3) 583, 2003: 1 pC/um ~ 97 MeV cm2/mg); depth 1 um or 2 um assumed for 130 nm bulk; each node of a pair is taken to collect Q.

