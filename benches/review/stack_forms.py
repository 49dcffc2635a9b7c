"""Two forms of the series stacks M1, M4 and M14: the stacked array against kit cells in series.

The stacked array draws a stack on one diffusion strip with uncontacted inner diffusions. The
other form places one kit generator device of L/series for each series device, each with its
own contacted source and drain, joins them drain to source on metal 1, and puts a kit cell as
a dummy at each end, in the same guard ring. Both forms of each stack of cells/vref/sizing.json
are built in Magic, checked in its full DRC rules and by LVS, their junctions are read from the
drawn geometry, and the diode-connected stacks are simulated at ss and 85 C.

    python benches/review/stack_forms.py WORKDIR > benches/review/stack_forms.txt
"""
from __future__ import annotations

import json
import math
import re
import subprocess
import sys
from dataclasses import dataclass, replace
from pathlib import Path

from mallard_cells import rules
from mallard_cells.device import SOURCE_STRAP_BELOW, gencell_params, probe
from mallard_cells.drawing import Drawing, Gencell
from mallard_cells.geometry import Rect
from mallard_cells.junctions import DrawnTransistor, drawn_transistors
from mallard_cells.kit import DeviceType, pdk_root
from mallard_cells.magic import MagicScript, run_magic
from mallard_cells.ring import ringed
from mallard_cells.sizes import DeviceSize
from mallard_cells.stack import StackedArray
from mallard_cells.vref.sizing.circuit import ROLES, Sizing, body
from mallard_cells.vref.sizing.ngspice import GMIN, header, run

ROOT = Path(__file__).resolve().parents[2]
TABLE = ROOT / "cells" / "vref" / "sizing.json"
COMMAND = "python benches/review/stack_forms.py WORKDIR"
STACKS = ("M1", "M4", "M14")
PORTS = ["D", "G", "S", "B"]
CORNER = "ss"
TEMP = 85
# node voltages of the comparison, and of the sizing report's operating point at ss, 85 C, 3.3 V
BIASES = {"bias 1": {"vo": 1.0, "vp": 0.26, "vref": 0.13, "vss": 0.0},
          "bias 2": {"vo": 0.436, "vp": 0.334, "vref": 0.136, "vss": 0.0}}
BIAS_NOTES = {"bias 1": "the bias of the comparison",
              "bias 2": "the operating point of the sizing report at ss, 85 C, 3.3 V"}
# the kit cells of a stack sit at the diffusion spacing: diff/tap.3 thin, diff/tap.15a thick
DIFF_SPACE = {False: 270, True: 300}
# a leakage may move by this share at ten times lower gmin
GMIN_SHARE = 0.01
# internal units of a .mag with magscale 1 2 in sky130A, nm
INTERNAL_NM = 5


