"""The committed (HEAD) text of a repository file: what the build's regenerated views and
reports must equal."""
import subprocess

from dulow import kit


def committed(rel: str) -> str:
    p = subprocess.run(["git", "show", f"HEAD:{rel}"], cwd=kit.REPO, capture_output=True, text=True)
    assert p.returncode == 0, f"{rel} is not committed: {p.stderr.strip()}"
    return p.stdout
