"""The routability gate on the dense block with our cells (block/dense, generated from the
registry by viafinger/signoff/dense.py): detailed routing must end with 0 violations within
the cap (the kit twin's count plus a margin: tests/test_dense_kit.py), and the routed block
must pass Magic and KLayout DRC and LVS. Each figure not met is a row of UNMET.md with its
measured value (tests/unmet.py): the route's violations left at the cap, each deck's errors,
LVS's problems.

Cases (no flow): the route history read from the router's log, its verdict at the cap and one
past it, and a garbled log."""
from __future__ import annotations

import pytest

import blockcheck
import unmet
from viafinger import cells
from viafinger.errors import ViafingerError
from viafinger.signoff import block, dense, routability

DESIGN = routability.DESIGN
pytestmark = pytest.mark.xdist_group("dense")


flow, so = blockcheck.fixtures(DESIGN, "ours")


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
    """0 violations within routability.cap() iterations, else a row of UNMET.md with the
    violations left after the last."""
    hist = routability.route_history(flow)
    assert routability.cap_problems(hist) == [], routability.cap_problems(hist)
    done = routability.converged_at(hist)
    print("violations per iteration:", [h["violations"] for h in hist], "converged after", done)
    unmet.check("dense/route_violations", done is not None, hist[-1]["violations"], kind="count")
    if done is not None:            # a later run (after an antenna repair) ends clean too
        assert routability.route_passes(flow)[-1][-1]["violations"] == 0


def test_our_cells_kept(so):
    assert so.kept == [], so.kept
    assert len(so.ours) == sum(dense.counts(dense.source_path().read_text()).values())


def test_magic_drc(so):
    unmet.check("dense/magic_drc", so.magic.count == 0, so.magic.count, kind="count")


def test_klayout_drc(so):
    unmet.check("dense/klayout_drc", so.klayout.count == 0, so.klayout.count, kind="count")


def test_lvs(so):
    unmet.check("dense/lvs_problems", bool(so.lvs.match), len(so.lvs.problems), kind="count")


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


def test_route_history_without_a_log(tmp_path):
    from types import SimpleNamespace
    with pytest.raises(ViafingerError, match="did not reach detailed routing"):
        routability.route_history(SimpleNamespace(logs=tmp_path))


def test_page_ours_column(flow, so):
    """reports/routability.md's `ours` column is this run's (make routability writes it)."""
    page = routability.REPORT.read_text()
    assert routability.page_column(page, "ours") == routability.route_column(flow, so)
