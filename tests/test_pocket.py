import pytest

from mallard_cells.geometry import Rect
from mallard_cells.kit import ParameterError
from mallard_cells.pocket import (DNWELL_AROUND_NWELL_HOLE, HV_NWELL_SPACE, HV_PTAP_TO_NWELL,
                                  NWELL_BEYOND_DNWELL, NWELL_SPACE, NWELL_WIDTH, PTAP_TO_NWELL,
                                  SUBSTRATE_CLEARANCE, Pocket)


def overlap(a, b):
    return a.x0 < b.x1 and b.x0 < a.x1 and a.y0 < b.y1 and b.y0 < a.y1


def area(rect):
    return rect.width * rect.height


def within(inner, outer, margin):
    return (inner.x0 - outer.x0 >= margin and inner.y0 - outer.y0 >= margin
            and outer.x1 - inner.x1 >= margin and outer.y1 - inner.y1 >= margin)


@pytest.mark.parametrize("thick_oxide", [False, True])
def test_wells_sit_inside_the_deep_nwell(thick_oxide):
    contents = [Rect(-2125, -2245, 2125, 1975), Rect(-910, -980, 32700, 1430), Rect(0, 0, 5000, 9000)]
    pocket = Pocket.around(contents, thick_oxide)
    margin = HV_PTAP_TO_NWELL if thick_oxide else PTAP_TO_NWELL
    assert len(pocket.wells) == len(contents)
    for well, box, (dx, dy) in zip(pocket.wells, contents, pocket.offsets):
        assert within(well, pocket.dnwell, DNWELL_AROUND_NWELL_HOLE)
        assert within(box.moved(dx, dy), well, margin)

    # wells in the given order, an n-well strip between neighbours
    for before, after in zip(pocket.wells, pocket.wells[1:]):
        assert not overlap(before, after)
        assert after.x0 - before.x1 == NWELL_WIDTH

    # n-well fills the ring box except the wells, with no overlap
    ring_box = pocket.dnwell.grown(NWELL_BEYOND_DNWELL)
    for index, piece in enumerate(pocket.nwell):
        assert within(piece, ring_box, 0)
        assert not any(overlap(piece, well) for well in pocket.wells)
        assert not any(overlap(piece, other) for other in pocket.nwell[index + 1:])
    assert sum(map(area, pocket.nwell)) + sum(map(area, pocket.wells)) == area(ring_box)

    assert pocket.outer == pocket.dnwell.grown(SUBSTRATE_CLEARANCE)
    assert (pocket.outer.x0, pocket.outer.y0) == (0, 0)
    for rect in [pocket.dnwell, pocket.outer, *pocket.wells, *pocket.nwell]:
        assert all(value % 5 == 0 for value in (rect.x0, rect.y0, rect.x1, rect.y1))


def test_one_box_by_hand():
    pocket = Pocket.around([Rect(0, 0, 20000, 10000)], thick_oxide=False)
    # well 20.26 x 10.26 um, deep n-well 1.03 um further out on each side
    well_area, well_perimeter = pocket.well_junctions()[0]
    assert well_area == pytest.approx(20.26 * 10.26)
    assert well_perimeter == pytest.approx(2 * (20.26 + 10.26))
    assert pocket.substrate_junction() == pytest.approx((22.32 * 12.32, 2 * (22.32 + 12.32)))
    assert (pocket.outer.width, pocket.outer.height) == (28620, 18620)

    thick = Pocket.around([Rect(0, 0, 20000, 10000)], thick_oxide=True)
    junction, = thick.well_junctions()
    assert junction == pytest.approx((20.86 * 10.86, 2 * (20.86 + 10.86)))
    assert thick.substrate_junction() == pytest.approx((22.92 * 12.92, 2 * (22.92 + 12.92)))


@pytest.mark.parametrize("thick_oxide, least", [(False, NWELL_SPACE), (True, HV_NWELL_SPACE)])
def test_small_box_is_padded_to_the_least_well(thick_oxide, least):
    margin = HV_PTAP_TO_NWELL if thick_oxide else PTAP_TO_NWELL
    exact = least - 2 * margin
    fits = Pocket.around([Rect(0, 0, exact, exact)], thick_oxide)
    assert (fits.wells[0].width, fits.wells[0].height) == (least, least)

    # one grid step under: the well stays at the least hole and the box is centred in it
    short = exact - 5
    padded = Pocket.around([Rect(0, 0, short, exact + 1000)], thick_oxide)
    well = padded.wells[0]
    assert (well.width, well.height) == (least, exact + 1000 + 2 * margin)
    box = Rect(0, 0, short, exact + 1000).moved(*padded.offsets[0])
    assert within(box, well, margin)
    assert {box.x0 - well.x0, well.x1 - box.x1} == {margin, margin + 5}


def test_shorter_well_is_capped_with_nwell():
    pocket = Pocket.around([Rect(0, 0, 4000, 8000), Rect(0, 0, 4000, 3000)], thick_oxide=False)
    tall, short = pocket.wells
    assert tall.y0 == short.y0 and short.height < tall.height
    assert Rect(short.x0, short.y1, short.x1, tall.y1) in pocket.nwell


@pytest.mark.parametrize("contents", [
    [],
    None,
    [(10, 0, 0, 10)],
    [Rect(0, 0, 0, 1000)],
    [Rect(0, 0, 1003, 1000)],
])
def test_garbled_contents_refused(contents):
    with pytest.raises(ParameterError):
        Pocket.around(contents, thick_oxide=False)


def test_inverted_box_and_bad_flag_refused():
    with pytest.raises(ValueError, match="inverted"):
        Pocket.around([Rect(1000, 0, 0, 1000)], thick_oxide=False)
    with pytest.raises(ParameterError):
        Pocket.around([Rect(0, 0, 1000, 1000)], thick_oxide="yes")
