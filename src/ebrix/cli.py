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
        # a fixed timestamp keeps the GDS the same from run to run
        lib.write_gds(str(gds), timestamp=_EPOCH)
        try:
            text = lef_text(gds, g.NAME, g.PORTS, cls=getattr(g, "CLASS", "CORE"),
                            diffusion_inputs=frozenset(getattr(g, "DIFFUSION_INPUTS", ())))
        except LefError as exc:
            print(f"ebrix draw: {exc}", file=sys.stderr)
            return 2
        (out / "lef" / f"{g.NAME}.lef").write_text(text)
        print(f"drew {g.NAME}: {g.SITES} sites, {gds}", file=sys.stderr)
    (out / "techlef" / f"{SC7T.library}.tlef").write_text(site_lef())
    return 0


def report(findings: list, as_json: bool) -> int:
    """One line per finding on stdout; exit 1 with any, 0 with none."""
    from ebrix.findings import sort_key

    for finding in sorted(findings, key=sort_key):
        print(finding.json() if as_json else finding.line())
    return 1 if findings else 0


def cmd_wells(args: argparse.Namespace) -> int:
    from ebrix.checks import wells
    from ebrix.library import LibraryError, macro_classes, read_library

    try:
        library = read_library(args.library, check=wells.CHECK, profile=args.profile)
        limits = wells.latchup_limits(Path(args.tech) if args.tech else wells.kit_tech())
        plan = wells.tap_plan(library, args.platform, args.tap_cell, args.tap_distance, macro_classes(library))
        result = wells.run(library, plan, limits)
    except LibraryError as exc:
        print(f"ebrix wells: {exc}", file=sys.stderr)
        return 2
    except Exception:
        # a crash is no result: exit 2, so that it never reads as findings
        import traceback
        traceback.print_exc()
        print("ebrix wells: internal error", file=sys.stderr)
        return 2
    for line in wells.summary(library, result):
        print(line, file=sys.stderr)
    return report(result.findings, args.json)


def cmd_grid(args: argparse.Namespace) -> int:
    from ebrix.checks import grid
    from ebrix.library import LibraryError, library_tracks, read_library

    try:
        library = read_library(args.library, check=grid.CHECK, profile=args.profile)
        tracks = library_tracks(library, args.tracks)
        findings = grid.run(library, tracks)
    except LibraryError as exc:
        print(f"ebrix grid: {exc}", file=sys.stderr)
        return 2
    except Exception:
        # a crash is no result: exit 2, so that it never reads as findings
        import traceback
        traceback.print_exc()
        print("ebrix grid: internal error", file=sys.stderr)
        return 2
    print(f"grid: {len(library.cells)} cells of {library.profile.name} in {library.root},"
          f" tracks from {tracks.path or 'the profile'}: {len(findings)} findings", file=sys.stderr)
    return report(findings, args.json)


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
    w = sub.add_parser("wells", help="nwell continuity at each cell side and tap reach by the kit's latch-up rule")
    w.add_argument("library", help="a library folder; its views are found by extension, recursively")
    w.add_argument("--profile", help="a library profile by name (default: found from the LEF SITE)")
    w.add_argument("--platform", help="an ORFS platform folder whose tapcell.tcl and config.mk give the tap cell"
                                      " and distance (default: the profile's, in the library folder or above it)")
    w.add_argument("--tap-cell", help="the tap cell (default: the platform's, else the library's one WELLTAP MACRO)")
    w.add_argument("--tap-distance", type=float, help="tapcell's -distance in um (default: the platform's)")
    w.add_argument("--tech", help="the kit's Magic tech file for LU.2 and LU.3"
                                  " (default: $PDK_ROOT/$PDK/libs.tech/magic/$PDK.tech)")
    w.add_argument("--json", action="store_true", help="one JSON record per finding and line")
    w.set_defaults(func=cmd_wells)
    g = sub.add_parser("grid", help="the 0.005 um grid, widths in whole sites, li1 pins on their tracks")
    g.add_argument("library", help="a library folder; its views are found by extension, recursively")
    g.add_argument("--profile", help="a library profile by name (default: found from the LEF SITE)")
    g.add_argument("--tracks", help="a tracks.toml (default: the profile's tracks, or its tracks file"
                                    " in the library folder or above it)")
    g.add_argument("--json", action="store_true", help="one JSON record per finding and line")
    g.set_defaults(func=cmd_grid)
    args = p.parse_args(argv)
    return args.func(args)


if __name__ == "__main__":
    sys.exit(main())
