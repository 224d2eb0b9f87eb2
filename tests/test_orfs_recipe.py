"""The library as a user takes it into OpenROAD-flow-scripts: views/orfs/viafinger_hd.mk.

Without the flow (make's own expansion, as the flow reads the variables):
  the fragment's views are the library's (every registered cell's LEF, our Liberty at the
  platform's typical corner, VIAFINGER_HD_LIB_<KEY> per spec corner, the library GDS, the
  floorplan hook, the adder map); its DONT_USE_CELLS is exactly the kit cells with the
  function of one of ours (truth tables of the kit Liberty) that the platform does not list
  already; block/csacc6 takes every one of these from the fragment; bad input (VIAFINGER_HD
  unset, not a clone, another platform, the GDS not built yet) stops make with a clear
  error, and the whole flow with it before anything is written; included by its own path
  it finds its clone itself.
report_equiv_cells (OpenROAD reading the kit tech and cell LEFs, our LEFs, the kit tt Liberty
  and a tt Liberty our writer makes in a temporary folder with a made-up second drive,
  viafinger_hd__fa_2: fa_1's numbers under the name of a registered fa_2, its footprint the
  registry's): fa_1's equivalents are fa_1 and fa_2 (plain, once the fragment's DONT_USE_CELLS
  is applied, and with -match_cell_footprint) and nothing of another function; a made-up cell
  of fa's function under another footprint is an equivalent only without footprint matching.
The recipe: tests/cases/orfs/ (tiny.v, tiny.sdc, config.mk whose viafinger_hd lines are the
  README's three) written into a temporary folder outside the repository and run through
  the whole flow as a user would (make -f $FLOW_HOME/Makefile DESIGN_CONFIG=... WORK_HOME=...,
  NUM_CORES=1, OR_SEED the spec's, detailed routing limited by count): each of our
  instances kept, the adders Yosys extracts on our fa_1 / ha_1, no cell of the fragment's
  DONT_USE_CELLS in the final netlist, each of our cells in the final GDS with the library
  GDS's layout (ADDITIONAL_GDS merged), and in the final design report_equiv_cells of each of
  our cells is that cell alone (the kit equivalents dont_use, no other drive yet).
"""
from __future__ import annotations

import dataclasses
import os
import re
import shutil
import subprocess
import time
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from viafinger import cells, kit, paths, spec
from viafinger.signoff import block
from viafinger.spec import corner, corner_keys
from viafinger.views import liberty as vlib

pytestmark = pytest.mark.xdist_group("orfs_recipe")

FRAGMENT = paths.VIEWS / "orfs" / "viafinger_hd.mk"
HOOK = paths.VIEWS / "orfs" / "viafinger_hd_pre_floorplan.tcl"
ADDER_MAP = paths.VIEWS / "orfs" / "viafinger_hd_adders.v"
CASES = paths.CASES / "orfs"
CLONE_MARK = "@VIAFINGER_HD@"              # the clone's path in tests/cases/orfs/config.mk
README_CLONE = "/path/to/viafinger-adders"  # ... and in the README's three lines
DESIGN = "tiny"
NAMES = cells.names()                     # the registered cells (before any made-up one)


def _tt_name() -> str:
    return corner("tt")["name"]


