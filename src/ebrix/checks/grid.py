from __future__ import annotations

from collections import defaultdict

import klayout.db as db

from ebrix.findings import Finding, um
from ebrix.library import LEF_DBU, LEF_OUTLINE, Library, LibraryCell, LibraryError, Tracks
from ebrix.tech.sky130 import LAYERS, Profile

CHECK = "grid"
LAYER_NAMES = {number: name for name, number in LAYERS.items()}


def steps(value_um: float, dbu: float, what: str) -> int:
    """A length in whole database units; a length between two units is an error."""
    count = value_um / dbu
    if abs(count - round(count)) > 1e-6:
        raise LibraryError(f"{what} of {value_um} um is not a whole number of database units of {dbu} um")
    return round(count)


def _layer_name(layout: db.Layout, layer: int) -> str:
    info = layout.get_info(layer)
    if info.name:
        return info.name
    name = LAYER_NAMES.get((info.layer, info.datatype))
    number = f"{info.layer}/{info.datatype}"
    return f"{name} {number}" if name else number


def _offgrid_points(region: db.Region, grid: int) -> list[tuple[int, int]]:
    region.merged_semantics = False
    pairs = region.grid_check(grid, grid)
    return sorted({(pair.first.p1.x, pair.first.p1.y) for pair in pairs.each()})


def _offgrid_finding(cell: str, where: str, points: list[tuple[int, int]], dbu: float, grid_um: float,
                     rule: str) -> Finding:
    x, y = points[0]
    count = len(points)
    noun = "vertex" if count == 1 else "vertices"
    return Finding(CHECK, cell, rule, f"{count} {noun} on {where} off the {grid_um} um grid, the first",
                   at=(x * dbu, y * dbu))


def gds_offgrid(library: Library) -> list[Finding]:
    """Every vertex of every cell's own shapes, and every placement of a cell in another."""
    grid_um = library.profile.grid
    out = []
    for path, layout in library.gds_layouts:
        dbu = layout.dbu
        grid = steps(grid_um, dbu, f"{path}: the grid")
        for cell in layout.each_cell():
            for layer in layout.layer_indexes():
                shapes = cell.shapes(layer)
                if shapes.is_empty():
                    continue
                points = _offgrid_points(db.Region(shapes), grid)
                if points:
                    out.append(_offgrid_finding(cell.name, _layer_name(layout, layer), points, dbu, grid_um,
                                                "offgrid"))
            for inst in cell.each_inst():
                trans = inst.cplx_trans
                child = layout.cell(inst.cell_index).name
                vectors = [trans.disp]
                if inst.is_regular_array():
                    vectors += [inst.a, inst.b]
                if not trans.is_ortho() or trans.is_mag():
                    out.append(Finding(CHECK, cell.name, "offgrid",
                                       f"instance of {child} turned by {trans.angle:g} degrees"
                                       f" or magnified {trans.mag:g} times",
                                       at=(trans.disp.x * dbu, trans.disp.y * dbu)))
                elif any(v.x % grid or v.y % grid for v in vectors):
                    out.append(Finding(CHECK, cell.name, "offgrid",
                                       f"instance of {child} placed or stepped off the {grid_um} um grid",
                                       at=(trans.disp.x * dbu, trans.disp.y * dbu)))
    return out


def lef_offgrid(library: Library) -> list[Finding]:
    """Every coordinate of every MACRO: SIZE, PIN and OBS shapes."""
    grid_um = library.profile.grid
    grid = steps(grid_um, LEF_DBU, "the grid")
    out = []
    for cell in library.cells.values():
        if cell.lef is None:
            continue
        layout = cell.lef.layout
        for layer in layout.layer_indexes():
            name = layout.get_info(layer).name
            if name.endswith(".LABEL"):
                continue
            points = _offgrid_points(db.Region(cell.lef.cell.begin_shapes_rec(layer)), grid)
            if points:
                where = "LEF SIZE" if name == LEF_OUTLINE else f"LEF {name}"
                out.append(_offgrid_finding(cell.name, where, points, LEF_DBU, grid_um, "lef-offgrid"))
    return out


def _fits(length: int, unit: int) -> bool:
    return length > 0 and length % unit == 0


