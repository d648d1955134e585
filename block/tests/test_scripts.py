import importlib.util
import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
spec = importlib.util.spec_from_file_location("block_result", ROOT / "block" / "result.py")
result = importlib.util.module_from_spec(spec)
spec.loader.exec_module(result)

CORNERS = ("tt_025C_1v80", "ss_100C_1v60")

# a clock through two buffers to two registers, with an inverter between them; an inverter from
# port a to port w; a tie cell whose HI output drives no net
NETLIST = """module top (clk, a, y, w, z);
  input clk;
  input a;
  output y;
  output w;
  output z;
  ebrix_sc7t__buf_2 b1 (.A(clk), .X(c1));
  ebrix_sc7t__buf_2 b2 (.A(clk), .X(c2));
  ebrix_sc7t__dff_ppc_1 r1 (.D(a), .CLK(c1), .Q(q1));
  ebrix_sc7t__inv_1 u1 (.A(q1), .Y(n1));
  ebrix_sc7t__dff_ppc_1 r2 (.D(n1), .CLK(c2), .Q(y));
  ebrix_sc7t__inv_1 u3 (.A(a), .Y(w));
  ebrix_sc7t__tie_1 u2 (.LO(z));
endmodule
"""

SDC = """current_design top
create_clock -name clk -period {period} [get_ports clk]
set_input_delay 0.5 -clock clk [get_ports a]
set_output_delay 0.5 -clock clk [all_outputs]
set_load 0.005 [all_outputs]
"""

SPEF_HEADER = """*SPEF "ieee 1481-1999"
*DESIGN "top"
*DATE "0"
*VENDOR "ebrix"
*PROGRAM "block/tests"
*VERSION "0"
*DESIGN_FLOW "NAME_SCOPE LOCAL" "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER []
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*PORTS
clk I
a I
y O
w O
z O
"""


def spef_net(net, driver, *loads, ohms=20, farads=0.001):
    """One net of `farads` pF a pin and `ohms` from the driver to each load; pins are (name, kind, direction)."""
    pins = (driver, *loads)
    conn = "\n".join(f"*{kind} {name} {direction}" for name, kind, direction in pins)
    caps = "\n".join(f"{n} {name} {farads}" for n, (name, _, _) in enumerate(pins, 1))
    resistors = "\n".join(f"{n} {driver[0]} {name} {ohms}" for n, (name, _, _) in enumerate(loads, 1))
    return f"\n*D_NET {net} {farads * len(pins):g}\n*CONN\n{conn}\n*CAP\n{caps}\n*RES\n{resistors}\n*END\n"


def nets(slow_clock="c2"):
    """Every net; the clock wire named by slow_clock carries 2 kohm and 20 fF, the other 20 ohm and 1 fF."""
    clock = {name: dict(ohms=2000, farads=0.02) if name == slow_clock else {} for name in ("c1", "c2")}
    return {
        "clk": spef_net("clk", ("clk", "P", "I"), ("b1:A", "I", "I"), ("b2:A", "I", "I")),
        "c1": spef_net("c1", ("b1:X", "I", "O"), ("r1:CLK", "I", "I"), **clock["c1"]),
        "c2": spef_net("c2", ("b2:X", "I", "O"), ("r2:CLK", "I", "I"), **clock["c2"]),
        "a": spef_net("a", ("a", "P", "I"), ("r1:D", "I", "I"), ("u3:A", "I", "I")),
        "q1": spef_net("q1", ("r1:Q", "I", "O"), ("u1:A", "I", "I")),
        "n1": spef_net("n1", ("u1:Y", "I", "O"), ("r2:D", "I", "I")),
        "y": spef_net("y", ("r2:Q", "I", "O"), ("y", "P", "O")),
        "w": spef_net("w", ("u3:Y", "I", "O"), ("w", "P", "O")),
        "z": spef_net("z", ("u2:LO", "I", "O"), ("z", "P", "O")),
    }


NETS = nets()


