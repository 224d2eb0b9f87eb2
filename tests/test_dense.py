"""The routability gate on the dense block with our cells (block/dense, generated from the
registry by viafinger/signoff/dense.py), gates as hard as the demonstration block's
(tests/test_block.py): detailed routing must end with 0 violations within the cap (the kit
twin's count plus a margin of 4: tests/test_dense_kit.py), and the routed block must pass Magic
and KLayout DRC (0 errors) and LVS (match), every instance kept with its cell
(routability.route_problems, routability.signoff_problems). A violation left at the cap, a DRC
error or an LVS problem fails the test: it is never a row of UNMET.md (tests/unmet.py refuses
such a row). Beside it, ours against the twin after the twin's iterations plus 1: not at 0
violations, a row of UNMET.md with the count (dense/route_at_twin_plus_1), not a failure.

Cases that must fail, on copies made from this run (the flow is not run again): the merged GDS
with one met1 sliver 0.135 um wide added (met1.1: 0.14), both decks; the reference netlist with
two nets swapped (two of our instances' first inputs traded), LVS; each judged by the gate's own
function. Without the flow: the route history read from the router's log, its verdict at the
cap and one past it, at the twin's iterations plus 1 and one past it, a garbled log; the
sign-off gate at 0 and 1 errors per deck, one deck or LVS alone, garbled results; detailed
routing's time and memory read from the log."""
from __future__ import annotations

import re
from types import SimpleNamespace

import pytest

import blockcheck
import unmet
from viafinger import cells, paths
from viafinger.errors import ViafingerError
from viafinger.signoff import block, dense, routability

DESIGN = routability.DESIGN
pytestmark = pytest.mark.xdist_group("dense")


flow, so, neg_dir = blockcheck.fixtures(DESIGN, "ours")


# ----------------------------------------------------------------------------- the source
def test_source_is_the_generators():
    """block/dense/src/dense.v is what the generator writes from the registry and the spec's
    seed: at least PER_CELL of each multi-input cell, PER_CELL / 2 of each one-input cell."""
    text = dense.generate()
    assert dense.source_path().read_text() == text, "run python -m viafinger.signoff.dense"
    got = dense.counts(text)
    for n in cells.names():
        least = dense.PER_CELL if len(cells.get(n).inputs) >= 2 else dense.PER_CELL // 2
        assert got.get(n, 0) >= least, (n, got.get(n))


def test_generator_follows_seed_and_registry(monkeypatch):
    """Another seed gives another block; a cell added to the registry joins it without edits
    (a made-up second drive of xor2 under a name of its own)."""
    import dataclasses
    assert dense.generate(seed=7) != dense.generate()
    xor = cells.get("viafinger_hd__xor2_1")
    monkeypatch.setitem(cells.REGISTRY, "viafinger_hd__xor2_2", dataclasses.replace(xor, name="viafinger_hd__xor2_2"))
    assert dense.counts(dense.generate()).get("viafinger_hd__xor2_2", 0) >= dense.PER_CELL


def test_generator_refuses_bad_input():
    from viafinger.errors import BadInput
    with pytest.raises(BadInput, match="per_cell"):
        dense.generate(per_cell=0)


# ----------------------------------------------------------------------------- the gate
def test_route_within_the_cap(flow):
    """0 violations within routability.cap() iterations (the twin's 4 plus 4), the flow held to
    the cap, and a later routing pass (after an antenna repair) ending clean too: a gate."""
    hist = routability.route_history(flow)
    print("violations per iteration:", [h["violations"] for h in hist],
          "converged after", routability.converged_at(hist))
    assert routability.route_problems(flow) == []


def test_route_against_the_twin_plus_one(flow):
    """Ours after the twin's iterations plus 1 (5): 0 violations, else a row of UNMET.md with the
    count left then (not a failure of the gate)."""
    k = routability.at_twin_plus_one()
    left = routability.violations_after(routability.route_history(flow), k)
    print(f"violations after {k} iterations:", left)
    unmet.check("dense/route_at_twin_plus_1", left == 0, left, kind="count")


def test_our_cells_kept(so):
    assert so.kept == [], so.kept
    assert len(so.ours) == sum(dense.counts(dense.source_path().read_text()).values())


def test_magic_drc_clean(so):
    blockcheck.check_drc(so.magic)
    assert so.magic.count == 0, so.magic.summary()


def test_klayout_drc_clean(so):
    blockcheck.check_drc(so.klayout)
    assert so.klayout.count == 0, so.klayout.summary()


def test_lvs_match(so):
    """LVS matches, each of our cells compared device by device (layout against our CDL)."""
    blockcheck.check_lvs(so, DESIGN)


