"""LVS with netgen; the verdict is read from netgen's -json output, never
from 'Circuits match uniquely' (printed even with property errors)."""
from __future__ import annotations

import json
import os
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from .. import kit, paths
from ..errors import ViafingerError
from . import extract

HERE = Path(__file__).resolve().parent


@dataclass
class LvsResult:
    match: bool
    problems: list[str] = field(default_factory=list)
    report: Path | None = None

    def __bool__(self) -> bool:
        return self.match


def netgen_lvs(layout: Path, layout_cell: str, ref: Path, ref_cell: str, run: Path,
               extra_ref: list[Path] | None = None) -> LvsResult:
    report = run / f"{layout_cell}.lvs.out"
    js = report.with_suffix(".json")
    for f in (report, js):
        if f.exists():
            f.unlink()
    env = dict(os.environ, VIAFINGER_KIT_NETGEN_SETUP=str(kit.path("netgen_setup")))
    ref_arg = f"{ref} {ref_cell}"
    if extra_ref:
        # several reference files: netgen reads the first; the rest are read by a wrapper script
        raise NotImplementedError
    cmd = ["netgen", "-batch", "lvs", f"{layout} {layout_cell}", ref_arg,
           str(HERE / "netgen_setup.tcl"), str(report), "-json"]
    p = subprocess.run(cmd, cwd=run, capture_output=True, text=True, env=env, stdin=subprocess.DEVNULL)
    (run / f"netgen_{layout_cell}.log").write_text(p.stdout + "\n--- stderr ---\n" + p.stderr)
    if not js.exists():
        raise ViafingerError(f"netgen wrote no JSON for {layout_cell}; see {run}/netgen_{layout_cell}.log")
    return judge(js)


def judge(js: Path) -> LvsResult:
    data = json.loads(js.read_text())
    problems: list[str] = []
    if not isinstance(data, list) or not data:
        return LvsResult(False, ["netgen JSON holds no comparison"], js)
    for comp in data:
        name = comp.get("name", ["?", "?"])
        devs = comp.get("devices")
        nets = comp.get("nets")
        if devs and len(devs) == 2 and _counts(devs[0]) != _counts(devs[1]):
            problems.append(f"{name}: device counts differ {devs}")
        if nets and len(nets) == 2 and nets[0] != nets[1]:
            problems.append(f"{name}: net counts differ {nets}")
        for key in ("badnets", "badelements"):
            if comp.get(key):
                problems.append(f"{name}: {key} {json.dumps(comp[key])[:400]}")
        if comp.get("properties"):
            problems.append(f"{name}: property errors {json.dumps(comp['properties'])[:600]}")
        pins = comp.get("pins")
        if pins and len(pins) == 2:
            a = [p for p in pins[0]]
            b = [p for p in pins[1]]
            if len(a) != len(b) or any(x != y and "(no matching pin)" in (str(x) + str(y)) for x, y in zip(a, b)):
                problems.append(f"{name}: pin mismatch {pins}")
            elif any("no matching" in str(x) for x in a + b):
                problems.append(f"{name}: pin mismatch {pins}")
    return LvsResult(not problems, problems, js)


def _counts(devs) -> list:
    return sorted(tuple(d) if isinstance(d, list) else d for d in devs)


def swap_nets(text: str, a: str, b: str) -> str:
    """A CDL with nets `a` and `b` trading places on every device line (whole names only; the
    .SUBCKT port list and comments unchanged): the circuit with the two ports' names swapped."""
    import re
    pat = re.compile(rf"(?<![\w.]){re.escape(a)}(?![\w.])|(?<![\w.]){re.escape(b)}(?![\w.])")
    out = []
    for line in text.splitlines(keepends=True):
        if line.lstrip()[:1] in ("X", "x", "M", "m"):
            line = pat.sub(lambda m: b if m.group(0) == a else a, line)
        out.append(line)
    return "".join(out)


def cell_lvs(cell: str, gds: Path | None = None, cdl: Path | None = None) -> LvsResult:
    """Magic-extracted cell (no parasitics) against its hand-written CDL."""
    gds = gds or paths.gds(cell)
    cdl = cdl or paths.cdl(cell)
    run = paths.run_dir("lvs", cell)
    lay = extract.extract(gds, cell, run / f"{cell}.ext.spice", mode="lvs")
    return netgen_lvs(lay, cell, cdl, cell, run)
