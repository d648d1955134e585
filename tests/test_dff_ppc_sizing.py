import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
_spec = importlib.util.spec_from_file_location("dff_ppc_sizing", ROOT / "bench" / "dff_ppc_sizing.py")
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)

PS = bench.PS
VDD = 1.8


def test_crossing_interpolates_in_the_asked_direction():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 1.8, 1.8, 0.0])
    assert bench.crossing(t, v, 0.9, True, -1.0) == pytest.approx(0.5)
    assert bench.crossing(t, v, 0.9, False, -1.0) == pytest.approx(2.5)
    assert bench.crossing(t, v, 0.9, True, 1.0) is None


def test_crossing_of_garbled_waveform_raises():
    with pytest.raises(bench.BenchError):
        bench.crossing(np.array([0.0, 1.0]), np.array([0.0]), 0.9, True, 0.0)


# Q within 10% of its rail holds, just past it does not
@pytest.mark.parametrize("low,found", [(0.18, True), (0.1801, False)])
def test_held_limit(low, found):
    t = np.array([0.0, 1.0, 2.0])
    assert bench.held(t, np.array([0.0, low, 0.0]), VDD, 0, 0.0, 2.0) is found


def test_held_with_no_point_in_the_window_raises():
    with pytest.raises(bench.BenchError):
        bench.held(np.array([0.0, 1.0]), np.array([0.0, 0.0]), VDD, 0, 2.0, 3.0)


def _sweep(cqs):
    return [(100 * PS - k * 5 * PS, cq) for k, cq in enumerate(cqs)]


def test_setup_is_the_last_point_within_push_out():
    ref = 200 * PS
    # 1.1 x the reference passes, a hair more does not
    sweep = _sweep([ref, ref * 1.05, ref * 1.1, ref * 1.1 + 0.01 * PS, None, None])
    assert bench.setup_time(sweep) == (pytest.approx(90 * PS), pytest.approx(80 * PS))


def test_setup_stops_at_the_first_miss_even_if_a_later_point_captures():
    ref = 200 * PS
    assert bench.setup_time(_sweep([ref, ref, None, ref, None])) == (pytest.approx(95 * PS),
                                                                       pytest.approx(90 * PS))


@pytest.mark.parametrize("cqs", [
    [200 * PS, 205 * PS, 210 * PS],  # never fails: too narrow
    [200 * PS, 205 * PS, 300 * PS],  # pushes out but never fails
    [None, None],  # the earliest point misses
    [200 * PS, None],  # pushes from the second point on
    [200 * PS],  # one point
])
def test_undecided_setup_raises(cqs):
    with pytest.raises(bench.BenchError):
        bench.setup_time(_sweep(cqs))


def test_setup_sweep_out_of_order_raises():
    with pytest.raises(bench.BenchError):
        bench.setup_time(list(reversed(_sweep([200 * PS, None, None]))))


def test_charge_of_a_delivering_source_is_positive():
    t = np.array([0.0, 1.0, 2.0])
    assert bench.charge(t, np.array([-1.0, -1.0, -1.0]), 0.0, 2.0) == pytest.approx(2.0)


def _ideal_q(shift=0.0):
    t = np.arange(0.0, bench.EDGE_STOP, 1 * PS)
    q = np.full(t.shape, bench.BITS[0] * VDD)
    for k, bit in enumerate(bench.BITS):
        q[t >= bench.FIRST_RISE + k * bench.PERIOD + 0.3 * bench.NS + shift] = bit * VDD
    return t, q


def test_function_passes_an_ideal_flop():
    assert bench.function_failures(*_ideal_q(), VDD) == []


def test_function_finds_a_glitch_and_a_late_capture():
    t, q = _ideal_q()
    glitch = (t > 3.2 * bench.NS) & (t < 3.3 * bench.NS)
    q[glitch] = VDD - q[glitch]
    assert any("crosses" in f for f in bench.function_failures(t, q, VDD))
    assert bench.function_failures(*_ideal_q(0.7 * bench.NS), VDD)


