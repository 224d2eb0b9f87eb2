"""The routability gate: the dense block (viafinger/signoff/dense.py) and the array multiplier
(viafinger/signoff/amul.py), each with our cells beside its kit twin (the same netlist in kit
cells, the same utilization, density, seed and detailed routing cap), and each cell's met1 and
pin access beside its kit cell's (pinaccess.py): reports/routability.md (`make routability`).

The gate, for each routed block, ours and the twin (route_problems, signoff_problems):
* detailed routing ends with 0 violations within the design's cap (cap(): the dense block's
  block.DESIGN_ROUTE_ITERATIONS, its kit twin's count block.DENSE_KIT_ITERATIONS plus
  block.DENSE_MARGIN = 4, and the twin needs exactly the count the cap was set from; the array
  multiplier's the flow's limit for a block, block.ROUTE_ITERATIONS);
* Magic and KLayout DRC 0, LVS match, every cell kept: a DRC error or an LVS problem in a routed
  block fails, it is never a row of UNMET.md;
* the array multiplier's source proved equal to a*b (amul.prove) and its twin to it.
Reported beside it: ours against the twin after the twin's iterations plus 1 (for the dense
block a figure of UNMET.md when not 0, tests/test_dense.py), the violations after each
iteration, wirelength, vias, and detailed routing's time and peak memory (the flow's
5_2_route step, this run's).
Per cell, no more met1 OBS area, no more met1 tracks blocked by OBS or taken by OBS and pins
than its kit cell, and no met1 shape crossing more than one track; per pin at least as many
usable access points as the kit cell's worst pin: each not met a row of UNMET.md
(tests/test_pinaccess.py).

make test runs the dense block with our cells (tests/test_dense.py: the gate, its DRC and LVS
on that run) and reads its twin's committed fixture (tests/fixtures/block_kit/dense.json, keyed
by its inputs: viafinger/signoff/kit_flows.py; `make kit-fixtures` runs it again), and the array
multiplier's generator and proof at small sizes (tests/test_amul.py); `make routability` runs all
four flows, the 8 x 16 proof and the pin access, and exits 1 when a gate fails.
"""
from __future__ import annotations

import argparse
import re
import sys
from pathlib import Path

from .. import cells, paths
from ..errors import ViafingerError
from . import amul, block

REPORT = paths.REPORTS / "routability.md"
DESIGN = "dense"
ARRAY = amul.DESIGN
DESIGNS = (DESIGN, ARRAY)
TABLE = {DESIGN: "dense block", ARRAY: "array multiplier"}      # each block's table on the page
VARIANTS = ("kit", "ours")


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


def cap(design: str = DESIGN) -> int:
    """The detailed-routing iterations a design's flow may run (block._end_iteration + 1): the
    dense block's the twin's count plus the margin, another block's the flow's limit."""
    return block._end_iteration(design) + 1


def twin_iterations(design: str = DESIGN, kit_flow=None) -> int:
    """The iterations the design's kit twin needs to reach 0 violations: the dense block's
    block.DENSE_KIT_ITERATIONS (its cap is set from it; tests/test_dense_kit.py checks that the
    twin needs exactly that), another block's as its twin's run `kit_flow` measured it."""
    if design == DESIGN:
        return block.DENSE_KIT_ITERATIONS
    if kit_flow is None:
        raise ViafingerError(f"the {design} block's twin count is measured: its kit run is needed")
    got = converged_at(route_history(kit_flow))
    if got is None:
        raise ViafingerError(f"the {design} block's kit twin did not reach 0 violations")
    return got


def cap_problems(hist: list[dict], design: str = DESIGN) -> list[str]:
    """The capped run's own bound: more iterations in its first pass than the cap (the flow
    was not held to it) is a fault, whatever the violations; none within it is not."""
    if not hist:
        return ["no detailed-routing iteration"]
    if len(hist) > cap(design):
        return [f"{len(hist)} iterations run, the cap is {cap(design)}"]
    return []


