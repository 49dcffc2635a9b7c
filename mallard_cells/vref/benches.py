"""Runs the reference's benches outside signoff and computes their figures a second time in Python."""
from __future__ import annotations

import math
import re
from pathlib import Path

import numpy as np

from .sizing.netlist import DEEP_WELL_DIODE, WELL_DIODE
from .sizing.ngspice import GMIN, SpiceError, figures, header, read_table, run

ROOT = Path(__file__).resolve().parents[2]
BENCHES = ROOT / "build" / "vref" / "benches"
CELL = "mallard_vref"
WELLS_CELL = "mallard_vref_wells"
INCLUDE = re.compile(r"^\.include \$ROOT/cells/vref/well_junctions\.spice\s*$", re.M)
STATE_INCLUDE = re.compile(r"^\.include \$ROOT/benches/vref/dc_state\.spice\s*$", re.M)
RAMP = 100e-6
SETTLE_BAND = 0.01
# the tc bench sweeps out from 27 C: up to 85 C, down to 0 C, then on down to -20 C
TC_SPAN = (0.0, 85.0)
TC_WIDE_SPAN = (-20.0, 85.0)
LS_SPAN = (1.2, 3.3)
PSRR_SPAN = (1.0, 10e3)


class FigureError(ValueError):
    """Sweep data that a figure cannot be computed from."""


def _series(scale, values, name: str) -> tuple[np.ndarray, np.ndarray]:
    scale = np.asarray(scale, float)
    values = np.asarray(values, float)
    if scale.ndim != 1 or scale.shape != values.shape:
        raise FigureError(f"{name}: {scale.shape} sweep points against {values.shape} values")
    if len(scale) < 2:
        raise FigureError(f"{name}: fewer than two points")
    if not (np.all(np.isfinite(scale)) and np.all(np.isfinite(values))):
        raise FigureError(f"{name}: a point is not a finite number")
    if np.any(np.diff(scale) <= 0):
        raise FigureError(f"{name}: the sweep does not rise monotonically")
    return scale, values


def _spanned(scale: np.ndarray, span: tuple[float, float], name: str) -> None:
    low, high = span
    tolerance = 1e-6 * max(abs(low), abs(high), 1.0)
    if abs(scale[0] - low) > tolerance or abs(scale[-1] - high) > tolerance:
        raise FigureError(f"{name}: the sweep runs from {scale[0]:g} to {scale[-1]:g}, not {low:g} to {high:g}")


def box_spread(scale, values, span: tuple[float, float], name: str) -> float:
    """(max - min) / (mean x span), the box method of the tc and ls rows, in ppm per unit."""
    scale, values = _series(scale, values, name)
    _spanned(scale, span, name)
    mean = values.mean()
    if mean <= 0:
        raise FigureError(f"{name}: mean VREF of {mean:g} V is not positive")
    return float(1e6 * (values.max() - values.min()) / (mean * (span[1] - span[0])))


def worst_rejection(frequencies, decibels) -> float:
    """Highest VREF/VDD in dB over the sweep."""
    frequencies, decibels = _series(frequencies, decibels, "psrr")
    _spanned(frequencies, PSRR_SPAN, "psrr")
    return float(decibels.max())


def settle_time(times, values, final: float, ramp: float = RAMP, band: float = SETTLE_BAND) -> float | None:
    """Seconds from the end of the ramp until VREF last enters the band around final; None if it never stays."""
    times, values = _series(times, values, "startup")
    if not math.isfinite(final) or final == 0:
        raise FigureError(f"startup: final value {final!r} cannot set a band")
    if times[-1] <= ramp:
        raise FigureError("startup: the transient ends before the ramp does")
    margin = np.abs(values - final) - band * abs(final)
    outside = np.flatnonzero(margin > 0)
    if len(outside) == 0:
        raise FigureError("startup: VREF never leaves the band, so the run did not start from 0 V")
    last = outside[-1]
    if last == len(times) - 1:
        return None
    # the band edge lies between the last point outside and the next one
    share = margin[last] / (margin[last] - margin[last + 1])
    return float(times[last] + share * (times[last + 1] - times[last]) - ramp)


