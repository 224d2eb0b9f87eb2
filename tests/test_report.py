"""The committed reports/<cell>.md against an independent bench (tests/report_bench/bench.py).

Every figure of the page is parsed from the committed Markdown and compared with what the
bench measures or reads itself: the comparison table (ours, kit, ratio per corner), the
widths in sites (GDS), the FET widths (netlists), the comparison point (spec), the summary
line, the sizing sentences, the picture and the sign-off line.

Tolerances, from the measured agreement of the two benches on the same netlists (tt and ss,
ours and kit): delays within 0.005 %, transitions within 0.034 %, input cap within 0.05 %,
rise energy within 0.003 %, fall energy within 0.19 % (0.0015 fJ), leakage within 0.001 %;
ratios ours/kit within 3e-5.  So:
* REL_TOL = 1 % on every value (5x the worst disagreement; a factor of 2, rise and fall
  swapped (~45 % apart) or the loads swapped (~50 %) are far outside), plus half a unit
  of the printed last digit;
* RATIO_TOL = 0.0005 on each ratio (16x the worst disagreement, 10x the 4-decimal
  rounding): ours and kit swapped inverts every ratio, which moves the smallest nonzero
  |ratio - 1| here (0.0008) by 0.0016 -- caught;
* PCT_TOL = 0.06 percentage points on the summary line (0.05 of rounding).
tests/cases/report/*.yaml are mutated copies of the committed page that must fail (and two
nudges inside the tolerance that must pass).
"""
from __future__ import annotations

import re
import struct
import sys
from pathlib import Path

import pytest
import yaml

from viafinger import cells, kit, paths, spec
from viafinger.char import models

sys.path.insert(0, str(Path(__file__).resolve().parent / "report_bench"))
import bench  # noqa: E402

CORNERS = ("tt", "ss")
REL_TOL = 0.01
RATIO_TOL = 0.0005
PCT_TOL = 0.06
PNG_MAX = 100_000
CASES = Path(__file__).resolve().parent / "cases" / "report"


# ----------------------------------------------------------------------------- bench
@pytest.fixture(scope="module")
def measured(cell_gds):
    """{cell: {"sites": {...}, "corners": {corner: {side: figures}}}} from the bench."""
    ch = spec.spec()["characterization"]
    T = spec.spec()["template"]
    out = {}
    for cell in cells.names():
        cd = cells.get(cell)
        gds = cell_gds[cell]
        s_ours = bench.sites(gds, cell, (236, 0), T["site_width"])
        s_kit = bench.sites(kit.path("sc_gds"), cd.kit_equivalent, tuple(T["areaid_standardc"]), T["site_width"])
        r = {"sites": {"ours": s_ours, "kit": s_kit}, "corners": {}}
        for k in CORNERS:
            c = spec.corner(k)
            run = paths.run_dir("report_bench", f"{cell}_{k}")
            kn = bench.kit_extract(kit.path("sc_gds"), cd.kit_equivalent, c["cell_rc"], run / "kit")
            r["corners"][k] = bench.run_corner(
                cell=cell, kit_cell=cd.kit_equivalent, inputs=list(cd.inputs), outputs=dict(cd.outputs),
                netlists={"ours": paths.extracted(cell, k), "kit": kn}, model_lib=models.model_lib(k),
                V=float(c["voltage"]), temp=float(c["temperature"]),
                slew=float(ch["compare_input_transition"]),
                loads=[float(x) for x in ch["compare_loads"]], run=run)
        out[cell] = r
    return out


# ----------------------------------------------------------------------------- parsing
NUM = r"[0-9]+(?:\.[0-9]+)?"
_ARC_Q = r"cell_rise|cell_fall|rise_transition|fall_transition|rise_energy|fall_energy|cycle_energy"


