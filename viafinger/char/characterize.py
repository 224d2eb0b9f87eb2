"""NLDM characterization of viafinger_hd cells with ngspice, written as Liberty.

Two phases per corner, each round of each phase one ngspice session (one process, one
thread) for every cell of the library: each cell is a small circuit of its own (one
instance of the extracted cell, its own supply so that its energy can be integrated), run
once per simulated point with only the sources and the load changed (_Session).

1. Search (max_capacitance): per output pin, the largest load at which the worst output
   transition -- rise or fall, over every index_1 input transition and every sensitizing
   side-input vector of every related pin -- reaches the spec's `max_capacitance_from`
   (default_max_transition), rounded down to `max_capacitance_step`: two start loads, an
   estimate, then at most SEARCH['settle_rounds'] rounds that prove the rounded value is
   the largest step multiple within the limit (search_corner).  Limits are counts, never
   seconds.
2. Tables: NLDM 7x7 on index_1 = spec index_1_input_transition and index_2 = 7 loads
   geometric from index_2_first_load to the larger of the pin's max_capacitance at this
   corner and at tt (so every corner's tables cover every legal load: ss runs past its own
   max_capacitance, ff ends at its own).  Plus one operating point per input vector for leakage
   and one run per input pin for pin capacitance.

max_transition (as the kit writes it): inputs default_max_transition; outputs the worst output
transition at the pin's max_capacitance over every combination, which the search simulated
there to prove max_capacitance (so it is at most default_max_transition).  cell_footprint:
the registry's (CellDef.footprint, one per function).

Arcs and senses
---------------
For each output and related input pin, every side-input vector under which the output
follows the pin is simulated.  The function's sense under that vector (positive_unate if
the output follows the pin, negative_unate if it inverts it) groups the vectors: a pin the
function is unate in gives one timing group; a pin it is not unate in (SUM = A^B^CIN) gives
one positive_unate and one negative_unate group, as the kit's sky130_fd_sc_hd__fa_1 does,
no `when`.  Each table point of a group holds the WORST (largest) value over the group's
vectors.  internal_power: one group per related pin (the kit's fa_1 SUM has one per related
pin, no `when`), each point the MEAN over all sensitizing vectors of that pin of the arc's
share (power_points; the convention: views/liberty.py's docstring).  An input change that
switches no output (quiet_vectors: maj3_1 with its other two inputs equal) is simulated with
every output at 0 pF ("quiet" runs, every index_1) and written as the input pin's own
internal_power (rise_power / fall_power over index_1 only, "power_inputs_1").

Definitions (all thresholds from the spec's `liberty` section)
-------------------------------------------------------------
* Input stimulus: an ideal linear ramp between the rails; its 20-80 % time equals the
  index_1 value (slew_derate 1.0), so the full ramp lasts index_1 / 0.6.  Each run sees
  one input edge at T_EDGE1 and the opposite edge at T_EDGE2 = T_EDGE1 + WINDOW; side
  inputs sit at the vector (constant sources); outputs other than the loaded one are open.
* cell_rise / cell_fall: input 50 % (known exactly from the ramp) to the output's last
  50 % crossing in the edge's window.  rise/fall_transition: output 20 %..80 % time.
* Energy (pJ = pF * V^2, the library's units), per output transition, in the window
  [edge, edge + WINDOW] of the cell's own supply (VPWR and VPB):
      E_supply = V * integral(-i(Vdd)) dt - V * I_static * WINDOW
  where I_static is the DC supply current (leakage) of the state after the edge, from the
  leakage operating points.  The run loads one output (C_load), the others sit at 0 pF.
  Its internal energy I = E_supply - C_load * V^2 on an output rise (the load's charge
  comes from VPWR), E_supply on a fall.  Written (power_points): per side vector
      share = (I - P_in) / k + C_load * V^2 / 2 on the rise, - C_load * V^2 / 2 on the fall
  with k the number of outputs the input change switches and P_in the input pin's
  internal_power at that input transition and direction (0 where the pin has none), then
  the mean over the pin's sensitizing vectors.  With k = 1 and P_in = 0 this is the kit's
  E_supply - C_load * V^2 / 2 (positive on the rise, negative on the fall).
* Pin capacitance: charge delivered by the input source during the input ramp (0 to 100 %
  of the swing) divided by V, at input transition = characterization.compare_input_transition and load =
  characterization.compare_loads[0]; rise_ from the rising input edge, fall_ from the
  falling one; capacitance = their mean.
* Leakage: V * DC supply current (operating point) per input vector, in nW, `when` in
  Liberty syntax; cell_leakage_power = mean over the vectors.
* timing_sense: from the simulation: negative_unate when a rising input moves the output
  down (and a falling input moves it up), positive_unate for the converse; it must equal
  the group's sense from the function at every point of every vector.

Simulation settings (fixed): see SETTINGS and SEARCH.  The netlist is the C-only extracted
netlist build/ext/<tt|ss|ff>/<cell>.spice; it must exist (no CDL fallback).
"""
from __future__ import annotations

import argparse
import hashlib
import itertools
import math
import os
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from .. import cells, paths
from ..errors import BadInput, ViafingerError, guarded
from ..spec import corner as spec_corner
from ..spec import corner_keys, spec
from ..views import liberty as lib
from . import inputs, models, wave

# Fixed simulation settings (documented in the Liberty header comment as well).
SETTINGS = {
    "tstep_ps": 10.0,       # tran step
    "tmax_ps": 1000.0,      # the largest internal step (quiet stretches); while the output
                            # moves, trtol and reltol keep the steps small (transitions and
                            # delays within ~0.2 %, energies ~0.1 % of a 2 ps-step solution)
    "reltol": 5e-5,
    "trtol": 0.5,
    "abstol": 1e-14,        # A
    "vntol": 1e-7,          # V
    "chgtol": 1e-17,        # C
    "method": "trap",
    "t_edge1_ns": 0.5,      # first input edge starts here
    "window_ns": 25.0,      # each edge's measurement window (output settles well inside)
    "settle_frac": 1e-4,    # the output must be within 0.01 % of a rail at every window end
                            # (1 % left would miss 1 % of C*V^2, ~70 % of rise_power at ss)
}
# The max_capacitance search: counts, never seconds.
SEARCH = {
    "start_loads_pf": (0.05, 0.2),   # any two loads: the secant rounds take over
    "subset": 3,                     # combinations (arc, input transition) that steer it
    "settle_rounds": 4,              # rounding down and proving it, at most
}
MAX_JOBS = 3                # the characterization's own core budget
TT = "tt"                   # the corner whose max_capacitance every corner's index_2 reaches


