from __future__ import annotations

import heapq
import itertools
from dataclasses import dataclass, field

from ebrix.draw.primitives import snap
from ebrix.tech.sky130 import rule

LI1, MET1, MCON = "li1", "met1", "mcon"
EPS = 1e-6


class RouteError(RuntimeError):
    """A net that cannot be routed, or a routed result that breaks a rule: never a partial cell."""


@dataclass(frozen=True)
class Shape:
    layer: str
    net: str | None
    x0: float
    y0: float
    x1: float
    y1: float

    def gap(self, other: Shape) -> float:
        """Corner-to-corner distance taken square, as Magic's spacing checks take it; negative when they overlap."""
        return max(other.x0 - self.x1, self.x0 - other.x1, other.y0 - self.y1, self.y0 - other.y1)


@dataclass(frozen=True)
class Rules:
    li_width: float = rule("li.1")
    li_space: float = rule("li.3")
    li_area: float = rule("li.6")
    m1_width: float = rule("met1.1")
    m1_space: float = rule("met1.2")
    m1_area: float = rule("met1.6")
    mcon: float = rule("mcon.1")
    mcon_space: float = rule("mcon.2")
    m1_enclosure: float = rule("met1.4")
    m1_enclosure_end: float = rule("met1.5")

    def width(self, layer: str) -> float:
        return self.li_width if layer == LI1 else self.m1_width

    def space(self, layer: str) -> float:
        return {LI1: self.li_space, MET1: self.m1_space, MCON: self.mcon_space}[layer]


@dataclass
class Channel:
    """The routing problem of one cell: where wires may run, what is drawn already, and what to join.

    li1 runs on any (x, y) of xs by li1_ys; met1 runs along met1_ys and crosses between them on any x.
    Each fixed shape belongs to a net (or None: an obstacle). A terminal is a fixed li1 shape of its net;
    a net is routed when all its terminals are joined.
    """
    xs: list[float]
    li1_ys: list[float]
    met1_ys: list[float]
    li1_area: tuple[float, float, float, float]
    met1_area: tuple[float, float, float, float]
    fixed: list[Shape] = field(default_factory=list)
    terminals: dict[str, list[Shape]] = field(default_factory=dict)
    # room kept for something drawn later, such as a block's via onto a pin: routed wires keep their
    # spacing from it, but it is no part of the cell and is not judged with it
    kept: list[Shape] = field(default_factory=list)
    # a track that costs this much more per um, e.g. met1 tracks kept for pin access
    track_cost: dict[float, float] = field(default_factory=dict)
    via_cost: float = 1.0
    rules: Rules = field(default_factory=Rules)


Node = tuple[str, int, int]


@dataclass
class Route:
    shapes: list[Shape]
    nets: dict[str, list[Shape]]
    met1_trunks: dict[str, int]


