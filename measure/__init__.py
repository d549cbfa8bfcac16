"""Measurements on ngspice raw files: reading them (raw) and the figures taken from them (figures)."""
