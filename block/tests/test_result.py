import importlib.util
import json
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
spec = importlib.util.spec_from_file_location("block_result", ROOT / "block" / "result.py")
result = importlib.util.module_from_spec(spec)
spec.loader.exec_module(result)

VIOLATION = """violation type: Short
	srcs: net_a net_b
	bbox = ( 10.1, 12.2 ) - ( 10.3, 12.4 ) on Layer met1
"""

TECH = """ cifmaxwidth ptap_missing 0 bend_illegal \\
	"N-diff distance to P-tap must be < 15.0um (LU.2)"
 cifmaxwidth dptap_missing 0 bend_illegal \\
	"N-diff distance to P-tap in deep nwell.must be < 15.0um (LU.2.1)"
 cifmaxwidth ntap_missing 0 bend_illegal \\
	"P-diff distance to N-tap must be < 15.0um (LU.3)"
"""

TAP_LEF = """MACRO ebrix_sc7t__tap_1
  CLASS CORE WELLTAP ;
  SIZE 0.460 BY 2.380 ;
END ebrix_sc7t__tap_1
"""


def def_text(rows, taps):
    """A DEF of rows (y, orient, sites from x 0) and taps (x, y), in um."""
    lines = ["VERSION 5.8 ;", "DESIGN sampler ;", "UNITS DISTANCE MICRONS 1000 ;"]
    for n, (y, orient, sites) in enumerate(rows):
        lines.append(f"ROW ROW_{n} ebrix_sc7t_site 0 {round(y * 1000)} {orient} DO {sites} BY 1 STEP 460 0 ;")
    lines.append(f"COMPONENTS {len(taps) + 1} ;")
    lines.append("    - _02_ ebrix_sc7t__inv_1 + PLACED ( 920 0 ) N ;")
    for n, (x, y) in enumerate(taps):
        lines.append(f"    - TAP_{n} ebrix_sc7t__tap_1 + SOURCE DIST + FIXED ( {round(x * 1000)} {round(y * 1000)} ) N ;")
    lines.append("END COMPONENTS")
    lines.append("END DESIGN")
    return "\n".join(lines) + "\n"


def make_run(tmp_path, violations_listed=0, violations_counted=0, rows=((0.0, "N", 40),), taps=((9.2, 0.0),)):
    folders = result.Folders.of(tmp_path / "work", "sampler")
    for folder in (folders.logs, folders.reports, folders.results):
        folder.mkdir(parents=True)
    (folders.reports / "5_route_drc.rpt").write_text(VIOLATION * violations_listed)
    (folders.logs / "5_2_route.json").write_text(json.dumps({
        "detailedroute__route__drc_errors": violations_counted, "detailedroute__route__wirelength": 479,
        "detailedroute__antenna__violating__nets": 0}))
    (folders.logs / "6_report.json").write_text(json.dumps({
        "finish__design__die__area": 1401.34, "finish__design__core__area": 788.256,
        "finish__design__instance__utilization": 0.293, "finish__design__instance__count": 75,
        "finish__timing__setup__ws": 0.7, "finish__timing__hold__ws": 1.2}))
    (folders.results / "6_final.def").write_text(def_text(rows, taps))
    (tmp_path / "sky130A.tech").write_text(TECH)
    (tmp_path / "tap.lef").write_text(TAP_LEF)
    return folders


def main(tmp_path):
    return result.main([str(tmp_path / "work"), "sampler", "--tech", str(tmp_path / "sky130A.tech"),
                        "--tap-lef", str(tmp_path / "tap.lef")])


def test_a_clean_run_passes_and_prints_its_figures(tmp_path, capsys):
    make_run(tmp_path)
    assert main(tmp_path) == 0
    out = capsys.readouterr().out
    assert "router_violations = 0" in out and "wire_length_um = 479" in out and "die_area_um2 = 1401.34" in out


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
