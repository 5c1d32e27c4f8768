"""Waveform measurements for the viobiq testbenches."""


class MeasureError(Exception):
    """A measurement could not be made from the data given."""
