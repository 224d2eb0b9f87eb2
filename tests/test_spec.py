"""The project's files against ../shared/spec.yaml (read in place). The one test module that
reads it (viafinger.spec.shared_spec()); the library itself reads viafinger/library.yaml.

Compared, each from the real file (never re-derived from the spec):
  library values (viafinger/library.yaml, what `make lib` and the block read): every value
      the spec holds, key by key, equal (numbers to 1e-9);
  block SDC (block/<block.DESIGN>/constraint.sdc): clock port and period, uncertainty,
      input/output delay = io_delay_fraction x period, driving cell and pin, output
      load, timing derates, max transition / fan-out / capacitance;
  block config (block/<block.DESIGN>/config.mk, as make expands it after the platform's
      config): platform, place density, OR_SEED, tap and fill cells, sign-off corners;
  corner-RC pairs: per spec corner the config's Liberty files and OpenRCX rules file,
      and the Magic extract style our code (signoff/extract.py) uses for that corner;
  Liberty headers (views/lib/*.lib): delay model, units, thresholds, slew derate,
      default_max_transition, and nom_* / operating conditions matching the corner;
  Liberty loads: max_capacitance on max_capacitance_step's grid and reaching the transition
      max_capacitance_from names; index_2_first_load, index_2_points and the
      index_2_last_load rule in every table (and the characterizer reading the same);
  template (viafinger.template.TEMPLATE and the rails frame() draws).

tests/cases/spec/*.yaml: one value one step off in a temp copy; the comparison must fail.
  target: sdc | config | lib:<corner key> | template | magic_style | library
  replace: [old, new]      (file targets; `old` must occur exactly once)
  edit: {op: ..., ...}     (lib targets: one liberty load rule one step off, see lib_edit)
  set: {key: value}        (template, library: dotted keys; magic_style: corner -> style)
  expect: the problem key the comparison must report
"""
from __future__ import annotations

import copy
import re
from pathlib import Path

import klayout.db as db
import pytest
import yaml

from viafinger import kit, paths, spec, template
from viafinger.signoff import block

CASES = Path(__file__).resolve().parent / "cases" / "spec"
DESIGN = block.DESIGN
EPS = 1e-9


def _num(x) -> float | None:
    try:
        return float(x)
    except (TypeError, ValueError):
        return None


def _eq(a, b) -> bool:
    fa, fb = _num(a), _num(b)
    if fa is not None and fb is not None:
        return abs(fa - fb) <= EPS * max(1.0, abs(fb))
    return a == b


# ----------------------------------------------------------------------------- SDC

def _opt(words: list[str], flag: str):
    return words[words.index(flag) + 1] if flag in words else None


def _positional(words: list[str], flags_with_value=("-clock", "-name", "-period", "-lib_cell", "-pin",
                                                    "-waveform")) -> list[str]:
    out, skip = [], False
    for w in words:
        if skip:
            skip = False
        elif w in flags_with_value:
            skip = True
        elif not w.startswith("-"):
            out.append(w)
    return out


def sdc_problems(sdc: Path, sp: dict) -> list[tuple[str, str]]:
    b = sp["block"]
    s = block.read_sdc(sdc)
    bad: list[tuple[str, str]] = []

    def need(key, got, want):
        if not _eq(got, want):
            bad.append((key, f"{got!r} != spec {want!r}"))

    def one(cmd):
        occ = s.get(cmd, [])
        if len(occ) != 1:
            bad.append((cmd, f"{len(occ)} {cmd} commands (want 1)"))
            return None
        return occ[0]

    if s["unparsed"]:
        bad.append(("unparsed", f"SDC lines not compared: {s['unparsed']}"))
    clk = one("create_clock")
    period = None
    clock_name = None
    if clk:
        period = _num(_opt(clk, "-period"))
        clock_name = _opt(clk, "-name")
        need("clock_period", period, b["clock_period"])
        need("clock_port", _positional(clk), [f"[get_ports {b['clock_port']}]"])
    unc = one("set_clock_uncertainty")
    if unc:
        pos = _positional(unc)
        need("clock_uncertainty", _num(pos[0]) if pos else None, b["clock_uncertainty"])
        need("clock_uncertainty_target", pos[1:], [f"[get_clocks {clock_name}]"])
    for cmd, key, target in (("set_input_delay", "input_delay", "[all_inputs -no_clocks]"),
                             ("set_output_delay", "output_delay", "[all_outputs]")):
        w = one(cmd)
        if w:
            pos = _positional(w)
            want = b["io_delay_fraction"] * b["clock_period"]
            need(key, _num(pos[0]) if pos else None, want)
            need(f"{key}_clock", _opt(w, "-clock"), clock_name)
            need(f"{key}_target", pos[1:], [target])
    drv = one("set_driving_cell")
    if drv:
        need("driving_cell", [_opt(drv, "-lib_cell"), _opt(drv, "-pin")], list(b["driving_cell"]))
        need("driving_cell_target", _positional(drv), ["[all_inputs -no_clocks]"])
    load = one("set_load")
    if load:
        pos = _positional(load)
        need("output_load", _num(pos[0]) if pos else None, b["output_load"])
        need("output_load_target", pos[1:], ["[all_outputs]"])
    derates = {}
    for w in s.get("set_timing_derate", []):
        flags = [x for x in w if x.startswith("-")]
        pos = _positional(w)
        if len(flags) != 1 or flags[0] not in ("-early", "-late") or len(pos) != 1:
            bad.append(("timing_derate", f"derate restricted or malformed: {w}"))
            continue
        if flags[0] in derates:
            bad.append(("timing_derate", f"{flags[0]} given twice"))
        derates[flags[0]] = _num(pos[0])
    need("timing_derate_early", derates.get("-early"), b["timing_derate"]["early"])
    need("timing_derate_late", derates.get("-late"), b["timing_derate"]["late"])
    for cmd, key in (("set_max_transition", "max_transition"), ("set_max_fanout", "max_fanout"),
                     ("set_max_capacitance", "max_capacitance")):
        w = one(cmd)
        if w:
            pos = _positional(w)
            need(key, _num(pos[0]) if pos else None, b[key])
            need(f"{key}_target", pos[1:], ["[current_design]"])
    return bad


# ----------------------------------------------------------------------------- config

