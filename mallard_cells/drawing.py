from __future__ import annotations

from dataclasses import dataclass, field, replace

from .geometry import Rect, bounding
from .magic import MagicScript

MARKER_LAYER = "comment"


@dataclass(frozen=True)
class Gencell:
    device: str
    instance: str
    params: tuple[tuple[str, str], ...]
    x: int
    y: int
    extent: Rect
    diffusion: Rect | None = None
    turns: int = 0      # quarter turns clockwise about the cell's own origin

    def moved(self, dx: int, dy: int) -> Gencell:
        diffusion = None if self.diffusion is None else self.diffusion.moved(dx, dy)
        return replace(self, x=self.x + dx, y=self.y + dy, extent=self.extent.moved(dx, dy),
                       diffusion=diffusion)

    def turned(self) -> Gencell:
        diffusion = None if self.diffusion is None else self.diffusion.turned()
        return replace(self, x=self.y, y=-self.x, extent=self.extent.turned(), diffusion=diffusion,
                       turns=(self.turns + 1) % 4)


@dataclass(frozen=True)
class Transistor:
    """One kit device of the schematic, with the nets on D, G, S and B."""

    name: str
    model: str
    drain: str
    gate: str
    source: str
    body: str
    w_nm: int
    l_nm: int
    fingers: int = 1
    dummy: bool = False


@dataclass
class Drawing:
    shapes: list[tuple[str, Rect]] = field(default_factory=list)
    gencells: list[Gencell] = field(default_factory=list)
    pins: dict[str, tuple[str, Rect]] = field(default_factory=dict)
    markers: list[tuple[str, tuple[Rect, ...]]] = field(default_factory=list)
    # bottom and top of each tap strip that the guard ring draws across the drawing
    tap_strips: list[tuple[int, int]] = field(default_factory=list)

    def paint(self, layer: str, *rects: Rect) -> None:
        self.shapes += [(layer, rect) for rect in rects]

    def bbox(self, *layers: str) -> Rect:
        rects = [rect for layer, rect in self.shapes if not layers or layer in layers]
        if not layers:
            rects += [cell.extent for cell in self.gencells]
        return bounding(rects)

    def moved(self, dx: int, dy: int) -> Drawing:
        return Drawing(
            [(layer, rect.moved(dx, dy)) for layer, rect in self.shapes],
            [cell.moved(dx, dy) for cell in self.gencells],
            {net: (layer, rect.moved(dx, dy)) for net, (layer, rect) in self.pins.items()},
            [(kind, tuple(rect.moved(dx, dy) for rect in rects)) for kind, rects in self.markers],
            [(y0 + dy, y1 + dy) for y0, y1 in self.tap_strips],
        )

    def turned(self) -> Drawing:
        """The drawing turned a quarter clockwise about the origin; tap strips do not survive a turn."""
        return Drawing(
            [(layer, rect.turned()) for layer, rect in self.shapes],
            [cell.turned() for cell in self.gencells],
            {net: (layer, rect.turned()) for net, (layer, rect) in self.pins.items()},
            [(kind, tuple(rect.turned() for rect in rects)) for kind, rects in self.markers],
        )

    def add(self, other: Drawing) -> None:
        self.shapes += other.shapes
        self.gencells += other.gencells
        for net, pin in other.pins.items():
            self.pins.setdefault(net, pin)
        self.markers += other.markers
        self.tap_strips += other.tap_strips

    def write(self, script: MagicScript, port_order: list[str]) -> None:
        for cell in self.gencells:
            script.gencell(cell.device, cell.instance, dict(cell.params), cell.x, cell.y, cell.turns)
        for layer, rect in self.shapes:
            script.paint(layer, rect)
        for kind, rects in self.markers:
            script.paint(MARKER_LAYER, *rects)
            script.label(f"mallard_{kind}", MARKER_LAYER, rects[0])
        for index, net in enumerate(port_order, start=1):
            layer, rect = self.pins[net]
            script.label(net, layer, rect, port=index)
