import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ebrix.char.characterise import SIMULATOR_OPTIONS
from ebrix.char.grid import KIT_SLEWS
from ebrix.char.reduce import SLEW_LEVELS
from ebrix.char.views import corners
from ebrix.spice.ngspice import Session, kit_models
from ebrix.tech.sky130 import device_model

CELL = "ebrix_sc7t__dff_ppc_1"
KIT = "sky130_fd_sc_hd__dfxtp_1"
KIT_NETLIST = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
NS = 1e-9
PS = 1e-12
SLEW = KIT_SLEWS[2] * NS
# rail to rail in slew / 0.6, as the characteriser ramps its inputs
RAMP = SLEW / (SLEW_LEVELS[1] - SLEW_LEVELS[0])
LOAD = 0.0095e-12
MAX_STEP = 1 * PS
# Q counts as settled within this share of the supply of its rail
SETTLED = 0.1
PUSH_OUT = 1.1

# clock-to-Q: CLK ramps start at these times; D rises before the second rise and falls before the third
EDGE_RISES = (0.5 * NS, 2.5 * NS, 4.5 * NS)
EDGE_FALLS = (1.5 * NS, 3.5 * NS, 5.5 * NS)
EDGE_D = (2.0 * NS, 4.0 * NS)
# pin charge is summed over a ramp and this long after it
CHARGE_TAIL = 0.3 * NS

# function: one bit per cycle, CLK rising at 0.5 + 2k ns; D toggles at these offsets from each rise
# (three times while CLK is high, across the fall, three times while low) and lands on the next bit
BITS = (1, 0, 0, 1, 1, 0, 1, 0)
PERIOD = 2.0 * NS
FIRST_RISE = 0.5 * NS
TOGGLES = (0.3 * NS, 0.5 * NS, 0.7 * NS, 1.1 * NS, 1.3 * NS, 1.5 * NS)
# Q is judged from this long after each rise (before the fall) up to the next rise; in between, Q may
# cross its midpoint only where the bit changes
JUDGED_FROM = 0.95 * NS
# the slave node is watched this long after each CLK fall
FALL_WINDOW = 0.3 * NS
# the edges and the function share one transient
EDGE_STOP = FIRST_RISE + len(BITS) * PERIOD + 0.1 * NS

# setup: D's 50% point lands this long before CLK's, in 5 ps steps
SETUP_FIRST = 250 * PS
SETUP_STEP = 5 * PS
SETUP_STEPS = 60
# the first CLK rise stores the old value, the second (ramp start here) the new one
SETUP_CLOCK = (0.2 * NS, 0.7 * NS, 1.2 * NS)
SETUP_STOP = 2.0 * NS
SETUP_CORNER = "tt_025C_1v80"

# our inner nodes timed from CLK's rise: whether each rises where Q rises, and where Q falls
INNER = {"clkn": (False, False), "clkp": (True, True), "s1": (False, True)}

# devices resized per candidate
STAGES = {"clkn": ("XMN0", "XMP0"), "clkp": ("XMN1", "XMP1"), "out": ("XMN10", "XMP10")}


class BenchError(RuntimeError):
    pass


@dataclass(frozen=True)
class Candidate:
    name: str
    clkn: tuple[float, float]
    clkp: tuple[float, float]
    out: tuple[float, float]
    # the clock inverters' pull-ups are pfet_01v8, allowed on clock nodes only
    clock_pfet: bool = False

    def label(self) -> str:
        p = "pfet_01v8" if self.clock_pfet else "hvt"
        return (f"clkn {self.clkn[0]:g}/{self.clkn[1]:g}, clkp {self.clkp[0]:g}/{self.clkp[1]:g} ({p}), "
                f"out {self.out[0]:g}/{self.out[1]:g}")


CANDIDATES = (
    Candidate("a", (0.42, 0.42), (0.42, 0.42), (0.42, 0.42)),
    Candidate("b", (0.42, 0.42), (0.42, 0.42), (0.52, 0.79)),
    Candidate("c", (0.42, 0.64), (0.42, 0.64), (0.52, 0.79)),
    Candidate("d", (0.52, 0.79), (0.52, 0.79), (0.52, 0.79)),
    Candidate("e", (0.42, 0.42), (0.42, 0.42), (0.52, 0.79), clock_pfet=True),
    Candidate("f", (0.52, 0.79), (0.52, 0.79), (0.52, 0.79), clock_pfet=True),
    Candidate("g", (0.52, 0.42), (0.42, 0.42), (0.52, 0.79)),
    Candidate("h", (0.52, 0.42), (0.42, 0.64), (0.52, 0.79)),
    Candidate("i", (0.42, 0.42), (0.42, 0.42), (0.52, 0.64)),
    Candidate("j", (0.52, 0.42), (0.42, 0.42), (0.52, 0.64)),
    Candidate("k", (0.52, 0.42), (0.42, 0.42), (0.52, 0.55)),
)


