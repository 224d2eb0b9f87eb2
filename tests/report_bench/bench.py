"""Independent bench for the figures of reports/<cell>.md (not viafinger.char.compare).

What it shares with the report's bench: the inputs only -- our C-only extracted netlist
build/ext/<corner>/<cell>.spice, the kit GDS, the corner's model files (the small library
of viafinger.char.models.model_lib, checked against the full kit library by that module's
own test) and the spec's comparison point.  Everything else is its own:

* the kit cell is extracted again by Magic into this bench's run folder (not the report's
  cache), with the corner's cell_rc style;
* subcircuits are read and instantiated by port name by the parser here;
* one instance per (cell, load, input edge): a single PWL edge from a settled state, a
  finer time step (0.5 ps) and a different window (4 ns) than the report's bench;
* every timing, charge and energy figure is an ngspice `.meas` statement (TRIG/TARG and
  INTEG), leakage is `print` of the operating point; Python only does the arithmetic
  (energy = -V * INTEG i(Vdd) - leakage * window - [C_L V^2 on a rising output]).
* widths in sites are read from the GDS layers with KLayout here.
"""
from __future__ import annotations

import itertools
import os
import re
import subprocess
from pathlib import Path

STEP_PS = 0.5
T0_NS = 0.2          # the single input edge starts here
WIN_NS = 4.0         # measurement window after the edge start
SIDES = ("ours", "kit")


# ----------------------------------------------------------------------------- netlists
def read_sub(path: Path, name: str) -> tuple[list[str], str]:
    """(ports, text) of `.subckt name` in a SPICE file."""
    lines = []
    for raw in Path(path).read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    out, ports = [], None
    for ln in lines:
        t = ln.split()
        if ports is None:
            if len(t) > 1 and t[0].lower() == ".subckt" and t[1] == name:
                ports = [x for x in t[2:] if "=" not in x]
                out.append(ln)
            continue
        out.append(ln)
        if t and t[0].lower() == ".ends":
            return ports, "\n".join(out) + "\n"
    raise AssertionError(f"no complete .subckt {name} in {path}")


def fet_w(text: str) -> dict[str, float]:
    w = {"nfet": 0.0, "pfet": 0.0}
    for ln in text.splitlines():
        t = ln.split()
        if t and t[0][0] in "xX":
            kind = "nfet" if any("nfet" in x for x in t) else "pfet"
            w[kind] += float(re.search(r"\bw=([0-9.eE+-]+)", ln).group(1))
    return {k: round(v, 6) for k, v in w.items()}


def xcard(inst: str, name: str, ports: list[str], conn: dict[str, str]) -> str:
    nodes = []
    for p in ports:
        key = "VNB" if p == "VSUBS" else p
        assert key in conn, f"{name}: port {p} unconnected"
        nodes.append(conn[key])
    return f"{inst} {' '.join(nodes)} {name}"


def kit_extract(kit_gds: Path, kit_cell: str, style: str, run: Path) -> Path:
    """Magic: read the kit GDS, extract `kit_cell` with `style`, C only (cthresh 0)."""
    run.mkdir(parents=True, exist_ok=True)
    out = run / f"{kit_cell}.spice"
    out.unlink(missing_ok=True)
    tcl = run / "kit_ext.tcl"
    tcl.write_text(f"""gds read {{{kit_gds}}}
load {kit_cell}
cd {{{run}}}
extract style {style}
extract do local
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice -o {out.name}
quit -noprompt
""")
    from viafinger import kit
    rc = kit.path("magicrc")
    p = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(tcl)], cwd=run,
                       capture_output=True, text=True, stdin=subprocess.DEVNULL,
                       env=dict(os.environ, OMP_NUM_THREADS="1"))
    (run / "kit_ext.log").write_text(p.stdout + p.stderr)
    assert out.exists(), f"Magic wrote no {out}; see {run}/kit_ext.log"
    return out


