"""nokit: an unknown or missing kit gives a clear error naming the path,
a non-zero exit, and writes nothing."""
from __future__ import annotations

import os
import subprocess
import sys

import pytest

from viafinger import paths

JOBS = [["gds"], ["drc"], ["lvs"], ["array"], ["extract"], ["lef"], ["liberty"], ["kit"], ["prims"], ["folding"],
        ["datasheet"], ["damage"],
        ["tie", "--kind", "p", "--contacts", "2", "--out", "t.gds"]]


def _run(args, env, build):
    env = dict(env, VIAFINGER_BUILD=str(build))
    return subprocess.run([sys.executable, "-m", "viafinger", *args], env=env,
                          capture_output=True, text=True, cwd=paths.REPO)


@pytest.mark.parametrize("job", JOBS, ids=lambda j: j[0])
def test_nokit_pdk_root_unset(job, tmp_path):
    env = {k: v for k, v in os.environ.items() if k != "PDK_ROOT"}
    build = tmp_path / "build"
    p = _run(job, env, build)
    assert p.returncode != 0
    assert "PDK_ROOT is not set" in p.stderr
    assert not build.exists(), "something was written"


@pytest.mark.parametrize("job", JOBS, ids=lambda j: j[0])
def test_nokit_empty_folder(job, tmp_path):
    empty = tmp_path / "emptykit"
    empty.mkdir()
    build = tmp_path / "build"
    p = _run(job, dict(os.environ, PDK_ROOT=str(empty)), build)
    assert p.returncode != 0
    assert str(empty) in p.stderr, p.stderr
    assert not build.exists(), "something was written"
    assert list(empty.iterdir()) == []


def test_nokit_incomplete_kit(tmp_path):
    """A kit folder without the magic tech file: the missing path is named."""
    kitdir = tmp_path / "kit" / "sky130A"
    kitdir.mkdir(parents=True)
    build = tmp_path / "build"
    p = _run(["gds"], dict(os.environ, PDK_ROOT=str(tmp_path / "kit")), build)
    assert p.returncode != 0 and "sky130A.tech" in p.stderr
    assert not build.exists()
