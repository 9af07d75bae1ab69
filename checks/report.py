"""reports/<cell>.md: the measured table of a sign-off run, each figure with
the run (command and commit) that made it."""
import pathlib
import subprocess

from checks import spec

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


def write(cell, s, path):
    b = s.get("benches", {})

    def data(mod):
        return b.get(mod) or {}

    swing = data("benches.swing").get("swing_v", {})
    delays = data("benches.delay").get("largest_s", {})
    tail = {f["corner"]: f["value"] for f in data("benches.tail").get("figures", [])}
    toggle = {f["corner"]: f["value"] for f in data("benches.toggle").get("figures", [])}
    dc = data("checks.dcproof")
    corners = spec.section("2 corners")["figure_corners"]
    rows = []
    for corner in ("typical", "slow"):
        sw = swing.get(corner, {})
        least = min(sw.values()) if sw else None
        i = tail.get(corner)
        power = None if i is None else i * abs(corners[corner]["vee"])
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
    vmax, vmin = dict(dc.get("vce_max") or {}), dict(dc.get("vce_min_conducting") or {})
    names = (s.get("results", {}).get("extraction") or {}).get("names", {})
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
    lines += ["", "Gates:", ""]
    lines += [f"- {g['name']}: {g['verdict']}{(' — ' + g['reason']) if g.get('reason') else ''}"
              for g in s["gates"]]
    lines += ["", "Figures judged against the specification:", ""]
    for f in s["figures"]:
        lines.append(f"- {f['name']} ({f.get('corner')}): {f.get('value'):.4g} {f.get('unit', '')}, "
                     f"limit {f.get('limit')}: {f.get('verdict')}")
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
    if s.get("pairs"):
        lines += ["", "Routed differential pairs (match check on the routed geometry):", ""]
        lines += [f"- {p['p']}/{p['n']}: {p['len_p']} / {p['len_n']} nm, mismatch {p['mismatch']} nm, "
                  f"tolerance {p['tol']} nm" for p in s["pairs"]]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
