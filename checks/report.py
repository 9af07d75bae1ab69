"""reports/<cell>.md: the measured table of a sign-off run, each figure with
the run (command and commit) that made it, and the bench it was made on."""
import pathlib
import subprocess

from readers import spec

ROOT = pathlib.Path(__file__).resolve().parent.parent


def run_id():
    """The commit the run was made from, marked when the tree differed
    (reports/ left out: the run itself rewrites the reports of the cells
    signed off before this one)."""
    def git(*args):
        p = subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True)
        return p.stdout.strip() if p.returncode == 0 else ""
    commit = git("rev-parse", "--short=12", "HEAD") or "no commit"
    dirty = git("status", "--porcelain", "--untracked-files=no", "--", ".", ":(exclude)reports")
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


def dff_statement(freq, toggle):
    """What the flip-flop's benches drove, loaded and sampled."""
    from benches import bench, delay, divider, stimulus
    c = bench.FACTS["cml_dff"]
    f = f"{freq / 1e9:g} GHz" if freq else "the stated test rate"
    return [
        "The bench (benches/bench.py, the same for every figure):", "",
        f"- Output load: {c['load']}.",
        f"- Inputs: ideal sources at the interface levels, D high {c['d_high']:g} V / low "
        f"{c['d_low']:g} V, CLK high {c['clk_high']:g} V / low {c['clk_low']:g} V; VB from the mirror "
        f"reference (an ideal {c['tail_nominal'] * 1e3:g} mA into a diode-connected npn13G2 Nx="
        f"{c['ref_nx']} over an rppd, the bench's stand-in for C5), shared by both tails.",
        f"- Function gate: PRBS-7 on D at {f}, linear 0-100 % edges of {stimulus.EDGE_FRACTION:g} of "
        f"the clock period; D shows bit k from {stimulus.DFF_D_PHASE:g} T after the rising edge at kT; "
        f"Q is sampled once a clock period, {stimulus.DFF_SAMPLE_PHASE:g} T after the rising edge of "
        f"period j, as the sign of v(Q_P) - v(Q_N); the sample of period j is bit j - "
        f"{stimulus.DFF_LATENCY}. The samples are compared with the Verilog model under Icarus on the "
        "same stimulus and with the bit-level C++ model (`agil dff-model`, model/ in the C++ tree, "
        "its own PRBS-7 of the specification's length and seed, latency one period).",
        f"- CLK->Q: {delay.EDGE * 1e12:g} ps edges, Q set low, then a rising and a falling output "
        "edge, each taken by a rising clock edge with D changed 25 ps before; delay between the 50 % "
        "crossings of the differential clock and output; both output edges are in the table.",
        f"- Maximum toggle rate as a divide-by-2: Q_N fed to D, the clock a differential sine whose "
        f"peaks are the CLK levels, starting low; a step passes when the output toggles every clock "
        f"period (sampled {divider.SAMPLE_PHASE:g} T after each rising crossing) over "
        f"{divider.COUNT_CYCLES} cycles after {divider.SETTLE_CYCLES} settling cycles, with at least "
        "the specification's least single-ended swing (4.1) on Q_P and Q_N in every output period; "
        f"a bisection of {toggle.get('steps', '-')} steps between {fmt(toggle.get('lo_hz'), 'GHz', 1e-9, 0)} "
        f"and {fmt(toggle.get('hi_hz'), 'GHz', 1e-9, 0)} (the upper end taken as failing).",
        "- Tail currents: each latch's tail HBT collector current (Q7M master, Q7S slave), with "
        "CLK high and D = QM = Q high and low; the value further from the nominal is judged.",
        "- Swing: Q_P, Q_N and the master's QM_P, QM_N (inner nets, read at Q2M's and Q1M's "
        "collectors), CLK high with D = QM = Q high and low.",
        "- Power: the cell's VEE pin current times abs(VEE), i.e. both tails and the substrate tie. "
        "It does not include the VB mirror reference (a C5 cell's share), the input sources or the "
        "load instance.",
    ]


