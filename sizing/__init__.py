"""Sizing of the viobiq core from ngspice sweeps of the kit's devices."""


class SizingError(Exception):
    """Raised on a missing, incomplete or unreadable input."""
