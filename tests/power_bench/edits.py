"""In-memory edits of a parsed Liberty cell, for the cases of tests/test_power_e2e.py (each
on a deep copy: the Library read from the committed file is never changed)."""
from __future__ import annotations

import copy

from . import liberty as L


def copy_lib(lib: L.Library) -> L.Library:
    return copy.deepcopy(lib)


def arc(lib: L.Library, cell: str, out: str, pin: str) -> dict:
    """The internal_power group of `out` related to `pin` (exactly one)."""
    gs = [g for g in L.kids(L.pins(lib.cell(cell))[out], "internal_power")
          if pin in g["attr"].get("related_pin", "").split()]
    if len(gs) != 1:
        raise L.LibertyError(f"{cell}/{out}: {len(gs)} internal_power groups related to {pin}")
    return gs[0]


def _values(nd: dict) -> list[list[float]]:
    return [L.floats(r) for r in nd["cplx"]["values"][0]]


def _set(nd: dict, rows: list[list[float]]) -> None:
    nd["cplx"]["values"] = [[", ".join(f"{x!r}" for x in r) for r in rows]]


def table_node(group: dict, kind: str) -> dict:
    t = L.kids(group, kind)
    if len(t) != 1:
        raise L.LibertyError(f"{len(t)} x {kind}")
    return t[0]


def scale(group: dict, kind: str, factor: float) -> None:
    nd = table_node(group, kind)
    _set(nd, [[x * factor for x in r] for r in _values(nd)])


def swap_tables(g1: dict, g2: dict) -> None:
    """Trade the rise_power and fall_power tables of two internal_power groups."""
    for kind in ("rise_power", "fall_power"):
        a, b = table_node(g1, kind), table_node(g2, kind)
        a["cplx"]["values"], b["cplx"]["values"] = b["cplx"]["values"], a["cplx"]["values"]


def worst_of(groups: list[dict]) -> list[list[float]]:
    """Entry by entry, the largest value over the rise_power and fall_power tables of groups."""
    tabs = [_values(table_node(g, k)) for g in groups for k in ("rise_power", "fall_power")]
    return [[max(t[i][j] for t in tabs) for j in range(len(tabs[0][0]))] for i in range(len(tabs[0]))]


def set_both(group: dict, rows: list[list[float]]) -> None:
    for kind in ("rise_power", "fall_power"):
        _set(table_node(group, kind), rows)
