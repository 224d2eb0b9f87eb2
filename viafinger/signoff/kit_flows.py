"""The two kit-cell block flows as committed fixtures (issue 16): tests/fixtures/block_kit/<design>.json.

    csacc6   the demonstration block in kit cells (block.DESIGN, variant "kit"): the `kit` column
             of reports/block.md; read by tests/test_block_kit.py
    dense    the routability block's kit twin (routability.DESIGN, variant "kit"): the count of
             detailed-routing iterations the cap is set from and the `kit twin` column of
             reports/routability.md; read by tests/test_dense_kit.py

make test does not run these two flows again. Each fixture records what the flow and its sign-off
gave (block.run_flow, block.signoff, and for csacc6 tests/blockcheck.rederive), with the key of the
inputs the run depends on; the tests compute today's key (cheap: file digests cached by path and
stat, one `make` call, the tools' version lines) and a fixture whose recorded key differs is an
error naming the design, the fixture, the parts of the inputs that changed and `make kit-fixtures`
(`python -m viafinger.signoff.kit_flows`), which runs the flow and its sign-off again and writes
the fixture. A missing or garbled fixture (not JSON, a figure missing, a count that is not a whole
number) is an error too, never a pass.

The key (SHA-256, the first KEY_LEN hex digits) covers, per design (key_parts(), each part's
digest recorded in the fixture so that a stale error names the parts that changed):

* source     the kit variant's Verilog (block._kit_source: the design's source with each cell of
             ours replaced by its kit_equivalent), as text;
* config     the flow's configuration as the flow reads it (the wrapper config block._kit_variant
             writes, including the design's config.mk, block/sky130hd.mk, views/orfs/viafinger_hd.mk,
             and the platform's config.mk): every makefile make reads (MAKEFILE_LIST) by content,
             every variable the configuration exports to the flow's tools with its value, and every
             existing file such a value names (SDC, the kit's Liberty and OpenRCX rules of each
             corner, PRE_FLOORPLAN_TCL, ADDER_MAP_FILE, the platform's LEF, Liberty, GDS...) by
             content; paths are written from $REPO, $FLOW_HOME, $PDK_ROOT and the run folder, so a
             clone elsewhere keys alike. Our views (views/lef, views/lib, build/gds) are named by
             variables that the kit variant does not export (it empties ADDITIONAL_LEFS/LIBS/GDS
             and keeps only the kit's Liberty per corner): they are not in the key;
* command    the flow's make arguments that are not paths: NUM_CORES (the cores it ran on: the
             detailed router's result depends on its thread count) and DETAILED_ROUTE_END_ITERATION
             (block._end_iteration: the dense cap, so block.DENSE_KIT_ITERATIONS and DENSE_MARGIN);
* platform   every file of $FLOW_HOME/platforms/sky130hd by content (LEF, Liberty, GDS,
             make_tracks.tcl, pdn.tcl, setRC.tcl, config.mk, the KLayout tech, ...);
* flow       OpenROAD-flow-scripts' own code: $FLOW_HOME/Makefile, settings.mk if present, and
             every file under $FLOW_HOME/scripts and $FLOW_HOME/util by content (always by
             content, also in a git checkout: local edits count);
* kit        the kit files the sign-off reads: the standard-cell GDS (merge), spice (LVS), the
             Magic rc file, tech file and device Tcl, the KLayout DRC deck, the netgen setup, the
             tt Liberty (kit equivalents);
* tools      the version lines of openroad, yosys, magic, netgen, klayout, sta (OpenSTA,
             the re-derivation), make, the flow's python (PYTHON_EXE), the flow's own openroad
             and yosys ($FLOW_HOME/../tools/install, where present) and the klayout Python
             module (merge_gds);
* signoff    the source of the code the recorded figures go through: the functions of
             block.py that run the flow and the sign-off (BLOCK_CODE) and the constants they
             read (PIN_LAYERS, the two cell prefixes, POWER_PARTS, POWER_SUM_TOL), of drc.py, lvs.py,
             magic.py and block_report.py (OTHER_CODE), the Tcl scripts (TCL), tests/blockfig.py
             and blockcheck.rederive / blockcheck.lefs, and this module's record().

Not in the key: the tool binaries beyond their version lines (openroad prints only "26Q2"), the
shared libraries and Tcl/Python installations they load, $PRIVATE_DIR/private.mk of the flow,
environment variables other than those the configuration exports, the host's processor count
(recorded, with the tree, the cores and the command, under "run"). A change there is not seen
until `make kit-fixtures FULL=1` runs the flows again.

What make test re-checks from a fixture with today's code (cheap, and real output of the run):
the lines of the flow's logs that the gates read (EXCERPT: the router's iterations, violations,
wirelength and vias, its -or_seed and -droute_end_iter, every "[ERROR", every "Using N thread(s)")
are committed and parsed again by routability.route_passes / final_route and
blockcheck.check_flow_log; the final netlist's instances of kit cells with the function of one of
ours are committed and judged again by block.kit_cell_problems against today's source; the
sign-off STA's figures are judged again by block.timing_met. No part of a flow is re-run in CI: a
flow has no cheap sample (written on tree 8fec603 with uncommitted changes, 8-core host under
`taskset -c 0,1`, the two at once: csacc6's kit flow took 98 s on one core, dense's 233 s, each
before its sign-off).

Computing the key reads the design's config.mk, which includes views/orfs/viafinger_hd.mk, which
stops when build/gds/viafinger_hd.gds is missing: `make gds` first (make test and make kit-fixtures
do). That GDS's content is not in the key (the kit variant does not read it).

    python -m viafinger.signoff.kit_flows [--design D] [--full] [--cores N]

writes the fixtures whose key is not current (--full: both), each flow in
build/runs/<worker>/block/<design>_kit (the folder
`python -m viafinger.signoff.routability --reuse` reads for dense), on
block.DESIGN_CORES for dense (1), for csacc6 on --cores, else the count its fixture records, else
BLOCK_CORES (block.flow_cores, as make test ran it; the committed one ran on 1).
"""
from __future__ import annotations

