"""Shared by tests/test_block.py (our cells) and tests/test_block_kit.py (the same block in
kit cells): the independent re-derivation of a run's report figures (tests/blockfig.py)
and the report's cases (tests/cases/block_report/*.yaml); the block modules' fixtures: a flow
run here (`fixtures`: our cells) or a kit flow as its committed fixture records it
(`recorded`: tests/fixtures/block_kit/, viafinger/signoff/kit_flows.py; make test does not
run the kit flows).

A case edits one figure of one column of reports/block.md and says whether the
comparison with the re-derivation must pass or fail:

    column: ours | kit
    figure: a key of viafinger.signoff.block_report.FIGURES
    factor: 2.0              # the committed figure times this
    offset: 0.0011           # or: the re-derived figure plus this (a tolerance's edge)
    rel_offset: 0.006        # or: the re-derived figure times (1 + this)
    expect: fail | pass      # fail: a problem naming the row and the column
"""
from __future__ import annotations

import re
from pathlib import Path

import yaml

import blockfig
from viafinger import spec, tech
from viafinger.signoff import block, block_report

CASES = Path(__file__).resolve().parent / "cases" / "block_report"


# ----------------------------------------------------------------------------- cases on a run's copies
def sliver_drc(gds: Path, design: str, neg_dir: Path):
    """A copy of a run's merged GDS with one met1 sliver 0.135 um wide (met1.1: 0.14) in an
    empty corner of the die (nothing on met1 within 0.2 um of it), checked by both decks:
    (Magic's result, KLayout's result), each of which must find it (met1.1, m1.1)."""
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell(design)
    assert top is not None, f"no top cell {design} in {gds}"
    box = db.Box(1000, 1000, 1135, 3000)
    m1 = ly.layer(*tech.LAYERS["met1"])
    region = db.Region(top.begin_shapes_rec(m1))
    assert region.interacting(db.Region(box.enlarged(200, 200))).is_empty(), "the sliver's corner is not empty"
    top.shapes(m1).insert(box)
    bad = neg_dir / "sliver.gds"
    ly.write(str(bad))
    d = neg_dir / "drc"
    d.mkdir()
    m = block.magic_drc(bad, design, d)
    assert m.count >= 1 and any("met1.1" in r for r, _ in m.errors), m.summary()
    k = block.klayout_drc(bad, design, d)
    assert k.count >= 1 and any(r.startswith("m1.1") for r, _ in k.errors), k.summary()
    return m, k


def ours_in_ref(text: str) -> list[tuple[str, str, str, dict[str, str]]]:
    """(whole instance text, cell, instance, {pin: net}) of our instances in a reference."""
    out = []
    for m in re.finditer(r"^\s*(viafinger_hd__\w+)\s+(\S+)\s*\((.*?)\);\n", text, re.S | re.M):
        pins = dict(re.findall(r"\.(\w+)\((.*?)\)(?=\s*[,)]|\s*$)", m.group(3) + ")"))
        out.append((m.group(0), m.group(1), m.group(2), pins))
    assert out, "no instance of ours in the reference"
    return out


# ----------------------------------------------------------------------------- the flow's gates

def check_flow_log(flow: block.Flow) -> None:
    """The flow completed without errors; the detailed router's own DRC empty and 0
    violations at its end; the spec's seed and the iteration limit reached it."""
    assert flow.ok, f"exit {flow.returncode}; see {flow.run}/flow.log"
    log = (flow.run / "flow.log").read_text()
    assert not re.search(r"^\[ERROR", log, re.M)
    assert (flow.reports / "5_route_drc.rpt").read_text().strip() == ""
    route = (flow.logs / "5_2_route.log").read_text()
    counts = re.findall(r"Number of violations = (\d+)", route)
    assert counts and counts[-1] == "0"
    assert re.search(rf"-or_seed\s+{spec.spec()['block']['or_seed']}\b", route)
    assert re.search(rf"-droute_end_iter\s+{block.ROUTE_ITERATIONS}\b", route)


def check_flow_cores(flow: block.Flow) -> None:
    """The flow's tools ran on the cores the Makefile gave (BLOCK_CORES), no more."""
    assert flow.cores == block.default_cores()
    check_flow_threads(flow)


def check_flow_threads(flow) -> None:
    """Every tool of the flow that reports its threads (`Using N thread(s)` in its log) ran on
    the flow's cores (flow.cores: NUM_CORES), no more, no fewer."""
    used = set()
    for log in flow.logs.glob("*.log"):
        used |= {int(n) for n in re.findall(r"Using (\d+) thread\(s\)", log.read_text())}
    assert used == {flow.cores}, used


def check_drc(result) -> None:
    allowed = spec.spec()["block"]["drc_errors_allowed"]
    assert result.count <= allowed, result.summary()


def check_timing(so: block.Signoff) -> None:
    sc = spec.spec()["block"]["signoff_corners"]
    assert (so.sta["setup_corner"], so.sta["hold_corner"], so.sta["typical_corner"]) == \
        (sc["setup"], sc["hold"], sc["typical"])
    assert set(so.sta["corners"]) == set(spec.corner_keys())
    assert block.timing_met(so.sta) == []


