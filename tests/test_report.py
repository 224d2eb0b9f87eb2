"""The committed reports/<cell>.md against an independent bench (tests/report_bench/bench.py).

Every figure of the page is parsed from the committed Markdown and compared with what the
bench measures or reads itself: the figure table (per timing arc: the worst over its
sensitizing side vectors; ours, kit, ratio per corner), the aims table (worst and mean
delay, energy per transition, leakage, input cap, max_capacitance; ours, kit, ratio,
target and status) and UNMET.md, the widths in sites (GDS), the FET widths (netlists), the
comparison point (spec), the summary line, the sizing sentences, the layout section
(gate columns, pitches, contacting and met1 uses, against the GDS), the sizing sweep
(its chosen row against the cell), the picture and the sign-off line.

Tolerances, from the measured agreement of the two benches on the same netlists (tt and ss,
ours and kit; the inverter and the kit fa_1 renamed): delays within 0.01 %, transitions
within 0.06 %, input cap within 0.14 %, energies within 0.16 % or 0.015 fJ, leakage within
0.003 %, max_capacitance within 0.02 %.  So:
* REL_TOL = 1 % on every value (a factor of 2, rise and fall swapped, the loads swapped,
  a worst replaced by a mean or by the best side vector are far outside), plus half a unit
  of the printed last digit, plus E_ABS = 0.03 fJ on energies (2x the worst seen);
* RATIO_TOL = 0.003 on each ratio (2x the worst value disagreement, if ours and kit erred
  in opposite directions; plus what E_ABS allows on energies): ours and kit swapped inverts
  every ratio, which moves the inverter's delay ratios by 0.004;
* MAXCAP_TOL = 0.3 % plus one max_capacitance_step: 0.9x and 1.1x are far outside;
* PCT_TOL = 0.35 percentage points on the summary line (RATIO_TOL and 0.05 of rounding).
tests/cases/report/*.yaml are mutated copies of a committed page that must fail (and nudges
inside the tolerance that must pass).

The kit side comes from committed fixtures (tests/fixtures/report_kit/<kit cell>.json,
tests/report_bench/kit_fixtures.py: what they hold, what their keys hash, the fixed sample):
each group extracts its kit cell again, recomputes the fixture's key from today's inputs (a
stale, missing or garbled fixture is an error naming `make kit-fixtures`, never a pass) and
re-simulates the fixed sample, which must agree with the fixture within REL_TOL (energies
plus E_ABS; each sampled side vector's max_capacitance crossing within MAXCAP_TOL).  Cases:
a recorded key edited, one byte of a copy of a model file, one capacitor of the kit netlist,
one kit cell stale among current ones, a sampled figure doubled, 1.1 x REL_TOL off (fails) and
0.9 x (passes), a missing, garbled or incomplete fixture.

Per cell and corner: the bench measures one cell at one corner (and, at
compare.MAXCAP_CORNER, its max_capacitance) in one group of tests, so that the test workers
share the cells and corners (tests/conftest.py groups by the parameters cell and
corner_key).  check() judges the figures of the corners it is given (every row, aim, sweep
figure and summary part of those corners) and, in every group, what belongs to no corner
(layout, sentences, picture, sign-off).  A case names the corner whose check must judge it
(`corner:`, default compare.MAXCAP_CORNER).
"""
from __future__ import annotations

import math
import re
import struct
import sys
from pathlib import Path

import pytest
import yaml

from viafinger import cells, kit, paths, spec
from viafinger.char import compare, models

import unmet

sys.path.insert(0, str(Path(__file__).resolve().parent / "report_bench"))
import bench  # noqa: E402
import kit_fixtures  # noqa: E402

CORNERS = kit_fixtures.CORNERS
REL_TOL = 0.01
E_ABS = 0.03
RATIO_TOL = 0.003
MAXCAP_TOL = 0.003
PCT_TOL = 0.35
PNG_MAX = 100_000
COORD_TOL = 0.005
CASES = Path(__file__).resolve().parent / "cases" / "report"
NUM = r"-?[0-9]+(?:\.[0-9]+)?"
ARC_Q = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_energy", "fall_energy",
         "cycle_energy")


# ----------------------------------------------------------------------------- parsing
def tables(text: str) -> dict[str, dict]:
    """Markdown tables by their first header cell: {name: {"head", "rows", "start", "end"}}."""
    lines = text.splitlines()
    out, i = {}, 0
    split = lambda ln: [c.strip() for c in ln.strip().strip("|").split("|")]  # noqa: E731
    while i < len(lines):
        if lines[i].startswith("|") and i + 1 < len(lines) and set(lines[i + 1].replace("|", "").strip()) <= set("-: "):
            j = i + 2
            while j < len(lines) and lines[j].startswith("|"):
                j += 1
            head = split(lines[i])
            assert head[0] not in out, f"two tables headed {head[0]!r}"
            out[head[0]] = {"head": head, "rows": [split(ln) for ln in lines[i + 2:j]], "start": i, "end": j}
            i = j
        else:
            i += 1
    return out


def emit(text: str, name: str, head: list[str], rows: list[list[str]]) -> str:
    lines = text.splitlines()
    t = tables(text)[name]
    new = ["| " + " | ".join(head) + " |", lines[t["start"] + 1]] + ["| " + " | ".join(r) + " |" for r in rows]
    return "\n".join(lines[:t["start"]] + new + lines[t["end"]:]) + "\n"


def row_key(label: str):
    if label == "width (sites)":
        return ("sites",)
    m = re.fullmatch(r"(nfet|pfet) W total \(um\)", label)
    if m:
        return ("fet", m.group(1))
    m = re.fullmatch(rf"(?:(\S+->\S+ (?:positive|negative)_unate) )?({'|'.join(ARC_Q)}) @ ({NUM}) pF \((ps|fJ)\)",
                     label)
    if m:
        return ("arc", m.group(1), m.group(2), float(m.group(3)))
    m = re.fullmatch(r"leakage (.+) \(pW\)", label)
    if m:
        return ("leak", m.group(1))
    return ("unknown", label)


def aim_key(label: str):
    m = re.fullmatch(rf"(worst delay|mean delay|worst energy per transition|mean energy per transition) @ ({NUM}) pF "
                     r"\((ps|fJ)\)", label)
    if m:
        return (m.group(1), float(m.group(2)))
    m = re.fullmatch(r"(mean leakage|worst leakage) \(pW\)", label)
    if m:
        return (m.group(1), None)
    m = re.fullmatch(r"(input cap|max_capacitance) (\S+) \((fF|pF)\)", label)
    if m:
        return (m.group(1), m.group(2))
    return ("unknown", label)


def _half_unit(s: str) -> float:
    return 0.5 * 10 ** -(len(s.split(".")[1]) if "." in s else 0)


# ----------------------------------------------------------------------------- bench figures
def groups(F: dict) -> dict:
    """{group: {q: {load: worst over the group's side vectors}}} of one side's bench figures."""
    out: dict = {}
    for key, a in F["paths"].items():
        g = out.setdefault(a["group"], {})
        for q in ARC_Q[:-1]:
            for x, v in a[q].items():
                g.setdefault(q, {})[x] = max(g.get(q, {}).get(x, v), v)
        for x in a["rise_energy"]:
            v = a["rise_energy"][x] + a["fall_energy"][x]
            g.setdefault("cycle_energy", {})[x] = max(g.get("cycle_energy", {}).get(x, v), v)
    return out


def aggregates(F: dict, loads: list[float]) -> dict:
    """{(aim name, arg): value} of one side at one corner, from the bench's side vectors."""
    P = list(F["paths"].values())
    out = {}
    for x in loads:
        d = [a[q][x] for a in P for q in ("cell_rise", "cell_fall")]
        e = [(a["rise_energy"][x] + a["fall_energy"][x]) / 2 for a in P]
        out[("worst delay", x)], out[("mean delay", x)] = max(d), sum(d) / len(d)
        out[("worst energy per transition", x)] = max(e)
        out[("mean energy per transition", x)] = sum(e) / len(e)
    lk = list(F["leak"].values())
    out[("mean leakage", None)], out[("worst leakage", None)] = sum(lk) / len(lk), max(lk)
    for p, c in F["cap"].items():
        out[("input cap", p)] = (c["rise"] + c["fall"]) / 2
    return out


def maxcap_value(M: dict, side: str, out: str) -> float:
    step = float(spec.spec()["liberty"]["max_capacitance_step"])
    return math.floor(M["maxcap"][(side, out)]["cross"] / step + 1e-9) * step


def hints_from(text: str | None, cd) -> dict | None:
    """max_capacitance claims of a report (ours, kit per output) to place the bench's loads."""
    if text is None:
        return None
    t = tables(text).get("aim")
    if not t:
        return None
    out = {}
    for r in t["rows"]:
        k = aim_key(r[0])
        if k[0] == "max_capacitance" and r[1] == compare.MAXCAP_CORNER:
            try:
                out[("ours", k[1])], out[("kit", k[1])] = float(r[2]), float(r[3])
            except ValueError:
                return None
    return out if set(out) == {(s, o) for s in bench.SIDES for o in cd.outputs} else None


def ours_hints(text: str | None, cd, ours: dict, s: dict) -> dict:
    """{("ours", output): pF}: the report's claim (hints_from), else a linear guess from the
    comparison point."""
    h = hints_from(text, cd)
    if h is not None:
        return {("ours", o): h[("ours", o)] for o in cd.outputs}
    return {("ours", o): kit_fixtures.guess(ours["paths"], o, s["loads"], s["limit"]) for o in cd.outputs}


