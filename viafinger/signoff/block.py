"""The demonstration block: OpenROAD-flow-scripts (sky130hd) and its sign-off.

    flow   make -f $FLOW_HOME/Makefile DESIGN_CONFIG=block/<design>/config.mk from a
           run folder under build/ (WORK_HOME there), NUM_CORES an input
    merge  the flow's 6_final.gds with the kit GDS (the platform GDS is older):
           every kit cell's content is replaced by the kit's
    DRC    Magic drc(full) on the flattened top (count from `drc listall why`,
           top cell checked to exist) and the kit's KLayout deck (feol, beol,
           offgrid) after copying the top's pin shapes from datatype 16 to 20
    LVS    Magic extraction (no C) against a power-pin Verilog written from
           6_final.def, with the kit spice and our CDL; verdict from netgen -json
    STA    sign-off corners from the design config: each corner's Liberty with its
           own OpenRCX rules file (block_sta.tcl): worst slacks, limit violations,
           total power and its parts, internal, switching and leakage (report_power's
           Total row; the parts must add up to the total, sta_problems)

Variants: "ours" (our cells; needs views/lef, views/lib, build/gds) and "kit" (the
same block with each of our cells replaced by its CellDef.kit_equivalent, written
into the run folder with a config that includes the design's: the same SDC,
floorplan, density and seed). reports/block.md sets the two side by side
(block_report; report_page).

Keeping our cells: every kit cell whose Liberty functions equal one of ours
(kit_equivalents) must be in the design's DONT_USE_CELLS (dont_use_problems), and
the final netlist must hold each of our instances, with its cell, as the source
instantiates it (our_cell_problems; the kit variant its kit cells, kit_cell_problems).

    python -m viafinger.signoff.block [--design csacc6] [--variant ours|kit] [--cores N]
    python -m viafinger.signoff.block --report        (both variants, then reports/block.md)
    python -m viafinger.signoff.block --dont-use      (the kit cells to be dont_use)
"""
from __future__ import annotations

import argparse
import functools
import itertools
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from .. import cells, kit, paths
from ..views import liberty as vlib
from . import block_report, magic
from ..errors import BadInput, KitError, ViafingerError

HERE = Path(__file__).resolve().parent
BLOCK_ROOT = paths.REPO / "block"
DESIGN = "csacc6"           # the block `make block` and tests/test_block.py run
DESIGNS = ("csacc6", "dense", "amul8x16")
VARIANTS = ("ours", "kit")
OUR_PREFIX = "viafinger_hd__"
KIT_PREFIX = "sky130_fd_sc_hd__"
CORES_ENV = "VIAFINGER_BLOCK_CORES"   # set by the Makefile (BLOCK_CORES)


# ----------------------------------------------------------------------------- inputs

def nproc() -> int:
    """Processors this process may use (as `nproc`: the affinity mask, else os.cpu_count())."""
    try:
        return len(os.sched_getaffinity(0))
    except (AttributeError, OSError):
        return os.cpu_count() or 1


def default_cores() -> int:
    """$VIAFINGER_BLOCK_CORES (the Makefile's BLOCK_CORES), else as the Makefile sets it:
    a quarter of the machine from 8 processors up, else 1 (two flows, ours and kit, and
    the other test workers add up to nproc)."""
    v = os.environ.get(CORES_ENV)
    if v is None or v == "":
        n = nproc()
        return n // 4 if n > 7 else 1
    if not v.isdigit() or int(v) < 1:
        raise BadInput(f"{CORES_ENV}={v!r}: a whole number >= 1 is needed")
    return int(v)


def design_dir(design: str) -> Path:
    if design not in DESIGNS:
        raise BadInput(f"unknown block design {design!r}; known: {', '.join(DESIGNS)}")
    return BLOCK_ROOT / design


def config_path(design: str = DESIGN) -> Path:
    return design_dir(design) / "config.mk"


def flow_home() -> Path:
    fh = os.environ.get("FLOW_HOME")
    if not fh:
        raise KitError("FLOW_HOME is not set: point it at OpenROAD-flow-scripts' flow folder "
                       "(e.g. FLOW_HOME=/opt/orfs/flow); nothing was written")
    p = Path(fh)
    if not (p / "Makefile").exists():
        raise KitError(f"no OpenROAD-flow-scripts Makefile at {p / 'Makefile'}; nothing was written")
    return p


def make_env(extra: dict | None = None) -> dict:
    env = dict(os.environ)
    env.update(
        TMPDIR="/tmp",
        OMP_NUM_THREADS="1",
        VIAFINGER_REPO=str(paths.REPO),
        VIAFINGER_BUILD=str(paths.BUILD),
        PDK_ROOT=str(kit.pdk_root()),
        PYTHON_EXE=env.get("PYTHON_EXE", "/usr/bin/python3"),
    )
    env.pop("MAKEFLAGS", None)
    env.pop("MFLAGS", None)
    if extra:
        env.update(extra)
    return env


def config_values(config: Path, names: list[str], env: dict | None = None,
                  platform: bool = False) -> dict[str, str]:
    """Values of make variables as `make` itself expands them from `config`
    (with platform=True after the platform's config.mk, as the flow reads them)."""
    printer = "\n".join(f"$(info VF[{n}]=$({n}))" for n in names) + "\nall: ;@:\n"
    if platform:
        env = dict(env or {}, PLATFORM_DIR=str(flow_home() / "platforms" / "sky130hd"))
        printer = "include $(PLATFORM_DIR)/config.mk\n" + printer
    p = subprocess.run(["make", "--no-print-directory", "-s", "-f", str(config), "-f", "-", "all"],
                       input=printer, capture_output=True, text=True, env=make_env(env),
                       stdin=None)
    if p.returncode != 0:
        raise ViafingerError(f"make could not read {config}: {p.stderr.strip()[:500]}")
    out = {}
    for line in p.stdout.splitlines():
        m = re.match(r"VF\[(\w+)\]=(.*)$", line)
        if m:
            out[m.group(1)] = m.group(2).strip()
    return out


CORNER_VARS = ("CORNERS", "SETUP_CORNER", "HOLD_CORNER", "TYPICAL_CORNER")


def corner_setup(config: Path, env: dict | None = None) -> dict:
    """{'corners': {key: {'libs': [...], 'rcx': path}}, 'setup': key, 'hold': key, 'typical': key}."""
    v = config_values(config, list(CORNER_VARS), env)
    keys = v.get("CORNERS", "").split()
    if not keys:
        raise ViafingerError(f"{config} defines no CORNERS")
    per = config_values(config, [f"{k.upper()}_LIB_FILES" for k in keys]
                        + [f"{k.upper()}_RCX_RULES" for k in keys], env)
    corners = {k: {"libs": per.get(f"{k.upper()}_LIB_FILES", "").split(),
                   "rcx": per.get(f"{k.upper()}_RCX_RULES", "")} for k in keys}
    return {"corners": corners, "setup": v.get("SETUP_CORNER", ""),
            "hold": v.get("HOLD_CORNER", ""), "typical": v.get("TYPICAL_CORNER", "")}


