from __future__ import annotations

import json
import math
import random
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import bounds, equations, figures
from .circuit import ROLES, THICK, THIN, Capacitor, DeviceSize, Sizing
from .evaluate import Result, simulate_many
from .netlist import Layout, probe_folder, reference_netlist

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
    "m1_w": (0.42, 0.6, 1, 1.5, 2, 3, 4),
    "m2_w": (0.5, 1, 2, 4, 8, 16, 32, 64, 128),
    "m2_l": (0.5, 1, 2, 5),
    "m4_w": (0.42, 1, 2, 4, 8, 16, 32),
    "m3_w": (0.5, 1, 2, 4, 8, 16, 32, 64, 128, 256, 512),
    "m3_l": (0.5, 1, 2, 5),
}
# widths at which a kit device is split into fingers
FINGER_W = {THIN: 20.0, THICK: 40.0}
STACK_L = 20
STACK_SERIES = 4
L12 = 0.5
# penalty in ppm/C of the score for each doubling of a bound's relative miss. The leakage
# bounds were out of reach at every point of the first searches, so they weigh less than the
# voltage and current bounds; at full weight they drove VREF to 25 mV and the box TC up.
PENALTY = {"branch_over_leakage": 400.0, "hot_leakage_share": 400.0, "vo_floor": 3000.0, "vo_ceiling": 3000.0,
           "current_typical_low": 3000.0, "current_typical_high": 3000.0, "current_fast": 3000.0}
LS_LIMIT = 1000.0
LS_PENALTY = 1000.0
TARGET_PENALTY = 800.0
VREF_RANGE = (0.080, 0.200)
VP_RANGE = (0.120, 0.250)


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
    results: dict[str, Result] = field(default_factory=dict)
    score: float = math.inf
    verdicts: list = field(default_factory=list)
    tc: dict = field(default_factory=dict)
    failed: bool = False

    def summary(self) -> dict:
        typical = self.results["tt"]
        return {
            "tc_ppm_per_c": self.tc,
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


def bound_penalty(candidate: Candidate) -> float:
    return sum(PENALTY[verdict.name] * miss(verdict) for verdict in candidate.verdicts) \
        if candidate.verdicts else math.inf


def score(candidate: Candidate) -> float:
    """Worst box TC over the corners, plus a penalty for each bound and target that is missed."""
    results = candidate.results
    candidate.tc = {corner: figures.tc(result) for corner, result in results.items()}
    candidate.verdicts = bounds.check(results)
    penalty = sum(PENALTY[verdict.name] * miss(verdict) for verdict in candidate.verdicts)
    worst_ls = max(figures.ls(result) for result in results.values())
    penalty += LS_PENALTY * math.log2(1 + max(0.0, worst_ls / LS_LIMIT - 1))
    typical = results["tt"]
    vref = typical.at(typical.volts["vref"], 27, 3.3)
    vp = typical.at(typical.volts["vp"], 27, 3.3)
    for value, (low, high) in ((vref, VREF_RANGE), (vp, VP_RANGE)):
        penalty += TARGET_PENALTY * math.log2(1 + max(0.0, (low - value) / low) + max(0.0, (value - high) / high))
    return max(candidate.tc.values()) + penalty


def evaluate(candidates: list[Candidate], rundir: Path, workers: int) -> None:
    prefetch([candidate.sizing for candidate in candidates], workers)
    cores = [(candidate.name, reference_netlist(candidate.sizing, PROBES)) for candidate in candidates]
    # a deck that does not converge rejects its candidates; the search counts them
    results = simulate_many(cores, CORNERS, rundir, workers, batch=max(1, math.ceil(len(cores) / workers)),
                            tolerate=True)
    for candidate in candidates:
        candidate.results = results[candidate.name]
        if any(not isinstance(result, Result) for result in candidate.results.values()):
            candidate.failed = True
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
           seed: int, population: int, generations: int, log=print) -> list[Candidate]:
    """(mu + lambda) search over the grid from start points; fixed seed, fixed counts."""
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
    evaluate(batch, rundir / "g0", workers)
    for generation in range(1, generations + 1):
        ranked = sorted(seen.values(), key=lambda item: item.score)
        parents = ranked[:keep]
        log(f"  {variant}/{pocket_net} generation {generation}: best {parents[0].score:.0f} "
            f"(tc {', '.join(f'{c} {v:.0f}' for c, v in parents[0].tc.items())})")
        batch = []
        tries = 0
        while len(batch) < population and tries < 50 * population:
            tries += 1
            parent = parents[min(int(rng.expovariate(1.0 / max(1, keep / 3))), keep - 1)]
            child = make(mutate(parent.genes, rng, rng.randint(1, 3)), f"g{generation}")
            if child:
                batch.append(child)
        evaluate(batch, rundir / f"g{generation}", workers)
    return sorted(seen.values(), key=lambda item: item.score)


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
CAP_COUNTS = (0, 1, 2, 3, 4)
STARTUP_RUNS = (("tt", 27), ("ss", 27), ("ff", 27), ("ss", 0))
K_STEPS = 17
# predicted and swept K agree when within this factor of each other
K_TOLERANCE = 2.0