def gds_columns(gds: Path, cell: str) -> dict:
    """Gate columns (x centres of poly over diff), per-gap contacting/breaks, met1 islands."""
    import klayout.db as db
    from viafinger import tech
    T = spec.spec()["template"]
    ly = db.Layout()
    ly.read(str(gds))
    c = ly.cell(cell)
    reg = lambda name: db.Region(c.begin_shapes_rec(ly.layer(*tech.LAYERS[name]))).merged()  # noqa: E731
    dbu = ly.dbu
    diff, poly, licon, met1 = reg("diff"), reg("poly"), reg("licon"), reg("met1")
    box = db.Region(c.begin_shapes_rec(ly.layer(236, 0))).bbox()
    width = box.width() * dbu
    mid = T["height"] / 2 / dbu
    rows = {"n": db.Region(db.Box(box.left, box.bottom, box.right, int(mid))),
            "p": db.Region(db.Box(box.left, int(mid), box.right, box.top))}
    gates = {r: sorted((g.bbox().center().x * dbu) for g in (poly & diff & rows[r]).each()) for r in rows}
    xs: list[float] = []
    for x in sorted(gates["n"] + gates["p"]):
        if not xs or x - xs[-1] > COORD_TOL:
            xs.append(x)
    kinds = []
    for a, b in zip(xs, xs[1:]):
        kind = "uncontacted"
        for r in rows:
            has = [any(abs(g - x) <= COORD_TOL for g in gates[r]) for x in (a, b)]
            if not all(has):
                continue
            seg = db.Region(db.Box(int(round(a / dbu)), box.bottom, int(round(b / dbu)), box.top)) & rows[r]
            d = (diff & seg).merged()
            joined = any(p.bbox().left <= int(round(a / dbu)) and p.bbox().right >= int(round(b / dbu))
                         for p in d.each())
            if not joined:
                kind = "break"
                break
            if not (licon & d).is_empty():
                kind = "contacted"
        kinds.append(kind)
    H = T["height"]
    rails = db.Region(db.Box(box.left, int(-0.24 / dbu), box.right, int(0.24 / dbu))) + \
        db.Region(db.Box(box.left, int((H - 0.24) / dbu), box.right, int((H + 0.24) / dbu)))
    m1 = [p for p in met1.each() if (db.Region(p) & rails).is_empty()]
    return {"x": xs, "kinds": ["edge"] + kinds, "width": width, "met1": len(m1)}


_MEASURED: dict = {}
_KIT: dict = {}


def kit_inputs(cell: str, k: str) -> dict:
    """{"netlist": the kit cell extracted again, "fixture", "keys": {k: key now, and
    "maxcap" at compare.MAXCAP_CORNER}} of one cell's kit cell (cached for the worker); a
    missing or garbled fixture raises kit_fixtures.FixtureError."""
    if (cell, k) not in _KIT:
        cd = cells.get(cell)
        net = kit_fixtures.kit_netlist(cell, k, paths.run_dir("report_bench", f"{cell}_{k}") / "kit")
        fix = kit_fixtures.load(cd.kit_equivalent)
        keys = {k: kit_fixtures.corner_key(cell, k, net)}
        if k == compare.MAXCAP_CORNER:
            keys["maxcap"] = kit_fixtures.maxcap_key(cell, keys[k], fix["maxcap"]["hints"])
        _KIT[(cell, k)] = {"netlist": net, "fixture": fix, "keys": keys}
    return _KIT[(cell, k)]


def measure(cell: str, k: str, gds: Path) -> dict:
    """{"sites", "corners": {k: {side: figures}}, "gds" and, at compare.MAXCAP_CORNER,
    "maxcap"} of one cell at one corner (cached for the worker): ours from the bench, the
    kit cell's from its fixture (its FETs from the netlist extracted again), which must
    record today's keys (else kit_fixtures.FixtureError)."""
    if (cell, k) in _MEASURED:
        return _MEASURED[(cell, k)]
    T = spec.spec()["template"]
    cd = cells.get(cell)
    s = kit_fixtures.settings(cell, k)
    K = kit_inputs(cell, k)
    kit_side = kit_fixtures.kit_side(cell, k, K["fixture"], K["keys"][k])
    r = {"sites": {"ours": bench.sites(gds, cell, (236, 0), T["site_width"]),
                   "kit": bench.sites(kit.path("sc_gds"), cd.kit_equivalent, tuple(T["areaid_standardc"]),
                                      T["site_width"])},
         "corners": {}, "gds": gds_columns(gds, cell)}
    run = paths.run_dir("report_bench", f"{cell}_{k}")
    args = dict(cell=cell, kit_cell=cd.kit_equivalent, inputs=s["inputs"], outputs=s["outputs"],
                netlists={"ours": paths.extracted(cell, k)}, model_lib=models.model_lib(k), V=s["V"], temp=s["temp"],
                sides=("ours",))
    ours = bench.run_corner(slew=s["slew"], loads=s["loads"], run=run, **args)["ours"]
    r["corners"][k] = {"ours": ours,
                       "kit": kit_side | {"fets": bench.fet_w(bench.read_sub(K["netlist"], cd.kit_equivalent)[1])}}
    if k == compare.MAXCAP_CORNER:
        # ours: two loads near the committed figure, else near a linear guess; the kit: its fixture
        rep = paths.report(cell)
        hints = ours_hints(rep.read_text() if rep.exists() else None, cd, ours, s)
        r["maxcap"] = bench.run_maxcap(slews=s["slews"], limit=s["limit"], hints=hints,
                                       run=paths.run_dir("report_bench", f"{cell}_maxcap"), **args)
        r["maxcap"].update(kit_fixtures.kit_maxcap(cell, K["fixture"], K["keys"]["maxcap"]))
    _MEASURED[(cell, k)] = r
    return r


_SAMPLED: dict = {}


def resimulated(cell: str, k: str) -> dict:
    """The fixed sample of the kit cell's figures simulated again (kit_fixtures.resimulate;
    cached for the worker)."""
    if (cell, k) not in _SAMPLED:
        K = kit_inputs(cell, k)
        _SAMPLED[(cell, k)] = kit_fixtures.resimulate(cell, k, K["fixture"], K["netlist"],
                                                      paths.run_dir("report_bench", f"{cell}_{k}_sample"))
    return _SAMPLED[(cell, k)]


def sample_problems(cell: str, k: str, fix: dict, S: dict) -> list[str]:
    """The re-simulated sample S against the fixture: every figure of S within REL_TOL
    (energies plus E_ABS) of the fixture's, each sampled max_capacitance transition within
    REL_TOL and its side vector's crossing within MAXCAP_TOL.  A fixture that lacks a
    sampled figure is a problem too."""
    P: list[str] = []
    name = f"{kit_fixtures.path(fix['kit_cell']).name} {k}"
    F = fix["corners"][k]

    def cmp(where: str, got, want: float, energy: bool = False) -> None:
        try:
            got = float(got)
        except (TypeError, ValueError):
            P.append(f"{name} {where}: fixture {got!r} is not a number")
            return
        if not abs(got - want) <= REL_TOL * abs(want) + (E_ABS if energy else 0.0):
            P.append(f"{name} {where}: fixture {got:.6g}, simulated again {want:.6g} (tol {REL_TOL:.0%})")
    for key, a in S["paths"].items():
        f = F["paths"].get(key, {})
        for q in bench.QUANTITIES:
            for x, v in a[q].items():
                cmp(f"{key} {q} @ {x:g} pF", f.get(q, {}).get(repr(x)), v, "energy" in q)
        for e, v in a["in_cap"].items():
            cmp(f"{key} input cap {e}", f.get("in_cap", {}).get(e), v)
    for vec, v in S["leak"].items():
        cmp(f"leakage {vec}", F["leak"].get(vec), v)
    if S["transitions"]:
        limit = kit_fixtures.settings(cell, k)["limit"]
        try:
            T = kit_fixtures.transitions(fix)
        except kit_fixtures.FixtureError as e:
            return P + [str(e)]
        for so, d in S["transitions"].items():
            for sv, got in d.items():
                f = T.get(so, {}).get(sv)
                if f is None or sorted(f) != sorted(got):
                    P.append(f"{name} max_capacitance {so[1]} {sv}: not in the fixture at the loads {sorted(got)}")
                    continue
                for x, v in got.items():
                    cmp(f"max_capacitance {so[1]} {sv} transition @ {x:.6g} pF", f[x], v)
                lo, hi = sorted(got)
                try:
                    want = bench.crossing(got, lo, hi, limit, sv)
                    have = bench.crossing(f, lo, hi, limit, sv)
                except AssertionError as e:
                    P.append(f"{name} max_capacitance {so[1]} {sv}: {e}")
                    continue
                if not abs(have - want) <= MAXCAP_TOL * want:
                    P.append(f"{name} max_capacitance {so[1]} {sv}: crossing {have:.5f} pF in the fixture, "
                             f"{want:.5f} pF simulated again (tol {MAXCAP_TOL:.1%})")
    return P


def corners_of(M: dict) -> list[str]:
    """The corners M holds figures of, in the page's order."""
    return [k for k in CORNERS if k in M["corners"]]


