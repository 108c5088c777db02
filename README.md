# Keddun

Keddun is a library of radiation-hardened latch and flip-flop cells, and the logic gates that let
RTL be synthesised onto them, for the IHP SG13G2 130 nm open PDK (1.2 V, `sg13_lv_nmos`/
`sg13_lv_pmos`, L = 0.13 um), and the Python 3.11 harness `keddun` that lays them out, checks them
with the kit's own DRC and LVS decks, extracts them, characterises them and measures which
double-node-upset (DNU) recoverable latch (HRLD, RFC, DICE, TMR, SETF+HRLD) belongs in a space
payload's registers, always beside the kit's unhardened `sg13g2_dlhq_1` (latches),
`sg13g2_dfrbp_1` (flip-flops) and the kit gate of the same function. The cells sit on their own
tall template (12 tracks x 0.42 um = 5.04 um, site 0.48 um, every cell with its own ntap/ptap
guard ring), so they do not abut `sg13g2_stdcell`.

## Set-up on a fresh machine

```
make
make test
```

`make` creates `.venv` (Python 3.11: keddun, klayout, lclayout 0.0.18, pytest) and `.venv-kpex`
(Python 3.12: klayout-pex), then builds the library from source: every cell's layout (48, TAP and
FILL included, the long layouts first) with its kit LVS, one kit DRC run over every cell placed
apart and again abutted in a normal and a mirrored row, every logic cell's klayout-pex extraction
and the kit's `sg13g2_dlhq_1`'s, a picture of every layout (`build/cells/NAME/NAME.png`) and of
every stated DNU ceiling (`build/cells/NAME/dnu_ceiling.png`), both linked from the datasheets,
and every generated view under `build/views/` (tech files, Verilog, merged LEF, datasheets,
README, switch-level report, latch comparison: see Committed views, below); it writes no tracked
file. `make test` runs `make` first (nothing is rebuilt that is up to date) and then the sign-off
(`python -m keddun.signoff`), which runs every other check and compares every committed view with
the one this clone's build wrote. CI (`.ci/run`) runs exactly these
two commands on a clean clone and then prints the unmet-figures list. Both keep `PDK_ROOT` as the
machine sets it and force `PDK=ihp-sg13g2` (the machine's default kit is sky130A, with which the
kit's ngspice `.spiceinit` cannot find `psp103.osdi`). `make` runs `nproc` jobs (`make JOBS=2`
for fewer).

`make` installs the `keddun` command of the workflow below (`[project.scripts]` in
`pyproject.toml`) into `.venv`; to call it by name, run this line in the repo root after `make`,
once per shell (`tests/test_setup_path.py` runs it):

```
export PATH="$PWD/.venv/bin:$PATH"
```

The long studies have their own targets: `make -j4 inject` (charge injection on every latch, the
flip-flops and dlhq_1 at typ and slow; writes `report/inject.md`, a study output that `make` does not rerun and the views check
leaves out), `make lib` (Liberty, every corner), `make block`, `make gcd`. `make table` and
`make doc` build one view each (both are part of `make`).

## Unmet figures and releases

`UNMET.md` is the one list of figures that an open issue asks for and the library does not meet
yet (what, goal, measured now, the command that measures it). CI prints it at the end of every
run (`make unmet`); `make release` regenerates the whole Liberty (`make lib`) and refuses on any
byte of difference from `lib/` (manifest included), then tags `v<version>` only when the list
holds no row, and otherwise refuses and names the rows that hold it. Two checks read it: a cell drawn with the tight rail
keep-out and a cell left out of the Liberty must each be named in its row (`rail-keepout`,
`dffr-lib`), so neither can happen silently.