import argparse
import ast
import functools
import hashlib
import json
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from .. import kit, paths
from ..errors import ViafingerError
from . import block, block_report

FIXTURES = paths.TESTS / "fixtures" / "block_kit"
KEY_LEN = 16
COMMAND = "make kit-fixtures"
WRITER = "python -m viafinger.signoff.kit_flows"
DESIGNS = ("csacc6", "dense")
REDERIVED = ("csacc6",)          # the designs whose report figures are re-derived (reports/block.md)
PARTS = ("source", "config", "command", "platform", "flow", "kit", "tools", "signoff")

# the code of block.py the recorded figures go through (run_flow to signoff)
BLOCK_CODE = ("make_env", "config_values", "corner_setup", "_kit_variant", "_end_iteration", "run_flow", "Flow",
              "signoff", "Signoff", "merge_gds", "pins_to_drawing", "lef_files", "reference_verilog", "instances",
              "case_clashes", "extract_layout", "cdl_files", "netgen_lvs", "_top_problems", "sign_off_sta",
              "sta_problems", "magic_drc", "klayout_drc")
OTHER_CODE = {"drc": ("DrcResult", "klayout_drc", "parse_lyrdb", "_lyrdb_items"),
              "lvs": ("LvsResult", "judge", "_counts"),
              "magic": ("run_file",),
              "block_report": ("figures", "_json")}
TCL = ("block_drc.tcl", "block_extract.tcl", "block_lvs.tcl", "block_refnet.tcl", "block_sta.tcl",
       "netgen_setup.tcl")
KIT_FILES = ("sc_gds", "sc_spice", "magicrc", "magic_tech", "klayout_drc", "netgen_setup")
TOOLS = (("openroad", "-version"), ("yosys", "-V"), ("magic", "--version"), ("netgen", "-batch", "quit"),
         ("klayout", "-v"), ("sta", "-version"), ("make", "--version"))
# the lines of the flow's logs that the gates read (committed; parsed again in make test)
EXCERPT = re.compile(r"^\[ERROR|Using \d+ thread\(s\)|Start \d+\w* (?:optimization|guides tiles|stubborn tiles) "
                     r"iteration\.|Number of violations = |Total wire length = |Total number of vias = |"
                     r"-or_seed\b|-droute_end_iter\b")
REPORT_MAX = 20000              # characters of 5_route_drc.rpt kept (it must be empty)
ERRORS_MAX = 200                # DRC errors kept per deck (the count is whole)


class FixtureError(ViafingerError):
    """A kit-flow fixture missing, garbled, or made from other inputs than today's."""


