from __future__ import annotations

import json
import math
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .circuit import THICK, THIN
from .equations import thermal_voltage
from .ngspice import CORNERS, GMIN, SpiceError, header, read_table, run

BUILD = Path("build/sizing")
DEVICES = BUILD / "devices.json"
TABLE = "sweep.txt"

TEMPS = (-20, 0, 27, 55, 85)
REFERENCE_TEMP = 27
VGS_STOP = 1.5
VGS_STEP = 0.001
# the sweep starts lower as the die heats: hot short thick devices pass their operating
# current near VGS = 0, while below room temperature the thick 3.3 V stacks stop converging
# once their channel current sinks under the gmin floor of their junctions
VGS_START_AT_0C = 0.1
VGS_START_PER_C = -0.005
VGS_START_MAX = 0.15
VDS_LOW = 0.1  # saturated
VDS_HIGH = {THIN: 1.2, THICK: 3.3}  # margin, supply

# constant-current threshold and default operating current, in A per square
THRESHOLD_DENSITY = 100e-9
OPERATING_DENSITY = 10e-12
# n is read between current / SLOPE_SPAN and current * SLOPE_SPAN
SLOPE_SPAN = 2.0
# a sweep start flatter than this slope factor over its first 50 mV is junction leakage
LEAKAGE_SLOPE = 3.0
LEAKAGE_WINDOW = 0.05
# source and drain extent of a contacted diffusion, um
JUNCTION_EXTENT = 0.29




def _curve(vgs, ids) -> tuple[np.ndarray, np.ndarray]:
    try:
        vgs = np.asarray(vgs, dtype=float)
        ids = np.asarray(ids, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"sweep is not numeric: {error}") from None
    if vgs.ndim != 1 or vgs.shape != ids.shape:
        raise ValueError(f"vgs and ids differ in shape: {vgs.shape} and {ids.shape}")
    if len(vgs) < 2:
        raise ValueError("a sweep needs at least two points")
    if not (np.all(np.isfinite(vgs)) and np.all(np.isfinite(ids))):
        raise ValueError("sweep holds a value that is not finite")
    if np.any(np.diff(vgs) <= 0):
        raise ValueError("vgs does not rise monotonically")
    if np.any(ids <= 0):
        raise ValueError("drain current is not positive throughout the sweep")
    return vgs, ids


def threshold(vgs, ids, current: float) -> float:
    """The VGS where the drain current reaches current, interpolated in log(ID)."""
    vgs, ids = _curve(vgs, ids)
    if not (math.isfinite(current) and current > 0):
        raise ValueError(f"current {current!r} is not a positive number")
    above = ids >= current
    crossings = np.flatnonzero(above[1:] != above[:-1])
    if above[0]:
        raise ValueError(f"current is already above {current:g} A at vgs = {vgs[0]:g} V")
    if len(crossings) == 0:
        raise ValueError(f"current never reaches {current:g} A (largest {ids.max():g} A)")
    if len(crossings) > 1:
        raise ValueError(f"current crosses {current:g} A {len(crossings)} times; not monotonic")
    index = crossings[0]
    low, high = math.log(ids[index]), math.log(ids[index + 1])
    fraction = (math.log(current) - low) / (high - low)
    return float(vgs[index] + fraction * (vgs[index + 1] - vgs[index]))


def slope_factor(vgs, ids, current: float, temp_c: float) -> float:
    """Subthreshold slope factor n = 1 / (V_T d ln(ID) / dVGS) around current."""
    below = threshold(vgs, ids, current / SLOPE_SPAN)
    above = threshold(vgs, ids, current * SLOPE_SPAN)
    return (above - below) / (thermal_voltage(temp_c) * 2 * math.log(SLOPE_SPAN))


def operating_slope(vgs, ids, current: float, temp_c: float) -> float | None:
    """n at the operating current, or None where junction leakage alone already carries it."""
    vgs, ids = _curve(vgs, ids)
    if ids[0] < current / SLOPE_SPAN:
        return slope_factor(vgs, ids, current, temp_c)
    end = int(np.searchsorted(vgs, vgs[0] + LEAKAGE_WINDOW))
    if end >= len(vgs):
        raise ValueError(f"sweep is shorter than the {LEAKAGE_WINDOW:g} V leakage window")
    rise = math.log(ids[end] / ids[0])
    if rise <= 0 or (vgs[end] - vgs[0]) / (thermal_voltage(temp_c) * rise) > LEAKAGE_SLOPE:
        return None
    raise ValueError(f"channel already carries {ids[0]:g} A at vgs = {vgs[0]:g} V, "
                     f"above {current / SLOPE_SPAN:g} A; the sweep starts too high")


