from __future__ import annotations

import json
import os
from collections import Counter
from pathlib import Path

import gdstk
import klayout.db as db
import pytest

from ebrix.cli import main
from fixtures.cut_kit_fixtures import NO_OUTLINE, TWO_ROWS, write_library
from fixtures.library_edits import case, edit_gds, rules

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
INV = "ebrix_sc7t__inv_1"
A_RECT = "RECT 0.605 0.750 0.775 1.325 ;"


def lefgds(capsys, *args) -> tuple[int, list[str]]:
    code = main(["lefgds", *map(str, args)])
    captured = capsys.readouterr()
    assert code != 2, captured.err
    return code, captured.out.splitlines()


def error(capsys, *args) -> str:
    code = main(["lefgds", *map(str, args)])
    captured = capsys.readouterr()
    assert (code, captured.out) == (2, "")
    return captured.err


def edit_lef(lib: Path, old: str, new: str, cell: str = INV) -> None:
    lef = lib / "lef" / f"{cell}.lef"
    text = lef.read_text()
    assert text.count(old) == 1, old
    lef.write_text(text.replace(old, new))


def replace_box(path: Path, layer: tuple[int, int], old: db.Box, new: db.Box | None) -> None:
    def change(layout, top):
        shapes = top.shapes(layout.find_layer(*layer))
        (shape,) = [s for s in shapes.each() if s.is_box() and s.box == old]
        if new is None:
            shapes.erase(shape)
        else:
            shapes.replace(shape, new)
    edit_gds(path, change)


def move_label(path: Path, text: str, x: float, y: float) -> None:
    def change(layout, top):
        labels = top.shapes(layout.find_layer(67, 5))
        (shape,) = [s for s in labels.each() if s.is_text() and s.text.string == text]
        if x is None:
            labels.erase(shape)
        else:
            labels.replace(shape, db.Text(text, round(x * 1000), round(y * 1000)))
    edit_gds(path, change)


def test_our_library_is_clean(ours, capsys):
    assert lefgds(capsys, ours) == (0, [])


@pytest.mark.parametrize("order", [("lef", "gds"), ("gds", "lef")])
def test_one_cell_by_its_two_files_in_either_order(ours, capsys, order):
    paths = [ours / view / f"{INV}.{view}" for view in order]
    assert lefgds(capsys, *paths) == (0, [])


# lef_pin_shift: one track either way, one grid step, and no move
@pytest.mark.parametrize("pin, dx, size, at", [
    ("A", 0.46, "0.170 x 0.575", "1.065,0.750"), ("A", -0.46, "0.170 x 0.575", "0.145,0.750"),
    ("A", 0.005, "0.005 x 0.575", "0.775,0.750"), ("Y", -0.46, "0.200 x 1.755", "0.575,0.330"), ("A", 0.0, None, None)])
def test_lef_pin_shift_case(ours, capsys, pin, dx, size, at):
    case("lef_pin_shift.py", ours / "lef" / f"{INV}.lef", "--pin", pin, "--dx", dx)
    code, out = lefgds(capsys, ours)
    if size is None:
        assert (code, out) == (0, [])
        return
    assert code == 1
    assert f"lefgds {INV}/{pin} pin-not-in-gds: LEF PIN shape on li1, {size} um, is off the GDS li1 of its net" \
           f" at {at} um" in out
    assert {"pin-not-in-gds", "pin-not-in-lef", "not-in-lef"} == set(rules(out))


def test_lef_pin_shift_fault_entry_says_what_lefgds_prints(ours, capsys):
    entry = (ROOT / "signoff" / "ebrix_sc7t.toml").read_text().split('name = "lef_pin_shift"')[1]
    says = entry.split('says = "')[1].split('"')[0]
    case("lef_pin_shift.py", ours / "lef" / f"{INV}.lef")
    code, out = lefgds(capsys, ours)
    assert code == 1 and any(line.startswith(says) for line in out)


