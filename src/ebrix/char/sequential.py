from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ebrix.char import grid
from ebrix.char.characterise import (LEAD, LEAKAGE_ABSTOL, LEAKAGE_GMIN, MAX_STEP, NS, PF, RAMP_SHARE, RETRIES,
                                     Bench, CellModel, CharacterisationError, resolved)
from ebrix.char.logic import condition
from ebrix.char.reduce import DELAY_LEVEL, SETTLED, Edge, NotSettled, ReductionError, crossing, edge, integral
from ebrix.char.views import Cell, Corner
from ebrix.spice.ngspice import Session

# each leakage state is held this long, with this time step limit, and read over its last share.
# A node between two off devices settles over milliseconds, so the hold is long and the step grows
# to a share of it; the edges between states are slow enough to stay apart in the PWL's nine digits.
# Steps much longer than these let Newton hop a latch into its other state at the next edge, which
# the check on Q refuses.
LEAK_HOLD = 10e-3
LEAK_STEP = 100e-6
LEAK_RAMP = 10e-9
LEAK_READ = 0.1
LEAK_AGREE = 0.01
# the kit's 3-point constraint index (ns): CLK slew, and D slew for setup and hold
CONSTRAINT_SLEWS = (0.01, 0.5, 1.5)
# a constraint is met while clock-to-Q stays within this share over its value with the data far away
PUSH_OUT = 0.10
# a search runs two copies, the far reference and one probe, and halves its bracket this many times:
# 2 ns to 0.25 ps, finer than the 0.5 ps that a rebuilt Liberty may differ by
SEARCH_COPIES = 2
SEARCH_STEPS = 13
# search brackets (ns): setup and hold of D against the clock, the clock's high and low pulse
SETUP_RANGE = (-0.5, 1.5)
HOLD_RANGE = (-1.0, 1.0)
PULSE_RANGE = (0.02, 2.0)
PULSE_GAP = 1e-12
# the load on Q while a constraint is searched (pF), the kit's second table load
CONSTRAINT_LOAD = grid.KIT_LOADS[1]
# after a clock edge: this long for Q to settle at any table load, and a shorter time where no output moves
SETTLE = 5 * grid.MAX_TRANSITION * NS
QUIET = 2e-9


@dataclass(frozen=True)
class Flop:
    """The pins of a positive-edge flip-flop: Q takes D at each rise of the clock."""
    clock: str
    data: str
    output: str


@dataclass
class Constraint:
    """Setup or hold of D, rise and fall, on the CLK slew by D slew grid (s)."""
    kind: str
    rise: np.ndarray
    fall: np.ndarray


@dataclass
class Sequential:
    flop: Flop
    clock_to_q: dict[str, np.ndarray] = field(default_factory=dict)
    slew: dict[str, np.ndarray] = field(default_factory=dict)
    energy: dict[str, np.ndarray] = field(default_factory=dict)
    # energy of a clock edge (J) by CLK slew, with D held at 0 and at 1, keyed (edge, level)
    clock_energy: dict[tuple[str, bool], np.ndarray] = field(default_factory=dict)
    # energy of a D edge (J) by D slew while the clock is low
    data_energy: dict[str, np.ndarray] = field(default_factory=dict)
    constraints: list[Constraint] = field(default_factory=list)
    # least clock pulse (s) by CLK slew: high and low
    pulse: dict[str, np.ndarray] = field(default_factory=dict)
    constraint_slews: list[float] = field(default_factory=list)


