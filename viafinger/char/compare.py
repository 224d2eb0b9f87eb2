"""A viafinger cell against its nearest kit cell (CellDef.kit_equivalent), on one bench.

Both sides are C-only netlists extracted by Magic the same way (FACTS: the kit's libs.ref
netlists carry no wiring C, so extracted is compared with extracted):

* ours: build/ext/<corner>/<cell>.spice (`python -m viafinger extract`),
* kit:  the kit cell read from the kit GDS and extracted with the same corner cell_rc style,
  cached in build/ext_kit/<corner>/<kit cell>.spice (re-extracted when the kit GDS or the
  style changes; a stamp file beside it records both).

Arcs.  Every input -> every output, every sensitizing side-input vector (`arcs_of`): an
`Arc` is one (pin, output, side vector); its timing sense comes from the function (and is
checked against the simulation).  Arcs of equal (pin, output, sense) form a `group`, the
Liberty arc (a SUM output has one positive_unate and one negative_unate group per input).

Comparison point (spec `characterization`): input transition compare_input_transition
(20-80 %, ideal linear ramp between the rails, so the full ramp lasts transition / 0.6),
loads compare_loads, on the corners asked for (tt, ss).  One ngspice session per arc and
corner holds ours and the kit cell side by side at both loads; one more session per corner
holds the leakage states.  Every instance has its own supply source and is connected by port
name (Magic's port order is arbitrary).  Sessions are small (ngspice's subcircuit expansion
grows faster than linearly with the instance count) and run on at most JOBS cores.

Figures per arc and load (the output direction comes from the simulation):
* cell_rise / cell_fall: input 50 % to the output's last 50 % crossing in the edge window.
* rise_transition / fall_transition: output 20 % .. 80 % time.
* rise_energy / fall_energy (fJ): internal energy per output transition, the kit Liberty's
  rise_power / fall_power convention: energy drawn from VPWR (the instance's VPWR+VPB
  source) in the edge window [edge start, edge start + window], minus the window's leakage
  (the DC leakage power of the input state after the edge x window), minus C_L*V^2/2 on
  either edge.  energy per output transition = (rise_energy + fall_energy) / 2.
* input capacitance (fF) of a pin: input charge over the rising (falling) input edge window
  / V at load compare_loads[0]; the mean over rise and fall and over every arc of the pin.
* leakage (pW): V x DC supply current per input vector (operating point).
* max_capacitance (pF) of each output, tt: the largest load at which the worst output
  transition (rise or fall, over every spec index_1 input transition and every sensitizing
  side input of the output) reaches liberty.default_max_transition, rounded down to
  liberty.max_capacitance_step (`max_capacitance`).
* width: sites from the outline 236/0 of build/gds/<cell>.gds (ours), areaid.standardc
  81/4 of the kit cell in the kit GDS (kit).

`figures(res)` turns the raw result into what the report states: per group the worst over
its side vectors, and the aims (AIMS) with ours, kit, ratio and met.
"""
from __future__ import annotations

import itertools
import json
import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from .. import cells, kit, paths
from ..errors import BadInput, ViafingerError
from ..spec import corner as spec_corner
from ..spec import spec
from ..views import liberty as vlib
from . import models, wave

# Fixed bench settings (stated in the report).
BENCH = {
    "tstep_ps": 2.0,         # tran step = maximum internal step
    "t_edge1_ns": 0.5,       # the first input edge starts here
    "window_ns": 5.0,        # each edge's window; the output settles well inside
    "settle_frac": 0.01,     # output within 1 % of a rail at both window ends
    "reltol": 1e-4,
    "abstol": 1e-14,
    "vntol": 1e-7,
    "chgtol": 1e-17,
    "method": "gear",
    # max_capacitance runs: every index_1 transition in sequence on one instance
    "mc_tstep_ps": 20.0,
    "mc_window_ns": 8.0,     # each edge's window (the output reaches 1.5 ns transitions)
    "mc_first_span": 0.15,   # first bracket: guess x (1 -/+ span)
    "mc_span": 0.002,        # later brackets: estimate x (1 -/+ span)
    "mc_done_span": 0.005,   # a bracket this tight that holds the crossing ends the search
    "mc_max_rounds": 6,
}
JOBS = 2                     # ngspice sessions at once (one thread each)
SIDES = ("ours", "kit")
QUANTITIES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_energy", "fall_energy")

