"""The brief's rows, the tests that prove them, and the ONE list of unmet figures.

    python -m dulow.brief check   [--outcomes FILE] [--stage NAME=STATE[:why] ...]
    python -m dulow.brief list    [--out build/unmet.md]
    python -m dulow.brief map     [--check]       # tests/brief_map.toml + tests/collected.txt
    python -m dulow.brief release --version X.Y  # make release VERSION=X.Y
    (each takes --root DIR: a checkout other than this one, its files at the usual places)

Files (all committed):
  docs/brief.md          a copy of ../shared/brief.md (`make docs/brief.md`); each table row
                         `| id | item | proof |` is a row the library owes.
  tests/brief_map.toml   GENERATED (`make test-lists`) from the tests' marks: a test that proves a
                         row says so where it is written, `@pytest.mark.brief("K4", ...)`; the map
                         lists, per row, the node ids of the tests carrying its mark (named
                         tests, never a file), and "ci:build" / "ci:time" for K1 / K9, which the
                         CI run judges itself (dulow/ci.py).
  tests/collected.txt    GENERATED with the map: every test id the suite collects. A test that
                         disappears (removed, renamed away from test_*, deselected, hidden by
                         collect_ignore, skipped at collection) is named by the check.
  tests/unmet.toml       [[unmet]] id, figure, measured, reason, status: "failing" (its `tests`
                         still run and must fail with the `exception` type, AssertionError when
                         not given, and a message matching `match`) or "not built".

`check` (run by `make test` after pytest, on the JSON written by dulow/pytest_brief.py) fails when
a brief row is neither proven by its mapped tests, all passed in this run, nor on the list; when
the map and the marks of this run differ; when a test of tests/collected.txt did not run or a
test ran that it does not list; when anything was deselected or failed to collect; when the map
or the list names an id the brief does not have; or when a listed test did not fail for its
listed reason. `list` prints the list (and its count) and writes it as Markdown, also when an
entry is malformed (the entry named, file:line). `release` reads the list as committed at HEAD.
Every message names repository-relative paths.
"""
import argparse
import json
import os
import re
import string
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from .kit import REPO, BUILD, write_text

BRIEF = REPO / "docs" / "brief.md"
SHARED_BRIEF = REPO.parent / "shared" / "brief.md"
MAP = REPO / "tests" / "brief_map.toml"
UNMET = REPO / "tests" / "unmet.toml"
COLLECTED = REPO / "tests" / "collected.txt"
OUTCOMES = BUILD / "pytest-outcomes.json"
UNMET_MD = BUILD / "unmet.md"
CI_RESULT = BUILD / "ci-result.json"
STATUSES = ("failing", "not built")
CI_BUDGET_S = 3600          # K9: the whole landing check within 60 minutes ...
CI_MAX_CPUS = 2             # ... on a 2-core machine
CI_ROWS = {"K1": "ci:build", "K9": "ci:time"}     # rows the CI run judges itself (dulow/ci.py)
STAGE_STATES = ("ok", "failed", "not proven", "unjudged")
UNMET_KEYS = {"id", "figure", "measured", "reason", "status", "tests", "match", "exception"}
ROW_ID = re.compile(r"[A-Z]\d+")
NODE_ID = re.compile(r"tests/[\w/.-]+\.py::[^\s\[]+(\[[^\n]*\])?")
EXCEPTION = re.compile(r"[A-Za-z_]\w*")
# A `match` must say something: it may not find anything in these (it would match any message).
TRIVIAL = ["", "The quick brown fox jumps over the lazy dog."] + list(string.printable)


class BriefError(RuntimeError):
    pass


@dataclass
class Unmet:
    id: str
    figure: str
    measured: str
    reason: str
    status: str
    tests: list = field(default_factory=list)
    match: str = ""
    exception: str = "AssertionError"
    line: int = 0           # line of the entry's id in the list file


