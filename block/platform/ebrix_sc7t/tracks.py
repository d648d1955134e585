import sys

from ebrix.library import LibraryError, read_tracks

LIBRARY = "ebrix_sc7t"


def make_tracks_lines(path) -> list[str]:
    tracks = read_tracks(path)
    if tracks.library != LIBRARY:
        raise LibraryError(f"{path}: tracks of {tracks.library}, not of {LIBRARY}")
    lines = []
    for name, values in tracks.layers.items():
        lines.append(f"make_tracks {name} -x_offset {values['x_offset']:g} -x_pitch {values['x_pitch']:g}"
                     f" -y_offset {values['y_offset']:g} -y_pitch {values['y_pitch']:g}")
    return lines


def main(argv: list[str]) -> int:
    if len(argv) != 1:
        print("usage: tracks.py TRACKS_TOML", file=sys.stderr)
        return 2
    try:
        lines = make_tracks_lines(argv[0])
    except LibraryError as exc:
        print(f"tracks: {exc}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
