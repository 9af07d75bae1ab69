"""Writes the planted Liberty patches whose lines hold the committed numbers
(F10_liberty_delay_halved, liberty_rise_fall_swapped, liberty_table_missing)
anew from lib/*.lib, each patch keeping its first line (what it plants).
Run it after `make liberty-update` has re-committed the Liberty files:

    python3 tests/faults/liberty_patches.py

Each edit is found by the Liberty file's own structure (cell, pin, the
timing group's related pin), never by line number."""
import difflib
import pathlib

ROOT = pathlib.Path(__file__).resolve().parent.parent.parent
FAULTS = ROOT / "tests" / "faults"


def group_of(lines, cell, pin, related):
    """The first and last line index of the timing group of `pin` in `cell`
    whose related_pin is `related`."""
    c = lines.index(f"  cell ({cell}) {{\n")
    p = next(i for i in range(c, len(lines)) if lines[i] == f"    pin ({pin}) {{\n")
    r = next(i for i in range(p, len(lines)) if lines[i].strip() == f'related_pin : "{related}";')
    end = next(i for i in range(r, len(lines)) if lines[i] == "      }\n")
    return r, end


def table(lines, start, end, name):
    """The first and last line of table `name` (its '}' line) within [start, end]."""
    a = next(i for i in range(start, end) if lines[i].strip() == f"{name} (delay_template) {{")
    b = next(i for i in range(a, end) if lines[i] == "        }\n")
    return a, b


def halve_middle(lines):
    """F10: cml_dff's CLK_P->Q_P cell_rise at its middle point halved."""
    r, end = group_of(lines, "cml_dff", "Q_P", "CLK_P")
    a, _b = table(lines, r, end, "cell_rise")
    row = a + 2 + 2          # 'values ( \' then the third of five rows
    head, _, tail = lines[row].partition('"')
    nums = tail.split('"')[0].split(", ")
    nums[2] = f"{float(nums[2]) / 2:.4f}"
    lines[row] = head + '"' + ", ".join(nums) + '"' + tail.split('"', 1)[1]
    return lines


def swap_rise_fall(lines):
    """The latch's D_P->Q_P cell_rise and cell_fall tables exchanged (by name)."""
    r, end = group_of(lines, "cml_latch", "Q_P", "D_P")
    a, _ = table(lines, r, end, "cell_rise")
    b, _ = table(lines, r, end, "cell_fall")
    lines[a], lines[b] = lines[a].replace("cell_rise", "cell_fall"), lines[b].replace("cell_fall", "cell_rise")
    return lines


def drop_fall_transition(lines):
    """cml_dff's CLK_P->Q_P fall_transition table left out."""
    r, end = group_of(lines, "cml_dff", "Q_P", "CLK_P")
    a, b = table(lines, r, end, "fall_transition")
    return lines[:a] + lines[b + 1:]


PATCHES = [("F10_liberty_delay_halved", "lib/agil_typical.lib", halve_middle),
           ("liberty_rise_fall_swapped", "lib/agil_typical.lib", swap_rise_fall),
           ("liberty_table_missing", "lib/agil_slow.lib", drop_fall_transition)]


def main():
    for name, lib, edit in PATCHES:
        path = FAULTS / f"{name}.patch"
        head = path.read_text().splitlines()[0]
        old = (ROOT / lib).read_text().splitlines(keepends=True)
        new = edit(list(old))
        diff = "".join(difflib.unified_diff(old, new, f"a/{lib}", f"b/{lib}", n=2))
        if not diff:
            raise SystemExit(f"{name}: the edit changed nothing in {lib}")
        path.write_text(head + "\n" + diff)
        print(f"wrote {path.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
