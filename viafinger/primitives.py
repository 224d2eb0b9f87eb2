"""Primitive PCells: the only things cells are drawn from.

Everything here draws with klayout.db into a Canvas (a layout and a cell);
coordinates are in um and snapped to the 0.005 um grid; rule values come from
tech.rule() (PDKMaster, with tech.OVERRIDES).

- fet():          fingered sky130_fd_pr__nfet_01v8 / pfet_01v8_hvt, shared
                  source/drain diffusion, inner series nodes optionally uncontacted
- poly_contact(): gate contact on poly (licon + poly pad + npc + li pad)
- stack():        the via stack between two layers (licon/mcon/via)
- Pen:            the textbook's wire (Figure 2-33): a pen that lays material
                  on a layer as it moves; a layer change drops the via stack.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field
from typing import Iterable, Sequence

import klayout.db as db

from . import tech
from .errors import BadInput
from .tech import snap

MAX_FINGERS = 6             # the FET PCell's range (CLI, LVS test cell)
MAX_STRIP = 40              # fingers of one diffusion strip drawn by the generator

# Conductor layers in stack order; a via layer sits between each neighbour pair.
_ORDER = ["diff", "li", "met1", "met2"]
_VIA_BETWEEN = {("diff", "li"): "licon", ("poly", "li"): "licon",
                ("li", "met1"): "mcon", ("met1", "met2"): "via"}
_DIFFS = ("ndiff", "pdiff", "diff")


def um(x: float) -> int:
    return int(round(x / tech.DBU))


class Canvas:
    """A cell being drawn: rect/label helpers by layer name."""

    def __init__(self, ly: db.Layout, cell: db.Cell):
        self.ly, self.cell = ly, cell

    @classmethod
    def new(cls, name: str) -> "Canvas":
        ly = db.Layout()
        ly.dbu = tech.DBU
        return cls(ly, ly.create_cell(name))

    def li_(self, name: str) -> int:
        l, d = tech.LAYERS[name]
        return self.ly.layer(l, d)

    def rect(self, layer: str, x1: float, y1: float, x2: float, y2: float) -> db.Box:
        if layer in _DIFFS:
            layer = "diff"
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        b = db.Box(um(x1), um(y1), um(x2), um(y2))
        self.cell.shapes(self.li_(layer)).insert(b)
        return b

    def label(self, layer: str, text: str, x: float, y: float) -> None:
        self.cell.shapes(self.li_(layer)).insert(db.Text(text, db.Trans(um(snap(x)), um(snap(y)))))

    def pin(self, net: str, layer: str, x1: float, y1: float, x2: float, y2: float) -> None:
        """A pin: pin shape (layer/16) and label (layer/5) at its centre."""
        self.rect(f"{layer}.pin", x1, y1, x2, y2)
        self.label(f"{layer}.label", net, (x1 + x2) / 2, (y1 + y2) / 2)

    def write(self, path) -> None:
        self.ly.write(str(path))


# --------------------------------------------------------------------------- FET


@dataclass
class Column:
    """One source/drain region of a fingered FET."""
    x1: float                 # diffusion region x extent
    x2: float
    contacted: bool
    cx1: float = 0.0          # contact column x extent (if contacted)
    cx2: float = 0.0
    cy: list = field(default_factory=list)   # contact bottoms
    li: tuple | None = None   # li box (x1, y1, x2, y2) drawn over the contacts

    @property
    def cxm(self) -> float:
        return snap((self.cx1 + self.cx2) / 2)


@dataclass
class Fet:
    kind: str
    w: float
    l: float
    nf: int
    x0: float
    y0: float
    columns: list[Column]
    gates: list[tuple[float, float]]    # gate poly x extents
    poly_y: tuple[float, float]         # gate poly y extent (with endcaps)
    ws: list = field(default_factory=list)   # W per finger

    @property
    def x1(self) -> float:
        return self.x0

    @property
    def x2(self) -> float:
        return self.columns[-1].x2

    @property
    def y1(self) -> float:
        return self.y0

    @property
    def y2(self) -> float:
        return snap(self.y0 + self.w)

    @property
    def model(self) -> str:
        return tech_model(self.kind, self.w)


def tech_model(kind: str, w: float) -> str:
    """The device name Magic extracts (special_ below W 0.42 inside areaid.sc)."""
    if kind == "nfet":
        return "sky130_fd_pr__special_nfet_01v8" if w < 0.42 else "sky130_fd_pr__nfet_01v8"
    return "sky130_fd_pr__special_pfet_01v8_hvt" if w < 0.42 else "sky130_fd_pr__pfet_01v8_hvt"


def n_contacts(w: float) -> int:
    """Contacts that fit in a column of a W-wide diffusion (0.06 end enclosure, 0.17 pitch gap)."""
    r = tech.rules()
    avail = w - 2 * r["licon.diff_enc_dir"]
    return max(1, int(math.floor((avail + r["licon.space"]) / (r["licon.width"] + r["licon.space"]) + 1e-9)))


def fet_width(nf: int, contacts: Sequence[bool] | None = None) -> float:
    """Total diffusion length along x of a fingered FET."""
    r = tech.rules()
    contacts = _contacts(nf, contacts)
    end = r["licon.diff_enc"] + r["licon.width"] + r["licon.gate_space"]
    inner_c = 2 * r["licon.gate_space"] + r["licon.width"]
    inner_u = r["poly.space"]
    total = 2 * end + nf * r["poly.width"]
    for c in contacts[1:-1]:
        total += inner_c if c else inner_u
    return snap(total)


def _contacts(nf: int, contacts: Sequence[bool] | None) -> list[bool]:
    if contacts is None:
        return [True] * (nf + 1)
    contacts = [bool(c) for c in contacts]
    if len(contacts) != nf + 1:
        raise BadInput(f"contacts needs nf+1 = {nf + 1} entries, got {len(contacts)}")
    if not (contacts[0] and contacts[-1]):
        raise BadInput("only inner series nodes may be left uncontacted (ends must be contacted)")
    return contacts


def check_fet(kind: str, w: float, nf: int, l: float, max_nf: int = MAX_FINGERS) -> None:
    r = tech.rules()
    if kind not in ("nfet", "pfet"):
        raise BadInput(f"unknown FET kind {kind!r}; use 'nfet' (nfet_01v8) or 'pfet' (pfet_01v8_hvt)")
    if not isinstance(nf, int) or isinstance(nf, bool) or nf < 1 or nf > max_nf:
        raise BadInput(f"finger count must be 1..{max_nf}, got {nf!r}")
    wmin = r["nfet.min_w"] if kind == "nfet" else r["pfet.min_w"]
    if w < wmin - 1e-9:
        raise BadInput(f"{kind} W {w} um is below the rule minimum {wmin} um (diff/tap.2)")
    if l < r["gate.min_l"] - 1e-9:
        raise BadInput(f"L {l} um is below the rule minimum {r['gate.min_l']} um (poly.1a)")
    for v, what in ((w, "W"), (l, "L")):
        if abs(snap(v) - v) > 1e-9:
            raise BadInput(f"{what} {v} um is off the 0.005 um grid")


def fet(cv: Canvas, kind: str, w: float | Sequence[float], nf: int = 1, *, x0: float = 0.0, y0: float = 0.0,
        l: float = 0.15, contacts: Sequence[bool] | None = None,
        li: Sequence[str | None] | str | None = "v", align: str = "bottom",
        widen: Sequence[float] | None = None,
        cwindow: Sequence[tuple[float, float] | None] | None = None) -> Fet:
    """A fingered FET on shared diffusion, gates vertical.

            poly  poly  poly            nf = 3, contacts = [1, 1, 0, 1]
        +--+##+--+##+--+##+--+          # gate (L along x), [] licon
        |[]|##|[]|##|  |##|[]|          the uncontacted inner node is a
        |[]|##|[]|##|  |##|[]|          plain series node, 0.21 um wide
        +--+##+--+##+--+##+--+
         S0  g0  D1  g1  n2 g2 S3       W along y, from y0 to y0 + W

    kind: 'nfet' (sky130_fd_pr__nfet_01v8) or 'pfet' (sky130_fd_pr__pfet_01v8_hvt).
    w: width per finger (um), one value or one per finger (a strip of devices of
       different W sharing diffusion; W may change only across a contacted node);
    nf: finger count 1..6; l: gate length.
    align: 'bottom' (fingers share their bottom edge y0) or 'top' (y0 is the shared top edge).
    contacts: per source/drain column (nf+1 entries) whether it is contacted.
    widen: per column extra width (um) beyond the rule minimum (the contact stays centred).
    cwindow: per column (y1, y2) the licons must stay inside as well (e.g. clear of a rail's
        li1), or None; the column gets as many licons as fit.
    li: per column 'v' (li1 over the contacts, 0.08 beyond them in y), 'h'
        (0.08 beyond them in x) or None (no li1); one string for all columns.
    Draws diffusion, gate poly with endcaps, licon; implants and wells are the
    template's (or fet_testcell's). Returns the geometry for routing.
    """
    # one W: the PCell (1..MAX_FINGERS fingers); one W per finger: a generator strip
    max_nf = MAX_FINGERS if isinstance(w, (int, float)) else MAX_STRIP
    if not isinstance(nf, int) or isinstance(nf, bool) or nf < 1 or nf > max_nf:
        raise BadInput(f"finger count must be 1..{max_nf}, got {nf!r}")
    ws = [w] * nf if isinstance(w, (int, float)) else list(w)
    if len(ws) != nf:
        raise BadInput(f"w needs one value or nf = {nf} values, got {len(ws)}")
    for wi in ws:
        check_fet(kind, wi, nf, l, max_nf)
    if align not in ("bottom", "top"):
        raise BadInput(f"align must be 'bottom' or 'top', got {align!r}")
    r = tech.rules()
    contacts = _contacts(nf, contacts)
    if li is None or isinstance(li, str):
        li = [li] * (nf + 1)
    li = list(li)
    if len(li) != nf + 1:
        raise BadInput(f"li needs nf+1 = {nf + 1} entries")
    widen = [0.0] * (nf + 1) if widen is None else [snap(v) for v in widen]
    if len(widen) != nf + 1 or min(widen) < 0:
        raise BadInput(f"widen needs nf+1 = {nf + 1} entries >= 0")
    x0, y0 = snap(x0), snap(y0)
    ws = [snap(v) for v in ws]

    def yspan(wi: float) -> tuple[float, float]:
        return (y0, snap(y0 + wi)) if align == "bottom" else (snap(y0 - wi), y0)

    enc, cw, cs, gs = r["licon.diff_enc"], r["licon.width"], r["licon.space"], r["licon.gate_space"]
    columns: list[Column] = []
    gates: list[tuple[float, float]] = []
    x = x0
    for i in range(nf + 1):
        near = [ws[k] for k in (i - 1, i) if 0 <= k < nf]
        wmin = min(near)
        if contacts[i]:
            lead = enc if i == 0 else gs
            trail = enc if i == nf else gs
            cx1 = snap(x + lead + widen[i] / 2)
            col = Column(x, snap(x + lead + cw + trail + widen[i]), True, cx1, snap(cx1 + cw))
            lo, hi = yspan(wmin)
            win = cwindow[i] if cwindow is not None else None
            if win is not None:
                d_enc = r["licon.diff_enc_dir"]
                a, b = max(lo + d_enc, win[0]), min(hi - d_enc, win[1])
                ncont = int(math.floor((b - a + cs) / (cw + cs) + 1e-9))
                if ncont < 1:
                    raise BadInput(f"column {i}: no licon fits in y {a:.3f}..{b:.3f}")
                span = ncont * cw + (ncont - 1) * cs
                cy0 = snap(a + (b - a - span) / 2)
            else:
                ncont = n_contacts(wmin)
                span = ncont * cw + (ncont - 1) * cs
                cy0 = snap(lo + (wmin - span) / 2)
            col.cy = [snap(cy0 + k * (cw + cs)) for k in range(ncont)]
        else:
            if len(set(near)) > 1:
                raise BadInput("W may change only across a contacted node "
                               f"(column {i}: {near[0]} / {near[1]} um)")
            col = Column(x, snap(x + r["poly.space"] + widen[i]), False)
        columns.append(col)
        x = col.x2
        if i < nf:
            gates.append((x, snap(x + l)))
            x = snap(x + l)
    # diffusion: each gate region at its finger's W, each column at the W of its fingers;
    # a column between fingers of different W is tall only up to poly.diff_space short of
    # the narrower finger's gate
    for i, (gx1, gx2) in enumerate(gates):
        cv.rect("diff", gx1, yspan(ws[i])[0], gx2, yspan(ws[i])[1])
    for i, col in enumerate(columns):
        near = [(k, ws[k]) for k in (i - 1, i) if 0 <= k < nf]
        lo_w = min(v for _, v in near)
        cv.rect("diff", col.x1, yspan(lo_w)[0], col.x2, yspan(lo_w)[1])
        if len(near) == 2 and near[0][1] != near[1][1]:
            wide_k, wide = max(near, key=lambda kv: kv[1])
            if wide_k == i - 1:          # wide finger on the left
                xa, xb = col.x1, snap(gates[i][0] - r["poly.diff_space"])
            else:
                xa, xb = snap(gates[i - 1][1] + r["poly.diff_space"]), col.x2
            if xb - xa < r["diff.sd_width"] - 1e-9:
                raise BadInput(f"column {i} too narrow for a W step: the wider finger's diffusion "
                               f"runs {xb - xa:.3f} um past its gate, poly.7 needs {r['diff.sd_width']}")
            cv.rect("diff", xa, yspan(wide)[0], xb, yspan(wide)[1])
    ylo = min(yspan(v)[0] for v in ws)
    yhi = max(yspan(v)[1] for v in ws)
    py = (snap(ylo - r["poly.endcap"]), snap(yhi + r["poly.endcap"]))
    for i, (gx1, gx2) in enumerate(gates):
        a, b = yspan(ws[i])
        cv.rect("poly", gx1, snap(a - r["poly.endcap"]), gx2, snap(b + r["poly.endcap"]))
    e = r["li.enc_licon_dir"]
    for col, mode in zip(columns, li):
        if not col.contacted:
            continue
        for cyb in col.cy:
            cv.rect("licon", col.cx1, cyb, col.cx2, cyb + cw)
        top = col.cy[-1] + cw
        if mode == "v":
            col.li = (col.cx1, snap(col.cy[0] - e), col.cx2, snap(top + e))
        elif mode == "h":
            col.li = (snap(col.cx1 - e), col.cy[0], snap(col.cx2 + e), top)
        elif mode is not None:
            raise BadInput(f"li mode must be 'v', 'h' or None, got {mode!r}")
        if col.li:
            cv.rect("li", *col.li)
    return Fet(kind, ws[0], l, nf, x0, min(yspan(v)[0] for v in ws), columns, gates, py, ws)


def poly_contact(cv: Canvas, x: float, y: float, *, li: str = "h", npc: bool = True,
                 poly: str | None = None) -> tuple:
    """A gate contact with its licon's lower-left corner at (x, y).
    `poly` orients the poly pad ('h' or 'v', default: as `li`).

        +-----------+   npc 0.10 around the licon (Magic does not read npc)
        | +=======+ |   poly pad: 0.05 around, 0.08 on the two sides along `li`
        | |  []   | |   li pad: 0.08 beyond the licon on the two sides along `li`
        | +=======+ |
        +-----------+
    Returns the li pad box (x1, y1, x2, y2).
    """
    r = tech.rules()
    cw = r["licon.width"]
    x, y = snap(x), snap(y)
    cv.rect("licon", x, y, x + cw, y + cw)
    pe, pd = r["licon.poly_enc"], r["licon.poly_enc_dir"]
    if (poly or li) == "h":
        cv.rect("poly", x - pd, y - pe, x + cw + pd, y + cw + pe)
    else:
        cv.rect("poly", x - pe, y - pd, x + cw + pe, y + cw + pd)
    if li == "h":
        pad = (snap(x - r["li.enc_licon_dir"]), y, snap(x + cw + r["li.enc_licon_dir"]), snap(y + cw))
    else:
        pad = (x, snap(y - r["li.enc_licon_dir"]), snap(x + cw), snap(y + cw + r["li.enc_licon_dir"]))
    if npc:
        n = r["npc.enc_polylicon"]
        cv.rect("npc", x - n, y - n, x + cw + n, y + cw + n)
    cv.rect("li", *pad)
    return pad


# ---------------------------------------------------------------- via stacks and Pen


def stack(cv: Canvas, x: float, y: float, frm: str, to: str, *, dir: str = "h",
          land: bool = True) -> None:
    """Drop the via stack centred at (x, y) from layer `frm` to layer `to`.

    frm/to in diff (ndiff, pdiff), poly, li, met1, met2.  diff/poly -> li uses a
    licon (a poly pad for poly), li -> met1 an mcon, met1 -> met2 a via; every
    intermediate conductor gets a landing pad with the rule enclosures (the
    larger enclosure along `dir`, 'h' or 'v').  land=False: the bottom cut lands on
    a shape of the lower layer already drawn (a routed track), which gets no pad of
    its own beyond the cut (li -> met1: li needs no enclosure of mcon).
    """
    r = tech.rules()
    a, b = _norm(frm), _norm(to)
    ia, ib = _rank(a), _rank(b)
    if ia == ib:
        return
    if ia > ib:
        a, b, ia, ib = b, a, ib, ia
    x, y = snap(x), snap(y)

    def sq(layer: str, half: float, ex: float = 0.0, ey: float = 0.0) -> None:
        cv.rect(layer, x - half - ex, y - half - ey, x + half + ex, y + half + ey)

    def enc(small: float, big: float) -> tuple[float, float]:
        return (big, small) if dir == "h" else (small, big)

    layers = ["diff", "li", "met1", "met2"] if a != "poly" else ["poly", "li", "met1", "met2"]
    path = layers[layers.index(a): layers.index(b) + 1]
    for lo, hi in zip(path, path[1:]):
        first = lo == path[0]
        if first and not land and lo != "li":
            raise BadInput(f"land=False drops a cut on drawn {lo}: only li (no enclosure rule) may")
        if (lo, hi) in (("diff", "li"), ("poly", "li")):
            cw = r["licon.width"] / 2
            sq("licon", cw)
            if lo == "poly":
                sq("poly", cw, *enc(r["licon.poly_enc"], r["licon.poly_enc_dir"]))
                sq("npc", cw + r["npc.enc_polylicon"])
            else:
                sq("diff", cw, *enc(r["licon.diff_enc"], r["licon.diff_enc_dir"]))
            sq("li", cw, *enc(r["li.enc_licon"], r["li.enc_licon_dir"]))
        elif (lo, hi) == ("li", "met1"):
            cw = r["mcon.width"] / 2
            sq("mcon", cw)
            sq("li", cw, *(enc(r["li.enc_licon"], r["li.enc_licon_dir"]) if land or not first else (0, 0)))
            sq("met1", cw, *enc(r["met1.enc_mcon"], r["met1.enc_mcon_dir"]))
        elif (lo, hi) == ("met1", "met2"):
            cw = r["via.width"] / 2
            sq("via", cw)
            sq("met1", cw, *enc(r["met1.enc_via"], r["met1.enc_via_dir"]))
            sq("met2", cw, *enc(r["met2.enc_via"], r["met2.enc_via_dir"]))


# The metal stack of via_stack(): each neighbour pair and the cut between them.
STACK_LAYERS = ("li", "met1", "met2")
_STACK_CUT = {("li", "met1"): "mcon", ("met1", "met2"): "via"}
# (conductor, cut) -> the rule names of its enclosure (all round, one direction)
_STACK_ENC = {("li", "mcon"): ("li.enc_mcon", "li.enc_mcon"),
              ("met1", "mcon"): ("met1.enc_mcon", "met1.enc_mcon_dir"),
              ("met1", "via"): ("met1.enc_via", "met1.enc_via_dir"),
              ("met2", "via"): ("met2.enc_via", "met2.enc_via_dir")}


def cut_array(cv: Canvas, cut: str, x: float, y: float, rows: int, cols: int) -> tuple:
    """rows x cols cuts of layer `cut` at the rule pitch (width + space), centred at (x, y);
    returns the array's box (x1, y1, x2, y2)."""
    r = tech.rules()
    w, s = r[f"{cut}.width"], r[f"{cut}.space"]
    x1 = snap(x - (cols * w + (cols - 1) * s) / 2)
    y1 = snap(y - (rows * w + (rows - 1) * s) / 2)
    for i in range(rows):
        for j in range(cols):
            cx, cy = snap(x1 + j * (w + s)), snap(y1 + i * (w + s))
            cv.rect(cut, cx, cy, cx + w, cy + w)
    return (x1, y1, snap(x1 + cols * w + (cols - 1) * s), snap(y1 + rows * w + (rows - 1) * s))


