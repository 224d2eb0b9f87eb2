"""FET PCell LVS: a fet_testcell extracted by Magic must hold exactly the
requested finger count of devices, each of the requested W and L, and netgen
must match it against ONE device of the total W."""
from __future__ import annotations

import re
from pathlib import Path

from .. import paths
from ..primitives import fet_testcell, tech_model
from . import extract, lvs


def parse_devices(netlist: Path) -> list[dict]:
    devs = []
    for line in netlist.read_text().replace("\n+", " ").splitlines():
        if not line[:1] in ("X", "x", "M", "m"):
            continue
        toks = line.split()
        params = dict(t.lower().split("=", 1) for t in toks if "=" in t)
        model = next(t for t in toks[1:] if "=" not in t and t.startswith("sky130_fd_pr__"))
        nodes = toks[1:toks.index(model)]
        devs.append({"model": model, "nodes": nodes,
                     "w": float(params["w"]), "l": float(params["l"])})
    return devs


def check(kind: str, w: float, nf: int, *, l: float = 0.15, draw_nf: int | None = None,
          draw_w: float | None = None, draw_l: float | None = None) -> list[str]:
    """Draw (possibly wrong: draw_*), extract, compare with what was asked. Returns problems."""
    tag = f"{kind}_w{w:g}_nf{nf}_d{draw_nf or nf}_{draw_w or w:g}_{draw_l or l:g}".replace(".", "p")
    run = paths.run_dir("fet_lvs", tag)
    cv = fet_testcell(kind, draw_w or w, nf, l=draw_l or l, draw_nf=draw_nf, name=tag)
    gds = run / f"{tag}.gds"
    cv.write(gds)
    lay = extract.extract(gds, tag, run / f"{tag}.ext.spice", mode="lvs")
    problems = []
    devs = parse_devices(lay)
    model = tech_model(kind, w)
    if len(devs) != nf:
        problems.append(f"{len(devs)} devices extracted, {nf} fingers asked")
    for d in devs:
        if d["model"] != model:
            problems.append(f"model {d['model']} extracted, {model} expected")
        if abs(d["w"] - w) > 1e-6 or abs(d["l"] - l) > 1e-6:
            problems.append(f"device W={d['w']} L={d['l']} extracted, W={w} L={l} asked")
    ref = run / f"{tag}.ref.spice"
    ref.write_text(f".subckt {tag} D G S B\nX0 D G S B {model} W={round(w * nf, 4)} L={l}\n.ends\n")
    res = lvs.netgen_lvs(lay, tag, ref, tag, run)
    if not res.match:
        problems += [f"netgen: {p}" for p in res.problems]
    return problems
