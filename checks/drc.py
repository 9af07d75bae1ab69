"""DRC gate (specification 5.2): the kit's run_drc.py with the options of
spec.yaml "5 layout".drc (--no_density, the full deck: main and maximal),
--run_mode=deep --mp=1, then every *.lyrdb of the run dir is parsed and its
items counted per rule (category).

python3 -m checks.drc --gds G --topcell T --run-dir D
(one thread, its own TMPDIR, a watchdog from the GDS's shape count, once
more after a hang or a crash: checks/kitrun.py)
Writes D/drc.json; prints the verdict and the rules that fired; exits 0 on
pass, 1 on fail. Pass only when run_drc.py finished (its closing log line,
each deck's own "completed" line), the expected lyrdb exists and parses,
and the items total spec's max_items (0). Anything else fails with a reason.
"""
import argparse
import collections
import json
import pathlib
import sys
import xml.etree.ElementTree as ET

from checks import gate, kitrun
from readers import spec
from readers.kit import KitError, drc_script, klayout_env, python_exe

# How a run is watched, run once more after a hang or a crash, and kept to
# one thread: checks/kitrun.py. The crash seen once: a segmentation fault
# while freeing the deep-mode store after the maximal deck, with two
# threads, on a GDS that passed three runs in a row.


class DrcError(Exception):
    pass


def options():
    """The run_drc.py options the specification asks for."""
    s = spec.section("5 layout")["drc"]
    if s.get("deck") != "run_drc.py":
        raise DrcError(f"spec deck '{s.get('deck')}' is not run_drc.py")
    opts = list(s.get("options", []))
    if not s.get("extra_rules"):
        opts.append("--disable_extra_rules")
    return opts, bool(s.get("extra_rules")), int(s["max_items"])


def decks(extra_rules):
    return ["main", "sg13g2_maximal"] if extra_rules else ["main"]


def expected_lyrdb(run_dir, gds, topcell, extra_rules):
    """run_drc.py merges the decks' reports into <stem>_<top>_full.lyrdb."""
    stem = pathlib.Path(gds).stem
    tag = "full" if extra_rules else "main"
    return pathlib.Path(run_dir) / f"{stem}_{topcell}_{tag}.lyrdb"


def parse_lyrdb(path):
    """Items per category of one KLayout report database; DrcError if garbled."""
    try:
        root = ET.parse(path).getroot()
    except (ET.ParseError, OSError) as e:
        raise DrcError(f"{path}: not a readable report database ({e})")
    if root.tag != "report-database":
        raise DrcError(f"{path}: root element is <{root.tag}>, not <report-database>")
    cats, items = root.find("categories"), root.find("items")
    if cats is None or items is None or root.find("cells") is None:
        raise DrcError(f"{path}: no <categories>, <cells> or <items> section")
    names = set()

    def walk(node, prefix):
        for c in node.findall("category"):
            n = c.find("name")
            if n is None or not (n.text or "").strip():
                raise DrcError(f"{path}: a category without a name")
            full = prefix + n.text.strip()
            names.add(full)
            sub = c.find("categories")
            if sub is not None:
                walk(sub, full + ".")
    walk(cats, "")
    if not names:
        raise DrcError(f"{path}: no rule categories (the deck did not run)")
    counts = collections.Counter()
    for it in items.findall("item"):
        c = it.find("category")
        name = (c.text or "").strip().replace("'", "") if c is not None else ""
        if not name:
            raise DrcError(f"{path}: an item without a category")
        counts[name] += 1
    return counts, len(names)


