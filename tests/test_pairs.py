import tomllib

import pytest

from conftest import CASES, ROOT, need
from mallard_cells.kit import ParameterError, device_type
from mallard_cells.pairs import MatchedPair, RatioedMirror, centred, parse_ratio, spread
from mallard_cells.placement import Finger, Placement, strips
from mallard_cells.testcells import TestCell

REFERENCE_PTAT = {"DA": "VP", "GA": "VP", "SA": "VSS", "DB": "VO", "GB": "VP", "SB": "VP"}


def refused(call, *args, match=None, **kwargs):
    with pytest.raises(ParameterError, match=match):
        call(*args, **kwargs)


def runs(order):
    return [[(item.finger.device, item.left, item.right) for item in strip] for strip in strips(order)]


# orders and sharing

def test_common_source_abab_breaks_between_pairs():
    a, b = Finger("MA", "GA", "DA", "S"), Finger("MB", "GB", "DB", "S")
    assert runs([a, b, a, b]) == [[("MA", "DA", "S"), ("MB", "S", "DB")]] * 2


def test_abba_shares_every_diffusion():
    a, b = Finger("MA", "GA", "DA", "S"), Finger("MB", "GB", "DB", "S")
    assert runs([a, b, b, a]) == [[("MA", "DA", "S"), ("MB", "S", "DB"), ("MB", "DB", "S"), ("MA", "S", "DA")]]


def test_orientation_finds_the_fewest_breaks_in_both_orders():
    # the first finger can share on either side; only the right orientation joins all three
    first, second, third = Finger("M1", "G", "X", "Y"), Finger("M2", "G", "Y", "Z"), Finger("M3", "G", "Z", "W")
    assert len(strips([first, second, third])) == 1
    assert len(strips([third, second, first])) == 1
    assert len(strips([first, third])) == 2


def test_lone_finger_keeps_its_drain_on_the_left():
    assert runs([Finger("M1", "G", "D", "S", series=4)]) == [[("M1", "D", "S")]]


@pytest.mark.parametrize("counts, expected", [
    ([1, 1], [0, 1]),
    ([1, 4], [1, 1, 0, 1, 1]),
    ([4, 1], [0, 0, 1, 0, 0]),
    ([2, 3], [1, 0, 1, 0, 1]),
])
def test_spread_order(counts, expected):
    assert spread(counts) == expected


@pytest.mark.parametrize("counts", [[1, 4], [4, 1], [2, 3], [3, 2], [2, 2], [1, 2, 2], [2, 2, 1]])
def test_centred_order_has_one_centroid(counts):
    order = centred(counts)
    assert order == order[::-1]
    middle = (len(order) - 1) / 2
    for device, total in enumerate(counts):
        places = [index for index, item in enumerate(order) if item == device]
        assert len(places) == total
        assert sum(places) / total == middle


@pytest.mark.parametrize("counts", [[1, 1], [3, 1], [1, 3, 2, 5]])
def test_centred_order_refuses_two_odd_counts(counts):
    refused(centred, counts, match="odd")


# drawings

@pytest.mark.parametrize("order, strips_expected", [("interdigitated", 2), ("common_centroid", 1)])
def test_pair_drawing(order, strips_expected):
    pair = MatchedPair.create(order, "nfet_01v8", 1, 0.5, 2)
    drawing = pair.draw()
    diffusions = [rect for layer, rect in drawing.shapes if layer == "ndiff"]
    assert len(diffusions) == strips_expected
    assert pair.dummies == 2 * strips_expected
    assert sum(1 for kind, _ in drawing.markers if kind == "dummy") == pair.dummies
    assert set(drawing.pins) == {"DA", "GA", "S", "DB", "GB", "B"}
    # shared nets are strapped on metal 2, the single ones left on metal 1
    assert drawing.pins["S"][0] == "metal2" and drawing.pins["GA"][0] == "metal2"
    for _, rect in drawing.shapes:
        assert all(value % 5 == 0 for value in (rect.x0, rect.y0, rect.x1, rect.y1))
    gates = [rect for layer, rect in drawing.shapes if layer == "poly" and rect.y0 < 0 < 1000 < rect.y1]
    assert len(gates) == 4 + pair.dummies


def test_pair_netlist_names_every_finger_and_dummy():
    pair = MatchedPair.create("interdigitated", "nfet_01v8", 1, 0.5, 3)
    devices = pair.transistors({pin: pin.lower() for pin in pair.pins})
    real = [device for device in devices if not device.dummy]
    assert sorted(device.name for device in real) == ["MA_1", "MA_2", "MA_3", "MB_1", "MB_2", "MB_3"]
    assert {(device.drain, device.gate, device.source) for device in real} == {("da", "ga", "sa"), ("db", "gb", "sa")}
    dummies = [device for device in devices if device.dummy]
    assert len(dummies) == pair.dummies == 6
    assert all(device.drain == device.source and device.gate == device.body == "b" for device in dummies)


