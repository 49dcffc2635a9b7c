"""Runs Magic and xschem, as `make` does."""

import pytest

from conftest import need
from mallard_cells.cli import main
from mallard_cells.device import probe
from mallard_cells.kit import device_type
from mallard_cells.magic import read_mag, run_magic
from mallard_cells.schematic import netlist
from mallard_cells.testcells import TestCell


@pytest.fixture(autouse=True)
def tools():
    need("magic")
    need("xschem")


def test_probe_reads_the_kit_generator(tmp_path):
    shape = probe(device_type("nfet_01v8"), 1000, 500, 2, tmp_path)
    assert len(shape.columns) == 3 and len(shape.gate_pads) == 2
    centres = [column.cx for column in shape.columns]
    # contact centres sit a gate length and twice the gate-to-contact centre apart
    assert [b - a for a, b in zip(centres, centres[1:])] == [500 + 290, 500 + 290]
    assert shape.diffusion.height == 1000
    cached = probe(device_type("nfet_01v8"), 1000, 500, 2, tmp_path)
    assert cached == shape


def test_build_one_test_cell(tmp_path):
    cell = TestCell.from_entry({"name": "tc_small", "primitive": "stacked_array", "device": "nfet_01v8",
                                "w": 0.42, "l": 10, "series": 2})
    paths = cell.build(tmp_path)
    layout = read_mag(paths["mag"])
    ports = {text for text, layer, _ in layout.labels if layer != "comment"}
    assert ports == {"D", "G", "S", "B"}
    markers = [text for text, layer, _ in layout.labels if layer == "comment"]
    assert sorted(markers) == ["mallard_dummy", "mallard_dummy", "mallard_guard_ring"]
    spice = paths["spice"].read_text()
    assert ".subckt tc_small D G S B" in spice
    assert spice.count("sky130_fd_pr__nfet_01v8 L=5 W=0.42") == 4
    assert "* guard ring R1 polarity p net B" in spice


def test_magic_error_fails(tmp_path):
    with pytest.raises(RuntimeError, match="magic failed"):
        run_magic("load broken -silent\nnot_a_magic_command 1 2", tmp_path, "broken")


def test_missing_schematic_fails(tmp_path):
    with pytest.raises(RuntimeError, match="no netlist"):
        netlist(tmp_path / "absent.sch", tmp_path)


def test_missing_symbol_fails(tmp_path):
    sheet = tmp_path / "lost.sch"
    sheet.write_text("v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
                     "C {iopin.sym} 0 0 0 0 {name=p1 lab=A}\n"
                     "C {no_such_library/no_such_symbol.sym} 100 0 0 0 {name=x1}\n")
    with pytest.raises(RuntimeError):
        netlist(sheet, tmp_path)


def test_command_refuses_bad_parameters(capsys):
    assert main(["tcl", "device", "device=nfet_01v8", "w=1", "l=0.5", "kit=nokit"]) == 2
    assert "nokit" in capsys.readouterr().err
    assert main(["tcl", "device", "device=nfet_01v8", "w=abc", "l=0.5"]) == 2
    assert main(["tcl", "device", "device=nfet_01v8", "w=1"]) == 2
    assert main(["tcl", "stacked_array", "device=nfet_01v8", "w=0.42", "l=20", "series=4", "bogus=1"]) == 2
    assert main(["build", "no_such_cell"]) == 2
    assert main(["tcl", "substrate_tap", "thick_oxide=yes"]) == 2
    assert main(["tcl", "common_centroid_pair", "device=nfet_01v8", "w=1", "l=0.5", "fingers=3"]) == 2
    assert main(["tcl", "ratioed_mirror", "order=common_centroid", "device=nfet_01v8", "w=1", "l=0.5",
                 "ratio=1:2.5"]) == 2
    assert main(["tcl", "ratioed_mirror", "device=nfet_01v8", "w=1", "l=0.5", "ratio=1:2"]) == 2


def test_command_prints_tcl(capsys, tmp_path):
    assert main(["tcl", "stacked_array", "device=nfet_01v8", "w=0.42", "l=20", "series=4",
                 "--out", str(tmp_path)]) == 0
    text = capsys.readouterr().out
    assert "load stack_nfet_01v8_w420_l20000_s4_c1 -silent" in text
    assert "paint ndiffc" in text and "label mallard_dummy c comment" in text
    assert main(["tcl", "device", "device=pfet_g5v0d10v5", "w=2", "l=0.5", "nf=2",
                 "--out", str(tmp_path)]) == 0
    assert "magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5" in capsys.readouterr().out
    assert main(["tcl", "interdigitated_pair", "device=nfet_01v8", "w=1", "l=0.5", "fingers=2",
                 "DA=OUT", "--out", str(tmp_path)]) == 0
    text = capsys.readouterr().out
    assert "label OUT c metal2" in text and "label mallard_dummy c comment" in text
    assert main(["tcl", "ratioed_mirror", "order=interdigitated", "device=pfet_g5v0d10v5", "w=1", "l=1",
                 "ratio=2:3", "--out", str(tmp_path)]) == 0
    assert "paint mvpdiff" in capsys.readouterr().out
