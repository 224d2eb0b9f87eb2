"""Independent bench for the figures of reports/<cell>.md (not viafinger.char.compare).

What it shares with the report's bench: the inputs only -- our C-only extracted netlist
build/ext/<corner>/<cell>.spice, the kit GDS, the corner's model files (the small library
of viafinger.char.models.model_lib, checked against the full kit library by that module's
own test) and the spec's comparison point and Liberty limits.  Everything else is its own:

* the kit cell is extracted again by Magic into this bench's run folder (not the report's
  cache), with the corner's cell_rc style, and written in this bench's canonical form
  (`canonical`: Magic orders cards and a capacitor's two nodes differently from run to run);
* a side may run alone (`sides`): make test simulates our cell here and takes the kit
  cell's figures from committed fixtures that this bench made (kit_fixtures.py), re-running
  a fixed sample of them;
* subcircuits are read and instantiated by port name by the parser here; the sensitizing
  side vectors come from this file's own evaluation of the Liberty function;
* one instance per (cell, side vector, load): from the DC state with the input low, a rising
  input edge and, one window later, a falling one (the report's definition: a floating
  internal node of a series stack keeps the charge of the edge before, which moves a delay
  of the mirror adder by up to 5 % against a DC start), its own time step (2.5 ps), the
  window the report states (5 ns: a window still moves the energy by ~0.03 fJ/ns at its
  end, and the state an edge starts from by a little), one ngspice session per side vector
  (ours and kit side by side);
* every timing, charge and energy figure is an ngspice `.meas` statement (TRIG/TARG and
  INTEG), leakage is `print` of the operating point; Python only does the arithmetic
  (energy = -V * INTEG i(Vdd) - leakage * window - C_L V^2 / 2 on either edge).
* max_capacitance: every side vector of an output, every index_1 input transition in
  sequence on one instance (7 ns per edge, 25 ps step), at two loads close to the crossing
  (the caller's hint, normally the committed report's figure, and 1 % above it): each side
  vector's load where its worst transition reaches the limit is interpolated linearly
  between them, the smallest over the side vectors is the bench's max_capacitance; the
  caller checks that the two loads bracket it (so the hint only places the loads).
* widths in sites are read from the GDS layers with KLayout here.
"""
from __future__ import annotations

import itertools
import os
import re
import subprocess
from pathlib import Path

STEP_PS = 2.5
T0_NS = 0.2          # the single input edge starts here
WIN_NS = 5.0         # each edge's window: the one the report states (energy depends on it)
MC_STEP_PS = 25.0
MC_WIN_NS = 7.0
MC_ABOVE = 1.01      # the second max_capacitance load: hint x MC_ABOVE
SIDES = ("ours", "kit")
QUANTITIES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_energy", "fall_energy")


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


def canonical(text: str) -> str:
    """A SPICE netlist with continuation lines joined and, in each subckt, the X cards and
    then the C cards sorted (each capacitor's two nodes in order) and renumbered: one layout,
    one text."""
    lines: list[str] = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    out: list[str] = []
    xs: list[str] = []
    cs: list[str] = []
    for ln in lines:
        t = ln.split()
        if t and re.fullmatch(r"[Xx]\d+", t[0]):
            xs.append(" ".join(t[1:]))
        elif t and re.fullmatch(r"[Cc]\d+", t[0]) and len(t) >= 4:
            cs.append(" ".join(sorted(t[1:3]) + t[3:]))
        else:
            if t and t[0].lower() == ".ends":
                out += [f"X{i} {b}" for i, b in enumerate(sorted(xs))] + [f"C{i} {b}" for i, b in enumerate(sorted(cs))]
                xs, cs = [], []
            out.append(ln)
    return "\n".join(out) + "\n"


def kit_extract(kit_gds: Path, kit_cell: str, style: str, run: Path) -> Path:
    """Magic: read the kit GDS, extract `kit_cell` with `style`, C only (cthresh 0); the
    netlist written in canonical form."""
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
    out.write_text(canonical(out.read_text()))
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
    return bb.width() / round(site_w / ly.dbu)      # in database units: 4140 / 460 is 9 exactly


