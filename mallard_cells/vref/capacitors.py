"""The output capacitors of the reference: MiM units on one shared bottom-plate sheet.

CO and CR are drawn here, not by the kit's generator, so that every unit shares one VSS metal 3
sheet as its bottom plate at the capm.2a spacing. All lengths are integer nanometres on the 5 nm
grid, with the origin at the lower left of the sheet.
"""

from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from ..drawing import Drawing
from ..geometry import GRID_NM, Rect
from ..kit import ParameterError, count, length_nm
from ..magic import MagicScript, run_magic

MODEL = "sky130_fd_pr__cap_mim_m3_1"
NETS = ("vo", "vref")
# the capacitors of the sizing table and the net of their top plates
SIZING_NETS = {"CO": "vo", "CR": "vref"}

# rules, in nm; Magic's figures for contact areas (the cut with its border) where they differ.
# Magic cuts via2 and via3 with a 40 and 60 nm border, via4 with 190 nm, mimcc with 60 nm
CAPM_SPACE = 840              # capm.2a
SHEET_AROUND_CAPM = 140       # capm.3
CAPM_AROUND_MIMCC = 80        # capm.4 - via3.4: the via3 cuts 0.14 um inside the unit
M4_AROUND_MIMCC = 5           # met4.3 - via3.4: metal 4 0.065 um around the cuts
M3_TO_CAPM = 1340             # Magic capm.11; KLayout capm.2b_a is 1.2 um from the unit + 0.14
VIA2_TO_CAPM = 100            # capm.8 - via2.4
VIA2 = 280                    # via2.1a + 2 * via2.4
M3_AROUND_VIA2 = 25           # met3.4 - via2.4
M2_AROUND_VIA2 = 45           # via2.4a - via2.4, on every side (0.085 um around the cut)
M3_AROUND_VIA3 = 30           # via3.5 - via3.4
VIA4 = 1180                   # via4.1 + 2 * via4.4
M5_AROUND_VIA4 = 120          # met5.3 - via4.4
M5_WIDTH = 1600               # met5.1
WIDE_METAL_SPACE = 400        # met3.3d, met4.5b: spacing to metal wider than 3 um

UNIT_MIN = 10_000             # the free slot must hold the pads and a VSS island
UNIT_MAX = 30_000             # the kit's largest unit (wmax, lmax)

# the landing of one net in a free slot, in the frame of the side its metal 4 enters by:
# a runs along that side from the side's middle, d into the slot from its edge
PAD_DEPTH = M3_TO_CAPM - CAPM_SPACE          # pad edge to the slot's edge: capm.11 to the unit
PAD_VIA3 = 2 * 200 + 200 + 2 * 60            # two via3 cuts a side, 0.72 um
PAD_VIA2 = 2 * 200 + 200 + 2 * 40            # two via2 cuts a side, 0.68 um
PAD_M3_AROUND = M3_AROUND_VIA3 + 10         # pad metal 3 around the via3 area
PAD_CUT_GAP = 200                            # via3 area to via2 area
PLATE_INSET = CAPM_AROUND_MIMCC - M4_AROUND_MIMCC   # a unit's metal 4 plate inside its mimcap

