from __future__ import annotations

import json
import os
import random
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from cases.synthetic import HEIGHT, write
from ebrix.checks import abut
from ebrix.cli import main
from ebrix.library import read_library
from ebrix.tech.kit_rules import read_kit_rules
from ebrix.tech.sky130 import RULES
from fixtures.cut_kit_fixtures import NO_OUTLINE, TWO_ROWS, write_library
from fixtures.library_edits import case

ROOT = Path(__file__).resolve().parents[1]
TECH = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "magic" / "sky130A.tech"
INV = "ebrix_sc7t__inv_1"


def run_abut(capsys, *args) -> tuple[int, list[str], str]:
    code = main(["abut", *map(str, args)])
    captured = capsys.readouterr()
    assert code != 2, captured.err
    return code, captured.out.splitlines(), captured.err


def seams(lines: list[str]) -> list[tuple[str, ...]]:
    """Pair, orientations, rows, offset and finding of each line (the offset None side by side)."""
    out = []
    for line in lines:
        words = line.split()
        offset = words[words.index("offset") + 1] if "offset" in words else None
        rule = next(w for w in words if w.endswith(":")).rstrip(":")
        out.append((words[1], words[2], words[4], offset, rule))
    return out


def test_our_library_is_clean(ours, capsys):
    code, out, err = run_abut(capsys, ours, "--rows", "3")
    assert (code, out) == (0, [])
    assert "7 cells, 49 ordered pairs, 196 side-by-side seams, 3416 placements across rails" in err


@pytest.mark.parametrize("rows, offsets", [(1, 0), (2, 1708), (3, 3416)])
def test_rows_add_the_vpwr_then_the_vgnd_rail(ours, capsys, rows, offsets):
    # widths 3, 1, 4, 3, 1, 2 and 20 sites; N and FN below, FS and S above: 4 * (2 * 7 * 34 - 49) per rail
    code, out, err = run_abut(capsys, ours, "--rows", rows)
    assert f"196 side-by-side seams, {offsets} placements across rails" in err


# nwell_notch: another cell's well reaches 0.19 um past its side, so it covers a notch 0.190 um
# inside and leaves 0.005 um of one 0.195 um inside; inv_1 flipped meets its own notch, which
# leaves twice the inset, so that only a notch that stops at the boundary passes everywhere
@pytest.mark.parametrize("inset, gap, facing", [(0.30, "0.110", "0.600"), (0.195, "0.005", "0.390"),
                                                (0.19, None, "0.380"), (0.005, None, "0.010"), (0.0, None, None)])
def test_nwell_notch_case(ours, capsys, inset, gap, facing):
    case("nwell_notch.py", ours / "gds" / f"{INV}.gds", "--inset", inset)
    code, out, _ = run_abut(capsys, ours, "--rows", "3")
    if facing is None:
        assert (code, out) == (0, [])
        return
    assert code == 1
    said = f"abut {INV}|{INV} %s rows 0|0 nwell-break: nwell gap of %s um where the two cells' nwell meet, under nwell.2a"
    assert any(line.startswith(said % ("N|FN", facing)) for line in out), out
    if gap is None:
        assert [s[:2] for s in seams(out)] == [(f"{INV}|{INV}", "N|FN")]
    else:
        assert any(line.startswith(said % ("N|N", gap)) for line in out), out
    # the notch faces the seam only where inv_1 is the left cell in N or the right cell in FN
    for pair, orientations, rows, offset, rule in seams(out):
        left, right = pair.split("|")
        o_left, o_right = orientations.split("|")
        assert (left == INV and o_left == "N") or (right == INV and o_right == "FN")
        assert (rows, offset, rule) == ("0|0", None, "nwell-break")


def test_nwell_notch_on_the_left_side(ours, capsys):
    case("nwell_notch.py", ours / "gds" / f"{INV}.gds", "--side", "left")
    code, out, _ = run_abut(capsys, ours)
    assert code == 1 and out
    for pair, orientations, *_ in seams(out):
        (left, right), (o_left, o_right) = pair.split("|"), orientations.split("|")
        assert (left == INV and o_left == "FN") or (right == INV and o_right == "N")


