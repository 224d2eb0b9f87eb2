"""viafinger_hd__ha_1: the half adder, COUT = A&B, SUM = A^B.

The kit ha_1's gates (NAND2, OAI21, two output inverters; 14 FETs): majb = !(A&B),
sumb = !((A|B)&majb) = XNOR, COUT = !majb, SUM = !sumb.  The OAI21's n network has its
parallel A|B pair at sumb and majb's device at VGND (the kit: majb at sumb): the n row
then has four odd diffusion nodes (COUT, SUM, majb, t), one break, and the strip places in
9 sites (with the kit's order six odd nodes, two breaks, 10 sites).  The cell is 10 sites
(kit ha_1: 10): the tenth widens the break, so that A and B meet the router apart (below).

Stick diagram (columns left to right; n row below, p row above, the same gate in both;
(x) an uncontacted series node; || the diffusion break; the generator places, folds,
orients, contacts and puts each gate contact on its level):

    p: COUT |VPWR  sumb   (u)  VPWR || VPWR  majb  VPWR | SUM
    g:   majb   majb    A     B    ==    B     A    sumb
    n: COUT |VGND  t     sumb  t    || majb  (s)   VGND | SUM
       COUT inverter | OAI21 (majb to VGND, A|B to sumb) || NAND2 (B-A from majb) | SUM inverter
       the two majb gates share one contact (a poly bridge), so do the two B gates
       either side of the break

Routes by track (y from bottom):
    Rn  met1 through mcons on the n contacts (the mcon's top on the contact's li1):
        majb's n node, along to MV; sumb's n node, SN's foot
    Tt  li1 li.space above the n contacts: t, an arch from its node left of A over
        sumb's n contact to the strip end at the break
    L1  A's contacts and the li1 track between them, centred on a router met1 track:
        A's pin (the contact beside the SUM inverter sits lower, between the inverter's
        diffusions; the track runs down over it)
    L2  B's contact (the bridge over the break), centred on the next router track:
        B's pin, its strip run right to MV's clearance
    Tm  li1 li.space above L2: sumb, from its p node (gap 2) to a riser down to the
        SUM inverter's contact
    Rp  met1 through mcons on the p contacts: majb, from MV over the bridge's contact
        (an mcon on it) to its p node
    risers (met1): SN, sumb's n node up to Tm; MV, majb's Rn to Rp beside its p node
    edges: COUT and SUM li1 straps against the cell edges.
Every met1 use is internal (OBS) and listed in the report.  A and B are reached on their
router tracks between SN and MV, where no met1 of the cell is within a via's landing
and met1.space; t and the input tracks are li1.

Width: 10 sites (kit ha_1: 10), the strip's 9 and GAP_EXTRA in the break (gap 4): A's track
and B's strip lie on neighbouring router tracks (y 1.19 and 1.53, 0.34 apart), so an access
via on each needs them apart in x; in 9 sites the room between SN and MV left OpenROAD's
pin access 1 usable access point on A and 2 on B (the kit's worst pin: 3), and picorv32's
detailed routing stopped with met1 spacing violations between an instance's A and B there.
With the break 0.46 um wider, MV moves right by as much: 3 and 3.  Why not fewer:
why_not_fewer_sites().

Sizing: the topology first. The issue's NOR2 + AOI21 + NOR2 (n = NOR(A,B), SUM = AOI21,
COUT = NOR(n, SUM); 14 FETs) drives both outputs through two pfets in series: at the kit
inverters' 1.00 um each the pull-up is half an inverter's, so the rising output and
max_capacitance (aim >= 0.95x the kit's) are about halved, and SUM carries COUT's NOR2 gate
besides its pin's load; 2.00 um pfets (four fingers for the NOR2, six for the AOI21) do not
fit 9 sites. So the kit's gates stay, both outputs from inverters of the kit's size
(max_capacitance 1.00x), and the 9-site strip comes from the OAI21's n order (majb's nfet at
VGND, one break). Its price: t, between the A|B pair and majb's nfet, now hangs on sumb and
swings in the four arcs that switch both outputs (the kit's t swings in the two SUM-only
arcs), and sits at sumb's level minus a threshold in state A=B=1: energy per transition
1.14-1.22x the kit's and ss leakage (mean 1.03x, worst 1.14x) are unmet in every variant of
the sweep (UNMET.md). The widths follow the sweep's rule: the stages' pfets 0.55 (majb's and
sumb's rise, COUT's and SUM's fall), the NAND2's nfets 0.36 (less load on A and B), the
OAI21's 0.42, the inverters the kit's; every delay aim is met by 2.7-9.7 %.
"""
from __future__ import annotations