def test_reference_ptat_pair_joins_its_diode():
    pair = MatchedPair.create("interdigitated", "nfet_g5v0d10v5", 2, 1, 3, REFERENCE_PTAT)
    assert pair.ports == ["VP", "VSS", "VO", "B"]
    drawing = pair.draw()
    # VP is a gate and a diffusion, so it has a strap on each side and a bar between them
    assert drawing.pins["VP"][0] == "metal2"
    assert sum(1 for layer, _ in drawing.shapes if layer == "via1") >= 6 + 3 + 2


@pytest.mark.parametrize("ratio, order, outputs", [
    ("1:1", "interdigitated", 1), ("1:4", "common_centroid", 1), ("2:3", "common_centroid", 1),
    ("1:2:2", "interdigitated", 2),
])
def test_mirror_fingers_follow_the_ratio(ratio, order, outputs):
    mirror = RatioedMirror.create(order, "nfet_g5v0d10v5", 1, 1, ratio)
    counts = parse_ratio(ratio)
    sequence = mirror.sequence()
    assert [sequence.count(device) for device in range(len(counts))] == list(counts)
    devices = [device for device in mirror.transistors({pin: pin for pin in mirror.pins}) if not device.dummy]
    diode = [device for device in devices if device.drain == "IN"]
    assert len(diode) == counts[0] and all(device.gate == "IN" for device in devices)
    assert len(mirror.pins) == outputs + 3
    assert mirror.draw().pins["IN"][0] == "metal2"


def test_placement_refuses_rows_that_differ_and_a_body_terminal():
    kind = device_type("nfet_01v8")
    a, b = Finger("MA", "G", "D", "S"), Finger("MB", "G", "X", "S")
    refused(Placement, kind, [420, 420], 500, [[a], [b]], "B", match="repeat")
    refused(Placement, kind, [420], 500, [[Finger("MA", "B", "D", "S")]], "B", match="body")
    refused(Placement, kind, [], 500, [], "B", match="at least one row")
    refused(Placement, kind, [420], 500, [[]], "B", match="at least one finger")
    refused(Placement, kind, [420], 500, [[a, b], [a, b]], "B", match="2 rows")
    refused(Finger, "MA", "G", "D", "D", match="drain and source")


def test_strapped_rows_join_straight_up_with_straps_outside():
    kind = device_type("nfet_01v8")
    a, b = Finger("MA", "G", "D", "S"), Finger("MB", "G", "X", "S")
    placement = Placement(kind, [1000, 995], 500, [[a, b, a, b]] * 2, "B", channels=True)
    drawing = placement.draw()
    diffusion = [rect for layer, rect in drawing.shapes if layer == "ndiff"]
    assert sorted(rect.height for rect in diffusion) == [995, 995, 1000, 1000]
    straps = {net: rect for net, (layer, rect) in drawing.pins.items() if layer == "metal2"}
    assert straps["G"].y0 > max(rect.y1 for rect in diffusion)
    assert straps["S"].y1 < min(rect.y0 for rect in diffusion)
    (strip,) = drawing.tap_strips
    assert max(rect.y1 for rect in diffusion if rect.height == 1000) < strip[0]
    assert strip[1] < min(rect.y0 for rect in diffusion if rect.height == 995)
    assert len(placement.dummies()) == 8


# parameter limits

@pytest.mark.parametrize("device, l_min", [("nfet_01v8", 0.26), ("nfet_g5v0d10v5", 0.5), ("pfet_g5v0d10v5", 0.5)])
def test_row_length_limits(device, l_min):
    MatchedPair.create("interdigitated", device, 1, l_min, 1)
    RatioedMirror.create("interdigitated", device, 1, l_min, "1:2")
    refused(MatchedPair.create, "interdigitated", device, 1, round(l_min - 0.005, 3), 1, match="L")
    refused(RatioedMirror.create, "interdigitated", device, 1, round(l_min - 0.005, 3), "1:2", match="L")
    MatchedPair.create("common_centroid", device, 1, 100, 2)
    refused(MatchedPair.create, "common_centroid", device, 1, 100.005, 2, match="largest model bin")


def test_row_width_limits():
    for create, count in ((MatchedPair.create, 2), (RatioedMirror.create, "2:2")):
        create("common_centroid", "nfet_01v8", 0.42, 0.5, count)
        create("common_centroid", "nfet_01v8", 100, 0.5, count)
        refused(create, "common_centroid", "nfet_01v8", 0.415, 0.5, count, match="under the minimum")
        refused(create, "common_centroid", "nfet_01v8", 100.005, 0.5, count, match="largest model bin")
        refused(create, "common_centroid", "nfet_01v8", "wide", 0.5, count, match="not a length")


