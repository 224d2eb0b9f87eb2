"""The independent Liberty bench.

It shares no code with viafinger.char (it imports only viafinger.spec, viafinger.paths and
its own Liberty reader) and re-measures a committed Liberty with its own ngspice decks:

* models: the kit's whole `.lib sky130.lib.spice <process>` section (not the small library
  the characterizer writes), the corner's temperature;
* the extracted netlist build/ext/<corner>/<cell>.spice, instantiated by port name;
* stimulus: a PULSE source whose 20-80 % time is measured with .meas (trig/targ) and must
  equal the table's index_1 value;
* delays and transitions: .meas trig/targ at the Liberty thresholds (first crossing after
  the edge);
* energy: .meas integ of the instance's own supply current over a window of WINDOW ns,
  minus the static energy of the new state (taken from this deck's own leakage instances),
  minus C_load*V^2/2 on either edge (the kit Liberty's convention);
* pin capacitance: .meas integ of the input source current during the input ramp, / V, at
  input transition 0.1 ns and load 0.005 pF (characterization compare point);
* leakage: .meas avg of the supply current of a static instance per input vector;
* timing_sense: from the output levels before and after each input edge.

Points: for every arc, POINTS (table corners and interior points) of the 7x7 tables.
max_capacitance must equal spec max_capacitance_by_drive and the last index_2 point, and at
that load the simulated output transitions (smallest and largest input transition) must
stay within default_max_transition.
"""
from __future__ import annotations

import itertools
import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from viafinger import paths
from viafinger.spec import corner as spec_corner
from viafinger.spec import spec

from . import libparse

# (index_1 position, index_2 position): smallest slew / largest load, largest / largest,
# largest slew / smallest load, and two interior points.
POINTS = [(0, 6), (6, 6), (6, 0), (3, 3), (2, 4)]
T1_NS = 1.0          # first input edge
WINDOW_NS = 20.0     # per edge; differs on purpose from the characterizer's
TSTEP_PS = 2.0

# Relative tolerances per entry type. Measured worst disagreement of this bench with the
# Liberty over tt/ss/ff and all checked points (viafinger_hd__inv_1): delays 0.07 %,
# transitions 0.15 %, energies 0.19 %, capacitances 0.02 %, leakage 0.002 %. The tolerances
# are 10x that or more, yet far below a factor of 2, below the inverter's |cell_rise /
# cell_fall| (>= 1.5 at every checked point) and its rise/fall capacitance difference
# (~6-10 %).
TOL = {
    "cell_rise": 0.02, "cell_fall": 0.02,
    "rise_transition": 0.02, "fall_transition": 0.02,
    "rise_power": 0.03, "fall_power": 0.03,
    "rise_capacitance": 0.02, "fall_capacitance": 0.02, "capacitance": 0.02,
    "leakage_power": 0.02, "cell_leakage_power": 0.02,
}
# Output must be this close to a rail (fraction of V) at the end of each window, or the
# energy misses part of C*V^2 (1e-4 of C*V^2 is < 1 % of the inverter's rise_power).
SETTLE_FRAC = 1e-4
# Absolute floor for energies (pJ): fall_power crosses zero inside the table. 2e-5 pJ is
# 0.02 fJ, under 3 % of the smallest |fall_power| of the inverter at the checked points.
ENERGY_FLOOR_PJ = 2e-5
INPUT_SLEW_TOL = 0.005


@dataclass
class Row:
    corner: str
    cell: str
    entry: str
    where: str
    lib: object
    sim: object
    ok: bool
    err: float = 0.0

    def __str__(self):
        return (f"{'ok  ' if self.ok else 'FAIL'} {self.corner} {self.cell} {self.entry} {self.where}: "
                f"lib={self.lib} sim={self.sim}" + (f" err={self.err * 100:.2f}%" if self.err else ""))


