"""The abutment context a cell is judged in (FACTS: a lone cell always fails
nwell.4/LU.2/LU.3; kit cells too):

    row 1 (flipped, shares the VPWR rail):  tap | kit inv_1 | cell | cell (mirrored) | tap
    row 0:                                  tap | kit inv_1 | cell | cell (mirrored) | tap

The kit cells are instantiated from the kit GDS as neighbours only.  Each instance sits
on its cell box (outline 236/0, or areaid.standardc 81/4 for the kit cells), abutting its
neighbours without gap or overlap; "mirrored" is M90 about the instance's own box, and the
row above is the row below flipped (M0) about y = H, so both rows share the VPWR rail.
`check_context` reads a written context back and lists every way it differs from that.
"""
from __future__ import annotations

from pathlib import Path

import klayout.db as db

from .. import kit, tech
from ..errors import ViafingerError
from ..template import H

TAP = "sky130_fd_sc_hd__tapvpwrvgnd_1"
KIT_NEIGHBOUR = "sky130_fd_sc_hd__inv_1"

# (cell, mirrored) left to right; None stands for the cell being judged
ROW = ((TAP, False), (KIT_NEIGHBOUR, False), (None, False), (None, True), (TAP, False))


def _u(v: float) -> int:
    return int(round(v / tech.DBU))


def _copy_cell(dst: db.Layout, src: db.Layout, name: str) -> db.Cell:
    if dst.has_cell(name):
        return dst.cell(name)
    c = dst.create_cell(name)
    c.copy_tree(src.cell(name))
    return c


def cell_box(ly: db.Layout, c: db.Cell) -> db.Box:
    """The cell box: outline 236/0, or areaid.sc 81/4 (the kit tap cell has no outline)."""
    for name in ("outline", "areaid.sc"):
        li = ly.find_layer(*tech.LAYERS[name])
        if li is None:
            continue
        b = c.bbox_per_layer(li)
        if not b.empty():
            return b
    raise ViafingerError(f"{c.name} has neither an outline nor areaid.sc")


def placement(box: db.Box, x: int, flip_row: bool, mirror: bool) -> db.Trans:
    """The transformation that puts a cell box at x in row 0 or the flipped row 1."""
    w = box.width()
    if not flip_row:
        t = db.Trans(db.Trans.M90, x + w, 0) if mirror else db.Trans(x, 0)
    else:
        # row above: mirrored about x, bottom edge on y = H (shared VPWR rail)
        t = db.Trans(db.Trans.R180, x + w, _u(2 * H)) if mirror else db.Trans(db.Trans.M0, x, _u(2 * H))
    # the box's own lower left at the origin first
    return t * db.Trans(-box.left, -box.bottom)


def make_context(cell_gds: Path, cell_name: str, out: Path, *, top: str | None = None,
                 mirror_second: bool = True) -> str:
    """Write the two-row tapped context around `cell_name` to `out`; returns the top name.

    mirror_second=False places the second copy unmirrored: a wrong context, used only by
    the case that proves check_context rejects it."""
    ly = db.Layout()
    ly.dbu = tech.DBU
    ours = db.Layout()
    ours.read(str(cell_gds))
    if not ours.has_cell(cell_name):
        raise ViafingerError(f"cell {cell_name} not found in {cell_gds}")
    cell = _copy_cell(ly, ours, cell_name)
    top = top or f"ctx_{cell_name}"
    place_context(ly, cell, top, mirror_second=mirror_second)
    out.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out))
    return top


