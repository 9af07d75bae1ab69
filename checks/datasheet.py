"""build/C/datasheet.pdf: the one-page datasheet of a built cell (specification 1.4).

build/venv/bin/python -m checks.datasheet --cell C --build build/C --out build/C/datasheet.pdf
One A4 landscape page (297 x 210 mm), made from what the sign-off wrote;
nothing is measured or computed again:
- the run and its verdict, the area: build/C/signoff.json ("run", "size_nm"),
  the area as the report prints it;
- the measured table at both figure corners: the rows checks/report.py
  makes from the same signoff.json for reports/C.md, cell for cell;
- pins: the Verilog model's module header (the interface LVS holds the
  schematic to); interface levels and bias: benches/bench.py's facts
  (tests/test_benches.py holds them to the schematic's header); supply and
  corners: spec.yaml;
- the layout: build/C/C.gds as written, drawn by KLayout's Python module
  (klayout.lay, no PCell library: the kit's PCells keep their stored shapes)
  with the kit's layer colours (sg13g2.lyp);
- the transient: the delay bench's raw files of the sign-off,
  build/C/benches/delay/{typical,slow}/delay.raw (benches/delay.py).
The page is then read back (check(): pdfinfo and pdftotext of
poppler-utils) and kept only when it is one page and each corner's row of
its table holds the report's numbers, in order and in the report's rounding.
Exit 0 written, 1 the read-back failed (no file kept), 2 could not make it.
"""
import argparse
import io
import json
import os
import pathlib
import re
import subprocess
import sys
import textwrap

from checks import report
from readers import kit, spec, verilog

ROOT = pathlib.Path(__file__).resolve().parent.parent
PAGE_IN = (297 / 25.4, 210 / 25.4)   # A4 landscape, inches
TITLE = {"cml_latch": "CML D latch (specification cell C2)",
         "cml_dff": "CML master-slave D flip-flop of two C2 latches (specification cell C3)",
         "gilbert_gain": "Gilbert gain cell (specification cell C1)"}
FUNCTION = {"cml_latch": "Transparent while CLK_P > CLK_N (Q follows D); holds while CLK_P < CLK_N.",
            "cml_dff": "Q takes D at the rising edge of CLK (CLK_P - CLK_N going positive).",
            "gilbert_gain": "A linear gain stage (the comparator's preamplifier); its logic model is "
                            "a buffer on the sign: OUT_P high when IN_P is above IN_N."}
# a number of the measured table with its unit if it has one, or a cell's '-' (no value)
VALUE = re.compile(r"-?\d+(?:\.\d+)?(?: (?:mV|mA|mW|ps|GHz|ohm|dB)\b)?|(?<!\S)-(?!\S)")


class DatasheetError(Exception):
    pass


def table_rows(text):
    """(header, rows) of the measured table: the first markdown table whose
    header starts '| corner |' (reports/C.md's, checks/report.py)."""
    lines = text.splitlines()
    start = next((i for i, l in enumerate(lines) if l.startswith("| corner |")), None)
    if start is None or start + 2 >= len(lines):
        raise DatasheetError("no measured table ('| corner |' header and rows)")
    cells = lambda l: [c.strip() for c in l.strip().strip("|").split("|")]
    rows = []
    for line in lines[start + 2:]:
        if not line.startswith("|"):
            break
        rows.append(cells(line))
    if not rows:
        raise DatasheetError("measured table without rows")
    return cells(lines[start]), rows


def read_back(pdf):
    """(pages, page size line, text laid out) of a PDF, by pdfinfo and pdftotext."""
    def run(*cmd):
        try:
            p = subprocess.run(cmd, capture_output=True, text=True)
        except FileNotFoundError:
            raise DatasheetError(f"{cmd[0]}: not installed (poppler-utils)")
        if p.returncode != 0:
            raise DatasheetError(f"{cmd[0]} {pdf}: exit {p.returncode}: {p.stderr.strip()}")
        return p.stdout
    info = run("pdfinfo", str(pdf))
    pages = re.search(r"^Pages:\s+(\d+)", info, re.M)
    size = re.search(r"^Page size:\s+(.*)$", info, re.M)
    if not pages or not size:
        raise DatasheetError(f"pdfinfo {pdf}: no page count or page size")
    return int(pages.group(1)), size.group(1), run("pdftotext", "-layout", str(pdf), "-")


