"""Pin access per cell and pin, ours beside the nearest kit cell's, as OpenROAD's detailed
router finds it (pin_access), and the met1 each cell takes from the router.

Access points: every cell (ours and each one's kit equivalent) is placed once per run, in
the orientations R0 and MY (an FS row's MX and R180 meet the same tracks mirrored in y) and
at every site offset against the met1/met2 tracks (the period of 0.46 um sites against the tracks' x pitches: 17 on sky130hd), every
signal pin on a net of its own; OpenROAD's `pin_access` then keeps the access points the
detailed router may use (pinaccess.tcl prints them). Per pin:

* aps: the access points, the least over the placements;
* usable: of those, the ones that can be used when every pin of the cell is connected: an
  access point counts where one access point of each other pin can be chosen so that no two
  of the chosen access vias (the tech LEF's li1-met1 via, either orientation of its met1
  landing) are closer than met1.space on met1 or mcon.space between their cuts (a search
  over the cell's pins); the least over the placements.

The comparison: a pin of ours with fewer usable access points than the kit cell's worst pin
(the least usable over its pins) is short (pin_short()); it is a row of UNMET.md until it is not.

Each cell's counts at every placement are recorded with the key of what they depend on
(key_parts(), SHA-256 per part, the key the first 16 hex digits over them; each part's digest
recorded so that a stale key names what changed):

* lef: the cell's own LEF: our cell's LEF file (views/lef/<cell>.lef), a kit cell's MACRO in the
  kit LEF;
* platform: the tech LEF (layers, sites, the access via), the kit LEF's text before its first
  MACRO (every run reads the kit LEF), the platform's make_tracks.tcl;
* openroad: OpenROAD's version line (`openroad -version`: "26Q2"; the binary beyond its version
  line is not keyed: the canary below runs it);
* script: pinaccess.tcl and place_cells.tcl, the functions of this module a count goes through
  (COUNTING) and of block.py (BLOCK_COUNTING), read from the files as they are now;
* parameters: the placements (ORIENTS x every site offset), the access via, the site width and
  row height, met1.space and mcon.space (usable()).

The kit cells' counts are the committed fixture tests/fixtures/pinaccess_kit.json (`make
kit-fixtures`: python -m viafinger.signoff.pinaccess --kit-fixture), ours the committed record
tests/fixtures/pinaccess_ours.json (`make lib`: --ours, after the LEFs are written), both written
by write_record(), which simulates only the cells whose key changed (--full: all) and keeps the
others' counts; each cell records the run that made its counts (command, tree, OpenROAD, cores).
Pin access is per instance (the same points with or without other cells in the row), so cells
recorded apart are used together. In make test (tests/test_pinaccess.py):

* the kit cells come from the fixture; a kit cell whose key is not today's is an error naming
  the cell, the parts that changed and the command (kit_fixture());
* our cells come from the record where their key is today's; any other (its LEF changed, the
  record missing or garbled) is simulated there and then from its LEF at every placement
  (ours_counts()), so the gate always judges today's LEF; and a record that is not current for
  every cell fails its own test, naming the cell, what changed and `make lib`;
* the canary, CANARY (our inv_1 and the kit's inv_1), is simulated at every placement every
  time and must equal both records at each placement and pin (canary_problems()): a broken or
  changed OpenROAD fails CI instead of passing on records;
* KIT_SAMPLE, two placements, runs every cell of ours beside every kit cell again: the kit cells
  must equal the fixture, ours the counts used for them.

met1 taken (met1_taken()): from each LEF, counted alike for our cells and the kit's, against
the horizontal met1 tracks between the rails (the router's, from make_tracks.tcl), a track's
wire band being the track +- met1.width / 2:
* area: the met1 OBS area;
* blocked: the tracks whose band OBS covers over more than half of the cell's width;
* taken: the tracks whose band OBS and the signal pins' met1 together cover over more than
  half of the width (the kit's fa_1 takes 3: its A and B buses, pins, and one OBS strap);
* crossing: the most tracks one met1 shape off the rails (OBS or a signal pin's; touching
  rectangles are one shape) crosses, a track crossed where the shape overlaps its band.
A cell taking more area, more blocked or taken tracks than its kit cell, or with a met1 shape
crossing more than one track (CROSSING_MAX), is a row of UNMET.md until it is not.
"""
from __future__ import annotations

import ast
import functools
import hashlib
import itertools
import json
import math
import os
import re
import shutil
import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path

from .. import cells, kit, paths, tech
from ..errors import BadInput, ViafingerError

HERE = Path(__file__).resolve().parent
# R0 and MY in an N row. An FS row's MX and R180 are these flipped in y, and the router's
# met1 y tracks are symmetric in a row (offset half a pitch, the row eight pitches): the same
# access points, mirrored
ORIENTS = ("R0", "MY")
VIA = "L1M1_PR"
KIT_FIXTURE = paths.TESTS / "fixtures" / "pinaccess_kit.json"
OURS_RECORD = paths.TESTS / "fixtures" / "pinaccess_ours.json"
KIT_SAMPLE = (("R0", 0), ("MY", 8))      # re-simulated for every kit cell in CI
# the functions a count goes through, keyed in key_parts()
COUNTING = ("lef_macros", "_rects", "via_shapes", "_period", "signal_pins", "run_placement", "_boxes", "_gap",
            "usable", "_usable_cached", "simulate", "placements_all")


