"""The inputs key of a committed page (issue 16: incremental `make lib`): reports/<cell>.md
(viafinger.views.report.inputs_key) and reports/folding.md (viafinger.char.folding.inputs_key).

A key is SHA-256 over what the page is made from, labelled part by part (`Key`), its first
KEY_LEN hex digits (the Liberty's length, viafinger.char.inputs).  The page records the key of
the inputs it was made from on its own last line, `<!-- inputs KEY -->` (LINE; Markdown shows
no HTML comment); `make lib` writes again only the pages whose recorded key differs from the
key now (FULL=1: every page), and make test fails when a committed page records another key
than today's inputs give (tests/test_report_inputs.py).  Files are hashed by content under a
name that does not depend on where the repository or the kit is installed.
"""
from __future__ import annotations

import hashlib
import re
from functools import lru_cache
from pathlib import Path

from .char.inputs import KEY_LEN
from .errors import ViafingerError

LINE = "<!-- inputs {key} -->"
RECORD = re.compile(r"(?m)^<!-- inputs ([0-9a-f]{%d}) -->$" % KEY_LEN)
# GDS record types whose data is a time stamp (BGNLIB, BGNSTR): zeroed before hashing
GDS_STAMPED = (0x01, 0x05)


def line(key: str) -> str:
    return LINE.format(key=key)


def recorded(text: str) -> str | None:
    """The key a page records (its one inputs line), or None (no line, or more than one)."""
    found = RECORD.findall(text)
    return found[0] if len(found) == 1 else None


@lru_cache(maxsize=None)
def _digest(path: str, size: int, mtime_ns: int, gds: bool) -> str:
    data = Path(path).read_bytes()
    if not gds:
        return hashlib.sha256(data).hexdigest()
    h, i = hashlib.sha256(), 0
    while i + 4 <= len(data):
        n = int.from_bytes(data[i:i + 2], "big")
        if n < 4 or i + n > len(data):
            raise ViafingerError(f"{path}: not a GDS stream (a record of {n} bytes at byte {i})")
        rec = data[i:i + n]
        h.update(rec[:4] + bytes(n - 4) if rec[2] in GDS_STAMPED else rec)
        i += n
    return h.hexdigest()


def file_digest(path: Path, gds: bool = False) -> str:
    """SHA-256 of a file's bytes (a GDS: with its time stamps zeroed, so that one layout
    written twice digests alike); a missing file is an error."""
    path = Path(path)
    if not path.exists():
        raise ViafingerError(f"{path} is missing: the page's inputs cannot be keyed")
    st = path.stat()
    return _digest(str(path), st.st_size, st.st_mtime_ns, gds)


class Key:
    """SHA-256 over labelled parts."""

    def __init__(self) -> None:
        self._h = hashlib.sha256()

    def text(self, label: str, text: str) -> "Key":
        self._h.update(f"{label}\n{len(text)}\n{text}\n".encode())
        return self

    def file(self, label: str, path: Path, gds: bool = False) -> "Key":
        return self.text(label, file_digest(path, gds))

    def hex(self) -> str:
        return self._h.hexdigest()[:KEY_LEN]