def check(pdf, report_text):
    """Problems of a datasheet PDF against a report's measured table: not
    exactly one page; a corner of the table that is not one line of the
    page; a line whose numbers (with their units, and '-' for none) are not
    the report row's, in the same order and rounding. [] when it holds."""
    _, rows = table_rows(report_text)
    pages, size, text = read_back(pdf)
    problems = [] if pages == 1 else [f"{pages} pages, not one"]
    lines = text.splitlines()
    for row in rows:
        want = [v for cell in row[1:] for v in VALUE.findall(cell)]
        found = [l for l in lines if l.split()[:1] == [row[0]]]
        if len(found) != 1:
            problems.append(f"corner {row[0]}: {len(found)} lines of the page start with it, not one")
            continue
        got = VALUE.findall(found[0].split(None, 1)[1] if len(found[0].split()) > 1 else "")
        if got != want:
            problems.append(f"corner {row[0]}: the datasheet has {got}, the report {want}")
    return problems


def ports(cell):
    """[(port, direction)] of the Verilog model's module header: every port
    readers/verilog.py reads (the LVS step's interface), each with its direction."""
    path = ROOT / "cells" / cell / f"{cell}.v"
    m = re.search(r"\bmodule\s+\w+\s*\((.*?)\)\s*;", re.sub(r"//[^\n]*", "", path.read_text()), re.S)
    found = re.findall(r"\b(input|output|inout)\s+(?:reg\s+|wire\s+)?(\w+)", m.group(1) if m else "")
    if [p for _, p in found] != verilog.read_ports(path):
        raise DatasheetError(f"{path}: a port without a direction in the module header")
    return [(p, d) for d, p in found]


def pin_rows(cell, facts):
    """[(pins, direction, what and level)] for every port of the cell, a pair on one row."""
    vee = spec.section("2 corners")["vee_range"]   # [HP, LP]
    tails = len(facts["tails"] or [None])
    what = {
        "VB": f"tail bias: the base of {'the' if tails == 1 else f'each of the {tails}'} tail HBT"
              f"{'' if tails == 1 else 's'}",
        "GND": "0 V, the positive rail (Metal1, top edge)",
        "VEE": f"negative rail, {vee[0]:g} V (HP) to {vee[1]:g} V (LP) (Metal1, bottom edge)",
    }
    if facts["kind"] == "gain":
        what["IN"] = (f"input, high {facts['in_high']:g} V / low {facts['in_low']:g} V "
                      "(the clock levels, one V_BE below D)")
        what["OUT"] = "output, 0 V less the load drop (its swing: the table); drives a flip-flop's D"
    else:
        what["D"] = f"data, high {facts['d_high']:g} V / low {facts['d_low']:g} V"
        what["CLK"] = f"clock, high {facts['clk_high']:g} V / low {facts['clk_low']:g} V (one V_BE below D)"
        what["Q"] = f"output, high {facts['d_high']:g} V / low {facts['d_low']:g} V (the levels of D)"
    rows = {}   # base name -> [pins, direction], in the header's order
    for p, d in ports(cell):
        base = re.sub(r"_[PN]$", "", p)
        if base not in what:
            raise DatasheetError(f"port {p}: no interface level stated for it")
        rows.setdefault(base, [[], d])[0].append(p)
    return [(", ".join(pins), d, what[base]) for base, (pins, d) in rows.items()]


