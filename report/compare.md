# Latch and flip-flop comparison

Bench: D and clock ramps 31 ps (0-100 %), load 5 fF; delay = mean of rise and fall, D->Q of a transparent latch, CLK->Q of a flip-flop (RESET_B high); power = average supply power with the clock (GATE, CLK) at 100 MHz and D changing every other cycle (activity 0.5); DAPP = delay x area x power. Ratios (x) are to sg13g2_dlhq_1 for a latch and to sg13g2_dfrbp_1 for a flip-flop, measured with the same bench (sg13g2_dfrbp_1 drives Q_N as well, unloaded).

Radiation figures, as data/dnu_ceiling.json states them (`keddun inject NAME --pairs all --corner typ,slow --record`, the extracted netlist, strike tau 5/50 ps, charges per node at 0.25 fC resolution): Qcrit = smallest charge that drives a storage node across VDD/2 (its node); DNU ceiling = largest charge per node at which every pair of storage nodes, struck together, recovers (every storage node and Q back on its rail 10 ns after the strike), both stored values and every clock phase, with the weakest pair (phase/stored value) and that pair's spacing in the GDS; Q-only = the same judged on Q alone; permanent upset = largest charge per node at which every pair is back 100 ns after the strike. '>=' = nothing failed up to the search's top; '-' = no weakest pair.

## typ

| cell | netlist | delay ps | x | area um2 | x | power uW | x | DAPP | x | Qcrit fC (node) | DNU ceiling fC | weakest pair (case) | spacing um | Q-only fC | permanent upset fC | SNU tol/rec | DNU tol/rec |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| dice_x1 | extracted | 496.2 | 3.07 | 137.89 | 4.47 | 8.93 | 3.49 | 610781 | 47.96 | 13.35 (X4) | 8.79 | X3+X4 (hold/1) | 2.53 | 8.79 | 8.79 | Y/Y | N/N |
| dice_x2 | extracted | 485.0 | 3.00 | 140.31 | 4.55 | 9.26 | 3.62 | 630160 | 49.49 | 13.35 (X4) | 8.79 | X3+X4 (hold/1) | 2.53 | 8.79 | 8.79 | Y/Y | N/N |
| hrld_x1 | extracted | 332.6 | 2.06 | 217.73 | 7.06 | 12.21 | 4.77 | 884279 | 69.44 | 11.75 (I2) | 21.61 | I2+I6 (hold/1) | 3.38 | 27.57 | 48.93 | Y/Y | Y/Y |
| hrld_x2 | extracted | 320.4 | 1.98 | 220.15 | 7.14 | 12.48 | 4.88 | 880549 | 69.15 | 11.75 (I2) | 21.61 | I2+I6 (hold/1) | 3.38 | 29.80 | 49.11 | Y/Y | Y/Y |
| hrldf_x1 | extracted | 635.5 | 3.94 | 229.82 | 7.45 | 16.23 | 6.35 | 2370701 | 186.17 | 10.68 (I4) | 29.80 | I4+QI (hold/1) | 12.09 | 29.80 | 36.55 | Y/Y | Y/Y |
| hrldf_x2 | extracted | 620.9 | 3.85 | 232.24 | 7.53 | 16.58 | 6.48 | 2390241 | 187.70 | 10.68 (I4) | 32.60 | I4+QI (hold/0) | 12.09 | 32.83 | 37.54 | Y/Y | Y/Y |
| rfc_x1 | extracted | 234.0 | 1.45 | 118.54 | 3.84 | 5.97 | 2.33 | 165530 | 13.00 | 9.26 (N1) | 10.53 | N1+N2 (hold/0) | 0.64 | 10.53 | 10.53 | Y/Y | N/N |
| rfc_x2 | extracted | 228.9 | 1.42 | 125.80 | 4.08 | 6.36 | 2.49 | 183000 | 14.37 | 9.49 (N2) | 12.40 | N1+N2 (hold/0) | 0.64 | 12.40 | 12.40 | Y/Y | N/N |
| tmr_x1 | extracted | 229.7 | 1.42 | 91.93 | 2.98 | 6.06 | 2.37 | 127880 | 10.04 | 9.73 (B1) | 6.09 | B3+S3 (hold/1) | 1.66 | 12.97 | 6.09 | Y/N | N/N |
| tmr_x2 | extracted | 230.9 | 1.43 | 94.35 | 3.06 | 6.00 | 2.35 | 130784 | 10.27 | 9.49 (B1) | 6.64 | B2+S2 (hold/1) | 1.66 | 12.78 | 6.64 | Y/N | N/N |
| sg13g2_dlhq_1 | extracted | 161.4 | 1.00 | 30.84 | 1.00 | 2.56 | 1.00 | 12734 | 1.00 | 6.96 (qint) | 6.25 | qint+qint_b (hold/1) | 0.80 | 6.25 | 6.25 | N/N | N/N |
| dffr_x1 | extracted | 336.9 | 2.04 | 479.00 | 9.10 | 31.76 | 9.20 | 5125439 | 170.74 | n/a | n/a | n/a | n/a | n/a | n/a | Y/Y | Y/Y |
| dffr_x2 | extracted | 325.0 | 1.97 | 481.42 | 9.15 | 32.02 | 9.28 | 5010257 | 166.91 | n/a | n/a | n/a | n/a | n/a | n/a | Y/Y | Y/Y |
| sg13g2_dfrbp_1 | extracted | 165.3 | 1.00 | 52.62 | 1.00 | 3.45 | 1.00 | 30019 | 1.00 | n/a | n/a | n/a | n/a | n/a | n/a | N/N | N/N |

