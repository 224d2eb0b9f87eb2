"""The independent bench (tests/bench) over viafinger_hd's Liberty per corner and cell, and
the cases in tests/cases/liberty that it must reject.

Each test names its corner and cell (parameters corner_key and cell), so that the test
workers share the module: tests/conftest.py groups the tests of one (corner, cell) on one
worker, where the bench simulates that cell at that corner once (one ngspice process, its
cut model library loaded once)."""
import re
from pathlib import Path

import pytest

import benchload
import yaml

from viafinger import cells, paths
from viafinger.char import characterize
from viafinger.spec import corner, corner_keys, spec
from viafinger.views import liberty as vlib


bench, libparse = benchload.load()

CASES = sorted((Path(__file__).parent / "cases" / "liberty").glob("*.yaml"))
_SIMS: dict = {}
GRID = [(k, c) for k in corner_keys() for c in cells.names()]


def _case_params():
    """(corner_key, cell, case path) of every case: the corner and the cell it mutates."""
    out = []
    for p in CASES:
        d = yaml.safe_load(p.read_text())
        out.append(pytest.param(d["corner"], d["mutate"]["cell"], p, id=p.stem))
    return out


def _sim(corner_key, cell):
    """The bench's simulation of one cell at one corner (cached for the worker)."""
    if (corner_key, cell) not in _SIMS:
        _SIMS[(corner_key, cell)] = bench.simulate(corner_key, paths.liberty(corner(corner_key)["name"]),
                                                   only_cells=[cell])
    return _SIMS[(corner_key, cell)]


def _rows(corner_key, cell):
    return bench.compare(_sim(corner_key, cell), paths.liberty(corner(corner_key)["name"]), only_cells=[cell])


def _tt_name():
    return corner("tt")["name"]


# ------------------------------------------------------------------ independent bench
ENTRIES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power",
           "capacitance", "rise_capacitance", "fall_capacitance", "leakage_power", "timing_sense",
           "max_capacitance", "max_transition", "cell_footprint", "input_power")


@pytest.mark.parametrize("corner_key,cell", GRID)
def test_independent_bench(corner_key, cell):
    rows = _rows(corner_key, cell)
    assert {r.cell for r in rows if r.entry != "cell_footprint"} == {cell}, "the rows of another cell"
    print({k: f"{v * 100:.3f}%" for k, v in bench.max_errors(rows).items()})
    entries = {r.entry for r in rows}
    for e in ENTRIES:
        assert e in entries, f"bench checked no {e}"
    bad = [str(r) for r in rows if not r.ok]
    assert not bad, "\n".join(bad)


@pytest.mark.parametrize("corner_key,cell", GRID)
def test_transition_at_max_capacitance(corner_key, cell):
    """Both sides of every output pin's max_capacitance, re-simulated by the bench: the
    worst transition over every index_1 input transition and sensitizing side input is
    within default_max_transition at the declared load and past it at 1.05x."""
    rows = [r for r in _rows(corner_key, cell) if r.entry == "max_capacitance"]
    for name in [cell]:
        for o in cells.get(name).outputs:
            mine = [r for r in rows if r.cell == name and r.where.startswith(f"{o}: ")]
            for what in ("at the declared load", f"at {bench.MAXCAP_OVER} x the declared load", "last index_2"):
                hit = [r for r in mine if what in r.where]
                assert hit, f"{name} {o}: no max_capacitance check {what!r}"
                assert all(r.ok for r in hit), "\n".join(map(str, hit))
            print("\n".join(str(r) for r in mine))


@pytest.mark.parametrize("corner_key,cell", GRID)
def test_max_transition(corner_key, cell):
    """max_transition, re-simulated by the bench: every input pin's is default_max_transition;
    every output pin's is the worst transition at its max_capacitance (every index_1 input
    transition and sensitizing side input) to MAXTR_TOL, within default_max_transition, and
    passed at 1.05x the load."""
    rows = [r for r in _rows(corner_key, cell) if r.entry == "max_transition"]
    for name in [cell]:
        cd = cells.get(name)
        for p in cd.inputs:
            hit = [r for r in rows if r.cell == name and r.where.startswith(f"{p}: ")]
            assert len(hit) == 1 and hit[0].ok, "\n".join(map(str, hit))
        for o in cd.outputs:
            mine = [r for r in rows if r.cell == name and r.where.startswith(f"{o}: ")]
            for what in ("<= default_max_transition", "= worst transition at max_capacitance",
                         f"passed at {bench.MAXCAP_OVER} x max_capacitance"):
                hit = [r for r in mine if what in r.where]
                assert hit, f"{name} {o}: no max_transition check {what!r}"
                assert all(r.ok for r in hit), "\n".join(map(str, hit))
            print("\n".join(str(r) for r in mine))


# ------------------------------------------------------------------ the bench's cut model library
def bins_choice(stats: dict[str, tuple[int, int]]) -> str:
    """Of {cell: (model bins its devices need, its arcs)}: the one needing the most bins; on a
    tie the one with the fewest arcs (the cheapest to simulate), then the first by name."""
    return min(stats, key=lambda n: (-stats[n][0], stats[n][1], n))


