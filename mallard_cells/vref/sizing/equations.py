"""Equations 5 to 18 of "A 0.4 V, 19 pW Subthreshold Voltage Reference Generator Using Separate
Line Sensitivity and Temperature Coefficient Correction Stages", with a subthreshold factor n for
each device at its own source-to-body voltage and the source term of every device whose source
is not at its body."""
from __future__ import annotations

import math
import re
from collections.abc import Callable, Mapping
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ...kit import pdk_root
from .circuit import ISOLATED, ROLES, body
from .ngspice import included, section_lines

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
ZERO_C = 273.15
EPS0 = 8.8541878128e-12
EPS_OX = 3.9 * EPS0

DOCUMENT_C1 = -3.64
DOCUMENT_C2 = 0.98

STAGE_TWO = ("M1", "M2", "M3", "M4")
STAGE_ONE = ("M11", "M12", "M13", "M14", "M15")

# |dVREF/dT| at which the numeric K is taken as found, V/C
SLOPE_TOLERANCE = 1e-10
VX_ITERATIONS = 200


class Infeasible(ValueError):
    """Equation 18 cannot be met by any length in the DIBL table."""


class NotConverged(RuntimeError):
    """A numeric solve found no root or ran out of iterations."""


def _finite(name: str, value) -> float:
    number = float(value)
    if not math.isfinite(number):
        raise ValueError(f"{name} = {value!r} is not a finite number")
    return number


def _positive(name: str, value) -> float:
    number = _finite(name, value)
    if number <= 0:
        raise ValueError(f"{name} = {value!r} must be above zero")
    return number


def _per_device(what: str, values: Mapping[str, float], names) -> list[float]:
    missing = [name for name in names if name not in values]
    if missing:
        raise ValueError(f"{what} has no value for {', '.join(missing)}")
    return [_finite(f"{what}[{name}]", values[name]) for name in names]


def _slope_factors(n: Mapping[str, float], names) -> list[float]:
    factors = _per_device("n", n, names)
    for name, factor in zip(names, factors):
        if factor < 1:
            raise ValueError(f"n of {name} is {factor}; a subthreshold factor is 1 or more")
    return factors


def _source_weight(n: float, isolated: bool) -> float:
    # weight of the source voltage in the exponent: VS / V_T with the body at VSS, VS / (n V_T) at the source
    return 1 / n if isolated else 1.0


def thermal_voltage(temp_c: float) -> float:
    kelvin = _finite("temp_c", temp_c) + ZERO_C
    if kelvin <= 0:
        raise ValueError(f"{temp_c} C is not above absolute zero")
    return BOLTZMANN * kelvin / CHARGE


def threshold(vth0: float, alpha: float, temp_c: float, t0_c: float) -> float:
    """VTH at temp_c from its value at t0_c and its slope alpha in V/C (equation 7)."""
    return vth0 + alpha * (temp_c - t0_c)


def vptat(temp_c: float, vth: Mapping[str, float], n: Mapping[str, float], ratio_21: float,
          isolated: bool) -> float:
    """VP of equation 5 for I1 = I2 with both devices at VDS > 4 V_T.

    vth and n hold M1 and M2 at temp_c, each threshold at VSB = 0 with the gate referred to the
    body; isolated puts M2's body on VP (variant C), otherwise it is on VSS.
    """
    vth1, vth2 = _per_device("vth", vth, ("M1", "M2"))
    n1, n2 = _slope_factors(n, ("M1", "M2"))
    ratio = _positive("ratio_21", ratio_21)
    vt = thermal_voltage(temp_c)
    return ((vth1 / n1 - vth2 / n2 + vt * math.log(ratio))
            / (1 / n1 - 1 / n2 + _source_weight(n2, isolated)))


