import math
import re

import numpy as np
import pytest

from conftest import need
from mallard_cells.geometry import Rect
from mallard_cells.vref.sizing import study
from mallard_cells.vref.sizing.evaluate import Failed, Result, simulate_many
from mallard_cells.vref.sizing.floorplan import CAP_SPACE, CHANNEL, FloorplanError, estimate, plates_fit
from mallard_cells.vref.sizing.netlist import leaks_into_output, reference_netlist, well_diodes_of
from mallard_cells.vref.sizing.ngspice import header
from test_sizing_study import sizing


# the K check


@pytest.mark.parametrize("predicted, swept, agrees", [
    (1.249, 1.0, True), (1.251, 1.0, False),
    (1.0, 1.249, True), (1.0, 1.251, False),
    (62.4, 50.0, True), (50.0, 62.6, False),
])
def test_k_check_just_inside_and_past_the_tolerance(predicted, swept, agrees):
    assert study.k_agrees(predicted, swept) is agrees


@pytest.mark.parametrize("predicted, swept", [(0.0, 1.0), (1.0, -2.0), (math.nan, 1.0), (1.0, math.inf),
                                              ("59.7", 1.0), (None, 1.0)])
def test_k_check_refuses_garbled_values(predicted, swept):
    with pytest.raises(ValueError):
        study.k_agrees(predicted, swept)


def test_k_check_refuses_a_tolerance_of_one_or_less():
    with pytest.raises(ValueError):
        study.k_agrees(1.0, 1.0, tolerance=1.0)


def test_predicted_k_against_a_hand_calculation():
    # alpha/n of M4 and M3 differ by 0.1 mV/C with the PTAT pair balanced, so K grows by exp(1e-4 q/k)
    n = {name: 1.4 for name in study.STAGE_TWO}
    alpha = {"M1": -1e-3, "M2": -1e-3, "M3": -1.4e-3 - 1.4e-4, "M4": -1.4e-3}
    extracted = {"devices": {f"{name}_drawn": {"corners": {"tt": {"reference": {
        "alpha": alpha[name], "n": n[name], "vt": 0.5}}}} for name in study.STAGE_TWO}}
    table = sizing("C", "vdd")
    found = study.predicted_k(extracted, table, "tt")
    assert found["m"] == pytest.approx(1.0)
    assert found["closed_form"] / study.k_of(table) == pytest.approx(math.exp(1e-4 / 8.617333e-5), rel=1e-4)
    # the sense: a more negative alpha of M3 asks for a larger K
    alpha["M3"] = -1.4e-3 + 1.4e-4
    extracted["devices"]["M3_drawn"]["corners"]["tt"]["reference"]["alpha"] = alpha["M3"]
    assert study.predicted_k(extracted, table, "tt")["closed_form"] < study.k_of(table)


def test_predicted_k_refuses_an_unread_slope():
    extracted = {"devices": {f"{name}_drawn": {"corners": {"tt": {"reference": {
        "alpha": -1e-3, "n": None if name == "M3" else 1.4, "vt": 0.5}}}} for name in study.STAGE_TWO}}
    with pytest.raises(ValueError, match="M3"):
        study.predicted_k(extracted, sizing("C", "vdd"), "tt")


def test_refined_sweep_steps_two_percent_around_each_center():
    widths = study.fine_widths([100.0, 400.0], 1.19)
    for center in (100.0, 400.0):
        assert center in widths
        assert study.step_at(widths, center) <= study.K_FINE + 1e-4
        assert min(widths) <= 100 / 1.19 * 1.02 and max(widths) >= 400 * 1.19 / 1.02


def test_coarse_sweep_spans_both_the_prediction_and_the_search():
    widths = study.coarse_widths(10.0, 1000.0)
    assert min(widths) <= 10 / study.K_SPAN * 1.001 and max(widths) >= 1000 * study.K_SPAN * 0.999
    assert study.largest_step(widths) <= study.K_SPAN ** (2 / (study.K_STEPS - 1)) * 1.001
    assert len(study.coarse_widths(50.0, 50.0)) == study.K_STEPS


def test_step_at_refuses_a_width_not_swept():
    with pytest.raises(ValueError):
        study.step_at([1.0, 2.0], 1.5)
    with pytest.raises(ValueError):
        study.largest_step([3.0])


