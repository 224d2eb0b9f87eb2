"""The kit cells' figures on the report bench (bench.py) as committed fixtures (issue 16, 4):
tests/fixtures/report_kit/<kit cell>.json, one small JSON file per kit cell.

make test simulates our cells on the report bench and reads their kit cells' figures from
these files (tests/test_report.py).  A kit cell's figures at a corner depend on these inputs
only, hashed into the key the fixture records for that corner (SHA-256, the first KEY_LEN
hex digits; `corner_key`):

* the kit cell's C-only netlist as this bench extracts it (bench.kit_extract: Magic, the
  corner's cell_rc style, canonical text), the subckt as the bench reads it;
* the corner's model files: the small model library (viafinger.char.models.model_lib) and,
  recursively, every file it includes, by content (`models_digest`: a copy of the library
  elsewhere keys alike, one byte changed does not);
* the bench's source (bench.py, which holds its settings: steps, windows, MC_ABOVE);
* what the bench is given (`settings`): the kit cell's name, the function it is driven by
  (the inputs and outputs of our cell beside it: the side vectors follow from them), the
  corner's voltage and temperature and the comparison point (spec characterization:
  compare_input_transition, compare_loads).
The max_capacitance figures (at compare.MAXCAP_CORNER) have their own key (`maxcap_key`):
that corner's key, the spec's index_1 input transitions and liberty.default_max_transition,
and the loads the fixture ran at (its "hints").  Not in any key: the versions of Magic
(it shows in the netlist text) and of ngspice (it shows only in the sample below).

A fixture: {"kit_cell", "cell" (ours beside it), "corners": {corner: {"key", "paths": {side
vector key: {"group", quantity: {load: value}, "in_cap": {"rise", "fall"}}}, "leak": {input
vector: pW}}}, "maxcap": {"corner", "key", "hints": {output: pF}, "transitions": {output:
{side vector key: [worst transition at hint, at hint x MC_ABOVE] (ns)}}}}, values to 7
significant digits, in the bench's units.

make test recomputes every key from today's inputs (the kit cell extracted again, the model
files and bench.py read again): a fixture whose recorded key differs is an error naming the
kit cell, the corner and the command that writes it again (COMMAND); so is a missing or
garbled fixture, or one without every side vector and input vector of its cell.

The sample that make test re-simulates and compares with the fixture (`sample`), fixed: the
same on every run, from the registry and the fixture alone.  Per kit cell and corner of the
report bench: the leakage operating points (every input vector) and every side vector of one
timing group (input, output, sense), at corner number j of CORNERS the group at index
j x (n - 1) / (len(CORNERS) - 1) of the cell's n groups in the bench's order (tt the first,
ss the last: another input, and another output where the cell has two); and at
compare.MAXCAP_CORNER, per output, the side vector whose crossing sets the kit cell's
max_capacitance in the fixture.  So every kit cell is simulated at every corner, every kind
of figure (delay, transition, energy, input cap, leakage, max_capacitance) is re-simulated
for every kit cell, and the kit side costs 1-2 transients per corner and one
max_capacitance transient per output instead of one per side vector (fa_1: 2 of 18 at tt
and at ss, 2 of 18 for max_capacitance; inv_1: its one side vector everywhere).
Why a sample: the keys already catch any change of the inputs; the sample checks what a key
cannot, that the committed figures are what this bench gives with the ngspice installed now
(a figure edited by hand, another simulator), at a small part of the cost of them all.  Why
fixed: a failure must come back on the next run, and a run must not pass by luck.

`python tests/report_bench/kit_fixtures.py [--full] [--cell C] [--jobs N]` (make
kit-fixtures; FULL=1: --full) writes again the fixtures whose keys changed or that are
missing or unreadable (--full: all; --cell: only those cells' kit cells), N kit cells at once:
the kit side alone on this bench, every side vector at every corner, and max_capacitance
from a linear guess, each output's loads moved to the last crossing until they bracket it
(at most MC_ROUNDS runs).  Nothing to do: nothing is simulated or written.
"""
from __future__ import annotations

