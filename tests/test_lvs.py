"""LVS gate: the FET PCell (nf 1..6, both device types) and every cell against its
hand CDL; verdicts from netgen's JSON. Cases just past the limit must fail: a wrong
reference (cdl_replace) or a broken layout (casekit edits, e.g. fa_1's cobar cut)."""
from __future__ import annotations

import pytest

import casekit
from viafinger import cells, paths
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
    assert r.match, r.problems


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
        lay = extract.extract(gds, cell, run / f"{cell}.ext.spice", mode="lvs")
        ok = lvs.netgen_lvs(lay, cell, ref, cell, run)
        assert ok.match, ok.problems
        casekit.draw(case, cell).write(gds)
    lay = extract.extract(gds, cell, run / f"{cell}.ext.spice", mode="lvs")
    r = lvs.netgen_lvs(lay, cell, ref, cell, run)
    assert not r.match, "LVS passed a wrong reference or a broken layout"


def test_swap_nets_trades_two_nets_on_device_lines_only():
    text = paths.cdl("viafinger_hd__maj3_1").read_text()
    once = lvs.swap_nets(text, "A", "C")
    assert lvs.swap_nets(once, "A", "C") == text
    head = [ln for ln in text.splitlines() if ln.upper().startswith(".SUBCKT")]
    assert head and all(ln in once.splitlines() for ln in head)
    assert "XMN2 x1n C VGND" in once and "XMN3 xbar A x2n" in once
