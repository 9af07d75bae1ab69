#!/usr/bin/env python3
"""A stand-in for openroad, written for tests/test_block.py: called as
`openroad -exit script.tcl` by checks/block.py's route step, it does what
$AGIL_STANDIN says:
  crash        die of SIGSEGV
  hang         sleep (the test gives route() a watchdog of a few seconds)
  exit3        print a line and exit 3
  copy:<dir>   print <dir>/openroad.log (route() keeps stdout as the log) and
               copy the DEF and drt.rpt found in <dir> into $AGIL_OUT"""
import os
import pathlib
import shutil
import signal
import sys
import time

what = os.environ["AGIL_STANDIN"]
if what == "crash":
    os.kill(os.getpid(), signal.SIGSEGV)
elif what == "hang":
    time.sleep(600)
elif what == "exit3":
    print("stand-in: giving up")
    sys.exit(3)
elif what.startswith("copy:"):
    src, out = pathlib.Path(what[5:]), pathlib.Path(os.environ["AGIL_OUT"])
    print((src / "openroad.log").read_text(), end="")
    for f in src.iterdir():
        if f.suffix in (".def", ".rpt"):
            shutil.copy(f, out / f.name)
else:
    sys.exit(f"stand-in: unknown AGIL_STANDIN {what}")
