"""The Verilog models: up to date, specify delays = tt Liberty interpolation per arc (with the
state-dependent paths that pick the positive or the negative unate arc of a binate output by
side-input state), and an Icarus simulation of every cell (with and without USE_POWER_PINS)
that checks the function over all input vectors and the delay of every single-input change
against the Liberty arc the function's sense selects in that side-input state.  Everything
the test expects is derived here from the Liberty (the bench's own reader) and the cell's
function, not from viafinger.views.verilog."""
import itertools
import re
import shutil
import subprocess

import pytest

import benchload

from viafinger import cells, paths
from viafinger.spec import corner, spec
from viafinger.views import verilog


_, libparse = benchload.load()       # the bench's own Liberty reader and function evaluator

PERIOD_PS = 5000                     # the testbench changes inputs every 5 ns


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


def _liberty_arcs():
    """{cell: [{pin, out, sense, when, rise, fall}]} at the spec's comparison point."""
    ch = spec()["characterization"]
    x, y = float(ch["compare_input_transition"]), float(ch["compare_loads"][0])
    L = libparse.parse(paths.liberty(corner("tt")["name"]))
    out = {}
    for cell in libparse.kids(L, "cell"):
        arcs = out.setdefault(cell["name"], [])
        for pin in libparse.kids(cell, "pin"):
            for tm in libparse.kids(pin, "timing"):
                arcs.append({"pin": tm["attr"]["related_pin"], "out": pin["name"],
                             "sense": tm["attr"].get("timing_sense", "non_unate"), "when": tm["attr"].get("when"),
                             "rise": _interp(libparse.table(libparse.kid(tm, "cell_rise")), x, y),
                             "fall": _interp(libparse.table(libparse.kid(tm, "cell_fall")), x, y)})
    return out


_PATH = re.compile(r"\s*(?:if\s*\((?P<cond>[^()]*)\)\s*)?\((?P<pin>\w+)\s*=>\s*(?P<out>\w+)\)\s*=\s*"
                   r"\((?P<rise>[-0-9.]+),\s*(?P<fall>[-0-9.]+)\);\s*//\s*(?P<sense>\w+)\s*$")


def _specify(text):
    """{cell: [(cond or None, pin, out, sense, rise, fall)]} from the Verilog file."""
    out, cell, inside = {}, None, False
    for line in text.splitlines():
        m = re.match(r"\s*module\s+(\w+)", line)
        if m:
            cell = m.group(1)
            out[cell] = []
        if re.match(r"\s*specify\b", line):
            inside = True
            continue
        if re.match(r"\s*endspecify\b", line):
            inside = False
        if not inside or re.match(r"\s*(//.*)?$", line):
            continue
        m = _PATH.match(line)
        assert m, f"unreadable specify line in {cell}: {line!r}"
        out[cell].append((m["cond"], m["pin"], m["out"], m["sense"], float(m["rise"]), float(m["fall"])))
    return out


def _sense(func, pin, side):
    lo = libparse.eval_function(func, {**side, pin: 0})
    hi = libparse.eval_function(func, {**side, pin: 1})
    return None if lo == hi else ("positive_unate" if hi > lo else "negative_unate")


def _arc_for(arcs, func, pin, out, state):
    """The Liberty arc that times `pin` -> `out` with all inputs at `state` (pin's value is
    ignored): the arc whose `when` holds; else the only arc; else the arc whose sense the
    function has in that side-input state."""
    group = [a for a in arcs if a["pin"] == pin and a["out"] == out]
    assert group, (pin, out)
    if any(a["when"] for a in group):
        hit = [a for a in group if libparse.eval_function(a["when"], state)]
    elif len(group) == 1:
        hit = group
    else:
        side = {k: v for k, v in state.items() if k != pin}
        hit = [a for a in group if a["sense"] == _sense(func, pin, side)]
    assert len(hit) == 1, (pin, out, state, group)
    return hit[0]


def test_verilog_is_up_to_date(tmp_path):
    fresh = verilog.write(tmp_path / "v.v")
    assert paths.verilog().exists(), "run python -m viafinger.views.verilog"
    assert fresh.read_text() == paths.verilog().read_text(), "views/verilog/viafinger_hd.v is stale"


