"""The reference's extracted netlist with its shorted devices' junctions as drawn, and the tc
bench run on it.

    python -m mallard_cells.vref.extraction repair --netlist build/extracted/mallard_vref.spice \
        --mag build/vref/mag/mallard_vref.mag --out build/vref/repaired
    python -m mallard_cells.vref.extraction tc --netlist build/vref/repaired/mallard_vref.spice \
        --out build/vref/repaired

Magic's extractor gives a device whose drain and source are one node (a stack's end dummy)
part of its diffusion on one terminal and none on the other, and ext2spice then writes the
whole node's junction area in place of that none. In variant C the dummy on VO at the end of M4
so carries every VO diffusion of the cell into VREF's p-well; in variant D, where M4 sits in the
substrate, its dummies carry their nodes' diffusion into VSS. The repair gives each such device
the junctions that the layout generator draws for it (the sizing table's dummy entries, paired by
model, size, gate and body), and holds every other transistor to a flat extraction of the same
layout.
"""
from __future__ import annotations

import argparse
import json
import math
import re
import sys
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

from ..kit import magicrc
from ..magic import MAGIC_TIMEOUT_S
from .benches import BENCHES, CELL, ROOT, FigureError, deck
from .sizing.ngspice import SpiceError, run

CORNERS = {"tt": None, "ss": "high", "ff": "low"}   # the MIM corner that signoff pairs with each
TC_LIMIT = 150.0
MATCH = 1e-3      # um and um2: one extraction against the other
PORTS = ("vdd", "vss", "vref", "vo", "vp", "vx")


class ExtractionError(RuntimeError):
    """An extraction that cannot be read or does not fit the netlist it should repair."""


@dataclass(frozen=True)
class Terminal:
    node: str
    area: float         # um2
    perimeter: float    # um


@dataclass(frozen=True)
class Transistor:
    model: str
    w: float
    l: float
    gate: str
    body: str
    drain: Terminal
    source: Terminal

    @property
    def shorted(self) -> bool:
        return self.drain.node == self.source.node

    def key(self) -> tuple:
        # nodes inside a stack have names of their own in each netlist
        nodes = [node if node in PORTS else "inner" for node in (self.drain.node, self.source.node)]
        return (self.model, round(self.w, 3), round(self.l, 3), self.gate, self.body, *sorted(nodes))


# Magic's flat extraction

def extract_flat(mag: Path, workdir: Path) -> Path:
    """Flatten the cell with its labels and extract it; the .ext names nodes by the labels."""
    import subprocess

    mag = Path(mag).resolve()
    if not mag.exists():
        raise ExtractionError(f"{mag}: no such layout")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    flat = f"{mag.stem}_flat"
    script = "\n".join([
        "crashbackups stop", "drc off", f"load {mag}", "select top cell", "expand",
        f"flatten {flat}", f"load {flat}", "select top cell",
        "extract do local", "extract no resistance", "extract do aliases", "extract all",
        "quit -noprompt", ""])
    (workdir / "flat.tcl").write_text(script)
    try:
        result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc()), "flat.tcl"],
                                cwd=workdir, capture_output=True, text=True, timeout=MAGIC_TIMEOUT_S)
    except FileNotFoundError:
        raise ExtractionError("magic is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise ExtractionError(f"magic timed out after {MAGIC_TIMEOUT_S} s extracting {mag}") from None
    (workdir / "flat.log").write_text(result.stdout + result.stderr)
    path = workdir / f"{flat}.ext"
    if result.returncode != 0 or not path.exists():
        raise ExtractionError(f"magic wrote no {path.name} (exit {result.returncode}); see {workdir / 'flat.log'}")
    return path


def _attribute(text: str, unit_um: float, where: str) -> tuple[float, float]:
    if text == "0":
        return 0.0, 0.0
    area, comma, perimeter = text.partition(",")
    try:
        return int(area) * unit_um ** 2, int(perimeter) * unit_um
    except ValueError:
        raise ExtractionError(f"{where}: unread terminal attribute {text!r}") from None


def ext_transistors(text: str) -> list[Transistor]:
    """Every MOS device of a flat .ext, with the area and perimeter of each terminal.

    A terminal's attribute is 'area,perimeter' in the file's units, or 0 where Magic gave the
    diffusion to the device's other terminal.
    """
    unit_um = None
    order: dict[str, tuple[str, str]] = {}
    found = []
    for number, line in enumerate(text.splitlines(), start=1):
        where = f".ext line {number}"
        words = line.split()
        if not words:
            continue
        if words[0] == "scale":
            if len(words) != 4:
                raise ExtractionError(f"{where}: unread scale line {line!r}")
            # lscale is the length unit in 1e-5 nm, so 500000 is Magic's 5 nm
            unit_um = int(words[3]) / 1e5 / 1000
        elif words[0] == "parameters" and len(words) > 2:
            names = dict(word.split("=", 1) for word in words[2:])
            order[words[1]] = (names.get("a1", ""), names.get("a2", ""))
        elif words[0] == "device" and len(words) > 2 and words[1] == "msubckt":
            if unit_um is None:
                raise ExtractionError(f"{where}: a device before the scale line")
            model = words[2]
            if order.get(model) != ("as", "ad"):
                raise ExtractionError(f"{where}: {model} has no parameters line with a1=as and a2=ad")
            head, _, rest = line.partition('"')
            sizes = dict(word.split("=", 1) for word in head.split()[7:] if "=" in word)
            rest = '"' + rest
            fields = re.findall(r'"[^"]*"|\S+', rest)
            if len(fields) != 10 or not all(fields[index].startswith('"') for index in (0, 1, 4, 7)):
                raise ExtractionError(f"{where}: unread device record {line!r}")
            body, gate, first, second = (fields[index].strip('"') for index in (0, 1, 4, 7))
            source = Terminal(first, *_attribute(fields[6], unit_um, where))
            drain = Terminal(second, *_attribute(fields[9], unit_um, where))
            try:
                w, l = int(sizes["w"]) * unit_um, int(sizes["l"]) * unit_um
            except (KeyError, ValueError):
                raise ExtractionError(f"{where}: device with no w or l: {line!r}") from None
            found.append(Transistor(model, w, l, gate, body, drain, source))
    if not found:
        raise ExtractionError("the .ext holds no MOS device")
    return found


# the netlist that signoff simulates

_LINE = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__\w*fet\w*)\s+(.*)$")


