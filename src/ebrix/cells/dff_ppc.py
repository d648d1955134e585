from __future__ import annotations

import functools
import math
from dataclasses import dataclass, field

import gdstk

from ebrix.draw.primitives import contact_stack_y, rect, snap
from ebrix.draw.router import LI1, MCON, MET1, Channel, Shape, route
from ebrix.draw.template import new_cell, pin
from ebrix.tech.sky130 import SC7T, diffusion_rows, half_spacing, rule

NAME = "ebrix_sc7t__dff_ppc_1"
SITES = 20
# room (um) left for the router before the master's transmission gate, whose stacked contacts must
# reach met1 past the room kept for D's pin access, and before the slave's clocked feedback
ROOM_MASTER_GATE = 0.1
ROOM = 0.09
PORTS = [
    ("D", "INPUT", "SIGNAL"),
    ("CLK", "INPUT", "SIGNAL"),
    ("Q", "OUTPUT", "SIGNAL"),
    ("VPWR", "INOUT", "POWER"),
    ("VGND", "INOUT", "GROUND"),
]
# D reaches only the master transmission gate's diffusion, so its LEF carries a diffusion area
DIFFUSION_INPUTS = {"D"}
# Q takes D at each rise of CLK; its Liberty function is the flip-flop's state
FUNCTIONS = {"Q": "IQ"}
FLOP = {"clock": "CLK", "data": "D", "output": "Q"}
L = rule("poly.1a")
LIC = rule("licon.1")

# widths (um) of each diffusion chain: the clock inverters, the master and slave, the output inverter.
# Two stacked gate contacts in one column need P and N to sum to at most 0.835 um (DR11), which
# binds the master and slave at N 0.36 and P 0.47.
CLOCK = (0.42, 0.42)
LATCH = (0.36, 0.47)
OUTPUT = (0.52, 0.79)
# The master inverter's pull-up charges the slave node through the slave gate and so sets the Q fall.
# Its column has one gate contact, in the N lane, so its P diffusion widens under that gate alone; the
# m2 gate beside it takes its contact in the N lane too, where it needs no licon.9 from the wider diffusion.
MASTER_PULL_UP = 0.79


@dataclass
class Node:
    """A source or drain between gates: nets on the P and the N row; contacted unless it is a stack node."""
    p: str
    n: str
    contacted: bool = True
    # a pin's li1 column stands on an li1 track
    pin: bool = False


@dataclass
class Gate:
    """A gate column: the P and the N gate nets, and the lane of a shared gate's contact ('n' or 'p')."""
    p: str
    n: str
    lane: str = "n"
    # room (um) left before this gate for the router, past the least pitch
    room: float = 0.0
    # how far a split gate's N contact sits right of the column (um)
    shift: float = 0.0
    # a pin's gate contact stands on an li1 track
    pin: bool = False
    # widths (um) of this gate's own devices where they are wider than its chain's
    wp: float | None = None
    wn: float | None = None

    @property
    def split(self) -> bool:
        return self.p != self.n


@dataclass
class Chain:
    wn: float
    wp: float
    items: list
    x: list[float] = field(default_factory=list)
    nodes: dict[int, float] = field(default_factory=dict)

    @property
    def n_bot(self) -> float:
        return round(rule("poly.8") + rule("poly.2") / 2, 3)

    @property
    def n_top(self) -> float:
        return round(self.n_bot + self.wn, 3)

    @property
    def p_top(self) -> float:
        return round(SC7T.height - rule("poly.8") - rule("poly.2") / 2, 3)

    @property
    def p_bot(self) -> float:
        return round(self.p_top - self.wp, 3)

    def lane(self, side: str) -> float:
        """Centre of a gate licon row: licon.14 above N, licon.9 with psdm.5a below P."""
        if side == "n":
            return snap(self.n_top + rule("licon.14") + LIC / 2)
        return snap(self.p_bot - rule("licon.9+psdm.5a") - LIC / 2)


