# ============================================================================
# case_xfail_setup.py    expected failures whose set-up fails or passes
# ============================================================================

import pytest


@pytest.fixture
def missing_tool():
    pytest.fail("the simulator is not on PATH")


@pytest.fixture
def present_tool():
    return "ngspice"


@pytest.mark.xfail(strict=True, reason="listed miss")
def test_miss_without_its_tool(missing_tool):
    assert False


@pytest.mark.xfail(strict=True, reason="listed miss")
def test_miss_with_its_tool(present_tool):
    assert False
