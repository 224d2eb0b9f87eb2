"""Each committed report page records the key of the inputs it was made from
(viafinger/pagekeys.py; viafinger.views.report.inputs_key), and `make lib`'s report step writes
again only the pages whose key changed (the folding page's step: tests/test_folding.py).

* The check CI runs: every cell's key, computed from the GDS and netlists make test has just
  built, equals the key its page records (and the folding page's likewise).
* Cases: one capacitor of a rebuilt netlist edited under the unchanged committed page is
  stale; so is a page whose inputs line is missing, doubled or another cell's.  Each input
  alone changes the key: a netlist, the GDS (one shape moved; the same layout written again
  keys alike), the models, a source file, the sweep file, the kit's GDS, the CellDef; a
  missing netlist or GDS is an error, never a key.
* The step (report.write_changed) on copies of the committed pages: as committed, nothing is
  simulated or written; with inv_1's recorded key edited, inv_1 alone is written again, and
  its page and picture come back equal to the committed ones, byte for byte; a missing
  picture brings its cell back; FULL writes every page.
"""
from __future__ import annotations

import dataclasses
import re
import shutil
from pathlib import Path

import pytest

from viafinger import build, cells, kit, pagekeys, paths
from viafinger.char import compare, folding, inputs
from viafinger.errors import ViafingerError
from viafinger.views import report

CELL = "viafinger_hd__inv_1"


@pytest.fixture(scope="module")
def keys():
    return {n: report.inputs_key(n) for n in cells.names()}


def _stale(keys: dict[str, str]) -> list[str]:
    out = []
    for n, k in sorted(keys.items()):
        rec = pagekeys.recorded(paths.report(n).read_text())
        if rec != k:
            out.append(f"{n}: the page records inputs {rec}, they are {k} now")
    return out


def test_committed_reports_record_the_inputs_of_today(keys):
    """The hash check: a committed page made from other netlists, GDS, models or code fails."""
    bad = _stale(keys)
    assert bad == [], "run `python -m viafinger report` (make lib):\n" + "\n".join(bad)


def test_committed_folding_records_the_inputs_of_today():
    rec, now = pagekeys.recorded(folding.REPORT.read_text()), folding.inputs_key()
    assert rec == now, f"{folding.REPORT} records inputs {rec}, they are {now} now: run `make folding`"


def test_recorded_reads_exactly_one_line(keys):
    text = paths.report(CELL).read_text()
    line = pagekeys.line(keys[CELL])
    assert pagekeys.recorded(text) == keys[CELL]
    assert pagekeys.recorded(text.replace(line + "\n", "")) is None
    assert pagekeys.recorded(text + line + "\n") is None
    assert pagekeys.recorded(text.replace(line, line.replace(keys[CELL], "not-a-hex-key-00"))) is None


def _edited_netlist(tmp_path: Path, name: str, k: str = "tt") -> Path:
    """The rebuilt netlist of `name` with its first capacitor one part in a thousand larger."""
    text = paths.extracted(name, k).read_text()
    m = re.search(r"(?m)^(C\S+ \S+ \S+ )([0-9.eE+-]+)(f?)", text)
    assert m, "no capacitor in the netlist"
    out = tmp_path / f"{name}.spice"
    out.write_text(text[:m.start(2)] + f"{float(m.group(2)) * 1.001:.6g}" + text[m.end(2):])
    assert out.read_text() != text
    return out


def test_one_capacitor_edited_is_stale(tmp_path, monkeypatch, keys):
    """A rebuilt netlist whose cell changed under the unchanged committed page: that cell's
    page is stale, every other still passes."""
    edited = _edited_netlist(tmp_path, CELL)
    real = paths.extracted
    monkeypatch.setattr(paths, "extracted", lambda n, k: edited if (n, k) == (CELL, "tt") else real(n, k))
    now = {n: report.inputs_key(n) for n in cells.names()}
    assert [b.split(":")[0] for b in _stale(now)] == [CELL]


