"""The committed sizing sweep (reports/data/<cell>_sweep.json, `python -m viafinger.char.sweep`)
is consistent, judged here on its recorded figures without re-simulation (the report's
independent bench re-measures the committed cell, tests/test_report.py):

* every variant either fits, with every figure a positive number and its unmet constraints
  recorded, or "does not fit" with its reason and no figure; the kit has every figure and its
  output stage W; at most sweep.MAX_VARIANTS variants, labels unique, every variant the same
  stages;
* the rule constrains every recorded figure -- each aim of the report that the bench
  measures, input capacitance per pin -- at the aim's limit (1.1x for input capacitance, 1x
  for the rest, ours <= kit);
* each fitting row's recorded unmet constraints are the ones its figures break (ratio ours /
  kit rounded to 4 decimals past the limit; output stage n or p W below the kit's);
* exactly one variant is chosen, it fits, and no fitting variant ranks before it: fewer
  unmet constraints, or as many and a smaller objective, or an equal one earlier in the list;
* the first row ("cdl") carries the hand CDL's W per stage (a stale sweep fails), the chosen
  row is the CDL's sizing (the cell follows the sweep), the figures
  are those compare.sweep_figure_list names for the cell, and the markdown table beside the
  JSON is the one the module writes from it.

The rule is re-judged here by its own code, not by viafinger.char.sweep's.  tests/cases/sweep/
holds edits of the committed file just past each limit (asserted to fail) and at the exact
limit (asserted to pass).
"""
from __future__ import annotations

import copy
import json
import math

import pytest
import yaml

from viafinger import paths
from viafinger.char import compare, sweep

NOT_FIT = "does not fit"
CASES = paths.CASES / "sweep"
FILES = sorted((paths.REPORTS / "data").glob("*_sweep.json"))


def _num(v) -> bool:
    return isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v) and v > 0


def limit_of(figure: str) -> float:
    """The aim's limit of a figure (ours / kit): 1.1 for input capacitance, 1 otherwise."""
    return 1.1 if figure.startswith("input cap ") else 1.0


def unmet_of(d: dict, r: dict) -> list[str]:
    """The constraints a fitting row breaks, in the rule's order, then the output stage."""
    out = []
    for c in d["rule"]["constraints"]:
        q = round(r["ours"][c["figure"]] / d["kit"][c["figure"]], 4)
        if not (q <= c["limit"] if c["rel"] == "<=" else q >= c["limit"]):
            out.append(c["figure"])
    return out + [f"output {k} W" for k, w in d["kit_output_w"].items() if r["output_w"][k] < w]


def problems(d: dict) -> list[str]:
    P: list[str] = []
    for k in ("cell", "params", "figures", "kit", "kit_output_w", "rows", "rule", "chosen", "cdl"):
        if k not in d:
            return [f"key {k!r} missing"]
    figs, rule = d["figures"], d["rule"]
    if not 1 <= len(d["rows"]) <= sweep.MAX_VARIANTS:
        P.append(f"{len(d['rows'])} variants (1..{sweep.MAX_VARIANTS})")
    labels = [r.get("label") for r in d["rows"]]
    if len(set(labels)) != len(labels):
        P.append("variant labels repeat")
    if not d["kit_output_w"] or not all(_num(w) for w in d["kit_output_w"].values()):
        P.append(f"kit output stage W {d['kit_output_w']}")
    for f in figs:
        if not _num(d["kit"].get(f)):
            P.append(f"kit figure {f!r} missing or not a positive number")
    named = [rule["objective"]] + [c["figure"] for c in rule["constraints"]]
    for f in named:
        if f not in figs:
            P.append(f"the rule names {f!r}, not a recorded figure")
    cons = {c["figure"]: c for c in rule["constraints"]}
    for f in figs:
        c = cons.get(f)
        if c is None:
            P.append(f"the rule does not constrain {f!r}")
        elif c["rel"] != "<=" or c["limit"] != limit_of(f):
            P.append(f"the rule's constraint on {f!r} is {c['rel']} {c['limit']}, the aim is <= {limit_of(f)}")
    for r in d["rows"]:
        lab = r.get("label")
        if list(r.get("params", {})) != d["params"] or not all(_num(v) for v in r["params"].values()):
            P.append(f"{lab}: params {r.get('params')} are not W for {d['params']}")
        st, ours = r.get("status"), r.get("ours", {})
        if st == "fits":
            bad = [f for f in figs if not _num(ours.get(f))]
            bad += [f"output {k} W" for k in d["kit_output_w"] if not _num(r.get("output_w", {}).get(k))]
            if bad:
                P.append(f"{lab}: fits but figures {bad} missing or not positive numbers")
            elif not isinstance(r.get("unmet"), list):
                P.append(f"{lab}: fits without its unmet constraints recorded")
        elif st == NOT_FIT:
            if not str(r.get("reason", "")).strip():
                P.append(f"{lab}: does not fit without a reason")
            if any(_num(v) for v in ours.values()) or "output_w" in r or "unmet" in r:
                P.append(f"{lab}: does not fit but carries figures")
        else:
            P.append(f"{lab}: status {st!r}")
    if P:
        return P
    fit = [i for i, r in enumerate(d["rows"]) if r["status"] == "fits"]
    U = {i: unmet_of(d, d["rows"][i]) for i in fit}
    for i in fit:
        if d["rows"][i]["unmet"] != U[i]:
            P.append(f"{labels[i]}: recorded unmet {d['rows'][i]['unmet']}, the rule judges {U[i]}")
    chosen = [i for i, r in enumerate(d["rows"]) if r.get("chosen")]
    if len(chosen) != 1 or d["rows"][chosen[0]]["label"] != d["chosen"]:
        return P + [f"chosen rows {[labels[i] for i in chosen]}, chosen {d['chosen']!r}"]
    c = chosen[0]
    ch = d["rows"][c]
    if c not in fit:
        return P + [f"the chosen {ch['label']} does not fit"]
    obj = rule["objective"]
    kc = (len(U[c]), ch["ours"][obj])
    for i in fit:
        r = d["rows"][i]
        k = (len(U[i]), r["ours"][obj])
        if i != c and (k < kc or (k == kc and i < c)):
            P.append(f"{r['label']} ranks before the chosen {ch['label']}: {k[0]} unmet constraints and "
                     f"{obj} {k[1]}, the chosen {kc[0]} and {kc[1]}")
    return P