def path(design: str) -> Path:
    return FIXTURES / f"{design}.json"


def _fix(design: str) -> str:
    return f"run `{COMMAND}` ({WRITER} --design {design})"


# ----------------------------------------------------------------------------- digests
@functools.lru_cache(maxsize=None)
def _digest(p: str, size: int, mtime_ns: int, ino: int) -> str:
    h = hashlib.sha256()
    with open(p, "rb") as f:
        for chunk in iter(lambda: f.read(1 << 20), b""):
            h.update(chunk)
    return h.hexdigest()


def file_digest(p) -> str:
    """SHA-256 of a file's bytes, cached by (path, size, mtime, inode): an edited file is read again."""
    st = os.stat(p)
    return _digest(str(p), st.st_size, st.st_mtime_ns, st.st_ino)


def _places(run: Path | None = None) -> list[tuple[str, str]]:
    out = [(str(run), "$RUN")] if run else []
    return out + [(str(paths.REPO), "$REPO"), (str(block.flow_home()), "$FLOW_HOME"), (str(kit.pdk_root()), "$PDK_ROOT")]


def _norm(text: str, run: Path | None = None) -> str:
    for a, b in _places(run):
        text = text.replace(a, b)
    return text


def _tree_digest(root: Path, subs: list[str]) -> str:
    """Every file under root/sub (each sub a file or a folder), by relative path and content."""
    h = hashlib.sha256()
    for sub in subs:
        p = root / sub
        files = [p] if p.is_file() else sorted(f for f in p.rglob("*") if f.is_file() and "__pycache__" not in f.parts)
        if not files:
            raise FixtureError(f"{p}: no files (the kit-flow key needs them)")
        for f in files:
            h.update(f"{f.relative_to(root)} {file_digest(f)}\n".encode())
    return h.hexdigest()


@functools.lru_cache(maxsize=None)
def _version(cmd: tuple, binary: str, size: int, mtime_ns: int) -> str:
    r = subprocess.run(list(cmd), capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=120)
    lines = [ln.strip() for ln in (r.stdout + r.stderr).splitlines() if ln.strip()]
    if not lines:
        raise FixtureError(f"`{' '.join(cmd)}` printed no version: the kit-flow fixtures cannot be keyed")
    return lines[0]


def tool_versions() -> dict[str, str]:
    """{tool: its version line} (tools on PATH; the flow's python is PYTHON_EXE as block.make_env sets it)."""
    out = {}
    py = block.make_env()["PYTHON_EXE"]
    for cmd in TOOLS + ((py, "--version"),):
        binary = shutil.which(cmd[0])
        if binary is None:
            raise FixtureError(f"{cmd[0]} is not on PATH: the kit-flow fixtures cannot be keyed")
        st = os.stat(binary)
        out[cmd[0] if cmd[0] != py else "python (PYTHON_EXE)"] = _version(tuple(cmd), binary, st.st_size, st.st_mtime_ns)
    # the flow's own OpenROAD and Yosys where OpenROAD-flow-scripts installs them (variables.mk
    # takes them before PATH's)
    for name, rel in (("flow's openroad", "OpenROAD/bin/openroad"), ("flow's yosys", "yosys/bin/yosys")):
        exe = block.flow_home().parent / "tools" / "install" / rel
        if exe.exists():
            st = os.stat(exe)
            flag = "-version" if "openroad" in rel else "-V"
            out[name] = _version((str(exe), flag), str(exe), st.st_size, st.st_mtime_ns)
    import klayout.db
    out["klayout python module"] = klayout.db.__version__
    return out


def _sources(module, names) -> str:
    """The named top-level functions and classes of a module, as its file reads now (not
    inspect.getsource, which takes the loaded code's line numbers in a file since edited)."""
    return _functions_of(Path(module.__file__), tuple(names))


def _functions_of(file: Path, names: tuple[str, ...]) -> str:
    """The source of the named top-level functions of a file (read, not imported)."""
    text = file.read_text()
    found = {n.name: ast.get_source_segment(text, n) for n in ast.parse(text).body
             if isinstance(n, (ast.FunctionDef, ast.ClassDef)) and n.name in names}
    missing = [n for n in names if n not in found]
    if missing:
        raise FixtureError(f"{file}: no function {', '.join(missing)} (the kit-flow key reads them)")
    return "\n".join(found[n] for n in names)


