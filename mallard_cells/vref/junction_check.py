"""Extracted junction areas into VP and VREF, and the drawn wells, held to the sizing table.

    python -m mallard_cells.vref.junction_check --netlist build/extracted/mallard_vref.spice \\
        --wells WELLS.json --table cells/vref/sizing.json

The sizing scaled the junctions that leak into VP and VREF (sizing/netlist.py, LEAKING_INTO).
Per node N of those two, a drain or source junction counts when its net is N and its body is
not, or its body is N and its net is not: a junction from VP to a VREF body counts for both.
Where M4 sits in the substrate (variant D), the sizing also scaled its inner stack diffusions
to the substrate on their own (leak_set, set m4_inner), and that set is summed the same way.
It is checked wherever the table or the extraction holds any of it, so a table with none
fails against a layout that draws some.
The extracted sums are compared per node, not per device, because Magic splits a diffusion
between the terminals on it in its own way; a shorted dummy is not split as drawn at all (the
extraction of signoff gives its second terminal the whole node again, which puts the stage-two
pocket's M4 6.96 um2 above the table, see tests/test_junction_check.py). Magic does not extract
the p-well to deep n-well and deep n-well to substrate junctions, so measure_wells takes them
from the drawn deep n-well and n-well paint.
Every item holds when it lies within LOW to HIGH of the table, ends included; the command
prints one line per item and exits 1 when an item fails or an input cannot be read.

The wells file (write_wells) has the shape of the table's "pockets":

    {"generated": "...", "layout": "path of the .mag",
     "pockets": {"dnw_stage2": {"net": "vo", "devices": ["M2", "M4"],
                                "wells": [{"device": "M2", "net": "vp", "area": 148.2, "perimeter": 55.5},
                                          ...],
                                "deep_nwell": {"area": 993.8, "perimeter": 133.2}}, ...}}

in um2 and um. The map that measure_wells takes names the same pockets with a point in um
inside each deep n-well and each p-well instead of the figures:

    {"dnw_stage2": {"net": "vo", "point": [x, y],
                    "wells": [{"device": "M2", "net": "vp", "point": [x, y]}, ...]}, ...}
"""
from __future__ import annotations

import argparse
import json
import math
import re
import sys
from bisect import bisect_left
from dataclasses import dataclass
from pathlib import Path

from ..geometry import Rect
from ..magic import MagCell, read_mag
from .sizing.netlist import LEAK_SETS, LEAKING_INTO, leak_set

NODES = tuple(sorted(LEAKING_INTO))      # ("vp", "vref")
INNER_SETS = tuple(name for name in LEAK_SETS if name not in LEAKING_INTO)     # ("m4_inner",)
SETS = NODES + INNER_SETS
LOW, HIGH = 0.8, 1.2
# the kit's ngspice library sets .option scale=1.0u: plain numbers are um and um2
KIT_SCALE_M = 1e-6

TRANSISTOR = re.compile(r"^sky130_fd_pr__\w*fet\w*$", re.IGNORECASE)
# kit devices with no diffusion junction: MIM capacitors and poly or metal resistors
NO_JUNCTION = re.compile(r"^sky130_fd_pr__(cap_mim_m3_[12]|res_(xhigh|high|generic)_po\w*|res_generic_m\w+)$",
                         re.IGNORECASE)
_NUMBER = re.compile(r"^[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?$")
_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
           "f": 1e-15, "mil": 25.4e-6}
_SCALED = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|mil|[tgkmunpf])?$", re.IGNORECASE)


class CheckError(ValueError):
    """An input of the check is missing or cannot be read; the check cannot run, so it fails."""


@dataclass(frozen=True)
class Sums:
    area_um2: float
    perimeter_um: float


@dataclass(frozen=True)
class Verdict:
    name: str
    value: float | None
    table: float | None
    ratio: float | None
    holds: bool
    note: str = ""

    def line(self) -> str:
        mark = "ok  " if self.holds else "FAIL"
        if self.ratio is None:
            return f"{mark} {self.name}: {self.note}"
        text = (f"{mark} {self.name}: {self.value:.6g} against {self.table:.6g} in the table, "
                f"ratio {self.ratio:.4f}")
        return text + (f" ({self.note})" if self.note else "")


