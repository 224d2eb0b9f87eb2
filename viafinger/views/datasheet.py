"""One-page datasheet per cell: build/datasheets/<cell>.pdf (never committed).

Every figure comes from a file the project already has, nothing is simulated here:

* function and truth table: the CellDef's Liberty functions (viafinger.cells), the leakage of
  each input state and cell_leakage_power from the committed Liberty
  (views/lib/viafinger_hd__<corner>.lib, read with viafinger.views.liberty.read);
* pins: input capacitance and output max_capacitance at tt, ss, ff (Liberty);
* size: sites, width and height as reports/<cell>.md states them (checked against the GDS
  outline 236/0 of build/gds/<cell>.gds and the Liberty area), area = width x height;
* the layout: build/gds/<cell>.gds, its polygons drawn with klayout.db into matplotlib in the
  kit's layer colours (libs.tech/klayout/tech/sky130A.lyp);
* timing: per corner, the worst arc (WORST_ARC below) and its table row at one input
  transition: cell_rise, cell_fall, rise_transition, fall_transition and the internal energy
  rise_power / fall_power of the same related pin, against every index_2 load (Liberty);
* the nearest kit cell: sites and the aims' worst delay and energy per transition (ours,
  kit, ratio at tt and ss), copied from reports/<cell>.md, whose figures are
  viafinger.char.compare's bench (viafinger.views.report writes them).

WORST_ARC: the index_1 input transition is the Liberty table point nearest the spec's
characterization.compare_input_transition; at it, each timing group's delay is the larger of
cell_rise and cell_fall at the larger of characterization.compare_loads (linear in load
between index_2 points); the worst arc of a corner is the group with the largest delay
(the first in the Liberty's order on a tie).  The page names the arc of each corner.

`collect(cell)` gathers the page's content as a dict of printed strings (plus the float
series the plots draw), `figure(data)` draws it (A4 portrait; every text inside its REGIONS
box, else ViafingerError), `save(fig, out)` writes the PDF with TrueType (fonttype 42) text
and fixed metadata (no dates), so the same inputs give the same bytes.
tests/test_datasheet.py checks every printed figure with pdftotext against the Liberty and
the report.
"""
from __future__ import annotations

import os
import re
import xml.etree.ElementTree as ET
from functools import lru_cache
from pathlib import Path

from .. import cells, kit, paths
from ..errors import ViafingerError
from ..spec import corner as spec_corner
from ..spec import spec
from . import liberty as vlib
from . import report

CORNERS = ("tt", "ss", "ff")
KIT_CORNERS = ("tt", "ss")                  # the report's comparison corners
# the kit comparison rows: aims of viafinger.char.compare, at every compare load
KIT_AIMS = ("worst delay", "worst energy per transition", "mean energy per transition")
TIMING_ROWS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")
UNIT = {"cell_rise": "ps", "cell_fall": "ps", "rise_transition": "ps", "fall_transition": "ps",
        "rise_power": "fJ", "fall_power": "fJ"}
# printed decimals per figure (Liberty units: ns, pF, nW, pJ; printed: ps, fF, pW, fJ)
DECIMALS = {"ps": 1, "fJ": 2, "load_fF": 2, "cap_fF": 3, "maxcap_pF": 4, "pW": 2, "area": 4}
# page: A4 portrait in points; REGIONS (x0, y0, x1, y1) from the page's top left corner
PAGE_W, PAGE_H = 595.2756, 841.8898
REGIONS = {
    "header": (36, 26, 559, 80),
    "layout": (36, 90, 296, 252),
    "function": (306, 90, 559, 252),
    "pins": (36, 262, 300, 358),
    "size": (312, 262, 559, 358),
    "kit": (36, 368, 559, 484),
    "plots": (36, 494, 290, 796),
    "timing": (300, 494, 559, 796),
    "notes": (36, 802, 559, 828),
}
FONT = "DejaVu Sans"
ASCENT, DESCENT = 0.93, 0.24          # DejaVu Sans' box above and below the baseline, em
CORNER_COLOUR = {"tt": "#1f5fbf", "ss": "#c0392b", "ff": "#27864a"}
# layers drawn, bottom to top: (tech.LAYERS name, fill alpha, hatch)
LAYOUT_LAYERS = (("nwell", 0.10, None), ("diff", 0.35, None), ("tap", 0.35, None),
                 ("poly", 0.45, None), ("licon", 0.9, None), ("li", 0.75, None),
                 ("mcon", 0.9, None), ("met1", 0.22, "////"), ("via", 0.9, None), ("met2", 0.22, "\\\\\\\\"))
LABEL_LAYERS = ("li.label", "met1.label", "met2.label")


def out_dir() -> Path:
    return paths.BUILD / "datasheets"