def recompute(bench: str, rundir: Path) -> dict[str, float]:
    """The figures of one bench from the sweep data that its run left in rundir."""
    rundir = Path(rundir)
    if bench == "tc":
        hot, cold, wide = (read_table(rundir / file, ["temp-sweep", "v(vref)"])
                           for file in ("tc_hot.txt", "tc_cold.txt", "tc_wide.txt"))
        temps, values = _joined([cold, hot], "tc_ppm_per_c")
        wide_temps, wide_values = _joined([wide, cold, hot], "tc_wide_ppm_per_c")
        return {"tc_ppm_per_c": box_spread(temps, values, TC_SPAN, "tc_ppm_per_c"),
                "tc_wide_ppm_per_c": box_spread(wide_temps, wide_values, TC_WIDE_SPAN, "tc_wide_ppm_per_c")}
    if bench == "ls":
        table = read_table(rundir / "ls_sweep.txt", ["v-sweep", "v(vref)"])
        return {"ls_ppm_per_v": float(box_spread(table["v-sweep"], table["v(vref)"], LS_SPAN, "ls_ppm_per_v"))}
    if bench == "psrr":
        table = read_table(rundir / "psrr_sweep.txt", ["frequency", "vdb(vref)"])
        return {"psrr_worst_db": worst_rejection(table["frequency"], table["vdb(vref)"])}
    if bench == "startup":
        table = read_table(rundir / "startup_wave.txt", ["time", "v(vref)"])
        final = printed(rundir / "startup.out", ["final_mv"])["final_mv"] / 1e3
        settle = settle_time(table["time"], table["v(vref)"], final)
        return {"settled": 0.0} if settle is None else {"settle_ms": 1e3 * settle, "settled": 1.0}
    raise FigureError(f"no second computation for bench {bench!r}")


def _joined(sweeps: list[dict], name: str) -> tuple[list[float], list[float]]:
    """Sweeps that each start where the one before them ends, in rising order and with the shared
    points once."""
    temps, values = [], []
    for sweep in sweeps:
        scale, data = sweep["temp-sweep"], sweep["v(vref)"]
        if scale[0] > scale[-1]:
            scale, data = scale[::-1], data[::-1]
        if temps:
            if abs(scale[0] - temps[-1]) > 1e-9:
                raise FigureError(f"{name}: a sweep starts at {scale[0]:g} C, not where the last ended ({temps[-1]:g} C)")
            scale, data = scale[1:], data[1:]
        temps += list(scale)
        values += list(data)
    return temps, values


def printed(path: Path, expect=()) -> dict[str, float]:
    path = Path(path)
    if not path.exists():
        raise SpiceError(f"{path} was not written")
    return figures(path.read_text(), expect)


