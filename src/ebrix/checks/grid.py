from __future__ import annotations

from collections import defaultdict

import klayout.db as db

from ebrix.checks.hit_points import LI1, Pin, library_pins, steps
from ebrix.findings import Finding, um
from ebrix.library import LEF_DBU, LEF_OUTLINE, Library, Tracks
from ebrix.tech.sky130 import LAYERS, rule

CHECK = "grid"
LAYER_NAMES = {number: name for name, number in LAYERS.items()}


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


def off_track(bar: db.Box, x0: int, pitch: int, offset: int) -> tuple[int, int]:
    """Twice the distance of the bar's centre from the nearest track, and that track's x."""
    twice = bar.left + bar.right - 2 * (x0 + offset)
    k = round(twice / (2 * pitch))
    return twice - 2 * pitch * k, x0 + offset + k * pitch


def _no_hit_point(pin: Pin) -> str:
    level = pin.level
    return (f"no hit point: no {um(rule(level.cut_width))} um {level.cut} centred on a crossing of"
            f" {level.x_tracks} x-tracks and {level.y_tracks} y-tracks lies inside its {level.pin}")


# ebrix_sc7t draws each li1 pin as one bar on li1's pin purpose (67/16), one mcon
# wide and centred on an li1 x-track. A wider li1 keeps its hit points after a
# shift of one grid step, so the bar itself is held to the track. The pin's bar is
# the tallest of the maximal vertical rectangles of its pin shapes; where several
# are equally tall, each of them is held.
def pin_off_centre(pin: Pin, tracks: Tracks) -> list[Finding]:
    dbu = pin.dbu
    bars = tallest_bars(vertical_bars(pin.shapes))
    if not bars:
        x, y = pin.centre()
        return [Finding(CHECK, pin.cell, "pin-off-centre", "no vertical rectangle in its pin shapes",
                        pin=pin.name, at=(x, y))]
    width = steps(rule(LI1.cut_width), dbu, LI1.cut_width)
    pitch, offset = (steps(v, dbu, "the li1 x-tracks") for v in tracks.x("li1"))
    for bar in bars:
        twice, track = off_track(bar, pin.origin[0], pitch, offset)
        said = []
        if bar.width() != width:
            said.append(f"{um(bar.width() * dbu)} um wide, not one mcon ({um(width * dbu)} um)")
        if twice:
            said.append(f"{um(abs(twice) * dbu / 2)} um off the nearest li1 x-track, x {um(track * dbu)} um")
        if said:
            return [Finding(CHECK, pin.cell, "pin-off-centre",
                            f"pin bar x {um(bar.left * dbu)} to {um(bar.right * dbu)} um is {', and '.join(said)}",
                            pin=pin.name, at=((bar.left + bar.right) * dbu / 2, (bar.bottom + bar.top) * dbu / 2))]
    return []


def pin_tracks(library: Library, tracks: Tracks) -> list[Finding]:
    """Each signal pin: its pin shapes on its drawn layer, at least one hit point, and the profile's convention."""
    pins, out = library_pins(library, tracks, CHECK)
    for pin in pins:
        bare = pin.shapes - pin.conductor
        if not bare.is_empty():
            box = bare.bbox()
            out.append(Finding(CHECK, pin.cell, "pin-off-li1" if pin.level is LI1 else "pin-off-met1",
                               f"pin shape reaches {um(min(box.width(), box.height()) * pin.dbu)} um"
                               f" past its {pin.level.pin}",
                               pin=pin.name, at=(box.left * pin.dbu, box.bottom * pin.dbu)))
        if not pin.points:
            out.append(Finding(CHECK, pin.cell, "pin-off-track", _no_hit_point(pin), pin=pin.name, at=pin.centre()))
        if library.profile.centred_pin_bars and pin.level is LI1:
            out += pin_off_centre(pin, tracks)
    return out


def run(library: Library, tracks: Tracks) -> list[Finding]:
    return (library.findings + gds_offgrid(library) + lef_offgrid(library) + boundary_sizes(library)
            + lef_sizes(library) + pin_tracks(library, tracks))
