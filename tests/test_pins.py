from __future__ import annotations

import re
import shutil
from pathlib import Path

import gdstk
import klayout.db as db
import pytest

from ebrix.checks.hit_points import LI1, MET1, pin_level, track_positions
from ebrix.cli import main
from ebrix.tech.sky130 import LAYERS, rule
from fixtures.cut_kit_fixtures import NO_OUTLINE, TWO_ROWS, write_library

ROOT = Path(__file__).resolve().parents[1]
INV = "ebrix_sc7t__inv_1"


def pins(capsys, *args) -> tuple[int, list[str], str]:
    code = main(["pins", *map(str, args)])
    captured = capsys.readouterr()
    return code, captured.out.splitlines(), captured.err


def judged(capsys, *args) -> list[str]:
    code, out, err = pins(capsys, *args)
    assert code != 2, err
    return out


Box = tuple[float, float, float, float]


Label = tuple[str, float, float]


def cell_library(tmp_path: Path, shapes: dict[str, list[Box]], labels: dict[str, Label | list[Label]],
                 ports: dict[str, str] | None = None) -> Path:
    """A three-site cell of ours, c_1, with boxes by layer name, labels by layer name, and a LEF
    PIN for each label (or for each entry of `ports`, name: 'USE LAYER ...')."""
    cell = gdstk.Cell("c_1")
    cell.add(gdstk.rectangle((0, 0), (1.38, 2.38), *LAYERS["prBoundary"]))
    for name, boxes in shapes.items():
        layer, datatype = LAYERS[name]
        for x0, y0, x1, y1 in boxes:
            cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))
    labels = {name: found if isinstance(found, list) else [found] for name, found in labels.items()}
    for name, found in labels.items():
        layer, datatype = LAYERS[name]
        for text, x, y in found:
            cell.add(gdstk.Label(text, (x, y), layer=layer, texttype=datatype))
    if ports is None:
        ports = {text: f"SIGNAL {name.split('.')[0]}" for name, found in labels.items() for text, _, _ in found}
    lef = ""
    for pin, spec in ports.items():
        use, *layers = spec.split()
        lef += f"  PIN {pin}\n    USE {use} ;\n    PORT\n"
        lef += "".join(f"      LAYER {layer} ;\n        RECT 0.000 0.000 0.170 0.170 ;\n" for layer in layers)
        lef += f"    END\n  END {pin}\n"
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    (tmp_path / "lib" / "gds").mkdir(parents=True)
    (tmp_path / "lib" / "lef").mkdir()
    library.write_gds(str(tmp_path / "lib" / "gds" / "c_1.gds"))
    (tmp_path / "lib" / "lef" / "c_1.lef").write_text(
        "VERSION 5.7 ;\nMACRO c_1\n  CLASS CORE ;\n  ORIGIN 0 0 ;\n  SIZE 1.380 BY 2.380 ;\n"
        f"  SITE ebrix_sc7t_site ;\n{lef}END c_1\nEND LIBRARY\n")
    shutil.copy(ROOT / "tracks.toml", tmp_path / "tracks.toml")
    return tmp_path / "lib"


def li1_pin(li1: list[Box], **more: list[Box]) -> tuple[dict[str, list[Box]], dict[str, tuple[str, float, float]]]:
    """Pin A drawn as li1 boxes, each also on li1's pin purpose, labelled inside the first."""
    x0, y0, x1, y1 = li1[0]
    return {"li1": li1, "li1.pin": li1, **more}, {"li1.label": ("A", (x0 + x1) / 2, (y0 + y1) / 2)}


def count(tmp_path, capsys, li1: list[Box], **more: list[Box]) -> str:
    lib = cell_library(tmp_path, *li1_pin(li1, **more))
    (line,) = judged(capsys, lib, "--all")
    return line.split(" ", 2)[2]


# the crossing of the li1 x-track at 0.690 um and the met1 y-track at 0.850 um; an mcon there
# spans 0.605 to 0.775 by 0.765 to 0.935 um
MCON = (0.605, 0.765, 0.775, 0.935)