def config_problems(config: Path, sp: dict, density: bool = True) -> list[tuple[str, str]]:
    """The block config against the spec; density=False for the routability block, whose
    utilization and density are the gate's own (as high as its kit twin routes cleanly)."""
    b = sp["block"]
    names = ["PLATFORM", "PLACE_DENSITY", "PLACE_DENSITY_LB_ADDON", "OR_SEED", "TAP_CELL_NAME",
             "FILL_CELLS", "CORNERS", "SETUP_CORNER", "HOLD_CORNER", "TYPICAL_CORNER", "SDC_FILE"]
    v = block.config_values(config, names, platform=True)
    bad = []

    def need(key, got, want):
        if not _eq(got, want):
            bad.append((key, f"{got!r} != spec {want!r}"))

    need("platform", v["PLATFORM"], b["platform"])
    if density:
        need("place_density", _num(v["PLACE_DENSITY"]), b["place_density"])
    need("place_density_lb_addon", v["PLACE_DENSITY_LB_ADDON"], "")
    need("or_seed", _num(v["OR_SEED"]), b["or_seed"])
    need("tap_cell", v["TAP_CELL_NAME"], sp["kit"]["tap_cell"])
    need("fill_cells", sorted(v["FILL_CELLS"].split()), sorted(sp["kit"]["fill_cells"]))
    need("corners", sorted(v["CORNERS"].split()), sorted(spec.corner_keys()))
    sc = b["signoff_corners"]
    need("setup_corner", v["SETUP_CORNER"], sc["setup"])
    need("hold_corner", v["HOLD_CORNER"], sc["hold"])
    need("typical_corner", v["TYPICAL_CORNER"], sc["typical"])
    return bad


def magic_styles(monkeypatch) -> dict[str, str]:
    """The Magic extract style our code (signoff/extract.py) runs for each corner:
    the Tcl it would hand to Magic is captured instead of run."""
    from viafinger.signoff import extract, magic

    class Captured(Exception):
        pass

    seen = {}

    def fake_run(script, cwd, name="run"):
        raise Captured(script)

    monkeypatch.setattr(magic, "run", fake_run)
    for key in spec.corner_keys():
        try:
            extract.extract_for_corner("viafinger_hd__inv_1", key, gds=kit.path("sc_gds"))
        except Captured as e:
            m = re.search(r"^set style \{(.*)\}$", str(e), re.M)
            seen[key] = m.group(1) if m else None
    return seen


def magic_extract_styles() -> set[str]:
    """Extract style names of the kit's Magic tech ("ngspice" with variants "()", "(hrhc)" ...)."""
    text = kit.path("magic_tech").read_text()
    m = re.search(r"^extract\s*$(.*?)^end\s*$", text, re.M | re.S)
    assert m, "no extract section in the Magic tech file"
    names = set()
    for base, variants in re.findall(r"^\s*style\s+(\S+)(?:\s+variants\s+(\S+))?", m.group(1), re.M):
        names.add(base)
        for v in re.findall(r"\([^)]*\)", variants or ""):
            names.add(base + v)
    return names


def corner_rc_problems(config: Path, styles: dict[str, str], sp: dict) -> list[tuple[str, str]]:
    """Per spec corner: Liberty files, OpenRCX rules file and Magic style."""
    keys = spec.corner_keys()
    names = [f"{k.upper()}_LIB_FILES" for k in keys] + [f"{k.upper()}_RCX_RULES" for k in keys]
    v = block.config_values(config, names + ["RCX_RULES"], platform=True)
    openlane = kit.path("openlane_dir")
    bad = []
    for k in keys:
        c = sp["corners"][k]
        libs = v[f"{k.upper()}_LIB_FILES"].split()
        want_libs = [str(kit.sc_lib(c["name"])), str(paths.liberty(c["name"]))]
        if sorted(libs) != sorted(want_libs):
            bad.append((f"corner_lib:{k}", f"{libs} != {want_libs}"))
        rcx = v[f"{k.upper()}_RCX_RULES"]
        if rcx != str(openlane / c["block_rc"]):
            bad.append((f"corner_rcx:{k}", f"{rcx} != {openlane / c['block_rc']}"))
        elif not Path(rcx).exists():
            bad.append((f"corner_rcx:{k}", f"{rcx} does not exist"))
        st = styles.get(k)
        if st != c["cell_rc"]:
            bad.append((f"corner_style:{k}", f"{st!r} != spec {c['cell_rc']!r}"))
        elif st not in magic_extract_styles():
            bad.append((f"corner_style:{k}", f"Magic tech has no extract style {st}"))
    typ = sp["block"]["signoff_corners"]["typical"]
    if v["RCX_RULES"] != v[f"{typ.upper()}_RCX_RULES"]:
        bad.append(("rcx_rules", f"the flow's RCX_RULES {v['RCX_RULES']} is not the typical corner's"))
    return bad


# ----------------------------------------------------------------------------- Liberty

def liberty_header(lib: Path) -> dict:
    """Library-level attributes (before the first cell) of a Liberty file."""
    text = lib.read_text()
    head = text[:text.find("\n    cell") if "\n    cell" in text else len(text)]
    head = re.sub(r"/\*.*?\*/", "", head, flags=re.S)
    h: dict = {}
    m = re.search(r'^\s*library\s*\(\s*"?([\w.]+)"?\s*\)', head, re.M)
    h["library"] = m.group(1) if m else None
    for k, val in re.findall(r"^\s{4}(\w+)\s*:\s*\"?([^\";]*)\"?\s*;", head, re.M):
        h.setdefault(k, val.strip())
    m = re.search(r'capacitive_load_unit\s*\(\s*([0-9.]+)\s*,\s*"?(\w+)"?\s*\)', head)
    h["capacitive_load_unit"] = [float(m.group(1)), m.group(2)] if m else None
    m = re.search(r'operating_conditions\s*\(\s*"?(\w+)"?\s*\)\s*\{(.*?)\}', head, re.S)
    if m:
        h["operating_conditions"] = m.group(1)
        h["oc"] = dict(re.findall(r"(\w+)\s*:\s*\"?([^\";]*)\"?\s*;", m.group(2)))
    h["voltage_map"] = {n: float(x) for n, x in
                        re.findall(r'voltage_map\s*\(\s*"?(\w+)"?\s*,\s*([-0-9.]+)\s*\)', head)}
    return h