def chains() -> list[Chain]:
    return [
        Chain(*CLOCK, [Node("clkn", "clkn"), Gate("CLK", "CLK", "n", pin=True), Node("VPWR", "VGND"),
                       Gate("clkn", "clkn", "p"), Node("clkp", "clkp")]),
        Chain(*LATCH, [Node("D", "D", pin=True), Gate("clkp", "clkn", room=ROOM_MASTER_GATE), Node("m1", "m1"),
                       Gate("clkn", "clkp", shift=0.08),
                       Node("xmp", "xmn", False), Gate("m2", "m2"), Node("VPWR", "VGND"),
                       Gate("m1", "m1", "n", wp=MASTER_PULL_UP), Node("m2", "m2"),
                       Gate("clkn", "clkp"), Node("s1", "s1"),
                       Gate("clkp", "clkn", shift=0.08, room=ROOM), Node("xsp", "xsn", False), Gate("s2", "s2", "p"),
                       Node("VPWR", "VGND"), Gate("s1", "s1", "n"), Node("s2", "s2")]),
        Chain(*OUTPUT, [Node("VPWR", "VGND"), Gate("s1", "s1", "n"), Node("Q", "Q", pin=True)]),
    ]


@dataclass(frozen=True)
class Box:
    layer: str
    net: str | None
    x0: float
    y0: float
    x1: float
    y1: float

    def moved(self, dx: float) -> Box:
        return Box(self.layer, self.net, snap(self.x0 + dx), self.y0, snap(self.x1 + dx), self.y1)

    def gap(self, other: Box) -> float:
        return max(other.x0 - self.x1, self.x0 - other.x1, other.y0 - self.y1, self.y0 - other.y1)


# least spacing between the layers of two shapes of different nets; a gate contact's licon is "pc", a
# diffusion contact's "licon", and diffusion is "pdiff" or "ndiff"
SPACING = {
    ("poly", "poly"): rule("poly.2"),
    ("li1", "li1"): rule("li.3"),
    ("licon", "licon"): rule("licon.2"),
    ("licon", "pc"): rule("licon.2"),
    ("pc", "pc"): rule("licon.2"),
    ("pc", "pdiff"): rule("licon.9+psdm.5a"),
    ("pc", "ndiff"): rule("licon.14"),
    ("poly", "pdiff"): rule("poly.4"),
    ("poly", "ndiff"): rule("poly.4"),
}


def spacing(a: str, b: str) -> float | None:
    """The least spacing between shapes on layers a and b, or None where no rule spaces them."""
    return SPACING.get((a, b), SPACING.get((b, a)))


def pad(net: str, x: float, y: float, wide: bool, li_along_x: bool = False) -> list[Box]:
    """A gate contact centred at (x, y): licon, poly pad (licon.8a along the wide side), li1 with li.5.

    The li1 stands upright unless told otherwise, so that a node's li1 column 0.34 um away keeps li.3.
    """
    h = LIC / 2
    ex, ey = (rule("licon.8a"), rule("licon.8")) if wide else (rule("licon.8"), rule("licon.8a"))
    e = rule("li.5")
    li = ((x - h - e, y - h, x + h + e, y + h) if li_along_x else (x - h, y - h - e, x + h, y + h + e))
    return [Box("pc", net, x - h, y - h, x + h, y + h),
            Box("poly", net, snap(x - h - ex), snap(y - h - ey), snap(x + h + ex), snap(y + h + ey)),
            Box("li1", net, *(snap(v) for v in li))]


def wide_boxes(chain: Chain, gate: Gate, x: float) -> list[Box]:
    """Diffusion under a gate whose devices are wider than its chain's, ending poly.7 past the gate.

    The chain's rows are drawn apart; these boxes cover the whole width of the wider device.
    """
    wn = chain.wn if gate.wn is None else gate.wn
    wp = chain.wp if gate.wp is None else gate.wp
    if wn < chain.wn - 1e-9 or wp < chain.wp - 1e-9:
        raise ValueError(f"the {gate.p}/{gate.n} gate is narrower than its chain: only wider devices are drawn")
    diffusion_rows(wn, wp)
    half = L / 2 + rule("poly.7")
    out = []
    if wn > chain.wn + 1e-9:
        out.append(Box("ndiff", None, snap(x - half), chain.n_bot, snap(x + half), snap(chain.n_bot + wn)))
    if wp > chain.wp + 1e-9:
        out.append(Box("pdiff", None, snap(x - half), snap(chain.p_top - wp), snap(x + half), chain.p_top))
    return out


