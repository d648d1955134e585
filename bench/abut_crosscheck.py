import argparse
import json
import os
import random
import re
import shutil
import subprocess
import sys
import tempfile
import time
from collections import Counter, defaultdict
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db
import klayout.rdb as rdb

from ebrix.library import LibraryError, read_library

SEED = 16
# placements lie this far apart, past the deck's longest reach (dnwell.2, 6.3 um), so none interact
GAP_UM = 10.0
# a marker within this distance of a seam is the seam's
WINDOW_UM = 0.05
# a marker further than this outside its placement's shapes means that placements interacted
MARGIN_UM = 1.0
KIT_DECK = Path("libs.tech", "klayout", "drc", "sky130A_mr.drc")
DECK_VARIABLES = ("$input", "$top_cell", "$report", "$feol", "$beol", "$offgrid", "$thr")
DECK_SWITCHES = ("feol=1", "beol=1", "offgrid=1", "thr=1")
ABUT_FIELDS = ("check", "cell", "orientations", "rows", "offset", "rule", "message", "x_um", "y_um")
INTERNAL = "cell-internal"

# orientations as LEF and DEF name them; upright ones have VGND at the bottom
ORIENTATIONS = ("N", "FN", "FS", "S")
UPRIGHT = frozenset({"N", "FN"})
X_MIRROR = {"N": "FN", "FN": "N", "FS": "S", "S": "FS"}
Y_MIRROR = {"N": "FS", "FS": "N", "FN": "S", "S": "FN"}
# the LEF SYMMETRY each orientation needs
NEEDS = {"N": frozenset(), "FN": frozenset("Y"), "FS": frozenset("X"), "S": frozenset("XY")}
TRANSFORMS = {"N": db.Trans.R0, "FN": db.Trans.M90, "FS": db.Trans.M0, "S": db.Trans.R180}
KINDS = ("row", "stack", "alone", "empty")


class CrossCheckError(RuntimeError):
    pass


@dataclass(frozen=True)
class CellView:
    name: str
    layout: db.Layout
    cell: db.Cell
    width: float
    height: float
    sites: int
    rows: int
    symmetry: frozenset

    def allows(self, orientation: str) -> bool:
        return NEEDS[orientation] <= self.symmetry


@dataclass
class Cells:
    library: str
    root: Path
    site: float
    row: float
    dbu: float
    cells: dict[str, CellView]
    unpaired: list[str] = field(default_factory=list)

    def sites(self) -> dict[str, int]:
        return {name: view.sites for name, view in self.cells.items()}


_MACRO = re.compile(r"^[ \t]*MACRO[ \t]+(\S+)[ \t]*\n(.*?)^[ \t]*END[ \t]+\1\b", re.M | re.S)
_SIZE = re.compile(r"\bSIZE\s+(\S+)\s+BY\s+(\S+)\s*;")
_ORIGIN = re.compile(r"\bORIGIN\s+(\S+)\s+(\S+)\s*;")
_SYMMETRY = re.compile(r"\bSYMMETRY\b([^;]*);")


def macro_geometry(text: str, path: Path) -> dict[str, tuple[float, float, frozenset]]:
    """Each MACRO's SIZE and SYMMETRY, as a placer reads them; an ORIGIN off 0 0 is refused."""
    out = {}
    for match in _MACRO.finditer(re.sub(r"#[^\n]*", "", text)):
        name, body = match.group(1), match.group(2)
        size = _SIZE.search(body)
        if size is None:
            raise CrossCheckError(f"{path}: MACRO {name} has no SIZE")
        origin = _ORIGIN.search(body)
        try:
            width, height = float(size.group(1)), float(size.group(2))
            shift = (float(origin.group(1)), float(origin.group(2))) if origin else (0.0, 0.0)
        except ValueError:
            raise CrossCheckError(f"{path}: MACRO {name} has a SIZE or ORIGIN that is no number") from None
        if shift != (0.0, 0.0):
            raise CrossCheckError(f"{path}: MACRO {name} has ORIGIN {shift[0]} {shift[1]}; only 0 0 is placed")
        symmetry = _SYMMETRY.search(body)
        words = frozenset(symmetry.group(1).split()) if symmetry else frozenset()
        out[name] = (width, height, frozenset(w for w in words if w in ("X", "Y")))
    return out


def read_cells(root: Path) -> Cells:
    """Every cell with both a GDS cell and a LEF MACRO, sized by its LEF as a placer sizes it."""
    try:
        library = read_library(root, check="abut-crosscheck")
    except LibraryError as exc:
        raise CrossCheckError(str(exc)) from None
    site, row = library.profile.row.width, library.profile.row.height
    macros: dict[Path, dict] = {}
    cells, dbus = {}, set()
    unpaired = []
    for name, cell in sorted(library.cells.items()):
        if cell.gds is None or cell.lef is None:
            unpaired.append(name)
            continue
        if cell.lef.path not in macros:
            macros[cell.lef.path] = macro_geometry(cell.lef.path.read_text(), cell.lef.path)
        width, height, symmetry = macros[cell.lef.path][name]
        sites, rows = round(width / site), round(height / row)
        if abs(sites * site - width) > 1e-6 or abs(rows * row - height) > 1e-6 or not sites or not rows:
            raise CrossCheckError(f"{name}: SIZE {width} BY {height} is no whole number of {site} x {row} um sites")
        dbus.add(cell.gds.layout.dbu)
        cells[name] = CellView(name, cell.gds.layout, cell.gds.cell, width, height, sites, rows, symmetry)
    if not cells:
        raise CrossCheckError(f"{root}: no cell with both a GDS cell and a LEF MACRO")
    if len(dbus) != 1:
        raise CrossCheckError(f"{root}: GDS files with database units {sorted(dbus)}; one is needed")
    return Cells(library.profile.name, Path(root), site, row, dbus.pop(), cells, unpaired)


