"""Independent re-derivation of the figures of reports/block.md (tests only; shares no code
with viafinger.signoff.block_report, which takes them from the flow's metrics and the
sign-off STA).

What it reads: the flow's final netlist (6_final.v), 6_final.def, the LEF files, the
corners' Liberty files, the SPEF of each corner that the sign-off extraction wrote, and
the design's SDC. What it computes:

* cell area: each instance of the final netlist (taps and fill are not in it: it is
  written without physical-only cells; the spec's tap and fill cells are refused if
  present) times its LEF SIZE;
* core area: the DEF's ROW statements (sites x site width, times the SITE height of the
  LEF), rows must not overlap;
* wirelength: the centre-line length of every routed wire segment of the DEF's NETS
  (signal nets; SPECIALNETS are the supplies), vias and patches not counted;
* worst setup / hold slack and power: a separate OpenSTA run (`sta`, the standalone
  binary, not OpenROAD) on the netlist with the SPEF of each corner: `worst_slack -max /
  -min -corner`, `report_power -corner` (default activities, the SDC's clock): its Total
  row's Internal, Switching, Leakage and Total columns (power_split(); a Total row missing,
  or a column of it missing or not a number, is an error).
"""
from __future__ import annotations

import re
import subprocess
from pathlib import Path


# ----------------------------------------------------------------------------- LEF / netlist

def lef_sizes(lefs: list[Path]) -> tuple[dict[str, tuple[float, float]], dict[str, tuple[float, float]]]:
    """({macro: (w, h)}, {site: (w, h)}) from LEF files."""
    macros, sites = {}, {}
    for f in lefs:
        text = Path(f).read_text()
        for kind, store in (("MACRO", macros), ("SITE", sites)):
            for m in re.finditer(rf"^\s*{kind}\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$", text, re.S | re.M):
                s = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", m.group(2), re.M)
                if s:
                    store[m.group(1)] = (float(s.group(1)), float(s.group(2)))
    return macros, sites


def netlist_cells(verilog: Path) -> list[tuple[str, str]]:
    """(cell, instance) of every cell instance in a flat gate-level Verilog."""
    text = re.sub(r"//[^\n]*", "", Path(verilog).read_text())
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    out = []
    for m in re.finditer(r"^\s*([A-Za-z_]\w*)\s+(\\\S+|[A-Za-z_][\w$]*)\s*\(", text, re.M):
        if m.group(1) in ("module", "input", "output", "inout", "wire", "reg", "assign", "endmodule"):
            continue
        out.append((m.group(1), m.group(2)))
    return out


def cell_area(verilog: Path, lefs: list[Path], excluded: set[str]) -> float:
    """Sum of the LEF sizes of the netlist's instances (um^2)."""
    macros, _ = lef_sizes(lefs)
    total = 0.0
    for cell, inst in netlist_cells(verilog):
        if cell in excluded:
            raise AssertionError(f"{verilog}: {inst} is a {cell} (taps and fill are not counted)")
        if cell not in macros:
            raise AssertionError(f"{verilog}: no LEF SIZE for {cell} ({inst})")
        w, h = macros[cell]
        total += w * h
    return total


# ----------------------------------------------------------------------------- DEF

def _def_units(text: str) -> float:
    m = re.search(r"^UNITS\s+DISTANCE\s+MICRONS\s+(\d+)\s*;", text, re.M)
    assert m, "DEF without UNITS DISTANCE MICRONS"
    return float(m.group(1))


def core_area(def_file: Path, lefs: list[Path]) -> float:
    """Area of the placement rows (um^2)."""
    text = Path(def_file).read_text()
    dbu = _def_units(text)
    _, sites = lef_sizes(lefs)
    rows = re.findall(r"^ROW\s+\S+\s+(\S+)\s+(-?\d+)\s+(-?\d+)\s+\S+\s+DO\s+(\d+)\s+BY\s+(\d+)"
                      r"\s+STEP\s+(\d+)\s+(\d+)\s*;", text, re.M)
    assert rows, f"{def_file}: no ROW"
    boxes = []
    for site, x, y, nx, ny, sx, sy in rows:
        w, h = sites[site]
        x0, y0 = int(x) / dbu, int(y) / dbu
        nx, ny, sx, sy = int(nx), int(ny), int(sx) / dbu, int(sy) / dbu
        x1 = x0 + (nx - 1) * sx + w if nx > 1 else x0 + w
        y1 = y0 + (ny - 1) * sy + h if ny > 1 else y0 + h
        boxes.append((x0, y0, x1, y1))
    for i, a in enumerate(boxes):
        for b in boxes[i + 1:]:
            ox = min(a[2], b[2]) - max(a[0], b[0])
            oy = min(a[3], b[3]) - max(a[1], b[1])
            assert ox <= 1e-6 or oy <= 1e-6, f"rows overlap: {a} {b}"
    return sum((x1 - x0) * (y1 - y0) for x0, y0, x1, y1 in boxes)


