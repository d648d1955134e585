from __future__ import annotations

import os
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from ebrix.findings import Finding
from ebrix.tech.sky130 import PROFILES, Profile

VIEWS = {
    ".gds": "gds", ".gds2": "gds", ".oas": "gds",
    ".lef": "lef", ".tlef": "techlef",
    ".lib": "liberty",
    ".spice": "spice", ".sp": "spice", ".cdl": "cdl",
    ".v": "verilog",
}

# LEF is read with a database unit far below the 0.005 um grid, so that a
# coordinate off the grid in the file stays off it after reading.
LEF_DBU = 0.00001
LEF_OUTLINE = "OUTLINE"


class LibraryError(Exception):
    """Input that cannot be read: an error with exit 2, never a finding."""


@dataclass(frozen=True)
class LefSite:
    name: str
    width: float
    height: float
    path: Path


@dataclass(frozen=True)
class LefPin:
    name: str
    use: str | None              # SIGNAL, CLOCK, POWER, GROUND, ...; None where the PIN gives none
    layers: tuple[str, ...]      # the layers of its PORT shapes, in the file's order

    @property
    def supply(self) -> bool:
        return self.use in ("POWER", "GROUND")


@dataclass
class LefMacro:
    name: str
    path: Path
    layout: db.Layout
    cell: db.Cell
    site: str | None
    symmetry: frozenset[str] = frozenset()   # of X, Y and R90; none stated allows N alone
    pins: dict[str, LefPin] = field(default_factory=dict)

    @property
    def outline(self) -> db.Box:
        """SIZE and ORIGIN as a box, in LEF_DBU."""
        return self.cell.bbox_per_layer(self.layout.find_layer(db.LayerInfo(LEF_OUTLINE)))


@dataclass
class GdsCell:
    name: str
    path: Path
    layout: db.Layout
    cell: db.Cell


@dataclass
class LibraryCell:
    name: str
    gds: GdsCell | None = None
    lef: LefMacro | None = None
    boundary: db.Box | None = None     # in the GDS database unit

    def outline_um(self) -> db.DBox | None:
        """The cell's outline in um: its boundary, else its LEF SIZE."""
        if self.gds is not None and self.boundary is not None:
            return self.boundary.to_dtype(self.gds.layout.dbu)
        if self.lef is not None:
            return self.lef.outline.to_dtype(self.lef.layout.dbu)
        return None


@dataclass
class Library:
    root: Path
    profile: Profile
    views: dict[str, list[Path]]
    cells: dict[str, LibraryCell]
    gds_layouts: list[tuple[Path, db.Layout]]
    lef_layouts: list[tuple[Path, db.Layout]]
    sites: list[LefSite]
    findings: list[Finding] = field(default_factory=list)


def find_views(root: Path) -> dict[str, list[Path]]:
    """Every file under root by view, found by extension; links to folders are followed once."""
    views: dict[str, list[Path]] = {v: [] for v in sorted(set(VIEWS.values()))}
    seen: set[str] = set()
    for folder, dirs, files in os.walk(root, followlinks=True):
        real = os.path.realpath(folder)
        if real in seen:
            dirs[:] = []
            continue
        seen.add(real)
        dirs.sort()
        for name in sorted(files):
            view = VIEWS.get(Path(name).suffix.lower())
            if view:
                views[view].append(Path(folder) / name)
    return views


def read_gds(path: Path) -> db.Layout:
    layout = db.Layout()
    try:
        layout.read(str(path))
    except Exception as exc:  # klayout raises RuntimeError with its own text
        raise LibraryError(f"{path}: cannot read GDS: {exc}") from None
    return layout


def _lef_text(path: Path) -> str:
    try:
        raw = path.read_bytes()
    except OSError as exc:
        raise LibraryError(f"{path}: cannot read: {exc.strerror}") from None
    try:
        text = raw.decode("utf-8")
    except UnicodeDecodeError:
        raise LibraryError(f"{path}: not a LEF file (not text)") from None
    return re.sub(r"#[^\n]*", "", text)


