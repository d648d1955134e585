from __future__ import annotations

import json
import os
import random
import shutil
import subprocess
import sys
from collections import Counter
from pathlib import Path

import klayout.db as db
import numpy as np
import pytest

from ebrix.checks.wells import Evaluator, Probe, expected_sides, read_platform
from ebrix.cli import main
from ebrix.library import LibraryError
from fixtures.cut_kit_fixtures import NO_OUTLINE, TWO_ROWS, write_library
from fixtures.library_edits import case, edit_gds, rules

ROOT = Path(__file__).resolve().parents[1]
PLATFORM = ROOT / "block" / "platform" / "ebrix_sc7t"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
TECH = PDK_ROOT / "sky130A" / "libs.tech" / "magic" / "sky130A.tech"
KIT = PDK_ROOT / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
KIT_PLATFORM = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / "sky130hd"
INV, BUF, TIE, TAP, FILL = (f"ebrix_sc7t__{name}" for name in ("inv_1", "buf_2", "tie_1", "tap_1", "fill_2"))
LAYERS = {"nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "licon": (66, 44), "nsdm": (93, 44), "psdm": (94, 20)}


def wells(capsys, library, *args, platform=True) -> tuple[int, list[str], str]:
    extra = ["--platform", str(PLATFORM)] if platform else []
    code = main(["wells", str(library), *extra, *map(str, args)])
    captured = capsys.readouterr()
    return code, captured.out.splitlines(), captured.err


def add_boxes(path: Path, *boxes: tuple[str, tuple[float, float, float, float]]) -> None:
    def change(layout, top):
        for layer, box in boxes:
            top.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(*box))
    edit_gds(path, change)


def cut_nwell(path: Path, box: tuple[float, float, float, float]) -> None:
    def change(layout, top):
        index = layout.find_layer(*LAYERS["nwell"])
        well = db.Region(top.shapes(index)).merged()
        top.shapes(index).clear()
        top.shapes(index).insert(well - db.Region(db.Box(db.DBox(*box).to_itype(layout.dbu))))
    edit_gds(path, change)


def tech_with(tmp_path: Path, **limits: str) -> Path:
    text = TECH.read_text()
    for rule, value in limits.items():
        old = f"must be < 15.0um ({rule.replace('_', '.')})"
        assert old in text
        text = text.replace(old, f"must be < {value}um ({rule.replace('_', '.')})")
    path = tmp_path / "sky130A.tech"
    path.write_text(text)
    return path


def test_our_library_is_clean_and_states_each_wells_worst(ours, capsys):
    code, out, err = wells(capsys, ours)
    assert (code, out) == (0, [])
    assert f"taps of {TAP} every 13.800 um (tapcell -distance 13.8 in {PLATFORM / 'tapcell.tcl'})" in err
    assert "wells: nwell: worst 13.895 um against 15 um (LU.3, P diffusion to an N tap)" in err
    assert "wells: pwell: worst 13.895 um against 15 um (LU.2, N diffusion to a P tap)" in err
    assert err.count("largest legal tap distance 14.720 um") == 2


def test_the_platform_is_found_above_the_library(drawn_project, tmp_path, capsys):
    project = tmp_path / "project"
    shutil.copytree(drawn_project, project)
    shutil.copytree(PLATFORM, project / "block" / "platform" / "ebrix_sc7t")
    code, out, err = wells(capsys, project / "lib", platform=False)
    assert (code, out) == (0, [])
    assert f"tapcell -distance 13.8 in {project / 'block' / 'platform' / 'ebrix_sc7t' / 'tapcell.tcl'}" in err


# DR6: a 0.30 x 0.40 um notch at inv_1's right side leaves the well in one piece; a notch that
# reaches 0.005 um inside is caught, and one that stops at the side or 0.005 um outside it passes
@pytest.mark.parametrize("inset, side, spans, x", [
    (0.30, "right", "1.495 to 2.570", "1.380"), (0.005, "right", "1.495 to 2.570", "1.380"),
    (0.30, "left", "1.495 to 2.570", "0.000"), (0.0, "right", None, None), (-0.005, "right", None, None),
    (-0.005, "left", None, None)])
def test_nwell_notch_case(ours, capsys, inset, side, spans, x):
    case("nwell_notch.py", ours / "gds" / f"{INV}.gds", "--inset", inset, "--side", side)
    code, out, _ = wells(capsys, ours)
    if spans is None:
        assert (code, out) == (0, [])
        return
    assert code == 1
    said = (f"wells {INV} nwell-edge: nwell at the {side} side spans y {spans} um, the well range is 1.095 to"
            f" 2.570 um at {x},1.095 um")
    assert said in out
    assert set(rules(out)) <= {"nwell-edge", "tap-reach"}


