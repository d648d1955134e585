from __future__ import annotations

from dataclasses import dataclass

# layers by gds number and datatype, each read back from the kit's KLayout layer table by tests/test_lyt.py
LAYERS: dict[str, tuple[int, int]] = {
    "nwell": (64, 20),
    "nwell.label": (64, 5),
    "nwell.pin": (64, 16),
    "pwell.label": (64, 59),
    "pwell.pin": (122, 16),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "poly.res": (66, 13),
    "poly.short": (66, 15),
    "licon": (66, 44),
    "li1": (67, 20),
    "li1.label": (67, 5),
    "li1.pin": (67, 16),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1.label": (68, 5),
    "met1.pin": (68, 16),
    "via": (68, 44),
    "met2": (69, 20),
    "met2.label": (69, 5),
    "met2.pin": (69, 16),
    "via2": (69, 44),
    "met3": (70, 20),
    "met3.label": (70, 5),
    "met3.pin": (70, 16),
    "via3": (70, 44),
    "met4": (71, 20),
    "met4.label": (71, 5),
    "met4.pin": (71, 16),
    "via4": (71, 44),
    "met5": (72, 20),
    "met5.label": (72, 5),
    "met5.pin": (72, 16),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "hvtp": (78, 44),
    "npc": (95, 20),
    "areaid.standardc": (81, 4),
    "prBoundary": (235, 4),
}

# only these reach a cell's sides; every other shape keeps half a spacing rule away
EDGE_LAYERS = ("nwell", "nsdm", "psdm", "hvtp", "areaid.standardc", "prBoundary")

# pin and label purposes of the metals that carry pins
METALS = {"li1": ("li1.pin", "li1.label"), "met1": ("met1.pin", "met1.label")}

# the GDS layers of each layer that a LEF PIN may name: its shape, pin and label purposes; the
# kit draws no pwell, which is the substrate outside nwell (None)
LEF_LAYERS: dict[str, tuple[str | None, str, str]] = {
    "nwell": ("nwell", "nwell.pin", "nwell.label"),
    "pwell": (None, "pwell.pin", "pwell.label"),
    **{metal: (metal, f"{metal}.pin", f"{metal}.label") for metal in ("li1", "met1", "met2", "met3", "met4", "met5")},
}
# each cut layer with the metals below and above it
CUTS: dict[str, tuple[str, str]] = {
    "mcon": ("li1", "met1"), "via": ("met1", "met2"), "via2": ("met2", "met3"),
    "via3": ("met3", "met4"), "via4": ("met4", "met5"),
}


@dataclass(frozen=True)
class Rule:
    name: str
    value: float   # um, or um2 for an area
    what: str


