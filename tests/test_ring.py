import re

import pytest

from conftest import need
from mallard_cells.geometry import Rect
from mallard_cells.kit import device_type
from mallard_cells.magic import run_magic
from mallard_cells.ring import CLEARANCE, GuardRing, SubstrateTap
from mallard_cells.testcells import TestCell


def closed(sides, outer):
    """The four sides cover the outline's whole perimeter band."""
    width = sides[0].height
    band_area = outer.width * outer.height - (outer.width - 2 * width) * (outer.height - 2 * width)
    covered = sum(rect.width * rect.height for rect in sides)
    return covered == band_area and all(outer.x0 <= r.x0 and r.x1 <= outer.x1 for r in sides)


def test_p_ring_around_nfet():
    inside = Rect(0, 0, 3000, 2000)
    ring = GuardRing.around(device_type("nfet_01v8"), inside)
    drawing = ring.draw()
    taps = [rect for layer, rect in drawing.shapes if layer == "psubdiff"]
    assert closed(taps, ring.outer)
    assert min(rect.x0 for rect in taps) == inside.x0 - CLEARANCE - ring.tap_width
    assert [kind for kind, _ in drawing.markers] == ["guard_ring"]
    assert not [layer for layer, _ in drawing.shapes if layer == "nwell"]


def test_n_ring_in_nwell_around_pfet():
    ring = GuardRing.around(device_type("pfet_g5v0d10v5"), Rect(0, 0, 1000, 1000))
    drawing = ring.draw()
    taps = [rect for layer, rect in drawing.shapes if layer == "mvnsubdiff"]
    assert closed(taps, ring.outer)
    wells = [rect for layer, rect in drawing.shapes if layer == "nwell"]
    assert wells == [ring.outer.grown(330)]


def test_substrate_tap():
    drawing = SubstrateTap.create(0.5, 0.6).draw()
    layers = {layer for layer, _ in drawing.shapes}
    assert {"psubdiff", "psubdiffcont", "locali", "viali", "metal1"} <= layers
    assert drawing.pins["B"][0] == "metal1"


# the side contact strips once stopped 0.17 um short of the top and bottom ones, and the corner
# cuts broke mcon.2 in Magic's check of the .mag, and in the GDS at some ring sizes
@pytest.mark.parametrize("entry", [
    {"primitive": "device", "device": "nfet_01v8", "w": 0.42, "l": 0.15},
    {"primitive": "interdigitated_pair", "device": "nfet_01v8", "w": 1, "l": 0.5, "fingers": 2},
])
def test_ring_corners_are_clean_in_magic(entry, tmp_path):
    need("magic")
    need("xschem")
    cell = TestCell.from_entry({"name": "ring_corners", **entry})
    paths = cell.build(tmp_path)
    script = "\n".join(["load ring_corners", "select top cell", "drc style drc(full)", "drc check",
                        "drc catchup", 'puts "MALLARD_DRC [drc list count total]"'])
    log = run_magic(script, paths["mag"].parent, "drc_ring_corners")
    found = re.search(r"^MALLARD_DRC (\d+)$", log, re.M)
    assert found, "Magic printed no DRC count"
    assert int(found.group(1)) == 0
