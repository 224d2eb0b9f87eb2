"""The one tech module: GDS layers and design-rule values.

Rule values come from c4m-pdk-sky130's PDKMaster technology object
(`c4m.pdk.sky130.tech`).  Where the kit's own cells and Magic's sky130A deck
accept a tighter value than PDKMaster states, or where PDKMaster has no such
rule at all, OVERRIDES names the value used and the Magic (or kit) rule that
allows it; tests/test_rules.py proves Magic accepts each override value and
rejects it 0.005 um tighter.
"""
from __future__ import annotations

import contextlib
import functools
import os
import warnings
from dataclasses import dataclass

GRID = 0.005  # manufacturing grid, um
DBU = 0.001   # GDS database unit, um

# name: (layer, datatype) -- the kit's GDS numbers (sky130A)
LAYERS: dict[str, tuple[int, int]] = {
    "nwell": (64, 20),
    "nwell.pin": (64, 16),
    "nwell.label": (64, 5),
    "pwell.pin": (122, 16),
    "pwell.label": (64, 59),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "poly.pin": (66, 16),
    "poly.label": (66, 5),
    "licon": (66, 44),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "hvtp": (78, 44),
    "li": (67, 20),
    "li.pin": (67, 16),
    "li.label": (67, 5),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1.pin": (68, 16),
    "met1.label": (68, 5),
    "via": (68, 44),
    "met2": (69, 20),
    "met2.pin": (69, 16),
    "met2.label": (69, 5),
    "areaid.sc": (81, 4),
    "outline": (236, 0),
}


@dataclass(frozen=True)
class Override:
    rule: str           # our rule name
    pdkmaster: float | None  # what PDKMaster states (None: no such rule there)
    value: float        # what we draw with
    magic_rule: str     # the kit/Magic rule that allows the value
    why: str


# One table: every value that differs from, or is missing in, PDKMaster.
OVERRIDES: dict[str, Override] = {o.rule: o for o in (
    Override("licon.gate_space", 0.055, 0.050, "licon.11 (standard cell gate, inside areaid.sc)",
             "Magic: 'spacing ndc,pdc scnfet,scpfet,scpfethvt 50'; kit inv_1 contacts sit 0.05 from the gate"),
    Override("licon.diff_enc_dir", 0.12, 0.060, "licon.5c (diff overlap of diff contact, one direction)",
             "PDKMaster gives the tap value (licon.7, 0.12) for diff; Magic checks 0.06 for diff contacts"),
    Override("li.area", None, 0.0561, "li.6 (local interconnect minimum area)",
             "PDKMaster has no li minimum area"),
    Override("npc.enc_polylicon", None, 0.10, "licon.6 / npc (kit cells: npc 0.1 around poly licon)",
             "PDKMaster has no npc layer; Magic does not read npc, checked by signoff/layers.py"),
    Override("licon.pdiff_space", None, 0.235, "licon.9 + psdm.5a (poly contact to P-diffusion)",
             "PDKMaster gives only licon-difftap 0.19"),
    Override("npc.diff_licon_space", None, 0.09, "licon.4 (diffusion licon to npc; the kit's KLayout deck checks it)",
             "PDKMaster has no npc layer; the generator keeps npc this far from diffusion contacts"),
    Override("tap.nwell_space", 0.13, 0.135, "diff/tap.10 (Magic's reading of an nwell band with p taps on both sides)",
             "diff/tap.11 allows a p tap 0.13 from nwell, but Magic's GDS reading of an nwell band with p taps "
             "0.13 away on both sides (abutted nested guard rings) reports N-well overlap of N-tap (diff/tap.10)"),
    Override("npc.space", None, 0.27, "npc.2 (npc spacing; the kit's KLayout deck checks it)",
             "PDKMaster has no npc layer; Magic does not read npc: the generator merges closer npc"),
)}


def _first(enc) -> tuple[float, float]:
    """PDKMaster Enclosure -> (min, max) of its two spec values."""
    spec = enc.spec if hasattr(enc, "spec") else enc
    if isinstance(spec, (int, float)):
        return float(spec), float(spec)
    return float(min(spec)), float(max(spec))


