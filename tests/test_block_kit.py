"""The same block (block.DESIGN) with the kit cell of the same name in place of each of
ours (CellDef.kit_equivalent: sky130_fd_sc_hd__fa_1, ha_1, maj3_1, xor2_1, inv_1), the same
SDC, floorplan, placement density and seed, through the same flow and the same sign-off:
the `kit` column of reports/block.md.

make test does not run this flow: its figures are read from the committed fixture
tests/fixtures/block_kit/csacc6.json (viafinger/signoff/kit_flows.py; `make kit-fixtures`
runs the flow, its sign-off and the re-derivation again and writes it). Its key covers the
kit Verilog, the flow's configuration and every file it names, the platform's files, the
flow's scripts, the kit files of the sign-off, the tools' versions, the code of the sign-off
and of the re-derivation (tests/blockfig.py, blockcheck.rederive) and the cores the flow ran
on (kit_flows' docstring says what it does not cover); it is computed again here, and a
stale, missing or garbled fixture is an error naming `make kit-fixtures`, never a pass.
No part of the flow is re-run here (a flow has no cheap sample); what is checked again
with today's code: the log lines the gates read (committed excerpts, blockcheck's readers),
the kit cells kept (block.kit_cell_problems on the final netlist's recorded instances
against today's kit source), the timing (block.timing_met on the recorded sign-off STA).

Gates, on the recorded run: the flow completed (router DRC empty, the spec's seed, the
iteration limit); it ran on the cores it records (each tool's thread count); each kit
instance of the source kept with its cell, per cell as many as instantiated, no other kit
equivalent; Magic and KLayout DRC 0; LVS match; timing met at ss/ff/tt; the kit column's
figures against their independent re-derivation (tests/blockfig.py, recorded with the run),
with the report cases of the kit column (tests/cases/block_report/kit_*.yaml: each figure
times 2, each tolerance's edges).

Cases of the two kit fixtures (this one and tests/fixtures/block_kit/dense.json, read by
tests/test_dense_kit.py): a stale key of one fails naming it alone, for a recorded key
edited and for an input changed; a missing file; a garbled one (not JSON, a figure missing,
the total power's parts among them, a count that is not a whole number) fails with an error
saying what.
"""
from __future__ import annotations

import json
from collections import Counter

import pytest

import blockcheck
from viafinger import cells
from viafinger.signoff import block, block_report, kit_flows

DESIGN = block.DESIGN


fx, kit_run, flow, so = blockcheck.recorded(DESIGN)


@pytest.fixture(scope="module")
def derived(fx):
    """The report's figures re-derived from the run (blockcheck.rederive, recorded with it)."""
    return {k: float(v) for k, v in fx["rederived"].items()}


def test_fixture_records_todays_inputs(fx):
    """The committed fixture's key is the one of today's inputs (kit_flows.key_parts)."""
    assert kit_flows.stale(DESIGN, fx) is None


def test_kit_variant_differs_only_in_cells(flow):
    """The kit variant's Verilog is the design's with each of our cells replaced by its
    kit_equivalent, instance for instance; its config is the design's with only the
    Verilog and our views replaced (same SDC, die, core, density, seed, corners)."""
    ours = block.source_instances(block.source_verilog(DESIGN))
    theirs = block.source_instances(flow.source_verilog)
    assert set(ours) == set(theirs)
    for inst, cell in ours.items():
        want = cells.get(cell).kit_equivalent if cell.startswith(block.OUR_PREFIX) else cell
        assert theirs[inst] == want, (inst, cell, theirs[inst])
    names = ["SDC_FILE", "DIE_AREA", "CORE_AREA", "PLACE_DENSITY", "OR_SEED", "CORNERS",
             "DONT_USE_CELLS", "BUFFER_PORTS_ARGS", "PRE_FLOORPLAN_TCL", "DESIGN_NAME"]
    a = block.config_values(block.config_path(DESIGN), names, platform=True)
    b = block.config_values(flow.config, names, platform=True)
    assert a == b
    v = block.config_values(flow.config, ["ADDITIONAL_LEFS", "ADDITIONAL_LIBS", "ADDITIONAL_GDS"])
    assert not any(v.values()), v


def test_flow_completes(flow):
    blockcheck.check_flow_log(flow)


def test_flow_ran_on_the_cores_it_records(flow):
    """Every tool that reports its threads ran on the cores the fixture records (NUM_CORES,
    in its key); make test's BLOCK_CORES is checked on our flow (tests/test_block.py)."""
    assert flow.cores >= 1
    blockcheck.check_flow_threads(flow)


