# bench/sizing — why the cell widths are what they are

`cellgen.py` writes `cells/*.sp` (flat M lines, one `.subckt` per drive) and the two damaged
test netlists; `run.py` builds ngspice decks around that text in `build/sizing/` (M lines become
X calls because the kit's `sg13_lv_*` models are subcircuits; the kit's `.spiceinit` is copied
beside them) and checks each sizing decision against a limit.

    python3 bench/sizing/cellgen.py          # regenerate cells/*.sp (--check: compare only)
    python3 bench/sizing/run.py              # every check (strike sweep is slow: ~1-20 min)
    python3 bench/sizing/run.py inv hrld     # some checks: tie inv ce2 maj3 setf hrld strike latches latches_x2 stages

tests/test_cells.py runs `tie inv ce2 maj3 setf hrld latches` (~15-30 s) and the strike sweep;
tests/test_writecheck_bench.py runs the `stages` rows of hrld_x1 and the same checks on the old
hrld_x1 (tests/cases/writecheck_hrld_old.sp), which they must fail.

## Port orders (all cells)

| cell | ports |
|---|---|
| inv_1, inv_2, buf_2 | A Y VDD VSS |
| tiehi / tielo | L_HI VDD VSS / L_LO VDD VSS |
| ce2_x1/_x2 | A B Y VDD VSS |
| cgce2_x1/_x2 | A B CLK NCK Y VDD VSS (drives Y only while CLK=0, NCK=1) |
| maj3_x1/_x2 | A B C Y VDD VSS (Y = MAJ, non-inverting) |
| setf_x1/_x2 | A CLK NCK Y VDD VSS (Y = A, drives only while CLK=1, NCK=0) |
| hrld, hrldf, rfc, dice, tmr _x1/_x2 | D GATE Q VDD VSS (transparent while GATE=1; GATE->NCK->CLK inside) |

## Results (tt corner, 1.2 V, 27 C)

