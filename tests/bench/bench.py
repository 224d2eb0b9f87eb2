"""The independent Liberty bench.

It shares no code with viafinger.char (it imports only viafinger.spec, viafinger.paths and
its own Liberty reader) and re-measures a committed Liberty with its own ngspice runs:

* models: the kit's `.lib sky130.lib.spice <process>` section, cut by the bench's own code
  (cutlib.py, not the small library the characterizer writes) to the model bins that the
  simulated cells' devices use, loaded once per ngspice process; the corner's temperature
  (models="full" loads the whole section instead: the check that both give identical values);
* the extracted netlist build/ext/<corner>/<cell>.spice, instantiated by port name, one
  small circuit per cell; one ngspice process per cell and corner runs its circuit once per
  point (`alter` of the sources and the load), measuring with control-mode `meas`;
* stimulus: PULSE sources whose 20-80 % time is measured with meas (trig/targ) and must
  equal the table's index_1 value;
* delays and transitions: meas trig/targ at the Liberty thresholds (first crossing after
  the edge); numerics of its own (gear, its own step limits and tolerances);
* energy: meas integ of the instance's own supply current over a window of WINDOW ns,
  minus the static energy of the new state (from this session's own operating points):
  E_supply of the edge (one output loaded, the others at 0 pF); the internal energy I is
  E_supply less C_load*V^2 on an output rise, E_supply on a fall;
* input changes that switch no output (found from the Liberty's functions of every output):
  the same energy with every output at 0 pF, each output checked to stay at its rail;
* pin capacitance: meas integ of the input source current during the input ramp, / V, at
  input transition 0.1 ns and load 0.005 pF (characterization compare point);
* leakage: the operating-point supply current per input vector;
* timing_sense: from the output levels before and after each input edge.

Arcs: for every output and related pin the bench finds the sensitizing side vectors from
the Liberty's own function string, simulates each, and groups them by the sense the
simulation shows.  The related pin's timing groups must carry exactly those senses (one
group per sense); each group's tables must equal, at POINTS, the WORST (max) over the
vectors of its sense.  Power (the convention of viafinger/views/liberty.py, re-derived here
from the simulation and the function strings): the pin's one internal_power group on the
output must equal, at POINTS, the MEAN over all its vectors of the output's share
    (I - P_in) / k + C_load*V^2/2 on the output's rise, - C_load*V^2/2 on its fall
(k: the outputs the change switches, from the functions; P_in: the input pin's power at the
input's direction, 0 for a pin without quiet changes); an input pin with quiet changes must
have one internal_power group whose rise_power / fall_power equal, at the index_1 positions
of POINTS, the mean over its quiet vectors of the simulated energy (P_in); a pin without
quiet changes must have none.

Named arcs (simulate_arcs / compare_arcs, for the damaged copies of signoff/damage.py): only
the named timing groups at the named table points, every named cell in one circuit and one
ngspice session (the models load once), the cells' runs side by side in each transient; the
same side vectors, meas lines, numerics and tolerances as the whole run for delays,
transitions and timing sense.  simulate() and compare() check what they always checked.

max_capacitance, per output pin, both sides: at the declared value the worst output
transition over every index_1 input transition and every sensitizing vector of every
related pin is within default_max_transition (to MAXCAP_TOL, the bench's resolution), and
at MAXCAP_OVER x the declared value it is past it.  Every table of the pin ends at the
larger of its declared max_capacitance and the tt Liberty's for the same pin.

max_transition: every input pin's equals the library's default_max_transition; every output
pin's is the worst output transition the bench simulates at the declared max_capacitance
(every index_1 input transition, every sensitizing vector of every related pin) to
MAXTR_TOL, is at most default_max_transition, and is passed at MAXCAP_OVER x the load: the
transition at the limit load, as the kit writes it.

cell_footprint: every cell has one; cells of one function (the same input pins and, per
output pin, the same truth table, evaluated here) share it, cells of different functions
do not (OpenROAD's resizer sizes within a footprint).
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
from viafinger.spec import corner_keys, spec

from . import cutlib, libparse

# (index_1 position, index_2 position): smallest slew / largest load, largest / largest,
# largest slew / smallest load, and two interior points.
POINTS = [(0, 6), (6, 6), (6, 0), (3, 3), (2, 4)]
T1_NS = 1.0          # first input edge
WINDOW_NS = 20.0     # per edge; differs on purpose from the characterizer's
TSTEP_PS = 2.0
TMAX_PS = 1000.0     # the largest step (quiet stretches); trtol and reltol keep steps small while outputs move
# The table points at reltol 5e-5 (against 1e-5 with TMAX_PS 100 before), fa_1 at ss: the
# largest disagreement with the Liberty per entry type moved by at most 0.08 % of the value
# (transitions 0.13 -> 0.18 %, fall_power 0.93 -> 1.04 % of its floor), far inside TOL.
OPTIONS = "reltol=5e-5 abstol=1e-14 vntol=1e-7 chgtol=1e-17 method=gear maxord=2 trtol=1"
# The max_capacitance runs at reltol 1e-5 (`option` before them): their limits are 0.3 %
# (MAXCAP_TOL); at 5e-5 fa_1's worst transition at the declared load read 0.17 % above a
# reltol 5e-7 / 20 ps reference at tt, at 1e-5 within about 0.05 %.
MAXCAP_RELTOL = 1e-5

# Relative tolerances per entry type. Measured worst disagreement of this bench with the
# Liberty over tt/ss/ff and all checked points: see tests/test_liberty.py output
# (bench.max_errors); delays and transitions well under 0.5 %, energies under 1 %.
# The tolerances are far below a factor of 2, below the inverter's |cell_rise / cell_fall|
# and its rise/fall capacitance difference (~6-10 %).
TOL = {
    "cell_rise": 0.02, "cell_fall": 0.02,
    "rise_transition": 0.02, "fall_transition": 0.02,
    "rise_power": 0.03, "fall_power": 0.03,
    "rise_capacitance": 0.02, "fall_capacitance": 0.02, "capacitance": 0.02,
    "leakage_power": 0.02, "cell_leakage_power": 0.02,
}
# max_capacitance: at the declared load the worst transition (every index_1 input transition,
# every sensitizing vector of every related pin) may exceed the limit by at most MAXCAP_TOL
# (relative: the two simulators agree on a 1.5 ns transition to ~0.1 %; 0.3 % is ~5 steps of
# 0.0001 pF on the inverter).  At MAXCAP_OVER x the load some transition must be past the
# limit (there transitions are ~4 % above those at the declared load): the bench simulates
# the largest index_1 input transition of every vector there, enough to show one past it
# (a pass is a proof; a miss would fail loudly, never pass wrongly).
MAXCAP_TOL = 0.003
MAXCAP_OVER = 1.05
# output max_transition against the worst transition re-simulated at max_capacitance: the
# same agreement of the two simulators on a ~1.5 ns transition as MAXCAP_TOL
MAXTR_TOL = MAXCAP_TOL
# Output must be this close to a rail (fraction of V) at the end of each window, or the
# energy misses part of C*V^2 (1e-4 of C*V^2 is < 1 % of the inverter's rise_power).
SETTLE_FRAC = 1e-4
# Floor for energies: fall_power crosses zero inside the table, where a relative error means
# nothing.  The error of an energy is taken relative to the larger of the simulated value and
# ENERGY_FLOOR_FRAC of the table's largest magnitude (at least ENERGY_FLOOR_PJ): 1 % of a
# table spanning -0.17..0.03 pJ (fa_1 at ss) is 1.7 fJ; the benches' energies differ by up to
# ~0.012 fJ there (different windows: a slow internal node at 100 C); 2e-5 pJ is 0.02 fJ,
# under 3 % of the smallest |fall_power| of the inverter at the checked points.
ENERGY_FLOOR_PJ = 2e-5
ENERGY_FLOOR_FRAC = 0.01
# Floor for an input pin's own internal_power (the changes that switch no output): these are
# small (maj3_1's C: -0.33 fJ on its rise at ss) and the window's length is part of them: an
# internal node that settles slowly at 100 C gives C's rise -0.3437 fJ here (20 ns windows)
# and -0.3344 fJ with the characterizer's 25 ns (the bench re-run with WINDOW_NS = 25: 0.6 to
# 0.9 % off, against 3.3 to 3.6 % at 20 ns).  The error is taken relative to the larger of the
# simulated value and INPUT_ENERGY_FLOOR_PJ (1 fJ): TOL x 1 fJ = 0.03 fJ, 2.4 x that window
# term, while a halved or doubled table (0.17 fJ off at C's rise, 1.7 fJ at A's) or its rise
# and fall traded (-0.33 against +1.29 fJ) are past it.
INPUT_ENERGY_FLOOR_PJ = 1e-3
INPUT_SLEW_TOL = 0.005
SENSES = ("positive_unate", "negative_unate")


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


def model_library() -> Path:
    m = spec()["corners"]["models"]
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    return Path(m.replace("$PDK_ROOT", root))


def _models_line(process: str, texts: list[str], run: Path, models: str) -> str:
    """The line that loads the models: the whole kit section (models="full") or the bench's
    cut of it to the bins of the devices in `texts` (models="cut"), written into `run`."""
    if models == "full":
        return f'.lib "{model_library()}" {process}'
    if models != "cut":
        raise ValueError(f"models {models!r}: 'cut' or 'full'")
    devs = set()
    for t in texts:
        devs |= cutlib.devices(t)
    out = run / f"models_{process}.lib"
    cutlib.cut(model_library(), process, devs, out)
    return f'.include "{out}"'


# ----------------------------------------------------------------------------- Liberty helpers
def _cells(L: dict) -> list[dict]:
    return libparse.kids(L, "cell")


def _pins(cell: dict, direction: str) -> list[dict]:
    return [p for p in libparse.kids(cell, "pin") if p["attr"].get("direction") == direction]


def _sensitizing(inputs, func, pin):
    """(side vector, the function's sense under it) for every vector the output follows pin on."""
    others = [p for p in inputs if p != pin]
    for bits in itertools.product((0, 1), repeat=len(others)):
        env = dict(zip(others, bits))
        lo = libparse.eval_function(func, {**env, pin: 0})
        hi = libparse.eval_function(func, {**env, pin: 1})
        if lo != hi:
            yield env, ("positive_unate" if hi else "negative_unate")


def switched(outs: list[dict], ins: list[str], pin: str, env: dict) -> list[str]:
    """The output pins (parsed) whose function changes with `pin` under the side vector `env`."""
    return [o["name"] for o in outs
            if libparse.eval_function(o["attr"]["function"], {**env, pin: 0})
            != libparse.eval_function(o["attr"]["function"], {**env, pin: 1})]


def quiet(outs: list[dict], ins: list[str], pin: str):
    """Every side vector under which a change of `pin` switches no output."""
    others = [p for p in ins if p != pin]
    for bits in itertools.product((0, 1), repeat=len(others)):
        env = dict(zip(others, bits))
        if not switched(outs, ins, pin, env):
            yield env


def _related(o: dict) -> list[str]:
    seen = []
    for g in libparse.kids(o, "timing") + libparse.kids(o, "internal_power"):
        p = g["attr"].get("related_pin")
        if p not in seen:
            seen.append(p)
    return seen


def max_caps(L: dict) -> dict[tuple[str, str], float]:
    """Declared max_capacitance per (cell, output pin) of a parsed Liberty."""
    return {(c["name"], o["name"]): float(o["attr"].get("max_capacitance", "nan"))
            for c in _cells(L) for o in _pins(c, "output")}


# ----------------------------------------------------------------------------- session
@dataclass
class _Slot:
    """One cell instance of a session's circuit: node names a<pre>_<pin>, y<pre>_<out>,
    sources va<pre>_<pin>, loads cl<pre>_<out>, supply vd<pre> (pre is "" for circuit())."""
    pre: str
    ins: list
    outs: list


class _Session:
    def __init__(self, corner_key: str, run: Path, models: str = "cut"):
        c = spec_corner(corner_key)
        self.c, self.V, self.run, self.models = c, float(c["voltage"]), run, models
        self.ctl: list[str] = []
        self.plan: list[tuple] = []
        self.k = 0
        self.t_end = T1_NS + 2 * WINDOW_NS

    def circuit(self, name: str, ins: list[str], outs: list[str]) -> None:
        ports, text = _subckt(paths.extracted(name, self.c["key"]), name)
        conn = {"VPWR": "vd", "VPB": "vd", "VGND": "0", "VNB": "0", "VSUBS": "0"}
        conn.update({p: f"a_{p}" for p in ins})
        conn.update({o: f"y_{o}" for o in outs})
        lines = [f"* bench circuit {name}", _models_line(self.c["process"], [text], self.run, self.models), text,
                 f".temp {self.c['temperature']}", f".options {OPTIONS}", f"Vd vd 0 {self.V}"]
        lines += [f"Va_{p} a_{p} 0 PULSE(0 0 0 1n 1n 1n {3 * WINDOW_NS}n)" for p in ins]
        lines += [f"CL_{o} y_{o} 0 0" for o in outs]
        lines += [f"XB {' '.join(conn[p] for p in ports)} {name}", ".end"]
        f = self.run / f"b_{name}.cir"
        f.write_text("\n".join(lines) + "\n")
        self.ctl += [f"source {f.name}"]
        self.slot = _Slot("", ins, outs)

    def circuits(self, cells: list[tuple[str, list[str], list[str]]]) -> None:
        """Every cell of `cells` (name, inputs, outputs) in one circuit, so that the models load
        once: each cell its own instance, supply, input sources and loads (a slot; node names
        carry the slot's number), run together by edge_step()."""
        texts, insts = {}, []
        self.slots = {}
        for i, (name, ins, outs) in enumerate(cells, 1):
            pre = str(i)
            ports, texts[name] = _subckt(paths.extracted(name, self.c["key"]), name)
            conn = {"VPWR": f"vd{pre}", "VPB": f"vd{pre}", "VGND": "0", "VNB": "0", "VSUBS": "0"}
            conn.update({p: f"a{pre}_{p}" for p in ins})
            conn.update({o: f"y{pre}_{o}" for o in outs})
            insts += [f"Vd{pre} vd{pre} 0 {self.V}"]
            insts += [f"Va{pre}_{p} a{pre}_{p} 0 PULSE(0 0 0 1n 1n 1n {3 * WINDOW_NS}n)" for p in ins]
            insts += [f"CL{pre}_{o} y{pre}_{o} 0 0" for o in outs]
            insts += [f"XB{pre} {' '.join(conn[p] for p in ports)} {name}"]
            self.slots[name] = _Slot(pre, list(ins), list(outs))
        lines = [f"* bench circuits {' '.join(n for n, _, _ in cells)}",
                 _models_line(self.c["process"], list(texts.values()), self.run, self.models)]
        lines += list(texts.values()) + [f".temp {self.c['temperature']}", f".options {OPTIONS}", *insts, ".end"]
        f = self.run / "b_arcs.cir"
        f.write_text("\n".join(lines) + "\n")
        self.ctl += [f"source {f.name}"]

    def _inputs(self, drive_pin, env, slew, slot: _Slot | None = None):
        V, W = self.V, WINDOW_NS
        slot = slot or self.slot
        out = []
        for p in slot.ins:
            if p == drive_pin:
                r = slew / 0.6
                out.append(f"alter @va{slot.pre}_{p}[pulse] = [ 0 {V} {T1_NS}n {r!r}n {r!r}n {W - r!r}n {3 * W}n ]")
            else:
                lv = V if env[p] else 0
                out.append(f"alter @va{slot.pre}_{p}[pulse] = [ {lv} {lv} 0 1n 1n 1n {3 * W}n ]")
        return out

    def _loads(self, oname, load, slot: _Slot | None = None) -> list[str]:
        slot = slot or self.slot
        return [f"alter cl{slot.pre}_{o} = {load if o == oname else 0}p" for o in slot.outs]

    def _edge_meas(self, k, pin, oname, energy: bool, delay: bool, slot: _Slot | None = None) -> list[str]:
        """The meas lines of run k: input slews, output levels, delays, transitions (energy: the
        supply charge of each window)."""
        slot = slot or self.slot
        V, t1, W = self.V, T1_NS, WINDOW_NS
        a, y = f"a{slot.pre}_{pin}", f"y{slot.pre}_{oname}"
        lo, hi = 0.2 * V, 0.8 * V
        out = [f"meas tran sr{k} trig v({a}) val={lo} td={t1}n rise=1 targ v({a}) val={hi} td={t1}n rise=1",
               f"meas tran sf{k} trig v({a}) val={hi} td={t1 + W}n fall=1 "
               f"targ v({a}) val={lo} td={t1 + W}n fall=1"]
        for e, (ts, te) in enumerate(((t1, t1 + W), (t1 + W, t1 + 2 * W)), 1):
            din = "rise" if e == 1 else "fall"
            out += [f"meas tran y{k}_{e}a find v({y}) at={ts}n",
                    f"meas tran y{k}_{e}b find v({y}) at={te}n"]
            if energy:
                out += [f"meas tran q{k}_{e} integ i(vd{slot.pre}) from={ts}n to={te}n"]
            for dout, (x1, x2) in (("rise", (0.2, 0.8)), ("fall", (0.8, 0.2))):
                if delay:
                    out += [f"meas tran d{k}_{e}{dout[0]} trig v({a}) val={V / 2} td={ts}n {din}=1 "
                            f"targ v({y}) val={V / 2} td={ts}n {dout}=1"]
                out += [f"meas tran t{k}_{e}{dout[0]} trig v({y}) val={x1 * V} td={ts}n {dout}=1 "
                        f"targ v({y}) val={x2 * V} td={ts}n {dout}=1"]
        return out

    def edge_run(self, tag, name, pin, oname, env, slew, load, energy: bool):
        """One run: rising edge of `pin` at T1, falling at T1 + WINDOW; output `oname` loaded."""
        self.k += 1
        k = self.k
        self.ctl += self._inputs(pin, env, slew)
        self.ctl += self._loads(oname, load)
        self.ctl += [f"tran {TSTEP_PS}p {self.t_end}n 0 {TMAX_PS}p"]
        self.ctl += self._edge_meas(k, pin, oname, energy, delay=energy)
        self.ctl += ["destroy all"]
        self.plan.append((tag, k, name, pin, oname, dict(env), slew, load))
        return k

    def edge_step(self, runs: list[tuple]) -> None:
        """One transient for several cells of circuits() at once: each (tag, cell, pin, output,
        side vector, slew, load) drives its own cell's instance (at most one run per cell); the
        other cells' inputs are held low and unloaded.  Delays and transitions only."""
        names = [r[1] for r in runs]
        if len(set(names)) != len(names):
            raise ValueError(f"one run per cell and step: {names}")
        for tag, name, pin, oname, env, slew, load in runs:
            slot = self.slots[name]
            self.ctl += self._inputs(pin, env, slew, slot) + self._loads(oname, load, slot)
        for name, slot in self.slots.items():
            if name not in names:
                self.ctl += self._inputs(None, {p: 0 for p in slot.ins}, 0, slot) + self._loads(None, 0, slot)
        self.ctl += [f"tran {TSTEP_PS}p {self.t_end}n 0 {TMAX_PS}p"]
        for tag, name, pin, oname, env, slew, load in runs:
            self.k += 1
            self.ctl += self._edge_meas(self.k, pin, oname, energy=False, delay=True, slot=self.slots[name])
            self.plan.append((tag, self.k, name, pin, oname, dict(env), slew, load))
        self.ctl += ["destroy all"]

    def quiet_run(self, name, pin, env, slew, a):
        """One run of an input change that switches no output: `pin` rises at T1 and falls at
        T1 + WINDOW under `env`, every output at 0 pF; each window's supply charge and every
        output's level at both ends of both windows."""
        self.k += 1
        k, t1, W = self.k, T1_NS, WINDOW_NS
        V = self.V
        self.ctl += self._inputs(pin, env, slew) + self._loads(None, 0)
        self.ctl += [f"tran {TSTEP_PS}p {self.t_end}n 0 {TMAX_PS}p",
                     f"meas tran sr{k} trig v(a_{pin}) val={0.2 * V} td={t1}n rise=1 "
                     f"targ v(a_{pin}) val={0.8 * V} td={t1}n rise=1",
                     f"meas tran sf{k} trig v(a_{pin}) val={0.8 * V} td={t1 + W}n fall=1 "
                     f"targ v(a_{pin}) val={0.2 * V} td={t1 + W}n fall=1"]
        for e, (ts, te) in enumerate(((t1, t1 + W), (t1 + W, t1 + 2 * W)), 1):
            self.ctl += [f"meas tran q{k}_{e} integ i(vd) from={ts}n to={te}n"]
            for j, o in enumerate(self.slot.outs):
                self.ctl += [f"meas tran o{k}_{e}_{j}a find v(y_{o}) at={ts}n",
                             f"meas tran o{k}_{e}_{j}b find v(y_{o}) at={te}n"]
        self.ctl += ["destroy all"]
        self.plan.append((("quiet", a, len(self.slot.outs)), k, name, pin, None, dict(env), slew, 0.0))

    def cap_run(self, name, pin, env, oname, slew, load):
        self.k += 1
        k, t1, W = self.k, T1_NS, WINDOW_NS
        r = slew / 0.6
        V = self.V
        self.ctl += self._inputs(pin, env, slew)
        self.ctl += self._loads(oname, load)
        self.ctl += [f"tran {TSTEP_PS}p {self.t_end}n 0 {TMAX_PS}p",
                     f"meas tran sr{k} trig v(a_{pin}) val={0.2 * V} td={t1}n rise=1 "
                     f"targ v(a_{pin}) val={0.8 * V} td={t1}n rise=1",
                     f"meas tran sf{k} trig v(a_{pin}) val={0.8 * V} td={t1 + W}n fall=1 "
                     f"targ v(a_{pin}) val={0.2 * V} td={t1 + W}n fall=1",
                     f"meas tran qr{k} integ i(va_{pin}) from={t1}n to={t1 + r}n",
                     f"meas tran qf{k} integ i(va_{pin}) from={t1 + W}n to={t1 + W + r}n",
                     "destroy all"]
        self.plan.append(("cap", k, name, pin, None, dict(env), slew, load))

    def leak_run(self, name, env):
        self.k += 1
        k = self.k
        self.ctl += self._inputs(None, env, 0) + ["op", f"let lk{k} = i(vd)", f"print lk{k}", "destroy all"]
        self.plan.append(("leak", k, name, None, None, dict(env), 0, 0))

    def execute(self) -> dict[str, float]:
        deck = self.run / "bench.sp"
        deck.write_text("\n".join([f"* independent bench {self.c['name']}", ".control", "set num_threads=1",
                                   *self.ctl, "quit", ".endc", ".end"]) + "\n")
        env = dict(os.environ, OMP_NUM_THREADS="1")
        r = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, env=env, capture_output=True, text=True)
        (deck.parent / "bench.log").write_text(r.stdout + r.stderr)
        if r.returncode != 0 or re.search(r"aborted|timestep too small|singular matrix", r.stdout + r.stderr, re.I):
            raise RuntimeError(f"ngspice failed on {deck} (exit {r.returncode}); see bench.log")
        vals = {}
        for m in re.finditer(r"^(\w+)\s+=\s+([-+0-9.eE]+)", r.stdout, re.M):
            vals[m.group(1).lower()] = float(m.group(2))
        return vals