def test_kit_cells_kept(so):
    """Each kit instance standing for one of ours in the final netlist with its cell; per
    cell as many as instantiated; no other kit equivalent of our cells."""
    assert so.kept == [], so.kept
    stand = {cells.get(c).kit_equivalent for c in block.our_cells(block.source_verilog(DESIGN))}
    want = Counter(c for c in so.source.values() if c in stand)
    got = Counter(c for c in so.cells.elements() if c in stand)
    assert got == want and got
    assert not so.ours, so.ours


def test_magic_drc_clean(so):
    blockcheck.check_drc(so.magic)


def test_klayout_drc_clean(so):
    blockcheck.check_drc(so.klayout)


def test_lvs_match(so):
    assert so.lvs.match, so.lvs.problems


def test_timing_met(so):
    blockcheck.check_timing(so)


def test_report_side_of_this_run_matches_rederivation(so, derived):
    assert block_report.problems(so.figures, derived, "kit") == []


def test_report_kit_column_matches_rederivation(derived):
    page = block_report.parse(block_report.REPORT.read_text())
    assert block_report.problems(page["kit"], derived, "kit") == []


@pytest.mark.parametrize("name,case", blockcheck.cases("kit"), ids=lambda v: v if isinstance(v, str) else "")
def test_report_case(name, case, derived):
    page = block_report.parse(block_report.REPORT.read_text())
    blockcheck.check_case(case, page["kit"], derived)


# ----------------------------------------------------------------------------- the fixtures' cases
def _copies(tmp_path) -> dict[str, dict]:
    """Both committed fixtures, read (shape only), copied into tmp_path."""
    out = {}
    for d in kit_flows.DESIGNS:
        data = kit_flows.read(d)
        (tmp_path / f"{d}.json").write_text(json.dumps(data))
        out[d] = data
    return out


@pytest.mark.parametrize("design", kit_flows.DESIGNS)
def test_stale_recorded_key_fails_naming_its_fixture_alone(design, tmp_path):
    """One fixture's recorded key changed (a digit): loading it fails naming its design, its
    file and `make kit-fixtures`, not the other design; the other loads."""
    data = _copies(tmp_path)
    fx_ = data[design]
    fx_["key"] = ("0" if fx_["key"][0] != "0" else "1") + fx_["key"][1:]
    (tmp_path / f"{design}.json").write_text(json.dumps(fx_))
    other = next(d for d in kit_flows.DESIGNS if d != design)
    with pytest.raises(kit_flows.FixtureError) as e:
        kit_flows.load(design, tmp_path / f"{design}.json")
    msg = str(e.value)
    assert f"stale for {design}" in msg and f"{design}.json" in msg and "make kit-fixtures" in msg, msg
    assert other not in msg, msg
    assert kit_flows.load(other, tmp_path / f"{other}.json")["key"] == data[other]["key"]


@pytest.mark.parametrize("design", kit_flows.DESIGNS)
def test_changed_input_makes_its_fixture_alone_stale(design, tmp_path, monkeypatch):
    """One design's kit Verilog changed (a comment appended to what block._kit_source gives):
    its fixture is stale, naming the parts that changed (source; config, which reads the
    Verilog file), the other design's is current."""
    _copies(tmp_path)
    real = block._kit_source
    monkeypatch.setattr(block, "_kit_source", lambda d: real(d) + ("// changed\n" if d == design else ""))
    other = next(d for d in kit_flows.DESIGNS if d != design)
    msg = kit_flows.stale(design, kit_flows.read(design, tmp_path / f"{design}.json"), tmp_path / f"{design}.json")
    assert msg is not None and "(changed: source, config)" in msg and other not in msg, msg
    assert kit_flows.stale(other, kit_flows.read(other, tmp_path / f"{other}.json")) is None


def test_key_follows_each_part(monkeypatch):
    """The key changes with the cores, the tools' versions and the sign-off code (each a part of
    its own), and with nothing when nothing changed."""
    base = kit_flows.key_parts(DESIGN, 1)
    assert kit_flows.key_parts(DESIGN, 1) == base
    assert {p for p in kit_flows.PARTS if kit_flows.key_parts(DESIGN, 2)[p] != base[p]} == {"command"}
    real = kit_flows.tool_versions
    monkeypatch.setattr(kit_flows, "tool_versions", lambda: dict(real(), openroad="another"))
    assert {p for p in kit_flows.PARTS if kit_flows.key_parts(DESIGN, 1)[p] != base[p]} == {"tools"}
    monkeypatch.setattr(kit_flows, "tool_versions", real)
    monkeypatch.setattr(kit_flows, "signoff_code", lambda: "other code")
    assert {p for p in kit_flows.PARTS if kit_flows.key_parts(DESIGN, 1)[p] != base[p]} == {"signoff"}


