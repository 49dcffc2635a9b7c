"""The reference's box TC from one operating point per degree, held to the tc bench.

    python -m mallard_cells.vref.temperature_ops --netlist build/vref/repaired/mallard_vref.spice \\
        --out build/vref/temperature_ops

Every whole degree from 0 to 85 C is an op bench of its own at a reltol of 1e-4. The point at
27 C starts from scratch, and every other deck is nodeset to the solution of its neighbour toward
27 C, because an op from scratch away from 27 C can need gmin stepping. Nodes inside a device
(names with '#') cannot be nodeset, so only the circuit's nodes are carried.

Below 27 C the solutions are converged only to some 15 uV. Writing the nodeset values with 17
digits in place of Python's shortest form, which reads back as the same numbers, moves VREF there
by up to 15 uV and the figure at tt and ss by 0.75 and 1.35 ppm/C. The two methods can therefore
not be held much closer than the bound of 2 ppm/C.
"""
from __future__ import annotations

import argparse
import math
import re
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from .benches import BENCHES, TC_SPAN, FigureError, box_spread, deck
from .extraction import CORNERS, ExtractionError, bench_deck, subcircuit
from .sizing.ngspice import SpiceError, parse_number, run

OP_BENCH = BENCHES / "op.spice"
START = 27
HOT = tuple(range(START + 1, 86))
COLD = tuple(range(START - 1, -1, -1))
RELTOL = 1e-4
BOUND = 2.0         # ppm/C between the two methods
WORKERS = 6
SOLUTION = "solution.raw"
BENCH_TOLERANCES = {"default": None, "reltol_1e-4": 1e-4}
# the own tc check runs the bench at the default tolerance, so only that run is held to the bound;
# at 1e-4 the bench's sweep below 0 C stops, and its run is printed but not judged
JUDGED = "default"

_AID = re.compile(r"(?i)starting\s+(.*?stepping)")
_LOST_NODESET = re.compile(r"(?i)nodeset on non-existent node")


class SolutionError(RuntimeError):
    """An operating point that was not written or cannot be read back."""


@dataclass(frozen=True)
class Point:
    corner: str
    temp: int
    nodes: dict[str, float]
    aids: tuple[str, ...]       # convergence aids that ngspice reported, such as gmin stepping

    @property
    def vref(self) -> float:
        return self.nodes["vref"]


def read_solution(path: Path) -> dict[str, float]:
    """Node voltages of an ASCII raw file of one operating point, by node name."""
    path = Path(path)
    if not path.is_file():
        raise SolutionError(f"{path} was not written")
    lines = path.read_text(errors="replace").splitlines()
    fields = {}
    for index, line in enumerate(lines):
        if line.startswith("Variables:"):
            break
        name, colon, value = line.partition(":")
        if colon:
            fields[name.strip()] = value.strip()
    else:
        raise SolutionError(f"{path} has no list of variables")
    if fields.get("Plotname") != "Operating Point" or fields.get("Flags") != "real":
        raise SolutionError(f"{path} is not a real operating point")
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise SolutionError(f"{path} does not give its number of variables and points") from None
    if points != 1 or count < 1:
        raise SolutionError(f"{path} holds {points} points of {count} variables, not one point")

    variables = []
    for number in range(count):
        words = lines[index + 1 + number].split() if index + 1 + number < len(lines) else []
        if len(words) != 3 or words[0] != str(number):
            raise SolutionError(f"{path}: variable {number} is unread: {words}")
        variables.append((words[1], words[2]))
    rest = lines[index + 1 + count:]
    if not rest or rest[0].strip() != "Values:":
        raise SolutionError(f"{path}: no values follow the {count} variables")

    values = " ".join(rest[1:]).split()
    if len(values) != count + 1 or values[0] != "0":
        raise SolutionError(f"{path}: {len(values) - 1} values for {count} variables")
    nodes = {}
    for (name, kind), text in zip(variables, values[1:]):
        try:
            value = parse_number(text)
        except SpiceError as error:
            raise SolutionError(f"{path}: {name}: {error}") from None
        match = re.fullmatch(r"v\((.+)\)", name)
        if kind == "voltage" and match and "#" not in name:
            nodes[match[1]] = value
    if "vref" not in nodes:
        raise SolutionError(f"{path} holds no v(vref)")
    return nodes


