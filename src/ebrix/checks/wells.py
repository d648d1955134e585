from __future__ import annotations

import os
import re
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db
import numpy as np

from ebrix.findings import Finding, um
from ebrix.library import Library, LibraryCell, LibraryError, find_tracks, macro_classes
from ebrix.tech.kit_rules import KitRuleError, read_latchup
from ebrix.tech.sky130 import LAYERS

CHECK = "wells"
WELLTAP = "CORE WELLTAP"
# the kind of diffusion, the tap that ties its well, and the kit's rule
WELLS = {"nwell": ("P", "N", "LU.3"), "pwell": ("N", "P", "LU.2")}
ARTICLE = {"N": "an", "P": "a"}
ORIENTATIONS = ("N", "FN")
ENDS = ("start", "end")
# the in-cell distance to a cell's own tap is taken on the kit's grid
SAMPLE_UM = 0.005
MIN_ROWS = 4


@dataclass(frozen=True)
class TapPlan:
    cell: str
    distance: float        # as stated, um
    source: str            # where the cell and the distance were read


@dataclass
class Probe:
    """A diffusion box of a cell placed at one end of a row, against one row's tap contacts."""
    cell: str
    well: str
    orientation: str
    end: str
    far_x: float           # the box's side away from the tap, in the cell's own coordinates
    y0: float
    y1: float
    offsets: list[float]   # the x distance to each contact is the tap distance plus this, in magnitude
    ys: list[float]        # y of each contact


@dataclass
class Worst:
    distance: float
    cell: str
    where: str
    at: tuple[float, float]


@dataclass
class Result:
    findings: list[Finding]
    plan: TapPlan
    spacing: float                                   # the tap distance in whole sites
    limits: dict[str, float]                         # by well
    worst: dict[str, Worst | None]                   # by well, at the stated distance
    largest: dict[str, float | None]                 # by well, the largest legal spacing
    welltaps: list[str]
    well_range: tuple[float, float]
    probes: list[Probe] = field(default_factory=list)


def _strip_tcl(text: str) -> str:
    text = re.sub(r"\\\n", " ", text)
    return "\n".join(line for line in text.splitlines() if not line.lstrip().startswith("#"))


def _make_variable(config: str, name: str) -> str | None:
    found = re.findall(rf"^[ \t]*(?:export[ \t]+)?{re.escape(name)}[ \t]*[:?]?=[ \t]*(\S+)[ \t]*$", config, re.M)
    return found[-1] if found else None


def read_platform(folder: Path) -> TapPlan:
    """tapcell's -distance and -tapcell_master from a platform's tapcell.tcl, $::env names from its config.mk."""
    script, config_path = folder / "tapcell.tcl", folder / "config.mk"
    try:
        text = _strip_tcl(script.read_text())
        config = config_path.read_text() if config_path.exists() else ""
    except (OSError, UnicodeDecodeError) as exc:
        raise LibraryError(f"{script}: cannot read: {exc}") from None
    commands = re.findall(r"^[ \t]*tapcell\b([^\n]*)", text, re.M)
    if len(commands) != 1:
        raise LibraryError(f"{script}: {len(commands)} tapcell commands, not one")
    values = {}
    for option in ("distance", "tapcell_master"):
        found = re.findall(rf"-{option}\s+(\S+)", commands[0])
        if len(found) != 1:
            raise LibraryError(f"{script}: tapcell has no single -{option}")
        value = found[0].strip('"{}')
        variable = re.fullmatch(r"\$(?:::)?env\((\w+)\)", value)
        if variable:
            value = _make_variable(config, variable.group(1))
            if value is None:
                raise LibraryError(f"{script}: -{option} names {variable.group(1)}, which {config_path} does not set")
        values[option] = value
    try:
        distance = float(values["distance"])
    except ValueError:
        raise LibraryError(f"{script}: -distance {values['distance']} is not a number") from None
    if distance <= 0:
        raise LibraryError(f"{script}: -distance {values['distance']} is not positive")
    return TapPlan(values["tapcell_master"], distance, f"tapcell -distance {values['distance']} in {script}")


def kit_tech() -> Path:
    root, pdk = os.environ.get("PDK_ROOT"), os.environ.get("PDK", "sky130A")
    if not root:
        raise LibraryError("no Magic tech file for LU.2 and LU.3: set PDK_ROOT or give --tech")
    return Path(root) / pdk / "libs.tech" / "magic" / f"{pdk}.tech"


