from __future__ import annotations

import re
from pathlib import Path

import gdstk
import klayout.db as db
import pytest

from ebrix.cells import GENERATORS, by_name, fill
from ebrix.draw.primitives import rect
from ebrix.tech.sky130 import LAYERS

ROOT = Path(__file__).resolve().parents[1]
SPICE = ROOT / "lib" / "spice"
RAILS = {"VPWR", "VGND"}


class DeviceError(Exception):
    """A schematic or layout that cannot be read into devices."""


def _um(text: str) -> float:
    m = re.fullmatch(r"([0-9]*\.?[0-9]+(?:e[+-]?[0-9]+)?)(u|n)?", text, re.IGNORECASE)
    if not m:
        raise DeviceError(f"cannot read the number {text!r}")
    v = float(m.group(1))
    return round(v / 1000 if (m.group(2) or "").lower() == "n" else v, 4)


def schematic_devices(path: Path) -> list[dict]:
    """Each transistor of the file's one subcircuit: name, nets d g s b, kind, w and l in um."""
    try:
        raw = Path(path).read_text().splitlines()
    except OSError as exc:
        raise DeviceError(f"cannot read {path}: {exc}") from None
    lines: list[str] = []
    for line in raw:
        s = line.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+"):
            if not lines:
                raise DeviceError(f"{path}: a continuation line with nothing before it")
            lines[-1] += " " + s[1:]
        else:
            lines.append(s)
    if not any(s.lower().startswith(".subckt") for s in lines):
        raise DeviceError(f"{path}: no .subckt")
    out = []
    for s in lines:
        words = s.split()
        if not words[0].lower().startswith("x"):
            continue
        plain = [w for w in words if "=" not in w]
        params = dict(w.lower().split("=", 1) for w in words if "=" in w)
        if len(plain) != 6:
            raise DeviceError(f"{path}: {words[0]} needs four nets and a model")
        if set(params) - {"w", "l"}:
            raise DeviceError(f"{path}: {words[0]} has parameters this reader does not take: {sorted(params)}")
        if "w" not in params or "l" not in params:
            raise DeviceError(f"{path}: {words[0]} has no w= or l=")
        model = plain[5].lower()
        kind = "n" if "nfet" in model else "p" if "pfet" in model else None
        if kind is None:
            raise DeviceError(f"{path}: {words[0]} model {plain[5]} is no transistor")
        out.append({"name": words[0], "nets": plain[1:5], "kind": kind,
                    "w": _um(params["w"]), "l": _um(params["l"])})
    return out


def _region(ly: db.Layout, cell: db.Cell, layer: str) -> db.Region:
    idx = ly.find_layer(*LAYERS[layer])
    return db.Region() if idx is None else db.Region(cell.begin_shapes_rec(idx)).merged()


def drawn_devices(gds: Path, name: str) -> list[tuple[str, float, float]]:
    """(kind, w, l) of each gate of the drawn cell: diffusion under poly, P inside the nwell."""
    ly = db.Layout()
    try:
        ly.read(str(gds))
    except Exception as exc:
        raise DeviceError(f"cannot read {gds}: {exc}") from None
    cell = ly.cell(name)
    if cell is None:
        raise DeviceError(f"{gds}: no cell {name}")
    diff, poly, nwell = (_region(ly, cell, x) for x in ("diff", "poly", "nwell"))
    source_drain = diff - poly
    out = []
    for gate in (diff & poly).each():
        if not gate.is_box():
            raise DeviceError(f"{name}: a gate that is not a rectangle at {gate.bbox()}")
        b = gate.bbox()
        sides = db.Region(db.Box(b.left - 1, b.bottom, b.right + 1, b.top))
        across_x = not (sides & source_drain).is_empty()
        w, l = (b.height(), b.width()) if across_x else (b.width(), b.height())
        kind = "p" if not (db.Region(b) & nwell).is_empty() else "n"
        out.append((kind, round(w * ly.dbu, 4), round(l * ly.dbu, 4)))
    return sorted(out)


def _write(cell: gdstk.Cell, path: Path) -> Path:
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    lib.add(cell)
    lib.write_gds(str(path))
    return path


def _sizes(devices: list[dict]) -> list[tuple[str, float, float]]:
    return sorted((d["kind"], d["w"], d["l"]) for d in devices)


