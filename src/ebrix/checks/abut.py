from __future__ import annotations

from collections import defaultdict
from dataclasses import dataclass, field

import klayout.db as db
import numpy as np

from ebrix.findings import Finding, SeamFinding, um
from ebrix.library import LEF_DBU, Library, LibraryCell, LibraryError
from ebrix.tech.sky130 import LAYERS, RULES

CHECK = "abut"
STEP_UM = 0.005
SIDES = ("left", "right", "bottom", "top")

DRAWN = ("diff", "tap", "poly", "licon", "li1", "mcon", "met1", "via", "met2", "via2", "met3", "via3",
         "met4", "via4", "met5", "nwell", "nsdm", "psdm", "hvtp", "npc")

# shapes of the two cells on one layer, by the layer's spacing rule
SAME = (("difftap", "diff/tap.3"), ("poly", "poly.2"), ("licon", "licon.2"), ("li1", "li.3"),
        ("mcon", "mcon.2"), ("met1", "met1.2"), ("via", "via.2"), ("met2", "met2.2"), ("via2", "via2.2"),
        ("met3", "met3.2"), ("via3", "via3.2"), ("met4", "met4.2"), ("via4", "via4.2"), ("met5", "met5.2"))
# a shape of one cell and a shape of the other on two layers, each way round
CROSS = (("poly", "diff", "poly.4"), ("poly", "tap", "poly.5"), ("pc", "difftap", "licon.14"),
         ("pc", "pdifftap", "licon.9+psdm.5a"), ("ndiff", "nwell", "diff/tap.9"), ("ptap", "nwell", "diff/tap.11"))
# one cell's implant over the other's diffusion or tap of the other type, as the kit's KLayout deck names it
OVERLAP = (("ndifftap", "psdm"), ("pdifftap", "nsdm"))
OVERLAP_RULE = "nsdm_psdm_overlap"
# layers drawn to the cell sides and merged with the neighbour's: width rule, spacing rule, finding
SPAN = (("nwell", "nwell.1", "nwell.2a", "nwell-break"), ("nsdm", "nsd.1", "nsd.2", "implant-break"),
        ("psdm", "psd.1", "psd.2", "implant-break"), ("hvtp", "hvtp.1", "hvtp.2", "implant-break"),
        ("npc", "npc.1", "npc.2", "implant-break"))
RAIL_SPACING = {"li1": "li.3", "met1": "met1.2"}

WORDS = {"difftap": "diff/tap", "ndiff": "N diffusion", "ptap": "P tap", "ndifftap": "N diffusion or tap",
         "pdifftap": "P diffusion or tap", "pc": "poly licon"}

# the physical side of a cell in an orientation: its side as drawn, and whether the
# coordinate along that side runs the other way
FACE = {
    ("right", "N"): ("right", False), ("right", "FN"): ("left", False),
    ("right", "FS"): ("right", True), ("right", "S"): ("left", True),
    ("left", "N"): ("left", False), ("left", "FN"): ("right", False),
    ("left", "FS"): ("left", True), ("left", "S"): ("right", True),
    ("top", "N"): ("top", False), ("top", "FN"): ("top", True),
    ("top", "FS"): ("bottom", False), ("top", "S"): ("bottom", True),
    ("bottom", "N"): ("bottom", False), ("bottom", "FN"): ("bottom", True),
    ("bottom", "FS"): ("top", False), ("bottom", "S"): ("top", True),
}

HELP = (
    "Every ordered pair of cells side by side, in N and FN as each cell's LEF SYMMETRY allows, and, with "
    "--rows 2 and 3, every cell above every other at every site offset where they overlap, the upper row "
    "flipped (FS and S), across the VPWR rail (2 rows) and the VGND rail (3 rows). Multi-height cells take "
    "whole rows. Judged: spacing between the two cells' shapes on diff and tap (diff/tap.3), poly (poly.2), "
    "licon (licon.2), li1 (li.3), mcon (mcon.2), met1 to met5 (met1.2 to met5.2) and via to via4 (via.2 to "
    "via4.2), and across layers poly to diff (poly.4), poly to tap (poly.5), poly licon to diffusion "
    "(licon.14) and to P diffusion (licon.9+psdm.5a), N diffusion to nwell (diff/tap.9), P tap to nwell "
    "(diff/tap.11), one cell's nsdm or psdm over the other's diffusion of the other type; nwell (nwell.1, "
    "nwell.2a), nsdm, psdm, hvtp and npc (their .1 and .2) merged at the seam; the li1 and met1 rails. "
    "Not judged: wide-metal spacing, enclosures and areas, which a neighbour cannot break, and cells that "
    "meet only at a corner.")


class Stats:
    def __init__(self):
        self.cells = 0
        self.pairs = 0
        self.side_seams = 0
        self.offsets = 0
        self.candidates = 0
        self.windows = 0

    def line(self) -> str:
        return (f"{self.cells} cells, {self.pairs} ordered pairs, {self.side_seams} side-by-side seams,"
                f" {self.offsets} placements across rails at every offset; {self.candidates} candidate placements"
                f" and {self.windows} windows judged by KLayout")


@dataclass
class Seat:
    """A cell ready to place: its shapes moved so that its outline's lower left is at 0,0."""
    index: int
    name: str
    width: int
    height: int
    rows: int
    orientations: tuple[str, ...]
    regions: dict[str, db.Region]
    boxes: dict[str, tuple[np.ndarray, np.ndarray, np.ndarray]] = field(default_factory=dict)


@dataclass
class Face:
    """One side of a seat as it meets a seam: t runs along the side, n into the cell."""
    id: int
    seat: Seat
    side: str
    reverse: bool
    length: int
    steps: int
    profiles: dict[tuple[str, str], tuple[int, np.ndarray]] = field(default_factory=dict)
    span: dict[str, np.ndarray] = field(default_factory=dict)
    span_sig: dict[str, int] = field(default_factory=dict)
    span_key: dict[str, tuple] = field(default_factory=dict)
    line: dict[str, np.ndarray] = field(default_factory=dict)
    line_sig: dict[str, int] = field(default_factory=dict)
    rail: dict[str, tuple] = field(default_factory=dict)
    rail_sig: dict[str, int] = field(default_factory=dict)


class Interner:
    def __init__(self):
        self.ids: dict = {(): 0}
        self.items: list = [()]

    def __call__(self, item) -> int:
        found = self.ids.get(item)
        if found is None:
            found = self.ids[item] = len(self.items)
            self.items.append(item)
        return found


@dataclass(frozen=True)
class Job:
    a: tuple[str, str]
    b: tuple[str, str]
    space: int
    rule: str
    mode: str           # same, cross or overlap


def _jobs(dbu: float) -> list[Job]:
    def d(name: str) -> int:
        return round(RULES[name].value / dbu)
    jobs = []
    for layer, name in SAME:
        jobs += [Job((layer, "all"), (layer, "inner"), d(name), name, "same"),
                 Job((layer, "inner"), (layer, "line"), d(name), name, "same")]
    for first, second, name in CROSS:
        jobs += [Job((first, "all"), (second, "all"), d(name), name, "cross"),
                 Job((second, "all"), (first, "all"), d(name), name, "cross")]
    for first, second in OVERLAP:
        jobs += [Job((first, "all"), (second, "all"), 0, OVERLAP_RULE, "overlap"),
                 Job((second, "all"), (first, "all"), 0, OVERLAP_RULE, "overlap")]
    return jobs


def _orientations(cell: LibraryCell) -> tuple[str, ...]:
    symmetry = cell.lef.symmetry if cell.lef is not None else frozenset()
    out = ["N"]
    if "Y" in symmetry:
        out.append("FN")
    if "X" in symmetry:
        out.append("FS")
    if ("X" in symmetry and "Y" in symmetry) or "R90" in symmetry:
        out.append("S")
    return tuple(out)