# the LEF PIN one grid step past the GDS, and one step short of it: each way a finding
@pytest.mark.parametrize("rect, found", [
    ("RECT 0.605 0.750 0.775 1.330 ;", [f"lefgds {INV}/A pin-not-in-gds: LEF PIN shape on li1, 0.170 x 0.005 um,"
                                        " is off the GDS li1 of its net at 0.605,1.325 um"]),
    ("RECT 0.605 0.750 0.775 1.320 ;", [f"lefgds {INV} not-in-lef: GDS li1 (67/20), 0.170 x 0.005 um, is in no LEF"
                                        " OBS or PIN on li1 at 0.605,1.320 um",
                                        f"lefgds {INV}/A pin-not-in-lef: GDS li1 pin shape (67/16), 0.170 x 0.005 um,"
                                        " is not in the LEF PIN A at 0.605,1.320 um"]),
    (A_RECT, [])])
def test_lef_and_gds_pin_disagree_each_way(ours, capsys, rect, found):
    edit_lef(ours, A_RECT, rect)
    assert lefgds(capsys, ours)[1] == found


def test_gds_pin_with_no_lef_pin(ours, capsys):
    lef = ours / "lef" / f"{INV}.lef"
    text = lef.read_text()
    lef.write_text(text[:text.index("  PIN A\n")] + text[text.index("  PIN Y\n"):])
    code, out = lefgds(capsys, ours)
    assert f"lefgds {INV}/A pin-not-in-lef: GDS li1 pin shape (67/16), 0.170 x 0.575 um, is not in the LEF," \
           " which has no PIN A on li1 at 0.605,0.750 um" in out
    assert rules(out) == ["not-in-lef", "pin-not-in-lef"]


def test_gds_pin_shape_grown_past_the_lef(ours, capsys):
    grown = db.Box(605, 750, 775, 1330)
    for layer in ((67, 20), (67, 16)):
        replace_box(ours / "gds" / f"{INV}.gds", layer, db.Box(605, 750, 775, 1325), grown)
    code, out = lefgds(capsys, ours)
    assert rules(out) == ["not-in-lef", "pin-not-in-lef"]
    assert out[1].endswith("0.170 x 0.005 um, is not in the LEF PIN A at 0.605,1.325 um")


def test_lef_pin_with_no_gds_label(ours, capsys):
    move_label(ours / "gds" / f"{INV}.gds", "A", None, None)
    assert lefgds(capsys, ours)[1] == [
        f"lefgds {INV}/A pin-no-label: LEF PIN has li1 shapes, but the GDS cell has no label A to find its net by"]


# the label one grid step off the pin's bar, and on its edge
@pytest.mark.parametrize("x, found", [(0.600, ["label-off-shape", "pin-not-in-gds"]), (0.605, []), (0.780, ["label-off-shape", "pin-not-in-gds"]), (0.775, [])])
def test_label_on_its_shape(ours, capsys, x, found):
    move_label(ours / "gds" / f"{INV}.gds", "A", x, 1.04)
    code, out = lefgds(capsys, ours)
    assert rules(out) == found
    if found:
        assert out[0] == f"lefgds {INV}/A label-off-shape: label on no li1 shape (67/20) at {x:.3f},1.040 um"


@pytest.mark.parametrize("size, found", [("1.385 BY 2.380", True), ("1.375 BY 2.380", True),
                                         ("1.380 BY 2.385", True), ("1.380 BY 2.375", True), ("1.380 BY 2.380", False)])
def test_lef_size_against_the_boundary(ours, capsys, size, found):
    edit_lef(ours, "SIZE 1.380 BY 2.380", f"SIZE {size}")
    code, out = lefgds(capsys, ours)
    width, height = size.split(" BY ")
    said = f"lefgds {INV} size: LEF SIZE is {width} x {height} um, the GDS boundary 1.380 x 2.380 um" \
           f" at {width},{height} um"
    assert out == ([said] if found else [])


@pytest.mark.parametrize("width, found", [(1.385, True), (1.375, True), (1.38, False)])
def test_boundary_against_the_lef_size(ours, capsys, width, found):
    replace_box(ours / "gds" / f"{INV}.gds", (235, 4), db.Box(0, 0, 1380, 2380), db.Box(0, 0, round(width * 1000), 2380))
    code, out = lefgds(capsys, ours)
    assert rules(out) == (["size"] if found else [])


