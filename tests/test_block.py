"""The demonstration block (block.DESIGN, block/rca8: an 8-bit registered ripple-carry
adder of our fa_1, its carry out through two of our inverters) through
OpenROAD-flow-scripts and its sign-off.

One flow run per module on the Makefile's BLOCK_CORES (VIAFINGER_BLOCK_CORES; else
half the machine, so the flow and the other test workers add up to nproc), then: each
of our instances in the final netlist with its cell and, per cell, as many as the
source instantiates, no kit cell of one of our functions; Magic and KLayout DRC at the
spec's allowance (0); LVS match (judged from netgen's JSON); timing met at every
sign-off corner. Without the flow: the design's RTL adds (Icarus, our Verilog models)
and every kit cell with the function of one of ours is dont_use (derived from the kit
Liberty by truth tables).

Cases just past each gate, each asserted to fail: a met1 sliver 0.005 um under minimum
width; one input of one of our instances moved to another net, one instance removed
(LVS); the clock period 0.05 ns past the worst slack (STA); one of our instances
replaced by its kit equivalent, one lost (the count); one kit equivalent left usable
(DONT_USE); one carry input moved in the RTL (the adder check); a function one minterm
off finds no kit equivalent.
"""
from __future__ import annotations

import json
import re
import shutil
import subprocess
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from viafinger import cells, paths, spec
from viafinger.errors import BadInput
from viafinger.signoff import block

DESIGN = block.DESIGN
# One flow per module: with pytest-xdist run `--dist loadgroup` (or loadfile) so that
# every test of this module lands on the worker that ran the flow.
pytestmark = pytest.mark.xdist_group("block")

FA_IN = ("A", "B", "CIN")
FA_OUT = {"COUT": "(A&B) | (A&CIN) | (B&CIN)",
          "SUM": "(A&!B&!CIN) | (!A&B&!CIN) | (!A&!B&CIN) | (A&B&CIN)"}
KIT_FA = ("sky130_fd_sc_hd__fa_1", "sky130_fd_sc_hd__fa_2", "sky130_fd_sc_hd__fa_4",
          "sky130_fd_sc_hd__fah_1")


# ----------------------------------------------------------------------------- fixtures

@pytest.fixture(scope="module")
def flow():
    return block.run_flow(DESIGN, "ours", cores=block.default_cores())


@pytest.fixture(scope="module")
def so(flow):
    assert flow.ok, f"the flow did not complete (exit {flow.returncode}); see {flow.run}/flow.log"
    return block.signoff(flow)


@pytest.fixture(scope="module")
def neg_dir(flow):
    d = flow.run / "negative"
    if d.exists():
        shutil.rmtree(d)
    d.mkdir()
    return d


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


def test_equivalents_one_minterm_off_finds_none():
    """SUM with its A&B&CIN term dropped, or COUT with B&CIN dropped: no kit adder."""
    off_sum = dict(FA_OUT, SUM="(A&!B&!CIN) | (!A&B&!CIN) | (!A&!B&CIN)")
    off_cout = dict(FA_OUT, COUT="(A&B) | (A&CIN)")
    assert block.equivalents(FA_IN, off_sum) == []
    assert block.equivalents(FA_IN, off_cout) == []


def test_equivalents_of_every_registered_cell_match_its_kit_equivalent():
    """Each registered cell's own kit_equivalent is found by its function."""
    for name in cells.names():
        cd = cells.get(name)
        assert cd.kit_equivalent in block.kit_equivalents(name), name


# ----------------------------------------------------------------------------- no flow needed

def test_block_uses_every_registered_cell():
    used = block.our_cells(_src())
    assert used == cells.names(), f"the block instantiates {used}, the library has {cells.names()}"


def test_dont_use_covers_every_kit_equivalent():
    """The resizer swaps for any kit cell of the same function: all of them are dont_use."""
    req = block.dont_use_required(DESIGN)
    assert sorted(req) == block.our_cells(_src()) and req
    assert block.dont_use_problems(block.config_path(DESIGN), req) == []


def test_dont_use_fails_with_one_kit_equivalent_usable(tmp_path):
    """Each cell's own kit_equivalent taken out of DONT_USE_CELLS."""
    req = block.dont_use_required(DESIGN)
    for cell, eq in req.items():
        left = cells.get(cell).kit_equivalent
        assert left in eq
        cfg = tmp_path / f"config_{cell}.mk"
        cfg.write_text(f"include {block.config_path(DESIGN)}\n"
                       f"DONT_USE_CELLS := $(filter-out {left},$(DONT_USE_CELLS))\n")
        bad = block.dont_use_problems(cfg, req)
        assert bad and left in bad[0], (cell, bad)


