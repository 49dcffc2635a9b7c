import json
import math

import pytest

from conftest import ROOT, need
from mallard_cells.device import Device
from mallard_cells.geometry import Rect, bounding
from mallard_cells.kit import ParameterError
from mallard_cells.magic import read_mag
from mallard_cells.pocket import (DNWELL_AROUND_NWELL_HOLE, HV_NWELL_SPACE, HV_PTAP_TO_NWELL,
                                  NWELL_BEYOND_DNWELL, NWELL_SPACE, NWELL_WIDTH, PTAP_TO_NWELL,
                                  SUBSTRATE_CLEARANCE, Pocket, Well)
from mallard_cells.stack import StackedArray
from mallard_cells.testcells import TestCell, load


def overlap(a, b):
    return a.x0 < b.x1 and b.x0 < a.x1 and a.y0 < b.y1 and b.y0 < a.y1


def area(rect):
    return rect.width * rect.height


def within(inner, outer, margin):
    return (inner.x0 - outer.x0 >= margin and inner.y0 - outer.y0 >= margin
            and outer.x1 - inner.x1 >= margin and outer.y1 - inner.y1 >= margin)


@pytest.mark.parametrize("thick_oxide", [False, True])
def test_wells_sit_inside_the_deep_nwell(thick_oxide):
    contents = [Rect(-2125, -2245, 2125, 1975), Rect(-910, -980, 32700, 1430), Rect(0, 0, 5000, 9000)]
    pocket = Pocket.around(contents, thick_oxide)
    margin = HV_PTAP_TO_NWELL if thick_oxide else PTAP_TO_NWELL
    assert len(pocket.wells) == len(contents)
    for well, box, (dx, dy) in zip(pocket.wells, contents, pocket.offsets):
        assert within(well, pocket.dnwell, DNWELL_AROUND_NWELL_HOLE)
        assert within(box.moved(dx, dy), well, margin)

    # wells in the given order, an n-well strip between neighbours; between thin-oxide wells
    # it is one grid step over the 840 nm up to which Magic's GDS reading joins p-wells
    strip = NWELL_WIDTH if thick_oxide else NWELL_WIDTH + 5
    for before, after in zip(pocket.wells, pocket.wells[1:]):
        assert not overlap(before, after)
        assert after.x0 - before.x1 == strip

    # n-well fills the ring box except the wells, with no overlap
    ring_box = pocket.dnwell.grown(NWELL_BEYOND_DNWELL)
    for index, piece in enumerate(pocket.nwell):
        assert within(piece, ring_box, 0)
        assert not any(overlap(piece, well) for well in pocket.wells)
        assert not any(overlap(piece, other) for other in pocket.nwell[index + 1:])
    assert sum(map(area, pocket.nwell)) + sum(map(area, pocket.wells)) == area(ring_box)

    assert pocket.outer == pocket.dnwell.grown(SUBSTRATE_CLEARANCE)
    assert (pocket.outer.x0, pocket.outer.y0) == (0, 0)
    for rect in [pocket.dnwell, pocket.outer, *pocket.wells, *pocket.nwell]:
        assert all(value % 5 == 0 for value in (rect.x0, rect.y0, rect.x1, rect.y1))


def test_one_box_by_hand():
    pocket = Pocket.around([Rect(0, 0, 20000, 10000)], thick_oxide=False)
    # well 20.26 x 10.26 um, deep n-well 1.03 um further out on each side
    well_area, well_perimeter = pocket.well_junctions()[0]
    assert well_area == pytest.approx(20.26 * 10.26)
    assert well_perimeter == pytest.approx(2 * (20.26 + 10.26))
    assert pocket.substrate_junction() == pytest.approx((22.32 * 12.32, 2 * (22.32 + 12.32)))
    assert (pocket.outer.width, pocket.outer.height) == (28620, 18620)

    thick = Pocket.around([Rect(0, 0, 20000, 10000)], thick_oxide=True)
    junction, = thick.well_junctions()
    assert junction == pytest.approx((20.86 * 10.86, 2 * (20.86 + 10.86)))
    assert thick.substrate_junction() == pytest.approx((22.92 * 12.92, 2 * (22.92 + 12.92)))


