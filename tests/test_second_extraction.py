import json
import random
import re
import runpy
from dataclasses import replace

import klayout.db as db
import pytest

from conftest import CASES, ROOT
from mallard_cells.kit import pdk_root
from mallard_cells.vref.extraction import ExtractionError, Terminal, Transistor
from mallard_cells.vref.second_extraction import (THIN, TOLERANCE, compare, extract, junction_sums,
                                                  kit_layers, main, read_netlist)

GDS = ROOT / "build" / "extracted" / "mallard_vref.gds"
REPAIRED = ROOT / "build" / "vref" / "repaired" / "mallard_vref.spice"
RAW = ROOT / "build" / "extracted" / "mallard_vref.spice"
DRAWING = CASES / "second_extraction" / "make_shared_diffusion.py"
MAGIC = ROOT / "tests" / "fixtures" / "shared_diffusion.spice"

STACKED = Transistor(THIN, 16, 5, "vp", "vref", Terminal("vo", 2.32, 16.29), Terminal("$7", 1.68, 16.21))
TABLE = json.loads((ROOT / "cells" / "vref" / "sizing.json").read_text())
# every finger of every row of a kit device, one junction entry a row, and every device of a
# stack, its dummies included
DRAWN = sum(len(entry["junctions"]) * (entry["fingers"] if entry["form"] == "device" else 1)
            for entry in TABLE["devices"].values())


def _built(path):
    if not path.exists():
        pytest.fail(f"{path} is not built; run make vref-extracted")
    return path


@pytest.fixture(scope="module")
def klayout():
    return extract(_built(GDS))


@pytest.fixture(scope="module")
def repaired():
    return read_netlist(_built(REPAIRED))


@pytest.fixture(scope="module")
def shared(tmp_path_factory):
    path = tmp_path_factory.mktemp("second_extraction") / "shared_diffusion.gds"
    runpy.run_path(str(DRAWING))["main"](path)
    return path


def _shift(transistor, figure, amount):
    terminal = transistor.drain if figure in ("ad", "pd") else transistor.source
    if figure in ("ad", "as"):
        moved = replace(terminal, area=terminal.area + amount)
    else:
        moved = replace(terminal, perimeter=terminal.perimeter + amount)
    return replace(transistor, **{"drain" if figure in ("ad", "pd") else "source": moved})


def _failed(pairs):
    return [pair for pair in pairs if not pair.holds]


# the built reference

def test_the_repaired_netlist_agrees_with_klayout(klayout, repaired):
    assert len(klayout) == len(repaired) == DRAWN
    assert [pair.line() for pair in _failed(compare(klayout, repaired))] == []


def test_the_raw_netlist_differs_on_the_six_shorted_dummies(klayout):
    failed = _failed(compare(klayout, read_netlist(_built(RAW))))
    assert len(failed) == 6
    assert all(pair.netlist.shorted for pair in failed)


def test_the_sums_of_klayout_and_the_repaired_netlist_agree(klayout, repaired):
    ours, theirs = junction_sums(klayout), junction_sums(repaired)
    assert set(ours) == set(theirs)
    for key, (area, perimeter) in ours.items():
        assert theirs[key] == (pytest.approx(area, abs=TOLERANCE), pytest.approx(perimeter, abs=TOLERANCE))
    raw = junction_sums(read_netlist(_built(RAW)))
    assert raw[("vo", "vref")][0] > ours[("vo", "vref")][0] + 1


# how the two extractors split a diffusion

def test_klayout_splits_shared_diffusion_as_magic_does(shared):
    klayout = extract(shared)
    pairs = compare(klayout, read_netlist(MAGIC))
    assert len(pairs) == 7
    # a stepped region between gates of w 2 and w 1 is halved, not split by width
    wide = next(item for item in klayout if item.w == pytest.approx(2))
    assert sorted([wide.drain.area, wide.source.area]) == pytest.approx([1.0, 1.4])
    # only the dummy differs, because ext2spice gives its empty side the whole vdd node
    failed, = _failed(pairs)
    assert failed.klayout.shorted and failed.klayout.drain.node == "vdd"
    assert sorted([failed.klayout.drain.area, failed.klayout.source.area]) == pytest.approx([0.5, 0.5])
    assert sorted([failed.netlist.drain.area, failed.netlist.source.area]) == pytest.approx([0.5, 1.5])