# junction scaling


def test_only_the_junctions_into_vp_and_vref_are_scaled(tmp_path):
    need("magic")
    table = sizing("C", "vdd")
    drawn = reference_netlist(table, tmp_path)
    grown = reference_netlist(table, tmp_path, leakage=1.2)

    def junctions(text):
        found = {}
        for line in text.splitlines():
            words = line.split()
            if "sky130_fd_pr__nfet" in line:
                numbers = dict(re.findall(r"(\w+)=(\S+)", line))
                found[words[0]] = (words[1], words[3], words[4], {key: float(numbers[key])
                                                                  for key in ("ad", "as", "pd", "ps")})
            elif words and words[0].startswith("xd"):
                numbers = dict(re.findall(r"(\w+)=(\S+)", line))
                found[words[0]] = (words[1], words[2], None, {key: float(numbers[key]) for key in ("area", "perim")})
        return found

    before, after = junctions(drawn), junctions(grown)
    assert before.keys() == after.keys()
    scaled = kept = 0
    for name, (first, second, body, numbers) in before.items():
        if body is None:
            factor = 1.2 if leaks_into_output(first, second) else 1.0
            for key, value in numbers.items():
                assert after[name][3][key] == pytest.approx(value * factor, rel=1e-5)
        else:
            for terminal, keys in ((first, ("ad", "pd")), (second, ("as", "ps"))):
                factor = 1.2 if leaks_into_output(terminal, body) else 1.0
                scaled += factor != 1.0
                kept += factor == 1.0
                for key in keys:
                    assert after[name][3][key] == pytest.approx(numbers[key] * factor, rel=1e-5)
    assert scaled and kept
    # the drain of M2 on VO inside the VP p-well, and both stage-two p-well diodes, are in the set
    assert leaks_into_output("vo", "vp") and leaks_into_output("vref", "vo")
    assert not leaks_into_output("vp", "vp") and not leaks_into_output("vo", "vss")
    diodes = {name for name, _, anode, cathode in well_diodes_of(drawn) if leaks_into_output(anode, cathode)}
    assert diodes == {"dpw_m2", "dpw_m4"}


@pytest.mark.parametrize("scale", [0.0, -0.8, {"vp": 0.0}, {"vref": -1.0}])
def test_a_junction_scale_of_zero_or_less_is_refused(tmp_path, scale):
    with pytest.raises(ValueError, match="leakage scale"):
        reference_netlist(sizing("C", "vdd"), tmp_path, leakage=scale)


def test_an_unknown_junction_set_is_refused(tmp_path):
    with pytest.raises(ValueError, match="no junction set"):
        reference_netlist(sizing("C", "vdd"), tmp_path, leakage={"vo": 1.2})


def _areas(text):
    found = {}
    for line in text.splitlines():
        words = line.split()
        numbers = dict(re.findall(r"(\w+)=(\S+)", line))
        if "sky130_fd_pr__nfet" in line:
            found[words[0].lower()] = {key: float(numbers[key]) for key in ("ad", "as")}
        elif words and words[0].startswith("xd"):
            found[words[0].lower()] = {"area": float(numbers["area"])}
    return found


def test_each_set_of_variant_d_scales_on_its_own(tmp_path):
    need("magic")
    table = sizing("D", "vdd")
    drawn = _areas(reference_netlist(table, tmp_path))
    for name, factors in (("vp", (1.2, 1.0, 1.0)), ("vref", (1.0, 1.2, 1.0)), ("m4_inner", (1.0, 1.0, 1.2))):
        grown = _areas(reference_netlist(table, tmp_path, leakage=study.leakage_of(factors)))
        changed = {instance for instance in drawn if grown[instance] != drawn[instance]}
        if name == "vp":
            # M2's drain on VO in the VP p-well and that p-well's diode
            assert {"xm2_m1", "xdpw_m2"} <= changed and not any(item.startswith("xm4") for item in changed)
        elif name == "vref":
            assert any(item.startswith("xm3") for item in changed)
            assert "xm4_m1_4" in changed and "xm4_m1_2" not in changed
        else:
            assert changed == {"xm4_m1_1", "xm4_m1_2", "xm4_m1_3", "xm4_m1_4"}
            assert grown["xm4_m1_2"]["ad"] == pytest.approx(1.2 * drawn["xm4_m1_2"]["ad"], rel=1e-5)
    # in D there is no p-well on VREF
    assert "xdpw_m4" not in drawn


