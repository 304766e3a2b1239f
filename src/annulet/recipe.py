"""Block recipe loader"""

from dataclasses import dataclass
from pathlib import Path

from annulet.inputs import InputError, check_keys, read_toml
from annulet.tech import KITS


@dataclass(frozen=True)
class DiffPairRecipe:
    fingers: int        # per device, a multiple of 4 for ABBA units of two fingers
    finger_width: int   # nm
    length: int         # nm
    dummies: int        # dummy gates at each row end


@dataclass(frozen=True)
class TailMirrorRecipe:
    ratio: int              # N, MT units per MR unit, a multiple of 4
    finger_width: int       # nm; a unit is two fingers around a shared drain
    length: int             # nm
    dummies: int            # dummy gates at each row end
    reference_current: int  # uA into MR

    @property
    def tail_current(self):
        """Tail current in uA, N times the reference."""
        return self.ratio * self.reference_current


@dataclass(frozen=True)
class ResistorPairRecipe:
    segments: int       # per resistor, in parallel, a multiple of 4 for ABBA BAAB
    width: int          # nm
    length: int         # nm, the body between the heads
    dummies: int        # dummy segments at each row end


@dataclass(frozen=True)
class CxPairRecipe:
    width: int          # nm, each MIM's top plate along x
    length: int         # nm, each MIM's top plate along y


@dataclass(frozen=True)
class BiasRecipe:
    vcm: int            # mV, the input common mode that the benches set through RG1 and RG2


@dataclass(frozen=True)
class Recipe:
    path: Path
    kit: str
    diffpair: DiffPairRecipe
    tailmirror: TailMirrorRecipe
    loadpair: ResistorPairRecipe
    biaspair: ResistorPairRecipe
    cxpair: CxPairRecipe
    bias: BiasRecipe


TABLES = {"diffpair": DiffPairRecipe, "tailmirror": TailMirrorRecipe,
          "loadpair": ResistorPairRecipe, "biaspair": ResistorPairRecipe, "cxpair": CxPairRecipe,
          "bias": BiasRecipe}
LENGTHS = {"finger_width", "length", "width"}


def _positive_int(path, key, value):
    if isinstance(value, bool) or not isinstance(value, int) or value <= 0:
        raise InputError(path, key, f"must be a positive integer, got {value!r}")
    return value


def _table(path, data, name, tech):
    """One table's values, each a positive integer and each length on the grid."""
    kind = TABLES[name]
    keys = set(kind.__dataclass_fields__)
    table = data[name]
    check_keys(path, table, f"{name}.", keys)
    values = {key: _positive_int(path, f"{name}.{key}", table[key]) for key in keys}
    for key in sorted(keys & LENGTHS):
        if values[key] % tech.grid:
            raise InputError(path, f"{name}.{key}", f"{values[key]} nm is off the {tech.grid} nm grid")
    return values


def _multiple(path, key, value, of, why):
    if value % of:
        raise InputError(path, key, f"{value} is not a multiple of {of} ({why})")


def _gate_length(path, key, value, tech):
    """Refuse a gate shorter than the kit's poly width."""
    shortest = tech.rules["poly_width"]
    if value < shortest:
        raise InputError(path, key, f"gate length {value} nm is under the poly_width rule of {shortest} nm")


def load(path, tech):
    """Read and check a recipe against its technology; raise InputError naming file, key and reason."""
    path = Path(path)
    data = read_toml(path)
    check_keys(path, data, "", {"kit", *TABLES})
    kit = data["kit"]
    if kit not in KITS:
        raise InputError(path, "kit", f"kit {kit!r} is not installed (known: {', '.join(KITS)})")
    if kit != tech.kit:
        raise InputError(path, "kit", f"recipe is for {kit!r} but the technology is {tech.kit!r}")
    values = {name: _table(path, data, name, tech) for name in TABLES}

    pair = values["diffpair"]
    _multiple(path, "diffpair.fingers", pair["fingers"], 4, "ABBA units of two fingers")
    _gate_length(path, "diffpair.length", pair["length"], tech)

    mirror = values["tailmirror"]
    _multiple(path, "tailmirror.ratio", mirror["ratio"], 4, "so that N and N / 2 both split evenly about MR")
    _gate_length(path, "tailmirror.length", mirror["length"], tech)

    # Refuse a resistor narrower than the kit's precision resistor
    narrowest = tech.rules["resistor_width"]
    for name in ("loadpair", "biaspair"):
        resistor = values[name]
        _multiple(path, f"{name}.segments", resistor["segments"], 4,
                  "ABBA BAAB segments, so that each side ends the row once")
        if resistor["width"] < narrowest:
            raise InputError(path, f"{name}.width",
                             f"{resistor['width']} nm is under the resistor_width rule of {narrowest} nm")

    # Refuse a MIM narrower than the kit's top plate
    smallest = tech.rules["capm_width"]
    for key in ("width", "length"):
        if values["cxpair"][key] < smallest:
            raise InputError(path, f"cxpair.{key}",
                             f"{values['cxpair'][key]} nm is under the capm_width rule of {smallest} nm (capm.1)")

    return Recipe(path, kit, *(TABLES[name](**values[name]) for name in TABLES))