def gate_boxes(chain: Chain, gate: Gate, x: float) -> list[Box]:
    """The poly, gate licons and their li1 of one gate column centred on x, and its wider diffusion."""
    boxes = column_boxes(chain, gate, x)
    wide = wide_boxes(chain, gate, x)
    # the gate's own contacts, licon and poly pad (wider than the gate), keep their spacing from its wider diffusion
    pads = [b for b in boxes if b.layer == "pc" or b.layer == "poly" and b.x1 - b.x0 > L + 1e-9]
    for s in pads:
        for t in wide:
            space = spacing(s.layer, t.layer)
            if s.gap(t) < space - 1e-9:
                raise ValueError(f"the {gate.p}/{gate.n} gate's own contact is under {s.layer}-{t.layer} spacing "
                                 f"({space} um) from its wider diffusion")
    return boxes + wide


def column_boxes(chain: Chain, gate: Gate, x: float) -> list[Box]:
    """The poly, gate licons and their li1 of one gate column centred on x."""
    bottom, top = snap(chain.n_bot - rule("poly.8")), snap(chain.p_top + rule("poly.8"))
    if not gate.split:
        y = chain.lane(gate.lane)
        boxes = [Box("poly", gate.n, x - L / 2, bottom, x + L / 2, top)] + pad(gate.n, x, y, wide=False)
        if gate.pin:
            # a pin's li1 reaches over the met1 tracks kept for pin access, so that a router has two ways in
            li = boxes[-1]
            half = rule("mcon.1") / 2
            access = SC7T.m1_tracks_in_cell[1:3]
            boxes[-1] = Box("li1", li.net, li.x0, min(li.y0, snap(access[0] - half)), li.x1,
                            max(li.y1, snap(access[-1] + half)))
        return boxes
    yn, yp = chain.lane("n"), chain.lane("p")
    # stacked contacts: both li1 stand upright where the strip leaves li.3 between them; otherwise
    # the N contact's li1 lies along x and moves by shift, clear of a node column
    upright = pad(gate.p, x, yp, wide=True)[2].y0 - pad(gate.n, x, yn, wide=True)[2].y1 >= rule("li.3") - 1e-9
    xn = x if upright else snap(x + gate.shift)
    n_pad, p_pad = pad(gate.n, xn, yn, wide=True, li_along_x=not upright), pad(gate.p, x, yp, wide=True)
    if p_pad[1].y0 - n_pad[1].y1 < rule("poly.2") - 1e-9:
        raise ValueError(f"stacked gate contacts of {gate.p} and {gate.n} are under poly.2 apart: "
                         f"P {chain.wp} and N {chain.wn} um leave too short a strip")
    if abs(gate.shift) > rule("licon.8a") + LIC / 2 - L / 2 + 1e-9:
        raise ValueError(f"a shift of {gate.shift} um leaves the N contact's pad off its gate")
    return ([Box("poly", gate.n, x - L / 2, bottom, x + L / 2, n_pad[1].y1),
             Box("poly", gate.p, x - L / 2, p_pad[1].y0, x + L / 2, top)] + n_pad + p_pad)


def clear_of(boxes: list[Box], placed: list[Box], lower: float) -> float:
    """The least x at or above lower at which boxes, drawn about x = 0, keep their spacing from placed.

    Spacing is taken square at corners, so a shape that clears another in y by its rule may pass it in x.
    """
    x = lower
    for t in placed:
        for s in boxes:
            space = spacing(s.layer, t.layer)
            if space is None or s.net == t.net:
                continue
            if max(t.y0 - s.y1, s.y0 - t.y1) >= space - 1e-9:
                continue
            x = max(x, t.x1 + space - s.x0)
    return up(x)


def on_track(x: float) -> float:
    """The first li1 track at or right of x."""
    t = SC7T
    k = math.ceil(round((x - t.li_x0) / t.li_pitch, 6))
    return round(t.li_x0 + k * t.li_pitch, 3)


