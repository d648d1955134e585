from __future__ import annotations

from ebrix.checks.hit_points import Pin, library_pins
from ebrix.findings import Finding
from ebrix.library import Library, LibraryError, Tracks

CHECK = "pins"
ENOUGH = 2


def counts(pins: list[Pin]) -> list[Finding]:
    """Every judged pin's count of legal hit points, a line each (`--all`)."""
    return [Finding(CHECK, pin.cell, "hit-points", pin.count(), pin=pin.name) for pin in pins]


def run(library: Library, tracks: Tracks) -> tuple[list[Finding], list[Pin]]:
    """The reader's findings, pins that cannot be judged, and pins with fewer than two legal hit points."""
    if not library.views["gds"]:
        raise LibraryError(f"{library.root}: no GDS file, so no pin can be judged")
    pins, findings = library_pins(library, tracks, CHECK)
    findings = library.findings + findings
    findings += [Finding(CHECK, pin.cell, "few-hit-points", pin.count(), pin=pin.name)
                 for pin in pins if pin.legal < ENOUGH]
    return findings, pins
