"""Checks of what Magic cannot see (FACTS: Magic does not read npc, and reads
diff + nsdm in nwell as a tap, so a missing npc or a tap on 65/20 passes it):

- npc (95/20) covers every poly contact with the template's enclosure;
- no taps in our cells (65/44 empty), and no tap drawn on 65/20: every 65/20
  shape is a transistor diffusion (pdiff: nwell + psdm, ndiff: no nwell + nsdm);
- areaid.standardc (81/4) is one rectangle equal to the cell box (outline 236/0);
- the width is a whole number of 0.46 um sites and the height is 2.72 um.
"""
from __future__ import annotations

from pathlib import Path

import klayout.db as db

from .. import tech
from ..template import H, SITE, TEMPLATE


def _region(ly: db.Layout, cell: db.Cell, name: str) -> db.Region:
    l, d = tech.LAYERS[name]
    idx = ly.find_layer(l, d)
    if idx is None:
        return db.Region()
    r = db.Region(cell.begin_shapes_rec(idx))
    r.merge()
    return r


def check(gds: Path, top: str) -> list[str]:
    """Return a list of violations (empty when clean)."""
    ly = db.Layout()
    ly.read(str(gds))
    if not ly.has_cell(top):
        return [f"cell {top} not found in {gds}"]
    c = ly.cell(top)
    u = lambda v: int(round(v / ly.dbu))  # noqa: E731
    errs: list[str] = []
    R = lambda n: _region(ly, c, n)  # noqa: E731
    outline, areaid = R("outline"), R("areaid.sc")
    # cell box
    if outline.count() != 1 or not outline.is_box():
        errs.append(f"outline 236/0 must be one rectangle, found {outline.count()} polygons")
        return errs
    ob = outline.bbox()
    if ob.left != 0 or ob.bottom != 0:
        errs.append(f"outline must start at (0,0), is {ob}")
    if ob.height() != u(H):
        errs.append(f"height {ob.height() * ly.dbu:.3f} um is not {H} um")
    sites = ob.width() / u(SITE)
    if abs(sites - round(sites)) > 1e-9 or round(sites) < 1:
        errs.append(f"width {ob.width() * ly.dbu:.3f} um is not a whole number of {SITE} um sites")
    # areaid.standardc
    raw_areaid = [s for s in c.shapes(ly.find_layer(*tech.LAYERS["areaid.sc"]) or 0).each()] \
        if ly.find_layer(*tech.LAYERS["areaid.sc"]) is not None else []
    if len(raw_areaid) != 1 or areaid.count() != 1 or not areaid.is_box() or areaid.bbox() != ob:
        errs.append(f"areaid.standardc 81/4 must be one rectangle equal to the cell box {ob}, found {len(raw_areaid)} shape(s) {areaid.bbox()}")
    # template edges (abutment depends on them): rails, well, implants, hvtp
    w = ob.width() * ly.dbu
    T = TEMPLATE
    hm, hl = T["rail_width"] / 2, T["li_rail_height"] / 2
    want = {
        "met1": [(0, -hm, w, hm), (0, H - hm, w, H + hm)],
        "nwell": [(-T["nwell"]["overhang_x"], T["nwell"]["bottom"], w + T["nwell"]["overhang_x"], T["nwell"]["top"])],
        "nsdm": [(0, T["nsdm"]["bottom"], w, T["nsdm"]["top"])],
        "psdm": [(0, T["psdm"]["bottom"], w, T["psdm"]["top"])],
        "hvtp": [(0, T["hvtp"]["bottom"], w, T["hvtp"]["top"])],
    }
    for name, boxes in want.items():
        reg = R(name)
        for bx in boxes:
            b = db.Box(u(bx[0]), u(bx[1]), u(bx[2]), u(bx[3]))
            if not (db.Region(b) - reg).is_empty():
                errs.append(f"{name}: template shape {bx} is not fully drawn")
        if name != "met1":
            if reg.bbox() != db.Box(u(boxes[0][0]), u(boxes[0][1]), u(boxes[0][2]), u(boxes[0][3])):
                errs.append(f"{name} edges {reg.bbox()} differ from the template {boxes[0]}")
    for y in (0.0, H):
        rail = db.Region(db.Box(0, u(y - hl), u(w), u(y + hl)))
        if not (rail - R("li")).is_empty():
            errs.append(f"li1 rail at y={y} is not {T['li_rail_height']} um tall across the cell")
        band = db.Region(db.Box(0, u(y - hm - 0.05), u(w), u(y + hm + 0.05)))
        m1 = R("met1") & band
        if m1.bbox() != db.Box(0, u(y - hm), u(w), u(y + hm)):
            errs.append(f"met1 rail at y={y} is {m1.bbox()}, not {T['rail_width']} um centred on the edge")
    # taps
    if not R("tap").is_empty():
        errs.append(f"tap 65/44 inside the cell ({R('tap').count()} shapes): cells use the kit's tap cells")
    diff, nwell, nsdm, psdm = R("diff"), R("nwell"), R("nsdm"), R("psdm")
    pdiff_ok = (diff & nwell & psdm) - nsdm
    ndiff_ok = ((diff - nwell) & nsdm) - psdm
    stray = diff - pdiff_ok - ndiff_ok
    if not stray.is_empty():
        errs.append(f"diff 65/20 that is not transistor diffusion (a tap on 65/20, or a missing implant): {stray.count()} shapes at {stray.bbox()}")
    # npc over every poly contact
    licon, poly = R("licon"), R("poly")
    polycont = (licon & poly) - diff
    need = polycont.sized(u(tech.rule("npc.enc_polylicon")))
    missing = need - R("npc")
    if not missing.is_empty():
        errs.append(f"npc 95/20 missing over poly contacts (enclosure {tech.rule('npc.enc_polylicon')} um): {missing.bbox()}")
    return errs
