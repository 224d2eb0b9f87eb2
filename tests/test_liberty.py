"""Liberty of viafinger_hd: the models shortcut, reproducibility and contents.  The
independent bench and the cases it must reject are in tests/test_liberty_bench.py (a file
of their own so that test workers run the two halves side by side)."""
import re

import pytest

from viafinger import cells, paths
import benchload
import unmet
from viafinger.char import characterize, models, repro
from viafinger.errors import BadInput, ViafingerError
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


FULL = [(k, c) for k in corner_keys() for c in cells.names() if repro.full_in_ci(c)]
SAMPLED = [(k, c) for k in corner_keys() for c in cells.names() if not repro.full_in_ci(c)]


@pytest.mark.parametrize("corner_key,cell", FULL)
def test_liberty_reproducible_and_current(corner_key, cell, tmp_path):
    """A cell whose full characterization is within repro.REPRO['full_max_transients']
    transients per corner, regenerated from its extracted netlist (this corner's
    max_capacitance searched again): its Liberty equals the committed one byte for byte, the
    library's head and the cell's block.  ss and ff take tt's max_capacitance for their index_2 from the committed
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


@pytest.mark.parametrize("corner_key,cell", SAMPLED)
def test_liberty_sampled_points(corner_key, cell):
    """A cell above the count, re-simulated by the characterizer at the fixed list
    (viafinger/char/repro.py: every side vector of every timing group on the table's
    diagonal, every pin capacitance and leakage state, max_capacitance on both sides): each
    figure within 1 % (0.5 ps, 0.01 fJ) of the committed one."""
    bad, n = repro.reproduce(cell, corner_key)
    assert not bad, f"{cell} at {corner_key}: the committed Liberty is not reproduced at the fixed points:\n" + \
        "\n".join(bad[:30])
    print(f"{corner_key} {cell}: {n} transients")


def test_every_cell_reproduced_one_way():
    """Every cell at every corner is reproduced in full or at the fixed points, never both or
    neither; a cell above the count is a row of UNMET.md with its full transient count."""
    assert sorted(FULL + SAMPLED) == sorted((k, c) for k in corner_keys() for c in cells.names())
    assert not set(FULL) & set(SAMPLED)
    for c in cells.names():
        n = repro.full_transients(cells.get(c))
        unmet.check(f"{c}/full_reproduction_in_ci", repro.full_in_ci(c), n, kind="count")


def test_full_count_at_the_limit_and_past(monkeypatch):
    """A cell exactly at the count is reproduced in full, one transient more is sampled."""
    c = "viafinger_hd__ha_1"
    n = repro.full_transients(cells.get(c))
    monkeypatch.setitem(repro.REPRO, "full_max_transients", n)
    assert repro.full_in_ci(c)
    monkeypatch.setitem(repro.REPRO, "full_max_transients", n - 1)
    assert not repro.full_in_ci(c)


def test_sampled_points_visit_every_row_and_column():
    """The fixed points: every row and every column of a table, the same list every call."""
    for n1, n2 in ((7, 7), (7, 5), (5, 7), (1, 3), (3, 1)):
        pts = repro.sampled_points(n1, n2)
        assert {i for i, _ in pts} == set(range(n1)) and {j for _, j in pts} == set(range(n2)), (n1, n2, pts)
        assert pts == repro.sampled_points(n1, n2)
    assert repro.sampled_points(7, 7) == [(i, i) for i in range(7)]
    with pytest.raises(ViafingerError):
        repro.sampled_points(0, 7)


def _all_figures() -> dict:
    """{(corner, cell): the committed figures at the fixed list}, read from the Liberty alone."""
    pts = repro.sampled_points(7, 7)
    out = {}
    for k in corner_keys():
        text = paths.liberty(corner(k)["name"]).read_text()
        for c in cells.names():
            out[(k, c)] = repro.committed_figures(repro.committed_cell(text, c), pts)
    return out


_LIMIT_OK = {"within": 1.4, "past": 1.6}     # a worst transition inside / past the 1.5 ns limit


def _exact(com: dict) -> dict:
    """Re-simulated figures equal to the committed ones, each limit's side as it should be."""
    return {key: {w: (repro.Figure(f.what, f.kind, _LIMIT_OK[f.kind]) if f.kind in _LIMIT_OK else f)
                  for w, f in figs.items()} for key, figs in com.items()}