def test_common_centroid_pair_needs_even_fingers():
    MatchedPair.create("common_centroid", "nfet_01v8", 1, 0.5, 2)
    refused(MatchedPair.create, "common_centroid", "nfet_01v8", 1, 0.5, 3, match="even")
    refused(MatchedPair.create, "common_centroid", "nfet_01v8", 1, 0.5, 1, match="even")
    MatchedPair.create("interdigitated", "nfet_01v8", 1, 0.5, 3)
    refused(MatchedPair.create, "interdigitated", "nfet_01v8", 1, 0.5, 0, match="1 or more")


@pytest.mark.parametrize("ratio, match", [
    ("1:2.5", "cannot make"), ("1:0", "cannot make"), ("a:b", "cannot make"), ("1:-2", "cannot make"),
    ("4", "at least one output"), (0.25, "whole numbers"), ("", "at least one output"),
])
def test_mirror_refuses_ratios_that_units_cannot_make(ratio, match):
    refused(RatioedMirror.create, "interdigitated", "nfet_01v8", 1, 0.5, ratio, match=match)


def test_mirror_common_centroid_needs_one_odd_term_at_most():
    RatioedMirror.create("common_centroid", "nfet_01v8", 1, 0.5, "2:3")
    RatioedMirror.create("common_centroid", "nfet_01v8", 1, 0.5, "2:2")
    refused(RatioedMirror.create, "common_centroid", "nfet_01v8", 1, 0.5, "1:1", match="odd")
    refused(RatioedMirror.create, "common_centroid", "nfet_01v8", 1, 0.5, "3:5", match="odd")
    RatioedMirror.create("interdigitated", "nfet_01v8", 1, 0.5, "3:5")


@pytest.mark.parametrize("nets, match", [
    ({"DX": "A"}, "unknown terminals"),
    ({"SA": "B"}, "body net"),
    ({"DA": "S"}, "drain and source"),
    ({"GA": "two words"}, "plain net name"),
])
def test_pair_refuses_bad_nets(nets, match):
    refused(MatchedPair.create, "interdigitated", "nfet_01v8", 1, 0.5, 2, nets, match=match)


def test_mirror_refuses_shared_terminal_nets_and_bad_orders():
    refused(RatioedMirror.create, "interdigitated", "nfet_01v8", 1, 0.5, "1:2", {"OUT": "IN"}, match="own")
    refused(RatioedMirror.create, "mirrored", "nfet_01v8", 1, 0.5, "1:2", match="order")
    refused(MatchedPair.create, "abab", "nfet_01v8", 1, 0.5, 2, match="order")
    refused(MatchedPair.create, "interdigitated", "nfet_01v8", 1, 0.5, 2, kit="nokit", match="nokit")


def test_test_cell_entries_for_the_new_primitives():
    cell = TestCell.from_entry({"name": "cell", "primitive": "ratioed_mirror", "order": "common_centroid",
                                "device": "nfet_01v8", "w": 1, "l": 0.5, "ratio": "1:4"})
    symbol, attributes, nets = cell.instances()[0]
    assert symbol == "ratioed_mirror" and attributes["dummies"] == str(cell.primitive.dummies)
    assert cell.ports == ["IN", "OUT", "S", "B"]
    refused(TestCell.from_entry, {"name": "cell", "primitive": "common_centroid_pair", "device": "nfet_01v8",
                                  "w": 1, "l": 0.5}, match="missing parameter")
    refused(TestCell.from_entry, {"name": "cell", "primitive": "interdigitated_pair", "device": "nfet_01v8",
                                  "w": 1, "l": 0.5, "fingers": 2, "guard_ring": False, "substrate_tap": True},
            match="guard ring")


# the stacked array on the shared placement

@pytest.mark.parametrize("name", ["stack_n18_min", "stack_n18_4x5", "stack_n5_4x5_2col", "stack_p5_2x5"])
def test_stack_netlists_are_unchanged(name, tmp_path):
    need("magic")
    need("xschem")
    entries = tomllib.loads((ROOT / "cells" / "primitives" / "testcells.toml").read_text())["cell"]
    entry, = [entry for entry in entries if entry["name"] == name]
    paths = TestCell.from_entry(entry).build(tmp_path)

    def devices(text):
        return [line for line in text.splitlines() if line and not line.startswith("*")]
    assert devices(paths["spice"].read_text()) == devices((CASES / "stack_netlists" / f"{name}.spice").read_text())


def test_pocket_holds_a_pair_on_its_own_ports():
    from mallard_cells.pocket import Well

    pair = MatchedPair.create("interdigitated", "nfet_g5v0d10v5", 2, 0.5, 2, REFERENCE_PTAT)
    well = Well.create(pair, {port: f"{port}1" for port in pair.ports})
    assert well.body == "B1"
    refused(Well.create, pair, {"D": "D", "G": "G", "S": "S", "B": "B"}, match="must name exactly")
    refused(Well.create, RatioedMirror.create("interdigitated", "pfet_g5v0d10v5", 1, 1, "1:2"), match="pfet")