# The block's RTL against a + b + ci, one new input every cycle (so that a register
# missing from the carry's or the operands' alignment shows), results LATENCY clock
# edges later; every a, b, ci once.
LATENCY = 4
_TB = """`timescale 1ns/1ps
module tb;
    reg clk = 0;
    reg [7:0] a = 0, b = 0;
    reg ci = 0;
    wire [7:0] s;
    wire co;
    reg [8:0] want [0:%(lat)d];
    integer n, bad;
    %(top)s dut (.clk(clk), .a(a), .b(b), .ci(ci), .s(s), .co(co));
    always #5 clk = ~clk;
    initial begin
        bad = 0;
        for (n = 0; n < 131072 + %(lat)d; n = n + 1) begin
            @(negedge clk);
            if (n >= %(lat)d && {co, s} !== want[(n - %(lat)d) %% (%(lat)d + 1)]) begin
                if (bad < 5) $display("MISMATCH vector %%0d: %%0d, want %%0d", n - %(lat)d, {co, s},
                                      want[(n - %(lat)d) %% (%(lat)d + 1)]);
                bad = bad + 1;
            end
            {a, b, ci} = n;
            want[n %% (%(lat)d + 1)] = a + b + ci;
        end
        $display("BAD %%0d", bad);
        $finish;
    end
endmodule
"""


