"""viafinger_hd__fa_1: the 28-transistor mirror full adder, COUT = maj(A,B,CIN), SUM = A^B^CIN.

Stick diagram (columns left to right, numbered 0..13; n row below, p row above, the same gate
in both; (x) an uncontacted series node; | the diffusion break; the generator places, folds,
orients, contacts and puts each gate contact on its level, rules (a)-(d) of
viafinger/generator.py):

    p: COUT|VPWR (x1) cobar x2 VPWR x2 | VPWR y1 VPWR y1 sumbar (y2) (y3) VPWR|SUM
    g:   cobar  A    B   CIN   B    A     A   B    CIN cobar  CIN   B    A   sumbar
    n: COUT|VGND (x1) cobar x2 VGND x2 | VGND y1 VGND y1 sumbar (y2) (y3) VGND|SUM
       carry stage: A-B series to cobar, CIN to x2, B|A from x2;   sum stage: A|B|CIN to y1,
       cobar from y1, the 3-stack CIN-B-A from sumbar; the two A gates either side of the
       break share one contact (a poly bridge, rule (d))

Contact levels (rule (d), the track plan's levels): L1 (licon at y 0.975, li.space above the n
stub track) for A, CIN and the bridge; L2 (1.515, a pad and poly.space above) for B and cobar's
column 9. The inverters' contacts (0, 13) and A's at 1 and 12 sit where the inverters' wide
diffusions leave a licon room (y 1.075-1.08).

Track plan (y from the bottom; the router's met1 track k at 0.17 + 0.34 k, tracks 1..6 between
the rails, generator.track_y):
    n stub (li1, 0.635-0.805): the x2 stub (gaps 4-6) and the y1 stub (7-9), rule (e); cobar's n
        run from its node (gap 3) to the join column beside the COUT inverter; sumbar's n run
        (from its node along the n row over y2, y3, up over gap 13's VGND to the riser)
    track 2 (0.85): CIN's access, a li1 block from the y1 stub's end to B's contact at 11
    L1 (li1 0.975-1.145): CIN from its contact at 3 to the bridge, from the jog right of the
        bridge past 7 to its contacts at 8 and 10
    track 3 (1.19): A, a met1 bus on its contacts 1, 5/6 and 12: the pin (rule (f))
    track 4 (1.53): B, a met1 bus on its contacts 2, 4, 7 and 11: the pin (rule (f))
    L2 (li1 1.515-1.685): CIN over the bridge (up over gate 5, down right of the bridge)
    track 5 (1.87): cobar, met1 OBS from an mcon on its p run (left of B's contact at 2) to
        column 9's contact (a li1 column up from L2 right of the y1p stub's end)
    p stub (li1 1.915-2.085): the x2 and y1 stubs, rule (e); cobar's p run; sumbar's p run
    edges: COUT and SUM li1 straps against the cell edges; cobar's n-p join (a li1 column
        from the n stub track to the p stub track beside the COUT inverter's contact) and
        sumbar's (a riser left of SUM's contacts holding the SUM inverter's contact), both
        at the cell's ends, in li1
No met1 crosses a track it does not run along; met1 takes three tracks (A's and B's, pins,
and cobar's, OBS), as the kit's fa_1 does. Which rule each choice comes from:
    (e) the x2 and y1 stubs in li1 on the stub tracks, and the cobar and sumbar runs beside
        them;
    (f) A and B carried on met1 buses along router tracks 3 and 4, the pins' met1;
    (g) the sum stage's 3-stack ordered CIN-B-A from sumbar (the CDL follows; the devices and
        their W are the same): CIN's contact at 10 meets CIN's L1 run, B's at 11 on L2 and
        A's at 12 (where the SUM inverter's wide p diffusion keeps its contact near L1)
        alternate, so no contact widens the stack for another's level; the report bench's
        figures of the drawn cell are in reports/viafinger_hd__fa_1.md;
    the carry stage's parallel pair ordered B|A from x2 (its Euler order, rule (b)) so that
        the bridge over the break is A's and CIN's contact at 3 sits between two B contacts
        on the other level;
    no gate jogs in poly: the cell needs none at 16 sites; 15 sites would (see
        why_not_fewer_sites()).

Width: 16 sites (kit fa_1: 16); the library's aim is 15 (viafinger/library.yaml
aims.width_sites: the strip at the least pitches places in it). Why 15 does not fit:
why_not_fewer_sites() and the report.
"""
from __future__ import annotations

