"""Functional check of extracted netlists: every cell, all input vectors, one ngspice
session per corner (spec corners.functional_check: tt and ss).

Each cell gets one instance of its C-only extracted netlist (build/ext/<corner>/<cell>.spice,
instantiated by port name) with every output loaded by characterization.compare_loads[-1].
The inputs walk through all 2^n vectors in binary order, one vector per STEP_NS, through
ramps of characterization.compare_input_transition. Each output is sampled at the end of
its vector's step and must be within LEVEL_FRAC of the rail the Liberty function
(cells.get(name).outputs, e.g. "!A") gives for that vector.
"""
from __future__ import annotations

import argparse
import itertools
import sys
from dataclasses import dataclass
from pathlib import Path

from .. import cells, paths
from ..errors import BadInput, ViafingerError, guarded
from ..spec import corner as spec_corner
from ..spec import spec
from ..views import liberty as lib
from . import models

STEP_NS = 5.0        # time per input vector
LEVEL_FRAC = 0.1     # output within 10 % of the expected rail
TSTEP_PS = 10.0
RELTOL = 1e-4


@dataclass
class Sample:
    corner: str
    cell: str
    vector: dict
    output: str
    expected: int
    volts: float
    ok: bool

    def __str__(self):
        vec = " ".join(f"{p}={v}" for p, v in self.vector.items())
        return (f"{'ok  ' if self.ok else 'FAIL'} {self.corner} {self.cell} {vec}: {self.output}="
                f"{self.volts:.3f} V, expected {self.expected}")


def functional_corners() -> list[str]:
    return list(spec()["corners"]["functional_check"])


def check_corner(corner_key: str, names: list[str] | None = None,
                 netlists: dict[str, Path] | None = None) -> list[Sample]:
    """Simulate and check; `netlists` overrides a cell's netlist path (used by the
    failing cases in tests/cases/function)."""
    c = spec_corner(corner_key)
    names = list(names or cells.names())
    defs = {n: cells.get(n) for n in names}
    netlists = netlists or {}
    subs = {n: models.read_subckt(netlists.get(n, paths.extracted(n, c["key"])), n) for n in names}
    V = float(c["voltage"])
    ch = spec()["characterization"]
    slew = float(ch["compare_input_transition"])
    load = float(ch["compare_loads"][-1])
    r = slew / 0.6
    run = paths.run_dir("func", c["name"])
    for f in ("op.raw", "tran.raw"):
        (run / f).unlink(missing_ok=True)
    lines = [f"* viafinger functional check {c['name']}", f'.include "{models.model_lib(c["key"])}"']
    for n in names:
        (run / f"{n}.sub").write_text(subs[n].text)
        lines.append(f'.include "{n}.sub"')
    lines += [f".temp {c['temperature']}", f".options reltol={RELTOL} method=gear", f"Vdd vdd 0 {V}"]
    plan = []
    t_end = 0.0
    save = []
    for idx, n in enumerate(names):
        cd = defs[n]
        vectors = list(itertools.product((0, 1), repeat=len(cd.inputs)))
        t_end = max(t_end, STEP_NS * len(vectors))
        conn = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}
        for j, p in enumerate(cd.inputs):
            node = f"f{idx}_{p}"
            conn[p] = node
            pts = [(0.0, vectors[0][j] * V)]
            for m in range(1, len(vectors)):
                t0 = m * STEP_NS
                pts += [(t0, vectors[m - 1][j] * V), (t0 + r, vectors[m][j] * V)]
            lines.append(f"V{node} {node} 0 PWL(" + " ".join(f"{t:.9g}n {v:.9g}" for t, v in pts) + ")")
        for o in cd.outputs:
            node = f"f{idx}_{o}"
            conn[o] = node
            lines.append(f"C{node} {node} 0 {load}p")
            save.append(f"v({node})")
        lines.append(models.instance(subs[n], f"X{idx}", conn))
        plan.append((idx, n, vectors))
    lines += [".control", "set num_threads=1", "set filetype=binary", "save " + " ".join(save),
              f"tran {TSTEP_PS}p {t_end}n", "write tran.raw", "quit", ".endc", ".end"]
    deck = run / "func.sp"
    deck.write_text("\n".join(lines) + "\n")
    models.run_ngspice(deck, run / "ngspice.log")
    tr = models.read_raw(run / "tran.raw")
    t = tr["time"]
    out: list[Sample] = []
    for idx, n, vectors in plan:
        cd = defs[n]
        for o, func in cd.outputs.items():
            ast = lib.parse_function(func)
            v = tr[f"v(f{idx}_{o})".lower()]
            for m, vec in enumerate(vectors):
                env = dict(zip(cd.inputs, vec))
                want = lib.evaluate(ast, env)
                when = (m + 1) * STEP_NS * 1e-9 * (1 - 1e-6)
                k = min(range(len(t)), key=lambda q: abs(t[q] - when))
                got = v[k]
                ok = abs(got - want * V) <= LEVEL_FRAC * V
                out.append(Sample(c["key"], n, env, o, want, got, ok))
    return out


def check(corners: list[str] | None = None, names: list[str] | None = None) -> list[Sample]:
    keys = [spec_corner(k)["key"] for k in (corners or functional_corners())]
    for n in names or []:
        cells.get(n)
    res = []
    for k in keys:
        res += check_corner(k, names)
    return res


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m viafinger.char.functional")
    ap.add_argument("--cell", action="append")
    ap.add_argument("--corner", action="append")
    a = ap.parse_args(argv)
    res, code = guarded(lambda: check(a.corner, a.cell))
    if code:
        return code
    for s in res:
        print(s)
    bad = [s for s in res if not s.ok]
    print(f"{len(res) - len(bad)}/{len(res)} samples ok")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
