import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ebrix.cells import by_name
from ebrix.char import grid
from ebrix.char import sequential
from ebrix.char.characterise import MAX_STEP, NS, PF, SIMULATOR_OPTIONS, CharacterisationError
from ebrix.char.reduce import DELAY_LEVEL, SETTLED, SLEW_LEVELS, ReductionError, crossing
from ebrix.char.sequential import Flop, FlopBench, constraint_run, leakage_states, table_run
from ebrix.char.views import ViewError, cell_view, corners
from ebrix.spice.ngspice import KIT_MODELS, NgspiceError, Session, kit_models, read_waveforms

CELL = "ebrix_sc7t__dff_ppc_1"
PS = 1e-12
FF = 1e-15
EPSILON_0 = 8.8541878128e-12
# grid points, CLK and D slew alike (ns, 20% to 80%): the centre, and the corner where the clock
# edge is fastest and the flop's own clock inverters lag it most
SLEWS = (0.5, 0.01)
# the definition checked: clock-to-Q at this load (pF) may grow this share over its value with D far away
LOAD = grid.KIT_LOADS[1]
PUSH_OUT = 0.10

# the sweep: arrivals of D, 50% to 50% of CLK, in fixed steps either side of the bisection's value;
# the reference copy's D moves this far before the clock for setup and never after it for hold
STEP = 2.5 * PS
HALF_STEPS = 24
FAR = 3 * NS
# CLK's opening pulse sets Q; the clock that is judged rises after it, with room for the far arrival
OPEN_RISE = 0.5 * NS
OPEN_HIGH = 2 * NS
ROOM = 1 * NS
# Q is read this long after the latest D edge
TAIL = 2 * NS

# clock nets: the sign of each one's swing at a CLK edge, and whether the cell drives it from VPWR
CLOCK_NETS = {"CLK": 1, "clkn": -1, "clkp": 1}
DRIVEN = {"clkn", "clkp"}
RAILS = {"VPWR", "VGND"}
# simulated clock energy over C V^2 at the fastest CLK slew, for either sum of the capacitance: the band
# is under a factor of 2 wide, so a figure that sits in it cannot be halved or doubled and stay there
ENERGY_BAND = (0.8, 1.5)

# the kit's BSIM4 parameters that the capacitance estimate reads
GATE = ("toxe", "epsrox", "cgso", "cgdo", "cgbo", "cf", "dlc", "dwc")
JUNCTION = ("cjs", "cjsws", "cjswgs", "mjs", "mjsws", "mjswgs", "pbs", "pbsws", "pbswgs", "tnom")
# BSIM4's defaults: no temperature coefficient, and a perimeter that holds the gate edge
OPTIONAL = {"tcj": 0.0, "tcjsw": 0.0, "tcjswg": 0.0, "tpb": 0.0, "tpbsw": 0.0, "tpbswg": 0.0, "permod": 1.0}
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class CheckError(RuntimeError):
    pass


FAILURES = (CheckError, CharacterisationError, NgspiceError, ReductionError, ViewError)


def crossing_arrival(arrivals: list[float], delays: list[float], limit: float) -> tuple[float, bool]:
    """The arrival at which clock-to-Q crosses limit, and whether it was interpolated. Arrivals rise;
    a delay of inf is a Q that did not make its edge. With exactly one pair of neighbouring steps on
    either side of the limit, the crossing is linear between them; where the failing step has no delay,
    it is the passing step, which lies within one step of the crossing."""
    if len(arrivals) != len(delays) or len(arrivals) < 2:
        raise CheckError(f"{len(arrivals)} arrivals and {len(delays)} delays: a sweep needs two or more of each")
    if any(b <= a for a, b in zip(arrivals, arrivals[1:])):
        raise CheckError("the arrivals must rise from step to step")
    if any(math.isnan(d) or d <= 0 for d in delays):
        raise CheckError(f"a delay that is no positive number in {delays}")
    passed = [d <= limit for d in delays]
    pairs = [i for i in range(len(passed) - 1) if passed[i] != passed[i + 1]]
    if not pairs:
        side = "passes" if passed[0] else "fails"
        raise CheckError(f"every step {side}: the window {arrivals[0]:.4g} to {arrivals[-1]:.4g} s misses the limit")
    if len(pairs) > 1:
        where = ", ".join(f"{arrivals[i]:.4g} s" for i in pairs)
        raise CheckError(f"pass and fail alternate across the window, at {where}")
    i = pairs[0]
    a0, a1, d0, d1 = arrivals[i], arrivals[i + 1], delays[i], delays[i + 1]
    if math.isinf(d0) or math.isinf(d1):
        return (a1 if math.isinf(d0) else a0), False
    return a0 + (limit - d0) * (a1 - a0) / (d1 - d0), True


