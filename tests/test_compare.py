from pathlib import Path

import numpy as np
import pytest

from ebrix.char.characterise import ArcTables, CellModel
from ebrix.char.compare import CHARACTERISED, like_rows, main, rows
from ebrix.char.liberty import LibertyError, liberty_text
from ebrix.char.views import Cell, Corner

TT = Corner("tt_025C_1v80", "tt", 1.8, 25)
PORTS = (("A", "INPUT", "SIGNAL"), ("Y", "OUTPUT", "SIGNAL"), ("VPWR", "INOUT", "POWER"), ("VGND", "INOUT", "GROUND"))


def inverter_liberty(root: Path, name: str, scale: float, loads=(0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064)) -> Path:
    """A one-inverter Liberty whose every table, capacitance and leakage is `scale` times one set of values."""
    for view, text in (("gds", b"drawn"), ("spice", b".subckt\n.ends\n")):
        (root / "lib" / view).mkdir(parents=True, exist_ok=True)
        (root / "lib" / view / f"{name}.{view}").write_bytes(text)
    grid = (np.add.outer(np.arange(7), np.arange(7) * 10.0) + 1) * scale
    tables = ArcTables("A", "Y", "negative_unate", None, delay={"rise": grid * 1e-12, "fall": grid * 2e-12},
                       slew={"rise": grid * 3e-12, "fall": grid * 4e-12},
                       energy={"rise": grid * 5e-15, "fall": grid * 6e-15})
    cell = Cell(name, PORTS, (("Y", "!A"),), 1.0, root / f"{name}.spice", ("A", "Y", "VPWR", "VGND"))
    model = CellModel(cell, TT, [s * 1e-9 for s in (0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64)],
                      [c * 1e-12 for c in loads], [tables],
                      {"A": (2.0e-15 * scale, 2.1e-15 * scale)}, [({"A": False}, 1e-13 * scale), ({"A": True}, 3e-13 * scale)],
                      largest_load=loads[-1] * 1e-12)
    path = root / f"{name}.lib"
    path.write_text(liberty_text(name, TT, [model]))
    return path


def test_rows_give_both_libraries_in_one_unit(tmp_path):
    ours = inverter_liberty(tmp_path, "ebrix_sc7t__inv_1", 1.0)
    kit = inverter_liberty(tmp_path, "sky130_fd_sc_hd__inv_1", 2.0)
    lines = rows(ours, kit, "tt_025C_1v80")
    assert len(lines) == 12
    assert all(line.endswith("| 0.500 |") for line in lines), lines
    assert lines[0] == "| tt_025C_1v80 | 0.04 | 0.004 | delay, output rising (ps) | 23 | 46 | 0.500 |"
    assert lines[-2:] == ["| tt_025C_1v80 | | | input capacitance, rising (fF) | 2 | 4 | 0.500 |",
                          "| tt_025C_1v80 | | | input capacitance, falling (fF) | 2.1 | 4.2 | 0.500 |"]


def test_a_kit_library_without_the_cell_fails(tmp_path):
    ours = inverter_liberty(tmp_path, "ebrix_sc7t__inv_1", 1.0)
    with pytest.raises(LibertyError, match="has no cell sky130_fd_sc_hd__inv_1"):
        rows(ours, ours, "tt_025C_1v80")


def tie_liberty(root: Path, name: str, leakage: float) -> Path:
    """A one-tie Liberty: outputs HI and LO, no arcs, the given leakage (W)."""
    root.mkdir(parents=True, exist_ok=True)
    ports = (("HI", "OUTPUT", "SIGNAL"), ("LO", "OUTPUT", "SIGNAL"), ("VPWR", "INOUT", "POWER"), ("VGND", "INOUT", "GROUND"))
    cell = Cell(name, ports, (("HI", "1"), ("LO", "0")), 1.0, root / f"{name}.spice", ("HI", "LO", "VPWR", "VGND"))
    path = root / f"{name}.lib"
    path.write_text(liberty_text(name, TT, [CellModel(cell, TT, leakage=[({}, leakage)])]))
    return path


@pytest.mark.parametrize("scales, ratios", [((1.0, 2.0, 4.0), ("0.500", "0.250")), ((4.0, 2.0, 1.0), ("2.000", "4.000"))])
def test_like_rows_give_both_ratios(tmp_path, scales, ratios):
    ours = inverter_liberty(tmp_path / "ours", "ebrix_sc7t__inv_1", scales[0])
    characterised = inverter_liberty(tmp_path / "characterised", "sky130_fd_sc_hd__inv_1", scales[1])
    kit = inverter_liberty(tmp_path / "kit", "sky130_fd_sc_hd__inv_1", scales[2])
    lines = like_rows(ours, characterised, kit, "tt_025C_1v80")
    assert len(lines) == 13
    for line in lines:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        assert cells[6] == ratios[0] and cells[8] == ratios[1], line
    first = lines[0].strip("|").split("|")
    assert [float(first[k]) for k in (4, 5, 7)] == [23 * s for s in scales]
    # the mean of the two states, 0.1 and 0.3 pW at scale 1
    assert lines[-1].startswith("| tt_025C_1v80 | | | leakage (pW) | ")
    assert float(lines[-1].split("|")[5]) == pytest.approx(0.2 * scales[0])


