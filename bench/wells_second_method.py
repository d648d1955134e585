import argparse
import os
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from ebrix.checks import wells
from ebrix.findings import um
from ebrix.library import Library, LibraryError, macro_classes, read_library

SPACER = "CORE SPACER"
# rows stand this far apart, past any tap's reach, so that each well is judged alone
ROW_PITCH_UM = 40.0
MAGIC_TIMEOUT_S = 600
LU_RULES = {"LU.2": "pwell", "LU.3": "nwell"}

MAGIC_SCRIPT = """gds read {gds}
load {top}
select top cell
drc style drc(full)
drc check
drc catchup
set out [open {report} w]
foreach {{why boxes}} [drc listall why] {{ puts $out "[llength $boxes]\\t$why" }}
close $out
quit -noprompt
"""


class CheckError(Exception):
    """A run that could not be made or judged."""


@dataclass(frozen=True)
class Placed:
    cell: str
    orientation: str
    x: float


@dataclass
class Spacing:
    label: str
    spacing: float
    expect_flag: bool
    worst: dict[str, float]
    found: dict[str, int] | None = None


def worst_cases(evaluator: wells.Evaluator, spacing: float) -> dict[tuple[str, str], tuple[float, wells.Probe]]:
    """By well and row end, the probe that wells finds worst at this spacing."""
    distance, _ = evaluator.distances(spacing)
    out: dict[tuple[str, str], tuple[float, wells.Probe]] = {}
    for index, probe in enumerate(evaluator.items):
        key = (probe.well, probe.end)
        if key not in out or distance[index] > out[key][0]:
            out[key] = (float(distance[index]), probe)
    return out


def fill(length: float, spacers: list[tuple[str, float]], site: float) -> list[tuple[str, float]]:
    """Spacer cells, widest first, that fill a length of whole sites."""
    sites = round(length / site)
    if abs(sites * site - length) > 1e-6 or sites < 0:
        raise CheckError(f"a gap of {length:.3f} um is not a whole number of sites")
    out = []
    for name, width in sorted(spacers, key=lambda item: -item[1]):
        count = round(width / site)
        while sites >= count:
            out.append((name, width))
            sites -= count
    if sites:
        raise CheckError(f"no spacer cell fills the last {sites} sites of a gap")
    return out


def row(start: wells.Probe, end: wells.Probe, tiles: list[str], widths: dict[str, float], tap: str,
        spacers: list[tuple[str, float]], spacing: float, site: float) -> list[Placed]:
    """One row: the start case, the first tap a spacing on, the tiles between taps, the end case."""
    placed: list[Placed] = []
    tap_width = widths[tap]

    def pad(x: float, to: float) -> float:
        for name, width in fill(to - x, spacers, site):
            placed.append(Placed(name, "N", x))
            x += width
        return x

    if widths[start.cell] > spacing + 1e-9 or widths[end.cell] > spacing - tap_width + 1e-9:
        raise CheckError(f"{start.cell} or {end.cell} does not fit between the row's end and a tap")
    placed.append(Placed(start.cell, start.orientation, 0.0))
    pad(widths[start.cell], spacing)
    last = spacing
    placed.append(Placed(tap, "N", last))
    x = last + tap_width
    for name in tiles:
        width = widths[name]
        if width > spacing - tap_width + 1e-9:
            raise CheckError(f"{name} is wider than the room between two taps")
        if x + width > last + spacing + 1e-9:
            pad(x, last + spacing)
            last += spacing
            placed.append(Placed(tap, "N", last))
            x = last + tap_width
        placed.append(Placed(name, "N", x))
        x += width
    if tiles:
        pad(x, last + spacing)
        last += spacing
        placed.append(Placed(tap, "N", last))
        x = last + tap_width
    x = pad(x, last + spacing - widths[end.cell])
    placed.append(Placed(end.cell, end.orientation, x))
    return placed


