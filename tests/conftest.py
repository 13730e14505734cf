# ============================================================================
# conftest.py    shared helpers for the dubtile tests
# ============================================================================

import os
import pathlib
import subprocess
import tempfile

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def tcl(script, env=None, cwd=None):
    """Run a Tcl script in tclsh and return the completed process."""
    environment = dict(os.environ)
    environment.setdefault("PDK_ROOT", "/opt/pdk")
    if env:
        environment.update(env)
    with tempfile.NamedTemporaryFile("w", suffix=".tcl", delete=False) as handle:
        handle.write(script)
    try:
        return subprocess.run(["tclsh", handle.name], text=True, capture_output=True,
                              env=environment, cwd=cwd or ROOT, timeout=600)
    finally:
        os.unlink(handle.name)


@pytest.fixture
def root():
    return ROOT


@pytest.fixture
def cases():
    return CASES
