import os
from pathlib import Path

import numpy as np
import pytest

from ebrix.cells import by_name
from ebrix.char import characterise as char
from ebrix.char import grid
from ebrix.char.characterise import CellModel, CharacterisationError, characterise
from ebrix.char.compare import KIT_LIBERTY
from ebrix.char.kit import KIT_LEF, counterpart, kit_flop, kit_loads, kit_view, lef_ports
from ebrix.char.kit import main as kit_main
from ebrix.char.liberty import LibertyError, liberty_text, read_library
from ebrix.char.logic import FunctionError
from ebrix.char.sequential import Flop
from ebrix.char.views import Cell, ViewError, cell_view, corners
from fixtures.flop_liberty import flop_liberty

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
CORNERS = corners(ROOT / "signoff/ebrix_sc7t.limits.toml")
TT = CORNERS["tt_025C_1v80"]
OUR_LIBERTY = ROOT / "lib/lib/ebrix_sc7t__tt_025C_1v80.lib"

PINS = (("A", "INPUT", "SIGNAL"), ("VGND", "INOUT", "GROUND"), ("VNB", "INOUT", "GROUND"),
        ("VPB", "INOUT", "POWER"), ("VPWR", "INOUT", "POWER"), ("Y", "OUTPUT", "SIGNAL"))
PIN = """  PIN {0}
    DIRECTION {1} ;
    USE {2} ;
    PORT
      LAYER li1 ;
        RECT 0.000 0.000 0.100 0.100 ;
    END
  END {0}
"""
LEF = "MACRO demo_inv\n  CLASS CORE ;\n  SIZE 1.380 BY 2.720 ;\n" + "".join(PIN.format(*pin) for pin in PINS) + "END demo_inv\n"

LIBERTY = """library (demo) {
    cell ("demo_inv") {
        area : 3.7536;
        pg_pin ("VGND") { pg_type : "primary_ground"; }
        pg_pin ("VNB") { pg_type : "pwell"; }
        pg_pin ("VPB") { pg_type : "nwell"; }
        pg_pin ("VPWR") { pg_type : "primary_power"; }
        pin ("A") { direction : "input"; }
        pin ("Y") { direction : "output"; function : "(!A)"; }
    }
}
"""

NETLIST = ".subckt demo_inv A VGND VNB VPB VPWR Y\n.ends\n"


def demo(tmp_path: Path, lef: str = LEF, liberty: str = LIBERTY, netlist: str = NETLIST) -> Cell:
    for name, text in (("demo.lef", lef), ("demo.lib", liberty), ("demo.spice", netlist)):
        (tmp_path / name).write_text(text)
    return kit_view("demo_inv", tmp_path / "demo.lef", tmp_path / "demo.lib", tmp_path / "demo.spice")


def test_kit_view_from_lef_and_liberty(tmp_path):
    cell = demo(tmp_path)
    assert cell.inputs == ["A"] and cell.outputs == ["Y"]
    # the primary rails first, so that the Liberty writer relates the pins to them
    assert cell.supplies == [("VPWR", "POWER"), ("VGND", "GROUND"), ("VNB", "GROUND"), ("VPB", "POWER")]
    assert cell.functions == (("Y", "(!A)"),)
    assert cell.area == pytest.approx(1.38 * 2.72)
    assert cell.order == ("A", "VGND", "VNB", "VPB", "VPWR", "Y")
    assert lef_ports(tmp_path / "demo.lef", "demo_inv")[0] == ("A", "INPUT", "SIGNAL")


@pytest.mark.parametrize("part, old, new, error, match", [
    ("lef", "DIRECTION INPUT ;", "", ViewError, "PIN A of demo_inv states no DIRECTION"),
    ("lef", "MACRO demo_inv", "MACRO demo_nand", ViewError, "has no MACRO demo_inv"),
    ("liberty", 'pin ("A") { direction : "input"; }', 'pin ("A") { direction : "output"; }', ViewError,
     "pin A is INPUT in the LEF and OUTPUT in the Liberty"),
    ("liberty", ' function : "(!A)";', "", ViewError, "output Y has no function"),
    ("liberty", 'pg_pin ("VNB") { pg_type : "pwell"; }', "", ViewError, "pg_pins VGND VPB VPWR differ"),
    ("liberty", 'pin ("A") { direction : "input"; }', "", ViewError, "pins Y differ from the LEF's signal pins A Y"),
    ("liberty", 'cell ("demo_inv")', 'cell ("demo_nand")', LibertyError, "has no cell demo_inv"),
    ("netlist", " VPB", "", ViewError, "differ from the LEF's"),
])
def test_kit_view_fails_on_a_garbled_view(tmp_path, part, old, new, error, match):
    texts = {"lef": LEF, "liberty": LIBERTY, "netlist": NETLIST}
    assert old in texts[part]
    texts[part] = texts[part].replace(old, new, 1)
    with pytest.raises(error, match=match):
        demo(tmp_path, **texts)