def _env(extra: dict | None = None) -> dict:
    """The environment a user's make runs in: the kit, /tmp, one thread; our build folder
    only where it is not the clone's own build/ (VIAFINGER_BUILD elsewhere)."""
    env = {k: v for k, v in os.environ.items() if k not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    env.update(TMPDIR="/tmp", OMP_NUM_THREADS="1", PDK_ROOT=str(kit.pdk_root()),
               PYTHON_EXE=env.get("PYTHON_EXE", "/usr/bin/python3"))
    for k in ("VIAFINGER_REPO", "VIAFINGER_HD", "VIAFINGER_HD_BUILD"):
        env.pop(k, None)
    if paths.BUILD.resolve() != (paths.REPO / "build").resolve():
        env["VIAFINGER_HD_BUILD"] = str(paths.BUILD)
    env.update(extra or {})
    return env


def _values(config: Path, names: list[str], platform: bool = False, env: dict | None = None) -> dict[str, str]:
    """make's expansion of `names` from `config` (after the platform's config.mk with platform=True)."""
    printer = "\n".join(f"$(info VF[{n}]=$({n}))" for n in names) + "\nall: ;@:\n"
    e = _env(env)
    if platform:
        e["PLATFORM_DIR"] = str(block.flow_home() / "platforms" / "sky130hd")
        printer = "include $(PLATFORM_DIR)/config.mk\n" + printer
    p = subprocess.run(["make", "--no-print-directory", "-s", "-f", str(config), "-f", "-", "all"],
                       input=printer, capture_output=True, text=True, env=e, cwd=config.parent)
    assert p.returncode == 0, f"make could not read {config}: {p.stderr[:800]}"
    return {m.group(1): m.group(2).strip() for m in re.finditer(r"^VF\[(\w+)\]=(.*)$", p.stdout, re.M)}


def _user_config(d: Path, clone: Path = paths.REPO, lines: str | None = None) -> Path:
    """A design config with the README's three lines (the clone at `clone`), or `lines`."""
    d.mkdir(parents=True, exist_ok=True)
    cfg = d / "config.mk"
    body = lines if lines is not None else "\n".join(readme_lines()).replace(README_CLONE, str(clone))
    cfg.write_text("export DESIGN_NAME = frag\nexport PLATFORM = sky130hd\n" + body + "\n")
    return cfg


def readme_lines() -> list[str]:
    """The three lines the README tells a user to add (its first fenced block after the
    heading 'Using the library in OpenROAD-flow-scripts')."""
    text = (paths.REPO / "README.md").read_text()
    sec = text[text.index("## Using the library in OpenROAD-flow-scripts"):]
    block_text = re.search(r"```\n(.*?)```", sec, re.S).group(1)
    return [l for l in block_text.splitlines() if l.strip()]


# ----------------------------------------------------------------------------- the fragment

def test_readme_three_lines_are_the_recipes():
    lines = readme_lines()
    assert len(lines) == 3, lines
    assert lines[0] == f"export VIAFINGER_HD = {README_CLONE}"
    assert lines[1] == "include $(VIAFINGER_HD)/views/orfs/viafinger_hd.mk"
    cfg = [l for l in (CASES / "config.mk").read_text().splitlines() if l.strip() and not l.startswith("#")]
    mine = [l.replace(CLONE_MARK, README_CLONE) for l in cfg if "VIAFINGER_HD" in l]
    assert mine == lines, (mine, lines)
    # ... and beside them only the usual: name, platform, sources, constraints, die and core
    rest = {l.split("=")[0].replace("export", "").strip() for l in cfg if "VIAFINGER_HD" not in l}
    assert rest == {"DESIGN_NAME", "PLATFORM", "VERILOG_FILES", "SDC_FILE", "DIE_AREA", "CORE_AREA"}, rest


def test_fragment_sets_the_library_views(tmp_path):
    cfg = _user_config(tmp_path)
    keys = [corner(k)["key"].upper() for k in corner_keys()]
    v = _values(cfg, ["ADDITIONAL_LEFS", "ADDITIONAL_LIBS", "ADDITIONAL_GDS", "PRE_FLOORPLAN_TCL",
                      "ADDER_MAP_FILE", "LIB_FILES"] + [f"VIAFINGER_HD_LIB_{k}" for k in keys], platform=True)
    assert v["ADDITIONAL_LEFS"].split() == [str(paths.lef(n)) for n in cells.names()]
    assert v["ADDITIONAL_LIBS"].split() == [str(paths.liberty(_tt_name()))]
    # the platform's typical corner is the one our ADDITIONAL_LIBS is for
    kit_libs = [Path(l).name for l in v["LIB_FILES"].split() if Path(l).name.startswith(block.KIT_PREFIX)]
    assert kit_libs == [f"{block.KIT_PREFIX}{_tt_name()}.lib"], kit_libs
    for k in corner_keys():
        assert v[f"VIAFINGER_HD_LIB_{corner(k)['key'].upper()}"] == str(paths.liberty(corner(k)["name"]))
    assert v["ADDITIONAL_GDS"] == str(paths.library_gds())
    assert v["PRE_FLOORPLAN_TCL"] == str(HOOK)
    assert v["ADDER_MAP_FILE"] == str(ADDER_MAP)
    files = v["ADDITIONAL_LEFS"].split() + v["ADDITIONAL_LIBS"].split() + [v["ADDITIONAL_GDS"], str(HOOK),
                                                                            str(ADDER_MAP)]
    files += [v[f"VIAFINGER_HD_LIB_{k}"] for k in keys]
    assert all(Path(f).is_file() for f in files), [f for f in files if not Path(f).is_file()]


def test_fragment_appends_to_what_the_design_has(tmp_path):
    """A design's own LEF, Liberty, GDS and dont_use cells stay; its own floorplan hook runs
    after ours (ours then sources it)."""
    own = tmp_path / "own_hook.tcl"
    own.write_text("puts own\n")
    lines = (f"export ADDITIONAL_LEFS = /x/macro.lef\nexport ADDITIONAL_LIBS = /x/macro.lib\n"
             f"export ADDITIONAL_GDS = /x/macro.gds\nexport DONT_USE_CELLS = sky130_fd_sc_hd__buf_16\n"
             f"export PRE_FLOORPLAN_TCL = {own}\n" + "\n".join(readme_lines()).replace(README_CLONE, str(paths.REPO)))
    v = _values(_user_config(tmp_path, lines=lines), ["ADDITIONAL_LEFS", "ADDITIONAL_LIBS", "ADDITIONAL_GDS",
                                                      "DONT_USE_CELLS", "PRE_FLOORPLAN_TCL",
                                                      "VIAFINGER_HD_PRE_FLOORPLAN_TCL"])
    assert v["ADDITIONAL_LEFS"].split()[0] == "/x/macro.lef" and len(v["ADDITIONAL_LEFS"].split()) == 1 + len(cells.names())
    assert v["ADDITIONAL_LIBS"].split() == ["/x/macro.lib", str(paths.liberty(_tt_name()))]
    assert v["ADDITIONAL_GDS"].split() == ["/x/macro.gds", str(paths.library_gds())]
    assert v["DONT_USE_CELLS"].split()[0] == "sky130_fd_sc_hd__buf_16"
    assert v["PRE_FLOORPLAN_TCL"] == str(HOOK) and v["VIAFINGER_HD_PRE_FLOORPLAN_TCL"] == str(own)
    assert "VIAFINGER_HD_PRE_FLOORPLAN_TCL" in HOOK.read_text()


def test_fragment_dont_use_is_every_kit_equivalent(tmp_path):
    """The fragment's DONT_USE_CELLS (without the platform's) is exactly the kit cells with the
    function of one of our registered cells that the platform's config does not list."""
    cfg = _user_config(tmp_path)
    mine = _values(cfg, ["DONT_USE_CELLS"])["DONT_USE_CELLS"].split()
    allv = _values(cfg, ["DONT_USE_CELLS"], platform=True)["DONT_USE_CELLS"].split()
    platform = set(allv) - set(mine)
    derived = {k for n in cells.names() for k in block.kit_equivalents(n)}
    assert len(mine) == len(set(mine))
    assert set(mine) == derived - platform, (sorted(derived - platform - set(mine)), sorted(set(mine) - derived))
    assert derived <= set(allv)


def test_block_takes_its_views_from_the_fragment(tmp_path):
    """block/csacc6 includes the fragment and sets none of its variables itself: its views,
    dont_use cells and floorplan hook are the fragment's, each corner's Liberty ends with the
    fragment's VIAFINGER_HD_LIB_<KEY>."""
    base = block.config_path(block.DESIGN)
    assert "include $(VIAFINGER_HD)/views/orfs/viafinger_hd.mk" in base.read_text()
    names = ["ADDITIONAL_LEFS", "ADDITIONAL_LIBS", "ADDITIONAL_GDS", "DONT_USE_CELLS", "PRE_FLOORPLAN_TCL"]
    frag = _values(_user_config(tmp_path), names)
    mine = block.config_values(base, names)
    assert mine == frag
    cs = block.corner_setup(base)
    lib = _values(_user_config(tmp_path), [f"VIAFINGER_HD_LIB_{k.upper()}" for k in cs["corners"]])
    for k, c in cs["corners"].items():
        assert c["libs"][-1] == lib[f"VIAFINGER_HD_LIB_{k.upper()}"], (k, c["libs"])


@pytest.mark.parametrize("what", ["unset", "not_a_clone", "platform", "no_gds"])
def test_fragment_refuses_bad_input(what, tmp_path):
    """VIAFINGER_HD unset (make names the include it cannot find), a folder that is not a
    clone, another platform, no GDS yet (`make gds` not run): make stops, saying why."""
    lines = "\n".join(readme_lines()).replace(README_CLONE, str(paths.REPO))
    env = {}
    if what == "unset":
        lines, want = lines.replace(f"export VIAFINGER_HD = {paths.REPO}", ""), \
            "/views/orfs/viafinger_hd.mk: No such file or directory"
    elif what == "not_a_clone":
        lines = f"export VIAFINGER_HD = {tmp_path}\ninclude {FRAGMENT}\n"
        want = f"VIAFINGER_HD={tmp_path} is not a viafinger-adders clone"
    elif what == "platform":
        lines, want = "export PLATFORM = nangate45\n" + lines, "for platform sky130hd; PLATFORM is 'nangate45'"
    else:
        env = {"VIAFINGER_HD_BUILD": str(tmp_path / "nobuild")}
        want = f"no {tmp_path}/nobuild/gds/viafinger_hd.gds: run `make gds` in {paths.REPO} first"
    cfg = _user_config(tmp_path / "d", lines=lines)
    p = subprocess.run(["make", "-s", "-f", str(cfg), "-f", "-", "all"], input="all: ;@:\n",
                       capture_output=True, text=True, env=_env(env), cwd=cfg.parent)
    assert p.returncode != 0 and want in p.stderr, p.stderr


def test_fragment_by_its_own_path(tmp_path):
    """Included by its path without VIAFINGER_HD: the clone it is in."""
    v = _values(_user_config(tmp_path, lines=f"include {FRAGMENT}\n" + readme_lines()[2] + "\n"),
                ["VIAFINGER_HD", "ADDITIONAL_LIBS"])
    assert v == {"VIAFINGER_HD": str(paths.REPO), "ADDITIONAL_LIBS": str(paths.liberty(_tt_name()))}


@pytest.mark.parametrize("where", ["after", "empty_after", "no_third_line", "platform_default", "at_the_end"])
def test_fragment_stops_when_the_design_sets_its_own_adder_map(where, tmp_path):
    """The design's ADDER_MAP_FILE after its whole config (and the platform's) must be ours:
    the README's lines followed by a design's own ADDER_MAP_FILE (ORFS's gcd sets it empty
    after PLATFORM), the third line left out, or the platform's default map (as the platform's
    config.mk sets it when the design has none): make stops before any step, saying why and
    where the lines go. The lines at the end, after the design's own: it runs."""
    lines = "\n".join(readme_lines()).replace(README_CLONE, str(paths.REPO))
    own = f"export ADDER_MAP_FILE = {tmp_path / 'their_adders.v'}"
    body = {"after": lines + "\n" + own,
            "empty_after": lines + "\nexport ADDER_MAP_FILE :=",
            "no_third_line": "\n".join(lines.splitlines()[:2]),
            "platform_default": "\n".join(lines.splitlines()[:2]),
            "at_the_end": own + "\n" + lines}[where]
    cfg = _user_config(tmp_path / "d", lines=body)
    env = _env()
    pre = ""
    if where == "platform_default":
        env["PLATFORM_DIR"] = str(block.flow_home() / "platforms" / "sky130hd")
        pre = "include $(PLATFORM_DIR)/config.mk\n"
    p = subprocess.run(["make", "-s", "-f", str(cfg), "-f", "-", "all"], input=pre + "all: ;@echo ran\n",
                       capture_output=True, text=True, env=env, cwd=cfg.parent)
    if where == "at_the_end":
        assert p.returncode == 0 and p.stdout.strip() == "ran", p.stderr
        return
    got = {"after": str(tmp_path / "their_adders.v"), "empty_after": "", "no_third_line": "",
           "platform_default": str(block.flow_home() / "platforms" / "sky130hd" / "cells_adders_hd.v")}[where]
    assert p.returncode != 0 and "ran" not in p.stdout, p.stdout
    assert f"viafinger_hd: ADDER_MAP_FILE is '{got}' after the design's config.mk" in p.stderr, p.stderr
    assert "put the three lines at the end of config.mk" in p.stderr


def test_flow_stops_before_make_lib(tmp_path):
    """A fresh clone (its committed views, no build/): the design's flow stops at once with
    the fragment's error naming the GDS and `make gds`; nothing is written."""
    clone = tmp_path / "clone"
    clone.mkdir()
    (clone / "views").symlink_to(paths.VIEWS)
    d = _write_design(tmp_path / "design", clone)
    work = tmp_path / "work"
    env = _env()
    env.pop("VIAFINGER_HD_BUILD", None)
    p = subprocess.run(["make", "-f", str(block.flow_home() / "Makefile"), f"DESIGN_CONFIG={d / 'config.mk'}",
                        f"WORK_HOME={work}", "NUM_CORES=1", f"FLOW_HOME={block.flow_home()}"],
                       cwd=tmp_path, capture_output=True, text=True, env=env, stdin=subprocess.DEVNULL)
    assert p.returncode != 0
    want = f"no {clone}/build/gds/viafinger_hd.gds: run `make gds` in {clone} first"
    assert want in p.stderr, p.stderr[-1500:]
    assert not work.exists()


# ----------------------------------------------------------------------------- report_equiv_cells

def _equiv(script: list[str], run: Path, name: str) -> dict[tuple[str, bool], list[str]]:
    """Run OpenROAD on `script` (report_equiv_cells lines in it); per (cell, footprint
    matched) the cells it lists."""
    tcl = run / f"{name}.tcl"
    tcl.write_text("\n".join(script + ["exit"]) + "\n")
    p = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(tcl)], cwd=run, capture_output=True,
                       text=True, env=_env(), stdin=subprocess.DEVNULL)
    (run / f"{name}.log").write_text(p.stdout + p.stderr)
    assert p.returncode == 0 and "[ERROR" not in p.stdout + p.stderr, f"see {run / name}.log"
    out = {}
    for m in re.finditer(r"The following \d+ cells are equivalent to (\S+?)( with matching cell_footprint)?:\n"
                         r"=+\n.*?\n.*?\n=+\n(.*?)\n-+", p.stdout, re.S):
        out[(m.group(1), bool(m.group(2)))] = sorted(l.split()[0].lstrip("*") for l in m.group(3).splitlines())
    return out