from . import CellDef, register, stick_build
from .. import generator, paths, tech
from ..generator import met1_bus, row_stub, stub_y, track_y
from ..tech import snap

NAME = "viafinger_hd__fa_1"
SITES = 16
ORDER = [("MN13", "MP13"),                                   # COUT inverter
         ("MN2", "MP2"), ("MN1", "MP1"),                     # A-B series (x1 inner)
         ("MN3", "MP3"),                                     # CIN to x2
         ("MN5", "MP5"), ("MN4", "MP4"),                     # B | A from x2
         ("MN7", "MP7"), ("MN8", "MP8"), ("MN9", "MP9"),     # A, B, CIN to y1
         ("MN6", "MP6"),                                     # cobar: sumbar to y1
         ("MN10", "MP10"), ("MN11", "MP11"), ("MN12", "MP12"),  # CIN-B-A series (y2, y3 inner)
         ("MN14", "MP14")]                                   # SUM inverter
# the router's tracks each net takes (track_y(k)): CIN's access, the A and B pins, cobar OBS
TRACK = {"CIN": 2, "A": 3, "B": 4, "cobar": 5}
# contact level per column: A's on L1 (its mcon on track 3 above it), B's on L2 (track 4 below
# it), CIN's on L1 (its li1 runs there), cobar's (9) on L2 (track 5 above it)
LEVELS = {1: "L1", 2: "L2", 3: "L1", 4: "L2", 5: "L1", 7: "L2", 8: "L1", 9: "L2", 10: "L1", 11: "L2", 12: "L1"}


def level_y() -> dict:
    """L1 li.space above the n stub track (its pads' li1 'h', within the licon's height);
    L2 one pad and poly.space above L1."""
    r = tech.rules()
    l1 = snap(stub_y("n")[1] + r["li.space"])
    l2 = snap(l1 + r["licon.width"] + 2 * r["licon.poly_enc_dir"] + r["poly.space"])
    return {"L1": l1, "L2": l2}


def keepout(pl) -> list:
    """The li1 the routes draw along the stub tracks, where the band's contacts must keep
    li.space from them (a contact whose 'v' li1 would come nearer takes 'h' li1): the x2
    and y1 stubs and cobar's n and p runs from column 2 to its node (gap 3)."""
    r = tech.rules()
    g = pl.gaps
    out = []
    h = r["licon.width"] / 2 + r["li.enc_licon_dir"]
    spans = [(g[4].x - h, g[6].x), (g[7].x - h, g[9].x + h),
             (pl.cols[2].x - generator.HALF_L, g[3].x + h)]
    for row in "np":
        y1, y2 = stub_y(row)
        out += [("b", snap(x1), y1, snap(x2), y2) for x1, x2 in spans]
    return out


def place(**kw):
    return generator.place(NAME, paths.cdl(NAME), ORDER, sites=SITES, levels=LEVELS, level_y=level_y(),
                           keepout=keepout, **kw)


