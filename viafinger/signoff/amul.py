"""The routability gate's array multiplier `amul8x16` (block/amul8x16): an unsigned M x N array
multiplier (M = 8, N = 16) written structurally from the registry's full and half adders, with
its proof of equality to a*b.

    registers  a_r <= a, b_r <= b on the clock, p <= prod: the array between two flop stages
    products   pp(i, j) = a_r[i] & b_r[j], one kit sky130_fd_sc_hd__and2_1 each (the library
               has no AND)
    array      the carry-save (Braun) array: row 1 half adders (pp(0, j+1), pp(1, j)), rows
               2..M-1 full adders (pp(i, j), the sum of the row above one column left, the
               carry of the row above in the same column; the row above's last partial product
               where no sum is left); each row's column-0 sum is a product bit
    merge      a ripple-carry adder of the last row's sums and carries: a half adder, then full
               adders; its sums and its last carry are the product's top N bits

The adders are the registry's cells whose footprint is a full adder and a half adder (their
pins by function: the output that is the XOR of the inputs is the sum), so the twin is the same
text with each cell of ours replaced by its kit cell (block._kit_source: sky130_fd_sc_hd__fa_1,
ha_1). No seed: the netlist is fixed by M and N.

The proof (prove()): Yosys, the cells read from the tt Liberty (ours: views/lib; the kit's: its
functions), the flops turned into ports (`expose -evert-dff`: a_r, b_r and p's outputs become
inputs and their D pins outputs) on both the generated block and a behavioural reference with
the same ports and registers (`p <= a_r * b_r`), the two put in a miter (`miter -equiv`) and
proved by SAT with a case split on a_r: one proof per value of a_r (2^M; a whole M x N SAT proof
does not finish: 8 x 16 ran over 10 min in Yosys' SAT and 5 min in ABC's cec, 8 x 8 takes
ABC 16 s), each `sat -verify -prove-asserts -set in_a_r.q K`, every one of them reported proved.
The twin is proved equal to ours (prove_same: the two netlists by net name, `equiv_make`,
`equiv_simple`, `equiv_status -assert`), so both equal a*b.

    python -m viafinger.signoff.amul            (writes block/amul8x16/src/amul8x16.v)
    python -m viafinger.signoff.amul --prove [--jobs J]
"""
from __future__ import annotations

import argparse
import concurrent.futures
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from .. import cells, kit, paths
from ..errors import BadInput, ViafingerError

DESIGN = "amul8x16"
M, N = 8, 16                       # the multiplier: a M bits, b N bits, the product M + N
AND = "sky130_fd_sc_hd__and2_1"    # the partial products (kit: the library has no AND)
TT = "tt_025C_1v80"


def source_path(design: str = DESIGN) -> Path:
    return paths.REPO / "block" / design / "src" / f"{design}.v"


def _parity_output(cd) -> str:
    from .dense import _parity_output as po
    return po(cd)


def adders() -> tuple[str, str]:
    """(full adder, half adder) of the registry, by footprint."""
    names = cells.names()
    fa = next((n for n in names if cells.get(n).footprint.endswith("__fa")), None)
    ha = next((n for n in names if cells.get(n).footprint.endswith("__ha")), None)
    if not (fa and ha):
        raise BadInput("the array multiplier needs a full adder and a half adder in the registry")
    return fa, ha


