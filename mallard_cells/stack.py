from __future__ import annotations

from dataclasses import dataclass

from . import rules
from .drawing import Drawing, Transistor
from .geometry import Rect
from .kit import DeviceType, ParameterError, check_gate, check_kit, count, device_type, length_nm

CONTACTED_END = rules.DIFF_BEYOND_CONTACT + rules.CONTACT + rules.CONTACT_TO_GATE
INNER_DIFFUSION = rules.POLY_SPACE
# from one column's gate contact centre to the next column's diffusion
ROW_GAP_PAST_CONTACT = rules.CONTACT // 2 + rules.POLY_AROUND_CONTACT_END + rules.POLY_SPACE + rules.GATE_ENDCAP
COMB_INSET = rules.CONTACT
NWELL_AROUND_MV_PDIFF = 330


@dataclass(frozen=True)
class StackedArray:
    """columns x series devices of width W; each column is L long in all, L/series a device.

    The kit generator contacts every diffusion between its fingers, so the array is drawn here
    on one diffusion strip: the inner diffusions are uncontacted and at the poly spacing, which
    keeps the junction area that leaks at 85 C to the least the rules allow.
    """

    device: DeviceType
    w_nm: int
    l_nm: int
    series: int
    columns: int

    @staticmethod
    def create(device: str, w, l, series, columns=1, kit: str = "sky130") -> StackedArray:
        check_kit(kit)
        kind = device_type(device)
        w_nm = length_nm("W", w)
        l_nm = length_nm("L", l)
        series = count("series", series)
        columns = count("columns", columns)
        if l_nm % series or (l_nm // series) % 5:
            raise ParameterError(f"L = {l_nm / 1000:g} um does not split into {series} "
                                 f"devices on the 5 nm grid")
        unit = l_nm // series
        check_gate(kind, w_nm, unit, "one device of the stack" if series > 1 else "")
        stack = StackedArray(kind, w_nm, l_nm, series, columns)
        if columns > 1 and stack.span_nm < 3 * COMB_INSET:
            raise ParameterError(
                f"{columns} columns need the gates of a column to span at least "
                f"{3 * COMB_INSET / 1000:g} um for the gate contact between the drain and source "
                f"straps; this stack spans {stack.span_nm / 1000:g} um")
        return stack

    @property
    def unit_nm(self) -> int:
        return self.l_nm // self.series

    @property
    def span_nm(self) -> int:
        return self.series * self.unit_nm + (self.series - 1) * INNER_DIFFUSION

    @property
    def name(self) -> str:
        return f"stack_{self.device.model}_w{self.w_nm}_l{self.l_nm}_s{self.series}_c{self.columns}"

    @property
    def dummies(self) -> int:
        return 2 * self.columns

    def transistors(self, nets: dict[str, str]) -> list[Transistor]:
        d, g, s, b = nets["D"], nets["G"], nets["S"], nets["B"]
        model, w, unit = self.device.model, self.w_nm, self.unit_nm
        found = []
        for column in range(1, self.columns + 1):
            chain = [d] + [f"n{column}_{k}" for k in range(1, self.series)] + [s]
            for k in range(self.series):
                found.append(Transistor(f"M{column}_{k + 1}", model, chain[k], g, chain[k + 1], b, w, unit))
            found.append(Transistor(f"MD{column}_d", model, d, b, d, b, w, unit, dummy=True))
            found.append(Transistor(f"MD{column}_s", model, s, b, s, b, w, unit, dummy=True))
        return found

    def draw(self, workdir=None) -> Drawing:
        kind, w, unit = self.device, self.w_nm, self.unit_nm
        gtp = kind.gate_to_poly_contact_nm
        pitch = w + gtp + ROW_GAP_PAST_CONTACT
        first = 2 * CONTACTED_END + unit
        last = first + self.span_nm
        right_end = last + 2 * CONTACTED_END + unit
        top_row = (self.columns - 1) * pitch

        contacts_x = [rules.DIFF_BEYOND_CONTACT, CONTACTED_END + unit + rules.CONTACT_TO_GATE,
                      last + rules.CONTACT_TO_GATE, last + CONTACTED_END + unit + rules.DIFF_BEYOND_CONTACT]
        dummies_x = [(CONTACTED_END, CONTACTED_END + unit), (last + CONTACTED_END, last + CONTACTED_END + unit)]
        gates_x = [(first + k * (unit + INNER_DIFFUSION), first + k * (unit + INNER_DIFFUSION) + unit)
                   for k in range(self.series)]
        if self.span_nm - 2 * COMB_INSET >= rules.CONTACT:
            comb_x = (first + COMB_INSET, last - COMB_INSET)
        else:
            centre = (first + last) // 2 - rules.CONTACT // 2
            comb_x = (centre, centre + rules.CONTACT)

        # body straps outside the diffusion ends, joined under the array
        outer_left = contacts_x[0] - rules.M1_AROUND_MCON
        outer_right = contacts_x[3] + rules.CONTACT + rules.M1_AROUND_MCON
        body_left = Rect(outer_left - rules.M1_SPACE - rules.BAR, -170 - rules.BAR,
                         outer_left - rules.M1_SPACE, top_row)
        body_right = Rect(outer_right + rules.M1_SPACE, body_left.y0,
                          outer_right + rules.M1_SPACE + rules.BAR, top_row)
        body = Rect(body_left.x0, body_left.y0, body_right.x1, body_left.y0 + rules.BAR)

        drawing = Drawing()
        drawing.paint("metal1", body, body_left, body_right)
        rows = []
        for row in range(self.columns):
            y = row * pitch
            top = y + w
            drawing.paint(kind.diff, Rect(0, y, right_end, top))

            # gates joined by a poly comb above the diffusion, contacted along its length;
            # the wider poly surround goes above and below, so a short comb stays clear of the dummies
            poly_contact = Rect(comb_x[0], top + gtp - rules.CONTACT // 2,
                                comb_x[1], top + gtp - rules.CONTACT // 2 + rules.CONTACT)
            comb = Rect(min(first, poly_contact.x0 - rules.POLY_AROUND_CONTACT),
                        poly_contact.y0 - rules.POLY_AROUND_CONTACT_END,
                        max(last, poly_contact.x1 + rules.POLY_AROUND_CONTACT),
                        poly_contact.y1 + rules.POLY_AROUND_CONTACT_END)
            drawing.paint("poly", comb)
            for x0, x1 in gates_x:
                drawing.paint("poly", Rect(x0, y - rules.GATE_ENDCAP, x1, comb.y0))

            # dummy gates contacted below the diffusion, each pad kept outboard of the
            # neighbouring drain or source strap
            pad_y0 = y - gtp - rules.CONTACT // 2
            reach = rules.M1_AROUND_MCON_END + rules.M1_SPACE - rules.CONTACT_TO_GATE + rules.M1_AROUND_MCON
            dummy_contacts = []
            for side, (x0, x1) in enumerate(dummies_x):
                inner_end = x1 - reach - rules.CONTACT if side == 0 else x0 + reach
                contact = Rect(inner_end, pad_y0, inner_end + rules.CONTACT, pad_y0 + rules.CONTACT)
                pad = contact.grown(rules.POLY_AROUND_CONTACT_END, rules.POLY_AROUND_CONTACT)
                drawing.paint("poly", pad, Rect(x0, pad.y0, x1, top + rules.GATE_ENDCAP))
                dummy_contacts.append(contact)
                drawing.markers.append(("dummy", (Rect(x0, y, x1, top),)))

            diff_contacts = [Rect(x0, y + rules.DIFF_BEYOND_CONTACT, x0 + rules.CONTACT,
                                  top - rules.DIFF_BEYOND_CONTACT) for x0 in contacts_x]
            drawing.paint(kind.diff_contact, *diff_contacts)
            drawing.paint("polycont", poly_contact, *dummy_contacts)

            # local interconnect over every contact; the outer diffusion of each dummy is
            # bridged to the drain or source beside it, so the dummy carries no current
            for contact in diff_contacts:
                drawing.paint("locali", contact.grown(0, rules.LI_AROUND_CONTACT_END))
            drawing.paint("locali", poly_contact.grown(rules.LI_AROUND_CONTACT_END, 0))
            for contact in dummy_contacts:
                drawing.paint("locali", contact.grown(rules.LI_AROUND_CONTACT_END, 0))
            bridge_top = top - rules.DIFF_BEYOND_CONTACT + rules.LI_AROUND_CONTACT_END
            for left, right in ((diff_contacts[0], diff_contacts[1]), (diff_contacts[2], diff_contacts[3])):
                drawing.paint("locali", Rect(left.x0, bridge_top - rules.LI_SPACE, right.x1, bridge_top))

            # metal 1: drain, source, comb, and each dummy gate out to a body strap
            drawing.paint("viali", diff_contacts[1], diff_contacts[2], poly_contact, *dummy_contacts)
            drain, source = (contact.grown(rules.M1_AROUND_MCON, rules.M1_AROUND_MCON_END)
                             for contact in diff_contacts[1:3])
            drawing.paint("metal1", drain, source)
            gate_strap = poly_contact.grown(rules.M1_AROUND_MCON_END, rules.M1_AROUND_MCON)
            least = -(-rules.M1_AREA // gate_strap.height // 10) * 10
            if gate_strap.width < least:
                gate_strap = gate_strap.grown((least - gate_strap.width) // 2, 0)
            drawing.paint("metal1", gate_strap)
            for side, contact in enumerate(dummy_contacts):
                patch = contact.grown(rules.M1_AROUND_MCON_END, rules.M1_AROUND_MCON)
                if side == 0:
                    drawing.paint("metal1", Rect(body_left.x0, patch.y0, patch.x1, patch.y1))
                else:
                    drawing.paint("metal1", Rect(patch.x0, patch.y0, body_right.x1, patch.y1))
            rows.append((drain, source, gate_strap))

        # columns in parallel
        if self.columns > 1:
            drain, source, gate = rows[0]
            _, _, gate_top = rows[-1]
            drawing.paint("metal1",
                          Rect(drain.x0, drain.y0, drain.x1, top_row + w),
                          Rect(source.x0, source.y0, source.x1, top_row + w),
                          Rect(gate.cx - rules.BAR // 2, gate.y0, gate.cx - rules.BAR // 2 + rules.BAR, gate_top.y1))

        if kind.in_nwell:
            drawing.paint("nwell", Rect(0, 0, right_end, top_row + w).grown(NWELL_AROUND_MV_PDIFF))

        drain, source, gate = rows[0]
        drawing.pins = {"D": ("metal1", drain), "G": ("metal1", gate), "S": ("metal1", source),
                        "B": ("metal1", body)}
        return drawing
