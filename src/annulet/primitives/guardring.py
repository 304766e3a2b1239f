"""Guard ring"""

from annulet.kits import drawer
from annulet.layout import Layout, snap
from annulet.primitives.tapcell import TapCell


class GuardRing(TapCell):
    """A closed p+ tap ring with contacts and metal1 around a hole, tied to vss."""

    name = "guardring"
    title = "guard ring, tap and metal only"

    def __init__(self, inner_width=5000, inner_height=5000):
        if inner_width <= 0 or inner_height <= 0:
            raise ValueError(f"guardring: hole {inner_width} x {inner_height} nm must be positive")
        self.inner_width = inner_width
        self.inner_height = inner_height

    def draw(self, tech):
        kit = drawer(tech)
        for value in (self.inner_width, self.inner_height):
            if value % tech.grid:
                raise ValueError(f"guardring: hole size {value} nm is off the {tech.grid} nm grid")
        layout = Layout(self.name)
        x0, y0, x1, y1 = kit.tap_ring(layout, 0, 0, self.inner_width, self.inner_height)
        label_ring(layout, kit, x0, y0, x1)
        return layout


def label_ring(layout, kit, x0, y0, x1):
    """Label vss on the middle of the ring's bottom side."""
    x = snap((x0 + x1) // 2, kit.grid)
    y = y0 + snap(kit.tap_width() // 2, kit.grid)
    layout.label(kit.metal1 + "_label", "vss", x, y)