def _result(values_by_temp):
    temps = np.array(sorted(values_by_temp), float)
    supplies = np.array([1.2, 3.3])
    vref = np.array([[values_by_temp[temp]] * 2 for temp in sorted(values_by_temp)])
    return Result("x", "tt", temps, supplies, {"vref": vref}, np.zeros((len(temps), 2)), {}, {})


def test_robust_tc_takes_the_worst_scale_in_either_order():
    flat = _result({0.0: 0.1, 85.0: 0.1001})
    steep = _result({0.0: 0.1, 85.0: 0.102})
    low, high = (0.8, 1.0, 1.0), (1.2, 0.8, 1.0)
    for order in ((flat, steep), (steep, flat)):
        scaled = {("tt", low): order[0], ("tt", high): order[1]}
        assert study.robust_tc(scaled)["tt"] == pytest.approx(0.002 / (0.101 * 85) * 1e6)
        worst = high if order[1] is steep else low
        assert study.worst_points(scaled) == {"tt": study.point_name(worst)}


def test_the_worst_point_leaves_out_the_leakage_off():
    flat = _result({0.0: 0.1, 85.0: 0.1001})
    steep = _result({0.0: 0.1, 85.0: 0.102})
    scaled = {("ss", study.NOMINAL): flat, ("ss", study.LEAKAGE_OFF): steep}
    assert study.worst_points(scaled) == {"ss": "vp 1, vref 1, m4_inner 1"}


def test_grid_points_of_c_and_d():
    c_points, d_points = study.grid_points("C"), study.grid_points("D")
    assert len(c_points) == 9 and len(set(c_points)) == 9
    assert len(d_points) == 27 and len(set(d_points)) == 27
    assert all(point[2] == 1.0 for point in c_points)
    assert study.NOMINAL in c_points and study.NOMINAL in d_points
    assert (0.8, 1.2, 1.0) in c_points and (1.2, 0.8, 0.8) in d_points
    assert study.leakage_of((0.8, 1.2, 1.0)) == {"vp": 0.8, "vref": 1.2, "m4_inner": 1.0}
    with pytest.raises(ValueError, match="grid point"):
        study.leakage_of((0.8, 1.2))


def _shares_result(leakage_vp, branch_vp, leakage_vref, branch_vref):
    temps = np.array([27.0, 85.0])
    supplies = np.array([1.2, 3.3])
    grid = lambda hot: np.array([[1.0, 1.0], hot])
    return Result("x", "ss", temps, supplies, {}, np.zeros((2, 2)),
                  {"M1": grid(branch_vp), "M3": grid(branch_vref)},
                  {"vp": grid(leakage_vp), "vref": grid(leakage_vref)})


@pytest.mark.parametrize("first, second", [(0.02, 0.05), (0.05, 0.02)])
def test_leakage_share_is_the_larger_of_the_two_supplies(first, second):
    found = study.leakage_shares(_shares_result([first, second], [1.0, 1.0], [1.0, 3.0], [100.0, 100.0]))
    assert found["vp"] == pytest.approx(0.05)
    assert found["vref"] == pytest.approx(0.03)


def test_shares_add_up_to_the_worst_figure():
    parts = study.shares({"tt": 150.0, "ss": 140.0, "ff": 145.0}, {"tt": 130.0, "ss": 120.0, "ff": 110.0})
    assert parts == {"worst": 150.0, "curvature": 110.0, "spread": 20.0, "leakage": 20.0}
    with pytest.raises(ValueError):
        study.shares({"tt": 150.0}, {"ss": 130.0})


# floorplan


def _boxes(**sizes):
    return {name: Rect(0, 0, w, h) for name, (w, h) in sizes.items()}


def test_floorplan_of_two_boxes_by_hand():
    # two 10 x 4 um boxes side by side with one channel, or stacked with one: the first is smaller
    # only when the channel is, so both the outline and the turn are checked by hand
    plan = estimate(_boxes(a=(10000, 4000), b=(10000, 4000)))
    side = (20000 + CHANNEL) * 4000
    stacked = 10000 * (8000 + CHANNEL)
    assert plan.width * plan.height == min(side, stacked)


