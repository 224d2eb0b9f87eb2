"""`make cost` (viafinger/char/cost.py): its counts re-derived, its plan read strictly, its
bad inputs refused.  The CPU figures of reports/cost.md depend on the host and are not
checked here (a benchmark prints figures; it is not a timed test); every count is."""
from __future__ import annotations

import re

import pytest

import unmet

from viafinger import cells, kit, paths, plan, spec
from viafinger.char import cost
from viafinger.errors import BadInput, ViafingerError

PLAN = cost.planned()


@pytest.mark.parametrize("name", cells.names())
def test_counts_from_code_equal_the_model(name):
    """For every registered cell and corner, the counts read from the engines' own code (the
    characterizer's session, the bench's scripts, the report bench's side vectors) equal the
    counts that follow from the function alone: the projection of an undrawn cell counts
    what the engines would run."""
    p = next(x for x in PLAN if x.name == name)
    code, model = cost.code_counts(name), cost.model_counts(p)
    # the max_capacitance search's count is modelled, never counted (it depends on the
    # simulated transitions): code_counts takes the model's, so it is left out here
    drop = ("char_search",)
    assert {k: {q: v for q, v in c.items() if q not in drop} for k, c in code.items()} == \
        {k: {q: v for q, v in c.items() if q not in drop} for k, c in model.items()}


def test_plan_holds_every_registered_cell_with_its_function():
    assert {p.name for p in PLAN} >= set(cells.names())
    for p in PLAN:
        if p.registered:
            cd = cells.get(p.name)
            assert list(p.outputs) and set(p.outputs) == set(cd.outputs)


def test_plan_timing_groups_as_the_kit_cells():
    """Each planned cell with a kit cell: the kit cell computes its function (pins matched by
    truth table) and has, per output, as many timing groups as the function gives."""
    kc = cost.kit_cells(kit.sc_lib(spec.corner("tt")["name"]))
    for p in PLAN:
        st = cost.kit_structure(p, kc)
        if p.kit is None:
            assert st == {}
            continue
        ours = {}
        for o, _, _ in cost.timing_groups(p):
            ours[o] = ours.get(o, 0) + 1
        assert {o: n for o, (_, n) in st.items()} == ours, p.name


def _page_counts() -> dict[str, list[int]]:
    text = cost.REPORT.read_text()
    rows = {}
    for ln in text.splitlines():
        m = re.match(r"\| (viafinger_hd__\w+) \| (yes|no) \| (.*) \|$", ln)
        if m:
            rows[m.group(1)] = (m.group(2), [int(x) for x in m.group(3).split(" | ")])
    return rows


def test_cost_page_counts_are_current():
    """reports/cost.md's count table equals the counts derived now (code for drawn cells, the
    function for planned ones), row by row, with each cell's drawn/not drawn state."""
    rows = _page_counts()
    assert set(rows) == {p.name for p in PLAN}, "the page's cells are not the plan's"
    ks = spec.corner_keys()
    for p in PLAN:
        n = cost.code_counts(p.name) if p.registered else cost.model_counts(p)
        t = n[ks[0]]
        want = [t["arcs"], t["char_tables"], t["char_search"], t["char_cap"], t["char_quiet"], t["char_leak"], t["repro"], t["bench"],
                sum(n[k]["report"] for k in ks), sum(n[k]["report_maxcap"] for k in ks)]
        assert rows[p.name] == ("yes" if p.registered else "no", want), p.name


def test_cost_page_names_its_run():
    """The page names the committed tree it was made on (one of this history's commits, never
    a tree with uncommitted changes) and its host."""
    import subprocess
    text = cost.REPORT.read_text()
    m = re.search(r"Written by `make cost` .* on tree (\S+?),? (with uncommitted changes)?.*a host with \d+ cores",
                  text)
    assert m, "the page names no tree and host"
    assert not m.group(2), f"reports/cost.md was made on tree {m.group(1)} with uncommitted changes: make it " \
        "again on a committed tree"
    r = subprocess.run(["git", "-C", str(paths.REPO), "merge-base", "--is-ancestor", m.group(1), "HEAD"],
                       capture_output=True, text=True)
    assert r.returncode == 0, f"tree {m.group(1)} of reports/cost.md is not a commit of this history ({r.stderr.strip()})"
    for head in ("## Transients per cell and corner (counted)", "## CPU per transient on this host",
                 "## Projection (CPU seconds)"):
        assert head in text, head


