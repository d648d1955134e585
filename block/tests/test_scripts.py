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

# inverters from port a to ports y and w, and a tie cell whose HI output drives no net
NETLIST = """module top (a, y, w, z);
  input a;
  output y;
  output w;
  output z;
  ebrix_sc7t__inv_1 u1 (.A(a), .Y(y));
  ebrix_sc7t__inv_1 u3 (.A(a), .Y(w));
  ebrix_sc7t__tie_1 u2 (.LO(z));
endmodule
"""

SDC = """current_design top
create_clock -name sample_clock -period {period}
set_input_delay 0.5 -clock sample_clock [all_inputs]
set_output_delay 0.5 -clock sample_clock [all_outputs]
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
a I
y O
w O
z O
"""


def spef_net(net, driver, *loads):
    """One net of 1 fF a pin and 20 ohm from the driver to each load; pins are (name, kind, direction)."""
    pins = (driver, *loads)
    conn = "\n".join(f"*{kind} {name} {direction}" for name, kind, direction in pins)
    caps = "\n".join(f"{n} {name} 0.001" for n, (name, _, _) in enumerate(pins, 1))
    resistors = "\n".join(f"{n} {driver[0]} {name} 20" for n, (name, _, _) in enumerate(loads, 1))
    return f"\n*D_NET {net} {0.001 * len(pins):g}\n*CONN\n{conn}\n*CAP\n{caps}\n*RES\n{resistors}\n*END\n"


NETS = {
    "a": spef_net("a", ("a", "P", "I"), ("u1:A", "I", "I"), ("u3:A", "I", "I")),
    "y": spef_net("y", ("u1:Y", "I", "O"), ("y", "P", "O")),
    "w": spef_net("w", ("u3:Y", "I", "O"), ("w", "P", "O")),
    "z": spef_net("z", ("u2:LO", "I", "O"), ("z", "P", "O")),
}


def write_design(folder, period=2.0, nets=("a", "y", "w", "z"), sdc=None):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "6_final.v").write_text(NETLIST)
    (folder / "6_final.sdc").write_text(SDC.format(period=period) if sdc is None else sdc)
    (folder / "6_final.spef").write_text(SPEF_HEADER + "".join(NETS[net] for net in nets))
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
    assert 0 < timing.setup_slack_ns < 1 and 1 < timing.hold_slack_ns < 2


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