# ----------------------------------------------------------------------------- axes
def index_1() -> list[float]:
    return [float(v) for v in spec()["liberty"]["index_1_input_transition"]]


def _check_rules() -> dict:
    """The spec's max_capacitance / index_2 rules, checked to be the ones implemented here."""
    L = spec()["liberty"]
    for k in ("max_capacitance_from", "max_capacitance_step", "index_2_first_load", "index_2_points",
              "index_2_last_load"):
        if k not in L:
            raise BadInput(f"spec liberty.{k} is missing")
    src = L["max_capacitance_from"]
    if src not in L:
        raise BadInput(f"spec liberty.max_capacitance_from names {src!r}, which is not a liberty key")
    rule = " ".join(str(L["index_2_last_load"]).split())
    if rule != "max(corner, tt) max_capacitance of the pin":
        raise BadInput(f"spec liberty.index_2_last_load {rule!r}: only "
                       "'max(corner, tt) max_capacitance of the pin' is implemented")
    step = float(L["max_capacitance_step"])
    n = int(L["index_2_points"])
    if step <= 0 or n < 2 or float(L["index_2_first_load"]) <= 0:
        raise BadInput("spec liberty: max_capacitance_step, index_2_first_load must be > 0 and "
                       "index_2_points >= 2")
    return {"target": float(L[src]), "step": step, "first": float(L["index_2_first_load"]), "points": n}


def index_2(cmax_corner: float, cmax_tt: float) -> list[float]:
    """7 loads geometric from index_2_first_load to max(cmax_corner, cmax_tt)."""
    R = _check_rules()
    cmax = max(cmax_corner, cmax_tt)
    c0, n = R["first"], R["points"]
    if cmax <= c0:
        raise ViafingerError(f"max_capacitance {cmax} pF is not above index_2_first_load {c0} pF")
    pts = [float(f"{c0 * (cmax / c0) ** (k / (n - 1)):.7g}") for k in range(n)]
    pts[0], pts[-1] = c0, cmax
    return pts


def _steps(c: float, step: float) -> int:
    """c / step as an integer, rounded down (a hair of float noise forgiven)."""
    return int(math.floor(c / step + 1e-9))


def _on_grid(k: int, step: float) -> float:
    return float(f"{k * step:.10g}")


# ----------------------------------------------------------------------------- area
def cell_area(name: str) -> tuple[float, int]:
    """(area um^2, sites) from the outline 236/0 of build/gds/<cell>.gds."""
    import klayout.db as db
    from ..build import read_cell
    gds = paths.gds(name)
    ly, cell = read_cell(gds, name, " (area comes from its outline 236/0)")
    li = ly.find_layer(236, 0)
    if li is None:
        raise ViafingerError(f"{gds}: {name} has no outline layer 236/0")
    box = db.Region(cell.begin_shapes_rec(li)).bbox()
    if box.empty():
        raise ViafingerError(f"{gds}: {name} has an empty outline 236/0")
    T = spec()["template"]
    w, h = box.width() * ly.dbu, box.height() * ly.dbu
    sites = round(w / T["site_width"])
    if abs(sites * T["site_width"] - w) > 1e-6 or abs(h - T["height"]) > 1e-6:
        raise ViafingerError(f"{name}: outline {w:.3f} x {h:.3f} is not a whole number of "
                             f"{T['site_width']} sites by {T['height']}")
    return round(sites * T["site_width"] * T["height"], 6), sites


# ----------------------------------------------------------------------------- arcs
SENSES = ("positive_unate", "negative_unate")


@dataclass(frozen=True)
class Arc:
    pin: str
    out: str
    side: tuple[tuple[str, int], ...]    # side input levels (sorted by pin)
    sense: str                           # the function's sense in `pin` under `side`


def arcs_of(cd) -> list[Arc]:
    """Every (output, related pin, sensitizing side vector) of a cell, in the cell's pin
    order, vectors in counting order; each with the function's sense under the vector."""
    arcs = []
    for out, func in cd.outputs.items():
        ast = lib.parse_function(func)
        unknown = lib.function_vars(ast) - set(cd.inputs)
        if unknown:
            raise ViafingerError(f"{cd.name}: function {out}={func} uses unknown pins {sorted(unknown)}")
        for pin in cd.inputs:
            others = [p for p in cd.inputs if p != pin]
            for bits in itertools.product((0, 1), repeat=len(others)):
                env = dict(zip(others, bits))
                lo = lib.evaluate(ast, {**env, pin: 0})
                hi = lib.evaluate(ast, {**env, pin: 1})
                if lo != hi:
                    arcs.append(Arc(pin, out, tuple(sorted(env.items())),
                                    "positive_unate" if hi else "negative_unate"))
    return arcs


def timing_groups(cd) -> list[tuple[str, str, str]]:
    """(output, related pin, sense) of every timing group, in writing order: outputs and
    pins in the cell's order, positive_unate before negative_unate (the kit's order)."""
    have = {(a.out, a.pin, a.sense) for a in arcs_of(cd)}
    return [(o, p, s) for o in cd.outputs for p in cd.inputs for s in SENSES if (o, p, s) in have]


# ----------------------------------------------------------------------------- session
@dataclass
class Run:
    n: int
    kind: str                # "arc" (table point) | "tran" (search point) | "cap" | "leak"
    cell: str
    arc: Arc | None = None
    i1: int = -1
    i2: int = -1
    slew: float = 0.0
    load: float = 0.0
    vector: tuple = ()


def _ramp(v: float, slew_ns: float) -> list[tuple[float, float]]:
    """Input low, rising ramp at T_EDGE1, falling ramp at T_EDGE1 + WINDOW."""
    S = SETTINGS
    r = slew_ns / 0.6
    t1 = S["t_edge1_ns"]
    t2 = t1 + S["window_ns"]
    return [(0, 0), (t1, 0), (t1 + r, v), (t2, v), (t2 + r, 0)]


def _t_end() -> float:
    return SETTINGS["t_edge1_ns"] + 2 * SETTINGS["window_ns"]


def _pwl(pts) -> str:
    return "[ " + " ".join(f"{t:.9g}n {x:.9g}" for t, x in pts) + " ]"


