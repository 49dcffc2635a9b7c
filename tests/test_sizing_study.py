import re
from pathlib import Path

import numpy as np
import pytest

from conftest import CASES, ROOT, need
from mallard_cells.vref.sizing import bounds, figures
from mallard_cells.vref.sizing.benches import operating_point
from mallard_cells.vref.sizing.circuit import Capacitor, DeviceSize, Sizing, body, pockets
from mallard_cells.vref.sizing.evaluate import CURRENTS, NODES, Result, probes
from mallard_cells.vref.sizing.netlist import (DEEP_WELL_DIODE, DIODE_CARDS, WELL_DIODE, NetlistError, check_pockets,
                                          reference_netlist, well_diodes_of)
from mallard_cells.vref.sizing.ngspice import GMIN, SpiceError, figures as printed, header, run
from test_junctions import drawn_diffusion

THIN, THICK = "nfet_01v8", "nfet_g5v0d10v5"
SIZES = {
    "M15": DeviceSize(THICK, "device", 120, 0.75, fingers=3),
    "M14": DeviceSize(THICK, "stack", 1, 20, series=4),
    "M12": DeviceSize(THICK, "device", 4, 0.5),
    "M11": DeviceSize(THICK, "device", 2, 1),
    "M13": DeviceSize(THICK, "device", 1, 1),
    "M2": DeviceSize(THIN, "device", 8, 1),
    "M1": DeviceSize(THIN, "stack", 0.42, 20, series=4),
    "M4": DeviceSize(THIN, "stack", 2, 20, series=4),
    "M3": DeviceSize(THICK, "device", 8, 2),
}
SIZING_TABLE = ROOT / "cells" / "vref" / "sizing.json"


def sizing(variant="C", pocket_net="vdd"):
    return Sizing(variant, pocket_net, SIZES, {"CR": Capacitor(30, 30, 1)})


# worst pick


@pytest.mark.parametrize("values, sense, expected", [
    ({"tt": 1.0, "ss": 3.0}, "max", ("ss", 3.0)),
    ({"ss": 3.0, "tt": 1.0}, "max", ("ss", 3.0)),
    ({"tt": 1.0, "ss": 3.0}, "min", ("tt", 1.0)),
    ({"ss": 3.0, "tt": 1.0}, "min", ("tt", 1.0)),
])
def test_worst_pick_in_both_orders(values, sense, expected):
    assert bounds.worst(values, sense) == expected


def test_worst_pick_refuses_nothing_and_a_bad_sense():
    with pytest.raises(ValueError):
        bounds.worst({}, "max")
    with pytest.raises(ValueError):
        bounds.worst({"tt": 1.0}, "largest")


# box figures against a hand calculation


def synthetic(vref_of_temp_and_vdd, corner="tt", **overrides):
    temps = np.array([-20.0, 0.0, 27.0, 85.0])
    supplies = np.array([1.2, 3.3])
    grid = np.array([[vref_of_temp_and_vdd(t, v) for v in supplies] for t in temps])
    volts = {node: np.full_like(grid, 0.6) for node in NODES}
    volts["vref"] = grid
    volts["vp"] = np.full_like(grid, 0.15)
    currents = {name: np.full_like(grid, 50e-12) for name in CURRENTS}
    leakage = {node: np.full_like(grid, 1e-13) for node in NODES}
    result = Result("synthetic", corner, temps, supplies, volts, np.full_like(grid, 200e-12), currents, leakage)
    for key, value in overrides.items():
        getattr(result, key.split(".")[0])[key.split(".")[1]][...] = value
    return result


def test_box_tc_against_hand_calculation():
    # 100 mV at 0 C rising 0.01 mV/C; the box holds 0, 27 and 85 C: 0.85 mV over 100.373 mV x 85 C
    result = synthetic(lambda t, v: 0.100 + 1e-5 * t)
    values = [0.100, 0.100 + 27e-5, 0.100 + 85e-5]
    expected = (values[2] - values[0]) / (np.mean(values) * 85) * 1e6
    assert figures.tc(result) == pytest.approx(expected)
    assert figures.tc(result) == pytest.approx(99.63, abs=0.01)
    # the wide box reaches -20 C
    wide = [0.100 - 20e-5] + values
    assert figures.tc(result, -20, 85) == pytest.approx((wide[-1] - wide[0]) / (np.mean(wide) * 105) * 1e6)