lctime (lclayout's characteriser) is not served by the package registry here, so every Liberty
file comes from our own ngspice benches (`keddun/characterize.py`), not from lctime.

## The user's workflow

| command | writes |
| --- | --- |
| `keddun tech --height-tracks 12` | lclayout tech file with every rule read from the kit's DRC deck (each line names its rule), plus `keddun_tall_site.lef` (SITE) and `keddun_tall_tracks.tcl` (OpenROAD tracks) beside it, in `build/views/tech/` (`--out` elsewhere; committed in `tech/`) |
| `keddun cell NAME` | `build/cells/NAME/`: GDS, LEF, kit DRC and LVS reports of one cell generated from `cells/*.sp` |
| `keddun logic --all` | switch-level SNU/DNU table of every latch and flip-flop (both clock phases) beside the paper's Table 1 (`--json` for machine use, `--report` for the markdown) |
| `keddun inject NAME --corner typ,slow` | Qcrit (smallest single-node flip charge), all-pair DNU ceiling per corner (largest charge per node at which every storage-node pair recovers, both stored values, 0.25 fC), weakest pair and its GDS spacing, Q-only ceiling, permanent-upset charge (100 ns), Q's wrong time at 48 fC, pairs failing at 10/20/30 fC; report + PNG in `build/cells/NAME/`; `--record` states it in `data/dnu_ceiling.json`; `keddun inject all --check-only` strikes what that file states |
| `keddun lib` | Liberty per corner (typ, slow, fast) from our ngspice benches |
| `python -m keddun.writecheck --tight` | every latch written at its own Liberty min pulse width and setup from our inv_1 and the kit's sg13g2_inv_1 at max_capacitance, and each cell failing a 0.9x setup or 0.9x mpw copy somewhere (sign-off stage 6; `--report` writes the markdown) |
| `python -m keddun.resim --lib-dir lib --corners typ,slow,fast` | one entry of every Liberty table kind (delay, transition, internal and clock power, pin capacitance, latch setup/hold/min pulse width) re-simulated per cell and corner with its own ngspice decks, one markdown row each; exit 1 on any entry off its tolerance (full library, 3 corners: 27 CPU-min); `--report` writes a summary per kind and corner |
| `keddun table --corners typ,slow` | per corner: delay, area, power and DAPP of every latch beside `sg13g2_dlhq_1` and every flip-flop beside `sg13g2_dfrbp_1` (all extracted, the same benches), with Qcrit, DNU ceiling, weakest pair and spacing, Q-only and permanent-upset charge from `data/dnu_ceiling.json`; the ranked answer (smallest and fastest cell recovering from every DNU at 10, 20, 30 fC at typ and slow); every gate beside the kit's |
| `keddun flow shiftreg16` | the 16-stage block through OpenROAD with the strap PDN, kit DRC/LVS, STA, Icarus, and the kit-cell block of the same structure; the report to `build/views/report/shiftreg16.md`, the run times to `build/flow/shiftreg16/times.tsv` |
| `make gcd` | ORFS's gcd synthesised onto our cells, placed, routed and checked beside the kit's ORFS run (`report/gcd.md`) |

Any subcommand that is not built yet says so and exits 2. Every stage reads files and writes
files; the `Makefile` chains them (`make tech`, `make logic`, ...), so any stage reruns alone.

## Template (one source of truth: `keddun/tech.py`)

- Horizontal tracks at y = k x 0.42 um (k = 0..12); VSS rail on track 0, VDD on track 12,
  Metal1 rails 0.32 um wide (= 2 x (pitch - M1.a/2 - M1.b), so tracks 1 and 11 stay free).
- Vertical tracks (gate columns, Metal2) at x = k x 0.48 um; cell widths are multiples of 0.48 um.
- NWell and pSD edges at mid-height (2.52 um); the ntap ring under VDD and ptap ring under VSS
  of neighbouring cells merge on abutment.
- Tap-ring side bars sit on the cell edge (`keddun/gen/rules.py`): Activ Act.a = 0.15 um wide
  centred on the edge, its pSD band (ptap) pSD.a = 0.31 um wide centred too, so two abutted cells
  share one bar. Ring cost per cell edge: devices keep 0.335 um from the edge (pSD.d from the
  band, pSD.c inside a PMOS pSD kept pSD.b / 2 = 0.155 um in) instead of Act.b / 2 = 0.105 um
  without a bar, i.e. 0.23 um per edge, 0.46 um per cell: at most 1 site (0.48 um), the same for
  `keddun/gen` cells (which draw the bars) and `keddun/layout.py` cells (which keep clear of a
  neighbour's and draw none). The bars 0.185 um inside each edge before cost 1.08 um (2-3 sites).
- The kit's tech LEF pitches (Metal1/3/5 0.42 um horizontal, Metal2/4 0.48 um vertical) agree
  with the template; `keddun tech` stops if they ever do not.
- A height that cannot hold a tap and one contacted device per half (below 1.94 um with the
  kit's rules, e.g. `--height-tracks 4`) is refused and nothing is written.

### Width per transistor beside the kit

Every cell's width over its transistor count, beside the kit cell of the same function
(`keddun.table.kit_same`: the gate table's pairs, `sg13g2_dlhq_1` for every latch,
`sg13g2_dfrbp_1` for every flip-flop, the kit's ties and fillers; "-" where the kit has none:
ce2, cgce2, setf, maj3, TAP). Ours on the 5.04 um row with its ring (the ring cost above), the
kit's on its 3.78 um row. Widths from `lef/keddun_tall.lef` (the kit's from its
`lef/sg13g2_stdcell.lef`), sites of 0.48 um, transistors = the sum of ng x m over the flattened
netlist (`cells/*.sp`; the kit's from its `cdl/sg13g2_stdcell.cdl`), generator =
`keddun.gen.dispatch.path` (gen: `keddun/gen`; flat, partitioned: `keddun/layout.py`). The table
is written, never edited: `make` writes the README view `build/views/README.md`, this file with
the table rewritten from the fresh merged LEF (`python -m keddun.views --readme`, with
`keddun.gen.check`'s table); `python -m keddun.gen.check --readme README.md --check` lists every
row that differs from the committed LEF, and `tests/test_um_per_t.py` holds it to that LEF.
The widths move with the router (`UNMET.md` um-per-t).

<!-- um-per-t begin -->
| cell | generator | sites | width um | transistors | um per T | kit cell | kit width | kit T | kit um per T |
|---|---|---|---|---|---|---|---|---|---|
| and2_1 | gen | 7 | 3.36 | 6 | 0.56 | sg13g2_and2_1 | 2.40 | 6 | 0.40 |
| and2_2 | gen | 8 | 3.84 | 8 | 0.48 | sg13g2_and2_2 | 2.88 | 8 | 0.36 |
| aoi21_1 | gen | 9 | 4.32 | 9 | 0.48 | sg13g2_a21oi_1 | 2.40 | 6 | 0.40 |
| aoi22_1 | gen | 14 | 6.72 | 12 | 0.56 | sg13g2_a22oi_1 | 2.88 | 8 | 0.36 |
| buf_2 | gen | 6 | 2.88 | 6 | 0.48 | sg13g2_buf_2 | 2.40 | 6 | 0.40 |
| buf_4 | gen | 8 | 3.84 | 10 | 0.38 | sg13g2_buf_4 | 3.84 | 11 | 0.35 |
| ce2_x1 | gen | 5 | 2.40 | 4 | 0.60 | - | - | - | - |
| ce2_x2 | gen | 10 | 4.80 | 8 | 0.60 | - | - | - | - |
| cgce2_x1 | flat | 13 | 6.24 | 16 | 0.39 | - | - | - | - |
| cgce2_x2 | flat | 20 | 9.60 | 22 | 0.44 | - | - | - | - |
| clkbuf_4 | gen | 8 | 3.84 | 10 | 0.38 | sg13g2_buf_4 | 3.84 | 11 | 0.35 |
| dffr_x1 | partitioned | 198 | 95.04 | 124 | 0.77 | sg13g2_dfrbp_1 | 13.92 | 34 | 0.41 |
| dffr_x2 | partitioned | 199 | 95.52 | 126 | 0.76 | sg13g2_dfrbp_1 | 13.92 | 34 | 0.41 |
| dice_x1 | partitioned | 57 | 27.36 | 28 | 0.98 | sg13g2_dlhq_1 | 8.16 | 18 | 0.45 |
| dice_x2 | partitioned | 58 | 27.84 | 30 | 0.93 | sg13g2_dlhq_1 | 8.16 | 18 | 0.45 |
| hrld_x1 | partitioned | 90 | 43.20 | 50 | 0.86 | sg13g2_dlhq_1 | 8.16 | 18 | 0.45 |
| hrld_x2 | partitioned | 91 | 43.68 | 52 | 0.84 | sg13g2_dlhq_1 | 8.16 | 18 | 0.45 |
| hrldf_x1 | partitioned | 95 | 45.60 | 62 | 0.74 | sg13g2_dlhq_1 | 8.16 | 18 | 0.45 |
| hrldf_x2 | partitioned | 96 | 46.08 | 64 | 0.72 | sg13g2_dlhq_1 | 8.16 | 18 | 0.45 |
| inv_1 | gen | 4 | 1.92 | 2 | 0.96 | sg13g2_inv_1 | 1.44 | 2 | 0.72 |
| inv_2 | gen | 5 | 2.40 | 4 | 0.60 | sg13g2_inv_2 | 1.92 | 4 | 0.48 |
| inv_4 | gen | 7 | 3.36 | 8 | 0.42 | sg13g2_inv_4 | 2.88 | 8 | 0.36 |
| maj3_x1 | flat | 9 | 4.32 | 12 | 0.36 | - | - | - | - |
| maj3_x2 | flat | 10 | 4.80 | 14 | 0.34 | - | - | - | - |
| mux2_1 | flat | 15 | 7.20 | 16 | 0.45 | sg13g2_mux2_1 | 4.80 | 12 | 0.40 |
| nand2_1 | gen | 5 | 2.40 | 4 | 0.60 | sg13g2_nand2_1 | 1.92 | 4 | 0.48 |
| nand2_2 | gen | 8 | 3.84 | 8 | 0.48 | sg13g2_nand2_2 | 2.88 | 8 | 0.36 |
| nand3_1 | flat | 10 | 4.80 | 9 | 0.53 | sg13g2_nand3_1 | 2.40 | 6 | 0.40 |
| nor2_1 | gen | 7 | 3.36 | 6 | 0.56 | sg13g2_nor2_1 | 1.92 | 4 | 0.48 |
| nor2_2 | gen | 11 | 5.28 | 10 | 0.53 | sg13g2_nor2_2 | 2.88 | 8 | 0.36 |
| nor3_1 | flat | 12 | 5.76 | 12 | 0.48 | sg13g2_nor3_1 | 2.40 | 6 | 0.40 |
| oai21_1 | flat | 8 | 3.84 | 8 | 0.48 | sg13g2_o21ai_1 | 2.40 | 6 | 0.40 |
| or2_1 | gen | 10 | 4.80 | 8 | 0.60 | sg13g2_or2_1 | 2.40 | 6 | 0.40 |
| or2_2 | flat | 10 | 4.80 | 10 | 0.48 | sg13g2_or2_2 | 2.88 | 8 | 0.36 |
| rfc_x1 | flat | 49 | 23.52 | 42 | 0.56 | sg13g2_dlhq_1 | 8.16 | 18 | 0.45 |
| rfc_x2 | flat | 52 | 24.96 | 44 | 0.57 | sg13g2_dlhq_1 | 8.16 | 18 | 0.45 |
| setf_x1 | gen | 8 | 3.84 | 8 | 0.48 | - | - | - | - |
| setf_x2 | flat | 12 | 5.76 | 12 | 0.48 | - | - | - | - |
| tiehi | gen | 5 | 2.40 | 3 | 0.80 | sg13g2_tiehi | 1.92 | 4 | 0.48 |
| tielo | gen | 5 | 2.40 | 3 | 0.80 | sg13g2_tielo | 1.92 | 4 | 0.48 |
| tmr_x1 | flat | 38 | 18.24 | 48 | 0.38 | sg13g2_dlhq_1 | 8.16 | 18 | 0.45 |
| tmr_x2 | flat | 39 | 18.72 | 50 | 0.37 | sg13g2_dlhq_1 | 8.16 | 18 | 0.45 |
| xnor2_1 | flat | 11 | 5.28 | 12 | 0.44 | sg13g2_xnor2_1 | 3.84 | 10 | 0.38 |
| xor2_1 | flat | 15 | 7.20 | 15 | 0.48 | sg13g2_xor2_1 | 3.84 | 10 | 0.38 |
| TAP | gen | 1 | 0.48 | 0 | - | - | - | - | - |
| FILL1 | gen | 1 | 0.48 | 0 | - | sg13g2_fill_1 | 0.48 | 0 | - |
| FILL2 | gen | 2 | 0.96 | 0 | - | sg13g2_fill_2 | 0.96 | 0 | - |
| FILL4 | gen | 4 | 1.92 | 0 | - | sg13g2_fill_4 | 1.92 | 0 | - |
<!-- um-per-t end -->

## Layout

Two generators of our own, both klayout.db, both reading every rule value from the same kit
deck as `keddun tech`. `keddun cell NAME` builds `build/cells/NAME/` (GDS, LEF, `drc.txt`,
`lvs.txt`) and exits 1 when the kit's DRC (`run_drc.py --no_density`, extra rules on) or LVS
(`run_lvs.py`, verdict read from its log: the runner exits 0 even on a mismatch; a log with no
verdict is LVS UNKNOWN, never a match) fails. The schematic for LVS is `cells/*.sp`, never derived
from the layout. The kit deck pairs top-cell pins by name, so a `.subckt` line with two ports
swapped would still match: the LVS netlist is the cell reached through a positional instance in
the library's pin order (`keddun/catalog.py`: inputs, output, VDD, VSS, the LEF and Verilog
order; `build/cells/NAME/lvs/NAME.pos.sp`), one deck run per cell, and `keddun cell` refuses a
netlist in another order before anything is drawn. The deck sets no size tolerance of its own on
`sg13_lv_nmos`/`sg13_lv_pmos`: KLayout's default, a relative 1e-6 on W and L, applies, and
tests/test_lvs.py shows it from both sides (1.1x the tolerance fails, 0.9x passes, W and L).

Bad input is one line and exit 2 before anything is drawn: a W, L, ng or m that the generators
cannot draw (L other than 0.13 um, W off the 5 nm grid, below a contacted diffusion or above
the row, ng/m not a positive whole number, more than 256 fingers in all), a garbled netlist, an
output path that cannot be written (checked with a probe file before the work starts). Every
tool (KLayout, kpex, ngspice batch runs, OpenROAD, Icarus) runs in a process group of its own:
Ctrl-C or SIGTERM ends them all and a cell's outputs appear only as its run ends (a staging
folder beside `build/cells/NAME`), so no GDS or LEF is left without its verdict; a run that ends
leaves no deck folder in `build/spice` (`keddun table`, `keddun inject`, which also stages its
reports, resim, writecheck, equiv; `keddun lib` still does: UNMET `char-scratch`; `keddun flow`
writes its report in place: UNMET `inject-scratch`).

- `keddun/gen/` (rules, place, route, pins, draw, antenna, check) draws cells of up to 12
  transistors the way the kit's cells are drawn: P and N rows with diffusion sharing (column
  orders ranked by width and routing burden, 8 tried), the contacts on the 0.17 um Metal1 grid and
  the gates half a pitch between them on the GatPoly grid (0.51 um contacted pitch), shared gate
  columns crossing between the halves on Metal1, Metal1 only, a closed ntap1 ring around the PMOS
  and a closed ptap1 ring around the NMOS (rail bar, mid-height bar, side bars on the cell edges,
  shared with an abutted neighbour's; TAP and FILL closed the same way), a Metal1 pin bar per
  signal pin holding two Via1 access points on the routing grid, and ANTENNAGATEAREA /
  ANTENNADIFFAREA in the LEF measured through every Metal1/Cont/GatPoly hop of the pin's net.
  Its router (`keddun/gen/route.py`) negotiates congestion as PathFinder does: every net is
  routed by A* on the fixed geometry alone and may come too close to another net's wires at a
  price; after each round the states where two nets are too close gain a history cost, the price
  grows, and every net is ripped up and routed again in the same order, at most 16 rounds and
  stopping after 4 without fewer conflicts (counts, no clock). Pin bars are laid over the routed
  wires where they fit, else the wires are routed again around the bars. It draws 20 of the 27
  small cells and TAP/FILL; the ring side bars cost 0.46 um (at most 1 site) per cell (Template,
  above). Seven small cells stay on `keddun/layout.py` by name (`keddun.gen.dispatch.NOT_YET`,
  each with its measured reason; UNMET.md gen-fallback): maj3_x1, nand3_1, nor3_1 and xnor2_1
  route in no placement, oai21_1, or2_2 and setf_x2 only 1-4 sites wider than there or near or
  over the 60 CPU-s layout budget. Metal2
  is not offered to the router yet. `python -m keddun.gen.check` (a sign-off stage) prints each
  cell's generator, pin access points, Metal1-only, ring, ring-merge (abutted with itself, FILL1
  and TAP), antenna and rail keep-out status, and fails a small cell drawn elsewhere than gen or
  over 60 CPU-s of layout.
- `keddun/layout.py` draws the rest: one routing channel for cells up to 22 signal nets (rfc and
  tmr with their stages route flat: 23.52 / 18.24 um instead of 35.52 / 47.52 um in pieces),
  partitioned pieces joined over the cell on Metal3/Metal4 above that or when more than one net
  needs a Metal3 dogleg to break the channel's vertical-constraint cycles (hrld, hrldf, dffr,
  dice). Which generator and which path is a rule on the netlist, decided before anything is
  drawn (`keddun.gen.dispatch.path`, `keddun.layout.path`): the device count and the named list
  above; a chosen path that does not route is an error, never a second generator tried behind it. `keddun cell` prints each cell's
  layout and LVS CPU-s and writes them (and the path) to `build/cells/NAME/layout.cpu`,
  `lvs.cpu`, `layout.path`; `scripts/order_cells.py` turns them into `data/cell_order.mk`, the
  longest-first order the Makefile starts the cells in.
