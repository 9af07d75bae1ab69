"""Fixtures shared by the test files."""
import pathlib
import subprocess

import pytest

from checks import kitrun
from readers.kit import klayout_env
from tests import built

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "klayout"


@pytest.fixture(autouse=True)
def own_tmpdir(tmp_path_factory, monkeypatch):
    """Every test's processes get a temporary folder of their own (beside its
    tmp_path, which some tests list): the kit's PCell library writes
    <module>_pre.py into it while it loads, and tests run side by side
    (checks/kitrun.py)."""
    for k, v in kitrun.env({}, tmp_path_factory.mktemp("tmpdir")).items():
        monkeypatch.setenv(k, v)


@pytest.fixture(scope="session")
def kcase_gds(tmp_path_factory):
    """The test cell kcase (written for the tests), assembled from its
    layout.txt once for the whole run (every worker reads it)."""
    def make(folder):
        subprocess.run(["klayout", "-zz", "-r", str(ROOT / "klayout" / "assemble.py"),
                        "-rd", f"layout={CASES / 'kcase.layout.txt'}", "-rd", f"gds={folder / 'kcase.gds'}"],
                       env=kitrun.env(klayout_env(), folder / "tmp"), check=True)
    return built.once(tmp_path_factory, "kcase", make) / "kcase.gds"