# KLayout's LEF reader keeps neither the SITE definitions nor a MACRO's SITE and
# SYMMETRY, so these statements, and the MACRO names for a count, are taken by a scan.
_SITE_DEFINITION = re.compile(r"^[ \t]*SITE[ \t]+(\S+)[ \t]*\n(.*?)^[ \t]*END[ \t]+\1\b", re.M | re.S)
_MACRO = re.compile(r"^[ \t]*MACRO[ \t]+(\S+)[ \t]*\n(.*?)^[ \t]*END[ \t]+\1\b", re.M | re.S)
_SITE_USE = re.compile(r"^[ \t]*SITE[ \t]+(\S+)[ \t]*;", re.M)
_SIZE = re.compile(r"\bSIZE\s+(\S+)\s+BY\s+(\S+)\s*;")
_SYMMETRY = re.compile(r"^[ \t]*SYMMETRY\b([^;]*);", re.M)
_PIN = re.compile(r"^[ \t]*PIN[ \t]+(\S+)[ \t]*\n(.*?)^[ \t]*END[ \t]+\1\b", re.M | re.S)
_USE = re.compile(r"^[ \t]*USE[ \t]+(\w+)[ \t]*;", re.M)
_PORT_LAYER = re.compile(r"^[ \t]*LAYER[ \t]+(\S+)[ \t]*;", re.M)
_TECH_STATEMENT = re.compile(r"^[ \t]*(VERSION|UNITS|LAYER|SITE|VIA|MANUFACTURINGGRID)\b", re.M)


def _scan_sites(text: str, path: Path) -> list[LefSite]:
    sites = []
    for match in _SITE_DEFINITION.finditer(text):
        size = _SIZE.search(match.group(2))
        if size is None:
            raise LibraryError(f"{path}: SITE {match.group(1)} has no SIZE")
        try:
            width, height = float(size.group(1)), float(size.group(2))
        except ValueError:
            raise LibraryError(f"{path}: SITE {match.group(1)} has no numeric SIZE") from None
        sites.append(LefSite(match.group(1), width, height, path))
    return sites


def _lef_options() -> db.LoadLayoutOptions:
    options = db.LoadLayoutOptions()
    config = options.lefdef_config
    config.dbu = LEF_DBU
    config.produce_cell_outlines = True
    config.cell_outline_layer = LEF_OUTLINE
    config.produce_lef_pins = True
    config.produce_obstructions = True
    config.produce_lef_labels = True
    config.pin_property_name = 1
    options.lefdef_config = config
    return options


def _scan_pins(body: str) -> dict[str, LefPin]:
    pins = {}
    for match in _PIN.finditer(body):
        use = _USE.search(match.group(2))
        layers = tuple(dict.fromkeys(_PORT_LAYER.findall(match.group(2))))
        pins[match.group(1)] = LefPin(match.group(1), use.group(1).upper() if use else None, layers)
    return pins


def _symmetry(body: str) -> frozenset[str]:
    return frozenset(word for match in _SYMMETRY.findall(body) for word in match.split())


def read_lef(path: Path) -> tuple[db.Layout, dict[str, tuple[str | None, frozenset[str]]], list[LefSite],
                                  dict[str, dict[str, LefPin]]]:
    """KLayout's reading of one LEF file, each MACRO's SITE and SYMMETRY, the SITEs it defines and each
    MACRO's PINs."""
    text = _lef_text(path)
    found = list(_MACRO.finditer(text))
    macros = {m.group(1): ((_SITE_USE.findall(m.group(2)) or [None])[0], _symmetry(m.group(2))) for m in found}
    pins = {m.group(1): _scan_pins(m.group(2)) for m in found}
    sites = _scan_sites(text, path)
    if not macros and not sites:
        raise LibraryError(f"{path}: not a LEF file (no MACRO or SITE read)")
    layout = db.Layout()
    try:
        layout.read(str(path), _lef_options())
    except Exception as exc:
        raise LibraryError(f"{path}: cannot read LEF: {exc}") from None
    missing = [name for name in macros if layout.cell(name) is None]
    if missing:
        raise LibraryError(f"{path}: KLayout read no cell for MACRO {' '.join(missing[:5])}")
    return layout, macros, sites, pins


def read_techlef(path: Path) -> list[LefSite]:
    text = _lef_text(path)
    if not _TECH_STATEMENT.search(text):
        raise LibraryError(f"{path}: not a technology LEF (no VERSION, UNITS, LAYER or SITE)")
    return _scan_sites(text, path)


def choose_profile(macro_sites: dict[str, str | None], sites: list[LefSite], name: str | None) -> Profile:
    if name is not None:
        if name not in PROFILES:
            raise LibraryError(f"no library profile named {name}; known: {' '.join(PROFILES)}")
        return PROFILES[name]
    used = sorted({s for s in macro_sites.values() if s} or {s.name for s in sites})
    if not used:
        raise LibraryError("no SITE in the library's LEF to find its profile by; give --profile")
    found = {}
    for site in used:
        owners = [p.name for p in PROFILES.values() if p.site(site)]
        if not owners:
            known = "; ".join(f"{p.name}: {' '.join(s.name for s in p.sites)}" for p in PROFILES.values())
            raise LibraryError(f"SITE {site} is in no library profile ({known}); give --profile")
        found[site] = owners[0]
    if len(set(found.values())) > 1:
        raise LibraryError("the library's SITEs belong to more than one profile: "
                           + ", ".join(f"{s} ({p})" for s, p in found.items()))
    return PROFILES[next(iter(found.values()))]