def test_specify_equals_liberty_interpolation():
    """Every Liberty arc appears with its delays; for every (input, output) and every
    side-input state in which the input moves the output, exactly one specify path holds,
    and it carries the delays of the arc the function's sense selects there."""
    lib = _liberty_arcs()
    spc = _specify(paths.verilog().read_text())
    assert set(spc) == set(cells.names())
    assert set(lib) >= set(cells.names())
    for name in cells.names():
        cd = cells.get(name)
        arcs, paths_ = lib[name], spc[name]
        for cond, pin, out, sense, rise, fall in paths_:
            match = [a for a in arcs if (a["pin"], a["out"], a["sense"]) == (pin, out, sense)]
            assert match, (name, pin, out, sense)
            assert any(abs(rise - a["rise"]) <= 0.0005 and abs(fall - a["fall"]) <= 0.0005 for a in match), \
                (name, pin, out, sense, rise, fall, match)
        used = set()
        for out, func in cd.outputs.items():
            for pin in cd.inputs:
                side_pins = [q for q in cd.inputs if q != pin]
                pp = [p for p in paths_ if p[1] == pin and p[2] == out]
                for vals in itertools.product((0, 1), repeat=len(side_pins)):
                    side = dict(zip(side_pins, vals))
                    if _sense(func, pin, side) is None:
                        continue
                    state = {**side, pin: 0}
                    holds = [p for p in pp if p[0] is None or libparse.eval_function(p[0], state)]
                    assert len(holds) == 1, (name, pin, out, side, pp)
                    a = _arc_for(arcs, func, pin, out, state)
                    p = holds[0]
                    assert p[3] == a["sense"], (name, pin, out, side, p, a)
                    assert abs(p[4] - a["rise"]) <= 0.0005 and abs(p[5] - a["fall"]) <= 0.0005, (name, p, a)
                    used.add(id(a))
        # no Liberty arc left without a path that uses it
        assert used == {id(a) for a in arcs}, (name, [a for a in arcs if id(a) not in used])


def _schedule(ins):
    """Input vectors, one per 5 ns step: for every input and every side-input state,
    side inputs set (with the input at 0), the input up, the input down.  Covers every
    vector and every single-input change of every input in every side-input state."""
    steps = []
    for pin in ins:
        side_pins = [q for q in ins if q != pin]
        for vals in itertools.product((0, 1), repeat=len(side_pins)):
            side = dict(zip(side_pins, vals))
            for v in (0, 1, 0):
                steps.append({q: {**side, pin: v}[q] for q in ins})
    return steps


def _tb(name, power, steps):
    cd = cells.get(name)
    ins, outs = list(cd.inputs), list(cd.outputs)
    conns = [f".{p}({p})" for p in ins + outs]
    if power:
        conns += [".VPWR(vpwr)", ".VGND(vgnd)", ".VPB(vpwr)", ".VNB(vgnd)"]
    L = ["`timescale 1ns / 1ps", "module tb;", f"  reg {', '.join(ins)};", f"  wire {', '.join(outs)};", "  reg vpwr, vgnd;",
         f"  {name} dut ({', '.join(conns)});"]
    L += [f"  always @({o}) $display(\"EDGE {o} %b %0t\", {o}, $realtime);" for o in outs]
    L += ["  initial begin", "    $timeformat(-12, 0, \"\", 0);", "    vpwr = 1; vgnd = 0;"]
    for vec in steps:
        L += [f"    {p} = {vec[p]};" for p in ins]
        L += [f"    #{PERIOD_PS / 1000:g};", f"    $display(\"VEC {' '.join(f'{p}=%b' for p in ins)} "
              f"{' '.join(f'{o}=%b' for o in outs)}\", " + ", ".join(ins + outs) + ");"]
    if power:
        L += ["    vpwr = 0;", "    #5;", f"    $display(\"UNPOWERED {' '.join(f'{o}=%b' for o in outs)}\", {', '.join(outs)});"]
    L += ["    $finish;", "  end", "endmodule"]
    return "\n".join(L) + "\n"


