"""Sizing sweep of a generator cell's stage widths on its extracted netlist, beside the kit cell.

    python -m viafinger.char.sweep [--cell viafinger_hd__fa_1]

A sweep (SWEEPS[cell]) names device groups (stages), a base W per stage and variants.  Each
variant sets some stages' W, the others keep the base's; the first row is the hand CDL's own
sizing.  For each variant, in order:

1. the layout is re-placed and re-drawn with those widths (`CellDef.build(widths=...)`, the
   generator's W override), in the cell's own site count: a variant that needs more sites
   (BadInput from the generator) "does not fit" -- the cell is never widened;
2. its GDS goes to the run folder and must be clean where the cell is: Magic drc(full) in
   the tapped two-row context, the layer checks, and LVS against the hand CDL with the
   variant's W (device names as Magic extracts them, `primitives.tech_model`); a variant
   that fails one "does not fit" either (its reason is recorded);
3. it is extracted C-only with each corner's cell_rc style, as the cell itself is
   (signoff.extract), and simulated on the comparison bench (char.compare.sweep_figures:
   every arc -- each input to each output under each sensitizing side vector, both edges --
   at the comparison input transition and both comparison loads, tt and ss): every aim of the
   report that this bench measures, with the report's definitions (compare.aggregate): worst
   and mean delay and energy per transition at both loads, mean and worst leakage, each
   pin's input capacitance, at tt and ss.

The kit cell (CellDef.kit_equivalent, extracted the same way, compare.kit_netlist) is
simulated once per corner on the same bench, and every variant alone: the bench's decks,
settings and netlists are those of compare.point, whose session would otherwise carry the
kit beside every variant (2.6x the run time; the figures agree to 5 digits).  About 10 min
on 2 cores for 16 variants.

The choice follows one rule (`rule()`, `choose()`).  Its constraints are the report's aims
(compare.AIMS, judged as compare.judge does: ratio ours / kit rounded to 4 decimals within the
aim's limit) on every figure above -- each pin's input capacitance against the kit's same
pin -- and an output stage at least as wide as the kit's (n and p W on each output, read from
both extracted netlists: the sweep does not simulate max_capacitance, which that stage sets).
Among the variants that fit, those meeting every constraint; if none does, those with the
fewest unmet constraints; of these the smallest objective figure (worst delay at ss and the
larger load); equal objectives (as recorded) keep the earlier variant, the CDL's row first.
The rule is judged on the recorded figures (6 significant digits), so the committed file
re-judges to the same choice; each fitting row records its unmet constraints.

Written (small, committed): reports/data/<cell>_sweep.json (the note, params, figure
labels, kit figures, every variant with its figures or "does not fit" and its reason, the
rule, the chosen variant; the layout views.report.sweep_section reads) and
reports/data/<cell>_sweep.md (the table).  Netlists, GDS and waveforms stay in the run
folder.  The sweep never edits a cell or its CDL: a choice that differs from the CDL is
reported for the cell's owner to draw and sign off.
"""
from __future__ import annotations

import argparse
import json
import re
import sys
import time
from contextlib import contextmanager
from pathlib import Path

from .. import cells, paths
from ..errors import BadInput, ViafingerError, guarded
from ..spec import corner as spec_corner
from ..spec import spec
from . import compare

NOT_FIT = "does not fit"

