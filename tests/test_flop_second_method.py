import importlib.util
import math
import os
from pathlib import Path

import numpy as np
import pytest

from ebrix.char.sequential import Flop, FlopBench
from ebrix.char.views import Cell, Corner

ROOT = Path(__file__).resolve().parents[1]
_spec = importlib.util.spec_from_file_location("flop_second_method", ROOT / "bench" / "flop_second_method.py")
check = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(check)

PS = 1e-12
FF = 1e-15
LIMIT = 110 * PS


# setup passes with D early, hold with D late: the steps straddle the limit in both orders
@pytest.mark.parametrize("delays, expected", [
    ([100 * PS, 105 * PS, 115 * PS, math.inf], 1.5 * PS),
    ([math.inf, 115 * PS, 105 * PS, 100 * PS], 1.5 * PS),
])
def test_the_crossing_is_linear_between_the_straddling_steps(delays, expected):
    arrivals = [0.0, 1 * PS, 2 * PS, 3 * PS]
    found, interpolated = check.crossing_arrival(arrivals, delays, LIMIT)
    assert interpolated
    assert found == pytest.approx(expected, abs=1e-18)


def test_a_step_at_the_limit_passes_and_one_just_past_it_fails():
    arrivals = [0.0, 1 * PS, 2 * PS]
    found, _ = check.crossing_arrival(arrivals, [100 * PS, LIMIT, LIMIT * (1 + 1e-9)], LIMIT)
    assert found == pytest.approx(1 * PS, abs=1e-18)
    found, _ = check.crossing_arrival(arrivals, [100 * PS, LIMIT * (1 + 1e-9), 200 * PS], LIMIT)
    assert 0.99 * PS < found < 1 * PS


@pytest.mark.parametrize("delays, expected", [
    ([100 * PS, 105 * PS, math.inf], 1 * PS),
    ([math.inf, 105 * PS, 100 * PS], 1 * PS),
])
def test_a_failing_step_without_a_delay_gives_the_passing_step(delays, expected):
    found, interpolated = check.crossing_arrival([0.0, 1 * PS, 2 * PS], delays, LIMIT)
    assert not interpolated
    assert found == expected


@pytest.mark.parametrize("delays, match", [
    ([100 * PS, 101 * PS, 102 * PS], "misses the limit"),
    ([math.inf, 200 * PS, 120 * PS], "misses the limit"),
    ([100 * PS, 120 * PS, 100 * PS], "alternate"),
    ([100 * PS, math.nan, 120 * PS], "no positive number"),
    ([100 * PS, -1 * PS, 120 * PS], "no positive number"),
])
def test_a_sweep_without_one_clean_crossing_raises(delays, match):
    with pytest.raises(check.CheckError, match=match):
        check.crossing_arrival([0.0, 1 * PS, 2 * PS], delays, LIMIT)


def test_arrivals_out_of_order_or_unmatched_raise():
    with pytest.raises(check.CheckError, match="rise"):
        check.crossing_arrival([0.0, 2 * PS, 1 * PS], [100 * PS, 105 * PS, 120 * PS], LIMIT)
    with pytest.raises(check.CheckError, match="two or more"):
        check.crossing_arrival([0.0, 1 * PS], [100 * PS], LIMIT)


NETLIST = """* a clock inverter pair and one pass gate, written for the test rather than extracted
.subckt demo D CLK Q VPWR VGND
X0 clkn CLK VGND VGND nmodel w=0.5 l=0.2 ad=0.2 pd=1.3 as=0.1 ps=0.9
X1 clkp clkn VPWR VPWR pmodel w=0.5 l=0.2
+ ad=0.2 pd=1.3 as=0.1 ps=0.9
X2 Q clkp D VGND nmodel w=0.5 l=0.2 ad=0.1 pd=0.9 as=0.1 ps=0.9
C0 clkn VGND 1f
C1 clkn clkp 0.5e-15
C2 CLK clkn 0.25f
C3 CLK VPWR 2f
C4 D Q 7f
.ends demo
"""