import argparse
import hashlib
import itertools
import json
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from functools import lru_cache
from pathlib import Path

import bench

from viafinger import cells, kit, paths
from viafinger.char import compare, models
from viafinger.errors import ViafingerError
from viafinger.spec import corner as spec_corner
from viafinger.spec import spec

HERE = Path(__file__).resolve().parent
FIXTURES = HERE.parent / "fixtures" / "report_kit"
CORNERS = ("tt", "ss")
KEY_LEN = 16
COMMAND = "make kit-fixtures"
MC_ROUNDS = 4
SIG = 7                      # significant digits kept in a fixture


class FixtureError(ViafingerError):
    """A kit fixture missing, garbled, incomplete or made from other inputs than today's."""


# ----------------------------------------------------------------------------- inputs
def settings(cell: str, k: str) -> dict:
    """What the bench is given for `cell`'s kit cell at corner k (from the spec and the registry)."""
    cd = cells.get(cell)
    c, ch, L = spec_corner(k), spec()["characterization"], spec()["liberty"]
    return {"kit_cell": cd.kit_equivalent, "inputs": list(cd.inputs), "outputs": dict(cd.outputs),
            "V": float(c["voltage"]), "temp": float(c["temperature"]), "style": c["cell_rc"],
            "slew": float(ch["compare_input_transition"]), "loads": [float(x) for x in ch["compare_loads"]],
            "slews": [float(x) for x in L["index_1_input_transition"]], "limit": float(L["default_max_transition"])}


POINT = ("kit_cell", "inputs", "outputs", "V", "temp", "style", "slew", "loads")
MAXCAP = ("slews", "limit")


def kit_netlist(cell: str, k: str, run: Path) -> Path:
    """The kit cell's netlist at corner k, extracted by this bench into `run`."""
    return bench.kit_extract(kit.path("sc_gds"), cells.get(cell).kit_equivalent, spec_corner(k)["cell_rc"], run)


@lru_cache(maxsize=None)
def _file_digest(path: str, size: int, mtime_ns: int) -> str:
    return models_text_digest(Path(path).read_text(errors="replace"), Path(path).parent)


def models_digest(lib: Path) -> str:
    """A model file by content: its lines, each `.include` replaced by the digest of the
    file it names (recursively), $PDK_ROOT written as such."""
    lib = Path(lib)
    if not lib.exists():
        raise FixtureError(f"the model file {lib} is missing: no key without it")
    st = lib.stat()
    return _file_digest(str(lib), st.st_size, st.st_mtime_ns)


def models_text_digest(text: str, folder: Path) -> str:
    root = str(kit.pdk_root())
    h = hashlib.sha256()
    for ln in text.splitlines():
        m = re.match(r'\s*\.include\s+"?([^"\s]+)"?', ln, re.I)
        if m:
            f = Path(m.group(1))
            h.update(f"include {models_digest(f if f.is_absolute() else folder / f)}\n".encode())
        else:
            h.update((ln.replace(root, "$PDK_ROOT") + "\n").encode())
    return h.hexdigest()


def source_digest(src: Path = Path(bench.__file__)) -> str:
    return hashlib.sha256(Path(src).read_bytes()).hexdigest()


def corner_key(cell: str, k: str, netlist: Path, model_lib: Path | None = None,
               src: Path = Path(bench.__file__)) -> str:
    """The key of the kit cell's figures at corner k (module docstring); model_lib and src
    replace the corner's model library and bench.py (cases only)."""
    s = settings(cell, k)
    h = hashlib.sha256()
    h.update(repr([(n, s[n]) for n in POINT]).encode())
    h.update(bench.read_sub(netlist, s["kit_cell"])[1].encode())
    h.update(models_digest(model_lib or models.model_lib(k)).encode())
    h.update(source_digest(src).encode())
    return h.hexdigest()[:KEY_LEN]


