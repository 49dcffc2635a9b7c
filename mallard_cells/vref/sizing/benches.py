from __future__ import annotations

import math
import re
from pathlib import Path

import numpy as np

from .netlist import SUBCKT, diode_repairs
from .ngspice import SpiceError, header, parse_number, read_table, run

FREQUENCY = 10e3
PSRR_BUDGET_DB = -46.0
# the direct path from VDD to VREF gets half of the budget, as a capacitor c2 of this share of C(VREF),
# and the path through VO the other half
C2_SHARE = 10 ** (PSRR_BUDGET_DB / 20) / 2
PATH_BUDGET_DB = 20 * math.log10(C2_SHARE)
RAMP = 100e-6
SETTLE_BAND = 0.01
STARTUP_STOP = 5.0


def _instance(text: str, cell: str) -> str:
    return text.replace(f".subckt {SUBCKT} ", f".subckt {cell} ").replace(f".ends {SUBCKT}", f".ends {cell}")


def node_capacitance(cores: list[tuple[str, str]], corner: str, rundir: Path, temp: float = 27,
                     mim: str | None = None) -> dict:
    """Capacitance to AC ground of VO, VP and VREF at 3.3 V and 10 kHz, from the impedance at each node."""
    lines = [header("node capacitance at 10 kHz", corner, temp, mim=mim).rstrip()]
    saves, repairs = [], []
    for index, (name, text) in enumerate(cores):
        lines += [_instance(text, f"core{index}")]
        for node in ("vo", "vp", "vref"):
            tag = f"{node}{index}"
            lines += [f"vdd_{tag} vdd_{tag} 0 3.3",
                      f"x_{tag} vdd_{tag} 0 vo_{tag} vp_{tag} vx_{tag} vref_{tag} core{index}",
                      f"i_{tag} 0 {node}_{tag} dc 0 ac 1"]
            saves.append(f"v({node}_{tag})")
            repairs += diode_repairs(text, f"x_{tag}")
    lines += [".control", "set wr_vecnames", "set wr_singlescale", *repairs,
              f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}", "let omega = 2 * pi * frequency"]
    lines += [f"let c_{index} = 1 / (omega * mag({save}))" for index, save in enumerate(saves)]
    lines += ["wrdata capacitance.txt " + " ".join(f"real(c_{index})" for index in range(len(saves))),
              ".endc", ".end"]
    run("\n".join(lines), rundir, "capacitance")
    table = read_table(rundir / "capacitance.txt")
    values = [column[0] for name, column in table.items() if name.startswith("real(")]
    if len(values) != len(saves):
        raise ValueError(f"capacitance run wrote {len(values)} values for {len(saves)} nodes")
    found, position = {}, 0
    for name, _ in cores:
        found[name] = {}
        for node in ("vo", "vp", "vref"):
            found[name][node] = values[position]
            position += 1
    return found


def supply_rejection(cores: list[tuple[str, str, float]], corner: str, rundir: Path, temp: float = 27,
                     mim: str | None = None) -> dict:
    """VREF/VDD from 1 Hz to 10 kHz at 3.3 V, and VO/VDD and VREF/VO at 10 kHz, for cores given with c2."""
    lines = [header("supply rejection", corner, temp, mim=mim).rstrip()]
    saves, repairs = [], []
    for index, (name, text, c2) in enumerate(cores):
        lines += [_instance(text, f"core{index}"),
                  f"vdd{index} vdd{index} 0 dc 3.3 ac 1",
                  f"x{index} vdd{index} 0 vo{index} vp{index} vx{index} vref{index} core{index}"]
        if c2 > 0:
            lines.append(f"cc2_{index} vdd{index} vref{index} {c2:.6g}")
        saves += [f"vdb(vref{index})", f"vdb(vo{index})"]
        repairs += diode_repairs(text, f"x{index}")
    lines += [".control", "set wr_vecnames", "set wr_singlescale", *repairs,
              f"ac dec 10 1 {FREQUENCY:g}", "wrdata rejection.txt " + " ".join(saves), ".endc", ".end"]
    run("\n".join(lines), rundir, "rejection")
    table = read_table(rundir / "rejection.txt", saves)
    frequency = np.array(table["frequency"])
    if abs(frequency[-1] - FREQUENCY) > 1e-6 * FREQUENCY:
        raise ValueError(f"the rejection sweep ends at {frequency[-1]:g} Hz")
    found = {}
    for index, (name, _, _) in enumerate(cores):
        vref = np.array(table[f"vdb(vref{index})"])
        vo = np.array(table[f"vdb(vo{index})"])
        found[name] = {"psrr_worst_db": float(vref.max()), "vref_vdd_10k_db": float(vref[-1]),
                       "vo_vdd_10k_db": float(vo[-1]), "vref_vo_10k_db": float(vref[-1] - vo[-1])}
    return found