# The aims (issue: each against the kit cell on this bench).  (name, relation, limit, corners):
# ratio = ours / kit, judged on the ratio rounded to 4 decimals (as printed).
AIMS = (
    ("worst delay", "<=", 1.0, ("tt", "ss")),
    ("mean delay", "<=", 1.0, ("tt", "ss")),
    ("worst energy per transition", "<=", 1.0, ("tt", "ss")),
    ("mean energy per transition", "<=", 1.0, ("tt", "ss")),
    ("mean leakage", "<=", 1.0, ("tt", "ss")),
    ("worst leakage", "<=", 1.0, ("tt", "ss")),
    ("input cap", "<=", 1.1, ("tt", "ss")),
    ("max_capacitance", ">=", 0.95, ("tt",)),
)
MAXCAP_CORNER = "tt"


# ----------------------------------------------------------------------------- arcs
def evaluate(func: str, env: dict[str, int]) -> int:
    """Evaluate a Liberty function (the Liberty writer's parser)."""
    return vlib.evaluate(vlib.parse_function(func), env)


@dataclass(frozen=True)
class Arc:
    pin: str
    out: str
    side: tuple[tuple[str, int], ...]     # side input levels, in the cell's input order
    sense: str                            # from the function

    @property
    def key(self) -> str:
        vec = " ".join(f"{p}={b}" for p, b in self.side)
        return f"{self.pin}->{self.out}" + (f" {vec}" if vec else "")

    @property
    def group(self) -> str:
        return f"{self.pin}->{self.out} {self.sense}"


def arcs_of(cell: str) -> list[Arc]:
    """Every (pin, output, sensitizing side vector), outputs and inputs in the cell's order,
    side vectors in binary order."""
    cd = cells.get(cell)
    out = []
    for o, func in cd.outputs.items():
        for pin in cd.inputs:
            others = [p for p in cd.inputs if p != pin]
            for bits in itertools.product((0, 1), repeat=len(others)):
                env = dict(zip(others, bits))
                lo, hi = evaluate(func, {**env, pin: 0}), evaluate(func, {**env, pin: 1})
                if lo != hi:
                    out.append(Arc(pin, o, tuple(zip(others, bits)),
                                   "positive_unate" if hi else "negative_unate"))
    if not out:
        raise ViafingerError(f"{cell}: no output depends on any input")
    return out


def groups_of(cell: str) -> list[str]:
    """The Liberty arcs (pin, output, sense) in order of first appearance."""
    seen: list[str] = []
    for a in arcs_of(cell):
        if a.group not in seen:
            seen.append(a.group)
    return seen


# ----------------------------------------------------------------------------- inputs
def kit_netlist(kit_cell: str, corner_key: str) -> Path:
    """The kit cell's C-only extracted netlist for a corner (cached under build/ext_kit)."""
    from ..signoff import extract
    c = spec_corner(corner_key)
    gds = kit.path("sc_gds")
    out = paths.BUILD / "ext_kit" / c["key"] / f"{kit_cell}.spice"
    st = gds.stat()
    stamp = {"gds": str(gds), "size": st.st_size, "mtime_ns": st.st_mtime_ns,
             "style": c["cell_rc"], "cell": kit_cell}
    sp = out.with_suffix(".stamp.json")
    if out.exists() and sp.exists() and json.loads(sp.read_text()) == stamp:
        return out
    extract.extract(gds, kit_cell, out, mode="sim", style=c["cell_rc"])
    sp.write_text(json.dumps(stamp, sort_keys=True) + "\n")
    return out


def _box_sites(gds: Path, name: str, layer: tuple[int, int]) -> tuple[int, float]:
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(gds))
    if not ly.has_cell(name):
        raise ViafingerError(f"{gds} has no cell {name}")
    li = ly.find_layer(*layer)
    box = db.Region(ly.cell(name).begin_shapes_rec(li)).bbox() if li is not None else db.Box()
    if box.empty():
        raise ViafingerError(f"{gds}: {name} has nothing on {layer[0]}/{layer[1]}")
    T = spec()["template"]
    w, h = box.width() * ly.dbu, box.height() * ly.dbu
    sites = round(w / T["site_width"])
    if abs(sites * T["site_width"] - w) > 1e-6 or abs(h - T["height"]) > 1e-6:
        raise ViafingerError(f"{name}: {layer} box {w:.3f} x {h:.3f} is not whole {T['site_width']} "
                             f"sites by {T['height']}")
    return sites, round(w, 6)


