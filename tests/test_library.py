from __future__ import annotations

import random
import shutil
from pathlib import Path

import gdstk
import klayout.db as db
import pytest

from ebrix.cells import GENERATORS
from ebrix.cli import main
from ebrix.library import (LefPin, LibraryError, find_views, library_tracks, read_library, read_tracks)
from fixtures.cut_kit_fixtures import NO_OUTLINE, TWO_ROWS, write_library

ROOT = Path(__file__).resolve().parents[1]


def grid(capsys, *args) -> tuple[int, list[str], list[str]]:
    code = main(["grid", *map(str, args)])
    captured = capsys.readouterr()
    return code, captured.out.splitlines(), captured.err.splitlines()


def error_line(capsys, *args) -> str:
    code, out, err = grid(capsys, *args)
    assert (code, out, len(err)) == (2, [], 1), (code, out, err)
    assert err[0].startswith("ebrix grid: ")
    return err[0]


@pytest.fixture
def kit(tmp_path) -> Path:
    return write_library(tmp_path / "kit")


def macro(name: str, site: str | None = "ebrix_sc7t_site", size: str = "1.380 BY 2.380") -> str:
    site_line = f"  SITE {site} ;\n" if site else ""
    return f"MACRO {name}\n  CLASS CORE ;\n  ORIGIN 0 0 ;\n  SIZE {size} ;\n{site_line}END {name}\n"


def write_lef(path: Path, *macros: str) -> Path:
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("VERSION 5.7 ;\n" + "".join(macros) + "END LIBRARY\n")
    return path


def write_gds(path: Path, *names: str, box=(0, 0, 1.38, 2.38), layer=(235, 4)) -> Path:
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    for name in names:
        cell = library.new_cell(name)
        cell.add(gdstk.rectangle(box[:2], box[2:], layer=layer[0], datatype=layer[1]))
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))
    return path


def test_views_are_found_by_extension_in_any_folder(tmp_path):
    for name in ("gds/a.gds", "deep/er/b.GDS", "lef/a.lef", "techlef/t.tlef", "lib/x.lib",
                 "spice/a.spice", "cdl/a.cdl", "verilog/a.v", "mag/a.mag", "README"):
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / name).write_text("")
    views = find_views(tmp_path)
    assert [p.name for p in views["gds"]] == ["b.GDS", "a.gds"]
    assert {k: len(v) for k, v in views.items()} == \
        {"gds": 2, "lef": 1, "techlef": 1, "liberty": 1, "spice": 1, "cdl": 1, "verilog": 1}


def test_ours_reads_clean_with_its_profile(ours):
    library = read_library(ours, check="grid")
    assert library.profile.name == "ebrix_sc7t"
    assert sorted(library.cells) == sorted(g.NAME for g in GENERATORS)
    assert all(c.gds and c.lef and c.boundary for c in library.cells.values())
    assert library.findings == []
    assert library_tracks(library).path == ours.parent / "tracks.toml"


def test_kit_cut_one_gds_with_two_top_cells_pairs_by_name(kit):
    library = read_library(kit, check="grid")
    assert library.profile.name == "sky130_fd_sc_hd"
    assert len(library.gds_layouts) == 1 and len(library.gds_layouts[0][1].top_cells()) == 2
    assert sorted(library.cells) == sorted([NO_OUTLINE, TWO_ROWS])
    assert all(c.gds and c.lef for c in library.cells.values())
    assert library_tracks(library).x("li1") == (0.46, 0.23)


def test_kit_cell_without_outline_is_a_finding_and_takes_its_lef_size(kit):
    library = read_library(kit, check="grid")
    assert [(f.cell, f.rule) for f in library.findings] == [(NO_OUTLINE, "no-boundary")]
    assert "LEF SIZE stands in" in library.findings[0].message
    cell = library.cells[NO_OUTLINE]
    assert cell.boundary is None
    assert cell.outline_um() == db.DBox(0, 0, 0.46, 2.72)


def test_unpaired_top_cell_and_macro_are_findings(kit):
    lef = next((kit / "lef").glob("*.lef"))
    text = lef.read_text()
    start = text.index(f"MACRO {TWO_ROWS}")
    end = text.index(f"END {TWO_ROWS}") + len(f"END {TWO_ROWS}\n")
    lef.write_text(text[:start] + text[end:])
    write_lef(kit / "lef" / "extra.lef", macro("extra_1", site="unithd", size="0.460 BY 2.720"))
    found = {(f.cell, f.rule, f.message.split(" in ")[0]) for f in read_library(kit, check="grid").findings}
    assert (TWO_ROWS, "unpaired", "GDS top cell") in found
    assert ("extra_1", "unpaired", "LEF MACRO") in found