def fmt(v: float, decimals: int) -> str:
    s = f"{v:.{decimals}f}"
    return s[1:] if re.fullmatch(r"-0\.?0*", s) else s


# ----------------------------------------------------------------------------- inputs
@lru_cache(maxsize=None)
def _library(path: str, mtime_ns: int) -> vlib.Group:
    return vlib.read(Path(path))


def library(corner_key: str) -> vlib.Group:
    p = paths.liberty(spec_corner(corner_key)["name"])
    if not p.exists():
        raise ViafingerError(f"{p} is missing: run `python -m viafinger liberty` first; nothing was written")
    return _library(str(p), p.stat().st_mtime_ns)


def lib_cell(corner_key: str, cell: str) -> vlib.Group:
    lib = library(corner_key)
    found = lib.find("cell", cell)
    if len(found) != 1:
        raise ViafingerError(f"{paths.liberty(spec_corner(corner_key)['name'])} has {len(found)} cells {cell}: "
                             "run `python -m viafinger liberty`; nothing was written")
    return found[0]


def _pin(g: vlib.Group, name: str) -> vlib.Group:
    return g.one("pin", name)


def timing_groups(g: vlib.Group) -> list[tuple[str, str, vlib.Group]]:
    """(output, arc label, timing group) in the Liberty's order."""
    out = []
    for p in g.find("pin"):
        if p.attrs.get("direction") != "output":
            continue
        for t in p.find("timing"):
            lab = f"{t.attrs['related_pin']}->{p.args[0]} {t.attrs['timing_sense']}"
            if t.attrs.get("when"):
                lab += f" when {t.attrs['when']}"
            out.append((p.args[0], lab, t))
    if not out:
        raise ViafingerError(f"{g.args[0]}: no timing arcs in the Liberty")
    return out


def slew_index(g: vlib.Group) -> int:
    """The index_1 point nearest the spec's comparison input transition."""
    t = vlib.table(timing_groups(g)[0][2].one("cell_rise"))
    want = float(spec()["characterization"]["compare_input_transition"])
    return min(range(len(t.index_1)), key=lambda i: (abs(t.index_1[i] - want), i))


def rank_load() -> float:
    return max(float(x) for x in spec()["characterization"]["compare_loads"])


def arc_delay(t: vlib.Group, i1: int, load: float) -> float:
    """max(cell_rise, cell_fall) at index_1 point i1 and `load` (linear in load)."""
    vals = []
    for q in ("cell_rise", "cell_fall"):
        tab = vlib.table(t.one(q))
        vals.append(vlib.bilinear(tab, tab.index_1[i1], load))
    return max(vals)


def worst_arc(g: vlib.Group) -> str:
    i1, load = slew_index(g), rank_load()
    best, lab = None, None
    for _, name, t in timing_groups(g):
        d = arc_delay(t, i1, load)
        if best is None or d > best:
            best, lab = d, name
    return lab


def _power(g: vlib.Group, out: str, related: str) -> vlib.Group:
    pw = [p for p in _pin(g, out).find("internal_power") if p.attrs.get("related_pin") == related]
    if len(pw) != 1:
        raise ViafingerError(f"{g.args[0]} {out}: {len(pw)} internal_power groups for {related} (one expected)")
    return pw[0]


def _state(when: str, inputs: tuple[str, ...]) -> tuple[int, ...]:
    lits = dict((x.lstrip("!"), 0 if x.startswith("!") else 1) for x in when.split("&"))
    if set(lits) != set(inputs):
        raise ViafingerError(f"leakage when {when!r} does not name every input {inputs}")
    return tuple(lits[p] for p in inputs)


# ----------------------------------------------------------------------------- the report
def report_figures(cell: str) -> dict:
    """What reports/<cell>.md states: ours/kit sites, width, height, kit cell, and the aims
    table rows {(label, corner): {"ours", "kit", "ratio", "status"}} as printed."""
    p = paths.report(cell)
    if not p.exists():
        raise ViafingerError(f"{p} is missing: run `python -m viafinger report` first; nothing was written")
    text = p.read_text()
    m = re.search(r"; (\d+) sites \(([0-9.]+) um\) x ([0-9.]+) um\. Nearest kit cell: (\S+) \((\d+) sites\)\.", text)
    if not m:
        raise ViafingerError(f"{p}: no '<n> sites (<w> um) x <h> um. Nearest kit cell: <cell> (<n> sites).' line")
    out = {"sites": m.group(1), "width": m.group(2), "height": m.group(3), "kit_cell": m.group(4),
           "kit_sites": m.group(5), "aims": {}}
    lines = text.splitlines()
    try:
        i = lines.index("| aim | corner | ours | kit | ratio | target | status |")
    except ValueError:
        raise ViafingerError(f"{p}: no aims table") from None
    for ln in lines[i + 2:]:
        if not ln.startswith("|"):
            break
        c = [x.strip() for x in ln.strip().strip("|").split("|")]
        out["aims"][(c[0], c[1])] = {"ours": c[2], "kit": c[3], "ratio": c[4], "status": c[6]}
    return out