def test_box_ls_against_hand_calculation():
    result = synthetic(lambda t, v: 0.100 + 2e-4 * (v - 1.2))
    # 0.42 mV over 2.1 V on a mean of 100.21 mV
    assert figures.ls(result) == pytest.approx(0.42e-3 / (0.10021 * 2.1) * 1e6)


def test_box_refuses_garbled_values():
    for values in ([], [0.1], [0.1, np.nan], [-0.1, -0.2]):
        with pytest.raises(ValueError):
            figures.box(values, 85)
    with pytest.raises(ValueError):
        figures.box([0.1, 0.2], 0)
    with pytest.raises(ValueError):
        figures.tc(synthetic(lambda t, v: 0.1), low=-40)


# bounds of the search, at each limit and just past it


def results_with(**overrides):
    base = {corner: synthetic(lambda t, v: 0.1, corner) for corner in ("tt", "ss", "ff")}
    for key, value in overrides.items():
        corner, field, name = key.split("__")
        getattr(base[corner], field)[name][...] = value
    return base


def verdict(results, name):
    return next(item for item in bounds.check(results) if item.name == name)


def test_bounds_hold_on_the_synthetic_design():
    assert all(item.holds for item in bounds.check(results_with())), bounds.check(results_with())


@pytest.mark.parametrize("leak, holds", [(50e-12 / 20, True), (50e-12 / 20 * 1.01, False)])
def test_branch_over_leakage_at_limit(leak, holds):
    assert verdict(results_with(ss__leakage__vx=leak), "branch_over_leakage").holds == holds


@pytest.mark.parametrize("leak, holds", [(0.03 * 50e-12, True), (0.0301 * 50e-12, False)])
def test_hot_leakage_share_at_limit(leak, holds):
    assert verdict(results_with(ss__leakage__vref=leak), "hot_leakage_share").holds == holds


def supply(results, corner, value):
    results[corner].supply_current[...] = value
    return results


@pytest.mark.parametrize("current, low, high", [(100e-12, True, True), (99.9e-12, False, True),
                                                (350e-12, True, True), (350.1e-12, True, False)])
def test_typical_current_at_limits(current, low, high):
    results = supply(results_with(), "tt", current)
    assert verdict(results, "current_typical_low").holds == low
    assert verdict(results, "current_typical_high").holds == high


@pytest.mark.parametrize("current, holds", [(1e-9, True), (1.001e-9, False)])
def test_fast_current_at_limit(current, holds):
    assert verdict(supply(results_with(), "ff", current), "current_fast").holds == holds


def test_vo_floor_at_limit():
    floor = bounds.vo_floor(0.15, 0)
    assert floor == pytest.approx(0.15 + 4 * 8.617333262e-5 * 273.15 + 0.05)
    assert verdict(results_with(ss__volts__vo=floor + 1e-6), "vo_floor").holds
    assert not verdict(results_with(ss__volts__vo=floor - 1e-4), "vo_floor").holds


@pytest.mark.parametrize("vo, holds", [(1.5, True), (1.501, False)])
def test_vo_ceiling_at_limit(vo, holds):
    assert verdict(results_with(ff__volts__vo=vo), "vo_ceiling").holds == holds


# a slope s over 0, 27 and 85 C from 100 mV gives a box TC of s / (0.1 + 112 s / 3) per C
TC_150_SLOPE = 1.5e-5 / (1 - 1.5e-4 * 112 / 3)


@pytest.mark.parametrize("factor, holds", [(0.999, True), (1.001, False)])
def test_tc_limit_at_limit(factor, holds):
    results = results_with()
    results["ss"] = synthetic(lambda t, v: 0.1 + factor * TC_150_SLOPE * t, "ss")
    found = verdict(results, "tc_limit")
    assert found.value == pytest.approx(150 * factor, rel=2e-3)
    assert found.holds == holds and found.where.startswith("ss")