def test_floorplan_turns_a_tall_box_beside_a_wide_one():
    plan = estimate(_boxes(wide=(40000, 5000), tall=(5000, 40000)))
    # by hand: one column of both at 5 um wide, 5 x (80 + 3.04) = 415 um2, beats both side by side,
    # (10 + 3.04) x 40 = 522 um2, and both flat in one column, 40 x (10 + 3.04) = 522 um2
    assert (plan.width, plan.height) == (5000, 80000 + CHANNEL)
    assert plan.turned == ("wide",)
    assert CHANNEL == 3040


def test_floorplan_does_not_depend_on_the_order_of_the_boxes():
    sizes = {"M3": (81775, 42420), "dnw_m15": (21190, 71440), "M1": (33610, 2590), "M11": (3960, 4220)}
    forward = estimate(_boxes(**sizes))
    backward = estimate(_boxes(**dict(reversed(list(sizes.items())))))
    assert (forward.width, forward.height) == (backward.width, backward.height)


def test_floorplan_refuses_no_boxes_and_an_empty_box():
    with pytest.raises(FloorplanError):
        estimate({})
    with pytest.raises(FloorplanError, match="empty"):
        estimate({"M3": Rect(0, 0, 0, 1000)})
    with pytest.raises(FloorplanError, match="not a rectangle"):
        estimate({"M3": (1000, 1000)})


def test_plates_fit_just_inside_and_past_the_outline():
    plan = estimate(_boxes(a=(30840, 30840 * 3)))
    unit = (30.0, 30.0)
    assert (30 + CAP_SPACE) ** 2 * 3 <= plan.area_um2
    assert plates_fit(3, unit, plan)
    assert not plates_fit(4, unit, plan)
    with pytest.raises(FloorplanError):
        plates_fit(-1, unit, plan)


# capacitor choice


def _pair(co, cr, path):
    return {"co": co, "cr": cr, "vo_path_db": path}


def test_smallest_pair_just_inside_and_past_the_budget():
    rows = [_pair(1, 1, -52.0), _pair(2, 1, -53.0)]
    assert study.smallest_holding(rows, -52.0)["co"] == 1
    assert study.smallest_holding(rows, -52.01)["co"] == 2
    assert study.smallest_holding(rows, -60.0) is None


def test_smallest_pair_in_either_order_and_fewer_cr_on_a_tie():
    rows = [_pair(2, 2, -55.0), _pair(3, 1, -54.0), _pair(1, 3, -56.0), _pair(4, 4, -60.0)]
    for order in (rows, rows[::-1]):
        assert study.smallest_holding(order, -52.0) == _pair(3, 1, -54.0)


# models with the MIM capacitance moved


def test_header_moves_only_the_capacitors():
    typical = header("x", "ss", 27)
    high = header("x", "ss", 27, mim="high")
    low = header("x", "ff", 27, mim="low")
    assert ".lib " in typical and ".lib " not in high
    assert "parameters_cap_high.spice" in high and "parameters_fet_ss.spice" in high
    assert "res_high__cap_high.spice" in high and "cap_nom" not in high
    assert "parameters_cap_low.spice" in low and "parameters_fet_ff.spice" in low
    assert "corners/ff.spice" in low


def test_header_refuses_an_unknown_mim_corner_and_kit_corner():
    with pytest.raises(ValueError, match="mim"):
        header("x", "tt", 27, mim="typical")
    with pytest.raises(ValueError, match="corner"):
        header("x", "nokit", 27, mim="high")


# decks that do not depend on the worker count


def test_a_core_that_does_not_converge_fails_alone(tmp_path):
    need("ngspice")
    need("magic")
    text = reference_netlist(sizing("C", "vdd"), tmp_path / "probes")
    broken = text.replace(".ends vref_core", "xnokit vo vss nokit_cell\n.ends vref_core")
    cores = [("good", text), ("broken", broken), ("again", text)]
    found = simulate_many(cores, ("tt",), tmp_path / "runs", workers=2, batch=3, tolerate=True)
    assert isinstance(found["broken"]["tt"], Failed)
    assert isinstance(found["good"]["tt"], Result) and isinstance(found["again"]["tt"], Result)
    # alone, each good core gives the same figures as the other
    assert np.array_equal(found["good"]["tt"].volts["vref"], found["again"]["tt"].volts["vref"])
    with pytest.raises(Exception):
        simulate_many(cores, ("tt",), tmp_path / "strict", workers=1, batch=3, tolerate=False)


