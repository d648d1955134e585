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


def flop_model(root: Path, leak_states: int = 8) -> CellModel:
    from ebrix.char.sequential import Constraint, Flop, Sequential

    ports = (("D", "INPUT", "SIGNAL"), ("CLK", "INPUT", "SIGNAL"), ("Q", "OUTPUT", "SIGNAL"),
             ("VPWR", "INOUT", "POWER"), ("VGND", "INOUT", "GROUND"))
    cell = Cell("demo_dff", ports, (("Q", "IQ"),), 21.896, root / "demo_dff.spice", ("D", "CLK", "Q", "VPWR", "VGND"))
    slews = [s * 1e-9 for s in (0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64)]
    loads = [c * 1e-12 for c in (0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064)]
    grid = np.add.outer(np.arange(7), np.arange(7) * 10.0)
    seq = Sequential(Flop("CLK", "D", "Q"))
    seq.clock_to_q = {"rise": (grid + 300) * 1e-12, "fall": (grid + 250) * 1e-12}
    seq.slew = {"rise": (grid + 40) * 1e-12, "fall": (grid + 30) * 1e-12}
    seq.energy = {"rise": (grid + 5) * 1e-15, "fall": (grid + 6) * 1e-15}
    seq.clock_energy = {(edge, level): np.arange(7) * 1e-15 + (2e-15 if level else 1e-15)
                        for edge in ("rise", "fall") for level in (False, True)}
    seq.data_energy = {"rise": -np.arange(7) * 1e-16, "fall": np.arange(7) * 1e-16}
    seq.constraint_slews = [s * 1e-9 for s in (0.01, 0.5, 1.5)]
    three = np.add.outer(np.arange(3) * 10.0, np.arange(3))
    seq.constraints = [Constraint("setup", (three + 50) * 1e-12, (three + 60) * 1e-12),
                       Constraint("hold", (three - 20) * 1e-12, (three + 80) * 1e-12)]
    seq.pulse = {"high": np.array([170e-12, 840e-12, 2.5e-9]), "low": np.array([250e-12, 840e-12, 2.5e-9])}
    states = [{"CLK": c, "D": d, "Q": q} for c in (False, True) for d in (False, True) for q in (False, True)]
    model = CellModel(cell, TT, slews, loads, [], {"D": (5e-15, 5e-15), "CLK": (1.6e-15, 1.6e-15)},
                      [(state, 1e-11) for state in states[:leak_states]], largest_load=0.064e-12)
    model.sequential = seq
    return model


def test_a_flop_round_trips_through_liberty_parser(tmp_path):
    path = tmp_path / "demo.lib"
    path.write_text(liberty_text("demo", TT, [flop_model(tmp_path)]))
    (cell,) = read_library(path).get_groups("cell")
    (ff,) = cell.get_groups("ff")
    assert ff["clocked_on"] == "CLK" and ff["next_state"] == "D"
    pins = {label(p): p for p in cell.get_groups("pin")}
    assert pins["CLK"]["clock"] == "true"
    assert [str(p["when"]).strip("\"") for p in pins["CLK"].get_groups("internal_power")] == ["!D", "D"]
    (pulse,) = pins["CLK"].get_groups("timing")
    assert pulse["timing_type"] == "min_pulse_width"
    assert pulse.get_group("rise_constraint").get_array("values")[0].tolist() == pytest.approx([0.17, 0.84, 2.5])
    kinds = {str(t["timing_type"]): t for t in pins["D"].get_groups("timing")}
    kinds = {k.strip("\""): v for k, v in kinds.items()}
    assert sorted(kinds) == ["hold_rising", "setup_rising"]
    setup = kinds["setup_rising"].get_group("rise_constraint")
    assert setup.get_array("index_1")[0].tolist() == pytest.approx([0.01, 0.5, 1.5])
    assert setup.get_array("values")[1][2] == pytest.approx(0.062)
    assert kinds["hold_rising"].get_group("fall_constraint").get_array("values")[0][0] == pytest.approx(0.08)
    (edge,) = pins["Q"].get_groups("timing")
    assert edge["timing_type"] == "rising_edge" and edge["related_pin"] == "CLK"
    assert edge.get_group("cell_fall").get_array("values")[2][3] == pytest.approx(0.25 + 0.002 + 0.03)
    assert pins["Q"]["function"] == "IQ"
    assert len(cell.get_groups("leakage_power")) == 8


def test_a_flop_with_a_leakage_state_missing_is_refused(tmp_path):
    with pytest.raises(LibertyError, match="7 leakage states"):
        liberty_text("demo", TT, [flop_model(tmp_path, leak_states=7)])
