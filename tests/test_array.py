"""The abutment array (viafinger/signoff/array.py): every library cell beside every library
cell, in N and FN, and beside the kit neighbours, in two tapped rows (the upper one flipped,
sharing VPWR); Magic drc(full) and the kit's KLayout deck = 0.

Coverage, abutment and the latch-up reach of the taps are read back from the written GDS
with klayout.db here, by this file's own code, not taken from the generator's lists.
Cases (tests/cases/array/): the array as generated passes; one cell shifted 0.005 um into
its neighbour fails; a diffusion exactly at the tap reach read from Magic's tech passes,
0.005 um past it fails LU.2 and LU.3."""
from __future__ import annotations

import re
from pathlib import Path

import klayout.db as db
import pytest

import casekit
from viafinger import cells, kit, paths, tech
from viafinger.errors import BadInput, ViafingerError
from viafinger.signoff import array, drc
from viafinger.template import H

TAP = "sky130_fd_sc_hd__tapvpwrvgnd_1"
KIT = ("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__fa_1", "sky130_fd_sc_hd__xor2_1", "sky130_fd_sc_hd__fill_1")
# instance transformation -> orientation, per row (row 1 is flipped about its bottom edge)
ORIENT = {0: {db.Trans.R0.rot: "N", db.Trans.M90.rot: "FN"},
          1: {db.Trans.M0.rot: "N", db.Trans.R180.rot: "FN"}}


def _u(v: float) -> int:
    return int(round(v / tech.DBU))


# ------------------------------------------------------------------ reading the GDS back

def _cell_box(ly: db.Layout, c: db.Cell) -> db.Box:
    for name in ("outline", "areaid.sc"):
        li = ly.find_layer(*tech.LAYERS[name])
        if li is not None and not c.bbox_per_layer(li).empty():
            return c.bbox_per_layer(li)
    raise AssertionError(f"{c.name}: no cell box")


def read_rows(ly: db.Layout, top: str) -> tuple[dict, list[str]]:
    """{row: [(cell, 'N'/'FN', placed box)]} left to right, and every placement problem
    (off the two rows, another orientation, a gap or an overlap)."""
    rows: dict[int, list] = {0: [], 1: []}
    problems = []
    h = _u(H)
    for inst in ly.cell(top).each_inst():
        c = ly.cell(inst.cell_index)
        if inst.size() != 1:
            problems.append(f"{c.name}: an array instance")
        b = _cell_box(ly, c).transformed(inst.trans)
        r = {0: 0, h: 1}.get(b.bottom)
        if r is None or b.height() != h:
            problems.append(f"{c.name} at {b}: on neither row")
            continue
        o = ORIENT[r].get(inst.trans.rot)
        if o is None:
            problems.append(f"row {r} {c.name}: orientation {inst.trans}")
            continue
        rows[r].append((c.name, o, b))
    for r, placed in rows.items():
        placed.sort(key=lambda p: p[2].left)
        for (n0, _, b0), (n1, _, b1) in zip(placed, placed[1:]):
            if b1.left != b0.right:
                problems.append(f"row {r}: {n0} | {n1} {'gap' if b1.left > b0.right else 'overlap'} "
                                f"{abs(b1.left - b0.right) * tech.DBU:.3f} um at x {b0.right * tech.DBU:.3f}")
        if placed and placed[0][2].left != 0:
            problems.append(f"row {r} starts at x {placed[0][2].left * tech.DBU:.3f}")
    return rows, problems


def _facing(name: str, o: str, on_left: bool) -> tuple[str, str]:
    """The side (L/R edge as drawn) a cell shows its neighbour: the left cell of a pair
    shows its right edge when N, its left edge when FN; the right cell the opposite."""
    if on_left:
        return name, "R" if o == "N" else "L"
    return name, "L" if o == "N" else "R"


def abutments(row) -> set:
    """Each adjacent pair as the unordered pair of sides facing each other: a placement and
    its mirror image give the same key."""
    out = set()
    for (n0, o0, _), (n1, o1, _) in zip(row, row[1:]):
        out.add(tuple(sorted((_facing(n0, o0, True), _facing(n1, o1, False)))))
    return out


