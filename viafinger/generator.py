"""The stick-level generator: one policy for folding, shared diffusion, contacting and
gate contacts, applied to every cell and nowhere else.

A cell is declared by its devices -- read from its hand CDL, so the layout and the
reference netlist are the same list -- and by the column order of its gate columns:

    order = [("MN1", "MP1"), ("MN2", "MP2"), ...]     # left to right, (n row, p row)

Each column is one gate: the n-row device and the p-row device listed there must share
their gate net.  A device listed k times is drawn as k fingers of W/k.  The generator then
decides, by rule:

(a) folding: a device listed once whose W exceeds its row's maximum (the template's
    diffusion window: 0.65 um n, 1.00 um p) is split into ceil(W / max) fingers placed
    side by side in that column's place;
(b) shared diffusion: each finger's source/drain orientation is chosen so that the net on
    its right equals the net on the left of the next finger; a diffusion break (0.94 um
    gate pitch) is drawn only where no orientation can share;
(c) contacting: a node that joins exactly two series devices of its row and nothing else
    (no gate, no port, no third terminal) is left uncontacted (gate pitch 0.36 um); every
    other signal node gets as many licons as its W allows (0.42 um pitch); a supply node,
    at a break's end as anywhere else, gets one row of licons against its rail side and is
    strapped to its rail in li1, so that li1 can pass between it and the band;
(d) gate contacts: one poly contact (licon + poly pad + npc) per gate in the band between
    the rows.  Adjacent gates of the same net are joined by a poly bridge and share one
    contact.  A contact is centred on its gate when both neighbouring gaps are contacted;
    beside an uncontacted node it sits flush on that side and protrudes on the other,
    whose gap is widened to keep the poly spacing (a gate between two uncontacted nodes
    widens its right gap).  Contacts whose pads come closer than the poly spacing in x sit
    on the other of two levels, L1 (low) and L2 (high), alternating along the strip; the
    cell's track plan may ask for a level per net where that keeps the alternation, and
    for a single gate's contact at either end of its offset window ('lo' / 'hi') instead
    of the centre (the window is the policy's; the contact still touches its gate).

The cell module then routes by track (li1 first, met1 where li1 cannot close) with the
Pen and the via stack, using the placement's coordinates (gate and node x, track y), by
these rules, which every later cell follows too:

(e) row stubs: two contacted nodes of one net in one row with a supply node between them
    (whose licons sit against the rail, rule (c)) are joined in li1 along the row's stub
    track, li.space past the supply contact's li1 (row_stub(); stub_y()), not in met1;
(f) pins on met1: an input whose gate contacts the band cannot join in li1 is carried on a
    met1 bus along one of the router's horizontal tracks (track_y()), an mcon on each of its
    contacts (met1_bus()); the bus is the pin's (the LEF writer takes every li1 and met1
    shape of a pin's net), so the router reaches the pin anywhere along it.  Other met1 of a
    cell (OBS) runs along one track and crosses no other;
(g) series order: the order of the devices of a series stack (the CDL lists it as laid out)
    is the cell's to choose for the access of its gates, not fixed.
Errors (a device not placed, placed twice over its W, gate nets that differ in a column,
an unknown device) are BadInput naming the device or net; nothing is written.
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass, field
from pathlib import Path
from typing import Sequence

import klayout.db as db

from . import tech
from .errors import BadInput
from .primitives import Canvas, Pen, fet, poly_contact, stack
from .template import H, SITE, TEMPLATE, frame
from .tech import snap

SUPPLIES = {"VGND": "n", "VPWR": "p"}         # supply net -> the row whose rail it is
BULK = {"n": "VNB", "p": "VPB"}
KIND = {"n": "nfet", "p": "pfet"}
HALF_L = TEMPLATE["gate_length"] / 2     # a gate line's half width (L)


# ----------------------------------------------------------------------------- devices
@dataclass(frozen=True)
class Device:
    name: str
    row: str          # 'n' | 'p'
    d: str
    g: str
    s: str
    b: str
    w: float
    l: float


def read_cdl(path: Path, cell: str) -> tuple[list[str], dict[str, Device]]:
    """Ports and devices of `.SUBCKT cell` in a hand CDL (X cards, W/L in um)."""
    text = Path(path).read_text()
    lines: list[str] = []
    for ln in text.splitlines():
        if ln.startswith("+") and lines:
            lines[-1] += " " + ln[1:]
        else:
            lines.append(ln)
    ports: list[str] | None = None
    devs: dict[str, Device] = {}
    for ln in lines:
        w = ln.split()
        if not w or w[0].startswith("*"):
            continue
        if w[0].upper() == ".SUBCKT" and len(w) > 1 and w[1] == cell:
            ports = w[2:]
            continue
        if ports is None:
            continue
        if w[0].upper().startswith(".ENDS"):
            break
        if w[0][0].upper() in "XM":
            params = {k.upper(): float(v) for k, v in (p.split("=", 1) for p in w if "=" in p)}
            model = next((x for x in w[1:] if "fet" in x), "")
            row = "n" if "nfet" in model else "p" if "pfet" in model else None
            if row is None or len(w) < 6 or "W" not in params or "L" not in params:
                raise BadInput(f"{path}: cannot read device card {ln.strip()!r}")
            name = w[0][1:] if w[0][0].upper() == "X" else w[0]
            devs[name] = Device(name, row, w[1], w[2], w[3], w[4], params["W"], params["L"])
    if ports is None:
        raise BadInput(f"{path}: no .SUBCKT {cell}")
    return ports, devs


# ----------------------------------------------------------------------------- geometry
def _rows() -> dict[str, dict]:
    """Per row: the diffusion edge the fingers align to, and the largest W the row allows."""
    T, r = TEMPLATE, tech.rules()
    n0 = T["n_diff_bottom"]
    p1 = T["p_diff_top"]
    nmax = snap(T["nsdm"]["top"] - r["diff.implant_enc"] - n0)
    pmin = max(T["psdm"]["bottom"] + r["diff.implant_enc"], T["nwell"]["bottom"] + r["diff.nwell_enc"])
    pmax = snap(p1 - pmin)
    return {"n": {"align": "bottom", "y0": n0, "wmax": nmax, "wmin": r["nfet.min_w"]},
            "p": {"align": "top", "y0": p1, "wmax": pmax, "wmin": r["pfet.min_w"]}}


def pitches() -> dict[str, float]:
    """Column widths between two gates (gate edge to gate edge) and the end margin."""
    r = tech.rules()
    end = r["licon.diff_enc"] + r["licon.width"] + r["licon.gate_space"]
    return {
        "contacted": snap(2 * r["licon.gate_space"] + r["licon.width"]),       # 0.27 -> pitch 0.42
        "uncontacted": snap(r["poly.space"]),                                   # 0.21 -> pitch 0.36
        "break": snap(2 * end + r["diff.space"]),                               # 0.79 -> pitch 0.94
        "end": snap(end),                                                       # 0.26
        "edge": snap(r["diff.space"] / 2),                                      # 0.135 diff to cell edge
        # a pad protrudes (licon + 2 x enclosure - L) beyond its gate in total
        "pad_protrusion": snap(r["licon.width"] + 2 * r["licon.poly_enc"] - 0.15),
    }


def signal_window(row: str, w: float | None = None) -> tuple[float, float]:
    """Where a signal node's licons sit: their li1 (0.08 beyond in y) keeps li.3 to the row's
    rail li1; with `w`, the licons that fit are packed against that limit (the kit's way:
    the band keeps as much room as it can)."""
    r = tech.rules()
    half = TEMPLATE["li_rail_height"] / 2
    e = r["li.enc_licon_dir"]
    if row == "n":
        lim = (snap(half + r["li.space"] + e), H)
    else:
        lim = (0.0, snap(H - half - r["li.space"] - e))
    if w is None:
        return lim
    rows = _rows()
    lo = rows[row]["y0"] if row == "n" else rows[row]["y0"] - w
    d_enc, cw, cs = r["licon.diff_enc_dir"], r["licon.width"], r["licon.space"]
    a, b = max(lo + d_enc, lim[0]), min(lo + w - d_enc, lim[1])
    n = max(1, int(math.floor((b - a + cs) / (cw + cs) + 1e-9)))
    span = n * cw + (n - 1) * cs
    return (snap(a), snap(a + span)) if row == "n" else (snap(b - span), snap(b))


def supply_window(row: str, w: float) -> tuple[float, float]:
    """A supply node's licons sit in one row against its rail side of the diffusion (the kit's
    way: its li1 stays low, so li1 can pass above it)."""
    r = tech.rules()
    rows = _rows()
    e, cw = r["licon.diff_enc_dir"], r["licon.width"]
    if row == "n":
        a = rows["n"]["y0"] + e
        return snap(a), snap(a + cw)
    b = rows["p"]["y0"] - e
    return snap(b - cw), snap(b)


def contact_li(row: str, w: float, rows: dict | None = None) -> tuple[float, float]:
    """y extent of the li1 ('v': 0.08 beyond the licons) over a signal contact column."""
    r = tech.rules()
    a, b = signal_window(row, w)
    e = r["li.enc_licon_dir"]
    return snap(a - e), snap(b + e)


@dataclass
class Finger:
    dev: Device
    left: str = ""
    right: str = ""
    w: float = 0.0


@dataclass
class Col:
    """One gate column of the placement."""
    k: int
    n: Finger
    p: Finger
    net: str
    x: float = 0.0                  # gate centre
    pad: "Pad | None" = None        # the pad serving this gate (shared in a bridge group)


@dataclass
class Gap:
    """The diffusion between column k-1 and k (k = 0: left end; k = ncols: right end)."""
    k: int
    nets: dict = field(default_factory=dict)        # row -> net ('' where the row breaks)
    contacted: dict = field(default_factory=dict)   # row -> bool
    brk: dict = field(default_factory=dict)         # row -> True if the row breaks here
    width: float = 0.0              # gate edge to gate edge (ends: gate edge to diff end)
    x: float = 0.0                  # centre
    li: dict = field(default_factory=dict)          # row -> li box over the contacts


@dataclass
class Pad:
    net: str
    cols: list[int]
    anchor: float                   # licon centre x
    level: str = ""                 # 'L1' | 'L2'
    y: float = 0.0                  # licon bottom
    li: tuple = ()                  # li pad box
    mode: str = "v"                 # li1 over the licon: 'v' (0.08 beyond in y) or 'h' (in x)
    band_keepout: list = field(default_factory=list)
    base: float = 0.0               # x the offset window is counted from (gate or gap centre)
    olo: float = 0.0                # allowed licon-centre offsets from base
    ohi: float = 0.0

    @property
    def poly_x(self) -> tuple[float, float]:
        r = tech.rules()
        h = r["licon.width"] / 2 + r["licon.poly_enc"]
        return snap(self.anchor - h), snap(self.anchor + h)


@dataclass
class Placement:
    name: str
    ports: list[str]
    devices: dict[str, Device]
    cols: list[Col]
    gaps: list[Gap]
    pads: list[Pad]
    sites: int
    width: float
    rows: dict
    levels: dict                    # 'L1'/'L2' -> licon bottom (global)
    bands: list = field(default_factory=list)   # per gate: diffusion / contact-li1 edges around it
    obstacles: dict = field(default_factory=dict)  # diffusion and contact li1 rectangles
    pad_mode: str | None = None     # the cell's li1 mode for every gate contact, or None: by band
    fixed_levels: bool = False      # the cell set the level heights (its track plan)

    def gate(self, k: int) -> float:
        return self.cols[k].x

    def node(self, net: str, row: str, nth: int = 0) -> Gap:
        hits = [g for g in self.gaps if g.nets.get(row) == net and g.contacted.get(row)]
        if len(hits) <= nth:
            raise BadInput(f"{self.name}: no contacted {row}-row node {net} #{nth}")
        return hits[nth]

    def pad_of(self, k: int) -> Pad:
        return self.cols[k].pad

    def report(self) -> list[dict]:
        """Per column gap: pitch and whether contacted (for the cell report)."""
        out = []
        for g in self.gaps[1:-1]:
            out.append({"between": (g.k - 1, g.k), "pitch": round(self.cols[g.k].x - self.cols[g.k - 1].x, 4),
                        "nets": dict(g.nets), "contacted": dict(g.contacted),
                        "break": any(g.brk.values())})
        return out


# ----------------------------------------------------------------------------- placement
class _Stack(Exception):
    def __init__(self, gap: int, need: float):
        self.gap, self.need = gap, need


def place(name: str, cdl: Path, order: Sequence[tuple[str, str]], *, sites: int | None = None,
          levels: dict | None = None, widths: dict[str, float] | None = None,
          keepout=None, level_y: dict | None = None, pad_mode: str | None = None,
          pad_side: dict[int, str] | None = None, gap_extra: dict[int, float] | None = None) -> Placement:
    """Place the devices of `cdl` in `order` by the policy above. `widths` overrides a
    device's W (failing cases only); `levels` asks for a contact level per gate net;
    `pad_side` asks for column k's contact (a single gate) at the 'lo' or 'hi' end of its
    offset window; `gap_extra` adds the given um to gap k (between columns k-1 and k) before
    the gate contacts settle (a contact that widened that gap for its own room then needs
    less): room the cell's track plan asks for (its pins' access on the router's tracks).
    Two neighbouring contacts that fit neither one above the other nor side by side widen
    the gap between them until they fit side by side."""
    ncol = sum(1 for _ in order)
    for k, v in (gap_extra or {}).items():
        if not (isinstance(k, int) and 0 < k < ncol):
            raise BadInput(f"{name}: gap_extra names gap {k!r}; an inner gap is 1..{ncol - 1} "
                           f"(between two of the {ncol} columns as ordered)")
        if not v > 0 or abs(snap(v) - v) > 1e-9:
            raise BadInput(f"{name}: gap_extra widens gap {k} by {v!r} um; it takes a positive width on "
                           f"the {tech.GRID} um grid")
    extra: dict[int, float] = {k: snap(v) for k, v in (gap_extra or {}).items()}
    for _ in range(64):
        try:
            return _place(name, cdl, order, sites, levels, widths, extra, keepout, level_y, pad_mode,
                          pad_side)
        except _Stack as e:
            extra[e.gap] = snap(extra.get(e.gap, 0.0) + e.need)
    raise BadInput(f"{name}: gate contacts do not settle")


def _place(name, cdl, order, sites, levels, widths, extra, keepout=None, level_y=None,
           pad_mode=None, pad_side=None) -> Placement:
    ports, devs = read_cdl(cdl, name)
    for dn, w in (widths or {}).items():
        if dn not in devs:
            raise BadInput(f"{name}: no device {dn} to resize")
        d = devs[dn]
        devs[dn] = Device(d.name, d.row, d.d, d.g, d.s, d.b, w, d.l)
    rows = _rows()
    P = pitches()
    r = tech.rules()
    # ---- every column names known devices of the right row; every device placed
    listed: dict[str, int] = {}
    for k, colspec in enumerate(order):
        if len(colspec) != 2:
            raise BadInput(f"{name}: column {k} must name an n-row and a p-row device, got {colspec!r}")
        for row, dn in zip("np", colspec):
            if dn not in devs:
                raise BadInput(f"{name}: column {k} names device {dn!r}, which is not in {cdl.name}")
            if devs[dn].row != row:
                raise BadInput(f"{name}: column {k}: device {dn} is a {KIND[devs[dn].row]}, "
                               f"listed in the {row} row")
            listed[dn] = listed.get(dn, 0) + 1
    missing = sorted(set(devs) - set(listed))
    if missing:
        raise BadInput(f"{name}: device(s) {', '.join(missing)} of {cdl.name} not placed in the column order")
    # ---- (a) folding
    expanded: list[tuple[Finger, Finger]] = []
    nf: dict[str, int] = {}
    for dn, cnt in listed.items():
        d = devs[dn]
        rw = rows[d.row]
        need = max(1, math.ceil(round(d.w / rw["wmax"], 6)))
        nf[dn] = cnt if cnt > 1 else need
        if cnt > 1 and need > cnt:
            raise BadInput(f"{name}: device {dn} W {d.w} needs {need} fingers in the {d.row} row "
                           f"(max {rw['wmax']} um), listed {cnt} times")
        wf = d.w / nf[dn]
        if abs(snap(wf) - wf) > 1e-9:
            raise BadInput(f"{name}: device {dn} W {d.w} does not divide into {nf[dn]} fingers on the grid")
        if wf < rw["wmin"] - 1e-9:
            raise BadInput(f"{name}: device {dn} W {d.w} / {nf[dn]} fingers = {wf:g} um is below the "
                           f"{KIND[d.row]} minimum {rw['wmin']} um")
    for k, (an, ap) in enumerate(order):
        dn, dp = devs[an], devs[ap]
        if dn.g != dp.g:
            raise BadInput(f"{name}: column {k}: {an} has gate net {dn.g}, {ap} has {dp.g}; "
                           "an n/p column pair must share its gate net")
        rn = nf[an] if listed[an] == 1 else 1
        rp = nf[ap] if listed[ap] == 1 else 1
        if rn != rp:
            raise BadInput(f"{name}: column {k}: {an} folds into {rn} fingers, {ap} into {rp}; "
                           "list them so both rows fold alike")
        for _ in range(rn):
            expanded.append((Finger(dn, w=snap(dn.w / nf[an])), Finger(dp, w=snap(dp.w / nf[ap]))))
    ncol = len(expanded)
    # ---- (b) orientation: fewest breaks per row (dynamic programming, left flip second)
    for ri, row in enumerate("np"):
        fs = [pair[ri] for pair in expanded]

        def ends(f: Finger, o: int) -> tuple[str, str]:
            return (f.dev.s, f.dev.d) if o == 0 else (f.dev.d, f.dev.s)
        INF = 10 ** 9
        cost = [[INF, INF] for _ in fs]
        back = [[0, 0] for _ in fs]
        cost[0] = [0, 0]
        for i in range(1, len(fs)):
            for o in (0, 1):
                for po in (0, 1):
                    c = cost[i - 1][po] + (0 if ends(fs[i - 1], po)[1] == ends(fs[i], o)[0] else 1)
                    if c < cost[i][o]:
                        cost[i][o], back[i][o] = c, po
        o = 0 if cost[-1][0] <= cost[-1][1] else 1
        orient = [0] * len(fs)
        for i in range(len(fs) - 1, -1, -1):
            orient[i] = o
            o = back[i][o]
        for f, o in zip(fs, orient):
            f.left, f.right = ends(f, o)
    cols = [Col(k, n, p, n.dev.g) for k, (n, p) in enumerate(expanded)]
    # ---- (c) contacting
    terms: dict[str, list[tuple[str, str]]] = {}
    for d in devs.values():
        for role in ("d", "g", "s"):
            terms.setdefault(getattr(d, role), []).append((d.name, role))
    ports_set = set(ports)

    def series_only(net: str, row: str) -> bool:
        t = terms.get(net, [])
        return (net not in ports_set and len(t) == 2 and all(role in "ds" for _, role in t)
                and all(devs[dn].row == row for dn, _ in t))
    gaps: list[Gap] = []
    for k in range(ncol + 1):
        g = Gap(k)
        for ri, row in enumerate("np"):
            left = cols[k - 1].n if (k > 0 and row == "n") else cols[k - 1].p if k > 0 else None
            right = (cols[k].n if row == "n" else cols[k].p) if k < ncol else None
            if left is not None and right is not None and left.right != right.left:
                g.brk[row] = True
                g.nets[row] = ""
                g.contacted[row] = True
                continue
            g.brk[row] = False
            net = left.right if left is not None else right.left
            g.nets[row] = net
            inner = left is not None and right is not None
            g.contacted[row] = not (inner and series_only(net, row))
        gaps.append(g)
    # ---- column widths
    for g in gaps:
        if g.k in (0, ncol):
            g.width = P["end"]
        elif any(g.brk.values()):
            g.width = P["break"]
        elif any(g.contacted.values()):
            g.width = P["contacted"]
        else:
            g.width = P["uncontacted"]
    # a contacted node between fingers of different W: the wider finger's diffusion runs
    # diff.sd_width past its gate before stepping down, poly.diff_space short of the other gate
    step_min = snap(r["diff.sd_width"] + r["poly.diff_space"])
    for g in gaps[1:-1]:
        for row in "np":
            a = cols[g.k - 1].n if row == "n" else cols[g.k - 1].p
            b = cols[g.k].n if row == "n" else cols[g.k].p
            if not g.brk[row] and a.w != b.w:
                g.width = max(g.width, step_min)
    for gk, v in extra.items():
        gaps[gk].width = snap(gaps[gk].width + v)
    # ---- (d) gate contacts: groups, offsets and widening
    groups: list[list[int]] = []
    for k in range(ncol):
        if groups and cols[groups[-1][-1]].net == cols[k].net:
            groups[-1].append(k)
        else:
            groups.append([k])
    singles = {grp[0] for grp in groups if len(grp) == 1}
    for k, want in (pad_side or {}).items():
        if k not in singles or want not in ("lo", "hi"):
            raise BadInput(f"{name}: pad_side asks {want!r} for column {k}; it takes 'lo' or 'hi' for a "
                           f"column whose gate has a contact of its own ({sorted(singles)})")
    through = {g.k for g in gaps if _through(g) and g.nets["n"] in ports_set}
    _positions(cols, gaps, P, None)
    obst = _obstacles(cols, gaps, rows)
    bands = [_colband(k, cols, obst) for k in range(ncol)]
    modes = [pad_mode or _pad_mode(b) for b in bands]
    pads: list[Pad] = []
    plan: list[tuple[list[int], int, float]] = []     # (group, anchor, licon offset); anchor < 0: over gap -anchor-1
    for grp in groups:
        over = [k for k in grp[1:] if k not in through]
        over = [k for k in over if any(gaps[k].brk.values())] or over    # a break is free room
        if len(grp) > 1 and over:
            plan.append((grp, -over[0] - 1, 0.0, 0.0, 0.0))
            continue
        best = None
        for k in ([grp[0]] if len(grp) == 1 else [grp[0], grp[-1]]):
            lo, hi, side = _offset_window(k, grp, gaps, ncol, through, P, modes[k])
            deficit = max(0.0, lo - hi)
            # of equal anchors, the one whose outer neighbour has this finger's W
            outer = k - 1 if k == grp[0] else k + 1
            tall = (cols[outer].n.w + cols[outer].p.w) if 0 <= outer < ncol else 0.0
            key = (round(deficit, 4), round(tall, 4))
            if best is None or key < best[0]:
                best = (key, k, lo, hi, side)
        (deficit, _), k, lo, hi, side = best
        if deficit > 1e-9:
            if side is None:
                raise BadInput(f"{name}: no room for the gate contact of column {k} ({cols[k].net})")
            gk, factor = side
            gaps[gk].width = snap(gaps[gk].width + deficit * factor)
            lo, hi, _ = _offset_window(k, grp, gaps, ncol, through, P, modes[k])
        off = snap(min(max(0.0, lo), hi))
        want = (pad_side or {}).get(k)
        if want is not None:
            off = snap(lo if want == "lo" else hi)
        plan.append((grp, k, off, lo, hi))
    # ---- x positions
    sites = _positions(cols, gaps, P, sites, name)
    for grp, k, off, olo, ohi in plan:
        if k < 0:
            gk = -k - 1
            base = gaps[gk].x
        else:
            base = cols[k].x
        anchor = snap(base + off)
        pad = Pad(cols[grp[0]].net, grp, anchor, mode=modes[k if k >= 0 else grp[0]], base=base,
                  olo=snap(olo), ohi=snap(ohi))
        pads.append(pad)
        for c in grp:
            cols[c].pad = pad
    # ---- levels: L1 just clear of the internal n diffusion, L2 one pad plus poly space above
    wn = min(c.n.w for c in cols)
    L1 = snap(max(rows["n"]["y0"] + wn + r["licon.diff_space"],
                  contact_li("n", wn, rows)[1] + r["li.space"] + r["li.enc_licon_dir"]))
    pad_h = snap(r["licon.width"] + 2 * r["licon.poly_enc_dir"])
    L2 = snap(L1 + pad_h + r["poly.space"])
    pl = Placement(name, ports, devs, cols, gaps, pads, sites, sites * SITE, rows, {"L1": L1, "L2": L2}, bands,
                   _obstacles(cols, gaps, rows))
    if keepout is not None:
        # the cell's own li1 routes near the rows (arms), from its track plan: contacts keep clear
        for row, x1, y1, x2, y2 in keepout(pl):
            pl.obstacles["li"].append((row, snap(x1), snap(y1), snap(x2), snap(y2)))
    pl.pad_mode = pad_mode
    if level_y:
        pl.levels.update(level_y)
        pl.fixed_levels = True
    _assign_levels(pl, dict(levels or {}))
    return pl


def _positions(cols: list[Col], gaps: list[Gap], P: dict, sites: int | None, name: str = "") -> int:
    """Gate and node x from the gap widths; the strip centred in the fewest sites (or `sites`)."""
    ncol = len(cols)
    x = P["edge"] + gaps[0].width
    for k in range(ncol):
        cols[k].x = snap(x + HALF_L)
        x = snap(x + 0.15 + gaps[k + 1].width)
    width = snap(x + P["edge"])
    need = math.ceil(round(width / SITE, 6))
    if sites is None:
        sites = need
    if sites < need:
        raise BadInput(f"{name}: the strip needs {width:.3f} um = {need} sites, asked {sites}")
    shift = snap((sites * SITE - width) / 2)
    for c in cols:
        c.x = snap(c.x + shift)
    for g in gaps:
        if g.k == 0:
            g.x = snap(cols[0].x - HALF_L - g.width / 2)
        elif g.k == ncol:
            g.x = snap(cols[-1].x + HALF_L + g.width / 2)
        else:
            g.x = snap((cols[g.k - 1].x + cols[g.k].x) / 2)
    return sites


def _through(g: Gap) -> bool:
    """A node whose n and p diffusions are one signal net: its li1 crosses the band."""
    return (g.contacted.get("n") and g.contacted.get("p") and g.nets.get("n") == g.nets.get("p")
            and g.nets.get("n") not in SUPPLIES and g.nets.get("n") != "")


def _offset_window(k: int, grp: list[int], gaps: list[Gap], ncol: int, through: set[int],
                   P: dict, mode: str) -> tuple[float, float, tuple[int, float] | None]:
    """Allowed licon-centre offsets (lo, hi) from gate k's centre, and the gap to widen
    (gap index, relief per um of widening) when the window is empty."""
    r = tech.rules()
    half_pad = r["licon.width"] / 2 + r["licon.poly_enc"]           # 0.135
    half_li = r["licon.width"] / 2 + (r["li.enc_licon_dir"] if mode == "h" else 0.0)
    L = 0.15
    lo, hi = -(half_pad + L / 2), half_pad + L / 2                  # the pad must touch its gate
    widen = None
    for side, gk in ((-1, k), (+1, k + 1)):
        g = gaps[gk]
        inner = 0 < gk < ncol
        same = (side < 0 and k - 1 in grp) or (side > 0 and k + 1 in grp)
        if same:
            continue
        if gk in through:
            if inner:
                room = g.width / 2 + L / 2 - (half_li + r["li.space"] + half_li)
                relief = 0.5
            else:   # an output at a cell edge: its li1 runs against the edge (li.space / 2 from
                    # it) at the contact's level, the kit's way
                room = P["end"] + P["edge"] + L / 2 - (r["li.space"] / 2 + r["li.width"] + r["li.space"] + half_li)
                relief = 0.0
        elif inner:
            room = g.width + L / 2 - r["poly.space"] - half_pad
            relief = 1.0
        else:       # a supply end: the pad stays half a poly space inside the cell
            room = P["end"] + P["edge"] + L / 2 - r["poly.space"] / 2 - half_pad
            relief = 0.0
        if side < 0:
            lo = max(lo, -room)
        else:
            hi = min(hi, room)
        if relief and (widen is None or side > 0):
            widen = (gk, 1.0 / relief)
    return snap(lo), snap(hi), widen


def _obstacles(cols: list[Col], gaps: list[Gap], rows: dict) -> dict:
    """Diffusion and contact-li1 rectangles of both rows, computed as draw() will draw them."""
    r = tech.rules()
    P = pitches()
    out = {"diff": [], "li": []}
    for row in "np":
        y0 = rows[row]["y0"]
        span = (lambda w: (y0, y0 + w)) if row == "n" else (lambda w: (y0 - w, y0))
        fw = [(c.n if row == "n" else c.p).w for c in cols]
        for c, w in zip(cols, fw):
            out["diff"].append((row, c.x - HALF_L, *span(w)[:1], c.x + HALF_L, span(w)[1]))
        for g in gaps:
            k = g.k
            left = cols[k - 1].x + HALF_L if k > 0 else cols[0].x - HALF_L - P["end"]
            right = cols[k].x - HALF_L if k < len(cols) else cols[-1].x + HALF_L + P["end"]
            ws = [fw[i] for i in (k - 1, k) if 0 <= i < len(cols)]
            if g.brk.get(row):
                continue
            out["diff"].append((row, left, span(max(ws))[0], right, span(max(ws))[1]))
            if g.contacted.get(row):
                cx = (left + right) / 2 if 0 < k < len(cols) else (
                    left + r["licon.diff_enc"] + r["licon.width"] / 2 if k == 0 else right - r["licon.diff_enc"] - r["licon.width"] / 2)
                if g.nets.get(row) in SUPPLIES:
                    a, b = supply_window(row, min(ws))
                    lo, hi = (0.0, b) if row == "n" else (a, H)
                    half = r["li.width"] / 2 + r["li.enc_licon_dir"]
                else:
                    lo, hi = contact_li(row, min(ws), rows)
                    half = r["li.width"] / 2
                out["li"].append((row, cx - half, lo, cx + half, hi))
    return out


def _colband(k: int, cols: list[Col], obst: dict) -> dict:
    """Top of the n contact li1 and bottom of the p contact li1 within li.3 reach of gate k."""
    x = cols[k].x
    nli, pli = 0.0, H
    for row, x1, y1, x2, y2 in obst["li"]:
        if x1 < x + 0.25 and x2 > x - 0.25:
            if row == "n":
                nli = max(nli, y2)
            else:
                pli = min(pli, y1)
    return {"nli_top": nli, "pli_bot": pli}


def _pad_mode(band: dict) -> str:
    """'v' li1 on a gate contact where the band is tall enough, else 'h'."""
    r = tech.rules()
    tall = r["licon.width"] + 2 * r["li.enc_licon_dir"] + 2 * r["li.space"]
    return "v" if band["pli_bot"] - band["nli_top"] >= tall - 1e-9 else "h"


def _pad_window(pl: Placement, pad: Pad) -> tuple[float, float]:
    """Lowest and highest licon bottom for the pad: licon.diff_space to the n diffusion,
    the P-diffusion spacing to the p diffusion, li.3 from the pad's li1 to contact li1."""
    r = tech.rules()
    cw = r["licon.width"]
    lx1, lx2 = pad.anchor - cw / 2, pad.anchor + cw / 2
    ey = r["li.enc_licon_dir"] if pad.mode == "v" else 0.0
    ex = 0.0 if pad.mode == "v" else r["li.enc_licon_dir"]
    lo, hi = 0.0, H
    for row, x1, y1, x2, y2 in pl.obstacles["diff"]:
        sp = r["licon.diff_space"] if row == "n" else r["licon.pdiff_space"]
        if x1 < lx2 + sp - 1e-9 and x2 > lx1 - sp + 1e-9:
            if row == "n":
                lo = max(lo, y2 + sp)
            else:
                hi = min(hi, y1 - sp - cw)
    band = []
    for row, x1, y1, x2, y2 in pl.obstacles["li"]:
        sp = r["li.space"]
        if x1 < lx2 + ex + sp - 1e-9 and x2 > lx1 - ex - sp + 1e-9:
            if row == "n":
                lo = max(lo, y2 + sp + ey)
            elif row == "p":
                hi = min(hi, y1 - sp - ey - cw)
            else:
                band.append((y1, y2))
    pad.band_keepout = band
    return snap(lo), snap(hi)