def row_key(label: str):
    if label == "width (sites)":
        return ("sites",)
    m = re.fullmatch(r"(nfet|pfet) W total \(um\)", label)
    if m:
        return ("fet", m.group(1))
    m = re.fullmatch(rf"(?:(\S+->\S+) )?({_ARC_Q}) @ ({NUM}) pF \((ps|fJ)\)", label)
    if m:
        return ("arc", m.group(1), m.group(2), float(m.group(3)))
    m = re.fullmatch(r"input cap (\S+) \(fF\)", label)
    if m:
        return ("cap", m.group(1))
    m = re.fullmatch(r"leakage (.+) \(pW\)", label)
    if m:
        return ("leak", m.group(1))
    return ("unknown", label)


def parse_table(text: str) -> tuple[list[str], list[list[str]]]:
    """(header cells, rows of cells) of the comparison table."""
    lines = [ln for ln in text.splitlines() if ln.startswith("|")]
    assert lines and lines[0].startswith("| figure |"), "no comparison table"
    cellsplit = lambda ln: [c.strip() for c in ln.strip().strip("|").split("|")]  # noqa: E731
    return cellsplit(lines[0]), [cellsplit(ln) for ln in lines[2:]]


def emit_table(text: str, head: list[str], rows: list[list[str]]) -> str:
    lines = text.splitlines()
    idx = [i for i, ln in enumerate(lines) if ln.startswith("|")]
    new = ["| " + " | ".join(head) + " |", lines[idx[1]]] + ["| " + " | ".join(r) + " |" for r in rows]
    return "\n".join(lines[:idx[0]] + new + lines[idx[-1] + 1:]) + "\n"


def _half_unit(s: str) -> float:
    return 0.5 * 10 ** -(len(s.split(".")[1]) if "." in s else 0)


# ----------------------------------------------------------------------------- the check
def bench_value(cell: str, M: dict, corner: str, side: str, key: tuple) -> float:
    if key[0] == "sites":
        return M["sites"][side]
    F = M["corners"][corner][side]
    if key[0] == "fet":
        return F["fets"][key[1]]
    if key[0] == "arc":
        arcs = F["arcs"]
        arc = key[1] or (next(iter(arcs)) if len(arcs) == 1 else None)
        assert arc in arcs, f"arc {key[1]} unknown"
        return arcs[arc][key[2]][key[3]]
    if key[0] == "cap":
        cp = F["cap"][key[1]]
        return (cp["rise"] + cp["fall"]) / 2
    if key[0] == "leak":
        return F["leak"][key[1]]
    raise KeyError(key)


def expected_keys(M: dict) -> set:
    F = M["corners"][CORNERS[0]]["ours"]
    keys = {("sites",), ("fet", "nfet"), ("fet", "pfet")}
    single = len(F["arcs"]) == 1
    for arc, a in F["arcs"].items():
        for q, d in a.items():
            for load in d:
                keys.add(("arc", None if single else arc, q, load))
    keys |= {("cap", p) for p in F["cap"]} | {("leak", v) for v in F["leak"]}
    return keys


