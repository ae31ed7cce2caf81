"""The brief's rows, the map from each row to the tests that prove it, and the ONE list of unmet
figures (issue 15).

    python -m dulow.brief check  [--outcomes build/pytest-outcomes.json] [--stage NAME=ok ...]
    python -m dulow.brief list   [--out build/unmet.md]
    python -m dulow.brief release

Files (all committed):
  docs/brief.md          a copy of ../shared/brief.md (`make docs/brief.md`); each table row
                         `| id | item | proof |` is a row the library owes.
  tests/brief_map.toml   [rows] ID = ["tests/test_x.py::test_y", ...]: the tests that prove the
                         row. An entry is a pytest node id or its prefix (a file, a test with
                         its parameters), or a CI stage ("ci:build": `make all` passed; "ci:time":
                         the whole run within the K9 budget).
  tests/unmet.toml       [[unmet]] id, figure, measured, reason, status: "failing" (its `tests`
                         still run and must fail with a message matching `match`: strict, a pass
                         fails CI saying to unlist the row) or "not built" (no test proves it yet).

`check` (run by `make test` after pytest) fails when a brief row is neither proven by mapped tests
that passed in this run nor on the list, when the map or the list names an id the brief does not
have, or when a listed test did not fail for its listed reason. `list` prints the list (and its
count) and writes it as Markdown. `release` refuses while the list holds a row.
"""
import argparse
import json
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from .kit import REPO, BUILD, write_text

BRIEF = REPO / "docs" / "brief.md"
SHARED_BRIEF = REPO.parent / "shared" / "brief.md"
MAP = REPO / "tests" / "brief_map.toml"
UNMET = REPO / "tests" / "unmet.toml"
OUTCOMES = BUILD / "pytest-outcomes.json"
UNMET_MD = BUILD / "unmet.md"
STATUSES = ("failing", "not built")
CI_BUDGET_S = 3600          # K9: the whole landing check within 60 minutes
UNMET_KEYS = {"id", "figure", "measured", "reason", "status", "tests", "match"}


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
    line: int = 0           # line of the entry's id in the list file

    def expects(self, nodeid: str) -> bool:
        return any(covers(t, nodeid) for t in self.tests)


def rel(path) -> str:
    """A path as the messages show it: relative to the repository when inside it."""
    p = Path(path).resolve()
    try:
        return str(p.relative_to(REPO))
    except ValueError:
        return str(path)


def _where(text: str, needle: str) -> int:
    """1-based line of the first line holding `needle` (0 when none)."""
    for k, line in enumerate(text.splitlines(), 1):
        if needle in line:
            return k
    return 0


def _toml(path: Path) -> tuple:
    path = Path(path)
    if not path.exists():
        raise BriefError(f"{path}: missing")
    text = path.read_text()
    try:
        return tomllib.loads(text), text
    except tomllib.TOMLDecodeError as e:
        # tomllib says "(at line L, column C)"
        raise BriefError(f"{path}: {e}") from None


def brief_ids(path: Path = BRIEF) -> dict:
    """{id: (section, item, proof, line)} from the brief's tables, in order."""
    path = Path(path)
    if not path.exists():
        raise BriefError(f"{path}: missing (make docs/brief.md copies ../shared/brief.md)")
    rows, section = {}, ""
    for k, line in enumerate(path.read_text().splitlines(), 1):
        if line.startswith("## "):
            section = line[3:].strip()
        cols = [c.strip() for c in line.strip().strip("|").split("|")] if line.startswith("|") else []
        if len(cols) != 3 or cols[0] in ("id", "") or set(cols[0]) <= set("-"):
            continue
        if not re.fullmatch(r"[A-Z]\d+", cols[0]):
            raise BriefError(f"{path}:{k}: row id {cols[0]!r} is not a letter and a number")
        if cols[0] in rows:
            raise BriefError(f"{path}:{k}: row id {cols[0]} given twice (first at line {rows[cols[0]][3]})")
        rows[cols[0]] = (section, cols[1], cols[2], k)
    if not rows:
        raise BriefError(f"{path}: no `| id | item | proof |` rows")
    return rows


