"""Folding and drain capacitance (issue 7): reports/folding.md and reports/folding.svg.

One total width W_TOTAL = 3.0 um of sky130_fd_pr__nfet_01v8 and of pfet_01v8_hvt, drawn
with the FET PCell wired as one device (`primitives.fet_testcell`: even columns S, odd
columns D, gate G, bulk B) as nf = 1..6 fingers of W_TOTAL / nf (every one >= 0.42 um,
so the plain device names extract).  Even nf: every drain column is inner (shared by two
fingers); odd nf: one drain column is an end column.

Per device, at the tt corner (spec: voltage, temperature, cell_rc extract style):

* Magic (C-only, the corner's cell_rc style): the drain's AD / PD = the sum over every
  device terminal (d or s) on net D of its ad / pd (Magic may give a shared region to one
  device, or split it, and may swap drain and source); PD is the full perimeter, gate
  edge included.  "Magic C on D" = the sum of the C cards on net D (G, S, B and the
  substrate are at fixed potentials: AC ground).
* KLayout, from the GDS alone (`klayout_drain`): diff minus poly gives the S/D regions;
  the drain is every region connected through licon, li1, mcon and met1 to the net of the
  met1 label D.  Its area, perimeter and columns (inner: a gate on both sides; end: one).
* ngspice on the extracted netlist with the corner's small model library
  (models.model_lib), one session per kind and method, all six devices in it:
  - step: gate and source held off, the drain stepped across the supply in STEP's ramp;
    C = Q / dV, Q = the charge the drain source delivers (`.meas tran integ`) from the
    step's start to the window's end, less the static current at the end over that time.
    nfet: G = S = B = 0 V, D 0 -> V.  pfet: G = S = B = V (a pfet with G and S at 0 V and
    its drain at V would conduct), D V -> 0.  The p substrate (Magic's VSUBS) is at 0 V.
  - second method (`.ac`): C(v) = -Im(I) / (2 pi f) at AC['points'] DC drain voltages
    evenly over 0..V, `meas ac ... find` at the middle frequency; the junction C is
    nonlinear, so the trapezoid average over the biases is what equals Q / dV.

tests/test_folding.py holds the gates (KLayout against Magic within 2 %, the second
method against the step within 5 %, the committed report and plot equal to what this
module writes now, cases just past each limit).

The page's last line records the key of its inputs (viafinger.pagekeys; `inputs_key`): the
twelve test cells as drawn (their GDS), the tt model files, Magic's tech files and the code
the page goes through (SOURCES, viafinger/library.yaml); not the versions of Magic, KLayout
or ngspice.  `python -m viafinger folding` (make lib) measures and writes again only when
the recorded key differs from the key now or the page or plot is missing (`--full`: always).
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from .. import kit, pagekeys, paths, tech
from ..errors import ViafingerError
from ..primitives import MAX_FINGERS, fet_testcell
from ..signoff import extract
from ..spec import corner as spec_corner
from ..spec import spec
from . import models

KINDS = ("nfet", "pfet")
W_TOTAL = 3.0               # um: 1..6 fingers divide it on the grid, each >= MIN_PLAIN_W
CORNER = "tt"
NF = tuple(range(1, MAX_FINGERS + 1))
DRAIN, SOURCE, GATE, BULK = "D", "S", "G", "B"
SUBSTRATE = "VSUBS"         # Magic's name of the p substrate (the test cell has no pin on it)
STEP = {"t0_ns": 0.1, "ramp_ns": 0.1, "end_ns": 2.0, "tstep_ps": 1.0,
        "options": "reltol=1e-5 abstol=1e-14 vntol=1e-7 chgtol=1e-18 method=gear maxord=2"}
AC = {"points": 19, "freqs_hz": (1e6, 2e6, 3e6), "options": "reltol=1e-6 abstol=1e-15"}
REPORT = paths.REPORTS / "folding.md"
PLOT = paths.REPORTS / "folding.svg"
PKG = Path(__file__).resolve().parent.parent
# the code the page goes through: this module, the SPICE side, the extraction and its script,
# the spec reader and the library's values (the test cells' GDS stands for the PCell's code)
SOURCES = tuple(PKG / f for f in ("char/folding.py", "char/models.py", "signoff/extract.py", "signoff/magic.py",
                                  "signoff/magic_ext.tcl", "spec.py", "library.yaml"))
KIT_FILES = ("magic_tech", "magicrc")


@dataclass
class Row:
    kind: str
    nf: int
    w: float                # W per finger (um)
    model: str
    drains: int             # drain columns (KLayout connectivity)
    inner: int              # of them inner (a gate on both sides)
    ad: float               # Magic: sum over the terminals on D (um^2)
    pd: float               # Magic (um, gate edge included)
    kl_ad: float            # KLayout from the GDS
    kl_pd: float
    c_magic: float          # Magic's C cards on D (fF)
    c_step: float = 0.0     # ngspice, Q / dV over the step (fF)
    c_ac: float = 0.0       # ngspice, .ac averaged over the biases (fF)


def fingers(nf: int) -> float:
    """W per finger for nf fingers: W_TOTAL / nf, exactly on the grid and a plain device."""
    w = tech.snap(W_TOTAL / nf)
    if abs(w * nf - W_TOTAL) > 1e-9 or w < models.MIN_PLAIN_W - 1e-9:
        raise ViafingerError(f"W_TOTAL {W_TOTAL} um does not divide into {nf} fingers of "
                             f">= {models.MIN_PLAIN_W} um on the {tech.GRID} um grid")
    return w


def bias(kind: str) -> dict:
    """Fixed nodes and the drain step (v0 -> v1) of the off state."""
    v = float(spec_corner(CORNER)["voltage"])
    if kind == "nfet":
        return {GATE: 0.0, SOURCE: 0.0, BULK: 0.0, "v0": 0.0, "v1": v}
    return {GATE: v, SOURCE: v, BULK: v, "v0": v, "v1": 0.0}


# ----------------------------------------------------------------------------- Magic
def _num(tok: str) -> float:
    m = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", tok)
    if not m:
        raise ViafingerError(f"cannot read the value {tok!r}")
    scale = {"": 1e15, "f": 1.0, "a": 1e-3, "p": 1e3}     # to fF
    if m.group(2).lower() not in scale:
        raise ViafingerError(f"unit {m.group(2)!r} of {tok!r}")
    return float(m.group(1)) * scale[m.group(2).lower()]


def magic_drain(netlist: Path, name: str, net: str = DRAIN) -> dict:
    """AD, PD (sums over every terminal d or s on `net`), the C cards on `net` (fF) and
    the device model (one for every finger)."""
    sub = models.read_subckt(netlist, name)
    ad = pd = c = 0.0
    devs = set()
    for line in sub.text.splitlines()[1:-1]:
        t = line.split()
        if t[0][0] in "xX":
            devs.add(next(x for x in t[1:] if x.startswith("sky130_")))
            kv = {k.lower(): float(v) for k, v in (x.split("=", 1) for x in t if "=" in x)}
            d, s = t[1], t[3]                     # sky130 FET subckts: d g s b
            if d == net:
                ad, pd = ad + kv["ad"], pd + kv["pd"]
            if s == net:
                ad, pd = ad + kv["as"], pd + kv["ps"]
        elif t[0][0] in "cC" and net in t[1:3] and t[1] != t[2]:
            c += _num(t[3])
    if len(devs) != 1:
        raise ViafingerError(f"{netlist}: devices {sorted(devs)} in {name}, want one model")
    return {"ad": ad, "pd": pd, "c_magic": c, "model": devs.pop()}


# ----------------------------------------------------------------------------- KLayout
def klayout_drain(gds: Path, name: str, label: str = DRAIN) -> dict:
    """The drain from the GDS by connectivity: the S/D regions (diff - poly) joined
    through licon / li1 / mcon / met1 to the met1 net labelled `label`."""
    ly = db.Layout()
    ly.read(str(gds))
    cell = ly.cell(name)
    if cell is None:
        raise ViafingerError(f"{gds} has no cell {name}")
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, cell, []))
    L = {}
    for nm in ("diff", "poly", "licon", "li", "mcon", "met1"):
        idx = ly.find_layer(*tech.LAYERS[nm])
        L[nm] = l2n.make_layer(idx, nm) if idx is not None else l2n.make_layer(nm)
    sd = L["diff"] - L["poly"]
    l2n.register(sd, "sd")
    for a, b in (("sd", "licon"), ("licon", "li"), ("li", "mcon"), ("mcon", "met1")):
        l2n.connect(sd if a == "sd" else L[a], L[b])
    for a in ("li", "met1"):
        l2n.connect(L[a])
    l2n.connect(sd)
    l2n.extract_netlist()
    lbl = ly.find_layer(*tech.LAYERS["met1.label"])
    texts = cell.shapes(lbl).each() if lbl is not None else []
    pts = [db.Point(s.text.x, s.text.y) for s in texts if s.is_text() and s.text_string == label]
    if len(pts) != 1:
        raise ViafingerError(f"{gds}: {len(pts)} met1 labels {label!r} in {name} (want 1)")
    net = l2n.probe_net(L["met1"], pts[0])
    if net is None:
        raise ViafingerError(f"{gds}: no met1 under the label {label!r}")
    drain = l2n.shapes_of_net(net, sd, True).merged()
    gate = L["diff"] & L["poly"]
    dbu = ly.dbu
    regions = list(drain.each())
    inner = sum(1 for p in regions if gate.interacting(db.Region(p).sized(1)).count() == 2)
    return {"kl_ad": drain.area() * dbu ** 2, "kl_pd": drain.perimeter() * dbu,
            "drains": len(regions), "inner": inner}


# ----------------------------------------------------------------------------- ngspice
def _fixed(kind: str, subckts: list[str]) -> list[str]:
    b = bias(kind)
    lines = [f"V{n} {n.lower()} 0 {b[n]}" for n in (GATE, SOURCE, BULK)]
    if any(re.search(rf"\b{SUBSTRATE}\b", t) for t in subckts):
        lines = [f".global {SUBSTRATE.lower()}", f"Vsub {SUBSTRATE.lower()} 0 0"] + lines
    return lines


def _inst(sub: models.Subckt, nf: int) -> str:
    return models.instance(sub, f"X{nf}", {DRAIN: f"d{nf}", SOURCE: "s", GATE: "g", BULK: "b"})


def _meas(out: str, names: list[str], deck: Path) -> dict[str, float]:
    got = {m.group(1).lower(): float(m.group(2))
           for m in re.finditer(r"^\s*(\w+)\s+=\s+([-+0-9.eE]+)", out, re.M)}
    missing = [n for n in names if n not in got]
    if missing:
        raise ViafingerError(f"ngspice gave no {missing} for {deck}")
    return {n: got[n] for n in names}


def _deck_head(kind: str, what: str, subs: list[models.Subckt], files: list[Path]) -> list[str]:
    c = spec_corner(CORNER)
    return [f"* folding: {what}, {kind} at {c['name']}",
            f'.include "{models.model_lib(CORNER)}"',
            *[f'.include "{f.name}"' for f in files],
            f".temp {c['temperature']}",
            *_fixed(kind, [s.text for s in subs])]


def step_c(kind: str, run: Path, subs: list[models.Subckt], files: list[Path]) -> dict[int, float]:
    """C = Q / dV of each device's drain over one step (one ngspice session)."""
    b, S = bias(kind), STEP
    t0, t1, te = S["t0_ns"], S["t0_ns"] + S["ramp_ns"], S["end_ns"]
    lines = _deck_head(kind, "drain step", subs, files) + [f".options {S['options']}"]
    ctl, names = [f"tran {S['tstep_ps']:g}p {te:g}n"], []
    for sub, nf in zip(subs, NF):
        lines.append(f"Vd{nf} d{nf} 0 PWL(0 {b['v0']} {t0:g}n {b['v0']} {t1:g}n {b['v1']} {te:g}n {b['v1']})")
        lines.append(_inst(sub, nf))
        ctl += [f"meas tran q{nf} integ i(vd{nf}) from={t0:g}n to={te:g}n",
                f"meas tran i{nf} find i(vd{nf}) at={te:g}n"]
        names += [f"q{nf}", f"i{nf}"]
    deck = run / f"step_{kind}.sp"
    deck.write_text("\n".join(lines + [".control", *ctl, ".endc", ".end"]) + "\n")
    m = _meas(models.run_ngspice(deck, run / f"step_{kind}.log"), names, deck)
    dv = b["v1"] - b["v0"]
    # the source delivers -i(vd); the static current at the end is taken off the window
    return {nf: -(m[f"q{nf}"] - m[f"i{nf}"] * (te - t0) * 1e-9) / dv * 1e15 for nf in NF}


