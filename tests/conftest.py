import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
GEN = ROOT / "build" / "gen" / "gleam-gen"


def run(*args, cwd=ROOT, timeout=600, env=None):
    return subprocess.run([str(a) for a in args], cwd=cwd, capture_output=True, text=True, timeout=timeout, env=env)


@pytest.fixture(scope="session")
def gen():
    if not GEN.exists():
        pytest.fail("build/gen/gleam-gen is missing: run make first")
    return GEN


def variants():
    listed = run("python3", ROOT / "cells" / "template.py", "--list")
    assert listed.returncode == 0, listed.stderr
    return listed.stdout.split()
