"""Sign-off (brief P4), density: the kit's global density rules on the filled macro.

Shares the run of tests/test_signoff.py (build/signoff/verdicts.json) when it is there, else runs
`make signoff` itself. On the unmet list (tests/unmet.toml, row P4): the global rules (Activ 35 %, Metal1-5
35 %, TopMetal 25 %) are chip-level rules normalised by the whole layout's area, and a 16-bit macro
of standard-cell rows cannot meet them after the kit's filler (see reports/signoff.md).
"""
import json
import subprocess

import pytest

from dulow.kit import REPO, BUILD

OUT = BUILD / "signoff"


@pytest.fixture(scope="module")
def run():
    js = OUT / "verdicts.json"
    if not js.exists():
        subprocess.run(["make", "--no-print-directory", "signoff"], cwd=REPO, capture_output=True,
                       text=True, timeout=900)
    assert js.exists(), "make signoff gave no verdicts"
    return json.loads(js.read_text())


@pytest.mark.brief("P4")
def test_kit_density_clean_after_fill(run):
    """Density rules are checked, not waived: the filled macro must meet every one."""
    assert run["density_rules"] > 5 and run["density"], "density deck did not run"
    bad = {k: d for k, (d, n) in run["violations"].items() if "density" in d.lower()}
    assert run["verdicts"]["density"] == 0, (
        "kit density rules fail after the kit fill: " + "; ".join(f"{k}: {d}" for k, d in sorted(bad.items()))
        + " | densities: " + ", ".join(f"{k} {p:.1f}%" for k, (p, _) in run["density"].items()))