def _kit_reads(run: Path, our_lefs: list[Path], libs: list[Path], top: str) -> list[str]:
    """Read the kit tech and cell LEF, `our_lefs`, the kit tt Liberty and `libs`; link a
    one-instance design of `top` (report_equiv_cells needs a linked design)."""
    fh = block.flow_home() / "platforms" / "sky130hd"
    v = run / "top.v"
    cd = cells.get(top)
    pins = ", ".join(f".{p}(n_{p})" for p in (*cd.inputs, *cd.outputs))
    v.write_text(f"module top ({', '.join('n_' + p for p in (*cd.inputs, *cd.outputs))});\n"
                 + "".join(f"  input n_{p};\n" for p in cd.inputs) + "".join(f"  output n_{p};\n" for p in cd.outputs)
                 + f"  {top} u0 ({pins});\nendmodule\n")
    return ([f"read_lef {{{kit.path('sc_techlef')}}}", f"read_lef {{{fh / 'lef' / 'sky130_fd_sc_hd_merged.lef'}}}"]
            + [f"read_lef {{{p}}}" for p in our_lefs]
            + [f"read_liberty {{{kit.sc_lib(_tt_name())}}}"] + [f"read_liberty {{{p}}}" for p in libs]
            + [f"read_verilog {{{v}}}", "link_design top"])