from . import CellDef, register, stick_build
from .. import generator, paths, tech
from ..primitives import Pen, stack
from ..template import H, TEMPLATE
from ..tech import snap

NAME = "viafinger_hd__ha_1"
SITES = 10
# the tenth site widens the break (gap 4): A and B, on neighbouring router tracks, get access
# points apart in x between SN and MV (pin access, reports/routability.md)
GAP_EXTRA = {4: 0.46}
ORDER = [("MN6", "MP6"),                                    # COUT inverter
         ("MN5", "MP3"),                                    # OAI21: majb (t to VGND / sumb to VPWR)
         ("MN3", "MP4"), ("MN4", "MP5"),                    # OAI21: A, B (sumb to t / sumb-u-VPWR)
         ("MN1", "MP2"), ("MN2", "MP1"),                    # NAND2: B, A (majb-s-VGND / majb to VPWR)
         ("MN7", "MP7")]                                    # SUM inverter
# the track plan: A's contacts on L1, B's (the bridge) on L2; the others where their
# windows allow (between the inverters' diffusions)
LEVELS = {"A": "L1", "B": "L2"}


def _router_tracks() -> list[float]:
    return [generator.track_y(k) for k in range(int(H / TEMPLATE["met1_tracks"]["pitch"]) + 1)]


def _contact_li(row: str) -> tuple[float, float]:
    """y extent of the li1 over an internal contact of `row` (its narrowest finger)."""
    _, devs = generator.read_cdl(paths.cdl(NAME), NAME)
    w = min(d.w for d in devs.values() if d.row == row)
    return generator.contact_li(row, w)


def tracks() -> dict:
    """y of the track plan: li1 bands (bottom, top), contact levels, met1 centres."""
    r = tech.rules()
    m, s, w = r["mcon.width"], r["li.space"], r["li.width"]
    nli, pli = _contact_li("n")[1], _contact_li("p")[0]
    tt = snap(nli + s)                                   # t's arch, li.space above the n contacts
    rt = _router_tracks()
    # A's contacts and track: a licon (the mcon's size) centred on the first router track
    # li.space above Tt; B's contact on the next one
    l1c = min(y for y in rt if y - m / 2 >= tt + w + s - 1e-9)
    l2c = min(y for y in rt if y - m / 2 >= l1c + m / 2 + s - 1e-9)
    l1, l2 = snap(l1c - m / 2), snap(l2c - m / 2)
    tm = snap(l2 + m + s)                                # sumb, li.space above B's contact
    if tm + w + s > pli + 1e-9:
        raise ValueError(f"{NAME}: no room for Tm between B's contact and the p contacts")
    return {"Tt": (tt, snap(tt + w)), "L1": l1, "L2": l2, "A": (l1, snap(l1 + m)),
            "Tm": (tm, snap(tm + w)),
            "Rn": snap(nli - m / 2),                     # mcon centre: its top on the contact li's
            "Rp": snap(pli + m / 2)}                     # its bottom on the contact li's


def level_y() -> dict:
    T = tracks()
    return {"L1": T["L1"], "L2": T["L2"]}


def keepout(pl) -> list:
    """The band's li1 tracks t and sumb: contacts within li.space of them take 'h' li1."""
    T = tracks()
    g = {k: pl.gaps[k].x for k in range(len(pl.gaps))}
    c = {k: pl.cols[k].x for k in range(len(pl.cols))}
    brk = next(k for k in g if any(pl.gaps[k].brk.values()))
    last = len(pl.cols) - 1
    return [("b", g[2], T["Tt"][0], c[brk - 1], T["Tt"][1]),     # t: gap 2 to the break
            ("b", g[2], T["Tm"][0], c[last - 1], T["Tm"][1])]    # sumb: gap 2 to A's last gate


