"""Command line: `python -m viafinger <job>` (the Makefile calls these).

Every error is one line on stderr ("viafinger: error: ...") and exit 2;
inputs are checked before anything is written.
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

from .errors import BadInput, ViafingerError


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


def _write_prim(cv, out: str) -> None:
    path = Path(out)
    path.parent.mkdir(parents=True, exist_ok=True)
    cv.write(path)
    print(path)


def cmd_tie(args) -> None:
    """Draw one tie: p (substrate), n (well) or well (n tie strapped to a met1 pin VPWR)."""
    from . import kit, taps
    from .primitives import Canvas
    kind = {"well": "n"}.get(args.kind, args.kind)
    taps._check_kind(kind)
    taps.tie_contacts(args.contacts, args.length)       # bad input fails before any write
    kit.check()
    cv = Canvas.new(f"tie_{args.kind}")
    if args.kind == "well":
        taps.well_tie(cv, contacts=args.contacts, length=args.length)
    else:
        taps.tie(cv, kind, contacts=args.contacts, length=args.length)
    _write_prim(cv, args.out)


def cmd_stack(args) -> None:
    """Draw one li1-mcon-met1-via-met2 stack (or a part of it) with rows x cols cuts."""
    from . import kit
    from .primitives import Canvas, check_stack, via_stack
    check_stack(args.frm, args.to, args.rows, args.cols)
    kit.check()
    cv = Canvas.new(f"stack_{args.frm}_{args.to}_{args.rows}x{args.cols}")
    via_stack(cv, frm=args.frm, to=args.to, rows=args.rows, cols=args.cols, dir=args.dir)
    _write_prim(cv, args.out)


def cmd_ring(args) -> None:
    """Draw a guard ring around --box (its inner tap edge) or around a placed cell (--around:
    the opening it needs, or --box checked against it)."""
    from . import gallery, kit, taps
    from .primitives import Canvas
    taps._check_kind(args.kind, taps.RING_KINDS)
    if args.box is None and args.around is None:
        raise ViafingerError("ring needs --box X1 Y1 X2 Y2, --around CELL, or both")
    kit.check()
    if args.around:
        from . import cells
        cells.get(args.around)
        cv, _ = gallery.ringed(args.around, args.kind, box=tuple(args.box) if args.box else None)
    else:
        cv = Canvas.new(f"ring_{args.kind}")
        taps.guard_ring(cv, args.kind, tuple(args.box))          # refused before it draws
    _write_prim(cv, args.out)


def cmd_prims(args) -> None:
    """The primitive gallery (every primitive alone, 3 x 3 at the minimum pitch, 3 x 3
    abutted) and fa_1 in a nested guard ring; Magic + KLayout DRC, the ringed cell's LVS."""
    from . import kit
    from .signoff import prims
    kit.check()
    g = prims.gallery_drc(Path(args.out) if args.out else None)
    print(g.gallery.gds)
    bad = 0
    for (p, mode), rules in g.per_item().items():
        print(f"{p:20s} {mode:6s} {'clean' if not rules else '; '.join(rules)}")
        bad += len(rules)
    for p, why in g.gallery.not_abutted.items():
        print(f"{p:20s} abut   not drawn: {why}")
    r = prims.ringed_check()
    print(f"{r.top}: {r.magic.summary()}; {r.klayout.summary()}; LVS {'match' if r.lvs.match else 'MISMATCH'} "
          + "; ".join(r.lvs.problems))
    bad += r.magic.count + r.klayout.count + (0 if r.lvs.match else 1)
    if bad:
        raise ViafingerError(f"{bad} problems in the primitives' sign-off")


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
    if args.jobs is not None and args.jobs < 1:
        raise BadInput(f"--jobs {args.jobs}: at least 1")
    if not args.cell and not args.corner:
        for p in characterize.characterize_changed(args.jobs, full=args.full):
            print(p)
        return
    cs, ks = _cells(args), _corners(args)
    for p in characterize.characterize(cs, ks, jobs=args.jobs):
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
    """reports/<cell>.md: with --cell those pages; else the pages whose inputs changed (--full: all)."""
    from . import kit
    from .views import report
    kit.check()
    outs = report.write_reports(_cells(args)) if args.cell else report.write_changed(full=args.full)
    for p in outs:
        print(p)


def cmd_datasheet(args) -> None:
    """One-page datasheet per cell: build/datasheets/<cell>.pdf (or --out DIR) from the
    committed Liberty and report and build/gds/<cell>.gds."""
    from . import kit
    from .views import datasheet
    kit.check()
    names = _cells(args)
    for p in datasheet.write_datasheets(names, Path(args.out) if args.out else None):
        print(p)


