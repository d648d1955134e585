import importlib.util
import json
import os
import random
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import klayout.rdb as rdb
import pytest

ROOT = Path(__file__).resolve().parents[1]
_spec = importlib.util.spec_from_file_location("abut_crosscheck", ROOT / "bench" / "abut_crosscheck.py")
check = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(check)

SITE, ROW = 0.46, 2.38
INV, BUF, TAP = "ebrix_sc7t__inv_1", "ebrix_sc7t__buf_2", "ebrix_sc7t__tap_1"


def made_cells(widths: dict[str, int], symmetry: str = "XY") -> "check.Cells":
    """Cells of the given widths in sites, each a boundary and one met1 square, in one layout."""
    layout = db.Layout()
    layout.dbu = 0.001
    views = {}
    for name, sites in widths.items():
        cell = layout.create_cell(name)
        width = round(sites * SITE, 3)
        cell.shapes(layout.layer(235, 4)).insert(db.DBox(0, 0, width, ROW))
        cell.shapes(layout.layer(68, 20)).insert(db.DBox(0.2, 1.0, 0.4, 1.2))
        views[name] = check.CellView(name, layout, cell, width, ROW, sites, 1, frozenset(symmetry))
    return check.Cells("made", Path("."), SITE, ROW, 0.001, views)


def global_marker(placement, rule, box):
    ox, oy = placement.origin
    return check.Marker(rule, (box[0] + ox, box[1] + oy, box[2] + ox, box[3] + oy))


@pytest.fixture
def row_tiling(tmp_path):
    cells = made_cells({"a": 3, "b": 2})
    placements = [check.pair("row", cells.cells["a"], "N", cells.cells["b"], "N", None, SITE),
                  check.pair("row", cells.cells["b"], "N", cells.cells["a"], "N", None, SITE)]
    placements += check.alone_placements(cells, ["a", "b"])
    tiling = check.tile(cells, placements, tmp_path / "made.gds")
    return cells, placements, tiling


# the seam of a|b lies at x = 1.38 in the pair's frame
@pytest.mark.parametrize("left, where", [
    (1.38 + 0.05, "seam"),
    (1.38 + 0.055, "inside"),
])
def test_a_marker_right_of_the_seam_is_the_seams_up_to_the_window(row_tiling, left, where):
    cells, placements, tiling = row_tiling
    marker = global_marker(placements[0], "m1.2", (left, 1.0, left + 0.1, 1.1))
    assigned = check.assign(tiling, {"made_row": [marker], "made_alone": []})
    found = assigned.seam if where == "seam" else assigned.neighbour_inside
    assert list(found) == [id(placements[0])]
    if where == "inside":
        assert found[id(placements[0])][0][0] == "b"


@pytest.mark.parametrize("right, where", [
    (1.38 - 0.05, "seam"),
    (1.38 - 0.055, "inside"),
])
def test_a_marker_left_of_the_seam_is_the_seams_up_to_the_window(row_tiling, right, where):
    cells, placements, tiling = row_tiling
    marker = global_marker(placements[0], "m1.2", (right - 0.1, 1.0, right, 1.1))
    assigned = check.assign(tiling, {"made_row": [marker], "made_alone": []})
    found = assigned.seam if where == "seam" else assigned.neighbour_inside
    assert list(found) == [id(placements[0])]
    if where == "inside":
        assert found[id(placements[0])][0][0] == "a"


def test_a_marker_across_the_seam_goes_to_its_own_pair_in_either_order(row_tiling):
    cells, placements, tiling = row_tiling
    first = global_marker(placements[0], "m1.2", (1.3, 1.0, 1.45, 1.1))
    second = global_marker(placements[1], "li.3", (0.85, 1.0, 0.97, 1.1))
    assigned = check.assign(tiling, {"made_row": [second, first], "made_alone": []})
    assert {i: [m.rule for m in found] for i, found in assigned.seam.items()} == {
        id(placements[0]): ["m1.2"], id(placements[1]): ["li.3"]}


