"""Sample tests of the small project that tests/test_brief.py builds in a temporary folder (copied
there as tests/test_sample.py; not collected by the project's suite: the name is not test_*.py)."""
import pytest


@pytest.mark.brief("X1")
def test_density():
    density = 12.0
    assert density >= 35.0, f"planted: Metal1 density {density:.1f} % below 35 %"


@pytest.mark.brief("X2")
def test_clean():
    assert 1 + 1 == 2


@pytest.mark.brief("X4")
def test_two_a():
    assert "ab".upper() == "AB"


@pytest.mark.brief("X4")
def test_two_b():
    assert sorted([2, 1]) == [1, 2]


def test_unrelated():
    """Proves no row."""
    assert len("abc") == 3
