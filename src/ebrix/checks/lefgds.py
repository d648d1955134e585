from __future__ import annotations

from collections import defaultdict
from dataclasses import dataclass, field

import klayout.db as db

from ebrix.findings import Finding, um
from ebrix.library import LEF_DBU, LEF_OUTLINE, Library, LibraryCell, LibraryError
from ebrix.tech.sky130 import CUTS, LAYERS, LEF_LAYERS

CHECK = "lefgds"
METALS = ("li1", "met1", "met2", "met3", "met4", "met5")
PURPOSES = ("PIN", "OBS", "LABEL")
# conductors that join a net, each pair by overlap; a net is not followed through diffusion,
# whose shapes run under the gates, and None is the substrate, which P taps reach
CONNECTIONS: list[tuple[str | None, str | None]] = [
    *((cut, metal) for cut, metals in CUTS.items() for metal in metals),
    ("li1", "licon"), ("licon", "poly"), ("licon", "tap"), ("tap", "nwell"), ("tap", None),
]
# the substrate is drawn this far past the GDS cell's extent (10 um in LEF_DBU)
PLANE_MARGIN = 1_000_000

HELP = f"""\
Compares each cell's LEF MACRO with its GDS cell, in the LEF's frame (FOREIGN at 0,0).

SIZE and ORIGIN are held to the boundary, the profile's outline layer; a cell
with no outline is a no-boundary finding and its size is not compared.

A pin's net is the GDS shapes that carry a label of the pin's name, in the cell
itself and on a label purpose, and all that joins them: li1 through mcon, met1
and the vias to met5, li1 through licon to poly and to taps, and taps to nwell
or to pwell, which the kit does not draw and which is the plane outside nwell.
Diffusion does not join a net. Each LEF PIN shape must lie on its net on the
same layer, and each GDS pin-purpose shape on a labelled net must lie in the
LEF PIN of that name. Every GDS shape on li1 and met1 to met5 must lie in LEF
OBS or PIN shapes of its layer, and every cut (mcon, via to via4) in LEF shapes
of its own layer or of both metals it joins. A label must stand on a shape of
its layer.

GDS layers read: {', '.join(f'{name} {LAYERS[name][0]}/{LAYERS[name][1]}' for name in sorted(
    {layer for triple in LEF_LAYERS.values() for layer in triple if layer} | set(CUTS)
    | {layer for pair in CONNECTIONS for layer in pair if layer}))}.
LEF shapes read: PIN and OBS on li1, met1 to met5, nwell, pwell and the cuts;
shapes on any other layer are a layer-unread finding.
"""


@dataclass
class LefShapes:
    """One MACRO's shapes by LEF layer, in LEF_DBU."""
    pins: dict[str, dict[str, db.Region]] = field(default_factory=lambda: defaultdict(dict))
    obs: dict[str, db.Region] = field(default_factory=dict)
    unread: dict[str, set[str]] = field(default_factory=lambda: defaultdict(set))

    def all(self, layer: str) -> db.Region:
        region = self.obs.get(layer, db.Region()).dup()
        for shapes in self.pins.get(layer, {}).values():
            region += shapes
        return region.merged()


def lef_shapes(cell: LibraryCell) -> LefShapes:
    layout, macro = cell.lef.layout, cell.lef.cell
    out = LefShapes()
    for index in layout.layer_indexes():
        name = layout.get_info(index).name
        if name == LEF_OUTLINE:
            continue
        layer, _, purpose = name.rpartition(".") if "." in name else (name, "", "")
        if purpose == "LABEL":
            continue
        if layer not in LEF_LAYERS and layer not in CUTS or purpose not in PURPOSES:
            if not db.Region(macro.begin_shapes_rec(index)).is_empty():
                out.unread[layer].add(purpose or "no purpose")
            continue
        if purpose == "OBS":
            out.obs[layer] = db.Region(macro.begin_shapes_rec(index)).merged()
            continue
        pins: dict[str, db.Region] = defaultdict(db.Region)
        shapes = macro.begin_shapes_rec(index)
        while not shapes.at_end():
            shape = shapes.shape()
            if shape.is_box() or shape.is_polygon() or shape.is_path():
                pin = shape.property(1)
                pins["" if pin is None else str(pin)].insert(shape.polygon.transformed(shapes.trans()))
            shapes.next()
        out.pins[layer] = {pin: region.merged() for pin, region in pins.items()}
    return out