@pytest.mark.parametrize("design", kit_flows.DESIGNS)
def test_missing_fixture_fails(design, tmp_path):
    with pytest.raises(kit_flows.FixtureError, match=rf"{design}\.json is missing.*make kit-fixtures"):
        kit_flows.load(design, tmp_path / f"{design}.json")


def _drop(path: list[str]):
    def edit(d):
        for k in path[:-1]:
            d = d[k]
        del d[path[-1]]
    return edit


def _set(path: list[str], value):
    def edit(d):
        for k in path[:-1]:
            d = d[k]
        d[path[-1]] = value
    return edit


GARBLED = {
    "magic_count_half": (_set(["signoff", "magic", "count"], 0.5), "signoff.magic.count: not a whole number"),
    "klayout_count_text": (_set(["signoff", "klayout", "count"], "0"), "signoff.klayout.count: not a whole number"),
    "magic_count_negative": (_set(["signoff", "magic", "count"], -1), "signoff.magic.count: not a whole number"),
    "magic_count_bool": (_set(["signoff", "magic", "count"], False), "signoff.magic.count: not a whole number"),
    "cell_count_half": (lambda d: d["signoff"]["cells"].update({next(iter(d["signoff"]["cells"])): 1.5}),
                        "signoff.cells: not a whole count per cell"),
    "slew_violations_half": (lambda d: next(iter(d["signoff"]["sta"]["corners"].values())).update(slew_violations=0.5),
                             "slew_violations: not a whole number"),
    "figure_missing": (_drop(["signoff", "figures", "wirelength"]), "signoff.figures.wirelength: not a number"),
    "split_figure_missing": (_drop(["signoff", "figures", "power_internal_tt"]),
                             "signoff.figures.power_internal_tt: not a number"),
    "power_part_missing": (_drop(["signoff", "sta", "corners", "tt", "power_leakage"]),
                           "signoff.sta.tt.power_leakage: not a number"),
    "power_part_text": (_set(["signoff", "sta", "corners", "tt", "power_switching"], "3.5e-04"),
                        "signoff.sta.tt.power_switching: not a number"),
    "lvs_missing": (_drop(["signoff", "lvs"]), "signoff.lvs: not a match"),
    "route_log_missing": (lambda d: d["flow"]["excerpts"]["logs"].pop("5_2_route.log"), "flow.excerpts"),
    "cores_missing": (_drop(["run", "cores"]), "run.cores: not a whole number"),
    "key_short": (_set(["key"], "abc"), "key: not 16 hex digits"),
    "other_design": (_set(["design"], "other"), "design: not"),
}


@pytest.mark.parametrize("how", sorted(GARBLED))
@pytest.mark.parametrize("design", kit_flows.DESIGNS)
def test_garbled_fixture_fails(design, how, tmp_path):
    """A figure or count missing or not of its kind: an error naming the field and `make kit-fixtures`."""
    data = kit_flows.read(design)
    edit, what = GARBLED[how]
    edit(data)
    p = tmp_path / f"{design}.json"
    p.write_text(json.dumps(data))
    with pytest.raises(kit_flows.FixtureError) as e:
        kit_flows.load(design, p)
    msg = str(e.value)
    assert "is garbled" in msg and what in msg and "make kit-fixtures" in msg, msg


@pytest.mark.parametrize("text", ["", "{\"design\": ", "not json", "[]"])
def test_fixture_not_json_fails(text, tmp_path):
    p = tmp_path / f"{DESIGN}.json"
    p.write_text(text)
    with pytest.raises(kit_flows.FixtureError, match=r"(is not JSON|is garbled: not a JSON object).*make kit-fixtures"):
        kit_flows.load(DESIGN, p)


@pytest.mark.parametrize("key", ["setup_ss", "power_leakage_tt"])
def test_rederived_figure_missing_fails(key, tmp_path):
    """csacc6's re-derived figures are part of its fixture: one missing (the worst setup
    slack, the leakage power) is an error naming it."""
    data = kit_flows.read(DESIGN)
    del data["rederived"][key]
    p = tmp_path / f"{DESIGN}.json"
    p.write_text(json.dumps(data))
    with pytest.raises(kit_flows.FixtureError, match=rf"rederived\.{key}: not a number"):
        kit_flows.load(DESIGN, p)
