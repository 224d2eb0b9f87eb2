"""The routability gate: the dense block (viafinger/signoff/dense.py) with our cells beside its
kit twin (the same netlist in kit cells, the same utilization, density, seed and detailed
routing cap), and each cell's met1 and pin access beside its kit cell's (pinaccess.py):
reports/routability.md (`make routability`).

The gate (tests/test_dense.py, tests/test_dense_kit.py, tests/test_pinaccess.py):
* detailed routing of the dense block ends with 0 violations within
  block.DESIGN_ROUTE_ITERATIONS["dense"] iterations (the kit twin's count plus a margin);
  Magic and KLayout DRC 0, LVS match; the twin must pass the same;
* per cell, no more met1 OBS area, no more met1 tracks blocked by OBS or taken by OBS and pins
  than its kit cell, and no met1 shape crossing more than one track;
* per pin, at least as many usable access points as the kit cell's worst pin.
A figure not met is a row of UNMET.md with its measured value.

make test does not run the twin's flow: tests/test_dense_kit.py reads its committed fixture
(tests/fixtures/block_kit/dense.json, keyed by its inputs: viafinger/signoff/kit_flows.py; `make
kit-fixtures` runs it again). `make routability` runs both flows.
"""
from __future__ import annotations

import argparse
import re
import sys
from pathlib import Path

from .. import cells, paths
from ..errors import ViafingerError
from . import block

REPORT = paths.REPORTS / "routability.md"
DESIGN = "dense"


def route_passes(flow) -> list[list[dict]]:
    """The detailed-routing runs of a flow's 5_2_route.log (the flow routes again after an
    antenna repair), each a list of its iterations: violations after it, and the wirelength
    (um) and via count the router reports with it."""
    log = flow.logs / "5_2_route.log"
    if not log.exists():
        raise ViafingerError(f"{log} does not exist: the flow did not reach detailed routing")
    text = log.read_text()
    its = []
    # the router's iterations: "optimization", later "guides tiles" or "stubborn tiles" ones
    start = r"Start (\d+)\w* (?:optimization|guides tiles|stubborn tiles) iteration\."
    for m in re.finditer(start + r"(.*?)Number of violations = (\d+)\.(.*?)(?=" + start.replace(r"(\d+)", r"\d+")
                         + r"|\Z)", text, re.S):
        wl = re.search(r"Total wire length = (\d+) um", m.group(4))
        vias = re.search(r"Total number of vias = (\d+)", m.group(4))
        its.append({"iteration": int(m.group(1)), "violations": int(m.group(3)),
                    "wirelength": int(wl.group(1)) if wl else None, "vias": int(vias.group(1)) if vias else None})
    if not its:
        raise ViafingerError(f"{log}: no detailed-routing iteration read")
    passes: list[list[dict]] = []
    for it in its:
        if it["iteration"] == 0:
            passes.append([])
        elif not passes or it["iteration"] != passes[-1][-1]["iteration"] + 1:
            raise ViafingerError(f"{log}: iteration {it['iteration']} does not follow "
                                 f"{passes[-1][-1]['iteration'] if passes else 'a 0th'}")
        passes[-1].append(it)
    if len(re.findall(r"Number of violations = \d+", text)) != len(its):
        raise ViafingerError(f"{log}: a violation count outside an iteration")
    return passes


def route_history(flow) -> list[dict]:
    """The first detailed-routing run's iterations (route_passes): the one the cap bounds."""
    return route_passes(flow)[0]


def converged_at(hist: list[dict]) -> int | None:
    """The number of iterations after which no violation was left (None: never)."""
    for h in hist:
        if h["violations"] == 0:
            return h["iteration"] + 1
    return None


def final_route(flow) -> dict:
    """Wirelength and vias of the routed design as the router reports them last."""
    text = (flow.logs / "5_2_route.log").read_text()
    wl = re.findall(r"Total wire length = (\d+) um", text)
    vias = re.findall(r"Total number of vias = (\d+)", text)
    if not wl or not vias:
        raise ViafingerError(f"{flow.logs / '5_2_route.log'}: no wirelength or via count")
    return {"wirelength": int(wl[-1]), "vias": int(vias[-1])}


def cap() -> int:
    return block.DESIGN_ROUTE_ITERATIONS[DESIGN]