def variant(text: str, candidate: Candidate, name: str) -> str:
    """The cell's schematic under another name, with the candidate's clock and output inverters."""
    sizes = {}
    for stage, (n, p) in STAGES.items():
        wn, wp = getattr(candidate, stage)
        clock = candidate.clock_pfet and stage != "out"
        sizes[n] = (device_model("n", wn), wn)
        sizes[p] = (device_model("p", wp, clock=clock), wp)
    out, seen, found = [], set(), False
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt" and len(words) > 1 and words[1] == CELL:
            words[1] = name
            found = True
            line = " ".join(words)
        elif words and words[0] in sizes:
            model, w = sizes[words[0]]
            if len(words) != 8 or not words[6].startswith("w=") or not words[7].startswith("l="):
                raise BenchError(f"cannot resize the line {line!r}")
            words[5] = model
            words[6] = f"w={w:g}"
            seen.add(words[0])
            line = " ".join(words)
        out.append(line)
    missing = sorted(set(sizes) - seen)
    if not found or missing:
        raise BenchError(f"the schematic has no subckt {CELL} or lacks {', '.join(missing) or 'nothing'}")
    return "\n".join(out) + "\n"


def kit_subckt(text: str) -> str:
    """The kit's flop alone, so that the deck does not load the whole library."""
    lines, keep = [], False
    for line in text.splitlines():
        words = line.split()
        if words[:2] == [".subckt", KIT]:
            keep = True
        if keep:
            lines.append(line)
            if words[:1] == [".ends"]:
                return "\n".join(lines) + "\n"
    raise BenchError(f"no complete subckt {KIT} in the kit's netlist")


def ports(text: str, where: str) -> list[str]:
    """The ports of the cell's subckt in a netlist, from its one-line .subckt statement."""
    found = [line.split()[2:] for line in text.splitlines()
             if line.split()[:2] == [".subckt", CELL]]
    if len(found) != 1:
        raise BenchError(f"{where} holds {len(found)} one-line .subckt {CELL} statements, not one")
    return found[0]


def extracted_cell(path: Path, schematic: str) -> str:
    """The cell's extracted netlist, with the schematic's ports in the schematic's order."""
    try:
        text = path.read_text()
    except OSError as exc:
        raise BenchError(f"cannot read the extracted netlist: {exc}") from None
    if ports(text, str(path)) != ports(schematic, "the schematic"):
        raise BenchError(f"{path}: the ports of {CELL} differ from the schematic's")
    return text


def pwl(points: list[tuple[float, float]]) -> str:
    return "pwl(" + " ".join(f"{t:.9g} {v:.6g}" for t, v in points) + ")"


def clock(rises: tuple[float, ...], falls: tuple[float, ...], vdd: float) -> str:
    edges = sorted([(t, vdd) for t in rises] + [(t, 0.0) for t in falls])
    points, level = [(0.0, 0.0)], 0.0
    for t, value in edges:
        points += [(t, level), (t + RAMP, value)]
        level = value
    return pwl(points)


def steps(start: float, changes: list[tuple[float, float]]) -> str:
    points, level = [(0.0, start)], start
    for t, value in changes:
        points += [(t, level), (t + RAMP, value)]
        level = value
    return pwl(points)


def instance(copy: str, cell: str, d: str, clk: str, q: str) -> str:
    if cell == KIT:
        return f"x{copy} {clk} {d} 0 0 vdd vdd {q} {KIT}"
    return f"x{copy} {d} {clk} {q} vdd 0 {cell}"


def function_d(vdd: float) -> list[tuple[float, float]]:
    changes = []
    for k, bit in enumerate(BITS):
        rise = FIRST_RISE + k * PERIOD
        after = BITS[k + 1] if k + 1 < len(BITS) else bit
        for j, offset in enumerate(TOGGLES):
            value = (1 - bit) if j % 2 == 0 else bit
            if j == len(TOGGLES) - 1:
                value = after
            changes.append((rise + offset, value * vdd))
    return changes