def test_a_marker_a_cell_has_alone_is_never_the_seams(row_tiling):
    cells, placements, tiling = row_tiling
    alone = next(p for p in placements if p.kind == "alone" and p.members[0].name == "b"
                 and p.members[0].orientation == "N")
    # b's own marker on its left side, which touches the seam of a|b
    own = (0.0, 0.5, 0.1, 0.6)
    shifted = (own[0] + 1.38, own[1], own[2] + 1.38, own[3])
    markers = {"made_alone": [global_marker(alone, "li.6", own)],
               "made_row": [global_marker(placements[0], "li.6", shifted),
                            global_marker(placements[0], "li.3", shifted)]}
    assigned = check.assign(tiling, markers)
    assert [m.rule for m in assigned.own_at_seam[id(placements[0])]] == ["li.6"]
    assert [m.rule for m in assigned.seam[id(placements[0])]] == ["li.3"]
    assert [m.rule for m in assigned.alone[("b", "N")]] == ["li.6"]


def test_a_marker_between_placements_raises(row_tiling):
    cells, placements, tiling = row_tiling
    gap = global_marker(placements[0], "nwell.2a", (20.0, 1.0, 20.1, 1.1))
    with pytest.raises(check.CrossCheckError, match="lies in no placement"):
        check.assign(tiling, {"made_row": [gap], "made_alone": []})


def test_placements_lie_at_least_the_gap_apart_and_each_is_found_in_its_slot(tmp_path):
    cells = made_cells({"a": 3, "b": 2, "c": 1})
    placements, _ = check.sample(cells, 16, 9, 2)
    tiling = check.tile(cells, placements, tmp_path / "made.gds")
    for top, group in tiling.tops.items():
        boxes = []
        for p in group:
            e = tiling.extents[id(p)]
            boxes.append((e[0] + p.origin[0], e[1] + p.origin[1], e[2] + p.origin[0], e[3] + p.origin[1]))
            assert tiling.find(top, (boxes[-1][0] + boxes[-1][2]) / 2, (boxes[-1][1] + boxes[-1][3]) / 2) is p
        for i, first in enumerate(boxes):
            for second in boxes[i + 1:]:
                gap = max(second[0] - first[2], first[0] - second[2], second[1] - first[3], first[1] - second[3])
                assert gap >= check.GAP_UM - 1e-9


@pytest.mark.parametrize("kind, oa, ob, offset", [
    ("row", "N", "FN", None), ("row", "FN", "N", None),
    ("stack", "N", "S", -1), ("stack", "FS", "FN", 2),
])
def test_each_cell_is_drawn_where_its_orientation_puts_it(tmp_path, kind, oa, ob, offset):
    cells = made_cells({"a": 3, "b": 2})
    placement = check.pair(kind, cells.cells["a"], oa, cells.cells["b"], ob, offset, SITE)
    check.tile(cells, [placement], tmp_path / "made.gds")
    layout = db.Layout()
    layout.read(str(tmp_path / "made.gds"))
    top = layout.cell(f"made_{kind}")
    found = sorted(tuple(round(v, 3) for v in (b.left, b.bottom, b.right, b.top))
                   for b in (p.to_dtype(layout.dbu).bbox() for p in db.Region(top.begin_shapes_rec(layout.layer(68, 20)))))
    expected = []
    for m in placement.members:
        # the square at 0.2..0.4 by 1.0..1.2 of the upright cell, mirrored with it
        x0, x1 = (0.2, 0.4) if m.orientation in ("N", "FS") else (m.width - 0.4, m.width - 0.2)
        y0, y1 = (1.0, 1.2) if m.orientation in ("N", "FN") else (m.height - 1.2, m.height - 1.0)
        ox, oy = placement.origin[0] + m.x, placement.origin[1] + m.y
        expected.append(tuple(round(v, 3) for v in (ox + x0, oy + y0, ox + x1, oy + y1)))
    assert found == sorted(expected)


def test_the_seam_across_a_rail_spans_both_cells():
    cells = made_cells({"a": 3, "b": 2})
    placement = check.pair("stack", cells.cells["a"], "N", cells.cells["b"], "FS", -1, SITE)
    assert placement.seam() == pytest.approx((-0.46, ROW, 1.38, ROW))
    assert placement.rail == "VPWR"
    assert check.pair("stack", cells.cells["a"], "FS", cells.cells["b"], "N", 2, SITE).rail == "VGND"


def write_report(path: Path, top: str, items: list[tuple[str, str, object]]) -> None:
    report = rdb.ReportDatabase("made")
    report.top_cell_name = top
    cells = {}
    for rule, cell, value in items:
        if cell not in cells:
            cells[cell] = report.create_cell(cell)
        category = report.category_by_path(rule) or report.create_category(rule)
        item = report.create_item(cells[cell].rdb_id(), category.rdb_id())
        if value is not None:
            item.add_value(value)
    report.save(str(path))