# ----------------------------------------------------------------------------- what is swept
# groups: stage -> devices (one W per stage); base: W per stage that the variants start
# from; variants: (label, {stage: W}), the base's W elsewhere.  The first row is always the
# hand CDL ("cdl"); a variant with the CDL's widths is that row ("cdl = <label>"), so the
# list stays the same when the CDL takes a variant's widths.  p widths sit on lower edges of
# the pfet_01v8_hvt model's W bins at L 0.15 (0.42, 0.55, 0.84, 1.00; the kit's cells use
# these W): inside the 0.42..0.54 bin the model's off current falls as W grows (tt, one
# device, |Vds| 1.8 V: 4.37 pA at 0.42, 2.70 at 0.50, 1.87 at 0.54 -- the next, narrow bin --
# and 2.73 at 0.55), an artefact of the binning that a finer sweep would exploit.
SWEEPS = {
    "viafinger_hd__fa_1": {
        "groups": {
            "carry n": ("MN1", "MN2", "MN3", "MN4", "MN5"),
            "carry p": ("MP1", "MP2", "MP3", "MP4", "MP5"),
            "sum n": ("MN6", "MN7", "MN8", "MN9", "MN10", "MN11", "MN12"),
            "sum p": ("MP6", "MP7", "MP8", "MP9", "MP10", "MP11", "MP12"),
            "inv n": ("MN13", "MN14"),
            "inv p": ("MP13", "MP14"),
        },
        # the kit fa_1's sizing (its extracted netlist: every internal device 0.42, the output
        # inverters n 0.65 / p 1.00)
        "base": {"carry n": 0.42, "carry p": 0.42, "sum n": 0.42, "sum p": 0.42, "inv n": 0.65, "inv p": 1.00},
        "variants": [
            ("kit sizing", {}),
            # one stage at a time: n down to the sc minimum (special_nfet), p up to the
            # next bin edge, n past 0.42 and p past 0.55 (no longer drawn clean),
            # smaller and two-finger output inverters
            ("carry n 0.36", {"carry n": 0.36}),
            ("sum n 0.36", {"sum n": 0.36}),
            ("carry n 0.50", {"carry n": 0.50}),
            ("carry p 0.55", {"carry p": 0.55}),
            ("sum p 0.55", {"sum p": 0.55}),
            ("carry p 0.65", {"carry p": 0.65}),
            ("inv 0.55/0.84", {"inv n": 0.55, "inv p": 0.84}),
            ("inv 2 fingers", {"inv n": 1.30, "inv p": 2.00}),
            # combinations: the faster carry p paid for in energy by narrower n
            ("carry p 0.55, sum n 0.36", {"carry p": 0.55, "sum n": 0.36}),
            ("carry p 0.55, n 0.36", {"carry p": 0.55, "carry n": 0.36, "sum n": 0.36}),
            ("p 0.55, n 0.36", {"carry p": 0.55, "sum p": 0.55, "carry n": 0.36, "sum n": 0.36}),
            # candidates for every aim at once (worst energy, worst leakage, each pin's input
            # cap): narrower n without the carry stage's wider p, or the wider p in one stage
            ("n 0.36", {"carry n": 0.36, "sum n": 0.36}),
            ("carry p 0.55, carry n 0.36", {"carry p": 0.55, "carry n": 0.36}),
            ("sum p 0.55, n 0.36", {"sum p": 0.55, "carry n": 0.36, "sum n": 0.36}),
            ("sum p 0.55, sum n 0.36", {"sum p": 0.55, "sum n": 0.36}),
        ],
    },
    "viafinger_hd__maj3_1": {
        # the stage's A and B devices (two gates per pin) apart from C's (one gate): the
        # input capacitance aim is per pin; the strip has 0.01 um to spare in 7 sites, so a
        # W step between neighbouring columns (diff.sd_width + poly.diff_space) does not fit
        "groups": {
            "AB n": ("MN1", "MN2", "MN4", "MN5"),
            "C n": ("MN3",),
            "AB p": ("MP1", "MP2", "MP4", "MP5"),
            "C p": ("MP3",),
            "inv n": ("MN6",),
            "inv p": ("MP6",),
        },
        # the kit maj3_1's sizing (its extracted netlist: every stage device 0.42, the output
        # inverter n 0.65 / p 1.00)
        "base": {"AB n": 0.42, "C n": 0.42, "AB p": 0.42, "C p": 0.42, "inv n": 0.65, "inv p": 1.00},
        "variants": [
            ("kit sizing", {}),
            # n down to the sc minimum (special_nfet, A's and B's input capacitance), p up to
            # the next bin edge, and both
            ("n 0.36", {"AB n": 0.36, "C n": 0.36}),
            ("p 0.55", {"AB p": 0.55, "C p": 0.55}),
            ("n 0.36, p 0.55", {"AB n": 0.36, "C n": 0.36, "AB p": 0.55, "C p": 0.55}),
            # one branch apart from the others: a W step inside the strip (gate pitch 0.475)
            ("AB n 0.36", {"AB n": 0.36}),
            ("n 0.36, C p 0.55", {"AB n": 0.36, "C n": 0.36, "C p": 0.55}),
            # past what the band allows: n 0.50 and p 0.65 everywhere
            ("n 0.50", {"AB n": 0.50, "C n": 0.50}),
            ("p 0.65", {"AB p": 0.65, "C p": 0.65}),
            # a smaller output inverter (below the kit's output stage)
            ("n 0.36, inv 0.55/0.84", {"AB n": 0.36, "C n": 0.36, "inv n": 0.55, "inv p": 0.84}),
        ],
    },
    "viafinger_hd__ha_1": {
        "groups": {
            "nand n": ("MN1", "MN2"),
            "nand p": ("MP1", "MP2"),
            "oai n": ("MN3", "MN4", "MN5"),
            "oai p": ("MP3", "MP4", "MP5"),
            "inv n": ("MN6", "MN7"),
            "inv p": ("MP6", "MP7"),
        },
        # the kit ha_1's sizing (its extracted netlist: every internal device 0.42, the output
        # inverters n 0.65 / p 1.00).  A stage's devices share one W: a W step between
        # neighbouring columns widens their gap past the 9 sites.
        "base": {"nand n": 0.42, "nand p": 0.42, "oai n": 0.42, "oai p": 0.42, "inv n": 0.65, "inv p": 1.00},
        "variants": [
            ("kit sizing", {}),
            # n down to the sc minimum (special_nfet) in one stage or both
            ("n 0.36", {"nand n": 0.36, "oai n": 0.36}),
            # p up to the next bin edge: the NAND2's (majb's rise, COUT's fall), the OAI21's
            # (sumb's rise, SUM's fall), both; with the n stages at 0.36 and at 0.42
            ("nand p 0.55, n 0.36", {"nand p": 0.55, "nand n": 0.36, "oai n": 0.36}),
            ("oai p 0.55, n 0.36", {"oai p": 0.55, "nand n": 0.36, "oai n": 0.36}),
            ("p 0.55, n 0.36", {"nand p": 0.55, "oai p": 0.55, "nand n": 0.36, "oai n": 0.36}),
            ("p 0.55, oai n 0.36", {"nand p": 0.55, "oai p": 0.55, "oai n": 0.36}),
            ("p 0.55, nand n 0.36", {"nand p": 0.55, "oai p": 0.55, "nand n": 0.36}),
            ("p 0.55", {"nand p": 0.55, "oai p": 0.55}),
            ("nand p 0.55", {"nand p": 0.55}),
            ("oai p 0.55", {"oai p": 0.55}),
            # the ceilings: a wider NAND2 p (B's contact over the break no longer clears the
            # p diffusion), two-finger output inverters (no room in 9 sites)
            ("nand p 0.65, n 0.36", {"nand p": 0.65, "oai p": 0.55, "nand n": 0.36, "oai n": 0.36}),
            ("inv 2 fingers", {"nand p": 0.55, "oai p": 0.55, "nand n": 0.36, "oai n": 0.36,
                               "inv n": 1.30, "inv p": 2.00}),
        ],
    },
    "viafinger_hd__xor2_1": {
        "groups": {
            "nor n": ("MN1", "MN2"),
            "nor p": ("MP1", "MP2"),
            "aoi n": ("MN3", "MN4", "MN5"),
            "aoi p": ("MP3", "MP4", "MP5"),
        },
        # the kit xor2_1's sizing (its extracted netlist: every nfet 0.65, every pfet 1.00)
        "base": {"nor n": 0.65, "nor p": 1.00, "aoi n": 0.65, "aoi p": 1.00},
        # the strip takes one W step (0.055 um, in the VGND/VPWR gap between the stages) in
        # 7 sites; a second step or a folded device does not fit
        "variants": [
            ("kit sizing", {}),
            # the NOR pfets inside the pfet_01v8_hvt model's 0.94-1.00 um bin (1.00 is the lower
            # edge of the next bin): at L 0.15 the off-current falls with W there, the drive
            # barely; and at that bin's lower edge
            ("nor p 0.99", {"nor p": 0.99}),
            ("nor p 0.98", {"nor p": 0.98}),
            ("nor p 0.97", {"nor p": 0.97}),
            ("nor p 0.95", {"nor p": 0.95}),
            ("nor p 0.94", {"nor p": 0.94}),
            ("nor p 0.84", {"nor p": 0.84}),
            ("nor p 2 fingers", {"nor p": 1.96}),
            # narrower NOR nfets (input cap, energy), AOI stage
            ("nor n 0.55", {"nor n": 0.55}),
            ("nor n 0.42", {"nor n": 0.42}),
            ("aoi n 0.55", {"aoi n": 0.55}),
            ("aoi p 0.99", {"aoi p": 0.99}),
            ("nor p 0.98, nor n 0.55", {"nor p": 0.98, "nor n": 0.55}),
            ("nor p 0.98, aoi p 0.99", {"nor p": 0.98, "aoi p": 0.99}),
            ("n 0.55", {"nor n": 0.55, "aoi n": 0.55}),
        ],
        "note": ("p widths on the pfet model's W bin edges (0.84, 0.94, 1.00), and the NOR pfets inside the "
                 "0.94-1.00 um bin, where at L 0.15 the drive barely grows towards 1.00 um while the "
                 "off-current keeps growing (compare the rows kit sizing and nor p 0.99 / 0.98 / 0.97)."),
    },
}
MAX_VARIANTS = 16          # rows including the CDL's