def deck(bench: Path, corner: str, temp: float = 27, vdd: float = 3.3, cell: str | None = None,
         gmin: float = GMIN, core: str | None = None, mim: str | None = None, reltol: float | None = None) -> str:
    """A netlisted bench as ngspice runs it: models, gmin, temperature and {vdd} in front.

    cell replaces both the reference and its well junctions by a stand-in that defines
    mallard_vref and mallard_vref_wells; core replaces the reference alone and keeps the well
    junctions. mim moves the capacitors to their high or low corner, and reltol replaces ngspice's
    default of 1e-3.
    """
    text = Path(bench).read_text()
    if not INCLUDE.search(text):
        raise FigureError(f"{bench} does not include the well junctions")
    if not STATE_INCLUDE.search(text):
        raise FigureError(f"{bench} does not include the false-state check")
    text = STATE_INCLUDE.sub(f".include {ROOT}/benches/vref/dc_state.spice", text)
    if cell is not None and core is not None:
        raise FigureError("a stand-in replaces either the reference with its wells or the reference alone")
    if cell is None:
        text = INCLUDE.sub(f".include {ROOT}/cells/vref/well_junctions.spice", text)
        if core is not None:
            text, count = re.subn(rf"^\.subckt {CELL}\b.*?^\.ends\b[^\n]*\n", lambda _: core, text,
                                  flags=re.M | re.S)
            if count != 1:
                raise FigureError(f"{bench} holds {count} copies of {CELL}, not one")
    else:
        text = INCLUDE.sub("", text)
        text, count = re.subn(rf"^\.subckt {CELL}\b.*?^\.ends\b[^\n]*\n", "", text, flags=re.M | re.S)
        if count != 1:
            raise FigureError(f"{bench} holds {count} copies of {CELL}, not one")
        text = text.replace("\n.end\n", "\n" + cell.rstrip() + "\n.end\n")
    title, _, body = text.partition("\n")
    options = "" if reltol is None else f".option reltol={reltol:g}\n"
    return header(title.lstrip("* "), corner, temp, gmin, mim=mim) + options + f".param vdd={vdd:g}\n" + body


def run_bench(bench: str, rundir: Path, corner: str = "tt", temp: float = 27, vdd: float = 3.3,
              cell: str | None = None, gmin: float = GMIN) -> dict[str, float]:
    """Run one netlisted bench in its own folder and return what it printed."""
    return run(deck(BENCHES / f"{bench}.spice", corner, temp, vdd, cell, gmin), Path(rundir), bench)


FREQUENCY = 10e3
# each case: (vdd ac, VO forced with this ac or left free, VREF forced with this ac or left free, node fed 1 A ac)
CAPACITANCE_CASES = {
    "c_vo": (0, None, None, "vo"),
    "c_vdd_vo": (1, 0, None, None),
    "c_vref": (0, 0, None, "vref"),
    "c_vdd_vref": (1, 0, 0, None),
    "c_vo_vref": (0, 1, 0, None),
}


def capacitance_deck(case: str, corner: str, volts: dict[str, float], temp: float = 27, vdd: float = 3.3) -> str:
    supply_ac, vo_ac, vref_ac, fed = CAPACITANCE_CASES[case]
    lines = [header(f"capacitance {case} at 10 kHz", corner, temp).rstrip(),
             f".include {ROOT}/build/vref/{CELL}.spice",
             f".include {ROOT}/cells/vref/well_junctions.spice",
             f"vdd vdd 0 dc {vdd:g} ac {supply_ac}",
             f"xdut vdd 0 vref vo vp vx {CELL}",
             f"xwells vdd 0 vref vo vp vx {WELLS_CELL}"]
    # a forced node sits at its own operating point, so the bias of the rest is unchanged
    if vo_ac is not None:
        lines.append(f"vforce_vo vo 0 dc {volts['vo']:.9g} ac {vo_ac}")
    if vref_ac is not None:
        lines.append(f"vforce_vref vref 0 dc {volts['vref']:.9g} ac {vref_ac}")
    if fed:
        lines.append(f"ifeed 0 {fed} dc 0 ac 1")
        measure = f"let {case} = imag(1 / v({fed})) / (2 * pi * {FREQUENCY:g})"
    else:
        source = "vforce_vref" if vref_ac is not None else "vforce_vo"
        measure = f"let {case} = abs(imag(i({source}))) / (2 * pi * {FREQUENCY:g})"
    lines += [".control", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}", measure, f"print {case}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def two_path_estimate(corner: str, rundir: Path) -> dict[str, float]:
    """VREF/VDD at 10 kHz from the capacitances at VO and VREF in the operating point.

    The direct path is C(VDD, VREF) / C(VREF), with VO held; the path through VO is
    C(VDD, VO) / C(VO) x C(VO, VREF) / C(VREF).
    """
    rundir = Path(rundir)
    point = run_bench("op", rundir / "op", corner)
    volts = {"vo": point["vo_mv"] / 1e3, "vref": point["vref_mv"] / 1e3}
    found = {}
    for case in CAPACITANCE_CASES:
        found.update(run(capacitance_deck(case, corner, volts), rundir / case, case, expect=[case]))
    # the schematic has no capacitance from VDD to VREF, so the direct path may be zero
    if any(value < 0 for value in found.values()) or found["c_vo"] <= 0 or found["c_vref"] <= 0:
        raise FigureError(f"a capacitance is negative, or VO or VREF holds none: {found}")
    direct = found["c_vdd_vref"] / found["c_vref"]
    through_vo = found["c_vdd_vo"] / found["c_vo"] * found["c_vo_vref"] / found["c_vref"]
    if through_vo <= 0:
        raise FigureError(f"no path from VDD through VO to VREF: {found}")
    return {**found, "direct_db": _decibels(direct), "through_vo_db": _decibels(through_vo),
            "estimate_db": _decibels(direct + through_vo)}