def ac_c(kind: str, run: Path, subs: list[models.Subckt], files: list[Path]) -> dict[int, float]:
    """C averaged over the drain voltage range from .ac at AC['points'] biases (one session)."""
    v = float(spec_corner(CORNER)["voltage"])
    n, (fa, fm, fb) = AC["points"], AC["freqs_hz"]
    vs = [v * k / (n - 1) for k in range(n)]
    lines = _deck_head(kind, "small-signal C over the drain bias", subs, files)
    lines.append(f".options {AC['options']}")
    for sub, nf in zip(subs, NF):
        lines += [f"Vd{nf} d{nf} 0 DC 0 AC 1", _inst(sub, nf)]
    ctl, names = [], []
    for k, vb in enumerate(vs):
        ctl += [f"alter vd{nf} dc = {vb:.6g}" for nf in NF]
        ctl.append(f"ac lin {len(AC['freqs_hz'])} {fa:g} {fb:g}")
        for nf in NF:
            ctl += [f"let y{nf} = -imag(i(vd{nf})) / (2 * pi * frequency)",
                    f"meas ac c{nf}_{k} find y{nf} at={fm:g}"]
            names.append(f"c{nf}_{k}")
    deck = run / f"ac_{kind}.sp"
    deck.write_text("\n".join(lines + [".control", *ctl, ".endc", ".end"]) + "\n")
    m = _meas(models.run_ngspice(deck, run / f"ac_{kind}.log"), names, deck)
    out = {}
    for nf in NF:
        c = [m[f"c{nf}_{k}"] for k in range(n)]
        out[nf] = (sum(c) - (c[0] + c[-1]) / 2) / (n - 1) * 1e15     # trapezoid mean
    return out