@pytest.mark.parametrize("origin, at", [("0.005 0.000", "-0.005,0.000"), ("0.000 -0.005", "0.000,0.005"),
                                        ("0.000 0.000", None)])
def test_lef_origin_against_the_boundary(ours, capsys, origin, at):
    edit_lef(ours, "ORIGIN 0.000 0.000", f"ORIGIN {origin}")
    code, out = lefgds(capsys, ours)
    if at is None:
        assert out == []
    else:
        assert out == [f"lefgds {INV} origin: LEF ORIGIN puts the lower left corner at {at} um,"
                       f" the GDS boundary's is at 0.000,0.000 um at {at} um"]


def test_macro_with_no_size(ours, capsys):
    edit_lef(ours, "  SIZE 1.380 BY 2.380 ;\n", "")
    assert rules(lefgds(capsys, ours)[1]) == ["no-size"]


# the li1 rail's OBS one grid step short of the GDS rail, and equal to it
@pytest.mark.parametrize("left, found", [("0.005", True), ("0.000", False)])
def test_metal_covered_by_obs(ours, capsys, left, found):
    edit_lef(ours, "RECT 0.000 -0.085 1.380 0.085 ;", f"RECT {left} -0.085 1.380 0.085 ;")
    code, out = lefgds(capsys, ours)
    assert out == ([f"lefgds {INV} not-in-lef: GDS li1 (67/20), 0.005 x 0.170 um, is in no LEF OBS or PIN on li1"
                    " at 0.000,-0.085 um"] if found else [])


def test_lef_shapes_on_a_layer_lefgds_does_not_read(ours, capsys):
    edit_lef(ours, "  OBS\n", "  OBS\n    LAYER poly ;\n      RECT 0.100 0.100 0.300 0.300 ;\n")
    assert lefgds(capsys, ours)[1] == [
        f"lefgds {INV} layer-unread: LEF shapes on poly (OBS), which lefgds has no GDS layer for"]


def test_json_lines(ours, capsys):
    case("lef_pin_shift.py", ours / "lef" / f"{INV}.lef")
    code, out = lefgds(capsys, ours, "--json")
    records = [json.loads(line) for line in out]
    assert code == 1
    assert [(r["check"], r["cell"], r["pin"], r["rule"]) for r in records] == [
        ("lefgds", INV, None, "not-in-lef"), ("lefgds", INV, "A", "pin-not-in-gds"), ("lefgds", INV, "A", "pin-not-in-lef")]
    assert (records[1]["x_um"], records[1]["y_um"]) == (1.065, 0.75)


def cell_library(tmp_path: Path, shapes: list[tuple[tuple[int, int], tuple[float, float, float, float]]],
                 labels: list[tuple[tuple[int, int], str, float, float]], lef_body: str) -> Path:
    """A three-site cell of ours drawn from rectangles and labels, and a LEF MACRO around lef_body."""
    cell = gdstk.Cell("c_1")
    cell.add(gdstk.rectangle((0, 0), (1.38, 2.38), layer=235, datatype=4))
    for (layer, datatype), (x0, y0, x1, y1) in shapes:
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))
    for (layer, texttype), text, x, y in labels:
        cell.add(gdstk.Label(text, (x, y), layer=layer, texttype=texttype))
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    lib = tmp_path / "lib"
    (lib / "gds").mkdir(parents=True)
    (lib / "lef").mkdir()
    library.write_gds(str(lib / "gds" / "c_1.gds"))
    (lib / "lef" / "c_1.lef").write_text(
        "VERSION 5.7 ;\nMACRO c_1\n  CLASS CORE ;\n  ORIGIN 0 0 ;\n  SIZE 1.380 BY 2.380 ;\n"
        f"  SITE ebrix_sc7t_site ;\n{lef_body}END c_1\nEND LIBRARY\n")
    return lib


LI1, LI1_PIN, LI1_LABEL = (67, 20), (67, 16), (67, 5)
MCON, MET1, MET2 = (67, 44), (68, 20), (69, 20)
LICON, POLY, DIFF, TAP, NWELL = (66, 44), (66, 20), (65, 20), (65, 44), (64, 20)
POLY_RES, POLY_SHORT = (66, 13), (66, 15)


