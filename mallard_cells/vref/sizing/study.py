from __future__ import annotations

import itertools
import json
import math
import pickle
import random
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import bounds, equations, figures
from .circuit import ROLES, THICK, THIN, Capacitor, DeviceSize, Sizing
from .evaluate import Result, simulate_many
from .floorplan import AREA_BUDGET, Floorplan, estimate, plates_fit
from .netlist import LEAK_SETS, Layout, probe_folder, reference_netlist

BUILD = Path("build/sizing")
PROBES = BUILD / "probes"
CORNERS = ("tt", "ss", "ff")

# the values that the search may pick, per gene; widths in um
GRID = {
    "m15_fingers": (2, 3, 4, 6, 8, 10, 12),
    "m15_finger_w": (20, 40, 60),
    "m14_w": (0.42, 0.6, 1, 1.5, 2, 3, 4),
    "m12_w": (1, 2, 4, 8, 16, 32),
    "m11_w": (0.5, 1, 2, 4, 8),
    "m11_l": (0.5, 1, 2, 4),
    "m13_w": (0.5, 1, 2, 4, 8),
    "m13_l": (0.5, 1, 2, 4),
    "m1_w": (0.42, 0.6, 0.8, 1, 1.5, 2, 3, 4),
    "m2_w": (4, 8, 16, 24, 32, 48, 64, 96, 128, 192),
    "m2_l": (0.3, 0.4, 0.5, 0.75, 1, 2, 5),
    "m4_w": (1, 2, 4, 6, 8, 12, 16, 24, 32),
    "m3_w": (8, 16, 32, 48, 64, 96, 128, 192, 256, 384, 576, 768),
    "m3_l": (1, 1.5, 2, 3, 4, 5, 6, 8),
}
# widths at which a kit device is split into fingers
FINGER_W = {THIN: 20.0, THICK: 40.0}
STACK_L = 20
STACK_SERIES = 4
L12 = 0.5
# penalty in ppm/C of the score for each doubling of a bound's relative miss. The leakage
# bounds were out of reach at every point of the first searches, so they weigh less than the
# voltage and current bounds; at full weight they drove VREF to 25 mV and the box TC up. The
# specification's TC limit on the drawn junctions weighs as the voltage and current bounds: in
# the first run with the area bound and without it, the search kept 4813 um2 and a worst box
# TC of 324 ppm/C, trading the binding row for the area share and the leakage bound.
PENALTY = {"branch_over_leakage": 400.0, "hot_leakage_share": 3000.0, "vo_floor": 3000.0, "vo_ceiling": 3000.0,
           "current_typical_low": 3000.0, "current_typical_high": 3000.0, "current_fast": 3000.0,
           "tc_limit": 3000.0}
AREA_PENALTY = 3000.0
LS_LIMIT = 1000.0
LS_PENALTY = 1000.0
TARGET_PENALTY = 800.0
VREF_RANGE = (0.080, 0.200)
VP_RANGE = (0.120, 0.250)
# each set of junctions at these shares of its drawn size, on its own: a point of the grid is one
# scale for each set of LEAK_SETS (vp, vref, m4_inner)
SCALES = (0.8, 1.0, 1.2)
NOMINAL = (1.0, 1.0, 1.0)
# stage two's leakage switched off for the out-of-reach analysis; zero area would leak more
JUNCTIONS_OFF = 1e-3
LEAKAGE_OFF = (JUNCTIONS_OFF,) * 3
# the sets that a variant scales; M4's inner diffusions leak to the substrate only in D
GRID_SETS = {"C": ("vp", "vref"), "D": ("vp", "vref", "m4_inner")}
# candidates of a search, ranked on the drawn junctions, that are run over the whole grid
GRID_BEST = 6
TC_TARGET = 135.0
# the grid points other than the drawn one need the box TC alone, so they sweep temperature at 3.3 V
TC_SUPPLY = (3.3,)


def grid_points(variant: str) -> list[tuple[float, ...]]:
    """Every point of the 3 x 3 grid over VP and VREF (3 x 3 x 3 with M4's inner diffusions in D)."""
    sets = GRID_SETS.get(variant, GRID_SETS["C"])
    points = []
    for values in itertools.product(SCALES, repeat=len(sets)):
        chosen = dict(zip(sets, values))
        points.append(tuple(chosen.get(name, 1.0) for name in LEAK_SETS))
    return points


def point_name(point: tuple[float, ...]) -> str:
    if point == LEAKAGE_OFF:
        return "off"
    return ", ".join(f"{name} {value:g}" for name, value in zip(LEAK_SETS, point))


def leakage_of(point: tuple[float, ...]) -> dict[str, float]:
    if len(point) != len(LEAK_SETS):
        raise ValueError(f"a grid point has a scale for each of {', '.join(LEAK_SETS)}, not {point!r}")
    return dict(zip(LEAK_SETS, point))


def snap(value: float, grid_nm: int = 5) -> float:
    return round(round(value * 1000 / grid_nm) * grid_nm / 1000, 3)


def device(model: str, w: float, l: float) -> DeviceSize:
    """A kit device in fingers of at most FINGER_W, each on the 5 nm grid."""
    fingers = max(1, math.ceil(w / FINGER_W[model] - 1e-9))
    finger = snap(w / fingers, 10) if fingers > 1 else snap(w)
    return DeviceSize(model, "device", round(finger * fingers, 3), l, fingers=fingers)


def stack(model: str, w: float) -> DeviceSize:
    return DeviceSize(model, "stack", w, STACK_L, series=STACK_SERIES)


def sizing_of(genes: dict, variant: str, pocket_net: str, l15: float,
              capacitors: dict[str, Capacitor] | None = None) -> Sizing:
    finger = genes["m15_finger_w"]
    devices = {
        "M15": DeviceSize(THICK, "device", finger * genes["m15_fingers"], l15, fingers=genes["m15_fingers"]),
        "M14": stack(THICK, genes["m14_w"]),
        "M12": device(THICK, genes["m12_w"], L12),
        "M11": device(THICK, genes["m11_w"], genes["m11_l"]),
        "M13": device(THICK, genes["m13_w"], genes["m13_l"]),
        "M2": device(THIN, genes["m2_w"], genes["m2_l"]),
        "M1": stack(THIN, genes["m1_w"]),
        "M4": stack(THIN, genes["m4_w"]),
        "M3": device(THICK, genes["m3_w"], genes["m3_l"]),
    }
    return Sizing(variant, pocket_net, devices, capacitors or {})


def _probe(job):
    size, folder = job
    from ... import junctions
    junctions.drawn_transistors(size, {"D": "d", "G": "g", "S": "s", "B": "b"}, folder)
    junctions.ringed_extent(size, folder)
    return folder


def prefetch(sizings: list[Sizing], workers: int) -> None:
    """Probe every new kit-generator geometry once, side by side, before netlists are written."""
    wanted = {}
    for sizing in sizings:
        for size in sizing.devices.values():
            if size.form == "device":
                folder = probe_folder(PROBES, size)
                wanted.setdefault(folder, size)
    new = [(size, folder) for folder, size in wanted.items() if not any(folder.glob("*.json"))]
    if new:
        with ProcessPoolExecutor(max_workers=workers) as pool:
            list(pool.map(_probe, new))


