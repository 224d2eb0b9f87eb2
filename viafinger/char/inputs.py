"""What a cell's Liberty tables depend on, as one key per cell (issue 16: incremental `make lib`,
and CI's check that a committed Liberty belongs to the netlist it is rebuilt from).

A cell's tables at every corner come from (and only from):

* its C-only extracted netlists at every corner (tt's max_capacitance sets every corner's
  index_2): the subckt as the characterizer reads it (models.read_subckt: continuation lines
  joined), one layout giving one netlist (signoff.extract's canonical form);
* its outline (area and sites, written into the Liberty);
* its function, pins, drive and footprint (the registry's CellDef);
* the device models of every corner: the small model library's text and the bytes of every
  kit file it includes (models.model_sources);
* the characterizer's and the Liberty writer's source (SOURCES) and the library's values
  (viafinger/library.yaml, which the spec test holds equal to the specification);
* the simulator: ngspice's version line (`ngspice -v`) and its start-up files, the bytes of
  spinit (under $SPICE_LIB_DIR, else the installation's share/ngspice, /scripts/spinit) and
  of a .spiceinit in HOME (ngspice reads both before a deck; the characterizer's run folders
  are made fresh under build/ and hold none) -- an upgrade or a changed start-up script moves
  every key.

cell_key() hashes them (SHA-256, the first KEY_LEN hex digits); the characterizer writes the
key into the cell's Liberty comment ("inputs <key>"); recorded() reads it back. A cell whose
recorded key equals its key now has tables that a full run would write again byte for byte
(tests/test_liberty.py reproduces them); any other is re-characterized by `make lib`.
"""
from __future__ import annotations

import hashlib
import os
import re
import shutil
import subprocess
from functools import lru_cache
from pathlib import Path

from .. import cells, paths
from ..errors import ViafingerError
from ..spec import corner_keys

KEY_LEN = 16
HERE = Path(__file__).resolve().parent
# the code every table goes through: the characterizer, its SPICE side and waveform
# measurement, the Liberty writer, the spec reader (library values and corners)
SOURCES = (HERE / "characterize.py", HERE / "models.py", HERE / "wave.py",
           HERE.parent / "views" / "liberty.py", HERE.parent / "spec.py")
LIBRARY_VALUES = HERE.parent / "library.yaml"
RECORD = re.compile(r'(?m)^    cell \("([^"]+)"\) \{\n        /\* [^\n]*?\binputs ([0-9a-f]{%d})\b' % KEY_LEN)


def _stat(path: str) -> tuple:
    st = Path(path).stat()
    return (st.st_size, st.st_mtime_ns, st.st_ino)


@lru_cache(maxsize=None)
def _digest_of(path: str, stat: tuple) -> str:
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def _file_digest(path: str) -> str:
    """SHA-256 of a file's bytes, cached by (path, size, mtime, inode): a file edited in place
    is read again."""
    return _digest_of(path, _stat(path))


def models_digest(corner_key: str) -> str:
    """The device models of a corner: the small library's text and every file it includes,
    their paths counted from $PDK_ROOT (the same kit installed elsewhere keys alike)."""
    from .. import kit
    from . import models
    root = str(kit.pdk_root())
    h = hashlib.sha256(models.model_lib(corner_key).read_text().replace(root, "$PDK_ROOT").encode())
    for f in models.model_sources(corner_key)["includes"]:
        h.update(f"{str(f).replace(root, '$PDK_ROOT')}\n{_file_digest(str(f))}\n".encode())
    return h.hexdigest()


@lru_cache(maxsize=None)
def _version_of(binary: str, stat: tuple) -> str:
    r = subprocess.run([binary, "-v"], capture_output=True, text=True, stdin=subprocess.DEVNULL)
    lines = [ln.strip("* ").strip() for ln in (r.stdout + r.stderr).splitlines() if re.search(r"ngspice-\S+", ln)]
    if not lines:
        raise ViafingerError(f"`{binary} -v` printed no ngspice version line: the characterization's "
                             "inputs cannot be keyed")
    return lines[0]


def ngspice_version() -> str:
    """ngspice's version line, e.g. 'ngspice-45 : Circuit level simulation program'."""
    from . import models
    binary = shutil.which(models.NGSPICE)
    if binary is None:
        raise ViafingerError(f"{models.NGSPICE} is not on PATH: the characterization's inputs cannot be keyed")
    return _version_of(binary, _stat(binary))


def startup_files() -> list[Path]:
    """The start-up files ngspice reads before a deck: spinit ($SPICE_LIB_DIR/scripts, else
    the installation's share/ngspice/scripts; it must exist) and HOME's .spiceinit if any."""
    from . import models
    binary = shutil.which(models.NGSPICE)
    if binary is None:
        raise ViafingerError(f"{models.NGSPICE} is not on PATH: the characterization's inputs cannot be keyed")
    lib = os.environ.get("SPICE_LIB_DIR") or str(Path(binary).resolve().parent.parent / "share" / "ngspice")
    spinit = Path(lib) / "scripts" / "spinit"
    if not spinit.is_file():
        raise ViafingerError(f"ngspice's start-up file {spinit} is missing: the characterization's inputs "
                             "cannot be keyed")
    out = [spinit]
    home = Path(os.environ.get("HOME") or "/nonexistent") / ".spiceinit"
    if home.is_file():
        out.append(home)
    return out


def simulator_digest() -> str:
    """ngspice's version line and the bytes of its start-up files (module docstring)."""
    h = hashlib.sha256(ngspice_version().encode())
    for f in startup_files():
        h.update(f"\n{f.name}\n{_file_digest(str(f))}".encode())
    return h.hexdigest()


def code_digest() -> str:
    """The characterizer's and writer's source and the library's values."""
    h = hashlib.sha256()
    for f in (*SOURCES, LIBRARY_VALUES):
        if not f.exists():
            raise ViafingerError(f"{f} is missing: the characterization's inputs cannot be keyed")
        h.update(f"{f.name}\n{_file_digest(str(f))}\n".encode())
    return h.hexdigest()


def cell_key(name: str, netlists: dict[str, Path] | None = None) -> str:
    """The key of `name`'s tables (module docstring). `netlists` replaces a corner's extracted
    netlist (cases only); a missing netlist is an error, never a key."""
    from . import models
    from .characterize import cell_area
    cd = cells.get(name)
    h = hashlib.sha256()
    h.update(repr((cd.name, cd.inputs, tuple(cd.outputs.items()), cd.drive, cd.footprint)).encode())
    h.update(repr(cell_area(name)).encode())
    for k in corner_keys():
        path = (netlists or {}).get(k, paths.extracted(name, k))
        h.update(f"\n{k}\n".encode())
        h.update(models.read_subckt(path, name).text.encode())
        h.update(models_digest(k).encode())
    h.update(code_digest().encode())
    h.update(simulator_digest().encode())
    return h.hexdigest()[:KEY_LEN]


def recorded(liberty_text: str) -> dict[str, str]:
    """{cell: the inputs key written in its Liberty comment}; a cell without one is left out."""
    return {m.group(1): m.group(2) for m in RECORD.finditer(liberty_text)}


def stale(liberty_text: str, keys: dict[str, str]) -> list[str]:
    """The cells of `keys` whose Liberty records another key, or none (an empty list: every
    cell's tables belong to its inputs now)."""
    rec = recorded(liberty_text)
    out = []
    for n, k in sorted(keys.items()):
        if n not in rec:
            out.append(f"{n}: no inputs key in the Liberty")
        elif rec[n] != k:
            out.append(f"{n}: the Liberty was made from inputs {rec[n]}, they are {k} now")
    return out