def place_context(ly: db.Layout, cell: db.Cell, top: str, *, mirror_second: bool = True,
                  kitly: db.Layout | None = None) -> db.Cell:
    """The two tapped rows around `cell` (already in `ly`) as a new cell `top` of `ly`; the kit
    cells are copied from the kit GDS (or `kitly`) once per layout."""
    if kitly is None:
        kitly = db.Layout()
        kitly.read(str(kit.path("sc_gds")))
    cells = {TAP: _copy_cell(ly, kitly, TAP), KIT_NEIGHBOUR: _copy_cell(ly, kitly, KIT_NEIGHBOUR), None: cell}
    tc = ly.create_cell(top)
    for flip_row in (False, True):
        x = 0
        for k, (name, mirror) in enumerate(ROW):
            c = cells[name]
            if k == 3 and not mirror_second:
                mirror = False
            b = cell_box(ly, c)
            tc.insert(db.CellInstArray(c.cell_index(), placement(b, x, flip_row, mirror)))
            x += b.width()
    return tc


_ORIENT = {getattr(db.Trans, n).rot: n for n in ("R0", "R90", "R180", "R270", "M0", "M45", "M90", "M135")}


def _rail_labels(ly: db.Layout, c: db.Cell) -> list[tuple[str, db.Point]]:
    li = ly.find_layer(*tech.LAYERS["met1.label"])
    if li is None:
        return []
    return [(s.text.string, db.Point(s.text.x, s.text.y)) for s in c.shapes(li).each()
            if s.is_text() and s.text.string in ("VPWR", "VGND")]


def check_context(gds: Path, top: str, cell_name: str) -> list[str]:
    """Every way the context in `gds` differs from ROW on two rows sharing the VPWR rail
    (empty: the context is right).  Checked per instance: the cell, its orientation, its
    placed cell box (abutting, no gap or overlap), and its rail labels (VPWR on y = H,
    VGND on y = 0 and y = 2H)."""
    ly = db.Layout()
    ly.read(str(gds))
    if not ly.has_cell(top):
        return [f"no top cell {top} in {gds}"]
    insts = []
    problems = []
    for inst in ly.cell(top).each_inst():
        if inst.is_regular_array() and inst.size() > 1:
            problems.append(f"{ly.cell(inst.cell_index).name}: an array of {inst.size()}, expected single instances")
        c = ly.cell(inst.cell_index)
        insts.append((c, inst.trans, cell_box(ly, c).transformed(inst.trans)))
    want_n = 2 * len(ROW)
    if len(insts) != want_n:
        problems.append(f"{len(insts)} instances, expected {want_n}")
    h = _u(H)
    rows = {0: [], 1: []}
    for c, t, b in insts:
        r = 0 if b.bottom == 0 else 1 if b.bottom == h else None
        if r is None or b.height() != h:
            problems.append(f"{c.name} at {b} is on neither row (0..{H} or {H}..{2 * H})")
            continue
        rows[r].append((c, t, b))
    for r, placed in rows.items():
        placed.sort(key=lambda p: p[2].left)
        names = [c.name for c, _, _ in placed]
        want = [n or cell_name for n, _ in ROW]
        if names != want:
            problems.append(f"row {r}: cells {names}, expected {want}")
            continue
        x = 0
        for k, ((c, t, b), (_, mirror)) in enumerate(zip(placed, ROW)):
            what = f"row {r} place {k} ({c.name})"
            if b.left != x:
                problems.append(f"{what}: left edge {b.left * tech.DBU:.3f}, expected {x * tech.DBU:.3f} "
                                f"({'gap' if b.left > x else 'overlap'})")
            want_t = placement(cell_box(ly, c), b.left, r == 1, mirror)
            if t.rot != want_t.rot:
                problems.append(f"{what}: orientation {_ORIENT[t.rot]}, expected "
                                f"{_ORIENT[want_t.rot]} ({'mirrored' if mirror else 'not mirrored'}"
                                f"{', row flipped' if r else ''})")
            elif t != want_t:
                problems.append(f"{what}: placed {t}, expected {want_t} (not on its own box)")
            for name, p in _rail_labels(ly, c):
                y = t.trans(p).y
                ok = {"VPWR": (h,), "VGND": (0, 2 * h)}[name]
                if y not in ok:
                    problems.append(f"{what}: {name} rail at y = {y * tech.DBU:.3f}, expected "
                                    + " or ".join(f"{v * tech.DBU:.2f}" for v in ok))
            x = b.right
    return problems