def violations_after(hist: list[dict], n: int) -> int:
    """The violations left after the first `n` iterations of a run's first pass: the n-th
    iteration's count; a run that reached 0 sooner stopped there and stays at 0; a run that
    stopped sooner with violations left (its cap below n) cannot say: an error."""
    if not isinstance(n, int) or isinstance(n, bool) or n < 1:
        raise ViafingerError(f"iterations {n!r}: a whole number >= 1")
    if not hist:
        raise ViafingerError("no detailed-routing iteration")
    if len(hist) >= n:
        return hist[n - 1]["violations"]
    if hist[-1]["violations"] == 0:
        return 0
    raise ViafingerError(f"the run stopped after {len(hist)} iterations with {hist[-1]['violations']} "
                         f"violations: none read after {n}")


def at_twin_plus_one(design: str = DESIGN, kit_flow=None) -> int:
    """The iterations at which ours is set against the twin: the twin's count plus 1."""
    return twin_iterations(design, kit_flow) + 1


def route_problems(flow, design: str | None = None) -> list[str]:
    """The gate on a run's detailed routing: the cap held, 0 violations within it, and the
    flow's later routing passes (after an antenna repair) ending at 0 too."""
    design = design or flow.design
    passes = route_passes(flow)
    hist = passes[0]
    bad = cap_problems(hist, design)
    if converged_at(hist) is None:
        bad.append(f"{hist[-1]['violations']} violations left after {len(hist)} iterations "
                   f"(the cap: {cap(design)})")
    if passes[-1][-1]["violations"] != 0:
        bad.append(f"the last routing pass ended with {passes[-1][-1]['violations']} violations")
    return bad


def signoff_problems(so) -> list[str]:
    """The gate on a routed block's sign-off: Magic and KLayout DRC at 0 errors, LVS matching,
    every instance kept with its cell. Each problem fails the gate: never a row of UNMET.md."""
    bad = []
    for deck, r in (("Magic", so.magic), ("KLayout", so.klayout)):
        if r is None or not isinstance(r.count, int) or isinstance(r.count, bool) or r.count < 0:
            bad.append(f"{deck} DRC: no count")
        elif r.count != 0:
            bad.append(f"{deck} DRC: {r.count} errors ({r.summary()})"[:400])
    if so.lvs is None:
        bad.append("LVS: no verdict")
    elif not so.lvs.match:
        bad.append(f"LVS: no match ({'; '.join(map(str, so.lvs.problems[:5])) or 'no problem named'})"[:400])
    if so.kept:
        bad.append(f"cells not kept: {so.kept}"[:400])
    return bad


ELAPSED = re.compile(r"^Elapsed time: (?:(\d+):)?(\d+):(\d+(?:\.\d+)?)\[h:\]min:sec\..*?Peak memory: (\d+)KB\.", re.M)


def route_cost(flow) -> dict:
    """Detailed routing's wall time (s) and peak memory (MB) as the flow measured its 5_2_route
    step (its `Elapsed time: ... Peak memory: ...KB.` line: the whole step, detailed routing
    with reading and writing the database)."""
    log = flow.logs / "5_2_route.log"
    if not log.exists():
        raise ViafingerError(f"{log} does not exist: the flow did not reach detailed routing")
    found = ELAPSED.findall(log.read_text())
    if len(found) != 1:
        raise ViafingerError(f"{log}: {len(found)} time lines (`Elapsed time: ... Peak memory: ...KB.`), want 1")
    h, mi, sec, kb = found[0]
    return {"seconds": int(h or 0) * 3600 + int(mi) * 60 + float(sec), "peak_mb": int(kb) / 1024}