def render_layout(gds, width_px=1600):
    """The GDS as written, drawn with the kit's layer colours: PNG bytes."""
    import klayout.db as db
    import klayout.lay as lay
    view = lay.LayoutView()
    for key, value in (("background-color", "#ffffff"), ("grid-visible", "false")):
        view.set_config(key, value)
    view.load_layout(str(gds), True)
    view.load_layer_props(str(kit.klayout_tech() / "tech" / "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    box = view.cellview(0).layout().top_cell().dbbox()
    height = int(width_px * box.height() / box.width()) + 40
    return view.get_pixels_with_options(width_px, height, 0, 0, 0.0, db.DBox()).to_png_data()


def write(cell, build, out):
    """Draw the page from build (build/C) into out."""
    import matplotlib
    matplotlib.use("pdf")
    # fonts embedded as TrueType (text that reads back), the report's ASCII minus
    matplotlib.rcParams.update({"pdf.fonttype": 42, "font.size": 8, "axes.unicode_minus": False})
    import matplotlib.image as mpimg
    import matplotlib.pyplot as plt
    from benches import bench, spice as sp

    build = pathlib.Path(build)
    s = json.loads((build / "signoff.json").read_text())
    facts, corners = bench.facts(cell), spec.section("2 corners")["figure_corners"]
    lines = {"cml_dff": report.dff_table, "gilbert_gain": report.gain_table}.get(
        cell, report.latch_table)(s)
    header, rows = table_rows("\n".join(lines))
    w, h = report.area(s)
    run = s["run"]

    fig = plt.figure(figsize=PAGE_IN)
    t = lambda x, y, text, **kw: fig.text(x, y, text, va="top", **kw)
    t(0.03, 0.975, f"{cell}: {TITLE[cell]}", size=15, weight="bold")
    t(0.03, 0.94, textwrap.fill(
        f"AGIL all-HBT CML cell library, IHP SG13G2 (npn13G2, rppd, ptap1). One-page datasheet "
        f"(specification 1.4) of the run {run}, sign-off verdict {s.get('verdict')} "
        f"(build/{cell}/signoff.json). {FUNCTION[cell]}", 160), size=8.5)

    # pins and interface levels
    t(0.03, 0.875, "Pins and interface levels", size=10, weight="bold")
    y = 0.845
    for pins, d, what in pin_rows(cell, facts):
        t(0.03, y, pins, weight="bold")
        t(0.13, y, d)
        t(0.18, y, what)
        y -= 0.026
    # bias, supply, area
    tails = len(facts["tails"] or [None])
    t(0.55, 0.875, "Bias, supply and area", size=10, weight="bold")
    if facts["kind"] == "gain":
        bias = (f"Two tails of {facts['tail_nominal'] * 1e3:g} mA nominal ({facts['outer_tail']}: the "
                f"outer pair's I_B; {facts['inner_tail']}: the inner pair's I_E), each an npn13G2 with "
                f"its base on VB, a half-size replica of the mirror reference: "
                f"{facts['ref_current'] * 1e3:g} mA into a diode-connected npn13G2 "
                f"Nx={facts['ref_nx']} (the benches' stand-in for the bias cell C5, not built yet).")
    else:
        bias = (f"{'One tail' if tails == 1 else f'{tails} tails, one a latch'}, "
                f"{facts['tail_nominal'] * 1e3:g} mA nominal (an npn13G2, base VB, with an rppd emitter "
                f"resistor); the loads give {(facts['d_high'] - facts['d_low']) * 1e3:g} mV single-ended "
                f"swing at that current. VB comes from a mirror reference: {facts['tail_nominal'] * 1e3:g} mA "
                f"into a diode-connected npn13G2 Nx={facts['ref_nx']} over the same rppd (the benches' "
                "stand-in for the bias cell C5, not built yet). Power at each corner: the table.")
    corner_text = "; ".join(f"{n}: {c['hbt']}, {c['res']}, {c['cap']}, {c['temp']:g} C, VEE {c['vee']:g} V"
                            for n, c in corners.items())
    block = [bias, f"Figure corners (specification 2.2): {corner_text}.",
             f"Area: {w:.2f} x {h:.2f} um = {w * h:.0f} um2 (this run's layout), a slice for "
             "abutment in rows: GND and VEE rails on its edges, VB on a Metal3 track."]
    t(0.55, 0.845, "\n".join(textwrap.fill(b, 80) for b in block), linespacing=1.4)

    # the measured table, the report's rows cell for cell
    t(0.03, 0.675, "Measured table (specification 4), both figure corners", size=10, weight="bold")
    t(0.03, 0.65, textwrap.fill(
        "On the merged extracted netlist of this run's layout (klayout-pex 2.5D coupling capacitance "
        "and the resistor networks of the drawn metal); the rows of reports/" + cell + ".md, made by "
        "checks/report.py from the same signoff.json. What each bench drives, loads and samples: "
        "that report.", 180), size=7.5)
    xs = [0.03, 0.10] + [0.10 + 0.87 * k / (len(header) - 1) for k in range(1, len(header) - 1)]
    wide = len(header) > 7   # the gain cell's ten columns: a smaller type
    for x, head in zip(xs, header):
        t(x, 0.6, textwrap.fill(head, 16 if wide else 24), weight="bold", size=6.5 if wide else 8)
    for k, row in enumerate(rows):
        for x, cell_text in zip(xs, row):
            t(x, 0.55 - 0.03 * k, cell_text, size=6.5 if wide else 9)
    for yl in (0.607, 0.56, 0.49):
        fig.add_artist(plt.Line2D([0.03, 0.97], [yl, yl], lw=0.5, color="0.5"))

    # the layout
    gds = build / f"{cell}.gds"
    ax = fig.add_axes([0.03, 0.075, 0.46, 0.36])
    ax.imshow(mpimg.imread(io.BytesIO(render_layout(gds)), format="png"), interpolation="none")
    ax.set_axis_off()
    t(0.03, 0.45, "Layout", size=10, weight="bold")
    t(0.03, 0.06, textwrap.fill(f"build/{cell}/{cell}.gds of the run {run} as written ({w:.2f} x "
                                 f"{h:.2f} um), drawn by KLayout's Python module with the kit's "
                                 "layer colours (sg13g2.lyp), every hierarchy level.", 100), size=7)

    # the transient: the delay bench's (the gain cell: its function bench's PRBS response)
    gain = facts["kind"] == "gain"
    bench_name = "function" if gain else "delay"
    traces = ((("OUT", "v(qp)", "v(qn)"),) if gain else
              (("D", "v(dp)", "v(dn)"), ("CLK", "v(cp)", "v(cn)"), ("Q", "v(qp)", "v(qn)")))
    t(0.53, 0.45, f"Transient (the {bench_name} bench)", size=10, weight="bold")
    axes = [fig.add_axes([0.58, 0.285, 0.39, 0.13]), fig.add_axes([0.58, 0.115, 0.39, 0.13])]
    for ax, corner in zip(axes, ("typical", "slow")):
        raw = build / "benches" / bench_name / corner / f"{bench_name}.raw"
        data = sp.read_raw(raw)
        ps = [v * 1e12 for v in sp.vector(data, "time", raw)]
        keep = [i for i, v in enumerate(ps) if v <= 2000] if gain else range(len(ps))
        ps = [ps[i] for i in keep]
        for name, p, n in traces:
            mv = [(a - b) * 1e3 for a, b in zip(sp.vector(data, p, raw), sp.vector(data, n, raw))]
            mv = [mv[i] for i in keep]
            ax.plot(ps, mv, lw=0.9, label=f"{name}_P - {name}_N")
        c = corners[corner]   # not a line starting with the corner's name: that is the table's row
        ax.set_title(f"corner {corner}, {c['temp']:g} C, VEE {c['vee']:g} V", loc="left",
                     size=7, pad=2)
        ax.set_ylabel("mV")
        ax.grid(lw=0.3)
        ax.margins(x=0)
    axes[0].legend(loc="lower right", bbox_to_anchor=(1, 1), fontsize=6.5, ncol=3, frameon=False)
    axes[0].tick_params(labelbottom=False)
    axes[1].set_xlabel("time, ps")
    if gain:
        said = (f"build/{cell}/benches/function/typical/function.raw and slow/function.raw of the run "
                f"{run}: benches/function.py on the merged extracted netlist, PRBS-7 on IN at the test "
                "rate, the stated load; its first 2 ns.")
    else:
        said = (f"build/{cell}/benches/delay/typical/delay.raw and slow/delay.raw of the run {run}: "
                "benches/delay.py on the merged extracted netlist, the stated load, 10 ps input edges; "
                "its CLK->Q" + (" and D->Q" if cell == "cml_latch" else "") + " are the table's.")
    t(0.53, 0.05, textwrap.fill(said, 95), size=7)
    fig.savefig(out, format="pdf")
    plt.close(fig)
    return "\n".join(lines)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--cell", required=True)
    ap.add_argument("--build", required=True)
    ap.add_argument("--out", required=True)
    a = ap.parse_args(argv)
    out = pathlib.Path(a.out)
    tmp = out.with_name(out.name + ".part")
    try:
        table = write(a.cell, a.build, tmp)
        problems = check(tmp, table)
    except Exception as e:   # a page that cannot be made fails the step, naming why
        tmp.unlink(missing_ok=True)
        print(f"datasheet {a.cell}: could not make it: {type(e).__name__}: {e}", file=sys.stderr)
        return 2
    if problems:
        tmp.unlink()
        print(f"datasheet {a.cell}: read back, it does not hold the report's table: "
              + "; ".join(problems), file=sys.stderr)
        return 1
    os.replace(tmp, out)
    print(f"datasheet {a.cell}: {out}, one page, the report's measured table")
    return 0


if __name__ == "__main__":
    sys.exit(main())
