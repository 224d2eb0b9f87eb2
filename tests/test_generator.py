"""The stick-level generator: one policy for every cell (folding, shared diffusion,
contacting, gate contacts), its checks of the column order, and the order search."""
from __future__ import annotations

from pathlib import Path

import pytest
import yaml

from viafinger import cells, generator, paths
from viafinger.errors import BadInput

CASES = Path(__file__).parent / "cases" / "generator"


@pytest.mark.parametrize("cell", cells.names())
def test_every_device_placed_once_and_pairs_share_gates(cell):
    pl = cells.get(cell).place()
    _, devs = generator.read_cdl(paths.cdl(cell), cell)
    placed = {}
    for c in pl.cols:
        assert c.n.dev.g == c.p.dev.g == c.net
        for f in (c.n, c.p):
            placed[f.dev.name] = placed.get(f.dev.name, 0.0) + f.w
    assert set(placed) == set(devs)
    for dn, w in placed.items():
        assert abs(w - devs[dn].w) < 1e-9, (dn, w, devs[dn].w)


@pytest.mark.parametrize("cell", cells.names())
def test_one_contacting_rule(cell):
    """(c): a node joining exactly two series devices and nothing else is uncontacted (pitch
    0.36 um before any widening the contacts need); every other node is contacted."""
    pl = cells.get(cell).place()
    _, devs = generator.read_cdl(paths.cdl(cell), cell)
    terms: dict = {}
    for d in devs.values():
        for role in ("d", "g", "s"):
            terms.setdefault(getattr(d, role), []).append((d, role))
    for g in pl.gaps[1:-1]:
        for row in "np":
            if g.brk[row]:
                continue
            t = terms[g.nets[row]]
            series = (g.nets[row] not in pl.ports and len(t) == 2
                      and all(role in "ds" and d.row == row for d, role in t))
            assert g.contacted[row] == (not series), (cell, g.k, row, g.nets[row])
            if series:
                assert g.width >= generator.pitches()["uncontacted"] - 1e-9


def test_fa1_strip_and_report():
    from viafinger.cells import fa
    pl = fa.place()
    rep = pl.report()
    assert len(pl.cols) == 14 and sum(1 for x in rep if x["break"]) == 1
    unc = [x for x in rep if not any(x["contacted"].values())]
    assert len(unc) == 3                       # x1, y2, y3
    assert pl.sites == fa.SITES


@pytest.mark.parametrize("case", sorted(CASES.glob("*.yaml")), ids=lambda p: p.stem)
def test_bad_orders_are_refused_naming_the_culprit(case, tmp_path):
    d = yaml.safe_load(case.read_text())
    order = [list(c) for c in cells.get(d["cell"]).notes["order"]]
    e = d["edit"]
    if "drop" in e:
        order = [c for c in order if e["drop"] not in c]
    if "swap_n" in e:
        i, j = e["swap_n"]
        order[i][0], order[j][0] = order[j][0], order[i][0]
    if "rename" in e:
        i, new = e["rename"]
        order[i][0] = new
    if "n_is" in e:
        i, new = e["n_is"]
        order[i][0] = new
    out = tmp_path / "x.gds"
    with pytest.raises(BadInput) as ei:
        pl = generator.place(d["cell"], paths.cdl(d["cell"]), [tuple(c) for c in order])
        generator.draw(pl).write(out)
    assert d["expect"] in str(ei.value), str(ei.value)
    assert not out.exists()


def test_order_search_finds_unbroken_strips():
    assert generator.euler_order("viafinger_hd__inv_1", paths.cdl("viafinger_hd__inv_1")) == [("MN0", "MP0")]
    order = generator.euler_order("t_nand2", CASES / "nand2.cdl")
    pl = generator.place("t_nand2", CASES / "nand2.cdl", order)
    assert not any(any(g.brk.values()) for g in pl.gaps)


def test_order_search_refuses_unpaired_gates(tmp_path):
    bad = tmp_path / "bad.cdl"
    bad.write_text((CASES / "nand2.cdl").read_text().replace("XMP1 Y B", "XMP1 Y C"))
    with pytest.raises(BadInput, match="no p device left|no n device"):
        generator.euler_order("t_nand2", bad)


