"""The damage machinery (viafinger/signoff/damage.py) on the cases in tests/cases/damage/, each
just past a limit: a gap exactly at its spacing rule is not flagged, one grid step under it
is; a damage that changes nothing is reported as not applied (never as caught), also when the
gate is stubbed to fail on everything; a swap of a pair the topology is symmetric in is
refused; one grid step of a LEF RECT and 3 % of a delay table are caught, 1 % (inside the
bench's tolerance) is not; a W or L of the LVS reference x 1.0011 (netgen's 2|a-b|/(a+b)
0.1099 % against its 0.1 %) is caught, x 1.0009 (0.0900 %) is not; two ports traded on the
reference's .SUBCKT line are caught by the port-order check.  The three damages of the LVS
reference run here on every registered cell and must be caught on each; `make damage` runs
every damage on every registered cell (make test runs it first) and exits 1 on any damage not
caught, not applied, with a failed control, or MISSING for a cell."""
from __future__ import annotations

import pytest

import casekit
from viafinger import cells, cli, paths, tech
from viafinger.signoff import damage as D
from viafinger.signoff import lvs

CASES = casekit.load("damage")
HERE = paths.CASES / "damage"


def _of(kind: str) -> list:
    return [(n, c) for n, c in CASES if c["damage"] == kind]


def _ids(v):
    return v if isinstance(v, str) else ""


def test_every_damage_has_cases():
    assert {c["damage"] for _, c in CASES} == set(D.DAMAGES)
    for kind in D.DAMAGES:
        expects = {c["expect"] for _, c in _of(kind)}
        # each damage: one case that must be caught (or flagged) and one that must not count
        assert expects & {"caught", "flagged", "refused"} and expects & {"not_applied", "clean", "accepted"}, kind


# ------------------------------------------------------------------ spacing (one DRC batch)
@pytest.fixture(scope="module")
def spacing(tmp_path_factory):
    """Every spacing case in one GDS, each in the DRC gate's context; both decks once."""
    d = tmp_path_factory.mktemp("spacing")
    jobs, noop = [], []
    for name, c in _of("spacing"):
        ly, cell = D._read(paths.gds(c["cell"]), c["cell"])
        g = D.find_gap(ly, cell, (c["layer"],))
        if c.get("noop"):
            noop.append((c["cell"], paths.gds(c["cell"]), g, round(tech.rule(g.rule) - tech.GRID, 4), name))
        else:
            jobs.append((c["cell"], paths.gds(c["cell"]), g, round(tech.rule(g.rule) + c["by"], 4), name))
    gds, items = D.spacing_batch(jobs, d / "cases.gds")
    stray = D.spacing_drc(gds, "damage_drc", items, d)
    _, noop_items = D.spacing_batch(noop, d / "noop.gds", grow=lambda *a: None)
    return {it.name.split("__gap_")[1]: it for it in items + noop_items}, stray


@pytest.mark.parametrize("name,case", [c for c in _of("spacing") if not c[1].get("noop")], ids=_ids)
def test_spacing_case(name, case, spacing):
    items, stray = spacing
    it = items[name]
    assert stray == [], stray
    assert it.context_problems == []
    rule = tech.rule(it.gap.rule)
    # the gap reads back as drawn: the rule (from tech.rules()) plus the case's offset
    assert it.measured == pytest.approx(rule + case["by"], abs=1e-9), (it.measured, it.gap.describe())
    if case["expect"] == "clean":
        assert it.magic == [] and it.klayout == [], (it.magic, it.klayout)
    else:
        assert it.magic and it.klayout, (it.magic, it.klayout)
        spacing_rule = {"li": "li.3", "met1": "met1.2"}[case["layer"]]
        assert any(spacing_rule in r for r in it.magic), it.magic


def test_spacing_judge(spacing):
    """The copy under the rule beside the copy at it: caught; the two traded (the 'damage'
    at the rule, the control under it): the control fails."""
    items, stray = spacing
    under, exact = items["spacing_li_under"], items["spacing_li_at_rule"]
    assert D.spacing_judge(under, exact, stray).status == "caught"
    assert D.spacing_judge(exact, under, stray).status == "NOT APPLIED"    # 0.17 read where 0.165 is due


@pytest.mark.parametrize("name,case", [c for c in _of("spacing") if c[1].get("noop")], ids=_ids)
def test_spacing_noop_not_applied(name, case, spacing):
    items, _ = spacing
    it = items[name]
    assert it.measured == pytest.approx(it.gap.drawn) and it.measured != pytest.approx(it.target)
    o = D.spacing_judge(it, items["spacing_li_at_rule"], [])
    assert o.status == "NOT APPLIED" and not o.ok, o


