from __future__ import annotations

import argparse
import json
import os
import random
import subprocess
import sys
import tomllib
from collections import Counter, defaultdict
from pathlib import Path

from ebrix.findings import Finding, SeamFinding

SEED = 10
PER_RULE = 10
EXAMPLES = 10

READINGS = "hd-readings.toml"
LABELS = ("real", "false alarm")


class ReportError(Exception):
    """A command that could not run, or readings that could not be read: the report stops."""


def read_readings(path: Path) -> dict[str, tuple[str, str]]:
    """Label and note of each sampled record by its finding line; a missing or garbled file stops the report."""
    try:
        data = tomllib.loads(path.read_text())
    except OSError as exc:
        raise ReportError(f"cannot read the readings {path}: {exc.strerror}") from exc
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as exc:
        raise ReportError(f"{path}: {exc}") from exc
    if set(data) != {"reading"} or not isinstance(data["reading"], list) or not data["reading"]:
        raise ReportError(f"{path}: expected [[reading]] tables and nothing else")
    readings: dict[str, tuple[str, str]] = {}
    for number, entry in enumerate(data["reading"], 1):
        where = f"{path}: reading {number}"
        if not isinstance(entry, dict):
            raise ReportError(f"{where} is no table")
        if set(entry) != {"finding", "label", "note"}:
            raise ReportError(f"{where} has keys {', '.join(sorted(entry))}, not finding, label and note")
        if not all(isinstance(value, str) and value.strip() for value in entry.values()):
            raise ReportError(f"{where}: finding, label and note must be text")
        if entry["label"] not in LABELS:
            raise ReportError(f"{where}: label {entry['label']!r} is not one of {', '.join(LABELS)}")
        if entry["finding"] in readings:
            raise ReportError(f"{where} repeats the finding {entry['finding']!r}")
        readings[entry["finding"]] = (entry["label"], entry["note"])
    return readings


def grid_command(library: Path) -> list[str]:
    """ebrix grid on the kit, on the tracks of its profile."""
    return ["grid", str(library), "--json"]


def pins_command(library: Path) -> list[str]:
    """ebrix pins on the kit, on the tracks of its profile."""
    return ["pins", str(library), "--json"]


def lefgds_command(library: Path) -> list[str]:
    """ebrix lefgds on every paired cell of the kit."""
    return ["lefgds", str(library), "--json"]


def abut_command(library: Path) -> list[str]:
    """ebrix abut on the kit: every ordered pair side by side and across both rails."""
    return ["abut", str(library), "--rows", "3", "--json"]


# the ORFS platform whose tapcell.tcl gives wells the kit's tap cell and distance
KIT_PLATFORM = "sky130hd"


def wells_command(library: Path) -> list[str]:
    """ebrix wells on the kit, with the tap cell and distance of ORFS's platform for it."""
    flow = os.environ.get("FLOW_HOME")
    if not flow:
        raise ReportError("FLOW_HOME is not set, so wells has no tap cell and distance of ORFS's"
                          f" {KIT_PLATFORM} platform")
    platform = Path(flow) / "platforms" / KIT_PLATFORM
    if not (platform / "tapcell.tcl").is_file():
        raise ReportError(f"no {platform / 'tapcell.tcl'} for wells' tap cell and distance")
    return ["wells", str(library), "--platform", str(platform), "--json"]


COMMANDS = {"grid": grid_command, "pins": pins_command, "lefgds": lefgds_command, "abut": abut_command,
            "wells": wells_command}


def finding_of(record: dict) -> Finding:
    """A finding from its JSON record: a seam of abut carries its orientations, rows and offset."""
    try:
        at = (record["x_um"], record["y_um"]) if record["x_um"] is not None else None
        if "orientations" in record:
            return SeamFinding(record["check"], record["cell"], record["rule"], record["message"], None, at,
                               record["orientations"], record["rows"], record["offset"])
        return Finding(record["check"], record["cell"], record["rule"], record["message"], record["pin"], at)
    except (KeyError, TypeError) as exc:
        raise ReportError(f"a record without {exc}: {record}") from None


