"""The demonstration block (block/inv_chain) through OpenROAD-flow-scripts and its sign-off.

One flow run per module (NUM_CORES = half the machine, so the flow and the other
test workers add up to nproc), then: our inverters in the final netlist and none
swapped for a kit cell, Magic and KLayout DRC at the spec's allowance (0), LVS match
(judged from netgen's JSON), timing met at every sign-off corner. Cases just past
each gate (a met1 sliver 0.005 um under minimum width, one inverter input moved,
one inverter removed, the clock period shortened 0.05 ns past the worst slack) must fail.
"""
from __future__ import annotations

import itertools
import re
import shutil
from pathlib import Path

import klayout.db as db
import pytest

from viafinger import cells, kit, spec
from viafinger.errors import BadInput
from viafinger.signoff import block

DESIGN = "inv_chain"
# One flow per module: with pytest-xdist run `--dist loadgroup` (or loadfile) so that
# every test of this module lands on the worker that ran the flow.
pytestmark = pytest.mark.xdist_group("block")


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


# ----------------------------------------------------------------------------- Liberty functions

def _liberty_cells(lib: Path) -> dict[str, dict]:
    """cell -> {'inputs': set, 'outputs': {pin: function}} from a Liberty file (signal pins)."""
    text = lib.read_text()
    out: dict[str, dict] = {}
    for m in re.finditer(r'\n\s*cell\s*\(\s*"?([\w]+)"?\s*\)\s*\{', text):
        name, start = m.group(1), m.end()
        depth, i = 1, start
        while depth and i < len(text):
            depth += {"{": 1, "}": -1}.get(text[i], 0)
            i += 1
        body = text[start:i]
        ins, outs = set(), {}
        for pm in re.finditer(r'\n\s*pin\s*\(\s*"?(\w+)"?\s*\)\s*\{', body):
            j, d = pm.end(), 1
            while d and j < len(body):
                d += {"{": 1, "}": -1}.get(body[j], 0)
                j += 1
            pbody = body[pm.end():j]
            direction = re.search(r"direction\s*:\s*\"?(\w+)", pbody)
            func = re.search(r'\bfunction\s*:\s*"([^"]*)"', pbody)
            if direction and direction.group(1) == "input":
                ins.add(pm.group(1))
            elif direction and direction.group(1) == "output":
                outs[pm.group(1)] = func.group(1) if func else None
            if re.search(r"three_state\s*:", pbody):
                outs[pm.group(1)] = "tristate"
        out[name] = {"inputs": ins, "outputs": outs}
    return out


def _truth(func: str | None, inputs: list[str]) -> tuple | None:
    """Truth table of a Liberty function over `inputs` (None if it does not parse)."""
    if not func or func == "tristate":
        return None
    expr = func.replace("!", " not ").replace("&", " and ").replace("|", " or ").replace("^", " != ")
    for a, b in ((r"\(\s*", "("), (r"\s*\)", ")")):
        expr = re.sub(a, b, expr)
    if set(re.findall(r"[A-Za-z_]\w*", expr)) - set(inputs) - {"not", "and", "or"}:
        return None
    rows = []
    for bits in itertools.product((False, True), repeat=len(inputs)):
        try:
            rows.append(bool(eval(expr, {"__builtins__": {}}, dict(zip(inputs, bits)))))
        except Exception:  # noqa: BLE001 -- an unparsable function is not a match
            return None
    return tuple(rows)


def kit_equivalents(cell: str) -> list[str]:
    """Kit cells with the same input pins and the same output functions as our `cell`."""
    cd = cells.get(cell)
    ins = sorted(cd.inputs)
    ours = {p: _truth(f, ins) for p, f in cd.outputs.items()}
    found = []
    for name, c in _liberty_cells(kit.sc_lib("tt_025C_1v80")).items():
        if sorted(c["inputs"]) != ins or set(c["outputs"]) != set(ours):
            continue
        if all(_truth(c["outputs"][p], ins) == t and t is not None for p, t in ours.items()):
            found.append(name)
    return sorted(found)


# ----------------------------------------------------------------------------- no flow needed

def test_dont_use_covers_every_kit_equivalent():
    """The resizer swaps for any kit cell of the same function: all of them are dont_use."""
    dont_use = set(block.config_values(block.config_path(DESIGN), ["DONT_USE_CELLS"],
                                       platform=True)["DONT_USE_CELLS"].split())
    used = {c for c in block.source_instances(block.design_dir(DESIGN) / "src" / f"{DESIGN}.v").values()
            if c.startswith(block.OUR_PREFIX)}
    assert used, "the block instantiates none of our cells"
    for cell in sorted(used):
        eq = kit_equivalents(cell)
        assert "sky130_fd_sc_hd__inv_1" in eq or not cell.startswith("viafinger_hd__inv"), eq
        missing = [c for c in eq if c not in dont_use]
        assert not missing, f"kit cells with {cell}'s function are not dont_use: {missing}"


