from pathlib import Path

import numpy as np
import pytest

from ebrix.char.characterise import ArcTables, CellModel
from ebrix.char.compare import rows
from ebrix.char.liberty import LibertyError, liberty_text
from ebrix.char.views import Cell, Corner

TT = Corner("tt_025C_1v80", "tt", 1.8, 25)
PORTS = (("A", "INPUT", "SIGNAL"), ("Y", "OUTPUT", "SIGNAL"), ("VPWR", "INOUT", "POWER"), ("VGND", "INOUT", "GROUND"))


def inverter_liberty(root: Path, name: str, scale: float) -> Path:
    """A one-inverter Liberty whose every table and capacitance is `scale` times one set of values."""
    for view, text in (("gds", b"drawn"), ("spice", b".subckt\n.ends\n")):
        (root / "lib" / view).mkdir(parents=True, exist_ok=True)
        (root / "lib" / view / f"{name}.{view}").write_bytes(text)
    grid = (np.add.outer(np.arange(7), np.arange(7) * 10.0) + 1) * scale
    tables = ArcTables("A", "Y", "negative_unate", None, delay={"rise": grid * 1e-12, "fall": grid * 2e-12},
                       slew={"rise": grid * 3e-12, "fall": grid * 4e-12},
                       energy={"rise": grid * 5e-15, "fall": grid * 6e-15})
    cell = Cell(name, PORTS, (("Y", "!A"),), 1.0, root / f"{name}.spice", ("A", "Y", "VPWR", "VGND"))
    model = CellModel(cell, TT, [s * 1e-9 for s in (0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64)],
                      [c * 1e-12 for c in (0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064)], [tables],
                      {"A": (2.0e-15 * scale, 2.1e-15 * scale)}, [({"A": False}, 1e-13), ({"A": True}, 1e-13)],
                      largest_load=0.064e-12)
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
