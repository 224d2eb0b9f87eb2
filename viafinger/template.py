"""The hd template: the frame every viafinger_hd cell is drawn in.

Values are the kit's (read from the kit GDS of inv_1, xor2_1, fa_1), held in
viafinger/library.yaml `template`; the spec test compares them with the project spec.

    y=2.96 +-------------------------------------------+  met1 VPWR rail 0.48
    y=2.72 |=============== li1 + mcon =================|  (pins VPWR, VPB)
           |  nwell 1.305..2.91 (x -0.19..w+0.19)       |
           |  psdm 1.355..2.91, hvtp 1.25..2.72         |  pfet_01v8_hvt row
    y=1.36 |- - - - - - - - - - - - - - - - - - - - - - |
           |  nsdm -0.19..1.015                         |  nfet_01v8 row
    y=0    |=============== li1 + mcon =================|  (pins VGND, VNB)
    y=-0.24+-------------------------------------------+  met1 VGND rail
           x=0                      x=w (k * 0.46)
"""
from __future__ import annotations

import klayout.db as db

from .errors import BadInput
from .spec import spec
from .tech import LAYERS, DBU


def _template() -> dict:
    """The library's template values (viafinger/library.yaml `template`) and the drawing's
    own: the li1 rail, the rail mcon column and the rows' diffusion window."""
    t = spec()["template"]
    out = {k: v for k, v in t.items() if k != "rails"}
    out["rail_layer"], out["rail_width"] = t["rails"]["layer"], t["rails"]["width"]
    out["areaid_standardc"] = tuple(t["areaid_standardc"])
    out["bulk_pins"] = {k: tuple(v) for k, v in t["bulk_pins"].items()}
    out.update({
        "li_rail_height": 0.17,
        "mcon_x0": 0.23,          # rail mcon at x = 0.23 + 0.46 i
        # diffusion window of the rows (kit cells): n fingers share their bottom edge, p fingers
        # their top edge; a signal contact's li1 (0.08 beyond the licon) then keeps li.3 to the rail
        "n_diff_bottom": 0.235,
        "p_diff_top": 2.485,
        # the platform's met1 routing tracks (OpenROAD-flow-scripts sky130hd make_tracks.tcl,
        # y = offset + k * pitch): an input pin is reachable where an access via fits on one
        "met1_tracks": {"offset": 0.17, "pitch": 0.34},
    })
    return out


TEMPLATE = _template()

H = TEMPLATE["height"]
SITE = TEMPLATE["site_width"]


def um(x: float) -> int:
    return int(round(x / DBU))


def box(x1: float, y1: float, x2: float, y2: float) -> db.Box:
    return db.Box(um(x1), um(y1), um(x2), um(y2))


def layer(ly: db.Layout, name: str) -> int:
    l, d = LAYERS[name]
    return ly.layer(l, d)


def width_of(sites: int) -> float:
    if not isinstance(sites, int) or sites < 1:
        raise BadInput(f"a cell is a whole number of sites >= 1, got {sites!r}")
    return round(sites * SITE, 4)


def frame(ly: db.Layout, cell: db.Cell, sites: int) -> float:
    """Draw the template into `cell`: outline, areaid.sc, wells, implants, hvtp,
    li1 and met1 rails with mcon, supply and bulk pins. Returns the width."""
    w = width_of(sites)
    T = TEMPLATE
    ins = lambda name, b: cell.shapes(layer(ly, name)).insert(b)  # noqa: E731
    ins("outline", box(0, 0, w, H))
    ins("areaid.sc", box(0, 0, w, H))
    nw = T["nwell"]
    ins("nwell", box(-nw["overhang_x"], nw["bottom"], w + nw["overhang_x"], nw["top"]))
    ins("nsdm", box(0, T["nsdm"]["bottom"], w, T["nsdm"]["top"]))
    ins("psdm", box(0, T["psdm"]["bottom"], w, T["psdm"]["top"]))
    ins("hvtp", box(0, T["hvtp"]["bottom"], w, T["hvtp"]["top"]))
    half_li = T["li_rail_height"] / 2
    half_m1 = T["rail_width"] / 2
    for y in (0.0, H):
        ins("li", box(0, y - half_li, w, y + half_li))
        ins("met1", box(0, y - half_m1, w, y + half_m1))
        for i in range(sites):
            x = T["mcon_x0"] + SITE * i
            ins("mcon", box(x - 0.085, y - 0.085, x + 0.085, y + 0.085))
    # supply pins: met1 pin shape over the whole rail, label at the first mcon
    for name, y in (("VGND", 0.0), ("VPWR", H)):
        ins("met1.pin", box(0, y - half_m1, w, y + half_m1))
        cell.shapes(layer(ly, "met1.label")).insert(db.Text(name, db.Trans(um(0.23), um(y))))
    # bulk pins (a label becomes a port only with a pin shape under it)
    x = T["mcon_x0"]
    ins("nwell.pin", box(x - 0.085, H - 0.085, x + 0.085, H + 0.085))
    cell.shapes(layer(ly, "nwell.label")).insert(db.Text("VPB", db.Trans(um(x), um(H))))
    ins("pwell.pin", box(x - 0.085, -0.085, x + 0.085, 0.085))
    cell.shapes(layer(ly, "pwell.label")).insert(db.Text("VNB", db.Trans(um(x), um(0))))
    return w
