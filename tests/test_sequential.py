import numpy as np
import pytest

from ebrix.char.characterise import CharacterisationError
from ebrix.char.sequential import PUSH_OUT, FlopBench, Wave, k_ary, verdicts
from ebrix.char.views import Cell, Corner

VDD = 1.8
NS = 1e-9


def threshold_run(boundary, calls):
    def run(values):
        calls.append(list(values))
        return [v >= boundary for v in values]
    return run


@pytest.mark.parametrize("probes", [1, 3])
@pytest.mark.parametrize("boundary", [0.3e-9, -0.7e-9])
def test_k_ary_finds_the_least_passing_value_within_its_resolution(probes, boundary):
    calls = []
    found = k_ary(threshold_run(boundary, calls), -1e-9, 1e-9, probes, 12)
    resolution = 2e-9 / (probes + 1) ** 12
    assert boundary <= found <= boundary + resolution
    # the ends, then one run a step: a count, not a time
    assert len(calls) == (2 if probes == 1 else 1) + 12


def test_k_ary_refuses_a_bracket_that_misses_the_boundary():
    with pytest.raises(CharacterisationError, match="does not hold the boundary"):
        k_ary(threshold_run(2e-9, []), -1e-9, 1e-9, 1, 5)
    with pytest.raises(CharacterisationError, match="does not hold the boundary"):
        k_ary(threshold_run(-2e-9, []), -1e-9, 1e-9, 1, 5)


def test_k_ary_with_a_floor_answers_the_floor_when_it_passes():
    assert k_ary(threshold_run(-2e-9, []), -1e-9, 1e-9, 1, 5, floor=True) == -1e-9
    assert k_ary(threshold_run(0.5e-9, []), -1e-9, 1e-9, 1, 12, floor=True) == pytest.approx(0.5e-9, abs=1e-12)


def test_k_ary_refuses_pass_and_fail_that_alternate():
    def run(values):
        return [True, False, True][:len(values)] if len(values) == 3 else [v > 0 for v in values]
    with pytest.raises(CharacterisationError, match="alternate"):
        k_ary(run, -1e-9, 1e-9, 3, 4)


def test_a_wave_puts_each_edge_mid_ramp_and_refuses_overlaps_and_repeats():
    wave = Wave(VDD)
    wave.edge(1 * NS, 0.2 * NS, True)
    assert np.allclose(wave.points, [(0.0, 0.0), (0.9 * NS, 0.0), (1.1 * NS, VDD)], rtol=0, atol=1e-15)
    with pytest.raises(CharacterisationError, match="already holds"):
        wave.edge(2 * NS, 0.2 * NS, True)
    with pytest.raises(CharacterisationError, match="overlaps"):
        wave.edge(1.15 * NS, 0.2 * NS, False)


def ramp_at(time, t50, rising, width=50e-12):
    start = t50 - width / 2
    up = np.clip((time - start) / width, 0, 1) * VDD
    return up if rising else VDD - up


@pytest.mark.parametrize("share, passes", [(1 + PUSH_OUT - 1e-4, True), (1 + PUSH_OUT + 1e-4, False)])
def test_a_copy_passes_up_to_the_push_out_limit(share, passes):
    time = np.arange(0, 3e-9, 1e-12)
    clk = ramp_at(time, 1e-9, True)
    reference = 300e-12
    outputs = [ramp_at(time, 1e-9 + reference, True), ramp_at(time, 1e-9 + share * reference, True)]
    found, verdict = verdicts(time, [clk, clk], outputs, VDD, 0.5e-9, 2.9e-9, True)
    assert found == pytest.approx(reference, abs=1e-13)
    assert verdict == [True, passes]


def test_a_copy_that_never_switches_or_ends_off_its_rail_fails():
    time = np.arange(0, 3e-9, 1e-12)
    clk = ramp_at(time, 1e-9, True)
    good = ramp_at(time, 1.3e-9, True)
    stuck = np.zeros_like(time)
    # switches, then falls back half way: not settled at the end
    glitch = np.minimum(good, np.where(time > 2e-9, VDD / 2, VDD))
    _, verdict = verdicts(time, [clk] * 3, [good, stuck, glitch], VDD, 0.5e-9, 2.9e-9, True)
    assert verdict == [True, False, False]
    with pytest.raises(CharacterisationError, match="reference copy"):
        verdicts(time, [clk, clk], [stuck, good], VDD, 0.5e-9, 2.9e-9, True)


def test_a_flop_bench_gives_each_copy_its_own_source_of_a_named_pin(tmp_path):
    cell = Cell("demo_dff", (("D", "INPUT", "SIGNAL"), ("CLK", "INPUT", "SIGNAL"), ("Q", "OUTPUT", "SIGNAL"),
                             ("VPWR", "INOUT", "POWER"), ("VGND", "INOUT", "GROUND")), (("Q", "IQ"),), 1.0,
                tmp_path / "demo_dff.spice", ("D", "CLK", "Q", "VPWR", "VGND"))
    bench = FlopBench(cell, Corner("tt_025C_1v80", "tt", VDD, 25), 2, own=("D",))
    lines = bench.deck()
    assert [line for line in lines if line.startswith("x")] == [
        "x0 in_d0 in_clk o0_q s0_vpwr s0_vgnd demo_dff", "x1 in_d1 in_clk o1_q s1_vpwr s1_vgnd demo_dff"]
    assert "vin_d0 in_d0 0 pwl(0 0 1 0)" in lines and "vin_d1 in_d1 0 pwl(0 0 1 0)" in lines
    assert "vin_clk in_clk 0 pwl(0 0 1 0)" in lines
    assert bench.vectors()[:3] == ["v(in_d0)", "v(in_d1)", "v(in_clk)"]
    assert "i(vin_clk)" in bench.vectors() and not any(v.startswith("i(vin_d") for v in bench.vectors())
    assert bench.pwl_copy("D", 1, [(0, 0.0), (1e-9, VDD)]) == "alter @vin_d1[pwl] = [ 0 0 1e-09 1.8 ]"


@pytest.mark.parametrize("rise, fall", [(288e-12, 305e-12), (305e-12, 288e-12)])
def test_the_pulse_width_is_the_wider_of_q_rising_and_q_falling(monkeypatch, rise, fall):
    from ebrix.char import sequential

    asked = []

    def fake(session, bench, flop, high, slew, label, captured=True):
        asked.append((label, captured))
        return rise if captured else fall

    monkeypatch.setattr(sequential, "pulse_run", fake)
    assert sequential.pulse_width(None, None, None, True, 10e-12, "pulse-high-0") == 305e-12
    assert asked == [("pulse-high-0-rise", True), ("pulse-high-0-fall", False)]
