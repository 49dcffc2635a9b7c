from __future__ import annotations

from dataclasses import dataclass, replace
from pathlib import Path

from .drawing import Drawing
from .geometry import GRID_NM, Rect, on_grid, ring
from .kit import DeviceType, ParameterError, check_kit, length_nm
from .ring import GuardRing, ringed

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

# When Magic reads the GDS back for extraction, it puts a p-well 130 nm around every tap and
# diffusion outside the n-well and closes gaps of up to 840 nm in it. Two p-wells with their
# taps at difftap.11 from a strip of the least n-well width are then read as one well, so the
# strip between thin-oxide wells is one grid step wider.
PWELL_READ_GROWTH = 130
PWELL_READ_CLOSING = 840



def _junction(rect: Rect) -> tuple[float, float]:
    return rect.width * rect.height / 1e6, 2 * (rect.width + rect.height) / 1000


def _split(extra: int) -> tuple[int, int]:
    low = extra // (2 * GRID_NM) * GRID_NM
    return low, extra - low


def _well_sizes(sizes, count: int) -> list[tuple[int | None, int | None]]:
    if sizes is None:
        return [(None, None)] * count
    if not isinstance(sizes, (list, tuple)) or len(sizes) != count:
        raise ParameterError(f"well sizes {sizes!r} must give one (width, height) for each of the "
                             f"{count} content boxes")
    found = []
    for index, size in enumerate(sizes, start=1):
        if size is None:
            size = (None, None)
        if not isinstance(size, (list, tuple)) or len(size) != 2:
            raise ParameterError(f"well {index}: size {size!r} is not a (width, height) pair")
        for value in size:
            if value is None:
                continue
            if isinstance(value, bool) or not isinstance(value, int) or value <= 0 or not on_grid(value):
                raise ParameterError(f"well {index}: size {value!r} is not a positive length in nm "
                                     f"on the {GRID_NM} nm grid")
        found.append(tuple(size))
    return found


def _side(stated: int | None, needed: int, least: int, index: int, side: str, margin: int) -> int:
    """The well's width or height: as stated, or the least that holds the content."""
    if stated is None:
        return max(least, needed)
    if stated < needed:
        raise ParameterError(
            f"well {index}: the ringed content needs a well {needed / 1000:g} um {side} "
            f"({margin / 1000:g} um to the n-well on each side), but the stated well is "
            f"{stated / 1000:g} um {side}")
    if stated < least:
        raise ParameterError(f"well {index}: a well {stated / 1000:g} um {side} is under the "
                             f"least n-well hole of {least / 1000:g} um")
    return stated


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


@dataclass(frozen=True)
class Well:
    """One isolated p-well: an nfet primitive in its own p+ guard ring, which taps the well."""

    primitive: object
    nets: dict[str, str]
    width_nm: int | None = None
    height_nm: int | None = None

    @staticmethod
    def create(primitive, nets: dict[str, str] | None = None, width=None, height=None) -> Well:
        """nets maps the primitive's ports to net names; width and height in um state the well's size."""
        device = getattr(primitive, "device", None)
        if not isinstance(device, DeviceType) or not callable(getattr(primitive, "draw", None)):
            raise ParameterError(f"{primitive!r} is not a primitive with a device type and a drawing")
        pins = list(getattr(primitive, "ports", ()))
        if "B" not in pins:
            raise ParameterError(f"{primitive!r} has no body port B to tie to its well")
        if device.in_nwell:
            raise ParameterError(f"{device.model} is a pfet: it sits in an n-well, so it cannot go in the "
                                 f"isolated p-well of a pocket")
        nets = {pin: pin for pin in pins} if nets is None else dict(nets)
        if set(nets) != set(pins):
            raise ParameterError(f"well nets {sorted(nets)} must name exactly the pins {', '.join(pins)}")
        for net in nets.values():
            _check_net(net)
        width_nm = None if width is None else length_nm("well width", width)
        height_nm = None if height is None else length_nm("well height", height)
        return Well(primitive, nets, width_nm, height_nm)

    @property
    def body(self) -> str:
        return self.nets["B"]


