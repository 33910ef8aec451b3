# Iltri: build the library (all cells, all views, reports) and run its checks.
#   make setup   - the project's Python environments (build/venv, build/venv-hdl21)
#   make all     - every cell and view: GDS, CDL, LEF, extraction and the functional
#                  check, the hold check of the dynamic cells (build/reports/hold.json),
#                  Liberty (typ, slow) and its independent re-simulation,
#                  the pipeline check of the control cells (build/reports/pipeline.json)
#                  and the loading check (build/reports/loading.json),
#                  Verilog, the routed block, the kit's
#                  DRC of every target in one run (verdicts in build/reports/drc.json)
#                  and the kit's LVS of every cell and row, at most JOBS runs at once
#                  (verdicts in build/reports/lvs.json)
#   make test    - the sign-off checks (pytest, TEST_JOBS workers) after `make all`;
#                  prints the unmet list
#   make drc lvs - the kit's DRC / LVS on every cell (the tests read both verdict files)
#   make unmet   - print what is not met (Iltri specification, section 9)
#   make commit-views - copy the regenerated views over the committed ones
# Every build step and the pytest run go through scripts/timed: each prints its
# wall time and the CPU time of itself and its children, and appends a row to
# build/reports/steps.tsv (`scripts/timed --table` prints it with the totals).
SHELL := /bin/bash
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
export PYTHON_EXE ?= /opt/eda/bin/python3
export OMP_NUM_THREADS := 1
export TMPDIR ?= /tmp
VENV := build/venv
PY := $(VENV)/bin/python
JOBS ?= $(shell nproc)
# pytest-xdist workers. --dist loadgroup sends each test to a free worker,
# except the tests that share one expensive run of a module fixture (the DRC
# runs over the damaged copies and over the clean patterns): tests/conftest.py
# marks those with xdist_group, so that each such run is made once. The clean
# cells' DRC and LVS, the block's sign-off and the re-simulation are run by
# the build and read from its files (build/reports/drc.json, lvs.json,
# block.json, build/resim/<corner>/results.json).
TEST_JOBS ?= auto
TEST_DIST ?= loadgroup
TIMED := scripts/timed

.PHONY: setup all gds cdl lef extract func hold liberty resim verilog block keeper pipeline loading datasheet kitcmp drc lvs test unmet \
        commit-views clean

setup: $(VENV)/.done build/venv-hdl21/.done

$(VENV)/.done: requirements.txt
	$(TIMED) venv -- bash -c 'python3 -m venv $(VENV) && $(PY) -m pip install -q -r requirements.txt'
	touch $@

build/venv-hdl21/.done: scripts/setup_hdl21.sh
	$(TIMED) venv-hdl21 -- bash scripts/setup_hdl21.sh build/venv-hdl21
	touch $@

all: gds cdl lef extract func hold liberty resim verilog block keeper pipeline loading datasheet kitcmp drc lvs

gds: setup
	$(TIMED) gds -- $(PY) -m iltri.layout --out build/gds --png

cdl: setup
	$(TIMED) cdl -- $(PY) -m iltri.schematic --out build/views

lef: gds
	$(TIMED) lef -- $(PY) -m iltri.lef

extract: gds
	$(TIMED) extract -- $(PY) -m iltri.extract

func: extract
	$(TIMED) func -- $(PY) -m iltri.func

# hold of the dynamic cells' states and their charge-sharing case (section 4.3)
hold: extract
	$(TIMED) hold -- $(PY) -m iltri.hold --jobs $(JOBS)

liberty: extract
	$(TIMED) liberty -- $(PY) -m iltri.char --jobs $(JOBS)

resim: liberty
	$(TIMED) resim -- $(PY) -m iltri.resim --jobs $(JOBS)

verilog: liberty
	$(TIMED) verilog -- $(PY) -m iltri.verilog

# the block reads the committed views (lib/, cells/*/*.cdl) and the built GDS
block: gds cdl lef
	$(TIMED) block -- $(PY) -m iltri.block

# the delay cost of each DR-SLG gate's full keeper, printed on its datasheet; its
# XT/XF load is read from the completion detector's Liberty, made by the liberty step
keeper: extract liberty
	$(TIMED) keeper -- $(PY) -m iltri.keeper --jobs $(JOBS)

# the control cells in a 4-stage PD-Hybrid pipeline of extracted cells, fast
# and slow sink, typ and slow (section 4.3, pipeline_check): build/reports/pipeline.json
pipeline: extract liberty
	$(TIMED) pipeline -- $(PY) -m iltri.pipeline --jobs $(JOBS)

# the delay of the SLG gates' dynamic nodes with and without the detector
# attached (section 7, the thesis's loading check): build/reports/loading.json
loading: extract liberty
	$(TIMED) loading -- $(PY) -m iltri.loading --jobs $(JOBS)

datasheet: gds lef liberty cdl keeper
	$(TIMED) datasheet -- $(PY) -m iltri.datasheet

kitcmp: liberty
	$(TIMED) kitcmp -- $(PY) -m iltri.kitcmp

drc: gds
	$(TIMED) drc -- $(PY) -m iltri.drc

lvs: gds cdl
	$(TIMED) lvs -- $(PY) -m iltri.lvs --jobs $(JOBS)

# pytest's own exit codes fail the target: 1 a failed test, 5 no test collected.
test: all
	$(PY) -m iltri.unmet
	$(TIMED) pytest -- $(PY) -m pytest -q -p no:cacheprovider -n $(TEST_JOBS) --dist $(TEST_DIST) tests

unmet: setup
	$(PY) -m iltri.unmet

commit-views: all
	$(PY) -m iltri.schematic --out build/views --commit
	$(PY) -m iltri.lef --commit
	$(PY) -m iltri.char --jobs $(JOBS) --commit
	$(PY) -m iltri.verilog --commit
	$(PY) -m iltri.datasheet --commit
	$(PY) -m iltri.kitcmp --commit

clean:
	rm -rf build