def counts_for(net: str, body: str, node: str) -> bool:
    """A drain or source junction on net, in body, that leaks into node."""
    return (net == node) != (body == node)


def sets_of(net: str, body: str) -> list[str]:
    """The sums that a drain or source junction on net, in body, adds to."""
    found = [node for node in NODES if counts_for(net, body, node)]
    inner = leak_set(net, body)
    if inner in INNER_SETS:
        found.append(inner)
    return found


def _add(found: dict[str, list[float]], net: str, body: str, area: float, perimeter: float) -> None:
    for name in sets_of(net, body):
        found[name][0] += area
        found[name][1] += perimeter


def _sums(found: dict[str, list[float]]) -> dict[str, Sums]:
    return {node: Sums(area, perimeter) for node, (area, perimeter) in found.items()}


# the extracted netlist

def _plain(value: str, where: str) -> float:
    if not _NUMBER.match(value):
        raise CheckError(f"{where}: {value!r} is not a plain number (the kit's scale gives um; "
                         f"a unit suffix would be scaled again)")
    number = float(value)
    if not math.isfinite(number) or number < 0:
        raise CheckError(f"{where}: {value!r} is not a length or area")
    return number


def _scale(line: str, where: str) -> float | None:
    """The scale in m of an .option(s) line, or None when it sets none."""
    for token in line.split()[1:]:
        key, equals, value = token.partition("=")
        if key.lower() != "scale":
            continue
        match = _SCALED.match(value) if equals else None
        if not match:
            raise CheckError(f"{where}: unreadable scale in {line!r}")
        number = float(match.group(1)) * _SUFFIX.get((match.group(2) or "").lower(), 1.0)
        if not number > 0:
            raise CheckError(f"{where}: scale {value!r} must be above zero")
        return number
    return None


def _statements(text: str) -> list[tuple[int, str]]:
    """Lines with their continuations joined, numbered by their first line; comments dropped."""
    found: list[tuple[int, str]] = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not found:
                raise CheckError(f"line {number}: a continuation with no line before it")
            first, joined = found[-1]
            found[-1] = (first, f"{joined} {line[1:].strip()}")
            continue
        found.append((number, line))
    return found


def _element(line: str, where: str) -> tuple[str, list[str], str, dict[str, str]]:
    """Name, nodes, model and parameters of an X or M line."""
    tokens = line.split()
    split = next((index for index, token in enumerate(tokens) if "=" in token), len(tokens))
    head, tail = tokens[:split], tokens[split:]
    if len(head) < 3:
        raise CheckError(f"{where}: unparsed device line {line!r}")
    params: dict[str, str] = {}
    for token in tail:
        key, equals, value = token.partition("=")
        if not equals or not key or not value or "=" in value:
            raise CheckError(f"{where}: unparsed parameter {token!r} in {line!r}")
        key = key.lower()
        if key in params:
            raise CheckError(f"{where}: {key} given twice in {line!r}")
        params[key] = value
    return head[0], [node.lower() for node in head[1:-1]], head[-1], params


