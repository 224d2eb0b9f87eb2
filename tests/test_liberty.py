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

import unmet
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
@pytest.mark.parametrize("corner_key", corner_keys())
def test_liberty_reproducible_and_current(corner_key, tmp_path):
    c = corner(corner_key)
    committed = paths.liberty(c["name"])
    assert committed.exists(), f"run python -m viafinger.char.characterize --corner {corner_key}"
    a, dt = characterize.characterize_corner(cells.names(), corner_key, tmp_path / "a.lib")
    assert a.read_bytes() == committed.read_bytes(), f"{committed} is stale or not reproducible"
    print(f"{corner_key}: characterization {dt:.1f} s")


def test_liberty_contents():
    """Header values, cells, area and pg_pins as spec'd (the header checks proper belong to
    the spec test; here only what characterization itself decides)."""
    Ls = spec()["liberty"]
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
            assert len(cell.find("leakage_power")) == 2 ** len(cd.inputs)
            for o in cd.outputs:
                pin = cell.one("pin", o)
                assert pin.attrs["function"] == cd.outputs[o]
                assert float(pin.attrs["max_capacitance"]) == Ls["max_capacitance_by_drive"][cd.drive]
                for tm in pin.find("timing"):
                    t = vlib.table(tm.one("cell_rise"))
                    assert t.index_1 == [float(v) for v in Ls["index_1_input_transition"]]
                    assert len(t.index_2) == Ls["index_2_points"] and t.index_2[0] == Ls["index_2_first_load"]
                    assert t.index_2[-1] == Ls["max_capacitance_by_drive"][cd.drive]


def test_bad_input_writes_nothing():
    libs = [paths.liberty(corner(k)["name"]) for k in corner_keys()]
    before = [(p.stat().st_mtime_ns if p.exists() else None) for p in libs]
    assert characterize.main(["--corner", "xx"]) == 2
    assert characterize.main(["--cell", "viafinger_hd__nope_1", "--corner", "tt"]) == 2
    assert [(p.stat().st_mtime_ns if p.exists() else None) for p in libs] == before


# ------------------------------------------------------------------ independent bench
@pytest.mark.parametrize("corner_key", corner_keys())
def test_independent_bench(corner_key):
    rows = bench.compare(_sim(corner_key), paths.liberty(corner(corner_key)["name"]))
    print({k: f"{v * 100:.3f}%" for k, v in bench.max_errors(rows).items()})
    entries = {r.entry for r in rows}
    for e in ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power",
              "capacitance", "rise_capacitance", "fall_capacitance", "leakage_power", "timing_sense",
              "max_capacitance"):
        assert e in entries, f"bench checked no {e}"
    # the transition at max_capacitance is a figure: met, or listed in UNMET.md (test below)
    bad = [str(r) for r in rows if not r.ok and r.entry != "max_capacitance_transition"]
    assert not bad, "\n".join(bad)


@pytest.mark.parametrize("corner_key", corner_keys())
def test_transition_at_max_capacitance(corner_key):
    """At the spec's max_capacitance the output transition stays within
    default_max_transition, for every input transition of the table -- or the
    figure is in UNMET.md with the value measured here."""
    rows = [r for r in bench.compare(_sim(corner_key), paths.liberty(corner(corner_key)["name"]))
            if r.entry == "max_capacitance_transition"]
    assert rows, "the bench measured no transition at max_capacitance"
    worst: dict = {}
    for r in rows:
        q = r.where.split()[0]
        key = (r.cell, q)
        if key not in worst or r.sim > worst[key].sim:
            worst[key] = r
    for (cell, q), r in sorted(worst.items()):
        lim = float(spec()["liberty"]["default_max_transition"])
        unmet.check(f"{cell}/{q}@max_capacitance/{corner_key}", r.sim <= lim, r.sim)


# ------------------------------------------------------------------ cases that must fail
def _block(text, cell):
    start = text.index(f'cell ("{cell}")')
    depth, i = 0, text.index("{", start)
    while True:
        if text[i] == "{":
            depth += 1
        elif text[i] == "}":
            depth -= 1
            if depth == 0:
                return start, i + 1
        i += 1


def mutate(text: str, m: dict) -> str:
    a, b = _block(text, m["cell"])
    cell = text[a:b]
    tab = r'(\b{}\s*\("[^"]*"\)\s*\{{)([^{{}}]*)(\}})'
    if m["op"] == "scale":
        def scale(mt):
            body = re.sub(r"values\s*\((.*?)\);",
                          lambda v: "values (" + re.sub(r"-?\d[\d.eE+-]*",
                                                        lambda x: repr(float(x.group()) * m["factor"]),
                                                        v.group(1)) + ");", mt.group(2), flags=re.S)
            return mt.group(1) + body + mt.group(3)
        new, n = re.subn(tab.format(m["table"]), scale, cell)
    elif m["op"] == "swap":
        t1, t2 = m["tables"]
        b1 = [x.group(2) for x in re.finditer(tab.format(t1), cell)]
        b2 = [x.group(2) for x in re.finditer(tab.format(t2), cell)]
        it1, it2 = iter(b2), iter(b1)
        new = re.sub(tab.format(t1), lambda x: x.group(1) + next(it1) + x.group(3), cell)
        new = re.sub(tab.format(t2), lambda x: x.group(1) + next(it2) + x.group(3), new)
        n = len(b1)
    elif m["op"] == "set_attr":
        new, n = re.subn(rf'({m["attr"]}\s*:\s*)"[^"]*"', rf'\1"{m["value"]}"', cell)
    elif m["op"] == "max_cap_first_load":
        first = re.search(r'index_2\s*\("([^",]+)', cell).group(1)
        new, n = re.subn(r"(max_capacitance\s*:\s*)[^;]+;", rf"\g<1>{first};", cell)
    else:
        raise ValueError(m["op"])
    assert n >= 1 and new != cell, f"mutation {m} changed nothing"
    return text[:a] + new + text[b:]


@pytest.mark.parametrize("case", CASES, ids=[c.stem for c in CASES])
def test_bench_rejects_case(case, tmp_path):
    d = yaml.safe_load(case.read_text())
    ck = d["corner"]
    real = paths.liberty(corner(ck)["name"])
    mutant = tmp_path / real.name
    mutant.write_text(mutate(real.read_text(), d["mutate"]))
    assert libparse.parse(mutant)          # still a readable Liberty
    sim = _sim(ck)
    real_rows = {(r.entry, r.where): r for r in bench.compare(sim, real)}
    mut_rows = bench.compare(sim, mutant)
    want = d["expect_fail"] if isinstance(d["expect_fail"], list) else [d["expect_fail"]]
    for entry in want:
        caught = [r for r in mut_rows if r.entry == entry and not r.ok and real_rows[(r.entry, r.where)].ok]
        assert caught, f"{case.name}: the bench did not reject the mutated {entry}"