def edges_deck(cells: list[str], corner, netlists: list[Path]) -> tuple[list[str], list[str]]:
    """Clock-to-Q, CLK charge and function of every cell in one transient."""
    vdd = corner.vdd
    deck = [f"* {CELL} sizing at {corner.name}", kit_models(corner.process)]
    deck += [f'.include "{p}"' for p in netlists]
    deck += [f".temp {corner.temp:g}", SIMULATOR_OPTIONS, f"vvdd vdd 0 {vdd:g}"]
    deck.append(f"vd_edge d_edge 0 {steps(0.0, [(EDGE_D[0], vdd), (EDGE_D[1], 0.0)])}")
    rises = [FIRST_RISE + k * PERIOD for k in range(len(BITS))]
    deck.append(f"vclk_fn clk_fn 0 {clock(tuple(rises), tuple(t + PERIOD / 2 for t in rises), vdd)}")
    deck.append(f"vd_fn d_fn 0 {steps(BITS[0] * vdd, function_d(vdd))}")
    vectors = ["v(clk_fn)"]
    for k, cell in enumerate(cells):
        deck.append(f"vclk_{k} clk_{k} 0 {clock(EDGE_RISES, EDGE_FALLS, vdd)}")
        deck.append(instance(f"e{k}", cell, "d_edge", f"clk_{k}", f"q_edge_{k}"))
        deck.append(f"ce{k} q_edge_{k} 0 {LOAD:g}")
        deck.append(instance(f"f{k}", cell, "d_fn", "clk_fn", f"q_fn_{k}"))
        deck.append(f"cf{k} q_fn_{k} 0 {LOAD:g}")
        vectors += [f"v(clk_{k})", f"i(vclk_{k})", f"v(q_edge_{k})", f"v(q_fn_{k})"]
        if cell != KIT:
            vectors += [f"v(xe{k}.{node})" for node in INNER] + [f"v(xf{k}.s1)"]
    deck.append(".save " + " ".join(vectors))
    return deck, vectors


def setup_deck(cell: str, corner, netlists: list[Path]) -> tuple[list[str], list[str]]:
    """One copy per step and D edge, each with its own D, before one CLK rise."""
    vdd = corner.vdd
    deck = [f"* {CELL} setup sweep at {corner.name}", kit_models(corner.process)]
    deck += [f'.include "{p}"' for p in netlists]
    deck += [f".temp {corner.temp:g}", SIMULATOR_OPTIONS, f"vvdd vdd 0 {vdd:g}"]
    deck.append(f"vclk clk 0 {clock((SETUP_CLOCK[0], SETUP_CLOCK[2]), (SETUP_CLOCK[1],), vdd)}")
    vectors = ["v(clk)"]
    for edge, (old, new) in (("r", (0.0, vdd)), ("f", (vdd, 0.0))):
        for k in range(SETUP_STEPS):
            start = SETUP_CLOCK[2] - (SETUP_FIRST - k * SETUP_STEP)
            deck.append(f"vd_{edge}{k} d_{edge}{k} 0 {steps(old, [(start, new)])}")
            deck.append(instance(f"{edge}{k}", cell, f"d_{edge}{k}", "clk", f"q_{edge}{k}"))
            deck.append(f"c{edge}{k} q_{edge}{k} 0 {LOAD:g}")
            vectors.append(f"v(q_{edge}{k})")
    # the copies' inner nodes are not kept
    deck.append(".save " + " ".join(vectors))
    return deck, vectors


def crossing(t: np.ndarray, v: np.ndarray, level: float, rising: bool, after: float) -> float | None:
    """The first time after `after` at which v crosses level in the given direction, interpolated."""
    if t.shape != v.shape or t.size < 2:
        raise BenchError("a waveform whose time and value differ in length, or has under two points")
    s = v - level if rising else level - v
    k = np.nonzero((t[1:] > after) & (s[:-1] < 0) & (s[1:] >= 0))[0]
    if k.size == 0:
        return None
    i = k[0]
    return float(t[i] + (t[i + 1] - t[i]) * (-s[i]) / (s[i + 1] - s[i]))


