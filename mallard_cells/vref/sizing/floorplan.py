from __future__ import annotations

import itertools
from dataclasses import dataclass

from ...geometry import Rect
from ...placement import TRACK_PITCH
from ...rules import M1_SPACE

NETS = 6
# six tracks on metal 1 and metal 2, clear of the guard rings on either side, nm
CHANNEL = NETS * TRACK_PITCH + 2 * M1_SPACE
# outline widths are tried in steps of this, nm
WIDTH_STEP = 1000
AREA_BUDGET = 7200.0
CAP_SPACE = 0.84  # capm.2a, um


class FloorplanError(ValueError):
    """A floorplan that cannot be estimated from the boxes given."""


@dataclass(frozen=True)
class Shelf:
    names: tuple[str, ...]
    width: int
    height: int


@dataclass(frozen=True)
class Floorplan:
    """Outline of the reference in rows of ringed primitives and pockets with routing channels, nm."""

    shelves: tuple[Shelf, ...]
    turned: tuple[str, ...]
    width: int
    height: int

    @property
    def area_um2(self) -> float:
        return self.width * self.height / 1e6


def _shelves(items: list[tuple[str, int, int]], width: int) -> list[Shelf] | None:
    """Tallest first, each into the first row with room for it and a channel, else a new row."""
    rows: list[list] = []
    for name, w, h in sorted(items, key=lambda item: (-item[2], -item[1], item[0])):
        if w > width:
            return None
        for row in rows:
            if row[1] + CHANNEL + w <= width:
                row[0].append(name)
                row[1] += CHANNEL + w
                break
        else:
            rows.append([[name], w, h])
    return [Shelf(tuple(names), used, height) for names, used, height in rows]


def estimate(boxes: dict[str, Rect]) -> Floorplan:
    """The smallest outline of the boxes in rows with a channel between neighbours and between rows.

    Every box may be turned by a right angle. A pocket's box is its outer footprint, which
    already holds half the deep n-well spacing, so pockets abut; a ringed device's box is the
    outside of its guard ring.
    """
    if not boxes:
        raise FloorplanError("no boxes to place")
    for name, box in boxes.items():
        if not isinstance(box, Rect) or box.width <= 0 or box.height <= 0:
            raise FloorplanError(f"the box of {name} is empty or not a rectangle")
    names = sorted(boxes)
    best = None
    for turns in itertools.product((False, True), repeat=len(names)):
        items = [(name, box.height, box.width) if turn else (name, box.width, box.height)
                 for name, turn, box in ((name, turn, boxes[name]) for name, turn in zip(names, turns))]
        widest = max(w for _, w, _ in items)
        whole = sum(w for _, w, _ in items) + CHANNEL * (len(items) - 1)
        for width in range(widest, whole + WIDTH_STEP, WIDTH_STEP):
            shelves = _shelves(items, width)
            used = max(shelf.width for shelf in shelves)
            height = sum(shelf.height for shelf in shelves) + CHANNEL * (len(shelves) - 1)
            key = (used * height, used, turns)
            if best is None or key < best[0]:
                turned = tuple(name for name, turn in zip(names, turns) if turn)
                best = (key, Floorplan(tuple(shelves), turned, used, height))
    return best[1]


def plates_fit(units: int, unit: tuple[float, float], plan: Floorplan) -> bool:
    """The capacitor units at the capm.2a spacing cover no more than the outline."""
    if units < 0:
        raise FloorplanError(f"{units} capacitor units")
    w, l = unit
    return units * (w + CAP_SPACE) * (l + CAP_SPACE) <= plan.area_um2
