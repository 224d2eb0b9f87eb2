"""A viafinger cell against its nearest kit cell (CellDef.kit_equivalent), on one bench.

Both sides are C-only netlists extracted by Magic the same way (FACTS: the kit's libs.ref
netlists carry no wiring C, so extracted is compared with extracted):

* ours: build/ext/<corner>/<cell>.spice (`python -m viafinger extract`),
* kit:  the kit cell read from the kit GDS and extracted with the same corner cell_rc style,
  cached in build/ext_kit/<corner>/<kit cell>.spice (re-extracted when the kit GDS or the
  style changes; a stamp file beside it records both).

Comparison point (spec `characterization`): input transition compare_input_transition
(20-80 %, ideal linear ramp between the rails, so the full ramp lasts transition / 0.6),
loads compare_loads, on the corners asked for (tt, and ss).  One ngspice session per
corner holds both cells side by side; every instance has its own supply source, instances
are connected by port name (Magic's port order is arbitrary).

Figures (per arc input -> output; the output direction comes from the simulation):
* cell_rise / cell_fall: input 50 % to the output's last 50 % crossing in the edge window.
* rise_transition / fall_transition: output 20 % .. 80 % time.
* energy (fJ) per output transition, drawn from VPWR (the instance's VPWR+VPB source) in
  the edge window [edge start, edge start + WINDOW], minus the window's leakage (V x the
  settled supply current at the window end x WINDOW); on a rising output the load's
  C_L*V^2 is subtracted as well (the internal energy, Liberty's rise_power convention);
  on a falling output nothing else is subtracted (VPWR delivers no load charge then).
* input capacitance (fF): charge the input source delivers over the rising (falling) input
  edge window / V, at load compare_loads[0]; the reported figure is the mean of the two.
* leakage (pW): V x DC supply current per input vector (operating point); mean over vectors.
* width: sites from the outline 236/0 of build/gds/<cell>.gds (ours), areaid.standardc
  81/4 of the kit cell in the kit GDS (kit).
"""
from __future__ import annotations

import itertools
import json
import re
from pathlib import Path

from .. import cells, kit, paths
from ..errors import BadInput, ViafingerError
from ..spec import corner as spec_corner
from ..spec import spec
from ..views import liberty as vlib
from . import models, wave

# Fixed bench settings (stated in the report).
BENCH = {
    "tstep_ps": 1.0,         # tran step = maximum internal step
    "t_edge1_ns": 0.5,       # the first input edge starts here
    "window_ns": 5.0,        # each edge's window; the output settles well inside
    "settle_frac": 0.01,     # output within 1 % of a rail at both window ends
    "reltol": 1e-4,
    "abstol": 1e-14,
    "vntol": 1e-7,
    "chgtol": 1e-17,
    "method": "gear",
}
SUPPLIES = ("VPWR", "VPB", "VGND", "VNB")


# ----------------------------------------------------------------------------- functions
def evaluate(func: str, env: dict[str, int]) -> int:
    """Evaluate a Liberty function (the Liberty writer's parser)."""
    return vlib.evaluate(vlib.parse_function(func), env)


def arcs(cell: str) -> list[tuple[str, str, dict[str, int]]]:
    """(input, output, side-input levels) per arc: the first sensitizing side vector."""
    cd = cells.get(cell)
    out = []
    for o, func in cd.outputs.items():
        for pin in cd.inputs:
            others = [p for p in cd.inputs if p != pin]
            for bits in itertools.product((0, 1), repeat=len(others)):
                env = dict(zip(others, bits))
                if evaluate(func, {**env, pin: 0}) != evaluate(func, {**env, pin: 1}):
                    out.append((pin, o, env))
                    break
    return out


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
    """Total W (um) per device model in a subckt (parallel fingers summed)."""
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


# ----------------------------------------------------------------------------- bench
def _pwl(v: float, slew: float) -> str:
    r = slew / 0.6
    t1 = BENCH["t_edge1_ns"]
    t2 = t1 + BENCH["window_ns"]
    pts = [(0, 0), (t1, 0), (t1 + r, v), (t2, v), (t2 + r, 0)]
    return "PWL(" + " ".join(f"{t:.9g}n {x:.9g}" for t, x in pts) + ")"


