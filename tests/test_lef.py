from __future__ import annotations

import os
import random
import re
from pathlib import Path

import gdstk
import klayout.db as db
import pytest

from ebrix.cli import main
from ebrix.cells import GENERATORS, inv, tap
from ebrix.draw.antenna import areas
from ebrix.draw.lef import LefError, lef_text, site_lef
from ebrix.tech.sky130 import LAYERS, METALS, SC7T

CELL = "X"
PORTS = [("A", "INPUT", "SIGNAL"), ("Y", "OUTPUT", "SIGNAL"),
         ("VPWR", "INOUT", "POWER"), ("VGND", "INOUT", "GROUND")]
# two sites: li1 bars for A and Y, met1 rails, one li1 and one met1 shape with no label,
# and one device at the top: A's licon reaches its gate, Y's licon its drain
A_BAR = (0.145, 0.50, 0.315, 1.80)
Y_BAR = (0.605, 0.50, 0.775, 2.08)
VGND_RAIL = (0.0, -0.24, 0.92, 0.24)
VPWR_RAIL = (0.0, 2.14, 0.92, 2.62)
LI1_FREE = (0.375, 0.50, 0.545, 0.90)
MET1_FREE = (0.10, 1.12, 0.80, 1.26)
DIFF = ("diff", (0.30, 1.90, 0.90, 2.10))
GATE = ("poly", (0.45, 1.55, 0.60, 2.15))
A_PAD = ("poly", (0.15, 1.55, 0.60, 1.73))
A_LICON = ("licon", (0.19, 1.60, 0.27, 1.68))
Y_LICON = ("licon", (0.65, 1.95, 0.73, 2.05))
DEVICE = [DIFF, GATE, A_PAD, A_LICON, Y_LICON]
SHAPES = [("li1", A_BAR), ("li1", Y_BAR), ("li1", LI1_FREE),
          ("met1", VGND_RAIL), ("met1", VPWR_RAIL), ("met1", MET1_FREE)] + DEVICE
LABELS = [("li1", "A", 0.23, 1.15), ("li1", "Y", 0.69, 1.15),
          ("met1", "VGND", 0.46, 0.0), ("met1", "VPWR", 0.46, 2.38)]


def _gds(path: Path, *, boundary=(0.0, 0.0, 0.92, 2.38), shapes=SHAPES, labels=LABELS,
         name: str = CELL) -> Path:
    """A flat fixture cell: boundary on prBoundary, rectangles on kit layers, labels on label purposes."""
    c = gdstk.Cell(name)
    boxes = [("prBoundary", boundary)] if boundary else []
    for layer, (x0, y0, x1, y1) in boxes + list(shapes):
        ln, dt = LAYERS[layer]
        c.add(gdstk.rectangle((x0, y0), (x1, y1), layer=ln, datatype=dt))
    for metal, text, x, y in labels:
        ln, dt = LAYERS[f"{metal}.label"]
        c.add(gdstk.Label(text, (x, y), layer=ln, texttype=dt))
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    lib.add(c)
    lib.write_gds(str(path))
    return path


def _pins(lef: str) -> list[str]:
    return re.findall(r"^  PIN (\S+)$", lef, re.M)


def _pin_block(lef: str, name: str) -> str:
    return re.search(rf"^  PIN {name}\n(.*?)^  END {name}$", lef, re.M | re.S).group(1)


def _rect(box) -> str:
    return "RECT " + " ".join(f"{v:.3f}" for v in box) + " ;"


@pytest.mark.parametrize("width, size", [(0.92, "SIZE 0.920 BY 2.380 ;"),
                                         (0.925, "SIZE 0.925 BY 2.380 ;")])
def test_size_is_the_boundary(tmp_path, width, size):
    # 0.925 is one grid step past two sites: the writer reports it as drawn.
    lef = lef_text(_gds(tmp_path / "x.gds", boundary=(0, 0, width, 2.38)), CELL, PORTS)
    assert f"  {size}" in lef.splitlines()
    assert f"  SITE {SC7T.site} ;" in lef.splitlines()