def _scaled(figs: dict, factor: float, only=None) -> dict:
    return {w: (repro.Figure(f.what, f.kind, f.value * factor)
                if f.kind not in ("within", "past") and (only is None or only(f)) else f)
            for w, f in figs.items()}


def _verdict(fresh: dict, committed: dict) -> list[str]:
    return [f"{k} {c}: {p}" for (k, c) in sorted(committed) for p in repro.problems(fresh[(k, c)], committed[(k, c)])]


@pytest.mark.parametrize("factor,fails", [(1.011, True), (0.989, True), (1.009, False), (0.991, False)])
def test_one_cell_one_corner_off(factor, fails):
    """Every cell at every corner exact but one (fa_1 at ss), all of its figures `factor` off:
    1.1 % either way fails naming it alone, 0.9 % passes."""
    com = _all_figures()
    fresh = _exact(com)
    assert _verdict(fresh, com) == []
    fresh[("ss", "viafinger_hd__fa_1")] = _scaled(fresh[("ss", "viafinger_hd__fa_1")], factor)
    bad = _verdict(fresh, com)
    if fails:
        assert bad and all(b.startswith("ss viafinger_hd__fa_1:") for b in bad), bad[:5]
    else:
        assert bad == [], bad[:5]


@pytest.mark.parametrize("kind", ["time", "energy", "cap", "leak"])
@pytest.mark.parametrize("factor,fails", [(1.011, True), (0.989, True), (1.009, False), (0.991, False)])
def test_one_figure_off(kind, factor, fails):
    """One figure of one kind (the first of that kind whose tolerance is its 1 %) off alone."""
    com = _all_figures()
    figs = com[("tt", "viafinger_hd__ha_1")]
    w = next(f.what for f in figs.values() if f.kind == kind and repro._tol(kind, f.value) == 0.01 * abs(f.value))
    fresh = _exact(com)
    fresh[("tt", "viafinger_hd__ha_1")] = _scaled(fresh[("tt", "viafinger_hd__ha_1")], factor,
                                                 only=lambda f: f.what == w)
    bad = _verdict(fresh, com)
    assert (bad != []) == fails, (w, bad)
    if fails:
        assert len(bad) == 1 and w in bad[0]


def test_floor_of_half_a_picosecond():
    """A delay under 50 ps: 0.49 ps off passes (the floor), 0.51 ps fails; an energy near zero
    0.0099 fJ off passes, 0.011 fJ fails."""
    c = {"d": repro.Figure("d", "time", 0.02), "e": repro.Figure("e", "energy", 1e-6)}
    for dd, de, n in ((0.00049, 0.99e-5, 0), (-0.00049, -0.99e-5, 0), (0.00051, 0, 1), (0, 1.1e-5, 1), (-0.00051, -1.1e-5, 2)):
        f = {"d": repro.Figure("d", "time", 0.02 + dd), "e": repro.Figure("e", "energy", 1e-6 + de)}
        assert len(repro.problems(f, c)) == n, (dd, de, repro.problems(f, c))


@pytest.mark.parametrize("side,value,fails", [("within", 1.5, False), ("within", 1.5001, True),
                                               ("past", 1.5001, False), ("past", 1.5, True)])
def test_max_capacitance_sides(side, value, fails):
    """Within: the worst transition at max_capacitance at most the limit; past: above it at
    the next step. Each side alone, one output of one cell, the rest as committed."""
    com = _all_figures()
    figs = com[("ff", "viafinger_hd__xor2_1")]
    w = next(f.what for f in figs.values() if f.kind == side)
    fresh = _exact(com)
    fresh[("ff", "viafinger_hd__xor2_1")][w] = repro.Figure(w, side, value)
    bad = _verdict(fresh, com)
    assert (bad != []) == fails, bad
    if fails:
        assert len(bad) == 1 and w in bad[0]


