"""Tap row"""

from annulet.kits import drawer
from annulet.layout import Layout, snap
from annulet.primitives.tapcell import TapCell


class TapRow(TapCell):
    """A straight row of contacted p+ taps up to metal1, tied to vss."""

    name = "taprow"
    title = "tap row, tap and metal only"

    def __init__(self, length=10000):
        if length <= 0:
            raise ValueError(f"taprow: length {length} nm must be positive")
        self.length = length

    def draw(self, tech):
        kit = drawer(tech)
        if self.length % tech.grid:
            raise ValueError(f"taprow: length {self.length} nm is off the {tech.grid} nm grid")
        layout = Layout(self.name)
        x0, y0, x1, y1 = kit.tap_row(layout, 0, 0, self.length)
        layout.label(kit.metal1 + "_label", "vss", snap((x0 + x1) // 2, tech.grid),
                     snap((y0 + y1) // 2, tech.grid))
        return layout