def vref(temp_c: float, vth: Mapping[str, float], n: Mapping[str, float], ratio_21: float,
         ratio_43: float, cox_thin: float, cox_thick: float, isolated: bool) -> float:
    """VREF of equation 6 for I3 = I4, M4's gate at VP from vptat(), every device at VDS > 4 V_T.

    ratio_43 is (W/L)4/(W/L)3; isolated puts the bodies of M2 and M4 on their sources (variant C),
    otherwise on VSS. M1 and M3 have source and body on VSS.
    """
    vth3, vth4 = _per_device("vth", vth, ("M3", "M4"))
    n3, n4 = _slope_factors(n, ("M3", "M4"))
    ratio = _positive("ratio_43", ratio_43) * _positive("cox_thin", cox_thin) / _positive("cox_thick", cox_thick)
    vt = thermal_voltage(temp_c)
    vp = vptat(temp_c, vth, n, ratio_21, isolated)
    return ((vth3 / n3 + (vp - vth4) / n4 + vt * math.log(ratio))
            / (1 / n3 + _source_weight(n4, isolated)))


def ptat_exponent(n: Mapping[str, float], isolated: bool) -> float:
    """The power m to which (W/L)2/(W/L)1 enters the zero-TC condition, where (W/L)4/(W/L)3 enters as 1."""
    n1, n2, n4 = _slope_factors(n, ("M1", "M2", "M4"))
    return 1 / (n4 * (1 / n1 - 1 / n2 + _source_weight(n2, isolated)))


def predicted_k(alpha: Mapping[str, float], n: Mapping[str, float], cox_thin: float,
                cox_thick: float, isolated: bool, ratio_21: float | None = None) -> float:
    """K = (W/L)4 (W/L)2 / ((W/L)3 (W/L)1) that zeroes dVREF/dT at first order (equation 8).

    Because (W/L)2/(W/L)1 enters the condition with the power m of ptat_exponent() and
    (W/L)4/(W/L)3 with power 1, K is a single number only when m = 1 (M2 and M4 isolated with
    n1 = n4); otherwise ratio_21 is required and the K returned fixes the M3 ratio for that PTAT ratio.
    """
    alpha1, alpha2, alpha3, alpha4 = _per_device("alpha", alpha, STAGE_TWO)
    n1, n2, n3, n4 = _slope_factors(n, STAGE_TWO)
    m = ptat_exponent(n, isolated)
    exponent = (alpha4 / n4 - alpha3 / n3 - m * (alpha1 / n1 - alpha2 / n2)) * CHARGE / BOLTZMANN
    weighted = _positive("cox_thick", cox_thick) / _positive("cox_thin", cox_thin) * math.exp(exponent)
    if math.isclose(m, 1.0, rel_tol=1e-12, abs_tol=0.0):
        return weighted
    if ratio_21 is None:
        raise ValueError(f"(W/L)2/(W/L)1 enters with power {m:.4f}, so K needs ratio_21")
    return weighted * _positive("ratio_21", ratio_21) ** (1 - m)


def predicted_k_numeric(alpha: Mapping[str, float], n: Mapping[str, float], cox_thin: float,
                        cox_thick: float, isolated: bool, ratio_21: float,
                        vth0: Mapping[str, float], t0_c: float = 27.0, step_c: float = 10.0,
                        iterations: int = 200) -> float:
    """K of predicted_k() found by bisecting (W/L)4/(W/L)3 until a central difference of vref()
    over t0_c +- step_c is flat; vth0 holds the thresholds of M1 to M4 at t0_c."""
    _per_device("vth0", vth0, STAGE_TWO)
    _per_device("alpha", alpha, STAGE_TWO)
    _positive("step_c", step_c)

    def slope(log_ratio_43: float) -> float:
        ends = []
        for temp_c in (t0_c - step_c, t0_c + step_c):
            vth = {name: threshold(vth0[name], alpha[name], temp_c, t0_c) for name in STAGE_TWO}
            ends.append(vref(temp_c, vth, n, ratio_21, math.exp(log_ratio_43), cox_thin, cox_thick, isolated))
        return (ends[1] - ends[0]) / (2 * step_c)

    low, high = math.log(1e-6), math.log(1e6)
    slope_high = slope(high)
    if slope(low) * slope_high > 0:
        raise NotConverged("no (W/L)4/(W/L)3 between 1e-6 and 1e6 makes dVREF/dT zero")
    for _ in range(iterations):
        middle = (low + high) / 2
        value = slope(middle)
        if abs(value) <= SLOPE_TOLERANCE:
            return math.exp(middle) * ratio_21
        if (value > 0) == (slope_high > 0):
            high = middle
        else:
            low = middle
    raise NotConverged(f"dVREF/dT still above {SLOPE_TOLERANCE:g} V/C after {iterations} bisections")