# ----------------------------------------------------------------------------- model bins
DEVICE_RAMP_NS = (1.0, 2.0, 3.0)     # gate ramp start and end, the transient's end


def device_points(corner_key: str, cell_names: list[str], models: str = "cut") -> dict[str, float]:
    """Every (device, L, W per finger) of the named cells' extracted netlists at a corner, one
    instance each in one circuit (drain at the far rail, source and bulk at the near one, the
    gate ramped from off to on): its drain current off, half on and on, and the charge its
    gate draws on the ramp, by meas; with models="cut" the bench's cut of the kit section to
    those devices' bins (every bin the cut keeps for some cell), with "full" the whole section.
    The two must agree exactly: a bin the cut keeps wrongly, or drops, moves some device."""
    c = spec_corner(corner_key)
    V = float(c["voltage"])
    texts = [paths.extracted(n, c["key"]).read_text() for n in cell_names]
    devs = set()
    for t in texts:
        devs |= cutlib.devices(t)
    if not devs:
        raise RuntimeError(f"no sky130_fd_pr device in {', '.join(cell_names)}")
    run = paths.run_dir("bench", f"{c['name']}_devices_{models}")
    t0, t1, t2 = DEVICE_RAMP_NS
    lines = [f"* bench devices {c['name']}"]
    if models == "cut":
        out = run / f"models_{c['process']}.lib"
        cutlib.cut(model_library(), c["process"], devs, out)
        lines.append(f'.include "{out}"')
    elif models == "full":
        lines.append(f'.lib "{model_library()}" {c["process"]}')
    else:
        raise ValueError(f"models {models!r}: 'cut' or 'full'")
    lines += [f".temp {c['temperature']}", f".options {OPTIONS}"]
    names = sorted(devs, key=lambda d: (d.name, d.l, d.w))
    meas = []
    for k, d in enumerate(names):
        p = "pfet" in d.name
        near, far = (V, 0) if p else (0, V)
        lines += [f"Vs{k} s{k} 0 {near}", f"Vd{k} d{k} 0 {far}",
                  f"Vg{k} g{k} 0 PWL(0 {near} {t0}n {near} {t1}n {far})",
                  f"X{k} d{k} g{k} s{k} s{k} {d.name} l={d.l!r} w={d.w!r}"]
        meas += [f"meas tran off{k} find i(vd{k}) at={t0 / 2}n",
                 f"meas tran mid{k} find i(vd{k}) at={(t0 + t1) / 2}n",
                 f"meas tran on{k} find i(vd{k}) at={(t1 + t2) / 2}n",
                 f"meas tran qg{k} integ i(vg{k}) from={t0}n to={t1}n"]
    lines.append(".end")
    cir = run / "devices.cir"
    cir.write_text("\n".join(lines) + "\n")
    deck = run / "devices.sp"
    deck.write_text("\n".join(["* bench devices", ".control", "set num_threads=1", "set numdgt=12",
                                f"source {cir.name}", f"tran 5p {t2}n", *meas, "quit", ".endc", ".end"]) + "\n")
    r = subprocess.run(["ngspice", "-b", deck.name], cwd=run, env=dict(os.environ, OMP_NUM_THREADS="1"),
                       capture_output=True, text=True)
    (run / "devices.log").write_text(r.stdout + r.stderr)
    if r.returncode != 0 or re.search(r"aborted|timestep too small|singular matrix|error", r.stdout + r.stderr, re.I):
        raise RuntimeError(f"ngspice failed on {deck} (exit {r.returncode}); see devices.log")
    vals = {}
    for m in re.finditer(r"^(\w+)\s+=\s+([-+0-9.eE]+)", r.stdout, re.M):
        vals[m.group(1).lower()] = float(m.group(2))
    out = {}
    for k, d in enumerate(names):
        for q in ("off", "mid", "on", "qg"):
            if f"{q}{k}" not in vals:
                raise RuntimeError(f"no {q} measured for {d.name} l={d.l} w={d.w}; see {run}/devices.log")
            out[f"{d.name} l={d.l} w={d.w} {q}"] = vals[f"{q}{k}"]
    return out


