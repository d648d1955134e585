from __future__ import annotations

import re
from pathlib import Path

from ebrix.tech.sky130 import NMOS, NMOS_SPECIAL, PMOS_CLOCK, PMOS_HVT, PMOS_HVT_SPECIAL, device_model


class SchematicError(Exception):
    """The netlist is missing or a device line cannot be read."""


# kit model: device kind, clock device
KIT_MODELS = {
    NMOS_SPECIAL: ("n", False),
    NMOS: ("n", False),
    PMOS_HVT_SPECIAL: ("p", False),
    PMOS_HVT: ("p", False),
    PMOS_CLOCK: ("p", True),
}

_NUMBER = re.compile(r"^([0-9]*\.?[0-9]+(?:e[+-]?[0-9]+)?)([un]?)$", re.IGNORECASE)


def _um(text: str, where: str) -> float:
    m = _NUMBER.match(text)
    if not m:
        raise SchematicError(f"{where}: cannot read the number {text!r}")
    v = float(m.group(1))
    return round(v / 1000 if m.group(2).lower() == "n" else v, 6)


def _logical_lines(path: Path) -> list[tuple[int, str]]:
    try:
        raw = path.read_text(encoding="utf-8").splitlines()
    except (OSError, UnicodeDecodeError) as e:
        raise SchematicError(f"cannot read the schematic {path}: {e}") from e
    out: list[tuple[int, str]] = []
    for i, line in enumerate(raw, 1):
        s = line.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+") and out:
            out[-1] = (out[-1][0], out[-1][1] + " " + s[1:].strip())
        else:
            out.append((i, s))
    return out


def check_schematic(path: str | Path, no_logic: frozenset[str] | set[str] = frozenset()) -> list[str]:
    """One finding line per device whose kit model disagrees with its width, and one per
    subcircuit with no device or instance unless it is named in no_logic (taps, fillers).

    Devices are X lines (the kit's subcircuit models) and M lines (CDL style).
    """
    path = Path(path)
    lines = _logical_lines(path)
    local = {s.split()[1].lower() for _, s in lines if s.lower().startswith(".subckt") and len(s.split()) > 1}
    findings: list[str] = []
    cell = "(top)"
    content, start = 0, 0
    for n, s in lines:
        words = s.split()
        head = words[0].lower()
        if head == ".subckt":
            cell = words[1] if len(words) > 1 else cell
            content = 0
            start = n
            continue
        if head == ".ends":
            if content == 0 and cell not in no_logic:
                findings.append(f"{path.name}:{start} {cell}: no device in a cell that is no tap or filler")
            cell = "(top)"
            continue
        if not head.startswith(("x", "m")):
            continue
        content += 1
        where = f"{path.name}:{n} {cell} {words[0]}"
        plain = [w for w in words if "=" not in w]
        params = dict(w.lower().split("=", 1) for w in words if "=" in w)
        model = plain[-1].lower()
        if head.startswith("x") and model in local:
            continue
        if model not in KIT_MODELS:
            raise SchematicError(f"{where}: model {plain[-1]} is not a kit model this check knows")
        if "w" not in params:
            raise SchematicError(f"{where}: no w= on the device")
        w = _um(params["w"], where)
        if "l" in params:
            _um(params["l"], where)
        kind, clock = KIT_MODELS[model]
        try:
            want = device_model(kind, w, clock=clock)
        except ValueError as e:
            findings.append(f"{where}: {model} at w={w:g} um: {e}")
            continue
        if want != model:
            findings.append(f"{where}: {model} at w={w:g} um, the width calls for {want}")
    return findings
