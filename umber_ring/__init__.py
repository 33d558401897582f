"""umber-ring: characterises sky130 hd and hdll cells in ngspice and writes Liberty."""

from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
"""The project's root: cells.toml, build/, libs/ and signoff/ live here."""


class UmberError(Exception):
    """A failure that stops the job; its message names the file, cell or attribute concerned."""
