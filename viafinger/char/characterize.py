"""NLDM characterization of viafinger_hd cells with ngspice, written as Liberty.

One ngspice session per corner simulates every table point of every cell at once: one
instance of the extracted cell per (arc, input transition, load), each with its own supply
source (so its energy can be integrated), plus one instance per input vector for leakage
and one per input pin for pin capacitance.

Definitions (all thresholds from the spec's `liberty` section)
-------------------------------------------------------------
* Input stimulus: an ideal linear ramp between the rails; its 20-80 % time equals the
  index_1 value (slew_derate 1.0), so the full ramp lasts index_1 / 0.6.  Each instance sees
  one input edge at T_EDGE1 and the opposite edge at T_EDGE2 = T_EDGE1 + WINDOW; side
  inputs sit at a sensitizing vector (from the cell function) on a shared DC source.
* cell_rise / cell_fall: input 50 % (known exactly from the ramp) to the output's last
  50 % crossing in the edge's window.  rise/fall_transition: output 20 %..80 % time.
* Energy (pJ = pF * V^2, the library's units), per output transition, in the window
  [edge, edge + WINDOW] of the instance's own supply (VPWR and VPB):
      E_supply = V * integral(-i(Vdd)) dt - V * I_static * WINDOW
  where I_static is the DC supply current (leakage) of the state after the edge, from the
  leakage instances.  rise_power = fall_power = E_supply - C_load * V^2 / 2: the kit's
  convention (sky130_fd_sc_hd Liberty: positive and growing with load on the rise,
  negative on the fall); tools add C*V^2/2 per toggle as switching power, so a cycle
  totals E_supply(rise) + E_supply(fall).
* Pin capacitance: charge delivered by the input source during the input ramp (0 to 100 %
  of the swing) divided by V, at input transition = characterization.compare_input_transition and load =
  characterization.compare_loads[0]; rise_ from the rising input edge, fall_ from the
  falling one; capacitance = their mean.
* Leakage: V * DC supply current (operating point) per input vector, in nW, `when` in
  Liberty syntax; cell_leakage_power = mean over the vectors.
* timing_sense: from the simulation: negative_unate when a rising input moves the output
  down (and a falling input moves it up), positive_unate for the converse.
* max_capacitance: spec liberty.max_capacitance_by_drive[drive] = the last index_2 point.
* Arcs with several sensitizing side vectors: each vector is simulated and the table holds
  the largest value per point (worst case); the cell's function must be unate in the pin.

Simulation settings (fixed): see SETTINGS.  The netlist is the C-only extracted netlist
build/ext/<tt|ss|ff>/<cell>.spice; it must exist (no CDL fallback).
"""
from __future__ import annotations

import argparse
import itertools
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from .. import cells, paths
from ..errors import BadInput, ViafingerError, guarded
from ..spec import corner as spec_corner
from ..spec import corner_keys, spec
from ..views import liberty as lib
from . import models, wave

# Fixed simulation settings (documented in the Liberty header comment as well).
SETTINGS = {
    "tstep_ps": 10.0,       # tran step; also the maximum internal step (ngspice: tmax = tstep)
    "reltol": 3e-5,
    "abstol": 1e-14,        # A
    "vntol": 1e-7,          # V
    "chgtol": 1e-17,        # C
    "method": "gear",
    "t_edge1_ns": 0.5,      # first input edge starts here
    "window_ns": 25.0,      # each edge's measurement window (output settles well inside)
    "settle_frac": 1e-4,    # the output must be within 0.01 % of a rail at every window end
                            # (1 % left would miss 1 % of C*V^2, ~70 % of rise_power at ss)
}
MAX_JOBS = 3                # the characterization's own core budget


# ----------------------------------------------------------------------------- axes
def index_1() -> list[float]:
    return [float(v) for v in spec()["liberty"]["index_1_input_transition"]]


def index_2(drive: int) -> list[float]:
    L = spec()["liberty"]
    try:
        cmax = float(L["max_capacitance_by_drive"][drive])
    except KeyError:
        raise BadInput(f"no max_capacitance for drive {drive} in spec liberty.max_capacitance_by_drive")
    c0, n = float(L["index_2_first_load"]), int(L["index_2_points"])
    pts = [float(f"{c0 * (cmax / c0) ** (k / (n - 1)):.7g}") for k in range(n)]
    pts[0], pts[-1] = c0, cmax
    return pts


