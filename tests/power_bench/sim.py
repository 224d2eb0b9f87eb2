"""The simulation side: a cell's netlist driven by a sequence of input changes in one
ngspice transient; the energy drawn from VPWR (VPWR and VPB on one source) is the integral
of V x I over the whole run, by the trapezoid rule on the points ngspice wrote (wrdata).

Deck (one ngspice process per cell and corner, `set num_threads=1`, OMP_NUM_THREADS=1):
the corner's small model library (viafinger.char.models.model_lib, the one the report bench
uses), the subcircuit read from the netlist by this file's reader and instantiated by port
name, one PWL source per input (linear ramps, 20-80 % = the sequence's input transition),
one capacitor per output (the comparison load), the corner's temperature and OPTIONS.
After the run every output must sit within SETTLE_FRAC x V of the level the cell's function
gives at the end of each interval (the events are spaced so each settles): a cell that does
not settle, or computes another function, is an error, as is ngspice failing, a missing or
garbled netlist.
"""
from __future__ import annotations

import os
import re
import subprocess
from pathlib import Path

from . import sequence

OPTIONS = "method=gear reltol=1e-4 abstol=1e-13 vntol=1e-7 chgtol=1e-17"
TSTEP_PS = 5.0
TMAX_PS = 100.0      # the largest step (quiet stretches); the PWL corners are breakpoints
SETTLE_FRAC = 0.01


class NetlistError(Exception):
    """A netlist this check cannot use: missing, garbled, or without the cell's subcircuit."""


def report_bench():
    """tests/report_bench/bench.py, loaded once (its netlist reader and the kit cells' extraction)."""
    import importlib.util
    import sys
    name = "power_bench_report_bench"
    if name not in sys.modules:
        sp = importlib.util.spec_from_file_location(name, Path(__file__).resolve().parent.parent / "report_bench"
                                                    / "bench.py")
        mod = importlib.util.module_from_spec(sp)
        sys.modules[name] = mod
        sp.loader.exec_module(mod)
    return sys.modules[name]


def read_subckt(path: Path, name: str) -> tuple[list[str], str]:
    """(ports, text) of `.subckt name` in a SPICE file, read by the report bench's reader
    (continuation lines joined); a missing file, no complete subcircuit (no .ends, or another
    .subckt before it) or one without a device (X or M card) is a NetlistError."""
    path = Path(path)
    if not path.exists():
        raise NetlistError(f"{path}: no such netlist")
    try:
        ports, text = report_bench().read_sub(path, name)
    except AssertionError as e:
        raise NetlistError(str(e)) from None
    body = [ln.split() for ln in text.splitlines()[1:-1] if ln.split()]
    if any(t[0].lower() == ".subckt" for t in body):
        raise NetlistError(f"{path}: no complete .subckt {name} (another .subckt before its .ends)")
    if not any(t[0][:1] in "xXmM" for t in body):
        raise NetlistError(f"{path}: .subckt {name} has no device")
    return ports, text


def _pwl(times_levels: list[tuple[float, float]]) -> str:
    return "PWL(" + " ".join(f"{t:.6f}n {v:.6g}" for t, v in times_levels) + ")"