def judge(run_dir, gds, topcell, returncode, output, extra_rules=True, max_items=0):
    """Verdict from a finished run_drc.py run: (problems, counts per file)."""
    run_dir = pathlib.Path(run_dir)
    stem = pathlib.Path(gds).stem
    problems, per_file = [], {}
    if "Total DRC Run time" not in output:
        problems.append("run_drc.py did not finish (no 'Total DRC Run time' line)")
    for bad in ("Traceback", "generated an exception", "Error parsing"):
        if bad in output:
            problems.append(f"run_drc.py output holds '{bad}'")
    for deck in decks(extra_rules):
        log = run_dir / f"{stem}_{topcell}_{deck}.log"
        text = log.read_text(errors="replace") if log.is_file() else ""
        if "completed in" not in text:
            problems.append(f"deck {deck}: no completed run in {log.name}")
    want = expected_lyrdb(run_dir, gds, topcell, extra_rules)
    if not want.is_file():
        problems.append(f"{want.name}: expected report database missing")
    total = 0
    for db in sorted(run_dir.glob("*.lyrdb")):
        try:
            counts, ncat = parse_lyrdb(db)
        except DrcError as e:
            problems.append(str(e))
            continue
        per_file[db.name] = {"categories": ncat, "items": sum(counts.values()),
                             "rules": dict(sorted(counts.items()))}
        total += sum(counts.values())
    if total > max_items:
        problems.append(f"{total} DRC item(s), limit {max_items}")
    # run_drc.py exits 1 on violations and on errors, 0 only on a clean report
    if returncode != 0 and not problems:
        problems.append(f"run_drc.py exited {returncode} with a clean report")
    return problems, per_file, total


def run(gds, topcell, run_dir):
    run_dir = pathlib.Path(run_dir)
    result = {"gate": "drc", "cell": topcell, "gds": str(gds), "verdict": "fail",
              "problems": [], "notes": [], "items": None, "rules": {}, "reports": {}}
    run_dir.mkdir(parents=True, exist_ok=True)   # the verdict is written whatever happens
    try:
        if not pathlib.Path(gds).is_file():
            raise DrcError(f"{gds}: no GDS")
        opts, extra, max_items = options()
        script = drc_script()
        if not script.is_file():
            raise KitError(f"{script}: the kit's run_drc.py is missing")
        stem = pathlib.Path(gds).stem
        shapes = kitrun.shape_count(gds, topcell)
        result["watchdog_s"] = seconds = kitrun.watchdog(shapes)
        result["shapes"] = shapes
        # --density_thr is run_drc.py's thread count for every deck (no rule
        # changes); --mp=1 runs the decks one after the other
        cmd = [python_exe(), str(script), f"--path={pathlib.Path(gds).resolve()}",
               f"--topcell={topcell}", f"--run_dir={run_dir.resolve()}", "--run_mode=deep",
               "--mp=1", f"--density_thr={kitrun.THREADS}"] + opts
        result["command"] = " ".join(cmd)

        def clean():   # a stale report must not be read as this run's
            for pat in (f"{stem}_{topcell}_*.lyrdb", f"{stem}_{topcell}_*.log", "drc_run_*.log",
                        "run_drc.out"):
                for old in run_dir.glob(pat):
                    old.unlink()
        for old in run_dir.glob("run_drc.*[0-9].out"):
            old.unlink()   # an earlier sign-off's hang or crash record
        r = kitrun.run(cmd, run_dir, seconds, klayout_env(), "the kit's run_drc.py", clean,
                       "run_drc.out")
        result["notes"] += r["notes"]
        if r["failure"]:
            raise DrcError(r["failure"])
        problems, per_file, total = judge(run_dir, gds, topcell, r["returncode"], r["output"],
                                          extra, max_items)
        result["problems"] += problems
        result["reports"] = per_file
        result["items"] = total
        rules = collections.Counter()
        for f in per_file.values():
            rules.update(f["rules"])
        result["rules"] = dict(sorted(rules.items()))
    except (DrcError, KitError, kitrun.KitRunError, spec.SpecError, OSError) as e:
        result["problems"].append(str(e))
    if not result["problems"]:
        result["verdict"] = "pass"
    (run_dir / "drc.json").write_text(json.dumps(result, indent=1) + "\n")
    return result


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--gds", required=True)
    ap.add_argument("--topcell", required=True)
    ap.add_argument("--run-dir", required=True)
    a = ap.parse_args(argv)
    r = run(a.gds, a.topcell, a.run_dir)
    return gate.report(f"drc {a.topcell} ({r['items']} items)", r,
                       [f"rule {rule}: {n}" for rule, n in r["rules"].items()])


if __name__ == "__main__":
    sys.exit(main())
