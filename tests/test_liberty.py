"""Liberty of viafinger_hd: models shortcut, reproducibility, the independent bench per
corner, and the cases in tests/cases/liberty that the bench must reject."""
import importlib
import importlib.util
import re
import sys
from pathlib import Path

import pytest

import benchload
import yaml

from viafinger import cells, paths
from viafinger.char import characterize, models
from viafinger.spec import corner, corner_keys, spec
from viafinger.views import liberty as vlib


bench, libparse = benchload.load()

CASES = sorted((Path(__file__).parent / "cases" / "liberty").glob("*.yaml"))
_SIMS: dict = {}


def _sim(corner_key):
    if corner_key not in _SIMS:
        _SIMS[corner_key] = bench.simulate(corner_key, paths.liberty(corner(corner_key)["name"]))
    return _SIMS[corner_key]


# ------------------------------------------------------------------ small model library
@pytest.mark.parametrize("corner_key", corner_keys())
def test_small_model_lib_is_identical(corner_key, tmp_path):
    """The 1.8 V-FET-only library gives the same numbers as the whole kit section."""
    c = corner(corner_key)
    V = c["voltage"]
    sub = models.read_subckt(paths.extracted("viafinger_hd__inv_1", corner_key), "viafinger_hd__inv_1")
    special = (".subckt sp_inv a y vdd\nXN y a 0 0 sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15\n"
               "XP y a vdd vdd sky130_fd_pr__special_pfet_01v8_hvt w=0.36 l=0.15\n.ends\n")
    conn = {"A": "a", "Y": "y", "VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}
    outs = {}
    for kind, line in (("small", f'.include "{models.model_lib(corner_key)}"'),
                       ("full", models.full_lib_line(corner_key))):
        deck = tmp_path / f"{kind}.sp"
        deck.write_text("\n".join([
            "* models identity", line, sub.text, special, f".temp {c['temperature']}",
            f"Vdd vdd 0 {V}", f"Va a 0 PWL(0 0 1n 0 1.1n {V} 3n {V} 3.1n 0)",
            models.instance(sub, "X1", conn), "C1 y 0 5f",
            "X2 y z vdd sp_inv", "C2 z 0 2f",
            f".meas tran tf trig v(a) val={V / 2} rise=1 targ v(y) val={V / 2} fall=1",
            f".meas tran tr trig v(a) val={V / 2} fall=1 targ v(y) val={V / 2} rise=1",
            f".meas tran tz trig v(y) val={V / 2} fall=1 targ v(z) val={V / 2} rise=1",
            ".meas tran q integ i(vdd) from=0 to=5n",
            ".control", "set num_threads=1", "tran 2p 5n", "op", "print i(vdd)", ".endc", ".end"]) + "\n")
        log = models.run_ngspice(deck, tmp_path / f"{kind}.log")
        outs[kind] = re.findall(r"^(tf|tr|tz|q|i\(vdd\))\s*=\s*(\S+)", log, re.M)
    assert len(outs["small"]) == 5 and outs["small"] == outs["full"], outs


# ------------------------------------------------------------------ reproducible, current
def _tt_name():
    return corner("tt")["name"]


@pytest.mark.parametrize("corner_key", corner_keys())
def test_liberty_reproducible_and_current(corner_key, tmp_path):
    """Regenerated from the extracted netlists (this corner's max_capacitance searched
    again), the Liberty equals the committed one byte for byte.  ss and ff take tt's
    max_capacitance for their index_2 from the committed tt Liberty (whose own
    reproduction is the tt case of this test)."""
    c = corner(corner_key)
    committed = paths.liberty(c["name"])
    assert committed.exists(), f"run python -m viafinger liberty --corner {corner_key}"
    cmax_tt = None if c["key"] == "tt" else characterize.max_caps_of(paths.liberty(_tt_name()))
    a, dt = characterize.characterize_corner(cells.names(), corner_key, tmp_path / "a.lib", cmax_tt=cmax_tt)
    assert a.read_bytes() == committed.read_bytes(), f"{committed} is stale or not reproducible"
    print(f"{corner_key}: characterization {dt:.1f} s")


def test_liberty_contents():
    """What characterization itself decides, read back: cells, area, pg_pins, leakage per
    state, each output's function as its CellDef says, the timing groups (one per related
    pin and sense of the function, no `when`; non-unate pins get a positive_unate and a
    negative_unate group), one internal_power group per related pin, the axes, and
    max_capacitance on the step grid with every table ending at max(corner, tt)."""
    Ls = spec()["liberty"]
    step = float(Ls["max_capacitance_step"])
    tt_caps = characterize.max_caps_of(paths.liberty(_tt_name()))
    for ck in corner_keys():
        c = corner(ck)
        g = vlib.read(paths.liberty(c["name"]))
        assert g.args == [f"viafinger_hd__{c['name']}"]
        assert {x.args[0] for x in g.find("cell")} == set(cells.names())
        for cell in g.find("cell"):
            cd = cells.get(cell.args[0])
            area, sites = characterize.cell_area(cd.name)
            assert float(cell.attrs["area"]) == pytest.approx(sites * 0.46 * 2.72, abs=1e-6) == area
            assert {p.args[0] for p in cell.find("pg_pin")} == {"VPWR", "VGND", "VPB", "VNB"}
            lk = cell.find("leakage_power")
            assert len(lk) == 2 ** len(cd.inputs) and all(x.attrs.get("when") for x in lk)
            groups = characterize.timing_groups(cd)
            for o in cd.outputs:
                pin = cell.one("pin", o)
                assert pin.attrs["function"] == cd.outputs[o]
                m = float(pin.attrs["max_capacitance"])
                assert abs(m / step - round(m / step)) < 1e-6, f"{cd.name} {o}: {m} not on the {step} pF grid"
                got = [(tm.attrs["related_pin"], tm.attrs["timing_sense"]) for tm in pin.find("timing")]
                assert got == [(p, s) for (oo, p, s) in groups if oo == o], (cd.name, o, got)
                assert not any("when" in tm.attrs for tm in pin.find("timing"))
                related = [p for (oo, p, s) in groups if oo == o]
                assert [x.attrs["related_pin"] for x in pin.find("internal_power")] == sorted(set(related),
                                                                                           key=related.index)
                for grp in pin.find("timing") + pin.find("internal_power"):
                    for t in grp.groups:
                        t = vlib.table(t)
                        assert t.index_1 == [float(v) for v in Ls["index_1_input_transition"]]
                        assert len(t.index_2) == Ls["index_2_points"] and t.index_2[0] == Ls["index_2_first_load"]
                        assert t.index_2[-1] == max(m, tt_caps[(cd.name, o)])


def test_bad_input_writes_nothing():
    libs = [paths.liberty(corner(k)["name"]) for k in corner_keys()]
    before = [(p.stat().st_mtime_ns if p.exists() else None) for p in libs]
    assert characterize.main(["--corner", "xx"]) == 2
    assert characterize.main(["--cell", "viafinger_hd__nope_1", "--corner", "tt"]) == 2
    assert [(p.stat().st_mtime_ns if p.exists() else None) for p in libs] == before


# ------------------------------------------------------------------ independent bench
ENTRIES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power",
           "capacitance", "rise_capacitance", "fall_capacitance", "leakage_power", "timing_sense",
           "max_capacitance")