# ----------------------------------------------------------------------------- function
def evaluate(func: str, env: dict[str, int]) -> int:
    """Liberty function -> 0/1 via a Python expression (! & * | + ^ and parentheses)."""
    assert "'" not in func, "postfix ' not supported by this bench"
    expr = func.replace("!", "1-").replace("*", "&").replace("+", "|")
    return int(eval(expr, {"__builtins__": {}}, dict(env))) & 1


def side_vectors(inputs: list[str], outputs: dict[str, str]) -> list[dict]:
    """Every (pin, output, side vector) where the output follows the pin; with the sense."""
    out = []
    for o, func in outputs.items():
        for pin in inputs:
            others = [p for p in inputs if p != pin]
            for bits in itertools.product((0, 1), repeat=len(others)):
                e = dict(zip(others, bits))
                lo, hi = evaluate(func, {**e, pin: 0}), evaluate(func, {**e, pin: 1})
                if lo != hi:
                    key = f"{pin}->{o}" + "".join(f" {p}={b}" for p, b in e.items())
                    out.append({"pin": pin, "out": o, "env": e, "positive": bool(hi), "key": key,
                                "group": f"{pin}->{o} {'positive' if hi else 'negative'}_unate"})
    return out


# ----------------------------------------------------------------------------- running
def _ngspice(deck: list[str], run: Path, name: str) -> str:
    run.mkdir(parents=True, exist_ok=True)
    sp = run / f"{name}.sp"
    sp.write_text("\n".join(deck) + "\n")
    p = subprocess.run(["ngspice", "-b", sp.name], cwd=run, capture_output=True, text=True,
                       env=dict(os.environ, OMP_NUM_THREADS="1"), stdin=subprocess.DEVNULL)
    log = p.stdout + "\n" + p.stderr
    (run / f"{name}.log").write_text(log)
    assert p.returncode == 0, f"ngspice failed, see {run}/{name}.log"
    assert not re.search(r"meas.*failed|failed.*meas", log, re.I), f"a .meas failed; see {run}/{name}.log"
    return log


def _values(log: str) -> dict[str, float]:
    vals: dict[str, float] = {}
    for m in re.finditer(r"^\s*([a-z]+\d+(?:_\d+)?)\s*=\s*([-+0-9.eE]+)", log, re.M):
        vals[m.group(1).lower()] = float(m.group(2))
    for m in re.finditer(r"^\s*i\(vdd(\d+)\)\s*=\s*([-+0-9.eE]+)", log, re.M | re.I):
        vals[f"leak{m.group(1)}"] = float(m.group(2))
    return vals


def _head(cell, kit_cell, subs, model_lib, temp, V) -> list[str]:
    deck = [f"* report bench {cell} / {kit_cell}", f'.include "{model_lib}"']
    for s in subs:
        deck.append(subs[s][1])
    return deck + [f".temp {temp}", ".options method=gear reltol=1e-4", f"VH vh 0 {V}"]


def _conn(n: int, inputs, outputs, pin: str, env: dict) -> dict[str, str]:
    conn = {"VPWR": f"p{n}", "VPB": f"p{n}", "VGND": "0", "VNB": "0"}
    for p in inputs:
        conn[p] = f"a{n}" if p == pin else ("vh" if env[p] else "0")
    for q in outputs:
        conn[q] = f"y{n}_{q}"
    return conn


# ----------------------------------------------------------------------------- comparison point
def _sides(sides, netlists: dict[str, Path], cell: str, kit_cell: str) -> tuple[dict, dict]:
    """(subs, names) of the sides simulated: {side: (ports, text)}, {side: subckt name}."""
    names = {"ours": cell, "kit": kit_cell}
    assert sides and set(sides) <= set(SIDES), f"sides {sides}"
    return {s: read_sub(netlists[s], names[s]) for s in sides}, names


def _chosen(inputs, outputs, first_vectors, vectors) -> list[tuple[int, dict]]:
    """(index, side vector) of the side vectors run: all, the first `first_vectors`, or
    those at the indices `vectors`."""
    svs = list(enumerate(side_vectors(inputs, outputs)))
    if vectors is not None:
        assert set(vectors) <= {i for i, _ in svs}, f"side vectors {vectors} of {len(svs)}"
        return [x for x in svs if x[0] in set(vectors)]
    return svs[:first_vectors]