@functools.lru_cache(maxsize=None)
def pdkmaster_rules() -> dict[str, float]:
    """Rule values read from the PDKMaster technology object (no overrides applied)."""
    with warnings.catch_warnings():
        warnings.simplefilter("ignore")
        os.environ.setdefault("MPLBACKEND", "Agg")
        from c4m.pdk import sky130  # noqa: PLC0415 (import takes seconds)
    prims = sky130.tech.primitives
    poly, diff, li, m1 = prims["poly"], prims["difftap"], prims["li"], prims["m1"]
    licon, mcon = prims["licon"], prims["mcon"]
    nfet, pfet = prims["nfet_01v8_sc"], prims["pfet_01v8_hvt"]
    r: dict[str, float] = {}
    r["poly.width"] = poly.min_width
    r["poly.space"] = poly.min_space
    r["poly.endcap"] = nfet.computed.min_polyactive_extension
    r["poly.diff_space"] = next(p.min_space for p in prims
                                if type(p).__name__ == "Spacing" and str(p).startswith("Spacing(difftap,poly"))
    r["diff.width"] = diff.min_width
    r["diff.space"] = diff.min_space
    r["diff.sd_width"] = nfet.computed.min_sd_width
    r["diff.implant_enc"] = _first(diff.min_implant_enclosure[0])[0]
    r["diff.nwell_enc"] = _first(diff.min_well_enclosure[0])[0]
    r["diff.nwell_space"] = _first(diff.min_substrate_enclosure)[0]
    r["tap.nwell_enc"] = _first(diff.min_well_enclosure[0])[0]          # diff/tap.10
    r["tap.nwell_space"] = _first(diff.min_substrate_enclosure_same_type)[0]  # diff/tap.11
    nwell = prims["nwm"]
    r["nwell.width"] = nwell.min_width
    r["nwell.space"] = nwell.min_space
    r["licon.width"] = licon.width
    r["licon.space"] = licon.min_space
    d_enc, p_enc = licon.min_bottom_enclosure
    r["licon.diff_enc"], r["licon.diff_enc_dir"] = _first(d_enc)
    # taps (ties, guard rings): PDKMaster's difftap enclosure of licon is the tap value
    # (licon.7, 0.12 in one direction), kept here unchanged for taps
    r["licon.tap_enc"], r["licon.tap_enc_dir"] = _first(d_enc)
    r["licon.poly_enc"], r["licon.poly_enc_dir"] = _first(p_enc)
    r["li.enc_licon"], r["li.enc_licon_dir"] = _first(licon.min_top_enclosure[0])
    r["licon.gate_space"] = nfet.computed.min_contactgate_space
    r["licon.diff_space"] = next(p.min_space for p in prims
                                 if type(p).__name__ == "Spacing" and str(p).startswith("Spacing(licon,difftap"))
    r["li.width"] = li.min_width
    r["li.space"] = li.min_space
    r["mcon.width"] = mcon.width
    r["mcon.space"] = mcon.min_space
    r["li.enc_mcon"] = _first(mcon.min_bottom_enclosure[0])[0]
    r["met1.enc_mcon"], r["met1.enc_mcon_dir"] = _first(mcon.min_top_enclosure[0])
    r["met1.width"] = m1.min_width
    r["met1.space"] = m1.min_space
    r["met1.area"] = m1.min_area
    via = prims["via"]
    r["via.width"] = via.width
    r["via.space"] = via.min_space
    r["met1.enc_via"], r["met1.enc_via_dir"] = _first(via.min_bottom_enclosure[0])
    r["met2.enc_via"], r["met2.enc_via_dir"] = _first(via.min_top_enclosure[0])
    r["met2.width"] = prims["m2"].min_width
    r["met2.space"] = prims["m2"].min_space
    r["met2.area"] = prims["m2"].min_area
    r["nfet.min_w"] = nfet.computed.min_w
    r["pfet.min_w"] = pfet.computed.min_w
    r["gate.min_l"] = nfet.computed.min_l
    r["implant.width"] = prims["nsdm"].min_width
    r["implant.space"] = prims["nsdm"].min_space
    return {k: round(float(v), 4) for k, v in r.items()}


@functools.lru_cache(maxsize=None)
def rules() -> dict[str, float]:
    """The values we draw with: PDKMaster's, then OVERRIDES."""
    r = dict(pdkmaster_rules())
    for name, o in OVERRIDES.items():
        r[name] = o.value
    return r


@contextlib.contextmanager
def trial(values: dict[str, float] | None):
    """Draw with some rule values changed (cases just past a rule only); restored after."""
    r = rules()
    unknown = sorted(set(values or {}) - set(r))
    if unknown:
        raise KeyError(f"no such rule: {', '.join(unknown)}")
    old = {k: r[k] for k in (values or {})}
    r.update(values or {})
    try:
        yield r
    finally:
        r.update(old)


def rule(name: str) -> float:
    return rules()[name]


def snap(x: float) -> float:
    """Round to the manufacturing grid."""
    return round(round(x / GRID) * GRID, 4)


def snap_up(x: float) -> float:
    import math
    return round(math.ceil(round(x / GRID, 6)) * GRID, 4)
