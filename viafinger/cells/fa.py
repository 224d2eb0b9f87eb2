"""viafinger_hd__fa_1: the 28-transistor mirror full adder, COUT = maj(A,B,CIN), SUM = A^B^CIN.

Stick diagram (columns left to right; n row below, p row above, the same gate in both;
(x) an uncontacted series node; || the diffusion break; the generator places, folds,
orients, contacts and puts each gate contact on its level):

    p: COUT |VPWR (x1) cobar x2 VPWR x2 || VPWR y1 VPWR y1 sumbar (y2) (y3) VPWR| SUM
    g:   cobar  A   B    CIN  A    B   ==  B   CIN  A  cobar   A   CIN   B  sumbar
    n: COUT |VGND (x1) cobar x2 VGND x2 || VGND y1 VGND y1 sumbar (y2) (y3) VGND| SUM
        carry stage: B-A series from cobar, CIN to x2, A|B from x2    sum stage, 3-stack A-CIN-B
        the two B gates either side of the break share one contact (a poly bridge)

Routes by track (y from bottom):
    Rn  met1 over the n contacts: the x2 and y1 stubs; cobar and sumbar from their nodes
    M1  met1 at the L1 contacts: cobar, from its riser CV (beside the COUT inverter, on
        that inverter's gate contact) to e6's contact
    T   li1 between the contact levels: CIN (a dip under B's riser in the break)
    Mm  met1 at T's height: B (risers from its contacts)
    M2  met1 at the L2 contacts: A (risers from its L1 contacts)
    Rp  met1 over the p contacts: as Rn
    edges: COUT and SUM li1 straps against the cell edges; sumbar's riser SV on the SUM
    inverter's gate contact.
Every met1 use is internal (OBS) and listed in the report. Pins on li1, each reaching one of
the router's met1 tracks where no met1 of the cell is within a via's reach and there is room
along the track: CIN (its last contact) and B (its last contact, after T has ended) on the
track just below M1's level right of e6, A on the track above M2's level right of M2's end.
The 3-stack's order (A, CIN, B from sumbar) is what leaves these three places free: the
net whose bus ends on a column cannot be reached on its own bus's track or the neighbours,
and T cannot pass a B riser.

Width: 16 sites (kit fa_1: 16). The strip alone places in 15 sites (one strip with a
two-finger inverter: 6.86 um); the band between the rows cannot carry the three input
buses, cobar to e6 and the two n-p joins at that pitch (see the report).
"""
from __future__ import annotations

from . import CellDef, register, stick_build
from .. import generator, paths, tech
from ..primitives import Pen, stack
from ..template import H, TEMPLATE
from ..tech import snap

NAME = "viafinger_hd__fa_1"
SITES = 16
ORDER = [("MN13", "MP13"),                                   # COUT inverter
         ("MN2", "MP2"), ("MN1", "MP1"),                     # A-B series (x1 inner)
         ("MN3", "MP3"),                                     # CIN to x2
         ("MN4", "MP4"), ("MN5", "MP5"),                     # A | B from x2
         ("MN8", "MP8"), ("MN9", "MP9"), ("MN7", "MP7"),     # B, CIN, A to y1
         ("MN6", "MP6"),                                     # cobar: sumbar to y1
         ("MN10", "MP10"), ("MN11", "MP11"), ("MN12", "MP12"),  # A-CIN-B series (y2, y3 inner)
         ("MN14", "MP14")]                                   # SUM inverter
# the track plan: gate contacts at L1 (low) or L2 (high), li1 track T between them for CIN
LEVELS = {1: "L1", 2: "L2", 3: "L1", 4: "L2", 5: "L2", 6: "L2", 7: "L1", 8: "L2", 9: "L1", 10: "L2",
          11: "L1", 12: "L2"}


def level_y() -> dict:
    """L1 as low as licon.diff_space allows over the 0.42 n fingers; L2 one li1 track (T)
    and li.space on each side above it."""
    r = tech.rules()
    l1 = snap(generator._rows()["n"]["y0"] + 0.42 + r["licon.diff_space"])
    l2 = snap(l1 + 2 * r["licon.width"] + 2 * r["li.space"])     # L1 li, space, T, space
    return {"L1": l1, "L2": l2}


