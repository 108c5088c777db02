# Latch comparison

Bench: D ramp 31 ps (0-100 %), load 5 fF, delay = mean of D->Q rise and fall while transparent; power = average supply power with GATE at 100 MHz and D changing every other cycle (activity 0.5); DAPP = delay x area x power. Ratios are to sg13g2_dlhq_1 measured with the same bench. Qcrit = smallest critical charge of one node (ends wrong or Q crosses VDD/2); DNU ceiling = largest charge per node at which every pair of storage nodes recovers, both stored values, judged the stated time after the strike (`keddun inject`, tau 5/50 ps); `n/a` = inject not run for that cell/corner.

## typ

| cell | netlist | D->Q ps | x | area um2 | x | power uW | x | DAPP | x | Qcrit fC | DNU ceiling fC | SNU tol/rec | DNU tol/rec |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| dice_x1 | extracted | 501.9 | 2.98 | 137.89 | 4.47 | 8.94 | 3.73 | 618692 | 49.62 | n/a | n/a | Y/Y | N/N |
| dice_x2 | extracted | 489.4 | 2.90 | 140.31 | 4.55 | 9.27 | 3.87 | 636615 | 51.05 | n/a | n/a | Y/Y | N/N |
| hrld_x1 | extracted | 333.7 | 1.98 | 220.15 | 7.14 | 12.44 | 5.19 | 913974 | 73.30 | n/a | 24.2 @10ns | Y/Y | Y/Y |
| hrld_x2 | extracted | 322.5 | 1.91 | 222.57 | 7.22 | 12.72 | 5.31 | 913082 | 73.22 | n/a | n/a | Y/Y | Y/Y |
| hrldf_x1 | extracted | 652.5 | 3.87 | 229.82 | 7.45 | 16.97 | 7.08 | 2545075 | 204.10 | n/a | n/a | Y/Y | Y/Y |
| hrldf_x2 | extracted | 635.9 | 3.77 | 232.24 | 7.53 | 17.32 | 7.22 | 2557780 | 205.12 | n/a | n/a | Y/Y | Y/Y |
| rfc_x1 | extracted | 234.0 | 1.39 | 116.12 | 3.76 | 5.97 | 2.49 | 162152 | 13.00 | n/a | n/a | Y/Y | N/N |
| rfc_x2 | extracted | 228.9 | 1.36 | 123.38 | 4.00 | 6.36 | 2.65 | 179480 | 14.39 | n/a | n/a | Y/Y | N/N |
| tmr_x1 | extracted | 229.7 | 1.36 | 89.51 | 2.90 | 6.06 | 2.53 | 124514 | 9.99 | n/a | n/a | Y/N | N/N |
| tmr_x2 | extracted | 240.9 | 1.43 | 91.93 | 2.98 | 6.24 | 2.60 | 138116 | 11.08 | n/a | n/a | Y/N | N/N |
| sg13g2_dlhq_1 | schematic | 168.6 | 1.00 | 30.84 | 1.00 | 2.40 | 1.00 | 12470 | 1.00 | n/a | n/a | N/N | N/N |

sg13g2_dlhq_1 in the kit's own Liberty (typ, first slew index, 5 fF): 177.4 ps against our bench's 168.6 ps.

Against the paper's Table 2 (seed 000, 22 nm): which of RFC and HRLD is smaller (compared, not gated).

| metric | paper | ours (X1) | |
|---|---|---|---|
| delay_ps | hrld | rfc | differs |
| area_um2 | rfc | rfc | agrees |
| power_uw | rfc | rfc | agrees |
| dapp | rfc | rfc | agrees |

## slow

| cell | netlist | D->Q ps | x | area um2 | x | power uW | x | DAPP | x | Qcrit fC | DNU ceiling fC | SNU tol/rec | DNU tol/rec |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| dice_x1 | extracted | 834.5 | 3.18 | 137.89 | 4.47 | 7.37 | 3.82 | 848140 | 54.27 | n/a | n/a | Y/Y | N/N |
| dice_x2 | extracted | 809.6 | 3.09 | 140.31 | 4.55 | 7.62 | 3.94 | 865280 | 55.36 | n/a | n/a | Y/Y | N/N |
| hrld_x1 | extracted | 548.2 | 2.09 | 220.15 | 7.14 | 10.14 | 5.25 | 1223752 | 78.30 | n/a | 19.0 @10ns | Y/Y | Y/Y |
| hrld_x2 | extracted | 529.4 | 2.02 | 222.57 | 7.22 | 10.36 | 5.37 | 1221283 | 78.14 | n/a | n/a | Y/Y | Y/Y |
| hrldf_x1 | extracted | 1076.2 | 4.10 | 229.82 | 7.45 | 13.79 | 7.14 | 3411973 | 218.30 | n/a | n/a | Y/Y | Y/Y |
| hrldf_x2 | extracted | 1047.6 | 3.99 | 232.24 | 7.53 | 14.07 | 7.28 | 3422886 | 219.00 | n/a | n/a | Y/Y | Y/Y |
| rfc_x1 | extracted | 381.0 | 1.45 | 116.12 | 3.76 | 4.85 | 2.51 | 214432 | 13.72 | n/a | n/a | Y/Y | N/N |
| rfc_x2 | extracted | 372.5 | 1.42 | 123.38 | 4.00 | 5.16 | 2.67 | 237087 | 15.17 | n/a | n/a | Y/Y | N/N |
| tmr_x1 | extracted | 369.9 | 1.41 | 89.51 | 2.90 | 4.89 | 2.53 | 161911 | 10.36 | n/a | n/a | Y/N | N/N |
| tmr_x2 | extracted | 388.7 | 1.48 | 91.93 | 2.98 | 5.03 | 2.61 | 179821 | 11.51 | n/a | n/a | Y/N | N/N |
| sg13g2_dlhq_1 | schematic | 262.3 | 1.00 | 30.84 | 1.00 | 1.93 | 1.00 | 15629 | 1.00 | n/a | n/a | N/N | N/N |

