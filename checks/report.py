"""reports/<cell>.md: the measured table of a sign-off run, each figure with
the run (command and commit) that made it, and the bench it was made on."""
import pathlib
import subprocess

from readers import spec

ROOT = pathlib.Path(__file__).resolve().parent.parent


def run_id():
    """The commit the run was made from, marked when the tree differed."""
    def git(*args):
        p = subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True)
        return p.stdout.strip() if p.returncode == 0 else ""
    commit = git("rev-parse", "--short=12", "HEAD") or "no commit"
    dirty = git("status", "--porcelain", "--untracked-files=no")
    return f"make (commit {commit}{' with uncommitted changes' if dirty else ''})"


def fmt(v, unit, scale, digits):
    return "-" if v is None else f"{v * scale:.{digits}f} {unit}"


def bench_statement(freq):
    """What the benches drove, loaded and sampled (from their own constants;
    imported here so that a bench that cannot load fails the report, not the
    sign-off's own start)."""
    from benches import bench, delay, stimulus
    c = bench.CELL
    early, late = stimulus.SAMPLE_PHASES
    f = f"{freq / 1e9:g} GHz" if freq else "the stated test rate"
    return [
        "The bench (benches/bench.py, the same for every figure):", "",
        f"- Output load: {bench.LOAD}.",
        f"- Inputs: ideal sources at the interface levels, D high {c['d_high']:g} V / low "
        f"{c['d_low']:g} V, CLK high {c['clk_high']:g} V / low {c['clk_low']:g} V; VB from the mirror "
        f"reference (an ideal {c['tail_nominal'] * 1e3:g} mA into a diode-connected npn13G2 Nx="
        f"{c['ref_nx']} over an rppd, the bench's stand-in for C5).",
        f"- Input edges: function and toggle benches, linear 0-100 % edges of "
        f"{stimulus.EDGE_FRACTION:g} of the clock period"
        f"{f' ({stimulus.EDGE_FRACTION / freq * 1e12:g} ps at {f})' if freq else ''}; delay bench, "
        f"{delay.EDGE * 1e12:g} ps edges, delays between the 50 % crossings of the differential "
        "input and output; swing, tail and DC proof, DC levels.",
        f"- Function gate and toggle rate: PRBS-7 on D, clock high from 0 and rising at T + kT for "
        f"bit k; each bit is sampled twice, {early:g} T after its clock rise (transparent: Q = bit k) "
        f"and {late:g} T after it (holding bit k while D already shows bit k+1), as the sign of "
        "v(Q_P) - v(Q_N) interpolated on the transient, and compared with the Verilog model under "
        f"Icarus on the same stimulus. The function gate runs at {f}; the toggle rate is the "
        "highest clock frequency at which every sample still equals the model, by a bisection "
        "with a fixed number of steps and the same sampling.",
        f"- Tail current: {bench.TAIL_DEFINITION}, the latch transparent with D high and low; "
        "the value further from the nominal is judged.",
        "- Power: the tail current times abs(VEE), i.e. everything the cell draws from VEE (tail "
        "and substrate tie). It does not include the VB mirror reference (a C5 cell's share), the "
        "input sources or the load instance.",
    ]


