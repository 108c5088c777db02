# Liberty regeneration CPU (issue 20)

`python -m keddun.characterize --extracted --jobs 3 --compare lib`, 46 cells x typ/slow/fast on
the klayout-pex netlists of one build of main, same machine (8 cores shared), one run each.
Before: main at 6d13579. After: the searches from the grid neighbours' edges, hold inside
the setup runs' bracket, one DC operating point per timing-check job as .nodeset.

| | before | after | ratio |
|---|---|---|---|
| run, user+sys | 5633 CPU-s (31.5 min wall) | 4366 CPU-s (24.3 min wall) | 1.29 |
| setup/hold D rising (16 points x 30 cell-corners) | 1346 | 706 | 1.91 |
| setup/hold D falling | 1188 | 720 | 1.65 |
| GATE min pulse width | 418 | 310 | 1.35 |
| arcs (7x7 delay/transition/power), unchanged benches | 2311 | 2258 | 1.02 |
| leakage/pin caps | 160 | 166 | 0.96 |
| inv_1 driver calibration | 206 | 200 | 1.03 |

Job rows: the summed `s cpu` of the log. Pass/fail runs counted on the committed tables' edges
(offline, the same search code on step functions at those edges): 9414 before, 6687 after. A
pass/fail run on a plain bench spends ~20 % in dynamic gmin stepping for its operating point
(direct Newton fails on these decks); from the .nodeset it converges in a few steps.
--compare with the previous lib/: 0 differences at each corner (largest move: a setup 6.8 ps,
0.88 of its 7 ps + 1 % tolerance; arc tables within 0.1 of theirs).

Why the arcs stay (52 % of the run now): 75 % of an arc run's CPU is PSP103 evaluation
(`perf` on hrld_x1: psp103.osdi eval + libm), i.e. Newton iterations x devices, and the
iterations sit where trtol=1 puts time points on the edges. Against 10x finer runs:
- trtol 3 instead of 1 (hrld_x1 schematic, slews 0/3/6): 5 % less CPU, delay error 0.3 -> 0.6 %,
  transition 6 -> 13 %. A 25 ps step floor (extracted): 0-12 % less CPU, delay error
  0.9 -> 2.0 % (inv_1), 1.3 -> 2.6 % (nand2_1), transition 4 -> 6 % (hrld_x1).
- the 1 ns first phase (the DC point) cut to 0.1 ns: inv_1 energies move 1.6 %, beyond the
  1 % tolerance, while its trapezoid energies are 24 % off the finer run (nand2_1 15 %), so a
  change of that kind cannot be shown truer; 0.5 ns state phases (hrld_x1 schematic): 6 %
  fewer iterations, values move 0.6 %.
- state-setting GATE edges at the side slew (hrld_x1 extracted, slews 3/5/6): 6 % less, values
  move up to 0.6 %.
- several loads as instances on one deck: every instance is evaluated at the union of all
  instances' time points, and the output edges differ per load. Measured, the D->Q row at
  slew index 3 (7 loads, typ, extracted): hrld_x1 2.06 CPU-s as 7 runs, 2.95 s as one deck
  of 7 at the largest load's step (9.94 s at the smallest load's); inv_1 0.06 / 0.08 / 0.35 s.

Per cell (CPU-s, before / after):

