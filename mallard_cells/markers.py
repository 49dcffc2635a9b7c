from __future__ import annotations

import math
import re
from collections.abc import Sequence
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from .drawing import MARKER_LAYER

RING_LABEL = "mallard_guard_ring"
DUMMY_LABEL = "mallard_dummy"
RING_SYMBOL = "guard_ring.sym"
POLARITIES = ("p", "n")

# One Magic unit is 10 nm at magscale 1 1. The reader applies each file's own magscale on top
# of this, and a 1 nm database unit holds both the 5 nm and the 10 nm grid exactly.
MAG_LAMBDA_UM = 0.01
MAG_DBU_UM = 0.001

TAP_LAYERS = {
    "p": ("psubdiff", "mvpsubdiff", "psubdiffcont", "mvpsubdiffcont"),
    "n": ("nsubdiff", "mvnsubdiff", "nsubdiffcont", "mvnsubdiffcont"),
}
CHANNEL_LAYERS = ("nmos", "pmos", "nmoslvt", "pmoslvt", "pmosmvt", "pmoshvt", "nnmos",
                  "mvnmos", "mvpmos", "mvnnmos", "mvnmosesd", "mvpmosesd")

# KLayout passes over a line it does not know without a warning, so every line is checked here first
MAG_KEYWORDS = {"magic", "tech", "magscale", "timestamp", "<<", "rect", "tri", "use", "array",
                "transform", "box", "label", "rlabel", "flabel", "port", "string"}

SCHEMATIC_FIELDS = {
    # b: a {braced} string, n: a number
    "v": "b", "G": "b", "K": "b", "V": "b", "S": "b", "E": "b", "F": "b",
    "T": "bnnnnnnb",
    "N": "nnnnb",
    "C": "bnnnnb",
    "L": "nnnnnb",
    "B": "nnnnnb",
    "A": "nnnnnnb",
}
_KEY = re.compile(r"([^\s=\";]+)=")


class MarkerError(RuntimeError):
    """An input that cannot be read, so the markers cannot be checked."""


@dataclass(frozen=True)
class Declared:
    """What the schematic asks for: guard rings by tap polarity and dummy gates."""

    rings: dict[str, int]
    dummies: int


@dataclass
class MarkerResult:
    cell: str
    rings: dict[str, int]
    dummies: int
    declared: Declared
    problems: list[str] = field(default_factory=list)

    @property
    def passed(self) -> bool:
        return not self.problems

    def summary(self) -> str:
        rings = sum(self.rings.values())
        kinds = ", ".join(f"{self.rings[polarity]} {polarity}+" for polarity in POLARITIES
                          if self.rings[polarity])
        text = f"{self.cell}: {rings} ring{'' if rings == 1 else 's'}"
        if kinds:
            text += f" ({kinds})"
        text += f", {self.dummies} {'dummy' if self.dummies == 1 else 'dummies'}, "
        if self.passed:
            return text + "markers hold"
        count = len(self.problems)
        return text + f"{count} problem{'' if count == 1 else 's'}"


def _um(value: int) -> str:
    return f"{value * MAG_DBU_UM:.3f}"


def _place(box: kdb.Box) -> str:
    return f"({_um(box.left)}, {_um(box.bottom)})-({_um(box.right)}, {_um(box.top)}) um"


# schematic

def _records(text: str, path: Path) -> list[tuple[int, list[tuple[bool, str]]]]:
    """Records of an xschem file as (line, [(braced, token), ...]).

    A braced field ends at the first unescaped closing brace and can span lines, and a
    backslash escapes the next character, as xschem itself reads them.
    """
    records = []
    tokens: list[tuple[bool, str]] = []
    line = start = 1
    position, end = 0, len(text)
    while position < end:
        char = text[position]
        if char == "\n":
            if tokens:
                records.append((start, tokens))
                tokens = []
            line += 1
            position += 1
        elif char in " \t\r":
            position += 1
        elif char == "{":
            if not tokens:
                start = line
            opened = line
            chars = []
            position += 1
            while True:
                if position >= end:
                    raise MarkerError(f"{path}:{opened}: a {{ is never closed")
                char = text[position]
                if char == "\\" and position + 1 < end:
                    char = text[position + 1]
                    position += 1
                elif char == "}":
                    break
                line += char == "\n"
                chars.append(char)
                position += 1
            tokens.append((True, "".join(chars)))
            position += 1
        else:
            if not tokens:
                start = line
            word_end = position
            while word_end < end and text[word_end] not in " \t\r\n{":
                word_end += 1
            tokens.append((False, text[position:word_end]))
            position = word_end
    if tokens:
        records.append((start, tokens))
    return records


