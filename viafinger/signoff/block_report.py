"""reports/block.md: the demonstration block of our cells beside the same block of kit cells.

Each figure is taken from what the flow and the sign-off wrote for a variant's run:

    core area        the flow's final metrics (6_report.json: finish__design__core__area)
    cell area        the flow's final metrics: standard-cell instance area less the tap
                     class (fill is not in it)
    setup / hold     the sign-off STA (block_sta.tcl, OpenROAD, each corner with its own
                     OpenRCX rules): worst setup slack at the setup corner, worst hold
                     slack at the hold corner
    power            the sign-off STA's report_power at the typical corner (OpenSTA's
                     default activities, the SDC's clock): its Total row, the total and
                     its parts, internal, switching and leakage (leakage in nW)
    wirelength       the detailed router's metric (5_2_route.json)

tests/blockfig.py re-derives every figure without these reports (cell area from the
final netlist and the LEF sizes, core area and wirelength from 6_final.def, slack and power
and its parts from a separate OpenSTA run on the final netlist and the sign-off SPEF) and
tests/test_block.py / tests/test_block_kit.py compare (problems()).
"""
from __future__ import annotations

import json
import re
from pathlib import Path

from .. import paths
from ..errors import BadInput, ViafingerError

REPORT = paths.REPORTS / "block.md"
VARIANTS = ("ours", "kit")

# key, row label, decimals written, tolerance against an independent re-derivation
# (absolute, or relative when the key is in RELATIVE): each just above the rounding of
# the written figure and the difference between the two tools.
FIGURES = (
    ("core_area", "core area (um^2)", 2, 0.01),
    ("cell_area", "cell area without taps and fill (um^2)", 2, 0.02),
    ("setup_ss", "worst setup slack at ss (ns)", 4, 0.001),
    ("hold_ff", "worst hold slack at ff (ns)", 4, 0.001),
    ("power_tt", "total power at tt (mW)", 5, 0.0005),
    ("power_internal_tt", "internal power at tt (mW)", 5, 0.0005),
    ("power_switching_tt", "switching power at tt (mW)", 5, 0.0005),
    ("power_leakage_tt", "leakage power at tt (nW)", 3, 0.0005),
    ("wirelength", "wirelength (um)", 0, 0.005),
)
RELATIVE = {"power_tt", "power_internal_tt", "power_switching_tt", "power_leakage_tt", "wirelength"}
# the total power's parts (report_power's Total row; block_sta.tcl's power_internal, ...)
POWER_SPLIT = ("power_internal_tt", "power_switching_tt", "power_leakage_tt")
KEYS = tuple(f[0] for f in FIGURES)
LABEL = {f[0]: f[1] for f in FIGURES}
DECIMALS = {f[0]: f[2] for f in FIGURES}
TOLERANCE = {f[0]: f[3] for f in FIGURES}


def _json(p: Path) -> dict:
    if not p.exists():
        raise ViafingerError(f"the flow wrote no {p}")
    return json.loads(p.read_text())


def figures(flow, sta: dict) -> dict[str, float]:
    """The report's figures of one variant's run (flow: block.Flow, sta: block.sign_off_sta)."""
    m = _json(flow.logs / "6_report.json")
    r = _json(flow.logs / "5_2_route.json")
    need = ["finish__design__core__area", "finish__design__instance__area__stdcell"]
    missing = [k for k in need if k not in m] + \
        ([] if "detailedroute__route__wirelength" in r else ["detailedroute__route__wirelength"])
    if missing:
        raise ViafingerError(f"flow metrics lack {missing} ({flow.logs})")
    c = sta["corners"]
    tt = c[sta["typical_corner"]]
    return {
        "core_area": float(m["finish__design__core__area"]),
        "cell_area": float(m["finish__design__instance__area__stdcell"])
                     - float(m.get("finish__design__instance__area__class:tap_cell", 0.0)),
        "setup_ss": float(c[sta["setup_corner"]]["setup"]),
        "hold_ff": float(c[sta["hold_corner"]]["hold"]),
        "power_tt": float(tt["power"]) * 1e3,
        "power_internal_tt": float(tt["power_internal"]) * 1e3,
        "power_switching_tt": float(tt["power_switching"]) * 1e3,
        "power_leakage_tt": float(tt["power_leakage"]) * 1e9,
        "wirelength": float(r["detailedroute__route__wirelength"]),
    }


