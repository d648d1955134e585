import importlib.util
import json
import math
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


result = load("block_result", ROOT / "block" / "result.py")

VIOLATION = """violation type: Short
	srcs: net_a net_b
	bbox = ( 10.1, 12.2 ) - ( 10.3, 12.4 ) on Layer met1
"""

# the latch-up statements of the kit's drc section, as the rule table reads them
TECH = """drc
 cifmaxwidth ptap_missing 0 bend_illegal \\
	"N-diff distance to P-tap must be < 15.0um (LU.2)"
 cifmaxwidth dptap_missing 0 bend_illegal \\
	"N-diff distance to P-tap in deep nwell.must be < 15.0um (LU.2.1)"
 cifmaxwidth ntap_missing 0 bend_illegal \\
	"P-diff distance to N-tap must be < 15.0um (LU.3)"
end
"""

TAP_LEF = """MACRO ebrix_sc7t__tap_1
  CLASS CORE WELLTAP ;
  SIZE 0.460 BY 2.380 ;
END ebrix_sc7t__tap_1
"""


LIBRARY = ("ebrix_sc7t__buf_2", "ebrix_sc7t__dff_ppc_1", "ebrix_sc7t__fill_1", "ebrix_sc7t__fill_2",
           "ebrix_sc7t__inv_1", "ebrix_sc7t__tap_1", "ebrix_sc7t__tie_1")

# the final design besides its taps, as (name, master, source): a tree of two clock buffers and a
# port buffer that the flow inserted, and the design's own cells
COMPONENTS = (
    ("clkbuf_0_clk", "ebrix_sc7t__buf_2", "TIMING"),
    ("clkbuf_1_0__f_clk", "ebrix_sc7t__buf_2", "TIMING"),
    ("input1", "ebrix_sc7t__buf_2", "TIMING"),
    ("fanout", "ebrix_sc7t__buf_2", None),
    (r"sample\[0\]$_DFF_P_", "ebrix_sc7t__dff_ppc_1", None),
    (r"q\[0\]$_DFF_P_", "ebrix_sc7t__dff_ppc_1", None),
    (r"invert\[0\].gate", "ebrix_sc7t__inv_1", None),
    ("level", "ebrix_sc7t__tie_1", None),
    ("FILLER_0_0", "ebrix_sc7t__fill_1", "DIST"),
    ("FILLER_0_1", "ebrix_sc7t__fill_2", "DIST"),
)

# the clock's wire has points in brackets after + ROUTED, which are no connections
NETS = (
    "- clk ( PIN clk ) ( clkbuf_0_clk A ) + USE CLOCK + NONDEFAULTRULE CTS_NDR_0\n"
    "      + ROUTED met3 ( 460 32980 0 ) ( 1380 * )\n"
    "      NEW met2 ( 17250 20230 ) ( * 32300 )",
    "- clknet_0_clk ( clkbuf_1_0__f_clk A ) ( clkbuf_0_clk X ) + USE CLOCK",
    r"- clknet_1_0__leaf_clk ( sample\[0\]$_DFF_P_ CLK ) ( q\[0\]$_DFF_P_ CLK ) ( clkbuf_1_0__f_clk X )"
    "\n      + USE CLOCK",
    r"- d\[0\] ( PIN d[0] ) ( input1 A ) + USE SIGNAL",
    r"- net1 ( input1 X ) ( sample\[0\]$_DFF_P_ D ) + USE SIGNAL"
    "\n      + ROUTED met1 ( 920 170 ) ( 1380 * )",
)


