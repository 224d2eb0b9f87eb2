"""The demonstration block (block.DESIGN, block/csacc6: a 6-bit carry-save accumulator with
a two-stage ripple adder and an odd parity bit, every cell of ours instantiated several
times) through OpenROAD-flow-scripts and its sign-off, with our cells. The same block in
kit cells: tests/test_block_kit.py (its own module, so that pytest-xdist runs the two
flows in two workers at once).

One flow run per module on the Makefile's BLOCK_CORES (VIAFINGER_BLOCK_CORES; else a
quarter of the machine, so the two flows and the other test workers add up to nproc),
then: each of our instances in the final netlist with its cell and, per cell, as many as
the source instantiates, no kit cell of one of our functions; Magic and KLayout DRC at the
spec's allowance (0); LVS match (judged from netgen's JSON); timing met at every sign-off
corner; the figures of reports/block.md's `ours` column re-derived independently
(tests/blockfig.py). Without the flow: the design's RTL accumulates (Icarus, our Verilog
models; the kit variant's RTL with the kit's models) and every kit cell with the function
of one of ours is dont_use (derived from the kit Liberty by truth tables).

Cases just past each gate, each asserted to fail: a met1 sliver 0.005 um under minimum
width; one input of one of our instances moved to another net, one instance removed
(LVS); the clock period 0.05 ns past the worst slack (STA); one of our instances
replaced by its kit equivalent, one lost, one extra (the count); each kit equivalent the
design's config lists taken out of DONT_USE_CELLS, one at a time (DONT_USE); an operand,
a registered carry or a parity input moved in the RTL (the accumulator check); a function
one minterm off finds no kit equivalent; each report figure (the total power at tt and its
parts, internal, switching and leakage, among them) times 2 and each just past its
tolerance on both sides (tests/cases/block_report/, with the edges just inside that pass);
the sign-off STA's total power at tt 1.1 block.POWER_SUM_TOL off its parts' sum, above and
below (0.9 of it passes).

At the end, the gates' own cases of tests/README.md's table (just past each limit, one item
alone, the worst in both orders, garbled or removed input), on copies of this run's logs,
reports, netlists and STA output: OpenROAD's STA replaced by block_sta.tcl under tclsh with
stubbed commands, or by edited copies of its output; Magic's and KLayout's DRC reports and the
router's output replaced by edited copies.
"""
from __future__ import annotations

import dataclasses
import json
import os
import re
import shutil
import subprocess
import sys
from collections import Counter
from pathlib import Path
from types import SimpleNamespace
from xml.etree.ElementTree import ParseError

import klayout.db as db
import pytest

import blockcheck
import blockfig
from viafinger import cells, kit, paths, spec
from viafinger.errors import BadInput, ViafingerError
from viafinger.signoff import block, block_report, magic

DESIGN = block.DESIGN
# One flow per module: with pytest-xdist run `--dist loadgroup` (make test) so that
# every test of this module lands on the worker that ran the flow.
pytestmark = pytest.mark.xdist_group("block")

FA_IN = ("A", "B", "CIN")
FA_OUT = {"COUT": "(A&B) | (A&CIN) | (B&CIN)",
          "SUM": "(A&!B&!CIN) | (!A&B&!CIN) | (!A&!B&CIN) | (A&B&CIN)"}
KIT_FA = ("sky130_fd_sc_hd__fa_1", "sky130_fd_sc_hd__fa_2", "sky130_fd_sc_hd__fa_4",
          "sky130_fd_sc_hd__fah_1")
HA_IN = ("A", "B")
HA_OUT = {"COUT": "A&B", "SUM": "(A&!B) | (!A&B)"}
KIT_HA = ("sky130_fd_sc_hd__ha_1", "sky130_fd_sc_hd__ha_2", "sky130_fd_sc_hd__ha_4")
MAJ_IN = ("A", "B", "C")
MAJ_OUT = {"X": "(A&B) | (A&C) | (B&C)"}
KIT_MAJ = ("sky130_fd_sc_hd__maj3_1", "sky130_fd_sc_hd__maj3_2", "sky130_fd_sc_hd__maj3_4")
XOR_IN = ("A", "B")
XOR_OUT = {"X": "(A&!B) | (!A&B)"}
KIT_XOR = ("sky130_fd_sc_hd__xor2_1", "sky130_fd_sc_hd__xor2_2", "sky130_fd_sc_hd__xor2_4")
SEVERAL = 2          # each cell of ours instantiated at least this many times


# ----------------------------------------------------------------------------- fixtures

flow, so, neg_dir = blockcheck.fixtures(DESIGN, "ours")


def _src() -> Path:
    return block.source_verilog(DESIGN)


# ----------------------------------------------------------------------------- kit equivalents

def test_equivalents_of_the_full_adder():
    """Every kit cell computing COUT = maj(A,B,CIN) and SUM = A^B^CIN, whatever its pins
    are called (fah_1 names its carry input CI); none with an inverted pin."""
    for ins in (FA_IN, ("CIN", "B", "A")):
        eq = block.equivalents(ins, FA_OUT)
        assert eq == sorted(KIT_FA), eq


def test_equivalents_of_the_inverter():
    eq = block.equivalents(("A",), {"Y": "!A"})
    for c in ("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__inv_16", "sky130_fd_sc_hd__clkinv_1",
              "sky130_fd_sc_hd__clkinvlp_2", "sky130_fd_sc_hd__bufinv_8"):
        assert c in eq
    assert "sky130_fd_sc_hd__buf_1" not in eq and "sky130_fd_sc_hd__einvn_1" not in eq


def test_equivalents_of_the_half_adder():
    """Two outputs matched in either order, inputs in either order: ha_1/2/4 only."""
    for ins in (HA_IN, ("B", "A")):
        assert block.equivalents(ins, HA_OUT) == sorted(KIT_HA)
    swapped = {"SUM": HA_OUT["COUT"], "COUT": HA_OUT["SUM"]}   # the outputs named the other way
    assert block.equivalents(HA_IN, swapped) == sorted(KIT_HA)


def test_equivalents_of_the_majority_gate():
    """Three inputs in any order: maj3_1/2/4 only."""
    for ins in (MAJ_IN, ("C", "A", "B")):
        assert block.equivalents(ins, MAJ_OUT) == sorted(KIT_MAJ)


def test_equivalents_of_the_xor():
    """By truth table only: xor2_1/2/4; xnor2 (the inverse) is not one, and it is found
    for the inverted function."""
    assert block.equivalents(XOR_IN, XOR_OUT) == sorted(KIT_XOR)
    xnor = block.equivalents(XOR_IN, {"Y": "!((A&!B) | (!A&B))"})
    assert xnor == ["sky130_fd_sc_hd__xnor2_1", "sky130_fd_sc_hd__xnor2_2", "sky130_fd_sc_hd__xnor2_4"]


INV_OUT = {"Y": "!A"}


@pytest.mark.parametrize("ins,outs,edit", [
    (FA_IN, FA_OUT, {"SUM": "(A&!B&!CIN) | (!A&B&!CIN) | (!A&!B&CIN)"}),
    (FA_IN, FA_OUT, {"COUT": "(A&B) | (A&CIN)"}),
    (HA_IN, HA_OUT, {"COUT": "A&B | !A&!B"}),
    (HA_IN, HA_OUT, {"SUM": "A&!B"}),
    (MAJ_IN, MAJ_OUT, {"X": "(A&B&!C) | (A&!B&C) | (!A&B&C)"}),
    (MAJ_IN, MAJ_OUT, {"X": "(A&B) | (A&C) | (B&C) | (!A&!B&!C)"}),
    (XOR_IN, XOR_OUT, {"X": "(A&!B) | (!A&B) | (A&B)"}),
    (XOR_IN, XOR_OUT, {"X": "!A&B"}),
    (("A",), INV_OUT, {"Y": "!A | A"}),
], ids=["fa_sum", "fa_cout", "ha_cout", "ha_sum", "maj_term_dropped", "maj_term_added",
        "xor_term_added", "xor_term_dropped", "inv_is_const"])
def test_equivalents_one_minterm_off(ins, outs, edit):
    """Each function with one output one minterm off (the inverter: a constant): none of
    the right function's kit cells is found. (A two-input function one minterm off an
    XOR is an or2 or an and2b: those are found, as what they are.)"""
    right = set(block.equivalents(ins, outs))
    assert right
    found = block.equivalents(ins, dict(outs, **edit))
    assert not right & set(found), found


def test_equivalents_of_every_registered_cell_match_its_kit_equivalent():
    """Each registered cell's own kit_equivalent is found by its function."""
    for name in cells.names():
        cd = cells.get(name)
        assert cd.kit_equivalent in block.kit_equivalents(name), name


# ----------------------------------------------------------------------------- no flow needed

def test_block_uses_every_registered_cell():
    used = block.our_cells(_src())
    assert used == cells.names(), f"the block instantiates {used}, the library has {cells.names()}"


def test_block_uses_each_cell_several_times():
    n = Counter(c for c in block.source_instances(_src()).values() if c.startswith(block.OUR_PREFIX))
    few = {c: k for c, k in n.items() if k < SEVERAL}
    assert n and not few, f"instantiated fewer than {SEVERAL} times: {few}"


def test_dont_use_covers_every_kit_equivalent():
    """The resizer swaps for any kit cell of the same function: all of them are dont_use."""
    req = block.dont_use_required(DESIGN)
    assert sorted(req) == block.our_cells(_src()) and req
    assert all(req.values()), req
    assert block.dont_use_problems(block.config_path(DESIGN), req) == []


def _config_lists() -> set[str]:
    """The kit cells the design's config itself puts in DONT_USE_CELLS (without the platform's)."""
    return set(block.config_values(block.config_path(DESIGN), ["DONT_USE_CELLS"])["DONT_USE_CELLS"].split())


def test_dont_use_config_lists_what_the_platform_does_not():
    """Every derived kit equivalent is in the design's list or in the platform's."""
    req = block.dont_use_required(DESIGN)
    mine = _config_lists()
    platform = set(block.config_values(block.config_path(DESIGN), ["DONT_USE_CELLS"], platform=True)
                   ["DONT_USE_CELLS"].split()) - mine
    left = {k for eq in req.values() for k in eq} - mine - platform
    assert not left, left


def test_dont_use_fails_with_one_kit_equivalent_usable(tmp_path):
    """Each derived kit equivalent that the design's config lists, taken out of
    DONT_USE_CELLS one at a time: the derivation names exactly that cell."""
    req = block.dont_use_required(DESIGN)
    mine = _config_lists()
    removed = sorted({k for eq in req.values() for k in eq} & mine)
    for cell in req:
        assert cells.get(cell).kit_equivalent in removed, cell
    for left in removed:
        cfg = tmp_path / f"config_{left}.mk"
        cfg.write_text(f"include {block.config_path(DESIGN)}\n"
                       f"DONT_USE_CELLS := $(filter-out {left},$(DONT_USE_CELLS))\n")
        bad = block.dont_use_problems(cfg, req)
        assert len(bad) == 1 and re.search(rf"\b{left}\b", bad[0]), (left, bad)
        owner = [c for c, eq in req.items() if left in eq]
        assert f"{owner[0]}'s function" in bad[0], (left, bad)