@pytest.mark.parametrize("thick_oxide, least", [(False, NWELL_SPACE), (True, HV_NWELL_SPACE)])
def test_small_box_is_padded_to_the_least_well(thick_oxide, least):
    margin = HV_PTAP_TO_NWELL if thick_oxide else PTAP_TO_NWELL
    exact = least - 2 * margin
    fits = Pocket.around([Rect(0, 0, exact, exact)], thick_oxide)
    assert (fits.wells[0].width, fits.wells[0].height) == (least, least)

    # one grid step under: the well stays at the least hole and the box is centred in it
    short = exact - 5
    padded = Pocket.around([Rect(0, 0, short, exact + 1000)], thick_oxide)
    well = padded.wells[0]
    assert (well.width, well.height) == (least, exact + 1000 + 2 * margin)
    box = Rect(0, 0, short, exact + 1000).moved(*padded.offsets[0])
    assert within(box, well, margin)
    assert {box.x0 - well.x0, well.x1 - box.x1} == {margin, margin + 5}


def test_shorter_well_is_capped_with_nwell():
    pocket = Pocket.around([Rect(0, 0, 4000, 8000), Rect(0, 0, 4000, 3000)], thick_oxide=False)
    tall, short = pocket.wells
    assert tall.y0 == short.y0 and short.height < tall.height
    assert Rect(short.x0, short.y1, short.x1, tall.y1) in pocket.nwell


@pytest.mark.parametrize("contents", [
    [],
    None,
    [(10, 0, 0, 10)],
    [Rect(0, 0, 0, 1000)],
    [Rect(0, 0, 1003, 1000)],
])
def test_garbled_contents_refused(contents):
    with pytest.raises(ParameterError):
        Pocket.around(contents, thick_oxide=False)


def test_inverted_box_and_bad_flag_refused():
    with pytest.raises(ValueError, match="inverted"):
        Pocket.around([Rect(1000, 0, 0, 1000)], thick_oxide=False)
    with pytest.raises(ParameterError):
        Pocket.around([Rect(0, 0, 1000, 1000)], thick_oxide="yes")


# well sizes stated by a floorplan

@pytest.mark.parametrize("thick_oxide", [False, True])
def test_stated_well_that_exactly_fits(thick_oxide):
    margin = HV_PTAP_TO_NWELL if thick_oxide else PTAP_TO_NWELL
    box = Rect(0, 0, 6000, 4000)
    exact = [(6000 + 2 * margin, 4000 + 2 * margin)]
    pocket = Pocket.around([box], thick_oxide, exact)
    assert pocket.wells == Pocket.around([box], thick_oxide).wells
    well = pocket.wells[0]
    assert (well.width, well.height) == exact[0]
    assert within(box.moved(*pocket.offsets[0]), well, margin)


@pytest.mark.parametrize("thick_oxide", [False, True])
@pytest.mark.parametrize("side, short", [("wide", (-5, 0)), ("high", (0, -5))])
def test_stated_well_5nm_too_small_is_refused(thick_oxide, side, short):
    margin = HV_PTAP_TO_NWELL if thick_oxide else PTAP_TO_NWELL
    width, height = 6000 + 2 * margin + short[0], 4000 + 2 * margin + short[1]
    with pytest.raises(ParameterError, match=f"well 1: the ringed content needs a well .* {side}"):
        Pocket.around([Rect(0, 0, 6000, 4000)], thick_oxide, [(width, height)])


def test_larger_stated_well_is_centred_on_its_content():
    box = Rect(0, 0, 6000, 4000)
    pocket = Pocket.around([box, box], False, [(8000, None), None])
    well, plain = pocket.wells
    assert (well.width, well.height) == (8000, 4260)
    assert plain.width == 6260
    placed = box.moved(*pocket.offsets[0])
    assert placed.x0 - well.x0 == well.x1 - placed.x1 == 1000


@pytest.mark.parametrize("thick_oxide, least", [(False, NWELL_SPACE), (True, HV_NWELL_SPACE)])
def test_stated_well_under_the_least_hole_is_refused(thick_oxide, least):
    assert Pocket.around([Rect(0, 0, 500, 500)], thick_oxide, [(least, least)]).wells[0].width == least
    with pytest.raises(ParameterError, match="least n-well hole"):
        Pocket.around([Rect(0, 0, 500, 500)], thick_oxide, [(least - 5, least)])