# the least gap of a seam is reported whichever of two notches is met first
@pytest.mark.parametrize("first, second", [(0.25, 0.30), (0.30, 0.25)])
def test_least_gap_in_either_order(ours, capsys, first, second):
    gds = ours / "gds" / f"{INV}.gds"
    case("nwell_notch.py", gds, "--inset", first, "--height", 0.40)
    layout = db.Layout()
    layout.read(str(gds))
    (top,) = layout.top_cells()
    well = db.Region(top.shapes(layout.find_layer(64, 20))).merged()
    # a second notch higher up, on the same side
    cut = db.Box(round((1.38 - second) * 1000), 1800, 1570 + 1, 2000)
    top.shapes(layout.find_layer(64, 20)).clear()
    top.shapes(layout.find_layer(64, 20)).insert(well - db.Region(cut))
    layout.write(str(gds))
    code, out, _ = run_abut(capsys, ours)
    line = next(line for line in out if line.startswith(f"abut {INV}|{INV} N|N rows 0|0 nwell-break"))
    assert "nwell gap of 0.060 um" in line


# DR10: diffusions 0.20 um apart at a 4-site offset across the rail, and nowhere else
@pytest.mark.parametrize("gap, found", [(0.20, "0.200"), (0.265, "0.265"), (0.27, None), (0.275, None)])
def test_offset_case(tmp_path, capsys, gap, found):
    case("abut_offset.py", tmp_path / "lib", "--gap", gap)
    code, out, err = run_abut(capsys, tmp_path / "lib", "--rows", "3")
    if found is None:
        assert (code, out) == (0, [])
        return
    assert seams(out) == [("abut_low_6|abut_high_2", "N|FS", "0|1", "4", "spacing")]
    assert (f"diff/tap of the lower cell is {found} um from diff/tap of the upper cell, under diff/tap.3 (0.270 um)"
            in out[0])


# SR3: corners offset along the seam; side by side in li1, across the rail in met2. KLayout gives
# distances in whole database units (0.1118 um reads 0.112)
@pytest.mark.parametrize("seam, across, along, found", [
    ("side", 0.100, 0.050, "0.112"), ("side", 0.100, 0.135, "0.168"), ("side", 0.100, 0.140, None),
    ("side", 0.165, 0.050, None), ("side", 0.160, 0.050, "0.168"),
    ("rail", 0.100, 0.050, "0.112"), ("rail", 0.100, 0.095, "0.138"), ("rail", 0.100, 0.100, None)])
def test_diagonal_case(tmp_path, capsys, seam, across, along, found):
    case("abut_diagonal.py", tmp_path / "lib", "--across", across, "--along", along, "--seam", seam)
    code, out, _ = run_abut(capsys, tmp_path / "lib", "--rows", "3")
    if found is None:
        assert (code, out) == (0, [])
        return
    layer, rule = ("li1", "li.3 (0.170 um)") if seam == "side" else ("met2", "met2.2 (0.140 um)")
    where = ("N|N", "0|0", None) if seam == "side" else ("N|FS", "0|1", "0")
    assert seams(out) == [("abut_first_3|abut_second_3", *where, "spacing")]
    assert f"{layer} of the" in out[0] and f" is {found} um from {layer} of the" in out[0] and rule in out[0]


# DR7: the kit's two-row cell takes rows 0 and 1, its neighbours sit in either row, and it meets
# cells across the VGND rail only
def test_kit_two_row_cell_takes_whole_rows(tmp_path, capsys):
    lib = write_library(tmp_path / "kit")
    code, out, err = run_abut(capsys, lib, "--rows", "3")
    assert out == [f"abut {NO_OUTLINE} no-boundary: no outline on 236/0; its LEF SIZE stands in"]
    # side: 2 x 2 single pairs, 2 x 4 and 4 x 2 with the single in row 0, the same in row 1, 4 x 4 double pairs;
    # VPWR: tap_1 under tap_1 (2 x 2, one offset); VGND: 16 sites of the double against 1 of tap_1
    assert "2 cells, 4 ordered pairs, 52 side-by-side seams, 760 placements across rails" in err


