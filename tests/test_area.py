"""Area gate: no cell wider than its nearest kit cell (adders: strictly narrower)."""
from __future__ import annotations

import re

import pytest

import casekit
import unmet
from viafinger import cells
from viafinger.errors import BadInput
from viafinger.signoff import area


@pytest.mark.parametrize("cell", cells.names())
def test_area(cell, cell_gds):
    """Never wider than the kit cell; the adders' aim (area.aim_sites: the library's value in
    viafinger/library.yaml where it gives one, else narrower than the kit cell) is a figure:
    met, or a row of UNMET.md with the measured width."""
    assert area.check(cell, cell_gds[cell], narrower=False) == []
    aim = area.aim_sites(cell)
    if aim is not None:
        ours = area.gds_sites(cell_gds[cell], cell)
        unmet.check(f"{cell}/width", ours <= aim, ours, kind="count")


def test_width_aims_are_the_librarys():
    """fa_1's aim is the library's own value (15 sites, viafinger/library.yaml), one under its
    kit cell; ha_1's, without one there, one under its kit cell; inv_1 has none."""
    from viafinger.spec import spec
    assert area.aim_sites("viafinger_hd__fa_1") == spec()["aims"]["width_sites"]["viafinger_hd__fa_1"] == 15
    assert area.aim_sites("viafinger_hd__ha_1") == area.kit_sites("sky130_fd_sc_hd__ha_1") - 1
    assert area.aim_sites("viafinger_hd__inv_1") is None


def test_kit_widths_read_from_the_kit_lef():
    assert area.kit_sites("sky130_fd_sc_hd__inv_1") == 3
    assert area.kit_sites("sky130_fd_sc_hd__fa_1") == 16


@pytest.mark.parametrize("name,case", casekit.load("area"), ids=lambda v: v if isinstance(v, str) else "")
def test_area_cases(name, case):
    cname = f"area_{name}"
    gds = casekit.write(case, cname, "area_case")
    errs = area.check(case["cell"], gds, cname)
    assert (errs == []) == (case["expect"] == "pass"), errs


def _outline_copy(src, cell: str, out, sites: int | None = None, drop: bool = False):
    """A copy of a cell's GDS with its outline (236/0) redrawn `sites` sites wide, or taken
    away (drop)."""
    import klayout.db as db
    from viafinger import tech
    from viafinger.template import SITE
    ly = db.Layout()
    ly.read(str(src))
    c = ly.cell(cell)
    li = ly.find_layer(*tech.LAYERS["outline"])
    (s,) = list(c.shapes(li).each())
    b = s.box
    if drop:
        c.shapes(li).erase(s)
    else:
        s.box = db.Box(b.left, b.bottom, b.left + int(round(sites * SITE / ly.dbu)), b.top)
    ly.write(str(out))
    return out


@pytest.mark.parametrize("cell", ["viafinger_hd__fa_1", "viafinger_hd__ha_1"])
def test_narrower_at_the_kit_width_and_one_site_less(cell, cell_gds, tmp_path):
    """The adders' term (narrower=True) on copies of the cell's GDS with the outline redrawn:
    at the kit cell's width it fails, naming the cell; one site less it passes. Without the
    term (narrower=False) the kit width passes and one site more fails."""
    k = area.kit_sites(cells.get(cell).kit_equivalent)
    got = {}
    for n in (k - 1, k, k + 1):
        gds = _outline_copy(cell_gds[cell], cell, tmp_path / f"{n}.gds", sites=n)
        assert area.gds_sites(gds, cell) == n
        got[n] = (area.check(cell, gds, narrower=True), area.check(cell, gds, narrower=False))
    assert got[k - 1] == ([], [])
    assert len(got[k][0]) == 1 and "not narrower" in got[k][0][0] and cell in got[k][0][0] and got[k][1] == []
    assert got[k + 1][0] and len(got[k + 1][1]) == 1 and "wider" in got[k + 1][1][0]


def test_garbled_input_is_an_error(cell_gds, tmp_path, monkeypatch):
    """Garbled or removed input: the GDS missing, the cell not in it, the GDS without its
    outline layer, the outline layer in the GDS but not under the cell, a kit cell not in the
    kit LEF (and a kit LEF without the cell's kit cell) each raise an error; the GDS errors
    name the file and what is missing, never a width."""
    import klayout.db as db
    from viafinger import kit, tech
    cell = "viafinger_hd__inv_1"
    absent = tmp_path / "absent.gds"
    with pytest.raises(BadInput, match=re.escape(f"{absent} is missing")):
        area.check(cell, absent)
    with pytest.raises(BadInput, match=re.escape(f"{cell_gds[cell]} has no cell viafinger_hd__nosuch_1")):
        area.check(cell, cell_gds[cell], "viafinger_hd__nosuch_1")
    no_outline = _outline_copy(cell_gds[cell], cell, tmp_path / "no_outline.gds", drop=True)
    with pytest.raises(BadInput, match=re.escape(f"{no_outline} has no outline layer 236/0")):
        area.check(cell, no_outline)
    # the outline layer present in the GDS, on another cell only
    ly = db.Layout()
    ly.read(str(no_outline))
    other = ly.create_cell("other")
    other.shapes(ly.layer(*tech.LAYERS["outline"])).insert(db.Box(0, 0, 460, 2720))
    elsewhere = tmp_path / "outline_elsewhere.gds"
    ly.write(str(elsewhere))
    with pytest.raises(BadInput, match=re.escape(f"{elsewhere}: cell {cell} has no outline 236/0")):
        area.check(cell, elsewhere)
    with pytest.raises(KeyError):
        area.kit_sites("sky130_fd_sc_hd__nosuch_1")
    lef = kit.path("sc_lef").read_text()
    start = lef.index("MACRO sky130_fd_sc_hd__inv_1\n")
    end = lef.index("END sky130_fd_sc_hd__inv_1\n", start) + len("END sky130_fd_sc_hd__inv_1\n")
    cut = tmp_path / "kit_without_inv_1.lef"
    cut.write_text(lef[:start] + lef[end:])
    real = kit.path
    monkeypatch.setattr(kit, "path", lambda key: cut if key == "sc_lef" else real(key))
    with pytest.raises(KeyError):
        area.check(cell, cell_gds[cell])
