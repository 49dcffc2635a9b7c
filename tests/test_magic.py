import pytest

from conftest import CASES
from mallard_cells.geometry import Rect
from mallard_cells.magic import MagicScript, read_mag


def test_scale_at_magscale_1_2():
    cell = read_mag(CASES / "box_1x2um.mag")
    assert cell.rects("metal1") == [Rect(0, 0, 1000, 2000)]
    assert cell.labels == [("A", "metal1", Rect(50, 50, 100, 100))]


def test_scale_in_lambda():
    cell = read_mag(CASES / "box_lambda.mag")
    assert cell.rects("metal2") == [Rect(-500, 0, 500, 300)]


@pytest.mark.parametrize("name, match", [
    ("truncated.mag", "truncated"),
    ("garbled_rect.mag", "unreadable rect"),
    ("not_magic.mag", "not a Magic database"),
])
def test_damaged_layouts_fail(name, match):
    with pytest.raises(ValueError, match=match):
        read_mag(CASES / name)


def test_missing_layout_fails(tmp_path):
    with pytest.raises(OSError):
        read_mag(tmp_path / "absent.mag")


def test_script_starts_fresh_and_paints_in_microns():
    script = MagicScript("cell")
    script.paint("metal1", Rect(-5, 0, 1000, 2345))
    text = script.text()
    assert text.splitlines()[:2] == ["file delete -force cell.mag", "load cell -silent"]
    assert "box values -0.005um 0.000um 1.000um 2.345um\npaint metal1" in text
    assert text.rstrip().endswith("writeall force")