def caps_of(paths: dict) -> dict:
    """{pin: {"rise", "fall"}}: a pin's input cap, the mean over its side vectors' "in_cap"."""
    caps: dict = {}
    for key, a in paths.items():
        pin = key.split("->")[0]
        for e, v in a["in_cap"].items():
            caps.setdefault(pin, {}).setdefault(e, []).append(v)
    return {p: {e: sum(v) / len(v) for e, v in d.items()} for p, d in caps.items()}


def run_corner(*, cell: str, kit_cell: str, inputs: list[str], outputs: dict[str, str],
               netlists: dict[str, Path], model_lib: Path, V: float, temp: float,
               slew: float, loads: list[float], run: Path, first_vectors: int | None = None,
               sides: tuple[str, ...] = SIDES, vectors: list[int] | None = None) -> dict:
    """Simulate the `sides` (ours and the kit cell, or one of them: `netlists` needs only
    theirs) at the comparison point; return {side: figures}: "paths" {key: {"group",
    q: {load: v}, "in_cap": {"rise", "fall"}}} (ps, fJ; in_cap fF at loads[0]), "cap" {pin:
    {"rise", "fall"}} (fF, caps_of: mean over the pin's side vectors), "leak" {vector: pW},
    "fets".  first_vectors: only that many side vectors (the cost benchmark's short run,
    viafinger/char/cost.py); vectors: only the side vectors at these indices (a sample)."""
    subs, names = _sides(sides, netlists, cell, kit_cell)
    ramp = slew / 0.6
    half = V / 2
    # leakage first: the energy needs the static current of the state after each edge
    deck = _head(cell, kit_cell, subs, model_lib, temp, V)
    prints, plan, n = [], [], 0
    for s in subs:
        for bits in itertools.product((0, 1), repeat=len(inputs)):
            n += 1
            vec = dict(zip(inputs, bits))
            conn = {"VPWR": f"p{n}", "VPB": f"p{n}", "VGND": "0", "VNB": "0"}
            for p in inputs:
                conn[p] = "vh" if vec[p] else "0"
            for q in outputs:
                conn[q] = f"y{n}_{q}"
            deck += [f"Vdd{n} p{n} 0 {V}", xcard(f"X{n}", names[s], subs[s][0], conn)]
            prints.append(f"i(Vdd{n})")
            plan.append((n, s, vec))
    deck += [".control", "set num_threads=1", "op", "print " + " ".join(prints), "quit", ".endc", ".end"]
    vals = _values(_ngspice(deck, run / "leak", "leak"))
    res = {s: {"paths": {}, "cap": {}, "leak": {}, "fets": fet_w(subs[s][1])} for s in subs}
    leak_of = {}
    for n, s, vec in plan:
        pw = -vals[f"leak{n}"] * V * 1e12
        res[s]["leak"][" ".join(f"{p}={b}" for p, b in vec.items())] = pw
        leak_of[(s, tuple(sorted(vec.items())))] = pw
    for i, sv in _chosen(inputs, outputs, first_vectors, vectors):
        deck = _head(cell, kit_cell, subs, model_lib, temp, V)
        meas, plan, n = [], [], 0
        o, pin = sv["out"], sv["pin"]
        for s in subs:
            for load in loads:
                n += 1
                deck += [f"Vdd{n} p{n} 0 {V}",
                         f"Vin{n} a{n} 0 PWL(0 0 {T0_NS}n 0 {T0_NS + ramp:.9g}n {V} "
                         f"{T0_NS + WIN_NS}n {V} {T0_NS + WIN_NS + ramp:.9g}n 0)",
                         f"CL{n} y{n}_{o} 0 {load}p",
                         xcard(f"X{n}", names[s], subs[s][0], _conn(n, inputs, outputs, pin, sv["env"]))]
                y = f"v(y{n}_{o})"
                for j, in_rise in enumerate((True, False)):
                    t0 = T0_NS + j * WIN_NS
                    out_rise = in_rise == sv["positive"]
                    ie, oe = ("RISE" if in_rise else "FALL"), ("RISE" if out_rise else "FALL")
                    m = f"{n}_{j}"
                    meas += [
                        f".meas tran d{m} TRIG v(a{n}) VAL={half} {ie}=1 TD={t0}n TARG {y} VAL={half} {oe}=1 TD={t0}n",
                        f".meas tran s{m} TRIG {y} VAL={(0.2 if out_rise else 0.8) * V} {oe}=1 TD={t0}n "
                        f"TARG {y} VAL={(0.8 if out_rise else 0.2) * V} {oe}=1 TD={t0}n",
                        f".meas tran q{m} INTEG i(Vdd{n}) FROM={t0}n TO={t0 + WIN_NS}n",
                        f".meas tran c{m} INTEG i(Vin{n}) FROM={t0}n TO={t0 + WIN_NS}n",
                        f".meas tran f{m} FIND {y} AT={t0 + WIN_NS}n",
                    ]
                    plan.append({"n": n, "m": m, "side": s, "load": load, "in_rise": in_rise, "out_rise": out_rise,
                                 "state_after": {**sv["env"], pin: 1 if in_rise else 0}})
        deck += meas
        deck += [".control", "set num_threads=1", f"tran {STEP_PS}p {T0_NS + 2 * WIN_NS}n 0 {STEP_PS}p",
                 "quit", ".endc", ".end"]
        vals = _values(_ngspice(deck, run / f"sv{i:02d}", "bench"))
        for it in plan:
            n, m, s = it["n"], it["m"], it["side"]
            v_end = vals[f"f{m}"]
            assert abs(v_end - (V if it["out_rise"] else 0.0)) < 0.01 * V, f"{sv['key']} instance {n} not settled"
            d = "rise" if it["out_rise"] else "fall"
            leak_w = leak_of[(s, tuple(sorted(it["state_after"].items())))] * 1e-12 / V    # A
            e = -V * vals[f"q{m}"] - V * leak_w * WIN_NS * 1e-9
            e -= 0.5 * it["load"] * 1e-12 * V * V
            a = res[s]["paths"].setdefault(sv["key"], {"group": sv["group"]})
            a.setdefault(f"cell_{d}", {})[it["load"]] = vals[f"d{m}"] * 1e12            # ps
            a.setdefault(f"{d}_transition", {})[it["load"]] = vals[f"s{m}"] * 1e12      # ps
            a.setdefault(f"{d}_energy", {})[it["load"]] = e * 1e15                      # fJ
            if it["load"] == loads[0]:
                a.setdefault("in_cap", {})["rise" if it["in_rise"] else "fall"] = abs(vals[f"c{m}"]) / V * 1e15
    for s in subs:
        res[s]["cap"] = caps_of(res[s]["paths"])
    return res


