"""The rule table against the kit's Magic tech file, and the reader itself."""
import os
from pathlib import Path

import pytest

from ebrix.tech import sky130
from ebrix.tech.kit_rules import KitRuleError, compare_rules, read_kit_devices, read_kit_rules

TECH = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "magic" / "sky130A.tech"
OURS = {name: r.value for name, r in sky130.RULES.items()}
LICON_14 = ' spacing pc alldiff 190 touching_illegal \\\n\t"poly contact spacing to diffusion < %d (licon.14)"\n'


@pytest.fixture(scope="module")
def kit():
    return read_kit_rules(TECH)


def test_every_rule_of_ours_is_read_from_the_kit(kit):
    assert set(kit) == set(OURS)


def test_rule_values_agree_with_the_kit(kit):
    assert compare_rules(OURS, kit) == []


def test_special_split_agrees_with_the_kit_devices():
    dev = read_kit_devices(TECH)
    (sn,) = dev[sky130.NMOS_SPECIAL]
    (n,) = [d for d in dev[sky130.NMOS] if "scnfet" in d.types]
    (sp,) = dev[sky130.PMOS_HVT_SPECIAL]
    (p,) = [d for d in dev[sky130.PMOS_HVT] if "scpfethvt" in d.types]
    (clk,) = dev[sky130.PMOS_CLOCK]
    assert "scnfet" in sn.types and "scpfethvt" in sp.types
    assert sn.w_below == n.w_min == sp.w_below == p.w_min == sky130.SPECIAL_SPLIT_UM
    assert sn.w_min is None and sp.w_min is None and n.w_below is None and p.w_below is None
    # pfet_01v8 (scpfet, clock nodes) has no split and no special variant.
    assert "scpfet" in clk.types and (clk.w_min, clk.w_below) == (None, None)


def test_vertical_stack(kit):
    half_poly = kit["poly.8"] + kit["poly.2"] / 2
    want = [
        ("N diffusion bottom", 0.235, "poly.8 plus half of poly.2", half_poly),
        ("N diffusion top", 0.755, "diff/tap.9 to nwell", sky130.SC7T.y_nwell - kit["diff/tap.9"]),
        ("P diffusion bottom", 1.275, "diff/tap.8 inside nwell", sky130.SC7T.y_nwell + kit["diff/tap.8"]),
        ("P diffusion top", 2.145, "poly.8 plus half of poly.2 at the VPWR edge", sky130.SC7T.height - half_poly),
    ]
    got = [(edge, value, why) for edge, _, value, why in sky130.VERTICAL_STACK]
    assert got == [(edge, value, why) for edge, value, why, _ in want]
    for edge, value, _, from_kit in want:
        assert value == pytest.approx(from_kit, abs=1e-9), edge


def _copy(tmp_path, old, new):
    text = TECH.read_text()
    assert text.count(old) == 1
    p = tmp_path / "sky130A.tech"
    p.write_text(text.replace(old, new))
    return p


def test_missing_tech_file_raises(tmp_path):
    with pytest.raises(KitRuleError, match="cannot read"):
        read_kit_rules(tmp_path / "sky130A.tech")


def test_absent_rule_raises(tmp_path):
    with pytest.raises(KitRuleError, match=r"licon\.14 not found"):
        read_kit_rules(_copy(tmp_path, LICON_14, ""))


def test_two_values_under_one_name_raise(tmp_path):
    with pytest.raises(KitRuleError, match=r"licon\.14 has different values"):
        read_kit_rules(_copy(tmp_path, LICON_14, LICON_14 + LICON_14.replace(" 190 ", " 200 ")))


def test_a_value_just_past_ours_is_reported(tmp_path):
    kit = read_kit_rules(_copy(tmp_path, LICON_14, LICON_14.replace(" 190 ", " 195 ")))
    assert kit["licon.14"] == 0.195
    assert compare_rules(OURS, kit) == ["licon.14: ours 0.19 um, kit 0.195 um"]


WIRING_MCON = " contact mcon 170 li 0  0 m1 30 60\n"
VIA_CUTS = "squares-grid 55 150 170"
VIA_5A = "surround v1/m1 *m1,rm1 30 directional"
KLAYOUT_DECK = TECH.parents[1] / "klayout" / "drc" / "sky130A.lydrc"


@pytest.mark.parametrize("old, new, said", [
    (WIRING_MCON, WIRING_MCON.replace(" li 0  0 ", " li 5  5 "), "ct.4: ours 0.0 um, kit 0.005 um"),
    (VIA_CUTS, "squares-grid 55 155 170", "via.1a: ours 0.15 um, kit 0.155 um"),
    (VIA_CUTS, "squares-grid 55 150 175", "via.2: ours 0.17 um, kit 0.175 um"),
    (VIA_5A, VIA_5A.replace(" 30 ", " 35 "), "via.5a: ours 0.085 um, kit 0.09 um"),
])
def test_a_via_or_contact_value_just_past_ours_is_reported(tmp_path, old, new, said):
    assert compare_rules(OURS, read_kit_rules(_copy(tmp_path, old, new))) == [said]


def test_a_border_past_ours_moves_both_enclosures_of_the_via(tmp_path):
    kit = read_kit_rules(_copy(tmp_path, VIA_CUTS, "squares-grid 60 150 170"))
    assert compare_rules(OURS, kit) == ["via.4a: ours 0.055 um, kit 0.06 um", "via.5a: ours 0.085 um, kit 0.09 um",
                                        "met2.4: ours 0.055 um, kit 0.06 um", "met2.5: ours 0.085 um, kit 0.09 um"]


def test_absent_wiring_contact_raises(tmp_path):
    with pytest.raises(KitRuleError, match=r"ct\.4 not found"):
        read_kit_rules(_copy(tmp_path, WIRING_MCON, ""))


def test_ct4_is_the_kit_decks_name_for_mcon_inside_li1():
    assert 'mcon.not(li).output("ct.4"' in KLAYOUT_DECK.read_text()
