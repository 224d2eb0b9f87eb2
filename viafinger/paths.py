"""Where things go. GDS and every tool run live under build/ (never committed)."""
from __future__ import annotations

import os
from pathlib import Path

REPO = Path(__file__).resolve().parent.parent
BUILD = Path(os.environ.get("VIAFINGER_BUILD", REPO / "build"))
CDL = REPO / "cdl"
VIEWS = REPO / "views"
REPORTS = REPO / "reports"
TESTS = REPO / "tests"
CASES = TESTS / "cases"


def gds(cell: str) -> Path:
    return BUILD / "gds" / f"{cell}.gds"


def library_gds() -> Path:
    return BUILD / "gds" / "viafinger_hd.gds"


def cdl(cell: str) -> Path:
    return CDL / f"{cell}.cdl"


def lef(cell: str) -> Path:
    return VIEWS / "lef" / f"{cell}.lef"


def liberty(corner_name: str) -> Path:
    return VIEWS / "lib" / f"viafinger_hd__{corner_name}.lib"


def verilog() -> Path:
    return VIEWS / "verilog" / "viafinger_hd.v"


def report(cell: str) -> Path:
    return REPORTS / f"{cell}.md"


def extracted(cell: str, corner_key: str) -> Path:
    """C-only extracted netlist of `cell` with the corner's cell_rc style."""
    return BUILD / "ext" / corner_key / f"{cell}.spice"


def run_dir(kind: str, name: str) -> Path:
    """A fresh run folder per job and worker (pytest-xdist worker id if any)."""
    worker = os.environ.get("PYTEST_XDIST_WORKER", "main")
    d = BUILD / "runs" / worker / kind / name
    d.mkdir(parents=True, exist_ok=True)
    return d