def run_command(command: str, library: Path) -> tuple[list[str], list[Finding], int, list[str]]:
    arguments = COMMANDS[command](library)
    result = subprocess.run([sys.executable, "-m", "ebrix", *arguments], capture_output=True, text=True)
    if result.returncode not in (0, 1):
        raise ReportError(f"ebrix {command} exited {result.returncode}: {result.stderr.strip()}")
    findings = []
    for line in result.stdout.splitlines():
        try:
            record = json.loads(line)
        except json.JSONDecodeError as exc:
            raise ReportError(f"ebrix {command} wrote a line that is no JSON: {exc}") from None
        findings.append(finding_of(record))
    if (result.returncode == 1) != bool(findings):
        raise ReportError(f"ebrix {command} exited {result.returncode} with {len(findings)} findings")
    stated = [line for line in result.stderr.splitlines() if line.startswith(f"{command}: ")]
    return ["ebrix", *arguments], findings, result.returncode, stated


def sample(findings: list[Finding]) -> list[Finding]:
    """Up to PER_RULE records of each command and rule, drawn with a fixed seed. Each command draws
    from a generator of its own, so that its sample does not move when another command's findings do."""
    by_rule: dict[tuple[str, str], list[Finding]] = defaultdict(list)
    for finding in findings:
        by_rule[(finding.check, finding.rule)].append(finding)
    chosen = []
    generators: dict[str, random.Random] = {}
    for key in sorted(by_rule):
        generator = generators.setdefault(key[0], random.Random(SEED))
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


def precision(labels: Counter) -> list[str]:
    """Each command's share of real records among those of its sample that were read."""
    text = ["", "## Precision of each command's sample", "",
            "Precision is the share of real records among the records read; a record not read counts in"
            " neither.", "", "| command | sampled | real | false alarm | not read | precision |",
            "| --- | --- | --- | --- | --- | --- |"]
    for command in sorted({check for check, _, _ in labels}):
        by = Counter()
        for (check, _, label), count in labels.items():
            if check == command:
                by[label] += count
        read = by["real"] + by["false alarm"]
        share = f"{by['real'] / read:.0%} ({by['real']} of {read})" if read else "none read"
        text.append(f"| {command} | {sum(by.values())} | {by['real']} | {by['false alarm']} | {by['not read']}"
                    f" | {share} |")
    return text


def cell(text: str) -> str:
    """Text for a Markdown table cell: a bare | would end the cell, as in abut's pairs."""
    return text.replace("|", "\\|")


def commit() -> str:
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    if result.returncode:
        raise ReportError(f"git rev-parse: {result.stderr.strip()}")
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True,
                           text=True).stdout.strip()
    return result.stdout.strip() + (" with uncommitted changes" if dirty else "")


