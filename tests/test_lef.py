"""LEF views: the facts every cell LEF must hold, OpenROAD reading them (with the kit tech
LEF, the kit cell LEF and our Liberty), and the cases in tests/cases/lef/ that must fail."""
from __future__ import annotations

import re
from pathlib import Path

import klayout.db as db
import pytest
import yaml

from viafinger import build, cells, paths, tech
from viafinger.errors import BadInput, ViafingerError
from viafinger.spec import spec
from viafinger.template import frame
from viafinger.views import lef

NAMES = cells.names()
CASES = sorted((paths.CASES / "lef").glob("*.yaml"))
T = spec()["template"]


@pytest.fixture(scope="module")
def run() -> Path:
    return paths.run_dir("lef", "test_lef")


@pytest.fixture(scope="module")
def fresh_gds(run) -> dict[str, Path]:
    """Each registered cell drawn now (not whatever sits in build/gds)."""
    return {n: build.build_cell(n, out=run / f"{n}.gds") for n in NAMES}


# ------------------------------------------------------------------ LEF facts per cell
@pytest.mark.parametrize("name", NAMES)
def test_lef_facts(name, fresh_gds, run):
    out = lef.write_lef(name, gds=fresh_gds[name], out=run / f"{name}.lef")
    text = out.read_text()
    m = lef.parse_lef(text)[name]
    cd = cells.get(name)
    w, h = m["size"]
    assert m["class"] == "CORE" and m["foreign"] == name and m["origin"] == (0.0, 0.0)
    assert m["site"] == T["site"] == "unithd"
    assert abs(h - T["height"]) < 1e-6
    assert w > 0 and abs(w / T["site_width"] - round(w / T["site_width"])) < 1e-6, w
    assert m["symmetry"] == ["X", "Y", "R90"]
    want = {**{p: "INPUT" for p in cd.inputs}, **{p: "OUTPUT" for p in cd.outputs},
            **{p: "INOUT" for p in cd.supplies}}
    assert {p: m["pins"][p]["direction"] for p in m["pins"]} == want
    for p in (*cd.inputs, *cd.outputs):
        assert m["pins"][p]["ports"].get("li1") and set(m["pins"][p]["ports"]) <= {"li1", "met1"}, p
        assert m["pins"][p]["use"] == "SIGNAL"
    for p, yc in (("VPWR", T["height"]), ("VGND", 0.0)):
        pin = m["pins"][p]
        assert set(pin["ports"]) == {"met1"} and pin["shape"] == "ABUTMENT"
        rw = T["rails"]["width"]
        want_rail = tuple(round(v, 3) for v in (0.0, yc - rw / 2, w, yc + rw / 2))
        assert want_rail in [tuple(round(v, 3) for v in r) for r in pin["ports"]["met1"]]
    assert set(m["pins"]["VPB"]["ports"]) == {"nwell"} and m["pins"]["VPB"]["use"] == "POWER"
    assert set(m["pins"]["VNB"]["ports"]) == {"pwell"} and m["pins"]["VNB"]["use"] == "GROUND"
    assert m["obs"].get("li1"), "OBS on li1 missing"
    for p in cd.inputs:
        assert float(m["pins"][p]["antennagatearea"]) > 0
    for p in cd.outputs:
        assert float(m["pins"][p]["antennadiffarea"]) > 0
    assert lef.check_lef(text, name) == []


@pytest.mark.parametrize("name", NAMES)
def test_committed_lef_matches_layout(name, fresh_gds):
    """views/lef/<cell>.lef is what the current layout gives (regenerate: python -m viafinger lef)."""
    committed = paths.lef(name)
    assert committed.exists(), f"{committed} missing: run `python -m viafinger lef`"
    assert lef.check_against_gds(committed.read_text(), name, gds=fresh_gds[name]) == []


# ------------------------------------------------------------------ pin shapes = the net's li1 + met1
# Connectivity drawn here on its own (klayout Regions, grown until nothing more touches),
# not the writer's LayoutToNetlist: li1 - mcon - met1, li1 - licon - poly and li1 - licon -
# source/drain diffusion (diff less poly).
NET_LAYERS = ("li1", "met1")
_GDS_OF = {"li1": "li", "met1": "met1", "mcon": "mcon", "licon": "licon", "poly": "poly", "diff": "diff"}