def test_notch_into_the_p_diffusion_also_leaves_it_out_of_reach(ours, capsys):
    case("nwell_notch.py", ours / "gds" / f"{INV}.gds")
    code, out, _ = wells(capsys, ours)
    assert f"wells {INV} tap-reach: P diffusion outside the nwell, where no N tap reaches it (LU.3) at 1.080,1.355 um" in out


# the well's upper end at a side, a grid step short of the range and a grid step past it
@pytest.mark.parametrize("top, finding", [(2.565, True), (2.575, True), (2.57, False)])
def test_well_range_top_at_a_side(ours, capsys, top, finding):
    def change(layout, cell):
        index = layout.find_layer(*LAYERS["nwell"])
        cell.shapes(index).clear()
        cell.shapes(index).insert(db.DBox(-0.19, 1.095, 1.57, top))
    edit_gds(ours / "gds" / f"{INV}.gds", change)
    code, out, _ = wells(capsys, ours)
    if not finding:
        assert (code, out) == (0, [])
        return
    assert [line for line in out if "nwell-edge" in line] == [
        f"wells {INV} nwell-edge: nwell at the {side} side spans y 1.095 to {top:.3f} um, the well range is"
        f" 1.095 to 2.570 um at {x},{min(top, 2.57):.3f} um" for side, x in (("left", "0.000"), ("right", "1.380"))]


# a second nwell piece: 0.005 um short of the side it is isolated, touching the side it breaks the range
@pytest.mark.parametrize("right, rule", [(1.375, "isolated-well"), (1.38, "nwell-edge")])
def test_cell_with_two_nwell_pieces(ours, capsys, right, rule):
    add_boxes(ours / "gds" / f"{INV}.gds", ("nwell", (right - 0.84, -0.1, right, 0.2)))
    code, out, _ = wells(capsys, ours)
    assert code == 1 and rules(out) == [rule]
    if rule == "isolated-well":
        assert out == [f"wells {INV} isolated-well: nwell piece of 0.840 x 0.300 um reaches neither side and holds"
                       f" no N tap contact at {right - 0.84:.3f},-0.100 um"]


def test_nwell_piece_with_its_own_tap_is_not_isolated(ours, capsys):
    # an N tap with its licon inside a second piece of nwell below the first
    box = (0.3, 0.0, 1.1, 0.84)
    add_boxes(ours / "gds" / f"{INV}.gds", ("nwell", box), ("tap", (0.6, 0.3, 0.77, 0.55)),
              ("licon", (0.6, 0.34, 0.77, 0.51)), ("nsdm", (0.5, 0.2, 0.9, 0.65)))
    code, out, _ = wells(capsys, ours)
    assert "isolated-well" not in rules(out)


# a hole in the nwell: 0.005 um from the side it is an isolated region, at the side it breaks the range
@pytest.mark.parametrize("left, rule", [(0.3, "isolated-well"), (0.005, "isolated-well"), (0.0, "nwell-edge")])
def test_region_enclosed_by_the_nwell(ours, capsys, left, rule):
    cut_nwell(ours / "gds" / f"{FILL}.gds", (left, 1.9, 0.6, 2.3))
    code, out, _ = wells(capsys, ours)
    assert code == 1 and rules(out) == [rule]
    if rule == "isolated-well":
        assert out == [f"wells {FILL} isolated-well: region outside the nwell of {0.6 - left:.3f} x 0.400 um reaches"
                       f" neither side and holds no P tap contact at {left:.3f},1.900 um"]


# taps 32 sites apart keep every diffusion within 15 um; 33 sites do not
@pytest.mark.parametrize("distance, worst", [(14.72, None), (14.9, None), (15.18, "15.275")])
def test_tap_reach_at_the_largest_legal_distance_and_one_site_past(ours, capsys, distance, worst):
    code, out, err = wells(capsys, ours, "--tap-distance", distance)
    if worst is None:
        assert (code, out) == (0, [])
        assert "every 14.720 um (--tap-distance; tapcell -distance 13.8" in err
        return
    assert code == 1 and set(rules(out)) == {"tap-reach"}
    assert (f"wells {BUF} tap-reach: worst {worst} um > 15 um (LU.3, P diffusion to an N tap of {TAP}) in N at the"
            " row's start, taps 15.180 um apart at 0.135,1.525 um") in out
    assert len(out) == 8 and {line.split()[1] for line in out} == {BUF, INV, TIE, "ebrix_sc7t__dff_ppc_1"}
    assert "no tap distance is legal" not in err and "largest legal tap distance 14.720 um" in err


