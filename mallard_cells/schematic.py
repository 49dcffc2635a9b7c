from __future__ import annotations

import os
import re
import shutil
import subprocess
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

from .drawing import Transistor
from .kit import DEVICES, xschem_symbol, xschemrc

SYMBOLS = Path(__file__).parent / "symbols"
XSCHEM_TIMEOUT_S = 300
HEADER = "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"

_PIN = re.compile(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\w+)")


def symbol_pins(path: Path) -> dict[str, tuple[float, float]]:
    """Centre of each pin box of an xschem symbol, by pin name, in symbol order."""
    pins = {}
    for line in Path(path).read_text().splitlines():
        match = _PIN.match(line)
        if match:
            x0, y0, x1, y1 = (float(value) for value in match.group(1, 2, 3, 4))
            pins[match.group(5)] = ((x0 + x1) / 2, (y0 + y1) / 2)
    if not pins:
        raise ValueError(f"{path}: no pins")
    return pins


def _number(value: float) -> str:
    return f"{value:g}"


def _microns(nm: int) -> str:
    return f"{nm / 1000:g}"


@dataclass
class Schematic:
    lines: list[str] = field(default_factory=list)
    labels: int = 0

    def pin(self, net: str, x: float, y: float, symbol: str = "iopin.sym") -> None:
        self.labels += 1
        self.lines.append(f"C {{{symbol}}} {_number(x)} {_number(y)} 0 0 {{name=p{self.labels} lab={net}}}")

    def place(self, symbol: str, x: float, y: float, attributes: dict[str, str],
              nets: dict[str, str], pins: dict[str, tuple[float, float]]) -> None:
        text = " ".join(f"{key}={value}" for key, value in attributes.items())
        self.lines.append(f"C {{{symbol}}} {_number(x)} {_number(y)} 0 0 {{{text}}}")
        for pin, (px, py) in pins.items():
            self.labels += 1
            flip = 1 if px < 0 else 0
            self.lines.append(f"C {{lab_pin.sym}} {_number(x + px)} {_number(y + py)} 0 {flip} "
                              f"{{name=l{self.labels} lab={nets[pin]}}}")

    def text(self, title: str) -> str:
        return HEADER + f"T {{{title}}} 0 -200 0 0 0.4 0.4 {{}}\n" + "\n".join(self.lines) + "\n"


def primitive_schematic(title: str, ports: list[str], transistors: list[Transistor]) -> str:
    """The kit devices of a primitive, each pin tied to its net by a label."""
    sheet = Schematic()
    for index, net in enumerate(ports):
        sheet.pin(net, -200, index * 40)
    for index, device in enumerate(transistors):
        kind = DEVICES["sky130_fd_pr__" + device.model]
        pins = symbol_pins(xschem_symbol(kind))
        nets = {"D": device.drain, "G": device.gate, "S": device.source, "B": device.body}
        attributes = {"name": device.name, "L": _microns(device.l_nm), "W": _microns(device.w_nm),
                      "nf": str(device.fingers), "mult": "1", "model": device.model, "spiceprefix": "X"}
        column, row = index % 8, index // 8
        sheet.place(f"sky130_fd_pr/{device.model}.sym", column * 200, row * 160, attributes, nets, pins)
    return sheet.text(title)


def testcell_schematic(title: str, ports: list[str], instances: list[tuple[str, dict, dict]]) -> str:
    """A test cell: its ports and one instance of each primitive symbol in it."""
    sheet = Schematic()
    for index, net in enumerate(ports):
        sheet.pin(net, -200, index * 40)
    for index, (symbol, attributes, nets) in enumerate(instances):
        path = SYMBOLS / f"{symbol}.sym"
        sheet.place(str(path), index * 300, 0, attributes, nets, symbol_pins(path))
    return sheet.text(title)


def netlist(schematic: Path, outdir: Path, lvs: bool = True, bench: bool = False,
            library: Path | None = None) -> Path:
    """Netlist a schematic with xschem in batch.

    A cell's top level becomes a subcircuit, in the LVS form unless lvs is false; the LVS form
    leaves out the junction areas, which a simulation needs. A bench stays a plain deck.
    library is one more folder of symbols, such as the cell that a bench instantiates.
    """
    outdir.mkdir(parents=True, exist_ok=True)
    home = Path(os.environ.get("HOME", "/tmp"))
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    target = outdir / f"{schematic.stem}.spice"
    target.unlink(missing_ok=True)
    log_path = outdir / f"{schematic.stem}.xschem.log"
    log_path.unlink(missing_ok=True)
    # without gzip the disk undo fails unreported, and xschem writes the top cell alone and exits 0
    if shutil.which("gzip") is None:
        raise RuntimeError("gzip is not on PATH; xschem keeps its undo through it while netlisting")
    environment = dict(os.environ)
    if library is not None:
        # the kit's xschemrc appends this variable to the symbol search path
        environment["XSCHEM_USER_LIBRARY_PATH"] = str(Path(library).resolve())

    # xschem 3.4.7 segfaults with undo in memory on an instance with a schematic= attribute, because
    # it copies that symbol from a table that has moved since the undo left it no spare slot. undo is
    # left on disk (its default), where the table keeps 50 slots, in a folder removed after the run.
    # A sheet of more than 50 symbols, counting each distinct schematic=, still segfaults there
    # (a listed miss in tests/test_schematic.py).
    subckt = 0 if bench else 1
    with tempfile.TemporaryDirectory(prefix="mallard_xschem_", ignore_cleanup_errors=True) as scratch:
        settings = (f"set lvs_netlist {int(lvs and not bench)}; set top_subckt {subckt}; "
                    f"set top_is_subckt {subckt}; set spiceprefix 1; set XSCHEM_TMP_DIR {{{scratch}}}")
        command = ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(xschemrc()), "--tcl", settings,
                   "--log", str(log_path), "-o", str(outdir.resolve()), str(schematic.resolve())]
        try:
            result = subprocess.run(command, capture_output=True, text=True, timeout=XSCHEM_TIMEOUT_S,
                                    env=environment)
        except FileNotFoundError:
            raise RuntimeError("xschem is not on PATH") from None
        except subprocess.TimeoutExpired:
            raise RuntimeError(f"xschem timed out after {XSCHEM_TIMEOUT_S} s on {schematic}") from None

    # xschem skips a damaged record, or the rest of the file after an open brace, and goes on
    log = result.stdout + result.stderr
    if log_path.exists():
        log += log_path.read_text()
    errors = [line for line in log.splitlines()
              if line.startswith(("Error", "SKIP RECORD")) or "Symbol not found" in line
              or "malformed" in line]
    if result.returncode != 0 or not target.exists() or errors:
        raise RuntimeError(f"xschem gave no netlist for {schematic} (exit {result.returncode}):\n{log[-2000:]}")
    text = target.read_text()
    if bench:
        complete = re.search(r"^\.end\s*$", text, re.M) and re.search(r"^\.control\b", text, re.M)
    else:
        complete = re.search(rf"^\.subckt {re.escape(schematic.stem)}\b", text, re.M)
    if not complete or "IS MISSING" in text:
        raise RuntimeError(f"xschem netlist of {schematic} is incomplete:\n{log[-2000:]}")
    return target