def _bins_cell() -> str:
    """The cell whose devices need the most model bins (its (device, L, W) sizes)."""
    return bins_choice({n: (len(bench.cutlib.devices(paths.extracted(n, "tt").read_text())),
                            len(characterize.arcs_of(cells.get(n)))) for n in cells.names()})


def test_bins_choice_in_both_orders():
    """Unequal inputs in both orders: the most bins wins; on equal bins the fewest arcs; on
    both equal the first name; the least bins or the most arcs never."""
    for stats, want in (({"a": (5, 18), "b": (7, 30), "c": (3, 1)}, "b"),
                        ({"a": (7, 18), "b": (7, 6), "c": (2, 1)}, "b"),
                        ({"b": (4, 6), "a": (4, 6)}, "a")):
        for order in (list(stats), list(reversed(stats))):
            assert bins_choice({k: stats[k] for k in order}) == want, (stats, order)


_DEVICES: dict = {}


def _devices(corner_key: str, models: str) -> dict:
    if (corner_key, models) not in _DEVICES:
        _DEVICES[(corner_key, models)] = bench.device_points(corner_key, cells.names(), models)
    return _DEVICES[(corner_key, models)]


@pytest.mark.parametrize("corner_key", corner_keys())
def test_cut_keeps_every_bin_right(corner_key):
    """Every (device, L, W) of every registered cell, one instance each, with the bench's cut
    library (the bins kept for all cells together) and with the kit's whole section: drain
    current off, half on and on, and gate charge, identical (tests/bench/bench.py
    device_points): every bin the cut keeps for some cell is the one ngspice picks in the
    whole section. (cutlib.check reads the cut back with the cut's own _covers, so it cannot
    see a wrong bin; this comparison can: test_a_wrong_bin_is_caught.)"""
    cut, full = _devices(corner_key, "cut"), _devices(corner_key, "full")
    assert cut and set(cut) == set(full)
    bad = [f"{k}: cut {cut[k]!r}, whole section {full[k]!r}" for k in cut if cut[k] != full[k]]
    assert not bad, "\n".join(bad)
    names = {k.rsplit(" ", 1)[0] for k in cut}
    assert names == {f"{d.name} l={d.l} w={d.w}" for n in cells.names()
                     for d in bench.cutlib.devices(paths.extracted(n, corner_key).read_text())}


def test_a_wrong_bin_is_caught(monkeypatch):
    """A cut whose bin test reads W twice too large (a finger count confused) keeps the bins of
    other widths; cutlib.check, reading with the same test, passes it; the device comparison
    fails (ngspice finds no bin for a device, or gives another value)."""
    full = _devices("tt", "full")
    real = bench.cutlib._covers
    monkeypatch.setattr(bench.cutlib, "_covers", lambda rng, l_m, w_m: real(rng, l_m, 2 * w_m))
    try:
        cut = bench.device_points("tt", cells.names(), "cut")
    except RuntimeError as e:
        assert "ngspice failed" in str(e)
        return
    assert cut != full


def test_cut_library_missing_bin(tmp_path):
    """A copy of a cut library with the one bin a device needs removed: a clear error naming
    the device and its W (before ngspice could pick another model or fail late)."""
    cell = _bins_cell()
    devs = bench.cutlib.devices(paths.extracted(cell, "tt").read_text())
    good = tmp_path / "cut.lib"
    info = bench.cutlib.cut(bench.model_library(), "tt", devs, good)
    users = {}
    for b, us in info["kept"]:
        for u in us:
            users.setdefault(u, []).append(b)
    # a device served by exactly one bin
    dev, (only,) = next((u, bs) for u, bs in sorted(users.items()) if len(bs) == 1)
    lines = good.read_text().splitlines()
    base, n = only.rsplit(".", 1)
    i = next(k for k, ln in enumerate(lines) if re.match(rf"\s*\.model\s+{re.escape(only)}\s", ln))
    j = i + 1
    while j < len(lines) and (lines[j].lstrip().startswith(("+", "*")) or not lines[j].strip()):
        j += 1
    bad = tmp_path / "cut_missing.lib"
    bad.write_text("\n".join(lines[:i] + lines[j:]) + "\n")
    bench.cutlib.check(good, devs)
    name, l, w = dev.split()
    with pytest.raises(bench.cutlib.CutError, match=rf"{re.escape(name)} {re.escape(w)} "):
        bench.cutlib.check(bad, devs)
    with pytest.raises(bench.cutlib.CutError, match="no cut model library"):
        bench.cutlib.check(tmp_path / "none.lib", devs)
    garbled = tmp_path / "cut_noscale.lib"
    garbled.write_text("\n".join(ln for ln in lines if not bench.cutlib.SCALE_RE.match(ln)) + "\n")
    with pytest.raises(bench.cutlib.CutError, match="no .option scale"):
        bench.cutlib.check(garbled, devs)
    with pytest.raises(bench.cutlib.CutError, match="no '.lib nokit' section"):
        bench.cutlib.cut(bench.model_library(), "nokit", devs, tmp_path / "nokit.lib")
    assert not (tmp_path / "nokit.lib").exists()


