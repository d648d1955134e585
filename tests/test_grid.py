from __future__ import annotations

import json
import os
import re
import shutil
import subprocess
import sys
from collections import Counter
from pathlib import Path

import gdstk
import klayout.db as db
import pytest

from ebrix.checks.grid import off_track, tallest_bars, vertical_bars
from ebrix.cli import main
from ebrix.findings import um
from ebrix.library import read_tracks
from ebrix.tech.sky130 import SC7T
from fixtures.cut_kit_fixtures import NO_OUTLINE, TWO_ROWS, write_library
from fixtures.library_edits import case, edit_gds, rules

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
INV = "ebrix_sc7t__inv_1"


def grid(capsys, *args) -> tuple[int, list[str]]:
    code = main(["grid", *map(str, args)])
    captured = capsys.readouterr()
    assert code != 2, captured.err
    return code, captured.out.splitlines()


def add_box(path: Path, layer: tuple[int, int], box: tuple[float, float, float, float]) -> None:
    def change(layout, top):
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    edit_gds(path, change)


def set_boundary(path: Path, width: float, height: float) -> None:
    def change(layout, top):
        index = layout.find_layer(235, 4)
        top.shapes(index).clear()
        top.shapes(index).insert(db.DBox(0, 0, width, height))
    edit_gds(path, change)


def test_our_library_is_clean(ours, capsys):
    assert grid(capsys, ours) == (0, [])


# cell_wider: the boundary of the built GDS, a grid step either side of a whole site count
@pytest.mark.parametrize("dx, width", [(0.005, "1.385"), (-0.005, "1.375"), (0.455, "1.835"), (0.465, "1.845"),
                                       (0.0, None), (0.46, None)])
def test_cell_wider_case(ours, capsys, dx, width):
    case("cell_wider.py", ours / "gds" / f"{INV}.gds", "--dx", dx)
    code, out = grid(capsys, ours)
    if width is None:
        assert (code, out) == (0, [])
    else:
        assert code == 1 and len(out) == 1
        assert out[0].startswith(f"grid {INV} width-not-sites: boundary width {width} um is not a whole number"
                                 " of 0.460 um sites")


@pytest.mark.parametrize("height, finding", [(2.385, True), (2.375, True), (4.755, True), (4.76, False)])
def test_boundary_height_in_whole_rows(ours, capsys, height, finding):
    set_boundary(ours / "gds" / f"{INV}.gds", 1.38, height)
    code, out = grid(capsys, ours)
    assert rules(out) == (["height-not-rows"] if finding else [])


@pytest.mark.parametrize("size, rule", [("1.385 BY 2.380", "lef-width-not-sites"),
                                        ("1.375 BY 2.380", "lef-width-not-sites"),
                                        ("1.380 BY 2.385", "lef-height-not-rows"),
                                        ("1.840 BY 2.380", None), ("1.380 BY 4.760", None)])
def test_lef_size_in_whole_sites_and_rows(ours, capsys, size, rule):
    lef = ours / "lef" / f"{INV}.lef"
    lef.write_text(lef.read_text().replace("SIZE 1.380 BY 2.380", f"SIZE {size}"))
    code, out = grid(capsys, ours)
    assert rules(out) == ([rule] if rule else [])


@pytest.mark.parametrize("site", ["unithd", None])
def test_macro_site_outside_the_profile_is_a_finding(ours, capsys, site):
    lef = ours / "lef" / f"{INV}.lef"
    lef.write_text(lef.read_text().replace("SITE ebrix_sc7t_site ;", f"SITE {site} ;" if site else ""))
    code, out = grid(capsys, ours, "--profile", "ebrix_sc7t")
    assert rules(out) == ["lef-site"]


@pytest.mark.parametrize("x, finding", [(0.101, True), (0.104, True), (0.105, False), (0.106, True)])
def test_gds_vertex_on_the_grid(ours, capsys, x, finding):
    add_box(ours / "gds" / f"{INV}.gds", (67, 20), (x, 0.5, 0.2, 0.6))
    code, out = grid(capsys, ours)
    if finding:
        assert out == [f"grid {INV} offgrid: 2 vertices on li1 67/20 off the 0.005 um grid, the first"
                       f" at {x:.3f},0.500 um"]
    else:
        assert out == []


