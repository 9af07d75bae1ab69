"""The specification's numbers, read from the project's copy spec/spec.yaml.

spec/ is a byte-for-byte copy of ../shared/spec made by `make spec`, so a
clone runs on its own; tests/test_readers.py fails, naming the file, when
../shared/spec exists and differs. Limits are never retyped in code: every
judge takes them from here.
"""
import os
import pathlib

import yaml

ROOT = pathlib.Path(__file__).resolve().parent.parent
VERSION = 3


class SpecError(Exception):
    pass


def spec_path():
    env = os.environ.get("AGIL_SPEC")
    return pathlib.Path(env) if env else ROOT / "spec" / "spec.yaml"


def load(path=None):
    p = pathlib.Path(path) if path else spec_path()
    if not p.is_file():
        raise SpecError(f"{p}: specification not found")
    try:
        data = yaml.safe_load(p.read_text())
    except yaml.YAMLError as e:
        raise SpecError(f"{p}: not readable YAML ({e})")
    if not isinstance(data, dict) or data.get("version") != VERSION:
        raise SpecError(f"{p}: not a version {VERSION} specification")
    return data


def section(name, path=None):
    data = load(path)
    if name not in data:
        raise SpecError(f"{path or spec_path()}: no section '{name}'")
    return data[name]
