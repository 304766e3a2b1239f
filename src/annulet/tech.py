"""Technology file loader"""

import os
import re
from dataclasses import dataclass
from pathlib import Path

from annulet.inputs import InputError, check_keys, read_toml

KITS = {"sky130": "sky130A", "ihp-sg13g2": "ihp-sg13g2"}

TOP_KEYS = {"kit", "pdk", "grid", "layers", "cuts", "labels", "lef", "rings", "bodies", "plates", "routing", "rules",
            "devices", "figures"}
CUT_KEYS = {"below", "above"}
RING_KEYS = {"layers"}
BODY_KEYS = {"conductor", "overlap", "row"}
PLATE_KEYS = {"bottom"}
ROUTING_KEYS = {"metal1", "metal2", "metal3", "metal4", "via1", "via2", "via3"}
DEVICE_KEYS = {"nfet", "mim", "resistor"}
LAYER_KEYS = {
    "sky130": {
        "diff", "tap", "nsdm", "psdm", "poly", "npc", "licon", "li", "li_label",
        "mcon", "met1", "met1_label", "via", "met2", "met2_label", "via2", "met3",
        "met3_label", "via3", "met4", "met4_label", "capm", "boundary", "rpm", "polyres",
    },
}
RULE_KEYS = {
    "sky130": {
        "diff_width", "diff_space", "tap_area", "implant_width", "implant_space",
        "implant_enclosure", "poly_width", "poly_space", "poly_diff_space",
        "poly_tap_space", "diff_gate_extension", "poly_gate_extension", "licon_size",
        "licon_space", "diff_licon_enclosure", "diff_licon_enclosure_end",
        "tap_licon_enclosure_end", "poly_licon_enclosure", "poly_licon_enclosure_end",
        "licon_gate_space", "poly_licon_diff_space", "npc_licon_enclosure", "npc_width",
        "npc_space", "li_width", "li_space", "li_licon_enclosure_end", "li_area",
        "mcon_size", "mcon_space", "met1_width", "met1_space", "met1_mcon_enclosure",
        "met1_mcon_enclosure_end", "met1_area", "via_size", "via_space",
        "met1_via_enclosure", "met1_via_enclosure_end", "met2_width", "met2_space",
        "met2_via_enclosure", "met2_via_enclosure_end", "met2_area",
        "via2_size", "via2_space", "met2_via2_enclosure", "met2_via2_enclosure_end",
        "met3_via2_enclosure", "met3_width", "met3_space", "met3_area", "via3_size",
        "via3_space", "met3_via3_enclosure", "met3_via3_enclosure_end", "met4_via3_enclosure",
        "met4_width", "met4_space", "met4_area", "capm_width", "capm_space", "capm_plate_space",
        "met3_capm_enclosure", "capm_via3_enclosure", "capm_via3_space", "capm_via2_space",
        "capm_met3_space",
        "resistor_width", "resistor_space", "resistor_diff_space", "resistor_terminal",
        "resistor_licon_width", "resistor_licon_length", "resistor_licon_space",
        "resistor_licon_enclosure", "rpm_width", "rpm_space",
        "rpm_enclosure", "resistor_psdm_enclosure", "resistor_npc_enclosure",
    },
}
FIGURE_KEYS = {
    "sky130": {
        "mim_area_cap", "mim_edge_growth", "resistor_sheet", "resistor_head",
        "resistor_head_width_extension", "resistor_width_reduction", "resistor_narrow_width",
        "resistor_narrow_reduction", "resistor_length_extension",
    },
}


@dataclass(frozen=True)
class Tech:
    path: Path
    kit: str
    pdk: str
    grid: int
    layers: dict
    cuts: dict       # cut layer -> (conductors below, conductor above)
    labels: dict     # label layer -> conductor
    lef: dict        # conductor -> LEF layer name
    rings: tuple     # layers a guard ring is closed on
    bodies: dict     # resistor marker layer -> (the conductor it cuts, its overlap of each head in nm, row layer)
    plates: dict     # MIM top plate layer -> the conductor of the bottom plate, taken out under the top plate
    routing: dict
    rules: dict
    devices: dict
    figures: dict

    def layer(self, name):
        return tuple(self.layers[name])


def pdk_root(path):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise InputError(path, "pdk", "PDK_ROOT is not set, so no kit is installed")
    return Path(root)


def _integer(path, key, value):
    if isinstance(value, bool) or not isinstance(value, int):
        raise InputError(path, key, f"must be an integer, got {value!r}")
    return value


def table(path, data, key):
    """A table of free keys, refused when it is something else."""
    if not isinstance(data[key], dict):
        raise InputError(path, key, "must be a table")
    return data[key]


