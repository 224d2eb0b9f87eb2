"""viafinger_hd__maj3_1: majority X = maj(A,B,C), the mirror adder's carry stage with an output inverter (12 FETs).

The carry stage and inverter are fa_1's first strip.

Stick diagram (columns left to right; n row below, p row above, the same gate in both;
(x) an uncontacted series node; the generator places, folds, orients, contacts and puts
each gate contact on its level):

    p:  X |VPWR (x1p) xbar  x2p  VPWR  x2p|
    g:  xbar   A    B    C    A    B
    n:  X |VGND (x1n) xbar  x2n  VGND  x2n|
         inverter, A-B series from xbar, C from xbar to x2, A|B from x2

Contact levels (licon bottom): L1 as low as licon.diff_space allows over the stage's n
fingers (C, B's last), L2 li.space over the A track (B's first); A's last sits under the B
track (the generator reads the tracks as keepouts), A's first where the inverter's wide
diffusions leave room (the generator clamps it there).

Routes by track (y from the bottom):
    Rn  met1 on the router's track 1 over the n contacts: x2n, its two nodes (either side
        of a VGND node; li1 cannot pass over that node's contact)
    N   li1 from xbar's n contact, at contact height, up over the VGND contact by the
        inverter, to the riser R
    C   C's contact ('h'), its li1 down to the router's track 2 for the via
    A   li1 track over C's contact: A's first contact (beside the inverter) to its last
    B   li1 on the router's track 5: up from B's first contact (over the A track), over A's
        last, down to B's last
    P   li1 from xbar's p contact, as N, under the VPWR contact
    Rp  met1 on the router's track 6 over the p contacts: x2p, as Rn
    R   li1 riser li.space right of X's contacts, on the inverter's gate contact: the n-p
        join of xbar (the ring N-R-P, open at xbar's node, where A and B leave it)
    X   li1 strap against the left cell edge (the generator's edge output)
met1 only for the two x2 stubs (OBS in the LEF), each on a router track; pins on li1.

Width: 8 sites (kit maj3_1: 8): the strip places in 3.20 um of 7 sites (see
why_not_fewer_sites for 6); the eighth widens x2's n node (gap 4, GAP_EXTRA), which moves
the Rn stub's left end 0.23 um right of C's contact: C's access vias on router track 2 keep
met1.space to it.  In 7 sites OpenROAD's pin access kept 2 usable access points on C (the
kit's worst pin: 4); in 8, 10.

Sizing: stage nfets 0.36 (special_nfet_01v8), stage pfets 0.42, the output inverter the kit's
(n 0.65, p 1.00), as the sizing sweep chose (reports/data/viafinger_hd__maj3_1_sweep.md): with
the kit's 0.42 nfets A's and B's input capacitance is 1.10-1.11x the kit's (each drives two n and
two p gates, as in the kit cell, plus its li1 tracks); 0.36 brings it to 1.06x and is faster (less
drain capacitance on xbar); p 0.55 would be faster still but costs 1.15-1.21x in input
capacitance; any W step between neighbouring stage columns needs 0.03 um more than the strip has.
"""
from __future__ import annotations

from . import CellDef, register, stick_build
from .. import generator, paths, tech
from ..errors import ViafingerError
from ..primitives import Pen, stack
from ..template import TEMPLATE
from ..tech import snap

NAME = "viafinger_hd__maj3_1"
SITES = 8
# the eighth site widens x2's n node (gap 4): the Rn stub's left end moves clear of C's
# access vias on router track 2 (pin access, reports/routability.md)
GAP_EXTRA = {4: 0.46}
ORDER = [("MN6", "MP6"),                    # output inverter (gate xbar)
         ("MN2", "MP2"), ("MN1", "MP1"),    # A-B series from xbar (x1 inner)
         ("MN3", "MP3"),                    # C from xbar to x2
         ("MN4", "MP4"), ("MN5", "MP5")]    # A | B from x2
# gate contacts: C and B (last) low, B (first) and A (last) high (A's last under the B
# track); A's first sits where the inverter's wide diffusions leave room (the generator
# clamps it there)
LEVELS = {1: "L1", 2: "L2", 3: "L1", 4: "L2", 5: "L1"}


def track(k: int) -> float:
    """Centre y of the router's met1 track k (generator.track_y)."""
    return generator.track_y(k)


def _widths(widths: dict | None = None) -> dict[str, float]:
    """Device W: the CDL's, with the overrides `widths` (the sizing sweep's)."""
    return {n: d.w for n, d in generator.read_cdl(paths.cdl(NAME), NAME)[1].items()} | dict(widths or {})


def level_y(widths: dict | None = None) -> dict:
    """L1 as low as licon.diff_space allows over the stage's n fingers (C and B's last);
    L2 ('h' li1) li.space over the A track (B's first)."""
    r = tech.rules()
    devs = generator.read_cdl(paths.cdl(NAME), NAME)[1]
    wn = max(w for n, w in _widths(widths).items() if devs[n].row == "n" and devs[n].g != "xbar")
    l1 = snap(generator._rows()["n"]["y0"] + wn + r["licon.diff_space"])
    a2 = snap(l1 + r["licon.width"] + r["li.space"] + r["li.width"])     # the A track's top
    return {"L1": l1, "L2": snap(a2 + r["li.space"])}