def test_simulate_many_refuses_a_batch_that_is_not_a_count(tmp_path):
    with pytest.raises(ValueError, match="batch"):
        simulate_many([], ("tt",), tmp_path, workers=1, batch=0)


def test_search_ranks_the_same_at_one_and_three_workers(tmp_path):
    need("ngspice")
    need("magic")
    ranked = {}
    for workers in (1, 3):
        found = study.search([study.START], "C", "vdd", 0.74, tmp_path / f"w{workers}", workers, seed=5,
                             population=3, generations=1, log=lambda text: None, points=(study.NOMINAL,))
        ranked[workers] = [(item.name, item.genes, item.score, item.failed) for item in found]
    assert len(ranked[1]) == 6
    assert any(math.isfinite(score) for _, _, score, _ in ranked[1])
    assert ranked[1] == ranked[3]


def test_slope_at_27_c_from_its_neighbours():
    result = _result({20.0: 0.100, 25.0: 0.1010, 27.0: 0.1012, 30.0: 0.1020, 35.0: 0.1030})
    assert study.slope_at(result, 27) == pytest.approx(0.001 / 5)


def test_zero_slope_k_interpolates_in_log_k_in_either_order():
    rows = [{"k": 10.0, "slope": {"tt": -1.0}}, {"k": 1000.0, "slope": {"tt": 1.0}},
            {"k": 1.0, "slope": {"tt": -2.0}}]
    for order in (rows, rows[::-1]):
        assert study.zero_slope_k(order, "tt", "slope") == pytest.approx(100.0)
    assert study.zero_slope_k([{"k": 1.0, "slope": {"tt": 1.0}}, {"k": 2.0, "slope": {"tt": 2.0}}],
                              "tt", "slope") is None


# attempts where the target is missed


def test_three_attempts_each_change_a_different_part():
    kept = dict(study.KEPT_BEFORE)
    attempts = study.attempt_designs(kept)
    assert len(attempts) == 3
    changed = []
    for name, change, trials in attempts:
        assert len(trials) in (5, 6) and change
        keys = set().union(*({key for key in trial if trial[key] != kept[key]} for trial in trials))
        changed.append(keys - {"m3_w"})
    assert changed == [{"m3_l"}, {"m2_l", "m2_w"}, {"m4_w"}]
    # the shortest M3 is the grid's least length, and its trial at 1.0 holds W3 / L3
    shortest = attempts[0][2][-1]
    assert shortest["m3_l"] == 1 and shortest["m3_w"] / shortest["m3_l"] == pytest.approx(576 / 5, rel=1e-3)
    # the shorter M2 is one grid step shorter, and its trial at 1.0 holds W2 / L2 and W3
    shorter = attempts[1][2][3]
    assert shorter["m2_l"] == 0.4 and shorter["m2_w"] / shorter["m2_l"] == pytest.approx(128 / 0.5, rel=1e-3)
    assert shorter["m3_w"] == 576
    assert attempts[2][2][0]["m4_w"] == 32


@pytest.mark.parametrize("co, cr, holds", [(4, 3, True), (0, 1, True), (5, 2, False), (4, 4, False), (2, 0, True)])
def test_capacitor_pairs_that_the_sheet_can_draw(co, cr, holds):
    assert study.sheet_holds(co, cr) is holds


def test_attempt_at_the_shortest_m3_stays_on_the_grid():
    kept = {**study.KEPT_BEFORE, "m3_l": study.GRID["m3_l"][0]}
    assert {trial["m3_l"] for trial in study.attempt_designs(kept)[0][2]} == {study.GRID["m3_l"][0]}


def _scored(name, score, floor_holds):
    from mallard_cells.vref.sizing.bounds import Verdict
    candidate = study.Candidate(name, {}, None)
    candidate.score = score
    candidate.verdicts = [Verdict("vo_floor", 0.01 if floor_holds else -0.01, 0.0, "min", "ss")]
    return candidate


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_configuration_is_represented_by_its_best_point_on_the_floor(order):
    items = [_scored("low_miss", 100.0, False), _scored("mid_holds", 200.0, True), _scored("high_holds", 300.0, True)]
    assert study.representative([items[index] for index in order]).name == "mid_holds"