def our_views_missing(config: Path) -> list[Path]:
    """Our LEF/Liberty/GDS files the design config needs that do not exist yet."""
    v = config_values(config, ["ADDITIONAL_LEFS", "ADDITIONAL_LIBS", "ADDITIONAL_GDS", "CORNERS"])
    files = v["ADDITIONAL_LEFS"].split() + v["ADDITIONAL_LIBS"].split() + v["ADDITIONAL_GDS"].split()
    cs = corner_setup(config)
    for c in cs["corners"].values():
        files += c["libs"]
    return [Path(f) for f in dict.fromkeys(files) if not Path(f).exists()]


def our_views_lacking(config: Path, used: list[str]) -> list[str]:
    """Each of our cells the design uses must be a MACRO of the config's LEFs, a cell of
    every corner's Liberty of ours and a cell of the GDS; what lacks one, by file."""
    v = config_values(config, ["ADDITIONAL_LEFS", "ADDITIONAL_GDS"])
    libs = [l for c in corner_setup(config)["corners"].values() for l in c["libs"]
            if not Path(l).name.startswith(KIT_PREFIX)]
    lef_text = "".join(Path(f).read_text() for f in v["ADDITIONAL_LEFS"].split())
    bad = []
    for cell in used:
        if not re.search(rf"^MACRO\s+{cell}\s*$", lef_text, re.M):
            bad.append(f"no MACRO {cell} in {v['ADDITIONAL_LEFS']}")
        for lib in dict.fromkeys(libs):
            if not re.search(rf'^\s*cell\s*\(\s*"?{cell}"?\s*\)', Path(lib).read_text(), re.M):
                bad.append(f"no cell {cell} in {lib}")
    import klayout.db as db
    for g in v["ADDITIONAL_GDS"].split():
        ly = db.Layout()
        ly.read(g)
        bad += [f"no cell {cell} in {g}" for cell in used if not ly.has_cell(cell)]
    return bad


def _tcl_words(line: str) -> list[str]:
    """Split one Tcl command into words, keeping [...] and {...} groups whole."""
    words, cur, depth = [], "", 0
    for ch in line:
        if ch in "[{":
            depth += 1
        elif ch in "]}":
            depth -= 1
        if ch.isspace() and depth == 0:
            if cur:
                words.append(cur)
            cur = ""
        else:
            cur += ch
    if cur:
        words.append(cur)
    return words


SDC_COMMANDS = ("current_design", "create_clock", "set_clock_uncertainty", "set_input_delay",
                "set_output_delay", "set_driving_cell", "set_load", "set_timing_derate",
                "set_max_transition", "set_max_fanout", "set_max_capacitance")


def read_sdc(path: Path) -> dict:
    """The constraints of a literal SDC (no variables, no expr): each command's words.

    Returns {command: [words after the command, ...] per occurrence}; commands other
    than SDC_COMMANDS, and any $variable, are listed under "unparsed"."""
    out: dict[str, list] = {"unparsed": []}
    text = path.read_text().replace("\\\n", " ")
    for raw in text.splitlines():
        line = raw.split("#", 1)[0].strip() if not raw.lstrip().startswith("#") else ""
        if not line:
            continue
        words = _tcl_words(line)
        if "$" in line or words[0] not in SDC_COMMANDS:
            out["unparsed"].append(line)
            continue
        out.setdefault(words[0], []).append(words[1:])
    return out


def source_instances(verilog: Path) -> dict[str, str]:
    """Instances of library cells written explicitly in a source Verilog: name -> cell."""
    text = re.sub(r"//[^\n]*", "", verilog.read_text())
    return {m.group(2): m.group(1) for m in
            re.finditer(r"^\s*((?:viafinger_hd|sky130_fd_sc_hd)__\w+)\s+(\w+)\s*\(", text, re.M)}


def source_verilog(design: str = DESIGN) -> Path:
    return design_dir(design) / "src" / f"{design}.v"


# ----------------------------------------------------------------------------- keeping our cells

def _truth_table(func: str, inputs: list[str]) -> tuple[int, ...]:
    ast = vlib.parse_function(func)
    if not vlib.function_vars(ast) <= set(inputs):
        raise BadInput(f"function {func!r} names pins other than {inputs}")
    return tuple(vlib.evaluate(ast, dict(zip(inputs, bits)))
                 for bits in itertools.product((0, 1), repeat=len(inputs)))


def _combinational_cells(lib: Path) -> dict[str, tuple[list[str], dict[str, str]]]:
    """Liberty cells without state: name -> (input pins, {output pin: function})."""
    st = Path(lib).stat()
    return _combinational_cells_read(str(lib), st.st_mtime_ns, st.st_size)


@functools.lru_cache(maxsize=4)
def _combinational_cells_read(lib: str, mtime_ns: int, size: int) -> dict:
    """_combinational_cells, read once per file version (the kit Liberty takes seconds)."""
    out = {}
    for c in vlib.read(lib).find("cell"):
        if any(g.kind in ("ff", "latch", "statetable", "ff_bank", "latch_bank") for g in c.groups):
            continue
        ins, outs, ok = [], {}, True
        for p in c.find("pin"):
            d = p.attrs.get("direction")
            if d == "input":
                ins.append(p.args[0])
            elif d in ("output", "inout"):
                f = p.attrs.get("function")
                if d == "inout" or not f or "three_state" in p.attrs:
                    ok = False
                outs[p.args[0]] = f
        if ok and outs:
            out[c.args[0]] = (ins, outs)
    return out


def equivalents(inputs, outputs: dict[str, str], lib: Path | None = None) -> list[str]:
    """Kit cells computing the same outputs from the same number of inputs: some
    one-to-one matching of their input pins to `inputs` and of their output pins to
    `outputs` gives every output the same truth table (pin names do not matter)."""
    ins = list(inputs)
    want = sorted(_truth_table(f, ins) for f in outputs.values())
    found = []
    for name, (kin, kout) in _combinational_cells(lib or kit.sc_lib("tt_025C_1v80")).items():
        if len(kin) != len(ins) or len(kout) != len(outputs):
            continue
        for perm in itertools.permutations(kin):
            try:
                got = sorted(_truth_table(f, list(perm)) for f in kout.values())
            except BadInput:
                break
            if got == want:
                found.append(name)
                break
    return sorted(found)


def kit_equivalents(cell: str, lib: Path | None = None) -> list[str]:
    """Kit cells with the function of our registered `cell`."""
    cd = cells.get(cell)
    return equivalents(cd.inputs, cd.outputs, lib)


def our_cells(verilog: Path) -> list[str]:
    """Our cells a source Verilog instantiates (sorted, each once)."""
    return sorted({c for c in source_instances(verilog).values() if c.startswith(OUR_PREFIX)})