def load(path):
    """Read and check a technology file; raise InputError naming file, key and reason."""
    path = Path(path)
    data = read_toml(path)

    # Check the kit before the tables, which depend on it
    for key in ("kit", "pdk"):
        if key not in data:
            raise InputError(path, key, "missing key")
    kit = data["kit"]
    if kit not in KITS:
        raise InputError(path, "kit", f"kit {kit!r} is not installed (known: {', '.join(KITS)})")
    pdk = data["pdk"]
    if pdk != KITS[kit]:
        raise InputError(path, "pdk", f"{pdk!r} is not the kit folder of {kit!r}")
    if not (pdk_root(path) / pdk).is_dir():
        raise InputError(path, "pdk", f"kit {pdk!r} is not installed under PDK_ROOT")
    if kit not in LAYER_KEYS:
        raise InputError(path, "kit", f"kit {kit!r} has no drawer in this release")

    check_keys(path, data, "", TOP_KEYS)
    grid = _integer(path, "grid", data["grid"])
    if grid <= 0:
        raise InputError(path, "grid", "must be positive")

    layers = data["layers"]
    check_keys(path, layers, "layers.", LAYER_KEYS[kit])
    for name, value in layers.items():
        if (not isinstance(value, list) or len(value) != 2
                or not all(isinstance(v, int) and 0 <= v < 65536 for v in value)):
            raise InputError(path, f"layers.{name}", f"must be [layer, datatype], got {value!r}")

    def named(key, value):
        if not isinstance(value, str) or value not in layers:
            raise InputError(path, key, f"layer {value!r} is not in [layers]")
        return value

    cuts = {}
    table(path, data, "cuts")
    for cut, joins in data["cuts"].items():
        named(f"cuts.{cut}", cut)
        check_keys(path, joins, f"cuts.{cut}.", CUT_KEYS)
        below = joins["below"]
        if not isinstance(below, list) or not below:
            raise InputError(path, f"cuts.{cut}.below", "must be a list of layers")
        cuts[cut] = (tuple(named(f"cuts.{cut}.below", name) for name in below),
                     named(f"cuts.{cut}.above", joins["above"]))

    labels = {}
    table(path, data, "labels")
    conductors = {name for below, above in cuts.values() for name in (*below, above)}
    for label, conductor in data["labels"].items():
        named(f"labels.{label}", label)
        if named(f"labels.{label}", conductor) not in conductors:
            raise InputError(path, f"labels.{label}", f"{conductor!r} is joined by no cut in [cuts]")
        labels[label] = conductor

    lef = {}
    table(path, data, "lef")
    for conductor, name in data["lef"].items():
        named(f"lef.{conductor}", conductor)
        if not isinstance(name, str) or not re.fullmatch(r"[A-Za-z][A-Za-z0-9_]*", name):
            raise InputError(path, f"lef.{conductor}", f"must be a LEF layer name, got {name!r}")
        lef[conductor] = name
    for label, conductor in labels.items():
        if conductor not in lef:
            raise InputError(path, f"labels.{label}", f"{conductor!r} has no LEF name in [lef]")

    check_keys(path, data["rings"], "rings.", RING_KEYS)
    ring_layers = data["rings"]["layers"]
    if not isinstance(ring_layers, list) or not ring_layers:
        raise InputError(path, "rings.layers", "must be a list of layers")
    rings = tuple(named("rings.layers", name) for name in ring_layers)

    bodies = {}
    table(path, data, "bodies")
    for marker, body in data["bodies"].items():
        named(f"bodies.{marker}", marker)
        check_keys(path, body, f"bodies.{marker}.", BODY_KEYS)
        conductor = named(f"bodies.{marker}.conductor", body["conductor"])
        if conductor not in conductors:
            raise InputError(path, f"bodies.{marker}.conductor", f"{conductor!r} is joined by no cut in [cuts]")
        overlap = _integer(path, f"bodies.{marker}.overlap", body["overlap"])
        if overlap < 0 or overlap % grid:
            raise InputError(path, f"bodies.{marker}.overlap", f"{overlap} nm is not a length on the {grid} nm grid")
        row = named(f"bodies.{marker}.row", body["row"])
        bodies[marker] = (conductor, overlap, row)

    plates = {}
    table(path, data, "plates")
    for top, plate in data["plates"].items():
        if named(f"plates.{top}", top) not in conductors:
            raise InputError(path, f"plates.{top}", f"{top!r} is joined by no cut in [cuts]")
        check_keys(path, plate, f"plates.{top}.", PLATE_KEYS)
        bottom = named(f"plates.{top}.bottom", plate["bottom"])
        if bottom not in conductors or bottom == top:
            raise InputError(path, f"plates.{top}.bottom", f"{bottom!r} is no other conductor joined by a cut in [cuts]")
        plates[top] = bottom

    routing = data["routing"]
    check_keys(path, routing, "routing.", ROUTING_KEYS)
    for name, value in routing.items():
        if value not in layers:
            raise InputError(path, f"routing.{name}", f"layer {value!r} is not in [layers]")

    rules = data["rules"]
    check_keys(path, rules, "rules.", RULE_KEYS[kit])
    for name, value in rules.items():
        _integer(path, f"rules.{name}", value)
        if value <= 0:
            raise InputError(path, f"rules.{name}", f"must be positive, got {value}")
        if not name.endswith("_area") and value % grid:
            raise InputError(path, f"rules.{name}", f"{value} nm is off the {grid} nm grid")

    devices = data["devices"]
    check_keys(path, devices, "devices.", DEVICE_KEYS)
    for name, value in devices.items():
        if not isinstance(value, str) or not value:
            raise InputError(path, f"devices.{name}", "must be a device name")

    figures = data["figures"]
    check_keys(path, figures, "figures.", FIGURE_KEYS[kit])
    for name, value in figures.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
            raise InputError(path, f"figures.{name}", f"must be a positive number, got {value!r}")

    return Tech(path, kit, pdk, grid, layers, cuts, labels, lef, rings, bodies, plates, routing, rules, devices,
                figures)


def load_kit(root, kit):
    """Read tech/<kit>.toml under the project's root, naming --root when the root holds no tech/ folder."""
    root = Path(root)
    path = root / "tech" / f"{kit}.toml"
    if not (root / "tech").is_dir():
        where = "the current folder" if root == Path(".") else str(root)
        raise InputError(path, None, f"file not found: {where} holds no tech/ folder, so give the project's root "
                                     f"with --root")
    return load(path)