def test_planned_core_arcs():
    """The plan's arcs: the 16 cells of viafinger/plan.yaml's `cells` list (693, 576 of
    them in the four 4:2 compressors), read from the page's count table."""
    rows = _page_counts()
    assert sum(v[1][0] for v in rows.values()) == 693
    assert sum(v[1][0] for n, v in rows.items() if "__cmp42" in n) == 576


# ----------------------------------------------------------------------------- bad input
ENTRY = {"name": "viafinger_hd__foo_1", "inputs": ["A", "B"], "outputs": {"Y": "A^B"},
         "kit": None, "cpu_like": "viafinger_hd__xor2_1", "cpu_times": 1.0}


@pytest.mark.parametrize("change,msg", [
    ({"outputs": {"Y": "A^Q"}}, r"unknown function 'A\^Q'.*\['Q'\]"),
    ({"outputs": {"Y": "A^^B"}}, r"unknown function 'A\^\^B'"),
    ({"outputs": {"Y": "A&!A"}}, "is constant"),
    ({"outputs": {}}, "no inputs or no outputs"),
    ({"cpu_like": None}, "states no cpu_like"),
    ({"cpu_like": "viafinger_hd__fa_9"}, "not a registered"),
    ({"name": "viafinger_hd__fa_1", "inputs": ["A", "B", "CIN"], "outputs": {"COUT": "A&B", "SUM": "A^B^CIN"}},
     "differs from the registered cell"),
])
def test_planned_cell_with_unknown_function_is_refused(change, msg):
    with pytest.raises(BadInput, match=msg):
        cost.planned([dict(ENTRY, **change)])


def test_kit_cell_of_another_function_or_unknown_kit_is_refused():
    kc = cost.kit_cells(kit.sc_lib(spec.corner("tt")["name"]))
    xor = cost.planned([ENTRY])[0]
    with pytest.raises(BadInput, match="does not compute"):
        cost.kit_structure(cost.Planned(xor.name, xor.inputs, xor.outputs, "sky130_fd_sc_hd__xnor2_1"), kc)
    with pytest.raises(BadInput, match="no kit cell nokit__xor2_1"):
        cost.kit_structure(cost.Planned(xor.name, xor.inputs, xor.outputs, "nokit__xor2_1"), kc)


def test_missing_netlist_is_an_error_not_a_zero(monkeypatch, tmp_path):
    """Without the extracted netlist: counts and CPU raise naming the file; nothing counted as 0."""
    monkeypatch.setattr(paths, "BUILD", tmp_path / "empty_build")
    for fn in (cost.code_counts, cost.measure_cpu):
        with pytest.raises(ViafingerError, match=r"viafinger_hd__xor2_1\.spice is missing"):
            fn("viafinger_hd__xor2_1")


def test_bad_plan_writes_nothing(monkeypatch, tmp_path):
    out = tmp_path / "cost.md"
    good = plan.load()
    bad = dict(good, cells=[dict(ENTRY, outputs={"Y": "A^Q"})])
    monkeypatch.setattr(plan, "load", lambda path=None: bad)
    with pytest.raises(BadInput, match="unknown function"):
        cost.run(out)
    assert not out.exists()
    no_cells = dict(good, cells=[])
    monkeypatch.setattr(plan, "load", lambda path=None: no_cells)
    with pytest.raises(BadInput, match="no `cells` list"):
        cost.run(out)
    assert not out.exists()


