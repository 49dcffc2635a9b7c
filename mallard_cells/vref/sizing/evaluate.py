from __future__ import annotations

import re
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .netlist import SUBCKT, diode_repairs, well_diodes_of
from .ngspice import SpiceError, header, read_table, run

TEMPS = tuple(range(-20, 90, 5))
ROOM = 27
SUPPLIES = (1.2, 1.5, 1.8, 2.1, 2.4, 2.7, 3.0, 3.3)
NODES = ("vo", "vp", "vx", "vref")
# the device whose channel current is each branch
BRANCHES = {"vo": "M14", "vp": "M1", "vx": "M11", "vref": "M3"}
CURRENTS = ("M15", "M14", "M13", "M12", "M11", "M2", "M1", "M4", "M3")
# cores in one deck of the search
BATCH = 4

_CHANNEL = re.compile(r"[mM]\d+(_1)?")
_TRANSISTOR = re.compile(r"^x(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__(nfet_01v8|nfet_g5v0d10v5)\s")


@dataclass(frozen=True)
class Junction:
    vector: str
    nets: tuple[str, ...]


def probes(text: str, instance: str) -> tuple[dict[str, list[str]], list[Junction]]:
    """Channel-current vectors of the main devices and every junction current, from a core netlist."""
    channels: dict[str, list[str]] = {}
    junctions: list[Junction] = []
    for line in text.splitlines():
        match = _TRANSISTOR.match(line.strip())
        if not match:
            continue
        name, drain, _, source, bulk, model = match.groups()
        device = f"m.{instance}.x{name}.msky130_fd_pr__{model}".lower()
        prefix, _, local = name.partition("_")
        # the drain-end device of every column carries the channel current
        if _CHANNEL.fullmatch(local):
            channels.setdefault(prefix.upper(), []).append(f"@{device}[id]")
        if drain != bulk:
            junctions.append(Junction(f"@{device}[ibd]", (drain, bulk)))
        if source != bulk:
            junctions.append(Junction(f"@{device}[ibs]", (source, bulk)))
    for name, model, anode, cathode in well_diodes_of(text):
        junctions.append(Junction(f"@d.{instance}.x{name}.d{model}[id]".lower(), (anode, cathode)))
    missing = [role for role in CURRENTS if role not in channels]
    if missing:
        raise ValueError(f"no channel current found for {', '.join(missing)}")
    return channels, junctions


@dataclass
class Result:
    """One candidate at one corner, over temperature (rows) and supply (columns)."""

    name: str
    corner: str
    temps: np.ndarray
    supplies: np.ndarray
    volts: dict[str, np.ndarray]
    supply_current: np.ndarray
    currents: dict[str, np.ndarray]
    leakage: dict[str, np.ndarray]

    def at(self, grid: np.ndarray, temp: float, vdd: float) -> float:
        row = int(np.argmin(abs(self.temps - temp)))
        column = int(np.argmin(abs(self.supplies - vdd)))
        if abs(self.temps[row] - temp) > 1e-9 or abs(self.supplies[column] - vdd) > 1e-9:
            raise ValueError(f"no point at {temp} C and {vdd} V")
        return float(grid[row, column])


def sweep_deck(cores: list[tuple[str, str]], corner: str, supply: float = SUPPLIES[-1]) -> tuple[str, list[str], dict]:
    lines = [header("sizing sweep of temperature and supply", corner).rstrip()]
    lines.append(f"vsupply vdd 0 {supply}")
    saves, layout, repairs = [], {}, []
    for index, (name, text) in enumerate(cores):
        cell = f"core{index}"
        lines.append(text.replace(f".subckt {SUBCKT} ", f".subckt {cell} ").replace(f".ends {SUBCKT}", f".ends {cell}"))
        instance = f"xc{index}"
        lines.append(f"vm{index} vdd vdd{index} 0")
        lines.append(f"{instance} vdd{index} 0 vo{index} vp{index} vx{index} vref{index} {cell}")
        channels, junctions = probes(text, instance)
        repairs += diode_repairs(text, instance)
        vectors = [f"v(vo{index})", f"v(vp{index})", f"v(vx{index})", f"v(vref{index})", f"i(vm{index})"]
        vectors += [vector for role in CURRENTS for vector in channels[role]]
        vectors += [junction.vector for junction in junctions]
        saves += vectors
        layout[name] = (index, channels, junctions)
    lines.append(".save " + " ".join(saves))
    return "\n".join(lines), saves, layout, repairs