def test_configuration_with_no_point_on_the_floor_keeps_its_best():
    items = [_scored("b", 300.0, False), _scored("a", 100.0, False)]
    assert study.representative(items).name == "a"
    with pytest.raises(ValueError):
        study.representative([])


# the floorplan's box of a ringed primitive against its Magic drawing

RING_CELLS = """
[[cell]]
name = "thick_device"
primitive = "device"
device = "nfet_g5v0d10v5"
w = 8
l = 4

[[cell]]
name = "thin_stack"
primitive = "stacked_array"
device = "nfet_01v8"
w = 0.8
l = 20
series = 4
"""


def _magic_box(tmp_path, name):
    from mallard_cells.geometry import bounding
    from mallard_cells.magic import read_mag
    from mallard_cells.testcells import load
    need("magic")
    need("xschem")
    (tmp_path / "cells.toml").write_text(RING_CELLS)
    cell = next(item for item in load(tmp_path / "cells.toml") if item.name == name)
    layout = read_mag(cell.build(tmp_path / "out")["mag"])
    # the guard ring encloses the kit device's subcell, so the cell's own paint bounds it
    return bounding(rect for rects in layout.layers.values() for rect in rects)


def _estimate_box(tmp_path, size):
    from mallard_cells import junctions
    return junctions.ringed_extent(size, tmp_path / "probe")


def test_floorplan_box_of_a_thick_device_is_its_drawing(tmp_path):
    from mallard_cells.sizes import DeviceSize
    box = _estimate_box(tmp_path, DeviceSize("nfet_g5v0d10v5", "device", 8, 4))
    drawn = _magic_box(tmp_path, "thick_device")
    assert (drawn.width, drawn.height) == (box.width, box.height)


@pytest.mark.xfail(strict=True, reason="listed miss: the metal 1 of a thin-oxide guard ring reaches 30 nm past "
                                       "the tap that the floorplan's box ends at, on every side")
def test_floorplan_box_of_a_thin_stack_is_its_drawing(tmp_path):
    from mallard_cells.sizes import DeviceSize
    box = _estimate_box(tmp_path, DeviceSize("nfet_01v8", "stack", 0.8, 20, series=4))
    drawn = _magic_box(tmp_path, "thin_stack")
    assert (drawn.width, drawn.height) == (box.width, box.height)


# the K check on the committed sizing table (design review V1)

K_MISSES = {"tt": 1.48, "ss": 1.37, "ff": 1.58}


@pytest.mark.parametrize("corner", [
    pytest.param(corner, marks=pytest.mark.xfail(
        strict=True, reason=f"listed miss: equation 8 on the drawn devices gives {K_MISSES[corner]} times the "
                            "swept K with the leakage off at this corner"))
    if corner in K_MISSES else corner
    for corner in ("tt", "ss", "ff")])
def test_k_check_of_the_committed_table(corner):
    import json
    from conftest import ROOT
    chosen = json.loads((ROOT / "cells" / "vref" / "sizing.json").read_text())["chosen_by"]
    assert study.k_agrees(chosen["k_predicted"][corner], chosen["k_optimum_leakage_off"][corner])


def test_the_temperature_sweep_at_one_supply_gives_the_grids_box_figure(tmp_path):
    need("ngspice")
    need("magic")
    from mallard_cells.vref.sizing import figures
    from mallard_cells.vref.sizing.evaluate import SUPPLIES, simulate
    core = [("kept", reference_netlist(sizing("C", "vdd"), tmp_path / "probes"))]
    whole = simulate(core, "tt", tmp_path / "whole")[0]
    alone = simulate(core, "tt", tmp_path / "alone", supplies=study.TC_SUPPLY)[0]
    assert list(alone.supplies) == [3.3] and list(alone.temps) == list(whole.temps)
    # the two sweeps reach each point from different neighbours, so they agree to the solver tolerance
    assert figures.tc(alone) == pytest.approx(figures.tc(whole), abs=0.5)
    with pytest.raises(ValueError, match="neither the sizing grid nor one supply"):
        simulate(core, "tt", tmp_path / "two", supplies=(1.2, 3.3))
    assert len(SUPPLIES) > 1
