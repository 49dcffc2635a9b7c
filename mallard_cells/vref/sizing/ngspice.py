from __future__ import annotations

import math
import os
import re
import subprocess
from pathlib import Path

from ...kit import pdk_root

CORNERS = ("tt", "ss", "ff")
MIM_CORNERS = ("high", "low")
GMIN = 1e-15
# a hang guard only; a run that reaches it fails
TIMEOUT_S = 1800

_FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")
# convergence aids print warnings and go on; these lines mean the run has no answer
_FAILURE = re.compile(r"(?i)(^\s*error\b|\bfatal\b|aborted|could not be simulated|no such vector|"
                      r"is not available|not found|unknown)")
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


class SpiceError(RuntimeError):
    """An ngspice run failed or printed something that could not be read."""


def library(corner: str, mismatch: bool = False, mim: str | None = None) -> str:
    """The kit's models at a corner; mim = "high" or "low" moves the capacitors off typical."""
    if corner not in CORNERS:
        raise ValueError(f"corner {corner!r} is not one of {', '.join(CORNERS)}")
    path = pdk_root() / "libs.tech" / "combined" / "sky130.lib.spice"
    section = f"{corner}_mm" if mismatch else corner
    if mim is None:
        return f".lib {path} {section}"
    if mim not in MIM_CORNERS:
        raise ValueError(f"mim {mim!r} is not one of {', '.join(MIM_CORNERS)}")
    return "\n".join(_section_with_capacitors(path, section, mim))


def section_lines(library: Path, section: str) -> list[str]:
    """The lines of one .lib section of a kit library, comments and blank lines left out."""
    library = Path(library)
    if not library.is_file():
        raise ValueError(f"{library} does not exist")
    inside, found = False, []
    for line in library.read_text(errors="replace").splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".lib" and len(words) == 2 and words[1].lower() == section.lower():
            inside = True
        elif keyword == ".endl" and inside:
            return found
        elif inside:
            found.append(line.strip())
    raise ValueError(f"{library} has no complete .lib {section} section")


def included(line: str) -> str | None:
    """The file that an .include line names, or None for another line."""
    words = line.split()
    if words[:1] and words[0].lower() == ".include" and len(words) >= 2:
        return words[1].strip("\"'")
    return None


def _section_with_capacitors(path: Path, section: str, mim: str) -> list[str]:
    # the kit has no section for a transistor corner with other capacitors, so its lines are
    # copied with the capacitor parameters and the discrete rescap models swapped
    swaps = {"continuous/parameters_cap_nom.spice": f"continuous/parameters_cap_{mim}.spice",
             "rescap/res_typical__cap_typical.spice": f"rescap/res_{mim}__cap_{mim}.spice",
             "rescap/res_typical__cap_typical__lin.spice": f"rescap/res_{mim}__cap_{mim}__lin.spice"}
    lines, swapped = [], set()
    for line in section_lines(path, section):
        name = included(line)
        if name is None:
            lines.append(line)
            continue
        if name in swaps:
            swapped.add(name)
            name = swaps[name]
        target = path.parent / name
        if not target.is_file():
            raise ValueError(f"{target} does not exist")
        lines.append(f".include {target}")
    missing = set(swaps) - swapped
    if missing:
        raise ValueError(f"section {section} of {path} includes no {', '.join(sorted(missing))}")
    return lines


def header(title: str, corner: str, temp: float | None = None, gmin: float = GMIN,
           mismatch: bool = False, mim: str | None = None) -> str:
    """Title line, models, gmin and temperature of a sizing deck."""
    if gmin > GMIN:
        raise ValueError(f"gmin = {gmin:g} is above {GMIN:g}, where junction currents drown")
    lines = [f"* {title}", library(corner, mismatch, mim), f".option gmin={gmin:g}"]
    if temp is not None:
        lines.append(f".temp {temp:g}")
    return "\n".join(lines) + "\n"


def parse_number(text: str) -> float:
    try:
        value = float(text)
    except ValueError:
        raise SpiceError(f"{text!r} is not a number") from None
    if not math.isfinite(value):
        raise SpiceError(f"{text!r} is not a finite number")
    return value


def figures(output: str, expect=()) -> dict[str, float]:
    """Every 'name = value' line; a name printed twice or an expected name missing fails."""
    found: dict[str, float] = {}
    for line in output.splitlines():
        match = _FIGURE.match(line)
        if not match:
            continue
        name, text = match.groups()
        if name in found:
            raise SpiceError(f"{name} printed twice")
        found[name] = parse_number(text)
    missing = [name for name in expect if name not in found]
    if missing:
        raise SpiceError(f"ngspice printed no {', '.join(missing)}")
    return found


def read_table(path: Path, columns=()) -> dict[str, list[float]]:
    """A wrdata file written with wr_vecnames and wr_singlescale."""
    path = Path(path)
    if not path.exists():
        raise SpiceError(f"{path} was not written")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise SpiceError(f"{path} holds no rows")
    names = lines[0]
    table: dict[str, list[float]] = {name: [] for name in names}
    for number, row in enumerate(lines[1:], start=2):
        if len(row) != len(names):
            raise SpiceError(f"{path}:{number}: {len(row)} values for {len(names)} columns")
        for name, text in zip(names, row):
            table[name].append(parse_number(text))
    missing = [name for name in columns if name not in table]
    if missing:
        raise SpiceError(f"{path} has no column {', '.join(missing)}")
    return table


def run(deck: str, rundir: Path, name: str = "run", expect=()) -> dict[str, float]:
    """Run one deck in batch in its own folder and return what it printed."""
    output, code = execute(deck, rundir, name)
    found = failures(output)
    if code != 0 or found:
        detail = "\n".join(found[:10]) or output[-2000:]
        raise SpiceError(f"ngspice failed on {Path(rundir) / name}.sp (exit {code}):\n{detail}")
    return figures(output, expect)


def failures(output: str) -> list[str]:
    """The lines of an ngspice output that mean a run, or part of it, has no answer."""
    return [line for line in output.splitlines() if _FAILURE.search(line)]


def execute(deck: str, rundir: Path, name: str = "run") -> tuple[str, int]:
    """Run one deck in batch in its own folder; its output and exit code, judged by the caller."""
    rundir = Path(rundir)
    rundir.mkdir(parents=True, exist_ok=True)
    (rundir / ".spiceinit").write_text(SPICEINIT)
    path = rundir / f"{name}.sp"
    path.write_text(deck if deck.endswith("\n") else deck + "\n")
    environment = {**os.environ, "OMP_NUM_THREADS": "1"}
    try:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=rundir, capture_output=True,
                                text=True, timeout=TIMEOUT_S, env=environment)
    except FileNotFoundError:
        raise SpiceError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise SpiceError(f"ngspice did not finish {path} in {TIMEOUT_S} s") from None
    output = result.stdout + result.stderr
    (rundir / f"{name}.out").write_text(output)
    return output, result.returncode
