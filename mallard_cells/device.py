from __future__ import annotations

import json
import re
from dataclasses import dataclass, replace
from pathlib import Path

from . import rules
from .drawing import Drawing, Gencell, Transistor
from .geometry import Rect, bounding
from .kit import DeviceType, ParameterError, check_gate, check_kit, count, device_type, length_nm
from .magic import read_mag, run_magic
from .placement import COLUMN, VIA_PAD, fewest_rows, split_width
from .ring import CLEARANCE, tap_width


@dataclass(frozen=True)
class DeviceShape:
    """Where the kit generator put the contacts of a device, around its own origin."""

    diffusion: Rect
    columns: tuple[Rect, ...]   # metal 1 over each source or drain contact, left to right
    gate_pads: tuple[Rect, ...]  # metal 1 over each gate contact
    extent: Rect
    gates: tuple[Rect, ...] = ()  # channel of each finger, left to right

    def to_json(self) -> dict:
        def flat(rect):
            return [rect.x0, rect.y0, rect.x1, rect.y1]
        return {"metal": "with slivers", "diffusion": flat(self.diffusion), "columns": [flat(r) for r in self.columns],
                "gate_pads": [flat(r) for r in self.gate_pads], "extent": flat(self.extent),
                "gates": [flat(r) for r in self.gates]}

    @staticmethod
    def from_json(data: dict) -> DeviceShape:
        return DeviceShape(Rect(*data["diffusion"]), tuple(Rect(*r) for r in data["columns"]),
                           tuple(Rect(*r) for r in data["gate_pads"]), Rect(*data["extent"]),
                           tuple(Rect(*r) for r in data.get("gates", ())))


# the channel layer that Magic writes where poly crosses the diffusion
GATE_LAYERS = {"nfet_01v8": "nmos", "nfet_g5v0d10v5": "mvnmos", "pfet_g5v0d10v5": "mvpmos"}


def gencell_params(finger_w_nm: int, l_nm: int, fingers: int) -> tuple[tuple[str, str], ...]:
    # gate contacts on top only, so the source strap can run underneath
    return (("w", f"{finger_w_nm / 1000:g}"), ("l", f"{l_nm / 1000:g}"), ("nf", str(fingers)),
            ("m", "1"), ("guard", "0"), ("topc", "1"), ("botc", "0"))


def _touches(first: Rect, second: Rect) -> bool:
    return first.x0 <= second.x1 and second.x0 <= first.x1 and first.y0 <= second.y1 and second.y0 <= first.y1


def _metal_over(cell, rect: Rect) -> Rect:
    """The metal 1 over a contact, with the slivers that Magic keeps as rects of their own beside it."""
    metal = cell.rects("metal1", "viali")
    pieces = [piece for piece in metal
              if piece.x0 < rect.x1 and rect.x0 < piece.x1 and piece.y0 < rect.y1 and rect.y0 < piece.y1]
    if not pieces:
        raise RuntimeError(f"{cell.name}: no metal 1 over the contact at {rect}")
    found = bounding(pieces)
    beside = [piece for piece in metal if _touches(piece, found) and found.y0 <= piece.y0 and piece.y1 <= found.y1]
    return bounding(pieces + beside)


def _channels(cell, layer: str) -> tuple[Rect, ...]:
    # Magic may cut one channel into several rects; those of one finger share their x span
    spans: dict[tuple[int, int], list[Rect]] = {}
    for rect in cell.rects(layer):
        spans.setdefault((rect.x0, rect.x1), []).append(rect)
    return tuple(bounding(rects) for _, rects in sorted(spans.items()))