def generate(m: int = M, n: int = N, design: str = DESIGN) -> str:
    """The block's Verilog (module doc): an m x n array multiplier between two flop stages."""
    for what, v in (("m", m), ("n", n)):
        if not isinstance(v, int) or isinstance(v, bool) or v < 2:
            raise BadInput(f"{what} must be a whole number >= 2, got {v!r}")
    fa, ha = adders()
    fd, hd = cells.get(fa), cells.get(ha)
    fa_sum, ha_sum = _parity_output(fd), _parity_output(hd)
    fa_cy = next(o for o in fd.outputs if o != fa_sum)
    ha_cy = next(o for o in hd.outputs if o != ha_sum)
    wires: list[str] = []
    insts: list[str] = []
    count = {AND: 0, fa: 0, ha: 0}

    def inst(cell: str, name: str, ins: list[str], outs: dict[str, str]) -> None:
        cd = cells.get(cell) if cell != AND else None
        pins = list(cd.inputs) if cd else ["A", "B"]
        if len(pins) != len(ins):
            raise BadInput(f"{cell} has inputs {pins}, the array gives it {len(ins)}")
        conns = [f".{p}({x})" for p, x in zip(pins, ins)] + [f".{o}({x})" for o, x in outs.items()]
        wires.extend(outs.values())
        insts.append(f"    {cell} {name} ({', '.join(conns)});")
        count[cell] += 1

    def add(cell: str, r: str, ins: list[str]) -> tuple[str, str]:
        """An adder named by its place `r`; returns (sum, carry)."""
        full = cell == fa
        s, c = f"s_{r}", f"c_{r}"
        inst(cell, f"u_{r}", ins, {(fa_sum if full else ha_sum): s, (fa_cy if full else ha_cy): c})
        return s, c

    pp = {}
    for i in range(m):
        for j in range(n):
            pp[i, j] = f"pp_{i}_{j}"
            inst(AND, f"u_pp_{i}_{j}", [f"a_r[{i}]", f"b_r[{j}]"], {"X": pp[i, j]})
    prod = [pp[0, 0]]
    # row 1: half adders
    row = [add(ha, f"1_{j}", [pp[0, j + 1], pp[1, j]]) for j in range(n - 1)]
    top = pp[1, n - 1]                       # the row's partial product no adder of it took
    prod.append(row[0][0])
    for i in range(2, m):
        above = row
        row = [add(fa, f"{i}_{j}", [pp[i, j], above[j + 1][0] if j + 1 < n - 1 else top, above[j][1]])
               for j in range(n - 1)]
        top = pp[i, n - 1]
        prod.append(row[0][0])
    # the merging ripple-carry adder
    carry = None
    for j in range(n - 1):
        x = row[j + 1][0] if j + 1 < n - 1 else top
        s, carry = (add(ha, f"m_{j}", [x, row[j][1]]) if carry is None
                    else add(fa, f"m_{j}", [x, row[j][1], carry]))
        prod.append(s)
    prod.append(carry)
    assert len(prod) == m + n
    w = m + n
    head = [f"// {design}: the routability gate's {m} x {n} array multiplier of viafinger_hd, generated by",
            "// viafinger/signoff/amul.py from the registry's full and half adders; do not edit.",
            f"// {', '.join(f'{c} x{k}' for c, k in count.items())}; {m + n + w} flops.",
            f"module {design} (",
            "    input  wire clk,",
            f"    input  wire [{m - 1}:0] a,",
            f"    input  wire [{n - 1}:0] b,",
            f"    output reg  [{w - 1}:0] p",
            ");",
            f"    reg [{m - 1}:0] a_r;",
            f"    reg [{n - 1}:0] b_r;",
            f"    wire [{w - 1}:0] prod;"]
    body = [f"    wire {x};" for x in wires] + insts
    body += [f"    assign prod[{k}] = {x};" for k, x in enumerate(prod)]
    tail = ["    always @(posedge clk) begin",
            "        a_r <= a;",
            "        b_r <= b;",
            "        p <= prod;",
            "    end",
            "endmodule"]
    return "\n".join(head + body + tail) + "\n"


def counts(text: str) -> dict[str, int]:
    """Instances per cell (ours and the kit's) in a generated source."""
    out: dict[str, int] = {}
    for mm in re.finditer(r"^\s+((?:viafinger_hd|sky130_fd_sc_hd)__\w+) u_\w+ \(", text, re.M):
        out[mm.group(1)] = out.get(mm.group(1), 0) + 1
    return out


def twin(text: str) -> str:
    """The twin's netlist: `text` with each cell of ours replaced by its kit cell
    (CellDef.kit_equivalent), as block._kit_source writes the flow's kit variant."""
    for c in sorted(set(re.findall(r"\bviafinger_hd__\w+", text))):
        text = re.sub(rf"\b{c}\b", cells.get(c).kit_equivalent, text)
    return text