@pytest.mark.parametrize("sizes", [
    [(2000, 2000), (2000, 2000)],
    (2000, 2000),
    [2000],
    [(2000,)],
    [(2002, 2000)],
    [(2000, -2000)],
    [(2000.0, 2000)],
    [(True, 2000)],
    [("2 um", 2000)],
    "2000 x 2000",
])
def test_garbled_well_sizes_refused(sizes):
    with pytest.raises(ParameterError):
        Pocket.around([Rect(0, 0, 1000, 1000)], False, sizes)


# the drawing, without Magic: stacked arrays draw themselves

THIN = {"device": "nfet_01v8", "ntap": "nsubdiff", "ptap": "psubdiff",
        "ntap_in_nwell": 180,     # difftap.10
        "ptap_to_nwell": 130,     # difftap.11
        "ntap_to_ptap": 270,      # difftap.3
        "hole": 1270}             # nwell.2a
THICK = {"device": "nfet_g5v0d10v5", "ntap": "mvnsubdiff", "ptap": "mvpsubdiff",
         "ntap_in_nwell": 330,    # difftap.19
         "ptap_to_nwell": 430,    # hvdifftap.20
         "ntap_to_ptap": 760,     # difftap.20 with .17 and .19, as Magic checks it
         "hole": 2000}            # hvnwell.8
MCON_SPACE = 190                  # mcon.2


def shapes(drawing, layer):
    return [rect for name, rect in drawing.shapes if name == layer]


def distance(a, b):
    dx = max(a.x0 - b.x1, b.x0 - a.x1, 0)
    dy = max(a.y0 - b.y1, b.y0 - a.y1, 0)
    return math.hypot(dx, dy)


def closed(sides):
    outer = bounding(sides)
    width = min(min(rect.width, rect.height) for rect in sides)
    band = area(outer) - area(outer.grown(-width))
    return sum(map(area, sides)) == band


def openings(dnwell, nwell):
    """Each part of the deep n-well that no n-well covers: bounding box, area in nm2, perimeter in nm."""
    def edges(low, high, pick):
        return sorted({low, high} | {value for rect in nwell for value in pick(rect) if low < value < high})
    xs = edges(dnwell.x0, dnwell.x1, lambda rect: (rect.x0, rect.x1))
    ys = edges(dnwell.y0, dnwell.y1, lambda rect: (rect.y0, rect.y1))
    free = {(i, j) for i in range(len(xs) - 1) for j in range(len(ys) - 1)
            if not any(rect.x0 <= xs[i] and xs[i + 1] <= rect.x1 and rect.y0 <= ys[j] and ys[j + 1] <= rect.y1
                       for rect in nwell)}
    found = []
    while free:
        seed = free.pop()
        part, pending = {seed}, [seed]
        while pending:
            i, j = pending.pop()
            for step in ((i + 1, j), (i - 1, j), (i, j + 1), (i, j - 1)):
                if step in free:
                    free.remove(step)
                    part.add(step)
                    pending.append(step)
        size = sum((xs[i + 1] - xs[i]) * (ys[j + 1] - ys[j]) for i, j in part)
        perimeter = 0
        for i, j in part:
            perimeter += (ys[j + 1] - ys[j]) * (((i - 1, j) not in part) + ((i + 1, j) not in part))
            perimeter += (xs[i + 1] - xs[i]) * (((i, j - 1) not in part) + ((i, j + 1) not in part))
        box = Rect(min(xs[i] for i, _ in part), min(ys[j] for _, j in part),
                   max(xs[i + 1] for i, _ in part), max(ys[j + 1] for _, j in part))
        found.append((box, size, perimeter))
    return sorted(found, key=lambda item: item[0].x0)


def stack_pocket(thick_oxide, *sizes, well_width=None, well_height=None):
    rules = THICK if thick_oxide else THIN
    wells = [Well.create(StackedArray.create(rules["device"], w, l, series),
                         {pin: f"{pin}{index}" for pin in "DGSB"}, well_width, well_height)
             for index, (w, l, series) in enumerate(sizes, start=1)]
    return Pocket.create(wells)


