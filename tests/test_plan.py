"""The plan (viafinger/plan.yaml) against the registry, block/ and UNMET.md (issue 17):
every planned item not built has its row `plan/<name>`, a built one has none, and no row of
UNMET.md names a cell that is neither planned nor registered; the README's opening says how
much of the plan is built."""
from __future__ import annotations

import pytest

import unmet

from viafinger import cells, paths, plan
from viafinger.errors import BadInput


def test_plan_against_the_registry_and_unmet():
    rows = unmet.rows()
    assert plan.problems(rows) == []
    for i in plan.items():
        b = plan.built(i)
        unmet.check(i.row_id, b, 1 if b else 0, kind="count")
        if not b:
            assert rows[i.row_id]["figure"].split(":")[0].endswith(i.name), rows[i.row_id]


def test_readme_says_how_much_is_built():
    head = "\n".join(paths.REPO.joinpath("README.md").read_text().splitlines()[:30])
    assert plan.summary() in head


def _rows_copy(edit):
    rows = dict(unmet.rows())
    edit(rows)
    return rows


def test_a_planned_cell_neither_registered_nor_listed():
    rows = _rows_copy(lambda r: r.pop("plan/viafinger_hd__fa_2"))
    bad = plan.problems(rows)
    assert len(bad) == 1 and "viafinger_hd__fa_2 is planned, not built" in bad[0], bad


def test_a_registered_cell_still_listed():
    rows = _rows_copy(lambda r: r.__setitem__("plan/viafinger_hd__fa_1", {}))
    bad = plan.problems(rows)
    assert len(bad) == 1 and "viafinger_hd__fa_1 is built" in bad[0], bad


def test_a_cell_built_since_must_lose_its_row():
    """fa_2 registered (the registry as a list with it): its row must go, the rest stay."""
    bad = plan.problems(unmet.rows(), registered=cells.names() + ["viafinger_hd__fa_2"])
    assert len(bad) == 1 and "viafinger_hd__fa_2 is built" in bad[0], bad


@pytest.mark.parametrize("rid", ["viafinger_hd__nokit_9/width", "plan/viafinger_hd__nokit_9"])
def test_a_row_naming_a_cell_neither_planned_nor_registered(rid):
    rows = _rows_copy(lambda r: r.__setitem__(rid, {}))
    bad = plan.problems(rows)
    assert len(bad) >= 1 and all("nokit_9" in b for b in bad), bad


def test_a_registered_cell_not_planned():
    bad = plan.problems(unmet.rows(), registered=cells.names() + ["viafinger_hd__nokit_1"])
    assert any("viafinger_hd__nokit_1 is registered but not planned" in b for b in bad), bad


def test_block_fault_and_family_built(tmp_path):
    """Each kind built by its own rule, in a copy of the repository's layout."""
    its = {i.name: i for i in plan.items()}
    blk, flt, fam = its["mult8x8"], its["cmp42_x1_x4_swapped"], its["c53"]
    assert not plan.built(blk, repo=tmp_path) and not plan.built(flt, repo=tmp_path)
    (tmp_path / blk.path).mkdir(parents=True)
    assert not plan.built(blk, repo=tmp_path), "a folder without config.mk is not a block"
    (tmp_path / blk.path / "config.mk").write_text("export DESIGN_NAME = mult8x8\n")
    assert plan.built(blk, repo=tmp_path)
    (tmp_path / flt.path).parent.mkdir(parents=True)
    (tmp_path / flt.path).write_text("# deliberate test bug\n")
    assert plan.built(flt, repo=tmp_path)
    assert not plan.built(fam, registered=cells.names())
    assert plan.built(fam, registered=cells.names() + ["viafinger_hd__c53_1"])
    bad = plan.problems(unmet.rows(), repo=tmp_path)
    assert sorted(b.split(" is built")[0] for b in bad) == ["blocks mult8x8", "faults cmp42_x1_x4_swapped"], bad


def test_missing_or_garbled_plan(tmp_path):
    with pytest.raises(BadInput, match="the plan is missing"):
        plan.load(tmp_path / "none.yaml")
    bad = tmp_path / "bad.yaml"
    bad.write_text("cells: [ {name: x\n")
    with pytest.raises(BadInput, match="not YAML"):
        plan.load(bad)
    d = plan.load()
    for k in plan.KINDS:
        short = tmp_path / f"no_{k}.yaml"
        short.write_text(__import__("yaml").safe_dump({kk: v for kk, v in d.items() if kk != k}))
        with pytest.raises(BadInput, match=f"no `{k}` list"):
            plan.load(short)
    with pytest.raises(BadInput, match="without a name or a `what`"):
        plan.items(dict(d, blocks=[{"name": "b", "path": "block/b"}]))
    with pytest.raises(BadInput, match="planned twice"):
        plan.items(dict(d, faults=d["faults"] + d["faults"]))