# ----------------------------------------------------------------------------- the check
def bench_value(M: dict, corner: str, side: str, key: tuple) -> float:
    if key[0] == "sites":
        return M["sites"][side]
    F = M["corners"][corner][side]
    if key[0] == "fet":
        return F["fets"][key[1]]
    if key[0] == "arc":
        G = groups(F)
        g = key[1] or (next(iter(G)) if len(G) == 1 else None)
        assert g in G, f"arc {key[1]} unknown"
        return G[g][key[2]][key[3]]
    if key[0] == "leak":
        return F["leak"][key[1]]
    raise KeyError(key)


def expected_keys(M: dict) -> set:
    F = M["corners"][corners_of(M)[0]]["ours"]
    keys = {("sites",), ("fet", "nfet"), ("fet", "pfet")}
    G = groups(F)
    single = len(G) == 1
    for g, a in G.items():
        for q, d in a.items():
            for load in d:
                keys.add(("arc", None if single else g, q, load))
    return keys | {("leak", v) for v in F["leak"]}


def _tol(want: float, s: str, energy: bool) -> float:
    return REL_TOL * abs(want) + _half_unit(s) + (E_ABS if energy else 0.0)


def _ratio_tol(o: float, t: float, energy: bool) -> float:
    if not energy or not t:
        return RATIO_TOL
    return RATIO_TOL + abs(o / t) * (E_ABS / max(abs(o), 1e-9) + E_ABS / max(abs(t), 1e-9))


def check_figures(cell: str, text: str, M: dict) -> list[str]:
    P: list[str] = []
    t = tables(text).get("figure")
    if not t:
        return ["no figure table"]
    head, rows = t["head"], t["rows"]
    want_head = ["figure"] + [f"{s} {k}" for k in CORNERS for s in ("ours", "kit", "ratio")]
    if head != want_head:
        return [f"table header {head} != {want_head}"]
    seen = set()
    for r in rows:
        if len(r) != len(head):
            P.append(f"row {r[0]!r}: {len(r)} cells")
            continue
        key = row_key(r[0])
        if key in seen:
            P.append(f"row {r[0]!r} twice")
        seen.add(key)
        if key[0] == "unknown":
            P.append(f"unknown row {r[0]!r}")
            continue
        energy = key[0] == "arc" and "energy" in key[2]
        for ci, k in enumerate(CORNERS):
            if k not in M["corners"]:
                continue
            so, sk, sr = r[1 + 3 * ci: 4 + 3 * ci]
            try:
                o, tk, ratio = float(so), float(sk), float(sr)
            except ValueError:
                P.append(f"{r[0]} {k}: not numbers {so!r} {sk!r} {sr!r}")
                continue
            try:
                bo, bk = bench_value(M, k, "ours", key), bench_value(M, k, "kit", key)
            except (AssertionError, KeyError) as e:
                P.append(f"{r[0]}: {e}")
                continue
            for side, got, want, s in (("ours", o, bo, so), ("kit", tk, bk, sk)):
                if abs(got - want) > _tol(want, s, energy):
                    P.append(f"{r[0]} {side} {k}: report {s}, bench {want:.6g} (tol {REL_TOL:.0%})")
            b_ratio = bo / bk if bk else float("nan")
            if not abs(ratio - b_ratio) <= _ratio_tol(bo, bk, energy):
                P.append(f"{r[0]} ratio {k}: report {sr}, bench {b_ratio:.5f}")
    want_keys = expected_keys(M)
    for key in sorted(want_keys - seen, key=str):
        P.append(f"figure {key} missing from the table")
    for key in sorted(seen - want_keys, key=str):
        if key[0] != "unknown":
            P.append(f"row {key} not measured by the bench")
    return P


def aim_bench(cell: str, M: dict) -> dict:
    """{(name, arg, corner): (ours, kit)} from the bench, for every aim of compare.AIMS."""
    cd = cells.get(cell)
    loads = [float(x) for x in spec.spec()["characterization"]["compare_loads"]]
    out = {}
    for name, rel, limit, corners in compare.AIMS:
        for k in corners:
            if k not in M["corners"]:
                continue
            if name == "max_capacitance":
                for o in cd.outputs:
                    out[(name, o, k)] = (maxcap_value(M, "ours", o), maxcap_value(M, "kit", o))
                continue
            ag = {s: aggregates(M["corners"][k][s], loads) for s in bench.SIDES}
            for (n, arg), v in ag["ours"].items():
                if n == name:
                    out[(name, arg, k)] = (v, ag["kit"][(n, arg)])
    return out


def check_aims(cell: str, text: str, M: dict) -> tuple[list[str], list[dict]]:
    """Problems of the aims table, and its rows as read (with the UNMET.md id of each)."""
    P: list[str] = []
    t = tables(text).get("aim")
    if not t:
        return ["no aims table"], []
    if t["head"] != ["aim", "corner", "ours", "kit", "ratio", "target", "status"]:
        return [f"aims table header {t['head']}"], []
    want = aim_bench(cell, M)
    limits = {n: (rel, lim) for n, rel, lim, _ in compare.AIMS}
    seen, read = set(), []
    for r in t["rows"]:
        if len(r) != 7:
            P.append(f"aim row {r[0]!r}: {len(r)} cells")
            continue
        name, arg = aim_key(r[0])
        key = (name, arg, r[1])
        if r[1] in CORNERS and r[1] not in M["corners"]:
            continue                        # another corner's row: judged in that corner's group
        if key in seen:
            P.append(f"aim {r[0]} {r[1]} twice")
        seen.add(key)
        if key not in want:
            P.append(f"aim row {r[0]!r} {r[1]} not measured by the bench")
            continue
        try:
            o, tk, ratio = float(r[2]), float(r[3]), float(r[4])
        except ValueError:
            P.append(f"aim {r[0]} {r[1]}: not numbers {r[2:5]}")
            continue
        bo, bk = want[key]
        energy = "energy" in name
        where = f"{r[0]} {r[1]}"
        for side, got, w, s in (("ours", o, bo, r[2]), ("kit", tk, bk, r[3])):
            if name == "max_capacitance":
                step = float(spec.spec()["liberty"]["max_capacitance_step"])
                lo, hi = M["maxcap"][(side, arg)]["loads"]
                cross = M["maxcap"][(side, arg)]["cross"]
                if not lo * (1 - MAXCAP_TOL) <= cross <= hi * (1 + MAXCAP_TOL):
                    P.append(f"{where} {side}: the bench's loads {lo:.5f}..{hi:.5f} pF do not bracket its "
                             f"crossing {cross:.5f} pF (the committed figure is far off)")
                if abs(got - w) > MAXCAP_TOL * w + step + 1e-12:
                    P.append(f"{where} {side}: report {s} pF, bench {w:.4f} pF (crossing {cross:.5f})")
            elif abs(got - w) > _tol(w, s, energy):
                P.append(f"{where} {side}: report {s}, bench {w:.6g} (tol {REL_TOL:.0%})")
        b_ratio = bo / bk if bk else float("nan")
        rtol = _ratio_tol(bo, bk, energy) + (2 * (MAXCAP_TOL + 0.001) if name == "max_capacitance" else 0)
        if not abs(ratio - b_ratio) <= rtol:
            P.append(f"{where} ratio: report {r[4]}, bench {b_ratio:.5f}")
        if abs(ratio - (o / tk if tk else float("nan"))) > 0.0001 + abs(o / tk) * (_half_unit(r[2]) / abs(o) +
                                                                                  _half_unit(r[3]) / abs(tk)):
            P.append(f"{where} ratio {r[4]} is not ours / kit = {r[2]} / {r[3]}")
        rel, lim = limits[name]
        if r[5] != f"ratio {rel} {lim:g}":
            P.append(f"{where} target {r[5]!r}, the aim is ratio {rel} {lim:g}")
        met = compare.judge(ratio, rel, lim)
        if r[6] != ("met" if met else "UNMET"):
            P.append(f"{where} status {r[6]!r}, ratio {r[4]} {rel} {lim:g} is {'met' if met else 'not met'}")
        read.append({"id": compare.aim_id(cell, name, arg, r[1]), "met": met, "ours_bench": bo})
    for key in sorted(set(want) - seen, key=str):
        P.append(f"aim {key} missing from the aims table")
    unmet_ids = [x["id"] for x in read if not x["met"]]
    m = re.search(r"Aims not met: (\d+), each a row of UNMET\.md \(([^)]*)\)\.", text)
    listed = re.findall(r"`([^`]+)`", m.group(2)) if m else []
    mine = [i for i in listed if i.rsplit("/", 1)[-1] in M["corners"]]
    if m and int(m.group(1)) != len(listed):
        P.append(f"the aims-not-met sentence counts {m.group(1)} and lists {len(listed)}")
    if unmet_ids:
        if not m or mine != unmet_ids:
            P.append(f"the aims-not-met sentence does not list {unmet_ids}")
    elif mine or (not m and "Every aim is met." not in text) or (m and "Every aim is met." in text):
        P.append(f"every aim of {'/'.join(corners_of(M))} is met, the page does not say so")
    return P, read