@pytest.mark.parametrize("corner_key", corner_keys())
def test_independent_bench(corner_key):
    rows = bench.compare(_sim(corner_key), paths.liberty(corner(corner_key)["name"]))
    print({k: f"{v * 100:.3f}%" for k, v in bench.max_errors(rows).items()})
    entries = {r.entry for r in rows}
    for e in ENTRIES:
        assert e in entries, f"bench checked no {e}"
    bad = [str(r) for r in rows if not r.ok]
    assert not bad, "\n".join(bad)


@pytest.mark.parametrize("corner_key", corner_keys())
def test_transition_at_max_capacitance(corner_key):
    """Both sides of every output pin's max_capacitance, re-simulated by the bench: the
    worst transition over every index_1 input transition and sensitizing side input is
    within default_max_transition at the declared load and past it at 1.05x."""
    rows = [r for r in bench.compare(_sim(corner_key), paths.liberty(corner(corner_key)["name"]))
            if r.entry == "max_capacitance"]
    for name in cells.names():
        for o in cells.get(name).outputs:
            mine = [r for r in rows if r.cell == name and r.where.startswith(f"{o}: ")]
            for what in ("at the declared load", f"at {bench.MAXCAP_OVER} x the declared load", "last index_2"):
                hit = [r for r in mine if what in r.where]
                assert hit, f"{name} {o}: no max_capacitance check {what!r}"
                assert all(r.ok for r in hit), "\n".join(map(str, hit))
            print("\n".join(str(r) for r in mine))


