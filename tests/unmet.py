"""UNMET.md, the one list of figures not yet met, read by the tests.

A test of a figure that is not met passes only while UNMET.md holds a row for it whose
measured value agrees with the test's own (within the tolerance of the figure's kind); once
the figure is met, the row must go. So the list can neither hide a regression nor go stale.
Every id that check() sees is recorded (SEEN, one file per test worker); after a whole run
of the suite, tests/conftest.py fails the run when a row of UNMET.md was judged by no test
(orphans()): a row nothing checks would stay forever.

Tolerance per kind of figure (TOLERANCE):
* count (sites, tracks, access points, transients, violations, DRC errors): exact;
* printed (a value read from a committed file, e.g. a LEF's OBS area): half a unit of the
  row's last printed digit;
* simulated (a figure a bench simulates, the row written from the report's bench): 1 %
  of the measured value, the report test's REL_TOL (tests/test_report.py), which it sets from
  the measured agreement of its bench with the report's (within 0.16 % on every figure).

Row format (a Markdown table): | id | figure | target | measured | note |

Never a row: a DRC count or an LVS problem (an id whose last part names DRC or LVS, e.g.
`dense/magic_drc`, `dense/lvs_problems`; never_listed()). A design rule is never a figure to list:
a DRC error or an LVS problem fails its gate, and check() refuses such an id when it is not met.
"""
from __future__ import annotations

import re

from viafinger import paths

UNMET = paths.REPO / "UNMET.md"
SIMULATED_REL = 0.01
KINDS = ("count", "printed", "simulated")


def rows(text: str | None = None) -> dict[str, dict]:
    out = {}
    for line in (UNMET.read_text() if text is None else text).splitlines():
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if len(cells) < 5 or cells[0] in ("id", "") or set(cells[0]) <= set("-: "):
            continue
        out[cells[0].strip("`")] = {"figure": cells[1], "target": cells[2], "measured": cells[3], "note": cells[4]}
    return out


NUMBER = re.compile(r"-?\d+(\.\d+)?([eE][-+]?\d+)?")


def number(text: str) -> float:
    m = NUMBER.search(text)
    assert m, f"no number in {text!r}"
    return float(m.group())


def tolerance(kind: str, listed: str, measured: float) -> float:
    """How far a row's measured value (its text `listed`) may lie from the test's value."""
    if kind == "count":
        return 0.0
    if kind == "printed":
        m = NUMBER.search(listed)
        assert m, f"no number in {listed!r}"
        frac = m.group(1) or ""
        return 0.5 * 10 ** -(len(frac) - 1) if frac else 0.5
    if kind == "simulated":
        return SIMULATED_REL * abs(measured)
    raise ValueError(f"unknown kind of figure {kind!r}: one of {', '.join(KINDS)}")


SEEN_ENV = "VIAFINGER_UNMET_SEEN"


def seen_dir():
    """Where this run records the ids check() sees: the folder the run's controller named in
    SEEN_ENV (tests/conftest.py; its workers and any pytest they start inherit it), else this
    process's own run folder."""
    import os
    from pathlib import Path
    d = os.environ.get(SEEN_ENV)
    return Path(d) if d else paths.run_dir("unmet", "seen")


def seen_file():
    import os
    d = seen_dir()
    d.mkdir(parents=True, exist_ok=True)
    return d / f"{os.environ.get('PYTEST_XDIST_WORKER', 'main')}_{os.getpid()}.txt"


NEVER = re.compile(r"(?:^|/)(?:\w+_)?(?:drc|lvs)(?:_\w+)?$", re.I)


def never_listed(figure_id: str) -> bool:
    """An id that names a DRC count or an LVS problem (its last part): never a row of UNMET.md."""
    return NEVER.search(figure_id) is not None


def check(figure_id: str, met: bool, measured: float, kind: str = "simulated") -> None:
    with seen_file().open("a") as f:
        f.write(figure_id + "\n")
    assert met or not never_listed(figure_id), \
        f"{figure_id} ({measured:g}): a DRC error or an LVS problem is never a row of UNMET.md: it fails its gate"
    listed = rows()
    if met:
        assert figure_id not in listed, f"{figure_id} is met now ({measured:g}): remove its row from UNMET.md"
        return
    assert figure_id in listed, f"{figure_id} is not met ({measured:g}) and UNMET.md has no row for it"
    text = listed[figure_id]["measured"]
    got = number(text)
    tol = tolerance(kind, text, measured)
    assert abs(got - measured) <= tol + 1e-12 * abs(measured), \
        f"UNMET.md says {figure_id} measures {got:g}, the test gives {measured:g} ({kind}: within {tol:g})"


def seen_ids(directory) -> set[str]:
    """Every id check() saw in a run, over all its test workers (the files in `directory`)."""
    out: set[str] = set()
    for f in sorted(directory.glob("*.txt")):
        out |= {ln.strip() for ln in f.read_text().splitlines() if ln.strip()}
    return out


def orphans(listed: dict, seen: set[str]) -> list[str]:
    """The rows no test judged."""
    return sorted(i for i in listed if i not in seen)
