from __future__ import annotations

import math
import os
from dataclasses import dataclass
from pathlib import Path

from .geometry import GRID_NM, on_grid

KIT = "sky130"
VARIANT = "sky130A"


class ParameterError(ValueError):
    """A primitive refused a parameter before any tool ran."""


@dataclass(frozen=True)
class DeviceType:
    name: str
    polarity: str
    thick_oxide: bool
    w_min_nm: int
    l_min_nm: int
    diff: str
    diff_contact: str
    tap: str
    tap_contact: str
    # gate edge to poly contact centre, as the kit generator draws it
    gate_to_poly_contact_nm: int
    # the kit generator alternates gate contacts on multi-finger devices below this length
    l_min_fingers_nm: int = 0
    # how far the kit generator's cell reaches past the diffusion at the sides, above and below
    generator_margins_nm: tuple[int, int, int] = (0, 440, 130)
    w_max_nm: int = 100_000
    l_max_nm: int = 100_000

    @property
    def model(self) -> str:
        return self.name.removeprefix("sky130_fd_pr__")

    @property
    def in_nwell(self) -> bool:
        return self.polarity == "p"


DEVICES = {
    device.name: device
    for device in (
        DeviceType("sky130_fd_pr__nfet_01v8", "n", False, 420, 150, "ndiff", "ndiffc",
                   "psubdiff", "psubdiffcont", 275, l_min_fingers_nm=260),
        DeviceType("sky130_fd_pr__nfet_g5v0d10v5", "n", True, 420, 500, "mvndiff", "mvndiffc",
                   "mvpsubdiff", "mvpsubdiffcont", 275),
        DeviceType("sky130_fd_pr__pfet_g5v0d10v5", "p", True, 420, 500, "mvpdiff", "mvpdiffc",
                   "mvnsubdiff", "mvnsubdiffcont", 320, generator_margins_nm=(180, 500, 310)),
    )
}


def check_kit(kit: str) -> None:
    if kit != KIT:
        raise ParameterError(f"kit {kit!r} is not supported; mallard-cells draws for {KIT!r} only")


def device_type(name: str) -> DeviceType:
    if not isinstance(name, str):
        raise ParameterError(f"device must be a name, not {name!r}")
    full = name if name.startswith("sky130_fd_pr__") else "sky130_fd_pr__" + name
    if full not in DEVICES:
        known = ", ".join(sorted(device.model for device in DEVICES.values()))
        raise ParameterError(f"unknown device {name!r}; the primitives draw {known}")
    return DEVICES[full]


def length_nm(name: str, value) -> int:
    """A length given in microns, as integer nanometres on the 5 nm grid."""
    if isinstance(value, bool):
        raise ParameterError(f"{name} = {value!r} is not a length in microns")
    try:
        microns = float(value)
    except (TypeError, ValueError):
        raise ParameterError(f"{name} = {value!r} is not a length in microns") from None
    if not math.isfinite(microns) or microns <= 0:
        raise ParameterError(f"{name} = {value!r} must be a positive length in microns")
    nm = microns * 1000.0
    if abs(nm - round(nm)) > 1e-6 or not on_grid(int(round(nm))):
        raise ParameterError(f"{name} = {value} um is off the {GRID_NM} nm grid")
    return int(round(nm))


def count(name: str, value) -> int:
    if isinstance(value, bool):
        raise ParameterError(f"{name} = {value!r} is not a whole number")
    if isinstance(value, float):
        if not value.is_integer():
            raise ParameterError(f"{name} = {value!r} is not a whole number")
        value = int(value)
    try:
        number = int(value)
    except (TypeError, ValueError):
        raise ParameterError(f"{name} = {value!r} is not a whole number") from None
    if number < 1:
        raise ParameterError(f"{name} = {number} must be 1 or more")
    return number


def check_gate(device: DeviceType, w_nm: int, l_nm: int, what: str = "") -> None:
    """One gate of the device: a finger of a device or one device of a stack."""
    label = f" ({what})" if what else ""
    if w_nm < device.w_min_nm:
        raise ParameterError(
            f"{device.model}: W{label} = {w_nm / 1000:g} um is under the minimum {device.w_min_nm / 1000:g} um")
    if l_nm < device.l_min_nm:
        raise ParameterError(
            f"{device.model}: L{label} = {l_nm / 1000:g} um is under the minimum {device.l_min_nm / 1000:g} um")
    if w_nm > device.w_max_nm:
        raise ParameterError(
            f"{device.model}: W{label} = {w_nm / 1000:g} um is over the largest model bin, {device.w_max_nm / 1000:g} um")
    if l_nm > device.l_max_nm:
        raise ParameterError(
            f"{device.model}: L{label} = {l_nm / 1000:g} um is over the largest model bin, {device.l_max_nm / 1000:g} um")


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    path = Path(root) / VARIANT
    if not path.is_dir():
        raise RuntimeError(f"{path} does not exist")
    return path


def magicrc() -> Path:
    return pdk_root() / "libs.tech" / "magic" / f"{VARIANT}.magicrc"


def xschemrc() -> Path:
    return pdk_root() / "libs.tech" / "xschem" / "xschemrc"


def xschem_symbol(device: DeviceType) -> Path:
    return pdk_root() / "libs.tech" / "xschem" / "sky130_fd_pr" / f"{device.model}.sym"
