import copy
import json

import pytest

from conftest import CASES, need
from mallard_cells.drawing import Drawing, Gencell
from mallard_cells.geometry import Rect
from mallard_cells.magic import MagicScript
from mallard_cells.vref import layout
from mallard_cells.vref.junction_check import read_wells

TABLE = json.loads(layout.TABLE.read_text())
TABLE_D = json.loads((CASES / "vref_sizing_variant_d.json").read_text())
TABLES = {"C": TABLE, "D": TABLE_D}
SUBSTRATE_C = ("M14", "M11", "M13", "M1", "M3")


def test_the_committed_table_fits_the_floorplan():
    assert layout.check_pockets(TABLE)["dnw_stage2"] == ("M2", "M4")
    assert layout.plan_of(TABLE)[1] == SUBSTRATE_C


def test_the_d_table_fits_the_floorplan_with_m4_in_the_substrate():
    assert layout.check_pockets(TABLE_D)["dnw_stage2"] == ("M2",)
    assert "M4" in layout.plan_of(TABLE_D)[1]


def _set_body(table, device, body):
    for junction in table["devices"][device]["junctions"]:
        junction["body"] = body


def test_a_d_table_that_lists_m4_in_the_pocket_is_refused():
    table = copy.deepcopy(TABLE_D)
    table["pockets"]["dnw_stage2"]["devices"].append("M4")
    with pytest.raises(layout.LayoutError, match="lists M4 in dnw_stage2"):
        layout.check_pockets(table)
    # the same with M4's body on its well, as variant C draws it
    _set_body(table, "M4", "vref")
    with pytest.raises(layout.LayoutError, match="lists M4 in dnw_stage2"):
        layout.check_pockets(table)


def test_a_d_table_with_m4_on_a_well_body_is_refused():
    table = copy.deepcopy(TABLE_D)
    _set_body(table, "M4", "vref")
    with pytest.raises(layout.LayoutError, match="M4 is drawn in the substrate, but its body in the table is vref"):
        layout.check_pockets(table)


@pytest.mark.parametrize("variant", ["A", "B", "E", None])
def test_a_variant_the_floorplan_cannot_draw_is_refused(variant):
    table = dict(TABLE_D, variant=variant)
    with pytest.raises(layout.LayoutError, match="draws variants C, D"):
        layout.check_pockets(table)


def test_a_floorplan_with_m1_in_the_stage_two_pocket_is_refused():
    plan = dict(layout.POCKETS["C"], dnw_stage2=("M2", "M1", "M4"))
    substrate = tuple(name for name in SUBSTRATE_C if name != "M1")
    with pytest.raises(layout.LayoutError, match="puts M1 into dnw_stage2"):
        layout.check_pockets(TABLE, plan, substrate)


def test_a_table_that_lists_m1_in_the_pocket_is_refused_by_the_floorplan():
    table = copy.deepcopy(TABLE)
    table["pockets"]["dnw_stage2"]["devices"].append("M1")
    with pytest.raises(layout.LayoutError, match="lists M1 in dnw_stage2"):
        layout.check_pockets(table)


def test_a_device_in_a_well_with_its_body_on_vss_is_refused():
    table = copy.deepcopy(TABLE)
    _set_body(table, "M4", "vss")
    with pytest.raises(layout.LayoutError, match="M4 sits in a p-well"):
        layout.check_pockets(table)


def test_a_substrate_device_with_its_body_on_a_well_is_refused():
    table = copy.deepcopy(TABLE)
    _set_body(table, "M1", "vp")
    with pytest.raises(layout.LayoutError, match="M1 is drawn in the substrate"):
        layout.check_pockets(table)


def test_a_device_the_floorplan_does_not_draw_is_refused():
    substrate = tuple(name for name in SUBSTRATE_C if name != "M13")
    with pytest.raises(layout.LayoutError, match="the floorplan draws"):
        layout.check_pockets(TABLE, layout.POCKETS["C"], substrate)


@pytest.mark.parametrize("variant", ["C", "D"])
def test_markers_are_counted_from_the_table(variant):
    declared = layout.declared_markers(TABLES[variant])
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


@pytest.fixture(scope="module", params=["C", "D"])
def plan(request, tmp_path_factory):
    need("magic")
    return layout.floorplan(TABLES[request.param], tmp_path_factory.mktemp("layout") / "probes")