@dataclass(frozen=True)
class KitStack:
    """series kit cells of W x L/series, joined drain to source, and a dummy kit cell at each end."""

    device: DeviceType
    w_nm: int
    unit_nm: int
    series: int

    @staticmethod
    def of(size: DeviceSize) -> KitStack:
        stack = StackedArray.create(size.model, size.w, size.l, size.series, size.columns)
        if stack.columns != 1 or stack.rows != 1:
            raise SystemExit(f"{stack.name}: only a stack of one column in one row is compared")
        return KitStack(stack.device, stack.w_nm, stack.unit_nm, stack.series)

    @property
    def unit(self) -> DeviceSize:
        return DeviceSize(self.device.model, "device", self.w_nm / 1000, self.unit_nm / 1000)

    def _one(self, name: str, nets: dict[str, str], workdir: Path, dummy: bool = False) -> DrawnTransistor:
        found = drawn_transistors(self.unit, nets, workdir)
        if len(found) != 1:
            raise SystemExit(f"{self.unit}: the kit cell is drawn in {len(found)} rows")
        return replace(found[0], device=replace(found[0].device, name=name, dummy=dummy))

    def transistors(self, nets: dict[str, str], workdir: Path) -> list[DrawnTransistor]:
        """The series devices and the dummies, each with the junctions of its own kit cell."""
        chain = [nets["D"]] + [f"n{k}" for k in range(1, self.series)] + [nets["S"]]
        found = [self._one(f"M{k + 1}", {"D": chain[k], "G": nets["G"], "S": chain[k + 1], "B": nets["B"]},
                           workdir) for k in range(self.series)]
        # a dummy shares no diffusion with the stack, so every terminal of it goes to the body
        tied = {pin: nets["B"] for pin in PORTS}
        return found + [self._one(f"MD_{end}", tied, workdir, dummy=True) for end in ("d", "s")]

    def draw(self, workdir: Path) -> Drawing:
        shape = probe(self.device, self.w_nm, self.unit_nm, 1, workdir)
        pitch = shape.diffusion.width + DIFF_SPACE[self.device.thick_oxide]
        drawing = Drawing()
        cells = []
        for index in range(self.series + 2):
            x = index * pitch - shape.diffusion.x0
            drawing.gencells.append(Gencell(self.device.name, f"xunit_{index}",
                                            gencell_params(self.w_nm, self.unit_nm, 1), x, 0,
                                            shape.extent.moved(x, 0), shape.diffusion.moved(x, 0)))
            cells.append(([column.moved(x, 0) for column in shape.columns],
                          [pad.moved(x, 0) for pad in shape.gate_pads], shape.gates[0].moved(x, 0)))
        series = cells[1:-1]

        # source of each device to the drain of the next
        for (left, _, _), (right, _, _) in zip(series, series[1:]):
            drawing.paint("metal1", Rect(left[-1].x0, left[-1].y0, right[0].x1, left[-1].y1))

        # gate strap along the pads, body strap under the row where a kit device has its source strap
        first_pad, last_pad = series[0][1][0], series[-1][1][-1]
        gate = Rect(first_pad.x0, first_pad.y0, last_pad.x1, first_pad.y1)
        bottom = shape.diffusion.y0 - SOURCE_STRAP_BELOW
        strap = Rect(cells[0][0][0].x0, bottom, cells[-1][0][-1].x1, bottom + rules.BAR)
        drawing.paint("metal1", gate, strap)

        # a dummy's columns run down to the body strap, and a band joins them to its gate pad.
        # The band fills the whole height up to the pad, since the kit's metal around the pad
        # reaches below it; one sheet over the whole dummy would be wide metal (met1.3b).
        for columns, pads, channel in (cells[0], cells[-1]):
            drawing.paint("metal1", *(Rect(column.x0, strap.y0, column.x1, column.y1) for column in columns))
            drawing.paint("metal1", Rect(columns[0].x0, columns[0].y1, columns[-1].x1, pads[0].y1))
            drawing.markers.append(("dummy", (channel,)))

        # the ports are painted in this cell, since a label finds no metal inside a kit cell
        drain, source = series[0][0][0], series[-1][0][-1]
        drawing.paint("metal1", drain, source)
        drawing.pins = {"D": ("metal1", drain), "G": ("metal1", gate), "S": ("metal1", source),
                        "B": ("metal1", strap)}
        return drawing


def junctions(transistors: list[DrawnTransistor]) -> dict[str, tuple[float, float]]:
    """Diffusion area (um2) and perimeter (um) of a cell's devices on its ports D, S and B and on
    its inner nodes together. Only the kit form's dummies have diffusion on B.
    """
    found = {"inner": [0.0, 0.0], "D": [0.0, 0.0], "S": [0.0, 0.0], "B": [0.0, 0.0]}
    for item in transistors:
        for net, area, perimeter in ((item.drain, item.ad, item.pd), (item.source, item.as_, item.ps)):
            total = found.get(net, found["inner"])
            total[0] += area
            total[1] += perimeter
    return {key: (area, perimeter) for key, (area, perimeter) in found.items()}


@dataclass
class Form:
    """One form of one stack, drawn in its guard ring, with what was measured on it."""

    device: str
    form: str
    drawing: Drawing
    transistors: list[DrawnTransistor]
    box: tuple[float, float] = (0.0, 0.0)
    drc: int = -1
    lvs: bool = False
    leakage: dict[str, float] | None = None

    @property
    def cell(self) -> str:
        return f"{self.device.lower()}_{self.form}"

    @property
    def area(self) -> float:
        return self.box[0] * self.box[1]


def forms(name: str, size: DeviceSize, workdir: Path) -> tuple[Form, Form]:
    nets = {pin: pin for pin in PORTS}
    array = StackedArray.create(size.model, size.w, size.l, size.series, size.columns)
    drawn, _ = ringed(array.draw(), array.device)
    own = Form(name, "array", drawn, drawn_transistors(size, nets, workdir))
    kit = KitStack.of(size)
    drawn, _ = ringed(kit.draw(workdir), kit.device)
    return own, Form(name, "kit", drawn, kit.transistors(nets, workdir))


def same_as_table(form: Form, entry: dict) -> bool:
    """The stacked array's junctions against those the sizing table holds."""
    rows = {row["name"]: row for row in entry["junctions"]}
    if set(rows) != {item.name for item in form.transistors}:
        return False
    return all(math.isclose(drawn, rows[item.name][key], rel_tol=1e-6)
               for item in form.transistors
               for drawn, key in ((item.ad, "ad"), (item.as_, "as"), (item.pd, "pd"), (item.ps, "ps")))


