from __future__ import annotations

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from ebrix.char.liberty import LibertyError, read_library

KIT_LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{corner}.lib"
KIT_CELL = "sky130_fd_sc_hd__inv_1"
OUR_CELL = "ebrix_sc7t__inv_1"
# two table points of ours per corner: input slew (ns) and load (pF), by index
POINTS = ((2, 2), (4, 4))
FIGURES = (("delay, output rising (ps)", "cell_rise", 1e3), ("delay, output falling (ps)", "cell_fall", 1e3),
           ("output slew, rising (ps)", "rise_transition", 1e3), ("output slew, falling (ps)", "fall_transition", 1e3))


def cell_text(path: Path, name: str) -> str:
    """One cell group cut from a large Liberty file, so that only it is parsed."""
    text = Path(path).read_text()
    start = text.find(f'cell ("{name}")')
    if start < 0:
        raise LibertyError(f"{path} has no cell {name}")
    depth, position = 0, text.index("{", start)
    for position in range(position, len(text)):
        depth += {"{": 1, "}": -1}.get(text[position], 0)
        if depth == 0:
            return text[start:position + 1]
    raise LibertyError(f"{path}: the cell {name} never closes")


def the_cell(path: Path, name: str, cut: bool):
    if cut:
        scratch = Path(os.environ.get("TMPDIR", "/tmp")) / f"ebrix-compare-{os.getpid()}.lib"
        scratch.write_text("library (cut) {\n" + cell_text(path, name) + "\n}\n")
        try:
            library = read_library(scratch)
        finally:
            scratch.unlink()
    else:
        library = read_library(path)
    return next(c for c in library.get_groups("cell") if c.args[0] == name)


def pin(cell, name: str):
    return next(p for p in cell.get_groups("pin") if p.args[0] == name)


def lookup(table, slew: float, load: float) -> tuple[float, bool]:
    """Bilinear value at (slew, load) and whether it lies on a grid point."""
    slews = table.get_array("index_1")[0]
    loads = table.get_array("index_2")[0]
    values = table.get_array("values")
    i = int(np.clip(np.searchsorted(slews, slew) - 1, 0, len(slews) - 2))
    j = int(np.clip(np.searchsorted(loads, load) - 1, 0, len(loads) - 2))
    u = (slew - slews[i]) / (slews[i + 1] - slews[i])
    v = (load - loads[j]) / (loads[j + 1] - loads[j])
    value = ((1 - u) * (1 - v) * values[i][j] + u * (1 - v) * values[i + 1][j]
             + (1 - u) * v * values[i][j + 1] + u * v * values[i + 1][j + 1])
    on_grid = bool(np.isclose(slews, slew, rtol=1e-5).any() and np.isclose(loads, load, rtol=1e-5).any())
    return float(value), on_grid


def rows(ours_path: Path, kit_path: Path, corner: str) -> list[str]:
    ours = the_cell(ours_path, OUR_CELL, cut=False)
    kit = the_cell(kit_path, KIT_CELL, cut=True)
    our_timing = pin(ours, "Y").get_groups("timing")[0]
    kit_timing = pin(kit, "Y").get_groups("timing")[0]
    our_power = pin(ours, "Y").get_groups("internal_power")[0]
    kit_power = pin(kit, "Y").get_groups("internal_power")[0]
    slews = our_timing.get_group("cell_rise").get_array("index_1")[0]
    loads = our_timing.get_group("cell_rise").get_array("index_2")[0]
    out = []
    for i, j in POINTS:
        slew, load = float(slews[i]), float(loads[j])
        figures = [(label, our_timing.get_group(kind), kit_timing.get_group(kind), scale) for label, kind, scale in FIGURES]
        for label, mine, theirs, scale in figures:
            value = float(mine.get_array("values")[i][j]) * scale
            kit_value, on_grid = lookup(theirs, slew, load)
            out.append(line(corner, slew, load, label, value, kit_value * scale, on_grid))
        # rise plus fall internal energy: the kit's split of C V^2 between its two tables cancels in the sum
        value = sum(float(our_power.get_group(k).get_array("values")[i][j]) for k in ("rise_power", "fall_power")) * 1e3
        kit_value, on_grid = 0.0, True
        for k in ("rise_power", "fall_power"):
            part, grid_point = lookup(kit_power.get_group(k), slew, load)
            kit_value += part * 1e3
            on_grid = on_grid and grid_point
        out.append(line(corner, slew, load, "internal energy, rise plus fall (fJ)", value, kit_value, on_grid))
    for kind in ("rise_capacitance", "fall_capacitance"):
        value = float(pin(ours, "A")[kind]) * 1e3
        kit_value = float(pin(kit, "A")[kind]) * 1e3
        label = "input capacitance, " + ("rising" if kind.startswith("rise") else "falling") + " (fF)"
        out.append(line(corner, None, None, label, value, kit_value, True))
    return out


def line(corner, slew, load, label, value, kit_value, on_grid) -> str:
    where = ("| | " if slew is None else f"| {slew:.4g} | {load:.4g} ")
    mark = "" if on_grid else " (i)"
    return f"| {corner} {where}| {label} | {value:.4g} | {kit_value:.4g}{mark} | {value / kit_value:.3f} |"


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m ebrix.char.compare",
                                     description="inv_1's Liberty beside sky130_fd_sc_hd__inv_1's, as datasheet rows")
    parser.add_argument("corners", nargs="+")
    parser.add_argument("--root", default=".")
    args = parser.parse_args(argv)
    kit_root = os.environ.get("PDK_ROOT")
    if not kit_root:
        print("compare: PDK_ROOT is not set", file=sys.stderr)
        return 2
    print("| corner | input slew (ns) | load (pF) | figure | ebrix_sc7t__inv_1 | sky130_fd_sc_hd__inv_1 | ours / kit |")
    print("| --- | --- | --- | --- | --- | --- | --- |")
    try:
        for corner in args.corners:
            ours = Path(args.root) / f"lib/lib/ebrix_sc7t__{corner}.lib"
            kit = Path(kit_root) / KIT_LIBERTY.format(corner=corner)
            for text in rows(ours, kit, corner):
                print(text)
    except (LibertyError, OSError, StopIteration) as exc:
        print(f"compare: {exc!r}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
