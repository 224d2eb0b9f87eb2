"""Liberty (.lib) for viafinger_hd: logic-function expressions, a writer and a small reader.

The writer takes characterized numbers (viafinger.char.characterize) and puts them in a
library whose header values all come from the spec's `liberty` and `corners` sections.
Output is deterministic: the same numbers give the same bytes (no dates, no dict order
dependence, numbers printed with 7 significant digits).

Where tools read them, the entries are written as the kit (sky130_fd_sc_hd) writes them:
* cell_footprint per cell: one per function, shared by the drives of that function
  ("viafinger_hd__fa" for fa_1, fa_2, ...; the kit: "sky130_fd_sc_hd__fa"), so that
  OpenROAD's resizer, with or without -match_cell_footprint, sizes within our family;
* max_transition on every pin: inputs default_max_transition (the kit: 1.5 on every
  input); outputs the worst output transition at the pin's max_capacitance, over every
  input transition of index_1 and every sensitizing side input (the kit's outputs carry
  the transition its characterization reached at max_capacitance, e.g. fa_1 COUT 1.495584
  at tt) -- the characterizer takes it from the max_capacitance search, which simulates
  every combination at that load.  It is at most default_max_transition, since
  max_capacitance is rounded down to its step.

Power (internal_power), the convention
-------------------------------------
An event is one input pin's change (rise or fall) under one vector of the other inputs.
The internal_power written is such that STA's sum over the groups that fire in an event --
the changed input pin's own group, if it has one, and the group related to that pin on
every output the event switches -- equals the cell's supply energy in the event (VPWR and
VPB, its leakage energy taken out) less C_o * V^2 / 2 of the load C_o on each switching
output: the kit's convention, STA adding C*V^2/2 per output toggle as switching power.
* Share among outputs: where an event switches k outputs (fa_1 A with B != CIN switches SUM
  and COUT; ha_1 A with B = 1 too), each output's group carries 1/k of the event's internal
  energy I (E_supply less C_o * V^2 on an output rise), plus C_o * V^2 / 2 on its rise, less
  it on its fall.  The characterizer loads one output at a time (the others at 0 pF), so I
  includes the unloaded outputs' own internal switching; the k shares add up to I where the
  loads of the other outputs do not change it (exact at the smallest loads; what another
  output's load adds to I is its short-circuit part, the C*V^2 of the load being in its own
  share), and to the event's energy less sum C_o * V^2 / 2.
* Side vectors: each point is the MEAN over the related pin's sensitizing vectors (the
  timing tables keep the worst).  OpenSTA reads one internal_power table per (output,
  related pin) without `when` and charges it per output toggle caused by that pin; with
  every side vector equally likely (a uniform activity) the expected energy of such a
  toggle is the mean, where the worst would count every toggle at the costliest vector.
* Input changes that switch no output (maj3_1 with its two other inputs equal): the input
  pin's internal_power group (rise_power / fall_power over index_1, the input transition,
  template power_inputs_1, as the kit writes input pins), the mean over those vectors of
  the event's energy.  STA charges it on every change of the pin, so it is taken out of the
  output groups' I before the split (I - P_in); pins where every change switches an output
  (every pin of inv_1, xor2_1, ha_1, fa_1) have no such group.
* leakage_power / cell_leakage_power: the DC supply power per input state, as before.

cell_data() reads a written cell back into the writer's data (a cell written, read back
and written again gives the same lines).
"""
from __future__ import annotations

import hashlib
import re
from dataclasses import dataclass, field
from pathlib import Path

from .. import LIBRARY
from ..errors import BadInput, ViafingerError
from ..spec import corner as spec_corner
from ..spec import spec


# ============================================================ logic functions (Liberty syntax)
# Precedence (Liberty reference): inversion (! prefix, ' postfix) first, then ^, then AND
# (&, *, or juxtaposition), then OR (|, +). AST: ('var', n) ('const', 0|1) ('not', a)
# ('and', a, b) ('or', a, b) ('xor', a, b).
_TOK = re.compile(r"\s*([A-Za-z_][A-Za-z0-9_\[\]]*|[01]|[!'&*|+^()])")


