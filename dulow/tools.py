"""The external tools of the build and the tests, listed once in tools.toml: check them, install
the missing ones that Debian provides, name the others.

    python3 dulow/tools.py check [--install] [--dry-run] [--list FILE]
    python3 dulow/tools.py where NAME [--list FILE]      # the interpreter a [tool.NAME] finds
    python3 dulow/tools.py pins VENV REQUIREMENTS...      # the venv holds exactly the pinned packages

`make tools` runs `check --install` before anything else (a prerequisite of `make`, `make venvs`
and `make test`). Standard library only (tomllib: Python 3.11 or later), run as a script by the
system's python3 before any venv exists. Writes nothing; exit 0 when every tool is there.
Missing tools that Debian provides are installed (root only: `apt-get update` once, then
`apt-get install -y --no-install-recommends`, DEBIAN_FRONTEND=noninteractive); with --dry-run
the apt-get commands are printed instead of run. Anything still missing is an error naming the
tool, what needs it and how to get it.
"""
import argparse
import glob
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

try:
    import tomllib
except ImportError:                                   # Python < 3.11
    tomllib = None

REPO = Path(__file__).resolve().parent.parent
TOOLS_TOML = REPO / "tools.toml"
KINDS = ("command", "paths", "python", "candidates")
KEYS = set(KINDS) | {"needed_by", "debian", "get", "note", "modules", "version", "override"}
APT_ENV = {"DEBIAN_FRONTEND": "noninteractive"}


class ToolsError(RuntimeError):
    pass


def _line(text: str, name: str, key: str = None) -> int:
    """Line number of [tool.NAME] (or of KEY inside it) in the tools.toml text."""
    lines = text.splitlines()
    start = next((i for i, l in enumerate(lines, 1)
                  if re.match(rf"\s*\[\s*tool\.\"?{re.escape(name)}\"?\s*\]", l)), 1)
    if key:
        for i in range(start, len(lines)):
            if re.match(r"\s*\[", lines[i]):
                break
            if re.match(rf"\s*{re.escape(key)}\s*=", lines[i]):
                return i + 1
    return start


def load(path: Path = TOOLS_TOML) -> dict:
    """{"defaults": {...}, "tools": {name: entry}}; ToolsError naming file and line on bad input."""
    path = Path(path)
    if tomllib is None:
        raise ToolsError(f"{path}: reading it needs Python 3.11 or later (tomllib); this is {sys.version.split()[0]}")
    try:
        text = path.read_text()
    except OSError as e:
        raise ToolsError(f"{path}: cannot read the tool list ({e.strerror})") from None
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as e:
        m = re.search(r"line (\d+)", str(e))
        raise ToolsError(f"{path}:{m.group(1) if m else '?'}: {e}") from None
    unknown = set(data) - {"defaults", "tool"}
    if unknown:
        k = sorted(unknown)[0]
        n = next((i for i, l in enumerate(text.splitlines(), 1) if k in l), "?")
        raise ToolsError(f"{path}:{n}: unknown table or key {k!r} (want [defaults] and [tool.NAME])")
    tools = data.get("tool", {})
    if not tools:
        raise ToolsError(f"{path}: no [tool.NAME] table")
    for name, t in tools.items():
        where = f"{path}:{_line(text, name)}: [tool.{name}]"
        if not isinstance(t, dict):
            raise ToolsError(f"{where}: not a table")
        bad = sorted(set(t) - KEYS)
        if bad:
            raise ToolsError(f"{path}:{_line(text, name, bad[0])}: [tool.{name}]: unknown key {bad[0]!r} "
                             f"(known: {', '.join(sorted(KEYS))})")
        kinds = [k for k in KINDS if k in t]
        if len(kinds) != 1:
            raise ToolsError(f"{where}: needs exactly one of {', '.join(KINDS)} (has {kinds or 'none'})")
        if not str(t.get("needed_by", "")).strip():
            raise ToolsError(f"{where}: needed_by missing (say what calls the tool)")
        if not t.get("debian") and not str(t.get("get", "")).strip():
            raise ToolsError(f"{where}: neither debian nor get: say how to get the tool")
        for k in ("debian", "paths", "candidates", "modules"):
            if k in t and not (isinstance(t[k], list) and t[k] and all(isinstance(v, str) and v for v in t[k])):
                raise ToolsError(f"{path}:{_line(text, name, k)}: [tool.{name}]: {k} must be a list of names")
        if "candidates" in t and "version" not in t:
            raise ToolsError(f"{where}: candidates need version = \"3.x\"")
    return {"defaults": data.get("defaults", {}), "tools": tools, "path": path}