def coverage_problems(gds: Path, top: str, names: list[str], kit_neighbours=KIT) -> list[str]:
    """What the array in `gds` lacks: placement, taps at both ends, every library pair in
    (N,N), (N,FN), (FN,N), (FN,FN) as placed or as its mirror image, every library cell
    with each kit neighbour on its left and on its right, both sides of each, in each row."""
    ly = db.Layout()
    ly.read(str(gds))
    rows, problems = read_rows(ly, top)
    sides = [(n, s) for n in names for s in "LR"]
    for r, row in rows.items():
        seq = [n for n, _, _ in row]
        if not seq or seq[0] != TAP or seq[-1] != TAP:
            problems.append(f"row {r}: no tap at both ends ({seq[:1]} .. {seq[-1:]})")
        have = abutments(row)
        for a in names:
            for b in names:
                for oa in ("N", "FN"):
                    for ob in ("N", "FN"):
                        key = tuple(sorted((_facing(a, oa, True), _facing(b, ob, False))))
                        if key not in have:
                            problems.append(f"row {r}: no {a} {oa} | {b} {ob} (nor its mirror image)")
        for c in sides:
            for k in kit_neighbours:
                for t in "LR":
                    if tuple(sorted((c, (k, t)))) not in have:
                        problems.append(f"row {r}: {c[0]}'s {c[1]} side never against {k}'s {t} side")
        for k in kit_neighbours:
            for c in names:
                if not any(p == k and q == c for (p, _, _), (q, _, _) in zip(row, row[1:])):
                    problems.append(f"row {r}: {k} never left of {c}")
                if not any(p == c and q == k for (p, _, _), (q, _, _) in zip(row, row[1:])):
                    problems.append(f"row {r}: {k} never right of {c}")
    if [(n, o, b.left, b.right) for n, o, b in rows[0]] != [(n, o, b.left, b.right) for n, o, b in rows[1]]:
        problems.append("row 1 is not row 0 flipped")
    return problems


def lu_problems(gds: Path, top: str, grow: float) -> list[str]:
    """Diffusion of any instance outside every tap's reach: a tap's contacts (licon on tap)
    grown by `grow` in x, within the tap's row."""
    ly = db.Layout()
    ly.read(str(gds))
    lic, tap, diff = (ly.find_layer(*tech.LAYERS[n]) for n in ("licon", "tap", "diff"))
    tc = ly.cell(top)
    problems = []
    h = _u(H)
    g = _u(grow)
    for r in (0, 1):
        band = db.Box(-_u(10), r * h, tc.bbox().right + _u(10), (r + 1) * h)
        reach = db.Region()
        n_taps = 0
        for inst in tc.each_inst():
            c = ly.cell(inst.cell_index)
            b = _cell_box(ly, c).transformed(inst.trans)
            if c.name != TAP or b.bottom != r * h:
                continue
            n_taps += 1
            cont = (db.Region(c.begin_shapes_rec(lic)) & db.Region(c.begin_shapes_rec(tap))).transformed(inst.trans)
            cb = cont.bbox()
            reach.insert(db.Box(cb.left - g, band.bottom, cb.right + g, band.top))
        d = db.Region(tc.begin_shapes_rec(diff)) & db.Region(band)
        out = d - reach
        if n_taps < 2 or not out.is_empty():
            problems.append(f"row {r}: {n_taps} taps; diffusion out of reach: "
                            + ", ".join(str(p.bbox().to_dtype(ly.dbu)) for p in list(out.each())[:5]))
    return problems


# ------------------------------------------------------------------ the array of the registry

@pytest.fixture(scope="module")
def built(cell_gds):
    run = paths.run_dir("array", "test")
    info = array.make_array(run / f"{array.TOP}.gds")
    return info


def test_array_covers_every_pair_from_the_gds(built):
    names = cells.names()
    assert coverage_problems(built.gds, built.top, names) == []
    assert lu_problems(built.gds, built.top, array.lu_reach().grow) == []


def test_array_size_is_the_construction(built):
    """n(2n+1) library abutments + 1, 4n+1 per kit neighbour, plus the taps and the cell
    repeated after each tap put in between two cells."""
    n = len(cells.names())
    taps = sum(1 for s in built.row if s.name == TAP)
    want = (2 * n * n + n + 1) + len(KIT) * (4 * n + 1) + 2 + 2 * (taps - 2)
    assert len(built.row) == want, (len(built.row), want)