sg13g2_dlhq_1 in the kit's own Liberty (slow, first slew index, 5 fF): 274.6 ps against our bench's 262.3 ps.

Against the paper's Table 2 (seed 000, 22 nm): which of RFC and HRLD is smaller (compared, not gated).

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
| nand2_1 | sg13g2_nand2_1 | 16.93 | 7.26 | 2.33 | 85.8 | 93.5 | 0.92 | 0.355 | 0.245 | 1.45 |
| nand2_2 | sg13g2_nand2_2 | 16.93 | 10.89 | 1.56 | 66.4 | 72.5 | 0.92 | 0.558 | 0.460 | 1.21 |
| nand3_1 | sg13g2_nand3_1 | 21.77 | 9.07 | 2.40 | 99.4 | 116.3 | 0.85 | 0.551 | 0.355 | 1.55 |
| nor2_1 | sg13g2_nor2_1 | 14.52 | 7.26 | 2.00 | 90.2 | 100.8 | 0.89 | 0.350 | 0.251 | 1.39 |
| nor2_2 | sg13g2_nor2_2 | 24.19 | 10.89 | 2.22 | 69.7 | 79.4 | 0.88 | 0.638 | 0.486 | 1.31 |
| nor3_1 | sg13g2_nor3_1 | 26.61 | 9.07 | 2.93 | 105.7 | 134.4 | 0.79 | 0.602 | 0.377 | 1.60 |
| and2_1 | sg13g2_and2_1 | 19.35 | 9.07 | 2.13 | 139.2 | 125.1 | 1.11 | 0.658 | 0.636 | 1.03 |
| and2_2 | sg13g2_and2_2 | 24.19 | 10.89 | 2.22 | 132.5 | 131.2 | 1.01 | 0.885 | 1.013 | 0.87 |
| or2_1 | sg13g2_or2_1 | 19.35 | 9.07 | 2.13 | 134.0 | 134.3 | 1.00 | 0.589 | 0.630 | 0.93 |
| or2_2 | sg13g2_or2_2 | 21.77 | 10.89 | 2.00 | 129.5 | 144.5 | 0.90 | 0.811 | 1.022 | 0.79 |
| aoi21_1 | sg13g2_a21oi_1 | 19.35 | 9.07 | 2.13 | 96.3 | 125.9 | 0.76 | 0.476 | 0.284 | 1.68 |
| oai21_1 | sg13g2_o21ai_1 | 16.93 | 9.07 | 1.87 | 95.2 | 137.3 | 0.69 | 0.518 | 0.309 | 1.68 |
| aoi22_1 | sg13g2_a22oi_1 | 24.19 | 10.85 | 2.23 | 98.4 | 132.6 | 0.74 | 0.638 | 0.415 | 1.54 |
| xor2_1 | sg13g2_xor2_1 | 33.87 | 14.52 | 2.33 | 164.3 | 152.0 | 1.08 | 0.935 | 0.637 | 1.47 |
| xnor2_1 | sg13g2_xnor2_1 | 24.19 | 14.52 | 1.67 | 153.8 | 138.7 | 1.11 | 0.995 | 0.624 | 1.59 |
| mux2_1 | sg13g2_mux2_1 | 33.87 | 18.14 | 1.87 | 148.2 | 187.6 | 0.79 | 0.843 | 0.891 | 0.95 |
| inv_1 | sg13g2_inv_1 | 12.10 | 5.44 | 2.22 | 78.7 | 73.0 | 1.08 | 0.192 | 0.158 | 1.21 |
| inv_2 | sg13g2_inv_2 | 16.93 | 7.26 | 2.33 | 62.2 | 51.2 | 1.21 | 0.408 | 0.265 | 1.54 |
| inv_4 | sg13g2_inv_4 | 26.61 | 10.89 | 2.44 | 50.2 | 40.3 | 1.24 | 0.673 | 0.515 | 1.31 |
| buf_2 | sg13g2_buf_2 | 19.35 | 9.07 | 2.13 | 122.0 | 108.6 | 1.12 | 0.847 | 0.948 | 0.89 |
| buf_4 | sg13g2_buf_4 | 29.03 | 14.52 | 2.00 | 139.6 | 113.1 | 1.23 | 1.433 | 1.782 | 0.80 |
| clkbuf_4 | sg13g2_buf_4 | 26.61 | 14.52 | 1.83 | 118.8 | 113.1 | 1.05 | 1.430 | 1.782 | 0.80 |
