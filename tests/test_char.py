from pathlib import Path

import numpy as np
import pytest

from ebrix.cells import by_name
from ebrix.char import grid
from ebrix.char.characterise import (LEAKAGE_ABSTOL, RETRIES, Bench, CharacterisationError, Sweep, combine, edge_pair,
                                     resolved, slowest_slews)
from ebrix.char.liberty import read_library
from ebrix.char.logic import FunctionError, arcs, evaluate, parse
from ebrix.char.reduce import Edge, NotSettled, ReductionError, crossing, edge, integral
from ebrix.char.views import Cell, Corner, ViewError, cell_view, corners, lef_area, subckt_ports

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.8
NS = 1e-9


def ramps(points, end=20 * NS, step=1e-12):
    """A waveform through (time, volts) corners, sampled every step."""
    time = np.arange(0, end + step / 2, step)
    t, v = zip(*points)
    return time, np.interp(time, t, v)


def straight_edge(start, stop, rising):
    """Corners of a straight output edge from start to stop: 50% at the middle, 20-80% in 0.6 of it."""
    low, high = (0.0, VDD) if rising else (VDD, 0.0)
    return [(start, low), (stop, high)]


# an input rising at 1 ns over 0.1 ns, and an output falling from 1.2 to 1.5 ns (50% at 1.35 ns, 20-80% 0.18 ns)
@pytest.mark.parametrize("first_rising", [True, False])
def test_edge_of_a_known_waveform_in_both_orders(first_rising):
    low, high = (0.0, VDD) if first_rising else (VDD, 0.0)
    source = [(0, low), (1 * NS, low), (1.1 * NS, high), (10 * NS, high), (10.1 * NS, low)]
    output = [(0, high), (1.2 * NS, high), (1.5 * NS, low), (10.3 * NS, low), (10.5 * NS, high)]
    time, vin = ramps(source)
    _, vout = ramps(output)
    first = edge(time, vin, vout, VDD, 0.5 * NS, 10 * NS, first_rising, not first_rising)
    assert first.delay == pytest.approx(1.35 * NS - 1.05 * NS, abs=1e-14)
    assert first.slew == pytest.approx(0.6 * 0.3 * NS, abs=1e-14)
    second = edge(time, vin, vout, VDD, 10 * NS, 20 * NS, not first_rising, first_rising)
    assert second.delay == pytest.approx(10.4 * NS - 10.05 * NS, abs=1e-14)
    assert second.slew == pytest.approx(0.6 * 0.2 * NS, abs=1e-14)


def test_an_output_ahead_of_its_input_gives_a_negative_delay():
    time, vin = ramps([(0, 0), (1 * NS, 0), (3 * NS, VDD)])
    _, vout = ramps([(0, VDD), (1.2 * NS, VDD), (1.6 * NS, 0)])
    found = edge(time, vin, vout, VDD, 0, 10 * NS, True, False)
    assert found.delay == pytest.approx(1.4 * NS - 2 * NS, abs=1e-14)


def test_the_last_crossing_counts():
    # a glitch through 50% before the real edge
    time, wave = ramps([(0, 0), (1 * NS, 1.0), (1.1 * NS, 0.2), (3 * NS, 0.2), (3.2 * NS, VDD)])
    assert crossing(time, wave, 0.9, True, 0, 10 * NS) == pytest.approx(3 * NS + 0.2 * NS * 0.7 / 1.6, abs=1e-14)


@pytest.mark.parametrize("final,settled", [(VDD * 0.0099, True), (VDD * 0.0101, False)])
def test_settling_limit(final, settled):
    time, vin = ramps([(0, 0), (1 * NS, 0), (1.1 * NS, VDD)])
    _, vout = ramps([(0, VDD), (1.2 * NS, VDD), (1.5 * NS, 0.1), (5 * NS, final)])
    if settled:
        edge(time, vin, vout, VDD, 0, 5 * NS, True, False)
    else:
        with pytest.raises(NotSettled):
            edge(time, vin, vout, VDD, 0, 5 * NS, True, False)


def test_no_crossing_raises():
    time, vin = ramps([(0, 0), (1 * NS, 0), (1.1 * NS, VDD)])
    # settled high, but it never rose inside the window
    _, vout = ramps([(0, VDD), (5 * NS, VDD)])
    with pytest.raises(ReductionError, match="no rising crossing"):
        edge(time, vin, vout, VDD, 0, 5 * NS, True, True)