def _fake_registry(monkeypatch, tmp_path, cell_gds, n: int) -> list[str]:
    """n registered cells: renamed copies of the real ones (a registry of any size)."""
    real = cells.names()
    names, gds = [], {}
    for k in range(n):
        base = real[k % len(real)]
        nm = f"viafinger_hd__t{k}_1"
        ly = db.Layout()
        ly.read(str(cell_gds[base]))
        ly.cell(base).name = nm
        gds[nm] = tmp_path / f"{nm}.gds"
        ly.write(str(gds[nm]))
        names.append(nm)
    monkeypatch.setattr(array.cells, "names", lambda: list(names))
    monkeypatch.setattr(array.cells, "get", lambda nm: nm if nm in names else (_ for _ in ()).throw(BadInput(nm)))
    monkeypatch.setattr(array.paths, "gds", lambda nm: gds[nm])
    return names


@pytest.mark.parametrize("n", [1, 3, 5])
def test_array_takes_any_registry(n, monkeypatch, tmp_path, cell_gds):
    """A registry of 1, 3 or 5 cells: the same code covers every pair and keeps the taps
    within reach (read from the GDS)."""
    names = _fake_registry(monkeypatch, tmp_path, cell_gds, n)
    info = array.make_array(tmp_path / "a.gds")
    assert info.cells == names
    assert coverage_problems(info.gds, info.top, names) == []
    assert lu_problems(info.gds, info.top, array.lu_reach().grow) == []


def test_coverage_check_sees_a_missing_pair(built, tmp_path):
    """The reader is live: the array with one library cell swapped for another (same
    width: itself with a different orientation) loses a pair and is reported."""
    ly = db.Layout()
    ly.read(str(built.gds))
    rows, _ = read_rows(ly, built.top)
    names = cells.names()
    # turn the first library cell in row 0 and row 1 that sits between two library cells
    done = 0
    for r in (0, 1):
        row = rows[r]
        k = next(k for k in range(1, len(row) - 1) if all(row[j][0] in names for j in (k - 1, k, k + 1)))
        box = row[k][2]
        for inst in ly.cell(built.top).each_inst():
            b = _cell_box(ly, ly.cell(inst.cell_index)).transformed(inst.trans)
            if b == box:
                inst.transform(db.Trans(db.Trans.M90, box.left + box.right, 0))
                done += 1
                break
    assert done == 2
    out = tmp_path / "turned.gds"
    ly.write(str(out))
    problems = coverage_problems(out, built.top, names)
    assert any("nor its mirror image" in p for p in problems), problems


# ------------------------------------------------------------------ the tap reach

def test_lu_reach_is_the_decks_distance():
    """The reach read from the tech's grow steps plus half the tap contact equals the
    distance the LU.2 / LU.3 messages state."""
    text = kit.path("magic_tech").read_text()
    r = array.lu_reach()
    kitly = db.Layout()
    kitly.read(str(kit.path("sc_gds")))
    tapc = kitly.cell(TAP)
    cont = (db.Region(tapc.begin_shapes_rec(kitly.find_layer(*tech.LAYERS["licon"])))
            & db.Region(tapc.begin_shapes_rec(kitly.find_layer(*tech.LAYERS["tap"]))))
    half = min(p.bbox().width() for p in cont.each()) * kitly.dbu / 2
    for rule, grow in (("LU.2", r.ptap), ("LU.3", r.ntap)):
        m = re.search(rf"must be < ([\d.]+)um \({re.escape(rule)}\)", text)
        assert m, rule
        assert abs(grow + half - float(m.group(1))) < 1e-9, (rule, grow, half, m.group(1))


def test_lu_reach_bad_tech(tmp_path):
    bad = tmp_path / "x.tech"
    bad.write_text("cifoutput\nstyle drc\n scalefactor 10 nanometers\n templayer other\n grow 5\nstyle x\n")
    with pytest.raises(ViafingerError, match="no templayer ptap_reach"):
        array.lu_reach(bad)


