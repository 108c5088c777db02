# Unmet figures

One row per figure that an open issue asks for and the library does not meet yet: what, the goal,
what it measures now, and the command that measures it. CI prints this list at the end of every
run (`python -m keddun.unmet`); `make release` tags a version only when it holds no row.
A figure leaves the list in the commit that meets it, with the measurement in that commit's report.

| id | issue | what | goal | measured now | command |
|---|---|---|---|---|---|
| ci-time | #13 | both README commands on 2 cores (`taskset -c 0,1`) | <= 30 min (bound 60) | 8 cores (shared): make 24 min 15 s, make test 20 min 36 s, 245 CPU-min in all, i.e. over 2 h on 2 cores (Liberty regeneration 92 CPU-min, make 84 CPU-min, pytest 43 CPU-min) | `taskset -c 0,1 bash .ci/run` on a fresh clone |
| dffr-dnu | #14 | dffr_x1 all-pair DNU ceiling, both clock phases, extracted | as hrld_x1's | not measured (switch level: 240 pairs x 2 values recover in both phases; the inject bench holds either phase) | `keddun inject dffr_x1 --pairs all --corner all` |
| dffr-area | #14 | dffr_x1 area against sg13g2_dfrbp_1 (52.62 um2) | <= 3.5x (stretch 3x) | 481.4 um2 = 9.15x (95.52 um wide: partitioned layout) | `keddun cell dffr_x1` |
| dffr-clkq | #14 | dffr_x1 CLK->Q against sg13g2_dfrbp_1, typ and slow, extracted | <= 1.5x | typ 2.08/2.40x, slow 2.09/2.27x (rise/fall, sizing bench from inv_1; schematic 0.98/1.13x: the 95 um wires) | `python3 bench/sizing/run.py dffr` |
| dffr-compare | #14 | dffr_x1 beside sg13g2_dfrbp_1 in report/compare.md (area, CLK->Q, setup, hold, power, leakage, Qcrit) | a table | CLK->Q and area in the sizing bench only | `keddun table` |
| dffr-lib | #14 | Liberty of dffr_x1/x2 at every corner (ff group, clear, setup/hold, recovery/removal, mpw) | characterised from the extracted netlists | dffr_x1, dffr_x2 not in lib/: on the extracted dffr_x1 the typ setup search found no passing point at one point of the kit's 4x4 grid (its schematic passes every point); so the flops are untimed, and Yosys maps onto dffr only with the hand-written test Liberty (tests/test_dffr.py) | `keddun lib --extracted --cells dffr_x1 --corner typ` |
| dffr-reset16 | #14 | a reset device on every storage node of both rings | 16 of 16 | 8 (the TG nodes; the split-inverter nodes follow, no fight); 16 needs 12 over-the-cell tracks | `keddun cell dffr_x1` with cellgen FF_RESET_ODD = True |
| dffr-drive | #14 | Liberty of dffr with D, CLK and RESET_B driven through a real cell | all three | D through inv_1; CLK and RESET_B ideal ramps | `make lib` |
| dffr-block | #14 | a signed-off block uses the flip-flops | routed, kit DRC/LVS | none: dffr breaks the rail keep-out (rail-keepout), so merge_lef refuses it under the strap PDN | `make gcd` |
| gcd | #15 | ORFS gcd on Keddun gates + dffr: >= 60 % util, strap PDN, kit DRC/LVS, STA every corner, equivalence | signed off, report/gcd.md | stand-in cells (maj3 + latch flop, ring PDN): 63 %, DRT 0, kit DRC clean, LVS match, dsec/dprove equal, 0 mismatches; on the real cells blocked by dffr-block | `make gcd` |
| gcd-ci | #15 | `make gcd` inside CI | in CI, <= 10 min on 2 cores | not in CI; 14 min 27 s on 2 cores (stand-in cells, kit ORFS side 267 s) | `time make JOBS=2 gcd` |
| gen-fallback | #16 | every cell of <= 12 transistors on the diffusion-sharing generator keddun/gen (Metal1 only, closed rings, 2 on-grid access points, antenna) | every such cell | 14 of 27 (and TAP/FILL); aoi21_1 aoi22_1 ce2_x2 maj3_x1 nand2_2 nand3_1 nor2_1 nor2_2 nor3_1 oai21_1 or2_1 or2_2 xnor2_1 fall back to keddun/layout.py | `make cells`, `python -m keddun.gen.check` |
| generator | #16 | latches and flip-flops on a diffusion-sharing generator (no partition-and-join, no Metal3 or above, >= 75 % of Metal2 tracks free) | every sequential cell | partitioned pieces joined on Metal3/Metal4 (hrld, hrldf, dffr); rfc, tmr, dice flat on keddun/layout.py with Metal2 | `make cells` |
| width-hrld_x1 | #16 | hrld_x1 width | <= 16.32 um (stretch 15.36) | 43.68 um (input/output stages added, issue 17) | `keddun cell hrld_x1` |
| width-hrld_x2 | #16 | hrld_x2 width | <= 20.16 um | 44.16 um | `keddun cell hrld_x2` |
| width-hrldf_x1 | #16 | hrldf_x1 width | <= 23.52 um | 45.60 um | `keddun cell hrldf_x1` |
| width-hrldf_x2 | #16 | hrldf_x2 width | <= 26.88 um | 46.08 um | `keddun cell hrldf_x2` |
| width-rfc_x1 | #16 | rfc_x1 width | <= 12.96 um | 23.04 um | `keddun cell rfc_x1` |
| width-other | #16 | other cells no wider than before plus the ring side bars (2-3 sites) | every cell | dice_x1 10.08 -> 27.36 um, dice_x2 10.08 -> 27.84 um, tmr_x1 14.88 -> 17.76 um (stages); cgce2_x1 2.88 -> 5.76 um (keeper); inv_4 and clkbuf_4 +5/+4 sites on keddun/gen | `make cells` |
| prefix | #16 | every cell named keddun_NAME in GDS, LEF, Liberty, Verilog, CDL | all cells | none carry it | `make cells` |
| rail-keepout | #16 | no metal above Metal1 within 0.50 um of a rail's centre (strap via stacks land anywhere) | every cell | dffr_x1, dffr_x2 drawn with a 0.25 um keep-out (their pieces need 11 over-the-cell Metal4 tracks, 10 fit outside 0.50 um); flow.merge_lef refuses them under a strap PDN | `keddun cell dffr_x1` |
| pin-access | #16 | each signal pin >= 2 access points on the routing grid inside the pin | every cell | keddun/gen cells only | `python -m keddun.gen.check` |
| antenna | #16 | ANTENNAGATEAREA / ANTENNADIFFAREA on every signal pin | every cell | keddun/gen cells only | `make cells` |
| ring | #16 | closed ntap1/ptap1 rings whose side bars merge with the neighbour's; TAP/FILL1 closed | every cell | keddun/gen cells closed (side bars 0.185 um inside the edge, not merged); TAP/FILL1 ptap rail bar only; keddun/layout.py cells: tap strips under the rails | `python -m keddun.gen.check` |
| site-sym | #16 | SITE SYMMETRY Y in tech/keddun_tall_site.lef, as the kit's | Y | X Y (the cell LEFs say Y) | `keddun tech` |
| shiftreg-time | #16 | OpenROAD time of shiftreg16 against the kit-cell block of the same structure, same run | <= 2x | 18.1x (238.9 s vs 13.2 s; 27x on another run), nearly all detailed routing | `make block` |
| write-inv1 | #17 | every sequential cell writes at its Liberty mpw and setup from inv_1 and sg13g2_inv_1 at max_capacitance, every corner | all latches and flip-flops | none of 60 cases (10 latches x 3 corners x 2 drivers, D and GATE loaded with 300 fF): every latch fails 0->1 at its own Liberty setup (36 cases only that, 24 also 1->0); at 300 fF D's transition is 1.4 ns and the Liberty setup_rise interpolates to about 0 (hrld_x1 typ -0.051 ns) between the 0.5 and 2.5 ns indices, whose 2.5 ns column was measured with inv_1's fastest edge (0.45 ns): optimistic for slow D edges | `python -m keddun.writecheck` |
| dnu-30fc | #17 | hrld_x1 all-pair DNU ceiling, extracted, both stored values, 10 ns window | >= 30 fC typ, >= 20 fC slow | 24.21 fC typ / 18.95 fC slow / >= 50 fC fast (weakest I2+I6, 5.78 um; Q-only 29.43 / 24.03 fC; was 19.07 / 15.97 fC before the input/output stages) | `keddun inject hrld_x1 --pairs all --corner all` |
| dnu-x2 | #17 | hrld_x2 DNU ceiling never below hrld_x1's | x2 >= x1 | not measured on the cells with stages | `keddun inject hrld_x2 --pairs all --corner all` |
| dnu-table | #17 | all-pair DNU ceiling stated in data/dnu_ceiling.json for every latch and flip-flop | every sequential cell | hrld_x1 only | `python3 scripts/inject_latches.py --record` |
| mpw-setup | #17 | a write at min_pulse_width with D at its setup, fastest slew | writes | hrld_x1 typ 1->0 failed from an ideal source (mpw 0.155 ns, setup 0.204 ns, schematic Liberty) | `python -m keddun.writecheck --cells hrld_x1 --drivers ideal --corners typ` |
