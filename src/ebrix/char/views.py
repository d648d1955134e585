from __future__ import annotations

import re
import tomllib
from dataclasses import dataclass
from pathlib import Path


class ViewError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


@dataclass(frozen=True)
class Cell:
    name: str
    ports: tuple[tuple[str, str, str], ...]
    functions: tuple[tuple[str, str], ...]
    area: float
    netlist: Path
    # the netlist's port order, for positional instances
    order: tuple[str, ...]

    def pins(self, direction: str) -> list[str]:
        return [name for name, kind, use in self.ports if kind == direction and use == "SIGNAL"]

    @property
    def inputs(self) -> list[str]:
        return self.pins("INPUT")

    @property
    def outputs(self) -> list[str]:
        return self.pins("OUTPUT")

    @property
    def supplies(self) -> list[tuple[str, str]]:
        return [(name, use) for name, _, use in self.ports if use in ("POWER", "GROUND")]


def corners(limits: Path) -> dict[str, Corner]:
    try:
        data = tomllib.loads(Path(limits).read_text())
    except (OSError, tomllib.TOMLDecodeError) as exc:
        raise ViewError(f"cannot read the corners in {limits}: {exc}") from None
    found = {}
    for entry in data.get("corner", []):
        try:
            found[entry["name"]] = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]))
        except KeyError as exc:
            raise ViewError(f"{limits}: a [[corner]] has no {exc}") from None
    if not found:
        raise ViewError(f"{limits} names no corner")
    return found


def lef_area(path: Path, name: str) -> float:
    try:
        text = Path(path).read_text()
    except OSError as exc:
        raise ViewError(f"cannot read the LEF {path}: {exc}") from None
    macro = re.search(rf"^\s*MACRO\s+{re.escape(name)}\s*$(.*?)^\s*END\s+{re.escape(name)}\s*$", text, re.M | re.S)
    if macro is None:
        raise ViewError(f"{path} has no MACRO {name}")
    size = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", macro.group(1), re.M)
    if size is None:
        raise ViewError(f"{path}: MACRO {name} has no SIZE")
    return round(float(size.group(1)) * float(size.group(2)), 6)


def subckt_ports(path: Path, name: str) -> list[str]:
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as exc:
        raise ViewError(f"cannot read the netlist {path}: {exc}") from None
    for number, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            ports = words[2:]
            for more in lines[number + 1:]:
                if not more.startswith("+"):
                    break
                ports += more[1:].split()
            return ports
    raise ViewError(f"{path} has no .subckt {name}")


def cell_view(generator, root: Path) -> Cell:
    root = Path(root)
    name = generator.NAME
    netlist = root / "build" / "extracted" / f"{name}.spice"
    ports = tuple(tuple(port) for port in generator.PORTS)
    order = subckt_ports(netlist, name)
    if sorted(order) != sorted(port[0] for port in ports):
        raise ViewError(f"{netlist}: ports {' '.join(order)} differ from the generator's {' '.join(p[0] for p in ports)}")
    return Cell(
        name=name,
        ports=ports,
        functions=tuple(generator.FUNCTIONS.items()),
        area=lef_area(root / "lib" / "lef" / f"{name}.lef", name),
        netlist=netlist,
        order=tuple(order),
    )

