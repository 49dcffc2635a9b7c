"""A second extraction of the reference's GDS with KLayout, to which the repaired netlist's
junction figures are held.

    python -m mallard_cells.vref.second_extraction --gds build/extracted/mallard_vref.gds \\
        --repaired build/vref/repaired/mallard_vref.spice --raw build/extracted/mallard_vref.spice

KLayout and Magic split a diffusion region alike. Each gate that touches the region gets an
equal share of its area and of its whole perimeter, gate edges included, whatever the gates'
widths. They differ on a device whose drain and source are one net. KLayout keeps its two sides
apart, while Magic gives it one side only and ext2spice then writes the whole node on the other.
The repaired netlist puts the drawn shares back on those devices, so every device can be held
to KLayout. The raw Magic figures are printed beside the others but not held to anything.
"""
from __future__ import annotations

import argparse
import re
import sys
import xml.etree.ElementTree as ElementTree
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from ..kit import VARIANT, pdk_root
from .extraction import MATCH, PORTS, ExtractionError, Terminal, Transistor, netlist_transistors

THIN = "sky130_fd_pr__nfet_01v8"
THICK = "sky130_fd_pr__nfet_g5v0d10v5"
METALS = ("li1", "met1", "met2", "met3", "met4", "met5")
CUTS = ("mcon", "via", "via2", "via3", "via4")    # each joins a metal to the next one up
FRONT = ("diff", "tap", "nsdm", "psdm", "poly", "licon1", "nwell", "hvi")
TOLERANCE = MATCH
FIGURES = ("ad", "as", "pd", "ps")
GDS_HEADER = b"\x00\x06\x00\x02"


def kit_layers(path: Path | None = None) -> dict[str, tuple[int, int]]:
    """GDS layer and datatype by the kit's name (diff.drawing), from its KLayout layer properties."""
    if path is None:
        try:
            path = pdk_root() / "libs.tech" / "klayout" / "tech" / f"{VARIANT}.lyp"
        except RuntimeError as error:
            raise ExtractionError(str(error)) from None
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise ExtractionError(f"{path}: the kit's layer properties cannot be read: {error}") from None
    found: dict[str, set[tuple[int, int]]] = defaultdict(set)
    for entry in root.iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        match = re.fullmatch(r"\s*(\d+)/(\d+)(@\d+)?\s*", source or "")
        if name and match:
            found[name.split(" - ")[0].strip()].add((int(match[1]), int(match[2])))
    needed = [f"{name}.drawing" for name in FRONT + METALS + CUTS]
    needed += [f"{metal}.{purpose}" for metal in METALS for purpose in ("pin", "label")]
    missing = [name for name in needed if name not in found]
    if missing:
        raise ExtractionError(f"{path} names no layer {', '.join(missing)}")
    doubtful = [name for name in needed if len(found[name]) > 1]
    if doubtful:
        raise ExtractionError(f"{path} gives {', '.join(doubtful)} more than one layer")
    return {name: found[name].pop() for name in needed}


# KLayout's extraction

