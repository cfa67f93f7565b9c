# haburst: build every cell from source and sign it off (make), then the tests (make test).
# Views are built under build/; the committed LEF, Liberty and Verilog are refreshed by
# `make views` and compared with fresh ones in `make test`.
# Every step takes its cells from the one cell list (haburst/cells/hb_*.py): no cell
# is named here.
PYTHON   ?= python3
B        := build
# cores: HB_MP for KLayout DRC parts, HB_JOBS for the characterizer pool, HB_NUM_CORES for ORFS
NPROC    := $(shell nproc)
export HB_MP   ?= $(NPROC)
export HB_JOBS ?= $(NPROC)
export HB_NUM_CORES ?= $(NPROC)
export PDK_ROOT ?= /opt/pdk
export PYTHON_EXE ?= /opt/eda/bin/python3

KIT := $(shell test -d $(PDK_ROOT)/ihp-sg13g2/libs.tech && echo yes)

# the cost ledger (haburst.cost, docs/cost.md): every step runs through `$(COST) STEP --`,
# which appends its wall and core seconds to build/cost/ledger.jsonl under this run's id
# and goal (one per make invocation; a make started by a recipe, or .ci/run, sets them)
ifndef HB_RUN
HB_RUN := $(shell date -u +%Y%m%dT%H%M%SZ)-$(shell echo $$PPID)
endif
ifndef HB_GOAL
HB_GOAL := $(or $(MAKECMDGOALS),all)
endif
export HB_RUN HB_GOAL
COST = $(PYTHON) -m haburst.cost run

.PHONY: all build cost setup cells drc abut lvs xor lefcheck sim dc em damaged lib xcheck bench rows rowviews sweep drift verilog flow report gaps views test test-kit clean

# Without the kit there is nothing to build or check: say `nokit` and stop.
ifeq ($(KIT),yes)
all: build
test: test-kit
else
all test:
	@echo nokit
endif

build: setup cells drc abut lvs xor lefcheck sim dc em lib xcheck bench rows sweep flow
	@cat reports/GAPS.md

setup: $(B)/.setup
$(B)/.setup: pyproject.toml
	$(COST) setup -- $(PYTHON) -m pip install -q "liberty-parser==0.0.29" pytest
	mkdir -p $(B) && touch $@

cells: setup
	$(COST) cells -- $(PYTHON) -m haburst.magic

drc: cells
	$(COST) drc -- $(PYTHON) -m haburst.drc --mp $(HB_MP)

abut: cells
	$(COST) abut -- $(PYTHON) -m haburst.abut
	$(COST) abut -- $(PYTHON) -m haburst.drc $(B)/abut/hb_abut.gds --mp $(HB_MP)

lvs: cells
	$(COST) lvs -- $(PYTHON) -m haburst.lvs

xor: cells
	$(COST) xor -- $(PYTHON) -m haburst.xor

lefcheck: cells
	$(COST) lefcheck -- $(PYTHON) -m haburst.lefcheck

sim: cells
	$(COST) sim -- $(PYTHON) -m haburst.sim

# the switch cells' DC test after extraction (R_on, off current against the schematic)
dc: cells
	$(COST) dc -- $(PYTHON) -m haburst.dc

# the bridge's current paths against the kit's current-density rules
em: cells
	$(COST) em -- $(PYTHON) -m haburst.em

damaged: cells
	$(COST) damaged -- $(PYTHON) -m haburst.damage

# Liberty of every cell from its extracted netlist, into build/lib (compared with lib/ by the tests)
lib: cells
	$(COST) lib -- $(PYTHON) -m haburst.charlib --corner all --out $(B)/lib --jobs $(HB_JOBS)

# every Liberty entry type of the fresh build against a bench of its own (docs/xcheck.md)
xcheck: lib
	$(COST) xcheck -- $(PYTHON) -m haburst.xcheck --lib-dir $(B)/lib --jobs $(HB_JOBS)

# the leakage bench on each kit peer's CDL against the kit's own Liberty (within 10 %)
bench: setup
	$(COST) bench -- $(PYTHON) -m haburst.libcheck --bench

# the rows (haburst/cells/rows/hb_*.py): built by abutment with their channel, extracted
# (Magic, R and C), signed off (kit DRC, both LVS, pin lists)
rows: rowviews
	$(COST) rows -- $(PYTHON) -m haburst.row --signoff --mp $(HB_MP)

rowviews: cells
	$(COST) rowviews -- $(PYTHON) -m haburst.row

# the bridge bench on the extracted row: 16 codes at five corners (DC and 500 Mb/s
# Manchester), the pause, the temperature drift; writes reports/switch_row.json and .md
sweep: rowviews
	$(COST) sweep -- $(PYTHON) -m haburst.bridge --extracted --write --jobs $(HB_JOBS)

# the temperature drift alone (-40..125 C at the code calibrated at 25 C)
drift: rowviews
	$(PYTHON) -m haburst.bridge --extracted --what drift --jobs 1

verilog: setup
	$(COST) verilog -- $(PYTHON) -m haburst.verilog --out $(B)/verilog/hb_cells.v

flow: cells rowviews
	$(COST) flow -- $(PYTHON) -m haburst.flow all

report: setup
	$(PYTHON) -m haburst.report

gaps: setup
	$(PYTHON) -m haburst.gaps

# refresh the committed views from a fresh build
views: cells lib rowviews
	$(PYTHON) -m haburst.lefcheck --write
	cp $(B)/lib/hb_*.lib lib/
	$(PYTHON) -m haburst.verilog
	$(PYTHON) -m haburst.report
	$(PYTHON) -m haburst.bridge --extracted --write --jobs $(HB_JOBS)
	$(PYTHON) -m haburst.gaps

# the tests, then the cost report of this run (reports/ci_cost.md and .json), written
# whatever the tests' verdict; the exit status is the tests', or the report's if they passed
test-kit: setup cells lib verilog damaged rowviews
	rc=0; $(COST) pytest -- $(PYTHON) -m pytest -q -rs tests || rc=$$?; \
	$(PYTHON) -m haburst.cost report --run $(HB_RUN) || [ $$rc -ne 0 ] || rc=1; exit $$rc

# the cost report of the run that ended last (docs/cost.md)
cost:
	$(PYTHON) -m haburst.cost report

clean:
	rm -rf $(B)
