"""viafinger_hd__xor2_1: X = A^B as a NOR2 and an AOI21: nor = !(A|B), X = !(A&B | nor).

Stick diagram (columns left to right; n row below, p row above, the same gate in both;
(x) an uncontacted series node; || the diffusion break; the generator places, folds,
orients, contacts and puts each gate contact on its level):

    p: nor  (x1p) VPWR  y1p || VPWR  y1p   X
    g:    B     A     A        B    nor
    n: VGND  nor  VGND  (y1n)    X   VGND
       NOR2: B | A to nor (n); VPWR-A-x1p-B-nor (p).
       AOI21: nor | (B-A series, B at X) to X (n); (A | B) from VPWR, then nor to X (p).
       The two A gates share one contact (a poly bridge over the VGND/VPWR gap).

The p network has four odd diffusion nodes (VPWR, y1p, nor, X): its row breaks once (the
issue's "one break"), between the two A-B pairs, where the n row's series node y1n runs
under the break; the n row is one Euler circuit.

Routes by track (y from bottom):
    T0   li1 li.space above the n-row supply contacts: only as M0's landing (nor's n node)
    M0   met1 on T0's centre line: nor, from an mcon at the foot of its p node (left end)
         over to B's first gate and down it, then along over its n node (gap 1) to its gate
         contact (column 4), whose li1 reaches down to it. The riser keeps 0.2 um further
         from the cell edge than the p node's column (an abutting cell's pin has its access
         vias there) and away from A's gate (a riser over gap 1, beside A's gate, couples
         nor to A: 0.7 ps more worst delay at ss, tried)
    P    the gate contacts, one level: A's contact is A's pin, raised to hold an mcon on
         the router's met1 track through the contacts
    T2   li1 li.space under the p-row contacts: B, from its contact at column 0 to the one
         at column 3 (each rises into it); X, from its rise to its p node (right end)
    X    rises in li1 from its n node (gap 4) between B's second contact (left end of its
         window) and nor's (right end of its window, li1 'h' under T2)
    Pf   y1p: its two p nodes (the left strip's end, gap 4) joined in li1 at the foot of
         their contacts, under the VPWR contact at the break's right end (a supply node's
         licons sit against its rail and its li1 stays high, at a break's end as elsewhere)
Pins on li1: A, B (T2, on a router track), X (its rise and T2).
"""
from __future__ import annotations

from . import CellDef, register, stick_build
from .. import generator, paths, tech
from ..primitives import Pen, stack
from ..template import H, TEMPLATE
from ..tech import snap

NAME = "viafinger_hd__xor2_1"
SITES = 7
ORDER = [("MN2", "MP2"),          # B: NOR n to nor, NOR p at nor
         ("MN1", "MP1"),          # A: NOR n to nor, NOR p at VPWR
         ("MN5", "MP3"),          # A: AOI series n (VGND side), AOI p
         ("MN4", "MP4"),          # B: AOI series n (X side), AOI p
         ("MN3", "MP5")]          # nor: AOI n to X, AOI p to X


def place(**kw):
    return generator.place(NAME, paths.cdl(NAME), ORDER, sites=SITES, keepout=keepout,
                           level_y=level_y(), pad_side=PAD_SIDE, **kw)


# the track plan's contact positions: B's second contact at the left end of its window and
# nor's at the right end of its window, so X rises between them from its n node
PAD_SIDE = {3: "lo", 4: "hi"}


# ----------------------------------------------------------------------------- tracks
def _t0() -> float:
    """T0 (bottom edge): li.space above the n-row supply contacts' li1 (W-independent)."""
    r = tech.rules()
    return snap(generator.supply_window("n", r["nfet.min_w"])[1] + r["li.space"])


def level_y() -> dict:
    """Every gate contact on one level, its 'v' li1 li.space above T0 (the generator keeps
    it inside the band: licon.diff_space over the n row, the P-diffusion spacing under the p row)."""
    r = tech.rules()
    y = snap(_t0() + r["li.width"] + r["li.space"] + r["li.enc_licon_dir"])
    return {"L1": y, "L2": y}


