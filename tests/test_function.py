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


# ----------------------------------------------------------------------------- LEVEL_FRAC, each side
# Hand netlists (FETs, R and C only, as models.read_subckt takes them) whose output sits a
# known fraction f of the rail away from the expected level at one vector:
#   inv_1 Y = VPWR - f VPWR   (a divider, A=0, expected 1: under the high rail)
#   inv_1 Y = f VPWR          (a divider, A=1, expected 0: over the low rail)
#   xor2_1 X = VPWR + f VPWR  (held at VPWR through 1 Tohm, kicked up by B rising through a
#                              capacitor divider: 01, expected 1: over the high rail)
#   inv_1 Y = -f VPWR         (held at VGND through 1 Tohm, kicked down by an inverter of A
#                              falling through a capacitor divider: A=1, expected 0: under the
#                              low rail)
# f = LEVEL_FRAC x (1 + 1e-3) must fail that sample, LEVEL_FRAC x (1 - 1e-3) pass it.
FRAC_EPS = 1e-3


def _divider(f: float, high: bool) -> str:
    r_total = 1e4
    up, down = (f * r_total, (1 - f) * r_total) if high else ((1 - f) * r_total, f * r_total)
    return (".subckt viafinger_hd__inv_1 A VGND VNB VPB VPWR Y\n"
            f"R1 VPWR Y {up!r}\nR2 Y VGND {down!r}\nC1 A VGND 1f\n.ends\n")


def _kick(f: float, up: bool) -> str:
    """The capacitor divider: Cc from the moving node to the output, Cg from the output to
    VGND, with the check's load Cl: Cc / (Cc + Cg + Cl) = f."""
    cl = float(spec()["characterization"]["compare_loads"][-1]) * 1e3      # fF
    cc = 100.0
    cg = cc / f - cc - cl
    if up:
        return (".subckt viafinger_hd__xor2_1 A B VGND VNB VPB VPWR X\n"
                f"Rh X VPWR 1e12\nCc B X {cc!r}f\nCg X VGND {cg!r}f\nCa A VGND 1f\n.ends\n")
    return (".subckt viafinger_hd__inv_1 A VGND VNB VPB VPWR Y\n"
            "X0 n A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"
            "X1 n A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n"
            f"Rh Y VGND 1e12\nCc n Y {cc!r}f\nCg Y VGND {cg!r}f\n.ends\n")


# (what, cell, netlist for f, the judged sample's vector, its expected level, sign of the offset)
LEVEL_SIDES = [
    ("under_high", "viafinger_hd__inv_1", lambda f: _divider(f, True), {"A": 0}, 1, -1),
    ("over_low", "viafinger_hd__inv_1", lambda f: _divider(f, False), {"A": 1}, 0, 1),
    ("over_high", "viafinger_hd__xor2_1", lambda f: _kick(f, True), {"A": 0, "B": 1}, 1, 1),
    ("under_low", "viafinger_hd__inv_1", lambda f: _kick(f, False), {"A": 1}, 0, -1),
]


@pytest.mark.parametrize("what,cell,netlist,vector,expected,sign", LEVEL_SIDES, ids=[s[0] for s in LEVEL_SIDES])
def test_level_just_inside_and_just_past(what, cell, netlist, vector, expected, sign, tmp_path):
    """One sample per side of each rail at LEVEL_FRAC x (1 -/+ 1e-3) of the rail from its
    expected level (tt): inside passes, past fails. The sample's own voltage is checked to sit
    where the netlist puts it (within 1e-4 of the band), so the case is the one intended."""
    c = specmod.corner("tt")
    V = float(c["voltage"])
    got = {}
    for side, k in (("inside", 1 - FRAC_EPS), ("past", 1 + FRAC_EPS)):
        f = functional.LEVEL_FRAC * k
        net = tmp_path / f"{side}.spice"
        net.write_text(netlist(f))
        res = functional.check_corner("tt", [cell], {cell: net})
        (s,) = [s for s in res if s.vector == vector]
        assert s.expected == expected
        want = expected * V + sign * f * V
        assert abs(s.volts - want) <= 1e-4 * functional.LEVEL_FRAC * V, (side, s.volts, want)
        got[side] = s.ok
    assert got == {"inside": True, "past": False}, got


# ha_1 by hand: COUT = A & B (NAND2 + inverter), SUM = A ^ B (inverters of A and B and an
# AOI22: !(A B + !A !B)). ONE_WRONG ties the NAND's B pull-down gate to VPWR and drops its B
# pull-up: COUT = A, wrong at A=1 B=0 alone.
HA_BY_HAND = """.subckt viafinger_hd__ha_1 A B COUT SUM VGND VNB VPB VPWR
* NAND2 (nb) and the COUT inverter
XN1 nb A x1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2 x1 {nand_b} VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP1 nb A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
{pullup_b}XN3 COUT nb VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP3 COUT nb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
* the inverters of A and B
XN4 an A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP4 an A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XN5 bn B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP5 bn B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
* AOI22 !(A B + an bn) = A ^ B
XN6 SUM A y1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN7 y1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN8 SUM an y2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN9 y2 bn VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP6 z A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP7 z B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP8 SUM an z VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP9 SUM bn z VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
"""


def test_one_vector_of_one_output_wrong_alone(tmp_path):
    """ha_1 drawn by hand (tt): as written every sample of both outputs passes; with COUT
    wrong at A=1 B=0 alone, that one sample of COUT fails, naming its vector, and the seven
    others pass."""
    cell = "viafinger_hd__ha_1"
    right = HA_BY_HAND.format(nand_b="B", pullup_b="XP2 nb B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n")
    wrong = HA_BY_HAND.format(nand_b="VPWR", pullup_b="")
    got = {}
    for name, text in (("right", right), ("wrong", wrong)):
        net = tmp_path / f"{name}.spice"
        net.write_text(text)
        got[name] = functional.check_corner("tt", [cell], {cell: net})
        assert len(got[name]) == 8, "\n".join(map(str, got[name]))
    assert all(s.ok for s in got["right"]), "\n".join(map(str, got["right"]))
    bad = [s for s in got["wrong"] if not s.ok]
    assert [(s.output, s.vector) for s in bad] == [("COUT", {"A": 1, "B": 0})], "\n".join(map(str, got["wrong"]))
    assert "FAIL tt viafinger_hd__ha_1 A=1 B=0: COUT=" in str(bad[0])