# ----------------------------------------------------------------------------- netlist
def _subckt(path: Path, name: str) -> tuple[list[str], str]:
    if not path.exists():
        raise FileNotFoundError(f"{path} missing: the bench needs the extracted netlist")
    lines: list[str] = []
    for ln in path.read_text().splitlines():
        if ln.startswith("+") and lines:
            lines[-1] += " " + ln[1:]
        else:
            lines.append(ln)
    out, ports = [], None
    for ln in lines:
        w = ln.split()
        if w and w[0].lower() == ".subckt" and w[1] == name:
            ports = [x for x in w[2:] if "=" not in x]
        if ports is not None:
            out.append(ln)
            if w and w[0].lower() == ".ends":
                break
    if ports is None:
        raise ValueError(f"{path}: no .subckt {name}")
    return ports, "\n".join(out) + "\n"


def _models_line(process: str) -> str:
    m = spec()["corners"]["models"]
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    return f'.lib "{m.replace("$PDK_ROOT", root)}" {process}'


# ----------------------------------------------------------------------------- deck
def _cells(L: dict) -> list[dict]:
    return libparse.kids(L, "cell")


def _pins(cell: dict, direction: str) -> list[dict]:
    return [p for p in libparse.kids(cell, "pin") if p["attr"].get("direction") == direction]


def _sensitizing(inputs, func, pin):
    others = [p for p in inputs if p != pin]
    for bits in itertools.product((0, 1), repeat=len(others)):
        env = dict(zip(others, bits))
        if libparse.eval_function(func, {**env, pin: 0}) != libparse.eval_function(func, {**env, pin: 1}):
            yield env


def build(corner_key: str, L: dict, run: Path):
    c = spec_corner(corner_key)
    V = float(c["voltage"])
    ch = spec()["characterization"]
    t1, W = T1_NS, WINDOW_NS
    deck = [f"* independent bench {c['name']}", _models_line(c["process"])]
    deck += [f".temp {c['temperature']}",
             ".options reltol=5e-5 abstol=1e-14 vntol=1e-7 chgtol=1e-17 method=gear maxord=2",
             f"Vhigh vhigh 0 {V}"]
    meas, plan = [], []
    k = 0
    for cell in _cells(L):
        name = cell["name"]
        ports, text = _subckt(paths.extracted(name, c["key"]), name)
        deck.append(text)
        ins = [p["name"] for p in _pins(cell, "input")]
        outs = [p for p in _pins(cell, "output")]

        def inst(kk, drive_pin, env):
            conn = {"VPWR": f"vd{kk}", "VPB": f"vd{kk}", "VGND": "0", "VNB": "0", "VSUBS": "0"}
            for p in ins:
                conn[p] = f"a{kk}" if p == drive_pin else ("vhigh" if env[p] else "0")
            for o in outs:
                conn[o["name"]] = f"y{kk}_{o['name']}"
            return f"XB{kk} " + " ".join(conn[p] for p in ports) + f" {name}"

        def pulse(kk, slew):
            r = slew / 0.6
            # full precision so that the falling edge lands on T1+W for every instance (edges
            # 1e-17 s apart make ngspice abort with "timestep too small")
            return (f"Va{kk} a{kk} 0 PULSE(0 {V} {t1}n {r!r}n {r!r}n {W - r!r}n {3 * W}n)")

        def slew_meas(kk):
            lo, hi = 0.2 * V, 0.8 * V
            return [f".meas tran sr{kk} trig v(a{kk}) val={lo} td={t1}n rise=1 targ v(a{kk}) val={hi} td={t1}n rise=1",
                    f".meas tran sf{kk} trig v(a{kk}) val={hi} td={t1 + W}n fall=1 targ v(a{kk}) val={lo} td={t1 + W}n fall=1"]

        for o in outs:
            oname, func = o["name"], o["attr"]["function"]
            for tm in libparse.kids(o, "timing"):
                pin = tm["attr"]["related_pin"]
                tab = libparse.table(libparse.kid(tm, "cell_rise"))
                for env in _sensitizing(ins, func, pin):
                    for (a, b) in POINTS:
                        k += 1
                        slew, load = tab["i1"][a], tab["i2"][b]
                        y = f"y{k}_{oname}"
                        deck += [f"Vd{k} vd{k} 0 {V}", pulse(k, slew), inst(k, pin, env), f"CL{k} {y} 0 {load}p"]
                        meas += slew_meas(k)
                        for e, (ts, te) in enumerate(((t1, t1 + W), (t1 + W, t1 + 2 * W)), 1):
                            din = "rise" if e == 1 else "fall"
                            meas += [f".meas tran y{k}_{e}a find v({y}) at={ts}n",
                                     f".meas tran y{k}_{e}b find v({y}) at={te}n",
                                     f".meas tran q{k}_{e} integ i(vd{k}) from={ts}n to={te}n"]
                            for dout, (x1, x2) in (("rise", (0.2, 0.8)), ("fall", (0.8, 0.2))):
                                meas += [f".meas tran d{k}_{e}{dout[0]} trig v(a{k}) val={V / 2} td={ts}n {din}=1 "
                                         f"targ v({y}) val={V / 2} td={ts}n {dout}=1",
                                         f".meas tran t{k}_{e}{dout[0]} trig v({y}) val={x1 * V} td={ts}n {dout}=1 "
                                         f"targ v({y}) val={x2 * V} td={ts}n {dout}=1"]
                        plan.append(("arc", k, name, pin, oname, dict(env), a, b, slew, load))
            # pin capacitance: compare point
        for pin in ins:
            func = outs[0]["attr"]["function"]
            env = next(_sensitizing(ins, func, pin), {p: 0 for p in ins if p != pin})
            k += 1
            slew, load = float(ch["compare_input_transition"]), float(ch["compare_loads"][0])
            r = slew / 0.6
            deck += [f"Vd{k} vd{k} 0 {V}", pulse(k, slew), inst(k, pin, env),
                     f"CL{k} y{k}_{outs[0]['name']} 0 {load}p"]
            meas += slew_meas(k)
            meas += [f".meas tran qr{k} integ i(va{k}) from={t1}n to={t1 + r}n",
                     f".meas tran qf{k} integ i(va{k}) from={t1 + W}n to={t1 + W + r}n"]
            plan.append(("cap", k, name, pin, None, env, -1, -1, slew, load))
        for bits in itertools.product((0, 1), repeat=len(ins)):
            k += 1
            env = dict(zip(ins, bits))
            conn_line = inst(k, None, env)
            deck += [f"Vd{k} vd{k} 0 {V}", conn_line]
            meas += [f".meas tran lk{k} avg i(vd{k}) from={t1}n to={t1 + 2 * W}n"]
            plan.append(("leak", k, name, None, None, env, -1, -1, 0, 0))
    deck += [f".tran {TSTEP_PS}p {t1 + 2 * W}n", *meas,
             ".control", "set num_threads=1", "run", ".endc", ".end"]
    p = run / "bench.sp"
    p.write_text("\n".join(deck) + "\n")
    return p, plan