def checked(form: Form, workdir: Path) -> None:
    """Write the cell in Magic, read back its box and its DRC count in the full rules, and run LVS."""
    script = MagicScript(form.cell)
    form.drawing.write(script, PORTS)
    magdir = workdir / "mag"
    run_magic(script.text(), magdir, form.cell)

    # extracted before the DRC check: after drc catchup, Magic 8.3.629 extracts no devices from
    # thick-oxide cells
    extdir = workdir / "ext" / form.cell
    extdir.mkdir(parents=True, exist_ok=True)
    log = run_magic("\n".join([
        f"load {form.cell}", "select top cell",
        f"extract path {extdir}", "extract all", "ext2spice lvs",
        f"ext2spice -p {extdir} -o {extdir / form.cell}.spice",
        "snap internal", 'puts "MALLARD_BOX [box values]"',
        "drc style drc(full)", "drc check", "drc catchup", "drc count total",
        'puts "MALLARD_DRC [drc list count total]"',
    ]), magdir, f"check_{form.cell}")
    box = re.search(r"^MALLARD_BOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)$", log, re.M)
    count = re.search(r"^MALLARD_DRC (\d+)$", log, re.M)
    if not box or not count:
        raise SystemExit(f"Magic gave no box or DRC count for {form.cell}:\n{log[-2000:]}")
    x0, y0, x1, y1 = (int(value) * INTERNAL_NM / 1000 for value in box.groups())
    form.box = (x1 - x0, y1 - y0)
    form.drc = int(count.group(1))
    form.lvs = matches(form, extdir)


def matches(form: Form, extdir: Path) -> bool:
    """netgen on the extracted cell against the devices that the leakage decks simulate."""
    schematic = extdir / f"{form.cell}_devices.spice"
    lines = [f".subckt {form.cell} {' '.join(PORTS)}", *(item.spice(form.form) for item in form.transistors),
             f".ends {form.cell}", ""]
    schematic.write_text("\n".join(lines))
    report = extdir / "lvs.out"
    setup = pdk_root() / "libs.tech" / "netgen" / "sky130A_setup.tcl"
    subprocess.run(["netgen", "-batch", "lvs", f"{extdir / form.cell}.spice {form.cell}",
                    f"{schematic} {form.cell}", str(setup), str(report)],
                   cwd=extdir, capture_output=True, text=True, timeout=600, check=True)
    text = report.read_text()
    return "Final result: Circuits match uniquely." in text and "Property errors" not in text


def leakage(form: Form, variant: str, volts: dict[str, float], rundir: Path, gmin: float) -> dict[str, float]:
    """Body current of the diode-connected stack, and drain less source current, in fA."""
    role = ROLES[form.device]
    nets = {"D": role.drain, "G": role.gate, "S": role.source, "B": body(variant, form.device)}
    lines = [header(f"junction leakage of {form.device} drawn as {form.form}", CORNER, TEMP, gmin).rstrip()]
    lines += [f"v{pin.lower()} {pin} 0 {volts[net]:g}" for pin, net in nets.items()]
    lines += [item.spice(form.form) for item in form.transistors]
    lines += [".control", "op", "let body_fa = 1e15 * i(vb)", "let drain_less_source_fa = -1e15 * (i(vd) + i(vs))",
              'echo "body_fa = $&body_fa"', 'echo "drain_less_source_fa = $&drain_less_source_fa"',
              ".endc", ".end"]
    return run("\n".join(lines), rundir, f"{form.cell}_{gmin:g}", expect=["body_fa", "drain_less_source_fa"])


def kept(array: Form, kit: Form) -> str | None:
    """The form that leaks less at bias 1, where it takes no more area; None where it does."""
    lower, higher = sorted((array, kit), key=lambda form: form.leakage["bias 1"])
    return lower.form if lower.area <= higher.area else None


NAMES = {"array": "stacked array", "kit": "kit cells"}


def measured(name: str, table: dict, sizing: Sizing, workdir: Path):
    """Both forms of one stack, checked and simulated, with whether the array's junctions are the
    table's, the leakage shifts at ten times lower gmin, and the largest gap of the B current to
    the drain less the source current."""
    array, kit = forms(name, sizing.devices[name], workdir / "probes")
    agrees = same_as_table(array, table["devices"][name])
    shifts, gap = [], 0.0
    for form in (array, kit):
        checked(form, workdir)
        form.leakage = {}
        for bias, volts in BIASES.items():
            rundir = workdir / "spice" / bias.replace(" ", "")
            found = leakage(form, sizing.variant, volts, rundir, GMIN)
            lower = leakage(form, sizing.variant, volts, rundir, GMIN / 10)
            shifts.append(abs(found["body_fa"] - lower["body_fa"]) / abs(lower["body_fa"]))
            gap = max(gap, abs(found["body_fa"] - found["drain_less_source_fa"]))
            form.leakage[bias] = found["body_fa"] / 1000
    return (array, kit), agrees, shifts, gap


