"""Verilog simulation models of viafinger_hd (views/verilog/viafinger_hd.v).

One module per registered cell, built from primitive gates (not/and/or/xor/buf) that
implement the cell's Liberty function. Ports follow the kit: with `USE_POWER_PINS` defined,
VPWR VGND VPB VNB are ports and the output goes to x unless VPWR=1 and VGND=0; without it
they are supply1/supply0 nets. A specify block gives each arc's (rise, fall) delay (the
timing_sense as a comment): the tt
Liberty's cell_rise / cell_fall, bilinearly interpolated at the spec's comparison point
(characterization.compare_input_transition, first of compare_loads), written in ns to 1 ps
(the timescale's precision).

    python -m viafinger.views.verilog        # writes views/verilog/viafinger_hd.v
"""
from __future__ import annotations

import sys
from pathlib import Path

from .. import LIBRARY, cells, paths
from ..errors import BadInput, ViafingerError, guarded
from ..spec import corner as spec_corner
from ..spec import spec
from . import liberty as lib



def compare_point() -> tuple[float, float]:
    ch = spec()["characterization"]
    return float(ch["compare_input_transition"]), float(ch["compare_loads"][0])


def specify_delays(liberty_path: Path | None = None) -> dict:
    """{cell: [(related_pin, out, sense, rise_ns, fall_ns)]} from the tt Liberty."""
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
                arcs.append((tm.attrs["related_pin"], pin.args[0], tm.attrs.get("timing_sense", "non_unate"),
                             rise, fall))
        out[cell.args[0]] = sorted(arcs)
    return out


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


def module(name: str, arcs: list) -> str:
    cd = cells.get(name)
    outs = list(cd.outputs)
    ports = outs + list(cd.inputs)
    body = [f"module {name} ("] + [f"    {p}," for p in ports[:-1]] + [f"    {ports[-1]}"]
    body += ["`ifdef USE_POWER_PINS", "    , VPWR", "    , VGND", "    , VPB", "    , VNB", "`endif", ");"]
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
    if arcs:
        x, y = compare_point()
        body += ["", "    specify",
                 f"        // (rise, fall) ns: tt Liberty at input transition {x} ns, load {y} pF"]
        for pin, out, sense, rise, fall in arcs:
            # plain "=>" (no -=> / +=> polarity): Yosys reads it without -specify
            body.append(f"        ({pin} => {out}) = ({rise:.3f}, {fall:.3f});  // {sense}")
        body.append("    endspecify")
    body.append("endmodule")
    return "\n".join(body)


def write(out: Path | None = None, liberty_path: Path | None = None) -> Path:
    delays = specify_delays(liberty_path)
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