@pytest.mark.parametrize("inset, found", [(0.080, "0.165"), (0.085, None)])
def test_kit_two_row_case(tmp_path, capsys, inset, found):
    lib = write_library(tmp_path / "kit")
    case("kit_two_row.py", next((lib / "gds").glob("*.gds")), "--inset", inset)
    code, out, _ = run_abut(capsys, lib, "--rows", "3")
    with_tap = [s for s in seams(out) if s[0] == f"{TWO_ROWS}|{NO_OUTLINE}"]
    if found is None:
        assert with_tap == []
        return
    # in its upper row against tap_1 flipped in row 1, and flipped itself against tap_1 in row 0
    assert sorted(with_tap) == [(f"{TWO_ROWS}|{NO_OUTLINE}", o, r, None, "spacing")
                                for o, r in (("FS|FN", "0-1|0"), ("FS|N", "0-1|0"), ("N|FS", "0-1|1"), ("N|S", "0-1|1"))]
    assert all(f"li1 of the left cell is {found} um from li1 of the right cell" in line
               for line in out if f"{TWO_ROWS}|{NO_OUTLINE}" in line)


# the least distance of a seam is reported whichever of two shapes is drawn first
@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_least_spacing_in_either_order(tmp_path, capsys, order):
    near = [("li1", (1.38 - 0.02 - 0.17, 0.60, 1.38 - 0.02, 0.80)), ("li1", (1.38 - 0.05 - 0.17, 1.20, 1.38 - 0.05, 1.40))]
    far = [("li1", (0.085, 0.50, 0.255, 1.50))]
    write(tmp_path / "lib", [("a_3", 3, "", [near[i] for i in order]), ("b_3", 3, "", far)])
    code, out, _ = run_abut(capsys, tmp_path / "lib", "--rows", "1")
    assert seams(out) == [("a_3|b_3", "N|N", "0|0", None, "spacing")]
    assert "li1 of the left cell is 0.105 um from li1 of the right cell" in out[0]


def test_symmetry_limits_the_orientations(tmp_path, capsys):
    case("abut_diagonal.py", tmp_path / "lib", "--across", 0.100, "--along", 0.050)
    library = read_library(tmp_path / "lib", check="abut")
    assert library.cells["abut_first_3"].lef.symmetry == frozenset()
    assert library.cells["abut_second_3"].lef.symmetry == frozenset({"X", "Y"})
    code, out, err = run_abut(capsys, tmp_path / "lib", "--rows", "3")
    # 1 + 2 faces each side; across VPWR only the second above; across VGND the second below (FS, S)
    assert "2 cells, 4 ordered pairs, 9 side-by-side seams" in err


@pytest.mark.parametrize("height, found", [(0.47, "met1 rail spans y"), (0.48, None), (0.49, "met1 rail spans y")])
def test_rail_height_must_match(tmp_path, capsys, height, found):
    write(tmp_path / "lib", [("a_1", 1, "X Y", []), ("b_1", 1, "X Y", [])])
    gds = tmp_path / "lib" / "gds" / "cells.gds"
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell("b_1")
    met1 = cell.shapes(layout.find_layer(68, 20))
    met1.clear()
    for y in (0, HEIGHT):
        met1.insert(db.DBox(0, y - height / 2, 0.46, y + height / 2))
    layout.write(str(gds))
    code, out, _ = run_abut(capsys, tmp_path / "lib", "--rows", "3")
    if found is None:
        assert (code, out) == (0, [])
        return
    found_seams = {(pair, rule) for pair, _, _, _, rule in seams(out)}
    assert found_seams == {("a_1|b_1", "rail-break"), ("b_1|a_1", "rail-break")}
    assert all(found in line for line in out)


def test_implant_over_the_neighbours_tap(tmp_path, capsys):
    # an N tap 0.10 um under the VPWR edge in its nsdm pocket; the neighbour above reaches 0.19 um past its edge with psdm
    pocket = [("nsdm", (0.0, HEIGHT - 0.40, 0.46, HEIGHT)), ("tap", (0.145, HEIGHT - 0.30, 0.315, HEIGHT - 0.10))]
    over = [("psdm", (0.0, 1.2, 0.46, HEIGHT + 0.19))]
    write(tmp_path / "lib", [("tap_1", 1, "", pocket), ("top_1", 1, "X", over)])
    code, out, _ = run_abut(capsys, tmp_path / "lib", "--rows", "2")
    assert seams(out) == [("tap_1|top_1", "N|FS", "0|1", "0", "implant-break")]
    assert "N diffusion or tap of the lower cell lies under psdm of the upper cell (nsdm_psdm_overlap)" in out[0]


