"""Tap primitives: diffusion ties, the well tie and guard rings.

Drawn with the same Canvas and rule values as the FET (tech.rules()); taps on 65/44
(the kit's tap layer), never on 65/20.  The kit's tap cells stay the ones used in rows:
these are for guard rings, analog neighbours and guard-ringed variants.

- tie():        a p+ substrate tap (tap, psdm) or an n+ well tap (tap, nsdm, nwell): a row
                of licons along x with li1 over the whole tap, optionally mcon + met1 and a pin
- well_tie():   the n+ tie with met1, its pin named VPWR: straps an nwell to VPWR
- guard_ring(): a p+ ring in substrate, an n+ ring in its own nwell, or the two nested
                (p inside, n outside), around a given opening; licon and mcon at their
                minimum pitch along the whole ring, li1 and met1 closed at the corners

Every tap is `band` = licon.width + 2 licon.tap_enc wide (0.25 um): the licons keep the
tap's all-round enclosure across it and its one-direction enclosure (licon.7) along it.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field

import klayout.db as db

from . import tech
from .errors import BadInput
from .primitives import Canvas, bbox, um
from .tech import snap, snap_up

KINDS = ("p", "n")
RING_KINDS = ("p", "n", "pn")
IMPLANT = {"p": "psdm", "n": "nsdm"}


def _r() -> dict:
    return tech.rules()


def band() -> float:
    """Width of a tie's or ring's tap across its contact row."""
    r = _r()
    return snap(r["licon.width"] + 2 * r["licon.tap_enc"])


def _width(layer_rule: str, cut: str, enc: str) -> float:
    """A conductor band over a row of `cut`: the cut plus its enclosure across the row,
    at least the layer's minimum width."""
    r = _r()
    return snap(max(r[layer_rule], r[f"{cut}.width"] + 2 * r[enc]))


def li_band() -> float:
    return _width("li.width", "licon", "li.enc_licon")


def met1_band() -> float:
    return _width("met1.width", "mcon", "met1.enc_mcon")


def _nwell_grow(extent: float) -> float:
    """How far an nwell reaches past a tap of `extent` across: diff/tap.10, and at least
    nwell.width in all."""
    r = _r()
    return snap_up(max(r["tap.nwell_enc"], (r["nwell.width"] - extent) / 2))


def _implant_grow(extent: float) -> float:
    r = _r()
    return snap_up(max(r["diff.implant_enc"], (r["implant.width"] - extent) / 2))


def _check_kind(kind: str, kinds=KINDS) -> None:
    if kind not in kinds:
        raise BadInput(f"unknown tap kind {kind!r}; use one of {', '.join(kinds)} "
                       "(p: p+ tap in substrate, n: n+ tap in nwell" + (", pn: both nested" if "pn" in kinds else "") + ")")


def _row(n: int, cut: str) -> float:
    r = _r()
    return snap(n * r[f"{cut}.width"] + (n - 1) * r[f"{cut}.space"])


def _count(span: float, cut: str) -> int:
    """Cuts of `cut` that fit in `span` at the rule pitch."""
    r = _r()
    w, s = r[f"{cut}.width"], r[f"{cut}.space"]
    return max(0, int(math.floor((span + s) / (w + s) + 1e-9)))


def _cuts_along_x(cv: Canvas, cut: str, x1: float, x2: float, y: float, n: int) -> None:
    r = _r()
    w, s = r[f"{cut}.width"], r[f"{cut}.space"]
    cx = snap(x1 + (x2 - x1 - _row(n, cut)) / 2)
    for k in range(n):
        a = snap(cx + k * (w + s))
        cv.rect(cut, a, snap(y - w / 2), a + w, snap(y + w / 2))


# ----------------------------------------------------------------------------- ties


@dataclass
class Tie:
    kind: str
    tap: tuple            # (x1, y1, x2, y2)
    contacts: int
    boxes: dict = field(default_factory=dict)   # layer -> box

    @property
    def bbox(self) -> tuple:
        return bbox(self.boxes.values())

    @property
    def abut(self) -> tuple:
        """Pitch at which two ties abut end to end (x), and None across (y): stacked ties
        would put their licon rows 0.08 um apart."""
        return (snap(self.tap[2] - self.tap[0]), None)


