"""The specification's numbers, read from shared/spec/spec.yaml.

Limits are never retyped in code: every judge takes them from here.
"""
import os
import pathlib

import yaml

ROOT = pathlib.Path(__file__).resolve().parent.parent


class SpecError(Exception):
    pass


def spec_path():
    env = os.environ.get("AGIL_SPEC")
    return pathlib.Path(env) if env else ROOT.parent / "shared" / "spec" / "spec.yaml"


def load(path=None):
    p = pathlib.Path(path) if path else spec_path()
    if not p.is_file():
        raise SpecError(f"{p}: specification not found")
    with open(p) as f:
        data = yaml.safe_load(f)
    if not isinstance(data, dict) or data.get("version") != 1:
        raise SpecError(f"{p}: not a version 1 specification")
    return data


def section(name, path=None):
    data = load(path)
    if name not in data:
        raise SpecError(f"{spec_path() if path is None else path}: no section '{name}'")
    return data[name]