def load_map(path: Path = MAP) -> dict:
    """{id: [test, ...]} from the map file; BriefError naming file and line on bad input."""
    data, text = _toml(path)
    rows = data.get("rows")
    if not isinstance(rows, dict) or set(data) != {"rows"}:
        raise BriefError(f"{path}: expected one table [rows] of ID = [tests], found {sorted(data)}")
    out = {}
    for rid, tests in rows.items():
        if not isinstance(tests, list) or not all(isinstance(t, str) and t for t in tests):
            raise BriefError(f"{path}:{_where(text, rid)}: {rid} must be a list of test names")
        for t in tests:
            if not (t.startswith("tests/") or t in ("ci:build", "ci:time")):
                raise BriefError(f"{path}:{_where(text, t)}: {rid}: {t!r} is neither a test "
                                 "under tests/ nor a CI stage (ci:build, ci:time)")
        out[rid] = tests
    return out


def load_unmet(path: Path = UNMET) -> list:
    data, text = _toml(path)
    if set(data) - {"unmet"}:
        raise BriefError(f"{path}: only [[unmet]] entries belong here, found {sorted(set(data) - {'unmet'})}")
    entries, seen = [], {}
    lines = text.splitlines()
    id_lines = [k for k, l in enumerate(lines, 1) if re.match(r"\s*id\s*=", l)]
    for n, e in enumerate(data.get("unmet", [])):
        line = id_lines[n] if n < len(id_lines) else 0
        where = f"{path}:{line}"
        extra = set(e) - UNMET_KEYS
        if extra:
            raise BriefError(f"{where}: unknown keys {sorted(extra)} (allowed: {sorted(UNMET_KEYS)})")
        for k in ("id", "figure", "measured", "reason", "status"):
            if not isinstance(e.get(k), str) or not e[k].strip():
                raise BriefError(f"{where}: entry needs a non-empty `{k}`")
        u = Unmet(e["id"], e["figure"], e["measured"], e["reason"], e["status"],
                  list(e.get("tests", [])), e.get("match", ""), line)
        if u.status not in STATUSES:
            raise BriefError(f"{where}: {u.id}: status must be one of {STATUSES}, not {u.status!r}")
        if u.status == "failing":
            if not u.tests or not u.match:
                raise BriefError(f"{where}: {u.id}: a failing row names its `tests` and the `match` "
                                 "(regular expression) its failure message must contain")
            try:
                re.compile(u.match)
            except re.error as err:
                raise BriefError(f"{where}: {u.id}: match {u.match!r} is not a regular expression: {err}") from None
        elif u.tests or u.match:
            raise BriefError(f"{where}: {u.id}: a 'not built' row has no tests that must fail "
                             "(make it 'failing' with tests and match, or drop them)")
        if u.id in seen:
            raise BriefError(f"{where}: {u.id} is listed twice (first at line {seen[u.id]})")
        seen[u.id] = line
        entries.append(u)
    return entries


def covers(entry: str, nodeid: str) -> bool:
    """A map/list entry names this node: the same id, or a prefix ending at a file, a test or
    its parameters."""
    return nodeid == entry or nodeid.startswith(entry + "::") or nodeid.startswith(entry + "[")


def validate(brief: dict, rows: dict, unmet: list, map_path=MAP, unmet_path=UNMET) -> list:
    """Static errors: ids the brief does not have, brief rows missing from the map, listed
    failing tests the map does not give for that row."""
    errs = []
    map_text = Path(map_path).read_text() if Path(map_path).exists() else ""
    map_path, unmet_path = rel(map_path), rel(unmet_path)
    for rid in rows:
        if rid not in brief:
            errs.append(f"{map_path}:{_where(map_text, rid)}: {rid} is not a row of the brief")
    for u in unmet:
        if u.id not in brief:
            errs.append(f"{unmet_path}:{u.line}: {u.id} is not a row of the brief")
    for rid in brief:
        if rid not in rows:
            errs.append(f"row {rid}: no entry in {map_path} (map it to its tests, [] if none yet)")
    for u in unmet:
        for t in u.tests:
            if u.id in rows and t not in rows[u.id]:
                errs.append(f"{unmet_path}:{u.line}: {u.id}: listed test {t} is not mapped to {u.id} in {map_path}")
    return errs


