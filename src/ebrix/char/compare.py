from __future__ import annotations

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from ebrix.char.liberty import LibertyError, read_library
from ebrix.char.sequential import Flop

KIT_LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{corner}.lib"
OUR_PREFIX = "ebrix_sc7t__"
KIT_PREFIX = "sky130_fd_sc_hd__"
# our cells, by the name after the prefix, and their counterparts in sky130_fd_sc_hd
COUNTERPARTS = {"inv_1": "inv_1", "buf_2": "buf_2", "tie_1": "conb_1", "dff_ppc_1": "dfxtp_1"}
# the kit's cells as our characteriser writes them (make kit-compare), a library per corner
CHARACTERISED = "sky130_fd_sc_hd_characterised"
UNITS = (("time_unit", r'time_unit\s*:\s*"([^"]+)"'), ("voltage_unit", r'voltage_unit\s*:\s*"([^"]+)"'),
         ("leakage_power_unit", r'leakage_power_unit\s*:\s*"([^"]+)"'),
         ("capacitive_load_unit", r'capacitive_load_unit\s*\(\s*([0-9.]+)\s*,\s*"?(\w+)"?\s*\)'))
# two table points of ours per corner: input slew (ns) and load (pF), by index
POINTS = ((2, 2), (4, 4))
# a flip-flop's constraints at the centre of the 3 x 3 tables and at their corner: CLK and D slew (ns)
CONSTRAINT_POINTS = ((0.5, 0.5), (0.01, 0.01))
# clock-to-Q plus setup takes both slews at the least of the constraint index, which the clock-to-Q index shares
LEAST_SLEW = 0.01
# a flip-flop's energies at the first of POINTS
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


def text(value) -> str | None:
    return None if value is None else str(value).strip('"').strip()


def flop_pins(cell) -> Flop | None:
    """The clock, data and output pins of a positive-edge flip-flop with one output, from the cell's ff
    group and its output's function; None for a cell without an ff group."""
    name = text(cell.args[0])
    groups = cell.get_groups("ff")
    if not groups:
        return None
    if len(groups) > 1:
        raise LibertyError(f"the cell {name} has {len(groups)} ff groups; the characteriser takes one")
    ff = groups[0]
    for attribute in ("clear", "preset", "clear_preset_var1", "clear_preset_var2"):
        if ff[attribute] is not None:
            raise LibertyError(f"the cell {name} has a {attribute}; the characteriser takes a plain D flip-flop")
    directions = {text(p.args[0]): text(p["direction"]) for p in cell.get_groups("pin")}
    clock, data = text(ff["clocked_on"]), text(ff["next_state"])
    for role, pin_name in (("clocked_on", clock), ("next_state", data)):
        if pin_name is None or directions.get(pin_name) != "input":
            raise LibertyError(f"the cell {name}: {role} is {pin_name!r}, not an input pin; the characteriser "
                               "takes a flip-flop that stores one input at each rise of another")
    state = text(ff.args[0])
    outputs = [(text(p.args[0]), text(p["function"])) for p in cell.get_groups("pin") if text(p["direction"]) == "output"]
    stored = [pin_name for pin_name, function in outputs if function == state]
    if len(outputs) != 1 or len(stored) != 1:
        raise LibertyError(f"the cell {name} has outputs {outputs}; the characteriser takes one, the state {state}")
    return Flop(clock, data, stored[0])


def arc(cell, pin_name: str, related: str, kind: str):
    """The one timing group of kind on pin_name related to related."""
    found = [t for t in pin(cell, pin_name).get_groups("timing")
             if text(t["related_pin"]) == related and text(t["timing_type"]) == kind]
    if len(found) != 1:
        raise LibertyError(f"the cell {text(cell.args[0])} has {len(found)} {kind} groups on {pin_name} "
                           f"related to {related}, not one")
    return found[0]


