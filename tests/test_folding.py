"""Folding and drain capacitance (viafinger/char/folding.py, reports/folding.md): the gates.

One W of nfet_01v8 and pfet_01v8_hvt as 1..6 fingers, measured once for the module:

* layout: the drain's AD and PD that KLayout finds in the GDS by connectivity (diff minus
  poly, joined through licon/li1/mcon/met1 to the met1 label D) equal Magic's (the sums
  over the device terminals on D) within LAYOUT_TOL; the drain columns KLayout finds are
  the PCell's odd columns (even nf: nf/2, all inner; odd nf: one more, at the end); every
  finger extracts as the plain device of the spec's template;
* second method: the small-signal C averaged over the drain bias (.ac, its own deck and
  meas lines) equals the step's Q / dV within SECOND_TOL;
* the page: every figure of the committed reports/folding.md equals the measurement to
  its printed digits, the rows in nf order under the right kind; and the committed page
  and plot equal what the generator writes now, byte for byte (its inputs line, the key of
  today's inputs, included);
* make lib's folding step (folding.run) on copies of the page and plot: as committed it
  measures nothing and writes nothing; with the recorded key edited, or the plot missing,
  it measures once and writes the committed files again, byte for byte; full measures;
  each input changes the key (a test cell's GDS, the models, a source file), the same
  test cells drawn again key alike;
* tests/cases/folding/*.yaml: values just past each limit on each side fail, just inside
  pass; edits of the page (a figure doubled, one digit off, nfet and pfet traded, rows
  nf 2 and 3 traded, a wrong column count, a claim ratio doubled) fail.
"""
from __future__ import annotations

import copy
import re

import pytest

import casekit

from viafinger import paths, spec
from viafinger.char import folding

LAYOUT_TOL = 0.02
SECOND_TOL = 0.05


@pytest.fixture(scope="module")
def data():
    """The measurement, once for the module (make test hands a whole file to one worker)."""
    return folding.measure()


def _rel(a: float, b: float) -> float:
    return abs(a - b) / abs(b)


# ----------------------------------------------------------------------------- checks
def layout_problems(d) -> list[str]:
    bad = []
    for kind, rows in d.items():
        for r in rows:
            for fig, m, k in (("AD", r.ad, r.kl_ad), ("PD", r.pd, r.kl_pd)):
                if _rel(m, k) > LAYOUT_TOL:
                    bad.append(f"{kind} nf {r.nf} {fig}: Magic {m:.4f}, KLayout {k:.4f} "
                               f"({_rel(m, k) * 100:.2f} % > {LAYOUT_TOL * 100:g} %)")
    return bad


def second_problems(d) -> list[str]:
    bad = []
    for kind, rows in d.items():
        for r in rows:
            if _rel(r.c_ac, r.c_step) > SECOND_TOL:
                bad.append(f"{kind} nf {r.nf}: .ac {r.c_ac:.4f} fF, step {r.c_step:.4f} fF "
                           f"({_rel(r.c_ac, r.c_step) * 100:.2f} % > {SECOND_TOL * 100:g} %)")
    return bad


def _split(line: str) -> list[str]:
    return [c.strip() for c in line.strip().strip("|").split("|")]


def page_tables(text: str) -> dict[str, dict]:
    """The two kinds' tables (under '## <kind>: ...') and the claim table (headed 'kind'):
    {key: {"head": [...], "rows": [[...]], "lines": (first row line, end)}}."""
    lines = text.splitlines()
    out, key = {}, None
    i = 0
    while i < len(lines):
        m = re.match(r"## (\w+): ", lines[i])
        if m:
            key = m.group(1)
        if lines[i].startswith("|") and i + 1 < len(lines) and lines[i + 1].startswith("|---"):
            head = _split(lines[i])
            j = i + 2
            while j < len(lines) and lines[j].startswith("|"):
                j += 1
            k = "claim" if head[0] == "kind" else key
            assert k not in out, f"two tables for {k}"
            out[k] = {"head": head, "rows": [_split(x) for x in lines[i + 2:j]], "lines": (i + 2, j)}
            i = j
            continue
        i += 1
    return out


