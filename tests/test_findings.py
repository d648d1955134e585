from __future__ import annotations

import json

from ebrix.cli import report
from ebrix.findings import Finding, sort_key, um

PIN = Finding("grid", "ebrix_sc7t__inv_1", "pin-off-track", "bar off its track", pin="A", at=(0.6925, 1.0375))
CELL = Finding("grid", "sky130_fd_sc_hd__tap_1", "no-boundary", "no outline on 236/0")


def test_line_with_pin_and_place():
    assert PIN.line() == "grid ebrix_sc7t__inv_1/A pin-off-track: bar off its track at 0.6925,1.0375 um"


def test_line_without_pin_or_place():
    assert CELL.line() == "grid sky130_fd_sc_hd__tap_1 no-boundary: no outline on 236/0"


def test_lengths_print_three_decimals_or_four_at_a_half_step():
    assert [um(v) for v in (0.69, 0.6925, 1.0, -0.005, -0.0, 12.34)] == \
        ["0.690", "0.6925", "1.000", "-0.005", "0.000", "12.340"]


def test_json_record_holds_every_field():
    record = json.loads(PIN.json())
    assert record == {"check": "grid", "cell": "ebrix_sc7t__inv_1", "pin": "A", "rule": "pin-off-track",
                      "message": "bar off its track", "x_um": 0.6925, "y_um": 1.0375}
    record = json.loads(CELL.json())
    assert record["pin"] is None and record["x_um"] is None and record["y_um"] is None


def test_report_exit_codes_and_order(capsys):
    assert report([], as_json=False) == 0
    assert capsys.readouterr().out == ""
    assert report([PIN, CELL], as_json=False) == 1
    first = capsys.readouterr().out.splitlines()
    assert report([CELL, PIN], as_json=False) == 1
    assert capsys.readouterr().out.splitlines() == first == [PIN.line(), CELL.line()]


def test_report_json_one_record_a_line(capsys):
    assert report([CELL, PIN], as_json=True) == 1
    lines = capsys.readouterr().out.splitlines()
    assert [json.loads(line)["cell"] for line in lines] == ["ebrix_sc7t__inv_1", "sky130_fd_sc_hd__tap_1"]


def test_sort_puts_a_finding_without_place_first():
    placed = Finding("grid", "c", "offgrid", "m", at=(0.0, 0.0))
    bare = Finding("grid", "c", "offgrid", "m")
    assert sorted([placed, bare], key=sort_key) == sorted([bare, placed], key=sort_key) == [bare, placed]