def place(**kw):
    return generator.place(NAME, paths.cdl(NAME), ORDER, sites=SITES, levels=LEVELS, level_y=level_y(),
                           keepout=keepout, gap_extra=GAP_EXTRA, **kw)


# ----------------------------------------------------------------------------- routes
def _mcon(cv, x, y, orient="h"):
    """An mcon centred on (x, y), dropped on the li1 drawn there; met1 landing along `orient`."""
    stack(cv, x, y, "li", "met1", dir=orient, land=False)


def _wire(cv, layer, x1, y1, x2, y2, width=None):
    """A straight stroke from (x1, y1) to (x2, y2) (centre line)."""
    Pen(cv, layer, (x1, y1), width).to(x2, y2)


def _box(cv, layer, x1, y1, x2, y2):
    cv.rect(layer, x1, y1, x2, y2)


def route(pl, cv) -> None:
    """Route by track (see the module docstring)."""
    r = tech.rules()
    T = tracks()
    lw = r["li.width"]
    pad = {k: pl.pad_of(k) for k in range(len(pl.cols))}
    gaps = pl.gaps
    brk = next(g.k for g in gaps if any(g.brk.values()))
    last = len(pl.cols) - 1

    def li(k, key):
        return gaps[k].li[key]

    def cx(box):
        return snap((box[0] + box[2]) / 2)

    # ---- outputs at the cell edges
    generator.edge_output(pl, cv, "COUT")
    generator.edge_output(pl, cv, "SUM")

    # ---- t: an li1 arch on Tt from its node left of A (gap 2) to the strip end at the break
    ta, tb = li(2, "n"), li(brk, "nL")
    y1, y2 = T["Tt"]
    _box(cv, "li", ta[0], ta[3], ta[2], y2)
    _box(cv, "li", tb[0], tb[3], tb[2], y2)
    _box(cv, "li", ta[0], y1, tb[2], y2)

    # ---- A: its two contacts joined on L1's track (the pin); B: the bridge's contact on L2
    a1, a2 = pad[2], pad[last - 1]
    ya1, ya2 = T["A"]
    _box(cv, "li", a1.li[0], ya1, a2.li[2], ya2)

    # ---- sumb: Tm from its p node (gap 2) to a riser down to the SUM inverter's contact,
    # clear of that inverter's p contact; SN (met1) from its n node (gap 3) up to Tm
    sp, sn = li(2, "p"), li(3, "n")
    t1, t2 = T["Tm"]
    sv = pad[last]
    outp = li(len(gaps) - 1, "p")
    xr2 = snap(min(sv.li[2], outp[0] - r["li.space"]))
    xr1 = snap(xr2 - lw)
    _box(cv, "li", sp[0], t1, sp[2], sp[1])
    _box(cv, "li", sp[0], t1, xr2, t2)
    _box(cv, "li", xr1, sv.li[1], xr2, t2)
    xsn = cx(sn)
    ysm = snap((t1 + t2) / 2)
    _mcon(cv, xsn, T["Rn"])
    _mcon(cv, xsn, ysm)
    _wire(cv, "met1", xsn, T["Rn"], xsn, ysm)

    # ---- majb: Rp from its contact (a riser MV over the bridge's pad) to its p node
    # (gap 5); its n node (after the break) on Rn, joined to Rp by a riser beside the p node
    mp = pad[0]
    mpn, mn = li(5, "p"), li(brk, "nR")
    xmp, xmn, xmv = mp.anchor, cx(mn), cx(mpn)
    ymp = snap(mp.y + r["licon.width"] / 2)
    _mcon(cv, xmp, ymp, "v")
    _box(cv, "li", mpn[0], snap(T["Rp"] - r["mcon.width"] / 2), mpn[2], mpn[1])
    _mcon(cv, xmv, T["Rp"])
    _mcon(cv, xmn, T["Rn"])
    _wire(cv, "met1", xmp, ymp, xmp, T["Rp"])
    _wire(cv, "met1", xmp, T["Rp"], xmv, T["Rp"])
    _wire(cv, "met1", xmn, T["Rn"], xmv, T["Rn"])
    _wire(cv, "met1", xmv, T["Rn"], xmv, T["Rp"])

    # ---- B: its contact's li1 on L2, right up to where an access via's landing (an 'h'
    # mcon landing on L2's router track) keeps met1.space to MV: A and B then each have
    # places between SN and MV on their router tracks, apart from each other
    b = pad[3]
    m, e_dir = r["mcon.width"], r["met1.enc_mcon_dir"]
    bx2 = snap(xmv - r["met1.width"] / 2 - r["met1.space"] - e_dir)
    _box(cv, "li", b.li[0], b.li[1], bx2, b.li[3])

    # ---- pins on li1: A its track and contacts, B its contact's strip
    cv.pin("A", "li", a1.li[0], ya1, a2.li[2], ya2)
    cv.pin("B", "li", b.li[0], b.li[1], bx2, b.li[3])


