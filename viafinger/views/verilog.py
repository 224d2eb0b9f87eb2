"""Verilog simulation models of viafinger_hd (views/verilog/viafinger_hd.v).

One module per registered cell, built from primitive gates (not/and/or/xor/buf) that
implement the cell's Liberty function. Ports are in the cell's port order (cells.CellDef.ports:
the hand CDL's .SUBCKT order, the Liberty's and the LEF's); as in the kit, with `USE_POWER_PINS`
defined VPWR VGND VPB VNB are ports and the output goes to x unless VPWR=1 and VGND=0; without it
they are supply1/supply0 nets.

A specify block gives each timing arc of the tt Liberty its (rise, fall) delay: cell_rise /
cell_fall bilinearly interpolated at the spec's comparison point
(characterization.compare_input_transition, first of compare_loads), in ns to 1 ps (the
timescale's precision), the timing_sense as a comment.  Paths per (input, output):

- one arc that holds in every side-input state (unate as the function is, or non_unate):
  one plain path `(A => Y) = (r, f);`
- arcs with `when`: one state-dependent path per arc, `if (<when>) (A => Y) = ...`
- several arcs without `when` (the kit's fa_1 SUM: one positive_unate and one
  negative_unate arc per input): one state-dependent path per side-input state in which
  the input changes the output, `if (!B & CIN) (A => SUM) = ...`, with the delays of the
  arc whose sense the function has in that state (the kit Verilog's style).

An arc whose sense the function never has, or a sensitizing state no arc covers, is an
error naming the cell, pins and sense.  Paths use plain `=>` and conditions plain `!`/`&`,
so Yosys reads the file with and without -specify.

    python -m viafinger.views.verilog        # writes views/verilog/viafinger_hd.v
"""
from __future__ import annotations

import itertools
import sys
from dataclasses import dataclass
from pathlib import Path

from .. import LIBRARY, cells, paths
from ..errors import BadInput, ViafingerError, guarded
from ..spec import corner as spec_corner
from ..spec import spec
from . import liberty as lib


def compare_point() -> tuple[float, float]:
    ch = spec()["characterization"]
    return float(ch["compare_input_transition"]), float(ch["compare_loads"][0])


@dataclass(frozen=True)
class Arc:
    """One timing group of the tt Liberty at the comparison point."""
    related_pin: str
    out: str
    sense: str            # timing_sense (non_unate when absent)
    when: str | None
    rise: float           # ns
    fall: float


@dataclass(frozen=True)
class SpecPath:
    """One specify path: condition (Verilog, None = unconditional), pins, delays."""
    cond: str | None
    related_pin: str
    out: str
    sense: str
    rise: float
    fall: float

    def line(self) -> str:
        p = f"({self.related_pin} => {self.out}) = ({self.rise:.3f}, {self.fall:.3f});  // {self.sense}"
        return p if self.cond is None else f"if ({self.cond}) {p}"


def liberty_arcs(liberty_path: Path | None = None) -> dict[str, list[Arc]]:
    """{cell: [Arc]} from the tt Liberty, in file order."""
    p = Path(liberty_path or paths.liberty(spec_corner("tt")["name"]))
    if not p.exists():
        raise ViafingerError(f"{p} is missing: characterize tt first (python -m viafinger.char.characterize --corner tt)")
    g = lib.read(p)
    x, y = compare_point()
    out: dict = {}
    for cell in g.find("cell"):
        arcs = []
        for pin in cell.find("pin"):
            for tm in pin.find("timing"):
                rise = lib.bilinear(lib.table(tm.one("cell_rise")), x, y)
                fall = lib.bilinear(lib.table(tm.one("cell_fall")), x, y)
                arcs.append(Arc(tm.attrs["related_pin"], pin.args[0], tm.attrs.get("timing_sense", "non_unate"),
                                tm.attrs.get("when"), rise, fall))
        out[cell.args[0]] = arcs
    return out


