from __future__ import annotations

from dataclasses import dataclass, replace

from .drawing import Drawing, Transistor
from .kit import DeviceType, ParameterError, check_gate, check_kit, count, device_type, length_nm
from .placement import COMB_INSET, INNER_DIFFUSION, Finger, Placement, fewest_rows, split_width


@dataclass(frozen=True)
class StackedArray:
    """columns x series devices of width W; each column is L long in all, L/series a device.

    The kit generator contacts every diffusion between its fingers, so the array is drawn here
    on one diffusion strip: the inner diffusions are uncontacted and at the poly spacing, which
    keeps the junction area that leaks at 85 C to the least the rules allow. Each column is
    one row of the drawing; a column too wide for the taps around it is cut into several rows
    in parallel, with a tap strip between every two rows.
    """

    device: DeviceType
    w_nm: int
    l_nm: int
    series: int
    columns: int
    rows: int = 1
    channels: bool = False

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
        rows, channels = fewest_rows(kind, w_nm, lambda rows, channels: stack._layout(rows, channels).draw())
        return replace(stack, rows=rows, channels=channels)

    @property
    def ports(self) -> list[str]:
        return ["D", "G", "S", "B"]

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
        return 2 * self.columns * self.rows

    @property
    def row_widths(self) -> list[int]:
        """Finger width of each row of the drawing, bottom to top: every column in its rows."""
        return split_width(self.w_nm, self.rows) * self.columns

    def transistors(self, nets: dict[str, str]) -> list[Transistor]:
        d, g, s, b = nets["D"], nets["G"], nets["S"], nets["B"]
        model, unit = self.device.model, self.unit_nm
        found = []
        for row, w in enumerate(self.row_widths, start=1):
            chain = [d] + [f"n{row}_{k}" for k in range(1, self.series)] + [s]
            for k in range(self.series):
                found.append(Transistor(f"M{row}_{k + 1}", model, chain[k], g, chain[k + 1], b, w, unit))
            found.append(Transistor(f"MD{row}_d", model, d, b, d, b, w, unit, dummy=True))
            found.append(Transistor(f"MD{row}_s", model, s, b, s, b, w, unit, dummy=True))
        return found

    def _layout(self, rows: int, channels: bool) -> Placement:
        widths = split_width(self.w_nm, rows) * self.columns
        fingers = [[Finger(f"M{row}", "G", "D", "S", self.series)] for row in range(1, len(widths) + 1)]
        return Placement(self.device, widths, self.unit_nm, fingers, "B", channels)

    def placement(self) -> Placement:
        return self._layout(self.rows, self.channels)

    def draw(self, workdir=None) -> Drawing:
        return self.placement().draw()