# ----------------------------------------------------------------------------- measure
def draw(kind: str, nf: int, run: Path) -> tuple[str, Path]:
    """(cell name, GDS) of the test cell of `kind` with nf fingers, written into `run`."""
    cv = fet_testcell(kind, fingers(nf), nf, l=spec()["template"]["gate_length"])
    gds = run / f"{cv.cell.name}.gds"
    cv.write(gds)
    return cv.cell.name, gds


def measure(kinds=KINDS) -> dict[str, list[Row]]:
    """Every row of the report: draw, extract (Magic), KLayout, both ngspice methods."""
    style = spec_corner(CORNER)["cell_rc"]
    data = {}
    for kind in kinds:
        run = paths.run_dir("folding", f"{kind}_{CORNER}")
        rows, subs, files = [], [], []
        for nf in NF:
            w = fingers(nf)
            name, gds = draw(kind, nf, run)
            net = extract.extract(gds, name, run / f"{name}.spice", mode="sim", style=style)
            ports = set(extract.subckt_ports(net, name))
            if ports != {DRAIN, SOURCE, GATE, BULK}:
                raise ViafingerError(f"{net}: ports {sorted(ports)}, want D, S, G, B")
            subs.append(models.read_subckt(net, name))
            files.append(net)
            rows.append(Row(kind, nf, w, **klayout_drain(gds, name), **magic_drain(net, name)))
        cs, ca = step_c(kind, run, subs, files), ac_c(kind, run, subs, files)
        for r in rows:
            r.c_step, r.c_ac = cs[r.nf], ca[r.nf]
        data[kind] = rows
    return data


