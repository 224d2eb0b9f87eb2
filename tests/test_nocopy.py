"""No copy of a kit cell: each registered cell XORed with every kit hd cell within one site of
its width and every kit cell of its device extent, in R0, MX, MY and R180 on diff, poly, li1
and met1, aligned on the device extent (signoff/nocopy.py). A cell whose diff and poly both
XOR to nothing against a kit cell fails.  Cases (tests/cases/nocopy/): kit cells
read from the kit GDS at test time, turned and renamed to one of our names, must be caught
(also with a tiny li1 edit); our own cell with one small edit passes."""
from __future__ import annotations

import re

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
    # every kit cell within one site of the width, each once, was compared in all four orientations
    w = round(r.width_um / nocopy.tech.DBU)
    near = {k.name for kw, ks in nocopy.kit_cells_by_width().items() if abs(kw - w) <= nocopy.WIDTH_WINDOW for k in ks}
    assert near and near <= set(r.compared) and len(r.compared) == len(set(r.compared))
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


def test_summary_names_the_least_diff_and_poly_xor_in_both_orders():
    """Result.summary's nearest kit cell: the least diff + poly XOR over the matches, whichever
    order they come in (li1 and met1 not counted: the nearest by li1 alone is another)."""
    near = nocopy.Match("kit_near", "MX", {"diff": 0.01, "poly": 0.02, "li1": 5.0, "met1": 5.0})
    mid = nocopy.Match("kit_mid", "R0", {"diff": 0.02, "poly": 0.02, "li1": 0.0, "met1": 0.0})
    far = nocopy.Match("kit_far", "MY", {"diff": 0.5, "poly": 0.4, "li1": 0.0, "met1": 0.0})
    for order in ([near, mid, far], [far, mid, near], [mid, near, far], [far, near, mid]):
        r = nocopy.Result("ours", 1.38, ["kit_near", "kit_mid", "kit_far"], order, [])
        assert r.ok
        assert r.summary().endswith(f"; nearest {near}"), (order, r.summary())


def _box_redrawn(ly: db.Layout, c: db.Cell, left: int = 0, right: int = 0) -> None:
    """The cell box layers (areaid.standardc and the outline) of `c` moved out by `left` and
    `right` dbu at their left and right edges."""
    from viafinger import tech
    for name in ("areaid.sc", "outline"):
        li = ly.find_layer(*tech.LAYERS[name])
        if li is None:
            continue
        for sh in list(c.shapes(li).each()):
            b = sh.box
            sh.box = db.Box(b.left - left, b.bottom, b.right + right, b.top)


def test_garbled_input_is_an_error(cell_gds, tmp_path):
    """The GDS missing, the cell not in it, a cell with neither areaid.standardc nor an
    outline, with no diff and no poly, or whose cell box is within one site of no kit cell
    and whose device extent is no kit cell's (our inv_1's box 40 sites wide), a kit cell
    asked for that the kit does not have: each an error naming the file or cell and what is
    missing. A kit copy with its cell box garbled is compared and caught, never passed: kit
    inv_1 renamed with its areaid.standardc one grid step wider (1.385 um, no kit cell's
    width) in R0, and kit inv_1 mirrored (MY) with its box one site wider on the left (the
    4-site kit cells' width, its shapes off their alignment with the box)."""
    from viafinger import tech
    from viafinger.errors import ViafingerError
    cell = "viafinger_hd__inv_1"
    with pytest.raises(ViafingerError, match="is missing"):
        nocopy.check_gds(tmp_path / "absent.gds", cell)
    with pytest.raises(ViafingerError, match="cell viafinger_hd__nosuch_1 not found"):
        nocopy.check_gds(cell_gds[cell], "viafinger_hd__nosuch_1")
    ly = db.Layout()
    ly.read(str(cell_gds[cell]))
    for name in ("areaid.sc", "outline"):
        ly.cell(cell).shapes(ly.find_layer(*tech.LAYERS[name])).clear()
    with pytest.raises(ViafingerError, match="neither areaid.standardc 81/4 nor an outline"):
        nocopy.check_layout(ly, cell)
    ly = db.Layout()
    ly.read(str(cell_gds[cell]))
    for name in ("diff", "poly"):
        ly.cell(cell).shapes(ly.find_layer(*tech.LAYERS[name])).clear()
    with pytest.raises(ViafingerError, match=f"{cell} has no diff 65/20 and no poly 66/20"):
        nocopy.check_layout(ly, cell)
    ly = db.Layout()
    ly.read(str(cell_gds[cell]))
    _box_redrawn(ly, ly.cell(cell), right=37 * round(nocopy.SITE / tech.DBU))
    wide = tmp_path / "inv_1_40_sites.gds"
    ly.write(str(wide))
    assert nocopy.shapes_of(ly, ly.cell(cell)).width == 40 * nocopy.WIDTH_WINDOW
    with pytest.raises(ViafingerError, match=re.escape(f"{wide}: {cell}: no kit cell within one site of its width "
                                                       "(18.400 um) nor of its device extent: compared with nothing")):
        nocopy.check_gds(wide, cell)
    with pytest.raises(ViafingerError, match="no cell sky130_fd_sc_hd__nosuch_1"):
        nocopy.kit_cell_renamed("sky130_fd_sc_hd__nosuch_1", cell)
    for orientation, left, right in (("R0", 0, 5), ("MY", nocopy.WIDTH_WINDOW, 0)):
        ly, c = nocopy.kit_cell_renamed("sky130_fd_sc_hd__inv_1", cell)
        _orient(ly, c, orientation)
        _box_redrawn(ly, c, left=left, right=right)
        r = nocopy.check_layout(ly, cell)
        assert not r.ok, (orientation, r.summary())
        hit = [m for m in r.copies if m.kit_cell == "sky130_fd_sc_hd__inv_1" and m.orientation == orientation]
        assert len(hit) == 1 and all(v == 0.0 for v in hit[0].xor_area.values()), (orientation, r.summary())
