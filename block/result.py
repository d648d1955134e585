import argparse
import json
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from ebrix.tech.kit_rules import KitRuleError, read_latchup

PLATFORM = "ebrix_sc7t"
VARIANT = "base"
TAP_MASTER = "ebrix_sc7t__tap_1"
CLOCK_BUFFER = "ebrix_sc7t__buf_2"
# step along a row for the tap reach: the kit's 0.005 um grid
STEP_UM = 0.005
TIMING_FIGURES = ("corner", "library", "unannotated_drivers", "unconstrained_endpoints",
                  "setup_slack_ns", "hold_slack_ns", "clock_skew_ns")
ANTENNA_FIGURES = ("antenna_violations", "antenna_gate_pins")
NUMBER = re.compile(r"-?[0-9]+(?:\.[0-9]+)?(?:[eE][-+]?[0-9]+)?")


class ResultError(Exception):
    """A report of the flow is missing, unreadable or disagrees with another."""


@dataclass(frozen=True)
class Folders:
    work: Path
    logs: Path
    reports: Path
    results: Path

    @classmethod
    def of(cls, work: Path, design: str) -> "Folders":
        tail = Path(PLATFORM) / design / VARIANT
        return cls(work, work / "logs" / tail, work / "reports" / tail, work / "results" / tail)

    def timing(self, corner: str) -> Path:
        return self.work / f"timing_{corner}.txt"

    @property
    def antennas(self) -> Path:
        return self.work / "antennas.txt"


def read_text(path: Path) -> str:
    """The text of a report, or a ResultError that names it."""
    try:
        return path.read_text()
    except OSError as exc:
        raise ResultError(f"{path}: cannot read: {exc.strerror or exc}") from None
    except UnicodeDecodeError:
        raise ResultError(f"{path}: not text") from None


def read_json(path: Path) -> dict:
    try:
        data = json.loads(read_text(path))
    except json.JSONDecodeError as exc:
        raise ResultError(f"{path}: not JSON: {exc}") from None
    if not isinstance(data, dict):
        raise ResultError(f"{path}: not a JSON object")
    return data


def metric(data: dict, key: str, path: Path) -> float:
    value = data.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ResultError(f"{path}: no number for {key}")
    return value


def route_violations(folders: Folders) -> int:
    """The detailed router's violation count; its report and its metric must agree."""
    report = folders.reports / "5_route_drc.rpt"
    listed = 0
    for number, line in enumerate(read_text(report).splitlines(), 1):
        if line.startswith("violation type:"):
            listed += 1
        elif line.strip() and not line.startswith((" ", "\t")):
            raise ResultError(f"{report}: line {number} is no part of a violation: {line.strip()[:60]}")
    metrics_path = folders.logs / "5_2_route.json"
    counted = metric(read_json(metrics_path), "detailedroute__route__drc_errors", metrics_path)
    if counted != listed:
        raise ResultError(f"{report} lists {listed} violations, {metrics_path} counts {counted:g}")
    return listed


def figures(folders: Folders) -> dict[str, float]:
    final_path = folders.logs / "6_report.json"
    route_path = folders.logs / "5_2_route.json"
    final = read_json(final_path)
    route = read_json(route_path)
    return {
        "die_area_um2": metric(final, "finish__design__die__area", final_path),
        "core_area_um2": metric(final, "finish__design__core__area", final_path),
        "utilisation": metric(final, "finish__design__instance__utilization", final_path),
        "instances": metric(final, "finish__design__instance__count", final_path),
        "wire_length_um": metric(route, "detailedroute__route__wirelength", route_path),
        "router_antenna_nets": metric(route, "detailedroute__antenna__violating__nets", route_path),
    }


def read_figures(path: Path, names: tuple[str, ...]) -> dict[str, str]:
    """Lines of `name = value` from one of our Tcl scripts: each name once, no other line."""
    found: dict[str, str] = {}
    for number, line in enumerate(read_text(path).splitlines(), 1):
        m = re.fullmatch(r"(\w+) = (\S+)", line)
        if not m or m.group(1) not in names:
            raise ResultError(f"{path}: line {number} is no figure: {line.strip()[:60]}")
        if m.group(1) in found:
            raise ResultError(f"{path}: {m.group(1)} twice")
        found[m.group(1)] = m.group(2)
    missing = [name for name in names if name not in found]
    if missing:
        raise ResultError(f"{path}: no {', '.join(missing)}")
    return found


def number(found: dict[str, str], name: str, path: Path) -> float:
    if not NUMBER.fullmatch(found[name]):
        raise ResultError(f"{path}: {name} is no number: {found[name][:30]}")
    return float(found[name])