def _whole_sites(name: str, box: db.Box, dbu: float, site, what: str, prefix: str, of: str) -> list[Finding]:
    """A box a whole number of the site wide and high; `what` names the figure, `prefix` the rules."""
    width = steps(site.width, dbu, f"site {site.name}: the width")
    height = steps(site.height, dbu, f"site {site.name}: the height")
    out = []
    if not _fits(box.width(), width):
        out.append(Finding(CHECK, name, f"{prefix}width-not-sites",
                           f"{what} width {um(box.width() * dbu)} um is not a whole number of"
                           f" {um(site.width)} um sites{of} ({box.width() / width:.3f})",
                           at=(box.right * dbu, box.bottom * dbu)))
    if not _fits(box.height(), height):
        out.append(Finding(CHECK, name, f"{prefix}height-not-rows",
                           f"{what} height {um(box.height() * dbu)} um is not a whole number of"
                           f" {um(site.height)} um rows{of} ({box.height() / height:.3f})",
                           at=(box.left * dbu, box.top * dbu)))
    return out


def boundary_sizes(library: Library) -> list[Finding]:
    """The GDS outline: a whole number of sites wide and of rows high."""
    out = []
    for cell in library.cells.values():
        if cell.gds is None or cell.boundary is None:
            continue
        out += _whole_sites(cell.name, cell.boundary, cell.gds.layout.dbu, library.profile.row, "boundary", "", "")
    return out


def lef_sizes(library: Library) -> list[Finding]:
    """The LEF SIZE: a whole number of the MACRO's SITE wide and high."""
    profile = library.profile
    out = []
    for cell in library.cells.values():
        if cell.lef is None:
            continue
        site = profile.site(cell.lef.site)
        if site is None:
            said = f"SITE {cell.lef.site}" if cell.lef.site else "no SITE"
            out.append(Finding(CHECK, cell.name, "lef-site",
                               f"MACRO has {said}; profile {profile.name} has"
                               f" {' '.join(s.name for s in profile.sites)}; the row site {profile.row.name} stands in"))
            site = profile.row
        out += _whole_sites(cell.name, cell.lef.outline, LEF_DBU, site, "SIZE", "lef-", f" of {site.name}")
    return out


def vertical_bars(region: db.Region) -> list[db.Box]:
    """The region's maximal vertical rectangles.

    The region is cut at every vertex's x into slabs; in a slab each piece runs
    from one edge of the region to the next in y, and the rectangle inside it is
    kept. Rectangles that share a side and the same span in y are joined.
    """
    pieces: dict[tuple[int, int], list[tuple[int, int]]] = defaultdict(list)
    merged = region.merged()
    box = merged.bbox()
    xs = sorted({point.x for polygon in merged.each() for point in polygon.each_point_hull()})
    for left, right in zip(xs, xs[1:]):
        for part in (merged & db.Region(db.Box(left, box.bottom, right, box.top))).each():
            ys_left = [p.y for p in part.each_point_hull() if p.x == left]
            ys_right = [p.y for p in part.each_point_hull() if p.x == right]
            if not ys_left or not ys_right:
                continue
            bottom = max(min(ys_left), min(ys_right))
            top = min(max(ys_left), max(ys_right))
            if top > bottom:
                pieces[(bottom, top)].append((left, right))
    bars = []
    for (bottom, top), spans in pieces.items():
        spans.sort()
        left, right = spans[0]
        for a, b in spans[1:]:
            if a == right:
                right = b
            else:
                bars.append(db.Box(left, bottom, right, top))
                left, right = a, b
        bars.append(db.Box(left, bottom, right, top))
    return sorted(bars, key=lambda bar: (bar.left, bar.bottom, bar.right, bar.top))


def tallest_bars(bars: list[db.Box]) -> list[db.Box]:
    if not bars:
        return []
    height = max(bar.height() for bar in bars)
    return [bar for bar in bars if bar.height() == height]


def cell_x0(cell: LibraryCell, dbu: float) -> int:
    """Where the cell's tracks start: its outline's left side, else the GDS origin."""
    if cell.boundary is not None:
        return cell.boundary.left
    if cell.lef is not None:
        return round(cell.lef.outline.left * LEF_DBU / dbu)
    return 0


