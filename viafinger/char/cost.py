"""The cost of characterization and of its checks: counted, measured and projected (`make cost`).

A benchmark that prints figures (reports/cost.md), never a timed test.

Counted, per cell and corner, in transients (one ngspice `tran` each):
* characterization (`make lib`, and CI's reproduction, which re-runs it per cell and corner):
  the NLDM tables (every arc x index_1 x index_2), the max_capacitance search, the pin
  capacitance runs (one per input) and the input pin power runs (every input change that
  switches no output, at every index_1); the leakage operating points are listed beside them;
* the independent Liberty bench (tests/bench): its own count of the transients it runs
  (bench.transients(), read from its session scripts);
* the report bench (tests/report_bench): one transient per side vector of ours at tt and at
  ss (both comparison loads, two instances in one transient) and one per side vector for
  max_capacitance at compare.MAXCAP_CORNER, plus the kit cell's fixed sample (its figures
  are a committed fixture: tests/report_bench/kit_fixtures.py): one timing group's side
  vectors per corner and one side vector per output for max_capacitance;
* CI's reproduction of the Liberty (viafinger/char/repro.py): the full characterization for
  a cell within REPRO['full_max_transients'], else the fixed list;
For a registered cell the counts come from the engines' own code (build_session and the
benches); for every cell of the plan (viafinger/plan.yaml `cells`) the same counts
follow from its function alone (model_counts()), and tests/test_cost.py checks that the two
agree on every registered cell.  The max_capacitance search is data-dependent: its count is
modelled (rounds 1-3 exactly, then one settling round: every combination at the rounded
load and the steering subset one step above).

Measured on this host, per registered cell, from one short run each (at tt): the CPU seconds
of one characterizer transient and of one bench transient (ngspice's own accounting of a
5-transient session, `rusage all`: the analysis apart from the model load), the bench's model
load per process, and the report bench's CPU per side-vector transient and per
max_capacitance transient (the difference of its runs over its first 1 and 3 (2) side vectors).  A planned cell not yet drawn takes a drawn
cell's figure times its stated factor (`cpu_like`, `cpu_times`, `cpu_basis` in the plan).

Projected: the CPU seconds of `make lib`'s Liberty (3 corners) and of make test's
characterization modules (the reproduction, the bench with its model-identity check, the
report bench), for today's cells and for the planned core, and their wall time on 2 cores
(CPU / 2: the workers share the modules per cell and corner; never less than the largest
single group).  Nothing here is a gate: the figures depend on the host.
"""
from __future__ import annotations

import argparse
import importlib.util
import itertools
import os
import resource
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path
from types import SimpleNamespace

from .. import cells, paths, plan
from ..errors import BadInput, ViafingerError, guarded
from ..spec import corner as spec_corner
from ..spec import corner_keys, spec
from ..views import liberty as vlib
from . import characterize, compare, models

REPORT = paths.REPORTS / "cost.md"
PROBE_POINTS = ((3, 3), (0, 0), (6, 6), (0, 6), (6, 0))   # (index_1, index_2): first the reference
CORES = 2


# ----------------------------------------------------------------------------- the plan
@dataclass(frozen=True)
class Planned:
    name: str
    inputs: tuple
    outputs: dict
    kit: str | None
    cpu_like: str | None = None
    cpu_times: float = 1.0
    cpu_basis: str = ""

    @property
    def registered(self) -> bool:
        return self.name in cells.names()


def _truth(func: str, inputs) -> tuple:
    ast = vlib.parse_function(func)
    return tuple(vlib.evaluate(ast, dict(zip(inputs, bits))) for bits in itertools.product((0, 1), repeat=len(inputs)))


