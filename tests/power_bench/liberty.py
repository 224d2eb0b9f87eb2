"""This check's own Liberty reader (it shares no code with viafinger.views.liberty nor with
tests/bench/libparse.py): one cell's group is cut out of the file by brace matching (the kit
Liberty is 13 MB; only the cell read is tokenized), plus the library's units and templates.

Nodes: {"type", "name", "attr": {k: str}, "cplx": {k: [[args]]}, "kids": [...]}.
Errors (garbled text, a missing cell, a table without values) raise LibertyError.
"""
from __future__ import annotations

import re
from pathlib import Path


class LibertyError(Exception):
    """A Liberty this check cannot read: garbled, missing, or without what it needs."""


_TOK = re.compile(r'"((?:[^"\\]|\\.)*)"|([{}();:,])|([^\s{}();:,"]+)', re.S)


def _tokens(text: str) -> list[tuple[str, str]]:
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"\\\r?\n", " ", text)
    out = []
    pos = 0
    for m in _TOK.finditer(text):
        if text[pos:m.start()].strip():
            raise LibertyError(f"unreadable text {text[pos:m.start()][:40]!r}")
        pos = m.end()
        if m.group(1) is not None:
            out.append(("str", m.group(1)))
        elif m.group(2):
            out.append(("sym", m.group(2)))
        else:
            out.append(("word", m.group(3)))
    if text[pos:].strip():
        raise LibertyError(f"unreadable text {text[pos:][:40]!r}")
    return out


def _group(toks, pos, typ, name, where):
    nd = {"type": typ, "name": name, "attr": {}, "cplx": {}, "kids": []}
    n = len(toks)
    try:
        while True:
            kind, val = toks[pos]
            if (kind, val) == ("sym", "}"):
                return nd, pos + 1
            if kind == "sym":
                raise LibertyError(f"{where}: unexpected {val!r} in {typ}({name})")
            key = val
            kind, val = toks[pos + 1]
            if (kind, val) == ("sym", ":"):
                pos += 2
                parts = []
                while toks[pos] != ("sym", ";"):
                    if toks[pos][0] == "sym" and toks[pos][1] in "{}":
                        raise LibertyError(f"{where}: {key}: no ';' in {typ}({name})")
                    parts.append(toks[pos][1])
                    pos += 1
                nd["attr"][key] = " ".join(parts)
                pos += 1
            elif (kind, val) == ("sym", "("):
                pos += 2
                args = []
                while toks[pos] != ("sym", ")"):
                    if toks[pos][0] == "sym" and toks[pos][1] in "{};":
                        raise LibertyError(f"{where}: {key}: no ')' in {typ}({name})")
                    if toks[pos] != ("sym", ","):
                        args.append(toks[pos][1])
                    pos += 1
                pos += 1
                if pos < n and toks[pos] == ("sym", "{"):
                    kid, pos = _group(toks, pos + 1, key, args[0] if args else "", where)
                    nd["kids"].append(kid)
                else:
                    if pos < n and toks[pos] == ("sym", ";"):
                        pos += 1
                    nd["cplx"].setdefault(key, []).append(args)
            else:
                raise LibertyError(f"{where}: unexpected {val!r} after {key!r} in {typ}({name})")
    except IndexError:
        raise LibertyError(f"{where}: {typ}({name}) not closed") from None


def _block(text: str, start: int, where: str) -> str:
    """The text from `start` (at a group's head) to its closing brace."""
    i = text.find("{", start)
    if i < 0:
        raise LibertyError(f"{where}: no '{{' after {text[start:start + 40]!r}")
    depth = 0
    for m in re.finditer(r"[{}]", text[i:]):
        depth += 1 if m.group() == "{" else -1
        if depth == 0:
            return text[start:i + m.end()]
    raise LibertyError(f"{where}: group at {text[start:start + 40]!r} not closed")


