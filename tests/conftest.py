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


# The two block flows (our cells, kit cells) take the longest: their modules go first, so
# that with `--dist loadfile --no-loadscope-reorder` (make test) two workers start them at
# once, each flow on BLOCK_CORES, while the other workers take the other modules; the
# recipe's flow (tests/test_orfs_recipe.py, one core) next.
FIRST = ("test_block.py", "test_block_kit.py", "test_orfs_recipe.py")


def pytest_collection_modifyitems(session, config, items):
    items.sort(key=lambda it: FIRST.index(it.path.name) if it.path.name in FIRST else len(FIRST))