def _budget_rows(text: str) -> dict[str, tuple[float, float, str]]:
    m = re.search(r"(?ms)^## Budget\n.*?^\| figure \| limit \(min\) \| figure \(min\) \| from \|\n\|[-|]+\|\n(.*?)(?:\n\n|\Z)",
                  text)
    assert m, "reports/cost.md has no Budget table"
    out = {}
    for ln in m.group(1).splitlines():
        c = [x.strip() for x in ln.strip().strip("|").split("|")]
        out[c[0]] = (float(c[1]), float(c[2]), c[3])
    return out


def test_budget():
    """Each budget figure of reports/cost.md against its limit (cost.BUDGET): past it, a row of
    UNMET.md with the page's figure; the measured ones are cost.MEASURED's, with their run."""
    rows = _budget_rows(cost.REPORT.read_text())
    assert set(rows) == set(cost.BUDGET)
    for key, (limit, value, run) in rows.items():
        assert limit == cost.BUDGET[key] / 60
        if key in cost.MEASURED:
            v, r = cost.MEASURED[key]
            assert v is not None and abs(v / 60 - value) <= 0.05 + 1e-9 and run == r, (key, value, run)
        unmet.check(f"budget/{key}", cost.within_budget(key, value), value, kind="printed")


@pytest.mark.parametrize("key,value,met", [("make_test_2_cores", 15.0, True), ("make_test_2_cores", 15.1, False),
                                           ("core_make_test_2_cores", 50.0, True),
                                           ("core_make_test_2_cores", 50.1, False),
                                           ("make_lib_fresh_2_cores", 10.0, True),
                                           ("make_lib_fresh_2_cores", 10.1, False)])
def test_budget_at_the_limit_and_past(key, value, met):
    """Each budget figure, read from a page as printed: at its limit met, one printed unit past
    it not (its UNMET.md row then needed)."""
    page = ("## Budget\n\nx\n\n| figure | limit (min) | figure (min) | from |\n|---|---|---|---|\n"
            f"| {key} | {cost.BUDGET[key] / 60:g} | {value:.1f} | a run |\n")
    _, got, _ = _budget_rows(page)[key]
    assert cost.within_budget(key, got) == met


def test_budget_table_garbled_is_an_error():
    with pytest.raises(AssertionError, match="no Budget table"):
        _budget_rows("## Budget\n\n| figure | limit |\n")


def test_budget_figure_never_measured_is_an_error(monkeypatch):
    monkeypatch.setitem(cost.MEASURED, "make_test_2_cores", (None, "not measured"))
    with pytest.raises(ViafingerError, match="no figure"):
        cost.budget_figures(100.0)
    monkeypatch.setitem(cost.MEASURED, "make_test_2_cores", (0.0, "garbled"))
    with pytest.raises(ViafingerError, match="no figure"):
        cost.budget_figures(100.0)


@pytest.mark.parametrize("one,more,k,want", [(1.0, 3.0, 3, 1.0), (2.0, None, 1, 2.0),
                                             (1.0, 1.0, 3, None), (1.0, 0.5, 3, None), (0.0, 2.0, 3, None),
                                             (-1.0, None, 1, None), (0.0, None, 1, None)])
def test_cpu_per_transient_never_a_silent_zero(one, more, k, want):
    """The report bench's CPU per side vector: the difference over k - 1 vectors; k vectors
    taking no more than one (a garbled or negative measurement), or a run of no CPU, is an
    error (it was max(..., 0) once: 0 s per transient)."""
    if want is None:
        with pytest.raises(ViafingerError, match="CPU"):
            cost.per_transient("c", one, more, k)
    else:
        assert cost.per_transient("c", one, more, k) == want


@pytest.mark.parametrize("past", sorted(cost.BUDGET))
def test_budget_one_row_past_the_rest_at_their_limits(past):
    """A Budget table with every figure of cost.BUDGET, each at its limit but `past`, one
    printed unit over it: that figure alone is not within its budget."""
    rows = [f"| {k} | {cost.BUDGET[k] / 60:g} | {cost.BUDGET[k] / 60 + (0.1 if k == past else 0):.1f} | a run |"
            for k in sorted(cost.BUDGET)]
    page = ("## Budget\n\nx\n\n| figure | limit (min) | figure (min) | from |\n|---|---|---|---|\n"
            + "\n".join(rows) + "\n")
    got = _budget_rows(page)
    assert set(got) == set(cost.BUDGET)
    assert [k for k, (_, v, _) in got.items() if not cost.within_budget(k, v)] == [past]


