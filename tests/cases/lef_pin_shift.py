# Deliberate test bug: moves one PIN of a built LEF by one li1 track (0.46 um) in x, in place:
# every RECT and POLYGON of the PIN's ports, while the GDS stays where it was drawn. Used by
# signoff's faults check and by tests/test_lefgds.py.
from __future__ import annotations

import argparse
import re
import sys

NUMBER = r"-?\d+(?:\.\d+)?"


def _moved(statement: re.Match, dx: float) -> str:
    words = statement.group(2).split()
    values = [f"{float(v) + dx:.3f}" if k % 2 == 0 else v for k, v in enumerate(words)]
    return f"{statement.group(1)}{' '.join(values)}{statement.group(3)}"


def shift(path: str, pin: str = "A", dx_um: float = 0.46) -> None:
    with open(path) as lef:
        text = lef.read()
    block = re.search(rf"^([ \t]*)PIN {re.escape(pin)}[ \t]*\n.*?^\1END {re.escape(pin)}\b", text, re.M | re.S)
    if block is None:
        raise SystemExit(f"lef_pin_shift: {path} has no PIN {pin}")
    body, count = re.subn(rf"(\b(?:RECT|POLYGON)\s+)((?:{NUMBER}\s+)*{NUMBER})(\s*;)",
                          lambda m: _moved(m, dx_um), block.group(0))
    if count == 0:
        raise SystemExit(f"lef_pin_shift: {path} PIN {pin} has no RECT or POLYGON")
    with open(path, "w") as lef:
        lef.write(text[:block.start()] + body + text[block.end():])


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="deliberate test bug: a LEF PIN moved off its layout")
    parser.add_argument("lef")
    parser.add_argument("--pin", default="A")
    parser.add_argument("--dx", type=float, default=0.46, help="um the PIN's shapes move in x")
    args = parser.parse_args()
    shift(args.lef, args.pin, args.dx)
    sys.exit(0)
