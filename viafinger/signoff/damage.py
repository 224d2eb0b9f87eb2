"""Damaged copies of every registered cell, each of which the gate that guards against it
must catch (`python -m viafinger damage`, `make damage`, run by `make test`).

Per cell, on copies under build/damage/ (build/gds and the committed views are only read):

- spacing: two shapes of one wiring layer (li1, met1, met2; growing diffusion or poly could
  draw a device) that face each other across a gap are brought to the layer's spacing rule
  (tech.rules(), never typed) minus one grid step by growing one of them.  Every cell's
  copy goes into one GDS, each in the tapped two-row context of the DRC gate (context.py),
  beside a second copy brought to exactly the rule: Magic drc(full) and the kit's KLayout
  deck (drc.py), once each over the whole GDS, must flag every copy under the rule and
  nothing else (the two copies differ by that one grid step only).
- contact: the one cut (licon, mcon or via) that joins an internal net (no pin label) between
  two layers, found from the layout's own connectivity (klayout.db), removed: Magic
  extraction + netgen against the hand CDL must fail.
- swap: two inputs the topology is not symmetric in (netgen: the CDL against itself with
  the two names traded on every device line; a match means symmetric, and such a pair is
  refused) trade their pin labels: LVS must fail.
- cut: a wire of an internal net slotted across (the slot one spacing rule long, clear of
  every cut) so that the net falls into two pieces, each still on a device: LVS must fail.
- cdl_w, cdl_l: the layout as drawn, against a copy of the hand CDL whose first FET line's W
  (L) is x (1 + 1.1 tol), tol netgen's tolerance of that property in netgen_setup.tcl
  (lvs.tolerances(): 0.001), so that netgen's measure 2|a - b| / (a + b) (netcmp.c,
  PropertyCheckMismatch; a bisection on fa_1's XMN1, W 0.36, put netgen's edge at x 1.00100050
  up and x 0.99900050 down, the formula's 1 + 2 tol / (2 - tol) and 1 - 2 tol / (2 + tol);
  tests/test_lvs.py measures both sides of both edges on inv_1) is 0.1099 %, past 0.1 %:
  the cell's LVS (lvs.cell_lvs) must fail.  Beside it, as the control, a copy at
  x (1 + 0.9 tol) (0.0900 %, inside) must match.
- cdl_ports: the first input and the first output traded on the .SUBCKT line of a copy of the
  hand CDL (every device line as it was): netgen alone matches (it pairs pins by name), the
  cell's LVS must fail on the port order (lvs.port_order_problems).
- lef_pin: in a copy of the committed LEF one RECT of an input pin moves one grid step off
  the drawn pin shape: the LEF check against the GDS (lef.check_against_gds) must fail.
- liberty_delay: in a copy of the committed tt Liberty the cell_rise or cell_fall table
  holding the cell's largest delay (its worst arc) is halved: the independent bench
  (tests/bench) re-simulates that group at that point and must reject it.  Every cell's
  arc runs in one ngspice session (bench.simulate_arcs).

Each damage is read back from its copy before its catching counts, by one function for every
kind (readback(): the gap equals the rule minus 0.005, the cut is gone and the net split, the
labels traded, the RECT off the shape, the table halved, the W or L times the stated factor,
the two ports traded); a damage that changes nothing is "NOT APPLIED", whatever its gate says
(_judge reads the readback first and accepts no other).  Each gate is run on the undamaged
copy too (LVS match, the committed LEF and Liberty accepted), so that a gate that fails on
everything cannot pass as catching.  A damage a cell cannot have is n/a with the reason
(inv_1: one input, no internal net); a cell without an outcome for a damage is MISSING.
"""
from __future__ import annotations

import dataclasses
import itertools
import re
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

import klayout.db as db

from .. import cells, kit, paths, tech
from ..build import read_cell
from ..errors import BadInput, ViafingerError
from ..gallery import SPACED
from . import context, drc, extract, lvs

DAMAGES = ("spacing", "contact", "swap", "cut", "cdl_w", "cdl_l", "cdl_ports", "lef_pin", "liberty_delay")
WIRES = ("li", "met1", "met2")           # layers a spacing damage or a cut may change
CUTS = {"via": (("met1",), "met2"), "mcon": (("li",), "met1"), "licon": (("poly", "sd"), "li")}
SEARCH = 0.5        # um past the rule within which facing shapes are looked for
GAP = 4.0           # um between the contexts of the DRC batch
GRID = tech.GRID
LIB_CORNER = "tt"
CDL_PARAMS = {"cdl_w": "w", "cdl_l": "l"}   # damage -> the CDL property it changes
PAST, INSIDE = 1.1, 0.9     # the W / L change, in units of netgen's tolerance: just past, just inside


def out_dir() -> Path:
    return paths.BUILD / "damage"


def _u(v: float) -> int:
    return int(round(v / tech.DBU))


def _um(v: int) -> float:
    return round(v * tech.DBU, 4)


def _layer(ly: db.Layout, name: str) -> int:
    return ly.layer(*tech.LAYERS[name])


def _region(ly: db.Layout, cell: db.Cell, name: str) -> db.Region:
    return db.Region(cell.begin_shapes_rec(_layer(ly, name))).merged()


def _read(gds: Path, cell: str) -> tuple[db.Layout, db.Cell]:
    return read_cell(gds, cell)


def _box_um(b: db.Box) -> str:
    return f"({_um(b.left)}, {_um(b.bottom)}; {_um(b.right)}, {_um(b.top)})"


@dataclass
class Outcome:
    cell: str
    damage: str
    status: str               # caught | NOT CAUGHT | NOT APPLIED | n/a | CONTROL FAILED | MISSING
    what: str = ""            # the damage as measured on the copy (or why n/a)
    verdict: str = ""         # what the gate said

    @property
    def ok(self) -> bool:
        return self.status in ("caught", "n/a")


@dataclass(frozen=True)
class Applied:
    """A damage read back from its copy by readback(): does the copy hold it, and what was measured."""
    kind: str
    ok: bool
    what: str


READERS: dict[str, Callable] = {}      # damage -> the function that reads it back from its copy


def _reads(kind: str):
    def register(fn):
        READERS[kind] = fn
        return fn
    return register


def readback(kind: str, *args, **kw) -> Applied:
    """The one place every kind of damage is read back from its copy (READERS, one reader per
    kind, each measuring the copy as written, never the damage as intended)."""
    if kind not in READERS:
        raise ViafingerError(f"no readback for damage {kind!r}")
    ok, what = READERS[kind](*args, **kw)
    return Applied(kind, bool(ok), what)


def _judge(cell, damage, applied: Applied, caught: bool | None, verdict: str,
           control: tuple[bool, str] = (True, "")) -> Outcome:
    """NOT APPLIED when the readback finds the damage missing from the copy, whatever the gate
    said; then CONTROL FAILED when the gate fails its control; then caught or NOT CAUGHT."""
    if not isinstance(applied, Applied) or applied.kind != damage:
        raise ViafingerError(f"{cell} {damage}: judged without its readback ({applied!r})")
    if not applied.ok:
        return Outcome(cell, damage, "NOT APPLIED", applied.what, verdict)
    if not control[0]:
        return Outcome(cell, damage, "CONTROL FAILED", applied.what, control[1])
    return Outcome(cell, damage, "caught" if caught else "NOT CAUGHT", applied.what, verdict)