def widths(cell: str) -> dict:
    """{'ours': (sites, um), 'kit': (sites, um)}."""
    cd = cells.get(cell)
    gds = paths.gds(cell)
    if not gds.exists():
        raise ViafingerError(f"{gds} is missing: run `python -m viafinger gds` first")
    return {"ours": _box_sites(gds, cell, (236, 0)),
            "kit": _box_sites(kit.path("sc_gds"), cd.kit_equivalent, tuple(spec()["template"]["areaid_standardc"]))}


def fet_widths(sub: models.Subckt) -> dict:
    """Total W (um) per device kind in a subckt (parallel fingers summed)."""
    tot: dict[str, float] = {}
    for line in sub.text.splitlines()[1:-1]:
        toks = line.split()
        if not toks or toks[0][0] not in "xX":
            continue
        model = next(t for t in toks[1:] if t.lower().startswith("sky130_") and "=" not in t)
        w = next(float(t.split("=")[1]) for t in toks if t.lower().startswith("w="))
        kind = "nfet" if "nfet" in model else "pfet"
        tot[kind] = round(tot.get(kind, 0.0) + w, 6)
    return tot


# ----------------------------------------------------------------------------- decks
def _header(corner_key: str, subs: dict[str, models.Subckt], run: Path, title: str, reltol=None) -> list[str]:
    c = spec_corner(corner_key)
    B = BENCH
    lines = [f"* viafinger kit comparison: {title}, corner {c['name']}",
             f'.include "{models.model_lib(corner_key)}"']
    for side in SIDES:
        f = run / f"{side}.sub"
        f.write_text(subs[side].text)
        lines.append(f'.include "{f.name}"')
    lines += [f".temp {c['temperature']}",
              f".options reltol={reltol or B['reltol']} abstol={B['abstol']} vntol={B['vntol']} "
              f"chgtol={B['chgtol']} method={B['method']}",
              f"Vhi hi 0 {float(c['voltage'])}"]
    return lines


def _conn(cd, arc: Arc, k: int) -> dict[str, str]:
    side = dict(arc.side)
    conn = {"VPWR": f"vdd{k}", "VPB": f"vdd{k}", "VGND": "0", "VNB": "0"}
    for p in cd.inputs:
        conn[p] = f"in{k}" if p == arc.pin else ("hi" if side[p] else "0")
    for o in cd.outputs:
        conn[o] = f"o{k}_{o}"
    return conn


def _pwl(points: list[tuple[float, float]]) -> str:
    return "PWL(" + " ".join(f"{t:.9g}n {x:.9g}" for t, x in points) + ")"


def _run(deck: Path) -> tuple[dict, dict]:
    run = deck.parent
    for f in ("op.raw", "tran.raw"):
        (run / f).unlink(missing_ok=True)
    models.run_ngspice(deck, run / "ngspice.log")
    op = models.read_raw(run / "op.raw") if (run / "op.raw").exists() else {}
    tr = models.read_raw(run / "tran.raw") if (run / "tran.raw").exists() else {}
    return op, tr


def _parallel(fn, items: list) -> list:
    with ThreadPoolExecutor(max_workers=max(1, min(JOBS, len(items)))) as ex:
        return list(ex.map(fn, items))


def _edge(t, vo, V, ts, te, what: str) -> tuple[bool, float, float, float]:
    """(output rose, t50, t20, t80) of the output's edge inside [ts, te]; checks it settled."""
    L = spec()["liberty"]
    tol = BENCH["settle_frac"] * V
    v0, v1 = wave.at(t, vo, ts), wave.at(t, vo, te)
    if min(abs(v0), abs(v0 - V)) > tol or min(abs(v1), abs(v1 - V)) > tol or abs(v1 - v0) < V / 2:
        raise ViafingerError(f"{what}: output {v0:.3f} -> {v1:.3f} V did not switch and settle")
    up = v1 > v0
    d = "rise" if up else "fall"
    t50 = wave.last_crossing(t, vo, V * L["output_threshold_pct"][d] / 100.0, ts, te, up)
    tlo = wave.last_crossing(t, vo, V * L["slew_lower_threshold_pct"][d] / 100.0, ts, te, up)
    thi = wave.last_crossing(t, vo, V * L["slew_upper_threshold_pct"][d] / 100.0, ts, te, up)
    return up, t50, tlo, thi


