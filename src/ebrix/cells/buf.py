from __future__ import annotations

import gdstk

from ebrix.draw.primitives import contact, fet, place, rect, snap
from ebrix.draw.template import new_cell, pin
from ebrix.tech.sky130 import SC7T, diffusion_rows, half_spacing, rule

NAME = "ebrix_sc7t__buf_2"
# Four sites do not hold it. The Z gate contact needs poly.2 from the A gate and li.3
# from the X column, 0.76 um, where three contacted half-pitches give 0.645 um and four
# sites leave 0.03 um of diffusion to spare; past the X column mid cannot reach it on li1.
SITES = 5
PORTS = [
    ("A", "INPUT", "SIGNAL"),
    ("X", "OUTPUT", "SIGNAL"),
    ("VPWR", "INOUT", "POWER"),
    ("VGND", "INOUT", "GROUND"),
]
FUNCTIONS = {"X": "A"}
# input inverter, and the output inverter with two fingers per device
WN_IN, WP_IN = 0.42, 0.62
WN, WP = 0.52, 0.79
FINGERS = 2
L = rule("poly.1a")


def draw() -> gdstk.Cell:
    t = SC7T
    c = new_cell(NAME, SITES)
    width = SITES * t.site_width
    tracks = t.li_tracks(width)                                   # 0.23 ... 2.07
    lic = rule("licon.1")
    half = lic / 2
    n_bot, p_top = diffusion_rows(WN, WP)
    diffusion_rows(WN_IN, WP_IN)
    n_top, p_bot = n_bot + WN, p_top - WP
    n_top_in, p_bot_in = n_bot + WN_IN, p_top - WP_IN

    # output stage: supply, Z, X, Z, supply; X on the fourth track
    on = fet("n", WN, L, FINGERS)
    op = fet("p", WP, L, FINGERS)
    x_x = tracks[3]
    xo = snap(x_x - on.points["sd_x"][1])
    place(c, on, xo, n_bot)
    place(c, op, xo, p_bot)
    supply_x = [snap(xo + on.points["sd_x"][k]) for k in (0, 2)]
    z_gates = [snap(xo + g) for g in on.points["gate_x"]]
    if xo + on.points["length"] > width - half_spacing("diff") + 1e-9:
        raise ValueError("the output diffusion passes the right side's half spacing")

    # Z contact between the A gate and the X column
    x_z = snap(x_x - lic - rule("li.3"))
    g_a = snap(x_z - half - rule("licon.8") - rule("poly.2") - L / 2)

    # input stage: mid column and A gate; its source is the output stage's first column
    inn = fet("n", WN_IN, L, contacts="c-", li="--")
    inp = fet("p", WP_IN, L, contacts="c-", li="--")
    xi = snap(g_a - inn.points["gate_x"][0])
    place(c, inn, xi, n_bot)
    place(c, inp, xi, p_top - WP_IN)
    x_mid = snap(xi + inn.points["sd_x"][0])
    if xi < half_spacing("diff") - 1e-9:
        raise ValueError("the input diffusion passes the left side's half spacing")
    if xi + inn.points["length"] < xo - 1e-9:
        raise ValueError("the input and output diffusions do not meet")
    if xo + on.points["sd_x"][0] - half - (g_a + L / 2) < rule("licon.11") - 1e-9:
        raise ValueError("the shared source contact is under licon.11 from the A gate")

    # gate contacts in one lane, licon.14 above the output N diffusion
    y_lane = snap(n_top + rule("licon.14"))
    if y_lane + lic + rule("licon.9+psdm.5a") > p_bot + 1e-9:
        raise ValueError("no gate contact lane between the output rows")
    yc = y_lane + half
    pc = contact("poly", "li1")
    px0, _, px1, _ = pc.points["poly"]
    x_a = snap(max(half_spacing("npc") + rule("licon.15"), half_spacing("poly") + rule("licon.8")) + half)
    place(c, pc, x_a, yc)
    place(c, pc, x_z, yc)

    # poly: gate columns through the strip, A stub, Z bar under the X column
    rect(c, "poly", g_a - L / 2, n_top_in, g_a + L / 2, p_bot_in)
    for g in z_gates:
        rect(c, "poly", g - L / 2, n_top, g + L / 2, p_bot)
    rect(c, "poly", x_a + px1, yc - L / 2, g_a, yc + L / 2)
    rect(c, "poly", x_z + px1, yc - L / 2, z_gates[-1] + L / 2, yc + L / 2)

    # supply columns to the rails
    e = rule("li.5")
    n_li, p_li = on.points["li_y"], op.points["li_y"]
    for x in supply_x:
        rect(c, "li1", x - half, -t.li_rail_width / 2, x + half, n_bot + n_li[1])
        rect(c, "li1", x - half, p_bot + p_li[0], x + half, t.height + t.li_rail_width / 2)

    # mid: both drains, a vertical li.3 clear of the A contact, the lane to the Z contact
    n_pad = (n_bot + inn.points["licon_y"][0] - e, n_bot + inn.points["licon_y"][-1] + lic + e)
    p_pad = (p_top - WP_IN + inp.points["licon_y"][0] - e, p_top - WP_IN + inp.points["licon_y"][-1] + lic + e)
    if y_lane - e - n_pad[1] < rule("li.3") - 1e-9 or p_pad[0] - (y_lane + lic + e) < rule("li.3") - 1e-9:
        raise ValueError("the A contact's li1 is under li.3 from the mid drains")
    mid_left = snap(x_a + half + rule("li.3"))
    mid_right = max(snap(mid_left + lic), snap(x_mid + half))
    rect(c, "li1", x_mid - half, n_pad[0], mid_right, n_pad[1])
    rect(c, "li1", x_mid - half, p_pad[0], mid_right, p_pad[1])
    rect(c, "li1", mid_left, n_pad[0], mid_right, p_pad[1])
    rect(c, "li1", mid_left, y_lane, x_z, y_lane + lic)

    # pins: A over the empty left part, X on its column
    rail_clear = t.li_rail_width / 2 + rule("li.3")
    x_pin = tracks[0]
    pin(c, "li1", "A", x_pin - half, rail_clear, x_pin + half, t.height - rail_clear)
    pin(c, "li1", "X", x_x - half, n_bot + n_li[0], x_x + half, p_bot + p_li[1])
    return c