def _lu_probe(out: Path, beyond: float) -> str:
    """The kit tap cell and, right of it, an n- and a p-diffusion whose far edge lies
    `beyond` um past the reach of the tap's contacts (the p one in the tap's nwell, drawn on
    to it)."""
    ly = db.Layout()
    ly.dbu = tech.DBU
    kitly = db.Layout()
    kitly.read(str(kit.path("sc_gds")))
    tapc = ly.create_cell(TAP)
    tapc.copy_tree(kitly.cell(TAP))
    top = ly.create_cell("lu_probe")
    top.insert(db.CellInstArray(tapc.cell_index(), db.Trans()))
    L = {n: ly.layer(*tech.LAYERS[n]) for n in ("licon", "tap", "diff", "nsdm", "psdm", "nwell")}
    cont = (db.Region(tapc.begin_shapes_rec(L["licon"])) & db.Region(tapc.begin_shapes_rec(L["tap"]))).bbox()
    xr = cont.right + _u(array.lu_reach().grow + beyond)
    nw = tapc.bbox_per_layer(L["nwell"])
    for y0, y1, imp in ((0.3, 0.72, "nsdm"), (1.6, 2.0, "psdm")):
        d = db.Box(xr - _u(0.5), _u(y0), xr, _u(y1))
        top.shapes(L["diff"]).insert(d)
        top.shapes(L[imp]).insert(d.enlarged(_u(0.2)))
    top.shapes(L["nwell"]).insert(db.Box(nw.left, nw.bottom, xr + _u(0.5), nw.top))
    ly.write(str(out))
    return top.name


# ------------------------------------------------------------------ cases

CASES = casekit.load("array")


def _shift(src: Path, top: str, out: Path, spec: dict) -> str:
    """Move the first instance of spec['cell'] in spec['orientation'] with
    spec['left_neighbour'] on its left (row spec['row']) by spec['by'] um in x."""
    ly = db.Layout()
    ly.read(str(src))
    rows, _ = read_rows(ly, top)
    row = rows[spec["row"]]
    k = next(k for k in range(1, len(row)) if row[k][0] == spec["cell"] and row[k][1] == spec["orientation"]
             and row[k - 1][0] == spec["left_neighbour"])
    box = row[k][2]
    for inst in ly.cell(top).each_inst():
        if _cell_box(ly, ly.cell(inst.cell_index)).transformed(inst.trans) == box:
            inst.transform(db.Trans(_u(spec["by"]), 0))
            break
    ly.write(str(out))
    return f"{row[k - 1][0]} | {row[k][0]} at x {box.left * tech.DBU:.3f}"


@pytest.mark.parametrize("name,case", CASES, ids=lambda v: v if isinstance(v, str) else "")
def test_array_cases(name, case, built):
    run = paths.run_dir("array_case", name)
    if case.get("probe") == "lu_reach":
        gds = run / f"{name}.gds"
        top = _lu_probe(gds, case["beyond"])
        m = drc.magic_drc(gds, top, run)
        if case["expect"] == "pass":
            assert m.count == 0, m.summary()
        else:
            for rule in case["magic_rules"]:
                assert any(rule in r for r, _ in m.errors), m.summary()
            assert all(any(rule in r for rule in case["magic_rules"]) for r, _ in m.errors), m.summary()
        return
    gds, top = built.gds, built.top
    if "shift" in case:
        gds = run / f"{name}.gds"
        _shift(built.gds, top, gds, case["shift"])
    ly = db.Layout()
    ly.read(str(gds))
    _, placed = read_rows(ly, top)
    m, k = array.run_drc(gds, top, run)
    print(f"{name}: {m.summary()} ({m.seconds:.1f} s); {k.summary()} ({k.seconds:.1f} s)")
    if case["expect"] == "pass":
        assert placed == []
        assert m.count == 0, m.summary()
        assert k.count == 0, k.summary()
    else:
        assert any(case["placement_error"] in p for p in placed), placed
        for rule in case["magic_rules"]:
            assert any(rule in r for r, _ in m.errors), m.summary()
        for rule in case["klayout_rules"]:
            assert any(rule in r for r, _ in k.errors), k.summary()


# ------------------------------------------------------------------ bad input

def test_empty_registry(monkeypatch, tmp_path):
    monkeypatch.setattr(array.cells, "names", lambda: [])
    with pytest.raises(BadInput, match="registry is empty"):
        array.make_array(tmp_path / "a.gds")
    with pytest.raises(BadInput, match="registry is empty"):
        array.make_array(tmp_path / "a.gds", names=[])
    assert list(tmp_path.iterdir()) == []


