"""A sample that skips and one that xfails: the project's plug-in (tests/conftest.py) turns
both into failures (run by tests/test_brief.py, not collected by the suite)."""
import pytest


def test_skipped():
    pytest.skip("planted skip")


@pytest.mark.xfail(reason="planted xfail")
def test_xfailed():
    assert False