def latchup_limits(tech: Path) -> dict[str, float]:
    try:
        rules = read_latchup(tech)
    except KitRuleError as exc:
        raise LibraryError(f"no latch-up rule: {exc}") from None
    return {well: rules[rule] for well, (_, _, rule) in WELLS.items()}


def tap_plan(library: Library, platform: str | None, tap_cell: str | None, tap_distance: float | None,
             classes: dict[str, str]) -> TapPlan:
    """The tap cell and distance: given ones first, then the platform's, then the library's one WELLTAP cell."""
    found, looked = None, ""
    if platform is not None:
        found = read_platform(Path(platform))
    elif library.profile.platform is not None and (tap_cell is None or tap_distance is None):
        script = find_tracks(library.root, f"{library.profile.platform}/tapcell.tcl")
        if script is not None:
            found = read_platform(script.parent)
        else:
            looked = f" (no {library.profile.platform}/tapcell.tcl in {library.root} or above it)"
    cell = tap_cell or (found.cell if found else None)
    distance = tap_distance if tap_distance is not None else (found.distance if found else None)
    sources = []
    if tap_cell:
        sources.append("--tap-cell")
    if tap_distance is not None:
        sources.append("--tap-distance")
    if found and (not tap_cell or tap_distance is None):
        sources.append(found.source)
    if distance is None:
        raise LibraryError(f"no tap distance: give --tap-distance or --platform{looked}")
    if distance <= 0:
        raise LibraryError(f"tap distance {distance} um is not positive")
    if cell is None:
        taps = sorted(name for name, kind in classes.items() if kind == WELLTAP)
        if not taps:
            raise LibraryError(f"no tap cell: no MACRO of CLASS {WELLTAP} in the library's LEF; give --tap-cell")
        if len(taps) > 1:
            raise LibraryError(f"{len(taps)} MACROs of CLASS {WELLTAP} ({' '.join(taps)}): give --tap-cell"
                               " or --platform")
        cell = taps[0]
        sources.append(f"the library's one {WELLTAP} MACRO")
    return TapPlan(cell, distance, "; ".join(sources))


def _region(cell: LibraryCell, layer: str) -> db.Region:
    layout = cell.gds.layout
    index = layout.find_layer(*LAYERS[layer])
    if index is None:
        return db.Region()
    return db.Region(cell.gds.cell.begin_shapes_rec(index)).merged()


def _dbu(value: float, dbu: float, what: str) -> int:
    count = value / dbu
    if abs(count - round(count)) > 1e-6:
        raise LibraryError(f"{what} of {value} um is not a whole number of database units of {dbu} um")
    return round(count)


def _intervals(region: db.Region) -> list[tuple[int, int]]:
    return sorted((polygon.bbox().bottom, polygon.bbox().top) for polygon in region.merged().each())


def _merge(intervals: list[tuple[float, float]]) -> list[tuple[float, float]]:
    out: list[tuple[float, float]] = []
    for low, high in sorted(intervals):
        if out and low <= out[-1][1] + 1e-9:
            out[-1] = (out[-1][0], max(out[-1][1], high))
        else:
            out.append((low, high))
    return out


def row_range(well_range: tuple[float, float], row: int, height: float) -> tuple[float, float]:
    """The well range of row `row` above a cell's bottom: N in even rows, FS (flipped) in odd ones."""
    low, high = well_range
    if row % 2 == 0:
        return row * height + low, row * height + high
    return row * height + height - high, row * height + height - low


def expected_sides(well_range: tuple[float, float], rows: int, height: float) -> list[tuple[float, float]]:
    return _merge([row_range(well_range, row, height) for row in range(rows)])


def _first_difference(found: list[tuple[int, int]], expected: list[tuple[int, int]]) -> int:
    """The lowest y where the two lists of spans part."""
    ends = sorted(set(value for span in found for value in span) ^ set(value for span in expected for value in span))
    return ends[0] if ends else (found or expected)[0][0]


def _boxes(region: db.Region) -> list[db.Box]:
    out = []
    for polygon in region.merged().each():
        if polygon.is_box():
            out.append(polygon.bbox())
        else:
            out += [piece.bbox() for piece in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids)]
    return out