def _footprints(text: str) -> list:
    path = Path(paths.run_dir("bench", "footprint")) / "lib.lib"
    path.write_text(text)
    return bench.footprint_rows(libparse.parse(path), "tt")


def test_footprints_one_per_function():
    """The committed Liberty: each cell a footprint, none shared between our functions; a
    second drive of fa_1 (its cell copied as fa_2) with fa_1's footprint passes, with another
    footprint fails, and ha_1 given fa_1's footprint fails."""
    real = paths.liberty(_tt_name()).read_text()
    rows = _footprints(real)
    assert rows and all(r.ok for r in rows), "\n".join(str(r) for r in rows if not r.ok)
    fa = {"op": "add_drive", "cell": "viafinger_hd__fa_1", "name": "viafinger_hd__fa_2"}
    same = _footprints(mutate(real, dict(fa, footprint="viafinger_hd__fa")))
    assert all(r.ok for r in same), "\n".join(str(r) for r in same if not r.ok)
    assert any(r.where == "one function: the same footprint" for r in same)
    other = _footprints(mutate(real, dict(fa, footprint="viafinger_hd__fa2")))
    assert [r.cell for r in other if not r.ok] == ["viafinger_hd__fa_1/viafinger_hd__fa_2"]
    shared = _footprints(mutate(real, {"op": "set_attr", "cell": "viafinger_hd__ha_1", "attr": "cell_footprint",
                                       "value": "viafinger_hd__fa"}))
    assert [r.cell for r in shared if not r.ok] == ["viafinger_hd__fa_1/viafinger_hd__ha_1"]


# ------------------------------------------------------------------ cases that must fail
def _attr(block: str, name: str) -> str | None:
    m = re.search(rf'\b{name}\s*:\s*"?([^";]*)"?\s*;', block)
    return m.group(1) if m else None


def _regions(text: str, m: dict) -> list[tuple[int, int]]:
    """The cell block, narrowed to an output pin (`pin`) and to its timing groups of one
    related pin and sense (`related_pin`, `sense`) when the case names them."""
    spans = vlib.group_spans(text, rf'\bcell\s*\("{re.escape(m["cell"])}"\)\s*\{{')
    assert len(spans) == 1, f"no cell {m['cell']} in the Liberty"
    if "pin" in m:
        spans = [s for a, b in spans for s in vlib.group_spans(text, rf'\bpin\s*\("{re.escape(m["pin"])}"\)\s*\{{', a + 1, b)]
    if "related_pin" in m or "sense" in m:
        spans = [(ta, tb) for a, b in spans for ta, tb in vlib.group_spans(text, r"\btiming\s*\(\s*\)\s*\{", a + 1, b)
                 if _attr(text[ta:tb], "related_pin") == m.get("related_pin", _attr(text[ta:tb], "related_pin"))
                 and _attr(text[ta:tb], "timing_sense") == m.get("sense", _attr(text[ta:tb], "timing_sense"))]
    assert spans, f"mutation {m} found nothing to change"
    return spans


_TAB = r'(\b{}\s*\("[^"]*"\)\s*\{{)([^{{}}]*)(\}})'


def _values(rows) -> str:
    return "values ( \\\n" + ", \\\n".join('"' + ", ".join(vlib.num(v) for v in r) + '"' for r in rows) + " \\\n);"


def _best_side_tables(m: dict, ck: str) -> dict:
    """The group's tables rebuilt by the characterizer from the BEST (min) side input in
    place of the worst: the mistake the case stands for."""
    real = paths.liberty(corner(ck)["name"])
    cm = characterize.max_caps_of(real)[(m["cell"], m["pin"])]
    ct = characterize.max_caps_of(paths.liberty(_tt_name()))[(m["cell"], m["pin"])]
    return characterize.timing_group(m["cell"], ck, m["pin"], m["related_pin"], m["sense"], cm, ct, how=min)