def cap_problems(hist: list[dict]) -> list[str]:
    """The capped run's own bound: more iterations in its first pass than the cap (the flow
    was not held to it) is a fault, whatever the violations; none within it is not."""
    if not hist:
        return ["no detailed-routing iteration"]
    if len(hist) > cap():
        return [f"{len(hist)} iterations run, the cap is {cap()}"]
    return []


def route_column(flow, so) -> dict[str, str]:
    """One variant's column of the page's dense-block table, from its run."""
    hist = route_history(flow)
    conv = converged_at(hist)
    fin = final_route(flow)
    s = so.summary()
    return {"iterations to 0 violations": str(conv) if conv else f"not within {len(hist)}",
            "violations after each iteration": ", ".join(str(x["violations"]) for x in hist),
            "wirelength (um)": str(fin["wirelength"]), "vias": str(fin["vias"]),
            "Magic DRC errors": str(s["magic_drc"]), "KLayout DRC errors": str(s["klayout_drc"]),
            "LVS": "match" if so.lvs else "mismatch"}


def page_column(text: str, variant: str) -> dict[str, str]:
    """A variant's column ("kit twin" or "ours") of the dense-block table of a page."""
    rows = read_page(text).get("dense block")
    if not rows:
        raise ViafingerError("the page has no dense block table")
    i = {"kit": 1, "ours": 2}[variant]
    return {r[0]: r[i] for r in rows}


def flow_tree(flow) -> str:
    """The tree a flow ran on, as block.run_flow recorded it in its run folder."""
    f = flow.run / "tree.txt"
    return f.read_text().strip() if f.exists() else "not recorded (a flow run before trees were recorded)"


def page(flows: dict, sos: dict, access, met1: dict) -> str:
    from ..char.cost import _tree
    from . import dense
    from .pinaccess import pin_short
    import os
    hist = {v: route_history(f) for v, f in flows.items()}
    src = dense.source_path().read_text()
    counts = dense.counts(src)
    L = ["# Routability: the dense block and each cell's pin access", "",
         f"Written by `make routability` (`python -m viafinger.signoff.routability`) on tree {_tree()}; "
         f"the flows ran on tree {flow_tree(flows['kit'])} (kit twin) and {flow_tree(flows['ours'])} (ours), "
         f"on {flows['ours'].cores} core(s) each, a host with {os.cpu_count()} cores.", "",
         "## The dense block beside its kit twin", "",
         f"`block/dense`: {block.DESCRIPTION[DESIGN]}: "
         + ", ".join(f"{n.removeprefix(block.OUR_PREFIX)} x{c}" for n, c in counts.items())
         + ". The twin is the same netlist with each cell of ours replaced by its kit cell; both run "
           f"with CORE_UTILIZATION and PLACE_DENSITY from `block/dense/config.mk`, the spec's seed and "
           f"detailed routing capped at {cap()} iterations (the twin's count, "
           f"{block.DENSE_KIT_ITERATIONS}, plus a margin of {block.DENSE_MARGIN}).", "",
         "| dense block | kit twin | ours |", "|---|---|---|"]
    cols = {v: route_column(flows[v], sos[v]) for v in ("kit", "ours")}
    for label in cols["kit"]:
        L.append(f"| {label} | {cols['kit'][label]} | {cols['ours'][label]} |")
    n = max(len(h) for h in hist.values())
    L += ["", f"({n} iterations at the most were run: the cap.)", "",
          "## met1 each cell takes from the router", "",
          "From each LEF, counted alike for ours and the kit's (`viafinger/signoff/pinaccess.py`): the met1 "
          "OBS area; the router's horizontal met1 tracks between the rails whose wire band OBS covers over "
          "more than half the cell's width (blocked), and those OBS and the signal pins' met1 together cover "
          "so (taken); the most tracks one met1 shape off the rails crosses.",
          "", "| met1 of cell | met1 OBS (um2) | tracks blocked | tracks taken | crossing | kit cell | its met1 OBS (um2) "
          "| its tracks blocked | its tracks taken | its crossing |",
          "|---|---|---|---|---|---|---|---|---|---|"]
    for c in cells.names():
        k = cells.get(c).kit_equivalent
        o, t = met1[c], met1[k]
        L.append(f"| {c} | {o.area:.2f} | {o.blocked} of {o.tracks} | {o.taken} | {o.crossing} | {k} | {t.area:.2f} "
                 f"| {t.blocked} of {t.tracks} | {t.taken} | {t.crossing} |")
    L += ["", "## Pin access", "",
          f"OpenROAD's `pin_access`, every cell alone at each of {access.placements} placements (R0 and MY at "
          "every site offset against the tracks; an FS row's MX and R180 meet the same tracks mirrored): "
          "per pin the access points the detailed router keeps and, of those, the ones usable when every pin "
          "of the cell is connected, each the least over the placements.", "",
          "| pin access of cell | pin | access points | usable | kit cell's worst pin, usable | short |",
          "|---|---|---|---|---|---|"]
    for c in cells.names():
        k = cells.get(c).kit_equivalent
        worst = min(access.usable[k].values())
        short = pin_short(access, c, k)
        for p in access.aps[c]:
            L.append(f"| {c} | {p} | {access.aps[c][p]} | {access.usable[c][p]} | {worst} | "
                     f"{'yes' if p in short else 'no'} |")
        L.append(f"| {k} | " + ", ".join(f"{p} {access.aps[k][p]}/{access.usable[k][p]}" for p in access.aps[k])
                 + " (access points / usable) | | | | |")
    L.append("")
    return "\n".join(L)


