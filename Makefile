# viafinger_hd -- the jobs.  `make lib` builds the library, `make test` runs the tests.
SHELL  := /bin/bash
PYTHON ?= python3
VENV   := .venv
PY     := $(VENV)/bin/python
NPROC  := $(shell nproc)
# the demonstration block's flow with our cells (tests/test_block.py; its kit-cell twin is a
# committed fixture, make kit-fixtures) and the other test workers share the cores: the flow
# runs inside its own test worker, which waits on it, on BLOCK_CORES; while it runs the busy
# cores are at most BLOCK_CORES + (TEST_WORKERS - 1) = nproc (the routability block's flow,
# tests/test_dense.py, runs on one core, as a worker does).
# Work goes out in groups (--dist loadgroup): a module whole, the three long characterization
# ones per cell and corner, longest first (tests/conftest.py), so that on 2 cores both workers
# end together
BLOCK_CORES ?= $(shell n=$(NPROC); echo $$(( n > 7 ? n / 4 : 1 )))
TEST_WORKERS ?= $(shell n=$(NPROC); b=$(BLOCK_CORES); echo $$(( n - b + 1 > 1 ? n - b + 1 : 1 )))
# corners characterized at once (one ngspice process each; default and at most 3): make lib LIB_JOBS=2
LIB_JOBS ?=
LIB_JOBS_ARG := $(if $(LIB_JOBS),--jobs $(LIB_JOBS))
# make lib characterizes only the cells whose inputs (extracted netlists, models, the
# characterizer's source, the library values: viafinger/char/inputs.py) changed since their
# Liberty was written, writes again only the report pages and the folding page whose
# inputs key changed (viafinger/pagekeys.py), and runs OpenROAD's pin access again only for
# the cells whose LEF (or another part of the key: viafinger/signoff/pinaccess.py) changed
# since their counts were recorded (tests/fixtures/pinaccess_ours.json); FULL=1 characterizes,
# writes and simulates every one (make kit-fixtures: FULL=1 writes every kit fixture)
FULL ?=
LIB_FULL_ARG := $(if $(filter-out 0,$(FULL)),--full)
export TMPDIR := /tmp
export OMP_NUM_THREADS := 1
export MPLBACKEND := Agg

.PHONY: all lib venv gds extract views liberty lef verilog reports datasheets drc lvs array prims test block folding damage cost gcd routability kit-fixtures clean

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

## the library: GDS, then the committed views refreshed (Liberty, LEF and its pin-access record, Verilog,
## reports), then the datasheets
lib: extract
	$(PY) -m viafinger liberty $(LIB_JOBS_ARG) $(LIB_FULL_ARG)
	$(PY) -m viafinger lef
	$(PY) -m viafinger.signoff.pinaccess --ours $(LIB_FULL_ARG)
	$(PY) -m viafinger verilog
	$(PY) -m viafinger report $(LIB_FULL_ARG)
	$(PY) -m viafinger folding $(LIB_FULL_ARG)
	$(PY) -m viafinger datasheet

liberty: extract
	$(PY) -m viafinger liberty $(LIB_JOBS_ARG) $(LIB_FULL_ARG)
lef: gds
	$(PY) -m viafinger lef
verilog: venv
	$(PY) -m viafinger verilog
reports: extract
	$(PY) -m viafinger report $(LIB_FULL_ARG)
## one-page PDF datasheet per cell into build/datasheets/ (from the committed Liberty and reports)
datasheets: gds
	$(PY) -m viafinger datasheet

drc: gds
	$(PY) -m viafinger drc
lvs: gds
	$(PY) -m viafinger lvs

## every registered cell beside every other and beside kit cells, two tapped rows; Magic + KLayout DRC
array: gds
	$(PY) -m viafinger array

## the primitives: every tie, via stack and guard ring alone, 3 x 3 at the minimum pitch and
## 3 x 3 abutted (one gallery GDS), fa_1 in a nested guard ring; Magic + KLayout DRC, its LVS
prims: venv
	$(PY) -m viafinger prims

## the demonstration block through OpenROAD-flow-scripts, with our cells and with kit cells,
## each with its sign-off (build/runs/), then reports/block.md
block: gds
	$(PY) -m viafinger.signoff.block --report --cores $(BLOCK_CORES)

## drain capacitance of one W folded into 1..6 fingers (nfet, pfet): reports/folding.md, folding.svg
folding: venv
	$(PY) -m viafinger folding $(LIB_FULL_ARG)

## the kit cells' figures on the report bench (tests/fixtures/report_kit/, read by tests/test_report.py)
## and their pin access (tests/fixtures/pinaccess_kit.json, read by tests/test_pinaccess.py: only the kit
## cells whose key changed are simulated again), and the
## kit-cell runs of the two blocks with their sign-off (tests/fixtures/block_kit/, read by
## tests/test_block_kit.py and tests/test_dense_kit.py): only the fixtures whose key changed
## (FULL=1: all), up to 3 kit cells at once (at most nproc)
kit-fixtures: venv
	$(PY) tests/report_bench/kit_fixtures.py --jobs 3 $(LIB_FULL_ARG)
	$(PY) -m viafinger.signoff.pinaccess --kit-fixture $(LIB_FULL_ARG)
	$(MAKE) --no-print-directory gds && VIAFINGER_BLOCK_CORES=$(BLOCK_CORES) $(PY) -m viafinger.signoff.kit_flows $(LIB_FULL_ARG)

## the routability gate: the dense block and the 8 x 16 array multiplier (block/amul8x16, proved equal
## to a*b), each with our cells beside its kit twin, each cell's met1 and pin access beside its kit
## cell's (reports/routability.md; tests/test_dense*.py, test_amul.py, test_pinaccess.py); the four
## flows, each on one core, the proof and the pin access run up to 4 at once (at most nproc); exit 1
## when a gate fails (a DRC error or an LVS problem in any routed block among them)
routability: gds
	$(PY) -m viafinger.signoff.routability

## ORFS's own gcd with the library's three lines and kit-only, side by side: reports/gcd.md
gcd: gds
	$(PY) -m viafinger.signoff.gcd --cores $(BLOCK_CORES)

## the cost of characterization and its checks: transients per cell and corner counted, CPU per
## transient measured on this host, the planned core projected (reports/cost.md; a benchmark)
cost: extract
	$(PY) -m viafinger cost

## damaged copies of every cell (spacing, contact, swapped inputs, cut node, CDL W, CDL L, CDL ports,
## LEF pin, Liberty delay),
## each caught by its gate; the table also in build/damage/damage.md
damage: extract
	$(PY) -m viafinger damage

## every test; the block flows run inside (tests/test_block*.py, tests/test_dense*.py), each on BLOCK_CORES cores
test: extract damage
	VIAFINGER_BLOCK_CORES=$(BLOCK_CORES) $(PY) -m pytest -q -n $(TEST_WORKERS) --dist loadgroup --no-loadscope-reorder --durations=25 tests

clean:
	rm -rf build