# the limit read from the kit: a worst of 13.895 um stands at 13.895 um and falls at 13.89 um
@pytest.mark.parametrize("limit, found", [("13.895", False), ("13.89", True)])
def test_tap_reach_against_the_kits_value(ours, tmp_path, capsys, limit, found):
    code, out, err = wells(capsys, ours, "--tech", tech_with(tmp_path, LU_3=limit))
    assert (code == 1) is found
    if found:
        assert set(rules(out)) == {"tap-reach"} and all("(LU.3, " in line for line in out)
        assert f"wells {BUF} tap-reach: worst 13.895 um > 13.89 um (LU.3" in out[0]
    assert f"against {float(limit):g} um (LU.3" in err and "against 15 um (LU.2" in err


# the worst is picked by distance, in either order of the cells' names
@pytest.mark.parametrize("nearer, farther", [(BUF, TIE), (TIE, BUF)])
def test_worst_cell_in_either_order(ours, capsys, nearer, farther):
    for cell, left in ((nearer, 0.125), (farther, 0.13)):
        add_boxes(ours / "gds" / f"{cell}.gds", ("diff", (left, 1.4, left + 0.2, 1.8)))
    code, out, err = wells(capsys, ours)
    assert (code, out) == (0, [])
    assert f"wells: nwell: worst 13.905 um against 15 um (LU.3, P diffusion to an N tap) for {nearer} N at the" \
           " row's start" in err


@pytest.mark.parametrize("rows", [1, 2])
def test_expected_sides_of_one_and_two_rows(rows):
    found = expected_sides((1.305, 2.91), rows, 2.72)
    assert found == ([(1.305, 2.91)] if rows == 1 else [(1.305, pytest.approx(4.135))])


def _brute(probe: Probe, spacing: float) -> float:
    xs = np.array([spacing + a for a in probe.offsets])
    ys = np.linspace(probe.y0, probe.y1, 2001)
    each = np.maximum(np.abs(xs)[None, :], np.abs(ys[:, None] - np.array(probe.ys)[None, :]))
    return float(each.min(axis=1).max())


def test_evaluator_agrees_with_a_fine_sweep_in_either_order_of_contacts():
    generator = random.Random(18)
    items = []
    for _ in range(300):
        count = generator.randint(1, 3)
        offsets = [round(generator.uniform(-15, 2), 3) for _ in range(count)]
        ys = [round(generator.uniform(-1, 4), 3) for _ in range(count)]
        y0 = round(generator.uniform(-1, 3), 3)
        items.append(Probe("c", "nwell", "N", "start", 0.0, y0, y0 + round(generator.uniform(0, 2), 3), offsets, ys))
    for spacing in (0.5, 6.0, 13.8):
        found, _ = Evaluator(items).distances(spacing)
        flipped, _ = Evaluator([Probe(p.cell, p.well, p.orientation, p.end, p.far_x, p.y0, p.y1, p.offsets[::-1],
                                      p.ys[::-1]) for p in items]).distances(spacing)
        brute = np.array([_brute(p, spacing) for p in items])
        assert np.allclose(found, flipped)
        # the sweep steps at most 1 nm along y, so it can fall short of the true worst by that much
        assert np.all(found >= brute - 1e-9) and np.all(found <= brute + 0.0011)


def test_no_tap_cell_fails(ours, capsys):
    (ours / "gds" / f"{TAP}.gds").unlink()
    (ours / "lef" / f"{TAP}.lef").unlink()
    code, out, err = wells(capsys, ours, "--tap-distance", 13.8, platform=False)
    assert (code, out) == (2, [])
    assert "ebrix wells: no tap cell: no MACRO of CLASS CORE WELLTAP in the library's LEF; give --tap-cell" in err


def test_the_platforms_tap_cell_missing_from_the_library_fails(ours, capsys):
    (ours / "gds" / f"{TAP}.gds").unlink()
    (ours / "lef" / f"{TAP}.lef").unlink()
    code, out, err = wells(capsys, ours)
    assert (code, out) == (2, [])
    assert f"ebrix wells: tap cell {TAP} is not a GDS cell of the library" in err


def test_a_tap_cell_of_another_class_fails(ours, capsys):
    code, out, err = wells(capsys, ours, "--tap-cell", INV)
    assert (code, out) == (2, [])
    assert f"tap cell {INV} is CLASS CORE in its LEF, not CORE WELLTAP" in err


# under four rows a cell between two taps might hold the worst, which the two ends of a row stand for
@pytest.mark.parametrize("distance, code", [(9.2, 2), (9.66, 0)])
def test_a_tap_distance_under_four_rows_is_not_measured(ours, capsys, distance, code):
    found, out, err = wells(capsys, ours, "--tap-distance", distance)
    assert (found, out) == (code, [])
    if code == 2:
        assert "ebrix wells: tap distance 9.200 um is under 4 rows of 2.38 um" in err