# ----------------------------------------------------------------------------- compare point
def _point_arc(corner_key: str, cell: str, subs: dict, arc: Arc, run: Path, leak: dict) -> dict:
    """One session: ours and kit, both loads, rising then falling input edge.  leak: the
    leakage session's {side: {vector: pW}} (the static power removed from each window)."""
    c = spec_corner(corner_key)
    V = float(c["voltage"])
    ch = spec()["characterization"]
    L = spec()["liberty"]
    slew = float(ch["compare_input_transition"])
    loads = [float(x) for x in ch["compare_loads"]]
    cd = cells.get(cell)
    B = BENCH
    r = slew / 0.6
    t1 = B["t_edge1_ns"]
    t2 = t1 + B["window_ns"]
    lines = _header(corner_key, subs, run, f"{cell} vs {cd.kit_equivalent} {arc.key}")
    insts, save, k = [], [], 0
    for side in SIDES:
        for load in loads:
            k += 1
            lines += [f"Vdd{k} vdd{k} 0 {V}",
                      f"Vin{k} in{k} 0 {_pwl([(0, 0), (t1, 0), (t1 + r, V), (t2, V), (t2 + r, 0)])}",
                      f"Cl{k} o{k}_{arc.out} 0 {load!r}p", models.instance(subs[side], f"X{k}", _conn(cd, arc, k))]
            insts.append((k, side, load))
            save += [f"v(o{k}_{arc.out})", f"i(vdd{k})", f"i(vin{k})"]
    t_end = t1 + 2 * B["window_ns"]
    lines += [".control", "set num_threads=1", "set filetype=binary", "save " + " ".join(save),
              f"tran {B['tstep_ps']}p {t_end}n 0 {B['tstep_ps']}p", "write tran.raw", "quit", ".endc", ".end"]
    deck = run / "arc.sp"
    deck.write_text("\n".join(lines) + "\n")
    _, tr = _run(deck)
    ns = 1e-9
    t = tr["time"]
    e1, e2, e3 = t1 * ns, t2 * ns, (t2 + B["window_ns"]) * ns
    res = {side: {q: {} for q in QUANTITIES} | {"cap": {}} for side in SIDES}
    for k, side, load in insts:
        vo, iv = tr[f"v(o{k}_{arc.out})".lower()], tr[f"i(vdd{k})"]
        R = res[side]
        for ts, te, in_rise in ((e1, e2, True), (e2, e3, False)):
            what = f"{side} {arc.key} load {load} at {c['name']}"
            up, t50, tlo, thi = _edge(t, vo, V, ts, te, what)
            sense = "negative_unate" if in_rise != up else "positive_unate"
            if sense != arc.sense:
                raise ViafingerError(f"{what}: simulated {sense}, the function says {arc.sense}")
            d = "rise" if up else "fall"
            t_in = ts + r * ns * L["input_threshold_pct"]["rise" if in_rise else "fall"] / 100.0
            after = dict(arc.side, **{arc.pin: 1 if in_rise else 0})
            p_static = leak[side][" ".join(f"{p}={after[p]}" for p in cd.inputs)] * 1e-12      # W
            e = V * -wave.integral(t, iv, ts, te) - p_static * (te - ts)
            e -= 0.5 * load * 1e-12 * V * V      # the kit Liberty's convention
            R[f"cell_{d}"][load] = (t50 - t_in) / ns                              # ns
            R[f"{d}_transition"][load] = abs(thi - tlo) / ns                      # ns
            R[f"{d}_energy"][load] = e * 1e15                                     # fJ
            if load == loads[0]:
                q = wave.integral(t, tr[f"i(vin{k})"], ts, te)
                R["cap"]["rise" if in_rise else "fall"] = (-q if in_rise else q) / V * 1e15   # fF
    return res