- Rail keep-out: no metal above Metal1 within 0.50 um of a rail's centre line, so a strap PDN's
  via stack can land anywhere on a rail. A partitioned cell whose nets need more over-the-cell
  Metal4 tracks than fit outside it (10; dffr_x1/x2 need 11) is drawn with 0.25 um, named in
  `UNMET.md`, and refused by `flow.merge_lef` in a strap-PDN block.

lclayout 0.0.18 stays runnable on the tech file (`keddun/lclayout_engine.py`); measured here it
lays out `inv_1` in 0.9 s but fails on the 6-transistor `ce2_x1`, draws no pSD and no ring, so it
is kept for comparison, not used for the library.

## Cells

`cells/*.sp` are the schematic truth (and the CDL for LVS), generated by
`bench/sizing/cellgen.py` with the sizing reasons written beside each subckt and backed by the
benches in `bench/sizing/` (see its README). Port order: combinational `inputs..., Y, VDD, VSS`;
latches `D GATE Q VDD VSS` (transparent while GATE=1, clock inverters inside); flip-flops
`D CLK RESET_B Q VDD VSS` (the kit's sg13g2_dfrbp_1 naming).

| family | cells | notes |
| --- | --- | --- |
| support | inv_1, inv_2, inv_4, buf_2, buf_4, clkbuf_4, tiehi, tielo, TAP, FILL1/2/4 | inverters balanced at P/N 1.9; clkbuf_4's output stage P/N 1.7 for equal rise and fall (duty-cycle skew 0.0 % at FO16, buf_4 5.8 %) |
| gates | nand2_1/2, nand3_1, nor2_1/2, nor3_1, and2_1/2, or2_1/2, aoi21_1, oai21_1, aoi22_1, xor2_1, xnor2_1, mux2_1 | the kit's pin names, output Y; a device in a k-high stack is k units wide; Yosys/abc maps RTL onto them only |
| standalone | ce2, cgce2, maj3, setf (X1, X2) | C-elements of the HRLD paper Fig. 1 (cgce2 with a weak keeper on Y: without it Y drifted 0.24 VDD at the fast corner), the SET filter of the QNU-tolerant latch paper (Proposed D-Latch, Fig. 2(a): two clock-gated inverters) |
| latches | hrld, rfc, dice, tmr, hrldf (X1, X2) | HRLD wired by the paper's section 3.1 rule (table in `cells/hrld.sp`); every latch has an input stage (D sees one 0.40/0.75 inverter) and an output stage (Q is an inverter on the gate-written node, never a storage node) |
| flip-flops | dffr_x1, dffr_x2 | positive edge, active-low asynchronous reset: HRLD master (transparent CLK=0) and slave (CLK=1) wired as hrld, one clock pair, D through NAND(D, RESET_B) and an inv_4-class driver, Q from an output inverter; reset devices on the 8 TG nodes, the split-inverter nodes follow |

Known limits, measured: the input/output stages made the latches wider (hrld_x1 43.20 um) and
their D->Q slower (hrld_x1 from an inv_1, FO4: 246/256 ps, was 85/77 ps from an inv_2 on the
bare ring), the price of a D pin of 2.2 fF (was 11.6 fF) that any cell can write. dffr_x1 is
95.04 um wide (9.10x sg13g2_dfrbp_1) and its extracted CLK->Q 384/417 ps typ against the kit
cell's 185/174 ps on the same bench; it is not characterised yet (`UNMET.md` dffr-lib).
`rfc` is a reconstruction from the HRLD paper's description (the RFC paper is not among our
seeds).