@dataclass(frozen=True)
class Member:
    name: str
    orientation: str
    x: float
    y: float
    width: float
    height: float

    def box(self) -> tuple[float, float, float, float]:
        return (self.x, self.y, self.x + self.width, self.y + self.height)


@dataclass
class Placement:
    """One or two cells in a local frame; a pair's seam is the line where they meet."""
    kind: str
    members: tuple[Member, ...]
    offset: int | None = None
    top: str = ""
    origin: tuple[float, float] = (0.0, 0.0)

    @property
    def cells(self) -> str:
        return "|".join(m.name for m in self.members)

    @property
    def orientations(self) -> str:
        return "|".join(m.orientation for m in self.members)

    @property
    def rail(self) -> str | None:
        if self.kind != "stack":
            return None
        return "VPWR" if self.members[0].orientation in UPRIGHT else "VGND"

    def seam(self) -> tuple[float, float, float, float] | None:
        """The seam as a segment (x0, y0, x1, y1) in the local frame."""
        if self.kind == "row":
            a, b = self.members
            return (a.width, 0.0, a.width, max(a.height, b.height))
        if self.kind == "stack":
            a, b = self.members
            return (min(a.x, b.x), a.height, max(a.x + a.width, b.x + b.width), a.height)
        return None

    def label(self) -> str:
        where = f" offset {self.offset} ({self.rail})" if self.kind == "stack" else ""
        return f"{self.kind} {self.cells} {self.orientations}{where}"


def pair(kind: str, a: CellView, oa: str, b: CellView, ob: str, offset: int | None, site: float) -> Placement:
    first = Member(a.name, oa, 0.0, 0.0, a.width, a.height)
    if kind == "row":
        second = Member(b.name, ob, a.width, 0.0, b.width, b.height)
    else:
        second = Member(b.name, ob, round(offset * site, 6), a.height, b.width, b.height)
    return Placement(kind, (first, second), offset)


def pair_placements(cells: Cells, pairs: list[tuple[str, str]], offsets: int | None,
                    rng: random.Random) -> list[Placement]:
    """Each pair side by side in an upright row, and across the VPWR and the VGND rail with the
    upper cell flipped, at every site offset where they overlap or at `offsets` of them drawn by rng."""
    out = []
    for a_name, b_name in pairs:
        a, b = cells.cells[a_name], cells.cells[b_name]
        for oa in ("N", "FN"):
            for ob in ("N", "FN"):
                if a.allows(oa) and b.allows(ob):
                    out.append(pair("row", a, oa, b, ob, None, cells.site))
        if a.rows != 1 or b.rows != 1:
            continue
        for lower, uppers in (("N", ("FS", "S")), ("FS", ("N", "FN"))):
            if not a.allows(lower):
                continue
            for upper in uppers:
                if not b.allows(upper):
                    continue
                every = list(range(-(b.sites - 1), a.sites))
                chosen = every if offsets is None else sorted(rng.sample(every, min(offsets, len(every))))
                out += [pair("stack", a, lower, b, upper, k, cells.site) for k in chosen]
    return out


def alone_placements(cells: Cells, names: list[str]) -> list[Placement]:
    return [Placement("alone", (Member(n, o, 0.0, 0.0, cells.cells[n].width, cells.cells[n].height),))
            for n in names for o in ORIENTATIONS if cells.cells[n].allows(o)]


def sample(cells: Cells, seed: int, pairs: int, offsets: int) -> tuple[list[Placement], bool]:
    """A library with no more than `pairs` ordered pairs is taken whole, at every offset; a larger one
    gives `pairs` ordered pairs drawn with the seed, at `offsets` site offsets each across a rail.
    The cells of the chosen pairs are placed alone as well."""
    names = sorted(cells.cells)
    every = [(a, b) for a in names for b in names]
    rng = random.Random(seed)
    whole = len(every) <= pairs
    chosen = every if whole else sorted(rng.sample(every, pairs))
    placements = pair_placements(cells, chosen, None if whole else offsets, rng)
    used = sorted({n for p in chosen for n in p})
    return placements + alone_placements(cells, used), whole


