"""The capacitor sheet of the reference: CO on vo and CR on vref over one VSS metal 3 sheet."""

import json
import math
import os
import re
import subprocess
import xml.etree.ElementTree as ET
from collections import Counter
from pathlib import Path

import pytest

from conftest import ROOT, need
from mallard_cells.geometry import Rect, on_grid
from mallard_cells.kit import ParameterError
from mallard_cells.magic import read_mag, run_magic
from mallard_cells.vref import capacitors as caps
from mallard_cells.vref.capacitors import CapacitorSheet, subtract, write_testcell

TABLE = json.loads((ROOT / "cells" / "vref" / "sizing.json").read_text())["capacitors"]
COLUMNS, ROWS = 4, 2


def reference() -> CapacitorSheet:
    return CapacitorSheet.from_sizing(TABLE, columns=COLUMNS, rows=ROWS)


# sheets of other shapes: a free corner, landings from below and above, two free slots, one net,
# a free slot with units on all four sides, wide margins
OTHERS = {
    "corner": dict(units={"vo": 4, "vref": 3}, columns=4, rows=2,
                   order=(None, "vo", "vo", "vo", "vref", "vref", "vref", "vo")),
    "column": dict(units={"vo": 1, "vref": 1}, unit=(10, 30), columns=1, rows=3, order=("vo", None, "vref")),
    "two_free": dict(units={"vo": 3, "vref": 3}, unit=(15, 10), columns=4, rows=2,
                     order=("vo", None, "vref", "vref", "vo", "vo", None, "vref")),
    "one_net": dict(units={"vo": 2}, unit=(12.5, 15.005), columns=3, rows=1),
    "middle": dict(units={"vo": 4, "vref": 4}, unit=(10, 10), columns=3, rows=3,
                   order=("vo", "vo", "vo", "vref", None, "vo", "vref", "vref", "vref")),
    "margins": dict(units={"vref": 2, "vo": 3}, unit=(20, 30), columns=3, rows=2, margin=0.405),
}


def sheets():
    return [pytest.param(reference(), id="reference")] + [
        pytest.param(CapacitorSheet.create(**kwargs), id=name) for name, kwargs in OTHERS.items()]


def distance(a: Rect, b: Rect) -> float:
    dx = max(0, b.x0 - a.x1, a.x0 - b.x1)
    dy = max(0, b.y0 - a.y1, a.y0 - b.y1)
    return math.hypot(dx, dy)


def inside(inner: Rect, outer: Rect, by: int = 0) -> bool:
    return (outer.x0 + by <= inner.x0 and outer.y0 + by <= inner.y0
            and inner.x1 <= outer.x1 - by and inner.y1 <= outer.y1 - by)


def covered(area: Rect, rects) -> bool:
    return not subtract(area, rects)


def layer(drawing, name):
    return [rect for painted, rect in drawing.shapes if painted == name]


def mimcaps(sheet):
    return [rect for rects in sheet.mimcaps.values() for rect in rects]


# the grid and its refusals

def test_reference_sheet_follows_the_sizing_table():
    sheet = reference()
    assert sheet.slots.count("vo") == TABLE["CO"]["count"]
    assert sheet.slots.count("vref") == TABLE["CR"]["count"]
    assert len(sheet.slots) == COLUMNS * ROWS and None in sheet.slots
    w, l = round(TABLE["CO"]["w"] * 1000), round(TABLE["CO"]["l"] * 1000)
    assert all((rect.width, rect.height) == (w, l) for rect in mimcaps(sheet))
    # the rules' margin and spacing, no more
    assert sheet.extent == Rect(0, 0, 2 * 140 + COLUMNS * w + (COLUMNS - 1) * 840,
                                2 * 140 + ROWS * l + (ROWS - 1) * 840)
    assert sheet.draw().bbox() == sheet.extent


def test_default_order_joins_each_net_and_reaches_the_free_slot():
    sheet = CapacitorSheet.create({"vo": 4, "vref": 3}, columns=4, rows=2)
    assert sheet.slots == ("vo", "vo", None, "vref", "vo", "vo", "vref", "vref")
    assert [(landing.net, landing.side) for landing in sheet.landings] == [("vo", "left"), ("vref", "right")]
    for units, columns, rows in [({"vo": 5, "vref": 2}, 3, 3), ({"vref": 1, "vo": 1}, 3, 1),
                                 ({"vo": 3, "vref": 6}, 2, 6)]:
        sheet = CapacitorSheet.create(units, (10, 10), columns=columns, rows=rows)
        assert {net: sheet.slots.count(net) for net in units} == units