# ----------------------------------------------------------------------------- the key
def _exports(cfg: Path, run: Path) -> tuple[list[Path], dict[str, str]]:
    """(the makefiles make reads, {variable: value} the configuration exports) of a kit config
    read after the platform's config.mk, as the flow reads them."""
    env_out = run / "vf_env.bin"
    printer = ("include $(PLATFORM_DIR)/config.mk\n$(info VF_MAKEFILES=$(MAKEFILE_LIST))\n"
               f"all: ; @env -0 > {env_out}\n")
    base = block.make_env(dict(PLATFORM_DIR=str(block.flow_home() / "platforms" / "sky130hd")))
    p = subprocess.run(["make", "--no-print-directory", "-s", "-f", str(cfg), "-f", "-", "all"], input=printer,
                       capture_output=True, text=True, env=base, cwd=run)
    m = re.search(r"^VF_MAKEFILES=(.*)$", p.stdout, re.M)
    if p.returncode != 0 or not m or not env_out.exists():
        raise FixtureError(f"make could not read {cfg}: {p.stderr.strip()[:500]}")
    makefiles = [Path(w).resolve() for w in m.group(1).split() if w != "-" and Path(w).is_file()]
    got = dict(kv.split("=", 1) for kv in env_out.read_text().split("\0") if "=" in kv)
    drop = {"MAKELEVEL", "MAKEFLAGS", "MFLAGS", "MAKE_TERMOUT", "MAKE_TERMERR"}
    return makefiles, {k: v for k, v in sorted(got.items()) if base.get(k) != v and k not in drop}


def config_digest(design: str, text: str) -> tuple[str, list[str]]:
    """The config part (module docstring) and the files it read (paths as keyed)."""
    h = hashlib.sha256()
    read = []
    with tempfile.TemporaryDirectory(prefix="vf_kitkey_") as d:
        run = Path(d)
        cfg, _ = block._kit_variant(design, text, run)
        makefiles, exported = _exports(cfg, run)
        for mk in makefiles:
            h.update(f"makefile {_norm(str(mk), run)}\n{_norm(mk.read_text(), run)}\n".encode())
            read.append(_norm(str(mk), run))
        for k, v in exported.items():
            h.update(f"{k}={_norm(v, run)}\n".encode())
            for w in v.split():
                if w.startswith("/") and Path(w).is_file():
                    h.update(f"file {_norm(w, run)} {file_digest(w)}\n".encode())
                    read.append(_norm(w, run))
    return h.hexdigest(), sorted(set(read))


def signoff_code() -> str:
    from . import drc, lvs, magic
    mods = {"drc": drc, "lvs": lvs, "magic": magic, "block_report": block_report}
    parts = [_sources(block, BLOCK_CODE), repr((block.PIN_LAYERS, block.OUR_PREFIX, block.KIT_PREFIX,
                                                block.POWER_PARTS, block.POWER_SUM_TOL))]
    parts += [_sources(mods[m], names) for m, names in OTHER_CODE.items()]
    parts += [(block.HERE / t).read_text() for t in TCL]
    parts += [(paths.TESTS / "blockfig.py").read_text(),
              _functions_of(paths.TESTS / "blockcheck.py", ("rederive", "lefs")),
              _functions_of(Path(__file__), ("record",)), EXCERPT.pattern, repr((REPORT_MAX, ERRORS_MAX))]
    return "\n".join(parts)


def key_parts(design: str, cores: int) -> dict[str, str]:
    """{part: SHA-256 hex} of a design's kit run on `cores` (module docstring, PARTS)."""
    if design not in DESIGNS:
        raise FixtureError(f"no kit-flow fixture for design {design!r}; known: {', '.join(DESIGNS)}")
    fh = block.flow_home()
    text = block._kit_source(design)
    sha = lambda s: hashlib.sha256(s.encode()).hexdigest()
    kit_h = hashlib.sha256()
    for k in KIT_FILES:
        kit_h.update(f"{k} {file_digest(kit.path(k))}\n".encode())
    tcl = kit.path("magicrc").parent / "sky130A.tcl"
    kit_h.update(f"magic device tcl {file_digest(tcl)}\n".encode())
    kit_h.update(f"tt lib {file_digest(kit.sc_lib('tt_025C_1v80'))}\n".encode())
    flow_subs = ["Makefile", "scripts", "util"] + (["settings.mk"] if (fh / "settings.mk").is_file() else [])
    return {
        "source": sha(text),
        "config": config_digest(design, text)[0],
        "command": sha(f"NUM_CORES={cores} DETAILED_ROUTE_END_ITERATION={block._end_iteration(design)}"),
        "platform": _tree_digest(fh / "platforms", ["sky130hd"]),
        "flow": _tree_digest(fh, flow_subs),
        "kit": kit_h.hexdigest(),
        "tools": sha(json.dumps(tool_versions(), sort_keys=True)),
        "signoff": sha(signoff_code()),
    }


