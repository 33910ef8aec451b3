# Iltri: build the library (all cells, all views, reports) and run its checks.
#   make setup   - the project's Python environments (build/venv, build/venv-hdl21)
#   make all     - every cell and view: GDS, CDL, LEF, Liberty (typ, slow), Verilog,
#                  extraction, and the routed block
#   make test    - the sign-off checks (pytest), after `make all`
#   make unmet   - print what is not met (Iltri specification, section 9)
SHELL := /bin/bash
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
export OMP_NUM_THREADS := 1
VENV := build/venv
PY := $(VENV)/bin/python
JOBS ?= $(shell nproc)

.PHONY: setup all gds cdl lef liberty verilog extract block test unmet clean

setup: $(VENV)/.done build/venv-hdl21/.done

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(PY) -m pip install -q -r requirements.txt
	touch $@

build/venv-hdl21/.done: scripts/setup_hdl21.sh
	bash scripts/setup_hdl21.sh build/venv-hdl21
	touch $@

all: gds cdl lef liberty verilog extract block

gds: setup
	$(PY) -m iltri.layout --out build/gds

cdl: setup
	$(PY) -m iltri.schematic --out build/views

lef: gds
	$(PY) -m iltri.lef

extract: gds
	$(PY) -m iltri.extract

liberty: extract
	$(PY) -m iltri.char --jobs $(JOBS)

verilog: liberty
	$(PY) -m iltri.verilog_view

block: lef liberty gds cdl
	$(PY) -m iltri.block

test: all
	$(PY) -m iltri.unmet
	$(PY) -m pytest -q -p no:cacheprovider tests

unmet: setup
	$(PY) -m iltri.unmet

clean:
	rm -rf build