def write_design(folder, period=2.0, nets=tuple(NETS), sdc=None, netlist=NETLIST, spef=NETS):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "6_final.v").write_text(netlist)
    (folder / "6_final.sdc").write_text(SDC.format(period=period) if sdc is None else sdc)
    (folder / "6_final.spef").write_text(SPEF_HEADER + "".join(spef[net] for net in nets))
    return folder


def time_corner(folder, corner, liberty=None):
    report = folder / f"timing_{corner}.txt"
    env = dict(os.environ, EBRIX_CORNER=corner, EBRIX_RESULTS=str(folder), EBRIX_DESIGN="top",
               EBRIX_REPORT=str(report),
               EBRIX_LIBERTY=str(liberty or ROOT / "lib" / "lib" / f"ebrix_sc7t__{corner}.lib"))
    run = subprocess.run(["sta", "-no_init", "-no_splash", "-threads", "1", "-exit",
                          str(ROOT / "block" / "timing.tcl")],
                         env=env, cwd=folder, capture_output=True, text=True, timeout=120)
    return run, report


@pytest.mark.parametrize("corner", CORNERS)
def test_the_timing_script_reports_each_figure_once(tmp_path, corner):
    folder = write_design(tmp_path)
    run, report = time_corner(folder, corner)
    assert run.returncode == 0, run.stdout + run.stderr
    folders = result.Folders(tmp_path, tmp_path, tmp_path, tmp_path)
    timing = result.corner_timing(folders, corner)
    assert 0 < timing.setup_slack_ns < 2 and 0 < timing.hold_slack_ns < 2 and 0 < timing.clock_skew_ns < 1


def test_the_slow_corner_has_less_setup_slack(tmp_path):
    folder = write_design(tmp_path)
    for corner in CORNERS:
        assert time_corner(folder, corner)[0].returncode == 0
    folders = result.Folders(tmp_path, tmp_path, tmp_path, tmp_path)
    tt, ss = (result.corner_timing(folders, corner) for corner in CORNERS)
    assert ss.setup_slack_ns < tt.setup_slack_ns


def test_a_period_one_ns_shorter_takes_one_ns_of_setup_slack_and_goes_negative(tmp_path):
    slack = {}
    for period in (2.0, 1.0):
        folder = write_design(tmp_path / str(period), period=period)
        run, _ = time_corner(folder, "ss_100C_1v60")
        assert run.returncode == 0, run.stdout + run.stderr
        folders = result.Folders(folder, folder, folder, folder)
        slack[period] = result.corner_timing(folders, "ss_100C_1v60")
    # OpenSTA keeps times in single precision
    assert slack[2.0].setup_slack_ns - slack[1.0].setup_slack_ns == pytest.approx(1.0, abs=1e-6)
    assert slack[1.0].setup_slack_ns < 0
    assert slack[2.0].hold_slack_ns == pytest.approx(slack[1.0].hold_slack_ns, abs=1e-6)


def skew(folder, corner="tt_025C_1v80"):
    run, _ = time_corner(folder, corner)
    assert run.returncode == 0, run.stdout + run.stderr
    return result.corner_timing(result.Folders(folder, folder, folder, folder), corner).clock_skew_ns


def test_the_clock_skew_is_the_later_register_clock_less_the_earlier_in_both_orders(tmp_path):
    # the SDC sets no propagated clock: the script must propagate it to see the slow wire at all
    late_second = skew(write_design(tmp_path / "c2", spef=nets(slow_clock="c2")))
    late_first = skew(write_design(tmp_path / "c1", spef=nets(slow_clock="c1")))
    level = skew(write_design(tmp_path / "none", spef=nets(slow_clock=None)))
    assert late_first == pytest.approx(late_second, abs=1e-6)
    assert late_first > 0.05
    assert level == pytest.approx(0.0, abs=1e-6)


def test_the_skew_of_the_slow_clock_wire_is_greater_at_ss(tmp_path):
    folder = write_design(tmp_path)
    assert skew(folder, "ss_100C_1v60") > skew(folder, "tt_025C_1v80") > 0


