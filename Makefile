# Keddun: every stage reads files and writes files; `make` chains them, each can rerun alone.
SHELL := bash
export PDK := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk
export PYTHONHASHSEED := 0
PY := .venv/bin/python
KEDDUN := $(PY) -m keddun
JOBS ?= $(shell nproc)
MAKEFLAGS += --jobs=$(JOBS)
# every recipe's user, sys and wall seconds and its target, one line each in build/cpu.tsv, for
# CI's budget table (python -m keddun.budget)
TIME = mkdir -p build; /usr/bin/time -a -o build/cpu.tsv -f "%U\t%S\t%e\t$@"

VERSION ?= $(shell sed -n 's/^version = "\(.*\)"/\1/p' pyproject.toml)

.PHONY: release unmet all setup tracked tech views logic cells drc pictures extract inject table lib doc readme block gcd equiv test views-commit clean

# Every generated view goes to build/views/, at the path it has in the repo (tech/, verilog/, lef/,
# doc/, report/, README.md); `make` never writes a tracked file. The sign-off compares each
# committed view with its build counterpart byte for byte (python -m keddun.views --check);
# `make views-commit` copies them into place, the one way the committed views change.
VIEWS := build/views

# every subckt of cells/*.sp (the schematic truth), plus the physical cells (no devices, nothing to
# extract), read from the one list that names them (keddun/catalog.py PHYSICAL)
SUBCKTS := $(shell sed -n 's/^\.[sS][uU][bB][cC][kK][tT] \([^ ]*\).*/\1/p' cells/*.sp)
# make -j starts prerequisites in list order: the cells in descending measured CPU-s of layout + LVS
# (data/cell_order.mk, written by scripts/order_cells.py from a build's build/cells/*/layout.cpu and
# lvs.cpu), so that the last ones to start are short and the cores do not sit idle behind one long
# job; a subckt the file does not list yet goes last
include data/cell_order.mk
LOGIC := $(filter $(SUBCKTS),$(CELL_ORDER)) $(filter-out $(CELL_ORDER),$(SUBCKTS))
PHYS := $(shell sed -n 's/^PHYSICAL = (\(.*\)).*/\1/p' keddun/catalog.py | tr -d '",')
CELLS := $(LOGIC) $(PHYS)

# `make`: the library built from source (every view and check that signoff reads), and the pictures;
# last, the check that none of it wrote into the clone
all: tracked
tracked: setup tech views logic cells extract pictures doc readme table
	$(TIME) $(PY) -m keddun.views --tracked

# git's view of the clone as make starts (build/tracked.json): every recipe below runs after it
# (through setup), and `tracked` above and the sign-off's views check fail on any file that
# differs from it at their end
setup: .venv/.keddun-installed
	$(TIME) $(PY) -m keddun.views --snapshot
.venv/.keddun-installed: pyproject.toml scripts/setup.sh
	$(TIME) scripts/setup.sh

tech: setup
	$(TIME) $(KEDDUN) tech --height-tracks 12 --out $(VIEWS)/tech/sg13g2_tall.py

views: setup
	$(TIME) $(PY) -m keddun.views --out $(VIEWS)/verilog/keddun_tall.v

logic: setup
	$(TIME) $(KEDDUN) logic --all --json build/logic.json --report $(VIEWS)/report/logic.md

# one cell: layout + kit LVS (exit 1 on a mismatch); the kit DRC checks every cell in one run below,
# alone and abutted (the deck's start-up is 14 s, a cell's check a fraction of a second)
build/cells/%/cell.ok: cells/*.sp keddun/layout.py keddun/lef.py keddun/lvs.py $(wildcard keddun/gen/*.py) | setup
	$(TIME) $(KEDDUN) cell $* --no-drc
	touch $@

build/drc.ok: $(CELLS:%=build/cells/%/cell.ok) keddun/drc.py
	$(TIME) $(PY) -m keddun.drc --out build/drc_lib
	touch $@
drc: build/drc.ok

# a stamp, not a phony: `make test` runs `make` again and the pictures of unchanged cells stand
pictures: build/pictures.ok
build/pictures.ok: $(CELLS:%=build/cells/%/cell.ok) keddun/datasheet.py
	$(TIME) $(PY) -m keddun.datasheet --pictures
	touch $@

build/cells/%/pex.ok: build/cells/%/cell.ok keddun/extract.py
	$(TIME) $(KEDDUN) extract build/cells/$*/$*.gds $* build/cells/$* \
	  --schematic $$(grep -l "^\.subckt $* " cells/*.sp)
	touch $@

cells: $(CELLS:%=build/cells/%/cell.ok) build/drc.ok
	$(TIME) $(PY) -m keddun.views --lef $(VIEWS)/lef/keddun_tall.lef
extract: $(LOGIC:%=build/cells/%/pex.ok)

# Charge injection (every node and pair, Qcrit by bisection) at the study's corners, typ and slow,
# on every extracted latch, both flip-flops (each clock phase: master holding, slave holding) and
# the kit's sg13g2_dlhq_1 extracted from the kit GDS; report/inject.md from the JSON reports.
# Long: a latch takes minutes per corner (hrld_x1 6-7 CPU-min), a flip-flop hours (dffr_x1: 120
# pairs x 4 cases, UNMET dffr-dnu): `make -j4 inject`. rc 1 = ran, but a pair of a documented
# DNU-recoverable latch did not recover: the report is kept and says so. scripts/inject_latches.py
# --record writes the figures into data/dnu_ceiling.json (what the datasheets and sign-off read).
INJECT_CORNERS := typ,slow
LATCHES := $(filter hrld_% hrldf_% rfc_% dice_% tmr_%,$(LOGIC))
FLOPS := $(filter dffr_%,$(LOGIC))
REF := sg13g2_dlhq_1
KIT_SC := $(PDK_ROOT)/$(PDK)/libs.ref/sg13g2_stdcell
# the kit's reference cells, extracted from the kit GDS the same way as ours: dlhq_1 beside the
# latches, dfrbp_1 beside the flip-flops (report/compare.md)
REF_FF := sg13g2_dfrbp_1
build/ref/%/pex.ok: keddun/extract.py | setup
	$(TIME) $(KEDDUN) extract $(KIT_SC)/gds/sg13g2_stdcell.gds $* build/ref/$* \
	  --schematic $(KIT_SC)/cdl/sg13g2_stdcell.cdl
	touch $@
build/ref/$(REF)/inject.ok: build/ref/$(REF)/pex.ok keddun/inject.py
	$(KEDDUN) inject $(REF) --netlist build/ref/$(REF)/$(REF).pex.spice --corner $(INJECT_CORNERS) \
	  --gds $(KIT_SC)/gds/sg13g2_stdcell.gds --lvsdb build/ref/$(REF)/extract_lvs/sg13g2_stdcell.lvsdb \
	  --out build/ref/$(REF) || [ $$? -eq 1 ]
	touch $@
build/cells/%/inject.ok: build/cells/%/pex.ok keddun/inject.py
	$(KEDDUN) inject $* --corner $(INJECT_CORNERS) || [ $$? -eq 1 ]
	touch $@
inject: $(LATCHES:%=build/cells/%/inject.ok) $(FLOPS:%=build/cells/%/inject.ok) build/ref/$(REF)/inject.ok
	$(PY) scripts/inject_latches.py --table-only

# Liberty on the klayout-pex netlists (typ, slow, fast: 7x7 tables, 4x4 setup/hold) into
# build/views/lib with its manifest (what each cell-corner was made from, the hash of its text:
# keddun/manifest.py); `make views-commit` puts them in lib/. Each latch search starts at the table
# lib/ holds (an unmoved edge is bracketed in two runs); every probe lies on an absolute 6 ps grid,
# so the values do not depend on the seed: seeded or not, the same netlists give the same text.
lib: extract
	$(PY) -m keddun.characterize --extracted --jobs $(JOBS) --seed lib --out build/views/lib
	$(PY) -m keddun.manifest write build/views/lib

# a release regenerates the whole library (make lib) and refuses on any difference from lib/, byte
# for byte, manifest included; then tags only when UNMET.md holds no row
release: lib
	@diff -rq lib build/views/lib || { echo "release: refused: a fresh make lib differs from lib/ (above)"; exit 1; }
	$(PY) -m keddun.unmet --release $(VERSION)

# the datasheets (doc/NAME.md) from the built LEFs, build/logic.json, lib/ and data/
doc: cells logic
	$(TIME) $(PY) -m keddun.datasheet --out $(VIEWS)/doc

# README.md with its generated sections (the um-per-T table) rewritten from the fresh LEF
readme: cells
	$(TIME) $(PY) -m keddun.views --readme $(VIEWS)/README.md

# report/compare.md: every latch beside the kit's sg13g2_dlhq_1 and every flip-flop beside sg13g2_dfrbp_1 on the
# same benches, each extracted (about 2 CPU-min of ngspice), the gates from the two typ Liberty files,
# Qcrit and DNU ceilings from data/dnu_ceiling.json; rerun when any input or any module changes
table: $(VIEWS)/report/compare.md
$(VIEWS)/report/compare.md: $(LOGIC:%=build/cells/%/pex.ok) build/ref/$(REF)/pex.ok \
  build/ref/$(REF_FF)/pex.ok cells/*.sp \
  lib/keddun_tall_typ_1p20V_25C.lib data/dnu_ceiling.json $(wildcard keddun/*.py) | setup
	$(TIME) $(KEDDUN) table --corners typ,slow -j $(JOBS) --out $@ --json build/compare.json

# report/shiftreg16.md into $(VIEWS)/report (the sign-off's block stage runs the same), run times
# into build/flow/shiftreg16/times.tsv
block: setup
	$(KEDDUN) flow shiftreg16

# gcd (ORFS designs/src/gcd) synthesised onto our cells, proved equal to the RTL, placed and routed on
# our platform and signed off, beside the same gcd through the kit's ORFS platform: report/gcd.md
gcd: cells
	$(PY) -m keddun.gcd --threads 2

equiv: setup
	$(PY) -m pytest -q -n $(JOBS) tests/test_equiv.py

# sign-off reads what `make` built in this clone (from source, never a cache from elsewhere) and
# checks it; `make test` alone on a fresh clone builds it first
test: all
	$(PY) -m keddun.signoff -j $(JOBS)

# the one way the committed views change: make, then build/views/** copied into place (a
# sign-off report this build has not written keeps its committed copy and is named)
views-commit: all
	$(PY) -m keddun.views --commit

# the unmet-figures list (UNMET.md); release tags vVERSION only when it holds no row
unmet: setup
	$(PY) -m keddun.unmet

clean:
	rm -rf build