def lookup_vector(table, slew: float) -> tuple[float, bool]:
    """Linear value at slew of a table on one index, and whether it lies on a grid point."""
    slews = table.get_array("index_1")[0]
    values = table.get_array("values")[0]
    i = int(np.clip(np.searchsorted(slews, slew) - 1, 0, len(slews) - 2))
    u = (slew - slews[i]) / (slews[i + 1] - slews[i])
    return float((1 - u) * values[i] + u * values[i + 1]), bool(np.isclose(slews, slew, rtol=1e-5).any())


def when(group) -> str | None:
    value = text(group["when"])
    if value is None:
        return None
    value = value.replace(" ", "")
    while value.startswith("(") and value.endswith(")"):
        value = value[1:-1]
    return value


def clock_power(cell, flop: Flop, level: bool) -> tuple[object, bool]:
    """CLK's internal power group with D held at level, and whether it is the cell's one group without a when."""
    groups = pin(cell, flop.clock).get_groups("internal_power")
    want = flop.data if level else f"!{flop.data}"
    found = [g for g in groups if when(g) == want]
    if len(found) == 1:
        return found[0], False
    if not found and len(groups) == 1 and when(groups[0]) is None:
        return groups[0], True
    raise LibertyError(f"the cell {text(cell.args[0])}: pin {flop.clock} has internal power when "
                       f"{[when(g) for g in groups]}, neither one group when {want} nor one group without a when")


def only_power(cell, pin_name: str, related: str | None):
    """The one internal power group on pin_name, related to related where given, that has no when."""
    groups = [g for g in pin(cell, pin_name).get_groups("internal_power")
              if related is None or text(g["related_pin"]) == related]
    if len(groups) != 1 or when(groups[0]) is not None:
        raise LibertyError(f"the cell {text(cell.args[0])}: pin {pin_name} has {len(groups)} internal power "
                           f"groups{f' related to {related}' if related else ''}; the datasheet takes one without a when")
    return groups[0]