def count(found: dict[str, str], name: str, path: Path) -> int:
    if not re.fullmatch(r"[0-9]+", found[name]):
        raise ResultError(f"{path}: {name} is no count: {found[name][:30]}")
    return int(found[name])


def locked_corners(limits: Path) -> list[str]:
    """The corners of the project's locked limits, in their order."""
    try:
        data = tomllib.loads(read_text(limits))
    except tomllib.TOMLDecodeError as exc:
        raise ResultError(f"{limits}: not TOML: {exc}") from None
    corners = data.get("corner")
    if not isinstance(corners, list) or not corners:
        raise ResultError(f"{limits}: no [[corner]]")
    names = []
    for corner in corners:
        name = corner.get("name") if isinstance(corner, dict) else None
        if not isinstance(name, str) or not re.fullmatch(r"\w+", name):
            raise ResultError(f"{limits}: a [[corner]] without a name")
        if name in names:
            raise ResultError(f"{limits}: corner {name} twice")
        names.append(name)
    return names


@dataclass(frozen=True)
class Timing:
    setup_slack_ns: float
    hold_slack_ns: float
    clock_skew_ns: float


def corner_timing(folders: Folders, corner: str) -> Timing:
    """Worst slack at one corner from block/timing.tcl, timed with that corner's Liberty and the SPEF."""
    path = folders.timing(corner)
    found = read_figures(path, TIMING_FIGURES)
    if found["corner"] != corner:
        raise ResultError(f"{path}: timed at {found['corner']}, not {corner}")
    library = f"{PLATFORM}__{corner}"
    if found["library"] != library:
        raise ResultError(f"{path}: timed with the Liberty of {found['library']}, not {library}")
    unannotated = count(found, "unannotated_drivers", path)
    if unannotated:
        raise ResultError(f"{path}: {unannotated} drivers have no extracted parasitics")
    unconstrained = count(found, "unconstrained_endpoints", path)
    if unconstrained:
        raise ResultError(f"{path}: {unconstrained} endpoints have no required time")
    skew = number(found, "clock_skew_ns", path)
    if skew < 0:
        raise ResultError(f"{path}: clock_skew_ns is negative: {found['clock_skew_ns']}")
    return Timing(number(found, "setup_slack_ns", path), number(found, "hold_slack_ns", path), skew)


def antennas(folders: Folders) -> tuple[int, int]:
    """check_antennas' violating nets on the final design, and the input pins that carry a gate area."""
    found = read_figures(folders.antennas, ANTENNA_FIGURES)
    return (count(found, "antenna_violations", folders.antennas),
            count(found, "antenna_gate_pins", folders.antennas))


def latchup_limit(tech: Path) -> float:
    """LU.2 and LU.3 from the kit's Magic tech file, read as the rule table reads them."""
    try:
        values = read_latchup(tech)
    except KitRuleError as exc:
        raise ResultError(f"{tech}: {exc}") from None
    if values["LU.2"] != values["LU.3"]:
        raise ResultError(f"{tech}: LU.2 is {values['LU.2']} um, LU.3 {values['LU.3']} um")
    return values["LU.2"]


@dataclass(frozen=True)
class Row:
    x0: float
    x1: float
    y: float
    height: float
    orient: str

    def well_side(self, well: str) -> str:
        """'top' or 'bottom': where this row's nwell or pwell lies (N has its nwell on top)."""
        nwell_top = self.orient in ("N", "FN")
        return "top" if (well == "nwell") == nwell_top else "bottom"


def lef_size(path: Path) -> tuple[float, float]:
    """SIZE of the one MACRO in a LEF file."""
    sizes = re.findall(r"^\s*SIZE ([0-9.]+) BY ([0-9.]+) ;", read_text(path), re.M)
    if len(sizes) != 1:
        raise ResultError(f"{path}: {len(sizes)} SIZE statements, not one")
    return float(sizes[0][0]), float(sizes[0][1])


def read_def(path: Path, site_height: float) -> tuple[list[Row], list[tuple[float, float]]]:
    """Rows and the taps' lower left corners from a DEF of ebrix_sc7t rows."""
    text = read_text(path)
    unit = re.search(r"UNITS DISTANCE MICRONS (\d+) ;", text)
    if not unit:
        raise ResultError(f"{path}: no UNITS DISTANCE MICRONS")
    scale = float(unit.group(1))
    rows = []
    for m in re.finditer(r"^ROW \S+ (\S+) (-?\d+) (-?\d+) (\w+) DO (\d+) BY 1 STEP (\d+) 0 ;", text, re.M):
        site, x, y, orient, count, step = m.groups()
        x0 = int(x) / scale
        rows.append(Row(x0, x0 + int(count) * int(step) / scale, int(y) / scale, site_height, orient))
    if not rows:
        raise ResultError(f"{path}: no ROW of one row of sites")
    section = re.search(r"^COMPONENTS \d+ ;(.*?)^END COMPONENTS", text, re.M | re.S)
    if not section:
        raise ResultError(f"{path}: no COMPONENTS section")
    taps = []
    for statement in section.group(1).split(";"):
        words = statement.split()
        if len(words) < 3 or words[2] != TAP_MASTER:
            continue
        place = re.search(r"\+ (?:PLACED|FIXED) \( (-?\d+) (-?\d+) \)", statement)
        if not place:
            raise ResultError(f"{path}: tap {words[1]} is not placed")
        taps.append((int(place.group(1)) / scale, int(place.group(2)) / scale))
    if not taps:
        raise ResultError(f"{path}: no {TAP_MASTER}")
    return rows, taps


