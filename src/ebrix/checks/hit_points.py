from __future__ import annotations

from collections import Counter, defaultdict
from dataclasses import dataclass, field

import klayout.db as db

from ebrix.findings import Finding
from ebrix.library import LEF_DBU, Library, LibraryCell, LibraryError, Tracks
from ebrix.tech.sky130 import LAYERS, rule


def steps(value_um: float, dbu: float, what: str) -> int:
    """A length in whole database units; a length between two units is an error."""
    count = value_um / dbu
    if abs(count - round(count)) > 1e-6:
        raise LibraryError(f"{what} of {value_um} um is not a whole number of database units of {dbu} um")
    return round(count)


@dataclass(frozen=True)
class Level:
    """A pin layer, the cut that reaches it from the layer above, and that layer.

    A hit point is a crossing of an x-track and a y-track where the cut, centred
    on it, lies inside the pin's shape on its layer, enclosed by `inside_enclosure`.
    It is legal when the cut keeps `cut_spacing` to the cell's cuts, its landing
    on the layer above keeps `landing_spacing` to the cell's shapes there, and,
    where the pin layer must enclose the cut (`patch`), that enclosure keeps
    `patch_spacing` to the cell's other shapes on the pin layer. An enclosure
    with a longer side is tried both ways, and either serves.
    """
    pin: str
    cut: str
    landing: str
    x_tracks: str                           # the layer whose x-tracks give a crossing's x
    y_tracks: str                           # the layer whose y-tracks give its y
    cut_width: str
    cut_spacing: str
    inside_enclosure: str | None
    patch: tuple[str, str] | None
    patch_spacing: str | None
    landing_enclosure: tuple[str, str]
    landing_spacing: str


# the via's met1 enclosure may reach past a met1 pin, as a router's patch does, so a
# met1 pin holds only the via square and its enclosure is judged by met1 spacing
LI1 = Level("li1", "mcon", "met1", "li1", "met1", "mcon.1", "mcon.2", "ct.4", None, None,
            ("met1.4", "met1.5"), "met1.2")
MET1 = Level("met1", "via", "met2", "met2", "met1", "via.1a", "via.2", None, ("via.4a", "via.5a"), "met1.2",
             ("met2.4", "met2.5"), "met2.2")
LEVELS = {level.pin: level for level in (LI1, MET1)}


@dataclass(frozen=True)
class HitPoint:
    x: int                        # the crossing, in the GDS database unit
    y: int
    ruled_out: tuple[str, ...]    # names of the rules it fails; none when legal

    @property
    def legal(self) -> bool:
        return not self.ruled_out


@dataclass
class Pin:
    cell: str
    name: str
    level: Level
    dbu: float
    shapes: db.Region             # its pin-purpose shapes under its labels
    conductor: db.Region          # the drawn shapes of its layer that touch them
    origin: tuple[int, int]
    points: list[HitPoint] = field(default_factory=list)

    @property
    def legal(self) -> int:
        return sum(point.legal for point in self.points)

    def count(self) -> str:
        """'1 legal of 3 on track', with the rules that rule points out."""
        text = f"{self.legal} legal of {len(self.points)} on track"
        notes = ["a met1 pin, by via to met2"] if self.level is MET1 else []
        failed = Counter(name for point in self.points for name in point.ruled_out)
        notes += [f"{name} rules out {failed[name]}" for name in sorted(failed)]
        return text + (f" ({'; '.join(notes)})" if notes else "")

    def centre(self) -> tuple[float, float]:
        box = self.shapes.bbox()
        return (box.left + box.right) * self.dbu / 2, (box.bottom + box.top) * self.dbu / 2


def cell_origin(cell: LibraryCell, dbu: float) -> tuple[int, int]:
    """Where the cell's tracks start: its outline's lower left, else the GDS origin."""
    if cell.boundary is not None:
        return cell.boundary.left, cell.boundary.bottom
    if cell.lef is not None:
        outline = cell.lef.outline
        return round(outline.left * LEF_DBU / dbu), round(outline.bottom * LEF_DBU / dbu)
    return 0, 0


