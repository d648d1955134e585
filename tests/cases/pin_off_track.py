# Deliberate test bug: moves one li1 pin's bar of a built cell by one grid step (0.005 um) in x,
# in place: its shape on li1 (67/20), its pin shape (67/16) and its label (67/5). Used by
# signoff's faults check and by tests/test_grid.py.
from __future__ import annotations

import argparse
import sys

import klayout.db as db

LI1, PIN, LABEL = (67, 20), (67, 16), (67, 5)


def shift(path: str, pin: str = "A", dx_um: float = 0.005, grow_um: float = 0.0) -> None:
    """Move the bar by dx_um; grow_um widens it on both sides instead of moving it."""
    layout = db.Layout()
    layout.read(path)
    (top,) = layout.top_cells()
    li1, pins, labels = (layout.find_layer(*layer) for layer in (LI1, PIN, LABEL))
    texts = [s for s in top.shapes(labels).each() if s.is_text() and s.text.string == pin]
    if not texts:
        raise SystemExit(f"pin_off_track: {path} has no li1 label {pin}")
    bars = {s.polygon.bbox() for s in top.shapes(pins).each()
            if (s.is_box() or s.is_polygon()) and s.polygon.is_box()
            and any(s.polygon.bbox().contains(t.text.position()) for t in texts)}
    if len(bars) != 1:
        raise SystemExit(f"pin_off_track: {path} pin {pin} has {len(bars)} pin rectangles under its label, not one")
    (bar,) = bars
    dx, grow = round(dx_um / layout.dbu), round(grow_um / layout.dbu)
    moved = db.Box(bar.left + dx - grow, bar.bottom, bar.right + dx + grow, bar.top)
    for index in (li1, pins):
        same = [s for s in top.shapes(index).each() if (s.is_box() or s.is_polygon()) and s.polygon.is_box()
                and s.polygon.bbox() == bar]
        if not same:
            raise SystemExit(f"pin_off_track: {path} has no shape on {layout.get_info(index)} equal to pin {pin}'s bar")
        for s in same:
            top.shapes(index).replace(s, moved)
    for t in texts:
        top.shapes(labels).replace(t, t.text.moved(dx, 0))
    layout.write(path)


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="deliberate test bug: an li1 pin bar off its track")
    parser.add_argument("gds")
    parser.add_argument("--pin", default="A")
    parser.add_argument("--dx", type=float, default=0.005, help="um the bar moves in x")
    parser.add_argument("--grow", type=float, default=0.0, help="um the bar grows on each side")
    args = parser.parse_args()
    shift(args.gds, args.pin, args.dx, args.grow)
    sys.exit(0)