def flop_figures(ours, flop: Flop) -> list[tuple]:
    """(point, figure, reader) for each row of a flip-flop; reader(cell, flop) gives (value, on the cell's
    grid, from a group without a when). Table points are ours: POINTS of the clock-to-Q index."""
    edge = arc(ours, flop.output, flop.clock, "rising_edge")
    slews = edge.get_group("cell_rise").get_array("index_1")[0]
    loads = edge.get_group("cell_rise").get_array("index_2")[0]
    out = [("", "area (um2)", lambda c, f: (float(c["area"]), True, False))]
    for role in ("clock", "data"):
        for kind in ("rise_capacitance", "fall_capacitance"):
            out.append(("", f"{getattr(flop, role)} capacitance, "
                        f"{'rising' if kind.startswith('rise') else 'falling'} (fF)",
                        lambda c, f, role=role, kind=kind: (float(pin(c, getattr(f, role))[kind]) * 1e3, True, False)))
    for i, j in POINTS:
        slew, load = float(slews[i]), float(loads[j])
        for label, kind, _ in FIGURES:
            label = label.replace("delay", "clock-to-Q").replace("output", "Q")

            def read(c, f, kind=kind, slew=slew, load=load):
                value, on_grid = lookup(arc(c, f.output, f.clock, "rising_edge").get_group(kind), slew, load)
                return value * 1e3, on_grid, False
            out.append((f"CLK {slew:.4g} ns, {load:.4g} pF", label, read))
    for kind in ("setup", "hold"):
        for clock_slew, data_slew in CONSTRAINT_POINTS:
            for edge_kind in ("rise", "fall"):
                def read(c, f, kind=kind, edge_kind=edge_kind, clock_slew=clock_slew, data_slew=data_slew):
                    table = arc(c, f.data, f.clock, f"{kind}_rising").get_group(f"{edge_kind}_constraint")
                    value, on_grid = lookup(table, clock_slew, data_slew)
                    return value * 1e3, on_grid, False
                out.append((f"CLK {clock_slew:.4g} ns, D {data_slew:.4g} ns",
                            f"{kind}, D {'rising' if edge_kind == 'rise' else 'falling'} (ps)", read))
    for _, j in POINTS:
        load = float(loads[j])
        for edge_kind in ("rise", "fall"):
            def read(c, f, edge_kind=edge_kind, load=load):
                setup, setup_on = lookup(arc(c, f.data, f.clock, "setup_rising").get_group(f"{edge_kind}_constraint"),
                                         LEAST_SLEW, LEAST_SLEW)
                delay, delay_on = lookup(arc(c, f.output, f.clock, "rising_edge").get_group(f"cell_{edge_kind}"),
                                         LEAST_SLEW, load)
                return (setup + delay) * 1e3, setup_on and delay_on, False
            out.append((f"CLK and D {LEAST_SLEW:g} ns, {load:.4g} pF",
                        f"setup plus clock-to-Q, Q {'rising' if edge_kind == 'rise' else 'falling'} (ps)", read))
    for key, kind in (("high", "rise_constraint"), ("low", "fall_constraint")):
        def read(c, f, kind=kind):
            value, on_grid = lookup_vector(arc(c, f.clock, f.clock, "min_pulse_width").get_group(kind), LEAST_SLEW)
            return value * 1e3, on_grid, False
        out.append((f"CLK {LEAST_SLEW:g} ns", f"min pulse width, {key} (ps)", read))
    i, j = POINTS[0]
    slew, load = float(slews[i]), float(loads[j])
    for level in (False, True):
        def read(c, f, level=level):
            group, bare = clock_power(c, f, level)
            parts = [lookup_vector(group.get_group(k), slew) for k in ("rise_power", "fall_power")]
            return sum(v for v, _ in parts) * 1e3, all(g for _, g in parts), bare
        out.append((f"CLK {slew:.4g} ns", f"CLK energy, D held at {int(level)}, rise plus fall (fJ)", read))

    def toggle(c, f):
        group = only_power(c, f.output, f.clock)
        parts = [lookup(group.get_group(k), slew, load) for k in ("rise_power", "fall_power")]
        bare = False
        for level in (True, False):
            clock, no_when = clock_power(c, f, level)
            parts.append(lookup_vector(clock.get_group("rise_power"), slew))
            bare = bare or no_when
        return sum(v for v, _ in parts) * 1e3, all(g for _, g in parts), bare
    out.append((f"CLK {slew:.4g} ns, {load:.4g} pF", "D toggling: Q rise plus fall, each with its CLK rise (fJ)", toggle))

    def data_energy(c, f):
        group = only_power(c, f.data, None)
        parts = [lookup_vector(group.get_group(k), slew) for k in ("rise_power", "fall_power")]
        return sum(v for v, _ in parts) * 1e3, all(g for _, g in parts), False
    out.append((f"D {slew:.4g} ns", "D energy, rise plus fall (fJ)", data_energy))

    def leak(c, f):
        if c["cell_leakage_power"] is None:
            raise LibertyError(f"the cell {text(c.args[0])} has no cell_leakage_power")
        return float(c["cell_leakage_power"]) * 1e3, True, False
    out.append(("", "leakage, mean of the states (pW)", leak))
    return out


def flop_cells(paths: list[Path], names: list[str]) -> list[tuple]:
    """(cell, Flop) of each library's flip-flop; the libraries must share their units."""
    found = {path: units(path) for path in paths}
    if len({tuple(sorted(u.items())) for u in found.values()}) != 1:
        raise LibertyError("the libraries differ in their units: " +
                           "; ".join(f"{path}: {u}" for path, u in found.items()))
    out = []
    for path, name in zip(paths, names):
        cell = the_cell(path, name, cut=True)
        flop = flop_pins(cell)
        if flop is None:
            raise LibertyError(f"{path}: the cell {name} has no ff group, so it is no flip-flop")
        out.append((cell, flop))
    return out