@pytest.mark.parametrize("first, second", [("tt", "ff"), ("ff", "tt")])
def test_tc_limit_takes_the_worst_corner_in_either_order(first, second):
    results = results_with()
    results[first] = synthetic(lambda t, v: 0.1 + 1.2 * TC_150_SLOPE * t, first)
    results[second] = synthetic(lambda t, v: 0.1 + 0.5 * TC_150_SLOPE * t, second)
    found = verdict(results, "tc_limit")
    assert found.where.startswith(first) and not found.holds


def test_lost_junctions_fail():
    with pytest.raises(ValueError, match="lost its junctions"):
        bounds.check(results_with(ss__leakage__vp=0.0))


# printed figures


def test_printed_figures_refuse_garbled_output():
    assert printed("vref_v = 0.1\nidd_a = 2e-10\n", ["vref_v"]) == {"vref_v": 0.1, "idd_a": 2e-10}
    with pytest.raises(SpiceError, match="printed no"):
        printed("vref_v = 0.1\n", ["idd_a"])
    with pytest.raises(SpiceError, match="twice"):
        printed("vref_v = 0.1\nvref_v = 0.2\n")
    with pytest.raises(SpiceError):
        printed("vref_v = nan\n")
    with pytest.raises(SpiceError):
        printed("vref_v = 0.1x\n")


def test_header_refuses_a_high_gmin_and_an_unknown_corner():
    with pytest.raises(ValueError, match="gmin"):
        header("x", "tt", gmin=1e-12)
    with pytest.raises(ValueError, match="corner"):
        header("x", "nokit")


def test_a_failing_deck_fails(tmp_path):
    need("ngspice")
    with pytest.raises(SpiceError):
        run("* broken\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nprint v(nowhere)\n.endc\n.end\n", tmp_path)


# generated netlist


def test_well_diodes_of_variant_c_on_named_nets(tmp_path):
    need("magic")
    text = reference_netlist(sizing("C", "vdd"), tmp_path)
    diodes = {(model, anode, cathode) for _, model, anode, cathode in well_diodes_of(text)}
    assert diodes == {
        (WELL_DIODE, "vo", "vdd"), (DEEP_WELL_DIODE, "vss", "vdd"),   # M15
        (WELL_DIODE, "vx", "vdd"),                                     # M12, same deep n-well net
        (WELL_DIODE, "vp", "vo"), (WELL_DIODE, "vref", "vo"), (DEEP_WELL_DIODE, "vss", "vo"),
    }
    assert sum(1 for _, model, _, cathode in well_diodes_of(text) if model == DEEP_WELL_DIODE) == 3
    # every transistor with its drawn junctions
    assert all(re.search(r" ad=\S+ as=\S+ pd=\S+ ps=\S+$", line) for line in text.splitlines()
               if "sky130_fd_pr__nfet" in line)


def test_variant_d_keeps_m4_in_the_substrate(tmp_path):
    need("magic")
    table = sizing("D", "vdd")
    assert body("D", "M4") == "vss" and body("D", "M2") == "vp"
    stage_two = [item for item in pockets("D", "vdd") if item.name == "dnw_stage2"]
    assert [item.devices for item in stage_two] == [("M2",)] and stage_two[0].net == "vo"
    text = reference_netlist(table, tmp_path)
    diodes = {(model, anode, cathode) for _, model, anode, cathode in well_diodes_of(text)}
    assert (WELL_DIODE, "vp", "vo") in diodes and (WELL_DIODE, "vref", "vo") not in diodes
    assert all(line.split()[4] == "vss" for line in text.splitlines() if line.lower().startswith("xm4_"))
    # an M4 p-well that D does not draw is refused
    stray = text.replace(".ends", "xdpw_m4 vref vo sky130_fd_pr__model__parasitic__diode_pw2dn area=100 perim=40\n.ends")
    with pytest.raises(NetlistError, match="in no pocket of variant D"):
        check_pockets(stray, table)


def test_pockets_on_their_own_sources(tmp_path):
    need("magic")
    text = reference_netlist(sizing("B", "source"), tmp_path)
    diodes = {(model, anode, cathode) for _, model, anode, cathode in well_diodes_of(text)}
    # a p-well on the net of its own deep n-well has no junction left to model
    assert diodes == {(DEEP_WELL_DIODE, "vss", "vo"), (DEEP_WELL_DIODE, "vss", "vx")}


