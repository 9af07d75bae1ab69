"""CI time, a benchmark and never a timed test (specification 6.4).

python3 -m checks.citime step --log build/times.txt --cell C --step S -- CMD...
    runs CMD (its exit is the step's) and appends `<cell> <step> <seconds> <exit>`
    to the log: the Makefile runs every build step of every cell through it.
python3 -m checks.citime report --build build --out reports/ci-time.md
    prints and writes the wall time of each build step of each cell
    (build/times.txt), each sign-off step (build/C/signoff.json), the slowest
    20 tests (build/pytest.xml, pytest's JUnit file), and the whole runs of
    .ci/run measured on clean clones (reports/ci-runs.tsv).
python3 -m checks.citime clone --cores 0,1
    clones the committed HEAD into a fresh folder with a copy of ../shared
    beside it, as CI lays it, runs `taskset -c CORES bash .ci/run` there with
    an empty HOME and CI=true, and appends the run to reports/ci-runs.tsv:
    cores, wall seconds, exit, commit, date, pytest's closing line. Run it with
    the cores CI may have (two) and with all of them.
The unmet list (checks/unmet.py) reads the newest two-core run from
reports/ci-runs.tsv against spec.yaml's ci_minutes_max.
"""
import argparse
import datetime
import json
import os
import pathlib
import re
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ET

ROOT = pathlib.Path(__file__).resolve().parent.parent
RUNS = ROOT / "reports" / "ci-runs.tsv"
RUN_FIELDS = ["cores", "seconds", "exit", "commit", "date", "tests"]
SLOWEST = 20
# pytest's closing line, e.g. "537 passed, 1 xfailed in 302.11s (0:05:02)"
PYTEST_END = re.compile(r"^(\d+ (passed|failed)|no tests ran)\b.* in [\d.]+s\b")


class CiTimeError(Exception):
    pass


def step(log, cell, name, cmd):
    """Run cmd, append its wall time to log; returns its exit code."""
    t0 = time.monotonic()
    code = subprocess.call(cmd)
    pathlib.Path(log).parent.mkdir(parents=True, exist_ok=True)
    with open(log, "a") as f:   # one short line a step: appends of parallel steps do not mix
        f.write(f"{cell} {name} {time.monotonic() - t0:.1f} {code}\n")
    return code


