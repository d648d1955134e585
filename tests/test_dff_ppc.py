import gdstk
import klayout.db as db
import pytest

from ebrix.cells import dff_ppc
from ebrix.cells.dff_ppc import (LATCH, Box, Chain, Gate, Node, clear_of, gate_boxes, npc_boxes, place_chains,
                                 spacing, wide_boxes)
from ebrix.tech.sky130 import LAYERS, rule

L = rule("poly.1a")
LIC = rule("licon.1")
PC_TO_P = rule("licon.9+psdm.5a")


def _master_inverter(p: dff_ppc.Plan) -> tuple[Chain, float]:
    (chain,) = [c for c in p.chains if any(isinstance(i, Gate) and i.wp is not None for i in c.items)]
    gates = [i for i in chain.items if isinstance(i, Gate)]
    (x,) = [x for g, x in zip(gates, chain.x) if g.wp is not None]
    (gate,) = [g for g in gates if g.wp is not None]
    assert (gate.p, gate.n) == ("m1", "m1")
    return chain, x


@pytest.fixture(scope="module")
def drawn_diffusion(tmp_path_factory) -> db.Region:
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    lib.add(dff_ppc.draw())
    path = tmp_path_factory.mktemp("dff") / "dff.gds"
    lib.write_gds(str(path))
    ly = db.Layout()
    ly.read(str(path))
    cell = ly.cell(dff_ppc.NAME)
    return db.Region(cell.begin_shapes_rec(ly.find_layer(*LAYERS["diff"]))).merged()


def _um(v: float) -> int:
    return round(v * 1000)


def test_master_inverter_p_diffusion_is_0p79_tall_and_ends_poly7_past_its_gate(drawn_diffusion):
    chain, x = _master_inverter(dff_ppc.plan())
    assert dff_ppc.MASTER_PULL_UP == 0.79
    # a line down the gate: the P diffusion under it runs from the top of the row 0.79 um down
    line = db.Region(db.Box(_um(x) - 1, _um(chain.n_top) + 1, _um(x) + 1, _um(chain.p_top) + 10))
    (under,) = list((drawn_diffusion & line).each())
    assert under.bbox().height() == _um(0.79)
    assert under.bbox().top == _um(chain.p_top)
    # a line across the wide part, just above its bottom edge: the diffusion there ends poly.7 past the gate
    bottom = chain.p_top - 0.79
    nodes = chain.nodes.values()
    across = db.Region(db.Box(_um(min(nodes)), _um(bottom) + 1, _um(max(nodes)), _um(bottom) + 2))
    (wide,) = list((drawn_diffusion & across).each())
    assert wide.bbox().left == _um(x - L / 2 - rule("poly.7"))
    assert wide.bbox().right == _um(x + L / 2 + rule("poly.7"))
    # and the chain's own P row is still 0.47 um beside it
    assert chain.wp == LATCH[1] == 0.47


def test_no_npc_lies_on_the_wider_diffusion():
    p = dff_ppc.plan()
    chain, x = _master_inverter(p)
    wide = [b for b in p.boxes if b.layer == "pdiff" and b.y0 < chain.p_bot and b.x0 < x < b.x1]
    assert len(wide) == 1
    for b in p.boxes:
        if b.layer == "npc":
            assert b.gap(wide[0]) >= PC_TO_P - rule("licon.15") - 1e-9, b


def _contact_gate(lane: str = "p") -> tuple[Chain, Gate]:
    return Chain(*LATCH, []), Gate("a", "a", lane)


def _wide_gate() -> tuple[Chain, Gate]:
    return Chain(*LATCH, []), Gate("b", "b", "n", wp=0.79)


def _pc(boxes: list[Box]) -> Box:
    (pc,) = [b for b in boxes if b.layer == "pc"]
    return pc


def _limit_of_contact_then_wide() -> float:
    """Where a wide gate's diffusion stands just licon.9+psdm.5a right of a P-lane contact at x = 0."""
    chain, gate = _wide_gate()
    pc = _pc(gate_boxes(*_contact_gate(), 0.0))
    return round(pc.x1 + PC_TO_P + L / 2 + rule("poly.7"), 3)


@pytest.mark.parametrize("nearer, expected_move", [(0.0, 0.0), (0.005, 0.005)])
def test_a_wide_gate_keeps_its_diffusion_from_a_p_lane_contact_before_it(nearer, expected_move):
    chain, contact = _contact_gate()
    placed = gate_boxes(chain, contact, 0.0)
    limit = _limit_of_contact_then_wide()
    x = clear_of(gate_boxes(*_wide_gate(), 0.0), placed, round(limit - nearer, 3))
    assert x == pytest.approx(limit - nearer + expected_move)
    (wide,) = wide_boxes(*_wide_gate(), x)
    assert wide.x0 - _pc(placed).x1 == pytest.approx(PC_TO_P)


@pytest.mark.parametrize("nearer, expected_move", [(0.0, 0.0), (0.005, 0.005)])
def test_a_p_lane_contact_keeps_from_a_wide_gate_before_it(nearer, expected_move):
    chain, wide_gate = _wide_gate()
    placed = gate_boxes(chain, wide_gate, 0.0)
    (wide,) = [b for b in placed if b.layer == "pdiff"]
    limit = round(wide.x1 + PC_TO_P + LIC / 2, 3)
    x = clear_of(gate_boxes(*_contact_gate(), 0.0), placed, round(limit - nearer, 3))
    assert x == pytest.approx(limit - nearer + expected_move)
    assert _pc(gate_boxes(*_contact_gate(), x)).x0 - wide.x1 == pytest.approx(PC_TO_P)


