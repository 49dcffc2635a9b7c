from __future__ import annotations

import argparse
import json
import sys
from dataclasses import dataclass, field
from pathlib import Path

from .. import rules
from ..drawing import Drawing
from ..geometry import Rect
from ..junctions import primitive
from ..magic import MagicScript, run_magic
from ..pocket import Pocket, Well, number_instances
from ..ring import ringed, tap_width
from ..sizes import DeviceSize
from ..stack import StackedArray
from .capacitors import SIZING_NETS, CapacitorSheet
from .sizing.circuit import ROLES

ROOT = Path(__file__).resolve().parents[2]
TABLE = ROOT / "cells" / "vref" / "sizing.json"
CELL = "mallard_vref"
PORTS = ("vdd", "vss", "vref", "vo", "vp", "vx")

# the pockets as this floorplan draws them; the table must list the same devices in each
POCKETS = {"dnw_m15": ("M15",), "dnw_m12": ("M12",), "dnw_stage2": ("M2", "M4")}
SUBSTRATE = ("M1", "M3", "M11", "M13", "M14")

WIRE = rules.VIA1 + 2 * rules.METAL_AROUND_VIA1
VIA2 = 280
M2_AROUND_VIA2 = 45
M3_AROUND_VIA2 = 25
# room between parts: a metal 2 wire with its spacing on either side
GAP = WIRE + 2 * rules.M1_SPACE + 2 * 100
# pockets keep dnwell.3 between their deep n-wells, whose outer rings a 5 V pocket draws 1.12 um out
POCKET_GAP = 6300 - 2 * 1120 + 2 * rules.M1_SPACE
# the devices sit this far in from the left edge of the capacitor sheet
EDGE = 500
SHEET_COLUMNS = 4
SHEET_ROWS = 2
DROP_PITCH = 5000
BRIDGES = (("M3", "dnw_stage2"), ("dnw_stage2", "M1"), ("M1", "M14"), ("M3", "dnw_m15"),
           ("dnw_m15", "dnw_m12"), ("dnw_m12", "M11"), ("M11", "M13"))


class LayoutError(ValueError):
    """A sizing table that this floorplan cannot draw."""


@dataclass
class Part:
    """A primitive in its rings with its own joints drawn, and metal 2 stubs out to its edge."""

    name: str
    drawing: Drawing
    exits: dict[str, list[Rect]] = field(default_factory=dict)
    vss: list[Rect] = field(default_factory=list)
    # a pocket's deep n-well (device "") and p-wells: (device, net, rect)
    wells: list[tuple[str, str, Rect]] = field(default_factory=list)
    # the metal 1 source column of each stack in a pocket
    columns: dict[str, Rect] = field(default_factory=dict)

    def moved(self, dx: int, dy: int) -> Part:
        return Part(self.name, self.drawing.moved(dx, dy),
                    {net: [rect.moved(dx, dy) for rect in rects] for net, rects in self.exits.items()},
                    [rect.moved(dx, dy) for rect in self.vss],
                    [(device, net, rect.moved(dx, dy)) for device, net, rect in self.wells],
                    {name: rect.moved(dx, dy) for name, rect in self.columns.items()})

    def turned(self) -> Part:
        return Part(self.name, self.drawing.turned(),
                    {net: [rect.turned() for rect in rects] for net, rects in self.exits.items()},
                    [rect.turned() for rect in self.vss],
                    [(device, net, rect.turned()) for device, net, rect in self.wells],
                    {name: rect.turned() for name, rect in self.columns.items()})

    def well_map(self) -> dict:
        """Where the well measurement finds this pocket: a point in each of its wells, um."""
        deep = [rect for device, _, rect in self.wells if not device]
        if len(deep) != 1:
            raise LayoutError(f"{self.name} is not a pocket with one deep n-well")
        net = next(net for device, net, _ in self.wells if not device)
        corner = (deep[0].x0 + 2 * rules.M1_SPACE, deep[0].y0 + 2 * rules.M1_SPACE)
        return {"net": net, "point": [corner[0] / 1000, corner[1] / 1000],
                "wells": [{"device": device, "net": net, "point": [rect.cx / 1000, rect.cy / 1000]}
                          for device, net, rect in self.wells if device]}

    @property
    def box(self) -> Rect:
        return self.drawing.bbox()

    def placed(self, x0: int, y0: int) -> Part:
        box = self.box
        return self.moved(x0 - box.x0, y0 - box.y0)

    def exit(self, net: str) -> Rect:
        found = self.exits.get(net, [])
        if len(found) != 1:
            raise LayoutError(f"{self.name} has {len(found)} exits on {net}")
        return found[0]