def _regions(gds: Path, cell: str) -> tuple[dict, object, object]:
    ly = db.Layout()
    ly.read(str(gds))
    c = ly.cell(cell)

    def reg(name):
        idx = ly.find_layer(*tech.LAYERS[name])
        return db.Region() if idx is None else db.Region(c.begin_shapes_rec(idx)).merged()
    r = {k: reg(v) for k, v in _GDS_OF.items()}
    r["sd"] = r["diff"] - r["poly"]
    return r, ly, c


def layout_net(r: dict, seed) -> dict:
    """The shapes on each layer connected to `seed` (an li1 region)."""
    net = {k: db.Region() for k in ("li1", "met1", "mcon", "licon", "poly", "sd")}
    net["li1"] = r["li1"].interacting(seed)
    links = (("li1", "mcon"), ("mcon", "met1"), ("li1", "licon"), ("licon", "poly"), ("licon", "sd"))
    while True:
        size = sum(v.count() for v in net.values())
        for a, b in links:
            net[b] = (net[b] + r[b].interacting(net[a])).merged()
            net[a] = (net[a] + r[a].interacting(net[b])).merged()
        if sum(v.count() for v in net.values()) == size:
            return net


def _lef_region(rects) -> object:
    out = db.Region()
    for x1, y1, x2, y2 in rects:
        out.insert(db.Box(_um(x1), _um(y1), _um(x2), _um(y2)))
    return out.merged()


def pin_problems(text: str, cell: str, gds: Path) -> list[str]:
    """Every signal pin of the LEF `text` against the layout: its li1 and met1 are exactly the
    li1 and met1 connected to its net in the GDS (found from the pin's li1 labels), and none
    of them is also in OBS."""
    m = lef.parse_lef(text)[cell]
    r, ly, c = _regions(gds, cell)
    cd = cells.get(cell)
    bad = []
    for name in (*cd.inputs, *cd.outputs):
        at = [s.text for s in c.shapes(ly.layer(*tech.LAYERS["li.label"])).each()
              if s.is_text() and s.text_string == name]
        assert at, f"{cell}: no li1 label {name}"
        net = layout_net(r, db.Region([db.Box(t.x - 1, t.y - 1, t.x + 1, t.y + 1) for t in at]))
        ports = m["pins"].get(name, {}).get("ports", {})
        for layer in NET_LAYERS:
            want, got = net[layer], _lef_region(ports.get(layer, []))
            for what, diff in (("missing from the pin", want - got), ("in the pin but not on its net", got - want)):
                if not diff.is_empty():
                    b = diff.bbox()
                    bad.append(f"pin {name}: {layer} {what}: {diff.area() * tech.DBU ** 2:.4f} um2 "
                               f"around ({b.left * tech.DBU:.3f}, {b.bottom * tech.DBU:.3f}; "
                               f"{b.right * tech.DBU:.3f}, {b.top * tech.DBU:.3f})")
            both = got & _lef_region(m["obs"].get(layer, []))
            if not both.is_empty():
                bad.append(f"pin {name}: {layer} also in OBS: {both.area() * tech.DBU ** 2:.4f} um2")
    return bad


@pytest.mark.parametrize("name", NAMES)
def test_pin_shapes_are_the_nets_li1_and_met1(name, fresh_gds):
    """On every cell, each signal pin of the committed LEF is the layout's li1 + met1 connected
    to that net (fa_1's A and B: their contacts' li1 and the met1 bus joining them), none of it
    in OBS."""
    assert pin_problems(paths.lef(name).read_text(), name, fresh_gds[name]) == []


def _met1_pin() -> tuple[str, str]:
    """A registered cell and an input of it whose LEF pin carries met1."""
    for n in NAMES:
        m = lef.parse_lef(paths.lef(n).read_text())[n]
        for p in cells.get(n).inputs:
            if m["pins"][p]["ports"].get("met1"):
                return n, p
    pytest.fail("no cell has a pin with met1: the cases need one (fa_1's A and B)")


def _rect_line(r) -> str:
    return "        RECT " + " ".join(f"{v:.3f}" for v in r) + " ;"


def test_a_pins_met1_left_in_obs_fails(fresh_gds):
    """Case: one met1 RECT of a pin's net moved from the PIN into OBS: the pin misses it."""
    n, p = _met1_pin()
    text = paths.lef(n).read_text()
    assert pin_problems(text, n, fresh_gds[n]) == []
    rect = lef.parse_lef(text)[n]["pins"][p]["ports"]["met1"][0]
    line = _rect_line(rect) + "\n"
    blk = re.search(rf"^  PIN {p}\n.*?^  END {p}\n", text, re.M | re.S)
    assert line in blk.group(0)
    text = text[:blk.start()] + blk.group(0).replace(line, "", 1) + text[blk.end():]
    if "      LAYER met1 ;\n" in text[text.index("\n  OBS\n"):]:
        i = text.index("      LAYER met1 ;\n", text.index("\n  OBS\n")) + len("      LAYER met1 ;\n")
        text = text[:i] + line + text[i:]
    else:
        i = text.index("\n  END\n", text.index("\n  OBS\n")) + 1
        text = text[:i] + "      LAYER met1 ;\n" + line + text[i:]
    bad = pin_problems(text, n, fresh_gds[n])
    assert any(b.startswith(f"pin {p}: met1 missing from the pin") for b in bad), bad


