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


def wildcard_findings(text: str, library: str, built: list[str]) -> list[str]:
    """One line per signoff row of this library that names no item, or whose item
    holds a '*' that may cover a built cell: the literal text before the first '*'
    is a prefix of a built cell's name, or starts with one."""
    out = []
    for key, _ in rows(text):
        name, _, rest = key.partition(":")
        if name == "brief" or not _covers(name, library):
            continue
        check, _, item = rest.partition(":")
        if not check or check == "*":
            out.append(f"pending {key}: names no check")
            continue
        if not item:
            out.append(f"pending {key}: names no item, so it covers every built cell")
            continue
        if "*" in item:
            head = item.split("*", 1)[0]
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
