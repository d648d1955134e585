import re
from pathlib import Path

import numpy as np
import pytest

from ebrix.char.characterise import ArcTables, CellModel
from ebrix.char.compare import CHARACTERISED, KIT_LIBERTY, flop_pins, flop_rows, like_rows, main, rows, the_cell
from ebrix.char.liberty import LibertyError, liberty_text
from ebrix.char.sequential import Flop
from ebrix.char.views import Cell, Corner
from fixtures.flop_liberty import flop_liberty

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


OURS_FLOP, KIT_FLOP = "ebrix_sc7t__dff_ppc_1", "sky130_fd_sc_hd__dfxtp_1"


def cells(line: str) -> list[str]:
    return [cell.strip() for cell in line.strip("|").split("|")]


def by_figure(lines: list[str]) -> dict[tuple[str, str], list[str]]:
    return {(row[1], row[2]): row[3:] for row in map(cells, lines)}


@pytest.mark.parametrize("scales, ratios", [((1.0, 2.0, 4.0), ("0.500", "0.250")), ((4.0, 2.0, 1.0), ("2.000", "4.000"))])
def test_flop_rows_give_both_ratios(tmp_path, scales, ratios):
    ours = flop_liberty(tmp_path / "ours.lib", OURS_FLOP, scales[0])
    characterised = flop_liberty(tmp_path / "characterised.lib", KIT_FLOP, scales[1])
    kit = flop_liberty(tmp_path / "kit.lib", KIT_FLOP, scales[2])
    lines = flop_rows(ours, kit, "tt_025C_1v80", characterised_path=characterised)
    assert len(lines) == 32
    for line in lines:
        row = cells(line)
        assert row[0] == "tt_025C_1v80" and row[5] == ratios[0] and row[7] == ratios[1], line
    first = cells(lines[0])
    assert first[1:3] == ["", "area (um2)"]
    assert [float(first[k]) for k in (3, 4, 6)] == [20 * s for s in scales]
    # without the characterised library: ours, the kit's Liberty and their ratio
    for line in flop_rows(ours, kit, "tt_025C_1v80"):
        assert cells(line)[5] == ratios[1], line


def test_flop_rows_read_each_figure_where_it_is_defined(tmp_path):
    ours = flop_liberty(tmp_path / "ours.lib", OURS_FLOP)
    kit = flop_liberty(tmp_path / "kit.lib", KIT_FLOP, 2.0)
    rows_found = by_figure(flop_rows(ours, kit, "tt_025C_1v80", characterised_path=kit))
    expected = {
        ("", "CLK capacitance, falling (fF)"): 1.7,
        ("", "D capacitance, rising (fF)"): 5,
        ("CLK 0.04 ns, 0.004 pF", "clock-to-Q, Q rising (ps)"): 322,
        ("CLK 0.16 ns, 0.016 pF", "clock-to-Q, Q falling (ps)"): 294,
        ("CLK 0.04 ns, 0.004 pF", "Q slew, rising (ps)"): 62,
        # the setup table's centre and corner; hold falls below zero
        ("CLK 0.5 ns, D 0.5 ns", "setup, D rising (ps)"): 61,
        ("CLK 0.01 ns, D 0.01 ns", "setup, D falling (ps)"): 60,
        ("CLK 0.5 ns, D 0.5 ns", "hold, D rising (ps)"): -9,
        ("CLK 0.01 ns, D 0.01 ns", "hold, D falling (ps)"): 80,
        # setup at both slews 0.01 ns plus clock-to-Q at CLK slew 0.01 ns: 50 + 320 and 60 + 270
        ("CLK and D 0.01 ns, 0.004 pF", "setup plus clock-to-Q, Q rising (ps)"): 370,
        ("CLK and D 0.01 ns, 0.004 pF", "setup plus clock-to-Q, Q falling (ps)"): 330,
        ("CLK and D 0.01 ns, 0.016 pF", "setup plus clock-to-Q, Q rising (ps)"): 390,
        ("CLK 0.01 ns", "min pulse width, high (ps)"): 170,
        ("CLK 0.01 ns", "min pulse width, low (ps)"): 250,
        ("CLK 0.04 ns", "CLK energy, D held at 0, rise plus fall (fJ)"): 6,
        ("CLK 0.04 ns", "CLK energy, D held at 1, rise plus fall (fJ)"): 8,
        # Q's 27 and 28 fJ, then CLK's rise with D at 1 and at 0, 4 and 3 fJ
        ("CLK 0.04 ns, 0.004 pF", "D toggling: Q rise plus fall, each with its CLK rise (fJ)"): 62,
        ("D 0.04 ns", "D energy, rise plus fall (fJ)"): 0.4,
        ("", "leakage, mean of the states (pW)"): 10,
    }
    for key, value in expected.items():
        row = rows_found[key]
        assert float(row[0]) == pytest.approx(value), key
        assert float(row[1]) == pytest.approx(2 * value) and row[2] == "0.500", key


