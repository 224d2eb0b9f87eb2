#!/usr/bin/env python3
"""PDKMaster fallback evidence: try each feature with PDKMaster 0.12.1 /
c4m-pdk-sky130 0.2.7 / c4m-flexcell 0.4.7 (/ c4m-flexio 0.4.9, a dependency)
and print what happens, one `ID key: value` line per observation.

    .venv/bin/python tools/pdkmaster_probe.py            # print observations
    .venv/bin/python tools/pdkmaster_probe.py --write    # also write docs/pdkmaster_probe.txt
                                                         #  and docs/pdkmaster.md (table)
    .venv/bin/python tools/pdkmaster_probe.py --check    # exit 1 if any line of the committed
                                                         #  docs/pdkmaster_probe.txt stopped reproducing

Documentation evidence, not a gate. Runs in ~20 s on one core (the c4m.pdk.sky130
import takes ~5 s, the two Magic runs ~1 s each). Files go to build/runs/<worker>/
pdkmaster_probe/probe/ only. Every observation is measured here, nothing is copied.
"""
from __future__ import annotations

import argparse
import difflib
import os
import subprocess
import sys
import traceback
import warnings
from pathlib import Path

REPO = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(REPO))
os.environ.setdefault("MPLBACKEND", "Agg")
os.environ.setdefault("OMP_NUM_THREADS", "1")

TXT = REPO / "docs" / "pdkmaster_probe.txt"
MD = REPO / "docs" / "pdkmaster.md"

OBS: list[tuple[str, str, str]] = []   # (id, key, value)


def note(fid: str, key: str, value) -> None:
    if isinstance(value, float):
        value = f"{value:.4f}".rstrip("0").rstrip(".") if value == value else "nan"
    OBS.append((fid, key, str(value)))
    print(f"{fid} {key}: {value}", flush=True)


def get(fid: str, key: str) -> str:
    for f, k, v in OBS:
        if f == fid and k == key:
            return v
    return "(not observed)"


def last_line(exc: BaseException) -> str:
    """`Type: message @ file:line` of the frame that raised, path from site-packages."""
    tb = traceback.extract_tb(exc.__traceback__)[-1]
    fn = tb.filename.split("site-packages/")[-1]
    msg = f"{type(exc).__name__}: {exc}".rstrip(": ")
    return f"{msg} @ {fn}:{tb.lineno} `{(tb.line or '').strip()}`"


# --------------------------------------------------------------------------- helpers on GDS
def kdb():
    import klayout.db as db
    return db


def region(ly, cell, l: int, d: int):
    db = kdb()
    return db.Region(cell.begin_shapes_rec(ly.layer(l, d))).merged()


def written_layers(ly, cell) -> list[str]:
    out = []
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        if not cell.begin_shapes_rec(li).at_end():
            out.append(f"{info.layer}/{info.datatype}")
    return sorted(out, key=lambda s: tuple(int(x) for x in s.split("/")))


def boxes(r) -> str:
    return " ".join(f"({p.bbox().left/1000:g},{p.bbox().bottom/1000:g};{p.bbox().right/1000:g},{p.bbox().top/1000:g})"
                    for p in r.each()) or "none"


def magic_drc(gds: Path, top: str, run: Path) -> dict[str, int]:
    """Magic drc(full) of `top`, box grown 2 um; counts per rule from `drc listall why`."""
    from viafinger import kit
    tcl = run / f"drc_{top}.tcl"
    tcl.write_text(f"""gds read {gds}
if {{[lsearch [cellname list allcells] {top}] < 0}} {{ puts "PROBE_NOCELL"; quit -noprompt }}
load {top}
select top cell
box grow c 2um
drc style drc(full)
drc check
drc catchup
foreach {{why boxes}} [drc listall why] {{ puts "PROBE_WHY [llength $boxes] $why" }}
puts PROBE_DONE
quit -noprompt
""")
    from viafinger.signoff import magic
    p = magic.run_file(tcl, run, f"drc_{top}")
    if "PROBE_DONE" not in p.stdout:
        raise RuntimeError(f"Magic DRC of {top} did not finish (see {run}/drc_{top}.log)")
    counts: dict[str, int] = {}
    for line in p.stdout.splitlines():
        if line.startswith("PROBE_WHY "):
            _, n, why = line.split(" ", 2)
            counts[why] = counts.get(why, 0) + int(n)
    return counts