@dataclass
class Candidate:
    name: str
    genes: dict
    sizing: Sizing
    # the drawn junctions by corner; scaled holds every (corner, grid point) that was run
    results: dict[str, Result] = field(default_factory=dict)
    scaled: dict[tuple[str, float], Result] = field(default_factory=dict)
    score: float = math.inf
    verdicts: list = field(default_factory=list)
    tc: dict = field(default_factory=dict)
    robust: dict = field(default_factory=dict)
    plan: Floorplan | None = None
    failed: bool = False

    def summary(self) -> dict:
        typical = self.results["tt"]
        return {
            "tc_ppm_per_c": self.tc,
            "tc_robust_ppm_per_c": self.robust,
            "tc_by_scale": {f"{corner} {point_name(point)}": figures.tc(result)
                            for (corner, point), result in sorted(self.scaled.items())},
            "worst_point": worst_points(self.scaled),
            "area_um2": self.plan.area_um2 if self.plan else None,
            "tc_wide_ppm_per_c": {corner: figures.tc(result, -20, 85) for corner, result in self.results.items()},
            "ls_ppm_per_v": {corner: figures.ls(result) for corner, result in self.results.items()},
            "vref_mv_27c": {corner: 1e3 * result.at(result.volts["vref"], 27, 3.3)
                            for corner, result in self.results.items()},
            "vp_mv_27c": 1e3 * typical.at(typical.volts["vp"], 27, 3.3),
            "supply_current_pa_27c": {corner: 1e12 * result.at(result.supply_current, 27, 3.3)
                                      for corner, result in self.results.items()},
            "bounds": [{"name": v.name, "value": v.value, "limit": v.limit, "sense": v.sense,
                        "where": v.where, "holds": v.holds} for v in self.verdicts],
        }


def miss(verdict) -> float:
    return math.log2(1 + max(0.0, -verdict.margin))


def area_penalty(area: float) -> float:
    return AREA_PENALTY * math.log2(1 + max(0.0, area / AREA_BUDGET - 1))


def bound_penalty(candidate: Candidate) -> float:
    if not candidate.verdicts or candidate.plan is None:
        return math.inf
    return (sum(PENALTY[verdict.name] * miss(verdict) for verdict in candidate.verdicts)
            + area_penalty(candidate.plan.area_um2))


def robust_tc(scaled: dict[tuple[str, tuple], Result]) -> dict[str, float]:
    """The worst box TC of each corner over the grid points that were run."""
    found: dict[str, float] = {}
    for (corner, _), result in scaled.items():
        found[corner] = max(found.get(corner, -math.inf), figures.tc(result))
    return found


def worst_points(scaled: dict[tuple[str, tuple], Result]) -> dict[str, str]:
    """The grid point that gives each corner its worst box TC, leakage off left out."""
    found: dict[str, tuple[float, str]] = {}
    for (corner, point), result in scaled.items():
        if point == LEAKAGE_OFF:
            continue
        value = figures.tc(result)
        if corner not in found or value > found[corner][0]:
            found[corner] = (value, point_name(point))
    return {corner: name for corner, (_, name) in found.items()}


def score(candidate: Candidate) -> float:
    """Worst box TC over the corners and junction scales, plus a penalty for each bound and target
    that is missed. The bounds are judged on the drawn junctions."""
    results = candidate.results
    candidate.tc = {corner: figures.tc(result) for corner, result in results.items()}
    candidate.robust = robust_tc({key: result for key, result in candidate.scaled.items() if key[1] != LEAKAGE_OFF})
    candidate.verdicts = bounds.check(results)
    penalty = sum(PENALTY[verdict.name] * miss(verdict) for verdict in candidate.verdicts)
    penalty += area_penalty(candidate.plan.area_um2)
    worst_ls = max(figures.ls(result) for result in results.values())
    penalty += LS_PENALTY * math.log2(1 + max(0.0, worst_ls / LS_LIMIT - 1))
    typical = results["tt"]
    vref = typical.at(typical.volts["vref"], 27, 3.3)
    vp = typical.at(typical.volts["vp"], 27, 3.3)
    for value, (low, high) in ((vref, VREF_RANGE), (vp, VP_RANGE)):
        penalty += TARGET_PENALTY * math.log2(1 + max(0.0, (low - value) / low) + max(0.0, (value - high) / high))
    return max(candidate.robust.values()) + penalty


def drawn_boxes(layout: Layout) -> dict:
    """The ringed box of every device in the substrate and the footprint of every pocket, nm."""
    inside = {device for item, _ in layout.pockets.values() for device in item.devices}
    boxes = {name: layout.extents[name] for name in ROLES if name not in inside}
    boxes.update({name: geometry.outer for name, (_, geometry) in layout.pockets.items()})
    return boxes


def core_name(candidate: str, point: tuple[float, ...]) -> str:
    return f"{candidate}@{'_'.join(f'{value:g}' for value in point)}"


def evaluate(candidates: list[Candidate], rundir: Path, workers: int, points=(NOMINAL,), corners=CORNERS) -> None:
    """Every candidate at every corner and grid point not yet run; the decks do not depend on workers.

    The drawn junctions are swept over supply and temperature for the bounds, every other point
    over temperature at 3.3 V for its box TC."""
    points = tuple(points)
    if NOMINAL not in points:
        raise ValueError(f"the points {points} leave out the drawn junctions")
    prefetch([candidate.sizing for candidate in candidates], workers)
    full, short = [], []
    for candidate in candidates:
        layout = Layout(candidate.sizing, PROBES)
        candidate.plan = estimate(drawn_boxes(layout))
        for point in points:
            if all((corner, point) in candidate.scaled for corner in corners):
                continue
            core = (core_name(candidate.name, point),
                    reference_netlist(candidate.sizing, PROBES, layout, leakage_of(point)))
            (full if point == NOMINAL else short).append(core)
    # a core that does not converge fails its candidate; the search counts them
    results = simulate_many(full, corners, Path(rundir) / "full", workers, tolerate=True) if full else {}
    if short:
        results.update(simulate_many(short, corners, Path(rundir) / "tc", workers, tolerate=True,
                                     supplies=TC_SUPPLY))
    for candidate in candidates:
        for corner in corners:
            for point in points:
                if (corner, point) not in candidate.scaled:
                    candidate.scaled[(corner, point)] = results[core_name(candidate.name, point)].get(corner)
        if any(not isinstance(result, Result) for result in candidate.scaled.values()):
            candidate.failed = True
            candidate.score = math.inf
            continue
        candidate.results = {corner: candidate.scaled[(corner, NOMINAL)] for corner in corners}
        if set(corners) != set(CORNERS):
            # a sweep of one corner is read for its figures, not scored
            continue
        try:
            candidate.score = score(candidate)
        except ValueError:
            # a VREF that is negative or flat at zero has no box figure
            candidate.score = math.inf


def mutate(genes: dict, rng: random.Random, count: int) -> dict:
    child = dict(genes)
    for name in rng.sample(sorted(GRID), count):
        values = GRID[name]
        index = values.index(child[name]) + rng.choice((-1, 1))
        child[name] = values[min(max(index, 0), len(values) - 1)]
    return child