def ramp(points: list[tuple[float, float]], t_mid: float, width: float, high: float) -> None:
    """A rail-to-rail ramp with its 50% point at t_mid, from the last point's level to high."""
    start = t_mid - width / 2
    if start <= points[-1][0]:
        raise CheckError(f"a ramp at {t_mid:.4g} s overlaps the point before it")
    points += [(start, points[-1][1]), (start + width, high)]


@dataclass
class Sweep:
    kind: str
    d_rising: bool
    arrivals: list[float]
    delays: list[float]
    far: float
    crossing: float
    interpolated: bool

    @property
    def value(self) -> float:
        """Setup is how long before the clock D arrives; hold, how long after it D may move."""
        return -self.crossing if self.kind == "setup" else self.crossing


def sweep(session: Session, bench: FlopBench, flop: Flop, kind: str, d_rising: bool, centre: float,
          label: str, slew: float = SLEWS[0] * NS) -> Sweep:
    """Clock-to-Q of one copy per arrival of D, in one transient, beside a copy with D far away."""
    vdd = bench.corner.vdd
    width = slew / (SLEW_LEVELS[1] - SLEW_LEVELS[0])
    arrivals = [centre + k * STEP for k in range(-HALF_STEPS, HALF_STEPS + 1)]
    if bench.copies != len(arrivals) + 1:
        raise CheckError(f"{bench.copies} copies for {len(arrivals)} arrivals and the reference")
    # setup: D moves to the value captured; hold: D holds the value captured, then moves away from it
    captured = d_rising if kind == "setup" else not d_rising
    q_before = not captured
    open_fall = OPEN_RISE + OPEN_HIGH
    t_set = open_fall + width + ROOM / 2
    t_clock = open_fall + 2 * width + ROOM + FAR
    latest = max(0.0, arrivals[-1])
    stop = t_clock + latest + width + TAIL
    clock = [(0.0, 0.0)]
    ramp(clock, OPEN_RISE, width, vdd)
    ramp(clock, open_fall, width, 0.0)
    ramp(clock, t_clock, width, vdd)
    alters = [bench.pwl(flop.clock, clock)]
    for k, arrival in enumerate([None] + arrivals):
        data = [(0.0, vdd if q_before else 0.0)]
        if kind == "setup":
            ramp(data, t_clock + (-FAR if arrival is None else arrival), width, vdd if captured else 0.0)
        else:
            ramp(data, t_set, width, vdd if captured else 0.0)
            if arrival is not None:
                ramp(data, t_clock + arrival, width, 0.0 if captured else vdd)
        alters.append(bench.pwl_copy(flop.data, k, data))
    alters += bench.loads(flop.output, [LOAD * PF] * bench.copies)
    vectors = [f"v(in_{flop.clock.lower()})"] + [f"v({bench.output(k, flop.output)})" for k in range(bench.copies)]
    result, _ = session.transient(alters, MAX_STEP, stop, MAX_STEP, vectors, label)
    time, clk = result[:, 0], result[:, 1]
    start = t_clock - width / 2
    t_clk = crossing(time, clk, DELAY_LEVEL * vdd, True, start, stop)
    delays = []
    for k in range(bench.copies):
        q = result[:, 2 + k]
        before = float(np.interp(start, time, q))
        if abs(before - (vdd if q_before else 0.0)) > SETTLED * vdd:
            raise CheckError(f"{label}: copy {k}'s Q is at {before:.3g} V before the clock, not at its old level")
        end = float(np.interp(stop, time, q))
        try:
            t_q = crossing(time, q, DELAY_LEVEL * vdd, captured, start, stop)
        except ReductionError:
            t_q = None
        settled = abs(end - (vdd if captured else 0.0)) <= SETTLED * vdd
        delays.append(t_q - t_clk if t_q is not None and settled else math.inf)
    far = delays[0]
    if math.isinf(far):
        raise CheckError(f"{label}: the copy with D far from the clock did not switch")
    found, interpolated = crossing_arrival(arrivals, delays[1:], (1 + PUSH_OUT) * far)
    return Sweep(kind, d_rising, arrivals, delays[1:], far, found, interpolated)