# ----------------------------------------------------------------------------- layout
@lru_cache(maxsize=None)
def layer_colours() -> dict[tuple[int, int], str]:
    """GDS (layer, datatype) -> fill colour, from the kit's KLayout layer properties."""
    lyp = kit.pdk_dir() / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
    if not lyp.exists():
        raise ViafingerError(f"the kit lacks {lyp} (layer colours for the picture); nothing was written")
    out = {}
    for p in ET.parse(lyp).getroot().iter("properties"):
        m = re.match(r"\s*(\d+)/(\d+)", p.findtext("source") or "")
        col = (p.findtext("fill-color") or "").strip()
        if m and col and (int(m.group(1)), int(m.group(2))) not in out:
            out[(int(m.group(1)), int(m.group(2)))] = col
    return out


def layout_shapes(cell: str) -> dict:
    """{"outline": [x0, y0, x1, y1], "layers": [(name, colour, alpha, hatch, faces, edges)],
    "labels": [(text, x, y)], "bbox": [...]} in um, from build/gds/<cell>.gds."""
    import klayout.db as db
    from .. import tech
    from ..build import read_cell
    gds = paths.gds(cell)
    ly, c = read_cell(gds, cell, "; nothing was written")
    um = ly.dbu
    colours = layer_colours()

    def region(name):
        li = ly.find_layer(*tech.LAYERS[name])
        return db.Region(c.begin_shapes_rec(li)) if li is not None else db.Region()
    ob = region("outline").bbox()
    if ob.empty():
        raise ViafingerError(f"{gds}: {cell} has no outline on 236/0")
    layers = []
    for name, alpha, hatch in LAYOUT_LAYERS:
        reg = region(name).merged()
        if reg.is_empty():
            continue
        faces, edges = [], []
        for poly in reg.each():
            faces.append([(pt.x * um, pt.y * um) for pt in poly.resolved_holes().each_point_hull()])
            for e in poly.each_edge():
                edges.append([(e.p1.x * um, e.p1.y * um), (e.p2.x * um, e.p2.y * um)])
        faces.sort()
        edges.sort()
        layers.append((name, colours.get(tuple(tech.LAYERS[name]), "#808080"), alpha, hatch, faces, edges))
    labels = []
    for name in LABEL_LAYERS:
        li = ly.find_layer(*tech.LAYERS[name])
        if li is None:
            continue
        for it in c.begin_shapes_rec(li).each():
            s = it.shape()
            if s.is_text():
                t = s.text.transformed(it.trans())
                labels.append((s.text_string, t.x * um, t.y * um))
    bb = c.bbox()
    return {"outline": [ob.left * um, ob.bottom * um, ob.right * um, ob.top * um], "layers": layers,
            "labels": sorted(labels), "bbox": [bb.left * um, bb.bottom * um, bb.right * um, bb.top * um]}


