import pytest

from conftest import ROOT, need
from mallard_cells.vref import extraction
from mallard_cells.vref.benches import FigureError
from mallard_cells.vref.temperature_ops import (OP_BENCH, SOLUTION, Methods, Point, SolutionError, compare, op_tc,
                                                point_deck, read_solution, report, run_methods)

REPAIRED = ROOT / "build" / "vref" / "repaired" / "mallard_vref.spice"
BENCH = {"tt": 138.04, "ss": 134.85, "ff": 140.98}

RAW = """Title: * sch_path: /work/main/benches/vref/op.sch
Date: Fri Dec 25 06:46:35  2026
Command: ngspice-45, Build Thu Jan  1 00:00:01 UTC 1970
Plotname: Operating Point
Flags: real
No. Variables: 6
No. Points: 1
Variables:
\t0\tv(vdd)\tvoltage
\t1\tidd_na\tnotype
\t2\tv(m.xdut.x0.msky130_fd_pr__nfet_01v8#body)\tvoltage
\t3\ti(vdd)\tcurrent
\t4\tv(vref)\tvoltage
\t5\tv(xdut.m1_n1_1)\tvoltage
Values:
 0\t3.300000000000000e+00
\t1.289659767866880e-01
\t2.640414669867832e-01
\t-1.289659767866880e-10
\t1.292130050135716e-01
\t3.729523292992747e-02
"""


def _write(tmp_path, text):
    path = tmp_path / SOLUTION
    path.write_text(text)
    return path


# reading a solution back

def test_a_solution_gives_the_circuit_nodes_alone(tmp_path):
    nodes = read_solution(_write(tmp_path, RAW))
    assert nodes == {"vdd": 3.3, "vref": 0.1292130050135716, "xdut.m1_n1_1": 0.03729523292992747}


def test_a_missing_solution_fails(tmp_path):
    with pytest.raises(SolutionError, match="was not written"):
        read_solution(tmp_path / SOLUTION)


@pytest.mark.parametrize("garbled, message", [
    (RAW.rsplit("\t", 1)[0], "5 values for 6 variables"),
    (RAW.replace("1.292130050135716e-01", "1.29213005013.5716e-01"), "is not a number"),
    (RAW.replace("1.292130050135716e-01", "nan"), "is not a finite number"),
    (RAW.replace("No. Variables: 6", "No. Variables: 7"), "variable 6 is unread"),
    (RAW.replace("\t4\tv(vref)", "\t4\tv(vrf)"), "no v\\(vref\\)"),
    (RAW.replace("Operating Point", "DC transfer characteristic"), "not a real operating point"),
    (RAW.split("Variables:")[0], "no list of variables"),
    ("", "no list of variables"),
])
def test_a_garbled_solution_fails(tmp_path, garbled, message):
    with pytest.raises(SolutionError, match=message):
        read_solution(_write(tmp_path, garbled))


def test_the_deck_nodesets_each_node_and_writes_its_solution():
    if not OP_BENCH.exists():
        pytest.fail(f"{OP_BENCH} is not built; run make vref")
    cell = ".subckt mallard_vref vdd vss vref vo vp vx\nr1 vdd vref 1meg\n.ends\n"
    text = point_deck(cell, "tt", 28, {"vref": 0.1292130050135716, "xdut.m1_n1_1": 0.0372952})
    lines = text.splitlines()
    assert ".temp 28" in lines and ".option reltol=0.0001" in lines
    assert lines[-7:] == [".nodeset v(vref)=0.1292130050135716", ".nodeset v(xdut.m1_n1_1)=0.0372952",
                          ".control", "set filetype=ascii", f"write {SOLUTION}", ".endc", ".end"]


# the box figure of the points

def _points(temps):
    return [Point("tt", temp, {"vref": 0.13 - 1e-5 * temp}, ()) for temp in temps]


def test_the_points_give_the_box_figure():
    # 0.85 mV over 85 C about a mean of 0.129575 V
    assert op_tc(_points(range(85, -1, -1))) == pytest.approx(1e6 * 0.85e-3 / (0.129575 * 85))


@pytest.mark.parametrize("temps", [range(1, 86), range(0, 85), [t for t in range(86) if t != 40],
                                   list(range(86)) + [40]])
def test_points_that_miss_or_repeat_a_degree_fail(temps):
    with pytest.raises(FigureError, match="cover 0 to 85 C once"):
        op_tc(_points(temps))


# the comparison with the bench

