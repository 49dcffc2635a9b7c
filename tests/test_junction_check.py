import json
import re
import subprocess
import sys

import pytest

from conftest import CASES, ROOT, need
from mallard_cells.geometry import Rect
from mallard_cells.magic import MagCell, MagicScript, run_magic
from mallard_cells.pocket import DNWELL_SPACE
from mallard_cells.schematic import netlist
from mallard_cells.testcells import load
from mallard_cells.vref.junction_check import (HIGH, LOW, NODES, CheckError, Sums, check, counts_for, sets_of,
                                               extracted_sums, main, measure_wells, read_netlist, read_wells,
                                               table_sums, write_wells)
from mallard_cells.vref.sizing.netlist import leak_set, leaks_into_output

HERE = CASES / "junction_check"
FIXTURES = ROOT / "tests" / "fixtures"
SIZING = ROOT / "cells" / "vref" / "sizing.json"
TABLE = json.loads(SIZING.read_text())
RULE = (HERE / "rule.spice").read_text()
RULE_TABLE = json.loads((HERE / "rule_table.json").read_text())
UM = 1000


def sums(found):
    return {node: (value.area_um2, value.perimeter_um) for node, value in found.items()}


def by_name(verdicts):
    return {verdict.name: verdict for verdict in verdicts}


# the per-node rule

def test_rule_on_a_hand_written_netlist():
    # by hand, from the comments of rule.spice:
    # vp:   X0 drain on vo in the vp well 10 um2, 20 um; X4 source on vp in the vref well 0.75, 3;
    #       X6 drain on vp in vss 0.5, 3; X7 shorted dummy on vp in vss 0.25 + 0.5, 2 + 4
    #       = 12 um2 and 32 um
    # vref: X2 drain on vref in vss 1.5, 4; X3 drain on vo and source on m4_n1 in the vref well
    #       0.25 + 0.5, 1.5 + 2; X4 drain on m4_n1 and source on vp in the vref well 0.125 + 0.75, 1 + 3
    #       = 3.125 um2 and 11.5 um
    # X1 (all on vref), X5 (vref only at its gate), the capacitors and X6's source add nothing.
    # M4's inner node is in the vref well, so m4_inner holds nothing.
    found = extracted_sums(RULE)
    assert sums(found) == {"vp": pytest.approx((12, 32)), "vref": pytest.approx((3.125, 11.5)), "m4_inner": (0, 0)}
    assert sums(table_sums(RULE_TABLE)) == sums(found)


def without(text, device):
    return "\n".join(line for line in text.splitlines() if not line.startswith(f"{device} "))


def test_a_dummy_all_on_vref_adds_nothing():
    assert extracted_sums(without(RULE, "X1")) == extracted_sums(RULE)


def test_m2_drain_on_vo_counts_for_vp():
    full, rest = extracted_sums(RULE), extracted_sums(without(RULE, "X0"))
    assert full["vp"].area_um2 - rest["vp"].area_um2 == pytest.approx(10)
    assert full["vp"].perimeter_um - rest["vp"].perimeter_um == pytest.approx(20)
    assert full["vref"] == rest["vref"]


def test_the_rule_is_the_sizing_set():
    # a junction counts for some node exactly when the sizing scaled it
    nets = ["vp", "vref", "vo", "vss", "m4_n1", "m1_n1"]
    for net in nets:
        for body in nets:
            assert any(counts_for(net, body, node) for node in NODES) == leaks_into_output(net, body)
            # and for some sum of the check exactly when the sizing scaled it in any set
            found = sets_of(net, body)
            assert bool(found) == (leak_set(net, body) is not None)
            assert leak_set(net, body) in found + [None]


def test_names_and_keys_in_either_case():
    upper = re.sub(r"\b(vp|vref)\b", lambda match: match.group(1).upper(), RULE)
    upper = re.sub(r"\b(ad|as|pd|ps)=", lambda match: match.group(1).upper() + "=", upper)
    assert sums(extracted_sums(upper)) == sums(extracted_sums(RULE))


def test_a_stated_scale_is_applied():
    # in units of 5 nm, as Magic writes with its scale on: lengths times 200, areas times 40000
    def scaled(match):
        key, value = match.group(1), float(match.group(2))
        return f"{key}={value * (40000 if key in ('ad', 'as') else 200):g}"
    text = re.sub(r"\b(ad|as|pd|ps)=([\d.]+)", scaled, RULE).replace(".subckt", ".option scale=5n\n.subckt")
    assert sums(extracted_sums(text)) == {"vp": pytest.approx((12, 32)), "vref": pytest.approx((3.125, 11.5)),
                                          "m4_inner": (0, 0)}


