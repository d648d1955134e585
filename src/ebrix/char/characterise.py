from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ebrix.char import grid
from ebrix.char.logic import Arc, arcs, condition, states
from ebrix.char.reduce import SLEW_LEVELS, Edge, NotSettled, edge, integral
from ebrix.char.views import Cell, Corner
from ebrix.spice.ngspice import Session, kit_models

NS = 1e-9
PF = 1e-12
# an input ramp runs from rail to rail in slew / 0.6, the 20-80% share of it
RAMP_SHARE = SLEW_LEVELS[1] - SLEW_LEVELS[0]
LEAD = 10e-12
# after each ramp an input holds for its ramp time and this much more before the next ramp
HOLD = 5 * grid.MAX_TRANSITION * NS
PROBE_HOLD = 20e-9
# a window whose outputs have not settled is run again with twice the hold, this many times
RETRIES = 3
LEAKAGE_GMIN = 1e-15
DEFAULT_GMIN = 1e-12
ABSTOL = 1e-13
LEAKAGE_ABSTOL = 1e-15
SIMULATOR_OPTIONS = f".option method=gear reltol=1e-4 abstol={ABSTOL:g} chgtol=1e-17 trtol=1 klu"
# tmax bounds only the flat stretches between edges: each ramp's corners are breakpoints, where
# ngspice restarts at a tenth of the ramp, and trtol=1 keeps the step fine through the output edge.
# A fiftieth of the ramp over the whole window cost 4.5 to 12 times as much for the same figures.
MAX_STEP = 20e-12


class CharacterisationError(RuntimeError):
    pass


@dataclass
class Sweep:
    """One arc and side state over the table, by output edge ('rise' or 'fall')."""
    side: dict[str, bool]
    positive: bool
    delay: dict[str, np.ndarray]
    slew: dict[str, np.ndarray]
    supply_energy: dict[str, np.ndarray]
    window: dict[str, np.ndarray]
    after: dict[str, dict[str, bool]]
    charge: dict[str, list[float]]


@dataclass
class ArcTables:
    pin: str
    output: str
    sense: str
    when: str | None
    delay: dict[str, np.ndarray]
    slew: dict[str, np.ndarray]
    energy: dict[str, np.ndarray]


@dataclass
class CellModel:
    cell: Cell
    corner: Corner
    slews: list[float] = field(default_factory=list)
    loads: list[float] = field(default_factory=list)
    tables: list[ArcTables] = field(default_factory=list)
    capacitance: dict[str, tuple[float, float]] = field(default_factory=dict)
    leakage: list[tuple[dict[str, bool], float]] = field(default_factory=list)
    largest_load: float | None = None
    probe: list[tuple[float, float]] = field(default_factory=list)
    transients: int = 0
    operating_points: int = 0
    sessions: int = 0
    # a flip-flop's arcs, constraints and energies (ebrix.char.sequential)
    sequential: object = None