def _label(name: str, li, k: str) -> str:
    return compare.sweep_label(name, li, k)


def rule(cell: str) -> dict:
    """The one rule of the choice: every aim of the report that the sweep measures
    (compare.sweep_figure_list, each with its aim's relation and limit from compare.AIMS) as a
    constraint against the kit, the output stage's W for max_capacitance, and the objective."""
    figs = compare.sweep_figure_list(cell)
    return {
        "text": "among the variants that fit, those meeting every constraint -- each aim of the report "
                "that this bench measures, ratio ours/kit rounded to 4 decimals: worst and mean delay and "
                "worst and mean energy per transition (tt and ss, both loads), mean and worst leakage (tt "
                "and ss) at most the kit's, the input capacitance of each pin (tt and ss) at most 1.1x the "
                "kit's same pin; and an output stage with at least the kit's n and p W on every output "
                "(the sweep does not simulate max_capacitance, aim >= 0.95x the kit's at tt; the output "
                "stage sets it) --; if none meets every constraint, those with the fewest unmet; of these "
                "the smallest worst delay at ss and the larger load, equal values keeping the earlier "
                "variant (the CDL's row first)",
        "objective": _label("worst delay", 1, "ss"),
        "constraints": [{"figure": _label(n, a, k), "rel": compare.sweep_aim(n)[0], "limit": compare.sweep_aim(n)[1]}
                        for n, a, k in figs],
        "output_w": ">= kit",
    }


