"""Resistance extraction of the drawn blocks and its comparison with sign-off's extraction."""