def test_like_rows_of_a_tie_give_leakage_only(tmp_path):
    ours = tie_liberty(tmp_path / "ours", "ebrix_sc7t__tie_1", 0.0)
    characterised = tie_liberty(tmp_path / "characterised", "sky130_fd_sc_hd__conb_1", 0.0)
    kit = tie_liberty(tmp_path / "kit", "sky130_fd_sc_hd__conb_1", 2e-12)
    assert like_rows(ours, characterised, kit, "tt_025C_1v80", "tie_1") == \
        ["| tt_025C_1v80 | | | leakage (pW) | 0 | 0 | no ratio | 2 | 0.000 |"]
    small = tie_liberty(tmp_path / "small", "ebrix_sc7t__tie_1", 1.7e-15)
    assert like_rows(small, kit, kit, "tt_025C_1v80", "tie_1") == \
        ["| tt_025C_1v80 | | | leakage (pW) | 0.0017 | 2 | 0.00085 | 2 | 0.00085 |"]
    inverter = inverter_liberty(tmp_path / "inverter", "sky130_fd_sc_hd__conb_1", 1.0)
    with pytest.raises(LibertyError, match="differ in their timed outputs"):
        like_rows(ours, inverter, kit, "tt_025C_1v80", "tie_1")


def test_like_rows_need_the_cell_in_each_library(tmp_path):
    ours = inverter_liberty(tmp_path / "ours", "ebrix_sc7t__inv_1", 1.0)
    kit = inverter_liberty(tmp_path / "kit", "sky130_fd_sc_hd__inv_1", 2.0)
    with pytest.raises(LibertyError, match="has no cell sky130_fd_sc_hd__inv_1"):
        like_rows(ours, ours, kit, "tt_025C_1v80")
    with pytest.raises(LibertyError, match="has no cell sky130_fd_sc_hd__inv_1"):
        like_rows(ours, kit, ours, "tt_025C_1v80")
    with pytest.raises(LibertyError, match="has no cell ebrix_sc7t__inv_1"):
        like_rows(kit, kit, kit, "tt_025C_1v80")


def test_like_rows_need_our_points_on_the_characterised_grid(tmp_path):
    ours = inverter_liberty(tmp_path / "ours", "ebrix_sc7t__inv_1", 1.0)
    on_grid = inverter_liberty(tmp_path / "on", "sky130_fd_sc_hd__inv_1", 1.0)
    off_grid = inverter_liberty(tmp_path / "off", "sky130_fd_sc_hd__inv_1", 1.0,
                                loads=(0.001, 0.002, 0.0041, 0.008, 0.016, 0.032, 0.064))
    with pytest.raises(LibertyError, match="no table point at 0.04 ns and 0.004 pF"):
        like_rows(ours, off_grid, on_grid, "tt_025C_1v80")
    # the kit's Liberty may lie off our grid: its figure is interpolated and marked
    lines = like_rows(ours, on_grid, off_grid, "tt_025C_1v80")
    assert "(i)" in lines[0] and "(i)" not in lines[-1]


def test_like_rows_need_one_set_of_units(tmp_path):
    ours = inverter_liberty(tmp_path / "ours", "ebrix_sc7t__inv_1", 1.0)
    characterised = inverter_liberty(tmp_path / "characterised", "sky130_fd_sc_hd__inv_1", 1.0)
    kit = inverter_liberty(tmp_path / "kit", "sky130_fd_sc_hd__inv_1", 1.0)
    kit.write_text(kit.read_text().replace('time_unit : "1ns"', 'time_unit : "1ps"'))
    with pytest.raises(LibertyError, match="differ in their units"):
        like_rows(ours, characterised, kit, "tt_025C_1v80")
    kit.write_text(kit.read_text().replace('time_unit : "1ps";', ""))
    with pytest.raises(LibertyError, match="states no time_unit"):
        like_rows(ours, characterised, kit, "tt_025C_1v80")


def test_compare_without_the_characterised_library_fails(tmp_path, monkeypatch, capsys):
    ours = inverter_liberty(tmp_path / "lib" / "lib", "ebrix_sc7t__inv_1", 1.0)
    ours.rename(ours.with_name("ebrix_sc7t__tt_025C_1v80.lib"))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    assert main(["--root", str(tmp_path), "--characterised", str(tmp_path / "kit"), "tt_025C_1v80"]) == 2
    assert f"{CHARACTERISED}__tt_025C_1v80.lib" in capsys.readouterr().err