def _number(token: tuple[bool, str]) -> float | None:
    braced, text = token
    if braced:
        return None
    try:
        value = float(text)
    except ValueError:
        return None
    return value if math.isfinite(value) else None


def _check_fields(tag: str, fields: list[tuple[bool, str]], where: str) -> None:
    if tag == "P":
        # layer, point count, the points, attributes
        count = _number(fields[1]) if len(fields) > 1 else None
        if count is None or count != int(count) or count < 0:
            raise MarkerError(f"{where}: polygon record without a point count")
        kinds = "nn" + "n" * 2 * int(count) + "b"
    else:
        kinds = SCHEMATIC_FIELDS[tag]
    if len(fields) != len(kinds):
        raise MarkerError(f"{where}: {tag} record has {len(fields)} fields, not {len(kinds)}")
    for kind, token in zip(kinds, fields):
        if kind == "b" and not token[0]:
            raise MarkerError(f"{where}: {tag} record has {token[1]!r} where a {{braced}} field belongs")
        if kind == "n" and _number(token) is None:
            raise MarkerError(f"{where}: {tag} record has {token[1]!r} where a number belongs")


def _attributes(text: str, where: str) -> dict[str, str]:
    """key=value pairs of an xschem property string; a value can be "quoted"."""
    found = {}
    position, end = 0, len(text)
    while True:
        while position < end and text[position].isspace():
            position += 1
        if position >= end:
            return found
        match = _KEY.match(text, position)
        if not match:
            raise MarkerError(f"{where}: cannot read the attributes at {text[position:position + 30]!r}")
        key = match.group(1)
        position = match.end()
        if position < end and text[position] == '"':
            chars = []
            position += 1
            while position < end and text[position] != '"':
                if text[position] == "\\" and position + 1 < end:
                    position += 1
                chars.append(text[position])
                position += 1
            if position >= end:
                raise MarkerError(f"{where}: the quoted value of {key} is never closed")
            position += 1
            if position < end and not text[position].isspace():
                raise MarkerError(f"{where}: text runs on after the quoted value of {key}")
            value = "".join(chars)
        else:
            chars = []
            while position < end and not text[position].isspace():
                if text[position] == "\\" and position + 1 < end:
                    position += 1
                elif text[position] == ";":
                    # xschem takes a ; as a separator and this reader does not, so it is refused
                    raise MarkerError(f"{where}: a ; in the value of {key}")
                chars.append(text[position])
                position += 1
            value = "".join(chars)
        if key in found:
            raise MarkerError(f"{where}: {key} is given twice")
        found[key] = value