def extracted_sums(netlist_text: str) -> dict[str, Sums]:
    """Drain and source junctions into VP and VREF, and of M4's inner stack to the substrate,
    of a flat extracted netlist, in um2 and um.

    Transistors are X or M lines with nodes d g s b, a kit fet model and ad, as, pd, ps;
    capacitors, resistors and kit MIM capacitors and poly resistors carry no junction and are
    passed over. Anything else, a second subcircuit, or no transistor on VP or VREF fails.
    """
    scale = KIT_SCALE_M
    found = {name: [0.0, 0.0] for name in SETS}
    seen: set[str] = set()
    subcircuits = 0
    inside = False
    for number, line in _statements(netlist_text):
        where = f"line {number}"
        word = line.split()[0].lower()
        if word.startswith("."):
            if word == ".subckt":
                subcircuits += 1
                if subcircuits > 1:
                    raise CheckError(f"{where}: a second subcircuit; the check reads a flat netlist")
                inside = True
            elif word == ".ends":
                if not inside:
                    raise CheckError(f"{where}: .ends with no .subckt")
                inside = False
            elif word in (".option", ".options"):
                stated = _scale(line, where)
                if stated is not None:
                    scale = stated
            elif word == ".end":
                break
            else:
                raise CheckError(f"{where}: unexpected {word} in an extracted netlist")
            continue
        if subcircuits and not inside:
            raise CheckError(f"{where}: a device outside the subcircuit: {line!r}")
        kind = word[0]
        if kind in "cr":
            if len(line.split()) < 4:
                raise CheckError(f"{where}: unparsed line {line!r}")
            continue
        if kind not in "xm":
            raise CheckError(f"{where}: unparsed device line {line!r}")
        name, nodes, model, params = _element(line, where)
        if NO_JUNCTION.match(model):
            continue
        if not TRANSISTOR.match(model):
            if not model.lower().startswith("sky130_fd_pr__"):
                raise CheckError(f"{where}: unparsed device line {line!r}: {model} is no kit device, "
                                 f"and the check reads a flat netlist")
            raise CheckError(f"{where}: {name} is a {model}, which the check does not know; "
                             f"a diode or diffusion device would carry a junction it cannot count")
        if len(nodes) != 4:
            missing = " (no body)" if len(nodes) == 3 else ""
            raise CheckError(f"{where}: {name} has {len(nodes)} nodes{missing}, a transistor needs d g s b")
        absent = [key for key in ("ad", "as", "pd", "ps") if key not in params]
        if absent:
            raise CheckError(f"{where}: {name} has no {', '.join(absent)}")
        multiplier = _plain(params["m"], f"{where} m") if "m" in params else 1.0
        if "mult" in params and _plain(params["mult"], f"{where} mult") != 1:
            raise CheckError(f"{where}: {name} has mult={params['mult']}; give the multiplier as m")
        length = scale / KIT_SCALE_M
        ad, as_ = (_plain(params[key], f"{where} {key}") * length ** 2 * multiplier for key in ("ad", "as"))
        pd, ps = (_plain(params[key], f"{where} {key}") * length * multiplier for key in ("pd", "ps"))
        drain, _, source, body = nodes
        seen.update({drain, source, body})
        _add(found, drain, body, ad, pd)
        _add(found, source, body, as_, ps)
    if inside:
        raise CheckError("the subcircuit has no .ends: the netlist is cut short")
    missing = [node for node in NODES if node not in seen]
    if missing:
        raise CheckError(f"no transistor has a drain, source or body on {', '.join(missing)}; "
                         f"the netlist must carry the schematic's net names")
    return _sums(found)


def read_netlist(path: Path) -> dict[str, Sums]:
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CheckError(f"cannot read the extracted netlist {path}: {error.strerror or error}") from None
    try:
        return extracted_sums(text)
    except CheckError as error:
        raise CheckError(f"{path}: {error}") from None


# the sizing table

def _number(value, where: str) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
        raise CheckError(f"{where}: {value!r} is not an area or length")
    return float(value)


def _text(value, where: str) -> str:
    if not isinstance(value, str) or not value:
        raise CheckError(f"{where}: {value!r} is not a net or name")
    return value


def table_sums(table: dict) -> dict[str, Sums]:
    """The same sums over every drawn transistor and dummy of the sizing table's junctions."""
    devices = table.get("devices") if isinstance(table, dict) else None
    if not isinstance(devices, dict) or not devices:
        raise CheckError("the sizing table has no devices")
    found = {name: [0.0, 0.0] for name in SETS}
    for device, size in devices.items():
        junctions = size.get("junctions") if isinstance(size, dict) else None
        if not isinstance(junctions, list) or not junctions:
            raise CheckError(f"device {device} of the sizing table has no junctions")
        for junction in junctions:
            where = f"{device} {junction.get('name', '?') if isinstance(junction, dict) else '?'}"
            if not isinstance(junction, dict):
                raise CheckError(f"{where}: a junction is not a table")
            try:
                drain, source, body = (_text(junction[key], f"{where} {key}").lower()
                                       for key in ("drain", "source", "body"))
                ad, as_, pd, ps = (_number(junction[key], f"{where} {key}") for key in ("ad", "as", "pd", "ps"))
            except KeyError as error:
                raise CheckError(f"{where}: no {error.args[0]}") from None
            _add(found, drain, body, ad, pd)
            _add(found, source, body, as_, ps)
    return _sums(found)


