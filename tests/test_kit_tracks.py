"""tracks.toml against the kit's tracks file for sky130_fd_sc_hd."""
import os
from pathlib import Path

from ebrix.library import TRACK_KEYS, TRACK_LAYERS, read_tracks
from ebrix.tech.sky130 import PROFILES

ROOT = Path(__file__).resolve().parents[1]
KIT_TRACKS = (Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "openlane"
              / "sky130_fd_sc_hd" / "tracks.info")


def kit_tracks(text: str) -> dict[str, dict[str, float]]:
    """'met2 X 0.23 0.46' gives met2: x_offset 0.23, x_pitch 0.46."""
    out: dict[str, dict[str, float]] = {}
    for line in text.splitlines():
        layer, axis, offset, pitch = line.split()
        axis = {"X": "x", "Y": "y"}[axis]
        out.setdefault(layer, {}).update({f"{axis}_offset": float(offset), f"{axis}_pitch": float(pitch)})
    return out


def test_tracks_file_is_the_kits_grid():
    kit = kit_tracks(KIT_TRACKS.read_text())
    assert read_tracks(ROOT / "tracks.toml").layers == kit
    assert set(kit) == {"li1", "met1", "met2", "met3", "met4", "met5"}


def test_kit_profile_tracks_are_the_kits_grid():
    kit = kit_tracks(KIT_TRACKS.read_text())
    profile = PROFILES["sky130_fd_sc_hd"]
    assert {name: dict(zip(TRACK_KEYS, values)) for name, *values in profile.tracks} == \
        {name: kit[name] for name in TRACK_LAYERS}