def _centres(region: db.Region, dbu: float) -> list[tuple[float, float]]:
    return [(p.bbox().center().x * dbu, p.bbox().center().y * dbu) for p in region.each()]


@dataclass
class Geometry:
    """One cell in um, its outline's lower left corner at the origin."""
    name: str
    width: float
    rows: int
    contacts: dict[str, list[tuple[float, float]]]            # tap contacts by kind, N and P
    row_boxes: dict[str, list[tuple[float, float, float, float]]]    # by well: diffusion tied by the row's taps
    island_boxes: dict[str, list[tuple[tuple[float, float, float, float], list[tuple[float, float]]]]]


def cell_rows(cell: LibraryCell, height: float) -> int:
    """Rows the cell takes: from its LEF SIZE, else from its outline."""
    if cell.lef is not None:
        box = cell.lef.outline.to_dtype(cell.lef.layout.dbu)
    else:
        box = cell.outline_um()
    return max(1, round(box.height() / height))


def study(cell: LibraryCell, well_range: tuple[float, float], height: float) -> tuple[Geometry, list[Finding]]:
    """The cell's side profile and isolated wells as findings, and its diffusion sorted by what ties its well."""
    layout = cell.gds.layout
    dbu = layout.dbu
    outline = cell.outline_um()
    rows = cell_rows(cell, height)
    left, bottom = _dbu(outline.left, dbu, "the outline"), _dbu(outline.bottom, dbu, "the outline")
    right = _dbu(outline.right, dbu, "the outline")
    top = bottom + _dbu(rows * height, dbu, "the row height")
    nwell, diff, tap, licon = (_region(cell, name) for name in ("nwell", "diff", "tap", "licon"))
    nsdm, psdm = _region(cell, "nsdm"), _region(cell, "psdm")
    findings = []

    # nwell-edge: the well at each side spans exactly the well range
    expected = [(bottom + _dbu(low, dbu, "the well range"), bottom + _dbu(high, dbu, "the well range"))
                for low, high in expected_sides(well_range, rows, height)]
    reach = nwell.bbox() + db.Box(left, bottom, right, top)
    sides = {"left": db.Box(left, reach.bottom - 1, left + 1, reach.top + 1),
             "right": db.Box(right - 1, reach.bottom - 1, right, reach.top + 1)}
    for side, strip in sides.items():
        found = _intervals(nwell & db.Region(strip))
        if found != expected:
            spans = ", ".join(f"{um(a * dbu)} to {um(b * dbu)}" for a, b in found) or "nothing"
            want = ", ".join(f"{um(a * dbu)} to {um(b * dbu)}" for a, b in expected)
            x = left if side == "left" else right
            findings.append(Finding(CHECK, cell.name, "nwell-edge",
                                    f"nwell at the {side} side spans y {spans} um, the well range is {want} um",
                                    at=(x * dbu, _first_difference(found, expected) * dbu)))

    # isolated-well: each nwell piece and each region outside it reaches a side or holds its own tap
    strips = db.Region(sides["left"]) + db.Region(sides["right"])
    n_contacts = licon & tap & nsdm & nwell
    p_contacts = (licon & tap & psdm) - nwell
    outside = db.Region(db.Box(left, bottom, right, top)) - nwell
    own = {"nwell": db.Region(), "pwell": db.Region()}
    tied = {"nwell": db.Region(), "pwell": db.Region()}
    for well, region, contacts in (("nwell", nwell, n_contacts), ("pwell", outside, p_contacts)):
        for piece in region.merged().each():
            single = db.Region(piece)
            if not single.interacting(strips).is_empty():
                tied[well] += single
            elif not single.interacting(contacts).is_empty():
                own[well] += single
            else:
                box = piece.bbox()
                what = "nwell piece" if well == "nwell" else "region outside the nwell"
                tap_kind = WELLS[well][1]
                findings.append(Finding(CHECK, cell.name, "isolated-well",
                                        f"{what} of {um(box.width() * dbu)} x {um(box.height() * dbu)} um reaches"
                                        f" neither side and holds no {tap_kind} tap contact",
                                        at=(box.left * dbu, box.bottom * dbu)))

    # diffusion by the well that holds it
    kinds = {"nwell": diff & psdm, "pwell": diff & nsdm}
    bare = diff - nsdm - psdm
    if not bare.is_empty():
        box = bare.bbox()
        findings.append(Finding(CHECK, cell.name, "tap-reach", "diffusion under neither nsdm nor psdm, so no rule"
                                " says which tap it needs", at=(box.left * dbu, box.bottom * dbu)))
    strays = {"nwell": kinds["nwell"] - nwell, "pwell": kinds["pwell"] & nwell}
    for well, stray in strays.items():
        if not stray.is_empty():
            box = stray.bbox()
            kind, tap_kind, rule = WELLS[well]
            where = "outside the nwell" if well == "nwell" else "inside the nwell"
            findings.append(Finding(CHECK, cell.name, "tap-reach",
                                    f"{kind} diffusion {where}, where no {tap_kind} tap reaches it ({rule})",
                                    at=(box.left * dbu, box.bottom * dbu)))

    def local(box: db.Box) -> tuple[float, float, float, float]:
        return ((box.left - left) * dbu, (box.bottom - bottom) * dbu, (box.right - left) * dbu,
                (box.top - bottom) * dbu)

    contacts = {"N": n_contacts, "P": p_contacts}
    row_boxes, island_boxes = {}, {}
    for well in WELLS:
        inside = kinds[well] & (nwell if well == "nwell" else outside)
        row_boxes[well] = [local(box) for box in _boxes(inside & tied[well])]
        island_boxes[well] = []
        for piece in own[well].each():
            single = db.Region(piece)
            near = [((x - left * dbu), (y - bottom * dbu))
                    for x, y in _centres(contacts[WELLS[well][1]].interacting(single), dbu)]
            island_boxes[well] += [(local(box), near) for box in _boxes(inside & single)]
    contact_um = {kind: [(x - left * dbu, y - bottom * dbu) for x, y in _centres(region, dbu)]
                  for kind, region in contacts.items()}
    geometry = Geometry(cell.name, (right - left) * dbu, rows, contact_um, row_boxes, island_boxes)
    return geometry, findings