def flop_value(figure: tuple, cell, flop: Flop, path: Path, name: str, exact: bool) -> tuple[float, str]:
    point, label, read = figure
    value, on_grid, bare = read(cell, flop)
    if exact and not on_grid:
        raise LibertyError(f"{path}: {name} has no table point at {point}, where ours has one")
    marks = ([] if on_grid else ["(i)"]) + (["(no when)"] if bare else [])
    return value, "".join(" " + mark for mark in marks)


def flop_rows(ours_path: Path, kit_path: Path, corner: str, name: str = "dff_ppc_1",
              characterised_path: Path | None = None) -> list[str]:
    """Datasheet rows of the flip-flop ebrix_sc7t__NAME beside its kit counterpart: characterised here on
    our table index where characterised_path is given, and as the kit's Liberty has it."""
    kit_name = KIT_PREFIX + COUNTERPARTS.get(name, name)
    paths = [ours_path] + ([characterised_path] if characterised_path else []) + [kit_path]
    names = [OUR_PREFIX + name] + [kit_name] * (len(paths) - 1)
    cells = flop_cells(paths, names)
    if len({flop for _, flop in cells}) != 1:
        raise LibertyError(f"the flip-flops differ in their pins: {[flop for _, flop in cells]}")
    out = []
    for figure in flop_figures(cells[0][0], cells[0][1]):
        point, label, _ = figure
        value, _ = flop_value(figure, *cells[0], ours_path, names[0], exact=True)
        where = f"| {point} " if point else "| "
        text_row = f"| {corner} {where}| {label} | {value:.4g} "
        for k, ((cell, flop), path) in enumerate(zip(cells[1:], paths[1:])):
            exact = characterised_path is not None and k == 0
            other, mark = flop_value(figure, cell, flop, path, kit_name, exact=exact)
            text_row += f"| {other:.4g}{mark} | {ratio(value, other)} "
        out.append(text_row + "|")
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
    parser.add_argument("--ours", type=Path, default=Path("lib/lib"),
                        help="the folder with ebrix_sc7t__CORNER.lib, under the root unless absolute")
    parser.add_argument("--characterised", type=Path, default=None,
                        help=f"a folder with {CHARACTERISED}__CORNER.lib, the kit's cells through our characteriser; "
                             "its figures come first")
    args = parser.parse_args(argv)
    kit_root = os.environ.get("PDK_ROOT")
    if not kit_root:
        print("compare: PDK_ROOT is not set", file=sys.stderr)
        return 2
    kit_cell = KIT_PREFIX + COUNTERPARTS.get(args.cell, args.cell)
    ours_cell = OUR_PREFIX + args.cell
    found = []
    try:
        for corner in args.corners:
            ours = Path(args.root) / args.ours / f"ebrix_sc7t__{corner}.lib"
            kit = Path(kit_root) / KIT_LIBERTY.format(corner=corner)
            characterised = args.characterised / f"{CHARACTERISED}__{corner}.lib" if args.characterised else None
            flop = flop_pins(the_cell(ours, ours_cell, cut=True)) is not None
            if flop:
                found += flop_rows(ours, kit, corner, args.cell, characterised)
            elif characterised:
                found += like_rows(ours, characterised, kit, corner, args.cell)
            else:
                found += rows(ours, kit, corner, args.cell)
    except (LibertyError, OSError) as exc:
        print(f"compare: {exc}", file=sys.stderr)
        return 2
    where = "| point " if flop else "| input slew (ns) | load (pF) "
    if args.characterised:
        head = (f"| corner {where}| figure | {ours_cell} | {kit_cell}, characterised here | ours / characterised "
                f"| {kit_cell}, kit's Liberty | ours / kit's Liberty |")
    else:
        head = f"| corner {where}| figure | {ours_cell} | {kit_cell} | ours / kit |"
    print(head)
    print("|" + " --- |" * (head.count("|") - 1))
    for line in found:
        print(line)
    return 0

if __name__ == "__main__":
    sys.exit(main())
