# Latch comparison

Bench: D ramp 31 ps (0-100 %), load 5 fF, delay = mean of D->Q rise and fall while transparent; power = average supply power with GATE at 100 MHz and D changing every other cycle (activity 0.5); DAPP = delay x area x power. Ratios are to sg13g2_dlhq_1 measured with the same bench. Qcrit = smallest critical charge of any node or pair (`keddun inject`, tau 5/50 ps); `n/a` = inject not run for that cell/corner.

## typ

| cell | netlist | D->Q ps | x | area um2 | x | power uW | x | DAPP | x | Qcrit fC | pairs rec. | SNU tol/rec | DNU tol/rec |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| dice_x1 | extracted | 114.1 | 0.71 | 50.80 | 1.65 | 3.43 | 1.34 | 19884 | 1.56 | 5.8 | NO | Y/Y | N/N |
| dice_x2 | extracted | 108.5 | 0.67 | 50.80 | 1.65 | 3.75 | 1.46 | 20653 | 1.62 | 5.7 | NO | Y/Y | N/N |
| hrld_x1 | extracted | 41.2 | 0.26 | 152.41 | 4.94 | 6.73 | 2.63 | 42338 | 3.32 | 11.7 | yes | Y/Y | Y/Y |
| hrld_x2 | extracted | 27.1 | 0.17 | 205.63 | 6.67 | 10.13 | 3.96 | 56500 | 4.44 | 16.8 | yes | Y/Y | Y/Y |
| hrldf_x1 | extracted | 482.2 | 2.99 | 208.05 | 6.75 | 15.91 | 6.22 | 1595981 | 125.33 | 11.8 | yes | Y/Y | Y/Y |
| hrldf_x2 | extracted | 474.7 | 2.94 | 273.37 | 8.86 | 18.22 | 7.13 | 2364335 | 185.67 | 16.8 | yes | Y/Y | Y/Y |
| rfc_x1 | extracted | 26.7 | 0.17 | 75.00 | 2.43 | 3.55 | 1.39 | 7088 | 0.56 | 8.7 | NO | Y/Y | N/N |
| rfc_x2 | extracted | 17.3 | 0.11 | 96.77 | 3.14 | 4.55 | 1.78 | 7626 | 0.60 | 12.9 | NO | Y/Y | N/N |
| tmr_x1 | extracted | 109.8 | 0.68 | 75.00 | 2.43 | 4.62 | 1.81 | 38060 | 2.99 | 6.2 | NO | Y/N | N/N |
| tmr_x2 | extracted | 106.3 | 0.66 | 75.00 | 2.43 | 4.64 | 1.82 | 37006 | 2.91 | 6.5 | NO | Y/N | N/N |
| sg13g2_dlhq_1 | extracted | 161.4 | 1.00 | 30.84 | 1.00 | 2.56 | 1.00 | 12734 | 1.00 | 6.4 | NO | N/N | N/N |

sg13g2_dlhq_1 in the kit's own Liberty (typ, first slew index, 5 fF): 177.4 ps against our bench's 161.4 ps.

Against the paper's Table 2 (seed 000, 22 nm): which of RFC and HRLD is smaller (compared, not gated).

| metric | paper | ours (X1) | |
|---|---|---|---|
| delay_ps | hrld | rfc | differs |
| area_um2 | rfc | rfc | agrees |
| power_uw | rfc | rfc | agrees |
| dapp | rfc | rfc | agrees |

## slow

| cell | netlist | D->Q ps | x | area um2 | x | power uW | x | DAPP | x | Qcrit fC | pairs rec. | SNU tol/rec | DNU tol/rec |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| dice_x1 | extracted | 182.4 | 0.72 | 50.80 | 1.65 | 2.76 | 1.32 | 25617 | 1.57 | 4.3 | NO | Y/Y | N/N |
| dice_x2 | extracted | 173.9 | 0.68 | 50.80 | 1.65 | 3.02 | 1.45 | 26652 | 1.63 | 4.2 | NO | Y/Y | N/N |
| hrld_x1 | extracted | 69.4 | 0.27 | 152.41 | 4.94 | 5.49 | 2.63 | 58039 | 3.55 | 8.9 | yes | Y/Y | Y/Y |
| hrld_x2 | extracted | 45.8 | 0.18 | 205.63 | 6.67 | 8.22 | 3.94 | 77469 | 4.74 | 13.3 | yes | Y/Y | Y/Y |
| hrldf_x1 | extracted | 792.0 | 3.12 | 208.05 | 6.75 | 12.91 | 6.19 | 2127133 | 130.11 | 9.0 | yes | Y/Y | Y/Y |
| hrldf_x2 | extracted | 781.7 | 3.08 | 273.37 | 8.86 | 14.76 | 7.07 | 3154265 | 192.94 | 12.8 | yes | Y/Y | Y/Y |
| rfc_x1 | extracted | 42.8 | 0.17 | 75.00 | 2.43 | 2.88 | 1.38 | 9261 | 0.57 | 6.2 | yes | Y/Y | N/N |
| rfc_x2 | extracted | 28.2 | 0.11 | 96.77 | 3.14 | 3.68 | 1.76 | 10027 | 0.61 | 9.6 | NO | Y/Y | N/N |
| tmr_x1 | extracted | 176.3 | 0.69 | 75.00 | 2.43 | 3.74 | 1.79 | 49387 | 3.02 | 4.6 | NO | Y/N | N/N |
| tmr_x2 | extracted | 169.7 | 0.67 | 75.00 | 2.43 | 3.75 | 1.80 | 47657 | 2.92 | 4.8 | NO | Y/N | N/N |
| sg13g2_dlhq_1 | extracted | 254.0 | 1.00 | 30.84 | 1.00 | 2.09 | 1.00 | 16348 | 1.00 | 4.9 | NO | N/N | N/N |

sg13g2_dlhq_1 in the kit's own Liberty (slow, first slew index, 5 fF): 274.6 ps against our bench's 254.0 ps.

Against the paper's Table 2 (seed 000, 22 nm): which of RFC and HRLD is smaller (compared, not gated).

| metric | paper | ours (X1) | |
|---|---|---|---|
| delay_ps | hrld | rfc | differs |
| area_um2 | rfc | rfc | agrees |
| power_uw | rfc | rfc | agrees |
| dapp | rfc | rfc | agrees |