# ----------------------------------------------------------------------------- collect
def collect(cell: str, arcs: dict[str, str] | None = None) -> dict:
    """The page's content.  arcs: {corner: arc label} to draw other arcs than the worst."""
    cd = cells.get(cell)
    D = DECIMALS
    libs = {k: lib_cell(k, cell) for k in CORNERS}
    rep = report_figures(cell)
    T = spec()["template"]
    # size: the report's figures, checked against the GDS and the Liberty
    shapes = layout_shapes(cell)
    x0, y0, x1, y1 = shapes["outline"]
    sites = round((x1 - x0) / T["site_width"])
    if (str(sites), f"{x1 - x0:.2f}", f"{y1 - y0:.2f}") != (rep["sites"], rep["width"], rep["height"]):
        raise ViafingerError(f"{paths.report(cell)} states {rep['sites']} sites, {rep['width']} x {rep['height']} um; "
                             f"{paths.gds(cell)} is {sites} sites, {x1 - x0:.2f} x {y1 - y0:.2f} um: run "
                             "`python -m viafinger report`; nothing was written")
    area = float(rep["width"]) * float(rep["height"])
    for k, g in libs.items():
        if abs(float(g.attrs["area"]) - area) > 1e-6:
            raise ViafingerError(f"{cell}: Liberty area at {k} {g.attrs['area']} != "
                                 f"{rep['width']} x {rep['height']} um")
    if rep["kit_cell"] != cd.kit_equivalent:
        raise ViafingerError(f"{paths.report(cell)} compares with {rep['kit_cell']}, "
                             f"the CellDef names {cd.kit_equivalent}")
    data = {"cell": cell, "desc": report._doc(cell)[0], "drive": cd.drive, "kit_cell": cd.kit_equivalent,
            "corners": list(CORNERS), "corner_names": {k: spec_corner(k)["name"] for k in CORNERS},
            "inputs": list(cd.inputs), "outputs": list(cd.outputs),
            "functions": [[o, f] for o, f in cd.outputs.items()]}
    # function and truth table, leakage per state
    asts = {o: vlib.parse_function(f) for o, f in cd.outputs.items()}
    leak = {}
    for k, g in libs.items():
        for lp in g.find("leakage_power"):
            leak.setdefault(_state(lp.attrs["when"], cd.inputs), {})[k] = float(lp.attrs["value"]) * 1e3
    truth = []
    n = len(cd.inputs)
    for v in range(2 ** n):
        bits = tuple((v >> (n - 1 - i)) & 1 for i in range(n))
        env = dict(zip(cd.inputs, bits))
        if set(leak.get(bits, {})) != set(CORNERS):
            raise ViafingerError(f"{cell}: the Liberty lacks the leakage of state {env} at some corner")
        truth.append({"in": list(bits), "out": [vlib.evaluate(asts[o], env) for o in cd.outputs],
                      "leak": {k: fmt(leak[bits][k], D["pW"]) for k in CORNERS}})
    data["truth"] = truth
    data["leak_cell"] = {k: fmt(float(libs[k].attrs["cell_leakage_power"]) * 1e3, D["pW"]) for k in CORNERS}
    # pins
    pins = {}
    for p in cd.inputs:
        pins[p] = {"dir": "input", "cap": {k: fmt(float(_pin(libs[k], p).attrs["capacitance"]) * 1e3, D["cap_fF"])
                                           for k in CORNERS}}
    for j, o in enumerate(cd.outputs):
        lf = _pin(libs["tt"], o).attrs.get("function")
        if lf is None or any(vlib.evaluate(vlib.parse_function(lf), dict(zip(cd.inputs, r["in"]))) != r["out"][j]
                             for r in truth):
            raise ViafingerError(f"{cell} {o}: the Liberty function {lf!r} is not the CellDef's {cd.outputs[o]!r}")
        pins[o] = {"dir": "output", "max_cap": {k: fmt(float(_pin(libs[k], o).attrs["max_capacitance"]), D["maxcap_pF"])
                                                for k in CORNERS}}
    data["pins"] = pins
    data["size"] = {"sites": rep["sites"], "width": rep["width"], "height": rep["height"],
                    "area": fmt(area, D["area"])}
    # the kit cell, from the report's aims table
    from ..char import compare
    loads = [float(x) for x in spec()["characterization"]["compare_loads"]]
    rows = []
    for name in KIT_AIMS:
        for load in loads:
            label = compare.aim_label(name, load)
            row = {"label": label}
            for k in KIT_CORNERS:
                a = rep["aims"].get((label, k))
                if a is None:
                    raise ViafingerError(f"{paths.report(cell)}: no aims row {label!r} at {k}")
                row[k] = a
            rows.append(row)
    data["kit"] = {"sites": {"ours": rep["sites"], "kit": rep["kit_sites"]}, "rows": rows,
                   "slew": f"{float(spec()['characterization']['compare_input_transition']):g}"}
    # timing: the worst arc (or the asked one) per corner
    i1 = slew_index(libs["tt"])
    tim = {"slew": None, "rank_load_fF": fmt(rank_load() * 1e3, 0), "corners": {}}
    series = {}
    for k in CORNERS:
        g = libs[k]
        groups = {lab: (o, t) for o, lab, t in timing_groups(g)}
        lab = (arcs or {}).get(k) or worst_arc(g)
        if lab not in groups:
            raise ViafingerError(f"{cell}: no arc {lab!r} at {k}; arcs: {', '.join(groups)}")
        o, t = groups[lab]
        pw = _power(g, o, t.attrs["related_pin"])
        tabs = {q: vlib.table(t.one(q)) for q in TIMING_ROWS[:4]}
        tabs |= {q: vlib.table(pw.one(q)) for q in TIMING_ROWS[4:]}
        ref = tabs["cell_rise"]
        for q, tb in tabs.items():
            if tb.index_1 != ref.index_1 or tb.index_2 != ref.index_2:
                raise ViafingerError(f"{cell} {lab} at {k}: {q} has other indices than cell_rise")
        slew = vlib.num(ref.index_1[i1])
        if tim["slew"] not in (None, slew):
            raise ViafingerError(f"{cell}: index_1 differs between corners ({tim['slew']} and {slew})")
        tim["slew"] = slew
        c = {"arc": lab, "loads": [fmt(x * 1e3, D["load_fF"]) for x in ref.index_2]}
        s = {"loads": list(ref.index_2)}
        for q, tb in tabs.items():
            c[q] = [fmt(v * 1e3, D[UNIT[q]]) for v in tb.values[i1]]
            s[q] = list(tb.values[i1])
        tim["corners"][k] = c
        series[k] = s
    data["timing"] = tim
    data["series"] = series
    data["layout"] = shapes
    data["sources"] = {"gds": f"build/gds/{cell}.gds",
                       "liberty": "views/lib/viafinger_hd__<corner>.lib",
                       "report": f"reports/{cell}.md"}
    return data


