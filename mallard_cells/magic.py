from __future__ import annotations

import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from .geometry import Rect
from .kit import magicrc

MAGIC_TIMEOUT_S = 600


def um(nm: int) -> str:
    return f"{nm / 1000:.3f}um"


def box(rect: Rect) -> str:
    return f"box values {um(rect.x0)} {um(rect.y0)} {um(rect.x1)} {um(rect.y1)}"


@dataclass
class MagicScript:
    """Tcl for one cell, built up command by command."""

    cell: str
    lines: list[str] = field(default_factory=list)

    def __post_init__(self):
        # load would open a layout left by an earlier run and paint over it
        self.lines += [f"file delete -force {self.cell}.mag", f"load {self.cell} -silent",
                       "units microns", "snap internal", "box values 0 0 0 0"]

    def paint(self, layer: str, *rects: Rect) -> None:
        for rect in rects:
            self.lines += [box(rect), f"paint {layer}"]

    def label(self, text: str, layer: str, rect: Rect, port: int | None = None) -> None:
        self.lines += [box(rect), f"label {text} c {layer}"]
        if port is not None:
            self.lines.append(f"port make {port}")

    def gencell(self, device: str, instance: str, params: dict, x: int, y: int, turns: int = 0) -> None:
        """A kit device with its own origin placed at (x, y), turned clockwise by quarter turns."""
        orientation = f"{90 * turns} " if turns else ""
        args = " ".join(f"{key} {value}" for key, value in params.items())
        self.lines += [
            "box values 0 0 0 0",
            f"magic::gencell sky130::{device} {instance} {args}",
            f"select cell {instance}",
            "set mallard_def [instance list celldef]",
            "delete",
            "box values 0 0 0 0",
            f"getcell $mallard_def {orientation}child 0 0 parent {um(x)} {um(y)}",
            f"identify {instance}",
            "select clear",
        ]

    def text(self) -> str:
        return "\n".join(self.lines + ["select top cell", "writeall force", ""])


def run_magic(script: str, workdir: Path, name: str) -> str:
    """Run a Tcl script in batch Magic in workdir; a Magic error fails the run."""
    workdir.mkdir(parents=True, exist_ok=True)
    path = workdir / f"{name}.tcl"
    path.write_text(script + "\nquit -noprompt\n")
    try:
        result = subprocess.run(
            ["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc()), path.name],
            cwd=workdir, capture_output=True, text=True, timeout=MAGIC_TIMEOUT_S)
    except FileNotFoundError:
        raise RuntimeError("magic is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise RuntimeError(f"magic timed out after {MAGIC_TIMEOUT_S} s on {path}") from None
    log = result.stdout + result.stderr
    (workdir / f"{name}.magic.log").write_text(log)
    errors = [line for line in log.splitlines()
              if line.startswith("Error") or "invalid command name" in line
              or line.startswith("Tcl error") or "Bad parameter" in line]
    if result.returncode != 0 or errors:
        detail = "\n".join(errors[:10]) or log[-2000:]
        raise RuntimeError(f"magic failed on {path} (exit {result.returncode}):\n{detail}")
    return log


@dataclass
class MagCell:
    """The paint of one .mag file, in nanometres, by layer."""

    name: str
    layers: dict[str, list[Rect]]
    labels: list[tuple[str, str, Rect]]
    uses: list[str]

    def rects(self, *layers: str) -> list[Rect]:
        found = []
        for layer in layers:
            found += self.layers.get(layer, [])
        return found


_RECT = re.compile(r"^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$")
_LABEL = re.compile(r"^[rf]?label (\S+)(?: \S+)? (-?\d+) (-?\d+) (-?\d+) (-?\d+) .*? (\S+)$")


def read_mag(path: Path) -> MagCell:
    """Read a .mag file; anything that is not understood fails."""
    text = Path(path).read_text()
    lines = text.splitlines()
    if not lines or lines[0] != "magic":
        raise ValueError(f"{path}: not a Magic database")
    scale_nm = 10.0
    layers: dict[str, list[Rect]] = {}
    labels: list[tuple[str, str, Rect]] = []
    uses: list[str] = []
    section = None
    for number, line in enumerate(lines[1:], start=2):
        if line.startswith("magscale "):
            parts = line.split()
            scale_nm = 10.0 * int(parts[1]) / int(parts[2])
        elif line.startswith("<< ") and line.endswith(" >>"):
            section = line[3:-3]
        elif line.startswith("use "):
            uses.append(line.split()[1])
            section = "use"
        elif section == "labels" and "label" in line.split()[0]:
            match = _LABEL.match(line)
            if not match:
                raise ValueError(f"{path}:{number}: unreadable label line {line!r}")
            layer = match.group(1)
            coords = [round(int(value) * scale_nm) for value in match.group(2, 3, 4, 5)]
            labels.append((match.group(6), layer, Rect(*coords)))
        elif line.startswith("rect ") and section not in (None, "checkpaint", "use", "properties"):
            match = _RECT.match(line)
            if not match:
                raise ValueError(f"{path}:{number}: unreadable rect line {line!r}")
            coords = [round(int(value) * scale_nm) for value in match.groups()]
            layers.setdefault(section, []).append(Rect(*coords))
    if section != "end":
        raise ValueError(f"{path}: truncated, no << end >>")
    return MagCell(Path(path).stem, layers, labels, uses)