# ----------------------------------------------------------------------------- area
def cell_area(name: str) -> tuple[float, int]:
    """(area um^2, sites) from the outline 236/0 of build/gds/<cell>.gds."""
    import klayout.db as db
    gds = paths.gds(name)
    if not gds.exists():
        raise ViafingerError(f"{gds} is missing: build the GDS of {name} first (area comes from its outline 236/0)")
    ly = db.Layout()
    ly.read(str(gds))
    if not ly.has_cell(name):
        raise ViafingerError(f"{gds} has no cell {name}")
    cell = ly.cell(name)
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
@dataclass(frozen=True)
class Arc:
    pin: str
    out: str
    side: tuple[tuple[str, int], ...]    # side input levels
    expect_sense: str                    # from the function, checked against simulation


def arcs_of(cd) -> list[Arc]:
    arcs = []
    for out, func in cd.outputs.items():
        ast = lib.parse_function(func)
        unknown = lib.function_vars(ast) - set(cd.inputs)
        if unknown:
            raise ViafingerError(f"{cd.name}: function {out}={func} uses unknown pins {sorted(unknown)}")
        for pin in cd.inputs:
            others = [p for p in cd.inputs if p != pin]
            found = []
            for bits in itertools.product((0, 1), repeat=len(others)):
                env = dict(zip(others, bits))
                lo = lib.evaluate(ast, {**env, pin: 0})
                hi = lib.evaluate(ast, {**env, pin: 1})
                if lo != hi:
                    found.append((tuple(sorted(env.items())), "positive_unate" if hi else "negative_unate"))
            senses = {s for _, s in found}
            if len(senses) > 1:
                raise ViafingerError(f"{cd.name}: {out}={func} is not unate in {pin}; "
                                     "non_unate arcs (when-split) are not supported yet")
            arcs += [Arc(pin, out, side, s) for side, s in found]
    return arcs


# ----------------------------------------------------------------------------- deck
@dataclass
class Inst:
    k: int
    kind: str                # "arc" | "cap" | "leak"
    cell: str
    arc: Arc | None = None
    i1: int = -1
    i2: int = -1
    slew: float = 0.0
    load: float = 0.0
    vector: tuple = ()


def _pwl(v: float, slew_ns: float) -> str:
    """Input low, rising ramp at T_EDGE1, falling ramp at T_EDGE1 + WINDOW."""
    S = SETTINGS
    r = slew_ns / 0.6
    t1 = S["t_edge1_ns"]
    t2 = t1 + S["window_ns"]
    pts = [(0, 0), (t1, 0), (t1 + r, v), (t2, v), (t2 + r, 0)]
    return "PWL(" + " ".join(f"{t:.9g}n {x:.9g}" for t, x in pts) + ")"


def _conn(cd, arc: Arc, k: int) -> dict[str, str]:
    """Port -> node of instance k: its own supply, the switching pin on its own
    source, side inputs tied per the arc, each output on its own node."""
    conn = {"VPWR": f"vdd{k}", "VPB": f"vdd{k}", "VGND": "0", "VNB": "0"}
    for p in cd.inputs:
        conn[p] = f"in{k}" if p == arc.pin else ("hi" if dict(arc.side)[p] else "0")
    for o in cd.outputs:
        conn[o] = f"o{k}_{o}"
    return conn