# The block's RTL against a behavioural accumulator: a new x every cycle from a fixed seed,
# clr (asynchronous, like the block's) at the start and about once every 128 cycles; s and
# par compared on every falling edge once the model's pipeline holds a value.
# s after edge n + LATENCY is the sum of the x sampled at edges 1..n since the clear.
LATENCY = 4
CYCLES = 40000          # every (accumulator, x) pair of 64 x 64 many times over
SEED = spec.spec()["block"]["or_seed"]
_TB = """`timescale 1ns/1ps
module tb;
    reg clk = 0, clr = 1;
    reg [5:0] x = 0;
    wire [5:0] s;
    wire par;
    reg [5:0] xq_m, acc_m;
    reg [5:0] d [1:%(lat)d - 1];
    integer n, i, bad, checked, seed;
    %(top)s dut (.clk(clk), .clr(clr), .x(x), .s(s), .par(par));
    always #5 clk = ~clk;
    always @(posedge clk) xq_m <= x;
    always @(posedge clk or posedge clr)
        if (clr) acc_m <= 6'd0;
        else     acc_m <= acc_m + xq_m;
    always @(posedge clk) begin
        d[1] <= acc_m;
        for (i = 2; i < %(lat)d; i = i + 1) d[i] <= d[i - 1];
    end
    initial begin
        bad = 0; checked = 0; seed = %(seed)d;
        for (n = 0; n < %(cycles)d; n = n + 1) begin
            @(negedge clk);
            if (^d[%(lat)d - 1] !== 1'bx) begin
                checked = checked + 1;
                if ({s, par} !== {d[%(lat)d - 1], ~^d[%(lat)d - 1]}) begin
                    if (bad < 5) $display("MISMATCH cycle %%0d: s %%b par %%b, want %%b %%b", n, s, par,
                                          d[%(lat)d - 1], ~^d[%(lat)d - 1]);
                    bad = bad + 1;
                end
            end
            x = $random(seed);
            clr = (n < 2) || (($random(seed) & 127) == 0);
        end
        $display("CHECKED %%0d BAD %%0d", checked, bad);
        $finish;
    end
endmodule
"""


def _accumulates(src: Path, d: Path, models: list[Path], defines: tuple[str, ...] = ()) -> int:
    """Icarus: the block's RTL against the behavioural accumulator; mismatches."""
    d.mkdir(parents=True, exist_ok=True)
    tb = d / "tb.v"
    tb.write_text(_TB % {"top": DESIGN, "lat": LATENCY, "cycles": CYCLES, "seed": SEED})
    exe = d / "tb.vvp"
    p = subprocess.run(["iverilog", "-g2012", *[f"-D{x}" for x in defines], "-o", str(exe), str(tb),
                        str(src), *map(str, models)], capture_output=True, text=True)
    assert p.returncode == 0, p.stderr[-3000:]
    p = subprocess.run(["vvp", "-n", str(exe)], capture_output=True, text=True, cwd=d)
    m = re.search(r"^CHECKED (\d+) BAD (\d+)$", p.stdout, re.M)
    assert m, p.stdout[-2000:] + p.stderr[-2000:]
    assert int(m.group(1)) > CYCLES - 16, f"only {m.group(1)} cycles checked"
    return int(m.group(2))


def test_rtl_accumulates(tmp_path):
    """s = the sum of every x since the clear (mod 64), LATENCY edges later, par its odd
    parity; our cells through our Verilog models."""
    assert _accumulates(_src(), tmp_path, [paths.verilog()]) == 0


def test_kit_variant_rtl_accumulates(tmp_path):
    """The kit variant's RTL (each of our cells replaced by its kit_equivalent) through
    the kit's own Verilog models: the substitution keeps the function."""
    v = tmp_path / f"{DESIGN}_kit.v"
    v.write_text(block._kit_source(DESIGN))
    vdir = kit.path("sc_verilog").parent
    assert _accumulates(v, tmp_path / "sim", [vdir / "primitives.v", kit.path("sc_verilog")],
                        ("FUNCTIONAL", "UNIT_DELAY=#0")) == 0


@pytest.mark.parametrize("old,new", [(".CIN(xq[3])", ".CIN(xq[2])"), ("k3_q <= k[3];", "k3_q <= k[2];"),
                                     ("sh   <= sa[5:3];", "sh   <= sn[5:3];"),
                                     ("u_p05 (.A(p03), .B(p45)", "u_p05 (.A(p03), .B(p23)")],
                         ids=["operand_from_the_bit_below", "registered_carry_from_bit_2",
                              "high_half_not_registered_state", "parity_misses_bits_4_5"])
def test_rtl_check_fails(tmp_path, old, new):
    """An operand bit moved, the registered carry taken from the wrong bit, the high half
    fed the next state instead of the registered one, a parity input moved."""
    text = _src().read_text()
    new = text.replace(old, new)
    assert new != text and text.count(old) == 1
    bad = tmp_path / f"{DESIGN}.v"
    bad.write_text(new)
    assert _accumulates(bad, tmp_path / "sim", [paths.verilog()]) > 0


def _with_flops(src: dict[str, str]) -> dict[str, str]:
    return dict(src, _100_="sky130_fd_sc_hd__dfxtp_1", _101_="sky130_fd_sc_hd__dfrtp_1",
                input1="sky130_fd_sc_hd__buf_2")


def test_cell_count_of_the_source_passes():
    src = block.source_instances(_src())
    eq = {c: block.kit_equivalents(c) for c in block.our_cells(_src())}
    assert block.our_cell_problems(src, _with_flops(src), eq) == []


@pytest.mark.parametrize("how", ["kit_equivalent", "lost", "extra"])
def test_cell_count_fails(how):
    src = block.source_instances(_src())
    eq = {c: block.kit_equivalents(c) for c in block.our_cells(_src())}
    final = _with_flops(src)
    inst, cell = sorted(src.items())[0]
    if how == "kit_equivalent":
        final[inst] = cells.get(cell).kit_equivalent
    elif how == "lost":
        del final[inst]
    else:
        final["u_extra"] = cell
    assert block.our_cell_problems(src, final, eq)


# ----------------------------------------------------------------------------- pin access

def _library_lefs() -> dict:
    """Every cell of ours (the block's and the rest of the library): a cell a design may
    place must be reachable and leavable by the router."""
    names = set(cells.names()) | set(block.our_cells(_src()))
    return {c: paths.lef(c) for c in sorted(names)}


def test_pin_access_of_our_cells(tmp_path):
    """Every signal pin of every cell of ours has an access point for the detailed router,
    in every orientation the rows allow (DRT-0073 stops the flow)."""
    lefs = _library_lefs()
    assert block.pin_access_problems(lefs, tmp_path, threads=block.default_cores()) == []


def _pin_box(text: str, pin: str, grow: float = 0.3) -> tuple[float, float, float, float]:
    """The bounding box of `pin`'s LEF shapes grown `grow` um each way."""
    m = re.search(rf"\n  PIN {pin}\n(.*?)\n  END {pin}\n", text, re.S)
    xs, ys = [], []
    for r in re.findall(r"RECT\s+([-0-9.]+)\s+([-0-9.]+)\s+([-0-9.]+)\s+([-0-9.]+)", m.group(1)):
        x1, y1, x2, y2 = map(float, r)
        xs += [x1, x2]
        ys += [y1, y2]
    return min(xs) - grow, min(ys) - grow, max(xs) + grow, max(ys) + grow


def _with_obs(lef: Path, cell: str, obs: str, out: Path) -> Path:
    """`cell`'s LEF with the OBS lines `obs` added."""
    text = lef.read_text()
    if "\n  OBS\n" in text:
        new = text.replace("\n  OBS\n", "\n  OBS\n" + obs, 1)
    else:
        new = text.replace(f"\nEND {cell}\n", f"\n  OBS\n{obs}  END\nEND {cell}\n", 1)
    assert new != text
    out.write_text(new)
    return out


def _buried(lef: Path, cell: str, pin: str, out: Path) -> Path:
    """`cell`'s LEF with a met1 obstruction over `pin`'s shapes grown 0.3 um each way."""
    x1, y1, x2, y2 = _pin_box(lef.read_text(), pin)
    return _with_obs(lef, cell, f"      LAYER met1 ;\n        RECT {x1:.3f} {y1:.3f} {x2:.3f} {y2:.3f} ;\n", out)


def test_our_cells_route_alone(tmp_path):
    """Each cell of ours alone in its row, every signal pin on a net to the same pin one
    row up: global and detailed routing end with 0 violations within the block's
    iteration limit (a pin the router reaches but cannot leave shows here)."""
    lefs = _library_lefs()
    assert block.cell_array_problems(lefs, tmp_path, threads=block.default_cores()) == []


def _boxed(lef: Path, cell: str, pin: str, out: Path) -> Path:
    """`cell`'s LEF with `pin` boxed in: a met1 ring 0.3 um around its shapes (0.14 wide)
    and met2 over them, so that no route can leave it."""
    x1, y1, x2, y2 = _pin_box(lef.read_text(), pin)
    w = 0.14
    ring = [(x1 - w, y1 - w, x2 + w, y1), (x1 - w, y2, x2 + w, y2 + w),
            (x1 - w, y1, x1, y2), (x2, y1, x2 + w, y2)]
    obs = "      LAYER met1 ;\n" + "".join(
        f"        RECT {a:.3f} {b:.3f} {c:.3f} {d:.3f} ;\n" for a, b, c, d in ring)
    obs += f"      LAYER met2 ;\n        RECT {x1 - w:.3f} {y1 - w:.3f} {x2 + w:.3f} {y2 + w:.3f} ;\n"
    return _with_obs(lef, cell, obs, out)


def test_route_alone_fails_on_a_boxed_pin(tmp_path):
    """The inverter's input boxed in (met1 ring, met2 over it): the check names it."""
    cell = "viafinger_hd__inv_1"
    pin = cells.get(cell).inputs[0]
    lef = _boxed(paths.lef(cell), cell, pin, tmp_path / f"{cell}.lef")
    bad = block.cell_array_problems({cell: lef}, tmp_path / "run", threads=block.default_cores())
    assert bad and f"{cell}/{pin}" in " ".join(bad), bad