def def_text(rows, taps, components=COMPONENTS, nets=NETS):
    """A DEF of rows (y, orient, sites from x 0), taps (x, y) in um, other components and nets."""
    lines = ["VERSION 5.8 ;", "DESIGN sampler ;", "UNITS DISTANCE MICRONS 1000 ;"]
    for n, (y, orient, sites) in enumerate(rows):
        lines.append(f"ROW ROW_{n} ebrix_sc7t_site 0 {round(y * 1000)} {orient} DO {sites} BY 1 STEP 460 0 ;")
    lines.append(f"COMPONENTS {len(taps) + len(components)} ;")
    for name, master, source in components:
        lines.append(f"    - {name} {master}{f' + SOURCE {source}' if source else ''} + PLACED ( 920 0 ) N ;")
    for n, (x, y) in enumerate(taps):
        lines.append(f"    - TAP_{n} ebrix_sc7t__tap_1 + SOURCE DIST + FIXED ( {round(x * 1000)} {round(y * 1000)} ) N ;")
    lines.append("END COMPONENTS")
    lines.append("SPECIALNETS 1 ;\n    - VGND ( * VGND ) + USE GROUND ;\nEND SPECIALNETS")
    lines.append(f"NETS {len(nets)} ;")
    lines.extend(f"    {net} ;" for net in nets)
    lines.append("END NETS")
    lines.append("END DESIGN")
    return "\n".join(lines) + "\n"


def write_library(folder, cells=LIBRARY):
    folder.mkdir(parents=True, exist_ok=True)
    for cell in cells:
        (folder / f"{cell}.lef").write_text(f"VERSION 5.7 ;\nMACRO {cell}\n  CLASS CORE ;\nEND {cell}\n")
    return folder


CORNERS = ("tt_025C_1v80", "ss_100C_1v60")


def limits_text(corners):
    return "".join(f'[[corner]]\nname = "{name}"\n' for name in corners)


def timing_text(corner, setup="0.69422658", hold="1.2092943", unannotated=0, unconstrained=0, skew="0.016061"):
    return (f"corner = {corner}\nlibrary = ebrix_sc7t__{corner}\nunannotated_drivers = {unannotated}\n"
            f"unconstrained_endpoints = {unconstrained}\nsetup_slack_ns = {setup}\nhold_slack_ns = {hold}\n"
            f"clock_skew_ns = {skew}\n")


def make_run(tmp_path, violations_listed=0, violations_counted=0, rows=((0.0, "N", 40),), taps=((9.2, 0.0),),
             corners=CORNERS, antenna_violations=0, router_antenna_nets=0, components=COMPONENTS, nets=NETS):
    folders = result.Folders.of(tmp_path / "work", "sampler")
    for folder in (folders.logs, folders.reports, folders.results):
        folder.mkdir(parents=True)
    (folders.reports / "5_route_drc.rpt").write_text(VIOLATION * violations_listed)
    (folders.logs / "5_2_route.json").write_text(json.dumps({
        "detailedroute__route__drc_errors": violations_counted, "detailedroute__route__wirelength": 479,
        "detailedroute__antenna__violating__nets": router_antenna_nets}))
    (folders.logs / "6_report.json").write_text(json.dumps({
        "finish__design__die__area": 1401.34, "finish__design__core__area": 788.256,
        "finish__design__instance__utilization": 0.293, "finish__design__instance__count": 75}))
    (folders.results / "6_final.def").write_text(def_text(rows, taps, components, nets))
    for corner in corners:
        folders.timing(corner).write_text(timing_text(corner))
    folders.antennas.write_text(f"antenna_violations = {antenna_violations}\nantenna_gate_pins = 2\n")
    (tmp_path / "sky130A.tech").write_text(TECH)
    (tmp_path / "tap.lef").write_text(TAP_LEF)
    (tmp_path / "limits.toml").write_text(limits_text(corners))
    write_library(tmp_path / "lef")
    return folders


def main(tmp_path):
    return result.main([str(tmp_path / "work"), "sampler", "--tech", str(tmp_path / "sky130A.tech"),
                        "--tap-lef", str(tmp_path / "tap.lef"), "--limits", str(tmp_path / "limits.toml"),
                        "--library", str(tmp_path / "lef")])