class Router:
    def __init__(self, channel: Channel):
        self.c = channel
        self.r = channel.rules
        self.shapes: list[Shape] = list(channel.fixed) + list(channel.kept)
        self.added: dict[str, list[Shape]] = {}
        self.paths: dict[str, list[Node]] = {}
        # cost per node that rip-up adds, so that a net moved aside stays out of the way
        self.penalty: dict[Node, float] = {}
        self.ignore: frozenset[str] = frozenset()

    # geometry of a step

    def wire(self, layer: str, net: str, a: tuple[float, float], b: tuple[float, float]) -> Shape:
        h = self.r.width(layer) / 2
        return Shape(layer, net, snap(min(a[0], b[0]) - h), snap(min(a[1], b[1]) - h),
                     snap(max(a[0], b[0]) + h), snap(max(a[1], b[1]) + h))

    def via(self, net: str, x: float, y: float) -> list[Shape]:
        """The mcon, the li1 under it and a met1 landing, met1.5 past it in x and met1.4 in y.

        The landing lies along the met1 tracks, so that one on 0.51 or 1.87 keeps met1.2 from the rails.
        """
        h = self.r.mcon / 2
        ex, ey = self.r.m1_enclosure_end, self.r.m1_enclosure
        return [Shape(MCON, net, snap(x - h), snap(y - h), snap(x + h), snap(y + h)),
                Shape(LI1, net, snap(x - h), snap(y - h), snap(x + h), snap(y + h)),
                Shape(MET1, net, snap(x - h - ex), snap(y - h - ey), snap(x + h + ex), snap(y + h + ey))]

    def inside(self, s: Shape) -> bool:
        x0, y0, x1, y1 = self.c.li1_area if s.layer in (LI1, MCON) else self.c.met1_area
        return s.x0 >= x0 - EPS and s.y0 >= y0 - EPS and s.x1 <= x1 + EPS and s.y1 <= y1 + EPS

    def legal(self, new: list[Shape]) -> bool:
        for s in new:
            if not self.inside(s):
                return False
            space = self.r.space(s.layer)
            for t in self.shapes:
                if t.layer != s.layer or t.net in self.ignore:
                    continue
                # mcons keep mcon.2 from every mcon, their own net's too
                if t.net == s.net and s.layer != MCON:
                    continue
                if t.net == s.net and s.layer == MCON and s == t:
                    continue
                if s.gap(t) < space - EPS:
                    return False
        return True

    # the search

    def point(self, node: Node) -> tuple[float, float]:
        layer, i, j = node
        return self.c.xs[i], (self.c.li1_ys if layer == LI1 else self.c.met1_ys)[j]

    def access(self, pad: Shape) -> list[Node]:
        """li1 nodes whose wire square lies wholly inside the pad."""
        h = self.r.li_width / 2
        found = []
        for i, x in enumerate(self.c.xs):
            for j, y in enumerate(self.c.li1_ys):
                if pad.x0 - EPS <= x - h and x + h <= pad.x1 + EPS and pad.y0 - EPS <= y - h and y + h <= pad.y1 + EPS:
                    found.append((LI1, i, j))
        return found

    def neighbours(self, net: str, node: Node):
        layer, i, j = node
        here = self.point(node)
        ys = self.c.li1_ys if layer == LI1 else self.c.met1_ys
        steps = [(i + 1, j), (i - 1, j), (i, j + 1), (i, j - 1)]
        for ni, nj in steps:
            if not (0 <= ni < len(self.c.xs) and 0 <= nj < len(ys)):
                continue
            there = (self.c.xs[ni], ys[nj])
            shape = self.wire(layer, net, here, there)
            length = abs(there[0] - here[0]) + abs(there[1] - here[1])
            cost = length
            if layer == MET1 and nj == j:
                cost *= 1 + self.c.track_cost.get(ys[j], 0.0)
            yield (layer, ni, nj), [shape], cost
        # a via lands where a met1 track and an li1 row share a y
        other = MET1 if layer == LI1 else LI1
        other_ys = self.c.met1_ys if other == MET1 else self.c.li1_ys
        for nj, y in enumerate(other_ys):
            if abs(y - here[1]) < EPS:
                yield (other, i, nj), self.via(net, *here), self.c.via_cost

    def search(self, net: str, sources: set[Node], targets: set[Node]) -> list[tuple[Node, list[Shape]]]:
        goal = [self.point(t) for t in targets]

        def estimate(node: Node) -> float:
            x, y = self.point(node)
            return min(abs(x - gx) + abs(y - gy) for gx, gy in goal)

        order = itertools.count()
        frontier = [(estimate(s), next(order), 0.0, s) for s in sorted(sources)]
        heapq.heapify(frontier)
        best = {s: 0.0 for s in sources}
        came: dict[Node, tuple[Node, list[Shape]]] = {}
        while frontier:
            _, _, cost, node = heapq.heappop(frontier)
            if cost > best.get(node, float("inf")) + EPS:
                continue
            if node in targets:
                path = []
                while node in came:
                    previous, shapes = came[node]
                    path.append((node, shapes))
                    node = previous
                return list(reversed(path))
            for nxt, shapes, step in self.neighbours(net, node):
                total = cost + step + self.penalty.get(nxt, 0.0)
                if total >= best.get(nxt, float("inf")) - EPS:
                    continue
                if not self.legal(shapes):
                    continue
                best[nxt] = total
                came[nxt] = (node, shapes)
                heapq.heappush(frontier, (total + estimate(nxt), next(order), total, nxt))
        raise RouteError(f"net {net}: no legal path between its pieces")

    def route_net(self, net: str) -> None:
        pads = self.c.terminals.get(net, [])
        if len(pads) < 2:
            return
        reach = []
        for pad in pads:
            nodes = set(self.access(pad))
            if not nodes:
                raise RouteError(f"net {net}: its {pad.layer} shape at {pad.x0:.3f},{pad.y0:.3f} holds no grid point")
            reach.append(nodes)
        tree = set(reach[0])
        left = list(range(1, len(reach)))
        self.added.setdefault(net, [])
        while left:
            # join the nearest remaining terminal first
            def distance(k: int) -> float:
                return min(abs(self.point(a)[0] - self.point(b)[0]) + abs(self.point(a)[1] - self.point(b)[1])
                           for a in tree for b in reach[k])
            k = min(left, key=lambda k: (distance(k), k))
            left.remove(k)
            if tree & reach[k]:
                tree |= reach[k]
                continue
            try:
                path = self.search(net, tree, reach[k])
            except RouteError:
                pad = pads[k]
                raise RouteError(f"net {net}: no legal path to its shape at {pad.x0:.3f},{pad.y0:.3f} "
                                 f"{pad.x1:.3f},{pad.y1:.3f}") from None
            for node, shapes in path:
                for s in shapes:
                    self.shapes.append(s)
                    self.added[net].append(s)
                tree.add(node)
                self.paths.setdefault(net, []).append(node)
            tree |= reach[k]

    def rip_up(self, net: str) -> None:
        gone = set(map(id, self.added.pop(net, [])))
        self.shapes = [s for s in self.shapes if id(s) not in gone]
        self.paths.pop(net, None)

    def blockers(self, net: str) -> tuple[list[str], list[Node]]:
        """The nets in the way of this one: it is routed past the drawn shapes alone and taken up again."""
        others = frozenset(self.added) - {net}
        self.ignore = others
        try:
            self.route_net(net)
        finally:
            self.ignore = frozenset()
        shapes, nodes = self.added.get(net, []), self.paths.get(net, [])
        found = set()
        for s in shapes:
            for t in self.shapes:
                if t.net in others and t.layer == s.layer and s.gap(t) < self.r.space(s.layer) - EPS:
                    found.add(t.net)
        self.rip_up(net)
        return sorted(found), nodes


