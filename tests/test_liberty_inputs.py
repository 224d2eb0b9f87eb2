"""Each committed Liberty records, per cell, the key of the inputs its tables were made from
(viafinger/char/inputs.py), and `make lib` characterizes only the cells whose inputs changed.

* The check CI runs: every cell's key, computed from the netlists `make test` has just
  extracted from source, equals the key its Liberty records at every corner.
* Cases: one capacitor of a rebuilt netlist edited under the unchanged committed Liberty is
  stale; so is a cell whose Liberty records no key, or another cell's. Each of the key's
  inputs alone changes it: a netlist, the models, a source file, the library values, the
  cell's function; a missing netlist is an error, never a key.
* changed_cells() picks exactly the cells whose key differs, all of them when a corner's
  Liberty is missing or its head differs; splice_library() keeps every other cell's block as
  committed and refuses a cell it has no block for.
"""
from __future__ import annotations

import re

import pytest

from viafinger import cells, paths
from viafinger.char import characterize as ch
from viafinger.char import inputs
from viafinger.errors import BadInput, ViafingerError
from viafinger.spec import corner, corner_keys
from viafinger.views import liberty as vlib

CELL = "viafinger_hd__inv_1"


def _text(k: str) -> str:
    return paths.liberty(corner(k)["name"]).read_text()


@pytest.fixture(scope="module")
def keys():
    return {n: inputs.cell_key(n) for n in cells.names()}


@pytest.mark.parametrize("corner_key", corner_keys())
def test_committed_liberty_records_the_inputs_of_today(corner_key, keys):
    """The hash check: a committed Liberty made from other netlists, models or code fails."""
    bad = inputs.stale(_text(corner_key), keys)
    assert bad == [], "run make lib:\n" + "\n".join(bad)
    assert set(inputs.recorded(_text(corner_key))) == set(cells.names())


def _edited_netlist(tmp_path, name: str) -> "Path":
    """The rebuilt tt netlist of `name` with its first capacitor's value one part in a
    thousand larger."""
    text = paths.extracted(name, "tt").read_text()
    m = re.search(r"(?m)^(C\S+ \S+ \S+ )([0-9.eE+-]+)(f?)", text)
    assert m, "no capacitor in the netlist"
    v = float(m.group(2)) * 1.001
    out = tmp_path / f"{name}.spice"
    out.write_text(text[:m.start(2)] + f"{v:.6g}" + text[m.end(2):])
    assert out.read_text() != text
    return out


def test_one_capacitor_edited_is_stale(tmp_path, keys):
    """A rebuilt netlist whose cell changed (one capacitor value) under the unchanged committed
    Liberty: the check fails, naming the cell; every other cell still passes."""
    edited = inputs.cell_key(CELL, {"tt": _edited_netlist(tmp_path, CELL)})
    assert edited != keys[CELL]
    bad = inputs.stale(_text("tt"), keys | {CELL: edited})
    assert len(bad) == 1 and bad[0].startswith(CELL), bad


def test_missing_or_foreign_key_is_stale(keys):
    text = _text("tt")
    rec = inputs.recorded(text)
    other = next(n for n in cells.names() if n != CELL)
    swapped = text.replace(f"inputs {rec[CELL]}", f"inputs {rec[other]}")
    assert [b.split(":")[0] for b in inputs.stale(swapped, keys)] == [CELL]
    dropped = text.replace(f"; inputs {rec[CELL]}", "")
    assert [b.split(":")[0] for b in inputs.stale(dropped, keys)] == [CELL]
    assert "no inputs key" in inputs.stale(dropped, keys)[0]