class FlopBench(Bench):
    """Copies of a flip-flop; pins named in own have a source of their own in each copy."""

    def __init__(self, cell: Cell, corner: Corner, copies: int, own: tuple[str, ...] = ()):
        super().__init__(cell, corner, copies)
        self.own = own

    def node(self, pin: str, k: int) -> str:
        return f"in_{pin.lower()}{k}" if pin in self.own else f"in_{pin.lower()}"

    def copy_source(self, pin: str, k: int) -> str:
        return f"{self.source(pin)}{k}" if pin in self.own else self.source(pin)

    def deck(self) -> list[str]:
        lines = []
        for line in super().deck():
            words = line.split()
            if words and words[0].startswith("x") and words[-1] == self.cell.name:
                k = int(words[0][1:])
                for pin in self.own:
                    words = [self.node(pin, k) if w == f"in_{pin.lower()}" else w for w in words]
                    lines.append(f"{self.copy_source(pin, k)} {self.node(pin, k)} 0 pwl(0 0 1 0)")
                line = " ".join(words)
            lines.append(line)
        return lines

    def vectors(self) -> list[str]:
        found = []
        for pin in self.cell.inputs:
            if pin in self.own:
                found += [f"v({self.node(pin, k)})" for k in range(self.copies)]
            else:
                found.append(f"v(in_{pin.lower()})")
        found += [f"v({self.output(k, pin)})" for pin in self.cell.outputs for k in range(self.copies)]
        found += [f"i({self.supply(k, name)})" for name, _ in self.cell.supplies for k in range(self.copies)]
        for pin in self.cell.inputs:
            if pin not in self.own:
                found.append(f"i({self.source(pin)})")
        return found

    def pwl_copy(self, pin: str, k: int, points: list[tuple[float, float]]) -> str:
        values = " ".join(f"{t:.9g} {v:.6g}" for t, v in points)
        return f"alter @{self.copy_source(pin, k)}[pwl] = [ {values} ]"


class Wave:
    """A piecewise-linear input built edge by edge: each edge a straight ramp from rail to rail."""

    def __init__(self, vdd: float, start_high: bool = False):
        self.vdd = vdd
        self.points = [(0.0, vdd if start_high else 0.0)]

    @property
    def high(self) -> bool:
        return self.points[-1][1] > self.vdd / 2

    def edge(self, t_mid: float, ramp: float, rising: bool) -> None:
        """A ramp whose 50% point lies at t_mid."""
        if rising == self.high:
            raise CharacterisationError("an edge in the direction the wave already holds")
        start = t_mid - ramp / 2
        if start <= self.points[-1][0]:
            raise CharacterisationError(f"an edge at {t_mid:.4g} s overlaps the one before")
        level = self.points[-1][1]
        self.points += [(start, level), (start + ramp, self.vdd if rising else 0.0)]


def columns(vectors: list[str]) -> dict[str, int]:
    return {name: i + 1 for i, name in enumerate(vectors)}


def supply_energy(data: np.ndarray, col: dict[str, int], bench: Bench, k: int, start: float, stop: float) -> float:
    time = data[:, 0]
    total = 0.0
    for name, use in bench.cell.supplies:
        total += bench.level(use) * -integral(time, data[:, col[f"i({bench.supply(k, name)})"]], start, stop)
    return total


def settled(time: np.ndarray, wave: np.ndarray, at: float, high: bool, vdd: float) -> bool:
    value = float(np.interp(at, time, wave))
    return abs(value - (vdd if high else 0.0)) <= SETTLED * vdd


@dataclass
class TableRun:
    """One CLK slew of the clock-to-Q tables: each copy's Q edges and the energies and charges of its edges."""
    edges: list[dict[str, Edge]]
    q_energy: list[dict[str, float]]
    windows: dict[str, float]
    clock_energy: dict[tuple[str, bool], float]
    data_energy: dict[str, float]
    charge: dict[str, dict[str, list[float]]]


class Unsettled(CharacterisationError):
    pass


def table_run(session: Session, bench: FlopBench, flop: Flop, slew: float, loads: list[float],
              label: str, max_step: float = MAX_STEP) -> TableRun:
    """table_once with the settling time after each moving edge doubled, a counted number of times,
    until every copy's Q settles."""
    settle = SETTLE
    for _ in range(RETRIES + 1):
        try:
            return table_once(session, bench, flop, slew, loads, label, settle, max_step)
        except Unsettled:
            settle *= 2
    raise CharacterisationError(f"{label}: Q did not settle after {RETRIES} doublings of the settling time")


