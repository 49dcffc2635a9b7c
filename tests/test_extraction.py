import copy
import json
import math

import pytest

from conftest import CASES, ROOT, need
from mallard_cells.stack import StackedArray
from mallard_cells.vref import extraction
from mallard_cells.vref.extraction import ExtractionError, Terminal, Transistor
from mallard_cells.vref.sizing import ngspice

TABLE = json.loads((ROOT / "cells" / "vref" / "sizing.json").read_text())
TABLE_D = json.loads((CASES / "vref_sizing_variant_d.json").read_text())
EXT = (CASES / "extraction" / "two_devices.ext").read_text()
NETLIST = (CASES / "extraction" / "two_devices.spice").read_text()


def _drawn(ad=4.64, as_=2.32):
    return [Transistor("sky130_fd_pr__nfet_01v8", 16, 5, "vref", "vref", Terminal("vo", ad, 32.58),
                       Terminal("vo", as_, 16.29))]


def test_the_ext_is_read_in_um():
    dummy, device = extraction.ext_transistors(EXT)
    assert dummy.shorted and not device.shorted
    assert (device.w, device.l) == pytest.approx((16, 5))
    # 92800 squares of 5 nm and 3258 steps of 5 nm
    assert device.drain == Terminal("vo", pytest.approx(2.32), pytest.approx(16.29))
    assert device.source.node == "inner_1" and device.source.area == pytest.approx(1.68)
    # Magic leaves the dummy's first terminal empty and puts its diffusion on the second
    assert dummy.source.area == 0 and dummy.drain.area == pytest.approx(4.64)


@pytest.mark.parametrize("broken, message", [
    (lambda text: text.replace("scale 1000 1 500000\n", ""), "before the scale"),
    (lambda text: text.replace("a1=as", "a1=ad"), "a1=as"),
    (lambda text: text.replace('"vo" 6400 185600,6516', '"vo" 6400'), "unread device record"),
    (lambda text: text.replace("6400 185600,6516", "6400 185600;6516"), "unread terminal attribute"),
    (lambda text: text.replace(" w=3200", "", 1), "no w or l"),
    (lambda text: "", "no MOS device"),
])
def test_a_garbled_ext_fails(broken, message):
    with pytest.raises(ExtractionError, match=message):
        extraction.ext_transistors(broken(EXT))


def test_the_shorted_dummy_takes_its_drawn_junctions():
    text, notes = extraction.repair(NETLIST, extraction.ext_transistors(EXT), _drawn())
    assert len(notes) == 1 and notes[0].startswith("X0 ")
    line = next(line for line in text.splitlines() if line.startswith("X0 "))
    assert "as=2.32 " in line and "ad=4.64 " in line and "ps=16.29 " in line
    # every other line stays as it was
    assert [line for line in text.splitlines() if not line.startswith("X0 ")] == \
        [line for line in NETLIST.splitlines() if not line.startswith("X0 ")]


def test_a_device_that_differs_from_the_flat_extraction_fails():
    changed = NETLIST.replace("ad=2.32 pd=16.29 as=1.68", "ad=2.52 pd=16.29 as=1.68")
    with pytest.raises(ExtractionError, match="differ from every extracted device"):
        extraction.repair(changed, extraction.ext_transistors(EXT), _drawn())


def test_a_shorted_device_with_no_drawing_fails():
    other = [Transistor("sky130_fd_pr__nfet_01v8", 16, 5, "vref", "vref", Terminal("vref", 2.32, 16.29),
                        Terminal("vref", 4.64, 32.58))]
    with pytest.raises(ExtractionError, match="no device of the extraction"):
        extraction.repair(NETLIST, extraction.ext_transistors(EXT), other)


def test_netlist_and_extraction_of_different_layouts_fail():
    extra = NETLIST.replace("X2 ", "X3 vo vp m4_n1_1 vref sky130_fd_pr__nfet_01v8 ad=2.32 pd=16.29 "
                                   "as=1.68 ps=16.21 w=16 l=5\nX2 ")
    with pytest.raises(ExtractionError, match="3 transistors in the netlist against 2"):
        extraction.repair(extra, extraction.ext_transistors(EXT), _drawn())


def test_a_transistor_line_without_its_areas_fails():
    with pytest.raises(ExtractionError, match="lacks"):
        extraction.netlist_transistors(NETLIST.replace(" ps=16.21", ""))