def liberty_problems(lib: Path, corner_key: str, sp: dict) -> list[tuple[str, str]]:
    L = sp["liberty"]
    c = sp["corners"][corner_key]
    h = liberty_header(lib)
    kith = liberty_header(kit.sc_lib(c["name"]))
    bad = []

    def need(key, got, want):
        if not _eq(got, want):
            bad.append((key, f"{lib.name}: {got!r} != {want!r}"))

    for key in ("delay_model", "time_unit", "voltage_unit", "current_unit", "leakage_power_unit",
                "slew_derate_from_library", "default_max_transition"):
        need(key, h.get(key), L[key])
    need("capacitive_load_unit", h.get("capacitive_load_unit"), [float(x) for x in L["capacitive_load_unit"][:1]]
         + [L["capacitive_load_unit"][1]])
    for base in ("input_threshold_pct", "output_threshold_pct", "slew_lower_threshold_pct",
                 "slew_upper_threshold_pct"):
        for edge in ("rise", "fall"):
            need(f"{base}_{edge}", _num(h.get(f"{base}_{edge}")), L[base][edge])
    need("library", h.get("library"), f"viafinger_hd__{c['name']}")
    need("nom_voltage", _num(h.get("nom_voltage")), c["voltage"])
    need("nom_temperature", _num(h.get("nom_temperature")), c["temperature"])
    # Liberty's nom_process is a number: the kit's own value at this corner
    need("nom_process", _num(h.get("nom_process")), _num(kith.get("nom_process")))
    need("operating_conditions", h.get("operating_conditions"), c["name"])
    need("default_operating_conditions", h.get("default_operating_conditions"), c["name"])
    oc = h.get("oc", {})
    need("oc_voltage", _num(oc.get("voltage")), c["voltage"])
    need("oc_temperature", _num(oc.get("temperature")), c["temperature"])
    need("vpwr", h["voltage_map"].get("VPWR"), c["voltage"])
    # the corner name itself: <process>_<temp>C_<v>v<vv>
    m = re.fullmatch(r"(\w\w)_(n?)(\d+)C_(\d)v(\d+)", c["name"])
    if not m or m.group(1) != c["process"] or \
            not _eq((-1 if m.group(2) else 1) * int(m.group(3)), c["temperature"]) or \
            not _eq(float(f"{m.group(4)}.{m.group(5)}"), c["voltage"]):
        bad.append(("corner_name", f"{c['name']} does not spell {c['process']}/{c['temperature']}/{c['voltage']}"))
    return bad


# ----------------------------------------------------------------------------- Liberty loads
# The rule viafinger.char.characterize implements for the last index_2 load (it refuses any
# other spec text); compared here with the spec's words.
INDEX_2_LAST_RULE = "max(corner, tt) max_capacitance of the pin"
# The tables' transitions at max_capacitance come from runs identical to the search's up to
# ngspice's tolerances: 1e-4 relative (0.15 ps at 1.5 ns).
NUMERIC_TOL = 1e-4


def _floats(text: str) -> list[float]:
    return [float(x) for x in re.findall(r"-?\d[\d.eE+-]*", text)]


def liberty_pins(lib: Path) -> dict:
    """Per (cell, output pin): max_capacitance and every table (kind, index_2, values rows)."""
    text = re.sub(r"/\*.*?\*/", "", lib.read_text(), flags=re.S)
    out: dict = {}
    cells_ = [(m.group(1), m.start()) for m in re.finditer(r'\bcell\s*\(\s*"?([\w]+)"?\s*\)\s*\{', text)]
    for i, (cell, start) in enumerate(cells_):
        end = cells_[i + 1][1] if i + 1 < len(cells_) else len(text)
        body = text[start:end]
        pins = [(m.group(1), m.start()) for m in re.finditer(r'\bpin\s*\(\s*"?([\w]+)"?\s*\)\s*\{', body)]
        for j, (pin, ps) in enumerate(pins):
            pb = body[ps:pins[j + 1][1] if j + 1 < len(pins) else len(body)]
            if not re.search(r'direction\s*:\s*"?output', pb):
                continue
            m = re.search(r"max_capacitance\s*:\s*([^;]+);", pb)
            tables = []
            for t in re.finditer(r'\b(\w+)\s*\(\s*"[^"]*"\s*\)\s*\{([^{}]*)\}', pb):
                i2 = re.search(r'index_2\s*\(\s*"([^"]*)"', t.group(2))
                vals = re.search(r"values\s*\((.*?)\);", t.group(2), re.S)
                if i2 and vals:
                    rows = [_floats(r) for r in re.findall(r'"([^"]*)"', vals.group(1))]
                    tables.append((t.group(1), _floats(i2.group(1)), rows))
            out[(cell, pin)] = {"max_capacitance": _num(m.group(1)) if m else None, "tables": tables}
    return out


