"""Kit-cell XOR gate (specification 5.6): the cell fails when any cell of the
kit's sg13g2_stdcell GDS is equal to it on every layer of spec.yaml
"5 layout".kit_xor_layers (Activ 1/0, GatPoly 5/0, Metal1 8/0), compared by
klayout/xor_kit.py after moving both to their bbox origin.

python3 -m checks.xor --gds G --cell C --out-dir D [--kit K]
Writes D/xor.json with the closest kit cell; exits 0 on pass, 1 on fail.
A missing cell GDS, a missing or empty kit GDS fails.
"""
import argparse
import json
import pathlib
import sys

from checks import gate
from readers import spec
from readers.kit import KitError, pdk_root

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "klayout"))
import xor_kit  # noqa: E402


def kit_gds():
    return pdk_root() / "libs.ref" / "sg13g2_stdcell" / "gds" / "sg13g2_stdcell.gds"


def run(gds, cell, out_dir, kit=None):
    out_dir = pathlib.Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    result = {"gate": "kit_xor", "cell": cell, "verdict": "fail", "problems": []}
    try:
        kit = pathlib.Path(kit) if kit else kit_gds()
        result["kit"] = str(kit)
        for p, what in ((gds, "cell GDS"), (kit, "kit GDS")):
            if not pathlib.Path(p).is_file():
                raise xor_kit.XorError(f"{p}: no {what}")
        layers = xor_kit.parse_layers(spec.section("5 layout")["kit_xor_layers"])
        result["layers"] = [f"{n} {l}/{d}" for n, l, d in layers]
        ranked = xor_kit.compare(gds, cell, kit, layers)
        result["kit_cells"] = len(ranked)
        name, areas = ranked[0]
        result["closest"] = {"cell": name, "xor_um2": {n: round(a, 6) for (n, _l, _d), a
                                                         in zip(layers, areas)}}
        equal = [n for n, a in ranked if not any(a)]
        if equal:
            result["problems"].append(f"equal to kit cell(s) {' '.join(equal)} on "
                                      f"{', '.join(result['layers'])}")
    except (xor_kit.XorError, KitError, spec.SpecError, OSError, RuntimeError) as e:
        result["problems"].append(str(e))
    if not result["problems"]:
        result["verdict"] = "pass"
    (out_dir / "xor.json").write_text(json.dumps(result, indent=1) + "\n")
    return result


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--gds", required=True)
    ap.add_argument("--cell", required=True)
    ap.add_argument("--out-dir", required=True)
    ap.add_argument("--kit", help="kit GDS (default: the kit's sg13g2_stdcell.gds)")
    a = ap.parse_args(argv)
    r = run(a.gds, a.cell, a.out_dir, a.kit)
    c = r.get("closest")
    return gate.report(f"kit_xor {a.cell}", r, [f"closest {c['cell']}: {c['xor_um2']}"] if c else [])


if __name__ == "__main__":
    sys.exit(main())