def _load(p):
    return json.loads(p.read_text())


def test_sweep_file_exists():
    assert FILES, "no reports/data/*_sweep.json"
    assert {p.name.removesuffix("_sweep.json") for p in FILES} == set(sweep.SWEEPS)


@pytest.mark.parametrize("path", FILES, ids=lambda p: p.stem)
def test_sweep_consistent(path):
    d = _load(path)
    assert d["cell"] == path.name.removesuffix("_sweep.json")
    assert problems(d) == []


@pytest.mark.parametrize("path", FILES, ids=lambda p: p.stem)
def test_sweep_matches_cdl_and_table(path):
    d = _load(path)
    cell = d["cell"]
    groups = sweep.SWEEPS[cell]["groups"]
    w = sweep.cdl_widths(cell)
    assert d["rows"][0]["label"].split(" = ")[0] == "cdl"
    want = {g: sorted({w[x] for x in devs}) for g, devs in groups.items()}
    assert {g: [v] for g, v in d["cdl"].items()} == want, "the sweep's cdl row is stale: re-run the sweep"
    assert d["rows"][0]["params"] == d["cdl"]
    assert d["figures"] == [compare.sweep_label(*f) for f in compare.sweep_figure_list(cell)]
    ch = next(r for r in d["rows"] if r["chosen"])
    assert ch["params"] == d["cdl"], (f"the sweep chooses {ch['label']} {ch['params']}, the CDL has {d['cdl']}: "
                                      "the cell and its CDL are to follow the sweep")
    assert path.with_suffix(".md").read_text() == sweep.markdown(d)