def _li_half(pad: Pad) -> float:
    r = tech.rules()
    return r["licon.width"] / 2 + (r["li.enc_licon_dir"] if pad.mode == "h" else 0.0)


def _windows(pl: Placement, pad: Pad) -> dict[str, tuple[float, float]]:
    keep = pad.mode
    out = {}
    for m in ("v", "h"):
        pad.mode = m
        out[m] = _pad_window(pl, pad)
    pad.mode = keep
    return out


def _assign_levels(pl: Placement, prefs: dict) -> None:
    """Levels alternate between neighbouring contacts that would come closer than the poly
    spacing side by side (or follow the cell's track plan); each contact sits at its
    level's y, with li1 0.08 beyond the licon in y ('v') where the band allows, else in x
    ('h'); two neighbours that still come too close widen the gap between them."""
    r = tech.rules()
    gap_min = r["poly.space"]
    pad_h = snap(r["licon.width"] + 2 * r["licon.poly_enc_dir"])
    wins = [_windows(pl, pad) for pad in pl.pads]
    two = [w["h"][0] for w in wins if w["h"][1] - w["h"][0] >= pad_h + gap_min - 1e-9]
    if two and not pl.fixed_levels:
        pl.levels["L1"] = snap(max(two))
        pl.levels["L2"] = snap(pl.levels["L1"] + pad_h + gap_min)
    prev: Pad | None = None
    for pad, w in zip(pl.pads, wins):
        if w["h"][1] < w["h"][0] - 1e-9:
            raise BadInput(f"{pl.name}: no room in the band for the gate contact of {pad.net} at x={pad.anchor}")
        xgap = round(pad.poly_x[0] - prev.poly_x[1], 4) if prev is not None else 9.0
        conflict = xgap < gap_min - 1e-9
        want = next((prefs[c] for c in pad.cols if c in prefs), None) or prefs.get(pad.net)
        if want is not None:
            level = want
        elif conflict:
            level = "L2" if prev.level == "L1" else "L1"
        else:
            level = "L2" if (prev is not None and prev.level == "L1") else "L1"
        t = pl.levels[level]
        # a band keepout (the cell's li1 track) the 'v' li1 would touch forces 'h'
        cw = r["licon.width"]
        e = r["li.enc_licon_dir"]
        hit_v = any(t - e < b2 + r["li.space"] and t + cw + e > b1 - r["li.space"] for b1, b2 in pad.band_keepout)
        if pl.pad_mode == "h" or hit_v:
            mode, y = "h", snap(min(max(t, w["h"][0]), w["h"][1]))
        elif w["v"][0] - 1e-9 <= w["v"][1]:
            mode, y = "v", snap(min(max(t, w["v"][0]), w["v"][1]))
        else:
            mode, y = "h", snap(min(max(t, w["h"][0]), w["h"][1]))
        pad.level, pad.y, pad.mode = level, y, mode
        prev = pad
    # contacts at clashing heights: slide them apart within their offset windows, then widen
    pads = pl.pads
    for i in range(1, len(pads)):
        a, b = pads[i - 1], pads[i]
        need = round(a.poly_x[1] + gap_min - b.poly_x[0], 4) \
            if round(abs(a.y - b.y), 4) < pad_h + gap_min - 1e-9 else -1.0
        # their li1 too: li.space between the pads' li1 where their heights overlap
        ha, hb = _li_half(a), _li_half(b)
        ea = r["li.enc_licon_dir"] if a.mode == "v" else 0.0
        eb = r["li.enc_licon_dir"] if b.mode == "v" else 0.0
        cw = r["licon.width"]
        if a.y - ea < b.y + cw + eb + r["li.space"] and b.y - eb < a.y + cw + ea + r["li.space"]:
            need = max(need, round(a.anchor + ha + r["li.space"] - (b.anchor - hb), 4))
        if need <= 0:
            continue
        room = round(a.anchor - (a.base + a.olo), 4)
        if i >= 2:
            z = pads[i - 2]
            if round(abs(z.y - a.y), 4) < pad_h + gap_min - 1e-9:
                room = min(room, round(a.poly_x[0] - z.poly_x[1] - gap_min, 4))
        da = max(0.0, min(room, need))
        a.anchor = snap(a.anchor - da)
        need = round(need - da, 4)
        db = max(0.0, min(round(b.base + b.ohi - b.anchor, 4), need))
        b.anchor = snap(b.anchor + db)
        need = round(need - db, 4)
        if need > 1e-9:
            raise _Stack(max(a.cols) + 1, snap(need))


