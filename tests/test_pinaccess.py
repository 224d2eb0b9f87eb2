"""Each cell's pin access and the met1 it takes from the router, beside its kit cell's
(viafinger/signoff/pinaccess.py; the page: reports/routability.md).

* met1: our met1 OBS area, the met1 tracks OBS blocks and those OBS and pins take at most the kit
  cell's, counted alike, and no met1 shape crossing more than one track;
* pin access: every pin of ours with at least as many usable access points as the kit
  cell's worst pin (OpenROAD's pin_access at R0 and MY, every site offset).
A figure not met is a row of UNMET.md with its measured value (tests/unmet.py).

Cases: ha_1's LEF as it stood in the picorv32 run whose detailed routing did not converge
(tests/cases/pinaccess/ha_1_as_in_picorv32.lef, the committed view of tree 4a9a005) is short
on A and B; so is ha_1 rebuilt in a copy of today's source with the deliberate test bug
tests/cases/pinaccess/ha_1_nine_sites.patch (9 sites, as it stood then); fa_1 rebuilt in a copy
with tests/cases/pinaccess/fa_1_a_bus_obs.patch (A's and B's met1 buses written as OBS, each pin one
contact's li1, as before issue 24) is short on A or B and fails the met1 comparison; a copy of
fa_1's GDS with a met1 wire from rail to rail fails the track count (a shape crossing every
track); a copy of inv_1's LEF with pin A narrowed to one li1 square is short on A;
the usable count against hand-made access points (a pair of pins whose vias clash, and the
same one met1.space further apart); a LEF without the via or the cell: a clear error; fa_1's
LEF garbled (a MACRO, PIN, PORT or OBS not closed or its line gone, a RECT outside any block,
its SIZE or a RECT field gone): an error naming the file and the line."""
from __future__ import annotations

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

import unmet
from viafinger import cells, paths, tech
from viafinger.errors import BadInput, ViafingerError
from viafinger.signoff import pinaccess as pa

CASES = paths.CASES / "pinaccess"
pytestmark = pytest.mark.xdist_group("pinaccess")


KITS = sorted({cells.get(n).kit_equivalent for n in cells.names()})


@pytest.fixture(scope="module")
def ours_per_placement(ours_keyed):
    """Our cells at every placement: recorded where their key is today's, else simulated now
    from their LEF, inv_1 from the canary's run (ours_keyed, below); the kit cells come from
    the fixture."""
    return ours_keyed[0]


@pytest.fixture(scope="module")
def access(ours_per_placement):
    return pa.folded(pa.with_kit(ours_per_placement, KITS))


@pytest.fixture(scope="module")
def sample():
    """Our cells and the kit cells side by side at the fixture's sample placements, now."""
    return pa.simulate({n: paths.lef(n) for n in cells.names()}, KITS, paths.run_dir("pinaccess", "sample"),
                       list(pa.KIT_SAMPLE))


# ----------------------------------------------------------------------------- the kit fixture
def test_kit_fixture_current():
    """The hash check: every kit cell's recorded key is the key of today's inputs."""
    fx = pa.kit_fixture(KITS)
    assert set(fx["keys"]) >= set(KITS)


def test_kit_fixture_sample(sample, ours_per_placement):
    """The fixed sample re-simulated: every kit cell equals the fixture there, and our cells
    beside the kit cells count as they do alone (pin access is per instance)."""
    bad = pa.sample_problems(pa.kit_fixture(KITS), KITS, sample)
    assert bad == [], "\n".join(bad)
    for pl in pa.KIT_SAMPLE:
        for c in cells.names():
            assert sample[pl][c] == ours_per_placement[pl][c], (pl, c)


def _fixture_copy(tmp_path, edit) -> Path:
    import json
    fx = json.loads(pa.KIT_FIXTURE.read_text())
    edit(fx)
    f = tmp_path / "fx.json"
    f.write_text(json.dumps(fx))
    return f


def test_kit_fixture_stale_missing_or_garbled(tmp_path):
    """One kit cell's key edited while the others are current: an error naming it alone; a
    missing file, one that is not JSON, one without a placement, one with a count that is
    not a whole number: each an error naming the command, never a pass."""
    k = KITS[0]
    stale = _fixture_copy(tmp_path, lambda fx: fx["keys"].__setitem__(k, "0" * 16))
    with pytest.raises(ViafingerError, match=rf"stale for {k} \(") as e:
        pa.kit_fixture(KITS, stale)
    assert all(o not in str(e.value) for o in KITS[1:])
    with pytest.raises(ViafingerError, match="is missing: run `make kit-fixtures`"):
        pa.kit_fixture(KITS, tmp_path / "none.json")
    bad = tmp_path / "bad.json"
    bad.write_text("{ not json")
    with pytest.raises(ViafingerError, match="not a pin-access fixture"):
        pa.kit_fixture(KITS, bad)
    gone = _fixture_copy(tmp_path, lambda fx: fx["placements"].pop("MY_3"))
    with pytest.raises(ViafingerError, match="MY_3"):
        pa.kit_fixture(KITS, gone)
    frac = _fixture_copy(tmp_path, lambda fx: fx["placements"]["R0_5"][k].__setitem__(
        next(iter(fx["placements"]["R0_5"][k])), [2.5, 1]))
    with pytest.raises(ViafingerError, match="two whole numbers"):
        pa.kit_fixture(KITS, frac)


@pytest.mark.parametrize("how", ["double", "plus_one", "minus_one", "drop_pin"])
def test_kit_fixture_sample_catches_an_edit(how, sample):
    """A count of one kit cell's pin at a sampled placement edited (doubled, one more, one
    less, the pin gone) while everything else is as simulated: the sample check names it."""
    import copy
    fx = copy.deepcopy(pa.kit_fixture(KITS))
    o, n = pa.KIT_SAMPLE[1]
    k = KITS[-1]
    pins = fx["placements"][f"{o}_{n}"][k]
    p = sorted(pins)[0]
    if how == "drop_pin":
        del pins[p]
    else:
        pins[p] = [{"double": 2 * v, "plus_one": v + 1, "minus_one": v - 1}[how] for v in pins[p]]
    bad = pa.sample_problems(fx, KITS, sample)
    assert len(bad) == 1 and bad[0].startswith(f"{k} {p} at {o} offset {n}"), bad


@pytest.fixture(scope="module")
def kit_macros():
    return pa.lef_macros(pa._kit_lef().read_text())