def point_deck(cell: str, corner: str, temp: float, seed: dict[str, float] | None = None,
               reltol: float | None = RELTOL) -> str:
    """The op bench at one corner and temperature, nodeset to seed, writing its solution."""
    if not OP_BENCH.is_file():
        raise SolutionError(f"{OP_BENCH} was not written; run make vref")
    text = deck(OP_BENCH, corner, temp=temp, core=cell, mim=CORNERS[corner], reltol=reltol).rstrip()
    body, _, last = text.rpartition("\n")
    if last.strip().lower() != ".end":
        raise SolutionError(f"the op deck ends in {last!r}, not .end")
    lines = [f".nodeset v({node})={float(value)!r}" for node, value in (seed or {}).items()]
    # the write comes after the bench's own control block, so a false state quits before it
    lines += [".control", "set filetype=ascii", f"write {SOLUTION}", ".endc", ".end"]
    return body + "\n" + "\n".join(lines) + "\n"


def run_point(cell: str, corner: str, temp: int, rundir: Path, seed: dict[str, float] | None = None,
              reltol: float | None = RELTOL) -> Point:
    rundir = Path(rundir)
    (rundir / SOLUTION).unlink(missing_ok=True)
    run(point_deck(cell, corner, temp, seed, reltol), rundir, "op")
    output = (rundir / "op.out").read_text()
    lost = [line.strip() for line in output.splitlines() if _LOST_NODESET.search(line)]
    if lost:
        raise SpiceError(f"{rundir}: {lost[0]}")
    aids = tuple(sorted({match[1].lower() for match in _AID.finditer(output)}))
    return Point(corner, temp, read_solution(rundir / SOLUTION), aids)


def run_chain(cell: str, start: Point, temps, workdir: Path, reltol: float | None = RELTOL,
              stop: threading.Event | None = None) -> list[Point]:
    """Points at temps in turn, each nodeset to the one before it and the first to start."""
    points, last = [], start
    for temp in temps:
        if stop is not None and stop.is_set():
            raise SolutionError(f"the chain at {start.corner} stopped at {temp} C after a failure elsewhere")
        last = run_point(cell, start.corner, temp, Path(workdir) / f"{temp}C", last.nodes, reltol)
        points.append(last)
    return points


def op_tc(points: list[Point]) -> float:
    """Box TC over 0 to 85 C of one corner's points, which must hold every whole degree once."""
    temps = sorted(point.temp for point in points)
    if temps != list(range(int(TC_SPAN[0]), int(TC_SPAN[1]) + 1)):
        missing = sorted(set(range(int(TC_SPAN[0]), int(TC_SPAN[1]) + 1)) - set(temps))
        raise FigureError(f"the operating points do not cover 0 to 85 C once each; missing {missing}")
    ordered = sorted(points, key=lambda point: point.temp)
    return box_spread([point.temp for point in ordered], [point.vref for point in ordered], TC_SPAN,
                      "tc_ppm_per_c")


def compare(op: dict[str, float], bench: dict[str, float], bound: float = BOUND) -> tuple[list[str], bool]:
    """One line per corner with both figures and their difference, the largest difference last,
    and whether every corner is within bound."""
    for name, values in (("op", op), ("bench", bench)):
        if set(values) != set(CORNERS):
            raise FigureError(f"{name} figures for {sorted(values)}, not for {sorted(CORNERS)}")
        if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values.values()):
            raise FigureError(f"{name} figures are not all finite numbers: {values}")
    differences = {corner: op[corner] - bench[corner] for corner in CORNERS}
    lines = [f"{corner}: op {op[corner]:.2f}, bench {bench[corner]:.2f} ppm/C, difference "
             f"{difference:+.2f} (at most {bound:g}) {'holds' if abs(difference) <= bound else 'fails'}"
             for corner, difference in differences.items()]
    worst = max(differences, key=lambda corner: abs(differences[corner]))
    lines.append(f"largest difference {abs(differences[worst]):.2f} ppm/C at {worst}")
    return lines, all(abs(difference) <= bound for difference in differences.values())


@dataclass
class Methods:
    op: dict[str, float]
    bench: dict[str, dict[str, float]]          # by tolerance label, then corner
    bench_failures: dict[str, dict[str, str]]   # the same, for runs that failed
    points: dict[str, list[Point]]


