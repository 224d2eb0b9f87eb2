# viafinger_hd

Compact standard cells for SKY130 that drop straight into `sky130_fd_sc_hd` rows: full
adders, half adders, MAJ3, XOR/XNOR and 4:2 compressors, drawn from our own primitive
PCells on the hd template (2.72 um rows, 0.46 um sites, 0.48 um met1 rails, pins on li1,
the kit's tap cells). Five cells so far, each through every sign-off step and all laid out by one
stick-level generator: the full adder `viafinger_hd__fa_1` (28-transistor mirror adder), the half
adder `viafinger_hd__ha_1` (10 sites, kit ha_1: 10), the majority `viafinger_hd__maj3_1` (8 sites,
kit maj3_1: 8), the XOR `viafinger_hd__xor2_1` (7 sites, kit xor2_1: 7) and the inverter
`viafinger_hd__inv_1` (smoke test). Beside the FET, the primitive set has ties, the
li1-mcon-met1-via-met2 stack and guard rings, each DRC-clean alone and in arrays (`make prims`),
and `reports/folding.md` measures the drain capacitance of one W folded into 1..6 fingers.
Each cell has a one-page datasheet (`build/datasheets/<cell>.pdf`, written by `make lib`) beside
its text report (`reports/<cell>.md`); designs in OpenROAD-flow-scripts take the library with
three lines (below); `make test` first damages a copy of every cell nine ways and fails unless
each gate catches its damage. The library builds from the repository alone: its values are in
`viafinger/library.yaml`, which the spec test compares with `../shared/spec.yaml`.

Of the plan (viafinger/plan.yaml) 5 of 16 cells are built, 0 of 1 demonstration block, 0 of 1 planted fault and 0 of 4 families of the next release; UNMET.md lists each of the rest.
The planned cells (`cells` in `viafinger/plan.yaml`: fa at drives 1, 2, 4,
the inverted-carry fa, ha_1/2, maj3_1/2, xor2, xnor2, xor3, four 4:2 compressors, and the
inverter) are the core's 15 and the smoke-test inverter; four of the core and the inverter are
drawn, the 8x8 multiplier block, the compressor's planted fault and the next release
(3:2 counters with inverted inputs, 5:3 counters, hvt-only and guard-ringed versions) are not; `reports/cost.md` projects what characterizing and checking the rest costs. In the
routability gate (`block/dense`, below) our cells reach 0 detailed-routing violations within
the cap (the kit twin's 4 iterations plus a margin of 4) after 7 iterations, since
fa_1's redraw (issue 24: A and B met1 pins, met1 on the kit fa_1's three tracks; before it ours
needed all 8, and after the twin's 4 plus 1 still left 2; today 3 are left there: a row of
`UNMET.md`), with Magic and KLayout DRC 0 and LVS
matching, which are gates as hard as the demonstration block's (a DRC error or an LVS problem in a
routed block fails, it is never a row of `UNMET.md`). In the gate's 8 x 16 array multiplier
(`block/amul8x16`, proved equal to a*b) the kit twin routes clean after 2 iterations, ours after 4 (13 violations left after 3;
before fa_1's redraw 12 iterations and 430), with 7 % more wire, 3 % more vias and 0.8 times the
twin's detailed-routing time (`reports/routability.md`, `make routability` on
tree 86b8aee under `taskset -c 0,1`, each flow on 1 core of an 8-core host). ha_1 took a
tenth site and maj3_1 an eighth (both now the kit cell's width: rows of `UNMET.md`) so that their
pins meet the router apart, and xor2_1 gave up one met1 wire; ha_1, maj3_1 and xor2_1 still take
more met1 from the router than their kit cells (ha_1's and xor2_1's met1 also crosses tracks it
does not run along), fa_1 has 0.66 um2 of met1 OBS against the kit fa_1's 0.61, and inv_1's Y has
fewer usable access points than its kit cell's worst pin. Each is a row of `UNMET.md` until the
cells are redrawn.

## Set-up (two commands on a fresh machine)

```
make lib     # creates .venv if missing, builds every cell's GDS into build/, refreshes the committed views, writes the datasheets (FULL=1: characterize every cell and write every report page and the folding page again)
make test    # damages every cell (make damage), then runs the tests (DRC, LVS, function, Liberty vs simulation, LEF, Verilog, block, ORFS recipe, spec, nokit)
```

On a fresh clone with no cell changed, `make lib` took 40 s on 2 cores (tree 49fc009,
`HOME=$(mktemp -d) taskset -c 2,3 make lib`, the venv's creation included, 8-core host with
other jobs): the Liberty step, the report pages and the folding page each find the key of
their inputs current and simulate nothing (`FULL=1`: all again), the datasheets are drawn from
the committed views; the tree was unchanged afterwards (the budget: 10 min). `make lib` has since
gained one step, our cells' pin-access record (`python -m viafinger.signoff.pinaccess --ours`,
after the LEFs): with every key current it simulates nothing (6.1 s on cores 6 and 7 of the same
host, tree d4176da with the change); a cell whose LEF changed is simulated at 34 placements
(all five of ours: 168 s). The 40 s above was not measured again.

`make test` took 990 s (16.5 min) on 2 cores: a clean clone of tree bb039a1 with an empty
HOME, `.ci/run` under `taskset -c 0,1` (8-core host, the other cores idle), pytest 935 s (1654
passed). The budget is 15 min (`viafinger/char/cost.py` BUDGET): not met, a row of `UNMET.md`.
The same command took 1079 s on tree 54fde31 (issue 18's end-to-end power check and input pin
power added; 2 other cores busy), 1002 s on tree 1ad3168, 1323 s on tree 49fc009 and 1737 s on tree 1e19660 (before issue 16's
sampled reproduction and fixtures). Where the 1859 worker-seconds go (the test durations of
pytest's JUnit record summed per module; `pytest -n 4 --junitxml` on a clean clone of tree
1ad3168 under `taskset -c 0-3`): the dense block with our cells 376 (its flow on one core),
the Liberty bench 318, the pin access of our cells at 34 placements 266 (since recorded and keyed,
CI simulating only the canary in full and the sample: below, Routability), the reproduction 239,
the demonstration block 206, the report bench 124, the ORFS recipe 53, every other module
under 52. The kit-cell runs of both blocks (411 worker-seconds on tree 49fc009) are committed
fixtures now. The three characterization modules go to the workers per cell and corner
(`--dist loadgroup`, groups named by the tests' `cell` and `corner_key` parameters,
`tests/conftest.py`), the heaviest first, so that both workers end together. Its workers and
the demonstration block's flow threads add up to `nproc`. `make cost` (`reports/cost.md`) counts the transients behind these
figures and projects them for the planned core.

Needs the SKY130 kit at `$PDK_ROOT/sky130A` (`PDK_ROOT` must be set), OpenROAD-flow-scripts at
`$FLOW_HOME`, and magic, netgen, ngspice, openroad, yosys, klayout, iverilog on PATH.
`.ci/run` installs what the project uses (apt packages, the venv), checks the tools, prints
`UNMET.md` and runs `make test`.

## Using the library in OpenROAD-flow-scripts

Run `make gds` in the clone first (it builds the cells' GDS, `build/gds/viafinger_hd.gds`,
which is never committed; the LEF and Liberty views are committed), then add three lines at
the end of the design's `config.mk`, after `PLATFORM = sky130hd` and after every line of the
design's own:

```
export VIAFINGER_HD = /path/to/viafinger-adders
include $(VIAFINGER_HD)/views/orfs/viafinger_hd.mk
export ADDER_MAP_FILE = $(VIAFINGER_HD_ADDER_MAP_FILE)
```

The fragment `views/orfs/viafinger_hd.mk` adds to `ADDITIONAL_LEFS` every cell LEF, to
`ADDITIONAL_LIBS` our Liberty at the platform's typical corner (tt_025C_1v80), to
`ADDITIONAL_GDS` the library GDS (when it is missing, the include stops with an error
saying to run `make gds`), to `DONT_USE_CELLS` every kit cell with the function of one of
ours (else the resizer swaps ours for them), and sets `PRE_FLOORPLAN_TCL` to a hook that
applies that list before floorplan's `repair_timing` too (a hook the design set before the
include runs after it). The third line maps the full and half adders Yosys extracts from
`+` onto our fa_1 / ha_1 (the platform's map would place the kit's, which are dont_use).
Why at the end: a design may set `ADDER_MAP_FILE` itself (ORFS's own gcd sets it empty right
after `PLATFORM`), and the last assignment wins. The fragment stops the flow, before its
first step, when `ADDER_MAP_FILE` after the whole config (the platform's default included)
is not ours, naming the value it found and saying where the lines go: it does not merely warn.

`DONT_USE_CELLS` gets every kit drive of each of our functions: fa_1/2/4 and fah_1, ha_1/2/4,
maj3_1/2/4, xor2_1/2/4 and every kit inverter (inv_1 to inv_16, clkinv, clkinvlp, bufinv),
while we ship drive 1 only. Until our larger drives exist, a design has nothing but our
drive-1 cells for these functions: the resizer cannot size an adder, a majority, an XOR or an
inverter up on a long or critical net (it buffers instead), and clock-tree inverters come
from the kit's buffers. What that cost gcd is in `reports/gcd.md` (`make gcd`: ORFS's own gcd
from `$FLOW_HOME/designs/sky130hd` with and without the three lines).
A design that sets `CORNERS` takes our Liberty per corner from `VIAFINGER_HD_LIB_TT`, `_SS`
and `_FF`, e.g. `export SS_LIB_FILES = <kit ss Liberty> $(VIAFINGER_HD_LIB_SS)`
(`block/sky130hd.mk`, which both blocks include, does so). Each cell carries its `cell_footprint`
(`viafinger_hd__<function>`, shared by the drives of a function), so the resizer sizes
within our family: `report_equiv_cells viafinger_hd__fa_1` lists fa_1 with its larger drives
once they exist. `tests/test_orfs_recipe.py` runs exactly these lines on a small design
outside `block/` (`tests/cases/orfs/`: one instance of each cell, a 2-bit add, 12 flops)
through the whole flow on one core (71 s here; 60 x 60 um die: the 50 x 50 one took 152 s,
95 s of it in detailed routing) and finds our cells in the final netlist and GDS, no
dont_use kit cell, and `report_equiv_cells` of each of our cells that cell alone.

## Layout of the repository