def test_another_nets_met1_in_a_pin_fails(fresh_gds):
    """Case: a met1 RECT of another net (an OBS wire, else the VGND rail) written into the pin."""
    n, p = _met1_pin()
    text = paths.lef(n).read_text()
    m = lef.parse_lef(text)[n]
    other = (m["obs"].get("met1") or m["pins"]["VGND"]["ports"]["met1"])[0]
    blk = re.search(rf"^  PIN {p}\n.*?^  END {p}\n", text, re.M | re.S)
    i = blk.start() + blk.group(0).index("      LAYER met1 ;\n") + len("      LAYER met1 ;\n")
    text = text[:i] + _rect_line(other) + "\n" + text[i:]
    bad = pin_problems(text, n, fresh_gds[n])
    assert any(b.startswith(f"pin {p}: met1 in the pin but not on its net") for b in bad), bad
    if other in m["obs"].get("met1", []):
        assert any(b.startswith(f"pin {p}: met1 also in OBS") for b in bad), bad


def test_inv_1_antenna_equals_kit():
    """Same devices as the kit inv_1 (nfet 0.65, pfet 1.00, L 0.15): same antenna figures."""
    m = lef.parse_lef(paths.lef("viafinger_hd__inv_1").read_text())["viafinger_hd__inv_1"]
    kit = lef.parse_lef(_kit_macro("sky130_fd_sc_hd__inv_1"))["sky130_fd_sc_hd__inv_1"]
    assert m["pins"]["A"]["antennagatearea"] == kit["pins"]["A"]["antennagatearea"]
    assert m["pins"]["Y"]["antennadiffarea"] == kit["pins"]["Y"]["antennadiffarea"]


def _kit_macro(name: str) -> str:
    from viafinger import kit
    text = kit.path("sc_lef").read_text()
    i = text.index(f"MACRO {name}\n")
    j = text.index(f"END {name}\n", i)
    return text[i:j + len(f"END {name}\n")]


def test_symmetry_is_the_kits():
    """Every sky130_fd_sc_hd macro of the kit's cell LEF and of the platform's merged LEF says
    SYMMETRY X Y R90 (the merged LEF's one other macro, sky130_ef_sc_hd__decap_12, is a
    BLOCK without); ours say the same."""
    import os
    from viafinger import kit
    kit_lefs = [kit.path("sc_lef"), Path(os.environ["FLOW_HOME"]) / "platforms" / "sky130hd" / "lef"
                / "sky130_fd_sc_hd_merged.lef"]
    for f in kit_lefs:
        macros = lef.parse_lef(f.read_text())
        sym = {tuple(m["symmetry"]) for n, m in macros.items() if n.startswith("sky130_fd_sc_hd__")}
        assert len(macros) > 400 and sym == {("X", "Y", "R90")}, (f, sym)
    for n in NAMES:
        assert lef.parse_lef(paths.lef(n).read_text())[n]["symmetry"] == list(lef.SYMMETRY) == ["X", "Y", "R90"]


def test_check_accepts_the_kit_inv_1():
    """The checker itself: the kit's inv_1 LEF (renamed) holds every fact we ask for."""
    text = _kit_macro("sky130_fd_sc_hd__inv_1").replace("sky130_fd_sc_hd__inv_1", "viafinger_hd__inv_1")
    assert lef.check_lef(text, "viafinger_hd__inv_1") == []


# ------------------------------------------------------------------ synthetic cell: antenna arithmetic
def _um(x: float) -> int:
    return int(round(x / tech.DBU))


def _box(ly, cell, name, x1, y1, x2, y2):
    cell.shapes(ly.layer(*tech.LAYERS[name])).insert(db.Box(_um(x1), _um(y1), _um(x2), _um(y2)))


def _label(ly, cell, name, text, x, y):
    cell.shapes(ly.layer(*tech.LAYERS[name])).insert(db.Text(text, db.Trans(_um(x), _um(y))))


