"""Per-cell report: reports/<cell>.md (one page) and its layout picture reports/img/<cell>.png.

The page holds what the cell is and why it is sized so (the cell module's docstring and
CellDef.notes), the layout rendered by KLayout in batch from build/gds/<cell>.gds, the
comparison with the nearest kit cell from viafinger.char.compare (tt and ss), and the
sign-off status (Magic DRC in the tapped context, the kit KLayout deck, the layer checks,
netgen LVS), all computed afresh.  The text has fixed number formats and no dates or
absolute paths, so re-running on the same inputs rewrites it byte for byte.

tests/test_report.py re-measures every figure with its own bench (tests/report_bench/).
"""
from __future__ import annotations

import importlib
import os
import re
import subprocess
from pathlib import Path

from .. import cells, kit, paths
from ..errors import ViafingerError
from ..spec import corner as spec_corner
from ..spec import spec

CORNERS = ("tt", "ss")
PNG_MAX_BYTES = 100_000

# Table rows: (label, key, unit, scale, format).  key: ("arc", quantity, load index) |
# ("cap",) | ("leak", vector) | ("sites",) | ("fet", kind).  Parsed back by tests/test_report.py.
UNITS = {"ps": 1e3, "fJ": 1.0, "fF": 1.0, "pW": 1.0}


def _rows(cell: str, res: dict) -> list[tuple[str, tuple, str, str]]:
    loads = res["point"]["loads"]
    rows = [("width (sites)", ("sites",), "", "{:d}")]
    for kind in ("nfet", "pfet"):
        rows.append((f"{kind} W total (um)", ("fet", kind), "", "{:.2f}"))
    arcs = sorted(next(iter(res["corners"].values()))["ours"]["arcs"])
    for arc in arcs:
        pre = f"{arc} " if len(arcs) > 1 else ""
        for q, unit, fmt in (("cell_rise", "ps", "{:.2f}"), ("cell_fall", "ps", "{:.2f}"),
                             ("rise_transition", "ps", "{:.2f}"), ("fall_transition", "ps", "{:.2f}"),
                             ("rise_energy", "fJ", "{:.3f}"), ("fall_energy", "fJ", "{:.3f}"),
                             ("cycle_energy", "fJ", "{:.3f}")):
            for j, load in enumerate(loads):
                rows.append((f"{pre}{q} @ {load:g} pF ({unit})", ("arc", arc, q, j), unit, fmt))
    pins = sorted(next(iter(res["corners"].values()))["ours"]["cap"])
    for p in pins:
        rows.append((f"input cap {p} (fF)", ("cap", p), "fF", "{:.4f}"))
    vectors = sorted(next(iter(res["corners"].values()))["ours"]["leak"])
    for v in vectors:
        rows.append((f"leakage {v} (pW)", ("leak", v), "pW", "{:.3f}"))
    return rows


def _value(res: dict, corner: str, side: str, key: tuple, unit: str) -> float:
    if key[0] == "sites":
        return res["widths"][side][0]
    c = res["corners"][corner][side]
    if key[0] == "fet":
        return c["fets"][key[1]]
    if key[0] == "arc":
        load = res["point"]["loads"][key[3]]
        a = c["arcs"][key[1]]
        if key[2] == "cycle_energy":
            return (a["rise_energy"][load] + a["fall_energy"][load]) * UNITS[unit]
        return a[key[2]][load] * UNITS[unit]
    if key[0] == "cap":
        cp = c["cap"][key[1]]
        return (cp["rise"] + cp["fall"]) / 2
    if key[0] == "leak":
        return c["leak"][key[1]]
    raise KeyError(key)


def table(cell: str, res: dict) -> list[str]:
    corners = [k for k in CORNERS if k in res["corners"]]
    head = "| figure | " + " | ".join(f"ours {k} | kit {k} | ratio {k}" for k in corners) + " |"
    sep = "|---|" + "---:|" * (3 * len(corners))
    out = [head, sep]
    for label, key, unit, fmt in _rows(cell, res):
        cols = []
        for k in corners:
            o, t = _value(res, k, "ours", key, unit), _value(res, k, "kit", key, unit)
            ratio = o / t if t else float("nan")
            cols += [fmt.format(o), fmt.format(t), f"{ratio:.4f}"]
        out.append(f"| {label} | " + " | ".join(cols) + " |")
    return out