def test_m_multiplies():
    text = RULE.replace("ad=10 pd=20 as=3 ps=7 w=10 l=0.5", "ad=10 pd=20 as=3 ps=7 w=10 l=0.5 m=2")
    assert sums(extracted_sums(text))["vp"] == pytest.approx((22, 52))


# the committed table

def test_committed_table_by_hand():
    # cells/vref/sizing.json, variant C; a junction counts when its net or body is the node and
    # the other is not, so the terms are picked from the table's entries device by device
    assert TABLE["variant"] == "C"
    entry = {name: {junction["name"]: junction for junction in item["junctions"]}
             for name, item in TABLE["devices"].items()}
    m2, m1, m4, m3 = entry["M2"]["M1"], entry["M1"], entry["M4"], entry["M3"]

    # vp: M2's drain on vo in the vp well (its source is on its body); in M1's stack in vss, the
    # first device's drain and both sides of the drain-end dummy
    vp = (m2["ad"] + m1["M1_1"]["ad"] + m1["MD1_d"]["ad"] + m1["MD1_d"]["as"],
          m2["pd"] + m1["M1_1"]["pd"] + m1["MD1_d"]["pd"] + m1["MD1_d"]["ps"])

    # vref: M4's stack in the vref well, every diffusion that is not on vref (the last device's
    # source and the source-end dummy are); M3's drains on vref in vss, one entry a row
    inside = [(junction, side) for junction in m4.values() for side in ("d", "s")
              if junction["drain" if side == "d" else "source"] != "vref"]
    vref = (sum(junction[f"a{side}"] for junction, side in inside) + sum(row["ad"] for row in m3.values()),
            sum(junction[f"p{side}"] for junction, side in inside) + sum(row["pd"] for row in m3.values()))
    assert len(inside) == 2 * TABLE["devices"]["M4"]["series"] + 1

    found = table_sums(TABLE)
    assert sums(found) == {"vp": pytest.approx(vp), "vref": pytest.approx(vref), "m4_inner": (0, 0)}


def test_committed_table_again_from_its_schematic(tmp_path):
    # second computation: xschem's netlist of the schematic drawn from the table, with its
    # instance ad, as, pd and ps and continuation lines, read as an extracted netlist
    need("xschem")
    path = netlist(ROOT / "cells" / "vref" / "mallard_vref.sch", tmp_path, lvs=False)
    assert sums(extracted_sums(path.read_text())) == {node: pytest.approx(value)
                                                       for node, value in sums(table_sums(TABLE)).items()}


# what signoff's extraction gives for the stage-two pocket (tests/fixtures/README.md)

STAGE_TWO = {"D1": "vo", "G1": "vp", "S1": "vp", "B1": "vp", "D2": "vo", "G2": "vp", "S2": "vref", "B2": "vref"}


def stage_two_extraction():
    text = (FIXTURES / "pocket_n18_stage2_extracted.spice").read_text()
    return re.sub(r"\b(%s)\b" % "|".join(STAGE_TWO), lambda match: STAGE_TWO[match.group(1)], text)


def test_magic_extraction_of_the_stage_two_pocket():
    found = extracted_sums(stage_two_extraction())
    devices = TABLE["devices"]

    # M2's seven fingers: Magic halves each shared strip, so the drain node sums to the drawn
    # diffusion, the table's ad and pd
    m2, = devices["M2"]["junctions"]
    assert found["vp"].area_um2 == pytest.approx(m2["ad"])
    assert found["vp"].perimeter_um == pytest.approx(m2["pd"])

    # the M4 stack: the extraction gives the shorted dummy on vo the whole node (9.28 um2, 65.16 um)
    # on its second terminal as well, where the table has its half of the shared strip (2.32, 16.29),
    # so the extracted vref sum of M4 reads 6.96 um2 and 48.87 um above the table's 19.36 and 162.42
    m4 = {"devices": {"M4": devices["M4"]}}
    table = table_sums(m4)["vref"]
    assert (table.area_um2, table.perimeter_um) == pytest.approx((19.36, 162.42))
    assert found["vref"].area_um2 - table.area_um2 == pytest.approx(9.28 - 2.32)
    assert found["vref"].perimeter_um - table.perimeter_um == pytest.approx(65.16 - 16.29)

    # on the whole reference M3's drains carry vref, and the same excess leaves it inside the band
    whole = table_sums(TABLE)
    extracted = dict(whole, vref=Sums(whole["vref"].area_um2 + 6.96, whole["vref"].perimeter_um + 48.87))
    verdicts = check(extracted, TABLE, TABLE["pockets"])
    assert all(verdict.holds for verdict in verdicts)
    ratio = by_name(verdicts)["junctions into vref, area um2"].ratio
    assert ratio == pytest.approx(1 + 6.96 / whole["vref"].area_um2, abs=1e-4) and ratio <= HIGH