@pytest.mark.parametrize("kwargs, match", [
    (dict(units={"vo": 4, "vref": 3}, columns=3, rows=2), "too few"),
    (dict(units={"vo": 4, "vref": 4}, columns=4, rows=2), "no free slot"),
    (dict(units={"vo": 4, "vout": 3}, columns=4, rows=2), "unknown nets"),
    (dict(units={"vo": 4, "vref": 3}, columns=4, rows=2,
          order=("vo", "vo", None, "vss", "vo", "vo", "vref", "vref")), "unknown nets"),
    (dict(units={"vo": 4, "vref": 3}, columns=4, rows=2, order=("vo",) * 4 + ("vref",) * 3), "7 slots"),
    (dict(units={"vo": 4, "vref": 3}, columns=4, rows=2,
          order=("vo", "vo", None, "vref", "vo", "vref", "vref", "vref")), "3 units on vo"),
    (dict(units={"vo": 3, "vref": 3}, columns=4, rows=2,
          order=("vo", "vref", "vo", None, "vo", "vref", "vref", None)), "not one group"),
    (dict(units={"vo": 2, "vref": 5}, columns=4, rows=2,
          order=("vo", "vo", "vref", "vref", "vref", "vref", "vref", None)), "no free slot lies beside"),
    (dict(units={"vo": 4, "vref": 3}, unit=(8, 30), columns=4, rows=2), "outside 10 to 30"),
    (dict(units={"vo": 4, "vref": 3}, unit=(30, 31), columns=4, rows=2), "outside 10 to 30"),
    (dict(units={"vo": 4, "vref": 3}, unit=(30, 30.002), columns=4, rows=2), "off the 5 nm grid"),
    (dict(units={"vo": 0, "vref": 3}, columns=4, rows=2), "must be 1 or more"),
    (dict(units={"vo": 4, "vref": 3}, columns=4, rows=2, margin=0.1), "capm.3"),
])
def test_refusals(kwargs, match):
    with pytest.raises(ParameterError, match=match):
        CapacitorSheet.create(**kwargs)


@pytest.mark.parametrize("change, match", [
    (lambda table: table["CR"].update(model="sky130_fd_pr__cap_mim_m3_2"), "draws sky130_fd_pr__cap_mim_m3_1"),
    (lambda table: table["CR"].update(w=20.0), "one size"),
    (lambda table: table.update(CX=dict(table["CR"])), "unknown capacitors"),
    (lambda table: table["CO"].pop("count"), "has no 'count'"),
])
def test_sizing_table_refusals(change, match):
    table = json.loads(json.dumps(TABLE))
    change(table)
    with pytest.raises(ParameterError, match=match):
        CapacitorSheet.from_sizing(table, columns=COLUMNS, rows=ROWS)


# the drawing against the rules

@pytest.mark.parametrize("sheet", sheets())
def test_pins(sheet):
    drawing = sheet.draw()
    assert list(drawing.pins) == sheet.ports
    assert sheet.ports[-1] == "vss" and drawing.pins["vss"] == ("metal5", sheet.extent)
    for net in sheet.ports[:-1]:
        kind, pin = drawing.pins[net]
        assert kind == "metal2" and pin in layer(drawing, "metal2")
        via2 = [rect for rect in layer(drawing, "via2") if inside(rect, pin)]
        assert len(via2) == 1 and inside(via2[0], pin, caps.M2_AROUND_VIA2)
        pad = next(rect for rect in layer(drawing, "metal3") if inside(via2[0], rect))
        assert inside(via2[0], pad, caps.M3_AROUND_VIA2)
        assert any(inside(via3, pad, caps.M3_AROUND_VIA3) for via3 in layer(drawing, "via3"))


@pytest.mark.parametrize("sheet", sheets())
def test_every_coordinate_on_the_grid(sheet):
    drawing = sheet.draw()
    rects = [rect for _, rect in drawing.shapes] + sheet.via2_sites()
    assert all(on_grid(value) for rect in rects for value in (rect.x0, rect.y0, rect.x1, rect.y1))


@pytest.mark.parametrize("sheet", sheets())
def test_no_other_metal3_near_a_mimcap(sheet):
    """capm.11 in Magic; capm.2b_a in the KLayout deck is 1.2 um from the unit grown by 0.14 um."""
    others = [rect for rect in layer(sheet.draw(), "metal3") if rect not in sheet.sheet()]
    assert len(others) == len(sheet.landings)
    for rect in others:
        assert min(distance(rect, unit) for unit in mimcaps(sheet)) >= 1340
        # wide metal spacing to the sheet
        assert min(distance(rect, piece) for piece in sheet.sheet()) >= 400


