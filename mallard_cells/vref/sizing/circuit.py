from __future__ import annotations

import json
from dataclasses import asdict, dataclass, field
from pathlib import Path

from ...sizes import DeviceSize

NETS = ("vdd", "vss", "vo", "vp", "vx", "vref")
THIN = "nfet_01v8"
THICK = "nfet_g5v0d10v5"


@dataclass(frozen=True)
class Role:
    name: str
    model: str
    drain: str
    gate: str
    source: str


ROLES = {role.name: role for role in (
    Role("M15", THICK, "vdd", "vo", "vo"),
    Role("M14", THICK, "vo", "vo", "vss"),
    Role("M12", THICK, "vdd", "vo", "vx"),
    Role("M11", THICK, "vx", "vx", "vss"),
    Role("M13", THICK, "vo", "vx", "vss"),
    Role("M2", THIN, "vo", "vp", "vp"),
    Role("M1", THIN, "vp", "vp", "vss"),
    Role("M4", THIN, "vo", "vp", "vref"),
    Role("M3", THICK, "vref", "vref", "vss"),
)}

# devices moved into isolated p-wells, each body tied to its own source
ISOLATED = {"A": (), "B": ("M15", "M12"), "C": ("M15", "M12", "M2", "M4"), "D": ("M15", "M12", "M2")}
# the stage-one pockets sit on VDD or on the source of their device; stage two's on VO
POCKET_NETS = ("vdd", "source")
STAGE_TWO_POCKET_NET = "vo"
# the devices of stage two that a variant isolates; in D, M4 stays in the substrate with its body at VSS
STAGE_TWO_ISOLATED = ("M2", "M4")


@dataclass(frozen=True)
class Pocket:
    """A deep n-well on one net, holding one isolated p-well for each device in it."""

    name: str
    net: str
    devices: tuple[str, ...]

    def wells(self) -> dict[str, str]:
        return {device: ROLES[device].source for device in self.devices}


def body(variant: str, device: str) -> str:
    return ROLES[device].source if device in ISOLATED[variant] else "vss"


def pockets(variant: str, pocket_net: str) -> list[Pocket]:
    """Every deep n-well of a variant with the net that it sits on."""
    if variant not in ISOLATED:
        raise ValueError(f"variant {variant!r} is not one of {', '.join(ISOLATED)}")
    if variant == "A":
        return []
    if pocket_net not in POCKET_NETS:
        raise ValueError(f"pocket net {pocket_net!r} is not one of {', '.join(POCKET_NETS)}")
    found = [Pocket(f"dnw_{device.lower()}", "vdd" if pocket_net == "vdd" else ROLES[device].source, (device,))
             for device in ("M15", "M12")]
    stage_two = stage_two_pocket(variant)
    if stage_two:
        found.append(Pocket("dnw_stage2", STAGE_TWO_POCKET_NET, stage_two))
    return found


def stage_two_pocket(variant: str) -> tuple[str, ...]:
    """The devices in the stage-two pocket on VO: M2 and M4 in C, M2 alone in D, none in A and B."""
    if variant not in ISOLATED:
        raise ValueError(f"variant {variant!r} is not one of {', '.join(ISOLATED)}")
    return tuple(device for device in STAGE_TWO_ISOLATED if device in ISOLATED[variant])


@dataclass(frozen=True)
class Capacitor:
    """cap_mim_m3_1 units of w x l um, repeated count times."""

    w: float
    l: float
    count: int


@dataclass(frozen=True)
class Sizing:
    variant: str
    pocket_net: str
    devices: dict[str, DeviceSize]
    capacitors: dict[str, Capacitor] = field(default_factory=dict)

    def __post_init__(self):
        if set(self.devices) != set(ROLES):
            raise ValueError(f"sizing needs exactly {', '.join(sorted(ROLES))}")
        for name, size in self.devices.items():
            if size.model != ROLES[name].model:
                raise ValueError(f"{name} must be {ROLES[name].model}, not {size.model}")
        if set(self.capacitors) - {"CO", "CR"}:
            raise ValueError("the only capacitors are CO and CR")
        pockets(self.variant, self.pocket_net)

    def with_device(self, name: str, **changes) -> Sizing:
        devices = dict(self.devices)
        devices[name] = DeviceSize(**{**asdict(devices[name]), **changes})
        return Sizing(self.variant, self.pocket_net, devices, self.capacitors)

    def to_json(self) -> dict:
        return {"variant": self.variant, "pocket_net": self.pocket_net,
                "devices": {name: asdict(size) for name, size in sorted(self.devices.items())},
                "capacitors": {name: asdict(cap) for name, cap in sorted(self.capacitors.items())}}

    @staticmethod
    def from_json(data: dict) -> Sizing:
        """Sizes from a sizing table; the junctions and figures that it also holds are left out."""
        def pick(kind, entry):
            return kind(**{key: entry[key] for key in kind.__dataclass_fields__ if key in entry})
        return Sizing(data["variant"], data["pocket_net"],
                      {name: pick(DeviceSize, size) for name, size in data["devices"].items()},
                      {name: pick(Capacitor, cap) for name, cap in data.get("capacitors", {}).items()})

    @staticmethod
    def load(path: Path) -> Sizing:
        return Sizing.from_json(json.loads(Path(path).read_text()))