| path | what |
|---|---|
| `viafinger/tech.py` | the one tech module: GDS layers; rule values read from c4m-pdk-sky130's PDKMaster technology object; `OVERRIDES`, the one table of values that differ from it, each naming the Magic rule that allows it |
| `viafinger/primitives.py` | primitive PCells: fingered `fet()` (nfet_01v8 / pfet_01v8_hvt, 1-6 fingers, shared diffusion, inner series nodes optionally uncontacted), `poly_contact()` (with npc), `stack()` (one cut, the pen's layer change), `via_stack()` (the li1-mcon-met1-via-met2 stack, rows x cols cuts), `Pen` (the textbook's wire, Figure 2-33), `fet_testcell()` |
| `viafinger/taps.py` | tap primitives: `tie()` (p+ substrate tie, n+ well tie, by contact count or length), `well_tie()` (n+ tie strapped to a met1 pin VPWR), `guard_ring()` (p+ in substrate, n+ in nwell, or both nested) and the opening a ring needs around given contents |
| `viafinger/gallery.py` | the primitive registry (`PRIMS`) and gallery: each primitive alone, 3 x 3 at the minimum pitch, 3 x 3 abutted; a library cell placed in a guard ring (`ringed()`) |
| `viafinger/library.yaml` | the library's own values: template, corners, Liberty header, indices and limits, comparison point, block values (`viafinger.spec.spec()`); `tests/test_spec.py` checks them against `../shared/spec.yaml` |
| `viafinger/template.py` | the hd template (outline, areaid.standardc, nwell, nsdm, psdm, hvtp, li1 + met1 rails with mcon, supply and bulk pins) |
| `viafinger/generator.py` | the stick-level generator: one policy for folding, shared diffusion, contacting of series nodes and gate contacts (below) |
| `viafinger/cells/` | the cell factory (`cells.get(name)`), one module per cell, each read like its stick diagram (column order, nets, routes by track); `inv.py`, `fa.py`, `ha.py`, `maj3.py`, `xor2.py` |
| `cdl/` | hand-written CDL per cell |
| `viafinger/signoff/` | Magic DRC (`magic_drc.tcl`), abutment context, abutment array (`array.py`), the primitives' sign-off (`prims.py`), layer checks Magic cannot see, Magic extraction (`magic_ext.tcl`), netgen LVS (`netgen_setup.tcl`), FET PCell LVS, block sign-off, damaged copies of every cell (`damage.py`), the routability blocks' generators (`dense.py`; `amul.py`, the array multiplier and its proof equal to a*b), pin access and met1 per cell (`pinaccess.py`), the routability gate's page (`routability.py`), ORFS's gcd with the recipe (`gcd.py`) |
| `viafinger/char/` | ngspice characterization (per-corner 1.8 V FET model library, one session per corner), functional check, the comparison bench beside the kit cell (`compare.py`), the sizing sweep (`sweep.py`), drain capacitance against folding (`folding.py`), the cost of characterization and its checks, counted, measured and projected (`cost.py`) |
| `viafinger/views/` | Liberty, LEF and Verilog writers; the per-cell report (`report.py`) and the one-page PDF datasheet (`datasheet.py`: from the committed Liberty and report and the cell's GDS, nothing simulated) |
| `views/` | committed views: `lef/<cell>.lef`, `lib/viafinger_hd__<corner>.lib`, `verilog/viafinger_hd.v`, `orfs/` (the OpenROAD-flow-scripts fragment `viafinger_hd.mk`, its floorplan hook and adder map) |
| `reports/` | one report per cell; `reports/folding.md` + `folding.svg` (drain capacitance against finger count); `reports/data/` the sizing sweep (JSON + table) |
| `block/` | OpenROAD-flow-scripts designs (platform sky130hd): `csacc6` the demonstration block, `dense` the routability block (generated by `viafinger/signoff/dense.py`), `amul8x16` the routability gate's 8 x 16 array multiplier (generated by `viafinger/signoff/amul.py`) |
| `tests/` | the gates; `tests/bench/` is the independent simulation bench, `tests/report_bench/` the report's; `tests/cases/` the cases just past each limit (ours), `tests/fixtures/` files taken from elsewhere (`report_kit/`: the kit cells' figures on the report bench, `make kit-fixtures`) |
| `viafinger/pagekeys.py` | the inputs key a committed page records on its last line (`reports/<cell>.md`, `reports/folding.md`), so that `make lib` writes again only the pages whose inputs changed |
| `tools/pdkmaster_probe.py` | reproduces the PDKMaster/c4m-flexcell failures in the table below |
| `UNMET.md` | the one list of figures not yet met |

GDS, extraction output, run folders and logs live under `build/` and are never committed.

## Jobs

