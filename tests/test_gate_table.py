"""The table of the gates' own cases in tests/README.md (issue 17, part 5), read here:

* it parses: one table headed `gate | just past the limit | single item | min/max | garbled or
  removed input`, each row five cells, the first naming its gate by one key in backticks
  (short snake_case, once in the table), every gate of GATES present;
* every cell is the tests that hold the case, `n/a: <why>` (single item and min/max only), or
  `missing` / `missing: <what>; present: <tests>`;
* every test it names as `tests/<file>.py::<function>` exists: a function of that name at the
  top of that module (read with ast, nothing imported);
* every `missing` cell is a row of UNMET.md, `gatecase/<gate>/<column>`, measured
  "0 (missing)": each is judged by unmet.check(..., met=False, measured=0, kind="count"), so
  the orphan check of a whole run sees it; a present cell is never judged met (no call),
  and no `gatecase/...` row may name a cell the table does not mark missing (a leftover row
  fails);
* a garbled table fails: a copy of the table text edited (a row with a column more or less,
  an unknown test, an unknown module, a gate key twice, no key, an empty cell, `n/a` where
  a case is due, a cell naming no test, the header changed, a gate left out).
"""
from __future__ import annotations

import ast
import re
from pathlib import Path

import pytest

import unmet
from viafinger import paths

README = paths.TESTS / "README.md"
COLUMNS = ("just_past", "single_item", "min_max", "garbled")
HEAD = ["gate", "just past the limit", "single item", "min/max", "garbled or removed input"]
NA_COLUMNS = ("single_item", "min_max")          # where `n/a: <why>` may stand
PREFIX = "gatecase"
MEASURED = "0 (missing)"
# the gates the issue names, at least (tests/README.md may list more)
GATES = ("drc_cell", "drc_context", "lvs_cell", "lef", "liberty_repro", "liberty_bench", "liberty_contents", "power_e2e",
         "liberty_inputs_key", "report_bench", "report_inputs_key", "datasheet", "pin_access", "met1_taken",
         "routability", "block_flow", "block_timing", "block_drc", "block_lvs", "block_report", "spec", "area",
         "function", "verilog", "folding", "damage", "unmet", "cost_budget", "kit_fixture_report",
         "kit_fixture_pinaccess", "kit_fixture_block", "ports", "pinaccess_ours_record", "pinaccess_canary",
         "amul_equiv")
NODE = re.compile(r"tests/([A-Za-z0-9_]+)\.py::([A-Za-z_][A-Za-z0-9_]*)")
KEY = re.compile(r"^`([a-z][a-z0-9_]*)`")


class TableError(ValueError):
    pass


def _cells(line: str) -> list[str]:
    return [c.strip() for c in line.strip().strip("|").split("|")]


def read_table(text: str) -> dict[str, dict[str, str]]:
    """{gate key: {column key: cell}} of the one table headed HEAD; a malformed table raises
    TableError naming what."""
    lines = text.splitlines()
    starts = [i for i, ln in enumerate(lines) if ln.startswith("|") and _cells(ln)[:1] == ["gate"]]
    if len(starts) != 1:
        raise TableError(f"{len(starts)} tables headed 'gate', want one")
    i = starts[0]
    if _cells(lines[i]) != HEAD:
        raise TableError(f"header {_cells(lines[i])}, want {HEAD}")
    if i + 1 >= len(lines) or not set(lines[i + 1].replace("|", "").strip()) <= set("-: ") \
            or len(_cells(lines[i + 1])) != len(HEAD):
        raise TableError("no separator line of five columns under the header")
    out: dict[str, dict[str, str]] = {}
    for n, ln in enumerate(lines[i + 2:], start=i + 3):
        if not ln.startswith("|"):
            break
        c = _cells(ln)
        if len(c) != len(HEAD):
            raise TableError(f"line {n}: {len(c)} cells, want {len(HEAD)}")
        m = KEY.match(c[0])
        if not m:
            raise TableError(f"line {n}: the first cell {c[0][:40]!r} names no gate key in backticks")
        key = m.group(1)
        if key in out:
            raise TableError(f"line {n}: gate {key} twice")
        out[key] = dict(zip(COLUMNS, c[1:]))
    if not out:
        raise TableError("the table has no rows")
    return out


def is_missing(cell: str) -> bool:
    return cell == "missing" or cell.startswith("missing:")


def cell_problems(key: str, col: str, cell: str) -> list[str]:
    """What is wrong with one cell's form (not whether its tests exist)."""
    where = f"{key}/{col}"
    if not cell:
        return [f"{where}: empty cell"]
    if cell.startswith("n/a"):
        if col not in NA_COLUMNS:
            return [f"{where}: n/a where a case is due"]
        if not re.match(r"n/a: \S", cell) or NODE.search(cell):
            return [f"{where}: n/a must say why (`n/a: <why>`) and name no test"]
        return []
    if cell.startswith("missing") and not is_missing(cell):
        return [f"{where}: `missing` or `missing: <what>; present: <tests>`"]
    if not is_missing(cell) and not NODE.search(cell):
        return [f"{where}: names no test (tests/<file>.py::<function>), is not n/a and not missing"]
    return []