def test_stage_two_pocket_moved_to_vdd_is_refused(tmp_path):
    need("magic")
    text = reference_netlist(sizing("C", "vdd"), tmp_path)
    moved = re.sub(r"^(xdpw_m[24] \S+) vo ", r"\1 vdd ", text, flags=re.M)
    moved = re.sub(r"^(xddnw_stage2 vss) vo ", r"\1 vdd ", moved, flags=re.M)
    assert moved != text
    with pytest.raises(NetlistError, match="must sit on vo|deep n-wells sit on"):
        check_pockets(moved, sizing("C", "vdd"))
    # the well diode alone moved is caught too
    alone = re.sub(r"^(xdpw_m4 \S+) vo ", r"\1 vdd ", text, flags=re.M)
    with pytest.raises(NetlistError, match="must sit on vo"):
        check_pockets(alone, sizing("C", "vdd"))


def test_missing_or_stray_pocket_is_refused(tmp_path):
    need("magic")
    text = reference_netlist(sizing("C", "vdd"), tmp_path)
    dropped = "\n".join(line for line in text.splitlines() if not line.startswith("xdpw_m2 "))
    with pytest.raises(NetlistError, match="no p-well diode"):
        check_pockets(dropped, sizing("C", "vdd"))
    with pytest.raises(NetlistError, match="has no deep n-well"):
        check_pockets(text, sizing("A", "vdd"))


def test_junctions_in_the_netlist_match_the_drawn_layout(tmp_path):
    text = reference_netlist(sizing("A", "vdd"), tmp_path / "probes")
    for device, size in (("m1", SIZES["M1"]), ("m2", SIZES["M2"])):
        lines = [line for line in text.splitlines() if line.startswith(f"x{device}_")]
        total = sum(float(re.search(r" ad=(\S+)", line).group(1)) + float(re.search(r" as=(\S+)", line).group(1))
                    for line in lines)
        assert total == pytest.approx(drawn_diffusion(size, tmp_path / device), rel=1e-3)


def test_channel_and_junction_probes():
    text = ("xm1_M1_1 vp vp m1_n1_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 nf=1 ad=1 as=1 pd=1 ps=1\n"
            "xm1_M1_2 m1_n1_1 vp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 nf=1 ad=1 as=1 pd=1 ps=1\n"
            "xm1_MD1_d vp vss vp vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 nf=1 ad=1 as=1 pd=1 ps=1\n"
            "xdpw_m2 vp vo sky130_fd_pr__model__parasitic__diode_pw2dn area=10 perim=13\n")
    with pytest.raises(ValueError, match="no channel current"):
        probes(text, "xc0")
    full = text + "".join(f"x{name.lower()}_M1 vo vo vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1 "
                          f"ad=1 as=1 pd=1 ps=1\n" for name in CURRENTS if name != "M1")
    channels, junctions = probes(full, "xc0")
    # only the drain-end device of the stack, never a dummy
    assert channels["M1"] == ["@m.xc0.xm1_m1_1.msky130_fd_pr__nfet_01v8[id]"]
    nets = [junction.nets for junction in junctions]
    assert ("vp", "vss") in nets and ("m1_n1_1", "vss") in nets and ("vp", "vo") in nets
    assert "@d.xc0.xdpw_m2.dsky130_fd_pr__model__parasitic__diode_pw2dn[id]" in [j.vector for j in junctions]


# the kit's well diodes and the gmin rerun of design review R1