def coalesce(shapes: list[Shape]) -> list[Shape]:
    """Joins rectangles of one net and layer that continue one another in a straight line."""
    out: list[Shape] = []
    for s in shapes:
        for k, t in enumerate(out):
            if (t.layer, t.net) != (s.layer, s.net):
                continue
            if abs(t.y0 - s.y0) < EPS and abs(t.y1 - s.y1) < EPS and s.x0 <= t.x1 + EPS and t.x0 <= s.x1 + EPS:
                out[k] = Shape(s.layer, s.net, min(s.x0, t.x0), s.y0, max(s.x1, t.x1), s.y1)
                break
            if abs(t.x0 - s.x0) < EPS and abs(t.x1 - s.x1) < EPS and s.y0 <= t.y1 + EPS and t.y0 <= s.y1 + EPS:
                out[k] = Shape(s.layer, s.net, s.x0, min(s.y0, t.y0), s.x1, max(s.y1, t.y1))
                break
        else:
            out.append(s)
    return out if len(out) == len(shapes) else coalesce(out)


def route(channel: Channel, order: list[str], rip_ups: int | None = None) -> Route:
    """Routes the nets in the given order, ripping up the nets in the way of one that fails.

    A failed net is routed past the drawn shapes alone; the nets its path crosses are taken up,
    their way there made dearer, and routed again after it. At most rip_ups (default: five per
    net) rip-ups are made; a net with no path even alone fails at once.
    """
    unknown = [net for net in channel.terminals if net not in order]
    if unknown:
        raise RouteError(f"no place in the routing order for {', '.join(unknown)}")
    limit = 5 * len(order) if rip_ups is None else rip_ups
    router = Router(channel)
    queue = list(order)
    made = 0
    while queue:
        net = queue.pop(0)
        try:
            router.route_net(net)
            continue
        except RouteError as exc:
            failure = str(exc)
        router.rip_up(net)
        if "holds no grid point" in failure:
            raise RouteError(failure)
        in_the_way, nodes = router.blockers(net)
        if not in_the_way or made >= limit:
            raise RouteError(failure + (f" after {made} rip-ups" if made else ""))
        made += 1
        for node in nodes:
            router.penalty[node] = router.penalty.get(node, 0.0) + 1.0
        for other in in_the_way:
            router.rip_up(other)
        queue = [net] + in_the_way + [n for n in queue if n not in in_the_way]
    nets = {net: coalesce(router.added.get(net, [])) for net in order}
    shapes = [s for net in order for s in nets[net]]
    faults = violations(channel.fixed + shapes, channel.rules)
    if faults:
        raise RouteError("the routed shapes break the rules: " + "; ".join(faults[:5]))
    trunks = {net: sum(1 for s in nets[net] if s.layer == MET1 and s.x1 - s.x0 > s.y1 - s.y0) for net in order}
    return Route(shapes, nets, trunks)