# Each value is read back from the kit's Magic tech file by tests/test_rules.py. Most
# carry the rule name that Magic prints with their drc statement. Magic draws the
# implant and marker layers itself on GDS output and prints no rule for them, so
# the implant and marker values at the end of the list come from its cifoutput
# section instead, under the names of the kit's rule table. Magic draws vias from a
# contact area too: via.1a, via.2, via.4a and met2.4 come from the cut array of its
# cifoutput, via.5a and met2.5 from the drc statement that adds to that border, and
# ct.4 (mcon inside li1) from its wiring section, under the kit's KLayout deck's name.
_RULES = [
    Rule("nwell.1", 0.84, "nwell width"),
    Rule("nwell.2a", 1.27, "nwell spacing"),
    Rule("diff/tap.1", 0.15, "diffusion and tap width"),
    Rule("diff/tap.2", 0.42, "transistor width, outside standard cells"),
    Rule("diff/tap.2.standardc", 0.36, "transistor width under areaid.standardc"),
    Rule("diff/tap.3", 0.27, "diffusion and tap spacing"),
    Rule("diff/tap.8", 0.18, "nwell enclosure of P diffusion"),
    Rule("diff/tap.9", 0.34, "N diffusion spacing to nwell"),
    Rule("diff/tap.10", 0.18, "nwell enclosure of N tap"),
    Rule("diff/tap.11", 0.13, "P tap spacing to nwell"),
    Rule("poly.1a", 0.15, "poly width"),
    Rule("poly.2", 0.21, "poly spacing"),
    Rule("poly.4", 0.075, "poly spacing to diffusion, a gate's own diffusion aside"),
    Rule("poly.5", 0.055, "poly spacing to tap"),
    Rule("poly.7", 0.25, "diffusion extension past a gate"),
    Rule("poly.8", 0.13, "poly extension past a gate (endcap)"),
    Rule("licon.1", 0.17, "licon width (square)"),
    Rule("licon.2", 0.17, "licon spacing"),
    Rule("licon.5a", 0.04, "diffusion enclosure of a diffusion licon"),
    Rule("licon.5c", 0.06, "diffusion enclosure of a diffusion licon, one direction"),
    Rule("licon.7", 0.12, "tap enclosure of a tap licon, one direction"),
    Rule("licon.8", 0.05, "poly enclosure of a poly licon"),
    Rule("licon.8a", 0.08, "poly enclosure of a poly licon, one direction"),
    Rule("licon.11", 0.055, "diffusion licon to gate"),
    Rule("licon.11a", 0.05, "diffusion licon to a gate under areaid.standardc"),
    Rule("licon.14", 0.19, "poly licon to diffusion"),
    Rule("licon.9+psdm.5a", 0.235, "poly licon to P diffusion"),
    Rule("li.1", 0.17, "li1 width"),
    Rule("li.3", 0.17, "li1 spacing"),
    Rule("li.5", 0.08, "li1 enclosure of licon, one direction"),
    Rule("li.6", 0.0561, "li1 area (um2)"),
    Rule("mcon.1", 0.17, "mcon width (square)"),
    Rule("mcon.2", 0.19, "mcon spacing"),
    Rule("met1.1", 0.14, "met1 width"),
    Rule("met1.2", 0.14, "met1 spacing"),
    Rule("met1.4", 0.03, "met1 enclosure of mcon"),
    Rule("met1.5", 0.06, "met1 enclosure of mcon, one direction"),
    Rule("met1.6", 0.083, "met1 area (um2)"),
    Rule("ct.4", 0.0, "li1 enclosure of mcon"),
    Rule("via.1a", 0.15, "via width (square)"),
    Rule("via.2", 0.17, "via spacing"),
    Rule("via.4a", 0.055, "met1 enclosure of via"),
    Rule("via.5a", 0.085, "met1 enclosure of via, one direction"),
    Rule("met2.2", 0.14, "met2 spacing"),
    Rule("met2.4", 0.055, "met2 enclosure of via"),
    Rule("met2.5", 0.085, "met2 enclosure of via, one direction"),
    Rule("via2.2", 0.20, "via2 spacing"),
    Rule("met3.2", 0.30, "met3 spacing"),
    Rule("via3.2", 0.20, "via3 spacing"),
    Rule("met4.2", 0.30, "met4 spacing"),
    Rule("via4.2", 0.80, "via4 spacing"),
    Rule("met5.2", 1.60, "met5 spacing"),
    Rule("nsd.10b", 0.07011, "N tap area (um2)"),
    Rule("psd.10b", 0.07011, "P tap area (um2)"),
    Rule("nsd.5a", 0.125, "nsdm enclosure of N diffusion"),
    Rule("psd.5a", 0.125, "psdm enclosure of P diffusion"),
    Rule("nsd.1", 0.38, "nsdm width"),
    Rule("nsd.2", 0.38, "nsdm spacing"),
    Rule("psd.1", 0.38, "psdm width"),
    Rule("psd.2", 0.38, "psdm spacing"),
    Rule("hvtp.1", 0.38, "hvtp width"),
    Rule("hvtp.2", 0.38, "hvtp spacing"),
    Rule("hvtp.3", 0.18, "hvtp enclosure of a pfet_01v8_hvt gate"),
    Rule("licon.15", 0.10, "npc enclosure of a poly licon"),
    Rule("npc.1", 0.27, "npc width"),
    Rule("npc.2", 0.27, "npc spacing"),
    Rule("LU.2", 15.0, "N diffusion to the nearest P tap contact"),
    Rule("LU.3", 15.0, "P diffusion to the nearest N tap contact"),
]
RULES: dict[str, Rule] = {r.name: r for r in _RULES}