def check_layout(cell: str, text: str, M: dict) -> list[str]:
    P: list[str] = []
    T = spec.spec()["template"]
    G = M["gds"]
    tb = tables(text)
    sites = round(M["sites"]["ours"])
    if "column" in tb:
        rows = tb["column"]["rows"]
        if len(rows) != len(G["x"]):
            P.append(f"layout: {len(rows)} gate columns listed, the GDS has {len(G['x'])}")
        m = re.search(r"(\d+) gate columns?, left to right", text)
        if not m or int(m.group(1)) != len(rows):
            P.append("layout: the column count sentence disagrees with the table")
        prev = 0.0
        tot = 0.0
        for i, r in enumerate(rows):
            try:
                pitch = float(r[2])
            except (ValueError, IndexError):
                P.append(f"layout column row {r}")
                continue
            tot += pitch
            if i < len(G["x"]):
                want = G["x"][i] - prev
                prev = G["x"][i]
                if abs(pitch - want) > COORD_TOL:
                    P.append(f"layout column {i + 1}: pitch {r[2]} um, GDS {want:.3f} um")
                kind = "edge" if r[3] == "cell edge" else r[3]
                if kind != G["kinds"][i]:
                    P.append(f"layout column {i + 1}: '{r[3]}', the GDS has {G['kinds'][i]}")
        m = re.search(rf"Pitches: (\d+) contacted, (\d+) uncontacted, (\d+) breaks?\. Sum of the pitches plus "
                      rf"({NUM}) um from the last gate to the right edge: ({NUM}) um; (\d+) sites = ({NUM}) um\.", text)
        if not m:
            P.append("layout: the pitch summary sentence is missing")
        else:
            cnt = [int(m.group(i)) for i in (1, 2, 3)]
            if cnt != [G["kinds"].count(k) for k in ("contacted", "uncontacted", "break")]:
                P.append(f"layout: pitch counts {cnt}, GDS {G['kinds']}")
            right = float(m.group(4))
            if G["x"] and abs(right - (G["width"] - G["x"][-1])) > COORD_TOL:
                P.append(f"layout: right edge {right} um, GDS {G['width'] - G['x'][-1]:.3f} um")
            if abs(float(m.group(5)) - (tot + right)) > COORD_TOL or float(m.group(5)) > G["width"] + COORD_TOL:
                P.append(f"layout: total {m.group(5)} um is not the pitches plus the edge or exceeds the cell")
            if int(m.group(6)) != sites:
                P.append(f"layout: {m.group(6)} sites, GDS {sites}")
    m = re.search(rf"One site less \((\d+) sites = ({NUM}) um\) does not fit: \S", text)
    if "column" in tb and not m:
        P.append("layout: no reason why one site less does not fit (CellDef.notes['one_site_less'])")
    if m and (int(m.group(1)) != sites - 1 or abs(float(m.group(2)) - (sites - 1) * T["site_width"]) > COORD_TOL):
        P.append(f"layout: 'one site less' says {m.group(1)} sites = {m.group(2)} um")
    m = re.search(r"met1 inside the cell: (\d+|none) ", text)
    if m:
        n = 0 if m.group(1) == "none" else int(m.group(1))
        listed = len(tb["met1"]["rows"]) if "met1" in tb else 0
        if n != G["met1"]:
            P.append(f"layout: {m.group(1)} met1 shapes stated, the GDS has {G['met1']} off the rails")
        if (listed > 0) != (G["met1"] > 0):
            P.append(f"layout: {listed} met1 uses listed for the GDS's {G['met1']} met1 shapes off the rails")
    elif G["met1"]:
        P.append(f"the GDS has {G['met1']} met1 shapes off the rails; the report lists no met1 use")
    return P


def check_sweep(cell: str, text: str, M: dict) -> list[str]:
    import json
    p = paths.REPORTS / "data" / f"{cell}_sweep.json"
    tb = tables(text)
    if not p.exists():
        return ["a sizing sweep table without reports/data file"] if "variant" in tb else []
    d = json.loads(p.read_text())
    if "variant" not in tb:
        return [f"{p.name} exists, the page has no sweep table"]
    P = []
    rows = tb["variant"]["rows"]
    n_par = len(d["params"])
    if len(rows) != len(d["rows"]) + 1:
        P.append(f"sweep: {len(rows) - 1} variants on the page, {len(d['rows'])} in {p.name}")
    loads = [float(x) for x in spec.spec()["characterization"]["compare_loads"]]
    ag = {(k, s): aggregates(M["corners"][k][s], loads) for k in corners_of(M) for s in bench.SIDES}

    def bench_fig(label: str, side: str) -> float:
        m = re.fullmatch(rf"(.+?)(?: @ ({NUM}) pF)? (tt|ss) \((\w+)\)", label)
        name, load, k = m.group(1), m.group(2), m.group(3)
        if k not in M["corners"]:
            return None                     # another corner's figure: judged in that corner's group
        if name == "max input cap":
            return max(v for (n, _), v in ag[(k, side)].items() if n == "input cap")
        if name.startswith("input cap "):
            return ag[(k, side)][("input cap", name.split()[-1])]
        return ag[(k, side)][(name, float(load) if load else None)]
    chosen = [r for r in d["rows"] if r["chosen"]]
    if len(chosen) != 1:
        return P + [f"sweep: {len(chosen)} chosen rows"]
    for who, figs, side in (("chosen", chosen[0]["ours"], "ours"), ("kit", d["kit"], "kit")):
        for i, lab in enumerate(d["figures"]):
            want = bench_fig(lab, side)
            got = figs[lab]
            if want is not None and abs(got - want) > REL_TOL * abs(want) + ("energy" in lab) * E_ABS:
                P.append(f"sweep {who} row {lab}: {got:.4g}, the cell measures {want:.4g} (stale sweep?)")
            page_row = rows[0] if who == "kit" else next((r for r in rows if r[0].endswith("(chosen)")), None)
            if page_row is None or abs(float(page_row[1 + n_par + i]) - got) > 10 ** (math.floor(math.log10(abs(got))) - 2):
                P.append(f"sweep {who} row {lab}: the page does not show {got:.4g}")
    return P


def check(cell: str, text: str, M: dict) -> list[str]:
    """Problems of a report text against the bench figures M (empty = agrees)."""
    cd = cells.get(cell)
    T = spec.spec()["template"]
    ch = spec.spec()["characterization"]
    P = check_figures(cell, text, M)
    P += check_aims(cell, text, M)[0]
    P += check_layout(cell, text, M)
    P += check_sweep(cell, text, M)
    # --- sentences
    so, sk = M["sites"]["ours"], M["sites"]["kit"]
    m = re.search(rf"drive (\d+); (\d+) sites \(({NUM}) um\) x ({NUM}) um\. Nearest kit cell: (\S+) \((\d+) sites\)", text)
    if not m:
        P.append("header sentence (drive, sites, kit cell) missing")
    else:
        if int(m.group(1)) != cd.drive:
            P.append(f"drive {m.group(1)} != {cd.drive}")
        if int(m.group(2)) != so or abs(float(m.group(3)) - so * T["site_width"]) > 0.005:
            P.append(f"header says {m.group(2)} sites ({m.group(3)} um), GDS {so:g}")
        if abs(float(m.group(4)) - T["height"]) > 0.005:
            P.append(f"height {m.group(4)} != {T['height']}")
        if m.group(5) != cd.kit_equivalent or int(m.group(6)) != sk:
            P.append(f"kit cell {m.group(5)} ({m.group(6)} sites) != {cd.kit_equivalent} ({sk:g})")
    fets = M["corners"][corners_of(M)[0]]["ours"]["fets"]
    for m in re.finditer(rf"nfet ({NUM}) / pfet ({NUM}) um", text):
        if abs(float(m.group(1)) - fets["nfet"]) > 0.005 or abs(float(m.group(2)) - fets["pfet"]) > 0.005:
            P.append(f"sizing says nfet {m.group(1)} / pfet {m.group(2)}, netlist {fets}")
    for m in re.finditer(r"so (\d+) sites", text):
        if int(m.group(1)) != so:
            P.append(f"sizing says {m.group(1)} sites, GDS {so:g}")
    m = re.search(rf"CellDef\.notes: sites (\d+), wn ({NUM}), wp ({NUM})", text)
    if m and (int(m.group(1)) != so or abs(float(m.group(2)) - fets["nfet"]) > 0.005
              or abs(float(m.group(3)) - fets["pfet"]) > 0.005):
        P.append(f"notes line {m.group(0)!r} disagrees with GDS/netlist")
    m = re.search(rf"input transition ({NUM}) ns \(20-80 %, linear ramp\), loads ({NUM}) and ({NUM}) pF", text)
    if not m or float(m.group(1)) != float(ch["compare_input_transition"]) or \
            [float(m.group(2)), float(m.group(3))] != [float(x) for x in ch["compare_loads"]]:
        P.append("comparison point sentence missing or not the spec's")
    m = re.search(rf"in the ({NUM}) ns window of the output edge", text)
    if not m or float(m.group(1)) != bench.WIN_NS:
        P.append(f"the energy window stated ({m.group(1) if m else 'none'} ns) is not the bench's {bench.WIN_NS:g} ns")
    n_sv = len(bench.side_vectors(list(cd.inputs), dict(cd.outputs)))
    n_g = len({sv["group"] for sv in bench.side_vectors(list(cd.inputs), dict(cd.outputs))})
    m = re.search(r"(\d+) arcs?: every input to every output under every sensitizing side-input vector "
                  r"\((\d+) timing arcs? by input, output and sense\)", text)
    if not m or (int(m.group(1)), int(m.group(2))) != (n_sv, n_g):
        P.append(f"arc count sentence missing or not {n_sv} arcs / {n_g} timing arcs")
    # --- summary line
    m = re.search(r"Largest \|ours / kit - 1\|: (.*)\.\n", text)
    if not m:
        P.append("summary line missing")
    else:
        for part in m.group(1).split("; "):
            k, rest = part.split(": ", 1)
            if k not in CORNERS:
                P.append(f"summary corner {k!r}")
                continue
            if k not in M["corners"]:
                continue                    # judged in that corner's group
            C = M["corners"][k]
            go, gk = groups(C["ours"]), groups(C["kit"])
            for g, v in re.findall(rf"([a-z ]+?) ({NUM}) %", rest):
                g = g.strip(", ")
                ds = []
                for arc, a in go.items():
                    b = gk[arc]
                    if g == "delays and transitions":
                        ds += [a[q][x] / b[q][x] - 1 for q in
                               ("cell_rise", "cell_fall", "rise_transition", "fall_transition") for x in a[q]]
                    elif g == "cycle energy":
                        ds += [a["cycle_energy"][x] / b["cycle_energy"][x] - 1 for x in a["cycle_energy"]]
                if g == "input cap":
                    ds = [(C["ours"]["cap"][p]["rise"] + C["ours"]["cap"][p]["fall"]) /
                          (C["kit"]["cap"][p]["rise"] + C["kit"]["cap"][p]["fall"]) - 1 for p in C["ours"]["cap"]]
                if g == "leakage":
                    ds = [C["ours"]["leak"][v] / C["kit"]["leak"][v] - 1 for v in C["ours"]["leak"]]
                if not ds:
                    P.append(f"summary group {g!r} unknown")
                    continue
                want = 100 * max(abs(d) for d in ds)
                if abs(float(v) - want) > PCT_TOL:
                    P.append(f"summary {k} {g}: report {v} %, bench {want:.3f} %")
    # --- picture
    m = re.search(r"!\[[^\]]*\]\((img/[^)]+\.png)\)", text)
    if not m:
        P.append("no layout picture")
    else:
        png = paths.REPORTS / m.group(1)
        if m.group(1) != f"img/{cell}.png":
            P.append(f"picture {m.group(1)} is not img/{cell}.png")
        elif not png.exists():
            P.append(f"{png} missing")
        else:
            data = png.read_bytes()
            if data[:8] != b"\x89PNG\r\n\x1a\n" or len(data) > PNG_MAX:
                P.append(f"{png}: not a PNG or {len(data)} bytes > {PNG_MAX}")
            else:
                w, h = struct.unpack(">II", data[16:24])
                if not (100 <= w <= 1000 and 100 <= h <= 1000):
                    P.append(f"{png}: {w}x{h} px")
    # --- sign-off (the gates themselves run in tests/test_drc.py and tests/test_lvs.py,
    # which require exactly this: 0 errors everywhere, LVS match)
    m = re.search(r"Magic drc\(full\) in the tapped two-row context: (\d+) errors; kit KLayout deck "
                  r"\(feol, beol, offgrid\): (\d+) errors; layer checks: (\d+) errors; "
                  r"LVS \(netgen, Magic extraction vs cdl/(\S+)\.cdl\): (\S+?)\.", text)
    if not m:
        P.append("sign-off line missing")
    elif m.groups() != ("0", "0", "0", cell, "match"):
        P.append(f"sign-off line says {m.group(0)!r}, the gates require 0/0/0 and match")
    return P