def dibl(vt_low: float, vt_high: float, vds_low: float, vds_high: float) -> float:
    """Threshold drop per volt of drain voltage, V/V."""
    if vds_high == vds_low:
        raise ValueError(f"both thresholds are at vds = {vds_low:g} V")
    values = (vt_low, vt_high, vds_low, vds_high)
    if not all(math.isfinite(value) for value in values):
        raise ValueError(f"dibl of non-finite values {values}")
    return -(vt_high - vt_low) / (vds_high - vds_low)


def alpha(temps, vts) -> float:
    """Least-squares slope of threshold against temperature, V/C."""
    temps = np.asarray(temps, dtype=float)
    vts = np.asarray(vts, dtype=float)
    if temps.ndim != 1 or temps.shape != vts.shape:
        raise ValueError(f"temps and thresholds differ in shape: {temps.shape} and {vts.shape}")
    if len(np.unique(temps)) < 2:
        raise ValueError("alpha needs at least two temperatures")
    if not (np.all(np.isfinite(temps)) and np.all(np.isfinite(vts))):
        raise ValueError("alpha of non-finite values")
    spread = temps - temps.mean()
    return float(np.sum(spread * (vts - vts.mean())) / np.sum(spread * spread))


@dataclass(frozen=True)
class Geometry:
    """One candidate device: series devices of l / series each, gates tied, as a stack draws them."""

    name: str
    model: str
    w: float             # um
    l: float             # um, whole length of the stack
    series: int
    vsb: float           # V, source above the body at VSS
    current: float       # A, operating current, where n is read
    fingers: int = 1
    row_widths: tuple[float, ...] = ()   # um, rows in parallel as drawn; one row of w when empty
    junction_scale: float = 1.0
    at_current: bool = False   # threshold at the operating current, not at THRESHOLD_DENSITY x W/L

    def __post_init__(self):
        if self.model not in (THIN, THICK):
            raise ValueError(f"{self.name}: model {self.model!r} is not {THIN} or {THICK}")
        if not (self.w > 0 and self.l > 0):
            raise ValueError(f"{self.name}: w and l must be positive")
        if not (isinstance(self.series, int) and self.series >= 1):
            raise ValueError(f"{self.name}: series {self.series!r} is not a positive count")
        if self.vsb < 0:
            raise ValueError(f"{self.name}: vsb {self.vsb:g} V is negative")
        if not self.current > 0:
            raise ValueError(f"{self.name}: operating current must be positive")
        if not (isinstance(self.fingers, int) and self.fingers >= 1):
            raise ValueError(f"{self.name}: fingers {self.fingers!r} is not a positive count")
        if self.row_widths and abs(sum(self.row_widths) - self.w) > 1e-6 * self.w:
            raise ValueError(f"{self.name}: rows of {self.row_widths} um do not add up to w = {self.w:g} um")
        if not self.junction_scale > 0:
            raise ValueError(f"{self.name}: junction scale {self.junction_scale!r} must be above zero")

    @property
    def threshold_current(self) -> float:
        return self.current if self.at_current else THRESHOLD_DENSITY * self.w / self.l


def candidate(model: str, w: float, l: float, series: int = 1, vsb: float = 0.0) -> Geometry:
    """A geometry named after its sizes, carrying OPERATING_DENSITY x W/L."""
    family = "thin" if model == THIN else "thick"
    name = f"{family}_w{w:g}_l{l:g}" + (f"s{series}" if series > 1 else "")
    if vsb:
        name += f"_vsb{vsb:g}"
    return Geometry(name, model, w, l, series, vsb, OPERATING_DENSITY * w / l)


CANDIDATES = (
    *(candidate(THIN, 1, l) for l in (0.5, 1, 2, 5)),
    candidate(THIN, 1, 20, 4),
    *(candidate(THICK, 10, l) for l in (0.5, 0.6, 0.75, 0.8, 1, 2, 5)),
    candidate(THICK, 10, 20, 4),
    *(candidate(THIN, 1, l, series, vsb) for vsb in (0.15, 0.45) for l, series in ((5, 1), (20, 4))),
    *(candidate(THICK, 10, l, series, vsb)
      for vsb in (0.15, 0.45) for l, series in ((1, 1), (5, 1), (20, 4))),
)


def drain_voltages(geometry: Geometry, vds_low: float = VDS_LOW, vds_high=VDS_HIGH) -> tuple[float, float]:
    return vds_low, vds_high[geometry.model]


def vgs_start(temp: float, offset: float = 0.0) -> float:
    return round(min(VGS_START_MAX, VGS_START_AT_0C + VGS_START_PER_C * temp) + offset, 3)


def _number(value: float) -> str:
    return f"{value:.6g}"


