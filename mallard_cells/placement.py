from __future__ import annotations

from dataclasses import dataclass

from . import rules
from .drawing import Drawing
from .geometry import GRID_NM, Rect, bounding
from .kit import DeviceType, ParameterError
from .ring import CLEARANCE, beyond_reach, tap_width

CONTACTED_END = rules.DIFF_BEYOND_CONTACT + rules.CONTACT + rules.CONTACT_TO_GATE
COLUMN = 2 * rules.CONTACT_TO_GATE + rules.CONTACT
INNER_DIFFUSION = rules.POLY_SPACE
COMB_INSET = rules.CONTACT
NWELL_AROUND_MV_PDIFF = 330
# from one row's gate contact centre to the next row's diffusion
ROW_GAP_PAST_CONTACT = rules.CONTACT // 2 + rules.POLY_AROUND_CONTACT_END + rules.POLY_SPACE + rules.GATE_ENDCAP
# a body bar sits this far outside the diffusion end, clear of the outer contact's metal 1 place
BAR_OFFSET = rules.M1_SPACE - rules.DIFF_BEYOND_CONTACT + rules.M1_AROUND_MCON
STRIP_GAP = 2 * BAR_OFFSET + rules.BAR
VIA_PAD = rules.VIA1 + 2 * rules.METAL_AROUND_VIA1
TRACK_PITCH = VIA_PAD + rules.M1_SPACE
# the dummy gate contact is kept this far from the inner edge of its gate, so that its metal 1
# clears the drain or source column beside it
DUMMY_REACH = rules.M1_AROUND_MCON_END + rules.M1_SPACE - rules.CONTACT_TO_GATE + rules.M1_AROUND_MCON
# poly of a row past its diffusion: the gate comb above, the dummy gate pads below, both after
# the gate-to-contact distance of the device
POLY_ABOVE_CONTACT = rules.CONTACT // 2 + rules.POLY_AROUND_CONTACT_END
POLY_BELOW_CONTACT = rules.CONTACT // 2 + rules.POLY_AROUND_CONTACT


def split_width(w_nm: int, rows: int, grid: int = GRID_NM) -> list[int]:
    """w cut into rows as equal as the grid allows, the wider rows first; an odd 5 nm goes to the first."""
    base = w_nm // (grid * rows) * grid
    widths = [base] * rows
    left = w_nm - base * rows
    for index in range(rows):
        if left >= grid:
            widths[index] += grid
            left -= grid
    widths[0] += left
    return widths