def liberty_load_problems(lib: Path, corner_key: str, sp: dict, tt_lib: Path) -> list[tuple[str, str]]:
    """max_capacitance and index_2 of every output pin against the spec's liberty keys:
    max_capacitance on the max_capacitance_step grid; every index_2 starting at
    index_2_first_load with index_2_points loads and ending at max(this corner's, tt's)
    max_capacitance of the pin; where the tables end at the pin's own max_capacitance, the
    worst transition there (every timing group, every input transition) reaches the value
    named by max_capacitance_from: within it, and within two steps' worth of it."""
    L = sp["liberty"]
    bad: list[tuple[str, str]] = []
    step, first, npts = float(L["max_capacitance_step"]), float(L["index_2_first_load"]), int(L["index_2_points"])
    if " ".join(str(L["index_2_last_load"]).split()) != INDEX_2_LAST_RULE:
        bad.append(("index_2_last_load", f"spec rule {L['index_2_last_load']!r} is not {INDEX_2_LAST_RULE!r}"))
    src = L["max_capacitance_from"]
    target = _num(L.get(src)) if src in L else None
    if target is None:
        bad.append(("max_capacitance_from", f"{src!r} names no liberty value"))
    pins, tt = liberty_pins(lib), liberty_pins(tt_lib)
    if not pins:
        bad.append(("liberty_pins", f"{lib.name}: no output pins read"))
    for (cell, pin), d in sorted(pins.items()):
        m = d["max_capacitance"]
        mt = tt.get((cell, pin), {}).get("max_capacitance")
        if m is None or mt is None:
            bad.append(("max_capacitance_step", f"{cell} {pin}: max_capacitance missing here or at tt"))
            continue
        if abs(m / step - round(m / step)) > 1e-6:
            bad.append(("max_capacitance_step", f"{cell} {pin}: {m} is not a multiple of {step}"))
        last = max(m, mt)
        for kind, i2, _ in d["tables"]:
            if not _eq(i2[0], first):
                bad.append(("index_2_first_load", f"{cell} {pin} {kind}: {i2[0]} != {first}"))
            if len(i2) != npts:
                bad.append(("index_2_points", f"{cell} {pin} {kind}: {len(i2)} loads != {npts}"))
            if not _eq(i2[-1], last):
                bad.append(("index_2_last_load", f"{cell} {pin} {kind}: ends at {i2[-1]} != max({m}, tt {mt})"))
        trans = [(i2, rows) for kind, i2, rows in d["tables"] if kind in ("rise_transition", "fall_transition")]
        if target is None or not trans or not all(_eq(i2[-1], m) for i2, _ in trans):
            continue
        worst = max(r[-1] for _, rows in trans for r in rows)
        slope = max((r[-1] - r[-2]) / (i2[-1] - i2[-2]) for i2, rows in trans for r in rows)
        if not (target - 2 * slope * step - NUMERIC_TOL * target <= worst <= target * (1 + NUMERIC_TOL)):
            bad.append(("max_capacitance_from", f"{cell} {pin}: worst transition {worst} ns at max_capacitance "
                                                f"{m} pF does not reach {src} = {target} ns within one step"))
    return bad


def lib_edit(text: str, e: dict, sp: dict) -> str:
    """A Liberty edited by one rule one step off (spec cases): op index_2_first | index_2_last
    (every index_2's first / last load moved by `steps` max_capacitance steps), index_2_drop
    (the load at position `at` removed from every index_2), max_capacitance (every value moved
    by `steps` steps), transitions (every rise/fall_transition value times `factor`)."""
    step = float(sp["liberty"]["max_capacitance_step"])

    def fmt(v):
        return f"{v:.7g}"

    def on_index_2(fn):
        return re.sub(r'(index_2\s*\(\s*")([^"]*)(")',
                      lambda m: m.group(1) + ", ".join(fmt(v) for v in fn(_floats(m.group(2)))) + m.group(3), text)
    op = e["op"]
    if op == "index_2_first":
        new = on_index_2(lambda v: [v[0] + e["steps"] * step] + v[1:])
    elif op == "index_2_last":
        new = on_index_2(lambda v: v[:-1] + [v[-1] + e["steps"] * step])
    elif op == "index_2_drop":
        new = on_index_2(lambda v: v[:e["at"]] + v[e["at"] + 1:])
    elif op == "max_capacitance":
        new = re.sub(r"(max_capacitance\s*:\s*)([^;]+);",
                     lambda m: f"{m.group(1)}{fmt(float(m.group(2)) + e['steps'] * step)};", text)
    elif op == "transitions":
        new = re.sub(r'(\b(?:rise|fall)_transition\s*\(\s*"[^"]*"\s*\)\s*\{[^{}]*?values\s*\()(.*?)(\);)',
                     lambda m: m.group(1) + re.sub(r"-?\d[\d.eE+-]*",
                                                   lambda x: fmt(float(x.group()) * e["factor"]), m.group(2))
                     + m.group(3), text, flags=re.S)
    else:
        raise AssertionError(f"unknown lib edit {op!r}")
    assert new != text, f"edit {e} changed nothing"
    return new


# ----------------------------------------------------------------------------- template

def _get(d: dict, dotted: str):
    for k in dotted.split("."):
        d = d[k]
    return d


def _set(d: dict, dotted: str, value) -> None:
    ks = dotted.split(".")
    for k in ks[:-1]:
        d = d[k]
    d[ks[-1]] = value


def template_problems(tpl: dict, sp: dict) -> list[tuple[str, str]]:
    t = sp["template"]
    bad = []

    def need(key, got, want):
        g = list(got) if isinstance(got, tuple) else got
        w = list(want) if isinstance(want, tuple) else want
        if isinstance(w, dict) and isinstance(g, dict):
            g = {a: list(b) if isinstance(b, tuple) else b for a, b in g.items()}
            w = {a: list(b) if isinstance(b, tuple) else b for a, b in w.items()}
            if set(g) != set(w) or any(not _eq(g[x], w[x]) for x in w):
                bad.append((key, f"{got!r} != spec {want!r}"))
        elif isinstance(w, list) and isinstance(g, list):
            if len(g) != len(w) or any(not _eq(a, b) for a, b in zip(g, w)):
                bad.append((key, f"{got!r} != spec {want!r}"))
        elif not _eq(g, w):
            bad.append((key, f"{got!r} != spec {want!r}"))

    for key in ("height", "site", "site_width", "pin_layer", "gate_length", "nfet", "pfet",
                "nfet_min_width", "pfet_min_width", "areaid_standardc", "taps_inside_cells",
                "nwell", "nsdm", "psdm", "hvtp", "bulk_pins", "pin_purposes"):
        need(key, tpl.get(key), t[key])
    need("rails.layer", tpl.get("rail_layer"), t["rails"]["layer"])
    need("rails.width", tpl.get("rail_width"), t["rails"]["width"])
    return bad


def drawn_rails() -> dict:
    """Rails as template.frame() draws them (2 sites): met1 boxes and supply labels."""
    ly = db.Layout()
    ly.dbu = 0.001
    cell = ly.create_cell("t")
    w = template.frame(ly, cell, 2)
    m1 = ly.layer(68, 20)
    boxes = sorted(((s.box.bottom * ly.dbu, s.box.top * ly.dbu, s.box.left * ly.dbu, s.box.right * ly.dbu)
                    for s in cell.shapes(m1).each() if s.is_box()))
    labels = {s.text.string: s.text.y * ly.dbu for s in cell.shapes(ly.layer(68, 5)).each() if s.is_text()}
    return {"width": w, "met1": boxes, "labels": labels}


# ----------------------------------------------------------------------------- tests on the real files

@pytest.fixture(scope="module")
def sp():
    return spec.shared_spec()


