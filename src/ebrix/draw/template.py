from __future__ import annotations

import gdstk

from ebrix.draw.primitives import rect, snap
from ebrix.tech.sky130 import LAYERS, SC7T, Template, rule


def label(cell: gdstk.Cell, metal: str, text: str, x: float, y: float) -> None:
    """A port label on a metal's label purpose (li1 67/5, met1 68/5)."""
    ln, dt = LAYERS[f"{metal}.label"]
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=ln, texttype=dt))


def pin(cell: gdstk.Cell, metal: str, text: str, x0: float, y0: float, x1: float, y1: float) -> None:
    """A pin shape on the metal's pin purpose, its drawing shape, and a label at its centre."""
    rect(cell, metal, x0, y0, x1, y1)
    rect(cell, f"{metal}.pin", x0, y0, x1, y1)
    label(cell, metal, text, (x0 + x1) / 2, (y0 + y1) / 2)


def tap_split(t: Template = SC7T) -> float:
    """Where a tap cell's inner psdm band ends and its nsdm band begins."""
    return snap(t.y_implant + rule("nsd.2"))


def new_cell(name: str, sites: int, *, kind: str = "logic", t: Template = SC7T) -> gdstk.Cell:
    """An empty cell of `sites` sites with the template's shapes drawn."""
    if sites < 1:
        raise ValueError("a cell has at least one site")
    if kind not in ("logic", "tap"):
        raise ValueError(f"unknown cell kind {kind!r}")
    w = snap(sites * t.site_width)
    h = t.height
    c = gdstk.Cell(name)
    rect(c, "prBoundary", 0, 0, w, h)
    rect(c, "areaid.standardc", 0, 0, w, h)
    # nwell runs past each side so that a tap keeps diff/tap.10 at a row's end
    rect(c, "nwell", -t.well_over, t.y_nwell, w + t.well_over, h + t.well_over)
    rect(c, "hvtp", 0, t.y_hvtp, w, h)
    if kind == "logic":
        rect(c, "nsdm", 0, -t.well_over, w, t.y_implant)
        rect(c, "psdm", 0, t.y_implant, w, h + t.well_over)
    else:
        # the inner psdm runs nsd.2 past y_implant so that the tap's nsdm keeps nsd.2
        # from a neighbour's nsdm and no two implants of one kind meet at a corner
        band = rule("nsd.1")
        y_split = tap_split(t)
        rect(c, "nsdm", 0, -t.well_over, w, -t.well_over + band)
        rect(c, "psdm", 0, -t.well_over + band, w, y_split)
        rect(c, "nsdm", 0, y_split, w, h + t.well_over - band)
        rect(c, "psdm", 0, h + t.well_over - band, w, h + t.well_over)
    rails(c, w, t)
    return c


def rails(c: gdstk.Cell, w: float, t: Template = SC7T) -> None:
    """met1 rails with their pins and labels, li1 under them, mcon on each li1 x-track."""
    hr, hl = t.rail_width / 2, t.li_rail_width / 2
    m = rule("mcon.1") / 2
    for net, y in (("VGND", 0.0), ("VPWR", t.height)):
        pin(c, "met1", net, 0, y - hr, w, y + hr)
        rect(c, "li1", 0, y - hl, w, y + hl)
        for x in t.li_tracks(w):
            rect(c, "mcon", x - m, y - m, x + m, y + m)


# layers that reach a side only as part of a rail
_RAIL_METALS = ("li1", "mcon", "met1")
_INNER = ("diff", "tap", "poly", "licon", "npc", "li1", "mcon", "met1")


def edge_findings(cell: gdstk.Cell, t: Template = SC7T) -> list[str]:
    """Shapes other than rails, wells and implants that come nearer a cell side than
    half of their layer's kit spacing rule (architecture section 4).

    Left and right sides bind every such layer; the bottom and top edges bind the
    layers that carry no rail (diff, tap, poly, licon, npc). On li1, mcon and met1 a
    shape that lies wholly inside a rail band is the rail and is not judged.
    One line per finding: 'edge CELL LAYER: ... at x,y um'.
    """
    from ebrix.tech.sky130 import half_spacing

    boundary = [p for p in cell.polygons if (p.layer, p.datatype) == LAYERS["prBoundary"]]
    if len(boundary) != 1:
        raise ValueError(f"{cell.name}: expected one boundary on 235/4, found {len(boundary)}")
    (bx0, by0), (bx1, by1) = boundary[0].bounding_box()
    band = max(t.rail_width, t.li_rail_width) / 2
    rails = ((by0 - band, by0 + band), (by1 - band, by1 + band))
    out = []
    eps = 1e-6
    for layer in _INNER:
        key = LAYERS[layer]
        m = half_spacing(layer)
        for p in cell.polygons:
            if (p.layer, p.datatype) != key:
                continue
            (x0, y0), (x1, y1) = p.bounding_box()
            if layer in _RAIL_METALS and any(lo - eps <= y0 and y1 <= hi + eps for lo, hi in rails):
                continue
            where = f"at {x0:.3f},{y0:.3f} um"
            if x0 < bx0 + m - eps:
                out.append(f"edge {cell.name} {layer}: {x0 - bx0:.3f} um from the left side, under {m:.3f} {where}")
            if x1 > bx1 - m + eps:
                out.append(f"edge {cell.name} {layer}: {bx1 - x1:.3f} um from the right side, under {m:.3f} {where}")
            if layer in _RAIL_METALS:
                continue
            if y0 < by0 + m - eps:
                out.append(f"edge {cell.name} {layer}: {y0 - by0:.3f} um from the bottom edge, under {m:.3f} {where}")
            if y1 > by1 - m + eps:
                out.append(f"edge {cell.name} {layer}: {by1 - y1:.3f} um from the top edge, under {m:.3f} {where}")
    return out
