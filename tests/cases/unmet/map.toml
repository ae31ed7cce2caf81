# map of the small brief (tests/cases/unmet/brief.md) to the sample tests in cases.py
[rows]
X1 = ["tests/cases/unmet/cases.py::test_density"]
X2 = ["tests/cases/unmet/cases.py::test_clean"]
X3 = []