def delay(t, clk, q, vdd: float, after: float, rising: bool) -> float:
    """CLK 50% (rising) to Q 50% in the given direction."""
    c = crossing(t, clk, vdd / 2, True, after)
    if c is None:
        raise BenchError(f"CLK does not rise after {after * 1e9:g} ns")
    d = crossing(t, q, vdd / 2, rising, c)
    if d is None:
        raise BenchError(f"Q does not {'rise' if rising else 'fall'} after the CLK rise at {c * 1e9:.3f} ns")
    return d - c


def charge(t, i, start: float, stop: float) -> float:
    """The charge a source delivers between two times (its current is positive into its + node)."""
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 2:
        raise BenchError(f"under two points between {start:g} and {stop:g} s")
    ts, current = t[inside], i[inside]
    return float(-np.sum((current[1:] + current[:-1]) / 2 * np.diff(ts)))


def held(t, q, vdd: float, bit: int, start: float, stop: float) -> bool:
    inside = (t >= start) & (t <= stop)
    if not np.any(inside):
        raise BenchError(f"no point between {start:g} and {stop:g} s")
    target = bit * vdd
    return bool(np.max(np.abs(q[inside] - target)) <= SETTLED * vdd)


def function_failures(t, q, vdd: float) -> list[str]:
    """The cycles in which Q did not hold the bit D carried at the rise, and a glitch anywhere."""
    bad = []
    changes = sum(a != b for a, b in zip(BITS, BITS[1:]))
    start = FIRST_RISE + JUDGED_FROM
    level = q[t >= start] - vdd / 2
    crossings = int(np.count_nonzero((level[:-1] < 0) != (level[1:] < 0)))
    if crossings != changes:
        bad.append(f"Q crosses its midpoint {crossings} times for {changes} changes of the bit")
    for k, bit in enumerate(BITS):
        rise = FIRST_RISE + k * PERIOD
        if not held(t, q, vdd, bit, rise + JUDGED_FROM, rise + PERIOD):
            bad.append(f"cycle {k} (bit {bit})")
    return bad


def fall_dip(t, s1, vdd: float) -> float:
    """The furthest the slave node moves from the rail it holds in the window after each CLK fall, where
    D carries the other value and both transmission gates' N devices are on until clkp falls."""
    worst = 0.0
    for k, bit in enumerate(BITS):
        fall = FIRST_RISE + k * PERIOD + PERIOD / 2
        inside = (t >= fall) & (t <= fall + FALL_WINDOW)
        if not np.any(inside):
            raise BenchError(f"no point after the CLK fall at {fall:g} s")
        # s1 holds the inverse of the bit
        worst = max(worst, float(np.max(np.abs(s1[inside] - (1 - bit) * vdd))))
    return worst


def setup_time(sweep: list[tuple[float, float | None]]) -> tuple[float, float]:
    """From (setup, clock-to-Q or None where D was not captured), largest setup first: the least setup
    whose clock-to-Q and every earlier one's stay within the push-out of the first, and the largest
    setup at which D was not captured."""
    if len(sweep) < 2 or any(b[0] >= a[0] for a, b in zip(sweep, sweep[1:])):
        raise BenchError("a setup sweep needs two or more points, largest setup first")
    reference = sweep[0][1]
    if reference is None:
        raise BenchError(f"D was not captured at the earliest arrival, {sweep[0][0] * 1e12:g} ps")
    last = None
    for s, cq in sweep:
        if cq is None or cq > PUSH_OUT * reference:
            break
        last = s
    failed = [s for s, cq in sweep if cq is None]
    if last == sweep[0][0]:
        raise BenchError("clock-to-Q pushes out from the second point on: start the sweep earlier")
    if last == sweep[-1][0] or not failed:
        raise BenchError("the sweep ends before D arrives too late: widen it")
    return last, failed[0]