def netlist_transistors(text: str) -> list[tuple[int, Transistor, dict[str, str]]]:
    """(line index, transistor, parameters) of every MOS line of a flat netlist."""
    found = []
    for index, line in enumerate(text.splitlines()):
        match = _LINE.match(line)
        if not match:
            if line.startswith("X") and "fet" in line:
                raise ExtractionError(f"netlist line {index + 1}: unread transistor {line!r}")
            continue
        name, drain, gate, source, body, model, rest = match.groups()
        params = {}
        for token in rest.split():
            key, equals, value = token.partition("=")
            if not equals:
                raise ExtractionError(f"netlist line {index + 1}: unread parameter {token!r}")
            params[key.lower()] = value
        try:
            transistor = Transistor(model, float(params["w"]), float(params["l"]), gate, body,
                                    Terminal(drain, float(params["ad"]), float(params["pd"])),
                                    Terminal(source, float(params["as"]), float(params["ps"])))
        except (KeyError, ValueError):
            raise ExtractionError(f"netlist line {index + 1}: {name} lacks w, l, ad, as, pd or ps") from None
        found.append((index, transistor, params))
    if not found:
        raise ExtractionError("the netlist holds no transistor")
    return found


def _figures(transistor: Transistor) -> tuple[float, float]:
    # drain and source together, since the two extractions may name them the other way round
    return (transistor.drain.area + transistor.source.area,
            transistor.drain.perimeter + transistor.source.perimeter)


def drawn_dummies(table: dict) -> list[Transistor]:
    """The shorted devices that the table's junction entries describe, with their drawn areas."""
    found = []
    for entry in table["devices"].values():
        for junction in entry["junctions"]:
            if junction["drain"] != junction["source"]:
                continue
            if not junction["dummy"]:
                raise ExtractionError(f"{junction['name']} is shorted but not a dummy")
            found.append(Transistor(f"sky130_fd_pr__{entry['model']}", junction["w"], junction["l"],
                                    junction["body"], junction["body"],
                                    Terminal(junction["drain"], junction["ad"], junction["pd"]),
                                    Terminal(junction["source"], junction["as"], junction["ps"])))
    return found


def repair(netlist: str, extracted: list[Transistor], drawn: list[Transistor]) -> tuple[str, list[str]]:
    """The netlist with each shorted device's ad, as, pd and ps taken from its drawing.

    Devices are paired by model, size and nodes; devices that share all of those are in
    parallel, so which of them takes which areas does not matter. Every device that is not
    shorted must agree with the flat extraction, and every shorted one must have a drawn
    counterpart, or the three do not describe one layout.
    """
    lines = netlist.splitlines()
    pool: dict[tuple, list[Transistor]] = defaultdict(list)
    for transistor in extracted:
        if not transistor.shorted:
            pool[transistor.key()].append(transistor)
    for transistor in drawn:
        pool[transistor.key()].append(transistor)
    if len(netlist_transistors(netlist)) != len(extracted):
        raise ExtractionError(f"{len(netlist_transistors(netlist))} transistors in the netlist against "
                              f"{len(extracted)} in the extraction")
    notes = []
    for index, transistor, params in netlist_transistors(netlist):
        candidates = pool.get(transistor.key())
        if not candidates:
            raise ExtractionError(f"netlist line {index + 1}: no device of the extraction has the model, "
                                  f"size and nodes of {lines[index]!r}")
        if not transistor.shorted:
            match = next((item for item in candidates
                          if all(math.isclose(a, b, abs_tol=MATCH) for a, b in
                                 zip(_figures(item), _figures(transistor)))), None)
            if match is None:
                raise ExtractionError(f"netlist line {index + 1}: its junctions differ from every "
                                      f"extracted device like it: {lines[index]!r}")
            candidates.remove(match)
            continue
        source = candidates.pop(0)
        params = dict(params, ad=f"{source.drain.area:.6g}", pd=f"{source.drain.perimeter:.6g}",
                      **{"as": f"{source.source.area:.6g}", "ps": f"{source.source.perimeter:.6g}"})
        head = lines[index].split()[:6]
        lines[index] = " ".join(head + [f"{key}={value}" for key, value in params.items()])
        notes.append(f"{head[0]} ({' '.join(head[1:5])}): ad {transistor.drain.area:g} as "
                     f"{transistor.source.area:g} um2 became {source.drain.area:g} and {source.source.area:g}")
    return "\n".join(lines) + "\n", notes