def t_track() -> tuple[float, float]:
    """The li1 track T between the two contact levels ('h' contacts: li1 only over the licon)."""
    r = tech.rules()
    ly = level_y()
    y1 = snap(ly["L1"] + r["licon.width"] + r["li.space"])
    return y1, snap(y1 + r["li.width"])


def keepout(pl) -> list:
    """T runs from CIN's first contact to its last (the contacts in between keep clear)."""
    ks = [c.k for c in pl.cols if c.net == "CIN"]
    y1, y2 = t_track()
    return [("b", pl.cols[ks[0]].x, y1, pl.cols[ks[-1]].x, y2)]


def place(**kw):
    return generator.place(NAME, paths.cdl(NAME), ORDER, sites=SITES, levels=LEVELS, level_y=level_y(),
                           keepout=keepout, **kw)




# ----------------------------------------------------------------------------- routes
def _tracks() -> dict:
    """y of every routing track (centre of the wire; mcon bottom where a via lands)."""
    r = tech.rules()
    m, me, med = r["mcon.width"], r["met1.enc_mcon"], r["met1.enc_mcon_dir"]
    ly = level_y()
    half_rail = TEMPLATE["rail_width"] / 2
    rn = snap(half_rail + r["met1.space"] + med)            # R_n mcon bottom: 'v' landing above the rail
    rp = snap(H - half_rail - r["met1.space"] - med - m)    # R_p mcon bottom
    # the sumbar rows, nearer the rails ('h' landings): a via up to met2 then fits on the
    # router tracks beside the pins (the track above R_n and the one below R_p)
    rnh = snap(half_rail + r["met1.space"] + me)
    rph = snap(H - half_rail - r["met1.space"] - me - m)
    t1, t2 = t_track()
    return {"Rn": rn, "Rp": rp, "Rnh": rnh, "Rph": rph, "M1": ly["L1"], "M2": ly["L2"], "Mm": t1,
            "T": (t1, t2)}


def access_tracks() -> dict:
    """The router's met1 tracks the pins are reached on: 'low' just above M1's level
    (free where M1 has ended), 'high' the first above M2's level (free where M2 has ended)."""
    t = TEMPLATE["met1_tracks"]
    ly = level_y()
    ys = [snap(t["offset"] + k * t["pitch"]) for k in range(int(H / t["pitch"]))]
    low = max(y for y in ys if y <= ly["L1"] + tech.rule("mcon.width") / 2)
    high = min(y for y in ys if y > ly["L2"] + tech.rule("mcon.width"))
    return {"low": low, "high": high}


def _mcon(cv, x, y0, orient="h"):
    """An mcon with its bottom at y0 centred on x, dropped on the li1 drawn there; its met1
    landing wide along `orient` ('h' or 'v')."""
    stack(cv, x, y0 + tech.rule("mcon.width") / 2, "li", "met1", dir=orient, land=False)


def _m1h(cv, y0, xa, xb):
    """A met1 wire along the track whose mcon bottom is y0, from xa to xb."""
    yc = y0 + tech.rule("mcon.width") / 2
    Pen(cv, "met1", (xa, yc)).to(xb, yc)


def _riser(cv, layer, x, ya, yb, width=None):
    """A vertical stroke at x covering ya..yb (at least its width long)."""
    pen = Pen(cv, layer, (x, min(ya, yb)), width)
    h = pen.width / 2
    lo, hi = min(ya, yb) + h, max(max(ya, yb) - h, min(ya, yb) + h)
    Pen(cv, layer, (x, lo), width).to(x, hi)


def _liv(cv, x, ya, yb, width=None):
    """An li1 riser at x covering ya..yb."""
    _riser(cv, "li", x, ya, yb, width)


def _lih(cv, y1, xa, xb):
    """An li1 track whose bottom edge is y1, from xa to xb."""
    yc = y1 + tech.rule("li.width") / 2
    Pen(cv, "li", (xa, yc)).to(xb, yc)


