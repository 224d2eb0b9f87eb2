"""Cases just past a gate's limit, described in tests/cases/<gate>/*.yaml and
applied to a freshly drawn cell.  Ops (coordinates in um, cell origin):

  add:    {op: add, layer: L, rect: [x1, y1, x2, y2]}
  remove: {op: remove, layer: L, rect: [...]}          # the exact rectangle must exist
          # (a box, or a polygon that is exactly that rectangle: merged npc is written as one)
  move:   {op: move, layers: [L, ...], within: [...], by: [dx, dy]}
          # every shape of those layers lying fully inside `within` moves
  swap_labels: {op: swap_labels, layer: L, texts: [A, B]}
          # the two labels (each drawn once on L) trade their texts: pins swapped
  slot:   {op: slot, rect: [...], layers: [L, ...]}     # cut through a ring (cuts nearby go too)
  edge:   {op: edge, layer: L, side: bottom, by: -0.005} # the only shape's edge moved
"""
from __future__ import annotations

from pathlib import Path

import klayout.db as db
import yaml

from viafinger import cells, paths, tech
from viafinger.primitives import Canvas
from viafinger.template import frame

CASES = Path(__file__).resolve().parent / "cases"


def load(gate: str) -> list[tuple[str, dict]]:
    out = []
    for p in sorted((CASES / gate).glob("*.yaml")):
        out.append((p.stem, yaml.safe_load(p.read_text())))
    assert out, f"no cases in {CASES / gate}"
    return out


def judge(name: str, case: dict, bad: list) -> None:
    """A case's outcome: `expect: pass` wants no problem, `expect: fail` at least one (and,
    with must_mention, one that names it)."""
    if case["expect"] == "pass":
        assert bad == [], f"{name}: {bad}"
    else:
        assert bad, f"{name}: the edit was not caught"
        if "must_mention" in case:
            assert any(case["must_mention"] in b for b in bad), f"{name}: {bad}"


def _u(v: float) -> int:
    return int(round(v / tech.DBU))


def _box(r) -> db.Box:
    return db.Box(_u(r[0]), _u(r[1]), _u(r[2]), _u(r[3]))


def draw(case: dict, name: str) -> Canvas:
    """Draw the case's base cell under `name` and apply its edits.  A case with `prim`
    draws a registered primitive instead: `array: [nx, ny, min|abut|gap]` of it (default one);
    a rule case (`rule`, `value`) draws it with that rule at that value."""
    base = case.get("cell", "viafinger_hd__inv_1")
    if "prim" in case:
        from viafinger import gallery
        nx, ny, mode = case.get("array", [1, 1, "min"])
        ly = db.Layout()
        ly.dbu = tech.DBU
        gap = None
        if mode == "gap":
            # gap: {layer: L, rule: R, by: d}: shapes of L rule R + d apart along x
            gd = case["gap"]
            gap = (gd["layer"], tech.rule(gd["rule"]) + gd["by"])
        with tech.trial({case["rule"]: case["value"]} if "rule" in case else None):
            cell, _ = gallery.array_cell(ly, case["prim"], nx, ny, mode, gap=gap)
        cell.name = name
        cv = Canvas(ly, cell)
    elif base == "template":
        cv = Canvas.new(name)
        frame(cv.ly, cv.cell, int(case.get("sites", 4)))
    else:
        cd = cells.get(base)
        cv = cd.build(Canvas.new(name), **case.get("params", {}))
    for e in case.get("edits", []):
        apply(cv, e)
    return cv


def apply(cv: Canvas, e: dict) -> None:
    op = e["op"]
    if op == "add":
        cv.rect(e["layer"], *e["rect"])
    elif op == "remove":
        li = cv.li_(e["layer"])
        want = _box(e["rect"])
        hit = [s for s in cv.cell.shapes(li).each()
               if (s.is_box() and s.box == want)
               or ((s.is_polygon() or s.is_simple_polygon()) and s.polygon.is_box() and s.polygon.bbox() == want)]
        assert hit, f"remove: no {e['layer']} shape {e['rect']} in the cell"
        for s in hit:
            cv.cell.shapes(li).erase(s)
    elif op == "move":
        within = _box(e["within"])
        t = db.Trans(_u(e["by"][0]), _u(e["by"][1]))
        moved = 0
        for layer in e["layers"]:
            sh = cv.cell.shapes(cv.li_(layer))
            for s in list(sh.each()):
                if not s.is_text() and within.contains(s.bbox().p1) and within.contains(s.bbox().p2):
                    sh.transform(s, t)
                    moved += 1
        assert moved, f"move: nothing inside {e['within']} on {e['layers']}"
    elif op == "swap_labels":
        sh = cv.cell.shapes(cv.li_(e["layer"]))
        a, b = e["texts"]
        found = {t: [s for s in sh.each() if s.is_text() and s.text_string == t] for t in (a, b)}
        for t, hits in found.items():
            assert len(hits) == 1, f"swap_labels: {len(hits)} labels {t!r} on {e['layer']}"
        found[a][0].text_string, found[b][0].text_string = b, a
    elif op == "slot":
        # a slot through a ring or a wire: `rect` cut out of `layers`; every cut (licon,
        # mcon) within its one-direction enclosure of the slot goes too, so that what is
        # left breaks no rule but the slot's own width
        slot = db.Region(_box(e["rect"]))
        for layer in e["layers"]:
            li = cv.li_(layer)
            reg = db.Region(cv.cell.shapes(li)) - slot
            cv.cell.shapes(li).clear()
            cv.cell.shapes(li).insert(reg)
        r = tech.rules()
        for cut, enc in (("licon", "licon.tap_enc_dir"), ("mcon", "met1.enc_mcon_dir")):
            li = cv.li_(cut)
            near = slot.sized(_u(r[enc]))
            for s in list(cv.cell.shapes(li).each()):
                if not db.Region(s.bbox()).interacting(near).is_empty():
                    cv.cell.shapes(li).erase(s)
    elif op == "edge":
        # move one edge of the only shape on `layer` by `by` um (positive: outwards)
        li = cv.li_(e["layer"])
        shapes = [s for s in cv.cell.shapes(li).each() if not s.is_text()]
        assert len(shapes) == 1, f"edge: {len(shapes)} shapes on {e['layer']}"
        b = shapes[0].bbox()
        d = _u(e["by"])
        side = e["side"]
        nb = db.Box(b.left - (d if side == "left" else 0), b.bottom - (d if side == "bottom" else 0),
                    b.right + (d if side == "right" else 0), b.top + (d if side == "top" else 0))
        cv.cell.shapes(li).erase(shapes[0])
        cv.cell.shapes(li).insert(nb)
    else:
        raise ValueError(f"unknown op {op!r}")


def write(case: dict, name: str, kind: str) -> Path:
    run = paths.run_dir(kind, name)
    gds = run / f"{name}.gds"
    draw(case, name).write(gds)
    return gds


def run_cli(args: list[str], build: Path):
    """`python -m viafinger ARGS` with its build folder at `build` (the bad-input tests)."""
    import os
    import subprocess
    import sys
    env = dict(os.environ, VIAFINGER_BUILD=str(build))
    return subprocess.run([sys.executable, "-m", "viafinger", *args], env=env,
                          capture_output=True, text=True, cwd=paths.REPO)


def tree(d: Path) -> dict:
    """Every file under d with its sha256: what a refused command must leave unchanged."""
    import hashlib
    return {p.relative_to(d): hashlib.sha256(p.read_bytes()).hexdigest() for p in d.rglob("*") if p.is_file()}
