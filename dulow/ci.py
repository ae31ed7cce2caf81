"""`make test`: every CI stage in order, each timed; a per-stage summary, then the unmet list.

Stages: the tools and venvs (`make tools venvs`, run by the Makefile before this module; its
time is taken from DULOW_CI_T0, the moment `make test` started), the build (`make all`), the
pytest suite (the lanes of tests/lanes.toml side by side, one pytest process each, at most one a
CPU; one summary row per test file and per lane; their outcomes merged into
build/pytest-outcomes.json), the work tree (`git status --porcelain` after the
build and the tests equals what it was before the build: the build and the tests write only below
build/). The run fails if any stage fails. At the end, always (pass or fail): the per-stage time
summary with the CPUs the run had (also build/ci-times.md), then the ONE list of unmet figures
with its count (tests/unmet.toml, also build/unmet.md) and the check of the brief's rows against
this run (`python -m dulow.brief check`), which fails the run when a row is neither proven nor
listed. build/ci-result.json records the HEAD, whether the tree was clean and whether the run
passed (`make release` reads it).

K1 and K9 are judged by the run itself (tests/brief_map.toml: ci:build, ci:time), strictly in a
CI run (CI=true, as .ci/run is run):
  K1 (ci:build) ok when `make all` passed, build/ did not exist when `make test` started
     (DULOW_CI_FRESH=1, set by the Makefile), and every cell's GDS and extraction and every
     corner's Liberty (holding every library cell) were written in this run;
  K9 (ci:time)  ok when, besides, the whole run (`make test` from its start: tools, venvs,
     build, tests) took at most 3600 s on at most two CPUs.
On a pre-built tree or with more CPUs they are "not proven in this run" and the run fails. Outside
CI (a user's local `make test`) they are "judged by .ci/run only" and count neither way.
"""
import json
import os
import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path

from . import brief
from .kit import REPO, BUILD, write_text

TREE_BEFORE = BUILD / "git-status-before.txt"
LANES = REPO / "tests" / "lanes.toml"


def git_status() -> str:
    p = subprocess.run(["git", "status", "--porcelain", "--untracked-files=all"], cwd=REPO,
                       capture_output=True, text=True)
    if p.returncode != 0:
        raise RuntimeError(f"git status failed in {REPO}: {p.stderr.strip()}")
    return p.stdout


def cpus() -> list:
    return sorted(os.sched_getaffinity(0))


def cpu_list(cs) -> str:
    """[0, 1, 2, 5] -> '0-2,5'."""
    out, cs = [], sorted(cs)
    i = 0
    while i < len(cs):
        j = i
        while j + 1 < len(cs) and cs[j + 1] == cs[j] + 1:
            j += 1
        out.append(str(cs[i]) if i == j else f"{cs[i]}-{cs[j]}")
        i = j + 1
    return ",".join(out)


def rebuilt_since(t0: float, build: Path = BUILD) -> list:
    """What K1 needs written in this run and was not: every cell's (library and study) GDS and
    extraction, every corner's Liberty at every temperature `make` builds (library.BUILD_TEMPS:
    the 25 C set; the always-on set is `make aon`'s), each holding every library cell. [] when
    all were."""
    from . import cells, library
    missing = []

    def fresh(p: Path):
        if not p.exists():
            missing.append(f"{brief.rel(p)} missing")
            return False
        if p.stat().st_mtime < t0:
            missing.append(f"{brief.rel(p)} not written in this run")
            return False
        return True

    for name in cells.names(study=True):
        fresh(build / "gds" / f"{name}.gds")
        fresh(build / "pex" / f"{name}.spice")
    lib_cells = cells.names()
    for corner, temp in [(c, t) for t in library.BUILD_TEMPS for c in library.CORNERS]:
        p = build / "dulow-lib" / "lib" / library.liberty_name(corner, temp)
        if fresh(p):
            have = set(re.findall(r"^\s*cell\s*\(\s*\"?(\w+)\"?\s*\)", p.read_text(), re.M))
            for name in lib_cells:
                if name not in have:
                    missing.append(f"{brief.rel(p)} has no cell {name}")
    return missing


def judge_build(build_ok: bool, fresh: bool, strict: bool, missing: list) -> tuple:
    """K1 (ci:build): (state, why)."""
    if not build_ok:
        return "failed", "make all failed"
    if not strict:
        return "unjudged", ("built from a clean tree" if fresh and not missing
                            else "build/ existed when make test started" if not fresh
                            else "; ".join(missing[:5]))
    if not fresh:
        return "not proven", "build/ existed when make test started: nothing was rebuilt from a clean tree"
    if missing:
        return "failed", "not rebuilt in this run: " + "; ".join(missing[:10]) + \
            (f" (and {len(missing) - 10} more)" if len(missing) > 10 else "")
    return "ok", "every cell's GDS and extraction and every corner's Liberty written in this run"