# ----------------------------------------------------------------------------- mutations
def _row(t, label, corner=None):
    hit = [r for r in t["rows"] if (r[0] == label or (label == "(chosen)" and r[0].endswith(label)))
           and (corner is None or r[1] == corner)]
    assert hit, f"no row {label!r} {corner or ''}"
    return hit[0]


def _col(head, name):
    assert name in head, f"no column {name!r}"
    return head.index(name)


def _fmt_like(s: str, v: float) -> str:
    d = len(s.split(".")[1]) if "." in s else 0
    return f"{v:.{d}f}"


def _recompute_ratio(head, r, corner):
    o, t = float(r[_col(head, f"ours {corner}")]), float(r[_col(head, f"kit {corner}")])
    r[_col(head, f"ratio {corner}")] = f"{o / t:.4f}" if t else "nan"


def _recompute_aim_ratio(r):
    r[4] = f"{float(r[2]) / float(r[3]):.4f}"


def mutate(text: str, case: dict, M: dict | None = None) -> str:
    """Edits of a case.  table "figure" (default): columns "ours tt" .. ; table "aim": rows by
    label and "corner", columns "ours" / "kit" / "status"; table "column": rows by index."""
    for e in case["edits"]:
        op = e["op"]
        if op == "replace":
            assert e["old"] in text, f"replace: {e['old']!r} not in the report"
            text = text.replace(e["old"], e["new"], 1)
            continue
        if op == "regex":
            text, n = re.subn(e["pattern"], e["repl"], text, count=1)
            assert n == 1, f"regex: {e['pattern']!r} not in the report"
            continue
        name = e.get("table", "figure")
        t = tables(text)[name]
        head, rows = t["head"], t["rows"]
        aim = name == "aim"
        if op == "swap_sides":
            for r in rows:
                for k in CORNERS:
                    a, b = _col(head, f"ours {k}"), _col(head, f"kit {k}")
                    r[a], r[b] = r[b], r[a]
                    _recompute_ratio(head, r, k)
        elif op == "swap_columns":
            a, b = _col(head, e["a"]), _col(head, e["b"])
            for r in rows:
                r[a], r[b] = r[b], r[a]
                for k in CORNERS:
                    _recompute_ratio(head, r, k)
        elif op == "swap_rows":
            ra, rb = _row(t, e["a"], e.get("corner")), _row(t, e["b"], e.get("corner"))
            lo = 2 if aim else 1
            ra[lo:], rb[lo:] = rb[lo:], ra[lo:]
        elif op == "scale":
            r = rows[e["index"]] if "index" in e else _row(t, e["row"], e.get("corner"))
            for cname in e["columns"]:
                c = _col(head, cname)
                r[c] = _fmt_like(r[c], float(r[c]) * e["factor"])
            if e.get("ratio", "recompute") == "recompute":
                if aim:
                    _recompute_aim_ratio(r)
                elif name == "figure":
                    for k in CORNERS:
                        _recompute_ratio(head, r, k)
        elif op == "copy":
            # one row's cells into another's (e.g. the mean delay into the worst delay row)
            src, dst = _row(t, e["from"], e.get("corner")), _row(t, e["row"], e.get("corner"))
            for cname in e["columns"]:
                dst[_col(head, cname)] = src[_col(head, cname)]
            if aim:
                _recompute_aim_ratio(dst)
        elif op == "best_side":
            # a timing-arc figure taken from the best (smallest) side vector of its group
            assert M is not None, "best_side needs the bench figures"
            r = _row(t, e["row"])
            key = row_key(r[0])
            for cname in e["columns"]:
                side, k = cname.split()
                vals = [a[key[2]][key[3]] for a in M["corners"][k][side]["paths"].values() if a["group"] == key[1]]
                assert len(vals) > 1, f"{key[1]} has one side vector"
                r[_col(head, cname)] = _fmt_like(r[_col(head, cname)], min(vals))
            for k in CORNERS:
                _recompute_ratio(head, r, k)
        elif op == "offset":
            # one printed number moved by delta (same decimals), nothing else recomputed
            r = rows[e["index"]] if "index" in e else _row(t, e["row"], e.get("corner"))
            c = _col(head, e["column"])
            r[c] = _fmt_like(r[c], float(r[c]) + e["delta"])
        elif op == "set":
            r = rows[e["index"]] if "index" in e else _row(t, e["row"], e.get("corner"))
            r[_col(head, e["column"])] = str(e["value"])
        elif op == "drop_row":
            rows.remove(rows[e["index"]] if "index" in e else _row(t, e["row"], e.get("corner")))
        else:
            raise ValueError(f"unknown op {op!r}")
        text = emit(text, name, head, rows)
    return text


def _cases():
    """(corner, cell, name, case) of every case: the corner whose check must judge it."""
    out = []
    for p in sorted(CASES.glob("*.yaml")):
        case = yaml.safe_load(p.read_text())
        k = case.get("corner", compare.MAXCAP_CORNER)
        assert k in CORNERS, f"{p.name}: corner {k!r} is not one of {CORNERS}"
        out.append(pytest.param(k, case.get("cell", "viafinger_hd__inv_1"), p.stem, case, id=p.stem))
    assert out, f"no cases in {CASES}"
    return out


GRID = [(c, k) for c in cells.names() for k in CORNERS]


# ----------------------------------------------------------------------------- tests
@pytest.mark.parametrize("cell,corner_key", GRID)
def test_report_agrees_with_bench(cell, corner_key, cell_gds):
    rep = paths.report(cell)
    assert rep.exists(), f"{rep} missing: run `python -m viafinger report`"
    problems = check(cell, rep.read_text(), measure(cell, corner_key, cell_gds[cell]))
    assert problems == [], "\n".join(problems)


@pytest.mark.parametrize("cell,corner_key", GRID)
def test_aims_and_unmet(cell, corner_key, cell_gds):
    """Each aim (compare.AIMS) of the corner not met is a row of UNMET.md with the bench's
    value; a met aim has none."""
    problems, read = check_aims(cell, paths.report(cell).read_text(), measure(cell, corner_key, cell_gds[cell]))
    assert problems == [], "\n".join(problems)
    assert read, "no aims read"
    assert {a["id"].rsplit("/", 1)[-1] for a in read} == {corner_key}
    for a in read:
        unmet.check(a["id"], a["met"], a["ours_bench"])