_V3 = Rect(-PAD_VIA3 // 2, PAD_DEPTH + PAD_M3_AROUND, PAD_VIA3 // 2, PAD_DEPTH + PAD_M3_AROUND + PAD_VIA3)
_PAD_TOP = _V3.y1 + PAD_M3_AROUND
_V2 = Rect(_V3.x1 + PAD_CUT_GAP, PAD_DEPTH + M2_AROUND_VIA2,
           _V3.x1 + PAD_CUT_GAP + PAD_VIA2, PAD_DEPTH + M2_AROUND_VIA2 + PAD_VIA2)
LOCAL_LANDING = _V2.grown(M2_AROUND_VIA2)
LOCAL_PAD = Rect(_V3.x0 - PAD_M3_AROUND, PAD_DEPTH, LOCAL_LANDING.x1, _PAD_TOP)
LOCAL_VIA3 = _V3
LOCAL_VIA2 = _V2
LOCAL_WIRE_WIDTH = _V3.width + 2 * PAD_M3_AROUND
LOCAL_WINDOW = LOCAL_PAD.grown(WIDE_METAL_SPACE)
# the VSS island keeps this far inside a free slot: clear of the windows by 0.3 um of sheet
ISLAND_INSET = LOCAL_WINDOW.y1 + 300
TIE_VIA3 = 5 * 400 + 2 * 60 + 200            # the island's via3 patch onto the sheet, 2.32 um

SIDES = {"left": (-1, 0), "right": (1, 0), "bottom": (0, -1), "top": (0, 1)}


def _mid(lo: int, hi: int) -> int:
    """The middle of lo..hi, down to the 5 nm grid."""
    return lo + (hi - lo) // (2 * GRID_NM) * GRID_NM


def _to_side(local: Rect, slot: Rect, side: str) -> Rect:
    """A rectangle of the landing's frame placed on one side of a free slot."""
    cx, cy = _mid(slot.x0, slot.x1), _mid(slot.y0, slot.y1)
    if side == "bottom":
        points = [(cx + a, slot.y0 + d) for a, d in ((local.x0, local.y0), (local.x1, local.y1))]
    elif side == "top":
        points = [(cx - a, slot.y1 - d) for a, d in ((local.x0, local.y0), (local.x1, local.y1))]
    elif side == "left":
        points = [(slot.x0 + d, cy - a) for a, d in ((local.x0, local.y0), (local.x1, local.y1))]
    else:
        points = [(slot.x1 - d, cy + a) for a, d in ((local.x0, local.y0), (local.x1, local.y1))]
    (x0, y0), (x1, y1) = points
    return Rect(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))


def subtract(base: Rect, holes) -> list[Rect]:
    """base less the holes, as disjoint rectangles: vertical slabs, merged across equal ones."""
    cut = [Rect(max(h.x0, base.x0), max(h.y0, base.y0), min(h.x1, base.x1), min(h.y1, base.y1))
           for h in holes
           if h.x0 < base.x1 and base.x0 < h.x1 and h.y0 < base.y1 and base.y0 < h.y1]
    xs = sorted({base.x0, base.x1} | {x for h in cut for x in (h.x0, h.x1)})
    found: list[Rect] = []
    open_: dict[tuple[int, int], int] = {}
    for x0, x1 in zip(xs, xs[1:]):
        spans = [(base.y0, base.y1)]
        for hole in cut:
            if hole.x0 <= x0 and x1 <= hole.x1:
                spans = [piece for y0, y1 in spans
                         for piece in ((y0, min(y1, hole.y0)), (max(y0, hole.y1), y1)) if piece[0] < piece[1]]
        current = {}
        for span in spans:
            current[span] = open_.pop(span, x0)
        for (y0, y1), start in open_.items():
            found.append(Rect(start, y0, x0, y1))
        open_ = current
    for (y0, y1), start in open_.items():
        found.append(Rect(start, y0, base.x1, y1))
    return sorted(found, key=lambda r: (r.x0, r.y0))


@dataclass(frozen=True)
class Landing:
    """Where one net leaves the sheet: its metal 4 enters a free slot from a unit beside it."""

    net: str
    slot: int
    side: str