def parse_function(expr: str):
    toks, pos = [], 0
    expr = expr.strip()
    while pos < len(expr):
        m = _TOK.match(expr, pos)
        if not m:
            raise BadInput(f"cannot parse Liberty function {expr!r} at {expr[pos:]!r}")
        toks.append(m.group(1))
        pos = m.end()
        while pos < len(expr) and expr[pos].isspace():
            pos += 1
    i = 0

    def peek():
        return toks[i] if i < len(toks) else None

    def take():
        nonlocal i
        i += 1
        return toks[i - 1]

    def p_or():
        a = p_and()
        while peek() in ("|", "+"):
            take()
            a = ("or", a, p_and())
        return a

    def starts_factor(t):
        return t is not None and (t in ("!", "(") or t in ("0", "1") or re.match(r"[A-Za-z_]", t))

    def p_and():
        a = p_xor()
        while True:
            if peek() in ("&", "*"):
                take()
                a = ("and", a, p_xor())
            elif starts_factor(peek()):
                a = ("and", a, p_xor())
            else:
                return a

    def p_xor():
        a = p_not()
        while peek() == "^":
            take()
            a = ("xor", a, p_not())
        return a

    def p_not():
        if peek() == "!":
            take()
            a = ("not", p_not())
        else:
            a = p_atom()
        while peek() == "'":
            take()
            a = ("not", a)
        return a

    def p_atom():
        t = peek()
        if t is None:
            raise BadInput(f"Liberty function {expr!r} ends early")
        take()
        if t == "(":
            a = p_or()
            if peek() != ")":
                raise BadInput(f"Liberty function {expr!r}: missing ')'")
            take()
            return a
        if t in ("0", "1"):
            return ("const", int(t))
        if re.match(r"[A-Za-z_]", t):
            return ("var", t)
        raise BadInput(f"Liberty function {expr!r}: unexpected {t!r}")

    ast = p_or()
    if i != len(toks):
        raise BadInput(f"Liberty function {expr!r}: trailing {toks[i:]}")
    return ast


def function_vars(ast) -> set[str]:
    if ast[0] == "var":
        return {ast[1]}
    if ast[0] == "const":
        return set()
    return set().union(*(function_vars(a) for a in ast[1:]))


def evaluate(ast, env: dict[str, int]) -> int:
    op = ast[0]
    if op == "var":
        return int(env[ast[1]])
    if op == "const":
        return ast[1]
    if op == "not":
        return 1 - evaluate(ast[1], env)
    a, b = evaluate(ast[1], env), evaluate(ast[2], env)
    return {"and": a & b, "or": a | b, "xor": a ^ b}[op]


def when_string(env: dict[str, int], order) -> str:
    """A `when` condition in Liberty syntax, e.g. {'A':1,'B':0} -> 'A&!B'."""
    return "&".join((p if env[p] else "!" + p) for p in order)


# ============================================================ data written to a library
@dataclass
class Table:
    index_1: list[float]
    index_2: list[float]
    values: list[list[float]]        # values[i1][i2]


@dataclass
class TimingArc:
    related_pin: str
    timing_sense: str                # positive_unate | negative_unate | non_unate
    cell_rise: Table
    cell_fall: Table
    rise_transition: Table
    fall_transition: Table
    timing_type: str = "combinational"
    when: str | None = None


@dataclass
class PowerArc:
    related_pin: str
    rise_power: Table
    fall_power: Table
    when: str | None = None


@dataclass
class InputPower:
    index_1: list[float]
    rise_power: list[float]          # per index_1: the input's rise
    fall_power: list[float]


@dataclass
class InputPin:
    name: str
    capacitance: float
    rise_capacitance: float
    fall_capacitance: float
    max_transition: float | None = None     # the writer requires it
    power: InputPower | None = None         # internal_power of the pin's changes that switch no output


@dataclass
class OutputPin:
    name: str
    function: str
    max_capacitance: float
    timing: list[TimingArc] = field(default_factory=list)
    power: list[PowerArc] = field(default_factory=list)
    max_transition: float | None = None     # the writer requires it


@dataclass
class CellData:
    name: str
    area: float
    leakage: list[tuple[str, float]]       # (when, nW)
    cell_leakage_power: float
    inputs: list[InputPin]
    outputs: list[OutputPin]
    comment: str = ""
    footprint: str = ""                     # cell_footprint; the writer requires it


def num(v: float) -> str:
    """7 significant digits, no trailing noise; deterministic."""
    s = f"{v:.7g}"
    return "0" if s in ("-0", "0") else s


def _list(vals) -> str:
    return '"' + ", ".join(num(v) for v in vals) + '"'