def test_findings_across_a_cell_are_its_own(tmp_path, capsys):
    # two psdm pieces 0.20 um apart, each across the cell: its own fault, reported once and never at a seam
    implants = [("psdm", (0.0, 0.40, 0.46, 0.80)), ("psdm", (0.0, 1.00, 0.46, 2.57))]
    write(tmp_path / "lib", [("gap_1", 1, "X Y", implants)])
    code, out, _ = run_abut(capsys, tmp_path / "lib", "--rows", "3")
    assert out == ["abut gap_1 cell-internal: psdm gap of 0.200 um under psd.2 (0.380 um) in the cell itself,"
                   " met while judging its seams at 0.000,0.900 um"]


def test_json_records(ours, capsys):
    case("nwell_notch.py", ours / "gds" / f"{INV}.gds")
    code, out, _ = run_abut(capsys, ours, "--json")
    records = [json.loads(line) for line in out]
    assert code == 1 and records
    assert all(list(r) == ["check", "cell", "orientations", "rows", "offset", "rule", "message", "x_um", "y_um"]
               for r in records)
    first = next(r for r in records if r["cell"] == f"{INV}|{INV}" and r["orientations"] == "N|N")
    assert (first["rows"], first["offset"], first["rule"]) == ("0|0", None, "nwell-break")
    assert (first["x_um"], first["y_um"]) == (1.135, 1.095)


def test_missing_folder_exits_2(tmp_path, capsys):
    assert main(["abut", str(tmp_path / "none")]) == 2
    assert "no such library folder" in capsys.readouterr().err


def test_garbled_gds_exits_2(ours, capsys):
    (ours / "gds" / f"{INV}.gds").write_bytes(b"not a gds file at all")
    assert main(["abut", str(ours)]) == 2
    assert "cannot read GDS" in capsys.readouterr().err


def test_garbled_lef_exits_2(ours, capsys):
    (ours / "lef" / f"{INV}.lef").write_bytes(b"\xff\xfe garbage")
    assert main(["abut", str(ours)]) == 2
    assert "not a LEF file" in capsys.readouterr().err


def test_rows_out_of_range_exit_2(ours, capsys):
    with pytest.raises(SystemExit) as stop:
        main(["abut", str(ours), "--rows", "4"])
    assert stop.value.code == 2


def test_cell_with_no_outline_is_a_finding(tmp_path, capsys):
    write(tmp_path / "lib", [("a_1", 1, "X Y", [])])
    extra = tmp_path / "lib" / "gds" / "extra.gds"
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("loose")
    top.shapes(layout.layer(67, 20)).insert(db.Box(0, 0, 170, 170))
    layout.write(str(extra))
    code, out, _ = run_abut(capsys, tmp_path / "lib")
    assert "abut loose no-outline: no LEF SIZE and no outline in the GDS; not placed" in out


def test_every_rule_abut_judges_is_the_kits():
    kit = read_kit_rules(TECH)
    names = ({name for _, name in abut.SAME} | {name for *_, name in abut.CROSS}
             | {n for _, w, s, _ in abut.SPAN for n in (w, s)})
    for name in sorted(names):
        assert kit[name] == pytest.approx(RULES[name].value, abs=1e-9), name


def test_module_entry_runs_the_tree_it_is_pointed_at(drawn_project):
    result = subprocess.run([sys.executable, "-m", "ebrix", "abut", str(drawn_project / "lib"), "--rows", "3"],
                            capture_output=True, text=True, env={**os.environ, "PYTHONPATH": str(ROOT / "src")})
    assert (result.returncode, result.stdout) == (0, "")


# the edge-profile filter against KLayout on every whole placement, on random cells (fixed seeds)
def brute_force(library, rows: int) -> set[tuple]:
    """KLayout's judgement of abut on each whole placement, with no filter before it."""
    check = abut.Abut(library, rows)
    seats, _ = abut.build_seats(library, check.dbu, check.row_height)
    check.build_faces(seats)
    found = set()
    for family in check.families(seats):
        faces_a, faces_b = check.family_faces(family)
        for fa, oa in faces_a.values():
            for fb, ob in faces_b.values():
                for shift in check.shifts(family, fa, fb):
                    offset = shift * check.g // check.site if family[0] == "vertical" else None
                    reach = 2000 // check.g
                    items = [(job, -reach, max(fa.steps, fb.steps + shift) + reach) for job in check.jobs]
                    for _, job, _, _ in check.judge(fa, fb, shift * check.g, items):
                        found.add((f"{fa.seat.name}|{fb.seat.name}", f"{oa}|{ob}", offset, job.rule))
    return found