def _plan_entry(d: dict) -> Planned:
    name = d.get("name")
    if not name:
        raise BadInput(f"planned entry without a name: {d}")
    ins = tuple(d.get("inputs") or ())
    outs = dict(d.get("outputs") or {})
    if not ins or not outs:
        raise BadInput(f"planned cell {name}: no inputs or no outputs")
    for o, f in outs.items():
        try:
            ast = vlib.parse_function(str(f))
        except Exception as e:                     # the parser's own error, named
            raise BadInput(f"planned cell {name}: output {o} has an unknown function {f!r} ({e})") from None
        unknown = vlib.function_vars(ast) - set(ins)
        if unknown:
            raise BadInput(f"planned cell {name}: output {o} has an unknown function {f!r}: "
                           f"pins {sorted(unknown)} are not its inputs {list(ins)}")
        tt = _truth(str(f), ins)
        if len(set(tt)) < 2:
            raise BadInput(f"planned cell {name}: output {o} = {f!r} is constant")
    p = Planned(name, ins, outs, d.get("kit"), d.get("cpu_like"), float(d.get("cpu_times", 1.0)),
                str(d.get("cpu_basis", "")))
    if p.registered:
        cd = cells.get(name)
        if tuple(cd.inputs) != ins or set(cd.outputs) != set(outs) or any(
                _truth(cd.outputs[o], ins) != _truth(outs[o], ins) for o in outs):
            raise BadInput(f"planned cell {name}: its function differs from the registered cell's "
                           f"({dict(cd.outputs)} over {list(cd.inputs)})")
    elif not p.cpu_like:
        raise BadInput(f"planned cell {name} is not drawn and states no cpu_like (a drawn cell to scale from)")
    return p


def planned(entries: list | None = None) -> list[Planned]:
    """The plan's cells (viafinger/plan.yaml `cells`, or `entries`), each entry checked: a
    function over its own inputs, a registered cell's function its registry's; every
    registered cell planned."""
    raw = plan.load().get("cells") if entries is None else entries
    if not raw:
        raise BadInput("viafinger/plan.yaml has no `cells` list")
    out = [_plan_entry(d) for d in raw]
    names = [p.name for p in out]
    dup = sorted({n for n in names if names.count(n) > 1})
    if dup:
        raise BadInput(f"planned twice: {dup}")
    missing = sorted(set(cells.names()) - set(names))
    if entries is None and missing:
        raise BadInput(f"registered but not planned: {missing}")
    for p in out:
        if p.cpu_like and p.cpu_like not in cells.names():
            raise BadInput(f"planned cell {p.name}: cpu_like {p.cpu_like} is not a registered (drawn) cell")
    return out


def kit_cells(lib: Path) -> dict:
    """The kit Liberty's cell groups by name (read once: the file takes seconds)."""
    return {c.args[0]: c for c in vlib.read(lib).find("cell")}


def kit_structure(p: Planned, kit: dict) -> dict:
    """The nearest kit cell's timing groups per output, matched to ours by truth table under
    one assignment of its input pins to ours: {our output: (kit output, its timing groups)};
    BadInput when the kit cell is missing or computes another function."""
    if p.kit is None:
        return {}
    if p.kit not in kit:
        raise BadInput(f"planned cell {p.name}: no kit cell {p.kit}")
    kc = kit[p.kit]
    kouts = {pin.args[0]: pin for pin in kc.find("pin") if pin.attrs.get("direction") == "output"}
    kins = [pin.args[0] for pin in kc.find("pin") if pin.attrs.get("direction") == "input"]
    if len(kins) == len(p.inputs) and len(kouts) == len(p.outputs):
        for perm in itertools.permutations(kins):
            out = {}
            for o, f in p.outputs.items():
                hit = [ko for ko, pin in kouts.items() if _truth(pin.attrs["function"], perm) == _truth(f, p.inputs)]
                if hit:
                    out[o] = (hit[0], len(kouts[hit[0]].find("timing")))
            if len(out) == len(p.outputs):
                return out
    raise BadInput(f"planned cell {p.name}: its kit cell {p.kit} does not compute {p.outputs}")


def timing_groups(p: Planned) -> list[tuple[str, str, str]]:
    return characterize.timing_groups(_celldef(p))


def _celldef(p: Planned):
    return SimpleNamespace(name=p.name, inputs=tuple(p.inputs), outputs=dict(p.outputs))


# ----------------------------------------------------------------------------- counts
def _bench_module():
    spec_ = importlib.util.spec_from_file_location("viafinger_benchload_cost", paths.TESTS / "benchload.py")
    mod = importlib.util.module_from_spec(spec_)
    spec_.loader.exec_module(mod)
    return mod.load()[0]