def mutate(text: str, m: dict, ck: str = "tt") -> str:
    spans = _regions(text, m)
    total = 0
    for a, b in sorted(spans, reverse=True):
        part = text[a:b]
        if m["op"] == "scale":
            def scale(mt):
                body = re.sub(r"values\s*\((.*?)\);",
                              lambda v: "values (" + re.sub(r"-?\d[\d.eE+-]*",
                                                            lambda x: repr(float(x.group()) * m["factor"]),
                                                            v.group(1)) + ");", mt.group(2), flags=re.S)
                return mt.group(1) + body + mt.group(3)
            new, n = re.subn(_TAB.format(m["table"]), scale, part)
        elif m["op"] == "swap":
            t1, t2 = m["tables"]
            b1 = [x.group(2) for x in re.finditer(_TAB.format(t1), part)]
            b2 = [x.group(2) for x in re.finditer(_TAB.format(t2), part)]
            it1, it2 = iter(b2), iter(b1)
            new = re.sub(_TAB.format(t1), lambda x: x.group(1) + next(it1) + x.group(3), part)
            new = re.sub(_TAB.format(t2), lambda x: x.group(1) + next(it2) + x.group(3), new)
            n = len(b1)
        elif m["op"] == "set_attr":
            new, n = re.subn(rf'({m["attr"]}\s*:\s*)"[^"]*"', rf'\1"{m["value"]}"', part)
        elif m["op"] == "max_cap_first_load":
            first = re.search(r'index_2\s*\("([^",]+)', part).group(1)
            new, n = re.subn(r"(max_capacitance\s*:\s*)[^;]+;", rf"\g<1>{first};", part)
        elif m["op"] == "num_attr":
            # one numeric attribute (e.g. max_transition) of the region set or scaled
            def num_attr(x):
                v = float(x.group(2))
                return f"{x.group(1)}{vlib.num(m['value'] if 'value' in m else v * m['factor'])};"
            new, n = re.subn(rf"(\b{m['attr']}\s*:\s*)([^;]+);", num_attr, part)
        elif m["op"] == "add_drive":
            # the cell copied under another name (a second drive of its function) with the
            # footprint `footprint`, inserted after it
            assert "pin" not in m, f"{m}: add_drive copies a whole cell"
            copy = part.replace(f'cell ("{m["cell"]}")', f'cell ("{m["name"]}")', 1)
            copy, k = re.subn(r'(cell_footprint\s*:\s*)"[^"]*"', rf'\1"{m["footprint"]}"', copy)
            assert k == 1, f"{m}: the cell has no cell_footprint"
            new, n = part + "\n" + copy, 1
        elif m["op"] == "max_cap_scale":
            new, n = re.subn(r"(max_capacitance\s*:\s*)([^;]+);",
                             lambda x: f"{x.group(1)}{vlib.num(float(x.group(2)) * m['factor'])};", part)
        elif m["op"] == "best_side":
            assert len(spans) == 1, f"{m}: names {len(spans)} timing groups, want one"
            tabs = _best_side_tables(m, ck)
            new, n = part, 0
            for q, t in tabs.items():
                new, k = re.subn(_TAB.format(q), lambda x: x.group(1) + re.sub(r"values\s*\(.*?\);",
                                                                             lambda _: _values(t.values),
                                                                             x.group(2), flags=re.S) + x.group(3),
                                 new)
                n += k
        else:
            raise ValueError(m["op"])
        assert n >= 1 and new != part, f"mutation {m} changed nothing"
        total += n
        text = text[:a] + new + text[b:]
    return text


@pytest.mark.parametrize("corner_key,cell,case", _case_params())
def test_bench_rejects_case(corner_key, cell, case, tmp_path):
    """The mutated Liberty against the bench's simulation of the mutated cell (the rows of
    that cell and the library's footprints)."""
    d = yaml.safe_load(case.read_text())
    ck = d["corner"]
    real = paths.liberty(corner(ck)["name"])
    mutant = tmp_path / real.name
    mutant.write_text(mutate(real.read_text(), d["mutate"], ck))
    assert libparse.parse(mutant)          # still a readable Liberty
    sim = _sim(ck, cell)
    # the bench re-simulates the max_capacitance claims the mutant makes
    real_caps, mut_caps = (bench.max_caps(libparse.parse(p)) for p in (real, mutant))
    # (a cell the mutant adds has no netlist to simulate: the bench reports it not simulated)
    changed = sorted({cn for (cn, pin), v in mut_caps.items()
                      if (cn, pin) in real_caps and v != real_caps[(cn, pin)]})
    if changed:
        sim = bench.merge(sim, bench.simulate(ck, mutant, parts=("max_capacitance",), only_cells=changed))
    real_rows = {(r.entry, r.where): r for r in bench.compare(sim, real, only_cells=[cell])}
    mut_rows = bench.compare(sim, mutant, only_cells=[cell])

    def caught(entry):
        return [r for r in mut_rows if r.entry == entry and not r.ok
                and getattr(real_rows.get((r.entry, r.where)), "ok", True)]
    want = d.get("expect_fail", [])
    want = want if isinstance(want, list) else [want]
    assert want or d.get("expect_fail_any"), f"{case.name}: says nothing to expect"
    for entry in want:
        assert caught(entry), f"{case.name}: the bench did not reject the mutated {entry}"
        print(case.stem, [str(r) for r in caught(entry)][:3])
    if d.get("expect_where"):
        hit = [r for e in want for r in caught(e) if d["expect_where"] in r.where]
        assert hit, f"{case.name}: no rejected {want} check {d['expect_where']!r}"
    if d.get("expect_fail_any"):
        hit = [r for e in d["expect_fail_any"] for r in caught(e)]
        assert hit, f"{case.name}: the bench rejected none of {d['expect_fail_any']}"
        print(case.stem, [str(r) for r in hit][:5])


# ------------------------------------------------------------------ each tolerance just past
# The cached simulation of inv_1 at tt (shared with the other tests of that group) against a
# copy of the committed Liberty holding inv_1 alone: one figure at a time is set so that the
# bench's relative error is its tolerance x (1 - HAIR) (passes) or x (1 + HAIR) (fails), with
# the Liberty above the simulation and below it. Tables: the simulated value is edited (the
# Liberty's number stays); pin capacitances and leakages: the Liberty's number is edited
# (`capacitance` and cell_leakage_power are the mean of simulated figures, so only the
# Liberty's side can move them alone).
HAIR = 0.01
TOL_CELL = ("tt", "viafinger_hd__inv_1")