@pytest.mark.parametrize("x, y, angle, finding", [(0.002, 0.5, 0, True), (0.005, 0.502, 0, True),
                                                   (0.005, 0.5, 0, False), (0.005, 0.5, 45, True)])
def test_placement_on_the_grid(ours, capsys, x, y, angle, finding):
    def change(layout, top):
        part = layout.create_cell("part")
        part.shapes(layout.layer(67, 20)).insert(db.Box(0, 0, 100, 100))
        top.insert(db.DCellInstArray(part.cell_index(), db.DCplxTrans(1, angle, False, x, y)))
    edit_gds(ours / "gds" / f"{INV}.gds", change)
    code, out = grid(capsys, ours)
    offgrid = [line for line in out if f"{INV} offgrid: instance of part" in line]
    assert len(offgrid) == (1 if finding else 0), out


@pytest.mark.parametrize("left, finding", [("0.6075", True), ("0.6049", True), ("0.610", False), ("0.600", False)])
def test_lef_coordinate_on_the_grid(ours, capsys, left, finding):
    lef = ours / "lef" / f"{INV}.lef"
    lef.write_text(lef.read_text().replace("RECT 0.605 0.750", f"RECT {left} 0.750"))
    code, out = grid(capsys, ours)
    if finding:
        assert out == [f"grid {INV} lef-offgrid: 2 vertices on LEF li1.PIN off the 0.005 um grid, the first"
                       f" at {um(float(left))},0.750 um"]
    else:
        assert out == []


# pin_off_track: DR6's 0.005 um shift of a pin bar either way, and a bar widened on both sides, which
# stays centred but is wider than an mcon. inv_1/A's li1 is as wide as its bar, so it loses both hit
# points; inv_1/Y's li1 reaches 0.030 um past its bar on the left, so it keeps them.
CENTRE = "pin-off-centre: pin bar x"
NO_HIT = "pin-off-track: no hit point: no 0.170 um mcon centred on a crossing of li1 x-tracks and met1 y-tracks" \
         " lies inside its li1"


@pytest.mark.parametrize("pin, dx, grow, said", [
    ("A", 0.005, 0.0, [f"{CENTRE} 0.610 to 0.780 um is 0.005 um off the nearest li1 x-track, x 0.690 um", NO_HIT]),
    ("A", -0.005, 0.0, [f"{CENTRE} 0.600 to 0.770 um is 0.005 um off the nearest li1 x-track, x 0.690 um", NO_HIT]),
    ("Y", 0.005, 0.0, [f"{CENTRE} 1.070 to 1.240 um is 0.005 um off the nearest li1 x-track, x 1.150 um"]),
    ("Y", -0.005, 0.0, [f"{CENTRE} 1.060 to 1.230 um is 0.005 um off the nearest li1 x-track, x 1.150 um"]),
    ("A", 0.0, 0.0, []),
    ("A", 0.0, 0.005, [f"{CENTRE} 0.600 to 0.780 um is 0.180 um wide, not one mcon (0.170 um)"]),
    ("Y", 0.0, 0.005, [f"{CENTRE} 1.060 to 1.240 um is 0.180 um wide, not one mcon (0.170 um)"])])
def test_pin_off_track_case(ours, capsys, pin, dx, grow, said):
    case("pin_off_track.py", ours / "gds" / f"{INV}.gds", "--pin", pin, "--dx", dx, "--grow", grow)
    code, out = grid(capsys, ours)
    assert code == (1 if said else 0)
    assert len(out) == len(said)
    for line, start in zip(out, said):
        assert line.startswith(f"grid {INV}/{pin} {start}")


