"""Area gate: no cell wider than its nearest kit cell (adders: strictly narrower)."""
from __future__ import annotations

import pytest

import casekit
import unmet
from viafinger import cells
from viafinger.signoff import area


@pytest.mark.parametrize("cell", cells.names())
def test_area(cell, cell_gds):
    """Never wider than the kit cell; the adders' aim, narrower than the kit cell, is a
    figure: met, or a row of UNMET.md with the measured width."""
    assert area.check(cell, cell_gds[cell], narrower=False) == []
    cd = cells.get(cell)
    if cd.notes.get("narrower"):
        ours = area.gds_sites(cell_gds[cell], cell)
        unmet.check(f"{cell}/width", ours < area.kit_sites(cd.kit_equivalent), ours, kind="count")


def test_kit_widths_read_from_the_kit_lef():
    assert area.kit_sites("sky130_fd_sc_hd__inv_1") == 3
    assert area.kit_sites("sky130_fd_sc_hd__fa_1") == 16


@pytest.mark.parametrize("name,case", casekit.load("area"), ids=lambda v: v if isinstance(v, str) else "")
def test_area_cases(name, case):
    cname = f"area_{name}"
    gds = casekit.write(case, cname, "area_case")
    errs = area.check(case["cell"], gds, cname)
    assert (errs == []) == (case["expect"] == "pass"), errs
