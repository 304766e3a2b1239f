"""Geometry checks on built GDS"""