class Bench:
    """Copies of one cell, each with its own supplies and output loads, sharing the input sources."""

    def __init__(self, cell: Cell, corner: Corner, copies: int):
        self.cell = cell
        self.corner = corner
        self.copies = copies

    def level(self, use: str) -> float:
        return self.corner.vdd if use == "POWER" else 0.0

    @staticmethod
    def source(pin: str) -> str:
        return f"vin_{pin.lower()}"

    @staticmethod
    def output(k: int, pin: str) -> str:
        return f"o{k}_{pin.lower()}"

    @staticmethod
    def supply(k: int, pin: str) -> str:
        return f"v{k}_{pin.lower()}"

    @staticmethod
    def load(k: int, pin: str) -> str:
        return f"c{k}_{pin.lower()}"

    def deck(self) -> list[str]:
        cell, corner = self.cell, self.corner
        lines = [
            f"* ebrix characterisation of {cell.name} at {corner.name}",
            kit_models(corner.process),
            f'.include "{cell.netlist}"',
            f".temp {corner.temp:g}",
            SIMULATOR_OPTIONS,
        ]
        for pin in cell.inputs:
            lines.append(f"{self.source(pin)} in_{pin.lower()} 0 pwl(0 0 1 0)")
        uses = {name: use for name, _, use in cell.ports}
        for k in range(self.copies):
            nodes = []
            for name in cell.order:
                if name in cell.inputs:
                    nodes.append(f"in_{name.lower()}")
                elif name in cell.outputs:
                    nodes.append(self.output(k, name))
                elif uses.get(name) in ("POWER", "GROUND"):
                    nodes.append(f"s{k}_{name.lower()}")
                else:
                    raise CharacterisationError(f"{cell.name}: port {name} is no input, output or supply")
            lines.append(f"x{k} {' '.join(nodes)} {cell.name}")
            for name, use in cell.supplies:
                lines.append(f"{self.supply(k, name)} s{k}_{name.lower()} 0 {self.level(use):g}")
            for name in cell.outputs:
                lines.append(f"{self.load(k, name)} {self.output(k, name)} 0 1f")
        return lines

    def vectors(self) -> list[str]:
        found = [f"v(in_{pin.lower()})" for pin in self.cell.inputs]
        found += [f"v({self.output(k, pin)})" for pin in self.cell.outputs for k in range(self.copies)]
        found += [f"i({self.supply(k, name)})" for name, _ in self.cell.supplies for k in range(self.copies)]
        found += [f"i({self.source(pin)})" for pin in self.cell.inputs]
        return found

    def pwl(self, pin: str, points: list[tuple[float, float]]) -> str:
        values = " ".join(f"{t:.9g} {v:.6g}" for t, v in points)
        return f"alter @{self.source(pin)}[pwl] = [ {values} ]"

    def hold_inputs(self, state: dict[str, bool]) -> list[str]:
        return [self.pwl(pin, [(0, self.corner.vdd if value else 0.0), (1, self.corner.vdd if value else 0.0)])
                for pin, value in state.items()]

    def loads(self, output: str, values: list[float]) -> list[str]:
        lines = []
        for name in self.cell.outputs:
            for k in range(self.copies):
                value = values[k] if name == output else values[0]
                lines.append(f"alter {self.load(k, name)} = {value:.6g}")
        return lines


@dataclass
class PairResult:
    """Both windows of one transient: the input rises in the first and falls in the second."""
    edges: list[dict[str, Edge]]
    supply_energy: list[dict[str, float]]
    window: dict[str, float]
    charge: dict[str, float]


def edge_pair(session: Session, bench: Bench, arc: Arc, side: dict[str, bool], positive: bool,
              slew: float, loads: list[float], hold: float, label: str, max_step: float = MAX_STEP) -> PairResult:
    """One transient with a rising then a falling ramp on the arc's pin, every copy loaded by its own load."""
    vdd = bench.corner.vdd
    ramp = slew / RAMP_SHARE
    vectors = bench.vectors()
    column = {name: i + 1 for i, name in enumerate(vectors)}
    for _ in range(RETRIES + 1):
        wait = ramp + hold
        t0 = LEAD
        t1 = t0 + ramp + wait
        stop = t1 + ramp + wait
        alters = bench.hold_inputs(side)
        alters.append(bench.pwl(arc.pin, [(0, 0.0), (t0, 0.0), (t0 + ramp, vdd), (t1, vdd), (t1 + ramp, 0.0)]))
        alters += bench.loads(arc.output, loads)
        data, _ = session.transient(alters, max_step, stop + LEAD, max_step, vectors, label)
        time = data[:, 0]
        source = data[:, column[f"v(in_{arc.pin.lower()})"]]
        windows = {"in_rise": (t0, t1), "in_fall": (t1, stop)}
        try:
            result = PairResult([], [], {}, {})
            for k in range(len(loads)):
                output = data[:, column[f"v({bench.output(k, arc.output)})"]]
                edges, energies = {}, {}
                for window, (start, end) in windows.items():
                    source_rising = window == "in_rise"
                    output_rising = source_rising == positive
                    key = "rise" if output_rising else "fall"
                    edges[key] = edge(time, source, output, vdd, start, end, source_rising, output_rising)
                    energy = 0.0
                    for name, use in bench.cell.supplies:
                        current = data[:, column[f"i({bench.supply(k, name)})"]]
                        energy += bench.level(use) * -integral(time, current, start, end)
                    energies[key] = energy
                    result.window[key] = end - start
                result.edges.append(edges)
                result.supply_energy.append(energies)
            current = data[:, column[f"i({bench.source(arc.pin)})"]]
            for window, (start, end) in windows.items():
                result.charge["rise" if window == "in_rise" else "fall"] = -integral(time, current, start, end)
            return result
        except NotSettled:
            hold *= 2
    raise CharacterisationError(f"{label}: the outputs did not settle after {RETRIES} doublings of the hold time")