def _icarus(name, vfile, power, lib, tmp_path):
    """Simulate one cell over the schedule; the list of every mismatch (empty: right)."""
    cd = cells.get(name)
    ins = list(cd.inputs)
    steps = _schedule(ins)
    bad = []
    tb = tmp_path / f"tb_{name}.v"
    tb.write_text(_tb(name, power, steps))
    exe = tmp_path / f"{name}.vvp"
    cmd = ["iverilog", "-g2012", "-gspecify", "-o", str(exe), str(tb), str(vfile)]
    if power:
        cmd.insert(1, "-DUSE_POWER_PINS")
    r = subprocess.run(cmd, capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    r = subprocess.run(["vvp", "-n", str(exe)], capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    # the function at the end of every step; every vector seen
    vecs = [ln.split()[1:] for ln in r.stdout.splitlines() if ln.startswith("VEC")]
    assert len(vecs) == len(steps)
    seen = set()
    for vec, want_in in zip(vecs, steps):
        env = {k: int(v) for k, v in (x.split("=") for x in vec) if k in cd.inputs}
        assert env == want_in
        seen.add(tuple(env[p] for p in ins))
        got = {k: v for k, v in (x.split("=") for x in vec) if k in cd.outputs}
        for o, func in cd.outputs.items():
            if got[o] != str(libparse.eval_function(func, env)):
                bad.append(f"{name}: {o} = {got[o]} at {env}")
    assert len(seen) == 2 ** len(ins)
    # the delays: every step that changes one input moves each output it sensitizes
    # once, after the rise/fall delay of the Liberty arc selected by the side inputs
    edges = {}
    for ln in r.stdout.splitlines():
        if ln.startswith("EDGE"):
            _, o, val, t = ln.split()
            edges.setdefault((int(t) // PERIOD_PS, o), []).append((val, int(t) % PERIOD_PS))
    timed = set()
    for k in range(1, len(steps)):
        prev, cur = steps[k - 1], steps[k]
        changed = [p for p in ins if prev[p] != cur[p]]
        if len(changed) != 1:
            continue
        for o, func in cd.outputs.items():
            before, after = libparse.eval_function(func, prev), libparse.eval_function(func, cur)
            got = edges.get((k, o), [])
            if before == after:
                if got:
                    bad.append(f"{name}: {o} moved {got} on {prev} -> {cur}")
                continue
            a = _arc_for(lib[name], func, changed[0], o, cur)
            want = round(1000 * (a["rise"] if after else a["fall"]))
            if got != [(str(after), want)]:
                bad.append(f"{name}: {changed[0]} -> {o} on {prev} -> {cur}: {got}, want {after} after {want} ps "
                           f"({a['sense']})")
            timed.add((changed[0], o, tuple(sorted(cur.items())), after))
    # every sensitizing (input, side state) was timed in both directions
    for o, func in cd.outputs.items():
        for p in ins:
            for vals in itertools.product((0, 1), repeat=len(ins) - 1):
                side = dict(zip([q for q in ins if q != p], vals))
                if _sense(func, p, side):
                    for v in (0, 1):
                        st = tuple(sorted({**side, p: v}.items()))
                        assert any(t[:3] == (p, o, st) for t in timed), (name, p, o, side, v)
    if power:
        un = [ln for ln in r.stdout.splitlines() if ln.startswith("UNPOWERED")]
        if not (un and all(x.split("=")[1] == "x" for x in un[0].split()[1:])):
            bad.append(f"{name}: unpowered outputs {un}")
    return bad


@pytest.mark.parametrize("power", [False, True], ids=["plain", "power_pins"])
def test_icarus_all_vectors(power, tmp_path):
    lib = _liberty_arcs()
    for name in cells.names():
        bad = _icarus(name, paths.verilog(), power, lib, tmp_path)
        assert bad == [], bad


def _mutations(text):
    """Wrong models made from the committed file: each path with rise and fall swapped,
    and, between two paths of one (input, output) with different senses, the delays
    exchanged (the other arc in that side-input state)."""
    spc = _specify(text)
    lines = text.splitlines()
    out = []
    for name, pp in spc.items():
        idx = [i for i, ln in enumerate(lines) if _PATH.match(ln)]
        # the lines of this module's specify block, in order
        mod = [i for i in idx if _owner(lines, i) == name]
        for i, p in zip(mod, pp):
            if round(p[4] * 1000) != round(p[5] * 1000):
                m = list(lines)
                m[i] = lines[i].replace(f"({p[4]:.3f}, {p[5]:.3f})", f"({p[5]:.3f}, {p[4]:.3f})")
                out.append((name, f"{p[1]}->{p[2]} if {p[0]}: rise/fall swapped", "\n".join(m) + "\n"))
        for (i, p), (j, q) in itertools.combinations(zip(mod, pp), 2):
            if p[1:3] == q[1:3] and p[3] != q[3] and (p[4], p[5]) != (q[4], q[5]):
                m = list(lines)
                m[i] = lines[i].replace(f"({p[4]:.3f}, {p[5]:.3f})", f"({q[4]:.3f}, {q[5]:.3f})")
                m[j] = lines[j].replace(f"({q[4]:.3f}, {q[5]:.3f})", f"({p[4]:.3f}, {p[5]:.3f})")
                out.append((name, f"{p[1]}->{p[2]}: arcs of {p[0]} and {q[0]} exchanged", "\n".join(m) + "\n"))
    return out


def _owner(lines, i):
    for k in range(i, -1, -1):
        m = re.match(r"\s*module\s+(\w+)", lines[k])
        if m:
            return m.group(1)


def test_icarus_catches_wrong_delays(tmp_path):
    """The simulation check is live: every wrong model from _mutations fails it."""
    lib = _liberty_arcs()
    muts = _mutations(paths.verilog().read_text())
    assert {n for n, _, _ in muts} == set(cells.names())
    for k, (name, what, text) in enumerate(muts):
        v = tmp_path / f"mut{k}.v"
        v.write_text(text)
        assert _icarus(name, v, False, lib, tmp_path), f"{name}: {what} passed the simulation check"


def test_writer_rejects_liberty_sense_swapped(tmp_path):
    """One arc's timing_sense swapped in the tt Liberty (positive <-> negative): the writer
    refuses it with an error naming the cell, and writes nothing."""
    from viafinger.errors import ViafingerError
    text = paths.liberty(corner("tt")["name"]).read_text()
    spots = [m for m in re.finditer(r'timing_sense\s*:\s*"(positive|negative)_unate"', text)]
    assert spots
    flip = {"positive": "negative", "negative": "positive"}
    for k, m in enumerate(spots):
        cell = re.findall(r'cell\s*\(\s*"?(\w+)"?\s*\)', text[:m.start()])[-1]
        bad = text[:m.start(1)] + flip[m.group(1)] + text[m.end(1):]
        lp = tmp_path / f"swapped{k}.lib"
        lp.write_text(bad)
        out = tmp_path / f"v{k}.v"
        with pytest.raises(ViafingerError, match=cell):
            verilog.write(out, lp)
        assert not out.exists() and not out.with_name(out.name + ".tmp").exists()


@pytest.mark.parametrize("specify", [False, True], ids=["plain", "specify"])
def test_yosys_reads_models(specify, tmp_path):
    """Yosys reads the models with and without -specify (plain `=>` paths, `!`/`&` conditions)."""
    yosys = shutil.which("yosys")
    assert yosys, "yosys is not on PATH"
    flag = "-specify " if specify else ""
    r = subprocess.run([yosys, "-q", "-p", f"read_verilog {flag}{paths.verilog()}"], capture_output=True, text=True,
                       cwd=tmp_path)
    assert r.returncode == 0, r.stdout + r.stderr


@pytest.mark.parametrize("term", ["rise", "fall"])
def test_specify_delay_just_inside_and_just_past(term, tmp_path, monkeypatch):
    """inv_1's A => Y delay (`term`), in a copy of the Verilog, set to the tt Liberty
    interpolation plus and minus 0.9 x and 1.1 x the 0.0005 ns the comparison allows (printed
    to 6 decimals): test_specify_equals_liberty_interpolation passes the first two and fails
    the last two, naming that path's delays."""
    import sys
    arcs = _liberty_arcs()
    (a,) = [x for x in arcs["viafinger_hd__inv_1"] if (x["pin"], x["out"]) == ("A", "Y")]
    text = paths.verilog().read_text()
    line = next(ln for ln in text.splitlines() if ln.strip().startswith("(A => Y) =") and
                _owner(text.splitlines(), text.splitlines().index(ln)) == "viafinger_hd__inv_1")
    m = _PATH.match(line)
    assert text.count(line) == 1 and m
    here = sys.modules[__name__]
    monkeypatch.setattr(here, "_liberty_arcs", lambda: arcs)        # the same Liberty, read once
    got = {}
    for sign in (1, -1):
        for k in (0.9, 1.1):
            new = {"rise": m["rise"], "fall": m["fall"]}
            new[term] = f"{a[term] + sign * k * 0.0005:.6f}"
            v = tmp_path / f"v_{sign}_{k}.v"
            v.write_text(text.replace(line, line.replace(f"({m['rise']}, {m['fall']})",
                                                         f"({new['rise']}, {new['fall']})")))
            monkeypatch.setattr(paths, "verilog", lambda v=v: v)
            try:
                test_specify_equals_liberty_interpolation()
                got[(sign, k)] = "passes"
            except AssertionError as e:
                assert new[term] in str(e) or str(float(new[term])) in str(e), str(e)[:400]
                got[(sign, k)] = "fails"
    assert got == {(1, 0.9): "passes", (-1, 0.9): "passes", (1, 1.1): "fails", (-1, 1.1): "fails"}, got
