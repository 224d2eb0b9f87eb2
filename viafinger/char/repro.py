"""CI's reproduction of the committed Liberty at fixed points (issue 16, section 2).

A cell whose full characterization at one corner is within REPRO['full_max_transients']
transients (full_transients: its tables, its max_capacitance search as cost.py models it,
its pin capacitances) is characterized again in full by tests/test_liberty.py and must
equal the committed Liberty byte for byte.  A larger cell is re-simulated by the
characterizer's own engine (characterize._Session, measure, _search_round: the same decks,
settings and definitions) at a fixed list of figures, the same on every run:

* tables: every sensitizing side vector of every timing group at every point of
  `sampled_points` (the diagonal (i, i) of a 7 x 7 table: every row and every column
  visited once); at each point the group's worst over its vectors is compared with the
  committed table (every entry: cell_rise/fall, rise/fall_transition of each timing group,
  the worst over its vectors; rise/fall_power of each internal_power group, the mean over
  the pin's vectors of both senses of the output's share, characterize.power_points);
* every input pin's internal_power (the changes that switch no output, characterize.
  quiet_vectors) at every index_1, which the output shares take out;
* every pin capacitance (capacitance, rise_ and fall_), as the characterizer measures it;
* every leakage state, and cell_leakage_power (their mean);
* max_capacitance on both sides: every (sensitizing arc, index_1 input transition) of the
  output at the committed max_capacitance, whose worst transition must be within
  default_max_transition and equal the committed max_transition; then at max_capacitance
  + max_capacitance_step the SEARCH['subset'] combinations worst at max_capacitance (every
  combination when none of those is past it), some of which must be past the limit.

Each figure must lie within REPRO['rel'] of the committed one, or REPRO['abs_ns'] on times
and REPRO['abs_pj'] on energies (the larger).  Nothing is chosen by the commit, by a count of
runs or at random.

A table point outside the fixed list is not re-simulated for such a cell; what CI checks on
every table point of every cell is that the committed values are the ones the characterizer
wrote: each cell's Liberty comment records `values <key>`, a digest of its block as written
(views/liberty.py: values_key), which tests/test_liberty.py recomputes from the committed
text (a value edited by hand, its key left, fails there).
"""
from __future__ import annotations

import itertools
from dataclasses import dataclass
from pathlib import Path

from .. import cells, paths
from ..errors import ViafingerError
from ..spec import corner as spec_corner
from ..spec import spec
from ..views import liberty as lib
from . import characterize as ch
from . import models

REPRO = {
    # per corner: a cell at most this is reproduced in full in CI.  300 keeps xor2_1/xnor2_1
    # (288) and inv_1 in full; ha_1 (434), maj3_1 (429), fa_1 (1275) and every larger cell of
    # the plan are sampled, each a row of UNMET.md; with 500 make test on 2 cores was past its
    # budget (reports/cost.md)
    "full_max_transients": 300,
    "rel": 0.01,                  # each figure within 1 % of the committed one ...
    "abs_ns": 0.0005,             # ... or 0.5 ps on delays and transitions
    "abs_pj": 1e-5,               # ... or 0.01 fJ on energies (they cross zero on fall_power)
}


# ----------------------------------------------------------------------------- the plan
def sampled_points(n1: int, n2: int) -> list[tuple[int, int]]:
    """The fixed table points: one per row, spread so that every column is visited too
    (the diagonal for a square table)."""
    if n1 < 1 or n2 < 1:
        raise ViafingerError(f"a {n1} x {n2} table has no points")
    if n1 == 1:
        return [(0, j) for j in range(n2)]
    return sorted({(i, round(i * (n2 - 1) / (n1 - 1))) for i in range(n1)}
                  | {(round(j * (n1 - 1) / max(n2 - 1, 1)), j) for j in range(n2)})


def search_transients(cd) -> int:
    """The max_capacitance search's transients per corner as cost.py models them: three
    rounds of every combination and two of the steering subset per output pin."""
    arcs = ch.arcs_of(cd)
    n1 = len(ch.index_1())
    out = 0
    for o in cd.outputs:
        combos = sum(1 for a in arcs if a.out == o) * n1
        out += 3 * combos + 2 * min(ch.SEARCH["subset"], combos)
    return out