def build_deck(corner_key: str, subs: dict[str, models.Subckt], cell: str, run: Path):
    """subs: {'ours': Subckt, 'kit': Subckt}.  Returns (deck, instance list)."""
    c = spec_corner(corner_key)
    V = float(c["voltage"])
    ch = spec()["characterization"]
    slew = float(ch["compare_input_transition"])
    loads = [float(x) for x in ch["compare_loads"]]
    cd = cells.get(cell)
    B = BENCH
    lines = [f"* viafinger kit comparison {cell} vs {cd.kit_equivalent}, corner {c['name']}",
             f'.include "{models.model_lib(corner_key)}"']
    for side in ("ours", "kit"):
        f = run / f"{side}.sub"
        f.write_text(subs[side].text)
        lines.append(f'.include "{f.name}"')
    lines += [f".temp {c['temperature']}",
              f".options reltol={B['reltol']} abstol={B['abstol']} vntol={B['vntol']} "
              f"chgtol={B['chgtol']} method={B['method']}",
              f"Vhi hi 0 {V}"]
    insts, save, k = [], [], 0
    for side in ("ours", "kit"):
        sub = subs[side]
        for pin, out, env in arcs(cell):
            for load in loads:
                k += 1
                conn = {"VPWR": f"vdd{k}", "VPB": f"vdd{k}", "VGND": "0", "VNB": "0"}
                for p in cd.inputs:
                    conn[p] = f"in{k}" if p == pin else ("hi" if env[p] else "0")
                for o in cd.outputs:
                    conn[o] = f"o{k}_{o}"
                lines += [f"Vdd{k} vdd{k} 0 {V}", f"Vin{k} in{k} 0 {_pwl(V, slew)}",
                          f"Cl{k} o{k}_{out} 0 {load!r}p", models.instance(sub, f"X{k}", conn)]
                insts.append({"k": k, "kind": "arc", "side": side, "pin": pin, "out": out, "load": load})
                save += [f"v(o{k}_{out})", f"i(vdd{k})", f"i(vin{k})"]
        for bits in itertools.product((0, 1), repeat=len(cd.inputs)):
            k += 1
            conn = {"VPWR": f"vdd{k}", "VPB": f"vdd{k}", "VGND": "0", "VNB": "0"}
            for p, b in zip(cd.inputs, bits):
                conn[p] = "hi" if b else "0"
            for o in cd.outputs:
                conn[o] = f"o{k}_{o}"
            lines += [f"Vdd{k} vdd{k} 0 {V}", models.instance(sub, f"X{k}", conn)]
            insts.append({"k": k, "kind": "leak", "side": side, "vector": dict(zip(cd.inputs, bits))})
            save += [f"i(vdd{k})"] + [f"v(o{k}_{o})" for o in cd.outputs]
    t_end = B["t_edge1_ns"] + 2 * B["window_ns"]
    lines += [".control", "set num_threads=1", "set filetype=binary",
              "save " + " ".join(save), "op", "write op.raw",
              f"tran {B['tstep_ps']}p {t_end}n 0 {B['tstep_ps']}p", "write tran.raw",
              "quit", ".endc", ".end"]
    deck = run / "compare.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck, insts


# ----------------------------------------------------------------------------- measuring
_interp, _last_cross, _integ = wave.at, wave.last_crossing, wave.integral