def write(library: Path, out: Path, readings_path: Path, extra: list[str] = ()) -> int:
    readings = read_readings(readings_path)
    runs = [run_command(command, library) for command in COMMANDS]
    findings = [f for _, found, _, _ in runs for f in found]
    counts = Counter((f.check, f.rule) for f in findings)
    picked = sample(findings)
    text = [
        "Generated by `make hd-report` (src/ebrix/hd_report.py); the readings of the sample are"
        f" in {readings_path}. Rerun it rather than edit this file.",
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
    text += [f"| `{' '.join(argv)}` | {code} | {len(found)} |" for argv, found, code, _ in runs]
    text += ["", "Each command states on stderr what it read and, for wells, the tap cell, the tap distance"
             " and each well's worst distance:", "", "```"] + [line for *_, stated in runs for line in stated] + ["```"]
    text += ["", "## Counts by rule", "", "| command | rule | findings |", "| --- | --- | --- |"]
    text += [f"| {check} | {rule} | {count} |" for (check, rule), count in sorted(counts.items())]
    text += ["", "## Ten examples", "", "```"] + [f.line() for f in examples(findings)] + ["```"]
    text += ["", "## A sample read against the kit", "",
             f"The sample holds up to {PER_RULE} records of each command and rule, drawn with"
             f" random.Random({SEED}) from the records sorted by their line, {len(picked)} in all."
             " Each was read against the kit's GDS and LEF at its place. A record labelled real"
             " says what the kit's views hold; one labelled false alarm does not, and its reading"
             " says why.",
             "", "| finding | label | reading |", "| --- | --- | --- |"]
    labels: Counter = Counter()
    for finding in picked:
        label, note = readings.get(finding.line(), ("not read", ""))
        labels[(finding.check, finding.rule, label)] += 1
        text.append(f"| `{cell(finding.line())}` | {label} | {note} |")
    text += ["", "## Labels by rule", "", "| command | rule | label | records of the sample |",
             "| --- | --- | --- | --- |"]
    text += [f"| {check} | {rule} | {label} | {count} |" for (check, rule, label), count in sorted(labels.items())]
    text += precision(labels)
    # a reading whose record left the sample is listed, never dropped
    sampled = {finding.line() for finding in picked}
    stale = [line for line in readings if line not in sampled]
    if stale:
        text += ["", "## Readings with no record in the sample", "",
                 f"These readings in {readings_path} match no record of the sample above.", "",
                 "| finding | label | reading |", "| --- | --- | --- |"]
        text += [f"| `{cell(line)}` | {readings[line][0]} | {readings[line][1]} |" for line in stale]
    text += list(extra)
    out.write_text("\n".join(text) + "\n")
    unread = sum(count for (_, _, label), count in labels.items() if label == "not read")
    print(f"hd-report: {len(findings)} findings, {len(picked)} sampled, {unread} not read,"
          f" {len(stale)} readings with no record; wrote {out}", file=sys.stderr)
    for line in stale:
        print(f"hd-report: no record of the sample for the reading {line!r}", file=sys.stderr)
    return 0



def crosscheck_section(path: Path, library: Path) -> list[str]:
    """The library's part of bench/abut_crosscheck.py's report: abut beside the kit's own KLayout deck."""
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as exc:
        raise ReportError(f"cannot read the abut cross-check {path}: {exc}") from None
    head = f"## {library.name}"
    if head not in text.splitlines():
        raise ReportError(f"{path} has no section {head!r}")
    part = text[text.index(head + "\n") + len(head) + 1:]
    end = part.find("\n## ")
    part = part if end < 0 else part[:end]
    last = [line for line in text.splitlines() if line.startswith("abut cross-check:")]
    if "| both flag |" not in part or not last:
        raise ReportError(f"{path}: the {library.name} section holds no comparison with abut")
    intro = [line for line in text[:text.index("\n## ")].splitlines()[1:] if line.strip()]
    return ["", "## abut beside the kit's KLayout deck", "",
            f"`make abut-crosscheck` (bench/abut_crosscheck.py) wrote {path}; its part on {library.name}"
            " follows.", "", *intro, "", *part.strip("\n").splitlines()] + \
        ([] if last[-1] in part.splitlines() else ["", last[-1]])


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m ebrix.hd_report",
                                     description="every ebrix command on a library, counted and sampled")
    parser.add_argument("library")
    parser.add_argument("out")
    parser.add_argument("--readings", help=f"the readings of the sample (default: {READINGS} beside OUT)")
    parser.add_argument("--crosscheck", type=Path,
                        help="the report of `make abut-crosscheck`, whose part on the library joins this one")
    args = parser.parse_args(argv)
    out = Path(args.out)
    try:
        extra = crosscheck_section(args.crosscheck, Path(args.library)) if args.crosscheck else []
        return write(Path(args.library), out, Path(args.readings) if args.readings else out.parent / READINGS,
                     extra)
    except ReportError as exc:
        print(f"hd-report: {exc}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
