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


def report(findings: list, as_json: bool, also: list | None = None) -> int:
    """One line per finding on stdout, with `also` lines among them; exit 1 with any finding, 0 with none."""
    from ebrix.findings import sort_key

    for finding in sorted(findings + (also or []), key=sort_key):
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


def cmd_abut(args: argparse.Namespace) -> int:
    from ebrix.checks import abut
    from ebrix.library import LibraryError, read_library

    def progress(text: str) -> None:
        print(text, file=sys.stderr, flush=True)

    try:
        library = read_library(args.library, check=abut.CHECK, profile=args.profile)
        findings, stats = abut.run(library, args.rows, progress)
    except LibraryError as exc:
        print(f"ebrix abut: {exc}", file=sys.stderr)
        return 2
    except Exception:
        # a crash is no result: exit 2, so that it never reads as findings
        import traceback
        traceback.print_exc()
        print("ebrix abut: internal error", file=sys.stderr)
        return 2
    print(f"abut: {library.profile.name} in {library.root}, {args.rows} rows: {stats.line()}:"
          f" {len(findings)} findings", file=sys.stderr)
    return report(findings, args.json)


def cmd_pins(args: argparse.Namespace) -> int:
    from ebrix.checks import pins
    from ebrix.library import LibraryError, library_tracks, read_library

    try:
        library = read_library(args.library, check=pins.CHECK, profile=args.profile)
        tracks = library_tracks(library, args.tracks)
        findings, judged = pins.run(library, tracks)
    except LibraryError as exc:
        print(f"ebrix pins: {exc}", file=sys.stderr)
        return 2
    except Exception:
        # a crash is no result: exit 2, so that it never reads as findings
        import traceback
        traceback.print_exc()
        print("ebrix pins: internal error", file=sys.stderr)
        return 2
    few = sum(pin.legal < pins.ENOUGH for pin in judged)
    print(f"pins: {len(judged)} pins judged in {len(library.cells)} cells of {library.profile.name} in"
          f" {library.root}, tracks from {tracks.path or 'the profile'}: {few} with fewer than {pins.ENOUGH}"
          f" legal hit points, {len(findings)} findings", file=sys.stderr)
    also = [line for line, pin in zip(pins.counts(judged), judged) if pin.legal >= pins.ENOUGH] if args.all else []
    return report(findings, args.json, also)


def cmd_lefgds(args: argparse.Namespace) -> int:
    from ebrix.checks import lefgds
    from ebrix.library import LibraryError, read_files, read_library

    try:
        if len(args.paths) == 1:
            library = read_library(args.paths[0], check=lefgds.CHECK, profile=args.profile)
        elif len(args.paths) == 2:
            library = read_files(args.paths, check=lefgds.CHECK, profile=args.profile)
        else:
            raise LibraryError(f"give a library folder, or a LEF and a GDS file, not {len(args.paths)} paths")
        findings = lefgds.run(library)
    except LibraryError as exc:
        print(f"ebrix lefgds: {exc}", file=sys.stderr)
        return 2
    except Exception:
        # a crash is no result: exit 2, so that it never reads as findings
        import traceback
        traceback.print_exc()
        print("ebrix lefgds: internal error", file=sys.stderr)
        return 2
    paired = sum(1 for cell in library.cells.values() if cell.gds is not None and cell.lef is not None)
    print(f"lefgds: {paired} paired cells of {library.profile.name} in {' '.join(args.paths)}:"
          f" {len(findings)} findings", file=sys.stderr)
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
    g = sub.add_parser("grid", help="the 0.005 um grid, widths in whole sites, each signal pin on a hit point")
    g.add_argument("library", help="a library folder; its views are found by extension, recursively")
    g.add_argument("--profile", help="a library profile by name (default: found from the LEF SITE)")
    g.add_argument("--tracks", help="a tracks.toml (default: the profile's tracks, or its tracks file"
                                    " in the library folder or above it)")
    g.add_argument("--json", action="store_true", help="one JSON record per finding and line")
    g.set_defaults(func=cmd_grid)
    from ebrix.checks.abut import HELP as ABUT_HELP
    a = sub.add_parser("abut", help="every ordered cell pair side by side and across flipped rows",
                       description=ABUT_HELP)
    a.add_argument("library", help="a library folder; its views are found by extension, recursively")
    a.add_argument("--rows", type=int, choices=(1, 2, 3), default=3,
                   help="1: side by side; 2: and across the VPWR rail; 3: and across the VGND rail (default)")
    a.add_argument("--profile", help="a library profile by name (default: found from the LEF SITE)")
    a.add_argument("--json", action="store_true", help="one JSON record per finding and line")
    a.set_defaults(func=cmd_abut)
    n = sub.add_parser(
        "pins", help="legal li1/mcon hit points per signal pin; pins with fewer than two",
        description="Counts each signal pin's hit points: crossings of li1 x-tracks and met1 y-tracks where an"
                    " mcon lies inside the pin's li1, legal when its met1 landing keeps met1 spacing to the cell's"
                    " other met1 and the mcon keeps mcon spacing to the cell's mcons. A met1-only pin is judged"
                    " one level up, by via on met2 x-tracks and met1 y-tracks. It reads from the LEF each PIN's"
                    " USE (POWER and GROUND pins are not judged) and its PORT layers, and from the GDS the pin's"
                    " label (li1 67/5, met1 68/5), its pin shapes under the label (67/16, 68/16), the drawn"
                    " li1 or met1 (67/20, 68/20) that touches them, and the cell's mcon (67/44), met1, via"
                    " (68/44) and met2 (69/20). LEF PORT rectangles and OBS are not read.")
    n.add_argument("library", help="a library folder; its views are found by extension, recursively")
    n.add_argument("--profile", help="a library profile by name (default: found from the LEF SITE)")
    n.add_argument("--tracks", help="a tracks.toml (default: the profile's tracks, or its tracks file"
                                    " in the library folder or above it)")
    n.add_argument("--all", action="store_true", help="a line with every judged pin's count, not only the findings")
    n.add_argument("--json", action="store_true", help="one JSON record per line")
    n.set_defaults(func=cmd_pins)
    from ebrix.checks.lefgds import HELP as LEFGDS_HELP
    lg = sub.add_parser("lefgds", help="LEF SIZE, PINs and OBS against the GDS of each cell",
                        description=LEFGDS_HELP, formatter_class=argparse.RawDescriptionHelpFormatter,
                        usage="ebrix lefgds [-h] [--profile PROFILE] [--json] (LIB | CELL.lef CELL.gds)")
    lg.add_argument("paths", nargs="+", metavar="LIB | CELL.lef CELL.gds",
                    help="a library folder (its views found by extension, recursively), or a LEF and a GDS file")
    lg.add_argument("--profile", help="a library profile by name (default: found from the LEF SITE)")
    lg.add_argument("--json", action="store_true", help="one JSON record per finding and line")
    lg.set_defaults(func=cmd_lefgds)
    args = p.parse_args(argv)
    return args.func(args)


if __name__ == "__main__":
    sys.exit(main())