# Cox of 10 fF/um2 and no edge corrections: a gate of 0.5 by 0.2 um holds 1 fF
PARAMETERS = {"toxe": 3.9 * check.EPSILON_0 / 1e-2, "epsrox": 3.9, "cgso": 0.2e-9, "cgdo": 0.2e-9, "cgbo": 0.0,
              "cf": 0.0, "dlc": 0.0, "dwc": 0.0, "cjs": 1e-3, "cjsws": 1e-10, "cjswgs": 2e-10, "mjs": 0.0,
              "mjsws": 0.0, "mjswgs": 0.0, "pbs": 0.7, "pbsws": 0.7, "pbswgs": 0.7, "tnom": 25.0, "tcj": 0.0,
              "tcjsw": 0.0, "tcjswg": 0.0, "tpb": 0.0, "tpbsw": 0.0, "tpbswg": 0.0, "permod": 1.0}


def test_the_clock_capacitance_adds_wiring_gates_and_the_inverters_junctions(tmp_path):
    path = tmp_path / "demo.spice"
    path.write_text(NETLIST)
    netlist = check.read_netlist(path, "demo")
    pieces = check.clock_pieces(netlist, lambda model, w, l: PARAMETERS, 1.8, 25.0)
    by_kind = {kind: [p for p in pieces if p.what.startswith(kind)] for kind in ("wiring", "channel", "overlap", "junction")}
    # C4 touches no clock net
    assert sum(p.farads for p in by_kind["wiring"]) == pytest.approx(3.75 * FF)
    # three gates on clock nets, 1 fF each
    assert sum(p.farads for p in by_kind["channel"]) == pytest.approx(3 * FF)
    # 0.2 fF/um on each side of three 0.5 um gates
    assert sum(p.farads for p in by_kind["overlap"]) == pytest.approx(0.6 * FF)
    # X0's drain on clkn and X1's on clkp: 0.2 um2, 0.8 um of sidewall and 0.5 um of gate edge each
    assert sum(p.farads for p in by_kind["junction"]) == pytest.approx(2 * (0.2 + 0.08 + 0.1) * FF)
    # VPWR pays C0 once, C1 four times and C2 twice; CLK's own caps and X0's channel not at all
    assert sum(p.farads * p.paid for p in by_kind["wiring"]) == pytest.approx((1 + 2 + 0.5) * FF)
    # X1's channel from VPWR, X2's from its two ends
    assert sum(p.farads * p.paid for p in by_kind["channel"]) == pytest.approx(2 * FF)


def test_vpwr_pays_by_the_swing_across_each_capacitor():
    assert check.paid("clkn", "VGND") == 1
    assert check.paid("VPWR", "clkp") == 1
    assert check.paid("clkn", "clkp") == 4
    assert check.paid("CLK", "clkn") == 2
    assert check.paid("CLK", "clkp") == 0
    assert check.paid("CLK", "VPWR") == 0


def test_a_graded_junction_holds_less_than_at_zero_bias():
    assert check.junction_share(0.0, 0.7, 1.8) == pytest.approx(1.0)
    # mean of (1 + v) ** -0.5 over 0 to 3 V
    assert check.junction_share(0.5, 1.0, 3.0) == pytest.approx(2 * (2 - 1) / 3)


@pytest.mark.parametrize("text, match", [
    (None, "cannot read"),
    ("* nothing here\n", "no complete .subckt"),
    (".subckt demo A\nX0 a b c d nmodel w=0.5 l=0.2\n", "no complete .subckt"),
    (".subckt demo A\nR0 a b 10\n.ends demo\n", "neither a device nor a capacitor"),
    (".subckt demo A\nX0 a b c d nmodel w=wide l=0.2\n.ends demo\n", "no number"),
    (".subckt demo A\nX0 a b c d nmodel l=0.2\n.ends demo\n", "no positive w"),
    (".subckt demo A\nC0 a b\n.ends demo\n", "neither a device nor a capacitor"),
    (".subckt demo A\nC0 a b 1f\n.ends demo\n", "holds no device"),
])
def test_a_missing_or_garbled_netlist_raises(tmp_path, text, match):
    path = tmp_path / "demo.spice"
    if text is not None:
        path.write_text(text)
    with pytest.raises(check.CheckError, match=match):
        check.read_netlist(path, "demo")


