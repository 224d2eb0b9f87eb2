"""Per-cell report: reports/<cell>.md (one page) and its layout picture reports/img/<cell>.png.

The page holds what the cell is and why it is sized so (the cell module's docstring and
CellDef.notes), the layout rendered by KLayout in batch from build/gds/<cell>.gds, the
layout section (gate columns and pitches from CellDef.place, why one site less does not
fit and every met1 use from CellDef.notes: see LAYOUT_KEYS), the committed sizing sweep
(reports/data/<cell>_sweep.json, written by viafinger.char.sweep), the comparison with the
nearest kit cell from viafinger.char.compare (tt and ss): the aims (compare.AIMS, each not
met named for UNMET.md) and the figures per timing arc, and the sign-off status (Magic DRC
in the tapped context, the kit KLayout deck, the layer checks, netgen LVS), all computed
afresh.  The text has fixed number formats and no dates or absolute paths, so re-running
on the same inputs rewrites it byte for byte.

Its last line records the key of its inputs (viafinger.pagekeys; `inputs_key`): the cell's
GDS, its extracted netlists at tt and ss, its CellDef (function, drive, kit cell), module
(docstring, notes, placement), CDL and sweep file, the model files of tt and ss, the kit's GDS
and the kit files the sign-off and the picture read (KIT_FILES, the layer colours), and the
code the page goes through (SOURCES, viafinger/library.yaml).  Not in it: the versions of
Magic, netgen, ngspice and KLayout.  `python -m viafinger report` (make lib) writes again only
the pages whose recorded key differs from their key now, or whose page or picture is
missing (`--full`: every page; `--cell C`: those pages).

tests/test_report.py re-measures every figure of our cell with its own bench (tests/report_bench/)
and checks the kit cell's against fixtures that bench wrote (tests/fixtures/report_kit/).
"""
from __future__ import annotations

import json
import os
import re
import subprocess
from pathlib import Path

from .. import cells, kit, pagekeys, paths
from ..errors import ViafingerError
from ..spec import corner as spec_corner
from ..spec import spec

CORNERS = ("tt", "ss")
PNG_MAX_BYTES = 100_000
PKG = Path(__file__).resolve().parent.parent
# the code a page goes through: this writer, the comparison bench and its SPICE and waveform
# side, the sweep's judge, the Liberty function parser, the spec reader and the library's
# values, the layer table and template, the cell registry and generator (layout notes), the
# sign-off (DRC in context, layer checks, extraction, LVS) with its scripts
SOURCES = tuple(PKG / f for f in (
    "views/report.py", "char/compare.py", "char/models.py", "char/wave.py", "char/sweep.py", "views/liberty.py",
    "spec.py", "library.yaml", "tech.py", "template.py", "cells/__init__.py", "generator.py",
    "signoff/drc.py", "signoff/context.py", "signoff/magic.py", "signoff/magic_drc.tcl", "signoff/layers.py",
    "signoff/extract.py", "signoff/magic_ext.tcl", "signoff/lvs.py", "signoff/netgen_setup.tcl"))
# the kit's files a page reads (kit.path keys): its cells' GDS, Magic's tech, netgen's setup,
# the KLayout deck; and the picture's layer colours (LAYER_COLOURS, under the kit folder)
KIT_FILES = ("sc_gds", "magic_tech", "magicrc", "netgen_setup", "klayout_drc")
LAYER_COLOURS = "libs.tech/klayout/tech/sky130A.lyp"

# Main table rows: (label, key, unit, format).  key: ("arc", group, quantity, load index) |
# ("leak", vector) | ("sites",) | ("fet", kind).  Parsed back by tests/test_report.py.
UNITS = {"ps": 1e3, "fJ": 1.0, "fF": 1.0, "pW": 1.0}
ARC_ROWS = (("cell_rise", "ps", "{:.2f}"), ("cell_fall", "ps", "{:.2f}"),
            ("rise_transition", "ps", "{:.2f}"), ("fall_transition", "ps", "{:.2f}"),
            ("rise_energy", "fJ", "{:.3f}"), ("fall_energy", "fJ", "{:.3f}"),
            ("cycle_energy", "fJ", "{:.3f}"))