class _Session:
    """One ngspice session (one process, one thread) of one corner.  Each cell is a small
    circuit of its own (<cell>.cir: one instance, one PWL source per input, one capacitor
    per output, one supply for VPWR and VPB); the session's .control script loads each
    circuit in turn and runs it once per point, changing only the sources and the load
    (`alter`), each run's waveforms written to r<n>.raw.  (One deck with an instance per
    point costs ~20x more: every instance is solved at every step of every other.)"""

    def __init__(self, corner_key: str, subs: dict, run: Path, title: str):
        c = spec_corner(corner_key)
        self.c, self.V = c, float(c["voltage"])
        self.subs, self.run, self.title = subs, run, title
        self.runs: list[Run] = []
        self.ctl: dict[str, list[str]] = {}
        for f in run.glob("r*.raw"):
            f.unlink()
        S = SETTINGS
        for name in sorted(subs):
            cd = cells.get(name)
            (run / f"{name}.sub").write_text(subs[name].text)
            conn = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}
            conn.update({p: f"in_{p}" for p in cd.inputs})
            conn.update({o: f"out_{o}" for o in cd.outputs})
            lines = [f"* {name} at {c['name']}",
                     f'.include "{models.model_lib(c["key"])}"',
                     f'.include "{name}.sub"',
                     f".temp {c['temperature']}",
                     f".options reltol={S['reltol']} abstol={S['abstol']} vntol={S['vntol']} "
                     f"chgtol={S['chgtol']} trtol={S['trtol']} method={S['method']}",
                     f"Vdd vdd 0 {self.V}"]
            lines += [f"Vin_{p} in_{p} 0 PWL(0 0 {_t_end()}n 0)" for p in cd.inputs]
            lines += [f"Cl_{o} out_{o} 0 0" for o in cd.outputs]
            lines += [models.instance(subs[name], "X1", conn), ".end"]
            (run / f"{name}.cir").write_text("\n".join(lines) + "\n")
            save = ["i(vdd)"] + [f"i(vin_{p})" for p in cd.inputs] + [f"v(out_{o})" for o in cd.outputs]
            self.ctl[name] = [f"source {name}.cir", "save " + " ".join(save)]

    def _levels(self, cd, env: dict, switching: str | None, slew: float) -> list[str]:
        out = []
        for p in cd.inputs:
            pts = _ramp(self.V, slew) if p == switching else \
                [(0, self.V * env[p]), (_t_end(), self.V * env[p])]
            out.append(f"alter @vin_{p}[pwl] = {_pwl(pts)}")
        return out

    def switching(self, kind: str, cd, arc: Arc, slew: float, load: float, i1=-1, i2=-1) -> Run:
        S = SETTINGS
        r = Run(len(self.runs) + 1, kind, cd.name, arc, i1, i2, slew, load)
        self.runs.append(r)
        self.ctl[cd.name] += self._levels(cd, dict(arc.side), arc.pin, slew)
        self.ctl[cd.name] += [f"alter cl_{o} = {load!r}p" if o == arc.out else f"alter cl_{o} = 0"
                              for o in cd.outputs]
        self.ctl[cd.name] += [f"tran {S['tstep_ps']}p {_t_end()}n 0 {S['tmax_ps']}p",
                              f"write r{r.n}.raw", "destroy all"]
        return r

    def leak(self, cd, bits) -> Run:
        r = Run(len(self.runs) + 1, "leak", cd.name, vector=tuple(zip(cd.inputs, bits)))
        self.runs.append(r)
        self.ctl[cd.name] += self._levels(cd, dict(zip(cd.inputs, bits)), None, 0.0)
        self.ctl[cd.name] += ["op", f"write r{r.n}.raw", "destroy all"]
        return r

    def execute(self) -> dict[int, dict]:
        lines = [f"* viafinger characterization, corner {self.c['name']}: {self.title}",
                 ".control", "set num_threads=1", "set filetype=binary"]
        for name in sorted(self.ctl):
            if len(self.ctl[name]) > 2:            # a cell with runs in this session
                lines += self.ctl[name]
        lines += ["quit", ".endc", ".end"]
        deck = self.run / "char.sp"
        deck.write_text("\n".join(lines) + "\n")
        models.run_ngspice(deck, self.run / "ngspice.log")
        out = {}
        for r in self.runs:
            f = self.run / f"r{r.n}.raw"
            if not f.exists():
                raise ViafingerError(f"ngspice wrote no {f} ({r.cell} {r.kind}); see {self.run / 'ngspice.log'}")
            out[r.n] = models.read_raw(f)
        return out


# ----------------------------------------------------------------------------- measurement
_crossings, _at, _integral = wave.crossings, wave.at, wave.integral


def _edges(corner_key: str, inst: Run, tr: dict, settle: bool) -> list[dict]:
    """Per input edge (rising at T_EDGE1, falling at T_EDGE2): output direction, delay,
    transition and the window's supply charge (if saved).  With `settle` the output must sit
    within settle_frac of a rail at both window ends (energy needs it); without, it must have
    passed both slew thresholds (the search measures transitions only)."""
    c = spec_corner(corner_key)
    V = float(c["voltage"])
    S, L = SETTINGS, spec()["liberty"]
    ns = 1e-9
    t = tr["time"]
    e1 = S["t_edge1_ns"] * ns
    e2 = e1 + S["window_ns"] * ns
    e3 = e2 + S["window_ns"] * ns
    pct = lambda p: V * p / 100.0  # noqa: E731
    arc = inst.arc
    cd = cells.get(inst.cell)
    vo = tr[f"v(out_{arc.out})".lower()]
    r = inst.slew * ns / 0.6
    out = []
    for (ts, te, in_dir) in ((e1, e2, "r"), (e2, e3, "f")):
        v0, vend = _at(t, vo, ts), _at(t, vo, te)
        tol = S["settle_frac"] * V if settle else \
            V * min(L["slew_lower_threshold_pct"]["rise"], L["slew_lower_threshold_pct"]["fall"],
                    100 - L["slew_upper_threshold_pct"]["rise"], 100 - L["slew_upper_threshold_pct"]["fall"]) / 100
        if min(abs(v0), abs(v0 - V)) > tol or min(abs(vend), abs(vend - V)) > tol:
            raise ViafingerError(f"{inst.cell} {arc.pin}->{arc.out} slew {inst.slew} load {inst.load} "
                                 f"at {c['name']}: output not settled (v={v0:.3f}->{vend:.3f} V); "
                                 "widen SETTINGS['window_ns']")
        if abs(vend - v0) < V / 2:
            raise ViafingerError(f"{inst.cell} {arc.pin}->{arc.out}: the output did not switch on the "
                                 f"{'rising' if in_dir == 'r' else 'falling'} input at {c['name']} "
                                 f"(slew {inst.slew}, load {inst.load}, side {dict(arc.side)}) although "
                                 f"{arc.out}={cd.outputs[arc.out]} says it should")
        out_dir = "r" if vend > v0 else "f"
        t_in50 = ts + r * L["input_threshold_pct"]["rise" if in_dir == "r" else "fall"] / 100.0
        th = "rise" if out_dir == "r" else "fall"

        def last(level):
            xs = [x for x, d in _crossings(t, vo, level, ts, te) if d == out_dir]
            if not xs:
                raise ViafingerError(f"{inst.cell}: no {out_dir} crossing of {level:.3f} V")
            return xs[-1]
        t50 = last(pct(L["output_threshold_pct"][th]))
        tlo = last(pct(L["slew_lower_threshold_pct"][th]))
        thi = last(pct(L["slew_upper_threshold_pct"][th]))
        trans = (thi - tlo if out_dir == "r" else tlo - thi) * L["slew_derate_from_library"]
        ed = {"in": in_dir, "out": out_dir, "delay": (t50 - t_in50) / ns, "trans": trans / ns,
              "t0": ts, "t1": te}
        out.append(ed)
    return out