# the band

TABLE_SUMS = table_sums(TABLE)


@pytest.mark.parametrize("ratio, holds", [
    (LOW - 1e-4, False), (LOW, True), (LOW + 1e-4, True), (HIGH - 1e-4, True), (HIGH, True), (HIGH + 1e-4, False)])
def test_band_of_a_junction_sum(ratio, holds):
    vp = TABLE_SUMS["vp"]
    extracted = dict(TABLE_SUMS, vp=Sums(vp.area_um2 * ratio, vp.perimeter_um))
    verdicts = by_name(check(extracted, TABLE, TABLE["pockets"]))
    item = verdicts.pop("junctions into vp, area um2")
    assert item.holds is holds
    assert item.ratio == pytest.approx(ratio)
    assert all(verdict.holds for verdict in verdicts.values())


@pytest.mark.parametrize("ratio, holds", [
    (LOW - 1e-4, False), (LOW, True), (LOW + 1e-4, True), (HIGH - 1e-4, True), (HIGH, True), (HIGH + 1e-4, False)])
def test_band_of_a_well(ratio, holds):
    measured = json.loads(json.dumps(TABLE["pockets"]))
    pocket = measured["dnw_stage2"]
    well = pocket["wells"][-1]
    well["area"] = well["area"] * ratio
    verdicts = by_name(check(TABLE_SUMS, TABLE, measured))
    item = verdicts.pop(f"p-well dnw_stage2 {well['device']} ({well['net']} on {pocket['net']}), area um2")
    assert item.holds is holds
    assert item.note == f"leaks into {well['net']}"
    assert all(verdict.holds for verdict in verdicts.values())


@pytest.mark.parametrize("ratio, holds", [(LOW - 1e-4, False), (LOW + 1e-4, True), (HIGH - 1e-4, True),
                                          (HIGH + 1e-4, False)])
def test_band_of_a_deep_nwell(ratio, holds):
    measured = json.loads(json.dumps(TABLE["pockets"]))
    measured["dnw_m15"]["deep_nwell"]["perimeter"] *= ratio
    verdicts = by_name(check(TABLE_SUMS, TABLE, measured))
    assert verdicts.pop("deep n-well dnw_m15 (vdd), perimeter um").holds is holds
    assert all(verdict.holds for verdict in verdicts.values())


@pytest.mark.parametrize("failing, holding", [("vp", "vref"), ("vref", "vp")])
def test_one_node_fails_while_the_other_holds(failing, holding):
    bad = TABLE_SUMS[failing]
    extracted = dict(TABLE_SUMS, **{failing: Sums(bad.area_um2 * 1.25, bad.perimeter_um * 0.75)})
    verdicts = by_name(check(extracted, TABLE, TABLE["pockets"]))
    for kind in ("area um2", "perimeter um"):
        assert not verdicts[f"junctions into {failing}, {kind}"].holds
        assert verdicts[f"junctions into {holding}, {kind}"].holds


# M4 in the substrate (variant D)

TABLE_D = json.loads((CASES / "vref_sizing_variant_d.json").read_text())
TABLE_D_SUMS = table_sums(TABLE_D)
M4_INNER = "junctions of m4_inner into vss"


