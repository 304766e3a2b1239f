"""Block recipe loader"""

from dataclasses import dataclass
from pathlib import Path

from annulet.inputs import InputError, check_keys, read_toml
from annulet.tech import KITS

DIFFPAIR_KEYS = {"fingers", "finger_width", "length", "dummies"}


@dataclass(frozen=True)
class DiffPairRecipe:
    fingers: int        # per device, a multiple of 4 for ABBA units of two fingers
    finger_width: int   # nm
    length: int         # nm
    dummies: int        # dummy gates at each row end


@dataclass(frozen=True)
class Recipe:
    path: Path
    kit: str
    diffpair: DiffPairRecipe


def _positive_int(path, key, value):
    if isinstance(value, bool) or not isinstance(value, int) or value <= 0:
        raise InputError(path, key, f"must be a positive integer, got {value!r}")
    return value


def load(path, tech):
    """Read and check a recipe against its technology; raise InputError naming file, key and reason."""
    path = Path(path)
    data = read_toml(path)
    check_keys(path, data, "", {"kit", "diffpair"})
    kit = data["kit"]
    if kit not in KITS:
        raise InputError(path, "kit", f"kit {kit!r} is not installed (known: {', '.join(KITS)})")
    if kit != tech.kit:
        raise InputError(path, "kit", f"recipe is for {kit!r} but the technology is {tech.kit!r}")

    table = data["diffpair"]
    check_keys(path, table, "diffpair.", DIFFPAIR_KEYS)
    values = {key: _positive_int(path, f"diffpair.{key}", table[key]) for key in DIFFPAIR_KEYS}
    for key in ("finger_width", "length"):
        if values[key] % tech.grid:
            raise InputError(path, f"diffpair.{key}", f"{values[key]} nm is off the {tech.grid} nm grid")
    if values["fingers"] % 4:
        raise InputError(path, "diffpair.fingers",
                         f"{values['fingers']} is not a multiple of 4 (ABBA units of two fingers)")

    # Refuse a gate shorter than the kit's poly width
    shortest = tech.rules["poly_width"]
    if values["length"] < shortest:
        raise InputError(path, "diffpair.length",
                         f"gate length {values['length']} nm is under the poly_width rule of {shortest} nm")

    return Recipe(path, kit, DiffPairRecipe(**values))
