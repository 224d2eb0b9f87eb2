"""The damage machinery (viafinger/signoff/damage.py) on the cases in tests/cases/damage/, each
just past a limit: a gap exactly at its spacing rule is not flagged, one grid step under it
is; a damage that changes nothing is reported as not applied (never as caught); a swap of a
pair the topology is symmetric in is refused; one grid step of a LEF RECT and 3 % of a delay
table are caught, 1 % (inside the bench's tolerance) is not.  `make damage` runs every damage
on every registered cell (make test runs it first)."""
from __future__ import annotations

import pytest

import casekit
from viafinger import cells, cli, paths, tech
from viafinger.signoff import damage as D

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
    o = D.lef_outcome(case["cell"], tmp_path, by=tuple(case["by"]))
    if case["expect"] == "caught":
        assert o.status == "caught", o
    else:
        assert o.status == "NOT APPLIED", o
        assert "0 differing lines" in o.verdict       # nothing changed, nothing to catch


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


# ------------------------------------------------------------------ the command
def test_command_exits_1_on_a_damage_not_caught(monkeypatch, tmp_path, capsys):
    c = "viafinger_hd__inv_1"
    monkeypatch.setattr(D, "out_dir", lambda: tmp_path)
    for status, rc in (("caught", 0), ("n/a", 0), ("NOT CAUGHT", 1), ("NOT APPLIED", 1), ("CONTROL FAILED", 1)):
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