## Studies

- `keddun logic --all` (switch level, from the transistor netlists) reproduces the paper's
  Table 1 rows for HRLD and RFC and the literature's for DICE and TMR; all 28 HRLD hold-mode
  pairs recover for both stored values; the flip-flop in both clock phases: master pairs 56/56,
  slave 56/56, across the rings 128/128 (both stored values). `report/logic.md`.
- `keddun extract` (klayout-pex 2.5D in `.venv-kpex`, coupling capacitance kept,
  `pre_layout=0` on every device, schematic net names restored through the LVS cross-reference).
- `keddun inject NAME --pairs all --corner all`: double-exponential current pulses (tau 5 ps /
  50 ps) on every storage node pair, the same charge on both nodes, for both stored values
  (a flip-flop in both clock phases); a pair recovers when every storage node and Q is within
  5 % of VDD of its rail 10 ns after the strike (the window is stated with every ceiling: on
  I2+I6 the old hrld_x1 read 18.5 fC with 1.5 ns, 19.1 fC with 10 ns and >= 50 fC with 30 ns).
  The all-pair ceiling is the minimum over pairs; beside it the Q-only ceiling (Q right at the
  end) and the Q-glitch-free one, the weakest pair's spacing in the GDS, and the LET: 10.3 fC
  per um of track per MeV cm2/mg in silicon (3.6 eV per pair, 2.32 g/cm3; Dodd and Massengill,
  IEEE TNS 50(3), 2003), for an assumed 1 um and 2 um collection depth. Since issue 28 every
  ceiling is bracketed to 0.25 fC up to 64 fC; each transient holds a 5 ps step from 50 ps before
  the strike until every storage node and Q sits on a rail again (time points forced at the
  strike's start and through its rise), and runs with the simulator's own step elsewhere: hrld_x1
  typ costs 6.2 CPU-min (23.1 with 5 ps over every whole run), 54 of its 56 pair ceilings equal
  to the old stepping's and 2 within 0.18 fC. Beside the 10 ns ceiling: Qcrit, the
  permanent-upset charge (a pair not back 100 ns after the strike) and how long Q is wrong at
  48 fC, so a slow recovery and a lasting flip are told apart.
- `python -m keddun.writecheck`: each latch, D and GATE driven by our inv_1 and by the kit's
  sg13g2_inv_1 (from its CDL), each loaded with its Liberty max_capacitance; GATE pulse = the
  latch's own Liberty min_pulse_width, D changing at its Liberty setup (both landed at the pins
  within 2 ps; the figures looked up at the slews measured at the pins); Q and every storage node
  must end written, 0->1 and 1->0, at every corner. `--scale-setup F` / `--scale-mpw F` scale the
  figures (F < 1 always less time: a negative setup goes to (2 - F) x); `--tight` also runs a 0.9x
  copy of every case (inv_1: 0.9x setup, sg13g2_inv_1: 0.9x mpw), and a cell none of
  whose copies fails (with its timing landed) is reported vacuous and fails the run. The latch
  is the netlist the Liberty was characterised on (its header: the extracted one in `lib/`), as
  is our inv_1; sign-off stage 6 runs `--tight`.
