"""tests/bench (the independent Liberty bench) under a unique package name:
tests/report_bench also has a module called `bench`."""
from __future__ import annotations

import importlib
import importlib.util
import sys
from pathlib import Path

NAME = "viafinger_liberty_bench"


def load():
    """Return (bench, libparse) of tests/bench."""
    if NAME not in sys.modules:
        d = Path(__file__).resolve().parent / "bench"
        spec_ = importlib.util.spec_from_file_location(NAME, d / "__init__.py", submodule_search_locations=[str(d)])
        mod = importlib.util.module_from_spec(spec_)
        sys.modules[NAME] = mod
        spec_.loader.exec_module(mod)
    return importlib.import_module(f"{NAME}.bench"), importlib.import_module(f"{NAME}.libparse")
