import math

import numpy as np
import pytest

from mallard_cells.vref.sizing.equations import (
    DOCUMENT_C1, EPS_OX, Infeasible, NotConverged, StageOne, Transistor, dibl_ratio_needed,
    drain_current, fit_line, fit_ln_one_minus_x, length_for_dibl, oxide_capacitance,
    oxide_thickness, predicted_k, predicted_k_numeric, ptat_exponent, size_l15,
    solve_stage_one, thermal_voltage, vptat, vref, x_fraction)

ALPHA = {"M1": -0.8e-3, "M2": -0.75e-3, "M3": -1.0e-3, "M4": -0.8e-3}
VTH0 = {"M1": 0.50, "M2": 0.47, "M3": 0.76, "M4": 0.50}
COX_THIN = EPS_OX / 4.1e-9
COX_THICK = EPS_OX / 11.4e-9
UNEQUAL_N = {"M1": 1.35, "M2": 1.28, "M3": 1.22, "M4": 1.40}
TABLE = [(0.5, 0.034), (0.6, 0.02), (0.75, 0.011), (1, 0.006), (2, 0.002), (5, 0.0007)]


def equal(n):
    return {name: n for name in ALPHA}


# equation 8

def test_k_reduces_to_equation_8():
    q_over_k = 1.602176634e-19 / 1.380649e-23
    exponent = q_over_k * (1.3 * (0.8e-3 - 0.75e-3 - 0.8e-3) - 1.3 * -1.0e-3) / (1.3 * 1.3)
    expected = 4.1 / 11.4 * math.exp(exponent)
    assert q_over_k == pytest.approx(11604.52, rel=1e-6)
    assert exponent == pytest.approx(2.23164, rel=1e-5)
    assert expected == pytest.approx(3.3501, rel=1e-4)

    assert ptat_exponent(equal(1.3), isolated=True) == pytest.approx(1.0)
    assert predicted_k(ALPHA, equal(1.3), COX_THIN, COX_THICK, isolated=True) == pytest.approx(expected, rel=1e-12)
    for ratio_21 in (5.0, 40.0):
        numeric = predicted_k_numeric(ALPHA, equal(1.3), COX_THIN, COX_THICK, True, ratio_21, VTH0)
        assert numeric == pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize("isolated", [True, False])
def test_k_closed_form_against_numeric_with_unequal_n(isolated):
    for ratio_21 in (8.0, 40.0):
        closed = predicted_k(ALPHA, UNEQUAL_N, COX_THIN, COX_THICK, isolated, ratio_21)
        numeric = predicted_k_numeric(ALPHA, UNEQUAL_N, COX_THIN, COX_THICK, isolated, ratio_21, VTH0)
        assert numeric == pytest.approx(closed, rel=1e-4)


def test_k_needs_the_ptat_ratio_when_it_enters_with_another_power():
    assert ptat_exponent(UNEQUAL_N, isolated=False) != pytest.approx(1.0)
    with pytest.raises(ValueError, match="ratio_21"):
        predicted_k(ALPHA, UNEQUAL_N, COX_THIN, COX_THICK, isolated=False)
    with pytest.raises(ValueError, match="M3"):
        predicted_k({"M1": -1e-3, "M2": -1e-3, "M4": -1e-3}, equal(1.3), COX_THIN, COX_THICK, True)


def test_zero_k_flattens_vref():
    ratio_21 = 20.0
    k = predicted_k(ALPHA, UNEQUAL_N, COX_THIN, COX_THICK, False, ratio_21)
    ends = []
    for temp_c in (0.0, 85.0):
        vth = {name: VTH0[name] + ALPHA[name] * (temp_c - 27.0) for name in VTH0}
        ends.append(vref(temp_c, vth, UNEQUAL_N, ratio_21, k / ratio_21, COX_THIN, COX_THICK, False))
    assert ends[1] - ends[0] == pytest.approx(0.0, abs=1e-9)


# equations 5 and 6

def test_vptat_without_source_term_is_equation_5():
    vt = thermal_voltage(27.0)
    vp = vptat(27.0, VTH0, equal(1.3), 40.0, isolated=True)
    assert vp == pytest.approx(0.50 - 0.47 + 1.3 * vt * math.log(40.0), rel=1e-12)

    vp = vptat(27.0, VTH0, UNEQUAL_N, 40.0, isolated=True)
    assert vp == pytest.approx(0.50 - 1.35 / 1.28 * 0.47 + 1.35 * vt * math.log(40.0), rel=1e-12)