# third review, TR3: an output moved whole (its li1, pin shape and label) by one grid step either
# way is off its track. Moved right, inv_1/Y and tie_1's HI and LO keep every hit point, so only
# the profile's centred bar catches them.
@pytest.mark.parametrize("cell, pin, x", [("inv_1", "Y", 1.15), ("tie_1", "HI", 1.15), ("tie_1", "LO", 0.69)])
@pytest.mark.parametrize("dx", [0.005, -0.005])
def test_output_moved_whole_is_off_centre(ours, capsys, cell, pin, x, dx):
    name = f"ebrix_sc7t__{cell}"
    case("pin_shift_whole.py", ours / "gds" / f"{name}.gds", "--pin", pin, "--dx", dx)
    code, out = grid(capsys, ours)
    assert code == 1
    assert out[0].startswith(f"grid {name}/{pin} {CENTRE} {um(x - 0.085 + dx)} to {um(x + 0.085 + dx)} um is"
                             f" 0.005 um off the nearest li1 x-track, x {um(x)} um")
    assert rules(out) == (["pin-off-centre"] if dx > 0 else ["pin-off-centre", "pin-off-track"])
    assert main(["pins", str(ours), "--all"]) == (0 if dx > 0 else 1)
    count = [line for line in capsys.readouterr().out.splitlines() if f"{name}/{pin} " in line]
    assert count == ([f"pins {name}/{pin} hit-points: {3 if cell == 'tie_1' else 5} legal of"
                      f" {3 if cell == 'tie_1' else 5} on track"] if dx > 0
                     else [f"pins {name}/{pin} few-hit-points: 0 legal of 0 on track"])


# a bar widened by one grid step on one side is wider than an mcon and has its centre half a step
# off its track; widened on both sides it is centred but still wider than an mcon
@pytest.mark.parametrize("left, right, said", [
    (0.005, 0.0, "is 0.175 um wide, not one mcon (0.170 um), and 0.0025 um off the nearest li1 x-track, x 0.690 um"),
    (0.0, 0.005, "is 0.175 um wide, not one mcon (0.170 um), and 0.0025 um off the nearest li1 x-track, x 0.690 um"),
    (0.005, 0.005, "is 0.180 um wide, not one mcon (0.170 um)")])
def test_pin_widened_on_one_side(ours, capsys, left, right, said):
    bar = db.Box(605, 750, 775, 1325)

    def change(layout, top):
        for layer in ((67, 20), (67, 16)):
            shapes = top.shapes(layout.find_layer(*layer))
            (shape,) = [s for s in shapes.each() if s.is_box() and s.box == bar]
            shapes.replace(shape, db.Box(bar.left - round(left * 1000), bar.bottom,
                                         bar.right + round(right * 1000), bar.top))
    edit_gds(ours / "gds" / f"{INV}.gds", change)
    code, out = grid(capsys, ours)
    assert rules(out) == ["pin-off-centre"]
    assert f" um {said} at " in out[0]


def pin_library(tmp_path: Path, pins: list[tuple[str, list[tuple[float, float]]]],
                labels: list[tuple[str, float, float]]) -> Path:
    """A three-site cell of ours with li1 pin shapes (as polygons), labels and a LEF PIN on li1 for each label."""
    cell = gdstk.Cell("c_1")
    cell.add(gdstk.rectangle((0, 0), (1.38, 2.38), layer=235, datatype=4))
    for _, points in pins:
        for datatype in (20, 16):
            cell.add(gdstk.Polygon(points, layer=67, datatype=datatype))
    for text, x, y in labels:
        cell.add(gdstk.Label(text, (x, y), layer=67, texttype=5))
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    (tmp_path / "lib" / "gds").mkdir(parents=True)
    (tmp_path / "lib" / "lef").mkdir()
    library.write_gds(str(tmp_path / "lib" / "gds" / "c_1.gds"))
    ports = "".join(f"  PIN {name}\n    USE SIGNAL ;\n    PORT\n      LAYER li1 ;\n        RECT {x - 0.085:.3f} {y - 0.085:.3f}"
                    f" {x + 0.085:.3f} {y + 0.085:.3f} ;\n    END\n  END {name}\n"
                    for name, x, y in {label[0]: label for label in labels}.values())
    (tmp_path / "lib" / "lef" / "c_1.lef").write_text(
        "VERSION 5.7 ;\nMACRO c_1\n  CLASS CORE ;\n  ORIGIN 0 0 ;\n  SIZE 1.380 BY 2.380 ;\n"
        f"  SITE ebrix_sc7t_site ;\n{ports}END c_1\nEND LIBRARY\n")
    shutil.copy(ROOT / "tracks.toml", tmp_path / "tracks.toml")
    return tmp_path / "lib"


def rect(x0, y0, x1, y1):
    return [(x0, y0), (x1, y0), (x1, y1), (x0, y1)]