def maxcap_key(cell: str, point_key: str, hints: dict[str, float]) -> str:
    """The key of the max_capacitance figures: MAXCAP_CORNER's key, the index_1 transitions,
    the limit and the loads (hints) they ran at."""
    s = settings(cell, compare.MAXCAP_CORNER)
    h = hashlib.sha256(repr((point_key, [(n, s[n]) for n in MAXCAP], sorted(hints.items()))).encode())
    return h.hexdigest()[:KEY_LEN]


# ----------------------------------------------------------------------------- reading
def path(kit_cell: str) -> Path:
    return FIXTURES / f"{kit_cell}.json"


def load(kit_cell: str, where: Path | None = None) -> dict:
    """The fixture of a kit cell, checked for shape; missing or garbled: FixtureError."""
    p = where or path(kit_cell)
    if not p.exists():
        raise FixtureError(f"{p} is missing: the kit cell's report-bench figures are not committed; "
                           f"run `{COMMAND}`")
    try:
        d = json.loads(p.read_text())
        ok = (d["kit_cell"] == kit_cell and set(d["corners"]) == set(CORNERS)
              and all(_is_key(d["corners"][k]["key"]) and d["corners"][k]["paths"] and d["corners"][k]["leak"]
                      for k in CORNERS)
              and d["maxcap"]["corner"] == compare.MAXCAP_CORNER and _is_key(d["maxcap"]["key"]))
    except (ValueError, KeyError, TypeError) as e:
        raise FixtureError(f"{p} is garbled ({type(e).__name__}: {e}); run `{COMMAND}`")
    if not ok:
        raise FixtureError(f"{p} is not a fixture of {kit_cell} at {', '.join(CORNERS)} with max_capacitance at "
                           f"{compare.MAXCAP_CORNER}; run `{COMMAND}`")
    return d


def _is_key(v) -> bool:
    return isinstance(v, str) and re.fullmatch(rf"[0-9a-f]{{{KEY_LEN}}}", v) is not None


def stale(fixtures: dict[str, dict], keys: dict[str, dict[str, str]]) -> list[str]:
    """One line per (kit cell, part) whose fixture records another key than `keys`
    {kit cell: {corner | "maxcap": key now}}, naming the kit cell first; [] when all are current."""
    out = []
    for kc, want in sorted(keys.items()):
        fix = fixtures.get(kc)
        if fix is None:
            out.append(f"{kc}: no fixture; run `{COMMAND}`")
            continue
        for part, key in sorted(want.items()):
            rec = fix["maxcap"]["key"] if part == "maxcap" else fix["corners"].get(part, {}).get("key")
            if rec != key:
                out.append(f"{kc}: {path(kc).name} records {part} inputs {rec}, they are {key} now "
                           f"(kit netlist, models, bench.py or the spec's values changed); run `{COMMAND}`")
    return out


def _current(fix: dict, part: str, key: str) -> None:
    bad = stale({fix["kit_cell"]: fix}, {fix["kit_cell"]: {part: key}})
    if bad:
        raise FixtureError(bad[0])


def kit_side(cell: str, k: str, fix: dict, key: str) -> dict:
    """The kit cell's figures at corner k as bench.run_corner gives them ("paths", "cap",
    "leak"), from the fixture; FixtureError when it records another key than `key` or lacks
    a side vector or input vector of the cell."""
    _current(fix, k, key)
    s = settings(cell, k)
    C = fix["corners"][k]
    want = [sv["key"] for sv in bench.side_vectors(s["inputs"], s["outputs"])]
    vecs = {" ".join(f"{p}={b}" for p, b in zip(s["inputs"], bits))
            for bits in _bits(len(s["inputs"]))}
    if sorted(C["paths"]) != sorted(want) or set(C["leak"]) != vecs:
        raise FixtureError(f"{path(fix['kit_cell'])}: {k} holds other side vectors or input vectors than "
                           f"{cell}'s function gives; run `{COMMAND}`")
    try:
        P = {key_: {q: ({float(x): float(v) for x, v in d.items()} if q not in ("group", "in_cap") else d)
                    for q, d in a.items()} for key_, a in C["paths"].items()}
        ok = all(set(a) == {"group", "in_cap", *bench.QUANTITIES} and set(a["in_cap"]) == {"rise", "fall"}
                 and all(sorted(a[q]) == sorted(s["loads"]) for q in bench.QUANTITIES) for a in P.values())
    except (AttributeError, TypeError, ValueError) as e:
        raise FixtureError(f"{path(fix['kit_cell'])}: {k} figures garbled ({e}); run `{COMMAND}`")
    if not ok:
        raise FixtureError(f"{path(fix['kit_cell'])}: {k} figures are not every quantity at the loads "
                           f"{s['loads']}; run `{COMMAND}`")
    return {"paths": P, "cap": bench.caps_of(P), "leak": {v: float(x) for v, x in C["leak"].items()}}


