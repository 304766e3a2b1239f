"""Block recipe loader"""

import tomllib
from dataclasses import dataclass
from pathlib import Path

from annulet.errors import InputError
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
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except FileNotFoundError:
        raise InputError(path, "-", "file not found") from None
    except tomllib.TOMLDecodeError as error:
        raise InputError(path, "-", f"not valid TOML ({error})") from None

    for key in data:
        if key not in ("kit", "diffpair"):
            raise InputError(path, key, "unknown key")
    for key in ("kit", "diffpair"):
        if key not in data:
            raise InputError(path, key, "missing key")
    kit = data["kit"]
    if kit not in KITS:
        raise InputError(path, "kit", f"kit {kit!r} is not installed (known: {', '.join(KITS)})")
    if kit != tech.kit:
        raise InputError(path, "kit", f"recipe is for {kit!r} but the technology is {tech.kit!r}")

    table = data["diffpair"]
    if not isinstance(table, dict):
        raise InputError(path, "diffpair", "must be a table")
    for key in table:
        if key not in DIFFPAIR_KEYS:
            raise InputError(path, f"diffpair.{key}", "unknown key")
    for key in sorted(DIFFPAIR_KEYS):
        if key not in table:
            raise InputError(path, f"diffpair.{key}", "missing key")
    values = {key: _positive_int(path, f"diffpair.{key}", table[key]) for key in DIFFPAIR_KEYS}
    for key in ("finger_width", "length"):
        if values[key] % tech.grid:
            raise InputError(path, f"diffpair.{key}", f"{values[key]} nm is off the {tech.grid} nm grid")
    if values["fingers"] % 4:
        raise InputError(path, "diffpair.fingers",
                         f"{values['fingers']} is not a multiple of 4 (ABBA units of two fingers)")
    return Recipe(path, kit, DiffPairRecipe(**values))
