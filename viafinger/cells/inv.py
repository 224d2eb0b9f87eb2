"""viafinger_hd__inv_1: the inverter (the textbook's example 2-5), the smoke test.

Stick diagram (one gate column; the generator places, contacts and orients it):

        VPWR  ##  Y        p row: MP0 (pfet_01v8_hvt 1.00)
              ##  |
          A  [##] |        gate contact (rule d: moved off the Y column)
              ##  |
        VGND  ##  Y        n row: MN0 (nfet_01v8 0.65)

Routes by track: Y joins its n and p drains in li1 straight across the band (column
"Y"); A's pin is its gate contact's li1 pad.  3 sites (kit inv_1: 3): the strip is
0.94 um and needs 0.135 um to each cell edge, just over 2 sites.
"""
from __future__ import annotations

from . import CellDef, register
from .. import generator, paths
from ..primitives import Canvas

NAME = "viafinger_hd__inv_1"
SITES = 3
ORDER = [("MN0", "MP0")]


def place(*, sites: int = SITES, wn: float | None = None, wp: float | None = None):
    widths = {k: v for k, v in (("MN0", wn), ("MP0", wp)) if v is not None}
    return generator.place(NAME, paths.cdl(NAME), ORDER, sites=sites, widths=widths)


def build(cv: Canvas | None = None, *, sites: int = SITES, wn: float | None = None,
          wp: float | None = None) -> Canvas:
    """Draw the inverter; `sites`, `wn`, `wp` exist for the failing cases only."""
    pl = place(sites=sites, wn=wn, wp=wp)
    cv = cv or Canvas.new(NAME)
    generator.draw(pl, cv)
    # Y: the n and p drain contacts joined across the band in li1, against the cell edge
    # (rule d keeps A's contact clear of that track)
    generator.edge_output(pl, cv, "Y")
    # A: the gate contact's li1 pad is the pin
    pad = pl.pads[0].li
    cv.pin("A", "li", *pad)
    return cv


CELL = register(CellDef(
    name=NAME,
    inputs=("A",),
    outputs={"Y": "!A"},
    drive=1,
    build=build,
    place=place,
    kit_equivalent="sky130_fd_sc_hd__inv_1",
    notes={"sites": SITES, "wn": 0.65, "wp": 1.00, "order": ORDER,
           "one_site_less": "one contacted finger needs 0.67 um of diffusion (0.04 + 0.17 + 0.05 + 0.15 + "
                            "0.05 + 0.17 + 0.04) plus 0.135 um (half the 0.27 diff spacing) to each cell "
                            "edge: 0.94 um > 0.92 um.",
           "met1": []},
))