```
tiehi L_HI V at 10 uA load (want > 1.15)                                1.168 ok
tielo L_LO V at 10 uA load (want < 0.05)                                0.012 ok
inv_1 FO4 tphl ps                                                      44.310 
inv_1 FO4 tplh ps                                                      43.899 
inv_1 tplh/tphl (want 0.85..1.15)                                       0.991 ok
kit sg13g2_inv_1 tplh/tphl (reference)                                  1.211 
ce2_x1 FO4 tphl ps                                                     88.542 
ce2_x1 FO4 tplh ps                                                     90.095 
ce2_x1 tplh/tphl (want 0.8..1.25)                                       1.018 ok
cgce2_x1 (hold-enabled) FO4 tphl ps                                   154.322 
cgce2_x1 (hold-enabled) FO4 tplh ps                                   155.262 
cgce2_x1 tplh/tphl (want 0.8..1.25)                                     1.006 ok
maj3_x1 FO4 A->Y rise ps                                              130.976 
maj3_x1 FO4 A->Y fall ps                                              130.940 
maj3_x1 rise/fall (want 0.75..1.33)                                     1.000 ok
setf_x1 widest filtered glitch ps (8 fF load; want >= 20)             100.000 ok
setf_x1 A->Y rise ps (8 fF)                                           173.609 
setf_x1 A->Y fall ps (8 fF)                                           176.260 
hrld_x1 D->Q rise ps (D from inv_1, FO4)                              246.053 ok
hrld_x1 D->Q fall ps (D from inv_1, FO4)                              255.626 ok
hrld_x1 holds 1 vs D: min Q V (glitch; want > 0.95)                     1.198 ok
hrld_x1 holds 0 vs D: max Q V (glitch; want < 0.25)                     0.001 ok
hrld_x1 internal nodes not full-swing/opposite in the holds:            0.000 ok
hrld_x2 D->Q rise ps (D from inv_1, FO4)                              240.133 ok
hrld_x2 D->Q fall ps (D from inv_1, FO4)                              250.601 ok
hrld_x2 holds 1 vs D: min Q V (glitch; want > 0.95)                     1.198 ok
hrld_x2 holds 0 vs D: max Q V (glitch; want < 0.25)                     0.001 ok
hrld_x2 internal nodes not full-swing/opposite in the holds:            0.000 ok
rfc_x1 D->Q rise ps (D from inv_1, FO4)                               226.797 ok
rfc_x1 D->Q fall ps (D from inv_1, FO4)                               233.741 ok
rfc_x1 holds 1 vs D: min Q V (glitch; want > 0.95)                      1.199 ok
rfc_x1 holds 0 vs D: max Q V (glitch; want < 0.25)                      0.001 ok
rfc_x1 internal nodes not full-swing/opposite in the holds:             0.000 ok
dice_x1 D->Q rise ps (D from inv_1, FO4)                              287.777 ok
dice_x1 D->Q fall ps (D from inv_1, FO4)                              359.720 ok
dice_x1 holds 1 vs D: min Q V (glitch; want > 0.95)                     1.200 ok
dice_x1 holds 0 vs D: max Q V (glitch; want < 0.25)                     0.000 ok
dice_x1 internal nodes not full-swing/opposite in the holds:            0.000 ok
tmr_x1 D->Q rise ps (D from inv_1, FO4)                               253.316 ok
tmr_x1 D->Q fall ps (D from inv_1, FO4)                               251.730 ok
tmr_x1 holds 1 vs D: min Q V (glitch; want > 0.95)                      1.199 ok
tmr_x1 holds 0 vs D: max Q V (glitch; want < 0.25)                      0.002 ok
tmr_x1 internal nodes not full-swing/opposite in the holds:             0.000 ok
hrldf_x1 D->Q rise ps (D from inv_1, FO4)                             487.143 ok
hrldf_x1 D->Q fall ps (D from inv_1, FO4)                             481.700 ok
hrldf_x1 holds 1 vs D: min Q V (glitch; want > 0.95)                    1.196 ok
hrldf_x1 holds 0 vs D: max Q V (glitch; want < 0.25)                    0.001 ok
hrldf_x1 internal nodes not full-swing/opposite in the holds:           0.000 ok
rfc_x2 D->Q rise ps (D from inv_1, FO4)                               221.535 ok
rfc_x2 D->Q fall ps (D from inv_1, FO4)                               229.503 ok
rfc_x2 holds 1 vs D: min Q V (glitch; want > 0.95)                      1.199 ok
rfc_x2 holds 0 vs D: max Q V (glitch; want < 0.25)                      0.001 ok
rfc_x2 internal nodes not full-swing/opposite in the holds:             0.000 ok
dice_x2 D->Q rise ps (D from inv_1, FO4)                              286.159 ok
dice_x2 D->Q fall ps (D from inv_1, FO4)                              366.536 ok
dice_x2 holds 1 vs D: min Q V (glitch; want > 0.95)                     1.200 ok
dice_x2 holds 0 vs D: max Q V (glitch; want < 0.25)                     0.000 ok
dice_x2 internal nodes not full-swing/opposite in the holds:            0.000 ok
tmr_x2 D->Q rise ps (D from inv_1, FO4)                               252.094 ok
tmr_x2 D->Q fall ps (D from inv_1, FO4)                               250.395 ok
tmr_x2 holds 1 vs D: min Q V (glitch; want > 0.95)                      1.199 ok
tmr_x2 holds 0 vs D: max Q V (glitch; want < 0.25)                      0.002 ok
tmr_x2 internal nodes not full-swing/opposite in the holds:             0.000 ok
hrldf_x2 D->Q rise ps (D from inv_1, FO4)                             479.976 ok
hrldf_x2 D->Q fall ps (D from inv_1, FO4)                             475.531 ok
hrldf_x2 holds 1 vs D: min Q V (glitch; want > 0.95)                    1.197 ok
hrldf_x2 holds 0 vs D: max Q V (glitch; want < 0.25)                    0.001 ok
hrldf_x2 internal nodes not full-swing/opposite in the holds:           0.000 ok
hrld_x1 shortest GATE pulse writing 0->1, 1->0, D from inv_1 50 ps before, ps (want <= 300)    175.000 ok
hrld_x1 same from an ideal D source, ps (reference)                   167.500 
hrld_x1 D pin cap fF (want <= 3 on X1)                                  2.294 ok
hrld_x2 shortest GATE pulse writing 0->1, 1->0, D from inv_1 50 ps before, ps (want <= 300)    190.000 ok
hrld_x2 D pin cap fF (want <= 3 on X1)                                  2.294 ok
rfc_x1 shortest GATE pulse writing 0->1, 1->0, D from inv_1 50 ps before, ps (want <= 300)    145.000 ok
rfc_x1 D pin cap fF (want <= 3 on X1)                                   2.294 ok
dice_x1 shortest GATE pulse writing 0->1, 1->0, D from inv_1 50 ps before, ps (want <= 300)    257.500 ok
dice_x1 D pin cap fF (want <= 3 on X1)                                  2.294 ok
tmr_x1 shortest GATE pulse writing 0->1, 1->0, D from inv_1 50 ps before, ps (want <= 300)    137.500 ok
tmr_x1 D pin cap fF (want <= 3 on X1)                                   2.294 ok
hrldf_x1 shortest GATE pulse writing 0->1, 1->0, D from inv_1 50 ps before, ps (want <= 700)    505.000 ok
hrldf_x1 D pin cap fF (want <= 3 on X1)                                 2.294 ok
hrld_x1 stored 1, 30 fC: 16 SNU/DNU cases, unrecovered                  0.000 ok
hrld_x1 stored 0, 30 fC: 16 SNU/DNU cases, unrecovered                  0.000 ok
```
(strike rows: 12 ns window, i.e. every node back within 0.1 V of its value 10.3-10.5 ns after the
strike; with a 2.5 ns window <I2,I6> stored 0 and <I4,Q> both stored values were still recovering.)

