"""The library's plan (viafinger/plan.yaml): the core's cells, the demonstration blocks, the
planted faults and the next release, each either built or a row of UNMET.md.

Built means: a cell registered (viafinger.cells); a block whose `path` holds a config.mk; a
fault whose patch (`path`) exists; a next-release family with a registered cell whose name
matches its glob. Each item not built has the row `plan/<name>` in UNMET.md, measured
"0 (not built)"; tests/test_plan.py holds the plan, the registry, block/ and UNMET.md
together (rows(): what each item's row must say).
"""
from __future__ import annotations

import fnmatch
from dataclasses import dataclass
from pathlib import Path

import yaml

from . import cells, paths
from .errors import BadInput

PLAN = Path(__file__).resolve().parent / "plan.yaml"
KINDS = ("cells", "blocks", "faults", "next")


@dataclass(frozen=True)
class Item:
    kind: str          # cells | blocks | faults | next
    name: str
    what: str
    kit: str | None = None      # cells: the nearest kit cell
    path: str | None = None     # blocks, faults
    glob: str | None = None     # next

    @property
    def row_id(self) -> str:
        return f"plan/{self.name}"


def load(path: Path | None = None) -> dict:
    """The plan's text as data: a clear error for a missing file, bad YAML or a missing section."""
    p = path or PLAN
    if not p.exists():
        raise BadInput(f"{p}: the plan is missing")
    try:
        d = yaml.safe_load(p.read_text())
    except yaml.YAMLError as e:
        raise BadInput(f"{p}: not YAML ({e})") from None
    if not isinstance(d, dict):
        raise BadInput(f"{p}: not a mapping of {', '.join(KINDS)}")
    for k in KINDS:
        if not isinstance(d.get(k), list) or not d[k]:
            raise BadInput(f"{p}: no `{k}` list")
    return d


def items(data: dict | None = None) -> list[Item]:
    """Every item of the plan, each with a name and a `what`; names unique."""
    d = load() if data is None else data
    out = []
    for kind in KINDS:
        for e in d.get(kind) or []:
            if not isinstance(e, dict) or not e.get("name") or not e.get("what"):
                raise BadInput(f"plan {kind}: an entry without a name or a `what`: {e}")
            if kind in ("blocks", "faults") and not e.get("path"):
                raise BadInput(f"plan {kind} {e['name']}: no path")
            if kind == "next" and not e.get("cells"):
                raise BadInput(f"plan next {e['name']}: no `cells` glob")
            out.append(Item(kind, str(e["name"]), str(e["what"]), e.get("kit"), e.get("path"), e.get("cells")))
    names = [i.name for i in out]
    dup = sorted({n for n in names if names.count(n) > 1})
    if dup:
        raise BadInput(f"planned twice: {dup}")
    return out


def built(item: Item, registered: list[str] | None = None, repo: Path | None = None) -> bool:
    reg = cells.names() if registered is None else registered
    root = repo or paths.REPO
    if item.kind == "cells":
        return item.name in reg
    if item.kind == "blocks":
        return (root / item.path / "config.mk").is_file()
    if item.kind == "faults":
        return (root / item.path).is_file()
    return any(fnmatch.fnmatchcase(n, item.glob) for n in reg)


def counts(data: dict | None = None, registered: list[str] | None = None) -> dict[str, tuple[int, int]]:
    """{kind: (built, planned)}."""
    its = items(data)
    return {k: (sum(1 for i in its if i.kind == k and built(i, registered)), sum(1 for i in its if i.kind == k))
            for k in KINDS}


def problems(unmet_rows: dict, data: dict | None = None, registered: list[str] | None = None,
             repo: Path | None = None) -> list[str]:
    """The plan against the registry and UNMET.md's rows ({id: row}): a planned item neither
    built nor listed, a built item still listed, a registered cell not planned, a `plan/` row
    naming nothing planned, and a cell-naming row of UNMET.md whose cell is neither planned
    nor registered."""
    reg = cells.names() if registered is None else registered
    its = items(data)
    bad = []
    for i in its:
        is_built = built(i, reg, repo)
        if not is_built and i.row_id not in unmet_rows:
            bad.append(f"{i.kind} {i.name} is planned, not built, and UNMET.md has no row {i.row_id}")
        if is_built and i.row_id in unmet_rows:
            bad.append(f"{i.kind} {i.name} is built: remove its row {i.row_id} from UNMET.md")
    planned_cells = {i.name for i in its if i.kind == "cells"}
    for n in reg:
        if n not in planned_cells:
            bad.append(f"cell {n} is registered but not planned (viafinger/plan.yaml)")
    names = {i.name for i in its}
    for rid in unmet_rows:
        if rid.startswith("plan/") and rid[len("plan/"):] not in names:
            bad.append(f"UNMET.md row {rid} names nothing planned")
        head = rid.split("/")[0]
        if head.startswith("viafinger_hd__") and head not in planned_cells and head not in reg:
            bad.append(f"UNMET.md row {rid} names the cell {head}, neither planned nor registered")
    return bad


def row(item: Item) -> str:
    """The UNMET.md row of an item not built."""
    if item.kind == "cells":
        fig = f"cell {item.name}: {item.what} (nearest kit cell {item.kit or 'none: the kit has no such cell'})"
        target = "registered and through every sign-off step (DRC, LVS, views, Liberty, report)"
    elif item.kind == "blocks":
        fig = f"block {item.name}: {item.what}"
        target = f"{item.path}/config.mk, through the flow and its sign-off"
    elif item.kind == "faults":
        fig = f"planted fault {item.name}: {item.what}"
        target = f"{item.path}, applied to a copy and caught by a gate"
    else:
        fig = f"next release {item.name}: {item.what}"
        target = f"a registered cell matching {item.glob}"
    return f"| `{item.row_id}` | {fig} | {target} | 0 (not built) | planned in viafinger/plan.yaml; not built yet |"


def summary(registered: list[str] | None = None, data: dict | None = None) -> str:
    """The README's sentence of how much of the plan is built."""
    c = counts(data, registered)
    return (f"Of the plan (viafinger/plan.yaml) {c['cells'][0]} of {c['cells'][1]} cells are built, "
            f"{c['blocks'][0]} of {c['blocks'][1]} demonstration block, {c['faults'][0]} of {c['faults'][1]} "
            f"planted fault and {c['next'][0]} of {c['next'][1]} families of the next release; "
            f"UNMET.md lists each of the rest.")
