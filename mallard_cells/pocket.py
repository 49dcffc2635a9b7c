from __future__ import annotations

from dataclasses import dataclass

from .geometry import GRID_NM, Rect, on_grid, ring
from .kit import ParameterError

# rules in nm, as the drc section of sky130A.tech checks them
DNWELL_WIDTH = 3000                 # dnwell.2
DNWELL_SPACE = 6300                 # dnwell.3
NWELL_WIDTH = 840                   # nwell.1
NWELL_SPACE = 1270                  # nwell.2a
NWELL_BEYOND_DNWELL = 400           # nwell.5
DNWELL_AROUND_NWELL_HOLE = 1030     # nwell.6
PTAP_TO_NWELL = 130                 # difftap.11

# The foundry asks this only between nets, but Magic checks it across the hole of a single
# HV n-well as well, so a thick-oxide well is never narrower.
HV_NWELL_SPACE = 2000               # hvnwell.8

# Magic checks 130 and 340 nm for 5 V taps and diffusion too; the foundry's hvdifftap.18 and
# hvdifftap.20 ask 430 nm from an HV n-well, so thick-oxide pockets keep that.
HV_PTAP_TO_NWELL = 430              # hvdifftap.20
HV_NDIFF_TO_NWELL = 430             # hvdifftap.18

# Half the deep n-well spacing lets two pockets abut at their footprints, and it also keeps
# the n-well ring clear of the diffusion and taps of devices in the substrate. An n-well on
# another net needs more, nwell.7 asks 4.5 um from the deep n-well.
SUBSTRATE_CLEARANCE = max(DNWELL_SPACE // 2,
                          NWELL_BEYOND_DNWELL + max(HV_NDIFF_TO_NWELL, HV_PTAP_TO_NWELL))
RING_WIDTH = NWELL_BEYOND_DNWELL + DNWELL_AROUND_NWELL_HOLE


def _junction(rect: Rect) -> tuple[float, float]:
    return rect.width * rect.height / 1e6, 2 * (rect.width + rect.height) / 1000


def _split(extra: int) -> tuple[int, int]:
    low = extra // (2 * GRID_NM) * GRID_NM
    return low, extra - low


@dataclass(frozen=True)
class PocketGeometry:
    """Where a pocket's wells and layers go, in nm, the footprint's lower left corner at the origin."""

    thick_oxide: bool
    wells: list[Rect]                  # each isolated p-well: a hole in the n-well over deep n-well
    offsets: list[tuple[int, int]]     # moves each content box into its well
    dnwell: Rect
    nwell: list[Rect]                  # ring sides, strips between wells, fills over shorter ones
    outer: Rect

    def well_junctions(self) -> list[tuple[float, float]]:
        """Area in um2 and perimeter in um of each p-well to deep n-well diode (diode_pw2dn)."""
        return [_junction(well) for well in self.wells]

    def substrate_junction(self) -> tuple[float, float]:
        """Area in um2 and perimeter in um of the deep n-well to substrate diode (diode_ps2dn)."""
        return _junction(self.dnwell)


class Pocket:
    """A deep n-well holding one isolated p-well per device, inside an n-well ring.

    The ring straddles the deep n-well edge; between neighbouring wells an n-well strip joins
    its top and bottom sides. A well too small for the rules is padded up to the least size.
    """

    @staticmethod
    def around(contents: list[Rect], thick_oxide: bool) -> PocketGeometry:
        """Wells side by side in x, in the given order, each around one ringed device extent."""
        if not isinstance(contents, (list, tuple)) or not contents:
            raise ParameterError("a pocket needs at least one content box")
        for box in contents:
            if not isinstance(box, Rect):
                raise ParameterError(f"content {box!r} is not a rectangle")
            if box.width <= 0 or box.height <= 0:
                raise ParameterError(f"content {box} is empty")
            if not all(on_grid(value) for value in (box.x0, box.y0, box.x1, box.y1)):
                raise ParameterError(f"content {box} is off the {GRID_NM} nm grid")
        if not isinstance(thick_oxide, bool):
            raise ParameterError(f"thick_oxide = {thick_oxide!r} must be true or false")

        # least well: a hole in one n-well, and room for the deep n-well width around it
        margin = HV_PTAP_TO_NWELL if thick_oxide else PTAP_TO_NWELL
        hole = HV_NWELL_SPACE if thick_oxide else NWELL_SPACE
        least = max(hole, DNWELL_WIDTH - 2 * DNWELL_AROUND_NWELL_HOLE)

        # wells left to right, bottoms aligned
        inside_x = SUBSTRATE_CLEARANCE + DNWELL_AROUND_NWELL_HOLE
        inside_y = inside_x
        wells, offsets = [], []
        x = inside_x
        for box in contents:
            grown = box.grown(margin)
            left, right = _split(max(least - grown.width, 0))
            below, above = _split(max(least - grown.height, 0))
            well = Rect(x, inside_y, x + grown.width + left + right, inside_y + grown.height + below + above)
            wells.append(well)
            offsets.append((well.x0 + left + margin - box.x0, well.y0 + below + margin - box.y0))
            x = well.x1 + NWELL_WIDTH
        inside = Rect(inside_x, inside_y, wells[-1].x1, max(well.y1 for well in wells))
        dnwell = inside.grown(DNWELL_AROUND_NWELL_HOLE)

        # n-well: ring over the deep n-well edge, strips between wells, fill over shorter wells
        nwell = ring(dnwell.grown(NWELL_BEYOND_DNWELL), RING_WIDTH)
        for before, after in zip(wells, wells[1:]):
            nwell.append(Rect(before.x1, inside.y0, after.x0, inside.y1))
        nwell += [Rect(well.x0, well.y1, well.x1, inside.y1) for well in wells if well.y1 < inside.y1]

        return PocketGeometry(thick_oxide, wells, offsets, dnwell, nwell,
                              dnwell.grown(SUBSTRATE_CLEARANCE))
