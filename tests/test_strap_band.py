"""The template's strap_band: the middle of every built cell's GND and VEE
rails holds no Metal2, Metal3, Via1 or Via2 of the cell, so a block's via
stacks to its straps can land anywhere along a rail (blocks/*.tcl puts them
on 2.5 um followpins). Read from each cell's layout.txt as agil wrote it."""
import pytest

from checks import cells
from tests.built import ROOT, need

BAND_LAYERS = {"Metal2", "Metal3", "Via1", "Via2"}


def template():
    nums = {}
    for line in (ROOT / "template" / "slice.tmpl").read_text().splitlines():
        w = line.split("#")[0].split()
        if len(w) >= 2 and w[1].isdigit():
            nums[w[0]] = int(w[1])
    return nums


def intruders(layout_text, band, height):
    """The shapes of BAND_LAYERS that reach into the band about y = 0 or y = height."""
    found = []
    for line in layout_text.splitlines():
        w = line.split()
        if w[:1] in (["shape"], ["pin"]) and w[1] in BAND_LAYERS:
            y0, y1 = int(w[3]), int(w[5])
            for yc in (0, height):
                if y1 > yc - band // 2 and y0 < yc + band // 2:
                    found.append(line)
    return found


def test_the_band_is_the_blocks_followpin_width():
    t = template()
    tcl = (ROOT / "blocks" / "cml_shiftreg_div2.tcl").read_text()
    assert t["strap_band"] == 2500 and t["rail_width"] >= t["strap_band"]
    assert f"-layer Metal1 -width {t['strap_band'] / 1000:g} -followpins" in tcl


@pytest.mark.parametrize("cell", cells.CELLS)
def test_no_cell_metal_above_layer1_in_the_band(cell):
    t = template()
    text = need(ROOT / "build" / cell / "layout.txt").read_text()
    assert not intruders(text, t["strap_band"], t["slice_height"])


def test_a_via_planted_in_the_band_is_found():
    """Both sides: a Via2 whose edge reaches 1 nm into the band is found, one
    ending on its edge is not (on both rails)."""
    t = template()
    band, h = t["strap_band"], t["slice_height"]
    inside = f"shape Via2 1000 {h - band // 2 - 190 + 1} 1190 {h - band // 2 + 1} X\n" \
             f"shape Via2 1000 {band // 2 - 1} 1190 {band // 2 + 189} X\n"
    edge = f"shape Via2 1000 {h - band // 2 - 190} 1190 {h - band // 2} X\n" \
           f"shape Via2 1000 {band // 2} 1190 {band // 2 + 190} X\n"
    assert len(intruders(inside, band, h)) == 2
    assert intruders(edge, band, h) == []