def _outline(cell: LibraryCell, dbu: float) -> db.Box | None:
    """Where a placer puts the cell: its LEF SIZE and ORIGIN, else its GDS outline."""
    if cell.lef is not None:
        box = cell.lef.outline
        if not box.empty():
            f = LEF_DBU / dbu
            return db.Box(round(box.left * f), round(box.bottom * f), round(box.right * f), round(box.top * f))
    if cell.gds is not None and cell.boundary is not None:
        f = cell.gds.layout.dbu / dbu
        b = cell.boundary
        return db.Box(round(b.left * f), round(b.bottom * f), round(b.right * f), round(b.top * f))
    return None


def _decompose(region: db.Region) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """Boxes covering the region (trapezoids by their bounding boxes), each box's polygon, and the polygons' boxes."""
    boxes, owner, polygons = [], [], []
    for i, polygon in enumerate(region.each()):
        b = polygon.bbox()
        polygons.append((b.left, b.bottom, b.right, b.top))
        parts = [polygon] if polygon.is_box() else polygon.decompose_trapezoids()
        for part in parts:
            pb = part.bbox()
            boxes.append((pb.left, pb.bottom, pb.right, pb.top))
            owner.append(i)
    return (np.array(boxes, dtype=np.int64).reshape(-1, 4), np.array(owner, dtype=np.int64),
            np.array(polygons, dtype=np.int64).reshape(-1, 4))


def build_seats(library: Library, dbu: float, row_height: int) -> tuple[list[Seat], list[Finding]]:
    findings = []
    seats = []
    bands = dict(library.profile.rails)
    for name, cell in sorted(library.cells.items()):
        if cell.gds is None:
            continue
        outline = _outline(cell, dbu)
        if outline is None or outline.empty():
            findings.append(Finding(CHECK, name, "no-outline", "no LEF SIZE and no outline in the GDS; not placed"))
            continue
        if outline.height() % row_height or outline.width() <= 0:
            findings.append(Finding(CHECK, name, "not-rows",
                                    f"height {um(outline.height() * dbu)} um is not a whole number of"
                                    f" {um(row_height * dbu)} um rows; not placed"))
            continue
        layout = cell.gds.layout
        scale = layout.dbu / dbu
        move = db.Trans(-outline.left, -outline.bottom)
        regions = {}
        for layer in DRAWN:
            index = layout.find_layer(*LAYERS[layer])
            region = db.Region() if index is None else db.Region(cell.gds.cell.begin_shapes_rec(index))
            if abs(scale - 1) > 1e-12:
                region = region.transformed(db.ICplxTrans(scale))
            regions[layer] = region.transformed(move).merged()
        rows = outline.height() // row_height
        for layer, height in bands.items():
            half = round(height / dbu) // 2
            band = db.Region()
            for j in range(rows + 1):
                line = db.Region(db.Box(-10**7, j * row_height - half, 10**7, j * row_height + half))
                band += line
                # the shapes on this row line's rail and those joined to it
                regions[f"{layer}.line{j}"] = regions[layer].interacting(line)
            regions[f"{layer}.rail"] = regions[layer]
            regions[layer] = regions[layer] - band
        regions["difftap"] = regions["diff"] + regions["tap"]
        regions["difftap"].merge()
        regions["ndiff"] = regions["diff"] & regions["nsdm"]
        regions["ptap"] = regions["tap"] & regions["psdm"]
        regions["ndifftap"] = regions["difftap"] & regions["nsdm"]
        regions["pdifftap"] = regions["difftap"] & regions["psdm"]
        regions["pc"] = (regions["licon"] & regions["poly"]) - regions["difftap"]
        seats.append(Seat(len(seats), name, outline.width(), outline.height(), rows, _orientations(cell), regions))
    return seats, findings


def _side_frame(boxes: np.ndarray, side: str, width: int, height: int) -> tuple[np.ndarray, ...]:
    x0, y0, x1, y1 = boxes.T
    if side == "left":
        return y0, y1, x0, x1
    if side == "right":
        return y0, y1, width - x1, width - x0
    if side == "bottom":
        return x0, x1, y0, y1
    return x0, x1, height - y1, height - y0


def _on_line(polygons: np.ndarray, side: str, width: int, height: int) -> np.ndarray:
    x0, y0, x1, y1 = polygons.T
    return {"left": x0 <= 0, "right": x1 >= width, "bottom": y0 <= 0, "top": y1 >= height}[side]


def _profile(t0, t1, n0, g: int, cutoff: int) -> tuple[int, np.ndarray] | None:
    """Per step along the side, the least n of the shapes over it (inf where none comes within cutoff)."""
    keep = n0 < cutoff
    if not keep.any():
        return None
    k0 = np.floor_divide(t0[keep], g)
    k1 = -np.floor_divide(-t1[keep], g)
    n0 = n0[keep]
    start = int(k0.min())
    out = np.full(int(k1.max()) - start, np.inf)
    lengths = np.maximum(k1 - k0, 0)
    total = int(lengths.sum())
    if total:
        first = np.repeat(k0 - start - np.cumsum(lengths) + lengths, lengths)
        np.minimum.at(out, first + np.arange(total), np.repeat(n0.astype(float), lengths))
    return start, out


def _merge(intervals: list[tuple[int, int]]) -> tuple[tuple[int, int], ...]:
    out: list[list[int]] = []
    for a, b in sorted(intervals):
        if out and a <= out[-1][1]:
            out[-1][1] = max(out[-1][1], b)
        else:
            out.append([a, b])
    return tuple((a, b) for a, b in out)


def _codes(t0, t1, n0, n1, steps: int, g: int, reach: int, intern: Interner) -> np.ndarray:
    """Per step along the side, the id of the shapes' n intervals within reach of the line."""
    codes = np.zeros(steps, dtype=np.int32)
    keep = (n1 > -reach) & (n0 < reach) & (t1 > 0) & (t0 < steps * g)
    if not keep.any():
        return codes
    k0 = np.clip(np.floor_divide(t0[keep], g), 0, steps).tolist()
    k1 = np.clip(-np.floor_divide(-t1[keep], g), 0, steps).tolist()
    spans = list(zip(np.maximum(n0[keep], -reach).tolist(), np.minimum(n1[keep], reach).tolist()))
    starts = defaultdict(list)
    ends = defaultdict(list)
    for i, (a, b) in enumerate(zip(k0, k1)):
        if b > a:
            starts[a].append(i)
            ends[b].append(i)
    active: set[int] = set()
    cuts = sorted(set(starts) | set(ends))
    for a, b in zip(cuts, cuts[1:]):
        active.difference_update(ends.get(a, ()))
        active.update(starts.get(a, ()))
        if active:
            codes[a:b] = intern(_merge([spans[i] for i in active]))
    return codes


def _widen(start: int, values: np.ndarray, reach: int) -> tuple[int, np.ndarray]:
    """The least value within reach steps either way, at each step the shapes can reach."""
    if reach <= 0:
        return start, values
    padded = np.concatenate([np.full(2 * reach, np.inf), values, np.full(2 * reach, np.inf)])
    window = 2 * reach + 1
    best, span = padded, 1
    while span * 2 <= window:
        best = np.minimum(best[:-span], best[span:])
        span *= 2
    # best[i] is the least of padded[i:i + span]; two such spans cover a window
    count = len(padded) - window + 1
    return start - reach, np.minimum(best[:count], best[window - span:window - span + count])