def _pockets(pockets, what: str) -> dict:
    """Pockets in the table's shape, checked; nets lower case."""
    if not isinstance(pockets, dict) or not pockets:
        raise CheckError(f"{what} has no pockets")
    found = {}
    for name, item in pockets.items():
        where = f"{what}, pocket {name}"
        if not isinstance(item, dict):
            raise CheckError(f"{where} is not a table")
        unknown = set(item) - {"net", "devices", "wells", "deep_nwell"}
        if unknown:
            raise CheckError(f"{where}: unknown keys {sorted(unknown)}")
        try:
            wells = item["wells"]
            if not isinstance(wells, list) or not wells:
                raise CheckError(f"{where} has no wells")
            deep = item["deep_nwell"]
            if not isinstance(deep, dict):
                raise CheckError(f"{where}: deep_nwell is not a table")
            found[name] = {
                "net": _text(item["net"], f"{where} net").lower(),
                "wells": [{"device": _text(well["device"], f"{where} device"),
                           "net": _text(well["net"], f"{where} well net").lower(),
                           "area": _number(well["area"], f"{where} well area"),
                           "perimeter": _number(well["perimeter"], f"{where} well perimeter")}
                          for well in wells],
                "deep_nwell": {"area": _number(deep["area"], f"{where} deep n-well area"),
                               "perimeter": _number(deep["perimeter"], f"{where} deep n-well perimeter")},
            }
        except (KeyError, TypeError) as error:
            raise CheckError(f"{where}: missing or garbled {error}") from None
        devices = [well["device"] for well in found[name]["wells"]]
        if len(set(devices)) < len(devices):
            raise CheckError(f"{where}: a device has two wells")
    return found


# the drawn wells

@dataclass
class _Plane:
    """The deep n-well and n-well paint on a grid cut at every rectangle edge."""

    xs: list[int]
    ys: list[int]
    dnwell: dict[tuple[int, int], int]     # cell -> deep n-well region
    pwell: dict[tuple[int, int], int]      # cell -> p-well region (deep n-well with no n-well)

    def cell_size(self, cell: tuple[int, int]) -> tuple[int, int]:
        i, j = cell
        return self.xs[i + 1] - self.xs[i], self.ys[j + 1] - self.ys[j]

    def regions(self, labels: dict[tuple[int, int], int]) -> dict[int, set[tuple[int, int]]]:
        found: dict[int, set[tuple[int, int]]] = {}
        for cell, label in labels.items():
            found.setdefault(label, set()).add(cell)
        return found

    def figures(self, cells: set[tuple[int, int]]) -> tuple[int, int]:
        """Area in nm2 and perimeter in nm of a set of cells, holes included."""
        area = perimeter = 0
        for i, j in cells:
            width, height = self.cell_size((i, j))
            area += width * height
            perimeter += height * (((i - 1, j) not in cells) + ((i + 1, j) not in cells))
            perimeter += width * (((i, j - 1) not in cells) + ((i, j + 1) not in cells))
        return area, perimeter

    def locate(self, point_nm: tuple[int, int], labels: dict[tuple[int, int], int]) -> int | None:
        """The region whose inside holds the point; None when it is in none or on an edge."""
        x, y = point_nm

        def spans(edges: list[int], value: int) -> list[int]:
            # the columns (or rows) whose closed span holds the value, -1 for outside the grid
            index = bisect_left(edges, value)
            on_edge = index < len(edges) and edges[index] == value
            return [k if 0 <= k < len(edges) - 1 else -1 for k in ((index - 1, index) if on_edge else (index - 1,))]

        found = {labels.get((i, j)) for i in spans(self.xs, x) for j in spans(self.ys, y)}
        return found.pop() if len(found) == 1 else None


def _flood(cells: set[tuple[int, int]]) -> dict[tuple[int, int], int]:
    labels: dict[tuple[int, int], int] = {}
    label = -1
    for seed in sorted(cells):
        if seed in labels:
            continue
        label += 1
        labels[seed] = label
        pending = [seed]
        while pending:
            i, j = pending.pop()
            for step in ((i + 1, j), (i - 1, j), (i, j + 1), (i, j - 1)):
                if step in cells and step not in labels:
                    labels[step] = label
                    pending.append(step)
    return labels