def _sense_of(edges: list[dict]) -> str:
    if edges[1]["out"] == edges[0]["out"]:
        return "non_unate"
    return "negative_unate" if edges[0]["out"] == "f" else "positive_unate"


def measure(corner_key: str, insts: list[Run], raws: dict) -> dict:
    c = spec_corner(corner_key)
    V = float(c["voltage"])
    res: dict = {}
    leak_current = {}
    for inst in insts:
        cell = res.setdefault(inst.cell, {"points": {}, "cap": {}, "leak": []})
        if inst.kind == "leak":
            op = raws[inst.n]
            i = -op["i(vdd)"][0]
            outs = {o: op[f"v(out_{o})".lower()][0] for o in cells.get(inst.cell).outputs}
            cell["leak"].append({"vector": list(inst.vector), "nW": i * V * 1e9, "outputs": outs})
            leak_current[(inst.cell, tuple(sorted(inst.vector)))] = i
    for inst in insts:
        cell = res[inst.cell]
        if inst.kind == "leak":
            continue
        arc = inst.arc
        tr = raws[inst.n]
        t = tr["time"]
        if inst.kind == "cap":
            vin = tr[f"i(vin_{arc.pin})".lower()]
            r = inst.slew * 1e-9 / 0.6
            e1 = SETTINGS["t_edge1_ns"] * 1e-9
            e2 = e1 + SETTINGS["window_ns"] * 1e-9
            q1 = _integral(t, vin, e1, e1 + r)      # during the rising ramp
            q2 = _integral(t, vin, e2, e2 + r)      # during the falling ramp
            cell["cap"][arc.pin] = {"rise": -q1 / V * 1e12, "fall": q2 / V * 1e12}
            continue
        if inst.kind == "quiet":
            cell.setdefault("quiet", {})[(arc.pin, arc.side, inst.i1)] = _quiet(corner_key, inst, tr,
                                                                               leak_current)
            continue
        edges = _edges(corner_key, inst, tr, settle=True)
        ivdd = tr["i(vdd)"]
        for ed in edges:
            state = dict(arc.side, **{arc.pin: 1 if ed["in"] == "r" else 0})
            i_static = leak_current[(inst.cell, tuple(sorted(state.items())))]
            e = V * (-_integral(t, ivdd, ed["t0"], ed["t1"])) - V * i_static * (ed["t1"] - ed["t0"])
            e -= 0.5 * inst.load * 1e-12 * V * V      # the kit's convention, both edges
            ed["energy"] = e * 1e12
        sim_sense = _sense_of(edges)
        if sim_sense != arc.sense:
            raise ViafingerError(f"{inst.cell} {arc.pin}->{arc.out} side {dict(arc.side)} at {c['name']}: "
                                 f"simulation gives {sim_sense}, the function "
                                 f"{cells.get(inst.cell).outputs[arc.out]} says {arc.sense}")
        pt = cell["points"].setdefault(arc, {}).setdefault((inst.i1, inst.i2), {"load": inst.load})
        for ed in edges:
            d = "rise" if ed["out"] == "r" else "fall"
            pt.update({f"cell_{d}": ed["delay"], f"{d}_transition": ed["trans"], f"{d}_power": ed["energy"]})
    return res


def _quiet(corner_key: str, inst: Run, tr: dict, leak_current: dict) -> dict:
    """A quiet run's energy per input edge ({"rise": pJ, "fall": pJ}, the input's direction):
    the window's supply energy less the static energy of the state after the edge; every
    output must sit at its function's rail at both ends of both windows (no output switches)."""
    c = spec_corner(corner_key)
    V = float(c["voltage"])
    S = SETTINGS
    ns = 1e-9
    t = tr["time"]
    e1 = S["t_edge1_ns"] * ns
    e2 = e1 + S["window_ns"] * ns
    e3 = e2 + S["window_ns"] * ns
    cd = cells.get(inst.cell)
    arc = inst.arc
    out = {}
    for (ts, te, d, lv) in ((e1, e2, "rise", 1), (e2, e3, "fall", 0)):
        state = dict(arc.side, **{arc.pin: lv})
        for o, func in cd.outputs.items():
            want = V * lib.evaluate(lib.parse_function(func), state)
            vo = tr[f"v(out_{o})".lower()]
            for x in (_at(t, vo, ts), _at(t, vo, te)):
                if abs(x - want) > S["settle_frac"] * V:
                    raise ViafingerError(f"{inst.cell} {arc.pin} side {dict(arc.side)} slew {inst.slew} at "
                                         f"{c['name']}: output {o} at {x:.4f} V, not {want:.1f} V, in an "
                                         "input change that switches no output")
        i_static = leak_current[(inst.cell, tuple(sorted(state.items())))]
        e = V * (-_integral(t, tr["i(vdd)"], ts, te)) - V * i_static * (te - ts)
        out[d] = e * 1e12
    return out


TIMING_Q = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWER_Q = ("rise_power", "fall_power")


def combine(points: dict, arcs: list[Arc], qs, how=max) -> dict:
    """{(i1, i2): {q: how(value over `arcs`)}}: the worst (max) over side vectors."""
    keys = points[arcs[0]].keys()
    return {ij: {q: how(points[a][ij][q] for a in arcs) for q in qs} for ij in keys}


def mean(values) -> float:
    v = list(values)
    return sum(v) / len(v)


def switched(cd, pin: str, side) -> list[str]:
    """The outputs that change when `pin` changes under the side vector `side`."""
    env = dict(side)
    return [o for o, f in cd.outputs.items()
            if lib.evaluate(lib.parse_function(f), {**env, pin: 0}) != lib.evaluate(lib.parse_function(f), {**env, pin: 1})]


def quiet_vectors(cd) -> list[tuple[str, tuple]]:
    """(pin, side vector) of every input change that switches no output, in the cell's pin
    order, vectors in counting order."""
    out = []
    for pin in cd.inputs:
        others = [p for p in cd.inputs if p != pin]
        for bits in itertools.product((0, 1), repeat=len(others)):
            side = tuple(sorted(zip(others, bits)))
            if not switched(cd, pin, side):
                out.append((pin, side))
    return out


