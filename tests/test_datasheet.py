"""The one-page datasheets (viafinger/views/datasheet.py, `python -m viafinger datasheet`).

Each registered cell's datasheet is built into a run folder and read back the way a reader
gets it: pdfinfo (exactly one page, A4 or Letter portrait, no dates), pdftoppm (it renders;
the layout picture and the plots are not blank) and pdftotext -bbox (every word and where it
sits).  `problems(pdf, cell)` returns what is wrong; it derives every expected figure itself:

* from the committed Liberty (views/lib/, read with viafinger.views.liberty.read): the
  functions (by truth table), the truth table and the leakage of each input state,
  cell_leakage_power, each input's capacitance and each output's max_capacitance at tt, ss,
  ff; per corner the worst arc (its own ranking: the index_1 point nearest the spec's
  compare_input_transition, the larger of cell_rise and cell_fall at the larger compare load,
  linear in load), that arc's table row (loads, cell_rise, cell_fall, rise_transition,
  fall_transition) and its pin's rise_power / fall_power row; the area;
* from reports/<cell>.md: the sites, width and height, the kit cell and its sites, and the
  aims rows of worst delay and worst and mean energy per transition (ours, kit, ratio at tt
  and ss), printed the same (the page copies the report's strings);
* layout of the page: every word inside one of datasheet.REGIONS, none across a region's
  edge, the regions disjoint and on the page (nothing overlaps).

A printed figure equals its source when it is the source rounded to the printed digits
(within half a unit of the last one).  tests/cases/datasheet/*.yaml draw the page from edited
content (one figure one unit of its last digit off, ours and kit traded, the best arc for the
worst, two pages, a line too long for its region, ...) and must fail; the unedited one passes.
"""
from __future__ import annotations

import copy
import html
import re
import subprocess
from functools import lru_cache
from pathlib import Path

import pytest

import casekit

from viafinger import cells, paths, spec
from viafinger.errors import BadInput
from viafinger.views import datasheet
from viafinger.views import liberty as vlib

CORNERS = ("tt", "ss", "ff")
KIT_CORNERS = ("tt", "ss")
KIT_NAMES = ("worst delay", "worst energy per transition", "mean energy per transition")
TIMING = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWER = ("rise_power", "fall_power")
UNIT = {q: "ps" for q in TIMING} | {q: "fJ" for q in POWER}
PAGES = {"A4": (595.276, 841.89), "Letter": (612.0, 792.0)}
EDGE_TOL = 1.0            # pt a word may stand past its region's edge (font box rounding)
PICTURE_INSET = (18, 12)  # pt of the layout region above (heading) and below (caption) the picture
INK_GRAY, INK_FILL = 200, 0.25   # a pixel darker than INK_GRAY is ink; the least fill of the ink's box
NUM = r"-?\d+(?:\.\d+)?"


# ----------------------------------------------------------------------------- sources
@lru_cache(maxsize=None)
def _lib(corner: str) -> vlib.Group:
    return vlib.read(paths.liberty(spec.corner(corner)["name"]))


def lib_cell(corner: str, cell: str) -> vlib.Group:
    return _lib(corner).one("cell", cell)


def pins_of(g: vlib.Group, direction: str) -> list[vlib.Group]:
    return [p for p in g.find("pin") if p.attrs.get("direction") == direction]


def arcs_of(g: vlib.Group) -> list[tuple[str, vlib.Group, vlib.Group]]:
    """(label "<related>-><out> <sense>", output pin group, timing group), Liberty order."""
    out = []
    for p in pins_of(g, "output"):
        for t in p.find("timing"):
            lab = f"{t.attrs['related_pin']}->{p.args[0]} {t.attrs['timing_sense']}"
            if t.attrs.get("when"):
                lab += f" when {t.attrs['when']}"
            out.append((lab, p, t))
    return out