def test_each_input_changes_the_key(tmp_path, monkeypatch, keys):
    k0 = keys[CELL]
    # the bytes of one model file of one corner: a copy stands in its place (same name), then
    # one byte of the copy changes in place
    from viafinger.char import models
    real_sources = models.model_sources
    src = real_sources("ff")
    first = src["includes"][0]
    copy = tmp_path / "models" / first.name
    copy.parent.mkdir()
    copy.write_bytes(first.read_bytes())
    monkeypatch.setattr(models, "model_sources", lambda k: dict(real_sources(k), includes=[copy] + list(
        real_sources(k)["includes"][1:])) if k == "ff" else real_sources(k))
    k_copy = inputs.cell_key(CELL)
    data = bytearray(copy.read_bytes())
    data[-2] = ord("x") if data[-2] != ord("x") else ord("y")
    copy.write_bytes(bytes(data))
    assert inputs.cell_key(CELL) != k_copy
    monkeypatch.undo()
    # area (the outline), drive and footprint
    import dataclasses
    real_area = ch.cell_area
    monkeypatch.setattr(ch, "cell_area", lambda n: (lambda a: (a[0] + 0.0001, a[1]))(real_area(n)))
    assert inputs.cell_key(CELL) != k0
    monkeypatch.undo()
    fp = cells.get(CELL).footprint
    monkeypatch.setattr(cells, "footprint", lambda name, drive=None: fp)      # the drive alone
    monkeypatch.setitem(cells.REGISTRY, CELL, dataclasses.replace(cells.get(CELL), drive=2))
    assert cells.get(CELL).footprint == fp
    assert inputs.cell_key(CELL) != k0
    monkeypatch.undo()
    monkeypatch.setattr(cells, "footprint", lambda name, drive=None: "viafinger_hd__inv_other")
    assert cells.get(CELL).footprint != fp and cells.get(CELL).drive == 1
    assert inputs.cell_key(CELL) != k0
    monkeypatch.undo()
    # a source file of the characterizer
    src = tmp_path / "wave.py"
    src.write_text(inputs.SOURCES[2].read_text() + "\n# one line more\n")
    monkeypatch.setattr(inputs, "SOURCES", inputs.SOURCES[:2] + (src,) + inputs.SOURCES[3:])
    assert inputs.cell_key(CELL) != k0
    monkeypatch.undo()
    # the library values
    vals = tmp_path / "library.yaml"
    vals.write_text(inputs.LIBRARY_VALUES.read_text().replace("0.0001", "0.0002", 1))
    assert vals.read_text() != inputs.LIBRARY_VALUES.read_text()
    monkeypatch.setattr(inputs, "LIBRARY_VALUES", vals)
    assert inputs.cell_key(CELL) != k0
    monkeypatch.undo()
    # the cell's function
    import dataclasses
    cd = cells.get(CELL)
    monkeypatch.setitem(cells.REGISTRY, CELL, dataclasses.replace(cd, outputs={"Y": "A"}))
    assert inputs.cell_key(CELL) != k0
    monkeypatch.undo()
    assert inputs.cell_key(CELL) == k0


def test_missing_netlist_is_an_error(tmp_path):
    with pytest.raises(ViafingerError, match="missing"):
        inputs.cell_key(CELL, {"ss": tmp_path / "none.spice"})


def test_changed_cells_picks_the_changed_ones(monkeypatch, keys):
    assert ch.changed_cells() == []
    real = inputs.cell_key
    monkeypatch.setattr(inputs, "cell_key", lambda n, nl=None: real(n, nl)[::-1] if n == CELL else real(n, nl))
    assert ch.changed_cells() == [CELL]
    monkeypatch.setattr(inputs, "cell_key", lambda n, nl=None: "0" * inputs.KEY_LEN)
    assert ch.changed_cells() == sorted(cells.names())


def test_changed_cells_one_corner_alone(monkeypatch, tmp_path, keys):
    """Copies of the three committed Liberty files where only ss records another key for one
    cell (or a garbled one: not hex): that cell alone is picked; the copies as committed: none."""
    committed = {k: _text(k) for k in corner_keys()}           # read before paths.liberty is patched
    rec = inputs.recorded(committed["ss"])
    for k in corner_keys():
        name = corner(k)["name"]
        (tmp_path / f"{name}.lib").write_text(committed[k])
    monkeypatch.setattr(paths, "liberty", lambda name: tmp_path / f"{name}.lib")
    assert ch.changed_cells() == []
    ss = tmp_path / f"{corner('ss')['name']}.lib"
    for other in ("f" * inputs.KEY_LEN, "not-a-hex-key-00"):
        ss.write_text(committed["ss"].replace(f"inputs {rec[CELL]}", f"inputs {other}"))
        assert f"inputs {other}" in ss.read_text()
        assert ch.changed_cells() == [CELL], other
        assert [b.split(":")[0] for b in inputs.stale(ss.read_text(), keys)] == [CELL]


def test_changed_cells_all_when_head_or_file_differs(monkeypatch, tmp_path):
    monkeypatch.setattr(ch, "_settings_text", lambda k: "another characterizer")
    assert ch.changed_cells() == sorted(cells.names())
    monkeypatch.undo()
    monkeypatch.setattr(paths, "liberty", lambda name: tmp_path / f"{name}.lib")
    assert ch.changed_cells() == sorted(cells.names())


def test_splice_keeps_the_other_blocks():
    text = _text("tt")
    head, blocks, tail = vlib.split_library(text)
    fresh_head = head.replace('library ("viafinger_hd__', 'library ("viafinger_hd_fresh__', 1)
    assert fresh_head != head
    fresh = fresh_head + blocks[CELL].replace("cell_leakage_power", "cell_leakage_power ", 1) + tail
    out = ch.splice_library(text, fresh, cells.names())
    got_head, got, _ = vlib.split_library(out)
    assert got_head == fresh_head, "the splice keeps the fresh run's head"
    assert got[CELL] != blocks[CELL]
    assert {n: b for n, b in got.items() if n != CELL} == {n: b for n, b in blocks.items() if n != CELL}
    assert ch.splice_library(text, head + blocks[CELL] + tail, cells.names()) == text
    with pytest.raises(BadInput, match="nokit__inv_1"):
        ch.splice_library(text, fresh, cells.names() + ["nokit__inv_1"])


