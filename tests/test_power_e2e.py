"""The end-to-end power check (issue 18, part 2), independent of the characterizer
(tests/power_bench/run.py says what it simulates and how it predicts).

Per registered cell and corner (tt, ss): the energy a fixed-seed sequence of input changes
draws from VPWR, simulated in ngspice on the extracted cell, against the energy predicted
from the committed Liberty as OpenSTA accounts it; the ratio predicted / simulated is a
figure of UNMET.md (`<cell>/energy_e2e/<corner>`, kind "simulated") while it is outside
1 +- TOL.  The nearest kit cell, extracted by Magic, with the kit's Liberty and the same
sequence, is printed beside ours (an anchor, not a pass mark).

Cases (each must fail as stated, on in-memory copies of the Liberty, edits.py):
* a power table halved: inv_1's rise_power (Y, related A) x 0.5;
* the two outputs' shares traded: fa_1's committed SUM and COUT tables are near each other
  (traded, the ratio moves by under 0.5 %: a case needs shares that differ), so a copy with
  unequal shares (every COUT table x SHARE_COUT,
  every SUM table x the factor that makes the copy meet the figure on this simulation: the
  split is calibrated on the sequence, stated so) meets it, and the same copy with SUM's and
  COUT's tables traded for every input pin fails;
* today's convention (the whole energy on each output) on fa_1: the cell as the Liberty held
  it before this convention (tests/fixtures/power/fa_1_whole_energy_<corner>.lib) fails;
* worst-for-mean: maj3_1's (X, related C) rise and fall tables replaced by the worst, entry by
  entry, over the rise and fall tables of all its arcs, fails;
* a simultaneous pair of unequal inputs in both orders: with one pin's (X, pin) tables of
  maj3_1 x 1.5 (A's in one copy, B's in another), the pair (A then B) is charged to B's arc
  and (B then A) to A's (the later pin, both toggling X alone): dearer exactly when the
  larger pin comes last;
* a garbled or missing Liberty, a missing or garbled netlist: errors.

The module is one group of make test's workers, so that each simulation runs once (cached
here).
"""
from __future__ import annotations

import functools
import math

import pytest

import unmet
from power_bench import edits, liberty, predict, run, sequence, sim
from viafinger import cells, paths
from viafinger.spec import corner as spec_corner

CORNERS = run.CORNERS
TOL = run.TOL
SHARE_COUT = 0.1
MOD = "test_power_e2e.py"


def _grouped(cell_corners, side=""):
    """Parameters named cell-corner.  The module is one group of make test's workers
    (tests/conftest.py): each simulation runs once (cached here), about 70 CPU-s in all."""
    return [pytest.param(c, k, id=f"{k}-{c}{side}") for c, k in cell_corners]


ALL = [(k, c) for k in CORNERS for c in cells.names()]


@functools.lru_cache(maxsize=None)
def simulated(cell: str, k: str, side: str = "ours") -> dict:
    return run.simulate(cell, k, side)


@functools.lru_cache(maxsize=None)
def lib(k: str, side: str = "ours") -> liberty.Library:
    return liberty.Library(run.our_liberty(k) if side == "ours" else run.kit_liberty(k))


# The README's ratio table (section "Internal power, the convention") against this run:
# each printed ratio within README_TOL of the one computed here (4 printed decimals; ngspice
# on another host may move the last ones).
README_TOL = 0.002


def readme_ratios(text: str) -> dict[tuple[str, str, str], float]:
    """{(cell, side, corner): ratio} from the README's table whose head is
    `| cell | ours tt | ours ss | kit tt | kit ss |`; every registered cell must have a row of
    four numbers (else ValueError)."""
    head = "| cell | ours tt | ours ss | kit tt | kit ss |"
    lines = text.splitlines()
    at = [i for i, ln in enumerate(lines) if ln.strip() == head]
    if len(at) != 1:
        raise ValueError(f"README: {len(at)} energy-ratio tables (one expected)")
    out = {}
    cols = [("ours", "tt"), ("ours", "ss"), ("kit", "tt"), ("kit", "ss")]
    for ln in lines[at[0] + 2:]:
        if not ln.strip().startswith("|"):
            break
        cells_ = [c.strip() for c in ln.strip().strip("|").split("|")]
        if len(cells_) != 5:
            raise ValueError(f"README energy-ratio row of {len(cells_)} columns: {ln!r}")
        for (side, k), v in zip(cols, cells_[1:]):
            try:
                out[(f"viafinger_hd__{cells_[0]}", side, k)] = float(v)
            except ValueError:
                raise ValueError(f"README energy-ratio row {cells_[0]}: {v!r} is not a number") from None
    missing = [c for c in cells.names() if (c, "ours", "tt") not in out]
    if missing:
        raise ValueError(f"README energy-ratio table: no row for {', '.join(missing)}")
    return out


