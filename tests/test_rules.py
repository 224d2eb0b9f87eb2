"""Rule values: PDKMaster's technology object is the source; each override
(tech.OVERRIDES) is proven: the deck that checks the rule accepts the value and rejects
it 0.005 um tighter.  Magic by default; a case with `deck: klayout` (npc rules, which Magic
does not read) is judged by the kit's KLayout deck on the same tapped context, and its
failing case must fail on its KLayout rule and on nothing else."""
from __future__ import annotations

import pytest

import casekit
from viafinger import tech
from viafinger.signoff import context, drc, layers


def test_rules_come_from_pdkmaster():
    pm = tech.pdkmaster_rules()
    r = tech.rules()
    for k, v in pm.items():
        if k not in tech.OVERRIDES:
            assert r[k] == v, k
    # spot values of the kit rules as PDKMaster states them
    assert pm["poly.space"] == 0.21 and pm["licon.width"] == 0.17 and pm["li.width"] == 0.17
    assert pm["nfet.min_w"] == 0.36 and pm["pfet.min_w"] == 0.42 and pm["gate.min_l"] == 0.15


def test_every_override_names_a_rule_and_differs():
    pm = tech.pdkmaster_rules()
    for name, o in tech.OVERRIDES.items():
        assert o.magic_rule and o.why
        if o.pdkmaster is not None:
            assert pm[name] == o.pdkmaster, f"{name}: PDKMaster now says {pm[name]}"
            assert o.value != o.pdkmaster
        else:
            assert name not in pm


def test_every_override_has_both_cases():
    cases = casekit.load("rules")
    for name, o in tech.OVERRIDES.items():
        if name == "npc.enc_polylicon":
            # Magic does not read npc and the kit's KLayout deck checks npc around poly
            # contacts only inside areaid.ce (licon.6, SRAM cores): the layer check proves
            # it (tests/cases/layers/npc_*)
            continue
        mine = [c for _, c in cases if c["rule"] == name]
        got = {c["expect"] for c in mine}
        assert got == {"pass", "fail"}, f"{name} lacks a pass or a fail case"
        assert len({c.get("deck", "magic") for c in mine}) == 1, f"{name}: pass and fail judged by different decks"
        vals = {c["expect"]: c["value"] for c in mine}
        if name == "li.area":
            assert vals["pass"] == o.value
        else:
            assert vals["pass"] == o.value and round(abs(vals["pass"] - vals["fail"]), 4) == 0.005
        # the failing case fails on the rule the override names
        fail = next(c for c in mine if c["expect"] == "fail")
        rule = fail["klayout_rule"] if fail.get("deck") == "klayout" else fail["magic_rule"]
        assert o.magic_rule.split()[0] == rule, f"{name}: case checks {rule}, override names {o.magic_rule}"


def _judge(case: dict, gds, cname: str):
    """(result, rule) of the case's deck on the cell in the tapped context (a primitive
    case: on the primitive alone)."""
    run = gds.parent
    deck = case.get("deck", "magic")
    if "prim" in case:
        # a primitive (no standard cell: no tapped context needed)
        if deck == "magic":
            return drc.magic_drc(gds, cname, run), case.get("magic_rule")
        return drc.klayout_drc(gds, cname, run), case.get("klayout_rule")
    if deck == "magic":
        return drc.cell_in_context(gds, cname, run), case.get("magic_rule")
    assert deck == "klayout", f"unknown deck {deck!r}"
    ctx = run / f"ctx_{cname}.gds"
    top = context.make_context(gds, cname, ctx)
    return drc.klayout_drc(ctx, top, run), case.get("klayout_rule")


@pytest.mark.parametrize("name,case", casekit.load("rules"), ids=lambda v: v if isinstance(v, str) else "")
def test_override_cases(name, case):
    cname = f"rule_{name}"
    gds = casekit.write(case, cname, "rule_case")
    m, rule = _judge(case, gds, cname)
    if case["expect"] == "pass":
        assert m.count == 0, m.summary()
    elif case.get("deck") == "klayout":
        # KLayout names its rules exactly (licon.4 and licon.4_a are different rules)
        assert m.count and {r for r, _ in m.errors} == {rule}, m.summary()
    else:
        assert any(rule in r for r, _ in m.errors), m.summary()


