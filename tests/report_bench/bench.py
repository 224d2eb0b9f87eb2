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
* one ngspice process per call (run_corner, maxcap_transitions): it reads one circuit,
  per side and load one instance whose inputs each have their own source and whose outputs
  each have their own load capacitor, and then, per side vector, sets them by `alter` (the
  pin's source the edges, every other input's a constant level, the output's capacitor the
  load, every other output's 0) and runs one transient (ours and kit side by side, both
  loads), its `meas` commands after it.  Why neither one process per side vector nor one
  deck of every side vector's instances: the FET models are subcircuits whose binned
  models ngspice expands per instance, in a time that grows faster than the instance count
  (ngspice-45 `rusage all`, fa_1 at ss, ours: a process of one side vector's two instances
  spent 0.35 s of its 1.47 s CPU in subcircuit and parameter expansion, the leakage deck of
  eight instances 2.5 s, one deck of all 18 side vectors' 36 instances 53 s of its 85 s,
  against 27 s for the 19 processes), so the circuit is expanded once and never grown
  (fa_1, ours, the ngspice CPU of a call: at tt 27.6 -> 18.4 s, at ss 27.2 -> 18.1 s,
  max_capacitance at tt 27.0 -> 20.5 s).
  Against one process per side vector (every cell at tt and ss, both sides, and
  max_capacitance at tt) the figures moved by at most 8e-5 relative (delays, transitions,
  input caps, leakage, max_capacitance transitions) and 4e-4 fJ (energies);
* per (side vector, load): from the DC state with the input low, a rising input edge and,
  one window later, a falling one (the report's definition: a floating internal node of a
  series stack keeps the charge of the edge before, which moves a delay of the mirror adder
  by up to 5 % against a DC start), its own time step (2.5 ps), the window the report states
  (5 ns: a window still moves the energy by ~0.03 fJ/ns at its end, and the state an edge
  starts from by a little);