- `python -m keddun.resim --lib-dir lib --corners typ,slow,fast`: its own ngspice decks (not the
  characteriser's benches) re-simulate one entry of every table kind per cell and corner above
  the first index (typ [2][1], slow [1][2], fast [2][2]): every timing arc's delay (5 % + 1 ps)
  and transition (10 % + 2 ps), a default arc against the slowest of its when states, internal
  and clock power (25 % + 0.2 fJ), one input's pin capacitance against its range over the side
  states (10 %), a latch's setup (passing within the mpw pulse and open, failing 10 ps + the
  larger of 12 ps and 3 % tighter in one), hold (passing, failing as much tighter) and mpw
  (passing with D at setup for every D slew, failing at 0.9x for one).
- `keddun table --corners typ,slow`: one bench for our latches and `sg13g2_dlhq_1`, and every
  gate beside the kit's cell of the same function from the two Liberty files.
- `keddun flow shiftreg16` (`make block`): the 16-stage latch shift register in OpenROAD on our
  platform (`flow/platform`) with a strap PDN drawn as the kit platform draws it, merged GDS
  through the kit's DRC and LVS, STA at every corner, Icarus; the same OpenROAD steps on a
  kit-cell block of the same structure (sg13g2_dlhq_1 + sg13g2_buf_2) for the time ratio.
- `make gcd`: ORFS's gcd (read where it lies) synthesised by Yosys onto our Liberty only, proved
  equal to the RTL (yosys-abc dsec and dprove on separate AIGER files), simulated against it
  (Icarus, synthesised and routed netlists), placed and routed at >= 60 % utilisation, kit
  DRC/LVS, STA per corner, beside the kit's ORFS run. Until the flip-flops are characterised it
  runs on stand-in cells and says so.

## Views

| view | where | from |
| --- | --- | --- |
| CDL / schematic | `cells/*.sp` | written by us |
| LEF | `build/cells/NAME/NAME.lef` | `keddun cell` |
| LEF (all cells, one file) | `lef/keddun_tall.lef` | `make cells` (merge of `build/cells/NAME/NAME.lef`) |
| Verilog with specify | `verilog/keddun_tall.v` | `make views` |
| tech file, SITE, OpenROAD tracks | `tech/` | `make tech` |
| Liberty typ / slow / fast + manifest | `lib/`, `lib/manifest.tsv` | our ngspice benches on the extracted netlists (`make lib` into `build/views/lib`, `make views-commit`; proved by its manifest in sign-off, below) |
| datasheet | `doc/NAME.md` | `make doc` |
| reports | `report/logic.md`, `report/compare.md` | `make logic`, `make table` |
| sign-off reports | `report/resim.md`, `report/writecheck.md`, `report/shiftreg16.md` | sign-off stages 6, 6 and 5 (`keddun.resim`, `keddun.writecheck`, `keddun flow shiftreg16`) |
| study output | `report/inject.md` | `make inject` (not rerun by `make` or the sign-off, left out of the views check) |

Every row but the CDL, the per-cell LEF, the Liberty and the study output is a generated view
held by the views proof below; the Liberty has its own, the manifest (below).

### Committed views: the proof

`make` writes every generated view under `build/views/`, at the path it has in the repo:
`tech/sg13g2_tall.py`, `tech/keddun_tall_site.lef`, `tech/keddun_tall_tracks.tcl`,
`verilog/keddun_tall.v`, `lef/keddun_tall.lef`, `doc/NAME.md` (one per cell),
`report/logic.md`, `report/compare.md` and `README.md` (this file with its generated sections,
the um-per-T table, rewritten). Three sign-off stages write theirs there too:
`report/shiftreg16.md` (stage 5, the block), `report/resim.md` and `report/writecheck.md`
(stage 6). `make` writes no tracked file: when it starts it records git's view of the clone in
`build/tracked.json` (`python -m keddun.views --snapshot`), and its last step fails if any file
of the clone, tracked or a new untracked one, differs from that record (`--tracked`). No
generated report holds a wall time, a CPU time or a date, so the same clone gives the same bytes;
run times go to `build/` (`build/cpu.tsv`, `build/signoff/stages.tsv`,
`build/flow/shiftreg16/times.tsv`).

The sign-off stage "1 committed views = build/views, no repo file written" runs after the three
writer stages (`python -m keddun.views --check`). It compares every committed view with its
build counterpart byte for byte, so it never reads a file the same build has just written, and
names every file that differs, with how many lines differ and the first 8 of them (line number,
committed text, fresh text); a view missing or unreadable on either side, a file in
`build/views/` that is no view, and every file of the clone written since `make` started are
failures too; exit 1. The sign-off removes a writer stage's report before the stage runs, so a
writer that crashes leaves its view missing, never an earlier run's in its place (with `--only`
and the writer left out, the report of its last run is compared).

`make views-commit` is the one way the committed views change: it runs `make` and copies every
view in `build/views/` into place (`python -m keddun.views --commit`); nothing is copied when a
view `make` writes is missing, and a sign-off report this build has not written keeps its
committed copy and is named. After a change that moves a view: `make`, `make test` (or the writer
stages), `make views-commit`, commit. `tests/test_views_proof.py` damages a fixture clone
(`tests/cases/views`) for each failure: a LEF pin moved one site, an aoi21_1 function with two
inputs exchanged, dffr_x1's specify block with D and RESET_B exchanged, a stale figure in
`report/compare.md`, a missing or unreadable build view, a tracked file written by the build.

### The Liberty: proved by its manifest, regenerated where its inputs moved