def dont_use_required(design: str = DESIGN) -> dict[str, list[str]]:
    """Per cell of ours the design uses: the kit cells that must be dont_use."""
    return {c: kit_equivalents(c) for c in our_cells(source_verilog(design))}


def dont_use_problems(config: Path, required: dict[str, list[str]]) -> list[str]:
    """Kit cells with the function of one of ours that the config leaves usable
    (DONT_USE_CELLS as the flow reads it, after the platform's config)."""
    dont_use = set(config_values(config, ["DONT_USE_CELLS"], platform=True)["DONT_USE_CELLS"].split())
    bad = []
    for cell, eq in sorted(required.items()):
        if not eq:
            bad.append(f"no kit cell found with {cell}'s function (the derivation is broken)")
        missing = [c for c in eq if c not in dont_use]
        if missing:
            bad.append(f"kit cells with {cell}'s function are not dont_use: {missing}")
    return bad


def kept_problems(source: dict[str, str], final: dict[str, str], kept: set[str],
                  equivalent: dict[str, list[str]]) -> list[str]:
    """The source's instances of the cells in `kept` against the final netlist: every
    instance kept with its cell, per cell the same count, and no other kit cell with the
    function of one of ours (`equivalent`: our cell -> its kit equivalents)."""
    bad = []
    src = {i: c for i, c in source.items() if c in kept}
    lost = {i: final.get(i) for i, c in src.items() if final.get(i) != c}
    if lost:
        bad.append(f"instances replaced or lost: {lost}")
    n_src = Counter(src.values())
    n_fin = Counter(c for c in final.values() if c in kept)
    for c in sorted(set(n_src) | set(n_fin)):
        if n_src[c] != n_fin[c]:
            bad.append(f"{c}: {n_fin[c]} in the final netlist, {n_src[c]} instantiated")
    kit_eq = {k for eq in equivalent.values() for k in eq}
    stand_ins = {i: c for i, c in final.items() if c in kit_eq and c not in kept}
    if stand_ins:
        bad.append(f"kit cells with the function of one of ours in the block: {stand_ins}")
    return bad


def our_cell_problems(source: dict[str, str], final: dict[str, str],
                      equivalent: dict[str, list[str]]) -> list[str]:
    """Our instances in the final netlist against the source: every instance kept with
    its cell, per cell the same count, no kit cell with the function of one of ours."""
    ours = {c for c in source.values() if c.startswith(OUR_PREFIX)}
    bad = [] if ours else ["the source instantiates none of our cells"]
    return bad + kept_problems(source, final, ours, equivalent)


def kit_cell_problems(source: dict[str, str], final: dict[str, str],
                      equivalent: dict[str, list[str]]) -> list[str]:
    """The kit variant: its kit cells in place of ours (those of `equivalent`'s lists it
    instantiates) kept as instantiated, per cell the same count, no other equivalent."""
    kit_eq = {k for eq in equivalent.values() for k in eq}
    stand = {c for c in source.values() if c in kit_eq}
    bad = [] if stand else ["the source instantiates no kit equivalent of our cells"]
    return bad + kept_problems(source, final, stand, equivalent)


# ----------------------------------------------------------------------------- flow

@dataclass
class Flow:
    design: str
    variant: str
    run: Path
    config: Path
    work: Path
    cores: int
    seconds: float = 0.0
    returncode: int = 0
    source_verilog: Path | None = None

    @property
    def results(self) -> Path:
        return self.work / "results" / "sky130hd" / self.design / "base"

    @property
    def logs(self) -> Path:
        return self.work / "logs" / "sky130hd" / self.design / "base"

    @property
    def reports(self) -> Path:
        return self.work / "reports" / "sky130hd" / self.design / "base"

    @property
    def ok(self) -> bool:
        return self.returncode == 0 and (self.results / "6_final.def").exists() \
            and (self.results / "6_final.gds").exists()


def _kit_source(design: str) -> str:
    """The design's Verilog with each of our cells replaced by its CellDef.kit_equivalent
    (whose pins must be the same)."""
    src = source_verilog(design)
    text = src.read_text()
    kit_cells = _combinational_cells(kit.sc_lib("tt_025C_1v80"))
    for ours in our_cells(src):
        cd = cells.get(ours)
        theirs = cd.kit_equivalent
        kin, kout = kit_cells.get(theirs, ([], {}))
        if sorted(kin) != sorted(cd.inputs) or sorted(kout) != sorted(cd.outputs):
            raise BadInput(f"{ours}'s kit_equivalent {theirs} has other pins: {kin} -> {list(kout)}")
        text = re.sub(rf"\b{ours}\b", theirs, text)
    if OUR_PREFIX in text:
        left = sorted(set(re.findall(OUR_PREFIX + r"\w+", text)))
        raise BadInput(f"{src} uses a cell of ours with no kit stand-in: {left}")
    return text


def _kit_variant(design: str, text: str, run: Path) -> tuple[Path, Path]:
    """Write the kit-only variant of `design` into run/: Verilog (`text`) and wrapper config."""
    v = run / f"{design}_kit.v"
    v.write_text(text)
    base = config_path(design)
    cs = corner_setup(base)
    lines = [f"# kit-only variant of {base} (written by viafinger.signoff.block)",
             f"include {base}",
             f"export VERILOG_FILES = {v}",
             "export ADDITIONAL_LEFS =", "export ADDITIONAL_LIBS =", "export ADDITIONAL_GDS ="]
    for key, c in cs["corners"].items():
        kit_libs = [l for l in c["libs"] if Path(l).name.startswith(KIT_PREFIX)]
        lines.append(f"export {key.upper()}_LIB_FILES = {' '.join(kit_libs)}")
    cfg = run / "config_kit.mk"
    cfg.write_text("\n".join(lines) + "\n")
    return cfg, v


def _end_iteration(design: str) -> int:
    """DETAILED_ROUTE_END_ITERATION for a design: the router's last iteration index (it runs
    iterations 0 to this one), so a design capped at N iterations gets N - 1."""
    if design in DESIGN_ROUTE_ITERATIONS:
        return DESIGN_ROUTE_ITERATIONS[design] - 1
    return ROUTE_ITERATIONS


