"""Bad input: a clear error, exit 2, nothing written, nothing else lost."""
from __future__ import annotations

import pytest

import casekit
from viafinger.errors import BadInput
from viafinger.primitives import Canvas, fet


_run, _tree = casekit.run_cli, casekit.tree


CASES = [
    (["fet", "--kind", "nfet", "--w", "0.65", "--nf", "0"], "finger count must be 1..6, got 0"),
    (["fet", "--kind", "nfet", "--w", "0.65", "--nf", "7"], "finger count must be 1..6, got 7"),
    (["fet", "--kind", "nfet", "--w", "0.355", "--nf", "1"], "below the rule minimum 0.36"),
    (["fet", "--kind", "pfet", "--w", "0.415", "--nf", "1"], "below the rule minimum 0.42"),
    (["fet", "--kind", "nfet", "--w", "0.652", "--nf", "1"], "off the 0.005 um grid"),
    (["gds", "--cell", "viafinger_hd__nosuch_1"], "unknown cell 'viafinger_hd__nosuch_1'"),
    (["extract", "--corner", "tt_999C_9v99"], "unknown corner 'tt_999C_9v99'"),
    (["liberty", "--corner", "xx"], "unknown corner 'xx'"),
    (["lef", "--cell", "inv_1"], "unknown cell 'inv_1'"),
    (["tie", "--kind", "p", "--contacts", "0"], "a tie needs at least one cut"),
    (["tie", "--kind", "q", "--contacts", "2"], "unknown tap kind 'q'"),
    (["stack", "--rows", "0"], "a stack needs at least one cut: rows must be >= 1"),
    (["stack", "--cols", "0"], "a stack needs at least one cut: cols must be >= 1"),
    (["stack", "--from", "li", "--to", "met3"], "unknown layer pair li-met3"),
    (["stack", "--from", "poly", "--to", "met1"], "unknown layer pair poly-met1"),
    (["ring", "--kind", "p", "--box", "0", "0", "5", "2", "--around", "viafinger_hd__fa_1"],
     "ring too small for its contents"),
    (["ring", "--kind", "pn", "--around", "viafinger_hd__nosuch_1"], "unknown cell 'viafinger_hd__nosuch_1'"),
    (["datasheet", "--cell", "viafinger_hd__nosuch_1"], "unknown cell 'viafinger_hd__nosuch_1'"),
    (["datasheet", "--cell", "viafinger_hd__inv_1"], "viafinger_hd__inv_1.gds is missing"),
]


@pytest.mark.parametrize("args,msg", CASES, ids=lambda v: " ".join(v) if isinstance(v, list) else "")
def test_bad_input(args, msg, tmp_path):
    build = tmp_path / "build"
    (build / "gds").mkdir(parents=True)
    keep = build / "gds" / "keep.gds"
    keep.write_bytes(b"precious")
    before = _tree(build)
    out = tmp_path / "out.gds"
    if args[0] in ("fet", "tie", "stack", "ring"):
        args = args + ["--out", str(out)]
    p = _run(args, build)
    assert p.returncode == 2, p.stderr
    assert msg in p.stderr, p.stderr
    assert p.stderr.startswith("viafinger: error:")
    assert _tree(build) == before, "the build folder changed"
    assert not out.exists()


@pytest.mark.parametrize("nf", [0, 7, -1])
def test_fet_api_rejects_finger_count(nf):
    cv = Canvas.new("t")
    with pytest.raises(BadInput, match="finger count"):
        fet(cv, "nfet", 0.65, nf)
    assert cv.cell.bbox().empty()


def test_fet_api_rejects_inner_contacts_at_ends():
    with pytest.raises(BadInput, match="only inner"):
        fet(Canvas.new("t"), "nfet", 0.65, 2, contacts=[False, True, True])