def _interp(xs: list[float], ys: list[float], x: float) -> float:
    k = 0
    while k < len(xs) - 2 and x > xs[k + 1]:
        k += 1
    return ys[k] + (ys[k + 1] - ys[k]) * (x - xs[k]) / (xs[k + 1] - xs[k])


def slew_index(g: vlib.Group) -> int:
    want = float(spec.spec()["characterization"]["compare_input_transition"])
    i1 = vlib.table(arcs_of(g)[0][2].one("cell_rise")).index_1
    return min(range(len(i1)), key=lambda i: abs(i1[i] - want))


def pick_arc(g: vlib.Group, best: bool = False) -> str:
    """The worst arc (largest delay), or with best=True the best (smallest)."""
    i = slew_index(g)
    load = max(float(x) for x in spec.spec()["characterization"]["compare_loads"])
    ranked = []
    for n, (lab, _, t) in enumerate(arcs_of(g)):
        d = max(_interp(tb.index_2, tb.values[i], load) for tb in (vlib.table(t.one(q)) for q in ("cell_rise", "cell_fall")))
        ranked.append((-d if not best else d, n, lab))
    return min(ranked)[2]


def report(cell: str) -> dict:
    text = paths.report(cell).read_text()
    m = re.search(r"; (\d+) sites \(([0-9.]+) um\) x ([0-9.]+) um\. Nearest kit cell: (\S+) \((\d+) sites\)\.", text)
    assert m, f"{paths.report(cell)}: no size line"
    aims = {}
    lines = text.splitlines()
    i = next(i for i, ln in enumerate(lines) if ln.startswith("| aim | corner |"))
    for ln in lines[i + 2:]:
        if not ln.startswith("|"):
            break
        c = [x.strip() for x in ln.strip().strip("|").split("|")]
        aims[(c[0], c[1])] = c[2:5]
    return {"sites": m.group(1), "width": m.group(2), "height": m.group(3), "kit_cell": m.group(4),
            "kit_sites": m.group(5), "aims": aims}


def num_ok(s: str, v: float) -> bool:
    """`s` is `v` printed to its digits (within half a unit of the last one)."""
    if not re.fullmatch(NUM, s):
        return False
    digits = len(s.split(".")[1]) if "." in s else 0
    return abs(float(s) - v) <= 0.5 * 10 ** -digits + 1e-9