@pytest.mark.parametrize("cell,corner_key", GRID)
def test_bench_reads_the_kit_cell(cell, corner_key, cell_gds):
    """The bench's kit netlist is the kit cell: its FETs equal the kit's own libs.ref netlist."""
    cd = cells.get(cell)
    ports, text = bench.read_sub(kit.path("sc_spice"), cd.kit_equivalent)
    w = {"nfet": 0.0, "pfet": 0.0}
    for ln in text.splitlines():
        m = re.search(r"(nfet|pfet)\S*\s.*\bw=([0-9.eE+-]+)(u?)", ln)
        if m:                                    # the kit writes w=650000u (x 1e-6 um)
            w[m.group(1)] += float(m.group(2)) * (1e-6 if m.group(3) else 1.0)
    ref = {k: round(v, 6) for k, v in w.items()}
    assert ref["nfet"] > 0 and ref["pfet"] > 0, ref
    assert measure(cell, corner_key, cell_gds[cell])["corners"][corner_key]["kit"]["fets"] == ref, (corner_key, ref)
    assert set(cd.pins) <= set(ports)


@pytest.mark.parametrize("cell,corner_key", GRID)
def test_kit_fixture_records_todays_inputs(cell, corner_key):
    """The hash check: the kit cell's fixture records the keys of today's inputs (its netlist
    extracted again, the model files, bench.py, the spec's values)."""
    K = kit_inputs(cell, corner_key)
    kc = cells.get(cell).kit_equivalent
    bad = kit_fixtures.stale({kc: K["fixture"]}, {kc: K["keys"]})
    assert bad == [], "\n".join(bad)


@pytest.mark.parametrize("cell,corner_key", GRID)
def test_kit_sample_agrees_with_fixture(cell, corner_key):
    """The fixed sample of the kit cell's figures, simulated again, equals the fixture within
    the bench's tolerances."""
    fix = kit_inputs(cell, corner_key)["fixture"]
    S = resimulated(cell, corner_key)
    smp = kit_fixtures.sample(cell, corner_key, fix)
    assert len(S["paths"]) == len(smp["vectors"]) > 0 and S["leak"]
    assert {o for _, o in S["transitions"]} == (set(cells.get(cell).outputs)
                                                if corner_key == compare.MAXCAP_CORNER else set())
    P = sample_problems(cell, corner_key, fix, S)
    assert P == [], "\n".join(P)


def test_the_sample_is_fixed_and_covers_every_kit_cell():
    """Every kit cell at every corner: one timing group (tt the first, ss the last of the
    bench's order), at compare.MAXCAP_CORNER one max_capacitance side vector per output (the
    one setting the fixture's figure); the same on every call; fewer side vectors than the
    cell has wherever it has more than one group."""
    for cell in cells.names():
        cd = cells.get(cell)
        fix = kit_fixtures.load(cd.kit_equivalent)
        svs = bench.side_vectors(list(cd.inputs), dict(cd.outputs))
        groups = list(dict.fromkeys(sv["group"] for sv in svs))
        for j, k in enumerate(CORNERS):
            smp = kit_fixtures.sample(cell, k, fix)
            assert smp == kit_fixtures.sample(cell, k, fix)
            assert {svs[i]["group"] for i in smp["vectors"]} == {groups[0] if j == 0 else groups[-1]}, (cell, k)
            assert len(smp["vectors"]) == sum(sv["group"] == svs[smp["vectors"][0]]["group"] for sv in svs)
            if len(groups) > 1:
                assert len(smp["vectors"]) < len(svs)
            if k == compare.MAXCAP_CORNER:
                T = kit_fixtures.transitions(fix)
                H = kit_fixtures.hints(fix)
                lim = kit_fixtures.settings(cell, k)["limit"]
                for o in cd.outputs:
                    d = T[("kit", o)]
                    cr = {sv: bench.crossing(x, H[("kit", o)], H[("kit", o)] * bench.MC_ABOVE, lim, sv)
                          for sv, x in d.items()}
                    assert smp["maxcap"][o] == min(cr, key=cr.get)
            else:
                assert smp["maxcap"] == {}


CASE_CELL = "viafinger_hd__inv_1"


def _kit_sample(cell, corner_key):
    """The kit fixture and the sample simulated again (which agree), the first sampled path's
    key and its largest load, and edited(fn): the sample's problems with a copy of the
    fixture edited by fn(corner, fixture)."""
    import copy
    fix = kit_inputs(cell, corner_key)["fixture"]
    S = resimulated(cell, corner_key)
    assert sample_problems(cell, corner_key, fix, S) == []
    key = next(iter(S["paths"]))
    x = max(S["paths"][key]["cell_rise"])

    def edited(fn) -> list[str]:
        f = copy.deepcopy(fix)
        fn(f["corners"][corner_key], f)
        return sample_problems(cell, corner_key, f, S)
    return fix, S, key, x, edited


@pytest.mark.parametrize("cell,corner_key", [(CASE_CELL, compare.MAXCAP_CORNER)])
def test_kit_sample_cases(cell, corner_key):
    """Edits of the fixture in the sampled part: a delay, an energy, an input cap, a leakage
    and a max_capacitance transition doubled fail; a delay 1.1 x REL_TOL off fails, 0.9 x
    passes; the sampled side vector's max_capacitance crossing moved 1.1 x MAXCAP_TOL (its
    transitions within REL_TOL) fails, 0.9 x passes; the sampled side vector missing fails."""
    fix, S, key, x, edited = _kit_sample(cell, corner_key)

    def scale(q, factor, sub=None):
        def fn(C, f):
            d = C["paths"][key][q]
            k_ = sub if sub is not None else repr(x)
            d[k_] = d[k_] * factor
        return fn
    for q, sub in (("cell_rise", None), ("rise_energy", None), ("in_cap", "rise")):
        assert any(q.split("_")[0] in p or "input cap" in p for p in edited(scale(q, 2.0, sub))), q
    vec = next(iter(S["leak"]))
    assert any("leakage" in p for p in edited(lambda C, f: C["leak"].__setitem__(vec, 2 * C["leak"][vec])))
    want = S["paths"][key]["cell_rise"][x]
    for factor, fails in ((1.1, True), (0.9, False)):
        bad = edited(lambda C, f: C["paths"][key]["cell_rise"].__setitem__(repr(x), want * (1 + factor * REL_TOL)))
        assert bool(bad) == fails, (factor, bad)
    # max_capacitance: the sampled side vector of the output
    (_, o), d = next(iter(S["transitions"].items()))
    sv, got = next(iter(d.items()))
    lo, hi = sorted(got)
    assert any("max_capacitance" in p for p in edited(
        lambda C, f: f["maxcap"]["transitions"][o].__setitem__(sv, [2 * v for v in f["maxcap"]["transitions"][o][sv]])))
    slope = (got[hi] - got[lo]) / (hi - lo)
    cross = bench.crossing(got, lo, hi, kit_fixtures.settings(cell, corner_key)["limit"], sv)
    for factor, fails in ((1.1, True), (0.9, False)):
        dt = factor * MAXCAP_TOL * cross * slope           # both transitions lower by dt: crossing up
        assert dt < 0.5 * REL_TOL * got[lo]
        bad = edited(lambda C, f: f["maxcap"]["transitions"][o].__setitem__(sv, [got[lo] - dt, got[hi] - dt]))
        assert bool(bad) == fails and all("crossing" in p for p in bad), (factor, bad)
    assert any("not in the fixture" in p for p in edited(lambda C, f: f["maxcap"]["transitions"][o].pop(sv)))
    assert edited(lambda C, f: C["paths"].pop(key))


def _edited_capacitor(src: Path, out: Path) -> Path:
    text = src.read_text()
    m = re.search(r"(?m)^(C\S+ \S+ \S+ )([0-9.eE+-]+)(f?)$", text)
    assert m and float(m.group(2)) > 0, "no capacitor with a value in the kit netlist"
    out.write_text(text[:m.start(2)] + f"{float(m.group(2)) * 1.001:.6g}" + text[m.end(2):])
    assert out.read_text() != text
    return out