def test_folding_rule_splits_a_wide_device(tmp_path):
    """(a): a device wider than its row allows is split into ceil(W / max) fingers."""
    cdl = tmp_path / "wide.cdl"
    cdl.write_text(".SUBCKT t_inv A Y VGND VNB VPB VPWR\n"
                   "XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 W=1.3 L=0.15\n"
                   "XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=2.0 L=0.15\n.ENDS\n")
    pl = generator.place("t_inv", cdl, [("MN0", "MP0")])
    assert len(pl.cols) == 2 and all(c.n.w == 0.65 and c.p.w == 1.0 for c in pl.cols)
    assert not any(pl.gaps[1].brk.values())           # the two fingers share their middle node
    assert {pl.gaps[0].nets["n"], pl.gaps[1].nets["n"]} == {"Y", "VGND"}


def test_template_met1_tracks_are_the_platforms():
    """Pins are placed to reach the router's met1 tracks: the template's grid must be the one
    OpenROAD-flow-scripts builds for sky130hd (make_tracks.tcl)."""
    import re
    from viafinger.signoff import block
    from viafinger.template import TEMPLATE
    text = (block.flow_home() / "platforms" / "sky130hd" / "make_tracks.tcl").read_text()
    m = re.search(r"make_tracks\s+met1\s.*-y_offset\s+([0-9.]+)\s+-y_pitch\s+([0-9.]+)", text)
    assert m, "no met1 line in make_tracks.tcl"
    assert TEMPLATE["met1_tracks"] == {"offset": float(m.group(1)), "pitch": float(m.group(2))}


def _access_spots(cv, pins=("A", "B", "CIN")) -> dict:
    """Per input pin: the (x, y) of every mcon on a router met1 track inside the pin's li1
    whose landing (the tech LEF's L1M1 via, 0.29 x 0.23) keeps met1.space to all met1."""
    import klayout.db as db
    from viafinger import tech
    from viafinger.template import TEMPLATE
    ly, top = cv.ly, cv.cell
    li = lambda name: ly.layer(*tech.LAYERS[name])
    met1 = db.Region(top.begin_shapes_rec(li("met1")))
    r = tech.rules()
    dbu = ly.dbu
    half_m = round(r["mcon.width"] / 2 / dbu)
    land = (round((r["mcon.width"] / 2 + r["met1.enc_mcon_dir"]) / dbu),
            round((r["mcon.width"] / 2 + r["met1.enc_mcon"]) / dbu))
    space = round(r["met1.space"] / dbu)
    t = TEMPLATE["met1_tracks"]
    tracks = [round((t["offset"] + k * t["pitch"]) / dbu) for k in range(8)]
    labels = {s.text.string: s.text.trans.disp for s in top.shapes(li("li.label")).each()
              if s.is_text() and s.text.string in pins}
    net_li = db.Region(top.begin_shapes_rec(li("li"))).merged()
    out = {}
    for name, p in labels.items():
        shape = [poly for poly in net_li.each() if poly.inside(db.Point(p.x, p.y))]
        assert shape, name
        pin_li = db.Region(shape[0])
        found = []
        for y in tracks:
            for x in range(0, top.bbox().right, 5):
                cut = db.Region(db.Box(x - half_m, y - half_m, x + half_m, y + half_m))
                if not (cut - pin_li).is_empty():
                    continue
                pad = db.Region(db.Box(x - land[0], y - land[1], x + land[0], y + land[1]))
                if (met1 & pad.sized(space - 1)).is_empty():
                    found.append((x, y))
        out[name] = found
    return out


