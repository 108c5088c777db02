# Latch comparison

Bench: D ramp 31 ps (0-100 %), load 5 fF, delay = mean of D->Q rise and fall while transparent; power = average supply power with GATE at 100 MHz and D changing every other cycle (activity 0.5); DAPP = delay x area x power. Ratios are to sg13g2_dlhq_1 measured with the same bench. DNU ceiling = largest charge per node at which every pair of storage nodes recovers, both stored values, judged the stated time after the strike (`keddun inject`, tau 5/50 ps), as data/dnu_ceiling.json states it; `n/a` = no ceiling stated for that cell and corner. The single-node critical charges are the injection study's (`make inject`, report/inject.md), which `make` does not rerun, so they are not in this table.

## typ

| cell | netlist | D->Q ps | x | area um2 | x | power uW | x | DAPP | x | DNU ceiling fC | SNU tol/rec | DNU tol/rec |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| dice_x1 | extracted | 496.2 | 3.07 | 137.89 | 4.47 | 8.93 | 3.49 | 610781 | 47.96 | n/a | Y/Y | N/N |
| dice_x2 | extracted | 485.0 | 3.00 | 140.31 | 4.55 | 9.26 | 3.62 | 630160 | 49.49 | n/a | Y/Y | N/N |
| hrld_x1 | extracted | 332.6 | 2.06 | 217.73 | 7.06 | 12.21 | 4.77 | 884279 | 69.44 | 21.6 @10ns | Y/Y | Y/Y |
| hrld_x2 | extracted | 320.4 | 1.98 | 220.15 | 7.14 | 12.48 | 4.88 | 880549 | 69.15 | n/a | Y/Y | Y/Y |
| hrldf_x1 | extracted | 635.5 | 3.94 | 229.82 | 7.45 | 16.23 | 6.35 | 2370701 | 186.17 | n/a | Y/Y | Y/Y |
| hrldf_x2 | extracted | 620.9 | 3.85 | 232.24 | 7.53 | 16.58 | 6.48 | 2390241 | 187.70 | n/a | Y/Y | Y/Y |
| rfc_x1 | extracted | 234.0 | 1.45 | 118.54 | 3.84 | 5.97 | 2.33 | 165530 | 13.00 | n/a | Y/Y | N/N |
| rfc_x2 | extracted | 228.9 | 1.42 | 125.80 | 4.08 | 6.36 | 2.49 | 183000 | 14.37 | n/a | Y/Y | N/N |
| tmr_x1 | extracted | 229.7 | 1.42 | 91.93 | 2.98 | 6.06 | 2.37 | 127880 | 10.04 | n/a | Y/N | N/N |
| tmr_x2 | extracted | 230.9 | 1.43 | 94.35 | 3.06 | 6.00 | 2.35 | 130784 | 10.27 | n/a | Y/N | N/N |
| sg13g2_dlhq_1 | extracted | 161.4 | 1.00 | 30.84 | 1.00 | 2.56 | 1.00 | 12734 | 1.00 | n/a | N/N | N/N |

sg13g2_dlhq_1 in the kit's own Liberty (typ, first slew index, 5 fF): 177.4 ps against our bench's 161.4 ps.

Against the HRLD paper, Table 2 (22 nm): which of RFC and HRLD is smaller (compared, not gated).

| metric | paper | ours (X1) | |
|---|---|---|---|
| delay_ps | hrld | rfc | differs |
| area_um2 | rfc | rfc | agrees |
| power_uw | rfc | rfc | agrees |
| dapp | rfc | rfc | agrees |

## slow

| cell | netlist | D->Q ps | x | area um2 | x | power uW | x | DAPP | x | DNU ceiling fC | SNU tol/rec | DNU tol/rec |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| dice_x1 | extracted | 824.1 | 3.24 | 137.89 | 4.47 | 7.35 | 3.52 | 835182 | 51.09 | n/a | Y/Y | N/N |
| dice_x2 | extracted | 801.7 | 3.16 | 140.31 | 4.55 | 7.60 | 3.64 | 854724 | 52.28 | n/a | Y/Y | N/N |
| hrld_x1 | extracted | 545.9 | 2.15 | 217.73 | 7.06 | 9.94 | 4.76 | 1181072 | 72.24 | 17.6 @10ns | Y/Y | Y/Y |
| hrld_x2 | extracted | 525.5 | 2.07 | 220.15 | 7.14 | 10.15 | 4.87 | 1174705 | 71.86 | n/a | Y/Y | Y/Y |
| hrldf_x1 | extracted | 1048.1 | 4.13 | 229.82 | 7.45 | 13.16 | 6.31 | 3169493 | 193.87 | n/a | Y/Y | Y/Y |
| hrldf_x2 | extracted | 1023.3 | 4.03 | 232.24 | 7.53 | 13.42 | 6.43 | 3190424 | 195.15 | n/a | Y/Y | Y/Y |
| rfc_x1 | extracted | 381.0 | 1.50 | 118.54 | 3.84 | 4.85 | 2.32 | 218899 | 13.39 | n/a | Y/Y | N/N |
| rfc_x2 | extracted | 372.5 | 1.47 | 125.80 | 4.08 | 5.16 | 2.47 | 241737 | 14.79 | n/a | Y/Y | N/N |
| tmr_x1 | extracted | 369.9 | 1.46 | 91.93 | 2.98 | 4.89 | 2.34 | 166287 | 10.17 | n/a | Y/N | N/N |
| tmr_x2 | extracted | 371.6 | 1.46 | 94.35 | 3.06 | 4.84 | 2.32 | 169795 | 10.39 | n/a | Y/N | N/N |
| sg13g2_dlhq_1 | extracted | 254.0 | 1.00 | 30.84 | 1.00 | 2.09 | 1.00 | 16348 | 1.00 | n/a | N/N | N/N |

sg13g2_dlhq_1 in the kit's own Liberty (slow, first slew index, 5 fF): 274.6 ps against our bench's 254.0 ps.

Against the HRLD paper, Table 2 (22 nm): which of RFC and HRLD is smaller (compared, not gated).

| metric | paper | ours (X1) | |
|---|---|---|---|
| delay_ps | hrld | rfc | differs |
| area_um2 | rfc | rfc | agrees |
| power_uw | rfc | rfc | agrees |
| dapp | rfc | rfc | agrees |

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