LAYERS_DRAWN = ["li1", "met2", "diff", "tap", "poly", "licon", "nsdm", "psdm", "nwell"]


def random_library(folder: Path, seed: int) -> Path:
    rng = random.Random(seed)
    cells = []
    for n in range(3):
        sites = rng.randint(1, 4)
        shapes = []
        for _ in range(8):
            layer = rng.choice(LAYERS_DRAWN)
            w, h = rng.choice([0.05, 0.10, 0.17, 0.30]), rng.choice([0.05, 0.10, 0.17, 0.30])
            x0 = round(rng.uniform(-0.02, sites * 0.46 - w + 0.02) / 0.005) * 0.005
            y0 = round(rng.uniform(0.30, HEIGHT - 0.30 - h) / 0.005) * 0.005
            if rng.random() < 0.5:
                y0 = round(rng.choice([0.05, 0.10, HEIGHT - 0.10 - h, HEIGHT - 0.05 - h]) / 0.005) * 0.005
            shapes.append((layer, (x0, y0, x0 + w, y0 + h)))
        cells.append((f"r{n}_{sites}", sites, rng.choice(["", "X", "Y", "X Y"]), shapes))
    return write(folder, cells)


def spacing_findings(found) -> set[tuple]:
    rules = {job.rule for job in abut._jobs(0.001)}
    out = set()
    for f in found:
        if f.rule not in ("spacing", "implant-break"):
            continue
        rule = abut.OVERLAP_RULE if abut.OVERLAP_RULE in f.message else f.message.split("under ")[1].split(" ")[0]
        if rule in rules:
            out.add((f.cell, f.orientations, f.offset, rule))
    return out


@pytest.mark.parametrize("seed", [1, 2, 3, 4, 5, 6, 8, 9])
def test_profile_filter_misses_nothing_on_random_cells(tmp_path, seed):
    library = read_library(random_library(tmp_path / "lib", seed), check="abut")
    found, _ = abut.run(library, 3)
    expected = brute_force(library, 3)
    assert expected
    assert spacing_findings(found) == expected


def brute_force_spans(library, rows: int) -> set[tuple]:
    """KLayout's judgement of the merged wells and implants over each placement's whole common length."""
    check = abut.Abut(library, rows)
    seats, _ = abut.build_seats(library, check.dbu, check.row_height)
    check.build_faces(seats)
    found = set()
    for family in check.families(seats):
        faces_a, faces_b = check.family_faces(family)
        for fa, oa in faces_a.values():
            for fb, ob in faces_b.values():
                for shift in check.shifts(family, fa, fb):
                    lo, hi = max(0, shift) * check.g, min(fa.steps, shift + fb.steps) * check.g
                    offset = shift * check.g // check.site if family[0] == "vertical" else None
                    for layer, *_ in abut.SPAN:
                        for tag, rule, _, _ in check.judge_span(layer, fa, fb, shift * check.g, lo, hi):
                            if tag == "new":
                                found.add((f"{fa.seat.name}|{fb.seat.name}", f"{oa}|{ob}", offset, rule))
    return found


# the spans of wells and implants, step by step and by their changes, against KLayout on the merged layers
@pytest.mark.parametrize("seed", [1, 2, 3])
def test_span_judgement_misses_nothing_on_random_cells(tmp_path, seed):
    library = read_library(random_library(tmp_path / "lib", seed), check="abut")
    found, _ = abut.run(library, 3)
    rules = {name for _, width, space, _ in abut.SPAN for name in (width, space)}
    ours = {(f.cell, f.orientations, f.offset, f.message.split("under ")[1].split(" ")[0]) for f in found
            if f.rule in ("nwell-break", "implant-break") and "under " in f.message}
    expected = brute_force_spans(library, 3)
    assert expected
    assert {item for item in ours if item[3] in rules} == expected
