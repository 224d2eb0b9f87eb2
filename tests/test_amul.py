"""The routability gate's array multiplier (block/amul8x16, viafinger/signoff/amul.py): its source
is the generator's, written from the registry's full and half adders; the generator's netlists
are proved equal to a*b by Yosys (amul.prove: the flops turned into ports, one SAT proof per value
of a_r against a behavioural reference) and the twin (each cell of ours replaced by its kit cell)
equal to ours (amul.prove_same); its config runs at the dense block's utilization and density.

make test proves the generator at small sizes (2 x 2 to 5 x 8 against a*b, every value of a_r;
3 x 5 and 4 x 4 twins against ours: seconds in all) and checks that the committed twin is the
committed source in kit cells; the 8 x 16 source against a*b (256 proofs, about 4 CPU-minutes on
this host) and its twin against it (about 10 s) run in `make routability`
(viafinger/signoff/routability.py), which fails without them, beside the block's flows.

Cases: the reference one minterm off at either end (a = b = 0, and a and b all ones) fails naming
that value of a_r alone; one adder's carry taken from the wrong column (the deliberate test bug
tests/cases/routability/amul_carry_from_the_wrong_column.patch, applied to a copy of viafinger/)
fails; the twin with one net changed is not equal; a source cut short, of an unknown cell, without
its ports, missing, or Yosys missing: errors; a proof with a case unreported is not a proof."""
from __future__ import annotations

import dataclasses
import os
import subprocess
import sys
from pathlib import Path

import pytest

from viafinger import cells, paths
from viafinger.errors import BadInput, ViafingerError
from viafinger.signoff import amul, block

CASES = paths.CASES / "routability"


def _src(tmp_path: Path, m: int, n: int, name: str = "amul.v") -> Path:
    p = tmp_path / name
    p.write_text(amul.generate(m, n))
    return p


# ----------------------------------------------------------------------------- the source
def test_source_is_the_generators():
    """block/amul8x16/src/amul8x16.v is what the generator writes from the registry: 8 x 16, the
    partial products 128 kit and2_1, the carry-save rows and the merging row of our adders."""
    text = amul.generate()
    assert amul.source_path().read_text() == text, "run python -m viafinger.signoff.amul"
    fa, ha = amul.adders()
    m, n = amul.M, amul.N
    assert (m, n) == (8, 16) and amul.size(text) == (m, n)
    assert amul.counts(text) == {amul.AND: m * n, fa: (m - 2) * (n - 1) + (n - 2), ha: (n - 1) + 1}
    assert block.our_cells(amul.source_path()) == sorted([fa, ha])


def test_config_at_the_dense_blocks_utilization_and_density():
    names = ["CORE_UTILIZATION", "PLACE_DENSITY", "OR_SEED", "SDC_FILE"]
    ours = block.config_values(block.config_path(amul.DESIGN), names)
    dense = block.config_values(block.config_path("dense"), names)
    assert [ours[k] for k in names[:3]] == [dense[k] for k in names[:3]]
    assert Path(ours["SDC_FILE"]) == block.design_dir(amul.DESIGN) / "constraint.sdc"
    assert block.flow_cores(amul.DESIGN) == 1


def test_generator_follows_the_registry(monkeypatch):
    """The adders are the registry's by footprint: a full adder registered under another name
    takes fa_1's place without an edit."""
    fa = cells.get("viafinger_hd__fa_1")
    monkeypatch.delitem(cells.REGISTRY, "viafinger_hd__fa_1")
    monkeypatch.setitem(cells.REGISTRY, "viafinger_hd__fa_2", dataclasses.replace(fa, name="viafinger_hd__fa_2", drive=2))
    got = amul.counts(amul.generate())
    assert got.get("viafinger_hd__fa_2") == 104 and "viafinger_hd__fa_1" not in got


@pytest.mark.parametrize("m,n", [(1, 16), (8, 1), (0, 0), (2.5, 4), (True, 4)])
def test_generator_refuses_bad_input(m, n):
    with pytest.raises(BadInput):
        amul.generate(m, n)


# ----------------------------------------------------------------------------- the proof
@pytest.mark.parametrize("m,n", [(2, 2), (3, 5), (4, 8), (5, 3)])
def test_generator_proved_equal_to_a_times_b(tmp_path, m, n):
    """Every value of a_r proved: the generated netlist equals a*b."""
    pf = amul.prove(_src(tmp_path, m, n), tmp_path / "prove", jobs=2)
    assert pf.equal, (pf.proved, pf.failed)
    assert pf.cases == list(range(2 ** m))


@pytest.mark.parametrize("where,k", [("a_r == 4'd15 && b_r == 8'd255", 15), ("a_r == 4'd0 && b_r == 8'd0", 0)],
                         ids=["all_ones", "zero"])