def row_key(rid: str):
    return (rid[0], int(rid[1:])) if ROW_ID.fullmatch(rid) else (rid, 0)


def rel(path, root: Path = REPO) -> str:
    """A path as the messages show it: relative to the repository (or --root) when inside it."""
    p = Path(path).resolve()
    for r in (Path(root).resolve(), REPO):
        try:
            return str(p.relative_to(r))
        except ValueError:
            pass
    return str(path)


def _where(text: str, needle: str) -> int:
    """1-based line of the first line holding `needle` (0 when none)."""
    for k, line in enumerate(text.splitlines(), 1):
        if needle in line:
            return k
    return 0


def _toml(text: str, label: str) -> dict:
    try:
        return tomllib.loads(text)
    except tomllib.TOMLDecodeError as e:
        # tomllib says "(at line L, column C)"
        raise BriefError(f"{label}: {e}") from None


def _read(path: Path, root: Path = REPO, hint: str = "") -> str:
    path = Path(path)
    if not path.exists():
        raise BriefError(f"{rel(path, root)}: missing{hint}")
    return path.read_text()


def brief_ids(path: Path = BRIEF, root: Path = REPO) -> dict:
    """{id: (section, item, proof, line)} from the brief's tables, in order."""
    label = rel(path, root)
    text = _read(path, root, " (make docs/brief.md copies ../shared/brief.md)")
    rows, section = {}, ""
    for k, line in enumerate(text.splitlines(), 1):
        if line.startswith("## "):
            section = line[3:].strip()
        cols = [c.strip() for c in line.strip().strip("|").split("|")] if line.startswith("|") else []
        if len(cols) != 3 or cols[0] in ("id", "") or set(cols[0]) <= set("-"):
            continue
        if not ROW_ID.fullmatch(cols[0]):
            raise BriefError(f"{label}:{k}: row id {cols[0]!r} is not a letter and a number")
        if cols[0] in rows:
            raise BriefError(f"{label}:{k}: row id {cols[0]} given twice (first at line {rows[cols[0]][3]})")
        rows[cols[0]] = (section, cols[1], cols[2], k)
    if not rows:
        raise BriefError(f"{label}: no `| id | item | proof |` rows")
    return rows


# ------------------------------------------------------------------ the map (generated)
def load_map(path: Path = MAP, root: Path = REPO) -> dict:
    """{id: [node id or ci stage, ...]}; BriefError naming file and line on bad input."""
    label = rel(path, root)
    text = _read(path, root, " (make test-lists generates it from the tests' marks)")
    data = _toml(text, label)
    rows = data.get("rows")
    if not isinstance(rows, dict) or set(data) != {"rows"}:
        raise BriefError(f"{label}: expected one table [rows] of ID = [tests], found {sorted(data)}")
    out = {}
    for rid, tests in rows.items():
        where = f"{label}:{_where(text, rid + ' =')}"
        if not isinstance(tests, list) or not all(isinstance(t, str) and t for t in tests):
            raise BriefError(f"{where}: {rid} must be a list of test node ids")
        for t in tests:
            if t.startswith("ci:"):
                if CI_ROWS.get(rid) != t:
                    raise BriefError(f"{where}: {rid}: {t!r}: only {', '.join(f'{k} = [{v!r}]' for k, v in CI_ROWS.items())} "
                                     "are judged by the CI run")
            elif not NODE_ID.fullmatch(t):
                raise BriefError(f"{label}:{_where(text, t)}: {rid}: {t!r} is not a named test "
                                 "(tests/<file>.py::<test>[params]); a whole file proves nothing")
        out[rid] = tests
    return out


