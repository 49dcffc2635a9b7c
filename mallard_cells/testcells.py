from __future__ import annotations

import tomllib
from dataclasses import dataclass
from pathlib import Path

from .device import Device
from .drawing import Drawing
from .geometry import Rect
from .kit import ParameterError
from .magic import MagicScript, run_magic
from .ring import GuardRing, SubstrateTap, ring_for
from .schematic import netlist, primitive_schematic, testcell_schematic
from .stack import StackedArray

PORTS = ["D", "G", "S", "B"]
TAP_DISTANCE = 1000
KNOWN_KEYS = {"name", "primitive", "device", "w", "l", "nf", "series", "columns",
              "guard_ring", "substrate_tap", "kit"}


@dataclass(frozen=True)
class TestCell:
    __test__ = False

    name: str
    primitive: Device | StackedArray
    guard_ring: bool
    substrate_tap: bool

    @staticmethod
    def from_entry(entry: dict) -> TestCell:
        unknown = set(entry) - KNOWN_KEYS
        if unknown:
            raise ParameterError(f"test cell {entry.get('name')!r}: unknown keys {sorted(unknown)}")
        name = entry.get("name")
        if not isinstance(name, str) or not name.isidentifier():
            raise ParameterError(f"test cell name {name!r} is not a plain identifier")
        kind = entry.get("primitive")
        kit = entry.get("kit", "sky130")
        try:
            if kind == "device":
                primitive = Device.create(entry["device"], entry["w"], entry["l"], entry.get("nf", 1), kit=kit)
            elif kind == "stacked_array":
                primitive = StackedArray.create(entry["device"], entry["w"], entry["l"], entry["series"],
                                                entry.get("columns", 1), kit=kit)
            else:
                raise ParameterError(f"unknown primitive {kind!r}")
        except KeyError as missing:
            raise ParameterError(f"test cell {name}: missing parameter {missing}") from None
        guard_ring = entry.get("guard_ring", True)
        substrate_tap = entry.get("substrate_tap", False)
        if not isinstance(guard_ring, bool) or not isinstance(substrate_tap, bool):
            raise ParameterError(f"test cell {name}: guard_ring and substrate_tap must be true or false")
        if not guard_ring:
            if primitive.device.in_nwell:
                raise ParameterError(f"test cell {name}: a pfet needs its n+ guard ring to tie the n-well")
            if not substrate_tap:
                raise ParameterError(f"test cell {name}: the body needs a guard ring or a substrate tap")
            if isinstance(primitive, StackedArray):
                raise ParameterError(f"test cell {name}: a stacked array is tied through its guard ring")
        return TestCell(name, primitive, guard_ring, substrate_tap)

    def layout(self, workdir: Path) -> Drawing:
        inner = self.primitive.draw(workdir / "probes")
        top = Drawing()
        top.add(inner)
        content = inner.bbox()
        if self.guard_ring:
            guard = GuardRing.around(self.primitive.device, content).draw()
            top.add(guard)
            if "B" in inner.pins:
                # the body strap runs out to both sides of the ring
                _, body = inner.pins["B"]
                ring_box = guard.bbox("metal1")
                top.paint("metal1", Rect(ring_box.x0, body.y0, ring_box.x1, body.y1))
            else:
                top.pins["B"] = guard.pins["B"]
        if self.substrate_tap:
            tap = SubstrateTap.create(thick_oxide=self.primitive.device.thick_oxide).draw()
            tap = tap.moved(content.x1 + TAP_DISTANCE, content.cy - tap.bbox().height // 2)
            top.add(tap)
        return top

    def instances(self) -> list[tuple[str, dict, dict]]:
        nets = {port: port for port in PORTS}
        primitive = self.primitive
        model = primitive.device.model
        if isinstance(primitive, Device):
            attributes = {"name": "M1", "model": model, "W": f"{primitive.w_nm / 1000:g}",
                          "L": f"{primitive.l_nm / 1000:g}", "nf": str(primitive.fingers),
                          "guard_ring": str(int(self.guard_ring)), "spiceprefix": "X"}
            found = [("device", attributes, nets)]
        else:
            attributes = {"name": "x1", "model": model, "W": f"{primitive.w_nm / 1000:g}",
                          "L": f"{primitive.l_nm / 1000:g}", "series": str(primitive.series),
                          "columns": str(primitive.columns), "dummies": str(primitive.dummies),
                          "guard_ring": str(int(self.guard_ring))}
            found = [("stacked_array", attributes, nets)]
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
        self.layout(builddir).write(script, PORTS)
        run_magic(script.text(), magdir, self.name)

        instances = self.instances()
        if isinstance(self.primitive, StackedArray):
            core = schdir / f"{self.primitive.name}.sch"
            core.write_text(primitive_schematic(
                f"{self.primitive.name}, generated by mallard_cells", PORTS,
                self.primitive.transistors({port: port for port in PORTS})))
            symbol, attributes, nets = instances[0]
            instances[0] = (symbol, {**attributes, "schematic": str(core.resolve())}, nets)
        schematic = schdir / f"{self.name}.sch"
        schematic.write_text(testcell_schematic(f"{self.name}, generated by mallard_cells", PORTS, instances))
        spice = netlist(schematic, builddir / "spice")
        return {"mag": magdir / f"{self.name}.mag", "schematic": schematic, "spice": spice}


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
