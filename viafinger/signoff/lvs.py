"""LVS with netgen; the verdict is read from netgen's -json output, never
from 'Circuits match uniquely' (printed even with property errors).

A cell's LVS (cell_lvs: `make lvs`, tests/test_lvs.py, the damage step) is netgen's verdict and
the port order: netgen pairs pins by name and never reads their order, so the reference CDL's
.SUBCKT line is compared with the cell's declared ports (viafinger.cells CellDef.ports) and any
difference fails the cell."""
from __future__ import annotations

import json
import os
import re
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


# ------------------------------------------------------------------ port order
def subckt_ports(text: str, cell: str, where: str = "the CDL") -> list[str]:
    """The ports of `cell` in the order its .SUBCKT line gives them, from a SPICE / CDL text:
    the keyword in any case, the line continued by the lines that start with '+' (comment
    lines, '*', and blank lines between them skipped, as SPICE reads them), an inline '$'
    comment dropped, parameters (NAME=VALUE, and anything after PARAMS:) not ports.  No
    .SUBCKT of `cell`, or more than one, is an error naming the .SUBCKT lines found."""
    lines = text.splitlines()
    found, names = [], []
    for k, ln in enumerate(lines):
        tok = ln.split()
        if not tok or tok[0].upper() != ".SUBCKT":
            continue
        names.append(tok[1] if len(tok) > 1 else "(no name)")
        if len(tok) < 2 or tok[1] != cell:
            continue
        body = [ln]
        for nxt in lines[k + 1:]:
            s = nxt.lstrip()
            if not s or s.startswith("*"):
                continue
            if not s.startswith("+"):
                break
            body.append(s[1:])
        words = []
        for part in body:
            words += re.split(r"\s\$", " " + part, maxsplit=1)[0].split()
        ports = []
        for w in words[2:]:
            if w.upper().rstrip(":") == "PARAMS":
                break
            if "=" not in w:
                ports.append(w)
        found.append(ports)
    if len(found) != 1:
        seen = ", ".join(names) if names else "none"
        raise ViafingerError(f"{where}: {len(found)} .SUBCKT {cell} lines (the .SUBCKT lines in it: {seen}); "
                             "the cell's LVS reference needs exactly one")
    return found[0]


def port_order_problems(cdl: Path, cell: str) -> list[str]:
    """[] when the reference's .SUBCKT line lists the cell's declared ports (CellDef.ports) in
    their order; otherwise one problem line naming both orders."""
    from .. import cells
    want = list(cells.get(cell).ports)
    got = subckt_ports(Path(cdl).read_text(), cell, str(cdl))
    if got == want:
        return []
    extra = [p for p in got if p not in want]
    missing = [p for p in want if p not in got]
    more = (f" (not declared: {' '.join(extra)})" if extra else "") + (f" (missing: {' '.join(missing)})"
                                                                        if missing else "")
    return [f"port order: the reference {Path(cdl).name} has .SUBCKT {cell} {' '.join(got)}; the cell declares "
            f"{' '.join(want)} (cells.get({cell!r}).ports){more}"]


@dataclass
class CellLvsResult(LvsResult):
    """A cell's LVS: `match` is netgen's verdict and the port order together; `problems` the
    port-order line (if any) then netgen's."""
    netgen_match: bool = True
    port_problems: list[str] = field(default_factory=list)


def cell_lvs(cell: str, gds: Path | None = None, cdl: Path | None = None, run: Path | None = None,
             layout: Path | None = None) -> CellLvsResult:
    """Magic-extracted cell (no parasitics) against its hand-written CDL (or `cdl`): netgen's
    verdict and the .SUBCKT port order against the cell's declared ports.  `layout`: Magic's
    extraction of `gds` already made (not extracted again); `run`: the run folder (default
    build/runs/<worker>/lvs/<cell>)."""
    gds = gds or paths.gds(cell)
    cdl = cdl or paths.cdl(cell)
    ports = port_order_problems(cdl, cell)
    run = run or paths.run_dir("lvs", cell)
    lay = layout or extract.extract(gds, cell, run / f"{cell}.ext.spice", mode="lvs")
    r = netgen_lvs(lay, cell, cdl, cell, run)
    return CellLvsResult(r.match and not ports, ports + r.problems, r.report, netgen_match=r.match,
                         port_problems=ports)


# ------------------------------------------------------------------ netgen's W / L tolerance
def tolerances(setup: Path | None = None) -> dict[str, float]:
    """{property: tolerance} of our netgen setup (netgen_setup.tcl's `tolerance {l ..} {w ..}`):
    netgen fails a pair of values a, b when 2|a - b| / (a + b) exceeds it (netcmp.c,
    PropertyCheckMismatch)."""
    text = (setup or HERE / "netgen_setup.tcl").read_text()
    lines = [ln for ln in text.splitlines() if not ln.lstrip().startswith("#") and " tolerance " in ln]
    found = {(k.lower(), float(v)) for ln in lines for k, v in re.findall(r"\{(\w+)\s+([0-9.eE+-]+)\}", ln)}
    out: dict[str, float] = {}
    for k, v in sorted(found):
        if k in out:
            raise ViafingerError(f"netgen setup: two tolerances for {k}: {out[k]} and {v}")
        out[k] = v
    if not out:
        raise ViafingerError("netgen setup: no `tolerance {..}` line")
    return out


def netgen_delta(a: float, b: float) -> float:
    """netgen's measure of two property values (netcmp.c): 2|a - b| / (a + b)."""
    return 2 * abs(a - b) / (a + b)
