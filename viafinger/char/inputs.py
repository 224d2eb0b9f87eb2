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
  (viafinger/library.yaml, which the spec test holds equal to the specification).

cell_key() hashes them (SHA-256, the first KEY_LEN hex digits); the characterizer writes the
key into the cell's Liberty comment ("inputs <key>"); recorded() reads it back. A cell whose
recorded key equals its key now has tables that a full run would write again byte for byte
(tests/test_liberty.py reproduces them); any other is re-characterized by `make lib`.
"""
from __future__ import annotations

import hashlib
import re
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


@lru_cache(maxsize=None)
def _file_digest(path: str) -> str:
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


@lru_cache(maxsize=None)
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