def dff_table(s):
    """The flip-flop's measured table rows."""
    b = s.get("benches", {}) or {}
    swing = (b.get("swing") or {}).get("swing_v", {})
    tail = b.get("tail") or {}
    delays = (b.get("delay") or {}).get("delays_s") or {}
    figs = s.get("figures", []) or []
    toggle = {f["corner"]: f["value"] for f in figs if f["name"].startswith("maximum toggle rate")}
    try:
        corners = spec.section("2 corners")["figure_corners"]
    except spec.SpecError:
        corners = {}
    head = ["| corner | least swing Q / QM | tail Q7M / Q7S | power (VEE pin x abs(VEE)) | "
            "CLK->Q rise / fall | maximum toggle rate (divide-by-2) |", "|---|---|---|---|---|---|"]
    rows = []
    for corner in ("typical", "slow"):
        sw = swing.get(corner, {})
        least = lambda pre: min((v for k, v in sw.items() if k in (f"{pre}_P", f"{pre}_N")), default=None)
        tails = (tail.get("tails_a") or {}).get(corner) or {}
        worst = lambda t: max((tails.get(t) or {}).values(), default=None,
                              key=lambda v: abs(v - tail.get("nominal", 1e-3)))
        pin = list(((tail.get("vee_pin_a") or {}).get(corner) or {}).values())
        vee = (corners.get(corner) or {}).get("vee")
        power = None if not pin or vee is None else max(pin) * abs(vee)
        cq = (delays.get(corner) or {}).get("clk_to_q") or {}
        rows.append(f"| {corner} | {fmt(least('Q'), 'mV', 1e3, 1)} / {fmt(least('QM'), 'mV', 1e3, 1)} | "
                    f"{fmt(worst('Q7M'), 'mA', 1e3, 3)} / {fmt(worst('Q7S'), 'mA', 1e3, 3)} | "
                    f"{fmt(power, 'mW', 1e3, 2)} | {fmt(cq.get('rise'), 'ps', 1e12, 2)} / "
                    f"{fmt(cq.get('fall'), 'ps', 1e12, 2)} | {fmt(toggle.get(corner), 'GHz', 1e-9, 1)} |")
    return head + rows


def gain_table(s):
    """The gain cell's measured table rows (4.7): the gain bench's numbers
    and 4.7's formulas from them (checks/figures.gain_formulas)."""
    from checks import figures
    b = s.get("benches", {}) or {}
    swing = (b.get("swing") or {}).get("swing_v", {})
    per = (b.get("gain") or {}).get("corners") or {}
    head = ["| corner | least swing | I_B / I_E (quiescent point) | I_E/I_B | R_L / R_E as drawn | (R_L/R_E)*A_I | "
            "corrected formula | gain at 1 GHz | gain / corrected | 3 dB bandwidth |",
            "|---|---|---|---|---|---|---|---|---|---|"]
    rows = []
    for corner in ("typical", "slow"):
        c = per.get(corner) or {}
        f = figures.gain_formulas(c)
        sw = swing.get(corner) or {}
        g = figures.number(c.get("gain"))
        ratio = None if g is None or not f["a_v_corrected"] else g / f["a_v_corrected"]
        db = figures.number(c.get("gain_db"))
        rows.append(f"| {corner} | {fmt(min(sw.values()) if sw else None, 'mV', 1e3, 1)} | "
                    f"{fmt(figures.number(c.get('i_b')), 'mA', 1e3, 4)} / {fmt(figures.number(c.get('i_e')), 'mA', 1e3, 4)} | "
                    f"{fmt(None if f['a_i'] is None else f['a_i'] - 1, '', 1, 4)} | "
                    f"{fmt(f['r_l'], 'ohm', 1, 1)} / {fmt(f['r_e'], 'ohm', 1, 2)} | {fmt(f['a_v'], '', 1, 1)} | "
                    f"{fmt(f['a_v_corrected'], '', 1, 3)} | {fmt(g, '', 1, 3)} ({fmt(db, 'dB', 1, 2)}) | "
                    f"{fmt(ratio, '', 1, 3)} | {fmt(figures.number(c.get('bw_hz')), 'GHz', 1e-9, 1)} |")
    return head + rows