def _met1_buses(cv, pins=("A", "B", "CIN")) -> dict:
    """Per input pin: the router tracks (dbu) along which met1 of the pin's net runs, centred on
    the track at met1.width, over at least half the cell's width (rule (f): the pin's bus)."""
    import klayout.db as db
    from viafinger import tech
    from viafinger.template import TEMPLATE
    ly, top = cv.ly, cv.cell
    li = lambda name: ly.layer(*tech.LAYERS[name])
    reg = {n: db.Region(top.begin_shapes_rec(li(n))).merged() for n in ("li", "mcon", "met1")}
    half = round(tech.rules()["met1.width"] / 2 / ly.dbu)
    t = TEMPLATE["met1_tracks"]
    tracks = [round((t["offset"] + k * t["pitch"]) / ly.dbu) for k in range(8)]
    width = top.bbox_per_layer(li("outline")).width()
    out = {}
    for s in top.shapes(li("li.label")).each():
        if not (s.is_text() and s.text.string in pins):
            continue
        p = s.text.trans.disp
        net_li = reg["li"].interacting(db.Region(db.Box(p.x - 1, p.y - 1, p.x + 1, p.y + 1)))
        m1 = db.Region()
        for _ in range(8):                        # grow the net through mcon and met1
            m1 = reg["met1"].interacting(reg["mcon"].interacting(net_li))
            grown = net_li + reg["li"].interacting(reg["mcon"].interacting(m1))
            if grown.merged().count() == net_li.merged().count():
                break
            net_li = grown.merged()
        found = []
        for y in tracks:
            # the x intervals where the net's met1 covers the track's whole wire band
            gaps = sorted((p.bbox().left, p.bbox().right)
                          for p in (db.Region(db.Box(0, y - half, width, y + half)) - m1).merged().each())
            x, longest = 0, 0
            for a, b in gaps + [(width, width)]:
                longest, x = max(longest, a - x), max(x, b)
            if 2 * longest > width:
                found.append(y)
        out[s.text.string] = found
    return out


def test_fa1_pins_reach_free_router_tracks():
    """fa_1's inputs (rule (f)): A and B each carried on a met1 bus along one router track over
    more than half the cell, the pin's own met1 (the router reaches it anywhere along it);
    CIN, on li1 alone, holds an mcon centred on a router track whose landing keeps met1.space
    to all of the cell's met1."""
    cv = cells.get("viafinger_hd__fa_1").build()
    buses = _met1_buses(cv)
    assert len(buses["A"]) == 1 and len(buses["B"]) == 1 and buses["A"] != buses["B"], buses
    assert buses["CIN"] == [], buses
    spots = _access_spots(cv, ("CIN",))
    assert spots["CIN"], "CIN: no access via on a met1 track clear of the cell's met1"


def test_bus_check_fails_off_the_track():
    """The bus check itself: fa_1's A bus moved 0.005 um off its track is no bus on a track."""
    import klayout.db as db
    from viafinger import tech
    cv = cells.get("viafinger_hd__fa_1").build()
    (y,) = _met1_buses(cv, ("A",))["A"]
    idx = cv.li_("met1")
    half = round(tech.rules()["met1.width"] / 2 / cv.ly.dbu)
    moved = 0
    for sh in list(cv.cell.shapes(idx).each()):
        b = sh.bbox()
        if b.bottom == y - half and b.top == y + half:
            sh.transform(db.Trans(0, 5))
            moved += 1
    assert moved
    assert _met1_buses(cv, ("A",))["A"] == []


def test_pin_access_check_fails_just_past_the_space():
    """A met1 bar along each track CIN is reached on, met1.space from the landings' edge: the
    pin keeps its places; 0.005 um nearer: the check finds none for it."""
    from viafinger import tech
    r = tech.rules()
    pin = "CIN"
    cv0 = cells.get("viafinger_hd__fa_1").build()
    dbu = cv0.ly.dbu
    ys = sorted({y for _, y in _access_spots(cv0, (pin,))[pin]})
    land_half_y = r["mcon.width"] / 2 + r["met1.enc_mcon"]
    for gap, keeps in ((r["met1.space"], True), (r["met1.space"] - 0.005, False)):
        cv = cells.get("viafinger_hd__fa_1").build()
        for y in ys:
            top = y * dbu - land_half_y - gap
            cv.rect("met1", 0.0, top - r["met1.width"], cv.cell.bbox().right * dbu, top)
        assert bool(_access_spots(cv, (pin,))[pin]) == keeps, (pin, gap)


