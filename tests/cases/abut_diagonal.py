# Deliberate test bug: draws a library of two cells whose corners meet across a seam --across um
# apart and --along um offset along it. Side by side they are li1 corners (the second review's SR3:
# 0.100 and 0.050 um, 0.112 um against li.3's 0.17 um); across the VPWR rail, where li1 is the
# rail's, they are met2 corners under met2.2 (0.14 um). The first cell comes nearer its edge than
# half the rule, so it has no SYMMETRY and meets neither its own mirror image nor itself across
# the rail; the second keeps half the rule and may be flipped (about x alone across the rail, so
# that its mirror image about y comes nowhere near the first). The met2 bars are 0.06 um wide,
# under met2's width rule, which abut does not judge, so that the next site offset stays clear.
from __future__ import annotations

import argparse
import sys

from synthetic import HEIGHT, write

FIRST, SECOND = "abut_first_3", "abut_second_3"
HALF = {"side": 0.085, "rail": 0.07}


def draw(folder: str, across: float = 0.100, along: float = 0.050, seam: str = "side") -> None:
    second_depth = HALF[seam]
    first_depth = round(across - second_depth, 3)
    if first_depth < 0:
        raise SystemExit(f"abut_diagonal: --across must be at least {second_depth} um across a {seam} seam")
    width = 3 * 0.46
    if seam == "side":
        first = ("li1", (width - first_depth - 0.17, 0.80, width - first_depth, 1.00))
        second = ("li1", (second_depth, 1.00 + along, second_depth + 0.17, 1.20 + along))
    else:
        first = ("met2", (0.50, HEIGHT - first_depth - 0.30, 0.56, HEIGHT - first_depth))
        second = ("met2", (0.56 + along, HEIGHT - second_depth - 0.30, 0.62 + along, HEIGHT - second_depth))
    write(folder, [(FIRST, 3, "", [first]), (SECOND, 3, "X Y" if seam == "side" else "X", [second])])


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="deliberate test bug: corners that meet diagonally across a seam")
    parser.add_argument("folder")
    parser.add_argument("--across", type=float, default=0.100, help="um between the corners across the seam")
    parser.add_argument("--along", type=float, default=0.050, help="um between the corners along the seam")
    parser.add_argument("--seam", choices=("side", "rail"), default="side")
    args = parser.parse_args()
    draw(args.folder, args.across, args.along, args.seam)
    sys.exit(0)
