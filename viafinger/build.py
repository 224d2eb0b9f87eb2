"""Build every registered cell's GDS into build/gds/ (one file per cell plus
the library file viafinger_hd.gds with all cells)."""
from __future__ import annotations

from pathlib import Path

import klayout.db as db

from . import cells, kit, paths, tech


def build_cell(name: str, out: Path | None = None) -> Path:
    cd = cells.get(name)
    cv = cd.build()
    out = out or paths.gds(name)
    out.parent.mkdir(parents=True, exist_ok=True)
    cv.write(out)
    return out


def build_all(names: list[str] | None = None) -> list[Path]:
    kit.check()
    names = names or cells.names()
    for n in names:
        cells.get(n)  # unknown names fail before anything is written
    outs = [build_cell(n) for n in names]
    lib = db.Layout()
    lib.dbu = tech.DBU
    for p in outs:
        lib.read(str(p))
    paths.library_gds().parent.mkdir(parents=True, exist_ok=True)
    lib.write(str(paths.library_gds()))
    return outs


def read_cell(gds: Path, name: str, what: str = "") -> tuple[db.Layout, db.Cell]:
    """(layout, cell) of `name` in `gds`; a clear error if the file or the cell is missing."""
    from .errors import ViafingerError
    if not gds.exists():
        raise ViafingerError(f"{gds} is missing: build the GDS of {name} first (`make gds`){what}")
    ly = db.Layout()
    ly.read(str(gds))
    if not ly.has_cell(name):
        raise ViafingerError(f"{gds} has no cell {name}")
    return ly, ly.cell(name)