| cell | typ CPU-s before / after | slow | fast | all corners | ratio |
|---|---|---|---|---|---|
| hrldf_x2 | 239.8 / 190.7 | 233.2 / 187.0 | 226.1 / 179.3 | 699 / 557 | 1.26 |
| hrldf_x1 | 226.0 / 172.6 | 219.9 / 184.1 | 217.9 / 164.9 | 664 / 522 | 1.27 |
| hrld_x2 | 197.6 / 121.8 | 193.9 / 139.4 | 180.9 / 132.3 | 572 / 394 | 1.45 |
| rfc_x2 | 192.3 / 142.3 | 188.1 / 136.4 | 182.0 / 151.0 | 562 / 430 | 1.31 |
| hrld_x1 | 179.3 / 126.0 | 181.4 / 133.6 | 179.6 / 120.3 | 540 / 380 | 1.42 |
| rfc_x1 | 173.2 / 129.0 | 186.0 / 137.8 | 174.0 / 128.8 | 533 / 396 | 1.35 |
| tmr_x1 | 127.1 / 91.8 | 136.2 / 98.0 | 119.0 / 92.5 | 382 / 282 | 1.35 |
| tmr_x2 | 129.5 / 97.7 | 120.3 / 86.1 | 119.7 / 98.6 | 370 / 282 | 1.31 |
| dice_x2 | 101.0 / 69.7 | 112.7 / 74.8 | 96.8 / 67.1 | 311 / 212 | 1.47 |
| dice_x1 | 102.3 / 66.8 | 99.3 / 70.2 | 79.5 / 59.5 | 281 / 196 | 1.43 |
| cgce2_x2 | 18.7 / 19.4 | 20.4 / 18.0 | 23.4 / 21.4 | 62 / 59 | 1.06 |
| cgce2_x1 | 14.4 / 16.3 | 17.3 / 16.5 | 15.5 / 15.6 | 47 / 48 | 0.98 |
| mux2_1 | 13.6 / 14.2 | 14.7 / 13.0 | 15.4 / 15.9 | 44 / 43 | 1.01 |
| maj3_x2 | 12.8 / 13.2 | 13.4 / 13.0 | 16.2 / 15.0 | 42 / 41 | 1.03 |
| aoi22_1 | 13.3 / 14.0 | 14.0 / 12.4 | 14.6 / 14.6 | 42 / 41 | 1.02 |
| maj3_x1 | 10.8 / 12.8 | 10.0 / 10.5 | 16.3 / 12.4 | 37 / 36 | 1.04 |
| xor2_1 | 9.2 / 9.5 | 9.5 / 9.5 | 12.2 / 10.7 | 31 / 30 | 1.04 |
| nor3_1 | 9.6 / 9.7 | 9.4 / 9.7 | 11.9 / 11.1 | 31 / 30 | 1.01 |
| aoi21_1 | 8.2 / 9.0 | 9.1 / 7.9 | 9.6 / 9.5 | 27 / 26 | 1.02 |
| xnor2_1 | 8.1 / 8.3 | 7.9 / 8.6 | 10.8 / 10.0 | 27 / 27 | 1.00 |
| nand3_1 | 9.0 / 8.8 | 7.8 / 8.0 | 9.1 / 9.3 | 26 / 26 | 0.99 |
| oai21_1 | 7.9 / 7.1 | 7.1 / 7.5 | 8.1 / 8.7 | 23 / 23 | 0.99 |
| or2_2 | 6.6 / 6.7 | 6.8 / 7.2 | 8.5 / 7.8 | 22 / 22 | 1.01 |
| ce2_x2 | 6.3 / 6.7 | 6.2 / 7.8 | 8.1 / 7.2 | 21 / 22 | 0.95 |
| nor2_2 | 6.2 / 6.6 | 6.8 / 7.0 | 7.2 / 7.5 | 20 / 21 | 0.96 |
| nand2_2 | 6.8 / 6.1 | 6.0 / 5.7 | 6.6 / 6.7 | 19 / 18 | 1.05 |
| and2_2 | 5.4 / 5.6 | 6.8 / 5.1 | 6.6 / 7.4 | 19 / 18 | 1.04 |
| or2_1 | 6.1 / 5.6 | 5.5 / 5.8 | 7.1 / 7.0 | 19 / 18 | 1.02 |
| setf_x2 | 5.0 / 5.4 | 5.7 / 5.4 | 6.7 / 6.6 | 17 / 17 | 1.00 |
| clkbuf_4 | 4.1 / 4.5 | 5.2 / 4.5 | 5.1 / 5.3 | 14 / 14 | 1.01 |
| buf_4 | 4.1 / 4.5 | 5.0 / 4.5 | 5.2 / 5.2 | 14 / 14 | 1.01 |
| setf_x1 | 4.0 / 4.5 | 4.2 / 4.4 | 5.9 / 4.7 | 14 / 14 | 1.04 |
| nor2_1 | 4.3 / 4.6 | 4.3 / 5.1 | 5.3 / 5.6 | 14 / 15 | 0.91 |
| and2_1 | 4.4 / 4.6 | 4.1 / 4.4 | 5.3 / 5.3 | 14 / 14 | 0.97 |
| ce2_x1 | 3.6 / 5.5 | 4.6 / 4.8 | 5.2 / 5.3 | 13 / 16 | 0.86 |
| nand2_1 | 4.5 / 4.0 | 4.4 / 4.0 | 4.3 / 4.4 | 13 / 12 | 1.06 |
| inv_4 | 3.6 / 3.9 | 5.0 / 3.8 | 4.5 / 4.5 | 13 / 12 | 1.07 |
| buf_2 | 2.2 / 3.2 | 3.5 / 3.3 | 3.9 / 3.9 | 10 / 10 | 0.92 |
| inv_2 | 1.5 / 1.7 | 2.5 / 2.7 | 3.0 / 3.2 | 7 / 8 | 0.92 |
| inv_1 | 1.2 / 1.4 | 2.2 / 2.5 | 3.0 / 2.9 | 6 / 7 | 0.94 |
| tielo | 0.5 / 0.8 | 0.8 / 0.7 | 0.9 / 0.8 | 2 / 2 | 0.96 |
| tiehi | 0.5 / 0.8 | 0.6 / 0.6 | 0.7 / 0.8 | 2 / 2 | 0.82 |

