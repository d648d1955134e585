from __future__ import annotations

import math
from dataclasses import dataclass, field

import gdstk

from ebrix.tech.sky130 import LAYERS, SC7T, device_model, rule

GRID = SC7T.grid


def snap(v: float) -> float:
    return round(round(v / GRID) * GRID, 3)


def rect(cell: gdstk.Cell, layer: str, x0: float, y0: float, x1: float, y1: float) -> gdstk.Polygon:
    """Add a rectangle on a named kit layer; corners snap to the grid."""
    ln, dt = LAYERS[layer]
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    if x1 - x0 <= 0 or y1 - y0 <= 0:
        raise ValueError(f"empty rectangle on {layer}: {x0},{y0} {x1},{y1}")
    r = gdstk.rectangle((x0, y0), (x1, y1), layer=ln, datatype=dt)
    cell.add(r)
    return r


@dataclass
class Prim:
    cell: gdstk.Cell
    points: dict[str, object] = field(default_factory=dict)


_count = 0


def _cell(kind: str) -> gdstk.Cell:
    global _count
    _count += 1
    return gdstk.Cell(f"prim_{kind}_{_count}")


def place(target: gdstk.Cell, prim: Prim, dx: float = 0.0, dy: float = 0.0) -> None:
    """Copy a primitive's shapes into target, moved by (dx, dy)."""
    for p in prim.cell.polygons:
        q = p.copy()
        q.translate(snap(dx), snap(dy))
        target.add(q)