def ratio(size: DeviceSize) -> float:
    return size.w / size.l


def k_of(sizing: Sizing) -> float:
    devices = sizing.devices
    return ratio(devices["M4"]) * ratio(devices["M2"]) / (ratio(devices["M3"]) * ratio(devices["M1"]))


def predicted_k(devices: dict, sizing: Sizing) -> dict:
    """Equation 8 with the extracted alpha and n of M1 to M4, for this variant and PTAT ratio."""
    picks = {"M1": (THIN, STACK_L, STACK_SERIES), "M4": (THIN, STACK_L, STACK_SERIES),
             "M2": (THIN, sizing.devices["M2"].l, 1), "M3": (THICK, sizing.devices["M3"].l, 1)}
    alpha, n, vt = {}, {}, {}
    for name, (model, l, series) in picks.items():
        reference = device_entry(devices, model, l, series)["corners"]["tt"]["reference"]
        alpha[name], n[name], vt[name] = reference["alpha"], reference["n"], reference["vt"]
    isolated = sizing.variant == "C"
    ratio_21 = ratio(sizing.devices["M2"]) / ratio(sizing.devices["M1"])
    cox_thin, cox_thick = equations.oxide_capacitance(THIN), equations.oxide_capacitance(THICK)
    closed = equations.predicted_k(alpha, n, cox_thin, cox_thick, isolated, ratio_21)
    numeric = equations.predicted_k_numeric(alpha, n, cox_thin, cox_thick, isolated, ratio_21, vt)
    return {"closed_form": closed, "numeric": numeric, "alpha": alpha, "n": n, "vt": vt,
            "ratio_21": ratio_21, "cox_thin": cox_thin, "cox_thick": cox_thick}


def area_um2(sizing: Sizing) -> dict:
    """Drawn footprint of the devices with their rings, and of each deep n-well pocket."""
    layout = Layout(sizing, PROBES)
    inside = {device for item, _ in layout.pockets.values() for device in item.devices}
    devices = sum(layout.extents[name].width * layout.extents[name].height / 1e6
                  for name in ROLES if name not in inside)
    pockets = {name: geometry.outer.width * geometry.outer.height / 1e6
               for name, (item, geometry) in layout.pockets.items()}
    stage_one = sum(layout.extents[name].width * layout.extents[name].height / 1e6
                    for name in ("M11", "M12", "M13", "M14", "M15"))
    stage_two = sum(layout.extents[name].width * layout.extents[name].height / 1e6
                    for name in ("M1", "M2", "M3", "M4"))
    return {"devices": devices, "pockets": pockets, "total": devices + sum(pockets.values()),
            "stage_one_devices": stage_one, "stage_two_devices": stage_two}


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
    cores, corner, rundir = job
    return corner, node_capacitance(cores, corner, rundir)


def _rejection_job(job):
    from .benches import supply_rejection
    cores, corner, rundir = job
    return corner, supply_rejection(cores, corner, rundir)


def _startup_job(job):
    from .benches import startup
    text, corner, temp, rundir = job
    return (corner, temp), startup(text, corner, temp, rundir)