def tie_length(contacts: int) -> float:
    """Tap length along x for `contacts` licons (licon.7 at both ends)."""
    return snap(_row(contacts, "licon") + 2 * _r()["licon.tap_enc_dir"])


def tie_contacts(contacts: int | None, length: float | None) -> int:
    """The licon count from a count or a length (one of the two); BadInput otherwise."""
    if (contacts is None) == (length is None):
        raise BadInput("a tie takes a contact count or a length, one of the two")
    if contacts is not None:
        if not isinstance(contacts, int) or isinstance(contacts, bool) or contacts < 1:
            raise BadInput(f"a tie needs at least one cut: contacts must be >= 1, got {contacts!r}")
        return contacts
    if abs(snap(length) - length) > 1e-9:
        raise BadInput(f"tie length {length} um is off the 0.005 um grid")
    n = _count(length - 2 * _r()["licon.tap_enc_dir"], "licon")
    if n < 1:
        raise BadInput(f"a tie {length} um long holds no cut (one licon needs {tie_length(1)} um)")
    return n


def tie(cv: Canvas, kind: str = "p", *, x0: float = 0.0, y0: float = 0.0, contacts: int | None = None,
        length: float | None = None, met1: bool = False, net: str | None = None) -> Tie:
    """A tap tie with its lower-left tap corner at (x0, y0), `contacts` licons along x
    (or as many as `length` holds, the tap then exactly that long).

        |<------------------- length ------------------->|
        +------------------------------------------------+  tap 65/44, band() tall
        | 0.12 [licon]  [licon]  [licon]            0.12  |  li1 over the whole tap length
        +------------------------------------------------+  psdm (p) / nsdm + nwell (n) around

    met1: mcons at their pitch (half an mcon space clear of each end, so ties abut end to
    end) and met1 over the whole length.  net: a pin of that name on the top conductor.
    """
    _check_kind(kind)
    n = tie_contacts(contacts, length)
    r = _r()
    L = tie_length(n) if length is None else snap(length)
    t = band()
    x0, y0 = snap(x0), snap(y0)
    tap = (x0, y0, snap(x0 + L), snap(y0 + t))
    yc = snap(y0 + t / 2)
    boxes = {"tap": tap}
    cv.rect("tap", *tap)
    _cuts_along_x(cv, "licon", x0, tap[2], yc, n)
    wl = li_band()
    boxes["li"] = (x0, snap(yc - wl / 2), tap[2], snap(yc + wl / 2))
    cv.rect("li", *boxes["li"])
    gi = _implant_grow(t)
    boxes[IMPLANT[kind]] = (snap(x0 - r["diff.implant_enc"]), snap(y0 - gi),
                            snap(tap[2] + r["diff.implant_enc"]), snap(tap[3] + gi))
    cv.rect(IMPLANT[kind], *boxes[IMPLANT[kind]])
    if kind == "n":
        gx, gy = _nwell_grow(L), _nwell_grow(t)
        boxes["nwell"] = (snap(x0 - gx), snap(y0 - gy), snap(tap[2] + gx), snap(tap[3] + gy))
        cv.rect("nwell", *boxes["nwell"])
    top = "li"
    if met1:
        m = _count(L - r["mcon.space"], "mcon")      # >= 1: a licon's length holds an mcon
        _cuts_along_x(cv, "mcon", x0, tap[2], yc, m)
        wm = met1_band()
        boxes["met1"] = (x0, snap(yc - wm / 2), tap[2], snap(yc + wm / 2))
        cv.rect("met1", *boxes["met1"])
        top = "met1"
    if net:
        cv.pin(net, top, *boxes[top])
    return Tie(kind, tap, n, boxes)


