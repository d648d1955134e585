from __future__ import annotations

import gdstk

from ebrix.draw.template import new_cell

CLASS = "CORE SPACER"
PORTS = [
    ("VPWR", "INOUT", "POWER"),
    ("VGND", "INOUT", "GROUND"),
]
FUNCTIONS: dict[str, str] = {}


class Filler:
    """A filler of some sites: the template alone, so that it abuts every row cell."""

    CLASS = CLASS
    PORTS = PORTS
    FUNCTIONS = FUNCTIONS

    def __init__(self, sites: int):
        self.SITES = sites
        self.NAME = f"ebrix_sc7t__fill_{sites}"

    def draw(self) -> gdstk.Cell:
        return new_cell(self.NAME, self.SITES)


FILL_1 = Filler(1)
FILL_2 = Filler(2)