def _one_cell_liberty(corner_key: str, cell: str, tmp_path: Path) -> Path:
    """A copy of the committed Liberty with `cell` its only cell."""
    head, blocks, tail = vlib.split_library(paths.liberty(corner(corner_key)["name"]).read_text())
    out = tmp_path / "one_cell.lib"
    out.write_text(head + blocks[cell] + tail)
    return out


def _set_scalar(text: str, cell: str, m: dict, value: float) -> str:
    """The Liberty text with one number of `cell` set: a pin's attribute (m["pin"],
    m["attr"]), a leakage_power group's value (m["when"]) or a cell attribute (m["attr"])."""
    (a, b), = vlib.group_spans(text, rf'\bcell\s*\("{re.escape(cell)}"\)\s*\{{')
    if "pin" in m:
        (a, b), = vlib.group_spans(text, rf'\bpin\s*\("{re.escape(m["pin"])}"\)\s*\{{', a + 1, b)
    elif "when" in m:
        (a, b), = [(x, y) for x, y in vlib.group_spans(text, r"\bleakage_power\s*\(\s*\)\s*\{", a + 1, b)
                   if _attr(text[x:y], "when") == m["when"]]
    part, n = re.subn(rf"(\n\s*{m['attr']}\s*:\s*)[^;]+;", rf"\g<1>{value!r};", text[a:b], count=1)
    assert n == 1, f"no {m['attr']} in {m}"
    return text[:a] + part + text[b:]


def _table_value(L: dict, cell: str, entry: str, pin: str, out: str, sense: str | None, a: int, b: int) -> float:
    """The Liberty's number at table point [a, b] of a timing group (sense given) or of the
    internal_power group (sense None) of pin -> out."""
    c = next(x for x in libparse.kids(L, "cell") if x["name"] == cell)
    o = libparse.kid(c, "pin", out)
    if sense is None:
        g = next(x for x in libparse.kids(o, "internal_power") if x["attr"].get("related_pin") == pin)
    else:
        g = next(x for x in libparse.kids(o, "timing")
                 if x["attr"].get("related_pin") == pin and x["attr"].get("timing_sense") == sense)
    return libparse.table(libparse.kid(g, entry))["v"][a][b]


TABLE_ENTRIES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")
SCALAR_ENTRIES = ("rise_capacitance", "fall_capacitance", "capacitance", "leakage_power", "cell_leakage_power")


@pytest.mark.parametrize("corner_key,cell", [TOL_CELL])
def test_each_tolerance_just_past(corner_key, cell, tmp_path):
    """Every entry of TOL on each side: error tol x 0.99 passes, tol x 1.01 fails, and the
    failing row is that entry's alone."""
    import copy
    lib = _one_cell_liberty(corner_key, cell, tmp_path)
    sim = _sim(corner_key, cell)
    rows0 = bench.compare(sim, lib, only_cells=[cell])
    assert all(r.ok for r in rows0), "\n".join(str(r) for r in rows0 if not r.ok)
    L = libparse.parse(lib)
    text = lib.read_text()
    sd = sim["cells"][cell]

    def judged(s, path, entry, where):
        rows = bench.compare(s, path, only_cells=[cell])
        hit = [r for r in rows if r.entry == entry and r.where == where]
        assert len(hit) == 1, (entry, where, [str(r) for r in rows if r.entry == entry])
        return hit[0], [r for r in rows if not r.ok]

    checked = set()
    for entry in TABLE_ENTRIES:
        # the row of this entry with the largest figure (energies: far above their floor)
        r0 = max((r for r in rows0 if r.entry == entry), key=lambda r: abs(r.sim))
        m = re.fullmatch(r"(\w+)->(\w+)(?: (\w+))? \[(\d+),(\d+)\]", r0.where)
        pin, out, sense, a, b = m.group(1), m.group(2), m.group(3), int(m.group(4)), int(m.group(5))
        lv = _table_value(L, cell, entry, pin, out, sense, a, b)
        for side in (1, -1):                       # the Liberty above the simulation, below it
            for f, ok in ((1 - HAIR, True), (1 + HAIR, False)):
                s = copy.deepcopy(sim)
                vecs = s["cells"][cell]["arcs"][(pin, out)]
                sv = lv / (1 + side * f * bench.TOL[entry])
                for v in vecs.values():
                    pt = v["points"][(a, b)]
                    if sense is None and entry in ("rise_power", "fall_power"):
                        # inv_1: one output, no quiet change (k = 1, no P_in): the table's
                        # figure is I + C*V^2/2 on the rise, I - C*V^2/2 on the fall
                        half = 0.5 * pt["load"] * sim["V"] ** 2
                        word = entry.split("_")[0]
                        pt[f"{word}_internal"] = sv - (half if word == "rise" else -half)
                    elif sense is None or pt.get("timing_sense") == sense:
                        pt[entry] = sv
                row, bad = judged(s, lib, entry, r0.where)
                assert row.err == pytest.approx(f * bench.TOL[entry], rel=1e-6), (entry, side, f, str(row))
                assert row.ok == ok and [(x.entry, x.where) for x in bad] == ([] if ok else [(entry, r0.where)]), \
                    (entry, side, f, [str(x) for x in bad])
        checked.add(entry)
    pin = cells.get(cell).inputs[0]
    cap = sd["cap"][pin]
    scalars = {"rise_capacitance": ({"pin": pin, "attr": "rise_capacitance"}, cap["rise"], pin),
               "fall_capacitance": ({"pin": pin, "attr": "fall_capacitance"}, cap["fall"], pin),
               "capacitance": ({"pin": pin, "attr": "capacitance"}, (cap["rise"] + cap["fall"]) / 2, pin),
               "cell_leakage_power": ({"attr": "cell_leakage_power"}, sum(sd["leak"].values()) / len(sd["leak"]), "")}
    key, lk = next(iter(sorted(sd["leak"].items())))
    when = "&".join(("" if v else "!") + p for p, v in key)
    scalars["leakage_power"] = ({"when": when, "attr": "value"}, lk, "&".join(f"{p}={v}" for p, v in key))
    for entry, (m, sv, where) in scalars.items():
        for side in (1, -1):
            for f, ok in ((1 - HAIR, True), (1 + HAIR, False)):
                edited = tmp_path / f"{entry}_{side}_{f}.lib"
                edited.write_text(_set_scalar(text, cell, m, sv * (1 + side * f * bench.TOL[entry])))
                row, bad = judged(sim, edited, entry, where)
                assert row.err == pytest.approx(f * bench.TOL[entry], rel=1e-6), (entry, side, f, str(row))
                assert row.ok == ok and [(x.entry, x.where) for x in bad] == ([] if ok else [(entry, where)]), \
                    (entry, side, f, [str(x) for x in bad])
        checked.add(entry)
    assert checked == set(bench.TOL), set(bench.TOL) ^ checked