n/a, not measured: dffr_x1, dffr_x2, sg13g2_dfrbp_1 -- data/dnu_ceiling.json states no typ figures for them (`keddun inject NAME --pairs all --corner typ,slow --record` not run on their extracted netlists).

sg13g2_dlhq_1 in the kit's own Liberty (typ, D->Q, first slew index, 5 fF): 177.4 ps against our bench's 161.4 ps.

sg13g2_dfrbp_1 in the kit's own Liberty (typ, CLK->Q, first slew index, 5 fF): 190.9 ps against our bench's 165.3 ps.

Against the HRLD paper, Table 2 (22 nm): which of RFC and HRLD is smaller (compared, not gated).

| metric | paper | ours (X1) | |
|---|---|---|---|
| delay_ps | hrld | rfc | differs |
| area_um2 | rfc | rfc | agrees |
| power_uw | rfc | rfc | agrees |
| dapp | rfc | rfc | agrees |

## slow

| cell | netlist | delay ps | x | area um2 | x | power uW | x | DAPP | x | Qcrit fC (node) | DNU ceiling fC | weakest pair (case) | spacing um | Q-only fC | permanent upset fC | SNU tol/rec | DNU tol/rec |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| dice_x1 | extracted | 824.1 | 3.24 | 137.89 | 4.47 | 7.35 | 3.52 | 835182 | 51.09 | 9.26 (X4) | 7.23 | X3+X4 (hold/1) | 2.53 | 7.23 | 7.23 | Y/Y | N/N |
| dice_x2 | extracted | 801.7 | 3.16 | 140.31 | 4.55 | 7.60 | 3.64 | 854724 | 52.28 | 9.26 (X4) | 7.23 | X3+X4 (hold/1) | 2.53 | 7.23 | 7.23 | Y/Y | N/N |
| hrld_x1 | extracted | 545.9 | 2.15 | 217.73 | 7.06 | 9.94 | 4.76 | 1181072 | 72.24 | 9.02 (I2) | 17.64 | I2+I6 (hold/1) | 3.38 | 23.10 | >=64.00 | Y/Y | Y/Y |
| hrld_x2 | extracted | 525.5 | 2.07 | 220.15 | 7.14 | 10.15 | 4.87 | 1174705 | 71.86 | 9.02 (I2) | 17.64 | I2+I6 (hold/1) | 3.38 | 24.77 | >=64.00 | Y/Y | Y/Y |
| hrldf_x1 | extracted | 1048.1 | 4.13 | 229.82 | 7.45 | 13.16 | 6.31 | 3169493 | 193.87 | 8.07 (I4) | 18.36 | I2+I6 (hold/0) | 5.78 | 21.61 | 35.16 | Y/Y | Y/Y |
| hrldf_x2 | extracted | 1023.3 | 4.03 | 232.24 | 7.53 | 13.42 | 6.43 | 3190424 | 195.15 | 8.07 (I4) | 18.36 | I2+I6 (hold/0) | 5.78 | 23.54 | 37.25 | Y/Y | Y/Y |
| rfc_x1 | extracted | 381.0 | 1.50 | 118.54 | 3.84 | 4.85 | 2.32 | 218899 | 13.39 | 6.80 (N1) | 8.30 | N1+N2 (hold/1) | 0.64 | 8.30 | 8.30 | Y/Y | N/N |
| rfc_x2 | extracted | 372.5 | 1.47 | 125.80 | 4.08 | 5.16 | 2.47 | 241737 | 14.79 | 7.12 (N2) | 10.07 | N1+N2 (hold/1) | 0.64 | 10.07 | 10.07 | Y/Y | N/N |
| tmr_x1 | extracted | 369.9 | 1.46 | 91.93 | 2.98 | 4.89 | 2.34 | 166287 | 10.17 | 6.33 (B1) | 4.50 | B3+S3 (hold/1) | 1.66 | 9.28 | 4.50 | Y/N | N/N |
| tmr_x2 | extracted | 371.6 | 1.46 | 94.35 | 3.06 | 4.84 | 2.32 | 169795 | 10.39 | 6.33 (B1) | 5.00 | B2+S2 (hold/1) | 1.66 | 9.28 | 5.00 | Y/N | N/N |
| sg13g2_dlhq_1 | extracted | 254.0 | 1.00 | 30.84 | 1.00 | 2.09 | 1.00 | 16348 | 1.00 | 5.22 (qint) | 4.75 | qint+qint_b (hold/1) | 0.80 | 4.75 | 4.75 | N/N | N/N |
| dffr_x1 | extracted | 562.5 | 2.15 | 479.00 | 9.10 | 25.84 | 9.23 | 6963659 | 180.60 | n/a | n/a | n/a | n/a | n/a | n/a | Y/Y | Y/Y |
| dffr_x2 | extracted | 541.9 | 2.07 | 481.42 | 9.15 | 26.05 | 9.30 | 6796888 | 176.27 | n/a | n/a | n/a | n/a | n/a | n/a | Y/Y | Y/Y |
| sg13g2_dfrbp_1 | extracted | 261.6 | 1.00 | 52.62 | 1.00 | 2.80 | 1.00 | 38559 | 1.00 | n/a | n/a | n/a | n/a | n/a | n/a | N/N | N/N |

