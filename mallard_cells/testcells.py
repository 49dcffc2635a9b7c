from __future__ import annotations

import tomllib
from dataclasses import dataclass
from pathlib import Path

from .device import Device
from .drawing import Drawing
from .geometry import Rect
from .kit import ParameterError
from .magic import MagicScript, run_magic
from .pairs import MatchedPair, RatioedMirror, RowPrimitive
from .pocket import DNWELL_SPACE, Pocket, Well, number_instances
from .ring import SubstrateTap, out_of_reach, ring_for, ringed
from .rules import LATCHUP_TAP_DISTANCE
from .schematic import netlist, primitive_schematic, testcell_schematic
from .stack import StackedArray

PORTS = ["D", "G", "S", "B"]
TAP_DISTANCE = 1000
SUBSTRATE = "SUB"
PRIMITIVE_KEYS = {"primitive", "device", "w", "l", "nf", "series", "columns", "fingers", "ratio", "order", "nets"}
KNOWN_KEYS = PRIMITIVE_KEYS | {"name", "guard_ring", "substrate_tap", "kit"}
POCKET_KEYS = {"name", "primitive", "pocket", "kit"}
WELL_KEYS = PRIMITIVE_KEYS | {"well_width", "well_height"}
PAIRS = {"interdigitated_pair": "interdigitated", "common_centroid_pair": "common_centroid"}
Primitive = Device | StackedArray | RowPrimitive


def _primitive(name: str, entry: dict, kit: str) -> Primitive:
    kind = entry.get("primitive")
    try:
        if kind == "device":
            return Device.create(entry["device"], entry["w"], entry["l"], entry.get("nf", 1), kit=kit)
        if kind == "stacked_array":
            return StackedArray.create(entry["device"], entry["w"], entry["l"], entry["series"],
                                       entry.get("columns", 1), kit=kit)
        if kind in PAIRS:
            return MatchedPair.create(PAIRS[kind], entry["device"], entry["w"], entry["l"],
                                      entry["fingers"], entry.get("nets"), kit=kit)
        if kind == "ratioed_mirror":
            return RatioedMirror.create(entry["order"], entry["device"], entry["w"], entry["l"],
                                        entry["ratio"], entry.get("nets"), kit=kit)
        raise ParameterError(f"unknown primitive {kind!r}")
    except KeyError as missing:
        raise ParameterError(f"test cell {name}: missing parameter {missing}") from None


def _pockets(name: str, entry: dict, kit: str) -> tuple[Pocket, ...]:
    unknown = set(entry) - POCKET_KEYS
    if unknown:
        raise ParameterError(f"test cell {name}: unknown keys {sorted(unknown)} for a pocket; "
                             f"its devices are given in [[cell.pocket.well]]")
    tables = entry.get("pocket")
    if not isinstance(tables, list) or not tables or not all(isinstance(table, dict) for table in tables):
        raise ParameterError(f"test cell {name}: a pocket test cell needs one or more [[cell.pocket]] tables")
    for table in tables:
        unknown = set(table) - {"well"}
        if unknown:
            raise ParameterError(f"test cell {name}: unknown keys {sorted(unknown)} in [[cell.pocket]]")
        wells = table.get("well")
        if not isinstance(wells, list) or not wells or not all(isinstance(well, dict) for well in wells):
            raise ParameterError(f"test cell {name}: every [[cell.pocket]] needs one or more "
                                 f"[[cell.pocket.well]] tables")

    # one well or one pocket keeps the plain port names
    count = sum(len(table["well"]) for table in tables)
    pockets, index = [], 0
    for number, table in enumerate(tables, start=1):
        wells = []
        for well in table["well"]:
            unknown = set(well) - WELL_KEYS
            if unknown:
                raise ParameterError(f"test cell {name}: unknown keys {sorted(unknown)} in [[cell.pocket.well]]")
            index += 1
            suffix = str(index) if count > 1 else ""
            primitive = _primitive(name, well, kit)
            nets = {pin: f"{pin}{suffix}" for pin in primitive.ports}
            try:
                wells.append(Well.create(primitive, nets, well.get("well_width"), well.get("well_height")))
            except ParameterError as error:
                raise ParameterError(f"test cell {name}: {error}") from None
        net = f"DNW{number}" if len(tables) > 1 else "DNW"
        try:
            pockets.append(Pocket.create(wells, net, SUBSTRATE, kit=kit))
        except ParameterError as error:
            raise ParameterError(f"test cell {name}: {error}") from None
    return tuple(pockets)


