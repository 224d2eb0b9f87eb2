"""Primitive PCells at the textbook's level: a wire starts in diffusion, goes
through a via stack and runs on metal1 (Figure 2-33); fingered FET geometry."""
from __future__ import annotations

import klayout.db as db
import pytest

from viafinger import tech
from viafinger.errors import BadInput
from viafinger.primitives import Canvas, Pen, fet, fet_width, n_contacts


def _region(cv: Canvas, layer: str) -> db.Region:
    r = db.Region(cv.cell.shapes(cv.li_(layer)))
    r.merge()
    return r


def _u(x):
    return int(round(x / tech.DBU))


def test_textbook_wire_diff_via_metal1():
    """wire ndiff (0,6) via1 metal1 r 15 -- in um: diff from (0,6) to (11,6), the
    stack at (11,6), metal1 on to (26,6)."""
    cv = Canvas.new("wire")
    pen = Pen(cv, "ndiff", (0, 6), width=0.5).to(11, 6).layer("met1").right(15)
    assert (pen.x, pen.y, pen.layer_name) == (26, 6, "met1")
    r = tech.rules()
    at = db.Point(_u(11), _u(6))
    for layer in ("diff", "licon", "li", "mcon", "met1"):
        assert _region(cv, layer).interacting(db.Region(db.Box(at, at).enlarged(1))).count() == 1, layer
    licon = _region(cv, "licon").bbox()
    mcon = _region(cv, "mcon").bbox()
    assert licon.width() == _u(r["licon.width"]) and mcon.width() == _u(r["mcon.width"])
    # enclosures of the stack at least the rule values
    diff = _region(cv, "diff")
    assert (db.Region(licon).sized(_u(r["licon.diff_enc"])) - diff).is_empty()
    li = _region(cv, "li")
    assert (db.Region(mcon) - li).is_empty() and (db.Region(licon) - li).is_empty()
    m1 = _region(cv, "met1")
    assert (db.Region(mcon).sized(_u(r["met1.enc_mcon"])) - m1).is_empty()
    # metal1 runs 15 um right of the stack
    assert m1.bbox().right == _u(26 + r["met1.width"] / 2)
    assert diff.bbox().left == _u(0 - 0.25)


def test_pen_rejects_diagonal_and_unknown_layer():
    cv = Canvas.new("w")
    with pytest.raises(BadInput):
        Pen(cv, "li", (0, 0)).to(1, 1)
    with pytest.raises(BadInput):
        Pen(cv, "met7", (0, 0))


@pytest.mark.parametrize("nf", [1, 2, 3, 4, 5, 6])
def test_fet_geometry(nf):
    cv = Canvas.new("f")
    f = fet(cv, "nfet", 0.65, nf)
    r = tech.rules()
    assert len(f.gates) == nf and len(f.columns) == nf + 1
    assert f.x2 - f.x1 == pytest.approx(fet_width(nf))
    for g in f.gates:
        assert g[1] - g[0] == pytest.approx(0.15)
    assert len(_region(cv, "diff")) == 1, "one shared diffusion"
    assert _region(cv, "licon").count() == (nf + 1) * n_contacts(0.65)
    # every contact keeps the (override) contact-gate spacing to each gate
    lic = _region(cv, "licon")
    gates = _region(cv, "poly")
    assert lic.separation_check(gates, _u(r["licon.gate_space"])).is_empty()
    assert not lic.separation_check(gates, _u(r["licon.gate_space"]) + 1).is_empty()


def test_series_stack_shares_diffusion_without_inner_contact():
    cv = Canvas.new("s")
    f = fet(cv, "pfet", 1.0, 3, contacts=[True, False, False, True])
    assert _region(cv, "licon").count() == 2 * n_contacts(1.0)
    assert f.gates[1][0] - f.gates[0][1] == pytest.approx(tech.rule("poly.space"))


