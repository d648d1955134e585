from __future__ import annotations

import re
from pathlib import Path


class PendingError(Exception):
    """A row that cannot be read."""


def rows(text: str) -> list[tuple[str, str]]:
    out = []
    for n, line in enumerate(text.splitlines(), 1):
        s = line.strip()
        if not s or s.startswith("#"):
            continue
        parts = s.split(None, 1)
        if len(parts) < 2 or len(parts[1].split()) < 3:
            raise PendingError(f"line {n}: {parts[0]} needs a reason of three words or more")
        if ":" not in parts[0]:
            raise PendingError(f"line {n}: {parts[0]} is no key of the form NAME:CHECK[:ITEM]")
        out.append((parts[0], parts[1]))
    return out


def _covers(pattern: str, name: str) -> bool:
    return re.fullmatch(".*".join(map(re.escape, pattern.split("*"))), name) is not None


# signoff checks whose items are a cell's name, or a cell's name and a suffix after '/'
CELL_CHECKS = ("drc", "lvs", "pex", "lef", "original", "logic", "liberty", "arcs")


def wildcard_findings(text: str, library: str, built: list[str]) -> list[str]:
    """One line per signoff row of this library that could hide a built cell's failure.

    A row must name a check and an item. A '*' in the item stands only in a check whose
    items are cell names, only after the library's cell prefix, and only where the
    literal text before it can start no built cell's item.
    """
    out = []
    prefix = f"{library}__"
    for key, _ in rows(text):
        name, _, rest = key.partition(":")
        if name == "brief" or not _covers(name, library):
            continue
        check, _, item = rest.partition(":")
        if not check or "*" in check:
            out.append(f"pending {key}: names no check")
            continue
        if not item:
            out.append(f"pending {key}: names no item, so it covers every item of {check}")
            continue
        if "*" not in item:
            continue
        head = item.split("*", 1)[0]
        if check not in CELL_CHECKS:
            out.append(f"pending {key}: a wildcard in {check}, whose items are no cell names")
        elif not head.startswith(prefix):
            out.append(f"pending {key}: a wildcard that does not start with a cell name of {library}")
        else:
            hit = [c for c in built if c.startswith(head) or head.startswith(c)]
            if hit:
                out.append(f"pending {key}: the wildcard may cover built cell(s) {' '.join(hit)}")
    return out


def brief_keys(text: str) -> list[str]:
    return [k for k, _ in rows(text) if k.startswith("brief:")]


def read(path: Path) -> str:
    path = Path(path)
    if not path.is_file():
        raise PendingError(f"{path}: no such file")
    return path.read_text()