# the tolerance

@pytest.mark.parametrize("figure", ["ad", "ps"])
@pytest.mark.parametrize("amount, holds", [
    (TOLERANCE * 1.01, False),
    (-TOLERANCE * 1.01, False),
    (TOLERANCE * 0.99, True),
    (-TOLERANCE * 0.99, True),
])
def test_one_device_at_the_tolerance(klayout, repaired, figure, amount, holds):
    index = next(index for index, item in enumerate(repaired) if item.drain.node == "vdd")
    changed = list(repaired)
    changed[index] = _shift(repaired[index], figure, amount)
    failed = _failed(compare(klayout, changed))
    assert len(failed) == (0 if holds else 1)


@pytest.mark.parametrize("first, second", [("ad", "ps"), ("ps", "ad")])
def test_the_largest_difference_is_named(first, second):
    other = _shift(_shift(STACKED, first, 0.02), second, 0.01)
    pair, = compare([STACKED], [other])
    assert pair.worst == (first, pytest.approx(0.02))
    assert not pair.holds


def test_drain_and_source_may_be_swapped():
    swapped = replace(STACKED, drain=Terminal("m4_n1_1", 1.68, 16.21), source=Terminal("vo", 2.32, 16.29))
    pair, = compare([STACKED], [swapped])
    assert pair.holds


def test_each_terminal_keeps_its_net():
    moved = replace(STACKED, drain=Terminal("vo", 1.68, 16.21), source=Terminal("m4_n1_1", 2.32, 16.29))
    pair, = compare([STACKED], [moved])
    assert not pair.holds


@pytest.mark.parametrize("drain, source", [((1.68, 16.21), (2.0, 17.0)), ((2.0, 17.0), (1.68, 16.21))])
def test_two_inner_terminals_are_read_either_way(drain, source):
    inner = replace(STACKED, drain=Terminal("$5", 1.68, 16.21), source=Terminal("$6", 2.0, 17.0))
    other = replace(STACKED, drain=Terminal("m4_n1_2", *drain), source=Terminal("m4_n1_3", *source))
    pair, = compare([inner], [other])
    assert pair.holds


def test_the_outcome_does_not_depend_on_order(klayout, repaired):
    changed = list(repaired)
    changed[0] = _shift(changed[0], "pd", 0.01)
    expected = [pair.line() for pair in compare(klayout, changed)]
    assert len(_failed(compare(klayout, changed))) == 1
    orders = [(klayout[::-1], changed), (klayout, changed[::-1])]
    for seed in range(3):
        shuffle = random.Random(seed)
        orders.append((shuffle.sample(klayout, len(klayout)), shuffle.sample(changed, len(changed))))
    for ours, theirs in orders:
        assert [pair.line() for pair in compare(ours, theirs)] == expected


@pytest.mark.parametrize("side", ["klayout", "repaired"])
def test_a_device_without_partner_fails(klayout, repaired, side):
    pairs = compare(klayout[1:], repaired) if side == "klayout" else compare(klayout, repaired[1:])
    failed, = _failed(pairs)
    assert (failed.klayout if side == "klayout" else failed.netlist) is None


def test_the_sums_lump_inner_nets():
    second = replace(STACKED, drain=Terminal("$7", 1.68, 16.21), source=Terminal("$6", 1.68, 16.21))
    sums = junction_sums([STACKED, second])
    assert sums == {("vo", "vref"): pytest.approx((2.32, 16.29)), ("inner", "vref"): pytest.approx((5.04, 48.63))}


# inputs that must fail

def test_a_missing_gds_fails(tmp_path):
    with pytest.raises(ExtractionError, match="no such GDS"):
        extract(tmp_path / "missing.gds")


def test_junk_bytes_fail(tmp_path):
    path = tmp_path / "junk.gds"
    path.write_bytes(random.Random(1).randbytes(600))
    with pytest.raises(ExtractionError, match="not a GDS stream"):
        extract(path)


