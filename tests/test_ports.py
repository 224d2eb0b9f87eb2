"""The port order contract (issue 17, part 2): every cell's ports in one order, the cell's
declared interface (viafinger.cells.CellDef.ports: its pins sorted by name), in the hand
CDL's .SUBCKT line, the Verilog module's port list (with USE_POWER_PINS defined; without it,
the same order less the supplies), the Liberty's pin and pg_pin groups at every corner and
the LEF's PINs. LVS itself fails on a .SUBCKT line in another order (viafinger/signoff/lvs.py,
tests/test_lvs.py, the damage step's cdl_ports)."""
from __future__ import annotations

import re

import pytest

from viafinger import cells, paths
from viafinger.spec import corner, corner_keys

VIEWS = ("cdl", "verilog", "verilog_no_power", "liberty", "lef")


def cdl_order(text: str, cell: str) -> list[str]:
    lines = text.splitlines()
    for k, ln in enumerate(lines):
        tok = ln.split()
        if len(tok) >= 2 and tok[0].upper() == ".SUBCKT" and tok[1] == cell:
            ports = tok[2:]
            for nxt in lines[k + 1:]:
                if not nxt.startswith("+"):
                    break
                ports += nxt[1:].split()
            return [p for p in ports if "=" not in p]
    raise AssertionError(f"no .SUBCKT {cell}")


def verilog_order(text: str, cell: str, power: bool) -> list[str]:
    m = re.search(rf"^module {cell} \((.*?)^\);", text, re.S | re.M)
    assert m, f"no module {cell}"
    out, inside = [], False
    for ln in m.group(1).splitlines():
        s = ln.strip()
        if s == "`ifdef USE_POWER_PINS":
            inside = True
        elif s == "`endif":
            inside = False
        elif s.startswith("`"):
            raise AssertionError(f"{cell}: unexpected directive {s!r} in the port list")
        elif s.strip(", "):
            if power or not inside:
                out.append(s.strip(", "))
    return out


def liberty_order(text: str, cell: str) -> list[str]:
    m = re.search(rf'^    cell \("{cell}"\) {{\n(.*?)^    }}\n', text, re.S | re.M)
    assert m, f"no cell {cell}"
    return re.findall(r'^        (?:pg_)?pin \("(\w+)"\)', m.group(1), re.M)


def lef_order(text: str, cell: str) -> list[str]:
    m = re.search(rf"^MACRO {cell}\n(.*?)^END {cell}", text, re.S | re.M)
    assert m, f"no MACRO {cell}"
    return re.findall(r"^  PIN (\S+)", m.group(1), re.M)


def orders(cell: str, texts: dict[str, str] | None = None) -> dict[str, list[str]]:
    """{view: port order} of a cell as the committed files (or `texts`) write it."""
    t = texts or {"cdl": (paths.REPO / "cdl" / f"{cell}.cdl").read_text(),
                  "verilog": (paths.REPO / "views" / "verilog" / "viafinger_hd.v").read_text(),
                  "lef": paths.lef(cell).read_text(),
                  **{f"liberty_{k}": paths.liberty(corner(k)["name"]).read_text() for k in corner_keys()}}
    out = {"cdl": cdl_order(t["cdl"], cell), "verilog": verilog_order(t["verilog"], cell, True),
           "verilog_no_power": verilog_order(t["verilog"], cell, False), "lef": lef_order(t["lef"], cell)}
    for k in corner_keys():
        out[f"liberty_{k}"] = liberty_order(t[f"liberty_{k}"], cell)
    return out


def problems(cell: str, got: dict[str, list[str]]) -> list[str]:
    cd = cells.get(cell)
    want = list(cd.ports)
    bad = []
    for view, order in got.items():
        w = [p for p in want if p not in cd.supplies] if view == "verilog_no_power" else want
        if order != w:
            bad.append(f"{cell} {view}: {' '.join(order)}, the declared order is {' '.join(w)}")
    return bad


@pytest.mark.parametrize("cell", cells.names())
def test_every_view_in_the_declared_order(cell):
    got = orders(cell)
    assert set(got) == {"cdl", "verilog", "verilog_no_power", "lef", *(f"liberty_{k}" for k in corner_keys())}
    assert problems(cell, got) == []


def test_declared_order_is_the_pins_sorted():
    for c in cells.names():
        cd = cells.get(c)
        assert list(cd.ports) == sorted(cd.pins) and len(set(cd.ports)) == len(cd.pins)


def _swap(order: list[str], a: str, b: str) -> list[str]:
    return [b if p == a else a if p == b else p for p in order]


@pytest.mark.parametrize("view", ["cdl", "verilog", "verilog_no_power", "lef", "liberty_ss"])
def test_one_view_of_one_cell_swapped(view):
    """COUT and SUM traded in one view of fa_1 while every other view and cell is as
    committed: exactly that view of that cell is named."""
    bad = []
    for c in cells.names():
        got = orders(c)
        if c == "viafinger_hd__fa_1":
            got[view] = _swap(got[view], "COUT", "SUM")
        bad += problems(c, got)
    assert len(bad) == 1 and bad[0].startswith(f"viafinger_hd__fa_1 {view}:"), bad


def test_swapped_in_the_committed_text_is_read():
    """The readers see a swap in the text itself (a copy of each file edited)."""
    c = "viafinger_hd__fa_1"
    t = {"cdl": (paths.REPO / "cdl" / f"{c}.cdl").read_text(),
         "verilog": (paths.REPO / "views" / "verilog" / "viafinger_hd.v").read_text(),
         "lef": paths.lef(c).read_text(),
         **{f"liberty_{k}": paths.liberty(corner(k)["name"]).read_text() for k in corner_keys()}}
    t["cdl"] = t["cdl"].replace(".SUBCKT viafinger_hd__fa_1 A B CIN COUT SUM", ".SUBCKT viafinger_hd__fa_1 A B CIN SUM COUT")
    bad = problems(c, orders(c, t))
    assert len(bad) == 1 and bad[0].startswith(f"{c} cdl:"), bad


def test_garbled_views_are_errors():
    c = "viafinger_hd__fa_1"
    with pytest.raises(AssertionError, match="no .SUBCKT"):
        cdl_order("* nothing\n", c)
    with pytest.raises(AssertionError, match="no module"):
        verilog_order("module other ();\nendmodule\n", c, True)
    with pytest.raises(AssertionError, match="unexpected directive"):
        verilog_order(f"module {c} (\n    A\n`ifndef X\n    , B\n`endif\n);\n", c, True)
    with pytest.raises(AssertionError, match="no cell"):
        liberty_order("library (x) {\n}\n", c)
    with pytest.raises(AssertionError, match="no MACRO"):
        lef_order("END LIBRARY\n", c)