@pytest.mark.parametrize("corner_key,cell", [("tt", "viafinger_hd__maj3_1")])
def test_input_power_tolerance_just_past(corner_key, cell, tmp_path):
    """An input pin's internal_power row (maj3_1, the changes that switch no output) on each
    side of its limit, in both of its regimes: pin A's rise_power (|value| above
    bench.INPUT_ENERGY_FLOOR_PJ: relative to the simulation) and pin C's rise_power (below
    it: relative to the floor).  Every quiet vector of the pin set so that their mean is off
    by tol x 0.99 (passes) or tol x 1.01 (fails, that row alone), the Liberty above the
    simulation and below it."""
    import copy
    lib = _one_cell_liberty(corner_key, cell, tmp_path)
    sim = _sim(corner_key, cell)
    rows0 = bench.compare(sim, lib, only_cells=[cell])
    assert all(r.ok for r in rows0), "\n".join(str(r) for r in rows0 if not r.ok)
    tol, floor = bench.TOL["rise_power"], bench.INPUT_ENERGY_FLOOR_PJ
    for pin, above in (("A", True), ("C", False)):
        where = f"{pin} input [0]"
        (r0,) = [r for r in rows0 if r.entry == "rise_power" and r.where == where]
        assert (abs(r0.sim) > floor) == above, (pin, r0.sim, floor)
        lv = r0.lib
        for side in (1, -1):
            for f, ok in ((1 - HAIR, True), (1 + HAIR, False)):
                sv = lv / (1 + side * f * tol) if above else lv - side * f * tol * floor
                s = copy.deepcopy(sim)
                for (vec, a), pt in s["cells"][cell]["quiet"][pin].items():
                    if a == 0:
                        pt["rise"] = sv
                rows = bench.compare(s, lib, only_cells=[cell])
                (row,) = [r for r in rows if r.entry == "rise_power" and r.where == where]
                bad = [(r.entry, r.where) for r in rows if not r.ok]
                assert row.err == pytest.approx(f * tol, rel=1e-4), (pin, side, f, str(row))
                assert bad == ([] if ok else [("rise_power", where)]), (pin, side, f, bad)


@pytest.mark.parametrize("corner_key,cell", [TOL_CELL])
def test_max_capacitance_limits_just_past(corner_key, cell, tmp_path):
    """max_capacitance's two verdicts on the simulated worst transitions: at the declared load
    a worst of default_max_transition x (1 + MAXCAP_TOL) passes, x (1 + MAXCAP_TOL x 1.01)
    fails; at MAXCAP_OVER x the load a worst equal to default_max_transition fails (it must be
    past it), x (1 + MAXCAP_TOL x 0.01) passes. Only that max_capacitance row fails."""
    import copy
    lib = _one_cell_liberty(corner_key, cell, tmp_path)
    sim = _sim(corner_key, cell)
    lim = float(spec()["liberty"]["default_max_transition"])
    out = next(iter(cells.get(cell).outputs))
    declared = f"{out}: worst transition at the declared load <= {lim} ns"
    over = f"{out}: worst transition at {bench.MAXCAP_OVER} x the declared load > {lim} ns"
    for what, w, ok in (("declared", lim * (1 + bench.MAXCAP_TOL), True),
                        ("declared", lim * (1 + bench.MAXCAP_TOL * (1 + HAIR)), False),
                        ("over", lim, False),
                        ("over", lim * (1 + bench.MAXCAP_TOL * HAIR), True)):
        s = copy.deepcopy(sim)
        mc = s["cells"][cell]["maxcap"][out]
        mc[f"{what}_worst"] = (w, mc[f"{what}_worst"][1])
        rows = [r for r in bench.compare(s, lib, only_cells=[cell]) if r.entry == "max_capacitance"]
        where = declared if what == "declared" else over
        assert [r.where for r in rows if r.where == where] == [where], [str(r) for r in rows]
        assert [r.where for r in rows if not r.ok] == ([] if ok else [where]), (what, w, [str(r) for r in rows])


