"""Area gate: a cell is no wider (in sites) than its nearest kit cell; cells
whose CellDef.notes say `narrower: True` (the adders) must be strictly narrower.  A cell's
width aim (aim_sites()) is the library's value where viafinger/library.yaml gives one
(aims.width_sites), else one site under its kit cell for the adders."""
from __future__ import annotations

import re
from pathlib import Path

import klayout.db as db

from .. import cells, kit, tech
from ..errors import BadInput
from ..template import SITE


def kit_sites(kit_cell: str) -> int:
    text = kit.path("sc_lef").read_text()
    m = re.search(rf"MACRO {re.escape(kit_cell)}\b.*?SIZE\s+([\d.]+)\s+BY", text, re.S)
    if not m:
        raise KeyError(kit_cell)
    return round(float(m.group(1)) / SITE)


def gds_sites(gds: Path, top: str) -> int:
    """The width in sites of cell `top`'s outline (236/0) in `gds`.  The GDS missing, the cell
    not in it, the outline layer not in the GDS or no outline shape under the cell: an
    error (BadInput) naming the file and what is missing, never a width."""
    gds = Path(gds)
    if not gds.exists():
        raise BadInput(f"{gds} is missing: build the GDS first (python -m viafinger gds)")
    ly = db.Layout()
    ly.read(str(gds))
    if not ly.has_cell(top):
        raise BadInput(f"{gds} has no cell {top}")
    l, d = tech.LAYERS["outline"]
    li = ly.find_layer(l, d)
    if li is None:
        raise BadInput(f"{gds} has no outline layer {l}/{d}: the width of {top} cannot be read")
    b = ly.cell(top).bbox_per_layer(li)
    if b.empty():
        raise BadInput(f"{gds}: cell {top} has no outline {l}/{d}: its width cannot be read")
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


def aim_sites(cell: str) -> int | None:
    """The width a cell aims at, in sites: viafinger/library.yaml aims.width_sites[cell], else
    one site under its kit cell for a cell whose notes say narrower; None: no aim."""
    from ..spec import spec
    cd = cells.get(cell)
    aims = (spec().get("aims") or {}).get("width_sites") or {}
    if cell in aims:
        return int(aims[cell])
    return kit_sites(cd.kit_equivalent) - 1 if cd.notes.get("narrower") else None