def input_power(cd, quiet: dict) -> dict[str, dict[int, dict[str, float]]]:
    """{pin: {i1: {"rise": pJ, "fall": pJ}}}: per input pin with quiet vectors, the mean over
    them of the quiet runs' energy per input direction (pins without quiet vectors absent)."""
    out: dict = {}
    for pin, side in quiet_vectors(cd):
        for i1 in range(len(index_1())):
            out.setdefault(pin, {}).setdefault(i1, []).append(quiet[(pin, side, i1)])
    return {p: {i1: {d: mean(x[d] for x in v) for d in ("rise", "fall")} for i1, v in by.items()}
            for p, by in out.items()}


def power_points(cd, points: dict, arcs: list[Arc], p_in: dict, V: float, how=mean) -> dict:
    """{(i1, i2): {rise_power, fall_power}} of one internal_power group (its arcs: one output,
    one related pin, every sensitizing vector): per vector the output's share of the event,
    (I - P_in) / k + C*V^2/2 on the output's rise (- C*V^2/2 on its fall), I the run's internal
    energy (E_supply less C*V^2 on the rise), k the outputs the change switches, P_in the
    pin's input internal_power at the input's direction (p_in: input_power()[pin], or {});
    `how` over the vectors (the Liberty: the mean)."""
    out = {}
    for ij in points[arcs[0]]:
        vals = {q: [] for q in POWER_Q}
        for a in arcs:
            pt = points[a][ij]
            k = len(switched(cd, a.pin, a.side))
            half = 0.5 * pt["load"] * 1e-12 * V * V * 1e12
            for d in ("rise", "fall"):
                sign = 1 if d == "rise" else -1
                internal = pt[f"{d}_power"] - sign * half
                in_dir = d if a.sense == "positive_unate" else ("fall" if d == "rise" else "rise")
                pin_e = p_in.get(ij[0], {}).get(in_dir, 0.0)
                vals[f"{d}_power"].append((internal - pin_e) / k + sign * half)
        out[ij] = {q: how(v) for q, v in vals.items()}
    return out


# ----------------------------------------------------------------------------- search
def _combos(cd, out: str) -> list[tuple[Arc, float]]:
    """Every (sensitizing arc, index_1 input transition) of an output pin."""
    return [(arc, slew) for arc in arcs_of(cd) if arc.out == out for slew in index_1()]


def _search_round(corner_key: str, subs: dict, run: Path, trials: dict) -> dict:
    """Simulate trials {(cell, out): [(load, [(arc, slew), ...]), ...]}; return
    {(cell, out): {(load, arc, slew): worst of the rise and fall output transitions}}."""
    d = _Session(corner_key, subs, run, "max_capacitance search")
    for (name, out), todo in sorted(trials.items()):
        cd = cells.get(name)
        for load, combos in todo:
            for arc, slew in combos:
                d.switching("tran", cd, arc, slew, load)
    raws = d.execute()
    got: dict = {}
    for r in d.runs:
        edges = _edges(corner_key, r, raws[r.n], settle=False)
        if _sense_of(edges) != r.arc.sense:
            raise ViafingerError(f"{r.cell} {r.arc.pin}->{r.arc.out} side {dict(r.arc.side)}: "
                                 f"simulation gives {_sense_of(edges)}, the function says {r.arc.sense}")
        got.setdefault((r.cell, r.arc.out), {})[(r.load, r.arc, r.slew)] = max(e["trans"] for e in edges)
    return got


def _secant(pts: dict, target: float, what: str) -> float:
    """Next trial load from the two simulated loads whose worst transition is nearest the target."""
    (c1, t1), (c2, t2) = sorted(pts.items(), key=lambda kv: (abs(kv[1] - target), kv[0]))[:2]
    if t1 == t2 or (t2 - t1) / (c2 - c1) <= 0:
        raise ViafingerError(f"{what}: the worst output transition does not grow with the load "
                             f"({c1} pF: {t1} ns, {c2} pF: {t2} ns); no max_capacitance")
    c = c1 + (target - t1) * (c2 - c1) / (t2 - t1)
    return c if c > 0 else min(pts) / 2


_SEARCH_CACHE: dict = {}
_SEARCH_LOCK = threading.Lock()


def search_corner(names: list[str], corner_key: str) -> dict[tuple[str, str], float]:
    """max_capacitance per (cell, output pin) at one corner (search())."""
    return {p: v[0] for p, v in search(names, corner_key).items()}