def edge_figures(data: np.ndarray, vectors: list[str], k: int, vdd: float) -> dict[str, float | str]:
    t = data[:, 0]
    col = {name: data[:, j + 1] for j, name in enumerate(vectors)}
    clk, q = col[f"v(clk_{k})"], col[f"v(q_edge_{k})"]
    if not held(t, q, vdd, 0, EDGE_RISES[1] - 0.1 * NS, EDGE_RISES[1]):
        raise BenchError("Q is not low before the first measured edge")
    cq_rise = delay(t, clk, q, vdd, EDGE_RISES[1], True)
    cq_fall = delay(t, clk, q, vdd, EDGE_RISES[2], False)
    i = col[f"i(vclk_{k})"]
    rise = [charge(t, i, s, s + RAMP + CHARGE_TAIL) for s in EDGE_RISES[1:]]
    fall = [-charge(t, i, s, s + RAMP + CHARGE_TAIL) for s in EDGE_FALLS[1:]]
    failures = function_failures(t, col[f"v(q_fn_{k})"], vdd)
    found = {"cq_rise": cq_rise, "cq_fall": cq_fall, "cap_rise": float(np.mean(rise)) / vdd,
             "cap_fall": float(np.mean(fall)) / vdd, "function": "; ".join(failures) or "pass"}
    if f"v(xf{k}.s1)" in col:
        found["s1_dip"] = fall_dip(t, col[f"v(xf{k}.s1)"], vdd)
    for node, (at_rise, at_fall) in INNER.items():
        vector = f"v(xe{k}.{node})"
        if vector in col:
            found[f"{node}_rise"] = delay(t, clk, col[vector], vdd, EDGE_RISES[1], at_rise)
            found[f"{node}_fall"] = delay(t, clk, col[vector], vdd, EDGE_RISES[2], at_fall)
    return found


def setup_figures(data: np.ndarray, vectors: list[str], vdd: float) -> dict[str, float]:
    t = data[:, 0]
    col = {name: data[:, j + 1] for j, name in enumerate(vectors)}
    clk = col["v(clk)"]
    c = crossing(t, clk, vdd / 2, True, SETUP_CLOCK[2])
    if c is None:
        raise BenchError("CLK does not rise in the setup sweep")
    found = {}
    for edge, rising in (("r", True), ("f", False)):
        sweep = []
        for k in range(SETUP_STEPS):
            q = col[f"v(q_{edge}{k})"]
            if not held(t, q, vdd, 0 if rising else 1, c - 0.1 * NS, c):
                raise BenchError(f"setup copy {edge}{k}: Q does not hold the old value before CLK")
            captured = held(t, q, vdd, 1 if rising else 0, SETUP_STOP - 0.1 * NS, SETUP_STOP)
            d = crossing(t, q, vdd / 2, rising, c)
            sweep.append((SETUP_FIRST - k * SETUP_STEP, d - c if captured and d is not None else None))
        found[f"setup_{edge}"], found[f"fail_{edge}"] = setup_time(sweep)
        found[f"cq_early_{edge}"] = sweep[0][1]
    return found


def run(run_dir: Path, name: str, deck: list[str], vectors: list[str], stop: float) -> np.ndarray:
    with Session(run_dir / name, deck, name=name) as session:
        data, _ = session.transient([], MAX_STEP, stop, MAX_STEP, vectors, "tran")
    return data


