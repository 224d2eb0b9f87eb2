"""The Verilog models: up to date, specify delays = tt Liberty interpolation, and an Icarus
simulation of every cell over all input vectors (with and without USE_POWER_PINS)."""
import itertools
import importlib
import importlib.util
import re
import sys
import subprocess
from pathlib import Path

import pytest

import benchload

from viafinger import cells, paths
from viafinger.spec import corner, spec
from viafinger.views import verilog


_, libparse = benchload.load()       # the bench's own Liberty reader and function evaluator


def _interp(t, x, y):
    """Bilinear interpolation written here again (not the views code)."""
    def bracket(axis, v):
        for k in range(len(axis) - 1):
            if v <= axis[k + 1] or k == len(axis) - 2:
                return k, (v - axis[k]) / (axis[k + 1] - axis[k])
    i, u = bracket(t["i1"], x)
    j, w = bracket(t["i2"], y)
    v = t["v"]
    return (v[i][j] * (1 - u) * (1 - w) + v[i + 1][j] * u * (1 - w)
            + v[i][j + 1] * (1 - u) * w + v[i + 1][j + 1] * u * w)


def _specify(text):
    """{(cell, pin, out): (timing_sense comment, rise, fall)} from the Verilog file."""
    out, cell = {}, None
    for line in text.splitlines():
        m = re.match(r"\s*module\s+(\w+)", line)
        if m:
            cell = m.group(1)
        m = re.match(r"\s*\((\w+)\s*=>\s*(\w+)\)\s*=\s*\(([-0-9.]+),\s*([-0-9.]+)\);\s*//\s*(\w+)", line)
        if m:
            out[(cell, m.group(1), m.group(2))] = (m.group(5), float(m.group(3)), float(m.group(4)))
    return out


def test_verilog_is_up_to_date(tmp_path):
    fresh = verilog.write(tmp_path / "v.v")
    assert paths.verilog().exists(), "run python -m viafinger.views.verilog"
    assert fresh.read_text() == paths.verilog().read_text(), "views/verilog/viafinger_hd.v is stale"


def test_specify_equals_liberty_interpolation():
    ch = spec()["characterization"]
    x, y = float(ch["compare_input_transition"]), float(ch["compare_loads"][0])
    L = libparse.parse(paths.liberty(corner("tt")["name"]))
    spc = _specify(paths.verilog().read_text())
    seen = set()
    for cell in libparse.kids(L, "cell"):
        for pin in libparse.kids(cell, "pin"):
            for tm in libparse.kids(pin, "timing"):
                key = (cell["name"], tm["attr"]["related_pin"], pin["name"])
                pol, rise, fall = spc[key]
                seen.add(key)
                want_r = _interp(libparse.table(libparse.kid(tm, "cell_rise")), x, y)
                want_f = _interp(libparse.table(libparse.kid(tm, "cell_fall")), x, y)
                assert abs(rise - want_r) <= 0.0005 and abs(fall - want_f) <= 0.0005, (key, rise, fall, want_r, want_f)
                assert pol == tm["attr"]["timing_sense"]
    assert seen == set(spc)
    assert {k[0] for k in seen} == set(cells.names())


def _tb(name, power):
    cd = cells.get(name)
    ins, outs = list(cd.inputs), list(cd.outputs)
    conns = [f".{p}({p})" for p in ins + outs]
    if power:
        conns += [".VPWR(vpwr)", ".VGND(vgnd)", ".VPB(vpwr)", ".VNB(vgnd)"]
    L = ["`timescale 1ns / 1ps", "module tb;", f"  reg {', '.join(ins)};", f"  wire {', '.join(outs)};", "  reg vpwr, vgnd;",
         f"  {name} dut ({', '.join(conns)});"]
    L += [f"  always @({o}) $display(\"EDGE {o} %0d %t\", {o}, $realtime);" for o in outs]
    L += ["  initial begin", "    $timeformat(-12, 0, \"\", 0);", "    vpwr = 1; vgnd = 0;"]
    for vec in itertools.product((0, 1), repeat=len(ins)):
        L += [f"    {p} = {v};" for p, v in zip(ins, vec)]
        L += ["    #5;", f"    $display(\"VEC {' '.join(f'{p}=%b' for p in ins)} {' '.join(f'{o}=%b' for o in outs)}\", "
              + ", ".join(ins + outs) + ");"]
    if power:
        L += ["    vpwr = 0;", "    #5;", f"    $display(\"UNPOWERED {' '.join(f'{o}=%b' for o in outs)}\", {', '.join(outs)});"]
    L += ["    $finish;", "  end", "endmodule"]
    return "\n".join(L) + "\n"


@pytest.mark.parametrize("power", [False, True], ids=["plain", "power_pins"])
def test_icarus_all_vectors(power, tmp_path):
    vfile = paths.verilog()
    spc = _specify(vfile.read_text())
    for name in cells.names():
        cd = cells.get(name)
        tb = tmp_path / f"tb_{name}.v"
        tb.write_text(_tb(name, power))
        exe = tmp_path / f"{name}.vvp"
        cmd = ["iverilog", "-g2012", "-gspecify", "-o", str(exe), str(tb), str(vfile)]
        if power:
            cmd.insert(1, "-DUSE_POWER_PINS")
        r = subprocess.run(cmd, capture_output=True, text=True)
        assert r.returncode == 0, r.stderr
        r = subprocess.run(["vvp", "-n", str(exe)], capture_output=True, text=True)
        assert r.returncode == 0, r.stderr
        vecs = [ln.split()[1:] for ln in r.stdout.splitlines() if ln.startswith("VEC")]
        assert len(vecs) == 2 ** len(cd.inputs)
        for vec in vecs:
            env = {k: int(v) for k, v in (x.split("=") for x in vec) if k in cd.inputs}
            got = {k: v for k, v in (x.split("=") for x in vec) if k in cd.outputs}
            for o, func in cd.outputs.items():
                assert got[o] == str(libparse.eval_function(func, env)), (name, env, got)
        # the specify delays act in simulation: each output edge lands rise/fall ps after
        # its input change (inputs change every 5 ns from t=0)
        edges = [ln.split() for ln in r.stdout.splitlines() if ln.startswith("EDGE")]
        assert len([e for e in edges if e[2] in "01"]) >= 2 ** len(cd.inputs) - 1, r.stdout
        for _, o, val, t_ps in edges:
            if val not in "01":
                continue
            t_ps = int(t_ps)
            if t_ps == 0 or (power and t_ps > 5000 * 2 ** len(cd.inputs)):
                continue
            lag = t_ps % 5000
            arcs = [v for (c, p, oo), v in spc.items() if c == name and oo == o]
            want = {round(a[1] * 1000) if val == "1" else round(a[2] * 1000) for a in arcs}
            assert lag in want, (name, o, val, t_ps, want)
        if power:
            un = [ln for ln in r.stdout.splitlines() if ln.startswith("UNPOWERED")]
            assert un and all(x.split("=")[1] == "x" for x in un[0].split()[1:]), un
