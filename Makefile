# Iltri: build the library (all cells, all views, reports) and run its checks.
#   make setup   - the project's Python environments (build/venv, build/venv-hdl21)
#   make all     - every cell and view: GDS, CDL, LEF, extraction and the functional
#                  check, Liberty (typ, slow), Verilog, the routed block, and the kit's
#                  DRC of every target in one run (verdicts in build/reports/drc.json)
#   make test    - the sign-off checks (pytest) after `make all`; prints the unmet list
#   make drc lvs - the kit's DRC / LVS on every cell (the tests read the DRC verdict file)
#   make unmet   - print what is not met (Iltri specification, section 9)
#   make commit-views - copy the regenerated views over the committed ones
SHELL := /bin/bash
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
export PYTHON_EXE ?= /opt/eda/bin/python3
export OMP_NUM_THREADS := 1
export TMPDIR ?= /tmp
VENV := build/venv
PY := $(VENV)/bin/python
JOBS ?= $(shell nproc)

.PHONY: setup all gds cdl lef extract func liberty verilog block datasheet kitcmp drc lvs test unmet \
        commit-views clean

setup: $(VENV)/.done build/venv-hdl21/.done

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(PY) -m pip install -q -r requirements.txt
	touch $@

build/venv-hdl21/.done: scripts/setup_hdl21.sh
	bash scripts/setup_hdl21.sh build/venv-hdl21
	touch $@

all: gds cdl lef extract func liberty verilog block datasheet kitcmp drc

gds: setup
	$(PY) -m iltri.layout --out build/gds --png

cdl: setup
	$(PY) -m iltri.schematic --out build/views

lef: gds
	$(PY) -m iltri.lef

extract: gds
	$(PY) -m iltri.extract

func: extract
	$(PY) -m iltri.func

liberty: extract
	$(PY) -m iltri.char --jobs $(JOBS)

verilog: liberty
	$(PY) -m iltri.verilog

block: lef liberty gds cdl
	$(PY) -m iltri.block

datasheet: gds lef liberty cdl
	$(PY) -m iltri.datasheet

kitcmp: liberty
	$(PY) -m iltri.kitcmp

drc: gds
	$(PY) -m iltri.drc

lvs: gds cdl
	$(PY) -m iltri.lvs

test: all
	$(PY) -m iltri.unmet
	$(PY) -m pytest -q -p no:cacheprovider tests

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
