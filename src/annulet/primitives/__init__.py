"""Kit-agnostic layout primitives"""

from annulet.primitives.cxpair import CxPair
from annulet.primitives.diffpair import DiffPair
from annulet.primitives.driver import Driver
from annulet.primitives.guardring import GuardRing
from annulet.primitives.resistorpair import ResistorPair, bias_pair, load_pair
from annulet.primitives.tailmirror import TailMirror
from annulet.primitives.taprow import TapRow

__all__ = ["CxPair", "DiffPair", "Driver", "GuardRing", "ResistorPair", "TailMirror", "TapRow", "bias_pair", "load_pair"]