def main(argv: list[str]) -> int:
    parser = argparse.ArgumentParser(description=f"clock-to-Q, setup, CLK charge and function of {CELL} "
                                     f"candidates beside {KIT}, on the schematics")
    parser.add_argument("--root", type=Path, default=Path("."))
    parser.add_argument("--run", type=Path, default=Path("build/dff_ppc_sizing"))
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--no-setup", action="store_true", help="skip the setup sweeps")
    parser.add_argument("--only", nargs="*", help="the candidates to run (lib, kit, a, b ...); all by default")
    parser.add_argument("--extracted", type=Path, help="lib from this extracted netlist (signoff extract writes "
                        "build/extracted) instead of the schematic; the candidates stay on the schematic")
    args = parser.parse_args(argv)
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise BenchError("PDK_ROOT is not set")
    run_dir = args.run.resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    schematic = (args.root / "lib/spice" / f"{CELL}.spice").read_text()
    netlist = run_dir / "cells.spice"
    lib = schematic if args.extracted is None else extracted_cell(args.extracted, schematic)
    parts = [lib, kit_subckt((Path(pdk) / KIT_NETLIST).read_text())]
    parts += [variant(schematic, c, f"{CELL}_{c.name}") for c in CANDIDATES]
    netlist.write_text("".join(parts))
    names = {CELL: "lib", KIT: "kit"} | {f"{CELL}_{c.name}": c.name for c in CANDIDATES}
    cells = [cell for cell in names if args.only is None or names[cell] in args.only]
    if args.only is not None and len(cells) != len(set(args.only)):
        raise BenchError(f"--only names one that is not lib, kit or a candidate: {args.only}")
    all_corners = corners(args.root / "signoff/ebrix_sc7t.limits.toml")
    jobs = {}
    with ThreadPoolExecutor(max_workers=args.workers) as pool:
        for cname, corner in all_corners.items():
            deck, vectors = edges_deck(cells, corner, [netlist])
            jobs[("edges", cname)] = (pool.submit(run, run_dir, f"edges.{cname}", deck, vectors, EDGE_STOP), vectors)
        if not args.no_setup:
            for cell in cells:
                deck, vectors = setup_deck(cell, all_corners[SETUP_CORNER], [netlist])
                jobs[("setup", cell)] = (pool.submit(run, run_dir, f"setup.{names[cell]}", deck, vectors,
                                                     SETUP_STOP), vectors)
    lines, rows = [], {cell: {} for cell in cells}
    for cname, corner in all_corners.items():
        future, vectors = jobs[("edges", cname)]
        data = future.result()
        for k, cell in enumerate(cells):
            f = edge_figures(data, vectors, k, corner.vdd)
            rows[cell][cname] = f
            lines.append(f"{cname} {names[cell]} cq_rise_ps={f['cq_rise'] / PS:.1f} cq_fall_ps={f['cq_fall'] / PS:.1f} "
                         f"clk_cap_rise_fF={f['cap_rise'] * 1e15:.2f} clk_cap_fall_fF={f['cap_fall'] * 1e15:.2f} "
                         f"function={f['function']}")
            if "s1_rise" in f:
                lines.append(f"{cname} {names[cell]} from CLK, Q rising: " + " ".join(
                    f"{node}={f[node + '_rise'] / PS:.1f}" for node in INNER) + "; Q falling: " + " ".join(
                    f"{node}={f[node + '_fall'] / PS:.1f}" for node in INNER)
                    + f"; s1 moves {f['s1_dip'] * 1e3:.0f} mV at CLK falls")
    if not args.no_setup:
        for cell in cells:
            future, vectors = jobs[("setup", cell)]
            f = setup_figures(future.result(), vectors, all_corners[SETUP_CORNER].vdd)
            rows[cell]["setup"] = f
            lines.append(f"{SETUP_CORNER} {names[cell]} setup_rise_ps={f['setup_r'] / PS:.0f} "
                         f"setup_fall_ps={f['setup_f'] / PS:.0f} fail_rise_ps={f['fail_r'] / PS:.0f} "
                         f"fail_fall_ps={f['fail_f'] / PS:.0f}")
    lines.append(f"lib: {args.extracted or 'the schematic'}")
    for c in CANDIDATES:
        lines.append(f"candidate {c.name}: {c.label()}")
    (run_dir / "figures.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    print()
    print(table(cells, names, rows, list(all_corners)))
    bad = [line for line in lines if "function=" in line and not line.endswith("function=pass")]
    return 1 if bad else 0


def table(cells: list[str], names: dict[str, str], rows: dict, corner_names: list[str]) -> str:
    """Clock-to-Q rise/fall at each corner (ps, and per cent beside the kit's where it ran), setup
    rise/fall and CLK capacitance (fF, the mean of rise and fall at the first corner)."""
    head = ["cell"] + [f"cq {c}" for c in corner_names] + ["setup r/f", "CLK fF"]
    out = ["| " + " | ".join(head) + " |", "|" + " --- |" * len(head)]
    kit = rows.get(KIT)
    for cell in cells:
        r = rows[cell]
        cols = [names[cell]]
        for c in corner_names:
            text = f"{r[c]['cq_rise'] / PS:.0f}/{r[c]['cq_fall'] / PS:.0f}"
            if kit and cell != KIT:
                text += (f" ({100 * (r[c]['cq_rise'] / kit[c]['cq_rise'] - 1):+.0f}%/"
                         f"{100 * (r[c]['cq_fall'] / kit[c]['cq_fall'] - 1):+.0f}%)")
            cols.append(text)
        setup = r.get("setup")
        cols.append(f"{setup['setup_r'] / PS:.0f}/{setup['setup_f'] / PS:.0f}" if setup else "not run")
        first = r[corner_names[0]]
        cols.append(f"{(first['cap_rise'] + first['cap_fall']) / 2 * 1e15:.2f}")
        out.append("| " + " | ".join(cols) + " |")
    return "\n".join(out)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