def probe(device: DeviceType, finger_w_nm: int, l_nm: int, fingers: int, workdir: Path) -> DeviceShape:
    """Draw the device once with the kit generator and read back where its contacts are."""
    key = f"{device.model}_w{finger_w_nm}_l{l_nm}_nf{fingers}"
    cache = workdir / f"{key}.json"
    if cache.exists():
        # a cache written before the gates and the column slivers were recorded is probed again
        data = json.loads(cache.read_text())
        if "gates" in data and data.get("metal") == "with slivers":
            return DeviceShape.from_json(data)
    args = " ".join(f"{name} {value}" for name, value in gencell_params(finger_w_nm, l_nm, fingers))
    script = "\n".join([
        f"file delete -force probe_{key}.mag",
        f"load probe_{key} -silent",
        "box values 0 0 0 0",
        f"magic::gencell sky130::{device.name} xprobe {args}",
        "select cell xprobe",
        'puts "MALLARD_DEF [instance list celldef]"',
        "writeall force",
    ])
    log = run_magic(script, workdir, f"probe_{key}")
    found = re.search(r"^MALLARD_DEF (\S+)$", log, re.M)
    if not found:
        raise RuntimeError(f"the kit generator gave no cell for {key}")
    cell = read_mag(workdir / f"{found.group(1)}.mag")
    contacts = sorted(cell.rects(device.diff_contact), key=lambda rect: rect.x0)
    pads = sorted(cell.rects("polycont"), key=lambda rect: rect.x0)
    if len(contacts) != fingers + 1 or len(pads) != fingers:
        raise RuntimeError(f"{key}: expected {fingers + 1} diffusion contacts and {fingers} gate "
                           f"contacts, found {len(contacts)} and {len(pads)}")
    gates = _channels(cell, GATE_LAYERS[device.model])
    if len(gates) != fingers:
        raise RuntimeError(f"{key}: expected {fingers} gates, found {len(gates)}")
    shape = DeviceShape(
        diffusion=bounding(cell.rects(device.diff, device.diff_contact)),
        columns=tuple(_metal_over(cell, rect) for rect in contacts),
        gate_pads=tuple(_metal_over(cell, rect) for rect in pads),
        extent=bounding([rect for rects in cell.layers.values() for rect in rects]),
        gates=gates,
    )
    cache.write_text(json.dumps(shape.to_json()))
    return shape


# the kit generator draws lengths on a 10 nm grid
GENERATOR_GRID_NM = 10
# the source strap runs this far under the diffusion
SOURCE_STRAP_BELOW = 170 + rules.BAR


