"""Area gate: a cell is no wider (in sites) than its nearest kit cell; cells
whose CellDef.notes say `narrower: True` (the adders) must be strictly narrower."""
from __future__ import annotations

import re
from pathlib import Path

import klayout.db as db

from .. import cells, kit, tech
from ..template import SITE


def kit_sites(kit_cell: str) -> int:
    text = kit.path("sc_lef").read_text()
    m = re.search(rf"MACRO {re.escape(kit_cell)}\b.*?SIZE\s+([\d.]+)\s+BY", text, re.S)
    if not m:
        raise KeyError(kit_cell)
    return round(float(m.group(1)) / SITE)


def gds_sites(gds: Path, top: str) -> int:
    ly = db.Layout()
    ly.read(str(gds))
    b = ly.cell(top).bbox_per_layer(ly.find_layer(*tech.LAYERS["outline"]))
    return round(b.width() * ly.dbu / SITE)


def check(cell: str, gds: Path, top: str | None = None, narrower: bool | None = None) -> list[str]:
    """No cell wider than its nearest kit cell; with `narrower` (default: the cell's notes,
    the adders) strictly narrower."""
    cd = cells.get(cell)
    ours, theirs = gds_sites(gds, top or cell), kit_sites(cd.kit_equivalent)
    if narrower is None:
        narrower = bool(cd.notes.get("narrower"))
    if narrower:
        if ours >= theirs:
            return [f"{cell}: {ours} sites, not narrower than {cd.kit_equivalent} ({theirs} sites)"]
    elif ours > theirs:
        return [f"{cell}: {ours} sites, wider than {cd.kit_equivalent} ({theirs} sites)"]
    return []
