"""Kit-agnostic layout primitives"""

from annulet.primitives.diffpair import DiffPair
from annulet.primitives.guardring import GuardRing
from annulet.primitives.taprow import TapRow

__all__ = ["DiffPair", "GuardRing", "TapRow"]