def up(value: float) -> float:
    """The next grid point at or above value."""
    grid = SC7T.grid
    return round(-(-round(value / grid, 6) // 1) * grid, 3)


def place_chains(found: list[Chain], start: float) -> float:
    """Places each chain's gates and nodes left to right; returns the right edge of the last diffusion.

    Each item takes the least x at which the diffusion rules hold (licon.11a between a gate and a
    contacted node, poly.2 between the gates around a stack node) and its strip shapes, a signal
    node's li1 column among them, keep their spacing from everything placed before.
    """
    end = rule("licon.5a") + LIC / 2
    to_gate = LIC / 2 + rule("licon.11a") + L / 2
    placed: list[Box] = []
    x_edge = start
    for chain in found:
        chain.x, chain.nodes = [], {}
        last_gate: float | None = None
        for k, item in enumerate(chain.items):
            if isinstance(item, Node):
                if not item.contacted:
                    continue
                lower = snap(x_edge + end) if last_gate is None else snap(last_gate + to_gate)
                x = clear_of(node_boxes(chain, item, 0.0), placed, lower)
                if item.pin:
                    x = on_track(x)
                chain.nodes[k] = x
                placed += node_boxes(chain, item, x)
                continue
            if last_gate is None:
                lower = snap(chain.nodes[k - 1] + to_gate)
            elif chain.items[k - 1].contacted:
                lower = snap(chain.nodes[k - 1] + to_gate)
            else:
                lower = snap(last_gate + L + rule("poly.2"))
            x = snap(clear_of(gate_boxes(chain, item, 0.0), placed, lower) + item.room)
            if item.pin:
                x = on_track(x)
            chain.x.append(x)
            placed += gate_boxes(chain, item, x)
            last_gate = x
        x_edge = snap(chain.nodes[len(chain.items) - 1] + end + rule("diff/tap.3"))
    return snap(x_edge - rule("diff/tap.3"))


def node_boxes(chain: Chain, node: Node, x: float) -> list[Box]:
    """Licons in each row of a contacted node, and li1 over them with li.5's enclosure."""
    if not node.contacted:
        return []
    out = []
    h = LIC / 2
    e = rule("li.5")
    for net, y0, y1 in ((node.n, chain.n_bot, chain.n_top), (node.p, chain.p_bot, chain.p_top)):
        ys = contact_stack_y(y0, y1, rule("licon.5c"))
        if not ys:
            raise ValueError(f"no diffusion licon fits in a {y1 - y0:.3f} um row")
        # a signal's li1 keeps li.3 from the li1 rails, moving its licons off centre where it must
        low = snap(SC7T.li_rail_width / 2 + rule("li.3") + e)
        high = snap(SC7T.height - SC7T.li_rail_width / 2 - rule("li.3") - e - LIC)
        if net not in ("VPWR", "VGND"):
            shift = max(0.0, low - ys[0]) - max(0.0, ys[-1] - high)
            ys = [snap(y + shift) for y in ys]
            if ys[0] < y0 + rule("licon.5c") - 1e-9 or ys[-1] + LIC > y1 - rule("licon.5c") + 1e-9:
                raise ValueError(f"{net}'s licons cannot keep li.3 from the rails in a {y1 - y0:.3f} um row")
        for y in ys:
            out.append(Box("licon", net, x - h, y, x + h, y + LIC))
        # li1 along x, as high as the licons, so that it keeps li.3 from a gate contact's li1 in the strip
        out.append(Box("li1", net, snap(x - h - e), ys[0], snap(x + h + e), snap(ys[-1] + LIC)))
    if node.p == node.n and node.p not in ("VPWR", "VGND"):
        # the P and N contacts of a signal node meet on one li1 column through the strip
        rows = [b for b in out if b.layer == "li1"]
        out.append(Box("li1", node.p, snap(x - h), min(b.y0 for b in rows), snap(x + h), max(b.y1 for b in rows)))
    return out



# clkp first: its contact above D's pin access has one way to met1, up through the P row
ORDER = ["clkp", "m2", "clkn", "s1", "m1", "s2", "D", "Q", "CLK"]


@dataclass
class Plan:
    chains: list[Chain]
    boxes: list[Box]
    width: float


def plan(sites: int = SITES) -> Plan:
    """Devices, gate and diffusion contacts, supply straps and pins, before routing."""
    t = SC7T
    width = snap(sites * t.site_width)
    found = chains()
    end = place_chains(found, half_spacing("diff"))
    if end + half_spacing("diff") > width + 1e-9:
        raise ValueError(f"the devices need {end + half_spacing('diff'):.3f} um, over {sites} sites")
    boxes: list[Box] = []
    for chain in found:
        left = snap(chain.nodes[0] - rule("licon.5a") - LIC / 2)
        right = snap(chain.nodes[len(chain.items) - 1] + rule("licon.5a") + LIC / 2)
        boxes.append(Box("ndiff", None, left, chain.n_bot, right, chain.n_top))
        boxes.append(Box("pdiff", None, left, chain.p_bot, right, chain.p_top))
        gates = [item for item in chain.items if isinstance(item, Gate)]
        columns = [b for gate, x in zip(gates, chain.x) for b in gate_boxes(chain, gate, x)]
        boxes += columns
        boxes += npc_boxes([b for b in columns if b.layer == "pc"],
                           [b for b in columns if b.layer in ("ndiff", "pdiff")])
        for k, item in enumerate(chain.items):
            if isinstance(item, Node) and item.contacted:
                boxes += node_boxes(chain, item, chain.nodes[k])
    boxes += straps(boxes)
    return Plan(found, boxes, width)


def npc_boxes(contacts: list[Box], wide: list[Box]) -> list[Box]:
    """npc over a chain's gate contacts, licon.15 past them, in rectangles that keep from each wider
    diffusion as far as a contact's own npc must, so that no npc lies on a gate."""
    n = rule("licon.15")
    pieces = [Box("npc", None, snap(min(b.x0 for b in contacts) - n), snap(min(b.y0 for b in contacts) - n),
                  snap(max(b.x1 for b in contacts) + n), snap(max(b.y1 for b in contacts) + n))]
    for w in wide:
        g = spacing("pc", w.layer) - n
        k0, k1, low, high = snap(w.x0 - g), snap(w.x1 + g), snap(w.y0 - g), snap(w.y1 + g)
        cut = []
        for b in pieces:
            if k0 >= b.x1 or k1 <= b.x0 or low >= b.y1 or high <= b.y0:
                cut.append(b)
                continue
            x0, x1 = max(b.x0, k0), min(b.x1, k1)
            cut += [Box("npc", None, *r) for r in ((b.x0, b.y0, k0, b.y1), (k1, b.y0, b.x1, b.y1),
                                                    (x0, b.y0, x1, low), (x0, high, x1, b.y1))
                    if r[2] > r[0] + 1e-9 and r[3] > r[1] + 1e-9]
        pieces = cut
    for b in pieces:
        if min(b.x1 - b.x0, b.y1 - b.y0) < rule("npc.1") - 1e-9:
            raise ValueError(f"npc cut around a wider diffusion is under npc.1 at {b.x0:.3f},{b.y0:.3f}")
    return pieces


def straps(boxes: list[Box]) -> list[Box]:
    """li1 as wide as a licon from each supply node's contacts to its rail."""
    out = []
    h = LIC / 2
    for b in boxes:
        if b.layer != "li1":
            continue
        x = snap((b.x0 + b.x1) / 2)
        if b.net == "VGND":
            out.append(Box("li1", "VGND", snap(x - h), 0.0, snap(x + h), b.y1))
        elif b.net == "VPWR":
            out.append(Box("li1", "VPWR", snap(x - h), b.y0, snap(x + h), SC7T.height))
    return out


DRAWN = {"ndiff": "diff", "pdiff": "diff", "poly": "poly", "licon": "licon", "pc": "licon", "li1": "li1",
         "npc": "npc", "mcon": "mcon", "met1": "met1"}


def draw_boxes(cell: gdstk.Cell, boxes: list[Box]) -> None:
    for b in boxes:
        rect(cell, DRAWN[b.layer], b.x0, b.y0, b.x1, b.y1)


# the met1 kept free round a pin's access point: the kit's mcon via landing along the met1 track,
# 0.29 by 0.23 um, which keeps met1.2 from wires on the tracks above and below
PIN_ACCESS = (0.145, 0.115)


def pin_access(p: Plan) -> list[Shape]:
    """Room for a block's router on every pin where an li1 track crosses the met1 tracks kept for pin
    access: an mcon and PIN_ACCESS of met1 round it, of the pin's own net, so that the cell's other
    nets keep their spacing from them. They are kept, never drawn."""
    half = rule("mcon.1") / 2
    found = []
    for name, b in pins(p):
        x = snap((b.x0 + b.x1) / 2)
        for y in SC7T.m1_tracks_in_cell[1:3]:
            if b.y0 - 1e-9 <= y - half and y + half <= b.y1 + 1e-9:
                found.append(Shape(MCON, name, snap(x - half), snap(y - half), snap(x + half), snap(y + half)))
                ax, ay = PIN_ACCESS
                found.append(Shape(MET1, name, snap(x - ax), snap(y - ay), snap(x + ax), snap(y + ay)))
    if len(found) != 4 * len(pins(p)):
        raise ValueError("a pin's li1 does not reach both met1 tracks kept for pin access")
    return found


def channel(p: Plan, extra: list[Box] = ()) -> Channel:
    """The router's view of a plan: its li1 shapes by net, the rails, and a grid over the cell."""
    t = SC7T
    w = p.width
    fixed = [Shape(LI1, b.net, b.x0, b.y0, b.x1, b.y1) for b in list(p.boxes) + list(extra) if b.layer == "li1"]
    hl, hm, m = t.li_rail_width / 2, t.rail_width / 2, rule("mcon.1") / 2
    for net, y in (("VGND", 0.0), ("VPWR", t.height)):
        fixed.append(Shape(LI1, net, 0.0, y - hl, w, y + hl))
        fixed.append(Shape(MET1, net, 0.0, y - hm, w, y + hm))
        for x in t.li_tracks(w):
            fixed.append(Shape(MCON, net, snap(x - m), snap(y - m), snap(x + m), snap(y + m)))
    terminals: dict[str, list[Shape]] = {}
    for s in fixed:
        if s.layer == LI1 and s.net not in (None, "VPWR", "VGND"):
            terminals.setdefault(s.net, []).append(s)
    step = 0.085
    xs = {round(half_spacing("li1") + rule("li.1") / 2 + k * step, 3)
          for k in range(int((w - 2 * half_spacing("li1") - rule("li.1")) / step) + 1)}
    ys = {round(0.34 + k * step, 3) for k in range(21)}
    # wire centres just clear of each fixed li1 shape, and at its edges and centre for access
    h, clear = rule("li.1") / 2, rule("li.3") + rule("li.1") / 2
    for s in fixed:
        if s.layer != LI1:
            continue
        ys |= {snap(s.y0 - clear), snap(s.y1 + clear)}
        xs |= {snap(s.x0 - clear), snap(s.x1 + clear)}
        if s.net not in ("VPWR", "VGND"):
            xs |= {snap((s.x0 + s.x1) / 2), snap(s.x0 + h), snap(s.x1 - h)}
            ys |= {snap((s.y0 + s.y1) / 2), snap(s.y0 + h), snap(s.y1 - h)}
    # and vias and met1 wires just clear of the room kept for pin access
    landing = rule("mcon.1") / 2 + rule("met1.5")
    for s in pin_access(p):
        if s.layer == MET1:
            for clear in (rule("met1.2") + landing, rule("met1.2") + rule("met1.1") / 2):
                xs |= {snap(s.x0 - clear), snap(s.x1 + clear)}
    xs = {x for x in xs if half_spacing("li1") + h - 1e-9 <= x <= w - half_spacing("li1") - h + 1e-9}
    xs |= set(t.li_tracks(w))
    met1_ys = list(t.m1_tracks_in_cell)
    ys |= set(met1_ys)
    return Channel(xs=sorted(xs), li1_ys=sorted(y for y in ys if 0.25 <= y <= 2.13), met1_ys=met1_ys,
                   li1_area=(half_spacing("li1"), 0.0, w - half_spacing("li1"), t.height),
                   met1_area=(half_spacing("met1"), hm + rule("met1.2"), w - half_spacing("met1"),
                              t.height - hm - rule("met1.2")),
                   fixed=fixed, terminals=terminals, kept=pin_access(p),
                   track_cost={t.m1_tracks_in_cell[1]: 1.0, t.m1_tracks_in_cell[2]: 1.0})


def pins(p: Plan) -> list[tuple[str, Box]]:
    """Each pin's li1: a pin node's column, or the CLK gate's contact, each on an li1 track."""
    found = []
    for chain in p.chains:
        gates = [item for item in chain.items if isinstance(item, Gate)]
        for gate, x in zip(gates, chain.x):
            if gate.pin:
                (li,) = [b for b in gate_boxes(chain, gate, x) if b.layer == "li1"]
                found.append((gate.n, li))
        for k, item in enumerate(chain.items):
            if isinstance(item, Node) and item.pin:
                column = node_boxes(chain, item, chain.nodes[k])[-1]
                found.append((item.n, column))
    return found


@functools.cache
def layout() -> tuple[tuple[Box, ...], tuple[tuple[str, Box], ...]]:
    """Every shape of the cell and its pins; routing takes seconds and gives the same result each time."""
    p = plan(SITES)
    result = route(channel(p), ORDER)
    boxes = p.boxes + [Box(s.layer, s.net, s.x0, s.y0, s.x1, s.y1) for s in result.shapes]
    return tuple(boxes), tuple(pins(p))


def draw() -> gdstk.Cell:
    boxes, pin_boxes = layout()
    c = new_cell(NAME, SITES)
    draw_boxes(c, list(boxes))
    for name, b in pin_boxes:
        pin(c, "li1", name, b.x0, b.y0, b.x1, b.y1)
    return c
