"""Running Magic in batch with the kit's rc file (the one place that starts Magic)."""
from __future__ import annotations

import os
import subprocess
from pathlib import Path

from .. import kit
from ..errors import ViafingerError

HERE = Path(__file__).resolve().parent


def run_file(tcl: Path, cwd: Path, name: str, env: dict | None = None) -> subprocess.CompletedProcess:
    """Run a Tcl file in Magic (no display) inside cwd; the log is cwd/<name>.log.
    `env` adds variables for the script (read as $::env(...))."""
    rc = kit.path("magicrc")
    full = dict(os.environ, OMP_NUM_THREADS="1", **(env or {}))
    p = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(tcl)],
                       cwd=cwd, capture_output=True, text=True, env=full, stdin=subprocess.DEVNULL)
    (cwd / f"{name}.log").write_text(p.stdout + "\n--- stderr ---\n" + p.stderr)
    return p


def run(script: str, cwd: Path, name: str = "run") -> subprocess.CompletedProcess:
    """Run Tcl text in Magic; a VIAFINGER_ERROR line from the script becomes a ViafingerError."""
    tcl = cwd / f"{name}.tcl"
    tcl.write_text(script + "\nquit -noprompt\n")
    p = run_file(tcl, cwd, name)
    if "VIAFINGER_ERROR" in p.stderr or "VIAFINGER_ERROR" in p.stdout:
        msg = [l for l in (p.stdout + p.stderr).splitlines() if "VIAFINGER_ERROR" in l][0]
        raise ViafingerError(msg.split("VIAFINGER_ERROR:", 1)[1].strip())
    return p


def tcl_set(**kw) -> str:
    return "\n".join(f"set {k} {{{v}}}" for k, v in kw.items()) + "\n"


def source(name: str) -> str:
    return (HERE / name).read_text()
