"""Sample tests for tests/test_brief.py: run by it with the small brief, map and list of this
folder (not collected by the project's suite: the file name is not test_*.py)."""


def test_density():
    density = 12.0
    assert density >= 35.0, f"planted: Metal1 density {density:.1f} % below 35 %"


def test_clean():
    assert 1 + 1 == 2


def test_other_reason():
    raise RuntimeError("planted: a failure of another kind")