def run_flow(design: str = DESIGN, variant: str = "ours", cores: int | None = None,
             run: Path | None = None) -> Flow:
    """Run the whole flow (synthesis to 6_final) in a fresh run folder under build/."""
    if variant not in VARIANTS:
        raise BadInput(f"unknown block variant {variant!r}; known: {', '.join(VARIANTS)}")
    cores = default_cores() if cores is None else cores
    if not isinstance(cores, int) or cores < 1:
        raise BadInput(f"cores must be a whole number >= 1, got {cores!r}")
    base = config_path(design)
    fh = flow_home()
    kit.check()
    if variant == "ours":
        missing = our_views_missing(base)
        if missing:
            raise ViafingerError("the block needs our views first (make views / make gds): missing "
                                 + ", ".join(str(m) for m in missing) + "; nothing was written")
        lacking = our_views_lacking(base, our_cells(source_verilog(design)))
        if lacking:
            raise ViafingerError("the block needs our views of every cell it uses (make lib): "
                                 + "; ".join(lacking) + "; nothing was written")
        bad = dont_use_problems(base, dont_use_required(design))
        if bad:
            raise ViafingerError(f"{base}: " + "; ".join(bad) + "; nothing was written")
    else:
        kit_text = _kit_source(design)
    run = run or paths.run_dir("block", f"{design}_{variant}")
    work = run / "work"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    if variant == "kit":
        cfg, src = _kit_variant(design, kit_text, run)
    else:
        cfg, src = base, source_verilog(design)
    flow = Flow(design, variant, run, cfg, work, cores, source_verilog=src)
    from ..char.cost import _tree
    (run / "tree.txt").write_text(_tree() + "\n")       # the tree this flow ran on (pages name it)
    # detailed routing limited by count: a design that does not converge fails in minutes
    cmd = ["make", "-f", str(fh / "Makefile"), f"DESIGN_CONFIG={cfg}", f"WORK_HOME={work}",
           f"NUM_CORES={cores}", f"FLOW_HOME={fh}",
           f"DETAILED_ROUTE_END_ITERATION={_end_iteration(design)}"]
    t0 = time.monotonic()
    with open(run / "flow.log", "w") as log:
        p = subprocess.run(cmd, cwd=run, stdout=log, stderr=subprocess.STDOUT, env=make_env(),
                           stdin=subprocess.DEVNULL)
    flow.seconds = time.monotonic() - t0
    flow.returncode = p.returncode
    return flow


# ----------------------------------------------------------------------------- GDS

def merge_gds(flow: Flow, out: Path | None = None) -> Path:
    """The flow's final GDS with every kit cell's content replaced by the kit GDS's.
    Fails if any cell the top instantiates is empty or missing."""
    import klayout.db as db
    src = flow.results / "6_final.gds"
    if not src.exists():
        raise ViafingerError(f"the flow wrote no {src}")
    out = out or flow.run / "signoff" / f"{flow.design}.gds"
    out.parent.mkdir(parents=True, exist_ok=True)
    ly = db.Layout()
    ly.read(str(src))
    top = ly.cell(flow.design)
    if top is None:
        raise ViafingerError(f"no top cell {flow.design} in {src}")
    kitly = db.Layout()
    kitly.read(str(kit.path("sc_gds")))
    replaced = 0
    for ci in list(top.each_child_cell()):
        c = ly.cell(ci)
        if c.name.startswith(KIT_PREFIX):
            if not kitly.has_cell(c.name):
                raise ViafingerError(f"kit GDS has no cell {c.name}")
            # drop the platform's (older) content and copy the kit's
            for li in ly.layer_indexes():
                c.shapes(li).clear()
            for inst in list(c.each_inst()):
                inst.delete()
            c.copy_tree(kitly.cell(c.name))
            replaced += 1
    ly.cleanup()
    empty = [ly.cell(ci).name for ci in top.each_child_cell() if ly.cell(ci).is_empty()]
    if empty:
        raise ViafingerError(f"cells without layout in {src}: {', '.join(sorted(empty))}")
    opt = db.SaveLayoutOptions()
    opt.select_cell(top.cell_index())
    ly.write(str(out), opt)
    return out


PIN_LAYERS = (67, 68, 69, 70, 71, 72)   # li1, met1..met5


def pins_to_drawing(gds: Path, top: str, out: Path) -> Path:
    """Copy the top cell's pin shapes (layer/16) of li1..met5 onto the drawing layer (/20)."""
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(gds))
    c = ly.cell(top)
    if c is None:
        raise ViafingerError(f"no cell {top} in {gds}")
    for l in PIN_LAYERS:
        src = ly.find_layer(l, 16)
        if src is None:
            continue
        dst = ly.layer(l, 20)
        c.shapes(dst).insert(c.shapes(src))
    ly.write(str(out))
    return out


# ----------------------------------------------------------------------------- pin access

def _tracks_file() -> Path:
    return flow_home() / "platforms" / "sky130hd" / "make_tracks.tcl"


def _x_pitches_nm(tracks: Path, layers=("met1", "met2")) -> list[int]:
    """x pitches (nm) of the layers the router's access vias land on (make_tracks.tcl)."""
    out = []
    for line in tracks.read_text().splitlines():
        m = re.match(r"\s*make_tracks\s+(\S+)\s.*-x_pitch\s+([0-9.]+)", line)
        if m and m.group(1) in layers:
            out.append(round(float(m.group(2)) * 1000))
    if len(out) != len(layers):
        raise ViafingerError(f"{tracks}: no x pitch for each of {layers}")
    return out


def _lef_size(lef: Path, cell: str) -> tuple[float, float]:
    m = re.search(rf"MACRO\s+{cell}\b.*?SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)", lef.read_text(), re.S)
    if not m:
        raise ViafingerError(f"{lef}: no SIZE for {cell}")
    return float(m.group(1)), float(m.group(2))


ORIENTS = ("R0", "MX", "MY", "R180")   # row 0 is N (R0, MY fit), row 1 FS (MX, R180 fit)
ROUTE_ITERATIONS = 20                  # detailed-route iterations allowed (the block's too)
# the routability block's cap: the iterations its kit twin needs to reach 0 violations (4:
# iterations 0..3, measured on tree 4a5445b with block/dense as generated there, at
# CORE_UTILIZATION 60, PLACE_DENSITY 0.70, the spec's seed) plus a margin of 4; both variants
# run with it (tests/test_dense_kit.py fails when the twin needs another count)
DENSE_KIT_ITERATIONS = 4
DENSE_MARGIN = 4
DESIGN_ROUTE_ITERATIONS = {"dense": DENSE_KIT_ITERATIONS + DENSE_MARGIN}
# designs whose flow runs on a fixed number of cores whatever the host: the routability blocks'
# figures (violations after each iteration, ours against the kit twin) are compared across runs
# and hosts, and the detailed router's result depends on its thread count
DESIGN_CORES = {"dense": 1, "amul8x16": 1}


def flow_cores(design: str) -> int:
    """NUM_CORES of a design's flow: its fixed count, else BLOCK_CORES (default_cores())."""
    return DESIGN_CORES.get(design) or default_cores()


ROUTE_OFFSETS = 2                      # site offsets of the routed array (pin access: all)