def simulate(*, cell: str, netlist: Path, model_lib: Path, corner: dict, seq: sequence.Sequence,
             outputs: dict[str, str], run: Path) -> dict:
    """Run the sequence; return {"energy": J from VPWR over [0, seq.t_end], "per_event": [J
    of each interval], "levels": final output levels per interval, "cpu": ngspice's CPU s}."""
    ports, sub = read_subckt(netlist, cell)
    V = float(corner["voltage"])
    conn = {"VPWR": "vd", "VPB": "vd", "VGND": "0", "VNB": "0", "VSUBS": "0"}
    conn.update({p: f"a_{p}" for p in seq.inputs})
    conn.update({o: f"y_{o}" for o in outputs})
    missing = [p for p in ports if p not in conn]
    if missing:
        raise NetlistError(f"{netlist}: ports {missing} of {cell} unknown to the check")
    if set(seq.inputs) - set(ports) or set(outputs) - set(ports):
        raise NetlistError(f"{netlist}: {cell} lacks pins {sorted((set(seq.inputs) | set(outputs)) - set(ports))}")
    run.mkdir(parents=True, exist_ok=True)
    lines = [f"* power e2e {cell} {corner['name']}: {len(seq.events)} events, every {seq.interval} ns",
             f'.include "{model_lib}"', sub, f".temp {corner['temperature']}", f".options {OPTIONS}",
             f"Vd vd 0 {V}"]
    for p in seq.inputs:
        lines.append(f"Va_{p} a_{p} 0 {_pwl(seq.waveform(p, V))}")
    for o in outputs:
        lines.append(f"CL_{o} y_{o} 0 {seq.load!r}p")
    lines.append(f"XC {' '.join(conn[p] for p in ports)} {cell}")
    data = run / "wave.txt"
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
              f"tran {TSTEP_PS}p {seq.t_end}n 0 {TMAX_PS}p",
              f"wrdata {data.name} i(vd) " + " ".join(f"v(y_{o})" for o in outputs),
              "quit", ".endc", ".end"]
    deck = run / "power.sp"
    deck.write_text("\n".join(lines) + "\n")
    data.unlink(missing_ok=True)
    import resource
    ru0 = resource.getrusage(resource.RUSAGE_CHILDREN)
    r = subprocess.run(["ngspice", "-b", deck.name], cwd=run, capture_output=True, text=True,
                       env=dict(os.environ, OMP_NUM_THREADS="1"), stdin=subprocess.DEVNULL)
    ru1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (ru1.ru_utime + ru1.ru_stime) - (ru0.ru_utime + ru0.ru_stime)      # ngspice's CPU s
    log = r.stdout + "\n" + r.stderr
    (run / "power.log").write_text(log)
    if r.returncode != 0 or re.search(r"aborted|timestep too small|singular matrix|\berror\b", log, re.I):
        raise RuntimeError(f"ngspice failed on {deck} (exit {r.returncode}); see {run}/power.log")
    if not data.exists():
        raise RuntimeError(f"ngspice wrote no {data}; see {run}/power.log")
    rows = [list(map(float, ln.split())) for ln in data.read_text().splitlines()[1:] if ln.strip()]
    t = [x[0] * 1e9 for x in rows]           # ns
    i = [x[1] for x in rows]                 # A, into the source's + terminal
    outs = {o: [x[2 + k] for x in rows] for k, o in enumerate(outputs)}
    if abs(t[-1] - seq.t_end) > 1e-6:
        raise RuntimeError(f"transient ended at {t[-1]} ns, not {seq.t_end}; see {run}/power.log")
    # energy per interval [bounds[k], bounds[k+1]]: trapezoid, split at the bounds by interpolation
    bounds = seq.bounds()
    per, k, acc = [], 0, 0.0
    levels = []
    for n in range(1, len(t)):
        t0, t1, i0, i1 = t[n - 1], t[n], i[n - 1], i[n]
        while k + 1 < len(bounds) and t1 >= bounds[k + 1] - 1e-12:
            tb = bounds[k + 1]
            ib = i0 + (i1 - i0) * ((tb - t0) / (t1 - t0) if t1 > t0 else 0.0)
            acc += 0.5 * (i0 + ib) * (tb - t0)
            per.append(-V * acc * 1e-9)
            lv = {}
            for o, v in outs.items():
                lv[o] = v[n - 1] + (v[n] - v[n - 1]) * ((tb - t0) / (t1 - t0) if t1 > t0 else 0.0)
            levels.append(lv)
            acc, t0, i0, k = 0.0, tb, ib, k + 1
        acc += 0.5 * (i0 + i1) * (t1 - t0)
    if len(per) != len(bounds) - 1:
        raise RuntimeError(f"{len(per)} intervals integrated, {len(bounds) - 1} expected")
    # every output settled at the level of the function at the end of every interval
    from . import liberty
    bad = []
    for k, st in enumerate(seq.states()):
        for o, f in outputs.items():
            want = V * liberty.evaluate(f, st)
            if abs(levels[k][o] - want) > SETTLE_FRAC * V:
                bad.append((k, o, round(levels[k][o], 4), want))
    if bad:
        raise RuntimeError(f"{cell}: outputs not settled at the function's level at {len(bad)} interval ends, "
                           f"e.g. {bad[:3]} (interval, output, volts, expected); see {run}")
    return {"energy": sum(per), "per_event": per, "cpu": cpu, "points": len(t)}
