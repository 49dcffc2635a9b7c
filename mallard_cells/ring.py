from __future__ import annotations

from dataclasses import dataclass

from . import rules
from .drawing import Drawing
from .geometry import Rect, ring
from .kit import DeviceType, ParameterError, check_kit, length_nm

CLEARANCE = 400
TAP_MIN = 340

TAP_LAYERS = {
    # (polarity of the ring's tap, 5 V): tap, tap contact
    ("p", False): ("psubdiff", "psubdiffcont"),
    ("p", True): ("mvpsubdiff", "mvpsubdiffcont"),
    ("n", False): ("nsubdiff", "nsubdiffcont"),
    ("n", True): ("mvnsubdiff", "mvnsubdiffcont"),
}


def ring_for(device: DeviceType) -> tuple[str, bool]:
    """A p+ ring in the substrate around nfets, an n+ ring in an n-well around pfets."""
    return ("n" if device.in_nwell else "p"), device.thick_oxide


@dataclass(frozen=True)
class GuardRing:
    """A closed tap ring around `inside`, clear of it by `clearance`."""

    polarity: str
    thick_oxide: bool
    inside: Rect
    clearance: int = CLEARANCE

    @staticmethod
    def around(device: DeviceType, inside: Rect, kit: str = "sky130") -> GuardRing:
        check_kit(kit)
        polarity, thick = ring_for(device)
        return GuardRing(polarity, thick, inside)

    @property
    def tap_width(self) -> int:
        surround = rules.MV_TAP_AROUND_CONTACT if self.thick_oxide else 0
        return rules.CONTACT + 2 * surround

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
        metal_width = max(width, rules.CONTACT + 2 * rules.M1_AROUND_MCON)
        metal = ring(outer.grown((metal_width - width) // 2), metal_width)
        drawing.paint("metal1", *metal)
        if self.polarity == "n":
            enclosure = rules.NWELL_AROUND_MV_NTAP if self.thick_oxide else rules.NWELL_AROUND_NTAP
            drawing.paint("nwell", outer.grown(enclosure))
        drawing.markers.append(("guard_ring", tuple(sides)))
        drawing.pins = {"B": ("metal1", metal[0])}
        return drawing


def ringed(inner: Drawing, device: DeviceType) -> tuple[Drawing, GuardRing]:
    """A primitive's drawing inside its guard ring, its body strap run out across the ring."""
    guard = GuardRing.around(device, inner.bbox())
    ring_drawing = guard.draw()
    content = Drawing()
    content.add(inner)
    content.add(ring_drawing)
    if "B" in inner.pins:
        _, body = inner.pins["B"]
        ring_box = ring_drawing.bbox("metal1")
        content.paint("metal1", Rect(ring_box.x0, body.y0, ring_box.x1, body.y1))
    return content, guard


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
