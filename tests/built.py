"""What the tests read from the main build, and copies of the tracked files
with a deliberate test bug (tests/faults/*.patch) applied."""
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