@pytest.mark.parametrize("cell", cells.names())
def test_met1_taken(cell, kit_macros):
    """met1 OBS area, tracks blocked by OBS and tracks taken by OBS and pins, each at most the
    kit cell's, counted alike for both; no met1 shape crossing more than one track."""
    k = cells.get(cell).kit_equivalent
    ours = pa.met1_taken(pa.lef_macros(paths.lef(cell).read_text())[cell])
    theirs = pa.met1_taken(kit_macros[k])
    print(cell, ours, k, theirs)
    assert ours.tracks == theirs.tracks > 0
    more = pa.met1_more(ours, theirs)
    unmet.check(f"{cell}/met1_obs_area", not any("OBS" in m for m in more), ours.area, kind="printed")
    unmet.check(f"{cell}/met1_tracks_blocked", not any("blocked" in m for m in more), ours.blocked, kind="count")
    unmet.check(f"{cell}/met1_tracks_taken", not any("taken" in m for m in more), ours.taken, kind="count")
    unmet.check(f"{cell}/met1_crossing", not any("crosses" in m for m in more), ours.crossing, kind="count")


def test_met1_taken_counts_the_kit_fa_1_as_the_issue_does():
    """The kit's fa_1: 0.61 um2 of OBS over 1 track (its strap), 3 tracks taken with its A and
    B buses (pins), no met1 crossing more than the track it runs along."""
    kit = pa.met1_taken(pa.lef_macros(pa._kit_lef().read_text())["sky130_fd_sc_hd__fa_1"])
    assert (round(kit.area, 2), kit.blocked, kit.taken, kit.crossing) == (0.61, 1, 3, 1), kit


@pytest.mark.parametrize("cell", cells.names())
def test_pin_access(cell, access):
    """Every signal pin has an access point at every placement, and at least as many usable
    ones as the kit cell's worst pin."""
    k = cells.get(cell).kit_equivalent
    short = pa.pin_short(access, cell, k)
    print(cell, access.aps[cell], access.usable[cell], k, access.aps[k], access.usable[k], short)
    assert set(access.aps[cell]) == set(cells.get(cell).inputs) | set(cells.get(cell).outputs)
    assert all(v >= 1 for v in access.aps[cell].values()), access.aps[cell]
    for pin, n in access.usable[cell].items():
        unmet.check(f"{cell}/pin_access_{pin}", pin not in short, n, kind="count")


# ----------------------------------------------------------------------------- cases
def test_ha_1_as_in_picorv32_is_short(tmp_path):
    """ha_1's LEF as it stood when picorv32's routing failed at its A and B: both short."""
    lef = tmp_path / "viafinger_hd__ha_1.lef"
    lef.write_text((CASES / "ha_1_as_in_picorv32.lef").read_text())
    res = pa.access({"viafinger_hd__ha_1": lef}, ["sky130_fd_sc_hd__ha_1"], tmp_path / "run")
    short = pa.pin_short(res, "viafinger_hd__ha_1", "sky130_fd_sc_hd__ha_1")
    print(res.aps, res.usable, short)
    assert {"A", "B"} <= set(short), short