def test_synthetic_frame_antenna(run):
    """template.frame() plus one 0.5 x 0.15 gate: gate area 0.075; drain 0.275 x 0.5 = 0.1375."""
    ly = db.Layout()
    ly.dbu = tech.DBU
    c = ly.create_cell("viafinger_hd__inv_1")
    frame(ly, c, 3)
    _box(ly, c, "diff", 0.30, 0.30, 1.00, 0.80)
    _box(ly, c, "poly", 0.575, 0.17, 0.725, 1.35)
    _box(ly, c, "licon", 0.565, 1.12, 0.735, 1.29)              # gate contact
    for b in ((0.50, 1.05, 0.80, 1.35),):
        _box(ly, c, "li", *b)
        _box(ly, c, "li.pin", *b)
    _label(ly, c, "li.label", "A", 0.65, 1.20)
    _box(ly, c, "licon", 0.80, 0.45, 0.97, 0.62)                # drain contact
    _box(ly, c, "li", 0.85, 0.40, 1.05, 2.00)
    _box(ly, c, "li.pin", 0.85, 0.40, 1.05, 2.00)
    _label(ly, c, "li.label", "Y", 0.95, 1.60)
    gds = run / "synthetic.gds"
    ly.write(str(gds))
    text = lef.lef_text("viafinger_hd__inv_1", gds=gds)
    m = lef.parse_lef(text)["viafinger_hd__inv_1"]
    assert float(m["pins"]["A"]["antennagatearea"]) == pytest.approx(0.075, abs=1e-6)
    assert float(m["pins"]["Y"]["antennadiffarea"]) == pytest.approx(0.1375, abs=1e-6)
    assert m["pins"]["Y"]["ports"]["li1"] == [(0.85, 0.4, 1.05, 2.0)]


# ------------------------------------------------------------------ cases that must fail
def _texts_at(ly, cell, layer_name, text):
    idx = ly.layer(*tech.LAYERS[layer_name])
    return [s for s in cell.shapes(idx).each() if s.is_text() and s.text_string == text]


def _pin_shapes_under(ly, cell, pin_layer, pt):
    idx = ly.layer(*tech.LAYERS[pin_layer])
    return [s for s in cell.shapes(idx).each() if not s.is_text() and s.bbox().contains(pt)]


def mutate(src: Path, dst: Path, cell_name: str, how: dict) -> Path:
    ly = db.Layout()
    ly.read(str(src))
    c = ly.cell(cell_name)
    (kind, arg), = how.items()
    if kind == "outline_grow":
        idx = ly.layer(*tech.LAYERS["outline"])
        (s,) = list(c.shapes(idx).each())
        b = s.box
        s.box = db.Box(b.left, b.bottom, b.right + _um(arg), b.top)
    elif kind in ("drop_pin", "drop_pin_shape"):
        (t,) = _texts_at(ly, c, "li.label", arg)
        pt = db.Point(t.text.x, t.text.y)
        under = _pin_shapes_under(ly, c, "li.pin", pt)
        assert under, f"no pin shape under {arg}"
        # the whole pin: every pin shape touching the ones under the label
        pin_idx = ly.layer(*tech.LAYERS["li.pin"])
        pins = db.Region(c.shapes(pin_idx)).merged()
        hit = pins.interacting(db.Region(db.Box(pt.x - 1, pt.y - 1, pt.x + 1, pt.y + 1)))
        li = db.Region(c.shapes(ly.layer(*tech.LAYERS["li"]))).merged().interacting(hit)
        for s in list(c.shapes(pin_idx).each()):
            if not db.Region(s.polygon).interacting(li).is_empty():
                c.shapes(pin_idx).erase(s)
        if kind == "drop_pin":
            c.shapes(ly.layer(*tech.LAYERS["li.label"])).erase(t)
    elif kind == "pin_to_layer":
        name, layer = arg["pin"], arg["layer"]
        (t,) = _texts_at(ly, c, "li.label", name)
        pt = db.Point(t.text.x, t.text.y)
        under = _pin_shapes_under(ly, c, "li.pin", pt)
        assert under, f"no pin shape under {name}"
        for s in under:
            b = s.bbox()
            c.shapes(ly.layer(*tech.LAYERS[f"{layer}.pin"])).insert(b)
            c.shapes(ly.layer(*tech.LAYERS[layer])).insert(b)
            c.shapes(ly.layer(*tech.LAYERS["li.pin"])).erase(s)
        c.shapes(ly.layer(*tech.LAYERS[f"{layer}.label"])).insert(db.Text(name, db.Trans(pt.x, pt.y)))
        c.shapes(ly.layer(*tech.LAYERS["li.label"])).erase(t)
    else:
        raise ValueError(f"unknown mutation {kind}")
    ly.write(str(dst))
    return dst


