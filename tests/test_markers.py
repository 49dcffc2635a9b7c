import shutil

import klayout.db as kdb
import pytest

from conftest import CASES, need
from mallard_cells.cli import main
from mallard_cells.markers import (CHANNEL_LAYERS, MarkerError, check_cell, check_markers, read_layout,
                                   read_schematic)
from mallard_cells.testcells import TestCell

CLEAN_MAG = (CASES / "markers_clean.mag").read_text()
CLEAN_SCH = (CASES / "markers_clean.sch").read_text()
RING_LINE = "C {guard_ring.sym} 900 0 0 0 {name=R1 polarity=p}"
X2_LINE = "C {stacked_array.sym} 300 0 0 0 {name=x2 model=nfet_01v8 W=0.42 L=0.15 series=1 columns=1 dummies=1}"
HEADER = "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"


def edit(text, section, old, *new):
    """Replace one line of a .mag section by the given lines."""
    lines, current, done = [], None, False
    for line in text.splitlines():
        if line.startswith("<< "):
            current = line
        if current == f"<< {section} >>" and line == old and not done:
            lines += new
            done = True
        else:
            lines.append(line)
    assert done, f"{old!r} is not in << {section} >>"
    return "\n".join(lines) + "\n"


def without_sections(text, names):
    lines, keep = [], True
    for line in text.splitlines():
        if line.startswith("<< "):
            keep = line[3:-3] not in names
        if keep:
            lines.append(line)
    return "\n".join(lines) + "\n"


def check(tmp_path, mag=CLEAN_MAG, sch=CLEAN_SCH):
    """Check a variant of the clean case, with its subcell found in tests/cases."""
    (tmp_path / "variant.mag").write_text(mag)
    (tmp_path / "variant.sch").write_text(sch)
    return check_markers(tmp_path / "variant.mag", tmp_path / "variant.sch", [CASES])


def layer(layout, name):
    indexes = [index for index in layout.layer_indexes() if layout.get_info(index).name == name]
    assert len(indexes) == 1
    region = kdb.Region()
    region.insert(layout.top_cell().begin_shapes_rec(indexes[0]))
    return region


def boxes(region):
    return sorted((box.left, box.bottom, box.right, box.top) for box in
                  (polygon.bbox() for polygon in region.merged(True, 0).each()))


# reader scale

def test_scale_at_magscale_1_2():
    layout = read_layout(CASES / "box_1x2um.mag")
    assert layout.dbu == pytest.approx(0.001)
    assert boxes(layer(layout, "metal1")) == [(0, 0, 1000, 2000)]
    texts = list(kdb.Texts(layout.top_cell().begin_shapes_rec(layout.layer_indexes()[0])).each())
    assert [(text.string, text.x, text.y) for text in texts] == [("A", 75, 75)]


def test_scale_in_lambda():
    layout = read_layout(CASES / "box_lambda.mag")
    assert boxes(layer(layout, "metal2")) == [(-500, 0, 500, 300)]


def test_subcell_in_lambda_under_a_top_at_magscale_1_2():
    layout = read_layout(CASES / "markers_clean.mag")
    assert boxes(layer(layout, "nmos")) == [(800, 750, 950, 1170), (1800, 750, 1950, 1170)]
    names = {layout.get_info(index).name for index in layout.layer_indexes()}
    assert names == {"nmos", "ndiff", "psubdiff", "psubdiffcont", "comment"}


# clean case

def test_clean_cell_passes():
    result = check_markers(CASES / "markers_clean.mag", CASES / "markers_clean.sch")
    assert result.problems == []
    assert result.rings == {"p": 1, "n": 0} and result.dummies == 2
    assert result.summary() == "markers_clean: 1 ring (1 p+), 2 dummies, markers hold"


@pytest.mark.parametrize("tap, tap_contact, polarity", [
    ("psubdiff", "psubdiffcont", "p"),
    ("mvpsubdiff", "mvpsubdiffcont", "p"),
    ("nsubdiff", "nsubdiffcont", "n"),
    ("mvnsubdiff", "mvnsubdiffcont", "n"),
])
def test_every_tap_layer_makes_a_ring(tmp_path, tap, tap_contact, polarity):
    mag = CLEAN_MAG.replace("<< psubdiff >>", f"<< {tap} >>").replace("<< psubdiffcont >>", f"<< {tap_contact} >>")
    result = check(tmp_path, mag, CLEAN_SCH.replace("polarity=p", f"polarity={polarity}"))
    assert result.problems == []
    assert result.rings[polarity] == 1


