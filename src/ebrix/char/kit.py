from __future__ import annotations

import argparse
import os
import re
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from ebrix.char import grid
from ebrix.char.characterise import CharacterisationError, CellModel, characterise
from ebrix.char.compare import CHARACTERISED, COUNTERPARTS, KIT_LIBERTY, KIT_PREFIX, OUR_PREFIX, flop_pins, the_cell
from ebrix.char.liberty import LibertyError, library_name, liberty_text
from ebrix.char.logic import FunctionError, arcs
from ebrix.char.reduce import ReductionError
from ebrix.char.sequential import Flop, characterise_flop
from ebrix.char.views import Cell, ViewError, corners, lef_area, subckt_ports
from ebrix.spice.ngspice import NgspiceError

KIT_LEF = "sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"
FAILURES = (CharacterisationError, FunctionError, LibertyError, NgspiceError, ReductionError, ViewError)
NS, PF = 1e-9, 1e-12
# the primary rails come first, so that the Liberty writer relates the pins to VPWR and VGND, not to the wells
PG_ORDER = {"primary_power": 0, "primary_ground": 1}


def lef_ports(path: Path, name: str) -> list[tuple[str, str, str]]:
    """(pin, direction, use) of each PIN of the LEF's MACRO name, in the LEF's order."""
    try:
        text = Path(path).read_text()
    except OSError as exc:
        raise ViewError(f"cannot read the LEF {path}: {exc}") from None
    macro = re.search(rf"^\s*MACRO\s+{re.escape(name)}\s*$(.*?)^\s*END\s+{re.escape(name)}\s*$", text, re.M | re.S)
    if macro is None:
        raise ViewError(f"{path} has no MACRO {name}")
    found = []
    for match in re.finditer(r"^\s*PIN\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$", macro.group(1), re.M | re.S):
        pin, body = match.groups()
        direction = re.search(r"^\s*DIRECTION\s+(\w+)\s*;", body, re.M)
        use = re.search(r"^\s*USE\s+(\w+)\s*;", body, re.M)
        if direction is None or use is None:
            raise ViewError(f"{path}: PIN {pin} of {name} states no {'DIRECTION' if direction is None else 'USE'}")
        found.append((pin, direction.group(1).upper(), use.group(1).upper()))
    if not found:
        raise ViewError(f"{path}: MACRO {name} has no PIN")
    return found


def kit_view(name: str, lef: Path, liberty: Path, netlist: Path) -> Cell:
    """A kit cell as the characteriser sees it: ports and area from the kit's LEF, functions from its Liberty."""
    ports = lef_ports(lef, name)
    cell = the_cell(liberty, name, cut=True)
    supplies = {str(g.args[0]).strip('"'): str(g["pg_type"]).strip('"') for g in cell.get_groups("pg_pin")}
    pins = {str(g.args[0]).strip('"'): g for g in cell.get_groups("pin")}
    # a clock pin is a signal to the characteriser
    ports = [(pin, direction, "SIGNAL" if use == "CLOCK" else use) for pin, direction, use in ports]
    signals = [(pin, direction) for pin, direction, use in ports if use == "SIGNAL"]
    rails = [pin for pin, _, use in ports if use in ("POWER", "GROUND")]
    if sorted(supplies) != sorted(rails):
        raise ViewError(f"{name}: the Liberty's pg_pins {' '.join(sorted(supplies))} differ from the LEF's "
                        f"supply pins {' '.join(sorted(rails))}")
    if sorted(pins) != sorted(pin for pin, _ in signals):
        raise ViewError(f"{name}: the Liberty's pins {' '.join(sorted(pins))} differ from the LEF's "
                        f"signal pins {' '.join(sorted(pin for pin, _ in signals))}")
    functions = []
    for pin, direction in signals:
        listed = str(pins[pin]["direction"]).strip('"').upper()
        if listed != direction:
            raise ViewError(f"{name}: pin {pin} is {direction} in the LEF and {listed} in the Liberty")
        if direction == "OUTPUT":
            if pins[pin]["function"] is None:
                raise ViewError(f"{name}: output {pin} has no function in {liberty}")
            functions.append((pin, str(pins[pin]["function"]).strip('"')))
    order = subckt_ports(netlist, name)
    if sorted(order) != sorted(pin for pin, _, _ in ports):
        raise ViewError(f"{netlist}: ports {' '.join(order)} differ from the LEF's {' '.join(p[0] for p in ports)}")
    others = [port for port in ports if port[2] not in ("POWER", "GROUND")]
    rails_first = sorted((port for port in ports if port[2] in ("POWER", "GROUND")),
                         key=lambda port: PG_ORDER.get(supplies[port[0]], len(PG_ORDER)))
    return Cell(name=name, ports=tuple(others + rails_first), functions=tuple(functions),
                area=lef_area(lef, name), netlist=Path(netlist), order=tuple(order))


def kit_flop(liberty: Path, name: str) -> Flop | None:
    """A kit cell's flip-flop pins from its ff group and output function; None for a cell without one."""
    return flop_pins(the_cell(liberty, name, cut=True))