# ======================================================================== connectivity
class Conn:
    """The cell's nets from its own shapes: poly, diffusion cut by poly into source/drain
    (sd), li1, met1, met2, joined by licon, mcon and via; a net is named by its li1 / met1
    labels (pins and supplies), an unnamed net is internal."""

    def __init__(self, ly: db.Layout, cell: db.Cell):
        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, cell, []))
        L = {nm: l2n.make_layer(_layer(ly, nm), nm)
             for nm in ("poly", "diff", "licon", "li", "mcon", "met1", "via", "met2")}
        L["sd"] = L["diff"] - L["poly"]
        l2n.register(L["sd"], "sd")
        for nm in ("li", "met1"):
            l2n.connect(L[nm], l2n.make_text_layer(_layer(ly, f"{nm}.label"), f"{nm}_label"))
        for nm in ("poly", "sd", "li", "met1", "met2"):
            l2n.connect(L[nm])
        for cut, (lowers, upper) in CUTS.items():
            for lower in lowers:
                l2n.connect(L[cut], L[lower])
            l2n.connect(L[cut], L[upper])
        l2n.extract_netlist()
        self.l2n, self.L = l2n, L
        self.circuit = l2n.netlist().circuit_by_name(cell.name)

    def nets(self) -> list:
        return sorted(self.circuit.each_net(), key=lambda n: self.region(n, "li").bbox().to_s()
                      + self.region(n, "poly").bbox().to_s() + self.region(n, "sd").bbox().to_s())

    def internal(self) -> list:
        return [n for n in self.nets() if not n.name]

    def region(self, net, layer: str) -> db.Region:
        return self.l2n.shapes_of_net(net, self.L[layer], True)

    def at(self, layer: str, p: db.Point):
        return self.l2n.probe_net(self.L[layer], p)

    def on_device(self, net) -> bool:
        """The net reaches a device: a source/drain, or a gate (poly over diffusion)."""
        if net is None:
            return False
        return not self.region(net, "sd").is_empty() or not (self.region(net, "poly") & self.L["diff"]).is_empty()

    def describe(self, net) -> str:
        gates = (self.region(net, "poly") & self.L["diff"]).count()
        sds = self.region(net, "sd").count()
        return f"{gates} gate(s), {sds} source/drain region(s)"


def _split(ly: db.Layout, cell: db.Cell, probes: list[tuple[str, db.Point]]) -> tuple[bool, str]:
    """Do the probe points lie on different nets, each on a device (the net split)?"""
    c = Conn(ly, cell)
    nets = [c.at(layer, p) for layer, p in probes]
    if any(n is None for n in nets):
        return False, "a probe point is on no net"
    ids = {n.cluster_id for n in nets}
    if len(ids) < 2:
        return False, "the net is still one (no split)"
    if not all(c.on_device(n) for n in nets):
        return False, "a piece reaches no device"
    return True, "net split in two: " + " | ".join(c.describe(n) for n in nets)


# ======================================================================== spacing
@dataclass(frozen=True)
class Gap:
    """Two shapes of `layer` facing each other across `axis` (x: vertical edges): A's edge at
    a, B's at b (dbu), over the stretch lo..hi; A grows towards B."""
    layer: str
    rule: str
    axis: str
    a: int
    b: int
    lo: int
    hi: int

    @property
    def drawn(self) -> float:
        return _um(abs(self.b - self.a))

    def strip(self, gap: float) -> db.Box:
        """What A grows by so that the gap is `gap` um (empty at the drawn gap)."""
        s = 1 if self.b > self.a else -1
        end = self.b - s * _u(gap)
        c1, c2 = sorted((self.a, end))
        return db.Box(c1, self.lo, c2, self.hi) if self.axis == "x" else db.Box(self.lo, c1, self.hi, c2)

    def window(self) -> db.Box:
        c1, c2 = sorted((self.a, self.b))
        return db.Box(c1, self.lo, c2, self.hi) if self.axis == "x" else db.Box(self.lo, c1, self.hi, c2)

    def describe(self) -> str:
        return (f"{self.layer} gap {self.drawn:.3f} across {self.axis} at "
                f"{_box_um(self.window())}, rule {self.rule} {tech.rule(self.rule):.3f}")


def _grown(region: db.Region, strip: db.Box) -> db.Region:
    return (region + db.Region(strip)).merged() if not strip.empty() and strip.area() else region


def measure_gap(ly: db.Layout, cell: db.Cell, g: Gap) -> float | None:
    """The gap between the two shapes where `g` faces them, read back from the layout."""
    r = _region(ly, cell, g.layer)
    win = g.window().enlarged(1, 1)
    pairs = r.space_check(_u(tech.rule(g.rule) + SEARCH), False, db.Metrics.Projection)
    d = [ep.distance() for ep in pairs.each() if ep.bbox().inside(win)]
    return _um(min(d)) if d else None


def find_gap(ly: db.Layout, cell: db.Cell, layers=WIRES) -> Gap:
    """The nearest pair of facing shapes on the first wiring layer that has one whose growth
    to rule - GRID is a clean damage: a stretch at least the layer's width, A's strip a spacing
    rule clear of the cell's edges (no neighbour in the context sees it), and the layer's own
    space check (klayout.db) then failing only at the strip, and passing at exactly the rule."""
    box = context.cell_box(ly, cell)
    for layer in layers:
        rule = SPACED[layer]
        d, w = _u(tech.rule(rule)), _u(tech.rule(f"{layer}.width"))
        r = _region(ly, cell, layer)
        if r.is_empty() or not r.space_check(d).is_empty():
            continue
        inner = box.enlarged(-d, -d)
        polys = list(r.each())

        def owner(e: db.Edge) -> int:
            m = db.Point((e.p1.x + e.p2.x) // 2, (e.p1.y + e.p2.y) // 2)
            hit = [k for k, p in enumerate(polys) if p.inside(m)]
            return hit[0] if len(hit) == 1 else -1

        cands = []
        for ep in r.space_check(d + _u(SEARCH), False, db.Metrics.Projection).each():
            e1, e2 = ep.first, ep.second
            if e1.dx() == 0 and e2.dx() == 0:
                axis, a, b = "x", e1.p1.x, e2.p1.x
                r1, r2 = sorted((e1.p1.y, e1.p2.y)), sorted((e2.p1.y, e2.p2.y))
            elif e1.dy() == 0 and e2.dy() == 0:
                axis, a, b = "y", e1.p1.y, e2.p1.y
                r1, r2 = sorted((e1.p1.x, e1.p2.x)), sorted((e2.p1.x, e2.p2.x))
            else:
                continue
            lo, hi = max(r1[0], r2[0]), min(r1[1], r2[1])
            pa, pb = owner(e1), owner(e2)
            if hi - lo < w or abs(b - a) < d or pa < 0 or pb < 0 or pa == pb:
                continue
            cands.append((abs(b - a), axis, lo, a, Gap(layer, rule, axis, a, b, lo, hi)))
        for *_, g in sorted(cands, key=lambda c: c[:4]):
            under, exact = g.strip(_um(d) - GRID), g.strip(_um(d))
            if not under.inside(inner):
                continue
            ru = _grown(r, under)
            marks = ru.space_check(d)
            near = db.Region(under.enlarged(1, 1))
            if (marks.is_empty() or any(db.Region(ep.bbox()).interacting(near).is_empty() for ep in marks.each())
                    or not _grown(r, exact).space_check(d).is_empty() or not ru.width_check(w).is_empty()
                    or min(ep.distance() for ep in marks.each()) != d - _u(GRID)):
                continue
            return g
    raise ViafingerError(f"{cell.name}: no two facing shapes on {', '.join(layers)} can be brought under their "
                         "spacing cleanly")


@dataclass
class DrcItem:
    cell: str
    name: str                 # the damaged copy's cell name in the batch
    gap: Gap
    target: float             # the gap drawn (um)
    ctx: str = ""
    box: tuple = ()           # the context's placed box in the batch top (um)
    measured: float | None = None
    magic: list = field(default_factory=list)
    klayout: list = field(default_factory=list)
    context_problems: list = field(default_factory=list)


def spacing_batch(jobs: list[tuple[str, Path, Gap, float, str]], out: Path, top: str = "damage_drc",
                  grow=None) -> tuple[Path, list[DrcItem]]:
    """One GDS: per job (cell, its GDS, the gap, the gap to draw, a tag) a copy of the cell
    named <cell>__gap_<tag> with the gap drawn (grow(layout, cell, gap, target) draws it; by
    default A grows by Gap.strip), in the DRC gate's two-row context, contexts GAP apart."""
    grow = grow or (lambda ly, c, g, t: c.shapes(_layer(ly, g.layer)).insert(g.strip(t)) if g.strip(t).area() else None)
    ly = db.Layout()
    ly.dbu = tech.DBU
    kitly = db.Layout()
    kitly.read(str(kit.path("sc_gds")))
    topc = ly.create_cell(top)
    items, y = [], 0
    for cell, gds, g, target, tag in jobs:
        src, sc = _read(gds, cell)
        grow(src, sc, g, target)
        name = f"{cell}__gap_{tag}"
        c = ly.create_cell(name)
        c.copy_tree(sc)
        it = DrcItem(cell, name, g, target, ctx=f"ctx_{name}", measured=measure_gap(ly, c, g))
        ctx = context.place_context(ly, c, it.ctx, kitly=kitly)
        b = ctx.bbox()
        topc.insert(db.CellInstArray(ctx.cell_index(), db.Trans(-b.left, y - b.bottom)))
        it.box = (0.0, _um(y), _um(b.width()), _um(y + b.height()))
        y += b.height() + _u(GAP)
        items.append(it)
    out.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out))
    for it in items:
        it.context_problems = context.check_context(out, it.ctx, it.name)
    return out, items


