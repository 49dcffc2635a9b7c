from __future__ import annotations

from dataclasses import dataclass

from . import figures
from .equations import thermal_voltage

FLOOR_RATIO = 20.0          # each branch over the leakage of its nodes, ss at 0 C and -20 C
FLOOR_TEMPS = (0.0, -20.0)
HOT_SHARE = 0.03            # leakage at VP, VREF and VX over its branch, ss at 85 C
HOT_TEMP = 85.0
HOT_NODES = ("vp", "vref", "vx")
CURRENT_TYPICAL = (100e-12, 350e-12)   # tt, 27 C, 3.3 V
CURRENT_FAST = 1e-9                    # ff, 27 C, 3.3 V
VO_FLOOR_MARGIN = 0.050     # over VP + 4 kT/q, ss at 0 C and 1.2 V
VO_CEILING = 1.5            # ff at 85 C and 3.3 V
TC_LIMIT = 150.0            # the specification's box TC from 0 to 85 C, on the drawn junctions


@dataclass(frozen=True)
class Verdict:
    name: str
    value: float
    limit: float
    sense: str      # "min": value must be at least limit; "max": at most
    where: str

    @property
    def holds(self) -> bool:
        return self.value >= self.limit if self.sense == "min" else self.value <= self.limit

    @property
    def margin(self) -> float:
        """Positive where the bound holds, as a fraction of the limit."""
        scale = abs(self.limit) or 1.0
        return (self.value - self.limit) / scale if self.sense == "min" else (self.limit - self.value) / scale


def worst(values: dict, sense: str) -> tuple[str, float]:
    """The key whose value is worst for a bound of this sense: least for min, greatest for max."""
    if not values:
        raise ValueError("no values to pick from")
    if sense not in ("min", "max"):
        raise ValueError(f"sense {sense!r} is not min or max")
    pick = min if sense == "min" else max
    key = pick(values, key=lambda item: values[item])
    return key, values[key]


def floor_ratio(branch: float, leakage: float) -> float:
    if branch <= 0:
        return 0.0
    if leakage <= 0:
        raise ValueError("a node with no junction leakage was measured; the sweep lost its junctions")
    return branch / leakage


def vo_floor(vp: float, temp_c: float) -> float:
    return vp + 4 * thermal_voltage(temp_c) + VO_FLOOR_MARGIN


def check(results: dict) -> list[Verdict]:
    """The bounds of the stage-two search on one candidate's results by corner."""
    verdicts = []
    slow, typical, fast = results["ss"], results["tt"], results["ff"]
    high = 3.3

    ratios = {}
    for temp in FLOOR_TEMPS:
        for vdd in (1.2, high):
            for node, device in (("vo", "M14"), ("vp", "M1"), ("vx", "M11"), ("vref", "M3")):
                branch = slow.at(slow.currents[device], temp, vdd)
                leak = slow.at(slow.leakage[node], temp, vdd)
                ratios[f"{node} at {temp:g} C, {vdd:g} V"] = floor_ratio(branch, leak)
    where, value = worst(ratios, "min")
    verdicts.append(Verdict("branch_over_leakage", value, FLOOR_RATIO, "min", f"ss, {where}"))

    shares = {}
    for node in HOT_NODES:
        device = {"vp": "M1", "vx": "M11", "vref": "M3"}[node]
        for vdd in (1.2, high):
            branch = slow.at(slow.currents[device], HOT_TEMP, vdd)
            leak = slow.at(slow.leakage[node], HOT_TEMP, vdd)
            shares[f"{node} at {vdd:g} V"] = leak / branch if branch > 0 else float("inf")
    where, value = worst(shares, "max")
    verdicts.append(Verdict("hot_leakage_share", value, HOT_SHARE, "max", f"ss, 85 C, {where}"))

    current = typical.at(typical.supply_current, 27, high)
    verdicts.append(Verdict("current_typical_low", current, CURRENT_TYPICAL[0], "min", "tt, 27 C, 3.3 V"))
    verdicts.append(Verdict("current_typical_high", current, CURRENT_TYPICAL[1], "max", "tt, 27 C, 3.3 V"))
    verdicts.append(Verdict("current_fast", fast.at(fast.supply_current, 27, high), CURRENT_FAST, "max",
                            "ff, 27 C, 3.3 V"))

    vo = slow.at(slow.volts["vo"], 0, 1.2)
    need = vo_floor(slow.at(slow.volts["vp"], 0, 1.2), 0)
    verdicts.append(Verdict("vo_floor", vo - need, 0.0, "min", "ss, 0 C, 1.2 V (VO less VP + 4 kT/q + 50 mV)"))
    verdicts.append(Verdict("vo_ceiling", fast.at(fast.volts["vo"], 85, high), VO_CEILING, "max",
                            "ff, 85 C, 3.3 V"))

    where, value = worst({corner: figures.tc(result) for corner, result in results.items()}, "max")
    verdicts.append(Verdict("tc_limit", value, TC_LIMIT, "max", f"{where}, 0 to 85 C, drawn junctions"))
    return verdicts