@pytest.mark.parametrize("rise, moved", [(0.0, False), (0.005, True)])
def test_a_contact_below_the_wider_diffusion_by_the_rule_may_pass_it(rise, moved):
    # a contact as far below the wider diffusion as licon.9+psdm.5a may stand under it; 0.005 um higher it may not
    chain, wide_gate = _wide_gate()
    placed = [b for b in gate_boxes(chain, wide_gate, 0.0) if b.layer == "pdiff"]
    y = round(placed[0].y0 - PC_TO_P - LIC / 2 + rise, 3)
    contact = [Box("pc", "a", -LIC / 2, round(y - LIC / 2, 3), LIC / 2, round(y + LIC / 2, 3))]
    x = clear_of(contact, placed, 0.0)
    assert (x > placed[0].x1) is moved
    if moved:
        assert x == pytest.approx(placed[0].x1 + PC_TO_P + LIC / 2)


@pytest.mark.parametrize("first", ["near", "far"])
def test_clear_of_takes_the_greatest_of_its_limits_in_either_order(first):
    wide = Box("pdiff", None, -0.325, 1.355, 0.325, 2.145)
    poly = Box("poly", "z", -0.2, 0.1, 0.6, 2.2)
    placed = [wide, poly] if first == "near" else [poly, wide]
    contact = [Box("pc", "a", -LIC / 2, 1.27, LIC / 2, 1.44)]
    # poly.2 does not space a licon; only the wider diffusion's licon.9+psdm.5a binds
    assert clear_of(contact, placed, 0.0) == pytest.approx(0.325 + PC_TO_P + LIC / 2)
    pad = [Box("poly", "a", -0.135, 1.19, 0.135, 1.52)]
    assert clear_of(pad, placed, 0.0) == pytest.approx(max(0.325 + rule("poly.4"), 0.6 + rule("poly.2")) + 0.135)


def test_a_wider_n_device_keeps_licon14_from_a_contact():
    chain = Chain(*LATCH, [])
    (wide,) = wide_boxes(chain, Gate("b", "b", "p", wn=0.42), 0.0)
    assert wide.layer == "ndiff" and wide.y1 - wide.y0 == pytest.approx(0.42)
    contact = [Box("pc", "a", -LIC / 2, wide.y1, LIC / 2, wide.y1 + LIC)]
    assert clear_of(contact, [wide], 0.0) == pytest.approx(wide.x1 + rule("licon.14") + LIC / 2)


def test_spacing_is_the_same_either_way_round_and_none_where_no_rule_applies():
    assert spacing("pc", "pdiff") == spacing("pdiff", "pc") == PC_TO_P
    assert spacing("licon", "pdiff") is None
    assert spacing("li1", "poly") is None


def test_placement_moves_the_wide_gate_only_as_far_as_the_p_lane_contact_needs():
    chain = Chain(*LATCH, [Node("VPWR", "VGND"), Gate("a", "a", "p"), Node("VPWR", "VGND"),
                           Gate("b", "b", "n", wp=0.79), Node("c", "c")])
    place_chains([chain], 0.0)
    pc = _pc(gate_boxes(chain, chain.items[1], chain.x[0]))
    (wide,) = wide_boxes(chain, chain.items[3], chain.x[1])
    assert wide.x0 - pc.x1 == pytest.approx(PC_TO_P)
    held = chain.x[1] - chain.x[0]
    # with the contact in the N lane the wide gate stands nearer
    chain.items[1] = Gate("a", "a", "n")
    place_chains([chain], 0.0)
    assert chain.x[1] - chain.x[0] < held - 0.1


@pytest.mark.parametrize("gate, match", [
    (Gate("b", "b", "p", wp=0.79), "own contact"),
    (Gate("b", "c", wp=0.79), "own contact"),
    (Gate("b", "b", "n", wp=0.42), "narrower than its chain"),
    (Gate("b", "b", "n", wp=0.875), "diff/tap.8"),
])
def test_gates_that_cannot_widen_are_refused(gate, match):
    with pytest.raises(ValueError, match=match):
        gate_boxes(Chain(*LATCH, []), gate, 0.0)


def test_an_npc_piece_under_npc1_beside_a_wider_diffusion_is_refused():
    wide = Box("pdiff", None, 0.0, 1.355, 0.65, 2.145)
    keep = PC_TO_P - rule("licon.15")
    # contacts whose npc ends npc.1 past the keep-out on the right: kept
    right = round(0.65 + keep + rule("npc.1") - rule("licon.15"), 3)
    # one contact in the N lane, so that the npc below the keep-out is tall enough
    contacts = [Box("pc", "a", -0.5, 0.785, -0.33, 0.955), Box("pc", "b", round(right - LIC, 3), 1.27, right, 1.44)]
    pieces = npc_boxes(contacts, [wide])
    assert max(b.x1 for b in pieces) - round(0.65 + keep, 3) == pytest.approx(rule("npc.1"))
    assert all(b.gap(wide) >= keep - 1e-9 for b in pieces)
    # 0.005 um nearer leaves a sliver
    nearer = [contacts[0], Box("pc", "b", round(right - LIC - 0.005, 3), 1.27, round(right - 0.005, 3), 1.44)]
    with pytest.raises(ValueError, match="npc.1"):
        npc_boxes(nearer, [wide])