def test_rule_values_used_are_the_tables():
    assert (rule(LI1.cut_width), rule(LI1.cut_spacing), rule(LI1.inside_enclosure)) == (0.17, 0.19, 0.0)
    assert [rule(name) for name in LI1.landing_enclosure] == [0.03, 0.06] and rule(LI1.landing_spacing) == 0.14
    assert (rule(MET1.cut_width), rule(MET1.cut_spacing)) == (0.15, 0.17)
    assert [rule(name) for name in MET1.patch] == [0.055, 0.085] and rule(MET1.patch_spacing) == 0.14
    assert [rule(name) for name in MET1.landing_enclosure] == [0.055, 0.085] and rule(MET1.landing_spacing) == 0.14


# ct.4: the mcon lies inside the pin's li1; li1 edge on the mcon's edge, and 0.005 um inside it
@pytest.mark.parametrize("li1, said", [
    ((0.605, 0.765, 0.775, 1.275), "hit-points: 2 legal of 2 on track"),
    ((0.605, 0.770, 0.775, 1.275), "few-hit-points: 1 legal of 1 on track"),
    ((0.605, 0.765, 0.775, 1.270), "few-hit-points: 1 legal of 1 on track"),
    ((0.610, 0.765, 0.775, 1.275), "few-hit-points: 0 legal of 0 on track"),
    ((0.605, 0.765, 0.770, 1.275), "few-hit-points: 0 legal of 0 on track"),
])
def test_mcon_inside_the_pins_li1(tmp_path, capsys, li1, said):
    assert count(tmp_path, capsys, [li1]) == said


# an mcon that fits only where two li1 boxes of the pin meet is inside the pin
def test_mcon_across_two_li1_boxes_of_the_pin(tmp_path, capsys):
    assert count(tmp_path, capsys, [(0.605, 0.765, 0.775, 0.85), (0.605, 0.85, 0.775, 0.935)]) == \
        "few-hit-points: 1 legal of 1 on track"


# met1.2 and met1.5: the landing is the mcon grown 0.060 um one way and 0.030 um the other. Across
# (0.545 to 0.835 by 0.735 to 0.965 um) or along y (0.575 to 0.805 by 0.705 to 0.995 um); a met1
# shape beside it blocks one way at 0.135 um, and the other way is tried at the limit and 0.005 um
# under it, in both orders.
def across(right: float, top: float) -> list[Box]:
    return [(right, 0.6, right + 0.2, 1.1), (0.4, top, 0.9, top + 0.2)]


@pytest.mark.parametrize("met1, legal", [
    (across(0.835 + 0.14, 0.995 + 0.135), True),
    (across(0.835 + 0.135, 0.995 + 0.135), False),
    (across(0.835 + 0.135, 0.995 + 0.14), True),
    (across(0.835 + 0.135, 0.995 + 0.135 - 0.005), False),
])
def test_landing_keeps_met1_spacing_either_way(tmp_path, capsys, met1, legal):
    said = count(tmp_path, capsys, [MCON], met1=[tuple(round(v, 3) for v in box) for box in met1])
    assert said == ("few-hit-points: 1 legal of 1 on track" if legal
                    else "few-hit-points: 0 legal of 1 on track (met1.2 rules out 1)")


# met1.2 by the kit deck's Euclidean distance: a met1 corner diagonal to the landing across, d um
# away in x and in y (0.141 um at 0.100, 0.134 um at 0.095); a met1 below blocks the landing along y
@pytest.mark.parametrize("d, legal", [(0.1, True), (0.095, False)])
def test_landing_spacing_is_euclidean_at_a_corner(tmp_path, capsys, d, legal):
    met1 = [(0.835 + d, 0.965 + d, 1.2, 1.4), (0.3, 0.37, 1.0, 0.57)]
    said = count(tmp_path, capsys, [MCON], met1=[tuple(round(v, 3) for v in box) for box in met1])
    assert said.startswith("few-hit-points: 1 legal" if legal else "few-hit-points: 0 legal")