# ----------------------------------------------------------------------------- drawing
class _Page:
    """Text placed in points from the page's top left; every text remembers its region."""

    def __init__(self):
        from matplotlib.backends.backend_agg import FigureCanvasAgg
        from matplotlib.figure import Figure
        self.fig = Figure(figsize=(PAGE_W / 72, PAGE_H / 72), dpi=72)
        FigureCanvasAgg(self.fig)
        self.ax = self.fig.add_axes((0, 0, 1, 1))
        self.ax.set_xlim(0, PAGE_W)
        self.ax.set_ylim(PAGE_H, 0)
        self.ax.set_axis_off()
        self.texts: list[tuple[str, object]] = []
        self.renderer = self.fig.canvas.get_renderer()

    def width(self, s: str, size: float, weight: str = "normal") -> float:
        from matplotlib.font_manager import FontProperties
        fp = FontProperties(family=FONT, size=size, weight=weight)
        w, _, _ = self.renderer.get_text_width_height_descent(s, fp, ismath=False)
        return w

    def text(self, region: str, x: float, y: float, s: str, size: float = 7.5, weight: str = "normal",
             ha: str = "left", color: str = "black", style: str = "normal") -> None:
        t = self.ax.text(x, y, s, fontsize=size, fontweight=weight, ha=ha, va="baseline", color=color,
                         fontstyle=style, family=FONT)
        self.texts.append((region, t))

    def para(self, region: str, x: float, y: float, s: str, size: float = 6.2, lead: float | None = None,
             **kw) -> float:
        """`s` wrapped at the region's right edge; returns the y below it."""
        x1 = REGIONS[region][2]
        lead = lead or size * 1.35
        line = ""
        for w in s.split():
            cand = f"{line} {w}" if line else w
            if line and self.width(cand, size, kw.get("weight", "normal")) > x1 - x - 1:
                self.text(region, x, y, line, size=size, **kw)
                y += lead
                cand = w
            line = cand
        if line:
            self.text(region, x, y, line, size=size, **kw)
            y += lead
        return y

    def heading(self, region: str, y: float, s: str) -> float:
        x0, _, x1, _ = REGIONS[region]
        self.text(region, x0, y, s, size=9, weight="bold", color="#1a1a1a")
        self.ax.plot([x0, x1], [y + 3, y + 3], color="#9a9a9a", linewidth=0.5)
        return y + 14

    def table(self, region: str, x: float, y: float, rows: list[list[str]], head: int = 1, size: float = 7.0,
              gap: float = 7.0, align: str | None = None, lead: float | None = None,
              colours: dict | None = None) -> float:
        """Rows of cells from (x, y) (the first baseline); columns as wide as their widest cell;
        align: one letter per column, l or r.  Returns the y below the table."""
        ncol = max(len(r) for r in rows)
        align = align or "l" + "r" * (ncol - 1)
        lead = lead or size * 1.38
        widths = [0.0] * ncol
        for i, r in enumerate(rows):
            for j, s in enumerate(r):
                widths[j] = max(widths[j], self.width(s, size, "bold" if i < head else "normal"))
        xs, cx = [], x
        for w in widths:
            xs.append(cx)
            cx += w + gap
        for i, r in enumerate(rows):
            bold = i < head
            for j, s in enumerate(r):
                if not s:
                    continue
                xx = xs[j] + (widths[j] if align[j] == "r" else 0.0)
                col = (colours or {}).get((i, j), "black")
                self.text(region, xx, y, s, size=size, weight="bold" if bold else "normal",
                          ha="right" if align[j] == "r" else "left", color=col)
            if i == head - 1:
                self.ax.plot([x, cx - gap], [y + 2.6, y + 2.6], color="#bdbdbd", linewidth=0.4)
            y += lead
        return y

    def axes(self, box: tuple[float, float, float, float]):
        x0, y0, x1, y1 = box
        return self.fig.add_axes((x0 / PAGE_W, 1 - y1 / PAGE_H, (x1 - x0) / PAGE_W, (y1 - y0) / PAGE_H))

    def check_fit(self) -> None:
        """Every text inside its region, ViafingerError naming the first that is not.  Across:
        the text's drawn extent; up and down, for page text: the font's full ascent and descent
        (ASCENT, DESCENT em from the baseline, as pdftotext reports a word's box)."""
        for region, t in self.texts:
            bb = t.get_window_extent(self.renderer)
            x0, y0, x1, y1 = REGIONS[region]
            top, bottom = PAGE_H - bb.y1, PAGE_H - bb.y0
            if t.axes is self.ax:
                base, size = t.get_position()[1], t.get_fontsize()
                top, bottom = base - ASCENT * size, base + DESCENT * size
            if bb.x0 < x0 - 0.5 or bb.x1 > x1 + 0.5 or top < y0 - 0.5 or bottom > y1 + 0.5:
                raise ViafingerError(f"datasheet: {t.get_text()!r} leaves its region {region} {REGIONS[region]} "
                                     f"(at {bb.x0:.1f}, {top:.1f} .. {bb.x1:.1f}, {bottom:.1f})")