LIBRARY = """* a made-up kit
.lib tt
.param corner_factor = 1
.include "models.spice"
.endl tt
"""

MODELS = """.param sw_cj = {1e-3+corner_factor*0.5e-3} + mc_switch*GAUSS(0,1,1)
.param mc_switch = 0
.subckt nmodel d g s b
.param l = 1 w = 1
.model nmodel.0 nmos
+ lmin = 1.5e-7 lmax = 1e-6 wmin = 4e-7 wmax = 1e-6
+ toxe = 4e-9 epsrox = 3.9 cgso = 2e-10 cgdo = 2e-10 cgbo = 0 cf = 0 dlc = 1e-8 dwc = 0
+ cjs = {sw_cj} cjsws = 1e-10 cjswgs = 2e-10 mjs = 0.4 mjsws = 0.1 mjswgs = 0.8
+ pbs = 0.7 pbsws = 0.7 pbswgs = 0.9 tnom = 30
.model nmodel.1 nmos
+ lmin = 1.5e-7 lmax = 1e-6 wmin = 1e-6 wmax = 5e-6
+ toxe = 5e-9 epsrox = 3.9 cgso = 2e-10 cgdo = 2e-10 cgbo = 0 cf = 0 dlc = 1e-8 dwc = 0
+ cjs = 1e-3 cjsws = 1e-10 cjswgs = 2e-10 mjs = 0.4 mjsws = 0.1 mjswgs = 0.8
+ pbs = 0.7 pbsws = 0.7 pbswgs = 0.9 tnom = 30
.ends nmodel
"""


def made_up_kit(tmp_path: Path, models: str = MODELS) -> Path:
    folder = tmp_path / "nokit" / "sky130A" / "libs.tech" / "combined"
    folder.mkdir(parents=True)
    (folder / "sky130.lib.spice").write_text(LIBRARY)
    (folder / "models.spice").write_text(models)
    return tmp_path / "nokit"


def test_the_kit_reader_picks_the_bin_and_evaluates_its_expressions(tmp_path):
    kit = check.KitModels(made_up_kit(tmp_path), "tt")
    narrow = kit("nmodel", 0.5, 0.15)
    assert narrow["toxe"] == 4e-9
    assert narrow["cjs"] == pytest.approx(1.5e-3)
    assert narrow["tcj"] == 0.0 and narrow["permod"] == 1.0
    assert kit("nmodel", 2.0, 0.15)["toxe"] == 5e-9


def test_the_kit_reader_refuses_what_it_cannot_decide(tmp_path):
    kit = check.KitModels(made_up_kit(tmp_path), "tt")
    with pytest.raises(check.CheckError, match="no bin"):
        kit("nmodel", 0.2, 0.15)
    # W of 1 um lies on the edge of both bins, whose capacitances differ
    with pytest.raises(check.CheckError, match="two bins"):
        kit("nmodel", 1.0, 0.15)
    with pytest.raises(check.CheckError, match="no pmodel"):
        kit("pmodel", 0.5, 0.15)
    with pytest.raises(check.CheckError, match="no section"):
        check.KitModels(made_up_kit(tmp_path / "other"), "ss")


@pytest.mark.parametrize("value, match", [("{nothing_defined}", "no parameter"), ("{sw_cj.real}", "no number"),
                                          ("{sw_cj ^ 2}", "no number")])
def test_the_kit_reader_refuses_an_expression_it_cannot_read(tmp_path, value, match):
    kit = check.KitModels(made_up_kit(tmp_path, MODELS.replace("cjs = {sw_cj}", f"cjs = {value}")), "tt")
    with pytest.raises(check.CheckError, match=match):
        kit("nmodel", 0.5, 0.15)


def test_the_kit_reader_reads_the_kits_own_nfet():
    kit = check.KitModels(Path(os.environ["PDK_ROOT"]), "tt")
    nfet = kit("sky130_fd_pr__nfet_01v8", 0.42, 0.15)
    assert nfet["toxe"] == 4.148e-9
    assert nfet["cjs"] == pytest.approx(1.35e-3)
    assert nfet["cgso"] == pytest.approx(2.449068e-10)


