"""Extraction gate: klayout-pex 2.5D on the cell's GDS; the extracted netlist
keeps every schematic device (model and parameters) and every port.

python3 -m checks.pex --gds G --schematic S --cell C --layout L --footprints F --out-dir D
Writes D/<cell>.pex.spice (klayout-pex's, capacitance only), D/<cell>.rnet.txt
(the resistor networks of the drawn metal, checks/rnet.py), D/<cell>.rc.spice
(the two merged: the netlist the benches judge) and D/pex.json; exits 1 on a
miss, naming the net where a network is at fault.
klayout-pex runs the kit's LVS first; its verdict is read from its log.
It runs with one thread, its own TMPDIR, a watchdog from the GDS's shape
count, and once more after a hang or a crash (checks/kitrun.py).
klayout-pex's RC modes stop on npn13G2 cells (the kit notes), so its
netlist carries coupling capacitances only; the wire resistance comes from
KLayout's own pex module (checks/rnet.py) and is merged in.
"""
import argparse
import collections
import json
import os
import pathlib
import shutil
import sys

from checks import gate, kitrun, lvs, pins, rnet
from checks.gdsnets import GdsError
from readers import netlist
from readers.kit import KitError, pdk_root

ROOT = pathlib.Path(__file__).resolve().parent.parent
KPEX_VERSION = "0.6.12"
# The kit ships one parasitic technology; every figure corner uses this
# extraction (specification 2.4; tests/test_pex.py holds it to spec.yaml).
RC_TECHNOLOGY = "typical_rc"


KPEX = ROOT / "build" / "kpex-venv" / "bin" / "kpex"   # `make setup` installs it


def kpex_exe():
    exe = str(KPEX)
    if not os.access(exe, os.X_OK):
        raise KitError(f"{exe}: klayout-pex is not installed (.ci/run installs it)")
    return exe


def compare(schematic, extracted):
    """Problems found between the hand schematic and the extracted subckt.
    Devices are compared on the parameters the schematic gives (klayout-pex
    adds others, such as rppd's ps=0)."""
    problems = []
    names = {k for d in schematic.devices for k, _ in d.key()[1]}
    want = collections.Counter(d.key() for d in schematic.devices)
    got = collections.Counter(d.key(names) for d in extracted.devices)
    for key in sorted(set(want) | set(got), key=str):
        if want[key] != got[key]:
            problems.append(f"device {key[0]} {dict(key[1])}: schematic {want[key]}, extracted {got[key]}")
    missing = [p for p in schematic.ports if p not in extracted.ports]
    if missing:
        problems.append(f"ports missing from the extracted netlist: {' '.join(missing)}")
    return problems


def lvs_matched(log_text):
    """kpex's own LVS matched: its log says so and never says otherwise."""
    return "Congratulations! Netlists match." in log_text and "don't match" not in log_text


def device_names(lvsdb, schematic):
    """{extracted device X$n: the schematic's name}, from kpex's LVS database."""
    return {"X" + k: v for k, v in lvs.device_map(lvsdb, schematic).items()}


def wires(result, gds, schematic, cell, layout, footprints, out_dir):
    """Wire resistance (checks/rnet.py): the networks of the drawn metal,
    written and read back, merged into klayout-pex's netlist. result gets
    the merged netlist (the one the benches judge), each net's largest
    resistance from its anchor (pin, else first terminal) to a port, or the
    problems, each naming its net."""
    nws, problems = rnet.networks(gds, cell, schematic, layout, footprints)
    result["problems"] += problems
    if problems:
        return
    path = out_dir / f"{cell}.rnet.txt"
    rnet.write_networks(nws, path)
    nws = rnet.read_networks(path)
    merged = out_dir / f"{cell}.rc.spice"
    result["resistors"] = rnet.merge(result["netlist_c"], cell, result["names"], schematic, nws, merged)
    result["networks"] = {}
    for net, nw in nws.items():
        port, ohms = nw.largest_from_anchor()
        result["networks"][net] = {"anchor": nw.anchor, "furthest": port, "ohms": round(ohms, 4),
                                   "resistors": len(nw.elements)}
    result["netlist"] = str(merged)