# ----------------------------------------------------------------------------- report
HEAD = ["nf", "W/finger (um)", "drain columns", "AD (um^2)", "PD (um)", "KLayout AD / PD",
        "Magic C on D (fF)", "ngspice C step (fF)", "ngspice C second method (fF)", "C / C(nf=1)"]
CLAIM_HEAD = ["kind", "AD(2)/AD(1)", "C(2)/C(1)", "C(2)/C(3)", "C(4)/C(3)", "C(4)/C(5)", "C(6)/C(5)"]


def columns_text(r: Row) -> str:
    parts = [f"{r.inner} inner"] if r.inner else []
    if r.drains - r.inner:
        parts.append(f"{r.drains - r.inner} end")
    return f"{r.drains} ({', '.join(parts)})"


def row_cells(r: Row, c1: float) -> list[str]:
    return [str(r.nf), f"{r.w:.2f}", columns_text(r), f"{r.ad:.4f}", f"{r.pd:.3f}",
            f"{r.kl_ad:.4f} / {r.kl_pd:.3f}", f"{r.c_magic:.3f}", f"{r.c_step:.3f}",
            f"{r.c_ac:.3f}", f"{r.c_step / c1:.3f}"]


def claim_cells(kind: str, rows: list[Row]) -> list[str]:
    c = {r.nf: r.c_step for r in rows}
    a = {r.nf: r.ad for r in rows}
    pairs = ((2, 1), (2, 3), (4, 3), (4, 5), (6, 5))
    return [kind, f"{a[2] / a[1]:.3f}"] + [f"{c[x] / c[y]:.3f}" for x, y in pairs]