def output_w(netlist: Path, cell: str, outputs) -> dict[str, float]:
    """Output stage W (um) of an extracted netlist: per device kind, the total W of the devices
    with a source or drain on an output pin, the smallest over the outputs."""
    from . import models
    sub = models.read_subckt(netlist, cell)
    tot = {(o, k): 0.0 for o in outputs for k in ("nfet", "pfet")}
    for line in sub.text.splitlines()[1:-1]:
        t = line.split()
        if not t or t[0][0] not in "xX":
            continue
        model = next(x for x in t[1:] if x.lower().startswith("sky130_") and "=" not in x)
        w = next(float(x.split("=")[1]) for x in t if x.lower().startswith("w="))
        for o in outputs:
            if o in (t[1], t[3]):
                k = "nfet" if "nfet" in model else "pfet"
                tot[(o, k)] = round(tot[(o, k)] + w, 6)
    return {k: min(tot[(o, k)] for o in outputs) for k in ("nfet", "pfet")}


# ----------------------------------------------------------------------------- variants
def cdl_widths(cell: str) -> dict[str, float]:
    from ..generator import read_cdl
    _, devs = read_cdl(paths.cdl(cell), cell)
    return {n: d.w for n, d in devs.items()}


def variants(cell: str) -> list[dict]:
    """[{label, params {stage: W}, widths {device: W}}], the CDL first; checked before any run."""
    if cell not in SWEEPS:
        raise BadInput(f"no sizing sweep for {cell}; sweeps: {', '.join(sorted(SWEEPS))}")
    cells.get(cell)
    sw = SWEEPS[cell]
    cdl_w = cdl_widths(cell)
    groups = sw["groups"]
    params0 = {}
    for g, devs in groups.items():
        missing = [d for d in devs if d not in cdl_w]
        if missing:
            raise BadInput(f"{cell} sweep stage {g!r}: no device {', '.join(missing)} in {paths.cdl(cell).name}")
        ws = {cdl_w[d] for d in devs}
        if len(ws) != 1:
            raise BadInput(f"{cell} sweep stage {g!r}: the CDL gives its devices different W {sorted(ws)}")
        params0[g] = ws.pop()
    if set(sw["base"]) != set(groups):
        raise BadInput(f"{cell} sweep: base stages {sorted(sw['base'])} != {sorted(groups)}")
    out = [{"label": "cdl", "params": params0, "widths": dict(cdl_w)}]
    for label, over in sw["variants"]:
        bad = sorted(set(over) - set(groups))
        if bad:
            raise BadInput(f"{cell} sweep variant {label!r}: unknown stage {', '.join(bad)}")
        params = {g: over.get(g, sw["base"][g]) for g in groups}
        same = next((r for r in out if r["params"] == params), None)
        if same is not None:
            if same is not out[0] or " = " in same["label"]:
                raise BadInput(f"{cell} sweep variant {label!r}: the widths of {same['label']!r} again")
            same["label"] = f"cdl = {label}"
            continue
        widths = dict(cdl_w)
        for g, w in params.items():
            for d in groups[g]:
                widths[d] = w
        out.append({"label": label, "params": params, "widths": widths})
    if len(out) > MAX_VARIANTS:
        raise BadInput(f"{cell} sweep: {len(out)} variants, at most {MAX_VARIANTS}")
    if len({r["label"] for r in out}) != len(out):
        raise BadInput(f"{cell} sweep: variant labels repeat")
    return out