def _draw_layout(pg: _Page, L: dict, box: tuple) -> None:
    from matplotlib.collections import LineCollection, PolyCollection
    from matplotlib.colors import to_rgba
    x0, y0, x1, y1 = box
    bx0, by0, bx1, by1 = L["bbox"]
    pad = 0.08
    W, H = bx1 - bx0 + 2 * pad, by1 - by0 + 2 * pad
    s = min((x1 - x0) / W, (y1 - y0) / H)
    w, h = W * s, H * s
    cx, cy = (x0 + x1) / 2, (y0 + y1) / 2
    ax = pg.axes((cx - w / 2, cy - h / 2, cx + w / 2, cy + h / 2))
    ax.set_xlim(bx0 - pad, bx1 + pad)
    ax.set_ylim(by0 - pad, by1 + pad)
    ax.set_axis_off()
    ax.set_aspect("equal")
    for name, colour, alpha, hatch, faces, edges in L["layers"]:
        ec = tuple(0.55 * c for c in to_rgba(colour)[:3]) + (1.0,)
        pc = PolyCollection(faces, facecolors=[to_rgba(colour, alpha)], edgecolors="none", linewidths=0)
        if hatch:
            pc = PolyCollection(faces, facecolors=[to_rgba(colour, alpha)], edgecolors=[to_rgba(colour, 0.8)],
                                linewidths=0, hatch=hatch)
        ax.add_collection(pc)
        ax.add_collection(LineCollection(edges, colors=[ec], linewidths=0.5 if name == "li" else 0.35))
    ox0, oy0, ox1, oy1 = L["outline"]
    ax.plot([ox0, ox1, ox1, ox0, ox0], [oy0, oy0, oy1, oy1, oy0], color="black", linewidth=0.6, linestyle=(0, (3, 2)))
    for txt, x, y in L["labels"]:
        if x < bx0 or x > bx1 or y < by0 or y > by1:
            continue
        t = ax.text(x, y, txt, fontsize=6.5, fontweight="bold", ha="center", va="center", color="#101010",
                    family=FONT, bbox={"boxstyle": "round,pad=0.15", "fc": "white", "ec": "none", "alpha": 0.75})
        pg.texts.append(("layout", t))


def _draw_plots(pg: _Page, data: dict, box: tuple) -> None:
    from matplotlib.ticker import FuncFormatter, NullFormatter
    x0, y0, x1, y1 = box
    ser, tim = data["series"], data["timing"]
    y = pg.heading("plots", y0 + 9, "Delay and transition against load")
    pg.text("plots", x0, y - 2, f"the worst arc of each corner (at the right), input transition {tim['slew']} ns",
            size=6.5, color="#444444")
    first = y + 24
    h = (y1 - first - 2 * 24 - 8) / 2
    specs = (("Delay (ps)", ("cell_rise", "cell_fall")),
             ("Output transition (ps)", ("rise_transition", "fall_transition")))
    for n, (ylabel, (qr, qf)) in enumerate(specs):
        top = first + n * (h + 24 + 8)
        ax = pg.axes((x0 + 34, top, x1 - 4, top + h))
        for k in data["corners"]:
            s = ser[k]
            xs = [v * 1e3 for v in s["loads"]]
            ax.plot(xs, [v * 1e3 for v in s[qr]], color=CORNER_COLOUR[k], linewidth=1.0, marker="o", markersize=2,
                    label=f"{k} rise")
            ax.plot(xs, [v * 1e3 for v in s[qf]], color=CORNER_COLOUR[k], linewidth=1.0, linestyle="--",
                    marker="s", markersize=2, label=f"{k} fall")
        ax.set_xscale("log")
        ax.xaxis.set_major_formatter(FuncFormatter(lambda v, _: f"{v:g}"))
        ax.xaxis.set_minor_formatter(NullFormatter())
        ax.set_ylabel(ylabel, fontsize=7, family=FONT)
        ax.set_xlabel("load (fF)", fontsize=7, family=FONT, labelpad=1)
        ax.tick_params(labelsize=6.5, length=2, pad=1.5)
        ax.grid(True, which="major", linewidth=0.3, color="#cccccc")
        for lab in ax.get_xticklabels() + ax.get_yticklabels():
            lab.set_family(FONT)
        if n == 0:
            ax.legend(ncol=3, frameon=False, loc="lower left", bbox_to_anchor=(-0.02, 1.0), handlelength=2.0,
                      columnspacing=0.8, borderaxespad=0.2, prop={"family": FONT, "size": 6})