@pytest.fixture(scope="module")
def counts_now():
    """The counts derived now, once for the cases below: {cell: (code counts or None, model
    counts)}."""
    return {p.name: (cost.code_counts(p.name) if p.registered else None, cost.model_counts(p)) for p in PLAN}


def _derived_once(monkeypatch, counts_now):
    """code_counts and model_counts answer from counts_now (the same figures, derived once)."""
    monkeypatch.setattr(cost, "code_counts", lambda name: counts_now[name][0])
    monkeypatch.setattr(cost, "model_counts", lambda p: counts_now[p.name][1])


def _current_counts_page(tmp_path):
    """A copy of the cost page whose count table is the counts derived now (the committed
    page aside: test_cost_page_counts_are_current judges that), row by row in the page's form."""
    ks = spec.corner_keys()
    rows = {}
    for p in PLAN:
        n = cost.code_counts(p.name) if p.registered else cost.model_counts(p)
        t = n[ks[0]]
        rows[p.name] = ("yes" if p.registered else "no",
                        [t["arcs"], t["char_tables"], t["char_search"], t["char_cap"], t["char_quiet"], t["char_leak"], t["repro"],
                         t["bench"], sum(n[k]["report"] for k in ks), sum(n[k]["report_maxcap"] for k in ks)])
    f = tmp_path / "cost.md"
    f.write_text("## Transients per cell and corner (counted)\n\n"
                 + "".join(f"| {c} | {d} | {' | '.join(map(str, v))} |\n" for c, (d, v) in rows.items()))
    return f, rows


@pytest.mark.parametrize("cell,column", [("viafinger_hd__xor2_1", 0), ("viafinger_hd__fa_1", 6),
                                         ("viafinger_hd__ha_1", 9), ("viafinger_hd__maj3_1", 4),
                                         (next(p.name for p in PLAN if not p.registered), 7)])
def test_page_count_one_off_fails_naming_that_cell(cell, column, tmp_path, monkeypatch, counts_now):
    """A page whose count table equals the counts derived now passes
    test_cost_page_counts_are_current; the same with one count of one cell one up, or one
    down, fails naming that cell, every other row as derived."""
    _derived_once(monkeypatch, counts_now)
    f, rows = _current_counts_page(tmp_path)
    monkeypatch.setattr(cost, "REPORT", f)
    test_cost_page_counts_are_current()
    base = f.read_text()
    d, v = rows[cell]
    for delta in (1, -1):
        w = list(v)
        w[column] += delta
        old = f"| {cell} | {d} | {' | '.join(map(str, v))} |"
        assert base.count(old) == 1
        f.write_text(base.replace(old, f"| {cell} | {d} | {' | '.join(map(str, w))} |"))
        with pytest.raises(AssertionError) as e:
            test_cost_page_counts_are_current()
        assert str(e.value).startswith(cell), str(e.value)[:300]


@pytest.mark.parametrize("delta", [1, -1])
def test_code_count_one_off_fails_that_cell_alone(delta, monkeypatch, counts_now):
    """One count (xor2_1's bench transients at the first corner) one off in what the engines'
    code gives: test_counts_from_code_equal_the_model fails for xor2_1 and passes for every
    other registered cell."""
    _derived_once(monkeypatch, counts_now)
    k0 = spec.corner_keys()[0]

    def off(name):
        got = counts_now[name][0]
        if name == "viafinger_hd__xor2_1":
            got = {k: dict(v) for k, v in got.items()}
            got[k0]["bench"] += delta
        return got
    monkeypatch.setattr(cost, "code_counts", off)
    failed = []
    for name in cells.names():
        try:
            test_counts_from_code_equal_the_model(name)
        except AssertionError:
            failed.append(name)
    assert failed == ["viafinger_hd__xor2_1"], failed