def clock_power_without_when(text: str) -> str:
    """The CLK pin's two internal power groups as one without a when, holding the D-high values."""
    start = text.index('pin ("CLK")')
    head, tail = text[:start], text[start:]
    first = tail.index("internal_power ()")
    second = tail.index("internal_power ()", first + 1)
    tail = tail[:first] + tail[second:]
    assert tail.count('when : "D";') == 1
    return head + tail.replace('when : "D";', "", 1)


def test_flop_rows_take_the_kits_one_clock_power_without_a_when(tmp_path):
    ours = flop_liberty(tmp_path / "ours.lib", OURS_FLOP)
    kit = flop_liberty(tmp_path / "kit.lib", KIT_FLOP)
    kit.write_text(clock_power_without_when(kit.read_text()))
    characterised = flop_liberty(tmp_path / "characterised.lib", KIT_FLOP)
    found = by_figure(flop_rows(ours, kit, "tt_025C_1v80", characterised_path=characterised))
    held_low = found[("CLK 0.04 ns", "CLK energy, D held at 0, rise plus fall (fJ)")]
    assert held_low[:3] == ["6", "6", "1.000"] and held_low[3:] == ["8 (no when)", "0.750"]
    toggle = found[("CLK 0.04 ns, 0.004 pF", "D toggling: Q rise plus fall, each with its CLK rise (fJ)")]
    assert toggle[3] == "63 (no when)"
    assert found[("", "area (um2)")][3] == "20"


def test_flop_rows_refuse_a_clock_power_without_the_data_state(tmp_path):
    ours = flop_liberty(tmp_path / "ours.lib", OURS_FLOP)
    kit = flop_liberty(tmp_path / "kit.lib", KIT_FLOP)
    kit.write_text(kit.read_text().replace('when : "!D";', 'when : "!Q";', 1))
    with pytest.raises(LibertyError, match="neither one group when !D"):
        flop_rows(ours, kit, "tt_025C_1v80")


def test_flop_rows_need_a_flop_in_each_library(tmp_path):
    ours = flop_liberty(tmp_path / "ours.lib", OURS_FLOP)
    kit = flop_liberty(tmp_path / "kit.lib", KIT_FLOP)
    inverter = inverter_liberty(tmp_path / "inverter", KIT_FLOP, 1.0)
    with pytest.raises(LibertyError, match=f"the cell {KIT_FLOP} has no ff group"):
        flop_rows(ours, kit, "tt_025C_1v80", characterised_path=inverter)
    with pytest.raises(LibertyError, match=f"the cell {KIT_FLOP} has no ff group"):
        flop_rows(ours, inverter, "tt_025C_1v80", characterised_path=kit)
    with pytest.raises(LibertyError, match=f"has no cell {KIT_FLOP}"):
        flop_rows(ours, ours, "tt_025C_1v80")
    with pytest.raises(LibertyError, match=f"has no cell {OURS_FLOP}"):
        flop_rows(kit, kit, "tt_025C_1v80")