# ----------------------------------------------------------------------------- simulate
def _cell_session(c: dict, cell: dict, parts, run: Path, models: str) -> _Session:
    """The session of one cell of a parsed Liberty: its circuit and every run of `parts`."""
    ch = spec()["characterization"]
    s = _Session(c["key"], run, models)
    name = cell["name"]
    ins = [p["name"] for p in _pins(cell, "input")]
    outs = _pins(cell, "output")
    s.circuit(name, ins, [o["name"] for o in outs])
    if "tables" in parts:
        for bits in itertools.product((0, 1), repeat=len(ins)):
            s.leak_run(name, dict(zip(ins, bits)))
        for o in outs:
            func = o["attr"]["function"]
            for pin in _related(o):
                tm = libparse.kids(o, "timing")
                tab = libparse.table(libparse.kid(tm[0], "cell_rise")) if tm else None
                for env, fsense in _sensitizing(ins, func, pin):
                    for (a, b) in POINTS:
                        s.edge_run(("arc", a, b, fsense), name, pin, o["name"], env,
                                   tab["i1"][a], tab["i2"][b], energy=True)
        i1 = libparse.table(libparse.kid(libparse.kids(outs[0], "timing")[0], "cell_rise"))["i1"]
        for pin in ins:
            for env in quiet(outs, ins, pin):
                for a in sorted({a for a, _ in POINTS}):
                    s.quiet_run(name, pin, env, i1[a], a)
        for pin in ins:
            func = outs[0]["attr"]["function"]
            env = next((e for e, _ in _sensitizing(ins, func, pin)), {p: 0 for p in ins if p != pin})
            s.cap_run(name, pin, env, outs[0]["name"], float(ch["compare_input_transition"]),
                      float(ch["compare_loads"][0]))
    if "max_capacitance" in parts:
        slews = [float(x) for x in spec()["liberty"]["index_1_input_transition"]]
        s.ctl.append(f"option reltol={MAXCAP_RELTOL}")
        for o in outs:
            m = float(o["attr"].get("max_capacitance", "nan"))
            for load, side in ((m, "declared"), (m * MAXCAP_OVER, "over")):
                for pin in ins:
                    for env, fsense in _sensitizing(ins, o["attr"]["function"], pin):
                        for slew in (slews if side == "declared" else slews[-1:]):
                            s.edge_run(("maxcap", side, m), name, pin, o["name"], env, slew, load,
                                       energy=False)
    return s