def latchup(why: str) -> bool:
    return "(LU." in why or "(nwell.4)" in why


# --------------------------------------------------------------------------- features
def f1_rules(sky130) -> None:
    from viafinger import tech as vtech
    prims = sky130.tech.primitives
    r = vtech.pdkmaster_rules()
    note("F1", "call", "viafinger.tech.pdkmaster_rules() <- c4m.pdk.sky130.tech.primitives")
    note("F1", "rules_read", len(r))
    for k in ("poly.width", "licon.width", "li.width", "met1.width", "met1.area", "nfet.min_w",
              "pfet.min_w", "gate.min_l"):
        note("F1", k, r[k])
    note("F1", "licon.diff_enc (min,max)", f"{r['licon.diff_enc']}, {r['licon.diff_enc_dir']}")
    note("F1", "licon.gate_space", r["licon.gate_space"])
    note("F1", "li.min_area", prims["li"].min_area)
    names = {p.name for p in prims}
    note("F1", "npc_primitive", "npc" in names)
    note("F1", "overrides", ", ".join(sorted(vtech.OVERRIDES)))


def _fet_circuit(sky130, name, fet, w, n, series=False):
    """n transistors of `fet`; fingers share diffusion (s|g|y|g|s), or a series stack."""
    ckt = sky130.cktfab.new_circuit(name=name)
    ms = [ckt.instantiate(fet, name=f"m{i}", l=0.15, w=w) for i in range(n)]
    nets = {}

    def net(nm):
        if nm not in nets:
            nets[nm] = ckt.new_net(name=nm, external=True)
        return nets[nm]
    for i, m in enumerate(ms):
        net("b").childports += m.ports["bulk"]
        if series:
            net(f"g{i}").childports += m.ports["gate"]
            net(f"n{i}").childports += m.ports["sourcedrain1"]
            net(f"n{i+1}").childports += m.ports["sourcedrain2"]
        else:
            net("a").childports += m.ports["gate"]
            outer, inner = ("s", "y") if i % 2 == 0 else ("y", "s")
            net(outer).childports += m.ports["sourcedrain1"]
            net(inner).childports += m.ports["sourcedrain2"]
    return ckt, ms, nets


def _export(sky130, layout, name, run: Path, textgds=None):
    from pdkmaster.io.klayout import export2db
    ly = export2db(layout, gds_layers=sky130.gds_layers, textgds_layers=textgds or {},
                   cell_name=name, add_pin_label=bool(textgds))
    gds = run / f"{name}.gds"
    ly.write(str(gds))
    return ly, ly.cell(name), gds


