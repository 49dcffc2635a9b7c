import re
import tomllib
from dataclasses import replace
from pathlib import Path

import pytest

from conftest import ROOT, need
from mallard_cells import ring
from mallard_cells.device import Device, probe
from mallard_cells.drawing import Drawing, Gencell
from mallard_cells.geometry import Rect
from mallard_cells.kit import DEVICES, ParameterError, device_type
from mallard_cells.magic import run_magic
from mallard_cells.pairs import MatchedPair
from mallard_cells.placement import split_width
from mallard_cells.ring import REACH, GuardRing, out_of_reach
from mallard_cells.rules import CONTACT, LATCHUP_TAP_DISTANCE
from mallard_cells.testcells import TestCell, load

CELLS = ROOT / "cells" / "primitives" / "testcells.toml"


def strip(x0, y0, x1, layer="psubdiffcont"):
    """A horizontal tap contact strip, one contact wide, from x0 to x1."""
    return layer, Rect(x0, y0, x1, y0 + CONTACT)


def drawing(diffusion, *contacts, layer="ndiff"):
    found = Drawing()
    found.paint(layer, diffusion)
    found.shapes += list(contacts)
    return found


# the reach

def test_reach_is_the_distance_from_the_contact_centre():
    assert REACH + CONTACT // 2 == LATCHUP_TAP_DISTANCE == 15_000


@pytest.mark.parametrize("gap, far", [(REACH, False), (REACH + 5, True)])
def test_diffusion_above_a_tap_just_inside_and_just_past(gap, far):
    tap = strip(0, 0, 10_000)
    top = CONTACT + gap
    assert bool(out_of_reach(drawing(Rect(2000, CONTACT + 500, 8000, top), tap))) == far


@pytest.mark.parametrize("gap, far", [(REACH, False), (REACH + 5, True)])
def test_diffusion_beside_a_tap_just_inside_and_just_past(gap, far):
    tap = "psubdiffcont", Rect(0, 0, CONTACT, 20_000)
    assert bool(out_of_reach(drawing(Rect(1000, 1000, CONTACT + gap, 19_000), tap))) == far


def test_the_piece_beyond_reach_is_the_part_left_over():
    tap = strip(0, 0, 10_000)
    far = out_of_reach(drawing(Rect(0, 1000, 10_000, CONTACT + REACH + 400), tap))
    assert far == [Rect(0, CONTACT + REACH, 10_000, CONTACT + REACH + 400)]


@pytest.mark.parametrize("order", [1, -1])
def test_the_nearer_of_two_taps_reaches_in_either_order(order):
    # twice the reach between them: neither strip reaches all of it, together they do
    inside = Rect(1000, CONTACT, 4000, CONTACT + 2 * REACH)
    taps = [strip(0, 0, 5000), strip(0, inside.y1, 5000)][::order]
    assert out_of_reach(drawing(inside, *taps)) == []
    assert out_of_reach(drawing(inside, taps[0]))
    taps = [strip(0, 0, 5000), strip(0, inside.y1 + 10, 5000)][::order]
    assert [rect.height for rect in out_of_reach(drawing(inside, *taps))] == [10]


def test_a_corner_is_reached_square_as_magic_grows():
    tap = "psubdiffcont", Rect(0, 0, CONTACT, CONTACT)
    corner = CONTACT + REACH
    assert out_of_reach(drawing(Rect(corner - 100, corner - 100, corner, corner), tap)) == []
    assert out_of_reach(drawing(Rect(corner - 100, corner - 100, corner + 5, corner + 5), tap))


def test_a_tap_of_the_same_type_does_not_reach():
    near = Rect(0, CONTACT + 200, 1000, CONTACT + 1000)
    assert out_of_reach(drawing(near, strip(0, 0, 1000, "nsubdiffcont")))
    assert out_of_reach(drawing(near, strip(0, 0, 1000, "mvpsubdiffcont"), layer="mvpdiff"))
    assert out_of_reach(drawing(near, strip(0, 0, 1000, "mvnsubdiffcont"), layer="mvpdiff")) == []
    assert out_of_reach(drawing(near, strip(0, 0, 1000, "mvpsubdiffcont"), layer="mvndiff")) == []