def full_transients(cd) -> int:
    """Transients of a cell's full characterization at one corner: its tables, its search
    (modelled) and one per input pin for its capacitance."""
    L = spec()["liberty"]
    n1, n2 = len(L["index_1_input_transition"]), int(L["index_2_points"])
    return len(ch.arcs_of(cd)) * n1 * n2 + search_transients(cd) + len(cd.inputs) + len(ch.quiet_vectors(cd)) * n1


def sampled_transients(cd) -> int:
    """Transients of the sampled reproduction at one corner (the past side counted with the
    subset only: every combination is simulated there only when no subset member is past)."""
    L = spec()["liberty"]
    n1, n2 = len(L["index_1_input_transition"]), int(L["index_2_points"])
    arcs = ch.arcs_of(cd)
    past = sum(min(ch.SEARCH["subset"], sum(1 for a in arcs if a.out == o) * n1) for o in cd.outputs)
    return (len(arcs) * len(sampled_points(n1, n2)) + len(arcs) * n1 + past + len(cd.inputs)
            + len(ch.quiet_vectors(cd)) * n1)


def full_in_ci(name: str) -> bool:
    """True when CI reproduces `name`'s Liberty in full (else at the fixed points)."""
    return full_transients(cells.get(name)) <= REPRO["full_max_transients"]


# ----------------------------------------------------------------------------- figures
@dataclass(frozen=True)
class Figure:
    what: str          # e.g. "SUM<-A negative_unate cell_rise [2,2]"
    kind: str          # time | energy | cap | leak | within | past
    value: float


def _tol(kind: str, committed: float) -> float:
    floor = {"time": REPRO["abs_ns"], "energy": REPRO["abs_pj"]}.get(kind, 0.0)
    return max(REPRO["rel"] * abs(committed), floor)


def committed_cell(text: str, name: str) -> lib.CellData:
    """One cell of a committed Liberty's text as the writer's data."""
    _, blocks, _ = lib.split_library(text)
    if name not in blocks:
        raise ViafingerError(f"the committed Liberty has no cell {name}")
    tmp = paths.run_dir("repro", "parse") / f"{name}.lib"
    tmp.write_text("library (one) {\n" + blocks[name] + "\n}\n")
    return lib.cell_data(lib.read(tmp).find("cell")[0])


def committed_figures(cd: lib.CellData, points: list[tuple[int, int]]) -> dict[str, Figure]:
    """The committed Liberty's figures at the fixed list (the limits as their targets)."""
    out: dict[str, Figure] = {}

    def add(what, kind, v):
        out[what] = Figure(what, kind, v)
    for o in cd.outputs:
        for t in o.timing:
            for q in ch.TIMING_Q:
                vals = getattr(t, q).values
                for i, j in points:
                    add(f"{o.name}<-{t.related_pin} {t.timing_sense} {q} [{i},{j}]", "time", vals[i][j])
        for w in o.power:
            for q in ch.POWER_Q:
                vals = getattr(w, q).values
                for i, j in points:
                    add(f"{o.name}<-{w.related_pin} {q} [{i},{j}]", "energy", vals[i][j])
        add(f"{o.name} max_transition", "time", o.max_transition)
        add(f"{o.name} worst transition at max_capacitance {o.max_capacitance}", "within",
            float(spec()["liberty"]["default_max_transition"]))
        add(f"{o.name} worst transition past max_capacitance", "past",
            float(spec()["liberty"]["default_max_transition"]))
    for p in cd.inputs:
        for q in ("capacitance", "rise_capacitance", "fall_capacitance"):
            add(f"{p.name} {q}", "cap", getattr(p, q))
        if p.power is not None:
            for q in ch.POWER_Q:
                for i, v in enumerate(getattr(p.power, q)):
                    add(f"{p.name} input {q} [{i}]", "energy", v)
    for when, v in cd.leakage:
        add(f"leakage {when}", "leak", v)
    add("cell_leakage_power", "leak", cd.cell_leakage_power)
    return out