def test_a_figure_missing_or_extra_fails():
    com = _all_figures()[("tt", "viafinger_hd__inv_1")]
    fresh = dict(com)
    w = next(iter(fresh))
    del fresh[w]
    assert any("not re-simulated" in p for p in repro.problems(fresh, com))
    fresh = dict(com, extra=repro.Figure("extra", "time", 1.0))
    assert any("not in the committed" in p for p in repro.problems(fresh, com))


def test_worst_and_top_in_both_orders():
    """The worst transition over the combinations and the steering subset are the largest,
    whichever order the combinations come in."""
    vals = {("a", 1): 1.2, ("b", 1): 1.7, ("c", 1): 0.4, ("d", 1): 1.5}
    for order in (list(vals), list(reversed(vals))):
        d = {k: vals[k] for k in order}
        assert repro.worst(d) == 1.7
        assert set(repro.top(d, order, 2)) == {("b", 1), ("d", 1)}


def test_reproduction_refuses_a_missing_or_garbled_liberty(tmp_path):
    with pytest.raises(ViafingerError, match="missing"):
        repro.reproduce("viafinger_hd__fa_1", "tt", tmp_path / "none.lib")
    bad = tmp_path / "bad.lib"
    bad.write_text("library (x) {\n  garbage\n}\n")
    with pytest.raises(BadInput):
        repro.reproduce("viafinger_hd__fa_1", "tt", bad)
    other = tmp_path / "other.lib"
    text = paths.liberty(_tt_name()).read_text()
    other.write_text(text.replace('cell ("viafinger_hd__fa_1")', 'cell ("viafinger_hd__fa_9")'))
    with pytest.raises(ViafingerError, match="no cell viafinger_hd__fa_1"):
        repro.reproduce("viafinger_hd__fa_1", "tt", other)


# ------------------------------------------------------------------ values keys
@pytest.mark.parametrize("corner_key", corner_keys())
def test_committed_values_are_the_characterizers(corner_key):
    """Every cell block of the committed Liberty records the values key of its own lines: a
    value edited after the characterizer wrote it (at a point neither the fixed list nor the
    bench re-simulates) fails here, on every point of every table of every cell."""
    _, blocks, _ = split_library(paths.liberty(corner(corner_key)["name"]).read_text())
    bad = [p for p in (vlib.values_problem(b) for b in blocks.values()) if p]
    assert not bad, "\n".join(bad)


def _point_span(block: str, table: str, group_at: int, i: int, j: int) -> tuple[int, int]:
    """Where the value [i][j] of the `group_at`-th `table` of a cell block stands."""
    k = -1
    for _ in range(group_at + 1):
        k = block.index(f"{table} (", k + 1)
    k = block.index("values (", k)
    for _ in range(i + 1):
        k = block.index('"', k + 1)
        start = k + 1
        k = block.index('"', k + 1)
    nums = list(NUM.finditer(block, start, k))
    return nums[j].start(), nums[j].end()