def test_a_clean_run_passes_and_prints_its_figures(tmp_path, capsys):
    make_run(tmp_path)
    assert main(tmp_path) == 0
    out = capsys.readouterr().out
    assert "router_violations = 0" in out and "wire_length_um = 479" in out and "die_area_um2 = 1401.34" in out
    assert "antenna_violations = 0" in out and "antenna_gate_pins = 2" in out
    for corner in CORNERS:
        assert f"setup_slack_ns_{corner} = 0.694227" in out and f"hold_slack_ns_{corner} = 1.20929" in out
        assert f"clock_skew_ns_{corner} = 0.016061 (OpenSTA on the final netlist and SPEF" in out
    assert "cts_buffers = 2\n" in out
    counts = {"buf_2": 4, "dff_ppc_1": 2, "fill_1": 1, "fill_2": 1, "inv_1": 1, "tap_1": 1, "tie_1": 1}
    for cell, number in counts.items():
        assert f"cells_ebrix_sc7t__{cell} = {number}\n" in out


@pytest.mark.parametrize("kind", ["setup", "hold"])
@pytest.mark.parametrize("corners", [CORNERS, CORNERS[::-1]])
def test_slack_just_below_zero_at_ss_only_fails_and_zero_passes(tmp_path, capsys, corners, kind):
    folders = make_run(tmp_path, corners=corners)
    folders.timing("ss_100C_1v60").write_text(timing_text("ss_100C_1v60", **{kind: "0.000"}))
    assert main(tmp_path) == 0
    assert f"{kind}_slack_ns_ss_100C_1v60 = 0" in capsys.readouterr().out
    folders.timing("ss_100C_1v60").write_text(timing_text("ss_100C_1v60", **{kind: "-0.001"}))
    assert main(tmp_path) == 1
    captured = capsys.readouterr()
    assert f"{kind}_slack_ns_ss_100C_1v60 = -0.001" in captured.out
    assert f"{kind}_slack_ns_tt_025C_1v80 = " in captured.out
    assert captured.err == f"block: {kind} slack at ss_100C_1v60 is -0.001 ns\n"


def test_one_antenna_violation_fails(tmp_path, capsys):
    make_run(tmp_path, antenna_violations=1)
    assert main(tmp_path) == 1
    assert "check_antennas finds 1 nets" in capsys.readouterr().err


def test_one_antenna_violation_of_the_router_fails(tmp_path, capsys):
    make_run(tmp_path, router_antenna_nets=1)
    assert main(tmp_path) == 1
    assert "router left 1 nets with an antenna violation" in capsys.readouterr().err


def test_a_missing_antenna_report_fails(tmp_path, capsys):
    folders = make_run(tmp_path)
    folders.antennas.unlink()
    assert main(tmp_path) == 2
    assert "antennas.txt: cannot read" in capsys.readouterr().err


@pytest.mark.parametrize("corners", [CORNERS, CORNERS[::-1]])
def test_a_missing_corner_report_fails(tmp_path, capsys, corners):
    folders = make_run(tmp_path, corners=corners)
    folders.timing("ss_100C_1v60").unlink()
    assert main(tmp_path) == 2
    assert "timing_ss_100C_1v60.txt: cannot read" in capsys.readouterr().err


def test_a_corner_of_the_limits_that_was_never_timed_fails(tmp_path, capsys):
    make_run(tmp_path)
    (tmp_path / "limits.toml").write_text(limits_text(CORNERS + ("ff_n40C_1v95",)))
    assert main(tmp_path) == 2
    assert "timing_ff_n40C_1v95.txt: cannot read" in capsys.readouterr().err


@pytest.mark.parametrize("text, says", [
    ("", "no [[corner]]"),
    ("[[corner]]\nprocess = \"tt\"\n", "without a name"),
    (limits_text(CORNERS[:1] * 2), "twice"),
    ("[[corner]\nname = tt\n", "not TOML"),
])
def test_limits_without_corners_fail(tmp_path, text, says):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(result.ResultError, match=re.escape(says)):
        result.locked_corners(path)


def test_the_locked_corners_are_read_in_their_order():
    assert result.locked_corners(ROOT / "signoff" / "ebrix_sc7t.limits.toml") == list(CORNERS)