def well_tie(cv: Canvas, *, x0: float = 0.0, y0: float = 0.0, contacts: int | None = None,
             length: float | None = None, net: str = "VPWR") -> Tie:
    """An n+ tie in nwell with mcon and met1, its met1 a pin `net` (VPWR): the strap that
    ties an nwell to the supply; overlap its nwell with the well to tie."""
    return tie(cv, "n", x0=x0, y0=y0, contacts=contacts, length=length, met1=True, net=net)


# ------------------------------------------------------------------------ guard rings


def ring_profile(kind: str) -> dict[str, float]:
    """How far each layer of a `kind` ring reaches past the tap's edge on either side
    (positive: beyond the tap, negative: inside it)."""
    t = band()
    prof = {"tap": 0.0, "licon": -_r()["licon.tap_enc"],
            "li": -snap((t - li_band()) / 2), "met1": -snap((t - met1_band()) / 2),
            IMPLANT[kind]: _implant_grow(t)}
    if kind == "n":
        prof["nwell"] = _nwell_grow(t)
    return prof


def _space_rules() -> list[tuple[str, str, str, str | None]]:
    """(outside layer, ring layer, rule, ring kind it applies to or None): what a ring keeps
    from the shapes on either side of it (its contents, or the other ring of a nested pair)."""
    return [
        ("diff", "tap", "diff.space", None), ("tap", "tap", "diff.space", None),
        ("poly", "tap", "poly.diff_space", None), ("licon", "tap", "licon.diff_space", None),
        ("li", "li", "li.space", None), ("met1", "met1", "met1.space", None),
        ("nwell", "tap", "tap.nwell_space", "p"), ("nwell", "nwell", "nwell.space", "n"),
        ("diff", "nwell", "diff.nwell_space", "n"), ("tap", "nwell", "tap.nwell_space", "n"),
        ("nsdm", "psdm", None, "p"), ("psdm", "nsdm", None, "n"),
        ("psdm", "psdm", "implant.space", "p"), ("nsdm", "nsdm", "implant.space", "n"),
    ]


def ring_clearance(kind: str, layers: dict[str, float]) -> float:
    """The distance from a `kind` ring's tap edge that keeps every rule to shapes whose
    layers reach `layers[layer]` past a common edge (0: the edge itself)."""
    r = _r()
    prof = ring_profile(kind)
    need = 0.0
    for outside, mine, rule, k in _space_rules():
        if k not in (None, kind) or outside not in layers or mine not in prof:
            continue
        space = r[rule] if rule else 0.0
        need = max(need, layers[outside] + space + prof[mine])
    return snap_up(need)


@dataclass
class Ring:
    kind: str
    opening: tuple                  # inner edge of the (innermost) tap
    taps: list = field(default_factory=list)    # per band: (inner box, outer box) of its tap
    boxes: dict = field(default_factory=dict)   # layer -> list of band rects

    @property
    def outer(self) -> tuple:
        return self.taps[-1][1]

    @property
    def bbox(self) -> tuple:
        return bbox(b for v in self.boxes.values() for b in v)

    @property
    def abut(self) -> tuple:
        """Pitch at which rings share a side: their outermost bands overlap exactly (cuts
        included: they are anchored at the band's corners)."""
        (ix1, iy1, ix2, iy2), _ = self.taps[-1]
        t = band()
        return (snap(ix2 - ix1 + t), snap(iy2 - iy1 + t))


def _frame(x1, y1, x2, y2, w) -> list[tuple]:
    """Four rectangles, `w` wide, outside the box (x1..y2), closed at the corners."""
    return [(x1 - w, y1 - w, x2 + w, y1), (x1 - w, y2, x2 + w, y2 + w),
            (x1 - w, y1, x1, y2), (x2, y1, x2 + w, y2)]