def test_stack_landing_on_a_drawn_track():
    """land=False drops the mcon on li1 already drawn: li1 no larger than the cut, met1
    landing as usual; a cut on drawn diffusion or poly (which need enclosure) is refused."""
    from viafinger.primitives import stack
    r = tech.rules()
    for land, li_h in ((True, r["mcon.width"] + 2 * r["li.enc_licon_dir"]), (False, r["mcon.width"])):
        cv = Canvas.new("s")
        stack(cv, 1.0, 1.0, "li", "met1", dir="v", land=land)
        li = db.Region(cv.cell.begin_shapes_rec(cv.li_("li"))).bbox()
        m1 = db.Region(cv.cell.begin_shapes_rec(cv.li_("met1"))).bbox()
        assert round(li.height() * cv.ly.dbu, 3) == round(li_h, 3)
        assert round(m1.height() * cv.ly.dbu, 3) == round(r["mcon.width"] + 2 * r["met1.enc_mcon_dir"], 3)
    for frm in ("poly", "ndiff"):
        with pytest.raises(BadInput, match="land=False"):
            stack(Canvas.new("s"), 1.0, 1.0, frm, "met1", land=False)


# ------------------------------------------------------- ties, the via stack, guard rings

from viafinger import gallery, taps  # noqa: E402
from viafinger.primitives import via_stack  # noqa: E402


def _boxes(cv: Canvas, layer: str) -> list:
    return sorted((b.left, b.bottom, b.right, b.top) for b in
                  (s.bbox() for s in cv.cell.shapes(cv.li_(layer)).each() if not s.is_text()))


def _enc(outer, inner) -> tuple:
    """(left, bottom, right, top) enclosure of box `inner` by box `outer`, in um."""
    return tuple(round(v * tech.DBU, 4) for v in (inner[0] - outer[0], inner[1] - outer[1],
                                                  outer[2] - inner[2], outer[3] - inner[3]))


@pytest.mark.parametrize("frm,to,rows,cols,dir", [("li", "met2", 1, 1, "h"), ("li", "met2", 2, 3, "h"),
                                                  ("li", "met1", 1, 2, "v"), ("met1", "met2", 3, 1, "v")])
def test_via_stack_enclosures_are_the_rules(frm, to, rows, cols, dir):
    """Each conductor encloses each cut array it touches by at least its rule (the larger,
    one-direction value along `dir`) and holds its minimum area; cuts at their pitch in x
    and y.  (That the tightest enclosure is exactly the rule: tests/cases/primitives.)"""
    r = tech.rules()
    cv = Canvas.new("s")
    st = via_stack(cv, frm=frm, to=to, rows=rows, cols=cols, dir=dir)
    layers = ["li", "met1", "met2"][["li", "met1", "met2"].index(frm): ["li", "met1", "met2"].index(to) + 1]
    for cut in ("mcon", "via"):
        boxes = _boxes(cv, cut)
        if not boxes:
            continue
        assert len(boxes) == rows * cols
        for k in (0, 1):
            vs = sorted({b[k] for b in boxes})
            assert all(round((b - a) * tech.DBU, 4) == r[f"{cut}.width"] + r[f"{cut}.space"] for a, b in zip(vs, vs[1:]))
    encs = {("li", "mcon"): "li.enc_mcon", ("met1", "mcon"): "met1.enc_mcon", ("met1", "via"): "met1.enc_via",
            ("met2", "via"): "met2.enc_via"}
    for (metal, cut), rule in encs.items():
        if metal not in layers or not _boxes(cv, cut):
            continue
        m = _boxes(cv, metal)
        assert len(m) == 1
        c = _region(cv, cut).bbox()
        e = _enc(m[0], (c.left, c.bottom, c.right, c.top))
        along = (e[0], e[2]) if dir == "h" else (e[1], e[3])
        assert min(e) >= r[rule], (metal, cut, e)
        assert min(along) >= r[rule + "_dir"] if rule + "_dir" in r else True
    for metal in layers:
        b = _boxes(cv, metal)[0]
        assert (b[2] - b[0]) * (b[3] - b[1]) * tech.DBU ** 2 >= r[f"{metal}.area"] - 1e-9, metal
    assert set(st.boxes) >= set(layers)