def subcircuit(text: str) -> str:
    """The cell's subcircuit of a netlist, its continuation lines joined."""
    joined = text.replace("\n+", " ")
    found = re.findall(rf"^\.subckt {CELL}\b.*?^\.ends\b[^\n]*\n", joined, flags=re.M | re.S)
    if len(found) != 1:
        raise ExtractionError(f"the netlist holds {len(found)} subcircuits {CELL}, not one")
    return found[0]


# the benches on the repaired netlist

BENCHES_RUN = ("tc", "ls", "psrr", "op", "startup")


def bench_deck(bench: str, cell: str, corner: str, reltol: float | None = None) -> str:
    path = BENCHES / f"{bench}.spice"
    if not path.exists():
        raise ExtractionError(f"{path} was not written; run make vref")
    try:
        return deck(path, corner, core=cell, mim=CORNERS[corner], reltol=reltol)
    except FigureError as error:
        raise ExtractionError(str(error)) from None


def run_benches(cell: str, workdir: Path, benches=("tc",)) -> dict[str, dict[str, float]]:
    """What each bench prints at tt, ss and ff, by bench and corner."""
    return {bench: {corner: run(bench_deck(bench, cell, corner), Path(workdir) / bench / corner, bench)
                    for corner in CORNERS} for bench in benches}


def tc_verdicts(values: dict[str, float]) -> tuple[list[str], bool]:
    """One line for each corner's box TC, the worst last, and whether every corner holds."""
    if set(values) != set(CORNERS):
        raise ExtractionError(f"tc figures for {sorted(values)}, not for {sorted(CORNERS)}")
    worst = max(values, key=lambda corner: values[corner])
    lines = [f"tc at {corner}: {value:.2f} ppm/C (at most {TC_LIMIT:g}) {'holds' if value <= TC_LIMIT else 'fails'}"
             for corner, value in values.items()]
    lines.append(f"worst tc {values[worst]:.2f} ppm/C at {worst}")
    return lines, all(value <= TC_LIMIT for value in values.values())


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="Shorted devices' junctions as Magic extracts them.")
    commands = parser.add_subparsers(dest="command", required=True)
    fix = commands.add_parser("repair", help="write the netlist with the shorted devices' areas repaired")
    fix.add_argument("--netlist", type=Path, required=True)
    fix.add_argument("--mag", type=Path, required=True)
    fix.add_argument("--out", type=Path, required=True)
    fix.add_argument("--table", type=Path, default=ROOT / "cells" / "vref" / "sizing.json")
    bench = commands.add_parser("tc", help="run the tc bench on a repaired netlist at tt, ss and ff")
    bench.add_argument("--netlist", type=Path, required=True)
    bench.add_argument("--out", type=Path, required=True)
    bench.add_argument("--all", action="store_true", help="print the ls, psrr, op and startup figures too")
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "repair":
            netlist = arguments.netlist.read_text()
            extracted = ext_transistors(extract_flat(arguments.mag, arguments.out / "flat").read_text())
            drawn = drawn_dummies(json.loads(arguments.table.read_text()))
            text, notes = repair(netlist, extracted, drawn)
            arguments.out.mkdir(parents=True, exist_ok=True)
            (arguments.out / f"{CELL}.spice").write_text(text)
            for note in notes:
                print(note)
            print(f"{len(notes)} shorted devices repaired, {arguments.out / f'{CELL}.spice'}")
            return 0
        benches = BENCHES_RUN if arguments.all else ("tc",)
        found = run_benches(subcircuit(arguments.netlist.read_text()), arguments.out / "benches", benches)
    except (ExtractionError, SpiceError, OSError, KeyError, ValueError) as error:
        print(f"extraction: {error}", file=sys.stderr)
        return 1
    for bench, corners in found.items():
        for corner, figures in corners.items():
            print(f"{bench} at {corner}: " + ", ".join(f"{name} = {value:.6g}" for name, value in figures.items()))
    lines, held = tc_verdicts({corner: figures["tc_ppm_per_c"] for corner, figures in found["tc"].items()})
    print("\n".join(lines))
    return 0 if held else 1


if __name__ == "__main__":
    sys.exit(main())