def simulate(cores: list[tuple[str, str]], corner: str, rundir: Path,
             supplies: tuple[float, ...] = SUPPLIES) -> list[Result]:
    """Sweep supply and temperature together for several cores in one ngspice run.

    supplies is the whole grid of SUPPLIES, or one supply alone for a sweep of temperature only,
    which is all that a box TC needs."""
    if tuple(supplies) == tuple(SUPPLIES):
        low, high = SUPPLIES[0], SUPPLIES[-1]
        step = round(SUPPLIES[1] - SUPPLIES[0], 6)
        sweep = f"dc vsupply {low} {high} {step} temp"
    elif len(supplies) == 1 and supplies[0] > 0:
        sweep = "dc temp"
    else:
        raise ValueError(f"supplies {supplies!r} are neither the sizing grid nor one supply")
    deck, saves, layout, repairs = sweep_deck(cores, corner, supplies[-1])
    # the grid of 5 C misses 27 C, where the limits sit, so that row is swept on its own
    control = [".control", "set wr_vecnames", "set wr_singlescale", *repairs,
               f"{sweep} {TEMPS[0]} {TEMPS[-1]} {TEMPS[1] - TEMPS[0]}",
               "wrdata sweep.txt " + " ".join(saves),
               f"{sweep} {ROOM} {ROOM} 1",
               "wrdata room.txt " + " ".join(saves), ".endc", ".end"]
    run(deck + "\n" + "\n".join(control), rundir, "sweep")
    grid_table = read_table(rundir / "sweep.txt", saves)
    room_table = read_table(rundir / "room.txt", saves)
    columns = len(supplies)
    for table, rows in ((grid_table, len(TEMPS)), (room_table, 1)):
        if len(table[saves[0]]) != rows * columns:
            raise ValueError(f"sweep wrote {len(table[saves[0]])} points, expected {rows * columns}")
    temps = np.array(sorted(TEMPS + (ROOM,)), float)
    order = np.argsort(np.array(TEMPS + (ROOM,), float), kind="stable")
    rows = len(temps)
    results = []
    for name, (index, channels, junctions) in layout.items():
        def grid(vector):
            merged = np.vstack([np.array(grid_table[vector]).reshape(len(TEMPS), columns),
                                np.array(room_table[vector]).reshape(1, columns)])
            return merged[order]
        volts = {node: grid(f"v({node}{index})") for node in NODES}
        currents = {role: sum(grid(vector) for vector in channels[role]) for role in CURRENTS}
        leakage = {node: np.zeros((rows, columns)) for node in NODES}
        for junction in junctions:
            for net in junction.nets:
                if net in leakage:
                    leakage[net] += abs(grid(junction.vector))
        results.append(Result(name, corner, temps, np.array(supplies, float), volts,
                              grid(f"i(vm{index})"), currents, leakage))
    return results


@dataclass(frozen=True)
class Failed:
    name: str
    corner: str
    reason: str


def _simulate_job(job):
    cores, corner, rundir, tolerate, supplies = job
    try:
        return simulate(cores, corner, rundir, supplies)
    except SpiceError as error:
        if not tolerate:
            raise
        (Path(rundir) / "failed.txt").write_text(str(error))
    # one core that does not converge must not reject the others of its deck, so each is run alone
    found = []
    for index, core in enumerate(cores):
        alone = Path(rundir) / f"alone_{index}"
        try:
            found += simulate([core], corner, alone, supplies)
        except SpiceError as error:
            (alone / "failed.txt").write_text(str(error))
            found.append(Failed(core[0], corner, str(error)))
    return found


def simulate_many(cores: list[tuple[str, str]], corners, rundir: Path, workers: int,
                  batch: int = BATCH, tolerate: bool = False,
                  supplies: tuple[float, ...] = SUPPLIES) -> dict[str, dict[str, Result]]:
    """Every core at every corner, in decks of batch cores, one run folder a deck.

    The decks depend on the cores and the batch alone, never on the worker count, so that the
    same cores give the same results on any machine.
    """
    if not (isinstance(batch, int) and batch >= 1):
        raise ValueError(f"batch {batch!r} is not a positive count")
    jobs = []
    for corner in corners:
        for start in range(0, len(cores), batch):
            jobs.append((cores[start:start + batch], corner, Path(rundir) / f"{corner}_{start // batch}", tolerate,
                         tuple(supplies)))
    found: dict[str, dict[str, Result]] = {name: {} for name, _ in cores}
    with ProcessPoolExecutor(max_workers=workers) as pool:
        for results in pool.map(_simulate_job, jobs):
            for result in results:
                found[result.name][result.corner] = result
    return found