def _leakage(corner_key: str, cell: str, subs: dict, run: Path) -> dict:
    c = spec_corner(corner_key)
    V = float(c["voltage"])
    cd = cells.get(cell)
    lines = _header(corner_key, subs, run, f"{cell} leakage")
    insts, save, k = [], [], 0
    for side in SIDES:
        for bits in itertools.product((0, 1), repeat=len(cd.inputs)):
            k += 1
            conn = {"VPWR": f"vdd{k}", "VPB": f"vdd{k}", "VGND": "0", "VNB": "0"}
            for p, b in zip(cd.inputs, bits):
                conn[p] = "hi" if b else "0"
            for o in cd.outputs:
                conn[o] = f"o{k}_{o}"
            lines += [f"Vdd{k} vdd{k} 0 {V}", models.instance(subs[side], f"X{k}", conn)]
            insts.append((k, side, dict(zip(cd.inputs, bits))))
            save += [f"i(vdd{k})"] + [f"v(o{k}_{o})" for o in cd.outputs]
    lines += [".control", "set num_threads=1", "set filetype=binary", "save " + " ".join(save),
              "op", "write op.raw", "quit", ".endc", ".end"]
    deck = run / "leak.sp"
    deck.write_text("\n".join(lines) + "\n")
    op, _ = _run(deck)
    res = {side: {} for side in SIDES}
    for k, side, vec in insts:
        for o, func in cd.outputs.items():
            want = evaluate(func, vec) * V
            got = op[f"v(o{k}_{o})".lower()][0]
            if abs(got - want) > 0.1 * V:
                raise ViafingerError(f"{side} {cell}: DC output {o} = {got:.3f} V at {vec}, {func} gives {want:g} V")
        res[side][" ".join(f"{p}={b}" for p, b in vec.items())] = -op[f"i(vdd{k})"][0] * V * 1e12   # pW
    return res


def _subs(cell: str, corner_key: str, netlist: Path | None = None) -> dict[str, models.Subckt]:
    cd = cells.get(cell)
    return {"ours": models.read_subckt(netlist or paths.extracted(cell, corner_key), cell),
            "kit": models.read_subckt(kit_netlist(cd.kit_equivalent, corner_key), cd.kit_equivalent)}


def point(cell: str, corner_key: str, netlist: Path | None = None, tag: str = "") -> dict:
    """The comparison point at one corner: {side: {"arcs": {arc key: {q: {load: v}}},
    "cap": {pin: {"rise", "fall"}}, "leak": {vector: pW}, "fets": {...}, "netlist": str}}."""
    k = spec_corner(corner_key)["key"]
    subs = _subs(cell, k, netlist)
    base = paths.run_dir("compare", f"{cell}{tag}_{k}")
    arcs = arcs_of(cell)

    (base / "leak").mkdir(parents=True, exist_ok=True)
    leak = _leakage(k, cell, subs, base / "leak")

    def one(i):
        run = base / f"arc{i:02d}"
        run.mkdir(parents=True, exist_ok=True)
        return _point_arc(k, cell, subs, arcs[i], run, leak)
    per = _parallel(one, list(range(len(arcs))))
    out = {}
    for side in SIDES:
        caps: dict[str, list] = {}
        for arc, r in zip(arcs, per):
            caps.setdefault(arc.pin, []).append(r[side]["cap"])
        out[side] = {
            "arcs": {arc.key: {q: r[side][q] for q in QUANTITIES} for arc, r in zip(arcs, per)},
            "cap": {p: {e: sum(x[e] for x in v) / len(v) for e in ("rise", "fall")} for p, v in caps.items()},
            "leak": leak[side],
            "fets": fet_widths(subs[side]),
            "netlist": str(subs[side].source),
        }
    return out


# ----------------------------------------------------------------------------- max_capacitance
def _mc_arc(cell: str, subs: dict, arc: Arc, loads: dict[str, list[float]], run: Path) -> dict:
    """One session: ours and kit at their loads; every index_1 transition in sequence (a rising
    and a falling input edge each).  Returns {side: {load: worst output transition (ns)}}."""
    k = spec_corner(MAXCAP_CORNER)["key"]
    V = float(spec_corner(k)["voltage"])
    cd = cells.get(cell)
    B = BENCH
    slews = [float(x) for x in spec()["liberty"]["index_1_input_transition"]]
    W = B["mc_window_ns"]
    pts, t, edges = [(0.0, 0.0)], B["t_edge1_ns"], []
    for s in slews:
        r = s / 0.6
        pts += [(t, 0.0), (t + r, V), (t + W, V), (t + W + r, 0.0)]
        edges += [(t, t + W), (t + W, t + 2 * W)]
        t += 2 * W
    lines = _header(k, subs, run, f"{cell} max_capacitance {arc.key}")
    insts, save, n = [], [], 0
    for side in SIDES:
        for load in loads[side]:
            n += 1
            lines += [f"Vdd{n} vdd{n} 0 {V}", f"Vin{n} in{n} 0 {_pwl(pts)}",
                      f"Cl{n} o{n}_{arc.out} 0 {load!r}p", models.instance(subs[side], f"X{n}", _conn(cd, arc, n))]
            insts.append((n, side, load))
            save.append(f"v(o{n}_{arc.out})")
    lines += [".control", "set num_threads=1", "set filetype=binary", "save " + " ".join(save),
              f"tran {B['mc_tstep_ps']}p {t}n 0 {B['mc_tstep_ps']}p", "write tran.raw", "quit", ".endc", ".end"]
    deck = run / "maxcap.sp"
    deck.write_text("\n".join(lines) + "\n")
    _, tr = _run(deck)
    tt = tr["time"]
    out = {side: {} for side in SIDES}
    for n, side, load in insts:
        vo = tr[f"v(o{n}_{arc.out})".lower()]
        worst = 0.0
        for ts, te in edges:
            _, _, tlo, thi = _edge(tt, vo, V, ts * 1e-9, te * 1e-9, f"{side} {arc.key} load {load} (max_capacitance)")
            worst = max(worst, abs(thi - tlo) * 1e9)
        out[side][load] = worst
    return out