def tracks(pl) -> dict:
    """y (bottom edge) of the li1 tracks T0 and T2, from the rows as the generator draws
    them; with the contacts placed, M: the router's met1 track through the gate contacts."""
    r = tech.rules()
    ls, lw = r["li.space"], r["li.width"]
    wp = min(c.p.w for c in pl.cols)
    t2 = snap(generator.contact_li("p", wp)[0] - ls - lw)               # under the p contacts
    out = {"T0": _t0(), "T2": t2, "lw": lw}
    if all(p.y for p in pl.pads):
        out["M"] = _met1_track_at(max(p.y for p in pl.pads) + r["licon.width"] / 2)
    return out


def _met1_track_at(y: float) -> float:
    ys = [generator.track_y(k) for k in range(int(H / TEMPLATE["met1_tracks"]["pitch"]) + 1)]
    return min(ys, key=lambda v: abs(v - y))


def keepout(pl) -> list:
    """T2 passes over A's contact (B) and over nor's (X): those keep their li1 off T2 ('h')."""
    r = tech.rules()
    t = tracks(pl)
    y1, y2 = t["T2"], t["T2"] + t["lw"]
    half = r["licon.width"] / 2 + r["li.enc_licon_dir"]      # an 'h' contact's li1 half-width
    return [("b", p.anchor - half, y1, p.anchor + half, y2) for p in (pl.pad_of(1), pl.pad_of(4))]


# ----------------------------------------------------------------------------- routes
def _li(cv, x1, y1, x2, y2):
    cv.rect("li", x1, y1, x2, y2)


def route(pl, cv) -> None:
    """Route by track (see the module docstring)."""
    r = tech.rules()
    T = tracks(pl)
    lw, ls = r["li.width"], r["li.space"]
    m = r["mcon.width"]
    t0, t2, ym = T["T0"], T["T2"], T["M"]
    mtop = snap(ym + m / 2)                                 # top of an mcon on track M
    pads = {k: pl.pad_of(k) for k in range(len(pl.cols))}
    g = pl.gaps
    b0, a_li, b3, n4 = pads[0].li, pads[1].li, pads[3].li, pads[4].li
    # ---- nor: met1 M0 from an mcon at the foot of its p node (left end) over to B's first
    # gate and down it, then along T0's centre line over its n node (gap 1) to nor's contact
    # (column 4), whose li1 reaches down to it (X rises left of that contact). The riser
    # keeps off the cell edge, where an abutting cell's pin has its access vias, and off A's
    # gate: beside it (over gap 1) it couples nor to A, whose rise nor answers by falling
    # (0.7 ps more of the worst delay at ss, measured by the sizing sweep's bench)
    px, nx = g[0].li["p"], g[1].li["n"]
    y0c = snap(t0 + lw / 2)                                  # M0: T0's centre line
    xpc = snap((px[0] + px[2]) / 2)
    ypc = snap(px[1] + m / 2)                                # an mcon at the p contact's foot
    xnc = snap((nx[0] + nx[2]) / 2)
    _li(cv, nx[0], nx[3] - lw, nx[2], t0 + lw)               # the n node's li1 up to M0's mcon
    _li(cv, n4[0], t0, n4[2], n4[3])                         # nor's contact down to M0
    for x, y, d in ((xpc, ypc, "h"), (xnc, y0c, "h"), (pads[4].anchor, y0c, "v")):
        stack(cv, x, y, "li", "met1", dir=d, land=False)
    xv = pads[0].anchor
    Pen(cv, "met1", (xpc, ypc)).to(xv, ypc).to(xv, y0c).to(pads[4].anchor, y0c)
    # ---- X: its n node (gap 4) rises between B's and nor's contacts to T2, then along T2
    # into the p node at the right end
    xn, xp = g[4].li["n"], g[5].li["p"]
    _li(cv, xn[0], xn[1], xn[2], t2 + lw)
    _li(cv, xn[0], t2, xp[2], t2 + lw)
    _li(cv, xp[0], t2, xp[2], xp[1])
    # ---- B: T2 from column 0's contact to column 3's, each rising into it
    _li(cv, b0[0], b0[1], b0[2], t2 + lw)
    _li(cv, b3[0], b3[1], b3[2], t2 + lw)
    _li(cv, b0[0], t2, b3[2], t2 + lw)
    # ---- A: its contact's li1 raised to hold an mcon on M
    _li(cv, a_li[0], a_li[1], a_li[2], mtop)
    # ---- y1p: its two p nodes (the left strip's end, gap 4) joined in li1 at the foot of their
    # contacts, under the VPWR contact at the break's right end (a supply node's licons sit
    # against its rail, its li1 stays high) and over T2
    ya, yb = g[3].li["pL"], g[4].li["p"]
    _li(cv, ya[0], ya[1], yb[2], snap(ya[1] + lw))
    # ---- pins on li1
    cv.pin("A", "li", a_li[0], a_li[1], a_li[2], mtop)
    cv.pin("B", "li", b0[0], t2, b3[2], t2 + lw)
    cv.pin("X", "li", xn[0], xn[1], xn[2], t2 + lw)
    cv.pin("X", "li", xn[0], t2, xp[2], t2 + lw)


