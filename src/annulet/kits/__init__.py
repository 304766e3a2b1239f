"""Device drawers, one per kit"""

from annulet.kits import sky130

DRAWERS = {"sky130": sky130.Drawer}


def drawer(tech):
    """Return the device drawer for the technology's kit."""
    if tech.kit not in DRAWERS:
        raise ValueError(f"{tech.path}: kit: no device drawer for {tech.kit!r}")
    return DRAWERS[tech.kit](tech)