def search(names: list[str], corner_key: str) -> dict[tuple[str, str], tuple[float, float]]:
    """(max_capacitance, the worst output transition there) per (cell, output pin) at one
    corner, in a fixed number of rounds (each one ngspice session for all pins):

    1. every (arc, index_1) combination of the pin at the larger start load; the
       SEARCH['subset'] combinations with the largest transition there steer step 2;
    2. the subset at the smaller start load; the secant through the two gives an estimate;
    3. every combination at the estimate;
    4. settling, at most SEARCH['settle_rounds'] rounds: k = a Newton step to the target
       from the loads where every combination is known (slope between the two most distant
       of them), rounded down to the step.  The answer is k when EVERY combination is within
       the target at k and some combination is past it at k + step (then so is the worst
       over every one): each round simulates every combination at k (unless known) and, at
       k + step, the combinations worst at the nearest load where every one is known.  Past
       the target at k: k goes down (Newton, at least one step); within at k + step: up.
       Still undecided after the last round: an error.
    The worst transition returned is over every combination at the answer (known there
    exactly: step 4 simulates every combination at k).
    """
    c = spec_corner(corner_key)
    R = _check_rules()
    subs = {n: models.read_subckt(paths.extracted(n, c["key"]), n) for n in names}
    key = (c["key"], hashlib.sha256("".join(subs[n].text for n in sorted(subs)).encode()).hexdigest(),
           models.model_lib(c["key"]).read_text(), repr(SETTINGS), repr(SEARCH), repr(R))
    with _SEARCH_LOCK:
        if key in _SEARCH_CACHE:
            return dict(_SEARCH_CACHE[key])
    target, step = R["target"], R["step"]
    pins = [(n, o) for n in sorted(subs) for o in cells.get(n).outputs]
    every = {p: _combos(cells.get(p[0]), p[1]) for p in pins}
    seen: dict = {p: {} for p in pins}            # (load, arc, slew) -> transition
    log: list[str] = []
    rnd = [0]

    def run_round(trials: dict) -> None:
        rnd[0] += 1
        run = paths.run_dir("char", f"{c['name']}_search") / f"round{rnd[0]}"
        run.mkdir(exist_ok=True)
        got = _search_round(c["key"], subs, run, trials)
        for p, todo in sorted(trials.items()):
            seen[p].update(got[p])
            for load, combos in todo:
                w = max(got[p][(load, a, s)] for a, s in combos)
                log.append(f"round {rnd[0]} {p[0]} {p[1]}: {load!r} pF, {len(combos)} combinations: "
                           f"worst {w:.6f} ns")

    def worst(p, load, combos) -> float:
        return max(seen[p][(load, a, s)] for a, s in combos)

    def top(p, load):
        return sorted(every[p], key=lambda x: (-seen[p][(load, *x)], every[p].index(x)))[:SEARCH["subset"]]

    def newton(p, curve, load):
        """Load where the worst transition reaches the target, by a Newton step from `load`
        with the slope between the two most distant loads of `curve`."""
        a, b = min(curve), max(curve)
        slope = (curve[b] - curve[a]) / (b - a)
        if slope <= 0:
            raise ViafingerError(f"{p[0]} {p[1]} at {c['name']}: the worst output transition does not grow "
                                 f"with the load ({a} pF: {curve[a]} ns, {b} pF: {curve[b]} ns)")
        return load + (target - curve[load]) / slope

    lo_start, hi_start = sorted(SEARCH["start_loads_pf"])
    # 1-2: every combination at the larger start load, the subset at the smaller
    run_round({p: [(hi_start, every[p])] for p in pins})
    subset = {p: top(p, hi_start) for p in pins}
    run_round({p: [(lo_start, subset[p])] for p in pins})
    est = {}
    for p in pins:
        curve = {ld: worst(p, ld, subset[p]) for ld in (lo_start, hi_start)}
        est[p] = _secant(curve, target, f"{p[0]} {p[1]} at {c['name']}")
    # 3: every combination at the estimate; from here on `full` holds the worst over every
    # combination, known exactly at each of its loads
    run_round({p: [(est[p], every[p])] for p in pins})
    full = {p: {ld: worst(p, ld, every[p]) for ld in (hi_start, est[p])} for p in pins}
    k = {p: _steps(newton(p, full[p], est[p]), step) for p in pins}
    # 4: settle on the step grid
    out: dict = {}
    for _ in range(SEARCH["settle_rounds"]):
        todo = [p for p in pins if p not in out]
        if not todo:
            break
        trials, probes = {}, {}
        for p in todo:
            if k[p] < 2:
                raise ViafingerError(f"{p[0]} {p[1]} at {c['name']}: max_capacitance {_on_grid(k[p], step)} pF "
                                     f"is below two steps of {step} pF")
            here, nxt = _on_grid(k[p], step), _on_grid(k[p] + 1, step)
            t = []
            if here not in full[p]:
                t.append((here, every[p]))
                near = min(full[p], key=lambda ld: (abs(ld - here), ld))
                probes[p] = top(p, near)
            else:
                probes[p] = top(p, here)
            probe = [x for x in probes[p] if (nxt, *x) not in seen[p]]
            if probe:
                t.append((nxt, probe))
            if t:
                trials[p] = t
        if trials:
            run_round(trials)
        for p in todo:
            here, nxt = _on_grid(k[p], step), _on_grid(k[p] + 1, step)
            full[p][here] = worst(p, here, every[p])
            if full[p][here] > target:
                k[p] = min(k[p] - 1, _steps(newton(p, full[p], here), step))
            elif any(seen[p].get((nxt, *x), -1.0) > target for x in every[p]):
                out[p] = here
            elif all((nxt, *x) in seen[p] for x in top(p, here)):
                k[p] = max(k[p] + 1, _steps(newton(p, full[p], here), step))
    missing = [p for p in pins if p not in out]
    (paths.run_dir("char", f"{c['name']}_search") / "search.txt").write_text("\n".join(log) + "\n")
    if missing:
        raise ViafingerError(f"the max_capacitance search did not settle in {rnd[0]} rounds for "
                             + ", ".join(f"{p[0]} {p[1]} (last tried {_on_grid(k[p], step)} pF)" for p in missing)
                             + f" at {c['name']}; see {paths.run_dir('char', c['name'] + '_search')}/search.txt")
    found = {p: (out[p], full[p][out[p]]) for p in pins}
    for p in pins:
        log.append(f"max_capacitance {p[0]} {p[1]}: {out[p]} pF, worst transition there {found[p][1]:.6f} ns")
    (paths.run_dir("char", f"{c['name']}_search") / "search.txt").write_text("\n".join(log) + "\n")
    with _SEARCH_LOCK:
        _SEARCH_CACHE[key] = dict(found)
    return found


# ----------------------------------------------------------------------------- tables
def build_session(corner_key: str, subs: dict, run: Path, cmax: dict, cmax_tt: dict) -> _Session:
    ch = spec()["characterization"]
    d = _Session(corner_key, subs, run, "tables")
    for name in sorted(subs):
        cd = cells.get(name)
        for arc in arcs_of(cd):
            i2s = index_2(cmax[(name, arc.out)], cmax_tt[(name, arc.out)])
            for a, slew in enumerate(index_1()):
                for b, load in enumerate(i2s):
                    d.switching("arc", cd, arc, slew, load, a, b)
        # pin capacitance instances (first sensitizing vector of each pin)
        seen = set()
        for arc in arcs_of(cd):
            if arc.pin in seen:
                continue
            seen.add(arc.pin)
            d.switching("cap", cd, arc, float(ch["compare_input_transition"]), float(ch["compare_loads"][0]))
        quiet_runs(d, cd)
        for bits in itertools.product((0, 1), repeat=len(cd.inputs)):
            d.leak(cd, bits)
    return d


def quiet_runs(d: "_Session", cd) -> None:
    """Every input change that switches no output (quiet_vectors), at every index_1, every
    output at 0 pF."""
    for pin, side in quiet_vectors(cd):
        for a, slew in enumerate(index_1()):
            d.switching("quiet", cd, Arc(pin, "", side, "quiet"), slew, 0.0, a)