def test_signoff_gate(so):
    """The gate's own verdict on this run (the one make routability applies to every routed block)."""
    assert routability.signoff_problems(so) == []


# ----------------------------------------------------------------------------- cases that must fail
def test_drc_fails_on_sliver(so, neg_dir):
    """A copy of this run's merged GDS with one met1 sliver 0.135 um wide (met1.1: 0.14) in an
    empty corner of the die: Magic (met1.1) and KLayout (m1.1) each find it, and the gate fails
    naming both decks (a failure, not a row of UNMET.md)."""
    m, k = blockcheck.sliver_drc(so.gds, DESIGN, neg_dir)
    got = routability.signoff_problems(SimpleNamespace(magic=m, klayout=k, lvs=so.lvs, kept=[]))
    assert [p.split(":")[0] for p in got] == ["Magic DRC", "KLayout DRC"], got


def _two_nets_swapped(text: str) -> str:
    """Two nets swapped: the first input of one of our instances and the first input of one of
    our instances of another cell, on two different nets, trade nets."""
    ours = blockcheck.ours_in_ref(text)
    a = ours[0]
    pa = cells.get(a[1]).inputs[0]
    for b in ours[1:]:
        pb = cells.get(b[1]).inputs[0]
        if b[1] != a[1] and b[3][pb] != a[3][pa]:
            new_a = a[0].replace(f".{pa}({a[3][pa]})", f".{pa}({b[3][pb]})")
            new_b = b[0].replace(f".{pb}({b[3][pb]})", f".{pb}({a[3][pa]})")
            assert new_a != a[0] and new_b != b[0]
            return text.replace(a[0], new_a).replace(b[0], new_b)
    raise AssertionError("no two nets to swap")


def test_lvs_fails_on_two_nets_swapped(so, neg_dir):
    """A copy of this run's reference netlist with two nets swapped: LVS does not match, and the
    gate fails naming LVS (a failure, not a row of UNMET.md)."""
    d = neg_dir / "lvs_swapped"
    d.mkdir()
    ref = d / f"{DESIGN}.ref.v"
    ref.write_text(_two_nets_swapped(so.ref_v.read_text()))
    assert ref.read_text() != so.ref_v.read_text()
    res = block.netgen_lvs(so.layout_spice, ref, DESIGN, d)
    assert not res.match, "LVS matched a reference with two nets swapped"
    got = routability.signoff_problems(SimpleNamespace(magic=so.magic, klayout=so.klayout, lvs=res, kept=[]))
    assert [p.split(":")[0] for p in got] == ["LVS"], got


def test_drc_and_lvs_are_never_rows_of_unmet():
    """No row of UNMET.md for a DRC count or an LVS problem, and unmet.check refuses one: a
    design rule is never a figure to list."""
    assert [i for i in unmet.rows() if unmet.never_listed(i)] == []
    for fid in ("dense/magic_drc", "dense/klayout_drc", "dense/lvs_problems"):
        with pytest.raises(AssertionError, match="never a row of UNMET.md"):
            unmet.check(fid, False, 1, kind="count")


# ----------------------------------------------------------------------------- the gate's own cases
class _Drc(SimpleNamespace):
    def summary(self):
        return f"{self.count} errors"


def _so(magic=0, klayout=0, match=True, kept=()):
    lvs = None if match is None else SimpleNamespace(match=match, problems=[] if match else ["net count"])
    return SimpleNamespace(magic=_Drc(count=magic), klayout=_Drc(count=klayout), lvs=lvs, kept=list(kept))


@pytest.mark.parametrize("kw,named", [
    ({}, []), ({"magic": 1}, ["Magic DRC"]), ({"klayout": 1}, ["KLayout DRC"]), ({"match": False}, ["LVS"]),
    ({"kept": ["u1 lost"]}, ["cells not kept"]), ({"magic": 2, "match": False}, ["Magic DRC", "LVS"]),
], ids=["clean", "magic_one", "klayout_one", "lvs_alone", "kept_alone", "two"])
def test_signoff_gate_just_past_and_one_alone(kw, named):
    """0 errors per deck and a match pass; one error on one deck alone, LVS alone, a lost
    instance alone: the gate fails naming that one."""
    assert [p.split(":")[0] for p in routability.signoff_problems(_so(**kw))] == named


@pytest.mark.parametrize("kw,says", [
    ({"magic": None}, "Magic DRC: no count"), ({"klayout": True}, "KLayout DRC: no count"),
    ({"magic": -1}, "Magic DRC: no count"), ({"klayout": "0"}, "KLayout DRC: no count"),
    ({"match": None}, "LVS: no verdict")])