@pytest.mark.parametrize("line, says", [
    ("setup_slack_ns = 0.5 ns", "line 5 is no figure"),
    ("setup slack: 0.5", "line 5 is no figure"),
    ("setup_slack_ns = ", "line 5 is no figure"),
    ("setup_slack_ns = nan", "setup_slack_ns is no number"),
    ("setup_slack_ns = inf", "setup_slack_ns is no number"),
    ("setup_slack_ns = 1_0", "setup_slack_ns is no number"),
    ("setup_slack_ns = 0x10", "setup_slack_ns is no number"),
])
def test_a_garbled_timing_line_fails(tmp_path, capsys, line, says):
    folders = make_run(tmp_path)
    text = timing_text("tt_025C_1v80").replace("setup_slack_ns = 0.69422658", line)
    folders.timing("tt_025C_1v80").write_text(text)
    with pytest.raises(result.ResultError, match=re.escape(says)):
        result.corner_timing(folders, "tt_025C_1v80")
    assert main(tmp_path) == 2


@pytest.mark.parametrize("text, says", [
    (timing_text("tt_025C_1v80").replace("hold_slack_ns = 1.2092943\n", ""), "no hold_slack_ns"),
    (timing_text("tt_025C_1v80") + "hold_slack_ns = -1\n", "hold_slack_ns twice"),
    (timing_text("tt_025C_1v80") + "worst_slack_ns = -1\n", "line 8 is no figure"),
    (timing_text("tt_025C_1v80").replace("clock_skew_ns = 0.016061\n", ""), "no clock_skew_ns"),
    (timing_text("tt_025C_1v80", skew="-0.001"), "clock_skew_ns is negative"),
    (timing_text("tt_025C_1v80", skew="inf"), "clock_skew_ns is no number"),
    (timing_text("ss_100C_1v60"), "timed at ss_100C_1v60"),
    (timing_text("tt_025C_1v80").replace("library = ebrix_sc7t__tt", "library = ebrix_sc7t__ss"),
     "with the Liberty of ebrix_sc7t__ss_025C_1v80"),
    (timing_text("tt_025C_1v80", unannotated=1), "1 drivers have no extracted parasitics"),
    (timing_text("tt_025C_1v80", unconstrained=2), "2 endpoints have no required time"),
    (timing_text("tt_025C_1v80", unconstrained=-2), "unconstrained_endpoints is no count"),
    (b"\xff\xfe", "not text"),
])
def test_a_timing_report_that_cannot_be_trusted_fails(tmp_path, text, says):
    folders = make_run(tmp_path)
    path = folders.timing("tt_025C_1v80")
    path.write_bytes(text) if isinstance(text, bytes) else path.write_text(text)
    with pytest.raises(result.ResultError, match=re.escape(says)):
        result.corner_timing(folders, "tt_025C_1v80")
    assert main(tmp_path) == 2


@pytest.mark.parametrize("text, says", [
    ("antenna_violations = 0\n", "no antenna_gate_pins"),
    ("antenna_violations = none\nantenna_gate_pins = 0\n", "antenna_violations is no count"),
    ("Found 0 net violations.\n", "line 1 is no figure"),
])
def test_a_garbled_antenna_report_fails(tmp_path, text, says):
    folders = make_run(tmp_path)
    folders.antennas.write_text(text)
    with pytest.raises(result.ResultError, match=re.escape(says)):
        result.antennas(folders)
    assert main(tmp_path) == 2


def test_a_folder_in_place_of_a_report_fails(tmp_path):
    folders = make_run(tmp_path)
    folders.antennas.unlink()
    folders.antennas.mkdir()
    with pytest.raises(result.ResultError, match="cannot read"):
        result.antennas(folders)


def test_one_violation_fails(tmp_path, capsys):
    make_run(tmp_path, violations_listed=1, violations_counted=1)
    assert main(tmp_path) == 1
    assert "left 1 violations" in capsys.readouterr().err


def test_report_and_metric_that_disagree_are_unreadable(tmp_path):
    folders = make_run(tmp_path, violations_listed=0, violations_counted=1)
    with pytest.raises(result.ResultError, match="lists 0 violations"):
        result.route_violations(folders)
    assert main(tmp_path) == 2