def fewest_rows(device: DeviceType, w_nm: int, layout) -> tuple[int, bool]:
    """The fewest rows, with tap strips between them where there are several, whose ringed
    drawing leaves no diffusion beyond the tap distance. layout(rows, channels) draws one option.
    """
    options = [(1, False)] + [(rows, True) for rows in range(2, w_nm // device.w_min_nm + 1)]
    for rows, channels in options:
        if not beyond_reach(layout(rows, channels), device):
            return rows, channels
    raise ParameterError(f"{device.model}: no split of W = {w_nm / 1000:g} um into rows of at least "
                         f"{device.w_min_nm / 1000:g} um keeps every diffusion within "
                         f"{rules.LATCHUP_TAP_DISTANCE / 1000:g} um of a tap")


@dataclass(frozen=True)
class Finger:
    """One unit finger of a device: `series` gates between its drain and source."""

    device: str
    gate: str
    drain: str
    source: str
    series: int = 1

    def __post_init__(self):
        if self.drain == self.source:
            raise ParameterError(f"{self.device}: drain and source are both on {self.drain}")


@dataclass(frozen=True)
class Placed:
    finger: Finger
    flipped: bool

    @property
    def left(self) -> str:
        return self.finger.source if self.flipped else self.finger.drain

    @property
    def right(self) -> str:
        return self.finger.drain if self.flipped else self.finger.source


def strips(order: list[Finger]) -> list[list[Placed]]:
    """Orient the fingers of a row to share the most diffusions; break the strip where none can."""
    if not order:
        raise ParameterError("a row needs at least one finger")

    # fewest breaks over both orientations of every finger, drain on the left on a tie
    cost = [{False: 0, True: 0}]
    back: list[dict[bool, bool]] = [{}]
    for index in range(1, len(order)):
        cost.append({})
        back.append({})
        for flipped in (False, True):
            here = Placed(order[index], flipped)
            options = []
            for before in (False, True):
                joined = Placed(order[index - 1], before).right == here.left
                options.append((cost[index - 1][before] + (0 if joined else 1), before))
            best, before = min(options)
            cost[index][flipped] = best
            back[index][flipped] = before
    flipped = min((False, True), key=lambda state: (cost[-1][state], state))
    oriented = [flipped]
    for index in range(len(order) - 1, 0, -1):
        flipped = back[index][flipped]
        oriented.append(flipped)
    placed = [Placed(finger, state) for finger, state in zip(order, reversed(oriented))]

    found = [[placed[0]]]
    for item in placed[1:]:
        if found[-1][-1].right == item.left:
            found[-1].append(item)
        else:
            found.append([item])
    return found


@dataclass(frozen=True)
class Dummy:
    row: int
    strip: int
    side: str       # "left" or "right" end of its strip
    net: str        # its drain and source, bridged to the diffusion beside it
    gate: Rect      # channel over the diffusion


@dataclass(frozen=True)
class _Column:
    net: str
    contact: Rect
    metal: Rect


@dataclass(frozen=True)
class _Pad:
    net: str
    contact: Rect
    metal: Rect


class Placement:
    """Rows of unit fingers on diffusion strips, a dummy at each end of every strip.

    Gates are contacted above the diffusion and dummy gates below it, out to a body bar at
    each strip end and a body strap under the rows. A net with more than one gate contact
    gets a metal 2 strap above the top row, a net with more than one diffusion column gets one
    below the bottom row, and a net that is both a gate and a diffusion is joined by a metal 1
    bar on the right. Rows above the first must repeat its order; their nets are joined
    straight up. widths gives each row's finger width. With channels, the rows are spaced to
    leave a channel for a tap strip between every two of them.
    """

    def __init__(self, device: DeviceType, widths: list[int], unit_nm: int, rows: list[list[Finger]],
                 body: str, channels: bool = False):
        if not rows:
            raise ParameterError("a placement needs at least one row")
        if len(widths) != len(rows):
            raise ParameterError(f"{len(widths)} finger widths for {len(rows)} rows")
        self.device = device
        self.widths = list(widths)
        self.unit_nm = unit_nm
        self.body = body
        self.channels = channels
        self.rows = [strips(order) for order in rows]
        first = [[(item.finger.series, item.left, item.right, item.finger.gate) for item in strip]
                 for strip in self.rows[0]]
        for row in self.rows[1:]:
            if [[(item.finger.series, item.left, item.right, item.finger.gate) for item in strip]
                    for strip in row] != first:
                raise ParameterError("every row of a placement must repeat the first")
        for row in rows:
            for finger in row:
                if body in (finger.gate, finger.drain, finger.source):
                    raise ParameterError(f"{finger.device}: the body net {body} is also a terminal")

    def span(self, finger: Finger) -> int:
        return finger.series * self.unit_nm + (finger.series - 1) * INNER_DIFFUSION

    @property
    def row_y(self) -> list[int]:
        """Bottom of each row's diffusion."""
        gtp = self.device.gate_to_poly_contact_nm
        if self.channels:
            gap = 2 * gtp + POLY_ABOVE_CONTACT + POLY_BELOW_CONTACT + 2 * CLEARANCE \
                + tap_width(self.device.thick_oxide)
        else:
            gap = gtp + ROW_GAP_PAST_CONTACT
        found = [0]
        for width in self.widths[:-1]:
            found.append(found[-1] + width + gap)
        return found

    @property
    def tap_strips(self) -> list[tuple[int, int]]:
        """Bottom and top of the tap strip in each channel between rows."""
        if not self.channels:
            return []
        above = self.device.gate_to_poly_contact_nm + POLY_ABOVE_CONTACT + CLEARANCE
        width = tap_width(self.device.thick_oxide)
        return [(y + row_width + above, y + row_width + above + width)
                for y, row_width in zip(self.row_y[:-1], self.widths[:-1])]

    def dummies(self) -> list[Dummy]:
        found = []
        for row, (strips_of_row, y, w) in enumerate(zip(self.rows, self.row_y, self.widths)):
            x = 0
            for index, strip in enumerate(strips_of_row):
                right_end = x + self._strip_length(strip)
                found.append(Dummy(row, index, "left", strip[0].left,
                                   Rect(x + CONTACTED_END, y, x + CONTACTED_END + self.unit_nm, y + w)))
                found.append(Dummy(row, index, "right", strip[-1].right,
                                   Rect(right_end - CONTACTED_END - self.unit_nm, y,
                                        right_end - CONTACTED_END, y + w)))
                x = right_end + STRIP_GAP
        return found

    def _strip_length(self, strip: list[Placed]) -> int:
        return (2 * (CONTACTED_END + self.unit_nm) + sum(self.span(item.finger) for item in strip)
                + (len(strip) + 1) * COLUMN)

    def draw(self) -> Drawing:
        kind = self.device
        gtp = kind.gate_to_poly_contact_nm
        drawing = Drawing()
        columns: list[list[_Column]] = []
        pads: list[list[_Pad]] = []
        dummy_patches: list[tuple[str, Rect]] = []
        bars_x: list[tuple[int, int]] = []
        diffusions = []
        for row, (strips_of_row, y, w) in enumerate(zip(self.rows, self.row_y, self.widths)):
            top = y + w
            row_columns, row_pads = [], []
            x = 0
            for strip in strips_of_row:
                length = self._strip_length(strip)
                right_end = x + length
                diffusion = Rect(x, y, right_end, top)
                diffusions.append(diffusion)
                drawing.paint(kind.diff, diffusion)
                if row == 0:
                    bars_x.append((x - BAR_OFFSET - rules.BAR, x - BAR_OFFSET))
                    bars_x.append((right_end + BAR_OFFSET, right_end + BAR_OFFSET + rules.BAR))

                # gates, each finger contacted above the diffusion
                cursor = x + CONTACTED_END + self.unit_nm
                column_x = [cursor]
                for item in strip:
                    first = cursor + COLUMN
                    last = first + self.span(item.finger)
                    pad, comb = self._gate_contact(drawing, item.finger.gate, first, last, top, gtp)
                    for k in range(item.finger.series):
                        x0 = first + k * (self.unit_nm + INNER_DIFFUSION)
                        drawing.paint("poly", Rect(x0, y - rules.GATE_ENDCAP, x0 + self.unit_nm, comb.y0))
                    row_pads.append(pad)
                    cursor = last
                    column_x.append(cursor)

                # dummies, contacted below the diffusion and kept outboard of the column beside them
                pad_y0 = y - gtp - rules.CONTACT // 2
                ends = [(x + CONTACTED_END, x + CONTACTED_END + self.unit_nm, strip[0].left, "left"),
                        (right_end - CONTACTED_END - self.unit_nm, right_end - CONTACTED_END,
                         strip[-1].right, "right")]
                dummy_contacts = []
                for x0, x1, _, side in ends:
                    inner_end = x1 - DUMMY_REACH - rules.CONTACT if side == "left" else x0 + DUMMY_REACH
                    contact = Rect(inner_end, pad_y0, inner_end + rules.CONTACT, pad_y0 + rules.CONTACT)
                    pad = contact.grown(rules.POLY_AROUND_CONTACT_END, rules.POLY_AROUND_CONTACT)
                    drawing.paint("poly", pad, Rect(x0, pad.y0, x1, top + rules.GATE_ENDCAP))
                    drawing.markers.append(("dummy", (Rect(x0, y, x1, top),)))
                    dummy_contacts.append(contact)
                    patch = contact.grown(rules.M1_AROUND_MCON_END, rules.M1_AROUND_MCON)
                    dummy_patches.append((side, patch))

                # diffusion contacts: the outer ends and one column between every two gates
                outer = [Rect(x + rules.DIFF_BEYOND_CONTACT, y + rules.DIFF_BEYOND_CONTACT,
                              x + rules.DIFF_BEYOND_CONTACT + rules.CONTACT, top - rules.DIFF_BEYOND_CONTACT),
                         Rect(right_end - rules.DIFF_BEYOND_CONTACT - rules.CONTACT, y + rules.DIFF_BEYOND_CONTACT,
                              right_end - rules.DIFF_BEYOND_CONTACT, top - rules.DIFF_BEYOND_CONTACT)]
                nets = [strip[0].left] + [item.right for item in strip]
                inner = []
                for net, x0 in zip(nets, column_x):
                    contact = Rect(x0 + rules.CONTACT_TO_GATE, y + rules.DIFF_BEYOND_CONTACT,
                                   x0 + rules.CONTACT_TO_GATE + rules.CONTACT, top - rules.DIFF_BEYOND_CONTACT)
                    inner.append(contact)
                    row_columns.append(_Column(net, contact,
                                               contact.grown(rules.M1_AROUND_MCON, rules.M1_AROUND_MCON_END)))
                drawing.paint(kind.diff_contact, outer[0], *inner, outer[1])
                drawing.paint("polycont", *dummy_contacts)
                for contact in [outer[0], *inner, outer[1]]:
                    drawing.paint("locali", contact.grown(0, rules.LI_AROUND_CONTACT_END))
                for contact in dummy_contacts:
                    drawing.paint("locali", contact.grown(rules.LI_AROUND_CONTACT_END, 0))

                # the outer diffusion of each dummy is bridged to the column beside it, so the
                # dummy carries no current
                bridge_top = top - rules.DIFF_BEYOND_CONTACT + rules.LI_AROUND_CONTACT_END
                for left, right in ((outer[0], inner[0]), (inner[-1], outer[1])):
                    drawing.paint("locali", Rect(left.x0, bridge_top - rules.LI_SPACE, right.x1, bridge_top))
                drawing.paint("viali", *inner, *dummy_contacts)
                x = right_end + STRIP_GAP
            columns.append(row_columns)
            pads.append(row_pads)

        # straps and joins
        gate_nets = {pad.net for pad in pads[0]}
        diffusion_nets = {column.net for column in columns[0]}
        joined = sorted(gate_nets & diffusion_nets)
        top_straps = [net for net in _ordered(pad.net for pad in pads[0])
                      if sum(pad.net == net for pad in pads[0]) > 1 or net in joined]
        bottom_straps = [net for net in _ordered(column.net for column in columns[0])
                         if sum(column.net == net for column in columns[0]) > 1 or net in joined]
        drawing.paint("metal1", *(column.metal for row in columns for column in row))
        lone = len(pads[0]) == 1
        for row in pads:
            for pad in row:
                metal = pad.metal
                if pad.net not in top_straps:
                    metal = _meet_area(metal, widen=lone)
                drawing.paint("metal1", metal)

        pins: dict[str, tuple[str, Rect]] = {}
        # the first strap's via pads clear the diffusion columns below them
        top_row = self.row_y[-1]
        top_y = top_row + self.widths[-1] + max(gtp, rules.M1_SPACE + VIA_PAD // 2)
        bottom_y = -gtp - rules.CONTACT // 2 - rules.M1_AROUND_MCON - rules.M1_SPACE - VIA_PAD // 2
        right_bar = max(x1 for _, x1 in bars_x)
        strap_rects: dict[str, list[Rect]] = {}
        for index, net in enumerate(top_straps):
            centre = top_y + index * TRACK_PITCH
            vias = [self._via(drawing, pad.metal, centre, up=True) for pad in pads[-1] if pad.net == net]
            strap_rects.setdefault(net, []).append(self._strap(drawing, vias, centre))
        for index, net in enumerate(bottom_straps):
            centre = bottom_y - index * TRACK_PITCH
            vias = [self._via(drawing, column.metal, centre, up=False) for column in columns[0]
                    if column.net == net]
            strap_rects.setdefault(net, []).append(self._strap(drawing, vias, centre))
        for index, net in enumerate(joined):
            x0 = right_bar + rules.M1_SPACE + index * TRACK_PITCH
            upper, lower = strap_rects[net]
            bar = Rect(x0, lower.y0, x0 + VIA_PAD, upper.y1)
            drawing.paint("metal1", bar)
            for strap in (upper, lower):
                via = Rect.centred(bar.cx, strap.cy, rules.VIA1, rules.VIA1)
                drawing.paint("via1", via)
                drawing.paint("metal2", Rect(min(strap.x0, bar.x0), strap.y0, max(strap.x1, bar.x1), strap.y1))
        for net, rects in strap_rects.items():
            pins[net] = ("metal2", rects[0])

        # body: a strap under the rows, a bar at each strip end, every dummy patch out to its bar
        lowest = bottom_y - (len(bottom_straps) - 1) * TRACK_PITCH - VIA_PAD // 2 - rules.M1_SPACE
        body_top = min(-170, lowest) if bottom_straps else -170
        body = Rect(bars_x[0][0], body_top - rules.BAR, bars_x[-1][1], body_top)
        bars = [Rect(x0, body.y0, x1, top_row) for x0, x1 in bars_x]
        drawing.paint("metal1", body, *bars)
        for side, patch in dummy_patches:
            if side == "left":
                bar = max((bar for bar in bars if bar.x1 <= patch.x0), key=lambda bar: bar.x1)
                drawing.paint("metal1", Rect(bar.x0, patch.y0, patch.x1, patch.y1))
            else:
                bar = min((bar for bar in bars if bar.x0 >= patch.x1), key=lambda bar: bar.x0)
                drawing.paint("metal1", Rect(patch.x0, patch.y0, bar.x1, patch.y1))
        pins[self.body] = ("metal1", body)

        # rows above the first join each net straight up
        if len(self.rows) > 1:
            for column in columns[0]:
                drawing.paint("metal1", Rect(column.metal.x0, column.metal.y0, column.metal.x1,
                                             top_row + self.widths[-1]))
            for pad in pads[0]:
                upper = pads[-1][pads[0].index(pad)]
                drawing.paint("metal1", Rect(pad.metal.cx - rules.BAR // 2, pad.metal.y0,
                                             pad.metal.cx - rules.BAR // 2 + rules.BAR, upper.metal.y1))

        for column in columns[0]:
            pins.setdefault(column.net, ("metal1", column.metal))
        for pad in pads[0]:
            pins.setdefault(pad.net, ("metal1", _meet_area(pad.metal, widen=lone)))

        if kind.in_nwell:
            drawing.paint("nwell", bounding(diffusions).grown(NWELL_AROUND_MV_PDIFF))
        drawing.pins = pins
        drawing.tap_strips = self.tap_strips
        return drawing

    def _gate_contact(self, drawing: Drawing, net: str, first: int, last: int, top: int,
                      gtp: int) -> tuple[_Pad, Rect]:
        """A poly contact on the gates from first to last, joined by a comb where there are several."""
        if last - first - 2 * COMB_INSET >= rules.CONTACT:
            contact_x = (first + COMB_INSET, last - COMB_INSET)
        else:
            centre = (first + last) // 2 - rules.CONTACT // 2
            contact_x = (centre, centre + rules.CONTACT)
        contact = Rect(contact_x[0], top + gtp - rules.CONTACT // 2,
                       contact_x[1], top + gtp - rules.CONTACT // 2 + rules.CONTACT)
        # the wider poly surround goes above and below, so a short comb stays clear of the dummies
        comb = Rect(min(first, contact.x0 - rules.POLY_AROUND_CONTACT),
                    contact.y0 - rules.POLY_AROUND_CONTACT_END,
                    max(last, contact.x1 + rules.POLY_AROUND_CONTACT),
                    contact.y1 + rules.POLY_AROUND_CONTACT_END)
        drawing.paint("poly", comb)
        drawing.paint("polycont", contact)
        drawing.paint("locali", contact.grown(rules.LI_AROUND_CONTACT_END, 0))
        drawing.paint("viali", contact)
        return _Pad(net, contact, contact.grown(rules.M1_AROUND_MCON_END, rules.M1_AROUND_MCON)), comb

    @staticmethod
    def _via(drawing: Drawing, metal: Rect, centre: int, up: bool) -> Rect:
        via = Rect.centred(metal.cx, centre, rules.VIA1, rules.VIA1)
        pad = via.grown(rules.METAL_AROUND_VIA1)
        stub = Rect(metal.x0, metal.y0, metal.x1, pad.y1) if up else Rect(metal.x0, pad.y0, metal.x1, metal.y1)
        drawing.paint("metal1", stub, pad)
        drawing.paint("via1", via)
        return via

    @staticmethod
    def _strap(drawing: Drawing, vias: list[Rect], centre: int) -> Rect:
        strap = Rect(min(via.x0 for via in vias), centre - VIA_PAD // 2,
                     max(via.x1 for via in vias), centre - VIA_PAD // 2 + VIA_PAD)
        drawing.paint("metal2", strap)
        return strap


def _ordered(nets) -> list[str]:
    found = []
    for net in nets:
        if net not in found:
            found.append(net)
    return found


def _meet_area(metal: Rect, widen: bool) -> Rect:
    """Grow a lone metal 1 pad to the least area, sideways where it is alone in its row."""
    if widen:
        least = -(-rules.M1_AREA // metal.height // 10) * 10
        return metal.grown((least - metal.width) // 2, 0) if metal.width < least else metal
    if metal.width * metal.height >= rules.M1_AREA:
        return metal
    least = -(-rules.M1_AREA // metal.width // 10) * 10
    return Rect(metal.x0, metal.y0, metal.x1, metal.y0 + least)