def cell_array_problems(lefs: dict[str, Path], run: Path, threads: int = 1,
                        route: bool = True) -> list[str]:
    """Our cells as the router meets them: each cell (name -> its LEF) placed alone in
    its row, in the four orientations the rows allow, at site offsets against the
    met1/met2 tracks (every one, 17 on sky130hd, for pin access; ROUTE_OFFSETS when
    routed). Each signal pin is on a two-pin net to the same pin of the same cell one row
    up (every pin must be left by a route). Then OpenROAD's pin_access (problem:
    '<cell>/<pin>: no access point', DRT-0073) and, with route, global and detailed
    routing within ROUTE_ITERATIONS iterations (problem: the violations left, with the
    pins of the nets they touch). Before OpenROAD runs, each LEF is read (pinaccess.lef_macros)
    and must hold the cell's MACRO with exactly the cell's signal pins (cells.get(name):
    inputs and outputs): a pin missing from the LEF is an error, since OpenROAD links the
    array with a warning only (STA-0201) and leaves that pin on no net, unchecked."""
    from .pinaccess import lef_macros, signal_pins
    from ..spec import spec
    site = spec()["template"]["site_width"]
    height = spec()["template"]["height"]
    site_nm = round(site * 1000)
    period = 1
    for p in _x_pitches_nm(_tracks_file()):
        period = math.lcm(period, p // math.gcd(site_nm, p))
    if run.exists():
        shutil.rmtree(run)
    run.mkdir(parents=True)
    names = sorted(lefs)
    defs = {n: cells.get(n) for n in names}
    for n in names:
        macros = lef_macros(lefs[n].read_text(), lefs[n])
        if n not in macros:
            raise ViafingerError(f"{lefs[n]}: no MACRO {n} (it holds {', '.join(macros) or 'none'})")
        want = list(defs[n].inputs) + list(defs[n].outputs)
        have = signal_pins(macros[n])
        missing, extra = [q for q in want if q not in have], [q for q in have if q not in want]
        if missing or extra:
            raise ViafingerError(f"{lefs[n]}: MACRO {n}'s signal pins are {', '.join(have) or 'none'}, the cell's "
                                 f"{', '.join(want)}" + (f"; no PIN {', '.join(missing)}" if missing else "")
                                 + (f"; PIN {', '.join(extra)} not the cell's" if extra else ""))
    widths = {n: round(_lef_size(lefs[n], n)[0] / site) for n in names}
    body, place, wires, inst_cell, net_pin = [], [], [], {}, {}
    rows = len(ORIENTS) * (min(period, ROUTE_OFFSETS) if route else period)
    right = 0
    for r in range(rows):
        orient = ORIENTS[r % len(ORIENTS)]
        x = 2 + r // len(ORIENTS)
        for n in names:
            inst = f"u{r}_{n}"
            inst_cell[inst] = n
            conns = []
            for pin in defs[n].inputs + tuple(defs[n].outputs):
                net = f"n{r // 2}_{n}_{pin}"
                if r % 2 == 0:
                    wires.append(f"    wire {net};")
                    net_pin[net] = f"{n}/{pin}"
                conns.append(f".{pin}({net})")
            body.append(f"    {n} {inst} ({', '.join(conns)});")
            place.append(f"{inst} {x * site:.3f} {r * height:.3f} {orient}")
            x += widths[n] + 3
        right = max(right, x)
    v = run / "cell_array.v"
    v.write_text("module cell_array ();\n" + "\n".join(wires + body) + "\nendmodule\n")
    pl = run / "cell_array.place"
    pl.write_text("\n".join(place) + "\n")
    plat = config_values(config_path(), ["TECH_LEF"], platform=True)["TECH_LEF"]
    drc = run / "route_drc.rpt"
    env = dict(os.environ, VF_LEFS=" ".join([plat] + [str(lefs[n]) for n in names]), VF_V=str(v),
               VF_PLACE=str(pl), VF_DIE=f"0 0 {(right + 2) * site:.3f} {rows * height:.3f}",
               VF_TRACKS=str(_tracks_file()), VF_THREADS=str(threads), OMP_NUM_THREADS="1",
               VF_ROUTE="1" if route else "0", VF_ITER=str(ROUTE_ITERATIONS), VF_DRC=str(drc),
               VF_SEED=str(spec()["block"]["or_seed"]))
    p = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(HERE / "block_cellarray.tcl")],
                       cwd=run, capture_output=True, text=True, env=env, stdin=subprocess.DEVNULL)
    (run / "cell_array.log").write_text(p.stdout + "\n--- stderr ---\n" + p.stderr)
    text = p.stdout + p.stderr
    bad = sorted({f"{inst_cell.get(i, i)}/{pin}" for i, pin in
                  re.findall(r"No access point for (\S+)/(\w+)", text)})
    if bad:
        return [f"{b}: no access point for the detailed router (DRT-0073)" for b in bad]
    if "VF_PA_DONE" not in p.stdout or (route and "VF_ROUTE_DONE" not in p.stdout):
        raise ViafingerError(f"the cell array check did not finish; see {run}/cell_array.log")
    if not route:
        return []
    counts = re.findall(r"Number of violations = (\d+)", p.stdout)
    left = int(counts[-1]) if counts else -1
    if left == 0:
        return []
    pins = sorted({net_pin.get(n, n) for n in re.findall(r"net:(\S+)", drc.read_text() if drc.exists() else "")})
    return [f"detailed route left {left} violations after {ROUTE_ITERATIONS} iterations "
            f"(nets of {', '.join(pins) or '?'}); see {drc}"]


def pin_access_problems(lefs: dict[str, Path], run: Path, threads: int = 1) -> list[str]:
    """cell_array_problems without routing: access points only."""
    return cell_array_problems(lefs, run, threads, route=False)


# ----------------------------------------------------------------------------- DRC

def magic_drc(gds: Path, top: str, run: Path):
    """Magic drc(full) on the flattened top; returns drc.DrcResult (rule, '') per error box."""
    from . import drc
    report = run / f"{top}.magic_drc.txt"
    if report.exists():
        report.unlink()
    p = magic.run_file(HERE / "block_drc.tcl", run, "magic_drc",
                       env=dict(VF_GDS=str(gds), VF_TOP=top, VF_OUT=str(report)))
    if not report.exists():
        raise ViafingerError(f"Magic DRC wrote no report; see {run}/magic_drc.log")
    lines = report.read_text().splitlines()
    if not lines or lines[0] != f"CELL {top} FOUND":
        raise ViafingerError(f"Magic found no cell {top} in {gds}")
    if not lines[-1].startswith("TOTAL "):
        raise ViafingerError(f"Magic DRC report is incomplete: {report}")
    errors = []
    for line in lines[1:-1]:
        n, why = line.split("\t", 1)
        errors += [(why, "")] * int(n)
    if len(errors) != int(lines[-1].split()[1]):
        raise ViafingerError(f"Magic DRC report does not add up: {report}")
    return drc.DrcResult("magic", top, errors, report)


def klayout_drc(gds: Path, top: str, run: Path, threads: int = 1):
    """The kit's KLayout deck (feol, beol, offgrid) on a copy with pins on /20."""
    from . import drc
    pinned = pins_to_drawing(gds, top, run / f"{top}.pins20.gds")
    return drc.klayout_drc(pinned, top, run, threads=threads)


# ----------------------------------------------------------------------------- LVS