def _model_copy(tmp_path: Path, k: str, change: bool) -> Path:
    """A copy of corner k's model library whose includes are copies of the kit's files; with
    `change`, one digit of the first included file changed."""
    from viafinger.char import models as M
    lib = M.model_lib(k)
    text = lib.read_text()
    incs = re.findall(r'(?m)^\.include "([^"]+)"', text)
    assert incs, f"{lib} includes nothing"
    for i, f in enumerate(incs):
        data = Path(f).read_bytes()
        if change and i == 0:
            j = data.index(b"=", len(data) // 2)
            j = next(n for n in range(j, len(data)) if data[n:n + 1].isdigit())
            data = data[:j] + (b"1" if data[j:j + 1] != b"1" else b"2") + data[j + 1:]
        (tmp_path / Path(f).name).write_bytes(data)
        text = text.replace(f'"{f}"', f'"{tmp_path / Path(f).name}"')
    out = tmp_path / lib.name
    out.write_text(text)
    return out


@pytest.mark.parametrize("cell,corner_key", [(CASE_CELL, compare.MAXCAP_CORNER)])
def test_kit_fixture_stale_cases(cell, corner_key, tmp_path):
    """A stale kit fixture fails, never passes: the recorded key edited (each corner's and
    max_capacitance's loads), and each input changed by one byte: a copy of a model file
    (an unchanged copy keys alike), one capacitor of the kit netlist, bench.py; measure()'s
    kit figures refuse a stale fixture, naming the command."""
    import copy
    K = kit_inputs(cell, corner_key)
    fix, keys, net = K["fixture"], K["keys"], K["netlist"]
    kc = cells.get(cell).kit_equivalent
    k = corner_key
    assert kit_fixtures.stale({kc: fix}, {kc: keys}) == []
    f = copy.deepcopy(fix)
    f["corners"][k]["key"] = "0" * kit_fixtures.KEY_LEN
    bad = kit_fixtures.stale({kc: f}, {kc: keys})
    assert len(bad) == 1 and bad[0].startswith(kc) and kit_fixtures.COMMAND in bad[0], bad
    with pytest.raises(kit_fixtures.FixtureError, match=re.escape(kit_fixtures.COMMAND)):
        kit_fixtures.kit_side(cell, k, f, keys[k])
    f = copy.deepcopy(fix)
    f["maxcap"]["hints"] = {o: h * 1.05 for o, h in f["maxcap"]["hints"].items()}
    with pytest.raises(kit_fixtures.FixtureError, match="maxcap inputs"):
        kit_fixtures.kit_maxcap(cell, f, kit_fixtures.maxcap_key(cell, keys[k], f["maxcap"]["hints"]))
    # each input, one byte
    for d in ("same", "changed"):
        (tmp_path / d).mkdir()
    assert kit_fixtures.corner_key(cell, k, net, _model_copy(tmp_path / "same", k, False)) == keys[k]
    assert kit_fixtures.corner_key(cell, k, net, _model_copy(tmp_path / "changed", k, True)) != keys[k]
    assert kit_fixtures.corner_key(cell, k, _edited_capacitor(net, tmp_path / net.name)) != keys[k]
    src = tmp_path / "bench.py"
    src.write_text(Path(bench.__file__).read_text() + "# one line more\n")
    assert kit_fixtures.corner_key(cell, k, net, src=src) != keys[k]
    assert kit_fixtures.corner_key(cell, k, net) == keys[k]


@pytest.mark.parametrize("cell,corner_key", [(CASE_CELL, compare.MAXCAP_CORNER)])
def test_one_kit_cell_stale_among_current(cell, corner_key, tmp_path):
    """Every kit cell's fixture current but one, whose kit netlist changed (one capacitor
    0.1 % larger): the check fails naming that kit cell alone."""
    fixtures = {cells.get(c).kit_equivalent: kit_fixtures.load(cells.get(c).kit_equivalent) for c in cells.names()}
    keys = {kc: {k: f["corners"][k]["key"] for k in CORNERS} | {"maxcap": f["maxcap"]["key"]}
            for kc, f in fixtures.items()}
    assert kit_fixtures.stale(fixtures, keys) == []
    K = kit_inputs(cell, corner_key)
    kc = cells.get(cell).kit_equivalent
    edited = _edited_capacitor(K["netlist"], tmp_path / "k.spice")
    keys[kc][corner_key] = kit_fixtures.corner_key(cell, corner_key, edited)
    bad = kit_fixtures.stale(fixtures, keys)
    assert [b.split(":")[0] for b in bad] == [kc], bad
    assert f"{corner_key} inputs" in bad[0]


def test_missing_or_garbled_fixture_is_an_error(tmp_path):
    """A missing, garbled (not JSON, cut short) or incomplete fixture (a corner, a side vector,
    a load, a max_capacitance side vector gone) is an error naming the command, never a pass."""
    import copy
    import json
    cell = CASE_CELL
    kc = cells.get(cell).kit_equivalent
    real = kit_fixtures.path(kc).read_text()
    Err = kit_fixtures.FixtureError
    with pytest.raises(Err, match=r"missing.*make kit-fixtures"):
        kit_fixtures.load(kc, tmp_path / "none.json")
    for name, text in (("not_json", "{ not json"), ("cut", real[:len(real) // 2]), ("empty", "")):
        (tmp_path / name).write_text(text)
        with pytest.raises(Err, match=r"garbled.*make kit-fixtures"):
            kit_fixtures.load(kc, tmp_path / name)
    d = json.loads(real)
    d.pop("maxcap")
    (tmp_path / "no_maxcap").write_text(json.dumps(d))
    with pytest.raises(Err, match="make kit-fixtures"):
        kit_fixtures.load(kc, tmp_path / "no_maxcap")
    d = json.loads(real)
    d["corners"].pop("ss")
    (tmp_path / "no_ss").write_text(json.dumps(d))
    with pytest.raises(Err, match="make kit-fixtures"):
        kit_fixtures.load(kc, tmp_path / "no_ss")
    (tmp_path / "other").write_text(real)
    with pytest.raises(Err, match="not a fixture of sky130_fd_sc_hd__fa_1"):
        kit_fixtures.load("sky130_fd_sc_hd__fa_1", tmp_path / "other")
    fix = kit_fixtures.load(kc)
    k = CORNERS[0]
    key = fix["corners"][k]["key"]
    sv = next(iter(fix["corners"][k]["paths"]))
    for edit in (lambda C: C["paths"].pop(sv), lambda C: C["leak"].pop(next(iter(C["leak"]))),
                 lambda C: C["paths"][sv]["cell_rise"].pop(next(iter(C["paths"][sv]["cell_rise"]))),
                 lambda C: C["paths"][sv].__setitem__("cell_fall", "fast")):
        f = copy.deepcopy(fix)
        edit(f["corners"][k])
        with pytest.raises(Err, match="make kit-fixtures"):
            kit_fixtures.kit_side(cell, k, f, key)
    f = copy.deepcopy(fix)
    o = next(iter(f["maxcap"]["transitions"]))
    f["maxcap"]["transitions"][o].pop(next(iter(f["maxcap"]["transitions"][o])))
    with pytest.raises(Err, match="make kit-fixtures"):
        kit_fixtures.kit_maxcap(cell, f, f["maxcap"]["key"])


@pytest.mark.parametrize("corner_key,cell,name,case", _cases())
def test_report_cases(corner_key, cell, name, case, cell_gds):
    text = paths.report(cell).read_text()
    M = measure(cell, corner_key, cell_gds[cell])
    bad = mutate(text, case, M)
    assert bad != text, f"case {name} changed nothing"
    problems = check(cell, bad, M)
    if case["expect"] == "fail":
        assert problems, f"case {name}: the mutated report passed"
        if "must_mention" in case:
            assert any(case["must_mention"] in p for p in problems), problems
    else:
        assert problems == [], "\n".join(problems)


def test_one_corner_judges_only_its_own(cell_gds):
    """check() on the figures of one corner reports the other corner's rows, aims, sweep
    figures and summary as neither agreeing nor failing: a report whose ss columns are
    doubled passes tt's check and fails ss's (with M of both corners it fails too)."""
    import copy
    M = {k: measure("viafinger_hd__inv_1", k, cell_gds["viafinger_hd__inv_1"]) for k in CORNERS}
    text = paths.report("viafinger_hd__inv_1").read_text()
    bad = mutate(text, {"edits": [{"op": "scale", "row": "cell_rise @ 0.005 pF (ps)", "columns": ["ours ss"],
                                   "factor": 2.0}]})
    both = copy.deepcopy(M["tt"])
    both["corners"].update(M["ss"]["corners"])
    assert check("viafinger_hd__inv_1", text, both) == []
    assert check("viafinger_hd__inv_1", bad, M["tt"]) == []
    assert any("ours ss" in x for x in check("viafinger_hd__inv_1", bad, M["ss"]))
    assert any("ours ss" in x for x in check("viafinger_hd__inv_1", bad, both))


def test_bad_input_writes_nothing(monkeypatch, tmp_path):
    """Unknown cell, or a cell whose inputs are missing: a clear error, nothing written."""
    from viafinger.errors import BadInput, ViafingerError
    from viafinger.views import report
    before = {p: p.stat().st_mtime_ns for p in paths.REPORTS.rglob("*")}
    with pytest.raises(BadInput, match="unknown cell"):
        report.write_reports(["viafinger_hd__nope_1"])
    monkeypatch.setattr(paths, "BUILD", tmp_path / "empty_build")
    with pytest.raises(ViafingerError, match="missing.*nothing was written"):
        report.write_reports(cells.names())
    assert {p: p.stat().st_mtime_ns for p in paths.REPORTS.rglob("*")} == before
    assert not (tmp_path / "empty_build").exists()


# ----------------------------------------------------------------------------- limits just past
@pytest.mark.parametrize("cell,corner_key", [(CASE_CELL, compare.MAXCAP_CORNER)])
def test_report_limits_just_past(cell, corner_key, cell_gds):
    """inv_1's page against the bench's figures, one printed number at a time set to the
    bench's value plus or minus its tolerance x 0.99 (passes: check() finds nothing) and x 1.01
    (fails, that number alone), above and below: a delay of ours (REL_TOL plus half a unit of
    its 6 printed decimals), an energy of ours (the same plus E_ABS), a delay's ratio
    (RATIO_TOL), the max_capacitance aim of ours (MAXCAP_TOL of the bench's figure plus one
    max_capacitance_step; the ratio printed again) and the summary's largest delay
    difference (PCT_TOL)."""
    M = measure(cell, corner_key, cell_gds[cell])
    text = paths.report(cell).read_text()
    assert check(cell, text, M) == []
    k = corner_key
    hair = 0.01

    def judged(edits, ok, starts):
        bad = mutate(text, {"edits": edits})
        assert bad != text
        P = check(cell, bad, M)
        if ok:
            assert P == [], (edits, P)
        else:
            assert len(P) == 1 and P[0].startswith(starts), (edits, P)
    sides = [(side, f, ok) for side in (1, -1) for f, ok in ((1 - hair, True), (1 + hair, False))]
    for label, energy in (("cell_rise @ 0.005 pF (ps)", False), ("rise_energy @ 0.005 pF (fJ)", True)):
        want = bench_value(M, k, "ours", row_key(label))
        tol = _tol(want, "0.000000", energy)
        for side, f, ok in sides:
            judged([{"op": "set", "row": label, "column": f"ours {k}", "value": f"{want + side * f * tol:.6f}"}],
                   ok, f"{label} ours {k}: report")
    label = "cell_rise @ 0.005 pF (ps)"
    ratio = bench_value(M, k, "ours", row_key(label)) / bench_value(M, k, "kit", row_key(label))
    for side, f, ok in sides:
        judged([{"op": "set", "row": label, "column": f"ratio {k}", "value": f"{ratio + side * f * RATIO_TOL:.7f}"}],
               ok, f"{label} ratio {k}: report")
    out = next(iter(cells.get(cell).outputs))
    aim = f"max_capacitance {out} (pF)"
    w = maxcap_value(M, "ours", out)
    step = float(spec.spec()["liberty"]["max_capacitance_step"])
    kit_s = _row(tables(text)["aim"], aim, k)[3]
    for side, f, ok in sides:
        o = w + side * f * (MAXCAP_TOL * w + step)
        judged([{"op": "set", "table": "aim", "row": aim, "corner": k, "column": "ours", "value": f"{o:.8f}"},
                {"op": "set", "table": "aim", "row": aim, "corner": k, "column": "ratio",
                 "value": f"{o / float(kit_s):.4f}"}], ok, f"{aim} {k} ours: report")
    C = M["corners"][k]
    go, gk = groups(C["ours"]), groups(C["kit"])
    pct = 100 * max(abs(a[q][x] / gk[arc][q][x] - 1) for arc, a in go.items()
                    for q in ("cell_rise", "cell_fall", "rise_transition", "fall_transition") for x in a[q])
    head = rf"(Largest \|ours / kit - 1\|: {k}: delays and transitions ){NUM} %"
    assert re.search(head, text)
    for side, f, ok in sides:
        judged([{"op": "regex", "pattern": head, "repl": rf"\g<1>{pct + side * f * PCT_TOL:.5f} %"}],
               ok, f"summary {k} delays and transitions: report")


@pytest.mark.parametrize("cell,corner_key", [(CASE_CELL, compare.MAXCAP_CORNER)])
def test_kit_sample_below_and_energy_just_past(cell, corner_key):
    """The sample's tolerances on their other side: a delay 1.1 x REL_TOL below the figure
    simulated again fails, 0.9 x passes; an energy off by (REL_TOL of it + E_ABS) x 1.1 fails
    and x 0.9 passes, above and below; the sampled side vector's max_capacitance crossing
    moved 1.1 x MAXCAP_TOL down (its transitions raised, within REL_TOL) fails, 0.9 x passes
    (the sides above: test_kit_sample_cases)."""
    fix, S, key, x, edited = _kit_sample(cell, corner_key)
    want = S["paths"][key]["cell_rise"][x]
    for factor, fails in ((1.1, True), (0.9, False)):
        bad = edited(lambda C, f: C["paths"][key]["cell_rise"].__setitem__(repr(x), want * (1 - factor * REL_TOL)))
        assert bool(bad) == fails and all("cell_rise" in p for p in bad), (factor, bad)
    e = S["paths"][key]["rise_energy"][x]
    for side in (1, -1):
        for factor, fails in ((1.1, True), (0.9, False)):
            v = e + side * factor * (REL_TOL * abs(e) + E_ABS)
            bad = edited(lambda C, f: C["paths"][key]["rise_energy"].__setitem__(repr(x), v))
            assert bool(bad) == fails and all("rise_energy" in p for p in bad), (side, factor, bad)
    (_, o), d = next(iter(S["transitions"].items()))
    sv, got = next(iter(d.items()))
    lo, hi = sorted(got)
    slope = (got[hi] - got[lo]) / (hi - lo)
    cross = bench.crossing(got, lo, hi, kit_fixtures.settings(cell, corner_key)["limit"], sv)
    for factor, fails in ((1.1, True), (0.9, False)):
        dt = factor * MAXCAP_TOL * cross * slope           # both transitions higher by dt: crossing down
        assert dt < 0.5 * REL_TOL * got[lo]
        bad = edited(lambda C, f: f["maxcap"]["transitions"][o].__setitem__(sv, [got[lo] + dt, got[hi] + dt]))
        assert bool(bad) == fails and all("crossing" in p for p in bad), (factor, bad)


# ----------------------------------------------------------------------------- the worst and the least, in both orders
def _paths(a: float, b: float) -> dict:
    """Two side vectors of one timing group, each figure at two loads; the larger of the two
    is v1's for cell_fall and fall_transition and v2's for the rest (a < b), or the reverse."""
    out = {}
    for key, base in (("v1", a), ("v2", b)):
        d = {"group": "A->Y negative_unate"}
        for n, q in enumerate(ARC_Q[:-1]):
            s = (a + b - base) if q in ("cell_fall", "fall_transition") else base
            d[q] = {0.005: s + n, 0.02: 2 * s + n}
        out[key] = d
    return out


def test_group_worst_and_aggregates_in_both_orders():
    """groups() (each figure of a timing group: the worst over its side vectors) and
    aggregates() (worst and mean delay and energy per transition, worst and mean leakage) on
    two side vectors of unequal figures, each in both orders of the vectors and with their
    figures traded: the largest (the mean) every time, never the least."""
    loads = [0.005, 0.02]
    for a, b in ((10.0, 12.0), (12.0, 10.0)):
        P = _paths(a, b)
        for F in ({"paths": P, "leak": {"A=0": 3.0, "A=1": 5.0}, "cap": {"A": {"rise": 2.0, "fall": 2.2}}},
                  {"paths": dict(reversed(list(P.items()))), "leak": {"A=1": 5.0, "A=0": 3.0},
                   "cap": {"A": {"rise": 2.0, "fall": 2.2}}}):
            vs = list(F["paths"].values())
            G = groups(F)["A->Y negative_unate"]
            for q in ARC_Q[:-1]:
                for x in loads:
                    assert G[q][x] == max(v[q][x] for v in vs) != min(v[q][x] for v in vs), (a, b, q, x)
            for x in loads:
                cyc = [v["rise_energy"][x] + v["fall_energy"][x] for v in vs]
                assert G["cycle_energy"][x] == max(cyc) != min(cyc)
            A = aggregates(F, loads)
            for x in loads:
                d = [v[q][x] for v in vs for q in ("cell_rise", "cell_fall")]
                e = [(v["rise_energy"][x] + v["fall_energy"][x]) / 2 for v in vs]
                assert A[("worst delay", x)] == max(d) != min(d)
                assert A[("mean delay", x)] == pytest.approx(sum(d) / len(d))
                assert A[("worst energy per transition", x)] == max(e) != min(e)
                assert A[("mean energy per transition", x)] == pytest.approx(sum(e) / len(e))
            assert A[("worst leakage", None)] == 5.0 and A[("mean leakage", None)] == 4.0
            assert A[("input cap", "A")] == pytest.approx(2.1)


def test_maxcap_crossing_least_in_both_orders():
    """bench.maxcap_cross: two side vectors crossing the limit at unequal loads, in both orders
    and with their transitions traded: "cross" is the least crossing and "worst" the largest
    transition at each load, never the other extreme."""
    lim, lo = 1.5, 0.1
    hi = lo * bench.MC_ABOVE
    early = {lo: 1.48, hi: 1.52}
    late = {lo: 1.40, hi: 1.46}
    c_early, c_late = (bench.crossing(T, lo, hi, lim, "t") for T in (early, late))
    assert c_early < c_late
    for per in ({("kit", "Y"): {"sv1": early, "sv2": late}}, {("kit", "Y"): {"sv1": late, "sv2": early}},
                {("kit", "Y"): {"sv2": late, "sv1": early}}):
        r = bench.maxcap_cross(per, {("kit", "Y"): lo}, lim)[("kit", "Y")]
        assert r["cross"] == c_early and r["loads"] == (lo, hi)
        assert r["worst"] == (max(early[lo], late[lo]), max(early[hi], late[hi]))


def test_sample_maxcap_side_vector_in_both_orders():
    """kit_fixtures.sample's max_capacitance side vector, the least crossing: xor2_1's kit
    fixture with its four side vectors' transitions made up so that one crosses first, another
    second and two last; the first is sampled whichever vector holds it, in either order of
    the fixture's vectors (the largest crossing, the first or the last vector never)."""
    import copy
    cell = "viafinger_hd__xor2_1"
    k = compare.MAXCAP_CORNER
    fix = kit_fixtures.load(cells.get(cell).kit_equivalent)
    (o, d), = fix["maxcap"]["transitions"].items()
    svs = list(d)
    assert len(svs) >= 3
    for first, second in ((svs[0], svs[-1]), (svs[-1], svs[0]), (svs[1], svs[0])):
        T = {sv: [1.40, 1.46] for sv in svs}
        T[first], T[second] = [1.48, 1.52], [1.46, 1.50]
        for items in (list(T.items()), list(reversed(T.items()))):
            f = copy.deepcopy(fix)
            f["maxcap"]["transitions"][o] = dict(items)
            assert kit_fixtures.sample(cell, k, f)["maxcap"][o] == first, (first, second, [i[0] for i in items])
