"""Where the kit and its tools are on this machine."""
import os
import pathlib
import shutil


class KitError(Exception):
    pass


def pdk_root():
    root = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    if not root.is_dir():
        raise KitError(f"{root}: the SG13G2 kit is not installed")
    return root


def klayout_tech():
    return pdk_root() / "libs.tech" / "klayout"


def drc_script():
    return klayout_tech() / "tech" / "drc" / "run_drc.py"


def lvs_script():
    return klayout_tech() / "tech" / "lvs" / "run_lvs.py"


def tech_lef():
    """The kit's technology LEF (layers, vias, rules; no site)."""
    return pdk_root() / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_tech.lef"


def layer_map():
    """The kit's LEF/DEF layer map for KLayout (pins and their labels included)."""
    return klayout_tech() / "tech" / "sg13g2.map"


def ngspice_models():
    return pdk_root() / "libs.tech" / "ngspice" / "models"


def python_exe():
    """The interpreter the kit's run_drc.py/run_lvs.py want (klayout module)."""
    exe = os.environ.get("PYTHON_EXE") or shutil.which("python3")
    if not exe:
        raise KitError("no PYTHON_EXE and no python3 on PATH")
    return exe


def tool(name):
    path = shutil.which(name)
    if not path:
        raise KitError(f"{name}: not on PATH")
    return path


def klayout_env():
    env = dict(os.environ)
    env["KLAYOUT_PATH"] = str(klayout_tech())
    env.setdefault("PDK", "ihp-sg13g2")
    return env


def hbt_emitter_resistance(section, nx, temp_c):
    """The npn13G2 model's emitter resistance (ohm) at Nx, in the corner
    section of cornerHBT.lib and at temp_c, from the kit's own model text:
    re = A*(4/Nx)*vbic_re (sg13g2_hbt_mod.lib, subckt npn13G2), vbic_re from
    the section, scaled by VBIC's (T/Tnom)^XRE. KitError when a term is not
    found in the form read here."""
    import re as regex
    models = ngspice_models()
    try:
        # latin-1: the kit's files hold a non-UTF-8 byte in a comment
        corner = (models / "cornerHBT.lib").read_text(encoding="latin-1")
        mod = (models / "sg13g2_hbt_mod.lib").read_text(encoding="latin-1")
    except OSError as e:
        raise KitError(f"cannot read the HBT model files: {e}")
    sec = regex.search(rf"^\.LIB\s+{regex.escape(section)}\s*$(.*?)^\.ENDL", corner, regex.M | regex.S | regex.I)
    scale = sec and regex.search(r"^\.param\s+vbic_re\s*=\s*([-+0-9.eE]+)", sec.group(1), regex.M)
    sub = regex.search(r"^\.subckt\s+npn13G2\s.*?^\.ends", mod, regex.M | regex.S)
    body = sub.group(0) if sub else ""
    base = regex.search(r"^\+\s*re\s*=\s*'([-+0-9.eE]+)\*\(4/Nx\)\*\*1\*vbic_re'", body, regex.M)
    xre = regex.search(r"^\+\s*xre\s*=\s*([-+0-9.eE]+)", body, regex.M)
    tnom = regex.search(r"^\+\s*tnom\s*=\s*([-+0-9.eE]+)", body, regex.M)
    missing = [n for n, m in (("vbic_re of " + section, scale), ("re", base), ("xre", xre),
                              ("tnom", tnom)) if not m]
    if missing:
        raise KitError(f"{models}: npn13G2 emitter resistance: {', '.join(missing)} not found")
    t, t0 = temp_c + 273.15, float(tnom.group(1)) + 273.15
    return float(base.group(1)) * (4 / nx) * float(scale.group(1)) * (t / t0) ** float(xre.group(1))