def _num_ok(cell: str, value: float) -> bool:
    """`cell` is `value` printed to its digits (within half a unit of the last one)."""
    if not re.fullmatch(r"-?\d+(\.\d+)?", cell):
        return False
    digits = len(cell.split(".")[1]) if "." in cell else 0
    return abs(float(cell) - value) <= 0.5 * 10 ** -digits + 1e-12


def report_problems(text: str, d) -> list[str]:
    """Every figure of the page against the measurement `d`."""
    T = page_tables(text)
    bad = []
    head = ["nf", "W/finger (um)", "drain columns", "AD (um^2)", "PD (um)", "KLayout AD / PD",
            "Magic C on D (fF)", "ngspice C step (fF)", "ngspice C second method (fF)", "C / C(nf=1)"]
    for kind in ("nfet", "pfet"):
        if kind not in T:
            bad.append(f"no table under '## {kind}: ...'")
            continue
        t, rows = T[kind], d[kind]
        if t["head"] != head:
            bad.append(f"{kind}: header {t['head']}")
            continue
        nfs = [c[0] for c in t["rows"]]
        if nfs != [str(r.nf) for r in rows]:
            bad.append(f"{kind}: nf column {nfs}, want {[r.nf for r in rows]}")
        c1 = rows[0].c_step
        for cells, r in zip(t["rows"], rows):
            where = f"{kind} nf {r.nf}"
            want = {"W/finger (um)": r.w, "AD (um^2)": r.ad, "PD (um)": r.pd,
                    "Magic C on D (fF)": r.c_magic, "ngspice C step (fF)": r.c_step,
                    "ngspice C second method (fF)": r.c_ac, "C / C(nf=1)": r.c_step / c1}
            cell = dict(zip(head, cells))
            for col, v in want.items():
                if not _num_ok(cell[col], v):
                    bad.append(f"{where} {col}: page {cell[col]}, measured {v:.5f}")
            kl = [x.strip() for x in cell["KLayout AD / PD"].split("/")]
            if len(kl) != 2 or not (_num_ok(kl[0], r.kl_ad) and _num_ok(kl[1], r.kl_pd)):
                bad.append(f"{where} KLayout AD / PD: page {cell['KLayout AD / PD']}, "
                           f"measured {r.kl_ad:.5f} / {r.kl_pd:.5f}")
            m = re.fullmatch(r"(\d+) \((?:(\d+) inner)?(?:, )?(?:(\d+) end)?\)", cell["drain columns"])
            got = (int(m.group(1)), int(m.group(2) or 0), int(m.group(3) or 0)) if m else None
            if got != (r.drains, r.inner, r.drains - r.inner):
                bad.append(f"{where} drain columns: page {cell['drain columns']!r}, layout "
                           f"{r.drains} ({r.inner} inner, {r.drains - r.inner} end)")
    claim = T.get("claim")
    pairs = {"C(2)/C(1)": (2, 1), "C(2)/C(3)": (2, 3), "C(4)/C(3)": (4, 3), "C(4)/C(5)": (4, 5),
             "C(6)/C(5)": (6, 5)}
    if claim is None or [c[0] for c in claim["rows"]] != ["nfet", "pfet"]:
        bad.append("the claim table (headed 'kind') with rows nfet, pfet is missing")
    else:
        for cells in claim["rows"]:
            kind = cells[0]
            cell = dict(zip(claim["head"], cells))
            c = {r.nf: r.c_step for r in d[kind]}
            a = {r.nf: r.ad for r in d[kind]}
            want = {"AD(2)/AD(1)": a[2] / a[1], **{k: c[x] / c[y] for k, (x, y) in pairs.items()}}
            for col, v in want.items():
                if col not in cell or not _num_ok(cell[col], v):
                    bad.append(f"claim {kind} {col}: page {cell.get(col)}, measured {v:.5f}")
    return bad


# ----------------------------------------------------------------------------- tests
def test_layout_agrees_with_magic(data):
    assert layout_problems(data) == []