def map_text(brief: dict, marks: dict) -> str:
    """tests/brief_map.toml from this collection's marks {node id: [row ids]}."""
    rows = {rid: [] for rid in brief}
    for node, ids in marks.items():
        for rid in ids:
            if rid not in brief:
                raise BriefError(f"{node}: @pytest.mark.brief({rid!r}): {rid} is not a row of docs/brief.md")
            if rid in CI_ROWS:
                raise BriefError(f"{node}: @pytest.mark.brief({rid!r}): {rid} is judged by the CI run "
                                 f"itself ({CI_ROWS[rid]}), not by a test")
            rows[rid].append(node)
    L = ["# GENERATED by `make test-lists` (python -m dulow.brief map) from the tests' marks",
         "# (@pytest.mark.brief(\"ID\", ...) where each test is written): for every row of docs/brief.md",
         "# the tests that prove it. Do not edit: mark the test and regenerate. K1 and K9 are judged",
         "# by the CI run itself (dulow/ci.py: ci:build, ci:time). `python -m dulow.brief check` fails",
         "# when this file and the marks of the run differ.", "", "[rows]"]
    for rid in brief:
        tests = [CI_ROWS[rid]] if rid in CI_ROWS else sorted(rows[rid])
        if not tests:
            L.append(f"{rid} = []")
        else:
            L.append(f"{rid} = [")
            L += [f"    {json.dumps(t)}," for t in tests]
            L.append("]")
    return "\n".join(L) + "\n"


def collected_text(nodes) -> str:
    return ("# GENERATED by `make test-lists` (python -m dulow.brief map): every test the suite\n"
            "# collects. `python -m dulow.brief check` names a test listed here that did not run,\n"
            "# and one that ran but is not listed.\n" + "".join(f"{n}\n" for n in nodes))


def load_collected(path: Path = COLLECTED, root: Path = REPO) -> dict:
    """{node id: line}."""
    label = rel(path, root)
    out = {}
    for k, line in enumerate(_read(path, root, " (make test-lists generates it)").splitlines(), 1):
        s = line.strip()
        if not s or s.startswith("#"):
            continue
        if not NODE_ID.fullmatch(s):
            raise BriefError(f"{label}:{k}: {s!r} is not a test node id")
        if s in out:
            raise BriefError(f"{label}:{k}: {s} listed twice (first at line {out[s]})")
        out[s] = k
    return out


# ------------------------------------------------------------------ the unmet list
def _trivial(rx: str) -> bool:
    return any(re.search(rx, p) for p in TRIVIAL)