def tap_well_range(cell: LibraryCell, height: float) -> tuple[float, float]:
    """A foreign library's well range: the tap cell's nwell at its sides, one and the same span at both."""
    layout = cell.gds.layout
    dbu = layout.dbu
    outline = cell.outline_um()
    nwell = _region(cell, "nwell")
    if nwell.is_empty():
        raise LibraryError(f"tap cell {cell.name} has no nwell to take the well range from")
    left, right = _dbu(outline.left, dbu, "the outline"), _dbu(outline.right, dbu, "the outline")
    bottom = _dbu(outline.bottom, dbu, "the outline")
    reach = nwell.bbox()
    spans = [_intervals(nwell & db.Region(db.Box(x0, reach.bottom - 1, x1, reach.top + 1)))
             for x0, x1 in ((left, left + 1), (right - 1, right))]
    if len(spans[0]) != 1 or spans[0] != spans[1]:
        raise LibraryError(f"tap cell {cell.name}: its nwell at its sides is not one and the same span,"
                           " so it gives no well range")
    low, high = spans[0][0]
    if cell_rows(cell, height) != 1:
        raise LibraryError(f"tap cell {cell.name} is not one row high")
    return (low - bottom) * dbu, (high - bottom) * dbu


@dataclass
class Stack:
    """The tap cell in the rows around a cell: well strips and each row's contacts in them."""
    strips: dict[str, list[tuple[float, float]]]                   # by well
    contacts: dict[str, dict[int, list[list[tuple[float, float]]]]]   # by well, strip: each row's contacts


def stack(tap: Geometry, well_range: tuple[float, float], height: float, rows: int) -> Stack:
    """Rows -1 to `rows` of tap cells, N in even rows and FS in odd ones, as tapcell places them.

    A well strip is shared by the two rows on either side of its rail, and tapcell puts
    every other tap of the strip in each of them, so a diffusion is measured against each row's
    taps alone and the worse is kept.
    """
    span = range(-1, rows + 1)
    nwells = _merge([row_range(well_range, row, height) for row in span])
    pwells = [(-1e9, nwells[0][0])] + [(a[1], b[0]) for a, b in zip(nwells, nwells[1:])] + [(nwells[-1][1], 1e9)]
    strips = {"nwell": nwells, "pwell": pwells}
    contacts: dict[str, dict[int, list[list[tuple[float, float]]]]] = {}
    for well, intervals in strips.items():
        kind = WELLS[well][1]
        contacts[well] = {}
        for index, (low, high) in enumerate(intervals):
            per_row = []
            for row in span:
                placed = [(x, row * height + (y if row % 2 == 0 else height - y)) for x, y in tap.contacts[kind]]
                inside = [(x, y) for x, y in placed if low < y < high]
                if inside:
                    per_row.append(inside)
            contacts[well][index] = per_row
    return Stack(strips, contacts)