def kit_cell(tmp_path: Path, name: str, ports: str) -> Cell:
    netlist = tmp_path / f"{name}.spice"
    netlist.write_text(f".subckt {name} {ports}\n.ends\n")
    return kit_view(name, KIT / KIT_LEF, KIT / KIT_LIBERTY.format(corner=TT.name), netlist)


def test_views_of_the_kit_cells(tmp_path):
    conb = kit_cell(tmp_path, "sky130_fd_sc_hd__conb_1", "VGND VNB VPB VPWR HI LO")
    assert conb.inputs == [] and conb.functions == (("HI", "1"), ("LO", "0"))
    assert conb.area == pytest.approx(1.38 * 2.72)
    inv = kit_cell(tmp_path, "sky130_fd_sc_hd__inv_1", "A VGND VNB VPB VPWR Y")
    assert inv.inputs == ["A"] and inv.outputs == ["Y"] and inv.functions == (("Y", "(!A)"),)
    assert [name for name, _ in inv.supplies] == ["VPWR", "VGND", "VNB", "VPB"]


def committed_loads(cell: str) -> list[float]:
    library = read_library(OUR_LIBERTY)
    group = next(c for c in library.get_groups("cell") if c.args[0] == cell)
    pin = next(p for p in group.get_groups("pin") if p.get_groups("timing"))
    return [c * 1e-12 for c in pin.get_groups("timing")[0].get_group("cell_rise").get_array("index_2")[0]]


def test_kit_loads_are_our_counterparts(tmp_path):
    inv = kit_cell(tmp_path, "sky130_fd_sc_hd__inv_1", "A VGND VNB VPB VPWR Y")
    assert kit_loads(inv, OUR_LIBERTY) == pytest.approx(committed_loads("ebrix_sc7t__inv_1"), rel=1e-9)
    conb = kit_cell(tmp_path, "sky130_fd_sc_hd__conb_1", "VGND VNB VPB VPWR HI LO")
    assert kit_loads(conb, OUR_LIBERTY) is None
    assert counterpart("sky130_fd_sc_hd__conb_1") == "ebrix_sc7t__tie_1"
    with pytest.raises(ViewError, match="counterpart of none"):
        counterpart("sky130_fd_sc_hd__nand2_1")


def test_kit_loads_need_our_slews_and_tables(tmp_path):
    inv = kit_cell(tmp_path, "sky130_fd_sc_hd__inv_1", "A VGND VNB VPB VPWR Y")
    text = OUR_LIBERTY.read_text()
    first = f'index_1 ("{", ".join(f"{s:.7g}" for s in grid.KIT_SLEWS)}");'
    assert first in text
    other = tmp_path / "other_slews.lib"
    other.write_text(text.replace(first, first.replace('("0.01, ', '("0.011, ')))
    with pytest.raises(ViewError, match="input slews .* are not the characteriser's"):
        kit_loads(inv, other)
    ports = (("A", "INPUT", "SIGNAL"), ("VPWR", "INOUT", "POWER"), ("VGND", "INOUT", "GROUND"))
    untimed = Cell("ebrix_sc7t__inv_1", ports, (), 1.0, tmp_path / "x.spice", ("A", "VPWR", "VGND"))
    bare = tmp_path / "bare.lib"
    model = CellModel(untimed, TT, capacitance={"A": (1e-15, 1e-15)}, leakage=[({"A": False}, 0.0)])
    bare.write_text(liberty_text("bare", TT, [model]))
    with pytest.raises(ViewError, match="has no table"):
        kit_loads(inv, bare)


@pytest.mark.parametrize("loads", [[1e-15] * 6, [1e-15, 2e-15, 3e-15, 3e-15, 4e-15, 5e-15, 6e-15],
                                   [0.0, 1e-15, 2e-15, 3e-15, 4e-15, 5e-15, 6e-15]])