# ----------------------------------------------------------------------------- report figures

def check_lvs(so: block.Signoff, design: str) -> None:
    """LVS matches, and each of our cells was compared device by device (layout against our
    CDL), not as a black box: every cell of ours in the source and the top cell are among the
    report's compared circuits."""
    import json
    assert so.lvs.match, so.lvs.problems
    comps = json.loads(so.lvs.report.read_text())
    names = [c.get("name", [None])[0] for c in comps if isinstance(c, dict)]
    for cell in block.our_cells(so.flow.source_verilog):
        assert cell in names, (cell, names)
    assert design in names


def lefs(flow: block.Flow) -> list[Path]:
    return [Path(p) for p in block.lef_files(flow)]


def rederive(so: block.Signoff) -> dict[str, float]:
    """The report's figures of a signed-off run, from the final netlist, the DEF, the LEFs
    and a separate OpenSTA run on the netlist and the sign-off SPEF of each corner."""
    flow = so.flow
    cs = block.corner_setup(flow.config)
    k = spec.spec()["kit"]
    excluded = {k["tap_cell"], *k["fill_cells"]}
    netlist = flow.results / "6_final.v"
    out = {
        "cell_area": blockfig.cell_area(netlist, lefs(flow), excluded),
        "core_area": blockfig.core_area(flow.results / "6_final.def", lefs(flow)),
        "wirelength": blockfig.wirelength(flow.results / "6_final.def"),
    }
    spefs = {c: flow.run / "signoff" / "sta" / f"{c}.spef" for c in cs["corners"]}
    sdc = Path(block.config_values(flow.config, ["SDC_FILE"])["SDC_FILE"])
    out.update(blockfig.sta(netlist, flow.design, {c: v["libs"] for c, v in cs["corners"].items()},
                            spefs, sdc, cs["setup"], cs["hold"], cs["typical"],
                            flow.run / "blockfig"))
    return out


def cases(column: str) -> list[tuple[str, dict]]:
    out = []
    for p in sorted(CASES.glob("*.yaml")):
        c = yaml.safe_load(p.read_text())
        if c["column"] == column:
            out.append((p.stem, c))
    assert out, f"no cases for column {column} in {CASES}"
    return out


def apply(case: dict, committed: dict[str, float], derived: dict[str, float]) -> dict[str, float]:
    """The column as the case edits it."""
    key = case["figure"]
    assert key in block_report.KEYS, key
    edited = dict(committed)
    ways = [w for w in ("factor", "offset", "rel_offset") if w in case]
    assert len(ways) == 1, case
    if "factor" in case:
        edited[key] = committed[key] * case["factor"]
    elif "offset" in case:
        edited[key] = derived[key] + case["offset"]
    else:
        edited[key] = derived[key] * (1 + case["rel_offset"])
    return edited


def check_case(case: dict, committed: dict[str, float], derived: dict[str, float]) -> None:
    column = case["column"]
    bad = block_report.problems(apply(case, committed, derived), derived, column)
    if case["expect"] == "pass":
        assert bad == [], bad
    else:
        label = block_report.LABEL[case["figure"]]
        assert any(b.startswith(f"{label} {column}:") for b in bad), bad


def fixtures(design: str, variant: str):
    """The module-scoped fixtures `flow` (the design's flow of `variant` on its cores,
    block.flow_cores), `so` (its sign-off) and `neg_dir` (an empty folder in the run for the
    cases' damaged copies) of a block test module: `flow, so, neg_dir = blockcheck.fixtures(...)`."""
    import pytest
    from viafinger.signoff import block

    @pytest.fixture(scope="module")
    def flow():
        return block.run_flow(design, variant, cores=block.flow_cores(design))

    @pytest.fixture(scope="module")
    def so(flow):
        assert flow.ok, f"the flow did not complete (exit {flow.returncode}); see {flow.run}/flow.log"
        return block.signoff(flow)

    @pytest.fixture(scope="module")
    def neg_dir(flow):
        import shutil
        d = flow.run / "negative"
        if d.exists():
            shutil.rmtree(d)
        d.mkdir()
        return d
    return flow, so, neg_dir


def recorded(design: str):
    """The module-scoped fixtures of a kit block module whose flow is not run but read from its
    committed fixture (viafinger/signoff/kit_flows.py): `fx` (the fixture, its key checked
    current: a stale, missing or garbled one is an error), `kit_run` (kit_flows.view: the
    recorded flow and sign-off, the log excerpts written into a folder of the run), `flow` and
    `so` (block.Flow's and block.Signoff's names for what the gates read):
    `fx, kit_run, flow, so = blockcheck.recorded(...)`."""
    import pytest
    from viafinger.signoff import kit_flows

    @pytest.fixture(scope="module")
    def fx():
        return kit_flows.load(design)

    @pytest.fixture(scope="module")
    def kit_run(fx, tmp_path_factory):
        return kit_flows.view(fx, tmp_path_factory.mktemp(f"{design}_kit") / "run")

    @pytest.fixture(scope="module")
    def flow(kit_run):
        return kit_run[0]

    @pytest.fixture(scope="module")
    def so(kit_run):
        return kit_run[1]
    return fx, kit_run, flow, so
