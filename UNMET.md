# Unmet figures

One row per figure that an open issue asks for and the library does not meet yet: what, the goal,
what it measures now, and the command that measures it. CI prints this list at the end of every
run (`python -m keddun.unmet`); `make release` tags a version only when it holds no row.
A figure leaves the list in the commit that meets it, with the measurement in that commit's report.

| id | issue | what | goal | measured now | command |
|---|---|---|---|---|---|
| ci-time | #13 | both README commands on 2 cores (`taskset -c 0,1`) | <= 30 min (bound 60) | not measured yet on this layout of stages | `taskset -c 0,1 bash .ci/run` on a fresh clone |
| dffr | #14 | keddun_dffr_x1/x2: HRLD master-slave flip-flop with async reset, all views | exist, signed off | not built | `make cells` |
| dffr-yosys | #14 | dfflibmap maps $_DFF_PN0_ and $_DFF_P_ onto dffr | mapped | no flip-flop in the library | `make test` |
| dffr-area | #14 | dffr_x1 area against sg13g2_dfrbp_1 | <= 3.5x (stretch 3x) | not built | `keddun table` |
| dffr-clkq | #14 | dffr_x1 CLK->Q against sg13g2_dfrbp_1, typ and slow | <= 1.5x | not built | `keddun table` |
| dffr-dnu | #14 | dffr_x1 all-pair DNU ceiling, both clock phases | as hrld_x1's | not built | `keddun inject dffr_x1 --pairs all --corner all` |
| gates | #15 | nand2/3, nor2/3, and2, or2, aoi21, oai21, aoi22, xor2, xnor2, mux2, inv_4, buf_4, clock buffer | exist, signed off | not built | `make cells` |
| gcd | #15 | ORFS gcd synthesised onto Keddun cells, routed at >= 60 % util, kit DRC/LVS, STA every corner, equivalence | signed off, report/gcd.md | not built (no gates, no flip-flop) | `make gcd` |
| generator | #16 | diffusion-sharing generator (P/N rows, shared gate columns, no partition-and-join) | every cell rebuilt on it | cells still partitioned (hrld_x1: 22 diffusion islands for 38 devices) | `make cells` |
| width-hrld_x1 | #16 | hrld_x1 width | <= 16.32 um (stretch 15.36) | 30.24 um | `keddun cell hrld_x1` |
| width-hrld_x2 | #16 | hrld_x2 width | <= 20.16 um | 40.80 um | `keddun cell hrld_x2` |
| width-hrldf_x1 | #16 | hrldf_x1 width | <= 23.52 um | 41.28 um | `keddun cell hrldf_x1` |
| width-hrldf_x2 | #16 | hrldf_x2 width | <= 26.88 um | 54.24 um | `keddun cell hrldf_x2` |
| width-rfc_x1 | #16 | rfc_x1 width | <= 12.96 um | 14.88 um | `keddun cell rfc_x1` |
| prefix | #16 | every cell named keddun_NAME in GDS, LEF, Liberty, Verilog, CDL | all cells | none carry it | `make cells` |
| shiftreg-util | #16 | shiftreg16 with a kit-style strap PDN, kit DRC clean and LVS match | >= 70 % utilisation | 33 %, ring-only PDN | `make block` |
| shiftreg-time | #16 | OpenROAD time of shiftreg16 against a kit-cell block of the same size | <= 2x | kit-cell block not built | `make block` |
| write-inv1 | #17 | every latch writes at its Liberty mpw and setup from inv_1 and sg13g2_inv_1 at max_capacitance, every corner | all latches | hrld_x1 needs 0.36-0.77 ns GATE from sg13g2_inv_1 at typ (Liberty mpw 0.212 ns) | `make test` |
| max-cap | #17 | max_capacitance and max_transition on every pin | every pin | none | `make lib` |
| d-cap | #17 | D pin capacitance of the X1 latches | <= 3 fF | hrld_x1 D drives the rings directly | `make lib` |
| q-buffer | #17 | Q driven by an output stage, never a storage node | every latch | hrld Q is a storage node | `keddun logic --all` |
| dnu-30fc | #17 | hrld_x1 all-pair DNU ceiling on its extracted netlist, both stored values | >= 30 fC typ, >= 20 fC slow | 19.2 fC typ / 16.0 fC slow (issue's measurement, weakest pair I2+I6) | `keddun inject hrld_x1 --pairs all --corner all` |
| dnu-x2 | #17 | hrld_x2 DNU ceiling never below hrld_x1's | x2 >= x1 | 17.9 / 14.0 fC against 19.2 / 16.0 fC | `keddun inject hrld_x2 --pairs all --corner all` |
| rail-keepout | #16 | no metal above Metal1 within 0.50 um of a rail's centre (strap via stacks land anywhere) | every cell | dffr_x1, dffr_x2 drawn with a 0.25 um keep-out (their pieces need 11 over-the-cell Metal4 tracks, 10 fit outside 0.50 um); flow.merge_lef refuses them under a strap PDN | `keddun cell dffr_x1` |