# ----------------------------------------------------------------------------- drawing
def draw(pl: Placement, cv: Canvas | None = None) -> Canvas:
    """Draw the template, both rows, gate lines, supply straps and gate contacts."""
    r = tech.rules()
    P = pitches()
    cv = cv or Canvas.new(pl.name)
    frame(cv.ly, cv.cell, pl.sites)
    ncol = len(pl.cols)
    for row in "np":
        rw = pl.rows[row]
        # strips between the breaks of this row
        start = 0
        for k in range(1, ncol + 1):
            if k < ncol and not pl.gaps[k].brk[row]:
                continue
            ks = list(range(start, k))
            fingers = [pl.cols[i].n if row == "n" else pl.cols[i].p for i in ks]
            gs = [pl.gaps[start]] + [pl.gaps[i] for i in ks[1:]] + [pl.gaps[k]]
            widen = []
            for j, g in enumerate(gs):
                if j in (0, len(gs) - 1):
                    widen.append(0.0)
                else:
                    base = P["contacted"] if g.contacted[row] else P["uncontacted"]
                    widen.append(snap(g.width - base))
            x0 = snap(pl.cols[start].x - HALF_L - P["end"])
            # each node's net as this strip sees it: a break's side is the finger's own end
            nets = [fingers[0].left] + [g.nets.get(row) for g in gs[1:-1]] + [fingers[-1].right]
            win = []
            for j, g in enumerate(gs):
                near = [fingers[i].w for i in (j - 1, j) if 0 <= i < len(fingers)]
                win.append(supply_window(row, min(near)) if nets[j] in SUPPLIES
                           else signal_window(row, min(near)))
            lim = ["h" if net in SUPPLIES else "v" for net in nets]
            f = fet(cv, KIND[row], [fg.w for fg in fingers], len(ks), x0=x0, y0=rw["y0"],
                    contacts=[g.contacted[row] for g in gs], li=lim, align=rw["align"], widen=widen,
                    cwindow=win)
            for j, g in enumerate(gs):
                col = f.columns[j]
                if col.contacted:
                    if g.brk.get(row):       # a break: the strip end on its left, the start on its right
                        g.li[row + ("L" if j == len(gs) - 1 else "R")] = col.li
                    else:
                        g.li[row] = col.li
            start = k
    # supply nodes strapped to their rail in li1
    for g in pl.gaps:
        for row in "np":
            for key in (row, row + "L", row + "R"):
                if key not in g.li:
                    continue
                net = _node_net(pl, g, key)
                if net in SUPPLIES and SUPPLIES[net] == row:
                    x1, y1, x2, y2 = g.li[key]
                    if row == "n":
                        cv.rect("li", x1, 0.0, x2, y2)
                    else:
                        cv.rect("li", x1, y1, x2, H)
    # gate lines through the band
    for c in pl.cols:
        ntop = snap(pl.rows["n"]["y0"] + c.n.w + r["poly.endcap"])
        pbot = snap(pl.rows["p"]["y0"] - c.p.w - r["poly.endcap"])
        cv.rect("poly", c.x - HALF_L, ntop, c.x + HALF_L, pbot)
    # gate contacts, bridges, one merged npc
    cw = r["licon.width"]
    npc = db.Region()
    for pad in pl.pads:
        x = snap(pad.anchor - cw / 2)
        pad.li = poly_contact(cv, x, pad.y, li=pad.mode, npc=False, poly="v")
        ylo = snap(pad.y - r["licon.poly_enc_dir"])
        yhi = snap(pad.y + cw + r["licon.poly_enc_dir"])
        xs = [pl.cols[k].x for k in pad.cols]
        cv.rect("poly", min(xs + [pad.anchor]) - HALF_L, ylo, max(xs + [pad.anchor]) + HALF_L, yhi)
        n = r["npc.enc_polylicon"]
        lo, hi = _pad_window(pl, pad)
        lo = max(lo, min(pl.levels.values()))          # within the band the levels span
        hi = min(hi, max(pl.levels.values()))
        npc.insert(_box(x - n, min(lo, pad.y) - n, x + cw + n, max(hi, pad.y) + cw + n))
    close = int(round(r["npc.space"] / 2 / tech.DBU))   # merge npc closer than its spacing (npc.2)
    npc = npc.merged().sized(close).sized(-close)
    # npc keeps licon.4 (0.09) from diffusion contacts
    dlic = db.Region(cv.cell.shapes(cv.li_("licon"))) & db.Region(cv.cell.shapes(cv.li_("diff")))
    npc = npc - dlic.sized(int(round(r["npc.diff_licon_space"] / tech.DBU)))
    npc = npc.sized(-close).sized(close)
    plic = db.Region(cv.cell.shapes(cv.li_("licon"))) - dlic
    npc = npc.interacting(plic)                        # no npc island without a gate contact
    # npc nearer a cell edge than its spacing runs to the edge, as in the kit's cells (npc
    # touches the edge or keeps npc.space from it): an abutting neighbour's npc then merges
    sp, wc = int(round(r["npc.space"] / tech.DBU)), int(round(pl.width / tech.DBU))
    edge = db.Region()
    for poly in npc.each():
        b = poly.bbox()
        if 0 < b.left < sp:
            edge.insert(db.Box(0, b.bottom, b.left, b.top))
        if 0 < wc - b.right < sp:
            edge.insert(db.Box(b.right, b.bottom, wc, b.top))
    if not edge.is_empty():
        npc = (npc + edge).merged() - dlic.sized(int(round(r["npc.diff_licon_space"] / tech.DBU)))
    cv.cell.shapes(cv.li_("npc")).insert(npc)
    return cv