@dataclass(frozen=True)
class TestCell:
    __test__ = False

    name: str
    primitive: Primitive | None
    guard_ring: bool
    substrate_tap: bool
    pockets: tuple[Pocket, ...] = ()

    @staticmethod
    def from_entry(entry: dict) -> TestCell:
        name = entry.get("name")
        if entry.get("primitive") == "pocket":
            if not isinstance(name, str) or not name.isidentifier():
                raise ParameterError(f"test cell name {name!r} is not a plain identifier")
            return TestCell(name, None, True, False, _pockets(name, entry, entry.get("kit", "sky130")))
        unknown = set(entry) - KNOWN_KEYS
        if unknown:
            raise ParameterError(f"test cell {entry.get('name')!r}: unknown keys {sorted(unknown)}")
        if not isinstance(name, str) or not name.isidentifier():
            raise ParameterError(f"test cell name {name!r} is not a plain identifier")
        kit = entry.get("kit", "sky130")
        primitive = _primitive(name, entry, kit)
        guard_ring = entry.get("guard_ring", True)
        substrate_tap = entry.get("substrate_tap", False)
        if not isinstance(guard_ring, bool) or not isinstance(substrate_tap, bool):
            raise ParameterError(f"test cell {name}: guard_ring and substrate_tap must be true or false")
        if not guard_ring:
            if primitive.device.in_nwell:
                raise ParameterError(f"test cell {name}: a pfet needs its n+ guard ring to tie the n-well")
            if not substrate_tap:
                raise ParameterError(f"test cell {name}: the body needs a guard ring or a substrate tap")
            if not isinstance(primitive, Device):
                raise ParameterError(f"test cell {name}: a {entry['primitive']} is tied through its guard ring")
            if primitive.rows > 1:
                raise ParameterError(f"test cell {name}: a device in {primitive.rows} rows needs its guard ring "
                                     f"for the tap strips between them")
        return TestCell(name, primitive, guard_ring, substrate_tap)

    @property
    def ports(self) -> list[str]:
        if not self.pockets:
            return self.primitive.ports
        found = []
        for pocket in self.pockets:
            found += [well.nets[pin] for well in pocket.wells for pin in well.primitive.ports]
            found.append(pocket.net)
        return found + [SUBSTRATE]

    def primitives(self) -> list[Primitive]:
        if not self.pockets:
            return [self.primitive]
        return [well.primitive for pocket in self.pockets for well in pocket.wells]

    def _pocket_layout(self, workdir: Path) -> Drawing:
        top = Drawing()
        last_dnwell = last_substrate = None
        for pocket in self.pockets:
            drawing, geometry = pocket.layout(workdir / "probes")

            # pockets side by side at the least deep n-well spacing, bottoms aligned
            dx = 0 if last_dnwell is None else last_dnwell.x1 + DNWELL_SPACE - geometry.dnwell.x0
            drawing = drawing.moved(dx, 0)
            _, substrate = drawing.pins[pocket.substrate]
            if last_substrate is not None:
                # the substrate rings are joined by a metal 1 bar from one ring to the next
                width = max(last_substrate.height, substrate.height)
                y0 = max(last_substrate.y0, substrate.y0)
                top.paint("metal1", Rect(last_substrate.x1 - last_substrate.height, y0,
                                         substrate.x0 + substrate.height, y0 + width))
            top.add(drawing)
            last_dnwell = geometry.dnwell.moved(dx, 0)
            last_substrate = substrate
        number_instances(top)
        return top

    def layout(self, workdir: Path) -> Drawing:
        if self.pockets:
            return self._pocket_layout(workdir)
        inner = self.primitive.draw(workdir / "probes")
        content = inner.bbox()
        if self.guard_ring:
            top, _ = ringed(inner, self.primitive.device)
        else:
            top = Drawing()
            top.add(inner)
        if self.substrate_tap:
            tap = SubstrateTap.create(thick_oxide=self.primitive.device.thick_oxide).draw()
            tap = tap.moved(content.x1 + TAP_DISTANCE, content.cy - tap.bbox().height // 2)
            top.add(tap)
        if not self.guard_ring:
            far = out_of_reach(top)
            if far:
                raise ParameterError(f"test cell {self.name}: diffusion at {far[0]} lies beyond "
                                     f"{LATCHUP_TAP_DISTANCE / 1000:g} um from the substrate tap")
        return top

    def _pocket_instances(self) -> list[tuple[str, dict, dict]]:
        found, rings, index = [], 0, 0
        for number, pocket in enumerate(self.pockets, start=1):
            for well in pocket.wells:
                index += 1
                rings += 1
                found += _instances(well.primitive, index, well.nets, True)
                found.append(("guard_ring", {"name": f"R{rings}", "polarity": "p"}, {"B": well.body}))
            found.append(("pocket", {"name": f"P{number}", "wells": str(len(pocket.wells)),
                                     "thick_oxide": str(int(pocket.thick_oxide))},
                          {"DNW": pocket.net, "SUB": pocket.substrate}))
            found.append(("guard_ring", {"name": f"R{rings + 1}", "polarity": "n"}, {"B": pocket.net}))
            found.append(("guard_ring", {"name": f"R{rings + 2}", "polarity": "p"}, {"B": pocket.substrate}))
            rings += 2
        return found

    def instances(self) -> list[tuple[str, dict, dict]]:
        if self.pockets:
            return self._pocket_instances()
        primitive = self.primitive
        found = _instances(primitive, 1, {port: port for port in primitive.ports}, self.guard_ring)
        if self.guard_ring:
            polarity, _ = ring_for(primitive.device)
            found.append(("guard_ring", {"name": "R1", "polarity": polarity}, {"B": "B"}))
        if self.substrate_tap:
            found.append(("substrate_tap", {"name": "T1"}, {"B": "B"}))
        return found

    def build(self, builddir: Path) -> dict[str, Path]:
        """Layout (.mag), schematic and netlist of the test cell under builddir."""
        magdir = builddir / "mag"
        schdir = builddir / "xschem"
        schdir.mkdir(parents=True, exist_ok=True)
        script = MagicScript(self.name)
        self.layout(builddir).write(script, self.ports)
        run_magic(script.text(), magdir, self.name)

        # stacks, pairs and mirrors netlist from a schematic of their own kit devices
        instances = self.instances()
        cores = iter(primitive for primitive in self.primitives() if not isinstance(primitive, Device))
        for position, (symbol, attributes, nets) in enumerate(instances):
            if symbol in ("device", "guard_ring", "substrate_tap", "pocket"):
                continue
            primitive = next(cores)
            pins = primitive.pins if isinstance(primitive, RowPrimitive) else PORTS
            core = schdir / f"{primitive.name}.sch"
            core.write_text(primitive_schematic(
                f"{primitive.name}, generated by mallard_cells", pins,
                primitive.transistors({pin: pin for pin in pins})))
            instances[position] = (symbol, {**attributes, "schematic": str(core.resolve())}, nets)
        schematic = schdir / f"{self.name}.sch"
        schematic.write_text(testcell_schematic(f"{self.name}, generated by mallard_cells", self.ports,
                                                instances))
        spice = netlist(schematic, builddir / "spice")
        return {"mag": magdir / f"{self.name}.mag", "schematic": schematic, "spice": spice}


def _instances(primitive: Primitive, index: int, nets: dict[str, str],
               guard_ring: bool) -> list[tuple[str, dict, dict]]:
    """The symbols of a primitive, with nets given for the primitive's ports: one for each row of a device."""
    size = {"model": primitive.device.model, "W": f"{primitive.w_nm / 1000:g}", "L": f"{primitive.l_nm / 1000:g}"}
    ring = {"guard_ring": str(int(guard_ring))}
    if isinstance(primitive, Device):
        found = []
        for transistor in primitive.transistors({port: port for port in primitive.ports}):
            name = f"M{index}" if primitive.rows == 1 else f"M{index}_{transistor.name.removeprefix('M')}"
            attributes = {"name": name, **size, "W": f"{transistor.w_nm / 1000:g}", "nf": str(primitive.fingers),
                          **ring, "spiceprefix": "X"}
            found.append(("device", attributes, dict(nets)))
        return found
    if isinstance(primitive, StackedArray):
        attributes = {"name": f"x{index}", **size, "series": str(primitive.series),
                      "columns": str(primitive.columns), "dummies": str(primitive.dummies), **ring}
        return [("stacked_array", attributes, dict(nets))]
    counts = ({"fingers": str(primitive.fingers)} if isinstance(primitive, MatchedPair)
              else {"ratio": primitive.ratio, "order": primitive.order})
    attributes = {"name": f"x{index}", **size, **counts, "dummies": str(primitive.dummies), **ring}
    # each symbol pin takes the net of the layout port that its terminal is drawn on
    terminals = {**primitive.net, "B": "B"}
    return [(primitive.symbol, attributes, {pin: nets[terminals[pin]] for pin in primitive.pins})]


def load(path: Path) -> list[TestCell]:
    data = tomllib.loads(Path(path).read_text())
    entries = data.get("cell")
    if not isinstance(entries, list) or not entries:
        raise ParameterError(f"{path}: no [[cell]] entries")
    cells = [TestCell.from_entry(entry) for entry in entries]
    names = [cell.name for cell in cells]
    if len(set(names)) != len(names):
        raise ParameterError(f"{path}: a test cell name is used twice")
    return cells
