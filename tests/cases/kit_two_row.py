# Deliberate test bug: adds an li1 bar to the kit's two-row cell lpflow_lsbuf_lh_isowell_4 (5.44 um),
# in place, in its upper row, --inset um inside its right side at the height where tap_1 has li1
# 0.085 um inside its left side when tap_1 sits in that row, flipped (FS). With --inset 0.080 the
# two are 0.165 um apart, under li.3's 0.17 um. Used by tests/test_abut.py on the cut kit library.
from __future__ import annotations

import argparse
import sys

import klayout.db as db

CELL = "sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4"
LI1 = (67, 20)
WIDTH, BAR = 7.36, (4.70, 5.00)


def add_bar(path: str, inset_um: float = 0.080) -> None:
    layout = db.Layout()
    layout.read(path)
    cell = layout.cell(CELL)
    if cell is None:
        raise SystemExit(f"kit_two_row: {path} has no cell {CELL}")
    right = WIDTH - inset_um
    cell.shapes(layout.layer(*LI1)).insert(db.DBox(right - 0.17, BAR[0], right, BAR[1]))
    layout.write(path)


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="deliberate test bug: li1 near the side of a two-row cell")
    parser.add_argument("gds")
    parser.add_argument("--inset", type=float, default=0.080, help="um from the cell's right side to the bar")
    args = parser.parse_args()
    add_bar(args.gds, args.inset)
    sys.exit(0)
