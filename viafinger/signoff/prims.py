"""Sign-off of the primitive PCells: the gallery (every primitive alone and in arrays) through
Magic drc(full) and the kit's KLayout deck, a guard ring's closure, and a guard ring around
a placed library cell through DRC and LVS (the cell's own CDL, the ring one extra net)."""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from .. import gallery, paths, tech
from . import drc, extract, lvs


@dataclass
class GalleryDrc:
    gallery: gallery.Gallery
    magic: drc.DrcResult
    klayout: drc.DrcResult

    def per_item(self) -> dict[tuple[str, str], list[str]]:
        """(primitive, mode) -> the rules either deck reports there; ('?', '?') for an error
        outside every item."""
        out: dict[tuple[str, str], list[str]] = {(it.prim, it.mode): [] for it in self.gallery.items}
        for res in (self.magic, self.klayout):
            for idx, rules in gallery.attribute(res.errors, self.gallery.items, cells=res.cells).items():
                key = ("?", "?") if idx < 0 else (self.gallery.items[idx].prim, self.gallery.items[idx].mode)
                out.setdefault(key, []).extend(f"{res.tool}: {r}" for r in rules)
        return out


def gallery_drc(out: Path | None = None, prims: list[str] | None = None) -> GalleryDrc:
    run = paths.run_dir("prims", "gallery")
    g = gallery.make_gallery(out or run / "viafinger_primitives.gds", prims)
    return GalleryDrc(g, drc.magic_drc(g.gds, g.top, run), drc.klayout_drc(g.gds, g.top, run))


def ring_open(ly: db.Layout, cell: db.Cell, bands: int) -> list[str]:
    """A ring is closed when each of its tap, li1 and met1 is `bands` loops: merged, every
    polygon holds exactly one hole.  Returns what is open."""
    problems = []
    for layer in ("tap", "li", "met1"):
        li = ly.find_layer(*tech.LAYERS[layer])
        reg = db.Region(cell.begin_shapes_rec(li)).merged() if li is not None else db.Region()
        loops = [p for p in reg.each() if p.holes() == 1]
        if len(loops) != bands or reg.count() != bands:
            problems.append(f"{layer}: {len(loops)} closed loops of {reg.count()} polygons, {bands} bands drawn")
    return problems


@dataclass
class RingedResult:
    gds: Path
    top: str
    magic: drc.DrcResult
    klayout: drc.DrcResult | None
    lvs: lvs.LvsResult
    reference: Path


def reference(cell: str, top: str, extra: str | None, out: Path) -> Path:
    """The ringed cell's reference: the cell's own CDL, instantiated once with its bulk pins
    on VPWR / VGND (its ties), the ring's net `extra` one more port that joins nothing."""
    text = paths.cdl(cell).read_text()
    ports = extract.subckt_ports(paths.cdl(cell), cell)
    conn = {"VPB": "VPWR", "VNB": "VGND"}
    mine = [p for p in ports if p not in conn] + ([extra] if extra else [])
    out.write_text(text + f"\n.SUBCKT {top} {' '.join(mine)}\n"
                   f"X0 {' '.join(conn.get(p, p) for p in ports)} {cell}\n.ENDS\n")
    return out


def ringed_check(cell: str = "viafinger_hd__fa_1", kind: str = "pn", extra: str = "GR",
                 ref_extra: str | None = "GR", edit=None, tag: str = "", klayout: bool = True) -> RingedResult:
    """`cell` in a guard ring of `kind`: DRC (both decks) and LVS against reference().
    netgen drops a port that joins nothing, so the ports are compared by name as well: the
    layout's must be the reference's.  Cases: ref_extra=None (a reference without the ring's
    port), edit(canvas, ring) changes the layout before it is written, klayout=False leaves
    the second deck out (an LVS case)."""
    run = paths.run_dir("prims", f"ringed_{cell}_{kind}{tag}")
    cv, ring = gallery.ringed(cell, kind, net_n=extra)
    if edit:
        edit(cv, ring)
    top = cv.cell.name
    gds = run / f"{top}.gds"
    cv.ly.write(str(gds))
    m = drc.magic_drc(gds, top, run)
    k = drc.klayout_drc(gds, top, run) if klayout else None
    ref = reference(cell, top, ref_extra, run / f"{top}.ref.cdl")
    lay = extract.extract(gds, top, run / f"{top}.ext.spice", mode="lvs")
    res = lvs.netgen_lvs(lay, top, ref, top, run)
    got, want = sorted(extract.subckt_ports(lay, top)), sorted(extract.subckt_ports(ref, top))
    if got != want:
        res = lvs.LvsResult(False, res.problems + [f"ports: layout {got}, reference {want}"], res.report)
    return RingedResult(gds, top, m, k, res, ref)
