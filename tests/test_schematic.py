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