def test_a_report_gives_each_markers_rule_and_box(tmp_path):
    pair = db.DEdgePair(db.DEdge(1.0, 0.5, 1.0, 0.7), db.DEdge(1.1, 0.7, 1.1, 0.5))
    write_report(tmp_path / "r.lyrdb", "TOP", [("m2.2", "TOP", pair), ("li.6", "TOP", db.DPolygon(db.DBox(0, 0, 0.2, 0.2)))])
    markers = check.read_markers(tmp_path / "r.lyrdb", "TOP")
    assert [(m.rule, m.box) for m in markers] == [("m2.2", pytest.approx((1.0, 0.5, 1.1, 0.7))),
                                                 ("li.6", pytest.approx((0.0, 0.0, 0.2, 0.2)))]


@pytest.mark.parametrize("text, match", [
    (None, "no report"),
    ("", "not a report database"),
    ("<report-database><items><item>", "not a report database"),
    ("hello", "not a report database"),
])
def test_a_missing_or_garbled_report_raises(tmp_path, text, match):
    path = tmp_path / "r.lyrdb"
    if text is not None:
        path.write_text(text)
    with pytest.raises(check.CrossCheckError, match=match):
        check.read_markers(path, "TOP")


def test_a_cut_report_raises(tmp_path):
    write_report(tmp_path / "r.lyrdb", "TOP", [("m2.2", "TOP", db.DPolygon(db.DBox(0, 0, 1, 1)))])
    text = (tmp_path / "r.lyrdb").read_text()
    (tmp_path / "r.lyrdb").write_text(text[: len(text) // 2])
    with pytest.raises(check.CrossCheckError, match="not a report database"):
        check.read_markers(tmp_path / "r.lyrdb", "TOP")


@pytest.mark.parametrize("items, match", [
    ([("m2.2", "TOP", None)], "with no place"),
    ([("m2.2", "SUB", db.DPolygon(db.DBox(0, 0, 1, 1)))], "in cell SUB"),
])
def test_a_marker_without_a_place_or_in_a_sub_cell_raises(tmp_path, items, match):
    write_report(tmp_path / "r.lyrdb", "TOP", items)
    with pytest.raises(check.CrossCheckError, match=match):
        check.read_markers(tmp_path / "r.lyrdb", "TOP")


def test_a_report_of_another_top_cell_raises(tmp_path):
    write_report(tmp_path / "r.lyrdb", "OTHER", [])
    with pytest.raises(check.CrossCheckError, match="not TOP"):
        check.read_markers(tmp_path / "r.lyrdb", "TOP")


def fake_program(folder: Path, body: str) -> str:
    path = folder / "fake_klayout"
    path.write_text("#!/bin/sh\n" + body + "\n")
    path.chmod(0o755)
    return str(path)


@pytest.mark.parametrize("body, match", [
    ("exit 1", "exited 1"),
    ("exit 0", "wrote no report"),
    ("echo 'ERROR: RuntimeError: Unable to open file'; exit 0", "Unable to open file"),
])
def test_a_deck_run_that_fails_or_writes_no_report_raises(tmp_path, body, match):
    (tmp_path / "x.gds").write_text("")
    with pytest.raises(check.CrossCheckError, match=match):
        check.run_deck(tmp_path / "deck.drc", fake_program(tmp_path, body), tmp_path / "x.gds", "TOP", tmp_path)


def test_a_run_is_timed_by_wall_clock_and_cpu_and_keeps_its_exit_status(tmp_path):
    burn = "import sys, time\nend = time.process_time() + 0.3\nwhile time.process_time() < end: pass\nsys.exit(3)"
    status, wall, cpu = check.timed([sys.executable, "-c", burn], subprocess.DEVNULL, subprocess.DEVNULL)
    assert status == 3
    assert 0.3 <= cpu <= wall + 0.05


def test_a_deck_run_without_klayout_raises(tmp_path):
    with pytest.raises(check.CrossCheckError, match="no nokit_klayout on PATH"):
        check.run_deck(tmp_path / "deck.drc", "nokit_klayout", tmp_path / "x.gds", "TOP", tmp_path)


def test_the_kit_deck_is_found_and_refused_when_missing_or_changed(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(check.CrossCheckError, match="PDK_ROOT is not set"):
        check.kit_deck()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(check.CrossCheckError, match="no kit deck"):
        check.kit_deck()
    deck = tmp_path / "nokit" / check.KIT_DECK
    deck.parent.mkdir(parents=True)
    deck.write_text("source($input, $topcell)\nreport('x', $report)\n")
    with pytest.raises(check.CrossCheckError, match=r"\$top_cell"):
        check.kit_deck()


def test_mirror_images_of_a_seam_share_one_key():
    sites = {"a": 3, "b": 2}
    row = check.seam_key("row", ("a", "b"), ("N", "FN"), None, sites)
    assert check.seam_key("row", ("b", "a"), ("N", "FN"), None, sites) == row
    assert check.seam_key("row", ("a", "b"), ("FS", "S"), None, sites) == row
    assert check.seam_key("row", ("a", "b"), ("N", "N"), None, sites) != row
    assert check.seam_key("row", ("a", "b"), ("FN", "FN"), None, sites) == \
        check.seam_key("row", ("b", "a"), ("N", "N"), None, sites)
    stack = check.seam_key("stack", ("a", "b"), ("N", "FS"), 2, sites)
    assert check.seam_key("stack", ("a", "b"), ("FN", "S"), 3 - 2 - 2, sites) == stack
    assert check.seam_key("stack", ("b", "a"), ("N", "FS"), -2, sites) == stack
    assert check.seam_key("stack", ("b", "a"), ("FN", "S"), 2 - 3 + 2, sites) == stack
    assert check.seam_key("stack", ("a", "b"), ("N", "FS"), 1, sites) != stack
    assert check.seam_key("stack", ("a", "b"), ("FS", "N"), 2, sites) != stack


def boxes(placement):
    return sorted((m.name, tuple(round(v, 6) for v in m.box())) for m in placement.members)


@pytest.mark.parametrize("wa, wb, offset", [(3, 2, 2), (2, 3, -2), (3, 2, -1), (2, 3, 1)])
def test_the_x_mirror_of_a_placement_across_a_rail_is_the_keys_offset(wa, wb, offset):
    cells = made_cells({"a": wa, "b": wb})
    a, b = cells.cells["a"], cells.cells["b"]
    placement = check.pair("stack", a, "N", b, "FS", offset, SITE)
    mirrored = check.pair("stack", a, "FN", b, "S", wa - wb - offset, SITE)
    # mirror the first about x = 0, then move its lower cell back to x = 0
    flipped = sorted((m.name, (round(a.width - m.x - m.width, 6), round(m.y, 6),
                               round(a.width - m.x, 6), round(m.y + m.height, 6))) for m in placement.members)
    assert flipped == boxes(mirrored)


def test_the_sample_is_whole_for_a_small_library_and_drawn_for_a_large_one():
    cells = made_cells({"a": 3, "b": 2, "c": 1})
    placements, whole = check.sample(cells, 16, 9, 2)
    assert whole
    assert sum(p.kind == "row" for p in placements) == 9 * 4
    # a|b across a rail: offsets -1 to 2, two upper flips, two rails
    assert sum(p.kind == "stack" and p.cells == "a|b" for p in placements) == 4 * 2 * 2
    assert sum(p.kind == "alone" for p in placements) == 3 * 4
    drawn, whole = check.sample(cells, 16, 5, 2)
    again, _ = check.sample(cells, 16, 5, 2)
    assert not whole
    assert [p.label() for p in drawn] == [p.label() for p in again]
    assert len({p.cells for p in drawn if p.kind == "row"}) == 5
    assert sum(p.kind == "stack" and p.cells == "a|b" for p in drawn) in (0, 2 * 2 * 2)


def test_a_cell_without_symmetry_is_placed_upright_only():
    cells = made_cells({"a": 2, "b": 2}, symmetry="")
    placements = check.pair_placements(cells, [("a", "b")], None, random.Random(16))
    assert {p.orientations for p in placements} == {"N|N"}
    assert [p.members[0].orientation for p in check.alone_placements(cells, ["a"])] == ["N"]


@pytest.mark.parametrize("text, match", [
    ("MACRO x\n  SIZE 0.46 BY 2.72 ;\n  ORIGIN 0.1 0 ;\nEND x\n", "ORIGIN"),
    ("MACRO x\n  SYMMETRY X Y ;\nEND x\n", "no SIZE"),
    ("MACRO x\n  SIZE wide BY 2.72 ;\nEND x\n", "no number"),
])
def test_a_macro_that_cannot_be_placed_raises(text, match):
    with pytest.raises(check.CrossCheckError, match=match):
        check.macro_geometry(text, Path("x.lef"))


def test_a_macros_size_and_symmetry_are_read():
    text = "MACRO x\n  ORIGIN 0 0 ;\n  SIZE 0.92 BY 2.72 ;\n  SYMMETRY X Y R90 ;\nEND x\nMACRO y\n  SIZE 0.46 BY 2.72 ;\nEND y\n"
    assert check.macro_geometry(text, Path("x.lef")) == {"x": (0.92, 2.72, frozenset("XY")),
                                                         "y": (0.46, 2.72, frozenset())}


def record(**fields):
    out = {"check": "abut", "cell": "a|b", "orientations": "N|FN", "rows": 1, "offset": None,
           "rule": "spacing", "message": "li.3: 0.100 um under 0.17 um", "x_um": 1.38, "y_um": 1.0}
    out.update(fields)
    return json.dumps(out)


def test_a_two_row_cell_side_by_side_is_a_row_whatever_its_orientations():
    (found,) = check.read_abut([record(orientations="FN|S", rows="0|0-1", offset=None)], "made")
    assert found.kind() == "row"
    (found,) = check.read_abut([record(orientations="N|FN", rows="0|1", offset=0)], "made")
    assert found.kind() == "stack"


def test_abut_records_are_read():
    lines = [record(), record(cell="a|b", orientations="N|FS", rows=2, offset=-1, rule="nwell-break"),
             record(cell="a", orientations=None, rule="cell-internal", x_um=None, y_um=None)]
    found = check.read_abut(lines, "made")
    assert [(r.cell, r.orientations, r.offset, r.rule, r.is_seam) for r in found] == [
        ("a|b", ("N", "FN"), None, "spacing", True), ("a|b", ("N", "FS"), -1, "nwell-break", True),
        ("a", None, None, "cell-internal", False)]
    assert found[1].kind() == "stack" and found[0].kind() == "row"


@pytest.mark.parametrize("line, match", [
    ("not json", "not JSON"),
    ("", "not JSON"),
    ("[1, 2]", "not a JSON object"),
    (json.dumps({"check": "abut", "cell": "a|b"}), "no field orientations rows offset rule message x_um y_um"),
    (record(check="grid"), "not abut"),
    (record(cell="a|b|c"), "not a pair"),
    (record(orientations="N|R90"), "are not two of"),
    (record(orientations="N"), "are not two of"),
    (record(orientations="N|FS", offset=1.5), "no whole number"),
    (record(x_um="here"), "x_um is no number"),
    (record(rule=""), "must be text"),
])
def test_a_garbled_abut_record_raises(line, match):
    with pytest.raises(check.CrossCheckError, match=match):
        check.read_abut([record(), line], "made")


def test_a_record_of_an_unknown_cell_raises():
    (found,) = check.read_abut([record(cell="a|nokit_cell")], "made")
    with pytest.raises(check.CrossCheckError, match="nokit_cell"):
        found.key({"a": 3, "b": 2})


def test_seams_are_compared_by_key_with_mirror_images_matched():
    sites = {"a": 3, "b": 2, "c": 1}
    key = lambda kind, cells, orients, offset: check.seam_key(kind, cells, orients, offset, sites)
    both = key("row", ("a", "b"), ("N", "N"), None)
    only_deck = key("stack", ("a", "c"), ("N", "FS"), 0)
    only_abut = key("row", ("b", "c"), ("N", "FN"), None)
    neither = key("row", ("c", "a"), ("N", "N"), None)
    outside = key("row", ("c", "c"), ("N", "N"), None)
    sampled = {both, only_deck, only_abut, neither}
    deck = {both: {"li.3"}, only_deck: {"nwell.2a"}}
    lines = [record(cell="b|a", orientations="FN|FN", rule="spacing"),
             record(cell="c|b", orientations="N|FN", rule="implant-break"),
             record(cell="c|c", orientations="N|N", rule="rail-break"),
             record(cell="a", orientations=None, rule="cell-internal")]
    abut = check.abut_seams(check.read_abut(lines, "made"), sites)
    result = check.compare(sampled, deck, abut)
    assert result.both == {both: ({"li.3"}, {"spacing"})}
    assert result.only_deck == {only_deck: {"nwell.2a"}}
    assert result.only_abut == {only_abut: {"implant-break"}}
    assert (result.neither, result.outside) == (1, 1)


def test_a_cell_internal_record_flags_no_seam():
    lines = [record(cell="a", orientations=None, rule="cell-internal"),
             record(cell="b|a", orientations="N|N", rule="cell-internal"),
             record(cell="a|b", orientations="N|N", rule="spacing")]
    found = check.read_abut(lines, "made")
    sites = {"a": 3, "b": 2}
    assert check.abut_seams(found, sites) == {check.seam_key("row", ("a", "b"), ("N", "N"), None, sites): {"spacing"}}
    assert check.abut_internal(found) == {"a", "b"}


def test_a_deck_seam_outside_the_sample_raises():
    with pytest.raises(check.CrossCheckError, match="not in the sample"):
        check.compare(set(), {("row", "a", "N", "b", "N", 0): {"li.3"}}, {})


@pytest.mark.parametrize("script, match", [
    ("echo 'ebrix abut: no such library' >&2; exit 2", "exited 2"),
    ("exit 1", "exited 1 with no record"),
    (f"echo '{record()}'; exit 0", "exited 0 with 1 records"),
    ("echo 'a finding'; exit 1", "not JSON"),
])
def test_an_abut_run_that_fails_or_contradicts_itself_raises(tmp_path, script, match):
    program = fake_program(tmp_path, script)
    with pytest.raises(check.CrossCheckError, match=match):
        check.run_abut(tmp_path, [program])


FAULT = ROOT / "tests" / "faults" / "met2_at_cell_edge.py"


def kit_ready() -> bool:
    return bool(os.environ.get("PDK_ROOT")) and shutil.which("klayout") is not None


@pytest.fixture(scope="module")
def planted(tmp_path_factory):
    """A few of our pairs with the deliberate met2 bar in inv_1, through the kit's deck."""
    if not kit_ready():
        pytest.fail("the kit's deck needs PDK_ROOT and klayout on PATH")
    from ebrix.cli import main

    folder = tmp_path_factory.mktemp("planted")
    assert main(["draw", str(folder / "lib")]) == 0
    subprocess.run([sys.executable, str(FAULT), str(folder / "lib" / "gds" / f"{INV}.gds")], check=True)
    cells = check.read_cells(folder / "lib")
    pairs = [(INV, INV), (INV, BUF), (BUF, INV), (TAP, INV)]
    placements = check.pair_placements(cells, pairs, None, random.Random(check.SEED))
    placements += check.alone_placements(cells, [INV, BUF, TAP])
    side = check.deck_side(cells, placements, True, folder / "run", 2, "klayout", check.kit_deck())
    return folder, cells, side


def test_the_planted_seam_fault_is_the_decks_one_seam_marker(planted):
    folder, cells, side = planted
    seam = check.seam_key("row", (INV, INV), ("N", "FN"), None, cells.sites())
    assert side.flagged == {seam: {"m2.2"}}
    placed = [side.assigned.placements[i] for i in side.assigned.seam]
    assert len(placed) == 1
    assert (placed[0].cells, placed[0].orientations) == (f"{INV}|{INV}", "N|FN")
    (marker,) = side.assigned.seam[id(placed[0])]
    assert check.distance(marker.box, placed[0].seam()) == 0.0
    assert not side.assigned.alone and not side.assigned.inside and not side.assigned.neighbour_inside
    assert seam in side.sampled


def test_the_planted_seam_fault_stands_in_the_seam_table(planted):
    folder, cells, side = planted
    rows = [line.split("\t") for line in (folder / "run" / cells.library / "seams.tsv").read_text().splitlines()]
    header, body = rows[0], rows[1:]
    assert len(body) == len(side.tiling.tops["ebrix_sc7t_row"]) + len(side.tiling.tops["ebrix_sc7t_stack"]) \
        + len(side.tiling.tops["ebrix_sc7t_alone"])
    (row,) = [dict(zip(header, r)) for r in body if r[2] == f"{INV}|{INV}" and r[3] == "N|FN"]
    (placement,) = [side.assigned.placements[i] for i in side.assigned.seam]
    assert float(row["seam_x0"]) == pytest.approx(placement.origin[0] + 1.38)


def test_the_planted_seam_fault_is_compared_with_abut(planted):
    folder, cells, side = planted
    records, _, _ = check.run_abut(folder / "lib")
    result = check.compare(side.sampled, side.flagged, check.abut_seams(records, cells.sites()))
    seam = check.seam_key("row", (INV, INV), ("N", "FN"), None, cells.sites())
    assert seam in result.both
    assert not result.only_deck and not result.only_abut