def gain_statement(s):
    """What the gain cell's benches drove, loaded and measured."""
    from benches import bench, gain, stimulus
    c = bench.FACTS["gilbert_gain"]
    b = s.get("benches", {}) or {}
    freq = (b.get("function") or {}).get("freq")
    per = (b.get("gain") or {}).get("corners") or {}
    ie = {k: (per.get(k) or {}).get("ie_inputs") for k in per}
    rem = {k: (per.get(k) or {}).get("re_model") for k in per}
    f = f"{freq / 1e9:g} Gb/s" if freq else "the stated test rate"
    return [
        "The bench (benches/bench.py, the same for every figure):", "",
        f"- Output load: {c['load']}.",
        f"- Inputs: ideal sources at the interface levels, IN high {c['in_high']:g} V / low "
        f"{c['in_low']:g} V; VB from the mirror reference (an ideal {c['ref_current'] * 1e3:g} mA into "
        f"a diode-connected npn13G2 Nx={c['ref_nx']} over an rppd w=1u l=0.5u, the bench's stand-in "
        "for C5); each tail is a half-size replica of it (Nx=1 over an rppd w=0.5u l=0.5u).",
        f"- Function gate: PRBS-7 NRZ on IN at {f}, linear 0-100 % edges of {stimulus.EDGE_FRACTION:g} "
        f"of the bit; one sample a bit, {stimulus.GAIN_SAMPLE_PHASE:g} T after the bit starts, as the sign "
        "of v(OUT_P) - v(OUT_N), compared with the Verilog model (a buffer on the sign of the input) "
        "under Icarus on the same stimulus.",
        "- Swing: OUT_P and OUT_N, DC levels with IN high and with IN low (the stage switched fully).",
        "- Tail currents I_B (Q7, the outer pair's tail) and I_E (Q8, the inner pair's): each tail "
        "HBT's collector current, with IN high and low; the value further from the 0.5 mA nominal is "
        "judged.",
        f"- Gain (benches/gain.py): the quiescent point, both inputs at {(c['in_high'] + c['in_low']) / 2:g} V; "
        f"an AC analysis {gain.F_START / 1e6:g} MHz to {gain.F_STOP / 1e12:g} THz, {gain.PER_DECADE} points a "
        "decade, inputs +-0.5 V in antiphase: gain = |v(OUT_P) - v(OUT_N)| over the 1 V differential "
        "input at 1 GHz; 3 dB bandwidth: the first frequency above 1 GHz where the gain falls to the "
        "1 GHz gain / sqrt(2), interpolated on log f. I_E = I_B from the same quiescent point.",
        "- 4.7's formulas, from the same run: A_I = 1 + I_E/I_B; R_L and R_E as the extracted "
        "netlist draws them (their w and l from the layout's LVS extraction, each resistor simulated "
        "alone at the corner, 1 mV across it; the means of RL1/RL2 and of RE1/RE2); A_v = "
        "(R_L/R_E)*A_I (Eq. 3 of the paper); the corrected formula with R_E + V_T/I_E + the model's "
        "emitter resistance in place of R_E, I_E there being the DC emitter current of each "
        "degenerated outer-pair HBT (Q1, Q2; V_T/I_E its dynamic emitter resistance), V_T = kT/q at the "
        "corner's temperature, the model's emitter resistance the npn13G2 model's re at Nx=1 for the "
        "corner's section and temperature (readers/kit.py, read from the kit's model files): "
        + "; ".join(f"{k}: I_E {', '.join(f'{v * 1e3:.4f} mA' for v in (ie[k] or {}).values())}, "
                    f"re {', '.join(f'{v:.2f} ohm' for v in (rem[k] or {}).values())}"
                    for k in ("typical", "slow") if k in per) + ".",
        "- The specification's I_E of 4.7 reads also as the inner pair's bias current (its 'I_E = "
        "I_B'); V_T over that current (twice the HBT's emitter current here) would be half the HBT's "
        "dynamic emitter resistance. The corrected formula above takes the HBT's own emitter "
        "current.",
    ]