def _node_net(pl: Placement, g: Gap, key: str) -> str:
    row = key[0]
    if len(key) == 1:
        return g.nets[row]
    fingers = [c.n if row == "n" else c.p for c in pl.cols]
    return fingers[g.k - 1].right if key.endswith("L") else fingers[g.k].left


def edge_output(pl: Placement, cv: Canvas, net: str, pin: bool = True) -> None:
    """An output at a cell edge: its n and p contact li1 joined by a li1 track that runs
    li.space/2 from the cell edge across the band (the track rule (d) keeps clear of)."""
    r = tech.rules()
    n, p = pl.node(net, "n"), pl.node(net, "p")
    nx1, ny1, nx2, ny2 = n.li["n"]
    px1, py1, px2, py2 = p.li["p"]
    left = n.k == 0
    w = r["li.width"]
    ex1 = snap(r["li.space"] / 2) if left else snap(pl.width - r["li.space"] / 2 - w)
    ex2 = snap(ex1 + w)
    shapes = [(nx1, ny1, nx2, ny2), (px1, py1, px2, py2),
              (min(ex1, nx1), ny2 - w, max(ex2, nx2), ny2),          # jog at the n contact's top
              (ex1, ny2 - w, ex2, py1 + w),                          # the edge track
              (min(ex1, px1), py1, max(ex2, px2), py1 + w)]          # jog at the p contact's bottom
    for b in shapes:
        cv.rect("li", *b)
        if pin:
            cv.rect("li.pin", *b)
    if pin:
        cv.label("li.label", net, (ex1 + ex2) / 2, (ny2 + py1) / 2)


