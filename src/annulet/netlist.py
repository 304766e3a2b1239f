"""SPICE subcircuits from primitives"""

from dataclasses import dataclass, field

from annulet.kits import drawer


@dataclass(frozen=True)
class Device:
    """One kit device: instance name, kind from the technology's [devices], terminal nets, sizes in nm."""

    name: str
    kind: str
    nets: tuple
    sizes: dict = field(default_factory=dict)


def numbered(groups, kind, sizes, body):
    """One device per tuple of terminal nets, named <group>_<index> group by group, with the body net last."""
    devices = []
    for name, terminals in groups.items():
        for index, nets in enumerate(terminals):
            devices.append(Device(f"{name}_{index}", kind, (*nets, body), sizes))
    return devices


def subcircuit(name, ports, devices, title, tech):
    """Text of one .subckt; no multiplier is used, every unit is its own instance."""
    kit = drawer(tech)
    lines = [f"* {title}", f".subckt {name} {' '.join(ports)}"]
    lines += [kit.instance(device) for device in devices]
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"