def beside_gain(s):
    w, h = area(s)
    return ["", "Beside the source comparator:", "",
            f"- area {w:.2f} x {h:.2f} um = {w * h:.0f} um2 (this run's layout).",
            "- the source comparator (Ryman et al., 'A SiGe 8-Channel Comparator for Application in "
            "a Synthetic Aperture Radiometer', Sec. II, Eqs. 1-3) sets A_I = 1 + I_E/I_B with equal "
            "inner and outer currents (A_I = 2) and A_v = (R_L/R_E)*A_I; its Sec. III.A gives the "
            "simulated response of its whole input chain (two gain stages), 42 dB and 3.3 GHz at "
            "VEE -3.3 V, 33 dB and 2.1 GHz at -2.5 V (typical corner, RC-extracted); it gives no "
            "figure for one stage alone."]


def centroid_lines(s):
    r = (s.get("results", {}) or {}).get("common centroid") or {}
    if not r:
        return []
    lines = ["", "Common-centroid groups on the drawn GDS (checks/centroid.py: emitter-window "
             "centres of each group's devices):", ""]
    for g in r.get("groups") or []:
        cen = "; ".join(f"{L} ({c[0] / 1000:.4f}, {c[1] / 1000:.4f}) um" for L, c in g["centroids_nm"].items())
        lines.append(f"- {g['name']} {g['pattern']}: {cen}; {g['distance_nm']:.1f} nm apart, "
                     f"tolerance {g['tol_nm']} nm")
    return lines


HEADER = ["Run: `{run}`, on the merged netlist of the generated layout: klayout-pex 2.5D",
          "coupling capacitance and the resistor networks of the drawn metal (checks/rnet.py).",
          "Written by checks/signoff.py; every number below is from that run.", ""]
KIT_DFF = ("The kit's sg13g2_dfrbp_1 flip-flop is 13.92 x 3.78 um = 52.6 um2 with CLK->Q "
           "0.287/0.262 ns and 0.077 pJ internal energy a transition (its typical Liberty at "
           "1.2 V, as the kit notes give it)")
PAPER = ("- the source comparator (Ryman et al., \"A SiGe 8-Channel Comparator for Application "
         "in a Synthetic Aperture Radiometer\", Sec. III.B, Table I) drew 48 mW a channel at "
         "4.5 GS/s (VEE -3.3 V) and 17 mW at 1 GS/s (VEE -2.5 V), output drivers included; "
         "the paper gives no figure for its latch or flip-flop alone.")


def latch_table(s):
    b = s.get("benches", {}) or {}
    judged = s.get("judged", {}) or {}
    swing = (b.get("swing") or {}).get("swing_v", {})
    delays = judged.get("largest_delays", {}) or {}
    figs = s.get("figures", []) or []
    tail = {f["corner"]: f["value"] for f in figs if f["name"] == "tail current"}
    toggle = {f["corner"]: f["value"] for f in figs if f["name"] == "maximum toggle rate"}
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
    return ["| corner | least single-ended swing | tail current | power (tail x abs(VEE)) | "
            "CLK->Q (largest edge) | D->Q (largest edge) | maximum toggle rate |",
            "|---|---|---|---|---|---|---|"] + ["| " + " | ".join(r) + " |" for r in rows]


def area(s):
    if not s.get("size_nm"):
        return None
    w, h = (v / 1000 for v in s["size_nm"])
    return w, h


def beside_latch(s):
    w, h = area(s)
    return ["", "Beside the kit's cells and the source comparator:", "",
            f"- area {w:.2f} x {h:.2f} um = {w * h:.0f} um2 (this run's layout). {KIT_DFF}; the "
            "master-slave flip-flop of two of these latches is cml_dff (reports/cml_dff.md).", PAPER]


