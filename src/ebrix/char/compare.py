from __future__ import annotations

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from ebrix.char.liberty import LibertyError, read_library

KIT_LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{corner}.lib"
OUR_PREFIX = "ebrix_sc7t__"
KIT_PREFIX = "sky130_fd_sc_hd__"
# our cells, by the name after the prefix, and their counterparts in sky130_fd_sc_hd
COUNTERPARTS = {"inv_1": "inv_1", "buf_2": "buf_2", "tie_1": "conb_1"}
# the kit's cells as our characteriser writes them (make kit-compare), a library per corner
CHARACTERISED = "sky130_fd_sc_hd_characterised"
UNITS = (("time_unit", r'time_unit\s*:\s*"([^"]+)"'), ("voltage_unit", r'voltage_unit\s*:\s*"([^"]+)"'),
         ("leakage_power_unit", r'leakage_power_unit\s*:\s*"([^"]+)"'),
         ("capacitive_load_unit", r'capacitive_load_unit\s*\(\s*([0-9.]+)\s*,\s*"?(\w+)"?\s*\)'))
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
    found = [c for c in library.get_groups("cell") if str(c.args[0]).strip('"') == name]
    if not found:
        raise LibertyError(f"{path} has no cell {name}")
    return found[0]


def pin(cell, name: str):
    found = [p for p in cell.get_groups("pin") if str(p.args[0]).strip('"') == name]
    if not found:
        raise LibertyError(f"the cell {cell.args[0]} has no pin {name}")
    return found[0]


def units(path: Path) -> dict[str, tuple[str, ...]]:
    """The library's units, from the text before its first cell."""
    text = Path(path).read_text()
    end = text.find("cell (")
    head = text if end < 0 else text[:end]
    found = {}
    for name, pattern in UNITS:
        match = re.search(pattern, head)
        if match is None:
            raise LibertyError(f"{path} states no {name}")
        found[name] = tuple(str(float(g)) if re.fullmatch(r"[0-9.]+", g) else g.lower() for g in match.groups())
    return found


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


def timing_output(cell):
    """The output pin with timing groups, or None for a cell without arcs."""
    outputs = [p for p in cell.get_groups("pin") if p.get_groups("timing")]
    if len(outputs) > 1:
        raise LibertyError(f"the cell {cell.args[0]} has {len(outputs)} outputs with arcs; the datasheet takes one")
    return str(outputs[0].args[0]).strip('"') if outputs else None


def points(ours, other) -> list[tuple]:
    """(slew, load, label, ours, other's, on other's grid) for each figure at our table points, a one-input cell."""
    output = timing_output(ours)
    if timing_output(other) != output:
        raise LibertyError(f"the cells {ours.args[0]} and {other.args[0]} differ in their timed outputs")
    if output is None:
        return []
    our_timing = pin(ours, output).get_groups("timing")[0]
    source = str(our_timing["related_pin"]).strip('"')
    their_timing = pin(other, output).get_groups("timing")[0]
    our_power = pin(ours, output).get_groups("internal_power")[0]
    their_power = pin(other, output).get_groups("internal_power")[0]
    slews = our_timing.get_group("cell_rise").get_array("index_1")[0]
    loads = our_timing.get_group("cell_rise").get_array("index_2")[0]
    out = []
    for i, j in POINTS:
        slew, load = float(slews[i]), float(loads[j])
        figures = [(label, our_timing.get_group(kind), their_timing.get_group(kind), scale) for label, kind, scale in FIGURES]
        for label, mine, theirs, scale in figures:
            value = float(mine.get_array("values")[i][j]) * scale
            other_value, on_grid = lookup(theirs, slew, load)
            out.append((slew, load, label, value, other_value * scale, on_grid))
        # rise plus fall internal energy: the kit's split of C V^2 between its two tables cancels in the sum
        value = sum(float(our_power.get_group(k).get_array("values")[i][j]) for k in ("rise_power", "fall_power")) * 1e3
        other_value, on_grid = 0.0, True
        for k in ("rise_power", "fall_power"):
            part, grid_point = lookup(their_power.get_group(k), slew, load)
            other_value += part * 1e3
            on_grid = on_grid and grid_point
        out.append((slew, load, "internal energy, rise plus fall (fJ)", value, other_value, on_grid))
    for kind in ("rise_capacitance", "fall_capacitance"):
        value = float(pin(ours, source)[kind]) * 1e3
        other_value = float(pin(other, source)[kind]) * 1e3
        label = "input capacitance, " + ("rising" if kind.startswith("rise") else "falling") + " (fF)"
        out.append((None, None, label, value, other_value, True))
    return out


def leakage(ours, other) -> tuple:
    """The cell's leakage, the mean over its input states in our Liberty, in the form of points()."""
    values = []
    for cell in (ours, other):
        if cell["cell_leakage_power"] is None:
            raise LibertyError(f"the cell {cell.args[0]} has no cell_leakage_power")
        values.append(float(cell["cell_leakage_power"]) * 1e3)
    return (None, None, "leakage (pW)", *values, True)


