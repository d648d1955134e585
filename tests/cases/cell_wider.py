# Deliberate test bug: widens a built cell's boundary by one grid step (0.005 um), in place.
# It damages the drawn GDS, not the LEF: the GDS is what `make` builds (lib/gds is never
# committed), and the LEF's SIZE is written from this boundary, so a generator that draws a
# cell a grid step wide starts here. Used by signoff's faults check and by tests/test_grid.py.
from __future__ import annotations

import argparse
import sys

import klayout.db as db

BOUNDARY = (235, 4)


def widen(path: str, dx_um: float = 0.005, layer: tuple[int, int] = BOUNDARY) -> None:
    layout = db.Layout()
    layout.read(path)
    (top,) = layout.top_cells()
    index = layout.find_layer(*layer)
    if index is None:
        raise SystemExit(f"cell_wider: {path} has no layer {layer[0]}/{layer[1]}")
    shapes = [s for s in top.shapes(index).each() if s.is_box() or s.is_polygon()]
    if len(shapes) != 1 or not shapes[0].polygon.is_box():
        raise SystemExit(f"cell_wider: {path} has no single boundary rectangle on {layer[0]}/{layer[1]}")
    box = shapes[0].polygon.bbox()
    dx = round(dx_um / layout.dbu)
    top.shapes(index).replace(shapes[0], db.Box(box.left, box.bottom, box.right + dx, box.top))
    layout.write(path)


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="deliberate test bug: a cell one grid step wider")
    parser.add_argument("gds")
    parser.add_argument("--dx", type=float, default=0.005, help="um added to the boundary's right side")
    args = parser.parse_args()
    widen(args.gds, args.dx)
    sys.exit(0)
