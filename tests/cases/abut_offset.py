# Deliberate test bug: draws a library of two cells whose diffusions near the VPWR edge come
# --gap um apart only when the 2-site cell sits 4 sites along the 6-site one, across the rail
# (the design review's DR10: 0.20 um against diff/tap.3's 0.27 um). The 6-site cell has no
# SYMMETRY, so it never takes an FS row and never meets itself across the rail; the 2-site
# cell's diffusion keeps 0.135 um from its edge, so that it meets itself 0.27 um apart.
from __future__ import annotations

import argparse
import sys

from synthetic import HEIGHT, write

LOW, HIGH = "abut_low_6", "abut_high_2"
LOW_DEPTH = 0.065


def draw(folder: str, gap: float = 0.20) -> None:
    high_depth = round(gap - LOW_DEPTH, 3)
    if high_depth < 0.135:
        raise SystemExit("abut_offset: the gap must leave the 2-site cell's diffusion 0.135 um from its edge")
    wells = [("nwell", (-0.19, 1.095, None, HEIGHT + 0.19)), ("psdm", (0, 1.095, None, HEIGHT + 0.19))]

    def shapes(sites, diff_x, depth):
        out = [(layer, (x0, y0, sites * 0.46 + (0.19 if layer == "nwell" else 0), y1))
               for layer, (x0, y0, _, y1) in wells]
        return out + [("diff", (diff_x, HEIGHT - depth - 0.30, diff_x + 0.15, HEIGHT - depth))]

    write(folder, [(LOW, 6, "", shapes(6, 2.225, LOW_DEPTH)), (HIGH, 2, "X", shapes(2, 0.385, high_depth))])


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="deliberate test bug: diffusions that meet at a 4-site offset")
    parser.add_argument("folder")
    parser.add_argument("--gap", type=float, default=0.20, help="um between the diffusions at the offset")
    args = parser.parse_args()
    draw(args.folder, args.gap)
    sys.exit(0)
