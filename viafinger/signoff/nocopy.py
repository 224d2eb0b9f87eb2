"""No copy of a kit cell: each of our cells XORed with the kit hd cells near its width and
those of its device extent.

A cell is compared, in all four orientations (R0, MX, MY, R180), on diff (65/20), poly
(66/20), li1 (67/20) and met1 (68/20), with klayout.db Regions, with every cell of the kit
GDS whose cell box is within one site of its own width (either way) and every kit cell whose
device extent (the bounding box of diff and poly together) has the same width and height.
A cell whose diff AND poly both XOR to nothing against some kit cell in some orientation is
a copy of that kit cell (li1 and met1 are reported beside it: a copy with its wiring redrawn
is still a copy).

The layers are aligned on the device extent, not on the cell box: each cell's shapes are
moved so that the lower left of its diff and poly bounding box is at (0, 0), and each
orientation mirrors about that box.  A copy of a kit cell has the kit cell's diff and poly
and so its device extent, whatever its cell box or outline: it is compared with that kit
cell and caught with a box or outline redrawn, moved or of a width no kit cell has.  A cell
compared with no kit cell, or with no diff and no poly, is an error, never a pass.

The cell box is areaid.standardc (81/4), else the outline (236/0); a kit cell without
81/4 takes its width from the kit LEF's SIZE.  The kit GDS is read once per process and its
cells are indexed by width and by device extent (cached).  A kit cell without a box is
placed at the origin with the LEF width and the template height.
"""
from __future__ import annotations

import functools
import re
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from .. import kit, tech
from ..errors import ViafingerError
from ..template import H, SITE

LAYERS: dict[str, tuple[int, int]] = {
    "diff": tech.LAYERS["diff"],
    "poly": tech.LAYERS["poly"],
    "li1": tech.LAYERS["li"],
    "met1": tech.LAYERS["met1"],
}
COPY_LAYERS = ("diff", "poly")          # both empty after XOR: a copy
ORIENTATIONS = ("R0", "MX", "MY", "R180")
_BOX_LAYERS = (tech.LAYERS["areaid.sc"], tech.LAYERS["outline"])
WIDTH_WINDOW = int(round(SITE / tech.DBU))      # kit cells within one site of our width (dbu)


@dataclass(frozen=True)
class Shapes:
    """One cell's layers, moved so that its device extent (the bounding box of diff and poly)
    starts at (0, 0)."""
    name: str
    width: int                       # cell box, dbu
    height: int                      # cell box, dbu
    device: tuple                    # (width, height) of the device extent, dbu; (0, 0): no diff, no poly
    regions: dict = field(hash=False, compare=False)   # layer name -> merged db.Region


@dataclass(frozen=True)
class Match:
    kit_cell: str
    orientation: str
    xor_area: dict                    # layer name -> XOR area in um^2 (0.0: identical)

    @property
    def is_copy(self) -> bool:
        return all(self.xor_area[k] == 0.0 for k in COPY_LAYERS)

    def __str__(self) -> str:
        return (f"{self.kit_cell} ({self.orientation}): "
                + ", ".join(f"{k} XOR {v:.4f} um2" for k, v in self.xor_area.items()))


@dataclass
class Result:
    cell: str
    width_um: float
    compared: list[str]               # kit cells within one site of its width or of its device extent
    matches: list[Match]              # every (kit cell, orientation) compared
    copies: list[Match]               # those whose diff and poly XOR to nothing

    @property
    def ok(self) -> bool:
        return not self.copies

    def summary(self) -> str:
        if self.copies:
            return (f"{self.cell} is a copy of a kit cell (diff and poly XOR to nothing): "
                    + "; ".join(str(m) for m in self.copies))
        best = min(self.matches, key=lambda m: m.xor_area["diff"] + m.xor_area["poly"], default=None)
        return (f"{self.cell} ({self.width_um:.2f} um) against {len(self.compared)} kit cells within one site of "
                f"its width or of its device extent"
                + (f"; nearest {best}" if best else ""))


def _box(ly: db.Layout, cell: db.Cell) -> db.Box | None:
    for l, d in _BOX_LAYERS:
        li = ly.find_layer(l, d)
        if li is None:
            continue
        b = db.Region(cell.begin_shapes_rec(li)).bbox()
        if not b.empty():
            return b
    return None


def shapes_of(ly: db.Layout, cell: db.Cell, lef_width_um: float | None = None) -> Shapes:
    """The cell's compared layers, merged, with the device extent's lower left at (0, 0)
    (no diff and no poly: the cell box's)."""
    b = _box(ly, cell)
    if b is None:
        if lef_width_um is None:
            raise ViafingerError(f"{cell.name} has neither areaid.standardc 81/4 nor an outline 236/0")
        b = db.Box(0, 0, int(round(lef_width_um / ly.dbu)), int(round(H / ly.dbu)))
    scale = ly.dbu / tech.DBU
    if abs(scale - 1.0) > 1e-9:
        raise ViafingerError(f"{cell.name}: database unit {ly.dbu} um, expected {tech.DBU}")
    regions = {}
    for name, (l, d) in LAYERS.items():
        li = ly.find_layer(l, d)
        r = db.Region() if li is None else db.Region(cell.begin_shapes_rec(li))
        regions[name] = r.merged()
    dev = (regions["diff"] + regions["poly"]).bbox()
    at = b if dev.empty() else dev
    move = db.Trans(-at.left, -at.bottom)
    regions = {k: r.transformed(move) for k, r in regions.items()}
    return Shapes(cell.name, b.width(), b.height(), (0, 0) if dev.empty() else (dev.width(), dev.height()), regions)