def test_variant_d_table_by_hand():
    # tests/cases/vref_sizing_variant_d.json, M4's stack in vss:
    # m4_inner: M1_1 source, M1_2 and M1_3 drain and source, M1_4 drain on m4_n1_1 to m4_n1_3,
    #           6 x 1.68 um2 and 6 x 16.21 um = 10.08 um2 and 97.26 um
    # vref:     M3's drains 64.9716, 455.04; M1_4's source 2.32, 16.29; MD1_s with both terminals
    #           on vref in vss 2.32 + 4.64, 16.29 + 32.58 = 74.2516 um2 and 520.2 um
    # vp:       as in variant C, since M2 and M1 stay where they were
    assert sums(TABLE_D_SUMS) == {"vp": pytest.approx((21.6804, 153.0)), "vref": pytest.approx((74.2516, 520.2)),
                                  "m4_inner": pytest.approx((10.08, 97.26))}


def test_m4s_inner_stack_from_a_netlist():
    # M4 in vss: the drain of its first device on vo, the node between the two, the source on vref
    m4 = ["X3 vo vp m4_n1_1 vss sky130_fd_pr__nfet_01v8 ad=2.32 pd=16.29 as=1.68 ps=16.21 w=16 l=5",
          "X4 m4_n1_1 vp vref vss sky130_fd_pr__nfet_01v8 ad=1.68 pd=16.21 as=2.32 ps=16.29 w=16 l=5",
          "X6 vp vp m1_n1 vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=9 ps=9 w=1 l=1"]
    found = sums(extracted_sums(deck(GOOD, VREF, *m4)))
    assert found["m4_inner"] == pytest.approx((3.36, 32.42))
    assert found["vref"] == pytest.approx((1.5 + 2.32, 4 + 16.29))


@pytest.mark.parametrize("kind", ["area um2", "perimeter um"])
@pytest.mark.parametrize("ratio, holds", [(LOW - 1e-4, False), (LOW + 1e-4, True), (HIGH - 1e-4, True),
                                          (HIGH + 1e-4, False)])
def test_band_of_m4s_inner_stack(kind, ratio, holds):
    inner = TABLE_D_SUMS["m4_inner"]
    scaled = (Sums(inner.area_um2 * ratio, inner.perimeter_um) if kind == "area um2"
              else Sums(inner.area_um2, inner.perimeter_um * ratio))
    verdicts = by_name(check(dict(TABLE_D_SUMS, m4_inner=scaled), TABLE_D, TABLE_D["pockets"]))
    item = verdicts.pop(f"{M4_INNER}, {kind}")
    assert item.holds is holds
    assert item.ratio == pytest.approx(ratio)
    assert all(verdict.holds for verdict in verdicts.values())


def test_variant_c_has_no_m4_inner_items():
    names = [verdict.name for verdict in check(TABLE_SUMS, TABLE, TABLE["pockets"])]
    assert len(names) == 18 and not any("m4_inner" in name for name in names)


def test_m4_inner_junctions_that_the_table_lacks_fail():
    # a layout with M4 in the substrate held to the variant C table
    extracted = dict(TABLE_SUMS, m4_inner=TABLE_D_SUMS["m4_inner"])
    failed = [verdict for verdict in check(extracted, TABLE, TABLE["pockets"]) if not verdict.holds]
    assert [verdict.name for verdict in failed] == [f"{M4_INNER}, area um2", f"{M4_INNER}, perimeter um"]
    assert all(verdict.note == "the table gives 0, so no ratio" for verdict in failed)


def test_an_extraction_without_m4s_inner_stack_fails_against_d():
    nothing = dict(TABLE_D_SUMS, m4_inner=Sums(0.0, 0.0))
    failed = {verdict.name for verdict in check(nothing, TABLE_D, TABLE_D["pockets"]) if not verdict.holds}
    assert failed == {f"{M4_INNER}, area um2", f"{M4_INNER}, perimeter um"}
    with pytest.raises(CheckError, match="no m4_inner, which the table holds"):
        check({node: TABLE_D_SUMS[node] for node in NODES}, TABLE_D, TABLE_D["pockets"])


# the command

def write_table(path, change):
    table = json.loads(json.dumps(RULE_TABLE))
    change(table)
    path.write_text(json.dumps(table))
    return path


def run(netlist_path, wells, table):
    return main(["--netlist", str(netlist_path), "--wells", str(wells), "--table", str(table)])


def test_command_holds_on_the_hand_written_case(capsys):
    assert run(HERE / "rule.spice", HERE / "rule_wells.json", HERE / "rule_table.json") == 0
    lines = capsys.readouterr().out.splitlines()
    # 4 junction sums, 2 figures of each of the two p-wells and of the deep n-well, and the summary
    assert len(lines) == 11
    assert lines[0] == "ok   junctions into vp, area um2: 12 against 12 in the table, ratio 1.0000"
    assert lines[-1].startswith("junction check holds: 10 items")


