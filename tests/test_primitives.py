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


def _gaps_licon_to_gate(f):
    licons = _boxes(f.cell, "licon")
    gates = _boxes(f.cell, "poly")
    return min(min(abs(l[0][0] - g[1][0]), abs(g[0][0] - l[1][0])) for l in licons for g in gates)


@pytest.mark.parametrize("rule_name,gap", [("licon.11", 0.055), ("licon.11a", 0.05)])
def test_fet_spaces_licons_from_gates_by_the_rule_named(rule_name, gap):
    assert _gaps_licon_to_gate(fet("n", 0.42, gate_to_contact=rule_name)) == pytest.approx(gap, abs=1e-9)


def test_fet_refuses_an_unknown_licon_to_gate_rule():
    with pytest.raises(ValueError, match="no licon-to-gate rule"):
        fet("n", 0.42, gate_to_contact="licon.12")


@pytest.mark.parametrize("trim", ["l", "r", "lr"])
def test_trimmed_end_stops_poly7_past_its_gate(trim):
    f = fet("n", 0.42, fingers=2, contacts="-c-", trim=trim)
    (diff,) = _boxes(f.cell, "diff")
    gates = sorted(_boxes(f.cell, "poly"))
    left = gates[0][0][0] - diff[0][0]
    right = diff[1][0] - gates[-1][1][0]
    assert left == pytest.approx(0.25 if "l" in trim else 0.265, abs=1e-9)
    assert right == pytest.approx(0.25 if "r" in trim else 0.265, abs=1e-9)
    assert f.points["length"] == pytest.approx(diff[1][0] - diff[0][0], abs=1e-9)


@pytest.mark.parametrize("contacts,trim", [("cc-", "l"), ("-cc", "r"), ("-c-", "x")])
def test_trim_refuses_a_contacted_end_or_an_unknown_side(contacts, trim):
    with pytest.raises(ValueError, match="trim"):
        fet("n", 0.42, fingers=2, contacts=contacts, trim=trim)


# buf_2 leaves 0.08 um between its A gate and the output diffusion
@pytest.mark.parametrize("poly4,raises", [(0.08, False), (0.085, True)])
def test_buf_2_guards_poly4(monkeypatch, poly4, raises):
    from ebrix.cells import buf
    real = buf.rule
    monkeypatch.setattr(buf, "rule", lambda n: poly4 if n == "poly.4" else real(n))
    if raises:
        with pytest.raises(ValueError, match="poly.4"):
            buf.draw()
    else:
        buf.draw()