@pytest.mark.parametrize("thick_oxide", [False, True])
def test_drawn_pocket_keeps_the_rules(thick_oxide, tmp_path):
    rules = THICK if thick_oxide else THIN
    pocket = stack_pocket(thick_oxide, (1, 20, 4))
    drawing, geometry = pocket.layout(tmp_path)

    # deep n-well and n-well as the geometry gives them
    dnwell, = shapes(drawing, "dnwell")
    nwell = shapes(drawing, "nwell")
    assert dnwell == geometry.dnwell and nwell == geometry.nwell
    assert min(dnwell.width, dnwell.height) >= 3000                  # dnwell.2
    assert min(min(rect.width, rect.height) for rect in nwell) >= 840  # nwell.1
    ring_box = bounding(nwell)
    assert ring_box == dnwell.grown(400)                              # nwell.5
    (well, _, _), = openings(dnwell, nwell)
    assert well == geometry.wells[0]
    assert within(well, dnwell, 1030)                                 # nwell.6
    assert well.x0 - dnwell.x0 == 1030
    assert min(well.width, well.height) >= rules["hole"]

    # p+ guard ring in the well, p+ ring in the substrate, n+ ring on the n-well ring
    ptaps = shapes(drawing, rules["ptap"])
    guard = [rect for rect in ptaps if within(rect, well, 0)]
    substrate = [rect for rect in ptaps if not overlap(rect, ring_box)]
    ntaps = shapes(drawing, rules["ntap"])
    assert len(guard) == len(substrate) == len(ntaps) == 4
    assert closed(guard) and closed(substrate) and closed(ntaps)
    assert within(bounding(guard), well, rules["ptap_to_nwell"])
    assert bounding(guard).x0 - well.x0 == rules["ptap_to_nwell"]
    outer = bounding(substrate)
    inner = outer.grown(-substrate[0].height)
    assert within(ring_box, inner, rules["ptap_to_nwell"])
    assert ring_box.x0 - inner.x0 == rules["ptap_to_nwell"]
    ntap = bounding(ntaps)
    assert within(ntap, ring_box, rules["ntap_in_nwell"])
    assert within(well, ntap.grown(-ntaps[0].height), rules["ntap_in_nwell"])
    assert min(distance(a, b) for a in ntaps for b in ptaps) >= rules["ntap_to_ptap"]

    # every ring is marked, and the mcon strips of a ring keep mcon.2 at its corners
    rings = [rects for kind, rects in drawing.markers if kind == "guard_ring"]
    assert sorted(map(bounding, rings), key=area) == [bounding(guard), ntap, outer]
    for sides in rings:
        cuts = [rect for rect in shapes(drawing, "viali") if any(overlap(rect, side) for side in sides)]
        assert len(cuts) == 4
        assert min(distance(a, b) for a in cuts for b in cuts if a != b) >= MCON_SPACE

    # pins on the nets the pocket was given
    assert set(drawing.pins) == {"D1", "G1", "S1", "B1", "DNW", "SUB"}
    assert drawing.pins["DNW"][0] == drawing.pins["SUB"][0] == "metal1"
    assert overlap(drawing.pins["DNW"][1], ntap) and overlap(drawing.pins["SUB"][1], outer)


@pytest.mark.parametrize("thick_oxide, strip", [(False, 845), (True, 840)])
def test_two_wells_stay_apart(thick_oxide, strip, tmp_path):
    pocket = stack_pocket(thick_oxide, (1, 20, 4), (0.42, 10, 2))
    drawing, geometry = pocket.layout(tmp_path)
    found = openings(geometry.dnwell, shapes(drawing, "nwell"))
    assert [box for box, _, _ in found] == geometry.wells
    left, right = geometry.wells
    assert right.x0 - left.x1 == strip
    assert right.height < left.height

    # each well is tapped by its own guard ring, and its pins are its own
    guards = [bounding(rects) for kind, rects in drawing.markers if kind == "guard_ring"][:2]
    assert within(guards[0], left, 0) and within(guards[1], right, 0)
    assert {"B1", "B2", "DNW", "SUB"} <= set(drawing.pins)
    assert within(drawing.pins["B1"][1], left, 0) and within(drawing.pins["B2"][1], right, 0)

    junctions = pocket.junctions(tmp_path)
    for (box, size, perimeter), well in zip(found, junctions["wells"]):
        assert size / 1e6 == pytest.approx(well["area"])
        assert perimeter / 1000 == pytest.approx(well["perimeter"])
    assert junctions["deep_nwell"]["area"] == pytest.approx(area(geometry.dnwell) / 1e6)


def test_stated_well_size_reaches_the_drawing(tmp_path):
    pocket = stack_pocket(True, (1, 20, 4), well_width=35, well_height=5)
    _, geometry = pocket.layout(tmp_path)
    assert (geometry.wells[0].width, geometry.wells[0].height) == (35000, 5000)
    with pytest.raises(ParameterError, match="stated well is 3 um high"):
        stack_pocket(True, (1, 20, 4), well_width=35, well_height=3).layout(tmp_path)