def route(pl, cv) -> None:
    """Route by track (see the module docstring)."""
    r = tech.rules()
    T = _tracks()
    m = r["mcon.width"]
    pad = {k: pl.pad_of(k) for k in range(len(pl.cols))}
    g = [c.x for c in pl.cols]

    def contact(k, row, side=None):
        key = row + (side or "")
        return pl.gaps[k].li[key]

    def row_pad(k, row, side=None, x=None, near=False):
        """A row-track via on the contact of gap k: its li reaches the mcon ('near': the
        track nearer the rail, an 'h' landing)."""
        x1, y1, x2, y2 = contact(k, row, side)
        xc = snap((x1 + x2) / 2) if x is None else x
        if row == "n":
            y = T["Rnh"] if near else T["Rn"]
            _liv(cv, (x1 + x2) / 2, y1, max(y2, y + m), x2 - x1)
        else:
            y = T["Rph"] if near else T["Rp"]
            _liv(cv, (x1 + x2) / 2, min(y1, y), y2, x2 - x1)
        _mcon(cv, xc, y, "h" if near else "v")
        return xc

    def row_wire(row, xa, xb, near=False):
        _m1h(cv, T[("Rn" if row == "n" else "Rp") + ("h" if near else "")], xa, xb)

    # ---- outputs at the cell edges
    generator.edge_output(pl, cv, "COUT")
    generator.edge_output(pl, cv, "SUM")
    # ---- stubs: x2 (gap 4 and the end of the first strip), y1 (gaps 7 and 9), in both rows
    brk = 6
    for row in "np":
        a = row_pad(4, row)
        b = row_pad(brk, row, "L")
        row_wire(row, a, b)
        a = row_pad(7, row)
        b = row_pad(9, row)
        row_wire(row, a, b)
    # ---- cobar: rows from its node (gap 3) to a met1 riser CV beside the COUT inverter's
    # contact, which it also lands on; M1 from CV to e6's contact (column 9)
    p0 = pad[0]
    xcv = snap(p0.li[2] - m / 2)
    for row in "np":
        b = row_pad(3, row)
        row_wire(row, xcv, b)
    w = r["met1.width"] / 2
    _riser(cv, "met1", xcv, T["Rn"], T["Rp"] + m)
    _mcon(cv, xcv, p0.y, "v")                       # on the inverter's gate contact
    e, ed = r["met1.enc_mcon"], r["met1.enc_mcon_dir"]
    _riser(cv, "met1", xcv, T["M1"] + m / 2 - w, p0.y + m + ed, m + 2 * e)   # M1 up to it
    _mcon(cv, g[9], T["M1"], "h")                   # e6's contact (L1)
    _m1h(cv, T["M1"], xcv, g[9])
    # ---- sumbar: rows from its node (gap 10) to a met1 riser SV over the SUM inverter's contact
    p13 = pad[13]
    xsv = snap(p13.li[0] + m / 2 + 0.02)
    for row in "np":
        a = row_pad(10, row, near=True)
        row_wire(row, a, xsv, near=True)
    Pen(cv, "met1", (xsv, T["Rnh"] + m / 2)).to(xsv, T["Rph"] + m / 2)
    _mcon(cv, xsv, p13.y, "v")
    # ---- A on M2: contacts at L2 land directly; the others rise in li at their gate
    for k in (1, 4, 8, 10):
        p = pad[k]
        if p.y < T["M2"]:
            _liv(cv, p.anchor, p.y, T["M2"] + m)
        _mcon(cv, p.anchor, T["M2"], "h")
    _m1h(cv, T["M2"], pad[1].anchor, pad[10].anchor)
    # ---- B on Mm: risers from L2 down / from L1 up at each contact
    for k in (2, 5, 12):
        p = pad[k]
        x = p.anchor if k != 5 else snap(p.li[0] + r["li.width"] / 2)
        if p.y > T["Mm"]:
            _liv(cv, x, T["Mm"], p.y + r["licon.width"])
        else:
            _liv(cv, x, p.y, T["Mm"] + m)
        _mcon(cv, x, T["Mm"], "h")
    _m1h(cv, T["Mm"], pad[2].anchor, pad[12].anchor)
    # ---- CIN on T (li1): risers at its contacts; a dip under B's riser in the break
    t1, t2 = T["T"]
    for k in (3, 7, 11):
        p = pad[k]
        if p.y < t1:
            _liv(cv, p.anchor, p.y, t2)
        else:
            _liv(cv, p.anchor, t1, p.y + r["licon.width"])
    lw = r["li.width"]
    bx = snap(pad[5].li[0] + lw / 2)                   # B's riser in the break
    da = snap(bx - lw / 2 - r["li.space"] - lw / 2)    # dip down left of it
    db = snap(pad[5].li[2] + r["li.space"] + lw / 2)   # and up right of the bridge contact
    dy1 = T["M1"]
    _lih(cv, t1, pad[3].anchor, da)
    _liv(cv, da, dy1, t2)
    _lih(cv, dy1, da, db)
    _liv(cv, db, dy1, t2)
    _lih(cv, t1, db, pad[11].anchor)
    # ---- pins on li1, each reaching a router track (y = 0.17 + k 0.34) clear of the
    # cell's met1, with room along it: CIN and B below their last contacts (track 0.85,
    # where M1 has ended), A above its last contact (track 1.87, where M2 has ended)
    acc = access_tracks()
    ya = snap(acc["low"] - m / 2)                      # mcon bottom on the low access track
    _liv(cv, pad[12].anchor, ya, pad[12].y)            # B: down from its last contact
    _liv(cv, pad[11].anchor, ya, pad[11].y)            # CIN: its contact is already there
    yb = snap(acc["high"] - m / 2)
    xa = pad[12].anchor                                # (vias from M2's end + met1.space on)
    # A: up from its last contact, li.space right of the sumbar p contact's li, then along
    xr = snap(pl.gaps[10].li["p"][2] + r["li.space"] + r["li.width"] / 2)
    _liv(cv, xr, pad[10].li[1], yb + m)
    _lih(cv, yb, xr, xa)
    for net, k in (("A", 10), ("B", 12), ("CIN", 11)):
        cv.pin(net, "li", *pad[k].li)


