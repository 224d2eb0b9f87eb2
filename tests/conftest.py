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


# Modules go to the test workers whole (`--dist loadfile`, make test) in this order, each
# worker taking the next when it is free: the longest first (measured on 4 workers: the
# Liberty bench ~1400 s, the Liberty reproduction ~950 s, the report bench ~360 s, the two
# block flows ~230 s and ~140 s, the recipe's one-core flow (tests/test_orfs_recipe.py)
# ~100 s, every other module under 80 s), so that on 2 workers the short ones fill in
# behind them and both end together. The block flows run on BLOCK_CORES of their own
# while their workers wait on them.
FIRST = ("test_liberty_bench.py", "test_liberty.py", "test_report.py", "test_block.py", "test_block_kit.py",
         "test_orfs_recipe.py")


def pytest_collection_modifyitems(session, config, items):
    items.sort(key=lambda it: FIRST.index(it.path.name) if it.path.name in FIRST else len(FIRST))