@dataclass(frozen=True)
class Transistor:
    """Weak-inversion parameters of one device at the temperature of a solve."""

    ratio: float     # W/L
    vth: float       # V, gate referred to the body, at VSB = 0 and VDS = 0
    n: float
    dibl: float      # lambda_D of equation 17, V/V
    cox: float = 1.0  # Cox / Cox_ref

    def __post_init__(self):
        _positive("ratio", self.ratio)
        _finite("vth", self.vth)
        if _finite("n", self.n) < 1:
            raise ValueError(f"n = {self.n}; a subthreshold factor is 1 or more")
        if _finite("dibl", self.dibl) < 0:
            raise ValueError(f"dibl = {self.dibl} is below zero")
        _positive("cox", self.cox)


def drain_current(device: Transistor, vg: float, vd: float, vs: float, vb: float, temp_c: float,
                  i0: float) -> float:
    """Weak-inversion drain current; i0 is mu Cox_ref in A/V^2."""
    vds = vd - vs
    if vds < 0:
        raise ValueError(f"drain {vd} V is below source {vs} V; swap the terminals")
    vt = thermal_voltage(temp_c)
    vth = device.vth - device.dibl * vds
    # gate referred to the body, exp((VGB - VTH)/(n V_T)) exp(-VSB/V_T), which is exp((VGS - VTH - (n - 1) VSB)/(n V_T))
    exponent = (vg - vb - vth) / (device.n * vt) - (vs - vb) / vt
    return i0 * device.ratio * device.cox * vt ** 2 * math.exp(exponent) * -math.expm1(-vds / vt)


@dataclass(frozen=True)
class StageOne:
    """M11 to M15 of one stage-one variant at one temperature; i0 is mu Cox of the thick device."""

    variant: str
    temp_c: float
    i0: float
    devices: Mapping[str, Transistor]

    def __post_init__(self):
        if self.variant not in ISOLATED:
            raise ValueError(f"variant {self.variant!r} is not one of {', '.join(ISOLATED)}")
        if set(self.devices) != set(STAGE_ONE):
            raise ValueError(f"stage one needs exactly {', '.join(STAGE_ONE)}")
        thermal_voltage(self.temp_c)
        _positive("i0", self.i0)

    def currents(self, vdd: float, vo: float, vx: float) -> dict[str, float]:
        nodes = {"vdd": vdd, "vss": 0.0, "vo": vo, "vx": vx}
        found = {}
        for name in STAGE_ONE:
            role = ROLES[name]
            found[name] = drain_current(self.devices[name], nodes[role.gate], nodes[role.drain],
                                        nodes[role.source], nodes[body(self.variant, name)],
                                        self.temp_c, self.i0)
        return found


def x_fraction(params: StageOne, vdd: float, vo: float, vx: float) -> float:
    """X of equation 15, I13 over I15 as in equations 12 and 13, at the given node voltages."""
    currents = params.currents(vdd, vo, vx)
    if currents["M15"] <= 0:
        raise ValueError(f"M15 carries no current at VDD = {vdd} V and VO = {vo} V")
    return currents["M13"] / currents["M15"]


@dataclass(frozen=True)
class StageOneSolution:
    vo: float
    vx: float
    currents: dict[str, float]
    load: float
    x: float
    iterations: int


def _solve_vx(params: StageOne, vdd: float, vo: float, rtol: float) -> float:
    def imbalance(vx: float) -> tuple[float, float]:
        currents = params.currents(vdd, vo, vx)
        return currents["M12"] - currents["M11"], max(currents["M12"], currents["M11"])

    low, high = 0.0, vdd
    for _ in range(VX_ITERATIONS):
        middle = (low + high) / 2
        value, scale = imbalance(middle)
        if scale > 0 and abs(value) <= rtol * scale:
            return middle
        if value > 0:
            low = middle
        else:
            high = middle
    raise NotConverged(f"I11 = I12 not met within {VX_ITERATIONS} bisections of VX at VO = {vo} V")


