"""SPICE subcircuits from primitives"""

from dataclasses import dataclass, field


@dataclass(frozen=True)
class Device:
    """One kit device: instance name, kit model, terminal nets in the model's order, sizes in um."""

    name: str
    model: str
    nets: tuple
    params: dict = field(default_factory=dict)

    def spice(self):
        sizes = " ".join(f"{key}={_number(value)}" for key, value in self.params.items())
        return f"X{self.name} {' '.join(self.nets)} {self.model} {sizes}".rstrip()


def _number(value):
    text = f"{value:.6f}".rstrip("0").rstrip(".")
    return text or "0"


def subcircuit(name, ports, devices, title):
    """Text of one .subckt; no multiplier is used, every unit is its own instance."""
    lines = [f"* {title}", f".subckt {name} {' '.join(ports)}"]
    lines += [device.spice() for device in devices]
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"