def _table(head: list[str], rows: list[list[str]]) -> list[str]:
    return ["| " + " | ".join(head) + " |", "|" + "|".join("---" for _ in head) + "|",
            *["| " + " | ".join(r) + " |" for r in rows]]


def render_md(data: dict[str, list[Row]]) -> str:
    c, T = spec_corner(CORNER), spec()["template"]
    v = float(c["voltage"])
    n, p = data["nfet"], data["pfet"]
    out = [
        "# Folding and drain capacitance",
        "",
        f"One total W = {W_TOTAL:g} um, L = {T['gate_length']:g} um, drawn by the FET PCell wired as "
        f"one device (`primitives.fet_testcell`: even columns S, odd columns D) as nf = {NF[0]}..{NF[-1]} "
        "fingers; "
        "`python -m viafinger folding` (`viafinger/char/folding.py`) writes this page and "
        "`folding.svg`. "
        f"Corner {c['name']}: Magic C-only extraction (`{c['cell_rc']}`), the small tt model library. "
        "AD / PD: Magic's ad/pd summed over every device terminal on net D (PD is the full "
        "perimeter, gate edge included); KLayout: diff minus poly, the regions connected through "
        "licon/li1/mcon/met1 to the met1 label D. Magic C on D: the C cards on D (wiring; the "
        "junctions are in the model through AD/PD).",
        "",
        f"ngspice C step: C = Q / dV, Q the charge the drain source delivers over a {STEP['ramp_ns']:g} ns "
        f"ramp and {STEP['end_ns'] - STEP['t0_ns'] - STEP['ramp_ns']:g} ns of settling (static current "
        f"taken off). nfet: G = S = B = 0 V, D 0 -> {v:g} V. pfet: G = S = B = {v:g} V (its off "
        f"state: with G and S at 0 V and D at {v:g} V it would conduct), D {v:g} -> 0 V. The p "
        "substrate is at 0 V. Second method: `.ac`, C = -Im(I) / (2 pi f) at "
        f"{AC['points']} drain biases 0..{v:g} V, trapezoid mean (the junction C is nonlinear).",
        "",
    ]
    for kind in KINDS:
        rows = data[kind]
        out += [f"## {kind}: {T[kind]}", ""]
        out += _table(HEAD, [row_cells(r, rows[0].c_step) for r in rows])
        out.append("")
    out += ["## The even-folding claim (REPORTED, not a pass mark)", "",
            "The lecture (seeds 003, l. 191-193) says folding a wide transistor gives half the "
            "drain/source capacitance at the same W, an even number of fingers being better; the "
            "textbook (seeds 000, 2.3.3 l. 565-613, 2.4.1 l. 1301-1340) splits the drain's "
            "capacitance into gate overlap, bottom-wall and side-wall junction parts. Measured "
            "(C: ngspice step):", ""]
    out += _table(CLAIM_HEAD, [claim_cells(k, data[k]) for k in KINDS])
    a2 = n[1].ad / n[0].ad
    even_low = all(c[e] < c[o] for c in ({r.nf: r.c_step for r in data[k]} for k in KINDS)
                   for e in NF if e % 2 == 0 for o in (e - 1, e + 1) if o in NF)
    dev = lambda rows, i: (rows[i].c_step - rows[i].c_magic)                       # noqa: E731
    out += ["",
            f"The drain area halves (AD(2)/AD(1) = {a2:.3f}: one inner column between two gates "
            "instead of one end column), the capacitance does not: "
            f"C(2)/C(1) = {n[1].c_step / n[0].c_step:.3f} (nfet), {p[1].c_step / p[0].c_step:.3f} (pfet); "
            f"without Magic's wiring C on D, {dev(n, 1) / dev(n, 0):.3f} and {dev(p, 1) / dev(p, 0):.3f}. "
            "What folding does not shrink: the junction's side wall along the gate (the drain's gate "
            "edges add up to W for every nf), the gate overlap (per W), and the wiring. "
            + ("Every even nf has a smaller drain C than both odd neighbours (all its drain columns "
               "inner)." if even_low else "Not every even nf has a smaller drain C than both odd "
               "neighbours."),
            "",
            "![drain capacitance against nf](folding.svg)",
            ""]
    return "\n".join(out)