def test_integral_with_ends_inside_steps():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([0.0, 1.0, 2.0, 3.0])
    assert integral(time, values, 0.5, 2.5) == pytest.approx((2.5**2 - 0.5**2) / 2)
    with pytest.raises(ReductionError):
        integral(time, values, 0.5, 3.5)


def test_round_down():
    assert grid.round_down(0.11279) == 0.112
    assert grid.round_down(0.0805) == 0.0805
    assert grid.round_down(1.0) == 1.0


def test_largest_load_interpolates_and_extends():
    loads = [0.01, 0.02, 0.04]
    assert grid.largest_load(loads, [0.5, 1.0, 2.0]) == pytest.approx(0.03)
    # past the last point the last two carry on
    assert grid.largest_load(loads, [0.2, 0.4, 0.8]) == pytest.approx(0.075)
    with pytest.raises(grid.GridError, match="smallest load"):
        grid.largest_load(loads, [1.5, 2.0, 3.0])
    assert grid.largest_load(loads, [1.49, 2.0, 3.0]) < 0.02
    with pytest.raises(grid.GridError, match="rise"):
        grid.largest_load(loads, [1.0, 0.9, 2.0])


def test_table_loads_at_their_limits():
    k = grid.KIT_LOADS
    # six kit loads fit from K5 * GAP up to just under K6 * GAP
    inside = grid.table_loads(k[5] * grid.GAP)
    assert inside == list(k[:6]) + [k[5] * grid.GAP]
    below = grid.table_loads(k[5] * grid.GAP * 0.999)
    assert below[:1] == [k[0]] and below[1] != k[1] and len(below) == 7
    top = grid.table_loads(k[6] * grid.GAP * 0.999)
    assert top[:6] == list(k[:6])
    past = grid.table_loads(k[6] * grid.GAP)
    assert past[1] != k[1] and past[-1] == k[6] * grid.GAP
    for loads in (inside, below, top, past):
        assert all(b > a for a, b in zip(loads, loads[1:]))
    with pytest.raises(grid.GridError):
        grid.table_loads(k[0])


# where the kit's loads do not fit, every step of the series, the last one too, is one ratio (to 4 digits)
@pytest.mark.parametrize("largest", [grid.KIT_LOADS[0] * grid.GAP * 1.5, grid.KIT_LOADS[5] * grid.GAP * 0.999,
                                     grid.KIT_LOADS[6] * grid.GAP])
def test_table_loads_keep_one_ratio_to_the_largest(largest):
    loads = grid.table_loads(largest)
    ratios = [b / a for a, b in zip(loads, loads[1:])]
    assert len(loads) == grid.POINTS and loads[-1] == largest
    assert ratios == pytest.approx([(largest / loads[0]) ** (1 / (grid.POINTS - 1))] * 6, rel=1e-3)


@pytest.mark.parametrize("text,state,value", [
    ("!A", {"A": True}, False),
    ("(!A)", {"A": False}, True),
    ("A'", {"A": True}, False),
    ("A B", {"A": True, "B": False}, False),
    ("A*B + C", {"A": False, "B": True, "C": True}, True),
    ("(A&B)|!C", {"A": True, "B": True, "C": True}, True),
    ("A^B", {"A": True, "B": True}, False),
    ("1", {}, True),
    ("0", {}, False),
])
def test_functions(text, state, value):
    assert evaluate(parse(text), state) is value


@pytest.mark.parametrize("text", ["", "A &", "(A", "A $ B", "!"])
def test_garbled_functions_raise(text):
    with pytest.raises(FunctionError):
        parse(text)


def test_arcs_from_functions():
    (inverter,) = arcs(["A"], {"Y": "!A"})
    assert (inverter.pin, inverter.output, inverter.sense) == ("A", "Y", "negative_unate")
    (buffer,) = arcs(["A"], {"X": "A"})
    assert buffer.sense == "positive_unate"
    assert arcs([], {"HI": "1", "LO": "0"}) == []
    nand = arcs(["A", "B"], {"Y": "!(A&B)"})
    assert [(a.pin, dict(a.sides[0][0]), a.sense) for a in nand] == [("A", {"B": True}, "negative_unate"),
                                                                     ("B", {"A": True}, "negative_unate")]
    xor = arcs(["A", "B"], {"Y": "A^B"})
    assert xor[0].sense == "non_unate" and len(xor[0].sides) == 2
    with pytest.raises(FunctionError, match="no input"):
        arcs(["A"], {"Y": "A&B"})


