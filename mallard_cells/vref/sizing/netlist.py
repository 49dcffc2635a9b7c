from __future__ import annotations

import re
from dataclasses import dataclass, replace
from pathlib import Path

from .circuit import ROLES, STAGE_TWO_ISOLATED, STAGE_TWO_POCKET_NET, Sizing, body, pockets

SUBCKT = "vref_core"
PORTS = ("vdd", "vss", "vo", "vp", "vx", "vref")
WELL_DIODE = "sky130_fd_pr__model__parasitic__diode_pw2dn"
DEEP_WELL_DIODE = "sky130_fd_pr__model__parasitic__diode_ps2dn"
MIM = "sky130_fd_pr__cap_mim_m3_1"
# the nets whose junction leakage the temperature compensation does not cancel
LEAKING_INTO = frozenset({"vp", "vref"})
# the sets of junctions that the robust objective scales each on its own
LEAK_SETS = ("vp", "vref", "m4_inner")
# the local nets of M4's stack, as Layout names them
M4_INNER_PREFIX = "m4_"
# the diode card inside each kit subcircuit, and the series resistance put in its place
DIODE_CARDS = {WELL_DIODE: "diodeint", DEEP_WELL_DIODE: "sky130_fd_pr__model__parasitic__diode_ps2dn_diode"}
DIODE_SERIES_RESISTANCE = 1e6


class NetlistError(ValueError):
    """A generated netlist breaks a rule of the reference."""


@dataclass(frozen=True)
class WellDiode:
    name: str
    model: str
    anode: str
    cathode: str
    area: float
    perimeter: float

    def spice(self) -> str:
        return f"x{self.name} {self.anode} {self.cathode} {self.model} area={self.area:.6g} perim={self.perimeter:.6g}"


def probe_folder(workdir: Path, size) -> Path:
    """One folder for each kit-generator geometry, so that probes can run side by side."""
    return Path(workdir) / f"{size.form}_{size.model}_w{size.w:g}_l{size.l:g}_nf{size.fingers}"


class Layout:
    """What the layout generator draws for a sizing: transistors with their junctions, and pockets."""

    def __init__(self, sizing: Sizing, workdir: Path):
        from ... import junctions, pocket

        self.sizing = sizing
        self.transistors = {}
        self.extents = {}
        for name, size in sorted(sizing.devices.items()):
            role = ROLES[name]
            nets = {"D": role.drain, "G": role.gate, "S": role.source, "B": body(sizing.variant, name)}
            # a stack's inner nets are local to it, so each gets its device's name
            folder = probe_folder(workdir, size)
            self.transistors[name] = [
                replace(item, device=replace(item.device, drain=self._local(name, item.drain),
                                             source=self._local(name, item.source)))
                for item in junctions.drawn_transistors(size, nets, folder)]
            self.extents[name] = junctions.ringed_extent(size, folder)
        self.pockets = {}
        for item in pockets(sizing.variant, sizing.pocket_net):
            contents = [self.extents[device] for device in item.devices]
            thick = any(ROLES[device].model.endswith("g5v0d10v5") for device in item.devices)
            self.pockets[item.name] = (item, pocket.Pocket.around(contents, thick))

    @staticmethod
    def _local(device: str, net: str) -> str:
        return net if net in PORTS else f"{device.lower()}_{net}"

    def diodes(self) -> list[WellDiode]:
        found = []
        for name, (item, geometry) in self.pockets.items():
            wells = item.wells()
            for (device, well_net), (area, perimeter) in zip(wells.items(), geometry.well_junctions()):
                # a p-well on the net of its own deep n-well has no junction voltage
                if well_net != item.net:
                    found.append(WellDiode(f"dpw_{device.lower()}", WELL_DIODE, well_net, item.net, area, perimeter))
            area, perimeter = geometry.substrate_junction()
            found.append(WellDiode(f"ddnw_{name.removeprefix('dnw_')}", DEEP_WELL_DIODE, "vss", item.net,
                                   area, perimeter))
        return found


def capacitor_lines(sizing: Sizing) -> list[str]:
    lines = []
    plates = {"CO": "vo", "CR": "vref"}
    for name, cap in sorted(sizing.capacitors.items()):
        for index in range(cap.count):
            lines.append(f"x{name.lower()}_{index} {plates[name]} vss {MIM} w={cap.w:g} l={cap.l:g}")
    return lines


def leak_set(first: str, second: str) -> str | None:
    """The set of the robust objective that a junction between two nets belongs to: the output
    net that it leaks into, or M4's inner stack nets where they leak to the substrate (variant D).
    None for a junction that the objective does not scale."""
    if first == second:
        return None
    nets = {first, second}
    if "vp" in nets:
        return "vp"
    if "vref" in nets:
        return "vref"
    if "vss" in nets and any(net.startswith(M4_INNER_PREFIX) for net in nets):
        return "m4_inner"
    return None


def leaks_into_output(first: str, second: str) -> bool:
    """A junction between two nets that carries leakage into VP or VREF."""
    return leak_set(first, second) in LEAKING_INTO


def junction_scales(leakage) -> dict[str, float]:
    """The scale of each set: one number for every set, or a mapping of some sets (the rest at 1)."""
    if isinstance(leakage, dict):
        unknown = set(leakage) - set(LEAK_SETS)
        if unknown:
            raise ValueError(f"no junction set {', '.join(sorted(unknown))}; the sets are {', '.join(LEAK_SETS)}")
        found = {name: leakage.get(name, 1.0) for name in LEAK_SETS}
    else:
        found = {name: leakage for name in LEAK_SETS}
    for name, value in found.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise ValueError(f"leakage scale {value!r} of {name} must be above zero; the kit leaks more at zero area")
    return found