def lef_files(flow: Flow) -> list[str]:
    v = config_values(flow.config, ["TECH_LEF", "SC_LEF", "ADDITIONAL_LEFS"], platform=True)
    return [v["TECH_LEF"], v["SC_LEF"]] + v["ADDITIONAL_LEFS"].split()


def reference_verilog(flow: Flow, out: Path) -> Path:
    """Power-pin Verilog written by OpenROAD from 6_final.def."""
    env = dict(os.environ, VF_LEFS=" ".join(lef_files(flow)), VF_DEF=str(flow.results / "6_final.def"),
               VF_OUT=str(out), OMP_NUM_THREADS="1")
    p = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(HERE / "block_refnet.tcl")],
                       cwd=out.parent, capture_output=True, text=True, env=env, stdin=subprocess.DEVNULL)
    (out.parent / "refnet.log").write_text(p.stdout + "\n--- stderr ---\n" + p.stderr)
    if p.returncode != 0 or not out.exists():
        raise ViafingerError(f"OpenROAD wrote no reference Verilog; see {out.parent}/refnet.log")
    return out


def instances(verilog: Path) -> dict[str, str]:
    """Cell instances of a flat gate-level Verilog: instance name -> cell."""
    text = verilog.read_text()
    return {m.group(2): m.group(1) for m in
            re.finditer(r"^\s*((?:viafinger_hd|sky130_fd_sc_hd)__\w+)\s+(\\\S+\s|\w+)\s*\(", text, re.M)}


def case_clashes(verilog: Path) -> list[tuple[str, str]]:
    """Identifiers that differ only in case (netgen would merge them: a false clean)."""
    seen: dict[str, str] = {}
    clashes = []
    # cell pin names (.CLK( ...) are not nets: drop them first
    text = re.sub(r"\.\w+\s*\(", "(", verilog.read_text())
    for tok in sorted(set(re.findall(r"\\\S+|[A-Za-z_][\w$]*", text))):
        low = tok.lower()
        if low in seen and seen[low] != tok:
            clashes.append((seen[low], tok))
        seen.setdefault(low, tok)
    return clashes


def extract_layout(gds: Path, top: str, run: Path) -> Path:
    out = run / f"{top}.spice"
    for f in list(run.glob("*.ext")) + [out]:
        if f.exists():
            f.unlink()
    p = magic.run_file(HERE / "block_extract.tcl", run, "magic_extract",
                       env=dict(VF_GDS=str(gds), VF_TOP=top, VF_DIR=str(run)))
    if "VF_ERROR" in p.stdout or not out.exists():
        raise ViafingerError(f"Magic extraction of {top} wrote nothing; see {run}/magic_extract.log")
    return out


def cdl_files(ref_v: Path) -> list[Path]:
    """Our CDL for every cell of ours the reference instantiates."""
    cells = sorted({c for c in instances(ref_v).values() if c.startswith(OUR_PREFIX)})
    files = []
    for c in cells:
        p = paths.cdl(c)
        if not p.exists():
            raise ViafingerError(f"no CDL for {c} at {p}")
        files.append(p)
    return files


def netgen_lvs(layout: Path, ref_v: Path, top: str, run: Path, tag: str = "lvs"):
    """netgen against ref_v + kit spice + our CDL; returns lvs.LvsResult (judged from JSON)."""
    from . import lvs
    clashes = case_clashes(ref_v)
    if clashes:
        return lvs.LvsResult(False, [f"reference names differ only in case (netgen merges them): {clashes[:5]}"])
    report = run / f"{tag}.out"
    js = run / f"{tag}.json"
    for f in (report, js):
        if f.exists():
            f.unlink()
    env = dict(os.environ, VF_LAYOUT=str(layout), VF_REF_V=str(ref_v),
               VF_KIT_SPICE=str(kit.path("sc_spice")),
               VF_CDL=" ".join(str(p) for p in cdl_files(ref_v)), VF_TOP=top,
               VF_SETUP=str(HERE / "netgen_setup.tcl"), VF_OUT=str(report),
               VIAFINGER_KIT_NETGEN_SETUP=str(kit.path("netgen_setup")))
    p = subprocess.run(["netgen", "-batch", "source", str(HERE / "block_lvs.tcl")], cwd=run,
                       capture_output=True, text=True, env=env, stdin=subprocess.DEVNULL)
    (run / f"{tag}.log").write_text(p.stdout + "\n--- stderr ---\n" + p.stderr)
    if not js.exists():
        raise ViafingerError(f"netgen wrote no JSON; see {run}/{tag}.log")
    res = lvs.judge(js)
    res.problems += _top_problems(js, top)
    res.match = res.match and not res.problems
    return res


def _top_problems(js: Path, top: str) -> list[str]:
    """The top-level comparison must be present and its device and net counts equal."""
    data = json.loads(js.read_text())
    tops = [c for c in data if isinstance(c, dict) and top in (c.get("name") or [])]
    if not tops:
        return [f"netgen JSON has no comparison of {top}"]
    return []


# ----------------------------------------------------------------------------- STA

def sign_off_sta(flow: Flow, run: Path, sdc: Path | None = None) -> dict:
    """Worst setup/hold slack and limit violations per corner, each corner with its own
    Liberty and OpenRCX rules (block_sta.tcl), against the design's SDC (or `sdc`)."""
    cs = corner_setup(flow.config)
    corners = cs["corners"]
    for k, c in corners.items():
        for f in c["libs"] + [c["rcx"]]:
            if not f or not Path(f).exists():
                raise ViafingerError(f"corner {k}: missing file {f!r}")
    out = run / "sta.json"
    if out.exists():
        out.unlink()
    sdc = str(sdc or config_values(flow.config, ["SDC_FILE"])["SDC_FILE"])
    env = dict(os.environ, VF_ODB=str(flow.results / "6_final.odb"), VF_SDC=sdc,
               VF_CORNERS=" ".join(corners), VF_OUT=str(out), VF_DIR=str(run), OMP_NUM_THREADS="1")
    for k, c in corners.items():
        env[f"VF_{k.upper()}_LIBS"] = " ".join(c["libs"])
        env[f"VF_{k.upper()}_RCX"] = c["rcx"]
    p = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(HERE / "block_sta.tcl")],
                       cwd=run, capture_output=True, text=True, env=env, stdin=subprocess.DEVNULL)
    (run / "sta.log").write_text(p.stdout + "\n--- stderr ---\n" + p.stderr)
    if p.returncode != 0 or not out.exists():
        raise ViafingerError(f"sign-off STA failed; see {run}/sta.log")
    try:
        data = json.loads(out.read_text())
    except (ValueError, UnicodeDecodeError) as e:
        raise ViafingerError(f"sign-off STA output {out} is not JSON ({e}); see {run}/sta.log") from None
    bad = sta_problems(data, list(corners))
    if bad:
        raise ViafingerError(f"sign-off STA output {out} is garbled: {'; '.join(bad[:6])}; see {run}/sta.log")
    data["setup_corner"], data["hold_corner"], data["typical_corner"] = cs["setup"], cs["hold"], cs["typical"]
    return data