def rule(name: str) -> float:
    return RULES[name].value


# under areaid.standardc Magic extracts the special models below this width (DR8)
SPECIAL_SPLIT_UM = 0.42
NMOS_SPECIAL = "sky130_fd_pr__special_nfet_01v8"
NMOS = "sky130_fd_pr__nfet_01v8"
PMOS_HVT = "sky130_fd_pr__pfet_01v8_hvt"
PMOS_HVT_SPECIAL = "sky130_fd_pr__special_pfet_01v8_hvt"
PMOS_CLOCK = "sky130_fd_pr__pfet_01v8"


def device_model(kind: str, w: float, *, clock: bool = False) -> str:
    """The kit model for a device of kind "n" or "p" and width w um in an ebrix_sc7t cell.

    pfet_01v8 is for clock nodes only and has no special variant, so it starts at 0.42 um.
    """
    wmin = rule("diff/tap.2.standardc")
    if w < wmin - 1e-9:
        raise ValueError(f"{kind} device width {w:.3f} um is under diff/tap.2 ({wmin} um in a standard cell)")
    small = w < SPECIAL_SPLIT_UM - 1e-9
    if kind == "n":
        if clock:
            raise ValueError("clock devices are P pull-ups only")
        return NMOS_SPECIAL if small else NMOS
    if kind == "p":
        if clock:
            if small:
                raise ValueError(f"pfet_01v8 has no model under {SPECIAL_SPLIT_UM} um (w={w:.3f})")
            return PMOS_CLOCK
        return PMOS_HVT_SPECIAL if small else PMOS_HVT
    raise ValueError(f"unknown device kind {kind!r}")


@dataclass(frozen=True)
class Template:
    library: str = "ebrix_sc7t"
    site: str = "ebrix_sc7t_site"
    site_width: float = 0.46
    height: float = 2.38             # 7 x 0.34
    rail_width: float = 0.48         # met1, centred on the top and bottom edges
    li_rail_width: float = rule("li.1")
    y_nwell: float = 1.095           # nwell runs from here to height + well_over
    well_over: float = 0.19          # nwell past the top edge and the sides; implants past top and bottom
    y_implant: float = 1.095         # nsdm below, psdm above
    y_hvtp: float = 1.095
    li_x0: float = 0.23
    li_pitch: float = 0.46
    m1_y0: float = 0.17
    m1_pitch: float = 0.34
    grid: float = 0.005

    @property
    def m1_tracks_in_cell(self) -> list[float]:
        """met1 y-tracks clear of both rails: 0.51 0.85 1.19 1.53 1.87."""
        out = []
        k = 0
        while True:
            y = round(self.m1_y0 + k * self.m1_pitch, 3)
            if y > self.height:
                break
            lo_ok = y - rule("met1.1") / 2 >= self.rail_width / 2 + rule("met1.2") - 1e-9
            hi_ok = y + rule("met1.1") / 2 <= self.height - self.rail_width / 2 - rule("met1.2") + 1e-9
            if lo_ok and hi_ok:
                out.append(y)
            k += 1
        return out

    def li_tracks(self, width: float) -> list[float]:
        n = round(width / self.li_pitch)
        return [round(self.li_x0 + k * self.li_pitch, 3) for k in range(n)]


SC7T = Template()

# the vertical stack of the diffusion rows, with the rule that binds each edge
VERTICAL_STACK = [
    ("N diffusion bottom", ">=", round(rule("poly.8") + rule("poly.2") / 2, 3), "poly.8 plus half of poly.2"),
    ("N diffusion top", "<=", round(SC7T.y_nwell - rule("diff/tap.9"), 3), "diff/tap.9 to nwell"),
    ("P diffusion bottom", ">=", round(SC7T.y_nwell + rule("diff/tap.8"), 3), "diff/tap.8 inside nwell"),
    ("P diffusion top", "<=", round(SC7T.height - rule("poly.8") - rule("poly.2") / 2, 3),
     "poly.8 plus half of poly.2 at the VPWR edge"),
]


