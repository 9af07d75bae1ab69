"""checks/kitrun.py: kit runs with one thread, a temporary folder of their
own and a watchdog; a hang or a crash is run once more and named.

The hangs and crashes come from tests/cases/kitrun/standin.py, a stand-in
for the kit script that the tests put in its place (monkeypatch), with a
watchdog of a few seconds instead of the one derived from the GDS."""
import pathlib
import subprocess
import sys

import klayout.db as db
import pytest

from checks import drc, kitrun, lvs, pex
from readers.kit import klayout_env, klayout_tech

ROOT = pathlib.Path(__file__).resolve().parent.parent
STANDIN = ROOT / "tests" / "cases" / "kitrun" / "standin.py"
WATCHDOG = 3.0


def small_gds(tmp_path, top="k"):
    ly = db.Layout()
    cell = ly.create_cell(top)
    for i in range(3):
        cell.shapes(ly.layer(8, 0)).insert(db.Box(0, i * 1000, 500, i * 1000 + 300))
    gds = tmp_path / f"{top}.gds"
    ly.write(str(gds))
    return gds


def plan(tmp_path, monkeypatch, words):
    """The stand-in's plan: one word a call."""
    p = tmp_path / "plan"
    p.write_text("\n".join(words) + "\n")
    monkeypatch.setenv("STANDIN_PLAN", str(p))
    monkeypatch.setattr(kitrun, "watchdog", lambda shapes: WATCHDOG)
    return p


def started(p):
    """Every PID the stand-in's hanging calls started (itself and its child)."""
    f = p.with_name(p.name + ".pids")
    return [int(x) for x in f.read_text().split()] if f.is_file() else []


def alive(pid):
    try:
        stat = pathlib.Path(f"/proc/{pid}/stat").read_text()
    except OSError:
        return False
    return stat[stat.rindex(")") + 2] != "Z"


def drc_with_standin(tmp_path, monkeypatch, words):
    p = plan(tmp_path, monkeypatch, words)
    monkeypatch.setattr(drc, "drc_script", lambda: STANDIN)
    r = drc.run(small_gds(tmp_path), "k", tmp_path / "drc")
    return r, p


def test_hang_once_then_pass_passes_with_the_hang_noted(tmp_path, monkeypatch):
    r, p = drc_with_standin(tmp_path, monkeypatch, ["hang", "pass"])
    assert r["verdict"] == "pass", r["problems"]
    assert len(r["notes"]) == 1 and r["notes"][0].startswith(
        f"run 1: the kit's run_drc.py hung: no end within its watchdog of {WATCHDOG:.0f} s; "
        "its session (2 process(es)) was ended (run_drc.hang1.out); run again from scratch"), r["notes"]
    assert "hanging" in (tmp_path / "drc" / "run_drc.hang1.out").read_text()
    pids = started(p)
    assert len(pids) == 2 and not [pid for pid in pids if alive(pid)]


def test_hang_twice_fails_naming_both_and_leaves_nothing_running(tmp_path, monkeypatch):
    r, p = drc_with_standin(tmp_path, monkeypatch, ["hang", "hang"])
    assert r["verdict"] == "fail"
    assert any(f"gave no verdict in {kitrun.RUNS} runs: run 1 hung" in x and "run 2 hung" in x
               for x in r["problems"]), r["problems"]
    pids = started(p)
    assert len(pids) == 4 and not [pid for pid in pids if alive(pid)]
    for leader in pids[::2]:   # each hanging call led a session of its own
        assert kitrun.session_members(leader) == []


def test_crash_once_then_hang_fails_naming_each(tmp_path, monkeypatch):
    r, p = drc_with_standin(tmp_path, monkeypatch, ["crash", "hang"])
    assert r["verdict"] == "fail"
    said = " | ".join(r["problems"])
    assert "run 1 crashed (Signal number: 11)" in said and "run 2 hung" in said, said
    assert (tmp_path / "drc" / "run_drc.crash1.out").is_file()
    assert not [pid for pid in started(p) if alive(pid)]


def test_crash_once_then_pass_passes_with_the_crash_noted(tmp_path, monkeypatch):
    r, _ = drc_with_standin(tmp_path, monkeypatch, ["crash", "pass"])
    assert r["verdict"] == "pass", r["problems"]
    assert r["notes"] == ["run 1: the kit's run_drc.py crashed (Signal number: 11) "
                          "(run_drc.crash1.out); run again from scratch"]