# mcon.2: the mcon keeps 0.190 um to the cell's own mcons
@pytest.mark.parametrize("gap, legal", [(0.19, True), (0.185, False)])
def test_mcon_keeps_mcon_spacing(tmp_path, capsys, gap, legal):
    other = (round(0.775 + gap, 3), 0.765, round(0.945 + gap, 3), 0.935)
    said = count(tmp_path, capsys, [MCON], mcon=[other])
    assert said == ("few-hit-points: 1 legal of 1 on track" if legal
                    else "few-hit-points: 0 legal of 1 on track (mcon.2 rules out 1)")


# met1 joined to the pin through an mcon on its own li1 is its own net, and a landing may touch it;
# the same met1 with no mcon under it is another net's
@pytest.mark.parametrize("joined, said", [
    (True, "few-hit-points: 1 legal of 2 on track (mcon.2 rules out 1)"),
    (False, "few-hit-points: 0 legal of 2 on track (met1.2 rules out 2)"),
])
def test_own_met1_is_no_obstacle(tmp_path, capsys, joined, said):
    li1 = [MCON, (0.605, 0.765, 1.5, 0.935)]
    mcon = [(1.245, 0.765, 1.415, 0.935)] if joined else []
    assert count(tmp_path, capsys, li1, mcon=mcon, met1=[(0.7, 0.735, 1.5, 0.965)]) == said


# a pin with exactly two legal hit points passes; with one of them ruled out, it is a finding
def test_inv_a_has_exactly_two_and_one_ruled_out_leaves_one(ours, capsys):
    assert f"pins {INV}/A hit-points: 2 legal of 2 on track" in judged(capsys, ours, "--all")
    gds = ours / "gds" / f"{INV}.gds"
    layout = db.Layout()
    layout.read(str(gds))
    # a met1 shape 0.100 um above the upper landing at 1.190 um, both ways
    layout.top_cell().shapes(layout.layer(*LAYERS["met1"])).insert(db.DBox(0.4, 1.435, 1.0, 1.6))
    layout.write(str(gds))
    assert pins(capsys, ours) [:2] == (1, [f"pins {INV}/A few-hit-points: 1 legal of 2 on track (met1.2 rules out 1)"])


def test_our_library_has_two_legal_hit_points_on_every_signal_pin(ours, capsys):
    code, out, err = pins(capsys, ours, "--all")
    assert code == 0 and all(" hit-points: " in line for line in out), out
    assert {line.split()[1] for line in out} == {
        f"ebrix_sc7t__{pin}" for pin in ("inv_1/A", "inv_1/Y", "buf_2/A", "buf_2/X", "tie_1/HI", "tie_1/LO",
                                         "dff_ppc_1/CLK", "dff_ppc_1/D", "dff_ppc_1/Q")}
    assert "9 pins judged" in err


# met1 pins, one level up: a via (0.150 um) on the crossing of the met2 x-track at 0.230 um and the
# met1 y-track at 1.530 um spans 0.155 to 0.305 by 1.455 to 1.605 um
VIA = (0.155, 1.455, 0.305, 1.605)


def met1_count(tmp_path, capsys, pin: list[Box], **more: list[Box]) -> str:
    x0, y0, x1, y1 = pin[0]
    shapes = {"met1": pin + more.pop("met1", []), "met1.pin": pin, **more}
    lib = cell_library(tmp_path, shapes, {"met1.label": ("A", (x0 + x1) / 2, (y0 + y1) / 2)})
    (line,) = judged(capsys, lib, "--all")
    return line.split(" ", 2)[2]


@pytest.mark.parametrize("met1, on_track", [(VIA, 1), ((0.16, 1.455, 0.305, 1.605), 0),
                                            ((0.155, 1.455, 0.305, 1.6), 0)])