def header(corner_key: str) -> list[str]:
    L = spec()["liberty"]
    c = spec_corner(corner_key)
    name = f"{LIBRARY}__{c['name']}"
    cap = L["capacitive_load_unit"]
    out = [
        f'library ("{name}") {{',
        '    technology ("cmos");',
        f'    delay_model : "{L["delay_model"]}";',
        f'    time_unit : "{L["time_unit"]}";',
        f'    voltage_unit : "{L["voltage_unit"]}";',
        f'    current_unit : "{L["current_unit"]}";',
        f'    leakage_power_unit : "{L["leakage_power_unit"]}";',
        f'    capacitive_load_unit ({num(cap[0])}, "{cap[1]}");',
        '    pulling_resistance_unit : "1kohm";',
        f'    input_threshold_pct_rise : {num(L["input_threshold_pct"]["rise"])};',
        f'    input_threshold_pct_fall : {num(L["input_threshold_pct"]["fall"])};',
        f'    output_threshold_pct_rise : {num(L["output_threshold_pct"]["rise"])};',
        f'    output_threshold_pct_fall : {num(L["output_threshold_pct"]["fall"])};',
        f'    slew_lower_threshold_pct_rise : {num(L["slew_lower_threshold_pct"]["rise"])};',
        f'    slew_lower_threshold_pct_fall : {num(L["slew_lower_threshold_pct"]["fall"])};',
        f'    slew_upper_threshold_pct_rise : {num(L["slew_upper_threshold_pct"]["rise"])};',
        f'    slew_upper_threshold_pct_fall : {num(L["slew_upper_threshold_pct"]["fall"])};',
        f'    slew_derate_from_library : {num(L["slew_derate_from_library"])};',
        f'    default_max_transition : {num(L["default_max_transition"])};',
        '    default_cell_leakage_power : 0;',
        '    default_fanout_load : 1;',
        '    default_inout_pin_cap : 0;',
        '    default_input_pin_cap : 0;',
        '    default_output_pin_cap : 0;',
        '    default_leakage_power_density : 0;',
        '    nom_process : 1;',
        f'    nom_voltage : {num(c["voltage"])};',
        f'    nom_temperature : {num(c["temperature"])};',
        f'    operating_conditions ("{c["name"]}") {{',
        '        process : 1;',
        f'        voltage : {num(c["voltage"])};',
        f'        temperature : {num(c["temperature"])};',
        '        tree_type : "balanced_tree";',
        '    }',
        f'    default_operating_conditions : "{c["name"]}";',
        f'    voltage_map ("VPWR", {num(c["voltage"])});',
        f'    voltage_map ("VPB", {num(c["voltage"])});',
        '    voltage_map ("VGND", 0);',
        '    voltage_map ("VNB", 0);',
        '    lu_table_template ("del_1_7_7") {',
        '        variable_1 : "input_net_transition";',
        '        variable_2 : "total_output_net_capacitance";',
        '        index_1 ("1, 2, 3, 4, 5, 6, 7");',
        '        index_2 ("1, 2, 3, 4, 5, 6, 7");',
        '    }',
        '    power_lut_template ("power_inputs_1") {',
        '        variable_1 : "input_transition_time";',
        '        index_1 ("1, 2, 3, 4, 5, 6, 7");',
        '    }',
        '    power_lut_template ("power_outputs_1") {',
        '        variable_1 : "input_transition_time";',
        '        variable_2 : "total_output_net_capacitance";',
        '        index_1 ("1, 2, 3, 4, 5, 6, 7");',
        '        index_2 ("1, 2, 3, 4, 5, 6, 7");',
        '    }',
    ]
    return out


def _table(kind: str, template: str, t: Table, ind: str) -> list[str]:
    rows = [ind + "        " + _list(r) for r in t.values]
    return [
        f"{ind}{kind} (\"{template}\") {{",
        f"{ind}    index_1 ({_list(t.index_1)});",
        f"{ind}    index_2 ({_list(t.index_2)});",
        f"{ind}    values ( \\",
        *[r + (", \\" if k < len(rows) - 1 else " \\") for k, r in enumerate(rows)],
        f"{ind}    );",
        f"{ind}}}",
    ]


def missing(cd: CellData) -> list[str]:
    """What the writer needs and `cd` lacks (cell_footprint, max_transition per pin)."""
    bad = [] if cd.footprint else [f"{cd.name}: no cell_footprint"]
    bad += [f"{cd.name} pin {p.name}: no max_transition" for p in (*cd.inputs, *cd.outputs)
            if p.max_transition is None]
    return bad