def test_vptat_source_term_lowers_vp():
    for n2 in (1.05, 1.3, 1.6):
        n = {"M1": 1.3, "M2": n2}
        assert vptat(27.0, VTH0, n, 40.0, isolated=False) < vptat(27.0, VTH0, n, 40.0, isolated=True)
    # with one n the source term divides VP by n
    assert (vptat(27.0, VTH0, equal(1.3), 40.0, isolated=False)
            == pytest.approx(vptat(27.0, VTH0, equal(1.3), 40.0, isolated=True) / 1.3, rel=1e-12))


def bisect(function, low, high):
    for _ in range(200):
        middle = (low + high) / 2
        if function(middle) > 0:
            low = middle
        else:
            high = middle
    return (low + high) / 2


@pytest.mark.parametrize("isolated", [True, False])
def test_vptat_matches_a_numeric_solve(isolated):
    vt = thermal_voltage(27.0)
    n1, n2 = UNEQUAL_N["M1"], UNEQUAL_N["M2"]
    ratio_21 = 200.0

    def saturated(vp):
        body2 = vp if isolated else 0.0
        i1 = math.exp((vp - VTH0["M1"]) / (n1 * vt))
        i2 = ratio_21 * math.exp((vp - body2 - VTH0["M2"]) / (n2 * vt) - (vp - body2) / vt)
        return i2 - i1

    expected = vptat(27.0, VTH0, UNEQUAL_N, ratio_21, isolated)
    assert bisect(saturated, 0.0, 1.0) == pytest.approx(expected, abs=1e-9)

    # the full model adds M1's drain term, worth tens of microvolts at this VP
    m1 = Transistor(1 / 20, VTH0["M1"], n1, 0.0)
    m2 = Transistor(10 / 1, VTH0["M2"], n2, 0.0)

    def full(vp):
        return (drain_current(m2, vp, 1.0, vp, vp if isolated else 0.0, 27.0, 1e-4)
                - drain_current(m1, vp, vp, 0.0, 0.0, 27.0, 1e-4))

    assert bisect(full, 1e-6, 1.0) == pytest.approx(expected, abs=2e-4)


def test_vref_without_source_terms_is_equation_6():
    n_h, n_l = 1.22, 1.35
    n = {"M1": n_l, "M2": n_l, "M3": n_h, "M4": n_l}
    ratio_21, ratio_43 = 30.0, 2.5
    vt = thermal_voltage(40.0)
    expected = (n_l * 0.76 + n_h * (0.50 - 0.47 - 0.50)
                + n_h * n_l * vt * math.log(COX_THIN / COX_THICK * ratio_43 * ratio_21)) / (n_h + n_l)
    assert vref(40.0, VTH0, n, ratio_21, ratio_43, COX_THIN, COX_THICK, True) == pytest.approx(expected, rel=1e-12)
    assert vref(40.0, VTH0, n, ratio_21, ratio_43, COX_THIN, COX_THICK, False) < expected


@pytest.mark.parametrize("isolated", [True, False])
def test_vref_matches_a_numeric_solve(isolated):
    vt = thermal_voltage(40.0)
    vp = vptat(40.0, VTH0, UNEQUAL_N, 30.0, isolated)
    n3, n4 = UNEQUAL_N["M3"], UNEQUAL_N["M4"]

    def saturated(vr):
        body4 = vr if isolated else 0.0
        i3 = COX_THICK * math.exp((vr - VTH0["M3"]) / (n3 * vt))
        i4 = 2.5 * COX_THIN * math.exp((vp - body4 - VTH0["M4"]) / (n4 * vt) - (vr - body4) / vt)
        return i4 - i3

    expected = vref(40.0, VTH0, UNEQUAL_N, 30.0, 2.5, COX_THIN, COX_THICK, isolated)
    assert bisect(saturated, 0.0, 1.0) == pytest.approx(expected, abs=1e-9)


def test_body_and_source_referred_forms_agree():
    device = Transistor(4.0, 0.7, 1.3, 0.0)
    vt = thermal_voltage(27.0)
    vgs, vsb, vds = 0.2, 0.3, 1.0
    source_referred = 1e-4 * 4.0 * vt ** 2 * math.exp((vgs - 0.7 - 0.3 * vsb) / (1.3 * vt)) * (1 - math.exp(-vds / vt))
    assert drain_current(device, vgs + vsb, vds + vsb, vsb, 0.0, 27.0, 1e-4) == pytest.approx(source_referred, rel=1e-12)