def _bits(n: int):
    return itertools.product((0, 1), repeat=n)


def hints(fix: dict) -> dict:
    """{("kit", output): pF}: the loads the fixture's max_capacitance ran at (and x MC_ABOVE)."""
    return {("kit", o): float(h) for o, h in fix["maxcap"]["hints"].items()}


def transitions(fix: dict) -> dict:
    """{("kit", output): {side vector key: {load: ns}}} of the fixture (bench.maxcap_transitions' form)."""
    H = hints(fix)
    try:
        return {("kit", o): {sv: {H[("kit", o)]: float(t[0]), H[("kit", o)] * bench.MC_ABOVE: float(t[1])}
                             for sv, t in d.items()} for o, d in fix["maxcap"]["transitions"].items()}
    except (KeyError, IndexError, TypeError, ValueError) as e:
        raise FixtureError(f"{path(fix['kit_cell'])}: max_capacitance garbled ({e}); run `{COMMAND}`")


def kit_maxcap(cell: str, fix: dict, key: str) -> dict:
    """{("kit", output): {"loads", "worst", "cross"}} as bench.run_maxcap gives them, from the
    fixture; `key`: maxcap_key now."""
    _current(fix, "maxcap", key)
    s = settings(cell, compare.MAXCAP_CORNER)
    T = transitions(fix)
    want = {o: sorted(sv["key"] for sv in bench.side_vectors(s["inputs"], s["outputs"]) if sv["out"] == o)
            for o in s["outputs"]}
    if {o for _, o in T} != set(want) or any(sorted(T[("kit", o)]) != w for o, w in want.items()):
        raise FixtureError(f"{path(fix['kit_cell'])}: max_capacitance lacks an output or side vector of "
                           f"{cell}'s function; run `{COMMAND}`")
    return bench.maxcap_cross(T, hints(fix), s["limit"])