def table_once(session: Session, bench: FlopBench, flop: Flop, slew: float, loads: list[float],
               label: str, settle: float, max_step: float) -> TableRun:
    """Q rises at one clock rise and falls at a later one; between them the clock pulses with D held
    at 0 and at 1, and D rises and falls while the clock is low."""
    vdd = bench.corner.vdd
    ramp = slew / RAMP_SHARE
    clock, data = Wave(vdd), Wave(vdd)
    marks: list[tuple[str, float]] = []
    t = LEAD + ramp / 2

    def step(wave: Wave, name: str, rising: bool, wait: float) -> None:
        nonlocal t
        wave.edge(t, ramp, rising)
        marks.append((name, t))
        t += ramp + wait

    # an opening pulse with D low leaves Q low
    step(clock, "start_rise", True, settle)
    step(clock, "start_fall", False, QUIET)
    step(clock, "rise_d0", True, QUIET)
    step(clock, "fall_d0", False, QUIET)
    step(data, "d_rise", True, QUIET)
    step(clock, "q_rise", True, settle)
    step(clock, "after_q_rise", False, QUIET)
    step(clock, "rise_d1", True, QUIET)
    step(clock, "fall_d1", False, QUIET)
    step(data, "d_fall", False, QUIET)
    step(clock, "q_fall", True, settle)
    step(clock, "end", False, QUIET)
    stop = t - ramp / 2
    alters = [bench.pwl(flop.clock, clock.points), bench.pwl(flop.data, data.points)]
    alters += bench.loads(flop.output, loads)
    vectors = bench.vectors()
    col = columns(vectors)
    result, _ = session.transient(alters, max_step, stop + LEAD, max_step, vectors, label)
    time = result[:, 0]
    starts = [mid - ramp / 2 for _, mid in marks] + [stop]
    window = {name: (starts[i], starts[i + 1]) for i, (name, _) in enumerate(marks)}
    clk = result[:, col[f"v(in_{flop.clock.lower()})"]]
    run = TableRun([], [], {}, {}, {}, {"clock": {"rise": [], "fall": []}, "data": {"rise": [], "fall": []}})
    for k in range(bench.copies):
        q = result[:, col[f"v({bench.output(k, flop.output)})"]]
        expected = {"start_fall": False, "fall_d0": False, "q_rise": True, "fall_d1": True, "q_fall": False,
                    "end": False}
        for name, high in expected.items():
            if not settled(time, q, window[name][1], high, vdd):
                raise Unsettled(f"{label}: copy {k}'s Q is not {'high' if high else 'low'} at the end of {name}")
        edges = {}
        for key, name in (("rise", "q_rise"), ("fall", "q_fall")):
            start, end = window[name]
            try:
                edges[key] = edge(time, clk, q, vdd, start, end, True, key == "rise")
            except NotSettled as exc:
                raise Unsettled(f"{label}: copy {k}: {exc}") from None
        run.edges.append(edges)
        run.q_energy.append({key: supply_energy(result, col, bench, k, *window[name])
                             for key, name in (("rise", "q_rise"), ("fall", "q_fall"))})
    run.windows = {name: end - start for name, (start, end) in window.items()}
    for key, name, level in (("rise", "rise_d0", False), ("fall", "fall_d0", False),
                             ("rise", "rise_d1", True), ("fall", "fall_d1", True)):
        run.clock_energy[(key, level)] = float(np.mean([supply_energy(result, col, bench, k, *window[name])
                                                        for k in range(bench.copies)]))
    for key, name in (("rise", "d_rise"), ("fall", "d_fall")):
        run.data_energy[key] = float(np.mean([supply_energy(result, col, bench, k, *window[name])
                                              for k in range(bench.copies)]))
    # charge over swing, each copy's share of the shared sources
    for pin, kind in ((flop.clock, "clock"), (flop.data, "data")):
        current = result[:, col[f"i({bench.source(pin)})"]]
        for name, _ in marks:
            is_pin = (name.startswith("d_") if kind == "data" else not name.startswith("d_"))
            if not is_pin:
                continue
            rising = name in ("start_rise", "rise_d0", "d_rise", "q_rise", "rise_d1", "q_fall")
            charge = -integral(time, current, *window[name]) / bench.copies
            run.charge[kind]["rise" if rising else "fall"].append(charge / vdd if rising else -charge / vdd)
    return run


