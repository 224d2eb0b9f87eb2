"""The primitive PCells through sign-off: every registered primitive alone, 3 x 3 at the
minimum pitch and 3 x 3 abutted (where its shapes allow) is clean in Magic drc(full) and
the kit's KLayout deck (one gallery GDS, each error attributed to its item); the cases just
past a rule (tests/cases/primitives) fail, the same at the rule pass; a guard ring is
closed; fa_1 in a nested guard ring is DRC-clean and LVS-matches its own CDL with the ring
as one extra net."""
from __future__ import annotations

import klayout.db as db
import pytest

import casekit
from viafinger import gallery, paths, tech
from viafinger.signoff import drc, prims

ITEMS = [(p, m) for p in gallery.names() for m in ("alone", "min", "abut") if m != "abut" or gallery.abuttable(p)]


@pytest.fixture(scope="module")
def gal():
    return prims.gallery_drc()


@pytest.mark.parametrize("prim,mode", ITEMS)
def test_gallery_item_clean(gal, prim, mode):
    assert gal.per_item()[(prim, mode)] == []


def test_gallery_has_no_stray_error_and_every_item(gal):
    per = gal.per_item()
    assert per.get(("?", "?"), []) == []
    assert sorted(per) == sorted(ITEMS)
    assert gal.magic.count == 0 and gal.klayout.count == 0, (gal.magic.summary(), gal.klayout.summary())
    # every primitive that is not abutted says why
    assert set(gal.gallery.not_abutted) == {p for p in gallery.names() if not gallery.abuttable(p)}


def test_gallery_arrays_hold_nine_copies(gal):
    """Read back from the GDS: each 3 x 3 item holds nine times the cuts of the lone one."""
    ly = db.Layout()
    ly.read(str(gal.gallery.gds))

    def cuts(cell: str) -> int:
        c = ly.cell(cell)
        return sum(db.Region(c.begin_shapes_rec(ly.find_layer(*tech.LAYERS[k]))).merged().count()
                   for k in ("licon", "mcon", "via") if ly.find_layer(*tech.LAYERS[k]) is not None)

    by = {(it.prim, it.mode): it for it in gal.gallery.items}
    for p in gallery.names():
        one = cuts(by[(p, "alone")].cell)
        assert one > 0
        assert cuts(by[(p, "min")].cell) == 9 * one, p
        if (p, "abut") in by and p.startswith("ring"):
            # rings share a side: the shared cuts coincide, so fewer than nine times
            assert one * 4 < cuts(by[(p, "abut")].cell) < 9 * one, p
        elif (p, "abut") in by:
            assert cuts(by[(p, "abut")].cell) == 9 * one, p


# ------------------------------------------------------------------- cases past a rule

CASES = casekit.load("primitives")


@pytest.fixture(scope="module")
def cases_run():
    """Every case drawn, placed side by side in one GDS, both decks run once; each error is
    attributed to its case's box."""
    run = paths.run_dir("prims", "cases")
    ly = db.Layout()
    ly.dbu = tech.DBU
    top = ly.create_cell("prim_cases")
    items, x = [], 0.0
    for name, case in CASES:
        g = casekit.write(case, f"pc_{name}", "prims_case")
        ly.read(str(g))
        c = ly.cell(f"pc_{name}")
        b = c.dbbox()
        top.insert(db.CellInstArray(c.cell_index(), db.Trans(int(round((x - b.left) / tech.DBU)), 0)))
        items.append(gallery.Item(name, "case", (0, 0), (x, b.bottom, x + b.width(), b.top), c.name))
        x += b.width() + gallery.GAP
    gds = run / "prim_cases.gds"
    ly.write(str(gds))
    m, k = drc.magic_drc(gds, "prim_cases", run), drc.klayout_drc(gds, "prim_cases", run)
    out = {name: {"magic": [], "klayout": []} for name, _ in CASES}
    for res in (m, k):
        for idx, rules in gallery.attribute(res.errors, items, cells=res.cells).items():
            assert idx >= 0, f"{res.tool}: errors outside every case: {rules}"
            out[items[idx].prim][res.tool] += rules
    return out