def test_a_placed_cell_that_no_macro_names_is_a_part(tmp_path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    part = library.new_cell("part")
    part.add(gdstk.rectangle((0.1, 0.1), (0.2, 0.2), layer=67, datatype=20))
    top = library.new_cell("top_1")
    top.add(gdstk.rectangle((0, 0), (1.38, 2.38), layer=235, datatype=4))
    top.add(gdstk.Reference(part, (0.46, 0)))
    (tmp_path / "gds").mkdir()
    library.write_gds(str(tmp_path / "gds" / "a.gds"))
    write_lef(tmp_path / "lef" / "a.lef", macro("top_1"))
    read = read_library(tmp_path, check="grid")
    assert list(read.cells) == ["top_1"] and read.findings == []


def test_outline_that_is_not_one_rectangle_is_a_finding(tmp_path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell("c_1")
    cell.add(gdstk.rectangle((0, 0), (0.92, 2.38), layer=235, datatype=4))
    cell.add(gdstk.rectangle((0.92, 0), (1.38, 1.0), layer=235, datatype=4))
    (tmp_path / "gds").mkdir()
    library.write_gds(str(tmp_path / "gds" / "c.gds"))
    write_lef(tmp_path / "lef" / "c.lef", macro("c_1"))
    (finding,) = read_library(tmp_path, check="grid").findings
    assert finding.rule == "boundary-not-rectangle" and finding.at == (0.0, 0.0)


def test_same_cell_in_two_gds_files_is_a_finding(tmp_path):
    write_gds(tmp_path / "gds" / "a.gds", "c_1")
    write_gds(tmp_path / "gds" / "b.gds", "c_1")
    write_lef(tmp_path / "lef" / "c.lef", macro("c_1"))
    (finding,) = read_library(tmp_path, check="grid").findings
    assert finding.rule == "duplicate" and "b.gds" in finding.message


@pytest.mark.parametrize("height, finding", [("2.380", False), ("2.385", True)])
def test_site_defined_with_another_size_is_a_finding(tmp_path, height, finding):
    write_gds(tmp_path / "gds" / "a.gds", "c_1")
    write_lef(tmp_path / "lef" / "c.lef", macro("c_1"))
    (tmp_path / "techlef").mkdir()
    (tmp_path / "techlef" / "t.tlef").write_text(
        f"VERSION 5.7 ;\nSITE ebrix_sc7t_site\n  CLASS CORE ;\n  SIZE 0.460 BY {height} ;\nEND ebrix_sc7t_site\n")
    rules = [f.rule for f in read_library(tmp_path, check="grid").findings]
    assert rules == (["site-size"] if finding else [])


def test_profile_named_on_the_command_line(ours, capsys):
    code, out, _ = grid(capsys, ours, "--profile", "ebrix_sc7t")
    assert (code, out) == (0, [])
    line = error_line(capsys, ours, "--profile", "nokit")
    assert "no library profile named nokit" in line


def test_site_of_no_profile_exits_2(tmp_path, capsys):
    write_gds(tmp_path / "gds" / "a.gds", "c_1")
    write_lef(tmp_path / "lef" / "c.lef", macro("c_1", site="nokit_site"))
    assert "SITE nokit_site is in no library profile" in error_line(capsys, tmp_path)


def test_sites_of_two_profiles_exit_2(tmp_path, capsys):
    write_gds(tmp_path / "gds" / "a.gds", "c_1", "d_1")
    write_lef(tmp_path / "lef" / "c.lef", macro("c_1"), macro("d_1", site="unithd", size="1.380 BY 2.720"))
    assert "more than one profile" in error_line(capsys, tmp_path)


def test_gds_without_any_site_needs_a_profile(tmp_path, capsys):
    write_gds(tmp_path / "gds" / "a.gds", "c_1")
    assert "give --profile" in error_line(capsys, tmp_path)
    (tmp_path / "tracks.toml").write_text((ROOT / "tracks.toml").read_text())
    code, out, _ = grid(capsys, tmp_path, "--profile", "ebrix_sc7t")
    assert (code, out) == (1, ["grid c_1 unpaired: GDS top cell in "
                               f"{tmp_path / 'gds' / 'a.gds'} has no LEF MACRO"])


def test_missing_folder_exits_2(tmp_path, capsys):
    assert "no such library folder" in error_line(capsys, tmp_path / "nokit")


def test_a_file_for_a_folder_exits_2(tmp_path, capsys):
    (tmp_path / "x.gds").write_text("")
    assert "not a folder" in error_line(capsys, tmp_path / "x.gds")


@pytest.mark.parametrize("files", [[], ["verilog/a.v"]])
def test_folder_with_no_cell_view_exits_2(tmp_path, capsys, files):
    for name in files:
        (tmp_path / name).parent.mkdir(parents=True)
        (tmp_path / name).write_text("module a; endmodule\n")
    assert "no GDS or LEF file" in error_line(capsys, tmp_path)


def test_gds_with_no_cell_exits_2(tmp_path, capsys):
    (tmp_path / "gds").mkdir()
    gdstk.Library(unit=1e-6, precision=1e-9).write_gds(str(tmp_path / "gds" / "empty.gds"))
    assert "no cell found" in error_line(capsys, tmp_path)


@pytest.mark.parametrize("damage", ["text", "truncated"])
def test_garbled_gds_exits_2(ours, capsys, damage):
    gds = ours / "gds" / "ebrix_sc7t__inv_1.gds"
    if damage == "text":
        gds.write_text("this is no GDS\n")
    else:
        gds.write_bytes(gds.read_bytes()[:700])
    line = error_line(capsys, ours)
    assert "ebrix_sc7t__inv_1.gds: cannot read GDS" in line


@pytest.mark.parametrize("damage", ["bytes", "prose", "truncated", "number"])
def test_garbled_lef_exits_2(ours, capsys, damage):
    lef = ours / "lef" / "ebrix_sc7t__inv_1.lef"
    text = lef.read_text()
    if damage == "bytes":
        lef.write_bytes(random.Random(7).randbytes(3000))
    elif damage == "prose":
        lef.write_text("this is no LEF file ;\n")
    elif damage == "truncated":
        lef.write_text(text[:text.index("PIN Y")])
    else:
        lef.write_text(text.replace("RECT 0.605 0.750", "RECT 0.605 abc"))
    line = error_line(capsys, ours)
    assert "ebrix_sc7t__inv_1.lef: " in line


@pytest.mark.parametrize("text, says", [
    ("library = \"ebrix_sc7t\"\n[layer.li1\n", "not TOML"),
    ("library = \"ebrix_sc7t\"\n[layer.met1]\nx_offset = 0.17\nx_pitch = 0.34\ny_offset = 0.17\ny_pitch = 0.34\n",
     "no layer.li1"),
    ("library = \"ebrix_sc7t\"\n[layer.li1]\nx_offset = 0.23\nx_pitch = \"0.46\"\ny_offset = 0.17\ny_pitch = 0.34\n",
     "not a number x_pitch"),
    ("library = \"ebrix_sc7t\"\n[layer.li1]\nx_offset = 0.23\nx_pitch = 0\ny_offset = 0.17\ny_pitch = 0.34\n",
     "not positive"),
    ("library = \"nokit\"\n[layer.li1]\nx_offset = 0.23\nx_pitch = 0.46\ny_offset = 0.17\ny_pitch = 0.34\n",
     "tracks of nokit"),
])
def test_garbled_or_wrong_tracks_exit_2(ours, capsys, text, says):
    (ours.parent / "tracks.toml").write_text(text)
    assert says in error_line(capsys, ours)


def test_no_tracks_file_for_our_profile_exits_2(tmp_path, drawn_project, capsys):
    shutil.copytree(drawn_project / "lib", tmp_path / "lib")
    assert not any((folder / "tracks.toml").is_file() for folder in tmp_path.parents)
    assert "no tracks.toml" in error_line(capsys, tmp_path / "lib")
    code, out, _ = grid(capsys, tmp_path / "lib", "--tracks", ROOT / "tracks.toml")
    assert (code, out) == (0, [])
    assert "cannot read tracks" in error_line(capsys, tmp_path / "lib", "--tracks", tmp_path / "nokit.toml")


def test_tracks_reader_keeps_every_layer():
    tracks = read_tracks(ROOT / "tracks.toml")
    assert tracks.library == "ebrix_sc7t"
    assert list(tracks.layers) == ["li1", "met1", "met2", "met3", "met4", "met5"]


def test_library_error_is_no_finding(tmp_path):
    with pytest.raises(LibraryError):
        read_library(tmp_path / "nokit", check="grid")


def test_lef_pins_keep_their_use_and_port_layers(ours, kit):
    inv = read_library(ours, check="pins").cells["ebrix_sc7t__inv_1"].lef.pins
    assert inv == {"A": LefPin("A", "SIGNAL", ("li1",)), "Y": LefPin("Y", "SIGNAL", ("li1",)),
                   "VPWR": LefPin("VPWR", "POWER", ("met1",)), "VGND": LefPin("VGND", "GROUND", ("met1",))}
    tap = read_library(kit, check="pins").cells[NO_OUTLINE].lef.pins
    assert tap["VPB"] == LefPin("VPB", "POWER", ("nwell", "li1")) and tap["VPB"].supply


def test_lef_pin_with_no_use_is_no_supply(ours):
    lef = ours / "lef" / "ebrix_sc7t__inv_1.lef"
    lef.write_text(lef.read_text().replace("    USE GROUND ;\n", ""))
    pins = read_library(ours, check="pins").cells["ebrix_sc7t__inv_1"].lef.pins
    assert pins["VGND"] == LefPin("VGND", None, ("met1",)) and not pins["VGND"].supply
