import importlib.util
import sys

import pytest

from conftest import ROOT, need
from mallard_cells.junctions import drawn_transistors
from mallard_cells.sizes import DeviceSize

SCRIPT = ROOT / "benches" / "review" / "stack_forms.py"
PORTS = {pin: pin for pin in "DGSB"}
# M1 of the sizing table: nfet_01v8, W = 0.8 um, four devices of L = 5 um in series
M1 = DeviceSize("nfet_01v8", "stack", 0.8, 20, series=4)
W = 0.8
# licon.5c, licon.1 and licon.11: diffusion edge to contact, contact, contact to gate
CONTACTED = 0.06 + 0.17 + 0.06
POLY_SPACE = 0.21


@pytest.fixture(scope="module")
def forms():
    spec = importlib.util.spec_from_file_location("stack_forms", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    sys.modules["stack_forms"] = module
    spec.loader.exec_module(module)
    return module


def piece(length: float) -> tuple[float, float]:
    return length * W, 2 * (length + W)


def test_kit_cell_stack_junctions_by_hand(forms, tmp_path):
    need("magic")
    found = forms.junctions(forms.KitStack.of(M1).transistors(PORTS, tmp_path))
    area, perimeter = piece(CONTACTED)
    assert found["inner"] == pytest.approx((3 * 2 * area, 3 * 2 * perimeter))
    assert found["D"] == pytest.approx((area, perimeter))
    assert found["S"] == pytest.approx((area, perimeter))
    assert found["B"] == pytest.approx((4 * area, 4 * perimeter))


def test_stacked_array_junctions_by_hand(forms, tmp_path):
    found = forms.junctions(drawn_transistors(M1, PORTS, tmp_path))
    inner, contacted = piece(POLY_SPACE), piece(CONTACTED)
    assert found["inner"] == pytest.approx((3 * inner[0], 3 * inner[1]))
    assert found["D"] == pytest.approx((2 * contacted[0], 2 * contacted[1]))
    assert found["B"] == (0.0, 0.0)


def test_kept_form_leaks_less_in_no_more_area(forms):
    def form(kind, leakage, box):
        return forms.Form("M1", kind, None, [], box=box, leakage={"bias 1": leakage})

    assert forms.kept(form("array", 1.0, (30, 3)), form("kit", 1.6, (32, 3))) == "array"
    assert forms.kept(form("array", 1.0, (30, 3)), form("kit", 0.8, (30, 3))) == "kit"
    assert forms.kept(form("array", 1.0, (30, 3)), form("kit", 0.8, (32, 3))) is None