def variant_cdl(cell: str, widths: dict[str, float]) -> str:
    """The hand CDL with the variant's W (and the device name Magic extracts at that W)."""
    from ..primitives import tech_model
    out = []
    for ln in paths.cdl(cell).read_text().splitlines():
        w = ln.split()
        if w and w[0][0] in "xX" and w[0][1:] in widths:
            kind = next(("nfet" if "nfet" in t else "pfet") for t in w[1:] if "fet" in t)
            W = widths[w[0][1:]]
            ln = re.sub(r"\bsky130_fd_pr__\S+", tech_model(kind, W), ln)
            ln = re.sub(r"\bW=[0-9.eE+-]+", f"W={W:g}", ln)
        out.append(ln)
    return "\n".join(out) + "\n"


def prepare(cell: str, v: dict, run: Path, corners: tuple[str, ...]) -> dict:
    """Draw, check and extract one variant; {"fit": False, "reason"} or {"fit": True, "netlists"}."""
    from ..signoff import drc, extract, layers, lvs
    cd = cells.get(cell)
    try:
        cv = cd.build(widths=v["widths"])
    except BadInput as e:
        return {"fit": False, "reason": str(e)}
    run.mkdir(parents=True, exist_ok=True)
    gds = run / f"{cell}.gds"
    cv.write(gds)
    lay = layers.check(gds, cell)
    if lay:
        return {"fit": False, "reason": f"layer checks: {lay[0]}"}
    d = drc.cell_in_context(gds, cell, run)
    if d.count:
        return {"fit": False, "reason": f"Magic DRC in context: {d.summary().split(': ', 1)[1]}"}
    ref = run / f"{cell}.cdl"
    ref.write_text(variant_cdl(cell, v["widths"]))
    ext = extract.extract(gds, cell, run / f"{cell}.lvs.spice", mode="lvs")
    lv = lvs.netgen_lvs(ext, cell, ref, cell, run)
    if not lv.match:
        return {"fit": False, "reason": f"LVS against the CDL with these W: {lv.problems[0][:200]}"}
    nets = {}
    for k in corners:
        c = spec_corner(k)
        nets[k] = extract.extract(gds, cell, run / c["key"] / f"{cell}.spice", mode="sim", style=c["cell_rc"])
    return {"fit": True, "netlists": nets}


@contextmanager
def _sides(*sides: str):
    """Simulate only `sides` in compare's sessions (the kit once, each variant alone)."""
    old = compare.SIDES
    compare.SIDES = tuple(sides)
    try:
        yield
    finally:
        compare.SIDES = old


# ----------------------------------------------------------------------------- the choice
def _r6(v: float) -> float:
    return float(f"{v:.6g}")


def judge_rows(data: dict) -> list[dict]:
    """Per row: {"label", "fits", "meets" {constraint: bool}, "unmet" [constraint], "ok",
    "objective"} from the recorded figures."""
    R = data["rule"]
    kit = data["kit"]
    out = []
    for r in data["rows"]:
        fits = r["status"] == "fits"
        meets = {}
        if fits:
            for c in R["constraints"]:
                meets[c["figure"]] = compare.judge(r["ours"][c["figure"]] / kit[c["figure"]], c["rel"], c["limit"])
            for k, w in data["kit_output_w"].items():
                meets[f"output {k} W"] = r["output_w"][k] >= w
        unmet = [f for f, ok in meets.items() if not ok]
        out.append({"label": r["label"], "fits": fits, "meets": meets, "unmet": unmet,
                    "ok": fits and not unmet, "objective": r["ours"][R["objective"]] if fits else None})
    return out


