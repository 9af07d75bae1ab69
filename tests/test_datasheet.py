"""The one-page datasheets (specification 1.4, checks/datasheet.py): each
built cell's build/C/datasheet.pdf read back against its measured table,
and planted datasheets that must fail (a number changed, two pages)."""
import json
import pathlib
import shutil
import subprocess

import pytest

from checks import cells, datasheet, report, unmet
from tests import built

ROOT = pathlib.Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"


def report_text(cell, tmp_path):
    """reports/C.md as the sign-off wrote it: checks/report.py on the
    build's signoff.json (the summary the sign-off wrote it from)."""
    summary = json.loads(built.need(BUILD / cell / "signoff.json").read_text())
    latch = BUILD / "cml_latch" / "signoff.json"
    latch = json.loads(latch.read_text()) if cell == "cml_dff" and latch.is_file() else None
    out = tmp_path / f"{cell}.md"
    report.write(cell, summary, out, latch)
    return out.read_text()


@pytest.mark.parametrize("cell", cells.CELLS)
def test_datasheet_is_one_page_with_every_number_of_the_report(cell, tmp_path):
    pdf = built.need(BUILD / cell / "datasheet.pdf")
    text = report_text(cell, tmp_path)
    assert datasheet.check(pdf, text) == []
    pages, size, _ = datasheet.read_back(pdf)
    assert pages == 1 and size.startswith("841.89 x 595.2"), size   # A4 landscape, points
    # the check saw numbers: each corner of the report's table has some
    _, rows = datasheet.table_rows(text)
    assert [r[0] for r in rows] == ["typical", "slow"]
    assert all(len(datasheet.VALUE.findall(" ".join(r[1:]))) >= 6 for r in rows)


@pytest.fixture
def mpl_home(tmp_path, monkeypatch):
    monkeypatch.setenv("MPLCONFIGDIR", str(tmp_path / "mpl"))


@pytest.mark.parametrize("cell", cells.CELLS)
def test_planted_datasheet_with_one_number_changed_fails(cell, tmp_path, monkeypatch, mpl_home):
    """The page drawn from the built cell with the last digit of the typical
    row's first number raised by one: the read-back names that corner."""
    text = report_text(cell, tmp_path)   # before the table function is changed
    name = {"cml_dff": "dff_table", "gilbert_gain": "gain_table"}.get(cell, "latch_table")
    real = getattr(report, name)

    def changed(s):
        lines = real(s)
        i = next(k for k, l in enumerate(lines) if l.startswith("| typical |"))
        v = datasheet.VALUE.findall(lines[i])[0].split()[0]
        lines[i] = lines[i].replace(v, v[:-1] + str((int(v[-1]) + 1) % 10), 1)
        return lines
    monkeypatch.setattr(report, name, changed)
    pdf = tmp_path / "planted.pdf"
    datasheet.write(cell, BUILD / cell, pdf)
    problems = datasheet.check(pdf, text)
    assert len(problems) == 1 and problems[0].startswith("corner typical: the datasheet has"), problems


@pytest.mark.parametrize("cell", cells.CELLS)
def test_planted_datasheet_of_two_pages_fails(cell, tmp_path):
    pdf = built.need(BUILD / cell / "datasheet.pdf")
    two = tmp_path / "two.pdf"
    subprocess.run(["pdfunite", str(pdf), str(pdf), str(two)], check=True)
    problems = datasheet.check(two, report_text(cell, tmp_path))
    assert "2 pages, not one" in problems


def test_check_without_poppler_cannot_pass(tmp_path, monkeypatch):
    """No pdfinfo on PATH: the check raises, it never passes."""
    pdf = built.need(BUILD / "cml_latch" / "datasheet.pdf")
    text = report_text("cml_latch", tmp_path)
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(datasheet.DatasheetError, match="pdfinfo: not installed"):
        datasheet.check(pdf, text)


def test_report_without_a_measured_table_cannot_pass():
    with pytest.raises(datasheet.DatasheetError, match="no measured table"):
        datasheet.table_rows("# cml_latch: measured table\n\nno table here\n")


def test_unmet_names_the_datasheet_of_a_cell_only_while_it_is_missing(tmp_path):
    for cell in cells.CELLS:
        (tmp_path / cell).mkdir()
    shutil.copy(built.need(BUILD / "cml_latch" / "datasheet.pdf"), tmp_path / "cml_latch")
    named = [what for kind, what, _ in unmet.datasheet_rows(tmp_path)]
    assert sorted(named) == sorted(f"{c} one-page datasheet (1.4)" for c in cells.CELLS if c != "cml_latch")
    assert not [w for k, w, _ in unmet.NOT_BUILT if "datasheet" in w]