def test_a_missing_router_report_fails(tmp_path):
    folders = make_run(tmp_path)
    (folders.reports / "5_route_drc.rpt").unlink()
    assert main(tmp_path) == 2


def test_a_garbled_router_report_fails(tmp_path):
    folders = make_run(tmp_path)
    (folders.reports / "5_route_drc.rpt").write_text("violations: none that we could read\n")
    with pytest.raises(result.ResultError, match="line 1"):
        result.route_violations(folders)


def test_a_metric_that_is_no_number_fails(tmp_path):
    folders = make_run(tmp_path)
    (folders.logs / "5_2_route.json").write_text(json.dumps({"detailedroute__route__drc_errors": "0"}))
    assert main(tmp_path) == 2


def test_a_missing_figure_fails(tmp_path):
    folders = make_run(tmp_path)
    (folders.logs / "6_report.json").write_text(json.dumps({"finish__design__die__area": 1.0}))
    with pytest.raises(result.ResultError, match="finish__design__core__area"):
        result.figures(folders)


def test_garbled_json_fails(tmp_path):
    folders = make_run(tmp_path)
    (folders.logs / "6_report.json").write_text("{ die area")
    assert main(tmp_path) == 2


def test_latchup_limit_is_read_from_the_kit():
    path = Path("/opt/pdk/sky130A/libs.tech/magic/sky130A.tech")
    assert result.latchup_limit(path) == 15.0


@pytest.mark.parametrize("text", [TECH.replace("15.0um (LU.3)", "14.0um (LU.3)"),
                                  TECH.replace("(LU.2)", "(LU.9)"), ""])
def test_latchup_limit_that_is_absent_or_unequal_fails(tmp_path, text):
    path = tmp_path / "sky130A.tech"
    path.write_text(text)
    with pytest.raises(result.ResultError):
        result.latchup_limit(path)


def test_tap_reach_in_one_row_is_the_far_end():
    rows = [result.Row(0.0, 18.4, 0.0, 2.38, "N")]
    # tap from 0 to 0.46: the far end lies 17.94 um away
    assert result.tap_reach(rows, [(0.0, 0.0)], 0.46) == pytest.approx(17.94)


def test_a_tap_just_inside_the_limit_passes_and_just_past_it_fails(tmp_path, capsys):
    # one row of 40 sites (18.4 um) and one tap: the far end lies 14.995 um, then 15.005 um, from it
    make_run(tmp_path, taps=((18.4 - 14.995 - 0.46, 0.0),))
    assert main(tmp_path) == 0
    assert "tap_reach_um = 14.995" in capsys.readouterr().out
    make_run(tmp_path / "past", taps=((18.4 - 15.005 - 0.46, 0.0),))
    assert main(tmp_path / "past") == 1
    assert "15.005 um from a tap" in capsys.readouterr().err


def test_a_tap_in_the_row_that_shares_the_well_counts_one_row_away():
    # row 0 N has its nwell on top, row 1 FS its nwell at the bottom: they share the nwell;
    # row 0's pwell has no neighbour, so only its own tap ties it
    rows = [result.Row(0.0, 27.6, 0.0, 2.38, "N"), result.Row(0.0, 27.6, 2.38, 2.38, "FS")]
    taps = [(13.8, 0.0)]
    reach = result.tap_reach(rows, taps, 0.46)
    # row 1's pwell faces no row, so it has no tap at all
    assert reach == math.inf
    taps = [(13.8, 0.0), (27.14, 2.38), (0.0, 2.38)]
    assert result.tap_reach(rows, taps, 0.46) == pytest.approx(13.8)