def _made_up_drive(run: Path, monkeypatch, name: str) -> tuple[Path, Path]:
    """The tt Liberty with a made-up cell `name` (registered as fa_1 under that name and
    drive; fa_1's numbers) written by our writer, and its LEF (fa_1's macro renamed)."""
    fa = cells.get("viafinger_hd__fa_1")
    drive = int(name.rsplit("_", 1)[1])
    monkeypatch.setitem(cells.REGISTRY, name, dataclasses.replace(fa, name=name, drive=drive))
    g = vlib.read(paths.liberty(_tt_name()))
    data = [vlib.cell_data(c) for c in g.find("cell")]
    one = next(d for d in data if d.name == fa.name)
    data.append(dataclasses.replace(one, name=name, footprint=cells.get(name).footprint))
    lib = vlib.write_library(run / f"{name}_{_tt_name()}.lib", "tt", data)
    lef = run / f"{name}.lef"
    lef.write_text(re.sub(rf"\b{fa.name}\b", name, paths.lef(fa.name).read_text()))
    return lib, lef


def test_report_equiv_cells_lists_a_second_drive(tmp_path, monkeypatch):
    """fa_1 and a made-up fa_2 (same footprint, from the registry): OpenROAD lists both as
    equivalents, with and without footprint matching, and nothing of another function."""
    lib, lef = _made_up_drive(tmp_path, monkeypatch, "viafinger_hd__fa_2")
    text = lib.read_text()
    assert text.count('cell_footprint : "viafinger_hd__fa";') == 2
    ours = [paths.lef(n) for n in NAMES] + [lef]
    dont_use = _values(_user_config(tmp_path / "d"), ["DONT_USE_CELLS"])["DONT_USE_CELLS"]
    script = _kit_reads(tmp_path, ours, [lib], "viafinger_hd__fa_1")
    script += [f"set_dont_use {{{dont_use}}}"]
    script += [f"report_equiv_cells {f}{c}" for c in sorted(set(NAMES) | {"viafinger_hd__fa_2"})
               for f in ("", "-match_cell_footprint ")]
    got = _equiv(script, tmp_path, "equiv_fa_2")
    print("\n".join(f"{k}: {v}" for k, v in sorted(got.items())))
    fam = ["viafinger_hd__fa_1", "viafinger_hd__fa_2"]
    for c in fam:
        assert got[(c, False)] == fam and got[(c, True)] == fam, got
    for c in NAMES:
        if c not in fam:
            assert got[(c, False)] == [c] and got[(c, True)] == [c], (c, got)


