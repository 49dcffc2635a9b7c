from __future__ import annotations

import argparse
import json
import sys
from dataclasses import dataclass, field
from pathlib import Path

from .. import rules
from ..drawing import Drawing
from ..geometry import GRID_NM, Rect, bounding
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

# the pockets as this floorplan draws them in each variant; the table must list the same devices
# in each, and every other device is drawn in the substrate
POCKETS = {
    "C": {"dnw_m15": ("M15",), "dnw_m12": ("M12",), "dnw_stage2": ("M2", "M4")},
    "D": {"dnw_m15": ("M15",), "dnw_m12": ("M12",), "dnw_stage2": ("M2",)},
}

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
# Magic draws the implants of a 5 V tap this far past the tap, outside a part's drawn box
IMPLANT = 275
SHEET_COLUMNS = 4
SHEET_ROWS = 2
DROP_PITCH = 5000
STAGE_ONE_BRIDGES = (("M3", "dnw_m15"), ("dnw_m15", "dnw_m12"), ("dnw_m12", "M11"), ("M11", "M13"))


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
    # metal 1 inside the part that a wire from outside may land on with a via 1, by net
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


def plan_of(table: dict) -> tuple[dict[str, tuple[str, ...]], tuple[str, ...]]:
    """The pockets that the floorplan draws for the table's variant, and the devices in the substrate."""
    variant = table.get("variant")
    if variant not in POCKETS:
        raise LayoutError(f"the floorplan draws variants {', '.join(POCKETS)}, not variant {variant!r}")
    plan = POCKETS[variant]
    substrate = tuple(name for name in ROLES if not any(name in devices for devices in plan.values()))
    return plan, substrate


def check_pockets(table: dict, plan: dict[str, tuple[str, ...]] | None = None,
                  substrate: tuple[str, ...] | None = None) -> dict[str, tuple[str, ...]]:
    """Refuse a floorplan that puts a device into a pocket that the table does not list it in.

    A device in the wrong well shows only as a body-pin error in LVS, or, where the schematic
    follows the layout, as a forward-biased source junction, so it is caught here. The plan
    is the variant's own unless given; the pockets are returned.
    """
    if plan is None or substrate is None:
        own_plan, own_substrate = plan_of(table)
        plan = own_plan if plan is None else plan
        substrate = own_substrate if substrate is None else substrate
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
    return plan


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


def _drawn_stack(table: dict, name: str):
    """The table's stacked array drawn in its guard ring, with the ring's metal sides."""
    stack = primitive(size_of(table, name))
    if not isinstance(stack, StackedArray):
        raise LayoutError(f"{name} is not a stack in the table")
    inner = stack.draw()
    drawing, guard = ringed(inner, stack.device)
    return stack, inner, drawing, Ring(*_metal_ring(guard.outer, stack.device.thick_oxide))


def stack_part(table: dict, name: str, exit_side: str) -> Part:
    """A stacked array in the substrate, drain on its gate, source on the body strap."""
    stack, inner, drawing, ring = _drawn_stack(table, name)
    _, drain = inner.pins["D"]
    _, gate = inner.pins["G"]
    _, source = inner.pins["S"]
    _, body = inner.pins["B"]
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


