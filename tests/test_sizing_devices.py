import json
import math

import numpy as np
import pytest

from conftest import need
from mallard_cells.vref.sizing import devices
from mallard_cells.vref.sizing.circuit import THICK, THIN
from mallard_cells.vref.sizing.devices import (Geometry, alpha, candidate, deck, dibl, extract, operating_slope,
                                          read_sweep, slope_factor, thermal_voltage, threshold, write_devices)
from mallard_cells.vref.sizing.ngspice import GMIN, SpiceError

VGS = np.arange(0, 1.0005, 0.002)


def exponential(n, temp_c=27, scale=1e-12):
    return scale * np.exp(VGS / (n * thermal_voltage(temp_c)))


# slope factor

@pytest.mark.parametrize("n, temp_c", [(1.3, 27), (1.6, 27), (1.3, 85)])
def test_slope_factor_of_an_exponential(n, temp_c):
    assert slope_factor(VGS, exponential(n, temp_c), 1e-9, temp_c) == pytest.approx(n, abs=1e-3)


def test_slope_factor_out_of_range():
    with pytest.raises(ValueError):
        slope_factor(VGS, exponential(1.3), 1e3, 27)


def test_operating_slope_over_leakage():
    ids = exponential(1.4)
    assert operating_slope(VGS, ids, 1e-9, 27) == pytest.approx(1.4, abs=1e-3)
    # a flat junction floor above the window gives no n
    assert operating_slope(VGS, ids + 1e-8, 1e-9, 27) is None
    # a steep start above the window is a sweep set too high
    with pytest.raises(ValueError, match="starts too high"):
        operating_slope(VGS, ids, 1e-13, 27)


# threshold

def test_threshold_of_a_known_crossing():
    decade_per_100mv = 1e-12 * 10 ** (VGS / 0.1)
    assert threshold(VGS, decade_per_100mv, 1e-9) == pytest.approx(0.3, abs=1e-9)
    # between two points the crossing follows log(ID), not ID
    assert threshold([0, 0.1, 0.2], [1e-10, 1e-9, 1e-8], math.sqrt(10) * 1e-9) == pytest.approx(0.15)


@pytest.mark.parametrize("vgs, ids, current", [
    (VGS, exponential(1.3), 1e3),
    (VGS, exponential(1.3), 1e-13),
    (VGS, np.where(VGS > 0.5, np.nan, exponential(1.3)), 1e-9),
    ([0, 0.1, 0.2, 0.3], [1e-10, 1e-8, 1e-10, 1e-8], 1e-9),
    ([0, 0.2, 0.1, 0.3], [1e-11, 1e-10, 1e-9, 1e-8], 1e-9),
    ([0, 0.1, 0.2], [1e-10, 0, 1e-8], 1e-9),
    ([0, 0.1, 0.2], [1e-10, 1e-9], 1e-9),
    ([0, 0.1, 0.2], ["1e-10", "garbled", "1e-8"], 1e-9),
])
def test_threshold_refuses(vgs, ids, current):
    with pytest.raises(ValueError):
        threshold(vgs, ids, current)


# dibl and alpha

def test_dibl_in_either_order():
    assert dibl(0.50, 0.47, 0.1, 3.3) == pytest.approx(9.375e-3)
    assert dibl(0.47, 0.50, 3.3, 0.1) == pytest.approx(9.375e-3)
    with pytest.raises(ValueError):
        dibl(0.50, 0.47, 1.2, 1.2)


def test_alpha_of_a_line():
    temps = [-20, 0, 27, 55, 85]
    assert alpha(temps, [0.5 - 0.8e-3 * (temp - 27) for temp in temps]) == pytest.approx(-0.8e-3)
    with pytest.raises(ValueError):
        alpha([27], [0.5])
    with pytest.raises(ValueError):
        alpha([27, 27], [0.5, 0.51])


# geometries and decks

def test_stack_is_simulated_as_short_devices():
    stack = candidate(THICK, 10, 20, 4)
    assert stack.current == pytest.approx(10e-12 * 10 / 20)
    text = deck([stack], "tt", 27)
    gates = [line for line in text.splitlines() if line.startswith("x")]
    assert len(gates) == 8
    assert all(" l=5 " in line and "ad=2.9 " in line for line in gates)


def test_geometry_refuses_other_devices():
    with pytest.raises(ValueError):
        Geometry("p", "pfet_01v8", 1, 5, 1, 0.0, 1e-12)
    with pytest.raises(ValueError):
        Geometry("n", THIN, 1, 5, 0, 0.0, 1e-12)


def test_extract_refuses_before_running(tmp_path):
    geometry = candidate(THIN, 1, 5)
    with pytest.raises(ValueError, match="27"):
        extract([geometry], corners=("tt",), temps=(0, 55), builddir=tmp_path)
    with pytest.raises(ValueError, match="twice"):
        extract([geometry, geometry], corners=("tt",), builddir=tmp_path)
    with pytest.raises(ValueError):
        extract([geometry], corners=("sf",), builddir=tmp_path)


# wrdata tables

START = devices.VGS_STOP - 10 * devices.VGS_STEP
GEOMETRIES = (candidate(THIN, 1, 5),)


def table(rows=11, currents=2, garble=None):
    lines = ["v-sweep " + " ".join(f"i(vd_0_{position})" for position in range(currents))]
    for index in range(rows):
        vgs = START + index * devices.VGS_STEP
        values = [-1e-9 * (position + 1) * (index + 1) for position in range(currents)]
        lines.append(" ".join(f"{value:.8e}" for value in (vgs, *values)))
    if garble is not None:
        lines[garble] = lines[garble].replace("e-09", "e-0x", 1)
    return "\n".join(lines) + "\n"


def test_read_sweep(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(table())
    vgs, currents = read_sweep(path, GEOMETRIES, START)
    low, high = currents[GEOMETRIES[0].name]
    assert vgs[0] == pytest.approx(START)
    assert low[0] == pytest.approx(1e-9) and high[-1] == pytest.approx(22e-9)


@pytest.mark.parametrize("text", [
    table(garble=4),
    table(currents=1),
    table(rows=10),
    "v-sweep i(vd_0_0) i(vd_0_1)\n",
    "",
])
def test_read_sweep_refuses(tmp_path, text):
    path = tmp_path / "sweep.txt"
    path.write_text(text)
    with pytest.raises(SpiceError):
        read_sweep(path, GEOMETRIES, START)


def test_read_sweep_without_a_file(tmp_path):
    with pytest.raises(SpiceError):
        read_sweep(tmp_path / "sweep.txt", GEOMETRIES, START)


# ngspice

def test_thin_device_in_ngspice(tmp_path):
    need("ngspice")
    geometry = candidate(THIN, 1, 5)
    result = extract([geometry], corners=("tt",), temps=(27, 55), builddir=tmp_path, workers=2)
    figures = result["devices"][geometry.name]["corners"]["tt"]["reference"]
    assert 0.35 < figures["vt"] < 0.65
    assert 1.1 < figures["n"] < 1.8
    assert 0 < figures["lambda_d"] < 0.02
    assert (tmp_path / "runs" / "tt_27" / "sweep.txt").exists()
    assert (tmp_path / "runs" / "tt_55" / "sweep.txt").exists()

    written = json.loads(write_devices(result, tmp_path / "devices.json").read_text())
    assert written["settings"]["corners"] == ["tt"]
    assert written["settings"]["gmin"] <= GMIN
