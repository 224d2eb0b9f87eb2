"""The primitive gallery: every registered primitive PCell alone, in a 3 x 3 array at the
minimum pitch the rules allow, and in a 3 x 3 array abutted where its shapes allow.

A primitive is registered by name with its default parameters (PRIMS); the gallery and its
tests take every registered one, so a new primitive joins without edits.

Pitches are computed, not typed:
- minimum pitch along an axis: the largest (extent + space) over the layers with a spacing
  rule between separate shapes (diffusion/tap, cuts, li1, met1, met2); implant and nwell
  gaps that this leaves under their spacing rule are closed (close_gaps), as a designer
  merges implants between neighbours;
- abutted: the primitive's own abutment pitch (ties end to end, rings sharing a side), or
  the minimum pitch along an axis where its shapes do not allow abutment (Tie.abut,
  Ring.abut, ViaStack: none: at its bounding box its cuts would sit under their spacing).
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

import klayout.db as db

from . import taps, tech
from .errors import BadInput
from .primitives import Canvas, um, via_stack

# layer -> the rule that spaces two separate shapes of it
SPACED = {"diff": "diff.space", "tap": "diff.space", "poly": "poly.space", "licon": "licon.space",
          "li": "li.space", "mcon": "mcon.space", "met1": "met1.space", "via": "via.space",
          "met2": "met2.space"}
# layers whose gaps under their spacing rule are filled after placement
CLOSED = {"nsdm": "implant.space", "psdm": "implant.space", "nwell": "nwell.space"}
GAP = 4.0          # um between gallery items (past every interaction distance but the tap reach)


@dataclass(frozen=True)
class PrimDef:
    name: str
    draw: Callable[[Canvas], object]      # draws at the origin; returns an object with .abut
    what: str


def _ring_opening() -> tuple:
    """A ring opening just large enough for the n ring's nwell hole (nwell.space), on the grid."""
    r = tech.rules()
    side = tech.snap_up(r["nwell.space"] + 2 * taps.ring_profile("n")["nwell"])
    return (0.0, 0.0, side, side)


PRIMS: dict[str, PrimDef] = {p.name: p for p in (
    PrimDef("ptap", lambda cv: taps.tie(cv, "p", contacts=3), "p+ substrate tie, 3 licons"),
    PrimDef("ntap", lambda cv: taps.tie(cv, "n", contacts=3), "n+ well tie in nwell, 3 licons"),
    PrimDef("well_tie", lambda cv: taps.well_tie(cv, contacts=3), "n+ tie with met1 pin VPWR"),
    PrimDef("stack_1x1", lambda cv: via_stack(cv, rows=1, cols=1), "li1-mcon-met1-via-met2, one cut each"),
    PrimDef("stack_2x3", lambda cv: via_stack(cv, rows=2, cols=3), "li1-mcon-met1-via-met2, 2 x 3 cuts"),
    PrimDef("stack_li_met1_1x2", lambda cv: via_stack(cv, frm="li", to="met1", rows=1, cols=2, dir="v"),
            "li1-mcon-met1, 1 x 2 cuts, enclosures along y"),
    PrimDef("ring_p", lambda cv: taps.guard_ring(cv, "p", _ring_opening()), "p+ guard ring in substrate"),
    PrimDef("ring_n", lambda cv: taps.guard_ring(cv, "n", _ring_opening()), "n+ guard ring in nwell"),
    PrimDef("ring_pn", lambda cv: taps.guard_ring(cv, "pn", _ring_opening()), "p+ ring inside an n+ ring"),
)}


def names() -> list[str]:
    return list(PRIMS)


def get(name: str) -> PrimDef:
    if name not in PRIMS:
        raise BadInput(f"unknown primitive {name!r}; known: {', '.join(PRIMS)}")
    return PRIMS[name]


def _extents(ly: db.Layout, cell: db.Cell) -> dict[str, tuple[float, float]]:
    out = {}
    for name in SPACED:
        li = ly.find_layer(*tech.LAYERS[name])
        if li is None:
            continue
        b = cell.dbbox_per_layer(li)
        if not b.empty():
            out[name] = (b.width(), b.height())
    return out


def min_pitch(ly: db.Layout, cell: db.Cell) -> tuple[float, float]:
    r = tech.rules()
    ext = _extents(ly, cell)
    px = max(w + r[SPACED[n]] for n, (w, _) in ext.items())
    py = max(h + r[SPACED[n]] for n, (_, h) in ext.items())
    return tech.snap_up(px), tech.snap_up(py)