def off_track(bar: db.Box, x0: int, pitch: int, offset: int) -> tuple[int, int]:
    """Twice the distance of the bar's centre from the nearest track, and that track's x."""
    twice = bar.left + bar.right - 2 * (x0 + offset)
    k = round(twice / (2 * pitch))
    return twice - 2 * pitch * k, x0 + offset + k * pitch


def lef_li1_pins(cell: LibraryCell) -> set[str]:
    if cell.lef is None:
        return set()
    layer = cell.lef.layout.find_layer(db.LayerInfo("li1.PIN"))
    if layer is None:
        return set()
    names = set()
    for shape in cell.lef.cell.shapes(layer).each():
        name = shape.property(1)
        if name is not None:
            names.add(str(name))
    return names


# a pin's shapes are its label's shapes on li1's pin purpose (67/16): ebrix_sc7t
# draws the whole bar there, sky130_fd_sc_hd a 0.17 um square at each access
# point. The pin's vertical bar is the tallest of their maximal vertical
# rectangles; where several are equally tall, each of them is held.
def pin_tracks(library: Library, tracks: Tracks) -> list[Finding]:
    profile: Profile = library.profile
    pitch_um, offset_um = tracks.x("li1")
    out = []
    for cell in library.cells.values():
        if cell.gds is None:
            continue
        layout, gds_cell = cell.gds.layout, cell.gds.cell
        dbu = layout.dbu
        label_layer = layout.find_layer(*profile.li1_label)
        labels: dict[str, list[db.Text]] = defaultdict(list)
        if label_layer is not None:
            for shape in gds_cell.shapes(label_layer).each():
                if shape.is_text():
                    labels[shape.text.string].append(shape.text)
        for name in sorted(lef_li1_pins(cell) - set(labels)):
            out.append(Finding(CHECK, cell.name, "no-pin-label",
                               "LEF PIN on li1 has no li1 label in the GDS, so its bar is not held", pin=name))
        if not labels:
            continue
        pin_layer = layout.find_layer(*profile.li1_pin)
        shapes = db.Region(gds_cell.begin_shapes_rec(pin_layer)) if pin_layer is not None else db.Region()
        shapes.merge()
        li1_layer = layout.find_layer(*profile.li1)
        li1 = db.Region(gds_cell.begin_shapes_rec(li1_layer)) if li1_layer is not None else db.Region()
        pitch = steps(pitch_um, dbu, "the li1 x pitch")
        offset = steps(offset_um, dbu, "the li1 x offset")
        x0 = cell_x0(cell, dbu)
        for name in sorted(labels):
            texts = labels[name]
            hit = shapes.interacting(db.Texts(texts))
            if hit.is_empty():
                ln, dt = profile.li1_pin
                first = min(texts, key=lambda t: (t.x, t.y))
                out.append(Finding(CHECK, cell.name, "no-pin-shape", f"label on no li1 pin shape ({ln}/{dt})",
                                   pin=name, at=(first.x * dbu, first.y * dbu)))
                continue
            bare = hit - li1
            if not bare.is_empty():
                box = bare.bbox()
                out.append(Finding(CHECK, cell.name, "pin-off-li1",
                                   f"pin shape reaches {um(min(box.width(), box.height()) * dbu)} um past its li1",
                                   pin=name, at=(box.left * dbu, box.bottom * dbu)))
            bars = tallest_bars(vertical_bars(hit))
            if not bars:
                box = hit.bbox()
                out.append(Finding(CHECK, cell.name, "pin-off-track", "no vertical rectangle in its pin shapes",
                                   pin=name, at=(box.center().x * dbu, box.center().y * dbu)))
            for bar in bars:
                twice, track = off_track(bar, x0, pitch, offset)
                if twice:
                    out.append(Finding(CHECK, cell.name, "pin-off-track",
                                       f"vertical bar x {um(bar.left * dbu)} to {um(bar.right * dbu)} um is"
                                       f" {um(abs(twice) * dbu / 2)} um off the nearest li1 x-track,"
                                       f" x {um(track * dbu)} um",
                                       pin=name, at=((bar.left + bar.right) * dbu / 2, (bar.bottom + bar.top) * dbu / 2)))
                    break
    return out


def run(library: Library, tracks: Tracks) -> list[Finding]:
    return (library.findings + gds_offgrid(library) + lef_offgrid(library) + boundary_sizes(library)
            + lef_sizes(library) + pin_tracks(library, tracks))