def track_positions(low: int, high: int, start: int, pitch: int) -> list[int]:
    """Tracks start + k * pitch from low to high."""
    first = -((start - low) // pitch)
    last = (high - start) // pitch
    return [start + k * pitch for k in range(first, last + 1)]


class Obstacles:
    """Shapes that a new box must keep a spacing from, by the Euclidean distance of the kit's deck."""

    def __init__(self, region: db.Region):
        self.polygons = [(polygon.bbox(), polygon) for polygon in region.each()]

    def clear(self, box: db.Box, space: int) -> bool:
        grown = box.enlarged(space, space)
        near = [polygon for bbox, polygon in self.polygons if bbox.overlaps(grown) or bbox.touches(grown)]
        if not near:
            return True
        probe, others = db.Region(box), db.Region(near)
        if not others.interacting(probe).is_empty():
            return False
        return probe.separation_check(others, space).is_empty()


def _region(cell: db.Cell, layout: db.Layout, name: str) -> db.Region:
    index = layout.find_layer(*LAYERS[name])
    region = db.Region(cell.begin_shapes_rec(index)) if index is not None else db.Region()
    return region.merged()


class CellShapes:
    """A GDS cell's merged shapes by layer name, read once."""

    def __init__(self, cell: LibraryCell):
        self.layout, self.cell = cell.gds.layout, cell.gds.cell
        self._regions: dict[str, db.Region] = {}

    def __getitem__(self, name: str) -> db.Region:
        if name not in self._regions:
            self._regions[name] = _region(self.cell, self.layout, name)
        return self._regions[name]

    def labels(self, name: str) -> dict[str, list[db.Text]]:
        index = self.layout.find_layer(*LAYERS[name])
        out: dict[str, list[db.Text]] = defaultdict(list)
        if index is not None:
            for shape in self.cell.shapes(index).each():
                if shape.is_text():
                    out[shape.text.string].append(shape.text)
        return out


def _enclosures(cut: db.Box, short: int, long: int) -> list[db.Box]:
    return [cut.enlarged(long, short), cut.enlarged(short, long)]


def judge(pin: Pin, shapes: CellShapes, tracks: Tracks) -> None:
    """Find a pin's hit points and whether each is legal."""
    level, dbu = pin.level, pin.dbu
    width = steps(rule(level.cut_width), dbu, f"{level.cut_width}, the {level.cut} width")
    if width % 2:
        raise LibraryError(f"{level.cut_width}: the {level.cut} width {rule(level.cut_width)} um is an odd number"
                           f" of database units of {dbu} um, so it has no centre on a track")
    half = width // 2
    x_pitch, x_offset = (steps(v, dbu, f"the {level.x_tracks} x-tracks") for v in tracks.x(level.x_tracks))
    y_pitch, y_offset = (steps(v, dbu, f"the {level.y_tracks} y-tracks") for v in tracks.y(level.y_tracks))
    x0, y0 = pin.origin
    box = pin.conductor.bbox()
    xs = track_positions(box.left + half, box.right - half, x0 + x_offset, x_pitch)
    ys = track_positions(box.bottom + half, box.top - half, y0 + y_offset, y_pitch)
    inside = pin.conductor
    if level.inside_enclosure is not None:
        enclosure = steps(rule(level.inside_enclosure), dbu, level.inside_enclosure)
        inside = pin.conductor.sized(-enclosure) if enclosure else pin.conductor

    cuts = shapes[level.cut]
    own_cuts = cuts.interacting(pin.conductor)
    own_landing = shapes[level.landing].interacting(own_cuts)
    landing_obstacles = Obstacles(shapes[level.landing] - own_landing)
    cut_obstacles = Obstacles(cuts)
    landing_space = steps(rule(level.landing_spacing), dbu, level.landing_spacing)
    cut_space = steps(rule(level.cut_spacing), dbu, level.cut_spacing)
    landings = [steps(rule(name), dbu, name) for name in level.landing_enclosure]
    if level.patch is not None:
        patch_obstacles = Obstacles(shapes[level.pin] - shapes[level.pin].interacting(pin.shapes))
        patch_space = steps(rule(level.patch_spacing), dbu, level.patch_spacing)
        patches = [steps(rule(name), dbu, name) for name in level.patch]

    for x in xs:
        for y in ys:
            cut = db.Box(x - half, y - half, x + half, y + half)
            if not (db.Region(cut) - inside).is_empty():
                continue
            ruled_out = []
            if level.patch is not None and not any(
                    patch_obstacles.clear(patch, patch_space) for patch in _enclosures(cut, *patches)):
                ruled_out.append(level.patch_spacing)
            if not any(landing_obstacles.clear(landing, landing_space) for landing in _enclosures(cut, *landings)):
                ruled_out.append(level.landing_spacing)
            if not cut_obstacles.clear(cut, cut_space):
                ruled_out.append(level.cut_spacing)
            pin.points.append(HitPoint(x, y, tuple(ruled_out)))


def pin_level(layers: tuple[str, ...]) -> Level | None:
    """The lowest layer of a LEF port that a cut reaches from above."""
    for name in LEVELS:
        if name in layers:
            return LEVELS[name]
    return None


def cell_pins(library: Library, cell: LibraryCell, tracks: Tracks, check: str) -> tuple[list[Pin], list[Finding]]:
    """Each signal pin of a cell's LEF with its hit points, and the pins that cannot be judged.

    Supply pins (USE POWER or GROUND) are not judged; a cell with no GDS or no LEF
    has no pins to judge (the reader's unpaired finding stands for it).
    """
    if cell.gds is None or cell.lef is None:
        return [], []
    shapes = CellShapes(cell)
    dbu = shapes.layout.dbu
    origin = cell_origin(cell, dbu)
    pins, findings = [], []
    labels = {name: shapes.labels(f"{name}.label") for name in LEVELS}
    for lef_pin in sorted(cell.lef.pins.values(), key=lambda p: p.name):
        if lef_pin.supply:
            continue
        level = pin_level(lef_pin.layers)
        if level is None:
            findings.append(Finding(check, cell.name, "port-layer",
                                    f"LEF port on {' '.join(lef_pin.layers) or 'no layer'}, neither li1 nor met1,"
                                    " so its hit points are not judged", pin=lef_pin.name))
            continue
        texts = labels[level.pin].get(lef_pin.name)
        label_layer, pin_layer = LAYERS[f"{level.pin}.label"], LAYERS[f"{level.pin}.pin"]
        if not texts and level is MET1 and labels["li1"].get(lef_pin.name):
            # the kit labels some met1 ports on the li1 below them: the met1 joined to that li1 through mcons
            under = shapes["li1.pin"].interacting(db.Texts(labels["li1"][lef_pin.name]))
            up = shapes["met1"].interacting(shapes["mcon"].interacting(shapes["li1"].interacting(under)))
            if not up.is_empty():
                pin = Pin(cell.name, lef_pin.name, level, dbu, up, up, origin)
                judge(pin, shapes, tracks)
                pins.append(pin)
                continue
        if not texts:
            findings.append(Finding(check, cell.name, "no-pin-label",
                                    f"LEF PIN on {level.pin} has no {level.pin} label"
                                    f" ({label_layer[0]}/{label_layer[1]}) in the GDS, so it is not judged",
                                    pin=lef_pin.name))
            continue
        under = shapes[f"{level.pin}.pin"].interacting(db.Texts(texts))
        if under.is_empty():
            first = min(texts, key=lambda t: (t.x, t.y))
            findings.append(Finding(check, cell.name, "no-pin-shape",
                                    f"label on no {level.pin} pin shape ({pin_layer[0]}/{pin_layer[1]})",
                                    pin=lef_pin.name, at=(first.x * dbu, first.y * dbu)))
            continue
        pin = Pin(cell.name, lef_pin.name, level, dbu, under, shapes[level.pin].interacting(under), origin)
        if not pin.conductor.is_empty():
            judge(pin, shapes, tracks)
        pins.append(pin)
    return pins, findings


def library_pins(library: Library, tracks: Tracks, check: str) -> tuple[list[Pin], list[Finding]]:
    pins, findings = [], []
    for cell in library.cells.values():
        found, problems = cell_pins(library, cell, tracks, check)
        pins += found
        findings += problems
    return pins, findings