# The layout section reads CellDef.place (the generator's Placement: the gate columns, their
# x and the contacting of each gap) when the cell has one, and these CellDef.notes keys
# (everything else in notes that is a plain number or word is listed in the
# "(CellDef.notes: ...)" line):
#   "columns":  (only without CellDef.place)
#               [(gate, pitch_um, kind), ...] every gate column of the cell left to right;
#               gate: the gate net(s) as text (e.g. "A" or "A/CIN" for n/p); pitch_um: the
#               distance from the previous gate centre (the first: from the left cell edge);
#               kind: "edge" (first column only), "contacted", "uncontacted" or "break" --
#               the diffusion between this gate and the previous one.
#               A gap that breaks in either row is "break", else one contacted in either
#               row is "contacted", else "uncontacted".
#   "right_edge": um from the last gate centre to the right cell edge (only with "columns").
#   "one_site_less": text: why the cell does not fit one site narrower.
#   "met1":     [(what, reason), ...] every use of met1 inside the cell (not the rails); one
#               entry may name several shapes.  The page states the number of met1 shapes
#               off the rails, counted in the GDS, beside the list.
# A value may be a callable (called with no arguments when the report is written).
# The tests check columns, pitches and kinds and the met1 count against the GDS.
LAYOUT_KEYS = ("columns", "right_edge", "one_site_less", "met1")
COLUMN_KINDS = ("edge", "contacted", "uncontacted", "break")


def _groups(res: dict) -> list[str]:
    return list(res["groups"])


def _gfig(res: dict, corner: str, side: str) -> dict:
    from ..char import compare
    key = (corner, side)
    cache = res.setdefault("_gfig", {})
    if key not in cache:
        cache[key] = compare.group_figures(res["cell"], res["corners"][corner][side])
    return cache[key]


def _rows(cell: str, res: dict) -> list[tuple[str, tuple, str, str]]:
    loads = res["point"]["loads"]
    rows = [("width (sites)", ("sites",), "", "{:d}")]
    for kind in ("nfet", "pfet"):
        rows.append((f"{kind} W total (um)", ("fet", kind), "", "{:.2f}"))
    groups = _groups(res)
    for g in groups:
        pre = f"{g} " if len(groups) > 1 else ""
        for q, unit, fmt in ARC_ROWS:
            for j, load in enumerate(loads):
                rows.append((f"{pre}{q} @ {load:g} pF ({unit})", ("arc", g, q, j), unit, fmt))
    vectors = list(next(iter(res["corners"].values()))["ours"]["leak"])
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
        return _gfig(res, corner, side)[key[1]][key[2]][load] * UNITS[unit]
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


def aims_table(cell: str, res: dict) -> tuple[list[str], list[dict]]:
    """The aims (compare.AIMS): | aim | corner | ours | kit | ratio | target | status |."""
    from ..char import compare
    rows = compare.aims(cell, res)
    out = ["| aim | corner | ours | kit | ratio | target | status |", "|---|---|---:|---:|---:|---|---|"]
    for r in rows:
        fmt = compare.AIM_UNITS[r["name"]][1]
        out.append(f"| {r['label']} | {r['corner']} | {fmt.format(r['ours'])} | {fmt.format(r['kit'])} | "
                   f"{r['ratio']:.4f} | ratio {r['rel']} {r['limit']:g} | {'met' if r['met'] else 'UNMET'} |")
    return out, rows


def summary(cell: str, res: dict) -> str:
    """One line: the largest |ours/kit - 1| per group of figures, per corner."""
    parts = []
    for k in [c for c in CORNERS if c in res["corners"]]:
        C = res["corners"][k]
        go, gk = _gfig(res, k, "ours"), _gfig(res, k, "kit")
        groups = {"delays and transitions": [], "cycle energy": [], "input cap": [], "leakage": []}
        for g, a in go.items():
            b = gk[g]
            for q in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                groups["delays and transitions"] += [a[q][x] / b[q][x] - 1 for x in a[q]]
            groups["cycle energy"] += [a["cycle_energy"][x] / b["cycle_energy"][x] - 1 for x in a["cycle_energy"]]
        for p, cp in C["ours"]["cap"].items():
            kp = C["kit"]["cap"][p]
            groups["input cap"].append((cp["rise"] + cp["fall"]) / (kp["rise"] + kp["fall"]) - 1)
        for v, x in C["ours"]["leak"].items():
            groups["leakage"].append(x / C["kit"]["leak"][v] - 1)
        txt = ", ".join(f"{g} {100 * max(abs(d) for d in ds):.1f} %" for g, ds in groups.items() if ds)
        parts.append(f"{k}: {txt}")
    return "Largest |ours / kit - 1|: " + "; ".join(parts) + "."