def cmd_folding(args) -> None:
    """Drain capacitance of one W folded into 1..6 fingers: reports/folding.md, folding.svg."""
    from . import kit
    from .char import folding
    kit.check()
    for p in folding.run(full=args.full):
        print(p)


def cmd_damage(args) -> int:
    """Damaged copies of every cell, each caught by its gate (signoff/damage.py): the table,
    build/damage/damage.md; exit 1 when a damage was not caught or not applied."""
    import resource
    import time
    from . import kit
    from .signoff import damage
    names = _cells(args)
    kit.check()
    t0 = time.time()
    res = damage.run(names)
    print(damage.table(res), end="")
    print(damage.write_report(res))
    ru = [resource.getrusage(w) for w in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"damage: {len(res)} damages, wall {time.time() - t0:.1f} s, "
          f"CPU {sum(r.ru_utime + r.ru_stime for r in ru):.1f} s")
    bad = [o for o in res if not o.ok]
    if bad:
        print("viafinger: " + "; ".join(f"{o.cell} {o.damage}: {o.status}" for o in bad), file=sys.stderr)
        return 1
    return 0


def cmd_cost(args) -> None:
    """The cost of characterization and its checks, counted, measured and projected:
    reports/cost.md (viafinger/char/cost.py)."""
    from . import kit
    from .char import cost
    kit.check()
    out = cost.run(Path(args.out) if args.out else None)
    print(out.read_text(), end="")
    print(out)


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
    p = add("liberty", cmd_liberty, corners=True)
    p.add_argument("--jobs", type=int, help="corners simulated at once, each one ngspice process "
                   "(default and at most characterize.MAX_JOBS = 3)")
    p.add_argument("--full", action="store_true", help="characterize every cell, whether or not its "
                   "inputs changed (make lib FULL=1); without it and without --cell/--corner only "
                   "the cells whose inputs key differs from the one their Liberty records")
    add("lef", cmd_lef)
    add("verilog", cmd_verilog, cells=False)
    p = add("report", cmd_report)
    p.add_argument("--full", action="store_true", help="write every page, whether or not its inputs changed "
                   "(make lib FULL=1); without it and without --cell only the pages whose inputs key differs "
                   "from the one they record")
    p = add("datasheet", cmd_datasheet)
    p.add_argument("--out", help="the folder for <cell>.pdf (default build/datasheets/)")
    add("kit", cmd_kit, cells=False)
    p = add("tie", cmd_tie, cells=False)
    p.add_argument("--kind", required=True, help="p (substrate tie), n (well tie) or well (n tie + met1 pin VPWR)")
    p.add_argument("--contacts", type=int, help="licon count (or --length)")
    p.add_argument("--length", type=float, help="tap length in um (or --contacts)")
    p.add_argument("--out", required=True)
    p = add("stack", cmd_stack, cells=False)
    p.add_argument("--from", dest="frm", default="li", help="li, met1 or met2 (default li)")
    p.add_argument("--to", default="met2", help="li, met1 or met2 (default met2)")
    p.add_argument("--rows", type=int, default=1)
    p.add_argument("--cols", type=int, default=1)
    p.add_argument("--dir", default="h", help="h or v: the larger enclosures along x or y")
    p.add_argument("--out", required=True)
    p = add("ring", cmd_ring, cells=False)
    p.add_argument("--kind", required=True, help="p (p+ in substrate), n (n+ in nwell) or pn (both, nested)")
    p.add_argument("--box", type=float, nargs=4, metavar=("X1", "Y1", "X2", "Y2"),
                   help="the ring's opening (inner tap edge), um")
    p.add_argument("--around", help="a registered cell placed inside (with its ties)")
    p.add_argument("--out", required=True)
    p = add("prims", cmd_prims, cells=False)
    p.add_argument("--out", help="the gallery's GDS (default build/runs/.../viafinger_primitives.gds)")
    p = add("folding", cmd_folding, cells=False)
    p.add_argument("--full", action="store_true", help="measure and write the page whether or not its inputs "
                   "changed (make lib FULL=1)")
    add("damage", cmd_damage)
    p = add("cost", cmd_cost, cells=False)
    p.add_argument("--out", help="the page (default reports/cost.md)")
    p = add("fet", cmd_fet, cells=False)
    p.add_argument("--kind", required=True)
    p.add_argument("--w", type=float, required=True)
    p.add_argument("--nf", type=int, required=True)
    p.add_argument("--l", type=float, default=0.15)
    p.add_argument("--out", required=True)
    args = ap.parse_args(argv)
    try:
        rc = args.fn(args)
    except ViafingerError as e:
        print(f"viafinger: error: {e}", file=sys.stderr)
        return 2
    return rc if isinstance(rc, int) else 0