def choose(data: dict) -> str:
    """The rule: of the rows that fit, the fewest unmet constraints (none if any row meets
    them all), then the smallest objective; ties keep the earlier row."""
    best = None
    for j in judge_rows(data):
        if j["fits"] and (best is None or (len(j["unmet"]), j["objective"]) < (len(best["unmet"]), best["objective"])):
            best = j
    if best is None:
        raise ViafingerError(f"{data['cell']} sweep: no variant fits")
    return best["label"]


# ----------------------------------------------------------------------------- run + write
def run(cell: str, log=print) -> dict:
    """The sweep of `cell`: every variant prepared and simulated; returns the data written."""
    t0 = time.monotonic()
    vs = variants(cell)                                 # bad input fails before any run
    cd = cells.get(cell)
    corners = tuple(sorted({k for _, _, k in compare.sweep_figure_list(cell)}))
    labels = [_label(n, li, k) for n, li, k in compare.sweep_figure_list(cell)]
    R = rule(cell)
    for f in [R["objective"]] + [c["figure"] for c in R["constraints"]]:
        if f not in labels:
            raise ViafingerError(f"sweep rule names {f!r}, not a compare.sweep_figure_list label")
    root = paths.run_dir("sweep", cell)
    prepared = []
    for i, v in enumerate(vs):
        p = prepare(cell, v, root / f"v{i:02d}", corners)
        log(f"[{time.monotonic() - t0:6.1f} s] {v['label']}: " + ("fits" if p["fit"] else f"{NOT_FIT} ({p['reason']})"))
        prepared.append(p)
    if not prepared[0]["fit"]:
        raise ViafingerError(f"{cell}: the CDL's own sizing does not pass: {prepared[0]['reason']}")
    with _sides("kit"):
        kit = compare.sweep_figures(cell, prepared[0]["netlists"])["kit"]
    kit_w = output_w(compare.kit_netlist(cd.kit_equivalent, compare.MAXCAP_CORNER), cd.kit_equivalent, tuple(cd.outputs))
    log(f"[{time.monotonic() - t0:6.1f} s] kit {cd.kit_equivalent} simulated")
    rows = []
    for v, p in zip(vs, prepared):
        row = {"label": v["label"], "params": v["params"], "chosen": False}
        if p["fit"]:
            with _sides("ours"):
                f = compare.sweep_figures(cell, p["netlists"])["ours"]
            row |= {"status": "fits", "ours": {k: _r6(f[k]) for k in labels},
                    "output_w": output_w(p["netlists"][compare.MAXCAP_CORNER], cell, tuple(cd.outputs))}
            log(f"[{time.monotonic() - t0:6.1f} s] {v['label']}: {R['objective']} {f[R['objective']]:.1f}")
        else:
            row |= {"status": NOT_FIT, "reason": p["reason"], "ours": {k: NOT_FIT for k in labels}}
        rows.append(row)
    ch = spec()["characterization"]
    bins = SWEEPS[cell].get("note", "p widths on lower edges of the pfet model's W bins.")
    data = {
        "cell": cell,
        "note": (f"Stage widths (W in um) swept on the C-only Magic-extracted netlist of each variant, "
                 f"re-placed by the generator in {cd.notes.get('sites', 'its')} sites; {cd.kit_equivalent} "
                 f"extracted the same way on the same bench; input transition "
                 f"{float(ch['compare_input_transition']):g} ns, loads "
                 f"{' and '.join(f'{float(x):g}' for x in ch['compare_loads'])} pF, tt and ss; delays over "
                 f"every arc and sensitizing side input, both edges. Rule: {R['text']}. "
                 f"{bins} "
                 f"`python -m viafinger.char.sweep` (viafinger/char/sweep.py)."),
        "params": list(vs[0]["params"]),
        "figures": labels,
        "kit": {k: _r6(kit[k]) for k in labels},
        "kit_output_w": kit_w,
        "rows": rows,
        "rule": R,
        "cdl": vs[0]["params"],
    }
    data["chosen"] = choose(data)
    J = {j["label"]: j for j in judge_rows(data)}
    for r in data["rows"]:
        r["chosen"] = r["label"] == data["chosen"]
        if r["status"] == "fits":
            r["unmet"] = J[r["label"]]["unmet"]
    log(f"[{time.monotonic() - t0:6.1f} s] chosen: {data['chosen']}")
    return data


