from __future__ import annotations

import argparse
import json
import random
import subprocess
import sys
from collections import Counter, defaultdict
from pathlib import Path

from ebrix.findings import Finding

COMMANDS = ["grid"]
SEED = 10
PER_RULE = 10
EXAMPLES = 10

# Each sampled record, read against the kit's GDS and LEF at its place while this
# report was written: "real" is a fault of the kit's views, "profile" comes from
# what our profile asks of a library and the kit never promised.
READINGS: dict[str, tuple[str, str]] = {
    'grid sky130_ef_sc_hd__fill_2 no-boundary: no outline on 236/0; its GDS origin stands in for '
    'the outline':
        ('real',
         "No shape on 236/0 or 235/4, and neither LEF has its MACRO, so no view gives the cell's "
         'size.'),
    'grid sky130_ef_sc_hd__fill_4 no-boundary: no outline on 236/0; its LEF SIZE stands in':
        ('real',
         'The GDS cell has no shape on 236/0 or on 235/4; the LEF SIZE is 1.840 x 2.720 um.'),
    'grid sky130_ef_sc_hd__fill_8 no-boundary: no outline on 236/0; its LEF SIZE stands in':
        ('real',
         'The GDS cell has no shape on 236/0 or on 235/4; the LEF SIZE is 3.680 x 2.720 um.'),
    'grid sky130_fd_sc_hd__fill_1 no-boundary: no outline on 236/0; its LEF SIZE stands in':
        ('real',
         'The GDS cell has no shape on 236/0 or on 235/4; the LEF SIZE is 0.460 x 2.720 um.'),
    'grid sky130_fd_sc_hd__fill_8 no-boundary: no outline on 236/0; its LEF SIZE stands in':
        ('real',
         'The GDS cell has no shape on 236/0 or on 235/4; the LEF SIZE is 3.680 x 2.720 um.'),
    'grid sky130_fd_sc_hd__probec_p_8 no-boundary: no outline on 236/0; its LEF SIZE stands in':
        ('real',
         'The GDS cell has no shape on 236/0 or on 235/4; the LEF SIZE is 5.520 x 2.720 um. Its '
         'shapes reach from -1.260 to 6.675 um in x.'),
    'grid sky130_fd_sc_hd__tap_2 no-boundary: no outline on 236/0; its LEF SIZE stands in':
        ('real',
         'The GDS cell has no shape on 236/0 or on 235/4; the LEF SIZE is 0.920 x 2.720 um.'),
    'grid sky130_fd_sc_hd__tapvgnd2_1 no-boundary: no outline on 236/0; its LEF SIZE stands in':
        ('real',
         'The GDS cell has no shape on 236/0 or on 235/4; the LEF SIZE is 0.460 x 2.720 um.'),
    'grid sky130_fd_sc_hd__tapvgnd_1 no-boundary: no outline on 236/0; its LEF SIZE stands in':
        ('real',
         'The GDS cell has no shape on 236/0 or on 235/4; the LEF SIZE is 0.460 x 2.720 um.'),
    'grid sky130_fd_sc_hd__tapvpwrvgnd_1 no-boundary: no outline on 236/0; its LEF SIZE stands in':
        ('real',
         'The GDS cell has no shape on 236/0 or on 235/4; the LEF SIZE is 0.460 x 2.720 um.'),
    'grid sky130_fd_sc_hd__dfbbp_1/RESET_B no-pin-shape: label on no li1 pin shape (67/16) at '
    '9.430,1.190 um':
        ('real',
         'The label sits 0.040 um left of its 67/16 square (9.470 to 9.640 um) on the li1 shape '
         '9.315 to 9.690 um that the LEF PIN also gives, so the LEF is right and only the GDS '
         'label is off its pin shape.'),
    'grid sky130_fd_sc_hd__a2111oi_1 offgrid: 4 vertices on 122/16 off the 0.005 um grid, the '
    'first at 1.975,-0.067 um':
        ('real',
         "A 0.17 um square at 1.975,-0.067 to 2.145,0.103 um on 122/16, which the kit's layer "
         'table names pwell.pin; a pin layer that makes no mask, so the fault is in the view '
         'only.'),
    'grid sky130_fd_sc_hd__a221oi_4/Y pin-off-track: vertical bar x 1.530 to 1.700 um is 0.005 um'
    ' off the nearest li1 x-track, x 1.610 um at 1.615,1.190 um':
        ('profile',
         "The 67/16 square is a port mark; the drawn li1 pin's tallest vertical part runs 1.505 "
         'to 1.665 um, centre 1.585, also off the track. The track at 1.610 um crosses the pin, '
         'which is not drawn centred on it; centring is our profile\'s rule.'),
    'grid sky130_fd_sc_hd__a2bb2oi_4/B2 pin-off-track: vertical bar x 1.990 to 2.160 um is 0.005 '
    'um off the nearest li1 x-track, x 2.070 um at 2.075,1.190 um':
        ('profile',
         'The pin is a horizontal li1 bar, 1.725 to 3.075 um by 1.075 to 1.275 um, in the GDS and'
         ' the LEF; it is not drawn as a vertical bar, and three x-tracks cross it.'),
    'grid sky130_fd_sc_hd__and3b_2/B pin-off-track: vertical bar x 2.010 to 2.180 um is 0.025 um '
    'off the nearest li1 x-track, x 2.070 um at 2.095,2.210 um':
        ('profile',
         'The pin is an li1 pad 1.815 to 2.290 um by 2.125 to 2.465 um that is crossed by the track at '
         '2.070 um with room on both sides.'),
    'grid sky130_fd_sc_hd__einvn_8/TE_B pin-off-track: vertical bar x 0.150 to 0.320 um is 0.005 '
    'um off the nearest li1 x-track, x 0.230 um at 0.235,1.190 um':
        ('profile',
         'The pin is an li1 pad 0.090 to 0.345 um by 0.995 to 1.325 um that is crossed by the track at '
         '0.230 um.'),
    'grid sky130_fd_sc_hd__nand3_1/Y pin-off-track: vertical bar x 0.610 to 0.780 um is 0.005 um '
    'off the nearest li1 x-track, x 0.690 um at 0.695,0.510 um':
        ('profile',
         'The pin is a ring of li1 (LEF: six rectangles from 0.515 to 1.745 um); its vertical '
         'parts are 0.180 to 0.330 um wide and none is drawn to a track.'),
    'grid sky130_fd_sc_hd__nor2_2/Y pin-off-track: vertical bar x 1.530 to 1.700 um is 0.005 um '
    'off the nearest li1 x-track, x 1.610 um at 1.615,1.870 um':
        ('profile',
         'The pin is a bent li1 shape (LEF: six rectangles); the square marks a port on its upper'
         ' arm, 1.375 to 1.705 um, which is crossed by the track at 1.610 um.'),
    'grid sky130_fd_sc_hd__nor3_1/Y pin-off-track: vertical bar x 0.150 to 0.320 um is 0.005 um '
    'off the nearest li1 x-track, x 0.230 um at 0.235,2.210 um':
        ('profile',
         "The square marks a port on the pin's left arm, 0.090 to 0.425 um, which is crossed by the track"
         ' at 0.230 um; the pin is drawn as a frame, not as a bar.'),
    'grid sky130_fd_sc_hd__o2111a_2/A2 pin-off-track: vertical bar x 3.390 to 3.560 um is 0.025 '
    'um off the nearest li1 x-track, x 3.450 um at 3.475,1.190 um':
        ('profile',
         'The pin is an li1 shape 3.370 to 3.660 um wide from 1.325 to 2.370 um, which is crossed by the '
         'track at 3.450 um; its two squares both sit at 3.475 um.'),
    'grid sky130_fd_sc_hd__o22ai_2/B1 pin-off-track: vertical bar x 0.610 to 0.780 um is 0.005 um'
    ' off the nearest li1 x-track, x 0.690 um at 0.695,1.190 um':
        ('profile',
         'The pin is a horizontal li1 bar, 0.200 to 0.985 um by 1.075 to 1.285 um, crossed by two '
         'tracks.'),
    'grid sky130_fd_sc_hd__o22ai_2/Y pin-off-track: vertical bar x 1.990 to 2.160 um is 0.005 um '
    'off the nearest li1 x-track, x 2.070 um at 2.075,1.530 um':
        ('profile',
         'The pin is a bent li1 shape (LEF: six rectangles); the square marks a port on its '
         'horizontal arm at 1.445 to 1.625 um, which crosses the tracks from 1.610 to 2.990 um.'),
    'grid sky130_ef_sc_hd__fill_2 unpaired: GDS top cell in '
    '/opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds has no LEF MACRO':
        ('real',
         'The cell is in the GDS, mag/ and spice/, but neither sky130_fd_sc_hd.lef nor '
         'sky130_ef_sc_hd.lef has its MACRO (the latter has fill_4, fill_8 and fill_12), so no '
         'flow can place it.'),
}