# ----------------------------------------------------------------------------- the sample
def sample(cell: str, k: str, fix: dict) -> dict:
    """The fixed sample at corner k (module docstring): {"vectors": [side vector indices],
    "maxcap": {output: side vector key}} (maxcap only at MAXCAP_CORNER)."""
    s = settings(cell, k)
    svs = bench.side_vectors(s["inputs"], s["outputs"])
    groups = list(dict.fromkeys(sv["group"] for sv in svs))
    j = CORNERS.index(k)
    g = groups[j * (len(groups) - 1) // max(len(CORNERS) - 1, 1)]
    out = {"vectors": [i for i, sv in enumerate(svs) if sv["group"] == g], "maxcap": {}}
    if k == compare.MAXCAP_CORNER:
        H, T = hints(fix), transitions(fix)
        for (_, o), d in T.items():
            lo = H[("kit", o)]
            out["maxcap"][o] = min(d, key=lambda sv: bench.crossing(d[sv], lo, lo * bench.MC_ABOVE, s["limit"], sv))
    return out


def resimulate(cell: str, k: str, fix: dict, netlist: Path, run: Path) -> dict:
    """The sample simulated again: {"paths", "leak"} (bench.run_corner's kit side, the
    sample's side vectors only) and "transitions" (bench.maxcap_transitions, {} off
    MAXCAP_CORNER), at the fixture's max_capacitance loads."""
    s = settings(cell, k)
    smp = sample(cell, k, fix)
    args = dict(cell=cell, kit_cell=s["kit_cell"], inputs=s["inputs"], outputs=s["outputs"],
                netlists={"kit": netlist}, model_lib=models.model_lib(k), V=s["V"], temp=s["temp"], sides=("kit",))
    r = bench.run_corner(slew=s["slew"], loads=s["loads"], run=run / "point", vectors=smp["vectors"], **args)["kit"]
    out = {"paths": r["paths"], "leak": r["leak"], "transitions": {}}
    if smp["maxcap"]:
        svs = [sv["key"] for sv in bench.side_vectors(s["inputs"], s["outputs"])]
        H = {("kit", o): h for (_, o), h in hints(fix).items() if o in smp["maxcap"]}
        out["transitions"] = bench.maxcap_transitions(
            slews=s["slews"], hints=H, run=run / "maxcap", vectors=[svs.index(v) for v in smp["maxcap"].values()],
            **args)
    return out


# ----------------------------------------------------------------------------- writing
def _sig(v: float) -> float:
    return float(f"{v:.{SIG}g}")


def guess(paths_: dict, out: str, loads: list[float], limit: float) -> float:
    """A first max_capacitance load: the worst transition of `out` (ps) at the two loads,
    extended linearly to `limit` (ns)."""
    P = [a for key, a in paths_.items() if f"->{out}" in key.split()[0]]
    T0, T1 = (max(max(a["rise_transition"][x], a["fall_transition"][x]) for a in P) / 1e3 for x in loads)
    return loads[0] + (limit - T0) * (loads[1] - loads[0]) / (T1 - T0)


def simulate(cell: str, log=print) -> dict:
    """A fresh fixture of `cell`'s kit cell: every side vector at every corner, and
    max_capacitance (module docstring)."""
    kc = cells.get(cell).kit_equivalent
    fix: dict = {"kit_cell": kc, "cell": cell, "corners": {}}
    nets, keys = {}, {}
    for k in CORNERS:
        s = settings(cell, k)
        run = paths.run_dir("report_kit", f"{kc}_{k}")
        nets[k] = kit_netlist(cell, k, run / "kit")
        keys[k] = corner_key(cell, k, nets[k])
        r = bench.run_corner(cell=cell, kit_cell=kc, inputs=s["inputs"], outputs=s["outputs"],
                             netlists={"kit": nets[k]}, model_lib=models.model_lib(k), V=s["V"], temp=s["temp"],
                             slew=s["slew"], loads=s["loads"], run=run, sides=("kit",))["kit"]
        fix["corners"][k] = {
            "key": keys[k],
            "paths": {key: {q: (v if q == "group" else {(repr(x) if q != "in_cap" else x): _sig(y)
                                                          for x, y in v.items()})
                            for q, v in a.items()} for key, a in r["paths"].items()},
            "leak": {v: _sig(x) for v, x in r["leak"].items()}}
        log(f"{kc} {k}: {len(r['paths'])} side vectors")
    mk = compare.MAXCAP_CORNER
    s = settings(cell, mk)
    pt = kit_side(cell, mk, fix, keys[mk])["paths"]
    H = {o: _sig(guess(pt, o, s["loads"], s["limit"])) for o in s["outputs"]}
    run = paths.run_dir("report_kit", f"{kc}_maxcap")
    for rnd in range(MC_ROUNDS):
        per = bench.maxcap_transitions(cell=cell, kit_cell=kc, inputs=s["inputs"], outputs=s["outputs"],
                                       netlists={"kit": nets[mk]}, model_lib=models.model_lib(mk), V=s["V"],
                                       temp=s["temp"], slews=s["slews"], hints={("kit", o): h for o, h in H.items()},
                                       run=run / f"r{rnd}", sides=("kit",))
        T = {("kit", o): {sv: {x: _sig(t) for x, t in d.items()} for sv, d in per[("kit", o)].items()}
             for o in s["outputs"]}
        X = bench.maxcap_cross(T, {("kit", o): h for o, h in H.items()}, s["limit"])
        log(f"{kc} max_capacitance round {rnd}: " + ", ".join(f"{o} {H[o]:g} pF -> {X[('kit', o)]['cross']:.6g}"
                                                               for o in s["outputs"]))
        if all(lo <= x["cross"] <= hi for x in X.values() for lo, hi in [x["loads"]]):
            fix["maxcap"] = {"corner": mk, "key": maxcap_key(cell, keys[mk], H), "hints": H,
                             "transitions": {o: {sv: [d[H[o]], d[H[o] * bench.MC_ABOVE]]
                                                 for sv, d in T[("kit", o)].items()} for o in s["outputs"]}}
            return fix
        H = {o: _sig(X[("kit", o)]["cross"] / math.sqrt(bench.MC_ABOVE)) for o in s["outputs"]}
    raise FixtureError(f"{kc}: the max_capacitance loads did not bracket the crossing in {MC_ROUNDS} rounds")


def keys_now(cell: str, log=print) -> dict[str, str]:
    """{corner: key, "maxcap": key} of today's inputs, the maxcap key at the committed
    fixture's loads (None without a readable fixture)."""
    kc = cells.get(cell).kit_equivalent
    out = {k: corner_key(cell, k, kit_netlist(cell, k, paths.run_dir("report_kit", f"{kc}_{k}") / "kit"))
           for k in CORNERS}
    try:
        fix = load(kc)
        out["maxcap"] = maxcap_key(cell, out[compare.MAXCAP_CORNER], fix["maxcap"]["hints"])
    except FixtureError as e:
        log(str(e))
        out["maxcap"] = None
    return out


def write(fix: dict, where: Path | None = None) -> Path:
    p = where or path(fix["kit_cell"])
    p.parent.mkdir(parents=True, exist_ok=True)
    tmp = p.with_name(p.name + ".tmp")
    tmp.write_text(json.dumps(fix, indent=1, sort_keys=True) + "\n")
    tmp.replace(p)
    return p


def refresh(names: list[str] | None = None, full: bool = False, jobs: int = 1, log=print) -> list[Path]:
    """Write again the fixtures of `names`' kit cells (default every registered cell) whose
    keys changed, or all with `full`; nothing to do: nothing simulated or written."""
    names = names or cells.names()
    for n in names:
        if not cells.get(n).kit_equivalent:
            raise FixtureError(f"{n} names no kit_equivalent")
    todo = []
    for n in names:
        kc = cells.get(n).kit_equivalent
        now = keys_now(n, log)
        bad = [] if now["maxcap"] is not None else [f"{kc}: no readable fixture"]
        if not bad:
            bad = stale({kc: load(kc)}, {kc: now})
        if full or bad:
            log("\n".join(bad) if bad else f"{kc}: FULL")
            todo.append(n)
    if not todo:
        log("kit fixtures current: every one records today's inputs (--full writes all)")
        return []
    with ThreadPoolExecutor(max_workers=max(1, min(jobs, len(todo), os.cpu_count() or 1))) as ex:
        fixes = list(ex.map(lambda n: simulate(n, log), todo))
    return [write(f) for f in fixes]


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python tests/report_bench/kit_fixtures.py", description=__doc__.split("\n")[0])
    ap.add_argument("--cell", action="append", help="a registered cell whose kit cell to write (repeatable)")
    ap.add_argument("--full", action="store_true", help="write every fixture, current or not")
    ap.add_argument("--jobs", type=int, default=1, help="kit cells simulated at once (one ngspice each)")
    a = ap.parse_args(argv)
    try:
        kit.check()
        for p in refresh(a.cell, a.full, a.jobs):
            print(p)
    except ViafingerError as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