def test_report_equiv_cells_footprint_decides(tmp_path, monkeypatch):
    """A made-up cell of fa's function under another footprint (viafinger_hd__fa2_2): an
    equivalent by function only, not with -match_cell_footprint; before dont_use, the kit's
    full adders are equivalents by function, never by footprint."""
    lib, lef = _made_up_drive(tmp_path, monkeypatch, "viafinger_hd__fa2_2")
    assert 'cell_footprint : "viafinger_hd__fa2";' in lib.read_text()
    ours = [paths.lef(n) for n in NAMES] + [lef]
    script = _kit_reads(tmp_path, ours, [lib], "viafinger_hd__fa_1")
    script += ["report_equiv_cells viafinger_hd__fa_1", "report_equiv_cells -match_cell_footprint viafinger_hd__fa_1"]
    got = _equiv(script, tmp_path, "equiv_fa2_2")
    print(got)
    kit_fa = [k for k in block.kit_equivalents("viafinger_hd__fa_1")]
    assert set(got[("viafinger_hd__fa_1", False)]) >= {"viafinger_hd__fa_1", "viafinger_hd__fa2_2"}
    assert set(got[("viafinger_hd__fa_1", False)]) - {"viafinger_hd__fa_1", "viafinger_hd__fa2_2"} <= set(kit_fa)
    assert got[("viafinger_hd__fa_1", True)] == ["viafinger_hd__fa_1"]