def pin(name: str, *ports: tuple[str, str]) -> str:
    body = "".join(f"      LAYER {layer} ;\n        RECT {rect} ;\n" for layer, rect in ports)
    return f"  PIN {name}\n    PORT\n{body}    END\n  END {name}\n"


def obs(*shapes: tuple[str, str]) -> str:
    return "  OBS\n" + "".join(f"    LAYER {layer} ;\n      RECT {rect} ;\n" for layer, rect in shapes) + "  END\n"


# a met1-only LEF port on a pin labelled on li1: mcon joins them; a cut leaves the met1 off its net
@pytest.mark.parametrize("mcon, found", [(True, []), (False, ["pin-not-in-gds"])])
def test_net_followed_through_mcon(tmp_path, capsys, mcon, found):
    shapes = [(LI1, (0.605, 0.75, 0.775, 1.325)), (MET1, (0.575, 0.95, 1.2, 1.12))]
    if mcon:
        shapes.append((MCON, (0.605, 0.95, 0.775, 1.12)))
    lib = cell_library(tmp_path, shapes, [(LI1_LABEL, "A", 0.69, 0.8)],
                       pin("A", ("met1", "0.575 0.950 1.200 1.120")) + obs(("li1", "0.605 0.750 0.775 1.325")))
    assert rules(lefgds(capsys, lib)[1]) == found


# two li1 pieces of one pin joined by poly through two licons, by diffusion, by poly under a
# resistor mark (poly.res, poly.short), or not at all
@pytest.mark.parametrize("join, found", [([POLY], []), ([DIFF], ["pin-not-in-gds"]), ([], ["pin-not-in-gds"]),
                                         ([POLY, POLY_RES], ["pin-not-in-gds"]), ([POLY, POLY_SHORT], ["pin-not-in-gds"])])
def test_net_followed_through_poly_not_diffusion(tmp_path, capsys, join, found):
    shapes = [(LI1, (0.145, 0.5, 0.315, 1.0)), (LI1, (1.065, 0.5, 1.235, 1.0)),
              (LICON, (0.145, 0.6, 0.315, 0.77)), (LICON, (1.065, 0.6, 1.235, 0.77))]
    for layer in join:
        shapes.append((layer, (0.065, 0.52, 1.315, 0.85) if layer in (POLY, DIFF) else (0.6, 0.52, 0.645, 0.85)))
    lib = cell_library(tmp_path, shapes, [(LI1_LABEL, "A", 0.23, 0.9)],
                       pin("A", ("li1", "0.145 0.500 0.315 1.000"), ("li1", "1.065 0.500 1.235 1.000")))
    code, out = lefgds(capsys, lib)
    assert rules(out) == found
    if found:
        assert out[0].endswith("LEF PIN shape on li1, 0.170 x 0.500 um, is off the GDS li1 of its net at 1.065,0.500 um")


# two labels of one pin on two pieces, in either order in the GDS; one LEF piece moved a step
@pytest.mark.parametrize("labels", [[("A", 0.23), ("A", 1.15)], [("A", 1.15), ("A", 0.23)]])
@pytest.mark.parametrize("right, found", [("1.065", []), ("1.070", ["not-in-lef", "pin-not-in-gds", "pin-not-in-lef"])])
def test_two_labelled_pieces_in_either_order(tmp_path, capsys, labels, right, found):
    shapes = [(LI1, (0.145, 0.5, 0.315, 1.0)), (LI1, (1.065, 0.5, 1.235, 1.0)),
              (LI1_PIN, (0.145, 0.5, 0.315, 1.0)), (LI1_PIN, (1.065, 0.5, 1.235, 1.0))]
    lib = cell_library(tmp_path, shapes, [(LI1_LABEL, text, x, 0.7) for text, x in labels],
                       pin("A", ("li1", "0.145 0.500 0.315 1.000"), ("li1", f"{right} 0.500 {float(right) + 0.17:.3f} 1.000")))
    code, out = lefgds(capsys, lib)
    assert rules(out) == found
    if found:
        assert out[1:] == ["lefgds c_1/A pin-not-in-gds: LEF PIN shape on li1, 0.005 x 0.500 um, is off the GDS li1"
                       " of its net at 1.235,0.500 um",
                       "lefgds c_1/A pin-not-in-lef: GDS li1 pin shape (67/16), 0.005 x 0.500 um, is not in the LEF"
                       " PIN A at 1.065,0.500 um"]


