import tomllib

import pytest

from conftest import ROOT
from mallard_cells.device import Device
from mallard_cells.kit import ParameterError
from mallard_cells.stack import StackedArray
from mallard_cells.testcells import TestCell, load

CELLS = ROOT / "cells" / "primitives" / "testcells.toml"
BASE = {"name": "cell", "primitive": "device", "device": "nfet_01v8", "w": 1, "l": 0.5}


def test_signoff_lists_every_test_cell():
    configured = tomllib.loads((ROOT / "signoff" / "primitives.toml").read_text())["library"]["cells"]
    assert sorted(configured) == sorted(cell.name for cell in load(CELLS))


def test_test_cells_cover_the_first_primitives():
    cells = load(CELLS)
    devices = [cell.primitive for cell in cells if isinstance(cell.primitive, Device)]
    stacks = [cell.primitive for cell in cells if isinstance(cell.primitive, StackedArray)]
    assert any(d.w_nm == d.device.w_min_nm and d.l_nm == d.device.l_min_nm for d in devices)
    assert any(s.w_nm == 420 and s.series == 4 and s.unit_nm == 5000 for s in stacks)
    assert any(d.device.thick_oxide and d.w_nm >= 20_000 for d in devices)
    assert any(d.device.model == "pfet_g5v0d10v5" for d in devices)
    assert any(cell.substrate_tap for cell in cells)
    assert len(stacks) >= 2 and len(devices) >= 2


@pytest.mark.parametrize("change, match", [
    ({"colour": "red"}, "unknown keys"),
    ({"w": None}, "not a length"),
    ({"primitive": "resistor"}, "unknown primitive"),
    ({"name": "two words"}, "plain identifier"),
    ({"device": "pfet_g5v0d10v5", "guard_ring": False, "substrate_tap": True}, "n-well"),
    ({"guard_ring": False}, "guard ring or a substrate tap"),
    ({"primitive": "stacked_array", "series": 2, "guard_ring": False, "substrate_tap": True}, "guard ring"),
    ({"kit": "nokit"}, "nokit"),
    ({"guard_ring": "no"}, "true or false"),
])
def test_bad_entries_fail(change, match):
    with pytest.raises(ParameterError, match=match):
        TestCell.from_entry({**BASE, **change})


def test_missing_parameter_fails():
    entry = dict(BASE)
    del entry["l"]
    with pytest.raises(ParameterError, match="missing parameter"):
        TestCell.from_entry(entry)


def test_duplicate_and_empty_lists_fail(tmp_path):
    path = tmp_path / "cells.toml"
    path.write_text('[[cell]]\nname = "a"\nprimitive = "device"\ndevice = "nfet_01v8"\nw = 1\nl = 0.5\n' * 2)
    with pytest.raises(ParameterError, match="twice"):
        load(path)
    path.write_text("")
    with pytest.raises(ParameterError, match="no"):
        load(path)
    path.write_text("[[cell]\n")
    with pytest.raises(tomllib.TOMLDecodeError):
        load(path)


def test_test_cells_cover_the_pairs_and_mirrors():
    from mallard_cells.pairs import MatchedPair, RatioedMirror

    cells = load(CELLS)
    pairs = [cell.primitive for cell in cells if isinstance(cell.primitive, MatchedPair)]
    mirrors = [cell.primitive for cell in cells if isinstance(cell.primitive, RatioedMirror)]
    for order in ("interdigitated", "common_centroid"):
        held = {pair.device.model for pair in pairs if pair.order == order}
        assert held == {"nfet_01v8", "nfet_g5v0d10v5", "pfet_g5v0d10v5"}
    assert {"1:1", "1:4", "2:3"} <= {mirror.ratio for mirror in mirrors}
    assert all(cell.guard_ring for cell in cells if cell.primitive in pairs + mirrors)
    in_pockets = [primitive for cell in cells if cell.pockets for primitive in cell.primitives()]
    assert any(isinstance(primitive, MatchedPair) for primitive in in_pockets)