* every timing, charge and energy figure is an ngspice `meas` command (TRIG/TARG and
  INTEG), leakage is `print` of the supply current at the operating point of each input
  vector (`op` after the inputs' DC levels are set by `alter`, in the same process); Python
  only does the arithmetic (energy = -V * INTEG i(Vdd) - leakage * window - C_L V^2 / 2 on
  either edge).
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
    assert not re.search(r"meas.*failed|failed.*meas", log, re.I), f"a meas failed; see {run}/{name}.log"
    # an `alter` of a name ngspice does not know is an error line, and the run goes on
    assert not re.search(r"\berror\b", log, re.I), f"an error in {run}/{name}.log"
    return log


def _values(log: str, want: list[str], where: str) -> dict[str, float]:
    """The `name = value` lines of a log ({name: value}); every name of `want` must be there."""
    vals: dict[str, float] = {}
    for m in re.finditer(r"^\s*([a-z]+\d+(?:_\d+)*)\s*=\s*([-+0-9.eE]+)", log, re.M):
        vals[m.group(1).lower()] = float(m.group(2))
    missing = [w for w in want if w not in vals]
    assert not missing, f"no value of {', '.join(missing[:5])} in {where}"
    return vals


def _head(cell, kit_cell, subs, model_lib, temp, V) -> list[str]:
    deck = [f"* report bench {cell} / {kit_cell}", f'.include "{model_lib}"']
    for s in subs:
        deck.append(subs[s][1])
    return deck + [f".temp {temp}", ".options method=gear reltol=1e-4"]


def _circuit(head: list[str], subs: dict, names: dict, inputs, outputs, V: float, per_side: int,
             times: list[float]) -> tuple[list[str], list[tuple[int, str, int]]]:
    """(cards, instances): `per_side` instances of each side's cell, instance n with its own
    supply Vdd<n>, every input i driven by its own source Vi<n>_<i> (a DC value for the
    operating points, a PWL over `times` (ns) for the transients: both set per run by
    `alter`) and every output o loaded by its own capacitor CL<n>_<o> (set per run, 0 on an
    output not measured).  instances: [(n, side, index among the side's)].  `op` takes a
    source's DC value, a transient's starting point its PWL value at 0 (checked in a run's
    "Initial Transient Solution": a pin left at DC 1.6 V by the operating points starts at
    the PWL's 0 V; ngspice's "dc value used for op" notes come from the `alter`s)."""
    deck, inst, n = list(head), [], 0
    flat = "PWL(" + " ".join(f"{t:.9g}n 0" for t in times) + ")"
    for s in subs:
        for j in range(per_side):
            n += 1
            conn = {"VPWR": f"p{n}", "VPB": f"p{n}", "VGND": "0", "VNB": "0"}
            deck.append(f"Vdd{n} p{n} 0 {V}")
            for k, p in enumerate(inputs):
                conn[p] = f"i{n}_{k}"
                deck.append(f"Vi{n}_{k} i{n}_{k} 0 DC 0 {flat}")
            for k, q in enumerate(outputs):
                conn[q] = f"y{n}_{k}"
                deck.append(f"CL{n}_{k} y{n}_{k} 0 0")
            deck.append(xcard(f"X{n}", names[s], subs[s][0], conn))
            inst.append((n, s, j))
    return deck, inst


def _drive(inst, inputs, outputs, sv: dict, times: list[float], pin_levels: list[float], V: float,
           load) -> list[str]:
    """`alter` lines for one side vector's transient: on every instance the pin's source
    follows pin_levels at `times` (ns), every other input stays at its side-vector level
    (a PWL over the same times: the same breakpoints), the output's capacitor is
    load(side, index) pF and every other output's 0."""
    out = []
    for n, s, j in inst:
        for k, p in enumerate(inputs):
            lv = pin_levels if p == sv["pin"] else [V if sv["env"][p] else 0] * len(times)
            pwl = " ".join(f"{t:.9g}e-9 {v:.9g}" for t, v in zip(times, lv))
            out.append(f"alter @vi{n}_{k}[pwl] = [ {pwl} ]")
        for k, q in enumerate(outputs):
            out.append(f"alter cl{n}_{k} = " + (f"{load(s, j)!r}e-12" if q == sv["out"] else "0"))
    return out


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
    times = [0.0, T0_NS, T0_NS + ramp, T0_NS + WIN_NS, T0_NS + WIN_NS + ramp]
    edge = [0.0, 0.0, V, V, 0.0]
    deck, inst = _circuit(_head(cell, kit_cell, subs, model_lib, temp, V), subs, names, inputs, outputs, V,
                          len(loads), times)
    ctl, want = ["set num_threads=1"], []
    # leakage first (the energy needs the static current of the state after each edge): an
    # operating point per input vector, every input's source at its DC level
    leak_plan = []
    for v, bits in enumerate(itertools.product((0, 1), repeat=len(inputs))):
        vec = dict(zip(inputs, bits))
        ctl += [f"alter vi{n}_{k} dc = {V if vec[p] else 0}" for n, _, _ in inst for k, p in enumerate(inputs)]
        ctl.append("op")
        for n, s, j in inst:
            if j == 0:
                ctl += [f"let lk{v}_{n} = i(vdd{n})", f"print lk{v}_{n}"]
                want.append(f"lk{v}_{n}")
                leak_plan.append((f"lk{v}_{n}", s, vec))
        ctl.append("destroy all")
    # then one transient per side vector, both loads (and both sides) side by side
    plan = []
    for i, sv in _chosen(inputs, outputs, first_vectors, vectors):
        o, pin = sv["out"], sv["pin"]
        ctl += _drive(inst, inputs, outputs, sv, times, edge, V, lambda s, j: loads[j])
        ctl.append(f"tran {STEP_PS}p {T0_NS + 2 * WIN_NS}n 0 {STEP_PS}p")
        ip, io = list(inputs).index(pin), list(outputs).index(o)
        for n, s, jl in inst:
            y, load = f"v(y{n}_{io})", loads[jl]
            for j, in_rise in enumerate((True, False)):
                t0 = T0_NS + j * WIN_NS
                out_rise = in_rise == sv["positive"]
                ie, oe = ("RISE" if in_rise else "FALL"), ("RISE" if out_rise else "FALL")
                m = f"{i}_{n}_{j}"
                ctl += [
                    f"meas tran d{m} TRIG v(i{n}_{ip}) VAL={half} {ie}=1 TD={t0}n TARG {y} VAL={half} {oe}=1 TD={t0}n",
                    f"meas tran s{m} TRIG {y} VAL={(0.2 if out_rise else 0.8) * V} {oe}=1 TD={t0}n "
                    f"TARG {y} VAL={(0.8 if out_rise else 0.2) * V} {oe}=1 TD={t0}n",
                    f"meas tran q{m} INTEG i(vdd{n}) FROM={t0}n TO={t0 + WIN_NS}n",
                    f"meas tran c{m} INTEG i(vi{n}_{ip}) FROM={t0}n TO={t0 + WIN_NS}n",
                    f"meas tran f{m} FIND {y} AT={t0 + WIN_NS}n",
                ]
                want += [f"{x}{m}" for x in "dsqcf"]
                plan.append({"sv": sv, "n": n, "m": m, "side": s, "load": load, "in_rise": in_rise,
                             "out_rise": out_rise, "state_after": {**sv["env"], pin: 1 if in_rise else 0}})
        ctl.append("destroy all")
    deck += [".control", *ctl, "quit", ".endc", ".end"]
    vals = _values(_ngspice(deck, run, "bench"), want, f"{run}/bench.log")
    res = {s: {"paths": {}, "cap": {}, "leak": {}, "fets": fet_w(subs[s][1])} for s in subs}
    leak_of = {}
    for name, s, vec in leak_plan:
        pw = -vals[name] * V * 1e12
        res[s]["leak"][" ".join(f"{p}={b}" for p, b in vec.items())] = pw
        leak_of[(s, tuple(sorted(vec.items())))] = pw
    for it in plan:
        sv, n, m, s = it["sv"], it["n"], it["m"], it["side"]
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
    pts, t, edges = [(0.0, 0.0)], T0_NS, []
    for sl in slews:
        r = sl / 0.6
        edges += [(t, True), (t + MC_WIN_NS, False)]
        pts += [(t, 0.0), (t + r, V), (t + MC_WIN_NS, V), (t + MC_WIN_NS + r, 0.0)]
        t += 2 * MC_WIN_NS
    times, levels = [a for a, _ in pts], [b for _, b in pts]
    deck, inst = _circuit(_head(cell, kit_cell, subs, model_lib, temp, V), subs, names, inputs, outputs, V, 2, times)
    ctl, want, plan = ["set num_threads=1"], [], []
    for i, sv in _chosen(inputs, outputs, first_vectors, vectors):
        o = sv["out"]
        at = {s: (hints[(s, o)], hints[(s, o)] * MC_ABOVE) for s in subs}     # the two loads, pF
        ctl += _drive(inst, inputs, outputs, sv, times, levels, V, lambda s, j: at[s][j])
        ctl.append(f"tran {MC_STEP_PS}p {t}n 0 {MC_STEP_PS}p")
        for n, s, jl in inst:
            y = f"v(y{n}_{list(outputs).index(o)})"
            for j, (te, in_rise) in enumerate(edges):
                out_rise = in_rise == sv["positive"]
                oe = "RISE" if out_rise else "FALL"
                ctl += [f"meas tran t{i}_{n}_{j} TRIG {y} VAL={(0.2 if out_rise else 0.8) * V} {oe}=1 TD={te}n "
                        f"TARG {y} VAL={(0.8 if out_rise else 0.2) * V} {oe}=1 TD={te}n",
                        f"meas tran e{i}_{n}_{j} FIND {y} AT={te + MC_WIN_NS - 0.001}n"]
                want += [f"t{i}_{n}_{j}", f"e{i}_{n}_{j}"]
            plan.append((i, sv, n, s, at[s][jl]))
        ctl.append("destroy all")
    deck += [".control", *ctl, "quit", ".endc", ".end"]
    vals = _values(_ngspice(deck, run, "maxcap"), want, f"{run}/maxcap.log")
    per: dict = {}
    for i, sv, n, s, load in plan:
        worst = 0.0
        for j, (te, in_rise) in enumerate(edges):
            out_rise = in_rise == sv["positive"]
            v_end = vals[f"e{i}_{n}_{j}"]
            assert abs(v_end - (V if out_rise else 0.0)) < 0.01 * V, \
                f"max_capacitance {sv['key']} {s} load {load}: edge {j} not settled ({v_end:.3f} V)"
            worst = max(worst, vals[f"t{i}_{n}_{j}"] * 1e9)
        per.setdefault((s, sv["out"]), {}).setdefault(sv["key"], {})[load] = worst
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