def read_unmet_text(text: str, label: str) -> tuple:
    """(entries, errors): every entry as far as it can be read (so that the list can still be
    printed) and one error per malformed field, each naming label:line. A file that is not TOML
    raises BriefError."""
    data = _toml(text, label)
    errs = []
    if set(data) - {"unmet"}:
        errs.append(f"{label}: only [[unmet]] entries belong here, found {sorted(set(data) - {'unmet'})}")
    items = data.get("unmet", [])
    if not isinstance(items, list):
        return [], errs + [f"{label}: `unmet` must be an array of tables ([[unmet]])"]
    entry_lines = [k for k, l in enumerate(text.splitlines(), 1) if l.strip() == "[[unmet]]"]
    entries, seen = [], {}
    for n, e in enumerate(items):
        start = entry_lines[n] if n < len(entry_lines) else 0
        line = start
        for k, l in enumerate(text.splitlines()[start:], start + 1):
            if l.strip() == "[[unmet]]":
                break
            if re.match(r"\s*id\s*=", l):
                line = k
                break
        where = f"{label}:{line}"
        bad = []
        extra = set(e) - UNMET_KEYS
        if extra:
            bad.append(f"unknown keys {sorted(extra)} (allowed: {sorted(UNMET_KEYS)})")
        for k in ("id", "figure", "measured", "reason", "status"):
            if not isinstance(e.get(k), str) or not e[k].strip():
                bad.append(f"`{k}` must be a non-empty string, not {e.get(k)!r}")
        show = lambda k, d="": e[k] if isinstance(e.get(k), str) else (repr(e[k]) if k in e else d)  # noqa: E731
        u = Unmet(show("id", "?"), show("figure"), show("measured"), show("reason"), show("status"),
                  [], show("match"), "AssertionError", line)
        rid = u.id
        if isinstance(e.get("id"), str) and not ROW_ID.fullmatch(e["id"]):
            bad.append(f"id {e['id']!r} is not a row id")
        tests = e.get("tests", [])
        if not isinstance(tests, list) or not all(isinstance(t, str) for t in tests):
            bad.append(f"`tests` must be a list of test node ids, not {tests!r}")
        else:
            u.tests = tests
            for t in tests:
                if t.startswith("ci:"):
                    if CI_ROWS.get(rid) != t:
                        bad.append(f"{t!r}: only {', '.join(f'{k} lists {v!r}' for k, v in CI_ROWS.items())} "
                                   "(the CI run's own stages)")
                elif not NODE_ID.fullmatch(t):
                    bad.append(f"{t!r} is not a named test (tests/<file>.py::<test>[params])")
        exc = e.get("exception", "AssertionError")
        if not isinstance(exc, str) or not EXCEPTION.fullmatch(exc):
            bad.append(f"`exception` must name an exception type (e.g. \"KeyError\"), not {exc!r}")
        else:
            u.exception = exc
        if u.status not in STATUSES and isinstance(e.get("status"), str) and e["status"].strip():
            bad.append(f"status must be one of {STATUSES}, not {u.status!r}")
        if "match" in e and not isinstance(e["match"], str):
            bad.append(f"`match` must be a string (a regular expression), not {e['match']!r}")
        elif u.status == "failing":
            if not u.tests or not e.get("match"):
                bad.append("a failing row names its `tests` and the `match` (regular expression) "
                           "their failure message must contain")
            else:
                try:
                    re.compile(e["match"])
                except re.error as err:
                    bad.append(f"match {e['match']!r} is not a regular expression: {err}")
                else:
                    if _trivial(e["match"]):
                        bad.append(f"match {e['match']!r} matches any message (it finds something in "
                                   "an empty or one-character text): state the listed reason")
        elif u.status == "not built" and rid in CI_ROWS:
            bad.append(f"{rid} is judged by the CI run itself: list it as failing, with tests = "
                       f"[\"{CI_ROWS[rid]}\"] and the `match` its stage's reason must contain")
        elif u.status == "not built" and (e.get("tests") or e.get("match") or "exception" in e):
            bad.append("a 'not built' row has no tests that must fail "
                       "(make it 'failing' with tests and match, or drop them)")
        if rid in seen:
            bad.append(f"{rid} is listed twice (first at line {seen[rid]})")
        seen.setdefault(rid, line)
        errs += [f"{where}: {rid}: {b}" for b in bad]
        entries.append(u)
    return entries, errs


def read_unmet(path: Path = UNMET, root: Path = REPO) -> tuple:
    label = rel(path, root)
    return read_unmet_text(_read(path, root), label)


def load_unmet(path: Path = UNMET, root: Path = REPO) -> list:
    """The list's entries; BriefError naming file:line at the first malformed one."""
    entries, errs = read_unmet(path, root)
    if errs:
        raise BriefError(errs[0] + (f" (and {len(errs) - 1} more)" if len(errs) > 1 else ""))
    return entries


# ------------------------------------------------------------------ the check
@dataclass
class Files:
    root: Path = REPO
    brief: Path = BRIEF
    map: Path = MAP
    unmet: Path = UNMET
    collected: Path = COLLECTED

    def show(self, p) -> str:
        return rel(p, self.root)


