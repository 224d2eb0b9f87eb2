"""Liberty of viafinger_hd: the models shortcut, reproducibility and contents.  The
independent bench and the cases it must reject are in tests/test_liberty_bench.py (a file
of their own so that test workers run the two halves side by side)."""
import re

import pytest

from viafinger import cells, paths
from viafinger.char import characterize, models
from viafinger.spec import corner, corner_keys, spec
from viafinger.views import liberty as vlib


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


NUM = re.compile(r"-?\d+(?:\.\d+)?(?:e[-+]?\d+)?")


def reproduction_problems(fresh: str, committed: str) -> list[str]:
    """The regenerated Liberty against the committed one, byte for byte: the lines that
    differ (one layout gives one netlist -- signoff.extract.canonical -- and one Liberty)."""
    if fresh == committed:
        return []
    a, b = fresh.splitlines(), committed.splitlines()
    bad = [f"line {i + 1}: {x.strip()!r} vs committed {y.strip()!r}" for i, (x, y) in enumerate(zip(a, b)) if x != y]
    if len(a) != len(b):
        bad.append(f"{len(a)} lines vs committed {len(b)}")
    return bad or ["the files differ (line ends)"]


def split_library(text: str) -> tuple[str, dict[str, str], str]:
    """A Liberty's text as (the head before its first cell, {cell: its block}, what follows
    the last cell): views/liberty.py's split, which `make lib` splices by; the test below
    holds the committed file equal to head + the blocks in the order written + tail."""
    return vlib.split_library(text)


@pytest.mark.parametrize("corner_key", corner_keys())
def test_liberty_is_head_cells_tail(corner_key):
    """The committed Liberty is its head, then one block per registered cell in name order,
    then its closing: what the per-cell reproduction below compares covers the whole file."""
    text = paths.liberty(corner(corner_key)["name"]).read_text()
    head, blocks, tail = split_library(text)
    assert list(blocks) == sorted(cells.names())
    assert head + "\n".join(blocks.values()) + tail == text
    assert tail == "\n}\n"


@pytest.mark.parametrize("corner_key,cell", [(k, c) for k in corner_keys() for c in cells.names()])
def test_liberty_reproducible_and_current(corner_key, cell, tmp_path):
    """Regenerated from its extracted netlist (this corner's max_capacitance searched again),
    the cell's Liberty equals the committed one byte for byte: the library's head and the
    cell's block.  ss and ff take tt's max_capacitance for their index_2 from the committed
    tt Liberty (whose own reproduction is the tt case of this test).  One cell per test, so
    that the workers share the corners' characterization; every cell's own sessions, search
    and tables are those of the whole library's run (each cell a circuit of its own)."""
    c = corner(corner_key)
    committed = paths.liberty(c["name"])
    assert committed.exists(), f"run python -m viafinger liberty --corner {corner_key}"
    cmax_tt = None if c["key"] == "tt" else characterize.max_caps_of(paths.liberty(_tt_name()))
    a, dt = characterize.characterize_corner([cell], corner_key, tmp_path / "a.lib", cmax_tt=cmax_tt)
    f_head, f_blocks, f_tail = split_library(a.read_text())
    c_head, c_blocks, c_tail = split_library(committed.read_text())
    assert list(f_blocks) == [cell]
    assert cell in c_blocks, f"{committed} has no cell {cell}"
    bad = reproduction_problems(f_head + f_blocks[cell] + f_tail, c_head + c_blocks[cell] + c_tail)
    assert not bad, f"{committed} is stale or not reproducible for {cell}:\n" + "\n".join(bad[:20])
    print(f"{corner_key} {cell}: characterization {dt:.1f} s")


REPRO_CASES = sorted((paths.CASES / "liberty_repro").glob("*.yaml"))


@pytest.mark.parametrize("case", REPRO_CASES, ids=lambda p: p.stem)
def test_reproduction_case(case):
    """One number of the committed tt Liberty one unit off in its last printed digit, or a
    line changed: the comparison must report it."""
    import yaml
    k = yaml.safe_load(case.read_text())
    committed = paths.liberty(_tt_name()).read_text()
    if "replace" in k:
        old, new = k["replace"]
        assert committed.count(old) == 1, f"{old!r} occurs {committed.count(old)} times"
        fresh = committed.replace(old, new)
    else:
        m = list(NUM.finditer(committed))[k["number"]]
        text = m.group()
        digits = len(text.split(".")[1]) if "." in text else 0
        fresh = committed[:m.start()] + f"{float(text) + k['last_digit'] * 10 ** -digits:.{digits}f}" + committed[m.end():]
    assert fresh != committed
    assert reproduction_problems(committed, committed) == []
    assert reproduction_problems(fresh, committed), "the change was not reported"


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
                # max_transition: the worst transition at max_capacitance, within the limit;
                # where the tables end at max_capacitance (their last load), it is the worst of
                # their last column (the same simulations as the search's, every combination)
                mt = float(pin.attrs["max_transition"])
                assert 0 < mt <= float(Ls["default_max_transition"]), (cd.name, o, mt)
                tabs = [vlib.table(g) for tm in pin.find("timing") for g in tm.groups
                        if g.kind in ("rise_transition", "fall_transition")]
                if all(t.index_2[-1] == m for t in tabs):
                    last = max(r[-1] for t in tabs for r in t.values)
                    assert mt == pytest.approx(last, rel=1e-6), (c["name"], cd.name, o, mt, last)
            assert cell.attrs["cell_footprint"] == cd.footprint
            for p in cd.inputs:
                assert float(cell.one("pin", p).attrs["max_transition"]) == float(Ls["default_max_transition"])