# ----------------------------------------------------------------------------- the recipe

def _write_design(d: Path, clone: Path) -> Path:
    """tests/cases/orfs/ into `d`, the config's clone path filled in."""
    d.mkdir(parents=True, exist_ok=True)
    for f in ("tiny.v", "tiny.sdc"):
        shutil.copy(CASES / f, d / f)
    text = (CASES / "config.mk").read_text()
    assert text.count(CLONE_MARK) == 1
    (d / "config.mk").write_text(text.replace(CLONE_MARK, str(clone)))
    return d


@dataclasses.dataclass
class Recipe:
    design: Path
    work: Path
    returncode: int
    seconds: float
    log: Path

    @property
    def results(self) -> Path:
        return self.work / "results" / "sky130hd" / DESIGN / "base"

    @property
    def logs(self) -> Path:
        return self.work / "logs" / "sky130hd" / DESIGN / "base"


@pytest.fixture(scope="module")
def recipe(tmp_path_factory) -> Recipe:
    """The whole flow on the recipe design, in a temporary folder outside the repository."""
    root = tmp_path_factory.mktemp("orfs_recipe")
    assert not str(root.resolve()).startswith(str(paths.REPO.resolve()))
    d = _write_design(root / "design", paths.REPO)
    work = root / "work"
    fh = block.flow_home()
    cmd = ["make", "-f", str(fh / "Makefile"), f"DESIGN_CONFIG={d / 'config.mk'}", f"WORK_HOME={work}",
           "NUM_CORES=1", f"OR_SEED={spec.spec()['block']['or_seed']}",
           f"DETAILED_ROUTE_END_ITERATION={block.ROUTE_ITERATIONS}", f"FLOW_HOME={fh}"]
    t0 = time.monotonic()
    log = root / "flow.log"
    with open(log, "w") as f:
        p = subprocess.run(cmd, cwd=root, stdout=f, stderr=subprocess.STDOUT, env=_env(), stdin=subprocess.DEVNULL)
    r = Recipe(d, work, p.returncode, time.monotonic() - t0, log)
    print(f"recipe flow: {r.seconds:.0f} s on 1 core ({root})")
    return r


def test_recipe_flow_completes(recipe):
    assert recipe.returncode == 0, f"exit {recipe.returncode}; see {recipe.log}"
    for f in ("6_final.v", "6_final.gds", "6_final.odb", "6_final.def"):
        assert (recipe.results / f).exists(), f
    assert not re.search(r"^\[ERROR", recipe.log.read_text(), re.M)
    used = set()
    for lg in recipe.logs.glob("*.log"):
        used |= {int(n) for n in re.findall(r"Using (\d+) thread\(s\)", lg.read_text())}
    assert used == {1}, used
    route = (recipe.logs / "5_2_route.log").read_text()
    assert re.search(rf"-or_seed\s+{spec.spec()['block']['or_seed']}\b", route)
    counts = re.findall(r"Number of violations = (\d+)", route)
    assert counts and counts[-1] == "0"
    print(f"recipe flow: {recipe.seconds:.0f} s on 1 core")


def _final(recipe) -> dict[str, str]:
    return block.instances(recipe.results / "6_final.v")