def run(gds, schematic_path, cell, out_dir, layout, footprints):
    out_dir = pathlib.Path(out_dir)
    result = {"gate": "extraction", "cell": cell, "tool": f"klayout-pex {KPEX_VERSION} --2.5D",
              "rc": RC_TECHNOLOGY,
              "verdict": "fail", "problems": [], "notes": []}
    try:
        if not pathlib.Path(gds).is_file():
            raise KitError(f"{gds}: no GDS")
        schematic = netlist.one(schematic_path, cell)
        exe = kpex_exe()
        work = out_dir / "kpex"
        for old in out_dir.glob("kpex.*[0-9].out"):
            old.unlink()   # an earlier run's hang or crash record
        env = dict(os.environ, PDK_ROOT=str(pdk_root().parent), PDK="ihp-sg13g2")
        cmd = [exe, "--pdk", "ihp_sg13g2", "--gds", str(gds), "--schematic", str(schematic_path),
               "--cell", cell, "--2.5D", "--blackbox", "true", "--threads", str(kitrun.THREADS),
               "--out-dir", str(work)]
        result["command"] = " ".join(cmd)
        result["watchdog_s"] = seconds = kitrun.watchdog(kitrun.shape_count(gds, cell))
        r = kitrun.run(cmd, out_dir, seconds, env, "the kit's klayout-pex",
                       lambda: shutil.rmtree(work, ignore_errors=True), "kpex.out")
        result["notes"] += r["notes"]
        if r["failure"]:
            raise KitError(r["failure"])
        if r["returncode"] != 0:
            raise KitError(f"kpex exited {r['returncode']} (see {out_dir / 'kpex.out'})")
        found = list(work.glob(f"{cell}__{cell}/{cell}_k25d_pex_netlist.spice"))
        logs = list(work.glob(f"{cell}__{cell}/{cell}_lvs.log"))
        if len(found) != 1 or len(logs) != 1:
            raise KitError(f"kpex left no netlist ({len(found)}) or no LVS log ({len(logs)}) under {work}")
        if not lvs_matched(logs[0].read_text(errors="replace")):
            result["problems"].append("the kit's LVS inside kpex did not report a match")
        extracted = netlist.one(found[0], cell)
        result["problems"] += compare(schematic, extracted)
        # extracted device X$3 is layout device $3; name it as the schematic does
        lvsdb = list(work.glob(f"{cell}__{cell}/{cell}.lvsdb*"))
        if len(lvsdb) != 1:
            raise KitError(f"kpex left {len(lvsdb)} .lvsdb files under {work}, not one: no device map")
        result["names"] = device_names(lvsdb[0], schematic)
        result["devices"] = len(extracted.devices)
        result["couplings"] = len(extracted.caps)
        result["coupling_total_fF"] = round(sum(c[3] for c in extracted.caps) * 1e15, 3)
        shutil.copy(found[0], out_dir / f"{cell}.pex.spice")
        result["netlist_c"] = str(out_dir / f"{cell}.pex.spice")
        if not result["problems"]:
            wires(result, gds, schematic_path, cell, layout, footprints, out_dir)
    except (KitError, kitrun.KitRunError, rnet.RnetError, pins.PinsError, GdsError,
            netlist.NetlistError, OSError) as e:
        result["problems"].append(str(e))
    if not result["problems"]:
        result["verdict"] = "pass"
    (out_dir / "pex.json").write_text(json.dumps(result, indent=1) + "\n")
    return result


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--gds", required=True)
    ap.add_argument("--schematic", required=True)
    ap.add_argument("--cell", required=True)
    ap.add_argument("--layout", required=True, help="build/C/layout.txt (device placement)")
    ap.add_argument("--footprints", required=True, help="build/C/footprints.txt")
    ap.add_argument("--out-dir", required=True)
    a = ap.parse_args(argv)
    pathlib.Path(a.out_dir).mkdir(parents=True, exist_ok=True)
    r = run(a.gds, a.schematic, a.cell, a.out_dir, a.layout, a.footprints)
    return gate.report(f"extraction {a.cell}", r)


if __name__ == "__main__":
    sys.exit(main())