def _fmt(key: str, v: float) -> str:
    return f"{v:.{DECIMALS[key]}f}"


def render(figs: dict[str, dict[str, float]], meta: dict) -> str:
    """The page: one row per figure, ours, kit and ours / kit."""
    for v in VARIANTS:
        if set(figs.get(v, {})) != set(KEYS):
            raise BadInput(f"figures of {v!r} must be exactly {KEYS}")
    lines = [
        "# The demonstration block: our cells beside the kit's",
        "",
        f"`block/{meta['design']}` ({meta['what']}) through OpenROAD-flow-scripts (sky130hd) twice "
        "from one RTL, SDC, floorplan, placement density and seed: once with our cells "
        "(`ours`), once with the kit cell of the same name in each place (`kit`: "
        f"{', '.join(meta['kit_cells'])}). {meta['flow']}",
        "",
        "| figure | ours | kit | ours / kit |",
        "|---|---|---|---|",
    ]
    for k in KEYS:
        # the ratio of the figures as written (so that it can be checked from the page)
        o, t = float(_fmt(k, figs["ours"][k])), float(_fmt(k, figs["kit"][k]))
        ratio = f"{o / t:.3f}" if t else "-"
        lines.append(f"| {LABEL[k]} | {_fmt(k, figs['ours'][k])} | {_fmt(k, figs['kit'][k])} | {ratio} |")
    lines += [""] + meta["notes"] + [""]
    return "\n".join(lines)


# the total power at tt as this page wrote it before our internal_power tables took the kit's
# convention (reports/block.md of tree aa1bb70: each output's table the cell's whole energy less
# C*V^2/2, the largest over the side inputs)
BEFORE = {"tree": "aa1bb70", "ours": 1.27915, "kit": 1.11972}


def written(figs: dict[str, dict[str, float]]) -> dict[str, dict[str, float]]:
    """Each variant's figures as the page writes them (rounded to DECIMALS)."""
    return {v: {k: float(_fmt(k, figs[v][k])) for k in KEYS} for v in VARIANTS}


def power_note(figs: dict[str, dict[str, float]]) -> list[str]:
    """The page's paragraph on the power rows: the convention of the two libraries' tables, the
    total before and now, and the difference left by part, every number from the figures as
    the page writes them (so that tests can write it again from the page)."""
    w = written(figs)
    o, t = w["ours"], w["kit"]
    d = {k: o[k] - t[k] for k in ("power_tt",) + POWER_SPLIT}
    r = {k: (f"{o[k] / t[k]:.3f}" if t[k] else "-") for k in ("power_tt",) + POWER_SPLIT + ("wirelength",)}
    b = BEFORE
    share = (f"{d['power_internal_tt'] / d['power_tt'] * 100:.0f} %" if d["power_tt"] else "all")

    def by(k: str, unit: str, dec: int) -> str:
        if not d[k]:
            return f"equal at the {dec} decimals written"
        return f"{d[k]:+.{dec}f} {unit} ({r[k]})"
    return [
        "The power rows are the sign-off STA's `report_power` at tt, its Total row (OpenSTA's default "
        "activities at the SDC's clock, alike on both sides: one RTL, one SDC). Switching power is "
        "C*V^2/2 per toggle of each net, C the net's extracted wiring and the capacitance of the pins "
        "on it; internal power is each library's internal_power tables per toggle; leakage each "
        "library's leakage_power. Our Liberty (`viafinger.char`; the convention in the docstring of "
        "`viafinger/views/liberty.py`) now writes internal_power as the kit's does: per event, the "
        "cell's internal energy split equally over the k outputs the input change switches, plus "
        "C*V^2/2 on an output's rise and less it on its fall, each table point the mean over the "
        "pin's sensitizing side inputs; an input change that switches no output is the input pin's "
        "internal_power (maj3_1 only). Before, each output's table held the cell's whole energy of "
        "the event less C*V^2/2, the largest over the side inputs: total power at tt ours "
        f"{b['ours']:.5f} mW against the kit's {b['kit']:.5f}, {b['ours'] / b['kit']:.3f} (this page "
        f"on tree {b['tree']}). Now ours {o['power_tt']:.5f} mW against {t['power_tt']:.5f}, "
        f"{r['power_tt']}.",
        "",
        f"What is left of the difference, {d['power_tt']:+.5f} mW, by part: internal "
        f"{by('power_internal_tt', 'mW', 5)}, switching {by('power_switching_tt', 'mW', 5)}, "
        f"leakage {by('power_leakage_tt', 'nW', 3)}; leakage is "
        f"{o['power_leakage_tt'] * 1e-6 / o['power_tt'] * 100:.4f} % of our total. Switching power "
        "follows the wiring and the pins: the same activities on the same nets, the wire "
        f"{r['wirelength']} of the kit's (the wirelength row), the pins' capacitance from each "
        f"library; it comes out {r['power_switching_tt']} of the kit's. Internal power holds "
        f"{share} of the difference. Every instance but ours is a kit cell in both blocks "
        "(flip-flops, buffers, the clock tree), placed and routed anew from the same seed, so "
        "the internal row sets our cells' internal_power tables against the kit's tables of the "
        "same cells, with what the new placement changes in the kit cells' slews and loads. The "
        "two are tables, not the cells: the end-to-end check of each Liberty against its cells "
        "simulated alike (`tests/test_power_e2e.py`; README, Internal power) prints the kit's "
        "Liberty against the kit's cells beside ours against ours, and where the kit's predicts "
        "less than its cell draws and ours does not, this row's difference holds that too. What "
        "each of our cells draws beside its kit cell, both simulated alike on one bench, is in "
        "its report (`reports/viafinger_hd__<cell>.md`).",
    ]