# signoff's lvs judges the match; this only catches a generator and its schematic drifting apart
@pytest.mark.parametrize("gen", GENERATORS, ids=lambda g: g.NAME)
def test_drawn_devices_match_the_schematic(gen, tmp_path):
    gds = _write(gen.draw(), tmp_path / f"{gen.NAME}.gds")
    assert drawn_devices(gds, gen.NAME) == _sizes(schematic_devices(SPICE / f"{gen.NAME}.spice"))


def pin_contacts(gds: Path, name: str) -> dict[str, set[str]]:
    """For each labelled pin, the licons its li1 and met1 reach: 'n' or 'p' on diffusion, 'gate' on poly."""
    ly = db.Layout()
    ly.read(str(gds))
    cell = ly.cell(name)
    li1, mcon, met1, licon, poly, diff, nwell = (_region(ly, cell, x) for x in
                                                 ("li1", "mcon", "met1", "licon", "poly", "diff", "nwell"))
    kinds = {"n": (licon & diff) - nwell, "p": licon & diff & nwell, "gate": licon & poly}
    out: dict[str, set[str]] = {}
    for metal in ("li1", "met1"):
        for shape in cell.shapes(ly.layer(*LAYERS[f"{metal}.label"])).each():
            text = db.Texts(shape.text)
            net = {"li1": db.Region(), "met1": db.Region()}
            net[metal] = (li1 if metal == "li1" else met1).interacting(text)
            # the net grows through mcon until no li1 or met1 shape joins it
            while True:
                vias = mcon.interacting(net["li1"]) + mcon.interacting(net["met1"])
                grown = {"li1": (net["li1"] + li1.interacting(vias)).merged(),
                         "met1": (net["met1"] + met1.interacting(vias)).merged()}
                if all(grown[m].count() == net[m].count() for m in net):
                    break
                net = grown
            found = {kind for kind, region in kinds.items() if not (region & net["li1"]).is_empty()}
            out[shape.text.string] = out.get(shape.text.string, set()) | found
    return out


def net_contacts(devices: list[dict]) -> dict[str, set[str]]:
    """For each net of the schematic, what it meets: 'n' or 'p' as source or drain, 'gate'."""
    out: dict[str, set[str]] = {}
    for d in devices:
        drain, gate, source, _ = d["nets"]
        for net, kind in ((drain, d["kind"]), (source, d["kind"]), (gate, "gate")):
            out.setdefault(net, set()).add(kind)
    return out


# each pin reaches the contacts its schematic net needs and no other: a pin bar on
# another node's track, or on a track that meets no licon, is caught here before lvs
@pytest.mark.parametrize("gen", GENERATORS, ids=lambda g: g.NAME)
def test_each_pin_reaches_the_contacts_of_its_net(gen, tmp_path):
    found = pin_contacts(_write(gen.draw(), tmp_path / f"{gen.NAME}.gds"), gen.NAME)
    wanted = net_contacts(schematic_devices(SPICE / f"{gen.NAME}.spice"))
    assert {pin: found.get(pin) for pin, _, _ in gen.PORTS} == {pin: wanted.get(pin, set()) for pin, _, _ in gen.PORTS}


# a gate 0.42 um wide and 0.15 um long, with the current across x and across y
@pytest.mark.parametrize("poly,diff", [
    ((0.30, -0.13, 0.45, 0.55), (0.0, 0.0, 0.75, 0.42)),
    ((-0.13, 0.30, 0.55, 0.45), (0.0, 0.0, 0.42, 0.75)),
])
def test_gate_width_is_taken_across_the_current(tmp_path, poly, diff):
    cell = gdstk.Cell("probe")
    rect(cell, "poly", *poly)
    rect(cell, "diff", *diff)
    assert drawn_devices(_write(cell, tmp_path / "probe.gds"), "probe") == [("n", 0.42, 0.15)]


def _plant_width(src: Path, dst: Path, device: str, w: str) -> Path:
    """Deliberate test bug: the copy gives one device another width."""
    text, n = re.subn(rf"^({device} .*?w=)\S+", rf"\g<1>{w}", src.read_text(), count=1, flags=re.M)
    assert n == 1
    dst.write_text(text)
    return dst


# one grid step (0.005 um) under the drawn width is a mismatch; the drawn width is none
@pytest.mark.parametrize("w,caught", [("0.515", True), ("0.52", False)])
def test_a_changed_width_is_caught(tmp_path, w, caught):
    gen = by_name()["ebrix_sc7t__buf_2"]
    gds = _write(gen.draw(), tmp_path / "buf_2.gds")
    spice = _plant_width(SPICE / f"{gen.NAME}.spice", tmp_path / "buf_2.spice", "XMN2", w)
    assert (drawn_devices(gds, gen.NAME) != _sizes(schematic_devices(spice))) is caught


