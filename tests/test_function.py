"""Extracted functional check: every cell, all input vectors, at the spec's
corners.functional_check corners (one ngspice session per corner).

Failing cases (tests/cases/function): a hand-written netlist in place of a cell's
extraction (*.spice), or a layout edit (*.yaml, casekit ops on the freshly drawn cell)
that is Magic-extracted at test time with the corner's cell_rc style."""
from pathlib import Path

import pytest

import casekit
from viafinger import cells, paths
from viafinger import spec as specmod
from viafinger.char import functional
from viafinger.signoff import extract
from viafinger.spec import spec
from viafinger.views import liberty as lib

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


LAYOUT_CASES = casekit.load("function")


@pytest.mark.parametrize("corner", spec()["corners"]["functional_check"])
@pytest.mark.parametrize("name,case", LAYOUT_CASES, ids=lambda v: v if isinstance(v, str) else "")
def test_layout_edit_fails_function(name, case, corner):
    """The edited layout, extracted like build/ext (C-only, the corner's cell_rc), fails the
    check; `must_fail` {output: function} names vectors at which that output must be wrong."""
    cell = case["cell"]
    assert case["expect"] == "fail"
    c = specmod.corner(corner)
    run = paths.run_dir("func_case", f"{name}_{c['key']}")
    gds = run / f"{cell}.gds"
    casekit.draw(case, cell).write(gds)
    net = extract.extract(gds, cell, run / f"{cell}.spice", mode="sim", style=c["cell_rc"])
    res = functional.check_corner(corner, [cell], {cell: net})
    cd = cells.get(cell)
    assert len(res) == 2 ** len(cd.inputs) * len(cd.outputs)
    assert any(not s.ok for s in res), "\n".join(map(str, res))
    for out, func in case.get("must_fail", {}).items():
        ast = lib.parse_function(func)
        want = [s for s in res if s.output == out and lib.evaluate(ast, s.vector)]
        assert want and all(not s.ok for s in want), "\n".join(map(str, want))


def test_unknown_cell_is_bad_input():
    assert functional.main(["--cell", "viafinger_hd__nope_1"]) == 2
    assert functional.main(["--corner", "xx"]) == 2