Regenerating every corner costs about 90 CPU-min (the sign-off did until issue 37), more than CI's
whole budget once the flip-flops and more corners are in. So `lib/manifest.tsv` records, for each
corner and cell, a fingerprint of everything its Liberty text was made from and a hash of that
text (`keddun/manifest.py`; `python -m keddun.manifest write DIR` after `keddun lib`, which
`make lib` chains). The fingerprint is a hash of five parts, each also in its own column so that a
mismatch names what moved: the extracted netlist as built (canonical: the text the bench loads,
comment and blank lines dropped, continuation lines joined, the `.subckt` ports sorted since the
bench connects them by name and two extractions of one GDS list them in different orders, every
value as ngspice reads it at the 6 digits klayout-pex writes); the cell (its bench description,
catalog family, width from the LEF, and for a latch the storage nodes whose write is checked);
the characteriser's code (`characterize.py`, `liberty.py`, `spice.py` as parsed code, so comments
and docstrings do not count, and numpy's version); the kit (the MOS model files `cornerMOSlv.lib`
includes, the OSDI models and the `.spiceinit` the benches load, the libngspice binary, the
corners and the kit Liberty's index values); the corner. A `(library)` row per corner hashes the
text outside the cell groups.

Sign-off stage 6 (`python -m keddun.manifest check lib`), on every CI run:
- recomputes every fingerprint from this clone's fresh layout and extraction; a row that differs
  fails (the committed Liberty was not made from these inputs: run `make lib`), names the part
  that moved, and that cell is regenerated at every corner and compared with the committed text;
- checks every other committed cell group, and each corner's text outside them, against its
  recorded hash: a hand edit fails;
- regenerates the determinism sample, one cell per family (inv_1, mux2_1, hrld_x1, dice_x1;
  dffr_x1 once the flip-flops are in `lib/`), at every corner whatever the fingerprints say, and
  compares it with the committed text;
- fails on a missing, garbled, duplicated or extra manifest row, a missing corner file, or a cell
  missing from one corner.

Why the same inputs give the same bytes: every job's result depends on its own inputs only, each
ngspice runs one thread, the header carries no date, and every setup, hold and mpw search probes
an absolute 6 ps grid, so its end is the smallest passing grid point whatever the search starts
from (before issue 37 a seeded mpw search could end a step away: hrld_x1's slow mpw went 0.713 ->
0.710 -> 0.713 ns on three runs, and the GATE mpw of hrldf_x1/x2 and tmr_x1 had ended on other
edges, up to 108 ps off). Measured: the sample unseeded on 2 workers and seeded from the previous
`lib/` on 5 gave byte-identical files, and hrldf_x1 and tmr_x1 at typ and slow gave the same mpw
tables unseeded, seeded from the old and from the new `lib/`. A regenerated group is compared
byte for byte; where it differs, value by value within one unit of the 6 printed digits
(1e-5 relative, 1e-6 absolute) and one 6 ps grid step for a timing check, only what another CPU's
last-bit arithmetic could move (on this machine the difference measured was none: 12/12
sample cell-corners byte-identical).

A characteriser change moves every fingerprint: the developer runs `make lib` (the whole library,
`make lib JOBS=6` at 6f38577: 4433 CPU-s, 12.4 min wall) and `make views-commit`, and the
new `lib/` lands with its manifest; CI then only verifies. `make release` regenerates the whole
library and refuses on any byte of difference. `tests/test_manifest.py` damages copies: a hold
table doubled with its fingerprint unchanged, one digit changed, a header edit, a manifest row
removed, garbled, cut short, listed twice or for a cell the library lacks, its header, the file
missing, a cell missing from one corner, a corner file missing, an extracted netlist with its
output capacitance x 20 (its fingerprint moves, inv_1 is regenerated and differs at every
corner), and the tolerance on each side.

Liberty: 7x7 delay/transition/power on the kit's index values, pin caps, leakage per state; for
the latches setup and hold of D to the closing GATE edge on the kit's 4x4 constraint grid and
GATE min pulse width at its 4 slews, each searched to 6 ps. Every pin of a bench is an ideal
ramp whose 20-80 % time is the table's index, so each entry is measured at the slew it is filed
under (the Liberty convention; honest here because every D, GATE, CLK and RESET_B of our
sequential cells is a plain gate input, which `tests/test_seq_inputs.py` checks; the drivers'
fight with a real net is `keddun writecheck`'s). The latch checks are measured so that a write
meeting both Liberty checks writes (issue 21), and a write counts only when Q and every storage
node (`keddun.inject.storage_nodes`) reach their safe-write values: hold with the latch open from
the start and GATE closing (Q must not cross VDD/2); setup as the D lead that a latch open from
the start captures, plus one search step; min_pulse_width as the narrowest GATE pulse that, in
a closed latch, writes 1 and then 0 in one run and 1 and 0 each as a single write, with D's edge
10 ps after that setup, the widest over the 4 D slews (searched at the first and checked at each
other, searched upward only where that fails), then widened wherever it fails with D 10 or 20 ps
earlier (hrldf_x1/x2 slow wrote 1-then-0 but not a single 0 with D 1.327-1.357 ns before the
close). Every timing check is written as the pass end of its bracket plus a 20 ps guard band
(`liberty.GUARD`): the edge of a race moves with the time step and with the bench (hrld_x1 and
dice_x1 typ holds moved up to 6 ps between the characteriser's step and 1 ps steps, hrldf's slow
fall setup more between benches), so a table at the bare edge fails a re-simulation as right as it; the re-checks ask
for a pass at the table and a fail the guard plus the larger of 12 ps and 3 % tighter (mpw:
0.9x). Timing-check runs use trtol=1 (dice_x1's typ hold: at the default 7 a glitch was missed
that trtol 1 sees at the same step) and a step of 1/200 of the bench's span, at least 10 ps (a
fixed 10 ps doubled their CPU and moved edges by at most 6 ps). Pin caps are the mean over every state of the other
inputs of a rise and fall ramp at 5 ps steps (nor2_1 A: 2.5 fF beside B = 1, 4.1 fF beside
B = 0). max_transition on every input is the largest slew index (2.5074 ns); max_capacitance on
every output is the largest load at which every transition stays within it at the slow corner
(rule stated in each file's header). Arcs use ngspice trtol=1 and a time step of the larger of
1/40 of a phase's settling window and 1/300 of the input ramp (within 2-3 % of runs with 10x
finer steps). Flip-flops (not in `lib/` yet, UNMET `dffr-lib`) are benched alike: setup plus a
step as the D lead to the rising CLK edge, the CLK low and high mpw with D there, recovery plus
a step and the RESET_B mpw with the release there.