def test_a_row_without_taps_is_tied_from_its_neighbours_one_row_height_away():
    # row 1 (FS) shares its nwell with row 0 and its pwell with row 2 and has no tap of its own;
    # rows 0 and 2 have one tap each at x 0. Row 1's far end lies 9.2 - 0.46 = 8.74 um along
    # and one row height, 2.38 um, across from either: sqrt(8.74^2 + 2.38^2) = sqrt(82.052)
    rows = [result.Row(0.0, 9.2, 0.0, 2.38, "N"), result.Row(0.0, 9.2, 2.38, 2.38, "FS"),
            result.Row(0.0, 9.2, 4.76, 2.38, "N")]
    taps = [(0.0, 0.0), (0.0, 4.76)]
    assert result.tap_reach(rows, taps, 0.46) == pytest.approx(9.0583, abs=1e-4)
    assert result.tap_reach(rows[::-1], taps[::-1], 0.46) == pytest.approx(9.0583, abs=1e-4)


def test_the_neighbour_row_case_rejects_a_tap_reach_that_counts_the_neighbour_at_no_distance(tmp_path):
    bug = load("tap_reach_dy0", ROOT / "block" / "tests" / "cases" / "tap_reach_dy0.py")
    bug.write(ROOT / "block" / "result.py", tmp_path / "result_dy0.py")
    wrong = load("block_result_dy0", tmp_path / "result_dy0.py")
    rows = [wrong.Row(0.0, 9.2, 0.0, 2.38, "N"), wrong.Row(0.0, 9.2, 2.38, 2.38, "FS"),
            wrong.Row(0.0, 9.2, 4.76, 2.38, "N")]
    reach = wrong.tap_reach(rows, [(0.0, 0.0), (0.0, 4.76)], 0.46)
    assert reach == pytest.approx(8.74)
    assert reach != pytest.approx(9.0583, abs=1e-4)


def test_the_worst_row_is_found_in_both_orders():
    near = result.Row(0.0, 9.2, 0.0, 2.38, "N")
    far = result.Row(0.0, 18.4, 4.76, 2.38, "N")
    taps = [(0.0, 0.0), (0.0, 4.76)]
    one = result.tap_reach([near, far], taps, 0.46)
    other = result.tap_reach([far, near], list(reversed(taps)), 0.46)
    assert one == other == pytest.approx(17.94)


def test_the_nearest_tap_is_found_in_both_orders():
    rows = [result.Row(0.0, 20.0, 0.0, 2.38, "N")]
    taps = [(0.0, 0.0), (19.54, 0.0)]
    assert result.tap_reach(rows, taps, 0.46) == pytest.approx(result.tap_reach(rows, taps[::-1], 0.46))
    assert result.tap_reach(rows, taps, 0.46) == pytest.approx((19.54 - 0.46) / 2)


def test_a_tap_off_every_row_fails():
    rows = [result.Row(0.0, 9.2, 0.0, 2.38, "N")]
    with pytest.raises(result.ResultError, match="no row"):
        result.tap_reach(rows, [(0.0, 7.0)], 0.46)


def test_a_def_without_taps_fails(tmp_path):
    path = tmp_path / "6_final.def"
    path.write_text(def_text([(0.0, "N", 10)], []))
    with pytest.raises(result.ResultError, match="no ebrix_sc7t__tap_1"):
        result.read_def(path, 2.38)


def test_a_def_without_rows_fails(tmp_path):
    path = tmp_path / "6_final.def"
    path.write_text(def_text([], [(0.0, 0.0)]))
    with pytest.raises(result.ResultError, match="no ROW"):
        result.read_def(path, 2.38)


def test_a_lef_with_two_sizes_fails(tmp_path):
    path = tmp_path / "tap.lef"
    path.write_text(TAP_LEF + TAP_LEF)
    with pytest.raises(result.ResultError, match="2 SIZE"):
        result.lef_size(path)



def dropping(master):
    """The components and nets left when every instance of one master goes."""
    gone = [name for name, cell, _ in COMPONENTS if cell == master]
    components = tuple(c for c in COMPONENTS if c[1] != master)
    nets = tuple(n for n in NETS if not any(f"( {name} " in n for name in gone))
    return components, nets


