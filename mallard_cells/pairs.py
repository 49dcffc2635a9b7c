from __future__ import annotations

from dataclasses import dataclass, replace

from .drawing import Drawing, Transistor
from .kit import DeviceType, ParameterError, check_gate, check_kit, count, device_type, length_nm
from .placement import Finger, Placement, fewest_rows, split_width

ORDERS = ("interdigitated", "common_centroid")
BODY = "B"


def check_row_gate(kind: DeviceType, w_nm: int, l_nm: int) -> None:
    """A unit finger of a row, whose gate contact sits over the finger itself."""
    check_gate(kind, w_nm, l_nm, "one finger")
    if l_nm < kind.l_min_fingers_nm:
        raise ParameterError(
            f"{kind.model}: L = {l_nm / 1000:g} um is under {kind.l_min_fingers_nm / 1000:g} um, where "
            f"the poly contacts of neighbouring fingers come closer than the poly spacing")


def spread(counts: list[int]) -> list[int]:
    """Fingers of each device spread evenly along a row: device indices in row order."""
    keys = [((finger + 0.5) / total, device) for device, total in enumerate(counts) for finger in range(total)]
    return [device for _, device in sorted(keys)]


def centred(counts: list[int]) -> list[int]:
    """A mirror-symmetric order, so that every device has its centroid at the row's centre."""
    odd = [device for device, total in enumerate(counts) if total % 2]
    if len(odd) > 1:
        raise ParameterError(
            f"a common-centroid order needs an even finger count for all devices but one; "
            f"{':'.join(map(str, counts))} has {len(odd)} odd counts")
    half = spread([total // 2 for total in counts])
    return half + odd + half[::-1]


def _row_gate(order: str, device: str, w, l, kit: str) -> tuple[DeviceType, int, int]:
    check_kit(kit)
    if order not in ORDERS:
        raise ParameterError(f"order {order!r} is not one of {', '.join(ORDERS)}")
    kind = device_type(device)
    w_nm, l_nm = length_nm("W", w), length_nm("L", l)
    check_row_gate(kind, w_nm, l_nm)
    return kind, w_nm, l_nm


def _nets(given: dict | None, terminals: tuple[str, ...], defaults: dict[str, str]) -> dict[str, str]:
    nets = dict(defaults)
    if given:
        unknown = set(given) - set(terminals)
        if unknown:
            raise ParameterError(f"unknown terminals {sorted(unknown)}; the terminals are {', '.join(terminals)}")
        for terminal, net in given.items():
            if not isinstance(net, str) or not net.isidentifier():
                raise ParameterError(f"{terminal} = {net!r} is not a plain net name")
        nets.update(given)
    if BODY in nets.values():
        raise ParameterError(f"{BODY} is the body net and cannot be a terminal's net")
    return nets


@dataclass(frozen=True)
class RowPrimitive:
    """Devices of equal unit fingers in one row, each finger on its own gate contact.

    A finger too long for the taps around the row is cut into rows that repeat the order,
    with a tap strip between every two of them.
    """

    order: str
    device: DeviceType
    w_nm: int
    l_nm: int
    counts: tuple[int, ...]
    nets: tuple[tuple[str, str], ...]
    rows: int = 1
    channels: bool = False

    @property
    def net(self) -> dict[str, str]:
        return dict(self.nets)

    def sequence(self) -> list[int]:
        raise NotImplementedError

    def fingers_of(self, device: int) -> Finger:
        raise NotImplementedError

    @property
    def pins(self) -> list[str]:
        """Symbol pins, in order, each a terminal of the schematic."""
        return [terminal for terminal, _ in self.nets] + [BODY]

    @property
    def ports(self) -> list[str]:
        """The distinct nets of the layout, which a test cell labels as its ports."""
        found = []
        for _, net in self.nets:
            if net not in found:
                found.append(net)
        return found + [BODY]

    def _layout(self, rows: int, channels: bool) -> Placement:
        order = [self.fingers_of(device) for device in self.sequence()]
        return Placement(self.device, split_width(self.w_nm, rows), self.l_nm, [order] * rows, BODY, channels)

    def placement(self) -> Placement:
        return self._layout(self.rows, self.channels)

    def within_reach(self) -> RowPrimitive:
        """The same primitive in the fewest rows that keep its diffusion within the tap distance."""
        rows, channels = fewest_rows(self.device, self.w_nm,
                                     lambda rows, channels: self._layout(rows, channels).draw())
        return replace(self, rows=rows, channels=channels)

    @property
    def row_widths(self) -> list[int]:
        return split_width(self.w_nm, self.rows)

    @property
    def dummies(self) -> int:
        return len(self.placement().dummies())

    def draw(self, workdir=None) -> Drawing:
        return self.placement().draw()

    def transistors(self, pins: dict[str, str]) -> list[Transistor]:
        """Every finger and dummy, on the nets that the symbol's pins are given."""
        terminal_of = {}
        for terminal, net in self.nets:
            terminal_of.setdefault(net, terminal)
        model, l = self.device.model, self.l_nm
        found = []
        seen: dict[str, int] = {}
        for w in self.row_widths:
            for device in self.sequence():
                finger = self.fingers_of(device)
                seen[finger.device] = seen.get(finger.device, 0) + 1
                nets = [pins[terminal_of[net]] for net in (finger.drain, finger.gate, finger.source)]
                found.append(Transistor(f"{finger.device}_{seen[finger.device]}", model, nets[0], nets[1],
                                        nets[2], pins[BODY], w, l))
        for index, dummy in enumerate(self.placement().dummies(), start=1):
            net = pins[terminal_of[dummy.net]]
            found.append(Transistor(f"MD{index}", model, net, pins[BODY], net, pins[BODY], dummy.gate.height, l,
                                    dummy=True))
        return found


PAIR_TERMINALS = ("DA", "GA", "SA", "DB", "GB", "SB")
COMMON_SOURCE = {"DA": "DA", "GA": "GA", "SA": "S", "DB": "DB", "GB": "GB", "SB": "S"}


@dataclass(frozen=True)
class MatchedPair(RowPrimitive):
    """Two equal devices A and B, each of `fingers` unit fingers.

    The interdigitated order is ABAB; the common-centroid order is ABBA repeated, which needs an
    even finger count. Neighbouring fingers share a diffusion wherever their nets allow.
    """

    @staticmethod
    def create(order: str, device: str, w, l, fingers, nets: dict | None = None,
               kit: str = "sky130") -> MatchedPair:
        kind, w_nm, l_nm = _row_gate(order, device, w, l, kit)
        fingers = count("fingers", fingers)
        if order == "common_centroid" and fingers % 2:
            raise ParameterError(f"the common-centroid order ABBA needs an even finger count, not {fingers}")
        resolved = _nets(nets, PAIR_TERMINALS, COMMON_SOURCE)
        for side in "AB":
            if resolved[f"D{side}"] == resolved[f"S{side}"]:
                raise ParameterError(f"device {side} has its drain and source on one net")
        pair = MatchedPair(order, kind, w_nm, l_nm, (fingers, fingers),
                           tuple((terminal, resolved[terminal]) for terminal in PAIR_TERMINALS))
        pair.placement()
        return pair.within_reach()

    @property
    def fingers(self) -> int:
        return self.counts[0]

    @property
    def symbol(self) -> str:
        return f"{self.order}_pair"

    @property
    def name(self) -> str:
        prefix = "idpair" if self.order == "interdigitated" else "ccpair"
        nets = "_".join(net for _, net in self.nets)
        return f"{prefix}_{self.device.model}_w{self.w_nm}_l{self.l_nm}_f{self.fingers}_{nets}"

    def sequence(self) -> list[int]:
        if self.order == "interdigitated":
            return [0, 1] * self.fingers
        return [0, 1, 1, 0] * (self.fingers // 2)

    def fingers_of(self, device: int) -> Finger:
        side = "AB"[device]
        net = self.net
        return Finger(f"M{side}", net[f"G{side}"], net[f"D{side}"], net[f"S{side}"])


@dataclass(frozen=True)
class RatioedMirror(RowPrimitive):
    """A diode device on IN and one output device per further term of the ratio, from unit fingers."""

    @staticmethod
    def create(order: str, device: str, w, l, ratio, nets: dict | None = None,
               kit: str = "sky130") -> RatioedMirror:
        kind, w_nm, l_nm = _row_gate(order, device, w, l, kit)
        counts = parse_ratio(ratio)
        outputs = len(counts) - 1
        terminals = ("IN",) + (("OUT",) if outputs == 1 else tuple(f"OUT{k}" for k in range(1, outputs + 1))) + ("S",)
        resolved = _nets(nets, terminals, {terminal: terminal for terminal in terminals})
        if len(set(resolved.values())) != len(terminals):
            raise ParameterError("the input, every output and the source need nets of their own")
        mirror = RatioedMirror(order, kind, w_nm, l_nm, counts,
                               tuple((terminal, resolved[terminal]) for terminal in terminals))
        mirror.sequence()
        mirror.placement()
        return mirror.within_reach()

    @property
    def ratio(self) -> str:
        return ":".join(map(str, self.counts))

    @property
    def symbol(self) -> str:
        return "ratioed_mirror" if len(self.counts) == 2 else f"ratioed_mirror_{len(self.counts) - 1}"

    @property
    def name(self) -> str:
        prefix = "idmirror" if self.order == "interdigitated" else "ccmirror"
        return f"{prefix}_{self.device.model}_w{self.w_nm}_l{self.l_nm}_r{'_'.join(map(str, self.counts))}"

    def sequence(self) -> list[int]:
        counts = list(self.counts)
        return spread(counts) if self.order == "interdigitated" else centred(counts)

    def fingers_of(self, device: int) -> Finger:
        terminals = [terminal for terminal, _ in self.nets]
        net = self.net
        drain = net[terminals[device]]
        return Finger(f"M{device}", net["IN"], drain, net["S"])


def parse_ratio(ratio) -> tuple[int, ...]:
    """Unit fingers of the diode and each output, from a ratio such as "1:4" or "2:3"."""
    if not isinstance(ratio, str):
        raise ParameterError(f"ratio {ratio!r} must be written as whole numbers of unit fingers, such as 1:4")
    terms = ratio.split(":")
    if len(terms) < 2:
        raise ParameterError(f"ratio {ratio!r} needs the diode and at least one output, such as 1:4")
    counts = []
    for term in terms:
        if not term.strip().isdigit():
            raise ParameterError(f"unit fingers cannot make the ratio {ratio}: {term!r} is not a whole number")
        value = int(term)
        if value < 1:
            raise ParameterError(f"unit fingers cannot make the ratio {ratio}: every term needs one finger or more")
        counts.append(value)
    return tuple(counts)