def render_svg(data: dict[str, list[Row]]) -> str:
    """Drain C against nf, both kinds (step: filled circles on a line; second method: open
    squares); plain SVG text, the same bytes for the same figures."""
    W, H, x0, y0, x1, y1 = 480, 300, 60, 20, 460, 250       # plot area (x0, y0) .. (x1, y1)
    ys = [getattr(r, f) for rows in data.values() for r in rows for f in ("c_step", "c_ac")]
    top = math.ceil(max(ys) / 0.5) * 0.5
    X = lambda nf: x0 + (x1 - x0) * (nf - 0.5) / len(NF)          # noqa: E731
    Y = lambda c: y1 - (y1 - y0) * c / top                          # noqa: E731
    line = lambda xa, ya, xb, yb, col="black": (                    # noqa: E731
        f'<line x1="{xa:.2f}" y1="{ya:.2f}" x2="{xb:.2f}" y2="{yb:.2f}" stroke="{col}" stroke-width="1"/>')
    colour = {"nfet": "#1f4e9c", "pfet": "#b8401a"}
    o = [f'<svg xmlns="http://www.w3.org/2000/svg" width="{W}" height="{H}" viewBox="0 0 {W} {H}" '
         'font-family="DejaVu Sans" font-size="11">',
         f'<rect x="0" y="0" width="{W}" height="{H}" fill="white"/>']
    k = 0
    while k * 0.5 <= top + 1e-9:
        y = Y(k * 0.5)
        o += [line(x0 - 4, y, x1, y, "#dddddd" if k else "black"),
              f'<text x="{x0 - 6}" y="{y + 4:.2f}" text-anchor="end">{k * 0.5:.1f}</text>']
        k += 1
    o.append(line(x0, y0, x0, y1))
    for nf in NF:
        o += [line(X(nf), y1, X(nf), y1 + 4),
              f'<text x="{X(nf):.2f}" y="{y1 + 16}" text-anchor="middle">{nf}</text>']
    o += [f'<text x="{(x0 + x1) / 2:.0f}" y="{H - 6}" text-anchor="middle">'
          f'fingers nf (W = {W_TOTAL:g} um)</text>',
          f'<text x="14" y="{(y0 + y1) / 2:.0f}" text-anchor="middle" '
          f'transform="rotate(-90 14 {(y0 + y1) / 2:.0f})">drain C (fF)</text>']
    for i, kind in enumerate(KINDS):
        col, rows = colour[kind], data[kind]
        for a, b in zip(rows, rows[1:]):
            o.append(line(X(a.nf), Y(a.c_step), X(b.nf), Y(b.c_step), col))
        for r in rows:
            o += [f'<circle cx="{X(r.nf):.2f}" cy="{Y(r.c_step):.2f}" r="3" fill="{col}"/>',
                  f'<rect x="{X(r.nf) - 5:.2f}" y="{Y(r.c_ac) - 5:.2f}" width="10" height="10" '
                  f'fill="none" stroke="{col}" stroke-width="1"/>']
        ly = y1 - 40 + 16 * i
        o += [f'<circle cx="{x0 + 20}" cy="{ly}" r="3" fill="{col}"/>',
              f'<text x="{x0 + 30}" y="{ly + 4}">{kind} step</text>',
              f'<rect x="{x0 + 105}" y="{ly - 5}" width="10" height="10" fill="none" '
              f'stroke="{col}" stroke-width="1"/>',
              f'<text x="{x0 + 120}" y="{ly + 4}">{kind} .ac</text>']
    o.append("</svg>")
    return "\n".join(o) + "\n"


