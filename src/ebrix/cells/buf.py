from __future__ import annotations

import gdstk

from ebrix.draw.primitives import contact, contact_stack_y, fet, place, rect, snap
from ebrix.draw.template import new_cell, pin
from ebrix.tech.sky130 import SC7T, diffusion_rows, half_spacing, rule

NAME = "ebrix_sc7t__buf_2"
# Four sites hold it with licon.11a (0.05 um) on every gate and the output diffusion
# trimmed to poly.7 before its first gate: 0.135 + 1.565 um of diffusion + 0.135 um
# leaves 0.005 um, which goes to poly.4 between the A gate and the wider diffusion.
SITES = 4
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
    tracks = t.li_tracks(width)                                   # 0.23 ... 1.61
    m1_inner = t.m1_tracks_in_cell[3]                             # 1.53
    lic = rule("licon.1")
    half = lic / 2
    e = rule("li.5")
    n_bot, p_top = diffusion_rows(WN, WP)
    diffusion_rows(WN_IN, WP_IN)
    n_top, p_bot = n_bot + WN, p_top - WP
    n_top_in, p_bot_in = n_bot + WN_IN, p_top - WP_IN

    # columns: mid, A, supply, Z, X, Z, supply; licon.11a on every gate
    inn = fet("n", WN_IN, L, contacts="c-", li="--", gate_to_contact="licon.11a")
    inp = fet("p", WP_IN, L, contacts="c-", li="--", gate_to_contact="licon.11a")
    xi = snap(half_spacing("diff"))
    place(c, inn, xi, n_bot)
    place(c, inp, xi, p_bot_in)
    x_mid = snap(xi + inn.points["sd_x"][0])
    g_a = snap(xi + inn.points["gate_x"][0])

    # the output diffusion is wider than the input's, so it starts poly.7 before the
    # first Z gate and keeps poly.4 from the A gate; its left supply column is drawn
    # below, where the two diffusions overlap
    on = fet("n", WN, L, FINGERS, contacts="-cc", gate_to_contact="licon.11a", trim="l")
    op = fet("p", WP, L, FINGERS, contacts="-c-", gate_to_contact="licon.11a", trim="l")
    xo = snap(width - half_spacing("diff") - on.points["length"])
    place(c, on, xo, n_bot)
    place(c, op, xo, p_bot)
    x_x, x_right = (snap(xo + on.points["sd_x"][k]) for k in (1, 2))
    z_gates = [snap(xo + g) for g in on.points["gate_x"]]
    if xo - (g_a + L / 2) < rule("poly.4") - 1e-9:
        raise ValueError("the output diffusion is under poly.4 from the A gate")

    # left supply column, between the A gate and the first Z gate, on the A track
    x_left = tracks[1]
    gaps = (x_left - half - (g_a + L / 2), z_gates[0] - L / 2 - (x_left + half))
    if min(gaps) < rule("licon.11a") - 1e-9:
        raise ValueError("the left supply column is under licon.11a from a gate")
    if xi + inn.points["length"] < xo - 1e-9:
        raise ValueError("the input and output diffusions do not meet")
    # its P licons stay in the input's narrower row, where the diffusion holds them
    left_n = contact_stack_y(n_bot, n_top_in, rule("licon.5c"))
    left_p = contact_stack_y(p_bot_in, p_top, rule("licon.5a"))
    for y in left_n + left_p:
        rect(c, "licon", x_left - half, y, x_left + half, y + lic)
    pad = half + e
    rect(c, "li1", x_left - pad, -t.li_rail_width / 2, x_left + pad, left_n[-1] + lic)
    rect(c, "li1", x_left - pad, left_p[0], x_left + pad, t.height + t.li_rail_width / 2)

    # right supply column: one P licon at the top leaves room for the Z wire below it
    n_li = on.points["li_y"]
    rect(c, "li1", x_right - half, -t.li_rail_width / 2, x_right + half, n_bot + n_li[1])
    y_right = snap(p_top - rule("licon.5c") - lic)
    rect(c, "licon", x_right - half, y_right, x_right + half, y_right + lic)
    rect(c, "li1", x_right - half, y_right - e, x_right + half, t.height + t.li_rail_width / 2)

    # gate contacts in one lane, licon.14 above the output N diffusion
    y_lane = snap(n_top + rule("licon.14"))
    if y_lane + lic + rule("licon.9+psdm.5a") > p_bot + 1e-9:
        raise ValueError("no gate contact lane between the output rows")
    yc = y_lane + half
    pc = contact("poly", "li1")
    px0, _, px1, _ = pc.points["poly"]

    # mid: both drains, joined by a column at the left side that passes the A contact
    mid_in = half_spacing("li1")
    mid_out = mid_in + rule("li.1")
    n_pad = (n_bot + inn.points["licon_y"][0] - e, n_bot + inn.points["licon_y"][-1] + lic + e)
    p_pad = (p_bot_in + inp.points["licon_y"][0] - e, p_bot_in + inp.points["licon_y"][-1] + lic + e)
    rect(c, "li1", mid_in, n_pad[0], x_mid + half, n_pad[1])
    rect(c, "li1", mid_in, n_pad[0], mid_out, p_pad[1])

    # A contact li.3 right of the mid column, poly.2 left of the first Z gate
    x_a = snap(mid_out + rule("li.3") + half)
    if x_a + px1 + rule("poly.2") > z_gates[0] - L / 2 + 1e-9:
        raise ValueError("the A contact is under poly.2 from the first Z gate")
    if x_a + px0 > g_a + L / 2 - 1e-9:
        raise ValueError("the A contact's poly does not reach the A gate")
    place(c, pc, x_a, yc)

    # A pin on the left supply track, between its pads (li1 as high as the licons)
    x_pin = tracks[1]
    a_lo = snap(left_n[-1] + lic + rule("li.3"))
    a_hi = snap(left_p[0] - rule("li.3"))
    if a_lo > y_lane - e + 1e-9 or a_hi < y_lane + lic + e - 1e-9:
        raise ValueError("the A bar does not reach the A contact")
    rect(c, "li1", x_a - half, y_lane - e, x_pin + half, y_lane + lic + e)
    pin(c, "li1", "A", x_pin - half, a_lo, x_pin + half, a_hi)

    # X pin on the track next to its column
    p_li = op.points["li_y"]
    x_pin_x = min(tracks, key=lambda x: abs(x - x_x))
    x_edge = max(x_x, x_pin_x) + half
    pin(c, "li1", "X", x_pin_x - half, n_bot + n_li[0], x_pin_x + half, p_bot + p_li[1])

    # Z contact past the X column, under npc's half spacing from the right side
    x_z = snap(x_edge + rule("li.3") + half)
    if x_z + half + rule("licon.15") > width - half_spacing("npc") + 1e-9:
        raise ValueError("the Z contact's npc passes the right side's half spacing")
    place(c, pc, x_z, yc)

    # poly: A column through the strip, Z columns joined in the lane under the X column
    rect(c, "poly", g_a - L / 2, n_top_in, g_a + L / 2, p_bot_in)
    for g in z_gates:
        rect(c, "poly", g - L / 2, n_top, g + L / 2, p_bot)
    rect(c, "poly", z_gates[0] - L / 2, yc - L / 2, x_z + px0, yc + L / 2)

    # mid on met1: left of the X column the Z contact needs poly.2 from the A gate and
    # li.3 from X, 0.76 um where the columns leave 0.69 um, so it sits right of X, and
    # the X column's li1 closes the strip between them. The wire takes y 1.53, which
    # keeps 0.85 and 1.19 for pin access; its ends are 0.23 um high (met1.4 across,
    # met1.5 along) so that wires on 1.19 and 1.87 pass them.
    m = rule("mcon.1") / 2
    end_x, end_y = m + rule("met1.5"), m + rule("met1.4")
    x_m_left = snap(max(half_spacing("met1") + end_x, mid_in + m))
    x_m_right = snap(min(width - half_spacing("met1") - end_x, width - half_spacing("mcon") - m,
                         width - half_spacing("li1") - m))
    if y_right - e - (m1_inner + m) < rule("li.3") - 1e-9:
        raise ValueError("the Z wire's li1 is under li.3 from the right supply pad")
    rect(c, "li1", mid_in, m1_inner - m, x_mid + half, p_pad[1])
    rect(c, "li1", x_z - half, y_lane - e, x_z + half, m1_inner + m)
    rect(c, "li1", x_z - half, m1_inner - m, x_m_right + m, m1_inner + m)
    for x in (x_m_left, x_m_right):
        rect(c, "mcon", x - m, m1_inner - m, x + m, m1_inner + m)
        rect(c, "met1", x - end_x, m1_inner - end_y, x + end_x, m1_inner + end_y)
    rect(c, "met1", x_m_left, m1_inner - rule("met1.1") / 2, x_m_right, m1_inner + rule("met1.1") / 2)
    return c