# ----------------------------------------------------------------------------- routes
def route(pl, cv) -> None:
    r = tech.rules()
    lw, ls = r["li.width"], r["li.space"]
    m = r["mcon.width"]
    pad = [c.pad for c in pl.cols]
    gap = pl.gaps
    ns, ps = stub_y("n"), stub_y("p")
    ty = {n: track_y(k) for n, k in TRACK.items()}
    L = level_y()
    l1 = (L["L1"], snap(L["L1"] + lw))
    l2 = (L["L2"], snap(L["L2"] + lw))

    def li(x1, y1, x2, y2):
        cv.rect("li", x1, y1, x2, y2)

    # ---- outputs at the cell edges
    generator.edge_output(pl, cv, "COUT")
    generator.edge_output(pl, cv, "SUM")

    # ---- (e) x2 and y1 stubs in li1, both rows
    for row in "np":
        row_stub(pl, cv, row, [(4, row), (6, row + "L")])
        row_stub(pl, cv, row, [(7, row), (9, row)])

    # ---- cobar: its n and p nodes (gap 3) along the stub tracks to a column beside the COUT
    # inverter's contact (column 0), which joins them (the n-p join at the cell's end, li1)
    p0 = pad[0]
    jx1 = snap(max(gap[0].li["n"][2], gap[0].li["p"][2]) + ls)     # li.space from COUT's contacts
    li(jx1, ns[0], jx1 + lw, ps[1])                                  # the join column
    li(min(jx1, p0.li[0]), p0.y, max(jx1 + lw, p0.li[2]), p0.y + r["licon.width"])
    for row, (y1, y2) in (("n", ns), ("p", ps)):
        x1, cy1, x2, cy2 = gap[3].li[row]
        li(x1, min(cy1, y1), x2, max(cy2, y2))
        li(jx1, y1, x2, y2)
    # met1 on track 5 from the p run (an mcon left of B's contact at 2, its landing met1.space
    # from B's) to column 9's contact (L2, a column up to the track right of the y1p stub's end)
    yc = ty["cobar"]
    lb = r["mcon.width"] / 2 + r["met1.enc_mcon_dir"]               # an mcon landing's half length
    xm = snap(min(pad[2].li[0] - ls - lw / 2, pad[2].anchor - 2 * lb - r["met1.space"]))
    li(xm - lw / 2, yc - m / 2, xm + lw / 2, ps[1])
    p9 = pad[9]
    c9x1 = snap(gap[9].li["p"][2] + ls)
    li(c9x1, p9.li[1], c9x1 + lw, yc + m / 2)
    met1_bus(cv, yc, [xm, snap(c9x1 + lw / 2)])

    # ---- A on track 3 (the pin's met1, rule (f)): li1 from each contact to the mcon
    ya = ty["A"]
    xs = []
    for k in (1, 5, 12):
        p = pad[k]
        li(p.li[0], min(p.li[1], ya - m / 2), p.li[2], max(p.li[3], ya + m / 2))
        xs.append(p.anchor)
    met1_bus(cv, ya, xs)
    # ---- B on track 4
    yb = ty["B"]
    xs = []
    for k in (2, 4, 7, 11):
        p = pad[k]
        li(p.li[0], min(p.li[1], yb - m / 2), p.li[2], max(p.li[3], yb + m / 2))
        xs.append(p.anchor)
    met1_bus(cv, yb, xs)

    # ---- CIN in li1 on L1 from its contact at 3 past B's 4; up over A's bridge contact (5/6)
    # on L2; down right of it; L1 past B's 7 to its contact at 8, past cobar's 9 (L2) to its
    # contact at 10
    ju = snap(pl.cols[5].x - lw / 2)                                 # the jog up, over gate 5
    li(pad[3].anchor, l1[0], ju + lw, l1[1])
    li(ju, l1[0], ju + lw, l2[1])
    jd = snap(pad[5].li[2] + ls)                                     # the jog down, right of the bridge
    li(ju, l2[0], jd + lw, l2[1])
    li(jd, l1[0], jd + lw, l2[1])
    li(jd, l1[0], pad[10].anchor, l1[1])
    # CIN's access: a block down to track 2 right of the y1 stub's end, short of B's 11
    yci = ty["CIN"]
    ax1 = snap(gap[9].li["n"][2] + ls)
    ax2 = snap(pad[11].li[0] - ls)
    li(ax1, yci - m / 2, ax2, l1[1])

    # ---- sumbar: n node (gap 10) along the n row over y2 and y3, up over gap 13's VGND to a
    # riser left of SUM's contacts; p node likewise; the riser holds the SUM inverter's contact
    xr2 = snap(min(gap[14].li["n"][0], gap[14].li["p"][0]) - ls)    # the riser's right edge
    xr1 = snap(xr2 - lw)
    for row, (sy1, sy2) in (("n", ns), ("p", ps)):
        x1, y1, x2, y2 = gap[10].li[row]
        sup = gap[13].li[row]
        rx = snap(sup[0] - ls - lw)                                  # the rise, left of the supply's li1
        if row == "n":
            li(x1, y1, rx + lw, y1 + lw)
            li(rx, y1, rx + lw, sy2)
        else:
            li(x1, y2 - lw, rx + lw, y2)
            li(rx, sy1, rx + lw, y2)
        li(rx, sy1, xr2, sy2)
    li(xr1, ns[0], xr2, ps[1])                                       # the riser
    p13 = pad[13]
    li(min(xr1, p13.li[0]), p13.y, max(xr2, p13.li[2]), p13.y + r["licon.width"])

    # ---- pins on li1 (A and B carry their met1 buses, rule (f))
    cv.pin("A", "li", *pad[1].li)
    cv.pin("B", "li", *pad[2].li)
    cv.pin("CIN", "li", ax1, yci - m / 2, ax2, yci + m / 2)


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
    ("track 3: A (the pin)", "A's four gates (contacts at 1, 5/6 and 12) alternate with B's and CIN's "
     "along the band; a met1 bus along the router's track is the pin, reached anywhere along it "
     "(the kit's fa_1 draws A so)"),
    ("track 4: B (the pin)", "as A: B's contacts at 2, 4, 7 and 11"),
    ("track 5: cobar (OBS)", "cobar runs from its p run (left of B's contact at 2) to column 9's "
     "contact across every input's span; CIN takes the band's li1 and the stub tracks carry the x2 "
     "and y1 stubs (the kit's fa_1 has one OBS strap too)"),
]