def key_of(parts: dict[str, str]) -> str:
    h = hashlib.sha256()
    for p in PARTS:
        h.update(f"{p} {parts[p]}\n".encode())
    return h.hexdigest()[:KEY_LEN]


def key(design: str, cores: int) -> str:
    return key_of(key_parts(design, cores))


# ----------------------------------------------------------------------------- reading
def _whole(v) -> bool:
    return isinstance(v, int) and not isinstance(v, bool) and v >= 0


def _number(v) -> bool:
    return isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v)


def _strs(v) -> bool:
    return isinstance(v, list) and all(isinstance(x, str) for x in v)


def shape_problems(d, design: str) -> list[str]:
    """What a fixture of `design` lacks or holds of the wrong kind (empty: its shape is right)."""
    bad = []

    def need(where: str, ok: bool, what: str):
        if not ok:
            bad.append(f"{where}: {what}")

    if not isinstance(d, dict):
        return ["not a JSON object"]
    need("design", d.get("design") == design, f"not {design!r}")
    need("variant", d.get("variant") == "kit", "not 'kit'")
    need("key", isinstance(d.get("key"), str) and re.fullmatch(rf"[0-9a-f]{{{KEY_LEN}}}", d["key"]) is not None,
         f"not {KEY_LEN} hex digits")
    need("parts", isinstance(d.get("parts"), dict) and set(d["parts"]) == set(PARTS)
         and all(isinstance(v, str) for v in d["parts"].values()), f"not a digest of each of {PARTS}")
    run = d.get("run")
    if not isinstance(run, dict):
        bad.append("run: missing")
    else:
        for k in ("nproc", "cores"):
            need(f"run.{k}", _whole(run.get(k)) and run.get(k) >= 1, "not a whole number >= 1")
        for k in ("tree", "command"):
            need(f"run.{k}", isinstance(run.get(k), str) and run[k], "missing")
    fl = d.get("flow")
    if not isinstance(fl, dict):
        bad.append("flow: missing")
    else:
        need("flow.returncode", isinstance(fl.get("returncode"), int) and not isinstance(fl["returncode"], bool),
             "not a whole number")
        need("flow.ok", isinstance(fl.get("ok"), bool), "not true or false")
        ex = fl.get("excerpts")
        ok = isinstance(ex, dict) and _strs(ex.get("flow.log")) and isinstance(ex.get("logs"), dict) \
            and all(_strs(v) for v in ex["logs"].values()) and "5_2_route.log" in ex["logs"] \
            and isinstance(ex.get("reports"), dict) and isinstance(ex["reports"].get("5_route_drc.rpt"), str)
        need("flow.excerpts", ok, "not the lines of flow.log, of each log (5_2_route.log among them) and "
                                  "5_route_drc.rpt")
    so = d.get("signoff")
    if not isinstance(so, dict):
        return bad + ["signoff: missing"]
    for deck in ("magic", "klayout"):
        r = so.get(deck)
        need(f"signoff.{deck}.count", isinstance(r, dict) and _whole(r.get("count")), "not a whole number")
        need(f"signoff.{deck}.summary", isinstance(r, dict) and isinstance(r.get("summary"), str), "missing")
    lvs = so.get("lvs")
    need("signoff.lvs", isinstance(lvs, dict) and isinstance(lvs.get("match"), bool) and _strs(lvs.get("problems")),
         "not a match (true/false) and its problems")
    need("signoff.cells", isinstance(so.get("cells"), dict) and so["cells"]
         and all(_whole(v) for v in so["cells"].values()), "not a whole count per cell")
    for k in ("ours", "stand_ins"):
        need(f"signoff.{k}", isinstance(so.get(k), dict) and all(isinstance(v, str) for v in so[k].values()),
             "not instance -> cell")
    sta = so.get("sta")
    ok = isinstance(sta, dict) and all(isinstance(sta.get(k), str) for k in ("setup_corner", "hold_corner",
                                                                            "typical_corner")) \
        and isinstance(sta.get("corners"), dict) and sta["corners"]
    need("signoff.sta", ok, "not the corners' figures with setup, hold and typical corner")
    if ok:
        for c, v in sta["corners"].items():
            for q in ("setup", "hold", "power") + block.POWER_PARTS:
                need(f"signoff.sta.{c}.{q}", isinstance(v, dict) and _number(v.get(q)), "not a number")
            for q in ("slew_violations", "cap_violations", "fanout_violations"):
                need(f"signoff.sta.{c}.{q}", isinstance(v, dict) and _whole(v.get(q)), "not a whole number")
    blocks = [("signoff.figures", so.get("figures"))] + ([("rederived", d.get("rederived"))] if design in REDERIVED else [])
    for where, figs in blocks:
        if not isinstance(figs, dict):
            bad.append(f"{where}: missing")
            continue
        for k in block_report.KEYS:
            need(f"{where}.{k}", _number(figs.get(k)), "not a number")
    return bad