ROW = re.compile(r"^\|\s*(?P<label>[^|]+?)\s*\|\s*(?P<ours>[^|]+?)\s*\|\s*(?P<kit>[^|]+?)\s*\|"
                 r"\s*(?P<ratio>[^|]+?)\s*\|\s*$")


def parse(text: str) -> dict[str, dict[str, float]]:
    """{variant: {key: value}} from a page render() wrote; a row missing or a figure that
    is not a number is an error naming it."""
    by_label = {}
    for line in text.splitlines():
        m = ROW.match(line)
        if m and m["label"] in LABEL.values():
            by_label[m["label"]] = m
    out: dict[str, dict[str, float]] = {v: {} for v in VARIANTS}
    for k in KEYS:
        m = by_label.get(LABEL[k])
        if m is None:
            raise BadInput(f"block report: no row {LABEL[k]!r}")
        for v in VARIANTS:
            try:
                out[v][k] = float(m[v])
            except ValueError:
                raise BadInput(f"block report: {LABEL[k]} {v}: {m[v]!r} is not a number") from None
        try:
            ratio = float(m["ratio"])
        except ValueError:
            raise BadInput(f"block report: {LABEL[k]} ours / kit: {m['ratio']!r} is not a number") from None
        out.setdefault("ratio", {})[k] = ratio
    return out


def problems(reported: dict[str, float], derived: dict[str, float], variant: str) -> list[str]:
    """Figures of one variant's column against their re-derivation: each past TOLERANCE
    (absolute, relative for RELATIVE keys) is a problem naming the row and the column."""
    bad = []
    for k in KEYS:
        if k not in reported or k not in derived:
            bad.append(f"{LABEL[k]} {variant}: missing")
            continue
        r, d = reported[k], derived[k]
        lim = TOLERANCE[k] * (abs(d) if k in RELATIVE else 1.0)
        if not abs(r - d) <= lim:
            bad.append(f"{LABEL[k]} {variant}: reported {_fmt(k, r)}, re-derived {d:.6g} "
                       f"(tolerance {TOLERANCE[k]:g}{' relative' if k in RELATIVE else ''})")
    return bad


def ratio_problems(page: dict[str, dict[str, float]]) -> list[str]:
    """Each ours / kit ratio as printed against the two figures beside it."""
    bad = []
    for k in KEYS:
        o, t = page["ours"][k], page["kit"][k]
        if t and abs(page["ratio"][k] - o / t) > 0.0005 + 1e-9:
            bad.append(f"{LABEL[k]} ours / kit: printed {page['ratio'][k]:.3f}, figures give {o / t:.3f}")
    return bad