def check(cell: str, text: str, M: dict) -> list[str]:
    """Problems of a report text against the bench figures M (empty = agrees)."""
    P: list[str] = []
    cd = cells.get(cell)
    T = spec.spec()["template"]
    ch = spec.spec()["characterization"]
    # --- the table
    head, rows = parse_table(text)
    want_head = ["figure"] + [f"{s} {k}" for k in CORNERS for s in ("ours", "kit", "ratio")]
    if head != want_head:
        return [f"table header {head} != {want_head}"]
    seen = set()
    for r in rows:
        if len(r) != len(head):
            P.append(f"row {r[0]!r}: {len(r)} cells")
            continue
        key = row_key(r[0])
        if key in seen:
            P.append(f"row {r[0]!r} twice")
        seen.add(key)
        if key[0] == "unknown":
            P.append(f"unknown row {r[0]!r}")
            continue
        for ci, k in enumerate(CORNERS):
            so, sk, sr = r[1 + 3 * ci: 4 + 3 * ci]
            try:
                o, t, ratio = float(so), float(sk), float(sr)
            except ValueError:
                P.append(f"{r[0]} {k}: not numbers {so!r} {sk!r} {sr!r}")
                continue
            bo = bench_value(cell, M, k, "ours", key)
            bk = bench_value(cell, M, k, "kit", key)
            for side, got, want, s in (("ours", o, bo, so), ("kit", t, bk, sk)):
                if abs(got - want) > REL_TOL * abs(want) + _half_unit(s):
                    P.append(f"{r[0]} {side} {k}: report {s}, bench {want:.6g} (tol {REL_TOL:.0%})")
            b_ratio = bo / bk if bk else float("nan")
            if not abs(ratio - b_ratio) <= RATIO_TOL:
                P.append(f"{r[0]} ratio {k}: report {sr}, bench {b_ratio:.5f}")
    want_keys = expected_keys(M)
    for key in sorted(want_keys - seen, key=str):
        P.append(f"figure {key} missing from the table")
    for key in sorted(seen - want_keys, key=str):
        if key[0] != "unknown":
            P.append(f"row {key} not measured by the bench")
    # --- sentences
    so, sk = M["sites"]["ours"], M["sites"]["kit"]
    m = re.search(rf"drive (\d+); (\d+) sites \(({NUM}) um\) x ({NUM}) um\. Nearest kit cell: (\S+) \((\d+) sites\)", text)
    if not m:
        P.append("header sentence (drive, sites, kit cell) missing")
    else:
        if int(m.group(1)) != cd.drive:
            P.append(f"drive {m.group(1)} != {cd.drive}")
        if int(m.group(2)) != so or abs(float(m.group(3)) - so * T["site_width"]) > 0.005:
            P.append(f"header says {m.group(2)} sites ({m.group(3)} um), GDS {so:g}")
        if abs(float(m.group(4)) - T["height"]) > 0.005:
            P.append(f"height {m.group(4)} != {T['height']}")
        if m.group(5) != cd.kit_equivalent or int(m.group(6)) != sk:
            P.append(f"kit cell {m.group(5)} ({m.group(6)} sites) != {cd.kit_equivalent} ({sk:g})")
    fets = M["corners"][CORNERS[0]]["ours"]["fets"]
    for m in re.finditer(rf"nfet ({NUM}) / pfet ({NUM}) um", text):
        if abs(float(m.group(1)) - fets["nfet"]) > 0.005 or abs(float(m.group(2)) - fets["pfet"]) > 0.005:
            P.append(f"sizing says nfet {m.group(1)} / pfet {m.group(2)}, netlist {fets}")
    for m in re.finditer(r"so (\d+) sites", text):
        if int(m.group(1)) != so:
            P.append(f"sizing says {m.group(1)} sites, GDS {so:g}")
    m = re.search(rf"CellDef\.notes: sites (\d+), wn ({NUM}), wp ({NUM})", text)
    if m and (int(m.group(1)) != so or abs(float(m.group(2)) - fets["nfet"]) > 0.005
              or abs(float(m.group(3)) - fets["pfet"]) > 0.005):
        P.append(f"notes line {m.group(0)!r} disagrees with GDS/netlist")
    m = re.search(rf"input transition ({NUM}) ns \(20-80 %, linear ramp\), loads ({NUM}) and ({NUM}) pF", text)
    if not m or float(m.group(1)) != float(ch["compare_input_transition"]) or \
            [float(m.group(2)), float(m.group(3))] != [float(x) for x in ch["compare_loads"]]:
        P.append("comparison point sentence missing or not the spec's")
    # --- summary line
    m = re.search(r"Largest \|ours / kit - 1\|: (.*)\.\n", text)
    if not m:
        P.append("summary line missing")
    else:
        for part in m.group(1).split("; "):
            k, rest = part.split(": ", 1)
            if k not in CORNERS:
                P.append(f"summary corner {k!r}")
                continue
            C = M["corners"][k]
            for g, v in re.findall(rf"([a-z ]+?) ({NUM}) %", rest):
                g = g.strip(", ")
                ds = []
                for arc, a in C["ours"]["arcs"].items():
                    b = C["kit"]["arcs"][arc]
                    if g == "delays and transitions":
                        ds += [a[q][x] / b[q][x] - 1 for q in
                               ("cell_rise", "cell_fall", "rise_transition", "fall_transition") for x in a[q]]
                    elif g == "cycle energy":
                        ds += [a["cycle_energy"][x] / b["cycle_energy"][x] - 1 for x in a["cycle_energy"]]
                if g == "input cap":
                    ds = [(C["ours"]["cap"][p]["rise"] + C["ours"]["cap"][p]["fall"]) /
                          (C["kit"]["cap"][p]["rise"] + C["kit"]["cap"][p]["fall"]) - 1 for p in C["ours"]["cap"]]
                if g == "leakage":
                    ds = [C["ours"]["leak"][v] / C["kit"]["leak"][v] - 1 for v in C["ours"]["leak"]]
                if not ds:
                    P.append(f"summary group {g!r} unknown")
                    continue
                want = 100 * max(abs(d) for d in ds)
                if abs(float(v) - want) > PCT_TOL:
                    P.append(f"summary {k} {g}: report {v} %, bench {want:.3f} %")
    # --- picture
    m = re.search(r"!\[[^\]]*\]\((img/[^)]+\.png)\)", text)
    if not m:
        P.append("no layout picture")
    else:
        png = paths.REPORTS / m.group(1)
        if m.group(1) != f"img/{cell}.png":
            P.append(f"picture {m.group(1)} is not img/{cell}.png")
        elif not png.exists():
            P.append(f"{png} missing")
        else:
            data = png.read_bytes()
            if data[:8] != b"\x89PNG\r\n\x1a\n" or len(data) > PNG_MAX:
                P.append(f"{png}: not a PNG or {len(data)} bytes > {PNG_MAX}")
            else:
                w, h = struct.unpack(">II", data[16:24])
                if not (100 <= w <= 1000 and 100 <= h <= 1000):
                    P.append(f"{png}: {w}x{h} px")
    # --- sign-off (the gates themselves run in tests/test_drc.py and tests/test_lvs.py,
    # which require exactly this: 0 errors everywhere, LVS match)
    m = re.search(r"Magic drc\(full\) in the tapped two-row context: (\d+) errors; kit KLayout deck "
                  r"\(feol, beol, offgrid\): (\d+) errors; layer checks: (\d+) errors; "
                  r"LVS \(netgen, Magic extraction vs cdl/(\S+)\.cdl\): (\S+?)\.", text)
    if not m:
        P.append("sign-off line missing")
    elif m.groups() != ("0", "0", "0", cell, "match"):
        P.append(f"sign-off line says {m.group(0)!r}, the gates require 0/0/0 and match")
    return P