def run_methods(cell: str, workdir: Path, reltol: float | None = RELTOL, workers: int = WORKERS) -> Methods:
    """Both methods at every corner: the op chains and the tc bench at each tolerance.

    A failed op point stops the whole run. A failed bench run is kept with its error, so the
    op figures and the other bench runs can still be compared.
    """
    workdir = Path(workdir)
    stop = threading.Event()
    pool = ThreadPoolExecutor(max_workers=workers)
    try:
        starts = {corner: pool.submit(run_point, cell, corner, START, workdir / "ops" / corner / f"{START}C",
                                      None, reltol) for corner in CORNERS}
        chains = {}
        for corner, future in starts.items():
            start = future.result()
            chains[corner] = (start, [pool.submit(run_chain, cell, start, temps, workdir / "ops" / corner,
                                                  reltol, stop) for temps in (HOT, COLD)])
        benches = {(label, corner): pool.submit(_bench, cell, corner, tolerance, workdir / "benches" / label / corner)
                   for label, tolerance in BENCH_TOLERANCES.items() for corner in CORNERS}

        points = {corner: [start] + [point for chain in futures for point in chain.result()]
                  for corner, (start, futures) in chains.items()}
        figures = {label: {} for label in BENCH_TOLERANCES}
        failures = {label: {} for label in BENCH_TOLERANCES}
        for (label, corner), future in benches.items():
            try:
                figures[label][corner] = future.result()
            except (SpiceError, ExtractionError) as error:
                failures[label][corner] = str(error)
    except BaseException:
        stop.set()
        pool.shutdown(wait=True, cancel_futures=True)
        raise
    pool.shutdown()

    for corner, found in points.items():
        table = "".join(f"{point.temp} {point.vref:.15e}\n" for point in sorted(found, key=lambda point: point.temp))
        (workdir / "ops" / corner / "vref.txt").write_text("temp v(vref)\n" + table)
    return Methods({corner: op_tc(found) for corner, found in points.items()}, figures, failures, points)


def _bench(cell: str, corner: str, reltol: float | None, rundir: Path) -> float:
    return run(bench_deck("tc", cell, corner, reltol), rundir, "tc", expect=["tc_ppm_per_c"])["tc_ppm_per_c"]


def report(methods: Methods) -> tuple[list[str], bool]:
    """Per corner the op figure and each bench figure with its difference, then each comparison;
    a failed run of the judged bench fails the report."""
    lines, held = [], True
    for corner in CORNERS:
        parts = [f"op {methods.op[corner]:.2f}"]
        for label in BENCH_TOLERANCES:
            figure = methods.bench[label].get(corner)
            parts.append(f"bench ({label}) failed" if figure is None else
                         f"bench ({label}) {figure:.2f}, difference {methods.op[corner] - figure:+.2f}")
        lines.append(f"{corner}: " + ", ".join(parts) + " ppm/C")
    for label in BENCH_TOLERANCES:
        judged = label == JUDGED
        lines.append(f"against the bench ({label}){'' if judged else ', not judged'}:")
        failures = methods.bench_failures[label]
        if failures:
            held = held and not judged
            for corner, error in failures.items():
                detail = error.strip().splitlines()
                lines.append(f"  {corner}: the bench failed: {detail[1] if len(detail) > 1 else detail[0]}")
            continue
        found, holds = compare(methods.op, methods.bench[label])
        held = held and (holds or not judged)
        lines += [f"  {line}" for line in found]
    return lines, held


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="The box TC from chained operating points against the tc bench.")
    parser.add_argument("--netlist", type=Path, required=True)
    parser.add_argument("--out", type=Path, required=True)
    arguments = parser.parse_args(argv)
    began = time.monotonic()
    try:
        methods = run_methods(subcircuit(arguments.netlist.read_text()), arguments.out)
        lines, held = report(methods)
    except (SolutionError, SpiceError, ExtractionError, FigureError, OSError) as error:
        print(f"temperature_ops: {error}", file=sys.stderr)
        return 1

    print("\n".join(lines))
    aided = [point for found in methods.points.values() for point in found if point.aids]
    total = sum(len(found) for found in methods.points.values())
    print(f"{total} operating points at reltol {RELTOL:g}, {len(aided)} needed more than plain Newton"
          + "".join(f"\n  {point.corner} {point.temp} C: {', '.join(point.aids)}" for point in aided))
    print(f"took {time.monotonic() - began:.0f} s")
    return 0 if held else 1


if __name__ == "__main__":
    sys.exit(main())