# two bars of one pin, a tall one and a short one, each on or off its track; the tall one decides
# the convention, and the one on its track gives the hit points
@pytest.mark.parametrize("tall_x, short_x, finding", [(0.23, 0.695, False), (0.235, 0.69, True),
                                                      (0.695, 0.23, True), (0.69, 0.235, False)])
def test_tallest_bar_decides_in_either_order(tmp_path, capsys, tall_x, short_x, finding):
    tall = rect(tall_x - 0.085, 0.5, tall_x + 0.085, 1.8)
    short = rect(short_x - 0.085, 0.5, short_x + 0.085, 1.0)
    lib = pin_library(tmp_path, [("A", tall), ("A", short)], [("A", tall_x, 1.0), ("A", short_x, 0.7)])
    code, out = grid(capsys, lib)
    assert rules(out) == (["pin-off-centre"] if finding else [])


# a bar notched at its foot leaves two equally tall bars, 0.145 to x0 and x1 to 1.235; each is held
@pytest.mark.parametrize("notch, finding", [((0.315, 1.065), False), ((0.325, 1.065), True),
                                            ((0.315, 1.055), True)])
def test_equally_tall_bars_are_each_held(tmp_path, capsys, notch, finding):
    x0, x1 = notch
    shape = [(0.145, 0.5), (x0, 0.5), (x0, 0.7), (x1, 0.7), (x1, 0.5), (1.235, 0.5), (1.235, 1.8), (0.145, 1.8)]
    lib = pin_library(tmp_path, [("A", shape)], [("A", 0.69, 1.5)])
    code, out = grid(capsys, lib)
    assert rules(out) == (["pin-off-centre"] if finding else [])


def test_pin_with_no_vertical_rectangle_is_a_finding(tmp_path, capsys):
    lib = pin_library(tmp_path, [("A", [(0.1, 0.5), (0.4, 0.5), (0.25, 0.8)])], [("A", 0.25, 0.6)])
    code, out = grid(capsys, lib)
    assert out == ["grid c_1/A pin-off-centre: no vertical rectangle in its pin shapes at 0.250,0.650 um",
                   f"grid c_1/A {NO_HIT} at 0.250,0.650 um"]


def test_l_shaped_pin_is_held_by_its_vertical_bar(tmp_path, capsys):
    shape = [(0.145, 0.5), (0.6, 0.5), (0.6, 0.67), (0.315, 0.67), (0.315, 1.8), (0.145, 1.8)]
    lib = pin_library(tmp_path, [("A", shape)], [("A", 0.23, 1.2)])
    assert grid(capsys, lib) == (0, [])


def test_slanted_pin_end_is_held_by_the_rectangle_inside(tmp_path, capsys):
    shape = [(0.145, 0.5), (0.315, 0.5), (0.315, 1.8), (0.145, 1.7)]
    lib = pin_library(tmp_path, [("A", shape)], [("A", 0.23, 1.2)])
    assert grid(capsys, lib) == (0, [])


def test_label_on_no_pin_shape_is_a_finding(tmp_path, capsys):
    lib = pin_library(tmp_path, [("A", rect(0.145, 0.5, 0.315, 1.8))], [("A", 0.23, 1.2), ("B", 0.69, 1.2)])
    code, out = grid(capsys, lib)
    assert out == ["grid c_1/B no-pin-shape: label on no li1 pin shape (67/16) at 0.690,1.200 um"]


def test_vertical_bars_of_a_t_shape():
    region = db.Region(db.Box(0, 1000, 600, 1170)) + db.Region(db.Box(215, 0, 385, 1000))
    bars = vertical_bars(region)
    assert bars == [db.Box(0, 1000, 215, 1170), db.Box(215, 0, 385, 1170), db.Box(385, 1000, 600, 1170)]
    assert tallest_bars(bars) == [db.Box(215, 0, 385, 1170)]
    assert tallest_bars(list(reversed(bars))) == [db.Box(215, 0, 385, 1170)]


