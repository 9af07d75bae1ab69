"""A stand-in for a kit tool (run_drc.py, run_lvs.py or kpex), written for
tests/test_kitrun.py: it takes the tool's arguments and, at its n-th call,
does what line n of the plan file $STANDIN_PLAN says:
  hang   start a child that sleeps, record both PIDs in $STANDIN_PLAN.pids, sleep
  crash  print KLayout's crash-handler lines and die of SIGSEGV
  pass   leave a clean run_drc.py run folder (only for --run_dir= and --path=)
The calls are counted in $STANDIN_PLAN.count."""
import os
import pathlib
import shutil
import signal
import subprocess
import sys
import time

CASES = pathlib.Path(__file__).resolve().parent.parent / "klayout"
plan = pathlib.Path(os.environ["STANDIN_PLAN"])
count = plan.with_name(plan.name + ".count")
n = int(count.read_text()) if count.is_file() else 0
count.write_text(str(n + 1))
what = plan.read_text().split()[n]
args = dict(a[2:].split("=", 1) for a in sys.argv[1:] if a.startswith("--") and "=" in a)

if what == "hang":
    child = subprocess.Popen([sys.executable, "-c", "import time; time.sleep(600)"])
    with open(plan.with_name(plan.name + ".pids"), "a") as f:
        f.write(f"{os.getpid()} {child.pid}\n")
    print("stand-in: hanging", flush=True)
    time.sleep(600)
elif what == "crash":
    print("Signal number: 11\nCrash log written to /nowhere/klayout_crash.log", flush=True)
    os.kill(os.getpid(), signal.SIGSEGV)
elif what == "pass":
    run_dir = pathlib.Path(args["run_dir"])
    stem, top = pathlib.Path(args["path"]).stem, args["topcell"]
    shutil.copy(CASES / "clean_report.xml", run_dir / f"{stem}_{top}_full.lyrdb")
    for deck in ("main", "sg13g2_maximal"):
        (run_dir / f"{stem}_{top}_{deck}.log").write_text("KLayout DRC run completed in 1 seconds\n")
    print("... | INFO | Total DRC Run time: 1.00 seconds")
else:
    sys.exit(f"stand-in: unknown plan word {what}")