def test_signoff_gate_garbled_is_a_failure(kw, says):
    """A deck without a whole count, LVS without a verdict: the gate fails, never passes."""
    assert says in routability.signoff_problems(_so(**kw))


# ----------------------------------------------------------------------------- cases
def _log(tmp_path, violations: list[int], garble: str | None = None):
    """A flow whose 5_2_route.log holds these iterations (the router's own wording)."""
    from types import SimpleNamespace
    d = tmp_path / "logs"
    d.mkdir(parents=True)
    ords = ["0th", "1st", "2nd", "3rd"] + [f"{k}th" for k in range(4, 64)]
    text = "".join(f"[INFO DRT-0195] Start {ords[k]} optimization iteration.\n    Completing 100% with {v} violations.\n"
                   f"[INFO DRT-0199]   Number of violations = {v}.\nTotal wire length = {1000 + k} um.\n"
                   f"Total number of vias = {500 + k}.\n" for k, v in enumerate(violations))
    (d / "5_2_route.log").write_text(garble if garble is not None else text)
    return SimpleNamespace(logs=d)


def test_route_passes_after_an_antenna_repair(tmp_path):
    """Two runs in one log (the flow routes again after repairing antennas): two passes, the
    first the one the cap bounds."""
    f = _log(tmp_path, [5, 0])
    log = f.logs / "5_2_route.log"
    log.write_text(log.read_text() * 2)
    passes = routability.route_passes(f)
    assert [[h["violations"] for h in p] for p in passes] == [[5, 0], [5, 0]]
    assert routability.route_history(f) == passes[0]


def test_route_history_at_the_cap_and_one_past(tmp_path):
    """0 violations reached at the cap: converged within it; one iteration later (the cap
    run out with violations left): not."""
    c = routability.cap()
    at = routability.route_history(_log(tmp_path / "a", [9] * (c - 1) + [0]))
    assert routability.converged_at(at) == c and at[-1]["wirelength"] == 1000 + c - 1
    past = routability.route_history(_log(tmp_path / "b", [9] * c))
    assert routability.converged_at(past) is None and past[-1]["violations"] == 9


def test_cap_bound_at_the_cap_and_one_past(tmp_path):
    """The gate's bound on the run itself: 0 violations reached at the cap passes; a log that
    reaches 0 only at cap + 1 (the flow ran past its cap) fails, as does no iteration."""
    c = routability.cap()
    assert routability.cap_problems(routability.route_history(_log(tmp_path / "a", [9] * (c - 1) + [0]))) == []
    past = routability.route_history(_log(tmp_path / "b", [9] * c + [0]))
    assert routability.converged_at(past) == c + 1
    assert routability.cap_problems(past) == [f"{c + 1} iterations run, the cap is {c}"]
    assert routability.cap_problems([]) != []


@pytest.mark.parametrize("garble", ["", "Number of violations = 3.\n", "[INFO DRT-0195] Start 1st optimization "
                                    "iteration.\n[INFO DRT-0199]   Number of violations = 0.\n"])
def test_route_history_refuses_a_garbled_log(garble, tmp_path):
    """No iteration, a count without its iteration, or iterations not from 0: an error, never a pass."""
    with pytest.raises(ViafingerError):
        routability.route_history(_log(tmp_path, [], garble=garble))


def test_violations_after_the_twin_plus_one_and_one_past(tmp_path):
    """The figure beside the gate: 0 violations reached at the twin's iterations plus 1 is 0;
    reached one iteration later, the count left at twin + 1; a run that reached 0 sooner stays
    at 0; a run stopped sooner with violations left cannot say (an error), nor can n < 1."""
    k = routability.at_twin_plus_one()
    at = routability.route_history(_log(tmp_path / "a", [9] * (k - 1) + [0]))
    assert routability.violations_after(at, k) == 0
    past = routability.route_history(_log(tmp_path / "b", [9] * k + [0]))
    assert routability.violations_after(past, k) == 9
    sooner = routability.route_history(_log(tmp_path / "c", [9, 0]))
    assert routability.violations_after(sooner, k) == 0
    stopped = routability.route_history(_log(tmp_path / "d", [9, 3]))
    with pytest.raises(ViafingerError, match="none read after"):
        routability.violations_after(stopped, k)
    with pytest.raises(ViafingerError):
        routability.violations_after(at, 0)


