"""Command line: `python -m viafinger <job>` (the Makefile calls these).

Every error is one line on stderr ("viafinger: error: ...") and exit 2;
inputs are checked before anything is written.
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

from .errors import ViafingerError


def _cells(args) -> list[str]:
    from . import cells
    names = args.cell or cells.names()
    for n in names:
        cells.get(n)
    return names


def _corners(args) -> list[str]:
    from . import spec
    keys = args.corner or spec.corner_keys()
    return [spec.corner(k)["key"] for k in keys]


def cmd_gds(args) -> None:
    from . import build, kit
    kit.check()
    for p in build.build_all(_cells(args)):
        print(p)


def cmd_fet(args) -> None:
    """Draw one FET test cell (the PCell wired as one device) to a GDS."""
    from . import kit
    from .primitives import check_fet, fet_testcell
    check_fet(args.kind, args.w, args.nf, args.l)   # bad input fails before any write
    kit.check()
    cv = fet_testcell(args.kind, args.w, args.nf, l=args.l)
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    cv.write(out)
    print(out)


def cmd_drc(args) -> None:
    from . import kit, paths
    from .signoff import drc, layers
    kit.check()
    bad = 0
    for c in _cells(args):
        r = drc.cell_in_context(paths.gds(c), c)
        k = drc.klayout_drc(r.report.parent / f"ctx_{c}.gds", f"ctx_{c}", r.report.parent)
        le = layers.check(paths.gds(c), c)
        print(r.summary())
        print(k.summary())
        print(f"layers {c}: {len(le)} errors " + "; ".join(le))
        bad += r.count + k.count + len(le)
    if bad:
        raise ViafingerError(f"{bad} DRC errors")


def cmd_array(args) -> None:
    """The abutment array of every registered cell (signoff/array.py), then its DRC."""
    from . import kit
    from .signoff import array
    kit.check()
    names = _cells(args)
    out = Path(args.out) if args.out else array.default_out()
    info = array.make_array(out, names, tuple(args.kit_neighbour or array.KIT_NEIGHBOURS),
                            make_folder=not args.out)
    print(info.gds)
    print(info.summary())
    if args.no_drc:
        return
    m, k = array.run_drc(info.gds, info.top)
    print(f"{m.summary()} ({m.seconds:.1f} s)")
    print(f"{k.summary()} ({k.seconds:.1f} s)")
    if m.count + k.count:
        raise ViafingerError(f"{m.count + k.count} DRC errors in the abutment array {info.gds}")


def cmd_lvs(args) -> None:
    from . import kit
    from .signoff import lvs
    kit.check()
    bad = []
    for c in _cells(args):
        r = lvs.cell_lvs(c)
        print(f"{c}: {'match' if r.match else 'MISMATCH'} {'; '.join(r.problems)}")
        if not r.match:
            bad.append(c)
    if bad:
        raise ViafingerError(f"LVS mismatch: {', '.join(bad)}")


def cmd_extract(args) -> None:
    from . import kit
    from .signoff import extract
    kit.check()
    cs, ks = _cells(args), _corners(args)
    for c in cs:
        for k in ks:
            print(extract.extract_for_corner(c, k))


def cmd_liberty(args) -> None:
    from . import kit
    from .char import characterize
    kit.check()
    cs, ks = _cells(args), _corners(args)
    for p in characterize.characterize(cs, ks):
        print(p)


def cmd_lef(args) -> None:
    from . import kit
    from .views import lef
    kit.check()
    for c in _cells(args):
        print(lef.write_lef(c))


def cmd_verilog(args) -> None:
    from .views import verilog
    print(verilog.write_verilog())


def cmd_report(args) -> None:
    from . import kit
    from .views import report
    kit.check()
    for p in report.write_reports(_cells(args)):
        print(p)


def cmd_folding(args) -> None:
    """Drain capacitance of one W folded into 1..6 fingers: reports/folding.md, folding.svg."""
    from . import kit
    from .char import folding
    kit.check()
    for p in folding.run():
        print(p)


def cmd_kit(args) -> None:
    from . import kit
    print(kit.check())


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="viafinger", description=__doc__)
    sub = ap.add_subparsers(dest="cmd", required=True)

    def add(name, fn, cells=True, corners=False):
        p = sub.add_parser(name)
        p.set_defaults(fn=fn)
        if cells:
            p.add_argument("--cell", action="append", help="a registered cell (repeatable; default all)")
        if corners:
            p.add_argument("--corner", action="append", help="tt, ss, ff or a Liberty corner name")
        return p

    add("gds", cmd_gds)
    add("drc", cmd_drc)
    add("lvs", cmd_lvs)
    p = add("array", cmd_array)
    p.add_argument("--out", help="the array's GDS (its folder must exist; default build/array/)")
    p.add_argument("--kit-neighbour", action="append",
                   help="a sky130_fd_sc_hd cell to abut (repeatable; default inv_1, fa_1, xor2_1, fill_1)")
    p.add_argument("--no-drc", action="store_true", help="write the array only")
    add("extract", cmd_extract, corners=True)
    add("liberty", cmd_liberty, corners=True)
    add("lef", cmd_lef)
    add("verilog", cmd_verilog, cells=False)
    add("report", cmd_report)
    add("kit", cmd_kit, cells=False)
    add("folding", cmd_folding, cells=False)
    p = add("fet", cmd_fet, cells=False)
    p.add_argument("--kind", required=True)
    p.add_argument("--w", type=float, required=True)
    p.add_argument("--nf", type=int, required=True)
    p.add_argument("--l", type=float, default=0.15)
    p.add_argument("--out", required=True)
    args = ap.parse_args(argv)
    try:
        args.fn(args)
    except ViafingerError as e:
        print(f"viafinger: error: {e}", file=sys.stderr)
        return 2
    return 0
