import importlib.util
from pathlib import Path

import pytest

from ebrix.checks.wells import Probe

ROOT = Path(__file__).resolve().parents[1]
_spec = importlib.util.spec_from_file_location("wells_second_method", ROOT / "bench" / "wells_second_method.py")
check = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(check)

PLATFORM = ROOT / "block" / "platform" / "ebrix_sc7t"
INV, TAP = "ebrix_sc7t__inv_1", "ebrix_sc7t__tap_1"
SPACERS = [("fill_1", 0.46), ("fill_2", 0.92)]


def run(lib, tmp_path, *extra):
    return check.main(["--library", str(lib), "--run", str(tmp_path / "run"), "--platform", str(PLATFORM),
                       "--cells", INV, *extra])


def probe(cell, orientation, end):
    return Probe(cell, "nwell", orientation, end, 0.0, 0.0, 1.0, [0.0], [0.0])


# a short row: inv_1 tiled once, the worst cells at the row's ends; Magic passes 30 and 32 sites and flags 33
def test_magic_agrees_at_the_limit_on_a_short_row(ours, tmp_path, capsys):
    assert run(ours, tmp_path) == 0
    out = capsys.readouterr().out
    assert "| 13.800 um (stated) | 30 | 13.895 um | 13.895 um | 0 | 0 | pass | yes |" in out
    assert "| 14.720 um (largest legal) | 32 | 14.815 um | 14.815 um | 0 | 0 | pass | yes |" in out
    assert "| 15.180 um (one site past) | 33 | 15.275 um | 15.275 um | 2 | 2 | flag | yes |" in out
    assert "margin at the stated distance: nwell 1.105 um, pwell 1.105 um; the largest legal distance is 2 sites" \
           " past it" in out


# Magic's verdict against the one expected: a flag where both should pass, or none past the limit, is a miss
@pytest.mark.parametrize("flags", [[1, 0, 1], [0, 0, 0]])
def test_a_disagreement_fails(ours, tmp_path, capsys, monkeypatch, flags):
    answers = iter(flags)
    monkeypatch.setattr(check, "magic", lambda gds, top, folder: {"LU.2": 0, "LU.3": next(answers)})
    assert run(ours, tmp_path) == 1
    assert "| NO |" in capsys.readouterr().out


def test_no_magic_fails(ours, tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert run(ours, tmp_path) == 2
    assert "wells_second_method: magic is not on PATH" in capsys.readouterr().err


def test_unread_magic_report_fails(tmp_path, monkeypatch):
    class Done:
        returncode, stdout, stderr = 0, "", ""

    def fake(argv, cwd, **_):
        (Path(cwd) / "drc.txt").write_text("many\tP-diff distance to N-tap must be < 15.0um (LU.3)\n")
        return Done()

    monkeypatch.setenv("PDK_ROOT", str(Path(check.os.environ.get("PDK_ROOT", "/opt/pdk"))))
    monkeypatch.setattr(check.subprocess, "run", fake)
    with pytest.raises(check.CheckError, match="unread line"):
        check.magic(tmp_path / "rows.gds", "top", tmp_path)


def test_row_places_taps_a_spacing_apart_and_the_end_case_a_spacing_past_the_last():
    widths = {"a": 1.38, "b": 9.2, "fill_1": 0.46, "fill_2": 0.92, TAP: 0.46}
    placed = check.row(probe("a", "N", "start"), probe("a", "FN", "end"), ["b", "b"], widths, TAP, SPACERS, 13.8, 0.46)
    taps = [p.x for p in placed if p.cell == TAP]
    assert taps == pytest.approx([13.8, 27.6, 41.4])
    assert (placed[0].cell, placed[0].x) == ("a", 0.0)
    assert (placed[-1].cell, placed[-1].orientation) == ("a", "FN")
    assert placed[-1].x + widths["a"] == pytest.approx(41.4 + 13.8)
    # every site is filled, so the wells meet across the whole row
    ends = sorted((p.x, p.x + widths[p.cell]) for p in placed)
    assert all(abs(a[1] - b[0]) < 1e-9 for a, b in zip(ends, ends[1:]))


@pytest.mark.parametrize("length, count", [(0.0, 0), (0.46, 1), (1.38, 2), (13.34, 15)])
def test_fill_covers_whole_sites(length, count):
    found = check.fill(length, SPACERS, 0.46)
    assert len(found) == count and sum(width for _, width in found) == pytest.approx(length)


@pytest.mark.parametrize("length, spacers", [(0.5, SPACERS), (0.46, [("fill_2", 0.92)]), (-0.46, SPACERS)])
def test_fill_that_cannot_be_made_fails(length, spacers):
    with pytest.raises(check.CheckError):
        check.fill(length, spacers, 0.46)