def test_a_value_edited_five_percent_outside_both_lists():
    """fa_1's COUT<-A cell_rise at [1, 3] at tt (on neither the fixed list's diagonal nor the
    bench's points) 5 % up: the values key catches it; the block as written passes; the key
    dropped, or the comment line gone, fails too."""
    bench_points = benchload.load()[0].POINTS
    assert (1, 3) not in repro.sampled_points(7, 7) and (1, 3) not in bench_points
    _, blocks, _ = split_library(paths.liberty(_tt_name()).read_text())
    b = blocks["viafinger_hd__fa_1"]
    assert vlib.values_problem(b) is None
    a, z = _point_span(b, "cell_rise", 0, 1, 3)
    edited = b[:a] + vlib.num(float(b[a:z]) * 1.05) + b[z:]
    assert edited != b
    assert "a value was changed" in vlib.values_problem(edited)
    lines = b.split("\n")
    m = vlib.VALUES.search(lines[1][:-len(" */")])
    nokey = "\n".join([lines[0], lines[1].replace(m.group(0), "")] + lines[2:])
    assert "no values key" in vlib.values_problem(nokey)
    assert "no comment line" in vlib.values_problem("\n".join(b.split("\n")[:1] + b.split("\n")[2:]))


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
        _, blocks, _ = split_library(committed)
        at = committed.index(blocks[k["cell"]])
        a, z = _point_span(blocks[k["cell"]], k["table"], k["group"], *k["point"])
        a, z = a + at, z + at
        text = committed[a:z]
        digits = len(text.split(".")[1]) if "." in text else 0
        fresh = committed[:a] + f"{float(text) + k['last_digit'] * 10 ** -digits:.{digits}f}" + committed[z:]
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
            quiet = {p for p, _ in characterize.quiet_vectors(cd)}
            for p in cd.inputs:
                assert float(cell.one("pin", p).attrs["max_transition"]) == float(Ls["default_max_transition"])
                # input internal_power: exactly on the pins with changes that switch no output
                ip = cell.one("pin", p).find("internal_power")
                assert len(ip) == (1 if p in quiet else 0), (ck, cd.name, p, len(ip))
                for w in ip:
                    assert "related_pin" not in w.attrs and [t.kind for t in w.groups] == ["rise_power", "fall_power"]
                    for t in w.groups:
                        assert t.args == ["power_inputs_1"] and "index_2" not in t.complex
                        assert [float(v) for v in t.complex["index_1"][0][0].split(",")] == \
                            [float(v) for v in Ls["index_1_input_transition"]]
                        assert len(t.complex["values"]) == 1 and len(t.complex["values"][0]) == 1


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


# ------------------------------------------------------------------ test_liberty_contents on edited copies
# test_liberty_contents run with one corner's committed Liberty replaced by an edited copy
# (paths.liberty monkeypatched for that corner): the check's own limits, a hair inside and a
# hair past, and the larger of two figures replaced by the smaller.
CONTENTS_CELL, CONTENTS_PIN = "viafinger_hd__inv_1", "Y"


def _pin_span(text: str, cell: str = CONTENTS_CELL, pin: str = CONTENTS_PIN) -> tuple[int, int]:
    (a, b), = vlib.group_spans(text, rf'\bcell\s*\("{re.escape(cell)}"\)\s*\{{')
    (a, b), = vlib.group_spans(text, rf'\bpin\s*\("{re.escape(pin)}"\)\s*\{{', a + 1, b)
    return a, b


def _set_pin_attr(text: str, attr: str, value: float) -> str:
    a, b = _pin_span(text)
    part, n = re.subn(rf"(\n\s*{attr}\s*:\s*)[^;]+;", rf"\g<1>{value!r};", text[a:b], count=1)
    assert n == 1, attr
    return text[:a] + part + text[b:]


def _set_last_load(text: str, value: str, every: bool) -> str:
    """The last index_2 value of the pin's first table (every=False) or of all its tables."""
    a, b = _pin_span(text)
    part, n = re.subn(r'(index_2\s*\("[^"]*, )([^",]+)("\))', rf"\g<1>{value}\g<3>", text[a:b],
                      count=0 if every else 1)
    assert n >= 1
    return text[:a] + part + text[b:]


def _contents_problem(monkeypatch, tmp_path, corner_key: str, text: str) -> str | None:
    """test_liberty_contents with `corner_key`'s Liberty replaced by `text`: None when it
    passes, else its assertion message."""
    name = corner(corner_key)["name"]
    real = paths.liberty
    copy = tmp_path / f"{corner_key}_{len(list(tmp_path.iterdir()))}.lib"
    copy.write_text(text)
    with monkeypatch.context() as m:
        m.setattr(paths, "liberty", lambda n: copy if n == name else real(n))
        try:
            test_liberty_contents()
        except AssertionError as e:
            return str(e) or "assertion failed"
    return None