def test_subcell_is_found_in_a_search_folder(tmp_path):
    shutil.copy(CASES / "markers_clean.mag", tmp_path)
    with pytest.raises(MarkerError, match="subcell markers_device"):
        check_markers(tmp_path / "markers_clean.mag", CASES / "markers_clean.sch")
    assert check_markers(tmp_path / "markers_clean.mag", CASES / "markers_clean.sch", [CASES]).passed


# guard rings

def test_missing_ring_fails():
    result = check_markers(CASES / "markers_clean.mag", CASES / "markers_two_rings.sch")
    assert result.problems == ["markers_clean: 0 n+ guard ring marker(s) in the layout, "
                               "1 guard_ring.sym with polarity=n in the schematic"]


def test_ring_the_schematic_lacks_fails(tmp_path):
    result = check(tmp_path, sch=CLEAN_SCH.replace(RING_LINE + "\n", ""))
    assert result.problems == ["variant: 1 p+ guard ring marker(s) in the layout, "
                               "0 guard_ring.sym with polarity=p in the schematic"]


def test_ring_of_the_wrong_polarity_fails(tmp_path):
    result = check(tmp_path, sch=CLEAN_SCH.replace("polarity=p", "polarity=n"))
    assert len(result.problems) == 2
    assert "1 p+ guard ring marker(s) in the layout, 0" in result.problems[0]
    assert "0 n+ guard ring marker(s) in the layout, 1" in result.problems[1]


def test_tap_ring_with_a_gap_fails():
    result = check_markers(CASES / "markers_tap_gap.mag", CASES / "markers_clean.sch")
    assert result.problems == ["markers_tap_gap: the p+ tap under the guard ring marker at "
                               "(0.000, 0.000)-(3.000, 2.000) um is open, 1 gap(s), "
                               "first at (2.830, 0.950)-(3.000, 1.050) um"]


def test_marker_with_a_gap_fails():
    result = check_markers(CASES / "markers_marker_gap.mag", CASES / "markers_clean.sch")
    assert "guard ring marker at (0.000, 0.000)-(3.000, 2.000) um is not a closed ring" in result.problems[0]
    assert not result.passed


def test_ring_closed_only_at_its_corners_fails(tmp_path):
    mag = edit(CLEAN_MAG, "comment", "rect 0 0 600 34", "rect 34 0 566 34")
    mag = edit(mag, "comment", "rect 0 366 600 400", "rect 34 366 566 400")
    mag = mag.replace("rlabel comment 0 0 600 34 0", "rlabel comment 34 0 566 34 0")
    result = check(tmp_path, mag)
    assert ("variant: guard ring marker at (0.170, 0.000)-(2.830, 0.170) um is not a closed ring (0 holes)"
            in result.problems)
    assert sum("has no label" in problem for problem in result.problems) == 3


def test_markers_with_nothing_under_them_fail():
    result = check_markers(CASES / "markers_bare.mag", CASES / "markers_clean.sch")
    assert result.problems == [
        "markers_bare: guard ring marker at (0.000, 0.000)-(3.000, 2.000) um has no tap under it",
        "markers_bare: dummy marker at (0.800, 0.750)-(0.950, 1.170) um is not wholly over a channel, "
        "bare at (0.800, 0.750)-(0.950, 1.170) um",
        "markers_bare: dummy marker at (1.800, 0.750)-(1.950, 1.170) um is not wholly over a channel, "
        "bare at (1.800, 0.750)-(1.950, 1.170) um",
        "markers_bare: 0 p+ guard ring marker(s) in the layout, 1 guard_ring.sym with polarity=p in the schematic",
    ]