def test_reference_one_minterm_off_fails_that_case_alone(tmp_path, where, k):
    """The reference a*b with its last bit flipped at one input pair (either end of the range):
    the proof fails at that value of a_r alone, every other value proved."""
    pf = amul.prove(_src(tmp_path, 4, 8), tmp_path / "prove", jobs=2,
                    expr=f"(a_r * b_r) ^ (({where}) ? 12'd1 : 12'd0)")
    assert not pf.equal
    assert pf.failed == [k] and pf.proved == [x for x in range(16) if x != k]


def test_planted_bug_fails(tmp_path):
    """One adder's carry from the wrong column (the deliberate test bug, applied to a copy of
    viafinger/): the copy's 4 x 8 netlist differs from the product's and the proof fails."""
    import shutil
    src = tmp_path / "src"
    shutil.copytree(paths.REPO / "viafinger", src / "viafinger", ignore=shutil.ignore_patterns("__pycache__"))
    patch = CASES / "amul_carry_from_the_wrong_column.patch"
    assert patch.read_text().startswith("# DELIBERATE TEST BUG")
    subprocess.run(["git", "apply", str(patch)], cwd=src, check=True)
    env = dict(os.environ, PYTHONPATH=str(src))
    text = subprocess.run([sys.executable, "-c", "from viafinger.signoff import amul; print(amul.generate(4, 8), end='')"],
                          cwd=src, env=env, check=True, capture_output=True, text=True).stdout
    assert text != amul.generate(4, 8)
    bad = tmp_path / "planted.v"
    bad.write_text(text)
    pf = amul.prove(bad, tmp_path / "prove", jobs=2)
    assert not pf.equal and pf.failed, (pf.proved, pf.failed)


def test_twin_is_ours_in_kit_cells():
    """The flow's kit variant (block._kit_source) is amul.twin of the committed source: the same
    text with each cell of ours replaced by its kit cell, no cell of ours left."""
    kit = block._kit_source(amul.DESIGN)
    assert kit == amul.twin(amul.source_path().read_text())
    assert not [ln for ln in kit.splitlines() if "viafinger_hd__" in ln and not ln.startswith("//")]


@pytest.mark.parametrize("m,n", [(3, 5), (4, 4)])
def test_twin_proved_equal_to_ours(tmp_path, m, n):
    """The generator's netlist and its twin (the kit's fa_1 and ha_1) equal, net by net."""
    ours = _src(tmp_path, m, n)
    twin = tmp_path / "twin.v"
    twin.write_text(amul.twin(ours.read_text()))
    assert amul.prove_same(ours, twin, tmp_path / "same")


def test_twin_with_one_net_changed_is_not_equal(tmp_path):
    """The twin with one adder's input moved to another net: not equal (one item alone)."""
    ours = _src(tmp_path, 4, 4)
    text = amul.twin(ours.read_text())
    old = ".A(pp_2_1), .B(s_1_2), .CIN(c_1_1)"
    assert text.count(old) == 1
    twin = tmp_path / "twin.v"
    twin.write_text(text.replace(old, ".A(pp_2_1), .B(s_1_1), .CIN(c_1_1)"))
    assert not amul.prove_same(ours, twin, tmp_path / "same")


def _cut(text: str) -> str:
    return text[:len(text) // 2]


@pytest.mark.parametrize("case", ["cut_short", "unknown_cell", "no_ports", "missing"])
def test_garbled_source_is_an_error(tmp_path, case):
    """A source cut short, instantiating an unknown cell, without its ports a and b, or missing:
    an error, never a proof."""
    text = amul.generate(3, 4)
    p = tmp_path / "amul.v"
    if case != "missing":
        p.write_text({"cut_short": _cut(text),
                      "unknown_cell": text.replace("    viafinger_hd__ha_1 u_", "    viafinger_hd__nosuch_1 u_", 1),
                      "no_ports": text.replace("input  wire [2:0] a,", "input  wire [2:0] x,")}[case])
    with pytest.raises(ViafingerError):
        amul.prove(p, tmp_path / "prove")


def test_proof_without_yosys_is_an_error(tmp_path, monkeypatch):
    monkeypatch.setattr(amul.shutil, "which", lambda name: None)
    with pytest.raises(ViafingerError, match="yosys is not on PATH"):
        amul.prove(_src(tmp_path, 2, 2), tmp_path / "prove")


@pytest.mark.parametrize("proved,failed,equal", [([0, 1, 2, 3], [], True), ([0, 1, 2], [], False),
                                                 ([0, 1, 2], [3], False), ([], [], False)],
                         ids=["all", "one_unreported", "one_failed", "none"])
def test_a_proof_needs_every_case(proved, failed, equal):
    """Every case reported proved and none failed: else not a proof (a case Yosys did not report
    is not proved)."""
    cases = [0, 1, 2, 3] if proved or failed else []
    assert amul.Proof(cases=cases, proved=proved, failed=failed).equal is equal