def _guess(pt: dict, cell: str, side: str, out: str, limit: float) -> float:
    """A first estimate of max_capacitance from the comparison point (linear in the load)."""
    loads = sorted({x for a in pt[side]["arcs"].values() for x in a["rise_transition"]})
    T = {x: max(max(a["rise_transition"][x], a["fall_transition"][x]) for key, a in pt[side]["arcs"].items()
                if key.split()[0].endswith("->" + out)) for x in loads}      # ns
    lo, hi = loads[0], loads[-1]
    slope = (T[hi] - T[lo]) / (hi - lo)
    if slope <= 0:
        raise ViafingerError(f"{side} {cell} {out}: output transition does not grow with the load")
    return max(hi, lo + (limit - T[lo]) / slope)


def max_capacitance(cell: str, pt_tt: dict | None = None) -> dict:
    """{side: {output: pF}} at MAXCAP_CORNER, with the search's last bracket in "bracket"."""
    L = spec()["liberty"]
    limit = float(L["default_max_transition"])
    step = float(L["max_capacitance_step"])
    k = spec_corner(MAXCAP_CORNER)["key"]
    pt_tt = pt_tt or point(cell, k)
    subs = _subs(cell, k)
    cd = cells.get(cell)
    arcs = arcs_of(cell)
    B = BENCH
    base = paths.run_dir("compare", f"{cell}_maxcap")
    # per (side, output): the loads of this round
    loads = {(s, o): [g * (1 - B["mc_first_span"]), g * (1 + B["mc_first_span"])]
             for s in SIDES for o in cd.outputs for g in [_guess(pt_tt, cell, s, o, limit)]}
    done: dict = {}
    for rnd in range(B["mc_max_rounds"]):
        todo = [i for i, a in enumerate(arcs) if any((s, a.out) not in done for s in SIDES)]
        if not todo:
            break

        def one(i, rnd=rnd):
            run = base / f"r{rnd}_arc{i:02d}"
            run.mkdir(parents=True, exist_ok=True)
            a = arcs[i]
            return _mc_arc(cell, subs, a, {s: loads[(s, a.out)] for s in SIDES}, run)
        got = dict(zip(todo, _parallel(one, todo)))
        for s in SIDES:
            for o in cd.outputs:
                if (s, o) in done:
                    continue
                lo, hi = loads[(s, o)]
                Ts = [got[i][s] for i in todo if arcs[i].out == o]
                # each arc's crossing by linear interpolation (or extrapolation) in the load
                cross = []
                for T in Ts:
                    slope = (T[hi] - T[lo]) / (hi - lo)
                    if slope <= 0:
                        raise ViafingerError(f"{s} {cell} {o}: transition does not grow with the load")
                    cross.append(lo + (limit - T[lo]) / slope)
                est = min(cross)
                inside = max(T[lo] for T in Ts) <= limit < max(T[hi] for T in Ts)
                if inside and (hi - lo) / lo <= B["mc_done_span"]:
                    done[(s, o)] = {"pF": math.floor(est / step + 1e-9) * step, "bracket": (lo, hi),
                                    "worst": (max(T[lo] for T in Ts), max(T[hi] for T in Ts)), "exact": est}
                else:
                    loads[(s, o)] = [est * (1 - B["mc_span"]), est * (1 + B["mc_span"])]
    missing = [f"{s} {o}" for s in SIDES for o in cd.outputs if (s, o) not in done]
    if missing:
        raise ViafingerError(f"{cell}: max_capacitance search did not converge in "
                             f"{B['mc_max_rounds']} rounds for {', '.join(missing)}")
    return {s: {o: round(done[(s, o)]["pF"], 6) for o in cd.outputs} for s in SIDES} | \
        {"bracket": {f"{s} {o}": done[(s, o)] for s in SIDES for o in cd.outputs}}