def check(brief: dict, rows: dict, unmet: list, outcomes: dict, stages: dict,
          map_path=MAP, unmet_path=UNMET) -> list:
    """Errors of this run. outcomes: {nodeid: "passed" | "failed" | "unmet" | ...} written by the
    tests' plug-in ("unmet" = failed for its listed reason); stages: {"build": bool, "time": bool}."""
    errs = validate(brief, rows, unmet, map_path, unmet_path)
    map_path, unmet_path = rel(map_path), rel(unmet_path)
    listed = {u.id: u for u in unmet}

    def results(entry):
        if entry.startswith("ci:"):
            ok = stages.get(entry[3:])
            return {entry: "passed" if ok else ("failed" if ok is not None else None)}
        return {n: o for n, o in outcomes.items() if covers(entry, n)}

    for rid, tests in rows.items():
        if rid not in brief:
            continue
        u = listed.get(rid)
        for t in tests:
            got = results(t)
            if not got or None in got.values():
                errs.append(f"row {rid}: mapped test {t} did not run in this run")
                continue
            bad = {n: o for n, o in got.items() if o != "passed" and not (u and u.expects(n))}
            for n, o in sorted(bad.items()):
                if u is None:
                    errs.append(f"row {rid}: {n} {o}, and {rid} is not on {unmet_path}: "
                                "fix it, or list the row with the measured figure and the reason")
                else:
                    errs.append(f"row {rid}: {n} {o}, and it is not among the tests {rid}'s entry "
                                f"(line {u.line}) lists as failing")
        if u is None and not tests:
            errs.append(f"row {rid}: no test proves it and it is not on {unmet_path} (list it as 'not built')")
    for u in unmet:
        for t in u.tests:
            got = results(t)
            for n, o in sorted(got.items()):
                if o == "passed":
                    errs.append(f"row {u.id}: {n} passed: take {u.id} off {unmet_path} (line {u.line})")
                elif o != "unmet":
                    errs.append(f"row {u.id}: {n} {o}, not for the listed reason /{u.match}/")
    return errs


def render(unmet: list, brief: dict = None, errors: list = ()) -> str:
    order = list(brief) if brief else []
    key = lambda u: (order.index(u.id) if u.id in order else len(order), u.id)   # noqa: E731
    L = [f"# Unmet figures: {len(unmet)} row(s)", "",
         "The one list (`tests/unmet.toml`) of brief rows (`docs/brief.md`) not yet built and proven.", ""]
    if unmet:
        L += ["| row | status | figure | measured | reason |", "|---|---|---|---|---|"]
        cell = lambda s: " ".join(s.split()).replace("|", "\\|")     # noqa: E731
        for u in sorted(unmet, key=key):
            L.append(f"| {u.id} | {u.status} | {cell(u.figure)} | {cell(u.measured)} | {cell(u.reason)} |")
    else:
        L.append("The list is empty: every row of the brief is built and proven by its tests.")
    if errors:
        L += ["", f"## Check of the list and the map: {len(errors)} error(s)", ""]
        L += [f"- {e}" for e in errors]
    return "\n".join(L) + "\n"


def _stages(args) -> dict:
    out = {}
    for s in args or []:
        k, _, v = s.partition("=")
        if v not in ("ok", "failed"):
            raise BriefError(f"--stage {s}: expected NAME=ok or NAME=failed")
        out[k] = v == "ok"
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m dulow.brief", description=__doc__.split("\n\n")[0])
    ap.add_argument("command", choices=("check", "list", "release"))
    ap.add_argument("--brief", type=Path, default=BRIEF)
    ap.add_argument("--map", type=Path, default=MAP)
    ap.add_argument("--unmet", type=Path, default=UNMET)
    ap.add_argument("--outcomes", type=Path, default=OUTCOMES)
    ap.add_argument("--stage", action="append", help="NAME=ok|failed (build, time)")
    ap.add_argument("--out", type=Path, default=UNMET_MD)
    a = ap.parse_args(argv)
    try:
        brief = brief_ids(a.brief)
        unmet = load_unmet(a.unmet)
        if a.command == "release":
            if unmet:
                print(f"make release: refused, the unmet list ({a.unmet}) holds {len(unmet)} row(s): "
                      + ", ".join(u.id for u in unmet), file=sys.stderr)
                return 1
            print("make release: the unmet list is empty")
            return 0
        rows = load_map(a.map)
        if a.command == "list":
            errs = validate(brief, rows, unmet, a.map, a.unmet)
        else:
            if not a.outcomes.exists():
                errs = validate(brief, rows, unmet, a.map, a.unmet) + [
                    f"{a.outcomes}: missing (pytest did not run): no row is proven in this run"]
            else:
                outcomes = json.loads(a.outcomes.read_text())
                errs = check(brief, rows, unmet, outcomes, _stages(a.stage), a.map, a.unmet)
    except BriefError as e:
        print(f"error: {e}", file=sys.stderr)
        text = f"# Unmet figures: the list could not be read\n\n- {e}\n"
        write_text(a.out, text)
        print("\n" + text)
        return 2
    text = render(unmet, brief, errs)
    write_text(a.out, text)
    print("\n" + text)
    return 1 if errs else 0


if __name__ == "__main__":
    sys.exit(main())