def library_problems(lib: dict, sp: dict, where: str = "") -> list[tuple[str, str]]:
    """Every value of the spec against the library's (viafinger/library.yaml), key by key."""
    bad: list[tuple[str, str]] = []
    for k, want in sp.items():
        key = f"{where}.{k}" if where else str(k)
        if not isinstance(lib, dict) or k not in lib:
            bad.append((key, f"library.yaml has no {key} (spec: {want!r})"))
        elif isinstance(want, dict):
            bad += library_problems(lib[k], want, key)
        elif isinstance(want, list):
            got = lib[k]
            if not isinstance(got, list) or len(got) != len(want) or not all(
                    _eq(a, b) if not isinstance(b, (list, dict)) else a == b for a, b in zip(got, want)):
                bad.append((key, f"library.yaml {got!r}, spec {want!r}"))
        elif not _eq(lib[k], want):
            bad.append((key, f"library.yaml {lib[k]!r}, spec {want!r}"))
    return bad


def test_library_values_match_spec(sp):
    assert library_problems(spec.spec(), sp) == []


def test_only_this_test_reads_the_shared_spec():
    """`make lib` builds from the repository alone: nothing but this module reads
    ../shared/spec.yaml (shared_spec / spec_path), and the library's values load without it."""
    users = []
    for root in (paths.REPO / "viafinger", paths.REPO / "tests", paths.REPO / "tools"):
        for f in sorted(root.rglob("*.py")):
            if f.name in ("spec.py", "test_spec.py"):
                continue
            if re.search(r"\b(shared_spec|spec_path)\b|shared/spec\.yaml", f.read_text()):
                users.append(str(f.relative_to(paths.REPO)))
    assert users == []
    import subprocess
    import sys
    code = ("from viafinger import spec, template\n"
            "assert spec.spec()['template']['height'] == template.H\n"
            "try:\n    spec.shared_spec()\nexcept Exception as e:\n    print('ERR', e)\n")
    env = dict(__import__("os").environ, VIAFINGER_SPEC="/nonexistent/nokit/spec.yaml")
    r = subprocess.run([sys.executable, "-c", code], capture_output=True, text=True, env=env,
                       cwd=paths.REPO, timeout=300)
    assert r.returncode == 0, r.stderr
    assert "ERR spec not found at /nonexistent/nokit/spec.yaml" in r.stdout


def _real_sdc() -> Path:
    return Path(block.config_values(block.config_path(DESIGN), ["SDC_FILE"])["SDC_FILE"])


def test_sdc_matches_spec(sp):
    assert _real_sdc() == block.design_dir(DESIGN) / "constraint.sdc"
    assert sdc_problems(_real_sdc(), sp) == []


def test_config_matches_spec(sp):
    assert config_problems(block.config_path(DESIGN), sp) == []


@pytest.mark.parametrize("design", [d for d in block.DESIGNS if d != DESIGN])
def test_other_blocks_match_spec(design, sp):
    """Every other block in block/ (the routability block): its SDC and its config but for the
    placement density, which the routability gate sets itself."""
    sdc = Path(block.config_values(block.config_path(design), ["SDC_FILE"])["SDC_FILE"])
    assert sdc == block.design_dir(design) / "constraint.sdc"
    assert sdc_problems(sdc, sp) == []
    assert config_problems(block.config_path(design), sp, density=False) == []


def test_corner_rc_pairs_match_spec(sp, monkeypatch):
    styles = magic_styles(monkeypatch)
    assert corner_rc_problems(block.config_path(DESIGN), styles, sp) == []


@pytest.mark.parametrize("key", ["tt", "ss", "ff"])
def test_liberty_header_matches_spec(sp, key):
    assert key in spec.corner_keys()
    lib = paths.liberty(sp["corners"][key]["name"])
    assert lib.exists(), f"{lib} is missing"
    assert liberty_problems(lib, key, sp) == []


@pytest.mark.parametrize("key", ["tt", "ss", "ff"])
def test_liberty_loads_match_spec(sp, key):
    """max_capacitance and index_2 of the committed Liberty against the spec's rules, and
    the characterizer reading the same rules."""
    from viafinger.char import characterize
    L = sp["liberty"]
    R = characterize._check_rules()
    assert R == {"target": float(L[L["max_capacitance_from"]]), "step": float(L["max_capacitance_step"]),
                 "first": float(L["index_2_first_load"]), "points": int(L["index_2_points"])}
    assert characterize.TT == "tt"
    lib = paths.liberty(sp["corners"][key]["name"])
    assert liberty_load_problems(lib, key, sp, paths.liberty(sp["corners"]["tt"]["name"])) == []


def test_views_lib_holds_only_spec_corners(sp):
    names = {sp["corners"][k]["name"] for k in spec.corner_keys()}
    found = {p.name for p in (paths.VIEWS / "lib").glob("*.lib")}
    assert found == {f"viafinger_hd__{n}.lib" for n in names}


def test_template_matches_spec(sp):
    assert template_problems(template.TEMPLATE, sp) == []
    assert template.H == sp["template"]["height"] and template.SITE == sp["template"]["site_width"]


def test_drawn_rails_match_spec(sp):
    """Rails on met1, width 0.48, centred on the cell edges; VPWR on top, VGND at the bottom."""
    t = sp["template"]
    r = drawn_rails()
    assert t["rails"]["layer"] == "met1" and t["rails"]["centred_on_cell_edges"] is True
    half = t["rails"]["width"] / 2
    want = [(-half, half), (t["height"] - half, t["height"] + half)]
    got = sorted({(round(b, 4), round(tp, 4)) for b, tp, l, rt in r["met1"]
                  if l <= 0 and rt >= r["width"]})
    assert got == [(round(a, 4), round(b, 4)) for a, b in want]
    top, bottom = ("VPWR", "VGND") if t["rails"]["vpwr"] == "top" else ("VGND", "VPWR")
    assert abs(r["labels"][top] - t["height"]) < EPS and abs(r["labels"][bottom]) < EPS
    assert t["rails"]["vgnd"] == ("bottom" if t["rails"]["vpwr"] == "top" else "top")


# ----------------------------------------------------------------------------- cases that must fail

def _cases():
    files = sorted(CASES.glob("*.yaml"))
    assert files, f"no cases in {CASES}"
    return [pytest.param(yaml.safe_load(p.read_text()), id=p.stem) for p in files]


