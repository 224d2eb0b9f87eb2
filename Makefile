# viafinger_hd -- the jobs.  `make lib` builds the library, `make test` runs the tests.
SHELL  := /bin/bash
PYTHON ?= python3
VENV   := .venv
PY     := $(VENV)/bin/python
NPROC  := $(shell nproc)
# the block flow and the other test workers share the cores: the flow runs inside one test
# worker, which waits on it, so the busy cores are BLOCK_CORES + (TEST_WORKERS - 1) = nproc
BLOCK_CORES ?= $(shell n=$(NPROC); echo $$(( n > 3 ? n / 2 : 1 )))
TEST_WORKERS ?= $(shell n=$(NPROC); b=$(BLOCK_CORES); echo $$(( n - b + 1 > 1 ? n - b + 1 : 1 )))
export TMPDIR := /tmp
export OMP_NUM_THREADS := 1
export MPLBACKEND := Agg

.PHONY: all lib venv gds extract views liberty lef verilog reports drc lvs array test block clean

all: lib

venv: $(VENV)/.installed
$(VENV)/.installed: pyproject.toml
	test -x $(PY) || $(PYTHON) -m venv $(VENV)
	$(PY) -m pip install -q -e '.[test]'
	touch $@

## GDS of every cell into build/gds/ (never committed)
gds: venv
	$(PY) -m viafinger gds

## C-only extracted netlists per corner into build/ext/
extract: gds
	$(PY) -m viafinger extract

## the library: GDS, then the committed views refreshed (Liberty, LEF, Verilog, reports)
lib: extract
	$(PY) -m viafinger liberty
	$(PY) -m viafinger lef
	$(PY) -m viafinger verilog
	$(PY) -m viafinger report

liberty: extract
	$(PY) -m viafinger liberty
lef: gds
	$(PY) -m viafinger lef
verilog: venv
	$(PY) -m viafinger verilog
reports: extract
	$(PY) -m viafinger report

drc: gds
	$(PY) -m viafinger drc
lvs: gds
	$(PY) -m viafinger lvs

## every registered cell beside every other and beside kit cells, two tapped rows; Magic + KLayout DRC
array: gds
	$(PY) -m viafinger array

## the demonstration block through OpenROAD-flow-scripts and its sign-off (build/block/)
block: gds
	$(PY) -m viafinger.signoff.block --cores $(BLOCK_CORES)

## every test; the block flow runs inside (tests/test_block.py) on BLOCK_CORES cores
test: extract
	VIAFINGER_BLOCK_CORES=$(BLOCK_CORES) $(PY) -m pytest -q -n $(TEST_WORKERS) --dist loadfile tests

clean:
	rm -rf build