def read_schematic(path: Path) -> Declared:
    """Guard rings and dummies declared by the instances of an xschem schematic."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MarkerError(f"{path}: cannot read the schematic ({error})") from None
    records = _records(text, path)
    if not records or records[0][1][0] != (False, "v") or len(records[0][1]) != 2 \
            or "xschem version=" not in records[0][1][1][1]:
        raise MarkerError(f"{path}: not an xschem file, no v {{xschem version=...}} record first")

    rings = dict.fromkeys(POLARITIES, 0)
    dummies = 0
    for line, tokens in records:
        where = f"{path}:{line}"
        braced, tag = tokens[0]
        if tag in ("[", "]"):
            raise MarkerError(f"{where}: embedded symbols are not read by the marker check")
        if braced or (tag not in SCHEMATIC_FIELDS and tag != "P"):
            raise MarkerError(f"{where}: unknown record {tag!r}")
        _check_fields(tag, tokens[1:], where)
        if tag != "C":
            continue

        symbol = tokens[1][1]
        rotation, flip = _number(tokens[4]), _number(tokens[5])
        if rotation not in (0, 1, 2, 3) or flip not in (0, 1):
            raise MarkerError(f"{where}: rotation {tokens[4][1]} and flip {tokens[5][1]} of {symbol}")
        found = _attributes(tokens[6][1], where)
        name = found.get("name", "?")
        if Path(symbol).name == RING_SYMBOL:
            polarity = found.get("polarity")
            if polarity not in POLARITIES:
                raise MarkerError(f"{where}: guard ring {name} has polarity={polarity}, not p or n")
            rings[polarity] += 1
        if "dummies" in found:
            value = found["dummies"]
            if not re.fullmatch(r"[0-9]+", value):
                raise MarkerError(f"{where}: {name} has dummies={value}, not a count")
            dummies += int(value)
    return Declared(rings, dummies)


# layout

def _check_mag_text(path: Path) -> None:
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise MarkerError(f"{path}: cannot read the layout ({error})") from None
    if not lines or lines[0] != "magic":
        raise MarkerError(f"{path}: not a Magic database")
    for number, line in enumerate(lines, start=1):
        words = line.split(maxsplit=1)
        if words and words[0] not in MAG_KEYWORDS:
            raise MarkerError(f"{path}:{number}: unreadable line {line!r}")
    if [line for line in lines if line.strip()][-1] != "<< end >>":
        raise MarkerError(f"{path}: truncated, no << end >>")


def read_layout(path: Path, search: Sequence[Path] = ()) -> kdb.Layout:
    """A .mag file and its subcells, looked up in its own folder and then in `search`."""
    path = Path(path)
    if not path.is_file():
        raise MarkerError(f"{path}: no such layout")
    _check_mag_text(path)
    folders = [path.parent.resolve()] + [Path(folder).resolve() for folder in search]

    options = kdb.LoadLayoutOptions()
    options.mag_lambda = MAG_LAMBDA_UM
    options.mag_dbu = MAG_DBU_UM
    options.mag_keep_layer_names = True
    options.mag_merge = False
    options.mag_library_paths = [str(folder) for folder in folders]
    layout = kdb.Layout()
    try:
        layout.read(str(path), options)
    except RuntimeError as error:
        raise MarkerError(f"{path}: KLayout cannot read it ({error})") from None
    try:
        tops = layout.top_cells()
    except RuntimeError:
        # a hierarchy that loops has no top cell, and KLayout reports an internal error
        tops = []
    if not tops:
        raise MarkerError(f"{path}: no top cell")
    if len(tops) > 1:
        raise MarkerError(f"{path}: {len(tops)} top cells, not one")

    # a subcell that is not found is left as an empty ghost cell, with only a warning
    for cell in layout.each_cell():
        if cell.cell_index() == tops[0].cell_index():
            continue
        if cell.is_ghost_cell():
            raise MarkerError(f"{path}: subcell {cell.name} is not in {', '.join(map(str, folders))}")
        files = [folder / f"{cell.name}.mag" for folder in folders if (folder / f"{cell.name}.mag").is_file()]
        if not files:
            raise MarkerError(f"{path}: the file of subcell {cell.name} is not in "
                              f"{', '.join(map(str, folders))}")
        _check_mag_text(files[0])
    return layout


def _region(layout: kdb.Layout, cell: kdb.Cell, names) -> kdb.Region:
    region = kdb.Region()
    for index in layout.layer_indexes():
        if layout.get_info(index).name in names:
            region.insert(cell.begin_shapes_rec(index))
    return region


def _labels(layout: kdb.Layout, cell: kdb.Cell, name: str) -> list[tuple[str, kdb.Point]]:
    found = []
    for index in layout.layer_indexes():
        if layout.get_info(index).name == name:
            found += [(text.string, text.position()) for text in kdb.Texts(cell.begin_shapes_rec(index)).each()]
    return found


def check_markers(mag: Path, schematic: Path, search: Sequence[Path] = ()) -> MarkerResult:
    """Check the guard ring and dummy markers of a layout against its schematic."""
    return check_declared(mag, read_schematic(schematic), search)


def check_declared(mag: Path, declared: Declared, search: Sequence[Path] = ()) -> MarkerResult:
    """Check the guard ring and dummy markers of a layout against the counts declared for it."""
    layout = read_layout(mag, search)
    top = layout.top_cell()
    cell = top.name
    result = MarkerResult(cell, dict.fromkeys(POLARITIES, 0), 0, declared)
    problems = result.problems

    # corner-touching shapes stay apart, so a ring closed only at a corner is open
    shapes = sorted(_region(layout, top, (MARKER_LAYER,)).merged(True, 0).each(), key=lambda shape: shape.bbox())
    taps = {polarity: _region(layout, top, names) for polarity, names in TAP_LAYERS.items()}
    all_taps = taps["p"] + taps["n"]
    channel = _region(layout, top, CHANNEL_LAYERS)

    # labels onto shapes
    owners: list[list[str]] = [[] for _ in shapes]
    for text, point in _labels(layout, top, MARKER_LAYER):
        hits = [index for index, shape in enumerate(shapes) if shape.inside(point)]
        if not hits:
            problems.append(f"{cell}: comment label {text} at ({_um(point.x)}, {_um(point.y)}) um "
                            f"is on no comment shape")
        for index in hits:
            owners[index].append(text)

    for shape, texts in zip(shapes, owners):
        place = _place(shape.bbox())
        marker = kdb.Region(shape)
        if len(texts) != 1:
            what = "no label" if not texts else f"{len(texts)} labels ({', '.join(sorted(texts))})"
            problems.append(f"{cell}: comment shape at {place} has {what}, so it is no marker")
        elif texts[0] == RING_LABEL:
            if shape.holes() != 1:
                problems.append(f"{cell}: guard ring marker at {place} is not a closed ring "
                                f"({shape.holes()} holes)")
                continue
            under = [polarity for polarity in POLARITIES if not (marker & taps[polarity]).is_empty()]
            if len(under) != 1:
                what = "no tap" if not under else "both p and n tap"
                problems.append(f"{cell}: guard ring marker at {place} has {what} under it")
                continue
            result.rings[under[0]] += 1

            # a closed marker wholly over tap leaves a closed tap ring under it
            gaps = list((marker - all_taps).merged(True, 0).each())
            if gaps:
                problems.append(f"{cell}: the {under[0]}+ tap under the guard ring marker at {place} "
                                f"is open, {len(gaps)} gap(s), first at {_place(gaps[0].bbox())}")
        elif texts[0] == DUMMY_LABEL:
            result.dummies += 1
            if not shape.is_box():
                problems.append(f"{cell}: dummy marker at {place} is not a rectangle")
                continue
            bare = list((marker - channel).merged(True, 0).each())
            if bare:
                problems.append(f"{cell}: dummy marker at {place} is not wholly over a channel, "
                                f"bare at {_place(bare[0].bbox())}")
        else:
            problems.append(f"{cell}: comment shape at {place} has the unknown label {texts[0]}")

    # counts against the schematic
    for polarity in POLARITIES:
        found, wanted = result.rings[polarity], declared.rings[polarity]
        if found != wanted:
            problems.append(f"{cell}: {found} {polarity}+ guard ring marker(s) in the layout, "
                            f"{wanted} {RING_SYMBOL} with polarity={polarity} in the schematic")
    if result.dummies != declared.dummies:
        problems.append(f"{cell}: {result.dummies} dummy marker(s) in the layout, the schematic "
                        f"declares {declared.dummies} (dummies=)")
    return result


def check_cell(name: str, build: Path, search: Sequence[Path] = ()) -> MarkerResult:
    """Check a built test cell, build/mag/NAME.mag against build/xschem/NAME.sch."""
    build = Path(build)
    return check_markers(build / "mag" / f"{name}.mag", build / "xschem" / f"{name}.sch", search)