def main(workdir: Path) -> None:
    table = json.loads(TABLE.read_text())
    sizing = Sizing.from_json(table)
    pairs, agrees, shifts, gap = [], {}, [], 0.0
    for name in STACKS:
        pair, agrees[name], more, largest = measured(name, table, sizing, workdir)
        pairs.append(pair)
        shifts += more
        gap = max(gap, largest)

    print(f"written by {COMMAND}")
    print(f"stacks {', '.join(STACKS)} of cells/vref/sizing.json (variant {sizing.variant}), each form in the "
          f"guard ring of mallard_cells.ring.ringed")
    print("array: the stacked array (mallard_cells/stack.py), one diffusion strip, a dummy at each end "
          "bridged to that end")
    print("kit: one kit cell (magic::gencell, nf = 1) for each series device, joined drain to source on "
          "metal 1, a kit cell as a dummy at each end with every terminal on B")
    for bias, volts in BIASES.items():
        print(f"{bias}: " + ", ".join(f"{net} {value:g} V" for net, value in volts.items() if net != "vss")
              + f", {BIAS_NOTES[bias]}")
    print(f"leakage: current out of B of the diode-connected stack, ngspice op at {CORNER} and {TEMP} C, "
          f"gmin {GMIN:g}, each device with its AD, AS, PD and PS as drawn")
    print("junctions: diffusion on the drain end D, the source end S, the three inner nodes together, "
          "and on B")
    print()
    print(f"{'':<14}{'inner nodes':<18}{'drain end':<18}{'source end':<18}{'on B':<18}{'leakage (pA)':<18}"
          f"{'ringed box':<19}{'area':<9}DRC")
    print(f"{'device':<7}{'form':<7}" + f"{'um2 / um':<18}" * 4 + "".join(f"{bias:<9}" for bias in BIASES)
          + f"{'um':<19}{'um2':<9}{'errors':<8}LVS")
    for pair in pairs:
        for form in pair:
            figures = junctions(form.transistors)
            cells = "".join(f"{f'{area:.3f} / {perimeter:.2f}':<18}"
                            for area, perimeter in (figures[key] for key in ("inner", "D", "S", "B")))
            currents = "".join(f"{form.leakage[bias]:<9.3f}" for bias in BIASES)
            box = f"{form.box[0]:.3f} x {form.box[1]:.3f}"
            print(f"{form.device:<7}{form.form:<7}{cells}{currents}{box:<19}{form.area:<9.2f}{form.drc:<8}"
                  f"{'match' if form.lvs else 'differ'}")
    print()
    print("DRC: every cell above checked in Magic with drc style drc(full), drc check, drc count total")
    print("LVS: netgen on Magic's extraction against the devices of the leakage deck")
    print("stacked array junctions as in cells/vref/sizing.json: "
          + ", ".join(f"{name} {'yes' if agrees[name] else 'no'}" for name in STACKS))
    print(f"largest leakage shift at gmin {GMIN / 10:g}: {100 * max(shifts):.3f} %; "
          f"largest gap of B current to drain less source current: {gap:.3f} fA")
    print()
    for array, kit in pairs:
        choice = kept(array, kit)
        ratio = kit.leakage["bias 1"] / array.leakage["bias 1"]
        verdict = f"keep the {NAMES[choice]}" if choice else "neither form leads in both leakage and area"
        print(f"{array.device}: the kit cells leak {ratio:.2f} times as much at bias 1 in "
              f"{kit.area / array.area:.3f} times the area; {verdict}")
    choices = {kept(array, kit) for array, kit in pairs}
    if len(choices) == 1 and None not in choices:
        print(f"kept: the {NAMES[choices.pop()]} for {', '.join(STACKS)}")
    else:
        print("kept: no single form, see the lines above")

    failures = [form.cell for pair in pairs for form in pair if form.drc or not form.lvs]
    if failures or not all(agrees.values()) or max(shifts) > GMIN_SHARE:
        raise SystemExit(f"checks failed: {', '.join(failures) or 'see above'}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit(__doc__)
    main(Path(sys.argv[1]).resolve())
