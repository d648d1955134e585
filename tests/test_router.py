import pytest

from ebrix.draw.router import LI1, MCON, MET1, Channel, RouteError, Shape, route, violations
from ebrix.tech.sky130 import rule

LI = rule("li.1")
SPACE = rule("li.3")
TRACKS = [0.51, 1.53, 1.87]


def steps(start: float, stop: float, step: float = 0.085) -> list[float]:
    n = round((stop - start) / step)
    return [round(start + k * step, 3) for k in range(n + 1)]


def pad(net: str, x: float, y: float, w: float = LI, h: float = 0.33) -> Shape:
    return Shape(LI1, net, round(x - w / 2, 3), round(y - h / 2, 3), round(x + w / 2, 3), round(y + h / 2, 3))


def channel(terminals: dict[str, list[Shape]], fixed: list[Shape] = (), met1_ys=TRACKS, xs=None, ys=None) -> Channel:
    xs = xs or steps(0.255, 3.145)
    ys = ys or sorted(set(steps(0.34, 2.04) + list(met1_ys)))
    pads = [p for group in terminals.values() for p in group]
    return Channel(xs=xs, li1_ys=ys, met1_ys=list(met1_ys), li1_area=(0.085, 0.255, 3.315, 2.125),
                   met1_area=(0.07, 0.38, 3.33, 2.0), fixed=pads + list(fixed), terminals=terminals)


def layers(result, net: str) -> set[str]:
    return {s.layer for s in result.nets[net]}


def test_two_pads_in_one_row_join_on_li1_alone():
    result = route(channel({"A": [pad("A", 0.51, 1.19), pad("A", 2.89, 1.19)]}), ["A"])
    assert layers(result, "A") == {LI1}
    assert result.met1_trunks["A"] == 0


def test_a_trunk_that_must_cross_a_vertical_goes_to_met1():
    wall = Shape(LI1, "V", 1.615, 0.255, 1.785, 2.125)
    result = route(channel({"A": [pad("A", 0.51, 1.19), pad("A", 2.89, 1.19)]}, [wall]), ["A"])
    assert layers(result, "A") == {LI1, MCON, MET1}
    trunks = [s for s in result.nets["A"] if s.layer == MET1 and s.x1 - s.x0 > 1.0]
    assert trunks and all(round((s.y0 + s.y1) / 2, 3) in TRACKS for s in trunks)


# a gap each side of the wire: at li.3 the wire passes on li1, 0.005 um less sends it to met1
@pytest.mark.parametrize("gap, via_met1", [(SPACE, False), (SPACE - 0.005, True)])
def test_a_corridor_at_and_just_past_the_spacing(gap, via_met1):
    x = 1.7
    left = Shape(LI1, "X", 0.085, 0.9, round(x - LI / 2 - gap, 3), 1.5)
    right = Shape(LI1, "X", round(x + LI / 2 + gap, 3), 0.9, 3.315, 1.5)
    xs = sorted(set(steps(0.255, 3.145) + [x]))
    result = route(channel({"A": [pad("A", x, 0.5), pad("A", x, 1.9)]}, [left, right], xs=xs), ["A"])
    assert (MET1 in layers(result, "A")) is via_met1


# B's pads sit inside A's span, one li1 pitch above A's row or 0.005 um nearer
@pytest.mark.parametrize("rise, straight", [(LI + SPACE, True), (LI + SPACE - 0.005, False)])
def test_two_nets_that_would_share_a_row_do_not(rise, straight):
    y = 1.02
    ys = sorted(set(steps(0.34, 2.04) + TRACKS + [round(y + rise, 3)]))
    terminals = {"A": [pad("A", 0.51, y, h=LI), pad("A", 2.89, y, h=LI)],
                 "B": [pad("B", 1.19, round(y + rise, 3), h=LI), pad("B", 2.21, round(y + rise, 3), h=LI)]}
    result = route(channel(terminals, ys=ys), ["A", "B"])
    assert violations(channel(terminals, ys=ys).fixed + result.shapes) == []
    a_rows = {round((s.y0 + s.y1) / 2, 3) for s in result.nets["A"] if s.layer == LI1 and s.x1 - s.x0 > LI}
    assert (a_rows == {y}) is straight