def solve_stage_one(params: StageOne, vdd: float, loads: float | Callable[[float], float],
                    iterations: int = 200, rtol: float = 1e-9) -> StageOneSolution:
    """VO and VX with I12 = I11 and I15 = I14 + I13 + I_load, by nested bisection over [0, VDD].

    loads is stage two's current drawn from VO, a number or a function of VO; every device has
    its drain term and DIBL (equation 17). iterations bounds the bisections of VO.
    """
    vdd = _positive("vdd", vdd)
    if iterations < 1:
        raise ValueError("iterations must be 1 or more")

    def load(vo: float) -> float:
        value = _finite("load", loads(vo) if callable(loads) else loads)
        if value < 0:
            raise ValueError(f"stage two draws {value} A from VO = {vo} V; a load is 0 or more")
        return value

    def imbalance(vo: float) -> tuple[float, float, dict[str, float], float]:
        vx = _solve_vx(params, vdd, vo, rtol * 1e-3)
        currents = params.currents(vdd, vo, vx)
        drawn = load(vo)
        return currents["M15"] - currents["M14"] - currents["M13"] - drawn, vx, currents, drawn

    low, high = 0.0, vdd
    at_low = imbalance(low)[0]
    if at_low <= 0:
        raise NotConverged(f"the load takes all of I15 with VO at 0 V (VDD = {vdd} V); no VO balances")
    for count in range(1, iterations + 1):
        middle = (low + high) / 2
        value, vx, currents, drawn = imbalance(middle)
        if currents["M15"] > 0 and abs(value) <= rtol * currents["M15"]:
            return StageOneSolution(middle, vx, currents, drawn, currents["M13"] / currents["M15"], count)
        if value > 0:
            low = middle
        else:
            high = middle
    raise NotConverged(f"I15 = I14 + I13 + I_load not met within {iterations} bisections of VO")


def fit_line(xs, ys) -> tuple[float, float, float]:
    """Least-squares slope, intercept and R^2 of ys against xs."""
    x = np.asarray(xs, dtype=float).ravel()
    y = np.asarray(ys, dtype=float).ravel()
    if x.shape != y.shape:
        raise ValueError(f"{x.size} x values against {y.size} y values")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ValueError("the fit data hold a value that is not finite")
    if np.unique(x).size < 3:
        raise ValueError(f"a fit needs 3 or more distinct x values, not {np.unique(x).size}")
    design = np.column_stack([x, np.ones_like(x)])
    (slope, intercept), *_ = np.linalg.lstsq(design, y, rcond=None)
    residual = y - (slope * x + intercept)
    spread = y - y.mean()
    total = float(spread @ spread)
    if total == 0:
        raise ValueError("y is constant, so R^2 is undefined")
    return float(slope), float(intercept), 1 - float(residual @ residual) / total


def fit_ln_one_minus_x(xs) -> tuple[float, float, float]:
    """C1, C2 and R^2 of ln(1 - X) = C1 X + C2 (equation 15) over the given X."""
    x = np.asarray(xs, dtype=float).ravel()
    if not np.all(np.isfinite(x)):
        raise ValueError("X holds a value that is not finite")
    if np.any((x <= 0) | (x >= 1)):
        raise ValueError("every X must lie inside (0, 1)")
    return fit_line(x, np.log1p(-x))


def dibl_ratio_needed(c1: float, n14: float, n15: float) -> float:
    """lambda_D12 / lambda_D15 of equation 18, C4 (1 + N_R), with N_R = n_H/n_L of the document as n14/n15."""
    c1 = _finite("c1", c1)
    if c1 == 0:
        raise Infeasible("C1 = 0 leaves C4 = (C1 - 1)/C1 undefined")
    return (c1 - 1) / c1 * (1 + _positive("n14", n14) / _positive("n15", n15))