def _boundary(cell: db.Cell, layer: int | None) -> tuple[db.Box | None, bool]:
    """The outline's box and whether it is one rectangle."""
    if layer is None:
        return None, True
    region = db.Region(cell.shapes(layer))
    if region.is_empty():
        return None, True
    merged = region.merged()
    return merged.bbox(), merged.count() == 1 and merged[0].is_box()


def read_library(root: Path | str, *, check: str, profile: str | None = None) -> Library:
    """Every GDS cell and LEF MACRO under root, paired by name, with the reader's own findings."""
    root = Path(root)
    if not root.exists():
        raise LibraryError(f"{root}: no such library folder")
    if not root.is_dir():
        raise LibraryError(f"{root}: not a folder")
    if not os.access(root, os.R_OK | os.X_OK):
        raise LibraryError(f"{root}: folder cannot be read")
    views = find_views(root)
    if not views["gds"] and not views["lef"]:
        raise LibraryError(f"{root}: no GDS or LEF file in the folder or below it")
    return _read_views(root, views, check=check, profile=profile)


def read_files(paths: list[Path | str], *, check: str, profile: str | None = None) -> Library:
    """The cells of the given LEF and GDS files alone, paired by name as in a library folder."""
    views: dict[str, list[Path]] = {v: [] for v in sorted(set(VIEWS.values()))}
    for path in map(Path, paths):
        view = VIEWS.get(path.suffix.lower())
        if view not in ("gds", "lef"):
            raise LibraryError(f"{path}: neither a LEF (.lef) nor a GDS (.gds, .gds2, .oas) file by its name")
        if not path.is_file():
            raise LibraryError(f"{path}: no such file")
        views[view].append(path)
    missing = [view.upper() for view in ("lef", "gds") if not views[view]]
    if missing:
        raise LibraryError(f"no {' or '.join(missing)} file among {' '.join(map(str, paths))}")
    return _read_views(Path(paths[0]).parent, views, check=check, profile=profile)


def _read_views(root: Path, views: dict[str, list[Path]], *, check: str, profile: str | None) -> Library:
    lef_layouts, macro_sites, sites, macros = [], {}, [], {}
    for path in views["lef"]:
        layout, found, defined, pins = read_lef(path)
        lef_layouts.append((path, layout))
        sites += defined
        for name, (site, symmetry) in found.items():
            if name in macros:
                raise LibraryError(f"MACRO {name} is in both {macros[name].path} and {path}")
            macro_sites[name] = site
            macros[name] = LefMacro(name, path, layout, layout.cell(name), site, symmetry, pins[name])
    for path in views["techlef"]:
        sites += read_techlef(path)

    findings: list[Finding] = []
    gds_layouts, gds_cells, tops = [], {}, set()
    for path in views["gds"]:
        layout = read_gds(path)
        gds_layouts.append((path, layout))
        for cell in layout.each_cell():
            if cell.name in gds_cells:
                findings.append(Finding(check, cell.name, "duplicate",
                                        f"cell in both {gds_cells[cell.name].path} and {path}; the first is read"))
                continue
            gds_cells[cell.name] = GdsCell(cell.name, path, layout, cell)
            if cell.is_top():
                tops.add(cell.name)
    if not macros and not gds_cells:
        raise LibraryError(f"{root}: no cell found in its GDS or LEF files")
    chosen = choose_profile(macro_sites, sites, profile)

    # a GDS cell that no MACRO names and that is placed in another cell is a part, not a cell
    names = sorted(set(macros) | tops)
    cells: dict[str, LibraryCell] = {}
    for name in names:
        cell = LibraryCell(name, gds_cells.get(name), macros.get(name))
        cells[name] = cell
        if cell.gds is None:
            findings.append(Finding(check, name, "unpaired", f"LEF MACRO in {cell.lef.path} has no GDS cell"))
        elif cell.lef is None:
            findings.append(Finding(check, name, "unpaired", f"GDS top cell in {cell.gds.path} has no LEF MACRO"))
        if cell.gds is None:
            continue
        layer = cell.gds.layout.find_layer(*chosen.boundary)
        cell.boundary, one_box = _boundary(cell.gds.cell, layer)
        ln, dt = chosen.boundary
        if cell.boundary is None:
            instead = "its LEF SIZE stands in" if cell.lef else "its GDS origin stands in for the outline"
            findings.append(Finding(check, name, "no-boundary", f"no outline on {ln}/{dt}; {instead}"))
        elif not one_box:
            box = cell.boundary.to_dtype(cell.gds.layout.dbu)
            findings.append(Finding(check, name, "boundary-not-rectangle",
                                    f"the outline on {ln}/{dt} is not one rectangle; its bounding box stands in",
                                    at=(box.left, box.bottom)))
    for site in sites:
        own = chosen.site(site.name)
        if own and (abs(own.width - site.width) > 1e-9 or abs(own.height - site.height) > 1e-9):
            findings.append(Finding(check, site.name, "site-size",
                                    f"SITE in {site.path} is {site.width:.3f} x {site.height:.3f} um, "
                                    f"the profile's is {own.width:.3f} x {own.height:.3f} um"))
    return Library(root, chosen, views, cells, gds_layouts, lef_layouts, sites, findings)