def json_path(cell: str) -> Path:
    return paths.REPORTS / "data" / f"{cell}_sweep.json"


def markdown(data: dict) -> str:
    """The sweep table: the kit, then every variant (W per stage, the figures, the output
    stage's W, the rule's verdict)."""
    J = {j["label"]: j for j in judge_rows(data)}

    def num(v):
        return f"{v:.4g}" if isinstance(v, float) else str(v)
    kinds = list(data["kit_output_w"])
    short = [f.replace(" per transition", "/transition") for f in data["figures"]]
    head = ["variant"] + data["params"] + short + [f"output {k} W (um)" for k in kinds] + ["rule"]
    lines = [f"# {data['cell']}: sizing sweep", "", data["note"], "",
             "| " + " | ".join(head) + " |", "|---|" + "---:|" * (len(head) - 2) + "---|",
             "| kit | " + " | ".join(["-"] * len(data["params"]) + [num(data["kit"][f]) for f in data["figures"]]
                                   + [num(data["kit_output_w"][k]) for k in kinds]) + " | - |"]
    for r in data["rows"]:
        j = J[r["label"]]
        if not j["fits"]:
            verdict = NOT_FIT
        elif j["ok"]:
            verdict = "chosen" if r["chosen"] else "meets every constraint"
        else:
            verdict = ("chosen, " if r["chosen"] else "") + "fails: " + ", ".join(j["unmet"])
        figs = ([num(r["ours"][f]) for f in data["figures"]] + [num(r["output_w"][k]) for k in kinds]
                if j["fits"] else ["-"] * (len(data["figures"]) + len(kinds)))
        lines.append(f"| {r['label']} | " + " | ".join([num(r["params"][p]) for p in data["params"]] + figs)
                     + f" | {verdict} |")
    lines += ["", "Variants that do not fit:", ""]
    lines += [f"- {r['label']}: {r['reason']}" for r in data["rows"] if r["status"] != "fits"] or ["- none"]
    ch = next(r for r in data["rows"] if r["chosen"])
    same = ch["params"] == data["cdl"]
    lines += ["", f"Chosen: **{data['chosen']}** ("
              + ", ".join(f"{p} {num(ch['params'][p])}" for p in data["params"]) + ")"
              + ("; the hand CDL's sizing." if same else "; differs from the hand CDL ("
                 + ", ".join(f"{p} {num(data['cdl'][p])}" for p in data["params"] if data["cdl"][p] != ch["params"][p])
                 + "): the cell and its CDL are to follow."),
              "", "Unmet by the chosen: " + ("none." if not J[ch["label"]]["unmet"] else
                                             ", ".join(J[ch["label"]]["unmet"]) + " (no variant meets every constraint)."), ""]
    return "\n".join(lines)


def write(data: dict) -> tuple[Path, Path]:
    """Write the JSON and the markdown table (checked first: nothing written on a bad choice)."""
    if choose(data) != data["chosen"] or sum(r["chosen"] for r in data["rows"]) != 1:
        raise ViafingerError(f"{data['cell']} sweep: the recorded choice does not follow the rule")
    js = json_path(data["cell"])
    md = js.with_suffix(".md")
    text = json.dumps(data, indent=1) + "\n"
    table = markdown(data)
    js.parent.mkdir(parents=True, exist_ok=True)
    js.write_text(text)
    md.write_text(table)
    return js, md


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m viafinger.char.sweep", description=__doc__.splitlines()[0])
    ap.add_argument("--cell", default="viafinger_hd__fa_1", help="a cell with a sweep in SWEEPS")
    args = ap.parse_args(argv)

    def go():
        if args.cell not in SWEEPS:
            raise BadInput(f"no sizing sweep for {args.cell}; sweeps: {', '.join(sorted(SWEEPS))}")
        t = time.monotonic()
        js, md = write(run(args.cell))
        print(js)
        print(md)
        print(f"sweep took {time.monotonic() - t:.0f} s", file=sys.stderr)
    _, rc = guarded(go)
    return rc


if __name__ == "__main__":
    raise SystemExit(main())