def _decibels(ratio: float) -> float:
    return 20 * math.log10(ratio) if ratio > 0 else -math.inf


_WELL_LINE = re.compile(r"^x(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__model__parasitic__diode_(?:pw2dn|ps2dn))\s+"
                        r"area=(\S+)\s+perim=(\S+)\s*$")
_BENCH_WELLS = re.compile(rf"^xwells\s+(\S+\s+){{6}}{WELLS_CELL}\s*$", re.M)


def check_bench(text: str, name: str = "bench") -> None:
    """A bench deck must include the well junctions and the false-state check, and hang the
    junctions on the cell as xwells."""
    if not INCLUDE.search(text):
        raise FigureError(f"{name} does not include $ROOT/cells/vref/well_junctions.spice")
    if not STATE_INCLUDE.search(text):
        raise FigureError(f"{name} does not include $ROOT/benches/vref/dc_state.spice")
    if len(_BENCH_WELLS.findall(text)) != 1:
        raise FigureError(f"{name} has no single instance xwells of {WELLS_CELL}")


def expected_wells(table: dict) -> list[tuple[str, str, str, float, float]]:
    """(model, anode, cathode, area, perimeter) that the pockets of a sizing table, or of the measured wells, call for."""
    found = []
    for item in table["pockets"].values():
        for well in item["wells"]:
            if well["net"] != item["net"]:
                found.append((WELL_DIODE, well["net"], item["net"], well["area"], well["perimeter"]))
        deep = item["deep_nwell"]
        found.append((DEEP_WELL_DIODE, "vss", item["net"], deep["area"], deep["perimeter"]))
    return sorted(found)


def check_wells(text: str, table: dict) -> None:
    """The well junction include holds exactly the diodes of the pockets given, with their areas and perimeters."""
    inside, diodes = False, []
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.strip()
        if line.startswith(f".subckt {WELLS_CELL} "):
            inside = True
        elif line.startswith(".ends"):
            inside = False
        elif inside and line and not line.startswith("*"):
            match = _WELL_LINE.match(line)
            if not match:
                raise FigureError(f"well junctions line {number} is not a kit well diode: {line}")
            _, anode, cathode, model, area, perimeter = match.groups()
            try:
                diodes.append((model, anode, cathode, float(area), float(perimeter)))
            except ValueError:
                raise FigureError(f"well junctions line {number}: {area!r} or {perimeter!r} is no number") from None
    if not diodes:
        raise FigureError(f"no diode of {WELLS_CELL} was found")
    wanted = expected_wells(table)
    diodes.sort()
    if len(diodes) != len(wanted):
        raise FigureError(f"{len(diodes)} well diodes against {len(wanted)} in the sizing table")
    for got, want in zip(diodes, wanted):
        same_nets = got[:3] == want[:3]
        same_sizes = all(math.isclose(a, b, rel_tol=1e-9) for a, b in zip(got[3:], want[3:]))
        if not (same_nets and same_sizes):
            raise FigureError(f"well diode {got} differs from the sizing table's {want}")