def beside_dff(s, latch_summary):
    """The flip-flop beside the latch (its last sign-off in this build) and the kit's flip-flop."""
    w, h = area(s)
    b = s.get("benches", {}) or {}
    freq = (b.get("function") or {}).get("freq")
    pin = list((((b.get("tail") or {}).get("vee_pin_a") or {}).get("typical") or {}).values())
    try:
        vee = spec.section("2 corners")["figure_corners"]["typical"]["vee"]
    except (spec.SpecError, KeyError):
        vee = None
    power = max(pin) * abs(vee) if pin and vee is not None else None
    cq = ((b.get("delay") or {}).get("delays_s") or {}).get("typical", {}).get("clk_to_q") or {}
    out = ["", "Beside the latch, the kit's cells and the source comparator (typical corner):", "",
           f"- this cell: area {w:.2f} x {h:.2f} um = {w * h:.0f} um2 (this run's layout); CLK->Q "
           f"{fmt(cq.get('rise'), 'ps', 1e12, 2)} / {fmt(cq.get('fall'), 'ps', 1e12, 2)} (rise / fall); "
           f"power {fmt(power, 'mW', 1e3, 2)}, i.e. "
           f"{fmt(None if power is None or not freq else power / freq, 'pJ', 1e12, 3)} a clock cycle at "
           f"{fmt(freq, 'GHz', 1e-9, 0)} (a CML cell draws its tail current whatever it does, so its "
           "energy a transition is its power over the rate)."]
    if latch_summary:
        la = area(latch_summary)
        ld = ((latch_summary.get("judged") or {}).get("largest_delays") or {}).get("typical", {})
        li = [f["value"] for f in latch_summary.get("figures", []) if f["name"] == "tail current"
              and f.get("corner") == "typical"]
        lp = li[0] * abs(vee) if li and li[0] is not None and vee is not None else None
        out.append(f"- the latch cml_latch ({latch_summary.get('run', 'unknown run')}): area "
                   f"{la[0]:.2f} x {la[1]:.2f} um = {la[0] * la[1]:.0f} um2; CLK->Q "
                   f"{fmt(ld.get('clk_to_q'), 'ps', 1e12, 2)} (largest edge); power "
                   f"{fmt(lp, 'mW', 1e3, 2)}." if la else "- the latch: no area in its sign-off")
    else:
        out.append("- the latch: no sign-off of cml_latch in this build to set beside it")
    out += [f"- {KIT_DFF[0].lower()}{KIT_DFF[1:]}; it is a static CMOS cell at 1.2 V whose energy goes with its transitions, "
            "this a current-steering cell whose power does not.", PAPER]
    return out


def common(s):
    """DC proof, gates, figures and pairs: the same for every cell."""
    b = s.get("benches", {}) or {}
    dc = b.get("dcproof") or {}
    figs = s.get("figures", []) or []
    lines = []
    vmax, vmin = dict(dc.get("vce_max") or {}), dict(dc.get("vce_min_conducting") or {})
    names = ((s.get("results", {}) or {}).get("extraction") or {}).get("names", {})
    for v in (vmax, vmin):
        if v.get("device") in names:   # extracted X$n -> the schematic's name
            v["device"] = f"{names[v['device']]} ({v['device']} extracted)"
    states = dc.get("states") or []
    lines += ["", f"DC proof over the six points of specification 2.3 and every logic state "
                  f"({len(states)} states):"]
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
    return lines


def pairs(s):
    lines = []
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
    return lines


# The cells' size when every route was 200 nm with single vias (the run of
# commit b7b1edd, before wires were sized for their current), in um.
BEFORE_SIZING = {"cml_latch": (30.0, 21.0), "cml_dff": (60.0, 21.0)}


