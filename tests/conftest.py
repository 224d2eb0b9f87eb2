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


# Work goes to the test workers (`--dist loadgroup`, make test) in groups: a module whole,
# except the three long ones (SPLIT), whose tests name a cell and most also a corner (the
# parameters `cell` and `corner_key`): those go in one group per (module, corner, cell), so
# that the workers share the Liberty bench, the Liberty reproduction and the report bench
# (each group simulates its cell at its corner once). Groups are handed out in this order,
# each worker taking the next when it is free: the long modules first, in FIRST's order (the
# routability block's flow with our cells, the longest single group; the test durations of a
# clean clone of tree 1ad3168 (pytest -n 4 --junitxml under taskset -c 0-3), each module's
# summed: the dense block 376 s, the Liberty bench 318, the pin access 266, the reproduction
# 239, the demonstration block 206, the report bench 124, the recipe 53, every other module
# under 52), a long module's groups by the
# weight of their cell (arcs x devices, the reproduction's scaled to its fixed list: the
# heaviest first), so that on 2 workers the short
# ones fill in behind and both end together. The block flow runs on BLOCK_CORES of its own
# while its worker waits on it. The two kit flows (the twin, the demonstration block's kit
# cells) are no longer run: tests/test_dense_kit.py and tests/test_block_kit.py read their
# committed fixtures (tests/fixtures/block_kit/, viafinger/signoff/kit_flows.py), short modules
# now, outside FIRST.
FIRST = ("test_dense.py", "test_liberty_bench.py", "test_liberty.py", "test_pinaccess.py", "test_report.py",
         "test_block.py", "test_orfs_recipe.py")
SPLIT = ("test_liberty_bench.py", "test_liberty.py", "test_report.py")
_WEIGHT: dict = {}


def cell_weight(name: str) -> int:
    """A cell's share of the work: its arcs (output, pin, side vector) x its CDL devices."""
    if name not in _WEIGHT:
        from viafinger.char import characterize
        cd = cells.get(name)
        devices = sum(1 for ln in paths.cdl(name).read_text().splitlines() if ln[:1] in "mMxX")
        _WEIGHT[name] = len(characterize.arcs_of(cd)) * max(devices, 1)
    return _WEIGHT[name]


def group_of(item) -> tuple[str, str | None, str | None]:
    """(module, corner, cell) of an item's group; corner and cell None for a whole module."""
    mod = item.path.name
    params = item.callspec.params if hasattr(item, "callspec") else {}
    if mod in SPLIT and "cell" in params:
        return mod, params.get("corner_key"), params["cell"]
    return mod, None, None


def group_weight(mod: str, cell: str) -> float:
    """A group's share: its cell's weight, in the Liberty reproduction scaled by the transients
    of the fixed list against a full characterization where the cell is sampled (repro.py)."""
    w = cell_weight(cell)
    if mod == "test_liberty.py":
        from viafinger.char import repro
        if not repro.full_in_ci(cell):
            cd = cells.get(cell)
            w = w * repro.sampled_transients(cd) / repro.full_transients(cd)
    return w


def _order(item):
    mod, corner, cell = group_of(item)
    rank = FIRST.index(mod) if mod in FIRST else len(FIRST)
    return (rank, -group_weight(mod, cell) if cell else 0, cell or "", corner or "")


def pytest_collection_modifyitems(session, config, items):
    items.sort(key=_order)
    for it in items:
        mod, corner, cell = group_of(it)
        if not any(True for _ in it.iter_markers("xdist_group")):
            it.add_marker(pytest.mark.xdist_group("::".join(x for x in (mod, corner, cell) if x)))


# The unmet list's orphan check: every row of UNMET.md must be judged by some test in a run
# of the whole suite (tests/unmet.py records each id it sees, one file per worker). The
# controller clears the records before the workers start and reads them all at the end; a
# row no test judged fails the run. A run of part of the suite (paths other than tests/,
# -k, -m, --deselect, --lf, -x stopping early) cannot judge every row: it says so and checks
# nothing there (make test always runs the whole suite).
def _controller(config) -> bool:
    return not hasattr(config, "workerinput")


def _whole_suite(session) -> str | None:
    """None for a whole run, else why not."""
    o = session.config.option
    args = [a.rstrip("/") for a in session.config.args]
    if sorted(args) != ["tests"] and not (len(args) == 1 and args[0].endswith("/tests")):
        return f"only {' '.join(session.config.args)}"
    for flag, val in (("-k", o.keyword), ("-m", o.markexpr), ("--deselect", o.deselect),
                      ("--lf", getattr(o, "lf", False)), ("-x / --maxfail", o.maxfail)):
        if val:
            return f"{flag} given"
    if session.shouldstop or session.shouldfail:
        return "the run stopped early"
    return None


def pytest_configure(config):
    """The controller of a run that may judge every row names a fresh folder for the ids (a
    pytest started inside a test inherits it and neither clears nor judges it)."""
    import os
    import shutil
    import unmet
    if not _controller(config) or config.option.collectonly or unmet.SEEN_ENV in os.environ:
        return
    d = paths.BUILD / "runs" / f"unmet_seen_{os.getpid()}"
    if d.exists():
        shutil.rmtree(d)
    d.mkdir(parents=True)
    os.environ[unmet.SEEN_ENV] = str(d)
    config._unmet_seen = d


def pytest_sessionfinish(session, exitstatus):
    d = getattr(session.config, "_unmet_seen", None)
    if not _controller(session.config) or d is None:
        return
    import unmet
    why = _whole_suite(session)
    rep = session.config.pluginmanager.get_plugin("terminalreporter")
    if why:
        if rep:
            rep.write_line(f"UNMET.md orphan check not run: {why} (a whole run of tests/ judges every row)")
        return
    lost = unmet.orphans(unmet.rows(), unmet.seen_ids(d))
    if lost:
        if rep:
            rep.write_line("UNMET.md rows that no test judged in this run (each needs a test, or the row goes):",
                           red=True)
            for i in lost:
                rep.write_line(f"  {i}", red=True)
        session.exitstatus = 1
    elif rep:
        rep.write_line(f"UNMET.md: every row judged by a test ({len(unmet.rows())} rows)")
