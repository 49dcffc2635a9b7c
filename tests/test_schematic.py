import re

import pytest

from conftest import CASES, need
from mallard_cells.schematic import SYMBOLS, netlist

CRASH = CASES / "pocket_netlist_crash"
TOP = CRASH / "pocket_netlist_crash.sch"


@pytest.fixture(autouse=True)
def tools():
    need("xschem")


@pytest.fixture
def case_library(monkeypatch):
    # the case names its symbols and primitive schematics without a folder
    monkeypatch.setenv("XSCHEM_USER_LIBRARY_PATH", f"{SYMBOLS}:{CRASH}")


def devices_by_subcircuit(text: str) -> dict[str, int]:
    found = {}
    for name, body in re.findall(r"^\.subckt (\S+)[^\n]*\n(.*?)^\.ends", text, re.M | re.S):
        found[name] = len(re.findall(r"^X\S+ .* sky130_fd_pr__nfet_g5v0d10v5 ", body, re.M))
    return found


def test_pocket_with_core_schematics_netlists(tmp_path, case_library):
    text = netlist(TOP, tmp_path).read_text()
    found = devices_by_subcircuit(text)
    assert found["pocket_netlist_crash"] == 1
    assert found["stack_nfet_g5v0d10v5_w11945_l755_s1_c1"] == 3
    assert found["idmirror_nfet_g5v0d10v5_w49610_l21010_r3_1"] == 8
    assert sum(found.values()) == 12
    assert "x1 D1 G1 S1 B1 stack_nfet_g5v0d10v5_w11945_l755_s1_c1" in text
    assert "x3 IN3 OUT3 S3 B3 idmirror_nfet_g5v0d10v5_w49610_l21010_r3_1" in text


# damaged schematics

@pytest.mark.parametrize("damage", ["open brace", "stray record"])
def test_garbled_schematic_fails(tmp_path, case_library, damage):
    text = TOP.read_text()
    if damage == "open brace":
        text = text[:text.index("{name=R3") + len("{name=R3")]
    else:
        text = text.replace("\nC {pocket.sym}", "\nthis is not an xschem record\nC {pocket.sym}")
    sheet = tmp_path / "pocket_netlist_crash.sch"
    sheet.write_text(text)
    with pytest.raises(RuntimeError, match="no netlist"):
        netlist(sheet, tmp_path / "out")


def test_netlist_needs_gzip(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(RuntimeError, match="gzip is not on PATH"):
        netlist(TOP, tmp_path / "out")


# A sheet that loads many symbols. Each instance below carries its own schematic= attribute,
# which xschem loads as one more symbol beside stacked_array.sym and lab_pin.sym. With its
# undo on disk, xschem 3.4.7 netlisted 48 such instances (50 symbols on the sheet) and stopped
# with signal 11 at 49, 50, 51, 52, 60 and 100 of them, and at 48 with an iopin.sym added; the
# reference schematic loads 6 symbols. The writer has no workaround for it yet, so the case
# of 49 is a listed miss: it is expected to fail and CI prints it.

STACK = CRASH / "stack_nfet_g5v0d10v5_w11945_l755_s1_c1.sch"


def many_schematics_sheet(folder, count):
    """A sheet of count stacked-array instances, each with its own copy of the stack's schematic."""
    lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    for index in range(count):
        name = f"stack_copy{index}"
        (folder / f"{name}.sch").write_text(STACK.read_text().replace(STACK.stem, name))
        x = 300 * index
        lines.append(f"C {{stacked_array.sym}} {x} 0 0 0 {{name=x{index} model=nfet_g5v0d10v5 W=11.945 "
                     f"L=0.755 series=1 columns=1 dummies=2 guard_ring=1 schematic={name}.sch}}")
        for pin, x_pin, y_pin, flip in (("D", 20, -30, 0), ("G", -20, 0, 1), ("S", 20, 30, 0), ("B", 20, 0, 0)):
            lines.append(f"C {{lab_pin.sym}} {x + x_pin} {y_pin} 0 {flip} {{name=l{pin}{index} lab={pin}{index}}}")
    sheet = folder / f"many_schematics_{count}.sch"
    sheet.write_text("\n".join(lines) + "\n")
    return sheet


@pytest.mark.parametrize("count", [
    48,
    pytest.param(49, marks=pytest.mark.xfail(
        strict=True, raises=RuntimeError,
        reason="listed miss: xschem 3.4.7 segfaults on a sheet of more than 50 symbols, counting "
               "each distinct schematic= attribute, and the writer has no workaround")),
])
def test_sheet_of_many_schematics_netlists(tmp_path, monkeypatch, count):
    monkeypatch.setenv("XSCHEM_USER_LIBRARY_PATH", f"{SYMBOLS}:{tmp_path}")
    text = netlist(many_schematics_sheet(tmp_path, count), tmp_path / "out").read_text()
    found = devices_by_subcircuit(text)
    # each copy of the stack holds its device and its two dummies
    assert [found[f"stack_copy{index}"] for index in range(count)] == [3] * count
    assert len(re.findall(r"^x\d+ D\d+ G\d+ S\d+ B\d+ stack_copy\d+$", text, re.M)) == count