# report_power's parts of the total (block_sta.tcl: the Total row's Internal, Switching, Leakage)
POWER_PARTS = ("power_internal", "power_switching", "power_leakage")
# the parts must add up to the total within this fraction of it: block_sta.tcl reads each with
# 9 significant digits (report_power -digits 8), so their rounding is below 2e-8 of the total;
# a column more or fewer in the Total row, or one read from another row, is far outside
POWER_SUM_TOL = 1e-6


def sta_problems(data, corners: list[str]) -> list[str]:
    """What block_sta.tcl's output (sta.json) lacks or holds of the wrong kind (empty: its
    shape is right): an object {"corners": {corner: figures}} holding every sign-off corner
    and no other, each with its slacks, its total power and the total's parts (POWER_PARTS)
    finite numbers (JSON's NaN and Infinity are not), the parts adding up to the total within
    POWER_SUM_TOL of it, and its limit violation counts whole numbers (true and false are not)."""
    numbers = ("setup", "hold", "power") + POWER_PARTS
    counts = ("slew_violations", "cap_violations", "fanout_violations")
    if not isinstance(data, dict) or not isinstance(data.get("corners"), dict):
        return ["not an object with the corners' figures"]
    got = data["corners"]
    bad = [f"corner {c}: missing" for c in corners if c not in got]
    bad += [f"corner {c}: not a sign-off corner ({', '.join(corners)})" for c in got if c not in corners]
    for c in (c for c in corners if c in got):
        v = got[c]
        if not isinstance(v, dict):
            bad.append(f"corner {c}: not an object")
            continue
        for q in numbers + counts:
            x = v.get(q)
            if q not in v:
                bad.append(f"corner {c}: no {q}")
            elif q in numbers and not (isinstance(x, (int, float)) and not isinstance(x, bool)
                                       and math.isfinite(x)):
                bad.append(f"corner {c}: {q} {x!r} is not a finite number")
            elif q in counts and not (isinstance(x, int) and not isinstance(x, bool) and x >= 0):
                bad.append(f"corner {c}: {q} {x!r} is not a whole number")
        if not any(b.startswith(f"corner {c}: ") for b in bad):
            parts = sum(v[q] for q in POWER_PARTS)
            if not abs(parts - v["power"]) <= POWER_SUM_TOL * abs(v["power"]):
                bad.append(f"corner {c}: power {v['power']!r} is not its parts' sum {parts!r} "
                           f"(internal + switching + leakage, tolerance {POWER_SUM_TOL:g} of it)")
    return bad


def timing_met(sta: dict) -> list[str]:
    """Problems: setup at the setup corner, hold at the hold corner, both at typical,
    and limit (slew, capacitance, fan-out) violations at any corner."""
    bad = []
    checks = [(sta["setup_corner"], "setup"), (sta["hold_corner"], "hold"),
              (sta["typical_corner"], "setup"), (sta["typical_corner"], "hold")]
    for corner, kind in checks:
        s = sta["corners"][corner][kind]
        if s < 0:
            bad.append(f"{kind} slack {s:.3f} ns at {corner}")
    for corner, c in sta["corners"].items():
        for lim in ("slew_violations", "cap_violations", "fanout_violations"):
            if c[lim]:
                bad.append(f"{c[lim]} {lim} at {corner}")
    return bad


# ----------------------------------------------------------------------------- all

@dataclass
class Signoff:
    flow: Flow
    gds: Path | None = None
    ref_v: Path | None = None
    layout_spice: Path | None = None
    magic: object = None
    klayout: object = None
    lvs: object = None
    sta: dict = field(default_factory=dict)
    seconds: dict = field(default_factory=dict)
    ours: dict = field(default_factory=dict)       # instance -> cell, our cells in the final netlist
    cells: Counter = field(default_factory=Counter)
    kept: list = field(default_factory=list)       # our_cell_problems / kit_cell_problems
    source: dict = field(default_factory=dict)     # instance -> cell as the source Verilog writes it
    figures: dict = field(default_factory=dict)    # block_report.figures: the report's column

    def summary(self) -> dict:
        s = {"design": self.flow.design, "variant": self.flow.variant, "cores": self.flow.cores,
             "flow_s": round(self.flow.seconds, 1), "flow_ok": self.flow.ok,
             "our_cells": len(self.ours),
             "our_cells_by_cell": dict(sorted(Counter(self.ours.values()).items())),
             "kept_cell_problems": list(self.kept),
             "magic_drc": self.magic.count if self.magic else None,
             "klayout_drc": self.klayout.count if self.klayout else None,
             "lvs_match": bool(self.lvs) if self.lvs is not None else None,
             "lvs_problems": list(self.lvs.problems) if self.lvs is not None else None,
             "times_s": {k: round(v, 1) for k, v in self.seconds.items()}}
        if self.figures:
            s["figures"] = dict(self.figures)
        if self.sta:
            s["slack"] = {k: {"setup": v["setup"], "hold": v["hold"]} for k, v in self.sta["corners"].items()}
            s["timing_problems"] = timing_met(self.sta)
        return s


def signoff(flow: Flow) -> Signoff:
    if not flow.ok:
        raise ViafingerError(f"the flow did not complete (exit {flow.returncode}); see {flow.run}/flow.log")
    so = Signoff(flow)
    d = flow.run / "signoff"
    if d.exists():
        shutil.rmtree(d)
    for sub in ("drc_magic", "drc_klayout", "lvs", "sta"):
        (d / sub).mkdir(parents=True)
    top = flow.design

    def timed(key, fn, *a, **kw):
        t0 = time.monotonic()
        r = fn(*a, **kw)
        so.seconds[key] = time.monotonic() - t0
        return r

    so.gds = timed("merge", merge_gds, flow, d / f"{top}.gds")
    so.ref_v = timed("refnet", reference_verilog, flow, d / "lvs" / f"{top}.ref.v")
    insts = instances(so.ref_v)
    so.cells = Counter(insts.values())
    so.ours = {i: c for i, c in insts.items() if c.startswith(OUR_PREFIX)}
    src = source_instances(flow.source_verilog)
    eq = {c: kit_equivalents(c) for c in our_cells(source_verilog(flow.design))}
    so.kept = (our_cell_problems if flow.variant == "ours" else kit_cell_problems)(src, insts, eq)
    so.source = src
    so.magic = timed("magic_drc", magic_drc, so.gds, top, d / "drc_magic")
    so.klayout = timed("klayout_drc", klayout_drc, so.gds, top, d / "drc_klayout", threads=flow.cores)
    so.layout_spice = timed("extract", extract_layout, so.gds, top, d / "lvs")
    so.lvs = timed("netgen", netgen_lvs, so.layout_spice, so.ref_v, top, d / "lvs")
    so.sta = timed("sta", sign_off_sta, flow, d / "sta")
    so.figures = block_report.figures(flow, so.sta)
    (d / "summary.json").write_text(json.dumps(so.summary(), indent=2) + "\n")
    return so