def table_index(path: Path, name: str) -> tuple[list[float], list[float]] | None:
    """Input slews (s) and loads (F) that every table of the cell's outputs in our Liberty shares; None
    without tables. A flip-flop's constraint and input energy tables lie on its inputs, on their own index."""
    cell = the_cell(path, name, cut=False)
    found = set()
    for pin in cell.get_groups("pin"):
        if str(pin["direction"]).strip('"') != "output":
            continue
        for group in pin.get_groups("timing") + pin.get_groups("internal_power"):
            for table in group.groups:
                found.add((tuple(table.get_array("index_1")[0]), tuple(table.get_array("index_2")[0])))
    if not found:
        return None
    if len(found) > 1:
        raise LibertyError(f"{path}: the tables of {name} do not share one index")
    slews, loads = found.pop()
    return [float(s) * NS for s in slews], [float(c) * PF for c in loads]


def counterpart(name: str) -> str:
    """Our cell whose table index the kit cell name is characterised on."""
    for ours, kit in COUNTERPARTS.items():
        if KIT_PREFIX + kit == name:
            return OUR_PREFIX + ours
    raise ViewError(f"{name} is the counterpart of none of our cells")


def kit_loads(cell: Cell, liberty: Path, flop: Flop | None = None) -> list[float] | None:
    """The loads (F) of our counterpart's tables in our Liberty, for a kit cell with arcs or a flip-flop;
    None for one without."""
    if flop is None and not arcs(cell.inputs, dict(cell.functions)):
        return None
    ours = counterpart(cell.name)
    index = table_index(liberty, ours)
    if index is None:
        raise ViewError(f"{cell.name} has arcs, but {ours} has no table in {liberty} to take its index from")
    slews, loads = index
    # characterise() and characterise_flop() sweep grid.KIT_SLEWS, so ours must be those for the points to coincide
    if not np.allclose(slews, [s * NS for s in grid.KIT_SLEWS], rtol=1e-6, atol=0):
        raise ViewError(f"{ours}'s input slews in {liberty} are not the characteriser's")
    return loads


def job(name: str, corner_name: str, root: str, limits: str, kit_root: str, out: str, ours: str) -> CellModel:
    root, kit_root = Path(root), Path(kit_root)
    corner = corners(Path(limits))[corner_name]
    liberty = kit_root / KIT_LIBERTY.format(corner=corner_name)
    cell = kit_view(name, kit_root / KIT_LEF, liberty, root / "build" / "extracted" / f"{name}.spice")
    flop = kit_flop(liberty, name)
    loads = kit_loads(cell, Path(ours) / f"{OUR_PREFIX}{corner_name}.lib", flop)
    run_dir = Path(out) / "char" / f"{name}.{corner_name}"
    if flop is not None:
        return characterise_flop(cell, corner, run_dir, flop, loads=loads)
    return characterise(cell, corner, run_dir, loads=loads)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m ebrix.char.kit",
                                     description="characterise sky130_fd_sc_hd cells on our cells' table index")
    parser.add_argument("cells", nargs="+", help="kit cells by full name, extracted into build/extracted")
    parser.add_argument("--root", default=".", help="the project's root")
    parser.add_argument("--limits", default="signoff/ebrix_sc7t.limits.toml", help="the locked file with the corners")
    parser.add_argument("--ours", default="lib/lib",
                        help="the folder with our ebrix_sc7t__CORNER.lib, under the root unless absolute")
    parser.add_argument("--out", default="build/kit", help=f"folder for {CHARACTERISED}__CORNER.lib and the runs")
    parser.add_argument("--jobs", type=int, default=None, help="worker processes (default: JOBS, else the cores it may use)")
    parser.add_argument("--corner", action="append", help="a corner by full name (default: every corner)")
    args = parser.parse_args(argv)
    root = Path(args.root).resolve()
    kit_root = os.environ.get("PDK_ROOT")
    if not kit_root:
        print("kit: PDK_ROOT is not set", file=sys.stderr)
        return 2
    # the cores this process may run on, which taskset narrows and os.cpu_count() does not
    jobs = args.jobs or int(os.environ.get("JOBS") or 0) or len(os.sched_getaffinity(0))
    out = root / args.out
    started = time.monotonic()
    try:
        known = corners(root / args.limits)
        chosen = args.corner or list(known)
        unknown = [name for name in chosen if name not in known]
        if unknown:
            raise ViewError(f"no corner {', '.join(unknown)} in {args.limits}")
        # the flip-flops first: they take longest
        first = chosen[0]
        flops = {name for name in args.cells
                 if kit_flop(Path(kit_root) / KIT_LIBERTY.format(corner=first), name) is not None}
        tasks = [(name, corner) for name in sorted(args.cells, key=lambda n: n not in flops)
                 for corner in chosen]
        with ProcessPoolExecutor(max_workers=jobs) as pool:
            futures = {task: pool.submit(job, *task, str(root), str(root / args.limits), kit_root, str(out),
                                         str(root / args.ours)) for task in tasks}
            models = {task: future.result() for task, future in futures.items()}
        out.mkdir(parents=True, exist_ok=True)
        for corner in chosen:
            path = out / f"{library_name(CHARACTERISED, known[corner])}.lib"
            path.write_text(liberty_text(CHARACTERISED, known[corner], [models[(name, corner)] for name in args.cells]))
            print(f"wrote {path}")
    except FAILURES as exc:
        print(f"kit: {exc}", file=sys.stderr)
        return 2
    transients = sum(m.transients for m in models.values())
    points = sum(m.operating_points for m in models.values())
    sessions = sum(m.sessions for m in models.values())
    print(f"{transients} transients and {points} operating points in {sessions} ngspice sessions, "
          f"{jobs} workers, {time.monotonic() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
