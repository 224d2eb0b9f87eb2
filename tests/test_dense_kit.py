"""The routability block's kit twin (block/dense with each cell of ours replaced by its kit
cell; the same config: utilization, density, seed, detailed routing cap): the reference the
gate is measured against (tests/test_dense.py). It must route to 0 violations in exactly the
iterations the cap was set from (block.DENSE_KIT_ITERATIONS) and pass DRC and LVS."""
from __future__ import annotations

import pytest

import blockcheck

from viafinger import cells
from viafinger.signoff import block, routability

DESIGN = routability.DESIGN
pytestmark = pytest.mark.xdist_group("dense_kit")


flow, so = blockcheck.fixtures(DESIGN, "kit")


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


def test_twin_routes_in_the_count_the_cap_was_set_from(flow):
    """0 violations after exactly DENSE_KIT_ITERATIONS iterations (a twin that needs another
    count means the cap must be set again from it)."""
    hist = routability.route_history(flow)
    print([h["violations"] for h in hist])
    assert routability.converged_at(hist) == block.DENSE_KIT_ITERATIONS, [h["violations"] for h in hist]
    assert routability.route_passes(flow)[-1][-1]["violations"] == 0
    assert routability.cap() == routability.converged_at(hist) + block.DENSE_MARGIN, \
        "the cap is the twin's measured count plus the margin"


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
