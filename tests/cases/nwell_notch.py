# Deliberate test bug: cuts a notch out of a built cell's nwell at one side, in place: from the
# well's lower edge up by --height, and from past the well's end to --inset inside the boundary.
# The notch leaves the well in one piece; a neighbour's well then meets it with a gap of
# --inset minus the neighbour's overhang. Used by signoff's faults check and by tests/test_abut.py.
from __future__ import annotations

import argparse
import sys

import klayout.db as db

NWELL, BOUNDARY = (64, 20), (235, 4)


def notch(path: str, inset_um: float = 0.30, height_um: float = 0.40, side: str = "right") -> None:
    layout = db.Layout()
    layout.read(path)
    (top,) = layout.top_cells()
    wells, outline = (layout.find_layer(*layer) for layer in (NWELL, BOUNDARY))
    if wells is None or outline is None:
        raise SystemExit(f"nwell_notch: {path} has no nwell {NWELL} or no boundary {BOUNDARY}")
    well = db.Region(top.shapes(wells)).merged()
    box = top.bbox_per_layer(outline)
    if well.is_empty() or box.empty():
        raise SystemExit(f"nwell_notch: {path} has no nwell shape or no boundary shape")
    inset, height = round(inset_um / layout.dbu), round(height_um / layout.dbu)
    reach = well.bbox()
    bottom = reach.bottom
    if side == "right":
        cut = db.Box(box.right - inset, bottom - 1, reach.right + 1, bottom + height)
    else:
        cut = db.Box(reach.left - 1, bottom - 1, box.left + inset, bottom + height)
    top.shapes(wells).clear()
    top.shapes(wells).insert(well - db.Region(cut))
    layout.write(path)


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="deliberate test bug: a notch in a cell's nwell at its side")
    parser.add_argument("gds")
    parser.add_argument("--inset", type=float, default=0.30, help="um the notch reaches inside the boundary")
    parser.add_argument("--height", type=float, default=0.40, help="um the notch rises from the well's lower edge")
    parser.add_argument("--side", choices=("right", "left"), default="right")
    args = parser.parse_args()
    notch(args.gds, args.inset, args.height, args.side)
    sys.exit(0)
