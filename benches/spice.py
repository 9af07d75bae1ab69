"""Running ngspice on the kit and reading what it wrote.

Every run is one ngspice process, single-threaded (set num_threads=1), in its
own folder beside a copy of the kit's .spiceinit, with PDK=ihp-sg13g2. Any
sign that a run did not finish (non-zero exit, an error line, a missing or
short raw file) raises SimError: a run that can't be read never passes.
"""
import os
import pathlib
import re
import shutil
import subprocess

from readers import kit

# Lines that mean a run did not give a converged answer. A gmin-stepping
# failure alone is not here: ngspice then tries source stepping, and only
# when that fails too ('source stepping failed', then the 'Transient op'
# fallback) is the op taken as not converged. A singular matrix (a floating
# node) fails at once.
FAIL_PATTERNS = [
    r"^error", r"\berror:", r"simulation\(s\) aborted", r"timestep too small",
    r"singular matrix", r"no convergence", r"source stepping failed",
    r"transient op started", r"iteration limit", r"fatal", r"could not find",
    r"unknown subckt", r"unknown model", r"no such variable", r"no writable vector",
]
SOA_PATTERN = re.compile(r"has exceeded", re.IGNORECASE)


class SimError(Exception):
    pass


def corner_lines(corner):
    """The .lib and .temp lines of a corner dict (hbt, res, cap, temp)."""
    models = kit.ngspice_models()
    for key in ("hbt", "res", "cap", "temp", "vee"):
        if key not in corner:
            raise SimError(f"corner {corner}: no '{key}'")
    return "\n".join([
        f".lib {models / 'cornerHBT.lib'} {corner['hbt']}",
        f".lib {models / 'cornerRES.lib'} {corner['res']}",
        f".lib {models / 'cornerCAP.lib'} {corner['cap']}",
        f".temp {corner['temp']}",
    ])


def run(deck_text, folder, name="deck"):
    """Run one deck in folder; returns the log text (stdout and stderr)."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    init = kit.pdk_root() / "libs.tech" / "ngspice" / ".spiceinit"
    if not init.is_file():
        raise SimError(f"{init}: missing")
    shutil.copy(init, folder / ".spiceinit")
    (folder / f"{name}.sp").write_text(deck_text)
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(kit.pdk_root().parent),
               OMP_NUM_THREADS="1")
    try:
        p = subprocess.run([kit.tool("ngspice"), "-b", f"{name}.sp"], cwd=folder, env=env,
                           stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    except kit.KitError as e:
        raise SimError(str(e))
    # kept apart: lines of the two streams interleave mid-line when merged
    log = p.stdout + "\n--- stderr ---\n" + p.stderr
    (folder / f"{name}.log").write_text(log)
    check_log(log, p.returncode, folder / f"{name}.log")
    return log


def check_log(log, returncode, where="ngspice"):
    if returncode != 0:
        raise SimError(f"{where}: ngspice exited {returncode}")
    for line in log.splitlines():
        low = line.strip().lower()
        for pat in FAIL_PATTERNS:
            if re.search(pat, low):
                raise SimError(f"{where}: {line.strip()}")


def soa_messages(log):
    return [l.strip() for l in log.splitlines() if SOA_PATTERN.search(l)]


def read_raw(path):
    """An ASCII raw file as {vector name (lowercase): [values]}.

    Checks the header's variable and point counts against the values: a
    truncated file raises SimError.
    """
    path = pathlib.Path(path)
    if not path.is_file():
        raise SimError(f"{path}: no raw file")
    lines = path.read_text().splitlines()
    try:
        nvar = npts = None
        i = 0
        while i < len(lines) and not lines[i].startswith("Variables:"):
            if lines[i].startswith("No. Variables:"):
                nvar = int(lines[i].split(":")[1])
            elif lines[i].startswith("No. Points:"):
                npts = int(lines[i].split(":")[1])
            elif lines[i].startswith("Flags:") and "complex" in lines[i]:
                raise SimError(f"{path}: complex data not read here")
            i += 1
        if nvar is None or npts is None or i == len(lines):
            raise SimError(f"{path}: no header")
        names = [lines[i + 1 + k].split()[1].lower() for k in range(nvar)]
        i += 1 + nvar
        if lines[i].strip() != "Values:":
            raise SimError(f"{path}: no Values section")
        nums = []
        for line in lines[i + 1:]:
            tok = line.split()
            if not tok:
                continue
            nums.append(float(tok[-1]))
    except (IndexError, ValueError) as e:
        raise SimError(f"{path}: unreadable ({e})")
    if npts < 1 or len(nums) != nvar * npts:
        raise SimError(f"{path}: {len(nums)} values, expected {nvar} x {npts}")
    return {n: nums[k::nvar] for k, n in enumerate(names)}


def vector(data, name, where="raw"):
    key = name.lower()
    if key not in data:
        raise SimError(f"{where}: no vector {name}")
    return data[key]