# the pair of 5 V pockets, as M15 and M12 of the reference will sit

PAIR = {"name": "pair", "primitive": "pocket", "pocket": [
    {"well": [{"primitive": "stacked_array", "device": "nfet_g5v0d10v5", "w": 1, "l": 20, "series": 4}]},
    {"well": [{"primitive": "stacked_array", "device": "nfet_g5v0d10v5", "w": 2, "l": 4, "series": 2}]},
]}


def test_two_pockets_at_exactly_the_deep_nwell_spacing(tmp_path):
    cell = TestCell.from_entry(PAIR)
    assert cell.ports == ["D1", "G1", "S1", "B1", "DNW1", "D2", "G2", "S2", "B2", "DNW2", "SUB"]
    drawing = cell.layout(tmp_path)
    left, right = sorted(shapes(drawing, "dnwell"), key=lambda rect: rect.x0)
    assert right.x0 - left.x1 == 6300                                 # dnwell.3
    assert left.y0 == right.y0

    # one substrate net: a metal 1 bar joins the two p+ rings
    rings = [bounding(rects) for kind, rects in drawing.markers if kind == "guard_ring"]
    outermost = [ring for ring in rings if not any(other != ring and within(ring, other, 0) for other in rings)]
    outer_left, outer_right = sorted(outermost, key=lambda rect: rect.x0)
    bars = [rect for rect in shapes(drawing, "metal1")
            if rect.x0 < outer_left.x1 and rect.x1 > outer_right.x0]
    assert len(bars) == 1
    assert drawing.pins["SUB"][1].x1 <= outer_left.x1
    assert {"DNW1", "DNW2", "B1", "B2"} <= set(drawing.pins)


def test_pocket_instances_in_the_schematic():
    cell = TestCell.from_entry(PAIR)
    found = [(symbol, attributes.get("polarity"), nets) for symbol, attributes, nets in cell.instances()]
    assert [symbol for symbol, _, _ in found].count("pocket") == 2
    rings = [(polarity, nets["B"]) for symbol, polarity, nets in found if symbol == "guard_ring"]
    assert rings == [("p", "B1"), ("n", "DNW1"), ("p", "SUB"), ("p", "B2"), ("n", "DNW2"), ("p", "SUB")]
    pockets = [nets for symbol, _, nets in found if symbol == "pocket"]
    assert pockets == [{"DNW": "DNW1", "SUB": "SUB"}, {"DNW": "DNW2", "SUB": "SUB"}]
    names = [attributes["name"] for _, attributes, _ in cell.instances()]
    assert len(set(names)) == len(names)


# refused parameters

STACK = StackedArray.create("nfet_01v8", 0.42, 10, 2)
STACK_5V = StackedArray.create("nfet_g5v0d10v5", 1, 20, 4)


def test_pfet_is_refused():
    with pytest.raises(ParameterError, match="pfet_g5v0d10v5 is a pfet: it sits in an n-well"):
        Well.create(StackedArray.create("pfet_g5v0d10v5", 0.42, 10, 2))
    with pytest.raises(ParameterError, match="pfet"):
        Well.create(Device.create("pfet_g5v0d10v5", 1, 0.5))


@pytest.mark.parametrize("arguments, match", [
    (("nfet_01v8",), "not a primitive"),
    ((None,), "not a primitive"),
    ((STACK, {"D": "D", "G": "G", "S": "S"}), "exactly the pins"),
    ((STACK, {"D": "D", "G": "G", "S": "S", "B": "B", "X": "X"}), "exactly the pins"),
    ((STACK, {"D": "D", "G": "G", "S": "S", "B": "two words"}), "plain identifier"),
    ((STACK, {"D": "D", "G": "G", "S": "S", "B": 7}), "plain identifier"),
    ((STACK, None, "wide"), "not a length"),
    ((STACK, None, -3), "positive"),
    ((STACK, None, 3.001), "grid"),
])
def test_garbled_well_refused(arguments, match):
    with pytest.raises(ParameterError, match=match):
        Well.create(*arguments)


