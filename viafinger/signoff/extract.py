"""Magic extraction: LVS netlists (no parasitics) and C-only simulation
netlists with the corner's cell_rc extract style (spec `corners`)."""
from __future__ import annotations

import re
from pathlib import Path

from .. import paths, spec
from ..errors import ViafingerError
from . import magic


def extract(gds: Path, top: str, out: Path, *, mode: str = "lvs", style: str = "ngspice()") -> Path:
    if mode not in ("lvs", "sim"):
        raise ValueError(mode)
    run = paths.run_dir(f"ext_{mode}", f"{top}_{re.sub(r'[^A-Za-z0-9]+', '_', style)}")
    for f in run.glob("*.ext"):
        f.unlink()
    local = run / f"{top}.spice"
    if local.exists():
        local.unlink()
    script = magic.tcl_set(gds_file=gds.resolve(), top_cell=top, out_dir=run, out_file=local.name,
                           mode=mode, style=style) + magic.source("magic_ext.tcl")
    p = magic.run(script, run, name=f"ext_{top}")
    if not local.exists():
        raise ViafingerError(f"Magic extraction of {top} wrote nothing; see {run}/ext_{top}.log\n{p.stderr[-1500:]}")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(canonical(local.read_text()))
    return out


def canonical(text: str) -> str:
    """Magic writes devices and parasitic capacitors in a run-dependent order, and a
    capacitor's two nodes either way round (the values are the same); ngspice's results
    depend on the order in the last digits (ha_1's tables moved by up to 8e-4 of a value
    between two builds). Put each capacitor's nodes in order, sort the X and C cards of
    each subckt and renumber them, so that one layout always gives one netlist and one
    Liberty."""
    lines = text.replace("\n+", " ").splitlines()
    out: list[str] = []
    xs: list[str] = []
    cs: list[str] = []

    def flush() -> None:
        for i, body in enumerate(sorted(xs)):
            out.append(f"X{i} {body}")
        for i, body in enumerate(sorted(cs)):
            out.append(f"C{i} {body}")
        xs.clear()
        cs.clear()

    for line in lines:
        head = line.split(" ", 1)
        if len(head) == 2 and re.fullmatch(r"X\d+", head[0]):
            xs.append(head[1])
        elif len(head) == 2 and re.fullmatch(r"C\d+", head[0]):
            a, b, *rest = head[1].split()
            cs.append(" ".join([*sorted((a, b)), *rest]))
        else:
            if line.lower().startswith(".ends"):
                flush()
            out.append(line)
    flush()
    return "\n".join(out) + "\n"


def extract_for_corner(cell: str, corner_key: str, gds: Path | None = None) -> Path:
    """build/ext/<corner>/<cell>.spice: C-only with the corner's cell_rc style."""
    c = spec.corner(corner_key)
    gds = gds or paths.gds(cell)
    if not gds.exists():
        raise ViafingerError(f"{gds} is missing: run `make gds` first")
    return extract(gds, cell, paths.extracted(cell, c["key"]), mode="sim", style=c["cell_rc"])


def subckt_ports(netlist: Path, name: str) -> list[str]:
    """Port names of .subckt `name` (Magic's order is arbitrary: use names)."""
    text = netlist.read_text().replace("\n+", " ")
    m = re.search(rf"^\.subckt\s+{re.escape(name)}\s+([^\n]*)$", text, re.M | re.I)
    if not m:
        raise ViafingerError(f"no .subckt {name} in {netlist}")
    return [t for t in m.group(1).split() if "=" not in t]