def _last_column_worst(text: str) -> tuple[float, float]:
    """(largest, least) of the last column of inv_1 Y's transition tables in `text`."""
    import tempfile
    from pathlib import Path
    a, b = _pin_span(text)
    with tempfile.TemporaryDirectory() as d:
        f = Path(d) / "pin.lib"
        f.write_text("library (x) {\n" + text[a:b] + "\n}\n")
        g = vlib.read(f).one("pin", CONTENTS_PIN)
    tabs = [vlib.table(x) for tm in g.find("timing") for x in tm.groups
            if x.kind in ("rise_transition", "fall_transition")]
    return max(r[-1] for t in tabs for r in t.values), min(r[-1] for t in tabs for r in t.values)


def test_liberty_contents_just_past(monkeypatch, tmp_path):
    """inv_1 Y, one figure at a time: max_capacitance at ss (below tt's, so its tables end at
    tt's) off the step grid by 0.9e-6 of a step passes and by 1.1e-6 fails, up and down (the
    check forgives 1e-6 of a step); max_transition at tt against the worst of the last column
    (where the tables end at max_capacitance), x (1 +- 0.9e-6) passes and x (1 +- 1.1e-6)
    fails (the check's rel 1e-6); the last index_2 of one table at ss one unit of its 7th
    significant digit up or down fails (an equality: the committed value is the control)."""
    step = float(spec()["liberty"]["max_capacitance_step"])
    assert _contents_problem(monkeypatch, tmp_path, "ss", paths.liberty(corner("ss")["name"]).read_text()) is None
    ss = paths.liberty(corner("ss")["name"]).read_text()
    m_ss = characterize.max_caps_of(paths.liberty(corner("ss")["name"]))[(CONTENTS_CELL, CONTENTS_PIN)]
    m_tt = characterize.max_caps_of(paths.liberty(_tt_name()))[(CONTENTS_CELL, CONTENTS_PIN)]
    assert m_ss + 2 * step < m_tt
    for side in (1, -1):
        for f, ok in ((0.9e-6, True), (1.1e-6, False)):
            got = _contents_problem(monkeypatch, tmp_path, "ss",
                                    _set_pin_attr(ss, "max_capacitance", m_ss + side * f * step))
            assert (got is None) == ok, (side, f, got)
            if not ok:
                assert "grid" in got, got
    tt = paths.liberty(_tt_name()).read_text()
    last, _ = _last_column_worst(tt)
    for side in (1, -1):
        for f, ok in ((0.9e-6, True), (1.1e-6, False)):
            got = _contents_problem(monkeypatch, tmp_path, "tt", _set_pin_attr(tt, "max_transition",
                                                                                 last * (1 + side * f)))
            assert (got is None) == ok, (side, f, got)
            if not ok:
                assert f"'{CONTENTS_CELL}', '{CONTENTS_PIN}'" in got, got
    end = f"{m_tt:.7g}"
    assert f'{end}")' in ss[slice(*_pin_span(ss))]
    for edited in (f"{m_tt + 1e-7:.7g}", f"{m_tt - 1e-7:.7g}"):
        assert len(edited.replace(".", "").lstrip("0")) == 7, edited
        got = _contents_problem(monkeypatch, tmp_path, "ss", _set_last_load(ss, edited, every=False))
        assert got is not None and "= max(" in got, (edited, got)     # the last-load check


