# ============================================================================
# test_conftest.py    shared test hooks
# ============================================================================

import subprocess
import sys

from conftest import ROOT, CASES


def test_failed_setup_is_not_an_expected_failure():
    case = CASES / "conftest" / "case_xfail_setup.py"
    result = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", str(case)],
                            cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert result.returncode == 1, result.stdout
    assert "1 xfailed, 1 error" in result.stdout, result.stdout
    assert "set-up failed under an expected failure: the simulator is not on PATH" in result.stdout