def probe(session: Session, bench: Bench, cell_arcs: list[Arc], model: CellModel) -> float:
    """The largest load: where the slowest output slew at the smallest input slew reaches the slew limit."""
    loads = [load * PF for load in grid.KIT_LOADS]
    slowest = [0.0] * len(loads)
    for a, arc in enumerate(cell_arcs):
        for s, (side, positive) in enumerate(arc.sides):
            result = edge_pair(session, bench, arc, dict(side), positive, grid.KIT_SLEWS[0] * NS, loads,
                               PROBE_HOLD, f"probe-{a}-{s}")
            slowest = slowest_slews(slowest, result.edges)
    model.probe = list(zip(grid.KIT_LOADS, slowest))
    return grid.largest_load(list(grid.KIT_LOADS), slowest)


def slowest_slews(so_far: list[float], edges: list[dict[str, Edge]]) -> list[float]:
    """Per copy, the larger of so_far and the slew (ns) of each output edge."""
    return [max(previous, *(e.slew / NS for e in copy.values())) for previous, copy in zip(so_far, edges)]


def sweep(session: Session, bench: Bench, arc: Arc, a: int, slews: list[float], loads: list[float]) -> list[Sweep]:
    found = []
    for s, (side_items, positive) in enumerate(arc.sides):
        side = dict(side_items)
        shape = (len(slews), len(loads))
        item = Sweep(side, positive, *({key: np.zeros(shape) for key in ("rise", "fall")} for _ in range(4)),
                     after={}, charge={"rise": [], "fall": []})
        for i, slew in enumerate(slews):
            result = edge_pair(session, bench, arc, side, positive, slew, loads, HOLD, f"table-{a}-{s}-{i}")
            for k in range(len(loads)):
                for key, e in result.edges[k].items():
                    item.delay[key][i, k] = e.delay
                    item.slew[key][i, k] = e.slew
                    item.supply_energy[key][i, k] = result.supply_energy[k][key]
                    item.window[key][i, k] = result.window[key]
            # charge over swing: the input falls by the supply in its second window
            item.charge["rise"].append(result.charge["rise"] / (bench.corner.vdd * len(loads)))
            item.charge["fall"].append(result.charge["fall"] / (-bench.corner.vdd * len(loads)))
        for key in ("rise", "fall"):
            input_high = (key == "rise") == positive
            item.after[key] = {**side, arc.pin: input_high}
        found.append(item)
    return found


def leakage(session: Session, bench: Bench) -> list[tuple[dict[str, bool], float]]:
    """Power from every source, supplies and inputs, in each input state."""
    session.command([f"option gmin={LEAKAGE_GMIN:g} abstol={LEAKAGE_ABSTOL:g}"], what="setting up for leakage")
    found = []
    cell = bench.cell
    for n, state in enumerate(states(cell.inputs)):
        expressions = {}
        for name, use in cell.supplies:
            for k in range(bench.copies):
                expressions[f"p_{k}_{name.lower()}"] = f"{-bench.level(use):g} * i({bench.supply(k, name)})"
        for pin in cell.inputs:
            level = bench.corner.vdd if state[pin] else 0.0
            expressions[f"p_in_{pin.lower()}"] = f"{-level:g} * i({bench.source(pin)})"
        values = session.operating_point(bench.hold_inputs(state), expressions, what=f"leakage state {n}")
        found.append((state, resolved(sum(values.values()) / bench.copies, bench.corner.vdd)))
    session.command([f"option gmin={DEFAULT_GMIN:g} abstol={ABSTOL:g}"], what="restoring the options")
    return found