def test_make_lib_recharacterizes_only_the_changed_cell(monkeypatch, tmp_path):
    """`make lib`'s Liberty step on copies of the three committed files: as committed, nothing
    is simulated or written; with inv_1's recorded key edited in each, inv_1 alone is
    characterized again and every file comes back equal to the committed one, byte for byte
    (the other cells' blocks kept, inv_1's made again from its netlists)."""
    names = {k: corner(k)["name"] for k in corner_keys()}
    committed = {k: _text(k) for k in corner_keys()}           # read before paths.liberty is patched
    for k, n in names.items():
        (tmp_path / f"{n}.lib").write_text(committed[k])
    monkeypatch.setattr(paths, "liberty", lambda name: tmp_path / f"{name}.lib")
    said = []
    assert ch.characterize_changed(jobs=1, log=said.append) == []
    assert "current" in said[-1]
    rec = inputs.recorded(committed["tt"])[CELL]
    for k, n in names.items():
        (tmp_path / f"{n}.lib").write_text(committed[k].replace(f"inputs {rec}", "inputs " + "0" * inputs.KEY_LEN))
        assert (tmp_path / f"{n}.lib").read_text() != committed[k]
    outs = ch.characterize_changed(jobs=1, log=said.append)
    assert CELL in said[-1] and "kept" in said[-1], said
    assert sorted(outs) == sorted(tmp_path / f"{n}.lib" for n in names.values())
    for k, n in names.items():
        assert (tmp_path / f"{n}.lib").read_text() == committed[k], k


# ------------------------------------------------------------------ the simulator in the key
def test_ngspice_version_changes_the_key(monkeypatch, keys):
    """Another ngspice version line (an upgrade) moves every key."""
    assert "ngspice-" in inputs.ngspice_version()
    monkeypatch.setattr(inputs, "ngspice_version", lambda: "ngspice-46 : Circuit level simulation program")
    assert all(inputs.cell_key(n) != keys[n] for n in cells.names())


def _lib_dir_copy(tmp_path, spinit_text: str | None):
    """A copy of ngspice's share folder whose scripts/spinit is `spinit_text` (None: absent)."""
    d = tmp_path / "ngspice_share"
    (d / "scripts").mkdir(parents=True)
    if spinit_text is not None:
        (d / "scripts" / "spinit").write_text(spinit_text)
    return d


def test_startup_files_change_the_key(monkeypatch, tmp_path, keys):
    """spinit one byte changed, and a .spiceinit put in HOME, each moves the key; as they
    are, the key stays; a spinit that is missing is an error."""
    spinit = inputs.startup_files()[0]
    text = spinit.read_text()
    monkeypatch.setenv("SPICE_LIB_DIR", str(_lib_dir_copy(tmp_path / "same", text)))
    assert inputs.cell_key(CELL) == keys[CELL]
    monkeypatch.setenv("SPICE_LIB_DIR", str(_lib_dir_copy(tmp_path / "edited", text[:-1] + "#")))
    assert inputs.cell_key(CELL) != keys[CELL]
    monkeypatch.setenv("SPICE_LIB_DIR", str(_lib_dir_copy(tmp_path / "none", None)))
    with pytest.raises(ViafingerError, match="spinit"):
        inputs.cell_key(CELL)
    monkeypatch.delenv("SPICE_LIB_DIR")
    home = tmp_path / "home"
    home.mkdir()
    monkeypatch.setenv("HOME", str(home))
    assert inputs.cell_key(CELL) == keys[CELL]          # CI's empty HOME: no .spiceinit
    (home / ".spiceinit").write_text("set ngbehavior=hsa\n")
    assert inputs.cell_key(CELL) != keys[CELL]


def test_no_ngspice_is_an_error(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ViafingerError, match="not on PATH"):
        inputs.cell_key(CELL)


def test_a_file_edited_in_place_is_read_again(tmp_path):
    """The digest cache is keyed by the file's size, mtime and inode: the same path edited in
    place within one process gives the new bytes' digest."""
    import os
    f = tmp_path / "m.spice"
    f.write_text("* model 1\n")
    d0 = inputs._file_digest(str(f))
    st = f.stat()
    f.write_text("* model 2\n")                          # same size
    os.utime(f, ns=(st.st_atime_ns, st.st_mtime_ns + 1_000_000))
    assert inputs._file_digest(str(f)) != d0