# ----------------------------------------------------------------------------- LEF reading
def lef_macros(text: str, source: str | Path = "LEF text") -> dict[str, dict]:
    """{macro: {"size": (w, h), "pins": {pin: {"use", "dir", "rects": {layer: [rect]}}},
    "obs": {layer: [rect]}}} of a LEF text (RECTs only), read line by line ('#' starts a
    comment).  A block that does not close is an error (BadInput naming `source`, the line
    and what is missing): a MACRO without its END name, a PIN without its END name, a PORT
    or an OBS without its END; so are a RECT or a LAYER outside a PIN's PORT and an OBS, a
    RECT before any LAYER of its block, a RECT that is not four numbers, a POLYGON or a VIA
    in a PORT or an OBS (not read: only RECTs are), a MACRO without SIZE, a MACRO or a PIN
    of a macro given twice, and a PIN, PORT, OBS, LAYER, RECT or POLYGON outside any MACRO
    (a LEF of macros is read: its MACRO line missing)."""
    out: dict[str, dict] = {}
    stack: list[tuple[str, str, int]] = []     # the open blocks: (kind, name, line)
    mac: dict = {}
    pin: dict = {}
    layer = None

    def bad(no: int, what: str):
        return BadInput(f"{source}, line {no}: {what}")

    def opened(kind: str, name: str, no: int) -> str:
        return f"{kind} {name} (line {no})" if name else f"the {kind} of {stack[-2][0]} {stack[-2][1]} (line {no})"

    for no, raw in enumerate(text.splitlines(), 1):
        t = raw.split("#", 1)[0].split()
        if not t:
            continue
        kw = t[0]
        if not stack:
            if kw == "MACRO":
                if len(t) != 2:
                    raise bad(no, f"MACRO line {raw.strip()!r} names no macro")
                if t[1] in out:
                    raise bad(no, f"MACRO {t[1]} given twice")
                stack.append(("MACRO", t[1], no))
                mac = {"size": None, "pins": {}, "obs": {}}
            elif kw in ("PIN", "PORT", "OBS", "LAYER", "RECT", "POLYGON"):
                raise bad(no, f"{kw} outside any MACRO (its MACRO line missing?)")
            continue
        kind, name, at = stack[-1]
        if kw == "END":
            closes = t[1] if len(t) > 1 else None
            if kind in ("PORT", "OBS") and closes is None:
                stack.pop()
                layer = None
                continue
            if kind in ("MACRO", "PIN") and closes == name:
                stack.pop()
                if kind == "MACRO":
                    if mac["size"] is None:
                        raise bad(no, f"MACRO {name} (line {at}) has no SIZE")
                    out[name] = mac
                continue
            want = f"END {name}" if kind in ("MACRO", "PIN") else "END"
            raise bad(no, f"{opened(kind, name, at)} has no {want}: '{raw.strip()}' comes first")
        if kind in ("PORT", "OBS"):
            if kw == "LAYER":
                if len(t) < 2 or t[1] == ";":
                    raise bad(no, f"LAYER names no layer in {opened(kind, name, at)}")
                layer = t[1]
            elif kw == "RECT":
                if layer is None:
                    raise bad(no, f"RECT before any LAYER in {opened(kind, name, at)}")
                try:
                    if len(t) != 6 or t[5] != ";":
                        raise ValueError
                    r = tuple(float(x) for x in t[1:5])
                except ValueError:
                    raise bad(no, f"RECT '{raw.strip()}' is not four numbers and ';'") from None
                (pin["rects"] if kind == "PORT" else mac["obs"]).setdefault(layer, []).append(r)
            elif kw in ("POLYGON", "VIA"):
                raise bad(no, f"{kw} in {opened(kind, name, at)}: only RECTs are read")
            elif kw in ("MACRO", "PIN", "PORT", "OBS"):
                raise bad(no, f"{opened(kind, name, at)} has no END: '{raw.strip()}' comes first")
            continue
        if kind == "PIN":
            if kw == "PORT":
                stack.append(("PORT", "", no))
                layer = None
            elif kw in ("MACRO", "PIN", "OBS"):
                raise bad(no, f"PIN {name} (line {at}) has no END {name}: '{raw.strip()}' comes first")
            elif kw in ("LAYER", "RECT", "POLYGON", "VIA"):
                raise bad(no, f"{kw} in PIN {name} (line {at}) outside a PORT (its PORT line missing?)")
            elif kw == "USE" and len(t) > 1:
                pin["use"] = t[1]
            elif kw == "DIRECTION" and len(t) > 1:
                pin["dir"] = t[1]
            continue
        # kind == "MACRO"
        if kw == "PIN":
            if len(t) != 2:
                raise bad(no, f"PIN line {raw.strip()!r} names no pin")
            if t[1] in mac["pins"]:
                raise bad(no, f"PIN {t[1]} of MACRO {name} given twice")
            pin = mac["pins"][t[1]] = {"use": "SIGNAL", "dir": "", "rects": {}}
            stack.append(("PIN", t[1], no))
        elif kw == "OBS":
            stack.append(("OBS", "", no))
            layer = None
        elif kw == "MACRO":
            raise bad(no, f"MACRO {name} (line {at}) has no END {name}: '{raw.strip()}' comes first")
        elif kw in ("PORT", "LAYER", "RECT", "POLYGON", "VIA"):
            raise bad(no, f"{kw} in MACRO {name} (line {at}) outside any PIN's PORT and any OBS "
                          "(its PIN, PORT or OBS line missing?)")
        elif kw == "SIZE":
            try:
                if len(t) != 5 or t[2] != "BY" or t[4] != ";":
                    raise ValueError
                mac["size"] = (float(t[1]), float(t[3]))
            except ValueError:
                raise bad(no, f"SIZE '{raw.strip()}' is not 'SIZE w BY h ;'") from None
    if stack:
        kind, name, at = stack[-1]
        want = f"END {name}" if kind in ("MACRO", "PIN") else "END"
        raise BadInput(f"{source}, end of text: {opened(kind, name, at)} has no {want}")
    return out


def _rects(text: str) -> dict[str, list]:
    out: dict[str, list] = {}
    layer = None
    for ln in text.splitlines():
        t = ln.split()
        if t[:1] == ["LAYER"]:
            layer = t[1]
        elif t[:1] == ["RECT"] and layer:
            out.setdefault(layer, []).append(tuple(float(x) for x in t[1:5]))
    return out


def _tech_lef() -> Path:
    from .block import flow_home
    return flow_home() / "platforms" / "sky130hd" / "lef" / "sky130_fd_sc_hd.tlef"


def _kit_lef() -> Path:
    from .block import flow_home
    return flow_home() / "platforms" / "sky130hd" / "lef" / "sky130_fd_sc_hd_merged.lef"


def via_shapes(tlef: Path | None = None) -> dict[str, list]:
    """The li1-met1 access via's cut and met1 landings (both orientations), from the tech LEF."""
    text = Path(tlef or _tech_lef()).read_text()
    out = {"met1": [], "mcon": []}
    for name in (VIA, VIA + "_R"):
        m = re.search(rf"^VIA {name} DEFAULT\s*\n(.*?)^END {name}", text, re.S | re.M)
        if not m:
            raise ViafingerError(f"{tlef or _tech_lef()}: no VIA {name}")
        r = _rects(m.group(1))
        out["met1"].append(r["met1"][0])
        out["mcon"] = [r["mcon"][0]]
    return out