def _pins_under(text: str, box: tuple) -> set[str]:
    """The signal pins with a LEF shape inside `box` (x1, y1, x2, y2)."""
    out = set()
    for name, body in re.findall(r"\n  PIN (\S+)\n(.*?)\n  END \1\n", text, re.S):
        if "USE SIGNAL" not in body:
            continue
        for r in re.findall(r"RECT\s+([-0-9.]+)\s+([-0-9.]+)\s+([-0-9.]+)\s+([-0-9.]+)", body):
            x1, y1, x2, y2 = map(float, r)
            if x1 < box[2] and x2 > box[0] and y1 < box[3] and y2 > box[1]:
                out.add(name)
    return out


def test_pin_access_fails_on_a_buried_pin(tmp_path):
    """The first input of each cell of ours under a met1 obstruction: that pin is named, or,
    where the obstruction buries other pins too (fa_1's A is a met1 bus across the cell:
    its box buries CIN's access as well; OpenROAD stops at the first pin it cannot reach),
    one of the pins it buries."""
    for cell in block.our_cells(_src()):
        pin = cells.get(cell).inputs[0]
        lef = _buried(paths.lef(cell), cell, pin, tmp_path / f"{cell}.lef")
        under = _pins_under(paths.lef(cell).read_text(), _pin_box(paths.lef(cell).read_text(), pin))
        bad = block.pin_access_problems({cell: lef}, tmp_path / cell, threads=block.default_cores())
        named = {b.split(":")[0].split("/")[1] for b in bad if b.startswith(f"{cell}/")}
        assert named and named <= under and (pin in named or len(under) > 1), (bad, under)


@pytest.mark.parametrize("kw", [{"design": "nosuch"}, {"variant": "nosuch"}, {"cores": 0}, {"cores": 1.5}])
def test_bad_input_writes_nothing(kw, tmp_path):
    run = tmp_path / "run"
    args = dict(design=DESIGN, variant="ours", cores=1, run=run)
    args.update(kw)
    with pytest.raises(BadInput):
        block.run_flow(**args)
    assert not run.exists()


def _make_test_cores(n: int) -> tuple[int, int]:
    """(BLOCK_CORES, pytest workers) that `make test` would use on n processors."""
    p = subprocess.run(["make", "-n", "-s", "-C", str(paths.REPO), "test", f"NPROC={n}"],
                       capture_output=True, text=True)
    m = re.search(r"VIAFINGER_BLOCK_CORES=(\d+) .*pytest.* -n (\d+) ", p.stdout)
    assert m, p.stdout[-2000:] + p.stderr[-2000:]
    return int(m.group(1)), int(m.group(2))


@pytest.mark.parametrize("n", [2, 3, 4, 6, 8, 12, 16])
def test_make_test_cores_add_up(n, monkeypatch):
    """The block flow (on BLOCK_CORES, in its own worker) and the other workers add up to
    nproc; block.default_cores() falls back to the same BLOCK_CORES; the routability block's
    flow runs on one core whatever the host."""
    b, w = _make_test_cores(n)
    assert b >= 1 and w >= 2 and b + (w - 1) == n, (n, b, w)
    assert block.flow_cores("dense") == 1
    monkeypatch.delenv(block.CORES_ENV, raising=False)
    monkeypatch.setattr(block, "nproc", lambda: n)
    assert block.default_cores() == b


def test_block_modules_scheduled_first(request):
    """make test runs --dist loadgroup --no-loadscope-reorder: the groups go to the workers
    longest first (conftest.py orders them): the routability block's flow with our cells, the
    Liberty bench and reproduction (each per cell and corner), the pin access, the report
    bench, the demonstration block's flow with our cells, the recipe's one-core flow
    (tests/test_orfs_recipe.py). The two kit flows' modules read committed fixtures
    (viafinger/signoff/kit_flows.py): short, not among them."""
    make = (paths.REPO / "Makefile").read_text()
    assert "--dist loadgroup --no-loadscope-reorder" in make
    import conftest
    assert conftest.FIRST == ("test_dense.py", "test_liberty_bench.py", "test_liberty.py", "test_pinaccess.py",
                              "test_report.py", "test_block.py", "test_orfs_recipe.py")
    assert all((paths.TESTS / f).exists() for f in conftest.FIRST)


GROUPS_PLUGIN = """
import pytest
@pytest.hookimpl(trylast=True)
def pytest_collection_modifyitems(session, config, items):
    import conftest
    with open(config.getoption("--groups-out"), "w") as f:
        for it in items:
            names = [m.args[0] for m in it.iter_markers("xdist_group")]
            f.write("\\t".join([it.nodeid, "|".join(names), "/".join(str(x) for x in conftest.group_of(it))]) + "\\n")
def pytest_addoption(parser):
    parser.addoption("--groups-out")
"""


def test_long_modules_grouped_per_cell_and_corner(tmp_path):
    """make test's collection (a pytest --collect-only of tests/ with a plugin that writes each
    item's xdist group): every test of the Liberty bench, the reproduction and the report
    bench that names a cell is in the group of its module, corner and cell (the workers share
    them); every other test in its module's group, the block modules in their own; each
    group's tests together; the groups in FIRST's order, the heaviest cell first."""
    import conftest
    (tmp_path / "groups_plugin.py").write_text(GROUPS_PLUGIN)
    out = tmp_path / "groups.tsv"
    env = dict(os.environ, PYTHONPATH=os.pathsep.join([str(tmp_path), str(paths.TESTS)]))
    r = subprocess.run([sys.executable, "-m", "pytest", "--collect-only", "-q", "-p", "groups_plugin",
                        "-p", "no:cacheprovider", f"--groups-out={out}", str(paths.TESTS)],
                       cwd=paths.REPO, env=env, capture_output=True, text=True)
    assert r.returncode == 0 and out.exists(), r.stdout[-2000:] + r.stderr[-2000:]
    groups, mods = [], []
    for ln in out.read_text().splitlines():
        nodeid, names, grp = ln.split("\t")
        mod, corner, cell = grp.split("/")
        names = names.split("|")
        assert len(names) == 1 and names[0], (nodeid, names)
        if mod in conftest.SPLIT and cell != "None":
            assert names[0] == "::".join(x for x in (mod, corner, cell) if x != "None"), nodeid
        elif mod not in ("test_block.py", "test_orfs_recipe.py", "test_dense.py",
                         "test_pinaccess.py"):     # each a group of its own name
            assert names[0] == mod, nodeid
        if not groups or groups[-1] != names[0]:
            groups.append(names[0])
            mods.append(mod)
    assert len(groups) == len(set(groups)), "a group's tests are not together"
    split = [g for g in groups if "::" in g]
    assert {g.split("::")[0] for g in split} == set(conftest.SPLIT)
    assert {g.split("::")[-1] for g in split} == set(cells.names())
    first = [m for m in mods if m in conftest.FIRST]
    assert first == sorted(first, key=conftest.FIRST.index), "the long modules' groups are out of FIRST's order"
    assert mods[:len(first)] == first, "a module outside FIRST before one of FIRST's"
    heavy = max(cells.names(), key=conftest.cell_weight)
    assert mods[0] == conftest.FIRST[0]
    assert next(g for g in split).endswith(f"::{heavy}"), split[:3]


@pytest.mark.parametrize("value", ["0", "two", "-1"])
def test_bad_block_cores(value, monkeypatch):
    monkeypatch.setenv(block.CORES_ENV, value)
    with pytest.raises(BadInput, match=block.CORES_ENV):
        block.default_cores()


# ----------------------------------------------------------------------------- the flow

def test_flow_completes(flow):
    blockcheck.check_flow_log(flow)


def test_flow_runs_on_block_cores(flow):
    blockcheck.check_flow_cores(flow)


def test_our_cells_kept(so):
    """Each of our instances in the final netlist with its cell; per cell as many as
    instantiated; no kit cell with the function of one of ours."""
    assert so.kept == [], so.kept
    src = block.source_instances(so.flow.source_verilog)
    want = {c: n for c, n in Counter(src.values()).items() if c.startswith(block.OUR_PREFIX)}
    got = dict(Counter(so.ours.values()))
    assert got == want and got


def test_magic_drc_clean(so):
    blockcheck.check_drc(so.magic)


def test_klayout_drc_clean(so):
    blockcheck.check_drc(so.klayout)


def test_lvs_match(so):
    assert spec.spec()["block"]["lvs"] == "match"
    blockcheck.check_lvs(so, DESIGN)


def test_timing_met(so):
    blockcheck.check_timing(so)


# ----------------------------------------------------------------------------- cases that must fail

def test_drc_fails_on_sliver(so, neg_dir):
    """A met1 sliver 0.135 um wide (met1.1: 0.14) in an empty corner of the die: both decks find it
    (blockcheck.sliver_drc)."""
    blockcheck.sliver_drc(so.gds, DESIGN, neg_dir)


def _moved_input(text: str) -> str:
    """The first input of one of our instances moved to the net that the same input of
    another instance of the same cell has (a net it was not on)."""
    ours = blockcheck.ours_in_ref(text)
    for whole, cell, inst, pins in ours:
        pin = cells.get(cell).inputs[0]
        for _, cell2, inst2, pins2 in ours:
            if cell2 == cell and inst2 != inst and pins2[pin] not in pins.values():
                new = whole.replace(f".{pin}({pins[pin]})", f".{pin}({pins2[pin]})")
                assert new != whole
                return text.replace(whole, new)
    raise AssertionError("no input to move")