def strip_of(strips: list[tuple[float, float]], y0: float, y1: float) -> int | None:
    middle = (y0 + y1) / 2
    for index, (low, high) in enumerate(strips):
        if low < middle < high:
            return index
    return None


def probes(geometry: Geometry, tap: Geometry, taps: Stack) -> tuple[list[Probe], list[Finding]]:
    """Each row diffusion box at the row's start (the first tap a tap distance on) and at its
    end (the row ending a tap distance past the last tap), in N and FN, against each row's taps.

    A cell between two taps lies nearer the one before it than it would at the row's end, so
    the two ends hold the worst of every position.
    """
    out, findings = [], []
    width = geometry.width
    for well, boxes in geometry.row_boxes.items():
        for x0, y0, x1, y1 in boxes:
            index = strip_of(taps.strips[well], y0, y1)
            rows = taps.contacts[well].get(index, []) if index is not None else []
            if not rows:
                kind, tap_kind, rule = WELLS[well]
                findings.append(Finding(CHECK, geometry.name, "tap-reach",
                                        f"no {tap_kind} tap contact of {tap.name} lies in the well of this {kind}"
                                        f" diffusion ({rule})", at=(x0, y0)))
                continue
            for orientation in ORIENTATIONS:
                left, right = (x0, x1) if orientation == "N" else (width - x1, width - x0)
                for end in ENDS:
                    for contacts in rows:
                        if end == "start":
                            # the cell at the row's start, the tap's left side at the tap distance
                            offsets = [cx - left for cx, _ in contacts]
                            far = x0 if orientation == "N" else x1
                        else:
                            # the tap's left side at 0, the cell's right side at the tap distance
                            offsets = [right - width - cx for cx, _ in contacts]
                            far = x1 if orientation == "N" else x0
                        out.append(Probe(geometry.name, well, orientation, end, far, y0, y1, offsets,
                                         [cy for _, cy in contacts]))
    return out, findings


class Evaluator:
    """The worst L-infinity distance of each probe's box from its nearest contact, for any tap spacing.

    The kit's Magic deck grows each tap contact in squares within its well, so a distance
    is the greater of the x and y distances. With every contact on one side of the box, the
    far side of the box is the worst x; along it the worst y is an end of the box, a point
    halfway between two contacts, or a point where a contact's y distance meets another's x.
    """

    def __init__(self, items: list[Probe]):
        self.items = items
        width = max((len(p.offsets) for p in items), default=1)
        # pad each probe's contacts by repeating its first, which leaves every minimum alone
        self.offsets = np.array([p.offsets + [p.offsets[0]] * (width - len(p.offsets)) for p in items] or
                                np.zeros((0, width)), dtype=float).reshape(len(items), width)
        self.ys = np.array([p.ys + [p.ys[0]] * (width - len(p.ys)) for p in items] or np.zeros((0, width)),
                           dtype=float).reshape(len(items), width)
        self.y0 = np.array([p.y0 for p in items], dtype=float)
        self.y1 = np.array([p.y1 for p in items], dtype=float)
        self.wells = np.array([p.well for p in items])

    def distances(self, spacing: float) -> tuple[np.ndarray, np.ndarray]:
        """Each probe's worst distance and the y where it lies."""
        if not self.items:
            return np.zeros(0), np.zeros(0)
        across = np.abs(spacing + self.offsets)                                   # (P, m)
        ys = self.ys
        m = ys.shape[1]
        pairs = [(ys[:, i] + ys[:, j]) / 2 for i in range(m) for j in range(i + 1, m)]
        meets = [ys[:, i] + sign * across[:, j] for i in range(m) for j in range(m) for sign in (-1, 1)]
        candidates = np.stack([self.y0, self.y1, *pairs, *meets], axis=1)         # (P, K)
        candidates = np.clip(candidates, self.y0[:, None], self.y1[:, None])
        each = np.maximum(across[:, None, :], np.abs(candidates[:, :, None] - ys[:, None, :]))   # (P, K, m)
        nearest = each.min(axis=2)
        best = nearest.argmax(axis=1)
        rows = np.arange(len(self.items))
        return nearest[rows, best], candidates[rows, best]

    def worst(self, spacing: float) -> dict[str, tuple[float, int, float] | None]:
        """By well: the worst distance, its probe and its y."""
        distance, at = self.distances(spacing)
        out: dict[str, tuple[float, int, float] | None] = {}
        for well in WELLS:
            chosen = np.nonzero(self.wells == well)[0]
            if chosen.size == 0:
                out[well] = None
                continue
            index = int(chosen[np.argmax(distance[chosen])])
            out[well] = (float(distance[index]), index, float(at[index]))
        return out


