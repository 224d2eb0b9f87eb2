"""The routability block's kit twin (block/dense with each cell of ours replaced by its kit
cell; the same config: utilization, density, seed, detailed routing cap): the reference the
gate is measured against (tests/test_dense.py). It must route to 0 violations in exactly the
iterations the cap was set from (block.DENSE_KIT_ITERATIONS) and pass DRC and LVS.

make test does not run the twin's flow: its figures are read from the committed fixture
tests/fixtures/block_kit/dense.json (viafinger/signoff/kit_flows.py), whose key (the kit
Verilog, the flow's configuration and every file it names, the platform's files, the flow's
scripts, the kit files of the sign-off, the tools' versions, the code of the sign-off, the
cores and the routing cap: kit_flows' docstring) is computed again here; a stale, missing or
garbled fixture is an error naming `make kit-fixtures`, which runs the flow again. What is
checked again from it with today's code: the router's log lines (committed) parsed by
routability's readers, the kit cells kept (block.kit_cell_problems on the final netlist's
recorded instances against today's kit source). No part of the flow is re-run here: a flow
has no cheap sample. The fixture's own cases (stale, missing, garbled) are in
tests/test_block_kit.py, for both fixtures."""
from __future__ import annotations

import re

import blockcheck

from viafinger import cells
from viafinger.signoff import block, kit_flows, routability

DESIGN = routability.DESIGN


fx, kit_run, flow, so = blockcheck.recorded(DESIGN)


def test_fixture_records_todays_inputs(fx):
    """The committed fixture's key is the one of today's inputs (kit_flows.key_parts)."""
    assert kit_flows.stale(DESIGN, fx) is None


def test_twin_differs_only_in_cells(flow):
    ours = block.source_instances(block.source_verilog(DESIGN))
    theirs = block.source_instances(flow.source_verilog)
    assert set(ours) == set(theirs) and ours
    for inst, cell in ours.items():
        want = cells.get(cell).kit_equivalent if cell.startswith(block.OUR_PREFIX) else cell
        assert theirs[inst] == want, (inst, cell, theirs[inst])
    names = ["SDC_FILE", "CORE_UTILIZATION", "PLACE_DENSITY", "OR_SEED", "CORNERS", "DONT_USE_CELLS",
             "DESIGN_NAME"]
    assert block.config_values(block.config_path(DESIGN), names, platform=True) == \
        block.config_values(flow.config, names, platform=True)


def test_twin_ran_with_the_cap(flow):
    """The twin's router was given the cap (DETAILED_ROUTE_END_ITERATION: cap - 1, its last index)."""
    route = (flow.logs / "5_2_route.log").read_text()
    assert re.search(rf"-droute_end_iter\s+{routability.cap() - 1}\b", route), route[-2000:]


def test_twin_routes_in_the_count_the_cap_was_set_from(flow):
    """0 violations after exactly DENSE_KIT_ITERATIONS iterations (a twin that needs another
    count means the cap must be set again from it)."""
    hist = routability.route_history(flow)
    print([h["violations"] for h in hist])
    assert routability.converged_at(hist) == block.DENSE_KIT_ITERATIONS, [h["violations"] for h in hist]
    assert routability.route_passes(flow)[-1][-1]["violations"] == 0
    assert routability.cap() == routability.converged_at(hist) + block.DENSE_MARGIN, \
        "the cap is the twin's measured count plus the margin"


def test_twin_passes_the_gate(flow, so):
    """The gate the dense block's run with our cells must pass (tests/test_dense.py), on the
    twin's record: 0 violations within the cap, DRC 0 on both decks, LVS match, cells kept."""
    assert routability.route_problems(flow) == []
    assert routability.signoff_problems(so) == []


def test_twin_kit_cells_kept(so):
    assert so.kept == [], so.kept
    assert not so.ours, so.ours


def test_twin_magic_drc_clean(so):
    assert so.magic.count == 0, so.magic.summary()


def test_twin_klayout_drc_clean(so):
    assert so.klayout.count == 0, so.klayout.summary()


def test_twin_lvs_match(so):
    assert so.lvs.match, so.lvs.problems


def test_page_kit_column(flow, so):
    """reports/routability.md's `kit twin` column is this run's."""
    page = routability.REPORT.read_text()
    assert routability.page_column(page, "kit") == routability.route_column(flow, so)