def _report_bench():
    name = "viafinger_report_bench"
    if name not in sys.modules:
        spec_ = importlib.util.spec_from_file_location(name, paths.TESTS / "report_bench" / "bench.py")
        mod = importlib.util.module_from_spec(spec_)
        sys.modules[name] = mod
        spec_.loader.exec_module(mod)
    return sys.modules[name]


def _kit_fixtures():
    """tests/report_bench/kit_fixtures.py (it imports its sibling `bench`)."""
    d = str(paths.TESTS / "report_bench")
    if d not in sys.path:
        sys.path.insert(0, d)
    return importlib.import_module("kit_fixtures")


def model_counts(p: Planned) -> dict:
    """Per corner, from the function alone: char_tables, char_search (modelled), char_cap,
    char_leak (operating points), repro (CI's reproduction), bench, report (side-vector
    transients at that corner, tt and ss only, ours and the kit sample), report_maxcap (at
    compare.MAXCAP_CORNER); and arcs."""
    bench = _bench_module()
    cd = _celldef(p)
    arcs = characterize.arcs_of(cd)
    L = spec()["liberty"]
    n1, n2 = len(L["index_1_input_transition"]), int(L["index_2_points"])
    from . import repro
    search = repro.search_transients(cd)
    quiet = len(characterize.quiet_vectors(cd))       # input changes that switch no output
    full = repro.full_transients(cd)
    rep = full if full <= repro.REPRO["full_max_transients"] else repro.sampled_transients(cd)
    # the report bench: our cell at every side vector, the kit cell's fixed sample (one timing
    # group per corner: the first at the first corner, the last at the last) and, at the
    # max_capacitance corner, one side vector per output
    rc = _report_corners()
    groups = list(dict.fromkeys((a.out, a.pin, a.sense) for a in arcs))

    def kit_sample(k):
        g = groups[rc.index(k) * (len(groups) - 1) // max(len(rc) - 1, 1)]
        return sum(1 for a in arcs if (a.out, a.pin, a.sense) == g)
    out = {}
    for k in corner_keys():
        out[k] = {"arcs": len(arcs), "char_tables": len(arcs) * n1 * n2, "char_search": search,
                  "char_cap": len(p.inputs), "char_quiet": quiet * n1, "char_leak": 2 ** len(p.inputs),
                  "repro": rep,
                  "bench": len(arcs) * len(bench.POINTS) + len(arcs) * (n1 + 1) + len(p.inputs)
                  + quiet * len({a for a, _ in bench.POINTS}),
                  "report": len(arcs) + kit_sample(k) if k in rc else 0,
                  "report_maxcap": len(arcs) + len(p.outputs) if k == compare.MAXCAP_CORNER else 0}
    return out


def _report_corners() -> tuple:
    return tuple(k for k in ("tt", "ss") if k in corner_keys())


def code_counts(name: str) -> dict:
    """The same counts as model_counts(), read from the engines' own code for a registered
    cell (its extracted netlists must exist: a missing one is an error naming it); the
    search stays modelled."""
    cd = cells.get(name)
    bench = _bench_module()
    rb = _report_bench()
    p = next(x for x in planned() if x.name == name)
    model = model_counts(p)
    kf = _kit_fixtures()
    fix = kf.load(cd.kit_equivalent)
    smp = {k: kf.sample(name, k, fix) for k in _report_corners()}
    out = {}
    for k in corner_keys():
        c = spec_corner(k)
        ext = paths.extracted(name, c["key"])
        if not ext.exists():
            raise ViafingerError(f"{ext} is missing: run `make extract` (no count without the netlist)")
        subs = {name: models.read_subckt(ext, name)}
        cmax = {(name, o): 0.1 for o in cd.outputs}
        run = paths.run_dir("cost", f"count_{c['name']}_{name}")
        d = characterize.build_session(c["key"], subs, run, cmax, cmax)
        kinds = [r.kind for r in d.runs]
        n_sv = len(rb.side_vectors(list(cd.inputs), dict(cd.outputs)))
        from . import repro
        if repro.full_in_ci(name):
            # CI characterizes the cell again in full: the tables and pin capacitance of its
            # session, and the search (modelled, below)
            rep = kinds.count("arc") + kinds.count("cap") + kinds.count("quiet") + model[k]["char_search"]
        else:
            i2 = {o: characterize.index_2(0.1, 0.1) for o in cd.outputs}
            ts = repro.table_session(name, c["key"], i2, run / "repro")
            tk = [r.kind for r in ts.runs]
            every = {o: characterize._combos(cd, o) for o in cd.outputs}
            rep = tk.count("arc") + tk.count("cap") + tk.count("quiet") + sum(
                len(v) + min(characterize.SEARCH["subset"], len(v)) for v in every.values())
        out[k] = {"arcs": len(characterize.arcs_of(cd)), "char_tables": kinds.count("arc"),
                  "char_search": model[k]["char_search"], "char_cap": kinds.count("cap"),
                  "char_quiet": kinds.count("quiet"),
                  "char_leak": kinds.count("leak"), "repro": rep,
                  "bench": bench.transients(c["key"], only_cells=[name])[name],
                  "report": n_sv + len(smp[k]["vectors"]) if k in smp else 0,
                  "report_maxcap": n_sv + len(smp[k]["maxcap"]) if k == compare.MAXCAP_CORNER else 0}
    return out


# ----------------------------------------------------------------------------- CPU
def _cpu_children() -> float:
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def _timed(fn) -> float:
    t0 = _cpu_children()
    fn()
    return _cpu_children() - t0


@dataclass
class Cpu:
    """CPU seconds on this host: per transient of each engine, per bench process's model load."""
    char: float
    bench: float
    bench_load: float
    report: float
    report_maxcap: float
    source: str = "measured"
    extra: dict = field(default_factory=dict)

    def scaled(self, k: float, source: str) -> "Cpu":
        return Cpu(self.char * k, self.bench * k, self.bench_load, self.report * k, self.report_maxcap * k, source)


def _rusage(log: str, what: str) -> float:
    """The last `rusage all` figure `what` in an ngspice log (its own CPU accounting)."""
    import re
    got = re.findall(rf"^{re.escape(what)}[^=]*=\s*([-+0-9.eE]+)", log, re.M)
    if not got:
        raise ViafingerError(f"ngspice printed no {what!r} (rusage all)")
    return float(got[-1])


def measure_cpu(name: str, corner_key: str = "tt") -> Cpu:
    """One short run per engine on a registered cell (see the module doc).  The characterizer
    and the bench: one session of len(PROBE_POINTS) transients at spread table points of the
    cell's first arc, ngspice's own `rusage all` giving the analysis CPU (load apart); the
    bench's model load per process is ngspice's netlist load plus the cut's own CPU here.
    The report bench: the CPU of its processes over its first 1 and 3 (max_capacitance: 2)
    side vectors, their difference per side vector."""
    cd = cells.get(name)
    c = spec_corner(corner_key)
    ext = paths.extracted(name, c["key"])
    if not ext.exists():
        raise ViafingerError(f"{ext} is missing: run `make extract` (no CPU figure without the netlist)")
    L = spec()["liberty"]
    i1 = [float(x) for x in L["index_1_input_transition"]]
    ch = spec()["characterization"]
    lib = paths.liberty(c["name"])
    caps = characterize.max_caps_of(lib) if lib.exists() else {}
    arc = characterize.arcs_of(cd)[0]
    i2 = characterize.index_2(caps.get((name, arc.out), 0.1), caps.get((name, arc.out), 0.1))
    pts = [(i1[a], i2[b]) for a, b in PROBE_POINTS]
    subs = {name: models.read_subckt(ext, name)}

    run = paths.run_dir("cost", f"char_{name}")
    d = characterize._Session(c["key"], subs, run, "cost probe")
    for slew, load in pts:
        d.switching("arc", cd, arc, slew, load)
    d.ctl[name].append("rusage all")
    d.execute()
    char = _rusage((run / "ngspice.log").read_text(), "Total analysis time") / len(pts)

    bench = _bench_module()
    run = paths.run_dir("cost", f"bench_{name}")
    s = bench._Session(c["key"], run)
    t0 = time.process_time()
    s.circuit(name, list(cd.inputs), list(cd.outputs))
    cut = time.process_time() - t0
    for slew, load in pts:
        s.edge_run(("arc", 0, 0, arc.sense), name, arc.pin, arc.out, dict(arc.side), slew, load, energy=True)
    s.ctl.append("rusage all")
    s.execute()
    log = (run / "bench.log").read_text()
    per_b = _rusage(log, "Total analysis time") / len(pts)
    load_b = cut + _rusage(log, "Netlist loading time") + _rusage(log, "Subckt and Param expansion time")

    rb = _report_bench()
    n_sv = len(rb.side_vectors(list(cd.inputs), dict(cd.outputs)))
    run = paths.run_dir("cost", f"report_{name}")
    # one side per transient, as make test runs it (ours; the kit cell's sample alike)
    args = dict(cell=name, kit_cell=cd.kit_equivalent, inputs=list(cd.inputs), outputs=dict(cd.outputs),
                netlists={"ours": ext}, model_lib=models.model_lib(c["key"]), V=float(c["voltage"]),
                temp=float(c["temperature"]), sides=("ours",))
    hints = {("ours", o): 0.9 * caps.get((name, o), 0.1) for o in cd.outputs}

    def report(first):
        return _timed(lambda: rb.run_corner(slew=float(ch["compare_input_transition"]), first_vectors=first,
                                            loads=[float(x) for x in ch["compare_loads"]],
                                            run=run / f"corner{first}", **args))

    def maxcap(first):
        return _timed(lambda: rb.run_maxcap(slews=i1, limit=float(L["default_max_transition"]), hints=hints,
                                            first_vectors=first, run=run / f"maxcap{first}", **args))
    # the difference of the first 1 and 3 (maxcap: 2) side vectors drops the fixed part (the
    # leakage deck, each process's start); a cell with one side vector gives its whole run
    per = []
    for fn, k in ((report, min(3, n_sv)), (maxcap, min(2, n_sv))):
        one = fn(1)
        per.append(per_transient(name, one, fn(k) if k > 1 else None, k))
    return Cpu(char, per_b, load_b, per[0], per[1])


def per_transient(name: str, one: float, more: float | None, k: int) -> float:
    """CPU per side vector from runs over the first 1 and the first k side vectors (their
    difference / (k - 1); one side vector: the run over it). A run that took no CPU, or k
    vectors taking no more than one, is an error, never a zero."""
    if k > 1:
        if more is None or not (one > 0 and more > one):
            raise ViafingerError(f"{name}: the report bench's CPU over {k} side vectors ({more} s) is not "
                                 f"above its CPU over 1 ({one:.3f} s): no CPU per transient from them")
        return (more - one) / (k - 1)
    if not one > 0:
        raise ViafingerError(f"{name}: the report bench's CPU over its one side vector is {one:.3f} s")
    return one


def full_library_load(corner_key: str = "tt") -> float:
    """CPU seconds of one ngspice process that loads the kit's whole model section (the
    bench's model-identity check does so once per corner)."""
    bench = _bench_module()
    c = spec_corner(corner_key)
    run = paths.run_dir("cost", "full_load")
    deck = run / "load.sp"
    deck.write_text(f"* full library load\n.lib \"{bench.model_library()}\" {c['process']}\n"
                    "V1 a 0 1\nR1 a 0 1k\n.control\nop\nquit\n.endc\n.end\n")
    return _timed(lambda: subprocess.run(["ngspice", "-b", deck.name], cwd=run, capture_output=True,
                                         env=dict(os.environ, OMP_NUM_THREADS="1"), check=True))


# ----------------------------------------------------------------------------- projection
# make test beyond the three characterization modules: every other module (the block flows
# and the recipe's flow on one core each, the routability block and its twin, the pin access)
# and the damage step, in worker seconds. Measured on a clean clone of tree 49fc009 under
# `taskset -c 0,1` (.ci/run, empty HOME, 8-core host with other jobs): the test durations of
# pytest's JUnit record summed, 2586 s, less the three modules' 400.5 + 364.8 + 176.9 s, plus
# the damage step's 13.9 s. Held at today's figure in the projection of the planned core (not
# projected: it grows with the cells too).
REST_OF_TEST = {"cpu_s": round(1859.3 - 318.4 - 239.4 - 123.6 + 14),
                "run": "a clean clone of tree 1ad3168, pytest -n 4 --junitxml under taskset -c 0-3, 8-core host: "
                       "the test durations summed (JUnit) less the three modules, plus make damage (14 s)"}


def projection(plan: list[Planned], cpu: dict[str, Cpu], counts: dict[str, dict], full_load: float) -> dict:
    """CPU seconds per cell of make lib's Liberty and of make test's three modules."""
    rows = {}
    for p in plan:
        cu, n = cpu[p.name], counts[p.name]
        lib_s = sum((n[k]["char_tables"] + n[k]["char_search"] + n[k]["char_cap"] + n[k]["char_quiet"]) * cu.char
                    for k in n)
        bench_s = sum(n[k]["bench"] * cu.bench + cu.bench_load for k in n)
        report_s = sum(n[k]["report"] * cu.report + n[k]["report_maxcap"] * cu.report_maxcap for k in n)
        groups = [n[k]["repro"] * cu.char for k in n]
        groups += [n[k]["bench"] * cu.bench + cu.bench_load for k in n]
        groups += [n[k]["report"] * cu.report + n[k]["report_maxcap"] * cu.report_maxcap for k in n]
        repro_s = sum(n[k]["repro"] * cu.char for k in n)
        rows[p.name] = {"lib": lib_s, "repro": repro_s, "bench": bench_s, "report": report_s,
                        "largest_group": max(groups)}
    # the bench's model-identity check: per corner one instance of every device size of the
    # library, with the whole section (loaded once) and with the cut (one bench model load)
    ident = 0.0
    heavy = max((p for p in plan if p.registered), key=lambda p: counts[p.name]["tt"]["bench"])
    for k in counts[heavy.name]:
        ident += full_load + cpu[heavy.name].bench_load
    return {"cells": rows, "identity": ident}


# What checking the library may cost on 2 cores, in seconds: make test for today's cells, make
# test projected for the planned core (every gate), make lib on a fresh clone with no cell changed.
BUDGET = {"make_test_2_cores": 15 * 60, "core_make_test_2_cores": 50 * 60, "make_lib_fresh_2_cores": 10 * 60}
# Measured (seconds, the run); MEASURED is written here from those runs, never by make cost.
MEASURED = {
    "make_test_2_cores": (990, "a clean clone of tree bb039a1 with an empty HOME, `.ci/run` under taskset -c 0,1 "
                               "(8-core host, the other cores idle): make test 990 s, pytest 935 s (1654 passed)"),
    "make_lib_fresh_2_cores": (40, "a fresh clone of tree 49fc009: `HOME=$(mktemp -d) taskset -c 2,3 make lib`, "
                                   "the venv's creation included, 8-core host with other jobs; the Liberty, the "
                                   "report pages and the folding page found current, the tree unchanged after"),
}


def within_budget(key: str, minutes: float) -> bool:
    """A budget figure (minutes, as the page prints it) at most its limit."""
    return minutes <= BUDGET[key] / 60


def budget_figures(core_wall: float) -> dict[str, tuple[float, str]]:
    """Each BUDGET figure with its value (seconds) and where it comes from; a figure never
    measured is an error, never a zero."""
    out = {}
    for key in BUDGET:
        if key == "core_make_test_2_cores":
            out[key] = (core_wall, "projected on this page (On 2 cores: the planned core)")
            continue
        v, run = MEASURED[key]
        if v is None or v <= 0:
            raise ViafingerError(f"cost.MEASURED[{key!r}] has no figure ({run})")
        out[key] = (v, run)
    return out


def _fmt(x: float) -> str:
    return f"{x:,.0f}"


def run(out: Path | None = None, corner_key: str = "tt") -> Path:
    """Count, measure, project; write reports/cost.md (or `out`)."""
    t0 = time.time()
    plan = planned()
    from .. import kit
    kc = kit_cells(kit.sc_lib(spec_corner("tt")["name"]))
    struct = {p.name: kit_structure(p, kc) for p in plan}
    counts = {p.name: (code_counts(p.name) if p.registered else model_counts(p)) for p in plan}
    for p in plan:
        ours = {}
        for o, pin, s in timing_groups(p):
            ours[o] = ours.get(o, 0) + 1
        for o, (ko, kn) in struct[p.name].items():
            if ours.get(o) != kn:
                raise ViafingerError(f"{p.name} {o}: {ours.get(o)} timing groups from the function, "
                                     f"the kit's {p.kit} {ko} has {kn}")
    cpu: dict[str, Cpu] = {}
    for p in plan:
        if p.registered:
            cpu[p.name] = measure_cpu(p.name, corner_key)
    for p in plan:
        if not p.registered:
            cpu[p.name] = cpu[p.cpu_like].scaled(p.cpu_times, f"{p.cpu_like} x {p.cpu_times:g}")
    full = full_library_load(corner_key)
    proj = projection(plan, cpu, counts, full)
    text = page(plan, counts, cpu, proj, full, time.time() - t0)
    out = Path(out or REPORT)
    out.write_text(text)
    return out


def _tree() -> str:
    try:
        h = subprocess.run(["git", "-C", str(paths.REPO), "rev-parse", "--short", "HEAD"], capture_output=True,
                           text=True, timeout=30).stdout.strip()
        dirty = subprocess.run(["git", "-C", str(paths.REPO), "status", "--porcelain", "--untracked-files=no"],
                               capture_output=True, text=True, timeout=30).stdout.strip()
    except (OSError, subprocess.SubprocessError):
        return "unknown"
    return (h or "unknown") + (" with uncommitted changes" if dirty else "")


def page(plan, counts, cpu, proj, full, wall) -> str:
    today = [p for p in plan if p.registered]
    ks = corner_keys()
    L = [f"# Characterization cost, measured and projected",
         "",
         f"Written by `make cost` (`python -m viafinger cost`, viafinger/char/cost.py) on tree {_tree()}, "
         f"a host with {os.cpu_count()} cores (`nproc` {len(os.sched_getaffinity(0))}); the CPU figures were "
         f"measured there in {wall:.0f} s and change with the host. Counts do not: tests/test_cost.py "
         "re-derives every count below from the engines' code and the plan.",
         "",
         "## Transients per cell and corner (counted)",
         "",
         "An arc is one related pin with one sensitizing side vector. Per corner: characterization "
         "(tables + max_capacitance search + pin capacitance; the search modelled: rounds 1-3 and one "
         "settling round) is run by `make lib` and again by CI's reproduction; the bench is the "
         "independent Liberty bench; the report bench runs at tt and ss (max_capacitance at "
         f"{compare.MAXCAP_CORNER}), two instances per transient (both loads), our cell at every side vector "
         "and the kit cell's fixed sample (its other figures are a committed fixture); CI's reproduction is "
         "the full characterization for a cell within the count of viafinger/char/repro.py, else its fixed list.",
         "",
         "| cell | drawn | arcs | tables | search | pin cap | input power | leakage ops | CI reproduction | bench | "
         "report (tt+ss) | report max_cap |",
         "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    tot = {}
    for p in plan:
        n = counts[p.name][ks[0]]
        rep = sum(counts[p.name][k]["report"] for k in ks)
        L.append(f"| {p.name} | {'yes' if p.registered else 'no'} | {n['arcs']} | {n['char_tables']} | "
                 f"{n['char_search']} | {n['char_cap']} | {n['char_quiet']} | {n['char_leak']} | {n['repro']} | "
                 f"{n['bench']} | {rep} | "
                 f"{sum(counts[p.name][k]['report_maxcap'] for k in ks)} |")
    for grp, sel in (("today's cells", today), ("the planned core", plan)):
        s = {q: sum(counts[p.name][ks[0]][q] for p in sel) for q in counts[plan[0].name][ks[0]]}
        tot[grp] = s
        L.append(f"| **{grp}** ({len(sel)}) | | {s['arcs']} | {s['char_tables']} | {s['char_search']} | "
                 f"{s['char_cap']} | {s['char_quiet']} | {s['char_leak']} | {s['repro']} | {s['bench']} | "
                 f"{sum(counts[p.name][k]['report'] for p in sel for k in ks)} | "
                 f"{sum(counts[p.name][k]['report_maxcap'] for p in sel for k in ks)} |")
    L += ["", "Counts are per corner (each of " + ", ".join(ks) + ") except the report bench's."]
    L.append("The search's count is modelled: its settling rounds depend on the simulated transitions "
             "(one round is the least; a second round on some pins adds up to the steering subset per pin).")
    L += ["", "## CPU per transient on this host (measured at tt)", "",
          "| cell | from | characterizer (s) | bench (s) | bench model load per process (s) | "
          "report bench per transient (s) | report max_cap per transient (s) |",
          "|---|---|---|---|---|---|---|"]
    for p in plan:
        c = cpu[p.name]
        L.append(f"| {p.name} | {c.source if p.registered else c.source + ' (' + p.cpu_basis + ')'} | "
                 f"{c.char:.4f} | {c.bench:.4f} | {c.bench_load:.2f} | {c.report:.3f} | {c.report_maxcap:.3f} |")
    L += ["", f"The kit's whole model section (the bench's model-identity check loads it once per corner): "
          f"{full:.1f} CPU-s per load.", "", "## Projection (CPU seconds)", "",
          "| | make lib's Liberty | reproduction | Liberty bench | report bench | largest group |",
          "|---|---|---|---|---|---|"]
    summary = ["", f"## On {CORES} cores", "",
               "| | make lib's Liberty (CPU-s) | its wall (min) | make test's three modules (CPU-s) | "
               "make test (CPU-s) | make test's wall (min) |",
               "|---|---|---|---|---|---|"]
    for grp, sel in (("today's cells", today), ("the planned core", plan)):
        r = [proj["cells"][p.name] for p in sel]
        lib_s, rep_s = sum(x["lib"] for x in r), sum(x["repro"] for x in r)
        b_s, rb_s = sum(x["bench"] for x in r) + proj["identity"], sum(x["report"] for x in r)
        big = max(x["largest_group"] for x in r)
        L.append(f"| {grp} | {_fmt(lib_s)} | {_fmt(rep_s)} | {_fmt(b_s)} | {_fmt(rb_s)} | {_fmt(big)} |")
        test_s = rep_s + b_s + rb_s
        L.append(f"| {grp} on {CORES} cores (wall) | {_fmt(lib_s / min(CORES, characterize.MAX_JOBS))} | "
                 f"{_fmt(rep_s / CORES)} | {_fmt(b_s / CORES)} | {_fmt(rb_s / CORES)} | |")
        whole = test_s + REST_OF_TEST["cpu_s"]
        summary.append(f"| {grp} | {_fmt(lib_s)} | {_fmt(lib_s / min(CORES, characterize.MAX_JOBS) / 60)} | "
                       f"{_fmt(test_s)} | {_fmt(whole)} | {_fmt(max(whole / CORES, big) / 60)} |")
    L += summary
    core_wall = None
    for grp, sel in (("the planned core", plan),):
        r = [proj["cells"][p.name] for p in sel]
        whole = (sum(x["repro"] for x in r) + sum(x["bench"] for x in r) + proj["identity"]
                 + sum(x["report"] for x in r) + REST_OF_TEST["cpu_s"])
        core_wall = max(whole / CORES, max(x["largest_group"] for x in r))
    L += ["", "## Budget", "",
          "What checking the library may cost on 2 cores (BUDGET), beside what was measured (MEASURED, each "
          "with its run) or projected above; a figure past its limit is a row of UNMET.md "
          "(tests/test_cost.py).", "",
          "| figure | limit (min) | figure (min) | from |", "|---|---|---|---|"]
    for key, (value, run) in budget_figures(core_wall).items():
        L.append(f"| {key} | {BUDGET[key] / 60:g} | {value / 60:.1f} | {run} |")
    L += ["", f"make test beyond the three modules: {_fmt(REST_OF_TEST['cpu_s'])} CPU-s ({REST_OF_TEST['run']}), "
          "held at today's figure for the planned core.",
          "", "Wall time on 2 cores is the CPU divided by 2 (the test workers share the modules per cell and "
          "corner, `--dist loadgroup`; `make lib` runs its corners side by side), and never less than the "
          "largest single group. The bench's model-identity check (every device size of the library with the whole model section and with the cut, once per corner) "
          "is in the bench column. The cases of each module (mutated Liberty "
          "and report copies) re-use the groups' simulations and are not counted.", ""]
    return "\n".join(L) + "\n"


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m viafinger cost", description=__doc__.split("\n")[0])
    ap.add_argument("--out", help="the page (default reports/cost.md)")
    a = ap.parse_args(argv)
    out, code = guarded(lambda: run(Path(a.out) if a.out else None))
    if code:
        return code
    print(out)
    print(out.read_text())
    return 0


if __name__ == "__main__":
    sys.exit(main())