def seam_key(kind: str, cells: tuple[str, str], orientations: tuple[str, str], offset: int | None,
             sites: dict[str, int]) -> tuple:
    """One name for a seam and its mirror images, which the deck judges alike: the least of the four."""
    (a, b), (oa, ob) = cells, orientations
    if kind == "row":
        variants = [(a, oa, b, ob), (b, X_MIRROR[ob], a, X_MIRROR[oa]),
                    (a, Y_MIRROR[oa], b, Y_MIRROR[ob]), (b, X_MIRROR[Y_MIRROR[ob]], a, X_MIRROR[Y_MIRROR[oa]])]
        return ("row",) + min(variants) + (0,)
    sa, sb = sites[a], sites[b]
    variants = [(a, oa, b, ob, offset), (a, X_MIRROR[oa], b, X_MIRROR[ob], sa - sb - offset),
                (b, Y_MIRROR[ob], a, Y_MIRROR[oa], -offset),
                (b, X_MIRROR[Y_MIRROR[ob]], a, X_MIRROR[Y_MIRROR[oa]], sb - sa + offset)]
    return ("stack",) + min(variants)


def placement_key(placement: Placement, sites: dict[str, int]) -> tuple:
    a, b = placement.members
    return seam_key(placement.kind, (a.name, b.name), (a.orientation, b.orientation), placement.offset, sites)


def key_label(key: tuple) -> str:
    kind, a, oa, b, ob, offset = key
    if kind == "row":
        return f"{a}|{b} {oa}|{ob}"
    rail = "VPWR" if oa in UPRIGHT else "VGND"
    return f"{a}/{b} {oa}/{ob} offset {offset} ({rail})"