| command | does |
|---|---|
| `make gds` | GDS of every cell: `build/gds/<cell>.gds` and `build/gds/viafinger_hd.gds` |
| `make extract` | C-only Magic extraction per corner (spec `cell_rc` style) into `build/ext/<corner>/` |
| `make drc` / `make lvs` | Magic + KLayout DRC in the abutment context, LVS against the hand CDL |
| `make array` | the abutment array (`build/array/viafinger_hd_array.gds`): every registered cell beside every other and beside kit cells in two tapped rows, Magic + KLayout DRC (`python -m viafinger array [--out f.gds] [--kit-neighbour K] [--no-drc]`) |
| `make liberty` | characterization at tt, ss, ff into `views/lib/`: only the cells whose inputs changed (below); `FULL=1` every cell (`python -m viafinger liberty [--full]`; `--cell`/`--corner` characterize those) |
| `make block` | the demonstration block with our cells and with kit cells, their sign-off, then `reports/block.md` (the flows run also inside `make test`) |
| `make lef`, `make verilog`, `make reports` | the other committed views; `make reports` writes again only the pages whose inputs key changed or whose page or picture is missing (`FULL=1`: every page; `python -m viafinger report [--full]`, `--cell C` writes those) |
| `make datasheets` | one A4 page per cell, `build/datasheets/<cell>.pdf` (never committed; also the last step of `make lib`): function and truth table with the leakage of each state, pins with capacitance and max_capacitance, size, the layout drawn from the GDS in the kit's layer colours, delay, transition and internal energy against load at tt/ss/ff for each corner's worst arc, and the nearest kit cell beside it from the report (`python -m viafinger datasheet [--cell C] [--out DIR]`) |
| `python -m viafinger fet --kind nfet --w 0.65 --nf 3 --out f.gds` | one FET PCell, wired as one device |
| `make prims` | the primitive gallery (every tie, via stack and guard ring alone, 3 x 3 at the minimum pitch, 3 x 3 abutted) and fa_1 in a nested guard ring: Magic + KLayout DRC, the ringed fa_1's LVS |
| `python -m viafinger tie --kind p\|n\|well --contacts N (or --length L) --out f.gds` | one tie (well: the n tie with a met1 pin VPWR) |
| `python -m viafinger stack --from li --to met2 --rows R --cols C --out f.gds` | one via stack |
| `python -m viafinger ring --kind p\|n\|pn --box X1 Y1 X2 Y2 (or/and --around CELL) --out f.gds` | one guard ring around an opening, or around a placed cell with its ties (the smallest opening it needs; a given --box smaller than that is refused) |
| `make folding` | drain capacitance of one W (3.0 um) folded into 1-6 fingers, nfet and pfet: `reports/folding.md` and `reports/folding.svg`, measured and written only when the page's inputs key changed or a file is missing (`FULL=1`: always; `python -m viafinger folding [--full]`) |
| `make kit-fixtures` | the kit cells' figures on the report bench, `tests/fixtures/report_kit/<kit cell>.json`, each with the keys of its inputs (the kit netlist as the bench extracts it, the model files, `tests/report_bench/bench.py`, the spec's values): only the fixtures whose key changed, or missing or unreadable ones (`FULL=1`: all; `python tests/report_bench/kit_fixtures.py [--full] [--cell C] [--jobs N]`); make test fails on a stale fixture, naming this command |
| `make cost` | the cost of characterization and of its checks (`reports/cost.md`, a benchmark): per cell and corner the transients of the tables, the max_capacitance search, pin capacitance, the Liberty bench and the report bench, counted from the engines' code (a registered cell) or from the function (a cell of the plan, `planned` in `viafinger/library.yaml`); CPU per transient measured on the host from one short run per cell (a planned cell: a drawn cell's times a stated factor); the projection for today's cells and the planned core, `make lib` and make test on 2 cores (`python -m viafinger cost [--out F]`) |
| `make routability` | the routability gate at full size: `block/dense` and the 8 x 16 array multiplier `block/amul8x16` (proved equal to a*b first), each with our cells and its kit twin through the flow, their sign-off, each cell's met1 and pin access beside its kit cell's: `reports/routability.md`, exit 1 when a gate fails; 580 s on 2 cores (`taskset -c 0,1 make routability`, tree 86b8aee: the four flows, the proof and the pin access 2 at once; 1090 s on tree d4176da, before fa_1's redraw, when the array with our cells alone took 692 s). The dense block's gate runs in make test too, the array only here) |
| `make gcd` | ORFS's own gcd from `$FLOW_HOME/designs/sky130hd` with the README's three lines at the end of its config, beside it kit-only: `reports/gcd.md` |
| `make damage` | every registered cell damaged nine ways on copies (spacing 0.005 um under its rule, an internal node's only contact removed, two asymmetric inputs swapped, an internal wire cut; in a copy of the hand CDL, the LVS reference only, one FET's W and then its L x 1.0011 (netgen's 2\|a-b\|/(a+b): 0.1099 %, past its 0.1 %) beside a copy at x 1.0009 that must match, and the first input and the first output traded on the .SUBCKT line; a LEF pin RECT off its shape, the worst delay table halved), each caught by its gate (the three CDL damages by LVS alone), each damage read back from its copy in one place (a damage that changed nothing is NOT APPLIED whatever its gate says): the table on stdout and in `build/damage/damage.md`, exit 1 on a damage not caught or not applied (`python -m viafinger damage [--cell C]`); `make test` runs it first |

## Sign-off, each step a test

- **DRC** (`tests/test_drc.py`, `tests/test_rules.py`): Magic `drc(full)` with the box grown 2 um, errors
  counted from `drc listall why`, on the cell in a tapped two-row context
  (`tapvpwrvgnd_1 | kit inv_1 | cell | cell mirrored | tapvpwrvgnd_1`, and the row above flipped,
  sharing the VPWR rail), the context itself checked by placement (order, orientation, abutment, the
  shared rail), so a second copy placed unmirrored fails; the kit's KLayout deck `sky130A_mr.drc`
  (feol, beol, offgrid) on the same GDS.
  `signoff/layers.py` checks what Magic cannot see: npc over every poly contact, no taps in cells
  and none drawn on 65/20, areaid.standardc equal to the cell box, site-multiple width, the template's
  rail, well and implant edges.
- **Abutment array** (`tests/test_array.py`, `signoff/array.py`): one GDS of two rows (the upper
  flipped, sharing VPWR) built from the cell registry, so a new cell joins without edits. A
  placement and its mirror image are one check for the decks, so "a beside b, each N or FN" has
  n(2n+1) distinct cases for n cells (the unordered pairs of facing sides); an Euler circuit walks
  each once (2n^2+n+1 cells), then each kit neighbour (inv_1, fa_1, xor2_1, fill_1) as K c1 K c2 ...
  K with the cells N, then FN (4n+1 cells each). tapvpwrvgnd_1 at both ends and wherever the next
  cell's diffusion would leave the tap reach, read from Magic's tech (the `grow` steps of
  ptap_reach/ntap_reach in cifoutput style drc: 14.915 um from the tap contact's edge, 15.0 um from
  its centre, the LU.2/LU.3 distance); the cell left of a put-in tap is repeated right of it, so
  no pair is lost. The test reads every placement back from the GDS (coverage, abutment, reach);
  Magic drc(full) and the KLayout deck = 0. Cases: one cell shifted 0.005 um into its neighbour
  fails (li.3, met1.2, ct.1_b, subcell overlap); diffusion exactly at the tap reach passes,
  0.005 um past it fails LU.2 and LU.3.
- **Primitives** (`tests/test_primitives.py`, `tests/test_primitive_signoff.py`, `signoff/prims.py`):
  ties (p+ tap on 65/44 with psdm; n+ tap with nsdm in nwell; the well tie with mcon, met1 and a
  VPWR pin), the via stack (rows x cols of mcon and via, each conductor's enclosure and minimum
  area from `tech.rules()`) and guard rings (p, n and nested p-in-n; licon and mcon on the ring's
  centreline at their minimum pitch, anchored at the corners so that rings sharing a side put
  their cuts on each other's; li1 and met1 closed all round) are registered in
  `gallery.PRIMS`. One gallery GDS holds each alone, 3 x 3 at the minimum pitch (the largest
  extent + space of the layers spaced between shapes; implant and nwell gaps under their
  spacing closed, as a designer merges implants) and 3 x 3 abutted where the shapes allow (ties
  end to end, rings sharing a side; a via stack's cuts would sit under their spacing at its
  bounding box, so it is not abutted and says so): Magic drc(full) and the KLayout deck find 0
  errors, each error attributed to its item (KLayout's by the cell it reports in). Geometry:
  every stack enclosure at least its rule, the ring's cuts on all four sides at their pitch
  and inside their bands, the minimum pitch one grid step closer breaks the binding
  layer's spacing. fa_1 with a well tie strapped into VPWR and a p tie into VGND, in a nested
  guard ring at the smallest opening the rules allow: both decks 0, LVS matches fa_1's own CDL
  (hierarchically: fa_1 against its CDL, then the ringed cell) with the n ring one extra net
  `GR`; netgen drops a port that joins nothing, so the ports are compared by name too. Cases:
  a stack 0.005 um short of an enclosure fails in both decks (met1 around the via: via.4a;
  met1 around the mcon: met1.4 / m1.4; met2 around the via: met2.4 / m2.4), as drawn (exactly
  the rule, measured) passes; two ties (p, n) 0.005 um under diff/tap.3 fail, at it pass; a
  ring opened at a corner 0.265 um fails diff/tap.3, 0.27 um passes DRC and fails the closure
  check; a reference without the ring's net and the n ring shorted to the p ring fail LVS. Bad input
  (zero cuts, an unknown layer pair, a ring too small for its contents or for its own nwell
  hole): a clear error, nothing written.
- **LVS** (`tests/test_lvs.py`): FET PCell nf = 1..6 for both devices, extracted to exactly the asked
  W, L and finger count and matched by netgen against one device of total W; each cell against its
  CDL. The verdict is read from netgen's `-json` output. `netgen_setup.tcl` sources the kit setup and
  tightens the FET W/L tolerance from 1 % to 0.1 %, so one 0.005 um grid step is an error.
  Cases per adder cell (`tests/cases/lvs/`): two inputs the topology is not symmetric in swapped,
  once in the CDL (`cdl_swap`) and once at the layout's pins, and one internal node cut in the
  layout; each must fail, and the same cell unedited matches. LVS also compares the reference
  CDL's .SUBCKT port order with the cell's declared ports (`CellDef.ports`, the pins sorted by
  name: the order of the Verilog module, the Liberty and the LEF too, `tests/test_ports.py`) and
  fails on any difference: netgen pairs pins by name and never reads the order. netgen's W/L
  test is 2|a-b|/(a+b) > tolerance, measured on both sides of the edge in `tests/test_lvs.py`.
- **Function** (`tests/test_function.py`): the C-only extracted netlist (spec `cell_rc` style per
  corner) over every input vector in one ngspice session per corner, tt and ss, against the
  cell's function.
- **Liberty** (`tests/test_liberty.py`, `tests/test_liberty_bench.py`): NLDM 7x7 tables on the spec
  indices, pin capacitance, leakage per state, timing_sense (a non-unate pin gets a positive and a
  negative unate group, each the worst over its side inputs), max_capacitance per output pin and
  corner (the largest load at which the worst output transition reaches 1.5 ns, checked on both
  sides: within at the declared value, past at 1.05x) at tt, ss, ff from our ngspice runs
  (`viafinger/char/`, libs.tech/ngspice corners through a small library of the 1.8 V FET model
  files); `tests/bench/` re-simulates table points of every entry type with its own decks and
  `.meas` lines, one ngspice process per cell and corner, each loading once a model library that
  the bench cuts itself (`tests/bench/cutlib.py`: the kit's `.lib` section with its includes
  inlined and every binned FET model cut to the bins that the cell's (L, W) fall in; its head
  lists the bins kept; 2.4 s to load against 15 s for the whole section); per corner the cell
  needing the most bins gives identical tables, pin capacitances and leakage with the cut and
  with the whole section, and a copy of the cut with a needed bin removed is a clear error
  naming the device and W. The bench is at fixed points already: every entry type of every
  timing group at POINTS (five per table), every side vector simulated at each and the worst
  taken by the bench itself, both sides of max_capacitance and max_transition.
  Its numerics: the table points at reltol 5e-5 with a 1 ns largest step (against 1e-5 and
  100 ps before: fa_1 at ss 65 -> 37 CPU-s, each entry type's largest disagreement with the
  Liberty moved by at most 0.08 % of its value), the max_capacitance runs at reltol 1e-5
  (their limit is 0.3 %; at 5e-5 fa_1's worst transition at the declared load read 0.17 %
  above a reltol 5e-7 / 20 ps reference). Cheaper side vectors (issue 16, section 5) are not
  adopted: one transient per (pin, side vector, slew) with every output at its own load and
  every switching output measured cuts fa_1's max_capacitance runs from 144 to 96 a corner,
  but its worst transitions differ from the one-output-at-a-time ones by up to 0.17 % (fa_1)
  and 0.20 % (ha_1) at the bench's numerics, 0.03 % only at reltol 2e-6, where the shared runs
  cost more than the separate ones do now (fa_1 at tt: 40 against 24 CPU-s); the difference
  shrinks with reltol, so it is the integration's and not the load's, but no reduction is
  taken without a proof test within 0.05 %. No cell drawn today has a side input outside an
  output's transistor cone (the other example): that reduction waits for the compressors.
  CI's reproduction by the characterizer (`viafinger/char/repro.py`, `tests/test_liberty.py`):
  a cell whose full characterization is at most `REPRO['full_max_transients']` (300)
  transients per corner (tables, the search as modelled, pin capacitance) is regenerated and
  must equal the committed Liberty byte for byte, per cell and corner (the library's head and
  the cell's block; the committed file is its head, one block per cell in name order and its
  closing: today inv_1 and xor2_1); a larger one (today fa_1 1275, ha_1 434 and maj3_1 471 per corner: each a row of `UNMET.md`, "full-table
  reproduction in CI"; its full tables by `make lib FULL=1`) is re-simulated by the
  characterizer's own sessions at a fixed list, the same on every run: every side vector of
  every timing group on each table's diagonal (every row and column visited), every pin
  capacitance, every leakage state and their mean, and max_capacitance on both sides (every
  combination at the committed value, within the limit and its worst equal to the committed
  max_transition; past it one step above); each figure within 1 % of the committed one, or
  0.5 ps on times, 0.01 fJ on energies (fa_1: 261 transients a corner, 38-41 s a corner in
  the clean-clone run of tree 49fc009 under `taskset -c 0,1`, against about 230 CPU-s a corner
  in full: 1275 transients at `reports/cost.md`'s 0.18 s each). Cases: every cell and corner exact but fa_1 at ss 1.1 % off
  either way fails naming it alone, 0.9 % passes; one figure of each kind alone the same;
  each side of max_capacitance alone; a figure missing or extra; a missing or garbled
  Liberty is an error. A value at a point no list re-simulates is held by each block's
  values key: the writer records in the cell's comment (`values <16 hex>`) the SHA-256 of
  the block's own lines, and `tests/test_liberty.py::test_committed_values_are_the_characterizers`
  recomputes it for every cell at every corner, so a value edited after the characterizer
  wrote it fails there (case: fa_1's COUT<-A cell_rise at [1, 3], on neither list, 5 % up;
  the key dropped; the comment line gone). Magic writes a capacitor's nodes
  either way round from run to run, which moved ha_1's tables by up to 8e-4 between two builds:
  the extracted netlist is made canonical, capacitor nodes in order and cards sorted; cases in
  `tests/cases/liberty_repro/`: a point one unit off in its last digit, a renamed cell. Each
  cell's Liberty comment records the key of the inputs its tables come from
  (`viafinger/char/inputs.py`: the extracted netlists of every corner, the outline, the cell's
  function and pins, the model files each corner includes, the characterizer's and the
  writer's source and `viafinger/library.yaml`, ngspice's version line and its start-up
  files (spinit, a .spiceinit in HOME), SHA-256; file digests cached by path, size, mtime
  and inode, so a file edited in place is read again); `make lib` characterizes again only
  the cells whose key changed and splices their blocks into the committed files (`FULL=1`:
  every cell), and `tests/test_liberty_inputs.py` fails when a committed Liberty records
  other inputs than the netlists `make test` has just extracted (cases: one capacitor of a
  rebuilt netlist 0.1 % larger, a cell's key missing or another cell's; each input alone
  changes the key; a missing netlist is an error). Each cell's
  arc structure (timing groups, internal_power related pins, leakage states) is its kit
  equivalent's in the kit tt Liberty. As the kit writes them: `cell_footprint` per cell
  (`viafinger_hd__<function>`, shared by a function's drives) and `max_transition` per pin
  (inputs default_max_transition, 1.5; outputs the worst output transition at the pin's
  max_capacitance, taken from the max_capacitance search, which simulates every input
  transition and side input there, as the kit's outputs carry e.g. fa_1 COUT 1.495584 at tt).
  The bench checks both: inputs equal the default, outputs equal its own worst transition at
  max_capacitance within 0.3 %, at most the default and passed at 1.05x the load;
  footprints equal within a function (its own truth tables) and different between
  functions. OpenROAD's `report_equiv_cells` on a Liberty our writer makes with a made-up
  fa_2 beside the real cells lists fa_1 and fa_2 and no cell of another function
  (`tests/test_orfs_recipe.py`).
- **Internal power, the convention** (`viafinger/views/liberty.py`'s docstring says the same):
  internal_power is written so that STA's sum over the groups that fire in one event (one
  input pin's change under one vector of the other inputs) equals the cell's supply energy in
  that event (VPWR and VPB, its leakage energy taken out) less C*V^2/2 of the load on each
  output it switches: the kit's convention, STA adding C*V^2/2 per output toggle as switching
  power. Where the change switches k outputs (fa_1's A with B != CIN switches SUM and COUT;
  ha_1's A with B = 1), each output's group carries 1/k of the event's internal energy, plus
  C*V^2/2 on its rise and less it on its fall. Side vectors: each power point is the MEAN over
  the related pin's sensitizing vectors (timing keeps the worst). OpenSTA charges one table
  per (output, related pin) for every toggle that pin causes; with every side vector equally
  likely the expected energy of such a toggle is the mean, where the worst counts every toggle
  at the costliest vector; the kit's tables carry no `when` either, so both libraries are read
  alike by STA. An input change that switches no output (maj3_1's A, B or C with the other two
  equal) is the input pin's own internal_power (rise_power / fall_power over the input
  transition, as the kit writes maj3_1's pins), the mean over those vectors, and it is taken
  out of the output groups' share (STA charges it on every change of the pin): maj3_1's A and
  B -3.0 to -4.4 fJ on the rise and +3.3 to +4.4 fJ on the fall (a rise and a fall nearly
  cancel), C -0.3 to -0.4 and +1.3 to +1.7 fJ (tt, ss, ff). inv_1, xor2_1, ha_1 and fa_1 have none: every change of their inputs switches an output
  (fa_1's carry stage energy, where COUT holds, is in SUM's share). leakage_power per state is
  as before. Before this convention every point was the whole cell's energy on each output,
  the worst over the side vectors: fa_1's and ha_1's tables were about 3.5x the kit's.
  The independent bench (`tests/bench/`) re-derives each share from its own simulation (k from
  the functions, the mean over the vectors, the input pin power from its own quiet runs with
  every output held at its rail) at its fixed points; an input pin's power is judged against
  1 fJ where it is smaller (`INPUT_ENERGY_FLOOR_PJ`: the 20 ns against 25 ns window moves
  maj3_1's C by 0.01 fJ at ss).
  End to end (`tests/test_power_e2e.py`, `tests/power_bench/`, independent of the
  characterizer): per cell at tt and ss, 200 input changes of a fixed seed (single changes
  and, on 3-input cells, simultaneous pairs) at 0.1 ns input transition and 5 fF on every
  output, simulated in ngspice on the extracted cell, against the energy predicted from the
  committed Liberty as OpenSTA accounts it (each output toggle's arc at its actual input
  transition and load plus C*V^2/2, each input pin's power, leakage over the time); the
  ratio predicted / simulated must lie within 1 +- 10 %, each cell and corner a row of
  UNMET.md while it does not. The kit's cell, Magic-extracted, with the kit's Liberty and the
  same sequence is printed beside it as an anchor, not a pass mark (the kit's Liberty does
  not come from these models). Ratios (`pytest tests/test_power_e2e.py -n 6 -rA`, tree of
  this paragraph's commit, 8-core host):

  | cell | ours tt | ours ss | kit tt | kit ss |
  |---|---|---|---|---|
  | fa_1 | 0.9273 | 0.9423 | 0.7076 | 0.6154 |
  | ha_1 | 0.9952 | 0.9942 | 0.7845 | 0.6884 |
  | inv_1 | 1.0011 | 0.9995 | 0.9761 | 0.9737 |
  | maj3_1 | 1.0033 | 1.0029 | 0.9717 | 0.9306 |
  | xor2_1 | 1.0016 | 1.0047 | 0.8281 | 0.8070 |

  fa_1 is 6-7 % under (6-7 % before its redraw too); where its missing energy lies was not traced (one candidate: each
  characterization run loads one output and leaves the other at 0 pF, so what the other
  output's load adds to an event that switches both, beyond its C*V^2/2, is in neither
  share). The same fa_1 with the whole energy on each output and the worst vector (the
  Liberty before this convention, `tests/fixtures/power/`, the cell drawn before issue 24) gives
  1.63 (tt) and 1.68 (ss) against today's fa_1.
- **LEF** (`tests/test_lef.py`): written from the GDS (a signal pin is every li1 and met1 shape
  connected to its net inside the cell, as the kit writes fa_1's A and B: their contacts' li1
  and the met1 bus joining them; rails on met1, OBS the rest, antenna areas, SYMMETRY X Y R90
  as every kit macro), the committed LEF equal to it (`lef.check_against_gds`); on every cell
  each pin's li1 and met1 equal the layout's connected li1 and met1 of that net, found by the
  test's own growing of regions (li1-mcon-met1, li1-licon-poly and diffusion), none of it in
  OBS (cases: a met1 RECT of a pin's net moved into OBS, another net's met1 written into a
  pin: both fail); OpenROAD reads it with the kit tech LEF and our Liberty without
  warnings.
- **Pin access** (`tests/test_block.py`, `tests/test_generator.py`): each cell alone in a row, in
  the four orientations, at every site offset against the met1/met2 tracks, through OpenROAD's
  `pin_access`, every cell of the library: every signal pin must have an access point for the
  detailed router. A geometric test asks the same of fa_1's inputs: an mcon on a met1 track of the
  platform grid (`TEMPLATE["met1_tracks"]`, checked against `make_tracks.tcl`) whose landing keeps
  met1.space to all of the cell's met1 (maj3_1's C is reached by OpenROAD but fails this stricter
  proxy by 0.03 um beside its x2 stub, so the gate is OpenROAD's own check).
- **No copy** (`tests/test_nocopy.py`): each cell XORed (KLayout) with every kit hd cell within one
  site of its width and every kit cell of its device extent (the bounding box of diff and poly), in
  four orientations on diff, poly, li1 and met1, aligned on the device extent (a redrawn cell box
  does not hide a copy); identical diff and poly fails, a cell compared with no kit cell is an
  error. Cases: kit cells read from the kit GDS at test time, renamed to our names, turned, with an
  li1 edit, with their cell box garbled.
- **Verilog** (`tests/test_verilog.py`): functional models with specify delays from the tt Liberty
  at the spec's comparison point; where the Liberty has a positive and a negative unate arc
  without `when` (fa_1's SUM, as the kit's), one state-dependent path per side-input state with
  the arc the function selects there; Icarus over every input vector times every single-input
  change against the arc it picks from the Liberty itself.
- **Area** (`tests/test_area.py`): no cell wider than its nearest kit cell; adders aim narrower,
  a figure in `UNMET.md` until met.
- **Generator** (`tests/test_generator.py`): every CDL device placed exactly once, each column's n
  and p gates on one net, the one contacting rule on every cell, folding, the Euler order search;
  a column order that drops a device or pairs different gate nets is refused naming it, nothing
  written.
- **Sizing sweep** (`tests/test_sweep.py`): the committed sweep re-judged by its stated rule, its
  choice equal to the CDL's widths.
- **Report** (`tests/test_report.py`): every figure of `reports/<cell>.md` re-measured by a separate
  bench (its own decks and `meas` commands: one ngspice process per cell, side and corner that
  builds the circuit once and runs each side vector with `alter`, fa_1's 18 side vectors at tt
  in 18 CPU-s against 28 with one process per side vector: the SKY130 models are subcircuits
  expanded per instance, so one deck holding every side vector's instances took 85), the
  layout section against the GDS. Our cell is
  simulated; the kit cell's figures come from committed fixtures
  (`tests/fixtures/report_kit/<kit cell>.json`, written by the same bench with `make
  kit-fixtures`), each recording per corner the key (SHA-256) of exactly what they depend on:
  the kit cell's netlist as the bench extracts it (Magic, canonical text), the corner's model
  files by content, `tests/report_bench/bench.py` and the values it is given (function,
  voltage, temperature, comparison point; for max_capacitance also the index_1 transitions,
  the limit and the loads it ran at). Each test group extracts the kit cell again and
  recomputes the key: a stale, missing or garbled fixture fails, naming the command. A fixed
  sample is simulated again and must equal the fixture within the bench's tolerances: per kit
  cell and corner the leakage and one timing group (tt the first, ss the last in the bench's
  order), at tt per output the side vector that sets the kit's max_capacitance
  (`tests/report_bench/kit_fixtures.py`). Cases: a recorded key edited, one byte of a copy of
  a model file, one capacitor of the kit netlist, `bench.py` one line longer, one kit cell
  stale among current ones (named alone), a sampled figure doubled, 1.1 x REL_TOL off (fails)
  and 0.9 x (passes), a max_capacitance crossing 1.1 x / 0.9 x MAXCAP_TOL off, a missing,
  garbled or incomplete fixture. Each page's last line records the key of its inputs
  (`viafinger/pagekeys.py`: the cell's GDS with time stamps zeroed, netlists, CellDef, module,
  CDL and sweep file, the models, the kit's GDS and sign-off files, the writer's, bench's and
  sign-off's source); `tests/test_report_inputs.py` fails when a committed page records
  another key than today's inputs give, and shows that `make lib`'s report step on copies
  simulates and writes nothing when nothing changed and writes inv_1's page alone, byte for
  byte the committed one, when inv_1's key changed (the folding page likewise,
  `tests/test_folding.py`).
- **Block** (`tests/test_block.py`, `tests/test_block_kit.py`): `block/csacc6`, a 6-bit
  carry-save accumulator (one 3:2 compressor per bit: ha_1, fa_1, maj3_1 + two xor2_1), a
  ripple adder that resolves it (registered at its middle, so that it meets the spec's clock
  at ss) and an odd parity bit (five xor2_1 and an inv_1); two inv_1 make the accumulator's
  active-low clear. Every cell of ours is instantiated explicitly, several times (fa_1 x4,
  ha_1 x2, maj3_1 x3, xor2_1 x15, inv_1 x3); the rest is registers. The RTL is checked by
  Icarus against a behavioural accumulator first (40000 cycles from the spec's seed, clears
  among them). Through OpenROAD-flow-scripts (sky130hd, kit taps and fill, the spec's SDC
  and or_seed, detailed routing capped at 20 iterations) twice: with our cells, and with the
  kit cell of the same name in each place (same RTL otherwise, same config, SDC, floorplan,
  density and seed). The kit run is not re-run by `make test`: `make kit-fixtures`
  (`viafinger/signoff/kit_flows.py`) runs it with its sign-off and writes
  `tests/fixtures/block_kit/csacc6.json` (and `dense.json` for the routability twin) with the
  key of its inputs (the kit Verilog; every makefile, exported value and file the config names;
  the platform's files; the flow's Makefile, scripts and util; the kit files the sign-off reads;
  the tools' version lines; the sign-off code's source) and the log lines, counts, timing and
  re-derived figures the gates read; `tests/test_block_kit.py` and `tests/test_dense_kit.py`
  check that key against today's inputs (a stale one fails naming `make kit-fixtures`) and run
  every gate of the kit run on the recorded output. Not covered by the key: the binaries beyond
  their version lines, shared libraries, other environment variables. No flow is re-run as a
  sample in CI (a flow has no cheap sample). Before the flow, our cells routed alone
  (each in its row, four orientations, every pin on a net: pin access and 0 violations).
  Both blocks: Magic DRC and KLayout DRC = 0 on the GDS merged with the kit GDS, Magic
  extraction + netgen LVS against a power-pin Verilog written from 6_final.def, timing met at
  ss/ff/tt, each instantiated cell kept in the final netlist, per cell as many as
  instantiated. Every kit cell with the function of one of ours (derived from the kit
  Liberty by truth table: inputs and outputs matched in any order, so ha_1's two outputs and
  maj3's three inputs too; xnor2 is not an xor2) is in DONT_USE_CELLS, applied before
  floorplan's repair_timing too, so the resizer cannot swap ours; each one the design lists,
  taken out, is named. `reports/block.md` sets the two blocks side by side (core area, cell
  area without taps and fill, worst setup slack at ss, worst hold slack at ff, total power
  at tt and its parts, internal, switching and leakage, from the Total row of the sign-off
  STA's `report_power`, wirelength); each figure is re-derived by `tests/blockfig.py` without
  the flow's reports (cell area from the final netlist and the LEF sizes, core area and
  wirelength from the DEF, slack, power and its parts from a separate standalone OpenSTA run
  on the final netlist and the sign-off SPEF), with cases: each figure times 2 and each
  tolerance's edges on both sides; the sign-off STA's power parts must add up to its total
  (within 1e-6 of it, `block.POWER_SUM_TOL`), and a Total row missing, a column of it gone or
  not a number is an error. Both libraries' internal_power now follow one convention (above),
  so the power rows compare the cells' tables, not conventions: before it, ours 1.27915 mW
  against the kit's 1.11972 (1.142, tree aa1bb70); the page gives today's total, what is left
  of the difference by part, and why (`block_report.power_note`).
- **Routability** (`tests/test_dense.py`, `tests/test_dense_kit.py`, `tests/test_amul.py`,
  `tests/test_pinaccess.py`, `viafinger/signoff/dense.py`, `amul.py`, `routability.py`, `pinaccess.py`): `block/dense`, generated from
  the registry with the spec's seed (so a new cell joins it without edits; the committed source
  must equal the generator's): every multi-input cell of ours at least 100 times (one-input
  cells 50), a multiplier-like carry-save array (xor2 partial products, a row of ha_1 and rows
  of fa_1 whose sums and carries feed the neighbouring columns) and a mesh between 236 flops
  with fanout 1-4, at CORE_UTILIZATION 60 and PLACE_DENSITY 0.70. Its kit twin (each cell of
  ours replaced by its kit cell, the same config) routes to 0 violations after 4 iterations;
  both run with detailed routing capped at 4 + a margin of 4 = 8 iterations
  (`block.DESIGN_ROUTE_ITERATIONS`, never "until it converges"; the twin's test fails when it
  needs another count), each on one core whatever the host (the router's result depends on its
  thread count; their flow fixtures took 257 s (twin) and 352 s (ours) in the clean-clone run of
  tree 49fc009 under `taskset -c 0,1`; the twin is now the committed fixture
  `tests/fixtures/block_kit/dense.json`, above). The gate (`routability.route_problems`,
  `routability.signoff_problems`): 0 violations within the cap (a later routing pass, after an
  antenna repair, ending clean too), Magic and KLayout DRC 0, LVS match with each of our cells
  compared device by device, every instance kept; the twin must pass it. These are gates as hard
  as the demonstration block's: a violation left at the cap, a DRC error or an LVS problem fails
  make test (`tests/test_dense.py`), so a cell the router shorts into cannot land, and is never a
  row of `UNMET.md` (`tests/unmet.py` refuses an id that names DRC or LVS). The DRC and LVS are
  those of make test's own flow run; the cases that must fail are edits of copies of it: its
  merged GDS with one met1 sliver 0.135 um wide (Magic's met1.1 and KLayout's m1.1, the gate
  naming both decks) and its reference netlist with two nets swapped (two of our instances' first
  inputs traded: no match, the gate naming LVS). They add 24 to 29 s to the dense group (the two
  decks on the sliver copy 23.5 and 28.3 s, netgen 0.8 and 0.9 s: two runs of `taskset -c 0
  pytest tests/test_dense.py` on tree d4176da with this change, 422 and 504 s in all with the
  flow, the other core busy). Reported beside the gate: ours against
  the twin after the twin's iterations plus 1 (5), not at 0 a row of `UNMET.md`
  (`dense/route_at_twin_plus_1`), not a failure. Violations 565, 332, 247, 27, 3, 3, 0
  (7 iterations), the twin 384, 130, 101, 0; wirelength 32397 um against 32166, vias 6844 against
  6115, detailed routing (the flow's 5_2_route step) 174 s and 1077 MB at its peak against 134 s
  and 613 MB (`reports/routability.md`, `make routability` on tree 86b8aee, each flow on 1 core, 2
  at once under `taskset -c 0,1`; before fa_1's redraw ours needed all 8 iterations, 856, 657,
  744, 70, 2, 1, 1, 0, the same command on tree d4176da; before issue 15's changes to ha_1, maj3_1
  and xor2_1 ours stopped at 17: the same page on tree 4a5445b). The array multiplier `block/amul8x16` (`viafinger/signoff/amul.py`,
  `tests/test_amul.py`), in `make routability` beside the dense block: an unsigned 8 x 16
  carry-save (Braun) array between two flop stages, its 128 partial products kit and2_1 (the
  library has no AND), a row of 15 ha_1, six rows of 15 fa_1 and a ripple-carry merging row (an
  ha_1 and 14 fa_1), written by a generator from the registry's full and half adders (by
  footprint; the committed source must equal the generator's), its twin the same text in the
  kit's fa_1 and ha_1. Yosys proves it equal to a*b (`amul.prove`): the cells' functions from the
  tt Liberty, the flops turned into ports (`expose -evert-dff`) on the block and on a behavioural
  reference with the same registers (`p <= a_r * b_r`), the two in a miter proved by SAT once per
  value of a_r (256 proofs, 193 s on one core; a whole 8 x 16 SAT proof ran over 10 min in
  Yosys and 5 min in ABC's cec); the twin equal to it net by net (`equiv_make`, `equiv_simple`).
  It runs at the dense block's CORE_UTILIZATION 60 and PLACE_DENSITY 0.70 (a test compares
  them), its IO pins on the top and bottom edges (at 84 um square the platform's last met4 stripe
  lies on the core's right edge, and its met3 via pads within spacing of IO pins there: the
  twin's first run left 6 violations no router fixes), within the flow's limit of 21 iterations,
  each flow on one core. The same gates apply (`make routability` exits 1 on a violation left, a
  DRC error, an LVS problem or a failed proof). The twin routes clean after 2 iterations (28, 0), ours after 4
  (51, 7, 13, 0; 13 after the twin's 2 plus 1); wirelength 7548 um against 7076, vias 2412 against
  2352, detailed routing 28 s and 601 MB against 34 s and 600 MB, the whole flow 108 s against
  115 s (same run; before fa_1's redraw ours took 12 iterations, its whole flow 692 s, tree
  d4176da). Its timing is not
  judged: the array's path (a half adder, six full adders down and fifteen along the merging
  row) is far longer than the spec's 5 ns clock at ss (worst setup slack -15.5 ns ours, -17.5 ns
  the twin's, same run). Not in make test:
  its flow with our cells alone is 108 s on one core and the 8 x 16 proof 178 s; make test proves the generator at small
  sizes against a*b (2 x 2 to 5 x 8, every value of a_r), the twin against ours (3 x 5, 4 x 4),
  the committed twin equal to the committed source in kit cells, and the cases (the reference one
  minterm off at either end, one adder's carry from the wrong column as the deliberate test bug
  `tests/cases/routability/amul_carry_from_the_wrong_column.patch`, the twin with one net moved,
  garbled sources): 10 s under `taskset -c 0,1`. Per cell beside its kit cell, from the LEFs,
  counted alike (`pinaccess.met1_taken`): met1 OBS area, the router's horizontal met1 tracks
  OBS blocks over more than half the cell's width and those OBS and the signal pins' met1 take
  so (no more than the kit cell's: its fa_1 takes 3, its A and B pins and one OBS strap), and
  the most tracks one met1 shape off the rails crosses (at most one); per pin, OpenROAD's `pin_access` at R0 and MY and every site offset
  against the tracks (an FS row's MX and R180 meet the same tracks mirrored; those two
  orientations are not run), the access points the router keeps (read back from odb)
  and those usable when every pin is connected (some choice of one access via per pin with
  no two closer than met1.space, or mcon.space between cuts), each the least over the
  placements; a pin with fewer usable than the kit cell's worst pin is short. Each cell's counts
  are recorded per placement and pin with the key of what they depend on (`pinaccess.key_parts`,
  each part's digest recorded): its LEF (our cell's LEF file, a kit cell's MACRO in the kit LEF),
  the platform (the tech LEF, the kit LEF's header, `make_tracks.tcl`), OpenROAD's version line,
  the script (`pinaccess.tcl`, `place_cells.tcl`, the functions of `pinaccess.py` and `block.py`
  a count goes through) and its parameters (the placements, the access via, the site width and
  row height, met1.space and mcon.space). The kit cells' counts are the committed fixture
  `tests/fixtures/pinaccess_kit.json` (`make kit-fixtures`), ours the committed record
  `tests/fixtures/pinaccess_ours.json` (`make lib`, after the LEFs); each writer simulates only
  the cells whose key changed (`FULL=1`: all) and records the run (command, tree, OpenROAD, cores,
  the host's cores). In make test a kit cell whose key is not today's is an error naming the
  cell, the parts that changed and `make kit-fixtures`; a cell of ours whose key is not today's
  (its LEF changed) is simulated there and then from its LEF at every placement, so the gate
  always judges today's LEF, and `test_ours_record_current` fails naming it, what changed and
  `make lib` (the Liberty's pattern: computed, and the stale record a failure). The canary, our
  inv_1 and the kit's inv_1, is simulated at all 34 placements on every run and must equal both
  records at every placement and pin: a broken or changed OpenROAD fails CI instead of passing on
  records (its binary beyond the version line, "26Q2", is not keyed). At the fixed sample
  `KIT_SAMPLE` (R0 offset 0, MY offset 8) every cell of ours runs beside every kit cell again:
  the kit cells must equal the fixture and ours their recorded counts (pin access is per
  instance). Cases: one kit cell's key stale while the others are current, the kit fa_1's LEF
  one RECT 0.005 um up (stale, its LEF named, the others current), another OpenROAD version
  (every kit cell stale, both versions named), one change in each part of the key changing that
  part alone, a record garbled (parts, a run, a pin at one placement gone, usable over access
  points, ...), a placement missing, a count not a whole number; a sampled count doubled, one
  more, one less, a pin gone; inv_1's LEF changed against its record (simulated from that LEF);
  the canary's counts one more or one less at one placement, a placement not run, an OpenROAD
  of the same version that loses the kit inv_1's Y access points, no OpenROAD on PATH. The
  pin-access tests alone (`taskset -c 6,7 .venv/bin/python -m pytest -q -p no:randomly
  tests/test_pinaccess.py --durations=0`, 8-core host with other jobs) took 255 s on tree 54fde31
  (every cell of ours simulated at 34 placements: that setup 208 s) and 92 s after (the working
  tree on d4176da with these changes: the canary, the sample and the record, setup 41 s); a second
  pair back to back, the host busier, 350 s on tree d4176da and 131 s after (setup 272 and 53 s).
  Writing the records with every key stale took 246 s for the five kit cells and 168 s for ours
  (34 placements each, cores 6 and 7). What is left of the group is mostly the three cases that
  simulate a changed LEF of ours at 34 placements (the two ha_1 cases and inv_1's narrowed A,
  44 to 70 s of it). Every figure not
  met is a row of UNMET.md with its value. Cases: ha_1's LEF as it stood in the picorv32 run
  (`tests/cases/pinaccess/`) is short on A and B, and so is ha_1 rebuilt in a copy of today's
  source with the deliberate test bug `tests/cases/pinaccess/ha_1_nine_sites.patch` (9 sites, the
  break not widened: GDS and LEF made in the copy); inv_1's A narrowed to one li1 square is
  short; vias 0.2 um apart clash, a landing plus met1.space apart do not; OBS over exactly
  half the width blocks no track, 0.005 more blocks it; met1 area or tracks equal to the kit
  cell's pass, 0.001 um2 or one track more fail, each term alone; a pin at the kit cell's
  worst pin passes, one under fails alone, whichever order the kit's pins come in; the least
  over two unequal placements kept in both orders; the route log read per iteration, 0
  violations at the cap passes and one iteration later does not, a garbled log is an error.
- **Spec** (`tests/test_spec.py`): the library's own values (`viafinger/library.yaml`: template,
  corners, Liberty indices and limits, the comparison point, the block's values), the block's SDC,
  derates, limits, corner-RC pairs, the Liberty headers and the template against
  `../shared/spec.yaml`, read in place. It is the one reader of that file: `make lib` builds from
  the repository alone, on a clone with no `../shared` beside it.
- **Datasheet** (`tests/test_datasheet.py`): each cell's page built into a run folder, read back
  by poppler-utils: exactly one page (`pdfinfo`), A4 or Letter portrait, no dates, the same
  bytes twice; `pdftoppm` renders it and the layout picture carries ink; `pdftotext -bbox` gives
  every word and where it sits: each inside one of the page's regions (nothing overlaps), and
  every figure equal to its source to the printed digits, derived by the test itself (functions
  by truth table, leakage per state, pin capacitance and max_capacitance, area, the worst arc
  per corner by its own ranking with that arc's Liberty rows, the report's sites and kit figures
  string for string). Cases (`tests/cases/datasheet/`): one figure one unit of its last digit
  off (pin C, max C, leakage, delay, transition, energy, load, area, width, a kit figure and
  ratio), ours and kit traded, the best arc for the worst, corners traded, a row dropped, two
  pages, a line past the margin, a blank picture; the page as drawn passes.
- **nokit / bad input** (`tests/test_nokit.py`, `tests/test_badinput.py`): a clear error naming the
  path or the value, exit 2, nothing written.
- **Damage** (`make damage`, `signoff/damage.py`, `tests/test_damage.py`): the gates above must
  catch a damaged copy of every registered cell (copies under `build/damage/`; `build/gds` and
  the committed views are only read), found from the registry, so a new cell is damaged without
  new code. *spacing*: the nearest two facing shapes of one wiring layer (li1, then met1, met2)
  whose growth stays clear of the cell edge and of third shapes are brought to the layer's
  spacing from `tech.rules()` minus 0.005 um; every cell's copy goes into one GDS in the DRC
  gate's two-row context, beside a copy at exactly the rule, and both decks run once over it:
  Magic and KLayout must flag each copy under the rule and nothing else. *contact*: an internal
  net's only cut between two of its shapes (via, then mcon, then licon), found with
  klayout.db's connectivity, whose loss splits the net into two pieces both on a device,
  removed: LVS must fail. *swap*: the first input pair the topology is not symmetric in (netgen
  matches the CDL against itself with the two names traded when it is, and such a pair is
  refused) trades pin labels: LVS must fail. *cut*: a wire of an internal net slotted across (a
  spacing rule long, clear of every cut) so the net splits: LVS must fail. *lef_pin*: in a
  copy of the committed LEF the first signal pin's first RECT moves one grid step partly off its
  drawn li1 shape: `lef.check_against_gds` (the LEF gate's own comparison) must fail.
  *liberty_delay*: in a copy of the tt Liberty the cell_rise or cell_fall table holding the
  cell's largest delay is halved; the bench (`tests/bench`, its named-arc mode: only those
  groups at that table point, every cell in one circuit and one ngspice session) must reject
  it. Each damage is read back before its catching counts (the gap measured at rule - 0.005
  and the copy beside it at the rule, the cut gone and the net split, the labels traded, the
  RECT off the shape, exactly that table halved), else it is "not applied"; each gate also
  accepts the undamaged copy (LVS match, the committed LEF and Liberty), else "control
  failed". inv_1 has one input and no internal net: its contact, swap and cut are n/a. The
  step runs the ngspice session beside the layout damages (two workers): on this shared host
  55 s of CPU and 31 s wall (63 s wall under `taskset -c 0,1` with other jobs on those cores),
  31 s of the CPU the bench's one load of the kit's model library; `make damage` with its
  `gds` and `extract` 69 s of CPU, 45 s wall. Cases: a gap exactly at li.space / met1.space is clean in both decks,
  0.005 under is flagged; a gap left as drawn, one of two parallel cuts removed, a slot not
  cut, labels traded twice, a RECT moved by 0 and a table times 1 are "not applied"; a
  symmetric NOR2 pair and a pin with itself are refused; a RECT 0.005 off and a table times
  0.97 are caught, times 0.99 (inside the bench's 2 %) is not.

Every gate has cases just past its limit in `tests/cases/<gate>/`, each asserted to fail (and,
where it makes sense, the same at the exact limit asserted to pass). A figure not yet met is a
row of `UNMET.md`; the tests require the row while the figure is unmet (with the measured value)
and its removal once it is met.

## The stick-level generator

A cell is declared by its hand CDL (the devices) and a column order for the shared n and p rows,
given by hand or found by `generator.euler_order` (a count-limited search). `generator.place`
checks that every CDL device is placed exactly once and that each column's n and p devices share
their gate net (else a clear error naming the device or net, nothing written), then decides by one
policy, for every cell and nowhere else:

- (a) folding: a device wider than its row's window (n 0.65, p 1.00 um) is split into
  ceil(W / max) fingers;
- (b) shared diffusion: each finger's orientation is chosen so neighbours share a source/drain;
  a break (0.94 um gate pitch) only where no orientation can share;
- (c) contacting: a node joining exactly two series devices and nothing else is left uncontacted
  (gate pitch 0.36 um); every other node gets as many licons as its W allows (0.42 um pitch);
  supply nodes are strapped to their rail in li1;
- (d) gate contacts: one poly contact with npc per gate in the band between the rows, adjacent
  gates of one net bridged in poly, contacts alternating between two levels where their pads
  would collide.

`generator.draw` draws the placement from the primitives (`fet`, `poly_contact`, `stack`, `Pen`);
the cell module then routes by track, li1 first and met1 where li1 cannot close, by rules that
every later cell follows too:

- (e) row stubs: two contacted nodes of one net in one row with a supply node between them are
  joined in li1 along the row's stub track, li.space past the supply contact's li1
  (`generator.row_stub`, `stub_y`), not in met1;
- (f) pins on met1: an input whose contacts cannot join in li1 is carried on a met1 bus along
  one of the router's horizontal tracks (`generator.met1_bus`, `track_y`); the bus is the pin's
  (the LEF writer takes every li1 and met1 shape of a pin's net); other met1 of a cell is OBS,
  runs along one track and crosses no other;
- (g) series order: the order of a series stack's devices (the CDL lists it as laid out) is the
  cell's to choose for the access of its gates.

Every met1 use is listed with its reason in the cell's report.

## The full adder against kit fa_1

`viafinger_hd__fa_1`: the 28-transistor mirror adder (carry stage giving cobar, sum stage using
cobar, two output inverters), 14 gate columns in one placement with one diffusion break (the two
A gates either side share a poly bridge), 16 sites = 7.36 um, the kit fa_1's width (UNMET: the
library's aim is 15 sites, `viafinger/library.yaml` `aims.width_sites`). Redrawn in issue 24 to the
kit's met1 budget (`viafinger/cells/fa.py`, its docstring the stick diagram and track plan): A and
B are met1 buses along router tracks 3 and 4, their pins (rule (f)); cobar is the one met1 OBS,
on track 5; the x2 and y1 stubs, cobar's and sumbar's runs and both n-p joins at the cell's ends
are li1 (rule (e)); CIN is li1 with an access block on track 2. Counted as the kit's cell is
(`pinaccess.met1_taken`): 3 tracks taken, 1 of them by OBS, no met1 crossing a track it does not
run along, 0.66 um2 of OBS (kit fa_1: 3, 1, 0.61 um2; before: 4.58 um2 of OBS over 5 tracks).
The carry stage's parallel pair runs B|A from x2 and the sum stage's 3-stack CIN-B-A from sumbar
(rule (g); the CDL follows, same devices and W) so that the contacts alternate between the two
levels the band holds. The strip at the least pitches places in 15 sites (6.74 um); its contacts
need 0.50 um more (the report: the inverters' contacts and their neighbours' share one height
between the inverters' wide diffusions; fifteen sites would need gates jogging in poly). Sizes
from the sweep (`reports/data/viafinger_hd__fa_1_sweep.md`, `python -m viafinger.char.sweep`
on this drawing; every aim of the report as a constraint; 3 of 16 variants meet all, the rule
takes the one with the smallest worst delay at ss): carry-stage nfets 0.42, sum-stage nfets 0.36
(special_nfet_01v8), carry-stage pfets 0.55, sum-stage pfets 0.42, inverters 0.65 / 1.00 (the
same sweep on the drawing before issue 24 took carry-stage nfets 0.36, none of its variants
meeting every aim; on this drawing that sizing misses the worst leakage at ss alone).

Beside kit fa_1, both Magic-extracted the same way, one bench (0.1 ns inputs; every arc and
sensitizing side input, both edges; `python -m viafinger report --cell viafinger_hd__fa_1` on
tree d31eaee, 1 core of an 8-core host; before the redraw: the page on tree
aa1bb70); every aim of the report is met:

| figure | tt ours / kit | ss ours / kit | before the redraw, tt / ss |
|---|---|---|---|
| worst delay @ 5 fF / 20 fF (ps) | 477 / 580 vs 582 / 685 | 1073 / 1250 vs 1325 / 1503 | 479 / 581, 1102 / 1277 |
| mean delay @ 5 fF / 20 fF (ps) | 317 / 406 vs 348 / 440 | 701 / 867 vs 783 / 953 | 320 / 411, 720 / 886 |
| mean energy per transition @ 5 fF (fJ) | 22.48 vs 23.15 | 18.97 vs 19.62 | 22.78, 19.30 |
| worst energy per transition @ 5 fF (fJ) | 27.71 vs 28.41 | 23.60 vs 24.14 | 29.19, 24.56 |
| leakage mean / worst (pW) | 34.5 / 37.8 vs 36.6 / 43.3 | 34.9 / 36.6 vs 35.1 / 36.6 | 34.5 / 40.3, 35.0 / 39.7 |
| max_capacitance COUT / SUM (pF) | 0.1600 / 0.1599 vs 0.1600 / 0.1598 | | 0.1600 / 0.1599 |

Input capacitance: A 0.93x, B 1.10x (1.0956), CIN 1.00x the kit's (limit 1.1x). Details and the
independent re-measurement: `reports/viafinger_hd__fa_1.md`.

## The majority cell against kit maj3_1

`viafinger_hd__maj3_1`: X = maj(A,B,C), fa_1's carry stage (A-B series from xbar, C from xbar to
x2, A|B from x2) and an output inverter: 12 FETs, 6 gate columns in one unbroken strip that places
in 7 sites; the cell is 8 = 3.68 um (kit maj3_1, 14 FETs: 8 sites; UNMET: the aim is narrower).
The eighth site widens x2's n node, which moves the Rn stub's left end clear of C's access vias on
router track 2: in 7 sites OpenROAD's pin access kept 2 usable access points on C (the kit's worst
pin 4), in 8 it keeps 10 (`python -m viafinger.signoff.routability --reuse`, tree 1ec3395, flows on 1 core each, 8-core host; the smaller counts from the same page on tree 4a5445b). Routed by track (`viafinger/cells/maj3.py`): li1 for
everything but x2's two stubs, which are met1 on the router's tracks 1 and 6 (an li1 track over
the supply contact between x2's nodes would leave the band at C's column two li1 levels where three
are needed); xbar's n and p contacts reach the inverter's gate contact by a ring N-R-P open at
xbar's node, where the A and B tracks leave it; B's li1 track on router track 5. Six sites cannot
hold the strip (2.98 um at the least). Sizes from the sweep
(`reports/data/viafinger_hd__maj3_1_sweep.md`): stage nfets 0.36 (special_nfet_01v8), stage pfets
0.42, inverter 0.65 / 1.00; every aim is met:

| figure | tt ours / kit | ss ours / kit |
|---|---|---|
| worst delay @ 5 fF / 20 fF (ps) | 320 / 389 vs 371 / 446 | 706 / 841 vs 845 / 994 |
| mean delay @ 5 fF / 20 fF (ps) | 221 / 307 vs 254 / 346 | 471 / 628 vs 554 / 723 |
| mean / worst energy per transition @ 5 fF (fJ) | 11.53 / 12.33 vs 13.78 / 14.28 | 9.75 / 10.34 vs 11.79 / 12.07 |
| leakage mean / worst (pW) | 17.2 / 21.8 vs 22.7 / 27.5 | 16.7 / 23.5 vs 21.3 / 27.3 |
| max_capacitance X (pF) | 0.1601 vs 0.1598 | |

Input capacitance: A 1.06x, B 1.07x, C 0.42x the kit's (C drives one n and one p gate; tt). Details:
`reports/viafinger_hd__maj3_1.md`.

## The half adder against kit ha_1

`viafinger_hd__ha_1`: the kit's gates (NAND2 majb, OAI21 sumb = XNOR, two output inverters; 14
FETs) with the OAI21's A|B pair at sumb and majb's nfet at VGND, so the n row needs one break:
7 gate columns; the strip places in 9 sites, the cell is 10 = 4.60 um (kit ha_1: 10; UNMET: the aim
is narrower). The tenth site widens the break: A's and B's pins lie on neighbouring router tracks
(y 1.19 and 1.53), so their access vias must sit apart in x between the met1 risers SN and MV;
in 9 sites OpenROAD's pin access kept 1 usable access point on A and 2 on B (the kit's worst pin
3), the picorv32 run of issue 15 stopped with met1 spacing violations there, and with the break
0.46 um wider A and B have 3 each (`python -m viafinger.signoff.routability --reuse`, tree 1ec3395, flows on 1 core each, 8-core host; the smaller counts from the same page on tree 4a5445b). Routed by track (`viafinger/cells/ha.py`): t, A and B in li1,
met1 for sumb's n-node riser and majb (n node, contact and p node over the p row: one router
track blocked, UNMET). The NOR2 + AOI21 + NOR2 alternative drives both outputs through two series
pfets (half the inverter's pull-up at 1.00 um) and was not taken. Sizes from the sweep (`reports/data/viafinger_hd__ha_1_sweep.md`): stage pfets
0.55, NAND2 nfets 0.36, OAI21 nfets 0.42, inverters 0.65 / 1.00. On the same bench as kit ha_1:

| figure | tt ours / kit | ss ours / kit |
|---|---|---|
| worst delay @ 5 fF / 20 fF (ps) | 300 / 402 vs 310 / 411 | 592 / 766 vs 651 / 802 |
| mean delay @ 5 fF / 20 fF (ps) | 215 / 295 vs 225 / 305 | 445 / 589 vs 463 / 607 |
| mean / worst energy per transition @ 5 fF (fJ) | 21.38 / 27.29 vs 18.66 / 22.42 (UNMET) | 18.49 / 23.41 vs 15.92 / 19.17 (UNMET) |
| leakage mean / worst (pW) | 25.5 / 31.9 vs 27.5 / 32.1 | 27.9 / 33.5 vs 27.2 / 29.5 (UNMET) |
| max_capacitance COUT / SUM (pF) | 0.1603 / 0.1602 vs 0.1602 / 0.1603 | |

Input capacitance: A 0.91x, B 0.97x the kit's (tt). The energy and ss leakage rows follow from the
one-break order (t hangs on sumb); details: `reports/viafinger_hd__ha_1.md`.

## The XOR2 against kit xor2_1

`viafinger_hd__xor2_1`: X = A^B as a NOR2 and an AOI21 (nor = !(A|B), X = !(A&B | nor)), the kit
xor2_1's 10 devices, 7 sites (kit: 7). Columns B A A B nor, the p row broken once (its four odd
diffusion nodes), the n series node under the break, A's two gates on one bridged contact; li1
tracks above the n contacts and under the p contacts, one contact level; met1 only for nor (its
p node over B's contact to its gate contact, which X closes in), its riser down B's first gate,
0.2 um further from the cell edge than before issue 15 (there it kept a left neighbour's pin at
the edge from leaving on met1; the dense block's last violations sat at fa_1's SUM beside it),
and off A's gate;
y1p's two p nodes join in li1 under the supply contact at the break's end (the generator contacts
a supply at a break's end against its rail, as elsewhere; before, that contact's li1 ran down the
whole node and y1p took a met1 wire along the rail); X rises between B's and nor's contacts,
placed at the ends of their windows
(`pad_side`). Sizes from the sweep (`reports/data/viafinger_hd__xor2_1_sweep.md`): the kit's
n 0.65 / p 1.00 except the NOR pfets, 0.98 (the pfet model's 0.94-1.00 um bin: nearly the drive,
less leakage); the only one of 14 fitting variants meeting every constraint. Beside kit xor2_1 on
one bench every aim is met: the figures (worst and mean delay, energy per transition, leakage,
input capacitance, max_capacitance, ours / kit / ratio at tt and ss) are the aims table of
`reports/viafinger_hd__xor2_1.md`, written by `make lib` and re-measured by
`tests/test_report.py`; they are not copied here.

Details, the independent re-measurement and why 6
sites do not fit: `reports/viafinger_hd__xor2_1.md`.

## The inverter against kit inv_1

`viafinger_hd__inv_1`: 3 sites (kit inv_1: 3), nfet 0.65 / pfet 1.00 um, the kit's sizing. At tt,
input transition 0.1 ns, both cells Magic-extracted the same way on one bench: cell_rise 95.0 ps
(kit 95.5) and cell_fall 53.4 ps (kit 53.8) at 0.005 pF; internal energy per cycle (rise_power + fall_power) 5.59 fJ (kit 5.79).
Rebuilt on the generator (one contacted finger each, gate contact by rule (d), no met1).
Details: `reports/viafinger_hd__inv_1.md`. One cell cannot fit 2 sites: a contacted single
finger needs 0.67 um of diffusion plus 0.135 um to each edge.

## Folding and drain capacitance

`make folding` (`viafinger/char/folding.py`) draws nfet_01v8 and pfet_01v8_hvt of W = 3.0 um as
nf = 1..6 fingers with the FET PCell wired as one device (even columns S, odd D), extracts each
with Magic (tt `cell_rc` style) and measures the drain: AD / PD summed over every device terminal
on net D, Magic's C cards on D, and in ngspice (small tt model library, one session per kind and
method) C = Q / dV over a 0 -> 1.8 V drain step with G = S = B = 0 V (the pfet: G = S = B = 1.8 V,
D 1.8 -> 0 V, its off state). Two independent checks gate it (`tests/test_folding.py`): KLayout's
drain area and perimeter from the GDS by connectivity (diff minus poly, joined through
licon/li1/mcon/met1 to the label D) equal Magic's within 2 % (they agree exactly), and a second
ngspice method (`.ac` small-signal C at 19 drain biases 0..1.8 V, trapezoid mean) equals the step
within 5 % (worst 0.08 %); the committed page and plot equal a fresh run byte for byte; cases in
`tests/cases/folding/` sit just past each limit. Drain C (fF, step) and C / C(nf=1):

| nf | 1 | 2 | 3 | 4 | 5 | 6 |
|---|---|---|---|---|---|---|
| drain columns | 1 end | 1 inner | 1 inner + 1 end | 2 inner | 2 inner + 1 end | 3 inner |
| nfet | 2.607 | 2.068 (0.793) | 2.396 (0.919) | 2.226 (0.854) | 2.386 (0.915) | 2.344 (0.899) |
| pfet | 2.035 | 1.524 (0.749) | 1.865 (0.917) | 1.704 (0.838) | 1.878 (0.923) | 1.843 (0.906) |

The lecture's "half the drain capacitance" holds for the drain area (AD(2)/AD(1) = 0.519), not for
the capacitance: the gate-edge side wall, the gate overlap and the wiring stay; every even nf is
below both odd neighbours. Details: `reports/folding.md`.

## Rule values and overrides

`viafinger/tech.py` reads every rule value from `c4m.pdk.sky130.tech`. Where the kit's cells and
Magic's deck accept a tighter value, or PDKMaster has no rule, `OVERRIDES` holds the value, the
Magic rule and the reason; `tests/cases/rules/` proves each: Magic accepts the value and rejects it
0.005 um tighter. npc, which Magic does not read: its spacing and its distance to diffusion
contacts are proven the same way by the kit's KLayout deck (npc.2, licon.4); the npc enclosure of
a poly contact, which that deck checks only inside areaid.ce, by the layer check.

| rule | PDKMaster | used | Magic / kit rule |
|---|---|---|---|
| diffusion contact to gate | 0.055 | 0.050 | licon.11 (standard-cell gate, inside areaid.sc) |
| diff enclosure of licon, one direction | 0.12 (tap value) | 0.060 | licon.5c |
| li1 minimum area | none | 0.0561 um2 | li.6 |
| npc around a poly contact | none (no npc layer) | 0.10 | kit cells; checked by `signoff/layers.py` |
| npc spacing | none (no npc layer) | 0.27 | npc.2 (KLayout deck); closer npc is merged by the generator |
| npc to a diffusion licon | none (no npc layer) | 0.09 | licon.4 (KLayout deck); npc is clipped by the generator |
| poly contact to P-diffusion | 0.19 (licon-difftap) | 0.235 | licon.9 + psdm.5a |
| p tap to nwell | 0.13 | 0.135 | diff/tap.11 allows 0.13, but Magic's reading of an nwell band with p taps 0.13 away on both sides (abutted nested guard rings) reports diff/tap.10 |

## PDKMaster or fallback

The project stands on PDKMaster 0.12.1, c4m-pdk-sky130 0.2.7 and c4m-flexcell 0.4.7. Rule values
come from PDKMaster; drawing is done with **klayout.db** where PDKMaster fails to draw what an hd
cell needs. Each row was reproduced on this machine by `tools/pdkmaster_probe.py`
(its raw output: `docs/pdkmaster_probe.txt`; `--check` fails when a row stops reproducing).

<!-- pdkmaster-table:begin -->
| Feature | PDKMaster or fallback | Call | Observed (message / evidence) |
|---|---|---|---|
| Rule values (widths, spaces, enclosures, min W/L) | PDKMaster | `viafinger.tech.pdkmaster_rules() <- c4m.pdk.sky130.tech.primitives` | 50 values read (poly.width 0.15, nfet.min_w 0.36, pfet.min_w 0.42). Gaps overridden in viafinger/tech.py OVERRIDES: li.min_area = None, npc primitive = False, licon in diff (min,max) = 0.04, 0.12 (tap value), contact-gate 0.055. |
| Fingered nfet/pfet, shared diffusion (circuit layouter) | PDKMaster draws it | `layoutfab.new_circuitlayouter(...).transistors_layout(MOSFETInstSpec(contact_left=licon, contact_right=licon) x2), w=0.42 l=0.15; export2db(gds_layers=sky130.gds_layers)` | nfet: ok, 1 diffusion region, 2 gates, 3 licon; pfet_01v8_hvt: ok; Magic errors other than latch-up (nfet): 0; series stack: ok licon=2 diff_regions=1, 0 non-latch-up errors. Runtime deprecation warnings: 0 (deprecation is stated in the class docstrings only). |
| GDS export of the template layers | fallback (klayout.db) | `add_wire(licon on difftap+psdm) [tap]; add_wire(licon on poly); add_wire(li, pin=li.pin); export2db(textgds_layers={'li.pin': (67, 5)})` | tap written on 65/20 (65/44 written: False); npc 95/20 written over a poly contact: False; gds_layers has 64/16: False, 122/16: False, 64/5: False, 64/59: False; li pin 67/16: True, label 67/5 (via textgds_layers): True. Magic does not see npc and reads a 65/20 tap as diffusion, so these layers are drawn by klayout.db. |
| Automatic layout of a contacted W=0.36 sc nfet | fallback (hand-placed contacts) | `transistors_layout(MOSFETInstSpec(inst=nfet_01v8_sc w=0.36 l=0.15, contact_left=licon, contact_right=licon))` | W=0.36: AssertionError @ pdkmaster/technology/geometry.py:890 `assert (left < right) and (bottom < top)` (from pdkmaster/design/layout/_primitivelayouter.py:983 in Via); W=0.42: ok. Cause: licon-in-difftap enclosure (0.04, 0.12) gives 0 contact rows at W=0.36. |
| Automatic mcon/li (li.6 minimum area 0.0561 um^2) | fallback (li grown to li.6) | `circuitlayouter.add_wire(net, wire=mcon) (automatic li/met1 around one mcon); add_wire(wire=licon, bottom=poly)` | li drawn under one mcon: 0.0289 um^2 (below li.6: True); li areas drawn: 0.0289 0.0561; met1 around the mcon 0.0667 um^2 (below met1.6 0.083: True, although the tech states m1 min_area). |
| c4m-flexcell StdCellCanvas 2.72 / 0.46 / rail 0.48 | fallback (viafinger/template.py) | `c4m.flexcell.factory.StdCellCanvas(nmos=nfet_01v8_sc, nmos_min_w=0.36, pmos=pfet_01v8_hvt, pmos_min_w=0.42, cell_height=2.72, cell_horplacement_grid=0.46, m1_vssrail_width=0.48, m1_vddrail_width=0.48, well_edge_height=1.305, inside=areaid_sc); StdCellFactory(canvas=...)` | canvas accepted; rails on li inside the cell (0,0;1.38,0.48) (0,2.24;1.38,2.72), met1 shapes 0; taps in the cell: ntap (0.135,2.21;1.245,2.585), ptap (0.135,0.135;1.245,0.51); w_size='0.50': ValueError: w has to be one of ('max', 'min') @ c4m/flexcell/activecolumnscell.py:670 `raise ValueError(f"w has to be one of {w_s}")`; inv(drive=0): ValueError: Not enough height for fitting one row @ pdkmaster/design/layout/_circuitlayouter.py:666 `raise ValueError("Not enough height for fitting one row")`; nand(drive=0): ValueError: Not enough height for fitting one row @ pdkmaster/design/layout/_circuitlayouter.py:666 `raise ValueError("Not enough height for fitting one row")`; xor(drive=0): ValueError: Not enough height for fitting one row @ pdkmaster/design/layout/_circuitlayouter.py:666 `raise ValueError("Not enough height for fitting one row")`; xor(drive=1): ValueError: Not enough height for fitting one row @ pdkmaster/design/layout/_circuitlayouter.py:666 `raise ValueError("Not enough height for fitting one row")`; nand(drive=1): ok nand2_x1 width=1.84; inv(drive=1): ok inv_x1 width=1.38, lone-cell Magic errors 163 (155 without LU/nwell.4). |
| Guard-ring generator | fallback (klayout.db: `viafinger/taps.py` guard_ring(), tie(); licon/mcon placed on the ring) | `c4m.pdk.sky130.io.Sky130IOFactory(...).guardring(type_='p', width=3.0, height=2.72)` | PDKMaster LayoutFactory/CircuitLayouter ring methods: none/none; c4m-flexcell: none; c4m-flexio IOFactory has ['guardring']: ok GuardRing_P600W544HFF, fixed ring width 0.48, layers 65/20 66/44 67/20 94/20 (tap on 65/20, no mcon/met1). |
<!-- pdkmaster-table:end -->

Why the FET PCell is drawn with klayout.db although PDKMaster's circuit layouter draws fingered
FETs with shared diffusion Magic-clean at W >= 0.42: the library's cells need the contacted
W = 0.36 sc nfet (it crashes there), gate contacts with npc (it writes none), and one PCell that
covers every width; two drawing paths for one device would be two things to sign off.
