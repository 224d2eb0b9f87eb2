"""LEF (abstract) views of viafinger_hd cells, read from the cell's GDS.

    write_lef(cell) -> views/lef/<cell>.lef      write_all() -> one LEF per registered cell
    check_lef(text, cell) -> list of problems    (the gate: write_lef refuses to write on any)

What goes in, read from build/gds/<cell>.gds with klayout.db:
- SIZE from the outline 236/0 (one box at the origin, height 2.72, width a multiple of the
  0.46 unithd site, all from spec.yaml `template`), CLASS CORE, SITE unithd, SYMMETRY X Y R90
  as the kit's cell LEFs write it (every macro of sky130_fd_sc_hd.lef and of the platform's
  merged LEF: SYMMETRY X Y R90).
- Pins: a label (layer/5) is a port only over a pin shape (layer/16) -- the Magic convention.
  A signal pin's port geometry is every li1 and met1 shape connected to the pin's net inside
  the cell (li1-mcon-met1, klayout's LayoutToNetlist on the cell's own shapes), with the
  label's layer and its pin shape: the kit writes fa_1's A and B so, the li1 of each gate
  contact and the met1 bus joining them (a net on li1 alone gives the li1 it is drawn as, its
  Y pin the whole li1 output strap as in the kit LEFs).  None of it goes to OBS.  Signal pins
  are looked for on li1, met1 and met2 so that check_lef can name a pin on the wrong layer;
  DIRECTION comes from the cell registry.  VPWR/VGND: the met1 pin shapes (68/16 + 68/5),
  SHAPE ABUTMENT.
  VPB: the nwell 64/20 under the 64/16 pin (label 64/5); VNB: the 122/16 pin shape (label
  64/59) on LEF layer pwell -- the kit's inv_1 LEF does the same (nwell / pwell layers).
- OBS: li1, met1 and met2 drawing not covered by a port (the kit LEFs put the li1 rails and
  inner li1 there).
- PIN_LAYERS: the layers a signal pin's net is taken on (li1, the template's pin layer, and
  met1, where a cell carries a pin's net as a pin shape).
- ANTENNAGATEAREA of inputs: poly over diffusion connected to the pin (li1-licon-poly, with
  mcon/met1 in the connectivity); ANTENNADIFFAREA of outputs: source/drain diffusion
  (diff minus poly) connected to the pin through licon.  Both computed with klayout's
  LayoutToNetlist on the cell's own shapes.
Output is deterministic (sorted pins, sorted rectangles, fixed number formats).
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from .. import cells, paths
from ..errors import BadInput, ViafingerError
from ..spec import spec

# GDS (layer, datatype) of drawing / pin / label, and the LEF layer name
ROUTING = {
    "li1": ((67, 20), (67, 16), (67, 5)),
    "met1": ((68, 20), (68, 16), (68, 5)),
    "met2": ((69, 20), (69, 16), (69, 5)),
}
OUTLINE = (236, 0)
NWELL, NWELL_PIN, NWELL_LABEL = (64, 20), (64, 16), (64, 5)
PWELL_PIN, PWELL_LABEL = (122, 16), (64, 59)
POLY, DIFF, LICON, MCON, VIA = (66, 20), (65, 20), (66, 44), (67, 44), (68, 44)

SUPPLY_USE = {"VPWR": "POWER", "VGND": "GROUND", "VPB": "POWER", "VNB": "GROUND"}
# the layers a signal pin's net is written on: the pin layer and the met1 that carries it
PIN_LAYERS = ("li1", "met1")
SYMMETRY = ("X", "Y", "R90")            # the kit's, on every sky130_fd_sc_hd macro


def _tpl() -> dict:
    return spec()["template"]


def _lef_layer_of(rail_layer: str) -> str:
    return {"li1": "li1", "li": "li1", "met1": "met1", "met2": "met2"}[rail_layer]


# ============================================================ geometry from the GDS
@dataclass
class Pin:
    name: str
    direction: str
    use: str
    shape: str | None = None                        # ABUTMENT for the rails
    ports: dict[str, list[tuple[int, int, int, int]]] = field(default_factory=dict)  # LEF layer -> rects (dbu)
    antenna_gate: float | None = None
    antenna_diff: float | None = None


@dataclass
class Macro:
    name: str
    width: int          # dbu
    height: int
    origin: tuple[int, int]
    pins: dict[str, Pin]
    obs: dict[str, list[tuple[int, int, int, int]]]
    dbu: float = 0.001


def _db():
    import klayout.db as db
    return db


def _rects(region) -> list[tuple[int, int, int, int]]:
    """A manhattan region as non-overlapping rectangles (horizontal slices), sorted."""
    db = _db()
    out = []
    for poly in region.merged().each():
        for t in poly.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            if not t.is_box():
                raise ViafingerError(f"non-manhattan shape {t} cannot go into the LEF")
            b = t.bbox()
            out.append((b.left, b.bottom, b.right, b.top))
    return sorted(out, key=lambda r: (r[1], r[0], r[3], r[2]))


def _texts(ly, cell, ld: tuple[int, int]) -> list[tuple[str, object]]:
    db = _db()
    idx = ly.find_layer(*ld)
    if idx is None:
        return []
    out = []
    it = cell.begin_shapes_rec(idx)
    while not it.at_end():
        s = it.shape()
        if s.is_text():
            t = s.text.transformed(it.trans())
            out.append((t.string, db.Point(t.x, t.y)))
        it.next()
    return out


def read_macro(cell_name: str, gds: Path | None = None) -> Macro:
    """Read the LEF facts of `cell_name` from its GDS (no checks beyond what reading needs)."""
    db = _db()
    cd = cells.get(cell_name)
    gds = Path(gds) if gds is not None else paths.gds(cell_name)
    if not gds.exists():
        raise ViafingerError(f"no GDS for {cell_name} at {gds}: run `python -m viafinger gds` first; nothing was written")
    ly = db.Layout()
    ly.read(str(gds))
    cell = ly.cell(cell_name)
    if cell is None:
        raise BadInput(f"{gds} has no cell {cell_name}; nothing was written")

    def reg(ld: tuple[int, int]):
        idx = ly.find_layer(*ld)
        if idx is None:
            return db.Region()
        return db.Region(cell.begin_shapes_rec(idx)).merged()

    outline = reg(OUTLINE)
    if outline.count() != 1 or not outline[0].is_box():
        raise BadInput(f"{cell_name}: the outline {OUTLINE[0]}/{OUTLINE[1]} must be one box, found {outline.count()} shapes; nothing was written")
    ob = outline.bbox()

    # ---- connectivity for the antenna areas
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, cell, []))
    L = {}
    for nm, ld in (("li1", ROUTING["li1"][0]), ("met1", ROUTING["met1"][0]), ("met2", ROUTING["met2"][0]),
                   ("poly", POLY), ("diff", DIFF), ("licon", LICON), ("mcon", MCON), ("via", VIA)):
        idx = ly.find_layer(*ld)
        L[nm] = l2n.make_layer(idx, nm) if idx is not None else l2n.make_layer(nm)
    sd = L["diff"] - L["poly"]
    l2n.register(sd, "sd")
    for a, b in (("li1", "li1"), ("met1", "met1"), ("met2", "met2"), ("poly", "poly"),
                 ("licon", "li1"), ("licon", "poly"), ("mcon", "li1"), ("mcon", "met1"),
                 ("via", "met1"), ("via", "met2")):
        l2n.connect(L[a], L[b]) if a != b else l2n.connect(L[a])
    l2n.connect(sd)
    l2n.connect(L["licon"], sd)
    l2n.extract_netlist()
    diff_all = L["diff"]

    pins: dict[str, Pin] = {}
    covered: dict[str, object] = {nm: db.Region() for nm in ROUTING}

    def add_port(name: str, lef_layer: str, region) -> Pin:
        if name in SUPPLY_USE:
            p = pins.setdefault(name, Pin(name, "INOUT", SUPPLY_USE[name]))
        elif name in cd.inputs:
            p = pins.setdefault(name, Pin(name, "INPUT", "SIGNAL"))
        elif name in cd.outputs:
            p = pins.setdefault(name, Pin(name, "OUTPUT", "SIGNAL"))
        else:
            p = pins.setdefault(name, Pin(name, "UNKNOWN", "SIGNAL"))  # check_lef names it
        p.ports.setdefault(lef_layer, []).extend(_rects(region))
        return p

    # ---- routing-layer pins (signals and the met1 rails)
    for lef_layer, (draw, pin_ld, label_ld) in ROUTING.items():
        drawn, pin_shapes = reg(draw), reg(pin_ld)
        for name, pt in sorted(_texts(ly, cell, label_ld), key=lambda t: (t[0], t[1].x, t[1].y)):
            under = pin_shapes.interacting(db.Region(db.Box(pt.x - 1, pt.y - 1, pt.x + 1, pt.y + 1)))
            if under.is_empty():
                continue                      # a label without a pin shape is not a port
            if name in SUPPLY_USE:
                p = add_port(name, lef_layer, under)   # the rails: the pin shapes themselves
                covered[lef_layer] = (covered[lef_layer] + under).merged()
                p.shape = "ABUTMENT"
                continue
            # a signal pin: its net's li1 and met1 (and the label's layer) inside the cell
            net = l2n.probe_net(L[lef_layer], pt)
            if net is None:
                net = l2n.probe_net(L[lef_layer], under.bbox().center())
            geoms = {}
            for layer in sorted(set(PIN_LAYERS) | {lef_layer}):
                g = l2n.shapes_of_net(net, L[layer], True).merged() if net is not None else db.Region()
                if layer == lef_layer:
                    g = (g + drawn.interacting(under) + under).merged()
                if not g.is_empty():
                    geoms[layer] = g
            for layer, g in geoms.items():
                p = add_port(name, layer, g)
                covered[layer] = (covered[layer] + g).merged()
            if net is not None:
                if name in cd.inputs:
                    gate = l2n.shapes_of_net(net, L["poly"], True) & diff_all
                    p.antenna_gate = (p.antenna_gate or 0.0) + gate.area() * ly.dbu ** 2
                if name in cd.outputs:
                    d = l2n.shapes_of_net(net, sd, True)
                    p.antenna_diff = (p.antenna_diff or 0.0) + d.area() * ly.dbu ** 2

    # ---- bulk pins: nwell under the VPB pin, the VNB pwell pin shape
    for name, pin_ld, label_ld, lef_layer in (("VPB", NWELL_PIN, NWELL_LABEL, "nwell"),
                                              ("VNB", PWELL_PIN, PWELL_LABEL, "pwell")):
        pin_shapes = reg(pin_ld)
        for lbl, pt in _texts(ly, cell, label_ld):
            if lbl != name:
                continue
            under = pin_shapes.interacting(db.Region(db.Box(pt.x - 1, pt.y - 1, pt.x + 1, pt.y + 1)))
            if under.is_empty():
                continue
            geom = reg(NWELL).interacting(under) if name == "VPB" else under
            add_port(name, lef_layer, geom)

    obs = {}
    for lef_layer, (draw, _, _) in ROUTING.items():
        rest = reg(draw) - covered[lef_layer]
        if not rest.is_empty():
            obs[lef_layer] = _rects(rest)
    for p in pins.values():
        for k in p.ports:
            p.ports[k] = sorted(set(p.ports[k]), key=lambda r: (r[1], r[0], r[3], r[2]))
    return Macro(cell_name, ob.width(), ob.height(), (ob.left, ob.bottom), pins, obs, ly.dbu)


# ============================================================ LEF text
def _f(v: int, dbu: float) -> str:
    return f"{v * dbu:.3f}"


def render(m: Macro) -> str:
    d = m.dbu
    out = ["VERSION 5.7 ;", 'DIVIDERCHAR "/" ;', 'BUSBITCHARS "[]" ;', f"MACRO {m.name}",
           "  CLASS CORE ;", f"  FOREIGN {m.name} ;", "  ORIGIN 0.000 0.000 ;",
           f"  SIZE {_f(m.width, d)} BY {_f(m.height, d)} ;", f"  SYMMETRY {' '.join(SYMMETRY)} ;",
           f"  SITE {_tpl()['site']} ;"]
    for name in sorted(m.pins):            # the port order (cells.CellDef.ports): sorted by name
        p = m.pins[name]
        out += [f"  PIN {name}", f"    DIRECTION {p.direction} ;", f"    USE {p.use} ;"]
        if p.shape:
            out.append(f"    SHAPE {p.shape} ;")
        if p.antenna_gate:
            out.append(f"    ANTENNAGATEAREA {p.antenna_gate:.6f} ;")
        if p.antenna_diff:
            out.append(f"    ANTENNADIFFAREA {p.antenna_diff:.6f} ;")
        out.append("    PORT")
        for layer in sorted(p.ports):
            out.append(f"      LAYER {layer} ;")
            out += [f"        RECT {_f(r[0], d)} {_f(r[1], d)} {_f(r[2], d)} {_f(r[3], d)} ;" for r in p.ports[layer]]
        out += ["    END", f"  END {name}"]
    if m.obs:
        out.append("  OBS")
        for layer in sorted(m.obs):
            out.append(f"      LAYER {layer} ;")
            out += [f"        RECT {_f(r[0], d)} {_f(r[1], d)} {_f(r[2], d)} {_f(r[3], d)} ;" for r in m.obs[layer]]
        out.append("  END")
    out += [f"END {m.name}", "END LIBRARY", ""]
    return "\n".join(out)


# ============================================================ reading LEF back and checking it
def parse_lef(text: str) -> dict[str, dict]:
    """A small reader for cell LEFs: {macro: {class, foreign, origin, size, symmetry, site,
    pins: {name: {direction, use, shape, ports: {layer: [rects]}}}, obs: {layer: [rects]}}}."""
    stmts = []
    for line in text.splitlines():
        line = line.split("#", 1)[0]
        if ";" not in line:
            if line.split():
                stmts.append(line.split())        # MACRO x / PIN x / PORT / OBS / END [x]
            continue
        for part in line.split(";"):
            if part.split():
                stmts.append(part.split())
    macros: dict[str, dict] = {}
    mac = pin = None
    where = None          # "port" | "obs"
    layer = None
    for s in stmts:
        if not s:
            continue
        k = s[0]
        if k == "MACRO":
            mac = macros.setdefault(s[1], {"pins": {}, "obs": {}, "symmetry": []})
        elif mac is None:
            continue
        elif k == "PIN":
            pin = mac["pins"].setdefault(s[1], {"ports": {}})
        elif k == "PORT":
            where, layer = "port", None
        elif k == "OBS":
            where, layer = "obs", None
        elif k == "END":
            if len(s) == 1:
                where = None
            elif pin is not None and s[1] in mac["pins"]:
                pin = None
            elif s[1] in macros:
                mac = None
        elif k == "LAYER":
            layer = s[1]
            if where == "port" and pin is not None:
                pin["ports"].setdefault(layer, [])
            elif where == "obs":
                mac["obs"].setdefault(layer, [])
        elif k == "RECT":
            r = tuple(float(x) for x in s[1:5])
            if where == "port" and pin is not None:
                pin["ports"][layer].append(r)
            elif where == "obs":
                mac["obs"][layer].append(r)
        elif pin is not None and k in ("DIRECTION", "USE", "SHAPE", "ANTENNAGATEAREA", "ANTENNADIFFAREA"):
            pin[k.lower()] = s[1]
        elif k in ("CLASS", "FOREIGN", "SITE"):
            mac[k.lower()] = s[1]
        elif k == "ORIGIN":
            mac["origin"] = (float(s[1]), float(s[2]))
        elif k == "SIZE":
            mac["size"] = (float(s[1]), float(s[3]))
        elif k == "SYMMETRY":
            mac["symmetry"] = s[1:]
    return macros


def _close(a: float, b: float) -> bool:
    return abs(a - b) < 5e-4


def check_lef(text: str, cell_name: str) -> list[str]:
    """Everything the library promises about a cell LEF; [] when it holds."""
    cd = cells.get(cell_name)
    t = _tpl()
    h, site_w, site = t["height"], t["site_width"], t["site"]
    pin_layer = _lef_layer_of(t["pin_layer"])
    rail_layer = _lef_layer_of(t["rails"]["layer"])
    rail_w = t["rails"]["width"]
    macros = parse_lef(text)
    if cell_name not in macros:
        return [f"no MACRO {cell_name} in the LEF (found {', '.join(sorted(macros)) or 'none'})"]
    m = macros[cell_name]
    bad = []
    if m.get("class") != "CORE":
        bad.append(f"CLASS is {m.get('class')}, expected CORE")
    if m.get("foreign") != cell_name:
        bad.append(f"FOREIGN is {m.get('foreign')}, expected {cell_name}")
    if m.get("origin") != (0.0, 0.0):
        bad.append(f"ORIGIN is {m.get('origin')}, expected 0 0")
    if m.get("site") != site:
        bad.append(f"SITE is {m.get('site')}, expected {site}")
    if sorted(m.get("symmetry", [])) != sorted(SYMMETRY):
        bad.append(f"SYMMETRY is {' '.join(m.get('symmetry', [])) or 'missing'}, expected {' '.join(SYMMETRY)}")
    w, hh = m.get("size", (0.0, 0.0))
    sites = round(w / site_w)
    if w <= 0 or sites < 1 or not _close(sites * site_w, w):
        bad.append(f"SIZE width {w:.3f} is not a multiple of the {site} site width {site_w}")
    if not _close(hh, h):
        bad.append(f"SIZE height {hh:.3f}, expected {h}")
    want_dir = {**{p: "INPUT" for p in cd.inputs}, **{p: "OUTPUT" for p in cd.outputs},
                **{p: "INOUT" for p in cd.supplies}}
    for name in sorted(set(want_dir) - set(m["pins"])):
        bad.append(f"pin {name} missing")
    for name in sorted(set(m["pins"]) - set(want_dir)):
        bad.append(f"pin {name} is in the layout but not in the registry for {cell_name}")
    for name, p in sorted(m["pins"].items()):
        if name not in want_dir:
            continue
        if p.get("direction") != want_dir[name]:
            bad.append(f"pin {name}: DIRECTION {p.get('direction')}, expected {want_dir[name]}")
        layers = set(p["ports"])
        if not any(p["ports"].values()):
            bad.append(f"pin {name}: no port geometry")
        if name in cd.inputs or name in cd.outputs:
            if p.get("use") != "SIGNAL":
                bad.append(f"pin {name}: USE {p.get('use')}, expected SIGNAL")
            if pin_layer not in layers or not layers <= {pin_layer, *PIN_LAYERS}:
                bad.append(f"signal pin {name} on {', '.join(sorted(layers))}, expected {pin_layer} only, "
                           f"or {pin_layer} with the met1 that carries its net")
            for layer, rects in p["ports"].items():
                for r in rects:
                    if r[0] < -5e-4 or r[1] < -5e-4 or r[2] > w + 5e-4 or r[3] > hh + 5e-4:
                        bad.append(f"signal pin {name}: {layer} rect {r} outside the cell")
        elif name in ("VPWR", "VGND"):
            if p.get("use") != SUPPLY_USE[name]:
                bad.append(f"pin {name}: USE {p.get('use')}, expected {SUPPLY_USE[name]}")
            if p.get("shape") != "ABUTMENT":
                bad.append(f"pin {name}: SHAPE {p.get('shape')}, expected ABUTMENT")
            if layers != {rail_layer}:
                bad.append(f"rail {name} on {', '.join(sorted(layers))}, expected {rail_layer}")
            yc = h if name == "VPWR" else 0.0
            want = tuple(round(v, 4) for v in (0.0, yc - rail_w / 2, w, yc + rail_w / 2))
            if not any(all(_close(a, b) for a, b in zip(r, want)) for r in p["ports"].get(rail_layer, [])):
                bad.append(f"rail {name}: no {rail_layer} rect {want} (full width, {rail_w} centred on y={yc})")
        elif name == "VPB":
            if p.get("use") != "POWER" or layers != {"nwell"}:
                bad.append(f"pin VPB: USE {p.get('use')} on {sorted(layers)}, expected POWER on nwell")
        elif name == "VNB":
            if p.get("use") != "GROUND" or layers != {"pwell"}:
                bad.append(f"pin VNB: USE {p.get('use')} on {sorted(layers)}, expected GROUND on pwell")
    if not m["obs"].get(pin_layer):
        bad.append(f"no OBS on {pin_layer} (the {pin_layer} rails and inner wiring belong there)")
    return bad


# ============================================================ writers
def lef_text(cell_name: str, gds: Path | None = None) -> str:
    """The checked LEF text of a cell; BadInput lists every problem, nothing is written."""
    text = render(read_macro(cell_name, gds))
    bad = check_lef(text, cell_name)
    if bad:
        raise BadInput(f"LEF of {cell_name} fails its check: " + "; ".join(bad) + "; nothing was written")
    return text


def write_lef(cell_name: str, gds: Path | None = None, out: Path | None = None) -> Path:
    """Read build/gds/<cell>.gds, write views/lef/<cell>.lef (checked first)."""
    text = lef_text(cell_name, gds)
    out = Path(out) if out is not None else paths.lef(cell_name)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return out


def write_all() -> list[Path]:
    """A LEF for every registered cell; all are checked before any is written."""
    names = cells.names()
    texts = {n: lef_text(n) for n in names}
    outs = []
    for n in names:
        p = paths.lef(n)
        p.parent.mkdir(parents=True, exist_ok=True)
        p.write_text(texts[n])
        outs.append(p)
    return outs


# ============================================================ OpenROAD read check
_OR_PROBLEM = re.compile(r"\[(WARNING|ERROR)[^\]]*\]")


@dataclass
class OpenroadRead:
    log: Path
    problems: list[str]             # the [WARNING ...] / [ERROR ...] lines
    masters: dict[str, dict]        # our macros as OpenROAD stored them
    exit_code: int
    lib_pins: dict[str, dict[str, str]] = field(default_factory=dict)  # "lib/cell" -> {pin: direction}


def openroad_read(lefs: list[Path], libs: list[Path], run: Path, *, kit_cell_lef: bool = True,
                  name: str = "read") -> OpenroadRead:
    """Read the kit tech LEF (+ the kit cell LEF), `lefs` and `libs` in OpenROAD; report every
    [WARNING/[ERROR line and what OpenROAD stored for the macros of `lefs`."""
    import os
    import subprocess
    from .. import kit
    ours = sorted({m for p in lefs for m in parse_lef(Path(p).read_text())})
    files = [kit.path("sc_techlef")] + ([kit.path("sc_lef")] if kit_cell_lef else []) + list(lefs)
    tcl = [f"read_lef {{{p}}}" for p in files] + [f"read_liberty {{{p}}}" for p in libs]
    tcl += [
        "set vf_db [ord::get_db]",
        f"set vf_ours {{{' '.join(ours)}}}",
        "foreach vf_lib [$vf_db getLibs] { foreach vf_m [$vf_lib getMasters] {",
        "  if {[lsearch -exact $vf_ours [$vf_m getName]] < 0} continue",
        "  set vf_site [$vf_m getSite]",
        "  puts \"VF_MASTER [$vf_m getName] [$vf_m getWidth] [$vf_m getHeight] [expr {$vf_site eq {NULL} ? {none} : [$vf_site getName]}] [$vf_m getType]\"",
        "  foreach vf_t [$vf_m getMTerms] { puts \"VF_MTERM [$vf_m getName] [$vf_t getName] [$vf_t getSigType] [$vf_t getIoType]\" }",
        "} }",
        "foreach vf_c [get_lib_cells -quiet */viafinger_hd__*] {",
        "  foreach vf_p [get_lib_pins -quiet -of_objects $vf_c] {",
        "    puts \"VF_LIBPIN [get_full_name $vf_c] [get_property $vf_p name] [get_property $vf_p direction]\"",
        "  }",
        "}",
        "puts VF_DONE",
        "exit",
    ]
    script = run / f"{name}.tcl"
    script.write_text("\n".join(tcl) + "\n")
    p = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(script)], cwd=run,
                       capture_output=True, text=True, stdin=subprocess.DEVNULL,
                       env=dict(os.environ, OMP_NUM_THREADS="1", TMPDIR="/tmp"))
    log = run / f"{name}.log"
    text = p.stdout + p.stderr
    log.write_text(text)
    problems = [l for l in text.splitlines() if _OR_PROBLEM.search(l)]
    if "VF_DONE" not in p.stdout:
        problems.append(f"OpenROAD did not finish (exit {p.returncode}); see {log}")
    masters: dict[str, dict] = {}
    lib_pins: dict[str, dict[str, str]] = {}
    for l in p.stdout.splitlines():
        f = l.split()
        if f[:1] == ["VF_MASTER"]:
            masters[f[1]] = {"width": int(f[2]), "height": int(f[3]), "site": f[4], "type": f[5], "pins": {}}
        elif f[:1] == ["VF_MTERM"] and f[1] in masters:
            masters[f[1]]["pins"][f[2]] = (f[3], f[4])
        elif f[:1] == ["VF_LIBPIN"]:
            lib_pins.setdefault(f[1], {})[f[2]] = f[3]
    return OpenroadRead(log, problems, masters, p.returncode, lib_pins)


# ============================================================ a LEF against its GDS
def check_against_gds(text: str, cell_name: str, gds: Path | None = None) -> list[str]:
    """The LEF `text` against what the cell's GDS gives (lef_text): [] when equal, else every
    line that differs ("-" from the GDS, "+" in the LEF)."""
    import difflib
    want = lef_text(cell_name, gds)
    if text == want:
        return []
    return [ln for ln in difflib.unified_diff(want.splitlines(), text.splitlines(), lineterm="", n=0)
            if ln[:1] in "+-" and not ln.startswith(("+++", "---"))] or ["the texts differ in line ends"]
