# Draws small test libraries for tests/cases and tests/test_abut.py: cells of ebrix_sc7t's
# site and height with a boundary, li1 and met1 rails, the given shapes and a LEF MACRO of the
# given SYMMETRY.
from __future__ import annotations

from pathlib import Path

import gdstk

SITE, HEIGHT = 0.46, 2.38
LAYERS = {"nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44), "li1": (67, 20),
          "met1": (68, 20), "met2": (69, 20),
          "nsdm": (93, 44), "psdm": (94, 20), "boundary": (235, 4)}


def cell_lef(name: str, sites: int, symmetry: str, rows: int = 1) -> str:
    statement = f"  SYMMETRY {symmetry} ;\n" if symmetry else ""
    return (f"MACRO {name}\n  CLASS CORE ;\n  ORIGIN 0 0 ;\n  SIZE {sites * SITE:.3f} BY {rows * HEIGHT:.3f} ;\n"
            f"{statement}  SITE ebrix_sc7t_site ;\nEND {name}\n")


def write(folder: Path | str, cells: list[tuple[str, int, str, list[tuple[str, tuple[float, ...]]]]]) -> Path:
    """Each cell as (name, sites, symmetry, [(layer, (x0, y0, x1, y1)), ...]); one GDS and one LEF file."""
    folder = Path(folder)
    (folder / "gds").mkdir(parents=True, exist_ok=True)
    (folder / "lef").mkdir(parents=True, exist_ok=True)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    lef = "VERSION 5.7 ;\n"
    for name, sites, symmetry, shapes in cells:
        cell = library.new_cell(name)
        layer, datatype = LAYERS["boundary"]
        cell.add(gdstk.rectangle((0, 0), (sites * SITE, HEIGHT), layer=layer, datatype=datatype))
        for rail, half in (("li1", 0.085), ("met1", 0.24)):
            layer, datatype = LAYERS[rail]
            for y in (0, HEIGHT):
                cell.add(gdstk.rectangle((0, y - half), (sites * SITE, y + half), layer=layer, datatype=datatype))
        for shape, (x0, y0, x1, y1) in shapes:
            layer, datatype = LAYERS[shape]
            cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))
        lef += cell_lef(name, sites, symmetry)
    library.write_gds(str(folder / "gds" / "cells.gds"))
    (folder / "lef" / "cells.lef").write_text(lef + "END LIBRARY\n")
    return folder