# ----------------------------------------------------------------------------- driver
def compare(cell: str, corners: list[str] | tuple[str, ...] = ("tt", "ss"), maxcap: bool = True) -> dict:
    """Simulate `cell` and its kit equivalent at the comparison point on each corner, and
    (maxcap) both cells' max_capacitance at MAXCAP_CORNER."""
    cd = cells.get(cell)
    if not cd.kit_equivalent:
        raise BadInput(f"{cell} names no kit_equivalent")
    keys = [spec_corner(k)["key"] for k in corners]
    for k in keys:                                   # inputs present before any run
        p = paths.extracted(cell, k)
        if not p.exists():
            raise ViafingerError(f"{p} is missing: run `python -m viafinger extract` first; nothing was written")
    out = {"cell": cell, "kit": cd.kit_equivalent, "widths": widths(cell), "corners": {},
           "arcs": [a.key for a in arcs_of(cell)], "groups": groups_of(cell),
           "point": {"slew": float(spec()["characterization"]["compare_input_transition"]),
                     "loads": [float(x) for x in spec()["characterization"]["compare_loads"]]}}
    for k in keys:
        out["corners"][k] = point(cell, k)
    if maxcap:
        mk = spec_corner(MAXCAP_CORNER)["key"]
        out["maxcap"] = max_capacitance(cell, out["corners"].get(mk))
    return out


# ----------------------------------------------------------------------------- figures
def group_figures(cell: str, side_res: dict) -> dict:
    """{group: {q: {load: worst over the group's side vectors}}} (cycle_energy = rise + fall
    of one side vector, then the worst)."""
    out: dict = {}
    for a in arcs_of(cell):
        f = side_res["arcs"][a.key]
        g = out.setdefault(a.group, {})
        for q in QUANTITIES:
            for load, v in f[q].items():
                g.setdefault(q, {})[load] = max(g.get(q, {}).get(load, v), v)
        for load in f["rise_energy"]:
            v = f["rise_energy"][load] + f["fall_energy"][load]
            g.setdefault("cycle_energy", {})[load] = max(g.get("cycle_energy", {}).get(load, v), v)
    return out


def aggregate(side_res: dict, loads: list[float]) -> dict:
    """Worst and mean delay, energy per transition, leakage, input cap of one side at one corner."""
    A = side_res["arcs"].values()
    out = {}
    for load in loads:
        d = [a[q][load] * 1e3 for a in A for q in ("cell_rise", "cell_fall")]          # ps
        e = [(a["rise_energy"][load] + a["fall_energy"][load]) / 2 for a in A]
        out[("worst delay", load)] = max(d)
        out[("mean delay", load)] = sum(d) / len(d)
        out[("worst energy per transition", load)] = max(e)
        out[("mean energy per transition", load)] = sum(e) / len(e)
    lk = list(side_res["leak"].values())
    out[("mean leakage", None)] = sum(lk) / len(lk)
    out[("worst leakage", None)] = max(lk)
    for p, c in side_res["cap"].items():
        out[("input cap", p)] = (c["rise"] + c["fall"]) / 2
    return out


AIM_UNITS = {"worst delay": ("ps", "{:.2f}"), "mean delay": ("ps", "{:.2f}"),
             "worst energy per transition": ("fJ", "{:.3f}"), "mean energy per transition": ("fJ", "{:.3f}"),
             "mean leakage": ("pW", "{:.3f}"), "worst leakage": ("pW", "{:.3f}"),
             "input cap": ("fF", "{:.4f}"), "max_capacitance": ("pF", "{:.4f}")}


def aim_id(cell: str, name: str, arg, corner: str) -> str:
    """The UNMET.md id of an aim, e.g. viafinger_hd__fa_1/worst_delay@0.005pF/tt."""
    n = name.replace(" ", "_")
    if isinstance(arg, float):
        n += f"@{arg:g}pF"
    elif arg:
        n += f"_{arg}"
    return f"{cell}/{n}/{corner}"


def aim_label(name: str, arg) -> str:
    unit = AIM_UNITS[name][0]
    if isinstance(arg, float):
        return f"{name} @ {arg:g} pF ({unit})"
    if arg:
        return f"{name} {arg} ({unit})"
    return f"{name} ({unit})"