def test_gap_search_refuses_a_layer_without_a_clean_pair():
    ly, cell = D._read(paths.gds("viafinger_hd__inv_1"), "viafinger_hd__inv_1")
    with pytest.raises(D.ViafingerError, match="no two facing shapes on met1"):
        D.find_gap(ly, cell, ("met1",))


# ------------------------------------------------------------------ contact, cut
def _one_of_two(ly, cell) -> D.Cut:
    """A cut of an internal net that shares its two shapes with another cut."""
    import klayout.db as db
    conn = D.Conn(ly, cell)
    for net in conn.internal():
        for cut, (lowers, upper) in D.CUTS.items():
            ups = list(conn.region(net, upper).merged().each())
            for lower in lowers:
                downs = list(conn.region(net, lower).merged().each())
                seen = {}
                for p in conn.region(net, cut).each():
                    k = tuple(tuple(i for i, q in enumerate(qs) if not db.Region(q).interacting(db.Region(p)).is_empty())
                              for qs in (downs, ups))
                    if all(len(x) == 1 for x in k):
                        seen.setdefault(k, []).append(p)
                for ps in seen.values():
                    if len(ps) >= 2:
                        return D.Cut(cut, ps[0].bbox(), lower, upper)
    raise AssertionError("no cut with a twin")


@pytest.mark.parametrize("name,case", _of("contact"), ids=_ids)
def test_contact_case(name, case, tmp_path):
    c = case["cell"]
    ly, cell = D._read(paths.gds(c), c)
    cut = D.find_single_cut(ly, cell)[0] if case["which"] == "only" else _one_of_two(ly, cell)
    ly2, c2 = D.remove_cut(ly, cell, cut)
    gds = tmp_path / f"{c}.gds"
    ly2.write(str(gds))
    applied, what = D.cut_applied(*D._read(gds, c), cut)
    if case["expect"] == "not_applied":
        assert not applied and "still one" in what, what
    else:
        assert applied, what
        assert not D._lvs(gds, c, name).match


@pytest.mark.parametrize("name,case", _of("cut"), ids=_ids)
def test_cut_case(name, case, tmp_path):
    c = case["cell"]
    ly, cell = D._read(paths.gds(c), c)
    slot, why = D.find_slot(ly, cell)
    assert slot is not None, why
    ly2, c2 = (ly, cell) if case.get("noop") else D.apply_slot(ly, cell, slot)
    gds = tmp_path / f"{c}.gds"
    ly2.write(str(gds))
    applied, what = D.slot_applied(*D._read(gds, c), slot)
    if case["expect"] == "not_applied":
        assert not applied and "still there" in what, what
    else:
        assert applied, what
        assert not D._lvs(gds, c, name).match


def test_one_input_cell_has_no_contact_cut_or_swap():
    c = "viafinger_hd__inv_1"
    ly, cell = D._read(paths.gds(c), c)
    assert D.find_single_cut(ly, cell)[0] is None and "no internal net" in D.find_single_cut(ly, cell)[1]
    assert D.find_slot(ly, cell)[0] is None
    assert D.choose_pair(c) == (None, "one input")


# ------------------------------------------------------------------ swap
@pytest.mark.parametrize("name,case", _of("swap"), ids=_ids)
def test_swap_case(name, case, tmp_path):
    c, (a, b) = case["cell"], case["pair"]
    cdl = HERE / case["cdl"] if "cdl" in case else None
    if case["expect"] == "refused":
        with pytest.raises(D.BadInput, match="symmetric|changes nothing"):
            D.check_swap(c, a, b, cdl)
    elif case["expect"] == "accepted":
        D.check_swap(c, a, b, cdl)
    else:
        ly, cell = D._read(paths.gds(c), c)
        ly2, c2 = D.swap_labels(ly, cell, a, b)
        if case.get("twice"):
            ly2, c2 = D.swap_labels(ly2, c2, a, b)
        assert D.swap_applied(ly, cell, ly2, c2, a, b)[0] is False


def test_swap_of_every_adder_cell_is_asymmetric():
    for c in cells.names():
        pair, note = D.choose_pair(c)
        if len(cells.get(c).inputs) > 1:
            assert pair is not None, (c, note)