n/a, not measured: dffr_x1, dffr_x2, sg13g2_dfrbp_1 -- data/dnu_ceiling.json states no slow figures for them (`keddun inject NAME --pairs all --corner typ,slow --record` not run on their extracted netlists).

sg13g2_dlhq_1 in the kit's own Liberty (slow, D->Q, first slew index, 5 fF): 274.6 ps against our bench's 254.0 ps.

sg13g2_dfrbp_1 in the kit's own Liberty (slow, CLK->Q, first slew index, 5 fF): 297.4 ps against our bench's 261.6 ps.

Against the HRLD paper, Table 2 (22 nm): which of RFC and HRLD is smaller (compared, not gated).

| metric | paper | ours (X1) | |
|---|---|---|---|
| delay_ps | hrld | rfc | differs |
| area_um2 | rfc | rfc | agrees |
| power_uw | rfc | rfc | agrees |
| dapp | rfc | rfc | agrees |

## Which cell recovers from every DNU at a required charge

A cell qualifies at a charge per node when its all-pair DNU ceiling (every pair of storage nodes, both stored values, every clock phase, recovery judged 10 ns after the strike, as data/dnu_ceiling.json states it) is at least that charge at typ and at slow. Of the qualifying cells: the smallest by area and the fastest by the slower of its delays at those corners (the bench above). A cell without a measured ceiling at either corner cannot qualify.

### Latches (and sg13g2_dlhq_1)

| charge per node fC | recover at typ and slow | smallest | area um2 | fastest | delay ps typ / slow |
|---|---|---|---|---|---|
| 10 | hrld_x1, hrld_x2, hrldf_x1, hrldf_x2, rfc_x2 | rfc_x2 | 125.80 | rfc_x2 | 228.9 / 372.5 |
| 20 | none | none |  | none |  |
| 30 | none | none |  | none |  |

### Flip-flops (and sg13g2_dfrbp_1)

| charge per node fC | recover at typ and slow | smallest | area um2 | fastest | delay ps typ / slow |
|---|---|---|---|---|---|
| 10 | none | none |  | none |  |
| 20 | none | none |  | none |  |
| 30 | none | none |  | none |  |

Cannot qualify (no measured all-pair ceiling): dffr_x1 (typ not measured, slow not measured); dffr_x2 (typ not measured, slow not measured); sg13g2_dfrbp_1 (typ not measured, slow not measured).

Against the HRLD paper (compared, not gated): of the latches we also build, its Table 1 has only HRLD recovering from every DNU, so it would pick HRLD as the smallest and HRLD as the fastest at any charge (it states none); its Table 2 has RFC smaller and HRLD faster. Ours, the same ranking over rfc_x1 and hrld_x1:

| charge per node fC | paper: smallest / fastest | ours: recover | smallest | fastest | |
|---|---|---|---|---|---|
| 10 | hrld / hrld | hrld_x1 | hrld_x1 | hrld_x1 | agrees |
| 20 | hrld / hrld | none | none | none | differs |
| 30 | hrld / hrld | none | none | none | differs |

## Logic gates beside the kit's cell of the same function (typ)