def inputs_key() -> str:
    """The key of the inputs the page is made from (module docstring)."""
    from . import inputs
    k = pagekeys.Key()
    run = paths.run_dir("folding", "key")
    for kind in KINDS:
        for nf in NF:
            k.file(f"{kind} nf {nf}", draw(kind, nf, run)[1], gds=True)
    k.text("models", inputs.models_digest(CORNER))
    for f in SOURCES:
        k.file(str(f.relative_to(PKG)), f)
    for name in KIT_FILES:
        k.file(name, kit.path(name))
    return k.hex()


def write(data: dict[str, list[Row]], md: Path | None = None, svg: Path | None = None,
          key: str | None = None) -> list[Path]:
    """The page (its inputs line last: `key`, else inputs_key() now) and the plot; default
    REPORT and PLOT."""
    from ..views.report import _write_if_changed
    md, svg = md or REPORT, svg or PLOT
    text = render_md(data) + pagekeys.line(key or inputs_key()) + "\n"
    _write_if_changed(md, text.encode())
    _write_if_changed(svg, render_svg(data).encode())
    return [md, svg]


def run(full: bool = False, log=print) -> list[Path]:
    """`python -m viafinger folding`: when the inputs key differs from the page's (or the page
    or plot is missing; always with `full`), measure, then reports/folding.md and folding.svg.
    Nothing to do: nothing is simulated or written."""
    key = inputs_key()
    if not full and REPORT.exists() and PLOT.exists() and pagekeys.recorded(REPORT.read_text()) == key:
        log(f"{REPORT.name} current: it records the inputs it has now (make lib FULL=1 measures again)")
        return []
    return write(measure(), key=key)