def verdicts(time: np.ndarray, clocks: list[np.ndarray], outputs: list[np.ndarray], vdd: float, start: float,
             stop: float, rising_q: bool) -> tuple[float, list[bool]]:
    """The reference copy's clock-to-Q and, for every copy, whether Q made its edge no later than
    PUSH_OUT past it and ends the window settled at its new rail. The first copy is the reference."""
    delays = []
    for clk, q in zip(clocks, outputs):
        try:
            t_clk = crossing(time, clk, DELAY_LEVEL * vdd, True, start, stop)
            t_q = crossing(time, q, DELAY_LEVEL * vdd, rising_q, start, stop)
        except ReductionError:
            delays.append(None)
            continue
        delays.append(t_q - t_clk if settled(time, q, stop, rising_q, vdd) else None)
    reference = delays[0]
    if reference is None:
        raise CharacterisationError("the reference copy, its data far from the clock, did not switch")
    return reference, [d is not None and d <= (1 + PUSH_OUT) * reference for d in delays]


def k_ary(run, lo: float, hi: float, probes: int, steps: int, floor: bool = False) -> float:
    """The least value that passes, where run(values) says which of up to probes values pass and
    passing grows with the value. The bracket's ends are tried first; each step then probes its inside
    at probes points. With floor, lo is the least value that may be asked for, and it is the answer
    if it passes."""
    ends = [lo, hi]
    verdict = []
    for k in range(0, 2, probes):
        verdict += run(ends[k:k + probes])
    if floor and verdict[0]:
        return lo
    if verdict != [False, True]:
        raise CharacterisationError(f"the bracket {lo:.4g} to {hi:.4g} s does not hold the boundary: {verdict}")
    for _ in range(steps):
        values = [lo + (hi - lo) * j / (probes + 1) for j in range(1, probes + 1)]
        passed = run(values)
        if passed != sorted(passed):
            raise CharacterisationError(f"pass and fail alternate over {values}: {passed}")
        if True in passed:
            first = passed.index(True)
            if first > 0:
                lo = values[first - 1]
            hi = values[first]
        else:
            lo = values[-1]
    return hi


def constraint_run(session: Session, bench: FlopBench, flop: Flop, kind: str, d_rising: bool,
                   clock_slew: float, data_slew: float, label: str) -> float:
    """Setup or hold (s) of one D edge at one CLK and D slew, by k_ary over seven staggered copies."""
    vdd = bench.corner.vdd
    rc, rd = clock_slew / RAMP_SHARE, data_slew / RAMP_SHARE
    far = ((SETUP_RANGE if kind == "setup" else HOLD_RANGE)[1] + 1.0) * NS
    set_before = (SETUP_RANGE[1] + 1.0) * NS
    # setup: Q starts opposite to the captured D; hold: D is captured, then moves after the clock
    captured = d_rising if kind == "setup" else not d_rising
    q_before = not captured
    vectors = bench.vectors()
    col = columns(vectors)

    def run(values: list[float]) -> list[bool]:
        offsets = [far] + list(values)
        if len(offsets) > bench.copies:
            raise CharacterisationError(f"{len(values)} probes for {bench.copies - 1} copies")
        clock = Wave(vdd)
        t0 = LEAD + rc / 2
        clock.edge(t0, rc, True)
        clock.edge(t0 + rc + QUIET, rc, False)
        # the opening pulse is over here; every later edge starts after it
        quiet = t0 + 1.5 * rc + QUIET + QUIET / 10
        free = quiet + rd / 2
        if kind == "setup":
            t1 = max(free + max(offsets) + rd, quiet + rc / 2)
        else:
            # D is set as long before the clock as setup's reference copy moves, with room for the earliest
            # move, which may come before the clock. A clock low for only a few tenths of a ns before its
            # edge leaves a slow corner's master half settled and its hold far too long.
            t1 = free + rd + set_before + max(0.0, -min(offsets))
        clock.edge(t1, rc, True)
        stop = t1 + rc / 2 + QUIET + far
        alters = [bench.pwl(flop.clock, clock.points)]
        offsets += [far] * (bench.copies - len(offsets))
        for k, offset in enumerate(offsets):
            d = Wave(vdd, start_high=q_before)
            if kind == "setup":
                # D set to Q's level through the opening pulse, then moves offset before the clock
                d.edge(t1 - offset, rd, d_rising)
            else:
                # D captured by the clock, set well before it, then moves offset after it
                if d.high != captured:
                    d.edge(free, rd, captured)
                d.edge(t1 + offset, rd, d_rising)
            alters.append(bench.pwl_copy(flop.data, k, d.points))
        alters += bench.loads(flop.output, [CONSTRAINT_LOAD * PF] * bench.copies)
        result, _ = session.transient(alters, MAX_STEP, stop, MAX_STEP, vectors, f"{label}-{session.transients}")
        time = result[:, 0]
        clk = result[:, col[f"v(in_{flop.clock.lower()})"]]
        outputs = [result[:, col[f"v({bench.output(k, flop.output)})"]] for k in range(bench.copies)]
        for k, q in enumerate(outputs):
            if not settled(time, q, t1 - rc / 2, q_before, vdd):
                raise CharacterisationError(f"{label}: copy {k}'s Q does not start at its level before the clock")
        _, passed = verdicts(time, [clk] * len(outputs), outputs, vdd, t1 - rc / 2, stop, captured)
        return passed[1:len(values) + 1]

    low, high = SETUP_RANGE if kind == "setup" else HOLD_RANGE
    return k_ary(run, low * NS, high * NS, bench.copies - 1, SEARCH_STEPS)