@functools.lru_cache(maxsize=None)
def readme() -> dict:
    return readme_ratios((paths.REPO / "README.md").read_text())


def ratio_of(cell: str, k: str, library: liberty.Library) -> float:
    s = simulated(cell, k)
    return run.prediction(cell, k, library, s["seq"])["energy"] / s["energy"]


@pytest.mark.parametrize("cell,k", _grouped([(c, k) for k, c in ALL]))
def test_energy_e2e(cell, k):
    s = simulated(cell, k)
    p = run.prediction(cell, k, lib(k), s["seq"])
    r = p["energy"] / s["energy"]
    print(run.line("ours", cell, k, s, p))
    unmet.check(f"{cell}/energy_e2e/{k}", met=run.met(r), measured=r, kind="simulated")
    assert abs(readme()[(cell, "ours", k)] - r) <= README_TOL, (readme()[(cell, "ours", k)], r)


@pytest.mark.parametrize("cell,k", _grouped([(c, k) for k, c in ALL], "::kit"))
def test_kit_anchor(cell, k):
    """The kit cell beside ours: printed, not judged (the kit's Liberty is no pass mark)."""
    s = simulated(cell, k, "kit")
    p = run.prediction(cell, k, lib(k, "kit"), s["seq"], "kit")
    print(run.line("kit", cell, k, s, p))
    r = p["energy"] / s["energy"]
    assert math.isfinite(r) and s["energy"] > 0
    assert abs(readme()[(cell, "kit", k)] - r) <= README_TOL, (readme()[(cell, "kit", k)], r)


# ----------------------------------------------------------------------------- cases
INV, MAJ, FA = "viafinger_hd__inv_1", "viafinger_hd__maj3_1", "viafinger_hd__fa_1"


@pytest.mark.parametrize("cell,k", _grouped([(INV, k) for k in CORNERS]))
def test_case_halved_table_fails(cell, k):
    base = ratio_of(cell, k, lib(k))
    c = edits.copy_lib(lib(k))
    edits.scale(edits.arc(c, cell, "Y", "A"), "rise_power", 0.5)
    r = ratio_of(cell, k, c)
    print(f"{k} {cell}: committed {base:.4f}, rise_power halved {r:.4f}")
    assert run.met(base), "the case needs a cell that meets the figure"
    assert not run.met(r)
    for other in cells.names():                 # one cell's figure fails, the rest as committed
        if other != cell:
            assert ratio_of(other, k, c) == ratio_of(other, k, lib(k)), other


@pytest.mark.parametrize("cell,k", _grouped([(INV, k) for k in CORNERS]))
def test_figure_just_past_on_each_side(cell, k):
    """inv_1's internal_power tables (every one) scaled so that the prediction is off the
    simulation by TOL x 0.99 (met) and TOL x 1.01 (not met), above it and below it; the
    verdict of a ratio that is not a finite positive number is an error."""
    s = simulated(cell, k)
    E = lambda L_: run.prediction(cell, k, L_, s["seq"])["energy"]    # noqa: E731

    def scaled(f: float) -> liberty.Library:
        c = edits.copy_lib(lib(k))
        for g in liberty.kids(liberty.pins(c.cell(cell))["Y"], "internal_power"):
            for kind in ("rise_power", "fall_power"):
                edits.scale(g, kind, f)
        return c
    rest = E(scaled(0.0))
    internal = E(lib(k)) - rest
    for side in (1, -1):
        for hair, ok in ((0.99, True), (1.01, False)):
            want = 1 + side * hair * TOL
            f = (want * s["energy"] - rest) / internal
            r = ratio_of(cell, k, scaled(f))
            assert r == pytest.approx(want, rel=1e-9), (side, hair, r)
            assert run.met(r) == ok, (side, hair, r)
    for bad in (float("nan"), float("inf"), 0.0, -1.0):
        with pytest.raises(ValueError):
            run.met(bad)