def _removed(text: str) -> str:
    """The middle one of our instances removed."""
    ours = blockcheck.ours_in_ref(text)
    return text.replace(ours[len(ours) // 2][0], "")


@pytest.mark.parametrize("edit", [_moved_input, _removed], ids=["moved_input", "removed_instance"])
def test_lvs_fails_on_changed_reference(so, neg_dir, edit):
    d = neg_dir / f"lvs_{edit.__name__}"
    d.mkdir()
    ref = d / f"{DESIGN}.ref.v"
    ref.write_text(edit(so.ref_v.read_text()))
    assert ref.read_text() != so.ref_v.read_text()
    res = block.netgen_lvs(so.layout_spice, ref, DESIGN, d)
    assert not res.match, "LVS passed a reference with one of our instances changed"


def test_timing_fails_just_past_slack(so, neg_dir):
    """The clock period shortened 0.05 ns past the worst setup slack: setup must fail."""
    sdc_src = Path(block.config_values(so.flow.config, ["SDC_FILE"])["SDC_FILE"])
    c = so.sta["setup_corner"]
    worst = so.sta["corners"][c]["setup"]
    period = float(re.search(r"-period\s+([0-9.]+)", sdc_src.read_text()).group(1))
    short = round(period - worst - 0.05, 4)
    d = neg_dir / "sta"
    d.mkdir()
    sdc = d / "short.sdc"
    sdc.write_text(re.sub(r"(-period\s+)[0-9.]+", rf"\g<1>{short}", sdc_src.read_text()))
    sta = block.sign_off_sta(so.flow, d, sdc=sdc)
    assert sta["corners"][c]["setup"] < 0
    assert block.timing_met(sta)


# ----------------------------------------------------------------------------- reports/block.md

def _page() -> dict:
    return block_report.parse(block_report.REPORT.read_text())


def test_report_page_reads():
    """Every figure in both columns, each ours / kit ratio as its two figures give it."""
    page = _page()
    assert block_report.ratio_problems(page) == []


def test_report_ratio_check_fails():
    page = _page()
    page["ratio"]["cell_area"] *= 1.01
    assert block_report.ratio_problems(page)


def test_report_power_note_follows_the_table():
    """The page's paragraph on the power rows (block_report.power_note) is the one its table's
    figures give: written again from the committed page's two columns, it is in the page; from
    the columns with the internal power of ours one written unit up, or with our total before
    (block_report.BEFORE) in place of today's, it is not."""
    text = block_report.REPORT.read_text()
    page = _page()
    figs = {v: page[v] for v in block_report.VARIANTS}
    assert "\n".join(block_report.power_note(figs)) in text
    up = {v: dict(f) for v, f in figs.items()}
    up["ours"]["power_internal_tt"] += 10 ** -block_report.DECIMALS["power_internal_tt"]
    before = {v: dict(f) for v, f in figs.items()}
    before["ours"]["power_tt"] = block_report.BEFORE["ours"]
    assert before != figs
    for edited in (up, before):
        assert "\n".join(block_report.power_note(edited)) not in text


@pytest.fixture(scope="module")
def derived(so):
    return blockcheck.rederive(so)


def test_report_side_of_this_run_matches_rederivation(so, derived):
    """This run's figures as the report takes them (flow metrics, sign-off STA) against the
    independent re-derivation."""
    assert block_report.problems(so.figures, derived, "ours") == []


def test_report_ours_column_matches_rederivation(derived):
    """reports/block.md's `ours` column against the re-derivation from this run."""
    assert block_report.problems(_page()["ours"], derived, "ours") == []


@pytest.mark.parametrize("name,case", blockcheck.cases("ours"), ids=lambda v: v if isinstance(v, str) else "")
def test_report_case(name, case, derived):
    blockcheck.check_case(case, _page()["ours"], derived)


# ============================================================================= the gates' own cases
# tests/README.md's table: per gate a case just past its limit, one item failing alone, the
# worst taken from unequal inputs in both orders, a garbled or removed input. Each works on
# copies of this module's flow output (the `flow` / `so` fixtures), on edited copies of its
# logs, reports and netlists, or on in-memory data; none runs the flow again.

_REAL_RUN = subprocess.run       # subprocess.run before any test replaces it


def _edit_file(path: Path, fn) -> None:
    """path rewritten as fn(its text); the edit must change it."""
    old = path.read_text()
    new = fn(old)
    assert new != old, path
    path.write_text(new)


def _sub_last(pattern: str, repl: str, text: str) -> str:
    """text with the last match of pattern replaced by repl."""
    m = list(re.finditer(pattern, text))[-1]
    return text[:m.start()] + repl + text[m.end():]


def _first_half(text: str) -> str:
    """The first half of text's lines (a file cut short)."""
    lines = text.splitlines(keepends=True)
    return "".join(lines[:len(lines) // 2])


# ----------------------------------------------------------------------------- block_flow

def _flow_copy(flow: block.Flow, d: Path) -> block.Flow:
    """The flow as run, with its logs, its router DRC report and flow.log copied into d (to be
    edited) and its results folder linked (check_flow_log reads only that 6_final.def and
    6_final.gds exist)."""
    new = dataclasses.replace(flow, run=d, work=d / "work")
    shutil.copytree(flow.logs, new.logs)
    new.reports.mkdir(parents=True)
    shutil.copy(flow.reports / "5_route_drc.rpt", new.reports / "5_route_drc.rpt")
    new.results.parent.mkdir(parents=True, exist_ok=True)
    new.results.symlink_to(flow.results, target_is_directory=True)
    shutil.copy(flow.run / "flow.log", d / "flow.log")
    return new


# case: (file of the copy, edit) one step past what check_flow_log accepts, every other file as run
FLOW_LOG_CASES = {
    "as_run": None,
    "route_ends_at_1_violation": (
        "logs/5_2_route.log", lambda t: _sub_last(r"Number of violations = 0\b", "Number of violations = 1", t)),
    "seed_one_more": ("logs/5_2_route.log", lambda t: re.sub(r"-or_seed\s+\d+", f"-or_seed {SEED + 1}", t)),
    "seed_one_less": ("logs/5_2_route.log", lambda t: re.sub(r"-or_seed\s+\d+", f"-or_seed {SEED - 1}", t)),
    "iterations_one_more": ("logs/5_2_route.log", lambda t: re.sub(
        r"-droute_end_iter\s+\d+", f"-droute_end_iter {block.ROUTE_ITERATIONS + 1}", t)),
    "iterations_one_less": ("logs/5_2_route.log", lambda t: re.sub(
        r"-droute_end_iter\s+\d+", f"-droute_end_iter {block.ROUTE_ITERATIONS - 1}", t)),
    "route_drc_report_one_line": ("reports/5_route_drc.rpt", lambda t: t + "violation type: Short\n"),
    "error_line_in_flow_log": ("flow.log", lambda t: t + "[ERROR GRT-0000] one error line\n"),
    "exit_status_1": "returncode",
}


@pytest.mark.parametrize("case", list(FLOW_LOG_CASES))
def test_flow_log_just_past(flow, neg_dir, case):
    """check_flow_log on a copy of this run's logs with one file edited one step past what it
    accepts, every other file as run: the router's last iteration leaves 1 violation (not 0),
    the router ran with the spec's seed one more or one less, with the iteration limit one more
    or one less, its DRC report holds one line, flow.log holds one [ERROR line, the flow exits
    with 1. Each fails; the copy as run passes."""
    d = neg_dir / f"flow_log_{case}"
    d.mkdir()
    cp = _flow_copy(flow, d)
    how = FLOW_LOG_CASES[case]
    if how is None:
        blockcheck.check_flow_log(cp)
        return
    if how == "returncode":
        cp.returncode = 1
    else:
        where, edit = how
        _edit_file({"logs": cp.logs, "reports": cp.reports}.get(where.split("/")[0], d) / Path(where).name, edit)
    with pytest.raises(AssertionError):
        blockcheck.check_flow_log(cp)


@pytest.mark.parametrize("delta", [1, -1], ids=["one_more", "one_fewer"])
@pytest.mark.parametrize("log", ["3_3_place_gp.log", "5_2_route.log"])
def test_flow_threads_one_tool_off(flow, neg_dir, log, delta):
    """check_flow_threads on a copy of this run's logs: as run it passes; one tool's log
    (global placement, detailed routing) reporting one thread more or one fewer than the flow's
    cores, every other log as run, fails."""
    d = neg_dir / f"threads_{log}_{delta}"
    d.mkdir()
    cp = _flow_copy(flow, d)
    blockcheck.check_flow_threads(cp)
    _edit_file(cp.logs / log, lambda t: re.sub(r"Using \d+ thread\(s\)", f"Using {flow.cores + delta} thread(s)", t))
    with pytest.raises(AssertionError):
        blockcheck.check_flow_threads(cp)


# ----------------------------------------------------------------------------- block_timing

_SC = spec.spec()["block"]["signoff_corners"]
SLACK_TERMS = [(_SC["setup"], "setup"), (_SC["hold"], "hold"), (_SC["typical"], "setup"), (_SC["typical"], "hold")]
LIMITS = ("slew_violations", "cap_violations", "fanout_violations")
LIMIT_TERMS = [(c, lim) for c in spec.corner_keys() for lim in LIMITS]


@pytest.mark.parametrize("corner,term", SLACK_TERMS + LIMIT_TERMS,
                         ids=[f"{t}_at_{c}" for c, t in SLACK_TERMS + LIMIT_TERMS])
def test_timing_term_just_past(so, corner, term):
    """timing_met on a copy of this run's STA output with one term of one corner at its limit,
    then one printed unit past it, every other term and corner as run: a slack of exactly 0
    passes and -0.0001 ns (one unit of block_sta.tcl's 4 digits) fails; 0 violations of a
    limit pass and 1 fails. The one problem names that term at that corner."""
    sta = json.loads(json.dumps(so.sta))
    at, past = (0, 1) if term in LIMITS else (0.0, -0.0001)
    sta["corners"][corner][term] = at
    assert block.timing_met(sta) == []
    sta["corners"][corner][term] = past
    bad = block.timing_met(sta)
    assert len(bad) == 1 and term in bad[0] and bad[0].endswith(f" at {corner}"), bad


def test_timing_hold_fails_at_the_hold_corner_alone(so, neg_dir):
    """Sign-off STA of this run (block_sta.tcl in OpenROAD) with the SDC's hold uncertainty
    raised by the worst hold slack at the hold corner plus 0.001 ns: hold fails there (about
    -0.001 ns) and at no other corner where hold is judged (the typical corner's larger hold
    slack stays positive; setup and the limits as run). One problem, naming the hold corner."""
    sdc_src = Path(block.config_values(so.flow.config, ["SDC_FILE"])["SDC_FILE"])
    sdc_text = sdc_src.read_text()
    (u0, clock_ref), = block.read_sdc(sdc_src)["set_clock_uncertainty"]
    hc, tc = so.sta["hold_corner"], so.sta["typical_corner"]
    raise_by = so.sta["corners"][hc]["hold"] + 0.001
    assert so.sta["corners"][tc]["hold"] > raise_by + 0.01
    d = neg_dir / "sta_hold_alone"
    d.mkdir()
    sdc = d / "hold.sdc"
    sdc.write_text(sdc_text + f"\nset_clock_uncertainty -hold {float(u0) + raise_by:.4f} {clock_ref}\n")
    sta = block.sign_off_sta(so.flow, d, sdc=sdc)
    assert -0.0016 < sta["corners"][hc]["hold"] < -0.0004, sta
    assert block.timing_met(sta) == [f"hold slack {sta['corners'][hc]['hold']:.3f} ns at {hc}"]


# OpenROAD's commands that block_sta.tcl calls, stubbed for tclsh: each report is read from
# $::env(VF_FAKE_REPORTS), a Tcl file setting ::canned(<corner>,<max|min|max_slew|
# max_capacitance|max_fanout|power>); a report missing there is a Tcl error.
STA_PRELUDE = r"""
source $::env(VF_FAKE_REPORTS)
set ::capturing 0
set ::captured {}
namespace eval sta {}
proc sta::redirect_string_begin {} { set ::capturing 1; set ::captured {} }
proc sta::redirect_string_end {} { set ::capturing 0; return $::captured }
proc vf_emit {text} { if {$::capturing} { append ::captured $text } else { puts -nonewline $text } }
proc vf_opt {words name} { return [lindex $words [expr {[lsearch -exact $words $name] + 1}]] }
foreach cmd {read_db define_corners read_liberty read_sdc set_propagated_clock
             define_process_corner extract_parasitics read_spef} {
    proc $cmd args {}
}
proc all_clocks {} { return core_clock }
proc write_spef {path} { close [open $path w] }
proc report_checks args {
    if {[vf_opt $args -format] ne "slack_only"} { return }
    vf_emit $::canned([vf_opt $args -scenes],[vf_opt $args -path_delay])
}
proc report_check_types args {
    foreach check {max_slew max_capacitance max_fanout} {
        if {"-$check" in $args} { vf_emit $::canned([vf_opt $args -scenes],$check) }
    }
}
proc report_power args { vf_emit $::canned([vf_opt $args -corner],power) }
source [lindex $argv end]
exit 0
"""
CHECK_OF = {"slew_violations": "max_slew", "cap_violations": "max_capacitance", "fanout_violations": "max_fanout"}


def _slack_only(groups: list[tuple[str, float]]) -> str:
    """report_checks -format slack_only as OpenSTA prints it: one line per path group."""
    return ("Group                                    Slack\n" + "-" * 46 + "\n"
            + "".join(f"{g:<36}{s:>10.4f}\n" for g, s in groups) + "\n")


def _violators(check: str, n: int) -> str:
    """report_check_types -<check> -violators: nothing when met, else one VIOLATED line each."""
    if not n:
        return ""
    return (f"{check.replace('_', ' ')}\n\nPin                                    Limit    Value   Slack\n"
            + "-" * 60 + "\n" + "".join(f"u{i}/X  0.75  0.80  -0.05 (VIOLATED)\n" for i in range(n)) + "\n")


def _power(total, internal, switching, leakage) -> str:
    """report_power's head and Total row as OpenSTA prints them with -digits 8 (Internal,
    Switching, Leakage, Total in W, then the share); a figure given as text is printed as it
    is, one given as None is left out (a column gone)."""
    cols = " ".join(x if isinstance(x, str) else f"{x:.8e}"
                    for x in (internal, switching, leakage, total) if x is not None)
    return ("Group                      Internal      Switching        Leakage          Total\n"
            + "-" * 80 + "\n" + f"Total                {cols} 100.0%\n")


def _power_of(v: dict) -> str:
    """report_power of one corner of a run's STA output (its total and the total's parts)."""
    return _power(v["power"], v["power_internal"], v["power_switching"], v["power_leakage"])


def _sta_reports(sta: dict, least_first: bool = False) -> dict[str, str]:
    """The reports block_sta.tcl reads, made from a run's STA output: per corner two path
    groups (core_clock at the run's worst slack, asynchronous 0.5 ns above it; the least last,
    in the order OpenSTA printed them for this run, or first), the run's violators and power."""
    out = {}
    for c, v in sta["corners"].items():
        for path_delay, key in (("max", "setup"), ("min", "hold")):
            groups = [("asynchronous", v[key] + 0.5), ("core_clock", v[key])]
            out[f"{c},{path_delay}"] = _slack_only(groups[::-1] if least_first else groups)
        for key, check in CHECK_OF.items():
            out[f"{c},{check}"] = _violators(check, v[key])
        out[f"{c},power"] = _power_of(v)
    return out


def _fake_openroad(monkeypatch, d: Path, reports: dict | None = None, out_text: str | None = None,
                   rc: int = 0) -> None:
    """subprocess.run with OpenROAD replaced, for block.sign_off_sta: with `reports`,
    block_sta.tcl itself runs under tclsh with OpenROAD's commands stubbed (STA_PRELUDE) to
    read them; else `out_text` (if not None) is written as its output (sta.json) and the exit
    status is `rc`. Every other command runs."""
    prelude = d / "sta_prelude.tcl"
    prelude.write_text(STA_PRELUDE)
    canned = d / "canned_reports.tcl"

    def run(cmd, *a, **kw):
        if cmd[0] != "openroad":
            return _REAL_RUN(cmd, *a, **kw)
        if reports is not None:
            canned.write_text("".join(f"set ::canned({k}) {{{v}}}\n" for k, v in reports.items()))
            kw["env"] = dict(kw["env"], VF_FAKE_REPORTS=str(canned))
            return _REAL_RUN(["tclsh", str(prelude), *cmd[1:]], *a, **kw)
        if out_text is not None:
            Path(kw["env"]["VF_OUT"]).write_text(out_text)
        return subprocess.CompletedProcess(cmd, rc, "", "")
    monkeypatch.setattr(subprocess, "run", run)


@pytest.mark.parametrize("least_first", [False, True], ids=["least_last", "least_first"])
def test_sta_worst_slack_over_path_groups_in_both_orders(so, neg_dir, monkeypatch, least_first):
    """block_sta.tcl's worst slack of a corner (the least over its path groups' slack_only
    lines), run under tclsh with OpenROAD's commands stubbed, through block.sign_off_sta: two
    groups of unequal slack per corner and check, the least the last (the order of this run's
    report) or the first. This run's figures come back in either order. Then the other group
    at -0.0001 ns at the setup corner, first or last: setup there is -0.0001 and fails alone."""
    d = neg_dir / f"sta_groups_{'least_first' if least_first else 'least_last'}"
    d.mkdir()
    reports = _sta_reports(so.sta, least_first)
    _fake_openroad(monkeypatch, d, reports=reports)
    sta = block.sign_off_sta(so.flow, d)
    assert sta["corners"] == so.sta["corners"]
    assert block.timing_met(sta) == []
    sc = so.sta["setup_corner"]
    groups = [("asynchronous", -0.0001), ("core_clock", so.sta["corners"][sc]["setup"])]
    reports[f"{sc},max"] = _slack_only(groups if least_first else groups[::-1])
    _fake_openroad(monkeypatch, d, reports=reports)
    sta = block.sign_off_sta(so.flow, d)
    assert sta["corners"][sc]["setup"] == -0.0001
    assert block.timing_met(sta) == [f"setup slack -0.000 ns at {sc}"]


def test_sta_violators_counted_per_corner(so, neg_dir, monkeypatch):
    """block_sta.tcl's limit counts (VIOLATED lines of report_check_types -violators), under
    tclsh with OpenROAD's commands stubbed, through block.sign_off_sta: one slew violator at
    the first corner, one capacitance violator at the second, one fan-out violator at the
    third, the rest of this run's reports as run: each count 1 where it was put, 0 elsewhere,
    and the gate names those three alone."""
    d = neg_dir / "sta_violators"
    d.mkdir()
    reports = _sta_reports(so.sta)
    put = dict(zip(spec.corner_keys(), LIMITS))
    for c, lim in put.items():
        reports[f"{c},{CHECK_OF[lim]}"] = _violators(CHECK_OF[lim], 1)
    _fake_openroad(monkeypatch, d, reports=reports)
    sta = block.sign_off_sta(so.flow, d)
    for c in spec.corner_keys():
        assert {lim: sta["corners"][c][lim] for lim in LIMITS} == {lim: int(put[c] == lim) for lim in LIMITS}
    assert sorted(block.timing_met(sta)) == sorted(f"1 {lim} at {c}" for c, lim in put.items())


def _run_sta_json(so) -> str:
    """The STA output (sta.json) this run's sign-off wrote."""
    return (so.flow.run / "signoff" / "sta" / "sta.json").read_text()


def _sta_json_edited(edit):
    """A case: this run's sta.json with edit(corners) applied."""
    def make(so):
        data = json.loads(_run_sta_json(so))
        edit(data["corners"])
        return dict(out_text=json.dumps(data))
    return make


def _tt_power_edited(**figures):
    """A case: this run's reports for block_sta.tcl with the typical corner's report_power
    printing `figures` (total, internal, switching, leakage: text, or None for a column gone)
    in place of the run's."""
    def make(so):
        r = _sta_reports(so.sta)
        v = so.sta["corners"][_TT]
        now = dict(total=v["power"], internal=v["power_internal"], switching=v["power_switching"],
                   leakage=v["power_leakage"])
        r[f"{_TT},power"] = _power(**dict(now, **figures))
        return dict(reports=r)
    return make


def _tt_power_row_gone(so) -> dict:
    """A case: this run's reports for block_sta.tcl, the typical corner's report_power without
    its Total row."""
    r = _sta_reports(so.sta)
    r[f"{_TT},power"] = r[f"{_TT},power"].split("Total ")[0]
    return dict(reports=r)


def _reports_edited(key: str, text: str | None):
    """A case: this run's reports for block_sta.tcl with one replaced by text (None: removed)."""
    def make(so):
        r = _sta_reports(so.sta)
        if text is None:
            del r[key]
        else:
            r[key] = text
        return dict(reports=r)
    return make


_SS, _FF, _TT = _SC["setup"], _SC["hold"], _SC["typical"]
# case: (the fake OpenROAD's input, what the error says: in its message or in sta.log)
STA_GARBLED = {
    "setup_report_without_a_group": (_reports_edited(f"{_SS},max", _slack_only([])), f"no setup slack at {_SS}"),
    "slack_not_a_number": (_reports_edited(f"{_SS},max", _slack_only([]).rstrip("\n") + "\ncore_clock   n/a\n"),
                           f"no setup slack at {_SS}"),
    "hold_report_removed": (_reports_edited(f"{_TT},min", None), "no such element"),
    "power_total_line_gone": (_tt_power_row_gone, f"no total power at {_TT}"),
    "power_total_not_a_number": (_tt_power_edited(total="n/a"),
                                 f"power at {_TT}: the Total row's total 'n/a' is not a number"),
    "power_internal_not_a_number": (_tt_power_edited(internal="n/a"),
                                    f"power at {_TT}: the Total row's internal 'n/a' is not a number"),
    "power_switching_not_a_number": (_tt_power_edited(switching="-"),
                                     f"power at {_TT}: the Total row's switching '-' is not a number"),
    "power_leakage_not_a_number": (_tt_power_edited(leakage="n/a"),
                                   f"power at {_TT}: the Total row's leakage 'n/a' is not a number"),
    "power_leakage_column_gone": (_tt_power_edited(leakage=None),
                                  f"power at {_TT}: the Total row's total '100.0%' is not a number"),
    "output_not_written": (lambda so: dict(out_text=None), "sign-off STA failed"),
    "exit_status_1": (lambda so: dict(out_text=_run_sta_json(so), rc=1), "sign-off STA failed"),
    "output_cut_short": (lambda so: dict(out_text=_first_half(_run_sta_json(so))), "Expecting"),
    "corner_gone": (_sta_json_edited(lambda c: c.pop(_TT)), ""),
    "corner_renamed": (_sta_json_edited(lambda c: c.update(xx=c.pop(_TT))), ""),
    "hold_slack_gone": (_sta_json_edited(lambda c: c[_FF].pop("hold")), "hold"),
    "switching_power_gone": (_sta_json_edited(lambda c: c[_TT].pop("power_switching")),
                             f"corner {_TT}: no power_switching"),
    "slew_count_gone": (_sta_json_edited(lambda c: c[_SS].pop("slew_violations")), "slew_violations"),
    "slack_quoted": (_sta_json_edited(lambda c: c[_SS].update(setup=str(c[_SS]["setup"]))),
                     f"corner {_SS}: setup '"),
    "slack_null": (_sta_json_edited(lambda c: c[_SS].update(setup=None)), f"corner {_SS}: setup None is not a finite"),
    "rcx_rules_missing": ("rcx", f"corner {_TT}: missing file"),
}
# figures that json.loads reads and timing_met would read as met: each an error of sign_off_sta's check
# (case: (the copy of sta.json, what the error says))
STA_NOT_NUMBERS = {
    "setup_slack_nan": (_sta_json_edited(lambda c: c[_SS].update(setup=float("nan"))),
                        f"corner {_SS}: setup nan is not a finite number"),
    "hold_slack_infinite": (_sta_json_edited(lambda c: c[_FF].update(hold=float("inf"))),
                            f"corner {_FF}: hold inf is not a finite number"),
    "slew_count_null": (_sta_json_edited(lambda c: c[_SS].update(slew_violations=None)),
                        f"corner {_SS}: slew_violations None is not a whole number"),
    "fanout_count_false": (_sta_json_edited(lambda c: c[_TT].update(fanout_violations=False)),
                           f"corner {_TT}: fanout_violations False is not a whole number"),
    "leakage_power_nan": (_sta_json_edited(lambda c: c[_TT].update(power_leakage=float("nan"))),
                          f"corner {_TT}: power_leakage nan is not a finite number"),
    "internal_power_null": (_sta_json_edited(lambda c: c[_TT].update(power_internal=None)),
                            f"corner {_TT}: power_internal None is not a finite number"),
}
TIMING_ERRORS = (ViafingerError, ValueError, KeyError, TypeError, AssertionError)


def _timing_gate(flow: block.Flow, d: Path) -> None:
    """The block's timing gate as test_timing_met applies it, on a sign-off STA run into d."""
    blockcheck.check_timing(SimpleNamespace(sta=block.sign_off_sta(flow, d)))


@pytest.mark.parametrize("case", list(STA_GARBLED))
def test_sta_output_garbled_is_an_error(so, neg_dir, monkeypatch, case):
    """The timing gate on garbled or missing sign-off STA output of this run, each an error:
    block_sta.tcl (under tclsh, OpenROAD's commands stubbed) reading a setup report without a
    path group line, with a slack that is not a number, with one corner's hold report removed,
    a power report without its Total row, with its total or one of the total's parts
    (internal, switching, leakage) not a number, or with the leakage column gone (the share
    read as the total); sta.json not written, written by a run exiting 1, cut to its first
    half; a copy of this run's sta.json without a corner, with a corner renamed, without one
    corner's hold slack, slew count or switching power, with a slack quoted or null; a
    corner's OpenRCX rules file missing."""
    d = neg_dir / f"sta_garbled_{case}"
    d.mkdir()
    make, says = STA_GARBLED[case]
    flow = so.flow
    if make == "rcx":
        cfg = d / "config.mk"
        cfg.write_text(f"include {so.flow.config}\nexport {_TT.upper()}_RCX_RULES = {d / 'nosuch.calibre'}\n")
        flow = dataclasses.replace(so.flow, config=cfg)
    else:
        _fake_openroad(monkeypatch, d, **make(so))
    with pytest.raises(TIMING_ERRORS) as e:
        _timing_gate(flow, d)
    log = (d / "sta.log").read_text() if (d / "sta.log").exists() else ""
    assert says in str(e.value) or says in log, (str(e.value), log[-2000:])


@pytest.mark.parametrize("case", list(STA_NOT_NUMBERS))
def test_sta_figures_not_numbers_are_errors(so, neg_dir, monkeypatch, case):
    """Copies of this run's sta.json with one figure that json.loads reads but is not a
    finite number or not a whole count: the setup slack at the setup corner NaN (NaN < 0 is
    false: it would read as met), the hold slack at the hold corner Infinity, a corner's slew
    violation count null and its fan-out count false (both would read as no violation), the
    typical corner's leakage power NaN and its internal power null. Each is an error of
    block.sign_off_sta (block.sta_problems) naming the corner and the figure, before the gate
    or the report reads it."""
    d = neg_dir / f"sta_not_number_{case}"
    d.mkdir()
    make, says = STA_NOT_NUMBERS[case]
    _fake_openroad(monkeypatch, d, **make(so))
    with pytest.raises(ViafingerError, match="sign-off STA output .* is garbled") as e:
        _timing_gate(so.flow, d)
    assert says in str(e.value), str(e.value)


@pytest.mark.parametrize("factor,ok", [(1 + 0.9 * block.POWER_SUM_TOL, True), (1 - 0.9 * block.POWER_SUM_TOL, True),
                                       (1 + 1.1 * block.POWER_SUM_TOL, False), (1 - 1.1 * block.POWER_SUM_TOL, False)],
                         ids=["inside_above", "inside_below", "past_above", "past_below"])
def test_sta_power_parts_add_up_to_the_total(so, neg_dir, monkeypatch, factor, ok):
    """A copy of this run's sta.json with the typical corner's total power times `factor`, its
    parts (internal, switching, leakage) as run: 0.9 of block.POWER_SUM_TOL above or below
    the parts' sum passes sign_off_sta (this run's rounding is far below it); 1.1 of it above
    or below is an error naming that corner's total and its parts' sum, every other corner as
    run."""
    d = neg_dir / f"sta_power_sum_{factor!r}"
    d.mkdir()
    data = json.loads(_run_sta_json(so))
    data["corners"][_TT]["power"] *= factor
    _fake_openroad(monkeypatch, d, out_text=json.dumps(data))
    if ok:
        sta = block.sign_off_sta(so.flow, d)
        assert sta["corners"][_TT]["power"] == data["corners"][_TT]["power"]
        return
    with pytest.raises(ViafingerError, match="sign-off STA output .* is garbled") as e:
        block.sign_off_sta(so.flow, d)
    msg = str(e.value)
    assert f"corner {_TT}: power " in msg and "is not its parts' sum" in msg, msg
    assert not any(f"corner {c}:" in msg for c in spec.corner_keys() if c != _TT), msg


# ----------------------------------------------------------------------------- block_drc

@pytest.mark.parametrize("case", ["missing", "cut_in_the_top_cell", "top_cell_renamed"])
def test_drc_garbled_gds_is_an_error(so, neg_dir, case):
    """Magic and the KLayout deck on a copy of this run's merged GDS that is missing, cut to
    95 % of its bytes (inside the top cell, which is written last) or whose top cell is
    renamed: each deck an error, no count."""
    d = neg_dir / f"drc_gds_{case}"
    d.mkdir()
    gds = d / f"{DESIGN}.gds"
    if case == "cut_in_the_top_cell":
        data = so.gds.read_bytes()
        gds.write_bytes(data[:len(data) * 95 // 100])
    elif case == "top_cell_renamed":
        ly = db.Layout()
        ly.read(str(so.gds))
        ly.cell(DESIGN).name = f"{DESIGN}_renamed"
        ly.write(str(gds))
    with pytest.raises(ViafingerError, match=f"Magic found no cell {DESIGN}"):
        block.magic_drc(gds, DESIGN, d)
    with pytest.raises((ViafingerError, RuntimeError)) as e:
        block.klayout_drc(gds, DESIGN, d)
    if case == "cut_in_the_top_cell":
        assert f"cell={DESIGN})" in str(e.value), e.value


def _fake_magic(monkeypatch, text: str | None) -> None:
    """magic.run_file replaced: the block's Magic DRC 'writes' text as its report (None: none)."""
    def run_file(tcl, cwd, name, env=None):
        if text is not None:
            Path(env["VF_OUT"]).write_text(text)
        return subprocess.CompletedProcess(["magic"], 0, "", "")
    monkeypatch.setattr(magic, "run_file", run_file)


def test_magic_drc_garbled_report_is_an_error(so, neg_dir, monkeypatch):
    """block.magic_drc reading edited copies of this run's Magic report (CELL line, one
    '<count><TAB><rule>' line per rule, TOTAL line) in place of Magic's: as run it reads 0,
    with one rule line of 2 errors added it reads 2; not written, empty, the top cell missing,
    another cell's, without its TOTAL line, without the rule line its TOTAL counts, a count or
    the TOTAL not a number: each an error."""
    run = so.magic.report.read_text()
    top_line, total_line = run.splitlines()[0], run.splitlines()[-1]
    assert (top_line, total_line) == (f"CELL {DESIGN} FOUND", "TOTAL 0"), run
    two = f"{top_line}\n2\tMetal1 width < 0.14um (met1.1)\nTOTAL 2\n"
    d = neg_dir / "magic_report"
    d.mkdir()
    for text, n in ((run, 0), (two, 2)):
        _fake_magic(monkeypatch, text)
        assert block.magic_drc(so.gds, DESIGN, d).count == n
    garbled = {
        "not_written": None,
        "empty": "",
        "top_cell_missing": f"CELL {DESIGN} MISSING\n",
        "another_cell": run.replace(f"CELL {DESIGN} ", "CELL another "),
        "total_line_gone": run.replace(total_line + "\n", ""),
        "rule_line_gone": two.replace("2\tMetal1 width < 0.14um (met1.1)\n", ""),
        "count_not_a_number": two.replace("2\tMetal1", "two\tMetal1"),
        "total_not_a_number": run.replace(total_line, "TOTAL none"),
    }
    for name, text in garbled.items():
        _fake_magic(monkeypatch, text)
        with pytest.raises((ViafingerError, ValueError)):
            block.magic_drc(so.gds, DESIGN, d)
            pytest.fail(f"{name}: read without an error")


def _fake_klayout(monkeypatch, text: str | None, rc: int = 0) -> None:
    """subprocess.run with KLayout replaced: the deck 'writes' text as its report (None: none)
    and exits with rc. Every other command runs."""
    def run(cmd, *a, **kw):
        if cmd[0] != "klayout":
            return _REAL_RUN(cmd, *a, **kw)
        if text is not None:
            Path(next(x.split("=", 1)[1] for x in cmd if x.startswith("report="))).write_text(text)
        return subprocess.CompletedProcess(cmd, rc, "", "")
    monkeypatch.setattr(subprocess, "run", run)


def _lyrdb_one_item(run: str) -> str:
    """This run's KLayout report with one marker (m1.1 in the top cell) in its items."""
    item = (f"  <item>\n   <tags/>\n   <category>'m1.1'</category>\n   <cell>{DESIGN}</cell>\n"
            "   <visited>false</visited>\n   <multiplicity>1</multiplicity>\n"
            "   <values>\n    <value>polygon: (0,0;0,0.135;2,0.135;2,0)</value>\n   </values>\n  </item>\n")
    new = re.sub(r"<items>\s*</items>", f"<items>\n{item} </items>", run)
    assert new != run
    return new


def test_klayout_drc_garbled_report_is_an_error(so, neg_dir, monkeypatch):
    """block.klayout_drc reading edited copies of this run's KLayout report in place of the
    deck's: as run it reads 0, with one marker added 1; not written, written by a run that
    exits 1, cut to its first half, not XML: each an error."""
    run = so.klayout.report.read_text()
    d = neg_dir / "klayout_report"
    d.mkdir()
    for text, n in ((run, 0), (_lyrdb_one_item(run), 1)):
        _fake_klayout(monkeypatch, text)
        assert block.klayout_drc(so.gds, DESIGN, d).count == n
    for name, (text, rc) in {"not_written": (None, 0), "exit_status_1": (run, 1),
                             "cut_short": (_first_half(run), 0), "not_xml": ("no report\n", 0)}.items():
        _fake_klayout(monkeypatch, text, rc)
        with pytest.raises((ViafingerError, ParseError)):
            block.klayout_drc(so.gds, DESIGN, d)
            pytest.fail(f"{name}: read without an error")


def test_klayout_drc_report_without_items_or_of_another_cell_is_an_error(so, neg_dir, monkeypatch):
    """Edited copies of this run's KLayout report that parse as XML but are not a whole report
    of the block: with one marker, its <items> element removed (it would read as no marker);
    as run, its <top-cell> naming another cell, or removed. Each is an error of
    block.klayout_drc (drc._lyrdb_items requires <items>; drc.klayout_drc compares the
    report's <top-cell> with the cell it asked for), not a count."""
    run = so.klayout.report.read_text()
    d = neg_dir / "klayout_report_read"
    d.mkdir()
    top_line = f"<top-cell>{DESIGN}</top-cell>"
    garbled = {"items_gone": (re.sub(r"<items>.*</items>\n?", "", _lyrdb_one_item(run), flags=re.S),
                              "has no <items> element"),
               "top_cell_another": (run.replace(top_line, "<top-cell>another</top-cell>"),
                                    f"names top cell 'another', not '{DESIGN}'"),
               "top_cell_gone": (run.replace(top_line, ""), f"names top cell None, not '{DESIGN}'")}
    for name, (text, says) in garbled.items():
        assert text != run and top_line in run, name
        _fake_klayout(monkeypatch, text)
        with pytest.raises(ViafingerError) as e:
            block.klayout_drc(so.gds, DESIGN, d)
            pytest.fail(f"{name}: read without an error")
        assert says in str(e.value), (name, str(e.value))


# ----------------------------------------------------------------------------- block_lvs

def _layout_last_line_gone(text: str) -> str:
    """The layout netlist without the line before its last .ends (the last instance's
    continuation line, which names its subcircuit)."""
    lines = text.splitlines(keepends=True)
    i = max(k for k, ln in enumerate(lines) if ln.strip().lower() == ".ends")
    return "".join(lines[:i - 1] + lines[i:])


# case: (which netlist, edit of its text; None: the file missing)
LVS_GARBLED = {
    "layout_missing": ("layout", None),
    "layout_cut_short": ("layout", _first_half),
    "layout_line_gone": ("layout", _layout_last_line_gone),
    "reference_missing": ("ref", None),
    "reference_cut_short": ("ref", _first_half),
    "reference_top_renamed": ("ref", lambda t: t.replace(f"module {DESIGN} ", f"module {DESIGN}_renamed ", 1)),
    "reference_unknown_cell": ("ref", lambda t: t.replace("viafinger_hd__inv_1 ", "viafinger_hd__nosuch_1 ", 1)),
}


@pytest.mark.parametrize("case", list(LVS_GARBLED))
def test_lvs_garbled_netlist_fails(so, neg_dir, case):
    """netgen LVS of this run with a copy of its layout netlist (Magic's extraction) or of its
    reference (the power-pin Verilog) missing, cut to its first half, without one line (the
    layout's last instance's subcircuit name), the reference's top module renamed or one of
    our instances of an unknown cell: an error or no match, never a match."""
    d = neg_dir / f"lvs_garbled_{case}"
    d.mkdir()
    which, edit = LVS_GARBLED[case]
    files = {"layout": so.layout_spice, "ref": so.ref_v}
    src = files[which]
    files[which] = d / src.name
    if edit is not None:
        files[which].write_text(edit(src.read_text()))
        assert files[which].read_text() != src.read_text()
    try:
        res = block.netgen_lvs(files["layout"], files["ref"], DESIGN, d)
    except (ViafingerError, OSError):
        return
    assert not res.match, f"{case}: LVS matched"


# ----------------------------------------------------------------------------- block_report

def _report_row_edited(text: str, key: str, column: str | None = None, value: str = "") -> str:
    """The page with the row of figure `key` edited: one column's cell set to `value`, or
    (column None) the row gone; column 'cells' drops the row's last cell."""
    label = block_report.LABEL[key]
    line = next(ln for ln in text.splitlines() if ln.startswith(f"| {label} |"))
    if column is None:
        return text.replace(line + "\n", "")
    m = block_report.ROW.match(line)
    cells_ = {c: m[c] for c in ("label", "ours", "kit", "ratio")}
    if column == "cells":
        new = "| " + " | ".join(list(cells_.values())[:-1]) + " |"
    else:
        cells_[column] = value
        new = "| " + " | ".join(cells_.values()) + " |"
    return text.replace(line, new)


REPORT_GARBLED = {
    "row_gone": (lambda t: _report_row_edited(t, "hold_ff"), "no row 'worst hold slack at ff (ns)'"),
    "ours_not_a_number": (lambda t: _report_row_edited(t, "core_area", "ours", "n/a"),
                          "core area (um^2) ours: 'n/a' is not a number"),
    "kit_not_a_number": (lambda t: _report_row_edited(t, "wirelength", "kit", "1,250"),
                         "wirelength (um) kit: '1,250' is not a number"),
    "ratio_not_a_number": (lambda t: _report_row_edited(t, "setup_ss", "ratio", "-"),
                           "worst setup slack at ss (ns) ours / kit: '-' is not a number"),
    "cell_gone": (lambda t: _report_row_edited(t, "power_tt", "cells"), "no row 'total power at tt (mW)'"),
    "leakage_row_gone": (lambda t: _report_row_edited(t, "power_leakage_tt"), "no row 'leakage power at tt (nW)'"),
    "internal_not_a_number": (lambda t: _report_row_edited(t, "power_internal_tt", "ours", "n/a"),
                              "internal power at tt (mW) ours: 'n/a' is not a number"),
    "switching_ratio_not_a_number": (lambda t: _report_row_edited(t, "power_switching_tt", "ratio", "-"),
                                     "switching power at tt (mW) ours / kit: '-' is not a number"),
    "label_unknown": (lambda t: t.replace("| cell area without taps and fill (um^2) |", "| cell area (um^2) |"),
                      "no row 'cell area without taps and fill (um^2)'"),
    "empty": (lambda t: "", "no row 'core area (um^2)'"),
}


@pytest.mark.parametrize("case", list(REPORT_GARBLED))
def test_report_page_garbled(case):
    """block_report.parse on edited copies of reports/block.md: a figure's row gone (the worst
    hold slack, the leakage power), a figure of ours, of kit or a ratio that is not a number
    (among them the internal power of ours and the switching power's ratio), a row with a cell
    fewer, a label renamed, an empty page: each an error naming the row (and the column)."""
    text = block_report.REPORT.read_text()
    edit, says = REPORT_GARBLED[case]
    bad = edit(text)
    assert bad != text
    with pytest.raises(BadInput) as e:
        block_report.parse(bad)
    assert says in str(e.value), e.value


@pytest.mark.parametrize("key", ["hold_ff", "power_switching_tt"])
def test_report_problems_name_a_missing_figure(key):
    """block_report.problems with one figure (the worst hold slack, the switching power) gone
    from the reported column or from the re-derivation (the committed ours column against
    itself otherwise): that row, missing."""
    ours = _page()["ours"]
    assert block_report.problems(ours, ours, "ours") == []
    cut = {k: v for k, v in ours.items() if k != key}
    for reported, derived in ((cut, ours), (ours, cut)):
        assert block_report.problems(reported, derived, "ours") == [f"{block_report.LABEL[key]} ours: missing"]


def test_report_cases_cover_every_figure():
    """tests/cases/block_report holds, per column and per figure of block_report.FIGURES, the
    figure doubled and both sides of its tolerance: a case just inside and one just past
    above the re-derivation, and the same below (the cases test_report_case runs)."""
    for column in block_report.VARIANTS:
        got = {}
        for _, c in blockcheck.cases(column):
            off = c.get("offset", c.get("rel_offset"))
            side = "doubled" if "factor" in c else ("above" if off > 0 else "below")
            got.setdefault(c["figure"], set()).add((side, c["expect"]))
        want = {("doubled", "fail"), ("above", "pass"), ("above", "fail"), ("below", "pass"), ("below", "fail")}
        for k in block_report.KEYS:
            assert got.get(k, set()) >= want, (column, k, sorted(want - got.get(k, set())))


def test_rederived_power_report_garbled_is_an_error(derived, so):
    """blockfig.power_split (the re-derivation's reading of report_power) on this run's
    standalone OpenSTA log: as run, the figures the re-derivation gave; the Total row gone,
    one of its parts or its total not a number, its leakage column gone, the row twice: each
    an error naming what."""
    log = (so.flow.run / "blockfig" / "blockfig_sta.log").read_text()
    assert blockfig.power_split(log) == {k: derived[k] for k in ("power_tt",) + block_report.POWER_SPLIT}
    row = next(ln for ln in log.splitlines() if ln.startswith("Total "))
    nums = row.split()[1:5]
    cases = {
        "row_gone": (log.replace(row + "\n", ""), "0 Total rows"),
        "internal_not_a_number": (log.replace(row, row.replace(nums[0], "n/a", 1)), "internal 'n/a' is not a number"),
        "switching_not_a_number": (log.replace(row, row.replace(nums[1], "-", 1)), "switching '-' is not a number"),
        "leakage_not_a_number": (log.replace(row, row.replace(nums[2], "n/a", 1)), "leakage 'n/a' is not a number"),
        "total_not_a_number": (log.replace(row, row.replace(nums[3], "n/a", 1)), "total 'n/a' is not a number"),
        "leakage_column_gone": (log.replace(row, row.replace(" " + nums[2], "", 1)), "0 Total rows"),
        "row_twice": (log.replace(row, row + "\n" + row), "2 Total rows"),
    }
    for name, (text, says) in cases.items():
        assert text != log, name
        with pytest.raises(AssertionError, match=re.escape(says)):
            blockfig.power_split(text)


# ----------------------------------------------------------------------------- block_cells

# case: (which input, edit of its text; None: the file missing)
CELLS_GARBLED = {
    "final_netlist_missing": ("final", None),
    "final_netlist_cut_short": ("final", _first_half),
    "final_netlist_empty": ("final", lambda t: ""),
    "final_netlist_unknown_cell": ("final", lambda t: t.replace("viafinger_hd__inv_1 ", "viafinger_hd__nosuch_1 ", 1)),
    "source_missing": ("source", None),
}


@pytest.mark.parametrize("case", list(CELLS_GARBLED))
def test_cell_count_garbled_netlist_fails(so, neg_dir, case):
    """The cell count (our_cell_problems, as the sign-off applies it to the power-pin Verilog
    from 6_final.def) with a copy of this run's final netlist missing, cut to its first half,
    empty, or one of our instances of an unknown cell, or the source Verilog missing: an
    error or problems, never none."""
    d = neg_dir / f"cells_garbled_{case}"
    d.mkdir()
    which, edit = CELLS_GARBLED[case]
    files = {"final": so.ref_v, "source": so.flow.source_verilog}
    src = files[which]
    files[which] = d / src.name
    if edit is not None:
        files[which].write_text(edit(src.read_text()))
    eq = {c: block.kit_equivalents(c) for c in block.our_cells(_src())}
    try:
        bad = block.our_cell_problems(block.source_instances(files["source"]), block.instances(files["final"]), eq)
    except OSError:
        return
    assert bad, f"{case}: no problem"


@pytest.mark.parametrize("case", ["config_missing", "config_not_make", "design_unknown", "kit_liberty_missing"])
def test_dont_use_garbled_input_is_an_error(tmp_path, case):
    """The dont_use derivation with its config missing, a config make cannot read (an ifeq
    without its endif), an unknown design, the kit Liberty missing: each an error."""
    cfg = block.config_path(DESIGN)
    design, lib = DESIGN, None
    if case == "config_missing":
        cfg = tmp_path / "nosuch.mk"
    elif case == "config_not_make":
        cfg = tmp_path / "config.mk"
        cfg.write_text(f"include {block.config_path(DESIGN)}\nifeq (a,b)\nDONT_USE_CELLS :=\n")
    elif case == "design_unknown":
        design = "nosuch"
    else:
        lib = tmp_path / "nosuch.lib"
    with pytest.raises((ViafingerError, BadInput, OSError)):
        if lib is not None:
            block.equivalents(FA_IN, FA_OUT, lib)
        block.dont_use_problems(cfg, block.dont_use_required(design))


# ----------------------------------------------------------------------------- block_rtl

def _without_inv_model(t: str) -> str:
    new = re.sub(r"module viafinger_hd__inv_1 \(.*?endmodule\n", "", t, count=1, flags=re.S)
    assert new != t
    return new


# case: (which file, edit of its text; None: the file missing), what Icarus says
RTL_GARBLED = {
    "rtl_missing": ("rtl", None, "No such file or directory"),
    "rtl_endmodule_gone": ("rtl", lambda t: t[:t.rindex("endmodule")], "syntax error"),
    "rtl_unknown_cell": ("rtl", lambda t: t.replace("viafinger_hd__inv_1 ", "viafinger_hd__nosuch_1 ", 1),
                         "viafinger_hd__nosuch_1"),
    "models_missing": ("models", None, "No such file or directory"),
    "model_of_one_cell_gone": ("models", _without_inv_model, "viafinger_hd__inv_1"),
}


@pytest.mark.parametrize("case", list(RTL_GARBLED))
def test_rtl_check_garbled_is_an_error(tmp_path, case):
    """The accumulator check (Icarus) with the block's RTL missing, without its endmodule, or
    instantiating an unknown cell, or our Verilog models missing or without one cell's module:
    Icarus does not compile it and the check fails with its message."""
    which, edit, says = RTL_GARBLED[case]
    files = {"rtl": _src(), "models": paths.verilog()}
    src = files[which]
    files[which] = tmp_path / src.name
    if edit is not None:
        files[which].write_text(edit(src.read_text()))
    with pytest.raises(AssertionError, match=says):
        _accumulates(files["rtl"], tmp_path / "sim", [files["models"]])


# ----------------------------------------------------------------------------- block_cell_access

def test_pin_access_just_past_an_obstruction(tmp_path):
    """inv_1 with a met1 obstruction under its input A (A's pin box widened 0.3 um each side,
    from 0.3 um below the pin up to an edge just below it): with the edge 0.010 um below the
    pin every placement keeps an access point on A; one grid step (0.005 um) nearer, 0.005 um
    below it, some placement has none and A alone is named. (The edge as the installed
    OpenROAD finds it for inv_1's LEF as committed.)"""
    cell = "viafinger_hd__inv_1"
    pin = cells.get(cell).inputs[0]
    x1, y1, x2, _ = _pin_box(paths.lef(cell).read_text(), pin, grow=0.0)

    def obstructed(gap: float) -> Path:
        obs = f"      LAYER met1 ;\n        RECT {x1 - 0.3:.3f} {y1 - 0.3:.3f} {x2 + 0.3:.3f} {y1 - gap:.3f} ;\n"
        return _with_obs(paths.lef(cell), cell, obs, tmp_path / f"{cell}_{round(gap * 1000)}nm.lef")
    assert block.pin_access_problems({cell: obstructed(0.010)}, tmp_path / "at", threads=block.default_cores()) == []
    bad = block.pin_access_problems({cell: obstructed(0.005)}, tmp_path / "past", threads=block.default_cores())
    assert bad == [f"{cell}/{pin}: no access point for the detailed router (DRT-0073)"], bad


def _replay_openroad(monkeypatch, stdout: str) -> None:
    """subprocess.run with OpenROAD replaced by a replay of `stdout` (exit 0). Every other
    command runs."""
    def run(cmd, *a, **kw):
        if cmd[0] != "openroad":
            return _REAL_RUN(cmd, *a, **kw)
        return subprocess.CompletedProcess(cmd, 0, stdout, "")
    monkeypatch.setattr(subprocess, "run", run)


def test_route_alone_verdict_just_past(tmp_path, monkeypatch):
    """cell_array_problems on inv_1 routed alone (a run of OpenROAD: 0 violations left), then
    on edited copies of that run's output replayed in place of OpenROAD: as run it passes; the
    router's last count 1 instead of 0 fails naming the violations left; without the line that
    marks routing done, or the one that marks pin access done, it is an error."""
    cell = "viafinger_hd__inv_1"
    lefs = {cell: paths.lef(cell)}
    assert block.cell_array_problems(lefs, tmp_path / "run", threads=block.default_cores()) == []
    stdout = (tmp_path / "run" / "cell_array.log").read_text().split("\n--- stderr ---\n")[0]
    assert re.findall(r"Number of violations = (\d+)", stdout)[-1] == "0"
    _replay_openroad(monkeypatch, stdout)
    assert block.cell_array_problems(lefs, tmp_path / "replay", threads=1) == []
    _replay_openroad(monkeypatch, _sub_last(r"Number of violations = 0\b", "Number of violations = 1", stdout))
    bad = block.cell_array_problems(lefs, tmp_path / "replay", threads=1)
    assert len(bad) == 1 and bad[0].startswith("detailed route left 1 violations"), bad
    for marker in ("VF_ROUTE_DONE", "VF_PA_DONE"):
        _replay_openroad(monkeypatch, stdout.replace(marker, ""))
        with pytest.raises(ViafingerError, match="did not finish"):
            block.cell_array_problems(lefs, tmp_path / "replay", threads=1)


def _lef_edited(name: str, edit, out: Path) -> Path:
    """inv_1's LEF edited by `edit` into out (None: out left missing)."""
    if edit is not None:
        text = paths.lef(name).read_text()
        out.write_text(edit(text))
        assert out.read_text() != text
    return out


_INV_A_RECT = "RECT 0.565 0.995 0.735 1.325 ;"
CELL_ACCESS_GARBLED = {
    "lef_missing": None,
    "lef_cut_short": lambda t: t[:len(t) // 2],
    "size_gone": lambda t: re.sub(r"\n  SIZE [^\n]*", "", t),
    "macro_renamed": lambda t: t.replace("MACRO viafinger_hd__inv_1", "MACRO viafinger_hd__nosuch_1"),
    "rect_field_gone": lambda t: t.replace(_INV_A_RECT, _INV_A_RECT.replace(" 1.325", "")),
}


@pytest.mark.parametrize("route", [False, True], ids=["pin_access", "route_alone"])
@pytest.mark.parametrize("case", list(CELL_ACCESS_GARBLED))
def test_cell_access_garbled_lef_is_an_error(tmp_path, case, route):
    """pin_access_problems and cell_array_problems on inv_1's LEF missing, cut to its first
    half, without its SIZE, with its MACRO renamed, with one field of a RECT gone: each an
    error, no verdict."""
    cell = "viafinger_hd__inv_1"
    if case == "rect_field_gone":
        assert _INV_A_RECT in paths.lef(cell).read_text()
    lef = _lef_edited(cell, CELL_ACCESS_GARBLED[case], tmp_path / f"{cell}.lef")
    with pytest.raises((ViafingerError, OSError)):
        block.cell_array_problems({cell: lef}, tmp_path / "run", threads=1, route=route)


def _pin_section(text: str, pin: str) -> str:
    m = re.search(rf"\n  PIN {pin}\n.*?\n  END {pin}", text, re.S)
    assert m, pin
    return m.group()


CELL_ACCESS_PINS = {
    # PIN A's section gone: OpenROAD would link the array with a warning only (STA-0201) and
    # leave A on no net, so that no access point of A is asked for
    "pin_gone": (lambda t: t.replace(_pin_section(t, "A"), ""), "; no PIN A"),
    # a copy of PIN Y named Z, a pin the cell does not have (on no net: not checked either)
    "pin_added": (lambda t: t.replace(_pin_section(t, "Y"), _pin_section(t, "Y")
                                      + _pin_section(t, "Y").replace("PIN Y", "PIN Z").replace("END Y", "END Z")),
                  "; PIN Z not the cell's"),
}


@pytest.mark.parametrize("route", [False, True], ids=["pin_access", "route_alone"])
@pytest.mark.parametrize("case", list(CELL_ACCESS_PINS))
def test_cell_access_lef_without_a_pin_is_an_error(tmp_path, case, route):
    """pin_access_problems and cell_array_problems on inv_1's LEF without its PIN A, or with
    a PIN Z added: each an error naming the pin (the LEF's signal pins against the cell's
    inputs and outputs), before OpenROAD runs; no verdict."""
    cell = "viafinger_hd__inv_1"
    edit, says = CELL_ACCESS_PINS[case]
    lef = _lef_edited(cell, edit, tmp_path / f"{cell}.lef")
    with pytest.raises(ViafingerError) as e:
        block.cell_array_problems({cell: lef}, tmp_path / "run", threads=1, route=route)
    assert says in str(e.value), str(e.value)
    assert not (tmp_path / "run" / "cell_array.log").exists()