# matplotlib settings of the page (applied around drawing and saving only): TrueType text
# (fonttype 42) that pdftotext reads back, one font
RC = {"pdf.fonttype": 42, "ps.fonttype": 42, "font.family": FONT}


def figure(data: dict, check_fit: bool = True):
    """The page as a matplotlib Figure (A4 portrait)."""
    import matplotlib
    with matplotlib.rc_context(RC):
        return _figure(data, check_fit)


def _figure(data: dict, check_fit: bool):
    pg = _Page()
    d = data
    # header
    x0, y0, x1, _ = REGIONS["header"]
    pg.text("header", x0, y0 + 16, d["cell"], size=17, weight="bold")
    pg.text("header", x1, y0 + 16, "viafinger_hd  |  SKY130 hd template", size=8, ha="right", color="#444444")
    pg.text("header", x0, y0 + 31, d["desc"] + ".", size=8.5)
    ins, outs = ", ".join(d["inputs"]), ", ".join(d["outputs"])
    corners = ", ".join(f"{k} = {d['corner_names'][k]}" for k in d["corners"])
    pg.text("header", x0, y0 + 44, f"Inputs {ins}; outputs {outs}; drive {d['drive']}. Corners: {corners}.",
            size=7.2, color="#333333")
    pg.ax.plot([x0, x1], [y0 + 50, y0 + 50], color="black", linewidth=0.8)
    # layout picture
    lx0, ly0, lx1, ly1 = REGIONS["layout"]
    y = pg.heading("layout", ly0 + 9, "Layout")
    _draw_layout(pg, d["layout"], (lx0, y - 4, lx1, ly1 - 12))
    pg.text("layout", lx0, ly1 - 3, f"{d['sources']['gds']}; dashed: the cell outline; kit layer colours",
            size=6.2, color="#555555")
    # function and truth table
    fx0, fy0, fx1, _ = REGIONS["function"]
    y = pg.heading("function", fy0 + 9, "Function")
    for o, f in d["functions"]:
        pg.text("function", fx0, y, f"{o} = {f}", size=7.5)
        y += 10.5
    y += 12
    n_io = len(d["inputs"]) + len(d["outputs"])
    pg.text("function", fx0, y - 10, f"Truth table; leakage per input state (pW) at {', '.join(d['corners'])}",
            size=6.5, color="#444444")
    rows = [[*d["inputs"], *d["outputs"], *d["corners"]]]
    rows += [[str(b) for b in r["in"]] + [str(b) for b in r["out"]] + [r["leak"][k] for k in d["corners"]]
             for r in d["truth"]]
    y = pg.table("function", fx0, y, rows, head=1, size=7.0, gap=10, align="r" * (n_io + len(d["corners"])))
    y += 2
    leak = ", ".join(f"{k} {d['leak_cell'][k]}" for k in d["corners"])
    pg.text("function", fx0, y, f"cell_leakage_power (pW): {leak}", size=7.0)
    # pins
    px0, py0, _, _ = REGIONS["pins"]
    y = pg.heading("pins", py0 + 9, "Pins")
    cs = d["corners"]
    rows = [["pin", "direction", *[f"C {k}" for k in cs], *[f"max C {k}" for k in cs]],
            ["", "", *["(fF)"] * len(cs), *["(pF)"] * len(cs)]]
    for p, v in d["pins"].items():
        rows.append([p, v["dir"], *[v.get("cap", {}).get(k, "-") for k in cs],
                     *[v.get("max_cap", {}).get(k, "-") for k in cs]])
    y = pg.table("pins", px0, y, rows, head=2, size=7.0, gap=8, align="ll" + "r" * (2 * len(cs)))
    pg.para("pins", px0, y + 1, "C: input capacitance. max C: max_capacitance (worst output transition "
            f"{float(spec()['liberty']['default_max_transition']):g} ns).",
            color="#555555")
    # size
    sx0, sy0, _, _ = REGIONS["size"]
    y = pg.heading("size", sy0 + 9, "Size")
    s = d["size"]
    rows = [["sites", s["sites"], f"x {spec()['template']['site_width']} µm (unithd)"],
            ["width", s["width"], "µm"], ["height", s["height"], "µm"], ["area", s["area"], "µm²"]]
    pg.table("size", sx0, y, rows, head=0, size=7.5, gap=6, align="lrl", lead=11)
    # kit comparison
    kx0, ky0, kx1, _ = REGIONS["kit"]
    y = pg.heading("kit", ky0 + 9, f"Against the nearest kit cell, {d['kit_cell']}")
    ks = d["kit"]["sites"]
    pg.text("kit", kx0, y, f"width: {ks['ours']} sites (ours), {ks['kit']} sites ({d['kit_cell']})", size=7.2)
    y += 11
    rows = [["figure", *[f"{k} {w}" for k in KIT_CORNERS for w in ("ours", "kit", "ratio")]]]
    colours = {}
    for i, r in enumerate(d["kit"]["rows"]):
        rows.append([r["label"], *[r[k][w] for k in KIT_CORNERS for w in ("ours", "kit", "ratio")]])
        for j, k in enumerate(KIT_CORNERS):
            if r[k]["status"] != "met":
                colours[(i + 1, 3 + 3 * j)] = "#c0392b"
    y = pg.table("kit", kx0, y, rows, head=1, size=7.0, gap=11, colours=colours, lead=9.4)
    pg.para("kit", kx0, y + 0.5, f"From {d['sources']['report']} (viafinger.char.compare: both cells C-only extracted "
            f"the same way, simulated side by side, input transition {d['kit']['slew']} ns, every arc and sensitizing "
            "side input). Ratio = ours / kit; red: an aim not met (UNMET.md).", color="#555555")
    # plots and the timing tables
    _draw_plots(pg, d, REGIONS["plots"])
    tx0, ty0, tx1, _ = REGIONS["timing"]
    tim = d["timing"]
    y = pg.heading("timing", ty0 + 9, "Timing and energy, worst arc")
    pg.text("timing", tx0, y - 2, f"input transition {tim['slew']} ns; worst: largest delay at "
            f"{tim['rank_load_fF']} fF", size=6.5, color="#444444")
    y += 10
    for k in d["corners"]:
        c = tim["corners"][k]
        pg.text("timing", tx0, y, f"{k} ({d['corner_names'][k]}):", size=7.2, weight="bold",
                color=CORNER_COLOUR[k])
        pg.text("timing", tx0 + pg.width(f"{k} ({d['corner_names'][k]}):", 7.2, "bold") + 4, y, c["arc"], size=7.2)
        y += 9.5
        rows = [["load (fF)", *c["loads"]]] + [[f"{q} ({UNIT[q]})", *c[q]] for q in TIMING_ROWS]
        y = pg.table("timing", tx0, y, rows, head=1, size=6.3, gap=4.0, lead=8.6) + 5
    # notes
    nx0, ny0, _, _ = REGIONS["notes"]
    pg.para("notes", nx0, ny0 + 8, f"Sources: the committed Liberty {d['sources']['liberty']} (ns, pF, nW, pJ, shown "
            f"as ps, fF, pW, fJ); kit comparison {d['sources']['report']}; layout {d['sources']['gds']}. rise_power / "
            "fall_power: this output's share (1/k where k outputs switch) of the input change's internal "
            "energy, the mean over side inputs, C*V^2/2 added on a rise and taken off on a fall (the kit's "
            "convention; README). Written by "
            "python -m viafinger datasheet.", color="#555555")
    if check_fit:
        pg.check_fit()
    return pg.fig


METADATA = {"Title": None, "Author": None, "Creator": "viafinger datasheet", "Producer": "viafinger (matplotlib)",
            "CreationDate": None, "ModDate": None}


def metadata(cell: str) -> dict:
    return dict(METADATA, Title=f"{cell} datasheet", Subject=f"{cell} (viafinger_hd)")


def save(fig, out: Path, cell: str) -> Path:
    """The PDF, deterministic: fonttype 42, fixed metadata, no dates."""
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    tmp = out.with_name(out.name + f".tmp{os.getpid()}")
    import matplotlib
    with matplotlib.rc_context(RC):
        fig.savefig(tmp, format="pdf", metadata=metadata(cell))
    tmp.replace(out)
    return out


def write_datasheets(names: list[str], out: Path | None = None) -> list[Path]:
    """build/datasheets/<cell>.pdf (or `out`/<cell>.pdf) for each cell: every cell's content is
    gathered and drawn first, then the files are written."""
    for c in names:
        cells.get(c)
    kit.check()
    figs = [(c, figure(collect(c))) for c in names]
    d = Path(out) if out else out_dir()
    return [save(f, d / f"{c}.pdf", c) for c, f in figs]