def test_pad_side_puts_a_single_contact_at_its_window_ends():
    """(d): a cell may ask for a single gate's contact at the 'lo' or 'hi' end of the offset
    window the policy gives it; nothing else moves, and the contact still touches its gate."""
    cdl = CASES / "nand2.cdl"
    order = generator.euler_order("t_nand2", cdl)
    base = generator.place("t_nand2", cdl, order)
    for side in ("lo", "hi"):
        pl = generator.place("t_nand2", cdl, order, pad_side={0: side})
        p = pl.pads[0]
        want = p.base + (p.olo if side == "lo" else p.ohi)
        assert abs(p.anchor - want) < 1e-9, (side, p.anchor, want)
        assert [c.x for c in pl.cols] == [c.x for c in base.cols]
        x1, x2 = p.poly_x
        g = pl.cols[0].x
        assert x1 <= g + generator.HALF_L and x2 >= g - generator.HALF_L     # touches its gate


@pytest.mark.parametrize("req", [{0: "lo"}, {2: "hi"}], ids=["bridged", "no_column"])
def test_pad_side_refused_naming_the_column(req, tmp_path):
    """One step past what pad_side takes: a column whose contact a bridge shares (an
    inverter folded into two fingers: one contact over both gates), a column that does not
    exist; and a side other than 'lo'/'hi' on a single gate."""
    cdl = tmp_path / "wide.cdl"
    cdl.write_text(".SUBCKT t_inv A Y VGND VNB VPB VPWR\n"
                   "XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 W=1.3 L=0.15\n"
                   "XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=2.0 L=0.15\n.ENDS\n")
    out = tmp_path / "x.gds"
    with pytest.raises(BadInput, match=f"column {next(iter(req))}"):
        pl = generator.place("t_inv", cdl, [("MN0", "MP0")], pad_side=req)
        generator.draw(pl).write(out)
    assert not out.exists()
    with pytest.raises(BadInput, match="'left' for column 0"):
        generator.place("t_nand2", CASES / "nand2.cdl", generator.euler_order("t_nand2", CASES / "nand2.cdl"),
                        pad_side={0: "left"})


def test_gap_extra_widens_that_gap_alone():
    """A cell's track plan may widen one inner gap (ha_1's break, maj3_1's x2 node): the width
    is added to that gap before the contacts settle, so the gap is at least its contacted
    pitch plus the width; one grid step more widens that gap alone by one grid step."""
    from viafinger import tech
    from viafinger.cells import maj3
    cdl, order = paths.cdl(maj3.NAME), maj3.ORDER
    P = generator.pitches()
    a = generator.place(maj3.NAME, cdl, order, gap_extra={4: 0.46})
    b = generator.place(maj3.NAME, cdl, order, gap_extra={4: 0.46 + tech.GRID})
    assert a.gaps[4].width >= P["contacted"] + 0.46 - 1e-9
    assert abs(b.gaps[4].width - a.gaps[4].width - tech.GRID) < 1e-9
    assert [g.width for g in b.gaps if g.k != 4] == [g.width for g in a.gaps if g.k != 4]


@pytest.mark.parametrize("req,msg", [({0: 0.46}, "gap 0"), ({2: 0.46}, "gap 2"), ({1: 0.0}, "by 0.0"),
                                     ({1: -0.46}, "by -0.46"), ({1: 0.4625}, "grid")],
                         ids=["end_gap", "past_last", "zero", "negative", "off_grid"])
def test_gap_extra_refused(req, msg, tmp_path):
    """The strip's ends and a gap past the last column are not inner gaps; a width must be
    positive and on the grid; nothing is placed."""
    cdl = CASES / "nand2.cdl"
    with pytest.raises(BadInput, match=msg):
        generator.place("t_nand2", cdl, generator.euler_order("t_nand2", cdl), gap_extra=req)