# stage one

def stage_one(variant):
    devices = {
        "M15": Transistor(720, 0.72, 1.35, 0.011),
        "M14": Transistor(0.025, 0.77, 1.30, 0.001),
        "M12": Transistor(40, 0.72, 1.35, 0.034),
        "M11": Transistor(1, 0.76, 1.30, 0.002),
        "M13": Transistor(8, 0.74, 1.30, 0.020),
    }
    return StageOne(variant, 27.0, 3e-4, devices)


@pytest.mark.parametrize("variant", ["A", "B", "C"])
@pytest.mark.parametrize("vdd", [1.2, 3.3])
def test_stage_one_conserves_current(variant, vdd):
    params = stage_one(variant)
    solution = solve_stage_one(params, vdd, lambda vo: 1e-13 * vo)
    currents = params.currents(vdd, solution.vo, solution.vx)
    drawn = currents["M14"] + currents["M13"] + 1e-13 * solution.vo
    assert 0 < solution.vx < vdd and 0 < solution.vo < vdd
    assert currents["M15"] == pytest.approx(drawn, rel=1e-6)
    assert currents["M12"] == pytest.approx(currents["M11"], rel=1e-6)
    assert solution.x == pytest.approx(x_fraction(params, vdd, solution.vo, solution.vx), rel=1e-12)
    assert 0 < solution.x < 1


def test_stage_one_source_term_costs_vo():
    isolated = solve_stage_one(stage_one("B"), 1.2, 0.0)
    substrate = solve_stage_one(stage_one("A"), 1.2, 0.0)
    assert substrate.vo < isolated.vo


def test_stage_one_without_solution_raises():
    params = stage_one("A")
    with pytest.raises(NotConverged, match="no VO"):
        solve_stage_one(params, 3.3, 1e-9)
    # the load jumps past I15 at 0.1 V, so bisection closes on the step without balancing
    with pytest.raises(NotConverged, match="within 60 bisections of VO"):
        solve_stage_one(params, 3.3, lambda vo: 0.0 if vo < 0.1 else 1e-9, iterations=60)
    with pytest.raises(NotConverged, match="within 3 bisections of VO"):
        solve_stage_one(params, 3.3, 0.0, iterations=3)


# equation 15

def test_fit_line_returns_an_exact_line():
    slope, intercept, r2 = fit_line([0.1, 0.2, 0.5, 0.9], [2 * x - 1 for x in (0.1, 0.2, 0.5, 0.9)])
    assert (slope, intercept, r2) == pytest.approx((2.0, -1.0, 1.0), abs=1e-12)


def test_fit_against_polyfit():
    xs = np.random.default_rng(7).uniform(0.05, 0.95, 40)
    c1, c2, _ = fit_ln_one_minus_x(xs)
    assert (c1, c2) == pytest.approx(tuple(np.polyfit(xs, np.log(1 - xs), 1)), rel=1e-10)


def test_fit_over_the_document_range():
    c1, c2, r2 = fit_ln_one_minus_x(np.linspace(0.57, 0.85, 29))
    assert c1 == pytest.approx(DOCUMENT_C1, abs=0.05)
    assert r2 == pytest.approx(0.98, abs=0.005)
    # the document prints C2 = 0.98, but ln(1 - X) over this range gives 1.30
    assert c2 == pytest.approx(1.30, abs=0.02)


@pytest.mark.parametrize("xs", [[0.6, 0.7], [0.6, 0.6, 0.7, 0.7], [0.0, 0.5, 0.7], [0.5, 0.7, 1.0],
                                [-0.1, 0.5, 0.7], [0.5, 0.7, 1.2], [0.5, math.nan, 0.7, 0.8]])
def test_fit_refuses(xs):
    with pytest.raises(ValueError):
        fit_ln_one_minus_x(xs)


# equation 18

def test_dibl_ratio():
    assert dibl_ratio_needed(-3.64, 1.3, 1.3) == pytest.approx(4.64 / 3.64 * 2)
    assert dibl_ratio_needed(-3.64, 1.4, 1.2) == pytest.approx(4.64 / 3.64 * (1 + 1.4 / 1.2))
    assert issubclass(Infeasible, ValueError)


