from __future__ import annotations

import argparse
import sys
from pathlib import Path

from .device import Device
from .geometry import Rect
from .kit import ParameterError, device_type, length_nm
from .magic import MagicScript, run_magic
from .pairs import PAIR_TERMINALS, MatchedPair, RatioedMirror
from .ring import GuardRing, SubstrateTap
from .schematic import netlist
from .stack import StackedArray
from .testcells import PAIRS, PORTS, load

DEFAULT_CELLS = Path("cells/primitives/testcells.toml")
DEFAULT_BUILD = Path("build/primitives")


def _parameters(pairs: list[str]) -> dict[str, str]:
    found = {}
    for pair in pairs:
        key, sep, value = pair.partition("=")
        if not sep or not key:
            raise ParameterError(f"{pair!r} is not key=value")
        found[key] = value
    return found


def primitive_tcl(kind: str, parameters: dict[str, str], workdir: Path) -> str:
    """Magic Tcl that draws one primitive into a cell of its own name."""
    kit = parameters.pop("kit", "sky130")
    try:
        if kind == "device":
            primitive = Device.create(parameters.pop("device"), parameters.pop("w"), parameters.pop("l"),
                                      parameters.pop("nf", 1), kit=kit)
            drawing, name, ports = primitive.draw(workdir), primitive.name, ["D", "G", "S"]
        elif kind == "stacked_array":
            primitive = StackedArray.create(parameters.pop("device"), parameters.pop("w"), parameters.pop("l"),
                                            parameters.pop("series"), parameters.pop("columns", 1), kit=kit)
            drawing, name, ports = primitive.draw(), primitive.name, PORTS
        elif kind in PAIRS:
            nets = {terminal: parameters.pop(terminal) for terminal in PAIR_TERMINALS if terminal in parameters}
            primitive = MatchedPair.create(PAIRS[kind], parameters.pop("device"), parameters.pop("w"),
                                           parameters.pop("l"), parameters.pop("fingers"), nets, kit=kit)
            drawing, name, ports = primitive.draw(), primitive.name, primitive.ports
        elif kind == "ratioed_mirror":
            order, device, w, l, ratio = (parameters.pop(key) for key in ("order", "device", "w", "l", "ratio"))
            nets = {key: parameters.pop(key) for key in list(parameters) if key.isupper()}
            primitive = RatioedMirror.create(order, device, w, l, ratio, nets, kit=kit)
            drawing, name, ports = primitive.draw(), primitive.name, primitive.ports
        elif kind == "substrate_tap":
            thick = parameters.pop("thick_oxide", "0")
            if thick not in ("0", "1"):
                raise ParameterError(f"thick_oxide = {thick!r} must be 0 or 1")
            primitive = SubstrateTap.create(parameters.pop("w", 0.5), parameters.pop("h", 0.5),
                                            thick == "1", kit=kit)
            drawing, name, ports = primitive.draw(), "substrate_tap", ["B"]
        elif kind == "guard_ring":
            device = device_type(parameters.pop("device"))
            inside = Rect(0, 0, length_nm("width", parameters.pop("width")),
                          length_nm("height", parameters.pop("height")))
            drawing, name, ports = GuardRing.around(device, inside, kit=kit).draw(), "guard_ring", ["B"]
        else:
            raise ParameterError(f"unknown primitive {kind!r}")
    except KeyError as missing:
        raise ParameterError(f"{kind}: missing parameter {missing}") from None
    if parameters:
        raise ParameterError(f"{kind}: unknown parameters {sorted(parameters)}")
    script = MagicScript(name)
    drawing.write(script, ports)
    return script.text()


def _check_markers(args: argparse.Namespace) -> int:
    # imported here so that the other commands run without klayout
    from .markers import MarkerError, check_cell

    if args.all == bool(args.names):
        raise ParameterError("name the cells to check, or give --all")
    names = [cell.name for cell in load(args.cells)] if args.all else args.names
    for name in names:
        if not name.isidentifier():
            raise ParameterError(f"{name!r} is not a cell name")
    held = True
    for name in names:
        try:
            result = check_cell(name, args.build, args.search)
        except MarkerError as error:
            print(f"{name}: cannot check, {error}")
            held = False
            continue
        print(result.summary())
        for problem in result.problems:
            print(f"  {problem}")
        held = held and result.passed
    return 0 if held else 1


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="mallard", description="SKY130 layout primitives for Magic")
    commands = parser.add_subparsers(dest="command", required=True)

    tcl = commands.add_parser("tcl", help="print the Magic Tcl of one primitive")
    tcl.add_argument("primitive", choices=["device", "stacked_array", *PAIRS, "ratioed_mirror",
                                           "guard_ring", "substrate_tap"])
    tcl.add_argument("parameters", nargs="*", help="key=value, lengths in microns")
    tcl.add_argument("--run", action="store_true", help="also run Magic on it in --out")
    tcl.add_argument("--out", type=Path, default=DEFAULT_BUILD / "single")

    build = commands.add_parser("build", help="build test cells: layout, schematic and netlist")
    build.add_argument("names", nargs="*", help="test cells to build (default: all)")
    build.add_argument("--cells", type=Path, default=DEFAULT_CELLS)
    build.add_argument("--out", type=Path, default=DEFAULT_BUILD)

    listing = commands.add_parser("list", help="list the test cells")
    listing.add_argument("--cells", type=Path, default=DEFAULT_CELLS)

    check = commands.add_parser("check-markers", help="check the guard ring and dummy markers of built cells")
    check.add_argument("names", nargs="*", help="cells under --build")
    check.add_argument("--all", action="store_true", help="every test cell in --cells")
    check.add_argument("--cells", type=Path, default=DEFAULT_CELLS)
    check.add_argument("--build", type=Path, default=DEFAULT_BUILD, help="holds mag/CELL.mag and xschem/CELL.sch")
    check.add_argument("--search", type=Path, action="append", default=[],
                       help="another folder to look for subcells in (repeatable)")

    spice = commands.add_parser("netlist", help="netlist xschem schematics with their junction areas")
    spice.add_argument("schematics", nargs="+", type=Path)
    spice.add_argument("--out", type=Path, required=True)
    spice.add_argument("--bench", action="store_true", help="testbenches: plain decks, not subcircuits")
    spice.add_argument("--library", type=Path, help="one more folder of symbols")

    args = parser.parse_args(argv)
    try:
        if args.command == "tcl":
            text = primitive_tcl(args.primitive, _parameters(args.parameters), args.out / "probes")
            print(text)
            if args.run:
                run_magic(text, args.out, args.primitive)
        elif args.command == "list":
            for cell in load(args.cells):
                print(cell.name)
        elif args.command == "check-markers":
            return _check_markers(args)
        elif args.command == "netlist":
            for path in args.schematics:
                print(netlist(path, args.out, lvs=False, bench=args.bench, library=args.library))
        else:
            cells = load(args.cells)
            wanted = set(args.names)
            unknown = wanted - {cell.name for cell in cells}
            if unknown:
                raise ParameterError(f"no test cell named {', '.join(sorted(unknown))}")
            for cell in cells:
                if not wanted or cell.name in wanted:
                    paths = cell.build(args.out)
                    print(f"{cell.name}: {paths['mag']} {paths['spice']}")
    except ParameterError as error:
        print(f"mallard: {error}", file=sys.stderr)
        return 2
    except RuntimeError as error:
        print(f"mallard: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