def _box(x1, y1, x2, y2) -> db.Box:
    u = lambda v: int(round(snap(v) / tech.DBU))   # noqa: E731
    return db.Box(u(x1), u(y1), u(x2), u(y2))


def describe(pl: Placement) -> str:
    """A text stick diagram of the placement (for reports and errors)."""
    top, mid, bot, xs = [], [], [], []
    for g in pl.gaps:
        for row, out in (("p", top), ("n", bot)):
            net = g.nets[row] or "|"
            out.append(net if g.contacted[row] else "(" + net + ")")
        mid.append("")
        if g.k < len(pl.cols):
            c = pl.cols[g.k]
            top.append("#")
            bot.append("#")
            mid.append(c.net)
    w = max(len(s) for s in top + mid + bot) + 1
    return "\n".join("".join(s.ljust(w) for s in line) for line in (top, mid, bot))


# ----------------------------------------------------------------------------- order search
def euler_order(name: str, cdl: Path, max_nodes: int = 200000) -> list[tuple[str, str]]:
    """A column order found by search: n and p devices paired by gate net, ordered so that
    both rows share diffusion wherever they can (fewest breaks first, then the first such
    order in a fixed device order). The search stops after `max_nodes` expansions (a
    count, not a time) and returns the best order seen; BadInput if the devices cannot be
    paired (a gate net with unequal n and p device counts)."""
    _, devs = read_cdl(cdl, name)
    ns = sorted(d.name for d in devs.values() if d.row == "n")
    ps = sorted(d.name for d in devs.values() if d.row == "p")
    by_gate: dict[str, list[str]] = {}
    for p in ps:
        by_gate.setdefault(devs[p].g, []).append(p)
    pairs = []
    for n in ns:
        cand = by_gate.get(devs[n].g, [])
        if not cand:
            raise BadInput(f"{name}: no p device left for n device {n} (gate {devs[n].g})")
        pairs.append((n, cand.pop(0)))
    left = [p for v in by_gate.values() for p in v]
    if left:
        raise BadInput(f"{name}: p device(s) {', '.join(left)} have no n device with their gate net")

    def ends(dn: str, o: int) -> tuple[str, str]:
        d = devs[dn]
        return (d.s, d.d) if o == 0 else (d.d, d.s)

    best: list = [None, 10 ** 9]
    count = [0]
    n_pairs = len(pairs)

    def dfs(seq: list, used: int, en: str | None, ep: str | None, breaks: int) -> None:
        if count[0] >= max_nodes or breaks >= best[1]:
            return
        if used == (1 << n_pairs) - 1:
            best[0], best[1] = list(seq), breaks
            return
        count[0] += 1
        opts = []
        for i, (n, p) in enumerate(pairs):
            if used >> i & 1:
                continue
            for on in (0, 1):
                for op in (0, 1):
                    ln, rn = ends(n, on)
                    lp, rp = ends(p, op)
                    b = 0 if en is None or (ln == en and lp == ep) else 1
                    opts.append((b, i, rn, rp))
        opts.sort(key=lambda t: (t[0], t[1]))
        seen = set()
        for b, i, rn, rp in opts:
            if (i, rn, rp) in seen:
                continue
            seen.add((i, rn, rp))
            seq.append(pairs[i])
            dfs(seq, used | 1 << i, rn, rp, breaks + b)
            seq.pop()

    dfs([], 0, None, None, 0)
    if best[0] is None:
        raise BadInput(f"{name}: no column order found within {max_nodes} expansions")
    return best[0]