def test_kit_diode_cards_exist():
    text = (Path(__import__("os").environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/continuous/models_diodes.spice").read_text()
    for subckt, card in DIODE_CARDS.items():
        block = re.search(rf"\.subckt\s+{subckt}\s.*?\.ends", text, re.S)
        assert block, subckt
        assert re.search(rf"^D\S+ a c {card} ", block.group(0), re.M), card


def test_well_diode_current_closes_only_with_the_repair(tmp_path):
    need("ngspice")
    deck = (header("pw2dn current at both terminals", "tt", 27) +
            "va a 0 0.5\nvc c 0 3.3\nxd a c sky130_fd_pr__model__parasitic__diode_pw2dn area=750 perim=150\n"
            ".control\n{repair}op\nlet anode = i(va)\nlet cathode = -i(vc)\n"
            'echo "anode = $&anode"\necho "cathode = $&cathode"\n.endc\n.end\n')
    broken = run(deck.format(repair=""), tmp_path / "broken", expect=["anode", "cathode"])
    repaired = run(deck.format(repair=f"altermod xd:{DIODE_CARDS[WELL_DIODE]} rs = 1e6\n"),
                   tmp_path / "repaired", expect=["anode", "cathode"])
    assert broken["cathode"] > 1e-15 and broken["anode"] == 0
    assert repaired["anode"] == pytest.approx(repaired["cathode"], rel=1e-6)
    assert repaired["cathode"] == pytest.approx(broken["cathode"], rel=1e-3)


def test_gmin_rerun_of_the_kept_sizing(tmp_path):
    need("ngspice")
    need("magic")
    kept = Sizing.load(SIZING_TABLE)
    text = reference_netlist(kept, tmp_path / "probes")
    nominal = operating_point(text, GMIN, tmp_path)
    lower = operating_point(text, GMIN / 10, tmp_path)
    assert abs(nominal["vref_v"] - lower["vref_v"]) <= 0.1e-3
    assert lower["idd_a"] == pytest.approx(nominal["idd_a"], rel=0.01)


# benches against known passive cores

PASSIVE = (CASES / "passive_core.spice").read_text()


def test_rejection_of_capacitive_dividers(tmp_path):
    need("ngspice")
    from mallard_cells.vref.sizing.benches import supply_rejection
    found = supply_rejection([("passive", PASSIVE, 0.0)], "tt", tmp_path)["passive"]
    assert found["psrr_worst_db"] == pytest.approx(-40.0, abs=0.01)
    assert found["vo_vdd_10k_db"] == pytest.approx(-20.0, abs=0.01)
    assert found["vref_vo_10k_db"] == pytest.approx(-20.0, abs=0.01)
    # an added c2 of 1 pF doubles the direct path
    doubled = supply_rejection([("passive", PASSIVE, 1e-12)], "tt", tmp_path / "c2")["passive"]
    assert doubled["psrr_worst_db"] == pytest.approx(20 * np.log10(2 / 101), abs=0.01)


def test_node_capacitance_of_known_capacitors(tmp_path):
    need("ngspice")
    from mallard_cells.vref.sizing.benches import node_capacitance
    found = node_capacitance([("passive", PASSIVE)], "tt", tmp_path)["passive"]
    # VDD is AC ground, so the coupling capacitors add to the node's own
    assert found["vref"] == pytest.approx(100e-12, rel=1e-3)
    assert found["vo"] == pytest.approx(10e-12, rel=1e-3)
    assert found["vp"] == pytest.approx(1e-12, rel=1e-3)


def test_settle_time_of_a_known_time_constant(tmp_path):
    need("ngspice")
    from mallard_cells.vref.sizing.benches import startup
    core = (CASES / "rc_core.spice").read_text()
    found = startup(core, "tt", 27, tmp_path)
    # tau = 100 ms; within 1 % after tau ln(100), less the half ramp that the exponent already saw
    assert found["settled"]
    assert found["settle_ms"] == pytest.approx(100 * np.log(100) - 0.05, rel=0.01)
    assert found["final_mv"] == pytest.approx(3300, rel=1e-6)
    slow = core.replace("1n", "100n")
    assert not startup(slow, "tt", 27, tmp_path / "slow")["settled"]


def test_mismatch_samples_repeat_with_their_seed(tmp_path):
    need("ngspice")
    from mallard_cells.vref.sizing.benches import mismatch
    core = (CASES / "mismatch_core.spice").read_text()
    first = mismatch(core, 4, 3, tmp_path / "a")
    again = mismatch(core, 4, 3, tmp_path / "b")
    other = mismatch(core, 4, 5, tmp_path / "c")
    assert np.array_equal(first, again)
    assert len(set(first)) == 4
    assert not np.array_equal(first, other)