def library_cells(folder: Path) -> list[str]:
    """Every MACRO of the cell LEFs in a folder, in name order."""
    lefs = sorted(folder.glob("*.lef"))
    if not lefs:
        raise ResultError(f"{folder}: no LEF file")
    names: list[str] = []
    for lef in lefs:
        found = re.findall(r"^\s*MACRO\s+(\S+)\s*$", read_text(lef), re.M)
        if not found:
            raise ResultError(f"{lef}: no MACRO")
        for name in found:
            if name in names:
                raise ResultError(f"{folder}: MACRO {name} twice")
            names.append(name)
    return sorted(names)


@dataclass(frozen=True)
class Instance:
    master: str
    # DEF's SOURCE TIMING: placed by a tool of the flow, not by the netlist
    inserted: bool


@dataclass(frozen=True)
class Design:
    instances: dict[str, Instance]
    # each net marked USE CLOCK and the instances on it
    clock_nets: dict[str, list[str]]


def def_statements(text: str, section: str, path: Path) -> list[str]:
    """The statements of one DEF section, as many as its header counts."""
    m = re.search(rf"^{section} (\d+) ;(.*?)^END {section}\s*$", text, re.M | re.S)
    if not m:
        raise ResultError(f"{path}: no {section} section")
    statements = [s.strip() for s in m.group(2).split(";") if s.strip()]
    if len(statements) != int(m.group(1)):
        raise ResultError(f"{path}: {section} holds {len(statements)} statements where its header counts {m.group(1)}")
    return statements


def read_design(path: Path) -> Design:
    """Instances with their masters and the clock nets of a final DEF."""
    text = read_text(path)
    instances: dict[str, Instance] = {}
    for statement in def_statements(text, "COMPONENTS", path):
        words = statement.split()
        if len(words) < 3 or words[0] != "-":
            raise ResultError(f"{path}: a component without a name and a master: {statement[:60]}")
        if words[1] in instances:
            raise ResultError(f"{path}: component {words[1]} twice")
        inserted = re.search(r"\+ SOURCE TIMING\b", statement) is not None
        instances[words[1]] = Instance(words[2], inserted)
    clock_nets: dict[str, list[str]] = {}
    for statement in def_statements(text, "NETS", path):
        # connections come before the first option; routed wires after it hold points in brackets too
        head = re.split(r"\s\+\s", statement, maxsplit=1)[0]
        words = head.split()
        if len(words) < 2 or words[0] != "-":
            raise ResultError(f"{path}: a net without a name: {statement[:60]}")
        if not re.search(r"\+ USE CLOCK\b", statement):
            continue
        members = [inst for inst, _ in re.findall(r"\(\s*(\S+)\s+(\S+)\s*\)", head) if inst != "PIN"]
        for inst in members:
            if inst not in instances:
                raise ResultError(f"{path}: clock net {words[1]} reaches {inst}, which is no component")
        clock_nets[words[1]] = members
    return Design(instances, clock_nets)


def cell_counts(design: Design, cells: list[str], path: Path) -> dict[str, int]:
    """Instances of each library cell; a master outside the library is unreadable."""
    counts = dict.fromkeys(cells, 0)
    for name, instance in design.instances.items():
        if instance.master not in counts:
            raise ResultError(f"{path}: the master of {name}, {instance.master}, is in no LEF of the library")
        counts[instance.master] += 1
    return counts


def clock_tree(design: Design) -> dict[str, str]:
    """The cells that the flow inserted on the clock nets, CTS's tree, and their masters."""
    members = {inst for insts in design.clock_nets.values() for inst in insts}
    return {name: design.instances[name].master for name in sorted(members)
            if design.instances[name].inserted}