From Liberty, ours (keddun_tall_typ_1p20V_25C.lib, our ngspice benches on the extracted netlists) and the kit's (sg13g2_stdcell_typ_1p20V_25C.lib, as shipped). Delay = mean of cell_rise and cell_fall of the slowest input pin at input slew 0.0966 ns (20-80 %) and load 10 fF; power = the cell's own power with an output edge every 10 ns (mean internal energy of all arcs at the same slew/load, plus leakage; the load's C V^2 is the same for both and left out). Area: ours on the 5.04 um guard-ringed row, the kit's on its 3.78 um row. x = ours / kit. The kit has no clock buffer: clkbuf_4 stands beside sg13g2_buf_4.

| cell | kit cell | area um2 | kit | x | delay ps | kit | x | power uW | kit | x |
|---|---|---|---|---|---|---|---|---|---|---|
| nand2_1 | sg13g2_nand2_1 | 12.10 | 7.26 | 1.67 | 86.4 | 93.5 | 0.92 | 0.355 | 0.245 | 1.45 |
| nand2_2 | sg13g2_nand2_2 | 19.35 | 10.89 | 1.78 | 68.4 | 72.5 | 0.94 | 0.620 | 0.460 | 1.35 |
| nand3_1 | sg13g2_nand3_1 | 24.19 | 9.07 | 2.67 | 99.6 | 116.3 | 0.86 | 0.549 | 0.355 | 1.55 |
| nor2_1 | sg13g2_nor2_1 | 16.93 | 7.26 | 2.33 | 91.2 | 100.8 | 0.90 | 0.355 | 0.251 | 1.41 |
| nor2_2 | sg13g2_nor2_2 | 26.61 | 10.89 | 2.44 | 69.6 | 79.4 | 0.88 | 0.628 | 0.486 | 1.29 |
| nor3_1 | sg13g2_nor3_1 | 29.03 | 9.07 | 3.20 | 106.7 | 134.4 | 0.79 | 0.628 | 0.377 | 1.67 |
| and2_1 | sg13g2_and2_1 | 16.93 | 9.07 | 1.87 | 125.7 | 125.1 | 1.00 | 0.532 | 0.636 | 0.84 |
| and2_2 | sg13g2_and2_2 | 19.35 | 10.89 | 1.78 | 124.3 | 131.2 | 0.95 | 0.815 | 1.013 | 0.80 |
| or2_1 | sg13g2_or2_1 | 24.19 | 9.07 | 2.67 | 140.5 | 134.3 | 1.05 | 0.629 | 0.630 | 1.00 |
| or2_2 | sg13g2_or2_2 | 24.19 | 10.89 | 2.22 | 129.4 | 144.5 | 0.90 | 0.809 | 1.022 | 0.79 |
| aoi21_1 | sg13g2_a21oi_1 | 21.77 | 9.07 | 2.40 | 97.1 | 125.9 | 0.77 | 0.485 | 0.284 | 1.71 |
| oai21_1 | sg13g2_o21ai_1 | 19.35 | 9.07 | 2.13 | 100.5 | 137.3 | 0.73 | 0.589 | 0.309 | 1.91 |
| aoi22_1 | sg13g2_a22oi_1 | 33.87 | 10.85 | 3.12 | 109.3 | 132.6 | 0.82 | 0.721 | 0.415 | 1.74 |
| xor2_1 | sg13g2_xor2_1 | 36.29 | 14.52 | 2.50 | 164.9 | 152.0 | 1.09 | 0.808 | 0.637 | 1.27 |
| xnor2_1 | sg13g2_xnor2_1 | 26.61 | 14.52 | 1.83 | 154.0 | 138.7 | 1.11 | 0.841 | 0.624 | 1.35 |
| mux2_1 | sg13g2_mux2_1 | 36.29 | 18.14 | 2.00 | 210.2 | 187.6 | 1.12 | 0.922 | 0.891 | 1.04 |
| inv_1 | sg13g2_inv_1 | 9.68 | 5.44 | 1.78 | 77.8 | 73.0 | 1.06 | 0.178 | 0.158 | 1.13 |
| inv_2 | sg13g2_inv_2 | 12.10 | 7.26 | 1.67 | 59.2 | 51.2 | 1.16 | 0.332 | 0.265 | 1.26 |
| inv_4 | sg13g2_inv_4 | 16.93 | 10.89 | 1.56 | 47.1 | 40.3 | 1.17 | 0.541 | 0.515 | 1.05 |
| buf_2 | sg13g2_buf_2 | 14.52 | 9.07 | 1.60 | 114.2 | 108.6 | 1.05 | 0.745 | 0.948 | 0.79 |
| buf_4 | sg13g2_buf_4 | 19.35 | 14.52 | 1.33 | 130.6 | 113.1 | 1.16 | 1.253 | 1.782 | 0.70 |
| clkbuf_4 | sg13g2_buf_4 | 19.35 | 14.52 | 1.33 | 108.9 | 113.1 | 0.96 | 1.191 | 1.782 | 0.67 |