def close_gaps(ly: db.Layout, cell: db.Cell) -> int:
    """Fill every gap under its spacing rule on the CLOSED layers of `cell` (flat); returns
    the number of fill polygons added."""
    r = tech.rules()
    added = 0
    for name, rule in CLOSED.items():
        li = ly.find_layer(*tech.LAYERS[name])
        if li is None:
            continue
        reg = db.Region(cell.begin_shapes_rec(li)).merged()
        if reg.is_empty():
            continue
        d = int(math.ceil(r[rule] / 2 / ly.dbu))
        closed = reg.sized(d).sized(-d)
        fill = closed - reg
        if not fill.is_empty():
            cell.shapes(li).insert(fill)
            added += fill.count()
    return added


@dataclass
class Item:
    prim: str
    mode: str                     # alone | min | abut
    pitch: tuple                  # (px, py) um
    box: tuple                    # placed box in the top cell (um)
    cell: str


@dataclass
class Gallery:
    gds: Path
    top: str
    items: list[Item] = field(default_factory=list)
    not_abutted: dict = field(default_factory=dict)     # prim -> why


def _prim_cell(ly: db.Layout, name: str):
    cv = Canvas(ly, ly.create_cell(f"prim_{name}"))
    obj = get(name).draw(cv)
    return cv.cell, obj


def array_cell(ly: db.Layout, name: str, nx: int, ny: int, mode: str,
               gap: tuple[str, float] | None = None) -> tuple[db.Cell, tuple]:
    """A flat cell holding nx x ny copies of primitive `name` at the pitch of `mode`
    ('min' or 'abut'; 'gap': along x, shapes of layer gap[0] gap[1] um apart), gaps closed;
    returns (cell, pitch)."""
    pc, obj = _prim_cell(ly, name)
    pmin = min_pitch(ly, pc)
    if mode == "gap":
        layer, g = gap
        b = pc.dbbox_per_layer(ly.find_layer(*tech.LAYERS[layer]))
        pitch = (tech.snap(b.width() + g), pmin[1])
    elif mode == "min":
        pitch = pmin
    elif mode == "abut":
        ab = getattr(obj, "abut", (None, None))
        pitch = tuple(a if a is not None else m for a, m in zip(ab, pmin))
    else:
        raise BadInput(f"unknown array mode {mode!r}")
    cell = ly.create_cell(f"{name}_{mode}_{nx}x{ny}")
    for i in range(nx):
        for j in range(ny):
            cell.insert(db.CellInstArray(pc.cell_index(), db.Trans(um(i * pitch[0]), um(j * pitch[1]))))
    cell.flatten(True)
    close_gaps(ly, cell)
    return cell, pitch


def abuttable(name: str) -> bool:
    ly = db.Layout()
    ly.dbu = tech.DBU
    _, obj = _prim_cell(ly, name)
    return any(a is not None for a in getattr(obj, "abut", (None, None)))


def make_gallery(out: Path, prims: list[str] | None = None, top: str = "viafinger_primitives") -> Gallery:
    """One GDS: per primitive, in a row, the primitive alone, its 3 x 3 array at the minimum
    pitch, and (where its shapes allow) its 3 x 3 array abutted; items GAP apart."""
    prims = prims or names()
    for p in prims:
        get(p)
    ly = db.Layout()
    ly.dbu = tech.DBU
    topc = ly.create_cell(top)
    g = Gallery(out, top)
    y = 0.0
    for p in prims:
        x = 0.0
        row_h = 0.0
        modes = [("alone", 1), ("min", 3)]
        if abuttable(p):
            modes.append(("abut", 3))
        else:
            g.not_abutted[p] = "its shapes do not abut: at its bounding box its cuts would sit under their spacing"
        for mode, n in modes:
            cell, pitch = array_cell(ly, p, n, n, "min" if mode == "alone" else mode)
            b = cell.dbbox()
            t = db.Trans(um(x - b.left), um(y - b.bottom))
            topc.insert(db.CellInstArray(cell.cell_index(), t))
            placed = b.moved(x - b.left, y - b.bottom)
            g.items.append(Item(p, mode, pitch, (placed.left, placed.bottom, placed.right, placed.top), cell.name))
            x = placed.right + GAP
            row_h = max(row_h, placed.height())
        y += row_h + GAP
    out.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out))
    return g


def attribute(errors: list[tuple[str, str]], items: list[Item], margin: float = 1.0,
              cells: list[str] | None = None) -> dict[int, list[str]]:
    """Each DRC error (rule, 'x1 y1 x2 y2' or a KLayout value) -> the item whose box grown by
    `margin` holds it, or whose cell it was found in (cells: per error, KLayout's deep mode
    reports a marker in its subcell's frame); index -1 for an error outside every item."""
    import re
    out: dict[int, list[str]] = {}
    by_cell = {it.cell: k for k, it in enumerate(items)}
    for n, (rule, where) in enumerate(errors):
        nums = [float(v) for v in re.findall(r"-?\d+(?:\.\d+)?", where or "")]
        idx = -1
        if cells and cells[n] in by_cell:
            idx = by_cell[cells[n]]
        elif len(nums) >= 2:
            xs, ys = nums[0::2], nums[1::2]
            for k, it in enumerate(items):
                x1, y1, x2, y2 = it.box
                if all(x1 - margin <= v <= x2 + margin for v in xs) and all(y1 - margin <= v <= y2 + margin for v in ys):
                    idx = k
                    break
        out.setdefault(idx, []).append(rule)
    return out