def _collect(out: dict, s: _Session, m: dict) -> None:
    """The figures of a session's runs (its plan, the meas values m) into `out`."""
    V = out["V"]
    for tag, k, cell, pin, oname, env, slew, load in s.plan:
        cd = out["cells"].setdefault(cell, {"arcs": {}, "cap": {}, "leak": {}, "maxcap": {}})
        if tag == "leak":
            cd["leak"][tuple(sorted(env.items()))] = -m[f"lk{k}"] * V * 1e9       # nW
    for tag, k, cell, pin, oname, env, slew, load in s.plan:
        cd = out["cells"][cell]
        if tag == "leak":
            continue
        for sm in ("sr", "sf"):
            got = m.get(f"{sm}{k}")
            if got is None or abs(got * 1e9 - slew) > INPUT_SLEW_TOL * slew:
                out["slew_errors"].append((cell, k, sm, slew, got))
        if tag == "cap":
            cd["cap"][pin] = {"rise": -m[f"qr{k}"] / V * 1e12, "fall": m[f"qf{k}"] / V * 1e12}
            continue
        if tag[0] == "quiet":
            _, a, nout = tag
            pt: dict = {}
            for e, word in ((1, "rise"), (2, "fall")):
                for j in range(nout):
                    ya, yb = m[f"o{k}_{e}_{j}a"], m[f"o{k}_{e}_{j}b"]
                    if abs(yb - ya) > SETTLE_FRAC * V or min(abs(yb), abs(yb - V)) > SETTLE_FRAC * V:
                        pt["error"] = f"output {j} moved in a quiet change ({ya:.5f} -> {yb:.5f} V, edge {e})"
                state = dict(env, **{pin: 1 if e == 1 else 0})
                i_leak = cd["leak"][tuple(sorted(state.items()))] / V * 1e-9     # A
                pt[word] = (-m[f"q{k}_{e}"] * V - V * i_leak * WINDOW_NS * 1e-9) * 1e12
            cd.setdefault("quiet", {}).setdefault(pin, {})[(tuple(sorted(env.items())), a)] = pt
            continue
        energy = tag[0] == "arc"
        pt = _edge_point(m, k, V, pin, env, load, energy, delay=energy, leak=cd["leak"])
        vec = tuple(sorted(env.items()))
        if energy:
            _, a, b, fsense = tag
            arc = cd["arcs"].setdefault((pin, oname), {})
            arc.setdefault(vec, {"function_sense": fsense, "points": {}})["points"][(a, b)] = pt
        else:
            _, side, declared = tag
            mc = cd["maxcap"].setdefault(oname, {"declared": declared, "declared_load": None, "over_load": None,
                                                 "declared_worst": None, "over_worst": None, "errors": []})
            mc[f"{side}_load"] = load
            if "error" in pt:
                mc["errors"].append(f"{pin} {dict(env)} slew {slew}: {pt['error']}")
                continue
            w = max(pt.get("rise_transition", 0.0), pt.get("fall_transition", 0.0))
            if mc[f"{side}_worst"] is None or w > mc[f"{side}_worst"][0]:
                mc[f"{side}_worst"] = (w, f"{pin}->{oname} side {dict(env)} slew {slew}")