@pytest.mark.parametrize("old, new, passes", [
    ("rect 566 34 600 366", "rect 566 34 599 366", False),
    ("rect 566 34 600 366", "rect 566 34 601 366", True),
    ("rect 0 34 34 366", "rect 1 34 34 366", False),
    ("rect 0 34 34 366", "rect -1 34 34 366", True),
    ("rect 0 34 34 366", "rect 0 35 34 366", False),
])
def test_tap_edge_one_grid_step_either_side(tmp_path, old, new, passes):
    result = check(tmp_path, edit(CLEAN_MAG, "psubdiffcont", old, new))
    assert result.passed == passes
    if not passes:
        assert "is open, 1 gap(s)" in result.problems[0]


@pytest.mark.parametrize("section", ["psubdiff", "psubdiffcont"])
def test_ring_over_both_tap_polarities_fails(tmp_path, section):
    # psubdiff holds the larger part of the clean ring, psubdiffcont the smaller
    mag = CLEAN_MAG.replace(f"<< {section} >>", f"<< n{section[1:]} >>")
    result = check(tmp_path, mag)
    assert ("variant: guard ring marker at (0.000, 0.000)-(3.000, 2.000) um has both p and n tap under it"
            in result.problems)


# comment shapes that are no markers

def test_unlabelled_and_unknown_comment_shapes_fail():
    result = check_markers(CASES / "markers_stray.mag", CASES / "markers_clean.sch")
    assert result.problems == [
        "markers_stray: comment shape at (2.000, 1.250)-(2.250, 1.500) um has no label, so it is no marker",
        "markers_stray: comment shape at (2.350, 1.250)-(2.600, 1.500) um has the unknown label mallard_note",
    ]


def test_label_on_no_comment_shape_fails(tmp_path):
    mag = CLEAN_MAG.replace("<< end >>", "rlabel comment 300 300 300 300 0 mallard_dummy\n<< end >>")
    result = check(tmp_path, mag)
    assert result.problems == ["variant: comment label mallard_dummy at (1.500, 1.500) um is on no comment shape"]


def test_two_labels_on_one_shape_fail(tmp_path):
    mag = CLEAN_MAG.replace("<< end >>", "rlabel comment 0 366 600 400 0 mallard_dummy\n<< end >>")
    result = check(tmp_path, mag)
    assert any(problem.endswith("has 2 labels (mallard_dummy, mallard_guard_ring), so it is no marker")
               for problem in result.problems)
    assert not result.passed


# dummies

def test_dummy_count_one_short_fails(tmp_path):
    result = check(tmp_path, sch=CLEAN_SCH.replace(X2_LINE, X2_LINE.replace("dummies=1", "dummies=2")))
    assert result.problems == ["variant: 2 dummy marker(s) in the layout, the schematic declares 3 (dummies=)"]


def test_dummy_count_one_over_fails(tmp_path):
    result = check(tmp_path, sch=CLEAN_SCH.replace(X2_LINE, X2_LINE.replace("dummies=1", "dummies=0")))
    assert result.problems == ["variant: 2 dummy marker(s) in the layout, the schematic declares 1 (dummies=)"]


def test_instance_without_dummies_counts_none(tmp_path):
    result = check(tmp_path, sch=CLEAN_SCH.replace(" dummies=1}", "}"))
    assert result.problems == ["variant: 2 dummy marker(s) in the layout, the schematic declares 0 (dummies=)"]


@pytest.mark.parametrize("section, old, new, passes", [
    ("comment", "rect 160 150 190 234", "rect 160 150 191 234", False),
    ("comment", "rect 160 150 190 234", "rect 159 150 190 234", False),
    ("comment", "rect 160 150 190 234", "rect 160 150 190 235", False),
    ("comment", "rect 160 150 190 234", "rect 161 150 190 234", True),
    ("nmos", "rect 160 150 190 234", "rect 160 151 190 234", False),
    ("nmos", "rect 160 150 190 234", "rect 160 150 191 234", True),
])
def test_dummy_edge_one_grid_step_either_side(tmp_path, section, old, new, passes):
    result = check(tmp_path, edit(CLEAN_MAG, section, old, new))
    assert result.passed == passes
    if not passes:
        assert "is not wholly over a channel" in result.problems[0]


def test_dummy_marker_that_is_no_rectangle_fails(tmp_path):
    mag = edit(CLEAN_MAG, "comment", "rect 160 150 190 234", "rect 160 150 190 234", "rect 190 200 200 234")
    result = check(tmp_path, mag)
    assert result.problems == ["variant: dummy marker at (0.800, 0.750)-(1.000, 1.170) um is not a rectangle"]