# ------------------------------------------------------------------ the worst, in both orders
@pytest.mark.parametrize("corner_key,cell", [TOL_CELL])
def test_worst_side_vector_in_both_orders(corner_key, cell, tmp_path):
    """The bench compares each timing group with the worst (max) over its side vectors.
    inv_1's one side vector beside a second one (a copy under another key) whose every
    delay and transition is 10 % of its magnitude lower: every row passes whichever of the
    two comes first; the copy 10 % higher, first or last: the group's delays and transitions
    fail (a bench taking the min, the first or the last vector would fail one of these)."""
    import copy
    lib = _one_cell_liberty(corner_key, cell, tmp_path)
    sim = _sim(corner_key, cell)
    (pin, out), vecs = next(iter(sim["cells"][cell]["arcs"].items()))
    (key, real), = vecs.items()
    other = (("Z", 0),)                         # a key that sorts after the real one ()
    assert sorted([key, other]) == [key, other]

    def shifted(v: dict, by: float) -> dict:
        w = copy.deepcopy(v)
        for pt in w["points"].values():
            for q in TABLE_ENTRIES:
                if q in pt:
                    pt[q] = pt[q] + by * abs(pt[q])
        return w
    for by, ok in ((-0.1, True), (0.1, False)):
        for first, last in ((real, shifted(real, by)), (shifted(real, by), real)):
            s = copy.deepcopy(sim)
            s["cells"][cell]["arcs"][(pin, out)] = {key: first, other: last}
            rows = bench.compare(s, lib, only_cells=[cell])
            bad = {r.entry for r in rows if not r.ok}
            if ok:
                assert not bad, [str(r) for r in rows if not r.ok]
            else:
                assert {"cell_rise", "cell_fall", "rise_transition", "fall_transition"} <= bad, bad


@pytest.mark.parametrize("corner_key,cell", [TOL_CELL])
def test_mean_side_vector_power_in_both_orders(corner_key, cell, tmp_path):
    """The bench compares each internal_power group with the MEAN over the pin's side
    vectors of the output's share. inv_1's one side vector replaced by two (under two keys)
    whose internal energies are the real one's +- 20 % of its magnitude: every power row
    passes in both orders (the mean is the real one), where a bench taking the largest, the
    least, the first or the last vector would be 20 % off (past TOL); both copies 20 % higher:
    rise_power fails in both orders."""
    import copy
    lib = _one_cell_liberty(corner_key, cell, tmp_path)
    sim = _sim(corner_key, cell)
    (pin, out), vecs = next(iter(sim["cells"][cell]["arcs"].items()))
    (key, real), = vecs.items()
    other = (("Z", 0),)

    def shifted(v: dict, by: float) -> dict:
        w = copy.deepcopy(v)
        for pt in w["points"].values():
            for q in ("rise_internal", "fall_internal"):
                if q in pt:
                    pt[q] = pt[q] + by * abs(pt[q])
        return w
    for (b1, b2), ok in (((0.2, -0.2), True), ((0.2, 0.2), False)):
        for first, last in ((shifted(real, b1), shifted(real, b2)), (shifted(real, b2), shifted(real, b1))):
            s = copy.deepcopy(sim)
            s["cells"][cell]["arcs"][(pin, out)] = {key: first, other: last}
            rows = [r for r in bench.compare(s, lib, only_cells=[cell]) if r.entry in ("rise_power", "fall_power")]
            assert rows
            bad = {r.entry for r in rows if not r.ok}
            assert (not bad) if ok else ("rise_power" in bad), (b1, b2, [str(r) for r in rows if not r.ok])


