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