def problems(fresh: dict[str, Figure], committed: dict[str, Figure]) -> list[str]:
    """Each committed figure against its re-simulated one: the lines that fail (a figure
    missing on either side is one too)."""
    bad = [f"{w}: not re-simulated" for w in committed if w not in fresh]
    bad += [f"{w}: re-simulated but not in the committed Liberty" for w in fresh if w not in committed]
    for w, c in committed.items():
        f = fresh.get(w)
        if f is None:
            continue
        if c.kind == "within":
            if not f.value <= c.value:
                bad.append(f"{w}: {f.value:.6g} ns, past the limit {c.value:g}")
        elif c.kind == "past":
            if not f.value > c.value:
                bad.append(f"{w}: {f.value:.6g} ns, not past the limit {c.value:g} (max_capacitance too small)")
        elif not abs(f.value - c.value) <= _tol(c.kind, c.value):
            rel = (f.value - c.value) / c.value * 100 if c.value else float("inf")
            bad.append(f"{w}: committed {c.value:.7g}, re-simulated {f.value:.7g} ({rel:+.3f} %)")
    return bad


# ----------------------------------------------------------------------------- simulation
def worst(values: dict) -> float:
    """The worst (largest) transition of {combination: transition}."""
    return max(values.values())


def top(values: dict, order: list, n: int) -> list:
    """The `n` combinations with the largest transition (ties in `order`): the search's
    steering subset."""
    return sorted(order, key=lambda x: (-values[x], order.index(x)))[:n]


def table_session(name: str, corner_key: str, index_2: dict[str, list[float]], run: Path) -> "ch._Session":
    """The fixed list's tables, pin capacitance and leakage runs of one cell at one corner,
    in one characterizer session (not yet executed): every arc at every sampled point of its
    output's tables (index_2 per output), the pin capacitance runs and the leakage states as
    characterize.build_session makes them."""
    c = spec_corner(corner_key)
    cd = cells.get(name)
    I1 = ch.index_1()
    points = sampled_points(len(I1), int(spec()["liberty"]["index_2_points"]))
    subs = {name: models.read_subckt(paths.extracted(name, c["key"]), name)}
    run.mkdir(parents=True, exist_ok=True)
    d = ch._Session(c["key"], subs, run, "fixed points")
    arcs = ch.arcs_of(cd)
    for arc in arcs:
        for i, j in points:
            d.switching("arc", cd, arc, I1[i], index_2[arc.out][j], i, j)
    seen = set()
    for arc in arcs:                      # pin capacitance: as build_session (first vector of each pin)
        if arc.pin not in seen:
            seen.add(arc.pin)
            d.switching("cap", cd, arc, float(spec()["characterization"]["compare_input_transition"]),
                        float(spec()["characterization"]["compare_loads"][0]))
    ch.quiet_runs(d, cd)                  # input changes that switch no output, every index_1
    for bits in itertools.product((0, 1), repeat=len(cd.inputs)):
        d.leak(cd, bits)
    return d


