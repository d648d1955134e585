from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path
from typing import Mapping


class KitRuleError(Exception):
    """The tech file is missing or unreadable, or a rule is absent or ambiguous."""


@dataclass(frozen=True)
class Statement:
    kind: str                 # width, spacing, surround, overhang, extend, area, edge4way, ...
    args: tuple[str, ...]     # the words between the kind and the message
    name: str                 # the rule name in the message, spaces removed: "licon.9+psdm.5a"
    message: str
    line: int


@dataclass(frozen=True)
class KitDevice:
    model: str                # e.g. sky130_fd_pr__special_nfet_01v8
    types: tuple[str, ...]    # Magic device types, e.g. ("scnfet",)
    w_min: float | None       # w>= bound, um
    w_below: float | None     # w< bound, um


# index of the value among a statement's words, by kind (area: the first number, nm2).
_VALUE_AT = {"width": 1, "area": 1, "spacing": 2, "surround": 2, "overhang": 2, "extend": 2,
             "edge4way": 2}

# our rule name: (kit name in the message, statement kind, field, accepted values).
# field "l1"/"l2" is the first/second layer list, "msg" a message prefix. Every
# statement that matches counts; two matches with different values are an error.
_DRC: dict[str, tuple[str, str, str, tuple[str, ...]]] = {
    "nwell.1": ("nwell.1", "width", "l1", ("allnwell",)),
    "nwell.2a": ("nwell.2a", "spacing", "l1", ("allnwell",)),
    # LV diffusion, not "MV Tap width" (*mvnsd,*mvpsd).
    "diff/tap.1": ("diff/tap.1", "width", "msg", ("Diffusion width",)),
    # allfetsstd 420; allfetsspecial (360) is ours diff/tap.2.standardc; npass/npd/ppu are SRAM core.
    "diff/tap.2": ("diff/tap.2", "edge4way", "l2", ("allfetsstd",)),
    "diff/tap.2.standardc": ("diff/tap.2", "edge4way", "l2", ("allfetsspecial",)),
    # alldifflv to itself; not LV to MV, MV to MV tap, nor the nFET/pFET abutment checks.
    "diff/tap.3": ("diff/tap.3", "spacing", "msg", ("Diffusion spacing",)),
    "diff/tap.8": ("diff/tap.8", "surround", "l1", ("*pdiff,*pdiode,pfet,scpfet,ppu",)),
    # *ndiff,*ndiode,nfet; not the *mvndiff statement.
    "diff/tap.9": ("diff/tap.9", "spacing", "l1", ("*ndiff,*ndiode,nfet",)),
    "diff/tap.10": ("diff/tap.10", "surround", "l1", ("*nsd",)),
    # *psd; not *mvpsd.
    "diff/tap.11": ("diff/tap.11", "spacing", "l1", ("*psd",)),
    "poly.1a": ("poly.1a", "width", "l1", ("allpoly,polyfill",)),
    # allpoly,polyfill; not the precision-resistor spacing.
    "poly.2": ("poly.2", "spacing", "l1", ("allpoly,polyfill",)),
    # poly that is no gate to any diffusion; corner_ok at a gate's own diffusion.
    "poly.4": ("poly.4", "spacing", "l1", ("allpolynonfet,polyfill",)),
    # LV N and P: *ndiff,rndiff and *pdiff,rpdiff; not *mvndiff, *mvpdiff.
    "poly.7": ("poly.7", "overhang", "l1", ("*ndiff,rndiff", "*pdiff,rpdiff")),
    # allfetsstd,allfetsspecial 130; not allfetscore (SRAM core, 110).
    "poly.8": ("poly.8", "overhang", "l2", ("allfetsstd,allfetsspecial",)),
    # LV contacts ndc, nsc, pdc, psc, pc; not the diode or mv contacts.
    # poly that is no gate to N and P taps, four statements of one value; not the poly.9 resistor rule.
    "poly.5": ("poly.5", "spacing", "l1", ("allpolynonfet,polyfill",)),
    "licon.1": ("licon.1", "width", "l1", ("ndc/li", "nsc/li", "pdc/li", "psc/li", "pc/li")),
    # the four LV statements: pdiff/ndiff contacts to each other and pc to pc.
    "licon.2": ("licon.2", "spacing", "l1", ("allpdiffcont", "allndiffcont", "pc")),
    # ndc/a and pdc/a; not the diode (ndic, pdic) or mv statements.
    "licon.5a": ("licon.5a", "surround", "l1", ("ndc/a", "pdc/a")),
    "licon.5c": ("licon.5c", "surround", "l1", ("ndc/a", "pdc/a")),
    # nsc/a and psc/a; not mvnsc/a, mvpsc/a.
    "licon.7": ("licon.7", "surround", "l1", ("nsc/a", "psc/a")),
    "licon.8": ("licon.8", "surround", "l1", ("pc/a",)),
    "licon.8a": ("licon.8a", "surround", "l1", ("pc/a",)),
    # ndc,pdc to nfet,...,pfetmvt 55, "Diffusion contact to gate"; not mvndc,mvpdc, SRAM or SONOS gates.
    "licon.11": ("licon.11", "spacing", "l2", ("nfet,nfetlvt,pfet,pfethvt,pfetlvt,pfetmvt",)),
    # ndc,pdc to scnfet,scpfet,scpfethvt 50, "Diffusion contact to standard cell gate".
    "licon.11a": ("licon.11", "spacing", "l2", ("scnfet,scpfet,scpfethvt",)),
    "licon.14": ("licon.14", "spacing", "l1", ("pc",)),
    "licon.9+psdm.5a": ("licon.9+psdm.5a", "spacing", "l1", ("pc",)),
    "li.1": ("li.1", "width", "l1", ("*li",)),
    "li.3": ("li.3", "spacing", "l1", ("*locali,rli",)),
    # pc/li and the diffusion contacts, both in one direction.
    "li.5": ("li.5", "surround", "msg", ("Local interconnect overlap",)),
    # allli,*obsli; not the statement that adds coreli.
    "li.6": ("li.6", "area", "l1", ("allli,*obsli",)),
    "mcon.1": ("mcon.1", "width", "l1", ("mcon/m1",)),
    "mcon.2": ("mcon.2", "spacing", "l1", ("mcon/m1",)),
    "met1.1": ("met1.1", "width", "l1", ("*m1,rm1",)),
    "met1.2": ("met1.2", "spacing", "l1", ("allm1,m1fill",)),
    "met1.4": ("met1.4", "surround", "l1", ("mcon/m1",)),
    "met1.5": ("met1.5", "surround", "l1", ("mcon/m1",)),
    "met1.6": ("met1.6", "area", "l1", ("allm1,*obsm1",)),
    # drawn metal to metal, obstruction and fill; not the wide-metal rules.
    "met2.2": ("met2.2", "spacing", "l1", ("allm2",)),
    "met3.2": ("met3.2", "spacing", "l1", ("allm3",)),
    "met4.2": ("met4.2", "spacing", "l1", ("allm4",)),
    "met5.2": ("met5.2", "spacing", "l1", ("allm5",)),
    # one statement each, LV and MV taps together.
    "nsd.10b": ("nsd.10b", "area", "l1", ("*nsd,*mvnsd",)),
    "psd.10b": ("psd.10b", "area", "l1", ("*psd,*mvpsd",)),
}