def test_route_gate_at_the_cap_and_one_past(tmp_path):
    """route_problems on logs: 0 reached at the cap passes; violations left at the cap fails;
    0 only at cap + 1 fails (the cap not held); a later pass ending with violations fails."""
    c = routability.cap()
    f = lambda d, v: SimpleNamespace(design=DESIGN, **vars(_log(tmp_path / d, v)))
    assert routability.route_problems(f("a", [9] * (c - 1) + [0])) == []
    assert any("violations left" in p for p in routability.route_problems(f("b", [9] * c)))
    assert any("the cap is" in p for p in routability.route_problems(f("c", [9] * c + [0])))
    g = f("d", [5, 0])
    log = g.logs / "5_2_route.log"
    log.write_text(log.read_text() + log.read_text().replace("= 0.", "= 2."))
    assert any("last routing pass" in p for p in routability.route_problems(g))


TIME_LINE = "Elapsed time: {}[h:]min:sec. CPU time: user 259.02 sys 0.73 (99%). Peak memory: 773276KB.\n"


@pytest.mark.parametrize("elapsed,seconds", [("4:20.67", 260.67), ("1:02:03.50", 3723.5), ("0:09.00", 9.0)])
def test_route_cost_read_from_the_log(tmp_path, elapsed, seconds):
    f = _log(tmp_path, [3, 0])
    log = f.logs / "5_2_route.log"
    log.write_text(log.read_text() + TIME_LINE.format(elapsed))
    got = routability.route_cost(f)
    assert got["seconds"] == pytest.approx(seconds) and got["peak_mb"] == pytest.approx(773276 / 1024)


@pytest.mark.parametrize("case", ["none", "twice", "no_memory", "no_log"])
def test_route_cost_garbled_is_an_error(tmp_path, case):
    """No time line, two, one without its peak memory, no log: an error, never a figure."""
    f = _log(tmp_path, [3, 0])
    log = f.logs / "5_2_route.log"
    line = TIME_LINE.format("4:20.67")
    extra = {"none": "", "twice": line * 2, "no_memory": line.replace(" Peak memory: 773276KB.", ""),
             "no_log": ""}[case]
    log.write_text(log.read_text() + extra)
    if case == "no_log":
        log.unlink()
    with pytest.raises(ViafingerError):
        routability.route_cost(f)


def test_route_history_without_a_log(tmp_path):
    from types import SimpleNamespace
    with pytest.raises(ViafingerError, match="did not reach detailed routing"):
        routability.route_history(SimpleNamespace(logs=tmp_path))


def test_page_ours_column(flow, so):
    """reports/routability.md's `ours` column is this run's (make routability writes it)."""
    page = routability.REPORT.read_text()
    assert routability.page_column(page, "ours") == routability.route_column(flow, so)


def readme_history_problems(readme: str, page: str) -> list[str]:
    """The README's per-iteration violation lists of the dense block and the array multiplier
    (ours and the twin) against reports/routability.md's rows `violations after each
    iteration`: each of the page's four lists must stand in the README (whitespace folded);
    a page without those four rows is a problem too."""
    rows = [ln for ln in page.splitlines() if ln.startswith("| violations after each iteration |")]
    if len(rows) != 2:
        return [f"reports/routability.md: {len(rows)} rows of violations after each iteration (2 expected)"]
    text = " ".join(readme.split())
    out = []
    for ln in rows:
        for lst in [c.strip() for c in ln.strip().strip("|").split("|")[1:]]:
            if not re.fullmatch(r"\d+(, \d+)*", lst):
                out.append(f"reports/routability.md: {lst!r} is not a list of counts")
            elif f"{lst}" not in text:
                out.append(f"README: no violations list {lst}")
    return out


def test_readme_route_histories_are_the_pages():
    """The README's dense-block and array figures per iteration are the committed page's; cases:
    one count of ours changed in the README, the page's row gone, a count garbled."""
    readme = (paths.REPO / "README.md").read_text()
    page = routability.REPORT.read_text()
    assert readme_history_problems(readme, page) == []
    row = next(ln for ln in page.splitlines() if ln.startswith("| violations after each iteration |"))
    ours = row.strip().strip("|").split("|")[2].strip()
    folded = " ".join(readme.split())
    assert folded.count(ours) >= 1
    changed = folded.replace(ours, ours.replace(", ", ", 1", 1))
    assert readme_history_problems(changed, page) == [f"README: no violations list {ours}"]
    assert readme_history_problems(readme, page.replace(row + "\n", ""))[0].startswith("reports/routability.md: 1 rows")
    garbled = page.replace(row, row.replace(ours, ours.replace(", ", ", x", 1)))
    assert any("not a list of counts" in p for p in readme_history_problems(readme, garbled))