@pytest.mark.parametrize("sheet", sheets())
def test_sheet_is_one_piece_around_every_unit(sheet):
    pieces = sheet.sheet()
    reached, todo = set(), [0]
    while todo:
        index = todo.pop()
        if index not in reached:
            reached.add(index)
            todo += [other for other, rect in enumerate(pieces)
                     if other not in reached and _touch(pieces[index], rect)]
    assert reached == set(range(len(pieces)))
    for unit in mimcaps(sheet):
        assert covered(unit.grown(caps.SHEET_AROUND_CAPM), pieces)
    # the windows leave the sheet between the units whole (capm.2b in the KLayout deck)
    for window in sheet.windows():
        assert min(distance(window, unit) for unit in mimcaps(sheet)) >= 840


def _overlap(a: Rect, b: Rect) -> bool:
    return min(a.x1, b.x1) > max(a.x0, b.x0) and min(a.y1, b.y1) > max(a.y0, b.y0)


def _touch(a: Rect, b: Rect) -> bool:
    overlap_x = min(a.x1, b.x1) - max(a.x0, b.x0)
    overlap_y = min(a.y1, b.y1) - max(a.y0, b.y0)
    return (overlap_x > 0 and overlap_y >= 0) or (overlap_y > 0 and overlap_x >= 0)


@pytest.mark.parametrize("sheet", sheets())
def test_no_via2_on_or_near_a_mimcap(sheet):
    drawing = sheet.draw()
    sites = sheet.via2_sites()
    assert sites
    for via2 in layer(drawing, "via2") + sites:
        assert min(distance(via2, unit) for unit in mimcaps(sheet)) >= caps.VIA2_TO_CAPM
    for site in sites:
        # on the sheet, with metal 3 around any via2 in it
        assert site.width >= caps.VIA2 and site.height >= caps.VIA2
        assert covered(site.grown(caps.M3_AROUND_VIA2), sheet.sheet())
        assert not any(_overlap(site, tie) for tie in sheet.tie_vias())


def test_via2_sites_lie_in_the_gaps_and_free_slot():
    sheet = reference()
    sites = sheet.via2_sites()
    w = sheet.unit_w_nm
    # one strip down every gap between columns, the whole height of the sheet less met3.4
    for column in range(1, COLUMNS):
        x0 = 140 + column * (w + 840) - 840 + 100
        assert Rect(x0, 25, x0 + 640, sheet.extent.y1 - 25) in sites
    # the capm.3 margin is too narrow for a via2; a wider margin holds them
    assert not [site for site in sites if site.y1 <= 140 or site.x1 <= 140]
    wide = CapacitorSheet.from_sizing(TABLE, columns=COLUMNS, rows=ROWS, margin=0.405)
    assert [site for site in wide.via2_sites() if site.y1 <= 405]


@pytest.mark.parametrize("sheet", sheets())
def test_via3_off_the_units(sheet):
    """capm.5: the via3 areas outside the units keep 0.08 um (the cut 0.14 um) from them."""
    for via3 in layer(sheet.draw(), "via3"):
        assert min(distance(via3, unit) for unit in mimcaps(sheet)) >= 80


@pytest.mark.parametrize("sheet", sheets())
def test_top_plates(sheet):
    drawing = sheet.draw()
    contacts = layer(drawing, "mimcapcontact")
    metal4 = sheet.metal4()
    assert len(contacts) == len(mimcaps(sheet))
    for unit, contact in zip(mimcaps(sheet), contacts):
        assert contact == unit.grown(-caps.CAPM_AROUND_MIMCC)
    for net, units in sheet.mimcaps.items():
        for unit in units:
            assert unit.grown(-caps.CAPM_AROUND_MIMCC + caps.M4_AROUND_MIMCC) in metal4[net]
    # the metal 4 of each net is one piece
    for net, rects in metal4.items():
        if net == "vss":
            continue
        reached, todo = set(), [0]
        while todo:
            index = todo.pop()
            if index not in reached:
                reached.add(index)
                todo += [other for other, rect in enumerate(rects) if _touch(rects[index], rect)]
        assert reached == set(range(len(rects))), net
    # different nets apart by the wide-metal spacing
    nets = list(metal4)
    for i, first in enumerate(nets):
        for second in nets[i + 1:]:
            assert min(distance(a, b) for a in metal4[first] for b in metal4[second]) >= caps.WIDE_METAL_SPACE