def validate(brief: dict, rows: dict, unmet: list, files: Files = Files()) -> list:
    """Static errors: ids the brief does not have, brief rows missing from the map, listed
    failing tests the map does not give for that row."""
    errs = []
    map_text_ = Path(files.map).read_text() if Path(files.map).exists() else ""
    mp, ul = files.show(files.map), files.show(files.unmet)
    for rid in rows:
        if rid not in brief:
            errs.append(f"{mp}:{_where(map_text_, rid + ' =')}: {rid} is not a row of the brief")
    for u in unmet:
        if u.id not in brief:
            errs.append(f"{ul}:{u.line}: {u.id} is not a row of the brief")
    for rid in brief:
        if rid not in rows:
            errs.append(f"row {rid}: no entry in {mp} (make test-lists writes one for every row)")
    for u in unmet:
        for t in u.tests:
            if u.id in rows and t not in rows[u.id]:
                errs.append(f"{ul}:{u.line}: {u.id}: listed test {t} does not carry "
                            f"@pytest.mark.brief({u.id!r}) ({mp} does not map it to {u.id})")
    return errs


def read_run(path: Path, root: Path = REPO) -> dict:
    label = rel(path, root)
    if not Path(path).exists():
        raise BriefError(f"{label}: missing (pytest did not run with the plug-in): no row is proven in this run")
    try:
        data = json.loads(Path(path).read_text())
    except json.JSONDecodeError as e:
        raise BriefError(f"{label}: not the plug-in's JSON: {e}") from None
    if not isinstance(data, dict) or not isinstance(data.get("tests"), dict):
        raise BriefError(f"{label}: not the plug-in's JSON (no `tests`)")
    return data


def check(brief: dict, rows: dict, unmet: list, run: dict, stages: dict, collected: dict,
          files: Files = Files()) -> tuple:
    """(errors, notes) of this run. run: the plug-in's JSON ({"tests": {node: {"outcome",
    "rows"}}, "deselected", "collection_errors"}); outcome "passed" | "failed" | "error" | "unmet"
    (failed for its listed reason) | "not run". stages: {"build" | "time": (state, why)}, state
    one of STAGE_STATES; "unjudged" rows are noted, not counted either way."""
    errs, notes = validate(brief, rows, unmet, files), []
    mp, ul, cl = files.show(files.map), files.show(files.unmet), files.show(files.collected)
    tests = run["tests"]
    listed = {u.id: u for u in unmet}
    if run.get("collect_only"):
        errs.append("the run only collected the tests (--collect-only): no row is proven")
    for where, why in sorted(run.get("collection_errors", {}).items()):
        last = why.strip().splitlines()[-1] if why.strip() else "?"
        for r in sorted({str(Path(files.root).resolve()), str(REPO)}, key=len, reverse=True):
            last = last.replace(r + "/", "")
        errs.append(f"collection error in {where}: {last}")
    for n in run.get("deselected", []):
        errs.append(f"{n} was deselected in this run: nothing may be left out (-k, -m, --deselect, addopts)")
    # the collection against the committed list
    for n, k in collected.items():
        if n not in tests:
            errs.append(f"{n} ({cl}:{k}) was not collected in this run: removed, renamed away from "
                        "test_*, deselected, hidden by collect_ignore or skipped at collection "
                        "(if on purpose: make test-lists)")
    for n in tests:
        if n not in collected:
            errs.append(f"{n} ran but is not in {cl} (make test-lists)")
    # the map against this run's marks
    for rid in brief:
        marked = {n for n, t in tests.items() if rid in t.get("rows", [])}
        mapped = {t for t in rows.get(rid, []) if not t.startswith("ci:")}
        for n in sorted(mapped - marked):
            errs.append(f"row {rid}: {mp} maps {n}, which does not carry @pytest.mark.brief({rid!r}) "
                        "in this run (mark it, or make test-lists)")
        for n in sorted(marked - mapped):
            errs.append(f"row {rid}: {n} carries @pytest.mark.brief({rid!r}) but {mp} does not map it "
                        "(make test-lists)")
    for n, t in sorted(tests.items()):
        for rid in t.get("rows", []):
            if rid not in brief:
                errs.append(f"{n}: @pytest.mark.brief({rid!r}): {rid} is not a row of the brief")
    # each row: proven by its mapped tests, all passed in this run, or listed
    for rid, entries in rows.items():
        if rid not in brief:
            continue
        u = listed.get(rid)
        for t in entries:
            if t.startswith("ci:"):
                state, why = stages.get(t[3:], ("not proven", "the CI run did not judge it"))
                if state == "unjudged":
                    notes.append(f"row {rid} ({t}): judged by .ci/run only ({why})")
                elif u is not None and t in u.tests:       # listed: must fail for its reason
                    if state == "ok":
                        errs.append(f"row {rid}: {t} ok in this run ({why}): take {rid} off {ul} "
                                    f"(line {u.line})")
                    elif not re.search(u.match, why):
                        errs.append(f"row {rid}: {t} {state} in this run: {why}, not for the listed "
                                    f"reason /{u.match}/")
                elif state != "ok":
                    errs.append(f"row {rid}: {t} {state} in this run: {why}")
                continue
            o = tests.get(t, {}).get("outcome")
            if o is None or o == "not run":
                errs.append(f"row {rid}: mapped test {t} did not run in this run")
            elif o != "passed" and not (u and t in u.tests):
                if u is None:
                    errs.append(f"row {rid}: {t} {o}, and {rid} is not on {ul}: "
                                "fix it, or list the row with the measured figure and the reason")
                else:
                    errs.append(f"row {rid}: {t} {o}, and it is not among the tests {rid}'s entry "
                                f"(line {u.line}) lists as failing")
        if u is None and not entries:
            errs.append(f"row {rid}: no test proves it and it is not on {ul} (list it as 'not built')")
    for u in unmet:
        for t in u.tests:
            if t.startswith("ci:"):
                continue                # judged with the row above
            rec = tests.get(t)
            o = rec.get("outcome") if rec else None
            if o == "passed":
                errs.append(f"row {u.id}: {t} passed: take {u.id} off {ul} (line {u.line})")
            elif o in (None, "not run"):
                errs.append(f"row {u.id}: listed test {t} did not run in this run")
            elif o != "unmet":
                got = f" (it failed with {rec['failed_with']})" if rec.get("failed_with") else ""
                errs.append(f"row {u.id}: {t} {o}, not for the listed reason {u.exception} /{u.match}/{got}")
    return errs, notes