def tracks_y(tracks: Path | None = None) -> list[float]:
    """y of the router's horizontal met1 tracks between the rails of a row."""
    from .block import _tracks_file
    text = Path(tracks or _tracks_file()).read_text()
    m = re.search(r"make_tracks\s+met1\s.*-y_offset\s+([0-9.]+)\s+-y_pitch\s+([0-9.]+)", text)
    if not m:
        raise ViafingerError(f"{tracks or _tracks_file()}: no met1 y tracks")
    from ..spec import spec
    T = spec()["template"]
    off, pitch = float(m.group(1)), float(m.group(2))
    half = T["rails"]["width"] / 2
    ys = [round(off + k * pitch, 4) for k in range(int(T["height"] / pitch) + 2)]
    return [y for y in ys if half < y < T["height"] - half]


# ----------------------------------------------------------------------------- met1 taken
CROSSING_MAX = 1          # no met1 off the rails crosses more than one of the router's tracks


@dataclass
class Met1:
    area: float
    blocked: int
    tracks: int
    taken: int = 0
    crossing: int = 0


def _covered(rects: list, ys: list[float], half: float, w: float) -> int:
    """The tracks whose band (y +- half) `rects` cover over more than half the width w."""
    n = 0
    for y in ys:
        iv = sorted((max(0.0, r[0]), min(w, r[2])) for r in rects if r[1] < y + half and r[3] > y - half)
        cov, cur = 0.0, None
        for a, b in iv:
            if cur is None or a > cur[1]:
                cov += (cur[1] - cur[0]) if cur else 0.0
                cur = [a, b]
            else:
                cur[1] = max(cur[1], b)
        cov += (cur[1] - cur[0]) if cur else 0.0
        n += cov > w / 2 + 1e-9
    return n


def _shapes(rects: list) -> list[list]:
    """The rectangles grouped into shapes: rectangles that overlap or touch are one shape."""
    parent = list(range(len(rects)))

    def find(i):
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i
    for i, a in enumerate(rects):
        for j in range(i):
            b = rects[j]
            if a[0] <= b[2] + 1e-9 and b[0] <= a[2] + 1e-9 and a[1] <= b[3] + 1e-9 and b[1] <= a[3] + 1e-9:
                parent[find(i)] = find(j)
    groups: dict[int, list] = {}
    for i, r in enumerate(rects):
        groups.setdefault(find(i), []).append(r)
    return list(groups.values())


def met1_taken(macro: dict) -> Met1:
    """met1 OBS area (um2), the tracks OBS blocks and the tracks OBS and signal pins take over
    more than half the cell's width, and the most tracks one met1 shape crosses."""
    w = macro["size"][0]
    rects = macro["obs"].get("met1", [])
    pins = [r for p, d in macro.get("pins", {}).items() if d["use"] not in ("POWER", "GROUND")
            for r in d["rects"].get("met1", [])]
    area = sum((r[2] - r[0]) * (r[3] - r[1]) for r in rects)
    half = tech.rules()["met1.width"] / 2
    ys = tracks_y()
    crossing = 0
    for shape in _shapes(rects + pins):
        lo, hi = min(r[1] for r in shape), max(r[3] for r in shape)
        crossing = max(crossing, sum(1 for y in ys if lo < y + half and hi > y - half))
    return Met1(round(area, 4), _covered(rects, ys, half, w), len(ys), _covered(rects + pins, ys, half, w),
                crossing)