@dataclass
class Tiling:
    """Where each placement lies in the tiled GDS: per top cell a grid of equal slots."""
    gds: Path
    tops: dict[str, list[Placement]]
    pitch: dict[str, tuple[float, float]]
    slots: dict[str, dict[tuple[int, int], Placement]] = field(default_factory=dict)
    extents: dict[int, tuple[float, float, float, float]] = field(default_factory=dict)

    def find(self, top: str, x: float, y: float) -> Placement | None:
        px, py = self.pitch[top]
        return self.slots[top].get((int(x // px), int(y // py)))


def _trans(member: Member, dbu: float) -> db.Trans:
    w, h = round(member.width / dbu), round(member.height / dbu)
    x, y = round(member.x / dbu), round(member.y / dbu)
    dx = {"N": 0, "FN": w, "FS": 0, "S": w}[member.orientation]
    dy = {"N": 0, "FN": 0, "FS": h, "S": h}[member.orientation]
    return db.Trans(TRANSFORMS[member.orientation], x + dx, y + dy)


def tile(cells: Cells, placements: list[Placement], gds: Path) -> Tiling:
    """Every placement, flattened, in a slot of its own under a top cell per kind."""
    dbu = cells.dbu
    layout = db.Layout()
    layout.dbu = dbu
    copies: dict[str, db.Cell] = {}
    by_kind: dict[str, list[Placement]] = {kind: [] for kind in KINDS}
    for placement in placements:
        by_kind[placement.kind].append(placement)
    tiling = Tiling(gds, {}, {})
    for kind, group in by_kind.items():
        name = f"{cells.library}_{kind}"
        top = layout.create_cell(name)
        tiling.tops[name], tiling.slots[name] = group, {}
        extents = []
        for placement in group:
            box = db.Box()
            for member in placement.members:
                box += cells.cells[member.name].cell.bbox().transformed(_trans(member, dbu))
            extents.append(box)
        left = min((b.left for b in extents), default=0)
        bottom = min((b.bottom for b in extents), default=0)
        width = max((b.right for b in extents), default=0) - left
        height = max((b.top for b in extents), default=0) - bottom
        unit = round(1.0 / dbu)
        px = (width + round(GAP_UM / dbu) + unit - 1) // unit * unit
        py = (height + round(GAP_UM / dbu) + unit - 1) // unit * unit
        tiling.pitch[name] = (px * dbu, py * dbu)
        columns = max(1, round(len(group) ** 0.5))
        for index, (placement, box) in enumerate(zip(group, extents)):
            column, row = index % columns, index // columns
            ox, oy = column * px - left, row * py - bottom
            placement.top, placement.origin = name, (ox * dbu, oy * dbu)
            tiling.slots[name][(column, row)] = placement
            tiling.extents[id(placement)] = tuple(v * dbu for v in (box.left, box.bottom, box.right, box.top))
            for member in placement.members:
                if member.name not in copies:
                    copies[member.name] = layout.create_cell(f"copy_{member.name}")
                    copies[member.name].copy_tree(cells.cells[member.name].cell)
                trans = db.Trans(ox, oy) * _trans(member, dbu)
                top.insert(db.CellInstArray(copies[member.name].cell_index(), trans))
    for name in tiling.tops:
        layout.cell(name).flatten(False)
    layout.delete_cells([c.cell_index() for c in layout.each_cell() if c.name not in tiling.tops])
    gds.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(gds))
    return tiling


def write_table(tiling: Tiling, path: Path) -> None:
    """Where each seam lies in the tiled GDS, in um."""
    lines = ["top\tkind\tcells\torientations\toffset\trail\torigin_x\torigin_y\tseam_x0\tseam_y0\tseam_x1\tseam_y1"]
    for top, group in tiling.tops.items():
        for p in group:
            seam = p.seam()
            ends = [f"{p.origin[i % 2] + v:.3f}" for i, v in enumerate(seam)] if seam else ["-"] * 4
            lines.append("\t".join([top, p.kind, p.cells, p.orientations, str(p.offset if p.offset is not None else "-"),
                                    p.rail or "-", f"{p.origin[0]:.3f}", f"{p.origin[1]:.3f}", *ends]))
    path.write_text("\n".join(lines) + "\n")


def kit_deck() -> Path:
    root, kit = os.environ.get("PDK_ROOT"), os.environ.get("PDK", "sky130A")
    if not root:
        raise CrossCheckError("PDK_ROOT is not set, so the kit's KLayout deck cannot be found")
    deck = Path(root) / kit / KIT_DECK
    if not deck.is_file():
        raise CrossCheckError(f"no kit deck at {deck}")
    text = deck.read_text()
    missing = [v for v in DECK_VARIABLES if v not in text]
    if missing:
        raise CrossCheckError(f"{deck} reads none of {' '.join(missing)}; its header has changed")
    return deck


def timed(command: list[str], out, err) -> tuple[int, float, float]:
    """A command's exit status, wall time and CPU time (user and system, its waited children too); the
    CPU time holds when other work shares the cores."""
    start = time.monotonic()
    process = subprocess.Popen(command, stdout=out, stderr=err, stdin=subprocess.DEVNULL)
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, time.monotonic() - start, usage.ru_utime + usage.ru_stime


@dataclass(frozen=True)
class DeckRun:
    top: str
    report: Path
    log: Path
    seconds: float
    cpu: float


def run_deck(deck: Path, klayout: str, gds: Path, top: str, folder: Path) -> DeckRun:
    """The kit's deck in batch mode on one top cell, one thread; a failed run or no report raises."""
    program = shutil.which(klayout)
    if program is None:
        raise CrossCheckError(f"no {klayout} on PATH to run the kit's deck with")
    report, log = (folder / f"{top}.lyrdb").resolve(), (folder / f"{top}.txt").resolve()
    report.unlink(missing_ok=True)
    command = [program, "-b", "-r", str(deck), "-rd", f"input={gds.resolve()}", "-rd", f"top_cell={top}",
               "-rd", f"report={report}"] + [a for s in DECK_SWITCHES for a in ("-rd", s)]
    with log.open("w") as out:
        status, seconds, cpu = timed(command, out, subprocess.STDOUT)
    if status != 0:
        tail = log.read_text(errors="replace").strip().splitlines()[-3:]
        raise CrossCheckError(f"the kit's deck on {top} exited {status}: {' / '.join(tail)} (log {log})")
    # klayout exits 0 when the deck fails to save its report, so its log is read as well
    errors = [line for line in log.read_text(errors="replace").splitlines() if line.startswith("ERROR")]
    if errors:
        raise CrossCheckError(f"the kit's deck on {top}: {errors[0]} (log {log})")
    if not report.is_file():
        raise CrossCheckError(f"the kit's deck on {top} wrote no report {report} (log {log})")
    return DeckRun(top, report, log, seconds, cpu)


@dataclass(frozen=True)
class Marker:
    rule: str
    box: tuple[float, float, float, float]


def read_markers(path: Path, top: str) -> list[Marker]:
    """Each item of a KLayout report database as its rule and the box around its place, in um."""
    if not path.is_file():
        raise CrossCheckError(f"no report {path}")
    report = rdb.ReportDatabase("")
    try:
        report.load(str(path))
    except RuntimeError as exc:
        raise CrossCheckError(f"{path}: not a report database: {exc}") from None
    if report.top_cell_name != top:
        raise CrossCheckError(f"{path}: report of top cell {report.top_cell_name!r}, not {top}")
    markers = []
    for item in report.each_item():
        category = report.category_by_id(item.category_id())
        cell = report.cell_by_id(item.cell_id())
        if category is None or cell is None:
            raise CrossCheckError(f"{path}: an item without a rule or a cell")
        if cell.name() != top:
            raise CrossCheckError(f"{path}: a {category.name()} marker in cell {cell.name()}, not the flat top {top}")
        box = db.DBox()
        for value in item.each_value():
            if value.is_edge_pair():
                box += value.edge_pair().bbox()
            elif value.is_polygon():
                box += value.polygon().bbox()
            elif value.is_box():
                box += value.box()
            elif value.is_edge():
                box += value.edge().bbox()
            elif value.is_path():
                box += value.path().bbox()
        if box.empty():
            raise CrossCheckError(f"{path}: a {category.name()} marker with no place")
        markers.append(Marker(category.name(), (box.left, box.bottom, box.right, box.top)))
    return markers


def distance(box: tuple[float, float, float, float], segment: tuple[float, float, float, float]) -> float:
    """The least distance between a box and an axis-parallel segment, both (x0, y0, x1, y1)."""
    dx = max(0.0, min(segment[0], segment[2]) - box[2], box[0] - max(segment[0], segment[2]))
    dy = max(0.0, min(segment[1], segment[3]) - box[3], box[1] - max(segment[1], segment[3]))
    return (dx * dx + dy * dy) ** 0.5


def _nm(box: tuple[float, ...], dx: float = 0.0, dy: float = 0.0) -> tuple[int, ...]:
    return tuple(round((v - (dx, dy)[i % 2]) * 1000) for i, v in enumerate(box))


@dataclass
class Assigned:
    """Markers by where they lie: at a seam, or inside a member cell."""
    seam: dict[int, list[Marker]] = field(default_factory=lambda: defaultdict(list))
    own_at_seam: dict[int, list[Marker]] = field(default_factory=lambda: defaultdict(list))
    inside: dict[int, list[tuple[str, Marker]]] = field(default_factory=lambda: defaultdict(list))
    neighbour_inside: dict[int, list[tuple[str, Marker]]] = field(default_factory=lambda: defaultdict(list))
    alone: dict[tuple[str, str], list[Marker]] = field(default_factory=lambda: defaultdict(list))
    placements: dict[int, Placement] = field(default_factory=dict)


def local(marker: Marker, placement: Placement) -> Marker:
    ox, oy = placement.origin
    b = marker.box
    return Marker(marker.rule, (b[0] - ox, b[1] - oy, b[2] - ox, b[3] - oy))


def locate(tiling: Tiling, top: str, marker: Marker) -> Placement:
    """The placement a marker lies in; one outside every placement raises."""
    b = marker.box
    placement = tiling.find(top, (b[0] + b[2]) / 2, (b[1] + b[3]) / 2)
    if placement is not None:
        extent = tiling.extents[id(placement)]
        ox, oy = placement.origin
        inside = (b[0] >= extent[0] + ox - MARGIN_UM and b[2] <= extent[2] + ox + MARGIN_UM
                  and b[1] >= extent[1] + oy - MARGIN_UM and b[3] <= extent[3] + oy + MARGIN_UM)
        if inside:
            return placement
    raise CrossCheckError(f"a {marker.rule} marker at {b[0]:.3f},{b[1]:.3f} in {top} lies in no placement,"
                          f" so placements interacted")


def assign(tiling: Tiling, markers: dict[str, list[Marker]], window: float = WINDOW_UM) -> Assigned:
    """Each marker to the seam it lies at (within `window` um), unless the same marker is in a member cell
    alone; else to the inside of the member cell it lies in. A marker of a pair that lies away from the
    seam but is in no member alone is kept apart: the neighbour caused it away from the seam."""
    out = Assigned()
    alone_top = next(t for t in tiling.tops if t.endswith("_alone"))
    for marker in markers.get(alone_top, []):
        placement = locate(tiling, alone_top, marker)
        member = placement.members[0]
        out.alone[(member.name, member.orientation)].append(local(marker, placement))
    own = {key: {(m.rule, _nm(m.box)) for m in found} for key, found in out.alone.items()}
    for top, found in markers.items():
        if top == alone_top:
            continue
        for marker in found:
            placement = locate(tiling, top, marker)
            if placement.kind not in ("row", "stack"):
                raise CrossCheckError(f"a {marker.rule} marker in {top}, which holds no pair")
            out.placements[id(placement)] = placement
            mark = local(marker, placement)
            owners = [m for m in placement.members
                      if (mark.rule, _nm(mark.box, m.x, m.y)) in own.get((m.name, m.orientation), set())]
            near = distance(mark.box, placement.seam()) <= window + 1e-9
            if near and owners:
                out.own_at_seam[id(placement)].append(mark)
            elif near:
                out.seam[id(placement)].append(mark)
            else:
                centre = ((mark.box[0] + mark.box[2]) / 2, (mark.box[1] + mark.box[3]) / 2)
                member = min(placement.members, key=lambda m: distance((*centre, *centre), m.box()))
                (out.inside if owners else out.neighbour_inside)[id(placement)].append((member.name, mark))
    return out


@dataclass(frozen=True)
class AbutRecord:
    cell: str
    orientations: tuple[str, ...] | None
    rows: object
    offset: int | None
    rule: str
    message: str
    x: float | None
    y: float | None

    @property
    def is_seam(self) -> bool:
        return "|" in self.cell

    def kind(self) -> str:
        # abut gives an offset to a pair across a rail and none side by side; a cell two rows high
        # stands side by side in N beside S, so the orientations cannot tell
        return "row" if self.offset is None else "stack"

    def key(self, sites: dict[str, int]) -> tuple:
        names = tuple(self.cell.split("|"))
        unknown = [n for n in names if n not in sites]
        if unknown:
            raise CrossCheckError(f"abut names a cell the library lacks: {' '.join(unknown)}")
        return seam_key(self.kind(), names, self.orientations, self.offset, sites)


def read_abut(lines: list[str], where: str) -> list[AbutRecord]:
    """abut's --json records, one object a line with the fields agreed with it. For a pair, cell reads
    "A|B" with the lower cell first across a rail, orientations "OA|OB", and offset the upper cell's
    left edge less the lower one's, in sites, or null side by side; a line that is not such a record
    raises."""
    out = []
    for number, line in enumerate(lines, 1):
        at = f"{where}:{number}"
        try:
            record = json.loads(line)
        except json.JSONDecodeError as exc:
            raise CrossCheckError(f"{at}: not JSON: {exc}") from None
        if not isinstance(record, dict):
            raise CrossCheckError(f"{at}: not a JSON object")
        missing = [f for f in ABUT_FIELDS if f not in record]
        if missing:
            raise CrossCheckError(f"{at}: no field {' '.join(missing)}")
        if record["check"] != "abut":
            raise CrossCheckError(f"{at}: a record of check {record['check']!r}, not abut")
        cell, rule, message = record["cell"], record["rule"], record["message"]
        if not all(isinstance(v, str) and v for v in (cell, rule)) or not isinstance(message, str):
            raise CrossCheckError(f"{at}: cell, rule and message must be text")
        for axis in ("x_um", "y_um"):
            if record[axis] is not None and (isinstance(record[axis], bool)
                                             or not isinstance(record[axis], (int, float))):
                raise CrossCheckError(f"{at}: {axis} is no number")
        orientations, offset = record["orientations"], record["offset"]
        if "|" in cell:
            if len(cell.split("|")) != 2 or not all(cell.split("|")):
                raise CrossCheckError(f"{at}: cell {cell!r} is not a pair A|B")
            if isinstance(orientations, str):
                orientations = orientations.split("|")
            if (not isinstance(orientations, list) or len(orientations) != 2
                    or not all(o in ORIENTATIONS for o in orientations)):
                raise CrossCheckError(f"{at}: orientations {record['orientations']!r} are not two of "
                                      f"{' '.join(ORIENTATIONS)}")
            orientations = tuple(orientations)
            if offset is not None and (isinstance(offset, bool) or not isinstance(offset, (int, float))
                                       or offset != int(offset)):
                raise CrossCheckError(f"{at}: offset {offset!r} is no whole number of sites")
            offset = None if offset is None else int(offset)
        else:
            orientations = None
        out.append(AbutRecord(cell, orientations, record["rows"], offset, rule, message,
                              record["x_um"], record["y_um"]))
    return out


def run_abut(root: Path, ebrix: list[str] | None = None) -> tuple[list[AbutRecord], float, float]:
    """`ebrix abut LIB --rows 3 --json`: exit 0 or 1 with its records, anything else raises."""
    command = (ebrix or [sys.executable, "-m", "ebrix"]) + ["abut", str(root), "--rows", "3", "--json"]
    with tempfile.TemporaryFile("w+") as out, tempfile.TemporaryFile("w+") as err:
        status, seconds, cpu = timed(command, out, err)
        out.seek(0)
        err.seek(0)
        stdout, stderr = out.read(), err.read()
    if status not in (0, 1):
        tail = " / ".join(stderr.strip().splitlines()[-3:])
        raise CrossCheckError(f"ebrix abut on {root} exited {status}: {tail}")
    records = read_abut(stdout.splitlines(), f"ebrix abut {root}")
    if status == 1 and not records:
        raise CrossCheckError(f"ebrix abut on {root} exited 1 with no record")
    if status == 0 and records:
        raise CrossCheckError(f"ebrix abut on {root} exited 0 with {len(records)} records")
    return records, seconds, cpu


@dataclass
class Comparison:
    both: dict[tuple, tuple[set, set]]
    only_deck: dict[tuple, set]
    only_abut: dict[tuple, set]
    neither: int
    outside: int


def compare(sampled: set[tuple], deck: dict[tuple, set], abut: dict[tuple, set]) -> Comparison:
    """Seams of the sample by which tool flags them; abut's seams outside the sample are counted only."""
    flagged_deck = {k: v for k, v in deck.items() if v}
    stray = [k for k in flagged_deck if k not in sampled]
    if stray:
        raise CrossCheckError(f"the deck flags {key_label(stray[0])}, which is not in the sample")
    inside = {k: v for k, v in abut.items() if k in sampled and v}
    both = {k: (flagged_deck[k], inside[k]) for k in sorted(set(flagged_deck) & set(inside))}
    only_deck = {k: flagged_deck[k] for k in sorted(set(flagged_deck) - set(inside))}
    only_abut = {k: inside[k] for k in sorted(set(inside) - set(flagged_deck))}
    neither = len(sampled - set(flagged_deck) - set(inside))
    outside = len({k for k in abut if k not in sampled})
    return Comparison(both, only_deck, only_abut, neither, outside)


def deck_seams(assigned: Assigned, sites: dict[str, int]) -> dict[tuple, set]:
    out: dict[tuple, set] = defaultdict(set)
    for index, found in assigned.seam.items():
        out[placement_key(assigned.placements[index], sites)] |= {m.rule for m in found}
    return dict(out)


def abut_seams(records: list[AbutRecord], sites: dict[str, int]) -> dict[tuple, set]:
    """The seams abut flags with its rules; a cell-internal record flags no seam, whatever it names."""
    out: dict[tuple, set] = defaultdict(set)
    for record in records:
        if record.is_seam and record.rule != INTERNAL:
            out[record.key(sites)].add(record.rule)
    return dict(out)


def abut_internal(records: list[AbutRecord]) -> set[str]:
    return {name for r in records if r.rule == INTERNAL for name in r.cell.split("|")}


def _rules(rules: set) -> str:
    return " ".join(sorted(rules))


@dataclass
class DeckSide:
    cells: Cells
    placements: list[Placement]
    whole: bool
    tiling: Tiling
    seconds: dict[str, float]
    cpu: dict[str, float]
    assigned: Assigned
    sampled: set[tuple]
    flagged: dict[tuple, set]


def deck_side(cells: Cells, placements: list[Placement], whole: bool, run: Path, jobs: int, klayout: str,
              deck: Path) -> DeckSide:
    """The placements tiled, the kit's deck run on each top cell and its markers assigned to seams."""
    folder = run / cells.library
    folder.mkdir(parents=True, exist_ok=True)
    tiling = tile(cells, placements, folder / f"{cells.library}.gds")
    write_table(tiling, folder / "seams.tsv")
    print(f"abut cross-check: {cells.library}: {len(placements)} placements tiled, running the kit's deck",
          file=sys.stderr)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        runs = list(pool.map(lambda top: run_deck(deck, klayout, tiling.gds, top, folder), list(tiling.tops)))
    assigned = assign(tiling, {r.top: read_markers(r.report, r.top) for r in runs})
    sites = cells.sites()
    sampled = {placement_key(p, sites) for p in placements if p.kind in ("row", "stack")}
    seconds = {r.top.rsplit("_", 1)[1]: r.seconds for r in runs}
    cpu = {r.top.rsplit("_", 1)[1]: r.cpu for r in runs}
    return DeckSide(cells, placements, whole, tiling, seconds, cpu, assigned, sampled, deck_seams(assigned, sites))


NAMES = {"row": "side by side", "stack": "across a rail", "alone": "cells alone", "empty": "none (start-up)"}


def deck_table(side: DeckSide, seed: int, offsets: int) -> list[str]:
    cells, assigned = side.cells, side.assigned
    counts = Counter(p.kind for p in side.placements)
    pairs = len({tuple(m.name for m in p.members) for p in side.placements if p.kind != "alone"})
    drawn = "" if side.whole else f" drawn with seed {seed} from {len(cells.cells) ** 2}"
    folder = side.tiling.gds.parent
    used = {m.name for p in side.placements for m in p.members}
    tall = sorted(n for n in used if cells.cells[n].rows > 1)
    lines = [f"## {cells.library}", "",
             f"The sample is {'every one of the ' if side.whole else ''}{pairs} ordered pairs{drawn} of "
             f"{len(cells.cells)} cells, at {'every site offset' if side.whole else f'{offsets} site offsets'} "
             f"across each rail. The tiled GDS is {side.tiling.gds} and the seam table {folder / 'seams.tsv'}.",
             "", f"Left out for want of a GDS cell or a LEF MACRO: {', '.join(cells.unpaired) or 'none'}. "
             f"Side by side only, as they take more than one row: {', '.join(tall) or 'none'}.",
             "", "| placements | count | deck s | deck CPU s | CPU less start-up s | CPU ms a placement |",
             "| --- | --- | --- | --- | --- | --- |"]
    for kind in KINDS:
        count = counts.get(kind, 0)
        net = side.cpu[kind] - side.cpu["empty"]
        each = f"{1000 * net / count:.1f}" if count else "-"
        lines.append(f"| {NAMES[kind]} | {count} | {side.seconds[kind]:.2f} | {side.cpu[kind]:.2f} | {net:.2f} "
                     f"| {each} |")
    at_seams = Counter(m.rule for found in assigned.seam.values() for m in found)
    seams = Counter(r for found in assigned.seam.values() for r in {m.rule for m in found})
    own = Counter(m.rule for found in assigned.own_at_seam.values() for m in found)
    alone = Counter(m.rule for found in assigned.alone.values() for m in found)
    alone_cells = Counter(r for r, _ in {(m.rule, name) for (name, _), found in assigned.alone.items()
                                         for m in found})
    inside = Counter(m.rule for found in assigned.inside.values() for _, m in found)
    away = Counter(m.rule for found in assigned.neighbour_inside.values() for _, m in found)
    lines += ["", "| deck rule | markers at seams | seams | cells' own at seams | cells' own inside pairs "
              "| inside cells alone | cells alone | neighbour's, away from seams |",
              "| --- | --- | --- | --- | --- | --- | --- | --- |"]
    for rule in sorted(set(at_seams) | set(own) | set(alone) | set(inside) | set(away)):
        lines.append(f"| {rule} | {at_seams[rule]} | {seams[rule]} | {own[rule]} | {inside[rule]} | {alone[rule]} "
                     f"| {alone_cells[rule]} | {away[rule]} |")
    if not (at_seams or own or alone or inside or away):
        lines.append("| none | 0 | 0 | 0 | 0 | 0 | 0 | 0 |")
    for index, found in sorted(assigned.seam.items(), key=lambda i: assigned.placements[i[0]].label()):
        for m in found:
            lines.append(f"- at the seam of {assigned.placements[index].label()}: {m.rule}"
                         f" at {m.box[0]:.3f},{m.box[1]:.3f} um (local)")
    for index, found in sorted(assigned.neighbour_inside.items(), key=lambda i: assigned.placements[i[0]].label()):
        for name, m in found:
            lines.append(f"- away from the seam of {assigned.placements[index].label()}: {m.rule} in {name}"
                         f" at {m.box[0]:.3f},{m.box[1]:.3f} um (local)")
    lines += ["", f"The sample holds {len(side.sampled)} distinct seams (a seam and its mirror images count once); "
              f"the deck flags {len(side.flagged)}."]
    return lines


def abut_table(side: DeckSide, records: list[AbutRecord], seconds: float, cpu: float) -> tuple[list[str], int]:
    """Seams both tools flag, seams one flags, with the rule names; and the count that one tool flags."""
    sites = side.cells.sites()
    result = compare(side.sampled, side.flagged, abut_seams(records, sites))
    placed = sum(1 for p in side.placements if p.kind in ("row", "stack"))
    deck_net = sum(side.cpu[k] - side.cpu["empty"] for k in ("row", "stack"))
    lines = [f"abut took {seconds:.2f} s ({cpu:.2f} s CPU) over the whole library (`ebrix abut {side.cells.root} "
             f"--rows 3 --json`, {len(records)} records, {result.outside} flagged seams outside the sample); the deck "
             f"took {deck_net:.2f} s CPU past its start-up over the {placed} placed pairs.", "",
             "| seams | count |", "| --- | --- |",
             f"| both flag | {len(result.both)} |", f"| only the deck flags | {len(result.only_deck)} |",
             f"| only abut flags | {len(result.only_abut)} |", f"| neither flags | {result.neither} |"]
    for key, (deck_rules, abut_rules) in result.both.items():
        lines.append(f"- both: {key_label(key)}: deck {_rules(deck_rules)}; abut {_rules(abut_rules)}")
    for key, rules in result.only_deck.items():
        lines.append(f"- only the deck: {key_label(key)}: {_rules(rules)}")
    for key, rules in result.only_abut.items():
        lines.append(f"- only abut: {key_label(key)}: {_rules(rules)}")
    internal_deck: dict[str, set] = defaultdict(set)
    for (name, _), found in side.assigned.alone.items():
        internal_deck[name] |= {m.rule for m in found}
    used = {m.name for p in side.placements for m in p.members}
    internal_abut = abut_internal(records) & used
    lines += ["", f"Cells of the sample with markers of their own: the deck finds {len(internal_deck)}, abut's "
              f"cell-internal {len(internal_abut)}, both {len(set(internal_deck) & internal_abut)}."]
    for name in sorted(set(internal_deck) | internal_abut):
        side_name = "both" if name in internal_deck and name in internal_abut else (
            "only the deck" if name in internal_deck else "only abut")
        lines.append(f"- {side_name}: {name}: deck {_rules(internal_deck.get(name, set())) or '-'}")
    return lines, len(result.only_deck) + len(result.only_abut)


def main(argv: list[str]) -> int:
    parser = argparse.ArgumentParser(description="the kit's KLayout deck on tiled cell pairs beside ebrix abut")
    parser.add_argument("--library", type=Path, action="append", required=True, help="a library folder")
    parser.add_argument("--run", type=Path, default=Path("build/abut_crosscheck"))
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--pairs", type=int, default=300,
                        help="ordered pairs drawn from a library with more; one with no more is taken whole")
    parser.add_argument("--offsets", type=int, default=3, help="site offsets drawn a pair across each rail")
    parser.add_argument("--jobs", type=int, default=1, help="deck runs at once, one thread each")
    parser.add_argument("--klayout", default="klayout")
    parser.add_argument("--no-abut", action="store_true", help="the deck's side only, which is no comparison")
    args = parser.parse_args(argv)
    disagreements, failed = 0, []
    try:
        deck = kit_deck()
        program = shutil.which(args.klayout)
        if program is None:
            raise CrossCheckError(f"no {args.klayout} on PATH to run the kit's deck with")
        version = subprocess.run([program, "-v"], capture_output=True, text=True).stdout.strip()
        print(f"# abut cross-check\n\nThe kit's deck {deck} runs by {program} ({version}) with feol, beol and "
              f"offgrid on and one thread. A marker within {WINDOW_UM} um of a seam is the seam's, unless a member "
              f"cell alone has the same marker.\n", flush=True)
        for root in args.library:
            cells = read_cells(root)
            placements, whole = sample(cells, args.seed, args.pairs, args.offsets)
            side = deck_side(cells, placements, whole, args.run, args.jobs, args.klayout, deck)
            print("\n".join(deck_table(side, args.seed, args.offsets)) + "\n", flush=True)
            if args.no_abut:
                continue
            # a library that abut cannot run on is listed, and the deck's side of the next still runs
            try:
                records, seconds, cpu = run_abut(root)
            except CrossCheckError as exc:
                print(f"abut was not compared: {exc}\n", flush=True)
                failed.append(cells.library)
                continue
            lines, count = abut_table(side, records, seconds, cpu)
            print("\n".join(lines) + "\n", flush=True)
            disagreements += count
    except CrossCheckError as exc:
        print(f"abut cross-check: {exc}", file=sys.stderr)
        return 2
    if args.no_abut or failed:
        print(f"abut cross-check: abut was not compared on {'any library' if args.no_abut else ' '.join(failed)}")
        return 2
    print(f"abut cross-check: {disagreements} seams flagged by one tool only")
    return 1 if disagreements else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