def measure(corner_key: str, insts: list[dict], op: dict, tr: dict) -> dict:
    c = spec_corner(corner_key)
    V = float(c["voltage"])
    L = spec()["liberty"]
    ch = spec()["characterization"]
    slew = float(ch["compare_input_transition"])
    ns = 1e-9
    t = tr["time"]
    e1 = BENCH["t_edge1_ns"] * ns
    e2 = e1 + BENCH["window_ns"] * ns
    e3 = e2 + BENCH["window_ns"] * ns
    r = slew / 0.6 * ns
    tol = BENCH["settle_frac"] * V
    res = {side: {"arcs": {}, "cap": {}, "leak": {}} for side in ("ours", "kit")}
    cap_load = float(ch["compare_loads"][0])
    for it in insts:
        k, R = it["k"], res[it["side"]]
        if it["kind"] == "leak":
            key = " ".join(f"{p}={b}" for p, b in it["vector"].items())
            R["leak"][key] = -op[f"i(vdd{k})"][0] * V * 1e12          # pW
            continue
        vo, iv = tr[f"v(o{k}_{it['out']})".lower()], tr[f"i(vdd{k})"]
        arc = R["arcs"].setdefault(f"{it['pin']}->{it['out']}", {})
        for ts, te, in_rise in ((e1, e2, True), (e2, e3, False)):
            v0, v1 = _interp(t, vo, ts), _interp(t, vo, te)
            if min(abs(v0), abs(v0 - V)) > tol or min(abs(v1), abs(v1 - V)) > tol or abs(v1 - v0) < V / 2:
                raise ViafingerError(f"{it['side']} {it['pin']}->{it['out']} load {it['load']} at "
                                     f"{c['name']}: output {v0:.3f} -> {v1:.3f} V did not switch and settle")
            up = v1 > v0
            d = "rise" if up else "fall"
            th = L["input_threshold_pct"]["rise" if in_rise else "fall"] / 100.0
            t_in = ts + r * th
            t50 = _last_cross(t, vo, V * L["output_threshold_pct"][d] / 100.0, ts, te, up)
            tlo = _last_cross(t, vo, V * L["slew_lower_threshold_pct"][d] / 100.0, ts, te, up)
            thi = _last_cross(t, vo, V * L["slew_upper_threshold_pct"][d] / 100.0, ts, te, up)
            i_end = -_interp(t, iv, te)
            e = V * -_integ(t, iv, ts, te) - V * i_end * (te - ts)
            e -= 0.5 * it["load"] * 1e-12 * V * V      # the kit Liberty's convention
            load = it["load"]
            arc.setdefault(f"cell_{d}", {})[load] = (t50 - t_in) / ns
            arc.setdefault(f"{d}_transition", {})[load] = abs(thi - tlo) / ns
            arc.setdefault(f"{d}_energy", {})[load] = e * 1e15                 # fJ
            arc.setdefault("sense", set()).add("negative_unate" if in_rise != up else "positive_unate")
            if load == cap_load:
                q = _integ(t, tr[f"i(vin{k})"], ts, te)
                R["cap"].setdefault(it["pin"], {})["rise" if in_rise else "fall"] = \
                    (-q if in_rise else q) / V * 1e15                            # fF
    return res


# ----------------------------------------------------------------------------- driver
def compare(cell: str, corners: list[str] | tuple[str, ...] = ("tt", "ss")) -> dict:
    """Simulate `cell` and its kit equivalent at the comparison point on each corner."""
    cd = cells.get(cell)
    if not cd.kit_equivalent:
        raise BadInput(f"{cell} names no kit_equivalent")
    keys = [spec_corner(k)["key"] for k in corners]
    for k in keys:                                   # inputs present before any run
        p = paths.extracted(cell, k)
        if not p.exists():
            raise ViafingerError(f"{p} is missing: run `python -m viafinger extract` first; nothing was written")
    out = {"cell": cell, "kit": cd.kit_equivalent, "widths": widths(cell), "corners": {},
           "point": {"slew": float(spec()["characterization"]["compare_input_transition"]),
                     "loads": [float(x) for x in spec()["characterization"]["compare_loads"]]}}
    for k in keys:
        subs = {"ours": models.read_subckt(paths.extracted(cell, k), cell),
                "kit": models.read_subckt(kit_netlist(cd.kit_equivalent, k), cd.kit_equivalent)}
        run = paths.run_dir("compare", f"{cell}_{k}")
        for f in ("op.raw", "tran.raw"):
            (run / f).unlink(missing_ok=True)
        deck, insts = build_deck(k, subs, cell, run)
        models.run_ngspice(deck, run / "ngspice.log")
        res = measure(k, insts, models.read_raw(run / "op.raw"), models.read_raw(run / "tran.raw"))
        for side in ("ours", "kit"):
            res[side]["fets"] = fet_widths(subs[side])
            res[side]["netlist"] = str(subs[side].source)
        out["corners"][k] = res
    return out