def read_steps(path):
    """[(cell, step, seconds, exit)] of a times log; the newest line of a step wins."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise CiTimeError(f"{path}: no step times (the build ran without the step timer)")
    found = {}
    for n, line in enumerate(path.read_text().splitlines(), 1):
        w = line.split()
        try:
            if len(w) != 4:
                raise ValueError
            found[(w[0], w[1])] = (w[0], w[1], float(w[2]), int(w[3]))
        except ValueError:
            raise CiTimeError(f"{path}:{n}: not '<cell> <step> <seconds> <exit>': {line!r}")
    return list(found.values())


def read_tests(path, count=SLOWEST):
    """The `count` slowest tests of a JUnit XML file: [(seconds, test id)],
    slowest first, and the number of test cases in it."""
    path = pathlib.Path(path)
    try:
        root = ET.parse(path).getroot()
    except (OSError, ET.ParseError) as e:
        raise CiTimeError(f"{path}: no readable JUnit file ({e})")
    cases = [(float(c.get("time", "nan")), f"{c.get('classname')}::{c.get('name')}")
             for c in root.iter("testcase")]
    if not cases:
        raise CiTimeError(f"{path}: no test case")
    return sorted(cases, key=lambda c: -c[0])[:count], len(cases)


def read_runs(path=None):
    """The clean-clone runs: [dict of RUN_FIELDS], oldest first."""
    path = pathlib.Path(path or RUNS)
    if not path.is_file():
        return []
    runs = []
    for n, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        w = line.split("\t")
        if len(w) != len(RUN_FIELDS):
            raise CiTimeError(f"{path}:{n}: not {len(RUN_FIELDS)} tab-separated fields")
        r = dict(zip(RUN_FIELDS, w))
        try:
            r["cores"], r["seconds"], r["exit"] = int(r["cores"]), float(r["seconds"]), int(r["exit"])
        except ValueError:
            raise CiTimeError(f"{path}:{n}: cores, seconds or exit is not a number")
        runs.append(r)
    return runs


def newest(runs, cores):
    found = [r for r in runs if r["cores"] == cores]
    return found[-1] if found else None


def report(build, out):
    from readers import spec
    build = pathlib.Path(build)
    limit = spec.section("6 views and block")
    steps = read_steps(build / "times.txt")
    tests, ntests = read_tests(build / "pytest.xml")
    runs = read_runs()
    made = sorted({json.loads(p.read_text()).get("run", "unknown run")
                   for p in build.glob("*/signoff.json")}) or ["no sign-off in this build"]
    lines = ["# CI time (specification 6.4)", "",
             f"The specification's limit: {limit['ci_minutes_max']} minutes for `.ci/run` on a "
             f"machine with {limit['ci_cores']} cores. Written by `make ci-time` "
             f"(checks/citime.py); the step and test times below are those of the build "
             f"{build.resolve()} ({'; '.join(made)}). A benchmark, never a timed test.", "",
             "## Whole runs of `.ci/run` on clean clones (reports/ci-runs.tsv)", "",
             "| cores | wall time | exit | commit | date | tests |", "|---|---|---|---|---|---|"]
    for r in runs:
        lines.append(f"| {r['cores']} | {r['seconds'] / 60:.1f} min | {r['exit']} | {r['commit']} "
                     f"| {r['date']} | {r['tests']} |")
    if not runs:
        lines.append("| - | not measured | | | | |")
    lines += ["", "## Build steps of each cell (build/times.txt)", "",
              "| cell | step | wall time | exit |", "|---|---|---|---|"]
    lines += [f"| {c} | {s} | {sec:.1f} s | {code} |" for c, s, sec, code in steps]
    for cell in sorted({c for c, *_ in steps}):
        data = json.loads((build / cell / "signoff.json").read_text()) \
            if (build / cell / "signoff.json").is_file() else {}
        inner = data.get("step_seconds") or {}
        if inner:
            lines += ["", f"Sign-off steps of {cell} (build/{cell}/signoff.json; the layout "
                      "steps run side by side):", "", "| step | wall time |", "|---|---|"]
            lines += [f"| {s} | {sec:.1f} s |" for s, sec in inner.items()]
    lines += ["", f"## The slowest {len(tests)} of {ntests} tests (build/pytest.xml)", "",
              "| wall time | test |", "|---|---|"]
    lines += [f"| {sec:.1f} s | {name} |" for sec, name in tests]
    text = "\n".join(lines) + "\n"
    pathlib.Path(out).write_text(text)
    return text


def clone(cores):
    """Measure .ci/run on a clean clone of HEAD pinned to `cores`."""
    commit = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], cwd=ROOT, check=True,
                            capture_output=True, text=True).stdout.strip()
    n = len(cores.split(","))
    base = pathlib.Path(os.environ.get("TMPDIR", "/tmp")) / f"agil-ci-{n}cores-{commit}"
    shutil.rmtree(base, ignore_errors=True)
    (base / "home").mkdir(parents=True)
    subprocess.run(["git", "clone", "-q", str(ROOT), str(base / "main")], check=True)
    subprocess.run(["git", "checkout", "-q", commit], cwd=base / "main", check=True)
    shared = ROOT.parent / "shared"
    if shared.is_dir():
        shutil.copytree(shared, base / "shared", symlinks=True)
    env = {k: v for k, v in os.environ.items() if not k.startswith(("VIRTUAL_ENV", "PYTEST"))}
    env.update(HOME=str(base / "home"), CI="true")
    t0 = time.monotonic()
    with open(base / "ci.log", "w") as log:
        code = subprocess.call(["taskset", "-c", cores, "bash", ".ci/run"], cwd=base / "main",
                               env=env, stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    seconds = time.monotonic() - t0
    tail = [l.strip() for l in (base / "ci.log").read_text(errors="replace").splitlines()
            if PYTEST_END.match(l.strip())]
    fields = [str(n), f"{seconds:.0f}", str(code), commit,
              datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC"),
              (tail[-1] if tail else "no pytest closing line").replace("\t", " ")]
    new = not RUNS.is_file()
    with open(RUNS, "a") as f:
        if new:
            f.write("# " + "\t".join(RUN_FIELDS) + "  (checks/citime.py clone)\n")
        f.write("\t".join(fields) + "\n")
    print(f"{n} cores: {seconds / 60:.1f} min, exit {code} ({base / 'ci.log'})")
    return code


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    sub = ap.add_subparsers(dest="what", required=True)
    s = sub.add_parser("step")
    s.add_argument("--log", required=True)
    s.add_argument("--cell", required=True)
    s.add_argument("--step", required=True)
    s.add_argument("cmd", nargs=argparse.REMAINDER)
    r = sub.add_parser("report")
    r.add_argument("--build", default="build")
    r.add_argument("--out", default=str(ROOT / "reports" / "ci-time.md"))
    c = sub.add_parser("clone")
    c.add_argument("--cores", required=True, help="taskset's list, e.g. 0,1")
    a = ap.parse_args(argv)
    if a.what == "step":
        cmd = a.cmd[1:] if a.cmd[:1] == ["--"] else a.cmd
        if not cmd:
            ap.error("step: no command after --")
        return step(a.log, a.cell, a.step, cmd)
    if a.what == "report":
        try:
            print(report(a.build, a.out), end="")
        except CiTimeError as e:
            print(f"ci-time: {e}", file=sys.stderr)
            return 1
        return 0
    return clone(a.cores)


if __name__ == "__main__":
    sys.exit(main())
