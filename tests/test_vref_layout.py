import copy
import json

import pytest

from conftest import need
from mallard_cells.drawing import Drawing, Gencell
from mallard_cells.geometry import Rect
from mallard_cells.magic import MagicScript
from mallard_cells.vref import layout

TABLE = json.loads(layout.TABLE.read_text())


def test_the_committed_table_fits_the_floorplan():
    layout.check_pockets(TABLE)


def test_a_floorplan_with_m1_in_the_stage_two_pocket_is_refused():
    plan = dict(layout.POCKETS, dnw_stage2=("M2", "M1", "M4"))
    substrate = tuple(name for name in layout.SUBSTRATE if name != "M1")
    with pytest.raises(layout.LayoutError, match="puts M1 into dnw_stage2"):
        layout.check_pockets(TABLE, plan, substrate)


def test_a_table_that_lists_m1_in_the_pocket_is_refused_by_the_floorplan():
    table = copy.deepcopy(TABLE)
    table["pockets"]["dnw_stage2"]["devices"].append("M1")
    with pytest.raises(layout.LayoutError, match="lists M1 in dnw_stage2"):
        layout.check_pockets(table)


def test_a_device_in_a_well_with_its_body_on_vss_is_refused():
    table = copy.deepcopy(TABLE)
    for junction in table["devices"]["M4"]["junctions"]:
        junction["body"] = "vss"
    with pytest.raises(layout.LayoutError, match="M4 sits in a p-well"):
        layout.check_pockets(table)


def test_a_substrate_device_with_its_body_on_a_well_is_refused():
    table = copy.deepcopy(TABLE)
    for junction in table["devices"]["M1"]["junctions"]:
        junction["body"] = "vp"
    with pytest.raises(layout.LayoutError, match="M1 is drawn in the substrate"):
        layout.check_pockets(table)


def test_a_device_the_floorplan_does_not_draw_is_refused():
    substrate = tuple(name for name in layout.SUBSTRATE if name != "M13")
    with pytest.raises(layout.LayoutError, match="the floorplan draws"):
        layout.check_pockets(TABLE, layout.POCKETS, substrate)


def test_markers_are_counted_from_the_table():
    declared = layout.declared_markers(TABLE)
    # every device has a p+ ring of its own, in the substrate or in its well, and each of the
    # three pockets adds an n+ ring and an outer p+ ring
    assert declared.rings == {"p": 9 + 3, "n": 3}
    # M1, M4 and M14 are stacks with a dummy at each end
    assert declared.dummies == 6


def test_a_turn_is_magics_orientation_90():
    # Magic's getcell with 90 maps a child's (x, y) to (y, -x)
    assert Rect(10, 20, 30, 50).turned() == Rect(20, -30, 50, -10)
    cell = Gencell("sky130_fd_pr__nfet_01v8", "x1", (("w", "1"),), 100, 200, Rect(0, 0, 10, 20))
    drawing = Drawing(gencells=[cell]).turned()
    turned = drawing.gencells[0]
    assert (turned.x, turned.y, turned.turns) == (200, -100, 1)
    assert turned.extent == Rect(0, -10, 20, 0)
    script = MagicScript("t")
    drawing.write(script, [])
    assert any(line.startswith("getcell $mallard_def 90 child 0 0 parent 0.200um -0.100um")
               for line in script.lines)


def test_four_turns_give_the_drawing_back():
    drawing = Drawing()
    drawing.paint("metal1", Rect(-5, 10, 35, 40))
    drawing.pins["A"] = ("metal1", Rect(0, 10, 5, 15))
    turned = drawing.turned().turned().turned().turned()
    assert turned.shapes == drawing.shapes and turned.pins == drawing.pins


@pytest.fixture(scope="module")
def plan(tmp_path_factory):
    need("magic")
    return layout.floorplan(TABLE, tmp_path_factory.mktemp("layout") / "probes")


def _distance(first: Rect, second: Rect) -> float:
    dx = max(0, max(first.x0, second.x0) - min(first.x1, second.x1))
    dy = max(0, max(first.y0, second.y0) - min(first.y1, second.y1))
    return (dx * dx + dy * dy) ** 0.5


def test_the_cell_is_the_capacitor_sheet_within_the_area_row(plan):
    assert plan.outline == plan.sheet.extent
    assert plan.outline.width * plan.outline.height / 1e6 <= 8000


def test_supply_pins_and_vref_lie_at_the_cell_edge(plan):
    edge = plan.outline
    assert plan.labels["vss"].x0 == edge.x0
    assert plan.labels["vdd"].y1 == edge.y1
    assert plan.labels["vref"].y0 == edge.y0
    assert set(plan.labels) == set(layout.PORTS)


def test_no_vdd_metal_under_cr_or_beside_vo_and_vref(plan):
    units = plan.sheet.mimcaps["vref"]
    assert units and plan.wires["vdd"]
    for wire in plan.wires["vdd"]:
        assert not any(_distance(wire, unit) == 0 for unit in units), wire
    nearest = min(_distance(wire, other) for wire in plan.wires["vdd"]
                  for net in ("vo", "vref") for other in plan.wires[net])
    # a metal 2 track beside another sits 0.46 um away, centre to centre
    assert nearest >= 2000


def test_the_metal5_plate_covers_every_vo_and_vref_wire(plan):
    plate = next(rect for layer, rect in plan.drawing.shapes if layer == "metal5")
    for net in ("vo", "vref"):
        for wire in plan.wires[net]:
            assert plate.x0 <= wire.x0 and wire.x1 <= plate.x1 and plate.y0 <= wire.y0 and wire.y1 <= plate.y1


def test_every_ring_group_reaches_the_sheet(plan):
    assert sum(plan.drops.values()) >= 1
    assert set(plan.drops) == set(plan.parts)


def test_cr_fills_the_bottom_row_before_the_free_slot():
    assert layout.capacitor_order(TABLE) == ("vref", "vref", "vref", None, "vo", "vo", "vo", "vo")


@pytest.mark.parametrize("name, count, message", [("CR", 4, "do not fit"), ("CO", 5, "do not fit")])
def test_capacitors_past_the_grid_are_refused(name, count, message):
    table = copy.deepcopy(TABLE)
    table["capacitors"][name]["count"] = count
    with pytest.raises(layout.LayoutError, match=message):
        layout.capacitor_order(table)
