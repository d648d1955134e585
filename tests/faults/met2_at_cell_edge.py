# Deliberate test bug: draws a met2 bar 0.05 um inside a built cell's right edge, in place. The cell
# alone meets every met2 rule of the kit's deck; beside its own mirror image (N|FN) the two bars lie
# 0.10 um apart, under m2.2's 0.14 um, so the deck marks that seam and no other. Used by
# tests/test_abut_crosscheck.py.
from __future__ import annotations

import argparse
import sys

import klayout.db as db

MET2 = (69, 20)
BOUNDARY = (235, 4)
# the bar: 0.14 um wide (m2.1) and 0.60 um tall, so 0.084 um2 (m2.6 asks 0.0676)
WIDTH, HEIGHT, INSET, BOTTOM = 0.14, 0.60, 0.05, 0.90


def plant(path: str) -> None:
    layout = db.Layout()
    layout.read(path)
    (top,) = layout.top_cells()
    boundary = layout.find_layer(*BOUNDARY)
    if boundary is None or top.bbox_per_layer(boundary).empty():
        raise SystemExit(f"met2_at_cell_edge: {path} has no boundary on {BOUNDARY[0]}/{BOUNDARY[1]}")
    right = top.bbox_per_layer(boundary).right * layout.dbu
    bar = db.DBox(right - INSET - WIDTH, BOTTOM, right - INSET, BOTTOM + HEIGHT)
    top.shapes(layout.layer(*MET2)).insert(bar)
    layout.write(path)


def main(argv: list[str]) -> int:
    parser = argparse.ArgumentParser(description="deliberate test bug: a met2 bar 0.05 um inside a cell's right edge")
    parser.add_argument("gds", help="a built cell's GDS, damaged in place")
    plant(parser.parse_args(argv).gds)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