Where the searches start (issue 20): `make lib` and the sign-off's regeneration pass `--seed lib`,
so each latch setup, hold and mpw search probes first at the passing end of the committed
bracket and then one search step (6 ps) below it; an edge that has not moved is bracketed again
in those two runs (from the grid neighbours' prediction, the start without a seed, about four).
A seed sets only the first probe: the search walks outward until the outcome changes, so a table
that is off, or a cell or bench that changed, ends at the bench's own edge and the comparison
reports it (`tests/test_char_seed.py`: a seed 50 ps early or late ends where the unseeded job
does). The single write of 1 that the mpw must pass is the first write of its 1-then-0 run (same
DC point, close, pulse, D edge, read time and test, at a step no coarser), so only the single
write of 0 has a run of its own. A pass/fail run keeps its step until 0.3 ns after its last input
edge; from there to the read (1.5 ns later) ngspice's error control alone sets the step
(`spice.Session.tran`'s quiet intervals: the run stops, lifts the step limit and resumes); the
same lift on the arcs' DC and state phases moved inv_1's slews 1-2 % and saved nothing on the
latches, so the arcs keep their step everywhere. Whole library, 3 corners, on the extracted
netlists: 7021 CPU-s (edges 1131, mpw 2077, arcs 3363, leakage and caps 435), 0 differences
from the previous `lib/` (24 of the 120 mpw entries moved by 3-6 ps, at most one search step;
`lib/` is that run).

When arcs (issue 21): an input that moves the output under more than one state of the other
inputs (every mux2 pin, aoi21/oai21 B1, aoi22, xor2, xnor2, maj3) has one timing and one
internal_power group per such state, with `when` (and `sdf_cond`) and that state's own
timing_sense, and beside them a default group without `when` whose every entry is the largest
over the states (delay, transition and energy; timing_sense the common one, else non_unate), as
the kit's sg13g2_mux2_1 has them for S. STA that does not know the side inputs (max delay, and
the slew it passes on) reads the default, the slowest state; min-delay analysis also sees the
when arcs, so hold is timed against the fastest state (OpenSTA on mux2_1: max delay from the
default, min from the fastest when arc). max_capacitance covers every state's transitions. A
pin with one such state keeps one arc; ce2, cgce2 and setf keep their arcs (the edge or the
enable fixes the side state). Before, each pin had one arc measured at the first sensitising
state, which for mux2_1 S was the fast one: at typ on the schematic netlist, 96.6 ps input and
23.4 fF, S->Y is 249.8 / 258.9 ps (rise/fall) in the default (A0=1 A1=0) against 184.9 /
193.4 ps in the fastest state (A0=0 A1=1), 1.35x / 1.34x. `liberty.when_problems` checks a
file against this rule. Cost: 81 -> 106 measured arcs per corner (+25, each a full 7x7); the
eight cells concerned took 49.6 -> 99.7 CPU-s at typ on their schematic netlists.

## Results (measured, see `report/`)

- Layout: all 48 cells clean in the kit's DRC (`--no_density`, extra rules on) and LVS, and an
  array of all of them placed apart and abutted in a normal and a mirrored row is DRC clean
  (one kit run, 51 s). Widths: hrld_x1 43.20, hrld_x2 43.68, hrldf_x1 45.60, hrldf_x2 46.08,
  rfc_x1 23.52, rfc_x2 24.96, tmr_x1 18.24, tmr_x2 18.72, dice_x1 27.36, dice_x2 27.84,
  dffr_x1 95.04, dffr_x2 95.52 um (the goals of issue 16 are rows of `UNMET.md`).
- DNU ceiling (`data/dnu_ceiling.json`, `report/inject.md`, every latch and sg13g2_dlhq_1
  extracted, 10 ns window, typ / slow; `keddun inject NAME --corner typ,slow --record` at
  5e109a8, 132 CPU-min in all): hrld_x1 and hrld_x2 21.61 / 17.64 fC (I2+I6, 3.38 um; fast
  53.11 / 52.21), hrldf_x1 29.80 / 18.36, hrldf_x2 32.60 / 18.36, rfc_x1 10.53 / 8.30, rfc_x2
  12.40 / 10.07, dice_x1 and dice_x2 8.79 / 7.23, tmr_x1 6.09 / 4.50, tmr_x2 6.64 / 5.00, against
  sg13g2_dlhq_1 6.25 / 4.75 fC. Qcrit 6.3-13.3 fC (dlhq_1 6.96 / 5.22). No cell recovers from
  every DNU at 20 fC at slow; at 10 fC the smallest and fastest that does is rfc_x2
  (report/compare.md, the ranked answer). The flip-flops are not measured (UNMET `dffr-dnu`).
- `report/compare.md` (`make`; typ, extracted, D from an ideal 31 ps ramp, 5 fF): hrld_x1 D->Q
  333 ps, 218 um2, 12.2 uW at 100 MHz, against sg13g2_dlhq_1 (extracted from the kit's GDS, the
  same bench) 161 ps, 31 um2, 2.6 uW; rfc_x1 234 ps, 119 um2; tmr_x1 230 ps, 92 um2. The gates
  beside the kit's cell of the same function (from the two Liberty files): area 1.33-3.20x, delay
  0.73-1.17x, power 0.67-1.91x.
- `report/shiftreg16.md` (`make block`, sign-off stage 5): the 16-stage block with every latch
  and the standalone cells at 72 % utilisation under the strap PDN (77 via stacks on the rails):
  0 detailed-routing violations, kit DRC clean, kit LVS match, STA met at typ, slow and fast
  (10 ns two-phase clock; fast hold slack 1.29 ns), Icarus shifts a pattern through all 16
  stages. Four whole runs gave the same report byte for byte (once the run times left it), and
  two more the same OpenROAD and STA figures. OpenROAD's time against the kit-cell block of the
  same structure in the same run moves from run to run (8.00x-10.26x over those six, `UNMET.md`
  shiftreg-time), so it is written to `build/flow/shiftreg16/times.tsv`, not to the report.
- Liberty (`lib/`, `make lib`): 46 cells (the flip-flops are not characterised yet, `UNMET.md`
  dffr-lib) at typ, slow and fast on their klayout-pex netlists with issue 21's benches, every
  timing check on the 6 ps grid (issue 37): `make lib JOBS=6` at 6f38577 (on the
  order-independent extraction), 4433 CPU-s and 12.4 min wall on this 8-core machine. hrld_x1 at typ, 50 ps /
  5 fF (`doc/hrld_x1.md`): D->Q 329/335 ps, setup 299/430 ps, hold -157/-174 ps, min pulse width
  444 ps; D pin 2.31 fF (was 11.6 fF on the bare ring). `keddun.resim`: 2820/2820 entries agree
  (`report/resim.md`); writecheck 60/60 at the Liberty's own setup and mpw
  (`report/writecheck.md`), the sign-off's writer stages at 6f38577.

## Sign-off (`make test`, what CI runs)

`python -m keddun.signoff` runs every stage even after a failure, independent stages side by
side (`-j` at a time, the costliest first; each still reports its own verdict, wall and CPU
time), and ends with one table: the cells `make` built (layout + kit LVS per cell, one kit DRC
run per cell and over the abutment array), every committed generated view against the one this
build wrote under `build/views/` (Committed views, above), the klayout-pex extraction of every
logic cell; ngspice (extracted) against the Verilog model at typ, slow and
fast; every specify path and timing check of the committed Verilog against the Liberty arcs of
its cell (pins, edges, sense), both ways, at every corner (`python -m keddun.specify`; a cell that
UNMET's `dffr-lib` leaves out of the Liberty is named as not checked); the OpenROAD block with its
kit DRC/LVS/STA/simulation and the kit-cell block; the
Liberty proved by its manifest (every fingerprint and text hash, moved cells and the determinism
sample regenerated at every corner: The Liberty, above); the Liberty checks (shape, limits,
OpenSTA, when arcs); `keddun.resim`, an independent re-simulation with its own decks of one entry
of every table kind (delay, transition, internal and clock power, pin capacitance, setup, hold,
mpw) per cell and corner above the first index; `keddun.writecheck --tight`, every latch written
at exactly its Liberty setup and mpw from our inv_1 and the kit's sg13g2_inv_1 at every corner,
with a 0.9x copy per case of which one must fail somewhere for each cell; a KLayout XOR of every built GDS against
every kit cell; `keddun logic --all` against the paper's Table 1; every cell
`data/dnu_ceiling.json` states, at every corner it states: its weakest pair struck 0.25 fC (the
search's resolution) under its stated ceiling (must recover) and over its stated failing charge
(must not), and every hrld_x1 pair at the stated ceiling; then the pytest suite, where every check has its damaged copy (spacing cut below
a rule, a node's only contact removed, swapped inputs, a LEF pin moved, a Metal2 OBS moved into
the rail keep-out, a via stack on a cell's inner Metal2, a guard-ring bar cut, a pin with one
access point, a missing antenna entry, a Liberty delay halved, rise and fall swapped, a setup
row shifted one index down, a default arc holding the fast side state, a pin cap doubled, a
power table with its sign flipped, an mpw 20 % low, a setup 50 ps off, a setup with
its sign flipped, a pin without max_capacitance, an unsettled hold state before a strike, a
stated ceiling too high or too low, HRLD with the I1 feed to CE2 cut (its ceiling drops), TMR
with a voter input tied to VDD, nand2 described as nor2, a flip-flop without one reset device,
cgce2 without its keeper, the old hrld_x1 written from inv_1 at its ideal-source Liberty mpw, a
Liberty claiming twice its setup and mpw margin (its 0.9x copies still write: vacuous), a latch
whose D touches a drain, a kit cell renamed as ours, the views check's damaged clones, one
device's W and one's L just past the LVS tolerance and two `.subckt` ports swapped (LVS alone
fails each; a copy just inside the tolerance passes), a specify path from the wrong pin, a
swapped clock edge, a missing `$setuphold` or `$width`, dffr_x1's D and RESET_B exchanged, a
reference document cited by number, and each limit a mutation campaign found untested:
writecheck's 0.1 VDD band, the 1 nm LEF pin-label box, liberty.compare's 20-message cap, a table
row without figures, UNMET's exit codes).

Every committed view but the Liberty (the merged cell LEF among them) is compared byte for byte
with the one the build wrote; the Liberty through its manifest. What only `make release` does:
regenerate the whole Liberty and require every byte of it and of the manifest unchanged (about
90 CPU-min, more than CI's whole budget: a characteriser change regenerates on the developer's
machine and lands with its manifest, CI verifies).

### CI budget (issues 20 and 37: 60 min wall, 100 CPU-min on 2 cores)

`.ci/run` installs a missing tool from Debian by package name (`apt-get update` once), runs the two
commands, then prints the budget table (`python -m keddun.budget`: every Makefile recipe's CPU from
`build/cpu.tsv`, every sign-off stage's from `build/signoff/stages.tsv`, each command's from
`build/ci.tsv`) and the unmet list. A budget over either limit is printed as the unmet row `ci-time`,
never used to skip or fail anything. The sign-off starts its stages costliest first from
`data/signoff_cost.tsv` (`python -m keddun.budget --record`), `make` its cells longest first from
`data/cell_order.mk` (`scripts/order_cells.py`), both from measured CPU-s. No wall-clock limit
decides a result: every tool run (`kit.run_tool`: ngspice decks, the sizing bench, OpenSTA, Yosys,
vvp, lclayout) has a safety limit in its own CPU-s (RLIMIT_CPU, 1200 CPU-s by default, 55x the
longest measured deck) and a wall backstop 30x that for a run that hangs idle; a run past either is
an error naming it, never an empty result.

Fresh clone of 6f38577, `HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` on this 8-core machine
(its other 6 cores lightly loaded): green, **43 min 45 s and 85.5 CPU-min**, `make` 12 min 17 s
(23.6 CPU-min), `make test` 31 min 28 s (61.9 CPU-min); all 17 sign-off stages pass, the Liberty
manifest stage with 0 of 46 x 3 fingerprints moved and its 12 sample cell-corners byte-identical
to `lib/` (which was made on the machine's other cores with 6 workers). The stage table as
`python -m keddun.budget` printed it:

| stage | CPU-min, 2 cores (6f38577) | before issue 37 (c533a2f, 2 cores) |
|---|---:|---:|
| sign-off 6: Liberty re-simulated (keddun.resim, every cell and corner) | 17.5 | 28.5 |
| sign-off 9: pytest + damaged copies (763 tests) | 14.9 | 21.2 |
| make: klayout-pex extraction (44 cells) | 11.8 | 19.5 |
| sign-off 6: Liberty = lib/ (manifest; the sample, 4 cells x 3 corners, regenerated) | 9.6 | 103.8 (every cell and corner regenerated) |
| sign-off 6: writecheck, every latch, corner and driver, + 0.9x copies | 8.8 | 11.6 |
| make: layout + kit LVS (48 cells) | 7.8 | 10.8 |
| sign-off 5: OpenROAD block + kit DRC/LVS/STA (writes report/shiftreg16.md) | 4.0 | 3.0 |
| sign-off 8: inject hrld_x1 at the stated ceiling | 3.9 | 4.9 |
| make: report/compare.md (keddun table, 22 benches) + the kit's dlhq_1 extraction | 1.9 | not in make |
| sign-off 6: Liberty checks + re-check | 1.4 | 1.5 |
| sign-off 4: ngspice vs Verilog | 1.2 | 1.8 |
| make: set-up, tech, Verilog, logic, DRC, datasheets, README view, pictures, snapshot | 2.4 | 3.6 |
| **both commands** | **85.5** (43 min 45 s) | 210.4 (107 min 22 s) |

The run before issue 37's last fix (f143c33, the same machine and cores) took 50 min 22 s and
98.8 CPU-min and was red: its fresh extraction listed hrld_x1's devices in another order, the
manifest reported the moved netlist and regenerated the cell (its Liberty moved in the 4th-5th
digit), and tests/test_manifest.py's damaged-netlist copy regenerated it again (the pytest stage
took 1388 CPU-s there, 893 in the green run). The extraction is now written in one order (keddun/extract.py rewrite).
The CPU figures of the other stages differ between the two runs by up to 10 %: the machine's
other cores were busy in the first and not in the second. What CI no longer does, and why: the
whole Liberty regeneration (about 74-90 CPU-min alone, 4433 CPU-s with `make lib JOBS=6` at
6f38577) is `make lib` / `make release`'s (The Liberty, above).