@pytest.mark.parametrize("channel", CHANNEL_LAYERS)
def test_every_channel_layer_holds_a_dummy(tmp_path, channel):
    result = check(tmp_path, CLEAN_MAG.replace("<< nmos >>", f"<< {channel} >>"))
    assert result.passed


# damaged or missing layouts

@pytest.mark.parametrize("name, match", [
    ("truncated.mag", "truncated"),
    ("garbled_rect.mag", "KLayout cannot read it"),
    ("not_magic.mag", "not a Magic database"),
])
def test_damaged_layouts_fail(name, match):
    with pytest.raises(MarkerError, match=match):
        check_markers(CASES / name, CASES / "markers_clean.sch")


@pytest.mark.parametrize("text, match", [
    ("", "not a Magic database"),
    (CLEAN_MAG.replace("rect 160 150 190 234\n", "recct 160 150 190 234\n", 1), "unreadable line"),
    (CLEAN_MAG.replace("<< end >>\n", ""), "truncated"),
    (CLEAN_MAG.replace("rect 0 0 600 34\n", "rect 0 0 600\n", 1), "KLayout cannot read it"),
])
def test_garbled_layouts_fail(tmp_path, text, match):
    with pytest.raises(MarkerError, match=match):
        check(tmp_path, text)


def test_binary_layout_fails(tmp_path):
    (tmp_path / "variant.mag").write_bytes(b"magic\n\xff\xfe\x00")
    with pytest.raises(MarkerError, match="cannot read the layout"):
        check_markers(tmp_path / "variant.mag", CASES / "markers_clean.sch")


def test_missing_layout_fails(tmp_path):
    with pytest.raises(MarkerError, match="no such layout"):
        check_markers(tmp_path / "absent.mag", CASES / "markers_clean.sch")


def test_missing_subcell_fails(tmp_path):
    (tmp_path / "variant.mag").write_text(CLEAN_MAG)
    with pytest.raises(MarkerError, match="subcell markers_device is not in"):
        check_markers(tmp_path / "variant.mag", CASES / "markers_clean.sch")


def test_damaged_subcell_fails(tmp_path):
    (tmp_path / "variant.mag").write_text(CLEAN_MAG)
    (tmp_path / "markers_device.mag").write_text((CASES / "markers_device.mag").read_text()[:-len("<< end >>\n")])
    with pytest.raises(MarkerError, match="markers_device.mag: truncated"):
        check_markers(tmp_path / "variant.mag", CASES / "markers_clean.sch")


def test_layout_without_a_top_cell_fails(tmp_path):
    (tmp_path / "looped.mag").write_text("magic\ntech sky130A\ntimestamp 0\n<< metal1 >>\nrect 0 0 10 10\n"
                                         "use looped  xself\ntimestamp 0\ntransform 1 0 30 0 1 0\n"
                                         "box 0 0 10 10\n<< end >>\n")
    with pytest.raises(MarkerError, match="looped.mag: no top cell"):
        check_markers(tmp_path / "looped.mag", CASES / "markers_clean.sch")


# damaged or missing schematics

def test_missing_schematic_fails(tmp_path):
    with pytest.raises(MarkerError, match="cannot read the schematic"):
        check_markers(CASES / "markers_clean.mag", tmp_path / "absent.sch")


def test_garbled_schematic_fails():
    with pytest.raises(MarkerError, match=r"markers_garbled.sch:12: a \{ is never closed"):
        check_markers(CASES / "markers_clean.mag", CASES / "markers_garbled.sch")