# ----------------------------------------------------------------------------- layout notes
def layout_notes(cell: str) -> dict:
    """LAYOUT_KEYS of a cell: columns and right_edge from CellDef.place when it has one,
    else from CellDef.notes; one_site_less and met1 from CellDef.notes."""
    cd = cells.get(cell)
    n = {k: (cd.notes[k]() if callable(cd.notes[k]) else cd.notes[k]) for k in LAYOUT_KEYS if k in cd.notes}
    place = getattr(cd, "place", None)
    if place is not None:
        pl = place()
        cols = []
        for k, c in enumerate(pl.cols):
            g = pl.gaps[k]
            if k == 0:
                kind = "edge"
            elif any(g.brk.values()):
                kind = "break"
            elif any(g.contacted.values()):
                kind = "contacted"
            else:
                kind = "uncontacted"
            cols.append((c.net, round(c.x - (pl.cols[k - 1].x if k else 0.0), 4), kind))
        n["columns"] = cols
        n["right_edge"] = round(pl.width - pl.cols[-1].x, 4)
    return n


def met1_shapes(cell: str) -> int:
    """Merged met1 shapes of build/gds/<cell>.gds that touch neither rail."""
    import klayout.db as db
    from .. import tech
    gds = paths.gds(cell)
    if not gds.exists():
        raise ViafingerError(f"{gds} is missing: run `python -m viafinger gds` first")
    ly = db.Layout()
    ly.read(str(gds))
    c = ly.cell(cell)
    H, rail = spec()["template"]["height"], spec()["template"]["rails"]["width"] / 2
    box = db.Region(c.begin_shapes_rec(ly.layer(*tech.LAYERS["outline"]))).bbox()
    um = lambda v: int(round(v / ly.dbu))  # noqa: E731
    rails = db.Region(db.Box(box.left, um(-rail), box.right, um(rail))) + \
        db.Region(db.Box(box.left, um(H - rail), box.right, um(H + rail)))
    met1 = db.Region(c.begin_shapes_rec(ly.layer(*tech.LAYERS["met1"]))).merged()
    return sum(1 for p in met1.each() if (db.Region(p) & rails).is_empty())


def check_layout_notes(cell: str) -> None:
    """The structured notes a cell module gives (LAYOUT_KEYS), checked for shape."""
    n = layout_notes(cell)
    if "columns" in n:
        cols = n["columns"]
        if not cols or any(len(c) != 3 for c in cols):
            raise ViafingerError(f"{cell}: notes['columns'] must be [(gate, pitch_um, kind), ...]")
        for i, (g, p, kind) in enumerate(cols):
            if kind not in COLUMN_KINDS or (kind == "edge") != (i == 0):
                raise ViafingerError(f"{cell}: column {i + 1} kind {kind!r}: the first is 'edge', the others "
                                     f"one of {COLUMN_KINDS[1:]}")
            if not isinstance(p, (int, float)) or p <= 0:
                raise ViafingerError(f"{cell}: column {i + 1} pitch {p!r}")
        if not isinstance(n.get("right_edge"), (int, float)):
            raise ViafingerError(f"{cell}: notes['columns'] needs notes['right_edge'] (um)")
    if "met1" in n and any(len(m) != 2 for m in n["met1"]):
        raise ViafingerError(f"{cell}: notes['met1'] must be [(what, reason), ...]")