build = stick_build(NAME, place, route)


CELL = register(CellDef(
    name=NAME,
    inputs=("A", "B"),
    outputs={"COUT": "(A&B)", "SUM": "(A&!B) | (!A&B)"},
    drive=1,
    build=build,
    place=place,
    kit_equivalent="sky130_fd_sc_hd__ha_1",
    notes={"sites": SITES, "narrower": True, "order": ORDER,
           "met1": lambda: MET1_USES, "one_site_less": lambda: why_not_fewer_sites()},
))


# ----------------------------------------------------------------------------- report text
MET1_USES = [
    ("SN: sumb's n node up to Tm", "the n node sits inside t's arch and under A's track (li1), "
     "between A's and B's gates whose contacts leave no room for an li1 riser"),
    ("Rn, MV, Rp: majb from its n node and its contact to its p node", "majb's n node lies under "
     "Tt, A's track and B's strip, its p node above sumb's Tm, its contact left of all of them: "
     "li1 would cross sumb, A or B"),
]


def why_not_fewer_sites() -> str:
    P = generator.pitches()
    L = TEMPLATE["gate_length"]
    ends = 2 * (P["edge"] + P["end"])
    least = ends + 7 * L + P["break"] + P["uncontacted"] + 4 * P["contacted"]
    pl = place()
    drawn = (pl.cols[-1].x - pl.cols[0].x) + L + ends - sum(GAP_EXTRA.values())
    strip_less = (SITES - 2) * TEMPLATE["site_width"]          # one site less than the strip's 9
    return ("the strip places there, but A and B, on neighbouring router tracks, lack room for access "
            "vias apart in x: OpenROAD's pin access kept 1 usable access point on A and 2 on B (the "
            "kit's worst pin 3), and picorv32 stopped with met1 spacing violations between A and B; "
            "the tenth site widens the break. "
            "Seven gate columns and the n row's break need more than 8 sites whatever the order: "
            f"the edge margins and strip ends ({ends:.2f} um), seven gates ({7 * L:.2f} um), the break's "
            f"gap ({P['break']:.2f} um) and five more gaps, of which one at most is "
            f"uncontacted ({P['uncontacted']:.2f} um, the others {P['contacted']:.2f} um; only s in the n row and u in the p row join two series devices and "
            f"nothing else, and a gap is uncontacted only where both rows are): {least:.3f} um > "
            f"{strip_less:.2f} um. Drawn, all five are contacted and the two beside the output inverters step "
            f"from their W to the stages' (diff.sd_width past the wider gate): {drawn:.3f} um without the "
            "tenth site's widening. One break "
            "at least: with the output inverters the n row has four odd diffusion nodes (COUT, SUM, "
            "majb, and t with three terminals); the kit's OAI21 order (majb at sumb) has six, two "
            "breaks, 10 sites.")