@pytest.mark.parametrize("device, failing, holding", [("M2", "vp", "vref"), ("M3", "vref", "vp")])
def test_command_fails_on_one_node(tmp_path, capsys, device, failing, holding):
    # M2's drain is 10 of vp's 12 um2: at 7.5 the table's vp is 9.5, and 12 / 9.5 = 1.26.
    # M3's drain is 1.5 of vref's 3.125 um2: at 3 the table's vref is 4.625, and 3.125 / 4.625 = 0.68.
    new_ad = {"M2": 7.5, "M3": 3.0}[device]
    table = write_table(tmp_path / "table.json",
                        lambda table: table["devices"][device]["junctions"][0].update(ad=new_ad))
    assert run(HERE / "rule.spice", HERE / "rule_wells.json", table) == 1
    lines = capsys.readouterr().out.splitlines()
    assert f"FAIL junctions into {failing}, area um2" in "\n".join(lines)
    assert any(line.startswith(f"ok   junctions into {holding}, area um2") for line in lines)
    assert any(line.startswith(f"ok   junctions into {failing}, perimeter um") for line in lines)
    assert lines[-1].startswith("junction check fails: 1 of 10 items")


def test_command_fails_on_a_missing_netlist(tmp_path, capsys):
    assert run(tmp_path / "mallard_vref.spice", HERE / "rule_wells.json", HERE / "rule_table.json") == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "cannot read the extracted netlist" in captured.err and "No such file" in captured.err
    with pytest.raises(CheckError, match="cannot read the extracted netlist"):
        read_netlist(tmp_path / "mallard_vref.spice")


def test_command_fails_on_a_garbled_device_line(capsys):
    assert run(HERE / "garbled.spice", HERE / "rule_wells.json", HERE / "rule_table.json") == 1
    assert "line 10: unparsed parameter 'as'" in capsys.readouterr().err


def test_command_fails_with_no_device_on_vp(capsys):
    assert run(HERE / "no_vp.spice", HERE / "rule_wells.json", HERE / "rule_table.json") == 1
    err = capsys.readouterr().err
    assert "no transistor has a drain, source or body on vp" in err


@pytest.mark.parametrize("wells, match", [
    ("missing.json", "cannot read the wells file"),
    ("garbled.json", "is not JSON"),
    ("no_area.json", "missing or garbled 'area'"),
])
def test_command_fails_on_unreadable_wells(tmp_path, capsys, wells, match):
    (tmp_path / "garbled.json").write_text('{"pockets": {')
    data = json.loads((HERE / "rule_wells.json").read_text())
    del data["pockets"]["dnw_stage2"]["wells"][0]["area"]
    (tmp_path / "no_area.json").write_text(json.dumps(data))
    assert run(HERE / "rule.spice", tmp_path / wells, HERE / "rule_table.json") == 1
    assert match in capsys.readouterr().err