def summary(res: dict) -> str:
    """One line: the largest |ours/kit - 1| per group of figures, per corner."""
    parts = []
    for k in [c for c in CORNERS if c in res["corners"]]:
        C = res["corners"][k]
        groups = {"delays and transitions": [], "cycle energy": [], "input cap": [], "leakage": []}
        for arc, a in C["ours"]["arcs"].items():
            b = C["kit"]["arcs"][arc]
            for q in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                groups["delays and transitions"] += [a[q][x] / b[q][x] - 1 for x in a[q]]
            groups["cycle energy"] += [(a["rise_energy"][x] + a["fall_energy"][x]) /
                                       (b["rise_energy"][x] + b["fall_energy"][x]) - 1 for x in a["rise_energy"]]
        for p, cp in C["ours"]["cap"].items():
            kp = C["kit"]["cap"][p]
            groups["input cap"].append((cp["rise"] + cp["fall"]) / (kp["rise"] + kp["fall"]) - 1)
        for v, x in C["ours"]["leak"].items():
            groups["leakage"].append(x / C["kit"]["leak"][v] - 1)
        txt = ", ".join(f"{g} {100 * max(abs(d) for d in ds):.1f} %" for g, ds in groups.items() if ds)
        parts.append(f"{k}: {txt}")
    return "Largest |ours / kit - 1|: " + "; ".join(parts) + "."


# ----------------------------------------------------------------------------- text pieces
def _doc(cell: str) -> tuple[str, str]:
    """(one-line description, sizing paragraph) from the cell module's docstring."""
    cd = cells.get(cell)
    mod = importlib.import_module(cd.build.__module__)
    doc = (mod.__doc__ or "").strip()
    if not doc:
        raise ViafingerError(f"{mod.__name__} has no docstring to describe {cell}")
    first = doc.splitlines()[0]
    desc = first.split(":", 1)[1].strip() if first.startswith(cell + ":") else first
    desc = desc.rstrip(".")
    desc = desc[:1].upper() + desc[1:]
    paras = re.split(r"\n\s*\n", doc)
    sizing = next((p for p in paras if p.lstrip().startswith("Sizing:")), "")
    sizing = " ".join(sizing.split())
    return desc, sizing


def signoff(cell: str) -> str:
    from ..signoff import drc, layers, lvs
    gds = paths.gds(cell)
    run = paths.run_dir("report_drc", cell)
    m = drc.cell_in_context(gds, cell, run)
    k = drc.klayout_drc(run / f"ctx_{cell}.gds", f"ctx_{cell}", run)
    le = layers.check(gds, cell)
    v = lvs.cell_lvs(cell)
    lvs_txt = "match" if v.match else "MISMATCH (" + "; ".join(v.problems) + ")"
    return (f"Magic drc(full) in the tapped two-row context: {m.count} errors; kit KLayout deck "
            f"(feol, beol, offgrid): {k.count} errors; layer checks: {len(le)} errors; "
            f"LVS (netgen, Magic extraction vs cdl/{cell}.cdl): {lvs_txt}.")


# ----------------------------------------------------------------------------- picture
_RENDER = r'''
import pya
gds, cell, out, lyp = $gds, $cell, $out, $lyp
w, h = int($w), int($h)
view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("default-text-size", "0.12")
cv = view.load_layout(gds, True)
view.load_layer_props(lyp)
view.select_cell(view.cellview(cv).layout().cell(cell).cell_index(), cv)
view.max_hier()
it = view.begin_layers()
while not it.at_end():
    lp = it.current()
    # keep drawing layers, pins and labels; hide marker/id layers that cover the cell
    if lp.source_layer in (81, 78, 93, 94) and lp.source_datatype in (0, 4, 44, 20):
        lp.visible = False
        view.set_layer_properties(it, lp)
    it.next()
view.zoom_fit()
view.save_image_with_options(out, w, h, 0, 0, 0, pya.DBox(), False)
'''


def render_png(cell: str, width: int = 300, height: int = 520) -> bytes:
    """The layout of build/gds/<cell>.gds as PNG bytes (KLayout in batch, kit layer colours)."""
    gds = paths.gds(cell)
    if not gds.exists():
        raise ViafingerError(f"{gds} is missing: run `python -m viafinger gds` first")
    lyp = kit.pdk_dir() / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
    if not lyp.exists():
        raise ViafingerError(f"the kit lacks {lyp} (layer colours for the picture)")
    run = paths.run_dir("report_png", cell)
    tmp = run / f"{cell}.png"
    tmp.unlink(missing_ok=True)
    script = run / "render.py"
    text = _RENDER
    for k, v in {"gds": repr(str(gds.resolve())), "cell": repr(cell), "out": repr(str(tmp)),
                 "lyp": repr(str(lyp)), "w": str(width), "h": str(height)}.items():
        text = text.replace("$" + k, v)
    script.write_text(text)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    p = subprocess.run(["klayout", "-b", "-nc", "-rx", "-r", str(script)], cwd=run, env=env,
                       capture_output=True, text=True, stdin=subprocess.DEVNULL)
    (run / "render.log").write_text(p.stdout + "\n--- stderr ---\n" + p.stderr)
    if p.returncode != 0 or not tmp.exists():
        raise ViafingerError(f"KLayout could not render {cell} (exit {p.returncode}); see {run}/render.log")
    data = tmp.read_bytes()
    if len(data) > PNG_MAX_BYTES:
        raise ViafingerError(f"{tmp} is {len(data)} bytes (> {PNG_MAX_BYTES}); render smaller")
    return data