@pytest.mark.parametrize("name,case", CASES, ids=lambda v: v if isinstance(v, str) else "")
def test_primitive_case(name, case, cases_run):
    got = cases_run[name]
    if case["expect"] == "pass":
        assert got == {"magic": [], "klayout": []}, got
    else:
        assert case["expect"] == "fail"
        assert any(case["magic_rule"] in r for r in got["magic"]), got
        assert any(case["klayout_rule"] in r for r in got["klayout"]), got


@pytest.mark.parametrize("name,case", [c for c in CASES if "enclosure" in c[1]],
                         ids=lambda v: v if isinstance(v, str) else "")
def test_case_at_the_rule_is_at_the_rule(name, case):
    """The passing enclosure case is drawn exactly at its rule (not safely above it)."""
    e = case["enclosure"]
    cv = casekit.draw(case, f"m_{name}")
    reg = {k: db.Region(cv.cell.begin_shapes_rec(cv.li_(k))).merged().bbox() for k in (e["layer"], e["cut"])}
    side = e["side"]
    d = {"bottom": reg[e["cut"]].bottom - reg[e["layer"]].bottom, "top": reg[e["layer"]].top - reg[e["cut"]].top,
         "left": reg[e["cut"]].left - reg[e["layer"]].left, "right": reg[e["layer"]].right - reg[e["cut"]].right}[side]
    assert round(d * tech.DBU, 4) == tech.rule(e["rule"])


@pytest.mark.parametrize("name,case", [c for c in CASES if "ring_open" in c[1]] +
                         [(p, {"prim": p, "ring_open": False}) for p in gallery.names() if p.startswith("ring")],
                         ids=lambda v: v if isinstance(v, str) else "")
def test_ring_closure(name, case):
    """A drawn ring is closed on tap, li1 and met1 (each band one loop); a ring with a gap
    at a corner is open, DRC-clean or not."""
    cv = casekit.draw(case, f"rc_{name}")
    bands = 2 if case["prim"] == "ring_pn" else 1
    problems = prims.ring_open(cv.ly, cv.cell, bands)
    assert bool(problems) == case["ring_open"], problems


# ----------------------------------------------------------------- fa_1 in a guard ring


def test_fa_1_in_a_nested_guard_ring():
    r = prims.ringed_check("viafinger_hd__fa_1", "pn")
    assert r.magic.count == 0, r.magic.summary()
    assert r.klayout.count == 0, r.klayout.summary()
    assert r.lvs.match, r.lvs.problems
    # the ring is one net more than the cell's own (its bulk pins are its supplies' here)
    from viafinger.signoff import extract
    lay = r.gds.with_suffix(".ext.spice")
    assert sorted(extract.subckt_ports(lay, r.top)) == sorted(
        ["A", "B", "CIN", "COUT", "SUM", "VGND", "VPWR", "GR"])
    # and the cell inside is extracted as itself and matched by netgen against its own CDL
    import json
    comps = json.loads(r.lvs.report.read_text())
    assert ["viafinger_hd__fa_1", "viafinger_hd__fa_1"] in [c.get("name") for c in comps]


def _short_n_ring_to_p_ring(cv, ring):
    """A met1 bar across the gap between the p ring (the substrate, VGND's through the p tie)
    and the n ring, bottom side."""
    (_, pout), (nin, _) = ring.taps
    x = (pout[0] + pout[2]) / 2
    cv.rect("met1", x - 0.2, nin[1] - 0.1, x + 0.2, pout[1] + 0.1)


@pytest.mark.parametrize("how", ["reference_without_ring_net", "n_ring_shorted_to_p_ring"])
def test_fa_1_ring_lvs_cases_fail(how):
    if how == "reference_without_ring_net":
        r = prims.ringed_check("viafinger_hd__fa_1", "pn", ref_extra=None, tag="_noref", klayout=False)
    else:
        r = prims.ringed_check("viafinger_hd__fa_1", "pn", edit=_short_n_ring_to_p_ring, tag="_short", klayout=False)
        assert r.magic.count == 0, "the short is clean metal: only LVS can see it"
    assert not r.lvs.match