class ReportError(Exception):
    """A command that could not run: the report stops."""


def run_command(command: str, library: Path) -> tuple[list[str], list[Finding], int]:
    argv = [sys.executable, "-m", "ebrix", command, str(library), "--json"]
    result = subprocess.run(argv, capture_output=True, text=True)
    if result.returncode not in (0, 1):
        raise ReportError(f"ebrix {command} exited {result.returncode}: {result.stderr.strip()}")
    findings = []
    for line in result.stdout.splitlines():
        record = json.loads(line)
        at = (record["x_um"], record["y_um"]) if record["x_um"] is not None else None
        findings.append(Finding(record["check"], record["cell"], record["rule"], record["message"],
                                record["pin"], at))
    if (result.returncode == 1) != bool(findings):
        raise ReportError(f"ebrix {command} exited {result.returncode} with {len(findings)} findings")
    return ["ebrix", command, str(library), "--json"], findings, result.returncode


def sample(findings: list[Finding]) -> list[Finding]:
    """Up to PER_RULE records of each command and rule, drawn with a fixed seed."""
    by_rule: dict[tuple[str, str], list[Finding]] = defaultdict(list)
    for finding in findings:
        by_rule[(finding.check, finding.rule)].append(finding)
    chosen = []
    generator = random.Random(SEED)
    for key in sorted(by_rule):
        lines = sorted(by_rule[key], key=lambda f: f.line())
        chosen += sorted(generator.sample(lines, min(PER_RULE, len(lines))), key=lambda f: f.line())
    return chosen