def render(unmet, brief: dict = None, errors: list = (), notes: list = (),
           files: Files = Files()) -> str:
    """The list as Markdown; unmet None: the list could not be read (errors say why)."""
    order = list(brief) if brief else []
    key = lambda u: (order.index(u.id) if u.id in order else len(order), u.id)   # noqa: E731
    L = [f"# Unmet figures: {len(unmet)} row(s)" if unmet is not None else
         "# Unmet figures: the list could not be read", "",
         f"The one list (`{files.show(files.unmet)}`) of brief rows (`{files.show(files.brief)}`) "
         "not yet built and proven.", ""]
    if unmet is None:
        L.append("See the errors below.")
    elif unmet:
        L += ["| row | status | figure | measured | reason |", "|---|---|---|---|---|"]
        cell = lambda s: " ".join(str(s).split()).replace("|", "\\|")     # noqa: E731
        for u in sorted(unmet, key=key):
            L.append(f"| {u.id} | {u.status} | {cell(u.figure)} | {cell(u.measured)} | {cell(u.reason)} |")
    else:
        L.append("The list is empty: every row of the brief is built and proven by its tests.")
    if notes:
        L += ["", "## Not judged in this run", ""] + [f"- {n}" for n in notes]
    if errors:
        L += ["", f"## Check of the list and the map: {len(errors)} error(s)", ""]
        L += [f"- {e}" for e in errors]
    return "\n".join(L) + "\n"


