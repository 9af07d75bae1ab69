"""klayout/footprints.py: device footprints read from the kit's PCells."""
import os
import pathlib
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent


def footprints(tmp_path, devices):
    dev = tmp_path / "devices.txt"
    dev.write_text(devices)
    out = tmp_path / "footprints.txt"
    env = dict(os.environ, KLAYOUT_PATH=str(pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
                                           / "ihp-sg13g2" / "libs.tech" / "klayout"))
    p = subprocess.run(["klayout", "-zz", "-r", str(ROOT / "klayout" / "footprints.py"),
                        "-rd", f"devices={dev}", "-rd", f"out={out}"], env=env, capture_output=True, text=True)
    return p, out


def test_npn_nx2_and_rppd_as_the_kit_draws_them(tmp_path):
    p, out = footprints(tmp_path, "device npn13G2 Nx=2 le=0.9u we=0.07u\ndevice rppd w=1u l=0.5u b=0\n")
    assert p.returncode == 0, p.stderr
    lines = out.read_text().splitlines()
    npn = lines[lines.index("footprint npn13G2 Nx=2 le=0.9u we=0.07u"):lines.index("end")]
    # kit notes: emitter pitch 1.85 um, bbox x [-3.35, S + 3.35], y [-3.33, 3.78]
    assert "bbox -3350 -3330 5200 3780" in npn
    terms = {l.split()[1]: l.split()[2] for l in npn if l.startswith("term ")}
    assert terms == {"C": "Metal1", "B": "Metal1", "E": "Metal2"}
    # the emitter stripes' Metal1 and vias are obstacles that belong to E
    assert any(l.startswith("shape Metal1 ") and l.endswith(" E") for l in npn)
    assert any(l.startswith("shape Via1 ") and l.endswith(" E") for l in npn)
    rppd = lines[lines.index("footprint rppd w=1u l=0.5u b=0"):]
    assert "term 1 Metal1 20 -430 980 -130" in rppd and "term 2 Metal1 20 630 980 930" in rppd


@pytest.mark.parametrize("devices, message", [
    ("device npn13G2 Nx=1\nnonsense\n", "devices.txt:2: expected 'device"),
    ("device npn13G2 Nx\n", "devices.txt:1: 'Nx' is not <param>=<value>"),
    ("device npn13G2 Nz=1\n", "npn13G2: unknown parameter Nz"),
    ("device nokit_res w=1u\n", "nokit_res: no such PCell"),
    ("# nothing\n", "no devices"),
])
def test_bad_devices_stop_with_a_message_and_no_output(tmp_path, devices, message):
    p, out = footprints(tmp_path, devices)
    assert p.returncode != 0 and message in p.stderr, p.stderr
    assert not out.exists() and not (tmp_path / "footprints.txt.tmp").exists()
