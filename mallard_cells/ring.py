from __future__ import annotations

from dataclasses import dataclass

from . import rules
from .drawing import Drawing
from .geometry import Rect, ring
from .kit import DEVICES, DeviceType, ParameterError, check_kit, length_nm

CLEARANCE = 400
TAP_MIN = 340

TAP_LAYERS = {
    # (polarity of the ring's tap, 5 V): tap, tap contact
    ("p", False): ("psubdiff", "psubdiffcont"),
    ("p", True): ("mvpsubdiff", "mvpsubdiffcont"),
    ("n", False): ("nsubdiff", "nsubdiffcont"),
    ("n", True): ("mvnsubdiff", "mvnsubdiffcont"),
}


# Magic grows the tap contact itself, so the reach from its edge is half a contact short
REACH = rules.LATCHUP_TAP_DISTANCE - rules.CONTACT // 2

# the tap contacts that reach each type of diffusion: p taps for n diffusion and the reverse
DIFFUSIONS = {"n": ("ndiff", "ndiffc", "mvndiff", "mvndiffc"),
              "p": ("pdiff", "pdiffc", "mvpdiff", "mvpdiffc")}
REACHING_CONTACTS = {diffusion: tuple(contact for (tap, _), (_, contact) in TAP_LAYERS.items() if tap != diffusion)
                     for diffusion in DIFFUSIONS}


def tap_width(thick_oxide: bool) -> int:
    surround = rules.MV_TAP_AROUND_CONTACT if thick_oxide else 0
    return rules.CONTACT + 2 * surround


def ring_for(device: DeviceType) -> tuple[str, bool]:
    """A p+ ring in the substrate around nfets, an n+ ring in an n-well around pfets."""
    return ("n" if device.in_nwell else "p"), device.thick_oxide


