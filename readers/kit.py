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
