"""The prediction side: the energy a sequence draws from VPWR, from a Liberty alone, the way
OpenSTA accounts a cell's power, event by event:

* each output toggle (the function evaluated on the input vectors before and after the
  event): the rise_power (output rising) or fall_power table of the output's internal_power
  group whose related_pin is the arc's pin (a `when` there, if any, evaluated on the vector
  after the event; a group without `when` serves when none matches), bilinear at the
  actual input transition and the output's load (extrapolated past the table's ends, as STA
  does), plus C_load x V^2 / 2 (the kit's convention: internal energy excludes the load's
  C V^2 / 2 on either edge, so a rise and a fall together hold C V^2);
* the arc of an event that flips two inputs (p1, then p2 PAIR_SKEW_NS later): p2, the
  later-arriving one, unless p2 alone would not toggle that output from the vector before and
  p1 alone would (then p1: the pin whose change toggles it); an output that ends where it
  began is no toggle (a glitch is not in an event-based STA count);
* each input change: the input pin's own internal_power (rise_power / fall_power, a table
  of the input transition), where the Liberty has one (`when` as above);
* leakage: each interval's input vector's leakage_power (the group whose `when` holds), or
  cell_leakage_power where no group holds, times the interval's length.
"""
from __future__ import annotations

from . import liberty as L
from .sequence import Sequence

SLEW_VARS = ("input_transition_time", "input_net_transition", "related_pin_transition")
LOAD_VARS = ("total_output_net_capacitance",)


def _point(lib: L.Library, slew_ns: float, load_pf: float) -> dict[str, float]:
    t_unit = L._unit(lib.units.get("time_unit", "1ns"), "s")
    slew = slew_ns * 1e-9 / t_unit
    load = load_pf * 1e-12 / lib.cap_scale()
    return {**{v: slew for v in SLEW_VARS}, **{v: load for v in LOAD_VARS}}


def _choose(groups: list[dict], state: dict[str, int], what: str) -> dict:
    """The group whose `when` holds on `state`, else the one without `when`."""
    hold = [g for g in groups if "when" in g["attr"] and L.evaluate(g["attr"]["when"], state)]
    if len(hold) > 1:
        raise L.LibertyError(f"{what}: {len(hold)} internal_power groups whose when holds on {state}")
    if hold:
        return hold[0]
    plain = [g for g in groups if "when" not in g["attr"]]
    if len(plain) != 1:
        raise L.LibertyError(f"{what}: {len(plain)} internal_power groups without when (state {state})")
    return plain[0]


def arc_pin(func: str, before: dict[str, int], event: tuple[str, ...]) -> str:
    """The pin whose change STA charges an output toggle to (the rule in the module's doc)."""
    if len(event) == 1:
        return event[0]
    p1, p2 = event
    out0 = L.evaluate(func, before)
    alone = {p: L.evaluate(func, {**before, p: 1 - before[p]}) != out0 for p in event}
    return p1 if (alone[p1] and not alone[p2]) else p2


def predict(lib: L.Library, cell_name: str, seq: Sequence, V: float, outputs: dict[str, str] | None = None) -> dict:
    """{"energy": J, "internal", "load", "input", "leakage": J each, "toggles": {output: n}}.
    outputs: {pin: function} to evaluate (default: the Liberty's own functions)."""
    cell = lib.cell(cell_name)
    pins = L.pins(cell)
    outs = {n: p for n, p in pins.items() if p["attr"].get("direction") == "output"}
    funcs = outputs or {n: p["attr"].get("function", "") for n, p in outs.items()}
    for o in funcs:
        if o not in outs:
            raise L.LibertyError(f"{lib.path}: {cell_name} has no output {o}")
        if not funcs[o]:
            raise L.LibertyError(f"{lib.path}: {cell_name}/{o} has no function")
    for p in seq.inputs:
        if p not in pins or pins[p]["attr"].get("direction") != "input":
            raise L.LibertyError(f"{lib.path}: {cell_name} has no input {p}")
    E = lib.energy_scale()
    pt = _point(lib, seq.slew, seq.load)
    half_cv2 = 0.5 * seq.load * 1e-12 * V * V
    parts = {"internal": 0.0, "load": 0.0, "input": 0.0, "leakage": 0.0}
    toggles = {o: 0 for o in funcs}
    per_event = []
    states = seq.states()
    for k, ev in enumerate(seq.events):
        before, after = states[k], states[k + 1]
        e_ev = 0.0
        for o, f in funcs.items():
            y0, y1 = L.evaluate(f, before), L.evaluate(f, after)
            if y0 == y1:
                continue
            toggles[o] += 1
            pin = arc_pin(f, before, ev)
            groups = [g for g in L.kids(outs[o], "internal_power")
                      if pin in g["attr"].get("related_pin", "").split()]
            if not groups:
                raise L.LibertyError(f"{lib.path}: {cell_name}/{o}: no internal_power related to {pin}")
            g = _choose(groups, after, f"{cell_name}/{o} related_pin {pin}")
            kind = "rise_power" if y1 else "fall_power"
            tabs = L.kids(g, kind)
            if len(tabs) != 1:
                raise L.LibertyError(f"{lib.path}: {cell_name}/{o} related_pin {pin}: {len(tabs)} x {kind}")
            e_int = L.lookup(L.table(lib, tabs[0]), pt) * E
            parts["internal"] += e_int
            parts["load"] += half_cv2
            e_ev += e_int + half_cv2
        for p in ev:
            groups = L.kids(pins[p], "internal_power")
            if not groups:
                continue
            g = _choose(groups, after, f"{cell_name}/{p} (input)")
            kind = "rise_power" if after[p] else "fall_power"
            tabs = L.kids(g, kind)
            if len(tabs) != 1:
                raise L.LibertyError(f"{lib.path}: {cell_name}/{p}: {len(tabs)} x {kind}")
            e_in = L.lookup(L.table(lib, tabs[0]), pt) * E
            parts["input"] += e_in
            e_ev += e_in
        per_event.append(e_ev)
    leak_groups = L.kids(cell, "leakage_power")
    default = cell["attr"].get("cell_leakage_power")
    bounds = seq.bounds()
    for k, st in enumerate(states):
        hold = [g for g in leak_groups if "when" in g["attr"] and L.evaluate(g["attr"]["when"], st)]
        if len(hold) > 1:
            raise L.LibertyError(f"{lib.path}: {cell_name}: {len(hold)} leakage_power groups hold on {st}")
        if hold:
            w = float(hold[0]["attr"]["value"])
        elif default is not None:
            w = float(default)
        else:
            raise L.LibertyError(f"{lib.path}: {cell_name}: no leakage for {st}")
        parts["leakage"] += w * lib.leakage_scale() * (bounds[k + 1] - bounds[k]) * 1e-9
    return {"energy": sum(parts.values()), **parts, "toggles": toggles, "per_event": per_event}