def _tracks(ly: dict) -> dict:
    """(bottom, top) of the li1 tracks in the band and y of the met1 stubs, for the contact
    levels `ly`."""
    r = tech.rules()
    w = r["li.width"]
    a2 = snap(ly["L2"] - r["li.space"])                  # A: over C's low contact ('h')
    b1 = snap(track(5) - w / 2)                          # B: on router track 5
    return {"A": (snap(a2 - w), a2), "B": (b1, snap(b1 + w)),
            "Rn": track(1), "Rp": track(6)}


def keepout(pl, ly: dict) -> list:
    """The li1 tracks in the band, as the contacts must see them: A (row 'b') passes over
    C's contact and under B's first, which take 'h' li1; B (row 'p', a ceiling) passes over
    A's last contact, right of B's first; A's first contact, beside the inverter, is clear
    of both."""
    r = tech.rules()
    T = _tracks(ly)
    reach = r["licon.width"] / 2 + r["li.enc_licon_dir"] + r["li.space"]
    x0 = snap(pl.cols[1].pad.anchor + reach + tech.GRID)
    xa4 = snap(pl.cols[4].pad.anchor + r["licon.width"] / 2)
    xb0 = snap(pl.cols[2].pad.anchor + reach + tech.GRID)
    xb5 = snap(pl.cols[5].pad.anchor + r["licon.width"] / 2)
    out = [("b", x0, *T["A"][:1], xa4, T["A"][1]), ("p", xb0, T["B"][0], xb5, T["B"][1])]
    # x2's contacts, their li1 grown to the stubs' mcons
    for g, row, k in _x2_contacts(pl):
        li = next(o[1:] for o in pl.obstacles["li"] if o[0] == row and o[1] < g.x < o[3])
        lo, hi = _stub_li(li, T[k])
        out.append((row, li[0], lo, li[2], hi))
    return out


def _x2_contacts(pl):
    """(gap, row, stub track) of each x2 node: the met1 stub Rn (n row) or Rp (p row)."""
    return [(g, row, k) for row, k in (("n", "Rn"), ("p", "Rp")) for g in pl.gaps
            if g.nets.get(row) == f"x2{row}" and g.contacted.get(row)]


def _stub_li(li: tuple, y: float) -> tuple[float, float]:
    """y extent of a contact's li1 grown to hold an mcon centred at y."""
    m = tech.rule("mcon.width")
    return min(li[1], snap(y - m / 2)), max(li[3], snap(y + m / 2))


def place(**kw):
    ly = level_y(kw.get("widths"))
    return generator.place(NAME, paths.cdl(NAME), ORDER, sites=SITES, levels=LEVELS, level_y=ly,
                           keepout=lambda pl: keepout(pl, ly), gap_extra=GAP_EXTRA, **kw)


# ----------------------------------------------------------------------------- routes
def _box(cv, x1, y1, x2, y2, layer="li"):
    """The wire covering (x1, y1)-(x2, y2): one Pen stroke along its longer side, as wide as
    the shorter (its centre line on the grid)."""
    x1, y1, x2, y2 = snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))
    w, h = round(x2 - x1, 4), round(y2 - y1, 4)
    if w >= h:
        yc = round((y1 + y2) / 2, 4)
        pts, width = ((x1 + h / 2, yc), (x2 - h / 2, yc)), h
    else:
        xc = round((x1 + x2) / 2, 4)
        pts, width = ((xc, y1 + w / 2), (xc, y2 - w / 2)), w
    if any(abs(snap(v) - v) > 1e-9 for p in pts for v in p):
        raise ViafingerError(f"{NAME}: wire {x1, y1, x2, y2} has its centre line off the grid")
    Pen(cv, layer, pts[0], width).to(*pts[1])


