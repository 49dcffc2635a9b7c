import pytest

from mallard_cells.geometry import Rect, bounding, ring


def test_bounding_in_both_orders():
    small, large = Rect(0, 0, 10, 10), Rect(-5, 3, 20, 30)
    assert bounding([small, large]) == bounding([large, small]) == Rect(-5, 0, 20, 30)
    with pytest.raises(ValueError):
        bounding([])


def test_inverted_rectangle_fails():
    with pytest.raises(ValueError):
        Rect(10, 0, 0, 10)


def test_ring_sides_do_not_overlap():
    sides = ring(Rect(0, 0, 100, 60), 10)
    assert sum(side.width * side.height for side in sides) == 100 * 60 - 80 * 40