def grow_to_area(box: tuple, area: float, dir: str = "h") -> tuple:
    """The box grown symmetrically along `dir` ('h': x, 'v': y) on the grid until it holds
    `area` (a layer's minimum area rule)."""
    x1, y1, x2, y2 = box
    w, h = x2 - x1, y2 - y1
    if w * h >= area - 1e-9:
        return box
    if dir == "h":
        d = tech.snap_up((area / h - w) / 2)
        return (snap(x1 - d), y1, snap(x2 + d), y2)
    d = tech.snap_up((area / w - h) / 2)
    return (x1, snap(y1 - d), x2, snap(y2 + d))


@dataclass
class ViaStack:
    frm: str
    to: str
    rows: int
    cols: int
    boxes: dict                       # layer -> drawn box (x1, y1, x2, y2)

    @property
    def bbox(self) -> tuple:
        return bbox(self.boxes.values())


def check_stack(frm: str, to: str, rows: int, cols: int) -> tuple[str, str]:
    """The layer pair in stack order; BadInput for an unknown pair or no cuts."""
    if frm not in STACK_LAYERS or to not in STACK_LAYERS or frm == to:
        raise BadInput(f"unknown layer pair {frm}-{to}: the stack joins two of "
                       f"{', '.join(STACK_LAYERS)} (li-met1, met1-met2, li-met2)")
    for v, what in ((rows, "rows"), (cols, "cols")):
        if not isinstance(v, int) or isinstance(v, bool) or v < 1:
            raise BadInput(f"a stack needs at least one cut: {what} must be >= 1, got {v!r}")
    if STACK_LAYERS.index(frm) > STACK_LAYERS.index(to):
        frm, to = to, frm
    return frm, to