def em(cell, s):
    """Electromigration (5.7): the worst ratio and where, and the cell's size
    before and after the wires were sized."""
    r = (s.get("results", {}) or {}).get("electromigration") or {}
    w = r.get("worst") or {}
    lines = ["", "Electromigration (specification 5.7, checks/em.py on the drawn GDS, currents of the "
             "DC operating points at the six proof points and every logic state):", ""]
    if w.get("ratio") is not None:
        lines.append(f"- worst ratio of current to limit {w['ratio']:.3f}: net {w.get('net')}, "
                     f"{w.get('layer')} {w.get('kind', '')} at ({', '.join(str(c) for c in w.get('where') or [])}) um, "
                     f"{w['current'] * 1e3:.4g} mA against {w['limit'] * 1e3:.4g} mA; "
                     f"{len(r.get('items') or [])} items judged")
    else:
        lines.append("- no electromigration result in this run")
    for name, a in sorted((s.get("results", {}) or {}).items()):   # 5.7: every array's worst ratio too
        if name.startswith("EM array "):
            w = (a or {}).get("worst") or {}
            if w.get("ratio") is None:
                lines.append(f"- {name}: no result in this run")
                continue
            lines.append(f"- {name} (its rails, straps by the row rule): worst ratio {w['ratio']:.3f}, "
                         f"rail {w.get('net')}, {w['current'] * 1e3:.4g} mA against "
                         f"{w['limit'] * 1e3:.4g} mA ({w.get('what')}); {a.get('verdict')}")
    before, after = BEFORE_SIZING.get(cell), area(s)
    if before and after:
        lines.append(f"- cell size with every route 200 nm and single vias (commit b7b1edd): "
                     f"{before[0]:.2f} x {before[1]:.2f} um; with wires and vias sized for their "
                     f"current (this run): {after[0]:.2f} x {after[1]:.2f} um")
    return lines


def wires(s):
    """Each net's largest resistance from its anchor (its pin, else its first
    terminal) to a port, and every figure with and without wire resistance."""
    pex = (s.get("results", {}) or {}).get("extraction") or {}
    nets = pex.get("networks") or {}
    lines = ["", "Wire resistance (checks/rnet.py: KLayout's pex module on Metal1-3 and Via1-2, "
             "sheet and via resistances of the process specification's 2.13 and 2.14, "
             "tech/wire_resistance.yaml), each net's largest resistance from its pin (or, "
             "without one, its first terminal) to a port:", ""]
    if not nets:
        lines.append("- no networks in this run")
    for net, n in nets.items():
        lines.append(f"- {net}: {n['ohms']:.2f} ohm, {n['anchor']} to {n['furthest']} "
                     f"({n['resistors']} resistor{'' if n['resistors'] == 1 else 's'})")
    with_c = {(f["name"], f.get("corner")): f.get("value") for f in s.get("figures_c", []) or []}
    lines += ["", "Each figure with wire resistance (judged) and on the capacitance-only netlist "
              "(the same benches, not judged):", "",
              "| figure | corner | with wire resistance | capacitance only | change |",
              "|---|---|---|---|---|"]
    for f in s.get("figures", []) or []:
        v, c = f.get("value"), with_c.get((f["name"], f.get("corner")))
        change = "-" if v is None or not c else f"{(v - c) / c * 100:+.1f} %"
        lines.append(f"| {f['name']} | {f.get('corner')} | {'-' if v is None else f'{v:.4g}'} "
                     f"{f.get('unit', '')} | {'-' if c is None else f'{c:.4g}'} {f.get('unit', '')} "
                     f"| {change} |")
    return lines


def write(cell, s, path, latch_summary=None):
    """reports/<cell>.md from a sign-off summary s. The flip-flop's report sets
    it beside the latch (latch_summary: the latch's signoff.json)."""
    b = s.get("benches", {}) or {}
    lines = [f"# {cell}: measured table", ""] + [l.format(run=s["run"]) for l in HEADER]
    if cell == "cml_dff":
        lines += dff_table(s) + [""] + dff_statement((b.get("function") or {}).get("freq"),
                                                     b.get("toggle") or {})
    elif cell == "gilbert_gain":
        lines += gain_table(s) + [""] + gain_statement(s)
    else:
        lines += latch_table(s) + [""] + bench_statement((b.get("function") or {}).get("freq"))
    lines += common(s) + wires(s) + em(cell, s)
    if area(s):
        lines += (beside_dff(s, latch_summary) if cell == "cml_dff" else
                  beside_gain(s) if cell == "gilbert_gain" else beside_latch(s))
    lines += centroid_lines(s) + pairs(s)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