# our rule name: (layer or templayer in cifoutput style gdsii, its input types or None,
# operation, which of them, argument indexes). Values in nm.
_CIF: dict[str, tuple[str, str | None, str, str, tuple[int, ...]]] = {
    # the drc section's edge4way (nsd.5a), (psd.5a) statements check butted junctions only; not read.
    # templayer baseNSDM: bloat-or allnactivenontap * 125 (N diffusion); the grow 125 is ndiffres.
    "nsd.5a": ("baseNSDM", None, "bloat-or:allnactivenontap", "all", (2,)),
    "psd.5a": ("basePSDM", None, "bloat-or:allpactivenontap", "all", (2,)),
    # bridge 380 380 (width, spacing) sits on templayer extendNSDM/extendPSDM, which layer NSDM/PSDM take in.
    "nsd.1": ("extendNSDM", None, "bridge", "all", (0,)),
    "nsd.2": ("extendNSDM", None, "bridge", "all", (1,)),
    "psd.1": ("extendPSDM", None, "bridge", "all", (0,)),
    "psd.2": ("extendPSDM", None, "bridge", "all", (1,)),
    # layer HVTP: grow 180 from the device, then bridge 380 380; the later grow 185 / shrink 185 is a close.
    "hvtp.1": ("HVTP", None, "bridge", "all", (0,)),
    "hvtp.2": ("HVTP", None, "bridge", "all", (1,)),
    "hvtp.3": ("HVTP", None, "grow", "first", (0,)),
    # layer NPC pc (not xpc,xhrpoly,uhrpoly): grow 100 around the contact, bridge 270 270 (twice).
    "licon.15": ("NPC", "pc", "grow", "first", (0,)),
    "npc.1": ("NPC", "pc", "bridge", "all", (0,)),
    "npc.2": ("NPC", "pc", "bridge", "all", (1,)),

    # layer VIA1: squares-grid border, size, spacing. The border is the contact area past the cut,
    # and the via1 contact area is drawn on met1 and met2 alike.
    "via.1a": ("VIA1", None, "squares-grid", "all", (1,)),
    "via.2": ("VIA1", None, "squares-grid", "all", (2,)),
    "via.4a": ("VIA1", None, "squares-grid", "all", (0,)),
    "met2.4": ("VIA1", None, "squares-grid", "all", (0,)),
    # the drawn cut's spacing of the upper vias is the separation of the squares-grid that writes it
    "via2.2": ("VIA2", "via2", "squares-grid", "first", (2,)),
    "via3.2": ("VIA3", "via3", "squares-grid", "first", (2,)),
    "via4.2": ("VIA4", "via4", "squares-grid", "first", (2,)),
}