def test_liberty_contents_larger_and_worst_in_both_orders(monkeypatch, tmp_path):
    """Where test_liberty_contents judges a largest figure, on edited copies: inv_1 Y's tables
    ending at the smaller max_capacitance of (this corner, tt) fail, at ss (tt's the larger)
    and at ff (the corner's the larger); at tt, rise_transition and fall_transition traded in
    every timing group (the worst of the last column moves to the other table) passes, and
    max_transition set to the least of the last column fails."""
    caps = {k: characterize.max_caps_of(paths.liberty(corner(k)["name"]))[(CONTENTS_CELL, CONTENTS_PIN)]
            for k in ("tt", "ss", "ff")}
    assert caps["ss"] < caps["tt"] < caps["ff"]
    for k, smaller in (("ss", caps["ss"]), ("ff", caps["tt"])):
        text = paths.liberty(corner(k)["name"]).read_text()
        assert _contents_problem(monkeypatch, tmp_path, k, text) is None
        got = _contents_problem(monkeypatch, tmp_path, k, _set_last_load(text, vlib.num(smaller), every=True))
        assert got is not None and "= max(" in got, (k, got)     # the last-load check
    tt = paths.liberty(_tt_name()).read_text()
    a, b = _pin_span(tt)
    part = tt[a:b]
    traded = part
    for ta, tb in sorted(vlib.group_spans(part, r"\btiming\s*\(\s*\)\s*\{"), reverse=True):
        g = part[ta:tb]
        (ra, rb), = vlib.group_spans(g, r"\brise_transition\s*\(")
        (fa, fb), = vlib.group_spans(g, r"\bfall_transition\s*\(")
        vr = re.search(r"values\s*\(.*?\);", g[ra:rb], re.S).group()
        vf = re.search(r"values\s*\(.*?\);", g[fa:fb], re.S).group()
        assert vr != vf and ra < fa
        g2 = g[:ra] + g[ra:rb].replace(vr, vf) + g[rb:fa] + g[fa:fb].replace(vf, vr) + g[fb:]
        traded = traded[:ta] + g2 + traded[tb:]
    swapped = tt[:a] + traded + tt[b:]
    assert swapped != tt and _last_column_worst(swapped) == _last_column_worst(tt)
    assert _contents_problem(monkeypatch, tmp_path, "tt", swapped) is None
    worst, least = _last_column_worst(tt)
    assert least < worst
    for text in (tt, swapped):
        got = _contents_problem(monkeypatch, tmp_path, "tt", _set_pin_attr(text, "max_transition", least))
        assert got is not None and f"'{CONTENTS_CELL}', '{CONTENTS_PIN}'" in got, got


# ------------------------------------------------------------------ the characterizer's worst, in both orders
def _fake_measured(cd, order: int) -> dict:
    """cell_data's input r for `cd` without ngspice: every figure of arc n (arcs_of order) at
    table point (i, j) is base(i, j) + n (order 1) or base(i, j) - n (order -1), so the
    largest over a group's side vectors is its last arc in one order and its first in the
    other; each point's load 0.01 x (j + 1) pF; the quiet changes' energies (input pin power)
    a number per (pin, vector, index_1, direction); capacitances and leakages plain numbers,
    the DC outputs the function's."""
    arcs = characterize.arcs_of(cd)
    n1, n2 = len(characterize.index_1()), int(spec()["liberty"]["index_2_points"])
    pts = {arc: {(i, j): {"load": 0.01 * (j + 1),
                          **{q: 1.0 + 0.1 * i + 0.01 * j + order * n * 0.001 + 0.0001 * k
                             for k, q in enumerate(characterize.TIMING_Q + characterize.POWER_Q)}}
                 for i in range(n1) for j in range(n2)} for n, arc in enumerate(arcs)}
    quiet = {(pin, side, i): {"rise": -0.001 * (n + 1) - 0.0001 * i, "fall": 0.002 + 0.0003 * n}
             for n, (pin, side) in enumerate(characterize.quiet_vectors(cd)) for i in range(n1)}
    V = 1.8
    leak = []
    import itertools
    for bits in itertools.product((0, 1), repeat=len(cd.inputs)):
        env = dict(zip(cd.inputs, bits))
        outs = {o: V * vlib.evaluate(vlib.parse_function(f), env) for o, f in cd.outputs.items()}
        leak.append({"vector": list(zip(cd.inputs, bits)), "nW": 1.0 + sum(bits), "outputs": outs})
    return {"points": pts, "quiet": quiet, "cap": {p: {"rise": 0.002, "fall": 0.0021} for p in cd.inputs},
            "leak": leak}