# ----------------------------------------------------------------------------- max_capacitance
def run_maxcap(*, cell: str, kit_cell: str, inputs: list[str], outputs: dict[str, str],
               netlists: dict[str, Path], model_lib: Path, V: float, temp: float,
               slews: list[float], limit: float, hints: dict, run: Path,
               first_vectors: int | None = None, sides: tuple[str, ...] = SIDES) -> dict:
    """hints {(side, output): pF}; first_vectors and sides as in run_corner.  Returns
    {(side, output): {"loads": (lo, hi), "worst": (T_lo, T_hi), "cross": pF}} with
    transitions in ns (maxcap_cross of maxcap_transitions)."""
    per = maxcap_transitions(cell=cell, kit_cell=kit_cell, inputs=inputs, outputs=outputs, netlists=netlists,
                             model_lib=model_lib, V=V, temp=temp, slews=slews, hints=hints, run=run,
                             first_vectors=first_vectors, sides=sides)
    return maxcap_cross(per, hints, limit)


def maxcap_transitions(*, cell: str, kit_cell: str, inputs: list[str], outputs: dict[str, str],
                       netlists: dict[str, Path], model_lib: Path, V: float, temp: float,
                       slews: list[float], hints: dict, run: Path, first_vectors: int | None = None,
                       sides: tuple[str, ...] = SIDES, vectors: list[int] | None = None) -> dict:
    """{(side, output): {side vector key: {load: worst output transition (ns)}}} at the
    loads hint and hint x MC_ABOVE of each (side, output) in `hints`; vectors as in run_corner."""
    subs, names = _sides(sides, netlists, cell, kit_cell)
    pts, t, edges = [], T0_NS, []
    for sl in slews:
        r = sl / 0.6
        edges += [(t, True), (t + MC_WIN_NS, False)]
        pts += [(t, 0.0), (t + r, V), (t + MC_WIN_NS, V), (t + MC_WIN_NS + r, 0.0)]
        t += 2 * MC_WIN_NS
    pwl = "PWL(0 0 " + " ".join(f"{a:.9g}n {b:.9g}" for a, b in pts) + ")"
    per: dict = {}
    for i, sv in _chosen(inputs, outputs, first_vectors, vectors):
        o = sv["out"]
        deck = _head(cell, kit_cell, subs, model_lib, temp, V)
        meas, plan, n = [], [], 0
        for s in subs:
            h = hints[(s, o)]
            for load in (h, h * MC_ABOVE):
                n += 1
                deck += [f"Vdd{n} p{n} 0 {V}", f"Vin{n} a{n} 0 {pwl}", f"CL{n} y{n}_{o} 0 {load!r}p",
                         xcard(f"X{n}", names[s], subs[s][0], _conn(n, inputs, outputs, sv["pin"], sv["env"]))]
                y = f"v(y{n}_{o})"
                for j, (te, in_rise) in enumerate(edges):
                    out_rise = in_rise == sv["positive"]
                    oe = "RISE" if out_rise else "FALL"
                    meas.append(f".meas tran t{n}_{j} TRIG {y} VAL={(0.2 if out_rise else 0.8) * V} {oe}=1 TD={te}n "
                                f"TARG {y} VAL={(0.8 if out_rise else 0.2) * V} {oe}=1 TD={te}n")
                    meas.append(f".meas tran e{n}_{j} FIND {y} AT={te + MC_WIN_NS - 0.001}n")
                plan.append((n, s, load))
        deck += meas
        deck += [".control", "set num_threads=1", f"tran {MC_STEP_PS}p {t}n 0 {MC_STEP_PS}p",
                 "quit", ".endc", ".end"]
        vals = _values(_ngspice(deck, run / f"mc{i:02d}", "maxcap"))
        for n, s, load in plan:
            worst = 0.0
            for j, (te, in_rise) in enumerate(edges):
                out_rise = in_rise == sv["positive"]
                v_end = vals[f"e{n}_{j}"]
                assert abs(v_end - (V if out_rise else 0.0)) < 0.01 * V, \
                    f"max_capacitance {sv['key']} {s} load {load}: edge {j} not settled ({v_end:.3f} V)"
                worst = max(worst, vals[f"t{n}_{j}"] * 1e9)
            per.setdefault((s, o), {}).setdefault(sv["key"], {})[load] = worst
    return per


def maxcap_cross(per: dict, hints: dict, limit: float) -> dict:
    """{(side, output): {"loads": (lo, hi), "worst": (T_lo, T_hi), "cross": pF}} from
    maxcap_transitions: each side vector's load where its worst transition reaches `limit`,
    interpolated linearly between the two loads; the smallest over the side vectors."""
    out = {}
    for (s, o), d in per.items():
        lo, hi = hints[(s, o)], hints[(s, o)] * MC_ABOVE
        cross = [crossing(T, lo, hi, limit, f"{s} {o}") for T in d.values()]
        out[(s, o)] = {"loads": (lo, hi), "worst": (max(T[lo] for T in d.values()), max(T[hi] for T in d.values())),
                       "cross": min(cross)}
    return out


def crossing(T: dict, lo: float, hi: float, limit: float, what: str) -> float:
    """The load where one side vector's worst transition T {load: ns} reaches `limit`."""
    slope = (T[hi] - T[lo]) / (hi - lo)
    assert slope > 0, f"{what}: transition does not grow with the load"
    return lo + (limit - T[lo]) / slope