@pytest.mark.parametrize("cell", [c for c in LIBRARY if c != "ebrix_sc7t__tap_1"])
def test_a_library_cell_missing_from_the_final_design_fails(tmp_path, capsys, cell):
    # the clean run holds one instance or more of each cell; here the count falls to none
    components, nets = dropping(cell)
    make_run(tmp_path, components=components, nets=nets)
    assert main(tmp_path) == 1
    captured = capsys.readouterr()
    assert f"cells_{cell} = 0\n" in captured.out
    assert f"block: the final design has no {cell}\n" in captured.err


def test_a_final_design_without_taps_is_unreadable(tmp_path, capsys):
    # the tap reach has nothing to measure from, so the run stops before the cell count
    make_run(tmp_path, taps=())
    assert main(tmp_path) == 2
    assert "no ebrix_sc7t__tap_1" in capsys.readouterr().err


def test_one_instance_of_each_cell_is_enough(tmp_path, capsys):
    components = tuple(c for c in COMPONENTS if c[0] not in ("input1", "fanout", r"q\[0\]$_DFF_P_"))
    nets = tuple(n for n in NETS if "input1" not in n and "q\\[0\\]" not in n)
    nets += (r"- clknet_1_0__leaf_clk ( sample\[0\]$_DFF_P_ CLK ) ( clkbuf_1_0__f_clk X ) + USE CLOCK",)
    make_run(tmp_path, components=components, nets=nets)
    assert main(tmp_path) == 0
    out = capsys.readouterr().out
    assert "cells_ebrix_sc7t__buf_2 = 2\n" in out and "cells_ebrix_sc7t__dff_ppc_1 = 1\n" in out


@pytest.mark.parametrize("first", [True, False])
def test_a_clock_cell_other_than_buf_2_fails_wherever_it_stands(tmp_path, capsys, first):
    # a dummy load of CTS on the leaf net, listed before or after the clock buffers
    load = ("clkload0", "ebrix_sc7t__inv_1", "TIMING")
    components = (load,) + COMPONENTS if first else COMPONENTS + (load,)
    nets = tuple(n.replace("( clkbuf_1_0__f_clk X )", "( clkload0 A ) ( clkbuf_1_0__f_clk X )") for n in NETS)
    make_run(tmp_path, components=components, nets=nets)
    assert main(tmp_path) == 1
    captured = capsys.readouterr()
    assert "cts_buffers = 3\n" in captured.out
    assert captured.err == ("block: CTS inserted clkload0 (ebrix_sc7t__inv_1) on the clock nets;"
                            " only ebrix_sc7t__buf_2 may serve\n")


def test_a_clock_net_without_an_inserted_cell_fails_and_one_passes(tmp_path, capsys):
    # the port drives the registers straight: none; then one clock buffer between them
    components = tuple(c for c in COMPONENTS if not c[0].startswith("clkbuf"))
    nets = NETS[3:] + (r"- clk ( PIN clk ) ( sample\[0\]$_DFF_P_ CLK ) ( q\[0\]$_DFF_P_ CLK ) + USE CLOCK",)
    make_run(tmp_path, components=components, nets=nets)
    assert main(tmp_path) == 1
    captured = capsys.readouterr()
    assert "cts_buffers = 0\n" in captured.out
    assert captured.err == "block: CTS inserted no cell on the clock nets\n"
    components += (("clkbuf_0_clk", "ebrix_sc7t__buf_2", "TIMING"),)
    nets = NETS[3:] + ("- clk ( PIN clk ) ( clkbuf_0_clk A ) + USE CLOCK",
                       r"- clknet_0_clk ( clkbuf_0_clk X ) ( sample\[0\]$_DFF_P_ CLK ) ( q\[0\]$_DFF_P_ CLK )"
                       " + USE CLOCK")
    make_run(tmp_path / "one", components=components, nets=nets)
    assert main(tmp_path / "one") == 0
    assert "cts_buffers = 1\n" in capsys.readouterr().out