# -------------------------------------------------------- a guard ring around a placed cell

PIN_LAYERS = ("li", "met1")       # signal and supply pins copied up to the ringed cell


def ringed(cell: str, kind: str = "pn", net_n: str = "GR", name: str | None = None,
           box: tuple | None = None) -> tuple[Canvas, taps.Ring]:
    """A library cell placed in a guard ring, with what makes it a cell in a block: a well
    tie above its VPWR rail (strapped into the rail) and a p tie below its VGND rail
    (strapped into that one), as tap cells do in a row.  The ring goes around all of it at
    ring_opening(); the n ring of 'n' / 'pn' is its own net `net_n` (a met1 pin); a p ring
    sits on the substrate, which the p tie joins to VGND.  The cell's signal and supply pins
    are repeated at the top level (its bulk pins are VPWR's and VGND's there).  box: the
    ring's opening, refused when smaller than what the contents need."""
    from . import cells
    from .template import H
    cd = cells.get(cell)
    ly = db.Layout()
    ly.dbu = tech.DBU
    sub = Canvas(ly, ly.create_cell(cell))
    cd.build(sub)
    top = Canvas(ly, ly.create_cell(name or f"{cell}_ringed"))
    top.cell.insert(db.CellInstArray(sub.cell.cell_index(), db.Trans()))
    lb = taps.layer_boxes(ly, sub.cell)
    w = lb["outline"][2]
    t = taps.band()

    def reach(side: int, sign: int, skip: tuple) -> dict:
        ref = (0.0, 0.0, w, H)[side]
        return {k: sign * (b[side] - ref) for k, b in lb.items() if k not in skip}

    # well tie above: its nwell joins the cell's (no nwell spacing to it), everything else clear
    y_n = tech.snap(H + taps.ring_clearance("n", reach(3, 1, ("nwell",))))
    wt = taps.well_tie(top, x0=0.0, y0=y_n, length=w)
    if wt.boxes["nwell"][1] > lb["nwell"][3]:
        raise BadInput(f"{cell}: the well tie's nwell does not reach the cell's")
    # p tie below, its tap clear of the cell's nsdm and li rail
    y_p = tech.snap(0.0 - taps.ring_clearance("p", reach(1, -1, ())) - t)
    pt = taps.tie(top, "p", x0=0.0, y0=y_p, length=w, met1=True)
    # straps: each tie's met1 into its rail
    rails = {n: b for n, b in _pins(ly, sub.cell, "met1")}
    if not {"VPWR", "VGND"} <= set(rails):
        raise BadInput(f"{cell} has no met1 VPWR and VGND rail pins to strap its ties into")
    # each strap from the middle of the rail to the middle of its tie's met1
    mid = lambda b: (b[1] + b[3]) / 2          # noqa: E731
    top.rect("met1", 0.0, mid(rails["VPWR"]), w, mid(wt.boxes["met1"]))
    top.rect("met1", 0.0, mid(pt.boxes["met1"]), w, mid(rails["VGND"]))
    for layer in PIN_LAYERS:
        for net, b in _pins(ly, sub.cell, layer):
            top.pin(net, layer, *b)
    contents = taps.layer_boxes(ly, top.cell)
    if box is not None:
        taps.check_fits(kind, box, contents)
    ring = taps.guard_ring(top, kind, box or taps.ring_opening(kind, contents), net=None,
                           net_n=net_n if kind == "pn" else None)
    if kind == "n":
        top.pin(net_n, "met1", *ring.boxes["met1"][-4])
    return top, ring


def _pins(ly: db.Layout, cell: db.Cell, layer: str) -> list[tuple[str, tuple]]:
    """(net, pin box) of each labelled pin shape of `cell` on `layer`."""
    pin = ly.find_layer(*tech.LAYERS[f"{layer}.pin"])
    lab = ly.find_layer(*tech.LAYERS[f"{layer}.label"])
    out = []
    if pin is None or lab is None:
        return out
    texts = [s for s in cell.shapes(lab).each() if s.is_text()]
    for s in cell.shapes(pin).each():
        b = s.dbbox()
        names = [tx.text_string for tx in texts if b.contains(tx.dtext.trans.disp.to_p())]
        if len(names) == 1:
            out.append((names[0], (b.left, b.bottom, b.right, b.top)))
    return out
