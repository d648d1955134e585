from pathlib import Path

import numpy as np
import pytest

from ebrix.char.__main__ import characterised
from ebrix.char.characterise import ArcTables, CellModel
from ebrix.char.liberty import FIRST_LINE, LibertyError, liberty_text, read_library, specify_findings
from ebrix.char.views import Cell, Corner, lef_area

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ["tt_025C_1v80", "ss_100C_1v60"]
CELLS = [g.NAME for g in characterised()]
TT = Corner("tt_025C_1v80", "tt", 1.8, 25)


def label(group) -> str:
    return getattr(group.args[0], "value", group.args[0])


def demo_models(root: Path) -> list[CellModel]:
    ports = (("A", "INPUT", "SIGNAL"), ("Y", "OUTPUT", "SIGNAL"), ("VPWR", "INOUT", "POWER"), ("VGND", "INOUT", "GROUND"))
    inverter = Cell("demo_inv", ports, (("Y", "!A"),), 3.2844, root / "demo_inv.spice", ("A", "Y", "VPWR", "VGND"))
    tap = Cell("demo_tap", ports[2:], (), 1.0948, root / "demo_tap.spice", ("VPWR", "VGND"))
    slews = [s * 1e-9 for s in (0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64)]
    loads = [c * 1e-12 for c in (0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064)]
    grid = np.add.outer(np.arange(7), np.arange(7) * 10.0)
    tables = ArcTables("A", "Y", "negative_unate", None,
                       delay={"rise": (grid + 1) * 1e-12, "fall": (grid + 2) * 1e-12},
                       slew={"rise": (grid + 3) * 1e-12, "fall": (grid + 4) * 1e-12},
                       energy={"rise": (grid + 5) * 1e-15, "fall": -(grid + 6) * 1e-15})
    models = [
        CellModel(inverter, TT, slews, loads, [tables], {"A": (2.0e-15, 2.1e-15)},
                  [({"A": False}, 1e-13), ({"A": True}, 3e-12)], largest_load=0.064e-12),
        CellModel(tap, TT, leakage=[({}, 0.0)]),
    ]
    return models


def test_round_trip_through_liberty_parser(tmp_path):
    models = demo_models(tmp_path)
    path = tmp_path / "demo.lib"
    path.write_text(liberty_text("demo", TT, models))
    assert path.read_text().splitlines()[0] == FIRST_LINE
    assert "make liberty" in FIRST_LINE
    library = read_library(path)
    assert library.args == ["demo__tt_025C_1v80"]
    assert library["slew_lower_threshold_pct_rise"] == 20 and library["slew_upper_threshold_pct_fall"] == 80
    assert library["input_threshold_pct_rise"] == 50 and library["output_threshold_pct_fall"] == 50
    cells = {label(c): c for c in library.get_groups("cell")}
    assert list(cells) == ["demo_inv", "demo_tap"]
    inverter = cells["demo_inv"]
    assert inverter["area"] == pytest.approx(3.2844)
    assert inverter["cell_leakage_power"] == pytest.approx((0.1e-3 + 3e-3) / 2)
    leakage = {group["when"]: group["value"] for group in inverter.get_groups("leakage_power")}
    assert leakage == {"!A": pytest.approx(1e-4), "A": pytest.approx(3e-3)}
    pins = {label(p): p for p in inverter.get_groups("pin")}
    assert pins["A"]["capacitance"] == pytest.approx(0.00205)
    assert pins["A"]["rise_capacitance"] == pytest.approx(0.002)
    assert pins["A"]["fall_capacitance"] == pytest.approx(0.0021)
    assert pins["Y"]["function"] == "!A"
    assert pins["Y"]["max_capacitance"] == pytest.approx(0.064)
    timing = pins["Y"].get_groups("timing")[0]
    assert timing["timing_sense"] == "negative_unate"
    assert timing["related_pin"] == "A"
    rise = timing.get_group("cell_rise")
    assert rise.get_array("index_1")[0].tolist() == pytest.approx([0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64])
    assert rise.get_array("index_2")[0].tolist() == pytest.approx([0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064])
    grid = np.add.outer(np.arange(7), np.arange(7) * 10.0)
    assert timing.get_group("cell_rise").get_array("values") == pytest.approx((grid + 1) * 1e-3)
    assert timing.get_group("cell_fall").get_array("values") == pytest.approx((grid + 2) * 1e-3)
    assert timing.get_group("rise_transition").get_array("values") == pytest.approx((grid + 3) * 1e-3)
    assert timing.get_group("fall_transition").get_array("values") == pytest.approx((grid + 4) * 1e-3)
    power = pins["Y"].get_groups("internal_power")[0]
    assert power.get_group("rise_power").get_array("values") == pytest.approx((grid + 5) * 1e-3)
    assert power.get_group("fall_power").get_array("values") == pytest.approx(-(grid + 6) * 1e-3)
    assert cells["demo_tap"]["cell_leakage_power"] == 0
    assert [label(p) for p in cells["demo_tap"].get_groups("pg_pin")] == ["VPWR", "VGND"]


