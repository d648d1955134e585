from pathlib import Path

import pytest

from ebrix.cells import no_logic
from ebrix.tech.schematic import SchematicError, check_schematic

ROOT = Path(__file__).resolve().parents[1]
SPICE = sorted((ROOT / "lib" / "spice").glob("*.spice"))


def test_library_schematic_models_agree_with_widths():
    assert SPICE, "no lib/spice/*.spice"
    assert [f for p in SPICE for f in check_schematic(p, no_logic())] == []


# CDL writes devices as M lines; they are judged as the X lines are
@pytest.mark.parametrize("model,w,found", [
    ("nfet_01v8", "0.36", True),
    ("special_nfet_01v8", "0.36", False),
    ("pfet_01v8_hvt", "0.42", False),
    ("special_pfet_01v8_hvt", "0.42", True),
])
def test_m_lines_are_devices(tmp_path, model, w, found):
    p = tmp_path / "probe.cdl"
    p.write_text(f".subckt probe A Y VPWR VGND\nM0 Y A VGND VGND sky130_fd_pr__{model} w={w} l=0.15\n.ends\n")
    assert bool(check_schematic(p)) is found


def test_m_line_with_unknown_model_raises(tmp_path):
    p = tmp_path / "probe.cdl"
    p.write_text(".subckt probe A Y VPWR VGND\nM0 Y A VGND VGND nshort w=0.5 l=0.15\n.ends\n")
    with pytest.raises(SchematicError, match="not a kit model"):
        check_schematic(p)


def test_a_cell_with_no_device_is_a_finding_unless_it_has_no_logic(tmp_path):
    p = tmp_path / "probe.spice"
    p.write_text(".subckt empty A Y VPWR VGND\n.ends\n.subckt tap VPWR VGND\n.ends\n")
    lines = check_schematic(p, {"tap"})
    assert len(lines) == 1 and "empty: no device" in lines[0]
    assert len(check_schematic(p, {"tap", "empty"})) == 0
    assert len(check_schematic(p)) == 2


def test_a_cell_of_local_instances_has_devices(tmp_path):
    p = tmp_path / "probe.spice"
    p.write_text(".subckt leaf A Y VPWR VGND\nXM0 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.5 l=0.15\n.ends\n"
                 ".subckt top A Y VPWR VGND\nX1 A Y VPWR VGND leaf\n.ends\n")
    assert check_schematic(p) == []


def _one_device(tmp_path, model, w):
    p = tmp_path / "probe.spice"
    kind = "n" if "nfet" in model else "p"
    rail = "VGND" if kind == "n" else "VPWR"
    p.write_text(
        "* one device\n.subckt probe A Y VPWR VGND\n"
        f"XM0 Y A {rail} {rail} sky130_fd_pr__{model}\n+ w={w} l=0.15\n.ends\n"
    )
    return p


# Just under the split (0.415 um) and at it (0.42 um).
@pytest.mark.parametrize("model,w,found", [
    ("nfet_01v8", "0.415", True),
    ("special_nfet_01v8", "0.415", False),
    ("special_nfet_01v8", "0.42", True),
    ("nfet_01v8", "0.42", False),
    ("pfet_01v8_hvt", "0.415", True),
    ("special_pfet_01v8_hvt", "0.415", False),
    ("special_pfet_01v8_hvt", "0.42", True),
    ("pfet_01v8_hvt", "0.42", False),
    ("pfet_01v8", "0.415", True),
    ("pfet_01v8", "0.42", False),
    ("nfet_01v8", "420n", False),
    ("special_nfet_01v8", "0.415u", False),
    ("special_nfet_01v8", "0.355", True),
])
def test_model_against_width(tmp_path, model, w, found):
    assert bool(check_schematic(_one_device(tmp_path, model, w))) is found


@pytest.mark.parametrize("text,match", [
    ("XM0 Y A VGND VGND sky130_fd_pr__nfet_01v8 l=0.15\n", "no w="),
    ("XM0 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.5x l=0.15\n", "cannot read the number"),
    ("XM0 Y A VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15\n", "not a kit model"),
])
def test_unreadable_device_raises(tmp_path, text, match):
    p = tmp_path / "probe.spice"
    p.write_text(f".subckt probe A Y VPWR VGND\n{text}.ends\n")
    with pytest.raises(SchematicError, match=match):
        check_schematic(p)


def test_missing_file_raises(tmp_path):
    with pytest.raises(SchematicError, match="cannot read"):
        check_schematic(tmp_path / "absent.spice")