VALUES_LEN = 16
VALUES = re.compile(r"; values ([0-9a-f]{%d})$" % VALUES_LEN)


def values_key(lines: list[str]) -> str:
    """The digest of a cell's block as written, its comment line left out (SHA-256, the first
    VALUES_LEN hex digits): the writer records it in the comment (`values <key>`), so that a
    value edited afterwards, its key left, is seen (values_problem)."""
    return hashlib.sha256("\n".join(lines).encode()).hexdigest()[:VALUES_LEN]


def values_problem(block: str) -> str | None:
    """None when a committed cell block records the values key of its own lines, else what is
    wrong (no comment, no key, or another key than its lines give)."""
    lines = block.split("\n")
    name = re.match(r'\s*cell \("([^"]+)"\)', lines[0])
    name = name.group(1) if name else "?"
    if len(lines) < 2 or not re.fullmatch(r"        /\* .* \*/", lines[1]):
        return f"{name}: no comment line (with its values key) after the cell's first line"
    m = VALUES.search(lines[1][len("        /* "):-len(" */")])
    if not m:
        return f"{name}: its comment records no values key"
    want = values_key(lines[:1] + lines[2:])
    if m.group(1) != want:
        return (f"{name}: its comment records values {m.group(1)}, its lines give {want}: "
                "a value was changed after the characterizer wrote it (run make lib)")
    return None


def cell_lines(cd: CellData) -> list[str]:
    bad = missing(cd)
    if bad:
        raise BadInput("; ".join(bad) + "; nothing was written")
    out = [f'    cell ("{cd.name}") {{']
    out += [f"        area : {num(cd.area)};",
            f'        cell_footprint : "{cd.footprint}";',
            f"        cell_leakage_power : {num(cd.cell_leakage_power)};"]
    for when, v in cd.leakage:
        out += ["        leakage_power () {", f'            when : "{when}";',
                f"            value : {num(v)};", "        }"]
    groups: dict[str, list[str]] = {}      # pin and pg_pin groups, written in the port order
    for pg, typ, extra in (("VPWR", "primary_power", 'related_bias_pin : "VPB";'),
                           ("VGND", "primary_ground", 'related_bias_pin : "VNB";'),
                           ("VPB", "nwell", 'physical_connection : "device_layer";'),
                           ("VNB", "pwell", 'physical_connection : "device_layer";')):
        groups[pg] = [f'        pg_pin ("{pg}") {{', f'            pg_type : "{typ}";',
                      f'            voltage_name : "{pg}";', f"            {extra}", "        }"]
    for p in cd.inputs:
        groups[p.name] = [f'        pin ("{p.name}") {{',
                          '            direction : "input";',
                          '            related_power_pin : "VPWR";',
                          '            related_ground_pin : "VGND";',
                          f"            capacitance : {num(p.capacitance)};",
                          f"            rise_capacitance : {num(p.rise_capacitance)};",
                          f"            fall_capacitance : {num(p.fall_capacitance)};",
                          f"            max_transition : {num(p.max_transition)};"]
        if p.power is not None:
            groups[p.name] += ["            internal_power () {"]
            for kind in ("rise_power", "fall_power"):
                groups[p.name] += [f'                {kind} ("power_inputs_1") {{',
                                   f"                    index_1 ({_list(p.power.index_1)});",
                                   f"                    values ({_list(getattr(p.power, kind))});",
                                   "                }"]
            groups[p.name] += ["            }"]
        groups[p.name] += ["        }"]
    for p in cd.outputs:
        g = groups[p.name] = [f'        pin ("{p.name}") {{',
                              '            direction : "output";',
                              f'            function : "{p.function}";',
                              '            related_power_pin : "VPWR";',
                              '            related_ground_pin : "VGND";',
                              f"            max_capacitance : {num(p.max_capacitance)};",
                              f"            max_transition : {num(p.max_transition)};"]
        for a in p.timing:
            ind = "                "
            g += ["            timing () {", f'{ind}related_pin : "{a.related_pin}";',
                  f'{ind}timing_sense : "{a.timing_sense}";',
                  f'{ind}timing_type : "{a.timing_type}";']
            if a.when:
                g.append(f'{ind}when : "{a.when}";')
            for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                g += _table(kind, "del_1_7_7", getattr(a, kind), ind)
            g.append("            }")
        for a in p.power:
            ind = "                "
            g += ["            internal_power () {", f'{ind}related_pin : "{a.related_pin}";']
            if a.when:
                g.append(f'{ind}when : "{a.when}";')
            for kind in ("rise_power", "fall_power"):
                g += _table(kind, "power_outputs_1", getattr(a, kind), ind)
            g.append("            }")
        g.append("        }")
    # the port order (viafinger.cells.CellDef.ports): every pin and pg_pin sorted by name, the
    # hand CDL's .SUBCKT order, the Verilog module's and the LEF's
    for name in sorted(groups):
        out += groups[name]
    out.append("    }")
    if cd.comment:
        comment = VALUES.sub("", cd.comment)
        out.insert(1, f"        /* {comment}; values {values_key(out)} */")
    return out