def via_stack(cv: Canvas, x: float = 0.0, y: float = 0.0, *, frm: str = "li", to: str = "met2",
              rows: int = 1, cols: int = 1, dir: str = "h") -> ViaStack:
    """The li1-mcon-met1-via-met2 stack (or a part of it) as one PCell, centred at (x, y).

    Each cut layer gets rows x cols cuts at its rule pitch; each conductor encloses every
    cut array it touches by the rule (the larger, one-direction value along `dir`), then
    grows along `dir` to its minimum area.  All values from tech.rules().

        met2  +---------+      rows = cols = 1, dir = 'h'
        met1  | +-----+ |      via 0.15 (met1/met2 0.055 / 0.085)
        via   | | [x] | |      mcon 0.17 (li 0, met1 0.03 / 0.06)
        mcon  | | [ ] | |
        li    +---------+
    """
    frm, to = check_stack(frm, to, rows, cols)
    if dir not in ("h", "v"):
        raise BadInput(f"dir must be 'h' or 'v', got {dir!r}")
    r = tech.rules()
    path = STACK_LAYERS[STACK_LAYERS.index(frm): STACK_LAYERS.index(to) + 1]
    cuts = {}
    for lo, hi in zip(path, path[1:]):
        cut = _STACK_CUT[(lo, hi)]
        cuts[cut] = (lo, hi, cut_array(cv, cut, x, y, rows, cols))
    boxes = {}
    for layer in path:
        parts = []
        for cut, (lo, hi, cb) in cuts.items():
            if layer in (lo, hi):
                e, ed = (r[n] for n in _STACK_ENC[(layer, cut)])
                ex, ey = (ed, e) if dir == "h" else (e, ed)
                parts.append((snap(cb[0] - ex), snap(cb[1] - ey), snap(cb[2] + ex), snap(cb[3] + ey)))
        b = grow_to_area(bbox(parts), r[f"{layer}.area"], dir)
        boxes[layer] = b
        cv.rect(layer, *b)
    for cut, (_, _, cb) in cuts.items():
        boxes[cut] = cb
    return ViaStack(frm, to, rows, cols, boxes)


