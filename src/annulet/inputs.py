"""Input files and their errors"""

import tomllib
from pathlib import Path


class InputError(Exception):
    """A technology file or recipe that cannot be used, naming file, key and reason; key None is the whole file."""

    def __init__(self, path, key, reason):
        self.path = str(path)
        self.key = key
        self.reason = reason
        super().__init__(f"{self.path}: {reason}" if key is None else f"{self.path}: {key}: {reason}")


def read_toml(path):
    """Parse a TOML file, turning a missing or garbled file into an InputError."""
    path = Path(path)
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise InputError(path, None, "file not found") from None
    except tomllib.TOMLDecodeError as error:
        raise InputError(path, None, f"not valid TOML ({error})") from None


def check_keys(path, table, prefix, required):
    """Refuse an unknown key first, then a missing one."""
    if not isinstance(table, dict):
        raise InputError(path, prefix.rstrip(".") or None, "must be a table")
    for key in table:
        if key not in required:
            raise InputError(path, prefix + key, "unknown key")
    for key in sorted(required):
        if key not in table:
            raise InputError(path, prefix + key, "missing key")