_FUNCS: dict[Path, set[str]] = {}


def functions(module: Path) -> set[str]:
    """Names of the functions defined at the top of a module (ast; nothing imported)."""
    if module not in _FUNCS:
        tree = ast.parse(module.read_text(), filename=str(module))
        _FUNCS[module] = {n.name for n in tree.body if isinstance(n, (ast.FunctionDef, ast.AsyncFunctionDef))}
    return _FUNCS[module]


def named_tests(table: dict[str, dict[str, str]]) -> list[tuple[str, str, str]]:
    """(where, module, function) of every test the table names."""
    return [(f"{k}/{c}", m.group(1), m.group(2)) for k, row in table.items() for c, cell in row.items()
            for m in NODE.finditer(cell)]


def problems(text: str, tests: Path = paths.TESTS, gates=GATES) -> list[str]:
    """Everything wrong with the table in `text` (empty: right)."""
    try:
        table = read_table(text)
    except TableError as e:
        return [str(e)]
    bad = [p for k, row in table.items() for c, cell in row.items() for p in cell_problems(k, c, cell)]
    bad += [f"gate {g} is not in the table" for g in gates if g not in table]
    for where, mod, fn in named_tests(table):
        f = tests / f"{mod}.py"
        if not f.is_file():
            bad.append(f"{where}: tests/{mod}.py does not exist")
        elif fn not in functions(f):
            bad.append(f"{where}: tests/{mod}.py has no function {fn}")
    return bad


def missing_ids(table: dict[str, dict[str, str]]) -> list[str]:
    return [f"{PREFIX}/{k}/{c}" for k, row in table.items() for c in COLUMNS if is_missing(row[c])]


def unmet_problems(table: dict[str, dict[str, str]], rows: dict[str, dict]) -> list[str]:
    """The table against UNMET.md's rows: every missing cell a row measured MEASURED; no
    `gatecase/` row for a cell the table does not mark missing (or names no cell of it)."""
    want = set(missing_ids(table))
    bad = [f"{i}: missing in tests/README.md and no row of UNMET.md" for i in sorted(want - set(rows))]
    bad += [f"{i}: UNMET.md measures {rows[i]['measured']!r}, want {MEASURED!r}" for i in sorted(want & set(rows))
            if rows[i]["measured"] != MEASURED]
    for i in sorted(r for r in rows if r.startswith(f"{PREFIX}/")):
        if i not in want:
            bad.append(f"{i}: a row of UNMET.md, but tests/README.md does not mark that cell missing "
                       "(the case exists: the row goes; or no such gate or column)")
    return bad


# ----------------------------------------------------------------------------- the table
@pytest.fixture(scope="module")
def text() -> str:
    assert README.is_file(), f"{README} is missing"
    return README.read_text()


def test_table_reads_and_names_existing_tests(text):
    assert problems(text) == [], "\n".join(problems(text))
    table = read_table(text)
    assert named_tests(table), "the table names no test"


def test_missing_cells_are_rows_of_unmet(text):
    """Every `missing` cell judged not met against its UNMET.md row (measured 0); the present
    ones are not judged at all."""
    table = read_table(text)
    failed = []
    for i in missing_ids(table):
        try:
            unmet.check(i, met=False, measured=0, kind="count")
        except AssertionError as e:
            failed.append(str(e))
    assert not failed, "\n".join(failed)


def test_unmet_rows_agree_with_the_table(text):
    """Every missing cell a row measured 0 (missing); no gatecase row left over."""
    bad = unmet_problems(read_table(text), unmet.rows())
    assert bad == [], "\n".join(bad)


# ----------------------------------------------------------------------------- a garbled table
TABLE = """intro

| gate | just past the limit | single item | min/max | garbled or removed input |
|---|---|---|---|---|
| `alpha` (a gate) | `tests/test_unmet.py::test_tolerance_of_each_kind` [count] | `tests/test_unmet.py::test_orphans` | n/a: no extreme | `tests/test_unmet.py::test_unknown_kind_and_met_rows` |
| `beta` (another) | missing: the other side; present: `tests/test_unmet.py::test_orphans` | missing | missing | `tests/test_unmet.py::test_orphans` |

after
"""
ROW_A = "| `alpha` (a gate) | `tests/test_unmet.py::test_tolerance_of_each_kind` [count] | `tests/test_unmet.py::test_orphans` | n/a: no extreme | `tests/test_unmet.py::test_unknown_kind_and_met_rows` |"


def _p(text: str) -> list[str]:
    return problems(text, gates=("alpha", "beta"))


def test_the_copy_as_written_passes():
    assert ROW_A in TABLE
    assert _p(TABLE) == []
    assert missing_ids(read_table(TABLE)) == ["gatecase/beta/just_past", "gatecase/beta/single_item",
                                              "gatecase/beta/min_max"]


