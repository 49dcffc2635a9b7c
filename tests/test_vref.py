import json
import math
import re
from pathlib import Path

import numpy as np
import pytest

from conftest import CASES, ROOT, need
from mallard_cells.vref import benches, generate
from mallard_cells.vref.junction_check import read_wells
from mallard_cells.schematic import netlist
from mallard_cells.vref.sizing.ngspice import SpiceError

TABLE = json.loads((ROOT / "cells" / "vref" / "sizing.json").read_text())
WELLS = ROOT / "cells" / "vref" / "well_junctions.spice"
STANDINS = CASES / "vref_standins"
BENCH_NAMES = ("tc", "ls", "psrr", "op", "noise", "startup")


@pytest.fixture(scope="module")
def cell_netlist(tmp_path_factory):
    need("xschem")
    path = netlist(ROOT / "cells" / "vref" / "mallard_vref.sch", tmp_path_factory.mktemp("vref"), lvs=False)
    # join xschem's continuation lines
    return path.read_text().replace("\n+", " ")


@pytest.fixture(scope="module")
def bench_decks(tmp_path_factory):
    need("xschem")
    folder = tmp_path_factory.mktemp("benches")
    return {name: netlist(ROOT / "benches" / "vref" / f"{name}.sch", folder, bench=True,
                          library=ROOT / "cells" / "vref").read_text() for name in BENCH_NAMES}


def instances(text: str) -> dict[str, dict]:
    found = {}
    for line in text.splitlines():
        if not line.startswith("X"):
            continue
        words = line.split()
        numbers = dict(word.split("=", 1) for word in words if "=" in word)
        nets = [word for word in words[1:] if "=" not in word]
        found[words[0][1:]] = {"nets": nets[:-1], "model": nets[-1], **numbers}
    return found


# schematic


def test_schematic_is_current_with_the_sizing_table():
    assert generate.main(["--check"]) == 0


def test_generator_check_fails_on_a_stale_or_missing_schematic(tmp_path, monkeypatch, capsys):
    module = generate
    stale = tmp_path / "mallard_vref.sch"
    text = module.SCHEMATIC.read_text()
    changed = re.sub(r" W=(\S+) ", lambda match: f" W={float(match.group(1)) / 2:g} ", text, count=1)
    assert changed != text
    stale.write_text(changed)
    monkeypatch.setattr(module, "SCHEMATIC", stale)
    assert module.main(["--check"]) == 1
    assert "mallard_vref.sch" in capsys.readouterr().err
    stale.unlink()
    assert module.main(["--check"]) == 1


def test_ports_in_the_order_of_the_plan(cell_netlist):
    assert re.search(r"^\.subckt mallard_vref vdd vss vref vo vp vx$", cell_netlist, re.M)


def test_every_drawn_transistor_is_an_instance_with_its_junctions(cell_netlist):
    found = {name: item for name, item in instances(cell_netlist).items() if "nfet" in item["model"]}
    module = generate
    expected = 0
    for device, size in TABLE["devices"].items():
        for junction in size["junctions"]:
            expected += 1
            name = module.instance_name(device, junction["name"], module.drawn_rows(size["junctions"]))
            item = found[name]
            assert item["model"] == f"sky130_fd_pr__{size['model']}"
            for key in ("ad", "as", "pd", "ps"):
                assert float(item[key]) == pytest.approx(junction[key], rel=1e-5), (name, key)
            assert float(item["W"]) == pytest.approx(junction["w"], rel=1e-6)
            assert float(item["L"]) == pytest.approx(junction["l"], rel=1e-6)
            assert int(item["nf"]) == (size["fingers"] if size["form"] == "device" else 1)
            drain, _, source, body = item["nets"]
            assert drain == module.local_net(device, junction["drain"])
            assert source == module.local_net(device, junction["source"])
            assert body == junction["body"]
    assert len(found) == expected


@pytest.mark.parametrize("junctions, expected", [
    (["M1"], ["M3"]),
    (["M1", "M2"], ["M3_1", "M3_2"]),
    (["M1_1", "M1_2", "MD1_d", "MD1_s"], ["M3_1", "M3_2", "M3_dummy_d", "M3_dummy_s"]),
    (["M1_1", "MD1_d", "M2_1", "MD2_s"], ["M3_1_1", "M3_dummy_1_d", "M3_2_1", "M3_dummy_2_s"]),
])
def test_instance_names_of_rows_and_stacks(junctions, expected):
    module = generate
    rows = module.drawn_rows([{"name": name} for name in junctions])
    assert [module.instance_name("M3", name, rows) for name in junctions] == expected