def test_off_track_at_a_half_database_unit():
    assert off_track(db.Box(605, 0, 775, 10), 0, 460, 230) == (0, 690)
    assert off_track(db.Box(605, 0, 776, 10), 0, 460, 230) == (1, 690)
    assert off_track(db.Box(604, 0, 775, 10), 0, 460, 230) == (-1, 690)
    assert off_track(db.Box(1065, 0, 1235, 10), 1380, 460, 230) == (0, 1150)


# the two-row cell's A is li1 from x 2.970 to 3.290 um, so an mcon on the track at 2.990 um
# reaches 0.065 um past it; its X has hit points, and tap_1's VPB is a supply pin
def test_kit_cut_two_row_cell_pin_and_no_outline_cell_are_found(tmp_path, capsys):
    lib = write_library(tmp_path / "kit")
    code, out = grid(capsys, lib)
    assert code == 1
    assert out == [f"grid {TWO_ROWS}/A {NO_HIT} at 3.120,1.425 um",
                   f"grid {NO_OUTLINE} no-boundary: no outline on 236/0; its LEF SIZE stands in"]


# the kit's GDS-only fill_2 sorts before its other cells; a cell with no LEF must not end the LEF scan
@pytest.mark.parametrize("gds_only", ["a_gds_only_1", "z_gds_only_1"])
def test_lef_offgrid_scan_passes_a_cell_with_no_lef(tmp_path, capsys, gds_only):
    lib = write_library(tmp_path / "kit")
    extra = gdstk.Library(unit=1e-6, precision=1e-9)
    extra.new_cell(gds_only).add(gdstk.rectangle((0, 0), (0.46, 2.72), layer=235, datatype=4))
    extra.write_gds(str(lib / "gds" / "extra.gds"))
    lef = next((lib / "lef").glob("*.lef"))
    lef.write_text(lef.read_text().replace("RECT 0.085 0.265 0.375 0.810", "RECT 0.085 0.265 0.377 0.810"))
    code, out = grid(capsys, lib)
    assert [line for line in out if "lef-offgrid" in line] == [
        f"grid {NO_OUTLINE} lef-offgrid: 2 vertices on LEF li1.PIN off the 0.005 um grid, the first at 0.377,0.265 um"]


@pytest.mark.parametrize("cell, finding", [(TWO_ROWS, False), (NO_OUTLINE, True)])
def test_kit_cut_double_height_site(tmp_path, capsys, cell, finding):
    lib = write_library(tmp_path / "kit")
    lef = next((lib / "lef").glob("*.lef"))
    text = lef.read_text()
    start = text.index(f"MACRO {cell}")
    lef.write_text(text[:start] + text[start:].replace("SITE unithd ;", "SITE unithddbl ;", 1))
    code, out = grid(capsys, lib)
    said = f"grid {cell} lef-height-not-rows: SIZE height 2.720 um is not a whole number of 5.440 um rows" \
           " of unithddbl (0.500) at 0.000,2.720 um"
    assert (said in out) is finding


def test_kit_library_counts(capsys):
    code, out = grid(capsys, KIT)
    counts = Counter(rules(out))
    assert code == 1
    assert counts["no-boundary"] == 13
    assert [line for line in out if "unpaired" in line] == [
        f"grid sky130_ef_sc_hd__fill_2 unpaired: GDS top cell in {KIT / 'gds' / 'sky130_fd_sc_hd.gds'} has no LEF MACRO"]


def test_json_lines(ours, capsys):
    case("cell_wider.py", ours / "gds" / f"{INV}.gds")
    case("pin_off_track.py", ours / "gds" / f"{INV}.gds")
    code, out = grid(capsys, ours, "--json")
    records = [json.loads(line) for line in out]
    assert code == 1
    assert [(r["cell"], r["pin"], r["rule"]) for r in records] == [
        (INV, "A", "pin-off-centre"), (INV, "A", "pin-off-track"), (INV, None, "width-not-sites")]
    assert (records[2]["x_um"], records[2]["y_um"]) == (1.385, 0.0)


def test_module_entry_runs_the_tree_it_is_pointed_at(drawn_project):
    result = subprocess.run([sys.executable, "-m", "ebrix", "grid", str(drawn_project / "lib")], capture_output=True,
                            text=True, env={**os.environ, "PYTHONPATH": str(ROOT / "src")})
    assert (result.returncode, result.stdout) == (0, "")