def build_deck(corner_key: str, subs: dict, run: Path) -> tuple[Path, list[Inst]]:
    c = spec_corner(corner_key)
    V = float(c["voltage"])
    S = SETTINGS
    ch = spec()["characterization"]
    lines = [
        f"* viafinger characterization, corner {c['name']}",
        f'.include "{models.model_lib(corner_key)}"',
    ]
    for name in sorted(subs):
        (run / f"{name}.sub").write_text(subs[name].text)
        lines.append(f'.include "{name}.sub"')
    lines += [f".temp {c['temperature']}",
              f".options reltol={S['reltol']} abstol={S['abstol']} vntol={S['vntol']} "
              f"chgtol={S['chgtol']} method={S['method']}",
              f"Vhi hi 0 {V}"]
    insts: list[Inst] = []
    save = []

    def add(inst: Inst, conn: dict, src_lines: list[str]):
        insts.append(inst)
        lines.extend(src_lines)
        lines.append(models.instance(subs[inst.cell], f"X{inst.k}", conn))

    k = 0
    for name in sorted(subs):
        cd = cells.get(name)
        i2s = index_2(cd.drive)
        # timing / power instances
        for arc in arcs_of(cd):
            for a, slew in enumerate(index_1()):
                for b, load in enumerate(i2s):
                    k += 1
                    conn = _conn(cd, arc, k)
                    add(Inst(k, "arc", name, arc, a, b, slew, load),
                        conn, [f"Vdd{k} vdd{k} 0 {V}", f"Vin{k} in{k} 0 {_pwl(V, slew)}",
                               f"Cl{k} o{k}_{arc.out} 0 {load!r}p"])
                    save += [f"v(o{k}_{arc.out})", f"i(vdd{k})"]
        # pin capacitance instances (first sensitizing vector of each pin)
        seen = set()
        for arc in arcs_of(cd):
            if arc.pin in seen:
                continue
            seen.add(arc.pin)
            k += 1
            conn = _conn(cd, arc, k)
            slew, load = float(ch["compare_input_transition"]), float(ch["compare_loads"][0])
            add(Inst(k, "cap", name, arc, -1, -1, slew, load),
                conn, [f"Vdd{k} vdd{k} 0 {V}", f"Vin{k} in{k} 0 {_pwl(V, slew)}",
                       f"Cl{k} o{k}_{arc.out} 0 {load!r}p"])
            save += [f"i(vin{k})", f"v(o{k}_{arc.out})"]
        # leakage instances, one per input vector
        for bits in itertools.product((0, 1), repeat=len(cd.inputs)):
            k += 1
            conn = {"VPWR": f"vdd{k}", "VPB": f"vdd{k}", "VGND": "0", "VNB": "0"}
            for p, bit in zip(cd.inputs, bits):
                conn[p] = "hi" if bit else "0"
            for o in cd.outputs:
                conn[o] = f"o{k}_{o}"
            add(Inst(k, "leak", name, vector=tuple(zip(cd.inputs, bits))),
                conn, [f"Vdd{k} vdd{k} 0 {V}"])
            save += [f"i(vdd{k})"] + [f"v(o{k}_{o})" for o in cd.outputs]
    t_end = S["t_edge1_ns"] + 2 * S["window_ns"]
    lines += [
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        "save " + " ".join(save),
        "op",
        "write op.raw",
        f"tran {S['tstep_ps']}p {t_end}n",
        "write tran.raw",
        "quit",
        ".endc",
        ".end",
    ]
    deck = run / "char.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck, insts


# ----------------------------------------------------------------------------- measurement
_crossings, _at, _integral = wave.crossings, wave.at, wave.integral