@dataclass(frozen=True)
class Tracks:
    library: str
    layers: dict[str, dict[str, float]]
    path: Path | None = None

    def x(self, layer: str) -> tuple[float, float]:
        """A layer's x pitch and offset: its tracks that run in y, one at each x."""
        return self.layers[layer]["x_pitch"], self.layers[layer]["x_offset"]

    def y(self, layer: str) -> tuple[float, float]:
        """A layer's y pitch and offset: its tracks that run in x, one at each y."""
        return self.layers[layer]["y_pitch"], self.layers[layer]["y_offset"]


TRACK_KEYS = ("x_offset", "x_pitch", "y_offset", "y_pitch")
# the layers whose tracks place a hit point: li1 and met1 for an mcon, met1 and met2 for a via
TRACK_LAYERS = ("li1", "met1", "met2")


def read_tracks(path: Path | str) -> Tracks:
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except OSError as exc:
        raise LibraryError(f"{path}: cannot read tracks: {exc.strerror}") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as exc:
        raise LibraryError(f"{path}: not TOML: {exc}") from None
    library, layers = data.get("library"), data.get("layer")
    if not isinstance(library, str) or not isinstance(layers, dict) or not layers:
        raise LibraryError(f"{path}: needs library = \"NAME\" and [layer.NAME] tables")
    out = {}
    for name, values in layers.items():
        if not isinstance(values, dict):
            raise LibraryError(f"{path}: layer.{name} is not a table")
        missing = [k for k in TRACK_KEYS if k not in values]
        bad = [k for k in TRACK_KEYS if k in values and (not isinstance(values[k], (int, float))
                                                        or isinstance(values[k], bool))]
        if missing or bad:
            raise LibraryError(f"{path}: layer.{name} needs numbers {' '.join(TRACK_KEYS)}"
                               f" (missing {' '.join(missing) or 'none'}, not a number {' '.join(bad) or 'none'})")
        if values["x_pitch"] <= 0 or values["y_pitch"] <= 0:
            raise LibraryError(f"{path}: layer.{name} has a pitch that is not positive")
        out[name] = {k: float(values[k]) for k in TRACK_KEYS}
    return Tracks(library, out, path)


def find_tracks(root: Path, name: str) -> Path | None:
    """The first file of this name in the library folder or a folder above it."""
    for folder in [root.resolve(), *root.resolve().parents]:
        candidate = folder / name
        if candidate.is_file():
            return candidate
    return None


def library_tracks(library: Library, path: Path | str | None = None) -> Tracks:
    """The routing grid a library's pins are held to: a given tracks file, else the profile's."""
    profile = library.profile
    if path is None and profile.tracks_file is None:
        layers = {name: dict(zip(TRACK_KEYS, values)) for name, *values in profile.tracks}
        missing = [name for name in TRACK_LAYERS if name not in layers]
        if missing:
            raise LibraryError(f"profile {profile.name} names no tracks on {' '.join(missing)}")
        return Tracks(profile.name, layers)
    if path is None:
        path = find_tracks(library.root, profile.tracks_file)
        if path is None:
            raise LibraryError(f"no {profile.tracks_file} in {library.root} or above it for profile "
                               f"{profile.name}; give --tracks")
    tracks = read_tracks(path)
    if tracks.library != profile.name:
        raise LibraryError(f"{path}: tracks of {tracks.library}, but the library's profile is {profile.name}")
    for name in TRACK_LAYERS:
        if name not in tracks.layers:
            raise LibraryError(f"{path}: no layer.{name}")
    return tracks


_CLASS = re.compile(r"^[ \t]*CLASS[ \t]+([^;]*);", re.M)


def macro_classes(library: Library) -> dict[str, str]:
    """Each MACRO's CLASS as written, "CORE WELLTAP" for a tap cell; "" where it states none.

    KLayout's LEF reader keeps no CLASS either, so it is taken by the same scan as the SITE.
    A MACRO's first CLASS is its own; a PORT's CLASS comes later, inside its PIN.
    """
    out = {}
    for path in library.views["lef"]:
        for match in _MACRO.finditer(_lef_text(path)):
            found = _CLASS.findall(match.group(2))
            out[match.group(1)] = " ".join(found[0].split()) if found else ""
    return out