def mismatch(text: str, samples: int, seed: int, rundir: Path, temp: float = 27) -> np.ndarray:
    """VREF at 3.3 V of fixed-seed mismatch samples at tt."""
    lines = [header("mismatch of VREF", "tt", temp, mismatch=True).rstrip(), _instance(text, "core"),
             "vdd vdd 0 3.3", "x1 vdd 0 vo vp vx vref core",
             ".control", f"setseed {seed}",
             f"repeat {samples}", "reset", *diode_repairs(text, "x1"), "op", 'echo "mc_sample $&v(vref)"',
             "end", ".endc", ".end"]
    run("\n".join(lines), rundir, "mismatch")
    values = [parse_number(match.group(1)) for match in
              re.finditer(r"^mc_sample (\S+)\s*$", (rundir / "mismatch.out").read_text(), re.M)]
    if len(values) != samples:
        raise SpiceError(f"mismatch run gave {len(values)} samples, expected {samples}")
    return np.array(values)


def startup(text: str, corner: str, temp: float, rundir: Path, mim: str | None = None) -> dict:
    """Settle time of VREF to 1 % after a 100 us ramp of VDD from 0 to 3.3 V."""
    lines = [header("start-up", corner, temp, mim=mim).rstrip(), _instance(text, "core"),
             f"vdd vdd 0 pwl(0 0 {RAMP:g} 3.3)", "x1 vdd 0 vo vp vx vref core",
             "vsettled settled 0 3.3", "x2 settled 0 vo2 vp2 vx2 vref2 core",
             ".control", *diode_repairs(text, "x1"), *diode_repairs(text, "x2"), "op",
             "let final = v(vref2)", "echo \"final_v = $&final\"",
             f"tran {RAMP / 10:g} {STARTUP_STOP:g} 0 {STARTUP_STOP / 2000:g} uic",
             "set wr_vecnames", "set wr_singlescale", "wrdata startup.txt v(vref) v(vo) v(vp)", ".endc", ".end"]
    printed = run("\n".join(lines), rundir, "startup", expect=["final_v"])
    table = read_table(rundir / "startup.txt", ["v(vref)"])
    time = np.array(table["time"])
    vref = np.array(table["v(vref)"])
    final = printed["final_v"]
    outside = np.nonzero(abs(vref - final) > SETTLE_BAND * abs(final))[0]
    if len(outside) and outside[-1] == len(time) - 1:
        return {"final_mv": 1e3 * final, "settle_ms": math.inf, "settled": False}
    last = time[outside[-1] + 1] if len(outside) else time[0]
    return {"final_mv": 1e3 * final, "settle_ms": 1e3 * max(0.0, last - RAMP), "settled": True}


def operating_point(text: str, gmin: float, rundir: Path, corner: str = "tt", temp: float = 27) -> dict:
    """VREF and supply current at 3.3 V, for the gmin rerun."""
    lines = [header("operating point", corner, temp, gmin=gmin).rstrip(), _instance(text, "core"),
             "vdd vdd 0 3.3", "x1 vdd 0 vo vp vx vref core",
             ".control", *diode_repairs(text, "x1"), "op", "let idd = -i(vdd)",
             "echo \"vref_v = $&v(vref)\"", "echo \"idd_a = $&idd\"", ".endc", ".end"]
    return run("\n".join(lines), rundir, f"op_{gmin:g}", expect=["vref_v", "idd_a"])


def pocket_coupling(text: str, volts: dict[str, float], corner: str, rundir: Path, temp: float = 27) -> dict:
    """Capacitance that the well diodes with a terminal on VDD put onto each other net, at the given bias."""
    from .netlist import well_diodes_of

    diodes = [line for line in text.splitlines() if line.startswith("x") and
              any(line.split()[0] == f"x{name}" for name, *_ in well_diodes_of(text))]
    coupled = sorted({net for line in diodes for net in line.split()[1:3]} - {"vdd", "vss"})
    if not diodes or not coupled:
        return {}
    lines = [header("pocket coupling", corner, temp).rstrip(), "vdd vdd 0 dc 3.3 ac 1", "vvss vss 0 0"]
    lines += [f"v{net} {net} 0 {volts[net]:.6g}" for net in coupled]
    lines += diodes
    repairs = [line.replace(" x1.", " ") for line in diode_repairs(text, "x1")]
    lines += [".control", *repairs, f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}"]
    lines += [f'let c_{net} = abs(imag(i(v{net}))) / (2 * pi * {FREQUENCY:g})' for net in coupled]
    lines += [f'echo "c_{net} = $&c_{net}"' for net in coupled] + [".endc", ".end"]
    printed = run("\n".join(lines), rundir, "coupling", expect=[f"c_{net}" for net in coupled])
    return {net: printed[f"c_{net}"] for net in coupled}