@pytest.mark.parametrize("order", [["A", "Y", "VPWR", "VGND"], ["VGND", "VPWR", "Y", "A"]])
def test_pin_order_follows_the_port_list(tmp_path, order):
    gds = _gds(tmp_path / "x.gds")
    # a schematic beside the GDS with yet another order; the writer must not follow it
    (tmp_path / "x.spice").write_text(f".subckt {CELL} Y A VGND VPWR\n.ends\n")
    ports = sorted(PORTS, key=lambda p: order.index(p[0]))
    assert _pins(lef_text(gds, CELL, ports)) == order


def test_pin_rects_obs_and_rail_use(tmp_path):
    lef = lef_text(_gds(tmp_path / "x.gds"), CELL, PORTS)
    for name, box in (("A", A_BAR), ("Y", Y_BAR)):
        block = _pin_block(lef, name)
        assert "LAYER li1 ;" in block and _rect(box) in block
        assert len(re.findall(r"^\s+RECT ", block, re.M)) == 1
    vgnd = _pin_block(lef, "VGND")
    assert "USE GROUND ;" in vgnd and "SHAPE ABUTMENT ;" in vgnd
    assert "LAYER met1 ;" in vgnd and _rect(VGND_RAIL) in vgnd
    assert "USE POWER ;" in _pin_block(lef, "VPWR")
    # unlabelled metal goes to OBS on its own layer, and only there
    obs = re.search(r"^  OBS\n(.*?)^  END$", lef, re.M | re.S).group(1)
    assert re.findall(r"LAYER (\S+) ;\n\s+(RECT [^;]*;)", obs) == [
        ("li1", _rect(LI1_FREE)), ("met1", _rect(MET1_FREE))]
    assert lef.count(_rect(LI1_FREE)) == 1 and lef.count(_rect(MET1_FREE)) == 1


def test_missing_file(tmp_path):
    gds = tmp_path / "none.gds"
    with pytest.raises(LefError, match=re.escape(str(gds))):
        lef_text(gds, CELL, PORTS)


def test_garbled_gds_random_bytes(tmp_path):
    gds = tmp_path / "noise.gds"
    gds.write_bytes(random.Random(130).randbytes(4096))
    with pytest.raises(LefError, match=rf"{re.escape(str(gds))}: cannot read GDS"):
        lef_text(gds, CELL, PORTS)