def _break_end_problems(pl) -> list[str]:
    """Break ends of a drawn placement whose contact li1 leaves its window: a supply node's
    the supply window against its rail, a signal node's the signal window."""
    from viafinger import tech
    e = tech.rules()["li.enc_licon_dir"]
    out = []
    for g in pl.gaps:
        for row in "np":
            if not g.brk.get(row):
                continue
            fingers = [c.n if row == "n" else c.p for c in pl.cols]
            for key, net, f in ((row + "L", fingers[g.k - 1].right, fingers[g.k - 1]),
                                (row + "R", fingers[g.k].left, fingers[g.k])):
                lo, hi = (generator.supply_window if net in generator.SUPPLIES else generator.signal_window)(row, f.w)
                y1, y2 = g.li[key][1], g.li[key][3]
                if y1 < lo - e - 1e-9 or y2 > hi + e + 1e-9:
                    out.append(f"gap {g.k} {key} ({net}): li1 {y1}-{y2} outside {lo}-{hi}")
    return out


@pytest.mark.parametrize("cell", cells.names())
def test_supply_at_a_break_end_is_contacted_against_its_rail(cell):
    """(c): a supply node at a strip's end beside a break gets its licons in the supply window
    against its rail, as every supply node does (its li1 stays out of the band); a signal
    node there the signal window."""
    pl = cells.get(cell).place()
    generator.draw(pl)
    assert _break_end_problems(pl) == []


def test_break_end_check_fails_on_the_old_contact():
    """xor2_1's VPWR break end (the p row, gap 3, right) drawn as before issue 15, its li1 down
    the whole node (the signal window): the check names it; the signal node beside it passes."""
    from viafinger import tech
    pl = cells.get("viafinger_hd__xor2_1").place()
    generator.draw(pl)
    e = tech.rules()["li.enc_licon_dir"]
    x1, _, x2, _ = pl.gaps[3].li["pR"]
    lo, hi = generator.signal_window("p", pl.cols[3].p.w)
    pl.gaps[3].li["pR"] = (x1, lo - e, x2, hi + e)
    bad = _break_end_problems(pl)
    assert len(bad) == 1 and "gap 3 pR (VPWR)" in bad[0], bad


def _npc_edge_problems(npc, width: int) -> list[str]:
    """Each npc shape touches the cell edge (x = 0 or the width) or keeps npc.space from it."""
    from viafinger import tech
    sp = int(round(tech.rule("npc.space") / tech.DBU))
    out = []
    for poly in npc.merged().each():
        b = poly.bbox()
        out += [f"{b} {gap} dbu from the edge" for gap in (b.left, width - b.right) if 0 != gap < sp]
    return out


@pytest.mark.parametrize("cell", cells.names())
def test_npc_touches_the_cell_edge_or_keeps_its_spacing(cell):
    """npc nearer a cell edge than npc.space runs to the edge (the kit's cells: every npc
    touches its cell edge or keeps npc.space from it), so that abutting cells' npc merge or
    keep npc.2 between them."""
    import klayout.db as db
    cv = cells.get(cell).build()
    w = cv.cell.bbox_per_layer(cv.li_("outline")).width()
    assert _npc_edge_problems(db.Region(cv.cell.shapes(cv.li_("npc"))), w) == []


@pytest.mark.parametrize("left,ok", [(0.0, True), ("space", True), ("space-", False)],
                         ids=["touching", "at_space", "under_space"])
def test_npc_edge_check_cases(left, ok):
    """The check itself: an npc box touching the left edge, npc.space from it, and one grid
    step (0.005 um) nearer than npc.space; the same on the right edge."""
    import klayout.db as db
    from viafinger import tech
    sp = tech.rule("npc.space")
    gap = {0.0: 0.0, "space": sp, "space-": sp - 0.005}[left]
    d = lambda v: int(round(v / tech.DBU))
    w = d(3.22)
    for box in (db.Box(d(gap), d(1.0), d(gap + 0.5), d(1.3)),
                db.Box(w - d(gap + 0.5), d(1.0), w - d(gap), d(1.3))):
        assert (_npc_edge_problems(db.Region(box), w) == []) == ok, (left, str(box))