def _expand(s: str, defaults: dict) -> str:
    def var(m):
        v = m.group(1) or m.group(2)
        return os.environ.get(v) or str(defaults.get(v, m.group(0)))
    return re.sub(r"\$\{(\w+)\}|\$(\w+)", var, s)


def _python_ok(exe: str, version: str = None, modules=()) -> str:
    """'' when `exe` runs, is Python `version` and imports `modules`; else why not."""
    code = ("import sys, importlib; v = '%d.%d' % sys.version_info[:2]; print(v)\n"
            "for m in sys.argv[1:]: importlib.import_module(m)")
    try:
        p = subprocess.run([exe, "-c", code, *modules], capture_output=True, text=True, timeout=120,
                           stdin=subprocess.DEVNULL)
    except OSError as e:
        return f"{exe}: cannot run ({e.strerror})"
    except subprocess.TimeoutExpired:      # a hang guard: stops the check, never reads as "missing"
        raise ToolsError(f"{exe} did not answer a version check in 120 s (hang guard)") from None
    if p.returncode != 0:
        err = (p.stderr.strip().splitlines() or ["?"])[-1]
        return f"{exe}: {err}"
    got = p.stdout.strip()
    if version and got != version:
        return f"{exe}: Python {got}, want {version}"
    return ""


def find(name: str, t: dict, defaults: dict) -> (str, str):
    """(where it was found, '') or ('', why it is missing)."""
    if "command" in t:
        w = shutil.which(t["command"])
        return (w, "") if w else ("", f"`{t['command']}` not on PATH")
    if "paths" in t:
        ps = [_expand(p, defaults) for p in t["paths"]]
        missing = [p for p in ps if "$" in p or not Path(p).exists()]
        return (ps[0], "") if not missing else ("", "missing: " + ", ".join(missing))
    if "python" in t:
        exe = _expand(t["python"], defaults)
        if "$" in exe:
            return "", f"{exe}: not set"
        why = _python_ok(exe, t.get("version"), t.get("modules", ()))
        return (exe, "") if not why else ("", why)
    # candidates: the override alone when set, else the first that works
    ov = t.get("override")
    if ov and os.environ.get(ov):
        exe = os.environ[ov]
        why = _python_ok(exe, t["version"], t.get("modules", ()))
        return (exe, "") if not why else ("", f"{ov}={why}")
    whys = []
    for c in t["candidates"]:
        c = _expand(c, defaults)
        exes = sorted(glob.glob(c)) if "/" in c else [shutil.which(c)] if shutil.which(c) else []
        if not exes:
            whys.append(f"{c}: none")
        for exe in exes:                # in sorted order, as the Makefile's $(wildcard) gave them
            why = _python_ok(exe, t["version"], t.get("modules", ()))
            if not why:
                return exe, ""
            whys.append(why)
    return "", "; ".join(whys)


def check(lst: dict) -> (dict, dict):
    """({name: where}, {name: why missing}) for every tool of the list."""
    found, missing = {}, {}
    for name, t in lst["tools"].items():
        w, why = find(name, t, lst["defaults"])
        if w:
            found[name] = w
        else:
            missing[name] = why
    return found, missing


def _apt(cmd, dry_run, out):
    print(("would run: " if dry_run else "running: ") + " ".join(cmd), file=out, flush=True)
    if dry_run:
        return 0
    return subprocess.call(cmd, env=dict(os.environ, **APT_ENV), stdin=subprocess.DEVNULL)


def install(lst: dict, missing: dict, dry_run=False, out=sys.stdout) -> str:
    """Install the Debian packages of the missing tools; '' or why it could not."""
    pkgs = []
    for name in missing:
        for p in lst["tools"][name].get("debian", []):
            if p not in pkgs:
                pkgs.append(p)
    if not pkgs:
        return ""
    apt = shutil.which("apt-get") or ("/usr/bin/apt-get" if os.path.exists("/usr/bin/apt-get") else None)
    if not apt:
        return f"no apt-get here: install the Debian packages {' '.join(pkgs)} by hand"
    if os.geteuid() != 0 and not dry_run:
        return f"not root: run `apt-get install -y --no-install-recommends {' '.join(pkgs)}` as root"
    if _apt([apt, "update", "-q"], dry_run, out) != 0:
        return "`apt-get update` failed"
    rc = _apt([apt, "install", "-y", "-q", "--no-install-recommends", *pkgs], dry_run, out)
    return "" if rc == 0 else f"`apt-get install {' '.join(pkgs)}` failed (exit {rc})"


def report_missing(lst: dict, missing: dict, apt_why: str = "") -> str:
    lines = [f"{lst['path']}: {len(missing)} tool(s) missing:"]
    for name, why in missing.items():
        t = lst["tools"][name]
        lines.append(f"  {name}: {why}")
        lines.append(f"    needed by: {t['needed_by']}")
        if t.get("debian"):
            lines.append(f"    Debian: apt-get install {' '.join(t['debian'])}")
        if t.get("get"):
            lines.append(f"    get it: {t['get']}")
    if apt_why:
        lines.append(f"  apt: {apt_why}")
    return "\n".join(lines)


