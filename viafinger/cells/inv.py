"""viafinger_hd__inv_1: the inverter (the textbook's example 2-5), the smoke test.

        VPWR rail (met1 + li1 + mcon)
    +-----|--------------------------+
    |   [S]##[D]     pfet_01v8_hvt   |  W 1.00: three contacts per column
    |   [S]##[D]                     |
    |   [S]##[D]                     |
    |  A[]###  |  Y  (li1, 0.23 wide) |  gate contact left of the gate, npc band
    |   [S]##[D]     nfet_01v8       |  W 0.65: two contacts per column
    |   [S]##[D]                     |
    +-----|--------------------------+
        VGND rail                       3 sites = 1.38 um

Sizing: nfet 0.65 / pfet 1.00 um, the kit inv_1's, so the comparison with
sky130_fd_sc_hd__inv_1 is at equal drive and input load.  Width: a single
finger needs 0.67 um of diffusion (0.04 + 0.17 + 0.05 + 0.15 + 0.05 + 0.17 +
0.04) plus 0.135 um to each cell edge (half the 0.27 diff spacing), 0.94 um:
just over 2 sites (0.92), so 3 sites.
"""
from __future__ import annotations

from . import CellDef, register
from .. import tech
from ..primitives import Canvas, Pen, fet, poly_contact
from ..template import frame

NAME = "viafinger_hd__inv_1"
SITES = 3
WN, WP = 0.65, 1.00
# geometry (um, cell origin at the lower left)
X_DIFF = 0.34          # left edge of both diffusions
Y_N, Y_P = 0.235, 1.485  # nfet / pfet diffusion bottoms
Y_A = 1.075            # gate-contact licon bottom


def build(cv: Canvas | None = None, *, wn: float = WN, wp: float = WP, sites: int = SITES) -> Canvas:
    """Draw the inverter; parameters exist for the failing cases only."""
    cv = cv or Canvas.new(NAME)
    w = frame(cv.ly, cv.cell, sites)
    n = fet(cv, "nfet", wn, 1, x0=X_DIFF, y0=Y_N, li=["v", "h"])
    p = fet(cv, "pfet", wp, 1, x0=X_DIFF, y0=Y_P, li=["v", "h"])
    # one gate poly from the nfet endcap to the pfet endcap
    g1, g2 = n.gates[0]
    cv.rect("poly", g1, n.poly_y[0], g2, p.poly_y[1])
    # input A: gate contact left of the gate; its poly pad joins the gate
    r = tech.rules()
    xa = n.columns[0].cx1 + 0.02
    pad = poly_contact(cv, xa, Y_A, li="h")
    cv.rect("poly", xa, Y_A - r["licon.poly_enc"], g2, Y_A + 0.17 + r["licon.poly_enc"])
    a_li = (pad[0], pad[1] - 0.01, pad[2], pad[3] + 0.06)
    cv.rect("li", *a_li)
    # sources to the rails: li1 straight down / up from the source columns
    s_n, s_p = n.columns[0], p.columns[0]
    Pen(cv, "li", (s_n.cxm, 0.0), width=0.17).to(s_n.cxm, s_n.li[3] - 0.085)
    Pen(cv, "li", (s_p.cxm, tech_h()), width=0.17).to(s_p.cxm, s_p.li[1] + 0.085)
    # output Y: the two drain pads joined by a li1 bar clear of A's pad
    d_n, d_p = n.columns[1], p.columns[1]
    yx1 = a_li[2] + r["li.space"]
    y_bar = (yx1, d_n.li[1], d_n.li[2], d_p.li[3])
    cv.rect("li", *y_bar)
    # pins on li1 (pin shape /16 + label /5)
    cv.pin("A", "li", *a_li)
    cv.rect("li.pin", *d_n.li)
    cv.rect("li.pin", *d_p.li)
    cv.pin("Y", "li", *y_bar)
    assert w > p.x2
    return cv


def tech_h() -> float:
    from ..template import H
    return H


CELL = register(CellDef(
    name=NAME,
    inputs=("A",),
    outputs={"Y": "!A"},
    drive=1,
    build=build,
    kit_equivalent="sky130_fd_sc_hd__inv_1",
    notes={"sites": SITES, "wn": WN, "wp": WP},
))