class GdsShapes:
    """One cell's GDS shapes, flattened, and its own labels, by layer name, scaled to LEF_DBU."""

    def __init__(self, cell: LibraryCell):
        layout = cell.gds.layout
        scale = layout.dbu / LEF_DBU
        if abs(scale - round(scale)) > 1e-6:
            raise LibraryError(f"{cell.gds.path}: database unit {layout.dbu} um is no whole multiple of {LEF_DBU} um")
        self.trans = db.ICplxTrans(float(round(scale)), 0, False, 0, 0)
        self.layout, self.cell = layout, cell.gds.cell
        self._regions: dict[str | None, db.Region] = {}
        self._labels: dict[str, dict[str, list[db.Text]]] = {}

    def region(self, name: str | None) -> db.Region:
        """The merged shapes of a layer; None is the substrate, the plane outside nwell."""
        if name not in self._regions:
            if name is None:
                plane = self.cell.bbox().transformed(self.trans).enlarged(PLANE_MARGIN, PLANE_MARGIN)
                self._regions[name] = db.Region(plane) - self.region("nwell")
            elif name == "poly":
                # poly under a resistor mark is a resistor's body (the kit's conb_1 ties HI and LO
                # to the rails so), which the netlist keeps as two nets
                marks = self._read("poly.res") + self._read("poly.short")
                self._regions[name] = (self._read(name) - marks).merged()
            else:
                self._regions[name] = self._read(name)
        return self._regions[name]

    def _read(self, name: str) -> db.Region:
        index = self.layout.find_layer(*LAYERS[name])
        shapes = db.Region() if index is None else db.Region(self.cell.begin_shapes_rec(index))
        return shapes.transformed(self.trans).merged()

    def own(self, name: str) -> db.Region:
        """The merged shapes of a layer in the cell itself; a pin shape inside a placed cell marks that cell's pin."""
        key = f"own {name}"
        if key not in self._regions:
            index = self.layout.find_layer(*LAYERS[name])
            shapes = db.Region() if index is None else db.Region(self.cell.shapes(index))
            self._regions[key] = shapes.transformed(self.trans).merged()
        return self._regions[key]

    def labels(self, name: str) -> dict[str, list[db.Text]]:
        """The cell's own labels on a layer by text; a label inside a placed cell names that cell's net."""
        if name not in self._labels:
            index = self.layout.find_layer(*LAYERS[name])
            found: dict[str, list[db.Text]] = defaultdict(list)
            if index is not None:
                for text in db.Texts(self.cell.shapes(index)).transformed(self.trans).each():
                    found[text.string].append(text)
            self._labels[name] = found
        return self._labels[name]

    def net(self, name: str) -> dict[str | None, db.Region] | None:
        """The shapes of the net labelled name by layer; None when no label of the cell has that name."""
        net: dict[str | None, db.Region] = {layer: db.Region() for pair in CONNECTIONS for layer in pair}
        seeded = False
        for shape_layer, _, label_layer in LEF_LAYERS.values():
            texts = self.labels(label_layer).get(name)
            if texts:
                net[shape_layer] = (net[shape_layer] + self.region(shape_layer).interacting(db.Texts(texts))).merged()
                seeded = True
        if not seeded:
            return None
        grown = True
        while grown:
            grown = False
            for one, other in CONNECTIONS:
                for source, target in ((one, other), (other, one)):
                    found = self.region(target).overlapping(net[source])
                    if found.count() > net[target].count():
                        net[target] = (net[target] + found).merged()
                        grown = True
        return net


def _size(box: db.Box) -> str:
    return f"{um(box.width() * LEF_DBU)} x {um(box.height() * LEF_DBU)} um"


def _pieces(region: db.Region) -> list[db.Box]:
    return sorted((polygon.bbox() for polygon in region.merged().each()), key=lambda b: (b.left, b.bottom))


def _number(name: str) -> str:
    ln, dt = LAYERS[name]
    return f"{ln}/{dt}"


def _shape(layer: str) -> str:
    shape_layer = LEF_LAYERS[layer][0]
    return _number(shape_layer) if shape_layer else "outside nwell"


def outline(cell: LibraryCell, gds: GdsShapes) -> list[Finding]:
    """SIZE and ORIGIN against the boundary; with no boundary the reader's finding stands alone."""
    lef = cell.lef.outline
    # KLayout reads a MACRO with no SIZE as a box of no area at the origin
    if lef.empty() or lef.area() == 0:
        return [Finding(CHECK, cell.name, "no-size", "the MACRO has no SIZE, or one of no area")]
    if cell.boundary is None:
        return []
    box = cell.boundary.transformed(gds.trans)
    out = []
    if (lef.width(), lef.height()) != (box.width(), box.height()):
        out.append(Finding(CHECK, cell.name, "size", f"LEF SIZE is {_size(lef)}, the GDS boundary {_size(box)}",
                           at=(lef.right * LEF_DBU, lef.top * LEF_DBU)))
    if (lef.left, lef.bottom) != (box.left, box.bottom):
        out.append(Finding(CHECK, cell.name, "origin",
                           f"LEF ORIGIN puts the lower left corner at {um(lef.left * LEF_DBU)},{um(lef.bottom * LEF_DBU)}"
                           f" um, the GDS boundary's is at {um(box.left * LEF_DBU)},{um(box.bottom * LEF_DBU)} um",
                           at=(lef.left * LEF_DBU, lef.bottom * LEF_DBU)))
    return out


