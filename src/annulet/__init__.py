"""Annulet layout primitives for differential RF stages."""

__version__ = "0.1.0"