def pulse_run(session: Session, bench: FlopBench, flop: Flop, high: bool, slew: float, label: str,
              captured: bool = True) -> float:
    """The least clock pulse (s), high or low, after which Q holds the captured D, at level captured, in time."""
    vdd = bench.corner.vdd
    rc = slew / RAMP_SHARE
    far = max(PULSE_RANGE[1] * NS, 2 * rc) + 1.0 * NS
    vectors = bench.vectors()
    col = columns(vectors)

    def run(values: list[float]) -> list[bool]:
        widths = [far] + list(values)
        if len(widths) > bench.copies:
            raise CharacterisationError(f"{len(values)} probes for {bench.copies - 1} copies")
        t0 = LEAD + rc / 2
        data = Wave(vdd, start_high=not captured)
        if high:
            # an opening pulse leaves Q opposite to captured; D moves; the clock rises and falls after width
            t_open_fall = t0 + rc + QUIET
            t_d = t_open_fall + rc / 2 + QUIET
            t1 = t_d + rc + QUIET
            data.edge(t_d, rc, captured)
        else:
            # the clock rises with D opposite to captured and stays high; D moves; the clock falls width
            # before its next rise
            t_d = t0 + rc + QUIET
            t1 = t_d + rc + QUIET + far + rc
            data.edge(t_d, rc, captured)
        stop = t1 + rc / 2 + (far + rc if high else 0.0) + QUIET + NS
        alters = [bench.pwl(flop.data, data.points)]
        widths += [far] * (bench.copies - len(widths))
        for k, width in enumerate(widths):
            clock = Wave(vdd)
            clock.edge(t0, rc, True)
            if high:
                clock.edge(t_open_fall, rc, False)
                clock.edge(t1, rc, True)
                clock.edge(t1 + width, rc, False)
            else:
                clock.edge(t1 - width, rc, False)
                clock.edge(t1, rc, True)
            alters.append(bench.pwl_copy(flop.clock, k, clock.points))
        alters += bench.loads(flop.output, [CONSTRAINT_LOAD * PF] * bench.copies)
        result, _ = session.transient(alters, MAX_STEP, stop, MAX_STEP, vectors, f"{label}-{session.transients}")
        time = result[:, 0]
        outputs = [result[:, col[f"v({bench.output(k, flop.output)})"]] for k in range(bench.copies)]
        clocks = [result[:, col[f"v({bench.node(flop.clock, k)})"]] for k in range(bench.copies)]
        for k, q in enumerate(outputs):
            if not settled(time, q, t1 - rc / 2 - (0.0 if high else far), not captured, vdd):
                raise CharacterisationError(f"{label}: copy {k}'s Q is not {'low' if captured else 'high'} "
                                            "before the pulse")
        _, passed = verdicts(time, clocks, outputs, vdd, t1 - rc / 2, stop, captured)
        return passed[1:len(values) + 1]

    # a pulse narrower than its own ramp never reaches the rail: a picosecond over the ramp is the
    # least one asked for, so that the edges keep apart
    low = max(PULSE_RANGE[0] * NS, rc + PULSE_GAP)
    return k_ary(run, low, max(PULSE_RANGE[1] * NS, 2 * low), bench.copies - 1, SEARCH_STEPS, floor=True)