def test_the_drawn_dummies_are_the_tables_shorted_devices():
    found = extraction.drawn_dummies(TABLE)
    # a drain-end and a source-end dummy for each stack (M1, M4 and M14)
    stacks = [entry for entry in TABLE["devices"].values() if entry["form"] == "stack"]
    assert len(stacks) == 3 and len(found) == 2 * len(stacks)
    # variant C: M4's drain-end dummy sits in VREF's well with the 0.29 um end strip on VO and
    # half of the 0.29 um strip that it shares with M4's first device
    vo_in_vref = [item for item in found if item.drain.node == "vo" and item.body == "vref"]
    assert len(vo_in_vref) == (TABLE["variant"] == "C")
    width = TABLE["devices"]["M4"]["w"]
    for item in vo_in_vref:
        assert (item.drain.area, item.source.area) == pytest.approx((width * 0.29, width * 0.29 / 2))


def test_m4s_dummies_in_the_substrate_are_found_and_repaired():
    # variant D: the same two devices with M4's body, and its dummy's gate, on vss
    found = extraction.drawn_dummies(TABLE_D)
    assert len(found) == 6
    m4 = [item for item in found if item.w == 16]
    assert sorted((item.drain.node, item.gate, item.body) for item in m4) == [("vo", "vss", "vss"),
                                                                              ("vref", "vss", "vss")]
    ext = EXT.replace('"vref" "vref" 2000', '"vss" "vss" 2000').replace('"vref" "vp"', '"vss" "vp"')
    netlist = NETLIST.replace("X0 vo vref vo vref ", "X0 vo vss vo vss ").replace(" m4_n1_1 vref ", " m4_n1_1 vss ")
    text, notes = extraction.repair(netlist, extraction.ext_transistors(ext), found)
    assert len(notes) == 1 and notes[0].startswith("X0 (vo vss vo vss)")
    line = next(line for line in text.splitlines() if line.startswith("X0 "))
    assert "ad=4.64 " in line and "as=2.32 " in line
    # the dummies of variant C sit in VREF's well and fit no device of this extraction
    with pytest.raises(ExtractionError, match="no device of the extraction"):
        extraction.repair(netlist, extraction.ext_transistors(ext), extraction.drawn_dummies(TABLE))


def test_a_shorted_device_that_is_no_dummy_is_refused():
    table = copy.deepcopy(TABLE)
    table["devices"]["M4"]["junctions"][0]["source"] = table["devices"]["M4"]["junctions"][0]["drain"]
    with pytest.raises(ExtractionError, match="shorted but not a dummy"):
        extraction.drawn_dummies(table)


def test_the_drawn_vo_diffusion_of_m4_matches_the_table():
    # second computation: the diffusion strip of M4's stack less its poly, the two pieces at the
    # drain end (outside the dummy and between dummy and first gate) are on VO
    size = TABLE["devices"]["M4"]
    stack = StackedArray.create(size["model"], size["w"], size["l"], size["series"])
    drawing = stack.draw()
    strip = max((rect for layer, rect in drawing.shapes if layer == "ndiff"), key=lambda rect: rect.width)
    gates = sorted((rect for layer, rect in drawing.shapes if layer == "poly"
                    and rect.y0 < strip.y0 and rect.y1 > strip.y1 and strip.x0 < rect.x0 < strip.x1),
                   key=lambda rect: rect.x0)
    assert len(gates) == size["series"] + 2
    pieces = [right.x0 - left.x1 for left, right in zip([None] + gates, gates + [None])
              if left is not None and right is not None]
    outer = gates[0].x0 - strip.x0
    vo_area = (outer + pieces[0]) * strip.height / 1e6
    junctions = {item["name"]: item for item in size["junctions"]}
    table = junctions["M1_1"]["ad"] + junctions["MD1_d"]["ad"] + junctions["MD1_d"]["as"]
    assert math.isclose(vo_area, table, rel_tol=1e-9), (vo_area, table)