def simulate(corner_key: str, liberty: Path | None = None, parts=("tables", "max_capacitance"),
             only_cells=None, models: str = "cut") -> dict:
    """Simulate the points of the Liberty's tables (axes taken from `liberty`) and its
    max_capacitance claims (loads taken from `liberty`); `parts` and `only_cells` narrow it.
    One ngspice process per cell (its models loaded once), each in a run folder of its own."""
    c = spec_corner(corner_key)
    L = libparse.parse(liberty or paths.liberty(c["name"]))
    part = "" if set(parts) == {"tables", "max_capacitance"} else "_" + "_".join(parts)
    out: dict = {"corner": c["key"], "V": float(c["voltage"]), "cells": {}, "slew_errors": [], "parts": tuple(parts)}
    for cell in _cells(L):
        if only_cells is not None and cell["name"] not in only_cells:
            continue
        s = _cell_session(c, cell, parts, paths.run_dir("bench", f"{c['name']}{part}_{models}_{cell['name']}"), models)
        _collect(out, s, s.execute())
    return out


def transients(corner_key: str, liberty: Path | None = None, parts=("tables", "max_capacitance"),
               only_cells=None) -> dict[str, int]:
    """The transients simulate() runs per cell, counted from its own sessions' scripts
    (nothing simulated; the extracted netlists must exist)."""
    c = spec_corner(corner_key)
    L = libparse.parse(liberty or paths.liberty(c["name"]))
    out = {}
    for cell in _cells(L):
        if only_cells is not None and cell["name"] not in only_cells:
            continue
        s = _cell_session(c, cell, parts, paths.run_dir("bench", f"{c['name']}_count_{cell['name']}"), "full")
        out[cell["name"]] = sum(1 for x in s.ctl if x.startswith("tran "))
    return out


