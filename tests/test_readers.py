"""The readers both benches and checks use (readers/): the project's copy of
the specification, the Verilog interface reader, and the one-way imports
(checks may import benches and readers; benches import readers only)."""
import ast
import math
import pathlib
import re

import pytest

from readers import spec, verilog

ROOT = pathlib.Path(__file__).resolve().parent.parent
SHARED = ROOT.parent / "shared" / "spec"
CASES = ROOT / "tests" / "cases" / "klayout"


# ---- the specification: a byte-for-byte copy that a clone carries with it
def differing(copy, shared):
    """Names of the files where the copy and the shared specification differ."""
    names = sorted({p.name for p in copy.iterdir()} | {p.name for p in shared.iterdir()})
    return [n for n in names if not (copy / n).is_file() or not (shared / n).is_file()
            or (copy / n).read_bytes() != (shared / n).read_bytes()]


def test_copy_equals_the_shared_specification():
    """When ../shared/spec is beside the clone (as in CI) the copy must equal
    it byte for byte; a clone with nothing beside it reads its own copy."""
    assert spec.spec_path() == ROOT / "spec" / "spec.yaml"
    if SHARED.is_dir():
        bad = differing(ROOT / "spec", SHARED)
        assert not bad, f"spec/ differs from {SHARED} in: {', '.join(bad)} (run `make spec`)"
    assert spec.load()["version"] == spec.VERSION == 3


def test_a_changed_or_missing_file_is_named(tmp_path):
    copy, shared = tmp_path / "copy", tmp_path / "shared"
    for d in (copy, shared):
        d.mkdir()
        for p in (ROOT / "spec").iterdir():
            (d / p.name).write_bytes(p.read_bytes())
    assert differing(copy, shared) == []
    (shared / "spec.yaml").write_bytes((ROOT / "spec" / "spec.yaml").read_bytes() + b"\n")
    assert differing(copy, shared) == ["spec.yaml"]
    (copy / "specification.md").unlink()
    assert differing(copy, shared) == ["spec.yaml", "specification.md"]


def leaves(node, path=""):
    if isinstance(node, dict):
        for k, v in node.items():
            yield from leaves(v, f"{path}/{k}")
    elif isinstance(node, list):
        for i, v in enumerate(node):
            yield from leaves(v, f"{path}[{i}]")
    else:
        yield path, node


def test_every_number_is_read_as_a_number():
    """Version 2 writes every exponent with its sign: no limit may reach a
    judge as a string."""
    number = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
    strings = [(p, v) for p, v in leaves(spec.load()) if isinstance(v, str) and number.match(v)]
    assert not strings, strings
    dff = spec.section("4 figures")["dff"]
    assert dff["toggle_min_typical"] == 35e9 and dff["toggle_min_slow"] == 25e9
    assert all(isinstance(v, float) and math.isfinite(v) for v in dff.values())


def test_wrong_version_or_missing_spec_is_an_error(tmp_path, monkeypatch):
    old = tmp_path / "spec.yaml"
    old.write_text((ROOT / "spec" / "spec.yaml").read_text().replace("version: 3", "version: 2"))
    with pytest.raises(spec.SpecError, match="not a version 3"):
        spec.load(old)
    monkeypatch.setenv("AGIL_SPEC", str(tmp_path / "none.yaml"))
    with pytest.raises(spec.SpecError, match="not found"):
        spec.section("2 corners")


# ---- the interface: the Verilog model's module header
def test_interface_garbled_fails(tmp_path):
    p = tmp_path / "x.v"
    p.write_text("// model\nmodule x (input D Q, output Y);\nendmodule\n")
    with pytest.raises(verilog.VerilogError, match="x.v:2"):
        verilog.read_ports(p)
    p.write_text("// no module header\n")
    with pytest.raises(verilog.VerilogError, match="no 'module"):
        verilog.read_ports(p)
    p.write_text("module x (input D, output D);\nendmodule\n")
    with pytest.raises(verilog.VerilogError, match="listed twice"):
        verilog.read_ports(p)


def test_interface_is_the_verilog_header_in_order():
    assert verilog.read_ports(CASES / "kcase.v") == ["D", "Q", "GND", "VEE"]
    assert verilog.read_ports(ROOT / "cells" / "cml_latch" / "cml_latch.v") == \
        ["D_P", "D_N", "CLK_P", "CLK_N", "Q_P", "Q_N", "VB", "GND", "VEE"]


# ---- benches measure, checks judge: the imports run one way
def imported(folder):
    """{file: top-level packages it imports} for the Python files of a folder."""
    out = {}
    for f in sorted((ROOT / folder).glob("*.py")):
        names = set()
        for node in ast.walk(ast.parse(f.read_text())):
            if isinstance(node, ast.Import):
                names |= {a.name.split(".")[0] for a in node.names}
            elif isinstance(node, ast.ImportFrom) and node.module:
                names.add(node.module.split(".")[0])
        out[f.name] = names
    return out


def test_benches_never_import_checks_and_readers_import_neither():
    assert imported("benches") and imported("readers")
    for f, names in imported("benches").items():
        assert "checks" not in names, f"benches/{f} imports checks"
    for f, names in imported("readers").items():
        assert not names & {"checks", "benches"}, f"readers/{f} imports {names}"