def test_kit_equivalents_finds_the_inverters():
    eq = kit_equivalents("viafinger_hd__inv_1")
    for c in ("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__inv_16", "sky130_fd_sc_hd__clkinv_1",
              "sky130_fd_sc_hd__clkinvlp_2", "sky130_fd_sc_hd__bufinv_8"):
        assert c in eq
    assert "sky130_fd_sc_hd__buf_1" not in eq and "sky130_fd_sc_hd__einvn_1" not in eq


@pytest.mark.parametrize("kw", [{"design": "nosuch"}, {"variant": "nosuch"}, {"cores": 0}, {"cores": 1.5}])
def test_bad_input_writes_nothing(kw, tmp_path):
    run = tmp_path / "run"
    args = dict(design=DESIGN, variant="ours", cores=1, run=run)
    args.update(kw)
    with pytest.raises(BadInput):
        block.run_flow(**args)
    assert not run.exists()


# ----------------------------------------------------------------------------- the flow

def test_flow_completes(flow):
    assert flow.ok, f"exit {flow.returncode}; see {flow.run}/flow.log"
    log = (flow.run / "flow.log").read_text()
    assert not re.search(r"^\[ERROR", log, re.M)
    # the detailed router's own DRC: an empty report and 0 violations at the end
    assert (flow.reports / "5_route_drc.rpt").read_text().strip() == ""
    counts = re.findall(r"Number of violations = (\d+)", (flow.logs / "5_2_route.log").read_text())
    assert counts and counts[-1] == "0"
    # the fixed seed reached the detailed router
    assert re.search(r"-or_seed\s+42\b", (flow.logs / "5_2_route.log").read_text())


def test_our_inverters_in_final_netlist(so):
    src = block.source_instances(so.flow.source_verilog)
    ours_src = {i: c for i, c in src.items() if c.startswith(block.OUR_PREFIX)}
    assert len(so.ours) > 0
    final = block.instances(so.ref_v)
    swapped = {i: final.get(i) for i, c in ours_src.items() if final.get(i) != c}
    assert not swapped, f"instances of ours replaced or lost: {swapped}"
    eq = set(kit_equivalents("viafinger_hd__inv_1"))
    kit_inv = {i: c for i, c in final.items() if c in eq}
    assert not kit_inv, f"kit inverters in the block: {kit_inv}"
    assert len(so.ours) == len(ours_src)


def test_magic_drc_clean(so):
    allowed = spec.spec()["block"]["drc_errors_allowed"]
    assert so.magic.count <= allowed, so.magic.summary()


def test_klayout_drc_clean(so):
    allowed = spec.spec()["block"]["drc_errors_allowed"]
    assert so.klayout.count <= allowed, so.klayout.summary()


def test_lvs_match(so):
    assert spec.spec()["block"]["lvs"] == "match"
    assert so.lvs.match, so.lvs.problems
    # our cell was compared device by device (layout vs our CDL), not as a black box
    import json
    comps = json.loads(so.lvs.report.read_text())
    names = [c.get("name", [None])[0] for c in comps if isinstance(c, dict)]
    assert "viafinger_hd__inv_1" in names and DESIGN in names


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


def _inst_block(text: str, inst: str) -> re.Match:
    m = re.search(rf"^\s*viafinger_hd__\w+\s+{inst}\s*\((.*?)\);\n", text, re.S | re.M)
    assert m, f"no instance {inst} in the reference"
    return m


def _moved_input(text: str) -> str:
    """u_l1_s3's input moved from its lane to lane 2's net at the same stage."""
    m = _inst_block(text, "u_l1_s3")
    new = re.sub(r"\.A\(\\l1\[3\] \)", r".A(\\l2[3] )", m.group(0))
    assert new != m.group(0)
    return text.replace(m.group(0), new)


def _removed(text: str) -> str:
    m = _inst_block(text, "u_l2_s4")
    return text.replace(m.group(0), "")


@pytest.mark.parametrize("edit", [_moved_input, _removed], ids=["moved_input", "removed_inverter"])
def test_lvs_fails_on_changed_reference(so, neg_dir, edit):
    d = neg_dir / f"lvs_{edit.__name__}"
    d.mkdir()
    ref = d / f"{DESIGN}.ref.v"
    ref.write_text(edit(so.ref_v.read_text()))
    res = block.netgen_lvs(so.layout_spice, ref, DESIGN, d)
    assert not res.match, "LVS passed a reference with one inverter changed"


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
