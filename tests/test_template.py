"""The template's edge rule and the stand-in for signoff's cell-size rows."""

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
    assert y1 == pytest.approx(SC7T.height, abs=1e-9)
    assert (x1 / SC7T.site_width) == pytest.approx(gen.SITES, abs=1e-9)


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