def test_recipe_keeps_our_cells(recipe):
    """Each instance of ours written in tiny.v is in the final netlist with its cell; the
    behavioural add reached our fa_1 / ha_1 through the adder map; every registered cell is
    in the netlist."""
    assert recipe.returncode == 0
    src = block.source_instances(recipe.design / "tiny.v")
    final = _final(recipe)
    mine = {i: c for i, c in src.items() if c.startswith(block.OUR_PREFIX)}
    assert sorted(set(mine.values())) == cells.names()
    assert {i: final.get(i) for i in mine} == mine
    n = Counter(final.values())
    added = {c: n[c] - Counter(mine.values())[c] for c in ("viafinger_hd__fa_1", "viafinger_hd__ha_1")}
    print("our cells in the final netlist:", {c: k for c, k in sorted(n.items()) if c.startswith(block.OUR_PREFIX)})
    assert sum(added.values()) >= 1, f"the add reached none of our adders: {added}"


def test_recipe_uses_no_dont_use_cell(recipe):
    assert recipe.returncode == 0
    dont = set(_values(recipe.design / "config.mk", ["DONT_USE_CELLS"], platform=True)["DONT_USE_CELLS"].split())
    assert {k for eq in (block.kit_equivalents(n) for n in cells.names()) for k in eq} <= dont
    used = set(_final(recipe).values())
    assert not used & dont, sorted(used & dont)


def test_recipe_gds_holds_our_layout(recipe):
    """6_final.gds: each of our cells the netlist uses, layer by layer the library GDS's cell
    (ADDITIONAL_GDS merged, not an empty abstract)."""
    assert recipe.returncode == 0
    fin, lib = db.Layout(), db.Layout()
    fin.read(str(recipe.results / "6_final.gds"))
    lib.read(str(paths.library_gds()))
    used = sorted({c for c in _final(recipe).values() if c.startswith(block.OUR_PREFIX)})
    assert used == cells.names()
    top = fin.cell(DESIGN)
    placed = Counter(fin.cell(i.cell_index).name for i in top.each_inst())
    for c in used:
        assert placed[c] >= 1, c
        a, b = fin.cell(c), lib.cell(c)
        assert a is not None and b is not None and not a.is_empty(), c
        layers = {(li.layer, li.datatype) for ly in (fin, lib) for li in ly.layer_infos()}
        for l, dt in sorted(layers):
            ra = db.Region(a.begin_shapes_rec(fin.layer(l, dt)))
            rb = db.Region(b.begin_shapes_rec(lib.layer(l, dt)))
            assert (ra ^ rb).is_empty(), (c, l, dt)


def test_recipe_equiv_cells_and_dont_use(recipe):
    """In the final design, with the flow's LEFs, Liberty and DONT_USE_CELLS: each of our
    cells' equivalents are that cell alone, plain (the kit's dont_use) and footprint-matched."""
    assert recipe.returncode == 0
    cfg = recipe.design / "config.mk"
    v = _values(cfg, ["LIB_FILES", "DONT_USE_CELLS", "TECH_LEF", "SC_LEF", "ADDITIONAL_LEFS"], platform=True)
    script = [f"read_lef {{{p}}}" for p in [v["TECH_LEF"], v["SC_LEF"], *v["ADDITIONAL_LEFS"].split()]]
    script += [f"read_liberty {{{p}}}" for p in v["LIB_FILES"].split()]
    script += [f"read_def {{{recipe.results / '6_final.def'}}}", f"set_dont_use {{{v['DONT_USE_CELLS']}}}"]
    script += [f"report_equiv_cells {f}{c}" for c in cells.names() for f in ("", "-match_cell_footprint ")]
    got = _equiv(script, recipe.work, "equiv_final")
    print("\n".join(f"{k}: {x}" for k, x in sorted(got.items())))
    for c in cells.names():
        assert got[(c, False)] == [c] and got[(c, True)] == [c], (c, got)


# ----------------------------------------------------------------------------- the fragment edited
def _edited_fragment(tmp_path: Path, old: str, new: str, monkeypatch) -> Path:
    """A copy of the fragment with `old` (once in it) replaced by `new`; the README's lines
    read by the tests below include that copy by its path (VIAFINGER_HD still the clone)."""
    import sys
    text = FRAGMENT.read_text()
    assert text.count(old) == 1, old
    copy = tmp_path / "edited" / "viafinger_hd.mk"
    copy.parent.mkdir(parents=True, exist_ok=True)
    copy.write_text(text.replace(old, new))
    real = readme_lines()
    lines = [ln.replace("$(VIAFINGER_HD)/views/orfs/viafinger_hd.mk", str(copy)) for ln in real]
    assert lines != real
    monkeypatch.setattr(sys.modules[__name__], "readme_lines", lambda: lines)
    return copy


def _kit_line(cell: str) -> str:
    """The fragment's line that lists kit cell `cell` (the lists are one or more per line)."""
    (ln,) = [ln for ln in FRAGMENT.read_text().splitlines()
             if re.search(rf"(^|\s){re.escape(cell)}(\s|$)", ln) and not ln.lstrip().startswith("#")]
    return ln


