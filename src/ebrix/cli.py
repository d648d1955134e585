from __future__ import annotations

import argparse
import sys
from pathlib import Path

import gdstk


def cmd_draw(args: argparse.Namespace) -> int:
    from ebrix.cells import GENERATORS
    from ebrix.draw.lef import LefError, lef_text, site_lef
    from ebrix.tech.sky130 import SC7T

    out = Path(args.out_dir)
    (out / "gds").mkdir(parents=True, exist_ok=True)
    (out / "lef").mkdir(parents=True, exist_ok=True)
    (out / "techlef").mkdir(parents=True, exist_ok=True)
    for g in GENERATORS:
        cell = g.draw()
        lib = gdstk.Library(unit=1e-6, precision=1e-9)
        lib.add(cell)
        gds = out / "gds" / f"{g.NAME}.gds"
        # a fixed timestamp keeps the GDS the same from run to run (the Liberty stamp reads it)
        lib.write_gds(str(gds), timestamp=_EPOCH)
        try:
            text = lef_text(gds, g.NAME, g.PORTS, cls=getattr(g, "CLASS", "CORE"))
        except LefError as exc:
            print(f"ebrix draw: {exc}", file=sys.stderr)
            return 2
        (out / "lef" / f"{g.NAME}.lef").write_text(text)
        print(f"drew {g.NAME}: {g.SITES} sites, {gds}", file=sys.stderr)
    (out / "techlef" / f"{SC7T.library}.tlef").write_text(site_lef())
    return 0


def _epoch():
    import datetime
    return datetime.datetime(2026, 1, 1)


_EPOCH = _epoch()


def main(argv: list[str] | None = None) -> int:
    p = argparse.ArgumentParser(prog="ebrix", description="QA for standard-cell libraries; draws ebrix_sc7t.")
    sub = p.add_subparsers(dest="cmd", required=True)
    d = sub.add_parser("draw", help="draw every ebrix_sc7t cell: OUT_DIR/gds/CELL.gds, OUT_DIR/lef/CELL.lef")
    d.add_argument("out_dir")
    d.set_defaults(func=cmd_draw)
    args = p.parse_args(argv)
    return args.func(args)


if __name__ == "__main__":
    sys.exit(main())