# a pin shape of the cell itself marks its pin; one inside a placed cell marks that cell's pin
@pytest.mark.parametrize("placed, found", [(False, ["pin-not-in-lef"]), (True, [])])
def test_pin_shapes_of_placed_cells_are_theirs(tmp_path, capsys, placed, found):
    lib = cell_library(tmp_path, [(LI1, (0.145, 0.5, 0.315, 1.5))] + ([] if placed else [(LI1_PIN, (0.145, 1.2, 0.315, 1.37))]),
                       [(LI1_LABEL, "A", 0.23, 0.7)],
                       pin("A", ("li1", "0.145 0.500 0.315 1.000")) + obs(("li1", "0.145 1.000 0.315 1.500")))
    if placed:
        gds = lib / "gds" / "c_1.gds"
        library = gdstk.read_gds(str(gds))
        part = gdstk.Cell("part")
        part.add(gdstk.rectangle((0.145, 1.2), (0.315, 1.37), layer=67, datatype=16))
        (top,) = library.top_level()
        top.add(gdstk.Reference(part))
        library.add(part)
        library.write_gds(str(gds))
    code, out = lefgds(capsys, lib)
    assert rules(out) == found
    if found:
        assert out[0].endswith("GDS li1 pin shape (67/16), 0.170 x 0.170 um, is not in the LEF PIN A at 0.145,1.200 um")


# a cut inside both its metals' LEF shapes, one grid step out of the met1 (drawn so, and the LEF
# true to it), or in an mcon OBS
@pytest.mark.parametrize("bottom, mcon_obs, found", [(0.95, False, False), (0.955, False, True), (0.955, True, False)])
def test_cut_covered_by_both_metals_or_its_own_layer(tmp_path, capsys, bottom, mcon_obs, found):
    shapes = [(LI1, (0.575, 0.95, 0.805, 1.15)), (MCON, (0.605, 0.95, 0.775, 1.12)), (MET1, (0.575, bottom, 1.2, 1.15))]
    blocked = [("li1", "0.575 0.950 0.805 1.150"), ("met1", f"0.575 {bottom:.3f} 1.200 1.150")]
    if mcon_obs:
        blocked.append(("mcon", "0.605 0.950 0.775 1.120"))
    lib = cell_library(tmp_path, shapes, [], obs(*blocked))
    code, out = lefgds(capsys, lib)
    assert out == (["lefgds c_1 not-in-lef: GDS mcon (67/44), 0.170 x 0.005 um, is in no LEF shape on mcon nor in"
                    " LEF shapes on both li1 and met1 at 0.605,0.950 um"] if found else [])


@pytest.mark.parametrize("blocked, found", [(True, False), (False, True)])
def test_upper_metal_covered(tmp_path, capsys, blocked, found):
    lib = cell_library(tmp_path, [(MET2, (0.2, 0.5, 1.0, 0.8))], [],
                       obs(("met2", "0.200 0.500 1.000 0.800")) if blocked else "")
    assert rules(lefgds(capsys, lib)[1]) == (["not-in-lef"] if found else [])


# a pwell pin touching the nwell, and one grid step into it; the substrate reached from li1 by a tap
@pytest.mark.parametrize("top, found", [("1.095", []), ("1.100", ["pin-not-in-gds"])])
def test_pwell_pin_is_the_plane_outside_nwell(tmp_path, capsys, top, found):
    shapes = [(NWELL, (-0.19, 1.095, 1.57, 2.57)), (LI1, (0.145, 0.2, 0.315, 0.6)), (LICON, (0.145, 0.3, 0.315, 0.47)),
              (TAP, (0.105, 0.25, 0.355, 0.52))]
    lib = cell_library(tmp_path, shapes, [(LI1_LABEL, "VGND", 0.23, 0.55)],
                       pin("VGND", ("pwell", f"0.000 0.100 1.380 {top}"), ("li1", "0.145 0.200 0.315 0.600")))
    code, out = lefgds(capsys, lib)
    assert rules(out) == found
    if found:
        assert out[0].endswith("LEF PIN shape on pwell, 1.380 x 0.005 um, is off the GDS pwell of its net at 0.000,1.095 um")