def test_characterise_refuses_unusable_loads(tmp_path, loads):
    cell = Cell("demo", (("A", "INPUT", "SIGNAL"), ("Y", "OUTPUT", "SIGNAL"), ("VPWR", "INOUT", "POWER"),
                         ("VGND", "INOUT", "GROUND")), (("Y", "!A"),), 1.0, tmp_path / "demo.spice",
                ("A", "Y", "VPWR", "VGND"))
    with pytest.raises(CharacterisationError, match="loads"):
        characterise(cell, TT, tmp_path / "run", loads=loads)


def test_characterise_with_given_loads_skips_the_probe(tmp_path, monkeypatch):
    """ngspice on the netlist that `signoff extract` wrote: with inv_1's committed loads and no probe,
    every delay is within 1% or 0.5 ps of the committed table."""
    def no_probe(*args):
        raise AssertionError("the probe ran although the loads were given")

    monkeypatch.setattr(char, "probe", no_probe)
    view = cell_view(by_name()["ebrix_sc7t__inv_1"], ROOT)
    loads = committed_loads("ebrix_sc7t__inv_1")
    model = characterise(view, TT, tmp_path, loads=loads)
    assert model.loads == loads and model.largest_load == loads[-1] and model.probe == []
    assert model.transients == len(grid.KIT_SLEWS)
    library = read_library(OUR_LIBERTY)
    group = next(c for c in library.get_groups("cell") if c.args[0] == "ebrix_sc7t__inv_1")
    timing = next(p for p in group.get_groups("pin") if p.get_groups("timing")).get_groups("timing")[0]
    for kind, key in (("cell_rise", "rise"), ("cell_fall", "fall")):
        committed = np.array(timing.get_group(kind).get_array("values")) * 1e-9
        (tables,) = model.tables
        assert np.all(np.abs(tables.delay[key] - committed) <= np.maximum(0.5e-12, 0.01 * np.abs(committed))), kind


def test_view_of_the_kit_flop(tmp_path):
    dff = kit_cell(tmp_path, "sky130_fd_sc_hd__dfxtp_1", "CLK D VGND VNB VPB VPWR Q")
    # the LEF's USE CLOCK is a signal to the characteriser
    assert dff.inputs == ["CLK", "D"] and dff.outputs == ["Q"] and dff.functions == (("Q", "IQ"),)
    assert dff.area == pytest.approx(7.36 * 2.72)
    for corner in CORNERS:
        assert kit_flop(KIT / KIT_LIBERTY.format(corner=corner), "sky130_fd_sc_hd__dfxtp_1") == Flop("CLK", "D", "Q")
    assert kit_flop(KIT / KIT_LIBERTY.format(corner=TT.name), "sky130_fd_sc_hd__inv_1") is None
    assert counterpart("sky130_fd_sc_hd__dfxtp_1") == "ebrix_sc7t__dff_ppc_1"


def test_kit_loads_of_a_flop_come_from_our_clock_to_q_tables(tmp_path):
    dff = kit_cell(tmp_path, "sky130_fd_sc_hd__dfxtp_1", "CLK D VGND VNB VPB VPWR Q")
    loads = (0.0005, 0.0012, 0.003, 0.008, 0.02, 0.05, 0.12)
    ours = flop_liberty(tmp_path / "ours.lib", "ebrix_sc7t__dff_ppc_1", slews=grid.KIT_SLEWS, loads=loads)
    # the constraint tables on D and the clock's energy vectors lie on their own index, which is no load
    assert kit_loads(dff, ours, Flop("CLK", "D", "Q")) == pytest.approx([c * 1e-12 for c in loads], rel=1e-9)
    with pytest.raises(FunctionError):
        kit_loads(dff, ours)
    other = flop_liberty(tmp_path / "other.lib", "ebrix_sc7t__dff_ppc_1", loads=loads)
    with pytest.raises(ViewError, match="input slews .* are not the characteriser's"):
        kit_loads(dff, other, Flop("CLK", "D", "Q"))
    unequal = tmp_path / "unequal.lib"
    text = ours.read_text()
    row = 'index_2 ("0.0005, 0.0012, 0.003, 0.008, 0.02, 0.05, 0.12");'
    assert text.count(row) == 6
    unequal.write_text(text.replace(row, row.replace("0.12", "0.13"), 1))
    with pytest.raises(LibertyError, match="do not share one index"):
        kit_loads(dff, unequal, Flop("CLK", "D", "Q"))


def test_kit_run_refuses_an_unknown_corner(capsys):
    assert kit_main(["--root", str(ROOT), "--corner", "nocorner", "sky130_fd_sc_hd__inv_1"]) == 2
    assert "no corner nocorner" in capsys.readouterr().err
