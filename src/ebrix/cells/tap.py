from __future__ import annotations

import gdstk

from ebrix.draw.primitives import place, rect, snap, tap
from ebrix.draw.template import new_cell, tap_split
from ebrix.tech.sky130 import SC7T, rule

NAME = "ebrix_sc7t__tap_1"
SITES = 1
CLASS = "CORE WELLTAP"
PORTS = [
    ("VPWR", "INOUT", "POWER"),
    ("VGND", "INOUT", "GROUND"),
]
FUNCTIONS: dict[str, str] = {}


def draw() -> gdstk.Cell:
    t = SC7T
    c = new_cell(NAME, SITES, kind="tap")
    x = t.li_tracks(t.site_width)[0]                          # 0.23
    lic = rule("licon.1")
    band = rule("psd.1")
    # P tap: inside its psdm band by psd.5a, diff/tap.11 below the nwell
    p_lo = snap(-t.well_over + band + rule("psd.5a"))
    p_hi = snap(min(t.y_nwell - rule("diff/tap.11"), t.y_implant - rule("psd.5a")))
    pt = tap("p", p_hi - p_lo)
    place(c, pt, x, p_lo)
    rect(c, "li1", x - lic / 2, -t.li_rail_width / 2, x + lic / 2, p_lo + pt.points["li_y"][1])
    # N tap: inside the nwell by diff/tap.10, inside its nsdm band by nsd.5a
    n_lo = snap(max(t.y_nwell + rule("diff/tap.10"), tap_split(t) + rule("nsd.5a")))
    n_hi = snap(t.height + t.well_over - band - rule("nsd.5a"))
    nt = tap("n", n_hi - n_lo)
    place(c, nt, x, n_lo)
    rect(c, "li1", x - lic / 2, n_lo + nt.points["li_y"][0], x + lic / 2, t.height + t.li_rail_width / 2)
    return c