_run, _tree = casekit.run_cli, casekit.tree


BAD = [
    (["--kit-neighbour", "sky130_fd_sc_hd__nosuch_1"], "kit neighbour 'sky130_fd_sc_hd__nosuch_1' is not in the kit GDS"),
    (["--kit-neighbour", "inv_1"], "kit neighbour 'inv_1' is not a sky130_fd_sc_hd__* cell"),
    (["--kit-neighbour", "sky130_fd_sc_hd__inv_1", "--kit-neighbour", "sky130_fd_sc_hd__inv_1"], "given twice"),
    (["--cell", "viafinger_hd__nosuch_1"], "unknown cell 'viafinger_hd__nosuch_1'"),
    (["--out", "{tmp}/missing/a.gds"], "output folder {tmp}/missing does not exist"),
    (["--out", "{tmp}/a.txt"], "must end in .gds"),
    ([], "no GDS of viafinger_hd__"),        # the build folder holds no cell GDS
]


@pytest.mark.parametrize("args,msg", BAD, ids=lambda v: " ".join(v) if isinstance(v, list) else "")
def test_array_bad_input(args, msg, tmp_path):
    build = tmp_path / "build"
    (build / "gds").mkdir(parents=True)
    (build / "gds" / "keep.gds").write_bytes(b"precious")
    before = _tree(build)
    args = [a.replace("{tmp}", str(tmp_path)) for a in args]
    p = _run(["array", *args], build)
    assert p.returncode == 2, p.stderr
    assert msg.replace("{tmp}", str(tmp_path)) in p.stderr, p.stderr
    assert p.stderr.startswith("viafinger: error:")
    assert _tree(build) == before, "the build folder changed"
    assert sorted(q.name for q in tmp_path.iterdir()) == ["build"]


def test_array_cell_a_grid_step_from_its_neighbour(built):
    """The gap side of abutment: in the array as generated (the case `exact`: it passes), our
    inv_1 (N) right of kit inv_1 and everything right of it, in both rows, moved 0.005 um right:
    a gap of one grid step and nothing else out of place (no overlap). The placement reader
    names the gap in each row; Magic finds met1.2 and li.3 across it, the kit's KLayout deck
    m1.2, li.3 and the implant and hvtp spacings, and nothing else."""
    run = paths.run_dir("array_case", "cell_a_grid_step_from_neighbour")
    ly = db.Layout()
    ly.read(str(built.gds))
    rows, placed = read_rows(ly, built.top)
    assert placed == []
    row = rows[0]
    k = next(k for k in range(1, len(row)) if row[k][0] == "viafinger_hd__inv_1" and row[k][1] == "N"
             and row[k - 1][0] == "sky130_fd_sc_hd__inv_1")
    x0 = row[k][2].left
    moved = 0
    for inst in ly.cell(built.top).each_inst():
        if _cell_box(ly, ly.cell(inst.cell_index)).transformed(inst.trans).left >= x0:
            inst.transform(db.Trans(_u(0.005), 0))
            moved += 1
    assert moved == 2 * (len(row) - k)
    gds = run / "gap.gds"
    ly.write(str(gds))
    ly2 = db.Layout()
    ly2.read(str(gds))
    _, placed = read_rows(ly2, built.top)
    at = f"sky130_fd_sc_hd__inv_1 | viafinger_hd__inv_1 gap 0.005 um at x {x0 * tech.DBU:.3f}"
    assert placed == [f"row 0: {at}", f"row 1: {at}"], placed
    m, kl = array.run_drc(gds, built.top, run)
    print(f"gap: {m.summary()} ({m.seconds:.1f} s); {kl.summary()} ({kl.seconds:.1f} s)")
    assert {r for r, _ in m.errors} and all(("met1.2" in r or "li.3" in r) for r, _ in m.errors), m.summary()
    assert any("met1.2" in r for r, _ in m.errors) and any("li.3" in r for r, _ in m.errors), m.summary()
    want_k = {"m1.2", "li.3", "nsdm.1", "psdm.1", "hvtp.2"}
    assert {r for r, _ in kl.errors} == want_k, kl.summary()