# ----------------------------------------------------------------------------- mutations
def _row(rows, label):
    hit = [r for r in rows if r[0] == label]
    assert hit, f"no row {label!r}"
    return hit[0]


def _col(head, name):
    assert name in head, f"no column {name!r}"
    return head.index(name)


def _fmt_like(s: str, v: float) -> str:
    d = len(s.split(".")[1]) if "." in s else 0
    return f"{v:.{d}f}"


def _recompute_ratio(head, r, corner):
    o, t = float(r[_col(head, f"ours {corner}")]), float(r[_col(head, f"kit {corner}")])
    r[_col(head, f"ratio {corner}")] = f"{o / t:.4f}" if t else "nan"


def mutate(text: str, case: dict) -> str:
    for e in case["edits"]:
        op = e["op"]
        if op == "replace":
            assert e["old"] in text, f"replace: {e['old']!r} not in the report"
            text = text.replace(e["old"], e["new"], 1)
            continue
        head, rows = parse_table(text)
        if op == "swap_sides":
            for r in rows:
                for k in CORNERS:
                    a, b = _col(head, f"ours {k}"), _col(head, f"kit {k}")
                    r[a], r[b] = r[b], r[a]
                    _recompute_ratio(head, r, k)
        elif op == "swap_columns":
            a, b = _col(head, e["a"]), _col(head, e["b"])
            for r in rows:
                r[a], r[b] = r[b], r[a]
                for k in CORNERS:
                    _recompute_ratio(head, r, k)
        elif op == "swap_rows":
            ra, rb = _row(rows, e["a"]), _row(rows, e["b"])
            ra[1:], rb[1:] = rb[1:], ra[1:]
        elif op == "scale":
            r = _row(rows, e["row"])
            for name in e["columns"]:
                c = _col(head, name)
                r[c] = _fmt_like(r[c], float(r[c]) * e["factor"])
            if e.get("ratio", "recompute") == "recompute":
                for k in CORNERS:
                    _recompute_ratio(head, r, k)
        elif op == "set":
            _row(rows, e["row"])[_col(head, e["column"])] = str(e["value"])
        elif op == "drop_row":
            rows.remove(_row(rows, e["row"]))
        else:
            raise ValueError(f"unknown op {op!r}")
        text = emit_table(text, head, rows)
    return text


