# Keddun

Keddun is a library of radiation-hardened latch cells for the IHP SG13G2 130 nm open PDK
(1.2 V, `sg13_lv_nmos`/`sg13_lv_pmos`, L = 0.13 um) and the Python 3.11 harness `keddun` that
lays them out, checks them with the kit's own DRC and LVS decks, extracts them, and measures
which double-node-upset (DNU) recoverable latch (HRLD, RFC, DICE, TMR, SETF+HRLD) belongs in a
space payload's registers, always beside the kit's unhardened `sg13g2_dlhq_1`. The cells sit on
their own tall template (12 tracks x 0.42 um = 5.04 um, site 0.48 um, every cell with its own
ntap/ptap guard ring), so they do not abut `sg13g2_stdcell`.

## Set-up on a fresh machine

```
make
make test
```

`make` creates `.venv` (Python 3.11: keddun, klayout, lclayout 0.0.18, pytest) and `.venv-kpex`
(Python 3.12: klayout-pex), then builds the library from source: the tech file, the Verilog, every
cell's layout (27, TAP and FILL included) with its kit LVS, one kit DRC run over every cell placed
apart and again abutted in a normal and a mirrored row, the merged LEF, every logic cell's
klayout-pex extraction, the switch-level report, and a picture of every layout
(`build/cells/NAME/NAME.png`, linked from its datasheet). `make test` runs `make` first (nothing
is rebuilt that is up to date) and then the sign-off (`python -m keddun.signoff`), which checks
what `make` built in this clone against the committed views and runs every other check. CI
(`.ci/run`) runs exactly these two commands on a clean clone and then prints the unmet-figures
list. Both keep `PDK_ROOT` as the machine sets it and force `PDK=ihp-sg13g2` (the machine's
default kit is sky130A, with which the kit's ngspice `.spiceinit` cannot find `psp103.osdi`).
`make` runs `nproc` jobs (`make JOBS=2` for fewer).

The long studies have their own targets: `make -j4 inject` (charge injection on every latch and
dlhq_1), `make lib` (Liberty, every corner), `make table`, `make doc`, `make block`.

## Unmet figures and releases

`UNMET.md` is the one list of figures that an open issue asks for and the library does not meet
yet (what, goal, measured now, the command that measures it). CI prints it at the end of every
run (`make unmet`); `make release` tags `v<version>` only when it holds no row, and otherwise
refuses and names the rows that hold it.

lctime (lclayout's characteriser) is not served by the package registry here, so every Liberty
file comes from our own ngspice benches (`keddun/characterize.py`), not from lctime.

## The user's workflow

| command | writes |
| --- | --- |
| `keddun tech --height-tracks 12 --out tech/sg13g2_tall.py` | lclayout tech file with every rule read from the kit's DRC deck (each line names its rule), plus `tech/keddun_tall_site.lef` (SITE) and `tech/keddun_tall_tracks.tcl` (OpenROAD tracks) |
| `keddun cell NAME` | `build/cells/NAME/`: GDS, LEF, kit DRC and LVS reports of one cell generated from `cells/*.sp` |
| `keddun logic --all` | switch-level SNU/DNU table of every latch beside the paper's Table 1 (`--json` for machine use) |
| `keddun inject NAME --pairs all --corner typ` | critical charge of every node and node pair, report + PNG in `build/cells/NAME/` |
| `keddun table --corners typ,slow` | delay, area, power and DAPP of every latch beside `sg13g2_dlhq_1` |

Any subcommand that is not built yet says so and exits 2. Every stage reads files and writes
files; the `Makefile` chains them (`make tech`, `make logic`, ...), so any stage reruns alone.

## Template (one source of truth: `keddun/tech.py`)

- Horizontal tracks at y = k x 0.42 um (k = 0..12); VSS rail on track 0, VDD on track 12,
  Metal1 rails 0.32 um wide (= 2 x (pitch - M1.a/2 - M1.b), so tracks 1 and 11 stay free).
- Vertical tracks (gate columns, Metal2) at x = k x 0.48 um; cell widths are multiples of 0.48 um.
- NWell and pSD edges at mid-height (2.52 um); the ntap ring under VDD and ptap ring under VSS
  of neighbouring cells merge on abutment.
- The kit's tech LEF pitches (Metal1/3/5 0.42 um horizontal, Metal2/4 0.48 um vertical) agree
  with the template; `keddun tech` stops if they ever do not.
- A height that cannot hold a tap and one contacted device per half (below 1.94 um with the
  kit's rules, e.g. `--height-tracks 4`) is refused and nothing is written.

## Layout

Layouts come from our own klayout.db generator (`keddun/layout.py`), which reads every rule
value from the same kit deck as `keddun tech`. `keddun cell NAME` builds `build/cells/NAME/`
(GDS, LEF, `drc.txt`, `lvs.txt`) and exits 1 when the kit's DRC (`run_drc.py --no_density`,
extra rules on) or LVS (`run_lvs.py`, verdict read from its log: the runner exits 0 even on a
mismatch) fails. The schematic for LVS is `cells/*.sp`, never derived from the layout.

lclayout 0.0.18 stays runnable on the tech file (`keddun/lclayout_engine.py`, which renames the
kit models to the `nmos`/`pmos` lclayout expects and shims klayout 0.30's `Region +=`):
measured here it lays out `inv_1` in 0.9 s, but fails on the 6-transistor `ce2_x1` ("Nets
without terminals"), and earlier trials did not finish a 12T cell at 0.48 um pitch or a 34T
latch in 10 min; it draws no pSD and no guard ring. So it is kept for comparison, not used for
the library.

## Cells

`cells/*.sp` are the schematic truth (and the CDL for LVS), generated by
`bench/sizing/cellgen.py` with the sizing reasons written beside each subckt and backed by the
benches in `bench/sizing/` (see its README). Port order: combinational `inputs..., output, VDD,
VSS`; latches `D GATE Q VDD VSS` (transparent while GATE=1, clock inverters inside).

| family | cells | notes |
| --- | --- | --- |
| support | inv_1, inv_2, buf_2, tiehi, tielo, TAP, FILL1/2/4 | inverters balanced at P/N 1.9 |
| standalone | ce2, cgce2, maj3, setf (X1, X2) | C-elements of the HRLD paper Fig. 1, SET filter of seed 001 |
| latches | hrld, rfc, dice, tmr, hrldf (X1, X2) | HRLD wired by the paper's section 3.1 rule (table in `cells/hrld.sp`) |

Known limits, measured: `hrld` Q is the paper's storage node itself (no output buffer), and a
write needs an inv_2/buf_2-class driver on D (from an inv_1 the internal ring does not flip);
a D change soon after GATE falls moves Q before the ring restores it, so the Liberty hold is
the glitch-free one (Q must not cross VDD/2), which is larger than the final-value hold (see
Liberty below); the X2 latches keep the X1 clock inverters for twice the transmission gates,
so their internal clock is slower and their hold longer (hrld_x2 slow: Q dipped to 0.37 V with
D changing 0.2 ns after GATE);
`hrldf` has its own strong input stage and works from an inv_1. `rfc` is a reconstruction from
the HRLD paper's description (the RFC paper is not among our seeds).

## Studies

- `keddun logic --all` (switch-level, from the transistor netlists; 0.2-0.4 s for all ten
  latches) reproduces the paper's Table 1 rows for HRLD and RFC and the literature's for DICE
  and TMR; all 28 HRLD hold-mode pairs recover for both stored values. `report/logic.md`.
- `keddun extract` (klayout-pex 2.5D in `.venv-kpex`, coupling capacitance kept,
  `pre_layout=0` on every device, schematic net names restored through the LVS cross-reference).
- `keddun inject NAME --pairs all --corner typ|slow|all`: double-exponential current pulses
  (tau 5 ps / 50 ps), one libngspice session per corner, flip charge and critical charge per
  node, recovery and critical charge per pair, node spacing from the GDS.
- `keddun table --corners typ,slow`: one bench for our latches and `sg13g2_dlhq_1`.
- `keddun flow shiftreg16` (`make block`): the 16-stage latch shift register in OpenROAD on
  our platform (`flow/platform`), merged GDS through the kit's DRC and LVS, STA, Icarus.

## Views

| view | where | from |
| --- | --- | --- |
| CDL / schematic | `cells/*.sp` | written by us |
| lclayout source | `build/cells/NAME/NAME.lclayout.sp` | `keddun/lclayout_engine.py` |
| LEF | `build/cells/NAME/NAME.lef` | `keddun cell` |
| Verilog with specify | `verilog/keddun_tall.v` | `make views` (checked equal to a fresh build) |
| LEF (all cells, one file) | `lef/keddun_tall.lef` | `make cells` (merge of `build/cells/NAME/NAME.lef`, checked equal to a fresh build) |
| Liberty typ / slow | `lib/` | our ngspice benches on the extracted netlists (`make lib`, checked against a fresh run) |

`tests/test_equiv.py` drives every cell's ngspice netlist (extracted where it exists) and its
Verilog model with the same random one-input-at-a-time walk at typ and slow and compares the
output every period.

## Results (measured, see `report/`)

- Layout: all 27 cells clean in the kit's DRC (`--no_density`, extra rules on) and LVS, and an
  array of all of them in a normal and a mirrored row is DRC clean. HRLD is laid out in
  partitioned pieces joined over the cell on Metal3/Metal4: hrld_x1 30.24 x 5.04 um, hrld_x2
  40.80, hrldf_x1 41.28, hrldf_x2 54.24 um.
- `report/inject.md` (`make inject`: every latch X1 and X2 and sg13g2_dlhq_1, extracted
  netlists, tau 5/50 ps, full bisection at typ and slow): hrld and hrldf (X1 and X2) recover
  all 28 storage-node pairs at both corners; pair Qcrit typ / slow hrld_x1 11.7 / 8.9 fC,
  hrld_x2 16.8 / 13.4, hrldf_x1 11.8 / 9.0, hrldf_x2 16.8 / 12.8 fC, closest storage-node
  pair 1.44 um (hrld_x1). RFC recovers 13/15 pairs (pair Qcrit 8.7 / 6.3 fC), TMR 3/21 (6.3 /
  4.6 fC: a struck latch keeps its flipped value, the voter only masks it), DICE 0/6 at typ
  (5.8 / 4.3 fC); dlhq_1: node
  Qcrit 8.1 / 6.4 fC, its pair 6.4 / 4.9 fC. The strike comes once the hold state has settled
  (checked): with D turning 0.2 ns after GATE, as before, hrld_x2's Q was still recovering at
  slow and its Qcrit read 4.3 fC instead of 19.1 fC.
- `report/compare.md` (typ, extracted): hrld_x1 D->Q 41 ps, 152 um2, 6.7 uW at 100 MHz, against
  dlhq_1 161 ps, 31 um2, 2.6 uW. hrld's Q is the storage node itself (no output buffer), which is
  why it is fast and why the block puts a buf_2 after each latch.
- `report/shiftreg16.md`: the 16-stage block uses every one of the 23 logic cells (ce2, cgce2,
  maj3 and setf on taps of the chain, maj3 with tielo/tiehi as AND/OR) and routes with 0
  detailed-routing violations, kit DRC clean, kit LVS match, STA met at typ and slow (10 ns
  two-phase clock), Icarus shifts a pattern through all 16 stages. The cell generator keeps a
  Via1 landing the router can use on every Metal1-only input (on the 0.24 um Metal2 grid, a
  Metal2 wire free to the cell edge; the pin's Metal1 grows to reach it, or the cell gets an
  empty site: dice_x1 is 10.08 um wide for it), and `flow.via_access` checks the same on the LEFs.
- Liberty (`lib/`, `make lib`) is characterised on the klayout-pex netlists of all 23 logic
  cells: 7x7 delay/transition/power on the kit's index values, pin caps, leakage per state,
  and for the latches setup and hold of D to the closing GATE edge on the kit's full 4x4
  constraint grid and GATE min pulse width at its 4 slews, each searched to 6 ps (the table
  gives the passing side). Both corners take 16.3 min wall (32 CPU-min) on 2 pinned cores
  with the machine's other six cores busy laying out cells, and 17.4 min inside the 2-core CI
  run (stage 6); on 8 workers 4.2 min. Hold is the smallest lag of a D change that leaves Q on its old value
  without crossing VDD/2 on the way: hrld's Q is its storage node, and a D change just after
  GATE falls moves it before the ring restores it (the final-value hold for hrld_x1 typ at the
  fastest slews was -66 ps, the glitch-free one is +33 ps). Setup and hold of one D edge come
  from one pass/fail function whose runs are shared, each searched outward from a guess made
  from the points already found. Arcs use ngspice trtol=1 and a time step of the larger of
  1/40 of a phase's settling window and 1/300 of the input ramp; against runs with 10x finer
  steps the delays agree within 2 %, transitions within 3 % and internal energies within 2 %
  (hrld_x1, hrldf_x1; inv_1's rise energy, a 2 fJ remainder of 432 fJ load energy, within
  0.8 fJ). `keddun lib --cgrid 2` gives a quick 2x2 grid; between its corners a bilinear
  interpolation is off by up to 57 ps on hrld_x1, which is why the default is the full grid.

## Sign-off (`make test`, what CI runs)

`python -m keddun.signoff` runs every stage even after a failure and ends with one table:
rebuild every cell from source; kit DRC per cell and on the abutment array; kit LVS per cell;
klayout-pex extraction of every logic cell; ngspice (extracted) against the Verilog model at typ
and slow; the OpenROAD block with its DRC/LVS/STA/simulation; both Liberty corners regenerated
whole and compared with `lib/`; Liberty checks with a re-simulation of one arc and one setup
per cell; a KLayout XOR of Activ/GatPoly/Metal1 against every kit cell; `keddun logic --all`
against the paper's Table 1; `keddun inject hrld_x1` pair check at typ and slow; then the
pytest suite, where every check has its damaged copy (spacing cut below a rule, a node's only
contact removed, swapped inputs, a LEF pin moved, a Liberty delay halved, a setup 30 ps off, a
setup with its sign flipped, an unsettled hold state before a strike, HRLD with the I1 feed to
CE2 cut, TMR with a voter input tied to VDD, a kit cell renamed as ours).

Measured on a fresh clone of this session's main, `taskset -c 0,1 bash .ci/run` (2 cores,
`-j 2`): 43 min 14 s wall including set-up, 78 CPU-min, all 14 stages PASS. On 8 cores the same
suite (then with typ only in stage 6) took 14 min 43 s. Stage times on 2 cores:

| stage | time |
| --- | --- |
| 1 rebuild all 27 cells (layout + kit DRC + kit LVS) | 472 s |
| 2 kit DRC of the abutment array (normal + mirrored rows) | 29 s |
| 4 klayout-pex extraction of 23 logic cells | 206 s |
| 4 ngspice (extracted) vs Verilog, typ and slow | 79 s |
| 5 OpenROAD shiftreg16 + kit DRC/LVS + STA + Icarus | 322 s |
| 6 Liberty typ + slow regenerated, compared with lib/ (0 differences) | 1044 s |
| 6 Liberty checks + re-simulation of one arc and one setup per cell | 29 s |
| 7-8 XOR, logic, inject hrld_x1 (28 pairs, typ + slow) | 111 s |
| 9 pytest with every damaged copy (209 passed, 3 skipped) | 254 s |

The Liberty comparison: everything but numbers exactly, numbers within 1 % + 1e-5 (7 ps more
for the setup/hold/mpw tables, searched to 6 ps); ngspice is deterministic (a 2-worker and an
8-worker run agree exactly), so this catches any change of a cell, an extraction or a bench.
The merged cell LEF `lef/keddun_tall.lef` is compared exactly with a merge of the freshly
built cells.
