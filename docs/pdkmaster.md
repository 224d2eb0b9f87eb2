# PDKMaster: what it does for viafinger, and where we fall back

Base asked for: PDKMaster 0.12.1, c4m-pdk-sky130 0.2.7, c4m-flexcell 0.4.7 (c4m-flexio 0.4.9 comes
with c4m-pdk-sky130). Rule values come from the PDKMaster tech object (`viafinger/tech.py`);
drawing is done with `klayout.db` where PDKMaster fails. Every row below is produced by
`tools/pdkmaster_probe.py --write` from its own run (raw lines: `docs/pdkmaster_probe.txt`);
`tools/pdkmaster_probe.py --check` exits 1 when a recorded line stops reproducing.

| Feature | PDKMaster or fallback | Call | Observed (message / evidence) |
|---|---|---|---|
| Rule values (widths, spaces, enclosures, min W/L) | PDKMaster | `viafinger.tech.pdkmaster_rules() <- c4m.pdk.sky130.tech.primitives` | 50 values read (poly.width 0.15, nfet.min_w 0.36, pfet.min_w 0.42). Gaps overridden in viafinger/tech.py OVERRIDES: li.min_area = None, npc primitive = False, licon in diff (min,max) = 0.04, 0.12 (tap value), contact-gate 0.055. |
| Fingered nfet/pfet, shared diffusion (circuit layouter) | PDKMaster draws it | `layoutfab.new_circuitlayouter(...).transistors_layout(MOSFETInstSpec(contact_left=licon, contact_right=licon) x2), w=0.42 l=0.15; export2db(gds_layers=sky130.gds_layers)` | nfet: ok, 1 diffusion region, 2 gates, 3 licon; pfet_01v8_hvt: ok; Magic errors other than latch-up (nfet): 0; series stack: ok licon=2 diff_regions=1, 0 non-latch-up errors. Runtime deprecation warnings: 0 (deprecation is stated in the class docstrings only). |
| GDS export of the template layers | fallback (klayout.db) | `add_wire(licon on difftap+psdm) [tap]; add_wire(licon on poly); add_wire(li, pin=li.pin); export2db(textgds_layers={'li.pin': (67, 5)})` | tap written on 65/20 (65/44 written: False); npc 95/20 written over a poly contact: False; gds_layers has 64/16: False, 122/16: False, 64/5: False, 64/59: False; li pin 67/16: True, label 67/5 (via textgds_layers): True. Magic does not see npc and reads a 65/20 tap as diffusion, so these layers are drawn by klayout.db. |
| Automatic layout of a contacted W=0.36 sc nfet | fallback (hand-placed contacts) | `transistors_layout(MOSFETInstSpec(inst=nfet_01v8_sc w=0.36 l=0.15, contact_left=licon, contact_right=licon))` | W=0.36: AssertionError @ pdkmaster/technology/geometry.py:890 `assert (left < right) and (bottom < top)` (from pdkmaster/design/layout/_primitivelayouter.py:983 in Via); W=0.42: ok. Cause: licon-in-difftap enclosure (0.04, 0.12) gives 0 contact rows at W=0.36. |
| Automatic mcon/li (li.6 minimum area 0.0561 um^2) | fallback (li grown to li.6) | `circuitlayouter.add_wire(net, wire=mcon) (automatic li/met1 around one mcon); add_wire(wire=licon, bottom=poly)` | li drawn under one mcon: 0.0289 um^2 (below li.6: True); li areas drawn: 0.0289 0.0561; met1 around the mcon 0.0667 um^2 (below met1.6 0.083: True, although the tech states m1 min_area). |
| c4m-flexcell StdCellCanvas 2.72 / 0.46 / rail 0.48 | fallback (viafinger/template.py) | `c4m.flexcell.factory.StdCellCanvas(nmos=nfet_01v8_sc, nmos_min_w=0.36, pmos=pfet_01v8_hvt, pmos_min_w=0.42, cell_height=2.72, cell_horplacement_grid=0.46, m1_vssrail_width=0.48, m1_vddrail_width=0.48, well_edge_height=1.305, inside=areaid_sc); StdCellFactory(canvas=...)` | canvas accepted; rails on li inside the cell (0,0;1.38,0.48) (0,2.24;1.38,2.72), met1 shapes 0; taps in the cell: ntap (0.135,2.21;1.245,2.585), ptap (0.135,0.135;1.245,0.51); w_size='0.50': ValueError: w has to be one of ('max', 'min') @ c4m/flexcell/activecolumnscell.py:670 `raise ValueError(f"w has to be one of {w_s}")`; inv(drive=0): ValueError: Not enough height for fitting one row @ pdkmaster/design/layout/_circuitlayouter.py:666 `raise ValueError("Not enough height for fitting one row")`; nand(drive=0): ValueError: Not enough height for fitting one row @ pdkmaster/design/layout/_circuitlayouter.py:666 `raise ValueError("Not enough height for fitting one row")`; xor(drive=0): ValueError: Not enough height for fitting one row @ pdkmaster/design/layout/_circuitlayouter.py:666 `raise ValueError("Not enough height for fitting one row")`; xor(drive=1): ValueError: Not enough height for fitting one row @ pdkmaster/design/layout/_circuitlayouter.py:666 `raise ValueError("Not enough height for fitting one row")`; nand(drive=1): ok nand2_x1 width=1.84; inv(drive=1): ok inv_x1 width=1.38, lone-cell Magic errors 163 (155 without LU/nwell.4). |
| Guard-ring generator | fallback (klayout.db: `viafinger/taps.py` guard_ring(), tie(); licon/mcon placed on the ring) | `c4m.pdk.sky130.io.Sky130IOFactory(...).guardring(type_='p', width=3.0, height=2.72)` | PDKMaster LayoutFactory/CircuitLayouter ring methods: none/none; c4m-flexcell: none; c4m-flexio IOFactory has ['guardring']: ok GuardRing_P600W544HFF, fixed ring width 0.48, layers 65/20 66/44 67/20 94/20 (tap on 65/20, no mcon/met1). |

Notes

- "Magic errors other than latch-up" leave out LU.* and nwell.4, which every lone cell without
  taps fails (kit cells too); the probe runs Magic drc(full) with the box grown 2 um.
- Error messages are the last line of the traceback with the raising file:line of the pinned versions.
- The guard ring of c4m-flexio is an IO-library cell: it exists, but its ring width is fixed and it
  shares the export's 65/20 tap limitation, so viafinger does not use it. The ties and rings of
  `viafinger/taps.py` draw taps on 65/44 with klayout.db for the same reason (row 'GDS export').
