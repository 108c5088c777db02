# Unmet figures

One row per figure that an open issue asks for and the library does not meet yet, and one row per
cell, view, check or damaged copy that an open issue asks for and that is not built yet: what, the
goal, what it measures (or holds) now, and the command that measures it. Each row names the smallest
open issue that asks for it (the rows of the umbrella issues 13-17 now belong to issues 20-32), so the
list is empty only when everything asked for is built. CI prints this list at the end of every
run (`python -m keddun.unmet`); `make release` tags a version only when it holds no row.
A figure leaves the list in the commit that meets it, with the measurement in that commit's report.

| id | issue | what | goal | measured now | command |
|---|---|---|---|---|---|
| char-3x | #20 | every Liberty corner regenerated (46 cells x typ, slow, fast, extracted), same indices, thresholds and 6 ps search | >= 3x cheaper than 87 CPU-min (<= 29 CPU-min) | 4433 CPU-s = 73.9 CPU-min (`make lib JOBS=6` at 6f38577 on this 8-core machine, seeded from lib/, every probe on the 6 ps grid; 5366 CPU-s on 5 workers at e577479 on the previous extraction). CI no longer regenerates it (issue 37: the manifest proves lib/, the sample of 4 cells x 3 corners costs 9.6 CPU-min); `make release` does. The 7x7 arcs alone exceed the goal: 75 % of an arc run is PSP103 evaluation on the measured edges, and every cheaper arc bench tried moved values 1-2 % (bench/char_cpu.md) | `make lib` |
| gen-router | #22 | Metal2 in keddun/gen's router (vertical, on the 0.48 um tracks, Via1 from the kit's via rules) at a high cost, for the bigger cells of the next steps | built | the negotiated-congestion router is built on GatPoly and Metal1 (keddun/gen/route.py negotiate: A*, history costs, at most 16 rounds, stops after 4 without fewer conflicts, fixed net order; tests/test_gen.py: gen_split_c in 6 sites negotiated, 8 with one round); Metal2 is not offered to it yet | `python -m keddun.gen.check` |
| gen-fallback | #22 | every cell of <= 12 transistors on keddun/gen (Metal1 only, closed rings, 2 on-grid access points, antenna) | every such cell | 20 of 27 (and TAP/FILL); the crossing-node rule and its fall-back are gone; 7 named in keddun.gen.dispatch.NOT_YET stay on keddun/layout.py: maj3_x1, nand3_1, nor3_1, xnor2_1 (no placement of gen's search routes: 8 column orders x 4 spreads x 4 strip trims), oai21_1 (5.76 um in 57 CPU-s on gen, at the 60 CPU-s limit; layout.py 3.84 um), or2_2 (6.72 um in 131 CPU-s on gen; layout.py 4.80 um), setf_x2 (6.72 um in 53-77 CPU-s on gen, over the limit under make -j8; layout.py 5.76 um; it was on gen at 7.20 um before) | `make cells && python -m keddun.gen.check` |
| width-small | #22 | every cell of <= 12 transistors no wider than at the issue's start (7b3b03c) plus the ring side bars (1 site) where it had none | every such cell | aoi22_1 4.80 -> 6.72 um, ce2_x2 2.88 -> 4.80 um, or2_1 3.84 -> 4.80 um on keddun/gen (its one row of poly contacts between a row and its ring's mid bar walls outputs in: gen routes them only with 2-4 spreads); the other 17 gen small cells are as wide or narrower (inv_4 5.28 -> 3.36, buf_4 5.76 -> 3.84 um), aoi21_1 nand2_2 nor2_1 nor2_2 and the NOT_YET cells one site wider (the ring) | `make cells` |
| layout-cpu | #22 | no cell over 60 CPU-s of layout (`keddun cell`, build/cells/NAME/layout.cpu) | every cell | every keddun/gen cell under it (python -m keddun.gen.check fails one over it); keddun/layout.py's partitioned cells over it under make -j8: hrldf_x2 113.5, hrldf_x1 86.3 CPU-s (hrld_x2 58.8, dffr_x1/x2 49): their end pieces are laid out again for the cell edges for every piece order tried (the ring keep-out); ranking the orders on the pieces as built and redrawing only the best one's ends was tried and left hrld_x1 unroutable | `make cells` |
| ring | #22 | closed ntap1/ptap1 rings whose side bars sit flush with the cell edge and merge with the neighbour's; TAP/FILL closed the same way; ring cost per cell in sites in the README | every cell | the 20 keddun/gen small cells and TAP/FILL1/2/4 closed, side bars centred on the edge, merging abutted with themselves, FILL1 and TAP (python -m keddun.gen.check: rings merge yes); the 24 keddun/layout.py cells keep clear of a neighbour's bars (devices 0.335 um from the edge) but draw none, only the tap strips under the rails, so they have no closed ring: maj3_x1 nand3_1 nor3_1 xnor2_1 oai21_1 or2_2 setf_x2 (gen-fallback), mux2_1 xor2_1 cgce2_x1 cgce2_x2 maj3_x2 dice_x1 dice_x2 (#23), rfc_x1 rfc_x2 tmr_x1 tmr_x2 (#26), hrld_x1 hrld_x2 hrldf_x1 hrldf_x2 (#27), dffr_x1 dffr_x2 (#29) | `python -m keddun.gen.check` |
| pin-access | #22 | each signal pin >= 2 access points on the routing grid inside the pin | every cell | the 20 keddun/gen small cells: every pin >= 2 (python -m keddun.gen.check, from the LEF); not the 7 NOT_YET cells (maj3_x1 nand3_1 nor3_1 xnor2_1 oai21_1 or2_2 setf_x2) nor the other keddun/layout.py cells (0 on-grid points on most pins) | `python -m keddun.gen.check` |
| antenna | #22 | ANTENNAGATEAREA / ANTENNADIFFAREA on every signal pin | every cell | the 20 keddun/gen small cells, measured through every Metal1/Cont/GatPoly hop and equal to the netlist's gate area (tests/test_antenna.py); not the 7 NOT_YET cells (maj3_x1 nand3_1 nor3_1 xnor2_1 oai21_1 or2_2 setf_x2) nor the other keddun/layout.py cells | `make cells` |
| gen-place30 | #23 | placement past 8 columns (exhaustive when small, CP-SAT or Euler trails above) and every cell of <= 30 transistors on keddun/gen: mux2_1, xor2_1, cgce2_x1/x2, maj3_x2, dice_x1/x2 | every such cell, Metal2 on >= 75 % free tracks, nothing above Metal2, rings, pins, antenna | drawn by keddun/layout.py (Metal2 and Metal3, dice Metal4; 20-69 % of Metal2 tracks free; no ring, no antenna) | `make cells && python -m keddun.gen.check` |
| width-dice | #23 | dice_x1 / dice_x2 width | <= 12.96 / 13.44 um (0.45 um per transistor) | 27.36 / 27.84 um (24 Activ islands for 28 transistors) | `keddun cell dice_x1` |
| width-other | #23 | every other cell no wider than before plus the ring side bars | every cell | dice_x1 10.08 -> 27.36 um, dice_x2 10.08 -> 27.84 um, tmr_x1 14.88 -> 18.24 um (stages, ring keep-out); cgce2_x1 2.88 -> 6.24 um (keeper, ring keep-out) | `make cells` |
| metal-damage | #23 | damaged copies: Metal2 over more than 25 % of a cell's tracks; Metal3 in a cell | each caught | not built | `pytest tests/test_gen.py` |
| prefix | #24 | every cell named keddun_NAME in GDS, LEF, Liberty, Verilog, CDL, datasheet title; one name map; short names accepted by the CLI | all cells | none carry it | `make cells` |
| site-sym | #24 | SITE SYMMETRY Y in tech/keddun_tall_site.lef, as the kit's | Y | X Y (the cell LEFs say Y) | `keddun tech` |
| sta-two-libs | #24 | OpenSTA reads our Liberty together with the kit's sg13g2_stdcell Liberty with no name clash or warning (a test); damaged copies: an unprefixed cell in one view, two views disagreeing on a name, a kit cell renamed with our prefix (XOR) | a test | not built (inv_1, nand2_1, buf_2 clash) | `pytest tests/test_views.py` |
| hold-clk-arc | #39 | setf_x1/x2 and cgce2_x1/x2: a Liberty CLK -> Y arc (the clock-gated stages pass A when CLK opens) and its specify path | characterised at every corner, specify path back | the characteriser times them with the clock open (no CLK arc: setf's Y a three_state, cgce2's arcs at CLK=0 NCK=1 only); keddun.specify (issue 38) found the Verilog's `(posedge CLK => (Y +: A))` / `(negedge CLK => (Y -: A))` without an arc, so the Verilog carries the data paths only until the Liberty has the arc | `keddun lib --cells setf_x1 --corner typ` |
| char-scratch | #39 | `keddun lib` leaves nothing half-written or behind: its per-worker deck folders under build/spice removed when it ends well, results.pkl written atomically, its pool cancelled on a failure | built | each worker leaves a folder in build/spice and results.pkl is written in place (found by issue 38's bad-input work); keddun/characterize.py is not edited outside a Liberty change: any edit of its code moves every manifest fingerprint and costs the whole `make lib` (74 CPU-min), so it waits for issue 39's regeneration | `make lib && ls build/spice` |
| dffr-lib | #25 | Liberty of dffr_x1/x2 at every corner (ff group, clear, setup/hold, recovery/removal, mpw) from the extracted netlists | characterised | dffr_x1, dffr_x2 not in lib/: on the extracted dffr_x1 the typ setup search found no passing point at one point of the kit's 4x4 grid (its schematic passes); the flops are untimed, and Yosys maps onto dffr only with the hand-written test Liberty (tests/test_dffr.py) | `keddun lib --extracted --cells dffr_x1 --corner typ` |
| dffr-drive | #25 | Liberty of dffr with D, CLK and RESET_B as the table claims (D through a real cell or an ideal ramp of the index slew at the pin) | all three | the benches are built (D, CLK and RESET_B ideal ramps of the index slew at the pins, plain gate inputs; setup/recovery + a step and the CLK low/high and RESET_B mpw with the other edge there; tests/test_characterize.py ff tests on tests/cases/char_dffr.sp); dffr_x1/x2 not characterised (dffr-lib) | `make lib` |
| dffr-resim | #25 | each new flop entry type compared with an independent ngspice run (CLK->Q, clear, setup, hold, recovery, removal, mpw per cell), each with a damaged Liberty copy caught | every entry type | not built | `pytest tests/test_characterize.py` |
| dffr-writecheck | #25 | keddun.writecheck of dffr_x1/x2: written at exactly their Liberty setup and CLK mpw from inv_1 and sg13g2_inv_1 at every corner, with a 0.9x copy per case that must fail (issue 21 asks it of the flops too; it needs their Liberty) | every flop case | not built: no flop Liberty yet (dffr-lib); keddun.writecheck and keddun.resim have no CLK-edge bench | `python -m keddun.writecheck --tight` |
| dffr-yosys | #25 | Yosys maps $_DFF_PN0_ and $_DFF_P_ onto dffr from the real Liberty (no internal cell left) and OpenSTA times every register of a small RTL | a test on lib/ | only with the hand-written test Liberty | `pytest tests/test_dffr.py` |
| dffr-compare | #25 | dffr_x1/x2 beside sg13g2_dfrbp_1 in report/compare.md (area, CLK->Q, setup, hold, power, leakage) at typ and slow; datasheets | a table | CLK->Q and area in the sizing bench only | `keddun table` |
| gen-rfc-tmr | #26 | rfc_x1/x2 and tmr_x1/x2 on keddun/gen in one row: nothing above Metal2, >= 75 % of Metal2 tracks free, 0.50 um keep-out, merging rings, 2 access points and antenna on every pin, <= 60 CPU-s | 4 cells | flat on keddun/layout.py: rfc_x1 Metal3 over the cell, 11 of 49 Metal2 tracks free, 56 gates for 42 transistors, D and GATE with 0 on-grid access points, no ring | `keddun cell rfc_x1` |
| width-rfc_x1 | #26 | rfc_x1 width | <= 18.72 um (0.45 um per transistor) | 23.52 um (23.04 before the ring keep-out, issue 22) | `keddun cell rfc_x1` |
| width-tmr_x1 | #26 | tmr_x1 width on keddun/gen | <= 21.60 um (0.45 um per transistor) | 18.24 um on keddun/layout.py (not on gen; 17.76 before the ring keep-out) | `keddun cell tmr_x1` |
| pairs-apart-rfc-tmr | #26 | the storage-node pairs that fail first in rfc's and tmr's injection study placed apart, spacing reported | placed and reported | reported, not placed apart (issue 28's study, data/dnu_ceiling.json): rfc_x1/x2 weakest N1+N2 0.64 um apart (10.53 / 8.30 fC typ/slow on x1), tmr_x1 B3+S3 and tmr_x2 B2+S2 1.66 um apart (6.09 / 4.50 fC on x1) | `keddun inject rfc_x1 --pairs all --corner typ,slow` |
| gen-hrld | #27 | hrld_x1/x2 and hrldf_x1/x2 on keddun/gen (no partition-and-join): nothing above Metal2, >= 75 % Metal2 tracks free, keep-out, rings, 2 access points and antenna on every pin, <= 60 CPU-s | 4 cells | partitioned pieces joined on Metal3/Metal4 (15-24 % of Metal2 tracks free, 0 antenna entries, D and GATE with 0-1 usable access points, no ring) | `keddun cell hrld_x1` |
| width-hrld_x1 | #27 | hrld_x1 width | <= 22.56 um (0.45 um per transistor; stretch 0.40) | 43.20 um (input/output stages added, issue 17) | `keddun cell hrld_x1` |
| width-hrld_x2 | #27 | hrld_x2 width | <= 23.40 um (0.45 um per transistor) | 43.68 um | `keddun cell hrld_x2` |
| width-hrldf_x1 | #27 | hrldf_x1 width | <= 27.84 um (0.45 um per transistor) | 45.60 um | `keddun cell hrldf_x1` |
| width-hrldf_x2 | #27 | hrldf_x2 width | <= 28.80 um (0.45 um per transistor) | 46.08 um | `keddun cell hrldf_x2` |
| plain-grid | #27 | the block flow on the template's grid alone (Metal1 0.42 um, Metal2 0.48 um): the half-pitch Metal2 grid and per-pin Metal1 tracks removed; shiftreg16 >= 75 % under the strap PDN, kit DRC/LVS, STA every corner | built | the flow adds a 0.24 um Metal2 grid and per-pin Metal1 tracks | `make block` |
| shiftreg-time | #27 | OpenROAD time of shiftreg16 against the kit-cell block of the same structure, same run | <= 2x | 8.00x-10.26x over six runs of `python -m keddun flow shiftreg16` on ed0b1be's library on an 8-core shared machine, 2 OpenROAD threads (ours 92.4-118.1 s, the kit cells' 10.2-12.8 s), nearly all detailed routing; a wall-time figure, so not in the committed report/shiftreg16.md: each run writes it to build/flow/shiftreg16/times.tsv | `make block`, then build/flow/shiftreg16/times.tsv |
| pairs-apart-hrld | #27 | hrld's DNU-weak pairs (I2+I6, I4+QI) placed apart, spacing beside each pair, the ceiling re-measured | placed and reported | I2+I6 3.38 um apart on the partitioned layout (5.78 before the ring keep-out moved its pieces) | `keddun inject hrld_x1 --pairs all --corner all` |
| inject-scratch | #30 | `keddun flow` stages its outputs (an interrupted or failed run leaves no half-written report) | built | it checks its output paths first and ends every child on SIGINT/SIGTERM (issue 38), but writes its report and run folder in place; `keddun inject` stages its reports and removes its deck folders since issue 28 | `keddun flow shiftreg16` interrupted |
| dffr-dnu | #28 | dffr_x1/x2 on the extracted netlists, each clock phase (master holding, slave holding), typ and slow: Qcrit, all-pair DNU ceiling, Q-only, permanent-upset charge, Q-wrong time at 48 fC, recorded in data/dnu_ceiling.json and in report/compare.md's flip-flop rows and ranked answer | measured | not measured: 16 storage nodes, 120 pairs x 2 phases x 2 stored values = 480 pair-cases; a 4-node subset on the schematic took 500 CPU-s (about 20 CPU-s a pair-case), so about 2.7 CPU-h per flop and corner in its one ngspice session, longer than this session had left after the latches (132 CPU-min for every latch and dlhq_1 at typ and slow); and the bench does not hold the extracted dffr_x1 yet: `keddun inject dffr_x1 --corner typ --pairs none` stops at its settled check, clk0 phase (slave holding, master following D), x1.mi1 at 0.965 V when the strike comes (1.8 ns, D turned at 1.2 ns), so T_DATA/T_INJ need a longer settle for the flop; report/compare.md's flip-flop rows read n/a and none qualifies in the ranked answer (switch level: 240 pairs x 2 values recover in both phases) | `keddun inject dffr_x1 --corner typ,slow --record` |
| inject-cost | #28 | one latch, one corner, every node and pair | <= 8 CPU-min (same window, pulse and resolution) | met for hrld_x1 (6.2 typ / 7.3 slow CPU-min, was 23.1 with the old stepping on the same search), hrld_x2, rfc_x1/x2, dice_x1/x2 (0.9-6.6 CPU-min a corner); not for hrldf_x1 (8.5), hrldf_x2 (8.9), tmr_x1 (11.6), tmr_x2 (11.9 CPU-min a corner, mean of typ and slow: more nodes and pairs, 7-8 nodes); `/usr/bin/time` of `keddun inject NAME --corner typ,slow --jobs 2` at 5e109a8 | `keddun inject tmr_x1 --pairs all --corner typ` |
| generator | #29 | every cell on keddun/gen; keddun/layout.py and its partition-and-join code deleted; Cell, POWER, RoutingError live in gen | layout.py gone | partitioned pieces joined on Metal3/Metal4 (hrld, hrldf, dffr); rfc, tmr, dice flat on keddun/layout.py with Metal2 | `make cells` |
| rail-keepout | #29 | no metal above Metal1 within 0.50 um of a rail's centre (strap via stacks land anywhere) | every cell | dffr_x1, dffr_x2 drawn with a 0.25 um keep-out (their pieces need 11 over-the-cell Metal4 tracks, 10 fit outside 0.50 um); flow.merge_lef refuses them under a strap PDN | `keddun cell dffr_x1` |
| dffr-area | #29 | dffr_x1 area against sg13g2_dfrbp_1 (52.62 um2), one row on gen | <= 5x (stretch 4x); width <= 55.68 um (0.45 um per transistor) | 479.0 um2 = 9.10x (95.04 um wide: partitioned layout) | `keddun cell dffr_x1` |
| dffr-clkq | #29 | dffr_x1 CLK->Q against sg13g2_dfrbp_1, typ and slow, extracted | <= 1.5x | typ 2.08/2.40x, slow 2.09/2.27x (rise/fall, sizing bench from inv_1; schematic 0.98/1.13x: the 95 um wires) | `python3 bench/sizing/run.py dffr` |
| dffr-reset16 | #29 | a reset device on every storage node of both rings, or the measured reason it is not needed | 16 of 16 or the study | 8 (the TG nodes; the split-inverter nodes follow, no fight); 16 needs 12 over-the-cell tracks | `keddun cell dffr_x1 with cellgen FF_RESET_ODD = True` |
| gcd | #30 | ORFS gcd on Keddun gates + dffr only: >= 60 % util, strap PDN, plain grid, kit DRC/LVS, STA every corner, equivalence, beside the kit's gcd | signed off, report/gcd.md | stand-in cells (maj3 + latch flop, ring PDN): 63 %, DRT 0, kit DRC clean, LVS match, dsec/dprove equal, 0 mismatches; on the real cells blocked by dffr-lib and rail-keepout | `make gcd` |
| gcd-ci | #30 | `make gcd` inside CI | in CI, <= 10 min on 2 cores | not in CI; 14 min 27 s on 2 cores (stand-in cells, kit ORFS side 267 s) | `time make JOBS=2 gcd` |
| gcd-report-view | #30 | `make gcd` writes its report as a view under build/views (like every other generated report), never into the clone | no tracked or new file in the clone after `make gcd` | keddun/gcd.py writes report/gcd.md into the repo (its --report default), so `make gcd` leaves a new file that `make`'s tracked-file check and the views check would name (found while building the views proof, issue 37; gcd is not in CI) | `make gcd && git status --porcelain` |
| dffr-block | #30 | a signed-off block uses the flip-flops under the strap PDN | routed, kit DRC/LVS | none: dffr breaks the rail keep-out (rail-keepout), so merge_lef refuses it under the strap PDN | `make gcd` |
| gcd-sdc-test | #30 | a test compares the block's SDC (period, I/O delays, derates), limits (max_transition, max_capacitance, max_fanout) and corner/RC pairs with the README, each with a copy just past its value; damaged copies: a kit cell swapped in; a halved clock period reported as a violation | a test | not built | `pytest tests/test_gcd.py` |
| dnu-30fc | #31 | hrld_x1 all-pair DNU ceiling, extracted, both stored values, 10 ns window | >= 30 fC typ, >= 20 fC slow | 21.61 fC typ / 17.64 fC slow / 53.11 fC fast (weakest I2+I6, 3.38 um; Q-only 27.57 / 23.10 fC; issue 28's stepping and 0.25 fC search; 24.21 / 18.95 fC before the ring keep-out; 19.07 / 15.97 fC before the input/output stages); hrldf_x2 reaches 32.60 fC at typ but 18.36 at slow | `keddun inject hrld_x1 --pairs all --corner typ,slow,fast` |
| dnu-x2 | #31 | hrld_x2 DNU ceiling never below hrld_x1's, every corner | x2 >= x1 | typ and slow equal (21.61 / 17.64 fC, the same I2+I6); fast 52.21 fC (I4+I6) against hrld_x1's 53.11: 0.9 fC below; every other X2 at or above its X1 at typ and slow (dice equal, rfc, tmr, hrldf above) | `keddun inject hrld_x2 --pairs all --corner fast` |
| dnu-study | #31 | a sizing and layout study in bench/sizing of why I2+I6 and I4+QI recover slowly (which device fights which, which capacitance and restoring current set the recovery time) | written, with figures | not written | `python3 bench/sizing/run.py hrld` |
| qnul-cell | #32 | qnul_x1 (the second seed's QNU-tolerant latch) in cells/qnul.sp with the stages and its sizing reasons; on keddun/gen, kit DRC/LVS alone and abutted, extracted, Liberty every corner, Verilog, datasheet | a signed-off cell | not built | `keddun cell qnul_x1` |
| qnul-logic | #32 | keddun logic: the document's claims (cases 1a, 1b, 1c, 2; both stored values) pair by pair beside its statements | every case | not built | `keddun logic --all` |
| qnul-inject | #32 | keddun inject qnul_x1: Qcrit, 10 ns ceiling, permanent-upset charge, Q-wrong time, GDS spacing per pair; 3- and 4-node upsets on the node sets the document names | typ and slow | not built | `keddun inject qnul_x1 --pairs all --corner typ,slow` |
| qnul-compare | #32 | qnul_x1 beside hrld_x1 and dlhq_1 in every column of report/compare.md and in the ranked answer | written | not built | `keddun table` |
