"""LVS gate: the FET PCell (nf 1..6, both device types) and every cell against its
hand CDL; verdicts from netgen's JSON, and the reference's .SUBCKT port order against the
cell's declared ports (CellDef.ports: netgen pairs pins by name and never reads the order).
Cases just past the limit must fail: a wrong reference (cdl_replace), a broken layout (casekit
edits, e.g. fa_1's cobar cut), two ports traded on the .SUBCKT line (netgen alone matches);
a W one notch past netgen's tolerance fails and one notch inside matches, at the edge netgen's
measure 2|a-b|/(a+b) puts it (measured here, both sides of it, upwards and downwards)."""
from __future__ import annotations

import pytest

import casekit
from viafinger import cells, paths
from viafinger.errors import ViafingerError
from viafinger.signoff import extract, fetcheck, lvs

WIDTHS = {"nfet": (0.36, 0.65), "pfet": (0.42, 1.0)}


@pytest.mark.parametrize("kind", ["nfet", "pfet"])
@pytest.mark.parametrize("nf", [1, 2, 3, 4, 5, 6])
def test_fet_pcell_lvs(kind, nf):
    for w in WIDTHS[kind]:
        assert fetcheck.check(kind, w, nf) == [], (kind, w, nf)


def test_fet_uncontacted_inner_node():
    """A 2-finger series stack with its inner node uncontacted: two devices in series."""
    from viafinger.primitives import Canvas, fet
    cv = Canvas.new("t")
    f = fet(cv, "nfet", 0.65, 2, contacts=[True, False, True])
    assert not f.columns[1].contacted and f.columns[1].x2 - f.columns[1].x1 == pytest.approx(0.21)


LVS_CASES = [c for c in casekit.load("lvs") if "kind" in c[1]]
CELL_CASES = [c for c in casekit.load("lvs") if "cell" in c[1]]


@pytest.mark.parametrize("name,case", LVS_CASES, ids=lambda v: v if isinstance(v, str) else "")
def test_fet_lvs_cases_fail(name, case):
    kw = {k: case[k] for k in ("draw_nf", "draw_w", "draw_l") if k in case}
    problems = fetcheck.check(case["kind"], case["w"], case["nf"], **kw)
    assert case["expect"] == "fail"
    # netgen's own verdict must catch it, not only the extracted-geometry check
    assert any(p.startswith("netgen:") for p in problems), problems


@pytest.mark.parametrize("cell", cells.names())
def test_cell_lvs(cell, cell_gds):
    r = lvs.cell_lvs(cell, cell_gds[cell])
    assert r.match and r.netgen_match and r.port_problems == [], r.problems
    assert lvs.subckt_ports(paths.cdl(cell).read_text(), cell) == list(cells.get(cell).ports)


@pytest.mark.parametrize("name,case", CELL_CASES, ids=lambda v: v if isinstance(v, str) else "")
def test_cell_lvs_cases_fail(name, case, cell_gds):
    """A cell case edits either its reference (cdl_replace: [old, new]; cdl_swap: [a, b], two
    nets trading places on every device line, the port list as it was) or its layout
    (edits: casekit ops on the freshly drawn cell, which is then Magic-extracted)."""
    cell = case["cell"]
    assert case["expect"] == "fail"
    kinds = [k for k in ("cdl_replace", "cdl_swap", "edits") if k in case]
    assert len(kinds) == 1, f"{name}: edit the reference or the layout, one way"
    run = paths.run_dir("lvs_case", name)
    ref, gds = paths.cdl(cell), cell_gds[cell]
    if "cdl_replace" in case or "cdl_swap" in case:
        text = ref.read_text()
        if "cdl_replace" in case:
            old, new = case["cdl_replace"]
            assert old in text
            changed = text.replace(old, new)
        else:
            changed = lvs.swap_nets(text, *case["cdl_swap"])
        assert changed != text
        ref = run / f"{cell}.cdl"
        ref.write_text(changed)
    else:
        # control: the cell drawn the same way without the edits matches, so the edit is
        # what LVS catches
        gds = run / f"{cell}.gds"
        casekit.draw({k: v for k, v in case.items() if k != "edits"}, cell).write(gds)
        ok = lvs.cell_lvs(cell, gds, ref, run)
        assert ok.match, ok.problems
        casekit.draw(case, cell).write(gds)
    r = lvs.cell_lvs(cell, gds, ref, run)
    assert not r.match, "LVS passed a wrong reference or a broken layout"


def test_swap_nets_trades_two_nets_on_device_lines_only():
    text = paths.cdl("viafinger_hd__maj3_1").read_text()
    once = lvs.swap_nets(text, "A", "C")
    assert lvs.swap_nets(once, "A", "C") == text
    head = [ln for ln in text.splitlines() if ln.upper().startswith(".SUBCKT")]
    assert head and all(ln in once.splitlines() for ln in head)
    assert "XMN2 x1n C VGND" in once and "XMN3 xbar A x2n" in once


# ------------------------------------------------------------------ port order
INV = "viafinger_hd__inv_1"


