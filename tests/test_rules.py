"""Rule values: PDKMaster's technology object is the source; each override
(tech.OVERRIDES) is proven: Magic accepts the value and rejects it 0.005 um tighter."""
from __future__ import annotations

import pytest

import casekit
from viafinger import tech
from viafinger.signoff import drc, layers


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
            # Magic does not read npc: the layer check proves it (tests/cases/layers/npc_*)
            continue
        got = {c["expect"] for _, c in cases if c["rule"] == name}
        assert got == {"pass", "fail"}, f"{name} lacks a pass or a fail case"
        vals = {c["expect"]: c["value"] for _, c in cases if c["rule"] == name}
        if name == "li.area":
            assert vals["pass"] == o.value
        else:
            assert vals["pass"] == o.value and round(abs(vals["pass"] - vals["fail"]), 4) == 0.005


@pytest.mark.parametrize("name,case", casekit.load("rules"), ids=lambda v: v if isinstance(v, str) else "")
def test_override_cases(name, case):
    cname = f"rule_{name}"
    gds = casekit.write(case, cname, "rule_case")
    m = drc.cell_in_context(gds, cname, gds.parent)
    if case["expect"] == "pass":
        assert m.count == 0, m.summary()
    else:
        assert any(case["magic_rule"] in r for r, _ in m.errors), m.summary()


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