def test_power_share_and_input_power_from_the_simulation():
    """bench.share on made-up figures: an event switching two outputs gives each half its
    internal energy less the input pin's power of the input's direction (negative_unate: the
    output's rise is the input's fall), plus C*V^2/2 on the output's rise, less it on its fall;
    with k = 1 and no input pin power, the kit's E_supply - C*V^2/2."""
    V = 1.8
    pt = {"load": 0.05, "rise_internal": 0.04, "fall_internal": 0.03}
    half = 0.5 * 0.05 * V * V
    p_in = {"rise": -0.004, "fall": 0.005}
    assert bench.share(pt, "rise_power", "positive_unate", 2, p_in, V) == pytest.approx((0.04 + 0.004) / 2 + half)
    assert bench.share(pt, "rise_power", "negative_unate", 2, p_in, V) == pytest.approx((0.04 - 0.005) / 2 + half)
    assert bench.share(pt, "fall_power", "negative_unate", 2, p_in, V) == pytest.approx((0.03 + 0.004) / 2 - half)
    e_supply_rise = 0.04 + 2 * half                      # the load's charge comes from VPWR
    assert bench.share(pt, "rise_power", "positive_unate", 1, None, V) == pytest.approx(e_supply_rise - half)
    assert bench.share(pt, "fall_power", "positive_unate", 1, None, V) == pytest.approx(0.03 - half)


def _fake_maxcap_runs(cell: str, out: str, pin: str, declared: float, transitions: list[tuple[float, float]],
                      V: float, slew: float) -> dict:
    """bench._collect on a session plan of max_capacitance runs at the declared load, one per
    (rise, fall) output transition pair (ns), with meas values in place of ngspice's: the
    inverting cell's output falls on the first input edge and rises on the second."""
    from types import SimpleNamespace
    plan, m = [], {}
    for k, (tr, tf) in enumerate(transitions):
        plan.append((("maxcap", "declared", declared), k, cell, pin, out, {}, slew, declared))
        m.update({f"sr{k}": slew * 1e-9, f"sf{k}": slew * 1e-9, f"y{k}_1a": V, f"y{k}_1b": 0.0,
                  f"y{k}_2a": 0.0, f"y{k}_2b": V, f"t{k}_1f": tf * 1e-9, f"t{k}_2r": tr * 1e-9})
    res = {"V": V, "cells": {}, "slew_errors": []}
    bench._collect(res, SimpleNamespace(plan=plan), m)
    assert res["slew_errors"] == []
    return res["cells"][cell]["maxcap"][out]


@pytest.mark.parametrize("corner_key,cell", [TOL_CELL])
def test_worst_transition_at_max_capacitance_in_both_orders(corner_key, cell, tmp_path):
    """The worst transition at the declared max_capacitance is the largest over every run and
    both edges (bench._collect): three runs of unequal rise and fall transitions in every
    order give the largest; put in the simulation of inv_1, a largest just past the limit
    fails the declared-load row in every order and one within it passes (taking the least,
    the first or the last run would pass the first)."""
    import copy
    import itertools
    lib = _one_cell_liberty(corner_key, cell, tmp_path)
    sim = _sim(corner_key, cell)
    out, pin = next(iter(cells.get(cell).outputs)), cells.get(cell).inputs[0]
    declared = bench.max_caps(libparse.parse(lib))[(cell, out)]
    lim = float(spec()["liberty"]["default_max_transition"])
    V = float(corner(corner_key)["voltage"])
    slew = float(spec()["liberty"]["index_1_input_transition"][-1])
    where = f"{out}: worst transition at the declared load <= {lim} ns"
    for top, ok in ((lim * 1.01, False), (lim * 0.99, True)):
        runs = [(1.0, 1.2), (top, 0.9), (0.8, top - 0.05)]
        for order in itertools.permutations(runs):
            for flip in (False, True):           # rise and fall traded in every run
                tr = [(b, a) if flip else (a, b) for a, b in order]
                mc = _fake_maxcap_runs(cell, out, pin, declared, tr, V, slew)
                assert mc["declared_worst"][0] == pytest.approx(top, rel=1e-12), (order, flip, mc)
                s = copy.deepcopy(sim)
                s["cells"][cell]["maxcap"][out].update(declared_worst=mc["declared_worst"])
                row, = [r for r in bench.compare(s, lib, only_cells=[cell]) if r.where == where]
                assert row.ok == ok, (order, flip, str(row))


def test_last_load_is_the_larger_max_capacitance_in_both_orders():
    """Every table of an output must end at max(this corner's, tt's) max_capacitance
    (bench._max_capacitance_rows): inv_1 Y's tables end at its tt max_capacitance m; the
    row passes with (corner m, tt 0.9 m) and with (corner 0.9 m, tt m), and fails with
    (0.9 m, 0.8 m) and (1.1 m, m): the end must be the larger of the two, never the smaller."""
    cell, out = TOL_CELL[1], next(iter(cells.get(TOL_CELL[1]).outputs))
    L = libparse.parse(paths.liberty(_tt_name()))
    c = next(x for x in libparse.kids(L, "cell") if x["name"] == cell)
    o = libparse.kid(c, "pin", out)
    m = float(o["attr"]["max_capacitance"])
    lim = float(spec()["liberty"]["default_max_transition"])
    for corner_m, tt_m, ok in ((m, 0.9 * m, True), (0.9 * m, m, True), (0.9 * m, 0.8 * m, False),
                               (1.1 * m, m, False), (m, 1.1 * m, False)):
        rows = []
        bench._max_capacitance_rows(rows, "tt", cell, o, corner_m, tt_m, None, lim)
        row, = [r for r in rows if "last index_2" in r.where]
        assert row.ok == ok, (corner_m, tt_m, str(row))
