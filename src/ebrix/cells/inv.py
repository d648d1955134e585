from __future__ import annotations

import gdstk

from ebrix.draw.primitives import contact, fet, place, rect, snap
from ebrix.draw.template import label, new_cell, pin
from ebrix.tech.sky130 import SC7T, diffusion_rows, rule

NAME = "ebrix_sc7t__inv_1"
SITES = 3
# the LEF's pin order and signoff's port order come from here, never from the schematic (DR4)
PORTS = [
    ("A", "INPUT", "SIGNAL"),
    ("Y", "OUTPUT", "SIGNAL"),
    ("VPWR", "INOUT", "POWER"),
    ("VGND", "INOUT", "GROUND"),
]
# Liberty function of each output, for the characteriser
FUNCTIONS = {"Y": "!A"}
WN, WP = 0.52, 0.79
L = rule("poly.1a")


def draw() -> gdstk.Cell:
    t = SC7T
    c = new_cell(NAME, SITES)
    x_a, x_y = t.li_tracks(SITES * t.site_width)[1:3]          # 0.69, 1.15
    lic = rule("licon.1")
    n_bot, p_top = diffusion_rows(WN, WP)
    # sources on the A track, drains right of the gate
    nf = fet("n", WN, L, li="xy")
    pf = fet("p", WP, L, li="xy")
    x0 = snap(x_a - nf.points["sd_x"][0])                      # diffusion left edge
    place(c, nf, x0, n_bot)
    place(c, pf, x0, p_top - WP)
    x_s, x_d = x_a, snap(x0 + nf.points["sd_x"][1])
    x_g = snap(x0 + nf.points["gate_x"][0])
    # one gate: join the N and P gate ends through the strip
    rect(c, "poly", x_g - L / 2, n_bot + WN, x_g + L / 2, p_top - WP)
    e = rule("li.5")
    # sources to the rails (li1 as wide as the 'x' pads)
    n_lic_top = n_bot + nf.points["licon_y"][-1] + lic
    p_lic_bot = p_top - WP + pf.points["licon_y"][0]
    rect(c, "li1", x_s - lic / 2 - e, -t.li_rail_width / 2, x_s + lic / 2 + e, n_lic_top)
    rect(c, "li1", x_s - lic / 2 - e, p_lic_bot, x_s + lic / 2 + e, t.height + t.li_rail_width / 2)
    # gate contact in the strip: licon.14 above the N diffusion
    n_top = n_bot + WN
    y_pc = snap(n_top + rule("licon.14") + lic / 2)
    if y_pc + lic / 2 + rule("licon.9+psdm.5a") > p_top - WP + 1e-9:
        raise ValueError("gate contact too close to the P diffusion")
    pc = contact("poly", "li1")
    place(c, pc, x_a, y_pc)
    px0, py0, px1, py1 = pc.points["poly"]
    rect(c, "poly", x_a + px1, y_pc + py0, x_g, y_pc + py1)  # pad to gate
    # A bar: li1 from li.3 above the N source pad to li.3 below the P source pad
    a_lo = snap(n_lic_top + rule("li.3"))
    a_hi = snap(p_lic_bot - rule("li.3"))
    pin(c, "li1", "A", x_a - lic / 2, a_lo, x_a + lic / 2, a_hi)
    # Y: the drain pads joined, with the bar centred on the Y track
    y_lo = snap(n_bot + nf.points["li_y"][0])
    y_hi = snap(p_top - WP + pf.points["li_y"][1])
    rect(c, "li1", x_d - lic / 2, y_lo, x_y + lic / 2, y_hi)
    pin(c, "li1", "Y", x_y - lic / 2, y_lo, x_y + lic / 2, y_hi)
    return c