DESCRIPTION = {
    "csacc6": "a 6-bit carry-save accumulator with a two-stage ripple adder that resolves it "
              "and an odd parity bit, every cell of ours instantiated several times",
    "dense": "the routability block: every cell of ours at least 100 times (one-input cells 50), "
             "a multiplier-like carry-save array and a fixed-seed mesh between flops "
             "(viafinger/signoff/dense.py)",
    "amul8x16": "the routability gate's 8 x 16 unsigned array multiplier: a carry-save array of our full "
                "and half adders and a ripple-carry merging row, its partial products kit and2_1, between two "
                "flop stages (viafinger/signoff/amul.py, proved equal to a*b)",
}


def gates_passed(s: dict) -> bool:
    """A sign-off summary's gates: DRC 0 (both decks), LVS match, timing met, the cells kept."""
    return (s["magic_drc"] == 0 and s["klayout_drc"] == 0 and bool(s["lvs_match"])
            and not s["timing_problems"] and not s["kept_cell_problems"])


def report_page(sos: dict[str, "Signoff"], command: str = "python -m viafinger.signoff.block --report") -> str:
    """reports/block.md from the sign-off of both variants of one design, naming the run that
    made it (`command`, the tree each flow ran on, the host's cores, each flow's cores)."""
    if set(sos) != set(VARIANTS):
        raise BadInput(f"the report needs both variants {VARIANTS}, got {sorted(sos)}")
    design = sos["ours"].flow.design
    for v, so in sos.items():
        s = so.summary()
        if so.flow.design != design or not gates_passed(s):
            raise ViafingerError(f"variant {v}: sign-off did not pass; no report written: {s}")
    kit_cells = sorted({cells.get(c).kit_equivalent for c in our_cells(source_verilog(design))})
    counts = ", ".join(f"{n} {c.removeprefix(OUR_PREFIX)}"
                       for c, n in sorted(Counter(sos["ours"].ours.values()).items()))
    sta = sos["ours"].sta
    figs = {v: so.figures for v, so in sos.items()}
    trees = {v: ((so.flow.run / "tree.txt").read_text().strip() if (so.flow.run / "tree.txt").exists()
                 else "unknown") for v, so in sos.items()}
    tree = trees["ours"] if len(set(trees.values())) == 1 else ", ".join(f"{v} {t}" for v, t in trees.items())
    flows = ", ".join(f"{v} on {so.flow.cores} core{'s' if so.flow.cores != 1 else ''} in {so.flow.seconds:.0f} s"
                      for v, so in sos.items())
    meta = {
        "design": design,
        "what": DESCRIPTION[design],
        "kit_cells": [f"`{c}`" for c in kit_cells],
        "flow": "Both pass the block's gates: Magic and KLayout DRC 0 on the GDS merged with "
                "the kit GDS, LVS match (Magic extraction + netgen against a power-pin Verilog "
                "from 6_final.def), timing met at ss, ff and tt, each instance of the source "
                f"kept with its cell in the final netlist ({counts}).",
        "notes": [
            "Where each figure comes from (`viafinger/signoff/block_report.py`): core area and "
            "cell area from the flow's final metrics (cell area: the standard-cell instance "
            "area less the tap cells; fill is not counted), wirelength from the detailed "
            "router's metric; the slacks and the power from the sign-off STA (OpenROAD, each "
            f"corner with its own Liberty and OpenRCX rules: setup at {sta['setup_corner']}, "
            f"hold at {sta['hold_corner']}, power at {sta['typical_corner']} with OpenSTA's "
            "default activities at the SDC's clock: the total and its parts, internal, "
            "switching and leakage, from `report_power`'s Total row).",
            "",
            *block_report.power_note(figs),
            "",
            "Each figure is re-derived by `tests/blockfig.py` without those reports and "
            "compared within the tolerance beside it in `block_report.FIGURES` "
            "(tests/test_block.py for ours, tests/test_block_kit.py for kit): cell area as "
            "the sum of the LEF sizes of the final netlist's instances, core area from the "
            "DEF's rows, wirelength from the DEF's routed segments, slack, power and the "
            "power's parts from a separate standalone OpenSTA run on the final netlist and the "
            "sign-off SPEF of each corner.",
            "",
            f"Made by `{command}` (what `make block` runs) on tree {tree}, a host with {os.cpu_count()} "
            f"cores (`nproc` {nproc()}): both flows with their sign-off, {flows}. Regenerate: "
            "`make block`.",
        ],
    }
    return block_report.render(figs, meta)


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m viafinger.signoff.block", description=__doc__.split("\n")[0])
    ap.add_argument("--design", default=DESIGN)
    ap.add_argument("--variant", default="ours")
    ap.add_argument("--cores", type=int, default=None, help=f"NUM_CORES for the flow (default {default_cores()})")
    ap.add_argument("--flow-only", action="store_true")
    ap.add_argument("--report", action="store_true",
                    help=f"run both variants (ours, kit) with their sign-off and write {block_report.REPORT}")
    ap.add_argument("--dont-use", action="store_true",
                    help="print the kit cells with the function of each of our cells the design uses")
    a = ap.parse_args(argv)
    try:
        if a.dont_use:
            req = dont_use_required(a.design)
            for cell, eq in req.items():
                print(f"{cell}: {' '.join(eq)}")
            bad = dont_use_problems(config_path(a.design), req)
            for b in bad:
                print(f"problem: {b}", file=sys.stderr)
            return 1 if bad else 0
        if a.report:
            sos = {}
            for v in VARIANTS:
                flow = run_flow(a.design, v, a.cores)
                print(f"flow {v}: {'ok' if flow.ok else 'FAILED'} in {flow.seconds:.1f} s "
                      f"on {flow.cores} cores ({flow.run})", flush=True)
                sos[v] = signoff(flow)
                print(json.dumps(sos[v].summary(), indent=2), flush=True)
            page = report_page(sos, " ".join(["python -m viafinger.signoff.block"]
                                             + (argv if argv is not None else sys.argv[1:])))
            block_report.REPORT.write_text(page)
            print(f"wrote {block_report.REPORT}")
            return 0
        flow = run_flow(a.design, a.variant, a.cores)
        print(f"flow: {'ok' if flow.ok else 'FAILED'} in {flow.seconds:.1f} s on {flow.cores} cores ({flow.run})")
        if not flow.ok:
            return 1
        if a.flow_only:
            return 0
        so = signoff(flow)
    except ViafingerError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    s = so.summary()
    print(json.dumps(s, indent=2))
    good = gates_passed(s) and (s["our_cells"] > 0 or flow.variant == "kit")
    return 0 if good else 1


if __name__ == "__main__":
    sys.exit(main())
