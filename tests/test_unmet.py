"""tests/unmet.py: the tolerance of each kind of figure, just inside and just past it on each
side, and the orphan check over the ids the tests saw."""
from __future__ import annotations

import pytest

import unmet

ROWS = """| id | figure | target | measured | note |
|---|---|---|---|---|
| `c/width` | width | < 16 sites | 16 sites | n |
| `c/met1_obs_area` | OBS | <= 0.6108 um2 | 4.5781 um2 | n |
| `c/energy` | energy | <= 28.405 fJ | 29.194 fJ | n |
"""


@pytest.fixture
def listed(tmp_path, monkeypatch):
    f = tmp_path / "UNMET.md"
    f.write_text(ROWS)
    monkeypatch.setattr(unmet, "UNMET", f)
    monkeypatch.setattr(unmet, "seen_file", lambda: tmp_path / "seen.txt")
    return f


@pytest.mark.parametrize("kind,fid,value,ok", [
    ("count", "c/width", 16, True), ("count", "c/width", 17, False), ("count", "c/width", 15, False),
    ("printed", "c/met1_obs_area", 4.57814, True), ("printed", "c/met1_obs_area", 4.57806, True),
    ("printed", "c/met1_obs_area", 4.57816, False), ("printed", "c/met1_obs_area", 4.57804, False),
    # 29.194 within 1 % of the test's value: 29.194 / 1.0099 and / 0.9901 pass, / 1.0101 and / 0.9899 fail
    ("simulated", "c/energy", 29.194 / 1.0099, True), ("simulated", "c/energy", 29.194 / 0.9901, True),
    ("simulated", "c/energy", 29.194 / 1.0101, False), ("simulated", "c/energy", 29.194 / 0.9899, False),
])
def test_tolerance_of_each_kind(listed, kind, fid, value, ok):
    if ok:
        unmet.check(fid, False, value, kind=kind)
    else:
        with pytest.raises(AssertionError, match="UNMET.md says"):
            unmet.check(fid, False, value, kind=kind)


def test_unknown_kind_and_met_rows(listed):
    with pytest.raises(ValueError, match="unknown kind"):
        unmet.check("c/width", False, 16, kind="roughly")
    with pytest.raises(AssertionError, match="remove its row"):
        unmet.check("c/width", True, 15, kind="count")
    with pytest.raises(AssertionError, match="no row"):
        unmet.check("c/other", False, 1, kind="count")
    unmet.check("c/other", True, 1, kind="count")


def test_orphans(listed, tmp_path):
    """A row no test judged is an orphan; the ids check() saw are recorded, whatever its verdict."""
    unmet.check("c/width", False, 16, kind="count")
    with pytest.raises(AssertionError):
        unmet.check("c/energy", False, 1.0)
    seen = set((tmp_path / "seen.txt").read_text().split())
    assert seen == {"c/width", "c/energy"}
    assert unmet.orphans(unmet.rows(), seen) == ["c/met1_obs_area"]
    assert unmet.orphans(unmet.rows(), seen | {"c/met1_obs_area"}) == []


def test_seen_ids_over_workers(tmp_path):
    for w, ids in (("gw0_1", "a\nb\n"), ("gw1_2", "b\nc\n")):
        (tmp_path / f"{w}.txt").write_text(ids)
    assert unmet.seen_ids(tmp_path) == {"a", "b", "c"}
    assert unmet.seen_ids(tmp_path / "none") == set()


def test_a_pytest_inside_a_test_leaves_the_records(tmp_path):
    """A pytest started inside a test (collect-only, as test_block does) inherits the run's
    folder: it neither clears it nor judges the rows."""
    import os
    import subprocess
    import sys
    from viafinger import paths
    d = tmp_path / "seen"
    d.mkdir()
    (d / "gw0_1.txt").write_text("c/width\n")
    env = dict(os.environ, **{unmet.SEEN_ENV: str(d)})
    r = subprocess.run([sys.executable, "-m", "pytest", "--collect-only", "-q", "-p", "no:cacheprovider",
                        str(paths.TESTS / "test_unmet.py")], cwd=paths.REPO, env=env, capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    assert "no test judged" not in r.stdout
    assert unmet.seen_ids(d) == {"c/width"}


@pytest.mark.parametrize("fid,never", [("c/magic_drc", True), ("c/klayout_drc", True), ("c/lvs_problems", True),
                                       ("c/lvs", True), ("gatecase/block_drc/just_past", False),
                                       ("c/route_at_twin_plus_1", False), ("c/width", False)])
def test_drc_and_lvs_are_never_rows(tmp_path, monkeypatch, fid, never):
    """A DRC count or an LVS problem is never a figure of UNMET.md: check() refuses such an id
    not met even with a row that agrees (the gate fails instead); met, it passes without a row.
    A gatecase row about a DRC gate's missing case is not one."""
    f = tmp_path / "UNMET.md"
    f.write_text(ROWS + f"| `{fid}` | x | 0 | 3 | n |\n" * (fid != "c/width"))
    monkeypatch.setattr(unmet, "UNMET", f)
    monkeypatch.setattr(unmet, "seen_file", lambda: tmp_path / "seen.txt")
    assert unmet.never_listed(fid) is never
    if never:
        with pytest.raises(AssertionError, match="never a row of UNMET.md"):
            unmet.check(fid, False, 3, kind="count")
        f.write_text(ROWS)
        unmet.check(fid, True, 0, kind="count")
    else:
        unmet.check(fid, False, 3 if fid != "c/width" else 16, kind="count")
