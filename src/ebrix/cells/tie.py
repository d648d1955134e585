from __future__ import annotations

import gdstk

from ebrix.draw.primitives import contact, fet, place, rect, snap
from ebrix.draw.template import new_cell, pin
from ebrix.tech.sky130 import SC7T, diffusion_rows, half_spacing, rule

NAME = "ebrix_sc7t__tie_1"
SITES = 3
PORTS = [
    ("HI", "OUTPUT", "SIGNAL"),
    ("LO", "OUTPUT", "SIGNAL"),
    ("VPWR", "INOUT", "POWER"),
    ("VGND", "INOUT", "GROUND"),
]
FUNCTIONS = {"HI": "1", "LO": "0"}
# HI comes through a pull-up whose gate is LO, LO through a pull-down whose gate is HI,
# so that no gate is tied straight to a rail
WN, WP = 0.42, 0.42
L = rule("poly.1a")


def draw() -> gdstk.Cell:
    t = SC7T
    c = new_cell(NAME, SITES)
    width = SITES * t.site_width
    tracks = t.li_tracks(width)                                   # 0.23 0.69 1.15
    lic = rule("licon.1")
    half = lic / 2
    e = rule("li.5")
    n_bot, p_top = diffusion_rows(WN, WP)
    n_top, p_bot = n_bot + WN, p_top - WP

    # N: LO, gate HI, VGND; P: VPWR, gate LO, HI; both gates on one column
    nf = fet("n", WN, L)
    pf = fet("p", WP, L)
    pc = contact("poly", "li1")
    px0, py0, px1, py1 = pc.points["poly"]
    # the two gate pads sit poly.2 apart on either side of the gate column; the HI
    # pad's npc keeps half of npc.2 from the right side
    offset = rule("poly.2") / 2 - px0
    x_g = snap(width - half_spacing("npc") - rule("licon.15") - half - offset)
    x0 = snap(x_g - nf.points["gate_x"][0])
    if x0 < half_spacing("diff") - 1e-9:
        raise ValueError("the diffusion passes the left side's half spacing")
    place(c, nf, x0, n_bot)
    place(c, pf, x0, p_bot)
    x_lo, x_vgnd = (snap(x0 + x) for x in nf.points["sd_x"])
    x_vpwr, x_hi = x_lo, x_vgnd
    n_li, p_li = nf.points["li_y"], pf.points["li_y"]

    # HI contact right of the gate, li.3 above the VGND pad and licon.14 above the diffusion
    y_hi = snap(max(n_top + rule("licon.14"), n_bot + n_li[1] + rule("li.3") + e))
    x_hi_contact = snap(x_g + offset)
    place(c, pc, x_hi_contact, y_hi + half)
    hi_pad_top = y_hi + half + py1
    n_gate_top = snap(y_hi + half + py0 + L)
    # LO contact left of the gate, poly.2 above the N gate column
    y_lo = snap(n_gate_top + rule("poly.2") - py0 - half)
    if y_lo + lic + rule("licon.9+psdm.5a") > p_bot + 1e-9:
        raise ValueError("no room for the LO contact under the P diffusion")
    x_lo_contact = snap(x_g - offset)
    place(c, pc, x_lo_contact, y_lo + half)
    p_gate_bottom = snap(hi_pad_top + rule("poly.2"))
    if p_gate_bottom + L > y_lo + half + py1 + 1e-9:
        raise ValueError("the P gate column does not reach the LO pad")
    # gate columns and stubs to the pads
    rect(c, "poly", x_g - L / 2, n_top, x_g + L / 2, n_gate_top)
    rect(c, "poly", x_g, n_gate_top - L, x_hi_contact + px0, n_gate_top)
    rect(c, "poly", x_g - L / 2, p_gate_bottom, x_g + L / 2, p_bot)
    rect(c, "poly", x_lo_contact + px1, p_gate_bottom, x_g, p_gate_bottom + L)
    # the two npc squares are nearer than npc.2, so one rectangle covers both
    grow = rule("licon.15") + half
    rect(c, "npc", x_lo_contact - grow, y_hi + half - grow, x_hi_contact + grow, y_lo + half + grow)

    # supplies to the rails
    rect(c, "li1", x_vgnd - half, -t.li_rail_width / 2, x_vgnd + half, n_bot + n_li[1])
    rect(c, "li1", x_vpwr - half, p_bot + p_li[0], x_vpwr + half, t.height + t.li_rail_width / 2)

    # LO: N drain up to its contact, pin bar on the second track
    lo_top = snap(y_lo + lic + e)
    rect(c, "li1", x_lo - half, n_bot + n_li[0], x_lo + half, lo_top)
    rect(c, "li1", x_lo_contact - half, y_lo - e, x_lo + half, lo_top)
    lo_pin = tracks[1]
    pin(c, "li1", "LO", lo_pin - half, n_bot + n_li[0], lo_pin + half, lo_top)
    # HI: P drain down to its contact, pin bar on the third track
    hi_bottom = snap(y_hi - e)
    rect(c, "li1", x_hi - half, hi_bottom, x_hi + half, p_bot + p_li[1])
    rect(c, "li1", x_hi - half, hi_bottom, x_hi_contact + half, y_hi + lic + e)
    hi_pin = tracks[2]
    pin(c, "li1", "HI", hi_pin - half, hi_bottom, hi_pin + half, p_bot + p_li[1])
    return c
