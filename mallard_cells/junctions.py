from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from .device import Device, probe
from .drawing import Transistor
from .geometry import Rect, bounding
from .ring import GuardRing
from .sizes import DeviceSize
from .stack import StackedArray


@dataclass(frozen=True)
class DrawnTransistor:
    """One device of the schematic with the drain and source junctions of its layout, in um2 and um."""

    device: Transistor
    ad: float
    as_: float
    pd: float
    ps: float

    def __getattr__(self, name: str):
        # name, model, nets and dummy are the schematic device's own
        if name.startswith("__") or name == "device":
            raise AttributeError(name)
        return getattr(self.device, name)

    @property
    def w(self) -> float:
        return self.device.w_nm / 1000

    @property
    def l(self) -> float:
        return self.device.l_nm / 1000

    def spice(self, prefix: str) -> str:
        device = self.device
        numbers = " ".join(f"{key}={value:.6g}" for key, value in (
            ("w", self.w), ("l", self.l), ("nf", device.fingers), ("ad", self.ad), ("as", self.as_),
            ("pd", self.pd), ("ps", self.ps)))
        return (f"x{prefix}_{device.name} {device.drain} {device.gate} {device.source} {device.body} "
                f"sky130_fd_pr__{device.model} {numbers}")


def primitive(size: DeviceSize) -> Device | StackedArray:
    if size.form == "device":
        return Device.create(size.model, size.w, size.l, size.fingers)
    return StackedArray.create(size.model, size.w, size.l, size.series, size.columns)


def extent(size: DeviceSize, workdir: Path) -> Rect:
    """Bounding box of the drawn primitive in nm, without its guard ring."""
    return primitive(size).draw(Path(workdir)).bbox()


def ringed_extent(size: DeviceSize, workdir: Path) -> Rect:
    """Bounding box with the guard ring that the test cells draw around the primitive."""
    return GuardRing.around(primitive(size).device, extent(size, workdir)).outer


def _pieces(diffusion: Rect, crossings: list[Rect]) -> list[Rect]:
    """The diffusion left of, between and right of the gates that cross it."""
    edges = [diffusion.x0]
    for gate in sorted(crossings, key=lambda rect: rect.x0):
        if gate.y0 > diffusion.y0 or gate.y1 < diffusion.y1:
            raise RuntimeError(f"gate {gate} does not cross the diffusion {diffusion}")
        edges += [gate.x0, gate.x1]
    edges.append(diffusion.x1)
    pieces = []
    for x0, x1 in zip(edges[0::2], edges[1::2]):
        if x1 <= x0:
            raise RuntimeError(f"no diffusion between the gates at x = {x0} and {x1} nm in {diffusion}")
        pieces.append(Rect(x0, diffusion.y0, x1, diffusion.y1))
    return pieces


def _area(piece: Rect) -> float:
    return piece.width * piece.height / 1e6


def _perimeter(piece: Rect) -> float:
    return 2 * (piece.width + piece.height) / 1000


def _device(device: Device, nets: dict[str, str], workdir: Path) -> list[DrawnTransistor]:
    found = []
    for finger, transistor in zip(device.row_fingers, device.transistors(nets), strict=True):
        shape = probe(device.device, finger, device.l_nm, device.fingers, workdir)
        pieces = _pieces(shape.diffusion, list(shape.gates))
        for piece, column in zip(pieces, shape.columns, strict=True):
            if not piece.x0 < column.cx < piece.x1:
                raise RuntimeError(f"{device.name}: contact column at x = {column.cx} nm is not in the "
                                   f"diffusion {piece}")

        # even columns drain, odd source, each column wholly on its net
        drains, sources = pieces[0::2], pieces[1::2]
        found.append(DrawnTransistor(transistor, ad=sum(map(_area, drains)), as_=sum(map(_area, sources)),
                                     pd=sum(map(_perimeter, drains)), ps=sum(map(_perimeter, sources))))
    return found


def _stack(stack: StackedArray, nets: dict[str, str]) -> list[DrawnTransistor]:
    drawing = stack.draw()
    strips = sorted((rect for layer, rect in drawing.shapes if layer == stack.device.diff),
                    key=lambda rect: rect.y0)
    poly = [rect for layer, rect in drawing.shapes if layer == "poly"]
    dummies = {(rect.x0, rect.x1, rect.y0) for kind, rects in drawing.markers if kind == "dummy"
               for rect in rects}
    if len(strips) != len(stack.row_widths):
        raise RuntimeError(f"{stack.name}: {len(strips)} diffusion strips for {len(stack.row_widths)} rows")

    # area and perimeter by device and terminal, in um2 and um
    share: dict[tuple[str, str], list[float]] = {}
    for column, strip in enumerate(strips, start=1):
        spans: dict[tuple[int, int], list[Rect]] = {}
        for rect in poly:
            if rect.x0 < strip.x1 and strip.x0 < rect.x1 and rect.y0 < strip.y1 and strip.y0 < rect.y1:
                spans.setdefault((rect.x0, rect.x1), []).append(rect)
        crossings = [bounding(rects) for _, rects in sorted(spans.items())]
        names = ([f"MD{column}_d"] + [f"M{column}_{k}" for k in range(1, stack.series + 1)]
                 + [f"MD{column}_s"])
        if len(crossings) != len(names):
            raise RuntimeError(f"{stack.name}: {len(crossings)} gates cross column {column}, "
                               f"expected {len(names)}")
        for end in (crossings[0], crossings[-1]):
            if (end.x0, end.x1, strip.y0) not in dummies:
                raise RuntimeError(f"{stack.name}: the gate at {end} is not a marked dummy")

        # the piece left of a gate is its drain; a piece between two gates is shared evenly
        pieces = _pieces(strip, crossings)
        for index, piece in enumerate(pieces):
            touching = []
            if index > 0:
                touching.append((names[index - 1], "s"))
            if index < len(names):
                touching.append((names[index], "d"))
            for terminal in touching:
                total = share.setdefault(terminal, [0.0, 0.0])
                total[0] += _area(piece) / len(touching)
                total[1] += _perimeter(piece) / len(touching)

    transistors = stack.transistors(nets)
    if {name for name, _ in share} != {transistor.name for transistor in transistors}:
        raise RuntimeError(f"{stack.name}: the drawn gates do not match the schematic devices")
    found = []
    for transistor in transistors:
        (ad, pd), (as_, ps) = share[(transistor.name, "d")], share[(transistor.name, "s")]
        found.append(DrawnTransistor(transistor, ad, as_, pd, ps))
    return found


def drawn_transistors(size: DeviceSize, nets: dict[str, str], workdir: Path) -> list[DrawnTransistor]:
    """Every schematic device of a sized primitive, dummies included, with AD, AS, PD, PS as drawn.

    Each diffusion piece counts as its full rectangle, as the kit's xschem symbols count it.
    A piece between two gates is split evenly between the terminals on either side, so that
    the sum over all terminals is the drawn diffusion and no terminal is left at zero: the
    kit models leak more, not less, at zero junction area.
    """
    missing = {"D", "G", "S", "B"} - set(nets)
    if missing:
        raise ValueError(f"nets {', '.join(sorted(missing))} are not given")
    drawn = primitive(size)
    if isinstance(drawn, Device):
        return _device(drawn, nets, Path(workdir))
    return _stack(drawn, nets)
