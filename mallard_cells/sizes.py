from __future__ import annotations

from dataclasses import dataclass


@dataclass(frozen=True)
class DeviceSize:
    """One device as drawn: a kit device in fingers, or a stacked array."""

    model: str
    form: str            # "device" or "stack"
    w: float             # um, total width of a device, width of each column of a stack
    l: float             # um, drawn length; a stack's whole length
    fingers: int = 1
    series: int = 1
    columns: int = 1

    def __post_init__(self):
        if self.form not in ("device", "stack"):
            raise ValueError(f"form {self.form!r} is not device or stack")
        if self.form == "device" and (self.series != 1 or self.columns != 1):
            raise ValueError("a kit device has no series or columns")
        if self.form == "stack" and self.fingers != 1:
            raise ValueError("a stacked array has columns, not fingers")