def f2_fingers(sky130, run: Path) -> None:
    from pdkmaster.design import layout as lay
    from pdkmaster.technology import geometry as geo
    prims = sky130.tech.primitives
    licon, mcon = prims["licon"], prims["mcon"]
    Spec = lay.MOSFETInstSpec
    note("F2", "call", "layoutfab.new_circuitlayouter(...).transistors_layout(MOSFETInstSpec(contact_left=licon, contact_right=licon) x2), w=0.42 l=0.15; export2db(gds_layers=sky130.gds_layers)")
    for fet in ("nfet_01v8_sc", "pfet_01v8_hvt"):
        ckt, ms, nets = _fet_circuit(sky130, f"fing_{fet}", prims[fet], 0.42, 2)
        cl = sky130.layoutfab.new_circuitlayouter(circuit=ckt, boundary=None)
        with warnings.catch_warnings(record=True) as wrn:
            warnings.simplefilter("always")
            try:
                l = cl.transistors_layout(trans_specs=[Spec(inst=m, contact_left=licon, contact_right=licon) for m in ms])
                cl.place(l, origin=geo.origin)
            except Exception as e:  # noqa: BLE001
                note("F2", f"{fet}.draw", f"FAIL {last_line(e)}")
                continue
        note("F2", f"{fet}.draw", "ok")
        note("F2", f"{fet}.runtime_warnings", len([w for w in wrn if "deprecat" in str(w.message).lower()
                                                    or issubclass(w.category, DeprecationWarning)]))
        ly, c, gds = _export(sky130, cl.layout, f"fing_{fet}", run)
        diff = region(ly, c, 65, 20)
        note("F2", f"{fet}.diff_regions", diff.count())
        note("F2", f"{fet}.licon", region(ly, c, 66, 44).count())
        note("F2", f"{fet}.gates", (region(ly, c, 66, 20) & diff).count())
        note("F2", f"{fet}.layers", " ".join(written_layers(ly, c)))
        if fet == "nfet_01v8_sc":
            counts = magic_drc(gds, f"fing_{fet}", run)
            note("F2", f"{fet}.magic_errors_total", sum(counts.values()))
            note("F2", f"{fet}.magic_errors_not_latchup", sum(v for k, v in counts.items() if not latchup(k)))
    # series stack: no contact between the two gates
    ckt, ms, nets = _fet_circuit(sky130, "stack", prims["nfet_01v8_sc"], 0.42, 2, series=True)
    cl = sky130.layoutfab.new_circuitlayouter(circuit=ckt, boundary=None)
    try:
        l = cl.transistors_layout(trans_specs=[Spec(inst=ms[0], contact_left=licon, contact_right=None),
                                               Spec(inst=ms[1], contact_left=None, contact_right=licon)])
        cl.place(l, origin=geo.origin)
        ly, c, gds = _export(sky130, cl.layout, "stack", run)
        counts = magic_drc(gds, "stack", run)
        note("F2", "series_stack.draw", f"ok licon={region(ly, c, 66, 44).count()} diff_regions={region(ly, c, 65, 20).count()}")
        note("F2", "series_stack.magic_errors_not_latchup", sum(v for k, v in counts.items() if not latchup(k)))
    except Exception as e:  # noqa: BLE001
        note("F2", "series_stack.draw", f"FAIL {last_line(e)}")

    # layers the export can write: a substrate tap, a poly contact and a li pin with a label
    ckt = sky130.cktfab.new_circuit(name="layers")
    vnb, a = ckt.new_net(name="VNB", external=True), ckt.new_net(name="A", external=True)
    cl = sky130.layoutfab.new_circuitlayouter(circuit=ckt, boundary=None)
    cl.add_wire(net=vnb, wire=licon, bottom=prims["difftap"], bottom_implant=prims["psdm"],
                bottom_enclosure="wide", columns=2)
    cl.add_wire(net=a, wire=licon, bottom=prims["poly"], origin=geo.Point(x=2.0, y=0.0))
    cl.add_wire(net=a, wire=prims["li"], pin=prims["li.pin"],
                shape=geo.Rect(left=1.9, bottom=-0.2, right=2.1, top=0.6))
    ly, c, gds = _export(sky130, cl.layout, "layers", run, textgds={"li.pin": (67, 5)})
    note("F2", "export.call", "add_wire(licon on difftap+psdm) [tap]; add_wire(licon on poly); add_wire(li, pin=li.pin); export2db(textgds_layers={'li.pin': (67, 5)})")
    note("F2", "export.tap_written_on", " ".join(sorted({l for l in written_layers(ly, c) if l.startswith("65/")})))
    lay_set = set(written_layers(ly, c))
    note("F2", "export.65/44_written", "65/44" in lay_set)
    note("F2", "export.npc_95/20_written", "95/20" in lay_set)
    note("F2", "export.li_pin_67/16_written", "67/16" in lay_set)
    note("F2", "export.li_label_67/5_written", "67/5" in lay_set)
    gl = {tuple(v) if isinstance(v, tuple) else (v, 0) for v in sky130.gds_layers.values()}
    for want in ((64, 16), (122, 16), (64, 5), (64, 59), (95, 20), (65, 44)):
        note("F2", f"gds_layers_has_{want[0]}/{want[1]}", want in gl)