def with_capacitors(sizing: Sizing, co: int, cr: int) -> Sizing:
    capacitors = {name: Capacitor(*CAP_UNIT, count) for name, count in (("CO", co), ("CR", cr)) if count}
    return Sizing(sizing.variant, sizing.pocket_net, sizing.devices, capacitors)


def choose_capacitors(sizing: Sizing, rundir: Path, workers: int) -> dict:
    """The smallest CO and CR that hold the PSRR budget at tt, ss and ff, with c2 placed."""
    from .benches import C2_SHARE, PSRR_BUDGET_DB

    pairs = [(co, cr) for co in CAP_COUNTS for cr in CAP_COUNTS if cr > 0]
    cores = [(f"co{co}_cr{cr}", reference_netlist(with_capacitors(sizing, co, cr), PROBES)) for co, cr in pairs]
    capacitance = dict(_pool_map(_capacitance_job, [(cores, corner, rundir / f"c_{corner}") for corner in CORNERS],
                                 workers))
    jobs = [([(name, text, C2_SHARE * capacitance[corner][name]["vref"]) for name, text in cores],
             corner, rundir / f"ac_{corner}") for corner in CORNERS]
    rejection = dict(_pool_map(_rejection_job, jobs, workers))
    table = []
    for (co, cr), (name, _) in zip(pairs, cores):
        worst = max(rejection[corner][name]["psrr_worst_db"] for corner in CORNERS)
        table.append({"co": co, "cr": cr, "psrr_worst_db": worst,
                      "by_corner": {corner: rejection[corner][name] for corner in CORNERS},
                      "capacitance": {corner: capacitance[corner][name] for corner in CORNERS}})
    holding = [row for row in table if row["psrr_worst_db"] <= PSRR_BUDGET_DB]
    chosen = min(holding, key=lambda row: (row["co"] + row["cr"], row["cr"])) if holding else \
        min(table, key=lambda row: row["psrr_worst_db"])
    return {"table": table, "chosen": chosen, "met": bool(holding), "c2_share": C2_SHARE,
            "budget_db": PSRR_BUDGET_DB}