def test_crash_twice_fails(tmp_path, monkeypatch):
    r, _ = drc_with_standin(tmp_path, monkeypatch, ["crash", "crash"])
    assert r["verdict"] == "fail"
    assert any("run 1 crashed" in x and "run 2 crashed" in x for x in r["problems"]), r["problems"]


def test_drc_runs_with_one_thread_and_its_own_tmpdir(tmp_path, monkeypatch):
    r, _ = drc_with_standin(tmp_path, monkeypatch, ["pass"])
    assert r["verdict"] == "pass", r["problems"]
    cmd = r["command"].split()
    assert [a for a in cmd if a.startswith(("--density_thr", "--mp"))] == ["--mp=1", "--density_thr=1"]
    assert (tmp_path / "drc" / "tmp").is_dir()


def test_lvs_that_hangs_twice_fails_naming_it(tmp_path, monkeypatch):
    p = plan(tmp_path, monkeypatch, ["hang", "hang"])
    monkeypatch.setattr(lvs, "lvs_script", lambda: STANDIN)
    result = {"problems": [], "notes": []}
    with pytest.raises(lvs.LvsError, match="run_lvs.py gave no verdict in 2 runs: run 1 hung"):
        lvs.kit_lvs(small_gds(tmp_path), ROOT / "cells" / "cml_latch" / "cml_latch.spice", "k",
                    tmp_path / "lvs", result)
    assert len(result["notes"]) == 2 and not [pid for pid in started(p) if alive(pid)]


def test_kpex_that_hangs_twice_fails_naming_it_with_one_thread(tmp_path, monkeypatch):
    p = plan(tmp_path, monkeypatch, ["hang", "hang"])
    exe = tmp_path / "kpex"
    exe.write_text(f"#!/bin/sh\nexec {sys.executable} {STANDIN} \"$@\"\n")
    exe.chmod(0o755)
    monkeypatch.setattr(pex, "KPEX", exe)
    r = pex.run(small_gds(tmp_path, "t1"), ROOT / "tests" / "cases" / "pex" / "schematic.spice", "t1",
                tmp_path / "pex", "layout.txt", "footprints.txt")
    assert r["verdict"] == "fail"
    assert any("klayout-pex gave no verdict in 2 runs: run 1 hung" in x for x in r["problems"])
    assert "--threads 1 " in r["command"] + " "
    assert not [pid for pid in started(p) if alive(pid)]


def test_the_kit_lvs_deck_sets_no_thread_count():
    """run_lvs.py passes no thread count and its deck calls no threads():
    KLayout's default of one thread stands (seen: one thread a process)."""
    lvs_dir = klayout_tech() / "tech" / "lvs"
    decks = [lvs_dir / "sg13g2.lvs", *sorted((lvs_dir / "rule_decks").glob("*.lvs"))]
    assert len(decks) > 10
    assert not [d.name for d in decks if "threads(" in d.read_text()]
    assert "thread" not in (lvs_dir / "run_lvs.py").read_text().lower()


def test_watchdog_grows_with_the_shapes_and_stays_under_the_hour(tmp_path):
    assert kitrun.watchdog(0) == kitrun.FLOOR_S
    assert kitrun.watchdog(1000) == kitrun.FLOOR_S + 1000 * kitrun.PER_SHAPE_S
    assert kitrun.watchdog(10 ** 9) == kitrun.CAP_S and kitrun.RUNS * kitrun.CAP_S < 3600
    assert kitrun.shape_count(small_gds(tmp_path), "k") == 3
    with pytest.raises(kitrun.KitRunError, match="no cell nokit"):
        kitrun.shape_count(small_gds(tmp_path), "nokit")


def test_two_pcell_loading_klayout_processes_at_once_both_succeed(tmp_path):
    """Two KLayout processes that load the kit's PCell library, started
    together, each with its own TMPDIR (kitrun.env), both read the same
    footprints."""
    dev = tmp_path / "devices.txt"
    dev.write_text("device npn13G2 Nx=2 le=0.9u we=0.07u\ndevice rppd w=1u l=0.5u b=0\ndevice ptap1\n")
    procs = []
    for i in range(2):
        out = tmp_path / f"fp{i}.txt"
        procs.append((subprocess.Popen(["klayout", "-zz", "-r", str(ROOT / "klayout" / "footprints.py"),
                                        "-rd", f"devices={dev}", "-rd", f"out={out}"],
                                       env=kitrun.env(klayout_env(), tmp_path / f"tmp{i}"),
                                       stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True), out))
    for p, out in procs:
        text, _ = p.communicate()
        assert p.returncode == 0 and out.is_file(), text
    assert procs[0][1].read_text() == procs[1][1].read_text()