def layout_section(cell: str, res: dict) -> list[str]:
    n = layout_notes(cell)
    if not any(k in n for k in LAYOUT_KEYS):
        return []
    check_layout_notes(cell)
    T = spec()["template"]
    sites, w = res["widths"]["ours"]
    out = ["## Layout", ""]
    if "columns" in n:
        cols = n["columns"]
        out += [f"{len(cols)} gate {'column' if len(cols) == 1 else 'columns'}, left to right; pitch = distance from the previous gate centre "
                "(the first: from the left cell edge); the diffusion between a gate and the one before it "
                "is contacted, left uncontacted (a node joining two series devices only) or broken.", "",
                "| column | gate | pitch (um) | diffusion before it |", "|---:|---|---:|---|"]
        for i, (g, p, kind) in enumerate(cols):
            out.append(f"| {i + 1} | {g} | {p:.3f} | {'cell edge' if kind == 'edge' else kind} |")
        tot = sum(p for _, p, _ in cols) + n["right_edge"]
        counts = {k: sum(1 for c in cols if c[2] == k) for k in COLUMN_KINDS[1:]}
        out += ["", f"Pitches: {counts['contacted']} contacted, {counts['uncontacted']} uncontacted, "
                f"{counts['break']} {'break' if counts['break'] == 1 else 'breaks'}. Sum of the pitches plus {n['right_edge']:.3f} um from the last gate "
                f"to the right edge: {tot:.3f} um; {sites} sites = {w:.2f} um."]
    if "one_site_less" in n:
        out += ["", f"One site less ({sites - 1} sites = {(sites - 1) * T['site_width']:.2f} um) does not fit: "
                f"{n['one_site_less'].strip()}"]
    shapes = met1_shapes(cell)
    m = n.get("met1", [])
    if shapes and not m:
        raise ViafingerError(f"{cell}: {shapes} met1 shapes off the rails, and CellDef.notes['met1'] lists no use")
    if "met1" in n or shapes:
        out += ["", f"met1 inside the cell: {shapes} {'shape' if shapes == 1 else 'shapes'} off the rails "
                "(in the LEF the pin's shapes where on a pin's net, else OBS), for these uses:" if shapes else "met1 inside the cell: none (the rails aside)."]
        if shapes:
            out += ["", "| met1 | reason |", "|---|---|"] + [f"| {a} | {b} |" for a, b in m]
    return out + [""]


# ----------------------------------------------------------------------------- sizing sweep
def sweep_path(cell: str) -> Path:
    """reports/data/<cell>_sweep.json, the committed sizing sweep (viafinger.char.sweep writes
    it; its figures are compare.sweep_figures of each variant, on this report's bench)."""
    return paths.REPORTS / "data" / f"{cell}_sweep.json"


def read_sweep(cell: str) -> dict | None:
    """The committed sweep, checked for shape (None when the cell has none).  Keys: cell,
    note, params [names], figures [compare.sweep_label ...], kit {figure: v}, rows [{label,
    params, chosen, status "fits" | "does not fit", reason, ours {figure: v}}], optionally
    rule {text, objective, constraints [{figure, rel, limit}]} and cdl {param: v}."""
    from ..char import compare
    p = sweep_path(cell)
    if not p.exists():
        return None
    try:
        d = json.loads(p.read_text())
        labels = [compare.sweep_label(n, li, k) for n, li, k in compare.sweep_figure_list(cell)]
        ok = (d["cell"] == cell and d["figures"] == labels and set(d["kit"]) == set(labels)
              and sum(bool(r["chosen"]) for r in d["rows"]) == 1
              and all(list(r["params"]) == d["params"] for r in d["rows"])
              and all(r.get("status", "fits") != "fits" or set(r["ours"]) == set(labels) for r in d["rows"])
              and all(r.get("status", "fits") == "fits" for r in d["rows"] if r["chosen"]))
    except (KeyError, TypeError, ValueError) as e:
        raise ViafingerError(f"{p}: unreadable sweep ({e})")
    if not ok:
        raise ViafingerError(f"{p}: not a sweep of {cell} with the figures {labels}, one chosen row that fits")
    return d


def sweep_section(cell: str) -> list[str]:
    d = read_sweep(cell)
    if d is None:
        return []

    def num(v):
        return f"{v:.4g}" if isinstance(v, float) else str(v)
    R = d.get("rule")
    short = [lab.replace(" per transition", "/transition") for lab in d["figures"]]
    head = ["variant"] + d["params"] + short + ["verdict"]
    out = ["## Sizing sweep", "", d["note"], "", "| " + " | ".join(head) + " |",
           "|---|" + "---:|" * (len(head) - 2) + "---|",
           "| kit | " + " | ".join(["-"] * len(d["params"]) + [num(d["kit"][k]) for k in d["figures"]]) + " | - |"]
    J = {}
    if R:                                    # the rule's verdicts, judged as the sweep judges them
        from ..char import sweep
        J = {j["label"]: j for j in sweep.judge_rows(d)}
    for r in d["rows"]:
        fits = r.get("status", "fits") == "fits"
        fails = [f for f, ok in J[r["label"]]["meets"].items() if not ok] if R and fits else []
        verdict = ("does not fit" if not fits else "chosen" if r["chosen"] else
                   "fails: " + ", ".join(fails) if fails else "meets the rule" if R else "fits")
        figs = [num(r["ours"][k]) if fits else "-" for k in d["figures"]]
        out.append(f"| {r['label']}{' (chosen)' if r['chosen'] else ''} | "
                   + " | ".join([num(r["params"][k]) for k in d["params"]] + figs) + f" | {verdict} |")
    nofit = [f"- {r['label']}: {r.get('reason', '')}" for r in d["rows"] if r.get("status", "fits") != "fits"]
    if nofit:
        out += ["", "Variants that do not fit:", "", *nofit]
    ch = next(r for r in d["rows"] if r["chosen"])
    out += ["", f"Chosen: {ch['label']} (" + ", ".join(f"{k} {num(ch['params'][k])}" for k in d["params"]) + ")."]
    return out + [""]