def test_ha_1_rebuilt_in_nine_sites_is_short(tmp_path):
    """ha_1 rebuilt from a copy of today's source with the deliberate test bug
    tests/cases/pinaccess/ha_1_nine_sites.patch (9 sites, the break not widened: the cell as
    it stood in picorv32's run): GDS and LEF made in the copy, its A and B short."""
    cell, k = "viafinger_hd__ha_1", "sky130_fd_sc_hd__ha_1"
    src = tmp_path / "src"
    shutil.copytree(paths.REPO / "viafinger", src / "viafinger", ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(paths.CDL, src / "cdl")
    (src / "views" / "lef").mkdir(parents=True)
    subprocess.run(["git", "apply", str(CASES / "ha_1_nine_sites.patch")], cwd=src, check=True)
    assert "SITES = 9\n" in (src / "viafinger" / "cells" / "ha.py").read_text()
    env = dict(os.environ, PYTHONPATH=str(src), VIAFINGER_BUILD=str(tmp_path / "build"))
    for cmd in (["gds", "--cell", cell], ["lef", "--cell", cell]):
        subprocess.run([sys.executable, "-m", "viafinger", *cmd], cwd=src, env=env, check=True)
    lef = src / "views" / "lef" / f"{cell}.lef"
    assert re.search(r"SIZE 4\.140 BY 2\.720", lef.read_text()), "the copy did not build the 9-site ha_1"
    res = pa.access({cell: lef}, [k], tmp_path / "run")
    short = pa.pin_short(res, cell, k)
    print(res.aps, res.usable, short)
    assert {"A", "B"} <= set(short), short


def _rebuilt_in_a_copy(tmp_path, patch: Path, cell: str) -> Path:
    """The cell's GDS and LEF made in a copy of today's source with `patch` applied (a
    deliberate test bug): the copy's LEF."""
    src = tmp_path / "src"
    shutil.copytree(paths.REPO / "viafinger", src / "viafinger", ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(paths.CDL, src / "cdl")
    (src / "views" / "lef").mkdir(parents=True)
    subprocess.run(["git", "apply", str(patch)], cwd=src, check=True)
    env = dict(os.environ, PYTHONPATH=str(src), VIAFINGER_BUILD=str(tmp_path / "build"))
    for cmd in (["gds", "--cell", cell], ["lef", "--cell", cell]):
        subprocess.run([sys.executable, "-m", "viafinger", *cmd], cwd=src, env=env, check=True)
    return src / "views" / "lef" / f"{cell}.lef"


def test_fa_1_with_its_a_bus_as_obs_fails_both(tmp_path):
    """fa_1 rebuilt from a copy of today's source with the deliberate test bug
    tests/cases/pinaccess/fa_1_a_bus_obs.patch (the LEF writer takes a pin as the li1 under its
    label alone, as before issue 24: A's and B's met1 buses go to OBS, each pin one contact's
    li1): its pin-access comparison fails on A or B, and its met1 comparison with the kit's
    fa_1 fails (tracks blocked by OBS)."""
    cell, k = "viafinger_hd__fa_1", "sky130_fd_sc_hd__fa_1"
    lef = _rebuilt_in_a_copy(tmp_path, CASES / "fa_1_a_bus_obs.patch", cell)
    mac = pa.lef_macros(lef.read_text(), lef)[cell]
    assert set(mac["pins"]["A"]["rects"]) == {"li1"} and len(mac["pins"]["A"]["rects"]["li1"]) <= 2, \
        "the copy did not write A as one contact's li1"
    try:
        res = pa.access({cell: lef}, [k], tmp_path / "run")
        short = set(pa.pin_short(res, cell, k))
        print(res.aps, res.usable, short)
    except ViafingerError as e:            # OpenROAD stops at a pin with no access point at all
        print(e)
        short = {p for p, c in pa.no_access_point(tmp_path / "run") if c == cell}
    assert {"A", "B"} & short, short
    more = pa.met1_more(pa.met1_taken(mac), pa.met1_taken(pa.lef_macros(pa._kit_lef().read_text())[k]))
    print(more)
    assert any("blocked" in m for m in more), more


def test_a_met1_wire_from_rail_to_rail_fails_the_track_count(tmp_path):
    """A copy of fa_1's GDS with one met1 wire from the VGND rail to the VPWR rail (left of the
    cell's other met1, met1.space from it): the LEF written from it has a met1 shape across
    every track, and the met1
    comparison with the kit's fa_1 fails on it; the cell as drawn passes that term."""
    import klayout.db as db
    from viafinger.views import lef as vlef
    from viafinger.spec import spec
    cell, k = "viafinger_hd__fa_1", "sky130_fd_sc_hd__fa_1"
    kit = pa.met1_taken(pa.lef_macros(pa._kit_lef().read_text())[k])
    as_drawn = pa.met1_taken(pa.lef_macros(paths.lef(cell).read_text())[cell])
    assert not any("crosses" in m for m in pa.met1_more(as_drawn, kit))
    ly = db.Layout()
    ly.read(str(paths.gds(cell)))
    c = ly.cell(cell)
    T = spec()["template"]
    r = tech.rules()
    w = r["met1.width"]
    u = lambda v: int(round(v / ly.dbu))    # noqa: E731
    half_rail = T["rails"]["width"] / 2
    # left of all the cell's met1 off the rails, met1.space from it: the wire touches the rails only
    inner = db.Region(c.begin_shapes_rec(ly.layer(*tech.LAYERS["met1"]))) & \
        db.Region(db.Box(c.bbox().left, u(half_rail), c.bbox().right, u(T["height"] - half_rail)))
    x = round(inner.bbox().left * ly.dbu - r["met1.space"] - w / 2, 3)
    assert x - w / 2 >= 0, x
    c.shapes(ly.layer(*tech.LAYERS["met1"])).insert(db.Box(u(x - w / 2), u(half_rail), u(x + w / 2), u(T["height"] - half_rail)))
    gds = tmp_path / f"{cell}.gds"
    ly.write(str(gds))
    ours = pa.met1_taken(pa.lef_macros(vlef.lef_text(cell, gds=gds))[cell])
    more = pa.met1_more(ours, kit)
    print(ours, more)
    assert ours.crossing == ours.tracks and any("crosses" in m for m in more), more


def _narrowed(text: str, cell: str, pin: str) -> str:
    """The LEF with `pin`'s li1 shapes replaced by one mcon-sized square at its first RECT's
    lower left corner: one place for an access via."""
    m = re.search(rf"(  PIN {pin}\n.*?PORT\n)(.*?)(    END\n  END {pin})", text, re.S)
    assert m, f"no PIN {pin}"
    first = re.search(r"RECT ([\d.]+) ([\d.]+)", m.group(2))
    x, y = float(first.group(1)), float(first.group(2))
    w = tech.rules()["li.width"]
    port = f"      LAYER li1 ;\n        RECT {x:.3f} {y:.3f} {x + w:.3f} {y + w:.3f} ;\n"
    return text[:m.start(2)] + port + text[m.end(2):]


def test_a_pin_narrowed_to_one_access_point_is_short(tmp_path):
    """inv_1's A (8 usable as drawn, the kit inv_1's worst pin 6) narrowed to one li1 square
    of the least li1 width (room for one via; OpenROAD offers it at 4 points there): short."""
    cell, k = "viafinger_hd__inv_1", "sky130_fd_sc_hd__inv_1"
    lef = tmp_path / f"{cell}.lef"
    lef.write_text(_narrowed(paths.lef(cell).read_text(), cell, "A"))
    res = pa.access({cell: lef}, [k], tmp_path / "run")
    print(res.aps, res.usable)
    assert 1 <= res.usable[cell]["A"] < min(res.usable[k].values())
    assert "A" in pa.pin_short(res, cell, k)


def test_usable_counts_clashing_vias():
    """Two pins with one access point each: 0.2 um apart their vias clash on met1 (the
    landings 0.29 wide leave less than met1.space), so neither is usable; moved apart by the
    landing plus met1.space both are; a third pin's point far off never matters."""
    v = pa.via_shapes()
    land = max(r[2] - r[0] for r in v["met1"])
    sep = round((land + tech.rules()["met1.space"]) * 1000)
    assert pa.usable({"A": [(0, 0)], "B": [(200, 0)]}, v) == {"A": 0, "B": 0}
    assert pa.usable({"A": [(0, 0)], "B": [(sep, 0)], "C": [(5000, 5000)]}, v) == {"A": 1, "B": 1, "C": 1}
    # one pin with a second place: only the compatible one counts for the other
    assert pa.usable({"A": [(0, 0), (0, 1000)], "B": [(200, 0)]}, v) == {"A": 1, "B": 1}


def test_met1_taken_at_half_the_width():
    """A track counts as blocked when OBS covers more than half the width: just over blocks,
    exactly half does not; no OBS, nothing."""
    ys = pa.tracks_y()
    y = ys[2]
    w = 4.14
    mac = {"size": (w, 2.72), "obs": {"met1": [(0.0, y - 0.07, w / 2 + 0.005, y + 0.07)]}}
    assert pa.met1_taken(mac).blocked == 1
    mac["obs"]["met1"] = [(0.0, y - 0.07, w / 2, y + 0.07)]
    assert pa.met1_taken(mac).blocked == 0
    assert pa.met1_taken({"size": (w, 2.72), "obs": {}}) == pa.Met1(0, 0, len(ys))


def test_met1_crossing_takes_the_most_in_both_orders():
    """crossing is the GREATEST number of tracks one met1 shape crosses: two separate shapes,
    one over one track and one over three, give 3 whichever comes first (OBS and a signal pin's
    met1 alike, in both orders); two touching rectangles are one shape (their tracks together);
    a shape's edge on a track's band edge does not cross it."""
    ys = pa.tracks_y()
    w = 4.14
    one = (0.2, ys[1] - 0.07, 0.6, ys[1] + 0.07)                 # along track 1 alone
    three = (2.0, ys[2] - 0.07, 2.2, ys[4] + 0.07)                # tracks 2, 3, 4
    for order in ([one, three], [three, one]):
        assert pa.met1_taken({"size": (w, 2.72), "obs": {"met1": order}}).crossing == 3, order
    pin = {"use": "SIGNAL", "rects": {"met1": [three]}}
    for obs, pins in (([one], {"A": pin}), ([three], {"A": {"use": "SIGNAL", "rects": {"met1": [one]}}})):
        assert pa.met1_taken({"size": (w, 2.72), "obs": {"met1": obs}, "pins": pins}).crossing == 3
    # two rectangles touching: one shape from track 1 to track 3
    up = (0.6, ys[1] - 0.07, 0.74, ys[3] + 0.07)
    assert pa.met1_taken({"size": (w, 2.72), "obs": {"met1": [one, up]}}).crossing == 3
    half = tech.rules()["met1.width"] / 2
    edge = (0.2, ys[1] - 0.07, 0.6, ys[2] - half)                # up to track 2's band edge
    assert pa.met1_taken({"size": (w, 2.72), "obs": {"met1": [edge]}}).crossing == 1


@pytest.mark.parametrize("rects,blocked", [
    # two overlapping rectangles, each under half the width, their union just over: blocked
    ([(0.0, 1.0), (0.9, 2.075)], 1),
    # the same two, the union exactly half: not blocked (their lengths summed would be over)
    ([(0.0, 1.0), (0.9, 2.07)], 0),
    # abutting: one ends where the next starts, together just over half: blocked
    ([(0.0, 1.0), (1.0, 2.075)], 1),
    ([(1.0, 2.075), (0.0, 1.0)], 1),
    # one inside the other: the outer alone counts
    ([(0.0, 2.0), (0.5, 1.5)], 0),
    # disjoint, their sum just over half: blocked (coverage, not extent)
    ([(0.0, 1.0), (3.0, 4.075)], 1),
    # past the cell's edges: clipped to the cell
    ([(-1.0, 2.07)], 0),
])
def test_met1_track_coverage_merges_rectangles(rects, blocked):
    """The blocked-track count takes the union of the rectangles on a track (w = 4.14, half
    2.07): overlapping ones are merged, abutting ones join, an enclosed one adds nothing."""
    y = pa.tracks_y()[2]
    mac = {"size": (4.14, 2.72), "obs": {"met1": [(a, y - 0.07, b, y + 0.07) for a, b in rects]}}
    assert pa.met1_taken(mac).blocked == blocked


def test_bad_input(tmp_path):
    """A LEF without the cell, a tech LEF without the access via: clear errors."""
    empty = tmp_path / "x.lef"
    empty.write_text("VERSION 5.7 ;\nEND LIBRARY\n")
    with pytest.raises(ViafingerError, match="no MACRO viafinger_hd__xor2_1"):
        pa.access({"viafinger_hd__xor2_1": empty}, [], tmp_path / "run")
    with pytest.raises(ViafingerError, match="no MACRO nokit__xor2_1"):
        pa.access({}, ["nokit__xor2_1"], tmp_path / "run")
    with pytest.raises(ViafingerError, match=f"no VIA {pa.VIA}"):
        pa.via_shapes(empty)


# ----------------------------------------------------------------------------- the page
def test_page_met1_and_pin_access(access, kit_macros):
    """reports/routability.md's met1 and pin-access tables are the figures computed here."""
    from viafinger.signoff import routability
    t = routability.read_page(routability.REPORT.read_text())
    met1 = {r[0]: r for r in t["met1 of cell"]}
    assert set(met1) == set(cells.names())
    for c in cells.names():
        k = cells.get(c).kit_equivalent
        o = pa.met1_taken(pa.lef_macros(paths.lef(c).read_text())[c])
        th = pa.met1_taken(kit_macros[k])
        assert met1[c] == [c, f"{o.area:.2f}", f"{o.blocked} of {o.tracks}", f"{o.taken}", f"{o.crossing}", k,
                           f"{th.area:.2f}", f"{th.blocked} of {th.tracks}", f"{th.taken}", f"{th.crossing}"], met1[c]
    rows = t["pin access of cell"]
    ours = {(r[0], r[1]): r[2:] for r in rows if r[0].startswith("viafinger_hd__")}
    want = {}
    for c in cells.names():
        k = cells.get(c).kit_equivalent
        worst = min(access.usable[k].values())
        short = pa.pin_short(access, c, k)
        for p in access.aps[c]:
            want[(c, p)] = [str(access.aps[c][p]), str(access.usable[c][p]), str(worst), "yes" if p in short else "no"]
    assert ours == want
    kits = {r[0]: r[1] for r in rows if r[0].startswith("sky130_fd_sc_hd__")}
    for c in cells.names():
        k = cells.get(c).kit_equivalent
        assert kits[k] == ", ".join(f"{p} {access.aps[k][p]}/{access.usable[k][p]}" for p in access.aps[k]) \
            + " (access points / usable)"


# ----------------------------------------------------------------------------- the comparisons
def test_met1_more_at_the_limit_and_past_it():
    """Equal area and tracks: nothing more; 0.001 um2 more area, or one track more, alone: that
    term alone reported."""
    kit = pa.Met1(0.61, 1, 6)
    assert pa.met1_more(pa.Met1(0.61, 1, 6), kit) == []
    assert [m.split()[0] for m in pa.met1_more(pa.Met1(0.611, 1, 6), kit)] == ["met1"]
    assert [m.split()[2] for m in pa.met1_more(pa.Met1(0.61, 2, 6), kit)] == ["blocked"]
    assert len(pa.met1_more(pa.Met1(0.62, 2, 6), kit)) == 2
    # tracks taken by OBS and pins: the kit's fa_1 count (3), and one more; crossing: one track
    # (the most a shape may cross), and two
    kit = pa.Met1(0.61, 1, 6, taken=3, crossing=1)
    assert pa.met1_more(pa.Met1(0.61, 1, 6, taken=3, crossing=1), kit) == []
    assert [m.split()[2] for m in pa.met1_more(pa.Met1(0.61, 1, 6, taken=4, crossing=1), kit)] == ["taken"]
    assert [m.split()[3] for m in pa.met1_more(pa.Met1(0.61, 1, 6, taken=3, crossing=2), kit)] == ["crosses"]


def test_pin_short_takes_the_kit_cells_worst_pin():
    """The kit cell's worst pin (its least usable), whichever order its pins come in: a pin of
    ours at that count is not short, one under it alone is; the kit's best pin would make
    every pin short."""
    for kit_pins in ({"A": 3, "B": 9}, {"B": 9, "A": 3}):
        res = pa.Access(usable={"ours": {"A": 3, "B": 2, "C": 8}, "kit": kit_pins})
        assert pa.pin_short(res, "ours", "kit") == {"B": (2, 3)}


def test_fold_keeps_the_least_over_placements():
    """Two placements with unequal counts, in both orders: the least of each pin kept."""
    for first, second in (({"A": 5, "B": 2}, {"A": 3, "B": 4}), ({"A": 3, "B": 4}, {"A": 5, "B": 2})):
        res = pa.Access()
        pa.fold(res, "c", first, first)
        pa.fold(res, "c", second, {p: v - 1 for p, v in second.items()})
        assert res.aps["c"] == {"A": 3, "B": 2}
        assert res.usable["c"] == {"A": min(first["A"], second["A"] - 1), "B": min(first["B"], second["B"] - 1)}



# ----------------------------------------------------------------------------- garbled LEF
def _garbled_fa_1(how: str) -> str:
    """A copy of fa_1's committed LEF with one part garbled or removed."""
    c = "viafinger_hd__fa_1"
    text = paths.lef(c).read_text()
    obs = text.index("\n  OBS\n")
    end = text.index("\n  END\n", obs)
    rect = re.search(r"^( +RECT [\d.-]+ [\d.-]+ [\d.-]+) [\d.-]+ ;$", text[obs:], re.M)
    pin_a = text.index("\n  PIN A\n")
    port_end = text.index("\n    END\n", pin_a)
    edits = {
        "macro_end_gone": (f"\nEND {c}\n", "\n"),
        "macro_line_gone": (f"\nMACRO {c}\n", "\n"),
        "size_gone": (re.search(r"\n +SIZE [^\n]*\n", text).group(), "\n"),
        "rect_field_gone": (rect.group(0), rect.group(1) + " ;"),
        "cut_short": (text[end:], "\n"),
        "obs_end_gone": (text[end:end + len("\n  END\n")], "\n"),
        "obs_line_gone": ("\n  OBS\n", "\n"),
        "obs_layer_line_gone": (text[obs:obs + len("\n  OBS\n      LAYER li1 ;\n")], "\n  OBS\n"),
        "pin_end_gone": ("\n  END A\n", "\n"),
        "pin_line_gone": ("\n  PIN A\n", "\n"),
        "port_end_gone": (text[port_end:port_end + len("\n    END\n  END A\n")], "\n  END A\n"),
        "port_line_gone": (text[pin_a:text.index("    PORT\n", pin_a) + len("    PORT\n")],
                           text[pin_a:text.index("    PORT\n", pin_a)]),
    }
    old, new = edits[how]
    assert text.count(old) == 1, (how, old)
    return text.replace(old, new)


# each garbled copy and what its error must say
GARBLED_LEF = {
    "macro_end_gone": "MACRO viafinger_hd__fa_1 (line 4) has no END viafinger_hd__fa_1: 'END LIBRARY' comes first",
    "macro_line_gone": "line 10: PIN outside any MACRO",
    "size_gone": "MACRO viafinger_hd__fa_1 (line 4) has no SIZE",
    "rect_field_gone": "is not four numbers",
    "cut_short": "end of text: the OBS of MACRO viafinger_hd__fa_1 (line {obs}) has no END",
    "obs_end_gone": "the OBS of MACRO viafinger_hd__fa_1 (line {obs}) has no END: 'END viafinger_hd__fa_1' comes first",
    "obs_line_gone": "LAYER in MACRO viafinger_hd__fa_1 (line 4) outside any PIN's PORT and any OBS",
    "obs_layer_line_gone": "RECT before any LAYER in the OBS of MACRO viafinger_hd__fa_1",
    "pin_end_gone": "PIN A (line 11) has no END A: 'PIN B' comes first",
    "pin_line_gone": "PORT in MACRO viafinger_hd__fa_1 (line 4) outside any PIN's PORT and any OBS",
    "port_end_gone": "the PORT of PIN A (line 15) has no END: 'END A' comes first",
    "port_line_gone": "LAYER in PIN A (line 11) outside a PORT",
}


@pytest.mark.parametrize("how", sorted(GARBLED_LEF))
def test_met1_taken_garbled_lef_is_an_error(how, tmp_path):
    """A copy of fa_1's LEF with one part garbled or removed (the macro's END line, its MACRO
    line, its SIZE, one field of an OBS RECT, the text cut after the OBS's last RECT, the
    OBS's END line, the OBS line, the OBS's LAYER line, pin A's END line, its PIN line, its
    PORT's END line, its PORT line), read as the gate reads it (lef_macros, then met1_taken):
    an error naming the file, the line and what is missing, never a figure."""
    c = "viafinger_hd__fa_1"
    as_committed = pa.met1_taken(pa.lef_macros(paths.lef(c).read_text(), paths.lef(c))[c])
    assert as_committed.area > 0, "the case needs a LEF with met1 OBS"
    lef = tmp_path / f"{c}.lef"
    lef.write_text(_garbled_fa_1(how))
    with pytest.raises(BadInput) as e:
        pa.met1_taken(pa.lef_macros(lef.read_text(), lef)[c])
    assert str(e.value).startswith(f"{lef}, "), str(e.value)
    obs = paths.lef(c).read_text().splitlines().index("  OBS") + 1      # the OBS line as committed
    assert GARBLED_LEF[how].format(obs=obs) in str(e.value), str(e.value)


# Issue 24, part 4: pin access at a cost that scales. Each cell's counts keyed and recorded (the
# kit cells' in tests/fixtures/pinaccess_kit.json, `make kit-fixtures`; ours in
# tests/fixtures/pinaccess_ours.json, `make lib`), ours simulated again from their LEF when their
# key is not today's, and the canary, inv_1 and the kit's inv_1, simulated at every placement
# every time against both records (viafinger/signoff/pinaccess.py: key_parts, write_record,
# ours_counts, canary_problems). Added as one section; above, only ours_per_placement changed
# (it takes ours_keyed).
import copy
import json

KIT_FA = "sky130_fd_sc_hd__fa_1"


@pytest.fixture(scope="module")
def canary():
    """inv_1 and the kit's inv_1 simulated at every placement, now (every run of the tests)."""
    ours, kit = pa.CANARY
    return pa.simulate({ours: paths.lef(ours)}, [kit], paths.run_dir("pinaccess", "canary"))


@pytest.fixture(scope="module")
def ours_keyed(canary):
    """(our cells' counts per placement, where each came from): ours_counts with inv_1 from the
    canary's run."""
    ours = pa.CANARY[0]
    per, src = pa.ours_counts({n: paths.lef(n) for n in cells.names()}, paths.run_dir("pinaccess", "cells"),
                              given={ours: {pl: got[ours] for pl, got in canary.items()}})
    for n, s in src.items():
        print(n, s)
    return per, src


def test_canary_in_full(canary):
    """inv_1 and the kit's inv_1, simulated now at all 34 placements, equal both records at every
    placement and pin: a broken or changed OpenROAD fails here, not silently on the records."""
    assert sorted(canary) == sorted(pa.placements_all())
    bad = pa.canary_problems(canary, pa.canary_want())
    assert bad == [], "\n".join(bad)


@pytest.mark.parametrize("cell", pa.CANARY)
@pytest.mark.parametrize("which", [0, 1], ids=["access_points", "usable"])
@pytest.mark.parametrize("delta", [1, -1], ids=["one_more", "one_less"])
def test_canary_one_count_off_is_named_alone(canary, cell, which, delta):
    """One recorded count of one canary cell's pin at one placement one more or one less (the
    least change: the canary judges equality), the rest as recorded: that one named alone."""
    want = copy.deepcopy(pa.canary_want())
    pins = want[cell]["MY_5"]
    p = sorted(pins)[0]
    pins[p][which] += delta
    bad = pa.canary_problems(canary, want)
    assert len(bad) == 1 and bad[0].startswith(f"{cell} {p} at MY offset 5: recorded "), bad


def test_canary_placement_or_pin_not_run_fails(canary):
    """The canary's run without one placement, or without one pin at one placement: named, never a
    pass (the canary is in full)."""
    want = pa.canary_want()
    part = {pl: v for pl, v in canary.items() if pl != ("MY", 16)}
    assert pa.canary_problems(part, want) == ["placement MY offset 16 was not simulated"]
    lost = copy.deepcopy(canary)
    kit = pa.CANARY[1]
    p = sorted(lost[("R0", 3)][kit])[-1]
    del lost[("R0", 3)][kit][p]
    bad = pa.canary_problems(lost, want)
    assert len(bad) == 1 and bad[0].startswith(f"{kit} {p} at R0 offset 3: recorded ") and "simulated None" in bad[0]


def test_canary_catches_a_broken_openroad(tmp_path, monkeypatch):
    """An OpenROAD that gives the same version but loses the kit inv_1's Y access points: the canary
    names Y (run at one placement here; the others then not simulated). No OpenROAD on PATH: an
    error, from the run and from the key, never a pass."""
    real = shutil.which("openroad")
    assert real, "openroad is not on PATH"
    version = pa.openroad_version()
    kit = pa.CANARY[1]
    fake = tmp_path / "bin" / "openroad"
    fake.parent.mkdir()
    fake.write_text(f'#!/bin/sh\n"{real}" "$@" | awk \'/^VF_AP {kit} Y /{{n++; next}} '
                    '/^VF_PA_DONE /{print "VF_PA_DONE " ($2 - n); next} {print}\'\n')
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake.parent}:{os.environ['PATH']}")
    assert pa.openroad_version() == version              # the same version line: the key sees nothing
    ours = pa.CANARY[0]
    got = pa.simulate({ours: paths.lef(ours)}, [kit], tmp_path / "run", [("R0", 0)])
    bad = pa.canary_problems(got, pa.canary_want())
    assert any(b.startswith(f"{kit} Y at R0 offset 0: recorded ") and b.endswith("simulated [0, 0]") for b in bad), bad
    assert not any(b.startswith(f"{ours} ") for b in bad), bad
    assert sum("was not simulated" in b for b in bad) == len(pa.placements_all()) - 1
    empty = tmp_path / "nobin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(ViafingerError, match="openroad is not on PATH"):
        pa.simulate({ours: paths.lef(ours)}, [kit], tmp_path / "run2", [("R0", 0)])
    with pytest.raises(ViafingerError, match="openroad is not on PATH"):
        pa.kit_key(kit)


def test_ours_record_current():
    """Our cells' record (tests/fixtures/pinaccess_ours.json) holds every cell of ours at today's
    key: a cell whose LEF (or any other part) changed since is named with what changed and `make
    lib`. (Its counts were simulated again for the gate all the same: ours_keyed.)"""
    rec, why = pa.ours_record({n: paths.lef(n) for n in cells.names()})
    assert rec is not None and why == {}, "\n".join(why.values())


def test_ours_counts_recorded_or_simulated_now(ours_keyed):
    """Each cell of ours: inv_1 from the canary's run, every other from the record at today's key
    or simulated now (its reason given); a recorded cell's counts are the record's."""
    per, src = ours_keyed
    lefs = {n: paths.lef(n) for n in cells.names()}
    rec, why = pa.ours_record(lefs)
    assert set(src) == set(cells.names())
    assert src[pa.CANARY[0]] == "simulated now (the canary's run)"
    for n in cells.names():
        if n == pa.CANARY[0]:
            continue
        if n in why:
            assert src[n] == f"simulated now: {why[n]}"
        else:
            assert src[n].startswith(f"recorded (key {pa.cell_key(n, lefs[n])}")
            for (o, k), got in per.items():
                assert {p: list(v) for p, v in got[n].items()} == rec["placements"][f"{o}_{k}"][n]


def test_stale_record_of_ours_is_simulated_from_its_lef(tmp_path):
    """inv_1's LEF changed (A narrowed to one li1 square) against the committed record: inv_1 alone
    is simulated, from the changed LEF (its counts are that LEF's, not the record's), naming its
    LEF as what changed; xor2_1 beside it comes from the record. The record missing: every cell
    simulated, the reason naming the file and `make lib`."""
    cell, other = "viafinger_hd__inv_1", "viafinger_hd__xor2_1"
    lef = tmp_path / f"{cell}.lef"
    lef.write_text(_narrowed(paths.lef(cell).read_text(), cell, "A"))
    place = [("R0", 0)]
    per, src = pa.ours_counts({cell: lef, other: paths.lef(other)}, tmp_path / "run", placements=place)
    assert src[cell].startswith(f"simulated now: {pa.OURS_RECORD}: stale for {cell} (recorded key "), src[cell]
    assert f"changed: {pa.PART_WHAT['lef']})" in src[cell], src[cell]
    assert src[other].startswith("recorded (key "), src[other]
    rec = json.loads(pa.OURS_RECORD.read_text())
    assert per[place[0]][cell] == pa.simulate({cell: lef}, [], tmp_path / "again", place)[place[0]][cell]
    assert {p: list(v) for p, v in per[place[0]][cell].items()} != rec["placements"]["R0_0"][cell]
    per, src = pa.ours_counts({other: paths.lef(other)}, tmp_path / "run3", tmp_path / "none.json", placements=place)
    assert src[other].startswith(f"simulated now: {tmp_path / 'none.json'} is missing: run `make lib`"), src[other]
    assert per[place[0]][other] == {p: tuple(v) for p, v in rec["placements"]["R0_0"][other].items()}


def _kit_lef_with(tmp_path, edit) -> Path:
    text = pa._kit_lef().read_text()
    new = edit(text)
    assert new != text
    f = tmp_path / "kit_merged.lef"
    f.write_text(new)
    return f


def _move_one_rect(text: str, cell: str) -> str:
    """The first RECT of `cell`'s first PIN moved up 0.005 um (one grid step)."""
    at = text.index(f"\nMACRO {cell}\n")
    m = re.compile(r"RECT ([\d.-]+) ([\d.-]+) ([\d.-]+) ([\d.-]+) ;").search(text, at)
    x1, y1, x2, y2 = (float(v) for v in m.groups())
    return text[:m.start()] + f"RECT {x1:.3f} {y1 + 0.005:.3f} {x2:.3f} {y2 + 0.005:.3f} ;" + text[m.end():]


def test_each_part_changes_the_key(tmp_path, monkeypatch):
    """The same inputs give the same key; one change in each part changes that part alone (a key is
    equal or not: the least change is the case past it): a RECT of the kit fa_1 0.005 um up (its
    LEF; the kit inv_1 unchanged), a RECT of our inv_1 0.005 um up, a comment in the kit LEF's
    header, one byte more in the tech LEF, OpenROAD's version, a comment in pinaccess.tcl, one
    counting function less, met1.space 0.005 um wider, one orientation less."""
    ours, kit_inv = pa.CANARY
    lef = paths.lef(ours)
    base = {KIT_FA: pa.key_parts(KIT_FA), kit_inv: pa.key_parts(kit_inv), ours: pa.key_parts(ours, lef)}

    def changed(lefs=None) -> dict[str, set]:
        now = {KIT_FA: pa.key_parts(KIT_FA), kit_inv: pa.key_parts(kit_inv), ours: pa.key_parts(ours, lefs or lef)}
        return {c: {p for p in pa.PARTS if now[c][p] != base[c][p]} for c in now}

    assert changed() == {KIT_FA: set(), kit_inv: set(), ours: set()}
    with monkeypatch.context() as m:
        f = _kit_lef_with(tmp_path, lambda t: _move_one_rect(t, KIT_FA))
        m.setattr(pa, "_kit_lef", lambda: f)
        assert changed() == {KIT_FA: {"lef"}, kit_inv: set(), ours: set()}
    moved = tmp_path / f"{ours}.lef"
    moved.write_text(_move_one_rect(lef.read_text(), ours))
    assert changed(moved) == {KIT_FA: set(), kit_inv: set(), ours: {"lef"}}
    with monkeypatch.context() as m:
        f = _kit_lef_with(tmp_path, lambda t: t.replace("\nMACRO ", "\n# one comment\nMACRO ", 1))
        m.setattr(pa, "_kit_lef", lambda: f)
        assert changed() == {c: {"platform"} for c in base}
    with monkeypatch.context() as m:
        t = tmp_path / "tech.tlef"
        t.write_bytes(pa._tech_lef().read_bytes() + b"\n")
        m.setattr(pa, "_tech_lef", lambda: t)
        assert changed() == {c: {"platform"} for c in base}
    with monkeypatch.context() as m:
        m.setattr(pa, "openroad_version", lambda: "26Q3")
        assert changed() == {c: {"openroad"} for c in base}
    with monkeypatch.context() as m:
        tcl = tmp_path / "pinaccess.tcl"
        tcl.write_text(pa.SCRIPTS[0].read_text() + "# one comment\n")
        m.setattr(pa, "SCRIPTS", (tcl,) + pa.SCRIPTS[1:])
        assert changed() == {c: {"script"} for c in base}
    with monkeypatch.context() as m:
        m.setattr(pa, "COUNTING", pa.COUNTING[:-1])
        assert changed() == {c: {"script"} for c in base}
    with tech.trial({"met1.space": tech.rules()["met1.space"] + 0.005}):
        assert changed() == {c: {"parameters"} for c in base}
    with monkeypatch.context() as m:
        m.setattr(pa, "ORIENTS", pa.ORIENTS[:1])
        assert changed() == {c: {"parameters"} for c in base}
    assert changed() == {KIT_FA: set(), kit_inv: set(), ours: set()}


def test_stale_kit_fixture_fails_naming_the_cell_and_what_changed(tmp_path, monkeypatch):
    """The committed kit fixture against a kit LEF whose fa_1 has one RECT 0.005 um up: stale for
    the kit fa_1 alone, naming its LEF, its recorded and today's key and the command; against
    another OpenROAD version: stale for every kit cell, naming both versions; the canary then has
    nothing to compare with: an error too."""
    with monkeypatch.context() as m:
        f = _kit_lef_with(tmp_path, lambda t: _move_one_rect(t, KIT_FA))
        m.setattr(pa, "_kit_lef", lambda: f)
        with pytest.raises(ViafingerError) as e:
            pa.kit_fixture(KITS)
        msg = str(e.value)
        rec = json.loads(pa.KIT_FIXTURE.read_text())
        assert msg.startswith(f"{pa.KIT_FIXTURE}: stale for {KIT_FA} (recorded key {rec['keys'][KIT_FA]}, "
                              f"today's {pa.kit_key(KIT_FA)}; changed: {pa.PART_WHAT['lef']})"), msg
        assert msg.endswith("run `make kit-fixtures` (python -m viafinger.signoff.pinaccess --kit-fixture)")
        assert all(k not in msg for k in KITS if k != KIT_FA), msg
    with monkeypatch.context() as m:
        m.setattr(pa, "openroad_version", lambda: "26Q3")
        with pytest.raises(ViafingerError) as e:
            pa.kit_fixture(KITS)
        for k in KITS:
            assert f"stale for {k} (" in str(e.value) or f"; {k} (" in str(e.value), str(e.value)
        assert str(e.value).count("OpenROAD's version: 26Q2 recorded, 26Q3 now") == len(KITS), str(e.value)
        with pytest.raises(ViafingerError, match="stale for sky130_fd_sc_hd__inv_1"):
            pa.canary_want()


def _rec_edit(how: str):
    def first(d):
        return sorted(d)[0]

    def go(fx):
        c = first(fx["keys"])
        if how == "not_an_object":
            return [fx]
        if how == "parts_gone":
            del fx["parts"]
        elif how == "part_gone":
            del fx["parts"][c]["openroad"]
        elif how == "part_not_hex":
            fx["parts"][c]["lef"] = "x" * 64
        elif how == "key_not_hex":
            fx["keys"][c] = "0" * 15
        elif how == "run_gone":
            del fx["runs"][c]
        elif how == "run_without_tree":
            del fx["runs"][c]["tree"]
        elif how == "pin_gone_at_one_placement":
            del fx["placements"]["R0_7"][c][first(fx["placements"]["R0_7"][c])]
        elif how == "usable_over_access_points":
            pins = fx["placements"]["MY_2"][c]
            p = first(pins)
            pins[p] = [pins[p][0], pins[p][0] + 1]
        elif how == "cell_without_key":
            fx["placements"]["R0_0"]["sky130_fd_sc_hd__nand2_1"] = {"A": [1, 1]}
        elif how == "count_negative":
            pins = fx["placements"]["R0_1"][c]
            pins[first(pins)] = [-1, 0]
        return fx
    return go


RECORD_GARBLED = {
    "not_an_object": "not a JSON object",
    "parts_gone": "parts: missing",
    "part_gone": "not a SHA-256 of each of lef, platform, openroad, script, parameters",
    "part_not_hex": "not a SHA-256 of each of",
    "key_not_hex": "not 16 hex digits",
    "run_gone": "runs: cells ['sky130_fd_sc_hd__fa_1'] missing or extra",
    "run_without_tree": "not the run (command, tree, openroad, cores, host_cores)",
    "pin_gone_at_one_placement": "sky130_fd_sc_hd__fa_1 at R0_7: pins ['A'] missing or extra",
    "usable_over_access_points": "sky130_fd_sc_hd__fa_1 at MY_2: A has",
    "cell_without_key": "sky130_fd_sc_hd__nand2_1 at R0_0: a cell without a key",
    "count_negative": "is not two whole numbers",
}


@pytest.mark.parametrize("how", sorted(RECORD_GARBLED))
def test_record_garbled_is_an_error(how, tmp_path):
    """A copy of the kit fixture with one part of its record garbled or removed: an error naming
    the file, what is wrong and the command, never counts; our cells' record garbled alike: every
    cell of ours to be simulated now, the reason naming it."""
    fx = _rec_edit(how)(json.loads(pa.KIT_FIXTURE.read_text()))
    f = tmp_path / "fx.json"
    f.write_text(json.dumps(fx))
    with pytest.raises(ViafingerError) as e:
        pa.kit_fixture(KITS, f)
    msg = str(e.value)
    assert msg.startswith(f"{f} is not a pin-access fixture: ") and RECORD_GARBLED[how] in msg, msg
    assert msg.endswith("run `make kit-fixtures` (python -m viafinger.signoff.pinaccess --kit-fixture)"), msg
    if how in ("parts_gone", "usable_over_access_points"):
        rec, why = pa.ours_record({n: paths.lef(n) for n in cells.names()}, f)
        assert rec is None and set(why) == set(cells.names())
        assert all(w.startswith(f"{f} is not a pin-access fixture: ") and w.endswith("run `make lib` (python -m "
                   "viafinger.signoff.pinaccess --ours)") for w in why.values()), why


def test_key_needs_its_inputs(tmp_path, monkeypatch):
    """The key of a cell whose LEF is missing, of a kit cell not in the kit LEF, with the tech LEF
    missing, or the kit LEF missing: an error naming it, never a key."""
    with pytest.raises(ViafingerError, match="none.lef is missing: pin access cannot be keyed"):
        pa.key_parts("viafinger_hd__inv_1", tmp_path / "none.lef")
    with pytest.raises(ViafingerError, match="no MACRO sky130_fd_sc_hd__nosuch_1"):
        pa.kit_key("sky130_fd_sc_hd__nosuch_1")
    with monkeypatch.context() as m:
        m.setattr(pa, "_tech_lef", lambda: tmp_path / "none.tlef")
        with pytest.raises(ViafingerError, match="none.tlef is missing"):
            pa.kit_key(KIT_FA)
    with monkeypatch.context() as m:
        m.setattr(pa, "_kit_lef", lambda: tmp_path / "none_merged.lef")
        with pytest.raises(ViafingerError, match="none_merged.lef is missing"):
            pa.kit_key(KIT_FA)


def test_writer_simulates_only_what_changed(tmp_path, monkeypatch, canary):
    """write_record on a copy of the kit fixture whose inv_1 key is stale: only the kit inv_1 is
    simulated (here: the canary's run stands in for it), every other cell's counts and run kept as
    committed, the key written today's; written again: nothing simulated, the file unchanged;
    --full: every cell simulated."""
    kit = pa.CANARY[1]
    committed = json.loads(pa.KIT_FIXTURE.read_text())
    fx = copy.deepcopy(committed)
    fx["keys"][kit] = "0" * 16
    f = tmp_path / "fx.json"
    f.write_text(json.dumps(fx))
    calls = []

    def fake(lefs_ours, kit_cells, run, placements=None):
        calls.append((dict(lefs_ours), list(kit_cells)))
        return {pl: {c: (canary[pl][c] if c == kit else
                         {p: tuple(v) for p, v in committed["placements"][f"{pl[0]}_{pl[1]}"][c].items()})
                     for c in kit_cells} for pl in pa.placements_all()}

    monkeypatch.setattr(pa, "simulate", fake)
    cl = {k: None for k in KITS}
    _, done = pa.write_record(cl, f, "a test", pa.FIX_KIT, pa.KIT_WHAT, run=tmp_path / "run")
    assert calls == [({}, [kit])] and list(done) == [kit]
    assert "recorded key 0000000000000000" in done[kit]
    new = json.loads(f.read_text())
    assert new["keys"] == {k: pa.kit_key(k) for k in KITS}
    assert new["placements"] == committed["placements"]
    assert {k: v for k, v in new["runs"].items() if k != kit} == {k: v for k, v in committed["runs"].items() if k != kit}
    assert new["runs"][kit]["command"] == "a test" and new["runs"][kit]["simulated_with"] == [kit]
    before = f.read_text()
    assert pa.write_record(cl, f, "a test", pa.FIX_KIT, pa.KIT_WHAT, run=tmp_path / "run")[1] == {}
    assert f.read_text() == before and len(calls) == 1
    _, done = pa.write_record(cl, f, "a test", pa.FIX_KIT, pa.KIT_WHAT, full=True, run=tmp_path / "run")
    assert calls[-1] == ({}, sorted(KITS)) and set(done) == set(KITS)
    assert json.loads(f.read_text())["placements"] == committed["placements"]


# ======================================================================================