def test_cases_exist():
    docs = [yaml.safe_load(p.read_text()) for p in CASES]
    kinds = {next(iter(d["mutate"])) for d in docs if "mutate" in d}
    assert {"outline_grow", "drop_pin", "pin_to_layer"} <= kinds, kinds
    assert any("SYMMETRY" in d.get("edit_lef", [""])[0] for d in docs)


@pytest.mark.parametrize("case", CASES, ids=[p.stem for p in CASES])
def test_case_fails_lef_check(case, fresh_gds, run):
    d = yaml.safe_load(case.read_text())
    name = d["cell"]
    if "edit_lef" in d:
        # an edit of the written LEF text itself (what the layout cannot change)
        old, new = d["edit_lef"]
        text = lef.lef_text(name, gds=fresh_gds[name])
        assert text.count(old) == 1, f"{case.name}: {old!r} is not in the LEF exactly once"
        assert lef.check_lef(text, name) == []
        problems = lef.check_lef(text.replace(old, new), name)
        assert any(d["expect"] in p for p in problems), problems
        return
    bad = mutate(fresh_gds[name], run / f"case_{case.stem}.gds", name, d["mutate"])
    # the check itself names the fault in the LEF the mutated layout gives ...
    text = lef.render(lef.read_macro(name, gds=bad))
    problems = lef.check_lef(text, name)
    assert any(d["expect"] in p for p in problems), problems
    # ... and the writer refuses it, writing nothing
    out = run / f"case_{case.stem}.lef"
    out.unlink(missing_ok=True)
    with pytest.raises(BadInput, match=d["expect"]):
        lef.write_lef(name, gds=bad, out=out)
    assert not out.exists()


def test_bad_input(run):
    out = run / "nope.lef"
    with pytest.raises(BadInput, match="unknown cell"):
        lef.write_lef("viafinger_hd__nope_1", out=out)
    with pytest.raises(ViafingerError, match="no GDS"):
        lef.write_lef(NAMES[0], gds=run / "absent.gds", out=out)
    assert not out.exists()


# ------------------------------------------------------------------ OpenROAD reads everything cleanly
def test_openroad_reads_lef_and_liberty(run):
    lefs = [paths.lef(n) for n in NAMES]
    libs = sorted((paths.VIEWS / "lib").glob("*.lib"))
    # strict: the kit tech LEF, our LEFs and our Liberty -- not one warning or error
    ours = lef.openroad_read(lefs, libs, run, kit_cell_lef=False, name="or_ours")
    assert ours.problems == [], f"{ours.log}: {ours.problems} (libs read: {[p.name for p in libs]})"
    # with the kit cell LEF as well: nothing beyond what the kit LEF alone gives
    base = lef.openroad_read([], [], run, kit_cell_lef=True, name="or_kit_only")
    full = lef.openroad_read(lefs, libs, run, kit_cell_lef=True, name="or_all")
    assert full.exit_code == 0 and ours.exit_code == 0
    assert full.problems == base.problems, f"{full.log}: {full.problems} vs kit alone {base.problems}"
    for r in (ours, full):
        assert set(r.masters) == set(NAMES)
        for n in NAMES:
            cd, ms = cells.get(n), r.masters[n]
            assert ms["site"] == "unithd" and ms["type"] == "CORE" and ms["height"] == 2720
            assert ms["width"] % 460 == 0
            want = {**{p: ("SIGNAL", "INPUT") for p in cd.inputs}, **{p: ("SIGNAL", "OUTPUT") for p in cd.outputs},
                    "VPWR": ("POWER", "INOUT"), "VGND": ("GROUND", "INOUT"),
                    "VPB": ("POWER", "INOUT"), "VNB": ("GROUND", "INOUT")}
            assert ms["pins"] == want
    # every Liberty read holds every cell, with the registry's signal pin directions
    for lib in libs:
        libname = re.search(r"^\s*library\s*\(\s*\"?([^\")\s]+)", lib.read_text(), re.M).group(1)
        for n in NAMES:
            cd = cells.get(n)
            want = {**{p: "input" for p in cd.inputs}, **{p: "output" for p in cd.outputs}}
            got = ours.lib_pins.get(f"{libname}/{n}")
            assert got is not None and {k: v for k, v in got.items() if k in want} == want, (lib.name, n, got)