def sweep_of(delay_rise, slew_rise, side):
    shape = (1, 2)
    table = lambda values: {"rise": np.array([values]), "fall": np.full(shape, 1e-11)}
    return Sweep(side=side, positive=False, delay=table(delay_rise), slew=table(slew_rise),
                 supply_energy={"rise": np.full(shape, 1e-14), "fall": np.full(shape, 1e-15)},
                 window={"rise": np.full(shape, 1e-9), "fall": np.full(shape, 1e-9)},
                 after={"rise": {"A": False, **side}, "fall": {"A": True, **side}},
                 charge={"rise": [], "fall": []})


@pytest.mark.parametrize("order", [0, 1])
def test_the_slowest_side_state_gives_each_point(order):
    (arc,) = [a for a in arcs(["A", "B"], {"Y": "!(A|B)"}) if a.pin == "A"]
    # one side state slower at the first load, the other at the second, given in both orders
    first = sweep_of([3e-11, 1e-11], [7e-11, 5e-11], {"B": False})
    second = sweep_of([2e-11, 4e-11], [6e-11, 8e-11], {"B": False})
    sweeps = [first, second] if order == 0 else [second, first]
    leak = {(("A", False), ("B", False)): 0.0, (("A", True), ("B", False)): 0.0}
    (tables,) = combine(arc, sweeps, [1e-15, 2e-15], VDD, leak)
    assert tables.delay["rise"].tolist() == [[3e-11, 4e-11]]
    assert tables.slew["rise"].tolist() == [[7e-11, 8e-11]]
    # a rising output's energy is less the load's C V^2
    assert tables.energy["rise"][0, 0] == pytest.approx(1e-14 - 1e-15 * VDD**2)
    assert tables.energy["fall"][0, 0] == pytest.approx(1e-15)


def test_bench_gives_each_copy_its_own_supplies(tmp_path):
    cell = Cell("demo", (("A", "INPUT", "SIGNAL"), ("Y", "OUTPUT", "SIGNAL"), ("VPWR", "INOUT", "POWER"),
                         ("VGND", "INOUT", "GROUND")), (("Y", "!A"),), 1.0, tmp_path / "demo.spice",
                ("A", "VPWR", "VGND", "Y"))
    lines = Bench(cell, Corner("tt_025C_1v80", "tt", 1.8, 25), 3).deck()
    instances = [line for line in lines if line.startswith("x")]
    assert instances == [f"x{k} in_a s{k}_vpwr s{k}_vgnd o{k}_y demo" for k in range(3)]
    assert [line for line in lines if line.startswith("v") and "vpwr" in line.split()[0]] == \
        [f"v{k}_vpwr s{k}_vpwr 0 1.8" for k in range(3)]


def test_views_of_inv_1():
    assert lef_area(ROOT / "lib/lef/ebrix_sc7t__inv_1.lef", "ebrix_sc7t__inv_1") == pytest.approx(1.38 * 2.38)
    with pytest.raises(ViewError):
        lef_area(ROOT / "lib/lef/ebrix_sc7t__inv_1.lef", "ebrix_sc7t__nokit")
    assert subckt_ports(ROOT / "lib/spice/ebrix_sc7t__inv_1.spice", "ebrix_sc7t__inv_1") == ["A", "Y", "VPWR", "VGND"]
    assert by_name()["ebrix_sc7t__inv_1"].FUNCTIONS == {"Y": "!A"}


def test_inv_1_delay_against_its_drive_current():
    """At the largest load and the smallest slew, t50 is near C (VDD / 2) / I, I the drive current at VDD / 2."""
    # pull-down and pull-up currents of `make drive` (the datasheet's Drive table), tt, output held at 0.9 V
    pull_down, pull_up = 203.2e-6, 87.0e-6
    library = read_library(ROOT / "lib/lib/ebrix_sc7t__tt_025C_1v80.lib")
    cell = next(c for c in library.get_groups("cell") if c.args[0] == "ebrix_sc7t__inv_1")
    pin = next(p for p in cell.get_groups("pin") if p.args[0] == "Y")
    timing = pin.get_groups("timing")[0]
    load = timing.get_group("cell_rise").get_array("index_2")[0][-1] * 1e-12
    rise = timing.get_group("cell_rise").get_array("values")[0][-1] * 1e-9
    fall = timing.get_group("cell_fall").get_array("values")[0][-1] * 1e-9
    assert rise == pytest.approx(load * 0.9 / pull_up, rel=0.15)
    assert fall == pytest.approx(load * 0.9 / pull_down, rel=0.15)