build = stick_build(NAME, place, route)


CELL = register(CellDef(
    name=NAME,
    inputs=("A", "B"),
    outputs={"X": "(A&!B) | (!A&B)"},
    drive=1,
    build=build,
    place=place,
    kit_equivalent="sky130_fd_sc_hd__xor2_1",
    notes={"sites": SITES, "order": ORDER,
           "met1": lambda: MET1_USES, "one_site_less": lambda: why_not_fewer_sites()},
))


# ----------------------------------------------------------------------------- report text
MET1_USES = [
    ("M0: nor, from its p node (left end) over its n node to its gate contact (column 4)",
     "X rises from its n node (gap 4) to T2 between B's and nor's contacts and runs on T2 to "
     "its p node, so nor's contact is closed in by X in li1 (an li1 track from the left would "
     "cross X's rise); its riser runs down B's first gate, 0.2 um further from the cell edge than "
     "the p node's column (a riser over gap 1, beside A's gate, was tried: nor couples to A and "
     "the worst delay at ss grows 0.7 ps, past the kit's); with n 0.65 / p 1.00 the band holds one contact level and one li1 "
     "track under it and one over it, which A's and B's contacts and B's T2 take"),
]


def why_not_fewer_sites() -> str:
    return ("the strip needs 3.195 um (5 gates, the p row's break 0.79 um, one W step of 0.055 um "
            "for the NOR pfets): 7 sites (3.22 um); 6 sites are 2.76 um. The p row breaks because "
            "the AOI21 pull-up with (A | B) at VPWR and the nor-gated pfet at X has four odd "
            "diffusion nodes (VPWR, y1p, nor, X). The other series order (nor-gated pfet at VPWR) "
            "has two (nor, y1p) and places in 2.62 um (6 sites), but it is a different cell on "
            "the bench: its y1p no longer sits between two off pfets in the A&B state (no stack "
            "effect: the two AOI pfets leak at the full supply) and it charges y1p in the arcs "
            "where nor toggles, the worst-energy arcs; and both of its unbroken column orders put "
            "X's p node between the two y1p nodes and beside a gate contact whose window is shut "
            "(contacted gaps on both sides), so X cannot pass from its p node to its n node between "
            "that contact and the next (0.46 um between their li1 with the next one at the far end "
            "of its window; an li1 track and its two spaces need 0.51 um). The kit's xor2_1 has "
            "the same NOR2 + AOI21 in 7 sites.")