def _on_generator_grid(value_nm: int) -> int:
    return -(-value_nm // GENERATOR_GRID_NM) * GENERATOR_GRID_NM


@dataclass(frozen=True)
class Device:
    """A single transistor: total width W split into nf fingers of W/nf.

    A device whose fingers are too long for the taps around it is drawn as several kit cells
    stacked in rows, each of nf fingers, with a tap strip between every two rows. Each row is a
    device of the schematic, so that the drawn finger width is the one simulated.
    """

    device: DeviceType
    w_nm: int
    l_nm: int
    fingers: int
    rows: int = 1

    @staticmethod
    def create(device: str, w, l, nf=1, kit: str = "sky130") -> Device:
        check_kit(kit)
        kind = device_type(device)
        w_nm = length_nm("W", w)
        l_nm = length_nm("L", l)
        fingers = count("nf", nf)
        if w_nm % fingers:
            raise ParameterError(f"W = {w_nm / 1000:g} um does not split into {fingers} equal fingers")
        finger_nm = w_nm // fingers
        if finger_nm % 5:
            raise ParameterError(f"W/nf = {finger_nm / 1000:g} um is off the 5 nm grid")
        check_gate(kind, finger_nm, l_nm, "one finger" if fingers > 1 else "")
        if fingers > 1 and l_nm < kind.l_min_fingers_nm:
            raise ParameterError(
                f"{kind.model}: L = {l_nm / 1000:g} um with {fingers} fingers is under "
                f"{kind.l_min_fingers_nm / 1000:g} um, where the kit generator staggers the gate contacts")
        single = Device(kind, w_nm, l_nm, fingers)
        rows, _ = fewest_rows(kind, finger_nm, lambda rows, channels: single._outline(rows))
        return replace(single, rows=rows)

    @property
    def ports(self) -> list[str]:
        return ["D", "G", "S", "B"]

    @property
    def finger_w_nm(self) -> int:
        return self.w_nm // self.fingers

    @property
    def row_fingers(self) -> list[int]:
        """Finger width of each row, bottom to top."""
        return split_width(self.finger_w_nm, self.rows, GENERATOR_GRID_NM)

    @property
    def name(self) -> str:
        return f"{self.device.model}_w{self.w_nm}_l{self.l_nm}_nf{self.fingers}"

    def transistors(self, nets: dict[str, str]) -> list[Transistor]:
        return [Transistor(f"M{row}", self.device.model, nets["D"], nets["G"], nets["S"], nets["B"],
                           finger * self.fingers, self.l_nm, self.fingers)
                for row, finger in enumerate(self.row_fingers, start=1)]

    def _outline(self, rows: int) -> Drawing:
        """The rows' diffusion and extents as the kit generator will draw them, without running it."""
        side, above, below = self.device.generator_margins_nm
        length = _on_generator_grid(self.l_nm)
        width = self.fingers * length + (self.fingers + 1) * COLUMN
        drawing = Drawing()
        top = None
        for finger in split_width(self.finger_w_nm, rows, GENERATOR_GRID_NM):
            height = _on_generator_grid(finger)
            bottom = max(below, SOURCE_STRAP_BELOW)
            y = 0 if top is None else self._next_row(drawing, top) + bottom
            drawing.paint(self.device.diff, Rect(0, y, width, y + height))
            drawing.paint("outline", Rect(-side, y - bottom, width + side, y + height + above))
            top = y + height + above
        if rows > 1:
            drawing.paint("outline", Rect(-side - self._bar_room, 0, width + side + self._bar_room, top))
        return drawing

    @property
    def _bar_room(self) -> int:
        return rules.M1_SPACE + max(rules.BAR, VIA_PAD)

    def _next_row(self, drawing: Drawing, top: int) -> int:
        """Leave a channel above top for a tap strip, and give the bottom of the next row's extent."""
        strip = top + CLEARANCE
        width = tap_width(self.device.thick_oxide)
        drawing.tap_strips.append((strip, strip + width))
        return strip + width + CLEARANCE

    def draw(self, workdir: Path) -> Drawing:
        drawing = Drawing()
        rows = []
        top = None
        for index, finger in enumerate(self.row_fingers, start=1):
            shape = probe(self.device, finger, self.l_nm, self.fingers, workdir)
            bottom = min(shape.extent.y0, shape.diffusion.y0 - SOURCE_STRAP_BELOW)
            y = 0 if top is None else self._next_row(drawing, top) - bottom
            instance = "xdevice" if self.rows == 1 else f"xdevice_{index}"
            drawing.gencells.append(Gencell(self.device.name, instance,
                                            gencell_params(finger, self.l_nm, self.fingers),
                                            0, y, shape.extent.moved(0, y), shape.diffusion.moved(0, y)))
            rows.append(self._straps(drawing, shape, y))
            top = y + shape.extent.y1

        drawing.pins = dict(rows[0])
        if self.rows > 1:
            self._join_rows(drawing, rows)
        return drawing

    @staticmethod
    def _straps(drawing: Drawing, shape: DeviceShape, y: int) -> dict[str, tuple[str, Rect]]:
        columns = [column.moved(0, y) for column in shape.columns]
        left, right = columns[0].x0, columns[-1].x1

        # gate strap over every gate contact
        pads = bounding(shape.gate_pads).moved(0, y)
        gate = Rect(min(left, pads.x0), pads.y0, max(right, pads.x1), pads.y1)
        drawing.paint("metal1", gate)

        # source strap under the device, sources are the odd columns
        top = shape.diffusion.y0 + y - 170
        source = Rect(left, top - rules.BAR, right, top)
        drawing.paint("metal1", source)
        for column in columns[1::2]:
            drawing.paint("metal1", Rect(column.x0, source.y0, column.x1, column.y0))

        # drain strap on metal 2 over the even columns
        vias = [Rect.centred(column.cx, column.cy, rules.VIA1, rules.VIA1) for column in columns[0::2]]
        for via in vias:
            drawing.paint("metal1", via.grown(0, rules.METAL_AROUND_VIA1))
        drain = Rect(vias[0].x0, vias[0].y0 - rules.METAL_AROUND_VIA1,
                     vias[-1].x1, vias[0].y1 + rules.METAL_AROUND_VIA1)
        drawing.paint("metal2", drain)
        drawing.paint("via1", *vias)
        return {"D": ("metal2", drain), "G": ("metal1", gate), "S": ("metal1", source)}

    def _join_rows(self, drawing: Drawing, rows: list[dict[str, tuple[str, Rect]]]) -> None:
        """Gates by a metal 1 bar on the left, sources by one on the right, drains on metal 2 over it."""
        gates = [pins["G"][1] for pins in rows]
        sources = [pins["S"][1] for pins in rows]
        drains = [pins["D"][1] for pins in rows]
        left = min(rect.x0 for rect in gates + sources + drains) - rules.M1_SPACE
        right = max(rect.x1 for rect in gates + sources + drains) + rules.M1_SPACE

        bar = Rect(left - rules.BAR, gates[0].y0, left, gates[-1].y1)
        drawing.paint("metal1", bar, *(Rect(bar.x0, gate.y0, gate.x1, gate.y1) for gate in gates))

        bar = Rect(right, sources[0].y0, right + rules.BAR, sources[-1].y1)
        drawing.paint("metal1", bar, *(Rect(source.x0, source.y0, bar.x1, source.y1) for source in sources))

        bar = Rect(right, drains[0].y0, right + VIA_PAD, drains[-1].y1)
        drawing.paint("metal2", bar, *(Rect(drain.x0, drain.y0, bar.x1, drain.y1) for drain in drains))