def test_the_own_tc_deck_gives_the_sizing_figure_on_the_schematic(tmp_path):
    # second simulation: the deck of the stand-in check, fed the schematic's netlist, against the
    # box TC that the sizing study simulated on its own netlist of the same devices
    need("ngspice")
    schematic = ROOT / "build" / "vref" / "mallard_vref.spice"
    assert schematic.exists(), "run make vref first"
    cell = extraction.subcircuit(schematic.read_text())
    found = extraction.run_benches(cell, tmp_path, ("tc",))["tc"]
    for corner, figures in found.items():
        assert figures["tc_ppm_per_c"] == pytest.approx(TABLE["chosen_by"]["tc_ppm_per_c"][corner], abs=0.5)


@pytest.mark.parametrize("value, held", [(150.0, True), (150.01, False)])
def test_the_tc_limit_holds_at_150_and_fails_just_past(value, held):
    _, verdict = extraction.tc_verdicts({"tt": 140.0, "ss": value, "ff": 141.0})
    assert verdict is held


@pytest.mark.parametrize("values, corner", [({"tt": 137.1, "ss": 152.0, "ff": 141.0}, "ss"),
                                            ({"tt": 152.0, "ss": 137.1, "ff": 141.0}, "tt")])
def test_the_worst_corner_is_named_in_either_order(values, corner):
    lines, held = extraction.tc_verdicts(values)
    assert not held and lines[-1] == f"worst tc 152.00 ppm/C at {corner}"


def test_tc_figures_missing_a_corner_fail():
    with pytest.raises(ExtractionError, match="not for"):
        extraction.tc_verdicts({"tt": 140.0, "ss": 141.0})


# the tc figures on the repaired extraction at two tolerances

REPAIRED = ROOT / "build" / "vref" / "repaired" / "mallard_vref.spice"
TOLERANCE_SPREAD = 0.5     # ppm/C, a quarter of the bound that the temperature ops are held to


@pytest.fixture(scope="module")
def tc_at_two_tolerances(tmp_path_factory):
    need("ngspice")
    assert REPAIRED.exists(), "run make vref-tc first"
    cell = extraction.subcircuit(REPAIRED.read_text())
    folder = tmp_path_factory.mktemp("tc_tolerances")
    found = {}
    for corner in extraction.CORNERS:
        default = ngspice.run(extraction.bench_deck("tc", cell, corner), folder / "default" / corner, "tc")
        output, code = ngspice.execute(extraction.bench_deck("tc", cell, corner, reltol=1e-4),
                                       folder / "tight" / corner, "tc")
        tighter = extraction.bench_deck("tc", cell, corner, reltol=1e-4).replace(
            ".option gmin=1e-15\n", ".option gmin=1e-15\n.option abstol=1e-16\n", 1)
        output_abstol, _ = ngspice.execute(tighter, folder / "abstol" / corner, "tc")
        found[corner] = (default, ngspice.figures(output), code, ngspice.failures(output),
                         ngspice.figures(output_abstol))
    return found


@pytest.mark.parametrize("corner", list(extraction.CORNERS))
def test_the_tc_figure_does_not_hang_on_the_tolerance(tc_at_two_tolerances, corner):
    default, tight, _, _, _ = tc_at_two_tolerances[corner]
    assert abs(tight["tc_ppm_per_c"] - default["tc_ppm_per_c"]) <= TOLERANCE_SPREAD


@pytest.mark.parametrize("corner", list(extraction.CORNERS))
def test_the_tc_figure_does_not_hang_on_the_current_tolerance(tc_at_two_tolerances, corner):
    default, _, _, _, tighter = tc_at_two_tolerances[corner]
    assert abs(tighter["tc_ppm_per_c"] - default["tc_ppm_per_c"]) <= TOLERANCE_SPREAD


@pytest.mark.xfail(strict=True, reason="at reltol 1e-4 the sweep from 0 to -20 C on the extracted netlist "
                   "gets no further than -12 C at tt and -16 C at ss and ff, where ngspice's gmin and source "
                   "stepping fail, so tc_wide is not printed there")
@pytest.mark.parametrize("corner", list(extraction.CORNERS))
def test_the_wide_tc_figure_at_reltol_1e_4(tc_at_two_tolerances, corner):
    default, tight, code, failed, _ = tc_at_two_tolerances[corner]
    assert code == 0 and not failed
    assert abs(tight["tc_wide_ppm_per_c"] - default["tc_wide_ppm_per_c"]) <= TOLERANCE_SPREAD