def search(starts: list[dict], variant: str, pocket_net: str, l15: float, rundir: Path, workers: int,
           seed: int, population: int, generations: int, log=print, points=(NOMINAL,)) -> list[Candidate]:
    """(mu + lambda) search over the grid from start points; fixed seed, fixed counts.

    Ties in score keep the order in which the candidates were made, so the ranking depends on
    the seed and the counts alone."""
    rng = random.Random(seed)
    keep = max(2, population // 4)
    seen: dict[str, Candidate] = {}

    def make(genes, tag):
        key = json.dumps(genes, sort_keys=True)
        if key in seen:
            return None
        candidate = Candidate(f"{tag}_{len(seen)}", genes, sizing_of(genes, variant, pocket_net, l15))
        seen[key] = candidate
        return candidate

    batch = [candidate for candidate in (make(start, "g0") for start in starts) if candidate]
    tries = 0
    while len(batch) < population and tries < 50 * population:
        tries += 1
        child = make(mutate(starts[tries % len(starts)], rng, rng.randint(2, 5)), "g0")
        if child:
            batch.append(child)
    evaluate(batch, rundir / "g0", workers, points)
    for generation in range(1, generations + 1):
        ranked = sorted(seen.values(), key=lambda item: item.score)
        parents = ranked[:keep]
        log(f"  {variant}/{pocket_net} generation {generation}: best {parents[0].score:.0f} "
            f"(tc {', '.join(f'{c} {v:.0f}' for c, v in parents[0].robust.items())})")
        batch = []
        tries = 0
        while len(batch) < population and tries < 50 * population:
            tries += 1
            parent = parents[min(int(rng.expovariate(1.0 / max(1, keep / 3))), keep - 1)]
            child = make(mutate(parent.genes, rng, rng.randint(1, 3)), f"g{generation}")
            if child:
                batch.append(child)
        evaluate(batch, rundir / f"g{generation}", workers, points)
    return sorted(seen.values(), key=lambda item: item.score)


# the design kept by the first study, on this grid; the search of its configuration also starts here
KEPT_BEFORE = {
    "m15_fingers": 10, "m15_finger_w": 60, "m14_w": 3, "m12_w": 8, "m11_w": 2, "m11_l": 2,
    "m13_w": 8, "m13_l": 4, "m1_w": 0.6, "m2_w": 128, "m2_l": 0.5, "m4_w": 16, "m3_w": 576, "m3_l": 5,
}
KEPT_BEFORE_CONFIGURATION = "C/vdd"
KEPT_L15 = 0.74
# the best point of variant C with its pockets on the sources in an earlier, shorter search;
# every configuration starts here
START = {
    "m15_fingers": 3, "m15_finger_w": 60, "m14_w": 1.5, "m12_w": 8, "m11_w": 2, "m11_l": 0.5,
    "m13_w": 0.5, "m13_l": 0.5, "m1_w": 0.42, "m2_w": 32, "m2_l": 0.5, "m4_w": 4, "m3_w": 32, "m3_l": 5,
}


def x_fit(result: Result) -> tuple[np.ndarray, float, float, float]:
    """X = I13/I15 over the supply range at 27 C, and the least-squares fit of ln(1 - X)."""
    row = int(np.argmin(abs(result.temps - 27)))
    x = result.currents["M13"][row] / result.currents["M15"][row]
    c1, c2, r2 = equations.fit_ln_one_minus_x(x)
    return x, c1, c2, r2


def dibl_table(devices: dict, corner: str = "tt") -> list[tuple[float, float]]:
    """(L, lambda_D) of the single thick devices with the body at the source, for equation 18."""
    table = {}
    for entry in devices["devices"].values():
        if entry["model"] == THICK and entry["series"] == 1 and entry["vsb"] == 0:
            table[entry["l"]] = entry["corners"][corner]["reference"]["lambda_d"]
    return sorted(table.items())


def device_entry(devices: dict, model: str, l: float, series: int = 1, vsb: float = 0.0) -> dict:
    for entry in devices["devices"].values():
        if (entry["model"], entry["l"], entry["series"], entry["vsb"]) == (model, l, series, vsb):
            return entry
    raise KeyError(f"no extracted {model} with L = {l} um, {series} in series, VSB = {vsb} V")


CONFIGURATIONS = (("A", "vdd"), ("B", "vdd"), ("B", "source"), ("C", "vdd"), ("C", "source"))
MC_SAMPLES = 30
MC_SEED = 11
MC_TARGET = 0.10
MC_MARGIN = 0.7
CAP_UNIT = (30.0, 30.0)
CAP_COUNTS = (0, 1, 2, 3, 4, 5, 6)
MIM_CORNERS = ("high", "low")
# start-up with the capacitors as signoff's corners take them; the design target is the cold run
STARTUP_RUNS = (("tt", 27, None), ("ss", 27, "high"), ("ff", 27, "low"), ("ss", 0, "high"))
STARTUP_TARGET_MS = 1000.0
K_STEPS = 17
K_SPAN = 4.0
# the refined sweep steps the width by 2 % over one coarse step either side of its best points
K_FINE = 1.02
K_TOLERANCE = 1.25
STAGE_TWO = ("M1", "M2", "M3", "M4")
DRAWN_VGS_OFFSETS = (0.0, -0.1, -0.2, -0.3, -0.4)


def ratio(size: DeviceSize) -> float:
    return size.w / size.l


def k_of(sizing: Sizing) -> float:
    devices = sizing.devices
    return ratio(devices["M4"]) * ratio(devices["M2"]) / (ratio(devices["M3"]) * ratio(devices["M1"]))


def k_ratio(predicted: float, swept: float) -> float:
    """Predicted over swept K."""
    for name, value in (("predicted", predicted), ("swept", swept)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise ValueError(f"{name} K = {value!r} is not a positive number")
    return predicted / swept


def k_agrees(predicted: float, swept: float, tolerance: float = K_TOLERANCE) -> bool:
    """Predicted and swept K within a factor of tolerance of each other, either way."""
    if not tolerance > 1:
        raise ValueError(f"tolerance {tolerance!r} must be above 1")
    value = k_ratio(predicted, swept)
    return 1 / tolerance <= value <= tolerance


def drawn_geometries(sizing: Sizing, result: Result):
    """M1 to M4 as the table draws them, each at its own current and source-to-body voltage at
    27 C and 3.3 V, with its junctions shrunk so that the sweep reads the channel alone. The
    threshold whose slope is alpha is taken at that current too, since K follows alpha / n
    exponentially and alpha moves with the current density at which it is read."""
    from .devices import Geometry

    layout = Layout(sizing, PROBES)
    volts = {"vss": 0.0, **{node: result.at(result.volts[node], 27, 3.3) for node in ("vo", "vp", "vref")}}
    found = []
    for name in STAGE_TWO:
        size = sizing.devices[name]
        drawn = [item for item in layout.transistors[name] if not item.dummy]
        rows: dict[str, list] = {}
        for item in drawn:
            rows.setdefault(item.name.partition("_")[0], []).append(item)
        if any(len(items) != size.series for items in rows.values()):
            raise ValueError(f"{name}: rows of {[len(items) for items in rows.values()]} devices, "
                             f"not {size.series} in series")
        fingers = {item.device.fingers for item in drawn}
        if len(fingers) != 1:
            raise ValueError(f"{name}: rows drawn with {sorted(fingers)} fingers")
        role = ROLES[name]
        source = volts[role.source] - volts[drawn[0].body]
        found.append(Geometry(f"{name}_drawn", size.model, sum(items[0].w for items in rows.values()), size.l,
                              size.series, round(max(0.0, source), 4),
                              result.at(result.currents[name], 27, 3.3), fingers=fingers.pop(),
                              row_widths=tuple(items[0].w for items in rows.values()), junction_scale=JUNCTIONS_OFF,
                              at_current=True))
    return found


def predicted_k(extracted: dict, sizing: Sizing, corner: str) -> dict:
    """Equation 8 at the operating point of the sizing, with alpha and n of M1 to M4 as drawn.

    Each threshold is read at the device's own current, so the prefactor of equation 8, the oxide
    capacitances and (W/L)2/(W/L)1 to the power 1 - m, is the sizing's own K, and the exponent
    gives the factor by which K must change to zero dVREF/dT at 27 C, to first order in ln K.
    """
    alpha, n, vt = {}, {}, {}
    for name in STAGE_TWO:
        reference = extracted["devices"][f"{name}_drawn"]["corners"][corner]["reference"]
        if reference["n"] is None:
            raise ValueError(f"{name} at {corner}: junction leakage carries the operating current, so n is unread")
        alpha[name], n[name], vt[name] = reference["alpha"], reference["n"], reference["vt"]
    # M2's body is on VP in C and D; M4's body effect in D is in its alpha and n, read at VSB = VREF
    isolated = sizing.variant in ("C", "D")
    m = equations.ptat_exponent(n, isolated)
    exponent = (alpha["M4"] / n["M4"] - alpha["M3"] / n["M3"]
                - m * (alpha["M1"] / n["M1"] - alpha["M2"] / n["M2"])) * equations.CHARGE / equations.BOLTZMANN
    design = k_of(sizing)
    return {"closed_form": design * math.exp(exponent), "design": design, "exponent": exponent, "m": m,
            "alpha": alpha, "n": n, "vt": vt}


def _extract_job(job):
    from .devices import extract
    geometries, corner, rundir = job
    found = {"devices": {}, "offsets": {}}
    for geometry in geometries:
        # a wide device at a low current still carries it at the usual start when cold, so its
        # sweeps start lower, one step at a time, until the first point is below its current
        for offset in DRAWN_VGS_OFFSETS:
            try:
                entry = extract([geometry], corners=(corner,), builddir=rundir / geometry.name / f"{offset:g}",
                                workers=1, offset=offset)
            except ValueError as error:
                if ("starts too high" in str(error) or "already above" in str(error)) \
                        and offset != DRAWN_VGS_OFFSETS[-1]:
                    continue
                raise
            found["devices"].update(entry["devices"])
            found["offsets"][geometry.name] = offset
            found["settings"] = entry["settings"]
            break
    return corner, found


def coarse_widths(predicted: float, searched: float) -> list[float]:
    """Widths from K_SPAN below to K_SPAN above both the predicted and the searched width, evenly in
    log, in steps no larger than those of K_STEPS widths over K_SPAN either side of one width."""
    low, high = min(predicted, searched) / K_SPAN, max(predicted, searched) * K_SPAN
    step = K_SPAN ** (2 / (K_STEPS - 1))
    count = max(K_STEPS, math.ceil(math.log(high / low) / math.log(step) - 1e-9) + 1)
    return sorted({max(0.42, snap(low * (high / low) ** (index / (count - 1)), 10)) for index in range(count)})


def fine_widths(centers, reach: float) -> list[float]:
    """Widths in steps of K_FINE from center / reach to center x reach around each center."""
    count = math.ceil(math.log(reach) / math.log(K_FINE))
    widths = {max(0.42, snap(center * K_FINE ** step, 10)) for center in centers for step in range(-count, count + 1)}
    return sorted(widths)


def largest_step(widths: list[float]) -> float:
    ordered = sorted(set(widths))
    if len(ordered) < 2:
        raise ValueError("a sweep needs two or more widths")
    return max(high / low for low, high in zip(ordered, ordered[1:]))


def slope_at(result: Result, temp: float, vdd: float = 3.3) -> float:
    """dVREF/dT at temp from the two sweep points either side of it, V/C."""
    below = max(value for value in result.temps if value < temp)
    above = min(value for value in result.temps if value > temp)
    vref = result.volts["vref"]
    return (result.at(vref, above, vdd) - result.at(vref, below, vdd)) / (above - below)


def zero_slope_k(rows: list[dict], corner: str, key: str) -> float | None:
    """K where the slope at 27 C changes sign between neighbouring sweep points, interpolated in log K."""
    ordered = sorted(rows, key=lambda row: row["k"])
    for low, high in zip(ordered, ordered[1:]):
        first, second = low[key][corner], high[key][corner]
        if first == 0:
            return low["k"]
        if first * second < 0:
            share = first / (first - second)
            return math.exp(math.log(low["k"]) + share * (math.log(high["k"]) - math.log(low["k"])))
    return None


def step_at(widths: list[float], width: float) -> float:
    """The larger ratio from width to its neighbours in the sweep."""
    ordered = sorted(set(widths))
    if width not in ordered or len(ordered) < 2:
        raise ValueError(f"width {width:g} um is not in a sweep of two or more widths")
    index = ordered.index(width)
    ratios = []
    if index > 0:
        ratios.append(width / ordered[index - 1])
    if index < len(ordered) - 1:
        ratios.append(ordered[index + 1] / width)
    return max(ratios)


def area_um2(sizing: Sizing) -> dict:
    """Drawn footprint of the devices with their rings, of each deep n-well pocket, and the floorplan."""
    layout = Layout(sizing, PROBES)
    boxes = drawn_boxes(layout)
    plan = estimate(boxes)
    inside = {device for item, _ in layout.pockets.values() for device in item.devices}
    devices = sum(layout.extents[name].width * layout.extents[name].height / 1e6
                  for name in ROLES if name not in inside)
    pockets = {name: geometry.outer.width * geometry.outer.height / 1e6
               for name, (item, geometry) in layout.pockets.items()}
    return {"devices": devices, "pockets": pockets, "drawn": devices + sum(pockets.values()),
            "total": plan.area_um2, "outline_um": (plan.width / 1000, plan.height / 1000),
            "boxes_um": {name: (box.width / 1000, box.height / 1000) for name, box in sorted(boxes.items())},
            "shelves": [{"names": list(shelf.names), "width_um": shelf.width / 1000, "height_um": shelf.height / 1000}
                        for shelf in plan.shelves],
            "turned": list(plan.turned)}


def _pool_map(function, jobs, workers):
    with ProcessPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(function, jobs))


def _mismatch_job(job):
    from .benches import mismatch
    text, rundir = job
    values = mismatch(text, MC_SAMPLES, MC_SEED, rundir)
    return float(values.std(ddof=1) / values.mean()), float(values.mean())


def _capacitance_job(job):
    from .benches import node_capacitance
    cores, corner, mim, rundir = job
    return (corner, mim), node_capacitance(cores, corner, rundir, mim=mim)


def _rejection_job(job):
    from .benches import supply_rejection
    cores, corner, mim, rundir = job
    return (corner, mim), supply_rejection(cores, corner, rundir, mim=mim)


def _startup_job(job):
    from .benches import startup
    text, corner, temp, mim, rundir = job
    return (corner, temp, mim), startup(text, corner, temp, rundir, mim)


def with_capacitors(sizing: Sizing, co: int, cr: int) -> Sizing:
    capacitors = {name: Capacitor(*CAP_UNIT, count) for name, count in (("CO", co), ("CR", cr)) if count}
    return Sizing(sizing.variant, sizing.pocket_net, sizing.devices, capacitors)


def smallest_holding(rows: list[dict], budget_db: float) -> dict | None:
    """The pair with the fewest units whose path through VO holds the budget; fewer CR units break a tie."""
    holding = [row for row in rows if row["vo_path_db"] <= budget_db]
    return min(holding, key=lambda row: (row["co"] + row["cr"], row["cr"])) if holding else None


def sheet_holds(co: int, cr: int) -> bool:
    """Whether the layout's capacitor sheet can draw CO and CR units in its rows."""
    from ..layout import LayoutError, capacitor_order
    try:
        capacitor_order({"capacitors": {"CO": {"count": co}, "CR": {"count": cr}}})
    except LayoutError:
        return False
    return True


def choose_capacitors(sizing: Sizing, plan: Floorplan, rundir: Path, workers: int) -> dict:
    """The smallest CO and CR whose path through VO holds its half of the PSRR budget at tt, ss
    and ff with the MIM capacitance high and low, and whose plates fit over the floorplan."""
    from .benches import C2_SHARE, PATH_BUDGET_DB, PSRR_BUDGET_DB

    pairs = [(co, cr) for co in CAP_COUNTS for cr in CAP_COUNTS
             if cr > 0 and sheet_holds(co, cr) and plates_fit(co + cr, CAP_UNIT, plan)]
    if not pairs:
        raise ValueError(f"no capacitor unit fits over the {plan.area_um2:.0f} um2 outline")
    cores = [(f"co{co}_cr{cr}", reference_netlist(with_capacitors(sizing, co, cr), PROBES)) for co, cr in pairs]
    cases = [(corner, mim) for corner in CORNERS for mim in MIM_CORNERS]
    capacitance = dict(_pool_map(_capacitance_job, [(cores, corner, mim, rundir / f"c_{corner}_{mim}")
                                                    for corner, mim in cases], workers))
    # the path through VO alone: no c2 from VDD to VREF
    alone = dict(_pool_map(_rejection_job, [([(name, text, 0.0) for name, text in cores], corner, mim,
                                             rundir / f"vo_path_{corner}_{mim}") for corner, mim in cases], workers))
    both = dict(_pool_map(_rejection_job, [([(name, text, C2_SHARE * capacitance[(corner, mim)][name]["vref"])
                                             for name, text in cores], corner, mim,
                                            rundir / f"both_{corner}_{mim}") for corner, mim in cases], workers))
    table = []
    for (co, cr), (name, _) in zip(pairs, cores):
        cases_of = {f"{corner} {mim}": {"vo_path_db": alone[(corner, mim)][name]["psrr_worst_db"],
                                        "both_db": both[(corner, mim)][name]["psrr_worst_db"],
                                        "vo_vdd_10k_db": alone[(corner, mim)][name]["vo_vdd_10k_db"],
                                        "vref_vo_10k_db": alone[(corner, mim)][name]["vref_vo_10k_db"],
                                        "capacitance": capacitance[(corner, mim)][name]}
                    for corner, mim in cases}
        table.append({"co": co, "cr": cr,
                      "vo_path_db": max(value["vo_path_db"] for value in cases_of.values()),
                      "psrr_worst_db": max(value["both_db"] for value in cases_of.values()),
                      "by_case": cases_of})
    chosen = smallest_holding(table, PATH_BUDGET_DB)
    met = chosen is not None
    if chosen is None:
        chosen = min(table, key=lambda row: row["vo_path_db"])
    return {"table": table, "chosen": chosen, "met": met, "c2_share": C2_SHARE, "path_budget_db": PATH_BUDGET_DB,
            "budget_db": PSRR_BUDGET_DB, "plan_area_um2": plan.area_um2}


def _step(name: str, value: float, steps: int) -> float:
    values = GRID[name]
    return values[min(max(values.index(value) + steps, 0), len(values) - 1)]


SHORTEST_M3_FACTORS = (0.1, 0.16, 0.25, 0.4, 0.63, 1.0)


def attempt_designs(genes: dict) -> list[tuple[str, str, list[dict]]]:
    """Three changes of the kept design, each with a different means against the leakage share,
    with M3's width around the value that holds K: (name, change, the genes of each trial)."""
    shortest = GRID["m3_l"][0]
    shorter_m2 = _step("m2_l", genes["m2_l"], -1)
    return [
        ("shortest M3", f"L3 at {shortest:g} um instead of {genes['m3_l']:g} um, W3 at 0.1 to 1 times the width "
                        "that keeps W3/L3: M3's drain area on VREF falls with L3 at a fixed current, and the "
                        "short device carries more current per square, so K is found again at a smaller W3",
         [{**genes, "m3_l": shortest, "m3_w": round(genes["m3_w"] * shortest / genes["m3_l"] * factor, 2)}
          for factor in SHORTEST_M3_FACTORS]),
        ("shorter M2", f"L2 at {shorter_m2:g} um instead of {genes['m2_l']:g} um, W2 at 0.5 to 1 times the width "
                       "that holds (W/L)2, W3 at 0.9 to 1.1 times: less of M2's drain on VO, which leaks into "
                       "VP, for the branch current",
         [{**genes, "m2_l": shorter_m2, "m2_w": round(genes["m2_w"] * shorter_m2 / genes["m2_l"] * width, 2),
           "m3_w": round(genes["m3_w"] * factor, 2)}
          for width, factor in ((0.5, 1.0), (0.7, 1.0), (1.0, 0.9), (1.0, 1.0), (1.0, 1.1))]),
        ("wider M4 and M3", "M4 at twice its width and W3 at 1.7 to 2.3 times: more current in the VREF "
                            "branch against its junctions, within what the 1 nA limit leaves at ff",
         [{**genes, "m4_w": 2 * genes["m4_w"], "m3_w": round(genes["m3_w"] * factor, 2)}
          for factor in (1.7, 1.85, 2.0, 2.15, 2.3)]),
    ]


def leakage_shares(result: Result) -> dict[str, float]:
    """Junction leakage over the branch at VP and VREF, ss and 85 C, the larger of 1.2 and 3.3 V."""
    found = {}
    for node, device in (("vp", "M1"), ("vref", "M3")):
        found[node] = max(result.at(result.leakage[node], 85, vdd) / result.at(result.currents[device], 85, vdd)
                          for vdd in (1.2, 3.3))
    return found


def run_attempts(genes: dict, variant: str, pocket_net: str, l15: float, workers: int, rundir: Path) -> list[dict]:
    """Each attempt at every corner and grid point; its best trial by the worst robust figure."""
    rows = []
    points = (NOMINAL,) + tuple(grid_points(variant))
    for index, (name, change, trials_genes) in enumerate(attempt_designs(genes), start=1):
        trials = [Candidate(f"a{index}_{number}", trial, sizing_of(trial, variant, pocket_net, l15))
                  for number, trial in enumerate(trials_genes)]
        evaluate(trials, rundir / f"attempt_{index}", workers, points)
        scored = [item for item in trials if not item.failed and item.robust]
        if not scored:
            rows.append({"name": name, "change": change, "run": f"attempt {index}: {len(trials)} trials",
                         "worst": math.nan, "rows": "no trial converged", "genes": None})
            continue
        best = min(scored, key=lambda item: max(item.robust.values()))
        missed = [verdict.name for verdict in best.verdicts if not verdict.holds]
        area = best.plan.area_um2
        if area > AREA_BUDGET:
            missed.append(f"area {area:.0f} um2")
        rows.append({"name": name, "change": change,
                     "run": f"attempt {index}: {len(trials)} trials, {len(trials) - len(scored)} not converged",
                     "worst": max(best.robust.values()), "rows": ", ".join(missed) or "all held",
                     "genes": best.genes, "area": area, "tc": dict(best.tc),
                     "shares": leakage_shares(best.results["ss"])})
    return rows


def temperature_curves(candidate: Candidate) -> dict:
    """VREF against temperature at 3.3 V for each corner, on the drawn junctions, with the leakage
    off and at the corner's worst grid point, mV."""
    curves = {}
    worst = worst_points(candidate.scaled)
    for (corner, point), result in sorted(candidate.scaled.items()):
        if point not in (NOMINAL, LEAKAGE_OFF) and point_name(point) != worst.get(corner):
            continue
        column = int(np.argmin(abs(result.supplies - 3.3)))
        curves[f"{corner} {point_name(point)}"] = {f"{temp:g}": 1e3 * float(result.volts["vref"][row, column])
                                         for row, temp in enumerate(result.temps) if 0 <= temp <= 85}
    return curves


def shares(robust: dict[str, float], without: dict[str, float]) -> dict:
    """The worst figure taken apart: what the best corner keeps with the leakage off (curvature),
    what the corners add to it with the leakage off (spread), and what the leakage adds."""
    if set(robust) != set(without) or not robust:
        raise ValueError(f"corners {sorted(robust)} and {sorted(without)} differ")
    worst = max(robust.values())
    curvature = min(without.values())
    spread = max(without.values()) - curvature
    return {"worst": worst, "curvature": curvature, "spread": spread, "leakage": worst - curvature - spread}


def representative(ranked: list[Candidate]) -> Candidate:
    """The configurations are compared on the VO floor: each by its best-scored candidate that
    holds the floor, or by its best candidate where none does."""
    if not ranked:
        raise ValueError("no candidates to pick from")
    ordered = sorted(ranked, key=lambda item: item.score)
    holding = [item for item in ordered if item.verdicts
               and next(v for v in item.verdicts if v.name == "vo_floor").holds]
    return holding[0] if holding else ordered[0]


def grid_best(ranked: list[Candidate], variant: str, rundir: Path, workers: int,
              count: int = GRID_BEST) -> list[Candidate]:
    """The best candidates on the drawn junctions run over the whole grid and ranked again."""
    chosen = [item for item in ranked if not item.failed and math.isfinite(item.score)][:count]
    if not chosen:
        raise RuntimeError("no candidate of the search has a score")
    evaluate(chosen, rundir, workers, (NOMINAL,) + tuple(grid_points(variant)))
    return sorted(chosen, key=lambda item: item.score)


def stage_two(variant: str, pocket_net: str, starts: list[dict], l15: float, workers: int, seed: int,
              population: int, generations: int, rundir: Path, log=print) -> dict:
    """Search, M4's mismatch, equation 8, the K sweep, CO and CR and start-up of one stage-two variant."""
    log(f"search of variant {variant}, stage-one pockets on {pocket_net}")
    report: dict = {"variant": variant}
    ranked = search(starts, variant, pocket_net, l15, rundir / "search", workers, seed, population, generations, log)
    points = (NOMINAL,) + tuple(grid_points(variant))
    log(f"grid of the best {GRID_BEST}")
    gridded = grid_best(ranked, variant, rundir / "grid", workers)
    best = gridded[0]
    report["search"] = {"evaluated": len(ranked), "failed": sum(1 for item in ranked if item.failed),
                        "best_score": best.score, "starts": len(starts), "grid_best": GRID_BEST,
                        "points": [point_name(point) for point in points],
                        "ranked": [{"genes": item.genes, "score": item.score} for item in ranked[:8]],
                        "gridded": [{"genes": item.genes, "score": item.score, "robust": dict(item.robust),
                                     "tc": dict(item.tc)} for item in gridded]}

    # M4: the smallest that holds sigma/mean with margin and the bounds as well as the search did
    log("mismatch of M4")
    trials = [Candidate(f"w4_{w4:g}", {**best.genes, "m4_w": w4},
                        sizing_of({**best.genes, "m4_w": w4}, variant, pocket_net, l15)) for w4 in GRID["m4_w"]]
    evaluate(trials, rundir / "m4", workers)
    texts = [reference_netlist(trial.sizing, PROBES) for trial in trials]
    outcomes = _pool_map(_mismatch_job, [(text, rundir / f"mismatch_w{trial.genes['m4_w']:g}")
                                         for trial, text in zip(trials, texts)], workers)
    best_penalty = bound_penalty(best)
    mc_rows = [{"w4": trial.genes["m4_w"], "sigma_over_mean": sigma, "mean_mv": 1e3 * mean,
                "bound_penalty": bound_penalty(trial), "score": trial.score}
               for trial, (sigma, mean) in zip(trials, outcomes)]
    holding = [row for row in mc_rows if row["sigma_over_mean"] <= MC_MARGIN * MC_TARGET
               and row["bound_penalty"] <= best_penalty + 1e-9]
    chosen_row = min(holding, key=lambda row: row["w4"]) if holding else \
        min(mc_rows, key=lambda row: (row["sigma_over_mean"] > MC_MARGIN * MC_TARGET, row["score"]))
    w4 = chosen_row["w4"]
    report["mismatch"] = {"rows": mc_rows, "chosen_w4": w4, "samples": MC_SAMPLES, "seed": MC_SEED,
                          "target": MC_TARGET, "margin": MC_MARGIN, "met": bool(holding),
                          "search_w4": best.genes["m4_w"]}
    genes = {**best.genes, "m4_w": w4}
    m4_trial = trials[[trial.genes["m4_w"] for trial in trials].index(w4)]
    evaluate([m4_trial], rundir / "m4_grid", workers, points)
    if m4_trial.failed:
        raise RuntimeError(f"the sizing with W4 = {w4:g} um did not converge at some corner")

    # equation 8 on M1 to M4 as drawn, at their own currents at each corner
    log("equation 8 on the drawn devices")
    sizing = sizing_of(genes, variant, pocket_net, l15)
    extracted = dict(_pool_map(_extract_job, [(drawn_geometries(sizing, m4_trial.results[corner]), corner,
                                               rundir / "drawn" / corner) for corner in CORNERS], workers))
    predicted = {corner: predicted_k(extracted[corner], sizing, corner) for corner in CORNERS}
    report["drawn_devices"] = extracted

    # M3 swept four times either side of the width that equation 8 predicts at tt, then refined
    log("K sweep")
    devices_now = sizing.devices
    per_k = ratio(devices_now["M4"]) * ratio(devices_now["M2"]) / ratio(devices_now["M1"]) * devices_now["M3"].l
    w3_predicted = {corner: per_k / predicted[corner]["closed_form"] for corner in CORNERS}

    def sweep_of(widths, tag):
        trials = []
        for index, w3 in enumerate(widths):
            trial_genes = {**genes, "m3_w": w3}
            trials.append(Candidate(f"{tag}{index}", trial_genes, sizing_of(trial_genes, variant, pocket_net, l15)))
        evaluate(trials, rundir / f"k_{tag}", workers, (LEAKAGE_OFF,) + points)
        return [item for item in trials if not item.failed]

    coarse = sweep_of(coarse_widths(w3_predicted["tt"], genes["m3_w"]), "coarse")
    if not coarse:
        raise RuntimeError("no width of the K sweep converged")
    centers = {min(coarse, key=lambda item: item.score).genes["m3_w"]}
    centers |= {min(coarse, key=lambda item: item.tc[corner]).genes["m3_w"] for corner in CORNERS}
    centers |= {min(coarse, key=lambda item: figures.tc(item.scaled[(corner, LEAKAGE_OFF)])).genes["m3_w"]
                for corner in CORNERS}
    reach = largest_step([item.genes["m3_w"] for item in coarse])
    known = {item.genes["m3_w"] for item in coarse}
    fine = sweep_of([w3 for w3 in fine_widths(sorted(centers), reach) if w3 not in known], "fine")
    swept = sorted(coarse + fine, key=lambda item: item.genes["m3_w"])

    def row_of(item, kind):
        return {"w3": item.genes["m3_w"], "k": k_of(item.sizing), "score": item.score, "kind": kind,
                "tc": dict(item.tc), "robust": dict(item.robust), "area": item.plan.area_um2,
                "tc_off": {corner: figures.tc(item.scaled[(corner, LEAKAGE_OFF)]) for corner in CORNERS},
                "slope_27": {corner: slope_at(item.results[corner], 27) for corner in CORNERS},
                "slope_27_off": {corner: slope_at(item.scaled[(corner, LEAKAGE_OFF)], 27) for corner in CORNERS}}

    coarse_ids = {id(item) for item in coarse}
    k_rows = [row_of(item, "coarse" if id(item) in coarse_ids else "fine") for item in swept]
    optimum = {corner: min(k_rows, key=lambda row: row["tc"][corner])["k"] for corner in CORNERS}
    optimum_off = {corner: min(k_rows, key=lambda row: row["tc_off"][corner])["k"] for corner in CORNERS}
    robust_optimum = min(k_rows, key=lambda row: max(row["robust"].values()))["k"]
    scored = swept + [m4_trial]
    final = min(scored, key=lambda item: item.score)
    final_genes = final.genes
    widths = [row["w3"] for row in k_rows]
    steps = {corner: step_at(widths, min(k_rows, key=lambda row: row["tc_off"][corner])["w3"]) for corner in CORNERS}
    steps["robust"] = step_at(widths, final.genes["m3_w"]) if final is not m4_trial else None
    # equation 8 has no junctions, so it is held to the sweep with the leakage off
    checks = {corner: {"predicted": predicted[corner]["closed_form"], "swept": optimum_off[corner],
                       "ratio": k_ratio(predicted[corner]["closed_form"], optimum_off[corner]),
                       "agrees": k_agrees(predicted[corner]["closed_form"], optimum_off[corner]),
                       "swept_drawn": optimum[corner],
                       "ratio_drawn": k_ratio(predicted[corner]["closed_form"], optimum[corner]),
                       "zero_slope": zero_slope_k(k_rows, corner, "slope_27_off")}
              for corner in CORNERS}
    report["k"] = {"predicted": predicted, "w3_predicted": w3_predicted, "sweep": k_rows, "optimum": optimum,
                   "optimum_off": optimum_off,
                   "optimum_robust": robust_optimum, "tolerance": K_TOLERANCE, "checks": checks,
                   "coarse_step": reach, "steps_at_optimum": steps,
                   "chosen": k_of(final.sizing)}

    log("CO and CR")
    bare = sizing_of(final_genes, variant, pocket_net, l15)
    prefetch([bare], workers)
    capacitors = choose_capacitors(bare, final.plan, rundir / "capacitors", workers)
    chosen = capacitors["chosen"]
    report["capacitors"] = capacitors
    without_co = [row for row in capacitors["table"] if row["co"] == 0 and row["cr"] == chosen["cr"]]
    report["capacitors"]["without_co"] = without_co[0] if without_co else None

    final_sizing = with_capacitors(bare, chosen["co"], chosen["cr"])
    kept_candidate = Candidate("final", final_genes, final_sizing)
    evaluate([kept_candidate], rundir / "final", workers, (LEAKAGE_OFF,) + points)
    if kept_candidate.failed:
        raise RuntimeError("the final sizing did not converge at some corner")
    robust = robust_tc({key: value for key, value in kept_candidate.scaled.items() if key[1] != LEAKAGE_OFF})
    without = {corner: figures.tc(kept_candidate.scaled[(corner, LEAKAGE_OFF)]) for corner in CORNERS}
    kept_candidate.robust = robust
    report["final"] = {"summary": kept_candidate.summary(), "genes": final_genes, "area": area_um2(final_sizing),
                       "table": operating_table(kept_candidate), "leakage": leakage_table(kept_candidate),
                       "robust": robust, "without_leakage": without, "shares": shares(robust, without),
                       "curves": temperature_curves(kept_candidate),
                       "worst_point": worst_points(kept_candidate.scaled),
                       "leakage_shares": leakage_shares(kept_candidate.results["ss"]),
                       "ls_hot": {corner: figures.ls(result, 85) for corner, result in kept_candidate.results.items()},
                       "supply_current_pa_85c": {corner: 1e12 * result.at(result.supply_current, 85, 3.3)
                                                 for corner, result in kept_candidate.results.items()},
                       "met_target": max(robust.values()) <= TC_TARGET}
    report["final"]["met_share"] = max(report["final"]["leakage_shares"].values()) <= bounds.HOT_SHARE
    text = reference_netlist(final_sizing, PROBES)
    (rundir / "vref_core.spice").write_text(text)
    report["text"] = text

    log("start-up")
    runs = _pool_map(_startup_job, [(text, corner, temp, mim, rundir / f"startup_{corner}_{temp}_{mim or 'typical'}")
                                    for corner, temp, mim in STARTUP_RUNS], workers)
    report["startup"] = {f"{corner} {temp} C" + (f", MIM {mim}" if mim else ""): value
                         for (corner, temp, mim), value in runs}
    high = next(row for key, row in capacitors["chosen"]["by_case"].items() if key == "ss high")
    report["startup_estimate"] = startup_estimate(kept_candidate, high["capacitance"])
    report["sizing"] = final_sizing
    report["l15"] = l15
    report["pocket_net"] = pocket_net
    return report


def comparison(study: dict) -> dict:
    """One column of the C against D table."""
    final = study["final"]
    summary = final["summary"]
    by_case = study["capacitors"]["chosen"]["by_case"]
    psrr = {mim: max(value["both_db"] for key, value in by_case.items() if key.endswith(f" {mim}"))
            for mim in MIM_CORNERS}
    return {"tc": summary["tc_ppm_per_c"], "robust": final["robust"], "worst_point": final["worst_point"],
            "worst": max(final["robust"].values()), "shares": final["leakage_shares"],
            "ls": summary["ls_ppm_per_v"], "ls_hot": final["ls_hot"], "psrr": psrr,
            "current": summary["supply_current_pa_27c"], "current_hot": final["supply_current_pa_85c"],
            "startup": study["startup"], "area": final["area"]["total"], "genes": final["genes"],
            "capacitors": {"co": study["capacitors"]["chosen"]["co"], "cr": study["capacitors"]["chosen"]["cr"]},
            "met_target": final["met_target"], "met_share": final["met_share"],
            "search": {key: study["search"][key] for key in ("evaluated", "failed", "best_score")}}


def run_study(workers: int, population: int, generations: int, variant_population: int,
              variant_generations: int, seed: int = 1, log=print, resume: bool = False) -> dict:
    from .devices import extract, write_devices

    started = time.time()
    BUILD.mkdir(parents=True, exist_ok=True)
    report: dict = {"workers": workers, "seed": seed, "population": population, "generations": generations,
                    "variant_population": variant_population, "variant_generations": variant_generations,
                    "scales": list(SCALES), "target": TC_TARGET}

    log("extraction")
    devices = extract(builddir=BUILD / "extraction", workers=workers)
    write_devices(devices, BUILD / "devices.json")
    report["devices"] = devices

    # equation 18 first: L15 from the DIBL of M12 at 0.5 um
    table = dibl_table(devices)
    lambda12 = dict(table)[L12]
    n14 = device_entry(devices, THICK, STACK_L, STACK_SERIES)["corners"]["tt"]["reference"]["n"]
    n15 = device_entry(devices, THICK, 0.75)["corners"]["tt"]["reference"]["n"]
    stage_one = {"dibl_table": table, "lambda12": lambda12, "n14": n14, "n15": n15}
    try:
        l15, target = equations.size_l15(equations.DOCUMENT_C1, n14, n15, lambda12, table)
        stage_one["document_fit"] = {"l15": l15, "lambda15": target}
    except equations.Infeasible as error:
        l15 = 0.75
        stage_one["document_fit"] = {"infeasible": str(error)}
    l15 = snap(l15)

    checkpoint = BUILD / "variants.pickle"
    if resume and checkpoint.exists():
        log(f"variants from {checkpoint}")
        saved = pickle.loads(checkpoint.read_bytes())
        report.update(saved["report"])
        report["resumed"] = {"variant_seconds": saved.get("seconds")}
        variants, kept, l15, variant, pocket_net = (saved[key] for key in
                                                    ("variants", "kept", "l15", "variant", "pocket_net"))
    else:
        stage_one["l15_document"] = l15
        report["stage_one"] = stage_one
        # variants, on the drawn junctions only: they are compared on the VO floor
        variants = {}
        for index, (variant, pocket_net) in enumerate(CONFIGURATIONS):
            log(f"variant {variant}, stage-one pockets on {pocket_net}")
            ranked = search([START], variant, pocket_net, l15, BUILD / f"variant_{variant}_{pocket_net}", workers,
                            seed + index, variant_population, variant_generations, log)
            best = representative(ranked)
            coupling = {}
            if variant != "A":
                from .benches import pocket_coupling
                typical = best.results["tt"]
                volts = {node: typical.at(typical.volts[node], 27, 3.3) for node in ("vo", "vp", "vx", "vref")}
                coupling = pocket_coupling(reference_netlist(best.sizing, PROBES), volts, "tt",
                                           BUILD / f"coupling_{variant}_{pocket_net}")
            variants[f"{variant}/{pocket_net}"] = {"candidate": best, "area": area_um2(best.sizing),
                                                   "leaders": [item.genes for item in ranked[:max(2, variant_population // 4)]],
                                                   "coupling_f": coupling,
                                                   "failed": sum(1 for item in ranked if item.failed),
                                                   "evaluated": len(ranked)}

        def floor_margin(entry):
            return next(v.value for v in entry["candidate"].verdicts if v.name == "vo_floor")

        holding = {key: entry for key, entry in variants.items() if floor_margin(entry) > 0}
        pool = holding or variants
        kept = min(pool, key=lambda key: pool[key]["candidate"].score)
        report["variants"] = {key: {"summary": entry["candidate"].summary(), "score": entry["candidate"].score,
                                    "genes": entry["candidate"].genes, "area": entry["area"],
                                    "coupling_f": entry["coupling_f"], "failed": entry["failed"],
                                    "evaluated": entry["evaluated"]}
                              for key, entry in variants.items()}
        report["kept"] = kept
        variant, pocket_net = kept.split("/")

        # equation 18 again, with C1 refitted to the X of the kept design
        try:
            x, c1, c2, r2 = x_fit(variants[kept]["candidate"].results["tt"])
            stage_one["fit"] = {"x": list(map(float, x)), "c1": c1, "c2": c2, "r2": r2}
            refit, target = equations.size_l15(c1, n14, n15, lambda12, table)
            stage_one["refit"] = {"l15": refit, "lambda15": target, "ratio": equations.dibl_ratio_needed(c1, n14, n15)}
            l15 = snap(refit)
        except ValueError as error:
            # Infeasible is a ValueError, and so is an X range that cannot be fitted
            stage_one["refit"] = {"infeasible": str(error)}
        stage_one["l15"] = l15
        report["stage_one"] = stage_one

        checkpoint.write_bytes(pickle.dumps({"report": {key: report[key] for key in ("stage_one", "variants", "kept")},
                                             "variants": variants, "kept": kept, "l15": l15, "variant": variant,
                                             "pocket_net": pocket_net, "seconds": time.time() - started}))
    stage_twos = ("C", "D") if variant in ("C", "D") else (variant,)
    studies = {}
    for index, name in enumerate(stage_twos):
        starts = variants[kept]["leaders"] + ([KEPT_BEFORE] if f"{name}/{pocket_net}" == KEPT_BEFORE_CONFIGURATION
                                              else [])
        studies[name] = stage_two(name, pocket_net, starts, l15, workers, seed + 100 * (index + 1), population,
                                  generations, BUILD / f"stage_two_{name}", log)
    kept_two = min(studies, key=lambda name: max(studies[name]["final"]["robust"].values()))
    report["stage_two"] = {name: comparison(study) for name, study in studies.items()}
    report["stage_two_kept"] = kept_two
    report.update({key: value for key, value in studies[kept_two].items() if key not in ("variant", "text")})
    text = studies[kept_two]["text"]
    (BUILD / "vref_core.spice").write_text(text)
    final = report["final"]
    if not (final["met_target"] and final["met_share"]):
        log("attempts")
        report["attempts"] = run_attempts(final["genes"], kept_two, pocket_net, l15, workers, BUILD / "attempts")

    log("gmin rerun")
    from .benches import operating_point
    from .ngspice import GMIN
    report["gmin"] = {f"{gmin:g}": operating_point(text, gmin, BUILD / "gmin") for gmin in (GMIN, GMIN / 10)}

    report["seconds"] = time.time() - started
    return report


def repeat_search(worker_counts, population: int, generations: int, seed: int = 1, log=print) -> dict:
    """One short search of variant C from START at each worker count, and whether the rankings agree."""
    rankings = {}
    for workers in worker_counts:
        log(f"search at {workers} workers")
        found = search([START], "C", "vdd", KEPT_L15, BUILD / f"repeat_{workers}", workers, seed, population,
                       generations, log)
        rankings[workers] = [(item.name, item.genes, item.score) for item in found]
    first = rankings[worker_counts[0]]
    return {"same": all(ranking == first for ranking in rankings.values()), "rankings": rankings}


def operating_table(candidate: Candidate) -> list[dict]:
    rows = []
    for corner in CORNERS:
        result = candidate.results[corner]
        for temp in (0, 27, 85):
            for vdd in (1.2, 3.3):
                rows.append({"corner": corner, "temp": temp, "vdd": vdd,
                             **{node: result.at(result.volts[node], temp, vdd) for node in ("vo", "vp", "vref")},
                             "idd": result.at(result.supply_current, temp, vdd)})
    return rows


def leakage_table(candidate: Candidate) -> list[dict]:
    """Branch current against the junction leakage of its node at ss, 3.3 V, cold and hot."""
    slow = candidate.results["ss"]
    rows = []
    for node, device in (("vo", "M14"), ("vp", "M1"), ("vx", "M11"), ("vref", "M3")):
        for temp in (-20, 0, 85):
            rows.append({"node": node, "branch_device": device, "temp": temp,
                         "branch": slow.at(slow.currents[device], temp, 3.3),
                         "leakage": slow.at(slow.leakage[node], temp, 3.3)})
    return rows


def startup_estimate(candidate: Candidate, capacitance: dict) -> dict:
    """C x V / I at VO, VP and VREF, at ss with 27 C and with 0 C, with the node capacitance given."""
    found = {}
    slow = candidate.results["ss"]
    for temp in (27, 0):
        currents = {name: slow.at(slow.currents[name], temp, 3.3) for name in ("M15", "M2", "M4")}
        volts = {node: slow.at(slow.volts[node], temp, 3.3) for node in ("vo", "vp", "vref")}
        caps = capacitance
        terms = {"vo": caps["vo"] * volts["vo"] / (currents["M15"] - currents["M2"] - currents["M4"]),
                 "vp": caps["vp"] * volts["vp"] / currents["M2"],
                 "vref": caps["vref"] * volts["vref"] / currents["M4"]}
        found[f"ss {temp} C"] = {"terms_ms": {key: 1e3 * value for key, value in terms.items()},
                                 "total_ms": 1e3 * sum(terms.values())}
    return found