def pins(cell: LibraryCell, lef: LefShapes, gds: GdsShapes) -> list[Finding]:
    """Each LEF PIN on the GDS net of its label, and each labelled GDS pin shape in the LEF PIN."""
    out = []
    names = set()
    for layer, (shape_layer, _, label_layer) in LEF_LAYERS.items():
        for name, texts in gds.labels(label_layer).items():
            names.add(name)
            for text in db.Texts(texts).not_interacting(gds.region(shape_layer)).each():
                out.append(Finding(CHECK, cell.name, "label-off-shape", f"label on no {layer} shape ({_shape(layer)})",
                                   pin=name, at=(text.x * LEF_DBU, text.y * LEF_DBU)))
    nets: dict[str, dict[str | None, db.Region] | None] = {}
    for layer in (*LEF_LAYERS, *CUTS):
        shape_layer, pin_layer, _ = LEF_LAYERS.get(layer, (layer, None, None))
        lef_pins = lef.pins.get(layer, {})
        for name in sorted(set(lef_pins) | names):
            shapes = lef_pins.get(name, db.Region())
            if name == "":
                out.append(Finding(CHECK, cell.name, "layer-unread", f"LEF PIN shapes on {layer} with no pin name"))
                continue
            if name not in nets:
                nets[name] = gds.net(name)
            if nets[name] is None:
                out.append(Finding(CHECK, cell.name, "pin-no-label",
                                   f"LEF PIN has {layer} shapes, but the GDS cell has no label {name} to find its net by",
                                   pin=name))
                continue
            net = nets[name][shape_layer]
            for box in _pieces(shapes - net):
                out.append(Finding(CHECK, cell.name, "pin-not-in-gds",
                                   f"LEF PIN shape on {layer}, {_size(box)}, is off the GDS {layer} of its net",
                                   pin=name, at=(box.left * LEF_DBU, box.bottom * LEF_DBU)))
            if pin_layer is None:
                continue
            where = f"LEF PIN {name}" if not shapes.is_empty() else f"LEF, which has no PIN {name} on {layer}"
            for box in _pieces(gds.own(pin_layer).overlapping(net) - shapes):
                out.append(Finding(CHECK, cell.name, "pin-not-in-lef",
                                   f"GDS {layer} pin shape ({_number(pin_layer)}), {_size(box)}, is not in the {where}",
                                   pin=name, at=(box.left * LEF_DBU, box.bottom * LEF_DBU)))
    return out


def coverage(cell: LibraryCell, lef: LefShapes, gds: GdsShapes) -> list[Finding]:
    """Every GDS metal shape in LEF OBS or PIN shapes of its layer; a cut may lie in both its metals instead."""
    out = []
    for layer in METALS:
        for box in _pieces(gds.region(layer) - lef.all(layer)):
            out.append(Finding(CHECK, cell.name, "not-in-lef",
                               f"GDS {layer} ({_number(layer)}), {_size(box)}, is in no LEF OBS or PIN on {layer}",
                               at=(box.left * LEF_DBU, box.bottom * LEF_DBU)))
    for cut, (below, above) in CUTS.items():
        rest = gds.region(cut) - lef.all(cut)
        for box in _pieces(rest - (lef.all(below) & lef.all(above))):
            out.append(Finding(CHECK, cell.name, "not-in-lef",
                               f"GDS {cut} ({_number(cut)}), {_size(box)}, is in no LEF shape on {cut}"
                               f" nor in LEF shapes on both {below} and {above}",
                               at=(box.left * LEF_DBU, box.bottom * LEF_DBU)))
    return out


def compare(cell: LibraryCell) -> list[Finding]:
    lef = lef_shapes(cell)
    gds = GdsShapes(cell)
    out = [Finding(CHECK, cell.name, "layer-unread",
                   f"LEF shapes on {layer} ({' '.join(sorted(purposes))}), which lefgds has no GDS layer for")
           for layer, purposes in sorted(lef.unread.items())]
    return out + outline(cell, gds) + pins(cell, lef, gds) + coverage(cell, lef, gds)


def run(library: Library) -> list[Finding]:
    out = list(library.findings)
    for cell in library.cells.values():
        if cell.gds is not None and cell.lef is not None:
            out += compare(cell)
    return out
