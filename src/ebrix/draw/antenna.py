from __future__ import annotations

import klayout.db as db

from ebrix.tech.sky130 import LAYERS

CONDUCTORS = ("sd", "poly", "licon", "li1", "mcon", "met1")
VIAS = (("sd", "licon"), ("poly", "licon"), ("licon", "li1"), ("li1", "mcon"), ("mcon", "met1"))


def _inside(region: db.Region) -> list[db.Point]:
    """One point inside each polygon, away from its edges."""
    points = []
    for poly in region.each():
        part = poly.decompose_trapezoids(db.Polygon.TD_simple)[0]
        points.append(part.bbox().center())
    return points


def areas(ly: db.Layout, cell: db.Cell, pins: dict[str, tuple[str, db.Region]]) -> dict[str, tuple[float, float]]:
    """Gate area and source/drain diffusion area (um2) on the net of each pin, as the kit's LEF counts them.

    pins maps a pin name to its metal and its shapes on that metal. The gate area is
    poly over diffusion on the net; the diffusion area is diffusion outside poly on the net.
    """
    # extract from a flat copy, so that no part of a net sits in a parent cell
    flat = db.Layout()
    flat.dbu = ly.dbu
    top = flat.create_cell(cell.name)
    top.copy_tree(cell)
    top.flatten(True)

    def region(name: str) -> db.Region:
        idx = flat.find_layer(*LAYERS[name])
        return db.Region() if idx is None else db.Region(top.begin_shapes_rec(idx)).merged()

    diff, poly = region("diff"), region("poly")
    shapes = {"sd": diff - poly, "poly": poly}
    shapes.update({name: region(name) for name in CONDUCTORS[2:]})
    # each conductor on a fresh layer, source and drain split apart by the gates
    fresh = {}
    for name in CONDUCTORS:
        fresh[name] = flat.layer()
        top.shapes(fresh[name]).insert(shapes[name])
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(flat, top, []))
    layers = {name: l2n.make_layer(idx, name) for name, idx in fresh.items()}
    for layer in layers.values():
        l2n.connect(layer)
    for a, b in VIAS:
        l2n.connect(layers[a], layers[b])
    l2n.extract_netlist()

    out = {}
    for name, (metal, pin_shapes) in pins.items():
        nets = {}
        for pt in _inside(pin_shapes):
            net = l2n.probe_net(layers[metal], pt)
            if net is not None:
                nets[net.cluster_id] = net
        gate = db.Region()
        sd = db.Region()
        for net in nets.values():
            gate += l2n.shapes_of_net(net, layers["poly"], True) & diff
            sd += l2n.shapes_of_net(net, layers["sd"], True)
        out[name] = (gate.merged().area() * ly.dbu ** 2, sd.merged().area() * ly.dbu ** 2)
    return out