def _plane(dnwell: list[Rect], nwell: list[Rect]) -> _Plane:
    if not dnwell:
        raise CheckError("the layout has no deep n-well paint in its top cell")
    box = Rect(min(r.x0 for r in dnwell), min(r.y0 for r in dnwell),
               max(r.x1 for r in dnwell), max(r.y1 for r in dnwell))
    nwell = [r for r in nwell if r.x0 < box.x1 and box.x0 < r.x1 and r.y0 < box.y1 and box.y0 < r.y1]
    xs = sorted({value for r in dnwell + nwell for value in (r.x0, r.x1)})
    ys = sorted({value for r in dnwell + nwell for value in (r.y0, r.y1)})

    def cover(rects: list[Rect]) -> set[tuple[int, int]]:
        found = set()
        for r in rects:
            for i in range(xs.index(r.x0), xs.index(r.x1)):
                for j in range(ys.index(r.y0), ys.index(r.y1)):
                    found.add((i, j))
        return found

    deep = cover(dnwell)
    holes = deep - cover(nwell)
    return _Plane(xs, ys, _flood(deep), _flood(holes))


def _point(value, where: str) -> tuple[int, int]:
    if (not isinstance(value, (list, tuple)) or len(value) != 2
            or any(isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v) for v in value)):
        raise CheckError(f"{where}: point {value!r} is not an (x, y) pair in um")
    return round(value[0] * 1000), round(value[1] * 1000)


def _um(value_nm: int, power: int) -> float:
    return round(value_nm / 1000 ** power, 6)


def _read_layout(path: Path) -> MagCell:
    """The top cell, after making sure that no subcell beside it paints a well."""
    try:
        cell = read_mag(path)
    except OSError as error:
        raise CheckError(f"cannot read the layout {path}: {error.strerror or error}") from None
    except ValueError as error:
        raise CheckError(str(error)) from None
    pending, seen = list(cell.uses), set()
    while pending:
        name = pending.pop()
        if name in seen:
            continue
        seen.add(name)
        sub = path.with_name(f"{name}.mag")
        try:
            used = read_mag(sub)
        except (OSError, ValueError) as error:
            raise CheckError(f"cannot read subcell {sub} of {path.name}, so its wells are unseen: {error}") from None
        painted = [layer for layer in ("dnwell", "nwell") if used.rects(layer)]
        if painted:
            raise CheckError(f"subcell {name} of {path.name} paints {' and '.join(painted)}; the measurement "
                             f"reads the top cell's wells only")
        pending += used.uses
    return cell