def _verilog_cond(ast) -> str:
    """A Liberty `when` AST in Verilog (!, &, |, ^, parentheses)."""
    op = ast[0]
    if op == "var":
        return ast[1]
    if op == "const":
        return "1'b1" if ast[1] else "1'b0"
    if op == "not":
        inner = _verilog_cond(ast[1])
        return f"!{inner}" if ast[1][0] == "var" else f"!({inner})"
    sym = {"and": "&", "or": "|", "xor": "^"}[op]
    return f"({_verilog_cond(ast[1])} {sym} {_verilog_cond(ast[2])})"


def sense_in_state(ast, pin: str, side: dict[str, int]) -> str | None:
    """positive_unate / negative_unate: how `pin` moves the output with the side inputs
    at `side`; None when it does not move it there."""
    lo = lib.evaluate(ast, {**side, pin: 0})
    hi = lib.evaluate(ast, {**side, pin: 1})
    if lo == hi:
        return None
    return "positive_unate" if hi > lo else "negative_unate"


def _state_cond(side: dict[str, int]) -> str:
    return " & ".join(p if v else f"!{p}" for p, v in side.items())


def specify_paths(name: str, arcs: list[Arc]) -> list[SpecPath]:
    """The specify paths of one cell from its Liberty arcs (see the module doc)."""
    cd = cells.get(name)
    out_paths: list[SpecPath] = []
    for out in cd.outputs:
        ast = lib.parse_function(cd.outputs[out])
        for pin in cd.inputs:
            group = [a for a in arcs if a.out == out and a.related_pin == pin]
            side_pins = [q for q in cd.inputs if q != pin]
            states = [dict(zip(side_pins, v)) for v in itertools.product((0, 1), repeat=len(side_pins))]
            sens = [(s, sense_in_state(ast, pin, s)) for s in states]
            sens = [(s, k) for s, k in sens if k is not None]
            where = f"{name}: {pin} -> {out}"
            if not group:
                if sens:
                    raise ViafingerError(f"{where}: the function depends on {pin} but the tt Liberty has no arc")
                continue
            if not sens:
                raise ViafingerError(f"{where}: the tt Liberty has an arc but the function does not depend on {pin}")
            if any(a.when for a in group):
                if not all(a.when for a in group):
                    raise ViafingerError(f"{where}: arcs with and without `when` mixed")
                for a in group:
                    out_paths.append(SpecPath(_verilog_cond(lib.parse_function(a.when)), pin, out, a.sense, a.rise, a.fall))
                continue
            by_sense: dict[str, Arc] = {}
            for a in group:
                if a.sense in by_sense:
                    raise ViafingerError(f"{where}: two {a.sense} arcs without `when`")
                by_sense[a.sense] = a

            def arc_for(k: str) -> Arc:
                a = by_sense.get(k) or by_sense.get("non_unate")
                if a is None:
                    raise ViafingerError(f"{where}: the function is {k} in {pin} when "
                                         f"{_state_cond(s) or 'always'}, but the tt Liberty has only "
                                         f"{', '.join(sorted(by_sense))}")
                return a

            used = set()
            chosen = []
            for s, k in sens:
                a = arc_for(k)
                used.add(a.sense)
                chosen.append((s, a))
            unused = set(by_sense) - used
            if unused:
                raise ViafingerError(f"{where}: the tt Liberty has a {', '.join(sorted(unused))} arc, "
                                     f"but the function is never so in {pin}")
            if len(group) == 1:
                a = group[0]
                out_paths.append(SpecPath(None, pin, out, a.sense, a.rise, a.fall))
            else:
                for s, a in chosen:
                    out_paths.append(SpecPath(_state_cond(s), pin, out, a.sense, a.rise, a.fall))
    return out_paths