def _ring_cuts(cv: Canvas, cut: str, cx1, cy1, cx2, cy2, encs: list[tuple[float, float]]) -> None:
    """Cuts on the ring's centreline box at the rule pitch.  Along the bottom and top sides
    from a corner anchor a (half a pitch, or what the one-direction enclosures of the
    conductors of width w need: enc - w/2 + cut/2), so that rings sharing a side put their
    cuts exactly on each other's; on the left and right sides from a full pitch above the
    bottom row.  encs: (one-direction enclosure, band width) of each layer around the cut."""
    r = _r()
    w, s = r[f"{cut}.width"], r[f"{cut}.space"]
    p = w + s
    a = snap_up(max([p / 2] + [e - bw / 2 + w / 2 for e, bw in encs]))
    def run(lo: float, hi: float, margin: float) -> list[float]:
        """Centres from lo + margin at the pitch, none past hi - margin."""
        if hi - lo < 2 * margin:
            return []
        return [snap(lo + margin + k * p) for k in range(int(math.floor((hi - lo - 2 * margin) / p + 1e-9)) + 1)]

    centres = [(x, y) for y in (cy1, cy2) for x in run(cx1, cx2, a)]
    centres += [(x, y) for x in (cx1, cx2) for y in run(cy1, cy2, p)]
    for x, y in centres:
        cv.rect(cut, snap(x - w / 2), snap(y - w / 2), snap(x + w / 2), snap(y + w / 2))


def _one_ring(cv: Canvas, kind: str, opening: tuple, boxes: dict, net: str | None) -> tuple:
    """One band around `opening` (the tap's inner edge). Returns (inner, outer) tap boxes."""
    r = _r()
    x1, y1, x2, y2 = (snap(v) for v in opening)
    t = band()
    prof = ring_profile(kind)
    # every layer's hole must keep that layer's own spacing across the opening
    for layer, rule in (("tap", "diff.space"), (IMPLANT[kind], "implant.space"), ("nwell", "nwell.space"),
                        ("li", "li.space"), ("met1", "met1.space")):
        if layer not in prof:
            continue
        hw = snap(min(x2 - x1, y2 - y1) - 2 * prof[layer])
        if hw < r[rule] - 1e-9:
            raise BadInput(f"ring too small: its {layer} hole is {hw:.3f} um across, "
                           f"{rule} needs {r[rule]} um (opening {x2 - x1:.3f} x {y2 - y1:.3f} um)")
    def draw(layer: str, ext_in: float, ext_out: float) -> None:
        w = snap(t + ext_in + ext_out)
        rects = _frame(snap(x1 + ext_in), snap(y1 + ext_in), snap(x2 - ext_in), snap(y2 - ext_in), w)
        rects = [tuple(snap(v) for v in b) for b in rects]
        for b in rects:
            cv.rect(layer, *b)
        boxes.setdefault(layer, []).extend(rects)
    for layer, ext in prof.items():
        if layer != "licon":
            draw(layer, ext, ext)
    h = snap(t / 2)
    cx1, cy1, cx2, cy2 = snap(x1 - h), snap(y1 - h), snap(x2 + h), snap(y2 + h)
    _ring_cuts(cv, "licon", cx1, cy1, cx2, cy2, [(r["licon.tap_enc_dir"], t), (r["li.enc_licon_dir"], li_band())])
    _ring_cuts(cv, "mcon", cx1, cy1, cx2, cy2, [(r["met1.enc_mcon_dir"], met1_band()), (r["li.enc_mcon"], li_band())])
    outer = (snap(x1 - t), snap(y1 - t), snap(x2 + t), snap(y2 + t))
    if net:
        m = boxes["met1"][-4]     # this band's bottom side
        cv.pin(net, "met1", *m)
    return (x1, y1, x2, y2), outer


def nested_gap() -> float:
    """Tap-to-tap distance between the p ring and the n ring around it."""
    p = ring_profile("p")
    return ring_clearance("n", {k: v for k, v in p.items() if k != "licon"})


