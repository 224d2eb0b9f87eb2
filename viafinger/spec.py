"""The library's own values (viafinger/library.yaml) and, for tests/test_spec.py only, the
project specification (../shared/spec.yaml, read in place, never copied).

Everything the library builds from reads spec(): a clone without ../shared builds it. The
spec test alone reads shared_spec() and fails on any value of library.yaml that differs."""
from __future__ import annotations

import functools
import os
from pathlib import Path

import yaml

from .errors import BadInput, ViafingerError

REPO = Path(__file__).resolve().parent.parent


def _origin_dir() -> Path | None:
    """The local repository this clone was made from, if any (git remote origin)."""
    import subprocess
    try:
        url = subprocess.run(["git", "-C", str(REPO), "remote", "get-url", "origin"],
                             capture_output=True, text=True, timeout=30).stdout.strip()
    except (OSError, subprocess.SubprocessError):
        return None
    url = url.removeprefix("file://")
    return Path(url) if url.startswith("/") and Path(url).is_dir() else None


def spec_path() -> Path:
    """shared/spec.yaml, read in place: $VIAFINGER_SPEC, else the shared/ beside this
    clone (as CI lays it), else the shared/ beside the local repository it was cloned from."""
    env = os.environ.get("VIAFINGER_SPEC")
    if env:
        tried = [Path(env)]
    else:
        tried = [REPO.parent / "shared" / "spec.yaml"]
        origin = _origin_dir()
        if origin is not None:
            tried.append(origin.resolve().parent / "shared" / "spec.yaml")
    for p in tried:
        if p.exists():
            return p
    raise ViafingerError(f"spec not found at {' or '.join(map(str, tried))} "
                         "(set VIAFINGER_SPEC or lay shared/ beside the clone)")


LIBRARY = Path(__file__).resolve().parent / "library.yaml"


@functools.lru_cache(maxsize=None)
def spec() -> dict:
    """The library's values (viafinger/library.yaml): template, corners, Liberty, block."""
    with open(LIBRARY) as f:
        return yaml.safe_load(f)


@functools.lru_cache(maxsize=None)
def shared_spec() -> dict:
    """The project specification, ../shared/spec.yaml: read by tests/test_spec.py only."""
    with open(spec_path()) as f:
        return yaml.safe_load(f)


def corner(name: str) -> dict:
    """A corner by short name (tt/ss/ff) or by Liberty name (tt_025C_1v80 ...)."""
    corners = spec()["corners"]
    for key, c in corners.items():
        if not isinstance(c, dict):
            continue
        if name in (key, c.get("name")):
            return dict(c, key=key)
    known = [k for k, c in corners.items() if isinstance(c, dict)]
    raise BadInput(f"unknown corner {name!r}; known: {', '.join(known)}")


def corner_keys() -> list[str]:
    return [k for k, c in spec()["corners"].items() if isinstance(c, dict)]