def route_column(flow, so, twin: int | None = None) -> dict[str, str]:
    """One variant's column of a block's table on the page, from its run (its figures the same
    on every run of the same inputs: time and memory are in their own table); `twin` the kit
    twin's iterations to 0 violations (the dense block's: twin_iterations())."""
    hist = route_history(flow)
    conv = converged_at(hist)
    fin = final_route(flow)
    s = so.summary()
    k = (twin if twin is not None else twin_iterations(flow.design)) + 1
    return {"iterations to 0 violations": str(conv) if conv else f"not within {len(hist)}",
            "violations after each iteration": ", ".join(str(x["violations"]) for x in hist),
            f"violations after {k} iterations (the twin's {k - 1} plus 1)": str(violations_after(hist, k)),
            "wirelength (um)": str(fin["wirelength"]), "vias": str(fin["vias"]),
            "Magic DRC errors": str(s["magic_drc"]), "KLayout DRC errors": str(s["klayout_drc"]),
            "LVS": "match" if so.lvs else "mismatch"}


def page_column(text: str, variant: str, design: str = DESIGN) -> dict[str, str]:
    """A variant's column ("kit twin" or "ours") of a block's table of a page."""
    rows = read_page(text).get(TABLE[design])
    if not rows:
        raise ViafingerError(f"the page has no {TABLE[design]} table")
    i = {"kit": 1, "ours": 2}[variant]
    return {r[0]: r[i] for r in rows}


def flow_tree(flow) -> str:
    """The tree a flow ran on, as block.run_flow recorded it in its run folder."""
    f = flow.run / "tree.txt"
    return f.read_text().strip() if f.exists() else "not recorded (a flow run before trees were recorded)"


