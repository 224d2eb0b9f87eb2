"""DRC gate: Magic drc(full) in the tapped two-row context and the kit's KLayout
deck (feol, beol, offgrid) = 0 on every cell; cases just past a rule fail,
the same at the exact rule pass."""
from __future__ import annotations

import pytest

import casekit
from viafinger import cells
from viafinger.signoff import context, drc


@pytest.mark.parametrize("cell", cells.names())
def test_cell_drc_clean_in_context(cell, cell_gds):
    run = casekit.paths.run_dir("drc", cell)
    m = drc.cell_in_context(cell_gds[cell], cell, run)
    assert m.count == 0, m.summary()
    k = drc.klayout_drc(run / f"ctx_{cell}.gds", f"ctx_{cell}", run)
    assert k.count == 0, k.summary()


@pytest.mark.parametrize("cell", cells.names())
def test_lone_cell_shows_tap_rules(cell, cell_gds):
    """The deck is live: a lone cell without taps fails nwell.4/LU.2/LU.3 (FACTS)."""
    run = casekit.paths.run_dir("drc_lone", cell)
    m = drc.magic_drc(cell_gds[cell], cell, run)
    rules = " ".join(r for r, _ in m.errors)
    assert "nwell.4" in rules and "LU.2" in rules and "LU.3" in rules, m.summary()


def _run_case(name: str, case: dict, kind: str):
    cname = f"case_{name}"
    gds = casekit.write(case, cname, kind)
    run = gds.parent
    m = drc.cell_in_context(gds, cname, run)
    k = drc.klayout_drc(run / f"ctx_{cname}.gds", f"ctx_{cname}", run)
    return m, k


@pytest.mark.parametrize("name,case", casekit.load("drc"), ids=lambda v: v if isinstance(v, str) else "")
def test_drc_cases(name, case):
    m, k = _run_case(name, case, "drc_case")
    if case["expect"] == "pass":
        assert m.count == 0, m.summary()
        assert k.count == 0, k.summary()
    else:
        assert any(case["magic_rule"] in r for r, _ in m.errors), m.summary()
        if case["klayout_rule"]:
            assert any(case["klayout_rule"] in r for r, _ in k.errors), k.summary()


def test_context_has_kit_neighbours(tmp_path, cell_gds):
    """The context really abuts kit cells on both rows (tap, inv_1, ours, ours mirrored, tap)."""
    import klayout.db as db
    cell = cells.names()[0]
    out = tmp_path / "ctx.gds"
    top = context.make_context(cell_gds[cell], cell, out)
    ly = db.Layout()
    ly.read(str(out))
    names = [ly.cell(i.cell_index).name for i in ly.cell(top).each_inst()]
    assert names.count(context.TAP) == 4 and names.count(context.KIT_NEIGHBOUR) == 2
    assert names.count(cell) == 4