@pytest.fixture(scope="module")
def built_d(tmp_path_factory):
    need("magic")
    folder = tmp_path_factory.mktemp("layout_d")
    layout.write(TABLE_D, folder)
    return folder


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


def test_m4_is_drawn_where_the_table_puts_it(plan):
    pocket = plan.parts["dnw_stage2"]
    wells = [device for device, _, _ in pocket.wells if device]
    if "M4" in wells:
        assert wells == ["M2", "M4"] and "M4" not in plan.parts
        return
    # variant D: M2 alone in the pocket, M4 in its own ring beside it, clear of its footprint
    m4 = plan.parts["M4"]
    assert wells == ["M2"]
    assert m4.box.y0 == pocket.box.y0 and m4.box.x0 > pocket.box.x1
    # CR's landing reaches M4's source column on metal 2 and runs down it to the source's via
    column = m4.columns["vref"]
    _, landing = plan.sheet.draw().pins["vref"]
    for x, y in ((landing.cx, landing.cy), (column.cx, landing.cy), (column.cx, column.y0 + 500)):
        assert any(wire.x0 <= x <= wire.x1 and wire.y0 <= y <= wire.y1 for wire in plan.wires["vref"]), (x, y)


def test_the_stage_two_pocket_is_turned_only_where_it_does_not_fit_beside_m3(tmp_path):
    need("magic")
    # the committed M3 in 15 fingers leaves no room for the flat pocket; the variant D table's M3
    # in 11 fingers does
    narrow = copy.deepcopy(TABLE)
    narrow["devices"]["M3"] = TABLE_D["devices"]["M3"]
    for table, turned in ((TABLE, True), (narrow, False)):
        plan = layout.floorplan(table, tmp_path / "probes")
        pocket = plan.parts["dnw_stage2"]
        assert (pocket.box.height > pocket.box.width) is turned
        assert plan.outline == plan.sheet.extent
        if turned:
            # the CR landing drops straight onto M4's source column, which the pocket lays under it
            column = pocket.columns["vref"]
            _, landing = plan.sheet.draw().pins["vref"]
            assert column.x0 < landing.cx < column.x1
            assert any(wire.x0 <= landing.cx <= wire.x1 and wire.y0 <= column.cy <= wire.y1
                       for wire in plan.wires["vref"])


@pytest.mark.parametrize("joined, refused", [(False, True), (True, False)])
def test_the_cr_route_is_refused_across_metal2_of_another_net(joined, refused):
    # a landing at (10, 15) um, M4's source column at x = 30 um with its exit via at y = 2 um,
    # and a metal 2 wire across the route at x = 20 um, on vref when it touches the trunk
    drawing = Drawing()
    trunk = Rect(0, 0, 40000, 320)
    crossing = Rect(19840, 0 if joined else 500, 20160, 20000)
    drawing.paint("metal2", trunk, crossing)
    landing = Rect(9615, 14615, 10385, 15385)
    column, spine = Rect(29885, 1000, 30115, 17000), Rect(29840, 0, 30160, 2320)
    if refused:
        with pytest.raises(layout.LayoutError, match="passes metal 2 of another net at"):
            layout._landing_to_spine(drawing, landing, column, spine, [trunk])
    else:
        route = layout._landing_to_spine(drawing, landing, column, spine, [trunk])
        assert route[0].x0 <= landing.x0 and route[0].x1 >= column.cx and route[1].y0 <= spine.y1


def test_the_d_layout_measures_the_tables_wells(built_d):
    measured = read_wells(built_d / "wells.json")
    assert measured["dnw_stage2"]["wells"] == [{"device": "M2", "net": "vp", "area": pytest.approx(148.2266),
                                                "perimeter": pytest.approx(55.5)}]
    for name, item in TABLE_D["pockets"].items():
        assert measured[name]["deep_nwell"] == pytest.approx(item["deep_nwell"])


def test_cr_fills_the_bottom_row_before_the_free_slot():
    assert layout.capacitor_order(TABLE) == ("vref", "vref", "vref", None, "vo", "vo", "vo", "vo")


@pytest.mark.parametrize("name, count, message", [("CR", 4, "do not fit"), ("CO", 5, "do not fit")])
def test_capacitors_past_the_grid_are_refused(name, count, message):
    table = copy.deepcopy(TABLE)
    table["capacitors"][name]["count"] = count
    with pytest.raises(layout.LayoutError, match=message):
        layout.capacitor_order(table)