def test_l15_for_the_port():
    for lambda12 in (0.026, 0.034):
        length, target = size_l15(-3.64, 1.3, 1.3, lambda12, TABLE)
        assert target == pytest.approx(lambda12 / (4.64 / 3.64 * 2))
        assert 0.6 < length < 0.8
    length, target = size_l15(-3.64, 1.3, 1.3, 0.034, TABLE)
    share = math.log(target / 0.02) / math.log(0.011 / 0.02)
    assert length == pytest.approx(0.6 * (0.75 / 0.6) ** share, rel=1e-12)
    assert length == pytest.approx(0.698, abs=0.002)
    assert 0.6 < size_l15(-3.64, 1.3, 1.3, 0.042, TABLE)[0] < 0.75


def test_length_at_and_past_the_table_ends():
    assert length_for_dibl(0.034, TABLE) == pytest.approx(0.5)
    assert length_for_dibl(0.0007, TABLE) == pytest.approx(5.0)
    assert 0.5 < length_for_dibl(0.0339, TABLE) < 0.6
    assert 2.0 < length_for_dibl(0.00071, TABLE) < 5.0
    assert length_for_dibl(0.006, list(reversed(TABLE))) == pytest.approx(1.0)
    for target in (0.0341, 0.00069, 0.0, -0.01):
        with pytest.raises(Infeasible):
            length_for_dibl(target, TABLE)
    with pytest.raises(ValueError, match="fall"):
        length_for_dibl(0.01, [(0.5, 0.02), (1, 0.03)])


@pytest.mark.parametrize("c1, lambda12", [(0.5, 0.034), (1.0, 0.034), (0.0, 0.034),
                                          (-3.64, 0.2), (-3.64, 0.001)])
def test_l15_infeasible(c1, lambda12):
    with pytest.raises(Infeasible):
        size_l15(c1, 1.3, 1.3, lambda12, TABLE)


# oxide capacitance

def test_oxide_capacitance_from_the_kit():
    thin, thin_file = oxide_thickness("nfet_01v8")
    thick, thick_file = oxide_thickness("sky130_fd_pr__nfet_g5v0d10v5")
    assert 3.5e-9 < thin < 5e-9 and 10e-9 < thick < 13e-9
    assert thin_file.name == thick_file.name == "models_fet.spice"
    assert oxide_capacitance("nfet_01v8") == pytest.approx(3.9 * 8.8541878128e-12 / thin)
    assert 2.5 < oxide_capacitance("nfet_01v8") / oxide_capacitance("nfet_g5v0d10v5") < 3.2


def fake_kit(tmp_path, monkeypatch, models):
    combined = tmp_path / "sky130A" / "libs.tech" / "combined"
    (combined / "continuous").mkdir(parents=True)
    (combined / "sky130.lib.spice").write_text(".lib tt\n.include continuous/models_fet.spice\n.endl tt\n")
    (combined / "continuous" / "models_fet.spice").write_text(
        ".subckt sky130_fd_pr__nfet_01v8 d g s b\n"
        "Mdevice d g s b nshort_model l = {l} w = {w}\n" + models + ".ends\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))


@pytest.mark.parametrize("models, match", [
    (".model nshort_model.1 nmos\n+ level = 54 toxm = 4.1e-9\n", "toxe 0 times"),
    (".model nshort_model.1 nmos\n+ toxe = 4.1e-9\n.model nshort_model.2 nmos\n+ toxe = 4.2e-9\n", "differ"),
    (".model nshort_model.1 nmos\n+ toxe = {tox_lv}\n", "not a number"),
    (".model other_model.1 nmos\n+ toxe = 4.1e-9\n", "no model"),
])
def test_oxide_capacitance_refuses_what_it_cannot_read(tmp_path, monkeypatch, models, match):
    fake_kit(tmp_path, monkeypatch, models)
    with pytest.raises(ValueError, match=match):
        oxide_capacitance("nfet_01v8")
    with pytest.raises(ValueError, match="defines sky130_fd_pr__nfet_g5v0d10v5"):
        oxide_capacitance("nfet_g5v0d10v5")


def test_oxide_capacitance_of_a_fake_kit(tmp_path, monkeypatch):
    fake_kit(tmp_path, monkeypatch, ".model nshort_model.1 nmos\n* toxe = 9e-9\n+ level = 54\n+ toxe = 4.0E-9 toxm = 4.0E-9\n")
    assert oxide_capacitance("nfet_01v8") == pytest.approx(EPS_OX / 4.0e-9)