# ------------------------------------------------------------------ LEF
@pytest.mark.parametrize("name,case", _of("lef_pin"), ids=_ids)
def test_lef_case(name, case, tmp_path, monkeypatch):
    if case.get("gate") == "mismatch":
        from viafinger.views import lef
        monkeypatch.setattr(lef, "check_against_gds", lambda *a, **k: ["stub: differs everywhere"])
    o = D.lef_outcome(case["cell"], tmp_path, by=tuple(case["by"]))
    if case["expect"] == "caught":
        assert o.status == "caught", o
    else:
        assert o.status == "NOT APPLIED", o
        # nothing changed: the real check finds nothing; the stub's failure does not count
        assert ("1 differing lines" if case.get("gate") else "0 differing lines") in o.verdict, o


# ------------------------------------------------------------------ Liberty
@pytest.fixture(scope="module")
def lib_sim():
    """The bench on the cells of the Liberty cases, their worst arcs, one ngspice session."""
    names = sorted({c["cell"] for _, c in _of("liberty_delay")})
    arcs = D.liberty_arcs(names)
    return arcs, D.liberty_sim(arcs)


@pytest.mark.parametrize("name,case", _of("liberty_delay"), ids=_ids)
def test_liberty_case(name, case, lib_sim, tmp_path):
    arcs, (bench, sel, sim) = lib_sim
    c = case["cell"]
    o = D.liberty_judge(c, arcs[c], bench, sel, sim, tmp_path / "copy.lib", case["factor"])
    want = {"caught": "caught", "not_caught": "NOT CAUGHT", "not_applied": "NOT APPLIED"}[case["expect"]]
    assert o.status == want, o


def test_worst_arc_is_the_largest_delay():
    from viafinger.views import liberty
    ck, real = D._committed_liberty()
    lib = liberty.read(real)
    for c in cells.names():
        a = D.worst_arc(lib, c)
        every = [v for p in lib.one("cell", c).find("pin") for t in p.find("timing")
                 for q in ("cell_rise", "cell_fall") for g in t.find(q) for r in liberty.table(g).values for v in r]
        assert a.value == max(every)


# ------------------------------------------------------------------ the LVS reference (CDL)
WANT = {"caught": "caught", "not_caught": "NOT CAUGHT", "not_applied": "NOT APPLIED"}


def _failing_gate(*a, **k):
    """A stub of the cell's LVS gate that fails every reference, by netgen and by port order."""
    return lvs.CellLvsResult(False, ["stub: fails everything"], None, netgen_match=False,
                             port_problems=["stub: fails everything"])


@pytest.fixture(scope="module")
def lvs_controls():
    """Per cell: Magic's extraction and the undamaged LVS (the control), made once."""
    return {c: D.lvs_control(c) for c in cells.names()}


CDL_KINDS = ("cdl_w", "cdl_l", "cdl_ports")


@pytest.mark.parametrize("name,case", [c for k in CDL_KINDS for c in _of(k)], ids=_ids)
def test_cdl_case(name, case, lvs_controls, tmp_path, monkeypatch):
    c = case["cell"]
    lay, control = lvs_controls[c]
    assert control[0], control
    if case.get("gate") == "mismatch":
        monkeypatch.setattr(lvs, "cell_lvs", _failing_gate)
    o = D.cdl_outcome(c, tmp_path, case["damage"], control, lay, change=case.get("change"),
                      pair=tuple(case["pair"]) if "pair" in case else None)
    assert o.status == WANT[case["expect"]], o
    if case.get("gate") == "mismatch":
        assert "stub" in o.verdict, o                  # the gate failed, and the damage is not applied
    elif case["damage"] == "cdl_ports":
        assert o.verdict.endswith("netgen alone: match"), o.verdict      # the port order alone
    else:
        past = "past" if case["expect"] == "caught" else "inside"
        assert f"its tolerance 0.1 %: {past})" in o.what.split("; beside it")[0], o.what
        if case["expect"] == "caught":
            assert f"LVS mismatch: property error {case['damage'][-1]}: " in o.verdict, o.verdict
        assert "just inside (x 1.0009): LVS match" in o.verdict, o.verdict


@pytest.mark.parametrize("cell", cells.names())
def test_every_cdl_damage_caught_on_every_cell(cell, lvs_controls, tmp_path):
    """cdl_w, cdl_l (each beside its just-inside copy, which must match) and cdl_ports, with
    their default factors and ports, caught on every registered cell."""
    lay, control = lvs_controls[cell]
    for kind in CDL_KINDS:
        o = D.cdl_outcome(cell, tmp_path, kind, control, lay)
        assert o.status == "caught", o