def test_stack_devices_are_separate_instances_in_series(cell_netlist):
    found = instances(cell_netlist)
    for device in ("M14", "M1", "M4"):
        series = TABLE["devices"][device]["series"]
        chain = [found[f"{device}_{index}"]["nets"] for index in range(1, series + 1)]
        for upper, lower in zip(chain, chain[1:]):
            assert upper[2] == lower[0]
        assert len({nets[1] for nets in chain}) == 1


def test_no_multiplier_but_one(cell_netlist):
    assert not re.search(r"\bm=(?!1\b)", cell_netlist)
    assert not re.search(r"\bmult=(?!1\b)", cell_netlist)


def test_capacitors_have_their_top_plate_on_vo_and_vref(cell_netlist):
    found = instances(cell_netlist)
    for name, plate in (("CO", "vo"), ("CR", "vref")):
        units = [item for key, item in found.items() if key.startswith(f"{name}_")]
        assert len(units) == TABLE["capacitors"][name]["count"]
        for item in units:
            assert item["model"] == "sky130_fd_pr__cap_mim_m3_1"
            assert item["nets"] == [plate, "vss"]
            assert float(item["W"]) == TABLE["capacitors"][name]["w"]


def test_no_ideal_element_in_the_cell(cell_netlist):
    body = cell_netlist.split(".subckt mallard_vref", 1)[1]
    assert not re.search(r"^[RCLVIEGFHBD]", body, re.M | re.I)


# well junctions


@pytest.mark.xfail(strict=True, reason="listed miss: the table holds the stage-two deep n-well as 993.847 um2, "
                                        "rounded, and the layout measures 993.84705 um2, so the file written "
                                        "from the layout is not the table to 1e-9")
def test_committed_well_junctions_match_the_sizing_table():
    benches.check_wells(WELLS.read_text(), TABLE)


def test_committed_well_junctions_are_the_wells_measured_on_the_layout():
    measured = ROOT / "build" / "vref" / "wells.json"
    assert measured.exists(), "build the layout first (make vref)"
    benches.check_wells(WELLS.read_text(), {"pockets": read_wells(measured)})


@pytest.mark.parametrize("diode, key", [("xdpw_m15", "area"), ("xddnw_m15", "perim")])
def test_well_junctions_with_a_changed_size_fail(diode, key):
    text = WELLS.read_text()
    line = re.search(rf"^{diode} .*$", text, re.M)
    assert line, diode
    value = re.search(rf"\b{key}=(\S+)", line.group(0))
    assert value, key
    changed_line = line.group(0).replace(value.group(0), f"{key}={float(value.group(1)) * (1 + 1e-6):.10g}")
    changed = text.replace(line.group(0), changed_line)
    assert changed != text
    with pytest.raises(benches.FigureError, match="differs"):
        benches.check_wells(changed, TABLE)


def test_well_junctions_missing_a_diode_or_garbled_fail():
    lines = WELLS.read_text().splitlines()
    dropped = "\n".join(line for line in lines if not line.startswith("xdpw_m4 "))
    with pytest.raises(benches.FigureError, match="7 in the sizing table"):
        benches.check_wells(dropped, TABLE)
    garbled = WELLS.read_text().replace("area=618.1275", "area=six")
    with pytest.raises(benches.FigureError):
        benches.check_wells(garbled, TABLE)
    with pytest.raises(benches.FigureError, match="no diode"):
        benches.check_wells("", TABLE)


def test_well_diode_moved_to_another_net_fails():
    moved = WELLS.read_text().replace("xdpw_m4 vref vo ", "xdpw_m4 vref vdd ")
    with pytest.raises(benches.FigureError, match="differs"):
        benches.check_wells(moved, TABLE)


def test_every_well_diode_gets_its_series_resistance():
    text = WELLS.read_text()
    names = re.findall(r"^x(\S+) .*diode_p[ws]2dn area=", text, re.M)
    repaired = re.findall(r"^altermod xwells\.x(\S+):\S+ rs = 1e\+06$", text, re.M)
    assert names and sorted(names) == sorted(repaired)