class Abut:
    def __init__(self, library: Library, rows: int, progress=None):
        self.library = library
        self.rows = rows
        self.progress = progress or (lambda text: None)
        self.stats = Stats()
        self.dbu = min(layout.dbu for _, layout in library.gds_layouts) if library.gds_layouts else 0.001
        self.g = self._units(STEP_UM, "the 0.005 um step")
        profile = library.profile
        self.row_height = self._units(profile.row.height, "the row height")
        self.site = self._units(profile.row.width, "the site width")
        if self.site % self.g:
            raise LibraryError(f"site width {profile.row.width} um is not a whole number of 0.005 um steps")
        self.site_steps = self.site // self.g
        self.rail_height = {layer: self._units(h, f"the {layer} rail height") for layer, h in profile.rails}
        self.jobs = _jobs(self.dbu)
        self.findings: dict[tuple, list] = {}
        self.internal: dict[tuple, list] = {}
        self.cache_regions: dict = {}
        self._least: dict = {}
        self._widened: dict = {}
        self._span_tables: dict = {}
        self._span_masks: dict = {}
        self._rail_cores: dict = {}
        self._depths: dict = {}
        self._span_hits: dict = {}
        self._mirrors: dict = {}
        self._mirrored_lines: dict = {}

    def _units(self, value_um: float, what: str) -> int:
        count = value_um / self.dbu
        if abs(count - round(count)) > 1e-6:
            raise LibraryError(f"{what} of {value_um} um is not a whole number of database units of {self.dbu} um")
        return round(count)

    def rule(self, name: str) -> int:
        return round(RULES[name].value / self.dbu)

    # faces

    def build_faces(self, seats: list[Seat]) -> None:
        g = self.g
        profile_layers = sorted({j.a[0] for j in self.jobs} | {j.b[0] for j in self.jobs})
        same_layers = {layer for layer, _ in SAME}
        for seat in seats:
            for layer in profile_layers + [s[0] for s in SPAN] + [f"{r}.rail" for r in self.rail_height]:
                if layer not in seat.boxes:
                    seat.boxes[layer] = _decompose(seat.regions[layer])
        # how far any shape reaches past a side of its cell, on profile and on span layers
        self.pen = {}
        for layer in profile_layers + [s[0] for s in SPAN]:
            worst = 0
            for seat in seats:
                boxes = seat.boxes[layer][0]
                if len(boxes):
                    worst = max(worst, int(-boxes[:, 0].min()), int(-boxes[:, 1].min()),
                                int(boxes[:, 2].max() - seat.width), int(boxes[:, 3].max() - seat.height))
            self.pen[layer] = worst
        pen_all = max([self.pen[layer] for layer in profile_layers] + [0])
        self.pen_all = pen_all
        cutoff = defaultdict(int)
        for job in self.jobs:
            for layer in (job.a[0], job.b[0]):
                cutoff[layer] = max(cutoff[layer], job.space + pen_all + g)
        self.span_reach = {layer: max(self.rule(w), self.rule(s)) + self.pen[layer] for layer, w, s, _ in SPAN}
        self.line_reach = {layer: self.rule(name) + pen_all for layer, name in SAME}
        self.span_codes = {layer: Interner() for layer, *_ in SPAN}
        self.line_codes = {layer: Interner() for layer in same_layers}
        self.rail_codes = {layer: Interner() for layer in self.rail_height}
        self.sigs = Interner()
        self.faces: dict[tuple[int, str, bool], Face] = {}
        for seat in seats:
            for side in SIDES:
                forward = self._face(seat, side, profile_layers, same_layers, cutoff)
                for reverse in (False, True):
                    face = forward if not reverse else self._reversed(forward)
                    face.id = len(self.faces)
                    self._signatures(face)
                    self.faces[(seat.index, side, reverse)] = face

    def _face(self, seat: Seat, side: str, profile_layers, same_layers, cutoff) -> Face:
        g = self.g
        length = seat.height if side in ("left", "right") else seat.width
        steps = -(-length // g)
        face = Face(0, seat, side, False, length, steps)
        keys, parts = [], []
        for layer in profile_layers:
            boxes, owner, polygons = seat.boxes[layer]
            if not len(boxes):
                continue
            t0, t1, n0, n1 = _side_frame(boxes, side, seat.width, seat.height)
            near = n0 < cutoff[layer]
            if layer in same_layers:
                line = _on_line(polygons, side, seat.width, seat.height)[owner]
                if line.any():
                    face.line[layer] = _codes(t0[line], t1[line], n0[line], n1[line], steps, g,
                                              self.line_reach[layer], self.line_codes[layer])
                classes = (("inner", near & ~line), ("line", near & line))
            else:
                classes = (("all", near),)
            for cls, mask in classes:
                if mask.any():
                    parts.append((len(keys), t0[mask], t1[mask], n0[mask]))
                    keys.append((layer, cls))
        if keys:
            index = np.concatenate([np.full(len(t0), i) for i, t0, _, _ in parts])
            k0 = np.floor_divide(np.concatenate([p[1] for p in parts]), g)
            k1 = -np.floor_divide(-np.concatenate([p[2] for p in parts]), g)
            n0 = np.concatenate([p[3] for p in parts]).astype(float)
            start = int(k0.min())
            grid = np.full((len(keys), int(k1.max()) - start), np.inf)
            lengths = np.maximum(k1 - k0, 0)
            total = int(lengths.sum())
            first = np.repeat(k0 - start - np.cumsum(lengths) + lengths, lengths)
            np.minimum.at(grid, (np.repeat(index, lengths), first + np.arange(total)), np.repeat(n0, lengths))
            for i, key in enumerate(keys):
                finite = np.nonzero(np.isfinite(grid[i]))[0]
                if len(finite):
                    face.profiles[key] = (start + int(finite[0]), grid[i, finite[0]:finite[-1] + 1])
            for layer in same_layers:
                inner, line = face.profiles.get((layer, "inner")), face.profiles.get((layer, "line"))
                if inner is None or line is None:
                    if inner is not None or line is not None:
                        face.profiles[(layer, "all")] = inner if inner is not None else line
                    continue
                lo = min(inner[0], line[0])
                hi = max(inner[0] + len(inner[1]), line[0] + len(line[1]))
                both = np.full(hi - lo, np.inf)
                for begin, values in (inner, line):
                    np.minimum(both[begin - lo:begin - lo + len(values)], values,
                               out=both[begin - lo:begin - lo + len(values)])
                face.profiles[(layer, "all")] = (lo, both)
        for layer, *_ in SPAN:
            boxes = seat.boxes[layer][0]
            t0, t1, n0, n1 = _side_frame(boxes, side, seat.width, seat.height)
            face.span[layer] = _codes(t0, t1, n0, n1, steps, g, self.span_reach[layer], self.span_codes[layer])
        for layer, height in self.rail_height.items():
            boxes = seat.boxes[f"{layer}.rail"][0]
            t0, t1, n0, n1 = _side_frame(boxes, side, seat.width, seat.height)
            if side in ("top", "bottom"):
                reach = height // 2 + self.rule(RAIL_SPACING[layer])
                face.rail[layer] = ("codes", _codes(t0, t1, n0, n1, steps, g, reach, self.rail_codes[layer]))
            else:
                zone = height // 2 + self.rule(RAIL_SPACING[layer])
                touching = (n0 <= 0) & (n1 > 0)
                spans = []
                for a, b in zip(t0[touching].tolist(), t1[touching].tolist()):
                    for j in range(seat.rows + 1):
                        lo, hi = max(a, j * self.row_height - zone, 0), min(b, j * self.row_height + zone, length)
                        if hi > lo:
                            spans.append((lo, hi))
                face.rail[layer] = ("spans", _merge(spans))
        return face

    def _reversed(self, face: Face) -> Face:
        out = Face(0, face.seat, face.side, True, face.length, face.steps)
        for key, (start, values) in face.profiles.items():
            out.profiles[key] = (face.steps - (start + len(values)), values[::-1].copy())
        out.span = {k: v[::-1].copy() for k, v in face.span.items()}
        out.line = {k: v[::-1].copy() for k, v in face.line.items()}
        for layer, (kind, data) in face.rail.items():
            if kind == "codes":
                out.rail[layer] = (kind, data[::-1].copy())
            else:
                out.rail[layer] = (kind, tuple(sorted((face.length - b, face.length - a) for a, b in data)))
        return out

    def _signatures(self, face: Face) -> None:
        for layer, codes in face.span.items():
            face.span_sig[layer] = self.sigs(("span", layer, codes.tobytes()))
            uniform = not len(codes) or bool((codes == codes[0]).all())
            face.span_key[layer] = ("code", int(codes[0]) if len(codes) else 0) if uniform else ("sig", face.span_sig[layer])
        for layer, codes in face.line.items():
            face.line_sig[layer] = self.sigs(("line", layer, codes.tobytes()))
        for layer, (kind, data) in face.rail.items():
            key = data.tobytes() if kind == "codes" else data
            face.rail_sig[layer] = self.sigs(("rail", layer, kind, key))

    # placements

    def families(self, seats: list[Seat]) -> list[tuple]:
        """Groups of placements that are every A of one list with every B of another.

        Each is (kind, rail, A slots, B slots, A's base row, B's base row); a slot is a
        seat and an orientation. Side by side, a pair of single-row cells is met in the
        N row only, since the FS row is its mirror image."""
        slots = defaultdict(list)
        for seat in seats:
            for o in seat.orientations:
                flipped = o in ("FS", "S")
                parity = seat.rows % 2 if flipped else 0
                top = "VGND" if flipped or seat.rows % 2 == 0 else "VPWR"
                bottom = ("VPWR" if seat.rows % 2 else "VGND") if flipped else "VGND"
                slots[(parity, seat.rows)].append((seat, o, top, bottom))
        out = []
        keys = sorted(slots)
        for pa, ha in keys:
            for pb, hb in keys:
                for rb in range(pa - hb + 1, pa + ha):
                    if rb % 2 != pb % 2 or (ha == hb == 1 and pa == rb == 1):
                        continue
                    out.append(("side", None, slots[(pa, ha)], slots[(pb, hb)], pa, rb))
        rails = ["VPWR"] if self.rows >= 2 else []
        rails += ["VGND"] if self.rows >= 3 else []
        for rail in rails:
            for pa, ha in keys:
                lower = [s for s in slots[(pa, ha)] if s[2] == rail]
                rb = pa + ha
                for pb, hb in keys:
                    if pb % 2 != rb % 2:
                        continue
                    upper = [s for s in slots[(pb, hb)] if s[3] == rail]
                    if lower and upper:
                        out.append(("vertical", rail, lower, upper, pa, rb))
        return out

    def face_of(self, seat: Seat, o: str, physical: str) -> Face:
        side, reverse = FACE[(physical, o)]
        return self.faces[(seat.index, side, reverse)]

    def k_range(self, width_a: int, width_b: int) -> tuple[int, int]:
        return -((width_b + self.site - 1) // self.site) + 1, (width_a + self.site - 1) // self.site - 1

    # the edge-profile filter

    def candidates(self, family) -> dict[tuple, list]:
        kind, rail, lower, upper, ra, rb = family
        g = self.g
        if kind == "side":
            faces_a = [self.face_of(s, o, "right") for s, o, *_ in lower]
            faces_b = [self.face_of(s, o, "left") for s, o, *_ in upper]
            shift = (rb - ra) * self.row_height // g
        else:
            faces_a = [self.face_of(s, o, "top") for s, o, *_ in lower]
            faces_b = [self.face_of(s, o, "bottom") for s, o, *_ in upper]
            shift = None
        a_index = {f.id: i for i, f in enumerate(faces_a)}
        b_index = {f.id: i for i, f in enumerate(faces_b)}
        found: dict[tuple, list] = defaultdict(list)
        for job in self.jobs:
            reach = -(-job.space // g) if job.space else 0
            a_all = [(f, f.profiles[job.a]) for f in faces_a if job.a in f.profiles]
            b_all = [(f, f.profiles[job.b]) for f in faces_b if job.b in f.profiles]
            if not a_all or not b_all:
                continue
            min_a = min(self.least(f, job.a) for f, _ in a_all)
            min_b = min(self.least(f, job.b) for f, _ in b_all)
            if min_a + min_b >= job.space:
                continue
            a_parts = [(f, *self.widened(f, job.a, reach)) for f, _ in a_all if self.least(f, job.a) < job.space - min_b]
            b_parts = [(f, *got) for f, got in b_all if self.least(f, job.b) < job.space - min_a]
            a_face, a_t, a_d = self._entries(a_parts, job.space - min_b, a_index)
            b_face, b_t, b_d = self._entries(b_parts, job.space - min_a, b_index)
            if not len(a_d) or not len(b_d):
                continue
            if shift is not None:
                b_t = b_t + shift
                a_key, b_key = a_t, b_t
            else:
                a_key, b_key = np.mod(a_t, self.site_steps), np.mod(b_t, self.site_steps)
            offset = int(min(a_d.min(), b_d.min())) - 1
            span = int(max(a_d.max(), b_d.max())) - offset + job.space + 2
            order = np.lexsort((b_d, b_key))
            b_face, b_t, b_d, b_key = b_face[order], b_t[order], b_d[order], b_key[order]
            combined = b_key.astype(np.int64) * span + (b_d.astype(np.int64) - offset)
            lo = np.searchsorted(combined, a_key.astype(np.int64) * span, "left")
            hi = np.searchsorted(combined, a_key.astype(np.int64) * span + (job.space - a_d.astype(np.int64) - offset),
                                 "left")
            count = hi - lo
            if not count.sum():
                continue
            ia = np.repeat(np.arange(len(a_d)), count)
            ib = np.concatenate([np.arange(a, b) for a, b in zip(lo[count > 0], hi[count > 0])])
            fa, fb, ta, tb = a_face[ia], b_face[ib], a_t[ia], b_t[ib]
            if shift is None:
                k = (ta - tb) // self.site_steps
                widths_a = np.array([f.length for f in faces_a])[fa]
                widths_b = np.array([f.length for f in faces_b])[fb]
                kmin = -((widths_b + self.site - 1) // self.site) + 1
                kmax = (widths_a + self.site - 1) // self.site - 1
                keep = (k >= kmin) & (k <= kmax)
                fa, fb, ta, k = fa[keep], fb[keep], ta[keep], k[keep]
            else:
                k = np.zeros(len(fa), dtype=np.int64)
            if not len(fa):
                continue
            keys = np.stack([fa, fb, k], axis=1)
            unique, inverse = np.unique(keys, axis=0, return_inverse=True)
            inverse = inverse.reshape(-1)
            t_lo = np.full(len(unique), np.iinfo(np.int64).max)
            t_hi = np.full(len(unique), np.iinfo(np.int64).min)
            np.minimum.at(t_lo, inverse, ta)
            np.maximum.at(t_hi, inverse, ta)
            for (i, j, kk), lo_t, hi_t in zip(unique.tolist(), t_lo.tolist(), t_hi.tolist()):
                found[(faces_a[i].id, faces_b[j].id, kk)].append((job, lo_t, hi_t))
        return found

    def least(self, face: Face, key) -> float:
        found = self._least.get((face.id, key))
        if found is None:
            found = self._least[(face.id, key)] = float(face.profiles[key][1].min())
        return found

    def widened(self, face: Face, key, reach: int) -> tuple[int, np.ndarray]:
        found = self._widened.get((face.id, key, reach))
        if found is None:
            found = self._widened[(face.id, key, reach)] = _widen(*face.profiles[key], reach)
        return found

    def _entries(self, parts, limit, index):
        faces, ts, ds = [], [], []
        for face, start, values in parts:
            where = np.nonzero(values < limit)[0]
            if len(where):
                faces.append(np.full(len(where), index[face.id]))
                ts.append(where + start)
                ds.append(values[where])
        if not faces:
            return np.zeros(0, np.int64), np.zeros(0, np.int64), np.zeros(0)
        return np.concatenate(faces), np.concatenate(ts), np.concatenate(ds)

    # geometry in the seam frame: t along the seam, v across it, the lower or left cell at v < 0

    def seam_trans(self, face: Face, role: str, shift: int = 0) -> db.Trans:
        seat = face.seat
        to_side = {"left": db.Trans(1, True, 0, 0), "right": db.Trans(3, False, 0, seat.width),
                   "bottom": db.Trans(0, False, 0, 0), "top": db.Trans(0, True, 0, seat.height)}[face.side]
        if face.reverse:
            to_side = db.Trans(2, True, face.length, 0) * to_side
        if role == "A":
            return db.Trans(0, True, 0, 0) * to_side
        return db.Trans(shift, 0) * to_side

    def seam_region(self, face: Face, layer: str, role: str, shift: int = 0) -> db.Region:
        key = (face.id, layer, role)
        region = self.cache_regions.get(key)
        if region is None:
            region = self.cache_regions[key] = face.seat.regions[layer].transformed(self.seam_trans(face, role))
        return region.moved(shift, 0) if shift else region

    def cell_point(self, face: Face, role: str, shift: int, t: int, v: int) -> tuple[float, float]:
        """A seam-frame point in the cell's own frame, its outline's lower left at 0,0."""
        seat = face.seat
        n = -v if role == "A" else v
        t = t if role == "A" else t - shift
        if face.reverse:
            t = face.length - t
        x, y = {"left": (n, t), "right": (seat.width - n, t), "bottom": (t, n), "top": (t, seat.height - n)}[face.side]
        return x * self.dbu, y * self.dbu

    @staticmethod
    def _on_border(edge: db.Edge, window: db.Box) -> bool:
        p1, p2 = edge.p1, edge.p2
        return ((p1.x == p2.x and p1.x in (window.left, window.right))
                or (p1.y == p2.y and p1.y in (window.bottom, window.top)))

    def judge(self, fa: Face, fb: Face, shift: int, items: list) -> list[tuple]:
        """KLayout's judgement of the candidate windows of one placement."""
        g = self.g
        out = []
        for job, lo, hi in items:
            self.stats.windows += 1
            s = job.space
            margin = 2 * s + self.pen_all + 2 * g
            window = db.Box(lo * g - 2 * s - g, -margin, (hi + 1) * g + 2 * s + g, margin)
            clip = db.Region(window)
            a = self.seam_region(fa, job.a[0], "A") & clip
            b = self.seam_region(fb, job.b[0], "B", shift) & clip
            if a.is_empty() or b.is_empty():
                continue
            if job.mode == "same":
                a, b = a.not_in(b), b.not_in(a)
            if job.mode == "overlap":
                for polygon in (a & b).each():
                    box = polygon.bbox()
                    out.append(("overlap", job, 0, (box.center().x, box.center().y)))
                continue
            rails = self.rail_lines(fa, fb, shift, job.a[0]) if job.mode == "same" else []
            for polygon in a.interacting(b).each():
                piece = db.Region(polygon)
                others = b.interacting(piece)
                if any(not piece.interacting(line_a).is_empty() and others.not_interacting(line_b).is_empty()
                       for line_a, line_b in rails):
                    continue
                touch = (others & db.Region(polygon.bbox().enlarged(1, 1))).bbox()
                box = touch if not touch.empty() else polygon.bbox()
                out.append(("touch", job, 0, (box.center().x, box.center().y)))
            for pair in a.separation_check(b, s).each():
                # shapes that touch are met above, each pair of them once
                if not pair.distance() or self._on_border(pair.first, window) or self._on_border(pair.second, window):
                    continue
                centre = pair.bbox().center()
                out.append(("spacing", job, pair.distance(), (centre.x, centre.y)))
        return out

    def rail_lines(self, fa: Face, fb: Face, shift: int, layer: str) -> list[tuple[db.Region, db.Region]]:
        """For a rail layer, each rail line the two cells share: the shapes of each cell joined to it.

        Two cells' shapes that touch are one shape where both are joined to the same rail line,
        as rails and the straps off them are; elsewhere the touch is a short."""
        if layer not in self.rail_height:
            return []
        half = self.rail_height[layer] // 2
        out = []
        for j in range(fa.seat.rows + 1):
            band_a = db.Region(db.Box(-10**7, j * self.row_height - half, 10**7, j * self.row_height + half))
            band_a = band_a.transformed(self.seam_trans(fa, "A"))
            for k in range(fb.seat.rows + 1):
                band_b = db.Region(db.Box(-10**7, k * self.row_height - half, 10**7, k * self.row_height + half))
                band_b = band_b.transformed(self.seam_trans(fb, "B", shift))
                if not (band_a & band_b).is_empty():
                    out.append((self.seam_region(fa, f"{layer}.line{j}", "A"),
                                self.seam_region(fb, f"{layer}.line{k}", "B", shift)))
        return out

    def judge_span(self, layer: str, fa: Face, fb: Face, shift: int, lo: int, hi: int) -> list[tuple]:
        """KLayout's judgement of the merged layer where both cells' spans change near each other."""
        _, wname, sname, _ = next(s for s in SPAN if s[0] == layer)
        reach = self.span_reach[layer]
        window = db.Box(lo, -reach, hi, reach)
        clip = db.Region(window)
        self.stats.windows += 1
        a = self.seam_region(fa, layer, "A") & clip
        b = self.seam_region(fb, layer, "B", shift) & clip
        union = (a + b).merged()
        a_edges, b_edges = a.edges(), b.edges()
        out = []
        for name, pairs in ((wname, union.width_check(self.rule(wname))), (sname, union.space_check(self.rule(sname)))):
            for pair in pairs.each():
                if self._on_border(pair.first, window) or self._on_border(pair.second, window):
                    continue
                origin = []
                for edge in (pair.first, pair.second):
                    single = db.Edges([edge])
                    origin.append({"A"} if not (single & a_edges).is_empty() else set())
                    origin[-1] |= {"B"} if not (single & b_edges).is_empty() else set()
                centre = pair.bbox().center()
                tag = _origin(origin[0], origin[1])
                out.append((tag, name, pair.distance(), (centre.x, centre.y)))
        return out

    # spans of wells and implants

    def span_table(self, layer: str, code_a: int, code_b: int) -> list[tuple]:
        """Gaps and widths of the merged layer across the seam at one step along it: (origin, rule, value, v)."""
        key = (layer, code_a, code_b)
        found = self._span_tables.get(key)
        if found is not None:
            return found
        _, wname, sname, _ = next(s for s in SPAN if s[0] == layer)
        width, space, reach = self.rule(wname), self.rule(sname), self.span_reach[layer]
        codes = self.span_codes[layer].items
        pieces = [(-n1, -n0, "A") for n0, n1 in codes[code_a]] + [(n0, n1, "B") for n0, n1 in codes[code_b]]
        pieces.sort()
        merged: list[list] = []
        for a, b, who in pieces:
            if merged and a <= merged[-1][1]:
                last = merged[-1]
                if b > last[1]:
                    last[1], last[3] = b, {who}
                elif b == last[1]:
                    last[3].add(who)
                if a == last[0]:
                    last[2].add(who)
            else:
                merged.append([a, b, {who}, {who}])
        out = []
        for a, b, start, end in merged:
            if a > -reach and b < reach and b - a < width:
                out.append((_origin(start, end), wname, b - a, (a + b) // 2))
        for (a0, a1, _, a_end), (b0, b1, b_start, _) in zip(merged, merged[1:]):
            if b0 - a1 < space:
                out.append((_origin(a_end, b_start), sname, b0 - a1, (a1 + b0) // 2))
        self._span_tables[key] = out
        return out

    def span_internal(self, face: Face) -> None:
        """Gaps and widths of a face's own wells and implants near its side, each step alone."""
        for layer, _, sname, _ in SPAN:
            codes = face.span[layer]
            starts = np.nonzero(np.concatenate([[True], codes[1:] != codes[:-1]]))[0]
            for at in starts.tolist():
                for tag, rule, value, v in self.span_table(layer, int(codes[at]), 0):
                    if tag == "A":
                        self.add_internal(face, "A", 0, layer, rule, value, (at * self.g, v),
                                          "gap" if rule == sname else "width")

    def rail_internal(self, face: Face) -> None:
        """A rail that does not run the whole top or bottom side: the cell's own fault."""
        if face.side not in ("top", "bottom"):
            return
        for layer in self.rail_height:
            core, gaps = self.rail_core(face, layer)
            if gaps.any():
                key = (face.seat.index, layer, "rail", face.side)
                first = int(np.nonzero(gaps)[0][0]) * self.g
                at = self.cell_point(face, "A", 0, first, 0)
                self.internal.setdefault(key, [int(gaps.sum()) * self.g, at, face.seat.name])

    def event_depth(self, layer: str, before: int, after: int) -> int:
        """How near the line the shapes that change between two steps come."""
        key = (layer, before, after)
        found = self._depths.get(key)
        if found is None:
            items = self.span_codes[layer].items
            points = sorted({p for a, b in items[before] + items[after] for p in (a, b)})
            found = self.span_reach[layer]
            for a, b in zip(points, points[1:]):
                middle = (a + b) / 2
                inside = [any(lo <= middle <= hi for lo, hi in items[code]) for code in (before, after)]
                if inside[0] != inside[1]:
                    found = min(found, a)
                    break
            self._depths[key] = found
        return found

    def span_pairs(self, layer: str, fa: Face, fb: Face, shifts: list[int]) -> dict[int, list]:
        """Findings of one layer's merged spans for two faces at each shift (in steps)."""
        ca, cb = fa.span[layer], fb.span[layer]
        uniform_a, uniform_b = bool((ca == ca[0]).all()), bool((cb == cb[0]).all())
        g = self.g
        out = {}
        if uniform_a and uniform_b:
            found = [item for item in self.span_table(layer, int(ca[0]), int(cb[0])) if item[0] == "new"]
            if not found:
                return out
            for shift in shifts:
                lo = max(0, shift)
                out[shift] = [(tag, rule, value, (lo * g, v)) for tag, rule, value, v in found]
            return out
        if uniform_a or uniform_b:
            return self._span_one_sided(layer, fa, fb, shifts, uniform_a)
        _, wname, sname, _ = next(s for s in SPAN if s[0] == layer)
        limit = max(self.rule(wname), self.rule(sname))
        near = -(-limit // g)
        events_a = np.nonzero(ca[1:] != ca[:-1])[0] + 1
        events_b = np.nonzero(cb[1:] != cb[:-1])[0] + 1
        depths_a = np.array([self.event_depth(layer, int(ca[e - 1]), int(ca[e])) for e in events_a.tolist()])
        depths_b = np.array([self.event_depth(layer, int(cb[e - 1]), int(cb[e])) for e in events_b.tolist()])
        shift_array = np.array(shifts)
        lo_all = np.maximum(0, shift_array)
        hi_all = np.minimum(fa.steps, shift_array + fb.steps)
        # the 1D judgement, step by step, only where some pair of the two sides' codes has a finding
        codes_a, codes_b = np.unique(ca).tolist(), np.unique(cb).tolist()
        columns = any(item[0] == "new" for a in codes_a for b in codes_b for item in self.span_table(layer, a, b))
        found_at: dict[int, list] = defaultdict(list)
        if columns:
            for shift, lo, hi in zip(shifts, lo_all.tolist(), hi_all.tolist()):
                if hi <= lo:
                    continue
                seg_a, seg_b = ca[lo:hi], cb[lo - shift:hi - shift]
                combined, first = np.unique(seg_a.astype(np.int64) << 32 | seg_b.astype(np.int64), return_index=True)
                for code, at in zip(combined.tolist(), first.tolist()):
                    for tag, rule, value, v in self.span_table(layer, code >> 32, code & 0xFFFFFFFF):
                        if tag == "new":
                            found_at[shift].append((tag, rule, value, ((lo + at) * g, v)))
        # 2D, where both sides change near each other and near the seam
        if len(events_a) and len(events_b):
            deep = (depths_a[:, None] + depths_b[None, :]) < limit
            for i, j in zip(*np.nonzero(deep)):
                ea, eb = int(events_a[i]), int(events_b[j])
                near_shift = np.abs(ea - (eb + shift_array)) < near
                inside = (ea > lo_all) & (ea < hi_all) & (eb + shift_array > lo_all) & (eb + shift_array < hi_all)
                for n in np.nonzero(near_shift & inside)[0].tolist():
                    shift, lo, hi = shifts[n], int(lo_all[n]), int(hi_all[n])
                    a, b = sorted((ea, eb + shift))
                    w_lo, w_hi = max(lo, a - 2 * near), min(hi, b + 2 * near)
                    found_at[shift] += self.judge_span(layer, fa, fb, shift * g, w_lo * g, w_hi * g)
        return {shift: items for shift, items in found_at.items() if items}

    # rails

    def rail_core(self, face: Face, layer: str) -> tuple[tuple[int, int] | None, np.ndarray]:
        """The rail's extent across the seam common to every step, and the steps where no rail crosses it."""
        found = self._rail_cores.get((face.id, layer))
        if found is None:
            found = self._rail_cores[(face.id, layer)] = self._rail_core(face, layer)
        return found

    def _rail_core(self, face: Face, layer: str) -> tuple[tuple[int, int] | None, np.ndarray]:
        codes = face.rail[layer][1]
        items = self.rail_codes[layer].items
        lows = np.full(len(codes), np.nan)
        highs = np.full(len(codes), np.nan)
        for code in np.unique(codes).tolist():
            crossing = [(a, b) for a, b in items[code] if a <= 0 <= b]
            if crossing:
                lows[codes == code], highs[codes == code] = crossing[0]
        gaps = np.isnan(lows)
        if gaps.all():
            return None, gaps
        return (int(np.nanmax(lows)), int(np.nanmin(highs))), gaps


    # placements judged, family by family

    def family_faces(self, family) -> tuple[dict, dict]:
        kind, _, lower, upper, _, _ = family
        physical = ("right", "left") if kind == "side" else ("top", "bottom")
        faces_a = {}
        for seat, o, *_ in lower:
            face = self.face_of(seat, o, physical[0])
            faces_a[face.id] = (face, o)
        faces_b = {}
        for seat, o, *_ in upper:
            face = self.face_of(seat, o, physical[1])
            faces_b[face.id] = (face, o)
        return faces_a, faces_b

    def shifts(self, family, fa: Face, fb: Face) -> list[int]:
        """B's offset along the seam from A, in steps, at each placement of the two."""
        kind, _, _, _, ra, rb = family
        if kind == "side":
            return [(rb - ra) * self.row_height // self.g]
        kmin, kmax = self.k_range(fa.length, fb.length)
        return [k * self.site_steps for k in range(kmin, kmax + 1)]

    def judge_family(self, number: int, family) -> None:
        kind, rail, lower, upper, ra, rb = family
        faces_a, faces_b = self.family_faces(family)
        if kind == "side":
            self.stats.side_seams += len(faces_a) * len(faces_b)
        else:
            counts_a = [-(-f.length // self.site) for f, _ in faces_a.values()]
            counts_b = [-(-f.length // self.site) for f, _ in faces_b.values()]
            self.stats.offsets += (len(counts_b) * sum(counts_a) + len(counts_a) * sum(counts_b)
                                   - len(counts_a) * len(counts_b))
        context = (number, family, faces_a, faces_b)
        for (ia, ib, k), items in sorted(self.candidates(family).items(), key=lambda item: item[0]):
            self.stats.candidates += 1
            fa, fb = faces_a[ia][0], faces_b[ib][0]
            shift = k * self.site if kind == "vertical" else (rb - ra) * self.row_height
            for tag, job, value, point in self.judge(fa, fb, shift, items):
                self.add_job(context, fa, fb, shift // self.g, tag, job, value, point)
        self.judge_spans(context)
        self.judge_rails(context)
        self.judge_lines(context)

    @staticmethod
    def _groups(faces: dict, signature) -> dict[int, list[Face]]:
        out = defaultdict(list)
        for face, _ in faces.values():
            sig = signature(face)
            if sig is not None:
                out[sig].append(face)
        return out

    def judge_spans(self, context) -> None:
        number, family, faces_a, faces_b = context
        for layer, wname, sname, kind in SPAN:
            def key(face):
                return face.span_key[layer]
            groups_a, groups_b = self._groups(faces_a, key), self._groups(faces_b, key)
            for key_a, group_a in groups_a.items():
                for key_b, group_b in groups_b.items():
                    if key_a[0] == key_b[0] == "code":
                        if not any(item[0] == "new" for item in self.span_table(layer, key_a[1], key_b[1])):
                            continue
                        members = [(fa, fb) for fa in group_a for fb in group_b]
                    elif key_a[0] == "code" or key_b[0] == "code":
                        if not self.span_mask(layer, key_a, key_b, group_a[0], group_b[0]):
                            continue
                        members = [(fa, fb) for fa in group_a for fb in group_b]
                    else:
                        members = [(group_a[0], group_b[0])]
                    for fa0, fb0 in members:
                        found = self.span_pairs(layer, fa0, fb0, self.shifts(family, fa0, fb0))
                        for shift, items in found.items():
                            for tag, rule, value, point in items:
                                copies_a = group_a if key_a[0] == "sig" and len(members) == 1 else [fa0]
                                copies_b = group_b if key_b[0] == "sig" and len(members) == 1 else [fb0]
                                if tag in ("A", "B"):
                                    for face in (copies_a if tag == "A" else copies_b):
                                        self.add_internal(face, tag, shift * self.g, layer, rule, value, point,
                                                          "gap" if rule == sname else "width")
                                    continue
                                for fa in copies_a:
                                    for fb in copies_b:
                                        self.add(context, fa, fb, shift, kind, rule, ("span", layer, rule == sname),
                                                 value, point)

    def _span_one_sided(self, layer: str, fa: Face, fb: Face, shifts: list[int], uniform_a: bool) -> dict[int, list]:
        """A side that changes along its length against one that does not: the 1D judgement is exact there."""
        g = self.g
        changing = fb if uniform_a else fa
        codes = changing.span[layer]
        fixed = int((fa if uniform_a else fb).span[layer][0])
        key = (layer, changing.span_sig[layer], fixed, uniform_a)
        hits = self._span_hits.get(key)
        if hits is None:
            hits = []
            for code in np.unique(codes).tolist():
                table = self.span_table(layer, fixed, code) if uniform_a else self.span_table(layer, code, fixed)
                items = [item for item in table if item[0] == "new"]
                if items:
                    hits.append((np.nonzero(codes == code)[0], items))
            self._span_hits[key] = hits
        out: dict[int, list] = {}
        if not hits:
            return out
        shift = np.array(shifts)
        lo, hi = np.maximum(0, shift), np.minimum(fa.steps, shift + fb.steps)
        if uniform_a:
            lo, hi = lo - shift, hi - shift
        for columns, items in hits:
            at = np.minimum(np.searchsorted(columns, lo), len(columns) - 1)
            first = columns[at]
            for i in np.nonzero((first >= lo) & (first < hi))[0].tolist():
                t = int(first[i]) + (shifts[i] if uniform_a else 0)
                out.setdefault(shifts[i], []).extend((tag, rule, value, (t * g, v)) for tag, rule, value, v in items)
        return out

    def span_mask(self, layer: str, key_a, key_b, fa: Face, fb: Face) -> bool:
        """Whether a side that changes along its length meets a side that does not with any finding at all."""
        key = (layer, key_a, key_b)
        found = self._span_masks.get(key)
        if found is None:
            if key_a[0] == "code":
                codes, fixed, first = fb.span[layer], key_a[1], False
            else:
                codes, fixed, first = fa.span[layer], key_b[1], True
            found = any(item[0] == "new"
                        for code in np.unique(codes).tolist()
                        for item in (self.span_table(layer, code, fixed) if first else self.span_table(layer, fixed, code)))
            self._span_masks[key] = found
        return found

    def judge_rails(self, context) -> None:
        number, family, faces_a, faces_b = context
        for layer in self.rail_height:
            if family[0] == "side":
                key = (lambda f: f.rail_sig[layer])
            else:
                def key(face):
                    core, gaps = self.rail_core(face, layer)
                    return (core, face.rail_sig[layer] if gaps.any() else None)
            groups_a, groups_b = self._groups(faces_a, key), self._groups(faces_b, key)
            for key_a, group_a in groups_a.items():
                for key_b, group_b in groups_b.items():
                    if family[0] == "side":
                        members = [(group_a[0], group_b[0], True)]
                    elif key_a[1] is None or key_b[1] is None:
                        core_a = None if key_a[0] is None else (-key_a[0][1], -key_a[0][0])
                        if core_a == key_b[0]:
                            continue
                        members = [(fa, fb, False) for fa in group_a for fb in group_b]
                    else:
                        members = [(fa, fb, False) for fa in group_a for fb in group_b]
                    for fa0, fb0, shared in members:
                        base = family[4] * self.row_height
                        if family[0] == "vertical":
                            base += fa0.seat.rows * self.row_height
                        for shift in self.shifts(family, fa0, fb0):
                            found = self.rail_break(layer, fa0, fb0, shift, base)
                            if found is None:
                                continue
                            text, point = found
                            for fa in (group_a if shared else [fa0]):
                                for fb in (group_b if shared else [fb0]):
                                    self.add(context, fa, fb, shift, "rail-break", layer, ("rail", layer, text), 0,
                                             point)

    def rail_break(self, layer: str, fa: Face, fb: Face, shift: int, base: int) -> tuple[str, tuple[int, int]] | None:
        """How the two cells' rails fail to meet, if they do; base places the spans in y."""
        g = self.g
        lo, hi = max(0, shift), min(fa.steps, shift + fb.steps)
        if fa.rail[layer][0] == "spans":
            def clip(spans, move):
                return tuple((max(a + move, lo * g), min(b + move, hi * g)) for a, b in spans
                             if min(b + move, hi * g) > max(a + move, lo * g))
            mine, theirs = clip(fa.rail[layer][1], 0), clip(fb.rail[layer][1], shift * g)
            if mine == theirs:
                return None
            where = next((a for a, b in zip(mine, theirs) if a != b), (mine or theirs)[0])
            return (f"spans y {_spans(mine, self.dbu, base)} on the left and {_spans(theirs, self.dbu, base)} on the right",
                    (where[0], 0))
        core_a, gaps_a = self.rail_core(fa, layer)
        core_b, gaps_b = self.rail_core(fb, layer)
        mine = None if core_a is None else (-core_a[1], -core_a[0])
        if mine != core_b:
            return (f"spans y {_spans([mine] if mine else [], self.dbu, base)} below and"
                    f" {_spans([core_b] if core_b else [], self.dbu, base)} above", (lo * g, 0))
        return None

    def mirrored(self, layer: str, codes: np.ndarray) -> np.ndarray:
        """The codes of the shapes as the other cell sees them: n taken the other way across the line."""
        intern = self.line_codes[layer]
        table = self._mirrors.setdefault(layer, {})
        out = np.empty_like(codes)
        for code in np.unique(codes).tolist():
            if code not in table:
                table[code] = intern(tuple(sorted((-b, -a) for a, b in intern.items[code])))
            out[codes == code] = table[code]
        return out

    def judge_lines(self, context) -> None:
        """Shapes that cross the seam line: where those of the two cells are not one and the same, KLayout."""
        number, family, faces_a, faces_b = context
        same = {job.a[0]: job for job in self.jobs if job.mode == "same"}
        vertical = family[0] == "vertical"
        for layer, _ in SAME:
            def codes_of(face, role):
                codes = face.line.get(layer)
                if codes is None or not codes.any():
                    return None
                if role == "A":
                    key = (face.id, layer)
                    if key not in self._mirrored_lines:
                        self._mirrored_lines[key] = self.mirrored(layer, codes)
                    return self._mirrored_lines[key]
                return codes

            def key(role):
                def of(face):
                    codes = codes_of(face, role)
                    if codes is None:
                        return None
                    pattern = _periodic(codes, self.site_steps) if vertical else None
                    return ("pattern", pattern.tobytes()) if pattern is not None else ("sig", face.id)
                return of
            groups_a, groups_b = self._groups(faces_a, key("A")), self._groups(faces_b, key("B"))
            for key_a, group_a in groups_a.items():
                for key_b, group_b in groups_b.items():
                    if key_a == key_b and key_a[0] == "pattern":
                        continue
                    for fa in group_a:
                        for fb in group_b:
                            ca, cb = codes_of(fa, "A"), codes_of(fb, "B")
                            for shift in self.shifts(family, fa, fb):
                                lo, hi = max(0, shift), min(fa.steps, shift + fb.steps)
                                if hi <= lo:
                                    continue
                                differ = np.nonzero(ca[lo:hi] != cb[lo - shift:hi - shift])[0]
                                if not len(differ):
                                    continue
                                self.stats.candidates += 1
                                items = [(same[layer], lo + int(differ[0]), lo + int(differ[-1]))]
                                for tag, job, value, point in self.judge(fa, fb, shift * self.g, items):
                                    self.add_job(context, fa, fb, shift, tag, job, value, point)

    # findings

    def add_job(self, context, fa: Face, fb: Face, shift: int, tag: str, job: Job, value: int, point) -> None:
        kind = "implant-break" if tag == "overlap" else "spacing"
        self.add(context, fa, fb, shift, kind, job.rule, ("job", job.a[0], job.b[0], tag, job.space), value, point)

    def add(self, context, fa: Face, fb: Face, shift: int, kind: str, rule: str, what: tuple, value, point) -> None:
        number = context[0]
        key = (number, fa.id, fb.id, shift, kind, rule, what)
        found = self.findings.get(key)
        if found is None:
            self.findings[key] = [value, point, context]
        elif (value, point) < (found[0], found[1]):
            found[0], found[1] = value, point

    def add_internal(self, face: Face, role: str, shift: int, layer: str, rule: str, value, point, what: str) -> None:
        key = (face.seat.index, layer, rule, what)
        found = self.internal.get(key)
        at = self.cell_point(face, role, shift, *point)
        if found is None:
            self.internal[key] = [value, at, face.seat.name]
        elif (value, at) < (found[0], found[1]):
            found[0], found[1] = value, at

    def report(self) -> list[Finding]:
        out = []
        dbu, g = self.dbu, self.g
        for (number, ia, ib, shift, kind, rule, what), (value, point, context) in self.findings.items():
            _, family, faces_a, faces_b = context
            side, _, lower, upper, ra, rb = family
            (fa, oa), (fb, ob) = faces_a[ia], faces_b[ib]
            roles = ("left", "right") if side == "side" else ("lower", "upper")
            t, v = point
            if side == "side":
                at = ((fa.seat.width + v) * dbu, (ra * self.row_height + t) * dbu)
            else:
                at = (t * dbu, ((ra + fa.seat.rows) * self.row_height + v) * dbu)
            message = self.message(what, rule, value, roles)
            rows = f"{_rows(ra, fa.seat.rows)}|{_rows(rb, fb.seat.rows)}"
            offset = shift * g // self.site if side == "vertical" else None
            out.append(SeamFinding(CHECK, f"{fa.seat.name}|{fb.seat.name}", kind, message, at=at,
                                   orientations=f"{oa}|{ob}", rows=rows, offset=offset))
        for (_, layer, rule, what), (value, at, name) in self.internal.items():
            if rule == "rail":
                out.append(SeamFinding(CHECK, name, "cell-internal", f"no {layer} rail over {um(value * dbu)} um of its"
                                       f" {what} side, where the rows' rail runs", at=at))
                continue
            limit = um(RULES[rule].value)
            out.append(SeamFinding(CHECK, name, "cell-internal",
                                   f"{layer} {what} of {um(value * dbu)} um under {rule} ({limit} um) in the cell"
                                   " itself, met while judging its seams", at=at))
        return out

    def message(self, what: tuple, rule: str, value, roles) -> str:
        dbu = self.dbu
        if what[0] == "rail":
            return f"{what[1]} rail {what[2]}"
        if what[0] == "span":
            layer, gap = what[1], what[2]
            limit = um(RULES[rule].value)
            if gap:
                return f"{layer} gap of {um(value * dbu)} um where the two cells' {layer} meet, under {rule} ({limit} um)"
            return f"{layer} {um(value * dbu)} um wide where the two cells' {layer} meet, under {rule} ({limit} um)"
        _, first, second, tag, space = what
        a, b = WORDS.get(first, first), WORDS.get(second, second)
        if tag == "overlap":
            verb = "covers" if first in ("nsdm", "psdm") else "lies under"
            return f"{a} of the {roles[0]} cell {verb} {b} of the {roles[1]} cell ({OVERLAP_RULE})"
        limit = um(space * dbu)
        if tag == "touch":
            return f"{a} of the {roles[0]} cell touches {b} of the {roles[1]} cell, under {rule} ({limit} um)"
        return (f"{a} of the {roles[0]} cell is {um(value * dbu)} um from {b} of the {roles[1]} cell,"
                f" under {rule} ({limit} um)")

    def run(self) -> list[Finding]:
        row = self.library.profile.row
        seats, findings = build_seats(self.library, self.dbu, self.row_height)
        self.stats.cells = len(seats)
        self.stats.pairs = len(seats) ** 2
        self.progress(f"abut: {len(seats)} cells placed on {row.name} rows; edge profiles")
        self.build_faces(seats)
        for face in self.faces.values():
            if not face.reverse:
                self.span_internal(face)
                self.rail_internal(face)
        for number, family in enumerate(self.families(seats)):
            kind, rail, lower, upper, ra, rb = family
            seam = f"across {rail}" if rail else "side by side"
            self.progress(f"abut: {seam}, rows from {ra} and {rb}: {len(lower)} by {len(upper)} cell orientations")
            self.judge_family(number, family)
        return findings + self.report()

def _origin(first: set, second: set) -> str:
    """Whose fault a width or gap is: a cell's own when both its edges are that cell's."""
    if "A" in first and "A" in second:
        return "A"
    if "B" in first and "B" in second:
        return "B"
    return "new"


def _periodic(codes: np.ndarray, period: int) -> np.ndarray | None:
    """The codes of one site when the whole side repeats them, else None."""
    if len(codes) < period or len(codes) % period:
        return None
    pattern = codes[:period]
    return pattern if np.array_equal(codes.reshape(-1, period), np.broadcast_to(pattern, (len(codes) // period, period))) else None


def _rows(first: int, count: int) -> str:
    return str(first) if count == 1 else f"{first}-{first + count - 1}"


def _spans(spans, dbu: float, base: int = 0) -> str:
    if not spans:
        return "nothing"
    return ", ".join(f"{um((a + base) * dbu)} to {um((b + base) * dbu)}" for a, b in spans)


def run(library: Library, rows: int, progress=None) -> tuple[list[Finding], Stats]:
    """Every finding of abut on a library, with the library reader's own, and the counts of what was judged."""
    check = Abut(library, rows, progress)
    found = check.run()
    out = []
    for finding in library.findings + found:
        if not isinstance(finding, SeamFinding):
            finding = SeamFinding(finding.check, finding.cell, finding.rule, finding.message, finding.pin, finding.at)
        out.append(finding)
    return out, check.stats