def _outputs_scaled(library, cell, factors: dict[str, float]) -> liberty.Library:
    c = edits.copy_lib(library)
    for o, f in factors.items():
        for g in liberty.kids(liberty.pins(c.cell(cell))[o], "internal_power"):
            for kind in ("rise_power", "fall_power"):
                edits.scale(g, kind, f)
    return c


@pytest.mark.parametrize("cell,k", _grouped([(FA, k) for k in CORNERS]))
def test_case_shares_traded_fails(cell, k):
    s = simulated(cell, k)
    E = lambda L_: run.prediction(cell, k, L_, s["seq"])["energy"]    # noqa: E731
    rest = E(_outputs_scaled(lib(k), cell, {"SUM": 0.0, "COUT": 0.0}))
    a_sum = E(_outputs_scaled(lib(k), cell, {"SUM": 1.0, "COUT": 0.0})) - rest
    a_cout = E(_outputs_scaled(lib(k), cell, {"SUM": 0.0, "COUT": 1.0})) - rest
    share_sum = (s["energy"] - rest - SHARE_COUT * a_cout) / a_sum
    shared = _outputs_scaled(lib(k), cell, {"SUM": share_sum, "COUT": SHARE_COUT})
    traded = edits.copy_lib(shared)
    for pin in cells.get(cell).inputs:
        edits.swap_tables(edits.arc(traded, cell, "SUM", pin), edits.arc(traded, cell, "COUT", pin))
    r_shared, r_traded = ratio_of(cell, k, shared), ratio_of(cell, k, traded)
    print(f"{k} {cell}: shared copy (COUT x {SHARE_COUT}, SUM x {share_sum:.4f}) {r_shared:.4f}, traded {r_traded:.4f}")
    assert abs(r_shared - 1) <= TOL
    assert abs(r_traded - 1) > TOL


@pytest.mark.parametrize("cell,k", _grouped([(FA, k) for k in CORNERS]))
def test_case_todays_convention_fails(cell, k):
    """fa_1 as the Liberty wrote it before this convention (a committed fixture: the cell's
    whole energy on each output's arc, the worst over the side vectors) fails the figure,
    where the committed Liberty meets it."""
    old = liberty.Library(paths.TESTS / "fixtures" / "power" / f"fa_1_whole_energy_{k}.lib")
    r, now = ratio_of(cell, k, old), ratio_of(cell, k, lib(k))
    print(f"{k} {cell}: whole energy on each output {r:.4f}, committed {now:.4f}")
    assert abs(now - 1) <= TOL, "the case needs a committed fa_1 that meets the figure"
    assert r > 1 + TOL
    # the README gives this ratio to two decimals (section "Internal power, the convention")
    import re
    folded = " ".join((paths.REPO / "README.md").read_text().split())
    m = re.search(r"Liberty before this convention, `tests/fixtures/power/`[^)]*\) gives "
                  r"(\d+\.\d\d) \(tt\) and (\d+\.\d\d) \(ss\)", folded)
    assert m, "the README's old-convention fa_1 ratios are missing"
    assert abs(float(m.group(1 if k == "tt" else 2)) - r) <= 0.005 + 1e-9, (m.groups(), r)


@pytest.mark.parametrize("cell,k", _grouped([(MAJ, k) for k in CORNERS]))
def test_case_worst_for_mean_fails(cell, k):
    c = edits.copy_lib(lib(k))
    edits.set_both(edits.arc(c, cell, "X", "C"), edits.worst_of([edits.arc(c, cell, "X", p) for p in "ABC"]))
    r = ratio_of(cell, k, c)
    print(f"{k} {cell}: committed {ratio_of(cell, k, lib(k)):.4f}, (X, C) worst {r:.4f}")
    assert abs(r - 1) > TOL