def test_the_clock_skew_agrees_with_the_latency_report_of_opensta(tmp_path):
    folder = write_design(tmp_path)
    measured = skew(folder)
    script = tmp_path / "latency.tcl"
    script.write_text(f"read_liberty {ROOT}/lib/lib/ebrix_sc7t__tt_025C_1v80.lib\nread_verilog 6_final.v\n"
                      "link_design top\nread_sdc 6_final.sdc\nread_spef 6_final.spef\n"
                      "set_propagated_clock [all_clocks]\nreport_clock_latency -digits 6\n")
    run = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], cwd=folder,
                         capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    rise = run.stdout.split("rise -> rise")[1].split("fall -> fall")[0]
    reported = re.search(r"^\s+(-?[0-9.]+) skew$", rise, re.M)
    assert reported, run.stdout
    assert measured == pytest.approx(float(reported.group(1)), abs=2e-6)


@pytest.mark.parametrize("case", ["virtual clock", "two clocks", "no register"])
def test_timing_without_one_clock_at_each_register_leaves_no_report(tmp_path, case):
    if case == "two clocks":
        sdc = SDC.format(period=2.0) + "create_clock -name other -period 3.0 -add [get_ports clk]\n"
        folder = write_design(tmp_path, sdc=sdc)
        says = "2 clocks reach"
    elif case == "virtual clock":
        folder = write_design(tmp_path, sdc=SDC.format(period=2.0).replace(" [get_ports clk]", ""))
        says = "0 clocks reach"
    else:
        netlist = NETLIST.split("  ebrix_sc7t__buf_2 b1")[0] + (
            "  ebrix_sc7t__inv_1 u1 (.A(a), .Y(y));\n  ebrix_sc7t__inv_1 u3 (.A(a), .Y(w));\n"
            "  ebrix_sc7t__tie_1 u2 (.LO(z));\nendmodule\n")
        spef = dict(NETS, a=spef_net("a", ("a", "P", "I"), ("u1:A", "I", "I"), ("u3:A", "I", "I")),
                    y=spef_net("y", ("u1:Y", "I", "O"), ("y", "P", "O")))
        folder = write_design(tmp_path, netlist=netlist, spef=spef, nets=("a", "y", "w", "z"))
        says = "no register has a clock pin"
    report = folder / "timing_tt_025C_1v80.txt"
    run, report = time_corner(folder, "tt_025C_1v80")
    assert run.returncode != 0
    assert says in run.stdout + run.stderr
    assert not report.exists()


@pytest.mark.parametrize("missing", ["y", "a"])
def test_a_net_missing_from_the_spef_is_counted(tmp_path, missing):
    folder = write_design(tmp_path, nets=[net for net in NETS if net != missing])
    run, report = time_corner(folder, "tt_025C_1v80")
    assert run.returncode == 0, run.stdout + run.stderr
    assert "unannotated_drivers = 1\n" in report.read_text()
    with pytest.raises(result.ResultError, match="1 drivers have no extracted parasitics"):
        result.corner_timing(result.Folders(folder, folder, folder, folder), "tt_025C_1v80")


def test_an_output_without_a_required_time_is_counted(tmp_path):
    sdc = SDC.format(period=2.0).replace("[all_outputs]\nset_load", "[get_ports {y z}]\nset_load")
    folder = write_design(tmp_path, sdc=sdc)
    run, report = time_corner(folder, "tt_025C_1v80")
    assert run.returncode == 0, run.stdout + run.stderr
    assert "unconstrained_endpoints = 1\n" in report.read_text()


@pytest.mark.parametrize("damage", ["no spef", "no constraint", "no liberty"])
def test_timing_that_cannot_run_leaves_no_report(tmp_path, damage):
    folder = write_design(tmp_path, sdc="current_design top\n" if damage == "no constraint" else None)
    if damage == "no spef":
        (folder / "6_final.spef").unlink()
    report = folder / "timing_tt_025C_1v80.txt"
    report.write_text("left from an earlier run\n")
    run, report = time_corner(folder, "tt_025C_1v80",
                              liberty=tmp_path / "missing.lib" if damage == "no liberty" else None)
    assert run.returncode != 0
    assert not report.exists()