# ----------------------------------------------------------------------------- the PDF
def pdfinfo(pdf: Path) -> dict:
    p = subprocess.run(["pdfinfo", str(pdf)], capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    return {k.strip(): v.strip() for k, _, v in (ln.partition(":") for ln in p.stdout.splitlines())}


def words(pdf: Path) -> list[list[tuple[float, float, float, float, str]]]:
    """Per page, every word as (xMin, yMin, xMax, yMax, text), points from the top left."""
    p = subprocess.run(["pdftotext", "-bbox", str(pdf), "-"], capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    pages = []
    for page in re.findall(r"<page [^>]*>(.*?)</page>", p.stdout, flags=re.S):
        pages.append([(float(a), float(b), float(c), float(d), html.unescape(t)) for a, b, c, d, t in re.findall(
            r'<word xMin="([-0-9.]+)" yMin="([-0-9.]+)" xMax="([-0-9.]+)" yMax="([-0-9.]+)">(.*?)</word>',
            page, flags=re.S)])
    return pages


def render_gray(pdf: Path, dpi: int = 36) -> tuple[int, int, bytes]:
    """The page rendered by pdftoppm (8-bit gray): (width, height, pixels)."""
    out = pdf.with_suffix("")
    p = subprocess.run(["pdftoppm", "-r", str(dpi), "-gray", "-singlefile", "-f", "1", "-l", "1", str(pdf), str(out)],
                       capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    data = out.with_suffix(".pgm").read_bytes()
    m = re.match(rb"P5\s+(\d+)\s+(\d+)\s+(\d+)\s", data)
    w, h = int(m.group(1)), int(m.group(2))
    return w, h, data[m.end():m.end() + w * h]


def region_lines(ws, bad: list[str]) -> dict[str, list[str]]:
    """Each region's text as lines (words on one baseline, left to right)."""
    R = datasheet.REGIONS
    names = sorted(R)
    for i, a in enumerate(names):
        ax0, ay0, ax1, ay1 = R[a]
        if ax0 < 0 or ay0 < 0 or ax1 > datasheet.PAGE_W or ay1 > datasheet.PAGE_H:
            bad.append(f"region {a} {R[a]} leaves the page")
        for b in names[i + 1:]:
            bx0, by0, bx1, by1 = R[b]
            if ax0 < bx1 and bx0 < ax1 and ay0 < by1 and by0 < ay1:
                bad.append(f"regions {a} and {b} overlap")
    per: dict[str, list] = {r: [] for r in R}
    for w in ws:
        x0, y0, x1, y1, t = w
        cx, cy = (x0 + x1) / 2, (y0 + y1) / 2
        inside = [r for r, (a, b, c, d) in R.items() if a <= cx <= c and b <= cy <= d]
        if not inside:
            bad.append(f"{t!r} at ({x0:.1f}, {y0:.1f}) is outside every region")
            continue
        r = inside[0]
        a, b, c, d = R[r]
        if x0 < a - EDGE_TOL or x1 > c + EDGE_TOL or y0 < b - EDGE_TOL or y1 > d + EDGE_TOL:
            bad.append(f"{t!r} at ({x0:.1f}, {y0:.1f} .. {x1:.1f}, {y1:.1f}) crosses the edge of region {r} {R[r]}")
        per[r].append(w)
    out = {}
    for r, lst in per.items():
        lst.sort(key=lambda w: (_baseline(w), w[0]))
        lines: list[list] = []
        for w in lst:
            if lines and abs(_baseline(lines[-1][0]) - _baseline(w)) <= 1.0:
                lines[-1].append(w)
            else:
                lines.append([w])
        out[r] = [" ".join(x[4] for x in sorted(ln, key=lambda w: w[0])) for ln in lines]
    return out


def _baseline(w) -> float:
    """A word's baseline: pdftotext's box spans the font's ascent and descent."""
    a, d = datasheet.ASCENT, datasheet.DESCENT
    return w[3] - (w[3] - w[1]) * d / (a + d)


# ----------------------------------------------------------------------------- the check
def problems(pdf: Path, cell: str) -> list[str]:
    """Everything wrong with the datasheet `pdf` of `cell` (empty: it is right)."""
    bad: list[str] = []
    info = pdfinfo(pdf)
    if info.get("Pages") != "1":
        bad.append(f"{info.get('Pages')} pages, the datasheet is one page")
    m = re.match(r"([0-9.]+) x ([0-9.]+) pts", info.get("Page size", ""))
    size = (float(m.group(1)), float(m.group(2))) if m else None
    if not size or not any(abs(size[0] - w) < 0.5 and abs(size[1] - h) < 0.5 for w, h in PAGES.values()):
        bad.append(f"page size {info.get('Page size')}: not A4 or Letter portrait")
    for k in ("CreationDate", "ModDate"):
        if k in info:
            bad.append(f"the PDF carries a date ({k}: {info[k]})")
    pages = words(pdf)
    if not pages:
        return bad + ["pdftotext finds no page"]
    L = region_lines(pages[0], bad)
    libs = {k: lib_cell(k, cell) for k in CORNERS}
    rep = report(cell)
    ins = [p.args[0] for p in pins_of(libs["tt"], "input")]
    outs = [p.args[0] for p in pins_of(libs["tt"], "output")]

    # header
    if not L["header"] or not L["header"][0].startswith(cell + " "):
        bad.append(f"header: the first line is not the cell name {cell}: {L['header'][:1]}")

    # function and truth table
    funcs = {o: vlib.parse_function(lib_cell("tt", cell).one("pin", o).attrs["function"]) for o in outs}
    n = len(ins)
    vectors = [tuple((v >> (n - 1 - i)) & 1 for i in range(n)) for v in range(2 ** n)]
    page_f = dict(m.groups() for m in (re.fullmatch(r"(\w+) = (.+)", ln) for ln in L["function"]) if m)
    for o in outs:
        if o not in page_f:
            bad.append(f"function of {o}: not on the page")
            continue
        try:
            ast = vlib.parse_function(page_f[o])
            same = all(vlib.evaluate(ast, dict(zip(ins, v))) == vlib.evaluate(funcs[o], dict(zip(ins, v)))
                       for v in vectors)
        except (BadInput, KeyError):          # an unreadable function is as wrong as a wrong one
            same = False
        if not same:
            bad.append(f"function of {o}: page {page_f[o]!r} is not the Liberty's")
    head = " ".join(ins + outs + list(CORNERS))
    if head not in L["function"]:
        bad.append(f"truth table: no header line {head!r}")
    rows = [ln.split() for ln in L["function"]
            if len(ln.split()) == n + len(outs) + 3 and set(ln.split()[:n + len(outs)]) <= {"0", "1"}]
    leak = {}
    for k, g in libs.items():
        for lp in g.find("leakage_power"):
            lits = dict((x.lstrip("!"), 0 if x.startswith("!") else 1) for x in lp.attrs["when"].split("&"))
            leak[(tuple(lits[p] for p in ins), k)] = float(lp.attrs["value"]) * 1e3
    if [tuple(int(b) for b in r[:n]) for r in rows] != vectors:
        bad.append(f"truth table: input vectors {[r[:n] for r in rows]}, want every vector in binary order")
    for r in rows:
        v = tuple(int(b) for b in r[:n])
        want = [vlib.evaluate(funcs[o], dict(zip(ins, v))) for o in outs]
        if [int(b) for b in r[n:n + len(outs)]] != want:
            bad.append(f"truth table row {v}: outputs {r[n:n + len(outs)]}, the function gives {want}")
        for j, k in enumerate(CORNERS):
            s = r[n + len(outs) + j]
            if (v, k) not in leak or not num_ok(s, leak[(v, k)]):
                bad.append(f"truth table row {v} leakage {k}: page {s}, Liberty {leak.get((v, k))} pW")
    m = next((re.fullmatch(rf"cell_leakage_power \(pW\): tt ({NUM}), ss ({NUM}), ff ({NUM})", ln)
              for ln in L["function"] if ln.startswith("cell_leakage_power")), None)
    if not m:
        bad.append("cell_leakage_power line missing")
    else:
        for k, s in zip(CORNERS, m.groups()):
            v = float(libs[k].attrs["cell_leakage_power"]) * 1e3
            if not num_ok(s, v):
                bad.append(f"cell_leakage_power {k}: page {s}, Liberty {v} pW")

    # pins
    want_head = "pin direction " + " ".join(f"C {k}" for k in CORNERS) + " " + " ".join(f"max C {k}" for k in CORNERS)
    if want_head not in L["pins"]:
        bad.append(f"pins: no header line {want_head!r}")
    got = {}
    for ln in L["pins"]:
        m = re.fullmatch(r"(\S+) (input|output) (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)", ln)
        if m:
            got[m.group(1)] = (m.group(2), m.groups()[2:])
    if sorted(got) != sorted(ins + outs):
        bad.append(f"pins: rows {sorted(got)}, the Liberty's pins {sorted(ins + outs)}")
    for p, (d, vals) in got.items():
        if p not in ins + outs:
            continue
        if d != ("input" if p in ins else "output"):
            bad.append(f"pin {p}: direction {d}")
        for j, k in enumerate(CORNERS):
            pg = libs[k].one("pin", p)
            if p in ins:
                pairs = ((f"pin {p} C {k}", vals[j], float(pg.attrs["capacitance"]) * 1e3), (f"pin {p} max C {k}", vals[3 + j], None))
            else:
                pairs = ((f"pin {p} C {k}", vals[j], None), (f"pin {p} max C {k}", vals[3 + j], float(pg.attrs["max_capacitance"])))
            for what, s, v in pairs:
                if (v is None and s != "-") or (v is not None and not num_ok(s, v)):
                    bad.append(f"{what}: page {s}, Liberty {v if v is not None else '-'}")

    # size
    sz = {}
    for ln in L["size"]:
        m = re.fullmatch(rf"(sites|width|height|area) ({NUM}) (?:x .*|µm|µm²)", ln)
        if m:
            sz[m.group(1)] = m.group(2)
    for k in ("sites", "width", "height"):
        if sz.get(k) != rep[k]:
            bad.append(f"size {k}: page {sz.get(k)}, report {rep[k]}")
    area = float(libs["tt"].attrs["area"])
    if "area" not in sz or not num_ok(sz["area"], area) or not num_ok(sz["area"], float(rep["width"]) * float(rep["height"])):
        bad.append(f"size area: page {sz.get('area')}, Liberty {area}, report {rep['width']} x {rep['height']}")

    # the kit cell
    kit_line = f"width: {rep['sites']} sites (ours), {rep['kit_sites']} sites ({rep['kit_cell']})"
    if kit_line not in L["kit"]:
        bad.append(f"kit: no line {kit_line!r} (" + "; ".join(ln for ln in L["kit"] if ln.startswith("width")) + ")")
    want_rows = [lab for (lab, k) in rep["aims"] if k == "tt" and lab.startswith(KIT_NAMES)]
    page_rows = {}
    for ln in L["kit"]:
        m = re.fullmatch(r"(.+ \((?:ps|fJ)\))" + r" (\S+)" * 6, ln)
        if m:
            page_rows[m.group(1)] = m.groups()[1:]
    if sorted(page_rows) != sorted(want_rows):
        bad.append(f"kit rows {sorted(page_rows)}, want the report's {sorted(want_rows)}")
    for lab, vals in page_rows.items():
        for j, k in enumerate(KIT_CORNERS):
            src = rep["aims"].get((lab, k))
            for w, s, r in zip(("ours", "kit", "ratio"), vals[3 * j:3 * j + 3], src or [None] * 3):
                if s != r:
                    bad.append(f"kit {lab} {k} {w}: page {s}, report {r}")

    # timing: the worst arc per corner
    T = L["timing"]
    tslew = next((m.group(1) for m in (re.search(rf"input transition ({NUM}) ns", ln) for ln in T) if m), None)
    blocks, cur = {}, None
    for ln in T:
        m = re.fullmatch(r"(tt|ss|ff) \((\S+)\): (.+)", ln)
        if m:
            cur = blocks.setdefault(m.group(1), {"name": m.group(2), "arc": m.group(3), "rows": {}})
            continue
        m = re.fullmatch(r"(load \(fF\)|\w+ \((?:ps|fJ)\)) (.+)", ln)
        if m and cur is not None:
            cur["rows"][m.group(1)] = m.group(2).split()
    if sorted(blocks) != sorted(CORNERS):
        bad.append(f"timing: corner blocks {sorted(blocks)}")
    for k, b in blocks.items():
        g = libs[k]
        i1 = slew_index(g)
        if b["name"] != spec.corner(k)["name"]:
            bad.append(f"timing {k}: named {b['name']}, the corner is {spec.corner(k)['name']}")
        worst = pick_arc(g)
        if b["arc"] != worst:
            bad.append(f"worst arc {k}: page {b['arc']!r}, the Liberty's worst {worst!r}")
        arcs = {lab: (p, t) for lab, p, t in arcs_of(g)}
        if b["arc"] not in arcs:
            continue
        p, t = arcs[b["arc"]]
        pw = [x for x in p.find("internal_power") if x.attrs["related_pin"] == t.attrs["related_pin"]]
        tabs = {q: vlib.table(t.one(q)) for q in TIMING} | {q: vlib.table(pw[0].one(q)) for q in POWER}
        if tslew is None or not num_ok(tslew, tabs["cell_rise"].index_1[i1]):
            bad.append(f"timing input transition: page {tslew}, Liberty index_1 {tabs['cell_rise'].index_1[i1]}")
        want = {"load (fF)": [x * 1e3 for x in tabs["cell_rise"].index_2]}
        want |= {f"{q} ({UNIT[q]})": [x * 1e3 for x in tabs[q].values[i1]] for q in TIMING + POWER}
        for row, vals in want.items():
            got = b["rows"].get(row)
            if got is None or len(got) != len(vals):
                bad.append(f"timing {k} {row}: page {got}, Liberty {len(vals)} values")
                continue
            for j, (s, v) in enumerate(zip(got, vals)):
                if not num_ok(s, v):
                    bad.append(f"timing {k} {row} [{j}]: page {s}, Liberty {v:.6g}")

    # the render: the layout picture is drawn (its inked pixels fill their bounding box as
    # a layout does: >= 42 % for every cell at 36 dpi, the outline and labels alone 5 %)
    w, h, px = render_gray(pdf)
    sx, sy = w / datasheet.PAGE_W, h / datasheet.PAGE_H
    rx0, ry0, rx1, ry1 = datasheet.REGIONS["layout"]
    x0, y0, x1, y1 = int(rx0 * sx), int((ry0 + PICTURE_INSET[0]) * sy), int(rx1 * sx), int((ry1 - PICTURE_INSET[1]) * sy)
    ink = [(xx, yy) for yy in range(y0, y1) for xx in range(x0, x1) if px[yy * w + xx] < INK_GRAY]
    if not ink:
        bad.append("render: region layout has no picture")
    else:
        xs, ys = [p[0] for p in ink], [p[1] for p in ink]
        fill = len(ink) / ((max(xs) - min(xs) + 1) * (max(ys) - min(ys) + 1))
        if fill < INK_FILL:
            bad.append(f"render: region layout: the picture's ink fills {fill * 100:.1f} % of its box "
                       f"(< {INK_FILL * 100:g} %)")
    return bad


# ----------------------------------------------------------------------------- the cells
def build(cell: str, run: Path, data: dict | None = None, check_fit: bool = True, pages: int = 1,
          name: str | None = None) -> Path:
    data = data or datasheet.collect(cell)
    fig = datasheet.figure(data, check_fit=check_fit)
    out = run / f"{name or cell}.pdf"
    if pages == 1:
        return datasheet.save(fig, out, cell)
    import matplotlib
    from matplotlib.backends.backend_pdf import PdfPages
    with matplotlib.rc_context(datasheet.RC), PdfPages(out, metadata=datasheet.metadata(cell)) as pp:
        for _ in range(pages):
            pp.savefig(fig)
    return out


@pytest.mark.parametrize("cell", cells.names())
def test_datasheet(cell, cell_gds):
    run = paths.run_dir("datasheet", cell)
    pdf = build(cell, run)
    assert problems(pdf, cell) == []


def test_datasheet_deterministic(cell_gds):
    """The same inputs give the same bytes (no dates, fixed metadata)."""
    cell = "viafinger_hd__fa_1"
    run = paths.run_dir("datasheet", "twice")
    a = build(cell, run, name="a").read_bytes()
    b = build(cell, run, name="b").read_bytes()
    assert a == b


# ----------------------------------------------------------------------------- cases
def _at(d, path: str):
    keys = [int(k) if k.isdigit() else k for k in path.split(".")]
    for k in keys[:-1]:
        d = d[k]
    return d, keys[-1]


def apply(data: dict, e: dict) -> None:
    op = e["op"]
    if op == "last_digit":                 # one unit of the last printed digit
        d, k = _at(data, e["at"])
        s = d[k]
        dec = len(s.split(".")[1]) if "." in s else 0
        d[k] = f"{float(s) + e['by'] * 10 ** -dec:.{dec}f}"
    elif op == "set":
        d, k = _at(data, e["at"])
        d[k] = e["value"]
    elif op == "delete":
        d, k = _at(data, e["at"])
        del d[k]
    elif op == "swap":
        (da, ka), (db, kb) = _at(data, e["a"]), _at(data, e["b"])
        da[ka], db[kb] = db[kb], da[ka]
    else:
        raise ValueError(f"unknown op {op!r}")


@lru_cache(maxsize=None)
def _collected(cell: str, arcs: str) -> dict:
    pick = None
    if arcs == "best":
        pick = {k: pick_arc(lib_cell(k, cell), best=True) for k in CORNERS}
    return datasheet.collect(cell, arcs=pick)


def _cases():
    return casekit.load("datasheet")


@pytest.mark.parametrize("name,case", _cases(), ids=[n for n, _ in _cases()])
def test_datasheet_cases(name, case, cell_gds):
    cell = case.get("cell", "viafinger_hd__fa_1")
    data = copy.deepcopy(_collected(cell, case.get("arcs", "worst")))
    for e in case.get("edits", []):
        apply(data, e)
    run = paths.run_dir("datasheet_cases", name)
    pdf = build(cell, run, data, check_fit=case.get("check_fit", True), pages=case.get("pages", 1), name=name)
    bad = problems(pdf, cell)
    casekit.judge(name, case, bad)


# ----------------------------------------------------------------------------- limits just past, in memory
def test_region_edge_tolerance_just_past():
    """region_lines on words placed by hand in region `pins`: a word reaching EDGE_TOL past any
    of the four edges passes, 0.01 pt further fails naming the edge it crosses; the rest of
    the page's words stay inside."""
    a, b, c, d = datasheet.REGIONS["pins"]
    cx, cy = (a + c) / 2, (b + d) / 2

    def word(x0, y0, x1, y1):
        return (x0, y0, x1, y1, "w")
    for name, at, past in (
            ("left", word(a - EDGE_TOL, cy - 4, a + 40, cy + 4), word(a - EDGE_TOL - 0.01, cy - 4, a + 40, cy + 4)),
            ("right", word(c - 40, cy - 4, c + EDGE_TOL, cy + 4), word(c - 40, cy - 4, c + EDGE_TOL + 0.01, cy + 4)),
            ("top", word(cx - 10, b - EDGE_TOL, cx + 10, b + 8), word(cx - 10, b - EDGE_TOL - 0.01, cx + 10, b + 8)),
            ("bottom", word(cx - 10, d - 8, cx + 10, d + EDGE_TOL), word(cx - 10, d - 8, cx + 10, d + EDGE_TOL + 0.01))):
        for w, fails in ((at, False), (past, True)):
            bad: list[str] = []
            lines = region_lines([w], bad)
            assert lines["pins"] == ["w"], (name, lines)
            assert bool(bad) == fails and all("crosses the edge of region pins" in x for x in bad), (name, w, bad)


def _fill_render(pdf: Path, ink: int):
    """A render (render_gray's form) of a white page whose layout picture is a 40 x 40 pixel
    box: its top and bottom rows inked (they span the box) and `ink` pixels in all."""
    w, h = round(datasheet.PAGE_W / 2), round(datasheet.PAGE_H / 2)        # 36 dpi
    px = bytearray([255]) * (w * h)
    rx0, ry0, rx1, ry1 = datasheet.REGIONS["layout"]
    x0, y0 = int(rx0 * w / datasheet.PAGE_W) + 2, int((ry0 + PICTURE_INSET[0]) * h / datasheet.PAGE_H) + 2
    cells_ = [(x0 + i % 40, y0 + i // 40) for i in range(40 * 40)]
    order = cells_[:40] + cells_[-40:] + cells_[40:-40]                   # the box's two spanning rows first
    for x, y in order[:ink]:
        px[y * w + x] = 0
    return lambda _pdf: (w, h, bytes(px))


def test_ink_fill_just_past(cell_gds, monkeypatch):
    """The render's ink fill on fa_1's datasheet as drawn, its render replaced by a made-up
    picture of 40 x 40 pixels: 400 inked (INK_FILL, 25 %) passes, 399 fails (the only
    problem), and the real render passes."""
    import sys
    cell = "viafinger_hd__fa_1"
    pdf = build(cell, paths.run_dir("datasheet_cases", "ink_fill"), name="ink_fill")
    assert problems(pdf, cell) == []
    assert round(INK_FILL * 40 * 40) == 400
    for ink, ok in ((400, True), (399, False)):
        monkeypatch.setattr(sys.modules[__name__], "render_gray", _fill_render(pdf, ink))
        bad = problems(pdf, cell)
        assert (bad == []) == ok, (ink, bad)
        if not ok:
            assert len(bad) == 1 and "render: region layout: the picture's ink fills 24.9 %" in bad[0], bad


# ----------------------------------------------------------------------------- the worst arc, in both orders
def _reordered(g: vlib.Group) -> vlib.Group:
    """A copy of a cell group with its groups, and each pin's groups, in reverse order."""
    r = copy.deepcopy(g)
    r.groups = r.groups[::-1]
    for p in r.find("pin"):
        p.groups = p.groups[::-1]
    return r


def _scaled_arc(g: vlib.Group, label: str, factor: float) -> vlib.Group:
    """A copy of a cell group with one arc's cell_rise and cell_fall values x factor."""
    r = copy.deepcopy(g)
    (t,) = [t for lab, _, t in arcs_of(r) if lab == label]
    for q in ("cell_rise", "cell_fall"):
        tg = t.one(q)
        tg.complex["values"] = [[", ".join(vlib.num(v * factor) for v in row) for row in vlib.table(tg).values]]
    return r


def _delay(g: vlib.Group, label: str) -> float:
    i = slew_index(g)
    load = max(float(x) for x in spec.spec()["characterization"]["compare_loads"])
    (t,) = [t for lab, _, t in arcs_of(g) if lab == label]
    return max(_interp(tb.index_2, tb.values[i], load) for tb in (vlib.table(t.one(q)) for q in ("cell_rise", "cell_fall")))


def test_worst_arc_in_both_orders():
    """The page's worst arc (datasheet.worst_arc) and the check's (pick_arc) on fa_1 at every
    corner, its arcs in the Liberty's order and reversed: the arc of the largest delay, never
    the smallest; the best arc's delays x 10 make it the worst, in both orders."""
    for k in CORNERS:
        g = lib_cell(k, "viafinger_hd__fa_1")
        labels = [lab for lab, _, _ in arcs_of(g)]
        d = {lab: _delay(g, lab) for lab in labels}
        hi, lo = max(d, key=d.get), min(d, key=d.get)
        assert d[hi] > d[lo] and len(set(d.values())) > 2, d
        r = _reordered(g)
        assert [lab for lab, _, _ in arcs_of(r)] == labels[::-1]
        for x in (g, r):
            assert datasheet.worst_arc(x) == pick_arc(x) == hi, (k, datasheet.worst_arc(x), pick_arc(x), hi)
            assert pick_arc(x, best=True) == lo
        up = _scaled_arc(g, lo, 10.0)
        assert _delay(up, lo) > d[hi]
        for x in (up, _reordered(up)):
            assert datasheet.worst_arc(x) == pick_arc(x) == lo, k
