"""Rectangles by layer, on the manufacturing grid."""
from __future__ import annotations

from dataclasses import dataclass, field

import gdstk

from .. import config


class PCellError(ValueError):
    """A PCell asked for something its rules do not allow."""


def snap(v: float) -> float:
    g = config.tech()["grid_um"]
    return round(round(v / g) * g, 4)


def on_grid(v: float) -> bool:
    g = config.tech()["grid_um"]
    return abs(v / g - round(v / g)) < 1e-6


@dataclass
class Shapes:
    """Rectangles (x1, y1, x2, y2) in um, keyed by layer name of tech/sky130a.yaml."""
    rects: dict[str, list[tuple[float, float, float, float]]] = field(default_factory=dict)
    labels: list[tuple[str, str, float, float]] = field(default_factory=list)  # (layer, text, x, y)
    meta: dict = field(default_factory=dict)

    def add(self, layer: str, x1: float, y1: float, x2: float, y2: float) -> None:
        config.layer(layer)  # unknown layer names fail here
        a, b = sorted((snap(x1), snap(x2)))
        c, d = sorted((snap(y1), snap(y2)))
        if a == b or c == d:
            raise PCellError(f"zero-area rectangle on {layer}: {(x1, y1, x2, y2)}")
        self.rects.setdefault(layer, []).append((a, c, b, d))

    def add_min(self, layer: str, x1: float, y1: float, x2: float, y2: float,
                min_width: float) -> None:
        """A rectangle grown about its centre to at least min_width each way."""
        cx, cy = (x1 + x2) / 2, (y1 + y2) / 2
        hw, hh = max(abs(x2 - x1), min_width) / 2, max(abs(y2 - y1), min_width) / 2
        self.add(layer, cx - hw, cy - hh, cx + hw, cy + hh)

    def label(self, layer: str, text: str, x: float, y: float) -> None:
        config.layer(layer)
        self.labels.append((layer, text, snap(x), snap(y)))

    def merge(self, other: "Shapes", dx: float = 0.0, dy: float = 0.0) -> None:
        for layer, rs in other.rects.items():
            for (a, c, b, d) in rs:
                self.add(layer, a + dx, c + dy, b + dx, d + dy)
        for (layer, text, x, y) in other.labels:
            self.label(layer, text, x + dx, y + dy)

    def bbox(self, layers=None):
        xs, ys = [], []
        for layer, rs in self.rects.items():
            if layers and layer not in layers:
                continue
            for (a, c, b, d) in rs:
                xs += [a, b]
                ys += [c, d]
        return (min(xs), min(ys), max(xs), max(ys)) if xs else None


def to_cell(shapes: Shapes, name: str) -> gdstk.Cell:
    """One gdstk cell; the rectangles of each layer merged (boolean OR)."""
    cell = gdstk.Cell(name)
    for layer, rs in sorted(shapes.rects.items()):
        ln, dt = config.layer(layer)
        polys = [gdstk.rectangle((a, c), (b, d), layer=ln, datatype=dt) for (a, c, b, d) in rs]
        if layer.endswith(".pin"):
            # pin shapes stay rectangles, as the kit draws them: Magic makes a
            # label a port when it stands in a pin rectangle of its layer
            cell.add(*polys)
            continue
        merged = gdstk.boolean(polys, [], "or", precision=1e-4, layer=ln, datatype=dt)
        cell.add(*merged)
    for (layer, text, x, y) in shapes.labels:
        ln, dt = config.layer(layer)
        cell.add(gdstk.Label(text, (x, y), layer=ln, texttype=dt))
    return cell