def test_command_runs_as_a_module():
    result = subprocess.run([sys.executable, "-m", "mallard_cells.vref.junction_check",
                             "--netlist", str(HERE / "no_vp.spice"), "--wells", str(HERE / "rule_wells.json"),
                             "--table", str(HERE / "rule_table.json")], capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 1
    assert "no transistor has a drain, source or body on vp" in result.stderr


# strict reading

GOOD = "X0 vo vp vp vp sky130_fd_pr__nfet_01v8 ad=10 pd=20 as=3 ps=7 w=10 l=0.5"
VREF = "X2 vref vref vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=1.5 pd=4 as=1.5 ps=4 w=8 l=5"


def deck(*lines):
    return "\n".join([".subckt top vp vref vo vss", *lines, ".ends"]) + "\n"


@pytest.mark.parametrize("text, match", [
    (deck(GOOD.replace(" vp sky130", " sky130"), VREF), "3 nodes \\(no body\\)"),
    (deck(GOOD.replace(" ad=10", ""), VREF), "has no ad"),
    (deck(GOOD.replace(" ps=7", ""), VREF), "has no ps"),
    (deck(GOOD + " ad=11", VREF), "ad given twice"),
    (deck(GOOD.replace("ad=10", "ad=10u"), VREF), "not a plain number"),
    (deck(GOOD.replace("ad=10", "ad=-1"), VREF), "not a length or area"),
    (deck(GOOD.replace("ad=10", "ad=nan"), VREF), "not a plain number"),
    (deck(GOOD, VREF, "X9 vo vss"), "unparsed device line"),
    (deck(GOOD, VREF, "D1 vss vp sky130_fd_pr__diode_pw2nd_05v5 area=1"), "unparsed device line"),
    (deck(GOOD, VREF, "X9 vss vp sky130_fd_pr__diode_pw2nd_05v5 area=1"), "does not know"),
    (deck(GOOD, VREF, "X9 vp vo sub_cell"), "sub_cell is no kit device"),
    (deck(GOOD, VREF, "C1 vp"), "unparsed line"),
    (deck(GOOD, VREF, "V1 vp 0 1"), "unparsed device line"),
    (deck(GOOD, VREF, GOOD.replace("X0", "X1") + " mult=2"), "mult=2"),
    ("+ ad=1\n" + deck(GOOD, VREF), "continuation with no line"),
    (deck(GOOD, VREF).removesuffix(".ends\n"), "no .ends"),
    (deck(GOOD, VREF) + deck(GOOD, VREF), "second subcircuit"),
    (deck(GOOD, VREF) + VREF + "\n", "outside the subcircuit"),
    (deck(GOOD, VREF, ".include other.spice"), "unexpected .include"),
    (".option scale=big\n" + deck(GOOD, VREF), "unreadable scale"),
    (deck(GOOD), "on vref"),
    ("", "on vp, vref"),
])
def test_unreadable_netlists_fail(text, match):
    with pytest.raises(CheckError, match=match):
        extracted_sums(text)


def test_garbled_table_fails():
    table = json.loads(json.dumps(RULE_TABLE))
    del table["devices"]["M2"]["junctions"][0]["body"]
    with pytest.raises(CheckError, match="M2 M1: no body"):
        table_sums(table)
    with pytest.raises(CheckError, match="no devices"):
        table_sums({"pockets": {}})


# the drawn wells

def hand_drawn_pocket(extra_dnwell=(), extra_nwell=(), right_side=True):
    # a 20 um x 8 um deep n-well painted as two rectangles (160 um2, 56 um), the n-well ring
    # 0.4 um over its edge, and two holes in the n-well: an L of 6 x 2 um under 2 x 2 um on vp
    # (16 um2, and 20 um like its 6 x 4 um box) and 6 x 4 um on vref (24 um2, 20 um)
    dnwell = [Rect(0, 0, 10 * UM, 8 * UM), Rect(10 * UM, 0, 20 * UM, 8 * UM), *extra_dnwell]
    nwell = [Rect(-400, -400, 20400, 2000),
             Rect(-400, 2000, 2000, 6000),
             Rect(8000, 2000, 12000, 4000), Rect(4000, 4000, 12000, 6000),
             Rect(-400, 6000, 10000, 8400), Rect(10000, 6000, 20400, 8400), *extra_nwell]
    if right_side:
        nwell.append(Rect(18000, 2000, 20400, 6000))
    return MagCell("hand_drawn", {"dnwell": dnwell, "nwell": nwell}, [], [])


def stage_two_map(vp_point=(3, 5), vref_point=(15, 4), deep_point=(1, 1)):
    return {"dnw_stage2": {"net": "vo", "point": list(deep_point), "wells": [
        {"device": "M2", "net": "vp", "point": list(vp_point)},
        {"device": "M4", "net": "vref", "point": list(vref_point)}]}}


def test_hand_drawn_wells():
    measured = measure_wells(hand_drawn_pocket(), stage_two_map())
    assert measured["dnw_stage2"]["wells"] == [
        {"device": "M2", "net": "vp", "area": 16.0, "perimeter": 20.0},
        {"device": "M4", "net": "vref", "area": 24.0, "perimeter": 20.0}]
    assert measured["dnw_stage2"]["deep_nwell"] == {"area": 160.0, "perimeter": 56.0}
    verdicts = check(extracted_sums(RULE), RULE_TABLE, measured)
    assert len(verdicts) == 10 and all(verdict.holds for verdict in verdicts)


def test_wells_file_round_trip(tmp_path, capsys):
    measured = measure_wells(hand_drawn_pocket(), stage_two_map())
    path = tmp_path / "wells.json"
    write_wells(path, measured, "hand_drawn.mag")
    assert read_wells(path) == read_wells(HERE / "rule_wells.json")
    assert run(HERE / "rule.spice", path, HERE / "rule_table.json") == 0


def test_a_hole_inside_a_well_counts_in_its_perimeter():
    # an n-well island of 1 x 1 um inside the vref well: 1 um2 less, 4 um more edge
    measured = measure_wells(hand_drawn_pocket(extra_nwell=[Rect(13000, 3000, 14000, 4000)]), stage_two_map())
    assert measured["dnw_stage2"]["wells"][1]["area"] == 23.0
    assert measured["dnw_stage2"]["wells"][1]["perimeter"] == 24.0


@pytest.mark.parametrize("layout, pockets, match", [
    (hand_drawn_pocket(), {"dnw_stage2": {**stage_two_map()["dnw_stage2"],
                                          "wells": stage_two_map()["dnw_stage2"]["wells"][:1]}},
     "p-well at \\(12, 2\\) um in pocket dnw_stage2 is not named"),
    (hand_drawn_pocket(), stage_two_map(vref_point=(10, 3)), "well M4: its point \\[10, 3\\] is in no p-well"),
    (hand_drawn_pocket(), stage_two_map(vref_point=(12, 4)), "on an edge"),
    (hand_drawn_pocket(), stage_two_map(vref_point=(4, 3)), "is in the p-well of pocket dnw_stage2, well M2"),
    (hand_drawn_pocket(), stage_two_map(deep_point=(30, 1)), "in no deep n-well"),
    (hand_drawn_pocket(), stage_two_map(deep_point=(0, 1)), "in no deep n-well, or on an edge"),
    (hand_drawn_pocket(), stage_two_map(deep_point=(20, 8)), "in no deep n-well, or on an edge"),
    (hand_drawn_pocket(extra_dnwell=[Rect(40 * UM, 0, 45 * UM, 5 * UM)],
                       extra_nwell=[Rect(39600, -400, 45400, 5400)]), stage_two_map(),
     "deep n-well at \\(40, 0\\) um is in no pocket"),
    (hand_drawn_pocket(right_side=False), stage_two_map(), "reaches the edge of its deep n-well"),
    (MagCell("empty", {}, [], []), stage_two_map(), "no deep n-well paint"),
    (hand_drawn_pocket(), {}, "names no pocket"),
    (hand_drawn_pocket(), {"dnw_stage2": {**stage_two_map()["dnw_stage2"], "point": "middle"}},
     "not an \\(x, y\\) pair"),
])
def test_wells_that_the_map_does_not_match_fail(layout, pockets, match):
    with pytest.raises(CheckError, match=match):
        measure_wells(layout, pockets)


def test_two_pockets_in_one_deep_nwell_fail():
    pockets = {"a": {"net": "vo", "point": [1, 1], "wells": [{"device": "M2", "net": "vp", "point": [3, 5]}]},
               "b": {"net": "vo", "point": [19, 1], "wells": [{"device": "M4", "net": "vref", "point": [15, 4]}]}}
    with pytest.raises(CheckError, match="pocket b: its point is in the deep n-well of pocket a"):
        measure_wells(hand_drawn_pocket(), pockets)


MAG = "magic\ntech sky130A\nmagscale 1 2\ntimestamp 0\n{body}<< end >>\n"


def test_a_subcell_with_well_paint_fails(tmp_path):
    (tmp_path / "sub.mag").write_text(MAG.format(body="<< dnwell >>\nrect 0 0 600 600\n"))
    (tmp_path / "top.mag").write_text(MAG.format(
        body="<< dnwell >>\nrect 0 0 600 600\nuse sub sub_0\ntimestamp 0\ntransform 1 0 2000 0 1 0\n"
             "box 0 0 600 600\n"))
    with pytest.raises(CheckError, match="subcell sub of top.mag paints dnwell"):
        measure_wells(tmp_path / "top.mag", stage_two_map())
    (tmp_path / "sub.mag").unlink()
    with pytest.raises(CheckError, match="cannot read subcell"):
        measure_wells(tmp_path / "top.mag", stage_two_map())


def test_structural_mismatches_fail_the_check():
    measured = json.loads(json.dumps(TABLE["pockets"]))
    measured["dnw_stage2"]["net"] = "vdd"
    measured["dnw_m12"]["wells"][0]["net"] = "vss"
    del measured["dnw_m15"]
    measured["dnw_extra"] = TABLE["pockets"]["dnw_m12"]
    failed = {verdict.name: verdict.note for verdict in check(TABLE_SUMS, TABLE, measured) if not verdict.holds}
    assert failed == {"pocket dnw_stage2": "its deep n-well is on vdd, the table puts it on vo",
                      "p-well dnw_m12 M12": "measured on vss, the table puts it on vx",
                      "pocket dnw_m15": "in the table, not measured",
                      "pocket dnw_extra": "measured, not in the table"}


# second computation: the built pocket test cells against the pocket's own geometry

@pytest.fixture(scope="module")
def built_pockets(tmp_path_factory):
    need("magic")
    folder = tmp_path_factory.mktemp("pockets")
    cells = [cell for cell in load(ROOT / "cells" / "primitives" / "testcells.toml") if cell.pockets]
    for cell in cells:
        script = MagicScript(cell.name)
        cell.layout(folder).write(script, cell.ports)
        run_magic(script.text(), folder / "mag", cell.name)
    return folder, cells


def geometry_map(cell, probes):
    """Points from PocketGeometry, with the pockets placed as TestCell places them."""
    found, reported, last = {}, {}, None
    for number, pocket in enumerate(cell.pockets, start=1):
        geometry = pocket.geometry(probes)
        dx = 0 if last is None else last.x1 + DNWELL_SPACE - geometry.dnwell.x0
        last = geometry.dnwell.moved(dx, 0)
        found[f"P{number}"] = {
            "net": pocket.net, "point": [(last.x0 + 500) / UM, (last.y0 + 500) / UM],
            "wells": [{"device": f"W{index}", "net": well.body, "point": [(box.cx + dx) / UM, box.cy / UM]}
                      for index, (well, box) in enumerate(zip(pocket.wells, geometry.wells), start=1)]}
        reported[f"P{number}"] = pocket.junctions(probes)
    return found, reported


def test_built_pocket_cells_give_the_pocket_figures(built_pockets):
    folder, cells = built_pockets
    assert {"pocket_n18_stage2", "pocket_n5_pair", "pocket_netlist_crash"} <= {cell.name for cell in cells}
    for cell in cells:
        points, reported = geometry_map(cell, folder / "probes")
        measured = measure_wells(folder / "mag" / f"{cell.name}.mag", points)
        assert measured.keys() == reported.keys()
        for name, found in measured.items():
            wanted = reported[name]
            assert found["net"] == wanted["net"]
            assert [well["net"] for well in found["wells"]] == [well["net"] for well in wanted["wells"]]
            for mine, theirs in zip(found["wells"], wanted["wells"], strict=True):
                assert mine["area"] == pytest.approx(theirs["area"], abs=1e-6), cell.name
                assert mine["perimeter"] == pytest.approx(theirs["perimeter"], abs=1e-6), cell.name
            assert found["deep_nwell"]["area"] == pytest.approx(wanted["deep_nwell"]["area"], abs=1e-6)
            assert found["deep_nwell"]["perimeter"] == pytest.approx(wanted["deep_nwell"]["perimeter"], abs=1e-6)


def test_built_stage_two_pocket_holds_against_the_table(built_pockets):
    # pocket_n18_stage2 holds M2 and M4 at the table's sizes, so its wells are the table's
    folder, cells = built_pockets
    cell, = [cell for cell in cells if cell.name == "pocket_n18_stage2"]
    points, _ = geometry_map(cell, folder / "probes")
    (_, item), = points.items()
    for well, device, net in zip(item["wells"], ("M2", "M4"), ("vp", "vref")):
        well.update(device=device, net=net)
    measured = measure_wells(folder / "mag" / "pocket_n18_stage2.mag", {"dnw_stage2": {**item, "net": "vo"}})
    wanted = TABLE["pockets"]["dnw_stage2"]
    for found, expected in zip(measured["dnw_stage2"]["wells"], wanted["wells"], strict=True):
        assert (found["device"], found["net"]) == (expected["device"], expected["net"])
        assert found["area"] == pytest.approx(expected["area"], abs=5e-5)
        assert found["perimeter"] == pytest.approx(expected["perimeter"], abs=5e-5)
    assert measured["dnw_stage2"]["deep_nwell"]["area"] == pytest.approx(wanted["deep_nwell"]["area"], abs=5e-5)
