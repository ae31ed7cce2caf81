"""The external tools (tools.toml, checked by dulow/tools.py through `make tools`) and the
venvs' pins. Real runs of the check: on the real list (every tool found), on a list naming the
made-up `nokit-tool`, and on the real list with a PATH that lacks the programs."""
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from dulow import tools

REPO = Path(__file__).resolve().parent.parent
CMD = [sys.executable, str(REPO / "dulow" / "tools.py")]
VENVS = [(".venv", "requirements.txt"), (".venv-lclayout", "requirements-lclayout.txt"),
         (".venv-kpex", "requirements-kpex.txt")]


def run(*args, env=None):
    return subprocess.run(CMD + [str(a) for a in args], capture_output=True, text=True, cwd=REPO,
                          env=env, stdin=subprocess.DEVNULL, timeout=300)


def tree(d: Path) -> dict:
    return {str(p.relative_to(d)): p.stat().st_mtime_ns for p in sorted(Path(d).rglob("*"))}


def git_status() -> str:
    return subprocess.run(["git", "status", "--porcelain", "--untracked-files=all"], cwd=REPO,
                          capture_output=True, text=True).stdout


def test_real_tool_list_passes():
    r = run("check")
    assert r.returncode == 0, r.stderr
    names = tools.load()["tools"]
    for n in names:
        assert re.search(rf"^  {re.escape(n)} +/", r.stdout, re.M), f"{n} not reported found:\n{r.stdout}"
    assert f"all {len(names)} tools" in r.stdout
    # the ones the brief of the build names are all there
    for n in ("ngspice", "klayout", "iverilog", "vvp", "yosys", "openroad", "sta", "git",
              "kit-python", "ihp-sg13g2", "orfs", "python3-11", "python3-12"):
        assert n in names


def test_missing_tool_fails_naming_it_and_what_needs_it(tmp_path):
    lst = tmp_path / "tools.toml"
    lst.write_text('[tool.nokit-tool]\ncommand = "nokit-tool"\n'
                   'needed_by = "tests/test_tools.py (a made-up tool)"\n'
                   'get = "nowhere: it is made up"\n')
    before, status = tree(tmp_path), git_status()
    r = run("check", "--install", "--list", lst)
    assert r.returncode == 1
    assert "nokit-tool: `nokit-tool` not on PATH" in r.stderr
    assert "needed by: tests/test_tools.py (a made-up tool)" in r.stderr
    assert "get it: nowhere: it is made up" in r.stderr
    assert "apt-get" not in r.stdout + r.stderr      # Debian has nothing for it: apt untouched
    assert tree(tmp_path) == before and git_status() == status     # nothing written


def test_program_missing_from_path_names_its_debian_package(tmp_path):
    """The real list on a PATH holding no program: the Debian ones would be installed (dry
    run: the apt-get commands printed, none run), the others named with how to get them."""
    env = dict(os.environ, PATH=str(tmp_path))
    before, status = tree(tmp_path), git_status()
    r = run("check", "--install", "--dry-run", env=env)
    assert r.returncode == 1
    apt = [l for l in r.stdout.splitlines() if re.match(r"would run: \S*apt-get install", l)]
    assert len(apt) == 1, r.stdout
    for pkg in ("ngspice", "klayout", "iverilog", "yosys", "git", "make", "time"):
        assert f" {pkg}" in apt[0]
    assert "opensta" not in apt[0]                   # Debian's 2019 OpenSTA is not the sta we need
    assert "ngspice: `ngspice` not on PATH" in r.stderr
    assert "needed by: dulow/spice.py" in r.stderr
    assert re.search(r"openroad: `openroad` not on PATH\n.*needed by: .*\n.*get it: not packaged by Debian",
                     r.stderr), r.stderr
    assert tree(tmp_path) == before and git_status() == status