def guard_ring(cv: Canvas, kind: str, opening: tuple, *, net: str | None = None,
               net_n: str | None = None) -> Ring:
    """A guard ring whose (inner) tap starts at the edges of `opening` (x1, y1, x2, y2).

    kind 'p': p+ tap + psdm in substrate; 'n': n+ tap + nsdm in an nwell ring; 'pn': the p
    ring at `opening` and the n ring around it at nested_gap().  li1 and met1 follow the
    tap all round (closed at the corners); licon and mcon sit on its centreline at their
    minimum pitch.  net / net_n: met1 pins of the (p or only) ring and of the n ring.
    Too small an opening (a layer's hole under its spacing rule) is refused.
    """
    _check_kind(kind, RING_KINDS)
    x1, y1, x2, y2 = opening
    if not (x2 > x1 and y2 > y1):
        raise BadInput(f"ring opening {opening} is empty")
    off = [v for v in opening if abs(snap(v) - v) > 1e-9]
    if off:
        raise BadInput(f"ring opening {tuple(opening)} is off the 0.005 um grid at {off}")
    ring = Ring(kind, tuple(snap(v) for v in opening))
    if kind in ("p", "n"):
        ring.taps.append(_one_ring(cv, kind, ring.opening, ring.boxes, net))
        return ring
    # check the outer ring's hole before drawing anything
    g = nested_gap()
    t = band()
    o2 = (snap(x1 - t - g), snap(y1 - t - g), snap(x2 + t + g), snap(y2 + t + g))
    probe = Canvas.new("probe")
    _one_ring(probe, "p", ring.opening, {}, None)
    _one_ring(probe, "n", o2, {}, None)
    ring.taps.append(_one_ring(cv, "p", ring.opening, ring.boxes, net))
    ring.taps.append(_one_ring(cv, "n", o2, ring.boxes, net_n))
    return ring


# ------------------------------------------------------------- a ring around contents


def layer_boxes(ly: db.Layout, cell: db.Cell) -> dict[str, tuple]:
    """Bounding box (um) per named layer of a cell's flattened shapes (pins and labels
    excluded); 'diff' covers 65/20 only, 'tap' 65/44."""
    out = {}
    for name, (l, d) in tech.LAYERS.items():
        if "." in name and name.split(".")[1] in ("pin", "label"):
            continue
        li = ly.find_layer(l, d)
        if li is None:
            continue
        b = cell.dbbox_per_layer(li)
        if not b.empty():
            out[name] = (b.left, b.bottom, b.right, b.top)
    return out


def ring_opening(kind: str, contents: dict[str, tuple]) -> tuple:
    """The smallest opening of a `kind` ring (the inner ring of 'pn') around contents whose
    layer boxes are `contents` (layer_boxes()): each side as far out as the nearest rule
    to any of their layers needs (for 'pn', the outer n ring's rules to them too)."""
    _check_kind(kind, RING_KINDS)
    if kind == "pn":
        op, on = _opening("p", contents), _opening("n", contents)
        d = snap(band() + nested_gap())
        return (min(op[0], on[0] + d), min(op[1], on[1] + d), max(op[2], on[2] - d), max(op[3], on[3] - d))
    return _opening(kind, contents)


def _opening(inner: str, contents: dict[str, tuple]) -> tuple:
    if not contents:
        raise BadInput("nothing to put a ring around")
    x1 = min(b[0] for b in contents.values())
    y1 = min(b[1] for b in contents.values())
    x2 = max(b[2] for b in contents.values())
    y2 = max(b[3] for b in contents.values())
    # per side: how far each layer reaches past the contents' box on that side
    sides = []
    for k, sign in ((0, -1), (1, -1), (2, 1), (3, 1)):
        ref = (x1, y1, x2, y2)[k]
        reach = {layer: sign * (b[k] - ref) for layer, b in contents.items()}
        sides.append(snap(ref + sign * ring_clearance(inner, reach)))
    return tuple(sides)


def check_fits(kind: str, opening: tuple, contents: dict[str, tuple]) -> None:
    """BadInput when `opening` is smaller than ring_opening() on any side."""
    need = ring_opening(kind, contents)
    x1, y1, x2, y2 = opening
    short = [f"{side} by {abs(a - b):.3f} um" for side, a, b, sign in
             (("left", x1, need[0], 1), ("bottom", y1, need[1], 1), ("right", x2, need[2], -1), ("top", y2, need[3], -1))
             if sign * (a - b) > 1e-9]
    if short:
        raise BadInput(f"ring too small for its contents: opening {tuple(opening)} must reach "
                       f"{need}; short on the " + ", ".join(short))