def build(library: Library, rows: list[list[Placed]], path: Path) -> str:
    """A flat GDS of the rows, one above the other; the top cell's name."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("wells_rows")
    copies: dict[str, tuple[int, db.DBox]] = {}
    for number, placements in enumerate(rows):
        y = number * ROW_PITCH_UM
        for item in placements:
            if item.cell not in copies:
                source = library.cells[item.cell]
                copy = layout.create_cell(item.cell)
                copy.copy_tree(source.gds.cell)
                copies[item.cell] = (copy.cell_index(), source.outline_um())
            index, outline = copies[item.cell]
            if item.orientation == "N":
                trans = db.DTrans(item.x - outline.left, y - outline.bottom)
            else:
                trans = db.DTrans(db.DTrans.M90, item.x + outline.right, y - outline.bottom)
            top.insert(db.DCellInstArray(index, trans))
    top.flatten(True)
    layout.write(str(path))
    return top.name


def magic(gds: Path, top: str, folder: Path) -> dict[str, int]:
    """Magic's full DRC of the row: errors by rule name for LU.2 and LU.3."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CheckError("PDK_ROOT is not set, so the kit's magicrc cannot be found")
    pdk = os.environ.get("PDK", "sky130A")
    rc = Path(root) / pdk / "libs.tech" / "magic" / f"{pdk}.magicrc"
    if not rc.is_file():
        raise CheckError(f"no {rc}")
    report = folder / "drc.txt"
    script = folder / "drc.tcl"
    script.write_text(MAGIC_SCRIPT.format(gds=gds.resolve(), top=top, report=report.resolve()))
    try:
        result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(script.resolve())],
                                cwd=folder, capture_output=True, text=True, timeout=MAGIC_TIMEOUT_S)
    except FileNotFoundError:
        raise CheckError("magic is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise CheckError(f"magic took over {MAGIC_TIMEOUT_S} s on {gds}") from None
    (folder / "magic.log").write_text(result.stdout + result.stderr)
    if result.returncode or not report.is_file():
        raise CheckError(f"magic exited {result.returncode} and wrote no DRC report; see {folder / 'magic.log'}")
    found = {rule: 0 for rule in LU_RULES}
    for line in report.read_text().splitlines():
        count, _, why = line.partition("\t")
        if not count.isdigit():
            raise CheckError(f"{report}: unread line {line!r}")
        for rule in LU_RULES:
            if why.endswith(f"({rule})"):
                found[rule] += int(count)
    return found


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(
        prog="bench/wells_second_method.py",
        description="tap reach a second way: for the stated tap distance, the largest that ebrix wells calls legal"
                    " and one site past it, a row per well with the worst cell at each end and the library's cells"
                    " tiled between taps, judged by Magic's full DRC with the kit's tech file")
    parser.add_argument("--library", default="lib", help="the library folder (default: lib)")
    parser.add_argument("--run", default="build/wells_magic", help="the folder for rows, scripts and logs")
    parser.add_argument("--platform", help="as for ebrix wells")
    parser.add_argument("--tap-cell", help="as for ebrix wells")
    parser.add_argument("--tap-distance", type=float, help="as for ebrix wells")
    parser.add_argument("--cells", nargs="*", help="tile only these cells between taps (default: every cell that"
                                                    " is neither tap nor spacer)")
    args = parser.parse_args(argv)
    run = Path(args.run)
    try:
        library = read_library(args.library, check=wells.CHECK)
        classes = macro_classes(library)
        limits = wells.latchup_limits(wells.kit_tech())
        plan = wells.tap_plan(library, args.platform, args.tap_cell, args.tap_distance, classes)
        result = wells.run(library, plan, limits)
        site = library.profile.row.width
        if any(value is None for value in result.largest.values()):
            raise CheckError("wells finds no legal tap distance for a well")
        largest = min(value for value in result.largest.values())
        widths = {name: cell.outline_um().width() for name, cell in library.cells.items()
                  if cell.gds is not None and cell.outline_um() is not None}
        spacers = [(name, widths[name]) for name, kind in classes.items() if kind == SPACER and name in widths]
        if not spacers:
            raise CheckError(f"the library has no CLASS {SPACER} cell to fill a gap with")
        tiles = args.cells if args.cells is not None else sorted(
            name for name in widths if classes.get(name) not in (SPACER, wells.WELLTAP))
        missing = [name for name in tiles if name not in widths]
        if missing:
            raise CheckError(f"no GDS cell {' '.join(missing)} in {library.root}")
        evaluator = wells.Evaluator(result.probes)
        spacings = [Spacing("stated", result.spacing, False, {}), Spacing("largest legal", largest, False, {}),
                    Spacing("one site past", largest + site, True, {})]
        run.mkdir(parents=True, exist_ok=True)
        for entry in spacings:
            cases = worst_cases(evaluator, entry.spacing)
            entry.worst = {well: max(value for (w, _), (value, _) in cases.items() if w == well) for well in wells.WELLS}
            rows = [row(cases[(well, "start")][1], cases[(well, "end")][1], tiles, widths, plan.cell, spacers,
                        entry.spacing, site) for well in wells.WELLS]
            folder = run / f"taps_{round(entry.spacing / site)}_sites"
            folder.mkdir(parents=True, exist_ok=True)
            gds = folder / "rows.gds"
            top = build(library, rows, gds)
            entry.found = magic(gds, top, folder)
    except (LibraryError, CheckError) as exc:
        print(f"wells_second_method: {exc}", file=sys.stderr)
        return 2

    print(f"library {library.root}, tap cell {plan.cell}, kit limits LU.2 {limits['pwell']:g} um,"
          f" LU.3 {limits['nwell']:g} um; rows in {run}")
    print()
    print("| tap distance | sites | wells: nwell worst | wells: pwell worst | Magic LU.3 | Magic LU.2 | Magic should | agrees |")
    print("| --- | --- | --- | --- | --- | --- | --- | --- |")
    agree = True
    for entry in spacings:
        flagged = entry.found["LU.2"] + entry.found["LU.3"] > 0
        wells_flags = any(entry.worst[well] > limits[well] + 1e-9 for well in wells.WELLS)
        ok = flagged == entry.expect_flag == wells_flags
        agree &= ok
        print(f"| {um(entry.spacing)} um ({entry.label}) | {round(entry.spacing / site)} |"
              f" {um(entry.worst['nwell'])} um | {um(entry.worst['pwell'])} um | {entry.found['LU.3']} |"
              f" {entry.found['LU.2']} | {'flag' if entry.expect_flag else 'pass'} | {'yes' if ok else 'NO'} |")
    stated = spacings[0]
    margins = ", ".join(f"{well} {um(limits[well] - stated.worst[well])} um" for well in wells.WELLS)
    print()
    print(f"margin at the stated distance: {margins}; the largest legal distance is"
          f" {round((largest - stated.spacing) / site)} sites past it")
    return 0 if agree else 1


if __name__ == "__main__":
    sys.exit(main())
