"""Cell width and height from the boundary, held to the specification's [[spec]] rows.

signoff measures CELL.height_um and CELL.width_um as the bounding box of every
drawn layer; a row cell's rails and nwell run past its boundary by design, so that
figure is not the cell's size. This reads the size the way the row sees it: the
boundary on prBoundary 235/4, which the LEF SIZE also gives.
"""
from __future__ import annotations

import tomllib
from pathlib import Path

from ebrix.draw.lef import LefError, _read, _region

SIZES = {"width_um": 0, "height_um": 1}


class SizeError(Exception):
    """A row, file or boundary that cannot be judged."""


def boundary_size(gds: Path, cell: str) -> tuple[float, float]:
    try:
        ly, c = _read(Path(gds), cell)
        reg = _region(ly, c, "prBoundary")
    except LefError as exc:
        raise SizeError(str(exc)) from None
    if reg.count() != 1 or not reg[0].is_box():
        raise SizeError(f"{cell}: the boundary on 235/4 is not one rectangle")
    b = reg.bbox()
    return round(b.width() * ly.dbu, 4), round(b.height() * ly.dbu, 4)


def size_findings(limits: Path, gds_dir: Path) -> tuple[list[str], int]:
    """(finding lines, rows judged) for every [[spec]] row whose figure is a cell size."""
    limits = Path(limits)
    try:
        spec = tomllib.loads(limits.read_text())
    except FileNotFoundError:
        raise SizeError(f"{limits}: no such limits file") from None
    except tomllib.TOMLDecodeError as exc:
        raise SizeError(f"{limits}: not TOML: {exc}") from None
    out, judged = [], 0
    for row in spec.get("spec", []):
        figure = row.get("figure", "")
        cell, _, quantity = figure.rpartition(".")
        if quantity not in SIZES:
            continue
        if "min" not in row and "max" not in row:
            raise SizeError(f"{limits}: row {row.get('name')} has no bound")
        value = boundary_size(Path(gds_dir) / f"{cell}.gds", cell)[SIZES[quantity]]
        judged += 1
        lo, hi = row.get("min", float("-inf")), row.get("max", float("inf"))
        if not lo <= value <= hi:
            out.append(f"size {cell} {row['name']}: {quantity[:-3]} {value:.4f} um outside [{lo}, {hi}]")
    return out, judged