def wirelength(def_file: Path) -> float:
    """Centre-line length of the routed wires of NETS (um)."""
    text = Path(def_file).read_text()
    dbu = _def_units(text)
    m = re.search(r"^NETS\s+\d+\s*;(.*?)^END\s+NETS", text, re.S | re.M)
    assert m, f"{def_file}: no NETS section"
    total = 0
    point = re.compile(r"\(\s*(\*|-?\d+)\s+(\*|-?\d+)(?:\s+-?\d+)?\s*\)")
    for stmt in m.group(1).split(";"):
        # each wire: ROUTED|NEW layer [TAPER...] ( x y [ext] ) ( x|* y|* [ext] ) ... [via]
        for wire in re.split(r"\+\s*(?:ROUTED|FIXED|COVER|NOSHIELD)\b|\bNEW\b", stmt)[1:]:
            wire = wire.split("RECT")[0].split("VIRTUAL")[0]
            pts, x, y = [], None, None
            for px, py in point.findall(wire):
                x = x if px == "*" else int(px)
                y = y if py == "*" else int(py)
                pts.append((x, y))
            for (x0, y0), (x1, y1) in zip(pts, pts[1:]):
                total += abs(x1 - x0) + abs(y1 - y0)
    return total / dbu


# ----------------------------------------------------------------------------- OpenSTA

_STA = """define_corners {corners}
{libs}
read_verilog {netlist}
link_design {top}
read_sdc {sdc}
set_propagated_clock [all_clocks]
{spefs}
puts "VFB setup [worst_slack -max -corner {setup}]"
puts "VFB hold [worst_slack -min -corner {hold}]"
report_power -corner {typical} -digits 8
puts "VFB done"
"""


_TOTAL_ROW = re.compile(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+%\s*$", re.M)


def power_split(report: str) -> dict[str, float]:
    """{'power_tt': total (mW), 'power_internal_tt', 'power_switching_tt' (mW),
    'power_leakage_tt' (nW)} from the Total row of report_power's text: the four numbers and
    the share after them; no such row, or a column of it not a number, is an error."""
    rows = _TOTAL_ROW.findall(report)
    assert len(rows) == 1, f"report_power: {len(rows)} Total rows of four figures and a share, want one"
    got = {}
    for name, v in zip(("internal", "switching", "leakage", "total"), rows[0]):
        try:
            got[name] = float(v)
        except ValueError:
            raise AssertionError(f"report_power: the Total row's {name} {v!r} is not a number") from None
    return {"power_tt": got["total"] * 1e3, "power_internal_tt": got["internal"] * 1e3,
            "power_switching_tt": got["switching"] * 1e3, "power_leakage_tt": got["leakage"] * 1e9}


def sta(netlist: Path, top: str, libs: dict[str, list[Path]], spefs: dict[str, Path], sdc: Path,
        setup: str, hold: str, typical: str, run: Path) -> dict[str, float]:
    """{'setup_ss': worst setup slack at `setup` (ns), 'hold_ff': worst hold slack at `hold`
    (ns), 'power_tt': total power at `typical` (mW) and its parts (power_split)} from
    standalone OpenSTA."""
    corners = list(libs)
    netlist, sdc = Path(netlist).resolve(), Path(sdc).resolve()
    libs = {c: [Path(l).resolve() for l in ls] for c, ls in libs.items()}
    spefs = {c: Path(s).resolve() for c, s in spefs.items()}
    run.mkdir(parents=True, exist_ok=True)
    tcl = run / "blockfig_sta.tcl"
    tcl.write_text(_STA.format(
        corners=" ".join(corners),
        libs="\n".join(f"read_liberty -corner {c} {l}" for c in corners for l in libs[c]),
        netlist=netlist, top=top, sdc=sdc,
        spefs="\n".join(f"read_spef -corner {c} {spefs[c]}" for c in corners),
        setup=setup, hold=hold, typical=typical))
    p = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(tcl)], cwd=run,
                       capture_output=True, text=True, stdin=subprocess.DEVNULL)
    (run / "blockfig_sta.log").write_text(p.stdout + "\n--- stderr ---\n" + p.stderr)
    assert p.returncode == 0 and "VFB done" in p.stdout, f"OpenSTA failed; see {run}/blockfig_sta.log"
    assert not re.search(r"^(Error|Warning)\b.*(spef|SPEF|not found|unknown)", p.stdout + p.stderr, re.M), \
        f"OpenSTA warned about its inputs; see {run}/blockfig_sta.log"
    setup_s = float(re.search(r"^VFB setup (\S+)$", p.stdout, re.M).group(1))
    hold_s = float(re.search(r"^VFB hold (\S+)$", p.stdout, re.M).group(1))
    try:
        power = power_split(p.stdout)
    except AssertionError as e:
        raise AssertionError(f"{e}; see {run}/blockfig_sta.log") from None
    return {"setup_ss": setup_s, "hold_ff": hold_s, **power}