def test_variant_resizes_and_renames():
    text = (ROOT / "lib/spice" / f"{bench.CELL}.spice").read_text()
    cand = bench.Candidate("z", (0.52, 0.79), (0.42, 0.64), (0.42, 0.42), clock_pfet=True)
    out = bench.variant(text, cand, "probe")
    assert ".subckt probe " in out and f".subckt {bench.CELL} " not in out
    assert "XMP0 clkn CLK VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.79 l=0.15" in out
    assert "XMP10 Q s1 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15" in out
    # the rest is untouched
    assert "XMN2 m1 clkn D VGND sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15" in out


def test_variant_of_a_schematic_missing_a_resized_device_raises():
    text = (ROOT / "lib/spice" / f"{bench.CELL}.spice").read_text()
    text = "\n".join(line for line in text.splitlines() if not line.startswith("XMP10 "))
    with pytest.raises(bench.BenchError, match="XMP10"):
        bench.variant(text, bench.CANDIDATES[0], "probe")


SCHEMATIC_HEAD = f".subckt {bench.CELL} D CLK Q VPWR VGND\nXMN0 clkn CLK VGND VGND m w=1 l=1\n.ends\n"


def test_an_extracted_netlist_with_the_schematics_ports_is_taken(tmp_path):
    path = tmp_path / "x.spice"
    path.write_text(f"* extracted\n.subckt {bench.CELL} D CLK Q VPWR VGND\nX0 a b c d m w=1 l=1\n.ends\n")
    assert bench.extracted_cell(path, SCHEMATIC_HEAD) == path.read_text()


@pytest.mark.parametrize("text, match", [
    (f".subckt {bench.CELL} CLK D Q VPWR VGND\n.ends\n", "differ"),
    (f".subckt {bench.CELL} D CLK Q VPWR\n.ends\n", "differ"),
    (".subckt other D CLK Q VPWR VGND\n.ends\n", "0 one-line"),
    (f".subckt {bench.CELL} D CLK\n+ Q VPWR VGND\n.ends\n", "differ"),
    (f".subckt {bench.CELL} D CLK Q VPWR VGND\n.ends\n" * 2, "2 one-line"),
    ("", "0 one-line"),
])
def test_an_extracted_netlist_with_other_ports_or_no_cell_raises(tmp_path, text, match):
    path = tmp_path / "x.spice"
    path.write_text(text)
    with pytest.raises(bench.BenchError, match=match):
        bench.extracted_cell(path, SCHEMATIC_HEAD)


def test_a_missing_extracted_netlist_raises(tmp_path):
    with pytest.raises(bench.BenchError, match="cannot read"):
        bench.extracted_cell(tmp_path / "none.spice", SCHEMATIC_HEAD)


def test_kit_subckt_missing_raises():
    with pytest.raises(bench.BenchError):
        bench.kit_subckt(".subckt other A Y\n.ends\n")


@pytest.mark.parametrize("early,late", [(0.4, 0.3), (0.3, 0.4)])
def test_fall_dip_is_the_largest_move_off_the_held_rail(early, late):
    t = np.arange(0.0, bench.EDGE_STOP, 1 * PS)
    s1 = np.zeros(t.shape)
    for k, bit in enumerate(bench.BITS):
        s1[t >= bench.FIRST_RISE + k * bench.PERIOD + 0.3 * bench.NS] = (1 - bit) * VDD
    # cycle 3 holds s1 low, cycle 5 high
    for k, move in ((3, -early), (5, late)):
        fall = bench.FIRST_RISE + k * bench.PERIOD + bench.PERIOD / 2
        s1[(t > fall + 50 * PS) & (t < fall + 60 * PS)] += move
    assert bench.fall_dip(t, s1, VDD) == pytest.approx(max(early, late))