@pytest.mark.parametrize("name", ["viafinger_hd__maj3_1", "viafinger_hd__fa_1"])
def test_cell_data_worst_timing_mean_power_in_both_orders(name, cell_gds):
    """characterize.cell_data on measured figures made up so that the largest of a group's
    vectors is its last in one order and its first in the other: every timing point is the
    largest over the group's vectors, never the least; every internal_power point is the
    MEAN over the pin's vectors of the output's share (I - P_in) / k +- C*V^2/2, recomputed
    here from the made-up figures (k from the function: fa_1 A->COUT 2, A->SUM 1 or 2; P_in
    of the input's direction), neither the largest nor the least; every input pin with
    changes that switch no output (maj3_1's) carries the mean of their energies;
    characterize.combine gives the largest whichever order the arcs come in."""
    cd = cells.get(name)
    arcs = characterize.arcs_of(cd)
    cmax = {(name, o): 0.1599 for o in cd.outputs}
    V = float(corner("tt")["voltage"])
    quiet = characterize.quiet_vectors(cd)
    assert bool(quiet) == (name == "viafinger_hd__maj3_1")
    for order in (1, -1):
        r = _fake_measured(cd, order)
        got = characterize.cell_data(name, "tt", r, cmax, cmax, {k: 1.49 for k in cmax})
        p_in = {}
        for ip in got.inputs:
            mine = [side for pin, side in quiet if pin == ip.name]
            assert (ip.power is not None) == bool(mine), ip.name
            if mine:
                p_in[ip.name] = {}
                for i in range(len(ip.power.index_1)):
                    want = {d: sum(r["quiet"][(ip.name, sd, i)][d] for sd in mine) / len(mine) for d in ("rise", "fall")}
                    assert ip.power.rise_power[i] == pytest.approx(want["rise"], rel=1e-12)
                    assert ip.power.fall_power[i] == pytest.approx(want["fall"], rel=1e-12)
                    p_in[ip.name][i] = want
        for op in got.outputs:
            out = op.name
            for ta in op.timing:
                mine = [a for a in arcs if (a.out, a.pin, a.sense) == (out, ta.related_pin, ta.timing_sense)]
                for q in characterize.TIMING_Q:
                    for i, row in enumerate(getattr(ta, q).values):
                        for j, v in enumerate(row):
                            every = [r["points"][a][(i, j)][q] for a in mine]
                            assert v == max(every), (order, ta.related_pin, q, i, j)
                            assert len(every) < 2 or v != min(every)
            for pa in op.power:
                mine = [a for a in arcs if (a.out, a.pin) == (out, pa.related_pin)]
                assert len(mine) >= 2, (out, pa.related_pin)
                for q in characterize.POWER_Q:
                    d = q.split("_")[0]
                    sign = 1 if d == "rise" else -1
                    for i, row in enumerate(getattr(pa, q).values):
                        for j, v in enumerate(row):
                            shares = []
                            for a in mine:
                                pt = r["points"][a][(i, j)]
                                half = 0.5 * pt["load"] * V * V
                                k = sum(vlib.evaluate(vlib.parse_function(f), {**dict(a.side), a.pin: 0})
                                        != vlib.evaluate(vlib.parse_function(f), {**dict(a.side), a.pin: 1})
                                        for f in cd.outputs.values())
                                din = d if a.sense == "positive_unate" else {"rise": "fall", "fall": "rise"}[d]
                                e_in = p_in.get(a.pin, {}).get(i, {}).get(din, 0.0)
                                shares.append((pt[q] - sign * half - e_in) / k + sign * half)
                            assert v == pytest.approx(sum(shares) / len(shares), rel=1e-12, abs=1e-15), \
                                (order, out, pa.related_pin, q, i, j)
                            assert min(shares) < v < max(shares), (order, out, pa.related_pin, q, i, j)
        mine = [a for a in arcs if a.pin == cd.inputs[0]]
        for group in (mine, mine[::-1]):
            c = characterize.combine(r["points"], group, characterize.TIMING_Q)
            assert all(c[ij][q] == max(r["points"][a][ij][q] for a in mine) for ij in c for q in c[ij])