def judge_time(total: float, ncpu: int, build_state: str, strict: bool) -> tuple:
    """K9 (ci:time): (state, why). The whole run, build included, on at most two CPUs."""
    said = f"{total:.1f} s on {ncpu} CPU(s)"
    if not strict:
        return "unjudged", said
    if build_state != "ok":
        return "not proven", f"{said}, but the build was not rebuilt from a clean tree in this run (K1)"
    if ncpu > brief.CI_MAX_CPUS:
        return "not proven", f"{said}: K9 is judged on at most {brief.CI_MAX_CPUS} CPUs (.ci/run pins them)"
    if total > brief.CI_BUDGET_S:
        return "failed", f"{said}: over the {brief.CI_BUDGET_S} s budget"
    return "ok", f"{said}, within {brief.CI_BUDGET_S} s"


class LaneError(RuntimeError):
    pass


def lanes(ncpu: int, path: Path = LANES, tests: Path = REPO / "tests") -> list:
    """The test files in lanes (tests/lanes.toml), at most `ncpu` of them (the last ones merged
    into the first when fewer CPUs): every tests/test_*.py in exactly one lane, else LaneError
    naming the file."""
    label = brief.rel(path)
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as e:
        raise LaneError(f"{label}: {e}") from None
    groups, seen = [], {}
    for name in sorted(data, key=lambda k: (len(k), k)):
        files = data[name]
        if not re.fullmatch(r"lane\d+", name) or not isinstance(files, list) or \
                not all(isinstance(f, str) for f in files):
            raise LaneError(f"{label}: {name}: expected laneN = [\"tests/test_x.py\", ...]")
        for f in files:
            if f in seen:
                raise LaneError(f"{label}: {f} is in {seen[f]} and in {name}")
            seen[f] = name
        groups.append(list(files))
    have = {f"tests/{p.name}" for p in Path(tests).glob("test_*.py")}
    for f in sorted(have - set(seen)):
        raise LaneError(f"{label}: {f} is in no lane (add it to the lighter lane)")
    for f in sorted(set(seen) - have):
        raise LaneError(f"{label}: {f} is listed but there is no such test file")
    groups = [g for g in groups if g]
    n = max(1, min(ncpu, len(groups)))
    return [g + [f for h in groups[n:] for f in h] if k == 0 else g for k, g in enumerate(groups[:n])]


def merge_runs(paths) -> dict:
    """The plug-in's JSON of each lane as one run; a test in two lanes raises LaneError."""
    out = {"collect_only": False, "tests": {}, "deselected": [], "collection_errors": {}}
    for p in paths:
        if not Path(p).exists():
            continue                 # the check then names every test of that lane as not run
        d = json.loads(Path(p).read_text())
        both = sorted(set(d["tests"]) & set(out["tests"]))
        if both:
            raise LaneError(f"{brief.rel(p)}: ran in two lanes: {', '.join(both[:5])}")
        out["tests"].update(d["tests"])
        out["deselected"] += d.get("deselected", [])
        out["collection_errors"].update(d.get("collection_errors", {}))
        out["collect_only"] |= bool(d.get("collect_only"))
    return out


def run_lanes(groups) -> tuple:
    """One pytest process a lane, side by side (its own temporary folder, log, outcomes and
    times); the logs are printed lane after lane, the outcomes merged into build/
    pytest-outcomes.json. Returns (worst exit code, time-summary rows)."""
    procs, rows, rc = [], [], 0
    for k, files in enumerate(groups, 1):
        stem = BUILD / f"pytest-lane{k}"
        for suffix in (".log", ".json", ".tsv"):
            stem.with_suffix(suffix).unlink(missing_ok=True)
        cmd = [sys.executable, "-m", "pytest", "-q", *files, "-p", "tests.timing",
               "--outcomes", str(stem.with_suffix(".json")), "--times", str(stem.with_suffix(".tsv")),
               f"--basetemp={BUILD / 'pytest-tmp' / f'lane{k}'}"]
        (BUILD / "pytest-tmp").mkdir(parents=True, exist_ok=True)     # pytest makes laneN itself
        log = open(stem.with_suffix(".log"), "w")
        procs.append((k, files, stem, log, time.time(), subprocess.Popen(cmd, cwd=REPO, stdout=log,
                                                                         stderr=subprocess.STDOUT)))
    for k, files, stem, log, t, p in procs:
        code = p.wait()
        log.close()
        secs = time.time() - t
        rc = max(rc, code)
        print(f"\n== pytest lane {k} ({len(files)} files) ==\n" + stem.with_suffix(".log").read_text(), flush=True)
        if stem.with_suffix(".tsv").exists():
            for line in stem.with_suffix(".tsv").read_text().splitlines():
                f, s, outcome = line.split("\t")
                rows.append((f"pytest {f} (lane {k})", float(s), outcome))
        rows.append((f"pytest lane {k} ({len(files)} files)", secs, "ok" if code == 0 else f"FAILED ({code})"))
    try:
        run = merge_runs([stem.with_suffix(".json") for _, _, stem, _, _, _ in procs])
    except LaneError as e:
        print(f"error: {e}", flush=True)
        return 1, rows
    write_text(brief.OUTCOMES, json.dumps(run, indent=1, sort_keys=True) + "\n")
    return rc, rows