# our rule name: (kit name in the message, statement kind, field, accepted values, rule added).
# Magic checks the longer enclosure of a via past the contact area, as the difference of two rules.
_DRC_PLUS: dict[str, tuple[str, str, str, tuple[str, ...], str]] = {
    "via.5a": ("via.5a-via.4a", "surround", "l1", ("v1/m1",), "via.4a"),
    "met2.5": ("met2.5-met2.4", "surround", "l1", ("v1/m2",), "met2.4"),
}

# our rule name: (contact type, layer, field) of a `contact` line of the wiring section,
# "contact mcon 170 li 0 0 m1 30 60": the type, its size, then each layer with its surround
# and, where given, its longer surround in one direction. Values in nm.
_WIRING: dict[str, tuple[str, str, str]] = {
    "ct.4": ("mcon", "li", "surround"),
}

# LU.2 and LU.3 are cifmaxwidth statements on the layers of diffusion that no tap
# reaches; the distance is only in their message.
_LATCHUP = {"LU.2": "ptap_missing", "LU.3": "ntap_missing"}
_DISTANCE = re.compile(r"must be < ([0-9.]+) ?um")

KNOWN_RULES = tuple(_DRC) + tuple(_CIF) + tuple(_DRC_PLUS) + tuple(_WIRING) + tuple(_LATCHUP)


def _lines(path: str | Path) -> list[str]:
    try:
        return Path(path).read_text(encoding="utf-8").splitlines()
    except (OSError, UnicodeDecodeError) as e:
        raise KitRuleError(f"cannot read the Magic tech file {path}: {e}") from e