CONVENTIONS = ("cell_footprint: one per function, shared by its drives (viafinger_hd__<function>); "
               "max_transition: inputs default_max_transition, outputs the worst output transition "
               "at the pin's max_capacitance (every index_1 input transition and sensitizing side "
               "input), as sky130_fd_sc_hd writes them")


def _head_lines(corner_key: str, comment: str = "") -> list[str]:
    lines = header(corner_key)
    notes = [comment, CONVENTIONS] if comment else [CONVENTIONS]
    for k, note in enumerate(notes):
        lines.insert(1 + k, "    /* " + note.replace("*/", "* /") + " */")
    return lines


def library_head(corner_key: str, comment: str = "") -> str:
    """The text a library of this corner starts with, up to its first cell (split_library's head)."""
    return "\n".join(_head_lines(corner_key, comment)) + "\n"


def split_library(text: str) -> tuple[str, dict[str, str], str]:
    """A Liberty's text as (its head, {cell: its block} in the order written, its tail): the
    text is head + the blocks joined by newlines + tail. No cell group: BadInput."""
    spans = group_spans(text, r'(?m)^    cell \("[^"]+"\) \{')
    if not spans:
        raise BadInput("no cell group in the Liberty")
    blocks = {re.match(r'\s*cell \("([^"]+)"\)', text[a:b]).group(1): text[a:b] for a, b in spans}
    return text[:spans[0][0]], blocks, text[spans[-1][1]:]


def write_library(path: Path, corner_key: str, cells: list[CellData], comment: str = "") -> Path:
    """Write `cells` as one library; every cell is checked (missing()) before anything is written."""
    bad = [b for cd in cells for b in missing(cd)]
    if bad:
        raise BadInput(f"{path}: " + "; ".join(bad) + "; nothing was written")
    lines = _head_lines(corner_key, comment)
    for cd in sorted(cells, key=lambda c: c.name):
        lines += cell_lines(cd)
    lines.append("}")
    text = "\n".join(lines) + "\n"
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(path.name + ".tmp")
    tmp.write_text(text)
    tmp.replace(path)
    return path


# ============================================================ a small reader
@dataclass
class Group:
    kind: str
    args: list[str]
    attrs: dict = field(default_factory=dict)       # simple attr -> value (str)
    complex: dict = field(default_factory=dict)     # complex attr -> list of arg lists
    groups: list = field(default_factory=list)

    def find(self, kind: str, arg: str | None = None) -> list["Group"]:
        return [g for g in self.groups if g.kind == kind and (arg is None or (g.args and g.args[0] == arg))]

    def one(self, kind: str, arg: str | None = None) -> "Group":
        r = self.find(kind, arg)
        if len(r) != 1:
            raise ViafingerError(f"expected one {kind}({arg}) in {self.kind}({self.args}), found {len(r)}")
        return r[0]


_LTOK = re.compile(r'\s*("(?:[^"\\]|\\.)*"|[{}();:,]|[^\s{}();:,"]+)')


def _tokens(text: str):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = text.replace("\\\n", " ")
    pos = 0
    while True:
        m = _LTOK.match(text, pos)
        if not m:
            if text[pos:].strip():
                raise ViafingerError(f"Liberty: cannot read near {text[pos:pos + 40]!r}")
            return
        pos = m.end()
        yield m.group(1)


def _unq(t: str) -> str:
    return t[1:-1] if t.startswith('"') else t