class BehaviouralFlop:
    """A session whose flops take D's level at CLK's 50% point, with clock-to-Q pushed out by 30% times
    exp(-d / TAU), d being the time from CLK's 50% point to the nearest D edge: the 10% push-out lies
    TAU ln 3 from the clock, before it for setup and after it for hold."""

    BASE, TAU, EDGE = 300 * PS, 20 * PS, 50 * PS

    def __init__(self, vdd):
        self.vdd = vdd

    @staticmethod
    def points(alter):
        values = [float(v) for v in alter.split("[ ")[1].split(" ]")[0].split()]
        return list(zip(values[0::2], values[1::2]))

    def transient(self, alters, step, stop, max_step, vectors, label):
        time = np.arange(0.0, stop + PS, PS)
        clock = self.points(next(a for a in alters if a.startswith("alter @vin_clk[")))
        t_clock = (clock[-2][0] + clock[-1][0]) / 2
        columns = [np.interp(time, *zip(*clock))]
        for k in range(len(vectors) - 1):
            data = self.points(next(a for a in alters if a.startswith(f"alter @vin_d{k}[")))
            edges = [(a[0] + b[0]) / 2 for a, b in zip(data[1::2], data[2::2])]
            nearest = min(abs(t - t_clock) for t in edges)
            before = data[0][1]
            after = self.vdd if np.interp(t_clock, *zip(*data)) > self.vdd / 2 else 0.0
            q = np.full_like(time, before)
            if after != before:
                t_q = t_clock + self.BASE * (1 + 0.3 * np.exp(-nearest / self.TAU))
                q = before + (after - before) * np.clip((time - t_q) / self.EDGE + 0.5, 0, 1)
            columns.append(q)
        return np.column_stack([time] + columns), {}


@pytest.mark.parametrize("kind, rising, centre", [("setup", True, -25 * PS), ("setup", False, -15 * PS),
                                                  ("hold", True, 25 * PS), ("hold", False, 15 * PS)])
def test_the_sweep_finds_a_behavioural_flops_boundary(tmp_path, kind, rising, centre):
    cell = Cell("demo_dff", (("D", "INPUT", "SIGNAL"), ("CLK", "INPUT", "SIGNAL"), ("Q", "OUTPUT", "SIGNAL"),
                             ("VPWR", "INOUT", "POWER"), ("VGND", "INOUT", "GROUND")), (("Q", "IQ"),), 1.0,
                tmp_path / "demo_dff.spice", ("D", "CLK", "Q", "VPWR", "VGND"))
    bench = FlopBench(cell, Corner("tt_025C_1v80", "tt", 1.8, 25), 2 * check.HALF_STEPS + 2, own=("D",))
    flop = Flop("CLK", "D", "Q")
    result = check.sweep(BehaviouralFlop(1.8), bench, flop, kind, rising, centre, "demo")
    assert result.far == pytest.approx(BehaviouralFlop.BASE, abs=1 * PS)
    assert result.value == pytest.approx(BehaviouralFlop.TAU * math.log(3), abs=check.STEP)
    # past the clock the flop takes the other value, or none, for setup; before it for hold
    inside = [d for a, d in zip(result.arrivals, result.delays) if (a > 0 if kind == "setup" else a < 0)]
    assert inside and all(math.isinf(d) for d in inside)


def test_the_crossover_refuses_a_clock_that_is_no_single_inverter(tmp_path):
    path = tmp_path / "demo.spice"
    path.write_text(NETLIST)
    with pytest.raises(check.CheckError, match="not the pair"):
        check.crossover(Corner("tt_025C_1v80", "tt", 1.8, 25), check.read_netlist(path, "demo"), tmp_path)
    path.write_text(NETLIST.replace("X2 Q clkp D", "X2 Q CLK D"))
    with pytest.raises(check.CheckError, match="beyond"):
        check.crossover(Corner("tt_025C_1v80", "tt", 1.8, 25), check.read_netlist(path, "demo"), tmp_path)
