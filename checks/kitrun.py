"""One run of a kit tool (run_drc.py, run_lvs.py, klayout-pex; OpenROAD for
the block runs the same way) as the kit notes say it must run on these
machines: one thread, a temporary folder of its own, a watchdog, and once
more from scratch after a hang or a crash.

- One thread. The kit's KLayout 0.30.8 hung (two workers at 100 % for an
  hour, on a GDS that then passed in 18 s) and once crashed freeing its
  deep-mode store when a deck ran with two threads; about 110
  single-threaded runs did neither. THREADS is the only thread count a
  caller passes (run_drc.py --density_thr, kpex --threads); the LVS deck
  sets none and KLayout's default is one (tests/test_kitrun.py reads the
  deck). Parallelism comes from several runs side by side.
- A temporary folder of its own. The kit's PCell library writes
  <module>_pre.py into tempfile.gettempdir() while it loads and deletes it
  again, so two processes that share one TMPDIR race on that file
  (seen: FileNotFoundError for rfcmim_code_pre.py). env() points TMPDIR,
  TMP and TEMP into the run folder.
- A watchdog. Each run is started in a session of its own; when the
  watchdog runs out, every process of that session is ended (run_drc.py
  starts KLayout through a shell, and ending run_drc.py alone left that
  KLayout running with no parent). The watchdog comes from the size of the
  work: FLOOR_S plus PER_SHAPE_S for each shape of the GDS top cell,
  flattened, at most CAP_S (watchdog()).
- Once more. A run that hung or crashed (died of a signal, or KLayout's
  crash handler wrote its lines) gave no verdict: it is run again from
  scratch and what happened is a note; hung or crashed in every run of
  RUNS, the caller's gate fails naming each.
"""
import os
import pathlib
import shutil
import signal
import subprocess
import time

THREADS = 1
RUNS = 2
# The watchdog. The kit's DRC (main and maximal deck, one thread) took 17 s on
# the latch (640 shapes) and 18 s on its 2 x 2 array (2560 shapes) when run
# alone: most of it is loading the decks. A floor of 120 s and 20 ms a shape
# leave the latch 133 s and a 10,000-shape array 320 s, room for several runs
# sharing two cores; the cap keeps two hung runs of one gate under the hour.
FLOOR_S = 120.0
PER_SHAPE_S = 0.020
CAP_S = 900.0
# Ending a session: SIGTERM, then SIGKILL, then wait until /proc shows none
# of its processes; both waits are counted in polls, not open-ended.
END_POLLS, POLL_S = 100, 0.05


class KitRunError(Exception):
    pass


def shape_count(gds, topcell):
    """Shapes of `topcell` in `gds`, every layer, flattened through its
    instances (the GDS as written: PCell sub-cells are read, not evaluated)."""
    import klayout.db as db
    ly = db.Layout()
    try:
        ly.read(str(gds))
    except RuntimeError as e:
        raise KitRunError(f"{gds}: not a readable GDS ({e})")
    top = ly.cell(topcell)
    if top is None:
        raise KitRunError(f"{gds}: no cell {topcell}")
    return sum(sum(1 for _ in top.begin_shapes_rec(li)) for li in ly.layer_indexes())


def watchdog(shapes):
    """Seconds a kit run of a GDS of `shapes` shapes may take before it is
    called hung."""
    return min(CAP_S, FLOOR_S + PER_SHAPE_S * shapes)


def env(base, tmp):
    """`base` with TMPDIR, TMP and TEMP set to the folder `tmp` (made here)."""
    tmp = pathlib.Path(tmp)
    tmp.mkdir(parents=True, exist_ok=True)
    return dict(base, TMPDIR=str(tmp), TMP=str(tmp), TEMP=str(tmp))


def crashed(output, returncode):
    """The tool (or the KLayout it started) died of a signal: a negative exit,
    a shell's 128+N exit for a fatal signal, or KLayout's crash handler lines."""
    return (returncode < 0 or returncode in (128 + signal.SIGSEGV, 128 + signal.SIGABRT,
                                             128 + signal.SIGBUS)
            or "Signal number:" in output or "Crash log written" in output)


def session_members(sid):
    """PIDs of the live (not zombie) processes of session `sid`."""
    found = []
    for d in pathlib.Path("/proc").iterdir():
        if not d.name.isdigit():
            continue
        try:
            stat = (d / "stat").read_text()
        except OSError:
            continue   # ended while we looked
        # pid (comm) state ppid pgrp session ...: comm may hold spaces
        fields = stat[stat.rindex(")") + 2:].split()
        if fields[0] != "Z" and int(fields[3]) == sid:
            found.append(int(d.name))
    return found


def end_session(sid):
    """End every process of session `sid`; returns how many were running.
    Raises KitRunError when some are still there after END_POLLS polls."""
    first = session_members(sid)
    for sig in (signal.SIGTERM, signal.SIGKILL):
        for pid in session_members(sid):
            try:
                os.kill(pid, sig)
            except ProcessLookupError:
                pass
        for _ in range(END_POLLS):
            if not session_members(sid):
                return len(first)
            time.sleep(POLL_S)
    left = session_members(sid)
    raise KitRunError(f"processes {left} of the kit run's session {sid} would not end")


def run(cmd, run_dir, seconds, base_env, tool, clean=lambda: None, out_name=None, cwd=None):
    """Run `cmd` (`tool` names it in the notes, e.g. "the kit's run_drc.py";
    its output to run_dir/out_name, its working folder cwd) at most RUNS
    times, each with the watchdog `seconds`, until one neither hangs nor
    crashes. clean() is called before each run (the caller removes stale
    outputs). Returns {returncode, output, notes, failure}: failure is None
    when a run finished, else what happened in every run."""
    run_dir = pathlib.Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    out_path = run_dir / (out_name or f"{pathlib.Path(tool).stem}.out")
    notes, what = [], []
    for n in range(1, RUNS + 1):
        clean()
        tmp = run_dir / "tmp"
        shutil.rmtree(tmp, ignore_errors=True)
        with open(out_path, "w") as out:
            proc = subprocess.Popen([str(c) for c in cmd], env=env(base_env, tmp), stdout=out,
                                    stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                                    start_new_session=True, cwd=cwd)
            try:
                code, hung = proc.wait(timeout=seconds), False
            except subprocess.TimeoutExpired:
                code, hung = None, True
            left = end_session(proc.pid)   # the session id is the leader's pid
            if hung:
                proc.wait()
                code = proc.returncode
        output = out_path.read_text(errors="replace")
        if hung:
            event = (f"hung: no end within its watchdog of {seconds:.0f} s; its session "
                     f"({left} process(es)) was ended")
        elif crashed(output, code):
            sig = next((l.strip() for l in output.splitlines() if l.startswith("Signal number:")),
                       f"exit {code}")
            event = f"crashed ({sig})"
        else:
            return {"returncode": code, "output": output, "notes": notes, "failure": None}
        saved = out_path.with_name(f"{out_path.stem}.{'hang' if hung else 'crash'}{n}.out")
        shutil.copy(out_path, saved)
        what.append(f"run {n} {event}")
        notes.append(f"run {n}: {tool} {event} ({saved.name})"
                     + ("; run again from scratch" if n < RUNS else ""))
    return {"returncode": code, "output": output, "notes": notes,
            "failure": f"{tool} gave no verdict in {RUNS} runs: {'; '.join(what)}"}