def lef_copies(folder, gate_area):
    """The committed cell LEFs without antenna figures and, unless gate_area is None, with it on each input."""
    folder.mkdir()
    for lef in sorted((ROOT / "lib" / "lef").glob("*.lef")):
        text = re.sub(r"^\s*ANTENNA.*\n", "", lef.read_text(), flags=re.M)
        if gate_area is not None:
            direction = "    DIRECTION INPUT ;\n"
            text = text.replace(direction, f"{direction}    ANTENNAGATEAREA {gate_area} ;\n")
        (folder / lef.name).write_text(text)
    return sorted(folder.glob("*.lef"))


def openroad(script, folder, **env):
    return subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(script)],
                          env=dict(os.environ, **env), cwd=folder, capture_output=True, text=True, timeout=120)


# port a reaches inv_1's A by 99 um of li1: about 19.8 um2 of side area, against li1's ratio of 75
ANTENNA_DEF = """VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN top ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 10000 110000 ) ;
COMPONENTS 1 ;
    - u1 ebrix_sc7t__inv_1 + PLACED ( 0 0 ) N ;
END COMPONENTS
PINS 1 ;
    - a + NET a + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER li1 ( -85 -85 ) ( 85 85 )
        + PLACED ( 690 100000 ) N ;
END PINS
NETS 1 ;
    - a ( PIN a ) ( u1 A )
      + ROUTED li1 ( 690 100000 ) ( * 1000 ) ;
END NETS
END DESIGN
"""


def check_antennas(tmp_path, gate_area):
    tech = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"
    lefs = [tech, ROOT / "lib" / "techlef" / "ebrix_sc7t.tlef", *lef_copies(tmp_path / "lef", gate_area)]
    (tmp_path / "top.def").write_text(ANTENNA_DEF)
    reads = "".join(f"read_lef {path}\n" for path in lefs)
    (tmp_path / "load.tcl").write_text(f"{reads}read_def top.def\nwrite_db top.odb\n")
    run = openroad(tmp_path / "load.tcl", tmp_path)
    assert run.returncode == 0, run.stdout + run.stderr
    run = openroad(ROOT / "block" / "antennas.tcl", tmp_path,
                   EBRIX_ODB=str(tmp_path / "top.odb"), EBRIX_REPORT=str(tmp_path / "antennas.txt"))
    assert run.returncode == 0, run.stdout + run.stderr
    return result.antennas(result.Folders(tmp_path, tmp_path, tmp_path, tmp_path))


def library_inputs() -> int:
    """Input pins in the committed cell LEFs: the copies give each of them a gate area."""
    return sum(lef.read_text().count("    DIRECTION INPUT ;") for lef in (ROOT / "lib" / "lef").glob("*.lef"))


def test_a_long_wire_on_a_small_gate_is_one_antenna_violation(tmp_path):
    # 19.8 / 0.1 is about 198, over 75
    assert check_antennas(tmp_path, 0.1) == (1, library_inputs())


def test_the_same_wire_on_a_large_gate_is_none(tmp_path):
    # 19.8 / 1.0 is about 20, under 75
    assert check_antennas(tmp_path, 1.0) == (0, library_inputs())


def test_without_gate_areas_nothing_is_counted_and_the_report_says_so(tmp_path):
    assert check_antennas(tmp_path, None) == (0, 0)


def test_the_antenna_script_on_a_missing_design_leaves_no_report(tmp_path):
    report = tmp_path / "antennas.txt"
    report.write_text("antenna_violations = 0\nantenna_gate_pins = 0\n")
    run = openroad(ROOT / "block" / "antennas.tcl", tmp_path,
                   EBRIX_ODB=str(tmp_path / "missing.odb"), EBRIX_REPORT=str(report))
    assert run.returncode != 0
    assert not report.exists()