def parse_stages(args) -> dict:
    """["build=ok", "time=not proven:why"] -> {"build": ("ok", ""), "time": ("not proven", "why")}."""
    out = {}
    for s in args or []:
        k, _, v = s.partition("=")
        state, _, why = v.partition(":")
        if k not in ("build", "time") or state not in STAGE_STATES:
            raise BriefError(f"--stage {s}: expected build|time=STATE[:why], STATE one of {STAGE_STATES}")
        out[k] = (state, why.strip())
    return out


# ------------------------------------------------------------------ the map's generation
def collect(root: Path = REPO, out: Path = None) -> dict:
    """`pytest --collect-only` of the suite in `root` with the plug-in: the run's JSON."""
    root = Path(root)
    out = Path(out or (root / "build" / "collect.json"))
    out.unlink(missing_ok=True)
    env = dict(os.environ, PYTHONPATH=os.pathsep.join([str(REPO), os.environ.get("PYTHONPATH", "")]))
    p = subprocess.run([sys.executable, "-m", "pytest", "--collect-only", "-q", "-p", "no:cacheprovider",
                        "--outcomes", str(out)], cwd=root, capture_output=True, text=True, env=env)
    if p.returncode != 0 or not out.exists():
        raise BriefError(f"pytest --collect-only in {rel(root)} failed (exit {p.returncode}):\n"
                         + (p.stdout + p.stderr)[-3000:])
    data = read_run(out, root)
    if data.get("deselected") or data.get("collection_errors"):
        raise BriefError(f"pytest --collect-only in {rel(root)}: deselected {data.get('deselected')}, "
                         f"collection errors {sorted(data.get('collection_errors', {}))}")
    return data


def generate(files: Files) -> tuple:
    """(map text, collected text) from the marks of a fresh collection."""
    data = collect(files.root)
    b = brief_ids(files.brief, files.root)
    marks = {n: t.get("rows", []) for n, t in data["tests"].items()}
    return map_text(b, marks), collected_text(list(data["tests"]))


# ------------------------------------------------------------------ release
def _git(root, *args) -> subprocess.CompletedProcess:
    return subprocess.run(["git", *args], cwd=root, capture_output=True, text=True)


def release(files: Files, version: str, result: Path) -> int:
    """Refused (naming every reason) unless: the work tree is clean, the list as committed at
    HEAD is empty and well-formed, and the last `make test` (build/ci-result.json) passed on
    this HEAD, from a clean tree, with every row judged (K1 and K9 included: a CI run). Then
    tags vVERSION."""
    root = Path(files.root)
    why = []
    head = _git(root, "rev-parse", "HEAD")
    if head.returncode != 0:
        print(f"make release: refused: {rel(root)} is not a git checkout with a commit", file=sys.stderr)
        return 1
    head = head.stdout.strip()
    dirty = _git(root, "status", "--porcelain", "--untracked-files=all").stdout.splitlines()
    if dirty:
        why.append(f"the work tree is not clean ({len(dirty)} change(s): "
                   + ", ".join(d[3:] for d in dirty[:8]) + (", ..." if len(dirty) > 8 else "")
                   + "): a release is cut from what is committed")
    ul = files.show(files.unmet)
    shown = _git(root, "show", f"HEAD:{ul}")
    if shown.returncode != 0:
        why.append(f"{ul} is not committed at HEAD {head[:10]}")
    else:
        try:
            entries, errs = read_unmet_text(shown.stdout, f"{ul} at HEAD {head[:10]}")
        except BriefError as e:
            entries, errs = [], [str(e)]
        why += errs
        if entries:
            why.append(f"the unmet list as committed ({ul} at HEAD {head[:10]}) holds {len(entries)} "
                       "row(s): " + ", ".join(u.id for u in entries))
    res = Path(result)
    if not res.exists():
        why.append(f"no `make test` result in this checkout ({rel(res, root)} missing): run make test on HEAD")
    else:
        r = json.loads(res.read_text())
        if r.get("head") != head:
            why.append(f"the last `make test` ran on {str(r.get('head'))[:10]}, not on HEAD {head[:10]}")
        elif not r.get("tree_clean"):
            why.append("the last `make test` on HEAD ran on a work tree with changes")
        elif not r.get("passed"):
            why.append("the last `make test` on HEAD failed")
        elif r.get("unjudged"):
            why.append("the last `make test` on HEAD judged no " + ", ".join(r["unjudged"])
                       + " (judged by .ci/run only: a fresh clone with CI=true)")
    if not version or not re.fullmatch(r"\d+(\.\d+)+", version):
        why.append(f"give VERSION=x.y (got {version!r})")
    if why:
        print("make release: refused:\n" + "\n".join(f"  - {w}" for w in why), file=sys.stderr)
        return 1
    t = _git(root, "tag", "-a", f"v{version}", "-m", f"Dulow {version}")
    if t.returncode != 0:
        print(f"make release: git tag v{version} failed: {t.stderr.strip()}", file=sys.stderr)
        return 1
    print(f"make release: tagged v{version} at {head[:10]}")
    return 0


