
import gdstk
import pytest

from ebrix.cells import GENERATORS
from ebrix.draw.primitives import rect
from ebrix.draw.template import edge_findings, new_cell
from ebrix.tech.sky130 import SC7T

@pytest.mark.parametrize("gen", GENERATORS, ids=lambda g: g.NAME)
def test_drawn_cells_keep_half_spacing_from_the_sides(gen):
    assert edge_findings(gen.draw()) == []


@pytest.mark.parametrize("gen", GENERATORS, ids=lambda g: g.NAME)
def test_width_is_whole_sites_and_height_is_the_template(gen):
    c = gen.draw()
    b = [p for p in c.polygons if (p.layer, p.datatype) == (235, 4)]
    (x0, y0), (x1, y1) = b[0].bounding_box()
    assert (x0, y0) == (0, 0)
    # the specification's numbers, not the template's fields that drew the cell
    assert y1 == pytest.approx(2.38, abs=1e-9)
    assert x1 == pytest.approx(gen.SITES * 0.46, abs=1e-9)


def test_template_fields_are_the_specification():
    assert (SC7T.height, SC7T.site_width, SC7T.rail_width, SC7T.grid) == (2.38, 0.46, 0.48, 0.005)
    assert SC7T.m1_tracks_in_cell == [0.51, 0.85, 1.19, 1.53, 1.87]


def _cell_with(layer, x0, y0, x1, y1):
    c = new_cell("probe", 2)
    rect(c, layer, x0, y0, x1, y1)
    return c


# poly keeps half of poly.2 (0.105 um); a shape 0.005 um nearer is a finding, at the limit it is not
@pytest.mark.parametrize("x0,found", [(0.105, False), (0.100, True)])
def test_left_side_limit(x0, found):
    assert bool(edge_findings(_cell_with("poly", x0, 1.0, x0 + 0.15, 1.3))) is found


@pytest.mark.parametrize("x1,found", [(0.92 - 0.105, False), (0.92 - 0.100, True)])
def test_right_side_limit(x1, found):
    assert bool(edge_findings(_cell_with("poly", x1 - 0.15, 1.0, x1, 1.3))) is found


@pytest.mark.parametrize("y1,found", [(2.38 - 0.135, False), (2.38 - 0.130, True)])
def test_top_edge_limit_on_diffusion(y1, found):
    assert bool(edge_findings(_cell_with("diff", 0.3, y1 - 0.5, 0.6, y1))) is found


def test_rail_metal_may_reach_the_side_but_a_wire_may_not():
    c = _cell_with("li1", 0.0, 1.0, 0.4, 1.17)       # an li1 wire to the left side
    lines = edge_findings(c)
    assert len(lines) == 1 and "li1" in lines[0] and "left side" in lines[0]


def test_edge_check_needs_one_boundary():
    c = gdstk.Cell("no_boundary")
    with pytest.raises(ValueError, match="boundary"):
        edge_findings(c)


# bottom edge: diffusion keeps half of diff/tap.3 (0.135 um)
@pytest.mark.parametrize("y0,found", [(0.135, False), (0.130, True)])
def test_bottom_edge_limit_on_diffusion(y0, found):
    lines = edge_findings(_cell_with("diff", 0.3, y0, 0.6, y0 + 0.5))
    assert bool(lines) is found
    assert all("bottom edge" in line for line in lines)


# left side, one layer at a time: half of licon.2, diff/tap.3, npc.2 and mcon.2
@pytest.mark.parametrize("layer,half", [("licon", 0.085), ("tap", 0.135), ("npc", 0.135), ("mcon", 0.095),
                                        ("li1", 0.085), ("met1", 0.07)])
@pytest.mark.parametrize("slack,found", [(0.0, False), (-0.005, True)])
def test_left_side_limit_per_layer(layer, half, slack, found):
    x0 = round(half + slack, 3)
    lines = edge_findings(_cell_with(layer, x0, 1.0, x0 + 0.17, 1.17))
    assert bool(lines) is found
    assert all(f" {layer}: " in line and "left side" in line for line in lines)


# rail metals are judged at the sides only; the other layers at the top and bottom too
@pytest.mark.parametrize("layer,found", [("licon", True), ("npc", True), ("tap", True), ("mcon", False)])
def test_top_edge_binds_layers_with_no_rail(layer, found):
    assert bool(edge_findings(_cell_with(layer, 0.4, 2.38 - 0.08 - 0.17, 0.57, 2.38 - 0.08))) is found