def _column(index: int, position: int) -> str:
    return f"i(vd_{index}_{position})"


def _instances(geometry: Geometry, tag: str) -> list[str]:
    length = geometry.l / geometry.series
    lines = []
    for row, w in enumerate(geometry.row_widths or (geometry.w,)):
        scale = geometry.junction_scale
        junctions = (f"ad={_number(w * JUNCTION_EXTENT * scale)} as={_number(w * JUNCTION_EXTENT * scale)} "
                     f"pd={_number(2 * (w + JUNCTION_EXTENT) * scale)} ps={_number(2 * (w + JUNCTION_EXTENT) * scale)}")
        inner = [f"m_{tag}_{step}" if len(geometry.row_widths) <= 1 else f"m_{tag}_{row}_{step}"
                 for step in range(1, geometry.series)]
        nodes = [f"d_{tag}", *inner, f"s_{tag}"]
        name = f"x{tag}" if len(geometry.row_widths) <= 1 else f"x{tag}_r{row}"
        lines += [f"{name}_{step} {nodes[step]} g_{tag} {nodes[step + 1]} 0 sky130_fd_pr__{geometry.model} "
                  f"w={_number(w)} l={_number(length)} nf={geometry.fingers} {junctions}"
                  for step in range(geometry.series)]
    return lines


def deck(geometries, corner: str, temp: float, vds_low: float = VDS_LOW, vds_high=VDS_HIGH,
         offset: float = 0.0) -> str:
    """Every geometry at both drain voltages side by side, gates on one swept source."""
    start = vgs_start(temp, offset)
    lines = [f"vgs vg 0 dc {_number(start)}"]
    columns = []
    for index, geometry in enumerate(geometries):
        for position, vds in enumerate(drain_voltages(geometry, vds_low, vds_high)):
            tag = f"{index}_{position}"
            lines += [f"* {geometry.name} vds {_number(vds)}",
                      f"vs_{tag} s_{tag} 0 dc {_number(geometry.vsb)}",
                      f"vg_{tag} g_{tag} vg dc {_number(geometry.vsb)}",
                      f"vd_{tag} d_{tag} s_{tag} dc {_number(vds)}",
                      *_instances(geometry, tag)]
            columns.append(_column(index, position))
    lines += [".control",
              f"dc vgs {_number(start)} {_number(VGS_STOP)} {_number(VGS_STEP)}",
              "set wr_vecnames",
              "set wr_singlescale",
              f"wrdata {TABLE} {' '.join(columns)}",
              ".endc",
              ".end"]
    return header(f"device sweeps {corner} {temp:g} C", corner, temp) + "\n".join(lines) + "\n"


def read_sweep(path: Path, geometries, start: float) -> tuple[list[float], dict[str, tuple[list, list]]]:
    """The VGS scale and each geometry's drain currents at low and high VDS from a wrdata table."""
    columns = [_column(index, position) for index in range(len(geometries)) for position in (0, 1)]
    table = read_table(path, ["v-sweep", *columns])
    vgs = table["v-sweep"]
    points = round((VGS_STOP - start) / VGS_STEP) + 1
    if len(vgs) != points:
        raise SpiceError(f"{path} holds {len(vgs)} rows, not the {points} of the vgs sweep")
    grid = np.linspace(start, VGS_STOP, points)
    if np.max(np.abs(np.asarray(vgs) - grid)) > VGS_STEP / 2:
        raise SpiceError(f"{path}: vgs scale is not the {start:g} to {VGS_STOP:g} V sweep")

    # a source's branch current runs into its positive node, against the drain current
    currents = {geometry.name: tuple([-value for value in table[_column(index, position)]]
                                     for position in (0, 1))
                for index, geometry in enumerate(geometries)}
    return vgs, currents


def sweep(geometries, corner: str, temp: float, rundir: Path, vds_low: float = VDS_LOW,
          vds_high=VDS_HIGH, offset: float = 0.0):
    """One ngspice run of every geometry at one corner and temperature."""
    rundir = Path(rundir)
    # drop the table of an earlier run: a deck that writes none must not read it back
    (rundir / TABLE).unlink(missing_ok=True)
    run(deck(geometries, corner, temp, vds_low, vds_high, offset), rundir, name="sweep")
    return read_sweep(rundir / TABLE, geometries, vgs_start(temp, offset))


def _key(value: float) -> str:
    return f"{value:g}"