def violations(shapes: list[Shape], rules: Rules = Rules()) -> list[str]:
    """Width, spacing, notch and area faults of merged li1, met1 and mcon, and nets that touch.

    Spacing is taken square at corners, as Magic takes it, so a result that passes here is
    no closer than the kit's rules anywhere.
    """
    import klayout.db as db

    dbu = 0.001
    out = []
    by_layer: dict[str, dict[str | None, db.Region]] = {}
    for s in shapes:
        box = db.Box(round(s.x0 / dbu), round(s.y0 / dbu), round(s.x1 / dbu), round(s.y1 / dbu))
        by_layer.setdefault(s.layer, {}).setdefault(s.net, db.Region()).insert(box)
    limits = {LI1: (rules.li_width, rules.li_space, rules.li_area),
              MET1: (rules.m1_width, rules.m1_space, rules.m1_area),
              MCON: (rules.mcon, rules.mcon_space, 0.0)}
    for layer, nets in by_layer.items():
        width, space, area = limits[layer]
        merged = {net: region.merged() for net, region in nets.items()}
        everything = db.Region()
        for region in merged.values():
            everything += region
        for pair in everything.merged().width_check(round(width / dbu), False, db.Metrics.Square).each():
            out.append(f"{layer} narrower than {width} um at {pair.first.p1.x * dbu:.3f},{pair.first.p1.y * dbu:.3f}")
        for pair in everything.merged().space_check(round(space / dbu), False, db.Metrics.Square).each():
            out.append(f"{layer} closer than {space} um at {pair.first.p1.x * dbu:.3f},{pair.first.p1.y * dbu:.3f}")
        names = [n for n in merged if n is not None]
        for a, b in itertools.combinations(names, 2):
            if not (merged[a] & merged[b]).is_empty() or not merged[a].interacting(merged[b]).is_empty():
                out.append(f"{layer} of {a} touches {b}")
        if area:
            for polygon in everything.merged().each():
                if polygon.area() * dbu * dbu < area - EPS:
                    box = polygon.bbox()
                    out.append(f"{layer} piece under {area} um2 at {box.left * dbu:.3f},{box.bottom * dbu:.3f}")
    return out