def page(flows: dict, sos: dict, access, met1: dict, proof=None, same: bool | None = None,
         command: str = "python -m viafinger.signoff.routability", jobs: int = 1, seconds: float | None = None) -> str:
    """reports/routability.md: `flows` and `sos` {design: {variant: flow / sign-off}}, the pin
    access and met1 per cell, the array multiplier's proof (amul.Proof) and its twin's."""
    from ..char.cost import _tree
    from . import dense
    from .pinaccess import pin_short
    import os
    trees = sorted({flow_tree(f) for d in flows.values() for f in d.values()})
    cores = sorted({f.cores for d in flows.values() for f in d.values()})
    L = ["# Routability: the dense block, the array multiplier and each cell's pin access", "",
         f"Written by `make routability` (`{command}`) on tree {_tree()}; the flows ran on tree "
         f"{', '.join(trees)}, each on {', '.join(map(str, cores))} core(s), {jobs} at once, a host with "
         f"{os.cpu_count()} cores (`nproc` {block.nproc()})"
         + (f"; the whole command took {seconds:.0f} s." if seconds is not None else "."), ""]
    what = {DESIGN: "The dense block beside its kit twin", ARRAY: "The array multiplier beside its kit twin"}
    for d in DESIGNS:
        if d not in flows:
            continue
        hist = {v: route_history(f) for v, f in flows[d].items()}
        if d == DESIGN:
            src = dense.source_path().read_text()
            counts = dense.counts(src)
        else:
            src = amul.source_path().read_text()
            counts = amul.counts(src)
        twin = twin_iterations(d, flows[d]["kit"])
        why = (f"the twin's count, {twin}, plus a margin of {block.DENSE_MARGIN}" if d == DESIGN else
               "the flow's limit for a block, block.ROUTE_ITERATIONS; the twin's count is measured")
        L += [f"## {what[d]}", "",
              f"`block/{d}`: {block.DESCRIPTION[d]}: "
              + ", ".join(f"{n.removeprefix(block.OUR_PREFIX)} x{c}" for n, c in counts.items())
              + ". The twin is the same netlist with each cell of ours replaced by its kit cell; both run "
                f"with CORE_UTILIZATION and PLACE_DENSITY from `block/{d}/config.mk`"
                + (" (the dense block's)" if d != DESIGN else "")
                + f", the spec's seed and detailed routing capped at {cap(d)} iterations ({why}).",
              ""]
        if d == ARRAY and proof is not None:
            L += [f"Proved equal to a*b (`amul.prove`: Yosys, the cells' functions from the tt Liberty, the flops "
                  f"turned into ports, one SAT proof per value of a_r): {len(proof.proved)} of {len(proof.cases)} "
                  f"cases proved, {len(proof.failed)} failed, in {proof.seconds:.0f} s; its twin "
                  + ("equal to it" if same else "NOT equal to it" if same is False else "not compared")
                  + " (`amul.prove_same`).", ""]
        L += [f"| {TABLE[d]} | kit twin | ours |", "|---|---|---|"]
        cols = {v: route_column(flows[d][v], sos[d][v], twin) for v in VARIANTS}
        for label in cols["kit"]:
            L.append(f"| {label} | {cols['kit'][label]} | {cols['ours'][label]} |")
        n = max(len(h) for h in hist.values())
        L += ["", f"({n} iterations at the most were run; the cap: {cap(d)}.)", ""]
        if d == DESIGN:
            L += ["Ours after the twin's iterations plus 1 not at 0 violations is a row of `UNMET.md` "
                  "(`dense/route_at_twin_plus_1`); violations left at the cap, a DRC error or an LVS problem "
                  "fail the gate (tests/test_dense.py).", ""]
    L += ["## Detailed routing's time and memory", "",
          "The flow's 5_2_route step (detailed routing, with reading and writing the database) as the flow "
          "measured it (its `Elapsed time` and `Peak memory` line), this run's flows.", "",
          "| routing cost of block | variant | detailed routing (s) | peak memory (MB) | whole flow (s) |",
          "|---|---|---|---|---|"]
    for d in DESIGNS:
        for v in VARIANTS:
            if d in flows and v in flows[d]:
                c = route_cost(flows[d][v])
                whole = f"{flows[d][v].seconds:.0f}" if flows[d][v].seconds else "not measured (--reuse)"
                L.append(f"| {d} | {v} | {c['seconds']:.0f} | {c['peak_mb']:.0f} | {whole} |")
    L += ["",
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


def _finished(design: str, variant: str, cores: int | None) -> "block.Flow":
    """The flow of `variant` as run_flow left it in its run folder (it must have completed)."""
    run = paths.run_dir("block", f"{design}_{variant}")
    cfg = run / "config_kit.mk" if variant == "kit" else block.config_path(design)
    src = run / f"{design}_kit.v" if variant == "kit" else block.source_verilog(design)
    f = block.Flow(design, variant, run, cfg, run / "work", cores or block.default_cores(), source_verilog=src)
    if not f.ok:
        raise ViafingerError(f"no completed {variant} flow of {design} in {run}: run without --reuse")
    return f


def gate_problems(flows: dict, sos: dict, proof=None, same: bool | None = None) -> list[str]:
    """Every gate of the page's blocks (module doc), each problem naming its block and variant."""
    bad = []
    for d in flows:
        for v in VARIANTS:
            bad += [f"{d} {v}: {p}" for p in route_problems(flows[d][v], d) + signoff_problems(sos[d][v])]
        got = converged_at(route_history(flows[d]["kit"]))
        if d == DESIGN and got != twin_iterations(d):
            bad.append(f"{d} kit: the twin reaches 0 violations after {got} iterations, the cap was set from "
                       f"{twin_iterations(d)} (block.DENSE_KIT_ITERATIONS): set it again")
    if ARRAY in flows:
        if proof is None or not proof.equal:
            bad.append(f"{ARRAY}: not proved equal to a*b" + (f" (failed for a_r = {proof.failed[:8]}, proved "
                                                              f"{len(proof.proved)} of {len(proof.cases)})"
                                                              if proof is not None else ""))
        if not same:
            bad.append(f"{ARRAY}: its twin not proved equal to ours")
    return bad


def _prove_array(jobs: int = 1):
    """The array multiplier's committed source against a*b, and its twin against it."""
    run = paths.run_dir("amul", "prove")
    src = amul.source_path()
    if src.read_text() != amul.generate():
        raise ViafingerError(f"{src} is not the generator's: run python -m viafinger.signoff.amul")
    pf = amul.prove(src, run / "ours", jobs)
    twin = run / f"{ARRAY}_kit.v"
    twin.write_text(block._kit_source(ARRAY))
    same = amul.prove_same(src, twin, run / "twin")
    return pf, same


def main(argv: list[str] | None = None) -> int:
    import concurrent.futures
    import os
    import time
    from . import pinaccess
    ap = argparse.ArgumentParser(prog="python -m viafinger.signoff.routability", description=__doc__.split("\n")[0])
    ap.add_argument("--cores", type=int, default=None)
    ap.add_argument("--jobs", type=int, default=None,
                    help="flows (each on its block's cores), the proof and the pin access run at once "
                         "(default: nproc, at most 4)")
    ap.add_argument("--reuse", action="store_true",
                    help="take the flows already run in build/ (their run folders; --cores as they ran) "
                         "instead of running them again")
    a = ap.parse_args(argv)
    t0 = time.monotonic()
    jobs = a.jobs or max(1, min(4, block.nproc()))
    try:
        for d in DESIGNS:
            cores = block.flow_cores(d)
            if a.cores not in (None, cores):
                raise ViafingerError(f"the {d} block runs on {cores} core(s) (block.DESIGN_CORES), not {a.cores}")

        def one(d, v):
            f = _finished(d, v, block.flow_cores(d)) if a.reuse else block.run_flow(d, v, block.flow_cores(d))
            print(f"{d} {v}: flow {'ok' if f.ok else 'FAILED'} in {f.seconds:.0f} s ({f.run})", flush=True)
            return f, block.signoff(f)

        def access():
            ours = {n: paths.lef(n) for n in cells.names()}
            kits = [cells.get(n).kit_equivalent for n in cells.names()]
            acc = pinaccess.access(ours, kits, paths.run_dir("pinaccess", "report"))
            km = pinaccess.lef_macros(pinaccess._kit_lef().read_text(), pinaccess._kit_lef())
            met1 = {n: pinaccess.met1_taken(pinaccess.lef_macros(ours[n].read_text(), ours[n])[n]) for n in ours}
            met1.update({k: pinaccess.met1_taken(km[k]) for k in kits})
            return acc, met1

        # the longest first (on tree 54fde31 with 1 core each: the array with our cells 691 s, the dense
        # block's 352 and its twin 257, the 8 x 16 proof 195 s, the array's twin 139), then the pin access
        with concurrent.futures.ThreadPoolExecutor(jobs) as ex:
            futs = {(ARRAY, "ours"): ex.submit(one, ARRAY, "ours")}
            futs.update({(DESIGN, v): ex.submit(one, DESIGN, v) for v in ("ours", "kit")})
            proving = ex.submit(_prove_array)
            futs[ARRAY, "kit"] = ex.submit(one, ARRAY, "kit")
            accessing = ex.submit(access)
            done = {k: f.result() for k, f in futs.items()}
            proof, same = proving.result()
            acc, met1 = accessing.result()
        flows = {d: {v: done[d, v][0] for v in VARIANTS} for d in DESIGNS}
        sos = {d: {v: done[d, v][1] for v in VARIANTS} for d in DESIGNS}
        command = " ".join(["python -m viafinger.signoff.routability"] + (argv if argv is not None else sys.argv[1:]))
        REPORT.write_text(page(flows, sos, acc, met1, proof, same, command, jobs, time.monotonic() - t0))
        bad = gate_problems(flows, sos, proof, same)
    except ViafingerError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    print(REPORT.read_text())
    for b in bad:
        print(f"gate failed: {b}", file=sys.stderr)
    print(f"make routability: {time.monotonic() - t0:.0f} s, {jobs} at once on {block.nproc()} core(s) "
          f"(nproc) of a {os.cpu_count()}-core host", flush=True)
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
