import pytest

from ebrix.draw import primitives
from ebrix.draw.primitives import contact, contact_stack_y, fet, tap
from ebrix.tech import sky130


def _area(cell, layer):
    key = sky130.LAYERS[layer]
    return sum(p.area() for p in cell.polygons if (p.layer, p.datatype) == key)


def _boxes(cell, layer):
    key = sky130.LAYERS[layer]
    return [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == key]


def _with_rule(monkeypatch, name, value):
    real = primitives.rule
    monkeypatch.setattr(primitives, "rule", lambda n: value if n == name else real(n))


# a contacted column leaves 0.265 um of diffusion past the gate (licon.5a + licon + licon.11)
@pytest.mark.parametrize("poly7,raises", [(0.265, False), (0.27, True)])
def test_fet_guards_poly7(monkeypatch, poly7, raises):
    _with_rule(monkeypatch, "poly.7", poly7)
    if raises:
        with pytest.raises(ValueError, match="poly.7"):
            fet("n", 0.42)
    else:
        fet("n", 0.42)


def test_fet_gate_length_is_poly1a_and_no_shorter():
    (gate,) = _boxes(fet("n", 0.42).cell, "poly")
    assert gate[1][0] - gate[0][0] == pytest.approx(0.15, abs=1e-9)
    with pytest.raises(ValueError, match="poly.1a"):
        fet("n", 0.42, 0.145)


# 0.17 um taps: nsd.10b's 0.07011 um2 needs 0.4124 um of height
@pytest.mark.parametrize("kind", ["n", "p"])
@pytest.mark.parametrize("h,raises", [(0.415, False), (0.41, True)])
def test_tap_guards_its_area(kind, h, raises):
    if raises:
        with pytest.raises(ValueError, match="area rule"):
            tap(kind, h)
    else:
        assert _area(tap(kind, h).cell, "tap") >= 0.07011


def test_met1_pad_grows_to_met16_and_no_further():
    pad = contact("li1", "met1")
    (box,) = _boxes(pad.cell, "met1")
    w, h = box[1][0] - box[0][0], box[1][1] - box[0][1]
    assert w * h >= 0.083
    # the pad stays centred, so one grid step less at each end would be under met1.6
    assert w * (h - 0.01) < 0.083
    # met1.4 across, met1.5 along
    assert w == pytest.approx(0.17 + 2 * 0.03, abs=1e-9)
    assert h >= 0.17 + 2 * 0.06 - 1e-9


# one licon needs 0.17 um plus licon.5c's 0.06 um at each end
@pytest.mark.parametrize("w,count", [(0.29, 1), (0.285, 0), (0.63, 2), (0.625, 1)])
def test_licon_stack_keeps_licon5c(w, count):
    ys = contact_stack_y(0, w, sky130.rule("licon.5c"))
    assert len(ys) == count
    for y in ys:
        assert y >= 0.06 - 1e-9 and y + 0.17 <= w - 0.06 + 1e-9


def test_fet_licons_keep_licon5c_in_the_device():
    f = fet("n", 0.36)
    for (x0, y0), (x1, y1) in _boxes(f.cell, "licon"):
        assert y0 >= 0.06 - 1e-9 and y1 <= 0.36 - 0.06 + 1e-9


def test_fet_refuses_a_width_under_the_standard_cell_minimum():
    with pytest.raises(ValueError, match="diff/tap.2"):
        fet("n", 0.355)