def test_cdl_factors_straddle_netgen_tolerance():
    """x (1 + 1.1 tol) past, x (1 + 0.9 tol) inside netgen's 2|a-b|/(a+b), tol from our setup."""
    for p in ("w", "l"):
        tol = lvs.tolerances()[p]
        past, inside = D.cdl_factors(p)
        assert (past, inside) == (pytest.approx(1.0011), pytest.approx(1.0009)) and tol == 0.001
        dp, di = lvs.netgen_delta(1.0, past), lvs.netgen_delta(1.0, inside)
        assert dp == pytest.approx(0.0011 / 1.00055) and dp > tol
        assert di == pytest.approx(0.0009 / 1.00045) and di <= tol


def test_cdl_edits_on_continued_lines(tmp_path):
    """W on a '+' line of its device, ports over '+' lines, lower-case keywords: the edits and
    their readback find them; a copy with a second line changed is not applied."""
    text = (".subckt t A B\n+ Y VGND VNB VPB VPWR\n* comment\nXM1 Y A VGND VNB nfet\n+ W=0.5 L=0.15\n"
            "XM2 Y B VGND VNB nfet W=0.5 L=0.15\n.ends\n")
    w, dev = D.scale_param(text, "t", "w", 1.0011)
    assert dev == "XM1" and "+ W=0.50055 L=0.15" in w and "XM2 Y B VGND VNB nfet W=0.5 " in w
    assert D.readback("cdl_w", text, w, w, "t", "w", 1.0011, 1.0011).ok
    assert not D.readback("cdl_w", text, w.replace("L=0.15\n.ends", "L=0.16\n.ends"), w, "t", "w",
                          1.0011, 1.0011).ok
    tr = D.trade_ports(text, "t", "A", "VPWR")
    assert lvs.subckt_ports(tr, "t") == ["VPWR", "B", "Y", "VGND", "VNB", "VPB", "A"]
    assert "XM1 Y A VGND" in tr
    assert D.readback("cdl_ports", text, tr, "t", "A", "VPWR").ok
    assert not D.readback("cdl_ports", text, text, "t", "A", "A").ok
    assert not D.readback("cdl_ports", text, D.trade_ports(text, "t", "A", "B"), "t", "A", "VPWR").ok


# ------------------------------------------------------------------ the judge
def test_every_damage_has_one_readback():
    assert set(D.READERS) == set(D.DAMAGES)


def test_judge_takes_only_a_readback_and_not_applied_comes_first():
    c = "viafinger_hd__inv_1"
    with pytest.raises(D.ViafingerError, match="without its readback"):
        D._judge(c, "cdl_w", (True, "intended"), True, "v")
    with pytest.raises(D.ViafingerError, match="without its readback"):
        D._judge(c, "cdl_w", D.Applied("cdl_l", True, "w"), True, "v")
    no = D.Applied("cdl_w", False, "0 lines changed")
    for caught in (True, False, None):
        for ctrl in ((True, ""), (False, "control failed")):
            assert D._judge(c, "cdl_w", no, caught, "LVS mismatch", ctrl).status == "NOT APPLIED"


def test_missing_damage_is_an_outcome_not_ok():
    names = ["viafinger_hd__inv_1", "viafinger_hd__fa_1"]
    have = [D.Outcome(n, k, "caught") for n in names for k in D.DAMAGES if (n, k) != (names[1], "cdl_ports")]
    m = D.missing(have, names)
    assert [(o.cell, o.damage, o.status) for o in m] == [(names[1], "cdl_ports", "MISSING")] and not m[0].ok


# ------------------------------------------------------------------ the command
def test_command_exits_1_on_a_damage_not_caught(monkeypatch, tmp_path, capsys):
    c = "viafinger_hd__inv_1"
    monkeypatch.setattr(D, "out_dir", lambda: tmp_path)
    for status, rc in (("caught", 0), ("n/a", 0), ("NOT CAUGHT", 1), ("NOT APPLIED", 1), ("CONTROL FAILED", 1),
                       ("MISSING", 1)):
        monkeypatch.setattr(D, "run", lambda names, s=status: [D.Outcome(c, "spacing", s, "w", "v")])
        assert cli.main(["damage", "--cell", c]) == rc, status
        assert f"| {c} | spacing | {status} |" in (tmp_path / "damage.md").read_text()


def test_damage_bad_input(tmp_path):
    build = tmp_path / "build"
    (build / "gds").mkdir(parents=True)
    (build / "gds" / "keep.gds").write_bytes(b"precious")
    before = casekit.tree(build)
    for args, msg in ((["--cell", "viafinger_hd__nosuch_1"], "unknown cell 'viafinger_hd__nosuch_1'"),
                      ([], "is missing: run `make gds` first")):
        p = casekit.run_cli(["damage", *args], build)
        assert p.returncode == 2 and p.stderr.startswith("viafinger: error:") and msg in p.stderr, p.stderr
        assert casekit.tree(build) == before, "the build folder changed"