def _norm(layer: str) -> str:
    return "diff" if layer in _DIFFS else layer


def _rank(layer: str) -> int:
    if layer == "poly":
        return 0
    if layer not in _ORDER:
        raise BadInput(f"the pen knows diff, poly, li, met1, met2; not {layer!r}")
    return _ORDER.index(layer)


_WIDTH = {"diff": "diff.width", "poly": "poly.width", "li": "li.width", "met1": "met1.width", "met2": "met2.width"}


class Pen:
    """The textbook's wire (Figure 2-33), as a pen on the canvas.

        wire ndiff (0,6) via1 metal1 r 15
    is
        Pen(cv, "ndiff", (0, 6)).to(11, 6).layer("met1").right(15)

    Each move lays a rectangle of the current layer's width (default: the
    rule minimum) from the last point to the new one, with square ends half a
    width past the points; layer() drops the via stack at the current point.
    """

    def __init__(self, cv: Canvas, layer: str, start: tuple[float, float], width: float | None = None):
        self.cv = cv
        self.layer_name = _norm(layer)
        _rank(self.layer_name)
        self.x, self.y = snap(start[0]), snap(start[1])
        self._width = width

    @property
    def width(self) -> float:
        if self._width is not None:
            return self._width
        return tech.rule(_WIDTH[self.layer_name])

    def to(self, x: float, y: float) -> "Pen":
        x, y = snap(x), snap(y)
        if x != self.x and y != self.y:
            raise BadInput("the pen moves along x or along y, one at a time")
        h = self.width / 2
        self.cv.rect(self.layer_name, min(self.x, x) - h, min(self.y, y) - h, max(self.x, x) + h, max(self.y, y) + h)
        self.x, self.y = x, y
        return self

    def right(self, d: float) -> "Pen":
        return self.to(self.x + d, self.y)

    def left(self, d: float) -> "Pen":
        return self.to(self.x - d, self.y)

    def up(self, d: float) -> "Pen":
        return self.to(self.x, self.y + d)

    def down(self, d: float) -> "Pen":
        return self.to(self.x, self.y - d)

    def layer(self, layer: str, width: float | None = None, dir: str = "h") -> "Pen":
        """Switch layer here, dropping the via stack between the two layers."""
        new = _norm(layer)
        stack(self.cv, self.x, self.y, self.layer_name, new, dir=dir)
        self.layer_name, self._width = new, width
        return self