def measure_wells(layout: Path | str | MagCell, pockets: dict) -> dict:
    """Area and perimeter of each deep n-well and each p-well of the drawn top cell, by pocket.

    layout is the .mag of the top cell (or it read); only its own paint is read. A p-well is
    a part of a deep n-well that no n-well covers. pockets maps each pocket's name to its net,
    a point inside its deep n-well and its wells, each with device, net and a point inside it
    (see the module's text). A deep n-well or p-well that no point names, a point in no well,
    on an edge or in another pocket's deep n-well, and a p-well open to the substrate fail.
    Returns the pockets in the wells file's shape, in um2 and um.
    """
    if isinstance(layout, MagCell):
        cell = layout
    else:
        cell = _read_layout(Path(layout))
    plane = _plane(cell.rects("dnwell"), cell.rects("nwell"))
    deep_regions = plane.regions(plane.dnwell)
    well_regions = plane.regions(plane.pwell)
    if not isinstance(pockets, dict) or not pockets:
        raise CheckError("the map names no pocket")

    # a p-well that reaches the deep n-well's edge is joined to the substrate, not isolated
    for label, cells in well_regions.items():
        for i, j in cells:
            if any(step not in plane.dnwell for step in ((i + 1, j), (i - 1, j), (i, j + 1), (i, j - 1))):
                x, y = plane.xs[i], plane.ys[j]
                raise CheckError(f"{cell.name}: the p-well at ({x / 1000:g}, {y / 1000:g}) um reaches the "
                                 f"edge of its deep n-well, so it is open to the substrate")

    found, named_deep, named_wells = {}, {}, {}
    for name, item in pockets.items():
        where = f"pocket {name}"
        if not isinstance(item, dict) or not isinstance(item.get("wells"), list) or not item["wells"]:
            raise CheckError(f"{where}: the map gives no wells")
        unknown = set(item) - {"net", "point", "wells"}
        if unknown:
            raise CheckError(f"{where}: unknown keys {sorted(unknown)} in the map")
        deep = plane.locate(_point(item.get("point"), where), plane.dnwell)
        if deep is None:
            raise CheckError(f"{where}: its point {item.get('point')} is in no deep n-well, or on an edge")
        if deep in named_deep:
            raise CheckError(f"{where}: its point is in the deep n-well of pocket {named_deep[deep]}")
        named_deep[deep] = name
        wells = []
        for well in item["wells"]:
            if not isinstance(well, dict) or set(well) != {"device", "net", "point"}:
                raise CheckError(f"{where}: a well of the map must give device, net and point: {well!r}")
            label = f"{where}, well {well['device']}"
            region = plane.locate(_point(well["point"], label), plane.pwell)
            if region is None:
                raise CheckError(f"{label}: its point {well['point']} is in no p-well, or on an edge")
            if region in named_wells:
                raise CheckError(f"{label}: its point is in the p-well of {named_wells[region]}")
            named_wells[region] = label
            first = next(iter(well_regions[region]))
            if plane.dnwell[first] != deep:
                raise CheckError(f"{label}: its point is in a p-well of another deep n-well")
            area, perimeter = plane.figures(well_regions[region])
            wells.append({"device": _text(well["device"], label), "net": _text(well["net"], label),
                          "area": _um(area, 2), "perimeter": _um(perimeter, 1)})
        area, perimeter = plane.figures(deep_regions[deep])
        found[name] = {"net": _text(item.get("net"), f"{where} net"),
                       "devices": [well["device"] for well in wells], "wells": wells,
                       "deep_nwell": {"area": _um(area, 2), "perimeter": _um(perimeter, 1)}}

    for label, cells in sorted(deep_regions.items()):
        if label not in named_deep:
            i, j = min(cells)
            raise CheckError(f"{cell.name}: the deep n-well at ({plane.xs[i] / 1000:g}, {plane.ys[j] / 1000:g}) um "
                             f"is in no pocket of the map")
    for label, cells in sorted(well_regions.items()):
        if label not in named_wells:
            i, j = min(cells)
            owner = named_deep[plane.dnwell[(i, j)]]
            raise CheckError(f"{cell.name}: the p-well at ({plane.xs[i] / 1000:g}, {plane.ys[j] / 1000:g}) um "
                             f"in pocket {owner} is not named in the map")
    return found


def wells_json(measured: dict, layout: str) -> dict:
    return {"generated": "measured by mallard_cells.vref.junction_check.measure_wells from the drawn "
                         "deep n-well and n-well paint",
            "layout": str(layout), "pockets": measured}


def write_wells(path: Path, measured: dict, layout: str) -> None:
    _pockets(measured, "the measured wells")
    Path(path).write_text(json.dumps(wells_json(measured, layout), indent=1) + "\n")


def read_wells(path: Path) -> dict:
    data = _read_json(path, "wells file")
    if not isinstance(data, dict) or set(data) - {"generated", "layout", "pockets"}:
        raise CheckError(f"{path}: a wells file holds generated, layout and pockets only")
    return _pockets(data.get("pockets"), f"wells file {path}")


def _read_json(path: Path, what: str):
    try:
        return json.loads(Path(path).read_text())
    except OSError as error:
        raise CheckError(f"cannot read the {what} {path}: {error.strerror or error}") from None
    except json.JSONDecodeError as error:
        raise CheckError(f"{path}: the {what} is not JSON: {error}") from None


# the check

def _verdict(name: str, value: float, table: float, note: str = "") -> Verdict:
    if not table > 0:
        return Verdict(name, value, table, None, False, f"the table gives {table:g}, so no ratio")
    ratio = value / table
    return Verdict(name, value, table, ratio, LOW * table <= value <= HIGH * table, note)


def _missing(name: str, note: str) -> Verdict:
    return Verdict(name, None, None, None, False, note)