def bisection_resolution(kind: str) -> float:
    low, high = sequential.SETUP_RANGE if kind == "setup" else sequential.HOLD_RANGE
    return (high - low) * NS / sequential.SEARCH_COPIES ** sequential.SEARCH_STEPS


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    values: dict


@dataclass(frozen=True)
class Netlist:
    devices: list[Device]
    capacitors: list[tuple[str, str, str, float]]


def spice_number(text: str) -> float:
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.lower())
    if match is None:
        raise CheckError(f"{text!r} is no number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2) or "", 1.0)


def read_netlist(path: Path, cell: str) -> Netlist:
    """The devices and capacitors of one .subckt; any other line in it is an error."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as exc:
        raise CheckError(f"cannot read the netlist {path}: {exc}") from None
    lines: list[str] = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    inside, done = False, False
    devices, capacitors = [], []
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            continue
        if head == ".ends":
            done = done or inside
            inside = False
            continue
        if not inside:
            continue
        if head.startswith("x") and len(words) >= 6 and all("=" not in w for w in words[1:6]):
            values = {}
            for word in words[6:]:
                key, sign, value = word.partition("=")
                if not sign:
                    raise CheckError(f"{path}: cannot read {word!r} in: {line}")
                values[key.lower()] = spice_number(value)
            for key in ("w", "l"):
                if values.get(key, 0) <= 0:
                    raise CheckError(f"{path}: device {words[0]} has no positive {key}")
            devices.append(Device(words[0], *words[1:5], words[5], values))
        elif head.startswith("c") and len(words) == 4:
            capacitors.append((words[0], words[1], words[2], spice_number(words[3])))
        else:
            raise CheckError(f"{path}: a line that is neither a device nor a capacitor: {line}")
    if not done:
        raise CheckError(f"{path} has no complete .subckt {cell}")
    if not devices:
        raise CheckError(f"{path}: .subckt {cell} holds no device")
    return Netlist(devices, capacitors)


@dataclass(frozen=True)
class Piece:
    """One capacitance on a clock net (F) and the share of C V^2 that VPWR pays for it per CLK cycle."""
    what: str
    a: str
    b: str
    farads: float
    paid: float


def paid(a: str, b: str) -> float:
    """VPWR's charge per CLK cycle through a capacitor between a and b, over C times the supply: at each
    rise of a net the cell drives, its pull-up moves the capacitor's voltage by the swing between the two
    ends, which is twice the supply where they swing against each other and nothing where together.
    These are the factors of ends that swing at once; where one follows the other, as clkp follows clkn,
    the pair costs two supplies, not four, so the sum is an upper bound."""
    total = 0.0
    for mine, other in ((a, b), (b, a)):
        if mine in DRIVEN:
            total += abs(CLOCK_NETS[mine] - CLOCK_NETS.get(other, 0))
    return total


def junction_share(grading: float, built_in: float, swing: float) -> float:
    """The mean over a reverse bias from 0 to swing of (1 + v / built_in) ** -grading."""
    return built_in / (swing * (1 - grading)) * ((1 + swing / built_in) ** (1 - grading) - 1)


def clock_pieces(netlist: Netlist, model, vdd: float, temp: float) -> list[Piece]:
    """The capacitances of the clock nets: wiring from the C lines, the gates on them (channel, overlap,
    fringe and gate-bulk overlap) and the junctions of the diffusions on them. model(name, w, l) gives
    a device's BSIM4 parameters in SI units. The channel is charged from a rail where the device has a
    rail at its source or drain, else half from each side."""
    pieces = []
    for name, a, b, value in netlist.capacitors:
        if a in CLOCK_NETS or b in CLOCK_NETS:
            pieces.append(Piece(f"wiring {name}", a, b, value, paid(a, b)))
    for device in netlist.devices:
        on_clock = device.gate in CLOCK_NETS
        diffusions = [(side, net) for side, net in (("d", device.drain), ("s", device.source)) if net in CLOCK_NETS]
        if not on_clock and not diffusions:
            continue
        w, l = device.values["w"] * 1e-6, device.values["l"] * 1e-6
        p = model(device.model, device.values["w"], device.values["l"])
        if on_clock:
            g = device.gate
            width, length = w - 2 * p["dwc"], l - 2 * p["dlc"]
            channel = p["epsrox"] * EPSILON_0 / p["toxe"] * width * length
            rails = [net for net in (device.source, device.drain) if net in RAILS]
            ends = [(rails[0], 1.0)] if rails else [(device.source, 0.5), (device.drain, 0.5)]
            for net, share in ends:
                pieces.append(Piece(f"channel {device.name}", g, net, share * channel, paid(g, net)))
            pieces.append(Piece(f"overlap {device.name} source", g, device.source, (p["cgso"] + p["cf"]) * width,
                                paid(g, device.source)))
            pieces.append(Piece(f"overlap {device.name} drain", g, device.drain, (p["cgdo"] + p["cf"]) * width,
                                paid(g, device.drain)))
            pieces.append(Piece(f"overlap {device.name} bulk", g, device.bulk, p["cgbo"] * length, paid(g, device.bulk)))
        warm = temp - p["tnom"]
        for side, net in diffusions:
            area = device.values.get(f"a{side}", 0.0) * 1e-12
            perimeter = device.values.get(f"p{side}", 0.0) * 1e-6
            if area <= 0 or perimeter <= 0:
                raise CheckError(f"device {device.name} has no a{side} or p{side} on clock net {net}")
            # under permod 1 the perimeter holds the gate edge, which has a sidewall capacitance of its own
            sidewall = perimeter - w if p["permod"] else perimeter
            parts = (("cjs", "mjs", "pbs", "tcj", "tpb", area), ("cjsws", "mjsws", "pbsws", "tcjsw", "tpbsw", sidewall),
                     ("cjswgs", "mjswgs", "pbswgs", "tcjswg", "tpbswg", w))
            total = 0.0
            for cj, mj, pb, tcj, tpb, size in parts:
                if size < 0:
                    raise CheckError(f"device {device.name}: p{side} is shorter than its width")
                built_in = p[pb] - p[tpb] * warm
                total += p[cj] * (1 + p[tcj] * warm) * size * junction_share(p[mj], built_in, vdd)
            pieces.append(Piece(f"junction {device.name} {'drain' if side == 'd' else 'source'}", net, device.bulk,
                                total, paid(net, device.bulk)))
    if not pieces:
        raise CheckError("no capacitance on the clock nets")
    return pieces


class KitModels:
    """BSIM4 parameters of the kit's devices at one process corner, read from the model files that the
    corner's section of the combined library includes: the bin whose bounds hold the device's W and L,
    its values and expressions evaluated with the global .param values and the Monte Carlo switches off."""

    def __init__(self, root: Path, process: str):
        self.library = Path(root) / KIT_MODELS
        self.parameters: dict[str, str] = {}
        self.models: dict[str, list[tuple[str, dict[str, str]]]] = {}
        self.cache: dict[str, float] = {}
        section = self.section(process)
        self.statements(section, self.library.parent)

    def section(self, process: str) -> list[str]:
        try:
            lines = self.library.read_text().splitlines()
        except OSError as exc:
            raise CheckError(f"cannot read the kit's models {self.library}: {exc}") from None
        found, inside = [], False
        for line in lines:
            words = line.split()
            if words[:2] == [".lib", process]:
                inside = True
            elif inside and words[:1] == [".endl"]:
                return found
            elif inside:
                found.append(line)
        raise CheckError(f"{self.library} has no section .lib {process}")

    def statements(self, lines: list[str], folder: Path, where: str = "") -> None:
        joined: list[str] = []
        for raw in lines:
            line = raw.split(";")[0].split(" $ ")[0].rstrip()
            if line.startswith("+"):
                if joined:
                    joined[-1] += " " + line[1:]
            elif line.strip() and not line.lstrip().startswith("*"):
                joined.append(line.strip())
        subckt = None
        for statement in joined:
            words = statement.split()
            head = words[0].lower()
            if head == ".include":
                path = (folder / statement.split(None, 1)[1].strip().strip("\"'")).resolve()
                try:
                    text = path.read_text()
                except OSError as exc:
                    raise CheckError(f"cannot read {path}, which the kit's models include: {exc}") from None
                self.statements(text.splitlines(), path.parent, where=str(path))
            elif head == ".subckt":
                subckt = words[1].lower()
            elif head == ".ends":
                subckt = None
            elif head == ".param" and subckt is None:
                self.parameters.update(assignments(statement[len(".param"):]))
            elif head == ".model" and subckt is not None and len(words) >= 3:
                self.models.setdefault(subckt, []).append((f"{where} {words[1]}", assignments(" ".join(words[3:]))))

    def value(self, text: str, local: dict[str, float]) -> float:
        expression = text.strip().replace("{", "(").replace("}", ")").lower()
        tokens = re.findall(r"(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?|[a-z_]\w*|\S", expression)
        if any(token not in "+-*/()," for token in tokens if not re.match(r"[\w.]", token)) or "." in tokens:
            raise CheckError(f"the kit's expression {text!r} holds something that is no number, name or operator")
        names = Names(self, local)
        try:
            return float(eval(expression, {"__builtins__": {}}, names))
        except CheckError:
            raise
        except Exception as exc:
            raise CheckError(f"cannot evaluate the kit's expression {text!r}: {exc}") from None

    def global_value(self, name: str) -> float:
        if name not in self.cache:
            if name not in self.parameters:
                raise CheckError(f"the kit's models define no parameter {name}")
            self.cache[name] = math.nan
            self.cache[name] = self.value(self.parameters[name], {})
        if math.isnan(self.cache[name]):
            raise CheckError(f"the kit's parameter {name} is defined through itself")
        return self.cache[name]

    def __call__(self, model: str, w: float, l: float) -> dict[str, float]:
        """The parameters of the bin of model (the kit's subckt name) that holds W and L (um)."""
        bins = self.models.get(model.lower())
        if not bins:
            raise CheckError(f"the kit's models at this corner hold no {model}")
        local = {"w": w, "l": l, "mult": 1.0, "nf": 1.0}
        chosen = []
        for where, values in bins:
            bounds = {key: self.value(values[key], local) for key in ("lmin", "lmax", "wmin", "wmax") if key in values}
            if len(bounds) != 4:
                raise CheckError(f"{where} has no bin bounds")
            inside = (bounds["lmin"] * (1 - 1e-9) <= l * 1e-6 <= bounds["lmax"] * (1 + 1e-9)
                      and bounds["wmin"] * (1 - 1e-9) <= w * 1e-6 <= bounds["wmax"] * (1 + 1e-9))
            if inside:
                missing = [key for key in GATE + JUNCTION if key not in values]
                if missing:
                    raise CheckError(f"{where} gives no {', '.join(missing)}")
                found = {key: self.value(values[key], local) if key in values else OPTIONAL[key]
                         for key in GATE + JUNCTION + tuple(OPTIONAL)}
                found["bin"] = where
                chosen.append(found)
        if not chosen:
            raise CheckError(f"no bin of {model} holds W {w:g} um and L {l:g} um")
        first = {key: value for key, value in chosen[0].items() if key != "bin"}
        for other in chosen[1:]:
            if {key: value for key, value in other.items() if key != "bin"} != first:
                raise CheckError(f"{model} at W {w:g} um and L {l:g} um falls in two bins whose capacitances differ: "
                                 f"{chosen[0]['bin']} and {other['bin']}")
        return chosen[0]


class Names(dict):
    """Names in a kit expression: the device's own, then the kit's functions, then its global parameters."""

    # the Monte Carlo functions at their mean: the corner sections switch every use of them off
    FUNCTIONS = {"sqrt": math.sqrt, "exp": math.exp, "log": math.log, "abs": abs, "min": min, "max": max,
                 "pow": pow, "agauss": lambda *args: 0.0, "gauss": lambda *args: 0.0}

    def __init__(self, kit: KitModels, local: dict[str, float]):
        super().__init__()
        self.kit = kit
        self.local = local

    def __missing__(self, name: str):
        if name in self.local:
            return self.local[name]
        if name in self.FUNCTIONS:
            return self.FUNCTIONS[name]
        return self.kit.global_value(name)


def assignments(text: str) -> dict[str, str]:
    """name = value pairs, where a value runs to the next name outside braces."""
    found: dict[str, str] = {}
    depth, marks = 0, []
    for match in re.finditer(r"[{}]|([A-Za-z_]\w*)\s*=(?!=)", text):
        token = match.group(0)
        if token == "{":
            depth += 1
        elif token == "}":
            depth -= 1
        elif depth == 0:
            marks.append(match)
    for i, match in enumerate(marks):
        end = marks[i + 1].start() if i + 1 < len(marks) else len(text)
        value = text[match.end():end].strip()
        if not value:
            raise CheckError(f"the kit gives {match.group(1)} no value in: {text.strip()[:120]}")
        found[match.group(1).lower()] = value
    return found


def check_definition() -> None:
    """The sweep measures what the characteriser defines; a changed definition stops it."""
    if sequential.PUSH_OUT != PUSH_OUT or sequential.CONSTRAINT_LOAD != LOAD:
        raise CheckError(f"the characteriser's push-out {sequential.PUSH_OUT} at {sequential.CONSTRAINT_LOAD} pF "
                         f"is not the {PUSH_OUT} at {LOAD} pF that this check measures")


def constraints(cell, corner, flop: Flop, run: Path) -> tuple[list[str], int]:
    lines, misses = [], 0
    searched = FlopBench(cell, corner, sequential.SEARCH_COPIES, own=(flop.data,))
    swept = FlopBench(cell, corner, 2 * HALF_STEPS + 2, own=(flop.data,))
    with Session(run / "bisection", searched.deck(), name=f"{cell.name}.{corner.name}") as bisecting, \
            Session(run / "sweep", swept.deck(), name=f"{cell.name}.{corner.name}") as sweeping:
        for slew, kind, rising in [(s, k, r) for s in SLEWS for k in ("setup", "hold") for r in (True, False)]:
            edge = "rise" if rising else "fall"
            label = f"{kind}-{edge}-{slew:g}"
            found = constraint_run(bisecting, searched, flop, kind, rising, slew * NS, slew * NS, label)
            centre = -found if kind == "setup" else found
            result = sweep(sweeping, swept, flop, kind, rising, centre, label, slew * NS)
            tolerance = STEP + bisection_resolution(kind)
            difference = result.value - found
            agree = abs(difference) <= tolerance
            # a factor of 2 or a sign error moves the value by at least half of it
            telling = tolerance < abs(result.value) / 2
            misses += not agree
            (run / f"sweep-{label}.txt").write_text(
                f"# clock-to-Q of {cell.name} at {corner.name}, {kind} of D {edge}, far value {result.far / PS:.3f} ps\n"
                "# arrival of D after CLK (ps), clock-to-Q (ps)\n"
                + "".join(f"{a / PS:.3f} {d / PS:.3f}\n" for a, d in zip(result.arrivals, result.delays)))
            lines.append(
                f"{corner.name} slews {slew:g} ns, {kind} D {edge}: bisection {found / PS:.2f} ps, sweep {result.value / PS:.2f} ps "
                f"({'interpolated' if result.interpolated else 'passing step, the next one failed outright'}), "
                f"difference {difference / PS:+.2f} ps, tolerance {tolerance / PS:.2f} ps: "
                f"{'agree' if agree else 'DISAGREE'}; far clock-to-Q {result.far / PS:.2f} ps; "
                f"{'a factor of 2 or a sign error would fail' if telling else 'TOO CLOSE TO 0 to tell a factor of 2'}")
            misses += not telling
    return lines, misses


def crossover(corner, netlist: Netlist, run: Path) -> tuple[float, float, float]:
    """The devices gated by CLK as one inverter, CLK swept from rail to rail with its output free: the
    peak supply current (A), the CLK level at it (V), and the integral of the current over CLK (A V).
    A ramp of T takes T times that integral from VPWR beside the charge it moves, if Q follows the sweep."""
    nets = {"CLK": "in", "clkn": "out", "VPWR": "vdd", "VGND": "0"}
    lines = [f"* crossover of {CELL}'s CLK inverter at {corner.name}", kit_models(corner.process),
             f".temp {corner.temp:g}", SIMULATOR_OPTIONS, f"vdd vdd 0 {corner.vdd:g}", "vin in 0 0"]
    gated = [d for d in netlist.devices if d.gate == "CLK"]
    if len(gated) != 2:
        raise CheckError(f"{len(gated)} devices gated by CLK, not the pair of one inverter")
    for device in gated:
        ends = [device.drain, device.gate, device.source, device.bulk]
        if any(net not in nets for net in ends):
            raise CheckError(f"device {device.name} reaches beyond CLK's inverter: {' '.join(ends)}")
        values = " ".join(f"{key}={value:g}" for key, value in device.values.items())
        lines.append(f"x{device.name.lower()} {' '.join(nets[net] for net in ends)} {device.model} {values}")
    step = corner.vdd / 360
    with Session(run / "crossover", lines, name="crossover") as session:
        session.command([f"dc vin 0 {corner.vdd:g} {step:g}", "wrdata crossover.txt i(vdd)"], what="the crossover sweep")
        data = read_waveforms(run / "crossover" / "crossover.txt", 1)
    level, current = data[:, 0], -data[:, 1]
    peak = int(np.argmax(current))
    # the off device's leakage at either end is no crossover current
    floor = min(current[0], current[-1])
    return float(current[peak]), float(level[peak]), float(np.trapezoid(current - floor, level))


def clock_energy(cell, corner, flop: Flop, run: Path, slews: list[float]) -> dict[float, dict[bool, float]]:
    """The characteriser's CLK energy with D held, rise plus fall, by CLK slew (s) and D level."""
    bench = FlopBench(cell, corner, grid.POINTS)
    loads = [load * PF for load in grid.KIT_LOADS]
    found = {}
    with Session(run / "tables", bench.deck(), name=f"{cell.name}.{corner.name}") as session:
        runs = {slew: table_run(session, bench, flop, slew, loads, f"table-{i}") for i, slew in enumerate(slews)}
    leakage, _ = leakage_states(cell, corner, run, flop)
    mean = float(np.mean([power for _, power in leakage]))
    for slew, table in runs.items():
        found[slew] = {level: sum(table.clock_energy[(key, level)] - mean * table.windows[f"{key}_d{int(level)}"]
                                  for key in ("rise", "fall")) for level in (False, True)}
    return found


def energy(cell, corner, flop: Flop, run: Path, netlist: Netlist, kit_root: Path) -> tuple[list[str], int]:
    kit = KitModels(kit_root, corner.process)
    pieces = clock_pieces(netlist, kit, corner.vdd, corner.temp)
    vdd = corner.vdd
    plain = sum(p.farads for p in pieces)
    effective = sum(p.farads * p.paid for p in pieces)
    lines = []
    for kind in ("wiring", "channel", "overlap", "junction"):
        chosen = [p for p in pieces if p.what.startswith(kind)]
        lines.append(f"{corner.name} clock nets, {kind}: {sum(p.farads for p in chosen) / FF:.3f} fF, "
                     f"VPWR pays for {sum(p.farads * p.paid for p in chosen) / FF:.3f} fF")
    models = sorted({(d.model, d.values["w"], d.values["l"]) for d in netlist.devices
                     if d.gate in CLOCK_NETS or d.drain in CLOCK_NETS or d.source in CLOCK_NETS})
    for model, w, l in models:
        p = kit(model, w, l)
        lines.append(f"{corner.name} {model} W {w:g} L {l:g}: toxe {p['toxe']:.4g} m, cgso {p['cgso']:.4g} F/m, "
                     f"cjs {p['cjs']:.4g} F/m2, cjsws {p['cjsws']:.4g} F/m, cjswgs {p['cjswgs']:.4g} F/m, from {p['bin']}")
    slews = [grid.KIT_SLEWS[0] * NS, grid.KIT_SLEWS[-1] * NS]
    simulated = clock_energy(cell, corner, flop, run, slews)
    misses = 0
    estimates = (("plain sum", plain), ("VPWR's share", effective))
    for slew, levels in simulated.items():
        judged = slew == slews[0]
        for level, value in levels.items():
            found = []
            for name, farads in estimates:
                ratio = value / (farads * vdd ** 2)
                agree = ENERGY_BAND[0] <= ratio <= ENERGY_BAND[1]
                misses += judged and not agree
                verdict = ("agree" if agree else "DISAGREE") if judged else "not judged"
                found.append(f"{name} {farads / FF:.3f} fF, C V^2 {farads * vdd ** 2 / FF:.2f} fJ, ratio {ratio:.3f}: {verdict}")
            lines.append(f"{corner.name} CLK energy per cycle, D {int(level)}, CLK slew {slew / NS:g} ns: characterised "
                         f"{value / FF:.2f} fJ; " + "; ".join(found))
    peak, at, area = crossover(corner, netlist, run)
    slow = grid.KIT_SLEWS[-1] * NS / (SLEW_LEVELS[1] - SLEW_LEVELS[0])
    lines.append(f"{corner.name} CLK inverter crossover: peak {peak * 1e6:.3g} uA at CLK {at:.3g} V; a rail-to-rail ramp "
                 f"of {slow / NS:.3g} ns (CLK slew {grid.KIT_SLEWS[-1]:g} ns) at each edge takes {2 * slow * area / FF:.3g} fJ "
                 f"per cycle through it")
    return lines, misses


def main(argv: list[str]) -> int:
    parser = argparse.ArgumentParser(description=f"a second method for {CELL}'s setup, hold and CLK energy")
    parser.add_argument("--root", type=Path, default=Path("."))
    parser.add_argument("--run", type=Path, default=Path("build/flop_check"))
    parser.add_argument("--corner", action="append", help="a corner by full name (default: every corner)")
    parser.add_argument("--only", choices=("constraints", "energy"), help="one half of the check")
    args = parser.parse_args(argv)
    root = args.root.resolve()
    try:
        check_definition()
        kit_root = os.environ.get("PDK_ROOT")
        if not kit_root:
            raise CheckError("PDK_ROOT is not set, so the kit's models cannot be read")
        generator = by_name()[CELL]
        cell = cell_view(generator, root)
        flop = Flop(**generator.FLOP)
        netlist = read_netlist(cell.netlist, CELL)
        known = corners(root / "signoff/ebrix_sc7t.limits.toml")
        chosen = args.corner or list(known)
        unknown = [name for name in chosen if name not in known]
        if unknown:
            raise CheckError(f"no corner {', '.join(unknown)}")
        misses = 0
        for name in chosen:
            run = args.run / name
            halves = []
            if args.only != "energy":
                halves.append(lambda: constraints(cell, known[name], flop, run / "constraints"))
            if args.only != "constraints":
                halves.append(lambda: energy(cell, known[name], flop, run / "energy", netlist, Path(kit_root)))
            for half in halves:
                lines, count = half()
                misses += count
                for line in lines:
                    print(line, flush=True)
    except FAILURES as exc:
        print(f"flop check: {exc}", file=sys.stderr)
        return 2
    print(f"flop check: {misses} misses")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
