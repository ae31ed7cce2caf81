"""A second sample file (copied as tests/test_other.py by tests/test_brief.py)."""
import pytest


@pytest.mark.brief("X2")
def test_clean_too():
    assert 2 * 2 == 4