def read_page(text: str) -> dict[str, list[list[str]]]:
    """The page's tables by the first cell of their header: rows of cells (the header left out)."""
    out: dict[str, list[list[str]]] = {}
    lines = text.splitlines()
    for i, ln in enumerate(lines):
        if ln.startswith("|") and i + 1 < len(lines) and set(lines[i + 1].replace("|", "").strip()) <= set("-: ") \
                and (i == 0 or not lines[i - 1].startswith("|")):
            head = ln.strip().strip("|").split("|")[0].strip()
            rows = []
            for r in lines[i + 2:]:
                if not r.startswith("|"):
                    break
                rows.append([c.strip() for c in r.strip().strip("|").split("|")])
            out[head] = rows
    return out


def _finished(variant: str, cores: int | None) -> "block.Flow":
    """The flow of `variant` as run_flow left it in its run folder (it must have completed)."""
    run = paths.run_dir("block", f"{DESIGN}_{variant}")
    cfg = run / "config_kit.mk" if variant == "kit" else block.config_path(DESIGN)
    src = run / f"{DESIGN}_kit.v" if variant == "kit" else block.source_verilog(DESIGN)
    f = block.Flow(DESIGN, variant, run, cfg, run / "work", cores or block.default_cores(), source_verilog=src)
    if not f.ok:
        raise ViafingerError(f"no completed {variant} flow in {run}: run without --reuse")
    return f


def main(argv: list[str] | None = None) -> int:
    from . import pinaccess
    ap = argparse.ArgumentParser(prog="python -m viafinger.signoff.routability", description=__doc__.split("\n")[0])
    ap.add_argument("--cores", type=int, default=None)
    ap.add_argument("--reuse", action="store_true",
                    help="take the flows already run in build/ (their run folders; --cores as they ran) "
                         "instead of running them again")
    a = ap.parse_args(argv)
    try:
        cores = block.flow_cores(DESIGN)
        if a.cores not in (None, cores):
            raise ViafingerError(f"the {DESIGN} block runs on {cores} core(s) (block.DESIGN_CORES), not {a.cores}")
        flows = {v: (_finished(v, cores) if a.reuse else block.run_flow(DESIGN, v, cores)) for v in ("kit", "ours")}
        sos = {v: block.signoff(f) for v, f in flows.items()}
        ours = {n: paths.lef(n) for n in cells.names()}
        kits = [cells.get(n).kit_equivalent for n in cells.names()]
        acc = pinaccess.access(ours, kits, paths.run_dir("pinaccess", "report"))
        km = pinaccess.lef_macros(pinaccess._kit_lef().read_text(), pinaccess._kit_lef())
        met1 = {n: pinaccess.met1_taken(pinaccess.lef_macros(ours[n].read_text(), ours[n])[n]) for n in ours}
        met1.update({k: pinaccess.met1_taken(km[k]) for k in kits})
        REPORT.write_text(page(flows, sos, acc, met1))
    except ViafingerError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    print(REPORT.read_text())
    return 0


if __name__ == "__main__":
    sys.exit(main())