class Library:
    """A Liberty file's units, templates and (on demand) cells."""

    def __init__(self, path: Path | str):
        self.path = Path(path)
        if not self.path.exists():
            raise LibertyError(f"{self.path}: no such Liberty")
        self.text = self.path.read_text()
        if not re.match(r"\s*(/\*.*?\*/\s*)*library\s*\(", self.text, re.S):
            raise LibertyError(f"{self.path}: not a Liberty file (no library group at its head)")
        self.units = {}
        for key in ("time_unit", "voltage_unit", "leakage_power_unit", "current_unit"):
            m = re.search(rf"^\s*{key}\s*:\s*\"?([^\";]+)\"?\s*;", self.text, re.M)
            if m:
                self.units[key] = m.group(1).strip()
        m = re.search(r"^\s*capacitive_load_unit\s*\(\s*([0-9.eE+-]+)\s*,\s*\"?(\w+)\"?\s*\)", self.text, re.M)
        if not m:
            raise LibertyError(f"{self.path}: no capacitive_load_unit")
        self.units["capacitive_load_unit"] = (float(m.group(1)), m.group(2).lower())
        self.templates = {}
        for m in re.finditer(r"^\s*(power_lut_template|lu_table_template)\s*\(\s*\"?([\w.]+)\"?\s*\)", self.text, re.M):
            nd, _ = _group(_tokens(_block(self.text, m.start(), str(self.path)))[5:], 0, m.group(1), m.group(2),
                           str(self.path))
            self.templates[m.group(2)] = nd
        self._cells: dict[str, dict] = {}

    def cell(self, name: str) -> dict:
        if name not in self._cells:
            m = re.search(rf"^\s*cell\s*\(\s*\"?{re.escape(name)}\"?\s*\)\s*\{{", self.text, re.M)
            if not m:
                raise LibertyError(f"{self.path}: no cell {name}")
            toks = _tokens(_block(self.text, m.start(), str(self.path)))
            if toks[:5] != [("word", "cell"), ("sym", "("), toks[2], ("sym", ")"), ("sym", "{")]:
                raise LibertyError(f"{self.path}: cell {name}: garbled head")
            self._cells[name], end = _group(toks, 5, "cell", name, f"{self.path} cell {name}")
            if end != len(toks):
                raise LibertyError(f"{self.path}: cell {name}: text after its closing brace")
        return self._cells[name]

    def energy_scale(self) -> float:
        """Joules per unit of an internal_power table: capacitive_load_unit x voltage_unit^2."""
        c, u = self.units["capacitive_load_unit"]
        cap = c * {"ff": 1e-15, "pf": 1e-12}[u]
        return cap * _unit(self.units.get("voltage_unit", "1V"), "v") ** 2

    def cap_scale(self) -> float:
        c, u = self.units["capacitive_load_unit"]
        return c * {"ff": 1e-15, "pf": 1e-12}[u]

    def leakage_scale(self) -> float:
        """Watts per unit of leakage_power."""
        return _unit(self.units.get("leakage_power_unit", "1nW"), "w")


_PREFIX = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def _unit(text: str, base: str) -> float:
    m = re.fullmatch(rf"\s*([0-9.]*)\s*([munpf]?){base}\s*", text, re.I)
    if not m:
        raise LibertyError(f"unit {text!r} not understood")
    return float(m.group(1) or 1) * _PREFIX[m.group(2).lower()]


def kids(nd: dict, typ: str) -> list[dict]:
    return [k for k in nd["kids"] if k["type"] == typ]


def pins(cell: dict) -> dict[str, dict]:
    out = {}
    for p in kids(cell, "pin"):
        out[p["name"]] = p
    return out


def floats(s: str) -> list[float]:
    try:
        return [float(x) for x in s.replace(",", " ").split()]
    except ValueError:
        raise LibertyError(f"not a list of numbers: {s[:40]!r}") from None