def f3_w036(sky130) -> None:
    from pdkmaster.design import layout as lay
    prims = sky130.tech.primitives
    licon = prims["licon"]
    note("F3", "call", "transistors_layout(MOSFETInstSpec(inst=nfet_01v8_sc w=0.36 l=0.15, contact_left=licon, contact_right=licon))")
    for w in (0.42, 0.36):
        ckt, ms, _ = _fet_circuit(sky130, f"w{w}", prims["nfet_01v8_sc"], w, 1)
        cl = sky130.layoutfab.new_circuitlayouter(circuit=ckt, boundary=None)
        try:
            cl.transistors_layout(trans_specs=[lay.MOSFETInstSpec(inst=ms[0], contact_left=licon, contact_right=licon)])
            note("F3", f"w={w}", "ok")
        except Exception as e:  # noqa: BLE001
            note("F3", f"w={w}", last_line(e))
            lay_frames = [f for f in traceback.extract_tb(e.__traceback__) if "/design/layout/" in f.filename]
            if lay_frames:
                f = lay_frames[-1]
                note("F3", f"w={w}.layouter_frame", f"{f.filename.split('site-packages/')[-1]}:{f.lineno} in {f.name}")
    enc = prims["licon"].min_bottom_enclosure[0]
    note("F3", "licon_in_difftap_enclosure", f"{enc.first}, {enc.second}")
    note("F3", "rows_for_w=0.36", int((0.36 - 2 * enc.second - licon.width) // (licon.width + licon.min_space) + 1))


def f4_li_area(sky130, run: Path) -> None:
    from pdkmaster.technology import geometry as geo
    prims = sky130.tech.primitives
    ckt = sky130.cktfab.new_circuit(name="liarea")
    n = ckt.new_net(name="n", external=True)
    cl = sky130.layoutfab.new_circuitlayouter(circuit=ckt, boundary=None)
    cl.add_wire(net=n, wire=prims["mcon"])
    cl.add_wire(net=n, wire=prims["licon"], bottom=prims["poly"], origin=geo.Point(x=3.0, y=0.0))
    ly, c, _ = _export(sky130, cl.layout, "liarea", run)
    note("F4", "call", "circuitlayouter.add_wire(net, wire=mcon) (automatic li/met1 around one mcon); add_wire(wire=licon, bottom=poly)")
    li = region(ly, c, 67, 20)
    m1 = region(ly, c, 68, 20)
    areas = sorted(p.area() / 1e6 for p in li.each())
    note("F4", "li_areas_um2", " ".join(f"{a:.4f}" for a in areas))
    mcon_li = min(areas)
    note("F4", "mcon_li_area_um2", mcon_li)
    note("F4", "below_li.6_0.0561", mcon_li < 0.0561 - 1e-9)
    a1 = sum(p.area() for p in m1.each()) / 1e6
    note("F4", "mcon_met1_area_um2", a1)
    note("F4", "below_met1.6_0.083", a1 < prims["m1"].min_area - 1e-9)


def f5_flexcell(sky130, run: Path) -> None:
    from c4m.flexcell import factory as fcf
    from c4m.flexcell import activecolumnscell as acc
    from pdkmaster.design import library as lbry
    from pdkmaster.io.klayout import export2db
    prims = sky130.tech.primitives
    kw = dict(tech=sky130.tech, nmos=prims["nfet_01v8_sc"], nmos_min_w=0.36, pmos=prims["pfet_01v8_hvt"],
              pmos_min_w=0.42, cell_height=2.72, cell_horplacement_grid=0.46, m1_vssrail_width=0.48,
              m1_vddrail_width=0.48, well_edge_height=1.305, inside=prims["areaid_sc"])
    note("F5", "call", "c4m.flexcell.factory.StdCellCanvas(nmos=nfet_01v8_sc, nmos_min_w=0.36, pmos=pfet_01v8_hvt, pmos_min_w=0.42, cell_height=2.72, cell_horplacement_grid=0.46, m1_vssrail_width=0.48, m1_vddrail_width=0.48, well_edge_height=1.305, inside=areaid_sc); StdCellFactory(canvas=...)")
    try:
        canvas = fcf.StdCellCanvas(**kw)
    except Exception as e:  # noqa: BLE001
        note("F5", "canvas", f"FAIL {last_line(e)}")
        return
    note("F5", "canvas", "accepted")
    note("F5", "canvas_rail_layer(contact top)", canvas._metal1.name)
    lib = lbry.RoutingGaugeLibrary(name="HDProbe", tech=sky130.tech, routinggauge=canvas.routinggauge)
    fab = fcf.StdCellFactory(lib=lib, cktfab=sky130.cktfab, layoutfab=sky130.layoutfab, canvas=canvas)
    built = {}
    for label, make in (("inv(drive=0)", lambda: fab.inv(drive=0)), ("inv(drive=1)", lambda: fab.inv(drive=1)),
                        ("nand(drive=0)", lambda: fab.nand(drive=0)), ("nand(drive=1)", lambda: fab.nand(drive=1)),
                        ("xor(drive=0)", lambda: fab.xor(drive=0)), ("xor(drive=1)", lambda: fab.xor(drive=1))):
        try:
            cell = make()
            cell.layout  # noqa: B018 (builds the layout)
            built[label] = cell
            note("F5", label, f"ok {cell.name} width={cell.layout.boundary.right - cell.layout.boundary.left:g}")
        except Exception as e:  # noqa: BLE001
            note("F5", label, last_line(e))
    cell = built.get("inv(drive=1)")
    if cell is not None:
        ly = export2db(cell, gds_layers=sky130.gds_layers)
        gds = run / "flexcell_inv.gds"
        ly.write(str(gds))
        c = ly.cell(cell.name)
        li_pin = region(ly, c, 67, 16)
        rails = [p for p in li_pin.each() if p.bbox().width() >= 1000 * (cell.layout.boundary.right - cell.layout.boundary.left) - 1]
        note("F5", "inv.rail_boxes_li", " ".join(boxes(kdb().Region(p)) for p in rails) if rails else "none")
        note("F5", "inv.met1_shapes", region(ly, c, 68, 20).count())
        diff, nw = region(ly, c, 65, 20), region(ly, c, 64, 20)
        ns, ps = region(ly, c, 93, 44), region(ly, c, 94, 20)
        note("F5", "inv.ntap_in_cell", boxes((diff & ns & nw).merged()))
        note("F5", "inv.ptap_in_cell", boxes(((diff & ps) - nw).merged()))
        note("F5", "inv.layers", " ".join(written_layers(ly, c)))
        counts = magic_drc(gds, cell.name, run)
        note("F5", "inv.magic_errors_total", sum(counts.values()))
        note("F5", "inv.magic_errors_not_latchup", sum(v for k, v in counts.items() if not latchup(k)))
        note("F5", "inv.magic_rules_violated", len(counts))

    class _WProbe(acc.ActiveColumnsCell):
        def build_generator(self):
            i = self.circuit.new_net(name="i", external=True)
            self.nmos(name="n", net=i, w_size="0.50")
            raise AssertionError("not reached")
    try:
        fab.getcreate_cell(name="wprobe", cell_class=_WProbe)
        note("F5", "w_size='0.50'", "accepted")
    except Exception as e:  # noqa: BLE001
        note("F5", "w_size='0.50'", last_line(e))


def f6_guardring(sky130, run: Path) -> None:
    import pdkmaster.design.layout as pl
    from c4m.flexcell import factory as fcf
    from c4m.flexio import IOFactory
    from pdkmaster.design import library as lbry
    from pdkmaster.io.klayout import export2db

    def ring_methods(obj):
        return sorted(n for n in dir(obj) if ("ring" in n.lower() or "guard" in n.lower()) and not n.startswith("__"))
    note("F6", "pdkmaster.LayoutFactory_ring_methods", ring_methods(pl.LayoutFactory) or "none")
    note("F6", "pdkmaster.CircuitLayouter_ring_methods", ring_methods(pl._circuitlayouter._CircuitLayouter) or "none")
    note("F6", "flexcell.StdCellFactory_ring_methods", ring_methods(fcf.StdCellFactory) or "none")
    note("F6", "flexio.IOFactory_ring_methods", ring_methods(IOFactory) or "none")
    from c4m.pdk.sky130.io import Sky130IOFactory
    lib = lbry.Library(name="GRProbe", tech=sky130.tech)
    fab = Sky130IOFactory(lib=lib, cktfab=sky130.cktfab, layoutfab=sky130.layoutfab)
    note("F6", "call", "c4m.pdk.sky130.io.Sky130IOFactory(...).guardring(type_='p', width=3.0, height=2.72)")
    try:
        cell = fab.guardring(type_="p", width=3.0, height=2.72)
        ly = export2db(cell, gds_layers=sky130.gds_layers)
        c = ly.cell(cell.name)
        note("F6", "guardring", f"ok {cell.name}")
        note("F6", "guardring.ring_width", fab.computed.guardring_width)
        note("F6", "guardring.layers", " ".join(written_layers(ly, c)))
        note("F6", "guardring.diff_outer", boxes(kdb().Region(region(ly, c, 65, 20).bbox())))
    except Exception as e:  # noqa: BLE001
        note("F6", "guardring", last_line(e))


# --------------------------------------------------------------------------- table
def table() -> list[tuple[str, str, str, str]]:
    """(feature, verdict, call, observed) rows, each built from the observations above."""
    def ok(fid, key):
        return get(fid, key).startswith("ok")
    rows = []
    rows.append((
        "Rule values (widths, spaces, enclosures, min W/L)",
        "PDKMaster",
        f"`{get('F1', 'call')}`",
        f"{get('F1', 'rules_read')} values read (poly.width {get('F1', 'poly.width')}, nfet.min_w {get('F1', 'nfet.min_w')}, "
        f"pfet.min_w {get('F1', 'pfet.min_w')}). Gaps overridden in viafinger/tech.py OVERRIDES: li.min_area = "
        f"{get('F1', 'li.min_area')}, npc primitive = {get('F1', 'npc_primitive')}, licon in diff (min,max) = "
        f"{get('F1', 'licon.diff_enc (min,max)')} (tap value), contact-gate {get('F1', 'licon.gate_space')}."))
    draws = ok("F2", "nfet_01v8_sc.draw") and ok("F2", "pfet_01v8_hvt.draw")
    rows.append((
        "Fingered nfet/pfet, shared diffusion (circuit layouter)",
        "PDKMaster draws it" if draws else "fallback",
        f"`{get('F2', 'call')}`",
        f"nfet: {get('F2', 'nfet_01v8_sc.draw')}, {get('F2', 'nfet_01v8_sc.diff_regions')} diffusion region, "
        f"{get('F2', 'nfet_01v8_sc.gates')} gates, {get('F2', 'nfet_01v8_sc.licon')} licon; pfet_01v8_hvt: "
        f"{get('F2', 'pfet_01v8_hvt.draw')}; Magic errors other than latch-up (nfet): "
        f"{get('F2', 'nfet_01v8_sc.magic_errors_not_latchup')}; series stack: {get('F2', 'series_stack.draw')}, "
        f"{get('F2', 'series_stack.magic_errors_not_latchup')} non-latch-up errors. Runtime deprecation warnings: "
        f"{get('F2', 'nfet_01v8_sc.runtime_warnings')} (deprecation is stated in the class docstrings only)."))
    rows.append((
        "GDS export of the template layers",
        "fallback (klayout.db)" if "True" not in (get("F2", "export.65/44_written"), get("F2", "gds_layers_has_64/16"))
        else "PDKMaster",
        f"`{get('F2', 'export.call')}`",
        f"tap written on {get('F2', 'export.tap_written_on')} (65/44 written: {get('F2', 'export.65/44_written')}); "
        f"npc 95/20 written over a poly contact: {get('F2', 'export.npc_95/20_written')}; gds_layers has 64/16: "
        f"{get('F2', 'gds_layers_has_64/16')}, 122/16: {get('F2', 'gds_layers_has_122/16')}, 64/5: "
        f"{get('F2', 'gds_layers_has_64/5')}, 64/59: {get('F2', 'gds_layers_has_64/59')}; li pin 67/16: "
        f"{get('F2', 'export.li_pin_67/16_written')}, label 67/5 (via textgds_layers): {get('F2', 'export.li_label_67/5_written')}. "
        "Magic does not see npc and reads a 65/20 tap as diffusion, so these layers are drawn by klayout.db."))
    w36 = get("F3", "w=0.36")
    rows.append((
        "Automatic layout of a contacted W=0.36 sc nfet",
        "PDKMaster" if w36 == "ok" else "fallback (hand-placed contacts)",
        f"`{get('F3', 'call')}`",
        f"W=0.36: {w36} (from {get('F3', 'w=0.36.layouter_frame')}); W=0.42: {get('F3', 'w=0.42')}. Cause: licon-in-difftap enclosure "
        f"({get('F3', 'licon_in_difftap_enclosure')}) gives {get('F3', 'rows_for_w=0.36')} contact rows at W=0.36."))
    rows.append((
        "Automatic mcon/li (li.6 minimum area 0.0561 um^2)",
        "fallback (li grown to li.6)" if get("F4", "below_li.6_0.0561") == "True" else "PDKMaster",
        f"`{get('F4', 'call')}`",
        f"li drawn under one mcon: {get('F4', 'mcon_li_area_um2')} um^2 (below li.6: {get('F4', 'below_li.6_0.0561')}); "
        f"li areas drawn: {get('F4', 'li_areas_um2')}; met1 around the mcon {get('F4', 'mcon_met1_area_um2')} um^2 "
        f"(below met1.6 0.083: {get('F4', 'below_met1.6_0.083')}, although the tech states m1 min_area)."))
    rows.append((
        "c4m-flexcell StdCellCanvas 2.72 / 0.46 / rail 0.48",
        "fallback (viafinger/template.py)" if (get("F5", "inv.met1_shapes") == "0" or not ok("F5", "xor(drive=1)"))
        else "c4m-flexcell",
        f"`{get('F5', 'call')}`",
        f"canvas {get('F5', 'canvas')}; rails on {get('F5', 'canvas_rail_layer(contact top)')} inside the cell "
        f"{get('F5', 'inv.rail_boxes_li')}, met1 shapes {get('F5', 'inv.met1_shapes')}; taps in the cell: ntap "
        f"{get('F5', 'inv.ntap_in_cell')}, ptap {get('F5', 'inv.ptap_in_cell')}; w_size='0.50': "
        f"{get('F5', 'w_size=' + repr('0.50'))}; inv(drive=0): {get('F5', 'inv(drive=0)')}; nand(drive=0): "
        f"{get('F5', 'nand(drive=0)')}; xor(drive=0): {get('F5', 'xor(drive=0)')}; xor(drive=1): "
        f"{get('F5', 'xor(drive=1)')}; nand(drive=1): {get('F5', 'nand(drive=1)')}; inv(drive=1): "
        f"{get('F5', 'inv(drive=1)')}, lone-cell Magic errors {get('F5', 'inv.magic_errors_total')} "
        f"({get('F5', 'inv.magic_errors_not_latchup')} without LU/nwell.4)."))
    rows.append((
        "Guard-ring generator",
        "fallback (klayout.db: `viafinger/taps.py` guard_ring(), tie(); licon/mcon placed on the ring)",
        f"`{get('F6', 'call')}`",
        f"PDKMaster LayoutFactory/CircuitLayouter ring methods: {get('F6', 'pdkmaster.LayoutFactory_ring_methods')}/"
        f"{get('F6', 'pdkmaster.CircuitLayouter_ring_methods')}; c4m-flexcell: {get('F6', 'flexcell.StdCellFactory_ring_methods')}; "
        f"c4m-flexio IOFactory has {get('F6', 'flexio.IOFactory_ring_methods')}: {get('F6', 'guardring')}, fixed ring width "
        f"{get('F6', 'guardring.ring_width')}, layers {get('F6', 'guardring.layers')} (tap on 65/20, no mcon/met1)."))
    return rows


def write_md() -> None:
    esc = lambda s: s.replace("|", "\\|")  # noqa: E731
    lines = [
        "# PDKMaster: what it does for viafinger, and where we fall back",
        "",
        "Base asked for: PDKMaster 0.12.1, c4m-pdk-sky130 0.2.7, c4m-flexcell 0.4.7 (c4m-flexio 0.4.9 comes",
        "with c4m-pdk-sky130). Rule values come from the PDKMaster tech object (`viafinger/tech.py`);",
        "drawing is done with `klayout.db` where PDKMaster fails. Every row below is produced by",
        "`tools/pdkmaster_probe.py --write` from its own run (raw lines: `docs/pdkmaster_probe.txt`);",
        "`tools/pdkmaster_probe.py --check` exits 1 when a recorded line stops reproducing.",
        "",
        "| Feature | PDKMaster or fallback | Call | Observed (message / evidence) |",
        "|---|---|---|---|",
    ]
    for row in table():
        lines.append("| " + " | ".join(esc(x) for x in row) + " |")
    lines += [
        "",
        "Notes",
        "",
        "- \"Magic errors other than latch-up\" leave out LU.* and nwell.4, which every lone cell without",
        "  taps fails (kit cells too); the probe runs Magic drc(full) with the box grown 2 um.",
        "- Error messages are the last line of the traceback with the raising file:line of the pinned versions.",
        "- The guard ring of c4m-flexio is an IO-library cell: it exists, but its ring width is fixed and it",
        "  shares the export's 65/20 tap limitation, so viafinger does not use it. The ties and rings of",
        "  `viafinger/taps.py` draw taps on 65/44 with klayout.db for the same reason (row 'GDS export').",
        "",
    ]
    MD.write_text("\n".join(lines))
    write_readme_table()


README = REPO / "README.md"
BEGIN, END = "<!-- pdkmaster-table:begin -->", "<!-- pdkmaster-table:end -->"


def md_table(text: str) -> str:
    """The table lines of docs/pdkmaster.md (header to the first blank line)."""
    out, inside = [], False
    for line in text.splitlines():
        if line.startswith("| Feature"):
            inside = True
        if inside:
            if not line.strip():
                break
            out.append(line)
    return "\n".join(out)


def readme_table(text: str) -> str:
    return text[text.index(BEGIN) + len(BEGIN):text.index(END)].strip()


def write_readme_table() -> None:
    """The README carries the same table, between the markers."""
    r = README.read_text()
    i, j = r.index(BEGIN) + len(BEGIN), r.index(END)
    README.write_text(r[:i] + "\n" + md_table(MD.read_text()) + "\n" + r[j:])


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    g = ap.add_mutually_exclusive_group()
    g.add_argument("--write", action="store_true", help="write docs/pdkmaster_probe.txt and docs/pdkmaster.md")
    g.add_argument("--check", action="store_true", help="exit 1 if the committed observations differ")
    a = ap.parse_args(argv)

    from viafinger import paths
    run = paths.run_dir("pdkmaster_probe", "probe")
    with warnings.catch_warnings():
        warnings.simplefilter("ignore")
        from c4m.pdk import sky130
    for f in (f1_rules, f2_fingers, f3_w036, f4_li_area, f5_flexcell, f6_guardring):
        try:
            if f in (f1_rules, f3_w036):
                f(sky130)
            else:
                f(sky130, run)
        except Exception as e:  # noqa: BLE001 -- a probe failure is itself an observation
            note(f.__name__.split("_")[0].upper(), "probe_error", last_line(e))
    text = "".join(f"{fid} {k}: {v}\n" for fid, k, v in OBS)
    if a.write:
        TXT.write_text(text)
        write_md()
        print(f"wrote {TXT.relative_to(REPO)} and {MD.relative_to(REPO)}", file=sys.stderr)
    if a.check:
        if not TXT.exists():
            print(f"CHECK FAIL: {TXT} missing (run with --write)", file=sys.stderr)
            return 1
        old = TXT.read_text().splitlines()
        new = text.splitlines()
        if old != new:
            print("CHECK FAIL: observations changed:", file=sys.stderr)
            sys.stderr.writelines(l + "\n" for l in difflib.unified_diff(old, new, "recorded", "observed", lineterm=""))
            return 1
        print(f"CHECK OK: {len(new)} observations reproduce", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