@dataclass(frozen=True)
class GuardRing:
    """A closed tap ring around `inside`, clear of it by `clearance`.

    strips gives the bottom edge of each tap strip drawn across the inside from the left side
    of the ring to the right one; the content must leave those channels free of diffusion,
    poly and local interconnect.
    """

    polarity: str
    thick_oxide: bool
    inside: Rect
    clearance: int = CLEARANCE
    strips: tuple[int, ...] = ()

    @staticmethod
    def around(device: DeviceType, inside: Rect, kit: str = "sky130", strips=()) -> GuardRing:
        check_kit(kit)
        polarity, thick = ring_for(device)
        ring = GuardRing(polarity, thick, inside, strips=tuple(strips))
        for y0 in ring.strips:
            if not inside.y0 < y0 < y0 + ring.tap_width < inside.y1:
                raise ParameterError(f"a tap strip at y = {y0 / 1000:g} um is not inside the ring's content "
                                     f"{inside.y0 / 1000:g} to {inside.y1 / 1000:g} um")
        return ring

    @property
    def tap_width(self) -> int:
        return tap_width(self.thick_oxide)

    @property
    def outer(self) -> Rect:
        return self.inside.grown(self.clearance + self.tap_width)

    def draw(self) -> Drawing:
        tap, tap_contact = TAP_LAYERS[(self.polarity, self.thick_oxide)]
        width = self.tap_width
        outer = self.outer
        inner = outer.grown(-width)
        surround = (width - rules.CONTACT) // 2
        drawing = Drawing()
        sides = ring(outer, width)
        drawing.paint(tap, *sides)

        # contact strips along each side; the side strips stop a contact spacing short of the
        # top and bottom ones, because the corner cuts of the two meet diagonally
        gap = max(rules.CONTACT, rules.MCON_SPACE - surround)
        strips = [
            Rect(inner.x0, outer.y0 + surround, inner.x1, outer.y0 + surround + rules.CONTACT),
            Rect(inner.x0, outer.y1 - surround - rules.CONTACT, inner.x1, outer.y1 - surround),
            Rect(outer.x0 + surround, inner.y0 + gap, outer.x0 + surround + rules.CONTACT, inner.y1 - gap),
            Rect(outer.x1 - surround - rules.CONTACT, inner.y0 + gap, outer.x1 - surround, inner.y1 - gap),
        ]
        drawing.paint(tap_contact, *strips)
        drawing.paint("locali", *sides)
        drawing.paint("viali", *strips)

        # tap strips across the inside, joined to the side taps on local interconnect only, so
        # that metal 1 of the content can cross them
        for y0 in self.strips:
            band = Rect(inner.x0, y0, inner.x1, y0 + width)
            drawing.paint(tap, band)
            drawing.paint(tap_contact, Rect(inner.x0 + gap, y0 + surround, inner.x1 - gap,
                                            y0 + surround + rules.CONTACT))
            drawing.paint("locali", band)
        metal_width = max(width, rules.CONTACT + 2 * rules.M1_AROUND_MCON)
        metal = ring(outer.grown((metal_width - width) // 2), metal_width)
        drawing.paint("metal1", *metal)
        if self.polarity == "n":
            enclosure = rules.NWELL_AROUND_MV_NTAP if self.thick_oxide else rules.NWELL_AROUND_NTAP
            drawing.paint("nwell", outer.grown(enclosure))
        drawing.markers.append(("guard_ring", tuple(sides)))
        drawing.pins = {"B": ("metal1", metal[0])}
        return drawing


def _ring_around(inner: Drawing, device: DeviceType) -> tuple[Drawing, GuardRing]:
    guard = GuardRing.around(device, inner.bbox(), strips=[y0 for y0, _ in inner.tap_strips])
    ring_drawing = guard.draw()
    content = Drawing(list(inner.shapes), list(inner.gencells), dict(inner.pins), list(inner.markers))
    content.add(ring_drawing)
    if "B" in inner.pins:
        _, body = inner.pins["B"]
        ring_box = ring_drawing.bbox("metal1")
        content.paint("metal1", Rect(ring_box.x0, body.y0, ring_box.x1, body.y1))
    return content, guard


def beyond_reach(inner: Drawing, device: DeviceType) -> list[Rect]:
    """The diffusion that would lie beyond the tap distance once the primitive is ringed."""
    content, _ = _ring_around(inner, device)
    return out_of_reach(content)


def ringed(inner: Drawing, device: DeviceType) -> tuple[Drawing, GuardRing]:
    """A primitive's drawing inside its guard ring, its body strap run out across the ring.

    The tap strips that the drawing asks for are drawn with the ring, and a drawing that leaves
    diffusion beyond the tap distance is refused.
    """
    content, guard = _ring_around(inner, device)
    far = out_of_reach(content)
    if far:
        raise RuntimeError(f"{len(far)} pieces of diffusion lie beyond {rules.LATCHUP_TAP_DISTANCE / 1000:g} um "
                           f"from a tap (LU.2, LU.2.1, LU.3), the first at {far[0]}")
    return content, guard


def _diffusions(drawing: Drawing) -> dict[str, list[Rect]]:
    found = {polarity: [] for polarity in DIFFUSIONS}
    for layer, rect in drawing.shapes:
        for polarity, layers in DIFFUSIONS.items():
            if layer in layers:
                found[polarity].append(rect)
    for cell in drawing.gencells:
        device = DEVICES.get(cell.device)
        if device is None:
            raise ValueError(f"{cell.instance}: {cell.device} is not a device that the primitives draw")
        if cell.diffusion is None:
            raise ValueError(f"{cell.instance}: the kit cell's diffusion is not known")
        found[device.polarity].append(cell.diffusion)
    return found


def out_of_reach(drawing: Drawing) -> list[Rect]:
    """Pieces of diffusion farther than the tap distance from every tap contact that can tap them.

    Magic grows each tap contact square by the reach and fails the diffusion left outside, so
    the distance here is the larger of the two axis distances. The n-well that stops a p tap's
    reach is not modelled: no primitive draws a well between its diffusion and its own taps.
    """
    far = []
    for polarity, diffusions in _diffusions(drawing).items():
        reached = [rect.grown(REACH) for layer, rect in drawing.shapes
                   if layer in REACHING_CONTACTS[polarity]]
        for diffusion in diffusions:
            far += _uncovered(diffusion, reached)
    return far


def _uncovered(area: Rect, covers: list[Rect]) -> list[Rect]:
    """The parts of area that no rectangle of covers reaches, as cells of the cover's grid."""
    near = [cover for cover in covers
            if cover.x0 < area.x1 and area.x0 < cover.x1 and cover.y0 < area.y1 and area.y0 < cover.y1]
    xs = sorted({area.x0, area.x1} | {x for cover in near for x in (cover.x0, cover.x1) if area.x0 < x < area.x1})
    ys = sorted({area.y0, area.y1} | {y for cover in near for y in (cover.y0, cover.y1) if area.y0 < y < area.y1})
    found = []
    for x0, x1 in zip(xs, xs[1:]):
        for y0, y1 in zip(ys, ys[1:]):
            if not any(cover.x0 <= x0 and x1 <= cover.x1 and cover.y0 <= y0 and y1 <= cover.y1
                       for cover in near):
                found.append(Rect(x0, y0, x1, y1))
    return found


@dataclass(frozen=True)
class SubstrateTap:
    """A standalone p+ tap to the substrate, w x h."""

    thick_oxide: bool
    w_nm: int
    h_nm: int

    @staticmethod
    def create(w=0.5, h=0.5, thick_oxide=False, kit: str = "sky130") -> SubstrateTap:
        check_kit(kit)
        w_nm, h_nm = length_nm("W", w), length_nm("H", h)
        if min(w_nm, h_nm) < TAP_MIN:
            raise ParameterError(f"a substrate tap must be at least {TAP_MIN / 1000:g} um on each side")
        return SubstrateTap(bool(thick_oxide), w_nm, h_nm)

    def draw(self) -> Drawing:
        tap, tap_contact = TAP_LAYERS[("p", self.thick_oxide)]
        outline = Rect(0, 0, self.w_nm, self.h_nm)
        surround = rules.MV_TAP_AROUND_CONTACT if self.thick_oxide else 0
        contact = outline.grown(-surround)
        mcon = outline.grown(-rules.M1_AROUND_MCON_END, -rules.M1_AROUND_MCON)
        drawing = Drawing()
        drawing.paint(tap, outline)
        drawing.paint(tap_contact, contact)
        drawing.paint("locali", outline)
        drawing.paint("viali", mcon)
        drawing.paint("metal1", outline)
        drawing.pins = {"B": ("metal1", outline)}
        return drawing