# ------------------------------------------------------------ FET test cell (LVS)


def fet_testcell(kind: str, w: float, nf: int, *, l: float = 0.15, draw_nf: int | None = None,
                 name: str | None = None) -> Canvas:
    """A FET wired as one device for LVS: gates strapped on poly (pin G),
    even columns to S and odd columns to D on met1, bulk pin B, implants,
    well and areaid.sc around it. `draw_nf` draws a different finger count
    than asked (for the failing cases); the name records what was asked.
    """
    check_fet(kind, w, nf, l)
    draw = nf if draw_nf is None else draw_nf
    r = tech.rules()
    cv = Canvas.new(name or f"{kind}_w{w:g}_nf{nf}".replace(".", "p"))
    f = fet(cv, kind, w, draw, x0=0.0, y0=0.0, l=l, li="v")
    # li columns run past the diffusion: sources down, drains up, to met1 straps
    ybot = snap(f.poly_y[0] - 0.6)
    ytop = snap(f.poly_y[1] + 0.9)
    for i, col in enumerate(f.columns):
        x1, y1, x2, y2 = col.li
        cx = col.cxm
        if i % 2 == 0:
            cv.rect("li", x1, ybot - 0.085, x2, y2)
            stack(cv, cx, ybot, "li", "met1", dir="v")
        else:
            cv.rect("li", x1, y1, x2, ytop + 0.085)
            stack(cv, cx, ytop, "li", "met1", dir="v")
    m = r["met1.width"] + 0.12
    cv.rect("met1", f.x1, ybot - m / 2, f.x2, ybot + m / 2)
    cv.rect("met1", f.x1, ytop - m / 2, f.x2, ytop + m / 2)
    cv.pin("S", "met1", f.x1, ybot - m / 2, f.x1 + 0.2, ybot + m / 2)
    cv.pin("D", "met1", f.x1, ytop - m / 2, f.x1 + 0.2, ytop + m / 2)
    # gate strap: poly bar above the diffusion between the drain li columns' reach
    gy = snap(f.y2 + r["poly.endcap"])
    cv.rect("poly", f.gates[0][0], gy, f.gates[-1][1], gy + 0.15)
    # gate contact to the left of the diffusion on a poly arm
    px = snap(f.x1 - 0.6)
    cv.rect("poly", px, gy, f.gates[0][1], gy + 0.15)
    pad = poly_contact(cv, px, snap(gy + 0.15 + 0.3), li="v")
    cv.rect("poly", px - 0.05, gy, px + 0.22, gy + 0.45)
    cv.pin("G", "li", *pad)
    # implants, well, areaid
    e = r["diff.implant_enc"]
    bx1, by1, bx2, by2 = snap(px - 0.4), snap(ybot - 0.5), snap(f.x2 + 0.4), snap(ytop + 0.5)
    if kind == "nfet":
        cv.rect("nsdm", f.x1 - e, f.y1 - e, f.x2 + e, f.y2 + e)
        cv.rect("pwell.pin", bx1, by1, bx1 + 0.2, by1 + 0.2)
        cv.label("pwell.label", "B", bx1 + 0.1, by1 + 0.1)
    else:
        cv.rect("psdm", f.x1 - e, f.y1 - e, f.x2 + e, f.y2 + e)
        ne = r["diff.nwell_enc"]
        cv.rect("hvtp", f.x1 - ne, f.y1 - ne, f.x2 + ne, f.y2 + ne)
        cv.rect("nwell", bx1, by1, bx2, by2)
        cv.rect("nwell.pin", bx1, by1, bx1 + 0.2, by1 + 0.2)
        cv.label("nwell.label", "B", bx1 + 0.1, by1 + 0.1)
    cv.rect("areaid.sc", bx1, by1, bx2, by2)
    return cv


def bbox(boxes: Iterable[tuple]) -> tuple:
    boxes = list(boxes)
    return (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))
