from pathlib import Path

import numpy as np
import pytest

from ebrix.cells import by_name
from ebrix.char import characterise as char
from ebrix.char import grid
from ebrix.char.liberty import read_library
from ebrix.char.logic import arcs
from ebrix.char.views import cell_view, corners
from ebrix.spice.ngspice import Session

# these run ngspice on the netlists that `signoff extract` wrote into build/extracted (make characterise)
ROOT = Path(__file__).resolve().parents[1]
CORNERS = corners(ROOT / "signoff/ebrix_sc7t.limits.toml")
DELAY_ABS, RELATIVE = 0.5e-12, 0.01


def near(a: float, b: float, absolute: float = 0.0) -> bool:
    return abs(a - b) <= max(absolute, RELATIVE * abs(b))


def committed_loads(cell: str, corner: str) -> list[float]:
    library = read_library(ROOT / f"lib/lib/ebrix_sc7t__{corner}.lib")
    group = next(c for c in library.get_groups("cell") if c.args[0] == cell)
    timing = next(t for p in group.get_groups("pin") for t in p.get_groups("timing") if t.get_groups("cell_rise"))
    return [c * 1e-12 for c in timing.get_group("cell_rise").get_array("index_2")[0]]


@pytest.mark.parametrize("corner", list(CORNERS))
@pytest.mark.parametrize("cell", ["ebrix_sc7t__inv_1", "ebrix_sc7t__buf_2"])
def test_coarse_step_keeps_the_fine_step_figures(tmp_path, cell, corner):
    """At the smallest input slew, every delay and slew of a table row with tmax 20 ps is within
    0.5 ps or 1% of the same row with a fiftieth of the ramp over the whole window."""
    view = cell_view(by_name()[cell], ROOT)
    bench = char.Bench(view, CORNERS[corner], grid.POINTS)
    (arc,) = arcs(view.inputs, dict(view.functions))
    side, positive = arc.sides[0]
    slew = grid.KIT_SLEWS[0] * char.NS
    loads = committed_loads(cell, corner)
    fine_step = slew / char.RAMP_SHARE / 50
    assert char.MAX_STEP > 50 * fine_step
    with Session(tmp_path, bench.deck()) as session:
        coarse = char.edge_pair(session, bench, arc, dict(side), positive, slew, loads, char.HOLD, "coarse")
        fine = char.edge_pair(session, bench, arc, dict(side), positive, slew, loads, char.HOLD, "fine",
                              max_step=fine_step)
    for k, (ours, reference) in enumerate(zip(coarse.edges, fine.edges)):
        for key in ("rise", "fall"):
            assert near(ours[key].delay, reference[key].delay, DELAY_ABS), (k, key, "delay")
            assert near(ours[key].slew, reference[key].slew, DELAY_ABS), (k, key, "slew")


def figures(model: char.CellModel) -> dict[str, float]:
    found = {f"leakage {n}": power for n, (_, power) in enumerate(model.leakage)}
    for pin, (rise, fall) in model.capacitance.items():
        found[f"{pin} capacitance rise"], found[f"{pin} capacitance fall"] = rise, fall
    for tables in model.tables:
        for kind in ("delay", "slew", "energy"):
            for key, values in getattr(tables, kind).items():
                for (i, j), value in np.ndenumerate(values):
                    found[f"{tables.pin} {tables.sense} {kind} {key} {i} {j}"] = float(value)
    return found


@pytest.mark.parametrize("cell", ["ebrix_sc7t__inv_1", "ebrix_sc7t__tie_1"])
def test_a_second_solver_gives_the_same_figures(tmp_path, monkeypatch, cell):
    """KLU and ngspice's own sparse solver, every figure within 1% or 0.5 ps, the leakage floor included."""
    view = cell_view(by_name()[cell], ROOT)
    corner = CORNERS["tt_025C_1v80"]
    klu = char.characterise(view, corner, tmp_path / "klu")
    assert " klu" in char.SIMULATOR_OPTIONS
    monkeypatch.setattr(char, "SIMULATOR_OPTIONS", char.SIMULATOR_OPTIONS.replace(" klu", " sparse"))
    sparse = char.characterise(view, corner, tmp_path / "sparse")
    for solver, other in (("klu", "SPARSE"), ("sparse", "KLU")):
        log = (tmp_path / solver / f"{view.name}.{corner.name}.log").read_text()
        assert f"USING {solver.upper()}" in log.upper() and f"Using {other}" not in log
    assert klu.largest_load == sparse.largest_load and klu.loads == sparse.loads
    ours, second = figures(klu), figures(sparse)
    assert ours.keys() == second.keys() and len(ours) > 0
    for name, value in ours.items():
        absolute = DELAY_ABS if (" delay " in name or " slew " in name) else 0.0
        assert near(second[name], value, absolute), (name, value, second[name])


FLOP = "ebrix_sc7t__dff_ppc_1"


def flop_view():
    from ebrix.char.sequential import Flop

    generator = by_name()[FLOP]
    return cell_view(generator, ROOT), Flop(**generator.FLOP)