# one kit equivalent of each of our cells' functions (each list of the fragment)
ONE_EACH = ["sky130_fd_sc_hd__fa_2", "sky130_fd_sc_hd__ha_4", "sky130_fd_sc_hd__maj3_1", "sky130_fd_sc_hd__xor2_2",
            "sky130_fd_sc_hd__clkinv_8"]


@pytest.mark.parametrize("kit_cell", ONE_EACH)
def test_fragment_without_one_kit_equivalent_fails_naming_it(kit_cell, tmp_path, monkeypatch):
    """The fragment with one kit equivalent left out of its DONT_USE_CELLS (one item short),
    the others as committed: test_fragment_dont_use_is_every_kit_equivalent fails naming that
    cell alone."""
    derived = {k for n in cells.names() for k in block.kit_equivalents(n)}
    assert kit_cell in derived
    line = _kit_line(kit_cell)
    _edited_fragment(tmp_path, line, re.sub(rf"(?<!\S){re.escape(kit_cell)}(?!\S)", "", line), monkeypatch)
    with pytest.raises(AssertionError) as e:
        test_fragment_dont_use_is_every_kit_equivalent(tmp_path / "d")
    assert f"([{kit_cell!r}], [])" in str(e.value), str(e.value)[:600]


def test_fragment_with_one_kit_cell_more_fails_naming_it(tmp_path, monkeypatch):
    """One item past on the other side: a kit cell of no function of ours (xnor2_1, an inverted
    xor2) added to the fragment's list: the comparison fails naming it alone."""
    line = _kit_line("sky130_fd_sc_hd__xor2_4")
    _edited_fragment(tmp_path, line, line.replace("sky130_fd_sc_hd__xor2_4", "sky130_fd_sc_hd__xor2_4 "
                                                  "sky130_fd_sc_hd__xnor2_1"), monkeypatch)
    with pytest.raises(AssertionError) as e:
        test_fragment_dont_use_is_every_kit_equivalent(tmp_path / "d")
    assert "([], ['sky130_fd_sc_hd__xnor2_1'])" in str(e.value), str(e.value)[:600]


@pytest.mark.parametrize("cell", NAMES)
def test_fragment_without_one_cell_fails_naming_its_lef(cell, tmp_path, monkeypatch):
    """The fragment with one of our cells left out of VIAFINGER_HD_CELLS (its LEF missing from
    ADDITIONAL_LEFS), the others as committed: test_fragment_sets_the_library_views fails,
    the LEF of that cell alone missing."""
    text = FRAGMENT.read_text()
    m = re.search(r"^VIAFINGER_HD_CELLS = (?:.*\\\n)*.*$", text, re.M)
    block_text = m.group(0)
    assert re.search(rf"(?<!\S){cell}(?!\S)", block_text)
    _edited_fragment(tmp_path, block_text, re.sub(rf"(?<!\S){cell}(?!\S)", "", block_text), monkeypatch)
    with pytest.raises(AssertionError) as e:
        test_fragment_sets_the_library_views(tmp_path / "d")
    assert "ADDITIONAL_LEFS" in str(e.traceback[-1].statement), str(e.value)[:600]
    got = _values(_user_config(tmp_path / "e"), ["ADDITIONAL_LEFS"], platform=True)["ADDITIONAL_LEFS"].split()
    want = [str(paths.lef(n)) for n in NAMES]
    assert sorted(set(want) - set(got)) == [str(paths.lef(cell))] and set(got) <= set(want), got


def test_fragment_with_one_cell_more_fails(tmp_path, monkeypatch):
    """One item past on the other side: a cell that is not registered (viafinger_hd__fa_2)
    added to VIAFINGER_HD_CELLS: test_fragment_sets_the_library_views fails on its LEF."""
    old = "viafinger_hd__maj3_1 viafinger_hd__xor2_1\n"
    _edited_fragment(tmp_path, old, "viafinger_hd__maj3_1 viafinger_hd__xor2_1 viafinger_hd__fa_2\n", monkeypatch)
    with pytest.raises(AssertionError) as e:
        test_fragment_sets_the_library_views(tmp_path / "d")
    assert "ADDITIONAL_LEFS" in str(e.traceback[-1].statement), str(e.value)[:600]
    got = _values(_user_config(tmp_path / "e"), ["ADDITIONAL_LEFS"], platform=True)["ADDITIONAL_LEFS"].split()
    want = [str(paths.lef(n)) for n in NAMES]
    assert sorted(set(got) - set(want)) == [str(paths.VIEWS / "lef" / "viafinger_hd__fa_2.lef")], got
    assert set(want) <= set(got)