def _read(gds: Path):
    path = Path(gds)
    if not path.is_file():
        raise ExtractionError(f"{path}: no such GDS")
    with path.open("rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise ExtractionError(f"{path} is not a GDS stream (it does not begin with a HEADER record)")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise ExtractionError(f"{path}: KLayout cannot read it: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ExtractionError(f"{path} holds {len(tops)} top cells, not one")
    return layout, tops[0]


def _labels(layout, top, layers) -> dict[str, set[str]]:
    """Text strings on each metal's label and pin layers, in the top cell itself."""
    found = {}
    for metal in METALS:
        strings = set()
        for purpose in ("label", "pin"):
            index = layout.find_layer(*layers[f"{metal}.{purpose}"])
            if index is not None:
                strings |= {shape.text_string for shape in top.shapes(index).each(db.Shapes.STexts)}
        if strings:
            found[metal] = strings
    return found


def extract(gds: Path, lyp: Path | None = None) -> list[Transistor]:
    """Every n-channel transistor of the GDS with the nets that its labels name."""
    layers = kit_layers(lyp)
    layout, top = _read(gds)
    labels = _labels(layout, top, layers)
    if not labels:
        raise ExtractionError(f"{gds}: the top cell {top.name} has no label on li1 or a metal")
    highest = max(METALS.index(metal) for metal in labels)
    top.flatten(True)

    # the p-substrate is everything outside the wells, so it needs a shape of its own
    extent = layout.insert_layer(db.LayerInfo())
    top.shapes(extent).insert(top.bbox().enlarged(round(1.0 / layout.dbu)))

    try:
        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        l2n.threads = 1

        def drawn(name):
            return l2n.make_polygon_layer(layout.layer(*layers[name]), name)

        def derived(region, name):
            l2n.register(region, name)
            return region

        diff, tap, nsdm, psdm, poly, licon, nwell, hvi = (drawn(f"{name}.drawing") for name in FRONT)
        chip = l2n.make_polygon_layer(extent, "extent")

        # front end
        ndiff = derived(diff & nsdm, "ndiff")
        gate = derived(poly & ndiff, "gate")
        sd = derived(ndiff - gate, "sd")
        thick = derived(gate & hvi, "thick_gate")
        thin = derived(gate - hvi, "thin_gate")
        ptap = derived(tap & psdm, "ptap")
        # the n-well ring of each pocket keeps its p-well apart from the substrate
        body = derived(chip - nwell, "body")

        stray = (poly & diff) - nsdm
        if not stray.is_empty():
            raise ExtractionError(f"{gds}: {stray.count()} gates lie outside n+ implant; only n-channel "
                                  f"devices are extracted")
        # KLayout counts only the gates of one extractor when it splits a region
        mixed = sd.interacting(thin).interacting(thick)
        if not mixed.is_empty():
            raise ExtractionError(f"{gds}: {mixed.count()} diffusion regions touch both thin- and "
                                  f"thick-oxide gates, which KLayout would split wrongly")

        l2n.extract_devices(db.DeviceExtractorMOS4Transistor(THIN), {"SD": sd, "G": thin, "P": poly, "W": body})
        l2n.extract_devices(db.DeviceExtractorMOS4Transistor(THICK), {"SD": sd, "G": thick, "P": poly, "W": body})

        # wiring up to the highest labelled metal
        metals, texts = [], []
        for metal in METALS[:highest + 1]:
            region = derived(drawn(f"{metal}.drawing") + drawn(f"{metal}.pin"), metal)
            metals.append(region)
            texts.append([l2n.make_text_layer(layout.layer(*layers[f"{metal}.{purpose}"]), f"{metal}.{purpose}.text")
                          for purpose in ("label", "pin")])
        cuts = [drawn(f"{cut}.drawing") for cut in CUTS[:highest]]
        for region in [sd, ptap, poly, licon, body, *metals, *cuts]:
            l2n.connect(region)
        for lower in (sd, ptap, poly):
            l2n.connect(lower, licon)
        l2n.connect(body, ptap)
        l2n.connect(licon, metals[0])
        for index, cut in enumerate(cuts):
            l2n.connect(metals[index], cut)
            l2n.connect(cut, metals[index + 1])
        for metal, layer_texts in zip(metals, texts):
            for text in layer_texts:
                l2n.connect(metal, text)

        l2n.extract_netlist()
    except RuntimeError as error:
        raise ExtractionError(f"{gds}: KLayout's extraction failed: {error}") from None

    problems = [entry.message for entry in l2n.each_log_entry()
                if entry.severity in (db.LogEntryData.Warning, db.LogEntryData.Error)]
    if problems:
        raise ExtractionError(f"{gds}: KLayout reports {len(problems)} problems, the first: {problems[0]}")
    circuit = l2n.netlist().circuit_by_name(top.name)
    if circuit is None:
        raise ExtractionError(f"{gds}: KLayout's netlist has no circuit {top.name}")
    return _transistors(circuit, labels, gds)


def _transistors(circuit, labels: dict[str, set[str]], gds) -> list[Transistor]:
    names = [net.expanded_name() for net in circuit.each_net()]
    shorted = sorted(name for name in names if "," in name)
    if shorted:
        raise ExtractionError(f"{gds}: one net carries the labels {shorted[0]}")
    split = sorted({name for name in names if names.count(name) > 1 and not name.startswith("$")})
    if split:
        raise ExtractionError(f"{gds}: the label {split[0]} names {names.count(split[0])} unconnected nets")
    stranded = sorted(set().union(*labels.values()) - set(names))
    if stranded:
        raise ExtractionError(f"{gds}: the label {stranded[0]} lies on no connected shape")

    found = []
    for device in circuit.each_device():
        nets = {}
        for terminal in ("D", "G", "S", "B"):
            net = device.net_for_terminal(terminal)
            if net is None:
                raise ExtractionError(f"{gds}: terminal {terminal} of device {device.expanded_name()} is open")
            nets[terminal] = net.expanded_name()
        value = device.parameter
        found.append(Transistor(device.device_class().name, value("W"), value("L"), nets["G"], nets["B"],
                                Terminal(nets["D"], value("AD"), value("PD")),
                                Terminal(nets["S"], value("AS"), value("PS"))))
    if not found:
        raise ExtractionError(f"{gds}: KLayout finds no transistor")
    return found


# one device against the other

def _node(name: str) -> str:
    return name if name in PORTS else "inner"


def _order(transistor: Transistor) -> tuple:
    return (transistor.model, transistor.w, transistor.l, transistor.gate, transistor.body,
            transistor.drain.node, transistor.drain.area, transistor.drain.perimeter,
            transistor.source.node, transistor.source.area, transistor.source.perimeter)


def differences(klayout: Transistor, netlist: Transistor) -> dict[str, float]:
    """The netlist device's ad, as, pd and ps less KLayout's, each terminal taken by its net.

    Where both of KLayout's terminals could stand for either one (two inner nets, or one net
    on both sides), the reading with the smaller largest difference is taken.
    """
    readings = []
    for first, second in ((klayout.drain, klayout.source), (klayout.source, klayout.drain)):
        if (_node(first.node), _node(second.node)) == (_node(netlist.drain.node), _node(netlist.source.node)):
            readings.append({"ad": netlist.drain.area - first.area, "as": netlist.source.area - second.area,
                             "pd": netlist.drain.perimeter - first.perimeter,
                             "ps": netlist.source.perimeter - second.perimeter})
    if not readings:
        raise ExtractionError(f"the drain and source nets of {describe(klayout)} and {describe(netlist)} differ")
    return min(readings, key=lambda reading: max(abs(value) for value in reading.values()))


@dataclass(frozen=True)
class Pair:
    klayout: Transistor | None
    netlist: Transistor | None
    difference: dict[str, float] | None = None

    @property
    def worst(self) -> tuple[str, float] | None:
        if self.difference is None:
            return None
        figure = max(FIGURES, key=lambda name: abs(self.difference[name]))
        return figure, self.difference[figure]

    @property
    def holds(self) -> bool:
        return self.worst is not None and abs(self.worst[1]) <= TOLERANCE

    def line(self) -> str:
        if self.klayout is None:
            return f"no partner   {describe(self.netlist)} in the netlist has none in KLayout's extraction"
        if self.netlist is None:
            return f"no partner   {describe(self.klayout)} in KLayout's extraction has none in the netlist"
        figure, value = self.worst
        unit = "um2" if figure in ("ad", "as") else "um"
        text = (f"{'holds' if self.holds else 'differs':<12} {describe(self.netlist)}: largest difference "
                f"{abs(value):.4f} {unit} ({figure})")
        if not self.holds:
            text += f"; netlist {figures(self.netlist)}, KLayout {figures(self.klayout)}"
        return text


def describe(transistor: Transistor) -> str:
    return (f"{transistor.model.removeprefix('sky130_fd_pr__')} w {transistor.w:g} l {transistor.l:g} "
            f"gate {transistor.gate} body {transistor.body} {transistor.drain.node}/{transistor.source.node}")


def figures(transistor: Transistor) -> str:
    return (f"ad {transistor.drain.area:g} as {transistor.source.area:g} "
            f"pd {transistor.drain.perimeter:g} ps {transistor.source.perimeter:g}")


def _fits(klayout: Transistor, netlist: Transistor) -> bool:
    return all(abs(value) <= TOLERANCE for value in differences(klayout, netlist).values())


def _match(klayout: list[Transistor], netlist: list[Transistor]) -> dict[int, int]:
    """The most pairs within the tolerance, netlist index by KLayout index (augmenting paths)."""
    fits = [[_fits(left, right) for right in netlist] for left in klayout]
    partner: dict[int, int] = {}

    def augment(left: int, seen: set[int]) -> bool:
        for right, fit in enumerate(fits[left]):
            if fit and right not in seen:
                seen.add(right)
                if right not in partner or augment(partner[right], seen):
                    partner[right] = left
                    return True
        return False

    for left in range(len(klayout)):
        augment(left, set())
    return {left: right for right, left in partner.items()}


def compare(klayout: list[Transistor], netlist: list[Transistor]) -> list[Pair]:
    """Each device of one list with its partner in the other.

    Partners share model, size, gate, body and the unordered pair of drain and source nets,
    inner nets named alike. Among such devices the pairing that fits most of them is taken,
    and the rest are paired closest first, so the outcome does not depend on either list's order.
    """
    groups: dict[tuple, tuple[list, list]] = defaultdict(lambda: ([], []))
    for transistor in klayout:
        groups[transistor.key()][0].append(transistor)
    for transistor in netlist:
        groups[transistor.key()][1].append(transistor)

    pairs = []
    for key in sorted(groups, key=repr):
        left, right = (sorted(side, key=_order) for side in groups[key])
        matched = _match(left, right)
        pairs += [Pair(left[index], right[other], differences(left[index], right[other]))
                  for index, other in matched.items()]
        rest_left = [item for index, item in enumerate(left) if index not in matched]
        rest_right = [item for index, item in enumerate(right) if index not in matched.values()]
        while rest_left and rest_right:
            candidates = [(max(abs(value) for value in differences(a, b).values()), i, j)
                          for i, a in enumerate(rest_left) for j, b in enumerate(rest_right)]
            _, i, j = min(candidates)
            pairs.append(Pair(rest_left[i], rest_right[j], differences(rest_left[i], rest_right[j])))
            del rest_left[i], rest_right[j]
        pairs += [Pair(item, None) for item in rest_left] + [Pair(None, item) for item in rest_right]
    return sorted(pairs, key=lambda pair: (pair.holds, _order(pair.netlist or pair.klayout)))


# sums per net and body

def junction_sums(transistors: list[Transistor]) -> dict[tuple[str, str], tuple[float, float]]:
    """Drain and source area and perimeter summed by (net, body), inner nets together."""
    sums: dict[tuple[str, str], list[float]] = defaultdict(lambda: [0.0, 0.0])
    for transistor in transistors:
        for terminal in (transistor.drain, transistor.source):
            entry = sums[(_node(terminal.node), _node(transistor.body))]
            entry[0] += terminal.area
            entry[1] += terminal.perimeter
    return {key: (area, perimeter) for key, (area, perimeter) in sums.items()}


def _rank(name: str) -> int:
    return PORTS.index(name) if name in PORTS else len(PORTS)


def table(klayout: list[Transistor], repaired: list[Transistor], raw: list[Transistor]) -> str:
    """The sums of the three netlists side by side, as an RST simple table."""
    columns = [junction_sums(items) for items in (klayout, repaired, raw)]
    keys = sorted(set().union(*columns), key=lambda key: (_rank(key[0]), key[0], _rank(key[1]), key[1]))
    header = ["net", "body", "area KLayout", "area repaired", "area Magic", "perim. KLayout",
              "perim. repaired", "perim. Magic"]
    rows = [[net, body] + [f"{column.get((net, body), (0.0, 0.0))[figure]:.4f}"
                           for figure in (0, 1) for column in columns]
            for net, body in keys]
    widths = [max(len(row[index]) for row in [header] + rows) for index in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def line(row):
        return "  ".join(cell.ljust(width) if index < 2 else cell.rjust(width)
                         for index, (cell, width) in enumerate(zip(row, widths))).rstrip()

    return "\n".join([rule, line(header), rule] + [line(row) for row in rows] + [rule])


def read_netlist(path: Path) -> list[Transistor]:
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ExtractionError(f"{path}: {error}") from None
    return [transistor for _, transistor, _ in netlist_transistors(text)]


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m mallard_cells.vref.second_extraction",
                                     description="The repaired netlist's junctions against KLayout's extraction.")
    parser.add_argument("--gds", type=Path, required=True, help="the GDS that signoff's Magic wrote")
    parser.add_argument("--repaired", type=Path, required=True, help="netlist of extraction.py repair")
    parser.add_argument("--raw", type=Path, required=True, help="signoff's netlist before the repair")
    arguments = parser.parse_args(argv)
    try:
        klayout = extract(arguments.gds)
        repaired = read_netlist(arguments.repaired)
        raw = read_netlist(arguments.raw)
        pairs = compare(klayout, repaired)
    except ExtractionError as error:
        print(f"second extraction cannot run, so it fails: {error}", file=sys.stderr)
        return 1
    for pair in pairs:
        print(pair.line())
    failed = [pair for pair in pairs if not pair.holds]
    print(f"{len(klayout)} transistors from KLayout, {len(repaired)} in the repaired netlist")
    print()
    print("Junction area (um2) and perimeter (um) by net and body:")
    print()
    print(table(klayout, repaired, raw))
    print()
    if failed:
        print(f"second extraction fails: {len(failed)} of {len(pairs)} devices differ by more than "
              f"{TOLERANCE:g} um or um2 or have no partner")
        return 1
    print(f"second extraction holds: {len(pairs)} devices agree within {TOLERANCE:g} um and um2")
    return 0


if __name__ == "__main__":
    sys.exit(main())