def simulate(name: str, corner_key: str, committed: lib.CellData) -> dict[str, Figure]:
    """Re-simulate `name` at the fixed list, on the committed max_capacitance and index_2."""
    c = spec_corner(corner_key)
    cd = cells.get(name)
    R = ch._check_rules()
    I1 = ch.index_1()
    outs = {o.name: o for o in committed.outputs}
    if set(outs) != set(cd.outputs):
        raise ViafingerError(f"{name}: committed outputs {sorted(outs)}, the cell has {sorted(cd.outputs)}")
    I2 = {}
    for o, op in outs.items():
        tabs = [t.cell_rise for t in op.timing] + [w.rise_power for w in op.power]
        if not tabs or any(t.index_2 != tabs[0].index_2 or t.index_1 != I1 for t in tabs):
            raise ViafingerError(f"{name} {o}: the committed tables do not share one index_1 (the spec's) "
                                 "and one index_2")
        I2[o] = tabs[0].index_2
    subs = {name: models.read_subckt(paths.extracted(name, c["key"]), name)}
    run = paths.run_dir("repro", f"{c['name']}_{name}")
    d = table_session(name, c["key"], I2, run / "tables")
    arcs = ch.arcs_of(cd)
    res = ch.measure(c["key"], d.runs, d.execute())[name]
    fresh: dict[str, Figure] = {}

    def add(what, kind, v):
        fresh[what] = Figure(what, kind, v)
    for (o, pin, sense) in ch.timing_groups(cd):
        grp = [a for a in arcs if (a.out, a.pin, a.sense) == (o, pin, sense)]
        for ij, vals in ch.combine(res["points"], grp, ch.TIMING_Q).items():
            for q, v in vals.items():
                add(f"{o}<-{pin} {sense} {q} [{ij[0]},{ij[1]}]", "time", v)
    V = float(c["voltage"])
    p_in = ch.input_power(cd, res.get("quiet", {}))
    for pin, e in p_in.items():
        for i in sorted(e):
            for d in ("rise", "fall"):
                add(f"{pin} input {d}_power [{i}]", "energy", e[i][d])
    for o in cd.outputs:
        for pin in cd.inputs:
            grp = [a for a in arcs if (a.out, a.pin) == (o, pin)]
            if grp:
                for ij, vals in ch.power_points(cd, res["points"], grp, p_in.get(pin, {}), V).items():
                    for q, v in vals.items():
                        add(f"{o}<-{pin} {q} [{ij[0]},{ij[1]}]", "energy", v)
    for p in cd.inputs:
        cr, cf = res["cap"][p]["rise"], res["cap"][p]["fall"]
        add(f"{p} capacitance", "cap", (cr + cf) / 2)
        add(f"{p} rise_capacitance", "cap", cr)
        add(f"{p} fall_capacitance", "cap", cf)
    leaks = [(lib.when_string(dict(lk["vector"]), cd.inputs), lk["nW"]) for lk in res["leak"]]
    for when, v in leaks:
        add(f"leakage {when}", "leak", v)
    add("cell_leakage_power", "leak", sum(v for _, v in leaks) / len(leaks))
    # max_capacitance, both sides (the search's own rounds: settle=False, worst of rise and fall)
    every = {o: ch._combos(cd, o) for o in cd.outputs}
    at = {o: outs[o].max_capacitance for o in cd.outputs}
    r1 = run / "within"
    r1.mkdir(exist_ok=True)
    got = ch._search_round(c["key"], subs, r1, {(name, o): [(at[o], every[o])] for o in cd.outputs})
    nxt = {o: ch._on_grid(ch._steps(at[o], R["step"]) + 1, R["step"]) for o in cd.outputs}
    steer = {o: top({x: got[(name, o)][(at[o], *x)] for x in every[o]}, every[o], ch.SEARCH["subset"])
             for o in cd.outputs}
    r2 = run / "past"
    r2.mkdir(exist_ok=True)
    past = ch._search_round(c["key"], subs, r2, {(name, o): [(nxt[o], steer[o])] for o in cd.outputs})
    rest = {o: [x for x in every[o] if x not in steer[o]] for o in cd.outputs
            if not any(v > R["target"] for v in past[(name, o)].values())}
    rest = {o: v for o, v in rest.items() if v}
    if rest:
        r3 = run / "past_all"
        r3.mkdir(exist_ok=True)
        more = ch._search_round(c["key"], subs, r3, {(name, o): [(nxt[o], v)] for o, v in rest.items()})
        for p, v in more.items():
            past[p].update(v)
    for o in cd.outputs:
        w = worst(got[(name, o)])
        add(f"{o} max_transition", "time", w)
        add(f"{o} worst transition at max_capacitance {at[o]}", "within", w)
        add(f"{o} worst transition past max_capacitance", "past", worst(past[(name, o)]))
    return fresh


def reproduce(name: str, corner_key: str, liberty: Path | None = None) -> tuple[list[str], int]:
    """(problems, transients simulated) of `name` at one corner against its committed Liberty."""
    c = spec_corner(corner_key)
    path = liberty or paths.liberty(c["name"])
    if not path.exists():
        raise ViafingerError(f"{path} is missing: run `make lib`")
    committed = committed_cell(path.read_text(), name)
    tt = committed if c["key"] == ch.TT else \
        committed_cell(paths.liberty(spec_corner(ch.TT)["name"]).read_text(), name)
    cmax_tt = {o.name: o.max_capacitance for o in tt.outputs}
    for o in committed.outputs:
        want = ch.index_2(o.max_capacitance, cmax_tt[o.name])
        for t in [x.cell_rise for x in o.timing] + [x.rise_power for x in o.power]:
            if t.index_2 != want:
                raise ViafingerError(f"{name} {o.name} at {c['name']}: index_2 {t.index_2} is not the one its "
                                     f"max_capacitance and tt's give ({want})")
    L = spec()["liberty"]
    points = sampled_points(len(L["index_1_input_transition"]), int(L["index_2_points"]))
    fresh = simulate(name, c["key"], committed)
    return problems(fresh, committed_figures(committed, points)), sampled_transients(cells.get(name))