def _edge_point(m: dict, k: int, V: float, pin: str, env: dict, load: float, energy: bool, delay: bool,
                leak: dict | None = None) -> dict:
    """Run k's figures from the meas values m: per edge the output's transition (delay: its
    delay from the input; energy: its energy, with `leak` the session's leakage per state),
    and the timing sense; {"error": why} where the output did not switch or settle."""
    W = WINDOW_NS * 1e-9
    pt: dict = {}
    senses = []
    for e in (1, 2):
        ya, yb = m[f"y{k}_{e}a"], m[f"y{k}_{e}b"]
        if abs(yb - ya) < V / 2:
            pt["error"] = f"output did not switch on edge {e} ({ya:.3f} -> {yb:.3f} V)"
            break
        if energy and min(abs(yb), abs(yb - V)) > SETTLE_FRAC * V:
            pt["error"] = f"output not settled at the end of window {e} ({yb:.5f} V)"
            break
        dout = "r" if yb > ya else "f"
        senses.append(dout)
        word = "rise" if dout == "r" else "fall"
        tr = m.get(f"t{k}_{e}{dout}")
        if tr is None:
            pt["error"] = f"no {word} transition measured on edge {e}"
            break
        pt[f"{word}_transition"] = tr * 1e9
        if energy:
            state = dict(env, **{pin: 1 if e == 1 else 0})
            i_leak = leak[tuple(sorted(state.items()))] / V * 1e-9     # A
            en = -m[f"q{k}_{e}"] * V - V * i_leak * W
            if dout == "r":
                en -= load * 1e-12 * V * V              # the load's charge: I, the internal energy
            pt[f"{word}_internal"] = en * 1e12
            pt["load"] = load
        if delay:
            pt[f"cell_{word}"] = m[f"d{k}_{e}{dout}"] * 1e9
    if len(senses) == 2:
        pt["timing_sense"] = {("f", "r"): "negative_unate", ("r", "f"): "positive_unate"}.get(
            tuple(senses), "non_unate")
    return pt


def merge(sim: dict, other: dict) -> dict:
    """`sim` with the parts simulated in `other` taking their place."""
    out = {**sim, "cells": {}}
    for cell, cd in sim["cells"].items():
        od = other["cells"].get(cell, {})
        out["cells"][cell] = {k: (od[k] if k in od and od[k] else v) for k, v in cd.items()}
    return out


# ----------------------------------------------------------------------------- compare
def _rel(lib_v, sim_v, floor=0.0):
    return abs(lib_v - sim_v) / max(abs(sim_v), floor, 1e-30)



def _row_adder(rows: list, cname: str, sim: dict):
    """rows gets a Row per input ramp that missed its index_1 value (always a failure), and
    add(cell, entry, where, lib value, simulated value, tol, floor) appends one comparison."""
    for cs, where, slew, got in sim["slew_errors"]:
        rows.append(Row(cname, cs, "input_ramp", f"inst {where} {slew} ns", slew, got, False))

    def add(cell, entry, where, lv, sv, tol, floor=0.0):
        err = _rel(lv, sv, floor)
        rows.append(Row(cname, cell, entry, where, round(lv, 9), round(sv, 9), err <= tol, err))
    return add

def compare(sim: dict, liberty: Path, tt_liberty: Path | None = None, only_cells=None) -> list[Row]:
    """Every entry of the Liberty's cells (those of `only_cells`, if given) against `sim`; the
    footprints of the whole library (read from the Liberty alone) in every call."""
    c = spec_corner(sim["corner"])
    cname = c["key"]
    L = libparse.parse(liberty)
    tt = next(k for k in corner_keys() if spec_corner(k)["key"] == "tt")
    if tt_liberty is None:
        tt_liberty = liberty if cname == "tt" else paths.liberty(spec_corner(tt)["name"])
    tt_caps = max_caps(libparse.parse(tt_liberty))
    Ls = spec()["liberty"]
    lim = float(Ls["default_max_transition"])
    rows: list[Row] = []

    add = _row_adder(rows, cname, sim)
    rows += footprint_rows(L, cname)
    for cell in _cells(L):
        name = cell["name"]
        if only_cells is not None and name not in only_cells:
            continue
        sd = sim["cells"].get(name)
        if sd is None:
            rows.append(Row(cname, name, "cell", "", "in Liberty", "not simulated", False))
            continue
        outs_all = _pins(cell, "output")
        ins_all = [p["name"] for p in _pins(cell, "input")]
        p_in = _input_power_rows(add, rows, cname, name, cell, sd)
        for p in _pins(cell, "input"):
            pn = p["name"]
            mt = p["attr"].get("max_transition")
            rows.append(Row(cname, name, "max_transition", f"{pn}: = default_max_transition", mt, lim,
                            mt is not None and abs(float(mt) - lim) <= 1e-12))
            simc = sd["cap"][pn]
            add(name, "rise_capacitance", pn, float(p["attr"]["rise_capacitance"]), simc["rise"], TOL["rise_capacitance"])
            add(name, "fall_capacitance", pn, float(p["attr"]["fall_capacitance"]), simc["fall"], TOL["fall_capacitance"])
            add(name, "capacitance", pn, float(p["attr"]["capacitance"]), (simc["rise"] + simc["fall"]) / 2,
                TOL["capacitance"])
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
            lib_max = float(o["attr"].get("max_capacitance", "nan"))
            _max_capacitance_rows(rows, cname, name, o, lib_max, tt_caps.get((name, on)), sd["maxcap"].get(on), lim)
            _max_transition_rows(rows, cname, name, o, lib_max, sd["maxcap"].get(on), lim)
            timings = libparse.kids(o, "timing")
            powers = libparse.kids(o, "internal_power")
            ins = [p["name"] for p in _pins(cell, "input")]
            for pin in ins:
                if pin not in _related(o) and any(True for _ in _sensitizing(ins, o["attr"]["function"], pin)):
                    rows.append(Row(cname, name, "timing_sense", f"{pin}->{on}", "no timing group",
                                    "the function depends on the pin", False))
            for pin in _related(o):
                vecs = sd["arcs"].get((pin, on), {})
                where0 = f"{pin}->{on}"
                # senses: the Liberty's groups for this pin against the simulation
                groups = [t for t in timings if t["attr"].get("related_pin") == pin]
                declared = sorted(t["attr"].get("timing_sense", "") for t in groups)
                sim_sense = {}
                bad_vec = []
                for vec, v in vecs.items():
                    ss = {pt.get("timing_sense") for pt in v["points"].values()}
                    s1 = ss.pop() if len(ss) == 1 else "mixed"
                    sim_sense[vec] = s1
                    if s1 != v["function_sense"]:
                        bad_vec.append(f"{dict(vec)}: sim {s1}, function {v['function_sense']}")
                simulated = sorted(set(sim_sense.values()))
                rows.append(Row(cname, name, "timing_sense", where0, "/".join(declared),
                                "/".join(simulated) + (f" ({'; '.join(bad_vec)})" if bad_vec else ""),
                                declared == simulated and not bad_vec))
                for t in groups:
                    sense = t["attr"].get("timing_sense")
                    mine = [v["points"] for vec, v in sorted(vecs.items()) if sim_sense[vec] == sense]
                    if not mine:
                        rows.append(Row(cname, name, "timing_sense", f"{where0} {sense} group", sense,
                                        "no side input of this sense", False))
                        continue
                    _timing_rows(add, rows, cname, name, f"{where0} {sense}", t, mine, POINTS)
                pw = [g for g in powers if g["attr"].get("related_pin") == pin]
                if len(pw) != 1:
                    rows.append(Row(cname, name, "rise_power", f"{where0} internal_power groups", len(pw), 1, False))
                    continue
                for (a, b) in POINTS:
                    where = f"{where0} [{a},{b}]"
                    pts = [(vec, v["function_sense"], v["points"][(a, b)]) for vec, v in sorted(vecs.items())]
                    if any("error" in p for _, _, p in pts) or not pts:
                        continue
                    for q in ("rise_power", "fall_power"):
                        tab = libparse.table(libparse.kid(pw[0], q))
                        floor = max(ENERGY_FLOOR_PJ, ENERGY_FLOOR_FRAC * max(abs(v) for r in tab["v"] for v in r))
                        shares = [share(p, q, sense, len(switched(outs_all, ins_all, pin, dict(vec))),
                                        p_in.get(pin, {}).get(a), V=sim["V"]) for vec, sense, p in pts]
                        add(name, q, where, tab["v"][a][b], sum(shares) / len(shares), TOL[q], floor)
    return rows