def pulse_width(session: Session, bench: FlopBench, flop: Flop, high: bool, slew: float, label: str) -> float:
    """The least clock pulse (s) that serves Q rising and Q falling alike: the wider of the two."""
    return max(pulse_run(session, bench, flop, high, slew, f"{label}-{'rise' if captured else 'fall'}", captured)
               for captured in (True, False))


def leakage_states(cell: Cell, corner: Corner, run_dir: Path, flop: Flop) -> tuple[list, int]:
    """Power in each of the eight states of the clock, D and Q, from one transient through them at the
    leakage gmin and abstol, with the same floor as a combinational cell's leakage. An operating point
    cannot choose the stored state, and a stack node between two off devices settles only over
    milliseconds, so each state is held LEAK_HOLD and read over the last LEAK_READ share of it, which
    must agree with the share before it within LEAK_AGREE. Q must stay at its state's rail through both
    shares."""
    vdd = corner.vdd
    bench = FlopBench(cell, corner, 1)
    ramp = LEAK_RAMP
    clock, data = Wave(vdd), Wave(vdd)
    plan = [("clock", True), ("clock", False), ("data", True), ("data", False), ("clock", True), ("data", True),
            ("clock", False), ("clock", True), ("data", False), ("clock", False), ("data", True)]
    reads: list[tuple[dict[str, bool], float]] = []
    q = False
    t = LEAD + ramp / 2
    for target, rising in plan:
        (clock if target == "clock" else data).edge(t, ramp, rising)
        if target == "clock" and rising:
            q = data.high
        t += ramp + LEAK_HOLD
        reads.append(({flop.clock: clock.high, flop.data: data.high, flop.output: q}, t - ramp / 2))
    stop = t - ramp / 2 + LEAK_STEP
    alters = [bench.pwl(flop.clock, clock.points), bench.pwl(flop.data, data.points)]
    alters += bench.loads(flop.output, [CONSTRAINT_LOAD * PF])
    vectors = bench.vectors()
    col = columns(vectors)
    with Session(Path(run_dir) / "leakage", bench.deck(), name=f"{cell.name}.{corner.name}") as session:
        session.command([f"option gmin={LEAKAGE_GMIN:g} abstol={LEAKAGE_ABSTOL:g}"], what="setting up for leakage")
        result, _ = session.transient(alters, MAX_STEP, stop, LEAK_STEP, vectors, "leakage")
        transients = session.transients
    time = result[:, 0]

    def power(start: float, end: float) -> float:
        total = supply_energy(result, col, bench, 0, start, end)
        for pin in (flop.clock, flop.data):
            level = vdd if state[pin] else 0.0
            total += level * -integral(time, result[:, col[f"i({bench.source(pin)})"]], start, end)
        return total / (end - start)

    found: dict[tuple, tuple[dict[str, bool], float]] = {}
    q_wave = result[:, col[f"v({bench.output(0, flop.output)})"]]
    for state, end in reads:
        read = LEAK_READ * LEAK_HOLD
        held = (time >= end - 2 * read) & (time <= end)
        level = vdd if state[flop.output] else 0.0
        if not held.any() or np.max(np.abs(q_wave[held] - level)) > SETTLED * vdd:
            raise CharacterisationError(f"{cell.name}: {flop.output} left its rail in the leakage state "
                                        f"{condition(state)}")
        last, before = power(end - read, end), power(end - 2 * read, end - read)
        if abs(last - before) > max(LEAK_AGREE * abs(last), LEAKAGE_ABSTOL * vdd):
            raise CharacterisationError(f"{cell.name}: the leakage at {condition(state)} has not settled: "
                                        f"{before:.4g} W then {last:.4g} W")
        key = tuple(sorted(state.items()))
        if key not in found:
            found[key] = (state, resolved(last, vdd))
    if len(found) != 8:
        raise CharacterisationError(f"the leakage transient reached {len(found)} of the 8 states")
    return list(found.values()), transients