def test_via_inside_the_pins_met1(tmp_path, capsys, met1, on_track):
    assert met1_count(tmp_path, capsys, [met1]) == \
        f"few-hit-points: {on_track} legal of {on_track} on track (a met1 pin, by via to met2)"


# via.4a and via.5a on met1, met2.4 and met2.5 on met2: the enclosure is the via grown 0.085 um one
# way and 0.055 um the other, across (0.070 to 0.390 by 1.400 to 1.660 um) or along y (0.100 to
# 0.360 by 1.370 to 1.690 um); a shape above blocks the way along y at 0.135 um
@pytest.mark.parametrize("layer, rule_name", [("met1", "met1.2"), ("met2", "met2.2")])
@pytest.mark.parametrize("gap, legal", [(0.14, True), (0.135, False)])
def test_via_enclosures_keep_spacing_either_way(tmp_path, capsys, layer, rule_name, gap, legal):
    right = round(0.39 + gap, 3)
    blocks = [(right, 1.2, right + 0.2, 1.9), (0.0, 1.825, 0.2, 2.0)]
    said = met1_count(tmp_path, capsys, [VIA], **{layer: blocks})
    assert said == ("few-hit-points: 1 legal of 1 on track (a met1 pin, by via to met2)" if legal else
                    f"few-hit-points: 0 legal of 1 on track (a met1 pin, by via to met2; {rule_name} rules out 1)")


@pytest.mark.parametrize("gap, legal", [(0.17, True), (0.165, False)])
def test_via_keeps_via_spacing(tmp_path, capsys, gap, legal):
    other = (round(0.305 + gap, 3), 1.455, round(0.455 + gap, 3), 1.605)
    said = met1_count(tmp_path, capsys, [VIA], via=[other])
    assert said.startswith("few-hit-points: 1 legal" if legal else "few-hit-points: 0 legal")
    assert ("via.2 rules out 1" in said) is not legal


# the kit labels some met1 ports on the li1 below: the met1 joined to that li1 through an mcon,
# here with vias on the met2 x-tracks at 0.230 and 0.690 um
@pytest.mark.parametrize("mcon, said", [
    ([MCON], "hit-points: 2 legal of 2 on track (a met1 pin, by via to met2)"),
    ([], "no-pin-label: LEF PIN on met1 has no met1 label (68/5) in the GDS, so it is not judged")])
def test_met1_port_labelled_on_li1_is_judged_on_its_met1(tmp_path, capsys, mcon, said):
    shapes = {"li1": [MCON], "li1.pin": [MCON], "mcon": mcon, "met1": [(0.155, 0.735, 0.8, 0.965)]}
    lib = cell_library(tmp_path, shapes, {"li1.label": ("A", 0.69, 0.85)}, {"A": "SIGNAL met1"})
    assert judged(capsys, lib, "--all") == [f"pins c_1/A {said}"]


# the lowest of a port's layers that a cut reaches, in either order; supply pins are not judged
def test_port_layer_and_supply_pins(tmp_path, capsys):
    assert pin_level(("li1", "met1")) is LI1 and pin_level(("met1", "li1")) is LI1
    assert pin_level(("nwell", "met1")) is MET1 and pin_level(("met2",)) is None
    shapes, labels = li1_pin([(0.605, 0.765, 0.775, 1.275)])
    lib = cell_library(tmp_path, shapes, labels, {"A": "SIGNAL met1 li1", "VPWR": "POWER li1", "VGND": "GROUND li1",
                                                  "B": "SIGNAL met3 met2"})
    assert judged(capsys, lib, "--all") == [
        "pins c_1/A hit-points: 2 legal of 2 on track",
        "pins c_1/B port-layer: LEF port on met3 met2, neither li1 nor met1, so its hit points are not judged"]