def read(design: str, where: Path | None = None) -> dict:
    """The fixture of `design`, its shape checked (not its key); missing or garbled: FixtureError."""
    p = Path(where or path(design))
    if not p.exists():
        raise FixtureError(f"{p} is missing: the {design} kit flow's figures are not committed; {_fix(design)}")
    try:
        d = json.loads(p.read_text())
    except (ValueError, UnicodeDecodeError) as e:
        raise FixtureError(f"{p} is not JSON ({e}); {_fix(design)}") from None
    bad = shape_problems(d, design)
    if bad:
        raise FixtureError(f"{p} is garbled: {'; '.join(bad[:6])}; {_fix(design)}")
    return d


def stale(design: str, fx: dict, where: Path | None = None) -> str | None:
    """None when the fixture's key is today's (at the cores it records), else the error's text naming
    the design, the file and the parts of the inputs that changed."""
    now = key_parts(design, fx["run"]["cores"])
    if key_of(now) == fx["key"]:
        return None
    changed = [p for p in PARTS if fx["parts"].get(p) != now[p]] or ["none of the recorded parts (the key itself)"]
    return (f"{where or path(design)}: stale for {design}: it records key {fx['key']}, today's inputs give "
            f"{key_of(now)} (changed: {', '.join(changed)}); {_fix(design)}")


def load(design: str, where: Path | None = None) -> dict:
    """The fixture, read and checked current: FixtureError when missing, garbled or stale."""
    fx = read(design, where)
    msg = stale(design, fx, where)
    if msg:
        raise FixtureError(msg)
    return fx


# ----------------------------------------------------------------------------- the run, recorded
@dataclass
class Drc:
    """A DRC result as recorded: its count and summary (drc.DrcResult's)."""
    count: int
    text: str
    errors: list = field(default_factory=list)

    def summary(self) -> str:
        return self.text


@dataclass
class Lvs:
    match: bool
    problems: list = field(default_factory=list)

    def __bool__(self) -> bool:
        return self.match


@dataclass
class FlowRecord:
    """A kit flow as its fixture records it, with block.Flow's names for what the gates read: run,
    logs and reports hold the committed excerpts; config and source_verilog are today's kit variant
    (the key covers them)."""
    design: str
    variant: str
    run: Path
    config: Path
    source_verilog: Path
    cores: int
    returncode: int
    ok: bool
    seconds: float = 0.0

    @property
    def logs(self) -> Path:
        return self.run / "logs"

    @property
    def reports(self) -> Path:
        return self.run / "reports"


@dataclass
class SignoffRecord:
    """A kit flow's sign-off as its fixture records it (block.Signoff's names): `kept` and `source`
    are judged today (block.kit_cell_problems on the recorded instances against today's source)."""
    flow: FlowRecord
    magic: Drc
    klayout: Drc
    lvs: Lvs
    sta: dict
    ours: dict
    cells: Counter
    stand_ins: dict
    source: dict
    kept: list
    figures: dict

    def summary(self) -> dict:
        return {"magic_drc": self.magic.count, "klayout_drc": self.klayout.count, "lvs_match": self.lvs.match,
                "lvs_problems": list(self.lvs.problems), "kept_cell_problems": list(self.kept),
                "timing_problems": block.timing_met(self.sta), "our_cells": len(self.ours)}