def contact_stack_y(y0: float, y1: float, encl: float) -> list[float]:
    """Bottom edges of as many licons as fit between y0 and y1, each enclosed by encl."""
    c, s = rule("licon.1"), rule("licon.2")
    span = (y1 - y0) - 2 * encl
    n = int((span + s + 1e-9) // (c + s))
    if n < 1:
        return []
    used = n * c + (n - 1) * s
    start = y0 + encl + (span - used) / 2
    return [snap(start + k * (c + s)) for k in range(n)]


def fet(kind: str, w: float, l: float | None = None, fingers: int = 1, *, contacts: str = "all",
        li: str | None = None, clock: bool = False, gate_to_contact: str = "licon.11",
        trim: str = "") -> Prim:
    """A fingered FET: diffusion from x=0, y=0 to (length, w); gates vertical.

    Source/drain columns alternate S D S ...; each contacted column gets licons
    stacked at the licon pitch, centred in w, with li1 over them (li.5 in y).
    contacts: "all", or a string of 'c'/'-' per column (fingers + 1 columns).
    li: per column, how li1 meets li.5 over the licons: 'y' (as wide as a licon,
    li.5 past the end licons), 'x' (li.5 on both sides, as high as the licons),
    '-' (no li1; the generator draws it). Default 'y' on every contacted column.
    gate_to_contact: the rule that spaces licons from gates, "licon.11" or
    "licon.11a" (0.05 um, gates under areaid.standardc).
    trim: 'l' and/or 'r'; that end column has no licons and its diffusion stops
    poly.7 past the gate, so that a neighbour of another width may start there.
    Points: 'sd_x' (column centres), 'gate_x' (gate centres), 'licon_y' (bottom
    edges of the licons), 'li_y' (li1 pad bottom and top), 'model', 'w', 'l'.
    """
    if fingers < 1:
        raise ValueError("fingers must be at least 1")
    if l is None:
        l = rule("poly.1a")
    if l < rule("poly.1a") - 1e-9:
        raise ValueError(f"gate length {l} um is under poly.1a")
    model = device_model(kind, w, clock=clock)
    cols = fingers + 1
    if contacts == "all":
        contacts = "c" * cols
    if len(contacts) != cols:
        raise ValueError(f"contacts string {contacts!r} needs {cols} columns")
    if set(trim) - set("lr") or ("l" in trim and contacts[0] == "c") or ("r" in trim and contacts[-1] == "c"):
        raise ValueError(f"trim {trim!r} needs an uncontacted end column on each side it names")
    if li is None:
        li = "".join("y" if k == "c" else "-" for k in contacts)
    if len(li) != cols or set(li) - set("xy-"):
        raise ValueError(f"li string {li!r} needs one of x, y, - for each of {cols} columns")
    if gate_to_contact not in ("licon.11", "licon.11a"):
        raise ValueError(f"{gate_to_contact!r} is no licon-to-gate rule")
    c = rule("licon.1")
    e_x = rule("licon.5a")
    e_y = rule("licon.5c")
    g2c = rule(gate_to_contact)
    poly_end = rule("poly.8")
    cell = _cell("fet")
    sd_x, gate_x = [], []
    for k in range(cols):
        if k == 0:
            cx = e_x + c / 2
        else:
            cx = gate_x[-1] + l / 2 + g2c + c / 2
        sd_x.append(snap(cx))
        if k < fingers:
            gate_x.append(snap(cx + c / 2 + g2c + l / 2))
    length = snap(sd_x[-1] + c / 2 + e_x)
    if trim:
        start = gate_x[0] - l / 2 - rule("poly.7") if "l" in trim else 0.0
        end = gate_x[-1] + l / 2 + rule("poly.7") if "r" in trim else length
        sd_x = [snap(x - start) for x in sd_x]
        gate_x = [snap(x - start) for x in gate_x]
        length = snap(end - start)
    if length - (gate_x[-1] + l / 2) < rule("poly.7") - 1e-9 or gate_x[0] - l / 2 < rule("poly.7") - 1e-9:
        raise ValueError("diffusion past the gate is under poly.7")
    rect(cell, "diff", 0, 0, length, w)
    for gx in gate_x:
        rect(cell, "poly", gx - l / 2, -poly_end, gx + l / 2, w + poly_end)
    ys = contact_stack_y(0, w, e_y)
    if not ys:
        raise ValueError(f"no licon fits in a {w} um device")
    li_lo, li_hi = ys[0] - rule("li.5"), ys[-1] + c + rule("li.5")
    e = rule("li.5")
    for k, cx in enumerate(sd_x):
        if contacts[k] != "c":
            continue
        for y in ys:
            rect(cell, "licon", cx - c / 2, y, cx + c / 2, y + c)
        if li[k] == "y":
            rect(cell, "li1", cx - c / 2, li_lo, cx + c / 2, li_hi)
        elif li[k] == "x":
            rect(cell, "li1", cx - c / 2 - e, ys[0], cx + c / 2 + e, ys[-1] + c)
    return Prim(cell, {"sd_x": sd_x, "gate_x": gate_x, "licon_y": ys, "li_y": (snap(li_lo), snap(li_hi)),
                       "length": length, "model": model, "w": w, "l": l})


def contact(layer_from: str, layer_to: str = "li1") -> Prim:
    """One contact cut centred on (0, 0) with its enclosures.

    poly -> li1: licon, poly pad (licon.8 in x, licon.8a in y), npc (licon.15),
    li1 pad (li.5 in y). li1 -> met1: mcon, li1 square, met1 pad (met1.4 in x,
    met1.5 in y, grown to met1.6's area).
    """
    cell = _cell("contact")
    if layer_from == "poly" and layer_to == "li1":
        h = rule("licon.1") / 2
        rect(cell, "licon", -h, -h, h, h)
        ex, ey = rule("licon.8"), rule("licon.8a")
        rect(cell, "poly", -h - ex, -h - ey, h + ex, h + ey)
        n = rule("licon.15")
        rect(cell, "npc", -h - n, -h - n, h + n, h + n)
        rect(cell, "li1", -h, -h - rule("li.5"), h, h + rule("li.5"))
        return Prim(cell, {"poly": (-h - ex, -h - ey, h + ex, h + ey), "li1": (-h, -h - rule("li.5"), h, h + rule("li.5"))})
    if layer_from == "li1" and layer_to == "met1":
        h = rule("mcon.1") / 2
        rect(cell, "mcon", -h, -h, h, h)
        rect(cell, "li1", -h, -h, h, h)
        ex, ey = rule("met1.4"), rule("met1.5")
        wx = 2 * (h + ex)
        hy = max(h + ey, math.ceil(rule("met1.6") / wx / 2 / GRID - 1e-9) * GRID)
        rect(cell, "met1", -h - ex, -hy, h + ex, hy)
        return Prim(cell, {"met1": (-h - ex, -hy, h + ex, hy)})
    raise ValueError(f"no contact from {layer_from} to {layer_to}")


def via_stack(layer_from: str, layer_to: str) -> Prim:
    """Contacts from one layer up to another, centred on (0, 0)."""
    order = ["poly", "li1", "met1"]
    if layer_from not in order or layer_to not in order or order.index(layer_from) >= order.index(layer_to):
        raise ValueError(f"no via stack from {layer_from} to {layer_to}")
    cell = _cell("via_stack")
    out = Prim(cell)
    for a, b in zip(order[order.index(layer_from):order.index(layer_to)], order[order.index(layer_from) + 1:]):
        place(cell, contact(a, b))
    return out


def tap(kind: str, h: float) -> Prim:
    """A tap of height h from y=0, one licon column centred at x=0.

    kind "p" ties the substrate (tap under psdm), "n" the nwell (tap under nsdm).
    The tap is as wide as a licon; licon.7 holds in y. li1 covers the licons.
    """
    if kind not in ("n", "p"):
        raise ValueError(f"unknown tap kind {kind!r}")
    cell = _cell("tap")
    c = rule("licon.1")
    area = rule("nsd.10b" if kind == "n" else "psd.10b")
    if c * h < area - 1e-9:
        raise ValueError(f"a {kind} tap of {c} x {h} um is under its area rule ({area} um2)")
    rect(cell, "tap", -c / 2, 0, c / 2, h)
    ys = contact_stack_y(0, h, rule("licon.7"))
    if not ys:
        raise ValueError(f"no licon fits in a tap {h} um high")
    for y in ys:
        rect(cell, "licon", -c / 2, y, c / 2, y + c)
    li = (ys[0] - rule("li.5"), ys[-1] + c + rule("li.5"))
    rect(cell, "li1", -c / 2, li[0], c / 2, li[1])
    return Prim(cell, {"licon_y": ys, "li_y": (snap(li[0]), snap(li[1]))})