# ----------------------------------------------------------------------------- text pieces
def _doc(cell: str) -> tuple[str, str]:
    """(one-line description, sizing paragraph) from the cell module's docstring."""
    mod = cells.module(cell)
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
    lyp = kit.pdk_dir() / LAYER_COLOURS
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
    L = spec()["liberty"]
    funcs = ", ".join(f"{o} = {f}" for o, f in cd.outputs.items())
    notes = ", ".join(f"{k} {v}" for k, v in sorted(cd.notes.items())
                      if k not in LAYOUT_KEYS and isinstance(v, (int, float, str)))
    corners = [k for k in CORNERS if k in res["corners"]]
    cnames = ", ".join(f"{k} = {spec_corner(k)['name']}" for k in corners)
    B = compare.BENCH
    aims_lines, aim_rows = aims_table(cell, res)
    unmet = [r for r in aim_rows if not r["met"]]
    n_arcs, n_groups = len(res["arcs"]), len(res["groups"])
    mck = compare.MAXCAP_CORNER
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
        *layout_section(cell, res),
        *sweep_section(cell),
        f"## Against {cd.kit_equivalent}",
        "",
        f"Both cells C-only extracted by Magic the same way (ours: build/ext/<corner>/{cell}.spice; "
        f"the kit cell from the kit GDS with the same cell_rc style), simulated side by side, one "
        f"ngspice session per arc and corner ({cnames}; libs.tech/ngspice models), input transition "
        f"{pt['slew']:g} ns (20-80 %, linear ramp), loads {' and '.join(f'{x:g}' for x in pt['loads'])} pF. "
        f"{n_arcs} {'arc' if n_arcs == 1 else 'arcs'}: every input to every output under every sensitizing side-input vector "
        f"({n_groups} timing {'arc' if n_groups == 1 else 'arcs'} by input, output and sense). "
        f"Ratio = ours / kit.",
        "",
        "### Aims",
        "",
        *aims_lines,
        "",
        (f"Aims not met: {len(unmet)}, each a row of UNMET.md ("
         + ", ".join(f"`{r['id']}`" for r in unmet) + ")." if unmet else "Every aim is met."),
        "",
        "Worst and mean delay: over every arc, side vector and both edges (cell_rise and cell_fall) "
        "at one corner and load. Energy per transition: (rise_energy + fall_energy) / 2 of one arc "
        "and side vector (the internal energy per output transition), worst and mean over them. "
        "Leakage: mean and worst over the input vectors. Input cap of a pin: mean over rise and fall "
        "and over every arc of the pin. max_capacitance of an output, at "
        f"{spec_corner(mck)['name']}: the largest load at which the worst output transition (rise or "
        f"fall, over the {len(L['index_1_input_transition'])} index_1 input transitions of the spec and "
        f"every sensitizing side input) reaches {float(L['default_max_transition']):g} ns, rounded down "
        f"to {float(L['max_capacitance_step']):g} pF; both cells on the same bench. A ratio meets its "
        "target when, rounded to 4 decimals as printed, it satisfies the relation.",
        "",
        "### Per timing arc" if n_groups > 1 else "### Figures",
        "",
        "Each arc's figure is the worst (largest) over its sensitizing side vectors." if n_groups > 1 else "",
        "",
        *table(cell, res),
        "",
        summary(cell, res),
        "",
        "Definitions: delays 50 % input to 50 % output; transitions 20-80 % of the output; energy = "
        f"energy drawn from VPWR (with VPB) in the {B['window_ns']:g} ns window of the output edge, "
        "the leakage of the state after the edge removed (DC leakage power x window), and the load's C*V^2/2 removed on either edge (internal energy in the "
        "kit Liberty's rise_power / fall_power convention: positive on the rise, negative on the "
        "fall); cycle_energy = rise + fall (+ C*V^2 switching energy = the supply's energy per "
        "cycle); input cap = input charge over "
        f"an edge / V at {pt['loads'][0]:g} pF; leakage = V x DC supply "
        "current per input state. Width in sites from the outline 236/0 (ours) and areaid.sc 81/4 "
        "(kit) in the GDS; W from the extracted netlists. Bench: viafinger.char.compare; tests/test_report.py "
        "re-measures every figure of ours with its own deck (tests/report_bench/) and checks the kit cell's "
        "against fixtures that deck wrote (tests/fixtures/report_kit/: their inputs hashed, a fixed sample "
        "simulated again).",
        "",
        "## Sign-off",
        "",
        signoff_line,
        "",
    ]
    text = "\n".join(lines)
    text = re.sub(r"\n{3,}", "\n\n", text)
    return text