def measure(corner_key: str, insts: list[Inst], op: dict, tr: dict) -> dict:
    c = spec_corner(corner_key)
    V = float(c["voltage"])
    S, L = SETTINGS, spec()["liberty"]
    ns = 1e-9
    t = tr["time"]
    e1 = S["t_edge1_ns"] * ns
    e2 = e1 + S["window_ns"] * ns
    e3 = e2 + S["window_ns"] * ns
    tol = S["settle_frac"] * V
    pct = lambda p: V * p / 100.0  # noqa: E731
    res: dict = {}
    leak_current = {}
    for inst in insts:
        cell = res.setdefault(inst.cell, {"arcs": {}, "cap": {}, "leak": []})
        k = inst.k
        if inst.kind == "leak":
            i = -op[f"i(vdd{k})"][0]
            outs = {o: op[f"v(o{k}_{o})".lower()][0] for o in cells.get(inst.cell).outputs}
            cell["leak"].append({"vector": list(inst.vector), "nW": i * V * 1e9, "outputs": outs})
            leak_current[(inst.cell, tuple(sorted(inst.vector)))] = i
    for inst in insts:
        cell = res[inst.cell]
        k = inst.k
        if inst.kind == "leak":
            continue
        arc = inst.arc
        r = inst.slew * ns / 0.6
        if inst.kind == "cap":
            q1 = _integral(t, tr[f"i(vin{k})"], e1, e1 + r)      # during the rising ramp
            q2 = _integral(t, tr[f"i(vin{k})"], e2, e2 + r)      # during the falling ramp
            cell["cap"][arc.pin] = {"rise": -q1 / V * 1e12, "fall": q2 / V * 1e12}
            continue
        vo = tr[f"v(o{k}_{arc.out})".lower()]
        ivdd = tr[f"i(vdd{k})"]
        edges = []
        for (ts, te, in_dir) in ((e1, e2, "r"), (e2, e3, "f")):
            v0, vend = _at(t, vo, ts), _at(t, vo, te)
            if min(abs(v0), abs(v0 - V)) > tol or min(abs(vend), abs(vend - V)) > tol:
                raise ViafingerError(f"{inst.cell} {arc.pin}->{arc.out} slew {inst.slew} load {inst.load} "
                                     f"at {c['name']}: output not settled (v={v0:.3f}->{vend:.3f} V); "
                                     "widen SETTINGS['window_ns']")
            if abs(vend - v0) < V / 2:
                raise ViafingerError(f"{inst.cell} {arc.pin}->{arc.out}: the output did not switch on the "
                                     f"{'rising' if in_dir == 'r' else 'falling'} input at {c['name']} "
                                     f"(slew {inst.slew}, load {inst.load}) although {arc.out}="
                                     f"{cells.get(inst.cell).outputs[arc.out]} says it should")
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
            state = dict(arc.side, **{arc.pin: 1 if in_dir == "r" else 0})
            i_static = leak_current[(inst.cell, tuple(sorted(state.items())))]
            e = V * (-_integral(t, ivdd, ts, te)) - V * i_static * (te - ts)
            e -= 0.5 * inst.load * 1e-12 * V * V      # the kit's convention, both edges
            edges.append({"in": in_dir, "out": out_dir, "delay": (t50 - t_in50) / ns,
                          "trans": trans / ns, "energy": e * 1e12})
        key = f"{arc.pin}->{arc.out}"
        a = cell["arcs"].setdefault(key, {"pin": arc.pin, "out": arc.out, "points": {}, "senses": set(),
                                          "expect": arc.expect_sense})
        sense = "negative_unate" if edges[0]["out"] == "f" else "positive_unate"
        if edges[1]["out"] == edges[0]["out"]:
            sense = "non_unate"
        a["senses"].add(sense)
        pt = a["points"].setdefault((inst.i1, inst.i2), {})
        for ed in edges:
            d = "rise" if ed["out"] == "r" else "fall"
            for q, v in ((f"cell_{d}", ed["delay"]), (f"{d}_transition", ed["trans"]),
                         (f"{d}_power", ed["energy"])):
                pt[q] = max(pt.get(q, v), v)          # worst case over side vectors
    return res


# ----------------------------------------------------------------------------- assembly
def cell_data(name: str, corner_key: str, r: dict) -> lib.CellData:
    cd = cells.get(name)
    area, sites = cell_area(name)
    I1, I2 = index_1(), index_2(cd.drive)
    inputs = []
    for p in cd.inputs:
        if p not in r["cap"]:
            raise ViafingerError(f"{name}: no capacitance measured for pin {p}")
        cr, cf = r["cap"][p]["rise"], r["cap"][p]["fall"]
        inputs.append(lib.InputPin(p, (cr + cf) / 2, cr, cf))
    outputs = []
    for o, func in cd.outputs.items():
        op = lib.OutputPin(o, func, I2[-1])
        for key in sorted(r["arcs"]):
            a = r["arcs"][key]
            if a["out"] != o:
                continue
            if len(a["senses"]) != 1:
                raise ViafingerError(f"{name} {key}: simulated senses differ over the table: {a['senses']}")
            sense = next(iter(a["senses"]))
            if sense != a["expect"]:
                raise ViafingerError(f"{name} {key}: simulation gives {sense}, the function {func} "
                                     f"says {a['expect']}")

            def tab(q):
                return lib.Table(I1, I2, [[a["points"][(i, j)][q] for j in range(len(I2))]
                                          for i in range(len(I1))])
            op.timing.append(lib.TimingArc(a["pin"], sense, tab("cell_rise"), tab("cell_fall"),
                                           tab("rise_transition"), tab("fall_transition")))
            op.power.append(lib.PowerArc(a["pin"], tab("rise_power"), tab("fall_power")))
        outputs.append(op)
    leak = []
    for lk in r["leak"]:
        env = dict(lk["vector"])
        for o, func in cd.outputs.items():
            want = lib.evaluate(lib.parse_function(func), env)
            V = float(spec_corner(corner_key)["voltage"])
            got = lk["outputs"][o]
            if abs(got - want * V) > 0.1 * V:
                raise ViafingerError(f"{name}: DC output {o}={got:.3f} V at {env} but {func} gives {want}")
        leak.append((lib.when_string(env, cd.inputs), lk["nW"]))
    cell_leak = sum(v for _, v in leak) / len(leak)
    comment = (f"{sites} sites; from the C-only extracted netlist "
               f"build/ext/{spec_corner(corner_key)['key']}/{name}.spice")
    return lib.CellData(name, area, leak, cell_leak, inputs, outputs, comment)