def view(fx: dict, folder: Path) -> tuple[FlowRecord, SignoffRecord]:
    """The fixture as a flow and its sign-off, the excerpts written into `folder` (fresh) and today's
    kit variant beside them."""
    design = fx["design"]
    if folder.exists():
        shutil.rmtree(folder)
    (folder / "logs").mkdir(parents=True)
    (folder / "reports").mkdir()
    ex = fx["flow"]["excerpts"]
    (folder / "flow.log").write_text("".join(ln + "\n" for ln in ex["flow.log"]))
    for name, lines in ex["logs"].items():
        if "/" in name or not name.endswith(".log"):
            raise FixtureError(f"{path(design)}: log name {name!r} is not a log of the flow; {_fix(design)}")
        (folder / "logs" / name).write_text("".join(ln + "\n" for ln in lines))
    (folder / "reports" / "5_route_drc.rpt").write_text(ex["reports"]["5_route_drc.rpt"])
    cfg, src = block._kit_variant(design, block._kit_source(design), folder)
    flow = FlowRecord(design, "kit", folder, cfg, src, fx["run"]["cores"], fx["flow"]["returncode"], fx["flow"]["ok"],
                      float(fx["run"].get("flow_s", 0.0)))
    s = fx["signoff"]
    source = block.source_instances(src)
    eq = {c: block.kit_equivalents(c) for c in block.our_cells(block.source_verilog(design))}
    so = SignoffRecord(flow, Drc(s["magic"]["count"], s["magic"]["summary"], s["magic"].get("errors", [])),
                       Drc(s["klayout"]["count"], s["klayout"]["summary"], s["klayout"].get("errors", [])),
                       Lvs(s["lvs"]["match"], list(s["lvs"]["problems"])), s["sta"], dict(s["ours"]),
                       Counter(s["cells"]), dict(s["stand_ins"]), source,
                       block.kit_cell_problems(source, dict(s["stand_ins"]), eq),
                       {k: float(v) for k, v in s["figures"].items()})
    return flow, so


def record(flow: block.Flow, so: block.Signoff, derived: dict | None) -> dict:
    """What a fixture holds of a kit run (module docstring): the excerpts of the logs the gates read,
    the sign-off's figures, the final netlist's cells and its instances of kit equivalents of ours."""
    def lines(p: Path) -> list[str]:          # paths written from $RUN, $REPO, $FLOW_HOME, $PDK_ROOT
        return [_norm(ln, flow.run) for ln in p.read_text(errors="replace").splitlines() if EXCERPT.search(ln)]
    rpt = flow.reports / "5_route_drc.rpt"
    rpt_text = _norm(rpt.read_text(errors="replace"), flow.run) if rpt.exists() else "(no 5_route_drc.rpt)"
    kit_eq = {k for c in block.our_cells(block.source_verilog(flow.design)) for k in block.kit_equivalents(c)}
    final = block.instances(so.ref_v)
    out = {
        "flow": {"returncode": flow.returncode, "ok": flow.ok,
                 "excerpts": {"flow.log": [ln for ln in lines(flow.run / "flow.log") if ln.startswith("[ERROR")],
                              "logs": {p.name: lines(p) for p in sorted(flow.logs.glob("*.log"))},
                              "reports": {"5_route_drc.rpt": rpt_text[:REPORT_MAX]}}},
        "signoff": {
            "magic": {"count": so.magic.count, "summary": so.magic.summary(),
                      "errors": [list(e) for e in so.magic.errors[:ERRORS_MAX]]},
            "klayout": {"count": so.klayout.count, "summary": so.klayout.summary(),
                        "errors": [list(e) for e in so.klayout.errors[:ERRORS_MAX]]},
            "lvs": {"match": bool(so.lvs.match), "problems": [_norm(x, flow.run) for x in so.lvs.problems]},
            "cells": dict(sorted(so.cells.items())),
            "ours": dict(sorted(so.ours.items())),
            "stand_ins": {i: c for i, c in sorted(final.items()) if c in kit_eq},
            "sta": so.sta,
            "figures": dict(so.figures)},
    }
    if derived is not None:
        out["rederived"] = {k: float(v) for k, v in derived.items()}
    return out