def check(extracted: dict[str, Sums], table: dict, wells_measured: dict) -> list[Verdict]:
    """One verdict for each junction sum into VP and VREF, for M4's inner stack where either side
    has one, and for each p-well and deep n-well figure."""
    expected = table_sums(table)
    verdicts = []
    for node in NODES:
        if node not in extracted:
            raise CheckError(f"the extracted sums have no {node}")
        found, wanted = extracted[node], expected[node]
        verdicts.append(_verdict(f"junctions into {node}, area um2", found.area_um2, wanted.area_um2))
        verdicts.append(_verdict(f"junctions into {node}, perimeter um", found.perimeter_um, wanted.perimeter_um))
    for name in INNER_SETS:
        wanted, found = expected[name], extracted.get(name)
        if found is None:
            if wanted.area_um2 or wanted.perimeter_um:
                raise CheckError(f"the extracted sums have no {name}, which the table holds")
            continue
        if not (found.area_um2 or found.perimeter_um or wanted.area_um2 or wanted.perimeter_um):
            continue
        note = "scaled on its own by the sizing"
        verdicts.append(_verdict(f"junctions of {name} into vss, area um2", found.area_um2, wanted.area_um2, note))
        verdicts.append(_verdict(f"junctions of {name} into vss, perimeter um", found.perimeter_um,
                                 wanted.perimeter_um, note))

    table_pockets = _pockets(table.get("pockets"), "the sizing table")
    measured = _pockets(wells_measured, "the measured wells")
    for name, wanted in table_pockets.items():
        if name not in measured:
            verdicts.append(_missing(f"pocket {name}", "in the table, not measured"))
            continue
        found = measured[name]
        if found["net"] != wanted["net"]:
            verdicts.append(_missing(f"pocket {name}", f"its deep n-well is on {found['net']}, "
                                                       f"the table puts it on {wanted['net']}"))
        wells = {well["device"]: well for well in found["wells"]}
        for well in wanted["wells"]:
            label = f"p-well {name} {well['device']}"
            got = wells.pop(well["device"], None)
            if got is None:
                verdicts.append(_missing(label, "in the table, not measured"))
                continue
            if got["net"] != well["net"]:
                verdicts.append(_missing(label, f"measured on {got['net']}, the table puts it on {well['net']}"))
                continue
            leaks = [node for node in NODES if counts_for(well["net"], wanted["net"], node)]
            note = f"leaks into {' and '.join(leaks)}" if leaks else ""
            verdicts.append(_verdict(f"{label} ({well['net']} on {wanted['net']}), area um2",
                                     got["area"], well["area"], note))
            verdicts.append(_verdict(f"{label} ({well['net']} on {wanted['net']}), perimeter um",
                                     got["perimeter"], well["perimeter"], note))
        for device in wells:
            verdicts.append(_missing(f"p-well {name} {device}", "measured, not in the table"))
        label = f"deep n-well {name} ({wanted['net']})"
        verdicts.append(_verdict(f"{label}, area um2", found["deep_nwell"]["area"], wanted["deep_nwell"]["area"]))
        verdicts.append(_verdict(f"{label}, perimeter um", found["deep_nwell"]["perimeter"],
                                 wanted["deep_nwell"]["perimeter"]))
    for name in measured:
        if name not in table_pockets:
            verdicts.append(_missing(f"pocket {name}", "measured, not in the table"))
    return verdicts


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m mallard_cells.vref.junction_check",
                                     description=__doc__.split("\n\n")[0])
    parser.add_argument("--netlist", required=True, type=Path, help="flat extracted netlist of mallard_vref")
    parser.add_argument("--wells", required=True, type=Path, help="wells file written by write_wells")
    parser.add_argument("--table", required=True, type=Path, help="sizing table, cells/vref/sizing.json")
    args = parser.parse_args(argv)
    try:
        extracted = read_netlist(args.netlist)
        measured = read_wells(args.wells)
        table = _read_json(args.table, "sizing table")
        verdicts = check(extracted, table, measured)
    except CheckError as error:
        print(f"junction check cannot run, so it fails: {error}", file=sys.stderr)
        return 1
    for verdict in verdicts:
        print(verdict.line())
    failed = [verdict for verdict in verdicts if not verdict.holds]
    if failed:
        print(f"junction check fails: {len(failed)} of {len(verdicts)} items outside {LOW:g} to {HIGH:g} "
              f"of the table or missing")
        return 1
    print(f"junction check holds: {len(verdicts)} items within {LOW:g} to {HIGH:g} of the table")
    return 0


if __name__ == "__main__":
    sys.exit(main())