@pytest.mark.parametrize("text, match", [
    ("", "not an xschem file"),
    ("G {}\n" + RING_LINE + "\n", "not an xschem file"),
    (HEADER + "C {guard_ring.sym} 900 zero 0 0 {name=R1 polarity=p}\n", "where a number belongs"),
    (HEADER + "C {guard_ring.sym} 900 0 0 0\n", "C record has 5 fields, not 6"),
    (HEADER + "C {guard_ring.sym} 900 0 0 0 {name=R1 polarity=p} {}\n", "C record has 7 fields, not 6"),
    (HEADER + "C guard_ring.sym 900 0 0 0 {name=R1 polarity=p}\n", "where a {braced} field belongs"),
    (HEADER + "C {guard_ring.sym} 900 0 4 0 {name=R1 polarity=p}\n", "rotation 4"),
    (HEADER + "C {guard_ring.sym} 900 0 0 2 {name=R1 polarity=p}\n", "flip 2"),
    (HEADER + "C {guard_ring.sym} 900 0 0 0 {name=R1 polarity=x}\n", "polarity=x, not p or n"),
    (HEADER + "C {guard_ring.sym} 900 0 0 0 {name=R1}\n", "polarity=None, not p or n"),
    (HEADER + "C {stacked_array.sym} 0 0 0 0 {name=x1 dummies=two}\n", "dummies=two, not a count"),
    (HEADER + "C {stacked_array.sym} 0 0 0 0 {name=x1 dummies=-1}\n", "dummies=-1, not a count"),
    (HEADER + "C {stacked_array.sym} 0 0 0 0 {name=x1 dummies=1.5}\n", "dummies=1.5, not a count"),
    (HEADER + "C {stacked_array.sym} 0 0 0 0 {name=x1 dummies = 2}\n", "cannot read the attributes"),
    (HEADER + "C {stacked_array.sym} 0 0 0 0 {name=x1 dummies=1 dummies=1}\n", "dummies is given twice"),
    (HEADER + "C {stacked_array.sym} 0 0 0 0 {name=x1;dummies=2}\n", "a ; in the value of name"),
    (HEADER + 'C {stacked_array.sym} 0 0 0 0 {name=x1 descr="open dummies=2}\n', "never closed"),
    (HEADER + 'C {stacked_array.sym} 0 0 0 0 {name=x1 descr="a"b dummies=2}\n', "runs on after"),
    (HEADER + "Q {}\n", "unknown record 'Q'"),
    (HEADER + "P 4 2 0 0 10\n", "P record"),
    (HEADER + "C {stacked_array.sym} 0 0 0 0 {name=x1 embed=true}\n[\nv {xschem version=3.4.5}\n]\n",
     "embedded symbols"),
    (HEADER + "C {stacked_array.sym} 0 0 0 0 {name=x1 dummies=1\n", "never closed"),
])
def test_schematics_that_cannot_be_read_fail(tmp_path, text, match):
    path = tmp_path / "bad.sch"
    path.write_text(text)
    with pytest.raises(MarkerError, match=match):
        read_schematic(path)


def test_schematic_reader_follows_xschem_quoting(tmp_path):
    path = tmp_path / "quoted.sch"
    path.write_text(
        "v {xschem version=3.4.5 file_version=1.2}\n"
        "G {}\n"
        "K {type=subcircuit\nformat=\"@name @pinlist\"\n}\n"
        "V {}\nS {.param a=\\{1\\}}\nE {}\n"
        "L 4 0 0 10 10 {}\nB 5 -2.5 -2.5 2.5 2.5 {name=B dir=inout}\nA 4 0 0 5 0 360 {}\n"
        "P 4 3 0 0 10 0 10 10 {fill=true}\nN 0 0 10 0 {lab=B}\n"
        "T {text with \\} brace} 0 -200 0 0 0.4 0.4 {}\n"
        "C {/any/folder/guard_ring.sym} 0 0 1 1 {name=R1 polarity=n descr=\"an n+ ring\"}\n"
        "C {stacked_array.sym} 0 0 0 0 {name=x1\n  dummies=4\n  descr=two\\\\ words}\n"
        "C {stacked_array.sym} 0 0 2 0 {name=x2 dummies=\"2\"}\n"
        "C {guard_ring.sym} 0 0 3 0 {polarity=p name=R2}\n")
    declared = read_schematic(path)
    assert declared.rings == {"p": 1, "n": 1}
    assert declared.dummies == 6


def test_hand_written_schematic_counts():
    sheet = CASES / "markers_two_rings.sch"
    assert read_schematic(sheet).rings == {"p": 1, "n": 1}
    assert read_schematic(sheet).dummies == 2


# command

