"""DRC: Magic drc(full) (primary deck) and the kit's KLayout deck (second).

Magic judges a cell in the tapped two-row context (context.py); the box is
grown 2 um past the cell (FACTS: `drc check` checks only inside the box).
Errors are counted from `drc listall why`, never from `drc count`.
"""
from __future__ import annotations

import os
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from .. import kit, paths
from ..errors import ViafingerError
from . import context, magic


@dataclass
class DrcResult:
    tool: str
    top: str
    errors: list[tuple[str, str]]   # (rule text, location)
    report: Path
    cells: list[str] = field(default_factory=list)   # per error, the cell its location is in
                                                     # (KLayout's deep mode: the subcell's frame)

    @property
    def count(self) -> int:
        return len(self.errors)

    def summary(self) -> str:
        rules: dict[str, int] = {}
        for r, _ in self.errors:
            rules[r] = rules.get(r, 0) + 1
        return f"{self.tool} {self.top}: {self.count} errors " + "; ".join(f"{k} x{v}" for k, v in rules.items())


def magic_drc(gds: Path, top: str, run: Path, grow: float = 2.0) -> DrcResult:
    report = run / f"{top}.magic_drc.txt"
    if report.exists():
        report.unlink()
    script = magic.tcl_set(gds_file=gds, top_cell=top, report_file=report, grow=grow) + magic.source("magic_drc.tcl")
    p = magic.run(script, run, name=f"drc_{top}")
    if not report.exists():
        raise ViafingerError(f"Magic DRC wrote no report for {top}; see {run}/drc_{top}.log\n{p.stderr[-2000:]}")
    errors = []
    total = None
    for line in report.read_text().splitlines():
        if line.startswith("TOTAL "):
            total = int(line.split()[1])
        elif "\t" in line:
            why, where = line.split("\t", 1)
            errors.append((why, where))
    if total is None or total != len(errors):
        raise ViafingerError(f"Magic DRC report for {top} is incomplete: {report}")
    return DrcResult("magic", top, errors, report)


def cell_in_context(cell_gds: Path, cell: str, run: Path | None = None) -> DrcResult:
    run = run or paths.run_dir("drc", cell)
    ctx = run / f"ctx_{cell}.gds"
    top = context.make_context(cell_gds, cell, ctx)
    return magic_drc(ctx, top, run)


def klayout_drc(gds: Path, top: str, run: Path, threads: int = 1) -> DrcResult:
    """The kit's sky130A_mr.drc with feol, beol and offgrid. Its report is read only when its
    <top-cell> is `top` and it holds its <items> element (an error otherwise)."""
    deck = kit.path("klayout_drc")
    report = run / f"{top}.klayout_drc.lyrdb"
    if report.exists():
        report.unlink()
    cmd = ["klayout", "-b", "-r", str(deck),
           "-rd", f"input={gds}", "-rd", f"top_cell={top}", "-rd", f"report={report}",
           "-rd", "feol=1", "-rd", "beol=1", "-rd", "offgrid=1", "-rd", f"thr={threads}"]
    env = dict(os.environ, OMP_NUM_THREADS="1")
    p = subprocess.run(cmd, cwd=run, capture_output=True, text=True, env=env, stdin=subprocess.DEVNULL)
    (run / f"klayout_drc_{top}.log").write_text(p.stdout + "\n--- stderr ---\n" + p.stderr)
    if p.returncode != 0 or not report.exists():
        raise ViafingerError(f"KLayout DRC failed on {top} (exit {p.returncode}); see {run}/klayout_drc_{top}.log")
    import xml.etree.ElementTree as ET
    named = ET.parse(report).getroot().findtext("top-cell")
    if named is None or named.strip().strip("'") != top:
        raise ViafingerError(f"KLayout DRC report {report} names top cell {named!r}, not {top!r}: it is not "
                             f"{top}'s report; see {run}/klayout_drc_{top}.log")
    return DrcResult("klayout", top, parse_lyrdb(report), report, [c for c, _ in _lyrdb_items(report)])


def parse_lyrdb(report: Path) -> list[tuple[str, str]]:
    return [e for _, e in _lyrdb_items(report)]


def _lyrdb_items(report: Path) -> list[tuple[str, tuple[str, str]]]:
    """(cell, (category, first value)) per marker of a KLayout report database."""
    import xml.etree.ElementTree as ET
    root = ET.parse(report).getroot()
    out = []
    items = root.find("items")
    if items is None:
        raise ViafingerError(f"KLayout report {report} has no <items> element (KLayout writes one, empty when "
                             "there is no marker): not read as 0 markers")
    for it in items.findall("item"):
        cat = (it.findtext("category") or "").strip("'")
        vals = it.find("values")
        where = vals.findtext("value") if vals is not None else ""
        out.append(((it.findtext("cell") or "").strip("'"), (cat, where or "")))
    return out