def sites(gds: Path, cell: str, layer: tuple[int, int], site_w: float) -> float:
    """Width of the layer's bounding box in sites (not rounded: the caller checks)."""
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(gds))
    c = ly.cell(cell)
    assert c is not None, f"{cell} not in {gds}"
    bb = db.Box()
    li = ly.layer(*layer)
    for it in c.begin_shapes_rec(li).each():
        bb += it.shape().bbox().transformed(it.trans())
    return bb.width() * ly.dbu / site_w


# ----------------------------------------------------------------------------- function
def evaluate(func: str, env: dict[str, int]) -> int:
    """Liberty function -> 0/1 via a Python expression (! & * | + ^ and parentheses)."""
    assert "'" not in func, "postfix ' not supported by this bench"
    expr = func.replace("!", "1-").replace("*", "&").replace("+", "|")
    return int(eval(expr, {"__builtins__": {}}, dict(env))) & 1


# ----------------------------------------------------------------------------- the deck
def run_corner(*, cell: str, kit_cell: str, inputs: list[str], outputs: dict[str, str],
               netlists: dict[str, Path], model_lib: Path, V: float, temp: float,
               slew: float, loads: list[float], run: Path) -> dict:
    """Simulate ours and the kit cell; return {side: figures}."""
    run.mkdir(parents=True, exist_ok=True)
    subs = {"ours": read_sub(netlists["ours"], cell), "kit": read_sub(netlists["kit"], kit_cell)}
    names = {"ours": cell, "kit": kit_cell}
    ramp = slew / 0.6
    deck = [f"* report bench {cell} / {kit_cell}", f'.include "{model_lib}"']
    for s in SIDES:
        deck.append(subs[s][1])
    deck += [f".temp {temp}", ".options method=gear reltol=1e-4",
             f"VH vh 0 {V}"]
    meas, prints, plan = [], [], []
    n = 0
    half = V / 2
    for s in SIDES:
        ports = subs[s][0]
        for o, func in outputs.items():
            for pin in inputs:
                others = [p for p in inputs if p != pin]
                side_env = None
                for bits in itertools.product((0, 1), repeat=len(others)):
                    e = dict(zip(others, bits))
                    if evaluate(func, {**e, pin: 0}) != evaluate(func, {**e, pin: 1}):
                        side_env = e
                        break
                assert side_env is not None, f"{o} does not depend on {pin}"
                out_hi_when_in_hi = evaluate(func, {**side_env, pin: 1})
                for load in loads:
                    for in_rise in (True, False):
                        n += 1
                        out_rise = (in_rise == bool(out_hi_when_in_hi))
                        v0, v1 = (0, V) if in_rise else (V, 0)
                        conn = {"VPWR": f"p{n}", "VPB": f"p{n}", "VGND": "0", "VNB": "0"}
                        for p in inputs:
                            conn[p] = f"a{n}" if p == pin else ("vh" if side_env[p] else "0")
                        for q in outputs:
                            conn[q] = f"y{n}_{q}"
                        deck += [f"Vdd{n} p{n} 0 {V}",
                                 f"Vin{n} a{n} 0 PWL(0 {v0} {T0_NS}n {v0} {T0_NS + ramp:.9g}n {v1})",
                                 f"CL{n} y{n}_{o} 0 {load}p",
                                 xcard(f"X{n}", names[s], ports, conn)]
                        ie, oe = ("RISE" if in_rise else "FALL"), ("RISE" if out_rise else "FALL")
                        y = f"v(y{n}_{o})"
                        meas += [
                            f".meas tran d{n} TRIG v(a{n}) VAL={half} {ie}=1 TARG {y} VAL={half} {oe}=1",
                            f".meas tran s{n} TRIG {y} VAL={(0.2 if out_rise else 0.8) * V} {oe}=1 "
                            f"TARG {y} VAL={(0.8 if out_rise else 0.2) * V} {oe}=1",
                            f".meas tran q{n} INTEG i(Vdd{n}) FROM={T0_NS}n TO={T0_NS + WIN_NS}n",
                            f".meas tran c{n} INTEG i(Vin{n}) FROM={T0_NS}n TO={T0_NS + WIN_NS}n",
                            f".meas tran f{n} FIND {y} AT={T0_NS + WIN_NS}n",
                        ]
                        plan.append({"n": n, "side": s, "arc": f"{pin}->{o}", "load": load,
                                     "in_rise": in_rise, "out_rise": out_rise,
                                     "state_after": {**side_env, pin: 1 if in_rise else 0}})
        for bits in itertools.product((0, 1), repeat=len(inputs)):
            n += 1
            conn = {"VPWR": f"p{n}", "VPB": f"p{n}", "VGND": "0", "VNB": "0"}
            vec = dict(zip(inputs, bits))
            for p in inputs:
                conn[p] = "vh" if vec[p] else "0"
            for q in outputs:
                conn[q] = f"y{n}_{q}"
            deck += [f"Vdd{n} p{n} 0 {V}", xcard(f"X{n}", names[s], ports, conn)]
            prints.append(f"i(Vdd{n})")
            plan.append({"n": n, "side": s, "leak": vec})
    deck += meas
    deck += [".control", "set num_threads=1", "op", "print " + " ".join(prints),
             f"tran {STEP_PS}p {T0_NS + WIN_NS}n 0 {STEP_PS}p", "quit", ".endc", ".end"]
    sp = run / "bench.sp"
    sp.write_text("\n".join(deck) + "\n")
    p = subprocess.run(["ngspice", "-b", sp.name], cwd=run, capture_output=True, text=True,
                       env=dict(os.environ, OMP_NUM_THREADS="1"), stdin=subprocess.DEVNULL)
    log = p.stdout + "\n" + p.stderr
    (run / "bench.log").write_text(log)
    assert p.returncode == 0, f"ngspice failed, see {run}/bench.log"
    vals: dict[str, float] = {}
    for m in re.finditer(r"^\s*([a-z]+\d+)\s*=\s*([-+0-9.eE]+)", log, re.M):
        vals[m.group(1).lower()] = float(m.group(2))
    for m in re.finditer(r"^\s*i\(vdd(\d+)\)\s*=\s*([-+0-9.eE]+)", log, re.M | re.I):
        vals[f"leak{m.group(1)}"] = float(m.group(2))
    assert not re.search(r"meas.*failed|failed.*meas", log, re.I), f"a .meas failed; see {run}/bench.log"
    res = {s: {"arcs": {}, "cap": {}, "leak": {}, "fets": fet_w(subs[s][1])} for s in SIDES}
    leak_of = {}
    for it in plan:
        if "leak" in it:
            key = " ".join(f"{p}={b}" for p, b in it["leak"].items())
            pw = -vals[f"leak{it['n']}"] * V * 1e12
            res[it["side"]]["leak"][key] = pw
            leak_of[(it["side"], tuple(sorted(it["leak"].items())))] = pw
    for it in plan:
        if "leak" in it:
            continue
        n, s = it["n"], it["side"]
        v_end = vals[f"f{n}"]
        assert abs(v_end - (V if it["out_rise"] else 0.0)) < 0.01 * V, f"instance {n} not settled"
        d = "rise" if it["out_rise"] else "fall"
        leak_w = leak_of[(s, tuple(sorted(it["state_after"].items())))] * 1e-12 / V    # A
        e = -V * vals[f"q{n}"] - V * leak_w * WIN_NS * 1e-9
        e -= 0.5 * it["load"] * 1e-12 * V * V
        a = res[s]["arcs"].setdefault(it["arc"], {})
        a.setdefault(f"cell_{d}", {})[it["load"]] = vals[f"d{n}"] * 1e12            # ps
        a.setdefault(f"{d}_transition", {})[it["load"]] = vals[f"s{n}"] * 1e12      # ps
        a.setdefault(f"{d}_energy", {})[it["load"]] = e * 1e15                      # fJ
        if it["load"] == loads[0]:
            pin = it["arc"].split("->")[0]
            q = vals[f"c{n}"]
            res[s]["cap"].setdefault(pin, {})["rise" if it["in_rise"] else "fall"] = abs(q) / V * 1e15
    for s in SIDES:
        for a in res[s]["arcs"].values():
            a["cycle_energy"] = {x: a["rise_energy"][x] + a["fall_energy"][x] for x in loads}
    return res
