"""Layout in integer nanometres"""

from dataclasses import dataclass, field

import gdstk


def um(nm):
    """Write a whole number of nm as um with three decimals, without float arithmetic."""
    sign = "-" if nm < 0 else ""
    whole, part = divmod(abs(nm), 1000)
    return f"{sign}{whole}.{part:03d}"


def snap(value, grid):
    """Round a length in nm down to the manufacturing grid."""
    return value // grid * grid


@dataclass(frozen=True)
class Rect:
    layer: str
    x0: int
    y0: int
    x1: int
    y1: int

    def __post_init__(self):
        for value in (self.x0, self.y0, self.x1, self.y1):
            if not isinstance(value, int):
                raise TypeError(f"coordinate {value!r} on {self.layer} is not an integer nm")
        if self.x1 <= self.x0 or self.y1 <= self.y0:
            raise ValueError(f"empty rectangle on {self.layer}: {self}")

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0


@dataclass(frozen=True)
class Label:
    layer: str
    text: str
    x: int
    y: int


@dataclass
class Layout:
    """Flat rectangles and labels of one cell, in nm."""

    name: str
    rects: list = field(default_factory=list)
    labels: list = field(default_factory=list)

    def add(self, layer, x0, y0, x1, y1):
        rect = Rect(layer, x0, y0, x1, y1)
        self.rects.append(rect)
        return rect

    def label(self, layer, text, x, y):
        self.labels.append(Label(layer, text, x, y))

    def turn(self):
        """Turn every shape and label by 90 degrees anticlockwise about the origin."""
        self.rects = [Rect(r.layer, -r.y1, r.x0, -r.y0, r.x1) for r in self.rects]
        self.labels = [Label(label.layer, label.text, -label.y, label.x) for label in self.labels]

    def flip(self):
        """Mirror every shape and label about the x axis, so top and bottom swap and left stays left."""
        self.rects = [Rect(r.layer, r.x0, -r.y1, r.x1, -r.y0) for r in self.rects]
        self.labels = [Label(label.layer, label.text, label.x, -label.y) for label in self.labels]

    def move(self, dx, dy):
        """Shift every shape and label by (dx, dy)."""
        self.rects = [Rect(r.layer, r.x0 + dx, r.y0 + dy, r.x1 + dx, r.y1 + dy) for r in self.rects]
        self.labels = [Label(label.layer, label.text, label.x + dx, label.y + dy) for label in self.labels]

    def bbox(self, layers=None):
        chosen = [r for r in self.rects if layers is None or r.layer in layers]
        if not chosen:
            raise ValueError(f"{self.name}: nothing drawn on {layers}")
        return (min(r.x0 for r in chosen), min(r.y0 for r in chosen),
                max(r.x1 for r in chosen), max(r.y1 for r in chosen))

    def to_gdstk(self, tech):
        """Build a gdstk cell, converting nm to um only here."""
        cell = gdstk.Cell(self.name)
        for rect in self.rects:
            layer, datatype = tech.layer(rect.layer)
            cell.add(gdstk.rectangle((rect.x0 / 1000, rect.y0 / 1000), (rect.x1 / 1000, rect.y1 / 1000),
                                     layer=layer, datatype=datatype))
        for label in self.labels:
            layer, texttype = tech.layer(label.layer)
            cell.add(gdstk.Label(label.text, (label.x / 1000, label.y / 1000),
                                 layer=layer, texttype=texttype))
        return cell

    def write_gds(self, tech, path):
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(self.to_gdstk(tech))
        library.write_gds(str(path))
