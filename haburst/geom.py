"""Rectangles on the 5 nm grid and the cell description they make up."""
from __future__ import annotations

from dataclasses import dataclass, field

GRID = 0.005


def snap(v: float) -> float:
    return round(round(v / GRID) * GRID, 3)


@dataclass(frozen=True)
class Rect:
    layer: str          # Magic layer name (ndiff, pdiff, poly, m1, ndc, ...)
    x1: float
    y1: float
    x2: float
    y2: float

    def __post_init__(self):
        for n in ("x1", "y1", "x2", "y2"):
            object.__setattr__(self, n, snap(getattr(self, n)))
        if not (self.x2 > self.x1 and self.y2 > self.y1):
            raise ValueError(f"empty or inverted rectangle {self}")

    @property
    def w(self) -> float:
        return round(self.x2 - self.x1, 3)

    @property
    def h(self) -> float:
        return round(self.y2 - self.y1, 3)


@dataclass(frozen=True)
class Pin:
    """A pin's label shape; its direction and use come from the cell's CellSpec."""
    name: str
    rect: Rect


@dataclass
class Cell:
    name: str
    width: float
    height: float
    rects: list[Rect] = field(default_factory=list)
    pins: list[Pin] = field(default_factory=list)

    def add(self, layer: str, x1: float, y1: float, x2: float, y2: float) -> Rect:
        r = Rect(layer, x1, y1, x2, y2)
        self.rects.append(r)
        return r

    def box(self, layer: str, cx: float, cy: float, w: float, h: float) -> Rect:
        return self.add(layer, cx - w / 2, cy - h / 2, cx + w / 2, cy + h / 2)

    def pin(self, name: str, rect: Rect) -> None:
        self.pins.append(Pin(name, rect))
