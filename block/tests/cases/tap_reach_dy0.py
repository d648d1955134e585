# Deliberate test bug: writes a copy of block/result.py whose tap reach counts a tap of the
# neighbouring row at no distance across the rows instead of one row height. The review's probe
# found that this bug passed every test; block/tests/test_result.py applies it to a copy.
import sys
from pathlib import Path

RIGHT = "near += [(span, row.height) for span in taps_by_y.get(other_y, [])]"
WRONG = "near += [(span, 0.0) for span in taps_by_y.get(other_y, [])]"


def write(source: Path, target: Path) -> None:
    text = source.read_text()
    if text.count(RIGHT) != 1:
        raise SystemExit(f"{source}: the neighbour row's line appears {text.count(RIGHT)} times, not once")
    target.write_text(text.replace(RIGHT, WRONG))


if __name__ == "__main__":
    write(Path(sys.argv[1]), Path(sys.argv[2]))