@pytest.mark.parametrize("name,case", casekit.load("layers"), ids=lambda v: v if isinstance(v, str) else "")
def test_layer_check_cases(name, case):
    cname = f"layers_{name}"
    gds = casekit.write(case, cname, "layers_case")
    errs = layers.check(gds, cname)
    if case["expect"] == "pass":
        assert errs == []
    else:
        assert any(case["message"] in e for e in errs), errs


def test_layer_check_clean_on_every_cell(cell_gds):
    for cell, gds in cell_gds.items():
        assert layers.check(gds, cell) == [], cell


# ------------------------------------------------------------------ garbled or removed input
def test_layer_check_garbled_gds(cell_gds, tmp_path):
    """The layer check on inv_1's GDS garbled: the outline taken away, the cell not in it
    (another name asked for), a file that is not a GDS, no file: each a problem or an error,
    never a pass."""
    import klayout.db as db
    cell = "viafinger_hd__inv_1"
    ly = db.Layout()
    ly.read(str(cell_gds[cell]))
    li = ly.find_layer(*tech.LAYERS["outline"])
    ly.cell(cell).shapes(li).clear()
    no_outline = tmp_path / "no_outline.gds"
    ly.write(str(no_outline))
    errs = layers.check(no_outline, cell)
    assert errs and "outline 236/0 must be one rectangle, found 0" in errs[0], errs
    errs = layers.check(cell_gds[cell], "viafinger_hd__nosuch_1")
    assert errs == [f"cell viafinger_hd__nosuch_1 not found in {cell_gds[cell]}"], errs
    garbage = tmp_path / "garbage.gds"
    garbage.write_bytes(b"not a GDS file\n" * 4)
    with pytest.raises(RuntimeError):
        layers.check(garbage, cell)
    with pytest.raises(RuntimeError):
        layers.check(tmp_path / "absent.gds", cell)


def test_rule_sources_garbled(monkeypatch):
    """The rule sources garbled or missing: an unknown rule asked for (rule, trial); an
    override whose PDKMaster value is no longer PDKMaster's, one equal to PDKMaster's, one
    naming no Magic rule or no reason, one stating a PDKMaster value for a rule PDKMaster
    lacks, one without its cases; PDKMaster not importable: each an error, never a pass."""
    import dataclasses
    import sys
    with pytest.raises(KeyError):
        tech.rule("poly.nosuch")
    with pytest.raises(KeyError, match="no such rule: poly.nosuch"):
        with tech.trial({"poly.nosuch": 0.1}):
            pass
    real = dict(tech.OVERRIDES)
    o = real["licon.gate_space"]
    garbled = {
        "pdkmaster_stale": dataclasses.replace(o, pdkmaster=0.06),
        "pdkmaster_equal": dataclasses.replace(o, value=o.pdkmaster),
        "no_magic_rule": dataclasses.replace(o, magic_rule=""),
        "no_why": dataclasses.replace(o, why=""),
    }
    for what, bad in garbled.items():
        monkeypatch.setattr(tech, "OVERRIDES", {**real, bad.rule: bad})
        with pytest.raises(AssertionError):
            test_every_override_names_a_rule_and_differs()
    unknown = tech.Override("poly.nosuch", 0.2, 0.19, "poly.2", "a rule PDKMaster does not have")
    monkeypatch.setattr(tech, "OVERRIDES", {**real, unknown.rule: unknown})
    with pytest.raises(KeyError):
        test_every_override_names_a_rule_and_differs()
    with pytest.raises(AssertionError, match="poly.nosuch lacks a pass or a fail case"):
        test_every_override_has_both_cases()
    monkeypatch.setattr(tech, "OVERRIDES", real)
    test_every_override_names_a_rule_and_differs()
    monkeypatch.setitem(sys.modules, "c4m.pdk", None)
    with pytest.raises(ImportError):
        tech.pdkmaster_rules.__wrapped__()