@pytest.mark.parametrize("text,where,msg", [
    ('[tool.x]\ncommand = "x"\nneeded_by = \n', 3, "Invalid value"),
    ('[tool.x]\ncommand = "x"\nneeded_by = "t"\nget = "g"\n\n[tool.y]\ncommand = "y"\nget = "g"\n',
     6, "needed_by missing"),
    ('[tool.x]\ncommand = "x"\nneeded_by = "t"\nget = "g"\ncomand = "x"\n', 5, "unknown key 'comand'"),
    ('[tool.x]\ncommand = "x"\npaths = ["/"]\nneeded_by = "t"\nget = "g"\n', 1, "exactly one of"),
    ('[tool.x]\ncommand = "x"\nneeded_by = "t"\n', 1, "neither debian nor get"),
])
def test_bad_list_names_file_and_line(tmp_path, text, where, msg):
    lst = tmp_path / "tools.toml"
    lst.write_text(text)
    r = run("check", "--install", "--list", lst)
    assert r.returncode == 1
    assert f"{lst}:{where}:" in r.stderr and msg in r.stderr, r.stderr
    assert "apt-get" not in r.stdout + r.stderr


def test_every_called_program_is_listed():
    """A subprocess call of a program by name in dulow/ or tests/ must have its [tool.*]."""
    listed = {t["command"] for t in tools.load()["tools"].values() if "command" in t}
    called = {}
    pat = re.compile(r"(?:subprocess\.\w+\(\s*|\bcmd\s*=\s*)\[\s*\"([A-Za-z][\w.+-]*)\"")
    for f in sorted((REPO / "dulow").rglob("*.py")) + sorted((REPO / "tests").glob("*.py")):
        for m in pat.finditer(f.read_text()):
            called.setdefault(m.group(1), f.relative_to(REPO))
    assert called, "the pattern found no call at all"
    missing = {c: str(f) for c, f in called.items() if c not in listed}
    assert not missing, f"programs called but not in tools.toml: {missing}"


def test_defaults_are_the_codes(tmp_path):
    """tools.toml's [defaults] are the values dulow/kit.py and dulow/block.py fall back on."""
    d = tools.load()["defaults"]
    env = {k: v for k, v in os.environ.items() if k not in ("PDK_ROOT", "FLOW_HOME", "PYTHON_EXE")}
    code = ("from dulow import kit, block; print(kit.pdk_root().parent); print(block.FLOW_HOME); "
            "print(kit.eda_python())")
    r = subprocess.run([sys.executable, "-c", code], capture_output=True, text=True, cwd=REPO, env=env)
    assert r.returncode == 0, r.stderr
    assert r.stdout.split() == [d["PDK_ROOT"], d["FLOW_HOME"], d["PYTHON_EXE"]]


def test_venvs_are_made_with_the_listed_pythons():
    for venv, name in ((".venv", "python3-11"), (".venv-kpex", "python3-12")):
        r = run("where", name)
        assert r.returncode == 0, r.stderr
        home = re.search(r"^home\s*=\s*(.+)$", (REPO / venv / "pyvenv.cfg").read_text(), re.M).group(1)
        assert Path(r.stdout.strip()).parent == Path(home.strip()), (venv, r.stdout, home)


@pytest.mark.parametrize("venv,req", VENVS)
def test_venv_holds_exactly_its_pins(venv, req):
    assert tools.pins(REPO / venv, [REPO / "requirements-pip.txt", REPO / req]) == []


def test_pip_is_pinned():
    assert re.fullmatch(r"pip==\d+(\.\d+)+\n", (REPO / "requirements-pip.txt").read_text())


def test_unpinned_requirement_is_named(tmp_path):
    req = tmp_path / "req.txt"
    req.write_text("# a comment\nnumpy>=2\n")
    with pytest.raises(tools.ToolsError, match=rf"{re.escape(str(req))}:2: 'numpy>=2' is not pinned"):
        tools.pins(REPO / ".venv", [req])


def test_unpinned_package_in_venv_is_named():
    """The .venv against requirements.txt less its last pin: that package is named."""
    lines = (REPO / "requirements.txt").read_text().splitlines()
    last = [l for l in lines if "==" in l][-1]
    reduced = REPO / "build" / "test_tools" / "requirements-reduced.txt"
    reduced.parent.mkdir(parents=True, exist_ok=True)
    reduced.write_text("\n".join(l for l in lines if l != last) + "\n")
    diffs = tools.pins(REPO / ".venv", [REPO / "requirements-pip.txt", reduced])
    name, ver = last.split("==")
    assert len(diffs) == 1 and f"{name.lower()}=={ver} installed but pinned in none" in diffs[0].lower(), diffs