# ----------------------------------------------------------------------------- inputs key
def inputs_key(cell: str) -> str:
    """The key of the inputs `cell`'s page is made from (module docstring); a missing input
    is an error, never a key."""
    from ..char import inputs, models
    cd = cells.get(cell)
    k = pagekeys.Key()
    k.text("cell", repr((cd.name, cd.inputs, tuple(cd.outputs.items()), cd.drive, cd.kit_equivalent)))
    k.file("module", Path(cells.module(cell).__file__))
    k.file("cdl", paths.cdl(cell))
    k.file("gds", paths.gds(cell), gds=True)
    for c in CORNERS:
        k.text(f"netlist {c}", models.read_subckt(paths.extracted(cell, c), cell).text)
        k.text(f"models {c}", inputs.models_digest(c))
    sweep = sweep_path(cell)
    if sweep.exists():
        k.file("sweep", sweep)
    else:
        k.text("sweep", "none")
    for f in SOURCES:
        k.file(str(f.relative_to(PKG)), f)
    for name in KIT_FILES:
        k.file(name, kit.path(name))
    k.file("layer colours", kit.pdk_dir() / LAYER_COLOURS)
    return k.hex()


def _picture(cell: str) -> Path:
    return paths.REPORTS / "img" / f"{cell}.png"


def changed_cells(names: list[str] | None = None) -> list[str]:
    """The cells whose page or picture is missing, or whose page records no inputs key or
    another than `inputs_key` now: the ones `make lib` writes again."""
    names = names or cells.names()
    _require_inputs(names)
    return [n for n in names if not paths.report(n).exists() or not _picture(n).exists()
            or pagekeys.recorded(paths.report(n).read_text()) != inputs_key(n)]


def write_report(cell: str) -> Path:
    """Compute everything first (inputs key, comparison, picture, sign-off); then write the
    PNG and the page (its inputs line last)."""
    from ..char import compare
    cells.get(cell)
    kit.check()
    check_layout_notes(cell)
    sweep_section(cell)                      # a broken sweep file fails before the runs
    key = inputs_key(cell)
    res = compare.compare(cell, list(CORNERS))
    png = render_png(cell)
    text = render(cell, res, signoff(cell)) + pagekeys.line(key) + "\n"
    _write_if_changed(_picture(cell), png)
    out = paths.report(cell)
    _write_if_changed(out, text.encode())
    return out


def _require_inputs(cell_names: list[str]) -> None:
    """Unknown cells, then a missing GDS or extracted netlist: an error before anything is written."""
    for c in cell_names:
        cells.get(c)
    for c in cell_names:
        if not paths.gds(c).exists():
            raise ViafingerError(f"{paths.gds(c)} is missing: run `python -m viafinger gds` first; nothing was written")
        for k in CORNERS:
            if not paths.extracted(c, k).exists():
                raise ViafingerError(f"{paths.extracted(c, k)} is missing: run `python -m viafinger extract` "
                                     "first; nothing was written")


def write_reports(cell_names: list[str]) -> list[Path]:
    """reports/<cell>.md (+ reports/img/<cell>.png) for each cell; unknown cells fail first."""
    _require_inputs(cell_names)
    return [write_report(c) for c in cell_names]


def write_changed(full: bool = False, log=print) -> list[Path]:
    """`make lib`'s reports: the pages of changed_cells() written again (every page with
    `full`). Nothing to do: nothing is simulated or written."""
    names = cells.names()
    todo = names if full else changed_cells(names)
    if not todo:
        log("reports current: every page records the inputs it has now (make lib FULL=1 writes all)")
        return []
    log(f"writing the reports of {', '.join(todo)} ({'FULL=1' if full else 'inputs changed or page missing'})")
    return write_reports(todo)
