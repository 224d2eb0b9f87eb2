"""The abutment array: every library cell beside every library cell and beside kit cells,
in two tapped rows (the upper one flipped, sharing the VPWR rail), for Magic drc(full)
and the kit's KLayout deck.

Built from the cell registry (`cells.names()`), so a new cell joins without edits.

Orientation.  A cell in a row is placed N or FN (mirrored about its own y axis); the row
above repeats the row below flipped (FS, S), as in the one-cell context (context.py).
What two abutting cells show each other is one *side* (L or R edge of the cell as drawn)
of each: a N shows its R side to its right neighbour, a FN its L side.  A placement and
its mirror image are the same check for the (isotropic) decks: `a N | b N` is the mirror
of `b FN | a FN`.  So "a beside b, each N or FN" has one distinct case per unordered pair
of sides {(a, s), (b, t)}: n(2n + 1) cases for n cells (4n^2 ordered orientation pairs,
each equal to its mirror image).

Library part: an Euler circuit through the directed graph whose vertices are (cell, N/FN)
and whose edges are one representative of each such case --
  every (a N -> b N)                       n^2      (a's R side against b's L side)
  (c_i N -> c_j FN) for i <= j             n(n+1)/2 (R against R)
  (c_j FN -> c_i N) for i <= j             n(n+1)/2 (L against L)
-- is balanced at every vertex and connected, so one row walks every case exactly once:
2n^2 + n + 1 cells.

Kit part: for each kit neighbour K, K c_1 K c_2 ... K c_n K with the cells N, then the
same with the cells FN: each library cell has K on its left and on its right, with both of
its sides and both of K's (4n + 1 cells per kit neighbour).

Latch-up.  Magic's sky130A tech (cifoutput style drc, drc(full) rules LU.2/LU.3) grows the
tap contacts (psc / nsc) by a fixed distance (`grow` steps of templayers ptap_reach /
ntap_reach) and flags any n- (p-) diffusion outside that reach.  `lu_reach()` reads that
distance from the tech file; taps (tapvpwrvgnd_1, at both ends of each row) are put in
wherever the next cell's diffusion could otherwise not be reached from a tap on either
side.  A tap put between two cells would lose their abutment, so the cell left of the tap
is placed again right of it.
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from .. import cells, kit, paths, tech
from ..errors import BadInput, ViafingerError
from ..template import H
from . import context

TAP = context.TAP
KIT_PREFIX = "sky130_fd_sc_hd__"
KIT_NEIGHBOURS = tuple(KIT_PREFIX + n for n in ("inv_1", "fa_1", "xor2_1", "fill_1"))
TOP = "viafinger_hd_array"


def default_out() -> Path:
    return paths.BUILD / "array" / f"{TOP}.gds"


@dataclass(frozen=True)
class Slot:
    name: str
    mirror: bool = False     # FN in row 0, S in the flipped row 1

    def __str__(self) -> str:
        return f"{self.name}{' FN' if self.mirror else ''}"


# ---------------------------------------------------------------- latch-up reach (Magic tech)

@dataclass(frozen=True)
class LuReach:
    ptap: float        # um, ptap contact (psc) grown by this much reaches n-diffusion (LU.2)
    ntap: float        # um, ntap contact (nsc) ... p-diffusion (LU.3)
    source: str        # where it was read

    @property
    def grow(self) -> float:
        return min(self.ptap, self.ntap)


def lu_reach(tech_file: Path | None = None) -> LuReach:
    """The latch-up reach of a tap contact, read from Magic's tech file: the sum of the
    `grow` steps of templayers ptap_reach and ntap_reach in cifoutput style drc (units from
    that style's scalefactor line, which must say nanometers)."""
    tech_file = tech_file or kit.path("magic_tech")
    text = tech_file.read_text()
    m = re.search(r"^\s*style\s+drc\s*$(.*?)^\s*style\s", text, re.S | re.M)
    if not m:
        raise ViafingerError(f"no cifoutput style drc in {tech_file}")
    style = m.group(1)
    sf = re.search(r"^\s*scalefactor\s+\d+\s+(\w+)", style, re.M)
    if not sf or sf.group(1) != "nanometers":
        raise ViafingerError(f"cifoutput style drc in {tech_file}: scalefactor not in nanometers")
    out = {}
    for name in ("ptap_reach", "ntap_reach"):
        b = re.search(rf"^\s*templayer\s+{name}\b(.*?)^\s*templayer\s", style, re.S | re.M)
        if not b:
            raise ViafingerError(f"no templayer {name} in cifoutput style drc of {tech_file}")
        grows = [int(g) for g in re.findall(r"^\s*grow\s+(\d+)", b.group(1), re.M)]
        if not grows:
            raise ViafingerError(f"templayer {name} in {tech_file} has no grow steps")
        out[name] = sum(grows) / 1000.0
    return LuReach(out["ptap_reach"], out["ntap_reach"], f"{tech_file} (cifoutput style drc, templayers ptap_reach/ntap_reach)")


# ---------------------------------------------------------------- the sequences

def library_sequence(names: list[str]) -> list[Slot]:
    """One row through every side-against-side case of the library cells (module doc)."""
    n = len(names)
    out: dict[tuple[int, bool], list[tuple[int, bool]]] = {(i, m): [] for i in range(n) for m in (False, True)}
    for i in range(n):
        for j in range(n):
            out[(i, False)].append((j, False))           # a N -> b N
    for i in range(n):
        for j in range(i, n):
            out[(i, False)].append((j, True))            # c_i N -> c_j FN
            out[(j, True)].append((i, False))            # c_j FN -> c_i N
    for v in out:                                        # Hierholzer pops from the end:
        out[v].reverse()                                 # walk each list in the order built
    # Hierholzer (iterative), deterministic
    stack, circuit = [(0, False)], []
    while stack:
        v = stack[-1]
        if out[v]:
            stack.append(out[v].pop())
        else:
            circuit.append(stack.pop())
    circuit.reverse()
    want = 2 * n * n + n + 1
    if len(circuit) != want:
        raise ViafingerError(f"library sequence has {len(circuit)} cells, expected {want} (graph not Eulerian)")
    return [Slot(names[i], m) for i, m in circuit]


def kit_sequence(names: list[str], kit_neighbours: tuple[str, ...]) -> list[Slot]:
    """K c_1 K ... c_n K (cells N), then c_1 K ... c_n K (cells FN), for each kit neighbour K."""
    seq: list[Slot] = []
    for k in kit_neighbours:
        seq.append(Slot(k))
        for mirror in (False, True):
            for c in names:
                seq += [Slot(c, mirror), Slot(k)]
    return seq


# ---------------------------------------------------------------- placement

@dataclass
class ArrayInfo:
    gds: Path
    top: str
    cells: list[str]
    kit_neighbours: tuple[str, ...]
    row: list[Slot]          # row 0 left to right (row 1 is the same, flipped)
    width: float             # um
    height: float            # um
    reach: LuReach

    @property
    def instances(self) -> int:
        return 2 * len(self.row)

    def summary(self) -> str:
        taps = sum(1 for s in self.row if s.name == TAP)
        return (f"{self.top}: {len(self.cells)} library cells, {self.instances} instances "
                f"({len(self.row)} per row, {taps} taps per row), "
                f"{self.width:.2f} x {self.height:.2f} um; tap reach {self.reach.grow:.3f} um "
                f"from the tap contact edge (Magic tech LU.2/LU.3)")


def _x_extent(ly: db.Layout, c: db.Cell, layers: tuple[str, ...]) -> tuple[int, int] | None:
    """The x extent of a cell's shapes on `layers` (in the cell's own box frame), or None."""
    bb = db.Box()
    for name in layers:
        li = ly.find_layer(*tech.LAYERS[name])
        if li is not None:
            bb += c.bbox_per_layer(li)
    if bb.empty():
        return None
    b0 = context.cell_box(ly, c)
    return bb.left - b0.left, bb.right - b0.left


def _tap_contacts(ly: db.Layout, tapc: db.Cell) -> tuple[int, int]:
    """x extent (box frame) of the tap cell's contacts on tap: what LU grows from."""
    lic, tap = ly.find_layer(*tech.LAYERS["licon"]), ly.find_layer(*tech.LAYERS["tap"])
    taps = db.Region(tapc.begin_shapes_rec(tap))
    cont = db.Region(tapc.begin_shapes_rec(lic)) & taps
    if cont.is_empty():
        raise ViafingerError(f"{tapc.name} has no contact on tap")
    b0 = context.cell_box(ly, tapc)
    return cont.bbox().left - b0.left, cont.bbox().right - b0.left


def place_taps(seq: list[Slot], widths: dict[str, int], diff: dict[str, tuple[int, int] | None],
               tap_contact: tuple[int, int], grow: int) -> list[Slot]:
    """The row: a tap, seq with taps put in where latch-up needs them, a tap (all in dbu).

    A tap at x reaches diffusion in [x + c0 - grow, x + c1 + grow] (c0, c1 its contacts'
    x extent).  Cells are added left to right while some tap put right after them could
    still reach every diffusion the last tap does not; else a tap goes in first, and the
    cell before it is repeated after it, so the pair it had with the next cell is kept."""
    c0, c1 = tap_contact
    tw = widths[TAP]
    row = [Slot(TAP)]
    x = tw
    reach_right = c1 + grow              # the last tap's reach
    deadline = None                      # leftmost diffusion the last tap does not reach

    def fits(slot: Slot, x: int, deadline):
        d = diff[slot.name]
        if d is not None:
            lo, hi = x + d[0], x + d[1]
            if slot.mirror:
                lo, hi = x + widths[slot.name] - d[1], x + widths[slot.name] - d[0]
            if hi > reach_right:
                first = max(lo, reach_right)
                deadline = first if deadline is None else min(deadline, first)
        nxt = x + widths[slot.name]      # the earliest next tap
        return (deadline is None or nxt + c0 - grow <= deadline), deadline

    fresh = False                        # a tap was just put in before seq[i]
    i = 0
    while i < len(seq):
        s = seq[i]
        ok, d2 = fits(s, x, deadline)
        if ok:
            row.append(s)
            x += widths[s.name]
            deadline = d2
            i += 1
            fresh = False
            continue
        if fresh or row[-1].name == TAP:
            raise ViafingerError(f"{row[-1]} and {s} are too wide to be reached from the taps either side")
        # a tap here; the cell before it again after it
        row.append(Slot(TAP))
        reach_right = x + c1 + grow
        x += tw
        prev = row[-2]
        _, deadline = fits(prev, x, None)
        row.append(prev)
        x += widths[prev.name]
        fresh = True
    if deadline is not None and x + c0 - grow > deadline:
        raise ViafingerError("internal: the last tap does not reach the row's last cells")
    row.append(Slot(TAP))
    return row


def _check_inputs(names: list[str] | None, kit_neighbours, out: Path,
                  make_folder: bool) -> tuple[list[str], tuple[str, ...]]:
    names = cells.names() if names is None else list(names)
    if not names:
        raise BadInput("no library cells to array: the cell registry is empty; nothing was written")
    seen = set()
    for n in names:
        cells.get(n)                                     # unknown names fail here
        if n in seen:
            raise BadInput(f"cell {n} given twice")
        seen.add(n)
    kit_neighbours = tuple(kit_neighbours)
    if not kit_neighbours:
        raise BadInput("no kit neighbours given")
    for k in kit_neighbours:
        if not k.startswith(KIT_PREFIX):
            raise BadInput(f"kit neighbour {k!r} is not a {KIT_PREFIX}* cell")
        if kit_neighbours.count(k) > 1:
            raise BadInput(f"kit neighbour {k} given twice")
    out = Path(out)
    if out.suffix.lower() != ".gds":
        raise BadInput(f"output {out} must end in .gds")
    if not make_folder and not out.parent.is_dir():
        raise BadInput(f"output folder {out.parent} does not exist; nothing was written")
    return names, kit_neighbours


def make_array(out: Path, names: list[str] | None = None,
               kit_neighbours: tuple[str, ...] = KIT_NEIGHBOURS, top: str = TOP,
               make_folder: bool = False) -> ArrayInfo:
    """Write the abutment array of `names` (default: every registered cell) to `out`.
    Every input is checked before anything is written; out's folder must exist unless
    make_folder (the command line's default output)."""
    names, kit_neighbours = _check_inputs(names, kit_neighbours, out, make_folder)
    reach = lu_reach()
    ly = db.Layout()
    ly.dbu = tech.DBU
    kitly = db.Layout()
    kitly.read(str(kit.path("sc_gds")))
    have = {c.name for c in kitly.each_cell()}
    for k in kit_neighbours + (TAP,):
        if k not in have:
            raise BadInput(f"kit neighbour {k!r} is not in the kit GDS {kit.path('sc_gds')}; nothing was written")
    for n in names:
        if not paths.gds(n).exists():
            raise ViafingerError(f"no GDS of {n} at {paths.gds(n)}: run `make gds` first; nothing was written")
    lib: dict[str, db.Cell] = {}
    for n in names:
        src = db.Layout()
        src.read(str(paths.gds(n)))
        if not src.has_cell(n):
            raise ViafingerError(f"cell {n} not found in {paths.gds(n)}")
        lib[n] = context._copy_cell(ly, src, n)
    for k in kit_neighbours + (TAP,):
        lib[k] = context._copy_cell(ly, kitly, k)
    boxes = {n: context.cell_box(ly, c) for n, c in lib.items()}
    for n, b in boxes.items():
        if b.height() != round(H / tech.DBU):
            raise ViafingerError(f"{n} is {b.height() * tech.DBU:.3f} um tall, not the row height {H}")
    widths = {n: b.width() for n, b in boxes.items()}
    diff = {n: _x_extent(ly, c, ("diff",)) for n, c in lib.items()}
    seq = library_sequence(names) + kit_sequence(names, kit_neighbours)
    row = place_taps(seq, widths, diff, _tap_contacts(ly, lib[TAP]), round(reach.grow / tech.DBU))
    tc = ly.create_cell(top)
    for flip_row in (False, True):
        x = 0
        for s in row:
            tc.insert(db.CellInstArray(lib[s.name].cell_index(),
                                       context.placement(boxes[s.name], x, flip_row, s.mirror)))
            x += widths[s.name]
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out))
    return ArrayInfo(Path(out), top, names, kit_neighbours, row, x * tech.DBU, 2 * H, reach)


def run_drc(gds: Path, top: str, run: Path | None = None):
    """Magic drc(full) (box grown 2 um) and the kit's KLayout deck on the array; each result
    with its wall time in seconds (`.seconds`)."""
    import time
    from . import drc
    gds = Path(gds).resolve()             # Magic and KLayout run inside `run`
    run = (run or paths.run_dir("array", top)).resolve()
    t0 = time.monotonic()
    m = drc.magic_drc(gds, top, run)
    m.seconds = time.monotonic() - t0
    t0 = time.monotonic()
    k = drc.klayout_drc(gds, top, run)
    k.seconds = time.monotonic() - t0
    return m, k