def _aim() -> int:
    from ..spec import spec
    return int(spec()["aims"]["width_sites"][NAME])


def why_not_fewer_sites() -> str:
    pl = place()
    g = pl.gaps
    P = generator.pitches()
    least = snap(2 * P["edge"] + 2 * P["end"] + len(pl.cols) * 2 * generator.HALF_L
                 + sum(P["break"] if any(x.brk.values()) else P["contacted"] if any(x.contacted.values())
                       else P["uncontacted"] for x in g[1:-1]))
    drawn = snap(2 * P["edge"] + 2 * P["end"] + len(pl.cols) * 2 * generator.HALF_L
                 + sum(x.width for x in g[1:-1]))
    return (f"the strip at the least pitches of rules (a)-(c) needs {least:.2f} um, within the library's aim of "
            f"{_aim()} sites (viafinger/library.yaml aims.width_sites), but its gate contacts need "
            f"{drawn - least:.2f} um more ({drawn:.2f} um): the COUT inverter's contact (column 0) can sit only "
            "at licon y 1.075 (licon.diff_space above its 0.65 um n diffusion, licon.pdiff_space below its "
            "1.00 um p diffusion), and A's next to it shares that window (the inverter's wide diffusion runs to "
            "poly.diff_space short of A's gate), so their poly pads need poly.space side by side: the "
            "inverter's pad li.space from COUT's edge strap (its licon 0.04 right of its gate), A's flush "
            "against its uncontacted x1 node (0.06 left of its gate, poly.space to B's gate), a gap of "
            f"{g[1].width:.3f} um instead of {P['contacted']:.2f}; the SUM inverter and A's contact at the "
            f"3-stack's end the same ({g[13].width:.3f} um, with sumbar's riser between them); the 3-stack's "
            f"contacts protrude past their gates into the uncontacted y2 and y3 ({g[11].width:.3f} and "
            f"{g[12].width:.3f} um instead of {P['uncontacted']:.2f}), and B's at 2, flush beside x1, into the "
            f"cobar node ({g[3].width:.3f} um). Fifteen sites would need contacts off their gate columns: "
            "gates 1-5 jogging right in poly by about 0.16 um into the break's room, and the sum stage's "
            "gates jogging left for the 3-stack and the SUM inverter, where no break gives room.")