def spacing_drc(gds: Path, top: str, items: list[DrcItem], run: Path) -> list:
    """Both decks once over the batch; each error to its item (Magic by place, KLayout by the
    cell it reports in, or by place); returns the errors that belong to no item."""
    m = drc.magic_drc(gds, top, run)
    k = drc.klayout_drc(gds, top, run)
    by_cell = {n: it for it in items for n in (it.name, it.ctx)}
    stray = []

    def place(where: str):
        nums = [float(v) for v in re.findall(r"-?\d+(?:\.\d+)?", where or "")]
        xs, ys = nums[0::2], nums[1::2]
        for it in items:
            x1, y1, x2, y2 = it.box
            if xs and all(x1 - 1 <= v <= x2 + 1 for v in xs) and all(y1 - 1 <= v <= y2 + 1 for v in ys):
                return it
        return None

    for rule, where in m.errors:
        it = place(where)
        (it.magic if it else stray).append(f"magic: {rule}")
    for (rule, where), c in zip(k.errors, k.cells):
        it = by_cell.get(c) or (place(where) if c == top else None)
        (it.klayout if it else stray).append(f"klayout: {rule}")
    return stray


def _short(rules: list[str]) -> str:
    n: dict[str, int] = {}
    for r in rules:
        n[r] = n.get(r, 0) + 1
    return "; ".join(f"{r[:60]} x{c}" for r, c in n.items()) or "0 errors"


def spacing_jobs(names: list[str], layers=WIRES) -> tuple[list[tuple], dict[str, str]]:
    """Per cell two jobs on its gap (find_gap): one grid step under the rule and at it; and
    the cells without such a gap, with the reason."""
    jobs, missing = [], {}
    for c in names:
        ly, cell = _read(paths.gds(c), c)
        try:
            g = find_gap(ly, cell, layers)
        except ViafingerError as e:
            missing[c] = str(e)
            continue
        r = tech.rule(g.rule)
        jobs += [(c, paths.gds(c), g, round(r - GRID, 4), "under"), (c, paths.gds(c), g, r, "at_rule")]
    return jobs, missing


@_reads("spacing")
def spacing_applied(under: DrcItem, exact: DrcItem) -> tuple[bool, str]:
    """The gaps read back from the batch as the rule - GRID and the rule (tech.rules()), both
    contexts as the DRC gate builds them."""
    g = under.gap
    rule = tech.rule(g.rule)
    applied = (under.measured is not None and abs(under.measured - (rule - GRID)) < 1e-6
               and exact.measured is not None and abs(exact.measured - rule) < 1e-6 and exact.gap == g
               and not under.context_problems and not exact.context_problems)
    what = (f"{g.describe()}; drawn {under.target:.3f} (measured {under.measured}) and, beside it, "
            f"{exact.target:.3f} (measured {exact.measured})"
            + ("; context: " + "; ".join(under.context_problems + exact.context_problems)
               if under.context_problems or exact.context_problems else ""))
    return applied, what


def spacing_judge(under: DrcItem, exact: DrcItem, stray: list) -> Outcome:
    """Applied: readback (spacing_applied).
    Caught: both decks flag the copy under the rule; the control: nothing at the rule and
    nothing outside the copies."""
    verdict = (f"under: {_short(under.magic)}; {_short(under.klayout)} | at the rule: "
               f"{_short(exact.magic + exact.klayout)}" + (f" | outside every copy: {_short(stray)}" if stray else ""))
    caught = bool(under.magic) and bool(under.klayout)
    control = (not exact.magic and not exact.klayout and not stray,
               f"at the rule or outside the copies: {_short(exact.magic + exact.klayout + stray)}")
    return _judge(under.cell, "spacing", readback("spacing", under, exact), caught, verdict, control)


def spacing_outcomes(names: list[str], d: Path) -> list[Outcome]:
    run = paths.run_dir("damage", "spacing")
    jobs, missing = spacing_jobs(names)
    out = [Outcome(c, "spacing", "NOT APPLIED", why) for c, why in missing.items()]
    if jobs:
        gds, items = spacing_batch(jobs, d / "spacing.gds")
        stray = spacing_drc(gds, "damage_drc", items, run)
        out += [spacing_judge(*[it for it in items if it.cell == c], stray) for c in names if c not in missing]
    return out


# ======================================================================== contact
@dataclass(frozen=True)
class Cut:
    layer: str         # licon | mcon | via
    box: db.Box
    lower: str         # poly | sd | li | met1
    upper: str

    def describe(self) -> str:
        return f"{self.layer} {_box_um(self.box)} ({self.lower}-{self.upper})"


def _without(ly: db.Layout, cell: db.Cell, layer: str, box: db.Box) -> tuple[db.Layout, db.Cell]:
    ly2 = ly.dup()
    c2 = ly2.cell(cell.name)
    sh = c2.shapes(_layer(ly2, layer))
    hit = [s for s in sh.each() if not s.is_text() and s.bbox() == box]
    for s in hit:
        sh.erase(s)
    return ly2, c2


def find_single_cut(ly: db.Layout, cell: db.Cell) -> tuple[Cut | None, str]:
    """A cut that alone joins a shape of an internal net on one layer to its shape on the next
    (a via, then an mcon, then a licon: the first whose loss splits the net in two pieces that
    both reach a device); (None, why) when the cell has none."""
    conn = Conn(ly, cell)
    internal = conn.internal()
    if not internal:
        named = sorted(n.name for n in conn.nets())
        return None, f"no internal net (every net is a pin or a supply: {', '.join(named)})"
    cands = []
    for net in internal:
        for cut, (lowers, upper) in CUTS.items():
            polys = list(conn.region(net, cut).each())
            ups = list(conn.region(net, upper).merged().each())
            for lower in lowers:
                downs = list(conn.region(net, lower).merged().each())
                joins: dict[tuple[int, int], list] = {}
                for p in polys:
                    rp = db.Region(p)
                    d = [k for k, q in enumerate(downs) if not db.Region(q).interacting(rp).is_empty()]
                    u = [k for k, q in enumerate(ups) if not db.Region(q).interacting(rp).is_empty()]
                    if len(d) == 1 and len(u) == 1:
                        joins.setdefault((d[0], u[0]), []).append(p)
                cands += [Cut(cut, ps[0].bbox(), lower, upper) for ps in joins.values() if len(ps) == 1]
    for c in sorted(cands, key=lambda c: (list(CUTS).index(c.layer), c.box.bottom, c.box.left)):
        ly2, c2 = _without(ly, cell, c.layer, c.box)
        ok, _ = _split(ly2, c2, [(c.lower, c.box.center()), (c.upper, c.box.center())])
        if ok:
            return c, ""
    return None, (f"no cut alone joins two layers of an internal net so that its loss splits the net "
                  f"({len(internal)} internal nets, {len(cands)} single cuts tried)")