def via1(drawing: Drawing, x: int, y: int) -> Rect:
    via = Rect.centred(x, y, rules.VIA1, rules.VIA1)
    drawing.paint("via1", via)
    drawing.paint("metal1", via.grown(rules.METAL_AROUND_VIA1))
    drawing.paint("metal2", via.grown(rules.METAL_AROUND_VIA1))
    return via


def via2(drawing: Drawing, x: int, y: int) -> Rect:
    via = Rect.centred(x, y, VIA2, VIA2)
    drawing.paint("via2", via)
    drawing.paint("metal2", via.grown(M2_AROUND_VIA2))
    drawing.paint("metal3", via.grown(M3_AROUND_VIA2))
    return via


def hwire(drawing: Drawing, layer: str, x0: int, x1: int, y: int, width: int = WIRE) -> Rect:
    rect = Rect(min(x0, x1) - width // 2, y - width // 2, max(x0, x1) + width // 2, y - width // 2 + width)
    drawing.paint(layer, rect)
    return rect


def vwire(drawing: Drawing, layer: str, x: int, y0: int, y1: int, width: int = WIRE) -> Rect:
    rect = Rect(x - width // 2, min(y0, y1) - width // 2, x - width // 2 + width, max(y0, y1) + width // 2)
    drawing.paint(layer, rect)
    return rect


def size_of(table: dict, name: str) -> DeviceSize:
    entry = table["devices"][name]
    return DeviceSize(**{key: entry[key] for key in DeviceSize.__dataclass_fields__ if key in entry})


def body_of(table: dict, name: str) -> str:
    bodies = {junction["body"] for junction in table["devices"][name]["junctions"]}
    if len(bodies) != 1:
        raise LayoutError(f"{name} has devices on bodies {sorted(bodies)}")
    return bodies.pop()


def check_pockets(table: dict, plan: dict[str, tuple[str, ...]] = POCKETS,
                  substrate: tuple[str, ...] = SUBSTRATE) -> None:
    """Refuse a floorplan that puts a device into a pocket that the table does not list it in.

    A device in the wrong well shows only as a body-pin error in LVS, or, where the schematic
    follows the layout, as a forward-biased source junction, so it is caught here.
    """
    listed = {name: tuple(item["devices"]) for name, item in table["pockets"].items()}
    for name, devices in plan.items():
        if name not in listed:
            raise LayoutError(f"the floorplan draws pocket {name}, which the table does not have")
        for device in devices:
            if device not in listed[name]:
                raise LayoutError(f"the floorplan puts {device} into {name}, where the table lists "
                                  f"only {', '.join(listed[name])}")
            if body_of(table, device) != ROLES[device].source:
                raise LayoutError(f"{device} sits in a p-well of {name}, but its body in the table is "
                                  f"{body_of(table, device)}")
    for name, devices in listed.items():
        missing = set(devices) - set(plan.get(name, ()))
        if missing:
            raise LayoutError(f"the table lists {', '.join(sorted(missing))} in {name}, but the "
                              f"floorplan does not draw them there")
    for device in substrate:
        if any(device in devices for devices in plan.values()):
            raise LayoutError(f"{device} is drawn both in a pocket and in the substrate")
        if body_of(table, device) != "vss":
            raise LayoutError(f"{device} is drawn in the substrate, but its body in the table is "
                              f"{body_of(table, device)}")
    drawn = set(substrate) | {device for devices in plan.values() for device in devices}
    if drawn != set(table["devices"]):
        raise LayoutError(f"the floorplan draws {sorted(drawn)}, the table has {sorted(table['devices'])}")


def _metal_ring(outer: Rect, thick: bool) -> tuple[Rect, int]:
    """The metal 1 of a tap ring whose tap has its outer edge on outer: its outside and width."""
    tap = tap_width(thick)
    width = max(tap, rules.CONTACT + 2 * rules.M1_AROUND_MCON)
    return outer.grown((width - tap) // 2), width


@dataclass(frozen=True)
class Ring:
    outside: Rect
    width: int

    @property
    def left(self) -> Rect:
        return Rect(self.outside.x0, self.outside.y0, self.outside.x0 + self.width, self.outside.y1)

    @property
    def right(self) -> Rect:
        return Rect(self.outside.x1 - self.width, self.outside.y0, self.outside.x1, self.outside.y1)

    @property
    def bottom(self) -> Rect:
        return Rect(self.outside.x0, self.outside.y0, self.outside.x1, self.outside.y0 + self.width)

    @property
    def top(self) -> Rect:
        return Rect(self.outside.x0, self.outside.y1 - self.width, self.outside.x1, self.outside.y1)

    def sides(self) -> list[Rect]:
        return [self.bottom, self.top, self.left, self.right]

    def moved(self, dx: int, dy: int) -> Ring:
        return Ring(self.outside.moved(dx, dy), self.width)


def _gate_via(drawing: Drawing, gate: Rect, x: int) -> Rect:
    """A via 1 on a gate strap with its pad above it, clear of the columns below."""
    pad = rules.VIA1 + 2 * rules.METAL_AROUND_VIA1
    return via1(drawing, x, gate.y0 + pad // 2)


def _fill(drawing: Drawing, layer: str, first: Rect, second: Rect, x0: int, x1: int) -> None:
    """Metal between two rects one above the other, across x0 to x1."""
    low, high = sorted((first, second), key=lambda rect: rect.y0)
    if high.y0 > low.y1:
        drawing.paint(layer, Rect(x0, low.y1, x1, high.y0))


def device_part(table: dict, name: str, workdir: Path, exits: dict[str, str]) -> Part:
    """A kit device in the substrate in its p+ ring, source on the ring.

    exits maps a terminal (D or G) to the side where its metal 2 stub leaves the ring.
    """
    device = primitive(size_of(table, name))
    inner = device.draw(workdir)
    drawing, guard = ringed(inner, device.device)
    _, drain = inner.pins["D"]
    _, gate = inner.pins["G"]
    _, source = inner.pins["S"]
    ring = Ring(*_metal_ring(guard.outer, device.device.thick_oxide))
    role = ROLES[name]
    if role.source != "vss":
        raise LayoutError(f"{name} in the substrate must have its source on vss")
    _fill(drawing, "metal1", source, ring.bottom, source.x0, source.x1)
    if role.gate == role.drain:
        # a metal 1 joint would pass the kit's gate contacts closer than met1.2
        via = _gate_via(drawing, gate, drain.x0 + WIRE // 2)
        vwire(drawing, "metal2", via.cx, via.cy, drain.cy)
    part = Part(name, drawing, vss=ring.sides())
    box = ring.outside.grown(rules.M1_SPACE)
    for terminal, side in exits.items():
        net = role.drain if terminal == "D" else role.gate
        if terminal == "D":
            if side in ("left", "right"):
                x = box.x0 if side == "left" else box.x1
                stub = hwire(drawing, "metal2", drain.x0 + WIRE // 2 if side == "right" else drain.x1 - WIRE // 2,
                             x, drain.cy)
            else:
                x = drain.x0 + WIRE // 2
                stub = vwire(drawing, "metal2", x, drain.cy, box.y0 if side == "down" else box.y1)
        else:
            via = _gate_via(drawing, gate, gate.cx)
            stub = vwire(drawing, "metal2", via.cx, via.cy, box.y1)
        part.exits.setdefault(net, []).append(stub)
    return part


def stack_part(table: dict, name: str, exit_side: str) -> Part:
    """A stacked array in the substrate, drain on its gate, source on the body strap."""
    stack = primitive(size_of(table, name))
    if not isinstance(stack, StackedArray):
        raise LayoutError(f"{name} is not a stack in the table")
    inner = stack.draw()
    drawing, guard = ringed(inner, stack.device)
    _, drain = inner.pins["D"]
    _, gate = inner.pins["G"]
    _, source = inner.pins["S"]
    _, body = inner.pins["B"]
    ring = Ring(*_metal_ring(guard.outer, stack.device.thick_oxide))
    role = ROLES[name]
    if role.source != "vss" or role.gate != role.drain:
        raise LayoutError(f"{name}: the substrate stacks are diode loads to vss")
    _fill(drawing, "metal1", source, body, source.x0, source.x1)
    drawing.paint("metal1", Rect(drain.x0, drain.y0, drain.x1, gate.y1), Rect(drain.x0, gate.y0, gate.x1, gate.y1))
    box = ring.outside.grown(rules.M1_SPACE)
    via = _gate_via(drawing, gate, gate.x0 + WIRE // 2)
    end = box.y1 if exit_side == "up" else box.y0
    stub = vwire(drawing, "metal2", via.cx, via.cy, end)
    return Part(name, drawing, {role.drain: [stub]}, ring.sides())


def _pocket_rings(pocket: Pocket, geometry, workdir: Path) -> tuple[list[Ring], Ring, Ring]:
    """Metal 1 of each well's p+ ring, of the n+ ring on the deep n-well, and of the outer p+ ring."""
    from ..pocket import HV_PTAP_TO_NWELL, NWELL_BEYOND_DNWELL, PTAP_TO_NWELL, RING_WIDTH

    thick = pocket.thick_oxide
    wells = []
    for well, (dx, dy) in zip(pocket.wells, geometry.offsets):
        _, guard = ringed(well.primitive.draw(workdir), well.primitive.device)
        wells.append(Ring(*_metal_ring(guard.outer, thick)).moved(dx, dy))
    tap = tap_width(thick)
    nwell_outer = geometry.dnwell.grown(NWELL_BEYOND_DNWELL)
    deep = Ring(*_metal_ring(nwell_outer.grown(-(RING_WIDTH - tap) // 2), thick))
    spacing = HV_PTAP_TO_NWELL if thick else PTAP_TO_NWELL
    outer = Ring(*_metal_ring(nwell_outer.grown(spacing + tap), thick))
    return wells, deep, outer


def pocket_part(table: dict, name: str, workdir: Path, well_exits: dict[str, str], deep_exit: str) -> Part:
    """A deep n-well pocket with every device's drain on the pocket's net.

    well_exits gives the side where each well's net leaves the pocket (or "" for none), and
    deep_exit the side for the pocket's own net. A gate that is neither its source nor the
    pocket's net leaves from the top.
    """
    item = table["pockets"][name]
    devices = POCKETS[name]
    wells = []
    for device in devices:
        prim = primitive(size_of(table, device))
        wells.append(Well.create(prim, {pin: f"{device.lower()}_{pin.lower()}" for pin in prim.ports}))
    pocket = Pocket.create(wells, f"{name}_net", f"{name}_vss")
    drawing, geometry = pocket.layout(workdir)
    well_rings, deep, outer = _pocket_rings(pocket, geometry, workdir)
    box = outer.outside.grown(rules.M1_SPACE)
    part = Part(name, drawing, vss=outer.sides())
    part.wells = [("", item["net"], geometry.dnwell)] + [(device, ROLES[device].source, rect)
                                                         for device, rect in zip(devices, geometry.wells)]
    pin = {key: rect for key, (_, rect) in drawing.pins.items()}

    for device, ring in zip(devices, well_rings):
        role = ROLES[device]
        prefix = device.lower()
        drain, gate, source = pin[f"{prefix}_d"], pin[f"{prefix}_g"], pin[f"{prefix}_s"]
        body = pin[f"{prefix}_b"]
        if role.drain != item["net"]:
            raise LayoutError(f"{device}'s drain is on {role.drain}, not on the pocket's net {item['net']}")
        stack = isinstance(pocket.wells[devices.index(device)].primitive, StackedArray)

        # source on its well
        if stack:
            _fill(drawing, "metal1", source, body, source.x0, source.x1)
        else:
            _fill(drawing, "metal1", source, ring.bottom, source.x0, source.x1)

        # gate on its well, or out of the top
        if role.gate == role.source:
            _fill(drawing, "metal1", gate, ring.top, gate.x0, gate.x1)
        elif role.gate == item["net"]:
            raise LayoutError(f"{device}: a gate on the pocket's net is not drawn")
        elif role.gate not in {ROLES[other].source for other in devices}:
            via = _gate_via(drawing, gate, gate.cx)
            part.exits.setdefault(role.gate, []).append(vwire(drawing, "metal2", via.cx, via.cy, box.y1))

        # drain on the n+ ring: a device's strap runs left to it, a stack's column to the device
        # on its left
        if not stack:
            hwire(drawing, "metal2", drain.x1 - WIRE // 2, deep.left.cx, drain.cy)
            via1(drawing, deep.left.cx, drain.cy)
        well = role.source
        side = well_exits.get(device, "")
        if side == "right":
            via = via1(drawing, ring.right.cx, ring.right.cy)
            part.exits.setdefault(well, []).append(hwire(drawing, "metal2", via.cx, box.x1, via.cy))
        elif side == "up":
            via = via1(drawing, ring.top.cx, ring.top.cy)
            part.exits.setdefault(well, []).append(vwire(drawing, "metal2", via.cx, via.cy, box.y1))
        elif side == "down":
            via = via1(drawing, ring.bottom.cx, ring.bottom.cy)
            part.exits.setdefault(well, []).append(vwire(drawing, "metal2", via.cx, via.cy, box.y0))
        elif side:
            raise LayoutError(f"no exit {side!r}")

    # stage two: M4's drain to M2's drain strap, M4's gate to M2's well
    if len(devices) == 2:
        first, second = devices
        left_ring = well_rings[0]
        drain = pin[f"{second.lower()}_d"]
        strap = pin[f"{first.lower()}_d"]
        via = via1(drawing, drain.cx, strap.cy)
        hwire(drawing, "metal2", strap.x1 - WIRE // 2, via.cx, strap.cy)
        gate = pin[f"{second.lower()}_g"]
        if ROLES[second].gate != ROLES[first].source:
            raise LayoutError(f"{second}'s gate is not on {first}'s well")
        via = _gate_via(drawing, gate, gate.x0 + WIRE // 2)
        hwire(drawing, "metal2", via.cx, left_ring.right.cx, via.cy)
        via1(drawing, left_ring.right.cx, via.cy)

    if deep_exit == "left":
        y = pin[f"{devices[0].lower()}_d"].cy
        part.exits[item["net"]] = [hwire(drawing, "metal2", deep.left.cx, box.x0, y)]
    elif deep_exit == "right":
        via = via1(drawing, deep.right.cx, deep.right.cy)
        part.exits[item["net"]] = [hwire(drawing, "metal2", via.cx, box.x1, via.cy)]
    else:
        raise LayoutError(f"no exit {deep_exit!r} for the pocket's net")
    part.columns = {device: pin[f"{device.lower()}_s"] for device in devices
                    if isinstance(pocket.wells[devices.index(device)].primitive, StackedArray)}
    drawing.pins = {}
    return part


@dataclass
class Floorplan:
    parts: dict[str, Part]
    drawing: Drawing
    labels: dict[str, Rect]
    outline: Rect
    drops: dict[str, int]
    # the metal 2 that joins the parts, by net, and the capacitor sheet over them
    wires: dict[str, list[Rect]]
    sheet: CapacitorSheet


def _bridge(drawing: Drawing, first: Part, second: Part) -> None:
    """Join the vss rings of two neighbours on metal 1 across the gap between them."""
    best = None
    for a in first.vss:
        for b in second.vss:
            if a.x1 <= b.x0 or b.x1 <= a.x0:
                y0, y1 = max(a.y0, b.y0), min(a.y1, b.y1)
                if y1 - y0 >= rules.BAR:
                    left, right = (a, b) if a.x1 <= b.x0 else (b, a)
                    span = right.x0 - left.x1
                    rect = Rect(left.x0, (y0 + y1) // 2 - rules.BAR // 2, right.x1, (y0 + y1) // 2 + rules.BAR // 2)
                    if best is None or span < best[0]:
                        best = (span, rect)
            else:
                x0, x1 = max(a.x0, b.x0), min(a.x1, b.x1)
                if x1 - x0 >= rules.BAR:
                    low, high = (a, b) if a.y1 <= b.y0 else (b, a)
                    span = high.y0 - low.y1
                    rect = Rect((x0 + x1) // 2 - rules.BAR // 2, low.y0, (x0 + x1) // 2 + rules.BAR // 2, high.y1)
                    if best is None or span < best[0]:
                        best = (span, rect)
    if best is None:
        raise LayoutError(f"no straight metal 1 bridge between the rings of {first.name} and {second.name}")
    drawing.paint("metal1", best[1])


def floorplan(table: dict, workdir: Path) -> Floorplan:
    check_pockets(table)
    workdir = Path(workdir)
    parts = {
        "M3": device_part(table, "M3", workdir, {"D": "down"}),
        "M11": device_part(table, "M11", workdir, {"D": "left", "G": "up"}),
        "M13": device_part(table, "M13", workdir, {"D": "right", "G": "up"}),
        "M1": stack_part(table, "M1", "down"),
        "M14": stack_part(table, "M14", "up"),
        "dnw_m15": pocket_part(table, "dnw_m15", workdir, {"M15": "right"}, "left").turned(),
        "dnw_m12": pocket_part(table, "dnw_m12", workdir, {"M12": "right"}, "left"),
        "dnw_stage2": pocket_part(table, "dnw_stage2", workdir, {"M2": "up", "M4": "down"}, "right"),
    }
    top = Drawing()
    labels: dict[str, Rect] = {}

    # stage two along the bottom, above the vref trunk
    bottom = WIRE + rules.M1_SPACE
    m3 = parts["M3"] = parts["M3"].placed(EDGE, bottom)
    stage2 = parts["dnw_stage2"] = parts["dnw_stage2"].placed(m3.box.x1 + GAP, bottom)
    vp_y = stage2.box.y1 + rules.M1_SPACE + WIRE // 2
    m1 = parts["M1"] = parts["M1"].placed(stage2.box.x0, vp_y + WIRE // 2 + rules.M1_SPACE)
    m14 = parts["M14"] = parts["M14"].placed(stage2.box.x0, m1.box.y1 + GAP)
    vo_y = max(m3.box.y1, m14.box.y1) + rules.M1_SPACE + WIRE // 2

    # stage one along the top
    band = vo_y + WIRE // 2 + rules.M1_SPACE
    m15 = parts["dnw_m15"] = parts["dnw_m15"].placed(EDGE, band)
    m12 = parts["dnw_m12"] = parts["dnw_m12"].placed(m15.box.x1 + POCKET_GAP, band)
    vx_exit = m12.exit("vx")
    m11 = parts["M11"]
    m11 = parts["M11"] = m11.placed(m12.box.x1 + GAP, vx_exit.cy - (m11.exits["vx"][0].cy - m11.box.y0))
    m13 = parts["M13"] = parts["M13"].placed(m11.box.x1 + GAP, band)
    vo_x = max(stage2.box.x1, m13.box.x1) + rules.M1_SPACE + WIRE // 2

    for part in parts.values():
        top.add(part.drawing)
    wires: dict[str, list[Rect]] = {}

    def routed(net: str, start: int) -> None:
        wires.setdefault(net, []).extend(rect for layer, rect in top.shapes[start:] if layer == "metal2")

    # vref: trunk under stage two
    start = len(top.shapes)
    vref_y = WIRE // 2
    stubs = [m3.exit("vref"), stage2.exit("vref")]
    for stub in stubs:
        vwire(top, "metal2", stub.cx, stub.y0, vref_y)
    labels["vref"] = hwire(top, "metal2", stubs[0].cx, vo_x, vref_y)
    routed("vref", start)

    # vp: between stage two and M1
    start = len(top.shapes)
    stubs = [stage2.exit("vp"), m1.exit("vp")]
    for stub in stubs:
        vwire(top, "metal2", stub.cx, stub.y1 if stub.y1 < vp_y else stub.y0, vp_y)
    labels["vp"] = hwire(top, "metal2", min(stub.cx for stub in stubs), max(stub.cx for stub in stubs), vp_y)
    routed("vp", start)

    # vo: the trunk up the right side, a branch under stage one
    start = len(top.shapes)
    exit_vo = stage2.exit("vo")
    hwire(top, "metal2", exit_vo.x0, vo_x, exit_vo.cy)
    stub = m15.exit("vo")
    vwire(top, "metal2", stub.cx, stub.y0, vo_y)
    hwire(top, "metal2", stub.cx, vo_x, vo_y)
    stub = m14.exit("vo")
    vwire(top, "metal2", stub.cx, stub.y0, vo_y)
    stub = m13.exit("vo")
    hwire(top, "metal2", stub.x0, vo_x, stub.cy)
    stub = m12.exit("vo")
    vo_top = max(m12.box.y1, m13.box.y1, m11.box.y1) + GAP
    vwire(top, "metal2", stub.cx, stub.y0, vo_top)
    hwire(top, "metal2", stub.cx, vo_x, vo_top)
    labels["vo"] = vwire(top, "metal2", vo_x, exit_vo.cy, vo_top)
    routed("vo", start)

    # vx: M12's well to M11's drain, M11's gate to M13's gate above them
    start = len(top.shapes)
    first, second = m12.exit("vx"), m11.exits["vx"][0]
    hwire(top, "metal2", first.x0, second.x1, first.cy)
    vx_y = max(m11.box.y1, m13.box.y1) + rules.M1_SPACE + WIRE // 2
    stubs = [m11.exits["vx"][-1], m13.exit("vx")]
    for stub in stubs:
        vwire(top, "metal2", stub.cx, stub.y0, vx_y)
    labels["vx"] = hwire(top, "metal2", stubs[0].cx, stubs[1].cx, vx_y)
    routed("vx", start)

    # vdd: along the top edge, down between the stage-one pockets
    start = len(top.shapes)
    vdd_y = max(m15.box.y1, vo_top + WIRE) + rules.M1_SPACE + WIRE // 2
    first, second = m15.exit("vdd"), m12.exit("vdd")
    channel = (m15.box.x1 + m12.box.x0) // 2
    vwire(top, "metal2", first.cx, first.y0, vdd_y)
    hwire(top, "metal2", second.x1, channel, second.cy)
    vwire(top, "metal2", channel, second.cy, vdd_y)
    labels["vdd"] = hwire(top, "metal2", first.cx, channel, vdd_y)
    routed("vdd", start)

    # vss: every ring joined to its neighbours
    for first, second in BRIDGES:
        _bridge(top, parts[first], parts[second])
    ring = m3.vss[2]
    via = via1(top, ring.cx, ring.cy)
    labels["vss"] = Rect(0, via.cy - WIRE // 2, via.x1 + rules.METAL_AROUND_VIA1, via.cy - WIRE // 2 + WIRE)
    top.paint("metal2", labels["vss"])

    # capacitors over everything, their landings onto the vo trunk and M4's source column
    sheet = CapacitorSheet.from_sizing(table["capacitors"], columns=SHEET_COLUMNS, rows=SHEET_ROWS,
                                       order=capacitor_order(table))
    plates = sheet.draw()
    _, landing = plates.pins["vo"]
    wires["vo"].append(hwire(top, "metal2", landing.cx, vo_x, landing.cy))
    _, landing = plates.pins["vref"]
    column = stage2.columns["M4"]
    if not column.y0 + WIRE // 2 <= landing.cy <= column.y1 - WIRE // 2 or landing.x1 >= column.x0:
        raise LayoutError(f"the CR landing at {landing} cannot reach M4's source column at {column}")
    via = via1(top, column.cx, landing.cy)
    wires["vref"].append(hwire(top, "metal2", landing.cx, via.cx, landing.cy))
    drops = _drop_to_sheet(top, parts, sheet.via2_sites())

    # vdd up to the top edge, where the sheet ends
    trunk = labels["vdd"]
    stub = Rect(trunk.x0, trunk.y0, trunk.x0 + WIRE, sheet.extent.y1)
    top.paint("metal2", stub)
    wires["vdd"].append(stub)
    labels["vdd"] = Rect(stub.x0, stub.y1 - WIRE, stub.x1, stub.y1)
    top.add(plates)
    top.pins = {}

    number_instances(top)
    outline = top.bbox()
    return Floorplan(parts, top, labels, outline, drops, wires, sheet)


def capacitor_order(table: dict) -> tuple[str | None, ...]:
    """CR from the lower left along the bottom row over stage two, the free slot after it, CO
    along the top row over stage one."""
    counts = {net: table["capacitors"][name]["count"] for name, net in SIZING_NETS.items()}
    if counts["vref"] >= SHEET_COLUMNS or counts["vo"] > SHEET_COLUMNS:
        raise LayoutError(f"{counts['vref']} units of CR and {counts['vo']} of CO do not fit rows of "
                          f"{SHEET_COLUMNS} with a free slot at the end of CR's row")
    bottom = ["vref"] * counts["vref"] + [None] * (SHEET_COLUMNS - counts["vref"])
    top = ["vo"] * counts["vo"] + [None] * (SHEET_COLUMNS - counts["vo"])
    return tuple(bottom + top)


def _drop_to_sheet(drawing: Drawing, parts: dict[str, Part], sites: list[Rect]) -> dict[str, int]:
    """Via stacks from the vss rings up to the capacitors' metal 3 sheet where a ring crosses a
    gap between units, clear of every metal 2 wire; every part gets at least one."""
    pad = VIA2 + 2 * M2_AROUND_VIA2
    wires = [rect.grown(rules.M1_SPACE) for layer, rect in drawing.shapes if layer == "metal2"]
    found = {}
    for name, part in parts.items():
        count = 0
        for side in part.vss:
            for site in sites:
                x0, x1 = max(side.x0, site.x0), min(side.x1, site.x1)
                y0, y1 = max(side.y0, site.y0), min(side.y1, site.y1)
                if x1 - x0 < VIA2 or y1 - y0 < VIA2:
                    continue
                for centre in _spots(x0, x1, y0, y1, side):
                    metal = Rect.centred(*centre, pad, pad)
                    if any(_overlap(metal, wire) for wire in wires):
                        continue
                    via1(drawing, *centre)
                    via2(drawing, *centre)
                    wires.append(metal.grown(rules.M1_SPACE + DROP_PITCH))
                    count += 1
        found[name] = count

    # each group of rings joined by bridges reaches the sheet somewhere
    group = {name: name for name in parts}
    def root(name):
        while group[name] != name:
            name = group[name]
        return name
    for first, second in BRIDGES:
        group[root(first)] = root(second)
    for name in parts:
        if not any(found[other] for other in parts if root(other) == root(name)):
            raise LayoutError(f"the vss rings joined to {name} cross no gap of the capacitor sheet clear of metal 2")
    return found


def _spots(x0: int, x1: int, y0: int, y1: int, side: Rect) -> list[tuple[int, int]]:
    """Centres on the grid along the piece of a ring side that lies in a site."""
    snap = lambda value: value // 10 * 10
    if side.width >= side.height:
        y = snap(side.cy)
        return [(snap(x), y) for x in range(x0 + VIA2, x1 - VIA2 + 1, DROP_PITCH)] or [(snap((x0 + x1) // 2), y)]
    x = snap(side.cx)
    return [(x, snap(y)) for y in range(y0 + VIA2, y1 - VIA2 + 1, DROP_PITCH)] or [(x, snap((y0 + y1) // 2))]


def _overlap(first: Rect, second: Rect) -> bool:
    return first.x0 < second.x1 and second.x0 < first.x1 and first.y0 < second.y1 and second.y0 < first.y1


def write(table: dict, builddir: Path, wells_netlist: Path | None = None) -> Path:
    """The cell under builddir/mag, its measured wells in builddir/wells.json, and the benches'
    well-junction netlist written from those measurements where wells_netlist is given."""
    from . import generate
    from .junction_check import measure_wells, write_wells

    builddir = Path(builddir)
    plan = floorplan(table, builddir / "probes")
    script = MagicScript(CELL)
    plan.drawing.write(script, [])
    for index, net in enumerate(PORTS, start=1):
        script.label(net, "metal2", plan.labels[net], port=index)
    run_magic(script.text(), builddir / "mag", CELL)
    mag = builddir / "mag" / f"{CELL}.mag"

    pockets = {name: plan.parts[name].well_map() for name in POCKETS}
    measured = measure_wells(mag, pockets)
    write_wells(builddir / "wells.json", measured, str(mag))
    if wells_netlist is not None:
        Path(wells_netlist).write_text(generate.wells_netlist(
            {"variant": table["variant"], "pockets": measured}, generate.MEASURED))
    return mag


def declared_markers(table: dict):
    """The rings and dummies that the table's devices and pockets ask for, counted from the table."""
    from ..markers import Declared

    # every device in a p+ ring of its own, in the substrate or in its well; every pocket in an
    # n+ ring on its deep n-well and an outer p+ ring
    pockets = len(table["pockets"])
    rings = {"p": len(table["devices"]) + pockets, "n": pockets}
    dummies = sum(junction["dummy"] for entry in table["devices"].values() for junction in entry["junctions"])
    return Declared(rings, dummies)


def check_markers(table: dict, mag: Path) -> int:
    from ..markers import MarkerError, check_declared

    try:
        result = check_declared(mag, declared_markers(table), [Path(mag).parent])
    except MarkerError as error:
        print(f"{CELL}: cannot check, {error}")
        return 1
    print(result.summary())
    for problem in result.problems:
        print(f"  {problem}")
    return 0 if result.passed else 1


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="Write the reference's layout from its sizing table.")
    parser.add_argument("--table", type=Path, default=TABLE)
    parser.add_argument("--out", type=Path, default=Path("build/vref"))
    parser.add_argument("--wells", type=Path, help="write the benches' well-junction netlist here")
    parser.add_argument("--check-markers", action="store_true", help="check the markers of the built cell")
    arguments = parser.parse_args(argv)
    try:
        table = json.loads(arguments.table.read_text())
        if arguments.check_markers:
            return check_markers(table, arguments.out / "mag" / f"{CELL}.mag")
        path = write(table, arguments.out, arguments.wells)
    except (LayoutError, OSError, RuntimeError) as error:
        print(f"layout: {error}", file=sys.stderr)
        return 1
    print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())