def _adds(src: Path, d: Path) -> int:
    """Icarus: every a, b, ci through the block RTL with our Verilog models; mismatches."""
    tb = d / "tb.v"
    tb.write_text(_TB % {"top": DESIGN, "lat": LATENCY})
    exe = d / "tb.vvp"
    p = subprocess.run(["iverilog", "-g2012", "-o", str(exe), str(tb), str(src), str(paths.verilog())],
                       capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    p = subprocess.run(["vvp", "-n", str(exe)], capture_output=True, text=True, cwd=d)
    m = re.search(r"^BAD (\d+)$", p.stdout, re.M)
    assert m, p.stdout[-2000:] + p.stderr[-2000:]
    return int(m.group(1))


def test_rtl_adds(tmp_path):
    """{co, s} = a + b + ci LATENCY clock edges after the inputs, over all 2^17 inputs."""
    assert _adds(_src(), tmp_path) == 0


@pytest.mark.parametrize("old,new", [(".CIN(c1[2])", ".CIN(c1[1])"), ("c3_q  <= c0[3];", "c3_q  <= c0[2];"),
                                     ("a2    <= a1[4:3];", "a2    <= a_q[7:6];")],
                         ids=["carry_from_a_bit_earlier", "registered_carry_from_bit_3", "operands_not_delayed"])
def test_rtl_check_fails(tmp_path, old, new):
    """One carry input moved a bit earlier; the registered carry taken from the wrong
    bit; the upper operand bits not delayed with the carry (the streamed inputs show it)."""
    text = _src().read_text()
    new = text.replace(old, new)
    assert new != text
    bad = tmp_path / f"{DESIGN}.v"
    bad.write_text(new)
    assert _adds(bad, tmp_path) > 0


def _with_flops(src: dict[str, str]) -> dict[str, str]:
    return dict(src, _100_="sky130_fd_sc_hd__dfxtp_1", input1="sky130_fd_sc_hd__buf_2")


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

def test_pin_access_of_our_cells(tmp_path):
    """Every signal pin of every cell of ours (the registry's and the block's) has an access
    point for the detailed router, in every orientation the rows allow (DRT-0073 stops the flow)."""
    lefs = {c: paths.lef(c) for c in sorted(set(block.our_cells(_src())) | set(cells.names()))}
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
    iteration limit (a pin the router reaches but cannot leave shows here). Every cell of
    ours: the registry's and the block's."""
    lefs = {c: paths.lef(c) for c in sorted(set(block.our_cells(_src())) | set(cells.names()))}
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


def test_pin_access_fails_on_a_buried_pin(tmp_path):
    """The first input of each cell of ours under a met1 obstruction: that pin is named."""
    for cell in block.our_cells(_src()):
        pin = cells.get(cell).inputs[0]
        lef = _buried(paths.lef(cell), cell, pin, tmp_path / f"{cell}.lef")
        bad = block.pin_access_problems({cell: lef}, tmp_path / cell, threads=block.default_cores())
        assert any(b.startswith(f"{cell}/{pin}:") for b in bad), bad


@pytest.mark.parametrize("kw", [{"design": "nosuch"}, {"variant": "nosuch"}, {"cores": 0}, {"cores": 1.5}])
def test_bad_input_writes_nothing(kw, tmp_path):
    run = tmp_path / "run"
    args = dict(design=DESIGN, variant="ours", cores=1, run=run)
    args.update(kw)
    with pytest.raises(BadInput):
        block.run_flow(**args)
    assert not run.exists()


@pytest.mark.parametrize("value", ["0", "two", "-1"])
def test_bad_block_cores(value, monkeypatch):
    monkeypatch.setenv(block.CORES_ENV, value)
    with pytest.raises(BadInput, match=block.CORES_ENV):
        block.default_cores()


# ----------------------------------------------------------------------------- the flow

def test_flow_completes(flow):
    assert flow.ok, f"exit {flow.returncode}; see {flow.run}/flow.log"
    log = (flow.run / "flow.log").read_text()
    assert not re.search(r"^\[ERROR", log, re.M)
    # the detailed router's own DRC: an empty report and 0 violations at the end
    assert (flow.reports / "5_route_drc.rpt").read_text().strip() == ""
    route = (flow.logs / "5_2_route.log").read_text()
    counts = re.findall(r"Number of violations = (\d+)", route)
    assert counts and counts[-1] == "0"
    # the spec's seed and the iteration limit reached the detailed router
    assert re.search(rf"-or_seed\s+{spec.spec()['block']['or_seed']}\b", route)
    assert re.search(rf"-droute_end_iter\s+{block.ROUTE_ITERATIONS}\b", route)


def test_flow_runs_on_block_cores(flow):
    """The flow's tools ran on the cores the Makefile gave (BLOCK_CORES), no more."""
    assert flow.cores == block.default_cores()
    used = set()
    for log in flow.logs.glob("*.log"):
        used |= {int(n) for n in re.findall(r"Using (\d+) thread\(s\)", log.read_text())}
    assert used == {flow.cores}, used


def test_our_cells_kept(so):
    """Each of our instances in the final netlist with its cell; per cell as many as
    instantiated (8 fa_1, 2 inv_1); no kit cell with the function of one of ours."""
    assert so.kept == [], so.kept
    src = block.source_instances(so.flow.source_verilog)
    want = {c: n for c, n in Counter(src.values()).items() if c.startswith(block.OUR_PREFIX)}
    got = dict(Counter(so.ours.values()))
    assert got == want and got


def test_magic_drc_clean(so):
    allowed = spec.spec()["block"]["drc_errors_allowed"]
    assert so.magic.count <= allowed, so.magic.summary()


def test_klayout_drc_clean(so):
    allowed = spec.spec()["block"]["drc_errors_allowed"]
    assert so.klayout.count <= allowed, so.klayout.summary()


def test_lvs_match(so):
    assert spec.spec()["block"]["lvs"] == "match"
    assert so.lvs.match, so.lvs.problems
    # each of our cells was compared device by device (layout vs our CDL), not as a black box
    comps = json.loads(so.lvs.report.read_text())
    names = [c.get("name", [None])[0] for c in comps if isinstance(c, dict)]
    for cell in block.our_cells(so.flow.source_verilog):
        assert cell in names, (cell, names)
    assert DESIGN in names


def test_timing_met(so):
    sc = spec.spec()["block"]["signoff_corners"]
    assert (so.sta["setup_corner"], so.sta["hold_corner"], so.sta["typical_corner"]) == \
        (sc["setup"], sc["hold"], sc["typical"])
    assert set(so.sta["corners"]) == set(spec.corner_keys())
    assert block.timing_met(so.sta) == []


# ----------------------------------------------------------------------------- cases that must fail

def test_drc_fails_on_sliver(so, neg_dir):
    """A met1 sliver 0.135 um wide (met1.1: 0.14) in an empty corner of the die."""
    ly = db.Layout()
    ly.read(str(so.gds))
    top = ly.cell(DESIGN)
    top.shapes(ly.layer(68, 20)).insert(db.Box(1000, 1000, 1135, 3000))
    bad = neg_dir / "sliver.gds"
    ly.write(str(bad))
    d = neg_dir / "drc"
    d.mkdir()
    m = block.magic_drc(bad, DESIGN, d)
    assert m.count >= 1 and any("met1.1" in r for r, _ in m.errors), m.summary()
    k = block.klayout_drc(bad, DESIGN, d)
    assert k.count >= 1 and any(r.startswith("m1.1") for r, _ in k.errors), k.summary()


def _ours_in_ref(text: str) -> list[tuple[str, str, str, dict[str, str]]]:
    """(whole instance text, cell, instance, {pin: net}) of our instances in a reference."""
    out = []
    for m in re.finditer(r"^\s*(viafinger_hd__\w+)\s+(\S+)\s*\((.*?)\);\n", text, re.S | re.M):
        pins = dict(re.findall(r"\.(\w+)\((.*?)\)(?=\s*[,)]|\s*$)", m.group(3) + ")"))
        out.append((m.group(0), m.group(1), m.group(2), pins))
    assert out, "no instance of ours in the reference"
    return out


def _moved_input(text: str) -> str:
    """The first input of one of our instances moved to the net that the same input of
    another instance of the same cell has (a net it was not on)."""
    ours = _ours_in_ref(text)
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
    ours = _ours_in_ref(text)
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