def tap_reach(rows: list[Row], taps: list[tuple[float, float]], tap_width: float) -> float:
    """The greatest distance from a point of a row to the nearest tap that ties the same well.

    A well strip is shared by a row and the neighbour whose side of that well faces it, so a
    tap in either ties it. A tap in the neighbour counts one row height away, the most that
    the two diffusions can lie apart across the shared edge.
    """
    by_y = {round(r.y, 3): r for r in rows}
    taps_by_y: dict[float, list[tuple[float, float]]] = {}
    for x, y in taps:
        key = round(y, 3)
        if key not in by_y:
            raise ResultError(f"tap at {x:.3f},{y:.3f} lies on no row")
        taps_by_y.setdefault(key, []).append((x, x + tap_width))
    worst = 0.0
    for row in rows:
        for well in ("nwell", "pwell"):
            side = row.well_side(well)
            near = [(span, 0.0) for span in taps_by_y.get(round(row.y, 3), [])]
            other_y = round(row.y + row.height if side == "top" else row.y - row.height, 3)
            other = by_y.get(other_y)
            if other is not None and other.well_side(well) != side:
                near += [(span, row.height) for span in taps_by_y.get(other_y, [])]
            if not near:
                return math.inf
            steps = int(round((row.x1 - row.x0) / STEP_UM))
            for i in range(steps + 1):
                x = row.x0 + i * STEP_UM
                best = min(math.hypot(max(0.0, a - x, x - b), dy) for (a, b), dy in near)
                worst = max(worst, best)
    return worst


def main(argv: list[str]) -> int:
    parser = argparse.ArgumentParser(prog="block/result.py",
                                     description="read a finished ORFS run of an ebrix_sc7t block")
    parser.add_argument("work", type=Path, help="the run's WORK_HOME")
    parser.add_argument("design", help="DESIGN_NAME")
    parser.add_argument("--tap-lef", type=Path, required=True, help="the tap cell's LEF (width, row height)")
    parser.add_argument("--tech", type=Path, required=True, help="the kit's Magic tech file (LU.2, LU.3)")
    parser.add_argument("--limits", type=Path, required=True, help="the project's locked limits (corners)")
    parser.add_argument("--library", type=Path, required=True,
                        help="the folder of the cell LEFs, each of whose MACROs the design must use")
    args = parser.parse_args(argv)
    folders = Folders.of(args.work, args.design)
    try:
        violations = route_violations(folders)
        values = figures(folders)
        antenna_violations, gate_pins = antennas(folders)
        timing = {corner: corner_timing(folders, corner) for corner in locked_corners(args.limits)}
        limit = latchup_limit(args.tech)
        tap_width, row_height = lef_size(args.tap_lef)
        final = folders.results / "6_final.def"
        rows, taps = read_def(final, row_height)
        reach = tap_reach(rows, taps, tap_width)
        design = read_design(final)
        counts = cell_counts(design, library_cells(args.library), final)
        tree = clock_tree(design)
    except ResultError as exc:
        print(f"block: {exc}", file=sys.stderr)
        return 2
    for key, value in values.items():
        print(f"{key} = {value:g}")
    print(f"router_violations = {violations}")
    print(f"antenna_violations = {antenna_violations}")
    print(f"antenna_gate_pins = {gate_pins}")
    for corner, slack in timing.items():
        print(f"setup_slack_ns_{corner} = {slack.setup_slack_ns:g}")
        print(f"hold_slack_ns_{corner} = {slack.hold_slack_ns:g}")
    for corner, slack in timing.items():
        print(f"clock_skew_ns_{corner} = {slack.clock_skew_ns:g}"
              " (OpenSTA on the final netlist and SPEF: latest less earliest clock rise at a register)")
    print(f"tap_reach_um = {reach:.3f}")
    print(f"cts_buffers = {len(tree)}")
    for master, number in counts.items():
        print(f"cells_{master} = {number}")
    failed = []
    if violations:
        failed.append(f"the detailed router left {violations} violations")
    if values["router_antenna_nets"]:
        failed.append(f"the detailed router left {values['router_antenna_nets']:g} nets"
                      " with an antenna violation")
    if antenna_violations:
        failed.append(f"check_antennas finds {antenna_violations} nets with an antenna violation")
    for corner, slack in timing.items():
        for kind, value in (("setup", slack.setup_slack_ns), ("hold", slack.hold_slack_ns)):
            if value < 0:
                failed.append(f"{kind} slack at {corner} is {value:g} ns")
    if reach > limit:
        failed.append(f"a point of a row lies {reach:.3f} um from a tap of its well, over {limit:g} um"
                      " (LU.2, LU.3)")
    if not design.clock_nets:
        failed.append("the final design has no clock net")
    elif not tree:
        failed.append("CTS inserted no cell on the clock nets")
    for name, master in tree.items():
        if master != CLOCK_BUFFER:
            failed.append(f"CTS inserted {name} ({master}) on the clock nets; only {CLOCK_BUFFER} may serve")
    for master, number in counts.items():
        if not number:
            failed.append(f"the final design has no {master}")
    for line in failed:
        print(f"block: {line}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