def test_every_bench_includes_the_well_junctions(bench_decks):
    for name, text in bench_decks.items():
        benches.check_bench(text, name)


def test_bench_without_the_well_junctions_fails():
    text = (CASES / "vref_bench_without_wells.spice").read_text()
    with pytest.raises(benches.FigureError, match="does not include"):
        benches.check_bench(text)
    with pytest.raises(benches.FigureError, match="dc_state"):
        benches.check_bench(text + "\n.include $ROOT/cells/vref/well_junctions.spice\n")
    with pytest.raises(benches.FigureError, match="xwells"):
        benches.check_bench(text + "\n.include $ROOT/cells/vref/well_junctions.spice\n"
                            ".include $ROOT/benches/vref/dc_state.spice\n")


# figures in Python


def test_box_spread_by_hand_in_both_orders():
    temps = np.arange(0.0, 86.0)
    rising = 0.1 * (1 + 1e-4 * (temps - 27))
    falling = rising[::-1]
    hand = 1e6 * 1e-4 / (1 + 1e-4 * 15.5)
    assert benches.box_spread(temps, rising, (0, 85), "tc") == pytest.approx(hand, rel=1e-9)
    assert benches.box_spread(temps, falling, (0, 85), "tc") == pytest.approx(hand, rel=1e-9)


def test_box_spread_refuses_bad_sweeps():
    temps = np.arange(0.0, 86.0)
    values = np.full_like(temps, 0.1)
    with pytest.raises(benches.FigureError, match="runs from"):
        benches.box_spread(temps[:-1], values[:-1], (0, 85), "tc")
    with pytest.raises(benches.FigureError, match="monotonically"):
        benches.box_spread(temps[::-1], values, (0, 85), "tc")
    with pytest.raises(benches.FigureError, match="finite"):
        benches.box_spread(temps, np.where(temps == 40, np.nan, values), (0, 85), "tc")
    with pytest.raises(benches.FigureError, match="not positive"):
        benches.box_spread(temps, -values, (0, 85), "tc")
    with pytest.raises(benches.FigureError, match="against"):
        benches.box_spread(temps, values[:-1], (0, 85), "tc")


def test_worst_rejection_at_either_end():
    frequencies = np.logspace(0, 4, 81)
    rising = np.linspace(-60, -45, 81)
    assert benches.worst_rejection(frequencies, rising) == -45
    assert benches.worst_rejection(frequencies, rising[::-1]) == -45
    with pytest.raises(benches.FigureError):
        benches.worst_rejection(frequencies[:-10], rising[:-10])


def test_settle_time_by_hand():
    tau, ramp, final = 10e-3, 100e-6, 0.33
    times = np.concatenate([np.linspace(0, ramp, 11), ramp + np.linspace(1e-5, 0.2, 20000)])
    values = np.where(times <= ramp, 0.0, final * (1 - np.exp(-(times - ramp) / tau)))
    # from 0 at the end of the ramp, 1 % is reached after tau x ln(100)
    assert benches.settle_time(times, values, final) == pytest.approx(tau * math.log(100), rel=1e-4)


def test_settle_time_of_a_run_that_never_settles_or_never_starts():
    times = np.linspace(0, 1, 101)
    assert benches.settle_time(times, 0.5 * times, 1.0) is None
    with pytest.raises(benches.FigureError, match="never leaves"):
        benches.settle_time(times, np.ones_like(times), 1.0)
    with pytest.raises(benches.FigureError, match="band"):
        benches.settle_time(times, times, 0.0)


def test_settle_time_takes_the_last_exit_not_the_first_entry():
    times = np.linspace(0, 1, 1001)
    values = np.where(times < 0.2, times * 5, 1.0)
    values[(times > 0.5) & (times < 0.6)] = 0.9
    assert benches.settle_time(times, values, 1.0, ramp=0) == pytest.approx(0.6, abs=2e-3)


# benches against the second computation, on the same sweep data


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    need("ngspice")
    folder = tmp_path_factory.mktemp("vref_runs")
    return {name: (benches.run_bench(name, folder / name), folder / name) for name in ("tc", "ls", "psrr", "startup")}