def test_an_unroutable_net_raises():
    ring = [Shape(LI1, "X", 1.0, 0.7, 2.4, 0.87), Shape(LI1, "X", 1.0, 1.51, 2.4, 1.68),
            Shape(LI1, "X", 1.0, 0.7, 1.17, 1.68), Shape(LI1, "X", 2.23, 0.7, 2.4, 1.68)]
    with pytest.raises(RouteError, match="net A"):
        route(channel({"A": [pad("A", 1.7, 1.19, h=LI), pad("A", 0.51, 1.9)]}, ring, met1_ys=[]), ["A"])


def test_a_net_left_out_of_the_order_raises():
    with pytest.raises(RouteError, match="no place in the routing order for A"):
        route(channel({"A": [pad("A", 0.51, 1.19), pad("A", 2.89, 1.19)]}), [])


def test_a_pad_with_no_grid_point_raises():
    with pytest.raises(RouteError, match="holds no grid point"):
        route(channel({"A": [pad("A", 0.51, 1.19, w=0.16), pad("A", 2.89, 1.19)]}), ["A"])


@pytest.mark.parametrize("gap, faults", [(SPACE, 0), (SPACE - 0.005, 1)])
def test_violations_at_and_just_past_li1_spacing(gap, faults):
    a = Shape(LI1, "A", 0.0, 0.0, 0.17, 1.0)
    b = Shape(LI1, "B", round(0.17 + gap, 3), 0.0, round(0.34 + gap, 3), 1.0)
    assert len(violations([a, b])) == faults


def test_violations_find_a_short_a_narrow_wire_and_a_small_met1_piece():
    faults = violations([Shape(LI1, "A", 0, 0, 0.17, 1.0), Shape(LI1, "B", 0.17, 0, 0.34, 1.0)])
    assert any("touches" in f for f in faults)
    assert any("narrower" in f for f in violations([Shape(LI1, "A", 0, 0, 0.165, 1.0)]))
    assert any("under 0.083" in f for f in violations([Shape(MET1, "A", 0, 0, 0.28, 0.28)]))
    assert violations([Shape(MET1, "A", 0, 0, 0.29, 0.29)]) == []


def crossing() -> Channel:
    """A plus-shaped opening in li1: A runs left to right, B bottom to top, and one met1 track along A."""
    y, x = 1.19, 1.7
    corridor = LI + 2 * SPACE
    blocks = []
    for left, right in ((0.085, round(x - corridor / 2, 3)), (round(x + corridor / 2, 3), 3.315)):
        blocks.append(Shape(LI1, "X", left, 0.255, right, round(y - corridor / 2, 3)))
        blocks.append(Shape(LI1, "X", left, round(y + corridor / 2, 3), right, 2.125))
    terminals = {"A": [pad("A", 0.51, y, w=0.33, h=LI), pad("A", 2.89, y, w=0.33, h=LI)],
                 "B": [pad("B", x, 0.5), pad("B", x, 1.88)]}
    xs = sorted(set(steps(0.255, 3.145) + [x]))
    return channel(terminals, blocks, met1_ys=[y], xs=xs)


def test_a_net_in_the_way_is_ripped_up_and_routed_again():
    result = route(crossing(), ["A", "B"])
    assert layers(result, "B") == {LI1}
    assert MET1 in layers(result, "A")
    assert violations(crossing().fixed + result.shapes) == []


def test_with_no_rip_up_the_same_order_fails():
    with pytest.raises(RouteError, match="net B"):
        route(crossing(), ["A", "B"], rip_ups=0)
