# Deliberate test bug: moves one li1 pin of a built cell whole by dx in x, in place: every
# li1 shape (67/20) of its net, its pin shapes (67/16) and its label (67/5). The pin's net is
# the li1 that touches the pin shapes under its label. Used by tests/test_grid.py (third
# review, TR3).
from __future__ import annotations

import argparse
import sys

import klayout.db as db

LI1, PIN, LABEL = (67, 20), (67, 16), (67, 5)


def shift(path: str, pin: str, dx_um: float) -> None:
    layout = db.Layout()
    layout.read(path)
    (top,) = layout.top_cells()
    li1, pins, labels = (layout.find_layer(*layer) for layer in (LI1, PIN, LABEL))
    texts = [s for s in top.shapes(labels).each() if s.is_text() and s.text.string == pin]
    if not texts:
        raise SystemExit(f"pin_shift_whole: {path} has no li1 label {pin}")
    under = db.Region(top.shapes(pins)).merged().interacting(db.Texts([t.text for t in texts]))
    if under.is_empty():
        raise SystemExit(f"pin_shift_whole: {path} has no pin shape under the label {pin}")
    net = db.Region(top.shapes(li1)).merged().interacting(under)
    dx = round(dx_um / layout.dbu)
    moved = 0
    for index, region in ((li1, net), (pins, under)):
        shapes = top.shapes(index)
        for s in [s for s in shapes.each() if (s.is_box() or s.is_polygon())
                  and not db.Region(s.polygon).interacting(region).is_empty()]:
            shapes.replace(s, s.polygon.moved(dx, 0))
            moved += 1
    for t in texts:
        top.shapes(labels).replace(t, t.text.moved(dx, 0))
    if not moved:
        raise SystemExit(f"pin_shift_whole: {path} pin {pin} has no shape to move")
    layout.write(path)


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="deliberate test bug: an li1 pin moved whole off its track")
    parser.add_argument("gds")
    parser.add_argument("--pin", required=True)
    parser.add_argument("--dx", type=float, default=0.005, help="um the pin moves in x")
    args = parser.parse_args()
    shift(args.gds, args.pin, args.dx)
    sys.exit(0)