# ----------------------------------------------------------------------------- cases
def mutate(d: dict, case: dict) -> dict:
    d = copy.deepcopy(d)
    rows = d["rows"]
    ch = next(r for r in rows if r["chosen"])
    rule = d["rule"]
    for e in case["edits"]:
        op = e["op"]
        if op == "chosen_ratio":          # the chosen row's figure at ratio x kit, the file claiming it met
            f = e["figure"]               # (record: its unmet as this test judges them)
            assert f in [c["figure"] for c in rule["constraints"]], f
            ch["ours"][f] = d["kit"][f] * e["ratio"]
            ch["unmet"] = unmet_of(d, ch) if e.get("record") else [x for x in ch["unmet"] if x != f]
        elif op == "chosen_output_w":     # the chosen row's output stage W of a kind at kit + delta, claimed met
            ch["output_w"][e["kind"]] = round(d["kit_output_w"][e["kind"]] + e["delta"], 6)
            ch["unmet"] = [x for x in ch["unmet"] if x != f"output {e['kind']} W"]
        elif op == "beat_chosen":         # another fitting row breaks the same constraints, smaller objective
            r = next(r for r in rows if r is not ch and r["status"] == "fits")
            for c in rule["constraints"]:
                r["ours"][c["figure"]] = ch["ours"][c["figure"]]
            r["output_w"] = dict(ch["output_w"])
            r["unmet"] = list(ch["unmet"])
            r["ours"][rule["objective"]] = ch["ours"][rule["objective"]] * e["factor"]
        elif op == "meet_all":            # another fitting row at exactly every limit (objective = the kit's)
            r = next(r for r in rows if r is not ch and r["status"] == "fits")
            for c in rule["constraints"]:
                r["ours"][c["figure"]] = d["kit"][c["figure"]] * c["limit"]
            r["output_w"] = dict(d["kit_output_w"])
            r["unmet"] = []
        elif op == "record_unmet":        # the chosen row's recorded unmet constraints name one more
            ch["unmet"] = ch["unmet"] + [e["figure"]]
        elif op == "drop_constraint":     # the rule forgets one figure
            rule["constraints"] = [c for c in rule["constraints"] if c["figure"] != e["figure"]]
        elif op == "constraint_limit":    # one constraint's limit changed
            next(c for c in rule["constraints"] if c["figure"] == e["figure"])["limit"] = e["limit"]
        elif op == "drop_figure":         # a fitting row loses one figure
            r = next(r for r in rows if r["status"] == "fits")
            del r["ours"][d["figures"][e["index"]]]
        elif op == "drop_reason":
            r = next(r for r in rows if r["status"] == NOT_FIT)
            r["reason"] = ""
        elif op == "unfit_with_figures":  # a row that does not fit yet carries figures
            r = next(r for r in rows if r["status"] == NOT_FIT)
            r["ours"] = dict(ch["ours"])
        elif op == "choose_also":
            next(r for r in rows if r is not ch)["chosen"] = True
        elif op == "chosen_unfit":
            ch["status"], ch["reason"] = NOT_FIT, "x"
            ch["ours"] = {f: NOT_FIT for f in d["figures"]}
            del ch["output_w"], ch["unmet"]
        else:
            raise ValueError(op)
    return d


def _cases():
    return sorted(CASES.glob("*.yaml"))


def test_cases_present():
    names = {p.stem for p in _cases()}
    assert len(names) >= 8
    for path in FILES:                       # every sweep file meets most of the cases
        assert sum(1 for p in _case_pairs() if p.values[0] == path) >= len(names) - 2, path.name


def test_every_sweep_has_a_pin_case():
    """Each sweep file meets a case on one of its own pins' input capacitance."""
    for path in FILES:
        own = [p.values[1] for p in _case_pairs() if p.values[0] == path]
        assert any(c.stem.startswith("cap_") for c in own), path.name


def _case_pairs():
    """(sweep file, case) for every case whose edits name only figures that file records
    (a case on CIN's input capacitance applies to the cells with a CIN pin)."""
    out = []
    for path in FILES:
        figs = set(_load(path)["figures"])
        for cp in _cases():
            named = [e["figure"] for e in yaml.safe_load(cp.read_text())["edits"] if "figure" in e]
            if all(f in figs for f in named):
                out.append(pytest.param(path, cp, id=f"{path.stem}-{cp.stem}"))
    return out


@pytest.mark.parametrize("path,case_path", _case_pairs())
def test_sweep_cases(path, case_path):
    case = yaml.safe_load(case_path.read_text())
    d = mutate(_load(path), case)
    P = problems(d)
    if case["expect"] == "fail":
        assert P, f"{case_path.name} passed"
        assert any(case["must_mention"] in p for p in P), P
    else:
        assert P == [], P


# ----------------------------------------------------------------------------- bad input
def test_bad_input_writes_nothing(monkeypatch):
    """A cell without a sweep, an unknown stage, a stage whose CDL devices differ in W, or
    two variants with the same widths: a clear error before any run, nothing written."""
    from viafinger.errors import BadInput
    before = {p: p.stat().st_mtime_ns for p in (paths.REPORTS / "data").glob("*")}
    assert sweep.main(["--cell", "viafinger_hd__inv_1"]) == 2
    cell = next(iter(sweep.SWEEPS))
    sw = sweep.SWEEPS[cell]
    bad = {
        "unknown stage": {**sw, "variants": [("x", {"no such stage": 0.5})]},
        "different W": {**sw, "groups": {**sw["groups"], "mixed": ("MN1", "MP13")},
                        "base": {**sw["base"], "mixed": 0.42}},
        "again": {**sw, "variants": [("a", {next(iter(sw["groups"])): 0.5}),
                                     ("b", {next(iter(sw["groups"])): 0.5})]},
    }
    for what, s in bad.items():
        monkeypatch.setitem(sweep.SWEEPS, cell, s)
        with pytest.raises(BadInput, match=what):
            sweep.variants(cell)
    assert {p: p.stat().st_mtime_ns for p in (paths.REPORTS / "data").glob("*")} == before