def cell_data(name: str, corner_key: str, r: dict, cmax: dict, cmax_tt: dict, max_tr: dict) -> lib.CellData:
    """The Liberty data of one cell from its measured runs `r`; `cmax` / `max_tr`: this
    corner's max_capacitance and the worst output transition there per (cell, output)."""
    cd = cells.get(name)
    area, sites = cell_area(name)
    I1 = index_1()
    default_tr = float(spec()["liberty"]["default_max_transition"])
    in_pins = []
    for p in cd.inputs:
        if p not in r["cap"]:
            raise ViafingerError(f"{name}: no capacitance measured for pin {p}")
        cr, cf = r["cap"][p]["rise"], r["cap"][p]["fall"]
        in_pins.append(lib.InputPin(p, (cr + cf) / 2, cr, cf, default_tr))
    V = float(spec_corner(corner_key)["voltage"])
    p_in = input_power(cd, r.get("quiet", {}))
    for ip in in_pins:
        if ip.name in p_in:
            e = p_in[ip.name]
            ip.power = lib.InputPower(I1, [e[i]["rise"] for i in range(len(I1))],
                                      [e[i]["fall"] for i in range(len(I1))])
    outputs = []
    groups = timing_groups(cd)
    for o, func in cd.outputs.items():
        I2 = index_2(cmax[(name, o)], cmax_tt[(name, o)])
        op = lib.OutputPin(o, func, cmax[(name, o)], max_transition=max_tr[(name, o)])

        def tab(points, q):
            return lib.Table(I1, I2, [[points[(i, j)][q] for j in range(len(I2))] for i in range(len(I1))])
        arcs = arcs_of(cd)
        for (go, pin, sense) in groups:
            if go != o:
                continue
            pts = combine(r["points"], [a for a in arcs if (a.out, a.pin, a.sense) == (o, pin, sense)], TIMING_Q)
            op.timing.append(lib.TimingArc(pin, sense, *(tab(pts, q) for q in TIMING_Q)))
        for pin in cd.inputs:
            mine = [a for a in arcs if (a.out, a.pin) == (o, pin)]
            if mine:
                pts = power_points(cd, r["points"], mine, p_in.get(pin, {}), V)
                op.power.append(lib.PowerArc(pin, *(tab(pts, q) for q in POWER_Q)))
        outputs.append(op)
    leak = []
    for lk in r["leak"]:
        env = dict(lk["vector"])
        for o, func in cd.outputs.items():
            want = lib.evaluate(lib.parse_function(func), env)
            got = lk["outputs"][o]
            if abs(got - want * V) > 0.1 * V:
                raise ViafingerError(f"{name}: DC output {o}={got:.3f} V at {env} but {func} gives {want}")
        leak.append((lib.when_string(env, cd.inputs), lk["nW"]))
    cell_leak = sum(v for _, v in leak) / len(leak)
    comment = (f"{sites} sites; from the C-only extracted netlist "
               f"build/ext/{spec_corner(corner_key)['key']}/{name}.spice; inputs {inputs.cell_key(name)}")
    return lib.CellData(name, area, leak, cell_leak, in_pins, outputs, comment, cd.footprint)


def timing_group(name: str, corner_key: str, out: str, pin: str, sense: str, cmax: float, cmax_tt: float,
                 how=max) -> dict[str, lib.Table]:
    """The four tables of one timing group simulated alone, its side vectors combined by
    `how` (the Liberty uses max, the worst; the Liberty cases build a wrong table with min)."""
    c = spec_corner(corner_key)
    cd = cells.get(name)
    subs = {name: models.read_subckt(paths.extracted(name, c["key"]), name)}
    arcs = [a for a in arcs_of(cd) if (a.out, a.pin, a.sense) == (out, pin, sense)]
    if not arcs:
        raise BadInput(f"{name} has no {sense} arc {pin}->{out}")
    d = _Session(c["key"], subs, paths.run_dir("char", f"{c['name']}_group"), f"{pin}->{out} {sense}")
    I1, I2 = index_1(), index_2(cmax, cmax_tt)
    for arc in arcs:
        for a, slew in enumerate(I1):
            for b, load in enumerate(I2):
                d.switching("arc", cd, arc, slew, load, a, b)
    for bits in itertools.product((0, 1), repeat=len(cd.inputs)):
        d.leak(cd, bits)
    pts = combine(measure(c["key"], d.runs, d.execute())[name]["points"], arcs, TIMING_Q, how)
    return {q: lib.Table(I1, I2, [[pts[(i, j)][q] for j in range(len(I2))] for i in range(len(I1))])
            for q in TIMING_Q}


def _settings_text(corner_key: str) -> str:
    S = SETTINGS
    c = spec_corner(corner_key)
    R = _check_rules()
    L = spec()["liberty"]
    return (f"viafinger.char.characterize: ngspice, models sky130.lib.spice '{c['process']}' (1.8 V FETs), "
            f"tran step {S['tstep_ps']} ps (at most {S['tmax_ps']} ps), reltol {S['reltol']}, trtol {S['trtol']}, "
            f"{S['method']}, one run per point; linear input ramps "
            f"(20-80 % = index_1); power in pJ, leakage energy of the window removed: per event (one input "
            f"change) the internal energy split equally over the k outputs it switches, plus C*V^2/2 on an "
            f"output rise, less it on a fall; the mean over side vectors; an input change that switches "
            f"no output: the input pin's internal_power, taken out of the output arcs' share; "
            f"max_capacitance = the largest load at which the worst output transition reaches "
            f"{L['max_capacitance_from']} ({R['target']} ns), rounded down to {R['step']} pF; "
            f"index_2 ends at the larger of the pin's max_capacitance at this corner and at {TT}; tables "
            f"of several side inputs hold the worst (timing), the mean (power)")


def max_caps_of(liberty: Path) -> dict[tuple[str, str], float]:
    """max_capacitance per (cell, output pin) of a written Liberty."""
    g = lib.read(liberty)
    return {(cell.args[0], pin.args[0]): float(pin.attrs["max_capacitance"])
            for cell in g.find("cell") for pin in cell.find("pin") if pin.attrs.get("direction") == "output"}


def characterize_corner(names: list[str], corner_key: str, out: Path | None = None,
                        cmax: dict | None = None, cmax_tt: dict | None = None,
                        max_tr: dict | None = None) -> tuple[Path, float]:
    """Simulate `names` at one corner, write its Liberty (to `out`, default
    views/lib/viafinger_hd__<corner>.lib); return (path, wall seconds).  This corner's
    max_capacitance and output max_transition (`cmax`, `max_tr`: both or neither) and tt's
    max_capacitance are searched unless given."""
    t0 = time.monotonic()
    c = spec_corner(corner_key)
    if (cmax is None) != (max_tr is None):
        raise BadInput("characterize_corner: give this corner's max_capacitance and output max_transition "
                       "together (both come from its search) or neither; nothing was written")
    subs = {n: models.read_subckt(paths.extracted(n, c["key"]), n) for n in names}
    for n in names:
        cell_area(n)                          # fail before simulating
    if cmax is None:
        found = search(names, c["key"])
        cmax = {p: v[0] for p, v in found.items()}
        max_tr = {p: v[1] for p, v in found.items()}
    if cmax_tt is None:
        cmax_tt = cmax if c["key"] == TT else search_corner(names, TT)
    run = paths.run_dir("char", c["name"])
    d = build_session(c["key"], subs, run, cmax, cmax_tt)
    res = measure(c["key"], d.runs, d.execute())
    data = [cell_data(n, c["key"], res[n], cmax, cmax_tt, max_tr) for n in names]
    out = lib.write_library(out or paths.liberty(c["name"]), c["key"], data, _settings_text(c["key"]))
    return out, time.monotonic() - t0


