"""OpenSTA on both Liberty files (specification 6.2, 6.3).

python3 -m liberty.sta --liberty lib --out build/liberty/sta
Writes D/block.sdc from spec.yaml's 6.3 block constraints (clock, I/O
delays, derates, limits) in the Liberty files' units (ps, fF), and D/run.tcl,
which reads agil_typical.lib and agil_slow.lib as the corners of the same
names with the corner-RC pair of each (spec.yaml 6.3; the netlist is not
routed, so no parasitics are read: the wires are ideal), links
liberty/block.v, reads the SDC and reports every corner's setup and hold
paths and the limit checks; then runs `sta` (OpenSTA) on it. 6.3 gives no
input transition: every input port, and the ideal clock, get the
transition at which setup and hold are characterised (the Liberty's
constraint_template). Passes when sta exits 0, prints no warning or error
and reports a path with its slack for every corner and path type (max and
min). The worst slack of each and any limit violator are the netlist's
timing, not a check of the views: they are written to D/sta.json
("slacks", "violators") beside the verdict.
"""
import argparse
import json
import pathlib
import re
import subprocess
import sys

from readers import kit, liberty, spec

ROOT = pathlib.Path(__file__).resolve().parent.parent
NETLIST = ROOT / "liberty" / "block.v"
TOP = "agil_sta_block"
PS, FF = 1e12, 1e15


def constraints(path=None):
    return spec.section("6 views and block", path)["6.3 block"]


def corners_with_liberty(folder):
    """The 6.3 corner-RC pairs whose corner has a Liberty file in folder."""
    pairs = constraints()["corner_rc_pairs"]
    return {c: rc for c, rc in pairs.items() if (pathlib.Path(folder) / f"agil_{c}.lib").is_file()}


def sdc(input_transition_ps, path=None):
    b = constraints(path)
    clk, io, der, lim = b["clock"], b["io_delay"], b["derates"], b["limits"]
    return "\n".join([
        "# Written by liberty/sta.py from spec.yaml \"6 views and block\" 6.3; units ps and fF",
        f"create_clock -name {clk['name']} -period {clk['period'] * PS:g} [get_ports clk_p]",
        f"set_clock_uncertainty {clk['uncertainty'] * PS:g} [get_clocks {clk['name']}]",
        f"set_input_delay {io['input'] * PS:g} -clock {clk['name']} [get_ports {{d_p d_n}}]",
        f"set_output_delay {io['output'] * PS:g} -clock {clk['name']} [get_ports {{q_p q_n}}]",
        f"set_timing_derate -early {der['early']:g}",
        f"set_timing_derate -late {der['late']:g}",
        f"set_max_transition {lim['max_transition'] * PS:g} [current_design]",
        f"set_max_capacitance {lim['max_capacitance'] * FF:g} [current_design]",
        f"set_max_fanout {lim['max_fanout']:g} [current_design]",
        "# not in 6.3: the transition at which setup and hold are characterised",
        f"set_input_transition {input_transition_ps:g} [all_inputs]",
        f"set_clock_transition {input_transition_ps:g} [get_clocks {clk['name']}]",
        ""])


def script(folder, pairs, sdc_path):
    names = list(pairs)
    lines = [f"define_corners {' '.join(names)}"]
    for c in names:
        lines += [f"read_liberty -corner {c} {pathlib.Path(folder).resolve() / f'agil_{c}.lib'}",
                  f"set agil_rc({c}) {pairs[c]}"]
    lines += [f"read_verilog {NETLIST}", f"link_design {TOP}", f"read_sdc {sdc_path}"]
    for c in names:
        lines += [f'puts "AGIL corner {c} rc $agil_rc({c})"',
                  *[f'puts "AGIL report {c} {t}"\nreport_checks -corner {c} -path_delay {t} -digits 4 '
                    f"-fields {{slew cap}} -group_path_count 100" for t in ("max", "min")]]
    lines += ['puts "AGIL limits"', "report_check_types -max_slew -max_capacitance -max_fanout -violators",
              'puts "AGIL end"', "exit", ""]
    return "\n".join(lines)


def judge(log, names, code):
    """(problems, worst slack {corner: {max|min: ps}}, limit violator lines)."""
    problems = []
    if code != 0:
        problems.append(f"sta exited {code}")
    for line in log.splitlines():
        if re.match(r"\s*(Warning|Error)\b", line):
            problems.append(f"sta: {line.strip()}")
    if "AGIL end" not in log:
        problems.append("sta stopped before its last report")
    parts = re.split(r"^AGIL (report \S+ \S+|limits|end)$", log, flags=re.M)
    found = dict(zip(parts[1::2], parts[2::2]))
    slacks = {}
    for c in names:
        for t in ("max", "min"):
            body = found.get(f"report {c} {t}")
            got = [float(x) for x in re.findall(r"^\s*(-?[\d.]+)\s+slack \((?:MET|VIOLATED)\)", body or "", re.M)]
            if not got:
                problems.append(f"corner {c} {t}: no path reported with its slack")
                continue
            slacks.setdefault(c, {})[t] = min(got)
    violators = [l.strip() for l in found.get("limits", "").splitlines() if "VIOLATED" in l]
    return problems, slacks, violators


def run(lib_folder, out):
    out = pathlib.Path(out)
    out.mkdir(parents=True, exist_ok=True)
    pairs = corners_with_liberty(lib_folder)
    result = {"gate": "OpenSTA", "pairs": pairs, "problems": []}
    if not pairs:
        result["problems"].append(f"{lib_folder}: no Liberty file of a 6.3 corner")
    else:
        first = liberty.read(pathlib.Path(lib_folder) / f"agil_{next(iter(pairs))}.lib")
        tr = liberty.templates(first)["constraint_template"].values("index_1")[0][0]
        (out / "block.sdc").write_text(sdc(tr))
        (out / "run.tcl").write_text(script(lib_folder, pairs, (out / "block.sdc").resolve()))
        p = subprocess.run([kit.tool("sta"), "-no_init", "-no_splash", "-exit", str((out / "run.tcl").resolve())],
                           cwd=out, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        (out / "sta.log").write_text(p.stdout)
        problems, result["slacks_ps"], result["violators"] = judge(p.stdout, list(pairs), p.returncode)
        result["problems"] += problems
    missing = [c for c in constraints()["corner_rc_pairs"] if c not in pairs]
    result["notes"] = [f"corner {c} of 6.3 has no Liberty file (not a figure corner of 2.2)" for c in missing]
    result["verdict"] = "fail" if result["problems"] else "pass"
    (out / "sta.json").write_text(json.dumps(result, indent=1) + "\n")
    return result


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--liberty", default=str(ROOT / "lib"))
    ap.add_argument("--out", default=str(ROOT / "build" / "liberty" / "sta"))
    a = ap.parse_args(argv)
    try:
        r = run(a.liberty, a.out)
    except (liberty.LibertyError, kit.KitError, spec.SpecError) as e:
        print(f"OpenSTA: could not run: {e}")
        return 1
    print(f"OpenSTA: {r['verdict'].upper()}")
    for c, s in r.get("slacks_ps", {}).items():
        print(f"  corner {c}: worst setup slack {s.get('max')} ps, worst hold slack {s.get('min')} ps")
    for p in r["problems"] + r["notes"] + [f"limit violator: {v}" for v in r.get("violators", [])]:
        print(f"  {p}")
    return 0 if r["verdict"] == "pass" else 1


if __name__ == "__main__":
    sys.exit(main())