# ----------------------------------------------------------------------------- routing rules (e), (f)
def track_y(k: int) -> float:
    """y of the router's k-th horizontal met1 track (the template's grid, make_tracks.tcl)."""
    t = TEMPLATE["met1_tracks"]
    return snap(t["offset"] + k * t["pitch"])


def stub_y(row: str) -> tuple[float, float]:
    """(e) The row's li1 stub track (bottom, top): li.space past the li1 of a supply contact,
    whose licons sit against the rail (supply_window()); any stage W gives the same window."""
    r = tech.rules()
    rows = _rows()
    a, b = supply_window(row, rows[row]["wmin"])
    if row == "n":
        y1 = snap(b + r["li.space"])
        return y1, snap(y1 + r["li.width"])
    y2 = snap(a - r["li.space"])
    return snap(y2 - r["li.width"]), y2


def row_stub(pl: "Placement", cv: Canvas, row: str, keys: Sequence[tuple[int, str]]) -> tuple[float, float]:
    """(e) Join the contacts `keys` ((gap, li key), e.g. (4, 'n'), (6, 'nL')) of one row in li1
    along the row's stub track; each contact's li1 runs to the track. Returns the stub's x
    extent."""
    y1, y2 = stub_y(row)
    boxes = [pl.gaps[k].li[key] for k, key in keys]
    for bx1, by1, bx2, by2 in boxes:
        cv.rect("li", bx1, min(by1, y1), bx2, max(by2, y2))
    xa, xb = min(b[0] for b in boxes), max(b[2] for b in boxes)
    cv.rect("li", xa, y1, xb, y2)
    return xa, xb


def mcon_at(cv: Canvas, x: float, y: float, dir: str = "h") -> None:
    """An mcon centred at (x, y) on li1 drawn there, with its met1 landing (longer along `dir`)."""
    stack(cv, x, y, "li", "met1", dir=dir, land=False)


def met1_bus(cv: Canvas, y: float, xs: Sequence[float]) -> tuple[float, float]:
    """(f) A met1 bus along the track at y joining mcons at xs (each on li1 the caller drew);
    returns its x extent."""
    for x in xs:
        mcon_at(cv, x, y)
    xa, xb = min(xs), max(xs)
    if xb > xa:
        Pen(cv, "met1", (xa, y)).to(xb, y)
    return xa, xb

