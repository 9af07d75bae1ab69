"""Fixtures shared by the test files."""
import pathlib
import subprocess

import pytest

from readers.kit import klayout_env

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "klayout"


@pytest.fixture(scope="session")
def kcase_gds(tmp_path_factory):
    """The test cell kcase (written for the tests), assembled once from its layout.txt."""
    gds = tmp_path_factory.mktemp("kcase") / "kcase.gds"
    subprocess.run(["klayout", "-zz", "-r", str(ROOT / "klayout" / "assemble.py"),
                    "-rd", f"layout={CASES / 'kcase.layout.txt'}", "-rd", f"gds={gds}"],
                   env=klayout_env(), check=True)
    return gds