def table(lib: Library, nd: dict) -> dict:
    """{"vars": [variable_1, ...], "idx": [index_1, ...], "v": rows}: the group's own index_n
    where written, else its template's; a 1-D table has one row."""
    tpl = lib.templates.get(nd["name"])
    vars_, idx = [], []
    for k in (1, 2, 3):
        var = tpl["attr"].get(f"variable_{k}") if tpl else None
        ix = nd["cplx"].get(f"index_{k}") or (tpl["cplx"].get(f"index_{k}") if tpl else None)
        if var is None and ix is None:
            break
        if ix is None:
            raise LibertyError(f"{nd['type']}({nd['name']}): no index_{k}")
        vars_.append(var)
        idx.append(floats(ix[0][0]))
    if "values" not in nd["cplx"]:
        raise LibertyError(f"{nd['type']}({nd['name']}): no values")
    rows = [floats(r) for r in nd["cplx"]["values"][0]]
    if len(idx) == 2:
        if len(rows) != len(idx[0]) or any(len(r) != len(idx[1]) for r in rows):
            raise LibertyError(f"{nd['type']}({nd['name']}): values not {len(idx[0])} x {len(idx[1])}")
    elif len(idx) == 1:
        rows = [sum(rows, [])]
        if len(rows[0]) != len(idx[0]):
            raise LibertyError(f"{nd['type']}({nd['name']}): values not {len(idx[0])} long")
    elif len(idx) == 0:
        if len(rows) != 1 or len(rows[0]) != 1:
            raise LibertyError(f"{nd['type']}({nd['name']}): scalar table with {rows}")
    else:
        raise LibertyError(f"{nd['type']}({nd['name']}): 3-D tables are not read")
    return {"vars": vars_, "idx": idx, "v": rows}


def _lin(xs: list[float], x: float) -> tuple[int, float]:
    """(i, f): x between xs[i] and xs[i+1] at fraction f (extrapolates past the ends, as STA)."""
    if len(xs) == 1:
        return 0, 0.0
    i = 0
    while i < len(xs) - 2 and x > xs[i + 1]:
        i += 1
    return i, (x - xs[i]) / (xs[i + 1] - xs[i])


def lookup(tab: dict, point: dict[str, float]) -> float:
    """The table at `point` ({variable: value}): bilinear on two indices, linear on one."""
    if not tab["idx"]:
        return tab["v"][0][0]
    xs = []
    for var in tab["vars"]:
        if var not in point:
            raise LibertyError(f"table variable {var!r} not known to this check")
        xs.append(point[var])
    if len(xs) == 1:
        i, f = _lin(tab["idx"][0], xs[0])
        row = tab["v"][0]
        return row[i] if len(row) == 1 else row[i] + f * (row[i + 1] - row[i])
    i, f = _lin(tab["idx"][0], xs[0])
    j, g = _lin(tab["idx"][1], xs[1])
    v = tab["v"]
    r0 = v[i][j] + g * (v[i][j + 1] - v[i][j])
    r1 = v[i + 1][j] + g * (v[i + 1][j + 1] - v[i + 1][j])
    return r0 + f * (r1 - r0)


# ----------------------------------------------------------------------------- functions
def evaluate(expr: str, env: dict[str, int]) -> int:
    """A Liberty boolean expression: ! and postfix ' (not), ^ (xor, binds tightest of the
    binary operators, as OpenSTA's parser), & * or a space (and), | + (or), parentheses, 0/1."""
    s = re.sub(r"\s*([!&*|+^()'])\s*", r"\1", expr.strip())
    s = re.sub(r"\s+", "&", s)
    p = 0

    def peek():
        return s[p] if p < len(s) else ""

    def orx():
        nonlocal p
        v = andx()
        while peek() and peek() in "|+":
            p += 1
            v |= andx()
        return v

    def andx():
        nonlocal p
        v = xorx()
        while peek() and (peek() in "&*" or peek().isalnum() or peek() in "!(_"):
            if peek() in "&*":
                p += 1
            v &= xorx()
        return v

    def xorx():
        nonlocal p
        v = unary()
        while peek() == "^":
            p += 1
            v ^= unary()
        return v

    def unary():
        nonlocal p
        if peek() == "!":
            p += 1
            v = 1 - unary()
        elif peek() == "(":
            p += 1
            v = orx()
            if peek() != ")":
                raise LibertyError(f"unbalanced parentheses in {expr!r}")
            p += 1
        else:
            m = re.match(r"[A-Za-z_0-9\[\]]+", s[p:])
            if not m:
                raise LibertyError(f"cannot read {expr!r} at {s[p:]!r}")
            p += m.end()
            name = m.group()
            if name in ("0", "1"):
                v = int(name)
            elif name in env:
                v = int(env[name])
            else:
                raise LibertyError(f"{expr!r}: pin {name} unknown")
        while peek() == "'":
            p += 1
            v = 1 - v
        return v

    v = orx()
    if p != len(s):
        raise LibertyError(f"cannot read {expr!r} past {s[p:]!r}")
    return v