def resolved(power: float, vdd: float) -> float:
    """A leakage under abstol times the supply is rounding residue, which differs from solver to solver: 0."""
    floor = LEAKAGE_ABSTOL * vdd
    if abs(power) < floor:
        return 0.0
    if power < 0:
        raise CharacterisationError(f"a leakage of {power:.4g} W is negative beyond the solver's floor of {floor:.3g} W")
    return power


def combine(arc: Arc, sweeps: list[Sweep], loads: list[float], vdd: float,
            leak: dict[tuple, float]) -> list[ArcTables]:
    """One timing group per sense: at each point the slowest side state gives delay, slew and energy."""
    groups = []
    for positive in (False, True):
        chosen = [item for item in sweeps if item.positive == positive]
        if not chosen:
            continue
        when = None
        if arc.sense == "non_unate":
            when = "|".join(f"({condition(item.side)})" if len(item.side) > 1 else condition(item.side) for item in chosen)
        tables = ArcTables(arc.pin, arc.output, "positive_unate" if positive else "negative_unate", when, {}, {}, {})
        for key in ("rise", "fall"):
            stack = np.array([item.delay[key] for item in chosen])
            pick = np.argmax(stack, axis=0)
            rows, cols = np.indices(pick.shape)
            tables.delay[key] = stack[pick, rows, cols]
            tables.slew[key] = np.array([item.slew[key] for item in chosen])[pick, rows, cols]
            energy = []
            for item in chosen:
                power = leak[tuple(sorted(item.after[key].items()))]
                value = item.supply_energy[key] - power * item.window[key]
                if key == "rise":
                    value = value - np.array(loads)[None, :] * vdd * vdd
                energy.append(value)
            tables.energy[key] = np.array(energy)[pick, rows, cols]
        groups.append(tables)
    return groups


def given_loads(cell: Cell, loads: list[float]) -> list[float]:
    """Loads (F) passed in for the table: grid.POINTS of them, rising from above zero."""
    loads = [float(load) for load in loads]
    if len(loads) != grid.POINTS:
        raise CharacterisationError(f"{cell.name}: {len(loads)} loads given, the table takes {grid.POINTS}")
    if loads[0] <= 0 or any(b <= a for a, b in zip(loads, loads[1:])):
        raise CharacterisationError(f"{cell.name}: the loads given must rise from above zero, not {loads}")
    return loads


def characterise(cell: Cell, corner: Corner, run_dir: Path, loads: list[float] | None = None) -> CellModel:
    """The cell's tables at the corner. Loads (F), when given, replace the probe: the table takes them
    as they are and the largest stands as the output's max_capacitance."""
    model = CellModel(cell, corner)
    cell_arcs = arcs(cell.inputs, dict(cell.functions))
    if loads is not None:
        loads = given_loads(cell, loads)
    copies = grid.POINTS if cell_arcs else 1
    bench = Bench(cell, corner, copies)
    with Session(run_dir, bench.deck(), name=f"{cell.name}.{corner.name}") as session:
        sweeps = {}
        if cell_arcs:
            if loads is None:
                model.largest_load = probe(session, bench, cell_arcs, model) * PF
                model.loads = [load * PF for load in grid.table_loads(model.largest_load / PF)]
            else:
                model.largest_load, model.loads = loads[-1], loads
            model.slews = [slew * NS for slew in grid.KIT_SLEWS]
            for a, arc in enumerate(cell_arcs):
                sweeps[a] = sweep(session, bench, arc, a, model.slews, model.loads)
        model.leakage = leakage(session, bench)
        model.transients = session.transients
        model.operating_points = session.operating_points
        model.sessions = 1
    leak = {tuple(sorted(state.items())): power for state, power in model.leakage}
    for a, arc in enumerate(cell_arcs):
        model.tables += combine(arc, sweeps[a], model.loads, corner.vdd, leak)
    for pin in cell.inputs:
        charges = {"rise": [], "fall": []}
        for a, arc in enumerate(cell_arcs):
            if arc.pin == pin:
                for item in sweeps[a]:
                    for key in charges:
                        charges[key] += item.charge[key]
        if not charges["rise"]:
            raise CharacterisationError(f"{cell.name}: input {pin} drives no output, so no capacitance was measured")
        model.capacitance[pin] = (float(np.mean(charges["rise"])), float(np.mean(charges["fall"])))
    return model