def test_a_flop_table_row_keeps_the_fine_step_figures(tmp_path):
    """One copy at the committed table's middle load and the smallest CLK slew: clock-to-Q and Q's slew
    with tmax 20 ps within 0.5 ps or 1% of a run at a fiftieth of the ramp."""
    from ebrix.char.sequential import FlopBench, table_run

    view, flop = flop_view()
    corner = CORNERS["tt_025C_1v80"]
    bench = FlopBench(view, corner, 1)
    slew = grid.KIT_SLEWS[0] * char.NS
    load = [committed_loads(FLOP, corner.name)[3]]
    with Session(tmp_path, bench.deck()) as session:
        coarse = table_run(session, bench, flop, slew, load, "coarse")
        fine = table_run(session, bench, flop, slew, load, "fine", max_step=slew / char.RAMP_SHARE / 50)
    for key in ("rise", "fall"):
        assert near(coarse.edges[0][key].delay, fine.edges[0][key].delay, DELAY_ABS), key
        assert near(coarse.edges[0][key].slew, fine.edges[0][key].slew, DELAY_ABS), key


def test_a_flop_constraint_is_the_same_through_the_sparse_solver(tmp_path, monkeypatch):
    """Setup of a rising D at the centre of the constraint grid, through KLU and through ngspice's
    sparse solver, within 0.5 ps: the bisection ends a quarter picosecond wide."""
    from ebrix.char import sequential as seq

    view, flop = flop_view()
    corner = CORNERS["tt_025C_1v80"]
    slew = seq.CONSTRAINT_SLEWS[1] * char.NS
    found = []
    for solver in ("klu", "sparse"):
        monkeypatch.setattr(char, "SIMULATOR_OPTIONS", char.SIMULATOR_OPTIONS.replace(" klu", f" {solver}"))
        bench = seq.FlopBench(view, corner, seq.SEARCH_COPIES, own=(flop.data,))
        with Session(tmp_path / solver, bench.deck()) as session:
            found.append(seq.constraint_run(session, bench, flop, "setup", True, slew, slew, "setup"))
        monkeypatch.undo()
    assert abs(found[0] - found[1]) <= DELAY_ABS, found


def test_the_leakage_refuses_a_flop_whose_output_leaves_its_state(tmp_path):
    """A cell that passes D to Q while the clock is low, with the pins of a flip-flop: in the state CLK
    low, D high, Q low its Q stands at the supply, which the leakage transient must refuse."""
    from ebrix.char.characterise import CharacterisationError
    from ebrix.char.sequential import Flop, leakage_states
    from ebrix.char.views import Cell

    netlist = tmp_path / "not_a_flop.spice"
    netlist.write_text("\n".join([
        ".subckt not_a_flop D CLK Q VPWR VGND",
        "XN0 n D VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15",
        "XP0 n D VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15",
        "XN1 Q n VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15",
        "XP1 Q n VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15",
        "XN2 VGND CLK VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15",
        ".ends", ""]))
    cell = Cell("not_a_flop", (("D", "INPUT", "SIGNAL"), ("CLK", "INPUT", "SIGNAL"), ("Q", "OUTPUT", "SIGNAL"),
                               ("VPWR", "INOUT", "POWER"), ("VGND", "INOUT", "GROUND")), (("Q", "IQ"),), 1.0,
                netlist, ("D", "CLK", "Q", "VPWR", "VGND"))
    with pytest.raises(CharacterisationError, match="Q left its rail in the leakage state !CLK&D&!Q"):
        leakage_states(cell, CORNERS["tt_025C_1v80"], tmp_path / "run", Flop("CLK", "D", "Q"))


def test_the_leakage_refuses_a_state_held_too_short_to_settle(tmp_path, monkeypatch):
    """dff_ppc_1 held a nanosecond in each state: its supply current still falls after each edge, so the
    last two shares of the hold differ by more than LEAK_AGREE."""
    from ebrix.char import sequential as seq
    from ebrix.char.characterise import CharacterisationError

    monkeypatch.setattr(seq, "LEAK_HOLD", 1e-9)
    monkeypatch.setattr(seq, "LEAK_STEP", 10e-12)
    monkeypatch.setattr(seq, "LEAK_RAMP", 50e-12)
    view, flop = flop_view()
    with pytest.raises(CharacterisationError, match="has not settled"):
        seq.leakage_states(view, CORNERS["tt_025C_1v80"], tmp_path, flop)


def test_a_hold_probe_sees_d_set_long_before_the_clock(tmp_path, monkeypatch):
    """dff_ppc_1 at ss with 10 ps slews keeps the 1 it captured when D falls 100 ps after the clock, in a
    bench whose clock stays low for ns before its edge. A bench that set D only 0.2 ns before the clock
    saw it fail there, and wrote a hold of 141 ps."""
    from ebrix.char import sequential as seq

    view, flop = flop_view()
    corner = CORNERS["ss_100C_1v60"]
    verdicts = []

    def probe(run, lo, hi, probes, steps, floor=False):
        verdicts.extend(run([100e-12]))
        return 0.0

    monkeypatch.setattr(seq, "k_ary", probe)
    bench = seq.FlopBench(view, corner, seq.SEARCH_COPIES, own=(flop.data,))
    with Session(tmp_path / "hold", bench.deck(), name="hold") as session:
        seq.constraint_run(session, bench, flop, "hold", False, 10e-12, 10e-12, "hold")
    assert verdicts == [True]