def judge(ratio: float, rel: str, limit: float) -> bool:
    r = round(ratio, 4)
    return r <= limit if rel == "<=" else r >= limit


def aims(cell: str, res: dict) -> list[dict]:
    """Every aim row: name, arg (load / pin / output / None), corner, ours, kit, ratio, met, id."""
    cd = cells.get(cell)
    loads = res["point"]["loads"]
    rows = []
    for name, rel, limit, corners in AIMS:
        for k in corners:
            if name == "max_capacitance":
                if "maxcap" not in res or k != MAXCAP_CORNER:
                    continue
                vals = [(o, res["maxcap"]["ours"][o], res["maxcap"]["kit"][o]) for o in cd.outputs]
            else:
                if k not in res["corners"]:
                    continue
                ag = {s: aggregate(res["corners"][k][s], loads) for s in SIDES}
                vals = [(arg, ag["ours"][(n, arg)], ag["kit"][(n, arg)]) for (n, arg) in ag["ours"] if n == name]
            for arg, o, t in vals:
                ratio = o / t if t else float("nan")
                rows.append({"name": name, "arg": arg, "corner": k, "ours": o, "kit": t, "ratio": ratio,
                             "rel": rel, "limit": limit, "met": judge(ratio, rel, limit),
                             "label": aim_label(name, arg), "id": aim_id(cell, name, arg, k)})
    return rows


# ----------------------------------------------------------------------------- sweep support
# The sweep's figures: every aim of AIMS that the comparison point measures (max_capacitance
# aside), as (aim name, arg, corner) with arg a load index into compare_loads, None, or (input
# cap, per pin: sweep_figure_list) a pin name.  Their values are aggregate()'s, the report's.
SWEEP_FIGURES = tuple((n, li, k) for n, _, _, ks in AIMS if n not in ("max_capacitance", "input cap")
                      for k in ks for li in ((0, 1) if n.endswith(("delay", "transition")) else (None,)))


def sweep_figure_list(cell: str) -> tuple:
    """SWEEP_FIGURES and the input capacitance of each of the cell's pins at the aim's corners
    (in AIMS order: input cap comes after leakage, max_capacitance is not simulated)."""
    cd = cells.get(cell)
    ks = next(a[3] for a in AIMS if a[0] == "input cap")
    return SWEEP_FIGURES + tuple(("input cap", p, k) for k in ks for p in cd.inputs)


def sweep_aim(name: str) -> tuple[str, float]:
    """(relation, limit) of the aim a sweep figure belongs to (AIMS)."""
    return next((rel, lim) for n, rel, lim, _ in AIMS if n == name)


def sweep_figures(cell: str, netlists: dict[str, Path]) -> dict:
    """The sweep's figures of one sizing variant: `netlists` maps tt and ss to C-only netlists
    of the variant (extracted like build/ext/<corner>/<cell>.spice, subckt named `cell`).
    Returns {"ours": {label: value}, "kit": {label: value}} on the report's bench
    (aggregate(), the values the report's aims judge)."""
    loads = [float(x) for x in spec()["characterization"]["compare_loads"]]
    figs = sweep_figure_list(cell)
    keys = sorted({k for _, _, k in figs})
    for k in keys:
        if k not in netlists or not Path(netlists[k]).exists():
            raise ViafingerError(f"sweep_figures({cell}): no netlist for corner {k} ({netlists.get(k)})")
    ag = {}
    for k in keys:
        pt = point(cell, k, Path(netlists[k]), tag="_sweep")
        ag[k] = {s: aggregate(pt[s], loads) for s in SIDES}
    out = {s: {} for s in SIDES}
    for name, li, k in figs:
        arg = loads[li] if isinstance(li, int) else li
        for s in SIDES:
            out[s][sweep_label(name, li, k)] = ag[k][s][(name, arg)]
    return out


def sweep_label(name: str, li, corner: str) -> str:
    """E.g. "worst delay @ 0.02 pF ss (ps)", "mean leakage tt (pW)", "input cap B tt (fF)"."""
    loads = [float(x) for x in spec()["characterization"]["compare_loads"]]
    unit = AIM_UNITS[name][0]
    at = f" @ {loads[li]:g} pF" if isinstance(li, int) else f" {li}" if li else ""
    return f"{name}{at} {corner} ({unit})"