# a pin with labels on no pin shape is placed at its label of least x, in either order
@pytest.mark.parametrize("labels", [[("B", 1.0, 1.5), ("B", 0.9, 1.6)], [("B", 0.9, 1.6), ("B", 1.0, 1.5)]])
def test_labels_and_pin_shapes_missing(tmp_path, capsys, labels):
    shapes = {"li1": [MCON], "li1.pin": [MCON]}
    lib = cell_library(tmp_path, shapes, {"li1.label": labels}, {"A": "SIGNAL li1", "B": "SIGNAL li1"})
    assert pins(capsys, lib)[:2] == (1, [
        "pins c_1/A no-pin-label: LEF PIN on li1 has no li1 label (67/5) in the GDS, so it is not judged",
        "pins c_1/B no-pin-shape: label on no li1 pin shape (67/16) at 0.900,1.600 um"])


def test_track_positions():
    assert track_positions(0, 1000, 230, 460) == [230, 690]
    assert track_positions(230, 690, 230, 460) == [230, 690]
    assert track_positions(231, 689, 230, 460) == []
    assert track_positions(-500, 0, 230, 460) == [-230]


def test_json_and_all(ours, capsys):
    code, out, _ = pins(capsys, ours, "--all", "--json")
    assert code == 0 and len(out) == 9 and all('"rule": "hit-points"' in line for line in out)


def error(capsys, *args) -> str:
    code, out, err = pins(capsys, *args)
    assert (code, out) == (2, []), err
    return err.strip().splitlines()[-1]


def test_missing_or_garbled_inputs_exit_2(ours, tmp_path, capsys):
    assert "no such library folder" in error(capsys, tmp_path / "nokit")
    assert "cannot read tracks" in error(capsys, ours, "--tracks", tmp_path / "nokit.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("library = \"ebrix_sc7t\"\n[layer.li1\n")
    assert "not TOML" in error(capsys, ours, "--tracks", garbled)
    no_met2 = tmp_path / "no_met2.toml"
    no_met2.write_text(re.sub(r"\[layer\.met2\][^\[]*", "", (ROOT / "tracks.toml").read_text()))
    assert "no layer.met2" in error(capsys, ours, "--tracks", no_met2)


def test_garbled_gds_exits_2(ours, capsys):
    (ours / "gds" / f"{INV}.gds").write_bytes(b"not a GDS file at all")
    assert "cannot read GDS" in error(capsys, ours)


def test_garbled_lef_exits_2(ours, capsys):
    (ours / "lef" / f"{INV}.lef").write_text("MACRO broken\n  SIZE 1 BY ;\n")
    assert "LEF" in error(capsys, ours)


def test_no_lef_exits_2(ours, capsys):
    shutil.rmtree(ours / "lef")
    shutil.rmtree(ours / "techlef")
    assert "no SITE" in error(capsys, ours)


def test_no_gds_exits_2(ours, capsys):
    shutil.rmtree(ours / "gds")
    assert "no GDS file, so no pin can be judged" in error(capsys, ours)


def test_help_names_the_shapes_it_reads(capsys):
    with pytest.raises(SystemExit):
        main(["pins", "--help"])
    text = " ".join(capsys.readouterr().out.split())
    for said in ("USE (POWER and GROUND pins are not judged)", "PORT layers", "(67/16, 68/16)", "(67/20, 68/20)",
                 "mcon (67/44)", "via (68/44)", "met2 (69/20)"):
        assert said in text


# the kit's cut cells: the two-row cell's A is li1 from x 2.970 to 3.290 um (no track fits an mcon),
# its X has two; tap_1 has only supply pins
def test_kit_cut_cells(tmp_path, capsys):
    lib = write_library(tmp_path / "kit")
    code, out, err = pins(capsys, lib, "--all")
    assert code == 1
    assert out == [f"pins {TWO_ROWS}/A few-hit-points: 0 legal of 0 on track",
                   f"pins {TWO_ROWS}/X hit-points: 2 legal of 2 on track",
                   f"pins {NO_OUTLINE} no-boundary: no outline on 236/0; its LEF SIZE stands in"]