def size(text: str) -> tuple[int, int]:
    """(m, n) of a generated source, from its ports."""
    a = re.search(r"input\s+wire\s+\[(\d+):0\]\s+a,", text)
    b = re.search(r"input\s+wire\s+\[(\d+):0\]\s+b,", text)
    if not (a and b):
        raise ViafingerError("not an array multiplier's source: no ports a and b")
    return int(a.group(1)) + 1, int(b.group(1)) + 1


def write(out: Path | None = None) -> Path:
    out = Path(out or source_path())
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(generate())
    return out


# ----------------------------------------------------------------------------- the proof

def reference(m: int, n: int, design: str, expr: str = "a_r * b_r") -> str:
    """The behavioural reference: the block's ports and registers, p <= `expr` (a*b)."""
    w = m + n
    return (f"module {design} (\n    input  wire clk,\n    input  wire [{m - 1}:0] a,\n"
            f"    input  wire [{n - 1}:0] b,\n    output reg  [{w - 1}:0] p\n);\n"
            f"    reg [{m - 1}:0] a_r;\n    reg [{n - 1}:0] b_r;\n"
            f"    always @(posedge clk) begin\n        a_r <= a;\n        b_r <= b;\n"
            f"        p <= {expr};\n    end\nendmodule\n")


def liberties() -> list[Path]:
    """The Liberty files whose functions the proof reads: ours and the kit's, tt."""
    return [paths.liberty(TT), kit.sc_lib(TT)]


def _yosys() -> str:
    y = shutil.which("yosys")
    if y is None:
        raise ViafingerError("yosys is not on PATH: the array multiplier's proof cannot run")
    return y


def _read(gate: Path, gold: Path, top: str) -> list[str]:
    return [f"read_liberty -ignore_miss_func {lib}" for lib in liberties()] + [
        f"read_verilog -noautowire {gate}", f"rename {top} gate",
        f"read_verilog -noautowire {gold}", f"rename {top} gold",
        "hierarchy -check", "proc"]


@dataclass
class Proof:
    """A proof's outcome: `proved` the cases Yosys reported proved, `failed` those with a model
    (a counterexample), `cases` every case asked; equal: proved == cases and nothing failed."""
    cases: list = field(default_factory=list)
    proved: list = field(default_factory=list)
    failed: list = field(default_factory=list)
    seconds: float = 0.0
    log: Path | None = None

    @property
    def equal(self) -> bool:
        return not self.failed and sorted(self.proved) == sorted(self.cases) and bool(self.cases)


def _run(script: str, run: Path, name: str) -> tuple[str, int]:
    ys = run / f"{name}.ys"
    ys.write_text(script)
    p = subprocess.run([_yosys(), "-s", str(ys)], cwd=run, capture_output=True, text=True,
                       stdin=subprocess.DEVNULL)
    text = p.stdout + "\n--- stderr ---\n" + p.stderr
    (run / f"{name}.log").write_text(text)
    return text, p.returncode


PROVED = "SAT proof finished - no model found: SUCCESS!"
FAILED = "SAT proof finished - model found: FAIL!"


def _cases(gate: Path, gold: Path, top: str, m: int, ks: list[int], run: Path, name: str) -> tuple[list, list]:
    """One Yosys run: the miter built once, then one proof per value of a_r in `ks`; the values
    reported proved and those reported failed (a Yosys error: ViafingerError)."""
    lines = _read(gate, gold, top) + [
        # before flattening: the only flops are the block's own registers
        "expose -evert-dff gold/t:$dff gate/t:$dff", "flatten", "opt_clean",
        "miter -equiv -flatten -make_assert gold gate miter",
        "hierarchy -top miter", "flatten", "opt -fast",
        # the case split: every input of the miter is a port of both, a_r's flops' outputs among them
        "select -assert-count 1 miter/w:in_a_r.q"]
    for k in ks:
        lines += [f"log VF_CASE {k}", f"sat -prove-asserts -set in_a_r.q {m}'d{k}"]
    text, rc = _run("\n".join(lines) + "\n", run, name)
    proved, failed = [], []
    for mm in re.finditer(r"VF_CASE (\d+)\n(.*?)(?=VF_CASE \d+\n|\Z)", text, re.S):
        if PROVED in mm.group(2):
            proved.append(int(mm.group(1)))
        elif FAILED in mm.group(2):
            failed.append(int(mm.group(1)))
    if rc != 0:
        err = re.search(r"^ERROR:.*$", text, re.M)
        raise ViafingerError(f"yosys failed on the array multiplier's proof ({err.group(0) if err else f'exit {rc}'}); "
                             f"see {run / (name + '.log')}")
    return proved, failed