# ------------------------------------------------------------------ cases that must fail
def _blocks(text: str, head: str, lo: int = 0, hi: int | None = None) -> list[tuple[int, int]]:
    """Spans of the brace-balanced groups whose header matches regex `head` in text[lo:hi]."""
    hi = len(text) if hi is None else hi
    out = []
    for m in re.finditer(head, text[lo:hi]):
        start = lo + m.start()
        depth, i = 0, text.index("{", start)
        while True:
            if text[i] == "{":
                depth += 1
            elif text[i] == "}":
                depth -= 1
                if depth == 0:
                    out.append((start, i + 1))
                    break
            i += 1
    return out


def _attr(block: str, name: str) -> str | None:
    m = re.search(rf'\b{name}\s*:\s*"?([^";]*)"?\s*;', block)
    return m.group(1) if m else None


def _regions(text: str, m: dict) -> list[tuple[int, int]]:
    """The cell block, narrowed to an output pin (`pin`) and to its timing groups of one
    related pin and sense (`related_pin`, `sense`) when the case names them."""
    spans = _blocks(text, rf'\bcell\s*\("{re.escape(m["cell"])}"\)\s*\{{')
    assert len(spans) == 1, f"no cell {m['cell']} in the Liberty"
    if "pin" in m:
        spans = [s for a, b in spans for s in _blocks(text, rf'\bpin\s*\("{re.escape(m["pin"])}"\)\s*\{{', a + 1, b)]
    if "related_pin" in m or "sense" in m:
        spans = [(ta, tb) for a, b in spans for ta, tb in _blocks(text, r"\btiming\s*\(\s*\)\s*\{", a + 1, b)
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


@pytest.mark.parametrize("case", CASES, ids=[c.stem for c in CASES])
def test_bench_rejects_case(case, tmp_path):
    d = yaml.safe_load(case.read_text())
    ck = d["corner"]
    real = paths.liberty(corner(ck)["name"])
    mutant = tmp_path / real.name
    mutant.write_text(mutate(real.read_text(), d["mutate"], ck))
    assert libparse.parse(mutant)          # still a readable Liberty
    sim = _sim(ck)
    # the bench re-simulates the max_capacitance claims the mutant makes
    real_caps, mut_caps = (bench.max_caps(libparse.parse(p)) for p in (real, mutant))
    changed = sorted({cell for (cell, pin), v in mut_caps.items() if v != real_caps.get((cell, pin))})
    if changed:
        sim = bench.merge(sim, bench.simulate(ck, mutant, parts=("max_capacitance",), only_cells=changed))
    real_rows = {(r.entry, r.where): r for r in bench.compare(sim, real)}
    mut_rows = bench.compare(sim, mutant)

    def caught(entry):
        return [r for r in mut_rows if r.entry == entry and not r.ok
                and getattr(real_rows.get((r.entry, r.where)), "ok", True)]
    want = d.get("expect_fail", [])
    want = want if isinstance(want, list) else [want]
    assert want or d.get("expect_fail_any"), f"{case.name}: says nothing to expect"
    for entry in want:
        assert caught(entry), f"{case.name}: the bench did not reject the mutated {entry}"
        print(case.stem, [str(r) for r in caught(entry)][:3])
    if d.get("expect_fail_any"):
        hit = [r for e in d["expect_fail_any"] for r in caught(e)]
        assert hit, f"{case.name}: the bench rejected none of {d['expect_fail_any']}"
        print(case.stem, [str(r) for r in hit][:5])