# ----------------------------------------------------------------------------- access points
def _period() -> int:
    from ..spec import spec
    from .block import _tracks_file, _x_pitches_nm
    site_nm = round(spec()["template"]["site_width"] * 1000)
    period = 1
    for p in _x_pitches_nm(_tracks_file()):
        period = math.lcm(period, p // math.gcd(site_nm, p))
    return period


def signal_pins(macro: dict) -> list[str]:
    return [p for p, d in macro["pins"].items() if d["use"] not in ("POWER", "GROUND")]


def run_placement(masters: dict[str, dict], lefs: list[Path], orient: str, offset: int, run: Path) -> dict:
    """{cell: {pin: [(x, y) dbu]}} of one placement (orientation, site offset) of every cell."""
    from ..spec import spec
    from .block import _tracks_file
    T = spec()["template"]
    site, height = T["site_width"], T["height"]
    run.mkdir(parents=True, exist_ok=True)
    body, wires, place = [], [], []
    x = 2 + offset
    row = 0 if orient in ("R0", "MY") else 1
    for i, (name, mac) in enumerate(sorted(masters.items())):
        conns = []
        for p in signal_pins(mac):
            wires.append(f"    wire w{i}_{p};")
            conns.append(f".{p}(w{i}_{p})")
        body.append(f"    {name} u{i} ({', '.join(conns)});")
        place.append(f"u{i} {x * site:.3f} {row * height:.3f} {orient}")
        x += round(mac["size"][0] / site) + 3 + (-(round(mac["size"][0] / site) + 3)) % _period()
    v = run / "pa.v"
    v.write_text("module pa ();\n" + "\n".join(wires + body) + "\nendmodule\n")
    pl = run / "pa.place"
    pl.write_text("\n".join(place) + "\n")
    env = dict(os.environ, VF_LEFS=" ".join(str(p) for p in lefs), VF_V=str(v), VF_PLACE=str(pl),
               VF_DIE=f"0 0 {(x + 2) * site:.3f} {2 * height:.3f}", VF_TRACKS=str(_tracks_file()),
               OMP_NUM_THREADS="1")
    p = subprocess.run([_openroad(), "-no_init", "-no_splash", "-exit", str(HERE / "pinaccess.tcl")],
                       cwd=run, capture_output=True, text=True, env=env, stdin=subprocess.DEVNULL)
    (run / "pa.log").write_text(p.stdout + "\n--- stderr ---\n" + p.stderr)
    done = re.search(r"^VF_PA_DONE (\d+)", p.stdout, re.M)
    if p.returncode != 0 or not done:
        raise ViafingerError(f"pin access did not finish ({orient}, offset {offset}); see {run}/pa.log")
    out: dict = {n: {pin: [] for pin in signal_pins(m)} for n, m in masters.items()}
    lines = re.findall(r"^VF_AP (\S+) (\S+) (-?\d+) (-?\d+) (\S+)$", p.stdout, re.M)
    if len(lines) != int(done.group(1)):
        raise ViafingerError(f"pin access printed {len(lines)} of {done.group(1)} access points; see {run}/pa.log")
    for cell, pin, ax, ay, layer in lines:
        if cell in out and pin in out[cell]:
            out[cell][pin].append((int(ax), int(ay)))
    return out


def no_access_point(run: Path) -> list[tuple[str, str]]:
    """(pin, cell) of every pin OpenROAD's pin_access found no access point for (DRT-0073, where
    it stops: run_placement() then raises) in the placements' logs under `run`."""
    out = []
    for log in sorted(Path(run).rglob("pa.log")):
        out += re.findall(r"No access point for u\d+/(\S+) \((\S+)\)", log.read_text())
    return sorted(set(out))


def _boxes(pt, shapes, dbu=1000):
    x, y = pt
    return [(x + round(r[0] * dbu), y + round(r[1] * dbu), x + round(r[2] * dbu), y + round(r[3] * dbu)) for r in shapes]


def _gap(a, b) -> int:
    dx = max(a[0] - b[2], b[0] - a[2], 0)
    dy = max(a[1] - b[3], b[1] - a[3], 0)
    return max(dx, dy) if min(dx, dy) == 0 else math.isqrt(dx * dx + dy * dy)


def usable(aps: dict[str, list], vias: dict | None = None) -> dict[str, int]:
    """Per pin, its access points that belong to some choice of one access point (and one via
    orientation) per pin with no two vias closer than met1.space on met1 or mcon.space
    between cuts (the pins' own points only: the cell's shapes are in OpenROAD's choice)."""
    vias = vias or via_shapes()
    r = tech.rules()
    s1, sc = round(r["met1.space"] * 1000), round(r["mcon.space"] * 1000)
    # candidates per pin: (point, met1 landing, cut)
    cands = {p: [(pt, _boxes(pt, [m1])[0], _boxes(pt, vias["mcon"])[0])
                 for pt in sorted(set(v)) for m1 in vias["met1"]] for p, v in aps.items()}

    def clash(a, b) -> bool:
        m1a, m1b = a[1], b[1]
        overlap = min(m1a[2], m1b[2]) > max(m1a[0], m1b[0]) and min(m1a[3], m1b[3]) > max(m1a[1], m1b[1])
        return overlap or _gap(m1a, m1b) < s1 or _gap(a[2], b[2]) < sc

    pins = sorted(cands, key=lambda p: len(cands[p]))
    ok = {}                                     # (pin, i, pin, j) -> compatible
    for a, b in itertools.combinations(pins, 2):
        for i, ca in enumerate(cands[a]):
            for j, cb in enumerate(cands[b]):
                ok[(a, i, b, j)] = ok[(b, j, a, i)] = not clash(ca, cb)

    def fits(domains: dict) -> bool:
        """Some choice from each pin's domain, pairwise compatible (forward checking)."""
        if not domains:
            return True
        q = min(domains, key=lambda x: len(domains[x]))
        rest = {x: d for x, d in domains.items() if x != q}
        for j in domains[q]:
            nxt = {x: [i for i in d if ok[(q, j, x, i)]] for x, d in rest.items()}
            if all(nxt.values()) and fits(nxt):
                return True
        return False

    out = {}
    for p in aps:
        good = set()
        for i, c in enumerate(cands[p]):
            if c[0] in good:
                continue
            doms = {q: [j for j in range(len(cands[q])) if ok[(p, i, q, j)]] for q in pins if q != p}
            if all(doms.values()) and fits(doms):
                good.add(c[0])
        out[p] = len(good)
    return out


@dataclass
class Access:
    aps: dict = field(default_factory=dict)       # {cell: {pin: least over placements}}
    usable: dict = field(default_factory=dict)    # {cell: {pin: least over placements}}
    placements: int = 0


def placements_all() -> list[tuple[str, int]]:
    return [(o, k) for o in ORIENTS for k in range(_period())]


def _usable_cached(pins: dict, vias: dict, memo: dict) -> dict[str, int]:
    """usable() of one placement's points, computed once per distinct set of points (the
    same points recur at the site offsets that meet the tracks alike)."""
    key = tuple(sorted((p, tuple(sorted(set(v)))) for p, v in pins.items()))
    if key not in memo:
        memo[key] = usable(pins, vias)
    return memo[key]


def simulate(lefs_ours: dict[str, Path], kit_cells: list[str], run: Path, placements=None) -> dict:
    """{(orient, offset): {cell: {pin: (access points, usable)}}} of every placement: OpenROAD's
    pin_access on our cells (their LEFs) and the named kit cells, one run per placement."""
    kit_macros = lef_macros(_kit_lef().read_text(), _kit_lef())
    masters = {}
    for n, lef in lefs_ours.items():
        mac = lef_macros(Path(lef).read_text(), lef).get(n)
        if mac is None:
            raise ViafingerError(f"{lef}: no MACRO {n}")
        masters[n] = mac
    for k in kit_cells:
        if k not in kit_macros:
            raise ViafingerError(f"{_kit_lef()}: no MACRO {k}")
        masters[k] = kit_macros[k]
    if not masters:
        raise ViafingerError("pin access of no cell")
    if run.exists():
        shutil.rmtree(run)
    lefs = [_tech_lef(), _kit_lef()] + [Path(p) for p in lefs_ours.values()]
    vias = via_shapes()
    memo: dict = {}
    out = {}
    for o, k in placements or placements_all():
        got = run_placement(masters, lefs, o, k, run / f"{o}_{k}")
        out[(o, k)] = {}
        for cell, pins in got.items():
            u = _usable_cached(pins, vias, memo)
            out[(o, k)][cell] = {p: (len(set(v)), u[p]) for p, v in pins.items()}
    return out


def folded(per_placement: dict) -> Access:
    """The least over the placements of each cell's pins (fold())."""
    res = Access(placements=len(per_placement))
    for _, got in sorted(per_placement.items()):
        for cell, pins in got.items():
            fold(res, cell, {p: v[0] for p, v in pins.items()}, {p: v[1] for p, v in pins.items()})
    return res


def access(lefs_ours: dict[str, Path], kit_cells: list[str], run: Path, placements=None,
           kit_from: str = "fixture") -> Access:
    """Per cell and pin, access points and usable ones, the least over every placement: our
    cells simulated, the kit cells from the committed fixture (kit_from="fixture", its key
    current) or simulated beside ours (kit_from="run")."""
    if kit_from not in ("fixture", "run"):
        raise ValueError(f"kit_from {kit_from!r}: 'fixture' or 'run'")
    places = placements or placements_all()
    if kit_from == "run":
        return folded(simulate(lefs_ours, kit_cells, run, places))
    got = simulate(lefs_ours, [], run, places) if lefs_ours else {pl: {} for pl in places}
    return folded(with_kit(got, kit_cells))


def with_kit(per_placement: dict, kit_cells: list[str], path: Path | None = None) -> dict:
    """Our cells' counts per placement with the kit cells' from the fixture added (checked by
    kit_fixture(): a stale or unreadable fixture is an error)."""
    fx = kit_fixture(kit_cells, path)
    out = {}
    for pl, got in per_placement.items():
        name = f"{pl[0]}_{pl[1]}"
        if name not in fx["placements"]:
            raise ViafingerError(f"{path or KIT_FIXTURE}: no placement {name}")
        out[pl] = dict(got)
        out[pl].update({c: {p: tuple(v) for p, v in fx["placements"][name][c].items()} for c in kit_cells})
    return out


# ----------------------------------------------------------------------------- keyed results
# Each cell's counts at every placement are recorded with the key of what they depend on (the
# module docstring): the kit cells' in KIT_FIXTURE (`make kit-fixtures`), ours in OURS_RECORD
# (`make lib`). A record: {"what", "openroad", "keys": {cell: key}, "parts": {cell: {part:
# SHA-256}}, "runs": {cell: the run that made its counts}, "placements": {"<orient>_<offset>":
# {cell: {pin: [access points, usable]}}}}.
KEY_LEN = 16
PARTS = ("lef", "platform", "openroad", "script", "parameters")
PART_WHAT = {
    "lef": "its LEF (our cell's LEF file; a kit cell's MACRO in the kit LEF)",
    "platform": "the platform (the tech LEF, the kit LEF's header, make_tracks.tcl)",
    "openroad": "OpenROAD's version",
    "script": "the script (pinaccess.tcl, place_cells.tcl or the counting code of pinaccess.py)",
    "parameters": "the parameters (placements, access via, site width, row height, met1.space, mcon.space)",
}
SCRIPTS = (HERE / "pinaccess.tcl", HERE / "place_cells.tcl")
# the functions of block.py a count goes through (_period's tracks and pitches)
BLOCK_COUNTING = ("_tracks_file", "_x_pitches_nm")
FIX_KIT = "run `make kit-fixtures` (python -m viafinger.signoff.pinaccess --kit-fixture)"
FIX_OURS = "run `make lib` (python -m viafinger.signoff.pinaccess --ours)"
# run in full (every placement) in CI every time, against both records: ours and the kit's
CANARY = ("viafinger_hd__inv_1", "sky130_fd_sc_hd__inv_1")


def _openroad() -> str:
    exe = shutil.which("openroad")
    if exe is None:
        raise ViafingerError("openroad is not on PATH: pin access cannot be run or keyed")
    return exe


@functools.lru_cache(maxsize=None)
def _version_of(exe: str, stat: tuple) -> str:
    r = subprocess.run([exe, "-version"], capture_output=True, text=True, stdin=subprocess.DEVNULL)
    v = (r.stdout + r.stderr).strip().splitlines()
    if r.returncode != 0 or not v or not v[0].strip():
        raise ViafingerError(f"`{exe} -version` printed no version: pin access cannot be keyed")
    return v[0].strip()


def openroad_version() -> str:
    """OpenROAD's version line (on PATH; asked again when the file on PATH changes)."""
    exe = _openroad()
    st = os.stat(exe)
    return _version_of(exe, (st.st_size, st.st_mtime_ns, st.st_ino))


@functools.lru_cache(maxsize=None)
def _digest_of(path: str, stat: tuple) -> str:
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def _file_digest(path: Path) -> str:
    """SHA-256 of a file's bytes, cached by (size, mtime, inode); a missing file is an error."""
    p = Path(path)
    if not p.is_file():
        raise ViafingerError(f"{p} is missing: pin access cannot be keyed")
    st = p.stat()
    return _digest_of(str(p), (st.st_size, st.st_mtime_ns, st.st_ino))


@functools.lru_cache(maxsize=None)
def _lef_texts(path: str, stat: tuple) -> tuple[str, dict[str, str]]:
    text = Path(path).read_text()
    first = re.search(r"(?m)^MACRO ", text)
    macros = {m.group(1): m.group(0) for m in re.finditer(r"(?ms)^MACRO (\S+)\n.*?^END \1\b", text)}
    return text[:first.start()] if first else text, macros


def kit_lef_texts() -> tuple[str, dict[str, str]]:
    """(the kit LEF's text before its first MACRO, {macro: its text MACRO .. END name})."""
    p = _kit_lef()
    if not p.is_file():
        raise ViafingerError(f"{p} is missing: pin access cannot be keyed")
    st = p.stat()
    return _lef_texts(str(p), (st.st_size, st.st_mtime_ns, st.st_ino))


@functools.lru_cache(maxsize=None)
def _sources_of(file: str, stat: tuple, names: tuple[str, ...]) -> str:
    text = Path(file).read_text()
    found = {n.name: ast.get_source_segment(text, n) for n in ast.parse(text).body
             if isinstance(n, (ast.FunctionDef, ast.ClassDef)) and n.name in names}
    missing = [n for n in names if n not in found]
    if missing:
        raise ViafingerError(f"{file}: no function {', '.join(missing)} (the pin-access key reads them)")
    return "\n".join(found[n] for n in names)


def _sources(file: Path, names: tuple[str, ...]) -> str:
    """The named top-level functions of a file as it reads now (ast, not the loaded code; read
    again when the file changes)."""
    st = Path(file).stat()
    return _sources_of(str(file), (st.st_size, st.st_mtime_ns, st.st_ino), tuple(names))


def key_parameters() -> dict:
    """The parameters a count depends on beyond the files: the placements, the access via,
    the site and row, and the two spacings usable() judges by."""
    from ..spec import spec
    T = spec()["template"]
    r = tech.rules()
    return {"placements": placements_all(), "via": VIA, "site_width": T["site_width"], "height": T["height"],
            "met1.space": r["met1.space"], "mcon.space": r["mcon.space"]}


def key_parts(cell: str, lef: Path | None = None) -> dict[str, str]:
    """{part: SHA-256 hex} of one cell's counts (PARTS): `lef` None for a kit cell (its MACRO in
    the kit LEF), else our cell's LEF file. Anything missing is an error, never a key."""
    from .block import _tracks_file
    sha = lambda s: hashlib.sha256(s.encode() if isinstance(s, str) else s).hexdigest()
    header, macros = kit_lef_texts()
    if lef is None:
        if cell not in macros:
            raise ViafingerError(f"{_kit_lef()}: no MACRO {cell}")
        own = sha("kit LEF MACRO\n" + macros[cell])
    else:
        own = sha(f"cell LEF\n{_file_digest(Path(lef))}")
    platform = sha(f"tech LEF {_file_digest(_tech_lef())}\nkit LEF header {sha(header)}\n"
                   f"make_tracks.tcl {_file_digest(_tracks_file())}\n")
    script = sha("".join(f"{f.name} {_file_digest(f)}\n" for f in SCRIPTS)
                 + _sources(Path(__file__), COUNTING) + "\n"
                 + _sources(HERE / "block.py", BLOCK_COUNTING))
    return {"lef": own, "platform": platform, "openroad": sha(openroad_version()), "script": script,
            "parameters": sha(repr(sorted(key_parameters().items())))}


def key_of(parts: dict[str, str]) -> str:
    h = hashlib.sha256()
    for p in PARTS:
        h.update(f"{p} {parts[p]}\n".encode())
    return h.hexdigest()[:KEY_LEN]


def kit_key(kit_cell: str) -> str:
    """The key of one kit cell's counts (module docstring), SHA-256, 16 hex digits."""
    return key_of(key_parts(kit_cell))


def cell_key(cell: str, lef: Path) -> str:
    """The key of one of our cells' counts from its LEF file."""
    return key_of(key_parts(cell, lef))


def _whole(v) -> bool:
    return isinstance(v, int) and not isinstance(v, bool) and v >= 0


def record_problems(d) -> list[str]:
    """What a record lacks or holds of the wrong kind (empty: its shape is right)."""
    if not isinstance(d, dict):
        return ["not a JSON object"]
    bad = [f"{k}: missing" for k in ("keys", "parts", "runs", "placements") if not isinstance(d.get(k), dict)]
    if bad:
        return bad
    names = set(d["keys"])
    for k in ("parts", "runs"):
        if set(d[k]) != names:
            bad.append(f"{k}: cells {sorted(set(d[k]) ^ names)} missing or extra")
    for c, v in d["keys"].items():
        if not (isinstance(v, str) and re.fullmatch(rf"[0-9a-f]{{{KEY_LEN}}}", v)):
            bad.append(f"keys.{c}: not {KEY_LEN} hex digits")
    for c, v in d["parts"].items():
        if not (isinstance(v, dict) and set(v) == set(PARTS)
                and all(isinstance(x, str) and re.fullmatch(r"[0-9a-f]{64}", x) for x in v.values())):
            bad.append(f"parts.{c}: not a SHA-256 of each of {', '.join(PARTS)}")
    for c, v in d["runs"].items():
        ok = isinstance(v, dict) and all(isinstance(v.get(k), str) and v[k] for k in ("command", "tree", "openroad")) \
            and all(_whole(v.get(k)) and v[k] >= 1 for k in ("cores", "host_cores"))
        if not ok:
            bad.append(f"runs.{c}: not the run (command, tree, openroad, cores, host_cores)")
    want = {f"{o}_{k}" for o, k in placements_all()}
    if set(d["placements"]) != want:
        bad.append(f"placements {sorted(set(d['placements']) ^ want)} missing or extra")
    pins: dict = {}
    for name, got in sorted(d["placements"].items()):
        if not isinstance(got, dict):
            bad.append(f"{name}: not a count per cell")
            continue
        for c in sorted(names | set(got)):
            v = got.get(c)
            if c not in names or not isinstance(v, dict) or not v:
                bad.append(f"{c} at {name}: no counts" if c in names else f"{c} at {name}: a cell without a key")
                continue
            if pins.setdefault(c, set(v)) != set(v):
                bad.append(f"{c} at {name}: pins {sorted(set(v) ^ pins[c])} missing or extra")
            for p, n in sorted(v.items()):
                if not (isinstance(n, list) and len(n) == 2 and all(_whole(x) for x in n)):
                    bad.append(f"{c} at {name}: {p} {n!r} is not two whole numbers (access points, usable)")
                elif n[1] > n[0]:
                    bad.append(f"{c} at {name}: {p} has {n[1]} usable of {n[0]} access points")
    return bad


def read_record(path: Path, fix: str) -> dict:
    """A record read and its shape checked (not its keys): missing, not JSON or garbled is an error
    naming the file and `fix`."""
    path = Path(path)
    if not path.exists():
        raise ViafingerError(f"{path} is missing: {fix}")
    try:
        d = json.loads(path.read_text())
    except (ValueError, UnicodeDecodeError) as e:
        raise ViafingerError(f"{path} is not a pin-access fixture (not JSON: {e}): {fix}") from None
    bad = record_problems(d)
    if bad:
        raise ViafingerError(f"{path} is not a pin-access fixture: {'; '.join(bad[:6])}"
                             f"{f' (and {len(bad) - 6} more)' if len(bad) > 6 else ''}: {fix}")
    return d


def stale_reason(rec: dict, cell: str, lef: Path | None = None) -> str | None:
    """None when the record holds `cell` at today's key, else why not: the parts that changed."""
    now = key_parts(cell, lef)          # first: a cell that is not in its LEF is an error
    if cell not in rec["keys"]:
        return "not recorded"
    if key_of(now) == rec["keys"][cell]:
        return None
    old = rec["parts"][cell]
    said = []
    for p in PARTS:
        if old.get(p) != now[p]:
            said.append(f"{PART_WHAT[p]}: {rec['runs'][cell]['openroad']} recorded, {openroad_version()} now"
                        if p == "openroad" else PART_WHAT[p])
    if not said:
        said = ["none of its recorded parts: the recorded key is not theirs"]
    return f"recorded key {rec['keys'][cell]}, today's {key_of(now)}; changed: {'; '.join(said)}"


def kit_fixture(kit_cells: list[str], path: Path | None = None) -> dict:
    """The committed kit fixture, checked: readable, of the right shape, holding every named kit
    cell at today's key; else an error naming the cells, what changed and the command."""
    path = Path(path or KIT_FIXTURE)
    fx = read_record(path, FIX_KIT)
    stale = [(k, stale_reason(fx, k)) for k in kit_cells]
    stale = [f"{k} ({why})" for k, why in stale if why]
    if stale:
        raise ViafingerError(f"{path}: stale for {'; '.join(stale)}: {FIX_KIT}")
    return fx


def ours_record(lefs: dict[str, Path], path: Path | None = None) -> tuple[dict | None, dict[str, str]]:
    """(our cells' record or None, {cell: why its recorded counts cannot be used}): the record
    missing or garbled, every cell with the error; else each cell whose key is not today's."""
    path = Path(path or OURS_RECORD)
    try:
        rec = read_record(path, FIX_OURS)
    except ViafingerError as e:
        return None, {n: str(e) for n in lefs}
    out = {}
    for n, lef in lefs.items():
        why = stale_reason(rec, n, lef)
        if why:
            out[n] = f"{path}: stale for {n} ({why}): {FIX_OURS}"
    return rec, out


def ours_counts(lefs: dict[str, Path], run: Path, path: Path | None = None, given: dict | None = None,
                placements=None) -> tuple[dict, dict[str, str]]:
    """({(orient, offset): {cell: {pin: (access points, usable)}}}, {cell: where its counts come
    from}) of our cells: a cell in `given` ({cell: {(orient, offset): {pin: counts}}}, a run made
    already: the canary) from it; a cell whose recorded key is today's from the record; every
    other one simulated now from its LEF (one run per placement)."""
    places = list(placements or placements_all())
    given = given or {}
    rec, why = ours_record(lefs, path)
    src, todo = {}, {}
    for n, lef in sorted(lefs.items()):
        if n in given:
            src[n] = "simulated now (the canary's run)"
        elif n in why:
            todo[n] = lef
            src[n] = f"simulated now: {why[n]}"
        else:
            src[n] = f"recorded (key {rec['keys'][n]}, {rec['runs'][n]['tree']})"
    got = simulate(todo, [], run, places) if todo else {pl: {} for pl in places}
    out = {}
    for pl in places:
        out[pl] = dict(got[pl])
        for n in lefs:
            if n in given:
                out[pl][n] = given[n][pl]
            elif n not in todo:
                out[pl][n] = {p: tuple(v) for p, v in rec["placements"][f"{pl[0]}_{pl[1]}"][n].items()}
    return out, src


def _run_info(command: str, openroad: str, seconds: float, together: list[str]) -> dict:
    from ..char.cost import _tree
    return {"command": command, "tree": _tree(), "openroad": openroad, "cores": len(os.sched_getaffinity(0)),
            "host_cores": os.cpu_count() or 1, "seconds": round(seconds, 1), "simulated_with": together}


def write_record(cells_lefs: dict[str, Path | None], path: Path, command: str, fix: str, what: str,
                 full: bool = False, run: Path | None = None) -> tuple[Path, dict[str, str]]:
    """Simulate, at every placement, the cells of `cells_lefs` ({cell: our LEF, or None for a kit
    cell}) whose recorded key is not today's (full: all), keep the others' recorded counts, and
    write the record of exactly those cells (keys first, so a failed run writes nothing). Returns
    (path, {simulated cell: why})."""
    path = Path(path)
    try:
        rec = read_record(path, fix)
    except ViafingerError as e:
        rec, whole = None, str(e)
    parts = {c: key_parts(c, lef) for c, lef in sorted(cells_lefs.items())}
    todo = {}
    for c, lef in sorted(cells_lefs.items()):
        if full:
            todo[c] = "--full"
        elif rec is None:
            todo[c] = whole
        elif rec["keys"].get(c) != key_of(parts[c]):
            todo[c] = stale_reason(rec, c, lef) or "not recorded"
    if rec is not None and not todo and set(rec["keys"]) == set(cells_lefs):
        return path, {}
    version = openroad_version()
    places = {f"{o}_{k}": {} for o, k in placements_all()}
    runs = {}
    if todo:
        t0 = time.time()
        got = simulate({c: cells_lefs[c] for c in todo if cells_lefs[c] is not None},
                       [c for c in todo if cells_lefs[c] is None],
                       run or paths.run_dir("pinaccess", "record_" + path.stem))
        info = _run_info(command, version, time.time() - t0, sorted(todo))
        for (o, k), cs in got.items():
            for c in todo:
                places[f"{o}_{k}"][c] = {p: list(v) for p, v in cs[c].items()}
        runs.update({c: info for c in todo})
    for c in cells_lefs:
        if c not in todo:
            runs[c] = rec["runs"][c]
            for name in places:
                places[name][c] = rec["placements"][name][c]
    data = {"what": what, "openroad": version, "keys": {c: key_of(p) for c, p in parts.items()},
            "parts": parts, "runs": {c: runs[c] for c in sorted(runs)},
            "placements": {n: {c: cs[c] for c in sorted(cs)} for n, cs in sorted(places.items())}}
    bad = record_problems(data)
    if bad:
        raise ViafingerError(f"the record to write to {path} is not right: {'; '.join(bad[:6])}")
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(path.name + ".tmp")
    tmp.write_text(json.dumps(data, indent=1, sort_keys=True) + "\n")
    tmp.replace(path)
    return path, todo


KIT_WHAT = ("OpenROAD pin_access of kit cells: per placement (orientation_site offset), per pin "
            "[access points, usable] (viafinger/signoff/pinaccess.py); each cell's key and its parts, "
            "and the run that made its counts")
OURS_WHAT = ("OpenROAD pin_access of our cells from their committed LEFs: per placement (orientation_site "
             "offset), per pin [access points, usable] (viafinger/signoff/pinaccess.py); each cell's key and "
             "its parts, and the run that made its counts")


def write_kit_fixture(kit_cells: list[str], path: Path | None = None, full: bool = True) -> Path:
    """Simulate the kit cells (full: all; else those whose key changed) and write the fixture."""
    return write_record({k: None for k in kit_cells}, Path(path or KIT_FIXTURE),
                        "make kit-fixtures (python -m viafinger.signoff.pinaccess --kit-fixture)", FIX_KIT,
                        KIT_WHAT, full)[0]


def canary_want(kit_path: Path | None = None, ours_path: Path | None = None, lef: Path | None = None) -> dict:
    """{cell: {"<orient>_<offset>": {pin: [access points, usable]}}} of the two canary cells as
    recorded (both records current for them, else an error: nothing to compare with)."""
    ours, kit_cell = CANARY
    fx = kit_fixture([kit_cell], kit_path)
    rp = Path(ours_path or OURS_RECORD)
    rec = read_record(rp, FIX_OURS)
    why = stale_reason(rec, ours, lef or paths.lef(ours))
    if why:
        raise ViafingerError(f"{rp}: stale for {ours} ({why}): the canary has no record to equal; {FIX_OURS}")
    return {ours: {n: rec["placements"][n][ours] for n in rec["placements"]},
            kit_cell: {n: fx["placements"][n][kit_cell] for n in fx["placements"]}}


def canary_problems(got: dict, want: dict) -> list[str]:
    """The canary's run (simulate()'s result) against the records: at every placement, every pin
    of each canary cell equal; a placement not run or a pin on one side only is a problem."""
    bad = []
    for o, k in placements_all():
        have = got.get((o, k))
        if have is None:
            bad.append(f"placement {o} offset {k} was not simulated")
            continue
        for c, per in sorted(want.items()):
            w, h = per.get(f"{o}_{k}", {}), {p: list(v) for p, v in have.get(c, {}).items()}
            for p in sorted(set(w) | set(h)):
                if w.get(p) != h.get(p):
                    bad.append(f"{c} {p} at {o} offset {k}: recorded {w.get(p)}, simulated {h.get(p)}")
    return bad


def sample_problems(fx: dict, kit_cells: list[str], got: dict) -> list[str]:
    """The fixture's counts at KIT_SAMPLE against a run there now (`got`, simulate()'s result
    at those placements): every kit cell's every pin equal, none missing on either side."""
    bad = []
    for (o, k) in KIT_SAMPLE:
        want = fx["placements"][f"{o}_{k}"]
        have = got.get((o, k))
        if have is None:
            bad.append(f"placement {o} offset {k} was not simulated")
            continue
        for c in kit_cells:
            w, h = want.get(c, {}), {p: list(v) for p, v in have.get(c, {}).items()}
            for p in sorted(set(w) | set(h)):
                if w.get(p) != h.get(p):
                    bad.append(f"{c} {p} at {o} offset {k}: fixture {w.get(p)}, simulated {h.get(p)}")
    return bad


def fold(res: Access, cell: str, aps: dict[str, int], use: dict[str, int]) -> None:
    """One placement's counts of a cell into `res`: per pin the least so far."""
    for pin in aps:
        a = res.aps.setdefault(cell, {})
        a[pin] = min(a.get(pin, aps[pin]), aps[pin])
        b = res.usable.setdefault(cell, {})
        b[pin] = min(b.get(pin, use[pin]), use[pin])


def met1_more(ours: Met1, kit: Met1) -> list[str]:
    """What our cell takes beyond its kit cell: area, blocked tracks, tracks taken by OBS and
    pins, and a met1 shape crossing more than CROSSING_MAX tracks (empty: no more)."""
    out = []
    if ours.area > kit.area + 1e-9:
        out.append(f"met1 OBS {ours.area:.4f} um2 > {kit.area:.4f}")
    if ours.blocked > kit.blocked:
        out.append(f"{ours.blocked} tracks blocked > {kit.blocked}")
    if ours.taken > kit.taken:
        out.append(f"{ours.taken} tracks taken (OBS and pins) > {kit.taken}")
    if ours.crossing > CROSSING_MAX:
        out.append(f"a met1 shape crosses {ours.crossing} tracks > {CROSSING_MAX}")
    return out


def pin_short(res: Access, ours: str, kit_cell: str) -> dict[str, tuple[int, int]]:
    """Our pins with fewer usable access points than the kit cell's worst pin: {pin: (ours, kit worst)}."""
    worst = min(res.usable[kit_cell].values())
    return {p: (n, worst) for p, n in res.usable[ours].items() if n < worst}


def main(argv: list[str] | None = None) -> int:
    import argparse
    from ..errors import guarded
    ap = argparse.ArgumentParser(prog="python -m viafinger.signoff.pinaccess",
                                 description="the recorded pin access: the kit cells' fixture, our cells' record")
    ap.add_argument("--kit-fixture", action="store_true", help=f"write {KIT_FIXTURE.relative_to(paths.REPO)} "
                    "(make kit-fixtures)")
    ap.add_argument("--ours", action="store_true", help=f"write {OURS_RECORD.relative_to(paths.REPO)} from the "
                    "committed LEFs (make lib)")
    ap.add_argument("--full", action="store_true", help="simulate every cell again, even those whose key is current")
    a = ap.parse_args(argv)
    if not (a.kit_fixture or a.ours):
        ap.print_help()
        return 2
    jobs = []
    if a.kit_fixture:
        kits = sorted({cells.get(n).kit_equivalent for n in cells.names()})
        jobs.append(({k: None for k in kits}, KIT_FIXTURE, "make kit-fixtures (python -m viafinger.signoff.pinaccess "
                     "--kit-fixture)", FIX_KIT, KIT_WHAT))
    if a.ours:
        jobs.append(({n: paths.lef(n) for n in cells.names()}, OURS_RECORD, "make lib (python -m "
                     "viafinger.signoff.pinaccess --ours)", FIX_OURS, OURS_WHAT))

    def go():
        for cl, path, command, fix, what in jobs:
            t0 = time.time()
            out, done = write_record(cl, path, command + (" --full" if a.full else ""), fix, what, a.full)
            if not done:
                print(f"{out}: current for {', '.join(sorted(cl))} (--full simulates them again)")
                continue
            for c, why in done.items():
                print(f"{c}: simulated at {len(placements_all())} placements ({why})")
            print(f"{out}: written in {time.time() - t0:.1f} s")
    _, code = guarded(go)
    return code


if __name__ == "__main__":
    import sys
    sys.exit(main())