# ------------------------------------------------------------------ the other side of the limits
def test_liberty_delay_above(lib_sim, tmp_path):
    """inv_1's worst delay table x 1.03 (3 % above, past the bench's 2 % delay tolerance) is
    caught; x 1.01 (inside it) is not (the side below: test_liberty_case)."""
    arcs, (bench, sel, sim) = lib_sim
    c = "viafinger_hd__inv_1"
    for factor, want in ((1.03, "caught"), (1.01, "NOT CAUGHT")):
        o = D.liberty_judge(c, arcs[c], bench, sel, sim, tmp_path / f"copy_{factor}.lib", factor)
        assert o.status == want, (factor, o)


@pytest.mark.parametrize("kind", ["cdl_w", "cdl_l"])
def test_cdl_below(kind, lvs_controls, tmp_path):
    """inv_1's first FET's W or L x 0.9989 in a copy of the hand CDL (netgen's 2|a-b|/(a+b)
    0.1101 %, past its 0.1 %) is caught; x 0.9991 (0.0900 %) is not (the side above:
    test_cdl_case)."""
    c = "viafinger_hd__inv_1"
    lay, control = lvs_controls[c]
    assert control[0], control
    for change, want, where in ((-0.0011, "caught", "past"), (-0.0009, "NOT CAUGHT", "inside")):
        o = D.cdl_outcome(c, tmp_path, kind, control, lay, change=change)
        assert o.status == want, (change, o)
        if want == "caught":
            assert f"LVS mismatch: property error {kind[-1]}: " in o.verdict, o.verdict
        assert f"(x {1 + change:.6f}; " in o.what and f"its tolerance 0.1 %: {where})" in o.what.split("; beside it")[0], o.what


# ------------------------------------------------------------------ the worst arc, in both orders
def _delay_tables(cell_group):
    return [g for pin in cell_group.find("pin") for t in pin.find("timing") for q in ("cell_rise", "cell_fall")
            for g in t.find(q)]


def test_worst_arc_in_both_orders():
    """damage.worst_arc on fa_1 from the committed Liberty with every delay 0.1 ns but two
    points, 0.5 and 0.7 ns, at the first table it reads and at the last: it names the 0.7 ns
    table and point whichever of the two holds it, and also with the cell's pins, timing
    groups and tables read in reverse order (taking the least, the first or the last would
    name another)."""
    import copy
    from viafinger.views import liberty
    _, real = D._committed_liberty()
    c = "viafinger_hd__fa_1"
    base = copy.deepcopy(liberty.read(real).one("cell", c))
    for t in _delay_tables(base):
        rows = liberty.table(t).values
        t.complex["values"] = [[", ".join("0.1" for _ in r) for r in rows]]

    def with_values(cell_group, first: float, last: float):
        cg = copy.deepcopy(cell_group)
        tabs = _delay_tables(cg)
        assert len(tabs) > 2
        for t, v, (i, j) in ((tabs[0], first, (0, 0)), (tabs[-1], last, (6, 6))):
            rows = [r.split(", ") for r in t.complex["values"][0]]
            rows[i][j] = repr(v)
            t.complex["values"] = [[", ".join(r) for r in rows]]
        return cg

    def reversed_(cell_group):
        cg = copy.deepcopy(cell_group)
        cg.groups = cg.groups[::-1]
        for pin in cg.find("pin"):
            pin.groups = pin.groups[::-1]
            for t in pin.find("timing"):
                t.groups = t.groups[::-1]
        return cg
    for first, last in ((0.7, 0.5), (0.5, 0.7)):
        cg = with_values(base, first, last)
        tabs = _delay_tables(cg)
        top = tabs[0] if first > last else tabs[-1]
        for x in (cg, reversed_(cg)):
            lib = liberty.Group("library", ["x"], groups=[x])
            a = D.worst_arc(lib, c)
            assert a.value == 0.7 and a.point == ((0, 0) if first > last else (6, 6)), (first, last, a)
            pin = next(p for p in x.find("pin") for t in p.find("timing") for q in ("cell_rise", "cell_fall")
                       if top in [g for g in t.find(q)])
            t = next(t for t in pin.find("timing") if top in t.groups)
            assert (a.output, a.related_pin, a.sense, a.table) == (pin.args[0], t.attrs["related_pin"],
                                                                   t.attrs["timing_sense"], top.kind), a