def _sections(lines: list[str]) -> dict[str, list[tuple[int, str]]]:
    """Top-level sections (tech, drc, cifoutput, extract, ...) with their numbered lines,
    comments dropped and backslash continuations joined."""
    out: dict[str, list[tuple[int, str]]] = {}
    current: str | None = None
    pending, start = "", 0
    for i, raw in enumerate(lines, 1):
        s = raw.strip()
        if not pending and (not s or s.startswith("#")):
            continue
        if current is None:
            current = s.split()[0]
            out.setdefault(current, [])
            continue
        if not pending and s == "end":
            current = None
            continue
        if not pending:
            start = i
        if s.endswith("\\"):
            pending += s[:-1] + " "
            continue
        out[current].append((start, pending + s))
        pending = ""
    return out


_STATEMENT = re.compile(r'^(\w+)\s+(.*?)\s*"([^"]*)"')
_NAME = re.compile(r"\(([^()]*)\)\s*$")


def drc_statements(lines: list[str]) -> list[Statement]:
    """Every drc statement that carries a message ending in a rule name."""
    out = []
    for n, text in _sections(lines).get("drc", []):
        m = _STATEMENT.match(text)
        if not m:
            continue
        name = _NAME.search(m.group(3))
        if name:
            out.append(Statement(m.group(1), tuple(m.group(2).split()), name.group(1).replace(" ", ""),
                                 m.group(3), n))
    return out


def _drc_value(st: Statement) -> float:
    try:
        v = float(st.args[_VALUE_AT[st.kind]])
    except (KeyError, IndexError, ValueError) as e:
        raise KitRuleError(f"line {st.line}: no value in {st.kind} statement for {st.name}") from e
    return round(v / 1e6, 8) if st.kind == "area" else round(v / 1000, 6)


def _picked(st: Statement, field: str, accepted: tuple[str, ...]) -> bool:
    if field == "msg":
        return any(st.message.startswith(a + " ") or st.message.startswith(a + "<") for a in accepted)
    i = 0 if field == "l1" else 1
    return len(st.args) > i and st.args[i] in accepted


def _cif_blocks(lines: list[str]) -> list[tuple[str, str, list[list[str]]]]:
    """(name, input types, operations) for each layer and templayer of cifoutput style gdsii."""
    blocks: list[tuple[str, str, list[list[str]]]] = []
    style = None
    for _, text in _sections(lines).get("cifoutput", []):
        w = text.split()
        if w[0] == "style":
            style = w[1]
        elif style != "gdsii":
            continue
        elif w[0] in ("layer", "templayer"):
            blocks.append((w[1], " ".join(w[2:]), []))
        elif blocks:
            blocks[-1][2].append(w)
    return blocks


def _one(name: str, found: list[tuple[float, str]]) -> float:
    if not found:
        raise KitRuleError(f"rule {name} not found in the Magic tech file")
    values = sorted({v for v, _ in found})
    if len(values) > 1:
        where = "; ".join(f"{v} um at {w}" for v, w in found)
        raise KitRuleError(f"rule {name} has different values: {where}")
    return values[0]


def _latchup(statements: list[Statement]) -> dict[str, float]:
    out = {}
    for name, layer in _LATCHUP.items():
        found = []
        for st in statements:
            if st.name != name or st.kind != "cifmaxwidth" or st.args[:1] != (layer,):
                continue
            distance = _DISTANCE.search(st.message)
            if distance is None:
                raise KitRuleError(f"line {st.line}: no distance in the message of {name}")
            found.append((float(distance.group(1)), f"line {st.line}"))
        out[name] = _one(name, found)
    return out


def read_latchup(path: str | Path) -> dict[str, float]:
    """LU.2 (N diffusion to a P tap) and LU.3 (P diffusion to an N tap) in um."""
    return _latchup(drc_statements(_lines(path)))