def hand_built(tmp_path):
    for name in ("markers_clean", "markers_device", "markers_tap_gap"):
        (tmp_path / "mag").mkdir(exist_ok=True)
        shutil.copy(CASES / f"{name}.mag", tmp_path / "mag")
    (tmp_path / "xschem").mkdir()
    shutil.copy(CASES / "markers_clean.sch", tmp_path / "xschem")
    shutil.copy(CASES / "markers_clean.sch", tmp_path / "xschem" / "markers_tap_gap.sch")
    return tmp_path


def test_command_passes_a_clean_cell(tmp_path, capsys):
    build = hand_built(tmp_path)
    assert main(["check-markers", "--build", str(build), "markers_clean"]) == 0
    assert capsys.readouterr().out == "markers_clean: 1 ring (1 p+), 2 dummies, markers hold\n"


def test_command_fails_if_any_cell_fails(tmp_path, capsys):
    build = hand_built(tmp_path)
    assert main(["check-markers", "--build", str(build), "markers_clean", "markers_tap_gap"]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].endswith("markers hold")
    assert lines[1] == "markers_tap_gap: 1 ring (1 p+), 2 dummies, 1 problem"
    assert lines[2].startswith("  markers_tap_gap: the p+ tap under the guard ring marker")


def test_command_fails_on_a_cell_it_cannot_read(tmp_path, capsys):
    build = hand_built(tmp_path)
    assert main(["check-markers", "--build", str(build), "markers_device"]) == 1
    assert capsys.readouterr().out.startswith("markers_device: cannot check, ")


@pytest.mark.parametrize("arguments", [[], ["--all", "markers_clean"], ["../markers_clean"]])
def test_command_refuses_bad_parameters(tmp_path, capsys, arguments):
    assert main(["check-markers", "--build", str(hand_built(tmp_path)), *arguments]) == 2
    assert capsys.readouterr().err.startswith("mallard: ")


# cells built by Magic and xschem

BUILT = {
    "mk_stack": {"primitive": "stacked_array", "device": "nfet_01v8", "w": 0.42, "l": 10, "series": 2},
    "mk_device": {"primitive": "device", "device": "pfet_g5v0d10v5", "w": 0.42, "l": 0.5},
}
RING_TAPS = {"mk_stack": ["psubdiff", "psubdiffcont"], "mk_device": ["mvnsubdiff", "mvnsubdiffcont"]}


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    need("magic")
    need("xschem")
    build = tmp_path_factory.mktemp("built")
    for name, entry in BUILT.items():
        TestCell.from_entry({"name": name, **entry}).build(build)
    return build


@pytest.mark.parametrize("name, summary", [
    ("mk_stack", "mk_stack: 1 ring (1 p+), 2 dummies, markers hold"),
    ("mk_device", "mk_device: 1 ring (1 n+), 0 dummies, markers hold"),
])
def test_built_cells_pass(built, name, summary):
    result = check_cell(name, built)
    assert result.problems == []
    assert result.summary() == summary


@pytest.mark.parametrize("name", list(BUILT))
def test_built_cell_without_its_ring_fails(built, tmp_path, name):
    shutil.copytree(built / "mag", tmp_path / "mag")
    shutil.copytree(built / "xschem", tmp_path / "xschem")
    top = tmp_path / "mag" / f"{name}.mag"
    text = top.read_text()
    assert all(f"<< {section} >>" in text for section in RING_TAPS[name])
    top.write_text(without_sections(text, RING_TAPS[name]))
    result = check_cell(name, tmp_path)
    assert any("has no tap under it" in problem for problem in result.problems)
    assert not result.passed


def test_command_checks_every_listed_cell(built, tmp_path, capsys):
    cells = tmp_path / "cells.toml"
    lines = []
    for name, entry in BUILT.items():
        lines += ["[[cell]]", f'name = "{name}"']
        lines += [f'{key} = "{value}"' if isinstance(value, str) else f"{key} = {value}"
                  for key, value in entry.items()]
    cells.write_text("\n".join(lines) + "\n")
    assert main(["check-markers", "--all", "--cells", str(cells), "--build", str(built)]) == 0
    assert capsys.readouterr().out.splitlines() == ["mk_stack: 1 ring (1 p+), 2 dummies, markers hold",
                                                    "mk_device: 1 ring (1 n+), 0 dummies, markers hold"]