@pytest.mark.parametrize("sheet", sheets())
def test_metal5_covers_the_vo_and_vref_metal(sheet):
    drawing = sheet.draw()
    plates = layer(drawing, "metal5")
    assert plates == [sheet.extent]
    plate = plates[0]
    assert min(plate.width, plate.height) >= caps.M5_WIDTH
    for net in sheet.ports[:-1]:
        for rect in sheet.metal4()[net]:
            assert inside(rect, plate)
    for rect in layer(drawing, "metal3") + layer(drawing, "mimcap"):
        assert inside(rect, plate)
    # the VSS ties: via4 on every island, inside the plate by met5.3, down by via3 to the sheet
    islands = sheet.islands()
    assert islands and layer(drawing, "via4") == islands
    for island in islands:
        assert min(island.width, island.height) >= caps.VIA4
        assert inside(island, plate, caps.M5_AROUND_VIA4)
        assert any(inside(tie, island) for tie in sheet.tie_vias())
    for tie in sheet.tie_vias():
        assert covered(tie.grown(caps.M3_AROUND_VIA3), sheet.sheet())


def test_subtract():
    base = Rect(0, 0, 100, 100)
    pieces = subtract(base, [Rect(20, 20, 40, 40), Rect(-10, 90, 200, 200)])
    assert sum(rect.width * rect.height for rect in pieces) == 100 * 100 - 20 * 20 - 100 * 10
    assert not any(a != b and _overlap(a, b) for a in pieces for b in pieces)
    assert subtract(base, []) == [base]
    assert subtract(base, [base.grown(5)]) == []


# the test cell in Magic and in the KLayout deck

@pytest.fixture(scope="module")
def testcell(tmp_path_factory):
    need("magic")
    magdir = tmp_path_factory.mktemp("capacitors")
    name = "vref_capacitors"
    path = write_testcell(reference(), magdir, name)
    script = "\n".join([
        f"load {name}", "select top cell",
        "drc style drc(full)", "drc check", "drc catchup",
        'puts "MALLARD_DRC [drc list count total]"',
        'foreach {why boxes} [drc listall why] { puts "MALLARD_WHY $why" }',
        f"gds write {name}.gds",
        "extract all", "ext2spice lvs", "ext2spice",
    ])
    log = run_magic(script, magdir, f"check_{name}")
    return {"mag": path, "log": log, "gds": magdir / f"{name}.gds", "spice": magdir / f"{name}.spice",
            "name": name}


def test_testcell_ports_on_metal(testcell):
    layout = read_mag(testcell["mag"])
    assert {(text, kind) for text, kind, _ in layout.labels} == {
        ("vo", "metal2"), ("vref", "metal2"), ("vss", "metal5")}


def test_testcell_is_clean_in_magic(testcell):
    found = re.search(r"^MALLARD_DRC (\d+)$", testcell["log"], re.M)
    assert found, "Magic printed no DRC count"
    assert int(found.group(1)) == 0, re.findall(r"^MALLARD_WHY .*$", testcell["log"], re.M)


def test_testcell_extracts_the_units(testcell):
    spice = testcell["spice"].read_text()
    assert f".subckt {testcell['name']} vo vref vss" in spice
    devices = [line.split() for line in spice.splitlines() if line[:1] in "XCRDMQ" and line.strip()]
    found = Counter()
    for name, top, bottom, model, *params in devices:
        values = dict(param.lower().split("=") for param in params)
        found[(top, bottom, model, float(values["w"]), float(values["l"]))] += 1
    expected = Counter()
    for capacitor, net in caps.SIZING_NETS.items():
        entry = TABLE[capacitor]
        expected[(net, "vss", entry["model"], entry["w"], entry["l"])] += entry["count"]
    assert found == expected


def test_testcell_is_clean_in_the_klayout_deck(testcell):
    need("klayout")
    deck = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "klayout" / "drc" / "sky130A_mr.drc"
    report = testcell["gds"].with_suffix(".lyrdb")
    result = subprocess.run(
        ["klayout", "-b", "-r", str(deck), "-rd", f"input={testcell['gds']}", "-rd", f"report={report}",
         "-rd", f"top_cell={testcell['name']}", "-rd", "feol=true", "-rd", "beol=true",
         "-rd", "offgrid=true", "-rd", "floating_met=true"],
        capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stderr[-2000:]
    assert "START: 89/44 (capm)" in result.stdout
    items = ET.parse(report).getroot().find("items")
    assert Counter(item.find("category").text for item in items) == Counter()