build = stick_build(NAME, place, route)


CELL = register(CellDef(
    name=NAME,
    inputs=("A", "B", "CIN"),
    outputs={"COUT": "(A&B) | (A&CIN) | (B&CIN)", "SUM": "(A&!B&!CIN) | (!A&B&!CIN) | (!A&!B&CIN) | (A&B&CIN)"},
    drive=1,
    build=build,
    place=place,
    kit_equivalent="sky130_fd_sc_hd__fa_1",
    notes={"sites": SITES, "narrower": True, "order": ORDER,
           "met1": lambda: MET1_USES, "one_site_less": lambda: why_not_fewer_sites()},
))


# ----------------------------------------------------------------------------- report text
MET1_USES = [
    ("Rn / Rp: x2 and y1 stubs", "the two diffusion nodes of x2 (and of y1) sit either side of a supply contact "
     "whose li1 runs to the rail; li1 cannot pass over it in the row"),
    ("Rn / Rp: cobar and sumbar from their nodes to their risers", "the band above the node is taken by "
     "the neighbouring gates' contacts (li1 would come within li.3 of them)"),
    ("CV, SV: cobar and sumbar risers", "the n-p join of each internal net, beside its inverter's gate "
     "contact; li1 there would cross the input tracks"),
    ("M1: cobar to e6 (column 9)", "cobar crosses every input's span; T (li1) carries CIN"),
    ("Mm: B", "the contacts alternate between two levels, so a third input cannot run in li1"),
    ("M2: A", "as B"),
]


def why_not_fewer_sites() -> str:
    return ("the strip places (one strip with a two-finger output inverter, the issue's arithmetic, "
            "needs 6.64 um plus the contact widening the generator's rule (d) adds, about 0.22 um: "
            "6.86 um), but it does not route: around e6 (the cobar-gated device of the "
            "sum stage) all three inputs have gates on both sides, so A, B, CIN and cobar need four tracks "
            "a gate contact can reach there; with two contact levels the band offers three (two met1 "
            "tracks at the contact levels and one li1 or met1 track between them, which exclude each other "
            "at a riser), and the rows are taken by the x2/y1 stubs and the internal nets' n-p joins. "
            "At 16 sites the same band leaves, right of e6, just the three places where the input pins "
            "reach a free met1 track of the router. The kit's own fa_1 (16 sites) solves the count with "
            "its A and B buses on met1 as pins.")