def test_drain_columns_and_devices(data):
    """KLayout's drain columns are the PCell's odd columns; every finger a plain device."""
    T = spec.spec()["template"]
    for kind, rows in data.items():
        assert [r.nf for r in rows] == list(folding.NF)
        for r in rows:
            assert (r.drains, r.inner) == ((r.nf + 1) // 2, r.nf // 2), (kind, r)
            assert r.model == T[kind], (kind, r.nf, r.model)
            assert abs(r.w * r.nf - folding.W_TOTAL) < 1e-9


def test_second_method_agrees_with_step(data):
    assert second_problems(data) == []


def test_report_figures(data):
    assert report_problems(folding.REPORT.read_text(), data) == []


def readme_problems(text: str, d) -> list[str]:
    """The README's drain-C table (step C, 3 decimals, and C / C(nf=1)) against the measurement."""
    sect = text[text.index("## Folding and drain capacitance"):]
    problems = []
    for kind, rows in d.items():
        line = next((ln for ln in sect.splitlines() if ln.startswith(f"| {kind} |")), None)
        if line is None:
            problems.append(f"README: no {kind} row")
            continue
        cells = _split(line)[1:]
        c1 = rows[0].c_step
        want = [f"{r.c_step:.3f}" + ("" if r.nf == 1 else f" ({r.c_step / c1:.3f})") for r in rows]
        if cells != want:
            problems.append(f"README {kind}: {cells} != {want}")
    return problems


def test_readme_figures(data):
    """The README's drain-C table equals the measurement; a figure doubled or the kinds'
    rows traded there fail."""
    text = (paths.REPO / "README.md").read_text()
    assert readme_problems(text, data) == []
    n = next(ln for ln in text.splitlines() if ln.startswith("| nfet |"))
    p = next(ln for ln in text.splitlines() if ln.startswith("| pfet |"))
    first = _split(n)[1]
    doubled = text.replace(n, n.replace(f"| {first} |", f"| {float(first) * 2:.3f} |", 1))
    assert readme_problems(doubled, data)
    traded = "| nfet |" + p[len("| pfet |"):], "| pfet |" + n[len("| nfet |"):]
    assert readme_problems(text.replace(n, "@@").replace(p, traded[1]).replace("@@", traded[0]), data)


def test_report_and_plot_are_current(data, tmp_path):
    md, svg = folding.write(data, tmp_path / "folding.md", tmp_path / "folding.svg")
    assert md.read_bytes() == folding.REPORT.read_bytes(), \
        f"{folding.REPORT} is stale: run `make folding`"
    assert svg.read_bytes() == folding.PLOT.read_bytes(), f"{folding.PLOT} is stale: run `make folding`"


def test_make_lib_folding_step(data, tmp_path, monkeypatch):
    from viafinger import pagekeys
    md, svg = tmp_path / "folding.md", tmp_path / "folding.svg"
    md.write_bytes(folding.REPORT.read_bytes())
    svg.write_bytes(folding.PLOT.read_bytes())
    committed = {md: md.read_bytes(), svg: svg.read_bytes()}
    monkeypatch.setattr(folding, "REPORT", md)
    monkeypatch.setattr(folding, "PLOT", svg)
    runs: list[int] = []
    monkeypatch.setattr(folding, "measure", lambda: runs.append(1) or data)
    said: list[str] = []
    assert folding.run(log=said.append) == [] and runs == [] and "current" in said[-1]
    assert {p: p.read_bytes() for p in committed} == committed
    key = pagekeys.recorded(md.read_text())
    md.write_text(md.read_text().replace(pagekeys.line(key), pagekeys.line("0" * pagekeys.KEY_LEN)))
    assert folding.run(log=said.append) == [md, svg] and runs == [1]
    assert {p: p.read_bytes() for p in committed} == committed
    svg.unlink()
    assert folding.run(log=said.append) == [md, svg] and runs == [1, 1]
    assert {p: p.read_bytes() for p in committed} == committed
    assert folding.run(full=True, log=said.append) == [md, svg] and runs == [1, 1, 1]


def test_each_folding_input_changes_the_key(tmp_path, monkeypatch):
    from viafinger.char import inputs
    k0 = folding.inputs_key()
    assert folding.inputs_key() == k0                  # drawn again: other time stamps, one key
    monkeypatch.setattr(inputs, "models_digest", lambda k, real=inputs.models_digest: real(k) + "x")
    assert folding.inputs_key() != k0
    monkeypatch.undo()
    pkg = tmp_path / "viafinger"                     # the sources copied under their names
    copies = tuple(pkg / f.relative_to(folding.PKG) for f in folding.SOURCES)
    for f, c in zip(folding.SOURCES, copies):
        c.parent.mkdir(parents=True, exist_ok=True)
        c.write_bytes(f.read_bytes())
    monkeypatch.setattr(folding, "PKG", pkg)
    monkeypatch.setattr(folding, "SOURCES", copies)
    assert folding.inputs_key() == k0
    for c in copies:
        text = c.read_text()
        c.write_text(text + "\n# one line more\n")
        assert folding.inputs_key() != k0, c.name
        c.write_text(text)
    monkeypatch.undo()
    real = folding.draw

    def moved(kind, nf, run):                          # one diff shape of nfet nf 3 moved 0.005 um
        name, gds = real(kind, nf, run)
        if (kind, nf) == ("nfet", 3):
            import klayout.db as db
            ly = db.Layout()
            ly.read(str(gds))
            c = ly.cell(name)
            s = next(iter(c.shapes(ly.find_layer(*folding.tech.LAYERS["diff"])).each()))
            s.transform(db.Trans(db.Vector(int(round(0.005 / ly.dbu)), 0)))
            ly.write(str(gds))
        return name, gds
    monkeypatch.setattr(folding, "draw", moved)
    assert folding.inputs_key() != k0


# ----------------------------------------------------------------------------- cases
def _edit_page(text: str, e: dict) -> str:
    lines = text.splitlines()
    T = page_tables(text)
    t = T["claim" if e.get("table") == "claim" else e.get("kind", "nfet")]
    first, end = t["lines"]
    join = lambda cells: "| " + " | ".join(cells) + " |"           # noqa: E731

    def row_at(key) -> int:
        col0 = [r[0] for r in t["rows"]]
        return first + col0.index(str(key))

    op = e["op"]
    if op in ("scale", "offset", "set"):
        i = row_at(e["kind"] if e.get("table") == "claim" else e["nf"])
        cells = _split(lines[i])
        k = t["head"].index(e["column"])
        if op == "set":
            cells[k] = e["text"]
        else:
            v = float(cells[k])
            digits = len(cells[k].split(".")[1]) if "." in cells[k] else 0
            v = v * e["factor"] if op == "scale" else v + e["delta"]
            cells[k] = f"{v:.{digits}f}"
        lines[i] = join(cells)
    elif op == "swap_rows":
        i, j = row_at(e["a"]), row_at(e["b"])
        a, b = _split(lines[i]), _split(lines[j])
        if e.get("keep_nf"):
            a[0], b[0] = b[0], a[0]
        lines[i], lines[j] = join(b), join(a)
    elif op == "swap_kinds":
        (n0, n1), (p0, p1) = T["nfet"]["lines"], T["pfet"]["lines"]
        nrows, prows = lines[n0:n1], lines[p0:p1]
        lines[p0:p1] = nrows
        lines[n0:n1] = prows
    else:
        raise ValueError(f"unknown op {op!r}")
    return "\n".join(lines) + "\n"


def _apply(case: dict, data) -> list[str]:
    d = copy.deepcopy(data)
    if case["check"] == "report":
        text = folding.REPORT.read_text()
        for e in case["edits"]:
            text = _edit_page(text, e)
        return report_problems(text, d)
    r = next(r for r in d[case["kind"]] if r.nf == case["nf"])
    if case["check"] == "layout":
        if case["figure"] == "ad":
            r.ad = r.kl_ad * case["ratio"]
        else:
            r.pd = r.kl_pd * case["ratio"]
        return layout_problems(d)
    if case["check"] == "second":
        r.c_ac = r.c_step * case["ratio"]
        return second_problems(d)
    raise ValueError(f"unknown check {case['check']!r}")


def _cases():
    return casekit.load("folding")


@pytest.mark.parametrize("name,case", _cases(), ids=[n for n, _ in _cases()])
def test_folding_cases(name, case, data):
    bad = _apply(case, data)
    casekit.judge(name, case, bad)
