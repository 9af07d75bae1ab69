"""The router's electromigration numbers (C++, parsers/rules.h, which size
every wire and via) against the specification's 5.7 in spec.yaml: a change
of either side fails here. The gate itself (checks/em.py) reads spec.yaml."""
import pathlib
import re
from fractions import Fraction

import pytest

from readers import spec

ROOT = pathlib.Path(__file__).resolve().parent.parent
EM = spec.section("5 layout")["electromigration"]


def cpp_array(name, text=None):
    """The values of `constexpr <type> name[3] = {a, b, c};` in rules.h, as exact fractions."""
    text = text or (ROOT / "parsers" / "rules.h").read_text()
    m = re.search(rf"constexpr\s+\w+\s+{name}\[3\]\s*=\s*\{{([^}}]*)\}}", text)
    assert m, f"parsers/rules.h: no {name}[3]"
    return [Fraction(v.strip()) for v in m.group(1).split(",")]


def cpp_scalar(name, text=None):
    text = text or (ROOT / "parsers" / "rules.h").read_text()
    m = re.search(rf"constexpr\s+\w+\s+{name}\s*=\s*([0-9.eE+-]+);", text)
    assert m, f"parsers/rules.h: no {name}"
    return Fraction(m.group(1))


METALS = ["Metal1", "Metal2", "Metal3"]


def test_line_limits_are_the_specifications():
    upper = [Fraction(str(EM[m]["narrow_w"][1])) * 10**9 for m in METALS]   # m -> nm
    assert cpp_array("kNarrowMax") == upper
    assert cpp_array("kNarrowI") == [Fraction(str(EM[m]["narrow_i_max"])) for m in METALS]
    assert cpp_array("kJ") == [Fraction(str(EM[m]["j_max"])) for m in METALS]


def test_via_limit_is_the_specifications():
    assert Fraction(str(EM["Via1"])) == Fraction(str(EM["Via2"])), "the router has one via limit"
    assert cpp_scalar("kViaI") == Fraction(str(EM["Via1"]))


@pytest.mark.parametrize("name, before, after", [
    ("kNarrowI", "0.36e-3", "0.37e-3"), ("kJ", "1.0e3", "1.1e3"), ("kNarrowMax", "360", "350")])
def test_a_changed_constant_is_seen(name, before, after):
    """The comparison is not a rubber stamp: one number changed in a copy of
    rules.h reads differently from spec.yaml."""
    text = (ROOT / "parsers" / "rules.h").read_text()
    line = next(l for l in text.splitlines() if f"{name}[3]" in l)
    changed = text.replace(line, line.replace(before, after, 1))
    assert changed != text
    assert cpp_array(name, changed) != cpp_array(name)


def test_the_template_states_a_margin_of_at_least_the_current():
    words = {l.split()[0]: l.split()[1] for l in (ROOT / "template" / "slice.tmpl").read_text().splitlines()
             if l.split() and not l.startswith("#")}
    assert int(words["em_margin_pct"]) >= 100