def route(pl, cv) -> None:
    """Route by track (see the module docstring)."""
    r = tech.rules()
    w, sp, m = r["li.width"], r["li.space"], r["mcon.width"]
    T = _tracks(pl.levels)
    pads = {c.k: c.pad for c in pl.cols}
    xb = pl.node("xbar", "n")                  # xbar's node (n and p contacted there)
    sup = pl.gaps[1]                           # the supply node shared with the inverter
    # ---- X at the left cell edge
    generator.edge_output(pl, cv, "X")
    # ---- the ring: R beside the X contact, on the inverter's gate contact
    rx1 = snap(pl.node("X", "n").li["n"][2] + sp)
    rx2 = snap(rx1 + w)
    # N: over the VGND contact (li.space above its li1), down to contact height right of it
    sx2 = sup.li["n"][2]
    n_hi = snap(sup.li["n"][3] + sp)
    cx1, cy1, cx2, cy2 = xb.li["n"]
    jx1 = snap(sx2 + sp)
    _box(cv, rx1, n_hi, snap(jx1 + w), n_hi + w)            # over VGND
    _box(cv, jx1, snap(cy2 - w), snap(jx1 + w), n_hi + w)   # the step
    _box(cv, jx1, snap(cy2 - w), cx2, cy2)                  # at contact height to xbar
    # P: the same under the VPWR contact
    p_lo = snap(sup.li["p"][1] - sp - w)
    cx1, cy1, cx2, cy2 = xb.li["p"]
    _box(cv, rx1, p_lo, snap(jx1 + w), p_lo + w)
    _box(cv, jx1, p_lo, snap(jx1 + w), snap(cy1 + w))
    _box(cv, jx1, cy1, cx2, snap(cy1 + w))
    _box(cv, rx1, n_hi, rx2, p_lo + w)                      # R
    # ---- A: first contact (beside the inverter) to the last along the A track
    a1, a2 = T["A"]
    p1, p4 = pads[1], pads[4]
    _box(cv, p1.li[0], a1, p4.li[2], a2)
    _box(cv, p4.li[0], a1, p4.li[2], p4.li[3])         # up to A's last contact
    # ---- B: first contact (over the A track) up to the B track, along it, down to B's last
    b1, b2 = T["B"]
    p2, p5 = pads[2], pads[5]
    bx = snap(jx1 + w + sp)                    # the riser keeps li.space from P's step
    _box(cv, bx, p2.li[1], p2.li[2], b2)
    _box(cv, bx, b1, p5.li[2], b2)
    _box(cv, p5.li[0], p5.li[1], p5.li[2], b2)
    # ---- C: its contact's li1 down to router track 2 and left, for the router's via
    p3 = pads[3]
    c1 = snap(track(2) - m / 2)
    cxl = snap(cx2 - w / 2)                   # over xbar's node, li.space above its n li1
    _box(cv, cxl, c1, p3.li[2], p3.li[3])
    # ---- x2: met1 stubs on Rn and Rp between its two contacts in each row
    xs: dict = {}
    for g, row, k in _x2_contacts(pl):
        x1, y1, x2, y2 = g.li[row]
        lo, hi = _stub_li(g.li[row], T[k])
        _box(cv, x1, lo, x2, hi)
        xc = snap((x1 + x2) / 2)
        stack(cv, xc, T[k], "li", "met1", dir="h", land=False)
        xs.setdefault(k, []).append(xc)
    for k, x in xs.items():
        Pen(cv, "met1", (min(x), T[k])).to(max(x), T[k])
    # ---- pins on li1
    cv.pin("A", "li", p1.li[0], a1, p4.li[2], a2)
    cv.pin("B", "li", bx, b1, p5.li[2], b2)
    cv.pin("C", "li", cxl, c1, p3.li[2], p3.li[3])


build = stick_build(NAME, place, route)


CELL = register(CellDef(
    name=NAME,
    inputs=("A", "B", "C"),
    outputs={"X": "(A&B) | (A&C) | (B&C)"},
    drive=1,
    build=build,
    place=place,
    kit_equivalent="sky130_fd_sc_hd__maj3_1",
    notes={"sites": SITES, "narrower": True, "order": ORDER,
           "met1": lambda: MET1_USES, "one_site_less": lambda: why_not_fewer_sites()},
))


# ----------------------------------------------------------------------------- report text
MET1_USES = [
    ("Rn / Rp: x2 stubs (router tracks 1 and 6)", "x2's two nodes sit either side of a supply node whose "
     "contact's li1 runs to the rail; an li1 track over that contact would leave the band at C's column "
     "two li1 levels, and C's contact with the A and B tracks passing it needs three"),
]


def why_not_fewer_sites() -> str:
    """Six gate columns whose five inner gaps hold one series node only (x1): the others
    are contacted; plus the contacted ends to the cell edges."""
    P = generator.pitches()
    L = TEMPLATE["gate_length"]
    inner = 4 * (P["contacted"] + L) + (P["uncontacted"] + L)
    ends = 2 * (L / 2 + P["end"] + P["edge"])
    pl = place()
    placed = snap(pl.cols[-1].x - pl.cols[0].x + ends - sum(GAP_EXTRA.values()))
    return (f"the strip places there, but C's access vias on router track 2 lack met1.space to the Rn "
            f"stub: OpenROAD's pin access kept 2 usable access points on C (the kit's worst pin 4); the "
            f"eighth site widens x2's n node (gap 4). Fewer than 7: "
            f"six gate columns with four contacted inner gaps ({P['contacted'] + L:.2f} um pitch) and one "
            f"uncontacted ({P['uncontacted'] + L:.2f}, the series node x1: every other node joins three "
            f"devices or a supply), and {ends / 2:.2f} um from each outer gate centre to its cell edge, need "
            f"{inner + ends:.2f} um at the least, more than 6 sites ({6 * TEMPLATE['site_width']:.2f} um); as "
            f"placed, with the W step at the inverter and room for B's first contact, {placed:.2f} um. Any "
            f"unbroken strip runs from X to x2 (the odd nodes of each row's graph) and leaves only x1 "
            f"uncontacted, so no column order does better.")