def _replace_once(src: Path, dst: Path, old: str, new: str) -> Path:
    text = src.read_text()
    assert text.count(old) == 1, f"{old!r} occurs {text.count(old)} times in {src}"
    dst.write_text(text.replace(old, new))
    return dst


@pytest.mark.parametrize("case", _cases())
def test_case_fails(case, sp, tmp_path, monkeypatch):
    target = case["target"]
    expect = case["expect"]
    if target == "sdc":
        f = _replace_once(_real_sdc(), tmp_path / "constraint.sdc", *case["replace"])
        bad = sdc_problems(f, sp)
    elif target == "config":
        # the value is in the design's config.mk or in the blocks' shared block/sky130hd.mk,
        # which it includes: the copy of the one that holds it is edited
        cfg, shared = block.config_path(DESIGN), block.BLOCK_ROOT / "sky130hd.mk"
        if case["replace"][0] in cfg.read_text():
            f = _replace_once(cfg, tmp_path / "config.mk", *case["replace"])
        else:
            shared = _replace_once(shared, tmp_path / "sky130hd.mk", *case["replace"])
            f = tmp_path / "config.mk"
            f.write_text(cfg.read_text())
        # the copy lives elsewhere: keep its sources pointing at the block folder
        text = f.read_text().replace("BLOCK_DIR      := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))",
                                     f"BLOCK_DIR      := {block.design_dir(DESIGN)}")
        include = "include $(BLOCK_DIR)/../sky130hd.mk"
        assert text.count(include) == 1, f"{cfg} does not include the blocks' shared settings once"
        f.write_text(text.replace(include, f"include {shared}"))
        bad = config_problems(f, sp) + corner_rc_problems(f, magic_styles(monkeypatch), sp)
    elif target.startswith("lib:"):
        key = target.split(":", 1)[1]
        src = paths.liberty(sp["corners"][key]["name"])
        if "edit" in case:
            f = tmp_path / src.name
            f.write_text(lib_edit(src.read_text(), case["edit"], sp))
        else:
            f = _replace_once(src, tmp_path / src.name, *case["replace"])
        tt_lib = f if key == "tt" else paths.liberty(sp["corners"]["tt"]["name"])
        bad = liberty_problems(f, key, sp) + liberty_load_problems(f, key, sp, tt_lib)
    elif target == "template":
        tpl = copy.deepcopy(template.TEMPLATE)
        for k, val in case["set"].items():
            _get(tpl, k)  # the key must exist
            _set(tpl, k, val)
        bad = template_problems(tpl, sp)
    elif target == "library":
        lib = copy.deepcopy(spec.spec())
        for k, val in case["set"].items():
            _get(lib, k)  # the key must exist
            _set(lib, k, val)
        bad = library_problems(lib, sp)
    elif target == "magic_style":
        styles = magic_styles(monkeypatch)
        for k, val in case["set"].items():
            assert k in styles
            styles[k] = val
        bad = corner_rc_problems(block.config_path(DESIGN), styles, sp)
    else:
        raise AssertionError(f"unknown case target {target!r}")
    keys = [k for k, _ in bad]
    assert expect in keys, f"the comparison did not report {expect!r}; it reported {bad}"


# ----------------------------------------------------------------------------- just past the comparison
# _eq's tolerance is EPS x max(1, |spec value|). Each number moved by 1.1 of it, up and down,
# must be reported under its key alone; moved by 0.9 of it, up and down, not at all. Two
# keys of the Liberty header and the template are compared exactly (a list, or a dict of
# lists, compared whole: capacitive_load_unit, bulk_pins): there the move by 0.9 is reported
# as well.
PAST, INSIDE = 1.1, 0.9


def _moved(v: float, k: float) -> float:
    return v + k * EPS * max(1.0, abs(v))


def _numbers(d, where=()):
    """(path, value) of every number in nested dicts and lists (a bool is not a number)."""
    if isinstance(d, dict):
        for k, v in d.items():
            yield from _numbers(v, where + (k,))
    elif isinstance(d, (list, tuple)):
        for i, v in enumerate(d):
            yield from _numbers(v, where + (i,))
    elif isinstance(d, (int, float)) and not isinstance(d, bool):
        yield where, d


def _put(d, where, value) -> None:
    for k in where[:-1]:
        d = d[k]
    if isinstance(d, tuple):
        raise AssertionError(f"{where}: a tuple")
    d[where[-1]] = value


def _judge_moves(key: str, problems_at, v: float, exact: bool = False) -> list[str]:
    """Move one number (problems_at(new value) -> problems) by PAST and INSIDE tolerances up
    and down; what went wrong (empty: each move judged as it must be). `exact`: the key is
    compared exactly, the move INSIDE reported too."""
    wrong = []
    for sign in (1, -1):
        for k in (PAST, INSIDE):
            keys = [p for p, _ in problems_at(_moved(v, sign * k))]
            want = [key] if k == PAST or exact else []
            if keys != want:
                wrong.append(f"{key} {v!r} moved {sign * k:+g} x tolerance: reported {keys}, want {want}")
    return wrong


def test_library_numbers_just_past_the_comparison(sp):
    """Every number of the spec, in a copy of the library's values, moved just past and just
    inside the comparison's tolerance, up and down."""
    base = spec.spec()
    nums = list(_numbers(sp))
    assert len(nums) > 40, nums
    wrong = []
    for where, v in nums:
        key = ".".join(str(k) for k in where if isinstance(k, str))

        def at(new, where=where):
            lib = copy.deepcopy(base)
            _put(lib, where, new)
            return library_problems(lib, sp)
        wrong += _judge_moves(key, at, v)
    assert wrong == [], "\n".join(wrong)


# the numbers of the block SDC: (the text around the number, once in the file; its key)
SDC_NUMBERS = [("-period 5.0 ", "clock_period"), ("set_clock_uncertainty 0.10 ", "clock_uncertainty"),
               ("set_input_delay 1.0 ", "input_delay"), ("set_output_delay 1.0 ", "output_delay"),
               ("set_load 0.0334 ", "output_load"), ("-early 0.95\n", "timing_derate_early"),
               ("-late 1.05\n", "timing_derate_late"), ("set_max_transition 0.75 ", "max_transition"),
               ("set_max_fanout 10 ", "max_fanout"), ("set_max_capacitance 0.2 ", "max_capacitance")]
