"""Extracted functional check: every cell, all input vectors, at the spec's
corners.functional_check corners (one ngspice session per corner)."""
from pathlib import Path

import pytest

from viafinger import cells
from viafinger.char import functional
from viafinger.spec import spec

CASES = Path(__file__).parent / "cases" / "function"


@pytest.mark.parametrize("corner", spec()["corners"]["functional_check"])
def test_extracted_cells_function(corner):
    res = functional.check_corner(corner)
    names = {s.cell for s in res}
    assert names == set(cells.names())
    for n in names:                        # all vectors of every cell and output
        cd = cells.get(n)
        assert len([s for s in res if s.cell == n]) == 2 ** len(cd.inputs) * len(cd.outputs)
    bad = [str(s) for s in res if not s.ok]
    assert not bad, "\n".join(bad)


@pytest.mark.parametrize("corner", spec()["corners"]["functional_check"])
def test_buffer_in_place_of_inverter_fails(corner):
    res = functional.check_corner(corner, ["viafinger_hd__inv_1"],
                                  {"viafinger_hd__inv_1": CASES / "inv_1_is_a_buffer.spice"})
    assert res and all(not s.ok for s in res), "\n".join(map(str, res))


def test_unknown_cell_is_bad_input():
    assert functional.main(["--cell", "viafinger_hd__nope_1"]) == 2
    assert functional.main(["--corner", "xx"]) == 2