def remove_cut(ly: db.Layout, cell: db.Cell, cut: Cut) -> tuple[db.Layout, db.Cell]:
    return _without(ly, cell, cut.layer, cut.box)


@_reads("contact")
def cut_applied(ly: db.Layout, cell: db.Cell, cut: Cut) -> tuple[bool, str]:
    left = db.Region(cell.begin_shapes_rec(_layer(ly, cut.layer))).interacting(db.Region(cut.box))
    if not left.is_empty():
        return False, f"{cut.describe()} still there"
    ok, why = _split(ly, cell, [(cut.lower, cut.box.center()), (cut.upper, cut.box.center())])
    return ok, f"the only {cut.lower}-{cut.upper} cut of an internal net, {cut.describe()}, removed: {why}"


# ======================================================================== wire cut
@dataclass(frozen=True)
class Slot:
    layer: str
    box: db.Box
    probes: tuple      # two points on the wire, one each side of the slot

    def describe(self) -> str:
        return f"{self.layer} slot {_box_um(self.box)}"


def find_slot(ly: db.Layout, cell: db.Cell) -> tuple[Slot | None, str]:
    """A slot across a wire of an internal net (one spacing rule long, clear of every cut) that
    splits the net in two pieces both on a device; (None, why) when there is none."""
    conn = Conn(ly, cell)
    internal = conn.internal()
    if not internal:
        named = sorted(n.name for n in conn.nets())
        return None, f"no internal net (every net is a pin or a supply: {', '.join(named)})"
    cuts = db.Region()
    for cut in CUTS:
        cuts += db.Region(cell.begin_shapes_rec(_layer(ly, cut)))
    tried = 0
    for net in internal:
        for layer in WIRES:
            s = _u(tech.rule(SPACED[layer]))
            g = _u(GRID)
            boxes = []
            for poly in conn.region(net, layer).merged().each():
                for mode in (db.Polygon.TD_htrapezoids, db.Polygon.TD_vtrapezoids):
                    boxes += [t.bbox() for t in poly.decompose_trapezoids(mode) if t.is_box()]
            for b in sorted(set(boxes), key=lambda b: (-max(b.width(), b.height()), b.bottom, b.left)):
                along_y = b.height() > b.width()
                length = b.height() if along_y else b.width()
                if length < s + 4 * g:
                    continue
                mid = ((b.bottom + b.top) // 2 if along_y else (b.left + b.right) // 2) // g * g
                lo, hi = mid - s // 2 // g * g, mid - s // 2 // g * g + s
                slot = db.Box(b.left, lo, b.right, hi) if along_y else db.Box(lo, b.bottom, hi, b.top)
                if not cuts.interacting(db.Region(slot.enlarged(g, g))).is_empty():
                    continue
                cx, cy = (b.left + b.right) // 2, (b.bottom + b.top) // 2
                probes = ((db.Point(cx, lo - g), db.Point(cx, hi + g)) if along_y
                          else (db.Point(lo - g, cy), db.Point(hi + g, cy)))
                tried += 1
                ly2, c2 = apply_slot(ly, cell, Slot(layer, slot, probes))
                ok, _ = _split(ly2, c2, [(layer, p) for p in probes])
                if ok:
                    return Slot(layer, slot, probes), ""
    return None, f"no wire of the {len(internal)} internal nets splits them when slotted ({tried} slots tried)"


def apply_slot(ly: db.Layout, cell: db.Cell, slot: Slot) -> tuple[db.Layout, db.Cell]:
    ly2 = ly.dup()
    c2 = ly2.cell(cell.name)
    sh = c2.shapes(_layer(ly2, slot.layer))
    cut = db.Region(slot.box)
    for s in [s for s in sh.each() if not s.is_text() and not db.Region(s.polygon).interacting(cut).is_empty()]:
        rest = db.Region(s.polygon) - cut
        sh.erase(s)
        sh.insert(rest)
    return ly2, c2


@_reads("cut")
def slot_applied(ly: db.Layout, cell: db.Cell, slot: Slot) -> tuple[bool, str]:
    left = db.Region(cell.begin_shapes_rec(_layer(ly, slot.layer))) & db.Region(slot.box)
    if not left.is_empty():
        return False, f"{slot.describe()}: {slot.layer} still there"
    ok, why = _split(ly, cell, [(slot.layer, p) for p in slot.probes])
    return ok, f"a wire of an internal net cut, {slot.describe()}: {why}"


# ======================================================================== swap
def symmetric(cell: str, a: str, b: str, cdl: Path | None = None, run: Path | None = None) -> bool:
    """netgen: is the CDL the same circuit with nets a and b trading places on every device?"""
    cdl = cdl or paths.cdl(cell)
    run = run or paths.run_dir("damage", f"{cell}_sym_{a}_{b}")
    sw = run / f"{cell}.{a}_{b}.cdl"
    sw.write_text(lvs.swap_nets(cdl.read_text(), a, b))
    return lvs.netgen_lvs(sw, cell, cdl, cell, run).match


def check_swap(cell: str, a: str, b: str, cdl: Path | None = None) -> None:
    """Refuse a pair the cell's topology is symmetric in (its swap would change nothing)."""
    ports = extract.subckt_ports(cdl or paths.cdl(cell), cell)
    for p in (a, b):
        if p not in ports:
            raise BadInput(f"{p} is not a port of {cell} (ports: {', '.join(ports)})")
    if a == b or symmetric(cell, a, b, cdl):
        raise BadInput(f"{cell} is symmetric in {a} and {b} (netgen matches its CDL against itself with the "
                       f"two swapped): swapping them changes nothing; refused")


def choose_pair(cell: str, cdl: Path | None = None) -> tuple[tuple[str, str] | None, str]:
    ins = cells.get(cell).inputs
    if len(ins) < 2:
        return None, "one input"
    sym = []
    for a, b in itertools.combinations(ins, 2):
        if symmetric(cell, a, b, cdl):
            sym.append((a, b))
            continue
        return (a, b), (f"symmetric pairs skipped: {', '.join('/'.join(p) for p in sym)}" if sym else "")
    return None, f"the topology is symmetric in every input pair ({', '.join('/'.join(p) for p in sym)})"


def _labels(ly: db.Layout, cell: db.Cell, layer: str) -> list[tuple[str, db.Point]]:
    return [(s.text_string, db.Point(s.text.x, s.text.y)) for s in cell.shapes(_layer(ly, layer)).each() if s.is_text()]


def swap_labels(ly: db.Layout, cell: db.Cell, a: str, b: str, layer: str = "li.label") -> tuple[db.Layout, db.Cell]:
    ly2 = ly.dup()
    c2 = ly2.cell(cell.name)
    sh = c2.shapes(_layer(ly2, layer))
    found = {t: [s for s in sh.each() if s.is_text() and s.text_string == t] for t in (a, b)}
    for t, hits in found.items():
        if len(hits) != 1:
            raise ViafingerError(f"{cell.name}: {len(hits)} labels {t!r} on {layer}, expected one")
    found[a][0].text_string, found[b][0].text_string = b, a
    return ly2, c2


@_reads("swap")
def swap_applied(ly0, c0, ly, cell, a: str, b: str, layer: str = "li.label") -> tuple[bool, str]:
    before, after = _labels(ly0, c0, layer), _labels(ly, cell, layer)
    pa = [p for t, p in before if t == a]
    pb = [p for t, p in before if t == b]
    qa = [p for t, p in after if t == a]
    qb = [p for t, p in after if t == b]
    ok = len(pa) == len(pb) == 1 and qa == pb and qb == pa
    return ok, (f"pin labels {a} and {b} traded ({a} now at ({_um(pb[0].x)}, {_um(pb[0].y)}), "
                f"{b} at ({_um(pa[0].x)}, {_um(pa[0].y)}))" if ok else f"labels {a}/{b} not traded")


# ======================================================================== LVS damages
def _lvs(gds: Path, cell: str, tag: str, cdl: Path | None = None, layout: Path | None = None) -> lvs.CellLvsResult:
    """The cell's LVS gate (lvs.cell_lvs: netgen and the port order) on a copy: the layout
    `gds` (extracted, or `layout` already extracted from it) against `cdl` (the hand CDL)."""
    return lvs.cell_lvs(cell, gds, cdl, paths.run_dir("damage", f"{cell}_{tag}"), layout)


def _lvs_verdict(r: lvs.LvsResult) -> str:
    return "LVS match" if r.match else "LVS mismatch: " + (r.problems[0][:140] if r.problems else "")


def _property_verdict(r: lvs.LvsResult) -> str:
    """netgen's property errors as 'w: 0.36 (layout) vs 0.360396 (reference)'; else _lvs_verdict."""
    pairs = [re.findall(r'\[\["(\w+)", "([^"]+)"\]\]', p) for p in r.problems if "property errors" in p]
    if r.match or not pairs or any(len(x) != 2 for x in pairs):
        return _lvs_verdict(r)
    return "LVS mismatch: property error " + "; ".join(
        f"{a[0]}: {a[1]} (layout) vs {b[1]} (reference)" for a, b in pairs)


def lvs_control(c: str) -> tuple[Path, tuple[bool, str]]:
    """The undamaged cell's LVS (the control of every LVS damage) and its Magic extraction."""
    run = paths.run_dir("damage", f"{c}_control")
    lay = extract.extract(paths.gds(c), c, run / f"{c}.ext.spice", mode="lvs")
    ctrl = lvs.cell_lvs(c, paths.gds(c), None, run, lay)
    return lay, (ctrl.match, f"the undamaged copy: {_lvs_verdict(ctrl)}")


def lvs_outcomes(c: str, d: Path) -> list[Outcome]:
    ly, cell = _read(paths.gds(c), c)
    lay, control = lvs_control(c)

    def contact():                       # the only contact of an internal node
        cut, why = find_single_cut(ly, cell)
        return (None, why) if cut is None else (
            (lambda: remove_cut(ly, cell, cut), lambda ly2, c2: readback("contact", ly2, c2, cut)), "")

    def swap():                          # two inputs the topology is not symmetric in
        pair, note = choose_pair(c)
        if pair is None:
            return None, note

        def applied(ly2, c2):
            a = readback("swap", ly, cell, ly2, c2, *pair)
            return dataclasses.replace(a, what=a.what + f"; not symmetric (netgen){'; ' + note if note else ''}")
        return (lambda: swap_labels(ly, cell, *pair), applied), ""

    def cut():                           # one internal node cut
        slot, why = find_slot(ly, cell)
        return (None, why) if slot is None else (
            (lambda: apply_slot(ly, cell, slot), lambda ly2, c2: readback("cut", ly2, c2, slot)), "")

    out = []
    for kind, find in (("contact", contact), ("swap", swap), ("cut", cut)):
        how, why = find()
        if how is None:
            out.append(Outcome(c, kind, "n/a", why))
            continue
        damage, applied = how
        ly2, _ = damage()
        gds = d / f"{c}.{kind}.gds"
        ly2.write(str(gds))
        r = _lvs(gds, c, kind)
        out.append(_judge(c, kind, applied(*_read(gds, c)), not r.match, _lvs_verdict(r), control))
    out += [cdl_outcome(c, d, kind, control, lay) for kind in ("cdl_w", "cdl_l", "cdl_ports")]
    return out


# ======================================================================== CDL (the LVS reference)
_DEVICE = re.compile(r"^\s*[XxMm]\S*\s")


def _param_re(p: str) -> re.Pattern:
    return re.compile(rf"(?<![\w.]){re.escape(p)}=(\S+)", re.I)


def _subckt_lines(lines: list[str], cell: str) -> tuple[list[int], list[list[int]]]:
    """Of `cell`'s .SUBCKT in CDL lines: the physical lines of its .SUBCKT line (with its '+'
    continuations) and of each device (an X or M line with its continuations), in order."""
    start = [k for k, ln in enumerate(lines) if ln.split()[:2] and ln.split()[0].upper() == ".SUBCKT"
             and ln.split()[1:2] == [cell]]
    if len(start) != 1:
        raise ViafingerError(f"{len(start)} .SUBCKT {cell} lines in the CDL")
    groups: list[list[int]] = []
    k = start[0]
    while k < len(lines) and not (lines[k].split()[:1] and lines[k].split()[0].upper() == ".ENDS"):
        s = lines[k].lstrip()
        if s.startswith("+") and groups:
            groups[-1].append(k)
        elif k == start[0] or _DEVICE.match(lines[k]):
            groups.append([k])
        elif s and not s.startswith("*"):
            groups.append([k])            # another statement: ends the one before
        k += 1
    head, devices = groups[0], [g for g in groups[1:] if _DEVICE.match(lines[g[0]])]
    return head, devices


def _param_at(lines: list[str], dev: list[int], p: str) -> tuple[int, re.Match]:
    hits = [(k, m) for k in dev for m in _param_re(p).finditer(lines[k])]
    if len(hits) != 1:
        raise ViafingerError(f"{lines[dev[0]].split()[0]}: {len(hits)} {p.upper()}= on the device line")
    return hits[0]


def _num(v: str) -> float:
    try:
        return float(v)
    except ValueError:
        raise ViafingerError(f"{v!r} is not a plain number (the CDL's W and L are in um)") from None


def _fmt(v: float) -> str:
    """A CDL value: to 1e-10 um, the nearest the CDL's um hold short of float noise."""
    return f"{v:.10f}".rstrip("0").rstrip(".")


def first_fet(text: str, cell: str) -> tuple[str, list[int]]:
    """The first FET line of `cell` in the CDL (a device line with W= and L=): its name and
    physical lines."""
    lines = text.splitlines()
    for dev in _subckt_lines(lines, cell)[1]:
        body = " ".join(lines[k] for k in dev)
        if _param_re("w").search(body) and _param_re("l").search(body):
            return lines[dev[0]].split()[0], dev
    raise ViafingerError(f"no FET line (W= and L=) in .SUBCKT {cell}")


def cdl_factors(p: str) -> tuple[float, float]:
    """The W (p "w") or L ("l") factors of the damage and of its control: 1 + PAST x tol and
    1 + INSIDE x tol, tol netgen's tolerance of p in our setup; netgen's measure
    2|a - b| / (a + b) of the first past tol, of the second not."""
    tol = lvs.tolerances()[p]
    past, inside = 1 + PAST * tol, 1 + INSIDE * tol
    if not lvs.netgen_delta(1.0, inside) <= tol < lvs.netgen_delta(1.0, past):
        raise ViafingerError(f"factors {past}, {inside} do not straddle netgen's {p} tolerance {tol}")
    return past, inside


def scale_param(text: str, cell: str, p: str, factor: float) -> tuple[str, str]:
    """The CDL text with the first FET line's W or L (p) times `factor`: (text, the device)."""
    lines = text.splitlines(keepends=True)
    name, dev = first_fet(text, cell)
    k, m = _param_at(lines, dev, p)
    lines[k] = lines[k][:m.start(1)] + _fmt(_num(m.group(1)) * factor) + lines[k][m.end(1):]
    return "".join(lines), name


def trade_ports(text: str, cell: str, a: str, b: str) -> str:
    """The CDL text with ports a and b trading places on `cell`'s .SUBCKT line (and its '+'
    lines); every other line as it was."""
    lines = text.splitlines(keepends=True)
    head, _ = _subckt_lines([ln.rstrip("\n") for ln in lines], cell)
    pat = re.compile(rf"(?<!\S)({re.escape(a)}|{re.escape(b)})(?!\S)")
    for i, k in enumerate(head):
        words = lines[k].split(None, 2) if i == 0 else None
        if i == 0 and len(words) == 3:            # .SUBCKT <cell> <ports...>: never the name
            pre = lines[k][:lines[k].index(words[1]) + len(words[1])]
            lines[k] = pre + pat.sub(lambda m: b if m.group(1) == a else a, lines[k][len(pre):])
        elif i:
            lines[k] = pat.sub(lambda m: b if m.group(1) == a else a, lines[k])
    return "".join(lines)


def _changed_lines(orig: str, copy: str) -> list[int] | None:
    a, b = orig.splitlines(), copy.splitlines()
    return None if len(a) != len(b) else [k for k, (x, y) in enumerate(zip(a, b)) if x != y]


def param_changed(orig: str, copy: str, cell: str, p: str, factor: float) -> tuple[bool, str]:
    """Read one copy back: exactly one line changed, the first FET line, on it only the value
    of p, now `factor` x the original (to 1e-9); with netgen's measure of the two values."""
    name, dev = first_fet(orig, cell)
    changed = _changed_lines(orig, copy)
    if changed is None:
        return False, "the copy has another number of lines"
    if len(changed) != 1 or changed[0] not in dev:
        return False, f"{len(changed)} lines changed (due: one, the {p.upper()} of {name}, the first FET line)"
    a, b = orig.splitlines(), copy.splitlines()
    (k, ma), (_, mb) = _param_at(a, dev, p), _param_at(b, dev, p)
    va, vb = _num(ma.group(1)), _num(mb.group(1))
    same_rest = a[k][:ma.start(1)] + a[k][ma.end(1):] == b[k][:mb.start(1)] + b[k][mb.end(1):]
    got = vb / va
    tol = lvs.tolerances()[p]
    dl = lvs.netgen_delta(va, vb)
    what = (f"{name} {p.upper()} {ma.group(1)} -> {mb.group(1)} um (x {got:.6f}; netgen's 2 abs(a-b)/(a+b) "
            f"{100 * dl:.4f} %, its tolerance {100 * tol:g} %: {'past' if dl > tol else 'inside'})")
    if not same_rest:
        return False, what + "; more than the value changed on the line"
    if abs(got - factor) > 1e-9 * factor:
        return False, what + f"; not x {factor:g}"
    return True, what


@_reads("cdl_w")
@_reads("cdl_l")
def cdl_param_applied(orig: str, past: str, inside: str, cell: str, p: str, f_past: float,
                      f_inside: float) -> tuple[bool, str]:
    """Both copies read back (param_changed): the damage at f_past, its control at f_inside."""
    ok1, w1 = param_changed(orig, past, cell, p, f_past)
    ok2, w2 = param_changed(orig, inside, cell, p, f_inside)
    return ok1 and ok2, f"{w1}; beside it (the control) {w2}"


@_reads("cdl_ports")
def ports_traded(orig: str, copy: str, cell: str, a: str, b: str) -> tuple[bool, str]:
    """Read the copy back: only the .SUBCKT line changed, on it ports a and b (two that differ)
    traded and every other port where it was."""
    po, pc = lvs.subckt_ports(orig, cell), lvs.subckt_ports(copy, cell)
    head, _ = _subckt_lines(orig.splitlines(), cell)
    changed = _changed_lines(orig, copy)
    what = f".SUBCKT {cell} {' '.join(po)} -> {' '.join(pc)}"
    if changed is None or not set(changed) <= set(head):
        return False, what + "; lines other than the .SUBCKT line changed"
    if a == b or a not in po or b not in po:
        return False, what + f"; {a} and {b} are not two ports"
    i, j = po.index(a), po.index(b)
    want = list(po)
    want[i], want[j] = b, a
    if pc != want or pc == po:
        return False, what + f"; not {a} and {b} traded"
    return True, f"ports {a} and {b} traded: {what}; every device line as it was"


def cdl_outcome(c: str, d: Path, kind: str, control: tuple[bool, str], layout: Path | None = None,
                change: float | None = None, pair: tuple[str, str] | None = None) -> Outcome:
    """One damage of the LVS reference (cdl_w, cdl_l, cdl_ports) on a copy of the hand CDL,
    the layout as drawn (`layout`: its extraction, made once), through the cell's LVS gate.
    `change`: the damage's relative W / L change (default PAST x tol); `pair`: the ports to
    trade (default the first input and the first output)."""
    text = paths.cdl(c).read_text()
    gds = paths.gds(c)
    if kind in CDL_PARAMS:
        p = CDL_PARAMS[kind]
        past, inside = cdl_factors(p)
        past = 1 + change if change is not None else past
        copies = {}
        for tag, f in (("past", past), ("inside", inside)):
            copies[tag] = d / f"{c}.{kind}_{tag}.cdl"
            copies[tag].write_text(scale_param(text, c, p, f)[0])
        applied = readback(kind, text, copies["past"].read_text(), copies["inside"].read_text(), c, p, past, inside)
        r = _lvs(gds, c, f"{kind}_past", copies["past"], layout)
        ri = _lvs(gds, c, f"{kind}_inside", copies["inside"], layout)
        inside_verdict = f"just inside (x {inside:g}): {_lvs_verdict(ri)}"
        return _judge(c, kind, applied, not r.netgen_match, f"{_property_verdict(r)}; {inside_verdict}",
                      (control[0] and ri.match, f"{control[1]}; {inside_verdict}"))
    if kind != "cdl_ports":
        raise ViafingerError(f"no CDL damage {kind!r}")
    cd = cells.get(c)
    a, b = pair or (cd.inputs[0], next(iter(cd.outputs)))
    copy = d / f"{c}.{kind}.cdl"
    copy.write_text(trade_ports(text, c, a, b))
    applied = readback(kind, text, copy.read_text(), c, a, b)
    r = _lvs(gds, c, kind, copy, layout)
    verdict = ("; ".join(r.port_problems) or "port order as declared") + \
        f"; netgen alone: {'match' if r.netgen_match else 'mismatch'}"
    return _judge(c, kind, applied, bool(r.port_problems), verdict, control)


# ======================================================================== LEF
def drawn_pin(gds: Path, cell: str, pin: str) -> db.Region:
    """The drawn li1 of a pin: the li1 under the li1 pin shape that carries its label and every
    li1 joined to it inside the cell (through mcon and met1, or licon and poly), as the LEF
    writes a pin's li1."""
    ly, c = _read(gds, cell)
    pins = _region(ly, c, "li.pin")
    at = [p for t, p in _labels(ly, c, "li.label") if t == pin]
    if len(at) != 1:
        raise ViafingerError(f"{cell}: {len(at)} labels {pin!r} on li.label")
    under = pins.interacting(db.Region(db.Box(at[0], at[0]).enlarged(1, 1)))
    r = {k: _region(ly, c, k) for k in ("li", "mcon", "met1", "licon", "poly")}
    net = {k: db.Region() for k in r}
    net["li"] = r["li"].interacting(under)
    while True:
        size = sum(v.count() for v in net.values())
        for a, b in (("li", "mcon"), ("mcon", "met1"), ("li", "licon"), ("licon", "poly")):
            net[b] = (net[b] + r[b].interacting(net[a])).merged()
            net[a] = (net[a] + r[a].interacting(net[b])).merged()
        if sum(v.count() for v in net.values()) == size:
            return (net["li"] + under).merged()


def _rect_line(r) -> str:
    return "RECT " + " ".join(f"{v:.3f}" for v in r) + " ;"


def move_lef_rect(text: str, cell: str, pin: str, by: tuple[float, float]) -> tuple[str, tuple, tuple]:
    """The LEF text with the first li1 RECT of `pin` moved by `by` um: (text, old, new)."""
    from ..views import lef
    m = lef.parse_lef(text).get(cell)
    if m is None or pin not in m["pins"] or not m["pins"][pin]["ports"].get("li1"):
        raise ViafingerError(f"no li1 port of pin {pin} of {cell} in the LEF")
    old = m["pins"][pin]["ports"]["li1"][0]
    new = (old[0] + by[0], old[1] + by[1], old[2] + by[0], old[3] + by[1])
    blk = re.search(rf"^  PIN {re.escape(pin)}\n.*?^  END {re.escape(pin)}\n", text, re.M | re.S)
    line = _rect_line(old)
    if blk is None or line not in blk.group(0):
        raise ViafingerError(f"{cell}: {line!r} not found in PIN {pin}")
    body = blk.group(0).replace(line, _rect_line(new), 1)
    return text[:blk.start()] + body + text[blk.end():], old, new


@_reads("lef_pin")
def lef_rect_off(gds: Path, cell: str, pin: str, text: str, old: tuple) -> tuple[bool, str]:
    """Read the copy back: exactly one RECT of the pin no longer lies on the drawn pin shape
    (its area outside the shape; every RECT the GDS gives lies on it)."""
    from ..views import lef
    shape = drawn_pin(gds, cell, pin)
    rects = lef.parse_lef(text)[cell]["pins"][pin]["ports"].get("li1", [])
    off = []
    for r in rects:
        b = db.Box(_u(r[0]), _u(r[1]), _u(r[2]), _u(r[3]))
        outside = (db.Region(b) - shape).area()
        if outside:
            off.append((r, outside * tech.DBU ** 2))
    if len(off) != 1:
        return False, f"{len(off)} RECTs of pin {pin} off the drawn shape"
    r, area = off[0]
    return True, (f"pin {pin}: RECT {old} moved to {tuple(round(v, 3) for v in r)}, "
                  f"{area:.6f} um2 of it off the drawn li1 pin shape")


def lef_move(gds: Path, cell: str, pin: str, rect: tuple) -> tuple[float, float] | None:
    """The first one-grid move (+x, -x, +y, -y) that takes `rect` partly off the pin's drawn shape."""
    shape = drawn_pin(gds, cell, pin)
    for dx, dy in ((GRID, 0), (-GRID, 0), (0, GRID), (0, -GRID)):
        b = db.Box(_u(rect[0] + dx), _u(rect[1] + dy), _u(rect[2] + dx), _u(rect[3] + dy))
        if not (db.Region(b) - shape).is_empty():
            return dx, dy
    return None


def lef_outcome(c: str, d: Path, by: tuple[float, float] | None = None) -> Outcome:
    """The first signal pin's first li1 RECT moved by `by` (default: lef_move) in a copy of the
    committed LEF; the copy against the GDS (lef.check_against_gds), and the committed LEF too."""
    from ..views import lef
    gds, committed = paths.gds(c), paths.lef(c)
    if not committed.exists():
        raise ViafingerError(f"{committed} is missing: run `make lef`")
    text = committed.read_text()
    cd = cells.get(c)
    if not cd.inputs + tuple(cd.outputs):
        return Outcome(c, "lef_pin", "n/a", "no signal pin")
    pin = (cd.inputs + tuple(cd.outputs))[0]
    old = lef.parse_lef(text)[c]["pins"][pin]["ports"]["li1"][0]
    by = by if by is not None else lef_move(gds, c, pin, old)
    if by is None:
        return Outcome(c, "lef_pin", "NOT APPLIED", f"no one-grid move takes pin {pin}'s RECT off its shape")
    new_text, old, _ = move_lef_rect(text, c, pin, by)
    out = d / f"{c}.lef"
    out.write_text(new_text)
    problems = lef.check_against_gds(out.read_text(), c, gds)
    ctrl = lef.check_against_gds(text, c, gds)
    return _judge(c, "lef_pin", readback("lef_pin", gds, c, pin, out.read_text(), old), bool(problems),
                  f"LEF check against the GDS: {len(problems)} differing lines ({'; '.join(problems[:2])})",
                  (not ctrl, f"the committed LEF: {'; '.join(ctrl[:2])}"))


# ======================================================================== Liberty
@dataclass(frozen=True)
class WorstArc:
    cell: str
    output: str
    related_pin: str
    sense: str
    table: str            # cell_rise | cell_fall
    point: tuple          # (index_1, index_2) of the table's largest value
    value: float

    def describe(self) -> str:
        return (f"{self.table} of {self.related_pin}->{self.output} {self.sense} "
                f"(largest delay {self.value:.4f} ns at {list(self.point)})")


def worst_arc(lib, cell: str) -> WorstArc | None:
    """The timing table holding the cell's largest delay, read with views.liberty (None: the
    cell has no timing table)."""
    from ..views import liberty
    cg = lib.find("cell", cell)
    if len(cg) != 1:
        raise ViafingerError(f"the Liberty has {len(cg)} cells {cell}")
    best = None
    for pin in cg[0].find("pin"):
        for t in pin.find("timing"):
            for q in ("cell_rise", "cell_fall"):
                for g in t.find(q):
                    tab = liberty.table(g)
                    for a, row in enumerate(tab.values):
                        for b, v in enumerate(row):
                            if best is None or v > best.value:
                                best = WorstArc(cell, pin.args[0], t.attrs["related_pin"], t.attrs["timing_sense"],
                                                q, (a, b), v)
    return best


def halve(text: str, arc: WorstArc, factor: float = 0.5) -> str:
    """The Liberty text with `arc`'s table times `factor` (the values only)."""
    from ..views.liberty import group_spans, num
    (c0, c1), = group_spans(text, rf'\bcell\s*\("{re.escape(arc.cell)}"\)\s*\{{')
    (p0, p1), = group_spans(text, rf'\bpin\s*\("{re.escape(arc.output)}"\)\s*\{{', c0 + 1, c1)
    groups = [(a, b) for a, b in group_spans(text, r"\btiming\s*\(\s*\)\s*\{", p0 + 1, p1)
              if re.search(rf'related_pin\s*:\s*"{re.escape(arc.related_pin)}"', text[a:b])
              and re.search(rf'timing_sense\s*:\s*"{re.escape(arc.sense)}"', text[a:b])]
    if len(groups) != 1:
        raise ViafingerError(f"{len(groups)} timing groups {arc.related_pin}->{arc.output} {arc.sense} in {arc.cell}")
    (t0, t1), = group_spans(text, rf"\b{arc.table}\s*\(", groups[0][0] + 1, groups[0][1])
    body = text[t0:t1]
    m = re.search(r"values\s*\((.*?)\);", body, re.S)
    vals = re.sub(r"-?\d[\d.eE+-]*", lambda x: num(float(x.group()) * factor), m.group(1))
    body = body[:m.start(1)] + vals + body[m.end(1):]
    return text[:t0] + body + text[t1:]


@_reads("liberty_delay")
def halved_applied(real: Path, copy: Path, arc: WorstArc, factor: float = 0.5) -> tuple[bool, str]:
    """Read both back (views.liberty): the arc's table is `factor` x the committed one (to 7
    significant digits), every other table and attribute of the library unchanged."""
    from ..views import liberty
    a, b = liberty.read(real), liberty.read(copy)

    def tables(lib):
        out = {}
        for cg in lib.find("cell"):
            for pin in cg.find("pin"):
                for k, t in enumerate(pin.find("timing")):
                    for g in t.groups:
                        if "values" in g.complex:
                            out[(cg.args[0], pin.args[0], t.attrs.get("related_pin"), t.attrs.get("timing_sense"),
                                 k, g.kind)] = liberty.table(g).values
        return out

    ta, tb = tables(a), tables(b)
    key = [k for k in ta if k[:4] == (arc.cell, arc.output, arc.related_pin, arc.sense) and k[5] == arc.table]
    if len(key) != 1 or set(ta) != set(tb):
        return False, "the table is not found once in both"
    changed = [k for k in ta if ta[k] != tb[k]]
    old, new = ta[key[0]], tb[key[0]]
    halved = all(abs(y - factor * x) <= 5e-7 * abs(x) + 1e-12 for ro, rn in zip(old, new) for x, y in zip(ro, rn))
    word = "halved" if factor == 0.5 else f"times {factor}"
    if changed != key or not halved or old == new:
        return False, f"{len(changed)} tables changed, {word if halved else 'not ' + word}"
    i, j = arc.point
    return True, f"{arc.describe()} {word}: {old[i][j]:.6g} -> {new[i][j]:.6g} ns, every other table unchanged"


def _bench():
    import importlib.util
    spec_ = importlib.util.spec_from_file_location("viafinger_benchload", paths.TESTS / "benchload.py")
    mod = importlib.util.module_from_spec(spec_)
    spec_.loader.exec_module(mod)
    return mod.load()[0]


def _committed_liberty() -> tuple[dict, Path]:
    from .. import spec
    ck = spec.corner(LIB_CORNER)
    real = paths.liberty(ck["name"])
    if not real.exists():
        raise ViafingerError(f"{real} is missing: run `make liberty`")
    return ck, real


def liberty_arcs(names: list[str]) -> dict[str, WorstArc]:
    from ..views import liberty
    ck, real = _committed_liberty()
    for c in names:
        if not paths.extracted(c, ck["key"]).exists():
            raise ViafingerError(f"{paths.extracted(c, ck['key'])} is missing: run `make extract`")
    lib = liberty.read(real)
    return {c: worst_arc(lib, c) for c in names}


def liberty_sim(arcs: dict[str, WorstArc]):
    """The bench on every cell's worst arc at its point, in one ngspice session: (bench, the
    bench's Arc per cell, the simulation)."""
    ck, real = _committed_liberty()
    bench = _bench()
    sel = {c: bench.Arc(c, a.output, a.related_pin, a.sense, (a.point,)) for c, a in arcs.items()}
    return bench, sel, bench.simulate_arcs(ck["key"], real, list(sel.values()))


def liberty_judge(c: str, arc: WorstArc, bench, sel, sim, copy: Path, factor: float = 0.5) -> Outcome:
    """The copy (arc's table x factor) and the committed Liberty against the bench's simulation."""
    _, real = _committed_liberty()
    copy.write_text(halve(real.read_text(), arc, factor))
    ctrl = [r for r in bench.compare_arcs(sim, real, [sel[c]]) if not r.ok]
    rows = bench.compare_arcs(sim, copy, [sel[c]])
    hit = [r for r in rows if not r.ok and r.entry == arc.table]
    bad = hit[0] if hit else next((r for r in rows if not r.ok), None)
    verdict = f"bench: {bad}" if bad else f"bench: {len(rows)} rows ok"
    return _judge(c, "liberty_delay", readback("liberty_delay", real, copy, arc, factor), bool(hit), verdict,
                  (not ctrl, "the committed Liberty: " + "; ".join(map(str, ctrl[:2]))))


def liberty_outcomes(names: list[str], d: Path) -> list[Outcome]:
    arcs = liberty_arcs(names)
    out = [Outcome(c, "liberty_delay", "n/a", "no timing table in the Liberty") for c, a in arcs.items() if a is None]
    arcs = {c: a for c, a in arcs.items() if a is not None}
    if arcs:
        bench, sel, sim = liberty_sim(arcs)
        _, real = _committed_liberty()
        out += [liberty_judge(c, arcs[c], bench, sel, sim, d / f"{c}.{real.name}") for c in arcs]
    return out


# ======================================================================== the run
def run(names: list[str] | None = None) -> list[Outcome]:
    """Every damage on every cell in `names` (default: the registry); the ngspice session of
    the Liberty damages runs beside the layout damages (two workers)."""
    from concurrent.futures import ThreadPoolExecutor
    names = names or cells.names()
    for n in names:
        cells.get(n)
    kit.check()
    ck, _ = _committed_liberty()
    for n in names:
        for f, make in ((paths.gds(n), "gds"), (paths.extracted(n, ck["key"]), "extract"), (paths.lef(n), "lef")):
            if not f.exists():
                raise ViafingerError(f"{f} is missing: run `make {make}` first")
    d = out_dir()
    d.mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(max_workers=2) as ex:
        lib = ex.submit(liberty_outcomes, names, d)
        res = spacing_outcomes(names, d)
        for c in names:
            res += lvs_outcomes(c, d)
            res.append(lef_outcome(c, d))
        res += lib.result()
    res += missing(res, names)
    order = {k: i for i, k in enumerate(DAMAGES)}
    return sorted(res, key=lambda o: (names.index(o.cell), order[o.damage]))


def missing(outcomes: list[Outcome], names: list[str]) -> list[Outcome]:
    """A MISSING outcome (not ok) for every cell and damage that has none."""
    have = {(o.cell, o.damage) for o in outcomes}
    return [Outcome(c, k, "MISSING", "no outcome for this damage") for c in names for k in DAMAGES
            if (c, k) not in have]


def table(outcomes: list[Outcome]) -> str:
    names = list(dict.fromkeys(o.cell for o in outcomes))
    by = {(o.cell, o.damage): o for o in outcomes}
    lines = ["| cell | " + " | ".join(DAMAGES) + " |", "|---" * (len(DAMAGES) + 1) + "|"]
    for c in names:
        lines.append(f"| {c} | " + " | ".join(by[(c, k)].status if (c, k) in by else "-" for k in DAMAGES) + " |")
    lines += ["", "| cell | damage | caught | the damage, measured on the copy | the gate |", "|---|---|---|---|---|"]
    for o in outcomes:
        lines.append(f"| {o.cell} | {o.damage} | {o.status} | {o.what.replace('|', '/')} | "
                     f"{o.verdict.replace('|', '/')} |")
    return "\n".join(lines) + "\n"


def write_report(outcomes: list[Outcome]) -> Path:
    p = out_dir() / "damage.md"
    p.parent.mkdir(parents=True, exist_ok=True)
    bad = [o for o in outcomes if not o.ok]
    p.write_text("# Damaged copies of every cell (python -m viafinger damage)\n\n" + table(outcomes)
                 + f"\n{len(outcomes)} damages, {len(bad)} not caught, not applied or with a failed control.\n")
    return p