def share(pt: dict, q: str, sense: str, k: int, p_in: dict | None, V: float) -> float:
    """One vector's figure of an output's internal_power table `q` (rise_power: the output's
    rise): (I - P_in) / k +- C_load*V^2/2, P_in that of the input's direction (0 without one)."""
    word = q.split("_")[0]
    half = 0.5 * pt["load"] * V * V                     # pJ (pF * V^2)
    in_word = word if sense == "positive_unate" else {"rise": "fall", "fall": "rise"}[word]
    e_in = p_in[in_word] if p_in else 0.0
    return (pt[f"{word}_internal"] - e_in) / k + (half if word == "rise" else -half)


def _input_power_rows(add, rows, cname, name, cell, sd) -> dict:
    """Each input pin's internal_power against the mean over its quiet vectors at the
    index_1 positions of POINTS; {pin: {index_1 position: {"rise": pJ, "fall": pJ}}} (the
    simulated means, which the output shares take out)."""
    out: dict = {}
    o0 = _pins(cell, "output")[0]
    i1_out = libparse.table(libparse.kid(libparse.kids(o0, "timing")[0], "cell_rise"))["i1"]
    for p in _pins(cell, "input"):
        pn = p["name"]
        sim = sd.get("quiet", {}).get(pn, {})
        groups = libparse.kids(p, "internal_power")
        if not sim:
            rows.append(Row(cname, name, "input_power", f"{pn}: no change of it is quiet", len(groups), 0,
                            not groups))
            continue
        bad = [f"{dict(vec)} [{a}]: {pt['error']}" for (vec, a), pt in sorted(sim.items()) if "error" in pt]
        if bad:
            rows.append(Row(cname, name, "simulation", f"{pn} quiet changes", "", "; ".join(bad[:3]), False))
            continue
        pos = sorted({a for _, a in sim})
        out[pn] = {a: {w: sum(pt[w] for (v, b), pt in sim.items() if b == a) /
                       sum(1 for (v, b) in sim if b == a) for w in ("rise", "fall")} for a in pos}
        rows.append(Row(cname, name, "input_power", f"{pn}: internal_power groups", len(groups), 1,
                        len(groups) == 1))
        if len(groups) != 1:
            continue
        for q in ("rise_power", "fall_power"):
            t = libparse.kid(groups[0], q)
            vals = libparse.floats(t["cplx"]["values"][0][0])
            i1 = libparse.floats(t["cplx"]["index_1"][0][0])
            ok = "index_2" not in t["cplx"] and len(t["cplx"]["values"][0]) == 1 and i1 == i1_out
            rows.append(Row(cname, name, "input_power", f"{pn} {q}: one row over the outputs' index_1",
                            f"{len(t['cplx']['values'][0])} x {len(vals)}, index_1 {i1}", f"1 x {len(i1_out)}", ok))
            if not ok:
                continue
            floor = INPUT_ENERGY_FLOOR_PJ
            for a in pos:
                add(name, q, f"{pn} input [{a}]", vals[a], out[pn][a][q.split("_")[0]], TOL[q], floor)
    return out


def _timing_rows(add, rows, cname, name, where0, t, mine, points) -> None:
    """Rows of one timing group `t` at `points`: each table against the worst (max) over the
    simulated side vectors `mine` (their points) of the group's sense."""
    for (a, b) in points:
        where = f"{where0} [{a},{b}]"
        pts = [p[(a, b)] for p in mine]
        err = [p["error"] for p in pts if "error" in p]
        if err:
            rows.append(Row(cname, name, "simulation", where, "", "; ".join(err), False))
            continue
        for q in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            tab = libparse.table(libparse.kid(t, q))
            add(name, q, where, tab["v"][a][b], max(p[q] for p in pts), TOL[q])


def _max_capacitance_rows(rows, cname, name, o, lib_max, tt_max, mc, lim):
    on = o["name"]
    # every table of the pin ends at max(this corner, tt)
    want = max(lib_max, tt_max) if tt_max is not None else float("nan")
    ends = set()
    for g in libparse.kids(o, "timing") + libparse.kids(o, "internal_power"):
        for t in g["kids"]:
            if "index_2" in t["cplx"]:
                ends.add(libparse.table(t)["i2"][-1])
    rows.append(Row(cname, name, "max_capacitance", f"{on}: last index_2 = max(corner, tt) max_capacitance",
                    sorted(ends), want, bool(ends) and all(abs(e - want) <= 1e-9 for e in ends)))
    if mc is None:
        rows.append(Row(cname, name, "max_capacitance", f"{on}: transitions", lib_max, "not simulated", False))
        return
    if abs(mc["declared"] - lib_max) > 1e-12:
        rows.append(Row(cname, name, "max_capacitance", f"{on}: transitions", lib_max,
                        f"simulated at {mc['declared']} pF (re-simulate this Liberty)", False))
        return
    if mc["errors"]:
        rows.append(Row(cname, name, "simulation", f"{on} max_capacitance", "", "; ".join(mc["errors"][:3]), False))
        return
    w, where = mc["declared_worst"]
    rows.append(Row(cname, name, "max_capacitance", f"{on}: worst transition at the declared load <= {lim} ns",
                    lib_max, f"{w:.6f} ns ({where})", w <= lim * (1 + MAXCAP_TOL)))
    w, where = mc["over_worst"]
    rows.append(Row(cname, name, "max_capacitance",
                    f"{on}: worst transition at {MAXCAP_OVER} x the declared load > {lim} ns",
                    round(mc["over_load"], 9), f"{w:.6f} ns ({where})", w > lim))


def _max_transition_rows(rows, cname, name, o, lib_max, mc, lim):
    """An output's max_transition: the worst transition simulated at its max_capacitance."""
    on = o["name"]
    mt = o["attr"].get("max_transition")
    if mt is None:
        rows.append(Row(cname, name, "max_transition", f"{on}: declared", None, "missing", False))
        return
    mt = float(mt)
    rows.append(Row(cname, name, "max_transition", f"{on}: <= default_max_transition", mt, lim, mt <= lim))
    if mc is None or abs(mc["declared"] - lib_max) > 1e-12 or mc["errors"] \
            or mc["declared_worst"] is None or mc["over_worst"] is None:
        rows.append(Row(cname, name, "max_transition", f"{on}: transitions", mt,
                        "not simulated at the declared max_capacitance", False))
        return
    w, where = mc["declared_worst"]
    err = _rel(mt, w)
    rows.append(Row(cname, name, "max_transition", f"{on}: = worst transition at max_capacitance {lib_max} pF",
                    mt, f"{w:.6f} ns ({where})", err <= MAXTR_TOL, err))
    w, where = mc["over_worst"]
    rows.append(Row(cname, name, "max_transition", f"{on}: passed at {MAXCAP_OVER} x max_capacitance",
                    mt, f"{w:.6f} ns ({where})", w > mt))