def oriented(s: Shapes, orientation: str) -> dict:
    """The regions in one orientation, mirrored/rotated about the device extent (it stays put)."""
    w, h = s.device
    t = {"R0": db.Trans(db.Trans.R0, 0, 0),
         "MX": db.Trans(db.Trans.M0, 0, h),       # mirror at the x axis: y -> h - y
         "MY": db.Trans(db.Trans.M90, w, 0),      # mirror at the y axis: x -> w - x
         "R180": db.Trans(db.Trans.R180, w, h)}[orientation]
    return {k: r.transformed(t) for k, r in s.regions.items()}


def _lef_sizes() -> dict[str, float]:
    text = kit.path("sc_lef").read_text()
    return {m.group(1): float(m.group(2))
            for m in re.finditer(r"^MACRO\s+(\S+)(?:(?!^END\s).)*?^\s*SIZE\s+([\d.]+)\s+BY", text, re.S | re.M)}


@functools.lru_cache(maxsize=1)
def kit_cells_by_width() -> dict[int, tuple[Shapes, ...]]:
    """Every cell of the kit hd GDS, read once per process, indexed by width (dbu)."""
    gds = kit.path("sc_gds")
    ly = db.Layout()
    ly.read(str(gds))
    lef = None
    by: dict[int, list[Shapes]] = {}
    for c in ly.each_cell():
        if _box(ly, c) is None:
            lef = lef if lef is not None else _lef_sizes()
            if c.name not in lef:
                continue            # a sub-cell with no box of its own (none in this kit)
            s = shapes_of(ly, c, lef[c.name])
        else:
            s = shapes_of(ly, c)
        by.setdefault(s.width, []).append(s)
    if not by:
        raise ViafingerError(f"no cells with a cell box in {gds}")
    return {w: tuple(v) for w, v in by.items()}


@functools.lru_cache(maxsize=1)
def kit_cells_by_device() -> dict[tuple, tuple[Shapes, ...]]:
    """The kit cells of kit_cells_by_width() indexed by device extent (width, height in dbu);
    the cells without diff and poly are left out."""
    by: dict[tuple, list[Shapes]] = {}
    for w in sorted(kit_cells_by_width()):
        for k in kit_cells_by_width()[w]:
            if k.device != (0, 0):
                by.setdefault(k.device, []).append(k)
    return {d: tuple(v) for d, v in by.items()}


def _area_um2(r: db.Region) -> float:
    return r.area() * tech.DBU * tech.DBU


def candidates(ours: Shapes) -> list[Shapes]:
    """The kit cells `ours` is compared with: those whose cell box is within one site of its
    width (either way), then those of its device extent, each once."""
    by_w = kit_cells_by_width()
    near = [k for w in sorted(by_w) if abs(w - ours.width) <= WIDTH_WINDOW for k in by_w[w]]
    seen = {k.name for k in near}
    return near + [k for k in kit_cells_by_device().get(ours.device, ()) if k.name not in seen]


def compare(ours: Shapes) -> Result:
    if ours.device == (0, 0):
        raise ViafingerError(f"{ours.name} has no diff {LAYERS['diff'][0]}/{LAYERS['diff'][1]} and no poly "
                             f"{LAYERS['poly'][0]}/{LAYERS['poly'][1]}: nothing to compare with the kit cells")
    kits = candidates(ours)
    if not kits:
        raise ViafingerError(f"{ours.name}: no kit cell within one site of its width ({ours.width * tech.DBU:.3f} um) "
                             f"nor of its device extent: compared with nothing")
    matches, copies = [], []
    views = {o: oriented(ours, o) for o in ORIENTATIONS}
    for k in kits:
        for o, regs in views.items():
            xa = {}
            for name in LAYERS:
                xa[name] = _area_um2(regs[name] ^ k.regions[name])
            m = Match(k.name, o, xa)
            matches.append(m)
            if m.is_copy:
                copies.append(m)
    return Result(ours.name, ours.width * tech.DBU, [k.name for k in kits], matches, copies)


def check_layout(ly: db.Layout, cell_name: str) -> Result:
    if not ly.has_cell(cell_name):
        raise ViafingerError(f"cell {cell_name} not found in the layout")
    return compare(shapes_of(ly, ly.cell(cell_name)))


def check_gds(gds: Path, cell_name: str) -> Result:
    """Compare `cell_name` of `gds` with the kit cells near its width and of its device
    extent (an error names the file)."""
    gds = Path(gds)
    if not gds.exists():
        raise ViafingerError(f"{gds} is missing: build the GDS first (python -m viafinger gds)")
    ly = db.Layout()
    ly.read(str(gds))
    try:
        return check_layout(ly, cell_name)
    except ViafingerError as e:
        raise ViafingerError(f"{gds}: {e}") from e


def kit_cell_renamed(kit_cell: str, new_name: str) -> tuple[db.Layout, db.Cell]:
    """A kit cell read from the kit GDS, flattened, under one of our names (for the cases)."""
    src = db.Layout()
    src.read(str(kit.path("sc_gds")))
    if not src.has_cell(kit_cell):
        raise ViafingerError(f"no cell {kit_cell} in {kit.path('sc_gds')}")
    ly = db.Layout()
    ly.dbu = src.dbu
    c = ly.create_cell(new_name)
    c.copy_tree(src.cell(kit_cell))
    c.flatten(True)
    return ly, c
