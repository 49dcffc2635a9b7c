from __future__ import annotations

import numpy as np


def box(values, span: float) -> float:
    """(max - min) / (mean x span), in parts per million per unit of span."""
    values = np.asarray(values, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise ValueError("a box figure needs two or more finite values")
    if span <= 0:
        raise ValueError("the span must be positive")
    mean = values.mean()
    if mean <= 0:
        raise ValueError(f"mean {mean:g} is not positive")
    return float((values.max() - values.min()) / (mean * span) * 1e6)


def tc(result, low: float = 0.0, high: float = 85.0, vdd: float = 3.3) -> float:
    """Box temperature coefficient of VREF in ppm/C."""
    column = int(np.argmin(abs(result.supplies - vdd)))
    rows = (result.temps >= low - 1e-9) & (result.temps <= high + 1e-9)
    if abs(result.supplies[column] - vdd) > 1e-9 or result.temps[rows].min() > low or result.temps[rows].max() < high:
        raise ValueError(f"the sweep does not reach {low:g} to {high:g} C at {vdd:g} V")
    return box(result.volts["vref"][rows, column], high - low)


def ls(result, temp: float = 27.0, low: float = 1.2, high: float = 3.3) -> float:
    """Box line sensitivity of VREF in ppm/V."""
    row = int(np.argmin(abs(result.temps - temp)))
    columns = (result.supplies >= low - 1e-9) & (result.supplies <= high + 1e-9)
    if abs(result.temps[row] - temp) > 1e-9:
        raise ValueError(f"the sweep has no point at {temp:g} C")
    return box(result.volts["vref"][row, columns], high - low)