def _check_net(net) -> None:
    if not isinstance(net, str) or not net.isidentifier():
        raise ParameterError(f"net {net!r} is not a plain identifier")


def number_instances(drawing: Drawing) -> None:
    """Give every kit cell of the drawing its own instance name."""
    names = [cell.instance for cell in drawing.gencells]
    if len(set(names)) < len(names):
        drawing.gencells = [replace(cell, instance=f"{cell.instance}_{index}")
                            for index, cell in enumerate(drawing.gencells, start=1)]


def _tap_ring(polarity: str, thick_oxide: bool, outer: Rect) -> Drawing:
    """A guard ring drawn with its tap's outer edge on `outer`."""
    width = GuardRing(polarity, thick_oxide, outer).tap_width
    drawing = GuardRing(polarity, thick_oxide, outer.grown(-width), clearance=0).draw()
    # the ring's own n-well is one solid rectangle that would fill the p-wells
    drawing.shapes = [(layer, rect) for layer, rect in drawing.shapes if layer != "nwell"]
    return drawing


@dataclass(frozen=True)
class Pocket:
    """A deep n-well holding one isolated p-well per device, inside an n-well ring.

    The ring straddles the deep n-well edge; between neighbouring wells an n-well strip joins
    its top and bottom sides. A well too small for the rules is padded up to the least size.
    The n-well ring carries an n+ tap ring on the deep n-well's net, and a p+ ring outside it
    taps the substrate.
    """

    wells: tuple[Well, ...]
    net: str = "DNW"
    substrate: str = "SUB"

    @staticmethod
    def around(contents: list[Rect], thick_oxide: bool,
               sizes: list[tuple[int | None, int | None] | None] | None = None) -> PocketGeometry:
        """Wells side by side in x, in the given order, each around one ringed device extent.

        sizes can state each well's width and height in nm, either left as None; a stated well
        is refused when the content does not fit, and a larger one is centred on its content.
        """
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
        sizes = _well_sizes(sizes, len(contents))

        # least well: a hole in one n-well, and room for the deep n-well width around it
        margin = HV_PTAP_TO_NWELL if thick_oxide else PTAP_TO_NWELL
        hole = HV_NWELL_SPACE if thick_oxide else NWELL_SPACE
        least = max(hole, DNWELL_WIDTH - 2 * DNWELL_AROUND_NWELL_HOLE)
        strip = max(NWELL_WIDTH, PWELL_READ_CLOSING + GRID_NM - 2 * (margin - PWELL_READ_GROWTH))

        # wells left to right, bottoms aligned
        inside_x = SUBSTRATE_CLEARANCE + DNWELL_AROUND_NWELL_HOLE
        inside_y = inside_x
        wells, offsets = [], []
        x = inside_x
        for index, (box, (width, height)) in enumerate(zip(contents, sizes), start=1):
            grown = box.grown(margin)
            width = _side(width, grown.width, least, index, "wide", margin)
            height = _side(height, grown.height, least, index, "high", margin)
            left, right = _split(width - grown.width)
            below, above = _split(height - grown.height)
            well = Rect(x, inside_y, x + grown.width + left + right, inside_y + grown.height + below + above)
            wells.append(well)
            offsets.append((well.x0 + left + margin - box.x0, well.y0 + below + margin - box.y0))
            x = well.x1 + strip
        inside = Rect(inside_x, inside_y, wells[-1].x1, max(well.y1 for well in wells))
        dnwell = inside.grown(DNWELL_AROUND_NWELL_HOLE)

        # n-well: ring over the deep n-well edge, strips between wells, fill over shorter wells
        nwell = ring(dnwell.grown(NWELL_BEYOND_DNWELL), RING_WIDTH)
        for before, after in zip(wells, wells[1:]):
            nwell.append(Rect(before.x1, inside.y0, after.x0, inside.y1))
        nwell += [Rect(well.x0, well.y1, well.x1, inside.y1) for well in wells if well.y1 < inside.y1]

        return PocketGeometry(thick_oxide, wells, offsets, dnwell, nwell,
                              dnwell.grown(SUBSTRATE_CLEARANCE))

    @staticmethod
    def create(wells: list[Well], net: str = "DNW", substrate: str = "SUB", kit: str = "sky130") -> Pocket:
        check_kit(kit)
        if not isinstance(wells, (list, tuple)) or not wells:
            raise ParameterError("a pocket needs at least one well")
        for well in wells:
            if not isinstance(well, Well):
                raise ParameterError(f"{well!r} is not a well; make one with Well.create")
        if len({well.primitive.device.thick_oxide for well in wells}) > 1:
            raise ParameterError("the wells of one pocket must hold all 5 V or all 1.8 V devices, "
                                 "because the n-well ring is either HV or LV")
        _check_net(net)
        _check_net(substrate)

        # the pocket draws no wiring between its pins, so a net can name only one of them
        names = [net, substrate] + [name for well in wells for name in well.nets.values()]
        repeated = sorted({name for name in names if names.count(name) > 1})
        if repeated:
            raise ParameterError(f"nets {', '.join(repeated)} are given to more than one pin of the pocket, "
                                 f"which draws no wiring between them")
        return Pocket(tuple(wells), net, substrate)

    @property
    def thick_oxide(self) -> bool:
        return self.wells[0].primitive.device.thick_oxide

    def _contents(self, workdir: Path) -> list[tuple[Drawing, Rect]]:
        """Each primitive in its guard ring, at the primitive's own origin, with its ringed extent."""
        found = []
        for well in self.wells:
            content, guard = ringed(well.primitive.draw(workdir), well.primitive.device)
            found.append((content, guard.outer))
        return found

    def _sizes(self) -> list[tuple[int | None, int | None]]:
        return [(well.width_nm, well.height_nm) for well in self.wells]

    def geometry(self, workdir: Path) -> PocketGeometry:
        contents = [extent for _, extent in self._contents(Path(workdir))]
        return Pocket.around(contents, self.thick_oxide, self._sizes())

    def junctions(self, workdir: Path) -> dict:
        """Area in um2 and perimeter in um of each p-well and of the deep n-well, as drawn."""
        geometry = self.geometry(workdir)
        wells = [{"net": well.body, "area": area, "perimeter": perimeter}
                 for well, (area, perimeter) in zip(self.wells, geometry.well_junctions())]
        area, perimeter = geometry.substrate_junction()
        return {"net": self.net, "wells": wells, "deep_nwell": {"area": area, "perimeter": perimeter}}

    def draw(self, workdir: Path) -> Drawing:
        return self.layout(workdir)[0]

    def layout(self, workdir: Path) -> tuple[Drawing, PocketGeometry]:
        """The drawing, with its footprint's lower left corner at the origin, and its geometry."""
        contents = self._contents(Path(workdir))
        geometry = Pocket.around([extent for _, extent in contents], self.thick_oxide, self._sizes())
        thick = self.thick_oxide
        drawing = Drawing()

        # each primitive in its well, its pins on the well's nets
        for well, (content, _), (dx, dy) in zip(self.wells, contents, geometry.offsets):
            placed = content.moved(dx, dy)
            drawing.shapes += placed.shapes
            drawing.gencells += placed.gencells
            drawing.markers += placed.markers
            for pin, net in well.nets.items():
                drawing.pins[net] = placed.pins[pin]

        drawing.paint("dnwell", geometry.dnwell)
        drawing.paint("nwell", *geometry.nwell)

        # n+ tap ring centred on the n-well ring
        tap_width = GuardRing("n", thick, geometry.dnwell).tap_width
        nwell_outer = geometry.dnwell.grown(NWELL_BEYOND_DNWELL)
        ntap = _tap_ring("n", thick, nwell_outer.grown(-(RING_WIDTH - tap_width) // 2))
        drawing.pins[self.net] = ntap.pins.pop("B")
        drawing.add(ntap)

        # p+ ring in the substrate outside the n-well ring
        spacing = HV_PTAP_TO_NWELL if thick else PTAP_TO_NWELL
        ptap_width = GuardRing("p", thick, geometry.dnwell).tap_width
        ptap = _tap_ring("p", thick, nwell_outer.grown(spacing + ptap_width))
        drawing.pins[self.substrate] = ptap.pins.pop("B")
        drawing.add(ptap)
        number_instances(drawing)
        return drawing, geometry