NUMBER = re.compile(r"(?<![\w.])-?\d+(?:\.\d+)?")


def _renumbered(snippet: str, new: float) -> str:
    m = NUMBER.search(snippet)
    return snippet[:m.start()] + repr(new) + snippet[m.end():]


def test_sdc_numbers_just_past_the_comparison(sp, tmp_path):
    """Every number of the block SDC, in a copy, moved just past and just inside the
    comparison's tolerance, up and down."""
    src = _real_sdc()
    text = src.read_text()
    # every number of its commands is one of SDC_NUMBERS
    found = [m.group() for ln in text.splitlines() if not ln.lstrip().startswith("#") for m in NUMBER.finditer(ln)]
    assert len(found) == len(SDC_NUMBERS), found
    wrong = []
    for snippet, key in SDC_NUMBERS:
        v = float(NUMBER.search(snippet).group())

        def at(new, snippet=snippet):
            f = _replace_once(src, tmp_path / "constraint.sdc", snippet, _renumbered(snippet, new))
            return sdc_problems(f, sp)
        wrong += _judge_moves(key, at, v)
    assert wrong == [], "\n".join(wrong)


def _config_copy(tmp_path: Path, old: str, new: str) -> Path:
    """A copy of the block config (and of block/sky130hd.mk when `old` is there) with `old`
    replaced by `new`, as test_case_fails makes it."""
    cfg, shared = block.config_path(DESIGN), block.BLOCK_ROOT / "sky130hd.mk"
    if old in cfg.read_text():
        f = _replace_once(cfg, tmp_path / "config.mk", old, new)
    else:
        shared = _replace_once(shared, tmp_path / "sky130hd.mk", old, new)
        f = tmp_path / "config.mk"
        f.write_text(cfg.read_text())
    text = f.read_text().replace("BLOCK_DIR      := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))",
                                 f"BLOCK_DIR      := {block.design_dir(DESIGN)}")
    include = "include $(BLOCK_DIR)/../sky130hd.mk"
    assert text.count(include) == 1
    f.write_text(text.replace(include, f"include {shared}"))
    return f


CONFIG_NUMBERS = [("PLACE_DENSITY = 0.60", "place_density"), ("OR_SEED = 42", "or_seed")]


def test_config_numbers_just_past_the_comparison(sp, tmp_path):
    """The block config's numbers (place density, OR_SEED), in a copy, moved just past and
    just inside the comparison's tolerance, up and down."""
    wrong = []
    for snippet, key in CONFIG_NUMBERS:
        v = float(NUMBER.search(snippet).group())

        def at(new, snippet=snippet):
            return config_problems(_config_copy(tmp_path, snippet, _renumbered(snippet, new)), sp)
        wrong += _judge_moves(key, at, v)
    assert wrong == [], "\n".join(wrong)


# the numbers of a Liberty header the comparison reads: (the line, the number its group 2; key)
_THRESHOLDS = ("input_threshold_pct", "output_threshold_pct", "slew_lower_threshold_pct", "slew_upper_threshold_pct")
LIB_HEADER_NUMBERS = (
    [(r"^(\s*slew_derate_from_library\s*:\s*)([^;]+)(;)", "slew_derate_from_library"),
     (r"^(\s*default_max_transition\s*:\s*)([^;]+)(;)", "default_max_transition")]
    + [(rf"^(\s*{b}_{e}\s*:\s*)([^;]+)(;)", f"{b}_{e}") for b in _THRESHOLDS for e in ("rise", "fall")]
    + [(r"^(\s*nom_process\s*:\s*)([^;]+)(;)", "nom_process"), (r"^(\s*nom_voltage\s*:\s*)([^;]+)(;)", "nom_voltage"),
       (r"^(\s*nom_temperature\s*:\s*)([^;]+)(;)", "nom_temperature"),
       (r"^(\s*voltage\s*:\s*)([^;]+)(;)", "oc_voltage"), (r"^(\s*temperature\s*:\s*)([^;]+)(;)", "oc_temperature"),
       (r'^(\s*voltage_map\s*\(\s*"VPWR"\s*,\s*)([^)]+)(\))', "vpwr"),
       (r"^(\s*capacitive_load_unit\s*\(\s*)([^,]+)(,)", "capacitive_load_unit")])


@pytest.mark.parametrize("key", ["tt", "ss", "ff"])
def test_liberty_header_numbers_just_past_the_comparison(sp, key, tmp_path):
    """Every number of the corner's Liberty header the comparison reads, in a copy of the
    header, moved just past and just inside the comparison's tolerance, up and down
    (capacitive_load_unit is compared exactly)."""
    src = paths.liberty(sp["corners"][key]["name"])
    text = src.read_text()
    head = text[:text.index("\n    cell")] + "\n}\n"
    f = tmp_path / src.name
    f.write_text(head)
    assert liberty_problems(f, key, sp) == []
    wrong = []
    for pattern, k in LIB_HEADER_NUMBERS:
        found = list(re.finditer(pattern, head, re.M))
        assert len(found) == 1, (pattern, len(found))
        m = found[0]

        def at(new, m=m):
            f.write_text(head[:m.start(2)] + repr(new) + head[m.end(2):])
            return liberty_problems(f, key, sp)
        wrong += _judge_moves(k, at, float(m.group(2)), exact=k == "capacitive_load_unit")
    assert wrong == [], "\n".join(wrong)


TEMPLATE_KEYS = ("height", "site_width", "gate_length", "nfet_min_width", "pfet_min_width", "areaid_standardc",
                 "nwell", "nsdm", "psdm", "hvtp", "bulk_pins", "pin_purposes", "rail_width")


def _listed(x):
    if isinstance(x, dict):
        return {k: _listed(v) for k, v in x.items()}
    if isinstance(x, (list, tuple)):
        return [_listed(v) for v in x]
    return x