def test_missing_or_foreign_line_is_stale(keys, monkeypatch, tmp_path):
    monkeypatch.setattr(paths, "REPORTS", tmp_path)
    other = next(n for n in cells.names() if n != CELL)
    for n in cells.names():
        text = (paths.REPO / "reports" / f"{n}.md").read_text()
        if n == CELL:
            text = text.replace(pagekeys.line(keys[CELL]), pagekeys.line(keys[other]))
        (tmp_path / f"{n}.md").write_text(text)
    assert [b.split(":")[0] for b in _stale(keys)] == [CELL]
    (tmp_path / f"{CELL}.md").write_text(paths.report(CELL).read_text().replace(pagekeys.line(keys[other]), ""))
    assert [b.split(":")[0] for b in _stale(keys)] == [CELL]
    assert "records inputs None" in _stale(keys)[0]


def test_each_input_changes_the_key(tmp_path, monkeypatch, keys):
    k0 = keys[CELL]
    # the GDS: written again (other time stamps) keys alike; one shape moved does not
    again = build.build_cell(CELL, tmp_path / "again.gds")
    assert again.read_bytes() != paths.gds(CELL).read_bytes()
    real_gds = paths.gds
    monkeypatch.setattr(paths, "gds", lambda n: again if n == CELL else real_gds(n))
    assert report.inputs_key(CELL) == k0
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(again))
    c = ly.cell(CELL)
    li = next(i for i in ly.layer_indexes() if not c.shapes(i).is_empty())
    s = next(iter(c.shapes(li).each()))
    s.transform(db.Trans(db.Vector(0, 5)))
    moved = tmp_path / "moved.gds"
    ly.write(str(moved))
    monkeypatch.setattr(paths, "gds", lambda n: moved if n == CELL else real_gds(n))
    assert report.inputs_key(CELL) != k0
    monkeypatch.undo()
    # the models of one corner
    real_models = inputs.models_digest
    monkeypatch.setattr(inputs, "models_digest", lambda k: real_models(k) + ("x" if k == "ss" else ""))
    assert report.inputs_key(CELL) != k0
    monkeypatch.undo()
    # the sources: test_each_source_changes_the_key
    # the kit's GDS, one byte
    kg = tmp_path / "kit.gds"
    data = bytearray(kit.path("sc_gds").read_bytes())
    data[len(data) // 2] ^= 1
    kg.write_bytes(bytes(data))
    real_path = kit.path
    monkeypatch.setattr(kit, "path", lambda key: kg if key == "sc_gds" else real_path(key))
    assert report.inputs_key(CELL) != k0
    monkeypatch.undo()
    # the CellDef
    cd = cells.get(CELL)
    monkeypatch.setitem(cells.REGISTRY, CELL, dataclasses.replace(cd, kit_equivalent="sky130_fd_sc_hd__inv_2"))
    assert report.inputs_key(CELL) != k0
    monkeypatch.undo()
    # the sweep file of a cell that has one
    swept = next(n for n in cells.names() if report.sweep_path(n).exists())
    sw = tmp_path / "sweep" / report.sweep_path(swept).name
    sw.parent.mkdir()
    sw.write_text(report.sweep_path(swept).read_text().replace(" ", "  ", 1))
    real_sweep = report.sweep_path
    monkeypatch.setattr(report, "sweep_path", lambda n: sw if n == swept else real_sweep(n))
    assert report.inputs_key(swept) != keys[swept]
    monkeypatch.undo()
    assert report.inputs_key(CELL) == k0


def test_each_source_changes_the_key(tmp_path, monkeypatch, keys):
    """Every file of SOURCES: a copy under the same name in a copy of the package, one line
    more, changes the key (the names are counted from the package)."""
    pkg = tmp_path / "viafinger"
    for f in report.SOURCES:
        (pkg / f.relative_to(report.PKG)).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(f, pkg / f.relative_to(report.PKG))
    copies = tuple(pkg / f.relative_to(report.PKG) for f in report.SOURCES)
    monkeypatch.setattr(report, "PKG", pkg)
    monkeypatch.setattr(report, "SOURCES", copies)
    assert report.inputs_key(CELL) == keys[CELL]
    for f in copies:
        text = f.read_text()
        f.write_text(text + "\n# one line more\n")
        assert report.inputs_key(CELL) != keys[CELL], f.name
        f.write_text(text)
    assert report.inputs_key(CELL) == keys[CELL]


def test_missing_input_is_an_error(tmp_path, monkeypatch):
    real = paths.extracted
    monkeypatch.setattr(paths, "extracted", lambda n, k: tmp_path / "none.spice" if k == "ss" else real(n, k))
    with pytest.raises(ViafingerError, match="missing"):
        report.inputs_key(CELL)
    monkeypatch.undo()
    monkeypatch.setattr(paths, "gds", lambda n: tmp_path / "none.gds")
    with pytest.raises(ViafingerError, match="missing"):
        report.inputs_key(CELL)


def _copies(tmp_path: Path, monkeypatch) -> dict[Path, bytes]:
    """The committed reports/ copied to tmp_path, paths.REPORTS pointed at it: {file: bytes}."""
    dst = tmp_path / "reports"
    shutil.copytree(paths.REPORTS, dst)
    monkeypatch.setattr(paths, "REPORTS", dst)
    return {p: p.read_bytes() for p in dst.rglob("*") if p.is_file()}


def test_write_changed_selects_the_changed_pages(tmp_path, monkeypatch, keys):
    """On copies: as committed nothing is simulated or written; a page's key edited or its
    picture missing brings that cell alone back; full brings every cell."""
    before = _copies(tmp_path, monkeypatch)
    ran: list[str] = []
    monkeypatch.setattr(compare, "compare", lambda *a, **k: pytest.fail("simulated with nothing changed"))
    monkeypatch.setattr(report, "write_report", lambda c: ran.append(c) or paths.report(c))
    said: list[str] = []
    assert report.write_changed(log=said.append) == [] and ran == []
    assert "current" in said[-1]
    assert {p: p.read_bytes() for p in before} == before
    page = paths.report(CELL)
    page.write_text(page.read_text().replace(pagekeys.line(keys[CELL]), pagekeys.line("0" * pagekeys.KEY_LEN)))
    assert report.changed_cells() == [CELL]
    assert report.write_changed(log=said.append) == [page] and ran == [CELL]
    page.write_bytes(before[page])
    other = next(n for n in cells.names() if n != CELL)
    (paths.REPORTS / "img" / f"{other}.png").unlink()
    assert report.changed_cells() == [other]
    ran.clear()
    report.write_changed(full=True, log=said.append)
    assert ran == cells.names() and "FULL" in said[-1]


def test_make_lib_rewrites_only_the_changed_page(tmp_path, monkeypatch, keys):
    """`make lib`'s report step end to end on copies: inv_1's recorded key edited, inv_1 alone
    is compared, signed off and drawn again, and every file comes back equal to the committed
    one, byte for byte."""
    before = _copies(tmp_path, monkeypatch)
    page = paths.report(CELL)
    page.write_text(page.read_text().replace(pagekeys.line(keys[CELL]), pagekeys.line("0" * pagekeys.KEY_LEN)))
    compared: list[str] = []
    real = compare.compare
    monkeypatch.setattr(compare, "compare", lambda c, *a, **k: compared.append(c) or real(c, *a, **k))
    said: list[str] = []
    assert report.write_changed(log=said.append) == [page]
    assert compared == [CELL] and CELL in said[-1]
    changed = [p.name for p, b in before.items() if p.read_bytes() != b]
    assert changed == [], changed