def _tlef_pitches(text: str) -> dict[str, tuple[list[float], list[float]]]:
    out = {}
    for name, body in re.findall(r"^LAYER (\S+)\n(.*?)^END \1", text, re.M | re.S):
        pitch = re.search(r"^\s*PITCH ([\d.]+)(?: ([\d.]+))? ;", body, re.M)
        offset = re.search(r"^\s*OFFSET ([\d.]+)(?: ([\d.]+))? ;", body, re.M)
        if pitch and offset:
            out[name] = ([float(v) for v in pitch.groups() if v], [float(v) for v in offset.groups() if v])
    return out


def test_tracks_file_agrees_with_the_kit_and_the_template():
    tracks = read_tracks(ROOT / "tracks.toml").layers
    kit = _tlef_pitches((KIT / "techlef" / "sky130_fd_sc_hd__nom.tlef").read_text())
    for layer in ("met1", "met2", "met3", "met4", "met5"):
        (pitch,), (offset,) = kit[layer]
        assert (tracks[layer]["x_pitch"], tracks[layer]["y_pitch"]) == (pitch, pitch), layer
        assert (tracks[layer]["x_offset"], tracks[layer]["y_offset"]) == (offset, offset), layer
    li1 = tracks["li1"]
    assert [li1["x_pitch"], li1["y_pitch"]] == kit["li1"][0]
    assert [li1["x_offset"], li1["y_offset"]] == kit["li1"][1]
    assert (li1["x_pitch"], li1["x_offset"]) == (SC7T.li_pitch, SC7T.li_x0)
    assert (li1["y_pitch"], li1["y_offset"]) == (SC7T.m1_pitch, SC7T.m1_y0)


@pytest.mark.parametrize("boxes", [[(0.101, 0.5, 0.2, 0.6), (0.106, 0.4, 0.2, 0.45)],
                                   [(0.106, 0.4, 0.2, 0.45), (0.101, 0.5, 0.2, 0.6)]])
def test_first_offgrid_vertex_is_the_least_in_either_order(ours, capsys, boxes):
    for box in boxes:
        add_box(ours / "gds" / f"{INV}.gds", (67, 20), box)
    code, out = grid(capsys, ours)
    assert out == [f"grid {INV} offgrid: 4 vertices on li1 67/20 off the 0.005 um grid, the first at 0.101,0.500 um"]


def test_lef_size_off_the_grid(ours, capsys):
    lef = ours / "lef" / f"{INV}.lef"
    lef.write_text(lef.read_text().replace("SIZE 1.380 BY 2.380", "SIZE 1.382 BY 2.380"))
    code, out = grid(capsys, ours)
    assert rules(out) == ["lef-offgrid", "lef-width-not-sites"]
    assert out[0].startswith(f"grid {INV} lef-offgrid: 2 vertices on LEF SIZE off the 0.005 um grid")


def test_lef_li1_pin_without_a_gds_label_is_a_finding(ours, capsys):
    def change(layout, top):
        labels = top.shapes(layout.find_layer(67, 5))
        for shape in [s for s in labels.each() if s.text.string == "A"]:
            labels.erase(shape)
    edit_gds(ours / "gds" / f"{INV}.gds", change)
    code, out = grid(capsys, ours)
    assert out == [f"grid {INV}/A no-pin-label: LEF PIN on li1 has no li1 label (67/5) in the GDS, so it is not judged"]


# the drawn li1 bar moved under its pin shape: caught where no other li1 covers the pin shape
@pytest.mark.parametrize("dx, finding", [(0.005, True), (-0.005, True), (0.0, False)])
def test_drawn_bar_moved_under_its_pin_shape(ours, capsys, dx, finding):
    def change(layout, top):
        li1 = top.shapes(layout.find_layer(67, 20))
        (bar,) = [s for s in li1.each() if s.is_box() and s.box == db.Box(605, 750, 775, 1325)]
        li1.replace(bar, bar.box.moved(round(dx * 1000), 0))
    edit_gds(ours / "gds" / f"{INV}.gds", change)
    code, out = grid(capsys, ours)
    assert rules(out) == (["pin-off-li1", "pin-off-track"] if finding else [])
    if finding:
        assert out[0].startswith(f"grid {INV}/A pin-off-li1: pin shape reaches 0.005 um past its li1")