def _gates(ast, prefix: str) -> tuple[list[str], list[str], str]:
    """Primitive instances for the AST: (wire names, instance lines, the net of the root)."""
    wires: list[str] = []
    insts: list[str] = []

    def walk(a) -> str:
        op = a[0]
        if op == "var":
            return a[1]
        if op == "const":
            return "1'b1" if a[1] else "1'b0"
        args = [walk(x) for x in a[1:]]
        n = f"{prefix}{op}{len(wires)}"
        wires.append(n)
        insts.append(f"    {op:<4} {op}{len(wires) - 1}_{prefix.rstrip('_')} ({n}, {', '.join(args)});")
        return n

    return wires, insts, walk(ast)


def module(name: str, arcs: list[Arc]) -> str:
    cd = cells.get(name)
    outs = list(cd.outputs)
    ports = list(cd.ports)
    if ports[0] in cd.supplies:
        raise ViafingerError(f"{name}: its first port {ports[0]} is a supply; the module's port list "
                             "opens with a signal")
    body = [f"module {name} (", f"    {ports[0]}"]
    for k, p in enumerate(ports[1:], 1):
        power, before = p in cd.supplies, ports[k - 1] in cd.supplies
        if power and not before:
            body.append("`ifdef USE_POWER_PINS")
        if before and not power:
            body.append("`endif")
        body.append(f"    , {p}")
    if ports[-1] in cd.supplies:
        body.append("`endif")
    body += [");"]
    body += [f"    output {o};" for o in outs] + [f"    input  {i};" for i in cd.inputs]
    body += ["`ifdef USE_POWER_PINS",
             "    input  VPWR;", "    input  VGND;", "    input  VPB;", "    input  VNB;",
             "    wire   pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);",
             "`else",
             "    supply1 VPWR;", "    supply0 VGND;", "    supply1 VPB;", "    supply0 VNB;",
             "`endif"]
    for o in outs:
        wires, insts, root = _gates(lib.parse_function(cd.outputs[o]), f"{o}_")
        body += [f"    wire {w};" for w in wires] + insts
        body += ["`ifdef USE_POWER_PINS",
                 f"    wire {o}_pg = pwrgood ? {root} : 1'bx;",
                 f"    buf  buf_{o} ({o}, {o}_pg);",
                 "`else",
                 f"    buf  buf_{o} ({o}, {root});",
                 "`endif"]
    sp = specify_paths(name, arcs)
    if sp:
        x, y = compare_point()
        body += ["", "    specify",
                 f"        // (rise, fall) ns: tt Liberty at input transition {x} ns, load {y} pF"]
        body += [f"        {p.line()}" for p in sp]
        body.append("    endspecify")
    body.append("endmodule")
    return "\n".join(body)


def write(out: Path | None = None, liberty_path: Path | None = None) -> Path:
    delays = liberty_arcs(liberty_path)
    names = cells.names()
    missing = [n for n in names if n not in delays]
    if missing:
        raise ViafingerError(f"the tt Liberty lacks {missing}: characterize them first")
    x, y = compare_point()
    head = [
        f"// {LIBRARY}: Verilog simulation models (primitive gates) with specify delays from",
        f"// the tt Liberty at input transition {x} ns and load {y} pF (bilinear interpolation).",
        "// Written by viafinger.views.verilog; define USE_POWER_PINS for the power-pin ports.",
        "`timescale 1ns / 1ps",
        "`default_nettype none",
        "",
    ]
    mods = []
    for n in names:
        mods += ["`celldefine", module(n, delays[n]), "`endcelldefine", ""]
    text = "\n".join(head + mods + ["`default_nettype wire", ""])
    out = Path(out or paths.verilog())
    out.parent.mkdir(parents=True, exist_ok=True)
    tmp = out.with_name(out.name + ".tmp")
    tmp.write_text(text)
    tmp.replace(out)
    return out


write_verilog = write     # the name viafinger/cli.py calls


def main(argv: list[str] | None = None) -> int:
    p, code = guarded(write)
    if code:
        return code
    print(p)
    return 0


if __name__ == "__main__":
    sys.exit(main())