def test_power_shares_add_up_to_the_event():
    """The convention on fa_1 A with B=1, CIN=0 (the change switches SUM and COUT): the two
    output shares that STA adds for the event, at one load on each output (the run loaded
    that output alone), add up to the mean of the two runs' internal energies plus
    C*V^2/2 per rising output less it per falling one (characterize.power_points alone)."""
    name = "viafinger_hd__fa_1"
    cd = cells.get(name)
    side = (("B", 1), ("CIN", 0))
    arcs = {a.out: a for a in characterize.arcs_of(cd) if a.pin == "A" and a.side == side}
    assert set(arcs) == {"COUT", "SUM"} and characterize.switched(cd, "A", side) == ["COUT", "SUM"]
    V = 1.8
    load = {"COUT": 0.02, "SUM": 0.05}
    internal = {"COUT": {"rise": 0.03, "fall": 0.025}, "SUM": {"rise": 0.034, "fall": 0.027}}
    points = {}
    for o, a in arcs.items():
        half = 0.5 * load[o] * V * V
        points[a] = {(0, 0): {"load": load[o], "rise_power": internal[o]["rise"] + half,
                              "fall_power": internal[o]["fall"] - half}}
    got = {o: characterize.power_points(cd, points, [a], {}, V)[(0, 0)] for o, a in arcs.items()}
    # A rises: COUT rises (positive_unate), SUM falls (B=1 CIN=0: SUM = !A)
    assert arcs["COUT"].sense == "positive_unate" and arcs["SUM"].sense == "negative_unate"
    event = got["COUT"]["rise_power"] + got["SUM"]["fall_power"]
    want = (internal["COUT"]["rise"] + internal["SUM"]["fall"]) / 2 \
        + 0.5 * load["COUT"] * V * V - 0.5 * load["SUM"] * V * V
    assert event == pytest.approx(want, rel=1e-12)


def test_search_takes_the_worst_combination_in_both_orders(monkeypatch):
    """characterize.search without ngspice (its _search_round replaced by transitions made up:
    each (arc, input transition) combination a + 5 ns/pF x load, a growing or falling with
    the input transition, so the worst combination is the last or the first): in both orders
    max_capacitance is the largest 0.0001 pF step at which the WORST combination is within
    default_max_transition, and the transition it returns (the Liberty's max_transition) is
    that worst combination's there; a search taking the least combination would answer a
    larger load."""
    import math
    name = "viafinger_hd__inv_1"
    lim = float(spec()["liberty"]["default_max_transition"])
    step = float(spec()["liberty"]["max_capacitance_step"])
    slews = characterize.index_1()
    slope = 5.0
    for order in (1, -1):
        offset = {s: 0.3 + 0.02 * (k if order == 1 else len(slews) - 1 - k) + 0.000037
                  for k, s in enumerate(slews)}

        def fake_round(corner_key, subs, run, trials, offset=offset):
            return {p: {(load, arc, slew): offset[slew] + slope * load for load, combos in todo
                        for arc, slew in combos} for p, todo in trials.items()}
        monkeypatch.setattr(characterize, "_search_round", fake_round)
        monkeypatch.setattr(characterize, "_SEARCH_CACHE", {})
        (cmax, worst), = characterize.search([name], "tt").values()
        a_hi, a_lo = max(offset.values()), min(offset.values())
        want = math.floor((lim - a_hi) / slope / step) * step
        assert cmax == pytest.approx(want, abs=1e-12), (order, cmax, want)
        assert worst == pytest.approx(a_hi + slope * cmax, rel=1e-12), (order, worst)
        assert worst <= lim < a_hi + slope * (cmax + step)
        assert math.floor((lim - a_lo) / slope / step) * step > cmax + step