def test_a_truncated_gds_fails(tmp_path, shared):
    path = tmp_path / "truncated.gds"
    path.write_bytes(shared.read_bytes()[:1200])
    with pytest.raises(ExtractionError, match="KLayout cannot read it"):
        extract(path)


def _clear(name):
    return lambda layout, top, layers: top.shapes(layout.layer(*layers[name])).clear()


def _add(name, *box):
    return lambda layout, top, layers: top.shapes(layout.layer(*layers[name])).insert(db.Box(*box))


def _text(string, x, y):
    return lambda layout, top, layers: top.shapes(layout.layer(*layers["li1.label"])).insert(db.Text(string, x, y))


def _both(*edits):
    return lambda layout, top, layers: [edit(layout, top, layers) for edit in edits]


@pytest.mark.parametrize("edit, message", [
    (_clear("poly.drawing"), "finds no transistor"),
    (_clear("li1.label"), "has no label"),
    (_text("vref", 20000, 20000), "vref lies on no connected shape"),
    (_both(_add("li1.drawing", 8000, 0, 8500, 500), _text("vss", 8200, 200)), "vss names 2 unconnected nets"),
    (_text("vref", 6250, 4400), "carries the labels vref,vss|carries the labels vss,vref"),
    (_both(_add("diff.drawing", 10000, 0, 11000, 1000), _add("poly.drawing", 10400, -200, 10600, 1200),
           _add("psdm.drawing", 9800, -300, 11200, 1300)), "outside n\\+ implant"),
    (_add("hvi.drawing", 400, 4700, 1100, 6100), "both thin- and thick-oxide"),
])
def test_a_damaged_layout_fails(tmp_path, shared, edit, message):
    layout = db.Layout()
    layout.read(str(shared))
    edit(layout, layout.top_cell(), kit_layers())
    path = tmp_path / "damaged.gds"
    layout.write(str(path))
    with pytest.raises(ExtractionError, match=message):
        extract(path)


def test_a_missing_layer_properties_file_fails(tmp_path):
    with pytest.raises(ExtractionError, match="cannot be read"):
        kit_layers(tmp_path / "missing.lyp")


def test_layer_properties_without_the_thick_oxide_layer_fail(tmp_path):
    kit = pdk_root() / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
    path = tmp_path / "sky130A.lyp"
    path.write_text(kit.read_text().replace("<name>hvi.drawing", "<name>hvi.other"))
    with pytest.raises(ExtractionError, match="names no layer hvi.drawing"):
        kit_layers(path)


# the command

def _arguments(repaired=None, raw=None):
    return ["--gds", str(_built(GDS)), "--repaired", str(repaired or _built(REPAIRED)),
            "--raw", str(raw or _built(RAW))]


def test_the_command_holds_and_prints_the_table(capsys):
    assert main(_arguments()) == 0
    out = capsys.readouterr().out
    assert f"second extraction holds: {DRAWN} devices" in out
    row = next(line.split() for line in out.splitlines() if line.split()[:2] == ["vo", "vref"])
    assert row[2] == row[3] and float(row[4]) > float(row[3])


def test_the_command_fails_when_a_device_differs(tmp_path, capsys):
    text = _built(REPAIRED).read_text()
    line = next(line for line in text.splitlines() if re.match(r"X\S+ .*fet.* ad=", line))
    value = float(re.search(r" ad=(\S+)", line)[1])
    path = tmp_path / "changed.spice"
    path.write_text(text.replace(line, re.sub(r" ad=\S+", f" ad={value + 0.01:g}", line)))
    assert main(_arguments(path)) == 1
    assert "differs" in capsys.readouterr().out


@pytest.mark.parametrize("damage", ["missing", "garbled"])
def test_the_command_fails_on_an_unreadable_netlist(tmp_path, capsys, damage):
    path = tmp_path / "raw.spice"
    if damage == "garbled":
        path.write_text("* no transistor here\n.end\n")
    assert main(_arguments(raw=path)) == 1
    assert "cannot run" in capsys.readouterr().err