def test_tie_geometry():
    """A tie's licons keep licon.7 (0.12) to both ends and the all-round tap enclosure
    across; li1 covers the whole tap (ties abut end to end)."""
    r = tech.rules()
    for n in (1, 2, 5):
        cv = Canvas.new("t")
        t = taps.tie(cv, "p", contacts=n)
        lic = _boxes(cv, "licon")
        assert len(lic) == n and t.contacts == n
        tap = _boxes(cv, "tap")[0]
        assert _enc(tap, (lic[0][0], lic[0][1], lic[-1][2], lic[-1][3])) == (
            r["licon.tap_enc_dir"], r["licon.tap_enc"], r["licon.tap_enc_dir"], r["licon.tap_enc"])
        assert _boxes(cv, "li")[0][0::2] == tap[0::2]
        assert taps.tie_contacts(None, taps.tie_length(n)) == n
        assert taps.tie_contacts(None, round(taps.tie_length(n) - 0.005, 3)) == n - 1 if n > 1 else True


def test_tie_refuses_bad_counts():
    short = round(taps.tie_length(1) - tech.GRID, 3)
    assert taps.tie_contacts(None, taps.tie_length(1)) == 1
    for kw, msg in (({"contacts": 0}, "at least one cut"), ({}, "one of the two"),
                    ({"contacts": 1, "length": 1.0}, "one of the two"), ({"length": short}, "holds no cut")):
        cv = Canvas.new("t")
        with pytest.raises(BadInput, match=msg):
            taps.tie(cv, "p", **kw)
        assert cv.cell.bbox().empty()
    with pytest.raises(BadInput, match="unknown tap kind"):
        taps.tie(Canvas.new("t"), "x", contacts=1)