def test_garbled_gds_truncated(tmp_path):
    whole = _gds(tmp_path / "whole.gds").read_bytes()
    gds = tmp_path / "half.gds"
    gds.write_bytes(whole[:len(whole) // 2])
    with pytest.raises(LefError, match=rf"{re.escape(str(gds))}: cannot read GDS"):
        lef_text(gds, CELL, PORTS)


def test_no_such_cell(tmp_path):
    with pytest.raises(LefError, match="no cell named Z"):
        lef_text(_gds(tmp_path / "x.gds"), "Z", PORTS)


@pytest.mark.parametrize("kw, msg", [
    (dict(boundary=None), "X: no boundary"),
    (dict(boundary=(0.46, 0, 1.38, 2.38)), "X: the boundary does not start at the origin"),
    (dict(shapes=SHAPES + [("prBoundary", (0.92, 0, 1.38, 1.0))]), "X: the boundary .* is not one rectangle"),
])
def test_bad_boundary(tmp_path, kw, msg):
    with pytest.raises(LefError, match=msg):
        lef_text(_gds(tmp_path / "x.gds", **kw), CELL, PORTS)


def test_port_with_no_label(tmp_path):
    gds = _gds(tmp_path / "x.gds", labels=[lb for lb in LABELS if lb[1] != "Y"])
    with pytest.raises(LefError, match=r"no label for port\(s\) Y\b"):
        lef_text(gds, CELL, PORTS)


def test_label_that_is_no_port(tmp_path):
    gds = _gds(tmp_path / "x.gds", labels=LABELS + [("li1", "B", 0.46, 0.70)])
    with pytest.raises(LefError, match="label B on li1 is no port"):
        lef_text(gds, CELL, PORTS)


def test_port_labelled_on_two_metals(tmp_path):
    # a second A label on the met1 shape that has none
    gds = _gds(tmp_path / "x.gds", labels=LABELS + [("met1", "A", 0.46, 1.19)])
    with pytest.raises(LefError, match="A is labelled on both li1 and met1"):
        lef_text(gds, CELL, PORTS)


@pytest.mark.parametrize("dx", [0.005, 0.001])
def test_label_off_its_shape(tmp_path, dx):
    # the A bar's right edge is at 0.315; a label past it is on no li1
    x = round(A_BAR[2] + dx, 3)
    gds = _gds(tmp_path / "x.gds", labels=[("li1", "A", x, 1.15)] + LABELS[1:])
    with pytest.raises(LefError, match=rf"label A at {x:.3f},1.150 is on no li1 shape"):
        lef_text(gds, CELL, PORTS)


def test_label_on_the_shape_edge(tmp_path):
    # on the edge is on the shape: just inside the limit
    gds = _gds(tmp_path / "x.gds", labels=[("li1", "A", A_BAR[2], 1.15)] + LABELS[1:])
    assert _rect(A_BAR) in _pin_block(lef_text(gds, CELL, PORTS), "A")


@pytest.fixture(scope="module")
def drawn(tmp_path_factory) -> Path:
    out = tmp_path_factory.mktemp("draw") / "out"
    assert main(["draw", str(out)]) == 0
    return out


def test_draw_writes_one_gds_and_lef_per_generator(drawn):
    names = {g.NAME for g in GENERATORS}
    assert {p.stem for p in (drawn / "gds").iterdir()} == names
    assert {p.stem for p in (drawn / "lef").iterdir()} == names
    assert {p.suffix for p in (drawn / "gds").iterdir()} == {".gds"}
    assert {p.suffix for p in (drawn / "lef").iterdir()} == {".lef"}
    for name in names:
        assert (drawn / "lef" / f"{name}.lef").read_text().startswith("# Generated by ebrix draw")
    assert (drawn / "techlef" / f"{SC7T.library}.tlef").is_file()


def test_draw_inv_1_lef(drawn):
    lef = (drawn / "lef" / f"{inv.NAME}.lef").read_text()
    assert _pins(lef) == ["A", "Y", "VPWR", "VGND"]
    assert "  SIZE 1.380 BY 2.380 ;" in lef.splitlines()


def test_draw_twice_gives_the_same_gds(drawn, tmp_path):
    again = tmp_path / "again"
    assert main(["draw", str(again)]) == 0
    for g in GENERATORS:
        assert (again / "gds" / f"{g.NAME}.gds").read_bytes() == (drawn / "gds" / f"{g.NAME}.gds").read_bytes()


def _layer_region(ly: db.Layout, cell: db.Cell, pred) -> db.Region:
    reg = db.Region()
    for idx in ly.layer_indexes():
        if pred(ly.get_info(idx)):
            reg.insert(cell.begin_shapes_rec(idx))
    return reg.merged()


@pytest.mark.parametrize("name", [g.NAME for g in GENERATORS])
def test_lef_read_back_covers_the_metal(drawn, name):
    lef_ly = db.Layout()
    lef_ly.read(str(drawn / "lef" / f"{name}.lef"), db.LoadLayoutOptions())
    gds_ly = db.Layout()
    gds_ly.read(str(drawn / "gds" / f"{name}.gds"))
    lc, gc = lef_ly.cell(name), gds_ly.cell(name)
    assert lc is not None and gc is not None
    assert lef_ly.dbu == gds_ly.dbu
    for m in METALS:
        # klayout names the LEF purposes "li1.PIN" and "li1.OBS"
        lef_m = _layer_region(lef_ly, lc, lambda i: i.name in (f"{m}.PIN", f"{m}.OBS"))
        gds_m = _layer_region(gds_ly, gc, lambda i: (i.layer, i.datatype) == LAYERS[m])
        assert not gds_m.is_empty(), f"{name}: no {m} in the GDS"
        assert (gds_m - lef_m).is_empty(), f"{name}: {m} in the GDS that no PIN or OBS covers"
        assert (lef_m - gds_m).is_empty(), f"{name}: PIN or OBS on {m} where the GDS has none"


def _macro_line(lef: str, word: str) -> str:
    (line,) = [x.strip() for x in lef.splitlines() if x.strip().startswith(word + " ")]
    return line


@pytest.mark.parametrize("direction", ["INPUT", "OUTPUT", "INOUT"])
def test_direction_and_use_follow_the_port_list(tmp_path, direction):
    ports = [("A", direction, "SIGNAL")] + PORTS[1:]
    # a diffusion under the A bar, so that A holds a gate and a diffusion in every direction
    shapes = SHAPES + [("diff", (0.15, 0.95, 0.31, 1.10)), ("licon", (0.19, 0.98, 0.27, 1.06))]
    block = _pin_block(lef_text(_gds(tmp_path / "x.gds", shapes=shapes), CELL, ports), "A")
    assert f"DIRECTION {direction} ;" in block.split("\n")[0]
    assert "USE SIGNAL ;" in block


@pytest.mark.parametrize("cls", ["CORE", "CORE WELLTAP", "CORE SPACER"])
def test_class_is_the_generators(tmp_path, cls):
    assert _macro_line(lef_text(_gds(tmp_path / "x.gds"), CELL, PORTS, cls=cls), "CLASS") == f"CLASS {cls} ;"


def test_drawn_classes(drawn):
    assert _macro_line((drawn / "lef" / f"{tap.NAME}.lef").read_text(), "CLASS") == "CLASS CORE WELLTAP ;"
    assert _macro_line((drawn / "lef" / f"{inv.NAME}.lef").read_text(), "CLASS") == "CLASS CORE ;"


def test_macro_symmetry_and_site(tmp_path):
    lef = lef_text(_gds(tmp_path / "x.gds"), CELL, PORTS)
    assert _macro_line(lef, "SYMMETRY") == "SYMMETRY X Y ;"
    assert _macro_line(lef, "SITE") == "SITE ebrix_sc7t_site ;"
    assert _macro_line(lef, "ORIGIN") == "ORIGIN 0.000 0.000 ;"


def test_site_is_the_specifications():
    lines = [x.strip() for x in site_lef().splitlines()]
    assert "SITE ebrix_sc7t_site" in lines
    assert "SIZE 0.460 BY 2.380 ;" in lines
    assert "CLASS CORE ;" in lines and "SYMMETRY Y ;" in lines


def _antenna(lef: str, pin: str) -> dict[str, str]:
    return dict(re.findall(r"^    (ANTENNA\w+) (\S+) ;$", _pin_block(lef, pin), re.M))


def test_antenna_of_the_fixture(tmp_path):
    # gate 0.15 x 0.20 (poly column over the diffusion); drain 0.60..0.90 x 0.20
    lef = lef_text(_gds(tmp_path / "x.gds"), CELL, PORTS)
    assert _antenna(lef, "A") == {"ANTENNAGATEAREA": "0.030000"}
    assert _antenna(lef, "Y") == {"ANTENNADIFFAREA": "0.060000"}
    assert _antenna(lef, "VPWR") == {} and _antenna(lef, "VGND") == {}
    # the kit's form: after USE, before PORT, with no LAYER
    assert _pin_block(lef, "A").split("\n")[:4] == [
        "    DIRECTION INPUT ;", "    USE SIGNAL ;", "    ANTENNAGATEAREA 0.030000 ;", "    PORT"]


# Y's drain contact taken away; Y reaches the source instead, 0.30..0.45 x 0.20, through met1
THROUGH_MET1 = [s for s in SHAPES if s != Y_LICON] + [
    ("li1", (0.32, 1.92, 0.43, 2.08)), ("licon", (0.34, 1.95, 0.42, 2.05)),
    ("mcon", (0.34, 1.95, 0.42, 2.05)), ("met1", (0.32, 1.92, 0.76, 2.08)),
    ("mcon", (0.65, 1.95, 0.73, 2.05))]


@pytest.mark.parametrize("shapes, labels, pin, figures", [
    (THROUGH_MET1, LABELS, "Y", {"ANTENNADIFFAREA": "0.030000"}),
    # a second Y label on the same net counts its diffusion once
    (THROUGH_MET1, LABELS + [("li1", "Y", 0.375, 2.0)], "Y", {"ANTENNADIFFAREA": "0.030000"}),
    # one grid step of poly over the diffusion is a gate: 0.15 x 0.005
    ([s for s in SHAPES if s != GATE] + [("poly", (0.45, 1.55, 0.60, 1.905))], LABELS, "A",
     {"ANTENNAGATEAREA": "0.000750"}),
])
def test_antenna_follows_the_nets(tmp_path, shapes, labels, pin, figures):
    lef = lef_text(_gds(tmp_path / "x.gds", shapes=shapes, labels=labels), CELL, PORTS)
    assert _antenna(lef, pin) == figures


@pytest.mark.parametrize("drop, add, ports, msg", [
    (A_LICON, [], PORTS, "X/A: no gate area"),
    # the gate column stops on the diffusion's edge: no channel
    (GATE, [("poly", (0.45, 1.55, 0.60, 1.90))], PORTS, "X/A: no gate area"),
    (DIFF, [], PORTS, "X/A: no gate area"),
    (Y_LICON, [], PORTS, "X/Y: no source or drain diffusion"),
    (A_LICON, [], [("A", "INOUT", "SIGNAL")] + PORTS[1:], "X/A: no gate area and no diffusion"),
])
def test_signal_pin_with_no_antenna_area(tmp_path, drop, add, ports, msg):
    shapes = [s for s in SHAPES if s != drop] + add
    with pytest.raises(LefError, match=msg):
        lef_text(_gds(tmp_path / "x.gds", shapes=shapes), CELL, ports)


def test_met1_path_with_a_missing_mcon(tmp_path):
    shapes = [s for s in THROUGH_MET1 if s != ("mcon", (0.65, 1.95, 0.73, 2.05))]
    with pytest.raises(LefError, match="X/Y: no source or drain diffusion"):
        lef_text(_gds(tmp_path / "x.gds", shapes=shapes), CELL, PORTS)


# Hand figures from the generators' device sizes, with licon.1 0.17, licon.5a 0.04,
# licon.11 0.055 and licon.11a 0.05 um from the kit's rule table:
# inv_1   A: N 0.52 and P 0.79 gates of 0.15: (0.52 + 0.79) x 0.15 = 0.1965
#         Y: drain from the gate to the diffusion end, licon.11 + licon.1 + licon.5a
#            = 0.265 wide: 0.265 x (0.52 + 0.79) = 0.34715
# buf_2   A: input N 0.42 and P 0.62 gates: (0.42 + 0.62) x 0.15 = 0.156
#         X: the drain shared by the two output fingers, licon.11a + licon.1 + licon.11a
#            = 0.27 wide: 0.27 x (0.52 + 0.79) = 0.3537
# tie_1   HI: P drain 0.265 x 0.42 = 0.1113 and the N gate 0.42 x 0.15 = 0.063 it drives
#         LO: N drain 0.265 x 0.42 = 0.1113 and the P gate 0.42 x 0.15 = 0.063
@pytest.mark.parametrize("cell, pin, figures", [
    ("inv_1", "A", {"ANTENNAGATEAREA": 0.1965}),
    ("inv_1", "Y", {"ANTENNADIFFAREA": 0.34715}),
    ("buf_2", "A", {"ANTENNAGATEAREA": 0.156}),
    ("buf_2", "X", {"ANTENNADIFFAREA": 0.3537}),
    ("tie_1", "HI", {"ANTENNAGATEAREA": 0.063, "ANTENNADIFFAREA": 0.1113}),
    ("tie_1", "LO", {"ANTENNAGATEAREA": 0.063, "ANTENNADIFFAREA": 0.1113}),
])
def test_drawn_antenna_by_hand(drawn, cell, pin, figures):
    lef = (drawn / "lef" / f"{SC7T.library}__{cell}.lef").read_text()
    assert _antenna(lef, pin) == {k: f"{v:.6f}" for k, v in figures.items()}


@pytest.mark.parametrize("name", [g.NAME for g in GENERATORS])
def test_rails_carry_no_antenna(drawn, name):
    lef = (drawn / "lef" / f"{name}.lef").read_text()
    assert _antenna(lef, "VPWR") == {} and _antenna(lef, "VGND") == {}


KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"


@pytest.mark.parametrize("cell, pin", [("inv_1", "A"), ("inv_1", "Y"), ("buf_2", "A"), ("buf_2", "X")])
def test_counts_as_the_kit_does(cell, pin):
    # the kit's own drawing, measured here, against the figure in the kit's LEF
    name = f"sky130_fd_sc_hd__{cell}"
    macro = re.search(rf"^MACRO {name}\n(.*?)^END {name}$", (KIT / "lef" / "sky130_fd_sc_hd.lef").read_text(),
                      re.M | re.S).group(1)
    word, value = re.search(r"(ANTENNA\w+) (\S+) ;", _pin_block(macro, pin)).groups()
    ly = db.Layout()
    ly.read(str(KIT / "gds" / "sky130_fd_sc_hd.gds"))
    top = ly.cell(name)
    li1 = db.Region(top.begin_shapes_rec(ly.find_layer(*LAYERS["li1"])))
    texts = db.Texts(top.begin_shapes_rec(ly.find_layer(*LAYERS["li1.label"]))).with_text(pin, False)
    gate, diff = areas(ly, top, {pin: ("li1", li1.merged().interacting(texts))})[pin]
    assert f"{gate if word == 'ANTENNAGATEAREA' else diff:.6f}" == value


# the LEF's ORIGIN is 0 0: a boundary off the origin in either axis would offset the macro from its GDS
@pytest.mark.parametrize("boundary", [(0.0, 0.005, 0.92, 2.385), (0.0, -0.005, 0.92, 2.375),
                                      (0.005, 0.0, 0.925, 2.38)])
def test_boundary_off_the_origin_in_either_axis(tmp_path, boundary):
    with pytest.raises(LefError, match="X: the boundary does not start at the origin"):
        lef_text(_gds(tmp_path / "x.gds", boundary=boundary), CELL, PORTS)


def test_dff_ppc_1_pins_in_the_generator_order_with_their_antenna_areas(drawn):
    from ebrix.cells import dff_ppc

    lef = (drawn / "lef" / f"{dff_ppc.NAME}.lef").read_text()
    assert _pins(lef) == ["D", "CLK", "Q", "VPWR", "VGND"]
    directions = {name: re.search(r"DIRECTION (\w+) ;", _pin_block(lef, name)).group(1) for name in _pins(lef)}
    assert directions == {"D": "INPUT", "CLK": "INPUT", "Q": "OUTPUT", "VPWR": "INOUT", "VGND": "INOUT"}
    # by hand: D's diffusion runs from licon.5a left of its licon column to the master gate, in both rows;
    # CLK gates one N and one P of 0.42 um; Q's drain runs from the output gate to licon.5a past its column
    p = dff_ppc.plan()
    clock, latch, output = p.chains
    d_width = (latch.x[0] - 0.075) - (latch.nodes[0] - 0.085 - 0.04)
    q_width = (output.nodes[2] + 0.085 + 0.04) - (output.x[0] + 0.075)
    assert _antenna(lef, "D") == {"ANTENNADIFFAREA": f"{d_width * (0.36 + 0.47):.6f}"}
    assert _antenna(lef, "CLK") == {"ANTENNAGATEAREA": f"{(0.42 + 0.42) * 0.15:.6f}"}
    assert _antenna(lef, "Q") == {"ANTENNADIFFAREA": f"{q_width * (0.52 + 0.79):.6f}"}


def test_an_input_on_diffusion_alone_is_refused_unless_the_generator_names_it(tmp_path):
    # the fixture's A reaches the gate; moved onto Y's drain it reaches only diffusion
    shapes = [s for s in SHAPES if s != A_LICON]
    labels = [(m, "A" if t == "Y" else t, x, y) for m, t, x, y in LABELS if t != "A"]
    ports = [("A", "INPUT", "SIGNAL")] + [p for p in PORTS if p[0] not in ("A", "Y")]
    with pytest.raises(LefError, match="X/A: no gate area"):
        lef_text(_gds(tmp_path / "x.gds", shapes=shapes, labels=labels), CELL, ports)
    lef = lef_text(_gds(tmp_path / "y.gds", shapes=shapes, labels=labels), CELL, ports, diffusion_inputs=frozenset({"A"}))
    assert _antenna(lef, "A") == {"ANTENNADIFFAREA": "0.060000"}
