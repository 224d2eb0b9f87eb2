"""The shared specification (../shared/spec.yaml), read in place, never copied."""
from __future__ import annotations

import functools
import os
from pathlib import Path

import yaml

from .errors import BadInput, ViafingerError

REPO = Path(__file__).resolve().parent.parent


def spec_path() -> Path:
    env = os.environ.get("VIAFINGER_SPEC")
    p = Path(env) if env else REPO.parent / "shared" / "spec.yaml"
    if not p.exists():
        raise ViafingerError(f"spec not found at {p} (set VIAFINGER_SPEC or lay shared/ beside the clone)")
    return p


@functools.lru_cache(maxsize=None)
def spec() -> dict:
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