def read_kit_rules(path: str | Path) -> dict[str, float]:
    """{our rule name: kit value in um (um2 for areas)} for every rule in KNOWN_RULES."""
    lines = _lines(path)
    statements = drc_statements(lines)
    out: dict[str, float] = _latchup(statements)
    for ours, (kit, kind, field, accepted) in _DRC.items():
        found = [(_drc_value(s), f"line {s.line}") for s in statements
                 if s.name == kit and s.kind == kind and _picked(s, field, accepted)]
        out[ours] = _one(ours, found)
    blocks = _cif_blocks(lines)
    for ours, (layer, types, op, which, at) in _CIF.items():
        verb, _, first_arg = op.partition(":")
        found = []
        for name, tps, ops in blocks:
            if name != layer or (types is not None and tps != types):
                continue
            hits = [o for o in ops if o[0] == verb and (not first_arg or (len(o) > 1 and o[1] == first_arg))]
            for o in hits[:1] if which == "first" else hits:
                try:
                    found += [(round(float(o[1 + k]) / 1000, 6), f"cifoutput {layer} {verb}") for k in at]
                except (IndexError, ValueError) as e:
                    raise KitRuleError(f"rule {ours}: cannot read {' '.join(o)} on {layer}") from e
        out[ours] = _one(ours, found)
    for ours, (kit, kind, field, accepted, added) in _DRC_PLUS.items():
        found = [(_drc_value(s), f"line {s.line}") for s in statements
                 if s.name == kit and s.kind == kind and _picked(s, field, accepted)]
        out[ours] = round(_one(ours, found) + out[added], 6)
    contacts = _wiring_contacts(lines)
    for ours, (contact, layer, field) in _WIRING.items():
        found = [(values[field], f"wiring contact {contact}") for values in contacts.get((contact, layer), [])]
        out[ours] = _one(ours, found)
    return out


def _wiring_contacts(lines: list[str]) -> dict[tuple[str, str], list[dict[str, float]]]:
    """Each layer of each `contact` line of the wiring section, with its surround in um."""
    out: dict[tuple[str, str], list[dict[str, float]]] = {}
    for n, text in _sections(lines).get("wiring", []):
        words = text.split()
        if words[0] != "contact":
            continue
        if len(words) < 4:
            raise KitRuleError(f"line {n}: cannot read the wiring statement {text!r}")
        layer = None
        for word in words[3:]:
            try:
                value = round(float(word) / 1000, 6)
            except ValueError:
                layer = word
                out.setdefault((words[1], layer), []).append({})
                continue
            if layer is None:
                raise KitRuleError(f"line {n}: a number before any layer in {text!r}")
            values = out[(words[1], layer)][-1]
            values["directional" if "surround" in values else "surround"] = value
    return out


def compare_rules(ours: Mapping[str, float], kit: Mapping[str, float], tol: float = 1e-6) -> list[str]:
    """One line per rule of ours whose value differs from the kit's, or that the kit lacks."""
    out = []
    for name, v in ours.items():
        if name not in kit:
            out.append(f"{name}: ours {v} um, not read from the kit")
        elif abs(v - kit[name]) > tol:
            out.append(f"{name}: ours {v} um, kit {kit[name]} um")
    return out


_W = re.compile(r"^w(>=|<)([0-9.]+)$")


def read_kit_devices(path: str | Path) -> dict[str, list[KitDevice]]:
    """The extract section's `device msubcircuit` lines, by model, with their width bounds."""
    out: dict[str, list[KitDevice]] = {}
    for _, text in _sections(_lines(path)).get("extract", []):
        w = text.split()
        if w[:2] != ["device", "msubcircuit"] or len(w) < 4:
            continue
        lo = below = None
        for word in w[4:]:
            m = _W.match(word)
            if m and m.group(1) == ">=":
                lo = float(m.group(2))
            elif m:
                below = float(m.group(2))
        out.setdefault(w[2], []).append(KitDevice(w[2], tuple(w[3].split(",")), lo, below))
    return out