def run_study(workers: int, population: int, generations: int, variant_population: int,
              variant_generations: int, seed: int = 1, log=print) -> dict:
    from .devices import extract, write_devices

    started = time.time()
    BUILD.mkdir(parents=True, exist_ok=True)
    report: dict = {"workers": workers, "seed": seed, "population": population, "generations": generations,
                    "variant_population": variant_population, "variant_generations": variant_generations}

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

    stage_one["l15_document"] = l15
    report["stage_one"] = stage_one
    # variants
    variants = {}
    for index, (variant, pocket_net) in enumerate(CONFIGURATIONS):
        log(f"variant {variant}, stage-one pockets on {pocket_net}")
        ranked = search([START], variant, pocket_net, l15, BUILD / f"variant_{variant}_{pocket_net}", workers,
                        seed + index, variant_population, variant_generations, log)
        best = ranked[0]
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

    log(f"search of {kept}")
    ranked = search(variants[kept]["leaders"], variant, pocket_net, l15, BUILD / "search", workers,
                    seed + 100, population, generations, log)
    best = ranked[0]
    report["search"] = {"evaluated": len(ranked), "failed": sum(1 for item in ranked if item.failed),
                        "best_score": best.score}

    # M4: the smallest that holds sigma/mean with margin and the bounds as well as the search did
    log("mismatch of M4")
    trials = [Candidate(f"w4_{w4:g}", {**best.genes, "m4_w": w4},
                        sizing_of({**best.genes, "m4_w": w4}, variant, pocket_net, l15)) for w4 in GRID["m4_w"]]
    evaluate(trials, BUILD / "m4", workers)
    texts = [reference_netlist(trial.sizing, PROBES) for trial in trials]
    outcomes = _pool_map(_mismatch_job, [(text, BUILD / f"mismatch_w{trial.genes['m4_w']:g}")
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

    # M3 swept four times either side of the width that equation 8 predicts
    log("K sweep")
    sizing = sizing_of(genes, variant, pocket_net, l15)
    predicted = predicted_k(devices, sizing)
    devices_now = sizing.devices
    w3_predicted = (ratio(devices_now["M4"]) * ratio(devices_now["M2"])
                    / (predicted["closed_form"] * ratio(devices_now["M1"])) * devices_now["M3"].l)
    sweep = []
    for step in range(K_STEPS):
        w3 = max(0.42, snap(w3_predicted * 4 ** (2 * step / (K_STEPS - 1) - 1), 10))
        trial_genes = {**genes, "m3_w": w3}
        sweep.append(Candidate(f"k{step}", trial_genes, sizing_of(trial_genes, variant, pocket_net, l15)))
    evaluate(sweep, BUILD / "k_sweep", workers)
    k_rows = [{"w3": item.genes["m3_w"], "k": k_of(item.sizing), "score": item.score,
               "tc": {corner: figures.tc(result) for corner, result in item.results.items()}}
              for item in sweep if not item.failed]
    optimum = {corner: min(k_rows, key=lambda row: row["tc"][corner])["k"] for corner in CORNERS}
    worst_optimum = min(k_rows, key=lambda row: max(row["tc"].values()))["k"]
    m4_trial = trials[[trial.genes["m4_w"] for trial in trials].index(w4)]
    scored = [item for item in sweep if not item.failed] + [m4_trial]
    final_genes = min(scored, key=lambda item: item.score).genes
    report["k"] = {"predicted": predicted, "w3_predicted": w3_predicted, "sweep": k_rows, "optimum": optimum,
                   "optimum_all_corners": worst_optimum, "tolerance": K_TOLERANCE,
                   "chosen": k_of(sizing_of(final_genes, variant, pocket_net, l15))}

    log("CO and CR")
    bare = sizing_of(final_genes, variant, pocket_net, l15)
    prefetch([bare], workers)
    capacitors = choose_capacitors(bare, BUILD / "capacitors", workers)
    chosen = capacitors["chosen"]
    report["capacitors"] = capacitors
    without_co = [row for row in capacitors["table"] if row["co"] == 0 and row["cr"] == chosen["cr"]]
    report["capacitors"]["without_co"] = without_co[0] if without_co else None

    final_sizing = with_capacitors(bare, chosen["co"], chosen["cr"])
    final = Candidate("final", final_genes, final_sizing)
    evaluate([final], BUILD / "final", workers)
    if final.failed:
        raise RuntimeError("the final sizing did not converge at some corner")
    report["final"] = {"summary": final.summary(), "genes": final_genes, "area": area_um2(final_sizing),
                       "table": operating_table(final), "leakage": leakage_table(final)}
    text = reference_netlist(final_sizing, PROBES)
    (BUILD / "vref_core.spice").write_text(text)

    log("start-up")
    runs = _pool_map(_startup_job, [(text, corner, temp, BUILD / f"startup_{corner}_{temp}")
                                    for corner, temp in STARTUP_RUNS], workers)
    report["startup"] = {f"{corner} {temp} C": value for (corner, temp), value in runs}
    report["startup_estimate"] = startup_estimate(final, capacitors["chosen"]["capacitance"])

    log("gmin rerun")
    from .benches import operating_point
    from .ngspice import GMIN
    report["gmin"] = {f"{gmin:g}": operating_point(text, gmin, BUILD / "gmin") for gmin in (GMIN, GMIN / 10)}

    report["sizing"] = final_sizing
    report["seconds"] = time.time() - started
    return report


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
    """C x V / I at VO, VP and VREF, at ss with 27 C and with 0 C."""
    found = {}
    slow = candidate.results["ss"]
    for temp in (27, 0):
        currents = {name: slow.at(slow.currents[name], temp, 3.3) for name in ("M15", "M2", "M4")}
        volts = {node: slow.at(slow.volts[node], temp, 3.3) for node in ("vo", "vp", "vref")}
        caps = capacitance["ss"]
        terms = {"vo": caps["vo"] * volts["vo"] / (currents["M15"] - currents["M2"] - currents["M4"]),
                 "vp": caps["vp"] * volts["vp"] / currents["M2"],
                 "vref": caps["vref"] * volts["vref"] / currents["M4"]}
        found[f"ss {temp} C"] = {"terms_ms": {key: 1e3 * value for key, value in terms.items()},
                                 "total_ms": 1e3 * sum(terms.values())}
    return found