def test_a_missing_finger_is_caught(tmp_path):
    gen = by_name()["ebrix_sc7t__buf_2"]
    gds = _write(gen.draw(), tmp_path / "buf_2.gds")
    text = (SPICE / f"{gen.NAME}.spice").read_text()
    # deliberate test bug: the copy loses one output finger
    (tmp_path / "buf_2.spice").write_text(re.sub(r"^XMP2 .*\n", "", text, flags=re.M))
    assert drawn_devices(gds, gen.NAME) != _sizes(schematic_devices(tmp_path / "buf_2.spice"))


@pytest.mark.parametrize("text,match", [
    (".subckt c A Y VPWR VGND\nXM0 Y A VGND VGND sky130_fd_pr__nfet_01v8 l=0.15\n.ends\n", "no w="),
    (".subckt c A Y VPWR VGND\nXM0 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.5x l=0.15\n.ends\n", "cannot read"),
    (".subckt c A Y VPWR VGND\nXM0 Y A VGND sky130_fd_pr__nfet_01v8 w=0.5 l=0.15\n.ends\n", "four nets"),
    (".subckt c A Y VPWR VGND\nXM0 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=2\n.ends\n", "parameters"),
    ("XM0 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.5 l=0.15\n", "no .subckt"),
])
def test_garbled_schematics_fail(tmp_path, text, match):
    (tmp_path / "c.spice").write_text(text)
    with pytest.raises(DeviceError, match=match):
        schematic_devices(tmp_path / "c.spice")


def test_missing_inputs_fail(tmp_path):
    with pytest.raises(DeviceError, match="cannot read"):
        schematic_devices(tmp_path / "absent.spice")
    with pytest.raises(DeviceError, match="cannot read"):
        drawn_devices(tmp_path / "absent.gds", "x")
    gds = _write(fill.FILL_1.draw(), tmp_path / "fill.gds")
    with pytest.raises(DeviceError, match="no cell"):
        drawn_devices(gds, "ebrix_sc7t__fill_9")


def device_layers(gds: Path, name: str) -> list[str]:
    """Layers among diff, poly and licon that hold a shape in the cell."""
    ly = db.Layout()
    ly.read(str(gds))
    cell = ly.cell(name)
    if cell is None:
        raise DeviceError(f"{gds}: no cell {name}")
    return [x for x in ("diff", "poly", "licon") if not _region(ly, cell, x).is_empty()]


@pytest.mark.parametrize("gen", [fill.FILL_1, fill.FILL_2], ids=lambda g: g.NAME)
def test_fill_cells_hold_no_device_layer(gen, tmp_path):
    assert device_layers(_write(gen.draw(), tmp_path / "fill.gds"), gen.NAME) == []


@pytest.mark.parametrize("layer", ["diff", "poly", "licon"])
def test_a_planted_shape_in_a_fill_cell_is_caught(tmp_path, layer):
    cell = fill.FILL_2.draw()
    # deliberate test bug: the copy gains one shape on a device layer
    rect(cell, layer, 0.3, 0.4, 0.6, 0.7)
    assert device_layers(_write(cell, tmp_path / "fill.gds"), cell.name) == [layer]


def gates_on_rails(path: Path) -> list[str]:
    return [f"{d['name']} gate on {d['nets'][1]}" for d in schematic_devices(path) if d["nets"][1] in RAILS]


def test_the_tie_cell_has_no_gate_on_a_rail():
    assert gates_on_rails(SPICE / "ebrix_sc7t__tie_1.spice") == []


@pytest.mark.parametrize("rail", sorted(RAILS))
def test_a_planted_gate_on_a_rail_is_caught(tmp_path, rail):
    text = (SPICE / "ebrix_sc7t__tie_1.spice").read_text()
    # deliberate test bug: the copy ties the pull-down's gate to a rail
    text, n = re.subn(r"^(XMN \S+) HI ", rf"\1 {rail} ", text, flags=re.M)
    assert n == 1
    (tmp_path / "tie.spice").write_text(text)
    assert gates_on_rails(tmp_path / "tie.spice") == [f"XMN gate on {rail}"]