def test_garbled_pocket_refused():
    with pytest.raises(ParameterError, match="at least one well"):
        Pocket.create([])
    with pytest.raises(ParameterError, match="not a well"):
        Pocket.create([STACK])
    with pytest.raises(ParameterError, match="all 5 V or all 1.8 V"):
        Pocket.create([Well.create(STACK), Well.create(STACK_5V, {"D": "D2", "G": "G2", "S": "S2", "B": "B2"})])
    with pytest.raises(ParameterError, match="nets B are given to more than one pin"):
        Pocket.create([Well.create(STACK), Well.create(STACK, {"D": "D2", "G": "G2", "S": "S2", "B": "B"})])
    with pytest.raises(ParameterError, match="nets D are given"):
        Pocket.create([Well.create(STACK)], net="D")
    with pytest.raises(ParameterError, match="plain identifier"):
        Pocket.create([Well.create(STACK)], substrate="")
    with pytest.raises(ParameterError, match="nokit"):
        Pocket.create([Well.create(STACK)], kit="nokit")


WELL = {"primitive": "stacked_array", "device": "nfet_01v8", "w": 0.42, "l": 10, "series": 2}


@pytest.mark.parametrize("entry, match", [
    ({"pocket": []}, "needs one or more \\[\\[cell.pocket\\]\\]"),
    ({}, "needs one or more \\[\\[cell.pocket\\]\\]"),
    ({"pocket": {"well": [WELL]}}, "needs one or more \\[\\[cell.pocket\\]\\]"),
    ({"pocket": [{}]}, "needs one or more \\[\\[cell.pocket.well\\]\\]"),
    ({"pocket": [{"well": []}]}, "needs one or more \\[\\[cell.pocket.well\\]\\]"),
    ({"pocket": [{"well": [WELL], "spacing": 7}]}, "unknown keys \\['spacing'\\]"),
    ({"pocket": [{"well": [{**WELL, "colour": "red"}]}]}, "unknown keys \\['colour'\\]"),
    ({"pocket": [{"well": [WELL]}], "device": "nfet_01v8"}, "unknown keys \\['device'\\] for a pocket"),
    ({"pocket": [{"well": [{**WELL, "device": "pfet_g5v0d10v5"}]}]}, "is a pfet"),
    ({"pocket": [{"well": [{key: value for key, value in WELL.items() if key != "l"}]}]},
     "missing parameter 'l'"),
    ({"pocket": [{"well": [{**WELL, "primitive": "pocket"}]}]}, "unknown primitive"),
    ({"pocket": [{"well": [{**WELL, "well_width": "wide"}]}]}, "not a length"),
    ({"pocket": [{"well": [WELL]}], "kit": "nokit"}, "nokit"),
    ({"name": "two words", "pocket": [{"well": [WELL]}]}, "plain identifier"),
])
def test_bad_pocket_cells_fail(entry, match):
    with pytest.raises(ParameterError, match=match):
        TestCell.from_entry({"name": "cell", "primitive": "pocket", **entry})


def test_too_small_a_well_fails_the_build(tmp_path):
    cramped = TestCell.from_entry({"name": "cell", "primitive": "pocket",
                                   "pocket": [{"well": [{**WELL, "well_width": 20}]}]})
    with pytest.raises(ParameterError, match="needs a well 23.45 um wide .* stated well is 20 um wide"):
        cramped.layout(tmp_path)


def test_test_cells_hold_the_pockets():
    cells = {cell.name: cell for cell in load(ROOT / "cells" / "primitives" / "testcells.toml")}
    pockets = [cell for cell in cells.values() if cell.pockets]
    single = [cell for cell in pockets if len(cell.pockets) == 1]
    assert {cell.pockets[0].thick_oxide for cell in single} == {False, True}
    pair = cells["pocket_n5_pair"]
    assert len(pair.pockets) == 2
    assert all(pocket.thick_oxide for pocket in pair.pockets)
    assert [pocket.net for pocket in pair.pockets] == ["DNW1", "DNW2"]
    assert [well.body for pocket in pair.pockets for well in pocket.wells] == ["B1", "B2"]


# built with Magic and xschem

@pytest.fixture
def tools():
    need("magic")
    need("xschem")


def drawn_wells(path):
    layout = read_mag(path)
    dnwells = layout.rects("dnwell")
    found = []
    for dnwell in sorted(dnwells, key=lambda rect: rect.x0):
        found.append((dnwell, openings(dnwell, layout.rects("nwell"))))
    return layout, found