def source_stack_part(table: dict, name: str) -> Part:
    """A stacked array in the substrate with drain, gate and source on three nets (M4 beside the pocket).

    The gate leaves from the top at the drain end and the source from the bottom; the drain and
    source columns are left for the floorplan to land on.
    """
    role = ROLES[name]
    if len({role.drain, role.gate, role.source, "vss"}) != 4:
        raise LayoutError(f"{name} needs its drain, gate and source on three nets other than vss")
    stack, inner, drawing, ring = _drawn_stack(table, name)
    _, drain = inner.pins["D"]
    _, gate = inner.pins["G"]
    _, source = inner.pins["S"]
    box = ring.outside.grown(rules.M1_SPACE)

    # rows above the first carry each column straight up to the top of the diffusion
    top = inner.bbox(stack.device.diff).y1
    drain = Rect(drain.x0, drain.y0, drain.x1, top)
    source = Rect(source.x0, source.y0, source.x1, top)

    via = _gate_via(drawing, gate, gate.x0 + WIRE // 2)
    up = vwire(drawing, "metal2", via.cx, via.cy, box.y1)
    via = via1(drawing, source.cx, source.y0 + WIRE // 2)
    down = vwire(drawing, "metal2", via.cx, via.cy, box.y0)
    part = Part(name, drawing, {role.gate: [up], role.source: [down]}, ring.sides())
    part.columns = {role.drain: drain, role.source: source}
    return part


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
    devices = plan_of(table)[0][name]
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
    elif deep_exit == "up":
        via = via1(drawing, deep.left.cx, deep.top.cy)
        part.exits[item["net"]] = [vwire(drawing, "metal2", via.cx, via.cy, box.y1)]
    else:
        raise LayoutError(f"no exit {deep_exit!r} for the pocket's net")
    part.columns = {ROLES[device].source: pin[f"{device.lower()}_s"] for device in devices
                    if isinstance(pocket.wells[devices.index(device)].primitive, StackedArray)}
    part.columns[item["net"]] = deep.right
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
    pockets = check_pockets(table)
    # M4 shares the stage-two pocket with M2 (variant C) or stands beside it in the substrate (D)
    beside = "M4" not in pockets["dnw_stage2"]
    workdir = Path(workdir)
    sheet = CapacitorSheet.from_sizing(table["capacitors"], columns=SHEET_COLUMNS, rows=SHEET_ROWS,
                                       order=capacitor_order(table))
    plates = sheet.draw()
    _, vo_landing = plates.pins["vo"]
    _, vref_landing = plates.pins["vref"]
    parts = {
        "M3": device_part(table, "M3", workdir, {"D": "right"}),
        "M11": device_part(table, "M11", workdir, {"D": "left", "G": "up"}),
        "M13": device_part(table, "M13", workdir, {"D": "right", "G": "up"}),
        "M1": stack_part(table, "M1", "down"),
        "M14": stack_part(table, "M14", "up"),
        # turned, so M15's well leaves by the right side and the pocket's vdd by the top
        "dnw_m15": pocket_part(table, "dnw_m15", workdir, {"M15": "up"}, "left").turned(),
        "dnw_m12": pocket_part(table, "dnw_m12", workdir, {"M12": "right"}, "left"),
    }
    turned = False
    if beside:
        parts["dnw_stage2"] = pocket_part(table, "dnw_stage2", workdir, {"M2": "up"}, "up")
        parts["M4"] = source_stack_part(table, "M4")
        bridges = (("M3", "dnw_stage2"), ("dnw_stage2", "M4"), ("M4", "M1"), ("M1", "M14")) + STAGE_ONE_BRIDGES
    else:
        pocket = pocket_part(table, "dnw_stage2", workdir, {"M2": "up", "M4": "down"}, "right")
        # a pocket too wide to lie beside M3 under the sheet is turned a quarter clockwise: M2's
        # well then leaves by the right side, M4's by the left and the pocket's net by the bottom
        across = max(part.box.width for part in (pocket, parts["M1"], parts["M14"]))
        flat = EDGE + parts["M3"].box.width + GAP + across + rules.M1_SPACE + WIRE
        turned = flat > sheet.extent.x1
        parts["dnw_stage2"] = pocket.turned() if turned else pocket
        bridges = (("M3", "dnw_stage2"), ("dnw_stage2", "M1"), ("M1", "M14")) + STAGE_ONE_BRIDGES
    top = Drawing()
    labels: dict[str, Rect] = {}

    # stage two along the bottom, M3 on the edge; M1 and M14 over the right end of its row
    bottom = WIRE + rules.M1_SPACE
    m3 = parts["M3"] = parts["M3"].placed(EDGE, IMPLANT)
    x0 = m3.box.x1 + GAP
    if turned:
        x0 = _under_landing(parts["dnw_stage2"], x0, vref_landing)
    stage2 = parts["dnw_stage2"] = parts["dnw_stage2"].placed(x0, bottom)
    row = [stage2]
    if beside:
        m4 = parts["M4"] = parts["M4"].placed(stage2.box.x1 + GAP, bottom)
        row.append(m4)
    vp_y = max(part.box.y1 for part in row) + rules.M1_SPACE + WIRE // 2
    m1 = parts["M1"] = parts["M1"].placed(row[-1].box.x0, vp_y + WIRE // 2 + rules.M1_SPACE)
    m14 = parts["M14"] = parts["M14"].placed(row[-1].box.x0, m1.box.y1 + GAP)
    stage_two = [m3, *row, m1, m14]

    # stage one along the top, on whatever of stage two lies under its span
    m15 = parts["dnw_m15"].placed(EDGE, 0)
    m12 = parts["dnw_m12"].placed(m15.box.x1 + POCKET_GAP, 0)
    m11 = parts["M11"].placed(m12.box.x1 + GAP, 0)
    m13 = parts["M13"].placed(m11.box.x1 + GAP, 0)
    end = m13.box.x1 + GAP
    floor = max(part.box.y1 for part in stage_two if part.box.x0 < end)
    vo_y = floor + rules.M1_SPACE + WIRE // 2
    band = vo_y + WIRE // 2 + rules.M1_SPACE
    m15 = parts["dnw_m15"] = m15.moved(0, band)
    m12 = parts["dnw_m12"] = m12.moved(0, band)
    vx_exit = m12.exit("vx")
    m11 = parts["M11"] = m11.moved(0, vx_exit.cy - m11.exits["vx"][0].cy)
    m13 = parts["M13"] = m13.moved(0, band)
    vo_x = max(part.box.x1 for part in (*row, m1, m14, m13)) + rules.M1_SPACE + WIRE // 2
    # stage two that rises past the floor ends the branch under stage one short of the vo trunk
    risen = [part.box.x0 for part in stage_two if part.box.y1 > floor]
    east = min(risen) - rules.M1_SPACE - WIRE // 2 if risen else vo_x
    vo_top = max(part.box.y1 for part in (m12, m11, m13, *row, m1, m14)) + GAP

    for part in parts.values():
        top.add(part.drawing)
    wires: dict[str, list[Rect]] = {}

    def routed(net: str, start: int) -> None:
        wires.setdefault(net, []).extend(rect for layer, rect in top.shapes[start:] if layer == "metal2")

    # vref: from M3 down the gap beside it to the bottom edge, and on to M4
    start = len(top.shapes)
    gap_x = m3.box.x1 + rules.M1_SPACE + WIRE // 2
    own = m3.exit("vref")
    hwire(top, "metal2", own.cx, gap_x, own.cy)
    far = row[-1].exit("vref")
    if _side(row[-1], far) == "left":
        hwire(top, "metal2", gap_x, far.cx, far.cy)
        labels["vref"] = vwire(top, "metal2", gap_x, WIRE // 2, max(own.cy, far.cy))
    else:
        vwire(top, "metal2", gap_x, own.cy, WIRE // 2)
        vwire(top, "metal2", far.cx, far.y0, WIRE // 2)
        labels["vref"] = hwire(top, "metal2", gap_x, far.cx, WIRE // 2)
    routed("vref", start)

    # vp: between stage two and M1
    start = len(top.shapes)
    reach = [_to_level(top, part, part.exit("vp"), vp_y) for part in (stage2, m1, *row[1:])]
    labels["vp"] = hwire(top, "metal2", min(reach), max(reach), vp_y)
    routed("vp", start)

    # vo: a branch under stage one, a trunk up the right side, a return over stage one
    start = len(top.shapes)
    taps = [vo_landing.cy]
    branch = []
    stub = m15.exit("vo")
    channel = m15.box.x1 + rules.M1_SPACE + WIRE // 2
    hwire(top, "metal2", stub.cx, channel, stub.cy)
    vwire(top, "metal2", channel, stub.cy, vo_y)
    branch.append(channel)
    stub = stage2.exit("vo")
    side = _side(stage2, stub)
    if side == "top":
        vwire(top, "metal2", stub.cx, stub.y0, vo_y)
        branch.append(stub.cx)
        if beside:
            # M4's drain across the gap onto the pocket's ring
            _drain_to_ring(top, m4.columns["vo"], stage2.columns["vo"], vref_landing.cy)
    elif side == "bottom":
        vwire(top, "metal2", stub.cx, stub.y0, WIRE // 2)
        hwire(top, "metal2", stub.cx, vo_x, WIRE // 2)
        taps.append(WIRE // 2)
    else:
        hwire(top, "metal2", stub.x0, vo_x, stub.cy)
        taps.append(stub.cy)
    stub = m14.exit("vo")
    if m14.box.y1 <= floor:
        vwire(top, "metal2", stub.cx, stub.y0, vo_y)
        branch.append(stub.cx)
    else:
        vwire(top, "metal2", stub.cx, stub.y0, vo_top)
    hwire(top, "metal2", min(branch), east, vo_y)
    if east != vo_x:
        vwire(top, "metal2", east, vo_y, vo_top)
    else:
        taps.append(vo_y)
    stub = m13.exit("vo")
    hwire(top, "metal2", stub.x0, east, stub.cy)
    stub = m12.exit("vo")
    vwire(top, "metal2", stub.cx, stub.y0, vo_top)
    hwire(top, "metal2", stub.cx, vo_x, vo_top)
    labels["vo"] = vwire(top, "metal2", vo_x, min(taps), vo_top)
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

    # vdd: along the top edge over the M15 pocket, whose top carries only its own vdd stub, and
    # down between the stage-one pockets
    start = len(top.shapes)
    vdd_y = max(sheet.extent.y1, m15.box.y1, vo_top + WIRE + rules.M1_SPACE + WIRE // 2) - WIRE // 2
    first, second = m15.exit("vdd"), m12.exit("vdd")
    channel = m12.box.x0 - rules.M1_SPACE - WIRE // 2
    vwire(top, "metal2", first.cx, first.y0, vdd_y)
    hwire(top, "metal2", second.x1, channel, second.cy)
    vwire(top, "metal2", channel, second.cy, vdd_y)
    labels["vdd"] = hwire(top, "metal2", first.cx, channel, vdd_y)
    routed("vdd", start)

    # vss: every ring joined to its neighbours
    for first, second in bridges:
        _bridge(top, parts[first], parts[second])
    ring = m3.vss[2]
    via = via1(top, ring.cx, ring.cy)
    labels["vss"] = Rect(0, via.cy - WIRE // 2, via.x1 + rules.METAL_AROUND_VIA1, via.cy - WIRE // 2 + WIRE)
    top.paint("metal2", labels["vss"])

    # capacitors over everything, their landings onto the vo trunk and M4's source column; where
    # the turned pocket lies across the CO landing's way to the trunk, it drops onto the pocket's
    # n+ ring instead
    ends = sorted((vo_landing.cx, vo_x))
    route = Rect(ends[0] - WIRE // 2, vo_landing.cy - WIRE // 2, ends[1] + WIRE // 2, vo_landing.cy + WIRE // 2)
    if turned and _crossed(top, [route], wires["vo"] + [vo_landing]):
        wires["vo"] += _landing_to_column(top, vo_landing, stage2.columns["vo"], wires["vo"],
                                          "the CO landing's route to the pocket's ring")
    else:
        _refuse_crossing(top, [route], wires["vo"] + [vo_landing], "the CO landing's route to the vo trunk")
        wires["vo"].append(hwire(top, "metal2", vo_landing.cx, vo_x, vo_landing.cy))
    landing = vref_landing
    if beside:
        wires["vref"] += _landing_to_spine(top, landing, m4.columns["vref"], m4.exit("vref"), wires["vref"])
    elif turned:
        wires["vref"] += _landing_to_column(top, landing, stage2.columns["vref"], wires["vref"],
                                            "the CR landing's route to M4's source column")
    else:
        column = stage2.columns["vref"]
        if not column.y0 + WIRE // 2 <= landing.cy <= column.y1 - WIRE // 2 or landing.x1 >= column.x0:
            raise LayoutError(f"the CR landing at {landing} cannot reach M4's source column at {column}")
        via = via1(top, column.cx, landing.cy)
        wires["vref"].append(hwire(top, "metal2", landing.cx, via.cx, landing.cy))
    drops = _drop_to_sheet(top, parts, sheet.via2_sites(), bridges)
    top.add(plates)
    top.pins = {}

    number_instances(top)
    outline = bounding([top.bbox()] + [part.box.grown(IMPLANT) for part in parts.values()])
    return Floorplan(parts, top, labels, outline, drops, wires, sheet)


def _side(part: Part, stub: Rect) -> str:
    """The edge of the part's box that an exit stub runs out to."""
    box = part.box
    for side, touches in (("top", stub.y1 == box.y1), ("bottom", stub.y0 == box.y0),
                          ("right", stub.x1 == box.x1), ("left", stub.x0 == box.x0)):
        if touches:
            return side
    raise LayoutError(f"{part.name}'s exit at {stub} does not reach the edge of its box")


def _to_level(drawing: Drawing, part: Part, stub: Rect, y: int) -> int:
    """Metal 2 from an exit stub to a horizontal track at y; a stub that leaves by a side is
    taken round the part's edge. Returns the x where it meets the track."""
    side = _side(part, stub)
    if side in ("top", "bottom"):
        vwire(drawing, "metal2", stub.cx, stub.y0 if side == "bottom" else stub.y1, y)
        return stub.cx
    x = (part.box.x1 + rules.M1_SPACE + WIRE // 2 if side == "right"
         else part.box.x0 - rules.M1_SPACE - WIRE // 2)
    hwire(drawing, "metal2", stub.cx, x, stub.cy)
    vwire(drawing, "metal2", x, stub.cy, y)
    return x


def _under_landing(pocket: Part, x0: int, landing: Rect) -> int:
    """The least x of the turned pocket's box, from x0 on, that puts M4's source column under the
    CR landing."""
    column = pocket.columns["vref"]
    offset = pocket.box.x0
    least = landing.cx + WIRE // 2 - (column.x1 - offset)
    most = landing.cx - WIRE // 2 - (column.x0 - offset)
    if max(x0, least) > most:
        raise LayoutError(f"the CR landing at x = {landing.cx / 1000:g} um lies past M4's source column "
                          f"with the pocket at x = {x0 / 1000:g} um")
    return max(x0, least)


def _landing_to_column(drawing: Drawing, landing: Rect, column: Rect, own: list[Rect], what: str) -> list[Rect]:
    """A landing straight down or up to a metal 1 column that the turned pocket lays across it."""
    if not column.x0 + WIRE // 2 <= landing.cx <= column.x1 - WIRE // 2:
        raise LayoutError(f"{what}: the landing at {landing} does not lie over the column at {column}")
    y = column.cy // GRID_NM * GRID_NM
    route = [Rect(landing.cx - WIRE // 2, min(y, landing.cy) - WIRE // 2,
                  landing.cx - WIRE // 2 + WIRE, max(y, landing.cy) + WIRE // 2)]
    _refuse_crossing(drawing, route, own + [landing], what)
    drawing.paint("metal2", *route)
    via1(drawing, landing.cx, y)
    return route


def _drain_to_ring(drawing: Drawing, drain: Rect, ring: Rect, avoid_y: int) -> None:
    """M4's drain column joined on metal 2 to the side of the pocket's n+ ring on vo that faces it.

    The wire runs at the lowest height that both span, or at the highest where the CR landing's
    route at avoid_y would pass too close.
    """
    low = max(drain.y0, ring.y0) + WIRE // 2
    high = min(drain.y1, ring.y1) - WIRE // 2
    if high < low:
        raise LayoutError(f"M4's drain column at {drain} does not face the pocket's ring at {ring}")
    pitch = WIRE + rules.M1_SPACE
    y = next((y for y in (low, high) if abs(y - avoid_y) >= pitch), None)
    if y is None:
        raise LayoutError(f"M4's drain column at {drain} has no height clear of the CR landing at {avoid_y}")
    first, second = via1(drawing, drain.cx, y), via1(drawing, ring.cx, y)
    hwire(drawing, "metal2", first.cx, second.cx, y)


def _landing_to_spine(drawing: Drawing, landing: Rect, column: Rect, spine: Rect,
                      vref: list[Rect]) -> list[Rect]:
    """The CR landing across to M4's source column, then down the column to the source's via."""
    x0 = column.cx - WIRE // 2
    y0 = landing.cy - WIRE // 2
    route = [Rect(min(landing.x0, x0), y0, max(landing.x1, x0 + WIRE), y0 + WIRE),
             Rect(x0, min(spine.y1 - WIRE, y0), x0 + WIRE, max(spine.y1, y0 + WIRE))]
    _refuse_crossing(drawing, route, vref + [spine, landing], "the CR landing's route to M4's source column")
    drawing.paint("metal2", *route)
    return route


def _crossed(drawing: Drawing, route: list[Rect], own: list[Rect]) -> Rect | None:
    """The first metal 2 of another net that a route would come within met2.2 of, or None.

    Metal 2 that touches own, directly or through other metal 2, is on the route's net.
    """
    others = [rect for layer, rect in drawing.shapes if layer == "metal2"]
    pending = list(own)
    while pending:
        joined = pending.pop()
        pending += [rect for rect in others if _touch(rect, joined)]
        others = [rect for rect in others if not _touch(rect, joined)]
    return next((rect for rect in others
                 if any(_overlap(rect, piece.grown(rules.M1_SPACE)) for piece in route)), None)


def _refuse_crossing(drawing: Drawing, route: list[Rect], own: list[Rect], what: str) -> None:
    """Refuse a metal 2 route that would come within met2.2 of metal 2 of another net.

    The landings of the capacitor sheet fall where its free slot is, and their routes cross the
    parts there, so a short would otherwise show only in LVS.
    """
    crossed = _crossed(drawing, route, own)
    if crossed is not None:
        raise LayoutError(f"{what} passes metal 2 of another net at {crossed}")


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


def _drop_to_sheet(drawing: Drawing, parts: dict[str, Part], sites: list[Rect],
                   bridges: tuple[tuple[str, str], ...]) -> dict[str, int]:
    """Via stacks from the vss rings up to the capacitors' metal 3 sheet where a ring crosses a
    gap between units, clear of every metal 2 wire; every part gets at least one.

    The via 1 pad is wider than a ring, so a spot whose pad would come within met1.2 of other
    metal 1 without touching it (a body strap run out across the ring) is passed over."""
    pad = VIA2 + 2 * M2_AROUND_VIA2
    wires = [rect.grown(rules.M1_SPACE) for layer, rect in drawing.shapes if layer == "metal2"]
    metal1 = [rect for layer, rect in drawing.shapes if layer == "metal1"]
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
                    landing = Rect.centred(*centre, WIRE, WIRE)
                    if any(0 < _distance(landing, rect) < rules.M1_SPACE for rect in metal1):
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
    for first, second in bridges:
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


def _distance(first: Rect, second: Rect) -> float:
    dx = max(0, first.x0 - second.x1, second.x0 - first.x1)
    dy = max(0, first.y0 - second.y1, second.y0 - first.y1)
    return (dx * dx + dy * dy) ** 0.5


def _touch(first: Rect, second: Rect) -> bool:
    return first.x0 <= second.x1 and second.x0 <= first.x1 and first.y0 <= second.y1 and second.y0 <= first.y1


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

    pockets = {name: plan.parts[name].well_map() for name in plan_of(table)[0]}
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