def prove(source: Path, run: Path, jobs: int = 1, expr: str = "a_r * b_r") -> Proof:
    """The generated block `source` against the reference p <= `expr` (default a*b): one SAT
    proof per value of a_r, shared out over `jobs` Yosys processes (module doc)."""
    source = Path(source)
    if not source.exists():
        raise ViafingerError(f"{source} does not exist")
    text = source.read_text()
    mm = re.search(r"^module\s+(\w+)", text, re.M)
    if not mm:
        raise ViafingerError(f"{source}: no module")
    top = mm.group(1)
    m, n = size(text)
    if run.exists():
        shutil.rmtree(run)
    run.mkdir(parents=True)
    gold = run / "reference.v"
    gold.write_text(reference(m, n, top, expr))
    ks = list(range(2 ** m))
    jobs = max(1, min(jobs, len(ks)))
    shares = [ks[j::jobs] for j in range(jobs)]
    t0 = time.monotonic()
    with concurrent.futures.ThreadPoolExecutor(jobs) as ex:
        res = list(ex.map(lambda j: _cases(source, gold, top, m, shares[j], run, f"prove_{j}"), range(jobs)))
    pf = Proof(cases=ks, proved=sorted(x for r in res for x in r[0]), failed=sorted(x for r in res for x in r[1]),
               seconds=time.monotonic() - t0, log=run)
    return pf


def prove_same(gold_src: Path, gate_src: Path, run: Path) -> bool:
    """Two netlists of the same block with the same net names (ours and its twin) equal: every
    net of one matched to the same-named net of the other and each match proved (`equiv_make`,
    `equiv_simple`, `equiv_induct`, `equiv_status -assert`)."""
    texts = [Path(gold_src).read_text(), Path(gate_src).read_text()]
    tops = [re.search(r"^module\s+(\w+)", t, re.M) for t in texts]
    if not all(tops) or tops[0].group(1) != tops[1].group(1):
        raise ViafingerError(f"{gold_src} and {gate_src} are not one block's two netlists")
    if run.exists():
        shutil.rmtree(run)
    run.mkdir(parents=True)
    lines = _read(Path(gate_src), Path(gold_src), tops[0].group(1)) + [
        "flatten", "opt_clean", "equiv_make gold gate equiv", "hierarchy -top equiv", "equiv_simple", "equiv_induct",
        "equiv_status -assert"]
    text, rc = _run("\n".join(lines) + "\n", run, "same")
    if rc != 0:
        if re.search(r"Found \d+ unproven \$equiv cells", text):
            return False
        err = re.search(r"^ERROR:.*$", text, re.M)
        raise ViafingerError(f"yosys failed comparing {gold_src} and {gate_src} "
                             f"({err.group(0) if err else f'exit {rc}'}); see {run / 'same.log'}")
    return True


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m viafinger.signoff.amul", description=__doc__.split("\n")[0])
    ap.add_argument("--out", help=f"default {source_path()}")
    ap.add_argument("--prove", action="store_true", help="prove the committed source equal to a*b (and its twin to it)")
    ap.add_argument("--jobs", type=int, default=1)
    a = ap.parse_args(argv)
    try:
        if a.prove:
            run = paths.run_dir("amul", "prove")
            pf = prove(source_path(), run / "ours", a.jobs)
            print(f"{len(pf.proved)} of {len(pf.cases)} cases proved, {len(pf.failed)} failed, {pf.seconds:.1f} s")
            tw = run / f"{DESIGN}_kit.v"
            tw.write_text(twin(source_path().read_text()))
            same = prove_same(source_path(), tw, run / "twin")
            print(f"the twin {'equal' if same else 'NOT equal'} to it")
            return 0 if pf.equal and same else 1
        print(write(Path(a.out) if a.out else None))
    except ViafingerError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