def length_for_dibl(target_lambda: float, table) -> float:
    """L of the thick device whose lambda_D is target_lambda, interpolated linearly in log L
    against log lambda_D between neighbouring rows of table, a list of (L um, lambda_D)."""
    target = _finite("target_lambda", target_lambda)
    rows = sorted((_positive("L", length), _positive("lambda_D", dibl)) for length, dibl in table)
    if len(rows) < 2:
        raise ValueError("the DIBL table needs two or more rows")
    for (short, short_dibl), (long, long_dibl) in zip(rows, rows[1:]):
        if not (long > short and long_dibl < short_dibl):
            raise ValueError(f"lambda_D must fall as L rises; rows at L = {short} and {long} um do not")
    if target <= 0:
        raise Infeasible(f"equation 18 asks for lambda_D15 = {target:g}, which no length gives")
    largest, smallest = rows[0][1], rows[-1][1]
    if not smallest <= target <= largest:
        raise Infeasible(f"lambda_D15 = {target:g} lies outside the table, {smallest:g} to {largest:g}")
    for (short, short_dibl), (long, long_dibl) in zip(rows, rows[1:]):
        if long_dibl <= target <= short_dibl:
            share = math.log(target / short_dibl) / math.log(long_dibl / short_dibl)
            return short * (long / short) ** share
    raise Infeasible(f"lambda_D15 = {target:g} falls between no two rows of the table")


def size_l15(c1: float, n14: float, n15: float, lambda12: float, table) -> tuple[float, float]:
    """L15 in um and the lambda_D15 that equation 18 asks of it, given M12's lambda_D."""
    ratio = dibl_ratio_needed(c1, n14, n15)
    if ratio <= 0:
        raise Infeasible(f"C4 (1 + N_R) = {ratio:.4g} with C1 = {c1}; equation 18 has no positive lambda_D15")
    target = _positive("lambda12", lambda12) / ratio
    return length_for_dibl(target, table), target


def _full_name(model: str) -> str:
    return model if model.startswith("sky130_fd_pr__") else "sky130_fd_pr__" + model


def _included(library: Path, section: str) -> list[Path]:
    return [library.parent / name for name in map(included, section_lines(library, section)) if name]


def _subckt(text: str, name: str, path: Path) -> tuple[str, str] | None:
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\s.*?^\.ends", text, re.M | re.S | re.I)
    if match is None:
        return None
    instances = [line.split() for line in match.group(0).splitlines()
                 if line[:1] in ("M", "m") and len(line.split()) >= 6]
    if len(instances) != 1:
        raise ValueError(f"{name} in {path} holds {len(instances)} transistors, not one")
    return instances[0][5], match.group(0)


def _toxe_values(text: str, base: str, path: Path) -> set[float]:
    header = re.compile(rf"^\.model\s+{re.escape(base)}(\.\d+)?\s", re.I)
    values, block = set(), None

    def close(block):
        if block is None:
            return
        found = re.findall(r"\btoxe\s*=\s*(\S+)", " ".join(block), re.I)
        if len(found) != 1:
            raise ValueError(f"a bin of {base} in {path} gives toxe {len(found)} times")
        try:
            values.add(float(found[0]))
        except ValueError:
            raise ValueError(f"toxe = {found[0]!r} of {base} in {path} is not a number") from None

    for line in text.splitlines():
        stripped = line.strip()
        if header.match(stripped):
            close(block)
            block = [stripped]
        elif block is not None and (stripped.startswith("+") or stripped.startswith("*") or not stripped):
            if stripped.startswith("+"):
                block.append(stripped[1:])
        elif block is not None:
            close(block)
            block = None
    close(block)
    return values


def oxide_thickness(model: str) -> tuple[float, Path]:
    """toxe in metres of a kit device, the same in every bin, and the model file that gives it."""
    name = _full_name(model)
    library = pdk_root() / "libs.tech" / "combined" / "sky130.lib.spice"
    if not library.is_file():
        raise ValueError(f"{library} does not exist")
    for path in _included(library, "tt"):
        if not path.is_file():
            raise ValueError(f"{library} includes {path}, which does not exist")
        found = _subckt(path.read_text(errors="replace"), name, path)
        if found is None:
            continue
        base, text = found
        values = _toxe_values(text, base, path)
        if not values:
            raise ValueError(f"{path} defines no model {base} with toxe for {name}")
        if len(values) > 1:
            raise ValueError(f"the bins of {base} in {path} differ in toxe: {sorted(values)}")
        toxe = values.pop()
        if toxe <= 0:
            raise ValueError(f"toxe = {toxe} of {base} in {path} is not a thickness")
        return toxe, path
    raise ValueError(f"no file that {library} includes for tt defines {name}")


def oxide_capacitance(model: str) -> float:
    """Cox in F/m2 of a kit device, eps_ox over toxe."""
    toxe, _ = oxide_thickness(model)
    return EPS_OX / toxe
