"""No copy of a kit cell: each registered cell XORed with every kit hd cell of its width in
R0, MX, MY and R180 on diff, poly, li1 and met1 (signoff/nocopy.py). A cell whose diff and
poly both XOR to nothing against a kit cell fails.  Cases (tests/cases/nocopy/): kit cells
read from the kit GDS at test time, turned and renamed to one of our names, must be caught
(also with a tiny li1 edit); our own cell with one small edit passes."""
from __future__ import annotations

import klayout.db as db
import pytest

import casekit
from viafinger import cells, kit
from viafinger.primitives import Canvas
from viafinger.signoff import nocopy

CASES = casekit.load("nocopy")


@pytest.mark.parametrize("cell", cells.names())
def test_cell_is_no_kit_copy(cell, cell_gds):
    r = nocopy.check_gds(cell_gds[cell], cell)
    assert r.ok, r.summary()
    # every kit cell of the width was compared in all four orientations
    assert len(r.matches) == len(r.compared) * len(nocopy.ORIENTATIONS)


def test_kit_index_widths_match_lef():
    """The width index: every kit GDS cell, each width from areaid.standardc equal to the
    kit LEF's SIZE wherever the LEF has the macro."""
    idx = nocopy.kit_cells_by_width()
    lef = nocopy._lef_sizes()
    ly = db.Layout()
    ly.read(str(kit.path("sc_gds")))
    names = {s.name: w for w, ss in idx.items() for s in ss}
    assert set(names) == {c.name for c in ly.each_cell()}
    checked = [n for n in names if n in lef]
    assert len(checked) > 400
    for n in checked:
        assert abs(names[n] * ly.dbu - lef[n]) < 1e-6, (n, names[n], lef[n])


def _orient(ly: db.Layout, c: db.Cell, orientation: str) -> None:
    """Turn a cell in place about its areaid.standardc box (written here again)."""
    b = c.bbox_per_layer(ly.layer(81, 4))
    t = {"R0": db.Trans(0, 0),
         "MX": db.Trans(db.Trans.M0, 0, b.bottom + b.top),
         "MY": db.Trans(db.Trans.M90, b.left + b.right, 0),
         "R180": db.Trans(db.Trans.R180, b.left + b.right, b.bottom + b.top)}[orientation]
    c.transform(t)
    assert c.bbox_per_layer(ly.layer(81, 4)) == b


def _case_layout(case: dict) -> tuple[db.Layout, str]:
    if "kit_cell" in case:
        ly, c = nocopy.kit_cell_renamed(case["kit_cell"], case["name"])
        _orient(ly, c, case.get("orientation", "R0"))
        cv = Canvas(ly, c)
        for e in case.get("edits", []):
            casekit.apply(cv, e)
        return ly, case["name"]
    cv = casekit.draw(case, case["cell"])
    return cv.ly, case["cell"]


@pytest.mark.parametrize("name,case", CASES, ids=lambda v: v if isinstance(v, str) else "")
def test_nocopy_cases(name, case):
    ly, cname = _case_layout(case)
    r = nocopy.check_layout(ly, cname)
    if case["expect"] == "pass":
        assert r.ok, r.summary()
        assert r.compared, "the case has kit cells of its width to be compared with"
        return
    assert not r.ok, r.summary()
    # caught in the orientation that undoes the case's turn (each is its own inverse)
    hit = [m for m in r.copies if m.kit_cell == case["copy_of"] and m.orientation == case.get("orientation", "R0")]
    assert len(hit) == 1, r.summary()
    for layer in nocopy.LAYERS:
        changed = layer in case.get("differs_on", [])
        assert (hit[0].xor_area[layer] > 0) == changed, (layer, str(hit[0]))
