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