def stack_edge(edge: str) -> float:
    for name, _, value, _ in VERTICAL_STACK:
        if name == edge:
            return value
    raise KeyError(f"no edge {edge!r} in the vertical stack")


def diffusion_rows(wn: float, wp: float) -> tuple[float, float]:
    """Bottom of the N diffusion and top of the P diffusion for devices wn and wp um wide.

    Both rows sit at the stack's outer bounds; a device too wide for its row is an error.
    """
    n_bottom, p_top = stack_edge("N diffusion bottom"), stack_edge("P diffusion top")
    if n_bottom + wn > stack_edge("N diffusion top") + 1e-9:
        raise ValueError(f"an N device of {wn} um passes the stack's N diffusion top (diff/tap.9)")
    if p_top - wp < stack_edge("P diffusion bottom") - 1e-9:
        raise ValueError(f"a P device of {wp} um passes the stack's P diffusion bottom (diff/tap.8)")
    return n_bottom, p_top


def half_spacing(layer: str) -> float:
    """The least distance from a cell side for a shape on this layer."""
    spacing = {
        "diff": "diff/tap.3", "tap": "diff/tap.3", "poly": "poly.2", "licon": "licon.2",
        "li1": "li.3", "mcon": "mcon.2", "met1": "met1.2", "npc": "npc.2",
    }[layer]
    return rule(spacing) / 2


# library profiles: what differs between libraries that ebrix reads

@dataclass(frozen=True)
class Site:
    name: str
    width: float
    height: float


@dataclass(frozen=True)
class Profile:
    name: str
    sites: tuple[Site, ...]          # the first is the row site
    boundary: tuple[int, int]        # gds layer of the cell outline
    # (layer, x_offset, x_pitch, y_offset, y_pitch) of li1, met1 and met2, where no tracks file is named
    tracks: tuple[tuple[str, float, float, float, float], ...] = ()
    tracks_file: str | None = None
    # the ORFS platform folder (its tapcell.tcl and config.mk), found in the library folder or above it
    platform: str | None = None
    # where the nwell stands at each side of a one-row cell, in um above the row's bottom; None: from the tap cell
    well_range: tuple[float, float] | None = None
    grid: float = SC7T.grid          # MANUFACTURINGGRID of the kit's technology LEF
    # a drawing convention: each li1 pin's bar on 67/16 one mcon wide and centred on an li1 x-track
    centred_pin_bars: bool = False
    # the power rails on each row boundary: layer and height, centred on the boundary
    rails: tuple[tuple[str, float], ...] = (("li1", SC7T.li_rail_width), ("met1", SC7T.rail_width))

    @property
    def row(self) -> Site:
        return self.sites[0]

    def site(self, name: str | None) -> Site | None:
        for site in self.sites:
            if site.name == name:
                return site
        return None


PROFILES: dict[str, Profile] = {p.name: p for p in (
    Profile(
        name=SC7T.library,
        sites=(Site(SC7T.site, SC7T.site_width, SC7T.height),),
        boundary=LAYERS["prBoundary"],
        tracks_file="tracks.toml",
        centred_pin_bars=True,
        platform="block/platform/ebrix_sc7t",
        well_range=(SC7T.y_nwell, SC7T.height + SC7T.well_over),
    ),
    # sky130_fd_sc_hd draws its outline on 236/0, and 13 of its cells draw none;
    # its tracks are the kit's technology LEF's (sky130_fd_sc_hd__nom.tlef)
    Profile(
        name="sky130_fd_sc_hd",
        sites=(Site("unithd", 0.46, 2.72), Site("unithddbl", 0.46, 5.44)),
        boundary=(236, 0),
        tracks=(("li1", 0.23, 0.46, 0.17, 0.34), ("met1", 0.17, 0.34, 0.17, 0.34),
                ("met2", 0.23, 0.46, 0.23, 0.46)),
        rails=(("li1", 0.17), ("met1", 0.48)),
    ),
)}