@pytest.mark.parametrize("difference, held", [(1.99, True), (2.01, False), (-1.99, True), (-2.01, False)])
def test_the_bound_holds_just_inside_2_and_fails_just_past(difference, held):
    op = dict(BENCH, ss=BENCH["ss"] + difference)
    lines, verdict = compare(op, BENCH)
    assert verdict is held
    assert lines[1].endswith("holds" if held else "fails")


@pytest.mark.parametrize("differences, corner", [({"tt": 0.5, "ss": 1.5, "ff": 0.1}, "ss"),
                                                 ({"tt": 1.5, "ss": 0.5, "ff": 0.1}, "tt"),
                                                 ({"tt": -1.5, "ss": 0.5, "ff": 0.1}, "tt"),
                                                 ({"tt": 0.5, "ss": -1.5, "ff": 0.1}, "ss")])
def test_the_largest_difference_is_named_in_either_order(differences, corner):
    op = {name: BENCH[name] + difference for name, difference in differences.items()}
    lines, held = compare(op, BENCH)
    assert held and lines[-1] == f"largest difference 1.50 ppm/C at {corner}"


@pytest.mark.parametrize("op, bench", [({"tt": 138.0, "ss": 134.8}, BENCH),
                                       (BENCH, {"tt": 138.0, "ss": 134.8}),
                                       (dict(BENCH, ff=float("nan")), BENCH),
                                       (BENCH, dict(BENCH, tt=None))])
def test_figures_missing_a_corner_or_garbled_fail(op, bench):
    with pytest.raises(FigureError):
        compare(op, bench)


FAILED_RUN = {"ss": "ngspice failed on tc.sp (exit 1):\nerror: the sweep stopped early"}


def test_a_failed_run_of_the_judged_bench_fails_the_report():
    methods = Methods(op=dict(BENCH), bench={"default": {"tt": 138.0, "ff": 141.0}, "reltol_1e-4": dict(BENCH)},
                      bench_failures={"default": FAILED_RUN, "reltol_1e-4": {}}, points={})
    lines, held = report(methods)
    assert not held
    assert "  ss: the bench failed: error: the sweep stopped early" in lines
    assert any(line.startswith("ss: ") and "bench (default) failed" in line for line in lines)


def test_the_bench_at_reltol_1e_4_is_printed_but_not_judged():
    methods = Methods(op=dict(BENCH), bench={"default": dict(BENCH), "reltol_1e-4": {"tt": 138.0, "ff": 141.0}},
                      bench_failures={"default": {}, "reltol_1e-4": FAILED_RUN}, points={})
    lines, held = report(methods)
    assert held
    assert "against the bench (reltol_1e-4), not judged:" in lines
    far = dict(methods.bench["default"], ss=BENCH["ss"] + 2.01)
    lines, held = report(Methods(op=dict(BENCH), bench={"default": far, "reltol_1e-4": dict(BENCH)},
                                 bench_failures={"default": {}, "reltol_1e-4": {}}, points={}))
    assert not held


# both methods on the repaired extraction

@pytest.fixture(scope="module")
def methods(tmp_path_factory):
    need("ngspice")
    if not REPAIRED.exists():
        pytest.fail(f"{REPAIRED} is not built; run make vref-tc")
    cell = extraction.subcircuit(REPAIRED.read_text())
    return run_methods(cell, tmp_path_factory.mktemp("temperature_ops"))


def test_the_op_figures_agree_with_the_bench_within_2(methods):
    assert methods.bench_failures["default"] == {}
    lines, held = compare(methods.op, methods.bench["default"])
    assert held, "\n".join(lines)


def test_no_chained_point_needs_gmin_stepping(methods):
    chained = [point for found in methods.points.values() for point in found if point.temp != 27]
    assert len(chained) == 3 * 85
    assert [(point.corner, point.temp, point.aids) for point in chained if point.aids] == []


@pytest.mark.xfail(strict=True, raises=AssertionError, reason=(
    "listed miss: at reltol 1e-4 the tc bench stops in its sweep from 0 to -20 C at tt, ss and ff "
    "(gmin and source stepping fail), so the run fails and gives no figure to hold the op method to; "
    "the tc_ppm_per_c it prints before stopping is 138.29, 140.57 and 148.93 against 138.39, 140.58 "
    "and 148.99 from the op method"))
def test_the_op_figures_agree_with_the_bench_at_reltol_1e_4(methods):
    assert methods.bench_failures["reltol_1e-4"] == {}
    lines, held = compare(methods.op, methods.bench["reltol_1e-4"])
    assert held, "\n".join(lines)