def _check(geometries, corners, temps, vds_low, vds_high, workers):
    if not geometries:
        raise ValueError("no geometries to extract")
    names = [geometry.name for geometry in geometries]
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise ValueError(f"geometry names used twice: {', '.join(twice)}")
    unknown = [corner for corner in corners if corner not in CORNERS]
    if unknown or not corners:
        raise ValueError(f"corners must be among {', '.join(CORNERS)}, not {unknown or 'none'}")
    if len(set(temps)) != len(temps) or REFERENCE_TEMP not in temps:
        raise ValueError(f"temps must be distinct and include {REFERENCE_TEMP} C, not {temps}")
    for geometry in geometries:
        if not 0 < vds_low < vds_high[geometry.model]:
            raise ValueError(f"{geometry.name}: vds {vds_low:g} and {vds_high[geometry.model]:g} V "
                             "do not rise")
    if not (isinstance(workers, int) and workers >= 1):
        raise ValueError(f"workers {workers!r} is not a positive count")


def _figures(geometry: Geometry, corner: str, temps, sweeps, vds_low, vds_high) -> dict:
    voltages = drain_voltages(geometry, vds_low, vds_high)
    vt, n, floor = ({_key(vds): {} for vds in voltages} for _ in range(3))
    for temp in temps:
        vgs, currents = sweeps[corner, temp]
        for vds, ids in zip(voltages, currents[geometry.name]):
            try:
                vt[_key(vds)][_key(temp)] = threshold(vgs, ids, geometry.threshold_current)
                n[_key(vds)][_key(temp)] = operating_slope(vgs, ids, geometry.current, temp)
            except ValueError as error:
                where = f"{geometry.name} {corner} {temp:g} C vds {vds:g} V"
                raise ValueError(f"{where}: {error}") from None
            floor[_key(vds)][_key(temp)] = ids[0]

    low, high = (_key(vds) for vds in voltages)
    slopes = {_key(vds): alpha(temps, [vt[_key(vds)][_key(temp)] for temp in temps]) for vds in voltages}
    lambda_d = {_key(temp): dibl(vt[low][_key(temp)], vt[high][_key(temp)], *voltages) for temp in temps}
    reference = _key(REFERENCE_TEMP)
    return {"vt": vt, "n": n, "floor": floor, "alpha": slopes, "lambda_d": lambda_d,
            "reference": {"temp": REFERENCE_TEMP, "vds": voltages[0], "vt": vt[low][reference],
                          "alpha": slopes[low], "n": n[low][reference], "lambda_d": lambda_d[reference]}}


def extract(geometries=CANDIDATES, corners=CORNERS, temps=TEMPS, vds_low: float = VDS_LOW,
            vds_high=VDS_HIGH, builddir: Path = BUILD, workers: int = 1, offset: float = 0.0) -> dict:
    """Threshold, alpha, n and DIBL of each geometry at each corner; one run per corner and temperature.

    offset moves the start of every VGS sweep, for devices that carry their operating current
    below the usual start."""
    geometries, corners, temps = tuple(geometries), tuple(corners), tuple(temps)
    _check(geometries, corners, temps, vds_low, vds_high, workers)

    # sweeps
    jobs = [(corner, temp) for corner in corners for temp in temps]
    with ProcessPoolExecutor(max_workers=workers) as pool:
        futures = {job: pool.submit(sweep, geometries, job[0], job[1],
                                    Path(builddir) / "runs" / f"{job[0]}_{job[1]:g}", vds_low, vds_high,
                                    offset)
                   for job in jobs}
        sweeps = {job: future.result() for job, future in futures.items()}

    # figures
    devices = {}
    for geometry in geometries:
        devices[geometry.name] = {
            "model": geometry.model, "w": geometry.w, "l": geometry.l, "series": geometry.series,
            "vsb": geometry.vsb, "current": geometry.current, "fingers": geometry.fingers,
            "row_widths": list(geometry.row_widths), "junction_scale": geometry.junction_scale,
            "at_current": geometry.at_current,
            "threshold_current": geometry.threshold_current,
            "vds": list(drain_voltages(geometry, vds_low, vds_high)),
            "corners": {corner: _figures(geometry, corner, temps, sweeps, vds_low, vds_high)
                        for corner in corners}}

    settings = {"corners": list(corners), "temps": list(temps), "reference_temp": REFERENCE_TEMP,
                "vgs": {"start": {_key(temp): vgs_start(temp, offset) for temp in temps},
                        "stop": VGS_STOP, "step": VGS_STEP},
                "vds_low": vds_low, "vds_high": dict(sorted(vds_high.items())),
                "threshold_density": THRESHOLD_DENSITY, "slope_span": SLOPE_SPAN,
                "leakage_slope": LEAKAGE_SLOPE, "junction_extent": JUNCTION_EXTENT, "gmin": GMIN}
    return {"settings": settings, "devices": devices}


def write_devices(result: dict, path: Path = DEVICES) -> Path:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(result, indent=1) + "\n")
    return path