@pytest.mark.parametrize("damage", ["truncate", "brace", "garbage"])
def test_garbled_or_truncated_liberty_fails_to_read(tmp_path, damage):
    path = tmp_path / "demo.lib"
    text = liberty_text("demo", TT, demo_models(tmp_path))
    if damage == "truncate":
        text = text[: len(text) // 2]
    elif damage == "brace":
        text = text.replace("{", "", 3)
    else:
        text = text.replace("values (", "values (;", 1)
    path.write_text(text)
    with pytest.raises(LibertyError, match="no readable Liberty"):
        read_library(path)


def test_missing_liberty_fails_to_read(tmp_path):
    with pytest.raises(LibertyError, match="cannot read"):
        read_library(tmp_path / "none.lib")


@pytest.mark.parametrize("corner", CORNERS)
def test_committed_liberty_reads_back(corner):
    path = ROOT / f"lib/lib/ebrix_sc7t__{corner}.lib"
    assert path.read_text().splitlines()[0] == FIRST_LINE
    library = read_library(path)
    cells = {label(c): c for c in library.get_groups("cell")}
    assert sorted(cells) == sorted(CELLS)
    for name, cell in cells.items():
        assert cell["area"] == pytest.approx(lef_area(ROOT / f"lib/lef/{name}.lef", name))
    pin = next(p for p in cells["ebrix_sc7t__inv_1"].get_groups("pin") if p.args[0] == "Y")
    for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        assert pin.get_groups("timing")[0].get_group(kind).get_array("values").shape == (7, 7)


def specify_text(rise: str, fall: str, arc: str = "(A => Y)") -> str:
    return f"module m (A, Y);\n  specify\n    {arc} = ({rise}, {fall});\n  endspecify\nendmodule\n"


@pytest.mark.parametrize("cell", CELLS)
def test_verilog_delays_are_the_tt_table_centre(cell):
    library = read_library(ROOT / "lib/lib/ebrix_sc7t__tt_025C_1v80.lib")
    assert specify_findings(ROOT / f"lib/verilog/{cell}.v", library, cell) == []


@pytest.mark.parametrize("rise,fall,found", [
    ("0.162", "0.095", False),
    ("0.163", "0.095", True),
    ("0.162", "0.094", True),
    ("0.095", "0.162", True),
])
def test_specify_delay_against_the_table(tmp_path, rise, fall, found):
    library = read_library(ROOT / "lib/lib/ebrix_sc7t__tt_025C_1v80.lib")
    model = tmp_path / "m.v"
    model.write_text(specify_text(rise, fall))
    assert bool(specify_findings(model, library, "ebrix_sc7t__inv_1")) is found


def test_specify_missing_extra_or_garbled(tmp_path):
    library = read_library(ROOT / "lib/lib/ebrix_sc7t__tt_025C_1v80.lib")
    model = tmp_path / "m.v"
    model.write_text("module m (A, Y);\nendmodule\n")
    assert specify_findings(model, library, "ebrix_sc7t__inv_1") == ["ebrix_sc7t__inv_1: no specify delay for A => Y"]
    model.write_text(specify_text("0.162", "0.095", "(B => Y)"))
    assert len(specify_findings(model, library, "ebrix_sc7t__inv_1")) == 2
    model.write_text(specify_text("0.1x", "0.095"))
    with pytest.raises(LibertyError, match="cannot read the specify line"):
        specify_findings(model, library, "ebrix_sc7t__inv_1")
    with pytest.raises(LibertyError, match="cannot read"):
        specify_findings(tmp_path / "none.v", library, "ebrix_sc7t__inv_1")