def write(cell, s, path):
    b = s.get("benches", {}) or {}
    judged = s.get("judged", {}) or {}
    swing = (b.get("swing") or {}).get("swing_v", {})
    delays = judged.get("largest_delays", {}) or {}
    figs = s.get("figures", []) or []
    tail = {f["corner"]: f["value"] for f in figs if f["name"] == "tail current"}
    toggle = {f["corner"]: f["value"] for f in figs if f["name"] == "maximum toggle rate"}
    dc = b.get("dcproof") or {}
    try:
        corners = spec.section("2 corners")["figure_corners"]
    except spec.SpecError:
        corners = {}
    rows = []
    for corner in ("typical", "slow"):
        sw = swing.get(corner, {})
        least = min(sw.values()) if sw else None
        i = tail.get(corner)
        vee = (corners.get(corner) or {}).get("vee")
        power = None if i is None or vee is None else i * abs(vee)
        rows.append([corner, fmt(least, "mV", 1e3, 1), fmt(i, "mA", 1e3, 3),
                     fmt(power, "mW", 1e3, 2),
                     fmt(delays.get(corner, {}).get("clk_to_q"), "ps", 1e12, 2),
                     fmt(delays.get(corner, {}).get("d_to_q"), "ps", 1e12, 2),
                     fmt(toggle.get(corner), "GHz", 1e-9, 1)])
    lines = [f"# {cell}: measured table", "",
             f"Run: `{s['run']}`, on the klayout-pex 2.5D netlist (coupling capacitance, no wire",
             "resistance) of the generated layout. Written by checks/signoff.py; every number",
             "below is from that run.", "",
             "| corner | least single-ended swing | tail current | power (tail x abs(VEE)) | CLK->Q (largest edge) | D->Q (largest edge) | maximum toggle rate |",
             "|---|---|---|---|---|---|---|"]
    lines += ["| " + " | ".join(r) + " |" for r in rows]
    lines += [""] + bench_statement((b.get("function") or {}).get("freq"))
    vmax, vmin = dict(dc.get("vce_max") or {}), dict(dc.get("vce_min_conducting") or {})
    names = ((s.get("results", {}) or {}).get("extraction") or {}).get("names", {})
    for v in (vmax, vmin):
        if v.get("device") in names:   # extracted X$n -> the schematic's name
            v["device"] = f"{names[v['device']]} ({v['device']} extracted)"
    lines += ["", "DC proof over the six points of specification 2.3 and every logic state:"]
    if vmax:
        lines.append(f"- largest V_CE {vmax['value']:.3f} V: {vmax['device']}, {vmax['point']}, {vmax['state']}")
    if vmin:
        lines.append(f"- least V_CE of a conducting HBT {vmin['value']:.3f} V: {vmin['device']} "
                     f"at {vmin['ic'] * 1e3:.2f} mA, {vmin['point']}, {vmin['state']}")
    if not (vmax and vmin):
        lines.append("- no DC proof result in this run")
    gates = s.get("gates", [])
    lines += ["", "Gates:", ""]
    lines += [f"- {g.get('name')}: {g.get('verdict')}{(' — ' + g['reason']) if g.get('reason') else ''}"
              for g in gates]
    not_run = [g.get("name") for g in gates
               if str(g.get("reason", "")).startswith(("could not run", "missing from the results"))]
    if not_run:
        lines += ["", f"Gates that could not run in this run: {', '.join(not_run)}."]
    lines += ["", "Figures judged against the specification:", ""]
    for f in figs:
        v = f.get("value")
        lines.append(f"- {f['name']} ({f.get('corner')}): {'-' if v is None else f'{v:.4g}'} "
                     f"{f.get('unit', '')}, limit {f.get('limit')}: {f.get('verdict')}"
                     f"{(' (' + f['note'] + ')') if f.get('note') else ''}")
    if s.get("size_nm"):
        w, h = (v / 1000 for v in s["size_nm"])
        lines += ["", "Beside the kit's cells and the source comparator:", "",
                  f"- area {w:.2f} x {h:.2f} um = {w * h:.0f} um2 (this run's layout). The kit's "
                  "sg13g2_dfrbp_1 flip-flop is 13.92 x 3.78 um = 52.6 um2 with CLK->Q 0.287/0.262 ns "
                  "and 0.077 pJ a transition (its typical Liberty at 1.2 V, as the kit notes give it); "
                  f"two of these latches, a master-slave flip-flop (C3, not built yet), would take "
                  f"{2 * w * h:.0f} um2 and twice the power in the table.",
                  "- the source comparator (Ryman et al., \"A SiGe 8-Channel Comparator for Application "
                  "in a Synthetic Aperture Radiometer\", Sec. III.B, Table I) drew 48 mW a channel at "
                  "4.5 GS/s (VEE -3.3 V) and 17 mW at 1 GS/s (VEE -2.5 V), output drivers included; "
                  "the paper gives no figure for its latch alone."]
    drawn = ((s.get("results", {}) or {}).get("match (drawn)") or {}).get("pairs") or []
    if drawn:
        lines += ["", "Differential pairs, leg lengths measured by KLayout on the drawn GDS "
                  "(checks/match.py):", ""]
        lines += [f"- {p['p']}/{p['n']}: {p['len_p']} / {p['len_n']} nm, mismatch {p['mismatch']} nm, "
                  f"tolerance {p['tol']} nm" for p in drawn]
    if s.get("pairs"):
        lines += ["", "The router's own match check (match.txt, second witness):", ""]
        lines += [f"- {p['p']}/{p['n']}: {p['len_p']} / {p['len_n']} nm, mismatch {p['mismatch']} nm, "
                  f"tolerance {p['tol']} nm" for p in s["pairs"]]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