def examples(findings: list[Finding]) -> list[Finding]:
    """The first record of each rule, then records drawn with a fixed seed, ten in all."""
    ordered = sorted(findings, key=lambda f: f.line())
    first = {}
    for finding in ordered:
        first.setdefault((finding.check, finding.rule), finding)
    chosen = list(first.values())[:EXAMPLES]
    rest = [f for f in ordered if f not in chosen]
    chosen += random.Random(SEED).sample(rest, min(EXAMPLES - len(chosen), len(rest)))
    return sorted(chosen, key=lambda f: f.line())


def commit() -> str:
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    if result.returncode:
        raise ReportError(f"git rev-parse: {result.stderr.strip()}")
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True,
                           text=True).stdout.strip()
    return result.stdout.strip() + (" with uncommitted changes" if dirty else "")


def write(library: Path, out: Path) -> int:
    runs = [run_command(command, library) for command in COMMANDS]
    findings = [f for _, found, _ in runs for f in found]
    counts = Counter((f.check, f.rule) for f in findings)
    picked = sample(findings)
    text = [
        "Generated by `make hd-report` (src/ebrix/hd_report.py); the readings of the sample are"
        " READINGS in that file. Rerun it rather than edit this file.",
        "",
        f"# ebrix on {library.name}",
        "",
        "## Run",
        "",
        f"The commands below ran at commit {commit()} on the kit's library folder {library}.",
        "Exit 1 means findings; an exit of 2 stops the report before this file is written.",
        "",
        "| command | exit | findings |",
        "| --- | --- | --- |",
    ]
    text += [f"| `{' '.join(argv)}` | {code} | {len(found)} |" for argv, found, code in runs]
    text += ["", "## Counts by rule", "", "| command | rule | findings |", "| --- | --- | --- |"]
    text += [f"| {check} | {rule} | {count} |" for (check, rule), count in sorted(counts.items())]
    text += ["", "## Ten examples", "", "```"] + [f.line() for f in examples(findings)] + ["```"]
    text += ["", "## A sample read against the kit", "",
             f"The sample holds up to {PER_RULE} records of each command and rule, drawn with"
             f" random.Random({SEED}) from the records sorted by their line, {len(picked)} in all."
             " Each was read against the kit's GDS and LEF at its place. A record labelled real is"
             " a fault of the kit's views; one labelled profile comes from what our profile asks of"
             " a library, which the kit does not promise.",
             "", "| finding | label | reading |", "| --- | --- | --- |"]
    labels: Counter = Counter()
    for finding in picked:
        label, note = READINGS.get(finding.line(), ("not read", ""))
        labels[(finding.check, finding.rule, label)] += 1
        text.append(f"| `{finding.line()}` | {label} | {note} |")
    text += ["", "## Labels by rule", "", "| command | rule | label | records of the sample |",
             "| --- | --- | --- | --- |"]
    text += [f"| {check} | {rule} | {label} | {count} |" for (check, rule, label), count in sorted(labels.items())]
    out.write_text("\n".join(text) + "\n")
    unread = sum(count for (_, _, label), count in labels.items() if label == "not read")
    print(f"hd-report: {len(findings)} findings, {len(picked)} sampled, {unread} not read; wrote {out}",
          file=sys.stderr)
    return 0


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m ebrix.hd_report",
                                     description="every ebrix command on a library, counted and sampled")
    parser.add_argument("library")
    parser.add_argument("out")
    args = parser.parse_args(argv)
    try:
        return write(Path(args.library), Path(args.out))
    except ReportError as exc:
        print(f"hd-report: {exc}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
