"""Shared fixtures. The GDS is built by `make gds` (a prerequisite of `make test`);
fixtures rebuild it into the run folder when missing so tests never depend on order."""
from __future__ import annotations

import pytest

from viafinger import build, cells, paths


@pytest.fixture(scope="session")
def cell_gds():
    """Map cell -> GDS path of every registered cell (built if missing)."""
    out = {}
    for n in cells.names():
        p = paths.gds(n)
        if not p.exists():
            build.build_cell(n, p)
        out[n] = p
    return out
