"""The PDKMaster fallback table is evidence, not prose: every recorded observation
still reproduces (tools/pdkmaster_probe.py --check), and the README carries the
same table as docs/pdkmaster.md."""
from __future__ import annotations

import importlib.util
import subprocess
import sys

from viafinger import paths

PROBE = paths.REPO / "tools" / "pdkmaster_probe.py"


def _probe_module():
    spec = importlib.util.spec_from_file_location("pdkmaster_probe", PROBE)
    m = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(m)
    return m


def test_readme_table_is_the_probe_table():
    m = _probe_module()
    readme = (paths.REPO / "README.md").read_text()
    md = (paths.REPO / "docs" / "pdkmaster.md").read_text()
    assert m.readme_table(readme) == m.md_table(md).strip()
    assert m.md_table(md).count("\n") >= 6


def test_probe_observations_reproduce():
    p = subprocess.run([sys.executable, str(PROBE), "--check"], capture_output=True, text=True, cwd=paths.REPO)
    assert p.returncode == 0, p.stderr[-3000:]
    assert "CHECK OK" in p.stderr