def run_ngspice(deck: Path) -> dict[str, float]:
    env = dict(os.environ, OMP_NUM_THREADS="1")
    r = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, env=env, capture_output=True, text=True)
    (deck.parent / "bench.log").write_text(r.stdout + r.stderr)
    if r.returncode != 0:
        raise RuntimeError(f"ngspice failed on {deck} (exit {r.returncode}); see bench.log")
    vals = {}
    for m in re.finditer(r"^(\w+)\s+=\s+([-+0-9.eE]+)", r.stdout, re.M):
        vals[m.group(1).lower()] = float(m.group(2))
    return vals


# ----------------------------------------------------------------------------- simulate
def simulate(corner_key: str, liberty: Path | None = None) -> dict:
    """Simulate the points of the Liberty's tables (axes taken from `liberty`)."""
    c = spec_corner(corner_key)
    V = float(c["voltage"])
    L = libparse.parse(liberty or paths.liberty(c["name"]))
    run = paths.run_dir("bench", c["name"])
    deck, plan = build(c["key"], L, run)
    m = run_ngspice(deck)
    W = WINDOW_NS * 1e-9
    out: dict = {"corner": c["key"], "V": V, "cells": {}, "slew_errors": []}
    for kind, k, cell, pin, oname, env, a, b, slew, load in plan:
        cd = out["cells"].setdefault(cell, {"arcs": {}, "cap": {}, "leak": {}})
        if kind == "leak":
            cd["leak"][tuple(sorted(env.items()))] = -m[f"lk{k}"] * V * 1e9       # nW
    for kind, k, cell, pin, oname, env, a, b, slew, load in plan:
        cd = out["cells"][cell]
        if kind == "leak":
            continue
        for s in ("sr", "sf"):
            got = m.get(f"{s}{k}")
            if got is None or abs(got * 1e9 - slew) > INPUT_SLEW_TOL * slew:
                out["slew_errors"].append((cell, k, s, slew, got))
        if kind == "cap":
            cd["cap"][pin] = {"rise": -m[f"qr{k}"] / V * 1e12, "fall": m[f"qf{k}"] / V * 1e12}
            continue
        pt = {}
        senses = []
        for e in (1, 2):
            ya, yb = m[f"y{k}_{e}a"], m[f"y{k}_{e}b"]
            if abs(yb - ya) < V / 2:
                pt["error"] = f"output did not switch on edge {e} ({ya:.3f} -> {yb:.3f} V)"
                break
            if min(abs(yb), abs(yb - V)) > SETTLE_FRAC * V:
                pt["error"] = f"output not settled at the end of window {e} ({yb:.5f} V)"
                break
            dout = "r" if yb > ya else "f"
            senses.append(dout)
            word = "rise" if dout == "r" else "fall"
            state = dict(env, **{pin: 1 if e == 1 else 0})
            i_leak = out["cells"][cell]["leak"][tuple(sorted(state.items()))] / V * 1e-9     # A
            energy = -m[f"q{k}_{e}"] * V - V * i_leak * W
            energy -= 0.5 * load * 1e-12 * V * V
            pt[f"cell_{word}"] = m[f"d{k}_{e}{dout}"] * 1e9
            pt[f"{word}_transition"] = m[f"t{k}_{e}{dout}"] * 1e9
            pt[f"{word}_power"] = energy * 1e12
        if len(senses) == 2:
            pt["timing_sense"] = {("f", "r"): "negative_unate", ("r", "f"): "positive_unate"}.get(
                tuple(senses), "non_unate")
        arc = cd["arcs"].setdefault((pin, oname), {})
        old = arc.get((a, b))
        if old is None or "error" in pt:
            arc[(a, b)] = pt
        else:                               # several sensitizing vectors: worst case
            for q, v in pt.items():
                if q != "timing_sense" and q in old:
                    old[q] = max(old[q], v)
                elif q == "timing_sense" and old.get(q) != v:
                    old[q] = "non_unate"
    return out