def test_subckt_ports_parse():
    """The keyword in any case, '+' continuations (comment and blank lines between them
    skipped), an inline '$' comment, parameters: the ports in their order."""
    text = ("* t\n.subckt other Q\n.ends\n.SubCkt t A B $ a comment C\n* between\n\n"
            "  + Y VGND W=1\n+ VPWR PARAMS: K=2 Z\nXM1 Y A VGND VGND nfet\n.ends\n")
    assert lvs.subckt_ports(text, "t") == ["A", "B", "Y", "VGND", "VPWR"]
    assert lvs.subckt_ports(text, "other") == ["Q"]


@pytest.mark.parametrize("text,n", [(".subckt other A\n.ends\n", 0),
                                    (".SUBCKT t A\n.ends\n.subckt t A\n.ends\n", 2),
                                    (".SUBCKT T A\n.ends\n", 0)])
def test_subckt_missing_or_twice_is_an_error(text, n, tmp_path):
    with pytest.raises(ViafingerError, match=rf"{n} \.SUBCKT t lines .*the cell's LVS reference needs exactly one"):
        lvs.subckt_ports(text, "t")
    ref = tmp_path / "t.cdl"
    ref.write_text(text.replace(" t ", f" {INV} ").replace(" T ", f" {INV.upper()} "))
    with pytest.raises(ViafingerError, match=rf"{n} \.SUBCKT {INV} lines .*\(the \.SUBCKT lines in it: "):
        lvs.cell_lvs(INV, cdl=ref, run=tmp_path)


def _inv_lay(run):
    return extract.extract(paths.gds(INV), INV, run / f"{INV}.ext.spice", mode="lvs")


def test_ports_traded_fail_lvs_that_netgen_alone_matches(tmp_path):
    """inv_1's A and Y traded on the .SUBCKT line of a copy of its CDL: netgen matches (pins by
    name), the cell's LVS fails with one line naming both orders."""
    text = paths.cdl(INV).read_text()
    head = f".SUBCKT {INV} A VGND VNB VPB VPWR Y"
    assert head in text
    ref = tmp_path / f"{INV}.cdl"
    ref.write_text(text.replace(head, f".SUBCKT {INV} Y VGND VNB VPB VPWR A"))
    lay = _inv_lay(tmp_path)
    assert lvs.netgen_lvs(lay, INV, ref, INV, tmp_path).match
    r = lvs.cell_lvs(INV, cdl=ref, run=tmp_path, layout=lay)
    assert not r.match and r.netgen_match, r
    assert r.port_problems == r.problems[:1] and len(r.port_problems) == 1
    assert ("has .SUBCKT viafinger_hd__inv_1 Y VGND VNB VPB VPWR A; the cell declares A VGND VNB VPB VPWR Y"
            in r.port_problems[0]), r.port_problems


def test_ports_over_continuation_lines_match(tmp_path):
    """The same ports in the declared order over '+' lines with a lower-case keyword: the
    port order reads them and LVS matches; the same with a supply missing fails."""
    text = paths.cdl(INV).read_text()
    head = f".SUBCKT {INV} A VGND VNB VPB VPWR Y"
    ref = tmp_path / f"{INV}.cdl"
    ref.write_text(text.replace(head, f".subckt {INV} A VGND\n* the supplies\n+ VNB VPB\n+ VPWR Y"))
    lay = _inv_lay(tmp_path)
    r = lvs.cell_lvs(INV, cdl=ref, run=tmp_path, layout=lay)
    assert r.match and r.port_problems == [], r.problems
    ref.write_text(text.replace(head, f".subckt {INV} A VGND\n+ VPB\n+ VPWR Y"))
    assert lvs.port_order_problems(ref, INV) and "(missing: VNB)" in lvs.port_order_problems(ref, INV)[0]


# ------------------------------------------------------------------ netgen's W tolerance
def test_tolerances_read_from_our_setup():
    assert lvs.tolerances() == {"l": 0.001, "w": 0.001}
    assert lvs.netgen_delta(0.36, 0.360396) == pytest.approx(2 * 0.000396 / 0.720396)


@pytest.mark.parametrize("direction", [1, -1])
@pytest.mark.parametrize("prop,drawn", [("W", "0.65"), ("L", "0.15")])
def test_netgen_tolerance_is_relative_to_the_mean(prop, drawn, direction, tmp_path):
    """inv_1's nfet W (0.65), then its L (0.15), in a copy of the reference at the edge
    netgen's 2|a-b|/(a+b) <= tol puts it (x 1 + 2 tol / (2 - tol) upwards, x 1 - 2 tol /
    (2 + tol) downwards), then 1e-4 of that change inside and past it: inside matches, past
    fails.  A change measured against the layout's value alone would fail the upward inside
    copy (0.10004 % > 0.1 %), against the reference's alone the downward one."""
    tol = lvs.tolerances()[prop.lower()]
    edge = 2 * tol / (2 - tol) if direction > 0 else 2 * tol / (2 + tol)
    text = paths.cdl(INV).read_text()
    line = "XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15"
    assert line in text
    lay = _inv_lay(tmp_path)
    got = {}
    for side, k in (("inside", 1 - 1e-4), ("past", 1 + 1e-4)):
        v = float(drawn) * (1 + direction * edge * k)
        ref = tmp_path / f"{side}.cdl"
        ref.write_text(text.replace(line, line.replace(f"{prop}={drawn}", f"{prop}={v:.12f}")))
        got[side] = lvs.cell_lvs(INV, cdl=ref, run=tmp_path, layout=lay).match
    assert got == {"inside": True, "past": False}, got
