"""The abutment context a cell is judged in (FACTS: a lone cell always fails
nwell.4/LU.2/LU.3; kit cells too):

    row 1 (flipped, shares the VPWR rail):  tap | kit inv_1 | cell | cell (mirrored) | tap
    row 0:                                  tap | kit inv_1 | cell | cell (mirrored) | tap

The kit cells are instantiated from the kit GDS as neighbours only.
"""
from __future__ import annotations

from pathlib import Path

import klayout.db as db

from .. import kit, tech
from ..template import H

TAP = "sky130_fd_sc_hd__tapvpwrvgnd_1"
KIT_NEIGHBOUR = "sky130_fd_sc_hd__inv_1"


def _copy_cell(dst: db.Layout, src: db.Layout, name: str) -> db.Cell:
    if dst.has_cell(name):
        return dst.cell(name)
    c = dst.create_cell(name)
    c.copy_tree(src.cell(name))
    return c


def make_context(cell_gds: Path, cell_name: str, out: Path, *, top: str | None = None) -> str:
    """Write the two-row tapped context around `cell_name` to `out`; returns the top name."""
    ly = db.Layout()
    ly.dbu = tech.DBU
    ours = db.Layout()
    ours.read(str(cell_gds))
    if not ours.has_cell(cell_name):
        from ..errors import ViafingerError
        raise ViafingerError(f"cell {cell_name} not found in {cell_gds}")
    kitly = db.Layout()
    kitly.read(str(kit.path("sc_gds")))
    tap = _copy_cell(ly, kitly, TAP)
    neighbour = _copy_cell(ly, kitly, KIT_NEIGHBOUR)
    cell = _copy_cell(ly, ours, cell_name)
    top = top or f"ctx_{cell_name}"
    tc = ly.create_cell(top)
    u = lambda v: int(round(v / tech.DBU))  # noqa: E731

    def width(c: db.Cell) -> int:
        # the cell box: outline 236/0, or areaid.sc 81/4 (the kit tap cell has no outline)
        for l, d in ((236, 0), (81, 4)):
            b = c.bbox_per_layer(ly.layer(l, d))
            if not b.empty():
                return b.width()
        raise ValueError(f"{c.name} has neither an outline nor areaid.sc")

    row = [(tap, False), (neighbour, False), (cell, False), (cell, True), (tap, False)]
    for flip_row in (False, True):
        x = 0
        for c, mirror in row:
            w = width(c)
            if not flip_row:
                t = db.Trans(db.Trans.M90, x + w, 0) if mirror else db.Trans(x, 0)
            else:
                # row above: mirrored about x, bottom edge on y = H (shared VPWR rail)
                t = db.Trans(db.Trans.R180, x + w, u(2 * H)) if mirror else db.Trans(db.Trans.M0, x, u(2 * H))
            tc.insert(db.CellInstArray(c.cell_index(), t))
            x += w
    out.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out))
    return top