@pytest.mark.parametrize("place, found", [((0.5, 0.5), False), ((0.5, 1.5), True)])
def test_pwell_label_outside_nwell(tmp_path, capsys, place, found):
    lib = cell_library(tmp_path, [(NWELL, (-0.19, 1.095, 1.57, 2.57))], [((64, 59), "VNB", *place)],
                       pin("VNB", ("pwell", "0.000 0.000 1.380 1.095")))
    code, out = lefgds(capsys, lib)
    assert ("lefgds c_1/VNB label-off-shape: label on no pwell shape (outside nwell) at 0.500,1.500 um" in out) is found


def test_kit_cut_two_row_cell_and_no_outline_cell(tmp_path, capsys):
    lib = write_library(tmp_path / "kit")
    code, out = lefgds(capsys, lib)
    assert out == [
        f"lefgds {TWO_ROWS} size: LEF SIZE is 7.360 x 5.440 um, the GDS boundary 7.360 x 2.720 um at 7.360,5.440 um",
        f"lefgds {NO_OUTLINE} no-boundary: no outline on 236/0; its LEF SIZE stands in"]


def test_kit_library_counts(capsys):
    code, out = lefgds(capsys, KIT)
    assert code == 1
    assert Counter(rules(out)) == {"pin-not-in-lef": 130, "no-boundary": 13, "size": 7, "not-in-lef": 4, "unpaired": 1}


@pytest.mark.parametrize("args, said", [
    (["nokit"], "nokit: no such library folder"),
    (["c_1.lef", "missing.gds"], "missing.gds: no such file"),
    (["missing.lef", "c_1.gds"], "missing.lef: no such file"),
    (["c_1.lef"], "not a folder"),
    (["c_1.lef", "c_1.lef"], "no GDS file among"),
    (["c_1.gds", "notes.txt"], "notes.txt: neither a LEF"),
    (["c_1.lef", "c_1.gds", "c_1.gds"], "give a library folder, or a LEF and a GDS file, not 3 paths"),
])
def test_bad_paths_exit_2(tmp_path, capsys, monkeypatch, args, said):
    lib = cell_library(tmp_path, [], [], "")
    for path in ("lef/c_1.lef", "gds/c_1.gds"):
        (tmp_path / Path(path).name).write_bytes((lib / path).read_bytes())
    (tmp_path / "notes.txt").write_text("notes\n")
    monkeypatch.chdir(tmp_path)
    assert said in error(capsys, *args)


@pytest.mark.parametrize("view, content, said", [
    ("lef", "MACRO c_1\n  SIZE 1.380 BY ;\nEND c_1\n", "cannot read LEF"),
    ("lef", "not a LEF file at all\n", "not a LEF file (no MACRO or SITE read)"),
    ("lef", b"\x00\xff\x00\xfe", "not a LEF file (not text)"),
    ("gds", b"\x00\x06\x00\x02\x02\x58garbled", "cannot read GDS"),
    ("gds", "", "cannot read GDS"),
])
def test_garbled_files_exit_2(tmp_path, capsys, view, content, said):
    lib = cell_library(tmp_path, [], [], "")
    path = lib / view / f"c_1.{view}"
    path.write_bytes(content if isinstance(content, bytes) else content.encode())
    assert said in error(capsys, lib)
    assert said in error(capsys, lib / "lef" / "c_1.lef", lib / "gds" / "c_1.gds")


def test_help_names_the_shapes_it_reads(capsys):
    with pytest.raises(SystemExit):
        main(["lefgds", "--help"])
    text = " ".join(capsys.readouterr().out.split())
    for words in ("li1 67/20", "li1.label 67/5", "li1.pin 67/16", "mcon 67/44", "met5 72/20", "pwell.pin 122/16",
                  "LEF shapes read: PIN and OBS"):
        assert words in text
