"""UNMET.md, the one list of figures not yet met, read by the tests.

A test of a figure that is not met passes only while UNMET.md holds a row for it
whose measured value agrees with the simulation (within 2 %); once the figure is
met, the row must go. So the list can neither hide a regression nor go stale.

Row format (a Markdown table): | id | figure | target | measured | note |
"""
from __future__ import annotations

import re

from viafinger import paths

UNMET = paths.REPO / "UNMET.md"


def rows() -> dict[str, dict]:
    out = {}
    for line in UNMET.read_text().splitlines():
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if len(cells) < 5 or cells[0] in ("id", "") or set(cells[0]) <= set("-: "):
            continue
        out[cells[0].strip("`")] = {"figure": cells[1], "target": cells[2], "measured": cells[3], "note": cells[4]}
    return out


def number(text: str) -> float:
    m = re.search(r"-?\d+(\.\d+)?([eE][-+]?\d+)?", text)
    assert m, f"no number in {text!r}"
    return float(m.group())


def check(figure_id: str, met: bool, measured: float, rel: float = 0.02) -> None:
    listed = rows()
    if met:
        assert figure_id not in listed, f"{figure_id} is met now ({measured:g}): remove its row from UNMET.md"
        return
    assert figure_id in listed, f"{figure_id} is not met ({measured:g}) and UNMET.md has no row for it"
    got = number(listed[figure_id]["measured"])
    assert abs(got - measured) <= rel * abs(measured), \
        f"UNMET.md says {figure_id} measures {got:g}, the simulation gives {measured:g}"