## Second round (issue 20, after issue 21's benches)

Issue 21 made every latch check dearer (ideal ramps at the pins, every storage node read, the
mpw passing a 1-then-0 write and a single write of each value, with D at its setup and 10/20 ps
earlier): its whole-library run took 7524 CPU-s before the single writes and about 1500 more with
them. Three cuts, none of which changes an index, threshold, criterion or the 6 ps resolution:

- **Seeded searches** (`--seed lib`, in `make lib` and the sign-off): each setup, hold and mpw
  search probes first at the committed bracket's passing end, then one step below it. An edge
  that has not moved costs 2 runs; a moved one is searched out (tests/test_char_seed.py).
- **The single write of 1 is not run twice**: it is the first write of the mpw's 1-then-0 run
  (the same DC point, close, pulse, D edge, read time and test), so it is read from that run.
- **Quiet settles**: 0.3 ns after a pass/fail run's last input edge the run stops, lifts
  ngspice's step limit and resumes to its read 1.5 ns later.

hrld_x1 at typ (extracted, one worker; pass/fail runs counted, CPU-s of the simulations):

| job | before: runs / CPU-s | seeded + one write less: runs / CPU-s | + quiet settles: points per run |
|---|---|---|---|
| setup/hold, D rising (16 points) | 126 / 29.9 | 66 / 18.0 | 240 -> 196 |
| setup/hold, D falling | 129 / 31.3 | 66 / 16.2 | 237 -> 190 |
| GATE mpw (4 GATE slews) | 174 / 90.5 | 109 / 48.0 | 428 -> 373 |

The quiet settles, A/B on the same 20 open-bench and 4 mpw runs, interleaved, six times: typ
7.7 / 6.4 / 5.4 s -> 4.9 / 5.5 / 4.4 s, slow median 6.6 -> 5.5 s (CPU time on this machine
moves by 20 % between identical runs); the same outcome in all 24 runs. `keddun lib --cells
hrld_x1 --corner typ`: 197.6 -> 135.7 CPU-s.

Tried and not kept: coarser arc benches. hrld_x1, inv_1, nand2_1 and aoi22_1 at typ, slews
0/3/6 x loads 0/3/6, against a 10x finer run (STEPS_PER_RAMP 3000, STEPS_PER_PHASE 400, 0.1 ps
floor): the committed bench (300 / 40) took hrld_x1 10.2 CPU-s with delay 0.20 %, slew 4.2 %,
energy 1.9 % off the fine run; 100 / 20 took 7.8 CPU-s with 0.23 / 6.1 / 3.2 %; on the gates it
saved 0-30 % and doubled inv_1's energy error (24.4 -> 51.8 %; nand2_1 15.2 -> 33.9 %). The
committed bench's internal energies of the small gates are themselves 15-24 % off the fine run
(keddun.resim's power tolerance is 25 %).

The same points, other tolerances: ngspice reltol 1e-3 instead of 1e-4 took hrld_x1 6.7 instead
of 8.8 CPU-s and moved inv_1's delays 6.2 % (0.9 % now), nand2_1's 4.9 % (1.3 %) off the fine
run; trtol 3 instead of 1 saved 0-8 % with 2-3x the delay and slew errors. The arcs are at their
floor for the accuracy they were validated at.

Tried and not kept: lifting the step limit in the arcs' DC and state phases as well. hrld_x1's
arc runs took 4 % fewer points and no less CPU (the points that cost are on the measured edges),
and inv_1's slews moved 1-2 % (the step history at the first edge changes).

Whole library, 46 cells x typ/slow/fast, extracted, `--seed lib --compare lib`, 6 workers on a
machine shared with two other jobs: **7021 CPU-s** (6943 user + 78 sys), 1727 s wall; per job
kind (summed job CPU): setup/hold 1131, mpw 2077, arcs 3363, leakage and pin caps 435. 0
differences at each corner from the committed `lib/`; 24 of the 120 mpw entries moved by 3-6 ps
(at most one search step), and `lib/` is now that run. keddun.resim's latch checks on it (9
latches whose tables moved x 3 corners: setup, hold, mpw): 135 entries, 0 failing.