@dataclass(frozen=True)
class CapacitorSheet:
    unit_w_nm: int
    unit_l_nm: int
    columns: int
    rows: int
    slots: tuple[str | None, ...]     # net of each slot, row by row from the lower left; None: free
    margin_nm: int = SHEET_AROUND_CAPM

    @staticmethod
    def create(units: dict[str, int], unit=(30.0, 30.0), *, columns, rows, order=None,
               margin=None) -> CapacitorSheet:
        """units: number of units on each net (vo, vref); unit: (w, l) of one unit in microns.

        order gives the net of every slot, row by row from the lower left, None for a free slot;
        without it the units are laid along the columns, up the first and down the next, the
        first net's units, then the free slots, then the other net's. margin is the sheet
        beyond the outer units in microns, capm.3 unless given.
        """
        if not isinstance(units, dict) or not units:
            raise ParameterError("units must map a net to its number of capacitor units")
        unknown = [net for net in units if net not in NETS]
        if unknown:
            raise ParameterError(f"unknown nets {unknown}; the capacitor sheet draws units on {list(NETS)}")
        units = {net: count(f"units on {net}", number) for net, number in units.items()}
        try:
            w, l = unit
        except (TypeError, ValueError):
            raise ParameterError(f"unit = {unit!r} must be (w, l) in microns") from None
        w_nm, l_nm = length_nm("W", w), length_nm("L", l)
        for name, value in (("W", w_nm), ("L", l_nm)):
            if not UNIT_MIN <= value <= UNIT_MAX:
                raise ParameterError(f"unit {name} = {value / 1000:g} um is outside {UNIT_MIN / 1000:g} to "
                                     f"{UNIT_MAX / 1000:g} um: the kit's largest unit is {UNIT_MAX / 1000:g} um "
                                     f"and a free slot below {UNIT_MIN / 1000:g} um cannot hold the pads")
        columns, rows = count("columns", columns), count("rows", rows)
        margin_nm = SHEET_AROUND_CAPM if margin is None else length_nm("margin", margin)
        if margin_nm < SHEET_AROUND_CAPM:
            raise ParameterError(f"margin = {margin_nm / 1000:g} um is under capm.3, "
                                 f"{SHEET_AROUND_CAPM / 1000:g} um")
        total = sum(units.values())
        slots = columns * rows
        if slots < total:
            raise ParameterError(f"{columns} x {rows} slots are too few for {total} units")
        if slots == total:
            raise ParameterError(f"{columns} x {rows} slots leave no free slot for the vo and vref pads; "
                                 f"{total} units need at least {total + 1} slots")
        if order is None:
            order = _default_order(units, columns, rows)
        sheet = CapacitorSheet(w_nm, l_nm, columns, rows, _check_order(order, units, columns, rows), margin_nm)
        _ = sheet.landings  # refuses a net with no free slot beside it
        return sheet

    @staticmethod
    def from_sizing(capacitors: dict, *, columns, rows, order=None, margin=None) -> CapacitorSheet:
        """The sheet of the "capacitors" table of cells/vref/sizing.json: CO on vo, CR on vref."""
        unknown = [name for name in capacitors if name not in SIZING_NETS]
        if unknown:
            raise ParameterError(f"unknown capacitors {unknown}; the sheet draws {list(SIZING_NETS)}")
        models = {entry.get("model") for entry in capacitors.values()}
        if models != {MODEL}:
            raise ParameterError(f"the sheet draws {MODEL} units, not {sorted(map(str, models))}")
        try:
            sizes = {(entry["w"], entry["l"]) for entry in capacitors.values()}
            units = {SIZING_NETS[name]: entry["count"] for name, entry in capacitors.items()}
        except KeyError as missing:
            raise ParameterError(f"a capacitor of the sizing table has no {missing}") from None
        if len(sizes) != 1:
            raise ParameterError(f"the units of one sheet must be one size, not {sorted(sizes)}")
        return CapacitorSheet.create(units, sizes.pop(), columns=columns, rows=rows, order=order, margin=margin)

    # the grid

    @property
    def pitch(self) -> tuple[int, int]:
        return self.unit_w_nm + CAPM_SPACE, self.unit_l_nm + CAPM_SPACE

    def slot_rect(self, index: int) -> Rect:
        """The unit's outline in a slot; in a free slot, where a unit would be."""
        column, row = index % self.columns, index // self.columns
        px, py = self.pitch
        x0, y0 = self.margin_nm + column * px, self.margin_nm + row * py
        return Rect(x0, y0, x0 + self.unit_w_nm, y0 + self.unit_l_nm)

    def _neighbour(self, index: int, side: str) -> int | None:
        column, row = index % self.columns, index // self.columns
        dx, dy = SIDES[side]
        column, row = column + dx, row + dy
        if 0 <= column < self.columns and 0 <= row < self.rows:
            return row * self.columns + column
        return None

    @property
    def mimcaps(self) -> dict[str, list[Rect]]:
        """The mimcap of every unit, by net."""
        found: dict[str, list[Rect]] = {}
        for index, net in enumerate(self.slots):
            if net is not None:
                found.setdefault(net, []).append(self.slot_rect(index))
        return found

    @property
    def free(self) -> list[int]:
        return [index for index, net in enumerate(self.slots) if net is None]

    @property
    def landings(self) -> list[Landing]:
        """For each net, the first free slot with one of its units beside it, and that side."""
        found = []
        for net in [net for net in NETS if net in self.slots]:
            landing = next((Landing(net, index, side) for index in self.free for side in SIDES
                            if (other := self._neighbour(index, side)) is not None and self.slots[other] == net),
                           None)
            if landing is None:
                raise ParameterError(f"no free slot lies beside a unit on {net}: its metal 4 cannot reach a pad")
            found.append(landing)
        return found

    @property
    def ports(self) -> list[str]:
        """The pins of the drawing in port order: the nets with units, then vss."""
        return [net for net in NETS if net in self.slots] + ["vss"]

    @property
    def extent(self) -> Rect:
        px, py = self.pitch
        return Rect(0, 0, 2 * self.margin_nm + self.columns * px - CAPM_SPACE,
                    2 * self.margin_nm + self.rows * py - CAPM_SPACE)

    # what is drawn

    def _landing_rects(self, landing: Landing) -> dict[str, Rect]:
        slot = self.slot_rect(landing.slot)
        wire = Rect(-LOCAL_WIRE_WIDTH // 2, -(CAPM_SPACE + PLATE_INSET), LOCAL_WIRE_WIDTH // 2, LOCAL_PAD.y1)
        rects = {"pad": LOCAL_PAD, "via3": LOCAL_VIA3, "via2": LOCAL_VIA2, "landing": LOCAL_LANDING,
                 "wire": wire, "window": LOCAL_WINDOW}
        return {name: _to_side(rect, slot, landing.side) for name, rect in rects.items()}

    @staticmethod
    def _plate(unit: Rect) -> Rect:
        return unit.grown(-PLATE_INSET)

    def islands(self) -> list[Rect]:
        """The VSS metal 4 island of every free slot."""
        return [self.slot_rect(index).grown(-ISLAND_INSET) for index in self.free]

    def tie_vias(self) -> list[Rect]:
        """The via3 patch that ties each island down to the sheet, in its middle."""
        ties = []
        for island in self.islands():
            cx, cy = _mid(island.x0, island.x1), _mid(island.y0, island.y1)
            ties.append(Rect(cx - TIE_VIA3 // 2, cy - TIE_VIA3 // 2, cx + TIE_VIA3 // 2, cy + TIE_VIA3 // 2))
        return ties

    def windows(self) -> list[Rect]:
        """The cuts of the sheet around the pads."""
        return [self._landing_rects(landing)["window"] for landing in self.landings]

    def sheet(self) -> list[Rect]:
        """The VSS metal 3 sheet: the extent less the windows, in disjoint rectangles."""
        return subtract(self.extent, self.windows())

    def _joins(self) -> dict[str, list[Rect]]:
        """Metal 4 across the gaps between the plates of neighbouring units on one net."""
        found: dict[str, list[Rect]] = {}
        for index, net in enumerate(self.slots):
            if net is None:
                continue
            plate = self._plate(self.slot_rect(index))
            right, above = self._neighbour(index, "right"), self._neighbour(index, "top")
            if right is not None and self.slots[right] == net:
                other = self._plate(self.slot_rect(right))
                found.setdefault(net, []).append(Rect(plate.x1, plate.y0, other.x0, plate.y1))
            if above is not None and self.slots[above] == net:
                other = self._plate(self.slot_rect(above))
                found.setdefault(net, []).append(Rect(plate.x0, plate.y1, plate.x1, other.y0))
            if right is not None and above is not None:
                corner = self._neighbour(right, "top")
                if self.slots[right] == self.slots[above] == self.slots[corner] == net:
                    other = self._plate(self.slot_rect(corner))
                    found[net].append(Rect(plate.x1, plate.y1, other.x0, other.y0))
        return found

    def metal4(self) -> dict[str, list[Rect]]:
        """Metal 4 by net: the plates, the joins and the leads to the pads; the islands on vss."""
        found: dict[str, list[Rect]] = {net: [self._plate(rect) for rect in rects]
                                        for net, rects in self.mimcaps.items()}
        for net, rects in self._joins().items():
            found[net] += rects
        for landing in self.landings:
            found[landing.net].append(self._landing_rects(landing)["wire"])
        found["vss"] = self.islands()
        return found

    def draw(self) -> Drawing:
        drawing = Drawing()
        extent = self.extent
        drawing.paint("metal3", *self.sheet())
        units = [rect for rects in self.mimcaps.values() for rect in rects]
        drawing.paint("mimcap", *units)
        drawing.paint("mimcapcontact", *[rect.grown(-CAPM_AROUND_MIMCC) for rect in units])
        for rects in self.metal4().values():
            drawing.paint("metal4", *rects)
        pins = {}
        for landing in self.landings:
            rects = self._landing_rects(landing)
            drawing.paint("metal3", rects["pad"])
            drawing.paint("via3", rects["via3"])
            drawing.paint("via2", rects["via2"])
            drawing.paint("metal2", rects["landing"])
            pins[landing.net] = ("metal2", rects["landing"])
        drawing.paint("via3", *self.tie_vias())
        drawing.paint("via4", *self.islands())
        drawing.paint("metal5", extent)
        pins["vss"] = ("metal5", extent)
        drawing.pins = pins
        return drawing

    def via2_sites(self) -> list[Rect]:
        """Where a caller may paint via2 (Magic's via2 area, the cut and its 40 nm border) to
        reach the sheet from metal 2: a via2 area anywhere inside one of these rectangles keeps
        capm.8 from every unit, has the sheet around it by met3.4 and stays off the windows and
        the via3 ties. Pieces narrower than a via2 are left out."""
        holes = [rect.grown(VIA2_TO_CAPM) for rects in self.mimcaps.values() for rect in rects]
        holes += [window.grown(M3_AROUND_VIA2) for window in self.windows()]
        holes += self.tie_vias()
        return [rect for rect in subtract(self.extent.grown(-M3_AROUND_VIA2), holes)
                if rect.width >= VIA2 and rect.height >= VIA2]


def write_testcell(sheet: CapacitorSheet, magdir: Path, name: str = "vref_capacitors") -> Path:
    """The sheet alone in a cell of its own, its pins made ports; returns the .mag."""
    script = MagicScript(name)
    sheet.draw().write(script, sheet.ports)
    run_magic(script.text(), Path(magdir), name)
    return Path(magdir) / f"{name}.mag"


def _default_order(units: dict[str, int], columns: int, rows: int) -> tuple[str | None, ...]:
    """Up the first column, down the next and so on: one net, the free slots, the other net."""
    path = []
    for column in range(columns):
        steps = range(rows) if column % 2 == 0 else range(rows - 1, -1, -1)
        path += [(column, row) for row in steps]
    nets = list(units)
    free = columns * rows - sum(units.values())
    sequence = [nets[0]] * units[nets[0]] + [None] * free
    for net in nets[1:]:
        sequence += [net] * units[net]
    slots: list[str | None] = [None] * (columns * rows)
    for (column, row), net in zip(path, sequence):
        slots[row * columns + column] = net
    return tuple(slots)


def _check_order(order, units: dict[str, int], columns: int, rows: int) -> tuple[str | None, ...]:
    slots = tuple(order)
    if len(slots) != columns * rows:
        raise ParameterError(f"order names {len(slots)} slots; a {columns} x {rows} grid has {columns * rows}")
    unknown = sorted({str(net) for net in slots if net is not None and net not in units})
    if unknown:
        raise ParameterError(f"order names unknown nets {unknown}; the units are on {list(units)}")
    for net, number in units.items():
        placed = slots.count(net)
        if placed != number:
            raise ParameterError(f"order places {placed} units on {net}, not {number}")
    if None not in slots:
        raise ParameterError("order leaves no free slot for the vo and vref pads")
    for net in units:
        members = {index for index, name in enumerate(slots) if name == net}
        reached, todo = set(), [min(members)]
        while todo:
            index = todo.pop()
            if index in reached:
                continue
            reached.add(index)
            column, row = index % columns, index // columns
            for dx, dy in SIDES.values():
                c, r = column + dx, row + dy
                if 0 <= c < columns and 0 <= r < rows and slots[r * columns + c] == net:
                    todo.append(r * columns + c)
        if reached != members:
            raise ParameterError(f"the units on {net} are not one group of neighbours: "
                                 f"their metal 4 plates cannot be joined across the gaps")
    return slots