def _settings_text(corner_key: str) -> str:
    S = SETTINGS
    c = spec_corner(corner_key)
    return (f"viafinger.char.characterize: ngspice, models sky130.lib.spice '{c['process']}' (1.8 V FETs), "
            f"tran step {S['tstep_ps']} ps, reltol {S['reltol']}, {S['method']}; linear input ramps "
            f"(20-80 % = index_1); power = internal energy per output transition in pJ: rise = "
            f"E(VPWR) - C_load*V^2/2 on both edges (the kit's convention), leakage energy of the window removed")


def characterize_corner(names: list[str], corner_key: str, out: Path | None = None) -> tuple[Path, float]:
    """Simulate `names` at one corner, write its Liberty (to `out`, default
    views/lib/viafinger_hd__<corner>.lib); return (path, wall seconds)."""
    t0 = time.monotonic()
    c = spec_corner(corner_key)
    subs = {n: models.read_subckt(paths.extracted(n, c["key"]), n) for n in names}
    for n in names:
        cell_area(n)                          # fail before simulating
    run = paths.run_dir("char", c["name"])
    for f in ("op.raw", "tran.raw"):
        (run / f).unlink(missing_ok=True)
    deck, insts = build_deck(c["key"], subs, run)
    models.run_ngspice(deck, run / "ngspice.log")
    res = measure(c["key"], insts, models.read_raw(run / "op.raw"), models.read_raw(run / "tran.raw"))
    data = [cell_data(n, c["key"], res[n]) for n in names]
    out = lib.write_library(out or paths.liberty(c["name"]), c["key"], data, _settings_text(c["key"]))
    return out, time.monotonic() - t0


def characterize(cell_names: list[str] | None = None, corners: list[str] | None = None,
                 jobs: int | None = None, timings: dict | None = None) -> list[Path]:
    """Characterize and write one Liberty per corner.

    A library holds every registered cell, so the cells asked for are simulated together
    with the rest of the registry (the Liberty is never written with cells missing).
    Unknown cells or corners raise BadInput before anything is written."""
    known = cells.names()
    cell_names = list(cell_names or known)
    for n in cell_names:
        cells.get(n)
    corners = list(corners or corner_keys())
    keys = [spec_corner(k)["key"] for k in corners]
    names = sorted(set(known) | set(cell_names))
    for k in keys:                                    # inputs present before any write
        for n in names:
            if not paths.extracted(n, k).exists():
                raise ViafingerError(f"{paths.extracted(n, k)} is missing: extract {n} for corner {k} "
                                     "first (no CDL fallback); nothing was written")
    jobs = max(1, min(jobs or MAX_JOBS, MAX_JOBS, os.cpu_count() or 1, len(keys)))
    with ThreadPoolExecutor(max_workers=jobs) as ex:
        done = list(ex.map(lambda k: characterize_corner(names, k), keys))
    if timings is not None:
        for k, (_, dt) in zip(keys, done):
            timings[k] = dt
    return [p for p, _ in done]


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
    for p, (k, dt) in zip(outs, tm.items()):
        print(f"{p}  ({k}: {dt:.1f} s)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