@pytest.mark.parametrize("kind", ["p", "n", "pn"])
def test_ring_contacts_at_the_minimum_pitch(kind):
    """Licon and mcon run all round each band at their minimum pitch (the kit's density): on
    each of the four sides neighbours exactly width + space apart, as many as the side holds
    from its corner anchors, and every cut inside its tap (or met1) band."""
    r = tech.rules()
    cv = Canvas.new("r")
    ring = taps.guard_ring(cv, kind, (0.0, 0.0, 3.0, 2.5))
    t = taps.band()
    for cut, band_layer in (("licon", "tap"), ("mcon", "met1")):
        w, p = r[f"{cut}.width"], r[f"{cut}.width"] + r[f"{cut}.space"]
        centres = {((b[0] + b[2]) // 2, (b[1] + b[3]) // 2) for b in _boxes(cv, cut)}
        band_reg = _region(cv, band_layer)
        for b in _boxes(cv, cut):
            assert (kdb_region(b) - band_reg).is_empty(), (cut, b)
        for (ix1, iy1, ix2, iy2), _ in ring.taps:
            cx1, cy1, cx2, cy2 = (_u(v) for v in (ix1 - t / 2, iy1 - t / 2, ix2 + t / 2, iy2 + t / 2))
            sides = {"bottom": sorted(x for x, y in centres if y == cy1 and cx1 <= x <= cx2),
                     "top": sorted(x for x, y in centres if y == cy2 and cx1 <= x <= cx2),
                     "left": sorted(y for x, y in centres if x == cx1 and cy1 < y < cy2),
                     "right": sorted(y for x, y in centres if x == cx2 and cy1 < y < cy2)}
            for side, run in sides.items():
                span = (cx2 - cx1) if side in ("bottom", "top") else (cy2 - cy1)
                assert len(run) >= int(span * tech.DBU / p) - 2, (cut, side, len(run))
                assert {round((b - a) * tech.DBU, 4) for a, b in zip(run, run[1:])} == {p}, (cut, side)


def kdb_region(b):
    import klayout.db as kdb
    return kdb.Region(kdb.Box(*b))


def test_ring_refuses_too_small_an_opening():
    # the n ring's nwell hole: at nwell.space drawn, one grid step under refused
    r = tech.rules()
    side = round(r["nwell.space"] + 2 * taps.ring_profile("n")["nwell"], 3)
    taps.guard_ring(Canvas.new("r"), "n", (0.0, 0.0, side, side))
    with pytest.raises(BadInput, match="ring too small: its nwell hole"):
        taps.guard_ring(Canvas.new("r"), "n", (0.0, 0.0, round(side - tech.GRID, 3), side))
    with pytest.raises(BadInput, match="off the 0.005 um grid"):
        taps.guard_ring(Canvas.new("r"), "p", (0.0, 0.0, 2.001, 2.0))
    cv = Canvas.new("r")
    with pytest.raises(BadInput, match="ring too small"):
        taps.guard_ring(cv, "pn", (0.0, 0.0, 0.2, 3.0))
    assert cv.cell.bbox().empty(), "nothing drawn when refused"
    # around contents: the opening ring_opening() gives fits, one grid step in on any side not
    contents = {"diff": (0.0, 0.0, 2.0, 1.0), "nwell": (-0.2, 0.5, 2.2, 1.6), "li": (0.1, -0.1, 1.9, 1.1),
                "nsdm": (-0.1, -0.2, 2.1, 0.6)}
    for kind in ("p", "n", "pn"):
        need = taps.ring_opening(kind, contents)
        taps.check_fits(kind, need, contents)
        for k, sign in ((0, 1), (1, 1), (2, -1), (3, -1)):
            tight = list(need)
            tight[k] = round(tight[k] + sign * tech.GRID, 3)
            with pytest.raises(BadInput, match="too small for its contents"):
                taps.check_fits(kind, tuple(tight), contents)


@pytest.mark.parametrize("prim", gallery.names())
def test_min_pitch_is_the_limit(prim):
    """Two copies at the gallery's minimum pitch keep every spacing rule (geometry); one grid
    step closer, the binding layer's spacing breaks."""
    import klayout.db as kdb
    r = tech.rules()
    for axis in (0, 1):
        for step, ok in ((0.0, True), (-0.005, False)):
            ly = kdb.Layout()
            ly.dbu = tech.DBU
            pc, _ = gallery._prim_cell(ly, prim)
            pitch = gallery.min_pitch(ly, pc)[axis] + step
            top = ly.create_cell("two")
            for k in (0, 1):
                d = _u(k * pitch)
                top.insert(kdb.CellInstArray(pc.cell_index(), kdb.Trans(d, 0) if axis == 0 else kdb.Trans(0, d)))
            bad = []
            for layer, rule in gallery.SPACED.items():
                li = ly.find_layer(*tech.LAYERS[layer])
                if li is None:
                    continue
                reg = kdb.Region(top.begin_shapes_rec(li))
                if not reg.space_check(_u(r[rule])).is_empty() or not reg.merged().space_check(_u(r[rule])).is_empty():
                    bad.append(layer)
            assert (bad == []) == ok, (prim, axis, step, bad)


def test_min_pitch_takes_the_largest_in_both_orders():
    """gallery.min_pitch on a cell of two spaced layers of unequal extent, li1 and met1, in
    both orders (li1 the wider and met1 the taller, and the reverse; each layer created first
    and last): each axis's pitch is the larger (extent + space) of the two, snapped up; the
    smaller, the first or the last layer would give another pitch."""
    from viafinger import gallery
    r = tech.rules()

    def pitch(boxes: dict, first: str):
        ly = db.Layout()
        ly.dbu = tech.DBU
        c = ly.create_cell("two")
        for name in sorted(boxes, key=lambda n: n != first):
            w, h = boxes[name]
            c.shapes(ly.layer(*tech.LAYERS[name])).insert(db.Box(0, 0, _u(w), _u(h)))
        return gallery.min_pitch(ly, c)

    for big, small in (("li", "met1"), ("met1", "li")):
        boxes = {big: (2.0, 0.5), small: (0.5, 2.0)}         # `big` the wider, `small` the taller
        want = (tech.snap_up(2.0 + r[gallery.SPACED[big]]), tech.snap_up(2.0 + r[gallery.SPACED[small]]))
        wrong_x = tech.snap_up(0.5 + r[gallery.SPACED[small]])
        assert want[0] != wrong_x
        for first in (big, small):
            got = pitch(boxes, first)
            assert got == want, (boxes, first, got, want)
