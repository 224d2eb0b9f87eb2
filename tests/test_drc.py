"""DRC gate: Magic drc(full) in the tapped two-row context and the kit's KLayout
deck (feol, beol, offgrid) = 0 on every cell; cases just past a rule fail,
the same at the exact rule pass.  The context itself is checked by placement
(context.check_context); a case builds it wrong and must be rejected."""
from __future__ import annotations

import pytest

import casekit
from viafinger import cells
from viafinger.signoff import context, drc


@pytest.mark.parametrize("cell", cells.names())
def test_cell_drc_clean_in_context(cell, cell_gds):
    run = casekit.paths.run_dir("drc", cell)
    m = drc.cell_in_context(cell_gds[cell], cell, run)
    assert context.check_context(run / f"ctx_{cell}.gds", f"ctx_{cell}", cell) == []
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
    return gds, m, k


TAP_RULES = ("nwell.4", "LU.2", "LU.3")    # what every lone cell fails (FACTS)
DRC_CASES = [c for c in casekit.load("drc") if "context" not in c[1]]
CONTEXT_CASES = [c for c in casekit.load("drc") if "context" in c[1]]


@pytest.mark.parametrize("name,case", DRC_CASES, ids=lambda v: v if isinstance(v, str) else "")
def test_drc_cases(name, case):
    gds, m, k = _run_case(name, case, "drc_case")
    if case.get("alone") == "clean":
        # clean alone: the lone cell fails the tap rules only (nothing of the case's own)
        a = drc.magic_drc(gds, gds.stem, gds.parent)
        assert a.count and all(any(t in r for t in TAP_RULES) for r, _ in a.errors), a.summary()
    if case["expect"] == "pass":
        assert m.count == 0, m.summary()
        assert k.count == 0, k.summary()
    else:
        assert any(case["magic_rule"] in r for r, _ in m.errors), m.summary()
        if case["klayout_rule"]:
            assert any(case["klayout_rule"] in r for r, _ in k.errors), k.summary()


def _rows(ly, top):
    """{row: [(cell name, orientation name, placed box in um)]} left to right."""
    import klayout.db as db
    names = {getattr(db.Trans, n).rot: n for n in ("R0", "M0", "M90", "R180")}
    rows = {}
    for i in ly.cell(top).each_inst():
        c = ly.cell(i.cell_index)
        b = context.cell_box(ly, c).transformed(i.trans).to_dtype(ly.dbu)
        rows.setdefault(round(b.bottom, 3), []).append((c.name, names.get(i.trans.rot, "other"), b))
    return {k: sorted(v, key=lambda e: e[2].left) for k, v in sorted(rows.items())}


def test_context_has_kit_neighbours(tmp_path, cell_gds):
    """The context abuts kit cells on both rows: tap | kit inv_1 | ours | ours mirrored (M90
    about its own box) | tap, no gap, no overlap, the upper row flipped (M0) on the shared
    VPWR rail.  Read back here from the GDS, independently of check_context, then checked
    by check_context too."""
    import klayout.db as db
    from viafinger.template import H
    for cell in cells.names():
        out = tmp_path / f"ctx_{cell}.gds"
        top = context.make_context(cell_gds[cell], cell, out)
        ly = db.Layout()
        ly.read(str(out))
        rows = _rows(ly, top)
        assert sorted(rows) == [0.0, H], rows
        for y0, row in rows.items():
            flipped = y0 == H
            want = [(context.TAP, "M0" if flipped else "R0"), (context.KIT_NEIGHBOUR, "M0" if flipped else "R0"),
                    (cell, "M0" if flipped else "R0"), (cell, "R180" if flipped else "M90"),
                    (context.TAP, "M0" if flipped else "R0")]
            assert [(n, o) for n, o, _ in row] == want, (y0, row)
            x = 0.0
            for n, _, b in row:
                assert abs(b.left - x) < 1e-6 and abs(b.bottom - y0) < 1e-6 and abs(b.height() - H) < 1e-6, (n, b, x)
                x = b.right
        assert context.check_context(out, top, cell) == []


def test_context_checker_rejects_shifted_instance(tmp_path, cell_gds):
    """One instance 0.005 um (one grid step) off its place: a gap on one side, an overlap on
    the other; the checker names both."""
    import klayout.db as db
    cell = cells.names()[0]
    out = tmp_path / "ctx.gds"
    top = context.make_context(cell_gds[cell], cell, out)
    ly = db.Layout()
    ly.read(str(out))
    for i in ly.cell(top).each_inst():
        if ly.cell(i.cell_index).name == cell and i.trans.rot == db.Trans.R0.rot:
            i.transform(db.Trans(5, 0))
            break
    ly.write(str(out))
    problems = context.check_context(out, top, cell)
    assert any("gap" in p for p in problems) and any("overlap" in p for p in problems), problems


@pytest.mark.parametrize("name,case", CONTEXT_CASES, ids=lambda v: v if isinstance(v, str) else "")
def test_context_cases(name, case, tmp_path, cell_gds):
    """A context built wrong on purpose (make_context's case-only parameters): rejected."""
    assert case["expect"] == "fail"
    for cell in cells.names():
        out = tmp_path / f"ctx_{cell}.gds"
        top = context.make_context(cell_gds[cell], cell, out, **case["context"])
        problems = context.check_context(out, top, cell)
        assert problems and any(case["context_error"] in p for p in problems), (cell, problems)