def test_no_tap_leaves_all_diffusion_beyond_reach():
    assert out_of_reach(drawing(Rect(0, 0, 500, 500))) == [Rect(0, 0, 500, 500)]


def test_a_kit_cell_without_its_diffusion_cannot_be_checked():
    cell = Drawing()
    cell.gencells.append(Gencell("sky130_fd_pr__nfet_01v8", "x1", (), 0, 0, Rect(0, 0, 10, 10)))
    with pytest.raises(ValueError, match="diffusion"):
        out_of_reach(cell)
    cell.gencells = [Gencell("sky130_fd_pr__nokit_fet", "x1", (), 0, 0, Rect(0, 0, 10, 10), Rect(0, 0, 10, 10))]
    with pytest.raises(ValueError, match="nokit"):
        out_of_reach(cell)


def test_ringed_refuses_a_drawing_out_of_reach():
    wide = Drawing()
    wide.paint("ndiff", Rect(0, 0, 40_000, 40_000))
    with pytest.raises(RuntimeError, match="LU.2"):
        ring.ringed(wide, device_type("nfet_01v8"))
    assert ring.beyond_reach(wide, device_type("nfet_01v8"))


def test_a_tap_strip_outside_the_content_is_refused():
    with pytest.raises(ParameterError, match="tap strip"):
        GuardRing.around(device_type("nfet_01v8"), Rect(0, 0, 5000, 5000), strips=[5000])


# splitting

@pytest.mark.parametrize("width, rows, grid, expected", [
    (38_270, 2, 10, [19_140, 19_130]),
    (58_775, 2, 10, [29_395, 29_380]),
    (77_935, 3, 5, [25_980, 25_980, 25_975]),
    (1000, 1, 5, [1000]),
])
def test_split_width(width, rows, grid, expected):
    widths = split_width(width, rows, grid)
    assert widths == expected and sum(widths) == width
    assert max(widths) - min(widths) <= grid + 5


def _entries():
    return {entry["name"]: entry for entry in tomllib.loads(CELLS.read_text())["cell"]}


def test_each_latchup_pair_of_cells_sits_on_the_split():
    cells = {cell.name: cell for cell in load(CELLS)}
    pairs = sorted(name.removesuffix("_whole") for name in cells if name.startswith("lu_") and name.endswith("_whole"))
    assert len(pairs) == 11
    for name in pairs:
        whole, split = cells[f"{name}_whole"], cells[f"{name}_split"]
        assert [primitive.rows for primitive in whole.primitives()] == [1], name
        assert [primitive.rows for primitive in split.primitives()] == [2], name
        (before,), (after,) = whole.primitives(), split.primitives()
        step = getattr(before, "fingers", 1) if isinstance(before, Device) else 1
        assert after.w_nm - before.w_nm == 5 * step, name


def test_a_narrow_row_keeps_a_tall_finger_whole():
    assert Device.create("nfet_g5v0d10v5", 100, 6.73, 1).rows == 1
    assert Device.create("nfet_01v8", 80, 1, 40).rows == 1


def test_split_rows_are_devices_of_the_schematic():
    device = Device.create("nfet_01v8", 470.2, 7.725, 8)
    assert device.rows == 3
    rows = device.transistors({"D": "d", "G": "g", "S": "s", "B": "b"})
    assert [row.name for row in rows] == [f"M{index}" for index in range(1, device.rows + 1)]
    assert sum(row.w_nm for row in rows) == device.w_nm
    assert all(row.fingers == 8 and row.l_nm == device.l_nm for row in rows)


def test_split_pair_lists_every_finger_of_every_row():
    pair = MatchedPair.create("interdigitated", "nfet_01v8", 26, 5, 2)
    assert pair.rows == 2
    devices = pair.transistors({pin: pin for pin in pair.pins})
    fingers = [device for device in devices if not device.dummy]
    assert len(fingers) == 8 and sum(device.w_nm for device in fingers if device.drain == "DA") == 2 * 26_000
    assert len(devices) - len(fingers) == pair.dummies == 2 * replace(pair, rows=1, channels=False).dummies


