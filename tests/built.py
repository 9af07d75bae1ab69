"""What the tests read from the main build, and copies of the tracked files
with a deliberate test bug (tests/faults/*.patch) applied."""
import fcntl
import os
import pathlib
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
FAULTS = ROOT / "tests" / "faults"


def need(path):
    """A file the main build writes; its absence fails the test, never skips it."""
    path = pathlib.Path(path)
    if not path.is_file():
        pytest.fail(f"{path} is missing: the main build (`make`) must run before the tests")
    return path


def patched_copy(tmp_path, patch, tag):
    """The tracked files copied to tmp_path/src with `patch` applied; its
    first line must start with 'Deliberate test bug <tag> '."""
    src = tmp_path / "src"
    files = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, capture_output=True,
                           check=True).stdout.decode().split("\0")
    for f in filter(None, files):
        if (ROOT / f).is_file():
            (src / f).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(ROOT / f, src / f)
    head = pathlib.Path(patch).read_text().splitlines()[0]
    assert head.startswith(f"Deliberate test bug {tag} "), head
    p = subprocess.run(["patch", "-p1", "--no-backup-if-mismatch", "-i", str(patch)],
                       cwd=src, capture_output=True, text=True)
    assert p.returncode == 0, f"{pathlib.Path(patch).name} does not apply: {p.stdout}{p.stderr}"
    return src


def once(factory, name, make):
    """A folder filled by make(folder) once for the whole test run, across
    pytest-xdist's workers: the first worker to take the lock makes it, the
    others wait for it and read it. A make that fails leaves no mark, so
    the next worker tries again (and fails the same way)."""
    root = factory.getbasetemp()
    if os.environ.get("PYTEST_XDIST_WORKER"):
        root = root.parent   # the run's folder, above every worker's own
    folder = root / f"once-{name}"
    with open(root / f"once-{name}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if not (folder / ".made").is_file():
            shutil.rmtree(folder, ignore_errors=True)
            folder.mkdir()
            make(folder)
            (folder / ".made").write_text("")
    return folder