def pins(venv: Path, reqs) -> list:
    """Differences between a venv's packages (pip freeze, and pip itself) and the pins of the
    requirements files: [] when the venv holds exactly the pinned packages at their versions."""
    norm = lambda n: re.sub(r"[-_.]+", "-", n).lower()
    want = {}
    for f in reqs:
        for no, line in enumerate(Path(f).read_text().splitlines(), 1):
            s = line.split("#", 1)[0].strip()
            if not s:
                continue
            m = re.fullmatch(r"([A-Za-z0-9][A-Za-z0-9._-]*)==([A-Za-z0-9.+!_-]+)", s)
            if not m:
                raise ToolsError(f"{f}:{no}: {s!r} is not pinned as NAME==VERSION")
            want[norm(m.group(1))] = (m.group(2), f"{f}:{no}")
    py = Path(venv) / "bin" / "python"
    if not py.exists():
        raise ToolsError(f"{py} missing: run `make venvs`")
    p = subprocess.run([str(py), "-m", "pip", "freeze", "--all"], capture_output=True, text=True,
                       env=dict(os.environ, PIP_DISABLE_PIP_VERSION_CHECK="1"))
    if p.returncode != 0:
        raise ToolsError(f"{py} -m pip freeze failed: {p.stderr.strip()}")
    have = {}
    for line in p.stdout.splitlines():
        if "==" in line:
            n, v = line.split("==", 1)
            have[norm(n)] = v.strip()
    # setuptools/wheel come with the interpreter's ensurepip when it has them: not ours to pin
    for n in ("setuptools", "wheel"):
        if n not in want:
            have.pop(n, None)
    diffs = []
    for n, v in sorted(have.items()):
        if n not in want:
            diffs.append(f"{venv}: {n}=={v} installed but pinned in none of {', '.join(map(str, reqs))}")
        elif want[n][0] != v:
            diffs.append(f"{venv}: {n}=={v} installed, {want[n][1]} pins {want[n][0]}")
    diffs += [f"{venv}: {n} pinned ({w[1]}) but not installed" for n, w in sorted(want.items()) if n not in have]
    return diffs


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="dulow/tools.py", description=__doc__.split("\n")[0])
    sub = ap.add_subparsers(dest="cmd", required=True)
    c = sub.add_parser("check", help="check every tool of the list (exit 1 naming the missing ones)")
    c.add_argument("--list", type=Path, default=TOOLS_TOML)
    c.add_argument("--install", action="store_true", help="apt-get install the missing Debian ones")
    c.add_argument("--dry-run", action="store_true", help="print the apt-get commands, run none")
    c.add_argument("-q", "--quiet", action="store_true")
    w = sub.add_parser("where", help="print where the [tool.NAME] of the list is")
    w.add_argument("name")
    w.add_argument("--list", type=Path, default=TOOLS_TOML)
    p = sub.add_parser("pins", help="the venv holds exactly the pinned packages")
    p.add_argument("venv", type=Path)
    p.add_argument("reqs", type=Path, nargs="+")
    a = ap.parse_args(argv)
    try:
        if a.cmd == "pins":
            diffs = pins(a.venv, a.reqs)
            if diffs:
                print("dulow tools: venv and pins differ:\n  " + "\n  ".join(diffs), file=sys.stderr)
                return 1
            return 0
        lst = load(a.list)
        if a.cmd == "where":
            if a.name not in lst["tools"]:
                raise ToolsError(f"{a.list}: no [tool.{a.name}]")
            where, why = find(a.name, lst["tools"][a.name], lst["defaults"])
            if not where:
                raise ToolsError(report_missing(lst, {a.name: why}))
            print(where)
            return 0
        found, missing = check(lst)
        apt_why = ""
        if missing and (a.install or a.dry_run):
            apt_why = install(lst, missing, a.dry_run)
            if not a.dry_run and not apt_why:
                found, missing = check(lst)
                for n, t in lst["tools"].items():
                    if n in missing and t.get("debian"):
                        missing[n] += f" (after apt-get install {' '.join(t['debian'])})"
        if not a.quiet:
            for n, w in found.items():
                print(f"  {n:12s} {w}")
        if missing:
            print("dulow tools: " + report_missing(lst, missing, apt_why), file=sys.stderr)
            return 1
        if not a.quiet:
            print(f"dulow tools: all {len(found)} tools of {a.list} found")
        return 0
    except ToolsError as e:
        print(f"dulow tools: error: {e}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