# ----------------------------------------------------------------------------- writing
def write(design: str, cores: int | None = None, command: str = "", log=print, where: Path | None = None) -> Path:
    """Run the kit flow of `design` and its sign-off as the tests did (block.run_flow, block.signoff,
    blockcheck.rederive for REDERIVED) and write its fixture; the key is taken before the run and
    again after it (an input changed meanwhile: an error, nothing written)."""
    cores = block.flow_cores(design) if cores is None else cores
    parts = key_parts(design, cores)
    flow = block.run_flow(design, "kit", cores=cores)
    log(f"{design} kit flow: {'ok' if flow.ok else 'FAILED'} in {flow.seconds:.1f} s on {cores} core(s) ({flow.run})")
    if not flow.ok:
        raise FixtureError(f"the {design} kit flow did not complete (exit {flow.returncode}); see {flow.run}/flow.log; "
                           "nothing was written")
    so = block.signoff(flow)
    derived = None
    if design in REDERIVED:
        if str(paths.TESTS) not in sys.path:
            sys.path.insert(0, str(paths.TESTS))
        import blockcheck
        derived = blockcheck.rederive(so)
    after = key_parts(design, cores)
    if after != parts:
        raise FixtureError(f"the inputs of the {design} kit flow changed while it ran "
                           f"({', '.join(p for p in PARTS if after[p] != parts[p])}); nothing was written")
    tree = (flow.run / "tree.txt").read_text().strip() if (flow.run / "tree.txt").exists() else "unknown"
    data = {"what": f"the {design} block in kit cells through OpenROAD-flow-scripts and its sign-off, as "
                    "recorded by viafinger/signoff/kit_flows.py (make test reads it instead of running the flow)",
            "design": design, "variant": "kit", "key": key_of(parts), "parts": parts,
            "run": {"tree": tree, "nproc": block.nproc(), "cpu_count": os.cpu_count() or 0, "cores": cores,
                    "command": command or f"{WRITER} --design {design}",
                    "flow_s": round(flow.seconds, 1), "signoff_s": {k: round(v, 1) for k, v in so.seconds.items()},
                    "tools": tool_versions()}}
    data.update(record(flow, so, derived))
    p = Path(where or path(design))
    p.parent.mkdir(parents=True, exist_ok=True)
    tmp = p.with_name(p.name + ".tmp")
    tmp.write_text(json.dumps(data, indent=1, sort_keys=True) + "\n")
    read(design, tmp)
    tmp.replace(p)
    return p


def main(argv: list[str] | None = None) -> int:
    from ..errors import guarded
    ap = argparse.ArgumentParser(prog=WRITER, description=__doc__.split("\n")[0])
    ap.add_argument("--design", action="append", choices=DESIGNS, help="only this design (repeatable; default both)")
    ap.add_argument("--full", action="store_true", help="run the flows even when the fixture's key is current")
    ap.add_argument("--cores", type=int, default=None,
                    help="NUM_CORES of csacc6's kit flow (default: the count its fixture records, without one "
                         "BLOCK_CORES as make test ran it; dense always block.DESIGN_CORES)")
    a = ap.parse_args(argv)
    command = " ".join([WRITER] + (argv if argv is not None else sys.argv[1:]))

    def go():
        out = []
        for d in a.design or DESIGNS:
            try:
                fx, err = read(d), None
            except FixtureError as e:
                fx, err = None, str(e)
            # the cores: the fixed count of a design (block.DESIGN_CORES), else --cores, else the count the
            # fixture records, else BLOCK_CORES (block.flow_cores, as make test ran the flow)
            if d in block.DESIGN_CORES or (a.cores is None and fx is None):
                cores = block.flow_cores(d)
            else:
                cores = a.cores if a.cores is not None else fx["run"]["cores"]
            if not a.full:
                msg = err if fx is None else (stale(d, fx) if fx["run"]["cores"] == cores else
                                              f"{path(d)} records {fx['run']['cores']} core(s), this run {cores}")
                if msg is None:
                    print(f"{path(d)}: current (--full runs the flow again)")
                    continue
                print(f"running the {d} kit flow again: {msg}", flush=True)
            out.append(write(d, cores, command, log=lambda s: print(s, flush=True)))
        return out
    res, code = guarded(go)
    for p in res or []:
        print(p)
    return code


if __name__ == "__main__":
    sys.exit(main())
