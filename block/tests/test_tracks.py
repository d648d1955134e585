import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
GENERATOR = ROOT / "block" / "platform" / "ebrix_sc7t" / "tracks.py"

GOOD = """library = "ebrix_sc7t"
site = "ebrix_sc7t_site"

[layer.li1]
x_offset = 0.23
x_pitch = 0.46
y_offset = 0.17
y_pitch = 0.34

[layer.met1]
x_offset = 0.17
x_pitch = 0.34
y_offset = 0.17
y_pitch = 0.34
"""


def run(path):
    return subprocess.run([sys.executable, str(GENERATOR), str(path)], capture_output=True, text=True)


def test_each_layer_gives_one_make_tracks_line(tmp_path):
    path = tmp_path / "tracks.toml"
    path.write_text(GOOD)
    done = run(path)
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines() == [
        "make_tracks li1 -x_offset 0.23 -x_pitch 0.46 -y_offset 0.17 -y_pitch 0.34",
        "make_tracks met1 -x_offset 0.17 -x_pitch 0.34 -y_offset 0.17 -y_pitch 0.34",
    ]


def test_the_project_grid_gives_li1_on_the_cells_pin_tracks():
    done = run(ROOT / "tracks.toml")
    assert done.returncode == 0, done.stderr
    assert "make_tracks li1 -x_offset 0.23 -x_pitch 0.46 -y_offset 0.17 -y_pitch 0.34" in done.stdout.splitlines()


def test_another_library_fails(tmp_path):
    path = tmp_path / "tracks.toml"
    path.write_text(GOOD.replace('library = "ebrix_sc7t"', 'library = "nokit_sc7t"'))
    done = run(path)
    assert done.returncode == 2
    assert "nokit_sc7t" in done.stderr and done.stdout == ""


def test_a_missing_pitch_fails(tmp_path):
    path = tmp_path / "tracks.toml"
    path.write_text(GOOD.replace("x_pitch = 0.34\n", ""))
    done = run(path)
    assert done.returncode == 2
    assert "x_pitch" in done.stderr and done.stdout == ""


def test_garbled_toml_fails(tmp_path):
    path = tmp_path / "tracks.toml"
    path.write_text(GOOD.replace("[layer.met1]", "[layer.met1"))
    done = run(path)
    assert done.returncode == 2 and done.stdout == ""


def test_a_missing_file_fails(tmp_path):
    done = run(tmp_path / "none.toml")
    assert done.returncode == 2 and done.stdout == ""
