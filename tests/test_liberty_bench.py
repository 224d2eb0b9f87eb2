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
from viafinger.spec import corner, corner_keys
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
           "max_capacitance", "max_transition", "cell_footprint")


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