# ----------------------------------------------------------------------------- compare
def _rel(lib_v, sim_v, floor=0.0):
    return abs(lib_v - sim_v) / max(abs(sim_v), floor, 1e-30)


def compare(sim: dict, liberty: Path) -> list[Row]:
    c = spec_corner(sim["corner"])
    cname = c["key"]
    V = sim["V"]
    L = libparse.parse(liberty)
    Ls = spec()["liberty"]
    rows: list[Row] = []

    def add(cell, entry, where, lv, sv, tol, floor=0.0):
        err = _rel(lv, sv, floor)
        rows.append(Row(cname, cell, entry, where, round(lv, 9), round(sv, 9), err <= tol, err))

    for cs, where, slew, got in sim["slew_errors"]:
        rows.append(Row(cname, cs, "input_ramp", f"inst {where} {slew} ns", slew, got, False))
    for cell in _cells(L):
        name = cell["name"]
        sd = sim["cells"].get(name)
        if sd is None:
            rows.append(Row(cname, name, "cell", "", "in Liberty", "not simulated", False))
            continue
        for p in _pins(cell, "input"):
            pn = p["name"]
            simc = sd["cap"][pn]
            add(name, "rise_capacitance", pn, float(p["attr"]["rise_capacitance"]), simc["rise"], TOL["rise_capacitance"])
            add(name, "fall_capacitance", pn, float(p["attr"]["fall_capacitance"]), simc["fall"], TOL["fall_capacitance"])
            add(name, "capacitance", pn, float(p["attr"]["capacitance"]), (simc["rise"] + simc["fall"]) / 2,
                TOL["capacitance"])
        ins = [p["name"] for p in _pins(cell, "input")]
        lk_lib = {}
        for lp in libparse.kids(cell, "leakage_power"):
            env = {}
            for term in lp["attr"]["when"].split("&"):
                term = term.strip()
                env[term.lstrip("!")] = 0 if term.startswith("!") else 1
            lk_lib[tuple(sorted(env.items()))] = float(lp["attr"]["value"])
        for key, sv in sorted(sd["leak"].items()):
            lv = lk_lib.get(key)
            if lv is None:
                rows.append(Row(cname, name, "leakage_power", str(key), None, sv, False))
            else:
                add(name, "leakage_power", "&".join(f"{p}={v}" for p, v in key), lv, sv, TOL["leakage_power"])
        if sd["leak"]:
            add(name, "cell_leakage_power", "", float(cell["attr"]["cell_leakage_power"]),
                sum(sd["leak"].values()) / len(sd["leak"]), TOL["cell_leakage_power"])
        for o in _pins(cell, "output"):
            on = o["name"]
            # max_capacitance: spec value = last index_2 point; transitions there within limit
            drive = int(re.search(r"_(\d+)$", name).group(1))
            spec_max = float(Ls["max_capacitance_by_drive"][drive])
            lib_max = float(o["attr"].get("max_capacitance", "nan"))
            rows.append(Row(cname, name, "max_capacitance", f"{on} = spec", lib_max, spec_max,
                            abs(lib_max - spec_max) <= 1e-9))
            powers = {pw["attr"]["related_pin"]: pw for pw in libparse.kids(o, "internal_power")}
            for tm in libparse.kids(o, "timing"):
                pin = tm["attr"]["related_pin"]
                pts = sd["arcs"].get((pin, on), {})
                last_i2 = libparse.table(libparse.kid(tm, "cell_rise"))["i2"][-1]
                rows.append(Row(cname, name, "max_capacitance", f"{on} = last index_2", lib_max, last_i2,
                                abs(lib_max - last_i2) <= 1e-9))
                senses = {pt.get("timing_sense") for pt in pts.values()}
                rows.append(Row(cname, name, "timing_sense", f"{pin}->{on}", tm["attr"].get("timing_sense"),
                                "/".join(sorted(map(str, senses))),
                                senses == {tm["attr"].get("timing_sense")}))
                for (a, b), pt in sorted(pts.items()):
                    where = f"{pin}->{on} [{a},{b}]"
                    if "error" in pt:
                        rows.append(Row(cname, name, "simulation", where, "", pt["error"], False))
                        continue
                    for q in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                        t = libparse.table(libparse.kid(tm, q))
                        add(name, q, where, t["v"][a][b], pt[q], TOL[q])
                    pw = powers.get(pin)
                    for q in ("rise_power", "fall_power"):
                        if pw is None:
                            rows.append(Row(cname, name, q, where, None, pt[q], False))
                            continue
                        t = libparse.table(libparse.kid(pw, q))
                        add(name, q, where, t["v"][a][b], pt[q], TOL[q], ENERGY_FLOOR_PJ)
                    if b == len(libparse.table(libparse.kid(tm, "cell_rise"))["i2"]) - 1:
                        lim = float(Ls["default_max_transition"])
                        for q in ("rise_transition", "fall_transition"):
                            rows.append(Row(cname, name, "max_capacitance_transition",
                                            f"{q} at max load {where} <= {lim}", lim, round(pt[q], 5),
                                            pt[q] <= lim))
    return rows


def check(corner_key: str, liberty: Path | None = None, sim: dict | None = None) -> list[Row]:
    c = spec_corner(corner_key)
    real = paths.liberty(c["name"])
    sim = sim or simulate(c["key"], real)
    return compare(sim, liberty or real)


def max_errors(rows: list[Row]) -> dict[str, float]:
    out: dict[str, float] = {}
    for r in rows:
        if isinstance(r.err, float) and r.err:
            out[r.entry] = max(out.get(r.entry, 0.0), r.err)
    return out