def test_template_numbers_just_past_the_comparison(sp):
    """Every number of the template the comparison reads, in a copy, moved just past and
    just inside the comparison's tolerance, up and down (bulk_pins' layer pairs are compared
    exactly)."""
    base = _listed(template.TEMPLATE)
    nums = [(w, v) for w, v in _numbers(base) if w[0] in TEMPLATE_KEYS]
    assert {w[0] for w, _ in nums} == set(TEMPLATE_KEYS)
    assert not [w for w, _ in _numbers(base) if w[0] not in TEMPLATE_KEYS and w[0] in sp["template"]]
    wrong = []
    for where, v in nums:
        key = "rails.width" if where[0] == "rail_width" else where[0]

        def at(new, where=where):
            tpl = copy.deepcopy(base)
            _put(tpl, where, new)
            return template_problems(tpl, sp)
        wrong += _judge_moves(key, at, v, exact=key == "bulk_pins")
    assert wrong == [], "\n".join(wrong)


# ----------------------------------------------------------------------------- Liberty loads, one pin
def _one_pin_liberty(path: Path, sp: dict, m: float, tables, first=None, last=None, points=None) -> Path:
    """A Liberty of one cell with one output pin: max_capacitance m; per table (kind, rows),
    each row (worst, slope) linear in the load, its last value `worst` at the last load and
    `slope` ns/pF over the last step; index_2 `points` loads geometric from `first` to `last`
    (default: the spec's first load and point count, and m)."""
    L = sp["liberty"]
    first = float(L["index_2_first_load"]) if first is None else first
    last = m if last is None else last
    n = int(L["index_2_points"]) if points is None else points
    i2 = [first * (last / first) ** (j / (n - 1)) for j in range(n)]
    i2[-1] = last
    body = []
    for kind, rows in tables:
        vals = ", ".join('"' + ", ".join(repr(w - s * (last - x)) for x in i2) + '"' for w, s in rows)
        body += [f'                {kind} ("tr_2_{n}") {{', '                    index_1 ("0.01, 1.5");',
                 f'                    index_2 ("{", ".join(repr(x) for x in i2)}");',
                 f"                    values ({vals});", "                }"]
    path.write_text("\n".join(['library ("t") {', '    cell ("c") {', '        pin ("Y") {',
                               '            direction : "output";', f"            max_capacitance : {m!r};",
                               "            timing () {", '                related_pin : "A";', *body,
                               "            }", "        }", "    }", "}"]) + "\n")
    return path


def _load_keys(f: Path, sp: dict) -> list[str]:
    return sorted({k for k, _ in liberty_load_problems(f, "tt", sp, f)})


def test_liberty_loads_just_past_each_rule(sp, tmp_path):
    """One output pin (max_capacitance 0.1598 pF, its two transition tables ending there at
    default_max_transition): as written, nothing reported; then each rule just past and just
    inside, on each side: the first and the last index_2 load (EPS), the point count (one
    less, one more), max_capacitance off its step grid (1e-6 of a step), the worst transition
    at max_capacitance above max_capacitance_from (NUMERIC_TOL) and below it (two slopes'
    worth of a step plus NUMERIC_TOL)."""
    L = sp["liberty"]
    target, step = float(L[L["max_capacitance_from"]]), float(L["max_capacitance_step"])
    first, m, s = float(L["index_2_first_load"]), 1598 * step, 5.0
    f = tmp_path / "one_pin.lib"

    def keys(worst=target, **kw):
        kw.setdefault("m", m)
        return _load_keys(_one_pin_liberty(f, sp, tables=[("rise_transition", [(worst, s)]),
                                                         ("fall_transition", [(worst * 0.9, s)])], **kw), sp)
    assert keys() == []
    wrong = []
    for sign in (1, -1):
        for k in (PAST, INSIDE):
            got = {"index_2_first_load": keys(first=_moved(first, sign * k)),
                   "index_2_last_load": keys(last=_moved(m, sign * k)),
                   "max_capacitance_step": keys(m=m + sign * k * 1e-6 * step),
                   "max_capacitance_from": keys(worst=target * (1 + k * NUMERIC_TOL) if sign > 0
                                                else target - k * (2 * s * step + NUMERIC_TOL * target))}
            for rule, reported in got.items():
                want = [rule] if k == PAST else []
                if reported != want:
                    wrong.append(f"{rule} moved {sign * k:+g} x its tolerance: reported {reported}, want {want}")
    for n, want in ((6, ["index_2_points"]), (7, []), (8, ["index_2_points"])):
        if keys(points=n) != want:
            wrong.append(f"{n} loads: reported {keys(points=n)}, want {want}")
    assert wrong == [], "\n".join(wrong)


def test_liberty_loads_worst_and_slope_in_both_orders(sp, tmp_path):
    """The worst transition at max_capacitance is the largest over the tables and their rows,
    the slope the steepest: unequal tables and rows, each in both orders. One past the upper
    bound beside one at the target: reported; one far under the lower bound beside one at the
    target: not reported; a worst inside the lower bound by the steeper slope, outside it by
    the gentler: not reported. The least, the first or the last taken instead each fails one."""
    L = sp["liberty"]
    target, step = float(L[L["max_capacitance_from"]]), float(L["max_capacitance_step"])
    m = 1598 * step
    f = tmp_path / "one_pin.lib"

    def margin(s):
        return 2 * s * step + NUMERIC_TOL * target

    over, under = target * (1 + PAST * NUMERIC_TOL), target - 2 * margin(5.0)
    between = target - INSIDE * margin(10.0)
    assert between < target - margin(1.0)
    cases = [  # (rise rows, fall rows, reported)
        ([(target, 5.0)], [(over, 5.0)], ["max_capacitance_from"]),
        ([(target * 0.99, 5.0), (over, 5.0)], [(target * 0.9, 5.0)], ["max_capacitance_from"]),
        ([(target, 5.0)], [(under, 5.0)], []),
        ([(target, 5.0), (under, 5.0)], [(under, 5.0)], []),
        ([(between, 1.0)], [(between, 10.0)], []),
        ([(between, 1.0), (between, 10.0)], [(between * 0.9, 1.0)], []),
    ]
    wrong = []
    for rise, fall, want in cases:
        for a, b in ((rise, fall), (fall, rise)):
            for ra, rb in ((a, b), (a[::-1], b[::-1])):
                tables = [("rise_transition", ra), ("fall_transition", rb)]
                got = _load_keys(_one_pin_liberty(f, sp, m, tables), sp)
                if got != want:
                    wrong.append(f"{tables}: reported {got}, want {want}")
    assert wrong == [], "\n".join(wrong)