def test_flop_rows_need_our_points_on_the_characterised_grid(tmp_path):
    ours = flop_liberty(tmp_path / "ours.lib", OURS_FLOP)
    off_grid = flop_liberty(tmp_path / "off.lib", KIT_FLOP, loads=(0.001, 0.002, 0.0041, 0.008, 0.016, 0.032, 0.064))
    on_grid = flop_liberty(tmp_path / "on.lib", KIT_FLOP)
    with pytest.raises(LibertyError, match="no table point at CLK 0.04 ns, 0.004 pF"):
        flop_rows(ours, on_grid, "tt_025C_1v80", characterised_path=off_grid)
    # the kit's Liberty may lie off our grid: its figure is interpolated and marked
    found = by_figure(flop_rows(ours, off_grid, "tt_025C_1v80", characterised_path=on_grid))
    assert found[("CLK 0.04 ns, 0.004 pF", "clock-to-Q, Q rising (ps)")][3].endswith(" (i)")
    assert "(i)" not in found[("CLK 0.5 ns, D 0.5 ns", "setup, D rising (ps)")][3]


@pytest.mark.parametrize("old, new, match", [
    ('clocked_on : "CLK";', 'clocked_on : "!CLK";', "clocked_on is '!CLK', not an input pin"),
    ('next_state : "D";', 'next_state : "D&CLK";', "next_state is 'D&CLK', not an input pin"),
    ('next_state : "D";', 'next_state : "D";\n        clear : "D";', "has a clear"),
    ('function : "IQ";', 'function : "IQN";', "the characteriser takes one, the state IQ"),
])
def test_flop_pins_refuse_what_the_characteriser_does_not_take(tmp_path, old, new, match):
    path = flop_liberty(tmp_path / "kit.lib", KIT_FLOP)
    text = path.read_text()
    assert text.count(old) == 1
    path.write_text(text.replace(old, new))
    with pytest.raises(LibertyError, match=re.escape(match)):
        flop_pins(the_cell(path, KIT_FLOP, cut=True))


def test_flop_pins_of_a_flop_and_a_combinational_cell(tmp_path):
    path = flop_liberty(tmp_path / "kit.lib", KIT_FLOP)
    assert flop_pins(the_cell(path, KIT_FLOP, cut=True)) == Flop("CLK", "D", "Q")
    inverter = inverter_liberty(tmp_path, "sky130_fd_sc_hd__inv_1", 1.0)
    assert flop_pins(the_cell(inverter, "sky130_fd_sc_hd__inv_1", cut=True)) is None


def test_compare_prints_a_flop_with_its_points(tmp_path, monkeypatch, capsys):
    flop_liberty(tmp_path / "mine" / "ebrix_sc7t__tt_025C_1v80.lib", OURS_FLOP)
    flop_liberty(tmp_path / "kit" / f"{CHARACTERISED}__tt_025C_1v80.lib", KIT_FLOP, 2.0)
    flop_liberty(tmp_path / "pdk" / KIT_LIBERTY.format(corner="tt_025C_1v80"), KIT_FLOP, 4.0)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    assert main(["--root", str(tmp_path), "--ours", "mine", "--characterised", str(tmp_path / "kit"),
                 "--cell", "dff_ppc_1", "tt_025C_1v80"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == (f"| corner | point | figure | {OURS_FLOP} | {KIT_FLOP}, characterised here | ours / characterised "
                        f"| {KIT_FLOP}, kit's Liberty | ours / kit's Liberty |")
    assert lines[1] == "|" + " --- |" * 8
    assert len(lines) == 2 + 32
    # our Liberty defaults to lib/lib under the root, which this one lacks
    assert main(["--root", str(tmp_path), "--cell", "dff_ppc_1", "tt_025C_1v80"]) == 2
    assert "lib/lib/ebrix_sc7t__tt_025C_1v80.lib" in capsys.readouterr().err