def scaled(transistor, leakage):
    """A drawn transistor with each junction scaled by the factor of its set."""
    scales = junction_scales(leakage)
    drain = scales.get(leak_set(transistor.drain, transistor.body), 1.0)
    source = scales.get(leak_set(transistor.source, transistor.body), 1.0)
    if drain == 1.0 and source == 1.0:
        return transistor
    return replace(transistor, ad=transistor.ad * drain, pd=transistor.pd * drain,
                   as_=transistor.as_ * source, ps=transistor.ps * source)


def describe_scales(leakage) -> str:
    """'vp 0.8, vref 1.2, m4_inner 1' for a netlist header; '' where every set is drawn."""
    scales = junction_scales(leakage)
    if all(value == 1.0 for value in scales.values()):
        return ""
    return ", ".join(f"{name} {value:g}" for name, value in scales.items())


def reference_netlist(sizing: Sizing, workdir: Path, layout: Layout | None = None,
                      leakage=1.0) -> str:
    """The whole reference as one subcircuit, with drawn junctions, pocket diodes and MIM capacitors.

    leakage scales the area and perimeter of the junctions of each set of leak_set(): one number
    for every set, or a mapping such as {"vp": 0.8, "vref": 1.2}. The set of VP and of VREF holds
    the diffusions on that net, the drains and dummies inside its p-well and its p-well diode; the
    set m4_inner holds M4's inner stack diffusions where M4 sits in the substrate.
    """
    described = describe_scales(leakage)
    layout = layout or Layout(sizing, workdir)
    lines = [f"* reference core, variant {sizing.variant}, stage-one pockets on {sizing.pocket_net}, "
             f"generated by mallard_cells.vref.sizing"
             + (f", junctions scaled by set: {described}" if described else ""),
             f".subckt {SUBCKT} {' '.join(PORTS)}"]
    scales = junction_scales(leakage)
    for name in ROLES:
        for transistor in layout.transistors[name]:
            lines.append(scaled(transistor, leakage).spice(name.lower()))
    for diode in layout.diodes():
        factor = scales.get(leak_set(diode.anode, diode.cathode), 1.0)
        if factor != 1.0:
            diode = replace(diode, area=diode.area * factor, perimeter=diode.perimeter * factor)
        lines.append(diode.spice())
    lines += capacitor_lines(sizing)
    lines.append(f".ends {SUBCKT}")
    text = "\n".join(lines) + "\n"
    check_pockets(text, sizing)
    return text


_INSTANCE = re.compile(r"^x(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__\S+)\s+(.*)$")


def well_diodes_of(text: str) -> list[tuple[str, str, str, str]]:
    """(name, model, anode, cathode) of every well diode in a netlist."""
    found = []
    for line in text.splitlines():
        match = _INSTANCE.match(line.strip())
        if match and match.group(4) in (WELL_DIODE, DEEP_WELL_DIODE):
            name, anode, cathode, model, _ = match.groups()
            found.append((name, model, anode, cathode))
    return found


def check_pockets(text: str, sizing: Sizing) -> None:
    """Every deep n-well of the variant on its named net, stage two's on VO and never on VDD."""
    diodes = well_diodes_of(text)
    expected = pockets(sizing.variant, sizing.pocket_net)
    if not expected:
        if diodes:
            raise NetlistError(f"variant {sizing.variant} has no deep n-well, but the netlist has "
                               f"{', '.join(name for name, *_ in diodes)}")
        return
    stage_two_wells = {ROLES[device].source for device in STAGE_TWO_ISOLATED}
    for name, model, anode, cathode in diodes:
        if cathode not in PORTS or anode not in PORTS:
            raise NetlistError(f"well diode {name} is on an unnamed net ({anode}, {cathode})")
        if model == WELL_DIODE and anode in stage_two_wells and cathode != STAGE_TWO_POCKET_NET:
            raise NetlistError(f"well diode {name} puts the p-well on {anode} over a deep n-well on "
                               f"{cathode}; the stage-two pocket must sit on {STAGE_TWO_POCKET_NET}")
        if model == DEEP_WELL_DIODE and anode != "vss":
            raise NetlistError(f"deep n-well diode {name} has its anode on {anode}, not the substrate")
    cathodes = {cathode for _, model, _, cathode in diodes if model == DEEP_WELL_DIODE}
    wanted = {item.net for item in expected}
    if cathodes != wanted:
        raise NetlistError(f"deep n-wells sit on {sorted(cathodes)}, the variant needs {sorted(wanted)}")
    for item in expected:
        for device, well_net in item.wells().items():
            if well_net == item.net:
                continue
            if not any(model == WELL_DIODE and anode == well_net and cathode == item.net
                       for _, model, anode, cathode in diodes):
                raise NetlistError(f"no p-well diode from {well_net} ({device}) to {item.net}")
    listed = {(well_net, item.net) for item in expected for well_net in item.wells().values()}
    for name, model, anode, cathode in diodes:
        if model == WELL_DIODE and (anode, cathode) not in listed:
            raise NetlistError(f"well diode {name} from {anode} to {cathode} is in no pocket of variant "
                               f"{sizing.variant}")


def diode_repairs(text: str, instance: str) -> list[str]:
    """altermod lines that give each well diode of a core a series resistance ngspice can resolve.

    The kit's cards carry rs = 9e-10 per unit area, so a diode of a few hundred um2 has a
    picoohm in series. ngspice then loses the junction current at the anode: KCL fails by the
    whole leakage, and a stage-one pocket on VDD pulls VO to 0 V. 1e6 per unit area is a
    kiloohm or so, which drops microvolts at the currents here.
    """
    return [f"altermod {instance}.x{name}:{DIODE_CARDS[model]} rs = {DIODE_SERIES_RESISTANCE:g}"
            for name, model, _, _ in well_diodes_of(text)]