def _write_if_changed(out: Path, data: bytes) -> None:
    out.parent.mkdir(parents=True, exist_ok=True)
    if out.exists() and out.read_bytes() == data:
        return
    tmp = out.with_name(out.name + ".tmp%d" % os.getpid())
    tmp.write_bytes(data)
    tmp.replace(out)


# ----------------------------------------------------------------------------- the page
def render(cell: str, res: dict, signoff_line: str) -> str:
    from ..char import compare
    cd = cells.get(cell)
    desc, sizing = _doc(cell)
    (s_o, w_o), (s_k, w_k) = res["widths"]["ours"], res["widths"]["kit"]
    pt = res["point"]
    funcs = ", ".join(f"{o} = {f}" for o, f in cd.outputs.items())
    notes = ", ".join(f"{k} {v}" for k, v in sorted(cd.notes.items()))
    corners = [k for k in CORNERS if k in res["corners"]]
    cnames = ", ".join(f"{k} = {spec_corner(k)['name']}" for k in corners)
    B = compare.BENCH
    lines = [
        f"# {cell}",
        "",
        f"{desc}. Function {funcs}; inputs {', '.join(cd.inputs)}; drive {cd.drive}; "
        f"{s_o} sites ({w_o:.2f} um) x {spec()['template']['height']:.2f} um. "
        f"Nearest kit cell: {cd.kit_equivalent} ({s_k} sites).",
        "",
        f"{sizing}" if sizing else "",
        f"(CellDef.notes: {notes}.)" if notes else "",
        "",
        f"![layout of {cell}](img/{cell}.png)",
        "",
        f"## Against {cd.kit_equivalent}",
        "",
        f"Both cells C-only extracted by Magic the same way (ours: build/ext/<corner>/{cell}.spice; "
        f"the kit cell from the kit GDS with the same cell_rc style), simulated side by side in one "
        f"ngspice session per corner ({cnames}; libs.tech/ngspice models), input transition "
        f"{pt['slew']:g} ns (20-80 %, linear ramp), loads {' and '.join(f'{x:g}' for x in pt['loads'])} pF. "
        f"Ratio = ours / kit.",
        "",
        *table(cell, res),
        "",
        summary(res),
        "",
        "Definitions: delays 50 % input to 50 % output; transitions 20-80 % of the output; energy = "
        f"energy drawn from VPWR (with VPB) in the {B['window_ns']:g} ns window of the output edge, "
        "leakage removed, and the load's C*V^2/2 removed on either edge (internal energy in the "
        "kit Liberty's rise_power / fall_power convention: positive on the rise, negative on the "
        "fall); cycle_energy = rise + fall (+ C*V^2 switching energy = the supply's energy per "
        "cycle); input cap = input charge over "
        f"an edge / V at {pt['loads'][0]:g} pF, mean of rise and fall; leakage = V x DC supply "
        "current per input state. Width in sites from the outline 236/0 (ours) and areaid.sc 81/4 "
        "(kit) in the GDS; W from the extracted netlists. Bench: viafinger.char.compare; every figure "
        "is re-measured by tests/test_report.py with its own deck.",
        "",
        "## Sign-off",
        "",
        signoff_line,
        "",
    ]
    text = "\n".join(lines)
    text = re.sub(r"\n{3,}", "\n\n", text)
    return text


def write_report(cell: str) -> Path:
    """Compute everything first (comparison, picture, sign-off); then write the PNG and the page."""
    from ..char import compare
    cells.get(cell)
    kit.check()
    res = compare.compare(cell, list(CORNERS))
    png = render_png(cell)
    text = render(cell, res, signoff(cell))
    _write_if_changed(paths.REPORTS / "img" / f"{cell}.png", png)
    out = paths.report(cell)
    _write_if_changed(out, text.encode())
    return out


def write_reports(cell_names: list[str]) -> list[Path]:
    """reports/<cell>.md (+ reports/img/<cell>.png) for each cell; unknown cells fail first."""
    for c in cell_names:
        cells.get(c)
    for c in cell_names:                       # inputs present before anything is written
        if not paths.gds(c).exists():
            raise ViafingerError(f"{paths.gds(c)} is missing: run `python -m viafinger gds` first; nothing was written")
        for k in CORNERS:
            if not paths.extracted(c, k).exists():
                raise ViafingerError(f"{paths.extracted(c, k)} is missing: run `python -m viafinger extract` "
                                     "first; nothing was written")
    return [write_report(c) for c in cell_names]