def test_no_tap_distance_fails(ours, capsys):
    code, out, err = wells(capsys, ours, platform=False)
    assert (code, out) == (2, [])
    assert "ebrix wells: no tap distance: give --tap-distance or --platform (no block/platform/ebrix_sc7t/tapcell.tcl" in err


@pytest.mark.parametrize("text, said", [("", "rule LU.2 not found"),
                                        ("LU.3", "rule LU.3 not found"), ("nofile", "cannot read the Magic tech file")])
def test_no_latchup_rule_fails(ours, tmp_path, capsys, text, said):
    tech = tmp_path / "sky130A.tech"
    if text == "LU.3":
        tech.write_text(TECH.read_text().replace("(LU.3)", "(LU.9)"))
    elif text == "":
        tech.write_text("tech\n format 35\n sky130A\nend\n")
    code, out, err = wells(capsys, ours, "--tech", tech)
    assert (code, out) == (2, [])
    assert "ebrix wells: no latch-up rule: " in err and said in err


@pytest.mark.parametrize("script, config, said", [
    ("tapcell -tapcell_master X\n", "", "tapcell has no single -distance"),
    ("tapcell \\\n  -distance 13.8 \\\n  -tapcell_master \"$::env(TAP_CELL_NAME)\"\n", "", "names TAP_CELL_NAME"),
    ("tapcell -distance near -tapcell_master X\n", "", "-distance near is not a number"),
    ("# tapcell -distance 1\n", "", "0 tapcell commands, not one")])
def test_garbled_platform_fails(tmp_path, script, config, said):
    (tmp_path / "tapcell.tcl").write_text(script)
    (tmp_path / "config.mk").write_text(config)
    with pytest.raises(LibraryError, match=said):
        read_platform(tmp_path)


def test_platform_reads_the_tap_cell_from_config():
    plan = read_platform(PLATFORM)
    assert (plan.cell, plan.distance) == (TAP, 13.8)


def test_json_lines(ours, capsys):
    case("nwell_notch.py", ours / "gds" / f"{INV}.gds")
    code, out, _ = wells(capsys, ours, "--json")
    records = [json.loads(line) for line in out]
    assert code == 1
    assert [(r["cell"], r["rule"], r["x_um"], r["y_um"]) for r in records] == [
        (INV, "nwell-edge", 1.38, 1.095), (INV, "tap-reach", 1.08, 1.355)]


def test_module_entry_runs_the_tree_it_is_pointed_at(drawn_project):
    result = subprocess.run([sys.executable, "-m", "ebrix", "wells", str(drawn_project / "lib"), "--platform",
                             str(PLATFORM)], capture_output=True, text=True,
                            env={**os.environ, "PYTHONPATH": str(ROOT / "src")})
    assert (result.returncode, result.stdout) == (0, "")


# DR7: the kit's two-row cell meets the well range of two rows, its middle well holds its own tap
def test_kit_cut_two_row_cell_and_no_outline_tap(tmp_path, capsys):
    lib = write_library(tmp_path / "kit")
    code, out, err = wells(capsys, lib, "--tap-cell", NO_OUTLINE, "--tap-distance", 14, platform=False)
    assert code == 1
    assert rules(out) == ["no-boundary"] and out[0].startswith(f"wells {NO_OUTLINE} no-boundary")
    assert "well range 1.305 to 2.910 um; taps of sky130_fd_sc_hd__tap_1 every 13.800 um" in err


def test_kit_cut_two_row_cell_with_its_middle_well_cut_off(tmp_path, capsys):
    lib = write_library(tmp_path / "kit")
    gds = next((lib / "gds").glob("*.gds"))
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell(TWO_ROWS)
    index = layout.find_layer(*LAYERS["tap"])
    cell.shapes(index).clear()
    layout.write(str(gds))
    code, out, _ = wells(capsys, lib, "--tap-cell", NO_OUTLINE, "--tap-distance", 14, platform=False)
    assert f"wells {TWO_ROWS} isolated-well: nwell piece of 1.060 x 2.830 um reaches neither side and holds no N tap" \
           " contact at 1.920,1.305 um" in out


def test_kit_library_counts(capsys):
    code, out, err = wells(capsys, KIT, "--platform", KIT_PLATFORM, platform=False)
    assert code == 1
    assert Counter(rules(out)) == {"no-boundary": 13, "unpaired": 1, "nwell-edge": 1}
    assert "taps of sky130_fd_sc_hd__tapvpwrvgnd_1 every 13.800 um (tapcell -distance 14 in" in err
    assert err.count("largest legal tap distance 14.720 um") == 2