def test_a_split_device_needs_its_guard_ring():
    entry = {"name": "split_tap", "primitive": "device", "device": "nfet_01v8", "w": 300, "l": 5, "nf": 6,
             "guard_ring": False, "substrate_tap": True}
    with pytest.raises(ParameterError, match="guard ring"):
        TestCell.from_entry(entry)


def test_a_device_beside_a_substrate_tap_must_be_in_reach(tmp_path):
    entry = {"name": "far_tap", "primitive": "device", "device": "nfet_01v8", "w": 20, "l": 30,
             "guard_ring": False, "substrate_tap": True}
    cell = TestCell.from_entry(entry)
    with pytest.raises(ParameterError, match="substrate tap"):
        cell.layout(tmp_path)


# against the kit generator and Magic

@pytest.mark.parametrize("model", sorted(device.model for device in DEVICES.values()))
def test_generator_margins_match_the_kit_cell(model, tmp_path):
    need("magic")
    kind = device_type(model)
    shape = probe(kind, 5000, 1000, 2, tmp_path)
    side, above, below = kind.generator_margins_nm
    assert shape.diffusion.x0 - shape.extent.x0 == side
    assert shape.extent.y1 - shape.diffusion.y1 == above
    assert shape.diffusion.y0 - shape.extent.y0 == below


def test_outline_puts_the_rows_where_the_kit_cells_go(tmp_path):
    need("magic")
    device = Device.create("nfet_g5v0d10v5", 574.05, 5, 15)
    assert device.rows == 2
    drawn = device.draw(tmp_path)
    outline = device._outline(device.rows)
    rows = [rect for layer, rect in outline.shapes if layer == "mvndiff"]
    assert [cell.diffusion.height for cell in drawn.gencells] == [rect.height for rect in rows]
    gaps = [upper.diffusion.y0 - lower.diffusion.y1 for lower, upper in zip(drawn.gencells, drawn.gencells[1:])]
    assert gaps == [upper.y0 - lower.y1 for lower, upper in zip(rows, rows[1:])]
    assert drawn.tap_strips == [(y0 - rows[0].y0 + drawn.gencells[0].diffusion.y0,
                                 y1 - rows[0].y0 + drawn.gencells[0].diffusion.y0)
                                for y0, y1 in outline.tap_strips]


def _magic_latchup(cell: TestCell, builddir: Path) -> list[str]:
    paths = cell.build(builddir)
    script = "\n".join([f"load {cell.name}", "select top cell", "drc style drc(full)", "drc check",
                        "drc catchup", "foreach {why boxes} [drc listall why] { puts \"MALLARD_WHY $why\" }",
                        'puts "MALLARD_DRC [drc list count total]"'])
    log = run_magic(script, paths["mag"].parent, f"latchup_{cell.name}")
    assert re.search(r"^MALLARD_DRC \d+$", log, re.M), "Magic printed no DRC count"
    return re.findall(r"^MALLARD_WHY (.*)$", log, re.M)


# the widest finger that stays whole in a row wider than the taps at its sides can reach, by device
WHOLE = {"nfet_01v8": 28_190, "nfet_g5v0d10v5": 28_070, "pfet_g5v0d10v5": 28_010}
RULE = {"nfet_01v8": "LU.2", "nfet_g5v0d10v5": "LU.2", "pfet_g5v0d10v5": "LU.3"}


@pytest.mark.parametrize("model", sorted(WHOLE))
def test_magic_agrees_on_the_widest_whole_finger(model, tmp_path, monkeypatch):
    need("magic")
    need("xschem")
    inside = Device.create(model, WHOLE[model] * 6 / 1000, 5, 6)
    past = Device.create(model, (WHOLE[model] + 5) * 6 / 1000, 5, 6)
    assert (inside.rows, past.rows) == (1, 2)
    assert _magic_latchup(TestCell(f"whole_{model}", inside, True, False), tmp_path) == []

    # the same finger one grid step longer, forced into one row past the check
    monkeypatch.setattr(ring, "out_of_reach", lambda drawing: [])
    found = _magic_latchup(TestCell(f"past_{model}", replace(past, rows=1), True, False), tmp_path)
    assert len(found) == 1 and f"({RULE[model]})" in found[0]
