from __future__ import annotations

from dataclasses import dataclass

GRID_NM = 5


def on_grid(value_nm: int) -> bool:
    return value_nm % GRID_NM == 0


def to_nm(microns: float) -> int:
    return int(round(microns * 1000))


def snap_up(value_nm: int) -> int:
    return -(-value_nm // GRID_NM) * GRID_NM


@dataclass(frozen=True)
class Rect:
    x0: int
    y0: int
    x1: int
    y1: int

    def __post_init__(self):
        if self.x1 < self.x0 or self.y1 < self.y0:
            raise ValueError(f"inverted rectangle {self}")

    @property
    def width(self) -> int:
        return self.x1 - self.x0

    @property
    def height(self) -> int:
        return self.y1 - self.y0

    @property
    def cx(self) -> int:
        return (self.x0 + self.x1) // 2

    @property
    def cy(self) -> int:
        return (self.y0 + self.y1) // 2

    def moved(self, dx: int, dy: int) -> Rect:
        return Rect(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def turned(self) -> Rect:
        """Turned a quarter clockwise about the origin, as Magic's orientation 90 turns a cell."""
        return Rect(self.y0, -self.x1, self.y1, -self.x0)

    def grown(self, dx: int, dy: int | None = None) -> Rect:
        dy = dx if dy is None else dy
        return Rect(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)

    def union(self, other: Rect) -> Rect:
        return Rect(min(self.x0, other.x0), min(self.y0, other.y0),
                    max(self.x1, other.x1), max(self.y1, other.y1))

    def overlaps_x(self, other: Rect) -> bool:
        return self.x0 < other.x1 and other.x0 < self.x1

    @staticmethod
    def centred(cx: int, cy: int, width: int, height: int) -> Rect:
        return Rect(cx - width // 2, cy - height // 2,
                    cx - width // 2 + width, cy - height // 2 + height)


def bounding(rects) -> Rect:
    rects = list(rects)
    if not rects:
        raise ValueError("no rectangles to bound")
    box = rects[0]
    for rect in rects[1:]:
        box = box.union(rect)
    return box


def ring(outer: Rect, width: int) -> list[Rect]:
    """Four sides of a closed ring, bottom, top, left, right."""
    return [
        Rect(outer.x0, outer.y0, outer.x1, outer.y0 + width),
        Rect(outer.x0, outer.y1 - width, outer.x1, outer.y1),
        Rect(outer.x0, outer.y0 + width, outer.x0 + width, outer.y1 - width),
        Rect(outer.x1 - width, outer.y0 + width, outer.x1, outer.y1 - width),
    ]