class LinearSession:
    """Stands in for ngspice: each output moves linearly over `duration` from its input's 50% crossing."""

    def __init__(self, bench, duration):
        self.bench = bench
        self.duration = duration
        self.transients = 0

    def transient(self, alters, step, stop, max_step, vectors, label):
        self.transients += 1
        (line,) = [a for a in alters if a.startswith("alter @vin_a[pwl]")]
        values = [float(x) for x in line.split("[")[2].split("]")[0].split()]
        corners = list(zip(values[::2], values[1::2]))
        time = np.arange(0, stop, 1e-12)
        source = np.interp(time, *zip(*corners))
        falls = corners[1][0] + (corners[2][0] - corners[1][0]) / 2
        rises = corners[3][0] + (corners[4][0] - corners[3][0]) / 2
        output = np.interp(time, [falls, falls + self.duration, rises, rises + self.duration], [VDD, 0, 0, VDD])
        columns = []
        for name in vectors:
            if name == "v(in_a)":
                columns.append(source)
            elif name.startswith("v(o"):
                columns.append(output)
            else:
                columns.append(np.zeros_like(time))
        return np.column_stack([time] + columns), {}


def inverter_bench(tmp_path):
    cell = Cell("demo", (("A", "INPUT", "SIGNAL"), ("Y", "OUTPUT", "SIGNAL"), ("VPWR", "INOUT", "POWER"),
                         ("VGND", "INOUT", "GROUND")), (("Y", "!A"),), 1.0, tmp_path / "demo.spice",
                ("A", "Y", "VPWR", "VGND"))
    return Bench(cell, Corner("tt_025C_1v80", "tt", VDD, 25), 7)


@pytest.mark.parametrize("share,settles", [(0.98, True), (1.05, False)])
def test_hold_doubles_a_counted_number_of_times(tmp_path, share, settles):
    bench = inverter_bench(tmp_path)
    (arc,) = arcs(["A"], {"Y": "!A"})
    slew, hold = 10e-12, 100e-12
    ramp = slew / 0.6
    # a window holds the rest of the ramp after 50% and the hold after it
    last_hold = hold * 2 ** RETRIES
    session = LinearSession(bench, (ramp / 2 + ramp + last_hold) * share)
    loads = [1e-15] * 7
    if settles:
        result = edge_pair(session, bench, arc, {}, False, slew, loads, hold, "demo")
        assert session.transients == RETRIES + 1
        assert result.edges[0]["fall"].delay == pytest.approx(session.duration / 2, rel=1e-3)
    else:
        with pytest.raises(CharacterisationError, match="did not settle"):
            edge_pair(session, bench, arc, {}, False, slew, loads, hold, "demo")
        assert session.transients == RETRIES + 1


def test_slowest_slews_take_either_edge():
    edges = [{"rise": Edge(0, 2e-9), "fall": Edge(0, 1e-9)}, {"rise": Edge(0, 1e-9), "fall": Edge(0, 3e-9)}]
    assert slowest_slews([0.0, 0.0], edges) == pytest.approx([2.0, 3.0])
    assert slowest_slews([2.5, 0.0], edges) == pytest.approx([2.5, 3.0])


@pytest.mark.parametrize("share,written", [(0.999, 0.0), (-0.999, 0.0), (1.001, 1.001), (0.0, 0.0)])
def test_leakage_under_the_floor_is_zero(share, written):
    floor = LEAKAGE_ABSTOL * VDD
    assert resolved(share * floor, VDD) == pytest.approx(written * floor, rel=1e-12)


def test_negative_leakage_past_the_floor_raises():
    with pytest.raises(CharacterisationError, match="negative"):
        resolved(-1.001 * LEAKAGE_ABSTOL * VDD, VDD)


def test_views_need_their_files(tmp_path):
    generator = by_name()["ebrix_sc7t__inv_1"]
    with pytest.raises(ViewError, match="cannot read the netlist"):
        cell_view(generator, tmp_path)
    netlist = tmp_path / "build/extracted/ebrix_sc7t__inv_1.spice"
    netlist.parent.mkdir(parents=True)
    netlist.write_text(".subckt ebrix_sc7t__inv_1 A Y VPWR\n.ends\n")
    with pytest.raises(ViewError, match="differ"):
        cell_view(generator, tmp_path)
    limits = tmp_path / "limits.toml"
    limits.write_text("[[corner]\nname = 'tt'\n")
    with pytest.raises(ViewError, match="cannot read the corners"):
        corners(limits)
    limits.write_text("[[corner]]\nname = 'tt'\n")
    with pytest.raises(ViewError, match="no 'process'"):
        corners(limits)
    assert corners(ROOT / "signoff/ebrix_sc7t.limits.toml")["ss_100C_1v60"] == Corner("ss_100C_1v60", "ss", 1.6, 100)