def test_footprint_one_per_function():
    """cell_footprint from the registry: viafinger_hd__<function>, the drive left off (a
    second drive shares it); a name of another form, or a drive other than the name's, has none."""
    from viafinger.errors import BadInput
    assert [cells.get(n).footprint for n in cells.names()] == [n.rsplit("_", 1)[0] for n in cells.names()]
    assert cells.footprint("viafinger_hd__fa_2") == cells.footprint("viafinger_hd__fa_4") == "viafinger_hd__fa"
    assert cells.footprint("viafinger_hd__fa2_2") != "viafinger_hd__fa"
    for bad, drive in (("viafinger_hd__fa", None), ("sky130_fd_sc_hd__fa_1", None), ("viafinger_hd__fa_1", 2)):
        with pytest.raises(BadInput):
            cells.footprint(bad, drive)


def test_cell_data_round_trip():
    """Every committed cell read back (liberty.cell_data) and written again gives its lines."""
    for ck in corner_keys():
        path = paths.liberty(corner(ck)["name"])
        text = path.read_text()
        for g in vlib.read(path).find("cell"):
            i = text.index(f'    cell ("{g.args[0]}") {{')
            j = text.index("\n    }\n", i) + len("\n    }")
            comment = re.search(r"/\* (.*?) \*/", text[i:j]).group(1)
            assert "\n".join(vlib.cell_lines(vlib.cell_data(g, comment))) == text[i:j], (ck, g.args[0])


def test_writer_refuses_a_cell_without_footprint_or_max_transition(tmp_path):
    """The writer needs cell_footprint and max_transition on every pin: without, a clear
    error naming them, nothing written."""
    import dataclasses
    from viafinger.errors import BadInput
    g = vlib.read(paths.liberty(_tt_name()))
    cd = vlib.cell_data(g.find("cell")[0])
    out = tmp_path / "x.lib"
    for bad, what in ((dataclasses.replace(cd, footprint=""), "no cell_footprint"),
                      (dataclasses.replace(cd, inputs=[dataclasses.replace(cd.inputs[0], max_transition=None)]
                                           + cd.inputs[1:]), f"pin {cd.inputs[0].name}: no max_transition"),
                      (dataclasses.replace(cd, outputs=[dataclasses.replace(cd.outputs[0], max_transition=None)]
                                           + cd.outputs[1:]), f"pin {cd.outputs[0].name}: no max_transition")):
        with pytest.raises(BadInput, match=what):
            vlib.write_library(out, "tt", [bad])
        assert not out.exists()
    assert vlib.write_library(out, "tt", [cd]).exists()


def _arc_structure(cell_group) -> dict:
    """Per output pin: its timing groups (related_pin, timing_sense, when) as a sorted list,
    its internal_power related pins (sorted); and the leakage states' `when`s (sorted)."""
    out = {"leakage": sorted(x.attrs.get("when", "") for x in cell_group.find("leakage_power"))}
    for pin in cell_group.find("pin"):
        if not pin.find("timing"):
            continue
        out[pin.args[0]] = (sorted((t.attrs["related_pin"], t.attrs["timing_sense"], t.attrs.get("when", ""))
                                   for t in pin.find("timing")),
                            sorted(x.attrs["related_pin"] for x in pin.find("internal_power")))
    return out


def test_arcs_as_the_kit_cells(tmp_path):
    """Each cell's arc structure is its kit equivalent's (read from the kit's tt Liberty):
    per output the same timing groups (related pin, sense, when), the same internal_power
    related pins, and leakage per the same input states."""
    from viafinger import kit
    text = kit.sc_lib(_tt_name()).read_text()
    ours = {c.args[0]: c for c in vlib.read(paths.liberty(_tt_name())).find("cell")}
    for name in cells.names():
        k = cells.get(name).kit_equivalent
        i = text.index(f'cell ("{k}")')
        j = text.find("\n    cell (", i + 1)
        one = tmp_path / f"{k}.lib"
        one.write_text("library (kit) {\n" + text[i:j if j > 0 else len(text)].rsplit("}", 1)[0] + "}\n}\n")
        theirs = vlib.read(one).find("cell")[0]
        assert _arc_structure(ours[name]) == _arc_structure(theirs), (name, k)


def test_arc_structure_differs_without_one_group(tmp_path):
    """The comparison above sees one timing group less (ha_1's SUM without its negative_unate
    arc from B, as a cell whose B->SUM arc were characterized positive only)."""
    g = vlib.read(paths.liberty(_tt_name()))
    cell = next(c for c in g.find("cell") if c.args[0] == "viafinger_hd__ha_1")
    before = _arc_structure(cell)
    pin = cell.one("pin", "SUM")
    pin.groups = [x for x in pin.groups if not (x.kind == "timing" and x.attrs["related_pin"] == "B"
                                                  and x.attrs["timing_sense"] == "negative_unate")]
    assert _arc_structure(cell) != before


def test_bad_input_writes_nothing():
    libs = [paths.liberty(corner(k)["name"]) for k in corner_keys()]
    before = [(p.stat().st_mtime_ns if p.exists() else None) for p in libs]
    assert characterize.main(["--corner", "xx"]) == 2
    assert characterize.main(["--cell", "viafinger_hd__nope_1", "--corner", "tt"]) == 2
    assert [(p.stat().st_mtime_ns if p.exists() else None) for p in libs] == before