def read(path: Path) -> Group:
    toks = list(_tokens(Path(path).read_text()))
    i = 0

    def parse_group(kind, args):
        nonlocal i
        g = Group(kind, args)
        while True:
            t = toks[i]
            if t == "}":
                i += 1
                return g
            name = t
            i += 1
            if toks[i] == ":":
                i += 1
                vals = []
                while toks[i] != ";":
                    vals.append(_unq(toks[i]))
                    i += 1
                i += 1
                g.attrs[name] = " ".join(vals)
            elif toks[i] == "(":
                i += 1
                a = []
                while toks[i] != ")":
                    if toks[i] != ",":
                        a.append(_unq(toks[i]))
                    i += 1
                i += 1
                if toks[i] == "{":
                    i += 1
                    g.groups.append(parse_group(name, a))
                else:
                    if toks[i] == ";":
                        i += 1
                    g.complex.setdefault(name, []).append(a)
            else:
                raise ViafingerError(f"Liberty: unexpected {toks[i]!r} after {name!r}")

    if toks[0] != "library":
        raise ViafingerError(f"{path}: not a Liberty library")
    i = 1
    assert toks[i] == "("
    i += 1
    args = []
    while toks[i] != ")":
        args.append(_unq(toks[i]))
        i += 1
    i += 2   # ')' '{'
    return parse_group("library", args)


def cell_data(g: Group, comment: str = "") -> CellData:
    """A `cell` group of a written library back as the writer's data."""
    def f(x):
        return None if x is None else float(x)
    ins, outs = [], []
    for p in g.find("pin"):
        a = p.attrs
        if a.get("direction") == "input":
            ip = InputPin(p.args[0], float(a["capacitance"]), float(a["rise_capacitance"]),
                          float(a["fall_capacitance"]), f(a.get("max_transition")))
            for w in p.find("internal_power"):
                r, fl = (w.one(q).complex for q in ("rise_power", "fall_power"))
                ip.power = InputPower([float(x) for x in r["index_1"][0][0].replace(",", " ").split()],
                                      *([float(x) for x in g["values"][0][0].replace(",", " ").split()]
                                        for g in (r, fl)))
            ins.append(ip)
            continue
        op = OutputPin(p.args[0], a["function"], float(a["max_capacitance"]),
                       max_transition=f(a.get("max_transition")))
        for t in p.find("timing"):
            op.timing.append(TimingArc(t.attrs["related_pin"], t.attrs["timing_sense"],
                                       *(table(t.one(q)) for q in ("cell_rise", "cell_fall", "rise_transition",
                                                                   "fall_transition")),
                                       timing_type=t.attrs.get("timing_type", "combinational"),
                                       when=t.attrs.get("when")))
        for w in p.find("internal_power"):
            op.power.append(PowerArc(w.attrs["related_pin"], table(w.one("rise_power")),
                                     table(w.one("fall_power")), when=w.attrs.get("when")))
        outs.append(op)
    leak = [(x.attrs["when"], float(x.attrs["value"])) for x in g.find("leakage_power")]
    return CellData(g.args[0], float(g.attrs["area"]), leak, float(g.attrs["cell_leakage_power"]),
                    ins, outs, comment, g.attrs.get("cell_footprint", ""))


def table(g: Group) -> Table:
    def floats(s):
        return [float(x) for x in s.replace(",", " ").split()]
    i1 = floats(g.complex["index_1"][0][0])
    i2 = floats(g.complex["index_2"][0][0])
    vals = [floats(r) for r in g.complex["values"][0]]
    return Table(i1, i2, vals)


def bilinear(t: Table, x: float, y: float) -> float:
    """Bilinear interpolation (linear extrapolation outside) on index_1=x, index_2=y."""
    def seg(idx, v):
        k = 0
        while k < len(idx) - 2 and v > idx[k + 1]:
            k += 1
        return k, (v - idx[k]) / (idx[k + 1] - idx[k])
    i, fx = seg(t.index_1, x)
    j, fy = seg(t.index_2, y)
    v = t.values
    return ((1 - fx) * (1 - fy) * v[i][j] + fx * (1 - fy) * v[i + 1][j]
            + (1 - fx) * fy * v[i][j + 1] + fx * fy * v[i + 1][j + 1])


def group_spans(text: str, head: str, lo: int = 0, hi: int | None = None) -> list[tuple[int, int]]:
    """Spans of the brace-balanced groups whose header matches regex `head` in text[lo:hi]
    (for editing a Liberty's text in place: cases and damaged copies)."""
    hi = len(text) if hi is None else hi
    out = []
    for m in re.finditer(head, text[lo:hi]):
        start = lo + m.start()
        depth, i = 0, text.index("{", start)
        while True:
            depth += {"{": 1, "}": -1}.get(text[i], 0)
            if depth == 0:
                out.append((start, i + 1))
                break
            i += 1
    return out