@pytest.mark.parametrize("k", CORNERS)
def test_case_pair_order(k):
    """A simultaneous pair of unequal inputs, in both orders: maj3_1 from A = B = 0, C = 1,
    A and B change together (the later one by PAIR_SKEW_NS); either alone raises X, so STA
    charges the later pin's arc.  With one pin's (X, pin) tables made larger (x 1.5, A's in
    one copy, B's in the other), the pair is dearer exactly when that pin comes last, and
    equal to the committed prediction when it comes first."""
    V = float(spec_corner(k)["voltage"])
    start = {"A": 0, "B": 0, "C": 1}
    orders = (("A", "B"), ("B", "A"))

    def energy(library, order):
        seq = sequence.Sequence(["A", "B", "C"], start, [order], 0.1, 0.005)
        assert predict.arc_pin("(A&B) | (A&C) | (B&C)", start, order) == order[1]
        return predict.predict(library, MAJ, seq, V)["energy"]
    ref = {o: energy(lib(k), o) for o in orders}
    for big in ("A", "B"):
        c = edits.copy_lib(lib(k))
        for kind in ("rise_power", "fall_power"):
            edits.scale(edits.arc(c, MAJ, "X", big), kind, 1.5)
        for o in orders:
            e = energy(c, o)
            if o[1] == big:
                assert e > ref[o] * 1.01, (big, o, e, ref[o])
            else:
                assert e == pytest.approx(ref[o], rel=1e-12), (big, o, e, ref[o])


# ----------------------------------------------------------------------------- errors
def test_garbled_or_missing_liberty_is_an_error(tmp_path):
    text = run.our_liberty("tt").read_text()
    cut = tmp_path / "cut.lib"
    cut.write_text(text[: text.index('cell ("viafinger_hd__inv_1")') + 200])
    with pytest.raises(liberty.LibertyError):
        liberty.Library(cut).cell(INV)
    junk = tmp_path / "junk.lib"
    junk.write_text("not a liberty\n")
    with pytest.raises(liberty.LibertyError):
        liberty.Library(junk)
    with pytest.raises(liberty.LibertyError):
        liberty.Library(tmp_path / "missing.lib")
    noarc = tmp_path / "noarc.lib"
    noarc.write_text(text.replace('related_pin : "A";', 'related_pin : "Q";'))
    seq = run.the_sequence(INV, 4)
    with pytest.raises(liberty.LibertyError):
        predict.predict(liberty.Library(noarc), INV, seq, 1.8)


def test_missing_or_garbled_netlist_is_an_error(tmp_path):
    seq = run.the_sequence(INV, 4)
    with pytest.raises(sim.NetlistError):
        run.simulate(INV, "tt", netlist=tmp_path / "missing.spice", seq=seq)
    src = paths.extracted(INV, "tt").read_text()
    bad = tmp_path / "garbled.spice"
    bad.write_text(src[: src.lower().index(".ends")])
    with pytest.raises(sim.NetlistError):
        run.simulate(INV, "tt", netlist=bad, seq=seq)


def test_readme_table_cases():
    """The README's ratio table read back: as committed every cell has its four figures; a
    row gone, a figure not a number, a column missing or the table's head renamed are errors;
    a figure one README_TOL and a hair off the computed one fails the comparison above (it is
    `abs(printed - computed) <= README_TOL`)."""
    text = (paths.REPO / "README.md").read_text()
    got = readme_ratios(text)
    assert len(got) == 4 * len(cells.names())
    row = next(ln for ln in text.splitlines() if ln.strip().startswith("| fa_1 |"))
    for bad in (text.replace(row + "\n", ""), text.replace(row, row.replace("| 0.", "| x.", 1)),
                text.replace(row, row.rsplit("|", 2)[0] + "|"),
                text.replace("| cell | ours tt | ours ss | kit tt | kit ss |", "| cell | ours |")):
        assert bad != text
        with pytest.raises(ValueError):
            readme_ratios(bad)
    v = got[("viafinger_hd__fa_1", "ours", "tt")]
    assert abs(v - (v + README_TOL * 0.99)) <= README_TOL
    assert not abs(v - (v + README_TOL * 1.01)) <= README_TOL
