"""A sample that skips and one that xfails (copied as tests/test_skips.py by tests/test_brief.py):
the project's plug-in turns both into failures."""
import pytest


def test_skipped():
    pytest.skip("planted skip")


@pytest.mark.xfail(reason="planted xfail")
def test_xfailed():
    assert False