def _cases():
    out = [(p.stem, yaml.safe_load(p.read_text())) for p in sorted(CASES.glob("*.yaml"))]
    assert out, f"no cases in {CASES}"
    return out


# ----------------------------------------------------------------------------- tests
@pytest.mark.parametrize("cell", cells.names())
def test_report_agrees_with_bench(cell, measured):
    rep = paths.report(cell)
    assert rep.exists(), f"{rep} missing: run `python -m viafinger report`"
    problems = check(cell, rep.read_text(), measured[cell])
    assert problems == [], "\n".join(problems)


@pytest.mark.parametrize("cell", cells.names())
def test_bench_reads_the_kit_cell(cell, measured):
    """The bench's kit netlist is the kit cell: its FETs equal the kit's own libs.ref netlist."""
    cd = cells.get(cell)
    ports, text = bench.read_sub(kit.path("sc_spice"), cd.kit_equivalent)
    w = {"nfet": 0.0, "pfet": 0.0}
    for ln in text.splitlines():
        m = re.search(r"(nfet|pfet)\S*\s.*\bw=([0-9.eE+-]+)(u?)", ln)
        if m:                                    # the kit writes w=650000u (x 1e-6 um)
            w[m.group(1)] += float(m.group(2)) * (1e-6 if m.group(3) else 1.0)
    ref = {k: round(v, 6) for k, v in w.items()}
    assert ref["nfet"] > 0 and ref["pfet"] > 0, ref
    for k in CORNERS:
        assert measured[cell]["corners"][k]["kit"]["fets"] == ref, (k, ref)
    assert set(cd.pins) <= set(ports)


@pytest.mark.parametrize("name,case", _cases(), ids=lambda v: v if isinstance(v, str) else "")
def test_report_cases(name, case, measured):
    cell = case.get("cell", "viafinger_hd__inv_1")
    text = paths.report(cell).read_text()
    bad = mutate(text, case)
    assert bad != text, f"case {name} changed nothing"
    problems = check(cell, bad, measured[cell])
    if case["expect"] == "fail":
        assert problems, f"case {name}: the mutated report passed"
        if "must_mention" in case:
            assert any(case["must_mention"] in p for p in problems), problems
    else:
        assert problems == [], "\n".join(problems)


def test_bad_input_writes_nothing(monkeypatch, tmp_path):
    """Unknown cell, or a cell whose inputs are missing: a clear error, nothing written."""
    from viafinger.errors import BadInput, ViafingerError
    from viafinger.views import report
    before = {p: p.stat().st_mtime_ns for p in paths.REPORTS.rglob("*")}
    with pytest.raises(BadInput, match="unknown cell"):
        report.write_reports(["viafinger_hd__nope_1"])
    monkeypatch.setattr(paths, "BUILD", tmp_path / "empty_build")
    with pytest.raises(ViafingerError, match="missing.*nothing was written"):
        report.write_reports(cells.names())
    assert {p: p.stat().st_mtime_ns for p in paths.REPORTS.rglob("*")} == before
    assert not (tmp_path / "empty_build").exists()