@pytest.mark.parametrize("edit,says", [
    (lambda t: t.replace(ROW_A, ROW_A + " extra |"), "6 cells, want 5"),
    (lambda t: t.replace(ROW_A, ROW_A.rsplit(" | ", 1)[0] + " |"), "4 cells, want 5"),
    (lambda t: t.replace("test_orphans` |", "test_orphan` |", 1), "has no function test_orphan"),
    (lambda t: t.replace("tests/test_unmet.py::test_unknown_kind", "tests/test_nosuch.py::test_unknown_kind"),
     "tests/test_nosuch.py does not exist"),
    (lambda t: t.replace("`beta`", "`alpha`"), "gate alpha twice"),
    (lambda t: t.replace("| `beta` (another)", "| beta (another)"), "names no gate key"),
    (lambda t: t.replace("n/a: no extreme", ""), "empty cell"),
    (lambda t: t.replace("n/a: no extreme", "n/a"), "n/a must say why"),
    (lambda t: t.replace("| missing | missing |", "| missing | n/a: none |").replace(
        "| `tests/test_unmet.py::test_orphans` |\n", "| n/a: nothing |\n"), "n/a where a case is due"),
    (lambda t: t.replace("`tests/test_unmet.py::test_tolerance_of_each_kind` [count]", "a case somewhere"),
     "names no test"),
    (lambda t: t.replace("| missing | missing |", "| missing, later | missing |"), "`missing` or `missing:"),
    (lambda t: t.replace("| min/max |", "| worst |"), "header"),
    (lambda t: t.replace("| `beta` (another)", "| `gamma` (another)"), "gate beta is not in the table"),
    (lambda t: t.replace("|---|---|---|---|---|", "|---|---|---|---|"), "separator"),
    (lambda t: t + "\n" + t[t.index("| gate |"):], "2 tables"),
], ids=["column_more", "column_less", "unknown_test", "unknown_module", "key_twice", "no_key", "empty_cell",
        "na_without_why", "na_where_due", "no_test_named", "missing_garbled", "header", "gate_left_out",
        "separator", "two_tables"])
def test_a_garbled_table_fails(edit, says):
    bad = edit(TABLE)
    assert bad != TABLE
    got = _p(bad)
    assert got and any(says in p for p in got), got


UNMET_ROWS = """| id | figure | target | measured | note |
|---|---|---|---|---|
| `gatecase/beta/just_past` | x | a case | 0 (missing) | n |
| `gatecase/beta/single_item` | x | a case | 0 (missing) | n |
| `gatecase/beta/min_max` | x | a case | 0 (missing) | n |
| `other/figure` | x | y | 3 | n |
"""


def test_unmet_rows_against_a_copied_table():
    """The copied table and rows agree; a missing cell without its row, a row left over for a
    present cell (or one the table does not have), a row measured otherwise: each fails."""
    table = read_table(TABLE)
    rows = unmet.rows(UNMET_ROWS)
    assert unmet_problems(table, rows) == []
    no_row = unmet.rows(UNMET_ROWS.replace("| `gatecase/beta/min_max` | x | a case | 0 (missing) | n |\n", ""))
    assert [p.split(":")[0] for p in unmet_problems(table, no_row)] == ["gatecase/beta/min_max"]
    present = read_table(TABLE.replace("| missing | missing |", "| `tests/test_unmet.py::test_orphans` | missing |"))
    got = unmet_problems(present, rows)
    assert len(got) == 1 and got[0].startswith("gatecase/beta/single_item: a row of UNMET.md"), got
    extra = unmet.rows(UNMET_ROWS + "| `gatecase/alpha/garbled` | x | a case | 0 (missing) | n |\n"
                       "| `gatecase/nosuch/just_past` | x | a case | 0 (missing) | n |\n")
    assert [p.split(":")[0] for p in unmet_problems(table, extra)] == ["gatecase/alpha/garbled",
                                                                        "gatecase/nosuch/just_past"]
    other = unmet.rows(UNMET_ROWS.replace("| 0 (missing) | n |\n| `other", "| 1 | n |\n| `other"))
    assert [p.split(":")[0] for p in unmet_problems(table, other)] == ["gatecase/beta/min_max"]


def test_missing_cells_judged_against_a_copied_unmet(tmp_path, monkeypatch):
    """unmet.check on the copied table's missing cells: passes with their rows, fails naming the
    one whose row is gone."""
    f = tmp_path / "UNMET.md"
    f.write_text(UNMET_ROWS)
    monkeypatch.setattr(unmet, "UNMET", f)
    monkeypatch.setattr(unmet, "seen_file", lambda: tmp_path / "seen.txt")
    ids = missing_ids(read_table(TABLE))
    for i in ids:
        unmet.check(i, met=False, measured=0, kind="count")
    assert set((tmp_path / "seen.txt").read_text().split()) == set(ids)
    f.write_text(UNMET_ROWS.replace("| `gatecase/beta/min_max` | x | a case | 0 (missing) | n |\n", ""))
    with pytest.raises(AssertionError, match="gatecase/beta/min_max is not met"):
        unmet.check("gatecase/beta/min_max", met=False, measured=0, kind="count")
