"""The cell factory: every library cell registered by name.

A CellDef carries what the views need besides the layout: pin lists, the
logic function of each output (Liberty syntax), the drive strength and the
generator function that draws the layout.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from typing import Callable

from ..errors import BadInput

LIB = "viafinger_hd"


@dataclass(frozen=True)
class CellDef:
    name: str
    inputs: tuple[str, ...]
    outputs: dict[str, str]          # output pin -> Liberty function, e.g. {"Y": "!A"}
    drive: int
    build: Callable                  # build(canvas) -> the drawn Canvas
    kit_equivalent: str              # nearest sky130_fd_sc_hd cell, for comparisons
    place: Callable | None = None    # place() -> the generator's Placement (the stick diagram)
    supplies: tuple[str, ...] = ("VPWR", "VGND", "VPB", "VNB")
    notes: dict = field(default_factory=dict)

    @property
    def pins(self) -> tuple[str, ...]:
        return self.inputs + tuple(self.outputs) + self.supplies

    @property
    def ports(self) -> tuple[str, ...]:
        """The port order, the cell's contract with every instance written by position: its
        pins sorted by name (the kit's LEF order; A B CIN COUT SUM VGND VNB VPB VPWR for
        fa_1). The hand CDL's .SUBCKT line, the Verilog module's ports and the Liberty's and
        LEF's pins are written in it; LVS fails on a .SUBCKT line in another order."""
        return tuple(sorted(self.pins))

    @property
    def footprint(self) -> str:
        """The Liberty cell_footprint: one per function, shared by its drives."""
        return footprint(self.name, self.drive)


def footprint(name: str, drive: int | None = None) -> str:
    """cell_footprint of a cell named <LIB>__<function>_<drive>: "<LIB>__<function>", as the
    kit writes "sky130_fd_sc_hd__fa" for fa_1, fa_2 and fa_4 (the resizer's
    -match_cell_footprint sizes only within one footprint).  A name of another form, or a
    drive other than the name's, is refused."""
    m = re.fullmatch(rf"{LIB}__([a-z][a-z0-9]*)_(\d+)", name)
    if not m:
        raise BadInput(f"cell name {name!r} is not {LIB}__<function>_<drive>: no cell_footprint")
    if drive is not None and int(m.group(2)) != drive:
        raise BadInput(f"cell {name!r} has drive {drive}, its name says {m.group(2)}")
    return f"{LIB}__{m.group(1)}"


REGISTRY: dict[str, CellDef] = {}
MODULES: dict[str, str] = {}         # cell name -> the module that registered it


def stick_build(name: str, place: Callable, route: Callable) -> Callable:
    """A cell's build(): the generator draws its placement (place(**kw): the stick diagram),
    then the cell's own routes (route(placement, canvas))."""
    def build(cv=None, **kw):
        from .. import generator
        from ..primitives import Canvas
        pl = place(**kw)
        cv = cv or Canvas.new(name)
        generator.draw(pl, cv)
        route(pl, cv)
        return cv
    return build


def register(cd: CellDef) -> CellDef:
    import sys
    REGISTRY[cd.name] = cd
    MODULES[cd.name] = sys._getframe(1).f_globals["__name__"]
    return cd


def module(name: str):
    """The cell module that registered `name` (its docstring describes the cell)."""
    import importlib
    get(name)
    return importlib.import_module(MODULES[name])


def get(name: str) -> CellDef:
    _load()
    if name not in REGISTRY:
        raise BadInput(f"unknown cell {name!r}; known: {', '.join(sorted(REGISTRY))}")
    return REGISTRY[name]


def names() -> list[str]:
    _load()
    return sorted(REGISTRY)


def _load() -> None:
    from . import fa, ha, inv, maj3, xor2  # noqa: F401  (registers on import)
