import json

import pytest

from conftest import need
from mallard_cells import rules
from mallard_cells.device import probe
from mallard_cells.drawing import Transistor
from mallard_cells.junctions import DrawnTransistor, drawn_transistors, extent, primitive, ringed_extent
from mallard_cells.kit import device_type
from mallard_cells.magic import MagicScript, read_mag, run_magic
from mallard_cells.ring import CLEARANCE
from mallard_cells.vref.sizing.circuit import DeviceSize
from mallard_cells.placement import CONTACTED_END, INNER_DIFFUSION
from mallard_cells.testcells import PORTS

NETS = {"D": "vo", "G": "vp", "S": "vss", "B": "vss"}
STACK = DeviceSize("nfet_01v8", "stack", 0.42, 20, series=4)
DEVICE = DeviceSize("nfet_g5v0d10v5", "device", 4, 1, fingers=2)


def drawn_diffusion(size, workdir):
    """Source and drain diffusion that Magic wrote for the primitive and its kit cells, in um2."""
    need("magic")
    drawn = primitive(size)
    script = MagicScript("junction_check")
    drawing = drawn.draw(workdir / "probes")
    drawing.write(script, [port for port in PORTS if port in drawing.pins])
    magdir = workdir / "mag"
    run_magic(script.text(), magdir, "junction_check")

    cells, pending = [], ["junction_check"]
    while pending:
        cell = read_mag(magdir / f"{pending.pop()}.mag")
        cells.append(cell)
        pending += cell.uses
    layers = (drawn.device.diff, drawn.device.diff_contact)
    return sum(rect.width * rect.height for cell in cells for rect in cell.rects(*layers)) / 1e6


@pytest.mark.parametrize("size", [STACK, DEVICE], ids=["stack", "device"])
def test_junctions_add_up_to_the_drawn_diffusion(size, tmp_path):
    drawn = drawn_diffusion(size, tmp_path)
    found = drawn_transistors(size, NETS, tmp_path / "probes")
    assert drawn > 0
    assert sum(device.ad + device.as_ for device in found) == pytest.approx(drawn, rel=1e-3)


def test_device_counts_its_columns(tmp_path):
    need("magic")
    device, = drawn_transistors(DEVICE, NETS, tmp_path)
    assert (device.name, device.drain, device.source, device.fingers) == ("M1", "vo", "vss", 2)
    # the drain has both outer columns, the source the one between the fingers
    assert device.ad == pytest.approx(2 * 2 * 0.29)
    assert device.as_ == pytest.approx(2 * 0.29)
    assert device.pd == pytest.approx(2 * 2 * (2 + 0.29))
    assert device.ps == pytest.approx(2 * (2 + 0.29))


def test_cache_without_gates_is_probed_again(tmp_path):
    need("magic")
    kind = device_type("nfet_g5v0d10v5")
    shape = probe(kind, 2000, 1000, 2, tmp_path)
    assert [gate.width for gate in shape.gates] == [1000, 1000]
    cache = tmp_path / "nfet_g5v0d10v5_w2000_l1000_nf2.json"
    old = json.loads(cache.read_text())
    del old["gates"]
    cache.write_text(json.dumps(old))
    assert probe(kind, 2000, 1000, 2, tmp_path) == shape
    assert "gates" in json.loads(cache.read_text())


def test_inner_diffusion_is_split_evenly(tmp_path):
    found = {device.name: device for device in drawn_transistors(STACK, NETS, tmp_path)}
    inner = 0.42 * INNER_DIFFUSION / 1000 / 2
    for k in range(1, 4):
        assert found[f"M1_{k}"].as_ == pytest.approx(inner)
        assert found[f"M1_{k + 1}"].ad == pytest.approx(inner)
        assert found[f"M1_{k}"].ps == pytest.approx(0.42 + INNER_DIFFUSION / 1000)
    contacted = 0.42 * CONTACTED_END / 1000
    assert found["M1_1"].ad == pytest.approx(found["MD1_d"].as_) == pytest.approx(contacted / 2)
    assert found["M1_4"].as_ == pytest.approx(found["MD1_s"].ad) == pytest.approx(contacted / 2)
    for device in found.values():
        assert min(device.ad, device.as_, device.pd, device.ps) > 0


def test_dummies_sit_on_drain_and_source(tmp_path):
    size = DeviceSize("nfet_01v8", "stack", 0.42, 20, series=4, columns=2)
    found = drawn_transistors(size, NETS, tmp_path)
    expected = primitive(size).transistors(NETS)
    assert [(d.name, d.drain, d.gate, d.source, d.body, d.dummy) for d in found] == \
        [(t.name, t.drain, t.gate, t.source, t.body, t.dummy) for t in expected]
    dummies = {device.name: device for device in found if device.dummy}
    assert sorted(dummies) == ["MD1_d", "MD1_s", "MD2_d", "MD2_s"]
    outer = 0.42 * CONTACTED_END / 1000
    for column in (1, 2):
        drain_side, source_side = dummies[f"MD{column}_d"], dummies[f"MD{column}_s"]
        assert (drain_side.drain, drain_side.source) == ("vo", "vo")
        assert (source_side.drain, source_side.source) == ("vss", "vss")
        # the bridged outer diffusion is all the dummy's own
        assert drain_side.ad == pytest.approx(outer)
        assert source_side.as_ == pytest.approx(outer)
    per_column = 4 * outer + 3 * 0.42 * INNER_DIFFUSION / 1000
    assert sum(device.ad + device.as_ for device in found) == pytest.approx(2 * per_column)


def test_spice_line_carries_the_numbers(tmp_path):
    found = {device.name: device for device in drawn_transistors(STACK, NETS, tmp_path)}
    assert found["M1_1"].spice("m4") == ("xm4_M1_1 vo vp n1_1 vss sky130_fd_pr__nfet_01v8 "
                                         "w=0.42 l=5 nf=1 ad=0.0609 as=0.0441 pd=0.71 ps=0.63")
    assert found["MD1_s"].spice("m4").startswith("xm4_MD1_s vss vss vss vss sky130_fd_pr__nfet_01v8 ")
    third = DrawnTransistor(Transistor("M1", "nfet_g5v0d10v5", "d", "g", "s", "b", 335, 500, 3),
                            2 / 3, 1 / 7, 10 / 3, 1234567.8)
    assert third.spice("x").endswith("w=0.335 l=0.5 nf=3 ad=0.666667 as=0.142857 "
                                     "pd=3.33333 ps=1.23457e+06")


def test_extent_with_and_without_ring(tmp_path):
    bare = extent(STACK, tmp_path)
    assert bare == primitive(STACK).draw().bbox()
    assert ringed_extent(STACK, tmp_path) == bare.grown(CLEARANCE + rules.CONTACT)


def test_missing_net_refused(tmp_path):
    with pytest.raises(ValueError, match="B"):
        drawn_transistors(STACK, {"D": "d", "G": "g", "S": "s"}, tmp_path)