def test_built_pocket_cell_gives_the_reported_areas(tools, tmp_path):
    cell = TestCell.from_entry({"name": "tc_pocket", "primitive": "pocket", "pocket": [{"well": [
        {"primitive": "device", "device": "nfet_01v8", "w": 2, "l": 0.5, "nf": 2}]}]})
    paths = cell.build(tmp_path)
    layout, ((dnwell, wells),) = drawn_wells(paths["mag"])
    reported = cell.pockets[0].junctions(tmp_path / "probes")

    assert area(dnwell) / 1e6 == pytest.approx(reported["deep_nwell"]["area"])
    assert 2 * (dnwell.width + dnwell.height) / 1000 == pytest.approx(reported["deep_nwell"]["perimeter"])
    (box, size, perimeter), = wells
    assert size == area(box)
    assert size / 1e6 == pytest.approx(reported["wells"][0]["area"])
    assert perimeter / 1000 == pytest.approx(reported["wells"][0]["perimeter"])

    ports = {text for text, layer, _ in layout.labels if layer != "comment"}
    assert ports == {"D", "G", "S", "B", "DNW", "SUB"}
    markers = [text for text, layer, _ in layout.labels if layer == "comment"]
    assert markers == ["mallard_guard_ring"] * 3

    spice = paths["spice"].read_text()
    assert ".subckt tc_pocket D G S B DNW SUB" in spice
    assert "XM1 D G S B sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=2" in spice
    assert "* deep n-well pocket P1 wells 1 thick_oxide 0 net DNW substrate SUB" in spice
    for line in ("* guard ring R1 polarity p net B", "* guard ring R2 polarity n net DNW",
                 "* guard ring R3 polarity p net SUB"):
        assert line in spice


def test_pockets_of_the_sizing_table(tools, tmp_path):
    table = json.loads((ROOT / "cells" / "vref" / "sizing.json").read_text())
    devices = table["devices"]

    def pocket_of(name):
        item = table["pockets"][name]
        wells = []
        for index, device in enumerate(item["devices"], start=1):
            size = devices[device]
            if size["form"] == "device":
                primitive = Device.create(size["model"], size["w"], size["l"], size["fingers"])
            else:
                primitive = StackedArray.create(size["model"], size["w"], size["l"], size["series"],
                                                size["columns"])
            wells.append(Well.create(primitive, {pin: f"{pin}{index}" for pin in "DGSB"}))
        pocket = Pocket.create(wells)
        return item, pocket.junctions(tmp_path), pocket.geometry(tmp_path)

    # every pocket gives the table's figures, which the table rounds to four places
    for name in ("dnw_m15", "dnw_m12", "dnw_stage2"):
        item, drawn, _ = pocket_of(name)
        for found, expected in zip(drawn["wells"], item["wells"], strict=True):
            assert found["area"] == pytest.approx(expected["area"], abs=5e-5)
            assert found["perimeter"] == pytest.approx(expected["perimeter"], abs=5e-5)
        assert drawn["deep_nwell"]["area"] == pytest.approx(item["deep_nwell"]["area"], abs=5e-5)
        assert drawn["deep_nwell"]["perimeter"] == pytest.approx(item["deep_nwell"]["perimeter"], abs=5e-5)


def test_built_pair_sits_at_the_deep_nwell_spacing(tools, tmp_path):
    cells = {cell.name: cell for cell in load(ROOT / "cells" / "primitives" / "testcells.toml")}
    pair = cells["pocket_n5_pair"]
    paths = pair.build(tmp_path)
    layout, ((left, left_wells), (right, right_wells)) = drawn_wells(paths["mag"])
    assert right.x0 - left.x1 == 6300
    assert len(left_wells) == len(right_wells) == 1
    for pocket, dnwell, wells in zip(pair.pockets, (left, right), (left_wells, right_wells)):
        reported = pocket.junctions(tmp_path / "probes")
        assert area(dnwell) / 1e6 == pytest.approx(reported["deep_nwell"]["area"])
        assert wells[0][1] / 1e6 == pytest.approx(reported["wells"][0]["area"])
    ports = [text for text, layer, _ in layout.labels if layer != "comment"]
    assert sorted(ports) == sorted(pair.ports)
    spice = paths["spice"].read_text()
    assert ".subckt pocket_n5_pair D1 G1 S1 B1 DNW1 D2 G2 S2 B2 DNW2 SUB" in spice
