"""SPICE subcircuits from primitives"""

from dataclasses import dataclass, field

from annulet.kits import drawer


@dataclass(frozen=True)
class Device:
    """One kit device: instance name, kind from the technology's [devices], terminal nets, sizes in nm and nm2."""

    name: str
    kind: str
    nets: tuple
    sizes: dict = field(default_factory=dict)


def numbered(groups, kind, body):
    """One device per (terminal nets, sizes) pair, named <group>_<index> group by group, with the body net last."""
    devices = []
    for name, members in groups.items():
        for index, (nets, sizes) in enumerate(members):
            devices.append(Device(f"{name}_{index}", kind, (*nets, body), sizes))
    return devices


def finger(width, length, drain, source):
    """Sizes of one MOS finger: width and length in nm, and the (area in nm2, perimeter in nm) of its drain
    and of its source."""
    return {"width": width, "length": length, "drain_area": drain[0], "drain_perimeter": drain[1],
            "source_area": source[0], "source_perimeter": source[1]}


def subcircuit(name, ports, devices, title, tech):
    """Text of one .subckt; no multiplier is used, every unit is its own instance."""
    kit = drawer(tech)
    lines = [f"* {title}", f".subckt {name} {' '.join(ports)}"]
    lines += [kit.instance(device) for device in devices]
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"