def main() -> int:
    t_ci = time.time()
    t0 = float(os.environ.get("DULOW_CI_T0") or t_ci)
    fresh_env = os.environ.get("DULOW_CI_FRESH")
    fresh = fresh_env == "1" if fresh_env in ("0", "1") else not BUILD.exists()
    strict = os.environ.get("CI", "").lower() == "true"
    cs = cpus()
    BUILD.mkdir(exist_ok=True)
    before = git_status()
    write_text(TREE_BEFORE, before)
    rows, failed = [("tools and venvs (make tools venvs)", t_ci - t0, "ok")], []
    t = time.time()
    rc = subprocess.call(["make", "--no-print-directory", f"-j{len(cs)}", "all"], cwd=REPO)
    rows.append(("build (make all)", time.time() - t, "ok" if rc == 0 else f"FAILED ({rc})"))
    if rc:
        failed.append("build")
    build_ok = not failed
    missing = rebuilt_since(t0) if build_ok and fresh else []
    k1 = judge_build(build_ok, fresh, strict, missing)
    brief.OUTCOMES.unlink(missing_ok=True)
    if build_ok:
        t = time.time()
        try:
            groups = lanes(len(cs))
        except LaneError as e:
            print(f"error: {e}", flush=True)
            groups = []
            rows.append(("pytest lanes (tests/lanes.toml)", 0.0, f"FAILED: {e}"))
            failed.append("pytest")
        if groups:
            rc, lane_rows = run_lanes(groups)
            rows += lane_rows
            rows.append((f"pytest (all, {len(groups)} lane(s) side by side)", time.time() - t,
                         "ok" if rc == 0 else "FAILED"))
            if rc:
                failed.append("pytest")
    t = time.time()
    after = git_status()
    if after != before:
        changed = sorted(set(after.splitlines()) ^ set(before.splitlines()))
        rows.append(("work tree unchanged", time.time() - t, "FAILED: " + "; ".join(changed)))
        failed.append("work tree")
    else:
        rows.append(("work tree unchanged", time.time() - t, "ok"))
    total = time.time() - t0
    k9 = judge_time(total, len(cs), k1[0], strict)
    lines = ["| stage | seconds | result |", "|---|---:|---|"]
    lines += [f"| {n} | {s:.1f} | {r} |" for n, s, r in rows]
    lines.append(f"| total (make test from its start; CPUs {cpu_list(cs)}: {len(cs)}) | {total:.1f} | "
                 f"{'FAILED' if failed else 'ok'} |")
    text = "\n".join(lines)
    judged = (f"K1 (ci:build): {k1[0]}: {k1[1]}\nK9 (ci:time): {k9[0]}: {k9[1]}\n"
              f"({'CI run: judged strictly' if strict else 'not a CI run (CI=true): judged by .ci/run only'}; "
              f"build/ {'absent' if fresh else 'present'} when make test started)")
    write_text(BUILD / "ci-times.md", "# CI stage times\n\n" + text + "\n\n" + judged + "\n")
    print("\n== per-stage time summary ==\n" + text + "\n\n" + judged, flush=True)
    # the unmet list, always, after the summary
    stages = [f"build={k1[0]}:{k1[1]}", f"time={k9[0]}:{k9[1]}"]
    rc = brief.main(["check"] + [a for s in stages for a in ("--stage", s)])
    if rc:
        failed.append("unmet list / brief map check")
        print("FAILED: the check of the brief's rows (above)")
    head = subprocess.run(["git", "rev-parse", "HEAD"], cwd=REPO, capture_output=True, text=True)
    write_text(brief.CI_RESULT, json.dumps({
        "head": head.stdout.strip(), "tree_clean": before == "" and after == "",
        "passed": not failed, "failed": failed, "ci": strict,
        "unjudged": [r for r, s in (("K1", k1), ("K9", k9)) if s[0] == "unjudged"]}, indent=1) + "\n")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