def test_a_design_cell_on_the_clock_is_not_counted_as_inserted(tmp_path, capsys):
    # the design's own buffer in the clock's path stands on a clock net but CTS did not place it
    nets = tuple(n.replace("( clkbuf_0_clk A )", "( clkbuf_0_clk A ) ( fanout A )") for n in NETS)
    make_run(tmp_path, nets=nets)
    assert main(tmp_path) == 0
    assert "cts_buffers = 2\n" in capsys.readouterr().out


def test_a_final_design_without_a_clock_net_fails(tmp_path, capsys):
    nets = tuple(n.replace("USE CLOCK", "USE SIGNAL") for n in NETS)
    make_run(tmp_path, nets=nets)
    assert main(tmp_path) == 1
    assert capsys.readouterr().err == "block: the final design has no clock net\n"


def test_the_routed_points_of_a_clock_net_are_no_connections(tmp_path):
    path = tmp_path / "6_final.def"
    path.write_text(def_text([(0.0, "N", 40)], [(9.2, 0.0)]))
    design = result.read_design(path)
    assert design.clock_nets == {
        "clk": ["clkbuf_0_clk"], "clknet_0_clk": ["clkbuf_1_0__f_clk", "clkbuf_0_clk"],
        "clknet_1_0__leaf_clk": [r"sample\[0\]$_DFF_P_", r"q\[0\]$_DFF_P_", "clkbuf_1_0__f_clk"]}
    assert result.clock_tree(design) == {"clkbuf_0_clk": "ebrix_sc7t__buf_2",
                                         "clkbuf_1_0__f_clk": "ebrix_sc7t__buf_2"}


@pytest.mark.parametrize("damage, says", [
    (lambda text: text.replace("COMPONENTS 11 ;", "COMPONENTS 12 ;"), "COMPONENTS holds 11 statements where its header counts 12"),
    (lambda text: text.replace("NETS 5 ;", "NETS 4 ;"), "NETS holds 5 statements where its header counts 4"),
    (lambda text: text[:text.index("NETS 5 ;")] + "END DESIGN\n", "no NETS section"),
    (lambda text: text.replace("    - level ebrix_sc7t__tie_1 + PLACED ( 920 0 ) N ;", "    - level ;"),
     "a component without a name and a master"),
    (lambda text: text.replace("    - FILLER_0_1 ", "    - FILLER_0_0 "), "component FILLER_0_0 twice"),
    (lambda text: text.replace("( clkbuf_0_clk X )", "( clkbuf_9_clk X )"),
     "clock net clknet_0_clk reaches clkbuf_9_clk, which is no component"),
    (lambda text: text.replace("ebrix_sc7t__tie_1 + PLACED", "ebrix_sc7t__tie_2 + PLACED"),
     "the master of level, ebrix_sc7t__tie_2, is in no LEF of the library"),
])
def test_a_final_design_that_cannot_be_read_fails(tmp_path, capsys, damage, says):
    folders = make_run(tmp_path)
    path = folders.results / "6_final.def"
    path.write_text(damage(path.read_text()))
    assert main(tmp_path) == 2
    assert says in capsys.readouterr().err


@pytest.mark.parametrize("damage, says", [
    (lambda lef: lef.unlink(), "ebrix_sc7t__inv_1"),
    (lambda lef: lef.write_text("VERSION 5.7 ;\n"), "ebrix_sc7t__inv_1.lef: no MACRO"),
    (lambda lef: lef.write_text(lef.read_text().replace("MACRO ebrix_sc7t__inv_1", "MACRO ebrix_sc7t__tie_1")),
     "MACRO ebrix_sc7t__tie_1 twice"),
])
def test_a_library_that_cannot_be_read_fails(tmp_path, capsys, damage, says):
    make_run(tmp_path)
    damage(tmp_path / "lef" / "ebrix_sc7t__inv_1.lef")
    assert main(tmp_path) == 2
    assert says in capsys.readouterr().err


def test_an_empty_library_folder_fails(tmp_path):
    (tmp_path / "lef").mkdir()
    with pytest.raises(result.ResultError, match="no LEF file"):
        result.library_cells(tmp_path / "lef")