Time step: the table is from runs whose largest internal step was ngspice's default, the 1 ps
print step. The decks now set one per kind (`TMAX_*` in run.py: 2 ps for the strikes, 10 ps for
the write-pulse bisection and the cgce2 hold walk, 5 ps for the rest; `tie`, `inv` and `dffr_set`
keep ngspice's default, `inv` because tests/test_safety_limits.py needs its deck to last), each
chosen against 1 ps runs of every deck of its kind and of the damaged copies. No verdict moved;
delays move by at most 0.31 ps (hrld_x1 D->Q 246.053/255.626 -> 246.028/255.694, ce2_x1
88.542/90.095 -> 88.453/90.012), ratios by at most 0.002 (none of the table's in its printed
digits), the D pin caps by at most 0.004 fF (2.294 -> 2.290-2.295), and the widest filtered
glitch, the shortest write pulses and the strike rows not at all. Each constant's comment gives
its moves.

Sweeps that chose the numbers (FO4 tplh/tphl): inv 0.55/0.90 -> 1.11, 0.50/0.95 -> 0.99;
ce2 0.55/0.90 -> 1.22, 0.50/1.00 -> 1.02; cgce2 0.70/1.00 -> 1.46, 0.50/1.00 -> 1.00.
Split-inverter fight level (P and N both on): P 0.55 -> 0.57 V, 0.575 -> ~0.61 V, 0.65 -> 0.71 V
(N 0.30). HRLD write settle from an inv_2 driver: CE 0.50/1.00 -> ~550 ps, 0.30/0.60 -> ~300 ps.
hrldf filter stage 2: 2 legs fail to write, 3 legs marginal (Q 0.63 V glitch), 4 legs clean.

## Latch input and output stages (issue 17)

Every latch drives its own write TGs and its own Q: D -> IN1 (N 0.40/P 0.75, the only gate on D)
-> DN -> IN2 (N 0.50/P 0.95) -> DM -> IN3 (N 0.50/P 0.95 x3) -> DI = NOT D -> TGs; the node the
TGs write directly (HRLD/RFC QI = the paper's Q, DICE X1) -> OUT (N 0.50/P 0.95, x2 in X2) -> Q.
TMR has no fight at the TGs' polarity to fix: D -> IN1 -> IN3 -> DI = D, Q = OUT(voter QB).
hrldf: IN1 -> the SET filter (its stage 2, 4 legs, plays IN3). The latch rows above are all
driven from an inv_1 now (before: inv_2 on D, because from an inv_1 the HRLD ring did not flip).

Choices (tt, hrld_x1, D from inv_1, Q FO4; D->Q rise/fall ps; shortest write pulse = GATE 50-50
width writing 0->1 and 1->0 with D's driver switching 50 ps before the pulse):

| stages | D->Q ps | shortest write ps | why not |
|---|---|---|---|
| IN1 inv_1, IN2 inv_2 (DI = D), OUT on I7 | 349 / 341 | - | Q waits for I4 and I6 to flip INV4 |
| same, buffer QI -> OUT1 -> QN -> OUT2 | 271 / 256 | - | QN is driven from state only: inject counts it as a storage node |
| same, OUT on I3 | 286 / 305 | - | the split inverter INV2 is slow to drive OUT |
| IN1, IN2 inv_1, IN3 x2 (DI = NOT D), OUT on QI | 270 / 288 | 212.5 | |
| IN1, IN2 0.30/0.55, IN3 x2 | 287 / 300 | 220.0 | |
| IN1, IN2 inv_1, IN3 x3, OUT on QI (chosen) | 246 / 256 | 175.0 | |

IN1 0.50/0.95 put 2.89 fF on D (bench `stages`, charge over a full ramp, GATE 0 and 1); 0.40/0.75
gives 2.29 fF, room for the extracted wiring under the 3 fF goal. DICE is written through X1 and
X3 only (both are gates of X2 and X4): a TG pair on X2/X4 needs a NOT-D net that drives no gate
(DN gates IN2, so DN on a TG sits on a loop through the TGs and counts as storage in `keddun
logic` and `keddun inject`). The old hrld_x1 (D on the TGs, Q = ring node): D cap > 3 fF and from
an inv_1 the shortest write is > 300 ps (tests/test_writecheck_bench.py).