def characterise_flop(cell: Cell, corner: Corner, run_dir: Path, flop: Flop,
                      loads: list[float] | None = None) -> CellModel:
    """The flip-flop's clock-to-Q tables, setup, hold, pulse widths, energies, capacitances and leakage."""
    model = CellModel(cell, corner)
    seq = Sequential(flop)
    model.sequential = seq
    model.slews = [slew * NS for slew in grid.KIT_SLEWS]
    seq.constraint_slews = [slew * NS for slew in CONSTRAINT_SLEWS]
    run_dir = Path(run_dir)
    bench = FlopBench(cell, corner, grid.POINTS)
    with Session(run_dir / "tables", bench.deck(), name=f"{cell.name}.{corner.name}") as session:
        if loads is None:
            kit = [load * PF for load in grid.KIT_LOADS]
            probe = table_run(session, bench, flop, model.slews[0], kit, "probe")
            slowest = [max(e.slew for e in copy.values()) / NS for copy in probe.edges]
            model.probe = list(zip(grid.KIT_LOADS, slowest))
            model.largest_load = grid.largest_load(list(grid.KIT_LOADS), slowest) * PF
            model.loads = [load * PF for load in grid.table_loads(model.largest_load / PF)]
        else:
            model.largest_load, model.loads = loads[-1], list(loads)
        runs = [table_run(session, bench, flop, slew, model.loads, f"table-{i}") for i, slew in enumerate(model.slews)]
        model.transients += session.transients
        model.sessions += 1
    model.leakage, count = leakage_states(cell, corner, run_dir, flop)
    model.transients += count
    model.sessions += 1
    mean_leak = float(np.mean([power for _, power in model.leakage]))
    shape = (len(model.slews), len(model.loads))
    for key in ("rise", "fall"):
        seq.clock_to_q[key] = np.zeros(shape)
        seq.slew[key] = np.zeros(shape)
        seq.energy[key] = np.zeros(shape)
    for i, run in enumerate(runs):
        for k, load in enumerate(model.loads):
            for key, level in (("rise", True), ("fall", False)):
                e = run.edges[k][key]
                seq.clock_to_q[key][i, k] = e.delay
                seq.slew[key][i, k] = e.slew
                window = run.windows["q_rise" if key == "rise" else "q_fall"]
                energy = run.q_energy[k][key] - run.clock_energy[("rise", level)] - mean_leak * window
                if key == "rise":
                    energy -= load * corner.vdd ** 2
                seq.energy[key][i, k] = energy
    for key, name in (("rise", "rise_d"), ("fall", "fall_d")):
        for level in (False, True):
            window = np.array([run.windows[f"{name}{int(level)}"] for run in runs])
            seq.clock_energy[(key, level)] = np.array([run.clock_energy[(key, level)] for run in runs]) - mean_leak * window
        window = np.array([run.windows[f"d_{key}"] for run in runs])
        seq.data_energy[key] = np.array([run.data_energy[key] for run in runs]) - mean_leak * window
    for pin, kind in ((flop.clock, "clock"), (flop.data, "data")):
        model.capacitance[pin] = tuple(float(np.mean([c for run in runs for c in run.charge[kind][key]]))
                                       for key in ("rise", "fall"))
    n = len(seq.constraint_slews)
    constrained = FlopBench(cell, corner, SEARCH_COPIES, own=(flop.data,))
    with Session(run_dir / "constraints", constrained.deck(), name=f"{cell.name}.{corner.name}") as session:
        for kind in ("setup", "hold"):
            values = {}
            for rising in (True, False):
                table = np.zeros((n, n))
                for i, clock_slew in enumerate(seq.constraint_slews):
                    for j, data_slew in enumerate(seq.constraint_slews):
                        table[i, j] = constraint_run(session, constrained, flop, kind, rising, clock_slew, data_slew,
                                                     f"{kind}-{'rise' if rising else 'fall'}-{i}-{j}")
                values[rising] = table
            seq.constraints.append(Constraint(kind, values[True], values[False]))
        model.transients += session.transients
        model.sessions += 1
    pulsed = FlopBench(cell, corner, SEARCH_COPIES, own=(flop.clock,))
    with Session(run_dir / "pulses", pulsed.deck(), name=f"{cell.name}.{corner.name}") as session:
        for high in (True, False):
            seq.pulse["high" if high else "low"] = np.array(
                [pulse_width(session, pulsed, flop, high, slew, f"pulse-{'high' if high else 'low'}-{i}")
                 for i, slew in enumerate(seq.constraint_slews)])
        model.transients += session.transients
        model.sessions += 1
    return model