@pytest.mark.parametrize("name", ["tc", "ls", "psrr", "startup"])
def test_bench_figures_against_python(runs, name):
    printed, rundir = runs[name]
    again = benches.recompute(name, rundir)
    assert again
    for key, value in again.items():
        assert printed[key] == pytest.approx(value, rel=2e-5, abs=1e-9), key


def _sweep_file(path, temps):
    path.write_text("temp-sweep v(vref)\n" + "".join(f"{temp:g} 0.1\n" for temp in temps))


def test_recompute_joins_the_three_tc_sweeps_and_refuses_a_gap(tmp_path):
    _sweep_file(tmp_path / "tc_hot.txt", range(27, 86))
    _sweep_file(tmp_path / "tc_cold.txt", range(27, -1, -1))
    _sweep_file(tmp_path / "tc_wide.txt", range(0, -21, -1))
    assert benches.recompute("tc", tmp_path) == {"tc_ppm_per_c": 0.0, "tc_wide_ppm_per_c": 0.0}
    _sweep_file(tmp_path / "tc_wide.txt", range(-1, -21, -1))
    with pytest.raises(benches.FigureError, match="not where the last ended"):
        benches.recompute("tc", tmp_path)


def test_recompute_without_sweep_data_fails(tmp_path):
    with pytest.raises(SpiceError, match="was not written"):
        benches.recompute("tc", tmp_path)
    with pytest.raises(benches.FigureError):
        benches.recompute("noise", tmp_path)


# benches against hand calculations, with stand-ins for the cell

HAND = [
    ("tc", "tc_rising", {"tc_ppm_per_c": 1e2 / (1 + 1e-4 * 15.5), "tc_wide_ppm_per_c": 1e2 / (1 + 1e-4 * 5.5)}, 1e-5),
    ("tc", "tc_falling", {"tc_ppm_per_c": 1e2 / (1 - 1e-4 * 15.5), "tc_wide_ppm_per_c": 1e2 / (1 - 1e-4 * 5.5)}, 1e-5),
    ("ls", "ls_rising", {"ls_ppm_per_v": 1e3 / (1 + 1e-3 * 1.05)}, 1e-5),
    ("ls", "ls_falling", {"ls_ppm_per_v": 1e3 / (1 - 1e-3 * 1.05)}, 1e-5),
    ("psrr", "psrr_rising", {"psrr_worst_db": -40.0}, 1e-4),
    ("psrr", "psrr_falling", {"psrr_worst_db": -40.0}, 1e-4),
    ("startup", "startup_10ms",
     {"settle_ms": 1e3 * 10e-3 * math.log(100 * 100 * (1 - math.exp(-0.01))), "final_mv": 330, "settled": 1}, 1e-2),
    ("startup", "startup_2s", {"settled": 0}, 0),
    ("op", "op_divider", {"idd_na": 1.0, "vref_mv": 1000.0}, 1e-5),
    ("noise", "noise_resistor", {"vn_uvrms": 1e6 * math.sqrt(4 * 1.380649e-23 * 300.15 * 0.99e6 * 99.9)}, 1e-3),
]


@pytest.mark.parametrize("bench, case, hand, tolerance", HAND, ids=[case for _, case, _, _ in HAND])
def test_bench_against_a_hand_calculation(tmp_path, bench, case, hand, tolerance):
    need("ngspice")
    printed = benches.run_bench(bench, tmp_path, cell=(STANDINS / f"{case}.spice").read_text())
    for key, value in hand.items():
        assert printed[key] == pytest.approx(value, rel=tolerance, abs=1e-12), key
    if case == "startup_2s":
        assert "settle_ms" not in printed


# comparisons with the plan's estimates and the sizing study


def test_psrr_at_10k_against_the_two_path_estimate(tmp_path):
    need("ngspice")
    estimate = benches.two_path_estimate("tt", tmp_path)
    printed = benches.run_bench("psrr", tmp_path / "psrr")
    assert printed["psrr_10k_db"] == pytest.approx(estimate["estimate_db"], abs=1.0)


def test_settle_time_against_the_sizing_run(tmp_path):
    # the sizing report (section Start-up) gives 96.9 ms at tt and 27 C, read at the first
    # point inside the band with steps of up to 2.5 ms
    need("ngspice")
    printed = benches.run_bench("startup", tmp_path)
    assert 96.9 - 2.5 <= printed["settle_ms"] <= 96.9


