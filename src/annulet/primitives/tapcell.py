"""Cells of tap and metal only"""

from annulet.netlist import subcircuit


class TapCell:
    """A cell that holds no device and has the one port vss."""

    ports = ("vss",)
    directions = {"vss": "INOUT"}
    title = ""

    def devices(self):
        return []

    def netlist(self, tech):
        return subcircuit(self.name, self.ports, self.devices(), self.title, tech)
