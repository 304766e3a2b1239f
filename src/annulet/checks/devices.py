"""Device count of a cell, netlist against layout"""

from collections import Counter
from pathlib import Path

from annulet.checks.gds import CheckError

# Name what the GDS shows of each device kind of the technology, one and several
DRAWN = {"nfet": ("MOS gate", "MOS gates"), "resistor": ("resistor body", "resistor bodies"),
         "mim": ("MIM top plate", "MIM top plates")}

# Give the terminals of each kit device, the body included
TERMINALS = {"nfet": 4, "resistor": 3, "mim": 2}

# Take these instance parameters as multipliers of one line
MULTIPLIERS = {"nfet": ("m", "nf"), "resistor": ("m",), "mim": ("m",)}


def logical_lines(path):
    """The lines of a SPICE file with continuations joined, each with the number of its first line."""
    lines = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        stripped = line.strip()
        if stripped.startswith("+"):
            if not lines:
                raise CheckError(f"{path.name}: line {number} continues no line")
            lines[-1] = (lines[-1][0], f"{lines[-1][1]} {stripped[1:].strip()}")
        else:
            lines.append((number, stripped))
    return lines


def subcircuits(path):
    """Each .subckt of a SPICE file with its body lines; a stray or unclosed block stops the count."""
    blocks, current = {}, None
    for number, line in logical_lines(path):
        if not line or line.startswith("*"):
            continue
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise CheckError(f"{path.name}: line {number} opens a .subckt inside {current}")
            if len(words) < 2:
                raise CheckError(f"{path.name}: line {number} opens a .subckt with no name")
            current = words[1]
            if current in blocks:
                raise CheckError(f"{path.name}: line {number} defines {current} a second time")
            blocks[current] = ([word for word in words[2:] if "=" not in word], [])
        elif keyword == ".ends":
            if current is None:
                raise CheckError(f"{path.name}: line {number} closes no .subckt")
            current = None
        elif current is not None:
            blocks[current][1].append((number, line))
        elif keyword != ".end":
            raise CheckError(f"{path.name}: line {number} is outside every .subckt: {line}")
    if current is not None:
        raise CheckError(f"{path.name}: .subckt {current} has no .ends")
    return blocks


def multiplier(path, number, name, kind, parameters):
    """The product of an instance's multipliers, each a positive whole number."""
    product = 1
    for key in MULTIPLIERS.get(kind, ("m",)):
        value = parameters.get(key)
        if value is None:
            continue
        if not value.isdigit() or int(value) < 1:
            raise CheckError(f"{path.name}: line {number}: {name} has {key}={value}, not a positive whole number")
        product *= int(value)
    return product


def netlist_devices(spice_path, cell, tech):
    """How many kit devices of each kind the cell's subcircuit holds, through its own subcircuits."""
    path = Path(spice_path)
    if not path.is_file():
        raise CheckError(f"{path.name} not found")
    blocks = subcircuits(path)
    kinds = {model.lower(): kind for kind, model in tech.devices.items()}

    def count(name, above):
        if name in above:
            raise CheckError(f"{path.name}: .subckt {name} instantiates itself")
        found = Counter()
        for number, line in blocks[name][1]:
            words = line.split()
            if words[0][0].lower() != "x":
                raise CheckError(f"{path.name}: line {number} is no subcircuit instance: {line}")
            first = next((i for i, word in enumerate(words) if "=" in word), len(words))
            positional, pairs = words[:first], [word.split("=", 1) for word in words[first:]]
            if len(positional) < 3 or any(len(pair) < 2 or not pair[0] or not pair[1] for pair in pairs):
                raise CheckError(f"{path.name}: line {number} cannot be read: {line}")
            model, terminals = positional[-1], len(positional) - 2
            parameters = {key.lower(): value for key, value in pairs}
            if model.lower() in kinds:
                kind = kinds[model.lower()]
                if terminals != TERMINALS[kind]:
                    raise CheckError(f"{path.name}: line {number}: {words[0]}: {model} takes {TERMINALS[kind]} "
                                     f"terminals, not {terminals}")
                found[kind] += multiplier(path, number, words[0], kind, parameters)
            elif model in blocks:
                if terminals != len(blocks[model][0]):
                    raise CheckError(f"{path.name}: line {number}: {words[0]}: {model} takes "
                                     f"{len(blocks[model][0])} terminals, not {terminals}")
                times = multiplier(path, number, words[0], None, parameters)
                for kind, number_of in count(model, above | {name}).items():
                    found[kind] += times * number_of
            else:
                raise CheckError(f"{path.name}: line {number}: {words[0]} instantiates {model}, which is neither "
                                 f"a device of {tech.path.name} nor a .subckt of {path.name}")
        return found

    if cell not in blocks:
        raise CheckError(f"{path.name} holds no .subckt {cell}")
    return count(cell, frozenset())


def drawn_devices(drawing):
    """How many devices of each kind the GDS shows: MOS gates, resistor bodies and MIM top plates."""
    return Counter({"nfet": len(drawing.gates()), "resistor": len(drawing.bodies()), "mim": len(drawing.mims())})


def compare(drawing, spice_path, cell):
    """Refuse a GDS whose MOS gates, resistor bodies or MIMs differ in number from the netlist's devices."""
    listed = netlist_devices(spice_path, cell, drawing.tech)
    found = drawn_devices(drawing)
    unknown = sorted(kind for kind in listed if kind not in DRAWN)
    if unknown:
        raise CheckError(f"{cell}: {Path(spice_path).name} holds {', '.join(unknown)} devices, which the geometry "
                         f"checks cannot find in a GDS")
    differences = []
    name = Path(spice_path).name
    for kind, (one, several) in DRAWN.items():
        if found[kind] != listed[kind]:
            drawn = one if found[kind] == 1 else several
            differences.append(f"{found[kind]} {drawn} where {name} holds {listed[kind]} {drawing.tech.devices[kind]}")
    if differences:
        raise CheckError(f"{cell}: the GDS holds {' and '.join(differences)}")
    return listed


def composed(spice_path, cell):
    """Whether the cell's subcircuit instantiates another subcircuit of its file."""
    path = Path(spice_path)
    if not path.is_file():
        raise CheckError(f"{path.name} not found")
    blocks = subcircuits(path)
    if cell not in blocks:
        raise CheckError(f"{path.name} holds no .subckt {cell}")
    for _, line in blocks[cell][1]:
        words = line.split()
        positional = words[:next((i for i, word in enumerate(words) if "=" in word), len(words))]
        if positional[-1] in blocks:
            return True
    return False