def test_op_bench_at_ten_times_lower_gmin(tmp_path):
    need("ngspice")
    normal = benches.run_bench("op", tmp_path / "normal")
    lower = benches.run_bench("op", tmp_path / "lower", gmin=1e-16)
    assert abs(normal["vref_mv"] - lower["vref_mv"]) <= 0.1
    assert lower["idd_na"] == pytest.approx(normal["idd_na"], rel=0.01)


def test_bench_netlist_without_the_cell_symbols_fails(tmp_path):
    need("xschem")
    with pytest.raises(RuntimeError, match="Symbol not found: mallard_vref.sym"):
        netlist(ROOT / "benches" / "vref" / "op.sch", tmp_path, bench=True)


# the false-state check of every bench

FALSE_STATES = CASES / "vref_false_states"


def standin(case: str, **parameters) -> str:
    lines = [f".param {name}={value}" for name, value in parameters.items()]
    return "\n".join(lines + [(FALSE_STATES / f"{case}.spice").read_text()])


@pytest.mark.parametrize("bench", BENCH_NAMES)
def test_every_bench_fails_where_the_cell_returns_current_into_vdd(tmp_path, bench):
    need("ngspice")
    with pytest.raises(SpiceError, match="false state"):
        benches.run_bench(bench, tmp_path, cell=standin("supply", supply="-1n"))


NEAR_LIMITS = [
    ("supply", {"supply": "1f"}, True),
    ("supply", {"supply": "-1f"}, False),
    ("ground_leak", {"leak": "10.0p"}, True),
    ("ground_leak", {"leak": "10.2p"}, False),
    ("nodes", {"vo_at": 0.001, "vp_at": 0.1, "vx_at": 0.1, "vref_at": 0.1}, True),
    ("nodes", {"vo_at": -0.001, "vp_at": 0.1, "vx_at": 0.1, "vref_at": 0.1}, False),
    ("nodes", {"vo_at": 3.299, "vp_at": 0.1, "vx_at": 0.1, "vref_at": 0.1}, True),
    ("nodes", {"vo_at": 3.301, "vp_at": 0.1, "vx_at": 0.1, "vref_at": 0.1}, False),
    ("nodes", {"vo_at": 0.4, "vp_at": 3.301, "vx_at": 0.1, "vref_at": 0.1}, False),
    ("nodes", {"vo_at": 0.4, "vp_at": 0.1, "vx_at": -0.001, "vref_at": 0.1}, False),
    ("nodes", {"vo_at": 0.4, "vp_at": 0.1, "vx_at": 0.1, "vref_at": -0.001}, False),
    ("nodes", {"vo_at": 0.4, "vp_at": 0.1, "vx_at": 0.1, "vref_at": 3.301}, False),
]


@pytest.mark.parametrize("case, parameters, held", NEAR_LIMITS,
                         ids=[f"{case}-{'-'.join(map(str, values.values()))}" for case, values, _ in NEAR_LIMITS])
def test_the_state_check_just_inside_and_past_each_limit(tmp_path, case, parameters, held):
    # VDD must source current, the VDD and VSS currents agree within 1 %, and every probe node
    # lies strictly between the rails (VDD is 3.3 V in the op bench)
    need("ngspice")
    cell = standin(case, **parameters)
    if held:
        assert benches.run_bench("op", tmp_path, cell=cell)["idd_na"] > 0
    else:
        with pytest.raises(SpiceError, match="false state in the operating point"):
            benches.run_bench("op", tmp_path, cell=cell)


def test_the_tc_bench_fails_on_a_state_that_turns_false_when_hot(tmp_path):
    need("ngspice")
    with pytest.raises(SpiceError, match="false state in the sweep from 27 to 85 C"):
        benches.run_bench("tc", tmp_path, cell=standin("tc_returns_when_hot"))


def test_the_tc_bench_fails_on_a_sweep_that_stops_early(tmp_path):
    need("ngspice")
    with pytest.raises(SpiceError, match="sweep from 0 to -20 C stopped early"):
        benches.run_bench("tc", tmp_path, cell=standin("tc_no_solution_when_cold"))