def function_of(cell: dict) -> tuple:
    """A cell's function as the bench reads it: its input pins (sorted) and per output pin
    the truth table over them."""
    ins = sorted(p["name"] for p in _pins(cell, "input"))
    outs = []
    for o in sorted(_pins(cell, "output"), key=lambda o: o["name"]):
        tt = tuple(libparse.eval_function(o["attr"].get("function", "0"), dict(zip(ins, bits)))
                   for bits in itertools.product((0, 1), repeat=len(ins)))
        outs.append((o["name"], tt))
    return tuple(ins), tuple(outs)


def footprint_rows(L: dict, cname: str) -> list[Row]:
    """cell_footprint: present on every cell, one per function, shared within a function."""
    rows = []
    cells = _cells(L)
    fp = {c["name"]: c["attr"].get("cell_footprint") for c in cells}
    fn = {c["name"]: function_of(c) for c in cells}
    for c in cells:
        n = c["name"]
        rows.append(Row(cname, n, "cell_footprint", "declared", fp[n], "a footprint", bool(fp[n])))
    for a, b in itertools.combinations(sorted(fp), 2):
        if fn[a] == fn[b]:
            rows.append(Row(cname, f"{a}/{b}", "cell_footprint", "one function: the same footprint",
                            f"{fp[a]} / {fp[b]}", "equal", fp[a] == fp[b]))
        else:
            rows.append(Row(cname, f"{a}/{b}", "cell_footprint", "different functions: different footprints",
                            f"{fp[a]} / {fp[b]}", "different", fp[a] != fp[b]))
    return rows


# ----------------------------------------------------------------------------- named arcs
@dataclass(frozen=True)
class Arc:
    """One timing group of a cell (output pin, related pin, timing_sense) and the (index_1,
    index_2) positions of its tables to check."""
    cell: str
    output: str
    related_pin: str
    sense: str
    points: tuple = tuple(POINTS)


def _group(L: dict, arc: Arc) -> dict | None:
    """The Liberty's timing group named by `arc` (None if it has not exactly one)."""
    for cell in _cells(L):
        for o in (_pins(cell, "output") if cell["name"] == arc.cell else []):
            if o["name"] == arc.output:
                hit = [t for t in libparse.kids(o, "timing") if t["attr"].get("related_pin") == arc.related_pin
                       and t["attr"].get("timing_sense") == arc.sense]
                return hit[0] if len(hit) == 1 else None
    return None


def simulate_arcs(corner_key: str, liberty: Path, arcs: list[Arc]) -> dict:
    """Only the named timing groups at their named points (axes from `liberty`): each group's
    sensitizing side vectors of its sense (from the Liberty's function string), delays and
    transitions measured as simulate() measures them.  Every named cell goes into one circuit
    and one ngspice session, so the models load once; in each transient every cell runs one
    of its own points side by side (edge_step)."""
    c = spec_corner(corner_key)
    V = float(c["voltage"])
    L = libparse.parse(liberty)
    run = paths.run_dir("bench", c["name"] + "_arcs")
    s = _Session(c["key"], run)
    cells: dict[str, tuple] = {}
    runs: dict[str, list] = {}
    for arc in dict.fromkeys(arcs):
        cell = next((x for x in _cells(L) if x["name"] == arc.cell), None)
        t = _group(L, arc)
        if cell is None or t is None:
            raise ValueError(f"{liberty}: no timing group {arc.related_pin}->{arc.output} {arc.sense} in {arc.cell}")
        ins = [p["name"] for p in _pins(cell, "input")]
        outs = _pins(cell, "output")
        o = next(x for x in outs if x["name"] == arc.output)
        tab = libparse.table(libparse.kid(t, "cell_rise"))
        bad = [pt for pt in arc.points if not (0 <= pt[0] < len(tab["i1"]) and 0 <= pt[1] < len(tab["i2"]))]
        if bad:
            raise ValueError(f"{arc}: points {bad} outside the {len(tab['i1'])} x {len(tab['i2'])} tables")
        cells.setdefault(arc.cell, (arc.cell, ins, [x["name"] for x in outs]))
        for env, fsense in _sensitizing(ins, o["attr"]["function"], arc.related_pin):
            if fsense == arc.sense:
                for (a, b) in arc.points:
                    runs.setdefault(arc.cell, []).append((("arc", a, b, fsense), arc.cell, arc.related_pin,
                                                          arc.output, env, tab["i1"][a], tab["i2"][b]))
    s.circuits(list(cells.values()))
    for step in itertools.zip_longest(*runs.values()):
        s.edge_step([r for r in step if r is not None])
    m = s.execute()
    out: dict = {"corner": c["key"], "V": V, "cells": {}, "slew_errors": [], "parts": ("arcs",)}
    for tag, k, cell, pin, oname, env, slew, load in s.plan:
        cd = out["cells"].setdefault(cell, {"arcs": {}, "cap": {}, "leak": {}, "maxcap": {}})
        for sm in ("sr", "sf"):
            got = m.get(f"{sm}{k}")
            if got is None or abs(got * 1e9 - slew) > INPUT_SLEW_TOL * slew:
                out["slew_errors"].append((cell, k, sm, slew, got))
        pt = _edge_point(m, k, V, pin, env, load, energy=False, delay=True)
        _, a, b, fsense = tag
        arc = cd["arcs"].setdefault((pin, oname), {})
        arc.setdefault(tuple(sorted(env.items())), {"function_sense": fsense, "points": {}})["points"][(a, b)] = pt
    return out


def compare_arcs(sim: dict, liberty: Path, arcs: list[Arc]) -> list[Row]:
    """The named groups of `liberty` against simulate_arcs(): per group its sense (every side
    vector of it must simulate that sense) and, at its points, cell_rise, cell_fall,
    rise_transition and fall_transition against the worst over its side vectors, at TOL."""
    cname = spec_corner(sim["corner"])["key"]
    L = libparse.parse(liberty)
    rows: list[Row] = []

    add = _row_adder(rows, cname, sim)
    for arc in dict.fromkeys(arcs):
        where0 = f"{arc.related_pin}->{arc.output} {arc.sense}"
        t = _group(L, arc)
        vecs = {vec: v for vec, v in sim["cells"].get(arc.cell, {}).get("arcs", {}).get(
            (arc.related_pin, arc.output), {}).items() if v["function_sense"] == arc.sense}
        if t is None or not vecs or any(pt not in v["points"] for v in vecs.values() for pt in arc.points):
            rows.append(Row(cname, arc.cell, "timing_sense", f"{where0} group",
                            "in Liberty" if t is not None else "no such group",
                            "simulated" if vecs else "not simulated", False))
            continue
        bad = []
        for vec, v in sorted(vecs.items()):
            got = {v["points"][pt].get("timing_sense") for pt in arc.points}
            if got != {arc.sense}:
                bad.append(f"{dict(vec)}: sim {'/'.join(sorted(map(str, got)))}")
        rows.append(Row(cname, arc.cell, "timing_sense", f"{where0} group", arc.sense,
                        "; ".join(bad) or arc.sense, not bad))
        _timing_rows(add, rows, cname, arc.cell, where0, t, [v["points"] for _, v in sorted(vecs.items())],
                     arc.points)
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
