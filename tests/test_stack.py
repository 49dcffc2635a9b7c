import pytest

from mallard_cells import rules
from mallard_cells.stack import INNER_DIFFUSION, StackedArray


def gates(drawing, stack):
    """Poly shapes that cross the first row's diffusion, left to right."""
    diffusion = [rect for layer, rect in drawing.shapes if layer == stack.device.diff][0]
    return sorted({(rect.x0, rect.x1) for layer, rect in drawing.shapes
                   if layer == "poly" and rect.y0 < diffusion.y0 and rect.y1 > diffusion.y1})


@pytest.mark.parametrize("device, w, l, series, columns", [
    ("nfet_01v8", 0.42, 20, 4, 1),
    ("nfet_g5v0d10v5", 1, 20, 4, 2),
    ("pfet_g5v0d10v5", 0.42, 10, 2, 1),
    ("nfet_01v8", 0.42, 0.15, 1, 1),
])
def test_stack_drawing(device, w, l, series, columns):
    stack = StackedArray.create(device, w, l, series, columns)
    drawing = stack.draw()
    spans = gates(drawing, stack)
    assert len(spans) == series + 2
    active = spans[1:-1]
    assert all(x1 - x0 == stack.unit_nm for x0, x1 in spans)
    assert [b[0] - a[1] for a, b in zip(active, active[1:])] == [INNER_DIFFUSION] * (series - 1)
    contacts = [rect for layer, rect in drawing.shapes if layer == stack.device.diff_contact]
    assert len(contacts) == 4 * columns
    # no contact between the active gates: inner diffusions stay uncontacted
    assert not [rect for rect in contacts if active[0][1] < rect.x0 < active[-1][0]]
    assert sum(1 for kind, _ in drawing.markers if kind == "dummy") == 2 * columns
    assert set(drawing.pins) == {"D", "G", "S", "B"}
    for _, rect in drawing.shapes:
        assert all(value % 5 == 0 for value in (rect.x0, rect.y0, rect.x1, rect.y1))
    wells = [rect for layer, rect in drawing.shapes if layer == "nwell"]
    assert bool(wells) == stack.device.in_nwell


def test_stack_netlist():
    stack = StackedArray.create("nfet_01v8", 0.42, 20, 4, 2)
    devices = stack.transistors({"D": "d", "G": "g", "S": "s", "B": "b"})
    assert len(devices) == 2 * (4 + 2)
    dummies = [device for device in devices if device.dummy]
    assert {(device.drain, device.source, device.gate) for device in dummies} == {("d", "d", "b"), ("s", "s", "b")}
    first = [device for device in devices if device.name.startswith("M1_")]
    assert first[0].drain == "d" and first[-1].source == "s"
    assert all(a.source == b.drain for a, b in zip(first, first[1:]))
    assert all(device.l_nm == 5000 and device.w_nm == 420 for device in devices)


def test_gate_strap_meets_metal_area():
    drawing = StackedArray.create("nfet_01v8", 0.42, 0.15, 1).draw()
    _, gate = drawing.pins["G"]
    assert gate.width * gate.height >= rules.M1_AREA