def rows(ours_path: Path, kit_path: Path, corner: str, name: str = "inv_1") -> list[str]:
    """Datasheet rows of ebrix_sc7t__NAME, a one-input cell, beside its counterpart in the kit's Liberty."""
    ours = the_cell(ours_path, OUR_PREFIX + name, cut=False)
    kit = the_cell(kit_path, KIT_PREFIX + COUNTERPARTS.get(name, name), cut=True)
    return [line(corner, *point) for point in points(ours, kit)]


def like_rows(ours_path: Path, characterised_path: Path, kit_path: Path, corner: str, name: str = "inv_1") -> list[str]:
    """Datasheet rows of ebrix_sc7t__NAME beside its kit counterpart twice: characterised here on our
    table index, then as the kit's Liberty has it."""
    found = {path: units(path) for path in (ours_path, characterised_path, kit_path)}
    if len({tuple(sorted(u.items())) for u in found.values()}) != 1:
        raise LibertyError("the libraries differ in their units: " +
                           "; ".join(f"{path}: {u}" for path, u in found.items()))
    kit_name = KIT_PREFIX + COUNTERPARTS.get(name, name)
    ours = the_cell(ours_path, OUR_PREFIX + name, cut=False)
    characterised = the_cell(characterised_path, kit_name, cut=False)
    kit = the_cell(kit_path, kit_name, cut=True)
    first = points(ours, characterised) + [leakage(ours, characterised)]
    second = points(ours, kit) + [leakage(ours, kit)]
    out = []
    for (slew, load, label, value, like, on_grid), (*_, listed, listed_on_grid) in zip(first, second):
        if not on_grid:
            raise LibertyError(f"{characterised_path}: {kit_name} has no table point at {slew:.4g} ns and "
                               f"{load:.4g} pF, where ours has one")
        where = "| | " if slew is None else f"| {slew:.4g} | {load:.4g} "
        mark = "" if listed_on_grid else " (i)"
        out.append(f"| {corner} {where}| {label} | {value:.4g} | {like:.4g} | {ratio(value, like)} "
                   f"| {listed:.4g}{mark} | {ratio(value, listed)} |")
    return out


def ratio(value: float, other: float) -> str:
    """Three decimals; three digits under 0.1, where three decimals would lose the figure."""
    if other == 0:
        return "no ratio"
    quotient = value / other
    return f"{quotient:.3g}" if 0 < abs(quotient) < 0.1 else f"{quotient:.3f}"


def line(corner, slew, load, label, value, kit_value, on_grid) -> str:
    where = ("| | " if slew is None else f"| {slew:.4g} | {load:.4g} ")
    mark = "" if on_grid else " (i)"
    return f"| {corner} {where}| {label} | {value:.4g} | {kit_value:.4g}{mark} | {value / kit_value:.3f} |"


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m ebrix.char.compare",
                                     description="a cell's Liberty beside sky130_fd_sc_hd's counterpart, as datasheet rows")
    parser.add_argument("corners", nargs="+")
    parser.add_argument("--cell", default="inv_1", help="the name after the library prefix, e.g. buf_2")
    parser.add_argument("--root", default=".")
    parser.add_argument("--characterised", type=Path, default=None,
                        help=f"a folder with {CHARACTERISED}__CORNER.lib, the kit's cells through our characteriser; "
                             "its figures come first")
    args = parser.parse_args(argv)
    kit_root = os.environ.get("PDK_ROOT")
    if not kit_root:
        print("compare: PDK_ROOT is not set", file=sys.stderr)
        return 2
    kit_cell = KIT_PREFIX + COUNTERPARTS.get(args.cell, args.cell)
    if args.characterised:
        print(f"| corner | input slew (ns) | load (pF) | figure | {OUR_PREFIX}{args.cell} | {kit_cell}, characterised here "
              f"| ours / characterised | {kit_cell}, kit's Liberty | ours / kit's Liberty |")
        print("| --- | --- | --- | --- | --- | --- | --- | --- | --- |")
    else:
        print(f"| corner | input slew (ns) | load (pF) | figure | {OUR_PREFIX}{args.cell} | {kit_cell} | ours / kit |")
        print("| --- | --- | --- | --- | --- | --- | --- |")
    try:
        for corner in args.corners:
            ours = Path(args.root) / f"lib/lib/ebrix_sc7t__{corner}.lib"
            kit = Path(kit_root) / KIT_LIBERTY.format(corner=corner)
            if args.characterised:
                found = like_rows(ours, args.characterised / f"{CHARACTERISED}__{corner}.lib", kit, corner, args.cell)
            else:
                found = rows(ours, kit, corner, args.cell)
            for text in found:
                print(text)
    except (LibertyError, OSError) as exc:
        print(f"compare: {exc}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