def island_distance(box: tuple[float, float, float, float], contacts: list[tuple[float, float]]) -> tuple[float, float, float]:
    """The worst distance of a box from its well's own tap contacts, taken on the grid: distance, x, y."""
    x0, y0, x1, y1 = box
    xs = np.linspace(x0, x1, max(2, round((x1 - x0) / SAMPLE_UM) + 1))
    ys = np.linspace(y0, y1, max(2, round((y1 - y0) / SAMPLE_UM) + 1))
    gx, gy = np.meshgrid(xs, ys, indexing="ij")
    nearest = np.full(gx.shape, np.inf)
    for cx, cy in contacts:
        nearest = np.minimum(nearest, np.maximum(np.abs(gx - cx), np.abs(gy - cy)))
    index = np.unravel_index(np.argmax(nearest), nearest.shape)
    return float(nearest[index]), float(gx[index]), float(gy[index])


def _where(probe: Probe) -> str:
    return f"{probe.orientation} at the row's {probe.end}"


def run(library: Library, plan: TapPlan, limits: dict[str, float]) -> Result:
    profile = library.profile
    height, site = profile.row.height, profile.row.width
    classes = macro_classes(library)
    tap_cell = library.cells.get(plan.cell)
    if tap_cell is None or tap_cell.gds is None:
        raise LibraryError(f"tap cell {plan.cell} is not a GDS cell of the library")
    if classes.get(plan.cell) != WELLTAP:
        said = classes.get(plan.cell)
        raise LibraryError(f"tap cell {plan.cell} is CLASS {said or 'unstated'} in its LEF, not {WELLTAP}"
                           if said is not None else f"tap cell {plan.cell} has no LEF MACRO")
    well_range = profile.well_range or tap_well_range(tap_cell, height)
    # tapcell rounds the distance down to whole sites and steps by that: OpenROAD 26Q2 puts
    # sky130hd's taps of -distance 14 at 13.8, 27.6 and 41.4 um along a row
    spacing = int(plan.distance / site + 1e-9) * site
    # under a few rows the y distance to a tap in the next row may exceed the x distance
    # that the two ends of a row are measured by, so a cell between taps might hold the worst
    if spacing < MIN_ROWS * height:
        raise LibraryError(f"tap distance {um(spacing)} um is under {MIN_ROWS} rows of {height} um,"
                           " where the ends of a row need not hold the worst; not measured")

    findings = list(library.findings)
    tap, tap_findings = study(tap_cell, well_range, height)
    if not tap.contacts["N"] or not tap.contacts["P"]:
        missing = " and ".join(kind for kind in ("N", "P") if not tap.contacts[kind])
        raise LibraryError(f"tap cell {plan.cell} has no {missing} tap contact (licon on tap under its implant)")
    stacks: dict[int, Stack] = {}
    items: list[Probe] = []
    islands: dict[str, list[tuple[float, str, tuple[float, float]]]] = {well: [] for well in WELLS}
    for name in sorted(library.cells):
        cell = library.cells[name]
        if cell.gds is None:
            continue
        if name == plan.cell:
            geometry, own = tap, tap_findings
        elif cell.outline_um() is None:
            findings.append(Finding(CHECK, name, "nwell-edge", "no outline and no LEF SIZE, so the cell has no"
                                    " sides to hold its nwell to; its wells are not judged"))
            continue
        else:
            geometry, own = study(cell, well_range, height)
        findings += own
        if geometry.rows not in stacks:
            stacks[geometry.rows] = stack(tap, well_range, height, geometry.rows)
        found, reach = probes(geometry, tap, stacks[geometry.rows])
        items += found
        findings += reach
        for well, boxes in geometry.island_boxes.items():
            for box, contacts in boxes:
                distance, x, y = island_distance(box, contacts)
                islands[well].append((distance, name, (x, y)))

    evaluator = Evaluator(items)
    worst_now = evaluator.worst(spacing)
    per_cell: dict[tuple[str, str], tuple[float, Probe, float]] = {}
    distance, at = evaluator.distances(spacing)
    for index, probe in enumerate(items):
        key = (probe.cell, probe.well)
        if key not in per_cell or distance[index] > per_cell[key][0]:
            per_cell[key] = (float(distance[index]), probe, float(at[index]))
    for (name, well), (value, probe, y) in sorted(per_cell.items()):
        if value > limits[well] + 1e-9:
            kind, tap_kind, rule = WELLS[well]
            findings.append(Finding(CHECK, name, "tap-reach",
                                    f"worst {um(value)} um > {limits[well]:g} um ({rule}, {kind} diffusion to"
                                    f" {ARTICLE[tap_kind]} {tap_kind} tap of {plan.cell}) in {_where(probe)}, taps {um(spacing)} um apart",
                                    at=(probe.far_x, y)))
    for well, entries in islands.items():
        for value, name, (x, y) in entries:
            if value > limits[well] + 1e-9:
                kind, tap_kind, rule = WELLS[well]
                findings.append(Finding(CHECK, name, "tap-reach",
                                        f"worst {um(value)} um > {limits[well]:g} um ({rule}, {kind} diffusion to"
                                        f" the {tap_kind} tap of its own well)", at=(x, y)))

    worst: dict[str, Worst | None] = {}
    largest: dict[str, float | None] = {}
    for well in WELLS:
        candidates = []
        if worst_now[well] is not None:
            value, index, y = worst_now[well]
            probe = items[index]
            candidates.append(Worst(value, probe.cell, _where(probe), (probe.far_x, y)))
        candidates += [Worst(value, name, "in its own well", at) for value, name, at in islands[well]]
        worst[well] = max(candidates, key=lambda w: (w.distance, w.cell)) if candidates else None
        largest[well] = _largest(evaluator, well, spacing, site, limits[well]) if worst_now[well] else None
    return Result(findings, plan, spacing, limits, worst, largest,
                  sorted(name for name, kind in classes.items() if kind == WELLTAP), well_range, items)