# ------------------------------------------------------------------ command line
def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m dulow.brief", description=__doc__.split("\n\n")[0])
    ap.add_argument("command", choices=("check", "list", "map", "release"))
    ap.add_argument("--root", type=Path, default=REPO, help="the checkout (default: this one)")
    ap.add_argument("--brief", type=Path)
    ap.add_argument("--map", type=Path)
    ap.add_argument("--unmet", type=Path)
    ap.add_argument("--collected", type=Path)
    ap.add_argument("--outcomes", type=Path)
    ap.add_argument("--stage", action="append", help="build|time=STATE[:why] (dulow/ci.py)")
    ap.add_argument("--out", type=Path)
    ap.add_argument("--result", type=Path, help="release: the last make test's result (build/ci-result.json)")
    ap.add_argument("--version", default="", help="release: the version to tag (vX.Y)")
    ap.add_argument("--check", action="store_true", help="map: compare, write nothing")
    a = ap.parse_args(argv)
    root = a.root.resolve()
    f = Files(root, a.brief or root / "docs" / "brief.md", a.map or root / "tests" / "brief_map.toml",
              a.unmet or root / "tests" / "unmet.toml", a.collected or root / "tests" / "collected.txt")
    outcomes = a.outcomes or root / "build" / "pytest-outcomes.json"
    out = a.out or root / "build" / "unmet.md"
    if a.command == "release":
        return release(f, a.version, a.result or root / "build" / "ci-result.json")
    if a.command == "map":
        try:
            texts = generate(f)
        except BriefError as e:
            print(f"error: {e}", file=sys.stderr)
            return 2
        rc = 0
        for path, text in zip((f.map, f.collected), texts):
            if a.check:
                if not path.exists() or path.read_text() != text:
                    print(f"{f.show(path)} differs from the tests' marks and collection: make test-lists")
                    rc = 1
            else:
                write_text(path, text)
                print(f"wrote {f.show(path)}")
        return rc
    unmet, errs, notes, brief = None, [], [], None
    try:
        brief = brief_ids(f.brief, root)
        unmet, errs = read_unmet(f.unmet, root)
        rows = load_map(f.map, root)
        if a.command == "list":
            errs += validate(brief, rows, unmet, f)
        else:
            e2, notes = check(brief, rows, unmet, read_run(outcomes, root), parse_stages(a.stage),
                              load_collected(f.collected, root), f)
            errs += e2
    except BriefError as e:
        errs.append(str(e))
        if unmet is None:           # the brief or the list itself unreadable: try the list alone
            try:
                unmet, e2 = read_unmet(f.unmet, root)
                errs += e2
            except BriefError:
                pass
    for e in errs:
        print(f"error: {e}", file=sys.stderr)
    text = render(unmet, brief, errs, notes, f)
    write_text(out, text)
    print("\n" + text)
    return 1 if errs else 0


if __name__ == "__main__":
    sys.exit(main())
