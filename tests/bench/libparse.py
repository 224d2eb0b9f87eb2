"""The bench's own Liberty reader (shares no code with viafinger.views.liberty).

A character scanner turns the file into nested nodes {'type', 'name', 'attr': {k: v},
'cplx': {k: [args]}, 'kids': [...]}; helpers below read cells, pins and tables.
"""
from __future__ import annotations

import re
from pathlib import Path


def _scan(text: str):
    i, n = 0, len(text)
    while i < n:
        ch = text[i]
        if ch.isspace() or (ch == "\\" and i + 1 < n and text[i + 1] in "\r\n"):
            i += 1
        elif text.startswith("/*", i):
            j = text.find("*/", i + 2)
            i = n if j < 0 else j + 2
        elif text.startswith("//", i):
            j = text.find("\n", i)
            i = n if j < 0 else j
        elif ch == '"':
            j = i + 1
            while j < n and text[j] != '"':
                j += 2 if text[j] == "\\" else 1
            yield ("str", text[i + 1:j].replace("\\\n", "").replace("\\\r\n", ""))
            i = j + 1
        elif ch in "{}();:,":
            yield ("sym", ch)
            i += 1
        else:
            j = i
            while j < n and not text[j].isspace() and text[j] not in '{}();:,"':
                j += 1
            yield ("word", text[i:j])
            i = j


def parse(path) -> dict:
    toks = list(_scan(Path(path).read_text()))
    pos = 0

    def node(typ, name):
        nonlocal pos
        nd = {"type": typ, "name": name, "attr": {}, "cplx": {}, "kids": []}
        while True:
            kind, val = toks[pos]
            if (kind, val) == ("sym", "}"):
                pos += 1
                return nd
            key = val
            pos += 1
            kind, val = toks[pos]
            if val == ":" and kind == "sym":
                pos += 1
                parts = []
                while toks[pos] != ("sym", ";"):
                    parts.append(toks[pos][1])
                    pos += 1
                pos += 1
                nd["attr"][key] = " ".join(parts)
            elif val == "(" and kind == "sym":
                pos += 1
                args = []
                while toks[pos] != ("sym", ")"):
                    if toks[pos] != ("sym", ","):
                        args.append(toks[pos][1])
                    pos += 1
                pos += 1
                if toks[pos] == ("sym", "{"):
                    pos += 1
                    nd["kids"].append(node(key, args[0] if args else ""))
                else:
                    if toks[pos] == ("sym", ";"):
                        pos += 1
                    nd["cplx"].setdefault(key, []).append(args)
            else:
                raise ValueError(f"{path}: unexpected token {val!r} after {key!r}")

    if toks[0] != ("word", "library"):
        raise ValueError(f"{path}: not a Liberty file")
    # library ( name ) {
    pos = 5
    return node("library", toks[2][1])


def kids(nd: dict, typ: str, name: str | None = None) -> list[dict]:
    return [k for k in nd["kids"] if k["type"] == typ and (name is None or k["name"] == name)]


def kid(nd: dict, typ: str, name: str | None = None) -> dict:
    r = kids(nd, typ, name)
    if len(r) != 1:
        raise KeyError(f"{nd['type']}({nd['name']}): {len(r)} x {typ}({name})")
    return r[0]


def floats(s: str) -> list[float]:
    return [float(x) for x in s.replace(",", " ").split()]


def table(nd: dict) -> dict:
    """{'i1': [...], 'i2': [...], 'v': [[...] per i1]}"""
    return {"i1": floats(nd["cplx"]["index_1"][0][0]), "i2": floats(nd["cplx"]["index_2"][0][0]),
            "v": [floats(r) for r in nd["cplx"]["values"][0]]}


# ---------------------------------------------------------------- a tiny function evaluator
def eval_function(expr: str, env: dict[str, int]) -> int:
    """Evaluate a Liberty function: ! and ' (not), ^ (xor), & * space (and), | + (or)."""
    s = re.sub(r"\s*([!&*|+^()'])\s*", r"\1", expr.strip())
    s = re.sub(r"\s+", "&", s)
    p = 0

    def orx():
        nonlocal p
        v = andx()
        while p < len(s) and s[p] in "|+":
            p += 1
            v = v | andx()
        return v

    def andx():
        nonlocal p
        v = xorx()
        while p < len(s) and (s[p] in "&*" or s[p].isalnum() or s[p] in "!("):
            if s[p] in "&*":
                p += 1
            v = v & xorx()
        return v

    def xorx():
        nonlocal p
        v = unary()
        while p < len(s) and s[p] == "^":
            p += 1
            v = v ^ unary()
        return v

    def unary():
        nonlocal p
        if s[p] == "!":
            p += 1
            v = 1 - unary()
        elif s[p] == "(":
            p += 1
            v = orx()
            assert s[p] == ")", expr
            p += 1
        else:
            q = p
            while p < len(s) and (s[p].isalnum() or s[p] == "_"):
                p += 1
            word = s[q:p]
            v = int(word) if word in ("0", "1") else int(env[word])
        while p < len(s) and s[p] == "'":
            p += 1
            v = 1 - v
        return v

    out = orx()
    if p != len(s):
        raise ValueError(f"cannot evaluate {expr!r}")
    return out