def _largest(evaluator: Evaluator, well: str, spacing: float, site: float, limit: float) -> float | None:
    """The largest whole-site spacing reached from the stated one, up or down, that keeps the well within the limit."""
    def legal(sites: int) -> bool:
        found = evaluator.worst(sites * site)[well]
        return found is None or found[0] <= limit + 1e-9

    sites = round(spacing / site)
    if legal(sites):
        while legal(sites + 1):
            sites += 1
            if sites * site > 100 * limit:
                raise LibraryError(f"the {well} stays within {limit} um at any tap distance")
        return sites * site
    while sites > 0 and not legal(sites):
        sites -= 1
    return sites * site if sites else None


def summary(library: Library, result: Result) -> list[str]:
    """The tap plan and the worst distance of each well, printed whether it passes or not."""
    plan = result.plan
    lines = [f"wells: {len(library.cells)} cells of {library.profile.name} in {library.root};"
             f" {WELLTAP} cells: {' '.join(result.welltaps) or 'none'}",
             f"wells: well range {um(result.well_range[0])} to {um(result.well_range[1])} um;"
             f" taps of {plan.cell} every {um(result.spacing)} um ({plan.source})"]
    for well, (kind, tap_kind, rule) in WELLS.items():
        worst, limit = result.worst[well], result.limits[well]
        if worst is None:
            lines.append(f"wells: {well}: no {kind} diffusion")
            continue
        largest = result.largest[well]
        room = f"largest legal tap distance {um(largest)} um" if largest else "no tap distance is legal"
        lines.append(f"wells: {well}: worst {um(worst.distance)} um against {limit:g} um ({rule},"
                     f" {kind} diffusion to {ARTICLE[tap_kind]} {tap_kind} tap) for {worst.cell} {worst.where}; {room}")
    lines.append(f"wells: {len(result.findings)} findings")
    return lines