def characterize(cell_names: list[str] | None = None, corners: list[str] | None = None,
                 jobs: int | None = None, timings: dict | None = None) -> list[Path]:
    """Characterize and write one Liberty per corner.

    A library holds every registered cell, so the cells asked for are simulated together
    with the rest of the registry (the Liberty is never written with cells missing).
    Every corner's tables need tt's max_capacitance: the search runs first at tt and at
    every asked corner, then the tables.  Unknown cells or corners raise BadInput before
    anything is written."""
    known = cells.names()
    cell_names = list(cell_names or known)
    for n in cell_names:
        cells.get(n)
    corners = list(corners or corner_keys())
    keys = [spec_corner(k)["key"] for k in corners]
    names = sorted(set(known) | set(cell_names))
    _check_rules()
    for k in sorted(set(keys) | {TT}):                # inputs present before any write
        for n in names:
            if not paths.extracted(n, k).exists():
                raise ViafingerError(f"{paths.extracted(n, k)} is missing: extract {n} for corner {k} "
                                     "first (no CDL fallback); nothing was written")
    t0 = time.monotonic()
    search_keys = sorted(set(keys) | {TT})
    jobs = max(1, min(jobs or MAX_JOBS, MAX_JOBS, os.cpu_count() or 1, len(search_keys)))
    with ThreadPoolExecutor(max_workers=jobs) as ex:
        found = dict(zip(search_keys, ex.map(lambda k: search(names, k), search_keys)))
    t_search = time.monotonic() - t0

    def caps(k, i):
        return {p: v[i] for p, v in found[k].items()}
    with ThreadPoolExecutor(max_workers=jobs) as ex:
        done = list(ex.map(lambda k: characterize_corner(names, k, None, caps(k, 0), caps(TT, 0), caps(k, 1)),
                           keys))
    if timings is not None:
        timings["search"] = t_search
        for k, (_, dt) in zip(keys, done):
            timings[k] = dt
    return [p for p, _ in done]


def changed_cells(names: list[str] | None = None, corners: list[str] | None = None) -> list[str]:
    """The cells whose committed Liberty, at any of `corners`, lacks them, has another head than
    a run would write, or records other inputs than theirs now (inputs.cell_key): the ones
    `make lib` characterizes again."""
    names = sorted(names or cells.names())
    keys = {n: inputs.cell_key(n) for n in names}
    out: set[str] = set()
    for k in corners or corner_keys():
        c = spec_corner(k)
        path = paths.liberty(c["name"])
        if not path.exists():
            return names
        text = path.read_text()
        head, blocks, _ = lib.split_library(text)
        if head != lib.library_head(c["key"], _settings_text(c["key"])):
            return names
        rec = inputs.recorded(text)
        out |= {n for n in names if n not in blocks or rec.get(n) != keys[n]}
    return sorted(out)


def splice_library(committed: str, fresh: str, names: list[str]) -> str:
    """A corner's Liberty: `fresh`'s head and tail (a run of some cells), its block for each
    cell it has, the committed block for every other cell of `names`, in name order. A cell
    in neither: BadInput."""
    head, new, tail = lib.split_library(fresh)
    _, old, _ = lib.split_library(committed)
    missing = [n for n in names if n not in new and n not in old]
    if missing:
        raise BadInput(f"no Liberty block for {', '.join(missing)} in the committed or the fresh library")
    return head + "\n".join(new.get(n) or old[n] for n in sorted(names)) + tail


def characterize_changed(jobs: int | None = None, full: bool = False, log=print) -> list[Path]:
    """`make lib`'s Liberty: every cell of changed_cells() characterized again (all with
    `full`), each corner's file the committed one with those cells' blocks replaced. tt
    first (the other corners' index_2 reaches tt's max_capacitance), then the others side by
    side. Nothing to do: nothing is simulated or written."""
    names = cells.names()
    todo = names if full else changed_cells(names)
    if not todo:
        log("Liberty current: every cell records the inputs it has now (make lib FULL=1 runs all)")
        return []
    if todo == names:
        log(f"characterizing every cell ({'FULL=1' if full else 'inputs changed or no Liberty'})")
        return characterize(names, None, jobs)
    log(f"characterizing {', '.join(todo)} (inputs changed); the other cells' blocks are kept")
    run = paths.run_dir("char", "changed")
    keys = [spec_corner(k)["key"] for k in corner_keys()]
    fresh: dict[str, Path] = {}
    fresh[TT], _ = characterize_corner(todo, TT, run / f"{TT}.lib")
    cmax_tt = max_caps_of(fresh[TT])
    rest = [k for k in keys if k != TT]
    jobs = max(1, min(jobs or MAX_JOBS, MAX_JOBS, os.cpu_count() or 1, len(rest) or 1))
    with ThreadPoolExecutor(max_workers=jobs) as ex:
        for k, (p, _) in zip(rest, ex.map(lambda k: characterize_corner(todo, k, run / f"{k}.lib", cmax_tt=cmax_tt),
                                          rest)):
            fresh[k] = p
    outs = []
    for k in keys:
        path = paths.liberty(spec_corner(k)["name"])
        text = splice_library(path.read_text(), fresh[k].read_text(), names)
        tmp = path.with_name(path.name + ".tmp")
        tmp.write_text(text)
        tmp.replace(path)
        outs.append(path)
    return outs


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m viafinger.char.characterize", description=__doc__.split("\n")[0])
    ap.add_argument("--cell", action="append", help="cell name (repeatable; default: all registered)")
    ap.add_argument("--corner", action="append", help="tt | ss | ff or a Liberty corner name (repeatable)")
    ap.add_argument("--jobs", type=int, default=None, help=f"parallel corners (at most {MAX_JOBS})")
    a = ap.parse_args(argv)
    tm: dict = {}
    outs, code = guarded(lambda: characterize(a.cell, a.corner, a.jobs, tm))
    if code:
        return code
    print(f"max_capacitance search: {tm.pop('search'):.1f} s")
    for p, (k, dt) in zip(outs, tm.items()):
        print(f"{p}  ({k}: {dt:.1f} s)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
